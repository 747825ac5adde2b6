# ============================================================================
# offset.tcl: vref placed, powered, routed and judged at one offset
# ============================================================================

source [file join [file dirname [info script]] geometry.tcl]

set shift  [expr {$index * $step}]
set x      [expr {$macro_x + $shift}]
set faults {}

proc fault {text} {
    lappend ::faults $text
    say "offset $::index: $text"
}

proc verdict {figures} {
    set head [format "offset %d x=%.2f um" $::index $::x]
    if {$figures ne ""} {
        append head ": $figures"
    }
    if {[llength $::faults] > 0} {
        say "$head: FAIL"
        exit 1
    }
    say "$head: pass"
    exit 0
}

set_thread_count 1

# ----------------------------------------------------------------------------
# Libraries and netlist
# ----------------------------------------------------------------------------

read_lef [file join $platform lef sg13g2_tech.lef]
read_lef [file join $platform lef sg13g2_stdcell.lef]

# A LEF that the reader refuses, or that holds no vref, ends the run here.
if {[catch {read_lef $lef} message]} {
    fault "the LEF $lef cannot be read ($message)"
    verdict ""
}
set db     [ord::get_db]
set tech   [$db getTech]
set master [$db findMaster vref]
if {$master eq "NULL"} {
    fault "the LEF $lef holds no macro vref"
    verdict ""
}

read_verilog [file join $root tests cases vref_top.v]
link_design vref_top
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

# ----------------------------------------------------------------------------
# Pins of the abstract
# ----------------------------------------------------------------------------

foreach {pin use direction} {VDD POWER INOUT VSS GROUND INOUT VREF ANALOG OUTPUT} {
    set mterm [$master findMTerm $pin]
    if {$mterm eq "NULL"} {
        fault "vref has no pin $pin"
        continue
    }
    if {[$mterm getSigType] ne $use} {
        fault "pin $pin of vref is USE [$mterm getSigType], not $use"
    }
    if {[$mterm getIoType] ne $direction} {
        fault "pin $pin of vref is DIRECTION [$mterm getIoType], not $direction"
    }
}

# ----------------------------------------------------------------------------
# Obstructions of the abstract
# ----------------------------------------------------------------------------

# Every layer from Metal1 to the top routing layer must be covered by the
# block's obstructions and pins, apart from the cut-back around each pin.
# This is checked on the abstract because the global router of this OpenROAD
# keeps off Metal5 over a block whose Metal4 is obstructed even when Metal5
# is open, so the routes alone would not show a missing Metal5 obstruction.
set cutback   [expr {round($cutback_limit * $dbu)}]
set top_level [[$tech findLayer $::env(MAX_ROUTING_LAYER)] getRoutingLevel]
for {set level 1} {$level <= $top_level} {incr level} {
    set layer [[$tech findRoutingLayer $level] getName]
    set open [list [list 0 0 [$master getWidth] [$master getHeight]]]
    foreach box [$master getObstructions] {
        if {[[$box getTechLayer] getName] eq $layer} {
            set open [subtract_box $open [box_of $box]]
        }
    }
    foreach mterm [$master getMTerms] {
        foreach mpin [$mterm getMPins] {
            foreach box [$mpin getGeometry] {
                if {[[$box getTechLayer] getName] eq $layer} {
                    lassign [box_of $box] xl yl xh yh
                    set open [subtract_box $open [list [expr {$xl - $cutback}] [expr {$yl - $cutback}] \
                        [expr {$xh + $cutback}] [expr {$yh + $cutback}]]]
                }
            }
        }
    }

    # open area, and its largest piece
    set area 0.0
    set largest_area 0.0
    foreach piece $open {
        lassign $piece xl yl xh yh
        set piece_area [expr {double($xh - $xl) * ($yh - $yl) / $dbu / $dbu}]
        set area [expr {$area + $piece_area}]
        if {$piece_area > $largest_area} {
            set largest_area $piece_area
            set largest $piece
        }
    }
    if {[llength $open] > 0} {
        lassign $largest xl yl xh yh
        fault [format "%s leaves %.3f um2 of vref open to routing, farther than %.2f um from a pin, the largest piece from (%.3f %.3f) to (%.3f %.3f)" \
            $layer $area $cutback_limit [expr {$xl / double($dbu)}] [expr {$yl / double($dbu)}] \
            [expr {$xh / double($dbu)}] [expr {$yh / double($dbu)}]]
    }
}

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

