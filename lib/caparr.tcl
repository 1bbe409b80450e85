# ====================================================================
# caparr.tcl
# Common-centroid array of unit MIM capacitors
# ====================================================================

namespace eval centra {
    variable caparr_spec {
        {-dev      cap_mim_m3_1  device {cap_mim_m3_1 cap_mim_m3_2}}
        {-units    8             int    {2 64}}
        {-unit_w   10            length {2 30}}
        {-unit_l   10            length {2 30}}
        {-pattern  centroid      enum   {centroid row}}
        {-stack    0             int    {0 1}}
        {-dummies  strip         enum   {none strip units}}
    }
}

# ====================================================================
# Options
# ====================================================================

# -groups is a list of names and unit counts, {C1A 4 C2A 4 ...}, read
# here because no option kind of centra::options holds a list of pairs.
# Without it the units form two equal groups A and B.
proc centra::caparr_options {given} {
    variable caparr_spec
    if {[llength $given] % 2} {
        centra::fail caparr "options come in pairs, got '$given'"
    }
    set known [lmap entry $caparr_spec {lindex $entry 0}]
    set rest {}
    set groups {}
    foreach {option value} $given {
        if {$option eq "-groups"} {
            set groups $value
            continue
        }
        if {$option ni $known} {
            set names [join [lsort [concat $known -groups]] ", "]
            centra::fail caparr "unknown option $option (known: $names)"
        }
        lappend rest $option $value
    }
    set opts [centra::options caparr $rest $caparr_spec]
    dict set opts -groups [centra::caparr_groups $opts $groups]
    return $opts
}

# Groups as a list of {name count}, checked against -units.
proc centra::caparr_groups {opts given} {
    set units [dict get $opts -units]
    if {$given eq ""} {
        if {$units % 2} {
            centra::fail caparr "-units $units can't be split into the two equal groups A and B; give -groups with a count for each group"
        }
        return [list [list A [expr {$units / 2}]] [list B [expr {$units / 2}]]]
    }
    if {[catch {llength $given}] || [llength $given] % 2} {
        centra::fail caparr "-groups must be names with unit counts, such as {A 4 B 4}, got '$given'"
    }
    set groups {}
    set total 0
    foreach {name count} $given {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            centra::fail caparr "-groups holds a bad group name '$name' (letters, digits and underscores)"
        }
        if {$name eq "VSS"} {
            centra::fail caparr "-groups can't name a group VSS, the net of the bottom plates"
        }
        if {$name in [lmap group $groups {lindex $group 0}]} {
            centra::fail caparr "-groups names $name twice"
        }
        if {![string is integer -strict $count] || $count < 1} {
            centra::fail caparr "-groups must give group $name a count of at least 1 unit, got '$count'"
        }
        lappend groups [list $name [expr {int($count)}]]
        incr total $count
    }
    if {[llength $groups] < 2} {
        centra::fail caparr "-groups must name at least two groups, got '$given'"
    }
    if {$total != $units} {
        centra::fail caparr "-groups counts add up to $total, but -units is $units"
    }
    return $groups
}

# Combinations the kit can't draw, and the group assignment.  Returns
# the options with -groups filled in and the assignment under layout.
proc centra::caparr_check {name opts} {
    centra::check_name caparr $name
    if {![dict exists $opts -groups]} {
        dict set opts -groups [centra::caparr_groups $opts {}]
    }
    if {[dict get $opts -stack] && [dict get $opts -dev] ne "cap_mim_m3_1"} {
        centra::fail caparr "-stack 1 places a cap_mim_m3_2 unit above each cap_mim_m3_1 unit, so it needs -dev cap_mim_m3_1, got -dev [dict get $opts -dev]"
    }
    dict set opts layout [centra::caparr_assign $opts]
    return $opts
}

proc centra::caparr {name args} {
    centra::check_name caparr $name
    set opts [centra::caparr_options $args]
    set opts [centra::caparr_check $name $opts]

    centra::caparr_shapes $opts
    set text [centra::caparr_netlist $name $opts]
    return [centra::finish $name $text]
}

# ====================================================================
# Netlist
# ====================================================================

# Top plate first.  A stacked unit adds a cap_mim_m3_2 whose bottom
# plate is the group's metal4 and whose top plate, metal5, is VSS, so
# that the two lie in parallel.  Dummies have both plates on VSS and are
# left out.
proc centra::caparr_netlist {name opts} {
    set groups [dict get $opts -groups]
    set sites  [dict get $opts layout sites]
    set w [centra::number [dict get $opts -unit_w]]
    set l [centra::number [dict get $opts -unit_l]]
    set model sky130_fd_pr__[dict get $opts -dev]

    set lines {}
    set upper {}
    set index 0
    foreach group $groups {
        lassign $group net
        foreach owner $sites {
            if {$owner ne $net} continue
            lappend lines [format "X%d %s VSS %s w=%s l=%s" [incr index] $net $model $w $l]
            lappend upper $net
        }
    }
    if {[dict get $opts -stack]} {
        foreach net $upper {
            lappend lines [format "X%d VSS %s sky130_fd_pr__cap_mim_m3_2 w=%s l=%s" [incr index] $net $w $l]
        }
    }
    set ports [lmap group $groups {lindex $group 0}]
    lappend ports VSS
    return [centra::subckt $name $ports $lines]
}

