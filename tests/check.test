# ====================================================================
# check.test
# Ring and centroid checks against hand-written cases
# ====================================================================

proc check_case {name} {
    return [file join $::here cases check $name]
}

proc ring_result {name {type ptap}} {
    return [centra::check_ring [check_case $name.mag] $type]
}

proc centroid_result {name args} {
    return [centra::check_centroid [check_case $name.ext] {*}$args]
}

# --- Ring ---------------------------------------------------------------
# The child is one 1 x 2 um box placed at the origin.  Every ring is four
# strips 0.17 um wide whose inner edges stand 0.3 um from it: x from
# -0.47 to 1.47 um and y from -0.47 to 2.47 um, in Magic units of 5 nm
# (-94 .. 294 and -94 .. 494).

test check-ring-closed "a closed ptap ring passes" -body {
    dict get [ring_result ring_closed] ok
} -result 1

test check-ring-box "a closed ring reports its tap box and the enclosed box" -body {
    set result [ring_result ring_closed]
    list [dict get $result box] [dict get $result inner]
} -result {{-0.47 -0.47 1.47 2.47} {0.0 0.0 1.0 2.0}}

# The left strip stops at y = 400 (2.0 um), 60 units under the top strip.
# The gap is the strip's own width, x -94 .. -60 (-0.47 .. -0.30 um), and
# y 400 .. 460 (2.00 .. 2.30 um): centre (-0.385, 2.15) um.  The child is
# placed mirrored, so its box is found through the transform.
test check-ring-gap "a ring with one gap fails and names where it is" -body {
    set result [ring_result ring_gap]
    list [dict get $result ok] [dict get $result gaps]
} -result {0 {{-0.385 2.15}}}

test check-ring-gap-message "the gap's place is in the message" -body {
    dict get [ring_result ring_gap] message
} -match glob -result "*ring_gap*open at (-0.385, 2.15) um*"

# Gaps on the right (y 300 .. 340) and on the left (y 100 .. 160), found
# in order round the ring from its lower left corner: (1.385, 1.6) and
# (-0.385, 0.65) um.
test check-ring-two-gaps "every gap is reported" -body {
    dict get [ring_result ring_two_gaps] gaps
} -result {{1.385 1.6} {-0.385 0.65}}

test check-ring-wrong-type "an ntap ring fails the ptap check and says why" -body {
    set result [ring_result ring_ntap ptap]
    list [dict get $result ok] [dict get $result message]
} -match glob -result "0 {*no ptap paint*wrong type*}"

test check-ring-right-type "the same ntap ring passes the ntap check" -body {
    dict get [ring_result ring_ntap ntap] ok
} -result 1

test check-ring-ptap-as-ntap "a ptap ring fails the ntap check" -body {
    dict get [ring_result ring_closed ntap] ok
} -result 0

# The top strip is two rects.  Overlapping by one unit (5 nm) and abutting
# close the ring; one unit apart leaves a gap at x 100 .. 101 and y 460 ..
# 494: centre (0.5025, 2.385) um.
test check-ring-overlap "a ring closed by a 5 nm overlap passes" -body {
    dict get [ring_result ring_overlap] ok
} -result 1

test check-ring-abut "a ring closed by abutting rects passes" -body {
    dict get [ring_result ring_abut] ok
} -result 1

test check-ring-gap5 "a 5 nm gap fails and is located" -body {
    set result [ring_result ring_gap5]
    list [dict get $result ok] [dict get $result gaps]
} -result {0 {{0.5025 2.385}}}

# The top strip starts at x = -60, so it meets the left strip only at the
# point (-60, 460); the missing corner square is centred on (-0.385,
# 2.385) um.
test check-ring-corner "strips that touch only at a corner leave a gap" -body {
    set result [ring_result ring_corner]
    list [dict get $result ok] [dict get $result gaps]
} -result {0 {{-0.385 2.385}}}

test check-ring-past "a subcell reaching past the ring fails" -body {
    dict get [ring_result ring_past] message
} -match glob -result "*is not inside the ptap ring's box*"

test check-ring-no-subcell "a ring around nothing fails" -body {
    dict get [ring_result ring_nouse] message
} -match glob -result "*no subcell*"

test check-ring-missing "a missing layout fails" -body {
    set result [ring_result nosuchring]
    list [dict get $result ok] [dict get $result message]
} -match glob -result "0 {*can't read*nosuchring.mag*}"

test check-ring-empty "an empty layout fails" -body {
    set result [ring_result ring_empty]
    list [dict get $result ok] [dict get $result message]
} -match glob -result "0 *is empty*"

test check-ring-garbled "an unparsed rect line fails and is named" -body {
    set result [ring_result ring_garbled]
    list [dict get $result ok] [dict get $result message]
} -match glob -result "0 *garbled at line 7*"

