# ====================================================================
# check.tcl
# Tap ring closure and matched centroid checks
# ====================================================================

# Both checks return a dict with ok (1 or 0), message and figure, the
# short text that a report line prints.  A file that is missing, empty
# or garbled gives ok 0, never an error, so that a loop over many cells
# reports every one.

namespace eval centra {
    variable tap_layers {
        ptap {psubdiff psubdiffcont psd psc}
        ntap {nsubdiff nsubdiffcont nsd nsc}
    }
}

proc centra::check_failed {cell text} {
    return [dict create ok 0 message "$cell: $text" figure $text]
}

# One report line: cell, check, result and figure.
proc centra::check_report {cell check result} {
    set verdict [expr {[dict get $result ok] ? "PASS" : "FAIL"}]
    return [format "%-32s %-14s %-5s %s" $cell $check $verdict [dict get $result figure]]
}

# ====================================================================
# Layout reader
# ====================================================================

# Own paint, labels and subcells of one .mag, in nm.  Returns a dict with
# rects (layer x1 y1 x2 y2), labels (text layer x1 y1 x2 y2 port, port ""
# for a plain label), uses (cell instance x1 y1 x2 y2) and placements
# (dicts of cell, instance, transform and array).  A use's box is taken
# over its whole array and moved by its transform.
proc centra::check_mag_read {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "can't read $path"
    }
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path is garbled: its first line is not 'magic'"
    }
    if {[string trim [lindex $lines end]] ne "<< end >>"} {
        error "$path is garbled: it does not end with '<< end >>' (truncated?)"
    }

    set scale 10
    set layer ""
    set rects {}
    set labels {}
    set uses {}
    set placements {}
    set use {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$use ne "" && $key ni {array timestamp transform box}} {
            error "$path is garbled at line $number: the use of [dict get $use cell] has no box"
        }
        ::switch -- $key {
            magscale {
                lassign $words - numerator denominator
                if {[llength $words] != 3 || ![string is integer -strict $numerator]
                    || ![string is integer -strict $denominator] || $numerator <= 0 || $denominator <= 0} {
                    error "$path is garbled at line $number: $line"
                }
                set scale [expr {10.0 * $numerator / $denominator}]
            }
            << {
                set layer [lindex $words 1]
            }
            rect {
                set numbers [lrange $words 1 end]
                if {[llength $numbers] != 4 || ![centra::check_integers $numbers]} {
                    error "$path is garbled at line $number: $line"
                }
                lassign $numbers x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "$path is garbled at line $number, an empty rect: $line"
                }
                lappend rects [list $layer {*}[centra::check_scaled $numbers $scale]]
            }
            use {
                if {[llength $words] < 2} {
                    error "$path is garbled at line $number: $line"
                }
                set use [dict create cell [lindex $words 1] instance [lindex $words 2] \
                    transform {} array {0 0 0 0 0 0}]
            }
            array {
                set numbers [lrange $words 1 end]
                if {$use eq "" || [llength $numbers] != 6 || ![centra::check_integers $numbers]} {
                    error "$path is garbled at line $number: $line"
                }
                dict set use array $numbers
            }
            transform {
                set numbers [lrange $words 1 end]
                if {$use eq "" || [llength $numbers] != 6 || ![centra::check_integers $numbers]} {
                    error "$path is garbled at line $number: $line"
                }
                lassign $numbers a b - d e -
                if {abs($a * $e - $b * $d) != 1 || max(abs($a), abs($b), abs($d), abs($e)) != 1} {
                    error "$path is garbled at line $number, not a Manhattan transform: $line"
                }
                dict set use transform $numbers
            }
            box {
                set numbers [lrange $words 1 end]
                if {$use eq "" || [llength $numbers] != 4 || ![centra::check_integers $numbers]
                    || [dict get $use transform] eq ""} {
                    error "$path is garbled at line $number: $line"
                }
                lassign $numbers x1 y1 x2 y2

                # Array steps are in the child's coordinates, before the transform.
                lassign [dict get $use array] xlo xhi xsep ylo yhi ysep
                set xspan [expr {$xsep * abs($xhi - $xlo)}]
                set yspan [expr {$ysep * abs($yhi - $ylo)}]
                set x1 [expr {$x1 + min($xspan, 0)}]
                set x2 [expr {$x2 + max($xspan, 0)}]
                set y1 [expr {$y1 + min($yspan, 0)}]
                set y2 [expr {$y2 + max($yspan, 0)}]

                lassign [dict get $use transform] a b c d e f
                set u1 [expr {$a * $x1 + $b * $y1 + $c}]
                set v1 [expr {$d * $x1 + $e * $y1 + $f}]
                set u2 [expr {$a * $x2 + $b * $y2 + $c}]
                set v2 [expr {$d * $x2 + $e * $y2 + $f}]
                set box [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                    [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
                lappend uses [list [dict get $use cell] [dict get $use instance] \
                    {*}[centra::check_scaled $box $scale]]

                lassign [dict get $use transform] a b c d e f
                lassign [centra::check_scaled [list $c $f] $scale] c f
                lassign [centra::check_scaled [list $xsep $ysep] $scale] xsep ysep
                lappend placements [dict create cell [dict get $use cell] instance [dict get $use instance] \
                    transform [list $a $b $c $d $e $f] array [list $xlo $xhi $xsep $ylo $yhi $ysep]]
                set use {}
            }
            rlabel - flabel {
                set fields [lrange $words 2 end]
                if {[lindex $fields 0] eq "s"} {
                    set fields [lrange $fields 1 end]
                }
                set numbers [lrange $fields 0 3]
                if {[llength $fields] < 6 || ![centra::check_integers $numbers]} {
                    error "$path is garbled at line $number: $line"
                }
                lappend labels [list [lindex $words end] [lindex $words 1] \
                    {*}[centra::check_scaled $numbers $scale] {}]
            }
            port {
                if {![llength $labels] || [llength $words] < 2 || ![string is integer -strict [lindex $words 1]]} {
                    error "$path is garbled at line $number: $line"
                }
                lset labels end end [lindex $words 1]
            }
        }
    }
    return [dict create rects $rects labels $labels uses $uses placements $placements]
}

