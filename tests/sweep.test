# ====================================================================
# sweep.test
# Pairwise cover of the sweep list and its sign-off configuration
# ====================================================================

source [file join $root signoff sweep.tcl]

proc entries_of {primitive} {
    set found {}
    foreach {kind name options} $centra::sweep {
        if {$kind eq $primitive} { lappend found $options }
    }
    return $found
}

set values(pair) {
    -dev      {nfet_01v8 pfet_01v8}
    -w        {0.42 5}
    -l        {0.15 1}
    -nf       {2 8 32}
    -pattern  {ABAB ABBA AABB}
    -dummies  {0 1 2}
}

test sweep-pair-cover "the sweep covers every legal pair of pair values" -body {
    uncovered pair $values(pair) [entries_of pair]
} -result {}

set values(switch) {
    -dev      {nfet_01v8 pfet_01v8}
    -w        {0.42 6.4}
    -l        {0.15 1}
    -tgate    {0 1}
    -dummies  {0 1}
}

set values(quad) {
    -dev      {nfet_01v8 pfet_01v8}
    -w        {0.42 5}
    -l        {0.15 1}
    -l2       {0.15 1}
    -nf       {4 16}
    -nf2      {4 16}
    -cross    {0 1}
}

# Options left out take the quad's defaults, and the lower pair's follow
# the upper pair's, as the quad itself reads them.
test sweep-quad-cover "the sweep covers every legal pair of quad values" -body {
    uncovered quad $values(quad) [lmap entry [entries_of quad] {
        centra::quad_check probe [centra::options quad $entry $centra::quad_spec] $entry
    }]
} -result {}

test sweep-switch-cover "the sweep covers every legal pair of switch values" -body {
    uncovered switch $values(switch) [entries_of switch]
} -result {}

# -groups is left out of the cover: the converter's array gives it.
set values(caparr) {
    -dev      {cap_mim_m3_1 cap_mim_m3_2}
    -units    {8 16}
    -unit_w   {2 12}
    -unit_l   {2 12}
    -pattern  {centroid row}
    -stack    {0 1}
    -dummies  {none strip units}
}

test sweep-caparr-cover "the sweep covers every legal pair of caparr values" -body {
    uncovered caparr $values(caparr) [entries_of caparr]
} -result {}

test sweep-caparr-count "the sweep holds fewer than ten capacitor arrays" -body {
    expr {[llength [entries_of caparr]] < 10}
} -result 1

test sweep-example-caparr "the example array and the converter's are swept as typed" -body {
    set found {}
    foreach {primitive name options} $centra::sweep {
        if {$name in {xc caparr_tvc}} { lappend found $primitive $name $options }
    }
    set found
} -result {caparr xc {-dev cap_mim_m3_1 -units 8 -pattern centroid} caparr caparr_tvc {-dev cap_mim_m3_1 -units 16 -unit_w 13.53 -unit_l 13.53 -groups {C1A 4 C2A 4 C1B 4 C2B 4} -pattern centroid -stack 0 -dummies strip}}

# A ring is swept by its tap type against the devices that it encloses:
# nfets only, pfets only, or both.
proc ring_kind {around} {
    set kinds {}
    foreach cell $around {
        foreach {primitive name options} $centra::sweep {
            if {$name ne $cell} continue
            lappend kinds [string index [dict get $options -dev] 0]
            if {[dict exists $options -tgate] && [dict get $options -tgate]} {
                lappend kinds n p
            }
        }
    }
    set kinds [lsort -unique $kinds]
    return [join $kinds ""]
}

test sweep-ring-cover "the sweep covers both ring types around each kind of cell" -body {
    set entries {}
    foreach options [entries_of ring] {
        lappend entries [list -type [dict get $options -type] -child [ring_kind [dict get $options -around]]]
    }
    uncovered ringcover {-type {ptap ntap} -child {n p np}} $entries
} -result {}

test sweep-ring-order "every ring encloses cells swept before it" -body {
    set built {}
    set early {}
    foreach {primitive name options} $centra::sweep {
        if {$primitive eq "ring"} {
            foreach cell [dict get $options -around] {
                if {$cell ni $built} { lappend early $name:$cell }
            }
        }
        lappend built $name
    }
    set early
} -result {}

# The library's own example, kept as typed, and its reverse order.
test sweep-example-ring "the example ring around a pair and a quad is swept as typed, in both orders" -body {
    set found {}
    foreach {primitive name options} $centra::sweep {
        if {$name in {xp xq xg xg_reverse}} { lappend found $primitive $name $options }
    }
    set found
} -result {pair xp {-dev nfet_01v8 -w 5 -l 0.15 -nf 16 -pattern ABBA -dummies 1} quad xq {-dev nfet_01v8 -w 5 -l 0.15 -cross 1} ring xg {-around {xp xq} -type ptap} ring xg_reverse {-around {xq xp} -type ptap}}

# A caparr reads -groups itself, before its other options.
test sweep-legal "every swept entry passes its own option checks" -body {
    set bad {}
    foreach {primitive name options} $centra::sweep {
        if {![info exists centra::${primitive}_spec]} { lappend bad $name; continue }
        if {$primitive eq "ring"} continue
        if {$primitive eq "caparr"} {
            if {[catch {centra::caparr_check $name [centra::caparr_options $options]}]} { lappend bad $name }
            continue
        }
        if {![legal $primitive $options]} { lappend bad $name }
    }
    set bad
} -result {}

test sweep-config "signoff/prims.toml lists exactly the swept cells" -body {
    set names [lmap {primitive name options} $centra::sweep {set name}]
    set listed [config_cells [file join $root signoff prims.toml]]
    list [llength $names] [expr {[lsort $names] eq [lsort $listed]}]
} -result [list [expr {[llength $centra::sweep] / 3}] 1]

test sweep-count "the sweep holds at least 20 cells" -body {
    expr {[llength $centra::sweep] / 3 >= 20}
} -result 1

# --- The cover check itself ------------------------------------------
set small {-dev {nfet_01v8 pfet_01v8} -w {0.42 5}}

test cover-missing "a list without one pair reports exactly that pair" -body {
    uncovered pair $small {
        {-dev nfet_01v8 -w 0.42} {-dev pfet_01v8 -w 5} {-dev nfet_01v8 -w 5}
    }
} -result {{-dev pfet_01v8 -w 0.42}}

test cover-full "a full list reports nothing" -body {
    uncovered pair $small {
        {-dev nfet_01v8 -w 0.42} {-dev pfet_01v8 -w 5} {-dev nfet_01v8 -w 5} {-dev pfet_01v8 -w 0.42}
    }
} -result {}

test cover-illegal "a pair that no legal entry can hold is not asked for" -body {
    uncovered pair {-pattern {AABB} -nf {2 4}} {{-pattern AABB -nf 4}}
} -result {}

test cover-garbled "a garbled entry fails" -body {
    refused {uncovered pair $small {{-dev nfet_01v8 -w}}}
} -match glob -result "*an option has no value*"

test config-garbled "a configuration without a cells list fails" -setup {
    set path [tcltest::makeFile "include = \"x\"\n" garbled.toml]
} -body {
    refused {config_cells $path}
} -cleanup {
    tcltest::removeFile garbled.toml
} -match glob -result "no cells list*"

cleanupTests
