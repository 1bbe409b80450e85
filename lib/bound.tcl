# ====================================================================
# bound.tcl
# Lower bounds on primitive area from the rule values
# ====================================================================

# A bound is the box of the least drawing of a call, as Magic writes it:
# the diffusion with its contacted ends, the gate contacts with their
# npc, the select implants, the n-well of a pfet and one tap of each
# body type, with no routing.  Every source and drain is taken to be
# contacted between its gates, and the contacts and taps to lie in the
# margins beside the rows or beyond their ends.  Each way of filling the
# margins is costed and the least kept; where several items share one
# margin, the greatest single need stands for all of them.  Latch-up may
# call for more taps, which are not counted.  Lengths are in nm, results
# in um2.

proc centra::bound {primitive args} {
    variable ${primitive}_spec
    if {![info exists ${primitive}_spec]} {
        error "centra: no bound for primitive '$primitive'"
    }
    if {$primitive eq "caparr"} {
        return [centra::bound_caparr [centra::caparr_options $args]]
    }
    set opts [centra::options $primitive $args [set ${primitive}_spec]]
    if {$primitive eq "quad"} {
        set opts [centra::quad_check probe $opts $args]
    }
    return [centra::bound_$primitive $opts]
}

# --------------------------------------------------------------------
# Parts
# --------------------------------------------------------------------

# Length of one diffusion of n fingers of length l, contacted on every
# source and drain, in nm.
proc centra::row_length {fingers l} {
    set pitch [expr {$l + 2 * [centra::r licon.11] + [centra::r licon.1]}]
    set end   [expr {[centra::r licon.5a] + [centra::r licon.1] / 2}]
    return [expr {2 * $end + $fingers * $pitch}]
}

# The least tap is one licon across, with licon.7 along the other side,
# stretched to the tap area rule.  Returns {short long}.
proc centra::bound_tap {} {
    set short [centra::r licon.1]
    set long  [expr {$short + 2 * [centra::r licon.7]}]
    set least [expr {([centra::r psd.10b] + $short - 1) / $short}]
    return [list $short [expr {max($long, [centra::up $least])}]]
}

# Reaches past the diffusion edge of one device type, in nm:
#   side     past a diffusion end (implant, or n-well of a pfet)
#   edge     past a side without contacts (endcap, implant or n-well)
#   pad      past the side of the gate contacts (spacing, licon, npc)
#   shared   diffusion to diffusion across one band of gate contacts
#   bar      a poly bar along the diffusion (poly.4 and poly.1a)
#   depth    a tap beyond the diffusion, with its implant or n-well
#   between  diffusion to diffusion across a tap
#   span     the tap's long side with its implant or n-well
#   band     a tap with the gate contacts, as {reach need} for the tap
#            beside them, turned on end beside them, and beyond them,
#            need being the least length of the band
proc centra::bound_kind {type} {
    lassign [centra::bound_tap] short long
    set cut   [centra::r licon.1]
    set npc   [centra::r npc.5]
    set apart [centra::r difftap.3]
    set to_n  [centra::r licon.14]
    set to_p  [expr {[centra::r licon.9] + [centra::r psdm.5a]}]
    if {$type eq "n"} {
        set side   [centra::r nsdm.5a]
        set space  $to_n
        set margin [centra::r psdm.5a]
        set to_tap $to_p
    } else {
        set side   [centra::r difftap.8]
        set space  $to_p
        set margin [centra::r difftap.10]
        set to_tap $to_n
    }
    set pad   [expr {$space + $cut + $npc}]
    set depth [expr {$apart + $short + $margin}]
    set span  [expr {$long + 2 * $margin}]
    set band [list \
        [list [expr {max($pad, $depth)}] [expr {$npc + $cut + $to_tap + $long + $margin}]] \
        [list [expr {max($pad, $apart + $long + $margin)}] [expr {$npc + $cut + $to_tap + $short + $margin}]] \
        [list [expr {$space + $cut + $to_tap + $short + $margin}] $span]]
    return [dict create \
        side    $side \
        edge    [expr {max([centra::r poly.8], $side)}] \
        pad     $pad \
        shared  [expr {2 * $space + $cut}] \
        bar     [expr {[centra::r poly.4] + [centra::r poly.1a]}] \
        depth   $depth \
        between [expr {2 * $apart + $short}] \
        span    $span \
        band    $band]
}

