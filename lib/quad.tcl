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
# Quad layout
# --------------------------------------------------------------------

# Each device is drawn as two equal islands with their own dummy end
# fingers, in four rows:
#
#     U1   UA | UB        upper pair (M1 = UA, M3 = UB)
#     U2   UB | UA
#     L1   LA | LB        lower pair (M2 = LA, M4 = LB)
#     L2   LB | LA
#
# so that the two islands of each device lie on one diagonal of their
# pair and its twin's on the other.  Each row is a mirror image of
# itself about x = 0 with halves A and B swapped, and every island of a
# pair is the same drawing, so each finger of a device meets the same
# diffusion ends as a finger of its twin.  U1 and U2 face each other
# across a band that holds their gate bars and the GA and GB tracks;
# L1 and L2 likewise.  Tap rails run above U1, between U2 and L1, and
# below L2.  Metal2 tracks run the full width of each row, and metal3
# verticals join the tracks of one net, half A's over the left islands
# and half B's at the mirror places.
proc centra::quad_shapes {opts} {
    set room [expr {2 * ([centra::r via2.1a] / 2 + [centra::r m3.4]) + [centra::r m3.2]}]
    for {set extra 0} {$extra <= 20 * $room} {incr extra $room} {
        set result [centra::quad_draw $opts $extra]
        if {$result ne ""} {
            return $result
        }
    }
    error "centra: no room for the quad's metal3 verticals"
}

