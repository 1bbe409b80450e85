# ====================================================================
# bound.test
# Area lower bounds, the pair worked by hand
# ====================================================================

# Pair -w 1 -l 0.15 -nf 2 -dummies 0, an nfet row of four fingers:
#   row      2 x (0.04 + 0.085) + 4 x (0.15 + 2 x 0.055 + 0.17)  = 1.97 um
#   width    1.97 + 2 x 0.125 (nsdm)                             = 2.22 um
#   height   0.13 (endcap) + 1 + 0.19 + 0.17 + 0.10 (contact
#            at licon.14 with its npc)                           = 1.59 um
#   tap      0.17 x 0.415 (licon.7 ends, psd.10b area), 0.125
#            of psdm round, 0.27 from the row: it reaches 0.565
#            past the row, 0.105 past the contacts, and beside
#            them needs 0.1 + 0.17 + 0.235 + 0.415 + 0.125
#            = 1.045 um of the band, which the row gives
#   bound    2.22 x (1.59 + 0.105)                               = 3.7629 um2
# The tap across the far side gives 2.22 x 2.025 = 4.4955, beyond
# an end 2.66 x 1.59 = 4.2294.
test bound-pair-hand "pair bound against the hand calculation" -body {
    format %.6f [centra::bound pair -w 1 -l 0.15 -nf 2 -pattern ABAB -dummies 0]
} -result 3.762900

test bound-pair-dummies "two dummies a side add four pitches of row" -body {
    set without [centra::bound pair -w 1 -l 0.15 -nf 2 -dummies 0]
    set with    [centra::bound pair -w 1 -l 0.15 -nf 2 -dummies 2]
    format %.6f [expr {$with - $without}]
} -result [format %.6f [expr {4 * 0.43 * 1.695}]]

test bound-pair-pfet "a pfet pair pays its n-well and wider contact spacing" -body {
    set n [centra::bound pair -dev nfet_01v8 -w 1 -l 0.15 -nf 2 -dummies 0]
    set p [centra::bound pair -dev pfet_01v8 -w 1 -l 0.15 -nf 2 -dummies 0]
    expr {$p > $n}
} -result 1

test bound-tap "the least tap is one licon by licon.7 ends, stretched to its area" -body {
    centra::bound_tap
} -result {170 415}

test bound-least "the least box wins whatever its place in the list" -body {
    list [centra::bound_least {{100 300} {200 100} {150 150}}] \
         [centra::bound_least {{150 150} {200 100} {100 300}}]
} -result {20000 20000}

test bound-least-empty "no candidate box fails" -body {
    refused {centra::bound_least {}}
} -match glob -result "*at least one candidate box*"

test bound-margin "a margin's reach from what it holds, nfet" -body {
    set kind [centra::bound_kind n]
    lmap contents {{} bar tap pads {pads tap}} {centra::bound_margin $kind 130 $contents}
} -result {{{130 0}} {{225 0}} {{565 665}} {{460 0}} {{565 1045} {810 800} {890 665}}}

test bound-margin-pfet "a pfet's margins hold its n-well and wider contact spacing" -body {
    centra::bound_margin [centra::bound_kind p] 180 {pads tap}
} -result {{620 1055} {865 810} {945 775}}

test bound-fills "every fill of the margins, one option of each" -body {
    centra::bound_fills {{{1 0}} {{2 5} {3 6}}}
} -result {{{1 2} {0 5}} {{1 3} {0 6}}}

test bound-unknown "a primitive without a bound is refused" -body {
    refused {centra::bound nokit_cell -w 1}
} -match glob -result "*no bound for primitive*"

test bound-bad-option "a bound checks its options like the primitive" -body {
    refused {centra::bound pair -w 0.3}
} -match glob -result "*-w must be from 0.42*"

cleanupTests
