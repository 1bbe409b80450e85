# ====================================================================
# ring.test
# Ring options, inputs and bound
# ====================================================================

set cases [file join $here cases ring]

proc with_cases {script} {
    set saved $centra::outdir
    set centra::outdir [file join $::here cases ring]
    set code [catch {uplevel 1 $script} result]
    set centra::outdir $saved
    return -code $code $result
}

test ring-type "an unknown ring type is refused" -body {
    refused {centra::options ring {-around diffbox -type nokit_tap} $centra::ring_spec}
} -match glob -result "*-type must be one of ptap, ntap*"

test ring-empty "a ring around nothing is refused" -body {
    refused {centra::options ring {-around {}} $centra::ring_spec}
} -match glob -result "*-around must name at least one cell*"

test ring-bad-cell "a bad cell name is refused" -body {
    refused {centra::options ring {-around {a-b}} $centra::ring_spec}
} -match glob -result "*-around holds a bad cell name*"

test ring-bad-net "a bad net name is refused" -body {
    refused {centra::options ring {-around diffbox -net {V DD}} $centra::ring_spec}
} -match glob -result "*-net must be a net name*"

test ring-missing "a cell that was never built is refused" -body {
    with_cases {
        refused {centra::ring_check r [centra::options ring {-around nosuchcell} $centra::ring_spec]}
    }
} -match glob -result "*-around names nosuchcell, which has no*"

test ring-self "a ring around itself is refused" -body {
    with_cases {
        refused {centra::ring_check diffbox [centra::options ring {-around diffbox} $centra::ring_spec]}
    }
} -match glob -result "*the ring's own name*"

test ring-default-net "the net defaults by tap type" -body {
    with_cases {
        list [dict get [centra::ring_check r [centra::options ring {-around diffbox -type ptap} $centra::ring_spec] {-around diffbox -type ptap}] -net] \
             [dict get [centra::ring_check r [centra::options ring {-around diffbox -type ntap} $centra::ring_spec] {-around diffbox -type ntap}] -net]
    }
} -result {VSS VDD}

test ring-garbled-mag "a garbled child layout fails" -body {
    with_cases {
        refused {centra::bound ring -around garbled -type ptap}
    }
} -match glob -result "*garbled*"

# --- Reading children ---------------------------------------------------
# arrayed holds unit as a 2 x 3 array under transform 0 1 500 1 0 300.
# Element (i, j) moves unit by (100 i, 200 j) in unit's own coordinates
# before the transform, so unit's metal2 box (0 0 20 40) lands at x 500
# + 200 j and y 300 + 100 i.  Magic's own flatten of arrayed gave the
# same six boxes.
test ring-flat-array "an arrayed, rotated child is flattened" -body {
    with_cases {
        set rects [dict get [centra::mag_flat arrayed] rects]
    }
    set metal2 [lmap rect $rects {
        if {[lindex $rect 0] ne "metal2"} continue
        lrange $rect 1 end
    }]
    lsort -integer -index 1 [lsort -integer -index 0 $metal2]
} -result {{5000 3000 5400 3200} {7000 3000 7400 3200} {9000 3000 9400 3200} {5000 4000 5400 4200} {7000 4000 7400 4200} {9000 4000 9400 4200}}

test ring-flat-skip "checkpaint and DRC error paint are left out" -body {
    with_cases {
        set rects [dict get [centra::mag_flat arrayed] rects]
    }
    lsort -unique [lmap rect $rects {lindex $rect 0}]
} -result {metal1 metal2}

test ring-flat-ports "only port labels are kept, point labels too" -body {
    with_cases { dict get [centra::mag_flat arrayed] labels }
} -result {{P metal1 12000 3000 13000 4000 1} {Q metal1 12500 3500 12500 3500 2}}

test ring-flat-scale "a magscale 1 2 file reads in nm" -body {
    with_cases { dict get [centra::mag_flat diffbox] }
} -result {rects {{ndiff 0 0 1000 2000}} labels {{X ndiff 0 0 1000 2000 1}}}

test ring-flat-loop "a cell that uses itself is refused" -body {
    with_cases { refused {centra::mag_flat loop} }
} -match glob -result "*loop.mag nests subcells more than 16 deep*"

foreach {name cell pattern} {
    ring-flat-orphan    orphan    {*can't read *absent.mag}
    ring-flat-label     badlabel  {*badlabel.mag is garbled at line 7: rlabel ndiff 0 0 twenty 40 0 X}
    ring-flat-port      strayport {*strayport.mag is garbled at line 7: port 1 nsew}
    ring-flat-transform skewed    {*skewed.mag is garbled at line 8, not a Manhattan transform*}
} {
    test $name "a layout with a bad $cell line or child is refused, naming the file" -body {
        with_cases { refused {centra::mag_flat $cell} }
    } -match glob -result $pattern
}

foreach {name cell pattern} {
    ring-truncated-child truncated {*-around names truncated*truncated.mag is garbled*does not end with '<< end >>'*}
    ring-garbled-child   garbled   {*-around names garbled*garbled.mag is garbled at line 4: rect 0 0 two hundred}
    ring-nested-child    nested    {*-around names nested*garbled.mag is garbled at line 4*}
    ring-array-child     badarray  {*-around names badarray*badarray.mag is garbled at line 8: array 0 2 x 0 0 0}
} {
    test $name "a ring around $cell is refused, naming the file" -body {
        with_cases {
            refused {centra::ring r_$cell -around $cell -type ptap}
        }
    } -match glob -result $pattern
}

test ring-truncated-nothing-written "a refused ring leaves no file" -body {
    with_cases {
        refused {centra::ring r_truncated -around truncated -type ptap}
        glob -nocomplain -directory $centra::outdir r_*
    }
} -result {}

test ring-truncated-bound "the bound of a ring around a truncated child fails" -body {
    with_cases {
        refused {centra::bound ring -around truncated -type ptap}
    }
} -match glob -result "*truncated.mag is garbled*"

# --- Bound, worked by hand ----------------------------------------------
# The child diffbox is one ndiff box of 1 x 2 um.  A ptap ring keeps
# difftap.3 (0.27) from it, is one licon (0.17) wide and carries 0.125
# of psdm outside: 0.565 a side, (1 + 1.13) x (2 + 1.13) = 6.6669 um2.
test ring-bound-ptap "ptap ring bound against the hand calculation" -body {
    with_cases { format %.4f [centra::bound ring -around diffbox -type ptap] }
} -result 6.6669

# An n-well guard ring keeps its well 0.34 from the ndiff, and the well
# stands 0.18 past the tap, beyond its nsdm: clearance 0.52, outside
# max(0.84 - 0.18, 0.17 + 0.18) = 0.66, so (1 + 2.36) x (2 + 2.36) =
# 14.6496 um2.
test ring-bound-ntap "ntap ring bound against the hand calculation" -body {
    with_cases { format %.4f [centra::bound ring -around diffbox -type ntap] }
} -result 14.6496

# Two 1 x 2 boxes pack into 2 x 2 at the least: 3.13 x 3.13 = 9.7969 um2.
test ring-bound-two "two children pack before the ring is added" -body {
    with_cases { format %.4f [centra::bound ring -around {diffbox diffbox} -type ptap] }
} -result 9.7969

cleanupTests
