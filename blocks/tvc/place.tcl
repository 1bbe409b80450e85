# ====================================================================
# place.tcl
# Placement and wiring helpers of the converter's layout
# ====================================================================

# Sourced by blocks/tvc/layout.tcl after centra.tcl, and by the tests in
# plain tclsh.  Geometry is in nm; each placed instance keeps its cell,
# one of Magic's orientations and its origin in tvc::placed, and its
# cell's flattened paint and port labels are read once into tvc::shapes.

namespace eval tvc {
    variable placed [dict create]
    variable shapes [dict create]
}

# --------------------------------------------------------------------
# Placement
# --------------------------------------------------------------------

# Magic's orientations as {a b d e}: x' = a x + b y + X, y' = d x + e y + Y.
proc tvc::matrix {orient} {
    return [dict get {
        0    {1 0 0 1}   90   {0 1 -1 0}  180  {-1 0 0 -1} 270  {0 -1 1 0}
        v    {1 0 0 -1}  90v  {0 1 1 0}   180v {-1 0 0 1}  270h {0 -1 -1 0}
    } $orient]
}

# The orientation mirrored about y = 0.
proc tvc::mirrored {orient} {
    return [dict get {0 v v 0 90 90v 90v 90 270 270h 270h 270 180 180v 180v 180} $orient]
}

# Flattened paint and port labels of a built cell, and its extent
# without checkpaint, in nm.
proc tvc::shapes {cell} {
    variable shapes
    if {![dict exists $shapes $cell]} {
        set flat [centra::mag_flat $cell]
        set box {}
        foreach rect [dict get $flat rects] {
            lassign $rect layer x1 y1 x2 y2
            if {$box eq ""} {
                set box [list $x1 $y1 $x2 $y2]
            } else {
                lassign $box a b c d
                set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
            }
        }
        dict set flat extent $box
        dict set shapes $cell $flat
    }
    return [dict get $shapes $cell]
}

proc tvc::place {cell instance orient x y} {
    variable placed
    dict set placed $instance [dict create cell $cell orient $orient x $x y $y]
    centra::use $cell $instance $x $y $orient
}

# A box of an instance's cell in the top cell's coordinates.
proc tvc::moved {instance box} {
    variable placed
    set use [dict get $placed $instance]
    lassign [tvc::matrix [dict get $use orient]] a b d e
    lassign $box x1 y1 x2 y2
    set u1 [expr {$a * $x1 + $b * $y1 + [dict get $use x]}]
    set v1 [expr {$d * $x1 + $e * $y1 + [dict get $use y]}]
    set u2 [expr {$a * $x2 + $b * $y2 + [dict get $use x]}]
    set v2 [expr {$d * $x2 + $e * $y2 + [dict get $use y]}]
    return [list [expr {min($u1,$u2)}] [expr {min($v1,$v2)}] [expr {max($u1,$u2)}] [expr {max($v1,$v2)}]]
}

proc tvc::extent {instance} {
    variable placed
    set cell [dict get $placed $instance cell]
    return [tvc::moved $instance [dict get [tvc::shapes $cell] extent]]
}

# The label box of a port, and the whole connected piece of its layer
# that the label lies on.
proc tvc::label {instance port} {
    variable placed
    set cell [dict get $placed $instance cell]
    foreach label [dict get [tvc::shapes $cell] labels] {
        if {[lindex $label 0] eq $port} {
            return [list [lindex $label 1] [tvc::moved $instance [lrange $label 2 5]]]
        }
    }
    error "tvc: $cell has no port $port"
}

proc tvc::piece {instance port} {
    variable placed
    set cell [dict get $placed $instance cell]
    set flat [tvc::shapes $cell]
    set found {}
    foreach label [dict get $flat labels] {
        if {[lindex $label 0] eq $port} { set found $label; break }
    }
    if {$found eq ""} { error "tvc: $cell has no port $port" }
    lassign $found name layer lx1 ly1 lx2 ly2
    set rects {}
    foreach rect [dict get $flat rects] {
        if {[lindex $rect 0] eq $layer} { lappend rects [lrange $rect 1 4] }
    }
    set box [list $lx1 $ly1 $lx2 $ly2]
    set grown 1
    while {$grown} {
        set grown 0
        set rest {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lassign $box a b c d
            if {$x1 <= $c && $x2 >= $a && $y1 <= $d && $y2 >= $b} {
                set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
                set grown 1
            } else {
                lappend rest $rect
            }
        }
        set rects $rest
    }
    return [tvc::moved $instance $box]
}

proc tvc::mid {a b} {
    return [centra::down [expr {($a + $b) / 2}]]
}

# --------------------------------------------------------------------
# Wires and vias
# --------------------------------------------------------------------

