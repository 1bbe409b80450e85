# ====================================================================
# row.tcl
# Finger row engine of the transistor primitives
# ====================================================================

# A row is a list of islands, each its own diffusion.  An island is a
# list of fingers {OWNER NET NET}, the two nets being the finger's
# terminals in either order.  Neighbouring fingers of an island share
# the contacted column between them, so that column must carry a net of
# both; fingers that share none go in separate islands.  Every island
# gets the same number of tied-off dummy fingers at each end, so that
# its active fingers see the same diffusion ends as those of any other
# island of the same length.

# --------------------------------------------------------------------
# Plan
# --------------------------------------------------------------------

# Nets of an island's columns, from the left, or an error naming the
# fingers that share no node.
proc centra::row_nets {island} {
    lassign [lindex $island 0] owner first second
    foreach start [list $first $second] {
        set nets [list $start]
        set here $start
        set broken ""
        foreach finger $island {
            lassign $finger owner a b
            if {$here eq $a} {
                set here $b
            } elseif {$here eq $b} {
                set here $a
            } else {
                set broken $finger
                break
            }
            lappend nets $here
        }
        if {$broken eq ""} {
            return $nets
        }
    }
    error "centra: the fingers of island {$island} share no node at {$broken}: break the diffusion there"
}

# Columns, gates and islands of a row whose first diffusion starts at x0.
# Returns a dict:
#   pitch    finger pitch
#   columns  {x net island role}, role active or dummy
#   gates    {x1 x2 owner island}, owner dummy for a dummy finger
#   islands  {x1 x2} of each diffusion
#   right    right edge of the last diffusion
# apart is the least distance between the left edges of neighbouring
# gates, for gates that take contacts side by side.
#
# A finger may carry its width in nm as a fourth element {OWNER NET NET
# WIDTH}, and then every finger of the row must.  Where the width
# changes the diffusion steps: the column there lies in the wider
# diffusion, and the step keeps licon.5a to its contacts, poly.7 of
# diffusion past the wider gate and poly.4 to the narrower gate.  Tied
# off dummies take the width of the finger next to them.  Such a plan
# has one more key
#   pieces   {x1 x2 width island} of each stretch of one width
# and each column and gate carries its width as a fifth element, a
# column that of the wider finger beside it.
proc centra::row_plan {islands l dummies {x0 0} {apart 0}} {
    return [lindex [centra::row_plans [list $islands] $l $dummies $x0 $apart] 0]
}

# Widths of a row's fingers in island order, or {} when no finger
# carries one.
proc centra::row_widths {islands} {
    set given 0
    set count 0
    foreach island $islands {
        foreach finger $island {
            incr count
            if {[llength $finger] > 3} { incr given }
        }
    }
    if {!$given} {
        return {}
    }
    if {$given < $count} {
        error "centra: $given of the $count fingers of the row {$islands} carry a width: give every finger a width or none"
    }
    set grid   [centra::r grid]
    set device [centra::r difftap.2]
    set widths {}
    foreach island $islands {
        set list {}
        foreach finger $island {
            set width [lindex $finger 3]
            if {![string is entier -strict $width] || $width <= 0} {
                error "centra: finger {$finger} has width '$width', not a positive whole number of nm"
            }
            if {$width % $grid} {
                error "centra: finger {$finger} has width $width nm, off the $grid nm grid"
            }
            if {$width < $device} {
                error "centra: finger {$finger} of width $width nm is narrower than a device (difftap.2, $device nm)"
            }
            lappend list $width
        }
        lappend widths $list
    }
    return $widths
}

