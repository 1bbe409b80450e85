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

# Unit orders: ABBA mirrors into BAAB, and in every order the unit at i
# and the unit at 2n-1-i belong to different devices.
test pattern-orders "unit orders of the three patterns" -body {
    list [centra::pattern ABAB 2] [centra::pattern ABBA 4] [centra::pattern AABB 2]
} -result {{A B A B} {A B B A B A A B} {A A B B}}

test pattern-mirror "every order is the complement of its mirror image" -body {
    set bad {}
    foreach {pattern units} {ABAB 1 ABAB 5 ABBA 4 ABBA 16 AABB 2 AABB 16} {
        set order [centra::pattern $pattern $units]
        foreach unit $order mirror [lreverse $order] {
            if {$unit eq $mirror} { lappend bad $pattern$units; break }
        }
        if {[llength $order] != 2 * $units} { lappend bad $pattern$units-length }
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

test pair-gate-contacts "one poly contact a drain column and one a dummy finger and pad row" -body {
    centra::pair_shapes [centra::options pair {-w 1 -nf 8 -pattern ABBA -dummies 2} $centra::pair_spec]
    llength [shapes_of pc]
} -result [expr {8 + 2 * 2 * 2}]

test pair-vias "one via a contacted column on its own track" -body {
    centra::pair_shapes [centra::options pair {-w 1 -nf 8 -pattern ABBA -dummies 1} $centra::pair_spec]
    llength [shapes_of via1]
} -result 17

# The centroid of A fingers and of B fingers coincide for ABBA, and sit
# one unit apart for ABAB.
proc finger_centroids {options} {
    set opts [centra::options pair $options $centra::pair_spec]
    set row [centra::pair_shapes $opts]
    set units [centra::pattern [dict get $opts -pattern] [expr {[dict get $opts -nf] / 2}]]
    set gates [dict get $row gates]
    set dummies [dict get $opts -dummies]
    set sum [dict create A 0 B 0]
    set index 0
    foreach unit $units {
        foreach j [list [expr {$dummies + 2 * $index}] [expr {$dummies + 2 * $index + 1}]] {
            lassign [lindex $gates $j] x1 x2
            dict incr sum $unit [expr {$x1 + $x2}]
        }
        incr index
    }
    list [dict get $sum A] [dict get $sum B]
}

test pair-centroid-abba "ABBA centroids coincide" -body {
    lassign [finger_centroids {-w 1 -nf 8 -pattern ABBA -dummies 1}] a b
    expr {$a - $b}
} -result 0

test pair-centroid-abab "ABAB centroids differ by one unit pitch" -body {
    lassign [finger_centroids {-w 1 -l 0.15 -nf 8 -pattern ABAB -dummies 1}] a b
    # four A units against four B units, each sum over 8 fingers of 2 x centre
    expr {($b - $a) / 16}
} -result 860

# signoff reported pair_bench.area_um2=110.98 in the first CI run of the
# sweep, from the GDS that Magic writes.
test pair-area-signoff "the pair bench cell's extent agrees with signoff's area" -body {
    format %.2f [pair_area {-dev nfet_01v8 -w 5 -l 0.15 -nf 16 -pattern ABBA -dummies 1}]
} -result 110.98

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
