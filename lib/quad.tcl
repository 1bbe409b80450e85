# ====================================================================
# quad.tcl
# Cross-coupled common-centroid quad of two series halves
# ====================================================================

namespace eval centra {
    variable quad_spec {
        {-dev      nfet_01v8 device {nfet_01v8 pfet_01v8}}
        {-w        1         length {0.42 20}}
        {-l        0.15      length {0.15 4}}
        {-l2       0.15      length {0.15 4}}
        {-nf       4         even   {4 32}}
        {-nf2      4         even   {4 32}}
        {-cross    1         int    {0 1}}
    }
}

# The lower pair's -l2 and -nf2 follow -l and -nf unless given.
proc centra::quad_check {name opts {given {}}} {
    centra::check_name quad $name
    foreach {lower upper} {-l2 -l -nf2 -nf} {
        if {![dict exists $given $lower]} {
            dict set opts $lower [dict get $opts $upper]
        }
    }
    return $opts
}

proc centra::quad {name args} {
    variable quad_spec
    set opts [centra::options quad $args $quad_spec]
    set opts [centra::quad_check $name $opts $args]

    centra::quad_shapes $opts
    set text [centra::quad_netlist $name $opts]
    return [centra::finish $name $text]
}

proc centra::quad_ports {opts} {
    set ports {DA GA NA SA DB GB NB SB}
    if {![dict get $opts -cross]} {
        lappend ports G2A G2B
    }
    lappend ports B
    return $ports
}

# Half A is the upper device UA (drain DA, gate GA) in series with the
# lower device LA (drain NA, source SA); half B likewise.  With -cross 1
# the lower gate of each half is the upper drain of the other.
proc centra::quad_netlist {name opts} {
    set dev [dict get $opts -dev]
    set w   [dict get $opts -w]
    set l   [dict get $opts -l]
    set l2  [dict get $opts -l2]
    set nf  [dict get $opts -nf]
    set nf2 [dict get $opts -nf2]
    if {[dict get $opts -cross]} {
        lassign {DB DA} gate2a gate2b
    } else {
        lassign {G2A G2B} gate2a gate2b
    }
    set lines [list \
        [centra::mos UA DA GA NA B $dev $w $l $nf] \
        [centra::mos LA NA $gate2a SA B $dev $w $l2 $nf2] \
        [centra::mos UB DB GB NB B $dev $w $l $nf] \
        [centra::mos LB NB $gate2b SB B $dev $w $l2 $nf2]]
    return [centra::subckt $name [centra::quad_ports $opts] $lines]
}

# --------------------------------------------------------------------
# Shape list edits
# --------------------------------------------------------------------

proc centra::mark {} {
    variable shapes
    return [llength $shapes]
}

# Copies of the shapes from index first on, mirrored about x = 0.
proc centra::mirror_from {first} {
    variable shapes
    foreach shape [lrange $shapes $first end] {
        lassign $shape layer x1 y1 x2 y2
        centra::rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }
}

proc centra::up {value} {
    set grid [centra::r grid]
    return [expr {($value + $grid - 1) / $grid * $grid}]
}

proc centra::down {value} {
    set grid [centra::r grid]
    return [expr {$value - (($value % $grid) + $grid) % $grid}]
}

# --------------------------------------------------------------------
# Device block
# --------------------------------------------------------------------