# ====================================================================
# Group assignment
# ====================================================================

# Sites are numbered row by row from the lower left, and a site's place
# is given doubled about the array's centre, x = 2c - (cols - 1) and
# y = 2r - (rows - 1), so that every centroid is a whole number.
#
# With -pattern centroid each group is either made of pairs of sites
# that are images of each other under a half turn about the centre, or,
# for four equal groups on a square grid, of one site from each set of
# four that a quarter turn maps onto each other, the four groups being
# quarter turns of one another.  Either way every group's centroid is the
# centre, and the units of a group share out the edge sites of the array
# in proportion to its count.  Grids are tried from the most nearly
# square, and the first that works is drawn.
#
# Returns a dict: rows, cols, mode (pairs, quarter or row), structure
# (paired or single channel rows, see caparr_geometry), sites (the group
# of each site) and slots (group order of the tracks in a channel).
proc centra::caparr_assign {opts} {
    set groups [dict get $opts -groups]
    set units  [dict get $opts -units]
    set names  [lmap group $groups {lindex $group 0}]
    set counts [lmap group $groups {lindex $group 1}]

    set grids {}
    for {set rows 1} {$rows * $rows <= $units} {incr rows} {
        if {$units % $rows == 0} {
            set grids [linsert $grids 0 [list $rows [expr {$units / $rows}]]]
        }
    }

    if {[dict get $opts -pattern] eq "row"} {
        lassign [lindex $grids 0] rows cols
        set sites {}
        foreach name $names count $counts {
            lappend sites {*}[lrepeat $count $name]
        }
        set structure [centra::caparr_structure $opts $rows $cols]
        return [dict create rows $rows cols $cols mode row structure $structure sites $sites slots $names]
    }

    set reasons {}
    foreach grid $grids {
        lassign $grid rows cols
        set structure [centra::caparr_structure $opts $rows $cols]
        set result [centra::caparr_pairs $rows $cols $names $counts]
        if {[dict get $result ok]} {
            return [dict create rows $rows cols $cols mode pairs structure $structure \
                sites [dict get $result sites] slots $names]
        }
        set reason [dict get $result reason]

        # Four equal groups on a square grid may take quarter turns.
        if {$rows == $cols && [llength $names] == 4 && [llength [lsort -unique $counts]] == 1} {
            foreach form [lsort -unique [list $structure single]] {
                set sites [centra::caparr_quarter $rows $names $form]
                if {$sites ne ""} {
                    lassign $names first second third fourth
                    return [dict create rows $rows cols $cols mode quarter structure $form \
                        sites $sites slots [list $first $second $fourth $third]]
                }
            }
            append reason ", and no quarter-turn assignment balances it"
        }
        lappend reasons "$rows x $cols: $reason"
    }
    centra::fail caparr "-pattern centroid can't place these -groups about a common centroid with equal shares of edge units on any grid of $units units ([join $reasons {; }])"
}

proc centra::caparr_place {rows cols site} {
    set r [expr {$site / $cols}]
    set c [expr {$site % $cols}]
    return [list [expr {2 * $c - ($cols - 1)}] [expr {2 * $r - ($rows - 1)}]]
}

proc centra::caparr_site {rows cols x y} {
    return [expr {($y + $rows - 1) / 2 * $cols + ($x + $cols - 1) / 2}]
}

# corner, edge or inner
proc centra::caparr_class {rows cols site} {
    set r [expr {$site / $cols}]
    set c [expr {$site % $cols}]
    set row  [expr {$r == 0 || $r == $rows - 1}]
    set side [expr {$c == 0 || $c == $cols - 1}]
    if {$row && $side} { return corner }
    if {$row || $side} { return edge }
    return inner
}

