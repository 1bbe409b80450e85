# ====================================================================
# tvc_layout.test
# Placement and wiring helpers of the converter's layout
# ====================================================================

source [file join $root blocks tvc place.tcl]

# A cell given by hand in place of one read from a built .mag.
proc fake_cell {name rects labels extent} {
    dict set tvc::shapes $name [dict create rects $rects labels $labels extent $extent]
}

proc fresh {} {
    centra::begin
    set tvc::placed [dict create]
    set tvc::shapes [dict create]
}

# --- Orientations ---------------------------------------------------------
# The point (3, 5) under each of Magic's orientations, as Magic wrote
# their transforms (a b c d e f) when cells were placed with getcell.
test tvc-matrix "each orientation moves a point as Magic's transform does" -body {
    lmap orient {0 90 180 270 v 90v 180v 270h} {
        lassign [tvc::matrix $orient] a b d e
        list $orient [expr {$a * 3 + $b * 5}] [expr {$d * 3 + $e * 5}]
    }
} -result {{0 3 5} {90 5 -3} {180 -3 -5} {270 -5 3} {v 3 -5} {90v 5 3} {180v -3 5} {270h -5 -3}}

test tvc-mirrored "an orientation and its mirror differ by y -> -y" -body {
    set wrong {}
    foreach orient {0 90 180 270 v 90v 180v 270h} {
        lassign [tvc::matrix $orient] a b d e
        lassign [tvc::matrix [tvc::mirrored $orient]] ma mb md me
        if {[list $ma $mb $md $me] ne [list $a $b [expr {-$d}] [expr {-$e}]]} {
            lappend wrong $orient
        }
    }
    set wrong
} -result {}

test tvc-matrix-unknown "an orientation Magic does not name is refused" -body {
    list [refused {tvc::matrix 45}] [refused {tvc::mirrored h}] [refused {centra::use cell x 0 0 45}]
} -match glob -result {{*45*} {*h*} {*no orientation named 45*}}

# --- Placed boxes -----------------------------------------------------------
test tvc-moved-270 "a box of a cell turned by 270 degrees, by hand" -setup fresh -body {
    fake_cell c {} {} {0 0 20 10}
    tvc::place c i 270 100 -50
    list [tvc::moved i {0 0 20 10}] [tvc::extent i] [lindex $centra::uses 0]
} -result {{90 -50 100 -30} {90 -50 100 -30} {c i 100 -50 270}}

test tvc-moved-mirror "a cell and its mirror image about y = 0" -setup fresh -body {
    fake_cell c {} {} {0 0 20 10}
    tvc::place c a 0 40 -30
    tvc::place c b v 40 30
    list [tvc::moved a {2 3 6 9}] [tvc::moved b {2 3 6 9}]
} -result {{42 -27 46 -21} {42 21 46 27}}

test tvc-label "a port's label box follows the placement, a missing port is refused" -setup fresh -body {
    fake_cell c {} {{Z metal1 40 0 60 100 port}} {0 0 100 100}
    tvc::place c i 90 0 0
    list [tvc::label i Z] [refused {tvc::label i Q}]
} -result {{metal1 {0 -60 100 -40}} {tvc: c has no port Q}}

# The piece grows from the label through every touching rectangle of its
# layer, and no further.
test tvc-piece "the connected piece of a port's layer" -setup fresh -body {
    fake_cell c {
        {metal3 0 0 10 100} {metal3 10 90 50 100} {metal3 50 90 60 300}
        {metal3 100 0 110 100} {metal2 0 0 500 10}
    } {{S metal3 0 40 10 50 port}} {0 0 500 300}
    tvc::place c i 0 0 0
    list [tvc::piece i S] [refused {tvc::piece i Q}]
} -result {{0 0 60 300} {tvc: c has no port Q}}