proc snap {value pitch {origin 0}} {
    return [expr {$origin + round(($value - $origin) / $pitch) * $pitch}]
}

initialize_floorplan -die_area $die_area -core_area $core_area -site $::env(PLACE_SITE)
source [file join $platform make_tracks.tcl]

# the core as the floorplan snapped it to the site grid
set core   [$block getCoreArea]
set core_x [expr {[$core xMin] / double($dbu)}]
set core_y [expr {[$core yMin] / double($dbu)}]
set y      [expr {$core_y + $macro_row * $row_height}]
set width  [expr {[$master getWidth] / double($dbu)}]
set height [expr {[$master getHeight] / double($dbu)}]
set middle [expr {$x + $width / 2}]
set level  [snap [expr {$y + ($height - $row_height) / 2}] $row_height $core_y]

# top-level pins on the die edges, on the tracks of their layers
set die_x  [lindex $die_area 2]
set die_y  [lindex $die_area 3]
set side_y [snap [expr {$level + $row_height / 2}] 0.48]
set pin_x  [snap $middle 0.42]
set thru_y [snap [expr {$y + $height / 4}] 0.48]
set vref_y [expr {$y + $height / 2}]
set mterm  [$master findMTerm VREF]
if {$mterm ne "NULL"} {
    set pin_box [$mterm getBBox]
    set vref_y [expr {$y + ([$pin_box yMin] + [$pin_box yMax]) / 2.0 / $dbu}]
}
set vref_y [snap $vref_y 0.48]
foreach {pin layer location size} [list \
        in_h     Metal3 [list 0 $side_y]      {0.6 0.3} \
        out_h    Metal3 [list $die_x $side_y] {0.6 0.3} \
        in_v     Metal2 [list $pin_x 0]       {0.3 0.6} \
        out_v    Metal2 [list $pin_x $die_y]  {0.3 0.6} \
        thru_in  Metal5 [list 0 $thru_y]      {0.6 0.3} \
        thru_out Metal5 [list $die_x $thru_y] {0.6 0.3} \
        vref     Metal3 [list 0 $vref_y]      {0.6 0.3}] {
    place_pin -pin_name $pin -layer $layer -location $location -pin_size $size -force_to_die_boundary
}

# the block, and the rows cut around it
place_inst -name u_vref -origin [list $x $y] -orientation R0 -status FIRM
cut_rows -halo_width_x $halo -halo_width_y $halo

# buffers beside, below and above the block
foreach {name cell_x cell_y} [list \
        u_left  [expr {$x - 15}]          $level \
        u_right [expr {$x + $width + 12}] $level \
        u_below $middle                   [expr {$core_y + 3 * $row_height}] \
        u_above $middle                   [expr {$y + $height + $halo + $row_height}]] {
    set cell_x [snap $cell_x 0.48 $core_x]
    set cell_y [snap $cell_y $row_height $core_y]
    place_inst -name $name -location [list $cell_x $cell_y] -status PLACED
}
detailed_placement
check_placement

# ----------------------------------------------------------------------------
# Power grid
# ----------------------------------------------------------------------------

# The platform's grid, and what an integrator adds for the block: its
# supplies on the global nets and a macro grid that drops TopVia1 from the
# TopMetal1 stripes onto its Metal5 straps.
source [file join $platform pdn.tcl]
add_global_connection -net VDD -inst_pattern {^u_vref$} -pin_pattern {^VDD$} -power
add_global_connection -net VSS -inst_pattern {^u_vref$} -pin_pattern {^VSS$} -ground
global_connect
define_pdn_grid -macro -name vref_grid -instances u_vref -voltage_domains {CORE} \
    -halo [list $halo $halo] -grid_over_boundary
add_pdn_connect -grid vref_grid -layers {Metal5 TopMetal1}
pdngen