# Half-turn pairs.  A group of odd count takes the centre site, which
# only a grid of odd rows and columns has.  Each group's share of edge
# sites (corners included) is E n / N, and what is left after the centre
# must come in pairs.  Pairs are dealt corners first, then the other
# edge sites, then inner sites, each in order of its lower site, to the
# group with the fewest of its own units beside the pair, then the most
# still to take, then in turn.
proc centra::caparr_pairs {rows cols names counts} {
    set units [expr {$rows * $cols}]
    set centre ""
    if {$rows % 2 && $cols % 2} {
        set centre [expr {$units / 2}]
    }
    set edges 0
    for {set site 0} {$site < $units} {incr site} {
        if {[centra::caparr_class $rows $cols $site] ne "inner"} { incr edges }
    }

    set odd {}
    foreach name $names count $counts {
        if {$count % 2} { lappend odd $name }
    }
    if {[llength $odd] && $centre eq ""} {
        return [dict create ok 0 reason "group [lindex $odd 0] has an odd count and the grid has no centre site"]
    }
    if {[llength $odd] > 1} {
        return [dict create ok 0 reason "groups [join $odd { and }] have odd counts and only one can take the centre site"]
    }

    # shares of edge and inner sites
    set need [dict create]
    foreach name $names count $counts {
        if {($edges * $count) % $units} {
            return [dict create ok 0 reason "group $name can't take its share of the $edges edge sites ($edges x $count / $units is not whole)"]
        }
        set edge  [expr {$edges * $count / $units}]
        set inner [expr {$count - $edge}]
        if {$name in $odd} {
            if {[centra::caparr_class $rows $cols $centre] eq "inner"} { incr inner -1 } else { incr edge -1 }
        }
        if {$edge < 0 || $inner < 0} {
            return [dict create ok 0 reason "group $name can't take the centre site beside its share of edge sites"]
        }
        foreach {kind value} [list edge $edge inner $inner] {
            if {$value % 2} {
                return [dict create ok 0 reason "group $name needs an odd number ($value) of $kind sites besides the centre, and they come in pairs"]
            }
        }
        dict set need $name [dict create edge $edge inner $inner]
    }

    set sites [lrepeat $units ""]
    if {$centre ne ""} {
        lset sites $centre [lindex $odd 0]
    }
    set lists [dict create corner {} edge {} inner {}]
    for {set site 0} {$site < $units / 2} {incr site} {
        dict lappend lists [centra::caparr_class $rows $cols $site] $site
    }
    set turn -1
    foreach class {corner edge inner} {
        set kind [expr {$class eq "inner" ? "inner" : "edge"}]
        foreach site [dict get $lists $class] {
            set partner [expr {$units - 1 - $site}]
            set best ""
            for {set step 1} {$step <= [llength $names]} {incr step} {
                set index [expr {($turn + $step) % [llength $names]}]
                set name [lindex $names $index]
                set left [dict get $need $name $kind]
                if {$left < 2} continue
                set near [expr {[centra::caparr_near $rows $cols $sites $site $name] \
                    + [centra::caparr_near $rows $cols $sites $partner $name]}]
                if {$best eq "" || $near < [lindex $best 1]
                    || ($near == [lindex $best 1] && $left > [lindex $best 2])} {
                    set best [list $index $near $left]
                }
            }
            if {$best eq ""} {
                error "centra: caparr pairs ran out of groups for site $site"
            }
            lassign $best turn near left
            set name [lindex $names $turn]
            dict set need $name $kind [expr {$left - 2}]
            lset sites $site $name
            lset sites $partner $name
        }
    }
    return [dict create ok 1 sites $sites]
}

# Neighbours of a site, left, right, below and above, held by a group.
proc centra::caparr_near {rows cols sites site name} {
    set r [expr {$site / $cols}]
    set c [expr {$site % $cols}]
    set count 0
    foreach {dr dc} {0 -1 0 1 -1 0 1 0} {
        set rr [expr {$r + $dr}]
        set cc [expr {$c + $dc}]
        if {$rr < 0 || $rr >= $rows || $cc < 0 || $cc >= $cols} continue
        if {[lindex $sites [expr {$rr * $cols + $cc}]] eq $name} { incr count }
    }
    return $count
}

# Quarter turns.  The first group takes one site from every set of four,
# chosen so that its places add up to zero; the other groups are its
# quarter, half and three-quarter turns.  Every group then holds the
# same corners, edge and inner sites, and the third group is the half
# turn of the first.  With paired channel rows (caparr_geometry) the
# rows are not evenly spaced, so the first group must also hold half of
# its sites in odd rows and half in odd columns.  Returns the sites, or
# "" when no choice works.
proc centra::caparr_quarter {size names form} {
    if {$size % 2} {
        return ""
    }
    set half [expr {$size / 2}]
    set bases {}
    for {set r 0} {$r < $half} {incr r} {
        for {set c 0} {$c < $half} {incr c} {
            lappend bases [list [expr {2 * $c - ($size - 1)}] [expr {2 * $r - ($size - 1)}]]
        }
    }
    set count [llength $bases]
    if {$form eq "paired" && $count % 2} {
        return ""
    }

    # Depth-first over the sets, with the dead states remembered.
    set turns {}
    foreach base $bases {
        lassign $base x y
        lappend turns [list [list $x $y] [list [expr {-$y}] $x] [list [expr {-$x}] [expr {-$y}]] [list $y [expr {-$x}]]]
    }
    variable quarter_dead [dict create]
    set found [centra::caparr_quarter_search $turns 0 0 0 0 0 $size $form]
    set quarter_dead {}
    if {$found eq ""} {
        return ""
    }

    set units [expr {$size * $size}]
    set sites [lrepeat $units ""]
    foreach options $turns pick [lindex $found 1] {
        for {set turn 0} {$turn < 4} {incr turn} {
            lassign [lindex $options [expr {($pick + $turn) % 4}]] x y
            lset sites [centra::caparr_site $size $size $x $y] [lindex $names $turn]
        }
    }
    return $sites
}

