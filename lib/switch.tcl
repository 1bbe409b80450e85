# ====================================================================
# switch.tcl
# Pass device and transmission gate with cancelling dummies
# ====================================================================

namespace eval centra {
    variable switch_spec {
        {-dev      nfet_01v8 device {nfet_01v8 pfet_01v8}}
        {-w        1         length {0.42 20}}
        {-l        0.15      length {0.15 4}}
        {-tgate    0         int    {0 1}}
        {-dummies  0         int    {0 1}}
    }
}

proc centra::switch_check {name opts} {
    variable switch_spec
    centra::check_name switch $name
    if {![dict get $opts -dummies]} {
        return
    }

    # The half-width dummy must itself be a legal width on the 0.01 um
    # option grid.
    set w     [centra::nm [dict get $opts -w]]
    set least [expr {2 * [centra::r difftap.2]}]
    set step  20
    set most  [lindex [lsearch -inline -index 0 $switch_spec -w] 3 1]
    if {$w < $least || $w % $step} {
        centra::fail switch "-dummies 1 needs -w from [centra::number [expr {$least / 1000.0}]] to $most um\
            in steps of 0.02 um, so that the half-width dummy is a legal device, got -w [dict get $opts -w]"
    }
}

proc centra::switch {name args} {
    variable switch_spec
    set opts [centra::options switch $args $switch_spec]
    centra::switch_check $name $opts

    centra::switch_shapes $opts
    set text [centra::switch_netlist $name $opts]
    return [centra::finish $name $text]
}

# --------------------------------------------------------------------
# Devices and netlist
# --------------------------------------------------------------------

# G drives the named device and GB its complement; each dummy takes
# the complement of its own device's gate.
proc centra::switch_devices {opts} {
    set main [string index [dict get $opts -dev] 0]
    set other [expr {$main eq "n" ? "p" : "n"}]
    set gate [dict create $main G $other GB]
    set types [list $main]
    if {[dict get $opts -tgate]} {
        lappend types $other
    }

    set w [dict get $opts -w]
    set l [dict get $opts -l]
    set devices {}
    foreach type $types {
        set body [expr {$type eq "n" ? "VSS" : "VDD"}]
        lappend devices [list [string toupper $type] A [dict get $gate $type] Z $body ${type}fet_01v8 $w $l]
    }
    if {[dict get $opts -dummies]} {
        foreach type $types {
            set body [expr {$type eq "n" ? "VSS" : "VDD"}]
            set complement [expr {[dict get $gate $type] eq "G" ? "GB" : "G"}]
            lappend devices [list [string toupper $type]D Z $complement Z $body ${type}fet_01v8 [expr {$w / 2.0}] $l]
        }
    }
    return $devices
}

proc centra::switch_ports {opts} {
    set ports {A Z G}
    if {[dict get $opts -tgate] || [dict get $opts -dummies]} {
        lappend ports GB
    }
    set types {}
    foreach device [centra::switch_devices $opts] {
        lappend types [string index [lindex $device 5] 0]
    }
    if {"p" in $types} { lappend ports VDD }
    if {"n" in $types} { lappend ports VSS }
    return $ports
}

proc centra::switch_netlist {name opts} {
    set lines {}
    foreach device [centra::switch_devices $opts] {
        lassign $device instance drain gate source body model w l
        lappend lines [centra::mos $instance $drain $gate $source $body $model $w $l 1]
    }
    return [centra::subckt $name [centra::switch_ports $opts] $lines]
}

# --------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------

