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

# --- Wide metal, hand cases ---------------------------------------------
# huge_met is 3000 nm, so a square of 3000 is not wide and one of 3005,
# the next on the 5 nm grid, is.
proc metal1 {args} {
    lmap box $args {list metal1 {*}$box}
}

test wide-limit "a 3000 nm square is not wide, a 3005 nm square is" -body {
    list [centra::wide_metal [metal1 {0 0 3000 3000}] m1] \
         [lindex [centra::wide_metal [metal1 {0 0 3005 3005}] m1] 0 0]
} -result {{} {0 0 3005 3005}}

test wide-strip "metal wide in one direction only is not wide" -body {
    centra::wide_metal [metal1 {0 0 3000 20000} {0 0 20000 3000}] m1
} -result {}

test wide-tiles "a plate split into tiles and contacts is wide as a whole" -body {
    set rects [metal1 {0 0 2000 4000} {2170 0 4000 4000} {2000 0 2170 1000} {2000 1170 2170 4000}]
    lappend rects {viali 2000 1000 2170 1170}
    lindex [centra::wide_metal $rects m1] 0 0
} -result {0 0 4000 4000}

test wide-frame "a frame of 1000 nm sides around a hole is not wide" -body {
    centra::wide_metal [metal1 {0 0 8000 1000} {0 7000 8000 8000} {0 1000 1000 7000} {7000 1000 8000 7000}] m1
} -result {}

test wide-corners "squares touching at a corner are each wide, the box spans both" -body {
    list [lindex [centra::wide_metal [metal1 {0 0 4000 4000} {4000 4000 8000 8000}] m1] 0 0] \
         [lindex [centra::wide_metal [metal1 {4000 4000 8000 8000} {0 0 4000 4000}] m1] 0 0]
} -result {{0 0 8000 8000} {0 0 8000 8000}}

# The wide part of an L is the square at its corner and the arm beyond,
# whichever order the arms come in.
test wide-l "the wide part of an L with one thick arm" -body {
    list [lindex [centra::wide_metal [metal1 {0 0 4000 4000} {0 4000 1000 9000}] m1] 0 0] \
         [lindex [centra::wide_metal [metal1 {0 4000 1000 9000} {0 0 4000 4000}] m1] 0 0]
} -result {{0 0 4000 4000} {0 0 4000 4000}}

foreach {name class gap count} {
    wide-m1-near  m1 275 1
    wide-m1-rule  m1 280 0
    wide-m2-near  m2 275 1
    wide-m2-rule  m2 280 0
    wide-m3-near  m3 395 1
    wide-m3-rule  m3 400 0
} {
    set layer [dict get {m1 metal1 m2 metal2 m3 metal3} $class]
    test $name "$layer $gap nm from a wide plate" -body {
        set rects [list [list $layer 0 0 4000 4000] [list $layer [expr {4000 + $gap}] 0 [expr {5000 + $gap}] 4000]]
        llength [centra::wide_spacing $rects $class]
    } -result $count
}

test wide-diagonal "corner to corner is Euclidean: 195 x 195 is near, 200 x 200 is not" -body {
    list [lindex [centra::wide_spacing [metal1 {0 0 4000 4000} {4195 4195 5000 5000}] m1] 0 2] \
         [centra::wide_spacing [metal1 {0 0 4000 4000} {4200 4200 5000 5000}] m1]
} -result {276 {}}

test wide-own-group "metal joined to the wide plate is not measured against it" -body {
    centra::wide_spacing [metal1 {0 0 4000 4000} {4000 0 4140 200}] m1
} -result {}

test wide-narrow-only "narrow metal at m1.2 is not reported" -body {
    centra::wide_spacing [metal1 {0 0 3000 4000} {3140 0 4000 4000}] m1
} -result {}

test wide-garbled "a garbled rect fails" -body {
    list [refused {centra::wide_metal {{metal1 0 0 4000}} m1}] \
         [refused {centra::wide_metal {{metal1 0 0 4000 four}} m1}]
} -match glob -result {{*garbled rect*} {*garbled rect*}}

test wide-no-class "a class without a wide-metal rule fails" -body {
    refused {centra::wide_spacing [metal1 {0 0 4000 4000}] li}
} -match glob -result "*li has no wide-metal rule*"

test wide-classes "wide metal keeps the wide spacing to its own class, both ways round" -body {
    lmap {a b} {m1 m1  m1wide m1  m1 m1wide  m1wide m1wide  m2wide m2  m3 m3wide  m4wide m4  m1wide m2} {
        centra::class_spacing $a $b 0
    }
} -result {140 280 280 280 280 400 400 {}}