# Returns {ok PICKS} for the sets from index on, or "" when none works.
proc centra::caparr_quarter_search {turns index sx sy odd_rows odd_cols size form} {
    variable quarter_dead
    set count [llength $turns]
    if {$index == $count} {
        if {$sx || $sy} { return "" }
        if {$form eq "paired" && (2 * $odd_rows != $count || 2 * $odd_cols != $count)} { return "" }
        return {ok {}}
    }
    set key [list $index $sx $sy $odd_rows $odd_cols]
    if {[dict exists $quarter_dead $key]} {
        return ""
    }
    foreach step {0 1 2 3} {
        set pick [expr {($index + $step) % 4}]
        lassign [lindex $turns $index $pick] x y
        set rows [expr {$odd_rows + (($y + $size - 1) / 2) % 2}]
        set cols [expr {$odd_cols + (($x + $size - 1) / 2) % 2}]
        set rest [centra::caparr_quarter_search $turns [expr {$index + 1}] \
            [expr {$sx + $x}] [expr {$sy + $y}] $rows $cols $size $form]
        if {$rest ne ""} {
            return [list ok [linsert [lindex $rest 1] 0 $pick]]
        }
    }
    dict set quarter_dead $key 1
    return ""
}

# Edge and inner counts of every group, as {name {corner edge inner}}.
proc centra::caparr_shares {layout} {
    set rows  [dict get $layout rows]
    set cols  [dict get $layout cols]
    set sites [dict get $layout sites]
    set shares [dict create]
    foreach name [dict get $layout slots] {
        dict set shares $name {0 0 0}
    }
    set index 0
    foreach name $sites {
        set class [centra::caparr_class $rows $cols $index]
        set position [lsearch {corner edge inner} $class]
        set counts [dict get $shares $name]
        lset counts $position [expr {[lindex $counts $position] + 1}]
        dict set shares $name $counts
        incr index
    }
    return $shares
}

# ====================================================================
# Geometry
# ====================================================================

# Rule values of the drawing, in nm.  The lower plate is cap_mim_m3_1
# (capm over metal3, contact to metal4) or cap_mim_m3_2 (cap2m over
# metal4, contact to metal5).  Tracks run on the plate's metal and
# reach the top metal through the plate's via.  Magic draws a contact
# with its metal enclosure included, so a via is its cut plus twice
# the enclosure, and the top metal reaches past it by the difference of
# the two rules.
proc centra::caparr_rules {dev stack} {
    if {$dev eq "cap_mim_m3_2"} {
        set rules [dict create \
            plate       metal4 \
            cap         mimcap2 \
            contact     mimcap2contact \
            top         metal5 \
            via         via4 \
            cap_width   [centra::r cap2m.1] \
            cap_space   [centra::r cap2m.2a] \
            cap_clear   [expr {[centra::r cap2m.2b] + [centra::r cap2m.3]}] \
            cap_enclose [centra::r cap2m.3] \
            contact_in  [expr {[centra::r cap2m.4] - [centra::r via4.4]}] \
            contact_min [expr {[centra::r via4.1] + 2 * [centra::r via4.4]}] \
            via_size    [expr {[centra::r via4.1] + 2 * [centra::r via4.4]}] \
            via_cap     [expr {[centra::r cap2m.5] - [centra::r via4.4]}] \
            via_cuts    [expr {[centra::r via4.2] - 2 * [centra::r via4.4]}] \
            via_plate   0 \
            top_over    [expr {[centra::r m5.3] - [centra::r via4.4]}] \
            top_width   [centra::r m5.1] \
            top_space   [centra::r m5.2] \
            top_wide    [centra::r m5.2] \
            plate_width [centra::r m4.1] \
            plate_space [centra::r m4.5ab]]
    } else {
        set rules [dict create \
            plate       metal3 \
            cap         mimcap \
            contact     mimcapcontact \
            top         metal4 \
            via         via3 \
            cap_width   [centra::r capm.1] \
            cap_space   [centra::r capm.2a] \
            cap_clear   [expr {[centra::r capm.2b] + [centra::r capm.3]}] \
            cap_enclose [centra::r capm.3] \
            contact_in  [expr {[centra::r capm.4] - [centra::r via3.4]}] \
            contact_min [expr {[centra::r via3.1] + 2 * [centra::r via3.4]}] \
            via_size    [expr {[centra::r via3.1] + 2 * [centra::r via3.4]}] \
            via_cap     [expr {[centra::r capm.5] - [centra::r via3.4]}] \
            via_cuts    [expr {[centra::r via3.2] - 2 * [centra::r via3.4]}] \
            via_plate   [expr {[centra::r via3.5] - [centra::r via3.4]}] \
            top_over    [expr {[centra::r m4.3] - [centra::r via3.4]}] \
            top_width   [centra::r m4.1] \
            top_space   [centra::r m4.2] \
            top_wide    [centra::r m4.5ab] \
            plate_width [centra::r m3.1] \
            plate_space [centra::r m3.3cd]]
    }
    dict set rules stack $stack
    if {$stack} {
        dict set rules upper [dict create \
            enclose     [centra::r cap2m.3] \
            isolate     [centra::r cap2m.2b] \
            clear       [expr {[centra::r cap2m.2b] + [centra::r cap2m.3]}] \
            contact_in  [expr {[centra::r cap2m.4] - [centra::r via4.4]}] \
            contact_min [expr {[centra::r via4.1] + 2 * [centra::r via4.4]}] \
            via_cap     [expr {[centra::r cap2m.8] - [centra::r via3.4]}] \
            via_size    [expr {[centra::r via4.1] + 2 * [centra::r via4.4]}] \
            top_over    [expr {[centra::r m5.3] - [centra::r via4.4]}]]
    }
    return $rules
}