# Plans of the switch's rows, one for a single device and the nfet and
# pfet rows of a transmission gate, on shared columns and gates.
# Column 0 is A and column 1 Z; with dummies gate 1 is the dummy on a
# half-width step of the Z diffusion and column 2 its far Z side.  The
# pfet row of a transmission gate with dummies is mirrored, its dummy
# on gate 0, so that each straight gate line crosses a device of one
# row and the other row's dummy.  The gates stand apart far enough for
# two gate contacts side by side.
proc centra::switch_plans {w l dummies tgate type} {
    set apart [expr {[centra::r licon.1] + 2 * [centra::r li.5] + [centra::r li.3]}]
    set half  [expr {$w / 2}]
    set types [list $type]
    if {$tgate} {
        set types {n p}
    }
    set rows {}
    foreach each $types {
        set device [string toupper $each]
        if {!$dummies} {
            lappend rows [list [list [list $device A Z]]]
        } elseif {$tgate && $each eq "p"} {
            lappend rows [list [list [list ${device}D Z Z $half] [list $device Z A $w]]]
        } else {
            lappend rows [list [list [list $device A Z $w] [list ${device}D Z Z $half]]]
        }
    }
    return [centra::row_plans $rows $l 0 0 $apart]
}

# Diffusion, contacts, li and mcons of a row of a plan from y0, its
# dummy's step keeping the edge that align names.  The mcons keep their
# metal1 within the li's reach past the diffusion.  Returns the row's
# y0, w and the extents of each column.
proc centra::switch_row {plan y0 w align kind} {
    centra::row_diffusion $plan $y0 $w [dict get $kind diff] [dict get $kind contact] $align
    set columns [centra::row_column_extents $plan $y0 $w $align 1]
    centra::row_mcons $plan $columns
    return [dict create y0 $y0 w $w columns $columns]
}

# How far the li and metal1 of a row stand out past its edge, sign -1
# for the bottom edge and 1 for the top.  Returns {edge li metal}.
proc centra::switch_reach {row sign} {
    set y0 [dict get $row y0]
    set edge [expr {$sign < 0 ? $y0 : $y0 + [dict get $row w]}]
    return [list $edge {*}[centra::row_reach [dict get $row columns] $edge $sign]]
}

# Metal1 over the mcons of column index of a row.
proc centra::switch_cover {row index} {
    return [centra::row_cover [lindex [dict get $row columns] $index]]
}

# --------------------------------------------------------------------
# Gate contacts and taps
# --------------------------------------------------------------------

# Poly contacts along a gate that is wide enough, else one under a pad
# wider than the gate.  Returns {count start stop}.
proc centra::switch_pad_cuts {x1 x2} {
    set cut [centra::r licon.1]
    set enclose [centra::r licon.8]
    if {$x2 - $x1 >= $cut + 2 * $enclose} {
        return [centra::span [expr {$x1 + $enclose}] [expr {$x2 - $enclose}] $cut [centra::r licon.2]]
    }
    set start [centra::down [expr {($x1 + $x2) / 2 - $cut / 2}]]
    return [list 1 $start [expr {$start + $cut}]]
}

# Gate contacts on a band beside a row edge, sign -1 below the row and
# 1 above.  gates is a list of {x1 x2 net grow}, space the contact's
# spacing to the row's diffusion, reach how far the row's li and metal1
# stand out past the edge.  The pad takes its licon.8a enclosure in y,
# so that two pads side by side keep their poly spacing.  Returns the
# band's centre, how far each of its layers stands out past the edge,
# and the straps.
proc centra::switch_pads {edge sign space reach gates} {
    lassign $reach li metal
    set cut     [centra::r licon.1]
    set half    [expr {$cut / 2}]
    set enclose [centra::r licon.8]
    set long    [centra::r licon.8a]
    set strap   [expr {[centra::r ct.1] / 2 + [centra::r m1.4]}]

    set depth [expr {$space + $half}]
    set depth [expr {max($depth, $li + [centra::r li.3] + $half)}]
    set depth [expr {max($depth, $metal + [centra::r m1.2] + $strap)}]
    set depth [expr {max($depth, [centra::r poly.4] + $half + $long)}]
    set y [expr {$edge + $sign * $depth}]

    set straps {}
    foreach gate $gates {
        lassign $gate x1 x2 net grow
        lassign [centra::switch_pad_cuts $x1 $x2] count start stop
        centra::cuts pc $start [expr {$y - $half}] $stop [expr {$y + $half}] $cut [centra::r licon.2]
        centra::rect poly [expr {min($x1, $start - $enclose)}] [expr {$y - $half - $long}] \
            [expr {max($x2, $stop + $enclose)}] [expr {$y + $half + $long}]
        lappend straps $net [centra::li_strap $start $stop $y $grow]
    }
    return [dict create y $y straps $straps \
        contact [expr {$depth + $half}] li [expr {$depth + $half}] \
        poly [expr {$depth + $half + $long}] metal [expr {$depth + $strap}]]
}