# Paint and port labels of a cell built into outdir, in nm, with its
# subcells flattened through their transforms and arrays.  Returns a
# dict with rects and labels as check_mag_read gives them, the labels
# only of the cell's own ports.  Checkpaint and DRC error paint are left
# out, because Magic grows checkpaint by the DRC halo.
proc centra::mag_flat {cell {depth 0}} {
    variable outdir
    if {$depth > 16} {
        error "centra: $cell.mag nests subcells more than 16 deep"
    }
    set path [file join $outdir $cell.mag]
    if {[catch {centra::check_mag_read $path} layout]} {
        error "centra: $layout"
    }

    set rects {}
    foreach rect [dict get $layout rects] {
        set layer [lindex $rect 0]
        if {$layer eq "checkpaint" || [string match error* $layer]} continue
        lappend rects $rect
    }

    # Array steps are in the child's coordinates, before the transform.
    foreach placement [dict get $layout placements] {
        set child [dict get [centra::mag_flat [dict get $placement cell] [expr {$depth + 1}]] rects]
        lassign [dict get $placement transform] a b c d e f
        lassign [dict get $placement array] xlo xhi xsep ylo yhi ysep
        for {set i 0} {$i <= abs($xhi - $xlo)} {incr i} {
            for {set j 0} {$j <= abs($yhi - $ylo)} {incr j} {
                set dx [expr {$i * $xsep}]
                set dy [expr {$j * $ysep}]
                foreach rect $child {
                    lassign $rect layer x1 y1 x2 y2
                    set x1 [expr {$x1 + $dx}]
                    set x2 [expr {$x2 + $dx}]
                    set y1 [expr {$y1 + $dy}]
                    set y2 [expr {$y2 + $dy}]
                    set u1 [expr {$a * $x1 + $b * $y1 + $c}]
                    set v1 [expr {$d * $x1 + $e * $y1 + $f}]
                    set u2 [expr {$a * $x2 + $b * $y2 + $c}]
                    set v2 [expr {$d * $x2 + $e * $y2 + $f}]
                    lappend rects [list $layer [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                        [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
                }
            }
        }
    }

    set ports {}
    foreach label [dict get $layout labels] {
        if {[lindex $label end] ne ""} {
            lappend ports $label
        }
    }
    return [dict create rects $rects labels $ports]
}

proc centra::check_integers {words} {
    foreach word $words {
        if {![string is integer -strict $word]} { return 0 }
    }
    return 1
}

# Magic units to nm; a half-nm unit is refused rather than rounded.
proc centra::check_scaled {numbers scale} {
    set result {}
    foreach value $numbers {
        set nm [expr {$value * $scale}]
        if {$nm != round($nm)} {
            error "a coordinate of $value units is not a whole nm"
        }
        lappend result [expr {int(round($nm))}]
    }
    return $result
}

# ====================================================================
# Ring check
# ====================================================================

# The union of the cell's own tap shapes of TYPE must close around the
# box of all its subcells.  Coordinates are compressed to the edges of
# every tap shape and of that box, the cells not under tap are flooded
# from the box, and every run of flooded cells on the edge of the tap's
# bounding box is a gap.  Diagonal steps count, so two shapes that touch
# only at a corner leave a gap, as they do in Magic's connectivity.  A
# cell whose ring another primitive draws around its subcells is checked
# the same way.
proc centra::check_ring {path type} {
    variable tap_layers
    if {![dict exists $tap_layers $type]} {
        error "centra::check_ring: type must be ptap or ntap, got '$type'"
    }
    set cell [file rootname [file tail $path]]
    if {[catch {centra::check_mag_read $path} layout]} {
        return [centra::check_failed $cell $layout]
    }

    set taps {}
    set others {}
    foreach rect [dict get $layout rects] {
        set layer [lindex $rect 0]
        if {$layer in [dict get $tap_layers $type]} {
            lappend taps [lrange $rect 1 4]
        } else {
            dict for {other layers} $tap_layers {
                if {$other ne $type && $layer in $layers} { lappend others $other }
            }
        }
    }
    set uses [dict get $layout uses]
    if {![llength $uses]} {
        return [centra::check_failed $cell "no subcell, so there is nothing for the ring to enclose"]
    }
    if {![llength $taps]} {
        set found ""
        if {[llength $others]} {
            set found " (it holds [lindex $others 0] paint: a ring of the wrong type?)"
        }
        return [centra::check_failed $cell "no $type paint of its own$found"]
    }

    set inner [lrange [lindex $uses 0] 2 5]
    foreach use $uses {
        set inner [centra::check_union $inner [lrange $use 2 5]]
    }
    set outer [lindex $taps 0]
    foreach tap $taps {
        set outer [centra::check_union $outer $tap]
    }
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    if {$ix1 <= $ox1 || $iy1 <= $oy1 || $ix2 >= $ox2 || $iy2 >= $oy2} {
        return [centra::check_failed $cell "the subcells' box [centra::check_um $inner] um is not inside the $type ring's box [centra::check_um $outer] um"]
    }

    # compressed grid
    set xs {}
    set ys {}
    foreach rect [concat $taps [list $inner]] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows    [expr {[llength $ys] - 1}]
    set i 0
    foreach x $xs { set column($x) $i; incr i }
    set j 0
    foreach y $ys { set row($y) $j; incr j }

    foreach tap $taps {
        lassign $tap x1 y1 x2 y2
        for {set i $column($x1)} {$i < $column($x2)} {incr i} {
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                set blocked($i,$j) 1
            }
        }
    }

    # flood from the subcells' box
    set queue {}
    for {set i $column($ix1)} {$i < $column($ix2)} {incr i} {
        for {set j $row($iy1)} {$j < $row($iy2)} {incr j} {
            if {![info exists blocked($i,$j)]} {
                set filled($i,$j) 1
                lappend queue $i $j
            }
        }
    }
    if {![llength $queue]} {
        return [centra::check_failed $cell "$type paint covers the whole of the subcells' box"]
    }
    for {set next 0} {$next < [llength $queue]} {incr next 2} {
        set i [lindex $queue $next]
        set j [lindex $queue [expr {$next + 1}]]
        foreach {di dj} {-1 -1  -1 0  -1 1  0 -1  0 1  1 -1  1 0  1 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
            if {[info exists blocked($ni,$nj)] || [info exists filled($ni,$nj)]} continue
            set filled($ni,$nj) 1
            lappend queue $ni $nj
        }
    }

    # Edge cells of the tap's box, once round in order, so that a gap at
    # a corner is one run.
    set edge {}
    for {set i 0} {$i < $columns} {incr i} { lappend edge $i 0 }
    for {set j 1} {$j < $rows} {incr j} { lappend edge [expr {$columns - 1}] $j }
    for {set i [expr {$columns - 2}]} {$i >= 0} {incr i -1} { lappend edge $i [expr {$rows - 1}] }
    for {set j [expr {$rows - 2}]} {$j >= 1} {incr j -1} { lappend edge 0 $j }
    set flags {}
    foreach {i j} $edge {
        lappend flags [info exists filled($i,$j)]
    }

    # Runs of flooded edge cells, counted from a tap cell.  The tap's own
    # box always has tap on its edge, so one is found.
    set count [llength $flags]
    set start [lsearch -exact $flags 0]
    set gaps {}
    set run {}
    for {set k 1} {$k <= $count} {incr k} {
        set index [expr {($start + $k) % $count}]
        if {[lindex $flags $index]} {
            set i [lindex $edge [expr {2 * $index}]]
            set j [lindex $edge [expr {2 * $index + 1}]]
            set box [list [lindex $xs $i] [lindex $ys $j] [lindex $xs [expr {$i + 1}]] [lindex $ys [expr {$j + 1}]]]
            set run [expr {$run eq "" ? $box : [centra::check_union $run $box]}]
        } elseif {$run ne ""} {
            lassign $run x1 y1 x2 y2
            lappend gaps [list [expr {($x1 + $x2) / 2000.0}] [expr {($y1 + $y2) / 2000.0}]]
            set run {}
        }
    }

    set inside "[llength $uses] [expr {[llength $uses] == 1 ? {cell} : {cells}}]"
    if {[llength $gaps]} {
        set places [join [lmap gap $gaps {format "(%s, %s)" {*}$gap}] ", "]
        set message "$cell: the $type ring around $inside is open at $places um"
        return [dict create ok 0 gaps $gaps message $message \
            figure "open at $places um"]
    }
    return [dict create ok 1 gaps {} box [centra::check_um $outer] inner [centra::check_um $inner] \
        message "$cell: the $type ring is closed around $inside" \
        figure [format "closed around %s, tap box %s x %s um" $inside \
            [expr {($ox2 - $ox1) / 1000.0}] [expr {($oy2 - $oy1) / 1000.0}]]]
}

proc centra::check_ring_report {path type} {
    set cell [file rootname [file tail $path]]
    return [centra::check_report $cell "ring $type" [centra::check_ring $path $type]]
}

proc centra::check_union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc centra::check_um {box} {
    return [lmap value $box {expr {$value / 1000.0}}]
}

# ====================================================================
# Extraction reader
# ====================================================================

# Keywords of a .ext file; any other first word marks the file garbled.
namespace eval centra {
    variable ext_keywords {
        abstract adjust attr cap device distance equiv fet killnode merge
        node parameters port primitive resist resistclasses rnode scale
        subcap substrate tech timestamp use version style
    }
}

# Transistors, MIM capacitors, ports and node aliases of one flat .ext.
# Returns a dict with unit (nm per unit), devices (model x y l w gate
# terms, x y the gate's lower-left corner in units), mims (model x y w l
# top bottom, x y the cap's lower-left corner, w across and l up), ports
# and aliases.
proc centra::check_ext_read {path} {
    variable ext_keywords
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "can't read $path"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    set unit ""
    set devices {}
    set mims {}
    set ports {}
    set aliases [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        set words [lmap word $words {string trim $word \"}]
        set key [lindex $words 0]
        if {$key ni $ext_keywords} {
            error "$path is garbled at line $number: $line"
        }
        ::switch -- $key {
            scale {
                set lscale [lindex $words 3]
                if {[llength $words] != 4 || ![string is double -strict $lscale] || $lscale <= 0} {
                    error "$path is garbled at line $number: $line"
                }
                # lscale is centimicrons a unit.  sky130A's extract style
                # sets lambda 1E6 with units microns, which writes it 1e6
                # times larger; no real grid is coarser than 1 um, so a
                # value past that is read in the second form.
                set unit [expr {10.0 * $lscale}]
                if {$unit > 1000.0} {
                    set unit [expr {$unit / 1.0e6}]
                }
            }
            port {
                if {[llength $words] < 8} {
                    error "$path is garbled at line $number: $line"
                }
                lappend ports [lindex $words 1]
            }
            equiv {
                if {[llength $words] != 3} {
                    error "$path is garbled at line $number: $line"
                }
                lassign $words - first second
                set first  [centra::check_alias $aliases $first]
                set second [centra::check_alias $aliases $second]
                if {$first ne $second} {
                    dict set aliases $second $first
                }
            }
            use {
                error "$path holds subcells ([lindex $words 1]), whose devices this check does not read: extract the cell flat"
            }
            device {
                # sky130A extracts every transistor as msubckt and a MIM
                # capacitor as csubckt.  Resistors and diodes are other
                # classes and are not read.
                if {[lindex $words 1] eq "csubckt"} {
                    set mim [centra::check_mim $words]
                    if {$mim eq ""} {
                        error "$path is garbled at line $number: $line"
                    }
                    lappend mims $mim
                    continue
                }
                if {[lindex $words 1] ni {msubckt subckt}} continue
                set device [centra::check_device $words]
                if {$device eq ""} {
                    error "$path is garbled at line $number: $line"
                }
                lappend devices $device
            }
        }
    }
    if {$unit eq ""} {
        error "$path is garbled: it has no scale line"
    }

    # names to canonical nodes
    set resolved {}
    foreach device $devices {
        lassign $device model x y l w gate terms
        set gate [centra::check_alias $aliases $gate]
        set terms [lmap term $terms {centra::check_alias $aliases $term}]
        lappend resolved [list $model $x $y $l $w $gate $terms]
    }
    set caps {}
    foreach mim $mims {
        lassign $mim model x y w l top bottom
        lappend caps [list $model $x $y $w $l [centra::check_alias $aliases $top] [centra::check_alias $aliases $bottom]]
    }
    set named [dict create]
    foreach port $ports {
        dict set named [centra::check_alias $aliases $port] $port
    }
    return [dict create unit $unit devices $resolved mims $caps ports $named]
}

proc centra::check_alias {aliases name} {
    set seen 0
    while {[dict exists $aliases $name] && [incr seen] < 1000} {
        set name [dict get $aliases $name]
    }
    return $name
}

# Fields of a device line: device CLASS MODEL xl yl xh yh {name=value}
# substrate, then node, length and attributes for each terminal.  The
# named parameters must be positive integers.  Returns {model x y
# parameters nodes}, or "" when the line can't be read.
proc centra::check_fields {words names} {
    lassign $words - - model x1 y1 x2 y2
    if {![centra::check_integers [list $x1 $y1 $x2 $y2]]} {
        return ""
    }
    set rest [lrange $words 7 end]
    set parameters [dict create]
    while {[llength $rest] && [regexp {^([^=]+)=(.*)$} [lindex $rest 0] -> name value]} {
        dict set parameters $name $value
        set rest [lrange $rest 1 end]
    }
    foreach name $names {
        if {![dict exists $parameters $name] || ![string is integer -strict [dict get $parameters $name]]
            || [dict get $parameters $name] <= 0} {
            return ""
        }
    }
    set rest [lrange $rest 1 end]
    if {[llength $rest] % 3} {
        return ""
    }
    set nodes {}
    foreach {node length attributes} $rest {
        if {$node eq "" || ![string is integer -strict $length]} {
            return ""
        }
        lappend nodes $node
    }
    return [list $model $x1 $y1 $parameters $nodes]
}

# A MOS line: gate and at least two terminals.  Returns {model x y l w
# gate terms}, or "" when the line can't be read.
proc centra::check_device {words} {
    set fields [centra::check_fields $words {l w}]
    if {$fields eq ""} {
        return ""
    }
    lassign $fields model x y parameters nodes
    if {[llength $nodes] < 3} {
        return ""
    }
    return [list $model $x $y [dict get $parameters l] [dict get $parameters w] \
        [lindex $nodes 0] [lrange $nodes 1 end]]
}

# A MIM line: top plate and bottom plate.  Magic gives the cap's
# lower-left corner and w across, l up.  Returns {model x y w l top
# bottom}, or "" when the line can't be read.
proc centra::check_mim {words} {
    set fields [centra::check_fields $words {w l}]
    if {$fields eq ""} {
        return ""
    }
    lassign $fields model x y parameters nodes
    if {[llength $nodes] != 2} {
        return ""
    }
    return [list $model $x $y [dict get $parameters w] [dict get $parameters l] \
        [lindex $nodes 0] [lindex $nodes 1]]
}

# ====================================================================
# Centroid check
# ====================================================================

# Devices are grouped by centra::check_groups, which leaves dummies out
# and names each group by its gate port.  Each finger's rectangle is rebuilt
# from its lower-left corner, l across and w up (every primitive draws
# its gates upright), and fingers are weighted by width, so a group of
# equal fingers takes the plain mean of their centres.  MIM capacitors
# are grouped by centra::check_mim_groups and weighted by area.
#
#   centra::check_centroid PATH ?TOLERANCE? ?-expect {DX DY}? ?-groups {FIRST SECOND}?
#
# The difference is SECOND minus FIRST in nm, and the check passes when it
# lies within TOLERANCE (nm, default one grid step) of -expect in x and
# in y.  FIRST and SECOND each name one group or a list of groups taken
# together (a quad's half is two devices of different gates).  Without
# -groups a file must hold exactly two groups, taken in name order.
proc centra::check_centroid {path args} {
    set tolerance [centra::r grid]
    if {[llength $args] % 2} {
        set args [lassign $args tolerance]
    }
    if {![string is double -strict $tolerance] || $tolerance < 0} {
        error "centra::check_centroid: tolerance must be a length in nm of 0 or more, got '$tolerance'"
    }
    set expect {0 0}
    set chosen {}
    foreach {option value} $args {
        ::switch -- $option {
            -expect {
                if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
                    || ![string is double -strict [lindex $value 1]]} {
                    error "centra::check_centroid: -expect must be {dx dy} in nm, got '$value'"
                }
                set expect $value
            }
            -groups {
                lassign $value first second
                if {[llength $value] != 2 || ![llength $first] || ![llength $second]
                    || [llength [concat $first $second]] != [llength [lsort -unique [concat $first $second]]]} {
                    error "centra::check_centroid: -groups must hold two sides of different groups, got '$value'"
                }
                set chosen $value
            }
            default {
                error "centra::check_centroid: unknown option '$option' (known: -expect, -groups)"
            }
        }
    }

    set cell [file rootname [file tail $path]]
    if {[catch {centra::check_ext_read $path} extraction]} {
        return [centra::check_failed $cell $extraction]
    }
    set unit [dict get $extraction unit]

    # groups by gate and terminals, and capacitors by plate
    set grouping [centra::check_groups $extraction]
    set groups   [dict get $grouping groups]
    set dummies  [dict get $grouping dummies]
    set grouping [centra::check_mim_groups $extraction]
    set groups   [dict merge $groups [dict get $grouping groups]]
    incr dummies [dict get $grouping dummies]
    if {![dict size $groups]} {
        set what [expr {$dummies ? "no device besides $dummies dummies" : "no device"}]
        return [centra::check_failed $cell "$what, so there is no group to match"]
    }

    # width-weighted sums of every group, in units
    set sums [dict create]
    dict for {name fingers} $groups {
        set weight 0
        set sx 0
        set sy 0
        foreach finger $fingers {
            lassign $finger x y l w model area
            set share [expr {$area eq "" ? $w : $area}]
            incr weight $share
            set sx [expr {$sx + $share * (2 * $x + $l)}]
            set sy [expr {$sy + $share * (2 * $y + $w)}]
        }
        dict set sums $name [list $weight $sx $sy [llength $fingers]]
    }
    set centroids [dict create]
    dict for {name sum} $sums {
        lassign $sum weight sx sy count
        dict set centroids $name [list {*}[centra::check_mean $sx $sy $weight $unit] $count]
    }

    set names [lsort [dict keys $centroids]]
    if {$chosen eq ""} {
        if {[llength $names] == 1} {
            return [centra::check_failed $cell "a single group ([lindex $names 0]), so there is nothing to match it with"]
        }
        if {[llength $names] > 2} {
            return [centra::check_failed $cell "[llength $names] groups ([join $names {, }]); name the two to compare with -groups"]
        }
        set chosen $names
    }
    set sides {}
    foreach side $chosen {
        set weight 0
        set sx 0
        set sy 0
        foreach name $side {
            if {![dict exists $sums $name]} {
                return [centra::check_failed $cell "no group $name (groups: [join $names {, }])"]
            }
            lassign [dict get $sums $name] w x y
            incr weight $w
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        lappend sides [centra::check_mean $sx $sy $weight $unit]
    }

    set first  [join [lindex $chosen 0] +]
    set second [join [lindex $chosen 1] +]
    lassign $sides one two
    set dx [centra::check_round [expr {[lindex $two 0] - [lindex $one 0]}]]
    set dy [centra::check_round [expr {[lindex $two 1] - [lindex $one 1]}]]
    lassign [lmap value $expect {centra::check_round $value}] ex ey
    set error [list [centra::check_round [expr {$dx - $ex}]] [centra::check_round [expr {$dy - $ey}]]]
    set worst [tcl::mathfunc::max {*}[lmap value $error {expr {abs($value)}}]]

    # Centroids are kept to 0.01 nm, so the bound allows for that rounding.
    set ok [expr {$worst <= $tolerance + 0.005}]
    set figure [format "%s from %s: dx %s dy %s nm, expected %s %s, tolerance %s" \
        $second $first $dx $dy $ex $ey $tolerance]
    if {$ok} {
        set message "$cell: centroids of $first and $second match: $figure"
    } else {
        set message "$cell: centroids of $first and $second are $worst nm off the expected offset: $figure"
    }
    return [dict create ok $ok centroids $centroids first $first second $second \
        sides $sides difference [list $dx $dy] expect [list $ex $ey] error $error \
        tolerance $tolerance message $message figure $figure]
}

proc centra::check_port {ports node} {
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    return $node
}

# MIM capacitors of a flat extraction.  A dummy, whose plates are one
# node, is left out.  The node that every other capacitor holds (the
# bottom plates' VSS, tried as the first one's bottom plate and then its
# top plate) is the common plate, and each capacitor is grouped by its
# other plate's port, so that a stacked cap_mim_m3_2, whose top plate is
# VSS, joins the group of the cap below it.  Returns a dict with groups
# (name -> caps, each {x y across up model area} in extraction units)
# and dummies (their count).
proc centra::check_mim_groups {extraction} {
    set ports [dict get $extraction ports]
    set caps {}
    set dummies 0
    foreach mim [dict get $extraction mims] {
        lassign $mim model x y w l top bottom
        if {$top eq $bottom} {
            incr dummies
            continue
        }
        lappend caps $mim
    }
    set common ""
    if {[llength $caps]} {
        lassign [lindex $caps 0] - - - - - top bottom
        foreach node [list $bottom $top] {
            set shared 1
            foreach mim $caps {
                if {$node ni [lrange $mim 5 6]} {
                    set shared 0
                    break
                }
            }
            if {$shared} {
                set common $node
                break
            }
        }
    }
    set groups [dict create]
    foreach mim $caps {
        lassign $mim model x y w l top bottom
        set plate [expr {$top eq $common ? $bottom : $top}]
        dict lappend groups [centra::check_port $ports $plate] [list $x $y $w $l $model [expr {wide($w) * $l}]]
    }
    return [dict create groups $groups dummies $dummies]
}

# Centroid in nm from sums of width times twice the centre.
proc centra::check_mean {sx sy weight unit} {
    return [list [centra::check_round [expr {$sx * $unit / (2.0 * $weight)}]] \
        [centra::check_round [expr {$sy * $unit / (2.0 * $weight)}]]]
}

proc centra::check_centroid_report {path args} {
    set cell [file rootname [file tail $path]]
    return [centra::check_report $cell centroid [centra::check_centroid $path {*}$args]]
}

proc centra::check_round {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

# Offset of B's centroid from A's, in nm, that a pair's unit order gives
# by design.  A unit is two fingers at the least contacted pitch: ABAB
# puts B one unit right of A, AABB two, and ABBA none.
proc centra::check_centroid_expect {pattern l} {
    set finger [expr {[centra::nm $l] + 2 * [centra::r licon.11] + [centra::r licon.1]}]
    set unit [expr {2 * $finger}]
    ::switch -- $pattern {
        ABBA    { return {0 0} }
        ABAB    { return [list $unit 0] }
        AABB    { return [list [expr {2 * $unit}] 0] }
        default { error "centra::check_centroid_expect: unknown pattern '$pattern' (known: ABAB, ABBA, AABB)" }
    }
}

# Centroid checks of one swept cell, a list of {groups expect} with one
# entry for each matched pair of devices, or "" when its primitive has
# none.  A quad matches M1 (UA, gate GA) with M3 (UB, gate GB) and M2
# (LA) with M4 (LB), whose gates are G2A and G2B, or DB and DA under
# -cross 1; every one of them is common-centroid.  A caparr matches every
# group with the first, at the offset of their drawn centroids (none
# under -pattern centroid).
proc centra::check_centroid_plan {primitive options} {
    ::switch -- $primitive {
        pair {
            variable pair_spec
            set opts [centra::options pair $options $pair_spec]
            return [list [list {GA GB} [centra::check_centroid_expect [dict get $opts -pattern] [dict get $opts -l]]]]
        }
        quad {
            variable quad_spec
            set opts [centra::options quad $options $quad_spec]
            set lower [expr {[dict get $opts -cross] ? {DB DA} : {G2A G2B}}]
            return [list [list {GA GB} {0 0}] [list $lower {0 0}]]
        }
        caparr {
            set opts [centra::caparr_check probe [centra::caparr_options $options]]
            set centroids [centra::caparr_centroids $opts]
            set first [lindex [dict keys $centroids] 0]
            lassign [dict get $centroids $first] x0 y0
            set plan {}
            foreach name [lrange [dict keys $centroids] 1 end] {
                lassign [dict get $centroids $name] x y
                lappend plan [list [list $first $name] \
                    [list [centra::check_round [expr {$x - $x0}]] [centra::check_round [expr {$y - $y0}]]]]
            }
            return $plan
        }
    }
    return ""
}

# ====================================================================
# Stress check
# ====================================================================

# Magic layers of each kit device: gate, diffusion and diffusion contact.
# The default Id/gm of each device is the kit's one-finger W 5 um, L 0.15
# um device (the pair bench's finger) at |Vgs| 0.7 V, |Vds| 0.9 V, tt and
# 27 C, from one ngspice .op.
namespace eval centra {
    variable stress_layers {
        sky130_fd_pr__nfet_01v8  {nmos ndiff ndiffc}
        sky130_fd_pr__pfet_01v8  {pmos pdiff pdiffc}
    }
    variable stress_idgm {
        sky130_fd_pr__nfet_01v8  0.0590
        sky130_fd_pr__pfet_01v8  0.0683
    }
    variable stress_cache [dict create]
}

# Matched devices of a flat extraction.  Devices are grouped by gate node
# and terminals; a dummy, whose gate and terminals are all one node, is
# left out.  A group is named by its gate port (its gate node's name when
# no port is on it), with the terminals added when two groups share a
# gate.  Returns a dict with groups (name -> fingers, each {x y l w model}
# in extraction units) and dummies (their count).
proc centra::check_groups {extraction} {
    set ports [dict get $extraction ports]
    set keyed [dict create]
    set dummies 0
    foreach device [dict get $extraction devices] {
        lassign $device model x y l w gate terms
        set terms [lsort -unique $terms]
        if {$terms eq [list $gate]} {
            incr dummies
            continue
        }
        dict lappend keyed [list $gate $terms] [list $x $y $l $w $model]
    }

    set gates [lmap key [dict keys $keyed] {lindex $key 0}]
    set groups [dict create]
    dict for {key fingers} $keyed {
        lassign $key gate terms
        set name [centra::check_port $ports $gate]
        if {[llength [lsearch -all -exact $gates $gate]] > 1} {
            append name :[join [lmap term $terms {centra::check_port $ports $term}] ,]
        }
        dict set groups $name $fingers
    }
    return [dict create groups $groups dummies $dummies]
}

# Diffusion-edge stress of matched devices.  Magic's extraction writes no
# sa, sb or sd, so the kit's length-of-diffusion model is off in every
# extracted bench.  For every finger of the flat extraction EXT, the
# island of diffusion that holds its gate is found in the layout MAG, and
# sa and sb are the distances from the gate's left and right edges to the
# island's ends.  The kit's BSIM4 stress terms of the finger's bin give
# the shift of VTH0 and the ratio of U0 against the same finger at saref
# and sbref, and the equivalent threshold shift is
#
#   shift = type x dVTH0 - Id/gm x ln(U0 ratio)
#
# with type +1 for nmos and -1 for pmos, so that a positive shift means
# that the finger needs more gate drive for the same current.  A device's
# shift is the width-weighted mean over its fingers, and the figure of a
# pair is SECOND minus FIRST in uV.  The check passes when every pair lies
# within the limit.
#
#   centra::check_stress MAG EXT ?option value ...?
#
#   -pairs     {{FIRST SECOND} ...}  matched devices, named as the centroid
#                                    check names its groups; without it the
#                                    file must hold exactly two, in name order
#   -limit     UV                    largest difference that passes (100)
#   -corner    tt, ss or ff          model file of the kit (tt)
#   -idgm      V                     Id/gm that turns the U0 ratio into a
#                                    threshold, for every device (default
#                                    from the table above, by model)
#   -mobility  1 or 0                count the U0 term (1)
#   -temp      C                     temperature of the tku0 term (27)
#   -models    DIR                   folder of the kit's .pm3.spice files
#                                    ($PDK_ROOT/$PDK/libs.ref/sky130_fd_pr/spice)
#   -params    FILE                  .param values that braced model values
#                                    name ($PDK_ROOT/$PDK/libs.tech/ngspice/
#                                    parameters/lod.spice)
#
# The VSAT ratio of the kvsat term is reported but not counted, because
# the current hardly depends on VSAT at the stated bias.  A bin with a
# nonzero stk2 or steta0 fails, because those terms are not evaluated.
#
# ngspice 45 drops the U0 term of version 4.5 models, because BSIM4v5's
# temperature update sets u0temp from the mulu0 multiplier after the
# stress block.  A bench with sa and sb set therefore shows the VTH0 term
# alone, which -mobility 0 reproduces.
proc centra::check_stress {mag ext args} {
    variable stress_layers
    variable stress_idgm

    # options
    set opts [dict create -pairs {} -limit 100 -corner tt -idgm {} -mobility 1 \
        -temp 27 -models {} -params {}]
    if {[llength $args] % 2} {
        error "centra::check_stress: options come in pairs, got '$args'"
    }
    foreach {option value} $args {
        if {![dict exists $opts $option]} {
            error "centra::check_stress: unknown option '$option' (known: [join [dict keys $opts] {, }])"
        }
        dict set opts $option $value
    }
    set limit [dict get $opts -limit]
    if {![string is double -strict $limit] || $limit < 0} {
        error "centra::check_stress: -limit must be a voltage in uV of 0 or more, got '$limit'"
    }
    set corner [dict get $opts -corner]
    if {$corner ni {tt ss ff}} {
        error "centra::check_stress: -corner must be tt, ss or ff, got '$corner'"
    }
    set idgm [dict get $opts -idgm]
    if {$idgm ne "" && (![string is double -strict $idgm] || $idgm <= 0)} {
        error "centra::check_stress: -idgm must be a voltage above 0, got '$idgm'"
    }
    set mobility [dict get $opts -mobility]
    if {$mobility ni {0 1}} {
        error "centra::check_stress: -mobility must be 1 or 0, got '$mobility'"
    }
    set temp [dict get $opts -temp]
    if {![string is double -strict $temp] || $temp <= -273.15} {
        error "centra::check_stress: -temp must be a temperature in C, got '$temp'"
    }
    set pairs [dict get $opts -pairs]
    foreach pair $pairs {
        lassign $pair first second
        if {[llength $pair] != 2 || [llength $first] != 1 || [llength $second] != 1 || $first eq $second} {
            error "centra::check_stress: -pairs must hold pairs of two different groups, got '$pair'"
        }
    }

    # inputs
    set cell [file rootname [file tail $mag]]
    if {[catch {centra::check_mag_read $mag} layout]} {
        return [centra::check_failed $cell $layout]
    }
    if {[llength [dict get $layout uses]]} {
        set use [lindex [dict get $layout uses] 0]
        return [centra::check_failed $cell "$mag holds subcells ([lindex $use 0]), whose paint this check does not read: flatten the cell"]
    }
    if {[catch {centra::check_ext_read $ext} extraction]} {
        return [centra::check_failed $cell $extraction]
    }
    set unit [dict get $extraction unit]
    set grouping [centra::check_groups $extraction]
    set groups [dict get $grouping groups]
    set names [lsort [dict keys $groups]]
    if {![llength $names]} {
        set dummies [dict get $grouping dummies]
        set what [expr {$dummies ? "no device besides $dummies dummies" : "no device"}]
        return [centra::check_failed $cell "$what, so there is no pair to compare"]
    }
    if {![llength $pairs]} {
        if {[llength $names] != 2} {
            return [centra::check_failed $cell "[llength $names] groups ([join $names {, }]); name the pairs to compare with -pairs"]
        }
        set pairs [list $names]
    }
    foreach name [concat {*}$pairs] {
        if {![dict exists $groups $name]} {
            return [centra::check_failed $cell "no group $name (groups: [join $names {, }])"]
        }
    }

    # kit files
    set models [dict get $opts -models]
    set params [dict get $opts -params]
    if {$models eq "" || $params eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            return [centra::check_failed $cell "PDK_ROOT is not set, so the kit's model files can't be found (or give -models and -params)"]
        }
        set kit [file join $::env(PDK_ROOT) [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]]
        if {$models eq ""} {
            set models [file join $kit libs.ref sky130_fd_pr spice]
        }
        if {$params eq ""} {
            set params [file join $kit libs.tech ngspice parameters lod.spice]
        }
    }

    # every finger of the compared devices
    set rects [dict get $layout rects]
    set devices [dict create]
    set bins [dict create]
    foreach name [lsort -unique [concat {*}$pairs]] {
        set fingers {}
        set weight 0.0
        set sum 0.0
        foreach finger [dict get $groups $name] {
            lassign $finger x y l w model
            set box [lmap value [list $x $y [expr {$x + $l}] [expr {$y + $w}]] {
                expr {int(round($value * $unit))}
            }]
            lassign $box x1 y1 x2 y2
            set place [format "(%s, %s) um" [expr {$x1 / 1000.0}] [expr {$y1 / 1000.0}]]
            if {![dict exists $stress_layers $model]} {
                return [centra::check_failed $cell "the finger of $name at $place is a $model, whose layers this check does not know (known: [join [dict keys $stress_layers] {, }])"]
            }
            if {[catch {centra::stress_island $rects [dict get $stress_layers $model] $box} island]} {
                return [centra::check_failed $cell "the gate of the finger of $name at $place $island"]
            }

            # bin and its stress terms
            set length [expr {$x2 - $x1}]
            set width  [expr {$y2 - $y1}]
            set key [list $model $length $width]
            if {![dict exists $bins $key]} {
                set path [file join $models ${model}__$corner.pm3.spice]
                if {[catch {centra::stress_bin $path $model $length $width $params} bin]} {
                    return [centra::check_failed $cell $bin]
                }
                dict set bins $key $bin
            }
            set bin [dict get $bins $key]
            set conversion $idgm
            if {$conversion eq "" && [dict exists $stress_idgm $model]} {
                set conversion [dict get $stress_idgm $model]
            }
            if {$conversion eq ""} {
                return [centra::check_failed $cell "no Id/gm is known for $model, so give -idgm"]
            }
            set terms [centra::stress_terms $bin $length $width {*}$island $temp]
            set shift [expr {[dict get $bin sign] * [dict get $terms dvth0]}]
            if {$mobility} {
                set shift [expr {$shift - $conversion * log([dict get $terms u0])}]
            }
            lassign $island inverse_sa inverse_sb
            lappend fingers [dict create x [expr {$x1 / 1000.0}] y [expr {$y1 / 1000.0}] \
                sa [centra::stress_distance $inverse_sa $length] sb [centra::stress_distance $inverse_sb $length] \
                bin [dict get $bin name] dvth0_uv [expr {[dict get $terms dvth0] * 1e6}] \
                u0 [dict get $terms u0] vsat [dict get $terms vsat] shift_uv [expr {$shift * 1e6}]]
            set weight [expr {$weight + $width}]
            set sum [expr {$sum + $width * $shift * 1e6}]
        }
        dict set devices $name [dict create shift_uv [expr {$sum / $weight}] idgm $conversion fingers $fingers]
    }

    # pairs and the worst
    set results {}
    set parts {}
    set worst {}
    foreach pair $pairs {
        lassign $pair first second
        set difference [expr {round(1000.0 * ([dict get $devices $second shift_uv]
            - [dict get $devices $first shift_uv])) / 1000.0}]
        lappend results [list $first $second $difference]
        lappend parts [format "%s-%s %+.1f uV" $second $first $difference]
        if {$worst eq "" || abs($difference) > abs([lindex $worst 2])} {
            set worst [list $first $second $difference]
        }
    }
    lassign $worst first second difference
    set ok [expr {abs($difference) <= $limit}]
    set figure [format "%s; worst %s-%s %.1f uV, limit %s uV" [join $parts ", "] \
        $second $first [expr {abs($difference)}] $limit]
    if {$ok} {
        set message "$cell: matched devices see the same diffusion-edge stress within $limit uV: $figure"
    } else {
        set message "$cell: $second and $first differ by [format %.1f [expr {abs($difference)}]] uV of equivalent threshold from diffusion-edge stress: $figure"
    }
    return [dict create ok $ok devices $devices pairs $results worst $worst limit $limit \
        corner $corner mobility $mobility message $message figure $figure]
}

proc centra::check_stress_report {mag ext args} {
    set cell [file rootname [file tail $mag]]
    return [centra::check_report $cell stress [centra::check_stress $mag $ext {*}$args]]
}

# BSIM4's width-weighted inverses 1/(sa + l/2) and 1/(sb + l/2) of one
# gate, in 1/m, from the layout's own rects (nm).  The gate's height is
# cut into slices at every edge of the shapes that cross it, and in each
# slice the island is the run of touching gate, diffusion and contact
# shapes that holds the gate.  Raises with the reason when the gate lies
# on no such run or has no diffusion on one side.
proc centra::stress_island {rects layers box} {
    lassign $layers gate diffusion
    lassign $box gx1 gy1 gx2 gy2
    set crossing {}
    set ys [list $gy1 $gy2]
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        if {$layer ni $layers || $y2 <= $gy1 || $y1 >= $gy2} continue
        lappend crossing $rect
        if {$y1 > $gy1} { lappend ys $y1 }
        if {$y2 < $gy2} { lappend ys $y2 }
    }
    set ys [lsort -integer -unique $ys]

    set height [expr {double($gy2 - $gy1)}]
    set half [expr {($gx2 - $gx1) / 2.0}]
    set inverse_sa 0.0
    set inverse_sb 0.0
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set runs {}
        set gates {}
        foreach rect $crossing {
            lassign $rect layer x1 y1 x2 y2
            if {$y1 > $ya || $y2 < $yb} continue
            lappend runs [list $x1 $x2]
            if {$layer eq $gate} {
                lappend gates [list $x1 $x2]
            }
        }
        set island [centra::stress_run $runs $gx1 $gx2]
        if {$island eq ""} {
            error "lies on no [join [lrange $layers 0 end-1] {, }] or [lindex $layers end]"
        }
        if {[centra::stress_run $gates $gx1 $gx2] eq ""} {
            error "is not covered by $gate in the layout"
        }
        lassign $island left right
        if {$left >= $gx1} {
            error "has no $diffusion on its left"
        }
        if {$right <= $gx2} {
            error "has no $diffusion on its right"
        }
        set share [expr {($yb - $ya) / $height}]
        set inverse_sa [expr {$inverse_sa + $share / (($gx1 - $left + $half) * 1e-9)}]
        set inverse_sb [expr {$inverse_sb + $share / (($right - $gx2 + $half) * 1e-9)}]
    }
    return [list $inverse_sa $inverse_sb]
}

# The run of touching or overlapping intervals that holds x1 .. x2, as
# {left right}, or "" when none does.
proc centra::stress_run {intervals x1 x2} {
    set left ""
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval a b
        if {$left ne "" && $a <= $right} {
            set right [expr {max($right, $b)}]
            continue
        }
        if {$left ne "" && $left <= $x1 && $right >= $x2} {
            return [list $left $right]
        }
        set left $a
        set right $b
    }
    if {$left ne "" && $left <= $x1 && $right >= $x2} {
        return [list $left $right]
    }
    return ""
}

# Effective distance in um from a width-weighted inverse (1/m) and l (nm).
proc centra::stress_distance {inverse length} {
    return [expr {round((1.0 / $inverse - $length * 0.5e-9) * 1e9) / 1000.0}]
}

# The bin of MODEL in a kit model file whose lmin <= L < lmax and wmin <=
# W < wmax (L and W in nm, W of one finger), as a dict with name, sign
# (+1 nmos, -1 pmos) and the numeric values of its stress terms.  Braced
# values are worked out from the .param values of PARAMS.
proc centra::stress_bin {path model length width params} {
    set found ""
    foreach bin [centra::stress_cards $path $model] {
        lassign $bin name type values
        set bounds {}
        foreach key {lmin lmax wmin wmax} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "$path is garbled: bin $name has no plain $key"
            }
            lappend bounds [expr {round([dict get $values $key] * 1e12) / 1000.0}]
        }
        lassign $bounds lmin lmax wmin wmax
        if {$lmin <= $length && $length < $lmax && $wmin <= $width && $width < $wmax} {
            set found $bin
            break
        }
    }
    if {$found eq ""} {
        error [format "%s has no bin of %s for L = %s um, W = %s um" $path $model \
            [expr {$length / 1000.0}] [expr {$width / 1000.0}]]
    }

    # stress terms, with BSIM4's defaults for those the bin leaves out
    lassign $found name type values
    set defaults {
        saref 1e-6 sbref 1e-6 kvth0 0 lkvth0 0 wkvth0 0 pkvth0 0 llodvth 0 wlodvth 0
        ku0 0 lku0 0 wku0 0 pku0 0 llodku0 0 wlodku0 0 tku0 0 kvsat 0 wlod 0
        stk2 0 lodk2 1 steta0 0 lodeta0 1 xl 0 xw 0 tnom 27
    }
    foreach key {saref sbref kvth0 ku0} {
        if {![dict exists $values $key]} {
            error "$path bin $name holds no $key, so it has no stress model"
        }
    }
    set bin [dict create name $name sign [expr {$type eq "pmos" ? -1 : 1}]]
    dict for {key default} $defaults {
        set value $default
        if {[dict exists $values $key]} {
            set value [centra::stress_number [dict get $values $key] $params "$path bin $name, $key"]
        }
        dict set bin $key $value
    }
    foreach key {stk2 steta0} {
        if {[dict get $bin $key] != 0} {
            error "$path bin $name sets $key = [dict get $bin $key], a stress term this check does not evaluate"
        }
    }
    return $bin
}