# Plans of rows that share every column and gate, such as the two rows
# of a transmission gate crossed by straight gate lines.  The rows hold
# islands of the same finger counts, and each column and gate takes the
# greatest x that any of the rows needs.  Returns a plan for each row.
proc centra::row_plans {rows l dummies {x0 0} {apart 0}} {
    if {![llength $rows]} {
        error "centra: a plan needs at least one row"
    }
    set pitch [expr {$l + 2 * [centra::r licon.11] + [centra::r licon.1]}]
    set end   [expr {[centra::r licon.5a] + [centra::r licon.1] / 2}]
    set side  [expr {[centra::r licon.1] / 2 + [centra::r licon.11]}]
    set clear [centra::r poly.4]
    set reach [centra::r poly.7]
    set count_rows [llength $rows]

    # nets and widths of every row, and the finger counts they share
    set nets   {}
    set widths {}
    set counts ""
    foreach islands $rows {
        if {![llength $islands]} {
            error "centra: a row needs at least one island"
        }
        set list {}
        set index 0
        foreach island $islands {
            if {![llength $island]} {
                error "centra: island $index of the row has no finger"
            }
            lappend list [centra::row_nets $island]
            incr index
        }
        lappend nets $list
        lappend widths [centra::row_widths $islands]
        set shape [lmap island $islands {llength $island}]
        if {$counts eq ""} {
            set counts $shape
        } elseif {$shape ne $counts} {
            error "centra: rows that share their gates need islands of the same finger counts, got {$counts} and {$shape}"
        }
    }

    set plans [lrepeat $count_rows [dict create columns {} gates {} islands {} pieces {}]]
    set left $x0
    for {set index 0} {$index < [llength $counts]} {incr index} {
        set count [lindex $counts $index]
        set total [expr {$count + 2 * $dummies}]

        # finger widths with the dummies, {} for a row without widths
        set wide {}
        foreach list $widths {
            set row {}
            if {[llength $list]} {
                set island [lindex $list $index]
                for {set p 0} {$p < $total} {incr p} {
                    lappend row [lindex $island [expr {min(max($p - $dummies, 0), $count - 1)}]]
                }
            }
            lappend wide $row
        }

        # columns and gates from the left, and the steps of each row
        unset -nocomplain step
        array set step {}
        set xs {}
        set spans {}
        set x [expr {$left + $end}]
        for {set p 0} {$p < $total} {incr p} {
            lappend xs $x
            set x1 [expr {$x + $side}]
            if {$p > 0} {
                lassign [lindex $spans end] last_x1 last_x2
                set x1 [expr {max($x1, $last_x1 + $apart)}]
                for {set r 0} {$r < $count_rows} {incr r} {
                    set row [lindex $wide $r]
                    if {![llength $row]} continue
                    set before [lindex $row [expr {$p - 1}]]
                    set after  [lindex $row $p]
                    if {$before > $after} {
                        set step($r,$p) [expr {max($x + $end, $last_x2 + $reach)}]
                        set x1 [expr {max($x1, $step($r,$p) + $clear)}]
                    } elseif {$before < $after} {
                        set x1 [expr {max($x1, $step($r,$p) + $reach)}]
                    }
                }
            }
            set x2 [expr {$x1 + $l}]
            lappend spans [list $x1 $x2]
            set x [expr {$x2 + $side}]
            if {$p + 1 == $total} continue
            for {set r 0} {$r < $count_rows} {incr r} {
                set row [lindex $wide $r]
                if {[llength $row] && [lindex $row $p] < [lindex $row [expr {$p + 1}]]} {
                    set step($r,[expr {$p + 1}]) [expr {$x2 + $clear}]
                    set x [expr {max($x, $x2 + $clear + $end)}]
                }
            }
        }
        lappend xs $x
        set right [expr {$x + $end}]

        # each row's columns, gates and pieces
        for {set r 0} {$r < $count_rows} {incr r} {
            set plan   [lindex $plans $r]
            set island [lindex $rows $r $index]
            set names  [lindex $nets $r $index]
            set row    [lindex $wide $r]
            for {set p 0} {$p <= $total} {incr p} {
                set net  [lindex $names [expr {min(max($p - $dummies, 0), $count)}]]
                set role [expr {$p >= $dummies && $p <= $dummies + $count ? "active" : "dummy"}]
                set column [list [lindex $xs $p] $net $index $role]
                if {[llength $row]} {
                    lappend column [expr {max([lindex $row [expr {max($p - 1, 0)}]], [lindex $row [expr {min($p, $total - 1)}]])}]
                }
                dict lappend plan columns $column
                if {$p == $total} break

                set owner dummy
                if {$p >= $dummies && $p < $dummies + $count} {
                    set owner [lindex $island [expr {$p - $dummies}] 0]
                }
                set gate [list {*}[lindex $spans $p] $owner $index]
                if {[llength $row]} {
                    lappend gate [lindex $row $p]
                }
                dict lappend plan gates $gate
            }
            dict lappend plan islands [list $left $right]
            if {[llength $row]} {
                set start $left
                for {set p 1} {$p < $total} {incr p} {
                    if {![info exists step($r,$p)]} continue
                    dict lappend plan pieces [list $start $step($r,$p) [lindex $row [expr {$p - 1}]] $index]
                    set start $step($r,$p)
                }
                dict lappend plan pieces [list $start $right [lindex $row end] $index]
            }
            lset plans $r $plan
        }
        set left [expr {$right + [centra::r difftap.3]}]
    }

    # A row without widths keeps the keys of a plain plan.
    set result {}
    foreach plan $plans list $widths {
        set out [dict create pitch $pitch columns [dict get $plan columns] gates [dict get $plan gates] \
            islands [dict get $plan islands] right $right]
        if {[llength $list]} {
            dict set out pieces [dict get $plan pieces]
        }
        lappend result $out
    }
    return $result
}

