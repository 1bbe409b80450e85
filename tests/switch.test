# ====================================================================
# switch.test
# Switch options, combinations, netlist and bound
# ====================================================================

set base {-dev nfet_01v8 -w 1 -l 0.15 -tgate 0 -dummies 0}

foreach {name option good bad pattern} {
    switch-w-low     -w        0.42       0.41       {-w must be from 0.42 to 20}
    switch-w-high    -w        20         20.01      {-w must be from 0.42 to 20}
    switch-l-low     -l        0.15       0.14       {-l must be from 0.15 to 4}
    switch-l-high    -l        4          4.01       {-l must be from 0.15 to 4}
    switch-tgate     -tgate    1          2          {-tgate must be from 0 to 1}
    switch-dummies   -dummies  1          -1         {-dummies must be from 0 to 1}
    switch-dev       -dev      pfet_01v8  nokit_nfet {-dev must be one of nfet_01v8, pfet_01v8}
} {
    test $name-accepted "switch accepts $option $good" -body {
        legal switch [dict replace $base $option $good]
    } -result 1
    test $name-refused "switch refuses $option $bad and names the option" -body {
        refused {centra::options switch [dict replace $base $option $bad] $centra::switch_spec}
    } -match glob -result "*$pattern*"
}

# --- The half-width dummy ---------------------------------------------
foreach {name w} {
    switch-dummy-narrow  0.82
    switch-dummy-odd     0.85
    switch-dummy-odd-big 6.41
} {
    test $name "a dummy with -w $w is refused, naming -dummies and -w" -body {
        refused {centra::switch_check probe [centra::options switch \
            [list -w $w -dummies 1] $centra::switch_spec]}
    } -match glob -result "*-dummies 1 needs -w from 0.84 to 20 um*got -w $w"
}

foreach {name w} {
    switch-dummy-least 0.84
    switch-dummy-even  0.86
    switch-dummy-most  20
} {
    test $name "a dummy with -w $w is accepted" -body {
        legal switch [list -w $w -dummies 1]
    } -result 1
}

test switch-no-dummy-narrow "without a dummy the least width is legal" -body {
    legal switch {-w 0.42 -dummies 0}
} -result 1

# --- Netlist ------------------------------------------------------------
proc switch_text {options} {
    set opts [centra::options switch $options $centra::switch_spec]
    centra::switch_netlist sw $opts
}

test switch-netlist-plain "an nfet switch" -body {
    switch_text {-dev nfet_01v8 -w 1 -l 0.15}
} -result {* sw, written by centra
.subckt sw A Z G VSS
XN A G Z VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1
.ends sw
}

test switch-netlist-tgate-dummies "a pfet transmission gate with dummies" -body {
    lrange [split [switch_text {-dev pfet_01v8 -w 6.4 -l 0.15 -tgate 1 -dummies 1}] \n] 1 5
} -result {{.subckt sw A Z G GB VDD VSS} {XP A G Z VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 mult=1 m=1} {XN A GB Z VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 mult=1 m=1} {XPD Z GB Z VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 mult=1 m=1} {XND Z G Z VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 mult=1 m=1}}

# --- Bound, worked by hand ----------------------------------------------
# nfet -w 1 -l 0.15: channel with ends (0.15 + 2 x 0.25) x 1 = 0.65,
# endcaps 2 x 0.13 x 0.15 = 0.039, tap 0.1025, total 0.7915 um2.
test switch-bound-hand "nfet switch bound against the hand calculation" -body {
    format %.4f [centra::bound switch -dev nfet_01v8 -w 1 -l 0.15]
} -result 0.7915

# The dummy adds its channel 0.15 x 0.5 and endcaps 0.039: 0.114 um2.
test switch-bound-dummy "the dummy adds its channel and endcaps" -body {
    format %.4f [centra::bound switch -dev nfet_01v8 -w 1 -l 0.15 -dummies 1]
} -result 0.9055

# pfet in n-well: (0.65 + 0.36) x (1 + 0.36) = 1.3736 beats 0.689; with
# its tap 1.4761, plus the nfet's 0.7915, is 2.2676 um2.
test switch-bound-tgate "transmission gate bound against the hand calculation" -body {
    format %.4f [centra::bound switch -dev pfet_01v8 -w 1 -l 0.15 -tgate 1]
} -result 2.2676

test switch-area-above-bound "every swept switch is at least its bound" -body {
    source [file join $root signoff sweep.tcl]
    set low {}
    foreach {primitive name options} $centra::sweep {
        if {$primitive ne "switch"} continue
        set opts [centra::options switch $options $centra::switch_spec]
        centra::switch_shapes $opts
        lassign [centra::extent] x1 y1 x2 y2
        if {($x2 - $x1) * ($y2 - $y1) / 1.0e6 < [centra::bound switch {*}$options]} {
            lappend low $name
        }
    }
    set low
} -result {}

cleanupTests