# BSIM4 stress terms of one finger (ngspice's BSIM4v5 temperature update)
# against the same finger at saref and sbref: dvth0 in V and the ratios of
# U0 and VSAT.  L and W in nm, the inverses in 1/m.
proc centra::stress_terms {bin length width inverse_sa inverse_sb temp} {
    dict with bin {}
    set l [expr {$length * 1e-9}]
    set lnew [expr {$l + $xl}]
    set wlong [expr {$width * 1e-9 + $xw + max($wlod, 0.0)}]

    set t0 [expr {pow($lnew, $llodku0)}]
    set t1 [expr {pow($wlong, $wlodku0)}]
    set kstress_u0 [expr {1.0 + $lku0 / $t0 + $wku0 / $t1 + $pku0 / ($t0 * $t1)}]
    set t0 [expr {pow($lnew, $llodvth)}]
    set t1 [expr {pow($wlong, $wlodvth)}]
    set kstress_vth0 [expr {1.0 + $lkvth0 / $t0 + $wkvth0 / $t1 + $pkvth0 / ($t0 * $t1)}]
    set kstress_vth0 [expr {sqrt($kstress_vth0 * $kstress_vth0 + 1e-9)}]
    set ratio [expr {($temp + 273.15) / ($tnom + 273.15)}]
    set ku0temp [expr {$kstress_u0 * (1.0 + $tku0 * ($ratio - 1.0)) + 1e-9}]

    set inverse_ref [expr {1.0 / ($saref + 0.5 * $l) + 1.0 / ($sbref + 0.5 * $l)}]
    set inverse [expr {$inverse_sa + $inverse_sb}]
    set rho [expr {$ku0 / $ku0temp * $inverse}]
    set rho_ref [expr {$ku0 / $ku0temp * $inverse_ref}]
    set clamp [expr {min(max($kvsat, -1.0), 1.0)}]
    return [dict create \
        dvth0 [expr {$kvth0 / $kstress_vth0 * ($inverse - $inverse_ref)}] \
        u0 [expr {(1.0 + $rho) / (1.0 + $rho_ref)}] \
        vsat [expr {(1.0 + $clamp * $rho) / (1.0 + $clamp * $rho_ref)}]]
}

