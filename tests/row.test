# ====================================================================
# row.test
# Finger row engine plans, steps and refusals
# ====================================================================

# Rule values used below, in nm: licon.1 170, licon.5a 40, licon.11 55,
# poly.4 75, poly.7 250, li.5 80, li.3 170.  A column's centre lies
# 125 from its diffusion's end and 140 from a gate; two gate contacts
# side by side need 500 between the gates' left edges.

proc row_rules {} {
    dict create \
        end   [expr {[centra::r licon.5a] + [centra::r licon.1] / 2}] \
        side  [expr {[centra::r licon.1] / 2 + [centra::r licon.11]}] \
        clear [centra::r poly.4] \
        reach [centra::r poly.7]
}

# Steps of a plan with widths that break a rule, as a list of
# {step rule}; {} when every step keeps its spacings.
proc row_step_faults {plan} {
    set rules [row_rules]
    set faults {}
    set columns [dict get $plan columns]
    set gates   [dict get $plan gates]
    set pieces  [dict get $plan pieces]
    for {set k 1} {$k < [llength $pieces]} {incr k} {
        lassign [lindex $pieces [expr {$k - 1}]] - step before island
        lassign [lindex $pieces $k] - - after other
        if {$island != $other} continue
        set wider [expr {$before > $after ? "left" : "right"}]
        set narrow [expr {min($before, $after)}]

        # the column nearest the step and the gates on either side
        set near ""
        foreach column $columns {
            if {[lindex $column 2] != $island} continue
            if {$near eq "" || abs([lindex $column 0] - $step) < abs($near - $step)} {
                set near [lindex $column 0]
            }
        }
        set left ""
        set right ""
        foreach gate $gates {
            lassign $gate x1 x2
            if {$x2 <= $step} { set left $gate }
            if {$x1 >= $step && $right eq ""} { set right $gate }
        }
        if {abs($near - $step) < [dict get $rules end]} { lappend faults [list $step licon.5a] }
        if {$wider eq "left"} {
            set wide_edge   [lindex $left 1]
            set narrow_edge [lindex $right 0]
        } else {
            set wide_edge   [lindex $right 0]
            set narrow_edge [lindex $left 1]
        }
        if {abs($step - $wide_edge) < [dict get $rules reach]} { lappend faults [list $step poly.7] }
        if {abs($narrow_edge - $step) < [dict get $rules clear]} { lappend faults [list $step poly.4] }
        if {($wider eq "left" && $near > $step) || ($wider eq "right" && $near < $step)} {
            lappend faults [list $step column]
        }
    }
    return $faults
}

# --- Rows of one width ----------------------------------------------------
test row-plain "a row without widths by hand" -body {
    centra::row_plan {{{A D S} {B D S}}} 150 0
} -result {pitch 430 columns {{125 D 0 active} {555 S 0 active} {985 D 0 active}} gates {{265 415 A 0} {695 845 B 0}} islands {{0 1110}} right 1110}

test row-plain-one-of-plans "row_plan is the one-row case of row_plans" -body {
    set islands {{{A DA S} {B DB S} {B DB S} {A DA S}} {{B DB S} {A DA S}}}
    expr {[centra::row_plan $islands 500 2 -300] eq [lindex [centra::row_plans [list $islands] 500 2 -300] 0]}
} -result 1

test row-plain-apart "apart moves no gate that is already far enough" -body {
    expr {[centra::row_plan {{{A D S} {B D S}}} 150 1 0 400] eq [centra::row_plan {{{A D S} {B D S}}} 150 1]}
} -result 1

# --- Steps ------------------------------------------------------------
# Step down: the Z column stays in the full diffusion; the step is at
# max(555 + 125, 415 + 250) = 680 and the dummy at 680 + 75 = 755.
test row-step-down "a narrower finger on the right" -body {
    centra::row_plan {{{N A Z 1000} {ND Z Z 500}}} 150 0
} -result {pitch 430 columns {{125 A 0 active 1000} {555 Z 0 active 1000} {1045 Z 0 active 500}} gates {{265 415 N 0 1000} {755 905 ND 0 500}} islands {{0 1170}} right 1170 pieces {{0 680 1000 0} {680 1170 500 0}}}

test row-step-apart "apart sets two gates 500 apart for contacts side by side" -body {
    dict get [centra::row_plan {{{N A Z 1000} {ND Z Z 500}}} 150 0 0 500] gates
} -result {{265 415 N 0 1000} {765 915 ND 0 500}}

# Step up: the step is 75 past the narrow gate at 490, the column moves
# to 490 + 125 = 615 and the wide gate to 615 + 140 = 755.
test row-step-up "a narrower finger on the left" -body {
    centra::row_plan {{{PD Z Z 500} {P Z A 1000}}} 150 0
} -result {pitch 430 columns {{125 Z 0 active 500} {615 Z 0 active 1000} {1045 A 0 active 1000}} gates {{265 415 PD 0 500} {755 905 P 0 1000}} islands {{0 1170}} right 1170 pieces {{0 490 500 0} {490 1170 1000 0}}}

