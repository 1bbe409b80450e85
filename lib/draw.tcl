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
        metal4 metal5 mimcap mimcap2
        ndc pdc psc nsc pc mcon via1 via2 via3 via4 mimcapcontact mimcap2contact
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
    lappend labels [list $net $layer $x1 $y1 $x2 $y2 port]
}

# A label that names a net inside the cell without making it a port.
proc centra::name {net layer x1 y1 x2 y2} {
    variable labels
    lappend labels [list $net $layer $x1 $y1 $x2 $y2 plain]
}

# A subcell's origin goes to x y, after one of Magic's orientations
# (0 90 180 270 v 90v 180v 270h).
proc centra::use {cell instance x y {orient 0}} {
    variable uses
    if {$orient ni {0 90 180 270 v 90v 180v 270h}} {
        error "centra: $instance has no orientation named $orient"
    }
    lappend uses [list $cell $instance $x $y $orient]
}

# --------------------------------------------------------------------
# Grid
# --------------------------------------------------------------------

# Tcl's integer division and remainder round towards minus infinity, so
# both hold for negative values.
proc centra::up {value} {
    set grid [centra::r grid]
    if {![string is entier -strict $value]} {
        error "centra: can't round $value nm to the grid, it is not a whole nm"
    }
    return [expr {($value + $grid - 1) / $grid * $grid}]
}

proc centra::down {value} {
    set grid [centra::r grid]
    if {![string is entier -strict $value]} {
        error "centra: can't round $value nm to the grid, it is not a whole nm"
    }
    return [expr {$value - $value % $grid}]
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
    set start [centra::down [expr {$low + ($span - $used) / 2}]]
    return [list $count $start]
}