# Model cards of MODEL in a kit file, each {name type values} with the
# values as written, by lower-case name.  Cached by path and time.
proc centra::stress_cards {path model} {
    variable stress_cache
    if {![file isfile $path] || [catch {file mtime $path} time] || [catch {open $path r} channel]} {
        error "can't read $path"
    }
    set key [list cards $path $model]
    if {[dict exists $stress_cache $key] && [lindex [dict get $stress_cache $key] 0] == $time} {
        close $channel
        return [lindex [dict get $stress_cache $key] 1]
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    set cards {}
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {$name eq ""} continue
            set body [string range $line 1 end]
            foreach {- key value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|[^\s=\{\}]+)} $body] {
                dict set values [string tolower $key] $value
            }
            continue
        }
        if {$name ne ""} {
            lappend cards [list $name $type $values]
            set name ""
        }
        if {[regexp -nocase {^\.model\s+(\S+)\s+(nmos|pmos)\M} $line -> card kind]
                && [string match -nocase ${model}__model.* $card]} {
            set name $card
            set type [string tolower $kind]
            set values [dict create]
        }
    }
    if {$name ne ""} {
        lappend cards [list $name $type $values]
    }
    if {![llength $cards]} {
        error "$path is garbled: it holds no .model card of $model"
    }
    dict set stress_cache $key [list $time $cards]
    return $cards
}