# Shared rows: column 1 at 615 from the upper row, then the lower row's
# step at 615 + 125 = 740 puts gate 1 at 815.
test row-shared "rows of a transmission gate share columns and gates" -body {
    lassign [centra::row_plans {{{{N A Z 1000} {ND Z Z 500}}} {{{PD Z Z 500} {P Z A 1000}}}} 150 0 0 500] lower upper
    list [lmap c [dict get $lower columns] {lindex $c 0}] [lmap g [dict get $lower gates] {lrange $g 0 1}] \
        [dict get $lower pieces] [dict get $upper pieces] \
        [expr {[lmap c [dict get $upper columns] {lindex $c 0}] eq [lmap c [dict get $lower columns] {lindex $c 0}]}] \
        [expr {[lmap g [dict get $upper gates] {lrange $g 0 1}] eq [lmap g [dict get $lower gates] {lrange $g 0 1}]}]
} -result {{125 615 1105} {{265 415} {815 965}} {{0 740 1000 0} {740 1230 500 0}} {{0 490 500 0} {490 1230 1000 0}} 1 1}

test row-shared-order "the shared rows come out the same in either order" -body {
    set down {{{N A Z 1000} {ND Z Z 500}}}
    set up   {{{PD Z Z 500} {P Z A 1000}}}
    lassign [centra::row_plans [list $down $up] 150 0] a b
    lassign [centra::row_plans [list $up $down] 150 0] c d
    list [expr {$a eq $d}] [expr {$b eq $c}]
} -result {1 1}

test row-step-rules "every step keeps licon.5a, poly.7 and poly.4 over lengths, dummies and shapes" -body {
    set faults {}
    foreach l {150 180 330 500 1000 4000} {
        foreach dummies {0 1 2} {
            foreach islands {
                {{{A D S 1000} {B D S 500}}}
                {{{A D S 500} {B D S 1000}}}
                {{{A D S 2000} {B S D 420} {A D S 2000}}}
                {{{A D S 420} {B S D 2000} {A D S 420}}}
                {{{A D S 3000} {B S D 2000} {A D S 1000}} {{B D S 640} {A D S 640}}}
            } {
                set plan [centra::row_plan $islands $l $dummies -1000]
                foreach fault [row_step_faults $plan] { lappend faults [list $l $dummies $islands $fault] }
            }
        }
    }
    set faults
} -result {}

test row-step-both-sides "a finger narrower than both neighbours has a step on each side" -body {
    dict get [centra::row_plan {{{A D S 1000} {B S D 500} {A D S 1000}}} 150 0] pieces
} -result {{0 680 1000 0} {680 980 500 0} {980 1660 1000 0}}

test row-step-dummies "tied-off dummies take the width of the finger beside them" -body {
    set plan [centra::row_plan {{{A D S 600} {B D S 1000}}} 150 1]
    list [lmap g [dict get $plan gates] {lindex $g 4}] [lmap c [dict get $plan columns] {lindex $c 4}]
} -result {{600 600 1000 1000} {600 600 1000 1000 1000}}

test row-step-moved "moving and mirroring carry the pieces" -body {
    set plan [centra::row_plan {{{N A Z 1000} {ND Z Z 500}}} 150 0]
    set moved [centra::row_moved $plan 100]
    set mirrored [centra::row_mirrored $plan]
    list [dict get $moved pieces] [dict get $mirrored pieces] \
        [expr {[centra::row_mirrored $mirrored] eq $plan}]
} -result {{{100 780 1000 0} {780 1270 500 0}} {{-1170 -680 500 0} {-680 0 1000 0}} 1}

# --- Drawing ----------------------------------------------------------
test row-diffusion-top "a top-aligned step draws the narrow stretch at the top" -body {
    centra::begin
    set plan [centra::row_plan {{{N A Z 1000} {ND Z Z 500}}} 150 0]
    set extents [centra::row_diffusion $plan 2000 1000 ndiff ndc top]
    list [lsearch -all -inline -index 0 $centra::shapes ndiff] [expr {$extents eq [centra::row_extents 2000 1000]}]
} -result {{{ndiff 0 2000 680 3000} {ndiff 680 2500 1170 3000}} 1}

test row-columns-follow "each column's contacts follow the diffusion beside it" -body {
    set plan [centra::row_plan {{{PD Z Z 500} {P Z A 1000}}} 150 0]
    set columns [centra::row_column_extents $plan 0 1000 bottom 1]
    list [expr {[lindex $columns 0] eq [centra::row_extents 0 500 1]}] \
         [expr {[lindex $columns 1] eq [centra::row_extents 0 1000 1]}] \
         [expr {[lindex $columns 2] eq [centra::row_extents 0 1000 1]}]
} -result {1 1 1}

test row-columns-plain "a plan without widths gives every column the row's extents" -body {
    set plan [centra::row_plan {{{A D S} {B D S}}} 150 1]
    lsort -unique [centra::row_column_extents $plan 0 1000]
} -result [list [centra::row_extents 0 1000]]