# Distance from a row edge to the centre of a body tie band beyond its
# pad band.  space is the poly contact's spacing to the tap.
proc centra::switch_tap_depth {pads space} {
    set half  [expr {[centra::r licon.1] / 2}]
    set tapy  [expr {$half + [centra::r licon.5a]}]
    set strap [expr {[centra::r ct.1] / 2 + [centra::r m1.4]}]
    set depth [expr {[dict get $pads metal] + [centra::r m1.2] + $strap}]
    set depth [expr {max($depth, [dict get $pads li] + [centra::r li.3] + $half)}]
    set depth [expr {max($depth, [dict get $pads contact] + $space + $tapy)}]
    set depth [expr {max($depth, [dict get $pads poly] + [centra::r poly.5] + $tapy)}]
    return [expr {max($depth, [centra::r difftap.3] + $tapy)}]
}

# The same for a body tie beside the pad, clear of the row and of the
# gate's endcap.
proc centra::switch_shared_depth {reach} {
    lassign $reach li metal
    set half  [expr {[centra::r licon.1] / 2}]
    set tapy  [expr {$half + [centra::r licon.5a]}]
    set strap [expr {[centra::r ct.1] / 2 + [centra::r m1.4]}]
    set depth [expr {[centra::r difftap.3] + $tapy}]
    set depth [expr {max($depth, $li + [centra::r li.3] + $half)}]
    set depth [expr {max($depth, $metal + [centra::r m1.2] + $strap)}]
    return [expr {max($depth, [centra::r poly.8] + [centra::r poly.5] + $tapy)}]
}

# The gate contacts may share their band with the body tie: a lone pad
# goes to one end of its gate and the tap beside it, from the cell's
# left edge 0 or to its right edge right; of two pads the first goes to
# the left end of its gate and the second to the right end of its own,
# with the tap between.  The tap keeps the poly contact spacing and
# leaves li.3 and m1.2 to the pads' li and straps.  Returns every
# arrangement that fits as {pads tap side}, the roomiest first.
proc centra::switch_shared {gates right kind} {
    set cut  [centra::r licon.1]
    set wide [expr {$cut + 2 * [centra::r licon.8]}]
    set least [expr {$cut + 2 * [centra::r licon.7]}]
    set apart [dict get $kind pctap]
    set apart [expr {max($apart, 2 * [centra::r li.5] + [centra::r li.3] - [centra::r licon.7])}]
    set apart [expr {max($apart, 2 * [centra::r m1.5] + [centra::r m1.2] + [centra::r li.5] - [centra::r licon.7])}]

    # each gate's pad at its left end and at its right end
    set ends {}
    foreach gate $gates {
        lassign $gate x1 x2
        if {$x2 - $x1 >= $wide} {
            set first [list $x1 [expr {$x1 + $wide}]]
            set last  [list [expr {$x2 - $wide}] $x2]
        } else {
            set first [list $x1 $x2]
            set last  $first
        }
        lassign [centra::switch_pad_cuts {*}$first] count start
        set after [expr {$start + $cut + $apart}]
        lassign [centra::switch_pad_cuts {*}$last] count start
        set before [expr {$start - $apart}]
        lappend ends [list $first $after $last $before]
    }

    set options {}
    if {[llength $gates] == 1} {
        lassign [lindex $ends 0] first after last before
        lappend options [list [list $first] [list $after $right] right]
        lappend options [list [list $last] [list 0 $before] left]
    } else {
        lassign [lindex $ends 0] first after
        lassign [lindex $ends end] - - last before
        lappend options [list [list $first $last] [list $after $before] middle]
    }
    set fit {}
    foreach option $options {
        lassign [lindex $option 1] x1 x2
        if {$x2 - $x1 >= $least} {
            lappend fit [list [expr {$x2 - $x1}] $option]
        }
    }
    set result {}
    foreach entry [lsort -integer -decreasing -index 0 $fit] {
        lappend result [lindex $entry 1]
    }
    return $result
}