proc tvc::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2}]
    centra::rect $layer [expr {min($x1,$x2)}] [expr {$y - $half}] [expr {max($x1,$x2)}] [expr {$y + $half}]
}

proc tvc::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2}]
    centra::rect $layer [expr {$x - $half}] [expr {min($y1,$y2)}] [expr {$x + $half}] [expr {max($y1,$y2)}]
}

# One via centred at x y with its pads: the contact as Magic draws it
# (cut and its enclosure), and square pads large enough for the
# enclosures on every side and for each metal's least area.
proc tvc::via {kind x y} {
    set spec [dict get {
        via1 {260 metal1 320 metal2 320}
        via2 {280 metal2 370 metal3 500}
        via3 {320 metal3 500 metal4 500}
    } $kind]
    lassign $spec size below bpad above apad
    foreach {layer pad} [list $kind $size $below $bpad $above $apad] {
        set half [expr {$pad / 2}]
        centra::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Vias from one metal up to another at one point.
proc tvc::stack {x y from to} {
    set levels {metal1 metal2 metal3 metal4}
    set i [lsearch $levels $from]
    set j [lsearch $levels $to]
    for {set k $i} {$k < $j} {incr k} {
        tvc::via via[expr {$k + 1}] $x $y
    }
}

# A via1 on a 0.23 um metal1 stripe: the stripe is widened to the
# contact's 0.26 um across and 0.32 um along, so that the cut has the
# enclosures of via.4a and via.5a without reaching the next stripe.
proc tvc::stripe_via {x y} {
    centra::rect metal1 [expr {$x - 130}] [expr {$y - 160}] [expr {$x + 130}] [expr {$y + 160}]
    centra::rect via1   [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
    centra::rect metal2 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
}

# The landing of a capacitor group's spine on its track in one channel:
# the via3 on the spine below the axis (side -1) or above it (side 1).
# Returns {y1 y2 x1}: the track's edges and the spine's left edge.
proc tvc::track {instance group side axis} {
    lassign [lindex [tvc::label $instance $group] 1] sx1 sy1 sx2 sy2
    variable placed
    set flat [tvc::shapes [dict get $placed $instance cell]]
    set best {}
    foreach rect [dict get $flat rects] {
        if {[lindex $rect 0] ne "via3"} continue
        lassign [tvc::moved $instance [lrange $rect 1 4]] x1 y1 x2 y2
        if {$x1 < $sx1 || $x2 > $sx2} continue
        set mid [expr {($y1 + $y2) / 2}]
        if {($mid - $axis) * $side <= 0} continue
        if {$best eq "" || abs($mid - $axis) < abs([lindex $best 0] - $axis)} {
            set best [list $mid $y1 $y2]
        }
    }
    if {$best eq ""} {
        error "tvc: $group has no track landing on side $side of the axis"
    }
    return [list [lindex $best 1] [lindex $best 2] $sx1]
}

# The label box of a port in the cell's own coordinates.
proc tvc::own {cell port} {
    foreach label [dict get [tvc::shapes $cell] labels] {
        if {[lindex $label 0] eq $port} {
            return [lrange $label 2 5]
        }
    }
    error "tvc: $cell has no port $port"
}

# Joins a switch's A stripe to its body rail in metal1 round the cell's
# left side, where the gate pads leave no room between them.
proc tvc::tie {instance body} {
    set cell [dict get $tvc::placed $instance cell]
    lassign [tvc::own $cell A] ax1 ay1 ax2 ay2
    lassign [tvc::own $cell $body] rx1 ry1 rx2 ry2
    foreach box [list \
        [list -450 $ry1 -200 [expr {$ay1 + 300}]] \
        [list -450 $ry1 [expr {$rx1 + 50}] $ry2] \
        [list -450 $ay1 [expr {$ax1 + 50}] [expr {$ay1 + 300}]]] {
        centra::rect metal1 {*}[tvc::moved $instance $box]
    }
}

# A via1 on a gate pad of a switch, in the cell's own coordinates,
# and the pad's centre in the top cell.
proc tvc::pad {instance port} {
    set cell [dict get $tvc::placed $instance cell]
    lassign [tvc::own $cell $port] x1 y1 x2 y2
    set x [centra::down [expr {($x1 + $x2) / 2}]]
    set y [centra::down [expr {($y1 + $y2) / 2}]]
    centra::rect metal1 {*}[tvc::moved $instance [list [expr {$x - 160}] [expr {$y - 130}] [expr {$x + 160}] [expr {$y + 130}]]]
    centra::rect via1   {*}[tvc::moved $instance [list [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]]]
    centra::rect metal2 {*}[tvc::moved $instance [list [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]]]
    lassign [tvc::moved $instance [list $x $y $x $y]] px py
    return [list $px $py]
}

proc tvc::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [tvc::mid $x1 $x2] [tvc::mid $y1 $y2]]
}