# Layout of an array, in nm, from its options and assignment.
#
# Every plate (unit, dummy unit or strip) is drawn alike: the cap, its
# contact held contact_in inside, and a top-metal patch over the contact.
# With -stack 1 the patch is metal4 enclosing a cap2m of the same size,
# whose contact reaches one metal5 sheet on VSS.  All bottom plates lie
# on one sheet of the plate metal on VSS.
#
# Each unit's patch runs a stub of top metal into a channel beside its
# row, across every track in the channel, down to its own group's track
# through one via, so every unit's route has the same length and crosses
# the same tracks.  The tracks of a channel run to the left of the array,
# under one spine of top metal for each group, and reach their own spine
# through one via.  Every spine crosses every track.  A VSS spine at each
# end of the spines gives the outer ones the same neighbours as the
# inner ones.
#
# Rows are paired (structure paired): the lower row of a pair routes up
# and the upper row down into one channel between them, so the stubs of
# the two rows alternate along the channel.  Between pairs the rows keep
# the plain gap.  Where the two stubs don't fit on a unit, or the rows
# are odd in number, every row has a channel above it (structure single),
# and the rows are evenly spaced.
proc centra::caparr_structure {opts rows cols} {
    set geometry [centra::caparr_spacing $opts [llength [dict get $opts -groups]]]
    if {$rows % 2 == 0 && [dict get $geometry paired]} {
        return paired
    }
    return single
}

# Gaps, channel and stubs of an array, independent of its assignment.
proc centra::caparr_spacing {opts groups} {
    set rules [centra::caparr_rules [dict get $opts -dev] [dict get $opts -stack]]
    dict with rules {}
    set width  [centra::nm [dict get $opts -unit_w]]
    set length [centra::nm [dict get $opts -unit_l]]

    # The patch reaches past the cap by overhang (less than zero when it
    # lies inside), and patches of different nets keep apart by patch_space.
    if {$stack} {
        set overhang    [dict get $upper enclose]
        set patch_space [dict get $upper isolate]
        set strip_width [expr {max($cap_width, $contact_min + 2 * $contact_in, \
            [dict get $upper contact_min] + 2 * [dict get $upper contact_in])}]
        set via_out     [expr {max($via_cap, $via_cuts - $contact_in, [dict get $upper via_cap])}]
    } else {
        set overhang    [expr {$top_over - $contact_in}]
        set patch_space $top_wide
        set strip_width [expr {max($cap_width, $contact_min + 2 * $contact_in, $top_width - 2 * $overhang)}]
        set via_out     [expr {max($via_cap, $via_cuts - $contact_in)}]
    }
    set gap [expr {max($cap_space, $patch_space + 2 * $overhang)}]
    if {$stack} {
        set gap [expr {max($gap, [dict get $upper clear] + $overhang)}]
    }

    # A stub ends top_over past the farthest track, facing the next row's
    # patch across the rest of the clearance.
    set stub [expr {max($top_width, $via_size + 2 * $top_over)}]
    set clear [expr {max($cap_clear, $top_over + $overhang + $patch_space)}]
    if {$stack} {
        set clear [expr {max($clear, [dict get $upper clear] + $top_over)}]
    }
    set track   $via_size
    set channel [expr {2 * $clear + $groups * $track + ($groups - 1) * $plate_space}]

    # Two stubs a column, half a pitch apart where they fit on the patch.
    set reach  [expr {$width / 2 + $overhang - $stub / 2}]
    set least  [centra::up [expr {($patch_space + $stub + 1) / 2}]]
    set paired [expr {$least <= $reach}]
    if {$paired} {
        set pitch  [expr {max($width + $gap, 2 * $least + $stub + $patch_space)}]
        set offset [expr {min($reach, max($least, [centra::down [expr {$pitch / 4}]]))}]
        set pitch  [expr {max($pitch, 2 * $offset + $stub + $patch_space)}]
    } else {
        set pitch  [expr {max($width + $gap, $stub + $patch_space)}]
        set offset 0
    }
    set pitch [centra::up $pitch]

    return [dict create rules $rules width $width length $length gap $gap \
        overhang $overhang patch_space $patch_space strip $strip_width via_out $via_out \
        stub $stub clear $clear track $track channel $channel paired $paired \
        pitch $pitch offset $offset \
        tab [expr {$via_out + $via_size + $top_over}]]
}