# Plan moved by dx.
proc centra::row_moved {plan dx} {
    dict set plan columns [lmap column [dict get $plan columns] {
        lreplace $column 0 0 [expr {[lindex $column 0] + $dx}]
    }]
    dict set plan gates [lmap gate [dict get $plan gates] {
        lreplace $gate 0 1 [expr {[lindex $gate 0] + $dx}] [expr {[lindex $gate 1] + $dx}]
    }]
    dict set plan islands [lmap box [dict get $plan islands] {
        list [expr {[lindex $box 0] + $dx}] [expr {[lindex $box 1] + $dx}]
    }]
    if {[dict exists $plan pieces]} {
        dict set plan pieces [lmap piece [dict get $plan pieces] {
            lreplace $piece 0 1 [expr {[lindex $piece 0] + $dx}] [expr {[lindex $piece 1] + $dx}]
        }]
    }
    dict set plan right [expr {[dict get $plan right] + $dx}]
    return $plan
}

# Plan mirrored about x = 0: columns and gates keep their left-to-right
# order.
proc centra::row_mirrored {plan} {
    dict set plan columns [lreverse [lmap column [dict get $plan columns] {
        lreplace $column 0 0 [expr {-[lindex $column 0]}]
    }]]
    dict set plan gates [lreverse [lmap gate [dict get $plan gates] {
        lreplace $gate 0 1 [expr {-[lindex $gate 1]}] [expr {-[lindex $gate 0]}]
    }]]
    set islands [lreverse [lmap box [dict get $plan islands] {
        list [expr {-[lindex $box 1]}] [expr {-[lindex $box 0]}]
    }]]
    dict set plan islands $islands
    if {[dict exists $plan pieces]} {
        dict set plan pieces [lreverse [lmap piece [dict get $plan pieces] {
            lreplace $piece 0 1 [expr {-[lindex $piece 1]}] [expr {-[lindex $piece 0]}]
        }]]
    }
    dict set plan right [lindex $islands end 1]
    return $plan
}

# Nets renamed through a map, for a twin drawn from its partner's plan.
proc centra::row_renamed {plan map} {
    dict set plan columns [lmap column [dict get $plan columns] {
        set net [lindex $column 1]
        if {[dict exists $map $net]} { set net [dict get $map $net] }
        lreplace $column 1 1 $net
    }]
    dict set plan gates [lmap gate [dict get $plan gates] {
        set owner [lindex $gate 2]
        if {[dict exists $map $owner]} { set owner [dict get $map $owner] }
        lreplace $gate 2 2 $owner
    }]
    return $plan
}

# Left and right edge of the plan's diffusion.
proc centra::row_span {plan} {
    return [list [lindex [dict get $plan islands] 0 0] [lindex [dict get $plan islands] end 1]]
}

# x of the active columns that carry a net.
proc centra::row_columns {plan net} {
    set xs {}
    foreach column [dict get $plan columns] {
        lassign $column x name island role
        if {$role eq "active" && $name eq $net} { lappend xs $x }
    }
    return $xs
}

# --------------------------------------------------------------------
# Diffusion and contacts
# --------------------------------------------------------------------