# --- Track landings -----------------------------------------------------------
# Via3s on a spine at y = -40 and -10 below the axis and 30 above it: the
# landing nearest the axis on the asked side is taken, whichever comes
# first in the file; a side with none is refused.
foreach {name order} {near-first {-10 -40 30} near-last {-40 -10 30}} {
    test tvc-track-$name "the landing nearest the axis, listed $name" -setup fresh -body {
        set rects {}
        foreach y $order {
            lappend rects [list via3 0 [expr {$y - 2}] 4 [expr {$y + 2}]]
        }
        lappend rects {via3 20 -6 24 -2}
        fake_cell c $rects {{C1A metal4 0 -50 4 50 port}} {0 -50 30 50}
        tvc::place c i 0 0 0
        list [tvc::track i C1A -1 0] [tvc::track i C1A 1 0]
    } -result {{-12 -8 0} {28 32 0}}
}

test tvc-track-none "a spine with no landing on one side is refused" -setup fresh -body {
    fake_cell c {{via3 0 -12 4 -8}} {{C2B metal4 0 -50 4 50 port}} {0 -50 30 50}
    tvc::place c i 0 0 0
    refused {tvc::track i C2B 1 0}
} -result {tvc: C2B has no track landing on side 1 of the axis}

# --- Vias and wires -------------------------------------------------------------
test tvc-via "a via2 and its pads, centred" -setup fresh -body {
    tvc::via via2 1000 -500
    set centra::shapes
} -result {{via2 860 -640 1140 -360} {metal2 815 -685 1185 -315} {metal3 750 -750 1250 -250}}

test tvc-via-unknown "a via kind with no pads is refused" -setup fresh -body {
    refused {tvc::via via4 0 0}
} -match glob -result {*via4*}

test tvc-stack "metal1 to metal4 takes a via1, a via2 and a via3" -setup fresh -body {
    tvc::stack 0 0 metal1 metal4
    lsort -unique [lmap shape $centra::shapes {lindex $shape 0}]
} -result {metal1 metal2 metal3 metal4 via1 via2 via3}

test tvc-stripe-via "a via1 on a 0.23 um stripe keeps the enclosures" -setup fresh -body {
    tvc::stripe_via 115 0
    set centra::shapes
} -result {{metal1 -15 -160 245 160} {via1 -15 -130 245 130} {metal2 -45 -160 275 160}}

test tvc-wires "horizontal and vertical wires in either direction" -setup fresh -body {
    tvc::hwire metal3 500 100 0 500
    tvc::vwire metal4 0 300 -300 500
    set centra::shapes
} -result {{metal3 100 -250 500 250} {metal4 -250 -300 250 300}}

# --- Labels ---------------------------------------------------------------------
test tvc-plain-label "a plain label is kept apart from the ports" -setup fresh -body {
    centra::port VC2A metal4 0 0 10 10
    centra::name VC1A metal4 20 0 30 10
    set centra::labels
} -result {{VC2A metal4 0 0 10 10 port} {VC1A metal4 20 0 30 10 plain}}

# --- Switch ties and pads ----------------------------------------------------------
test tvc-own "a port's box in the cell's own coordinates, a missing one refused" -setup fresh -body {
    fake_cell c {} {{A metal1 10 115 240 15885 port}} {0 0 1000 16000}
    list [tvc::own c A] [refused {tvc::own c VDD}]
} -result {{10 115 240 15885} {tvc: c has no port VDD}}

# The stripe A (10..240, from y 115) and the rail VDD (85..1095 at
# -835..-605), joined round the left side, in a cell mirrored about y = 0.
test tvc-tie "the A stripe joined to the body rail, mirrored with its cell" -setup fresh -body {
    fake_cell c {} {{A metal1 10 115 240 15885 port} {VDD metal1 85 -835 1095 -605 port}} {0 -900 1100 16000}
    tvc::place c i v 0 0
    tvc::tie i VDD
    set centra::shapes
} -result {{metal1 -450 -415 -200 835} {metal1 -450 605 135 835} {metal1 -450 -415 60 -115}}

test tvc-pad "a via1 on a gate pad, on the grid, with the pad's centre" -setup fresh -body {
    fake_cell c {} {{G metal1 120 -435 485 -205 port}} {0 -900 1100 16000}
    tvc::place c i 0 1000 2000
    list [tvc::pad i G] $centra::shapes
} -result {{1300 1680} {{metal1 1140 1550 1460 1810} {via1 1170 1550 1430 1810} {metal2 1140 1520 1460 1840}}}