foreach supply {VDD VSS} {
    set report [file join $work grid_${supply}_$index.rpt]
    if {[catch {check_power_grid -net $supply -error_file $report} message]} {
        fault "power grid of $supply fails ($message)"
    }
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

source [file join $platform fastroute.tcl]
set violations -1
if {[catch {global_route} message]} {
    fault "global route fails ($message)"
} elseif {[catch {detailed_route -output_drc [file join $work drc_$index.rpt] -verbose 1} message]} {
    fault "detailed route fails ($message)"
} else {
    set violations [drt::detailed_route_num_drvs]
    if {$violations != 0} {
        fault "detailed route leaves $violations violations"
    }
}
write_def [file join $work offset_$index.def]
write_db  [file join $work offset_$index.odb]

# ----------------------------------------------------------------------------
# Supplies of the block
# ----------------------------------------------------------------------------

set macro     [$block findInst u_vref]
set block_box [box_of [$macro getBBox]]

# TopVia1 landings of each supply on its own strap, counted by their Metal5
# enclosures
set landings {}
foreach supply {VDD VSS} {
    set iterm [$macro findITerm $supply]
    set count 0
    if {$iterm ne "NULL" && [$iterm getNet] ne "NULL"} {
        set net [$iterm getNet]
        if {[$net getName] ne $supply} {
            fault "$supply of vref is on net [$net getName]"
        }
        set straps {}
        foreach geometry [$iterm getGeometries] {
            lassign $geometry layer rect
            if {[$layer getName] eq "Metal5"} {
                lappend straps [box_of $rect]
            }
        }
        foreach shape [net_shapes $net] {
            if {[lindex $shape 0] ne "Metal5"} {
                continue
            }
            foreach strap $straps {
                if {[inside [lrange $shape 1 4] $strap]} {
                    incr count
                    break
                }
            }
        }
    }
    if {$count == 0} {
        fault "no via of the grid lands on the $supply strap of vref"
    }
    lappend landings "$supply $count"
}

# ----------------------------------------------------------------------------
# Signal nets
# ----------------------------------------------------------------------------

set opens 0
set vref_state "open"
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set missing [unreached $net]
    if {[llength $missing] > 0} {
        incr opens [llength $missing]
        fault "net [$net getName] does not reach [join $missing {, }]"
    } elseif {[$net getName] eq "vref" && [$macro findITerm VREF] ne "NULL"} {
        set vref_state "joined"
    }
}

# ----------------------------------------------------------------------------
# Shapes over the block
# ----------------------------------------------------------------------------

# Up to the top routing layer only the block's own pin shapes may lie over
# it, and above that only the supply grid.
lassign $block_box block_xl block_yl block_xh block_yh
set top_number [[$tech findLayer $::env(MAX_ROUTING_LAYER)] getNumber]
set over 0
foreach net [$block getNets] {
    set pin_shapes {}
    foreach iterm [$net getITerms] {
        if {[$iterm getInst] eq $macro} {
            foreach geometry [$iterm getGeometries] {
                lassign $geometry layer rect
                lappend pin_shapes [list [$layer getName] [box_of $rect]]
            }
        }
    }
    set tally {}
    foreach shape [net_shapes $net] {
        lassign $shape layer xl yl xh yh
        set part [list [expr {max($xl, $block_xl)}] [expr {max($yl, $block_yl)}] \
                       [expr {min($xh, $block_xh)}] [expr {min($yh, $block_yh)}]]
        lassign $part xl yl xh yh
        if {$xl >= $xh || $yl >= $yh} {
            continue
        }
        set allowed 0
        if {[[$tech findLayer $layer] getNumber] > $top_number} {
            set allowed [expr {[$net getSigType] in {POWER GROUND}}]
        } else {
            foreach pin $pin_shapes {
                lassign $pin pin_layer pin_box
                if {$pin_layer eq $layer && [inside $part $pin_box]} {
                    set allowed 1
                    break
                }
            }
        }
        if {!$allowed} {
            dict incr tally $layer
            incr over
        }
    }
    dict for {layer count} $tally {
        fault "net [$net getName] has $count shapes on $layer over the block"
    }
}

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

verdict [format "TopVia1 on %s, VREF %s, opens %d, shapes over block %d, violations %d" \
    [join $landings {, }] $vref_state $opens $over $violations]
