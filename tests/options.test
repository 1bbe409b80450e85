# ====================================================================
# options.test
# Option and combination checks of the primitives
# ====================================================================

# --- Pair: each limit and just past it -------------------------------
set base {-dev nfet_01v8 -w 1 -l 0.15 -nf 4 -pattern ABAB -dummies 1}

foreach {name option good bad pattern} {
    pair-w-low      -w        0.42       0.41       {-w must be from 0.42 to 20}
    pair-w-high     -w        20         20.01      {-w must be from 0.42 to 20}
    pair-w-grid     -w        0.43       0.425      {-w must lie on the 0.01 um grid}
    pair-l-low      -l        0.15       0.14       {-l must be from 0.15 to 4}
    pair-l-high     -l        4          4.01       {-l must be from 0.15 to 4}
    pair-nf-low     -nf       2          0          {-nf must be from 2 to 32}
    pair-nf-high    -nf       32         34         {-nf must be from 2 to 32}
    pair-nf-odd     -nf       6          5          {-nf must be even}
    pair-dummy-low  -dummies  0          -1         {-dummies must be from 0 to 2}
    pair-dummy-high -dummies  2          3          {-dummies must be from 0 to 2}
    pair-pattern    -pattern  AABB       ABCD       {-pattern must be one of ABAB, ABBA, AABB}
    pair-dev        -dev      pfet_01v8  nokit_nfet {-dev must be one of nfet_01v8, pfet_01v8}
    pair-w-text     -w        1          wide       {-w must be a length}
} {
    set options [dict replace $base $option $good]
    if {$option eq "-pattern" || $option eq "-nf" && $good % 4} {
        dict set options -pattern ABAB
    }
    test $name-accepted "pair accepts $option $good" -body {
        legal pair $options
    } -result 1
    test $name-refused "pair refuses $option $bad and names the option" -body {
        refused {centra::options pair [dict replace $base $option $bad] $centra::pair_spec}
    } -match glob -result "*$pattern*"
}

test pair-unknown "an unknown option is refused" -body {
    refused {centra::options pair {-width 1} $centra::pair_spec}
} -match glob -result "*unknown option -width*"

test pair-odd-count "an option without a value is refused" -body {
    refused {centra::options pair {-w} $centra::pair_spec}
} -match glob -result "*options come in pairs*"

test pair-name "a cell name with a space is refused" -body {
    refused {centra::pair {bad name} -w 1}
} -match glob -result "*cell name*"

test pair-nokit "a device that no kit on this machine has is refused" -body {
    set centra::pair_spec_probe [lreplace $centra::pair_spec 0 0 {-dev nfet_01v8 device {nfet_01v8 nokit_nfet}}]
    refused {centra::options pair {-dev nokit_nfet} $centra::pair_spec_probe}
} -match glob -result "*-dev nokit_nfet has no model*"

test pair-no-pdk "without PDK_ROOT a device can't be checked and is refused" -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    refused {centra::options pair {-dev nfet_01v8} $centra::pair_spec}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result "*PDK_ROOT is not set*"

# --- Pair: refused combinations ---------------------------------------
foreach {name pattern nf multiple} {
    pair-aabb-nf2  AABB 2  4
    pair-aabb-nf10 AABB 10 4
} {
    test $name "pair refuses -pattern $pattern with -nf $nf" -body {
        refused {centra::pair_check probe [centra::options pair \
            [list -pattern $pattern -nf $nf] $centra::pair_spec]}
    } -match glob -result "*-pattern $pattern needs -nf a multiple of $multiple*got $nf"
}

foreach {name pattern nf} {
    pair-abab-nf6  ABAB 6
    pair-abba-nf2  ABBA 2
    pair-abba-nf4  ABBA 4
    pair-abba-nf6  ABBA 6
    pair-abba-nf8  ABBA 8
    pair-aabb-nf4  AABB 4
} {
    test $name "pair takes -pattern $pattern with -nf $nf" -body {
        legal pair [list -pattern $pattern -nf $nf]
    } -result 1
}

# --- No partial file --------------------------------------------------
test pair-no-file-on-refusal "a refused call leaves no file" -setup {
    set saved $centra::outdir
    set centra::outdir [makeDirectory refused]
} -body {
    refused {centra::pair refused_cell -nf 3}
    glob -nocomplain -directory $centra::outdir *
} -cleanup {
    removeDirectory refused
    set centra::outdir $saved
} -result {}

test pair-no-file-on-error "a call that fails while drawing leaves no file" -setup {
    set saved $centra::outdir
    set centra::outdir [makeDirectory broken]
} -body {
    # tclsh has no Magic, so emit fails after the options passed
    list [string match "*needs Magic*" [refused {centra::pair broken_cell -nf 4}]] \
         [glob -nocomplain -directory $centra::outdir *]
} -cleanup {
    removeDirectory broken
    set centra::outdir $saved
} -result {1 {}}

# --- Cell name ----------------------------------------------------------
# Without its name a call takes its first option as the name, so each
# primitive must say that the name is missing before it reads or draws
# anything.
foreach {primitive call} {
    pair    {centra::pair -dev nfet_01v8 -w 5}
    quad    {centra::quad -dev nfet_01v8 -w 5 -l 0.15 -cross 1}
    switch  {centra::switch -dev nfet_01v8 -w 5}
    ring    {centra::ring -around {xp xq} -type ptap}
} {
    test $primitive-no-name "$primitive refuses a call without a cell name and names the problem" -setup {
        set saved $centra::outdir
        set centra::outdir [makeDirectory unnamed]
    } -body {
        list [refused $call] [glob -nocomplain -directory $centra::outdir *]
    } -cleanup {
        removeDirectory unnamed
        set centra::outdir $saved
    } -match glob -result [list "centra::$primitive: the cell name is missing*starts with -*" {}]
}

test pair-no-name-odd "a lone option without a name is refused as a missing name" -body {
    refused {centra::pair -nf 4 -w 5 -l 0.15}
} -match glob -result "*the cell name is missing, the call starts with -nf*"

test pair-no-arguments "a call with nothing at all names the missing name" -body {
    refused {centra::pair}
} -match glob -result {*should be "centra::pair name*}

# A legal name gets past every check, to the drawing, which needs Magic.
foreach {primitive call} {
    pair    {centra::pair named_pair -dev nfet_01v8 -w 5 -nf 4}
    quad    {centra::quad named_quad -dev nfet_01v8 -w 5 -l 0.15 -cross 1}
    switch  {centra::switch named_switch -dev nfet_01v8 -w 5}
} {
    test $primitive-named "$primitive takes a legal name" -body {
        refused $call
    } -match glob -result "*drawing named_$primitive needs Magic*"
}

test ring-named "ring takes a legal name" -setup {
    set saved $centra::outdir
    set centra::outdir [file join $here cases ring]
} -body {
    refused {centra::ring named_ring -around strip -type ptap}
} -cleanup {
    set centra::outdir $saved
} -match glob -result "*drawing named_ring needs Magic*"

test options-direct "options read outside a primitive's own call skip the name" -body {
    dict get [centra::options pair {-w 5} $centra::pair_spec] -w
} -result 5

cleanupTests