# Latch-up: a row whose far end lies beyond its band's reach gets a tap
# strip along its side.  Magic grows a tap contact's reach in steps and
# stops short of LU.2 and LU.3, so the strip comes one nwell.1 step
# early.
proc centra::switch_beyond_reach {distance rule} {
    return [expr {$distance + [centra::r nwell.1] > [centra::r $rule]}]
}

# Width of a tap strip: one contact with its licon.5a enclosure.
proc centra::switch_strip_width {} {
    return [expr {[centra::r licon.1] + 2 * [centra::r licon.5a]}]
}

# Strip at x from y1 to y2, contacted from c1 to c2, with its li run on
# to the band's centre at band.  Returns the li's x extent.
proc centra::switch_strip {layers x y1 y2 c1 c2 band} {
    lassign $layers tap contact
    set cut [centra::r licon.1]
    centra::rect $tap $x $y1 [expr {$x + [centra::switch_strip_width]}] $y2
    set x1 [expr {$x + [centra::r licon.5a]}]
    set x2 [expr {$x1 + $cut}]
    lassign [centra::span $c1 $c2 $cut [centra::r licon.2]] count start stop
    centra::cuts $contact $x1 $start $x2 $stop $cut [centra::r licon.2]
    set low  [expr {min($band, $start - [centra::r li.5])}]
    set high [expr {max($band, $stop + [centra::r li.5])}]
    centra::rect locali $x1 $low $x2 $high
    return [list $x1 $x2]
}

# Gate contacts and body tie beside one edge of a row, sign -1 below
# and 1 above.  The tap shares the contacts' band where the gates leave
# room, else it takes a band of its own beyond them.  far is {} for no
# strip, or the row's other edge and where a strip would end.  Returns
# the straps, the tap's strap and the y that the gate lines must reach.
proc centra::switch_band {row sign kind gates right far} {
    lassign $far far end
    lassign [centra::switch_reach $row $sign] edge li metal
    set half [expr {[centra::r licon.1] / 2}]
    set tapy [expr {$half + [centra::r licon.5a]}]
    set rule [dict get $kind reach]

    # A strip must join the tap at the row's end, and every strip of a
    # cell goes on the right, so that the cell widens once.
    set depth [centra::switch_shared_depth [list $li $metal]]
    set strip 0
    if {$far ne ""} {
        set strip [centra::switch_beyond_reach [expr {abs($far - ($edge + $sign * ($depth - $half)))}] $rule]
    }
    set chosen {}
    foreach option [centra::switch_shared $gates $right $kind] {
        set side [lindex $option 2]
        if {!$strip || $side eq "right"} {
            set chosen $option
            break
        }
    }

    if {[llength $chosen]} {
        lassign $chosen pads tap side
        set grows [dict get {left right right left middle {left right}} $side]
        set list {}
        foreach pad $pads gate $gates grow $grows {
            lappend list [list {*}$pad [lindex $gate 2] $grow]
        }
        set band [centra::switch_pads $edge $sign [dict get $kind pc] [list $li $metal] $list]
        foreach pad $pads {
            centra::rect poly [lindex $pad 0] [dict get $band y] [lindex $pad 1] $edge
        }
        set line [expr {$edge + $sign * [centra::r poly.8]}]
        set grow [dict get {left left right right middle both} $side]
    } else {
        set band [centra::switch_pads $edge $sign [dict get $kind pc] [list $li $metal] $gates]
        set depth [centra::switch_tap_depth $band [dict get $kind pctap]]
        set tap [list 0 $right]
        set side right
        set grow both
        set line [dict get $band y]
    }
    set y [expr {$edge + $sign * $depth}]

    # body tie, with a strip when the far edge is out of reach
    lassign $tap x1 x2
    set reach {}
    set layers [dict get $kind tap]
    if {$far ne "" && [centra::switch_beyond_reach [expr {abs($far - ($y - $sign * $half))}] $rule]} {
        set x [expr {$right + [centra::r difftap.3]}]
        set x2 [expr {$x + [centra::switch_strip_width]}]
        set inner [expr {$y - $sign * ($half + [centra::r licon.2])}]
        set outer [expr {$end + $sign * [centra::r licon.7]}]
        set reach [lindex [centra::switch_strip $layers $x [expr {$y + $sign * $tapy}] $end \
            [expr {min($inner, $outer)}] [expr {max($inner, $outer)}] $y] 1]
    }
    set body [centra::tap_band $layers $y $x1 $x2 $grow $reach]
    return [dict create line $line straps [dict get $band straps] body $body]
}