# A model value as a number.  A braced value may add, subtract, multiply
# and divide numbers and the names that PARAMS defines.
proc centra::stress_number {text params what} {
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp {^\{(.*)\}$} $text -> body]} {
        error "$what is '$text', which is not a number"
    }
    set tokens [regexp -all -inline {(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[A-Za-z_][A-Za-z0-9_]*|\S} $body]
    set expression ""
    set values ""
    foreach token $tokens {
        if {[string is double -strict $token] || $token in {+ - * / ( )}} {
            append expression $token
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            if {$values eq ""} {
                set values [centra::stress_params $params]
            }
            set name [string tolower $token]
            if {![dict exists $values $name]} {
                error "$what is $text, which names $token, a value that $params does not define"
            }
            append expression ([dict get $values $name])
        } else {
            error "$what is $text, which this check can't evaluate"
        }
    }
    if {[catch {expr "double($expression)"} value]} {
        error "$what is $text, which this check can't evaluate"
    }
    return $value
}

# Numeric .param values of a kit file, by lower-case name.  Cached.
proc centra::stress_params {path} {
    variable stress_cache
    if {![file isfile $path] || [catch {file mtime $path} time] || [catch {open $path r} channel]} {
        error "can't read $path, which the kit's braced model values need"
    }
    set key [list params $path]
    if {[dict exists $stress_cache $key] && [lindex [dict get $stress_cache $key] 0] == $time} {
        close $channel
        return [lindex [dict get $stress_cache $key] 1]
    }
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^(\+|\.param\M)(.*)$} $line -> - body]} continue
        foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^\s=]+)} $body] {
            if {[string is double -strict $value]} {
                dict set values [string tolower $name] [expr {double($value)}]
            }
        }
    }
    dict set stress_cache $key [list $time $values]
    return $values
}