# Places of every plate, channel and track.  Returns the spacing dict
# with: units {x y group}, plates (the dummies, {x y w l side}), rows (y
# of each row), columns (x of each column), channels {y up down}, tracks
# (y of each slot's lower edge, per channel), box (the caps' extent),
# right and top (the units' extent) and structure.
proc centra::caparr_geometry {opts} {
    set layout [dict get $opts layout]
    set rows   [dict get $layout rows]
    set cols   [dict get $layout cols]
    set slots  [dict get $layout slots]
    set space  [centra::caparr_spacing $opts [llength $slots]]
    dict with space {}
    set structure [dict get $layout structure]
    set dummies   [dict get $opts -dummies]
    set plate_space [dict get $rules plate_space]

    # rows, channels above the lower row of each pair (or of every row)
    set ys {}
    set channels {}
    set y 0
    for {set row 0} {$row < $rows} {incr row} {
        lappend ys $y
        set top [expr {$y + $length}]
        if {$structure eq "single"} {
            lappend channels [list $top $row ""]
            set y [expr {$top + $channel}]
        } elseif {$row % 2 == 0} {
            lappend channels [list $top $row [expr {$row + 1}]]
            set y [expr {$top + $channel}]
        } else {
            set y [expr {$top + $gap}]
        }
    }
    set xs {}
    for {set col 0} {$col < $cols} {incr col} {
        lappend xs [expr {$col * $pitch}]
    }
    set right [expr {[lindex $xs end] + $width}]
    set top   [expr {[lindex $ys end] + $length}]
    set above [expr {$structure eq "single" ? $channel : $gap}]

    # units
    set units {}
    set index 0
    foreach group [dict get $layout sites] {
        set row [expr {$index / $cols}]
        set col [expr {$index % $cols}]
        lappend units [list [lindex $xs $col] [lindex $ys $row] $group]
        incr index
    }

    # Dummy units ring the array at the column pitch and the plain gap
    # below, above the top row's channel when it has one.  A strip runs
    # beside the array at the same distances, cut where a channel passes.
    set plates {}
    set xgap [expr {$pitch - $width}]
    ::switch -- $dummies {
        units {
            set low  [expr {-$gap - $length}]
            set high [expr {$top + $above}]
            for {set col -1} {$col <= $cols} {incr col} {
                set x [expr {$col * $pitch}]
                lappend plates [list $x $low $width $length bottom]
                lappend plates [list $x $high $width $length top]
            }
            foreach y $ys {
                lappend plates [list [expr {-$pitch}] $y $width $length left]
                lappend plates [list [expr {$cols * $pitch}] $y $width $length right]
            }
        }
        strip {
            lappend plates [list 0 [expr {-$gap - $strip}] $right $strip bottom]
            lappend plates [list 0 [expr {$top + $above}] $right $strip top]
            set pieces {}
            set from 0
            foreach entry $channels {
                lassign $entry low
                if {$low >= $top} break
                lappend pieces [list $from $low]
                set from [expr {$low + $channel}]
            }
            if {$from < $top} {
                lappend pieces [list $from $top]
            }
            foreach piece $pieces {
                lassign $piece y1 y2
                lappend plates [list [expr {-$xgap - $strip}] $y1 $strip [expr {$y2 - $y1}] left]
                lappend plates [list [expr {$right + $xgap}] $y1 $strip [expr {$y2 - $y1}] right]
            }
        }
    }

    # extent of the caps
    set box [list 0 0 $right $top]
    foreach dummy $plates {
        lassign $dummy x y w l
        set box [centra::caparr_grow $box [list $x $y [expr {$x + $w}] [expr {$y + $l}]]]
    }

    # tracks, in slot order from the bottom of each channel
    set tracks {}
    foreach entry $channels {
        lassign $entry low
        set list {}
        for {set slot 0} {$slot < [llength $slots]} {incr slot} {
            lappend list [expr {$low + $clear + $slot * ($track + $plate_space)}]
        }
        lappend tracks $list
    }

    return [dict merge $space [dict create rows $ys columns $xs channels $channels \
        tracks $tracks units $units plates $plates box $box structure $structure \
        right $right top $top]]
}

