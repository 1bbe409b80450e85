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

# Unit order of a pattern.  A unit is two fingers around one drain, so
# every diffusion at a unit's edge is the common source.  Each order is
# the complement of its own mirror image (the unit at i and the unit at
# 2n-1-i belong to different devices): A ends the row on one side and B
# on the other, and any source drop that is symmetric about the centre
# reaches A and B alike.  ABBA puts BAAB in the right half for this.
proc centra::pattern {pattern units} {
    set half {}
    ::switch -- $pattern {
        ABAB { set period {A B} }
        ABBA { set period {A B B A} }
        AABB { set period {A A B B} }
        default { error "centra: unknown pattern $pattern" }
    }
    set repeats [expr {2 * $units / [llength $period]}]
    if {$pattern eq "ABBA"} {
        set repeats [expr {$units / [llength $period]}]
    }
    for {set i 0} {$i < $repeats} {incr i} {
        lappend half {*}$period
    }
    if {$pattern ne "ABBA"} {
        return $half
    }
    set order $half
    foreach unit [lreverse $half] {
        lappend order [expr {$unit eq "A" ? "B" : "A"}]
    }
    return $order
}

proc centra::pair_check {name opts} {
    centra::check_name pair $name
    set nf      [dict get $opts -nf]
    set pattern [dict get $opts -pattern]
    if {$pattern eq "AABB" && $nf % 4} {
        centra::fail pair "-pattern AABB needs -nf a multiple of 4 (two units of two fingers for each device in a period), got $nf"
    }
    if {$pattern eq "ABBA" && $nf % 8} {
        centra::fail pair "-pattern ABBA needs -nf a multiple of 8 (ABBA on the left and BAAB on the right, units of two fingers), got $nf"
    }
}

proc centra::pair {name args} {
    variable pair_spec
    set opts [centra::options pair $args $pair_spec]
    centra::pair_check $name $opts

    set geometry [centra::pair_shapes $opts]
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
# Finger row
# --------------------------------------------------------------------

# Column k is the k-th source or drain diffusion, finger j lies between
# columns j and j+1.  Returns a dict of the row's coordinates.
proc centra::row_geometry {w l fingers} {
    set pitch [expr {$l + 2 * [centra::r licon.11] + [centra::r licon.1]}]
    set first [expr {[centra::r licon.5a] + [centra::r licon.1] / 2}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$first + $k * $pitch}]
    }
    set gates {}
    set offset [expr {[centra::r licon.1] / 2 + [centra::r licon.11]}]
    for {set j 0} {$j < $fingers} {incr j} {
        set x1 [expr {[lindex $columns $j] + $offset}]
        lappend gates [list $x1 [expr {$x1 + $l}]]
    }
    set right [expr {[lindex $columns end] + [centra::r licon.1] / 2 + [centra::r licon.5a]}]
    return [dict create pitch $pitch columns $columns gates $gates \
        diff [list 0 0 $right $w]]
}

# Diffusion, licon and li for every column of a row.  Returns the li
# column's y extent and the mcon y extent.
proc centra::row_draw {row diff contact w} {
    lassign [dict get $row diff] x1 y1 x2 y2
    centra::rect $diff $x1 $y1 $x2 $y2

    set half [expr {[centra::r licon.1] / 2}]
    set edge [centra::r licon.5c]
    lassign [centra::fit $edge [expr {$w - $edge}] [centra::r licon.1] [centra::r licon.2]] count start
    set licon_top [expr {$start + $count * [centra::r licon.1] + ($count - 1) * [centra::r licon.2]}]
    set li_low  [expr {$start - [centra::r li.5]}]
    set li_high [expr {$licon_top + [centra::r li.5]}]
    lassign [centra::fit $li_low $li_high [centra::r ct.1] [centra::r ct.2]] mcount mstart
    set mtop [expr {$mstart + $mcount * [centra::r ct.1] + ($mcount - 1) * [centra::r ct.2]}]

    foreach cx [dict get $row columns] {
        centra::cuts $contact [expr {$cx - $half}] $edge [expr {$cx + $half}] [expr {$w - $edge}] \
            [centra::r licon.1] [centra::r licon.2]
        centra::rect locali [expr {$cx - $half}] $li_low [expr {$cx + $half}] $li_high
    }
    return [list $li_low $li_high $mstart $mtop]
}

# --------------------------------------------------------------------
# Pair layout
# --------------------------------------------------------------------