# One device of nf fingers with a tied-off dummy finger at each end,
# diffusion from x0 and y0.  Odd columns carry the outer net, even
# columns the inner net.  Returns the block's coordinates.
proc centra::quad_block {x0 y0 w l nf diff contact} {
    set fingers [expr {$nf + 2}]
    set row [centra::row_geometry $w $l $fingers]
    set columns [lmap x [dict get $row columns] {expr {$x + $x0}}]
    set gates   [lmap g [dict get $row gates] {
        list [expr {[lindex $g 0] + $x0}] [expr {[lindex $g 1] + $x0}]
    }]
    lassign [dict get $row diff] dx1 dy1 dx2 dy2
    centra::rect $diff [expr {$dx1 + $x0}] $y0 [expr {$dx2 + $x0}] [expr {$y0 + $w}]

    set half [expr {[centra::r licon.1] / 2}]
    set edge [centra::r licon.5c]
    lassign [centra::fit $edge [expr {$w - $edge}] [centra::r licon.1] [centra::r licon.2]] count start
    set top [expr {$start + $count * [centra::r licon.1] + ($count - 1) * [centra::r licon.2]}]
    set li_low  [expr {$y0 + $start - [centra::r li.5]}]
    set li_high [expr {$y0 + $top + [centra::r li.5]}]
    lassign [centra::fit $li_low $li_high [centra::r ct.1] [centra::r ct.2]] mcount mstart
    set mtop [expr {$mstart + $mcount * [centra::r ct.1] + ($mcount - 1) * [centra::r ct.2]}]

    foreach cx $columns {
        centra::cuts $contact [expr {$cx - $half}] [expr {$y0 + $edge}] [expr {$cx + $half}] \
            [expr {$y0 + $w - $edge}] [centra::r licon.1] [centra::r licon.2]
        centra::rect locali [expr {$cx - $half}] $li_low [expr {$cx + $half}] $li_high
    }
    return [dict create columns $columns gates $gates left [expr {$dx1 + $x0}] \
        right [expr {$dx2 + $x0}] li [list $li_low $li_high] mcon [list $mstart $mtop]]
}

# Metal1 columns with mcons on every active column, metal2 tracks for
# the outer and inner nets, and a via on each column to its own track.
proc centra::quad_columns {block m1low m1high outer inner} {
    set columns [dict get $block columns]
    set via     [expr {[centra::r via.1a] + 2 * [centra::r via.4a]}]
    set vhalf   [expr {$via / 2}]
    set chalf   [expr {[centra::r ct.1] / 2}]
    lassign [dict get $block li] li_low li_high
    set last [expr {[llength $columns] - 2}]
    for {set k 1} {$k <= $last} {incr k} {
        set cx [lindex $columns $k]
        centra::rect metal1 [expr {$cx - $vhalf}] $m1low [expr {$cx + $vhalf}] $m1high
        centra::cuts mcon [expr {$cx - $chalf}] $li_low [expr {$cx + $chalf}] $li_high \
            [centra::r ct.1] [centra::r ct.2]
        set y [expr {$k % 2 ? $outer : $inner}]
        centra::rect via1 [expr {$cx - $vhalf}] [expr {$y - $vhalf}] [expr {$cx + $vhalf}] [expr {$y + $vhalf}]
    }
}

# Gate bar, li and metal1 strap over the inner columns, and the dummy
# pads with their li ties to the first and last active columns.
proc centra::quad_gates {block y strap l} {
    set columns [dict get $block columns]
    set gates   [dict get $block gates]
    set fingers [llength $gates]
    set chalf   [expr {[centra::r ct.1] / 2}]
    set phalf   [expr {[centra::r licon.1] / 2 + [centra::r licon.8]}]
    set pad     [expr {[centra::r licon.1] / 2 + [centra::r licon.8a]}]

    set x1 [lindex $gates 1 0]
    set x2 [lindex $gates end-1 1]
    centra::rect poly $x1 [expr {$y - $phalf}] $x2 [expr {$y + $phalf}]
    set inner {}
    for {set k 2} {$k <= $fingers - 2} {incr k 2} {
        lappend inner [lindex $columns $k]
    }
    set lx1 [expr {[lindex $inner 0] - $chalf}]
    set lx2 [expr {[lindex $inner end] + $chalf}]
    centra::rect locali [expr {$lx1 - [centra::r li.5]}] [expr {$y - $chalf}] \
        [expr {$lx2 + [centra::r li.5]}] [expr {$y + $chalf}]
    foreach cx $inner {
        centra::rect pc [expr {$cx - $chalf}] [expr {$y - $chalf}] [expr {$cx + $chalf}] [expr {$y + $chalf}]
        centra::rect mcon [expr {$cx - $chalf}] [expr {$y - $chalf}] [expr {$cx + $chalf}] [expr {$y + $chalf}]
    }
    set mx1 [expr {$lx1 - [centra::r m1.5]}]
    set mx2 [expr {$lx2 + [centra::r m1.5]}]

    # dummy pads, each tied by li to the neighbouring active column
    set extra [expr {max(([centra::r licon.1] + 2 * [centra::r licon.8] - $l) / 2, 0)}]
    foreach {j k1 k2} [list 0 0 1 [expr {$fingers - 1}] [expr {$fingers - 1}] $fingers] {
        lassign [lindex $gates $j] gx1 gx2
        centra::rect poly [expr {$gx1 - $extra}] [expr {$y - $pad}] [expr {$gx2 + $extra}] [expr {$y + $pad}]
        set fx [centra::down [expr {($gx1 + $gx2) / 2}]]
        centra::rect pc [expr {$fx - $chalf}] [expr {$y - $chalf}] [expr {$fx + $chalf}] [expr {$y + $chalf}]
        lassign [dict get $block li] li_low li_high
        set ly1 [expr {min($li_low, $y - $chalf)}]
        set ly2 [expr {max($li_high, $y + $chalf)}]
        centra::rect locali [expr {[lindex $columns $k1] - $chalf}] $ly1 \
            [expr {[lindex $columns $k2] + $chalf}] $ly2
    }
    return [list $mx1 $mx2 $inner]
}