test check-ring-truncated "a layout cut short fails" -body {
    set result [ring_result ring_truncated]
    list [dict get $result ok] [dict get $result message]
} -match glob -result "0 *truncated*"

test check-ring-bad-type "an unknown tap type is refused" -body {
    refused {centra::check_ring [check_case ring_closed.mag] nokit_tap}
} -match glob -result "*type must be ptap or ntap*"

test check-ring-report "the report is one line with cell, check, result and figure" -body {
    centra::check_ring_report [check_case ring_gap.mag] ptap
} -match regexp -result {^ring_gap +ring ptap +FAIL +open at \(-0\.385, 2\.15\) um$}

# --- Centroid -------------------------------------------------------------
# Rows of single fingers, l = 30 and w = 84 units of 5 nm (0.15 x 0.42 um),
# at the lower-left x of 53, 139, 225 and 311 (the drawn finger pitch of
# 86), y = 0, with a dummy at each end.  A finger's centre is x + 15 and
# y 42 (210 nm).
#   ABAB: A at 53, 225 -> (68 + 240) / 2 = 154 = 770 nm
#         B at 139, 311 -> (154 + 326) / 2 = 240 = 1200 nm, B - A = 430 nm
#   AABB: A at 53, 139 -> 111 = 555 nm, B at 225, 311 -> 283 = 1415 nm, 860 nm
#   ABBA: A at 53, 311 -> 197 = 985 nm, B at 139, 225 -> 197 = 985 nm
test check-centroid-abab "ABAB centroids, worked by hand" -body {
    set result [centroid_result abab]
    list [dict get $result centroids] [dict get $result difference]
} -result {{GA {770.0 210.0 2} GB {1200.0 210.0 2}} {430.0 0.0}}

test check-centroid-abab-fails "ABAB is not common-centroid" -body {
    dict get [centroid_result abab] ok
} -result 0

test check-centroid-abab-expected "ABAB passes with its expected offset" -body {
    dict get [centroid_result abab -expect {430 0}] ok
} -result 1

test check-centroid-aabb "AABB centroids, worked by hand" -body {
    set result [centroid_result aabb]
    list [dict get $result centroids] [dict get $result difference] [dict get $result ok]
} -result {{GA {555.0 210.0 2} GB {1415.0 210.0 2}} {860.0 0.0} 0}

test check-centroid-abba "ABBA is common-centroid and passes" -body {
    set result [centroid_result abba]
    list [dict get $result centroids] [dict get $result ok]
} -result {{GA {985.0 210.0 2} GB {985.0 210.0 2}} 1}

test check-centroid-order "either group first gives the same offset, sign swapped" -body {
    list [dict get [centroid_result abab -groups {GA GB}] difference] \
         [dict get [centroid_result abab -groups {GB GA}] difference]
} -result {{430.0 0.0} {-430.0 0.0}}

test check-centroid-scale "a plain centimicron scale line reads the same" -body {
    dict get [centroid_result abab_centimicron] centroids
} -result {GA {770.0 210.0 2} GB {1200.0 210.0 2}}

test check-centroid-alias "groups are named by the gate port reached through equiv" -body {
    dict keys [dict get [centroid_result alias] centroids]
} -result {GA GB}

test check-centroid-shared-gate "two groups on one gate are told apart by their terminals" -body {
    lsort [dict keys [dict get [centroid_result shared] centroids]]
} -result {G:D1,S G:D2,S}

# A quad's halves: UA (GA) at (-130, 200) with LA (G2A) at (100, 0), and
# UB (GB) at (100, 200) with LB (G2B) at (-130, 0).  Either half's centre
# is ((-115 + 115) / 2, (242 + 42) / 2) = (0, 142) units = (0, 710) nm,
# while UA and UB alone lie 230 units (1150 nm) apart.
test check-centroid-halves "groups taken together match as halves" -body {
    set result [centroid_result halves -groups {{GA G2A} {GB G2B}}]
    list [dict get $result sides] [dict get $result ok]
} -result {{{0.0 710.0} {0.0 710.0}} 1}

test check-centroid-halves-devices "the upper devices alone are a mirror, not a match" -body {
    dict get [centroid_result halves -groups {GA GB}] difference
} -result {1150.0 0.0}

test check-centroid-many-groups "four groups without -groups fail" -body {
    dict get [centroid_result halves] message
} -match glob -result "*4 groups*-groups*"

test check-centroid-unknown-group "a group the file does not hold fails" -body {
    dict get [centroid_result abab -groups {GA GX}] message
} -match glob -result "*no group GX*"

