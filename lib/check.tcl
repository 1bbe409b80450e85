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

# Transistors, ports and node aliases of one flat .ext.  Returns a dict
# with unit (nm per unit), devices (model x y l w gate terms, x y the
# gate's lower-left corner in units), ports and aliases.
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
                # Only subcircuit MOS devices are read: sky130A extracts
                # every transistor as msubckt.  Resistors, capacitors and
                # diodes are other classes.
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
    set named [dict create]
    foreach port $ports {
        dict set named [centra::check_alias $aliases $port] $port
    }
    return [dict create unit $unit devices $resolved ports $named]
}

proc centra::check_alias {aliases name} {
    set seen 0
    while {[dict exists $aliases $name] && [incr seen] < 1000} {
        set name [dict get $aliases $name]
    }
    return $name
}

# One device line: device CLASS MODEL xl yl xh yh {name=value} substrate
# then node, length and attributes for the gate and each terminal.
# Returns {model x y l w gate terms}, or "" when the line can't be read.
proc centra::check_device {words} {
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
    foreach name {l w} {
        if {![dict exists $parameters $name] || ![string is integer -strict [dict get $parameters $name]]
            || [dict get $parameters $name] <= 0} {
            return ""
        }
    }
    set rest [lrange $rest 1 end]
    if {[llength $rest] < 9 || [llength $rest] % 3} {
        return ""
    }
    set nodes {}
    foreach {node length attributes} $rest {
        if {$node eq "" || ![string is integer -strict $length]} {
            return ""
        }
        lappend nodes $node
    }
    return [list $model $x1 $y1 [dict get $parameters l] [dict get $parameters w] \
        [lindex $nodes 0] [lrange $nodes 1 end]]
}

# ====================================================================
# Centroid check
# ====================================================================

# Devices are grouped by gate node and terminals; a dummy, whose gate and
# terminals are all one node, is left out.  A group is named by its gate
# port (its gate node's name when no port is on it), with the terminals
# added when two groups share a gate.  Each finger's rectangle is rebuilt
# from its lower-left corner, l across and w up (every primitive draws
# its gates upright), and fingers are weighted by width, so a group of
# equal fingers takes the plain mean of their centres.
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
    set unit  [dict get $extraction unit]
    set ports [dict get $extraction ports]

    # groups by gate and terminals
    set groups [dict create]
    set dummies 0
    foreach device [dict get $extraction devices] {
        lassign $device model x y l w gate terms
        set terms [lsort -unique $terms]
        if {$terms eq [list $gate]} {
            incr dummies
            continue
        }
        dict lappend groups [list $gate $terms] [list $x $y $l $w]
    }
    if {![dict size $groups]} {
        set what [expr {$dummies ? "no device besides $dummies dummies" : "no device"}]
        return [centra::check_failed $cell "$what, so there is no group to match"]
    }

    # width-weighted sums of every group, in units
    set gates [lmap key [dict keys $groups] {lindex $key 0}]
    set sums [dict create]
    dict for {key fingers} $groups {
        lassign $key gate terms
        set name [centra::check_port $ports $gate]
        if {[llength [lsearch -all -exact $gates $gate]] > 1} {
            append name :[join [lmap term $terms {centra::check_port $ports $term}] ,]
        }
        set weight 0
        set sx 0
        set sy 0
        foreach finger $fingers {
            lassign $finger x y l w
            incr weight $w
            set sx [expr {$sx + $w * (2 * $x + $l)}]
            set sy [expr {$sy + $w * (2 * $y + $w)}]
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
# -cross 1; every one of them is common-centroid.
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
    }
    return ""
}
