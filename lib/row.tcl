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
proc centra::row_plan {islands l dummies {x0 0}} {
    if {![llength $islands]} {
        error "centra: a row needs at least one island"
    }
    set pitch [expr {$l + 2 * [centra::r licon.11] + [centra::r licon.1]}]
    set end   [expr {[centra::r licon.5a] + [centra::r licon.1] / 2}]
    set side  [expr {[centra::r licon.1] / 2 + [centra::r licon.11]}]

    set columns {}
    set gates   {}
    set boxes   {}
    set left $x0
    set index 0
    foreach island $islands {
        if {![llength $island]} {
            error "centra: island $index of the row has no finger"
        }
        set nets [centra::row_nets $island]
        set x [expr {$left + $end}]

        # left dummies, active fingers, right dummies
        set fingers {}
        for {set i 0} {$i < $dummies} {incr i} { lappend fingers [list dummy [lindex $nets 0]] }
        foreach finger $island net [lrange $nets 0 end-1] {
            lappend fingers [list [lindex $finger 0] $net]
        }
        set tail [lindex $nets end]
        for {set i 0} {$i < $dummies} {incr i} { lappend fingers [list dummy $tail] }

        set position 0
        set count [llength $island]
        foreach finger $fingers {
            lassign $finger owner net
            set role [expr {$position >= $dummies && $position <= $dummies + $count ? "active" : "dummy"}]
            lappend columns [list $x $net $index $role]
            lappend gates [list [expr {$x + $side}] [expr {$x + $side + $l}] $owner $index]
            set x [expr {$x + $pitch}]
            incr position
        }
        lappend columns [list $x $tail $index [expr {$dummies ? "dummy" : "active"}]]
        set right [expr {$x + $end}]
        lappend boxes [list $left $right]
        set left [expr {$right + [centra::r difftap.3]}]
        incr index
    }
    return [dict create pitch $pitch columns $columns gates $gates islands $boxes right $right]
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
# mcon_low mcon_high cut_low cut_high}.
proc centra::row_extents {y0 w} {
    set cut  [centra::r licon.1]
    set edge [centra::r licon.5c]
    lassign [centra::span [expr {$y0 + $edge}] [expr {$y0 + $w - $edge}] $cut [centra::r licon.2]] count start stop
    if {$count < 1} {
        error "centra: a diffusion of width $w nm holds no contact"
    }
    set li_low  [expr {$start - [centra::r li.5]}]
    set li_high [expr {$stop + [centra::r li.5]}]
    lassign [centra::span $li_low $li_high [centra::r ct.1] [centra::r ct.2]] mcount mstart mstop
    return [list $li_low $li_high $mstart $mstop $start $stop]
}

# Diffusion of every island from y0 to y0 + w, and licons and li on
# every column.  Returns the extents of centra::row_extents.
proc centra::row_diffusion {plan y0 w diff contact} {
    foreach box [dict get $plan islands] {
        lassign $box x1 x2
        centra::rect $diff $x1 $y0 $x2 [expr {$y0 + $w}]
    }
    set extents [centra::row_extents $y0 $w]
    lassign $extents li_low li_high - - start stop
    set cut  [centra::r licon.1]
    set half [expr {$cut / 2}]
    foreach column [dict get $plan columns] {
        set x [lindex $column 0]
        centra::cuts $contact [expr {$x - $half}] $start [expr {$x + $half}] $stop $cut [centra::r licon.2]
        centra::rect locali [expr {$x - $half}] $li_low [expr {$x + $half}] $li_high
    }
    return $extents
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