# One drawing with extra nm between the islands of a row.  Returns ""
# when the verticals find no room.
proc centra::quad_draw {opts extra} {
    centra::begin
    set w     [centra::nm [dict get $opts -w]]
    set l     [centra::nm [dict get $opts -l]]
    set l2    [centra::nm [dict get $opts -l2]]
    set nf    [dict get $opts -nf]
    set nf2   [dict get $opts -nf2]
    set cross [dict get $opts -cross]
    lassign [centra::layers [dict get $opts -dev]] diff contact tap tapcontact

    set via    [expr {[centra::r via.1a] + 2 * [centra::r via.4a]}]
    set vhalf  [expr {$via / 2}]
    set more   [expr {[centra::r via.5a] - [centra::r via.4a]}]
    set pad2   [expr {$vhalf + $more}]
    set via2   [expr {[centra::r via2.1a] + 2 * [centra::r via2.4]}]
    set v2half [expr {$via2 / 2}]
    set track  [expr {max($via, $via2)}]
    set thalf  [expr {$track / 2}]
    set tpitch [expr {$track + [centra::r m2.2]}]
    set chalf  [expr {[centra::r ct.1] / 2}]
    set strap  [expr {$chalf + [centra::r m1.4]}]
    set tapc   [expr {[centra::r licon.1] / 2 + [centra::r licon.5a]}]

    # --- Islands ----------------------------------------------------------
    # The upper islands end on the drain and the lower ones on the
    # source, so that the dummies load the converter's capacitor nodes
    # rather than the inner node.
    set upper [centra::row_plan [list [lrepeat [expr {$nf / 2}] {UA DA NA}]] $l 1]
    set lower [centra::row_plan [list [lrepeat [expr {$nf2 / 2}] {LA SA NA}]] $l2 1]
    set gap   [expr {[centra::r difftap.3] + 2 * $extra}]
    set slot  [expr {max([dict get $upper right], [dict get $lower right])}]
    set slot  [expr {$slot + $slot % (2 * [centra::r grid])}]
    set centre [expr {($gap + $slot) / 2}]
    set twin [dict create UA UB LA LB DA DB NA NB SA SB]

    # Island of each half at the left of a row, centred on -centre, and
    # its twin at the right as the mirror image.
    set islands [dict create]
    foreach {name plan} [list U $upper L $lower] {
        set width [dict get $plan right]
        set left  [centra::row_moved $plan [centra::down [expr {-$centre - $width / 2}]]]
        set right [centra::row_renamed [centra::row_mirrored $left] $twin]
        dict set islands ${name}1 [list $left $right]
        dict set islands ${name}2 [list [centra::row_moved $right [expr {-2 * $centre}]] \
                                        [centra::row_moved $left [expr {2 * $centre}]]]
    }

    # --- Row heights --------------------------------------------------------
    # Tracks from the top of each row.  NA and NB stand at the same
    # places in the upper and the lower rows, so that the verticals that
    # join them are of one length between the rows.
    set order [dict create U {DA NA NB DB} L {SA NA NB SB}]
    lassign [centra::row_extents 0 $w] li_low li_high m_low m_high
    set middle [centra::down [expr {$w / 2}]]
    set reach_low  [expr {min($m_low - [centra::r m1.5], $middle - 3 * $tpitch / 2 - $pad2)}]
    set reach_high [expr {max($m_high + [centra::r m1.5], $middle + 3 * $tpitch / 2 + $pad2)}]
    set below [expr {max(-$reach_low, 0)}]
    set above [expr {max($reach_high - $w, 0)}]
    set li_below [expr {max(-$li_low, 0)}]
    set li_above [expr {max($li_high - $w, 0)}]
    set metal_out [expr {max($below, $above)}]
    set li_out    [expr {max($li_below, $li_above)}]

    # bar centre from the diffusion edge on the bar side
    set pcspace [centra::r licon.14]
    if {[dict get $opts -dev] eq "pfet_01v8"} {
        set pcspace [expr {[centra::r licon.9] + [centra::r psdm.5a]}]
    }
    set bar [expr {max($pcspace + $chalf, \
                       $metal_out + [centra::r m1.2] + $strap, \
                       $li_out + [centra::r li.3] + $chalf)}]
    set bar [centra::up $bar]

    # tap centre from the diffusion edge on the far side
    set tapd [expr {max([centra::r difftap.3] + $tapc, \
                        $li_out + [centra::r li.3] + $chalf, \
                        $metal_out + [centra::r m1.2] + $strap, \
                        [centra::r poly.8] + [centra::r poly.5] + $tapc)}]
    set tapd [centra::up $tapd]

    # band between facing bars: a stub from either bar crosses to the
    # far track and clears the other bar
    set stub  [expr {$strap + [centra::r m1.2] + $pad2}]
    set band  [expr {2 * $stub + $tpitch}]

    # y of each row's diffusion, each band's bars and tracks, and taps
    set y 0
    set taps [list $y]
    set rows [dict create]
    set bands [dict create]
    foreach {lower_row upper_row name} {L2 L1 G2 U2 U1 G} {
        set y0 [expr {$y + $tapd}]
        dict set rows $lower_row $y0
        set low_bar [expr {$y0 + $w + $bar}]
        set high_bar [expr {$low_bar + $band}]
        dict set bands $name [list $low_bar [expr {$low_bar + $stub}] \
            [expr {$low_bar + $stub + $tpitch}] $high_bar]
        set y1 [expr {$high_bar + $bar}]
        dict set rows $upper_row $y1
        set y [expr {$y1 + $w + $tapd}]
        lappend taps $y
    }

    # --- Rows ----------------------------------------------------------------
    set levels [dict create]
    set plans {}
    foreach row {U1 U2 L1 L2} {
        set kind [string index $row 0]
        set y0 [dict get $rows $row]
        set top [expr {$y0 + $middle + 3 * $tpitch / 2}]
        set level [dict create]
        foreach net [dict get $order $kind] {
            dict set level $net $top
            set top [expr {$top - $tpitch}]
        }
        dict set levels $row $level
        set length [expr {$kind eq "U" ? $l : $l2}]
        set band [dict get $bands [expr {$kind eq "U" ? "G" : "G2"}]]
        set facing [expr {$row in {U1 L1} ? [lindex $band 3] : [lindex $band 0]}]
        foreach plan [dict get $islands $row] {
            set extents [centra::row_diffusion $plan $y0 $w $diff $contact]
            centra::row_metal $plan $extents [expr {$y0 + $reach_low}] [expr {$y0 + $reach_high}]
            centra::row_vias $plan $level
            set owner [lindex [dict get $plan gates] 1 2]
            centra::row_fingers $plan $y0 $w [dict create $owner $facing] [list $facing]
            centra::row_ties $plan $extents [list $facing] $length
            lappend plans [list $row $owner $facing $plan]
        }
    }

    # full-width tracks
    set x1 [expr {-$centre - $slot / 2}]
    set x2 [expr {$centre + $slot / 2}]
    dict for {row level} $levels {
        dict for {net y} $level {
            centra::rect metal2 $x1 [expr {$y - $thalf}] $x2 [expr {$y + $thalf}]
        }
    }

    # --- Gate bars and their tracks ----------------------------------------
    # In each band the track nearer the first row (U1, L1) carries the
    # gate of half A's device there.  Stubs on the left are short and on
    # the right cross the other track, so each gate net has one of each.
    set gate [dict create UA GA UB GB LA G2A LB G2B]
    if {$cross} {
        dict set gate LA DB
        dict set gate LB DA
    }
    set side [expr {$vhalf + ([centra::r m1.2] + 1) / 2}]
    set side [centra::up $side]
    set gates [dict create]
    set stubs [dict create]
    foreach entry $plans {
        lassign $entry row owner facing plan
        set kind [string index $row 0]
        set band [dict get $bands [expr {$kind eq "U" ? "G" : "G2"}]]
        lassign $band low_bar low_track high_track high_bar
        set first [string index $owner 1]
        set y [expr {$first eq "A" ? $high_track : $low_track}]
        dict set gates [dict get $gate $owner] $y
        set rect [centra::row_bar $plan $owner $facing]

        # stub x: outer of the island's centre for the first row's bar,
        # inner for the second's, mirrored on the left
        lassign [centra::row_span $plan] left right
        set mid [expr {($left + $right) / 2}]
        set sign [expr {$mid < 0 ? -1 : 1}]
        set outer [expr {$row in {U1 L1}}]
        set x [expr {$mid + $sign * ($outer ? $side : -$side)}]
        set x [expr {$sign < 0 ? [centra::down $x] : [centra::up $x]}]
        lassign $rect sx1 sy1 sx2 sy2
        centra::rect metal1 [expr {min($sx1, $x - $vhalf)}] $sy1 [expr {max($sx2, $x + $vhalf)}] $sy2
        centra::rect metal1 [expr {$x - $vhalf}] [expr {min($facing, $y - $pad2)}] \
            [expr {$x + $vhalf}] [expr {max($facing, $y + $pad2)}]
        centra::rect via1 [expr {$x - $vhalf}] [expr {$y - $vhalf}] [expr {$x + $vhalf}] [expr {$y + $vhalf}]
        if {$first eq "A" && $row in {U1 L1}} {
            dict set stubs [dict get $gate $owner] $x
        }
    }
    dict for {net y} $gates {
        centra::rect metal2 $x1 [expr {$y - $thalf}] $x2 [expr {$y + $thalf}]
    }
    foreach {net twin_net} {GA GB G2A G2B} {
        if {![dict exists $stubs $net]} continue
        set x [dict get $stubs $net]
        foreach name [list $net $twin_net] at [list $x [expr {-$x}]] {
            set y [dict get $gates $name]
            centra::port $name metal2 [expr {$at - $vhalf}] [expr {$y - $thalf}] [expr {$at + $vhalf}] [expr {$y + $thalf}]
        }
    }

    # --- Verticals ----------------------------------------------------------
    # Landings of each of half A's nets: tracks of the rows and bands.
    set landings [dict create DA {} NA {} SA {}]
    dict for {row level} $levels {
        dict for {net y} $level {
            if {[dict exists $landings $net]} { dict lappend landings $net [list $row $y] }
        }
    }
    if {$cross} {
        dict lappend landings DA [list G2 [dict get $gates DA]]
    }
    set lanes [centra::quad_lanes $landings $x2]
    if {$lanes eq ""} {
        return ""
    }
    centra::quad_verticals $lanes $landings $twin $levels $gates

    # --- Body taps ----------------------------------------------------------
    set sides {}
    foreach entry $plans {
        lappend sides {*}[lmap column [dict get [lindex $entry 3] columns] {lindex $column 0}]
    }
    set outer [tcl::mathfunc::max {*}[lmap x $sides {expr {abs($x)}}]]
    set left  [expr {-$outer - $tapc}]
    set right [expr {$outer + $tapc}]
    centra::body_rails $tap $tapcontact $left $right $taps [list [expr {-$outer}] $outer] $vhalf $strap
    set top [lindex $taps end]
    centra::port B metal1 $left [expr {$top - $strap}] $right [expr {$top + $strap}]

    if {[dict get $opts -dev] eq "pfet_01v8"} {
        centra::well
    }
    return [dict create lanes $lanes rows $rows bands $bands levels $levels gates $gates]
}