# --- Tolerance ------------------------------------------------------------
# Units of 1 nm (scale lscale 100000), l = 150 and w = 420.  B's fingers
# sit at x 500 and 1000: centre (575 + 1075) / 2 = 825.  A's sit at 0 and
# 1510: (75 + 1585) / 2 = 830, so B - A = -5 nm; at 0 and 1512 it is -6 nm.
# The y case puts A's second finger at y = 12: (210 + 222) / 2 = 216 and
# dy = -6 nm with dx = 0.
test check-centroid-5nm "5 nm apart passes at the default 5 nm" -body {
    set result [centroid_result near5]
    list [dict get $result difference] [dict get $result ok]
} -result {{-5.0 0.0} 1}

test check-centroid-5nm-tight "5 nm apart fails at 4 nm" -body {
    dict get [centroid_result near5 4] ok
} -result 0

test check-centroid-6nm-x "6 nm apart in x fails at 5 nm" -body {
    set result [centroid_result near6x]
    list [dict get $result difference] [dict get $result ok]
} -result {{-6.0 0.0} 0}

test check-centroid-6nm-y "6 nm apart in y fails at 5 nm" -body {
    set result [centroid_result near6y]
    list [dict get $result difference] [dict get $result ok]
} -result {{0.0 -6.0} 0}

test check-centroid-6nm-loose "6 nm apart passes at 6 nm" -body {
    dict get [centroid_result near6x 6] ok
} -result 1

test check-centroid-expect-off "an expected offset missed by 6 nm fails" -body {
    dict get [centroid_result abab -expect {424 0}] ok
} -result 0

# --- Bad input ------------------------------------------------------------
foreach {name input pattern} {
    check-centroid-missing    nosuchcell  "*can't read*"
    check-centroid-empty      empty       "*is empty*"
    check-centroid-garbled    garbled     "*garbled at line 22*"
    check-centroid-truncated  truncated   "*garbled at line 24*"
    check-centroid-no-scale   noscale     "*no scale line*"
    check-centroid-no-device  nodevice    "*no device*"
    check-centroid-dummies    dummies     "*no device besides 2 dummies*"
    check-centroid-single     single      "*a single group (GA)*"
    check-centroid-subcell    subcell     "*holds subcells*"
} {
    test $name "$input.ext fails" -body {
        set result [centroid_result $input]
        list [dict get $result ok] [dict get $result message]
    } -match glob -result "0 {$pattern}"
}

test check-centroid-bad-tolerance "a negative tolerance is refused" -body {
    refused {centroid_result abab -1}
} -match glob -result "*tolerance must be*"

test check-centroid-same-group "a group compared with itself is refused" -body {
    refused {centroid_result abab -groups {GA GA}}
} -match glob -result "*-groups must hold two sides of different groups*"

test check-centroid-report "the report is one line with cell, check, result and figure" -body {
    centra::check_centroid_report [check_case abab.ext] -expect {430 0}
} -match glob -result "abab *centroid*PASS*GB from GA: dx 430.0 dy 0.0 nm, expected 430.0 0.0, tolerance 5"

# --- Expected offsets -------------------------------------------------------
# A unit is two fingers at l + 2 x 0.055 + 0.17 um: 0.43 um at l = 0.15 and
# 1.28 um at l = 1.
test check-expect-patterns "pair offsets by pattern" -body {
    list [centra::check_centroid_expect ABAB 0.15] [centra::check_centroid_expect AABB 0.15] \
         [centra::check_centroid_expect ABBA 0.15] [centra::check_centroid_expect ABAB 1]
} -result {{860 0} {1720 0} {0 0} {2560 0}}

test check-expect-unknown "an unknown pattern is refused" -body {
    refused {centra::check_centroid_expect ABCD 0.15}
} -match glob -result "*unknown pattern 'ABCD'*"

test check-plan-pair "a swept pair is planned from its options" -body {
    centra::check_centroid_plan pair {-dev nfet_01v8 -w 5 -l 1 -nf 8 -pattern AABB -dummies 0}
} -result {{{GA GB} {5120 0}}}

# Every matched pair of quad devices is common-centroid: no expected
# offset, whatever -l2 and -nf2 are.
test check-plan-quad "a quad matches its upper and its lower devices" -body {
    list [centra::check_centroid_plan quad {-dev nfet_01v8 -w 0.42 -l 1 -l2 0.15 -nf 4 -cross 0}] \
         [centra::check_centroid_plan quad {-w 5 -l 0.15 -l2 0.5 -nf 32 -nf2 16 -cross 1}]
} -result {{{{GA GB} {0 0}} {{G2A G2B} {0 0}}} {{{GA GB} {0 0}} {{DB DA} {0 0}}}}

# The halves drawing of the first quad (halves.ext: each half's devices
# on opposite sides, M1 and M3 mirror images) fails the device groups.
test check-plan-old-quad "the mirrored-halves quad fails both device matches" -body {
    set failed {}
    foreach entry [centra::check_centroid_plan quad {-w 0.42 -nf 4 -cross 0}] {
        lassign $entry groups expect
        set result [centroid_result halves -groups $groups -expect $expect]
        lappend failed [dict get $result ok] [dict get $result difference]
    }
    set failed
} -result {0 {1150.0 0.0} 0 {-1150.0 0.0}}