proc centra::pair_shapes {opts} {
    centra::begin
    set w       [centra::nm [dict get $opts -w]]
    set l       [centra::nm [dict get $opts -l]]
    set nf      [dict get $opts -nf]
    set dummies [dict get $opts -dummies]
    set pmos    [expr {[dict get $opts -dev] eq "pfet_01v8"}]

    lassign [centra::layers [dict get $opts -dev]] diff contact tap tapcontact

    set units   [centra::pattern [dict get $opts -pattern] [expr {$nf / 2}]]
    set fingers [expr {2 * $nf + 2 * $dummies}]
    set row     [centra::row_geometry $w $l $fingers]
    set pitch   [dict get $row pitch]
    set columns [dict get $row columns]
    set gates   [dict get $row gates]
    set last    [expr {$fingers - $dummies}]

    # net of every column and owner of every finger
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k < $dummies || $k > $last} {
            lappend nets dummy
        } elseif {($k - $dummies) % 2 == 0} {
            lappend nets S
        } else {
            lappend nets D[lindex $units [expr {($k - $dummies - 1) / 2}]]
        }
    }
    set owners {}
    for {set j 0} {$j < $fingers} {incr j} {
        if {$j < $dummies || $j >= $last} {
            lappend owners dummy
        } else {
            lappend owners [lindex $units [expr {($j - $dummies) / 2}]]
        }
    }

    lassign [centra::row_draw $row $diff $contact $w] li_low li_high m_low m_high

    # Source and drain tracks on metal2 over the row's centre, DA above
    # S above DB, so that A and B are mirror images about the centre.
    # Magic draws via1 with its metal1 and metal2 enclosure included.
    set via    [expr {[centra::r via.1a] + 2 * [centra::r via.4a]}]
    set vhalf  [expr {$via / 2}]
    set more   [expr {[centra::r via.5a] - [centra::r via.4a]}]
    set track  $via
    set tpitch [expr {$track + [centra::r m2.2]}]
    set centre [expr {$w / 2}]
    set centre [expr {$centre - ($centre % [centra::r grid])}]
    set level [dict create DB [expr {$centre - $tpitch}] S $centre DA [expr {$centre + $tpitch}]]
    set reach [expr {$tpitch + $vhalf + $more}]

    set m1half $vhalf
    set m1low  [expr {min($centre - $reach, $m_low - [centra::r m1.5])}]
    set m1high [expr {max($centre + $reach, $m_high + [centra::r m1.5])}]

    set tleft  [expr {[lindex $columns $dummies] - $vhalf - $more}]
    set tright [expr {[lindex $columns $last] + $vhalf + $more}]
    # Ports are labelled at the centre column, where the extracted port
    # node then sits, so that wire drops are symmetric about it.
    set thalf [expr {$track / 2}]
    set middle [lindex $columns [expr {$fingers / 2}]]
    dict for {net y} $level {
        centra::rect metal2 $tleft [expr {$y - $thalf}] $tright [expr {$y + $thalf}]
        centra::port $net metal2 [expr {$middle - $vhalf}] [expr {$y - $thalf}] \
            [expr {$middle + $vhalf}] [expr {$y + $thalf}]
    }

    set chalf [expr {[centra::r ct.1] / 2}]
    for {set k $dummies} {$k <= $last} {incr k} {
        set cx  [lindex $columns $k]
        set net [lindex $nets $k]
        centra::rect metal1 [expr {$cx - $m1half}] $m1low [expr {$cx + $m1half}] $m1high
        centra::cuts mcon [expr {$cx - $chalf}] $li_low [expr {$cx + $chalf}] $li_high \
            [centra::r ct.1] [centra::r ct.2]
        set y [dict get $level $net]
        centra::rect via1 [expr {$cx - $vhalf}] [expr {$y - $vhalf}] [expr {$cx + $vhalf}] [expr {$y + $vhalf}]
    }

    # Gate bars: A fingers rise to a bar above the row, B fingers fall to
    # its mirror image below.
    set phalf   [expr {[centra::r licon.1] / 2 + [centra::r licon.8]}]
    set strap   [expr {[centra::r ct.1] / 2 + [centra::r m1.4]}]
    set endcap  [centra::r poly.8]
    set gap     [expr {$w + $endcap + [centra::r poly.2] + $phalf}]
    set clear   [expr {$m1high + [centra::r m1.2] + $strap}]
    set top     [expr {max($gap, $clear)}]
    set top     [expr {$top + ([centra::r grid] - $top % [centra::r grid]) % [centra::r grid]}]
    set bottom  [expr {$w - $top}]

    foreach {device y sign} [list A $top 1 B $bottom -1] {
        set xs {}
        set drains {}
        for {set j 0} {$j < $fingers} {incr j} {
            if {[lindex $owners $j] ne $device} continue
            lappend xs {*}[lindex $gates $j]
        }
        for {set k $dummies} {$k <= $last} {incr k} {
            if {[lindex $nets $k] eq "D$device"} { lappend drains [lindex $columns $k] }
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        centra::rect poly $x1 [expr {$y - $phalf}] $x2 [expr {$y + $phalf}]

        set lx1 [expr {[lindex $drains 0] - $chalf}]
        set lx2 [expr {[lindex $drains end] + $chalf}]
        centra::rect locali [expr {$lx1 - [centra::r li.5]}] [expr {$y - $chalf}] \
            [expr {$lx2 + [centra::r li.5]}] [expr {$y + $chalf}]

        # a metal1 strap over one contact is widened to the area rule
        set mx1 [expr {$lx1 - [centra::r m1.5]}]
        set mx2 [expr {$lx2 + [centra::r m1.5]}]
        set least [expr {([centra::r m1.6] + 2 * $strap - 1) / (2 * $strap)}]
        set short [expr {$least - ($mx2 - $mx1)}]
        if {$short > 0} {
            set grow [expr {($short + 2 * [centra::r grid] - 1) / (2 * [centra::r grid]) * [centra::r grid]}]
            set mx1 [expr {$mx1 - $grow}]
            set mx2 [expr {$mx2 + $grow}]
        }
        centra::rect metal1 $mx1 [expr {$y - $strap}] $mx2 [expr {$y + $strap}]
        centra::port G$device metal1 $mx1 [expr {$y - $strap}] $mx2 [expr {$y + $strap}]
        foreach cx $drains {
            centra::rect pc [expr {$cx - $chalf}] [expr {$y - $chalf}] [expr {$cx + $chalf}] [expr {$y + $chalf}]
            centra::rect mcon [expr {$cx - $chalf}] [expr {$y - $chalf}] [expr {$cx + $chalf}] [expr {$y + $chalf}]
        }
    }

    # Fingers run from the far endcap to their own bar; dummies span both
    # pad rows.
    set pad [expr {[centra::r licon.1] / 2 + [centra::r licon.8a]}]
    for {set j 0} {$j < $fingers} {incr j} {
        lassign [lindex $gates $j] x1 x2
        ::switch -- [lindex $owners $j] {
            A     { centra::rect poly $x1 [expr {-$endcap}] $x2 $top }
            B     { centra::rect poly $x1 $bottom $x2 [expr {$w + $endcap}] }
            dummy { centra::rect poly $x1 [expr {$bottom - $pad}] $x2 [expr {$top + $pad}] }
        }
    }

    # Dummies are tied off to S by pads and an li block, so that drain,
    # gate and source of each dummy are one net.
    if {$dummies} {
        set extra [expr {([centra::r licon.1] + 2 * [centra::r licon.8] - $l) / 2}]
        set extra [expr {max($extra, 0)}]
        foreach group [list [list 0 [expr {$dummies - 1}] 0 $dummies] \
                            [list $last [expr {$fingers - 1}] $last $fingers]] {
            lassign $group j1 j2 k1 k2
            set x1 [expr {[lindex $gates $j1 0] - $extra}]
            set x2 [expr {[lindex $gates $j2 1] + $extra}]
            foreach y [list $top $bottom] {
                centra::rect poly $x1 [expr {$y - $pad}] $x2 [expr {$y + $pad}]
                for {set j $j1} {$j <= $j2} {incr j} {
                    set fx [expr {([lindex $gates $j 0] + [lindex $gates $j 1]) / 2}]
                    set fx [expr {$fx - ($fx % [centra::r grid])}]
                    centra::rect pc [expr {$fx - $chalf}] [expr {$y - $chalf}] [expr {$fx + $chalf}] [expr {$y + $chalf}]
                }
            }
            centra::rect locali [expr {[lindex $columns $k1] - $chalf}] [expr {$bottom - $chalf}] \
                [expr {[lindex $columns $k2] + $chalf}] [expr {$top + $chalf}]
        }
    }

    # Body taps above and below, joined by metal1 at both ends.
    set tapc   [expr {[centra::r licon.1] / 2 + [centra::r licon.5a]}]
    set tapy   [expr {$top + $strap + [centra::r m1.2] + $strap}]
    set tapy   [expr {max($tapy, $top + $chalf + [centra::r li.3] + $chalf)}]
    set tapy   [expr {max($tapy, $top + $pad + [centra::r poly.4] + $tapc)}]
    set tapy   [expr {max($tapy, $top + $chalf + [centra::r licon.9] + [centra::r psdm.5a] + $tapc)}]
    set tapyb  [expr {$w - $tapy}]

    lassign [dict get $row diff] dx1 dy1 dx2 dy2
    if {$dummies} {
        set sides [list [lindex $columns 0] [lindex $columns end]]
        set left  $dx1
        set right $dx2
    } else {
        set offset [expr {$m1half + [centra::r m1.2] + $m1half}]
        set sides [list [expr {[lindex $columns 0] - $offset}] [expr {[lindex $columns end] + $offset}]]
        set left  [expr {[lindex $sides 0] - $m1half}]
        set right [expr {[lindex $sides 1] + $m1half}]
    }
    centra::body_rails $tap $tapcontact $left $right [list $tapy $tapyb] $sides $m1half $strap
    centra::port B metal1 $left [expr {$tapy - $strap}] $right [expr {$tapy + $strap}]

    if {$pmos} {
        centra::well
    }
    return $row
}
