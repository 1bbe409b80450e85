# ====================================================================
# caparr.test
# Capacitor array options, assignment, netlist, routes and bound
# ====================================================================

source [file join $root signoff sweep.tcl]

proc caparr_opts {options {name c}} {
    return [centra::caparr_check $name [centra::caparr_options $options]]
}

proc caparr_layout {options} {
    return [dict get [caparr_opts $options] layout]
}

# Rows of a layout from the top, as the array is seen.
proc caparr_picture {layout} {
    set cols [dict get $layout cols]
    set sites [dict get $layout sites]
    set rows {}
    for {set row [expr {[dict get $layout rows] - 1}]} {$row >= 0} {incr row -1} {
        lappend rows [lrange $sites [expr {$row * $cols}] [expr {$row * $cols + $cols - 1}]]
    }
    return $rows
}

# Sum of the doubled places of each group's sites, which is zero at the
# array's centre.
proc caparr_sums {layout} {
    set rows [dict get $layout rows]
    set cols [dict get $layout cols]
    set sums [dict create]
    set site 0
    foreach name [dict get $layout sites] {
        lassign [centra::caparr_place $rows $cols $site] x y
        lassign [expr {[dict exists $sums $name] ? [dict get $sums $name] : {0 0}}] sx sy
        dict set sums $name [list [expr {$sx + $x}] [expr {$sy + $y}]]
        incr site
    }
    return $sums
}

set tvc {-dev cap_mim_m3_1 -units 16 -unit_w 13.53 -unit_l 13.53 -groups {C1A 4 C2A 4 C1B 4 C2B 4} -pattern centroid -stack 0 -dummies strip}

# --- Options --------------------------------------------------------------
foreach {name option good bad pattern} {
    caparr-dev       -dev      cap_mim_m3_2 nokit_cap  {-dev must be one of cap_mim_m3_1, cap_mim_m3_2}
    caparr-units-low -units    4            1          {-units must be from 2 to 64}
    caparr-units-hi  -units    64           66         {-units must be from 2 to 64}
    caparr-w-low     -unit_w   2            1.99       {-unit_w must be from 2 to 30}
    caparr-w-high    -unit_w   30           30.01      {-unit_w must be from 2 to 30}
    caparr-l-low     -unit_l   2            1.99       {-unit_l must be from 2 to 30}
    caparr-l-high    -unit_l   30           30.01      {-unit_l must be from 2 to 30}
    caparr-l-grid    -unit_l   2.01         2.005      {-unit_l must lie on the 0.01 um grid}
    caparr-pattern   -pattern  row          ABBA       {-pattern must be one of centroid, row}
    caparr-stack     -stack    1            2          {-stack must be from 0 to 1}
    caparr-dummies   -dummies  units        ring       {-dummies must be one of none, strip, units}
} {
    test $name-accepted "caparr accepts $option $good" -body {
        legal caparr [dict replace {-units 8} $option $good]
    } -result 1
    test $name-refused "caparr refuses $option $bad and names the option" -body {
        refused {caparr_opts [dict replace {-units 8} $option $bad]}
    } -match glob -result "*$pattern*"
}

test caparr-unknown "an unknown option is refused with the known ones, -groups among them" -body {
    refused {caparr_opts {-units 8 -rows 2}}
} -result {centra::caparr: unknown option -rows (known: -dev, -dummies, -groups, -pattern, -stack, -unit_l, -unit_w, -units)}

test caparr-odd-pairs "options come in pairs" -body {
    refused {caparr_opts {-units}}
} -match glob -result "*options come in pairs*"

test caparr-no-name "a call without a cell name is refused before anything else" -body {
    refused {centra::caparr -dev cap_mim_m3_1 -units 8}
} -match glob -result "*the cell name is missing*"

test caparr-stack-m3-2 "-stack 1 with -dev cap_mim_m3_2 is refused" -body {
    refused {caparr_opts {-dev cap_mim_m3_2 -stack 1}}
} -match glob -result "*-stack 1 places a cap_mim_m3_2 unit above each cap_mim_m3_1 unit, so it needs -dev cap_mim_m3_1*"

