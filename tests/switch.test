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
# nfet -w 1 -l 0.15, one finger:
#   row      2 x 0.125 + 0.43                                = 0.68 um
#   width    0.68 + 2 x 0.125 (nsdm)                         = 0.93 um
#   height   0.13 (endcap) + 1 + 0.19 + 0.17 + 0.10 (contact
#            at licon.14 with its npc)                       = 1.59 um
#   tap      0.17 x 0.415 beside the contact, reaching 0.27 +
#            0.17 + 0.125 = 0.565 past the row (0.105 more),
#            in a band of 0.1 + 0.17 + 0.235 + 0.415 + 0.125
#            = 1.045 um, wider than the row
#   bound    1.045 x (1.59 + 0.105)                          = 1.771275 um2
# The tap turned on end beside the contact gives 0.93 x 1.94 = 1.8042.
# With the contact beyond the end on a poly bar, (0.68 + 0.125 + 0.46)
# x (1 + 0.13 + 0.225) = 1.265 x 1.355, whose best tap gives 1.37 x
# 1.355 = 1.85635.
test switch-bound-hand "nfet switch bound against the hand calculation" -body {
    format %.6f [centra::bound switch -dev nfet_01v8 -w 1 -l 0.15]
} -result 1.771275

# The dummy adds a pitch: 1.36 x 1.695.
test switch-bound-dummy "the dummy adds its finger" -body {
    format %.6f [centra::bound switch -dev nfet_01v8 -w 1 -l 0.15 -dummies 1]
} -result 2.305200

# At -w 0.42 -l 4 the row is 4.53 um.  The contact goes beyond one end
# on a poly bar (0.225 past the row), and the tap beyond the contact,
# 0.19 + 0.17 + 0.235 + 0.17 + 0.125 = 0.89 past the end: (4.53 + 0.125
# + 0.89) x (0.42 + 0.13 + 0.225) = 5.545 x 0.775, below 5.22 x 1.01 of
# the band.
test switch-bound-bar "a long narrow pass device takes its contact beyond its end" -body {
    format %.6f [centra::bound switch -dev nfet_01v8 -w 0.42 -l 4]
} -result 4.297375

# Rows stacked with both gates' contacts and both taps between them.
# Each item there is costed alone, the ntap's 0.34 + 0.18 + 0.17 + 0.27
# = 0.96 being the greatest, with the nfet's endcap (0.13) below and the
# n-well (0.18) above: 1.04 x (0.13 + 1 + 0.96 + 1 + 0.18) = 1.04 x 3.27.
test switch-bound-tgate "transmission gate bound against the hand calculation" -body {
    format %.6f [centra::bound switch -dev pfet_01v8 -w 1 -l 0.15 -tgate 1]
} -result 3.400800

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