test check-plan-none "a switch has no centroid check" -body {
    centra::check_centroid_plan switch {-dev nfet_01v8}
} -result {}

# --- MIM capacitors -----------------------------------------------------------
# Units of 1 nm, plates 10 x 10 um at an 11 um pitch.  The checkerboard
# puts A at (0, 0) and (11, 11) um and B at (11, 0) and (0, 11) um: both
# centred at 10.5 um each way.  Two dummy strips have both plates on VSS.
test check-mim-matched "a MIM checkerboard is common-centroid, dummies left out" -body {
    set result [centroid_result mim_matched]
    list [dict get $result ok] [dict get $result centroids] [dict get $result difference]
} -result {1 {A {10500.0 10500.0 2} B {10500.0 10500.0 2}} {0.0 0.0}}

test check-mim-read "MIM lines are read with w across and l up" -body {
    lrange [dict get [centra::check_ext_read [check_case mim_matched.ext]] mims] 0 2
} -result {{sky130_fd_pr__cap_mim_m3_1 -2000 0 1000 21000 VSS VSS} {sky130_fd_pr__cap_mim_m3_1 22000 0 1000 21000 VSS VSS} {sky130_fd_pr__cap_mim_m3_1 0 0 10000 10000 A VSS}}

# A's second plate moved 10 nm right moves A's centroid 5 nm; 12 nm
# moves it 6 nm, just past one grid step.
test check-mim-5nm "a plate 10 nm off passes at 5 nm" -body {
    set result [centroid_result mim_near5]
    list [dict get $result difference] [dict get $result ok]
} -result {{-5.0 0.0} 1}

test check-mim-6nm "a plate 12 nm off fails at 5 nm" -body {
    set result [centroid_result mim_near6]
    list [dict get $result difference] [dict get $result ok]
} -result {{-6.0 0.0} 0}

# Rows A A over B B: B sits one 11 um pitch above A.
test check-mim-row "row order is offset by the row pitch, in both orders" -body {
    list [dict get [centroid_result mim_row -groups {A B}] difference] \
         [dict get [centroid_result mim_row -groups {B A}] difference] \
         [dict get [centroid_result mim_row -groups {A B} -expect {0 11000}] ok] \
         [dict get [centroid_result mim_row -groups {B A} -expect {0 11000}] ok]
} -result {{0.0 11000.0} {0.0 -11000.0} 1 0}

# The cap_mim_m3_2 above each unit has VSS on top and joins the group of
# its bottom plate, whichever of the two is listed first.
test check-mim-stack "stacked units group by the plate that is not VSS" -body {
    list [dict get [centroid_result mim_stack] centroids] \
         [dict get [centroid_result mim_stack_upper_first] centroids]
} -result {{A {10500.0 10500.0 4} B {10500.0 10500.0 4}} {B {10500.0 10500.0 4} A {10500.0 10500.0 4}}}

# The converter's quarter turns, rows from the bottom:
#   C1A C2B C1B C2A / C2A C1B C2B C1A / C1B C2A C1A C2B / C2B C1A C2A C1B
test check-mim-quarter "every group of the converter's array matches the first" -body {
    set figures {}
    foreach other {C2A C1B C2B} {
        set result [centroid_result mim_quarter -groups [list C1A $other]]
        lappend figures [dict get $result ok] [dict get $result difference]
    }
    set figures
} -result {1 {0.0 0.0} 1 {0.0 0.0} 1 {0.0 0.0}}

foreach {name input pattern} {
    check-mim-garbled    mim_garbled    "*garbled at line 17*"
    check-mim-truncated  mim_truncated  "*garbled at line 18*"
    check-mim-dummies    mim_dummies    "*no device besides 2 dummies*"
    check-mim-single     mim_single     "*a single group (A)*"
} {
    test $name "$input.ext fails" -body {
        set result [centroid_result $input]
        list [dict get $result ok] [dict get $result message]
    } -match glob -result "0 {$pattern}"
}

# A caparr matches every group with the first; a row-order array expects
# the drawn offset.
test check-plan-caparr "a swept caparr plans every group against the first" -body {
    list [centra::check_centroid_plan caparr {-units 16 -unit_w 13.53 -unit_l 13.53 -groups {C1A 4 C2A 4 C1B 4 C2B 4}}] \
         [centra::check_centroid_plan caparr {-units 8 -unit_w 2 -unit_l 2 -pattern row -stack 1}]
} -result {{{{C1A C2A} {0.0 0.0}} {{C1A C1B} {0.0 0.0}} {{C1A C2B} {0.0 0.0}}} {{{A B} {0.0 5730.0}}}}

cleanupTests