# Contact rows of a diffusion from y0 to y0 + w: the licons' extent,
# the li column over them and the mcons in it.  Returns {li_low li_high
# mcon_low mcon_high cut_low cut_high}.  With inside 1 the mcons are
# held back so that the metal1 over them stands out past the diffusion
# no further than the li can, and one spacing past the row's edge then
# clears both.
proc centra::row_extents {y0 w {inside 0}} {
    set cut  [centra::r licon.1]
    set edge [centra::r licon.5c]
    lassign [centra::span [expr {$y0 + $edge}] [expr {$y0 + $w - $edge}] $cut [centra::r licon.2]] count start stop
    if {$count < 1} {
        error "centra: a diffusion of width $w nm holds no contact"
    }
    set li_low  [expr {$start - [centra::r li.5]}]
    set li_high [expr {$stop + [centra::r li.5]}]
    set low  $li_low
    set high $li_high
    if {$inside} {
        set margin [expr {$edge - [centra::r li.5] + [centra::r m1.5]}]
        set low  [expr {max($low, $y0 + $margin)}]
        set high [expr {min($high, $y0 + $w - $margin)}]
    }
    lassign [centra::span $low $high [centra::r ct.1] [centra::r ct.2]] mcount mstart mstop
    return [list $li_low $li_high $mstart $mstop $start $stop]
}

# y extent of a finger or column of width width in a row from y0 to
# y0 + w whose narrower fingers keep its bottom or top edge.
proc centra::row_band {y0 w width align} {
    ::switch -- $align {
        bottom  { return [list $y0 [expr {$y0 + $width}]] }
        top     { return [list [expr {$y0 + $w - $width}] [expr {$y0 + $w}]] }
        default { error "centra: a row's fingers keep its bottom or top edge, got '$align'" }
    }
}

# The widest finger of a plan with widths must be the row's width.
proc centra::row_fits {plan w} {
    if {![dict exists $plan pieces]} {
        return
    }
    set widest [tcl::mathfunc::max {*}[lmap piece [dict get $plan pieces] {lindex $piece 2}]]
    if {$widest != $w} {
        error "centra: a row of width $w nm can't hold a plan whose widest finger is $widest nm"
    }
}

# Extents of centra::row_extents for each column of a plan, in column
# order, each over the diffusion beside its column.
proc centra::row_column_extents {plan y0 w {align bottom} {inside 0}} {
    centra::row_fits $plan $w

    # a bad align is refused even where no finger steps
    centra::row_band $y0 $w $w $align
    if {![dict exists $plan pieces]} {
        return [lrepeat [llength [dict get $plan columns]] [centra::row_extents $y0 $w $inside]]
    }
    set list {}
    foreach column [dict get $plan columns] {
        set width [lindex $column 4]
        lassign [centra::row_band $y0 $w $width $align] y1
        lappend list [centra::row_extents $y1 $width $inside]
    }
    return $list
}

# Diffusion of every island from y0 to y0 + w, each stretch of a plan
# with widths at its own width against the edge that align names, and
# licons and li on every column.  Returns the extents of
# centra::row_extents for the row's full width.
proc centra::row_diffusion {plan y0 w diff contact {align bottom}} {
    set columns [centra::row_column_extents $plan $y0 $w $align]
    if {[dict exists $plan pieces]} {
        foreach piece [dict get $plan pieces] {
            lassign $piece x1 x2 width
            lassign [centra::row_band $y0 $w $width $align] y1 y2
            centra::rect $diff $x1 $y1 $x2 $y2
        }
    } else {
        foreach box [dict get $plan islands] {
            lassign $box x1 x2
            centra::rect $diff $x1 $y0 $x2 [expr {$y0 + $w}]
        }
    }
    set cut  [centra::r licon.1]
    set half [expr {$cut / 2}]
    foreach column [dict get $plan columns] extents $columns {
        set x [lindex $column 0]
        lassign $extents li_low li_high - - start stop
        centra::cuts $contact [expr {$x - $half}] $start [expr {$x + $half}] $stop $cut [centra::r licon.2]
        centra::rect locali [expr {$x - $half}] $li_low [expr {$x + $half}] $li_high
    }
    return [centra::row_extents $y0 $w]
}

# Mcons on every active column over the extents of each column, as
# centra::row_column_extents gives them.
proc centra::row_mcons {plan columns} {
    set chalf [expr {[centra::r ct.1] / 2}]
    foreach column [dict get $plan columns] extents $columns {
        lassign $column x net island role
        if {$role ne "active"} continue
        lassign $extents - - low high
        centra::cuts mcon [expr {$x - $chalf}] $low [expr {$x + $chalf}] $high [centra::r ct.1] [centra::r ct.2]
    }
}

