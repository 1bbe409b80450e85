# ====================================================================
# geometry.test
# Pair shapes drawn without Magic
# ====================================================================

proc shapes_of {layer} {
    lmap shape $centra::shapes {
        if {[lindex $shape 0] ne $layer} continue
        lrange $shape 1 end
    }
}

proc pair_area {options} {
    set opts [centra::options pair $options $centra::pair_spec]
    centra::pair_shapes $opts
    lassign [centra::extent] x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1) / 1.0e6}
}

# Islands of finger owners.  ABAB and AABB are one diffusion of units
# of two fingers; ABBA is the finger order A B B A ... and its complement
# in a second diffusion.
test pattern-orders "finger orders of the three patterns" -body {
    list [centra::pattern ABAB 2] [centra::pattern ABBA 2] [centra::pattern ABBA 6] [centra::pattern AABB 4]
} -result {{{A A B B}} {{A B} {B A}} {{A B B A A B} {B A A B B A}} {{A A A A B B B B}}}

# A finger of A must meet the diffusion ends as some finger of B does:
# in one diffusion the finger at i and the one at n-1-i belong to
# different devices, in two diffusions the fingers at the same place.
test pattern-twins "every finger has a twin of the other device at the same diffusion ends" -body {
    set bad {}
    foreach {pattern nf} {ABAB 2 ABAB 10 ABBA 2 ABBA 4 ABBA 6 ABBA 16 AABB 4 AABB 32} {
        set islands [centra::pattern $pattern $nf]
        if {[llength $islands] == 1} {
            set order [lindex $islands 0]
            set twins [lreverse $order]
        } else {
            lassign $islands order twins
        }
        foreach finger $order twin $twins {
            if {$finger eq $twin} { lappend bad $pattern$nf; break }
        }
        foreach device {A B} {
            if {[llength [lsearch -all [concat {*}$islands] $device]] != $nf} { lappend bad $pattern$nf-$device }
        }
    }
    set bad
} -result {}

test pair-grid "every edge of a pair lies on the 5 nm grid" -body {
    centra::pair_shapes [centra::options pair {-w 0.97 -l 0.33 -nf 8 -pattern ABBA -dummies 2} $centra::pair_spec]
    set off 0
    foreach shape $centra::shapes {
        foreach value [lrange $shape 1 end] {
            if {$value % 5} { incr off }
        }
    }
    set off
} -result 0

# ABBA at nf 8: X = ABBAABBA in one diffusion and BAABBAAB in the other,
# nine active columns each, the inner seven contactable.  In X, A's
# fingers 0, 3, 4 and 7 touch inner columns 1, 3, 4, 5 and 7 (5 contacts)
# and B's fingers 1, 2, 5 and 6 touch 1, 2, 3, 5, 6 and 7 (6); the other
# diffusion gives A 6 and B 5.  Each of the 4 dummy runs of 2 fingers has
# a contact a finger on each of 2 pad rows: 22 + 16 = 38.
test pair-gate-contacts "gate contacts of an ABBA pair, counted by hand" -body {
    centra::pair_shapes [centra::options pair {-w 1 -nf 8 -pattern ABBA -dummies 2} $centra::pair_spec]
    llength [shapes_of pc]
} -result 38

test pair-vias "one via a contacted column on its own track" -body {
    centra::pair_shapes [centra::options pair {-w 1 -nf 8 -pattern ABBA -dummies 1} $centra::pair_spec]
    llength [shapes_of via1]
} -result 18

# The centroid of A fingers and of B fingers coincide for ABBA, and sit
# one unit apart for ABAB.
proc finger_centroids {options} {
    set opts [centra::options pair $options $centra::pair_spec]
    set plan [centra::pair_shapes $opts]
    set sum [dict create A 0 B 0]
    foreach gate [dict get $plan gates] {
        lassign $gate x1 x2 owner
        if {$owner ne "dummy"} { dict incr sum $owner [expr {$x1 + $x2}] }
    }
    list [dict get $sum A] [dict get $sum B]
}

test pair-centroid-abba "ABBA centroids coincide" -body {
    set offsets {}
    foreach nf {2 4 6 16} {
        lassign [finger_centroids [list -w 1 -nf $nf -pattern ABBA -dummies 1]] a b
        lappend offsets [expr {$a - $b}]
    }
    set offsets
} -result {0 0 0 0}

test pair-centroid-abab "ABAB centroids differ by one unit pitch" -body {
    lassign [finger_centroids {-w 1 -l 0.15 -nf 8 -pattern ABAB -dummies 1}] a b
    # four A units against four B units, each sum over 8 fingers of 2 x centre
    expr {($b - $a) / 16}
} -result 860

# signoff reported pair_bench.area_um2=121.11 for the two-diffusion ABBA
# drawing (signoff run --only drc,lvs), from the GDS that Magic writes.
test pair-area-signoff "the pair bench cell's extent agrees with signoff's area" -body {
    format %.2f [pair_area {-dev nfet_01v8 -w 5 -l 0.15 -nf 16 -pattern ABBA -dummies 1}]
} -result 121.11

test pair-area-above-bound "every swept pair is at least its bound" -body {
    source [file join $root signoff sweep.tcl]
    set low {}
    foreach {primitive name options} $centra::sweep {
        if {$primitive ne "pair"} continue
        set area  [pair_area $options]
        set bound [centra::bound pair {*}$options]
        if {$area < $bound} { lappend low $name }
    }
    set low
} -result {}

cleanupTests