# The same row as {count start stop}, stop being the far edge of the
# last cut.  A span too short for one cut gives {0 low low}.
proc centra::span {low high size space} {
    lassign [centra::fit $low $high $size $space] count start
    if {$count < 1} {
        return [list 0 $low $low]
    }
    return [list $count $start [expr {$start + $count * $size + ($count - 1) * $space}]]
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
# Straps
# --------------------------------------------------------------------

namespace eval centra {
    variable area_rules {
        metal1  m1.6
        metal2  m2.6
        metal3  m3.6
        metal4  m4.4a
        metal5  m5.4
    }
}

# Least length of a strap of a width on a layer, from the layer's area
# rule, on the grid.
proc centra::least {layer width} {
    variable area_rules
    if {![dict exists $area_rules $layer]} {
        error "centra: layer $layer has no area rule"
    }
    set area [centra::r [dict get $area_rules $layer]]
    return [centra::up [expr {($area + $width - 1) / $width}]]
}

# Ends x1 and x2 moved apart to at least least, towards grow: left,
# right, or both with each side rounded up to the grid.
proc centra::widen {x1 x2 least grow} {
    set short [expr {$least - ($x2 - $x1)}]
    if {$grow ni {left right both}} {
        error "centra: a strap grows left, right or both, got '$grow'"
    }
    if {$short <= 0} {
        return [list $x1 $x2]
    }
    ::switch -- $grow {
        left  { set x1 [expr {$x1 - [centra::up $short]}] }
        right { set x2 [expr {$x2 + [centra::up $short]}] }
        both  {
            set part [centra::up [expr {($short + 1) / 2}]]
            set x1 [expr {$x1 - $part}]
            set x2 [expr {$x2 + $part}]
        }
    }
    return [list $x1 $x2]
}

# Strap on layer from x1 to x2, of half height half at y, lengthened to
# the layer's area rule towards grow.  Returns the rectangle.
proc centra::strap {layer x1 x2 y half grow} {
    set least [centra::least $layer [expr {2 * $half}]]
    lassign [centra::widen $x1 $x2 $least $grow] x1 x2
    set rect [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
    centra::rect $layer {*}$rect
    return $rect
}

# li over a row of licons whose cuts run from x1 to x2 at y, with mcons
# and a metal1 strap over them.  Returns the strap.
proc centra::li_strap {x1 x2 y grow} {
    set half [expr {[centra::r licon.1] / 2}]
    set lx1  [expr {$x1 - [centra::r li.5]}]
    set lx2  [expr {$x2 + [centra::r li.5]}]
    centra::rect locali $lx1 [expr {$y - $half}] $lx2 [expr {$y + $half}]
    lassign [centra::span $lx1 $lx2 [centra::r ct.1] [centra::r ct.2]] count start stop
    if {$count < 1} {
        error "centra: an li strap from $lx1 to $lx2 nm holds no mcon"
    }
    centra::cuts mcon $start [expr {$y - $half}] $stop [expr {$y + $half}] [centra::r ct.1] [centra::r ct.2]
    set strap [expr {[centra::r ct.1] / 2 + [centra::r m1.4]}]
    return [centra::strap metal1 [expr {$start - [centra::r m1.5]}] [expr {$stop + [centra::r m1.5]}] $y $strap $grow]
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

# One n-well over every pdiff and n-tap of the cell, holding difftap.8
# to the pdiff and difftap.10 to the tap.  Returns the well, or {} when
# the cell has neither.
proc centra::well {} {
    set box [centra::bbox {pdiff nsd}]
    if {![llength $box]} {
        return {}
    }
    set enclose [expr {max([centra::r difftap.8], [centra::r difftap.10])}]
    lassign $box x1 y1 x2 y2
    set rect [list [expr {$x1 - $enclose}] [expr {$y1 - $enclose}] [expr {$x2 + $enclose}] [expr {$y2 + $enclose}]]
    centra::rect nwell {*}$rect
    return $rect
}

# Tap band at y from x1 to x2: the tap, its licons held licon.7 from the
# ends, li over them and an li strap with mcons and metal1 lengthened
# towards grow.  reach, when given, is an x that the li runs on to.
# grow none leaves out the mcons and metal1.  Returns the metal1 strap,
# or {} for none.
proc centra::tap_band {layers y x1 x2 grow {reach {}}} {
    lassign $layers tap contact
    set cut  [centra::r licon.1]
    set half [expr {$cut / 2}]
    set tapy [expr {$half + [centra::r licon.5a]}]
    set edge [centra::r licon.7]
    centra::rect $tap $x1 [expr {$y - $tapy}] $x2 [expr {$y + $tapy}]
    lassign [centra::span [expr {$x1 + $edge}] [expr {$x2 - $edge}] $cut [centra::r licon.2]] count start stop
    if {$count < 1} {
        error "centra: a tap band from $x1 to $x2 nm holds no contact"
    }
    centra::cuts $contact $start [expr {$y - $half}] $stop [expr {$y + $half}] $cut [centra::r licon.2]
    if {$reach ne ""} {
        centra::rect locali $start [expr {$y - $half}] $reach [expr {$y + $half}]
    }
    if {$grow eq "none"} {
        centra::rect locali [expr {$start - [centra::r li.5]}] [expr {$y - $half}] \
            [expr {$stop + [centra::r li.5]}] [expr {$y + $half}]
        return {}
    }
    return [centra::li_strap $start $stop $y $grow]
}

# Tap bands from left to right at each y of ys, each under a metal1 rail
# of half height rail, joined by metal1 columns of half width half at
# each x of sides.  Returns the rails' y extent.
proc centra::body_rails {tap contact left right ys sides half rail} {
    foreach y $ys {
        centra::tap_band [list $tap $contact] $y $left $right both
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
        lassign $use cell instance x y orient
        magic::box values [centra::um $x] [centra::um $y] [centra::um $x] [centra::um $y]
        magic::getcell $cell $orient child 0 0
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
        lassign $label net layer x1 y1 x2 y2 kind
        magic::box values [centra::um $x1] [centra::um $y1] [centra::um $x2] [centra::um $y2]
        magic::label $net c $layer
        if {$kind eq "port"} {
            magic::port make [incr index]
        }
    }

    magic::select top cell
    magic::save $name
    magic::drc on
    cd $here
    return [file join $outdir $name.mag]
}