test caparr-units-two "two units are drawn in row order, but two groups of one can't share a centroid" -body {
    list [legal caparr {-units 2 -pattern row}] [refused {caparr_opts {-units 2}}]
} -match glob -result "1 {*1 x 2: group A has an odd count and the grid has no centre site*}"

test caparr-stack-m3-1 "-stack 1 with cap_mim_m3_1 is accepted" -body {
    legal caparr {-dev cap_mim_m3_1 -stack 1}
} -result 1

# --- Groups ---------------------------------------------------------------
test caparr-groups-default "without -groups the units form two equal groups A and B" -body {
    dict get [caparr_opts {-units 8}] -groups
} -result {{A 4} {B 4}}

test caparr-groups-given "-groups keeps its names, counts and order" -body {
    dict get [caparr_opts $tvc] -groups
} -result {{C1A 4} {C2A 4} {C1B 4} {C2B 4}}

foreach {name groups pattern} {
    caparr-groups-sum      {A 4 B 3}        "*-groups counts add up to 7, but -units is 8*"
    caparr-groups-one      {A 8}            "*-groups must name at least two groups*"
    caparr-groups-twice    {A 4 A 4}        "*-groups names A twice*"
    caparr-groups-vss      {VSS 4 B 4}      "*can't name a group VSS*"
    caparr-groups-name     {4A 4 B 4}       "*bad group name '4A'*"
    caparr-groups-zero     {A 0 B 8}        "*a count of at least 1 unit*"
    caparr-groups-count    {A four B 4}     "*a count of at least 1 unit, got 'four'*"
    caparr-groups-garbled  {A 4 B}          "*-groups must be names with unit counts*"
} {
    test $name "-groups {$groups} is refused" -body {
        refused {caparr_opts [list -units 8 -groups $groups]}
    } -match glob -result $pattern
}

test caparr-groups-odd-default "an odd -units can't split into two equal groups" -body {
    refused {caparr_opts {-units 7}}
} -match glob -result "*-units 7 can't be split into the two equal groups A and B*"

# A group of odd count needs the centre site, which no grid of 8 units
# has, and the refusal names the group.
test caparr-centroid-odd "a group that no common centroid can hold is refused and named" -body {
    refused {caparr_opts {-units 8 -groups {A 3 B 5}}}
} -match glob -result "*-pattern centroid can't place these -groups*2 x 4: group A has an odd count and the grid has no centre site*"

test caparr-centroid-odd-row "the same counts are drawn in row order" -body {
    caparr_picture [caparr_layout {-units 8 -groups {A 3 B 5} -pattern row}]
} -result {{B B B B} {A A A B}}

test caparr-centroid-two-odd "two groups of odd count can't share the one centre site" -body {
    refused {caparr_opts {-units 9 -groups {A 3 B 3 C 3}}}
} -match glob -result "*3 x 3: groups A and B and C have odd counts and only one can take the centre site*"

# Four groups of nine on 36 sites: nine odd places can't add up to zero,
# and no grid has a centre.
test caparr-centroid-quarter "four groups of odd count are refused on every grid" -body {
    refused {caparr_opts {-units 36 -groups {A 9 B 9 C 9 D 9}}}
} -match glob -result "*6 x 6: group A has an odd count and the grid has no centre site, and no quarter-turn assignment balances it*"

