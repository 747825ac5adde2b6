# ============================================================================
# integrate.tcl: vref as a macro on the platform, eight offsets
# ============================================================================

set script [file normalize [info script]]
set here   [file dirname $script]
set root   [file dirname [file dirname $here]]

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

# The die leaves the block room to move one TopMetal1 stripe pitch (75.6 um)
# to the right, with buffers around it and space to route past it.
set die_area      {0 0 330 150}
set core_area     {20 20 310 130}
set row_height    3.78
set macro_x       40.0
set macro_row     8
set step          9.45
set offsets       {0 1 2 3 4 5 6 7}

# Rows are cut this far around the block, so that no Metal1 rail runs along
# its edge.
set halo          4.0

# widest gap allowed between a pin and the obstruction around it
set cutback_limit 0.3

# ----------------------------------------------------------------------------
# Messages
# ----------------------------------------------------------------------------

proc say {text} {
    puts "integrate: $text"
    flush stdout
}

# A run that cannot be made is never a pass.
proc give_up {text} {
    say "cannot run: $text"
    exit 2
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    give_up "FLOW_HOME names no OpenROAD flow"
}
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
if {![info exists ::env(VREF_LEF)] || $::env(VREF_LEF) eq ""} {
    give_up "VREF_LEF names no LEF file"
}
set lef [file normalize $::env(VREF_LEF)]
if {![file isfile $lef] || ![file readable $lef]} {
    give_up "$lef cannot be read"
}
if {[info exists ::env(INTEGRATE_WORK)] && $::env(INTEGRATE_WORK) ne ""} {
    set work [file normalize $::env(INTEGRATE_WORK)]
} else {
    set work [file join $root build openroad]
}
if {[info exists ::env(INTEGRATE_OFFSETS)]} {
    set offsets $::env(INTEGRATE_OFFSETS)
}
if {[llength $offsets] == 0} {
    give_up "INTEGRATE_OFFSETS names no offset"
}
foreach index $offsets {
    if {![string is integer -strict $index] || $index < 0 || $index > 7} {
        give_up "offset '$index' is not one of 0 to 7"
    }
}
file mkdir $work

# The routing layers and the site are taken from the platform's make
# settings, so that the test follows the platform.
proc platform_setting {config name} {
    set channel [open $config]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\s*export\\s+$name\\s*\\??=\\s*(\\S+)\\s*$" $text -> value]} {
        give_up "$config gives no $name"
    }
    return $value
}

set config [file join $platform config.mk]
if {![file readable $config]} {
    give_up "$config cannot be read"
}
foreach name {MIN_ROUTING_LAYER MAX_ROUTING_LAYER PLACE_SITE} {
    set ::env($name) [platform_setting $config $name]
}

# ----------------------------------------------------------------------------
# One offset
# ----------------------------------------------------------------------------

# A Tcl error in the run of one offset leaves no verdict, which the driver
# below reports as a run that could not be made.
if {[info exists ::env(INTEGRATE_OFFSET)]} {
    set index $::env(INTEGRATE_OFFSET)
    source [file join $here offset.tcl]
}

# ----------------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------------

# Each offset gets a fresh database in a run of its own, because the PDN
# generator and the routers keep state that cannot be undone in one session.
proc run_offset {index} {
    global work script
    set log [file join $work offset_$index.log]
    set ::env(INTEGRATE_OFFSET) $index
    set status 0
    if {[catch {exec openroad -exit -no_init -no_splash $script >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            give_up "openroad for offset $index: $message"
        }
        set status [lindex $code 2]
    }
    unset ::env(INTEGRATE_OFFSET)

    # the verdict and errors, the grid check and the router's final count
    set channel [open $log]
    set lines [split [read $channel] "\n"]
    close $channel
    set verdict ""
    set final_count ""
    foreach line $lines {
        if {[string match {\[INFO DRT-0199\]*} $line]} {
            set final_count $line
            continue
        }
        if {[regexp {^integrate: offset \d+ x=.*: (pass|FAIL)$} $line -> verdict] && $final_count ne ""} {
            puts $final_count
        }
        if {[regexp {^(integrate: |Error: |\[ERROR |\[(INFO|WARNING) PSM-|\[WARNING ODB-)} $line]} {
            puts $line
        }
    }
    if {$verdict eq "pass" && $status == 0} {
        return pass
    }
    if {$verdict eq "FAIL" && $status == 1} {
        return fail
    }
    say "offset $index: no verdict, openroad exited with status $status (log $log)"
    return broken
}

set failed 0
set broken 0
foreach index $offsets {
    switch [run_offset $index] {
        fail   { incr failed }
        broken { incr broken }
    }
    flush stdout
}
set total [llength $offsets]
if {$broken > 0} {
    give_up "$broken of $total offsets gave no verdict"
}
if {$failed > 0} {
    say "$failed of $total offsets failed: FAIL"
    exit 1
}
say "$total of $total offsets passed: pass"
exit 0