# x of a metal3 vertical for each of half A's nets, half B's lying at
# -x.  Candidates are scanned from the centre outwards, the left side
# first, within limit of the centre.  A via2 on a track either sits
# exactly on a via1 of that track or clears it, because Magic cuts a
# partly stacked via into slivers.  Returns "" when they do not fit.
proc centra::quad_lanes {landings limit} {
    variable shapes
    set vhalf  [expr {[centra::r via.1a] / 2 + [centra::r via.4a]}]
    set v2half [expr {[centra::r via2.1a] / 2 + [centra::r via2.4]}]
    set m3half [expr {$v2half + [centra::r m3.4] - [centra::r via2.4]}]
    set apart  [expr {2 * $m3half + [centra::r m3.2]}]
    set clear  [expr {$vhalf + $v2half}]
    set grid   [centra::r grid]

    set candidates {}
    for {set x [centra::up [expr {$apart / 2}]]} {$x <= $limit - $m3half} {incr x $grid} {
        lappend candidates [expr {-$x}] $x
    }
    set vias [lsearch -all -inline -index 0 $shapes via1]
    set lanes [dict create]
    foreach net [lsort [dict keys $landings]] {
        set found ""
        foreach x $candidates {
            set good 1
            dict for {other lane} $lanes {
                if {abs($x - $lane) < $apart || abs($x + $lane) < $apart} { set good 0; break }
            }
            if {!$good} continue
            foreach landing [dict get $landings $net] {
                set y [lindex $landing 1]
                foreach via $vias {
                    lassign $via layer vx1 vy1 vx2 vy2
                    if {$vy2 <= $y - $v2half || $vy1 >= $y + $v2half} continue
                    set vx [expr {($vx1 + $vx2) / 2}]
                    if {$vx != $x && abs($vx - $x) < $clear} { set good 0; break }
                }
                if {!$good} break
            }
            if {$good} {
                set found $x
                break
            }
        }
        if {$found eq ""} {
            return ""
        }
        dict set lanes $net $found
    }
    return $lanes
}