# Least area over candidate boxes {width height}, in nm2.
proc centra::bound_least {boxes} {
    set least {}
    foreach box $boxes {
        lassign $box width height
        set area [expr {wide($width) * $height}]
        if {$least eq "" || $area < $least} {
            set least $area
        }
    }
    if {$least eq ""} {
        error "centra: a bound needs at least one candidate box"
    }
    return $least
}

# Ways to fill the margin past one diffusion edge of a row, each
# {reach need}: reach past the edge, and the least length of the margin
# along the edge.  base is the reach of an empty margin, contents a list
# of pads (gate contacts), bar (a poly bar to contacts beyond an end)
# and tap.  A tap beside a bar is given the tap's reach alone.
proc centra::bound_margin {kind base contents} {
    dict with kind {}
    set pads [expr {"pads" in $contents}]
    set tap  [expr {"tap" in $contents}]
    set reach $base
    if {"bar" in $contents} {
        set reach [expr {max($reach, $bar)}]
    }
    if {$pads && $tap} {
        return [lmap option $band {
            lassign $option far need
            list [expr {max($reach, $far)}] $need
        }]
    }
    if {$pads} {
        return [list [list [expr {max($reach, $pad)}] 0]]
    }
    if {$tap} {
        return [list [list [expr {max($reach, $depth)}] $span]]
    }
    return [list [list $reach 0]]
}

# Every way to fill a set of margins, as {reaches needs} lists in the
# order of margins, each margin a list of options {reach need}.
proc centra::bound_fills {margins} {
    set fills {{{} {}}}
    foreach options $margins {
        set grown {}
        foreach fill $fills {
            lassign $fill reaches needs
            foreach option $options {
                lassign $option reach need
                lappend grown [list [concat $reaches $reach] [concat $needs $need]]
            }
        }
        set fills $grown
    }
    return $fills
}

# Least box of count rows of width w stacked at y, each length long,
# with the rows' gate contacts in a margin above or below each, and one
# tap in any margin.  Two facing rows may share one band of contacts;
# rows that face each other without contacts stand plain apart.  With
# single 1 a lone row may instead reach contacts beyond an end by a poly
# bar along it.  A row whose fingers belong to two gate nets can't take
# that form, since each bar would have to clear the other net's endcaps
# and costs more than the band.
proc centra::bound_rows {kind count length w plain single} {
    dict with kind {}
    set forms {}
    for {set mask 0} {$mask < (1 << $count)} {incr mask} {
        set form {}
        for {set row 0} {$row < $count} {incr row} {
            lappend form [expr {$row + (($mask >> $row) & 1)}]
        }
        lappend forms [list $form {}]
    }
    if {$single && $count == 1} {
        lappend forms {{} 0} {{} 1}
    }

    set places {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend places $index
    }
    lappend places left right

    set boxes {}
    foreach entry $forms {
        lassign $entry form barred
        foreach tap $places {
            # margins 0 to count from the bottom, then the two ends
            set margins {}
            for {set index 0} {$index <= $count} {incr index} {
                set contents {}
                if {$index in $form} { lappend contents pads }
                if {$barred ne "" && $index == $barred} { lappend contents bar }
                if {$tap eq $index} { lappend contents tap }
                if {$index == 0 || $index == $count} {
                    lappend margins [centra::bound_margin $kind $edge $contents]
                    continue
                }
                set reach $plain
                set need 0
                if {"pads" in $contents} { set reach [expr {max($reach, $shared)}] }
                if {"tap" in $contents} {
                    set reach [expr {max($reach, $between)}]
                    set need [expr {"pads" in $contents ? [lindex $band 0 1] : $span}]
                }
                lappend margins [list [list $reach $need]]
            }
            foreach end {left right} {
                set contents {}
                if {$barred ne "" && $end eq "left"} { lappend contents pads }
                if {$tap eq $end} { lappend contents tap }
                lappend margins [centra::bound_margin $kind $side $contents]
            }

            foreach fill [centra::bound_fills $margins] {
                lassign $fill reaches needs
                set width  [expr {$length + [lindex $reaches end-1] + [lindex $reaches end]}]
                set height [expr {$count * $w}]
                foreach reach [lrange $reaches 0 end-2] { incr height $reach }
                set width  [expr {max($width, [tcl::mathfunc::max {*}[lrange $needs 0 end-2]])}]
                set height [expr {max($height, [tcl::mathfunc::max {*}[lrange $needs end-1 end]])}]
                lappend boxes [list $width $height]
            }
        }
    }
    return [centra::bound_least $boxes]
}

