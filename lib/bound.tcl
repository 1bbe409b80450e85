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