# Poly fingers from the endcap on one side to the gate bar on the other;
# dummies reach their pads.
proc centra::quad_fingers {block y0 w y} {
    set endcap [centra::r poly.8]
    set gates [dict get $block gates]
    foreach gate $gates {
        lassign $gate x1 x2
        if {$y > $y0} {
            set low [expr {$y0 - $endcap}]
            set high $y
        } else {
            set low $y
            set high [expr {$y0 + $w + $endcap}]
        }
        centra::rect poly $x1 $low $x2 $high
    }
}

# --------------------------------------------------------------------
# Quad layout
# --------------------------------------------------------------------

# Half A is drawn at the upper left (UA) and lower right (LA); half B is
# its mirror image about x = 0.  The inner nodes cross at the centre on
# metal3 through a metal2 channel, NA above the lower row's channel of NB,
# so that both halves have the same length of each layer.
proc centra::quad_shapes {opts} {
    centra::begin
    set w     [centra::nm [dict get $opts -w]]
    set l     [centra::nm [dict get $opts -l]]
    set l2    [centra::nm [dict get $opts -l2]]
    set nf    [dict get $opts -nf]
    set nf2   [dict get $opts -nf2]
    set cross [dict get $opts -cross]
    set pmos  [expr {[dict get $opts -dev] eq "pfet_01v8"}]
    lassign [centra::layers [dict get $opts -dev]] diff contact tap tapcontact

    set grid   [centra::r grid]
    set via    [expr {[centra::r via.1a] + 2 * [centra::r via.4a]}]
    set vhalf  [expr {$via / 2}]
    set more   [expr {[centra::r via.5a] - [centra::r via.4a]}]
    set via2   [expr {[centra::r via2.1a] + 2 * [centra::r via2.4]}]
    set v2half [expr {$via2 / 2}]
    set m3half [expr {$v2half + [centra::r m3.4] - [centra::r via2.4]}]
    set m3more [expr {[centra::r via2.5] - [centra::r via2.4]}]
    set track  [expr {max($via, $via2)}]
    set thalf  [expr {$track / 2}]
    set tpitch [expr {$track + [centra::r m2.2]}]
    set pad2   [expr {$vhalf + $more}]
    set v2more [expr {[centra::r via2.4a] - [centra::r via2.4]}]
    set v2end  [expr {$v2half + $v2more}]
    set chalf  [expr {[centra::r ct.1] / 2}]
    set strap  $vhalf
    set phalf  [expr {[centra::r licon.1] / 2 + [centra::r licon.8]}]
    set pad    [expr {[centra::r licon.1] / 2 + [centra::r licon.8a]}]
    set endcap [centra::r poly.8]
    set gap    [centra::r difftap.3]
    set ghalf  [expr {$gap / 2}]

    set fingers [expr {$nf + 2}]
    set upper_pitch [expr {$l + 2 * [centra::r licon.11] + [centra::r licon.1]}]
    set lower_pitch [expr {$l2 + 2 * [centra::r licon.11] + [centra::r licon.1]}]

    # Rows: the lower row's diffusion starts at y = 0, its tracks from the
    # top are the NB channel, N and S; the upper row's are D, N and the NA
    # channel.
    set lower_centre [centra::down [expr {$w / 2}]]
    set probe [centra::row_geometry $w $l $fingers]
    set halfband [expr {$tpitch + $vhalf + $more}]

    # metal1 column reach of a row about its own centre
    set edge [centra::r licon.5c]
    lassign [centra::fit $edge [expr {$w - $edge}] [centra::r licon.1] [centra::r licon.2]] count start
    set top [expr {$start + $count * [centra::r licon.1] + ($count - 1) * [centra::r licon.2]}]
    lassign [centra::fit [expr {$start - [centra::r li.5]}] [expr {$top + [centra::r li.5]}] \
        [centra::r ct.1] [centra::r ct.2]] mcount mstart
    set mtop [expr {$mstart + $mcount * [centra::r ct.1] + ($mcount - 1) * [centra::r ct.2]}]
    set below [expr {max($halfband, $lower_centre - $mstart + [centra::r m1.5])}]
    set above [expr {max($halfband, $mtop - $lower_centre + [centra::r m1.5])}]

    set pitch [expr {max($w + 2 * $endcap + [centra::r poly.2], \
                         $above + [centra::r m1.2] + $below, \
                         2 * ($tpitch + $thalf) + [centra::r m2.2])}]
    set pitch [centra::up $pitch]
    set upper_y0 $pitch
    set upper_centre [expr {$lower_centre + $pitch}]

    set level [dict create \
        UD  [expr {$upper_centre + $tpitch}] UN [expr {$upper_centre}] UC [expr {$upper_centre - $tpitch}] \
        LC  [expr {$lower_centre + $tpitch}] LN [expr {$lower_centre}] LS [expr {$lower_centre - $tpitch}]]

    # gate bars: above the upper row, below the lower row
    set upper_gate [expr {max($upper_y0 + $w + $endcap + [centra::r poly.2] + $phalf, \
                              $upper_centre + $above + [centra::r m1.2] + $strap)}]
    set upper_gate [centra::up $upper_gate]
    set lower_gate [expr {min(-$endcap - [centra::r poly.2] - $phalf, \
                              $lower_centre - $below - [centra::r m1.2] - $strap, \
                              $lower_centre - $tpitch - $thalf - [centra::r m2.2] - $pad2)}]
    set lower_gate [centra::down $lower_gate]

    # --- Half A ---------------------------------------------------------
    set first [centra::mark]
    set upper_width [expr {[lindex [dict get $probe diff] 2]}]
    set lower_fingers [expr {$nf2 + 2}]
    set lower_width [lindex [dict get [centra::row_geometry $w $l2 $lower_fingers] diff] 2]

    # Each block is centred in the wider one's place, so that the halves
    # share a centroid whatever -l and -l2 are.
    set widest [expr {max($upper_width, $lower_width)}]
    set ua [centra::quad_block [expr {-$ghalf - ($widest + $upper_width) / 2}] $upper_y0 $w $l $nf $diff $contact]
    set la [centra::quad_block [expr {$ghalf + ($widest - $lower_width) / 2}] 0 $w $l2 $nf2 $diff $contact]

    set ua_low  [expr {$upper_centre - $below}]
    set ua_high [expr {$upper_centre + $above}]
    set la_low  [expr {$lower_centre - $below}]
    set la_high [expr {$lower_centre + $above}]
    centra::quad_columns $ua $ua_low $ua_high [dict get $level UN] [dict get $level UD]
    centra::quad_columns $la $la_low $la_high [dict get $level LS] [dict get $level LN]

    # tracks of each device over its active columns
    foreach {block names} [list $ua {UD UN} $la {LN LS}] {
        set columns [dict get $block columns]
        set tx1 [expr {[lindex $columns 1] - $vhalf - $more}]
        set tx2 [expr {[lindex $columns end-1] + $vhalf + $more}]
        foreach name $names {
            set y [dict get $level $name]
            centra::rect metal2 $tx1 [expr {$y - $thalf}] $tx2 [expr {$y + $thalf}]
        }
    }

    centra::quad_fingers $ua $upper_y0 $w $upper_gate
    centra::quad_fingers $la 0 $w $lower_gate
    lassign [centra::quad_gates $ua $upper_gate $strap $l] gax1 gax2
    lassign [centra::quad_gates $la $lower_gate $strap $l2] g2x1 g2x2 inner2

    # Crossing points: NA drops at -2d in the upper row and lands at +d in
    # the lower row; the cross route of LA's gate runs at xr.
    set d [expr {max(2 * $m3half + [centra::r m3.2], \
                     [lindex [dict get $la columns] 1] - $vhalf - $more + $v2end, \
                     (-[lindex [dict get $ua columns] end-1] - $vhalf - $more + $v2end + 1) / 2)}]
    set d [centra::up $d]
    set xr [expr {max([lindex $inner2 end], 2 * $d + 2 * $m3half + [centra::r m3.2])}]
    set xr [centra::up $xr]

    # the gate strap of LA reaches the cross route's stack
    set g2x2 [expr {max($g2x2, $xr + $vhalf + $more)}]
    centra::rect metal1 $gax1 [expr {$upper_gate - $strap}] $gax2 [expr {$upper_gate + $strap}]
    centra::rect metal1 $g2x1 [expr {$lower_gate - $strap}] $g2x2 [expr {$lower_gate + $strap}]

    if {$cross} {
        # upper D track of the other half (mirror of UA's) to LA's gate
        set ud [dict get $level UD]
        centra::rect via1 [expr {$xr - $vhalf}] [expr {$lower_gate - $vhalf}] [expr {$xr + $vhalf}] [expr {$lower_gate + $vhalf}]
        centra::rect metal2 [expr {$xr - $v2end}] [expr {$lower_gate - $pad2}] [expr {$xr + $v2end}] [expr {$lower_gate + $pad2}]
        centra::rect via2 [expr {$xr - $v2half}] [expr {$lower_gate - $v2half}] [expr {$xr + $v2half}] [expr {$lower_gate + $v2half}]
        centra::rect via2 [expr {$xr - $v2half}] [expr {$ud - $v2half}] [expr {$xr + $v2half}] [expr {$ud + $v2half}]
        centra::rect metal3 [expr {$xr - $m3half}] [expr {$lower_gate - $v2half - $m3more}] \
            [expr {$xr + $m3half}] [expr {$ud + $v2half + $m3more}]
        # UB's D track must reach xr: its mirror here is UA's, at -xr
        set ucols [dict get $ua columns]
        set reach [expr {-$xr - $v2end}]
        if {$reach < [lindex $ucols 1] - $vhalf - $more} {
            centra::rect metal2 $reach [expr {$ud - $thalf}] [lindex $ucols 1] [expr {$ud + $thalf}]
        }
    }

    # Dropping metal3 of NA's upper part lies in half A's own shapes, so
    # that half B's mirror gives NB's upper part.
    set un [dict get $level UN]
    set uc [dict get $level UC]
    set ln [dict get $level LN]
    set lc [dict get $level LC]
    foreach {x y} [list [expr {-2 * $d}] $un] {
        centra::rect via2 [expr {$x - $v2half}] [expr {$y - $v2half}] [expr {$x + $v2half}] [expr {$y + $v2half}]
    }

    # A long lower pair pushes the crossing out past UA's first column:
    # UA's N track is then carried on to it.
    set ucols [dict get $ua columns]
    set start [expr {[lindex $ucols 1] - $vhalf - $more}]
    if {-2 * $d - $v2end < $start} {
        centra::rect metal2 [expr {-2 * $d - $v2end}] [expr {$un - $thalf}] $start [expr {$un + $thalf}]
    }

    centra::mirror_from $first

    # --- Crossing -------------------------------------------------------
    # NA: UA's N track at -2d, down to the upper channel, across to +d,
    # down to LA's N track.  NB: UB's N track at +2d, down to the lower
    # channel, across to -d, down to LB's N track.
    foreach {x1 y1 x2 y2} [list \
        [expr {-2 * $d}] $un [expr {-2 * $d}] $uc \
        $d $uc $d $ln \
        [expr {2 * $d}] $un [expr {2 * $d}] $lc \
        [expr {-$d}] $lc [expr {-$d}] $ln] {
        centra::rect metal3 [expr {$x1 - $m3half}] [expr {min($y1, $y2) - $v2half - $m3more}] \
            [expr {$x1 + $m3half}] [expr {max($y1, $y2) + $v2half + $m3more}]
        foreach y [list $y1 $y2] {
            if {$y == $un} continue
            centra::rect via2 [expr {$x1 - $v2half}] [expr {$y - $v2half}] [expr {$x1 + $v2half}] [expr {$y + $v2half}]
        }
    }
    centra::rect metal2 [expr {-2 * $d - $v2end}] [expr {$uc - $thalf}] [expr {$d + $v2end}] [expr {$uc + $thalf}]
    centra::rect metal2 [expr {-$d - $v2end}] [expr {$lc - $thalf}] [expr {2 * $d + $v2end}] [expr {$lc + $thalf}]

    # --- Ports ----------------------------------------------------------
    set ucols [dict get $ua columns]
    set lcols [dict get $la columns]
    set umid [lindex $ucols [expr {$fingers / 2}]]
    set lmid [lindex $lcols [expr {$lower_fingers / 2}]]
    foreach {net x name} [list \
        DA $umid UD  NA $umid UN  SA $lmid LS \
        DB [expr {-$umid}] UD  NB [expr {-$umid}] UN  SB [expr {-$lmid}] LS] {
        set y [dict get $level $name]
        centra::port $net metal2 [expr {$x - $vhalf}] [expr {$y - $thalf}] [expr {$x + $vhalf}] [expr {$y + $thalf}]
    }
    centra::port GA metal1 $gax1 [expr {$upper_gate - $strap}] $gax2 [expr {$upper_gate + $strap}]
    centra::port GB metal1 [expr {-$gax2}] [expr {$upper_gate - $strap}] [expr {-$gax1}] [expr {$upper_gate + $strap}]
    if {!$cross} {
        centra::port G2A metal1 $g2x1 [expr {$lower_gate - $strap}] $g2x2 [expr {$lower_gate + $strap}]
        centra::port G2B metal1 [expr {-$g2x2}] [expr {$lower_gate - $strap}] [expr {-$g2x1}] [expr {$lower_gate + $strap}]
    }

    # --- Body taps --------------------------------------------------------
    set tapc  [expr {[centra::r licon.1] / 2 + [centra::r licon.5a]}]
    set rail  [expr {[centra::r ct.1] / 2 + [centra::r m1.4]}]
    set clear [expr {max($strap + [centra::r m1.2] + $rail, \
                         $chalf + [centra::r li.3] + $chalf, \
                         $pad + [centra::r poly.4] + $tapc, \
                         $chalf + [centra::r licon.9] + [centra::r psdm.5a] + $tapc)}]
    set top_tap    [expr {$upper_gate + $clear}]
    set bottom_tap [expr {$lower_gate - $clear}]

    set right [expr {max([dict get $la right], -[dict get $ua left])}]
    set left  [expr {-$right}]
    set side  [expr {$right - [centra::r licon.5a] - $chalf}]
    centra::body_rails $tap $tapcontact $left $right [list $top_tap $bottom_tap] \
        [list [expr {-$side}] $side] $vhalf $rail
    centra::port B metal1 $left [expr {$top_tap - $rail}] $right [expr {$top_tap + $rail}]

    if {$pmos} {
        centra::well
    }
    return [dict create d $d xr $xr pitch $pitch]
}