# --- Body bars -----------------------------------------------------------
# bodywide has its 1 um body rail 0.2 um beside a 4 um plate that rises
# above it: m1.2 would let a bar up, m1.3ab does not.  bodynarrow has a
# 2 um strip in the plate's place.
proc child_of {cell} {
    set rects [dict get [centra::mag_flat $cell] rects]
    dict create rects $rects extents [centra::mag_extents $rects] offset {0 0}
}

test bar-wide-neighbour "a bar keeps m1.3ab from wide metal, so it turns down" -body {
    with_cases {
        list [centra::bar_side [list [child_of bodywide]] {0 0 1000 230}] \
             [centra::bar_side [list [child_of bodynarrow]] {0 0 1000 230}]
    }
} -result {down up}

test bar-span "a bar is centred on its port and no wider than huge_met" -body {
    list [centra::bar_span {0 0 16250 230}] [centra::bar_span {0 0 3000 230}] \
         [centra::bar_span {0 0 3005 230}] [centra::bar_span {-2105 0 2105 230}]
} -result {{6625 9625} {0 3000} {0 3000} {-1500 1500}}

test bar-boxed "a body port with metal1 above and below is refused" -body {
    with_cases {
        refused {centra::ring r_boxed -around boxed -type ptap}
    }
} -match glob -result "*boxed has metal1 above and below its body port B*"

test bar-boxed-nothing-written "the refused ring leaves no file" -body {
    with_cases {
        refused {centra::ring r_boxed -around boxed -type ptap}
        glob -nocomplain -directory $centra::outdir r_*
    }
} -result {}

# --- Placement next to wide metal ----------------------------------------
# plate is a 4 x 4 um metal1 plate, strip a 1 x 4 um strip.  Cells sit
# m1.3ab apart when one holds wide metal and m1.2 apart when neither
# does, and the strap clears them by the same.
proc placed_gap {cells} {
    with_cases {
        set opts [centra::ring_check r [centra::options ring [list -around $cells] $centra::ring_spec]]
        set children [centra::ring_children $opts]
    }
    lassign $children first second
    set left  [lindex [centra::moved [dict get $first extents all] [dict get $first offset]] 2]
    set right [lindex [centra::moved [dict get $second extents all] [dict get $second offset]] 0]
    expr {$right - $left}
}

test place-wide "cells with wide metal sit m1.3ab apart, in either order" -body {
    list [placed_gap {plate strip}] [placed_gap {strip plate}] [placed_gap {strip strip}] [placed_gap {plate plate}]
} -result {280 280 140 280}

# --- Placement by implant ------------------------------------------------
# Magic grows nsdm and psdm 0.125 past every diffusion and tap, so cells
# at diff/tap spacing (0.27) leave their implants 0.02 apart.  The same
# implant merges across the gap.  Diffusion of one implant keeps 0.38 +
# 2 x 0.125 = 0.63 from the other's in the next cell.  diffbox is 1 x 2
# um of ndiff and pbox the same of pdiff.  shorttap is 1 um wide, ndiff
# over a ptap, and talltap 2 um wide and 8 um tall, a ptap strip between
# two ndiff boxes, as the sweep's small switch beside its quad.
test place-implant-classes "diffusion is classed by the implant Magic grows around it" -body {
    lmap type {ndiffc pdiffc psubdiffcont nsubdiffcont nmos pmoshvt mvnsubdiff mvpdiff mvpsubdiff nokit_diff} {
        lsearch -all -inline -regexp [centra::layer_classes $type] {imp$}
    }
} -result {nimp pimp pimp nimp nimp pimp nimp pimp pimp {nimp pimp}}

test place-implant-spacing "nimp and pimp keep 630 apart, either way round, and each kind keeps none from itself" -body {
    lmap {a b} {nimp pimp  pimp nimp  nimp nimp  pimp pimp} {
        centra::class_spacing $a $b 0
    }
} -result {630 630 {} {}}

test place-implant "cells sit 0.27 apart on one implant and 0.63 apart on two, in either order" -body {
    list [placed_gap {diffbox diffbox}] [placed_gap {pbox pbox}] \
         [placed_gap {diffbox pbox}] [placed_gap {pbox diffbox}] \
         [placed_gap {shorttap talltap}] [placed_gap {talltap shorttap}]
} -result {270 270 630 630 630 630}

