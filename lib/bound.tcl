# ====================================================================
# bound.tcl
# Lower bounds on primitive area from the rule values
# ====================================================================

# Each bound adds up the areas of shapes that every legal drawing must
# hold and that cannot overlap: diffusion rows with their gates, contact
# columns and ends, and one tap.  No routing is counted, so a drawn cell
# can never be smaller.  Results are in um2.

proc centra::bound {primitive args} {
    variable ${primitive}_spec
    if {![info exists ${primitive}_spec]} {
        error "centra: no bound for primitive '$primitive'"
    }
    set opts [centra::options $primitive $args [set ${primitive}_spec]]
    if {$primitive eq "quad"} {
        set opts [centra::quad_check probe $opts $args]
    }
    return [centra::bound_$primitive $opts]
}

# Length of one diffusion row of n fingers of length l, contacted on
# every source and drain, in nm.
proc centra::row_length {fingers l} {
    set pitch [expr {$l + 2 * [centra::r licon.11] + [centra::r licon.1]}]
    set end   [expr {[centra::r licon.5a] + [centra::r licon.1] / 2}]
    return [expr {2 * $end + $fingers * $pitch}]
}

# The least tap: one licon with the tap enclosures of licon.7 and licon.5a.
proc centra::tap_area {} {
    set x [expr {[centra::r licon.1] + 2 * [centra::r licon.7]}]
    set y [expr {[centra::r licon.1] + 2 * [centra::r licon.5a]}]
    return [expr {$x * $y}]
}

proc centra::bound_pair {opts} {
    set w [centra::nm [dict get $opts -w]]
    set l [centra::nm [dict get $opts -l]]
    set fingers [expr {2 * [dict get $opts -nf] + 2 * [dict get $opts -dummies]}]
    set height [expr {$w + 2 * [centra::r poly.8]}]
    set area [expr {[centra::row_length $fingers $l] * $height + [centra::tap_area]}]
    return [expr {$area / 1.0e6}]
}

proc centra::bound_quad {opts} {
    set w  [centra::nm [dict get $opts -w]]
    set l  [centra::nm [dict get $opts -l]]
    set l2 [centra::nm [dict get $opts -l2]]
    set upper [expr {[dict get $opts -nf] + 2}]
    set lower [expr {[dict get $opts -nf2] + 2}]
    set height [expr {$w + 2 * [centra::r poly.8]}]
    set rows [expr {[centra::row_length $upper $l] + [centra::row_length $lower $l2]}]
    set area [expr {2 * $rows * $height + [centra::tap_area]}]
    return [expr {$area / 1.0e6}]
}

# The enclosed cells' boxes, packed into the least rectangle W x H that
# holds them (W and H at least the widest and tallest box, W H at least
# their summed area), then the ring's clearance and width all round.  The
# clearance is the least that any cell needs on any side.
proc centra::bound_ring {opts} {
    centra::ring_inputs $opts
    set type [dict get $opts -type]

    set boxes {}
    foreach cell [dict get $opts -around] {
        lappend boxes [centra::mag_extents [dict get [centra::mag_flat $cell] rects]]
    }
    set filled [centra::ring_filled $type $boxes]
    set rules  [centra::ring_rules $type $filled 0]

    set area 0.0
    set widest 0
    set tallest 0
    set clear {}
    foreach extents $boxes {
        lassign [dict get $extents all] x1 y1 x2 y2
        set area    [expr {$area + double($x2 - $x1) * ($y2 - $y1)}]
        set widest  [expr {max($widest, $x2 - $x1)}]
        set tallest [expr {max($tallest, $y2 - $y1)}]
        foreach side [centra::ring_clearance $extents $rules] {
            set clear [expr {$clear eq "" ? $side : min($clear, $side)}]
        }
    }

    if {double($widest) * $tallest >= $area} {
        set width  $widest
        set height $tallest
    } else {
        set width  [expr {min(max(sqrt($area), $widest), $area / $tallest)}]
        set height [expr {$area / $width}]
    }
    set ring [expr {2 * ($clear + [centra::ring_outside $type $filled])}]
    return [expr {($width + $ring) * ($height + $ring) / 1.0e6}]
}

# Each device holds its channel with the poly.7 diffusion ends on both
# sides and its poly.8 endcaps.  A dummy's ends may share the Z
# diffusion of its device, so only its channel and endcaps count.  A
# pfet's channel and ends lie in n-well that stands difftap.8 past them
# on every side; the dummy may lie in that margin, so the pfet counts
# the larger of the two.  Each body type adds one tap.
proc centra::bound_switch {opts} {
    set w [centra::nm [dict get $opts -w]]
    set l [centra::nm [dict get $opts -l]]
    set main [string index [dict get $opts -dev] 0]
    set types [list $main]
    if {[dict get $opts -tgate]} {
        lappend types [expr {$main eq "n" ? "p" : "n"}]
    }

    set ends    [expr {$l + 2 * [centra::r poly.7]}]
    set endcaps [expr {2 * [centra::r poly.8] * $l}]
    set device  [expr {$ends * $w + $endcaps}]
    set dummy   [expr {[dict get $opts -dummies] * ($l * ($w / 2) + $endcaps)}]
    set margin  [expr {2 * [centra::r difftap.8]}]
    set well    [expr {($ends + $margin) * ($w + $margin)}]

    set area 0
    foreach type $types {
        set part [expr {$device + $dummy}]
        if {$type eq "p"} {
            set part [expr {max($part, $well)}]
        }
        set area [expr {$area + $part + [centra::tap_area]}]
    }
    return [expr {$area / 1.0e6}]
}
