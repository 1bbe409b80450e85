# ====================================================================
# pair.tcl
# Interdigitated matched device pair
# ====================================================================

namespace eval centra {
    variable pair_spec {
        {-dev      nfet_01v8 device {nfet_01v8 pfet_01v8}}
        {-w        1         length {0.42 20}}
        {-l        0.15      length {0.15 4}}
        {-nf       4         even   {2 32}}
        {-pattern  ABAB      enum   {ABAB ABBA AABB}}
        {-dummies  1         int    {0 2}}
    }
}

# Islands of a pattern, each a list of owners from the left.  ABAB and
# AABB order units of two fingers around one drain in one diffusion;
# each order is the complement of its own mirror image (the unit at i
# and the unit at 2n-1-i belong to different devices), so the fingers
# of A and B meet the diffusion ends alike.  ABBA puts nf fingers of
# the finger order A B B A A B B A ... in one diffusion and its
# complement in a second: each finger of A then has a finger of B at
# the same place of the other island, so both devices see the same
# diffusion ends and share a centroid for every even nf.
proc centra::pattern {pattern nf} {
    ::switch -- $pattern {
        ABAB { set period {A B} }
        AABB { set period {A A B B} }
        ABBA {
            set first {}
            for {set i 0} {$i < $nf} {incr i} {
                lappend first [lindex {A B B A} [expr {$i % 4}]]
            }
            set second [lmap owner $first {expr {$owner eq "A" ? "B" : "A"}}]
            return [list $first $second]
        }
        default { error "centra: unknown pattern $pattern" }
    }
    set units {}
    while {[llength $units] < $nf} {
        lappend units {*}$period
    }
    set fingers {}
    foreach unit $units {
        lappend fingers $unit $unit
    }
    return [list $fingers]
}

proc centra::pair_check {name opts} {
    centra::check_name pair $name
    set nf      [dict get $opts -nf]
    set pattern [dict get $opts -pattern]
    if {$pattern eq "AABB" && $nf % 4} {
        centra::fail pair "-pattern AABB needs -nf a multiple of 4 (two units of two fingers for each device in a period), got $nf"
    }
}

proc centra::pair {name args} {
    variable pair_spec
    set opts [centra::options pair $args $pair_spec]
    centra::pair_check $name $opts

    centra::pair_shapes $opts
    set text [centra::pair_netlist $name $opts]
    return [centra::finish $name $text]
}

proc centra::pair_netlist {name opts} {
    set dev [dict get $opts -dev]
    set w   [dict get $opts -w]
    set l   [dict get $opts -l]
    set nf  [dict get $opts -nf]
    set lines [list \
        [centra::mos A DA GA S B $dev $w $l $nf] \
        [centra::mos B DB GB S B $dev $w $l $nf]]
    return [centra::subckt $name {DA GA DB GB S B} $lines]
}

# --------------------------------------------------------------------
# Pair layout
# --------------------------------------------------------------------