# Diffusion to diffusion across a gap without contacts between two rows
# whose facing gates carry different nets.  Rows of one length can set
# their gates half a pitch apart, so that the endcaps keep poly.2 on the
# diagonal.
proc centra::bound_plain {l1 l2} {
    set endcaps [expr {2 * [centra::r poly.8]}]
    set space   [centra::r poly.2]
    set offset  0
    if {$l1 == $l2} {
        set offset [expr {max(0, (2 * [centra::r licon.11] + [centra::r licon.1] - $l1) / 2)}]
    }
    set rise [centra::up [expr {int(ceil(sqrt(double($space) * $space - double($offset) * $offset)))}]]
    return [expr {max($endcaps + $rise, [centra::r difftap.3])}]
}

# --------------------------------------------------------------------
# Primitives
# --------------------------------------------------------------------

# The pair's A and B lie in one diffusion with their dummies at both
# ends.  They share the source between them, and each finger keeps its
# own contacted drain, so the row holds 2 nf plus the dummies.
proc centra::bound_pair {opts} {
    set w [centra::nm [dict get $opts -w]]
    set l [centra::nm [dict get $opts -l]]
    set kind [centra::bound_kind [string index [dict get $opts -dev] 0]]
    set fingers [expr {2 * [dict get $opts -nf] + 2 * [dict get $opts -dummies]}]
    set length [centra::row_length $fingers $l]
    return [expr {[centra::bound_rows $kind 1 $length $w 0 0] / 1.0e6}]
}

# Each of the four devices is two islands of half its fingers with a
# dummy at both ends, its islands on one diagonal of its pair and its
# twin's on the other, so each pair takes two rows of two islands.  The
# pairs stand four rows high, or side by side in two rows.  A contact
# beyond an island's end would need a poly bar over its dummy's endcap,
# which costs more than a band.
proc centra::bound_quad {opts} {
    set w  [centra::nm [dict get $opts -w]]
    set l  [centra::nm [dict get $opts -l]]
    set l2 [centra::nm [dict get $opts -l2]]
    set kind [centra::bound_kind [string index [dict get $opts -dev] 0]]

    set apart [centra::r difftap.3]
    set upper [expr {2 * [centra::row_length [expr {[dict get $opts -nf] / 2 + 2}] $l] + $apart}]
    set lower [expr {2 * [centra::row_length [expr {[dict get $opts -nf2] / 2 + 2}] $l2] + $apart}]
    set plain [expr {min([centra::bound_plain $l $l], [centra::bound_plain $l2 $l2], [centra::bound_plain $l $l2])}]

    set stacked [centra::bound_rows $kind 4 [expr {max($upper, $lower)}] $w $plain 0]
    set beside  [centra::bound_rows $kind 2 [expr {$upper + $apart + $lower}] $w $plain 0]
    return [expr {min($stacked, $beside) / 1.0e6}]
}

# A pass device is one finger, and the dummy one more finger of the
# same diffusion.  The dummy's gate contact is not counted, since it can
# sit over the half-width step.
proc centra::bound_switch {opts} {
    set w [centra::nm [dict get $opts -w]]
    set l [centra::nm [dict get $opts -l]]
    set length [centra::row_length [expr {1 + [dict get $opts -dummies]}] $l]
    if {![dict get $opts -tgate]} {
        set kind [centra::bound_kind [string index [dict get $opts -dev] 0]]
        return [expr {[centra::bound_rows $kind 1 $length $w 0 1] / 1.0e6}]
    }
    return [expr {[centra::bound_tgate $length $w] / 1.0e6}]
}

# Least reach across the margin between an nfet and a pfet row, from
# its contents: n pads, p pads, n bar, p bar, ptap, ntap.  Each item is
# costed alone, so several items in one margin are undercounted.
proc centra::bound_between {contents} {
    set cut   [centra::r licon.1]
    set short [lindex [centra::bound_tap] 0]
    set apart [centra::r difftap.3]
    set pc    [expr {[centra::r licon.14] + $cut + [centra::r licon.9] + [centra::r psdm.5a]}]
    set bar   [expr {[centra::r poly.4] + [centra::r poly.1a] + [centra::r poly.2]}]
    set reach [expr {[centra::r difftap.9] + [centra::r difftap.8]}]
    foreach item $contents {
        set need [dict get [dict create \
            pads_n $pc \
            pads_p $pc \
            bar_n  [expr {$bar + [centra::r poly.8]}] \
            bar_p  [expr {$bar + [centra::r poly.8]}] \
            tap_n  [expr {$apart + $short + [centra::r difftap.11] + [centra::r difftap.8]}] \
            tap_p  [expr {[centra::r difftap.9] + [centra::r difftap.10] + $short + $apart}]] $item]
        set reach [expr {max($reach, $need)}]
    }
    if {"bar_n" in $contents && "bar_p" in $contents} {
        set reach [expr {max($reach, 2 * ([centra::r poly.4] + [centra::r poly.1a]) + [centra::r poly.2])}]
    }
    return $reach
}