# Held inside, the metal1 over the mcons stands out past the diffusion
# no further than the li can, li.5 - licon.5c = 20 nm; else the mcons
# span the whole li.  At 1310 nm four mcons fill the li and their
# metal1 stands 30 nm out.
test row-extents-inside "inside holds the mcons' metal1 within the li's reach" -body {
    set out [expr {[centra::r li.5] - [centra::r licon.5c]}]
    set faults {}
    for {set w 290} {$w <= 6400} {incr w 5} {
        lassign [centra::row_extents 0 $w 1] li_low li_high
        lassign [centra::row_cover [centra::row_extents 0 $w 1]] m_low m_high
        if {$li_low < -$out || $li_high > $w + $out} { lappend faults li$w }
        if {$m_low < -$out || $m_high > $w + $out} { lappend faults metal$w }
    }
    list $faults [centra::row_extents 0 1310] [centra::row_extents 0 1310 1] \
        [centra::row_cover [centra::row_extents 0 1310]]
} -result {{} {-20 1330 30 1280 60 1250} {-20 1330 210 1100 60 1250} {-30 1340}}

test row-mcons-active "mcons go on active columns only" -body {
    centra::begin
    set plan [centra::row_plan {{{A D S 1000} {B D S 1000}}} 150 1]
    centra::row_mcons $plan [centra::row_column_extents $plan 0 1000]
    lsort -integer -unique [lmap shape [lsearch -all -inline -index 0 $centra::shapes mcon] {
        expr {([lindex $shape 1] + [lindex $shape 3]) / 2}
    }]
} -result {555 985 1415}

# Column a stands out most in metal1 (30 nm, li 20 nm) and column b,
# moved 15 nm down and held inside, most in li (35 nm) at the bottom
# edge.  The greatest of each must win in either order.
test row-reach-order "row_reach takes the greatest li and metal1 in either order" -body {
    set a [centra::row_extents 0 1310]
    set b [centra::row_extents -15 1310 1]
    list [centra::row_reach [list $a $b] 0 -1] [centra::row_reach [list $b $a] 0 -1] \
         [centra::row_reach [list $a $b] 1310 1] [centra::row_reach [list $b $a] 1310 1]
} -result {{35 30} {35 30} {20 30} {20 30}}

# --- Refusals -----------------------------------------------------------
foreach {name islands pattern} {
    row-refuse-mixed     {{{A D S 1000} {B D S}}}      {*1 of the 2 fingers*give every finger a width or none}
    row-refuse-offgrid   {{{A D S 1002} {B D S 1000}}} {*width 1002 nm, off the 5 nm grid}
    row-refuse-narrow    {{{A D S 1000} {B D S 400}}}  {*width 400 nm is narrower than a device (difftap.2, 420 nm)}
    row-refuse-garbled   {{{A D S wide} {B D S 1000}}} {*width 'wide', not a positive whole number of nm}
    row-refuse-negative  {{{A D S -500} {B D S 1000}}} {*width '-500', not a positive whole number of nm}
    row-refuse-empty     {}                            {*a row needs at least one island}
    row-refuse-no-finger {{}}                          {*island 0 of the row has no finger}
    row-refuse-no-node   {{{A D S 1000} {B X Y 500}}} {*share no node*}
} {
    test $name "row_plan refuses $islands" -body {
        refused {centra::row_plan $islands 150 0}
    } -match glob -result $pattern
}

test row-refuse-shapes "shared rows must have the same finger counts" -body {
    refused {centra::row_plans {{{{A D S}}} {{{A D S} {B D S}}}} 150 0}
} -match glob -result {*islands of the same finger counts, got {1} and {2}}

test row-refuse-no-rows "a shared plan needs a row" -body {
    refused {centra::row_plans {} 150 0}
} -match glob -result {*a plan needs at least one row}

test row-refuse-width "a stepped plan drawn at another width is refused" -body {
    set plan [centra::row_plan {{{N A Z 1000} {ND Z Z 500}}} 150 0]
    list [refused {centra::row_diffusion $plan 0 800 ndiff ndc}] \
         [refused {centra::row_column_extents $plan 0 1200}]
} -match glob -result {{*row of width 800 nm can't hold a plan whose widest finger is 1000 nm} {*width 1200 nm*widest finger is 1000 nm}}

test row-refuse-align "an align other than bottom or top is refused, with or without steps" -body {
    set stepped [centra::row_plan {{{N A Z 1000} {ND Z Z 500}}} 150 0]
    set plain   [centra::row_plan {{{N A Z}}} 150 0]
    list [refused {centra::row_diffusion $stepped 0 1000 ndiff ndc middle}] \
         [refused {centra::row_diffusion $plain 0 1000 ndiff ndc middle}]
} -match glob -result {{*bottom or top edge, got 'middle'} {*bottom or top edge, got 'middle'}}

test row-refuse-no-contact "a diffusion too narrow for a contact is refused" -body {
    refused {centra::row_extents 0 280 1}
} -match glob -result {*width 280 nm holds no contact}

cleanupTests