proc centra::pair_shapes {opts} {
    centra::begin
    set w       [centra::nm [dict get $opts -w]]
    set l       [centra::nm [dict get $opts -l]]
    set dummies [dict get $opts -dummies]
    lassign [centra::layers [dict get $opts -dev]] diff contact tap tapcontact

    set nets [dict create A {DA S} B {DB S}]
    set islands {}
    foreach owners [centra::pattern [dict get $opts -pattern] [dict get $opts -nf]] {
        lappend islands [lmap owner $owners {list $owner {*}[dict get $nets $owner]}]
    }
    set plan [centra::row_plan $islands $l $dummies]
    set extents [centra::row_diffusion $plan 0 $w $diff $contact]
    lassign $extents li_low li_high m_low m_high

    # Source and drain tracks on metal2 over the row's centre, DA above
    # S above DB, so that A and B are mirror images about the centre.
    # Magic draws via1 with its metal1 and metal2 enclosure included.
    set via    [expr {[centra::r via.1a] + 2 * [centra::r via.4a]}]
    set vhalf  [expr {$via / 2}]
    set more   [expr {[centra::r via.5a] - [centra::r via.4a]}]
    set tpitch [expr {$via + [centra::r m2.2]}]
    set centre [centra::down [expr {$w / 2}]]
    set level  [dict create DB [expr {$centre - $tpitch}] S $centre DA [expr {$centre + $tpitch}]]
    set reach  [expr {$tpitch + $vhalf + $more}]
    set m1low  [expr {min($centre - $reach, $m_low - [centra::r m1.5])}]
    set m1high [expr {max($centre + $reach, $m_high + [centra::r m1.5])}]
    centra::row_metal $plan $extents $m1low $m1high
    centra::row_vias $plan $level

    # Ports are labelled at the row's centre, where the extracted port
    # node then sits, so that wire drops are symmetric about it.
    set actives [lsearch -all -inline -index 3 [dict get $plan columns] active]
    set tleft  [expr {[lindex $actives 0 0] - $vhalf - $more}]
    set tright [expr {[lindex $actives end 0] + $vhalf + $more}]
    lassign [centra::row_span $plan] left right
    set middle [centra::down [expr {($left + $right) / 2}]]
    dict for {net y} $level {
        centra::rect metal2 $tleft [expr {$y - $vhalf}] $tright [expr {$y + $vhalf}]
        centra::port $net metal2 [expr {$middle - $vhalf}] [expr {$y - $vhalf}] \
            [expr {$middle + $vhalf}] [expr {$y + $vhalf}]
    }

    # Gate bars: A fingers rise to a bar above the row, B fingers fall to
    # its mirror image below.
    set chalf  [expr {[centra::r ct.1] / 2}]
    set phalf  [expr {[centra::r licon.1] / 2 + [centra::r licon.8]}]
    set strap  [expr {$chalf + [centra::r m1.4]}]
    set pad    [expr {[centra::r licon.1] / 2 + [centra::r licon.8a]}]
    set top    [expr {max($w + [centra::r poly.8] + [centra::r poly.2] + $phalf, \
                          $m1high + [centra::r m1.2] + $strap, \
                          $li_high + [centra::r li.3] + $chalf)}]
    set top    [centra::up $top]
    set bottom [expr {$w - $top}]
    centra::row_fingers $plan 0 $w [dict create A $top B $bottom] [list $top $bottom]
    foreach device {A B} y [list $top $bottom] {
        set rect [centra::row_bar $plan $device $y]
        centra::port G$device metal1 {*}$rect
    }
    if {$dummies} {
        centra::row_ties $plan $extents [list $top $bottom] $l
    }

    # Body taps above and below, joined by metal1 at both ends.
    set tapc  [expr {[centra::r licon.1] / 2 + [centra::r licon.5a]}]
    set tapy  [expr {$top + $strap + [centra::r m1.2] + $strap}]
    set tapy  [expr {max($tapy, $top + $chalf + [centra::r li.3] + $chalf)}]
    set tapy  [expr {max($tapy, $top + $pad + [centra::r poly.4] + $tapc)}]
    set tapy  [expr {max($tapy, $top + $chalf + [centra::r licon.9] + [centra::r psdm.5a] + $tapc)}]
    set tapyb [expr {$w - $tapy}]

    # Metal1 joins the rails over the outer dummy columns.  Without
    # dummies the outer columns carry metal1 of their own, and the rails
    # are left to the substrate or the well, which joins them anyway.
    set columns [dict get $plan columns]
    set sides {}
    if {$dummies} {
        set sides [list [lindex $columns 0 0] [lindex $columns end 0]]
    }
    centra::body_rails $tap $tapcontact $left $right [list $tapy $tapyb] $sides $vhalf $strap
    centra::port B metal1 $left [expr {$tapy - $strap}] $right [expr {$tapy + $strap}]

    if {[dict get $opts -dev] eq "pfet_01v8"} {
        centra::well
    }
    return $plan
}