proc centra::caparr_grow {box rect} {
    lassign $box x1 y1 x2 y2
    lassign $rect a1 b1 a2 b2
    return [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
}

# Centroid of each group in nm from the drawn caps, as {name {x y}},
# each cap weighted alike.
proc centra::caparr_centroids {opts} {
    set geometry [centra::caparr_geometry $opts]
    set width  [dict get $geometry width]
    set length [dict get $geometry length]
    set sums [dict create]
    foreach unit [dict get $geometry units] {
        lassign $unit x y group
        if {![dict exists $sums $group]} {
            dict set sums $group {0 0 0}
        }
        lassign [dict get $sums $group] count sx sy
        dict set sums $group [list [incr count] [expr {$sx + 2 * $x + $width}] [expr {$sy + 2 * $y + $length}]]
    }
    set centroids [dict create]
    foreach name [lmap group [dict get $opts -groups] {lindex $group 0}] {
        lassign [dict get $sums $name] count sx sy
        dict set centroids $name [list [expr {$sx / (2.0 * $count)}] [expr {$sy / (2.0 * $count)}]]
    }
    return $centroids
}

# ====================================================================
# Drawing
# ====================================================================

proc centra::caparr_shapes {opts} {
    centra::begin
    set geometry [centra::caparr_geometry $opts]
    dict with geometry {}
    dict with rules {}
    set slots [dict get $opts layout slots]
    set half  [expr {$stub / 2}]

    # plates
    foreach unit $units {
        lassign $unit x y
        centra::caparr_plate $geometry $x $y $width $length
    }
    foreach dummy $plates {
        lassign $dummy x y w l side
        centra::caparr_plate $geometry $x $y $w $l
        centra::caparr_tab $geometry $x $y $w $l $side
    }

    # Stubs: the lower row of a channel routes up, left of the column's
    # centre, the upper row down, right of it.
    set cols [llength $columns]
    set stubs {}
    foreach entry $channels list $tracks {
        lassign $entry low up down
        set first [lindex $list 0]
        set last  [expr {[lindex $list end] + $track}]
        foreach row [list $up $down] sign {-1 1} {
            if {$row eq ""} continue
            for {set col 0} {$col < $cols} {incr col} {
                lassign [lindex $units [expr {$row * $cols + $col}]] x y group
                set cx [expr {$x + $width / 2 + $sign * $offset}]
                if {$sign < 0} {
                    set y1 [expr {$y + $length + $overhang - $stub}]
                    set y2 [expr {$last + $top_over}]
                } else {
                    set y1 [expr {$first - $top_over}]
                    set y2 [expr {$y - $overhang + $stub}]
                }
                centra::rect $top [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
                set ty [lindex $list [lsearch -exact $slots $group]]
                centra::rect $via [expr {$cx - $track / 2}] $ty [expr {$cx + $track / 2}] [expr {$ty + $track}]
                lappend stubs $cx
            }
        }
    }

    # Spines left of everything the plates reach, VSS at both ends.
    lassign $box bx1 by1 bx2 by2
    set reach [expr {[llength $plates] ? $tab : max(0, $overhang)}]
    set edge  [expr {$bx1 - max($reach + $top_wide, $stack ? [dict get $upper clear] : 0)}]
    set spine_pitch [expr {$stub + $top_space}]
    set nets [concat VSS $slots VSS]
    set spines {}
    set x [expr {$edge - [llength $nets] * $spine_pitch + $top_space}]
    foreach net $nets {
        lappend spines [list [expr {$x + $half}] $net]
        incr x $spine_pitch
    }
    set sy1 $by1
    set sy2 $by2
    foreach list $tracks {
        set sy1 [expr {min($sy1, [lindex $list 0] - $top_over)}]
        set sy2 [expr {max($sy2, [lindex $list end] + $track + $top_over)}]
    }
    foreach spine $spines {
        lassign $spine cx net
        centra::rect $top [expr {$cx - $half}] $sy1 [expr {$cx + $half}] $sy2
    }

    # tracks from the first group spine to past the last stub
    set tx1 [expr {[lindex $spines 1 0] - $track / 2 - $via_plate}]
    set tx2 [expr {[tcl::mathfunc::max {*}$stubs] + $track / 2 + $via_plate}]
    foreach list $tracks {
        foreach ty $list net $slots {
            centra::rect $plate $tx1 $ty $tx2 [expr {$ty + $track}]
            set cx [lindex $spines [expr {[lsearch -exact $slots $net] + 1}] 0]
            centra::rect $via [expr {$cx - $track / 2}] $ty [expr {$cx + $track / 2}] [expr {$ty + $track}]
        }
    }

    # Stacked units: metal5 over every plate, reached from metal3 by a
    # riser right of the array.
    set sheet_right [expr {$bx2 + $cap_enclose}]
    if {[llength $plates]} {
        set sheet_right [expr {max($sheet_right, $bx2 + $tab + $via_plate)}]
    }
    if {$stack} {
        set riser [expr {$bx2 + max($reach + $top_wide, [dict get $upper clear])}]
        set big   [dict get $upper via_size]
        set ym    [centra::down [expr {($by1 + $by2) / 2}]]
        set vx    [centra::down [expr {$riser + ($big - $via_size) / 2}]]
        set vy    [expr {$ym - $top_space - $via_size}]
        centra::rect $top $riser [expr {$vy - $top_over}] [expr {$riser + $big}] [expr {$ym + $big}]
        centra::rect via4 $riser $ym [expr {$riser + $big}] [expr {$ym + $big}]
        centra::rect via3 $vx $vy [expr {$vx + $via_size}] [expr {$vy + $via_size}]
        set over [dict get $upper top_over]
        centra::rect metal5 [expr {$bx1 - $over}] [expr {$by1 - $over}] \
            [expr {$riser + $big + $over}] [expr {$by2 + $over}]
        set sheet_right [expr {max($sheet_right, $vx + $via_size + $via_plate)}]
    }

    # Plate sheet, with a slot for each channel's tracks, open to the left.
    set x1 [expr {[lindex $spines 0 0] - $half}]
    set y1 [expr {$by1 - $cap_enclose}]
    set y2 [expr {$by2 + $cap_enclose}]
    if {[llength $plates]} {
        set y1 [expr {min($y1, $by1 - $tab - $via_plate)}]
        set y2 [expr {max($y2, $by2 + $tab + $via_plate)}]
    }
    set slot_right [expr {$tx2 + $plate_space}]
    set sheet_right [expr {max($sheet_right, $slot_right + $plate_width)}]
    set cuts {}
    foreach list $tracks {
        lappend cuts [list [expr {[lindex $list 0] - $plate_space}] [expr {[lindex $list end] + $track + $plate_space}]]
    }
    set y2 [expr {max($y2, [lindex $cuts end 1] + $plate_width)}]
    set bands {}
    set from $y1
    foreach cut $cuts {
        lassign $cut c1 c2
        lappend bands [list $from $c1]
        centra::rect $plate $slot_right $c1 $sheet_right $c2
        set from $c2
    }
    lappend bands [list $from $y2]
    foreach band $bands {
        lassign $band b1 b2
        centra::rect $plate $x1 $b1 $sheet_right $b2
    }

    # VSS spines reach every band under them.
    foreach spine [list [lindex $spines 0] [lindex $spines end]] {
        lassign $spine cx
        foreach band $bands {
            lassign $band b1 b2
            set b1 [expr {max($b1, $sy1)}]
            set b2 [expr {min($b2, $sy2)}]
            if {$b2 - $b1 < $track + 2 * $via_plate} continue
            set vy [centra::down [expr {($b1 + $b2 - $track) / 2}]]
            centra::rect $via [expr {$cx - $track / 2}] $vy [expr {$cx + $track / 2}] [expr {$vy + $track}]
        }
    }

    # ports at the middle of each spine, VSS on the sheet
    set ym [centra::down [expr {($sy1 + $sy2) / 2}]]
    foreach spine [lrange $spines 1 end-1] {
        lassign $spine cx net
        centra::port $net $top [expr {$cx - $half}] [expr {$ym - $half}] [expr {$cx + $half}] [expr {$ym + $half}]
    }
    lassign [lindex $bands 0] b1 b2
    centra::port VSS $plate $x1 $b1 [expr {$x1 + $plate_width}] [expr {$b1 + $plate_width}]
    return $geometry
}

# One plate with its contact and patch, and with -stack 1 the cap2m above.
proc centra::caparr_plate {geometry x y w l} {
    dict with geometry {}
    dict with rules {}
    set x2 [expr {$x + $w}]
    set y2 [expr {$y + $l}]
    centra::rect $cap $x $y $x2 $y2
    centra::rect $contact [expr {$x + $contact_in}] [expr {$y + $contact_in}] \
        [expr {$x2 - $contact_in}] [expr {$y2 - $contact_in}]
    centra::rect $top [expr {$x - $overhang}] [expr {$y - $overhang}] \
        [expr {$x2 + $overhang}] [expr {$y2 + $overhang}]
    if {$stack} {
        set inside [dict get $upper contact_in]
        centra::rect mimcap2 $x $y $x2 $y2
        centra::rect mimcap2contact [expr {$x + $inside}] [expr {$y + $inside}] \
            [expr {$x2 - $inside}] [expr {$y2 - $inside}]
    }
}

# A dummy's top plate is tied to the sheet through one via just outside
# the cap, on the side away from the array.  Magic sets the cuts of a
# contact at least its enclosure inside the drawn area, so the via keeps
# via_out from the cap: the cap's via spacing and the cut spacing to the
# plate's own contact.
proc centra::caparr_tab {geometry x y w l side} {
    dict with geometry {}
    dict with rules {}
    set half [expr {$via_size / 2}]
    set wide [expr {$stub / 2}]
    set cx [centra::down [expr {$x + $w / 2}]]
    set cy [centra::down [expr {$y + $l / 2}]]

    # The tab overlaps the patch by at most its width and never reaches
    # past the patch's far side, where it would narrow the gap.
    set x1 [expr {$x - $overhang}]
    set y1 [expr {$y - $overhang}]
    set x2 [expr {$x + $w + $overhang}]
    set y2 [expr {$y + $l + $overhang}]
    ::switch -- $side {
        bottom {
            set v2 [expr {$y - $via_out}]
            set v1 [expr {$v2 - $via_size}]
            centra::rect $via [expr {$cx - $half}] $v1 [expr {$cx + $half}] $v2
            centra::rect $top [expr {$cx - $wide}] [expr {$v1 - $top_over}] [expr {$cx + $wide}] [expr {min($y2, $y1 + $stub)}]
        }
        top {
            set v1 [expr {$y + $l + $via_out}]
            set v2 [expr {$v1 + $via_size}]
            centra::rect $via [expr {$cx - $half}] $v1 [expr {$cx + $half}] $v2
            centra::rect $top [expr {$cx - $wide}] [expr {max($y1, $y2 - $stub)}] [expr {$cx + $wide}] [expr {$v2 + $top_over}]
        }
        left {
            set v2 [expr {$x - $via_out}]
            set v1 [expr {$v2 - $via_size}]
            centra::rect $via $v1 [expr {$cy - $half}] $v2 [expr {$cy + $half}]
            centra::rect $top [expr {$v1 - $top_over}] [expr {$cy - $wide}] [expr {min($x2, $x1 + $stub)}] [expr {$cy + $wide}]
        }
        right {
            set v1 [expr {$x + $w + $via_out}]
            set v2 [expr {$v1 + $via_size}]
            centra::rect $via $v1 [expr {$cy - $half}] $v2 [expr {$cy + $half}]
            centra::rect $top [expr {max($x1, $x2 - $stub)}] [expr {$cy - $wide}] [expr {$v2 + $top_over}] [expr {$cy + $wide}]
        }
        default { error "centra: a dummy's tab points bottom, top, left or right, got '$side'" }
    }
}
