# ====================================================================
# ring.tcl
# Tap guard ring around cells built earlier
# ====================================================================

# -net holds the ptap default so that the option check passes; an ntap
# ring without -net is given VDD by ring_check.
namespace eval centra {
    variable ring_spec {
        {-around  {}    cells {}}
        {-type    ptap  enum  {ptap ntap}}
        {-net     VSS   net   {}}
    }
}

proc centra::ring {name args} {
    variable ring_spec
    set opts [centra::options ring $args $ring_spec]
    set opts [centra::ring_check $name $opts $args]

    set children [centra::ring_children $opts]
    centra::ring_shapes $opts $children
    set text [centra::ring_netlist $name $opts $children]
    return [centra::finish $name $text]
}

proc centra::ring_check {name opts {given {}}} {
    centra::check_name ring $name

    set named 0
    foreach {option value} $given {
        if {$option eq "-net"} { set named 1 }
    }
    if {!$named} {
        dict set opts -net [expr {[dict get $opts -type] eq "ntap" ? "VDD" : "VSS"}]
    }

    if {$name in [dict get $opts -around]} {
        centra::fail ring "-around names $name, the ring's own name"
    }
    centra::ring_inputs $opts
    return $opts
}

# Every enclosed cell must have been built into outdir.
proc centra::ring_inputs {opts} {
    variable outdir
    foreach cell [dict get $opts -around] {
        foreach kind {mag spice} {
            set path [file join $outdir $cell.$kind]
            if {![file readable $path]} {
                centra::fail ring "-around names $cell, which has no $path (build it first)"
            }
        }
    }
}

# --------------------------------------------------------------------
# Reading built cells
# --------------------------------------------------------------------

# Classes of a Magic paint type that the ring's spacing rules name.
# nimp and pimp are the diffusion under nsdm and psdm.
proc centra::layer_classes {type} {
    ::switch -- $type {
        nmos - nmoslvt         { return {diff ndiff poly nimp} }
        pmos - pmoslvt - pmoshvt { return {diff poly pimp} }
        ndiff                  { return {diff ndiff nimp} }
        ndiffc                 { return {diff ndiff li nimp} }
        pdiff                  { return {diff pimp} }
        pdiffc                 { return {diff li pimp} }
        psubdiff               { return {diff ptap pimp} }
        psubdiffcont           { return {diff ptap li pimp} }
        nsubdiff               { return {diff nimp} }
        nsubdiffcont           { return {diff li nimp} }
        poly                   { return {poly} }
        polycont               { return {poly li} }
        locali                 { return {li} }
        viali                  { return {li m1} }
        metal1                 { return {m1} }
        via1                   { return {m1 m2} }
        metal2                 { return {m2} }
        via2                   { return {m2 m3} }
        metal3                 { return {m3} }
        via3                   { return {m3 m4} }
        metal4                 { return {m4} }
        nwell                  { return {nwell} }
    }
    # Other diffusion types are kept as diffusion, so that they are never
    # placed closer than diff/tap spacing.  One whose implant can't be told
    # counts as both, so that it keeps clear of either.
    if {[regexp {ndiff|nmos|nfet} $type]} {
        return {diff ndiff nimp}
    }
    if {[regexp {psub} $type]} {
        return {diff ptap pimp}
    }
    if {[regexp {nsub} $type]} {
        return {diff nimp}
    }
    if {[regexp {pdiff|pmos|pfet} $type]} {
        return {diff pimp}
    }
    if {[regexp {diff|mos|fet|sub} $type]} {
        return {diff nimp pimp}
    }
    return {}
}

# Bounding box of every class present, and of everything as "all".
# Metal wider than huge_met adds a class of its own (m1wide for m1).
proc centra::mag_extents {rects} {
    set extents [dict create]
    foreach rect $rects {
        lassign $rect type x1 y1 x2 y2
        foreach class [list all {*}[centra::layer_classes $type]] {
            if {![dict exists $extents $class]} {
                dict set extents $class [list $x1 $y1 $x2 $y2]
                continue
            }
            lassign [dict get $extents $class] bx1 by1 bx2 by2
            dict set extents $class [list [expr {min($bx1,$x1)}] [expr {min($by1,$y1)}] \
                [expr {max($bx2,$x2)}] [expr {max($by2,$y2)}]]
        }
    }
    if {![dict exists $extents all]} {
        error "centra: a cell to be enclosed holds no shapes"
    }
    dict for {class box} [centra::wide_extents $rects] {
        dict set extents $class $box
    }
    return $extents
}