# Tap inner edges 0.27 clear of the diffusion, tap 0.17 wide: 0.27 + 1 +
# 0.63 + 2 + 0.27 + 0.34 = 4.51 across, 8 + 0.54 + 0.34 = 8.88 high.
proc ring_span {cells} {
    with_cases {
        set opts [centra::ring_check r [centra::options ring [list -around $cells] $centra::ring_spec]]
        lassign [centra::ring_shapes $opts [centra::ring_children $opts]] x1 y1 x2 y2
    }
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

test place-implant-ring "the ring around a short and a tall cell has one size in either order" -body {
    list [ring_span {shorttap talltap}] [ring_span {talltap shorttap}]
} -result {{4510 8880} {4510 8880}}

proc strap_gap {cell} {
    with_cases {
        set opts [centra::ring_check r [centra::options ring [list -around $cell] $centra::ring_spec]]
        set children [centra::ring_children $opts]
        lassign [centra::ring_shapes $opts $children] x1 y1 x2 y2
    }
    set top [lindex [dict get [lindex $children 0] extents all] 3]
    set low $y2
    foreach shape $centra::shapes {
        lassign $shape layer sx1 sy1 sx2 sy2
        if {$layer eq "metal1" && $sy2 == $y2} { set low [expr {min($low, $sy1)}] }
    }
    expr {$low - ([lindex [dict get [lindex $children 0] offset] 1] + $top)}
}

test strap-wide "the strap clears wide metal by m1.3ab and narrow metal by m1.2" -body {
    list [strap_gap plate] [strap_gap strip]
} -result {280 140}

# --- The example rings, drawn in tclsh ----------------------------------
# Magic is not at hand in tclsh, so emit is stood in for by a writer of
# the shape list under Magic's layer names.  Magic's own file cuts the
# same paint into tiles and names each gate nmos or pmos, which changes
# no class extent and no union of metal.
set magic_names {
    ndc ndiffc  pdc pdiffc  psc psubdiffcont  nsc nsubdiffcont
    pc polycont  mcon viali  psd psubdiff  nsd nsubdiff
}

proc write_mag {name} {
    set scale [centra::r grid]
    set lines {magic {tech sky130A} {magscale 1 2} {timestamp 0}}
    set layers [lsort -unique [lmap shape $centra::shapes {lindex $shape 0}]]
    foreach layer $layers {
        set type [expr {[dict exists $::magic_names $layer] ? [dict get $::magic_names $layer] : $layer}]
        lappend lines "<< $type >>"
        foreach shape $centra::shapes {
            lassign $shape kind x1 y1 x2 y2
            if {$kind ne $layer} continue
            lappend lines "rect [expr {$x1 / $scale}] [expr {$y1 / $scale}] [expr {$x2 / $scale}] [expr {$y2 / $scale}]"
        }
    }
    foreach use $centra::uses {
        lassign $use cell instance x y
        lassign [dict get [centra::mag_extents [dict get [centra::mag_flat $cell] rects]] all] bx1 by1 bx2 by2
        lappend lines "use $cell $instance" "timestamp 0" \
            "transform 1 0 [expr {$x / $scale}] 0 1 [expr {$y / $scale}]" \
            "box [expr {$bx1 / $scale}] [expr {$by1 / $scale}] [expr {$bx2 / $scale}] [expr {$by2 / $scale}]"
    }
    lappend lines "<< labels >>"
    set index 0
    foreach label $centra::labels {
        lassign $label net layer x1 y1 x2 y2
        lappend lines "rlabel $layer [expr {$x1 / $scale}] [expr {$y1 / $scale}] [expr {$x2 / $scale}] [expr {$y2 / $scale}] 0 $net" \
            "port [incr index] nsew"
    }
    lappend lines "<< end >>"
    set channel [open [file join $centra::outdir $name.mag] w]
    puts $channel [join $lines \n]
    close $channel
    return [file join $centra::outdir $name.mag]
}

proc with_writer {script} {
    rename centra::emit centra::emit_magic
    proc centra::emit {name} { write_mag $name }
    set code [catch {uplevel 1 $script} result options]
    rename centra::emit {}
    rename centra::emit_magic centra::emit
    return -options $options $result
}

# Metal1 rects that the ring draws itself, narrowest side first.
proc ring_metal1 {} {
    lmap shape $centra::shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "metal1"} continue
        list [expr {min($x2 - $x1, $y2 - $y1)}] $x1 $y1 $x2 $y2
    }
}

