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

# --- Bound, worked by hand ----------------------------------------------
# The child diffbox is one ndiff box of 1 x 2 um.  A ptap ring keeps
# difftap.3 (0.27) from it and is one licon (0.17) wide: (1 + 0.88) x
# (2 + 0.88) = 5.4144 um2.
test ring-bound-ptap "ptap ring bound against the hand calculation" -body {
    with_cases { format %.4f [centra::bound ring -around diffbox -type ptap] }
} -result 5.4144

# An n-well guard ring keeps its well 0.34 from the ndiff, and the well
# stands 0.18 past the tap: clearance 0.52, outside max(0.84 - 0.18,
# 0.17 + 0.18) = 0.66, so (1 + 2.36) x (2 + 2.36) = 14.6496 um2.
test ring-bound-ntap "ntap ring bound against the hand calculation" -body {
    with_cases { format %.4f [centra::bound ring -around diffbox -type ntap] }
} -result 14.6496

# Two 1 x 2 boxes pack into 2 x 2 at the least: 2.88 x 2.88 = 8.2944 um2.
test ring-bound-two "two children pack before the ring is added" -body {
    with_cases { format %.4f [centra::bound ring -around {diffbox diffbox} -type ptap] }
} -result 8.2944

cleanupTests