# --------------------------------------------------------------------
# Wide metal
# --------------------------------------------------------------------

# Spacing of each metal class to metal of the same class, and the larger
# spacing that holds next to metal wider than huge_met.
namespace eval centra {
    variable wide_rules {
        m1  {m1.2  m1.3ab}
        m2  {m2.2  m2.3ab}
        m3  {m3.2  m3.3cd}
        m4  {m4.2  m4.5ab}
    }
}

# Boxes that overlap or touch, corners included, gathered into groups.
# Boxes are hashed into buckets so that only near ones are compared.
proc centra::metal_groups {boxes} {
    set size  2000
    set count [llength $boxes]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }

    set buckets [dict create]
    set index 0
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        for {set bx [expr {$x1 / $size}]} {$bx <= $x2 / $size} {incr bx} {
            for {set by [expr {$y1 / $size}]} {$by <= $y2 / $size} {incr by} {
                if {[dict exists $buckets $bx,$by]} {
                    foreach other [dict get $buckets $bx,$by] {
                        lassign [lindex $boxes $other] u1 v1 u2 v2
                        if {$x1 > $u2 || $u1 > $x2 || $y1 > $v2 || $v1 > $y2} continue
                        set a [centra::group_root $parent $index]
                        set b [centra::group_root $parent $other]
                        if {$a != $b} { lset parent $a $b }
                    }
                }
                dict lappend buckets $bx,$by $index
            }
        }
        incr index
    }

    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [centra::group_root $parent $index] [lindex $boxes $index]
    }
    return [dict values $groups]
}

proc centra::group_root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# Bounding box of every square wider than huge_met that fits inside the
# union of a group's boxes, or {} for none.  The union is held on the
# grid of the boxes' own edges.  A square that fits can slide left and
# down until it meets edges of the union, and right and up likewise, so
# squares with a corner on that grid give the bounding box exactly.
proc centra::wide_box {boxes} {
    set side [expr {[centra::r huge_met] + [centra::r grid]}]
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set low  [list [lindex $xs 0] [lindex $ys 0]]
    set high [list [lindex $xs end] [lindex $ys end]]
    if {[lindex $high 0] - [lindex $low 0] < $side || [lindex $high 1] - [lindex $low 1] < $side} {
        return {}
    }

    # covered grid cells
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set full [lrepeat [expr {$nx * $ny}] 0]
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set i1 [lsearch -sorted -integer -exact $xs $x1]
        set i2 [lsearch -sorted -integer -exact $xs $x2]
        set j1 [lsearch -sorted -integer -exact $ys $y1]
        set j2 [lsearch -sorted -integer -exact $ys $y2]
        for {set j $j1} {$j < $j2} {incr j} {
            for {set i $i1} {$i < $i2} {incr i} {
                lset full [expr {$j * $nx + $i}] 1
            }
        }
    }

    # running counts of uncovered cells
    set row [expr {$nx + 1}]
    set holes [lrepeat [expr {$row * ($ny + 1)}] 0]
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            lset holes [expr {($j + 1) * $row + $i + 1}] [expr {1 - [lindex $full [expr {$j * $nx + $i}]]
                + [lindex $holes [expr {$j * $row + $i + 1}]]
                + [lindex $holes [expr {($j + 1) * $row + $i}]]
                - [lindex $holes [expr {$j * $row + $i}]]}]
        }
    }

    set found {}
    foreach corner {low high} {
        foreach x $xs {
            foreach y $ys {
                if {$corner eq "low"} {
                    set square [list $x $y [expr {$x + $side}] [expr {$y + $side}]]
                } else {
                    set square [list [expr {$x - $side}] [expr {$y - $side}] $x $y]
                }
                lassign $square x1 y1 x2 y2
                if {$x1 < [lindex $low 0] || $y1 < [lindex $low 1] || $x2 > [lindex $high 0] || $y2 > [lindex $high 1]} continue
                set i1 [lsearch -sorted -integer -bisect $xs $x1]
                set i2 [expr {[lsearch -sorted -integer -bisect $xs [expr {$x2 - 1}]] + 1}]
                set j1 [lsearch -sorted -integer -bisect $ys $y1]
                set j2 [expr {[lsearch -sorted -integer -bisect $ys [expr {$y2 - 1}]] + 1}]
                set empty [expr {[lindex $holes [expr {$j2 * $row + $i2}]] - [lindex $holes [expr {$j1 * $row + $i2}]]
                    - [lindex $holes [expr {$j2 * $row + $i1}]] + [lindex $holes [expr {$j1 * $row + $i1}]]}]
                if {$empty} continue
                set found [centra::box_union $found $square]
            }
        }
    }
    return $found
}