# Transmission gate: an nfet and a pfet row of the same length with a
# ptap and an ntap, stacked or side by side.  Each row's contacts lie in
# a margin beside it or beyond an end on a bar, and each tap in any
# margin; every arrangement is costed.  Margins that hold items of both
# rows take the greatest single need, and side by side the taps and
# contacts are given the least band length, so the bound stays low.
proc centra::bound_tgate {length w} {
    set kinds [dict create n [centra::bound_kind n] p [centra::bound_kind p]]
    set boxes {}

    # stacked, the nfet row below: margins low, middle, high, left, right
    set near [dict create n low p high]
    set forms {}
    foreach type {n p} {
        set list {}
        foreach margin [list [dict get $near $type] middle] {
            lappend list [list $margin {}]
            foreach end {left right} {
                lappend list [list $end $margin]
            }
        }
        dict set forms $type $list
    }
    set places [dict create n {low middle left right} p {high middle left right}]
    foreach form_n [dict get $forms n] {
        foreach form_p [dict get $forms p] {
            foreach tap_n [dict get $places n] {
                foreach tap_p [dict get $places p] {
                    set contents [dict create low {} middle {} high {} left {} right {}]
                    foreach type {n p} form [list $form_n $form_p] tap [list $tap_n $tap_p] {
                        lassign $form pads bar
                        dict lappend contents $pads pads_$type
                        if {$bar ne ""} { dict lappend contents $bar bar_$type }
                        dict lappend contents $tap tap_$type
                    }
                    set margins {}
                    foreach margin {low high} type {n p} {
                        set items [lmap item [dict get $contents $margin] {lindex [split $item _] 0}]
                        set kind [dict get $kinds $type]
                        lappend margins [centra::bound_margin $kind [dict get $kind edge] $items]
                    }
                    foreach fill [centra::bound_fills $margins] {
                        lassign $fill reaches needs
                        set ends {}
                        foreach end {left right} {
                            set reach [expr {max([dict get $kinds n side], [dict get $kinds p side])}]
                            foreach item [dict get $contents $end] {
                                lassign [split $item _] what type
                                set kind [dict get $kinds $type]
                                set reach [expr {max($reach, [dict get $kind [expr {$what eq "tap" ? "depth" : "pad"}]])}]
                            }
                            lappend ends $reach
                        }
                        set width  [expr {$length + [lindex $ends 0] + [lindex $ends 1]}]
                        set height [expr {2 * $w + [lindex $reaches 0] + [lindex $reaches 1] \
                            + [centra::bound_between [dict get $contents middle]]}]
                        lappend boxes [list [expr {max($width, [tcl::mathfunc::max {*}$needs])}] $height]
                    }
                }
            }
        }
    }

    # side by side: each row's margins below, above and at its outer end,
    # and one margin between the rows
    set options {}
    foreach type {n p} {
        set kind [dict get $kinds $type]
        set list {}
        foreach form {{low {}} {high {}} {outer low} {outer high} {inner low} {inner high}} {
            foreach tap {low high outer inner} {
                lassign $form pads bar
                set contents [dict create low {} high {} outer {} inner {}]
                dict lappend contents $pads pads
                if {$bar ne ""} { dict lappend contents $bar bar }
                dict lappend contents $tap tap
                set reaches {}
                foreach margin {low high} {
                    set least {}
                    foreach option [centra::bound_margin $kind [dict get $kind edge] [dict get $contents $margin]] {
                        set reach [lindex $option 0]
                        if {$least eq "" || $reach < $least} { set least $reach }
                    }
                    lappend reaches $least
                }
                set outer [dict get $kind side]
                foreach item [dict get $contents outer] {
                    set outer [expr {max($outer, [dict get $kind [expr {$item eq "tap" ? "depth" : "pad"}]])}]
                }
                lappend list [list {*}$reaches $outer [lmap item [dict get $contents inner] {set item ${item}_$type}]]
            }
        }
        dict set options $type $list
    }
    foreach option_n [dict get $options n] {
        foreach option_p [dict get $options p] {
            lassign $option_n low_n high_n outer_n inner_n
            lassign $option_p low_p high_p outer_p inner_p
            set width [expr {2 * $length + $outer_n + $outer_p + [centra::bound_between [concat $inner_n $inner_p]]}]
            set height [expr {$w + max($low_n, $low_p) + max($high_n, $high_p)}]
            lappend boxes [list $width $height]
        }
    }
    return [centra::bound_least $boxes]
}

