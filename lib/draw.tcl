# ====================================================================
# draw.tcl
# Shape list, contact arrays and Magic output
# ====================================================================

# A primitive first collects its shapes as integer nanometre rectangles,
# so that geometry can be tested in plain tclsh.  emit paints the list in
# Magic and saves NAME.mag into centra::outdir.

namespace eval centra {
    variable shapes {}
    variable labels {}
    variable uses   {}
    variable scratches 0

    # paint order: contacts last, so that they are never overwritten
    variable order {
        nwell ndiff pdiff psd nsd poly locali metal1 metal2 metal3
        ndc pdc psc nsc pc mcon via1 via2
    }
}

proc centra::begin {} {
    variable shapes {}
    variable labels {}
    variable uses   {}
}

proc centra::rect {layer x1 y1 x2 y2} {
    variable shapes
    set grid [centra::r grid]
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % $grid} {
            error "centra: $layer edge $value nm is off the $grid nm grid"
        }
    }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$x1 == $x2 || $y1 == $y2} {
        error "centra: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

proc centra::port {net layer x1 y1 x2 y2} {
    variable labels
    lappend labels [list $net $layer $x1 $y1 $x2 $y2]
}

proc centra::use {cell instance x y} {
    variable uses
    lappend uses [list $cell $instance $x $y]
}

# --------------------------------------------------------------------
# Contact arrays
# --------------------------------------------------------------------

# How many cuts of a size and space fit in a span, and where the first
# one starts when the group is centred.  Returns {count start}.
proc centra::fit {low high size space} {
    set span [expr {$high - $low}]
    set count [expr {($span + $space) / ($size + $space)}]
    if {$count < 1} {
        return [list 0 $low]
    }
    set used  [expr {$count * $size + ($count - 1) * $space}]
    set start [expr {$low + ($span - $used) / 2}]
    set grid  [centra::r grid]
    set start [expr {$start - ($start % $grid)}]
    return [list $count $start]
}

# Cuts of a contact type over a rectangle, centred in both directions.
# Returns the number of cuts placed.
proc centra::cuts {type x1 y1 x2 y2 size space} {
    lassign [centra::fit $x1 $x2 $size $space] nx sx
    lassign [centra::fit $y1 $y2 $size $space] ny sy
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$sx + $i * ($size + $space)}]
            set y [expr {$sy + $j * ($size + $space)}]
            centra::rect $type $x $y [expr {$x + $size}] [expr {$y + $size}]
        }
    }
    return [expr {$nx * $ny}]
}

# --------------------------------------------------------------------
# Body ties
# --------------------------------------------------------------------

# Diffusion, its contact, the body tap and the tap's contact of a device.
proc centra::layers {device} {
    if {$device eq "pfet_01v8"} {
        return {pdiff pdc nsd nsc}
    }
    return {ndiff ndc psd psc}
}

# One n-well over every pdiff and ntap of the cell, at the enclosure of
# difftap.8.
proc centra::well {} {
    set enclose [centra::r difftap.8]
    lassign [centra::bbox [list pdiff nsd]] x1 y1 x2 y2
    centra::rect nwell [expr {$x1 - $enclose}] [expr {$y1 - $enclose}] [expr {$x2 + $enclose}] [expr {$y2 + $enclose}]
}

