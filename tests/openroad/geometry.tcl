# ============================================================================
# geometry.tcl: boxes, net shapes and connectivity from odb
# ============================================================================

# Boxes are {xl yl xh yh} and shapes {layer xl yl xh yh conductor}, all in
# database units. The boxes of one via or one pin share a conductor number,
# so that they count as one piece of metal.
set conductor 0

# ----------------------------------------------------------------------------
# Boxes
# ----------------------------------------------------------------------------

# pieces of a list of boxes that one box does not cover
proc subtract_box {pieces cut} {
    lassign $cut cut_xl cut_yl cut_xh cut_yh
    set kept {}
    foreach piece $pieces {
        lassign $piece xl yl xh yh
        if {$cut_xl >= $xh || $cut_xh <= $xl || $cut_yl >= $yh || $cut_yh <= $yl} {
            lappend kept $piece
            continue
        }
        if {$cut_yl > $yl} {
            lappend kept [list $xl $yl $xh $cut_yl]
        }
        if {$cut_yh < $yh} {
            lappend kept [list $xl $cut_yh $xh $yh]
        }
        set low  [expr {max($yl, $cut_yl)}]
        set high [expr {min($yh, $cut_yh)}]
        if {$cut_xl > $xl} {
            lappend kept [list $xl $low $cut_xl $high]
        }
        if {$cut_xh < $xh} {
            lappend kept [list $cut_xh $low $xh $high]
        }
    }
    return $kept
}

proc box_of {object} {
    return [list [$object xMin] [$object yMin] [$object xMax] [$object yMax]]
}

proc inside {box outer} {
    lassign $box xl yl xh yh
    lassign $outer XL YL XH YH
    return [expr {$xl >= $XL && $xh <= $XH && $yl >= $YL && $yh <= $YH}]
}

# ----------------------------------------------------------------------------
# Shapes of a net
# ----------------------------------------------------------------------------

# The box of a placed via is the bounding box of the via's own boxes, which
# gives the via's origin.
proc placed_via_shapes {via xl yl} {
    set bounds [$via getBBox]
    set dx [expr {$xl - [$bounds xMin]}]
    set dy [expr {$yl - [$bounds yMin]}]
    set conductor [incr ::conductor]
    set shapes {}
    foreach box [$via getBoxes] {
        lappend shapes [list [[$box getTechLayer] getName] \
            [expr {[$box xMin] + $dx}] [expr {[$box yMin] + $dy}] \
            [expr {[$box xMax] + $dx}] [expr {[$box yMax] + $dy}] $conductor]
    }
    return $shapes
}

# a routed shape (dbShape) or a special one (dbSBox)
proc shape_of {object special} {
    if {[$object isVia]} {
        set via [$object getTechVia]
        if {$via eq "NULL"} {
            if {$special} {
                set via [$object getBlockVia]
            } else {
                set via [$object getVia]
            }
        }
        return [placed_via_shapes $via [$object xMin] [$object yMin]]
    }
    return [list [list [[$object getTechLayer] getName] {*}[box_of $object] [incr ::conductor]]]
}

# routed wires and vias, then special wires and vias
proc net_shapes {net} {
    set shapes {}
    set wire [$net getWire]
    if {$wire ne "NULL"} {
        set paths [odb::dbWirePathItr]
        set path  [odb::dbWirePath]
        set step  [odb::dbWirePathShape]
        $paths begin $wire
        while {[$paths getNextPath $path]} {
            while {[$paths getNextShape $step]} {
                lappend shapes {*}[shape_of [$step cget -shape] 0]
            }
        }
    }
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            lappend shapes {*}[shape_of $box 1]
        }
    }
    return $shapes
}

# name and shapes of each pin of the net, instance pins first
proc terminal_shapes {net} {
    set terminals {}
    foreach iterm [$net getITerms] {
        set conductor [incr ::conductor]
        set shapes {}
        foreach geometry [$iterm getGeometries] {
            lassign $geometry layer rect
            lappend shapes [list [$layer getName] {*}[box_of $rect] $conductor]
        }
        lappend terminals "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]" $shapes
    }
    foreach bterm [$net getBTerms] {
        set conductor [incr ::conductor]
        set shapes {}
        foreach bpin [$bterm getBPins] {
            foreach box [$bpin getBoxes] {
                lappend shapes [list [[$box getTechLayer] getName] {*}[box_of $box] $conductor]
            }
        }
        lappend terminals [$bterm getName] $shapes
    }
    return $terminals
}

# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

proc root {parents node} {
    upvar $parents up
    while {$up($node) != $node} {
        set up($node) $up($up($node))
        set node $up($node)
    }
    return $node
}

# Pins of the net that its wires and vias do not join to its first pin. Two
# shapes on one layer are joined when they overlap or touch.
proc unreached {net} {
    set terminals [terminal_shapes $net]
    set shapes [net_shapes $net]
    foreach {name pins} $terminals {
        lappend shapes {*}$pins
    }

    array set up {}
    foreach shape $shapes {
        set up([lindex $shape 5]) [lindex $shape 5]
    }
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer xl yl xh yh a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other XL YL XH YH b
            if {$layer eq $other && $xl <= $XH && $XL <= $xh && $yl <= $YH && $YL <= $yh} {
                set up([root up $a]) [root up $b]
            }
        }
    }

    set missing {}
    set first ""
    foreach {name pins} $terminals {
        if {[llength $pins] == 0} {
            lappend missing $name
            continue
        }
        set node [root up [lindex $pins 0 5]]
        if {$first eq ""} {
            set first $node
        } elseif {$node != $first} {
            lappend missing $name
        }
    }
    return $missing
}
