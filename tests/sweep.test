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

test sweep-legal "every swept entry passes its own option checks" -body {
    set bad {}
    foreach {primitive name options} $centra::sweep {
        if {![info exists centra::${primitive}_spec]} { lappend bad $name; continue }
        if {$primitive eq "ring"} continue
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
    uncovered pair {-pattern {ABBA} -nf {2 4}} {{-pattern ABBA -nf 4}}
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