# y extent of the metal1 that covers a column's mcons.
proc centra::row_cover {extents} {
    lassign $extents - - low high
    return [list [expr {$low - [centra::r m1.5]}] [expr {$high + [centra::r m1.5]}]]
}

# How far the li and the mcons' metal1 of the columns stand out past a
# row edge at y, sign -1 for a bottom edge and 1 for a top edge.
# Returns {li metal}.
proc centra::row_reach {columns edge sign} {
    set li    -1000000
    set metal -1000000
    foreach extents $columns {
        foreach y [lrange $extents 0 1] {
            set li [expr {max($li, $sign * ($y - $edge))}]
        }
        foreach y [centra::row_cover $extents] {
            set metal [expr {max($metal, $sign * ($y - $edge))}]
        }
    }
    return [list $li $metal]
}

# Metal1 on every active column from y1 to y2, with mcons over the li.
proc centra::row_metal {plan extents y1 y2} {
    lassign $extents li_low li_high
    set half  [expr {[centra::r via.1a] / 2 + [centra::r via.4a]}]
    set chalf [expr {[centra::r ct.1] / 2}]
    foreach column [dict get $plan columns] {
        lassign $column x net island role
        if {$role ne "active"} continue
        centra::rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        centra::cuts mcon [expr {$x - $chalf}] $li_low [expr {$x + $chalf}] $li_high \
            [centra::r ct.1] [centra::r ct.2]
    }
}

# Via1 on every active column at the level of its net, for the nets in
# levels (net -> y).
proc centra::row_vias {plan levels} {
    set half [expr {[centra::r via.1a] / 2 + [centra::r via.4a]}]
    foreach column [dict get $plan columns] {
        lassign $column x net island role
        if {$role ne "active" || ![dict exists $levels $net]} continue
        set y [dict get $levels $net]
        centra::rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# --------------------------------------------------------------------
# Poly
# --------------------------------------------------------------------

# Every finger from its far endcap to its bar.  bars maps each owner to
# the y of its bar; dummy fingers reach the pad rows in pads, or run
# from the far endcap to a lone pad row.
proc centra::row_fingers {plan y0 w bars pads} {
    set endcap [centra::r poly.8]
    set pad [expr {[centra::r licon.1] / 2 + [centra::r licon.8a]}]
    set low  [expr {$y0 - $endcap}]
    set high [expr {$y0 + $w + $endcap}]
    foreach gate [dict get $plan gates] {
        lassign $gate x1 x2 owner
        if {$owner eq "dummy"} {
            set ys $pads
            if {[llength $ys] == 1} {
                set y [lindex $ys 0]
                lappend ys [expr {$y > $y0 ? $low + $pad : $high - $pad}]
            }
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - $pad}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + $pad}]
        } else {
            set y [dict get $bars $owner]
            set y1 [expr {$y > $y0 ? $low : $y}]
            set y2 [expr {$y > $y0 ? $y : $high}]
        }
        centra::rect poly $x1 $y1 $x2 $y2
    }
}