test caparr-centroid-edge-share "a share of edge sites that is not whole fails the grid" -body {
    dict get [centra::caparr_pairs 3 3 {A B} {5 4}] reason
} -result {group A can't take its share of the 8 edge sites (8 x 5 / 9 is not whole)}

test caparr-centroid-next-grid "a grid that fails gives way to the next" -body {
    set layout [caparr_layout {-units 9 -groups {A 5 B 4}}]
    list [dict get $layout rows] [dict get $layout cols] [caparr_picture $layout]
} -result {1 9 {{A B A B A B A B A}}}

# --- Assignment -------------------------------------------------------------
test caparr-xc "the user's call is a 2 x 4 checkerboard" -body {
    set layout [caparr_layout {-dev cap_mim_m3_1 -units 8 -pattern centroid}]
    list [dict get $layout mode] [dict get $layout structure] [caparr_picture $layout]
} -result {pairs paired {{B A B A} {A B A B}}}

# The quarter-turn orbits of the 4 x 4 grid give each capacitor one
# corner, two edge and one inner unit, and C1B is C1A turned by half.
test caparr-tvc "the converter's array takes quarter turns" -body {
    set layout [caparr_layout $tvc]
    list [dict get $layout mode] [dict get $layout slots] [caparr_picture $layout]
} -result {quarter {C1A C2A C2B C1B} {{C2B C1A C2A C1B} {C1B C2A C1A C2B} {C2A C1B C2B C1A} {C1A C2B C1B C2A}}}

test caparr-tvc-twins "each twin is the other turned by half" -body {
    set layout [caparr_layout $tvc]
    set sites [dict get $layout sites]
    set bad {}
    for {set site 0} {$site < 16} {incr site} {
        set twin [dict get {C1A C1B C1B C1A C2A C2B C2B C2A} [lindex $sites $site]]
        if {[lindex $sites [expr {15 - $site}]] ne $twin} { lappend bad $site }
    }
    set bad
} -result {}

test caparr-tvc-shares "every capacitor of the converter's array has 1 corner, 2 edge and 1 inner unit" -body {
    centra::caparr_shares [caparr_layout $tvc]
} -result {C1A {1 2 1} C2A {1 2 1} C2B {1 2 1} C1B {1 2 1}}

test caparr-row "-pattern row fills the sites in order" -body {
    caparr_picture [caparr_layout {-units 8 -pattern row}]
} -result {{B B B B} {A A A A}}

test caparr-row-12 "twelve units take the most nearly square grid whose edge shares work" -body {
    set layout [caparr_layout {-units 12}]
    list [dict get $layout rows] [dict get $layout cols] [caparr_picture $layout]
} -result {2 6 {{B A B A B A} {A B A B A B}}}

test caparr-centre "a group of odd count takes the centre of an odd grid" -body {
    set layout [caparr_layout {-units 9 -groups {A 3 B 6}}]
    list [dict get $layout rows] [dict get $layout cols] [caparr_picture $layout]
} -result {1 9 {{B A B B A B B A B}}}

# On 4 x 4 A's share of the 12 edge sites would be 3, an odd count, so
# the 2 x 8 grid is drawn.
test caparr-unequal "unequal groups share the edge in proportion" -body {
    set layout [caparr_layout {-units 16 -groups {A 4 B 12}}]
    list [caparr_picture $layout] [centra::caparr_shares $layout]
} -result {{{A B B B B B A B} {B A B B B B B A}} {A {2 2 0} B {2 10 0}}}

# Every legal option pair the sweep holds, and a few more groupings: the
# centroid of every group lies on the centre, in places and in drawn nm,
# and groups of equal count hold equal corner, edge and inner units.
set arrays {
    {-units 8}
    {-units 16}
    {-units 12}
    {-units 64 -groups {A 16 B 16 C 16 D 16}}
    {-units 16 -groups {A 4 B 4 C 4 D 4} -dev cap_mim_m3_2 -unit_w 2 -unit_l 2}
    {-units 18 -groups {A 6 B 12}}
    {-units 9 -groups {A 3 B 6}}
}
foreach {kind name options} $centra::sweep {
    if {$kind eq "caparr" && [dict get [centra::caparr_options $options] -pattern] eq "centroid"} {
        lappend arrays $options
    }
}
set index 0
foreach options $arrays {
    incr index
    test caparr-centroid-$index "every group of {$options} is centred and shares the edge alike" -body {
        set opts [caparr_opts $options]
        set layout [dict get $opts layout]
        set bad {}
        dict for {name sum} [caparr_sums $layout] {
            if {$sum ne {0 0}} { lappend bad "$name sums to $sum" }
        }
        set centroids [centra::caparr_centroids $opts]
        set first [lindex [dict values $centroids] 0]
        dict for {name centroid} $centroids {
            if {$centroid ne $first} { lappend bad "$name at $centroid nm, the first at $first" }
        }
        set shares [centra::caparr_shares $layout]
        foreach group [dict get $opts -groups] {
            lassign $group name count
            lappend seen($count) [dict get $shares $name]
        }
        foreach count [array names seen] {
            if {[llength [lsort -unique $seen($count)]] > 1} { lappend bad "groups of $count differ: $seen($count)" }
        }
        array unset seen
        set bad
    } -result {}
}

# Rows of a row-order array are offset by their drawn pitch: 2 um units
# of cap_mim_m3_1 with -stack 1 leave a channel of 2 x 1.345 + 2 x 0.32 +
# 0.4 = 3.73 um between rows, so B sits 5.73 um above A.  The columns
# keep 1.2 + 2 x 0.14 = 1.48 um between plates, a pitch of 3.48 um.
test caparr-row-offset "the offset of a row-order group is the drawn row pitch" -body {
    centra::caparr_centroids [caparr_opts {-units 8 -unit_w 2 -unit_l 2 -pattern row -stack 1}]
} -result {A {6220.0 1000.0} B {6220.0 6730.0}}

# --- Netlist ----------------------------------------------------------------
test caparr-netlist "the user's call lists each unit top plate first" -body {
    centra::caparr_netlist xc [caparr_opts {-dev cap_mim_m3_1 -units 8 -pattern centroid} xc]
} -result {* xc, written by centra
.subckt xc A B VSS
X1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X3 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X4 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X5 B VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X6 B VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X7 B VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X8 B VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends xc
}

test caparr-netlist-ports "the converter's array has its groups in order, then VSS" -body {
    lindex [split [centra::caparr_netlist caparr_tvc [caparr_opts $tvc]] \n] 1
} -result {.subckt caparr_tvc C1A C2A C1B C2B VSS}

test caparr-netlist-stack "a stacked unit adds a cap_mim_m3_2 with VSS on top" -body {
    lrange [split [centra::caparr_netlist s [caparr_opts {-units 2 -unit_w 5.5 -unit_l 3 -stack 1 -pattern row}]] \n] 1 5
} -result {{.subckt s A B VSS} {X1 A VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=3} {X2 B VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=3} {X3 VSS A sky130_fd_pr__cap_mim_m3_2 w=5.5 l=3} {X4 VSS B sky130_fd_pr__cap_mim_m3_2 w=5.5 l=3}}

test caparr-netlist-m3-2 "cap_mim_m3_2 units are named by the kit" -body {
    lindex [split [centra::caparr_netlist s [caparr_opts {-units 2 -dev cap_mim_m3_2 -pattern row}]] \n] 2
} -result {X1 A VSS sky130_fd_pr__cap_mim_m3_2 w=10 l=10}

# --- Routes -----------------------------------------------------------------
# Every stub reaches across its whole channel, every track runs the same
# span and every spine the same height, whatever the group.  A stub is a
# strap of top metal as wide as a stub over every track of a channel, a
# spine one left of the plates.
foreach {name options top plate} [list \
    tvc      $tvc                                                       metal4 metal3 \
    stack    {-units 16 -unit_w 2 -unit_l 12 -stack 1 -dummies none}    metal4 metal3 \
    m3-2     {-units 16 -unit_w 12 -unit_l 12 -dev cap_mim_m3_2}        metal5 metal4 \
    single   {-units 9 -groups {A 3 B 6} -dummies units}               metal4 metal3] {
    test caparr-routes-$name "stubs, tracks and spines of {$options} are alike" -body {
        set opts [caparr_opts $options]
        set geometry [centra::caparr_shapes $opts]
        set stub [dict get $geometry stub]
        set stubs {}
        set spines {}
        foreach shape [lsearch -all -inline -index 0 $centra::shapes $top] {
            lassign $shape - x1 y1 x2 y2
            if {$x2 - $x1 != $stub} continue
            if {$x2 < [lindex [dict get $geometry box] 0]} {
                lappend spines [expr {$y2 - $y1}]
                continue
            }
            foreach list [dict get $geometry tracks] {
                if {$y1 < [lindex $list 0] && $y2 > [lindex $list end] + [dict get $geometry track]} {
                    lappend stubs [expr {$y2 - $y1}]
                }
            }
        }
        set tracks {}
        foreach shape [lsearch -all -inline -index 0 $centra::shapes $plate] {
            lassign $shape - x1 y1 x2 y2
            if {$y2 - $y1 == [dict get $geometry track]} { lappend tracks [expr {$x2 - $x1}] }
        }
        set groups [llength [dict get $opts -groups]]
        set units  [dict get $opts -units]
        set channels [llength [dict get $geometry channels]]
        list [llength $stubs] [llength [lsort -unique $stubs]] \
             [expr {[llength $tracks] == $channels * $groups}] [llength [lsort -unique $tracks]] \
             [llength $spines] [llength [lsort -unique $spines]]
    } -result [list [dict get [centra::caparr_options $options] -units] 1 1 1 \
        [expr {[llength [dict get [caparr_opts $options] -groups]] + 2}] 1]
}

test caparr-routes-paired "a paired channel takes the stubs of both rows, a single one of one" -body {
    list [dict get [centra::caparr_geometry [caparr_opts $tvc]] channels] \
         [dict get [centra::caparr_geometry [caparr_opts {-units 9 -groups {A 3 B 6}}]] structure]
} -result {{{13530 0 1} {46590 2 3}} single}

# Each twin's track lies as far from the channel's edge as the other's.
test caparr-routes-slots "twin tracks are mirror images in the channel" -body {
    dict get [caparr_layout $tvc] slots
} -result {C1A C2A C2B C1B}

# --- Bound, worked by hand --------------------------------------------------
# -units 8 of 10 x 10 um, cap_mim_m3_1, no dummies: capm.2a 0.84 um
# between plates and capm.3 0.14 um of metal3 round them.
#   1 x 8: (8 x 10 + 7 x 0.84 + 0.28) x (10 + 0.28) = 86.16 x 10.28 = 885.7248
#   2 x 4: (4 x 10 + 3 x 0.84 + 0.28) x (2 x 10 + 0.84 + 0.28) = 903.936
# The single row is the least.
test caparr-bound-hand "caparr bound against the hand calculation" -body {
    format %.4f [centra::bound caparr -units 8 -unit_w 10 -unit_l 10 -dummies none]
} -result 885.7248

# A strip adds 0.84 + 1.0 um on every side, which favours the 2 x 4 grid:
#   1 x 8: 89.84 x 13.96 = 1254.1664
#   2 x 4: (42.52 + 3.68 + 0.28) x (20.84 + 3.68 + 0.28) = 46.48 x 24.8 = 1152.704
test caparr-bound-strip "the strip is counted at its least width and spacing" -body {
    format %.4f [centra::bound caparr -units 8 -unit_w 10 -unit_l 10 -dummies strip]
} -result 1152.7040

# Dummy units ring the grid, which favours the 2 x 4 grid again:
#   1 x 8 as 3 x 10: (10 x 10 + 9 x 0.84 + 0.28) x (3 x 10 + 2 x 0.84 + 0.28) = 3446.5664
#   2 x 4 as 4 x 6:  (6 x 10 + 5 x 0.84 + 0.28) x (4 x 10 + 3 x 0.84 + 0.28) = 64.48 x 42.8 = 2759.744
test caparr-bound-units "dummy units are counted as a ring of plates" -body {
    format %.4f [centra::bound caparr -units 8 -unit_w 10 -unit_l 10 -dummies units]
} -result 2759.7440

# With -stack 1 the metal4 plates of different groups keep cap2m.2b, and
# each encloses its cap2m by cap2m.3: 1.2 + 2 x 0.14 = 1.48 um apart.
test caparr-bound-stack "stacked plates keep the metal4 spacing" -body {
    format %.4f [centra::bound caparr -units 2 -unit_w 10 -unit_l 10 -dummies none -stack 1]
} -result [format %.4f [expr {(20 + 1.48 + 0.28) * 10.28}]]

test caparr-bound-groups "the bound takes -groups like the primitive" -body {
    expr {[centra::bound caparr {*}$tvc] > 16 * 13.53 * 13.53}
} -result 1

cleanupTests
