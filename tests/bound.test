# ====================================================================
# bound.test
# Area lower bounds, one case a primitive worked by hand
# ====================================================================

# Pair -w 1 -l 0.15 -nf 2 -dummies 0, four fingers:
#   pitch   0.15 + 2 x 0.055 + 0.17              = 0.43 um
#   row     2 x (0.04 + 0.085) + 4 x 0.43        = 1.97 um
#   height  1 + 2 x 0.13                         = 1.26 um
#   tap     (0.17 + 2 x 0.12) x (0.17 + 2 x 0.04) = 0.1025 um2
#   bound   1.97 x 1.26 + 0.1025                 = 2.5847 um2
test bound-pair-hand "pair bound against the hand calculation" -body {
    format %.4f [centra::bound pair -w 1 -l 0.15 -nf 2 -pattern ABAB -dummies 0]
} -result 2.5847

test bound-pair-dummies "two dummies a side add four fingers of row" -body {
    set without [centra::bound pair -w 1 -l 0.15 -nf 2 -dummies 0]
    set with    [centra::bound pair -w 1 -l 0.15 -nf 2 -dummies 2]
    format %.4f [expr {$with - $without}]
} -result [format %.4f [expr {4 * 0.43 * 1.26}]]

test bound-unknown "a primitive without a bound is refused" -body {
    refused {centra::bound nokit_cell -w 1}
} -match glob -result "*no bound for primitive*"

test bound-bad-option "a bound checks its options like the primitive" -body {
    refused {centra::bound pair -w 0.3}
} -match glob -result "*-w must be from 0.42*"

cleanupTests