# --------------------------------------------------------------------
# Switch layout
# --------------------------------------------------------------------

# Layers and spacings of each device type: pc is the poly contact's
# spacing to the type's diffusion, pctap its spacing to the type's tap,
# reach the latch-up rule of the tap.
proc centra::switch_kind {type} {
    set pdiff [expr {[centra::r licon.9] + [centra::r psdm.5a]}]
    if {$type eq "n"} {
        return [dict create diff ndiff contact ndc tap {psd psc} body VSS reach LU.2 \
            pc [centra::r licon.14] pctap $pdiff]
    }
    return [dict create diff pdiff contact pdc tap {nsd nsc} body VDD reach LU.3 \
        pc $pdiff pctap [centra::r licon.14]]
}

proc centra::switch_shapes {opts} {
    centra::begin
    set w       [centra::nm [dict get $opts -w]]
    set l       [centra::nm [dict get $opts -l]]
    set tgate   [dict get $opts -tgate]
    set dummies [dict get $opts -dummies]
    set main    [string index [dict get $opts -dev] 0]

    set gate [dict create $main G [expr {$main eq "n" ? "p" : "n"}] GB]
    set plans [centra::switch_plans $w $l $dummies $tgate $main]
    if {$tgate} {
        set ports [centra::switch_pass_gate $plans $w $dummies $gate]
    } else {
        set ports [centra::switch_single [lindex $plans 0] $w $dummies $main $gate]
    }

    foreach net [centra::switch_ports $opts] {
        centra::port $net metal1 {*}[dict get $ports $net]
    }

    centra::well
    return $plans
}