# Metal3 verticals of both halves with their via2s and port labels.
# Each vertical and its twin span the landings of both, so that their
# lengths are equal.
proc centra::quad_verticals {lanes landings twin levels gates} {
    set v2half [expr {[centra::r via2.1a] / 2 + [centra::r via2.4]}]
    set m3half [expr {$v2half + [centra::r m3.4] - [centra::r via2.4]}]
    set m3more [expr {[centra::r via2.5] - [centra::r via2.4]}]
    set thalf  $v2half

    dict for {net x} $lanes {
        set other [dict get $twin $net]
        set mine  [lmap landing [dict get $landings $net] {lindex $landing 1}]
        set yours {}
        dict for {row level} $levels {
            if {[dict exists $level $other]} { lappend yours [dict get $level $other] }
        }
        if {[dict exists $gates $other] && [dict exists $gates $net]} {
            lappend yours [dict get $gates $other]
        }
        set all [concat $mine $yours]
        set y1 [expr {[tcl::mathfunc::min {*}$all] - $v2half - $m3more}]
        set y2 [expr {[tcl::mathfunc::max {*}$all] + $v2half + $m3more}]
        foreach name [list $net $other] at [list $x [expr {-$x}]] ys [list $mine $yours] {

            # The label sits at the mean of the net's row landings, so
            # that each half's current runs the same path.
            set rows {}
            dict for {row level} $levels {
                if {[dict exists $level $name]} { lappend rows [dict get $level $name] }
            }
            set label [centra::down [expr {[tcl::mathfunc::round [expr {double([::tcl::mathop::+ {*}$rows]) / [llength $rows]}]]}]]
            centra::rect metal3 [expr {$at - $m3half}] $y1 [expr {$at + $m3half}] $y2
            foreach y $ys {
                centra::rect via2 [expr {$at - $v2half}] [expr {$y - $v2half}] [expr {$at + $v2half}] [expr {$y + $v2half}]
            }
            centra::port $name metal3 [expr {$at - $m3half}] [expr {$label - $thalf}] \
                [expr {$at + $m3half}] [expr {$label + $thalf}]
        }
    }
}