# The example, its reverse and the three-cell ring of the sweep, with
# the ring's own metal1 and extent of each.
proc draw_examples {} {
    global ring_metal ring_boxes
    source [file join $::root signoff sweep.tcl]
    foreach {primitive name options} $centra::sweep {
        if {$name eq "ring_ptap_three"} { set three $options }
    }
    with_writer {
        centra::pair xp -dev nfet_01v8 -w 5 -l 0.15 -nf 16 -pattern ABBA -dummies 1
        centra::quad xq -dev nfet_01v8 -w 5 -l 0.15 -cross 1
        foreach cell [dict get $three -around] {
            foreach {primitive name options} $centra::sweep {
                if {$name eq $cell} { centra::$primitive $name {*}$options }
            }
        }
        foreach {name around} [list xg {xp xq} xg_reverse {xq xp} ring_ptap_three [dict get $three -around]] {
            centra::ring $name -around $around -type ptap
            dict set ring_metal $name [ring_metal1]
            dict set ring_boxes $name [centra::extent]
        }
    }
}

set drawn [makeDirectory rings]
set ring_metal {}
set ring_boxes {}

test join-draw "the example rings are drawn in tclsh" -setup {
    set saved_outdir $centra::outdir
    set centra::outdir $drawn
} -body {
    draw_examples
    lsort [dict keys $ring_boxes]
} -cleanup {
    set centra::outdir $saved_outdir
} -result {ring_ptap_three xg xg_reverse}

foreach ring {xg xg_reverse ring_ptap_three} {
    test join-$ring-wide "$ring holds no metal wider than huge_met, so no m1.3ab, m2.3ab or m3.3cd" -body {
        set saved_outdir $centra::outdir
        set centra::outdir $drawn
        set code [catch {centra::mag_flat $ring} flat]
        set centra::outdir $saved_outdir
        if {$code} { error $flat }
        set rects [dict get $flat rects]
        list [centra::wide_metal $rects m1] [centra::wide_spacing $rects m1] \
             [centra::wide_spacing $rects m2] [centra::wide_spacing $rects m3]
    } -result {{} {} {} {}}

    test join-$ring-bars "every metal1 rect of $ring is at most huge_met across" -body {
        lmap rect [dict get $ring_metal $ring] {
            if {[lindex $rect 0] <= [centra::r huge_met]} continue
            set rect
        }
    } -result {}
}

test join-orders "the example ring has one size in either order" -body {
    lassign [dict get $ring_boxes xg] ax1 ay1 ax2 ay2
    lassign [dict get $ring_boxes xg_reverse] bx1 by1 bx2 by2
    list [expr {$ax2 - $ax1 == $bx2 - $bx1}] [expr {$ay2 - $ay1 == $by2 - $by1}]
} -result {1 1}

test join-bars-cut "the pair's 16 um body rail is joined by a bar of huge_met" -body {
    lsearch -all -inline -index 0 -integer [dict get $ring_metal xg] [centra::r huge_met]
} -match glob -result {?*}

# The sweep's small switch and bench quad, the case that gave nsdm.2 and
# psdm.2 slivers between them, leave 0.38 between unlike implants.
proc implant_gap {children} {
    set grow [centra::r psd.5a]
    set least {}
    foreach first [lrange $children 0 end-1] second [lrange $children 1 end] {
        foreach {a b} {nimp pimp pimp nimp} {
            if {![dict exists $first extents $a] || ![dict exists $second extents $b]} continue
            set left  [lindex [centra::moved [dict get $first extents $a] [dict get $first offset]] 2]
            set right [lindex [centra::moved [dict get $second extents $b] [dict get $second offset]] 0]
            set gap [expr {$right - $left - 2 * $grow}]
            set least [expr {$least eq "" ? $gap : min($least, $gap)}]
        }
    }
    return $least
}

test place-implant-sweep "the small switch and the bench quad keep their implants 0.38 apart, in either order" -setup {
    set saved_outdir $centra::outdir
    set centra::outdir $drawn
} -body {
    set cells {switchn_w0p42_l0p15_t0_d0 quad_bench}
    with_writer {
        foreach {primitive name options} $centra::sweep {
            if {$name in $cells} { centra::$primitive $name {*}$options }
        }
    }
    lmap order [list $cells [lreverse $cells]] {
        set opts [centra::ring_check r [centra::options ring [list -around $order] $centra::ring_spec]]
        implant_gap [centra::ring_children $opts]
    }
} -cleanup {
    set centra::outdir $saved_outdir
} -result {380 380}

removeDirectory rings

cleanupTests