proc centra::box_union {a b} {
    if {![llength $a]} { return $b }
    if {![llength $b]} { return $a }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1,$bx1)}] [expr {min($ay1,$by1)}] [expr {max($ax2,$bx2)}] [expr {max($ay2,$by2)}]]
}

# Boxes of the rects {layer x1 y1 x2 y2} whose layer is of a class.
proc centra::class_boxes {rects class} {
    set boxes {}
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        set numbers [lrange $rect 1 end]
        if {[llength $numbers] != 4 || ![centra::check_integers $numbers] || $x1 >= $x2 || $y1 >= $y2} {
            error "centra: garbled rect '$rect', not a layer and four nm edges"
        }
        if {$class in [centra::layer_classes $layer]} {
            lappend boxes $numbers
        }
    }
    return $boxes
}

# Groups of a class's boxes that hold wide metal, each as {wide boxes}:
# the bounding box of its wide part and the group's boxes.
proc centra::wide_metal {rects class} {
    set boxes [centra::class_boxes $rects $class]
    set wide {}
    foreach group [centra::metal_groups $boxes] {
        set box [centra::wide_box $group]
        if {[llength $box]} {
            lappend wide [list $box $group]
        }
    }
    return $wide
}

# Bounding box of the wide part of each metal class, as class m1wide
# and so on.
proc centra::wide_extents {rects} {
    variable wide_rules
    set extents [dict create]
    foreach class [dict keys $wide_rules] {
        set box {}
        foreach entry [centra::wide_metal $rects $class] {
            set box [centra::box_union $box [lindex $entry 0]]
        }
        if {[llength $box]} {
            dict set extents ${class}wide $box
        }
    }
    return $extents
}

# Metal of a class that lies closer to a group's wide part than the
# wide-metal spacing, from other groups.  Returns {wide box distance}
# for each, distance in nm (Euclidean, 0 inside the wide box).  The
# wide part is taken as its bounding box, so this can report too much.
# Notches inside one group are not measured.
proc centra::wide_spacing {rects class} {
    variable wide_rules
    if {![dict exists $wide_rules $class]} {
        error "centra: metal class $class has no wide-metal rule"
    }
    set space [centra::r [lindex [dict get $wide_rules $class] 1]]
    set found {}
    set wide [centra::wide_metal $rects $class]
    if {![llength $wide]} {
        return {}
    }
    set boxes [centra::class_boxes $rects $class]
    foreach entry $wide {
        lassign $entry box group
        lassign $box wx1 wy1 wx2 wy2
        set own [dict create]
        foreach member $group {
            dict set own $member 1
        }
        foreach other $boxes {
            if {[dict exists $own $other]} continue
            lassign $other x1 y1 x2 y2
            set dx [expr {max(0, $x1 - $wx2, $wx1 - $x2)}]
            set dy [expr {max(0, $y1 - $wy2, $wy1 - $y2)}]
            set distance [expr {sqrt($dx * $dx + $dy * $dy)}]
            if {$distance < $space} {
                lappend found [list $box $other [expr {round($distance)}]]
            }
        }
    }
    return $found
}