# Gate bar of one owner at y: in each island a poly segment over the
# owner's fingers and over the contacted columns next to them that are
# not the island's end columns, poly contacts with li and mcons at those
# columns, and one metal1 strap over all of them.  A segment that would
# reach no such column takes the nearest inner one.  Returns the strap.
proc centra::row_bar {plan owner y} {
    set chalf [expr {[centra::r ct.1] / 2}]
    set phalf [expr {[centra::r licon.1] / 2 + [centra::r licon.8]}]
    set columns [dict get $plan columns]

    # inner active columns of each island
    set inner [dict create]
    foreach column $columns {
        lassign $column x net island role
        if {$role eq "active"} { dict lappend inner $island $x }
    }
    dict for {island xs} $inner {
        dict set inner $island [lrange $xs 1 end-1]
    }

    set side [expr {[centra::r licon.1] / 2 + [centra::r licon.11]}]
    set contacts {}
    foreach island [dict keys $inner] {
        set xs {}
        set spans {}
        foreach gate [dict get $plan gates] {
            lassign $gate x1 x2 name where
            if {$where != $island || $name ne $owner} continue
            lappend spans $x1 $x2
            foreach x [dict get $inner $island] {
                if {$x1 - $x == $side || $x - $x2 == $side} { lappend xs $x }
            }
        }
        if {![llength $spans]} continue
        set xs [lsort -integer -unique $xs]
        if {![llength $xs]} {
            set centre [expr {([tcl::mathfunc::min {*}$spans] + [tcl::mathfunc::max {*}$spans]) / 2}]
            set best ""
            foreach x [dict get $inner $island] {
                if {$best eq "" || abs($x - $centre) < abs($best - $centre)} { set best $x }
            }
            if {$best eq ""} {
                error "centra: owner $owner has no inner column for its gate contact in island $island"
            }
            set xs [list $best]
        }
        set x1 [expr {min([tcl::mathfunc::min {*}$spans], [lindex $xs 0] - $chalf - [centra::r licon.8a])}]
        set x2 [expr {max([tcl::mathfunc::max {*}$spans], [lindex $xs end] + $chalf + [centra::r licon.8a])}]
        centra::rect poly $x1 [expr {$y - $phalf}] $x2 [expr {$y + $phalf}]
        centra::rect locali [expr {[lindex $xs 0] - $chalf - [centra::r li.5]}] [expr {$y - $chalf}] \
            [expr {[lindex $xs end] + $chalf + [centra::r li.5]}] [expr {$y + $chalf}]
        foreach x $xs {
            centra::rect pc [expr {$x - $chalf}] [expr {$y - $chalf}] [expr {$x + $chalf}] [expr {$y + $chalf}]
            centra::rect mcon [expr {$x - $chalf}] [expr {$y - $chalf}] [expr {$x + $chalf}] [expr {$y + $chalf}]
        }
        lappend contacts {*}$xs
    }
    if {![llength $contacts]} {
        error "centra: owner $owner has no finger in the row"
    }
    set half [expr {$chalf + [centra::r m1.4]}]
    set first [expr {[tcl::mathfunc::min {*}$contacts] - $chalf - [centra::r m1.5]}]
    set last  [expr {[tcl::mathfunc::max {*}$contacts] + $chalf + [centra::r m1.5]}]
    return [centra::strap metal1 $first $last $y $half both]
}

# Dummy fingers of every island end tied off: a poly pad on each pad
# row, a poly contact on each dummy finger, and li from the outer dummy
# column to the island's end column through the pads, so that gate,
# source and drain of every dummy are the end column's net.
proc centra::row_ties {plan extents pads l} {
    lassign $extents li_low li_high
    set chalf [expr {[centra::r ct.1] / 2}]
    set pad   [expr {[centra::r licon.1] / 2 + [centra::r licon.8a]}]
    set extra [expr {max(([centra::r licon.1] + 2 * [centra::r licon.8] - $l) / 2, 0)}]
    set columns [dict get $plan columns]
    set gates   [dict get $plan gates]

    # runs of dummy gates and the columns around each run
    set runs {}
    set run {}
    for {set j 0} {$j < [llength $gates]} {incr j} {
        set island [lindex $gates $j 3]
        if {[lindex $gates $j 2] eq "dummy"} {
            if {[llength $run] && [lindex $gates [lindex $run end] 3] != $island} {
                lappend runs $run
                set run {}
            }
            lappend run $j
            continue
        }
        if {[llength $run]} { lappend runs $run }
        set run {}
    }
    if {[llength $run]} { lappend runs $run }

    foreach run $runs {
        set first [lindex $run 0]
        set last  [lindex $run end]
        set x1 [expr {[lindex $gates $first 0] - $extra}]
        set x2 [expr {[lindex $gates $last 1] + $extra}]
        foreach y $pads {
            centra::rect poly $x1 [expr {$y - $pad}] $x2 [expr {$y + $pad}]
            foreach j $run {
                set x [centra::down [expr {([lindex $gates $j 0] + [lindex $gates $j 1]) / 2}]]
                centra::rect pc [expr {$x - $chalf}] [expr {$y - $chalf}] [expr {$x + $chalf}] [expr {$y + $chalf}]
            }
        }

        # Gate j lies between columns j + island and j + island + 1.
        set island [lindex $gates $first 3]
        set left  [lindex $columns [expr {$first + $island}] 0]
        set right [lindex $columns [expr {$last + $island + 1}] 0]
        set y1 [expr {min([tcl::mathfunc::min {*}$pads] - $chalf, $li_low)}]
        set y2 [expr {max([tcl::mathfunc::max {*}$pads] + $chalf, $li_high)}]
        centra::rect locali [expr {$left - $chalf}] $y1 [expr {$right + $chalf}] $y2
    }
}