proc centra::switch_column_metal {x y1 y2} {
    set half [expr {[centra::r ct.1] / 2 + [centra::r m1.4]}]
    set rect [list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
    centra::rect metal1 {*}$rect
    return $rect
}

# One device, and its dummy on a half-height step of the Z diffusion,
# with the gate contacts and body tie below.  Returns the port
# rectangles.
proc centra::switch_single {plan w dummies type gate} {
    set kind   [centra::switch_kind $type]
    set xs     [lmap column [dict get $plan columns] {lindex $column 0}]
    set gates  [lmap span [dict get $plan gates] {lrange $span 0 1}]
    set right  [dict get $plan right]
    set endcap [centra::r poly.8]
    set row    [centra::switch_row $plan 0 $w bottom $kind]

    # gate contacts, body tie and gate lines
    set net [dict get $gate $type]
    if {$dummies} {
        set complement [expr {$net eq "G" ? "GB" : "G"}]
        set list [list [list {*}[lindex $gates 0] $net left] \
                       [list {*}[lindex $gates 1] $complement right]]
    } else {
        set list [list [list {*}[lindex $gates 0] $net both]]
    }
    set band [centra::switch_band $row -1 $kind $list $right {}]
    set y [dict get $band line]
    lassign [lindex $gates 0] x1 x2
    centra::rect poly $x1 $y $x2 [expr {$w + $endcap}]
    if {$dummies} {
        lassign [lindex $gates 1] x1 x2
        centra::rect poly $x1 $y $x2 [expr {$w / 2 + $endcap}]
    }
    set ports [dict create {*}[dict get $band straps] [dict get $kind body] [dict get $band body]]

    # A and Z columns, and the Z bar over the row
    set least [centra::least metal1 [expr {[centra::r ct.1] + 2 * [centra::r m1.4]}]]
    foreach net {A Z} x [lrange $xs 0 1] index {0 1} {
        lassign [centra::switch_cover $row $index] y1 y2
        dict set ports $net [centra::switch_column_metal $x $y1 [expr {max($y2, $y1 + $least)}]]
    }
    if {$dummies} {
        lassign [dict get $ports Z] x1 y1 x2 top
        set bar [expr {[centra::r ct.1] + 2 * [centra::r m1.4]}]
        set x [lindex $xs 2]
        centra::rect metal1 $x1 [expr {$top - $bar}] [expr {$x + ($x2 - $x1) / 2}] $top
        centra::switch_column_metal $x [lindex [centra::switch_cover $row 2] 0] $top
    }

    # A second tap above the row when its top is out of the first tap's
    # reach.  It needs no metal: the substrate or the well joins it to
    # the first.
    set half [expr {[centra::r licon.1] / 2}]
    set tapy [expr {$half + [centra::r licon.5a]}]
    set cut [lindex [dict get $ports [dict get $kind body]] 1]
    set cut [expr {$cut + [centra::r ct.1] / 2 + [centra::r m1.4] + $half}]
    if {[centra::switch_beyond_reach [expr {$w - $cut}] [dict get $kind reach]]} {
        set y [expr {$w + [centra::r difftap.3] + $tapy}]
        set y [expr {max($y, [lindex [centra::bbox locali] 3] + [centra::r li.3] + $half)}]
        set y [expr {max($y, $w + $endcap + [centra::r poly.5] + $tapy)}]
        centra::tap_band [dict get $kind tap] $y 0 $right none
    }
    return $ports
}

# Transmission gate: the nfet row below, the pfet row in the n-well
# above.  With dummies the pfet row is mirrored, so that each straight
# gate line crosses a device of one row and the other row's dummy of
# the same gate net: gate 0 carries the nfet and the pfet dummy, gate 1
# the pfet and the nfet dummy.  A then sits at opposite ends of the two
# rows and crosses between them on metal2, while Z joins its three
# columns with a metal1 bar between the rows.  Returns the port
# rectangles.
proc centra::switch_pass_gate {plans w dummies gate} {
    lassign $plans nplan pplan
    set n      [centra::switch_kind n]
    set p      [centra::switch_kind p]
    set xs     [lmap column [dict get $nplan columns] {lindex $column 0}]
    set gates  [lmap span [dict get $nplan gates] {lrange $span 0 1}]
    set right  [dict get $nplan right]
    set endcap [centra::r poly.8]
    set half   [expr {$w / 2}]

    # Gap between the rows.  With dummies it holds the Z bar between the
    # nfet row's A column and the pfet row's dummy column above it.
    set gap [expr {max([centra::r difftap.9] + [centra::r difftap.8], 2 * $endcap + [centra::r poly.2])}]
    if {$dummies} {
        set ncolumns [centra::row_column_extents $nplan 0 $w top 1]
        set pcolumns [centra::row_column_extents $pplan 0 $w bottom 1]
        set ntop [lindex [centra::row_cover [lindex $ncolumns 0]] 1]
        set need [expr {$ntop - [lindex [centra::row_cover [lindex $pcolumns 2]] 0] + 2 * [centra::r m1.2] + [centra::r m1.1]}]
        set gap [expr {max($gap, $need - $w)}]
    }
    set base [expr {$w + $gap}]

    # rows
    set nrow [centra::switch_row $nplan 0 $w top $n]
    set prow [centra::switch_row $pplan $base $w bottom $p]

    # Gate contacts and body ties, the nfet's below and the pfet's above.
    # A strip stops short of the gap, so that its implant keeps its
    # spacing from the other row's implant of the same type; else Magic
    # bridges the two across the corner into slivers.
    set short [expr {max([centra::r psdm.1] + 2 * [centra::r psdm.5a], [centra::r nsdm.1] + 2 * [centra::r nsdm.5a])}]
    set low [centra::switch_band $nrow -1 $n \
        [list [list {*}[lindex $gates 0] [dict get $gate n] both]] $right \
        [list $w [expr {$base - $short}]]]
    set high [centra::switch_band $prow 1 $p \
        [list [list {*}[lindex $gates $dummies] [dict get $gate p] both]] $right \
        [list $base [expr {$w + $short}]]]

    # gate lines
    set y1 [dict get $low line]
    set y2 [dict get $high line]
    lassign [lindex $gates 0] x1 x2
    if {$dummies} {
        centra::rect poly $x1 $y1 $x2 [expr {$base + $half + $endcap}]
        lassign [lindex $gates 1] x1 x2
        centra::rect poly $x1 [expr {$w - $half - $endcap}] $x2 $y2
    } else {
        centra::rect poly $x1 $y1 $x2 [expr {$w + $endcap}]
        centra::rect poly $x1 [expr {$base - $endcap}] $x2 $y2
    }

    set ports [dict create {*}[dict get $low straps] {*}[dict get $high straps] \
        VSS [dict get $low body] VDD [dict get $high body]]

    # A and Z
    if {!$dummies} {
        foreach net {A Z} x $xs index {0 1} {
            dict set ports $net [centra::switch_column_metal $x \
                [lindex [centra::switch_cover $nrow $index] 0] [lindex [centra::switch_cover $prow $index] 1]]
        }
        return $ports
    }
    lassign $xs c0 c1 c2
    dict set ports Z [centra::switch_column_metal $c1 \
        [lindex [centra::switch_cover $nrow 1] 0] [lindex [centra::switch_cover $prow 1] 1]]
    lassign [centra::switch_cover $nrow 0] a1 a2
    dict set ports A [centra::switch_column_metal $c0 $a1 $a2]
    lassign [centra::switch_cover $prow 2] b1 b2
    centra::switch_column_metal $c2 $b1 $b2

    # Z bar between the rows, met by the dummies' columns
    set bar1 [expr {$a2 + [centra::r m1.2]}]
    set bar2 [expr {$b1 - [centra::r m1.2]}]
    set m1half [expr {[centra::r ct.1] / 2 + [centra::r m1.4]}]
    centra::rect metal1 [expr {$c0 - $m1half}] $bar1 [expr {$c2 + $m1half}] $bar2
    centra::switch_column_metal $c2 [lindex [centra::switch_cover $nrow 2] 0] $bar2
    centra::switch_column_metal $c0 $bar1 [lindex [centra::switch_cover $prow 0] 1]

    # A crosses on metal2.  Magic's via1 holds its own metal1 and metal2
    # enclosure, so each metal goes via.5a - via.4a past it, over the
    # via's full width since the column is narrower.
    set via   [expr {[centra::r via.1a] + 2 * [centra::r via.4a]}]
    set vhalf [expr {$via / 2}]
    set more  [expr {[centra::r via.5a] - [centra::r via.4a]}]
    set v1 [expr {$a2 - $more - $via}]
    set v2 [expr {$b1 + $more + $via}]
    centra::rect via1 [expr {$c0 - $vhalf}] $v1 [expr {$c0 + $vhalf}] [expr {$v1 + $via}]
    centra::rect via1 [expr {$c2 - $vhalf}] [expr {$v2 - $via}] [expr {$c2 + $vhalf}] $v2
    centra::rect metal1 [expr {$c0 - $vhalf}] [expr {$v1 - $more}] [expr {$c0 + $vhalf}] $a2
    centra::rect metal1 [expr {$c2 - $vhalf}] $b1 [expr {$c2 + $vhalf}] [expr {$v2 + $more}]
    set middle [centra::down [expr {($bar1 + $bar2) / 2}]]
    centra::rect metal2 [expr {$c0 - $vhalf}] [expr {$v1 - $more}] [expr {$c0 + $vhalf}] [expr {$middle + $vhalf}]
    centra::rect metal2 [expr {$c0 - $vhalf}] [expr {$middle - $vhalf}] [expr {$c2 + $vhalf}] [expr {$middle + $vhalf}]
    centra::rect metal2 [expr {$c2 - $vhalf}] [expr {$middle - $vhalf}] [expr {$c2 + $vhalf}] [expr {$v2 + $more}]
    return $ports
}