# Subcircuit blocks of a .spice file, continuation lines joined.
# Returns a dict name -> {ports lines}, in file order.
proc centra::spice_read {cell} {
    variable outdir
    set path [file join $outdir $cell.spice]
    if {[catch {open $path r} channel]} {
        error "centra: can't read $path"
    }
    set joined {}
    foreach line [split [read $channel] \n] {
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    close $channel

    set blocks [dict create]
    set current ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            dict set blocks $current [list [lrange $words 2 end] {}]
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [llength $words] && [string index $head 0] ne "*"} {
            dict set blocks $current [list [lindex [dict get $blocks $current] 0] \
                [concat [lindex [dict get $blocks $current] 1] [list [string trim $line]]]]
        }
    }
    if {![dict exists $blocks $cell]} {
        error "centra: $path has no subcircuit $cell"
    }
    return $blocks
}

# The well each port of a subcircuit taps through a MOS body: substrate
# for an nfet, nwell for a pfet.  Returns a dict port -> region.
proc centra::spice_regions {blocks name {depth 0}} {
    if {$depth > 16} {
        error "centra: subcircuit $name nests more than 16 deep"
    }
    lassign [dict get $blocks $name] ports lines
    set regions [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $words 0] 0]]
        set nodes {}
        set model ""
        if {$first eq "m"} {
            set nodes [lrange $words 1 4]
            set model [lindex $words 5]
        } elseif {$first eq "x"} {
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend nodes $word
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
        } else {
            continue
        }
        if {[regexp {nfet} $model] && [llength $nodes] == 4} {
            dict set regions [lindex $nodes 3] substrate
        } elseif {[regexp {pfet} $model] && [llength $nodes] == 4} {
            dict set regions [lindex $nodes 3] nwell
        } elseif {[dict exists $blocks $model]} {
            set inner [centra::spice_regions $blocks $model [expr {$depth + 1}]]
            set formal [lindex [dict get $blocks $model] 0]
            dict for {port region} $inner {
                set index [lsearch -exact $formal $port]
                if {$index >= 0 && $index < [llength $nodes]} {
                    dict set regions [lindex $nodes $index] $region
                }
            }
        }
    }
    set result [dict create]
    dict for {net region} $regions {
        if {$net in $ports} { dict set result $net $region }
    }
    return $result
}

# --------------------------------------------------------------------
# Children
# --------------------------------------------------------------------

# One dict a child: cell, instance, extents, rects, labels, ports,
# regions, and the offset it is placed at.
proc centra::ring_children {opts} {
    set cells [dict get $opts -around]
    set children {}
    set seen [dict create]
    foreach cell $cells {
        dict incr seen $cell
        set instance $cell
        if {[llength [lsearch -all -exact $cells $cell]] > 1} {
            set instance ${cell}_[dict get $seen $cell]
        }
        if {[catch {centra::mag_flat $cell} layout]} {
            regsub {^centra: } $layout {} layout
            centra::fail ring "-around names $cell, whose layout can't be used: $layout"
        }
        set blocks [centra::spice_read $cell]
        set labels [dict create]
        foreach label [dict get $layout labels] {
            set text [lindex $label 0]
            if {![dict exists $labels $text]} {
                dict set labels $text [lrange $label 1 5]
            }
        }
        set ports [lindex [dict get $blocks $cell] 0]
        foreach port $ports {
            if {![dict exists $labels $port]} {
                centra::fail ring "-around names $cell, whose port $port has no label in $cell.mag"
            }
            lassign [dict get $labels $port] layer x1 y1 x2 y2
            if {$x2 eq "" || $x1 >= $x2 || $y1 >= $y2} {
                centra::fail ring "-around names $cell, whose port $port is labelled on a point, so its shape can't be copied"
            }
        }
        lappend children [dict create cell $cell instance $instance \
            rects [dict get $layout rects] \
            extents [centra::mag_extents [dict get $layout rects]] \
            labels $labels ports $ports blocks $blocks \
            regions [centra::spice_regions $blocks $cell] offset {0 0}]
    }

    set boxes {}
    foreach child $children {
        lappend boxes [dict get $child extents]
    }
    return [centra::ring_place $children [centra::ring_filled [dict get $opts -type] $boxes]]
}

# An ntap ring's well fills the interior when every cell sits in an
# n-well; any ndiff or ptap keeps the ring's well apart.
proc centra::ring_filled {type boxes} {
    if {$type ne "ntap"} {
        return 0
    }
    foreach extents $boxes {
        if {![dict exists $extents nwell] || [dict exists $extents ndiff] || [dict exists $extents ptap]} {
            return 0
        }
    }
    return 1
}