# Tap rails from left to right at each y of ys, with licons, li, mcons
# and a metal1 rail of half height rail, joined by metal1 columns of half
# width half at each x of sides.  Returns the rails' y extent.
proc centra::body_rails {tap contact left right ys sides half rail} {
    set tapc  [expr {[centra::r licon.1] / 2 + [centra::r licon.5a]}]
    set chalf [expr {[centra::r ct.1] / 2}]
    set edge  [centra::r licon.7]
    foreach y $ys {
        centra::rect $tap $left [expr {$y - $tapc}] $right [expr {$y + $tapc}]
        centra::cuts $contact [expr {$left + $edge}] [expr {$y - $chalf}] [expr {$right - $edge}] [expr {$y + $chalf}] \
            [centra::r licon.1] [centra::r licon.2]
        centra::rect locali $left [expr {$y - $chalf}] $right [expr {$y + $chalf}]
        centra::cuts mcon [expr {$left + [centra::r m1.5]}] [expr {$y - $chalf}] [expr {$right - [centra::r m1.5]}] [expr {$y + $chalf}] \
            [centra::r ct.1] [centra::r ct.2]
        centra::rect metal1 $left [expr {$y - $rail}] $right [expr {$y + $rail}]
    }
    set low  [expr {[tcl::mathfunc::min {*}$ys] - $rail}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $rail}]
    foreach x $sides {
        centra::rect metal1 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
    return [list $low $high]
}

# --------------------------------------------------------------------
# Queries
# --------------------------------------------------------------------

proc centra::bbox {{layers {}}} {
    variable shapes
    set box {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {[llength $layers] && $layer ni $layers} continue
        if {![llength $box]} {
            set box [list $x1 $y1 $x2 $y2]
            continue
        }
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($bx1,$x1)}] [expr {min($by1,$y1)}] \
                      [expr {max($bx2,$x2)}] [expr {max($by2,$y2)}]]
    }
    return $box
}

# Bounding box of the cell as Magic writes it: the select implants
# that Magic adds around every diffusion and tap are counted.
proc centra::extent {} {
    variable shapes
    set grow [centra::r psd.5a]
    lassign [centra::bbox] x1 y1 x2 y2
    foreach shape $shapes {
        lassign $shape layer sx1 sy1 sx2 sy2
        if {$layer ni {ndiff pdiff psd nsd}} continue
        set x1 [expr {min($x1, $sx1 - $grow)}]
        set y1 [expr {min($y1, $sy1 - $grow)}]
        set x2 [expr {max($x2, $sx2 + $grow)}]
        set y2 [expr {max($y2, $sy2 + $grow)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc centra::count {layer} {
    variable shapes
    set n 0
    foreach shape $shapes {
        if {[lindex $shape 0] eq $layer} { incr n }
    }
    return $n
}

# --------------------------------------------------------------------
# Magic output
# --------------------------------------------------------------------

proc centra::in_magic {} {
    return [expr {[info commands ::magic::paint] ne ""}]
}

proc centra::um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc centra::emit {name} {
    variable shapes
    variable labels
    variable uses
    variable order
    variable outdir

    if {![centra::in_magic]} {
        error "centra: drawing $name needs Magic with the sky130A technology"
    }
    file mkdir $outdir
    set here [pwd]
    cd $outdir

    # Draw into a scratch cell, so that an old NAME.mag on disk or a
    # cell of the same name in memory is never painted over.
    variable scratches
    set scratch centra_scratch_[incr scratches]
    if {[lsearch -exact [magic::cellname list allcells] $name] >= 0} {
        magic::cellname delete $name
    }
    magic::load $scratch -silent
    magic::drc off

    foreach use $uses {
        lassign $use cell instance x y
        magic::box values [centra::um $x] [centra::um $y] [centra::um $x] [centra::um $y]
        magic::getcell $cell child 0 0
        magic::identify $instance
    }

    foreach layer $order {
        foreach shape $shapes {
            lassign $shape kind x1 y1 x2 y2
            if {$kind ne $layer} continue
            magic::box values [centra::um $x1] [centra::um $y1] [centra::um $x2] [centra::um $y2]
            magic::paint $layer
        }
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ni $order} {
            error "centra: layer [lindex $shape 0] has no place in the paint order"
        }
    }

    set index 0
    foreach label $labels {
        lassign $label net layer x1 y1 x2 y2
        magic::box values [centra::um $x1] [centra::um $y1] [centra::um $x2] [centra::um $y2]
        magic::label $net c $layer
        magic::port make [incr index]
    }

    magic::select top cell
    magic::save $name
    magic::drc on
    cd $here
    return [file join $outdir $name.mag]
}