# The enclosed cells' boxes, packed into the least rectangle W x H that
# holds them (W and H at least the widest and tallest box, W H at least
# their summed area), then the ring's clearance, width and implant all
# round.  The clearance is the least that any cell needs on any side.
# An ntap ring's n-well already reaches past its implant.
proc centra::bound_ring {opts} {
    centra::ring_inputs $opts
    set type [dict get $opts -type]

    set boxes {}
    foreach cell [dict get $opts -around] {
        lappend boxes [centra::mag_extents [dict get [centra::mag_flat $cell] rects]]
    }
    set filled [centra::ring_filled $type $boxes]
    set rules  [centra::ring_rules $type $filled 0]

    set area 0.0
    set widest 0
    set tallest 0
    set clear {}
    foreach extents $boxes {
        lassign [dict get $extents all] x1 y1 x2 y2
        set area    [expr {$area + double($x2 - $x1) * ($y2 - $y1)}]
        set widest  [expr {max($widest, $x2 - $x1)}]
        set tallest [expr {max($tallest, $y2 - $y1)}]
        foreach side [centra::ring_clearance $extents $rules] {
            set clear [expr {$clear eq "" ? $side : min($clear, $side)}]
        }
    }

    if {double($widest) * $tallest >= $area} {
        set width  $widest
        set height $tallest
    } else {
        set width  [expr {min(max(sqrt($area), $widest), $area / $tallest)}]
        set height [expr {$area / $width}]
    }
    set outside [centra::ring_outside $type $filled]
    if {$type eq "ptap"} {
        incr outside [centra::r psdm.5a]
    }
    set ring [expr {2 * ($clear + $outside)}]
    return [expr {($width + $ring) * ($height + $ring) / 1.0e6}]
}

# The units as plates of -unit_w by -unit_l on any grid of -units, at the
# least plate spacing, with the bottom plate's metal enclosing them all
# round.  A strip is one plate of the least width on every side at the
# same spacing, and dummy units ring the grid.  With -stack 1 the metal4
# under each cap2m encloses it by cap2m.3, and the plates of different
# groups keep cap2m.2b apart.  Contacts, channels and spines are not
# counted.
proc centra::bound_caparr {opts} {
    set w [centra::nm [dict get $opts -unit_w]]
    set l [centra::nm [dict get $opts -unit_l]]
    set units [dict get $opts -units]
    if {[dict get $opts -dev] eq "cap_mim_m3_2"} {
        set space   [centra::r cap2m.2a]
        set enclose [centra::r cap2m.3]
        set strip   [centra::r cap2m.1]
    } else {
        set space   [centra::r capm.2a]
        set enclose [centra::r capm.3]
        set strip   [centra::r capm.1]
    }
    if {[dict get $opts -stack]} {
        set space   [expr {max($space, [centra::r cap2m.2b] + 2 * [centra::r cap2m.3])}]
        set enclose [expr {max($enclose, [centra::r cap2m.3])}]
        set strip   [expr {max($strip, [centra::r cap2m.1])}]
    }

    set ring  [expr {[dict get $opts -dummies] eq "units" ? 2 : 0}]
    set extra [expr {2 * $enclose}]
    if {[dict get $opts -dummies] eq "strip"} {
        incr extra [expr {2 * ($space + $strip)}]
    }
    set boxes {}
    for {set rows 1} {$rows <= $units} {incr rows} {
        if {$units % $rows} continue
        set across [expr {$units / $rows + $ring}]
        set up     [expr {$rows + $ring}]
        set width  [expr {$across * $w + ($across - 1) * $space + $extra}]
        set height [expr {$up * $l + ($up - 1) * $space + $extra}]
        lappend boxes [list $width $height]
    }
    return [expr {[centra::bound_least $boxes] / 1.0e6}]
}