# Least distance between two classes of different cells.
proc centra::class_spacing {a b filled} {
    variable wide_rules
    dict for {class rules} $wide_rules {
        if {$a in [list $class ${class}wide] && $b in [list $class ${class}wide]} {
            if {$a eq $class && $b eq $class} {
                return [centra::r [lindex $rules 0]]
            }
            return [centra::r [lindex $rules 1]]
        }
    }

    set pair [lsort [list $a $b]]
    ::switch -- [join $pair ,] {
        all,all     { return 0 }
        diff,diff   { return [centra::r difftap.3] }
        diff,poly   { return [centra::r poly.4] }
        poly,poly   { return [centra::r poly.2] }
        li,li       { return [centra::r li.3] }
        ndiff,nwell { return [centra::r difftap.9] }
        nwell,ptap  { return [centra::r difftap.11] }
        nwell,nwell {
            if {$filled} { return {} }
            return [centra::r nwell.2a]
        }
        nimp,pimp   { return [centra::implant_spacing] }
    }
    return {}
}

# Diffusion of one implant type keeps this far from the other type's in
# the next cell, so that the nsdm and psdm that Magic grows around them
# stand a whole implant width apart.  Closer, Magic bridges each implant
# to its own kind across the gap and cuts the bridge back where the other
# kind lies, which leaves nsdm.2 and psdm.2 slivers where the cells'
# heights differ.  Like implants at diff/tap spacing are bridged into one.
proc centra::implant_spacing {} {
    set width [expr {max([centra::r nsdm.1], [centra::r psdm.1])}]
    return [expr {$width + 2 * [centra::r psd.5a]}]
}

# Children left to right, each clear of all before it, centred on y = 0.
proc centra::ring_place {children filled} {
    set placed {}
    foreach child $children {
        set extents [dict get $child extents]
        lassign [dict get $extents all] x1 y1 x2 y2
        set dy [centra::down [expr {-($y1 + $y2) / 2}]]
        set dx [expr {-$x1}]
        foreach before $placed {
            lassign [dict get $before offset] bx by
            dict for {a box} [dict get $before extents] {
                dict for {b own} $extents {
                    set space [centra::class_spacing $a $b $filled]
                    if {$space eq ""} continue
                    set dx [expr {max($dx, [lindex $box 2] + $bx + $space - [lindex $own 0])}]
                }
            }
        }
        dict set child offset [list [centra::up $dx] $dy]
        dict set child filled $filled
        lappend placed $child
    }
    return $placed
}

# A body port that taps the ring's own well is the ring's net: a nfet
# body inside a ptap ring, or a pfet body in the well an ntap ring fills.
proc centra::ring_joined {type child port} {
    if {![dict exists $child regions $port]} {
        return 0
    }
    set region [dict get $child regions $port]
    if {$type eq "ptap"} {
        return [expr {$region eq "substrate"}]
    }
    return [expr {[dict get $child filled] && $region eq "nwell"}]
}

# A lone child keeps its port names, several are told apart by instance.
proc centra::ring_port {several child port} {
    if {$several} {
        return [dict get $child instance]_$port
    }
    return $port
}

proc centra::moved {box offset} {
    lassign $box x1 y1 x2 y2
    lassign $offset dx dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# --------------------------------------------------------------------
# Ring geometry
# --------------------------------------------------------------------

# Rules that set the tap's inner edge on one side: {reach class space},
# where reach is how far a ring layer lies inside the tap's inner edge.
# A side with the metal1 strap has li and metal1 reaching further in.
proc centra::ring_rules {type filled strap} {
    set rules [list \
        [list 0 all 0] \
        [list 0 diff [centra::r difftap.3]] \
        [list 0 poly [centra::r poly.5]] \
        [list 0 li [centra::r li.3]]]
    if {$strap} {
        lassign [centra::strap_reach] li m1
        lappend rules [list $li li [centra::r li.3]] [list $m1 m1 [centra::r m1.2]] \
            [list $m1 m1wide [centra::r m1.3ab]]
    }
    if {$type eq "ptap"} {
        lappend rules [list 0 nwell [centra::r difftap.11]]
    } elseif {!$filled} {
        set well [centra::r difftap.10]
        lappend rules [list $well ndiff [centra::r difftap.9]] \
            [list $well ptap [centra::r difftap.11]] \
            [list $well nwell [centra::r nwell.2a]]
    }
    return $rules
}

# Tap width: one licon across, as diff/tap.1 allows.
proc centra::tap_width {} {
    return [expr {max([centra::r licon.1], [centra::r difftap.1])}]
}

# The metal1 strap is flush with the tap's outer edge and encloses its
# mcons by m1.4 across, so li and metal1 reach past the tap's inner edge.
# Returns the li and metal1 reach.
proc centra::strap_reach {} {
    set tap   [centra::tap_width]
    set li    [expr {[centra::r ct.1] + [centra::r m1.4] - $tap}]
    set metal [expr {[centra::r ct.1] + 2 * [centra::r m1.4] - $tap}]
    return [list [expr {max($li, 0)}] [expr {max($metal, 0)}]]
}

# Ring width outside the tap's inner edge, out to the ring's bounding box.
proc centra::ring_outside {type filled} {
    set tap [centra::tap_width]
    if {$type eq "ptap"} {
        return $tap
    }
    set well [centra::r difftap.10]
    if {$filled} {
        return [expr {$tap + $well}]
    }
    return [expr {max([centra::r nwell.1] - $well, $tap + $well)}]
}

# Least distance from a child's bounding box to the tap's inner edge on
# each side {left bottom right top}.
proc centra::ring_clearance {extents rules} {
    lassign [dict get $extents all] ax1 ay1 ax2 ay2
    set clear {0 0 0 0}
    foreach rule $rules {
        lassign $rule reach class space
        if {![dict exists $extents $class]} continue
        lassign [dict get $extents $class] x1 y1 x2 y2
        set need [list [expr {$reach + $space - ($x1 - $ax1)}] [expr {$reach + $space - ($y1 - $ay1)}] \
                       [expr {$reach + $space - ($ax2 - $x2)}] [expr {$reach + $space - ($ay2 - $y2)}]]
        set next {}
        foreach old $clear new $need {
            lappend next [expr {max($old, $new)}]
        }
        set clear $next
    }
    return $clear
}

# A body port is joined to the strap by a metal1 bar centred on it and
# no wider than huge_met, so that the bar and the port's rail never
# become wide metal, however long the bar runs past a taller cell.
# Returns the bar's x extent.
proc centra::bar_span {box} {
    lassign $box x1 y1 x2 y2
    set width [expr {min($x2 - $x1, [centra::r huge_met])}]
    set left  [expr {$x1 + [centra::down [expr {($x2 - $x1 - $width) / 2}]]}]
    return [list $left [expr {$left + $width}]]
}

# The bar runs up when no metal1 of any cell lies above it within m1.2,
# or within m1.3ab of wide metal1, else down.  Returns up, down or "".
proc centra::bar_side {children box} {
    lassign $box px1 py1 px2 py2
    set up 1
    set down 1
    foreach child $children {
        set offset [dict get $child offset]
        set near {}
        foreach rect [dict get $child rects] {
            if {"m1" ni [centra::layer_classes [lindex $rect 0]]} continue
            lappend near [list [centra::moved [lrange $rect 1 4] $offset] [centra::r m1.2]]
        }
        if {[dict exists $child extents m1wide]} {
            lappend near [list [centra::moved [dict get $child extents m1wide] $offset] [centra::r m1.3ab]]
        }
        foreach entry $near {
            lassign $entry rect space
            lassign $rect x1 y1 x2 y2
            if {$x2 <= $px1 - $space || $x1 >= $px2 + $space} continue
            if {$y2 > $py2} { set up 0 }
            if {$y1 < $py1} { set down 0 }
        }
    }
    if {$up} { return up }
    if {$down} { return down }
    return ""
}

proc centra::ring_shapes {opts children} {
    centra::begin
    set type   [dict get $opts -type]
    set net    [dict get $opts -net]
    set filled [dict get [lindex $children 0] filled]
    set tap    [centra::tap_width]
    if {$type eq "ptap"} {
        lassign {psd psc} diff contact
    } else {
        lassign {nsd nsc} diff contact
    }

    # child ports: labelled copies, or bars for bodies in the ring's well
    set copies {}
    set bars {}
    set several [expr {[llength $children] > 1}]
    foreach child $children {
        set offset [dict get $child offset]
        centra::use [dict get $child cell] [dict get $child instance] {*}$offset
        foreach port [dict get $child ports] {
            lassign [dict get $child labels $port] layer x1 y1 x2 y2
            set box [centra::moved [list $x1 $y1 $x2 $y2] $offset]
            if {[centra::ring_joined $type $child $port]} {
                if {$layer ne "metal1"} {
                    centra::fail ring "-around cell [dict get $child cell] has its body port $port on $layer, and only metal1 can be joined to the ring"
                }
                if {[lindex $box 2] - [lindex $box 0] < [centra::r m1.1]} {
                    centra::fail ring "-around cell [dict get $child cell] has its body port $port narrower than m1.1, so it can't be joined to the ring"
                }
                lassign [centra::bar_span $box] bx1 bx2
                set bar [list $bx1 [lindex $box 1] $bx2 [lindex $box 3]]
                set side [centra::bar_side $children $bar]
                if {$side eq ""} {
                    centra::fail ring "-around cell [dict get $child cell] has metal1 above and below its body port $port, so it can't be joined to the ring"
                }
                lappend bars [list $side {*}$bar]
                continue
            }
            if {$layer ni {metal1 metal2 metal3}} {
                centra::fail ring "-around cell [dict get $child cell] labels port $port on $layer, not on metal"
            }
            lappend copies [list [centra::ring_port $several $child $port] $layer {*}$box]
        }
    }
    set strapped {top}
    foreach bar $bars {
        if {[lindex $bar 0] eq "down"} { lappend strapped bottom }
    }

    # tap inner edges from every child's clearance
    set edges {}
    foreach side {left bottom right top} index {0 1 2 3} {
        set rules [centra::ring_rules $type $filled [expr {$side in $strapped}]]
        set value {}
        foreach child $children {
            set extents [dict get $child extents]
            set clear [lindex [centra::ring_clearance $extents $rules] $index]
            set box [centra::moved [dict get $extents all] [dict get $child offset]]
            if {$index < 2} {
                set edge [expr {[lindex $box $index] - $clear}]
                set value [expr {$value eq "" ? $edge : min($value, $edge)}]
            } else {
                set edge [expr {[lindex $box $index] + $clear}]
                set value [expr {$value eq "" ? $edge : max($value, $edge)}]
            }
        }
        lappend edges [expr {$index < 2 ? [centra::down $value] : [centra::up $value]}]
    }
    lassign $edges left bottom right top

    # An n-well ring's hole is a notch of one well, so it keeps nwell.2a.
    set well [centra::r difftap.10]
    if {$type eq "ntap" && !$filled} {
        set least [expr {[centra::r nwell.2a] + 2 * $well}]
        lassign [centra::widen $left $right $least both] left right
        lassign [centra::widen $bottom $top $least both] bottom top
    }
    set x1 [expr {$left - $tap}]
    set y1 [expr {$bottom - $tap}]
    set x2 [expr {$right + $tap}]
    set y2 [expr {$top + $tap}]

    # tap and li
    set li_reach [lindex [centra::strap_reach] 0]
    set strips [list \
        bottom [list $x1 $y1 $x2 $bottom] \
        top    [list $x1 $top $x2 $y2] \
        left   [list $x1 $bottom $left $top] \
        right  [list $right $bottom $x2 $top]]
    dict for {side strip} $strips {
        centra::rect $diff {*}$strip
        lassign $strip sx1 sy1 sx2 sy2
        if {$side eq "top" && "top" in $strapped} {
            set sy1 [expr {$sy1 - $li_reach}]
        } elseif {$side eq "bottom" && "bottom" in $strapped} {
            set sy2 [expr {$sy2 + $li_reach}]
        }
        centra::rect locali $sx1 $sy1 $sx2 $sy2
    }

    # licons: the long sides run to licon.7 from the corners, the short
    # sides stop a licon space short of them
    set cut   [centra::r licon.1]
    set space [centra::r licon.2]
    set end   [centra::r licon.7]
    foreach y [list $y1 $top] {
        centra::cuts $contact [expr {$x1 + $end}] $y [expr {$x2 - $end}] [expr {$y + $tap}] $cut $space
    }
    foreach x [list $x1 $right] {
        centra::cuts $contact $x [expr {$bottom + $space}] [expr {$x + $tap}] [expr {$top - $space}] $cut $space
    }

    # metal1 straps with mcons
    set mcon  [centra::r ct.1]
    set clear [centra::r m1.4]
    set strap [expr {$mcon + 2 * $clear}]
    foreach side $strapped {
        if {$side eq "top"} {
            set sy1 [expr {$y2 - $strap}]
            set sy2 $y2
        } else {
            set sy1 $y1
            set sy2 [expr {$y1 + $strap}]
        }
        centra::rect metal1 $x1 $sy1 $x2 $sy2
        centra::cuts mcon [expr {$x1 + [centra::r m1.5]}] [expr {$sy1 + $clear}] \
            [expr {$x2 - [centra::r m1.5]}] [expr {$sy2 - $clear}] $mcon [centra::r ct.2]
        if {$side eq "top"} {
            centra::port $net metal1 $x1 $sy1 $x2 $sy2
        }
    }

    # body bars
    foreach bar $bars {
        lassign $bar side bx1 by1 bx2 by2
        if {$side eq "up"} {
            centra::rect metal1 $bx1 $by1 $bx2 $y2
        } else {
            centra::rect metal1 $bx1 $y1 $bx2 $by2
        }
    }

    # n-well: one well over the whole ring when the cells are in n-wells,
    # else a ring of nwell.1 width around the tap
    if {$type eq "ntap"} {
        if {$filled} {
            centra::rect nwell [expr {$x1 - $well}] [expr {$y1 - $well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
        } else {
            set width [expr {[centra::ring_outside ntap 0] + $well}]
            set nx1 [expr {$left + $well}]
            set ny1 [expr {$bottom + $well}]
            set nx2 [expr {$right - $well}]
            set ny2 [expr {$top - $well}]
            centra::rect nwell [expr {$nx1 - $width}] [expr {$ny1 - $width}] $nx1 [expr {$ny2 + $width}]
            centra::rect nwell $nx2 [expr {$ny1 - $width}] [expr {$nx2 + $width}] [expr {$ny2 + $width}]
            centra::rect nwell $nx1 [expr {$ny1 - $width}] $nx2 $ny1
            centra::rect nwell $nx1 $ny2 $nx2 [expr {$ny2 + $width}]
        }
    }

    # child port copies, labelled in the ring cell
    foreach copy $copies {
        lassign $copy label layer cx1 cy1 cx2 cy2
        centra::rect $layer $cx1 $cy1 $cx2 $cy2
        centra::port $label $layer $cx1 $cy1 $cx2 $cy2
    }
    return [list $x1 $y1 $x2 $y2]
}

# --------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------

proc centra::ring_netlist {name opts children} {
    set type   [dict get $opts -type]
    set net    [dict get $opts -net]
    set several [expr {[llength $children] > 1}]

    set text ""
    set written {}
    set ports [list $net]
    set lines {}
    foreach child $children {
        dict for {block body} [dict get $child blocks] {
            if {$block in $written} continue
            lappend written $block
            lassign $body formal statements
            append text ".subckt $block [join $formal { }]\n"
            foreach statement $statements {
                append text "$statement\n"
            }
            append text ".ends $block\n\n"
        }

        set nodes {}
        foreach port [dict get $child ports] {
            if {[centra::ring_joined $type $child $port]} {
                lappend nodes $net
                continue
            }
            set node [centra::ring_port $several $child $port]
            if {$node in $ports} {
                centra::fail ring "-around cell [dict get $child cell] has a port $node that clashes with another port of the ring (-net $net)"
            }
            lappend ports $node
            lappend nodes $node
        }
        lappend lines "X[dict get $child instance] [join $nodes { }] [dict get $child cell]"
    }
    return "$text[centra::subckt $name $ports $lines]"
}
