# ====================================================================
# kit.tcl
# Swept transistor cells against the kit's device generator
# ====================================================================

# Run in Magic from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/kit.tcl
# SWEEP names the sweep list and KIT the folder of the table.  With
# KIT_DEVICE set to "DEV W L NF GUARD" the run draws that one kit device
# and prints its box instead.

if {[info commands ::centra::pair] eq ""} {
    source [file join [pwd] centra.tcl]
}

namespace eval kit {
    variable drawn 0
    variable areas [dict create]
}

# --------------------------------------------------------------------
# GDS reading
# --------------------------------------------------------------------

# GDS eight-byte real: sign, excess-64 exponent of 16, 56-bit fraction.
proc kit::real8 {bytes} {
    binary scan $bytes cu first
    binary scan $bytes Wu whole
    set fraction [expr {$whole & 0x00ffffffffffffff}]
    set sign [expr {$first & 0x80 ? -1 : 1}]
    return [expr {$sign * double($fraction) / 2.0**56 * 16.0**(($first & 0x7f) - 64)}]
}

# Bounding box in nm of every boundary and box of a flat GDS file, as
# {x1 y1 x2 y2}.  Text is left out, since it has no area.  A path, a
# cell reference, a second structure or a record that runs past the end
# of the file is refused, so that no shape goes unmeasured.
proc kit::gds_box {path} {
    if {[catch {open $path rb} channel]} {
        error "kit: can't read $path"
    }
    set data [read $channel]
    close $channel

    set names {BOUNDARY 8 BOX 45 PATH 9 SREF 10 AREF 11 TEXT 12 NODE 21}
    set size [string length $data]
    set position 0
    set scale ""
    set element ""
    set structures 0
    set ended 0
    set box {}
    while {$position < $size} {
        if {$position + 4 > $size} {
            error "kit: $path is garbled: a record header is cut short at byte $position"
        }
        binary scan $data @${position}Sucu length type
        if {$length < 4 || $length % 2 || $position + $length > $size} {
            error "kit: $path is garbled: a record of $length bytes at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length

        ::switch -- $type {
            3 {
                if {[string length $body] != 16} {
                    error "kit: $path is garbled: the units record holds [string length $body] bytes"
                }
                set scale [kit::real8 [string range $body 8 15]]
            }
            4 {
                set ended 1
                break
            }
            5 {
                if {[incr structures] > 1} {
                    error "kit: $path holds more than one structure, so it is not flat"
                }
            }
            8 - 45 - 12 {
                set element $type
            }
            9 - 10 - 11 - 21 {
                set name [lindex $names [expr {[lsearch $names $type] - 1}]]
                error "kit: $path holds a $name element, which is not measured"
            }
            17 {
                set element ""
            }
            16 {
                if {$element ni {8 45}} continue
                if {[string length $body] % 8} {
                    error "kit: $path is garbled: a coordinate record of [string length $body] bytes"
                }
                binary scan $body I* coordinates
                foreach {x y} $coordinates {
                    if {![llength $box]} {
                        set box [list $x $y $x $y]
                        continue
                    }
                    lassign $box x1 y1 x2 y2
                    set box [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] \
                                  [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
                }
            }
        }
    }
    if {!$ended} {
        error "kit: $path is garbled: it has no end-of-library record"
    }
    if {$scale eq ""} {
        error "kit: $path has no units record"
    }
    if {![llength $box]} {
        error "kit: $path holds no shapes"
    }

    # database units to nm
    set nm [expr {$scale * 1.0e9}]
    return [lmap value $box {expr {round($value * $nm)}}]
}

# Area in um2 of a box in nm.
proc kit::area {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1) / 1.0e6}]
}

# --------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------

# Kit devices that stand for a swept cell, each {device w l nf}: the
# devices of one type and length are one kit device with all their
# fingers, and devices that differ in length or type are drawn apart.
# A switch's half-width dummies are not drawn.
proc kit::devices {primitive options} {
    ::switch -- $primitive {
        pair {
            set opts [centra::options pair $options $centra::pair_spec]
            set list [list [list [dict get $opts -dev] [dict get $opts -l] [expr {2 * [dict get $opts -nf]}]]]
        }
        quad {
            set opts [centra::options quad $options $centra::quad_spec]
            set opts [centra::quad_check probe $opts $options]
            set list [list \
                [list [dict get $opts -dev] [dict get $opts -l]  [expr {2 * [dict get $opts -nf]}]] \
                [list [dict get $opts -dev] [dict get $opts -l2] [expr {2 * [dict get $opts -nf2]}]]]
        }
        switch {
            set opts [centra::options switch $options $centra::switch_spec]
            set list [list [list [dict get $opts -dev] [dict get $opts -l] 1]]
            if {[dict get $opts -tgate]} {
                set other [expr {[dict get $opts -dev] eq "nfet_01v8" ? "pfet_01v8" : "nfet_01v8"}]
                lappend list [list $other [dict get $opts -l] 1]
            }
        }
        default {
            error "kit: no kit device stands for a $primitive"
        }
    }

    set merged [dict create]
    foreach entry $list {
        lassign $entry device l nf
        set key [list $device [centra::nm $l]]
        dict set merged $key [list $device $l [expr {[dict exists $merged $key] ? [lindex [dict get $merged $key] 2] + $nf : $nf}]]
    }
    return [lmap entry [dict values $merged] {
        lassign $entry device l nf
        list $device [dict get $opts -w] $l $nf
    }]
}

# The kit's generator procedures of a device, from its Magic startup.
proc kit::generator {device} {
    set name sky130::sky130_fd_pr__$device
    foreach part {defaults check draw} {
        if {[info commands ::${name}_$part] eq ""} {
            error "kit: the kit has no generator ${name}_$part (its Magic startup sky130A.tcl defines none)"
        }
    }
    return $name
}

# Draws one kit device into a fresh scratch cell, writes it as GDS into
# the scratch folder, and returns the box in nm.  The cell and the file
# are deleted before the next device is drawn.
proc kit::draw {device w l nf guard scratch} {
    variable drawn
    set name [kit::generator $device]

    set wanted [dict create w $w l $l nf $nf guard $guard m 1]
    set parameters [dict merge [${name}_defaults] $wanted]
    set parameters [${name}_check $parameters]
    dict for {key value} $wanted {
        if {[dict get $parameters $key] != $value} {
            error "kit: the kit's check changed $key from $value to [dict get $parameters $key] for $device"
        }
    }

    set cell kit_scratch_[incr drawn]
    set path [file join $scratch $cell.gds]
    magic::load $cell -silent
    if {[catch {${name}_draw $parameters} message]} {
        error "kit: the kit's generator failed on $device w=$w l=$l nf=$nf guard=$guard: $message"
    }
    magic::gds write $path
    set code [catch {kit::gds_box $path} box]
    file delete $path
    kit::forget $cell
    if {$code} {
        error "kit: $device w=$w l=$l nf=$nf guard=$guard: $box"
    }
    return $box
}

# A cell can leave memory only once another is loaded.
proc kit::forget {cell} {
    magic::load kit_blank -silent
    magic::cellname delete $cell
}

# Area in um2 of the kit devices of a cell, with or without guard rings,
# each device drawn once.
proc kit::kit_area {devices guard scratch} {
    variable areas
    set total 0.0
    foreach entry $devices {
        set key [list {*}$entry $guard]
        if {![dict exists $areas $key]} {
            dict set areas $key [kit::area [kit::draw {*}$entry $guard $scratch]]
        }
        set total [expr {$total + [dict get $areas $key]}]
    }
    return $total
}

# Area in um2 of a Centra cell as Magic writes it, built into the
# scratch folder, and the area of centra::extent.  The cell is still in
# memory after it is written, so it is loaded by name.
proc kit::cell_area {primitive name options scratch} {
    centra::$primitive $name {*}$options
    set extent [kit::area [centra::extent]]
    magic::load $name -silent
    set path [file join $scratch $name.gds]
    magic::gds write $path
    set box [kit::gds_box $path]
    file delete $path
    kit::forget $name
    return [list [kit::area $box] $extent]
}

# --------------------------------------------------------------------
# Checks and summary
# --------------------------------------------------------------------

# The cell's area as Magic writes it and as centra::extent gives it
# must agree to the grid.
proc kit::agree {written extent} {
    if {abs($written - $extent) > 1e-6} {
        error "the area as Magic writes it, $written um2, differs from centra::extent, $extent um2"
    }
}

# A single pass device without dummies drawn by the kit with its guard
# ring is itself a legal drawing of the call, so the bound may not pass
# it.
proc kit::within {primitive options bound ring} {
    if {$primitive ne "switch"} return
    if {[dict exists $options -tgate] && [dict get $options -tgate]} return
    if {[dict exists $options -dummies] && [dict get $options -dummies]} return
    if {$bound > $ring + 1e-9} {
        error "the bound $bound um2 passes the kit's own drawing of the call, $ring um2"
    }
}

# Least, greatest and median of a list of numbers.
proc kit::summary {values} {
    if {![llength $values]} {
        error "kit: no values to summarize"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set half [expr {$count / 2}]
    if {$count % 2} {
        set median [lindex $sorted $half]
    } else {
        set median [expr {([lindex $sorted [expr {$half - 1}]] + [lindex $sorted $half]) / 2.0}]
    }
    return [list [lindex $sorted 0] [lindex $sorted end] $median]
}

# --------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------

proc kit::scratch_folder {} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base centra_kit_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# One kit device from KIT_DEVICE.
proc kit::one {scratch} {
    set fields $::env(KIT_DEVICE)
    if {[llength $fields] != 5} {
        error "kit: KIT_DEVICE must be \"DEV W L NF GUARD\", got '$fields'"
    }
    lassign $fields device w l nf guard
    set box [kit::draw $device $w $l $nf $guard $scratch]
    lassign $box x1 y1 x2 y2
    puts [format "kit: %s w=%s l=%s nf=%s guard=%s box_um=%.3fx%.3f area_um2=%.6f" \
        $device $w $l $nf $guard [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}] [kit::area $box]]
}

# Every swept pair, quad and switch against the kit.
proc kit::sweep {scratch} {
    set list [expr {[info exists ::env(SWEEP)] ? $::env(SWEEP) : "signoff/sweep.tcl"}]
    set folder [expr {[info exists ::env(KIT)] ? $::env(KIT) : "build/kit"}]
    if {[catch {source $list} message]} {
        error "kit: can't read the sweep list $list: $message"
    }
    set centra::outdir $scratch

    set rows {}
    set failed {}
    foreach {primitive name options} $centra::sweep {
        if {$primitive ni {pair quad switch}} continue
        if {[catch {
            lassign [kit::cell_area $primitive $name $options $scratch] area extent
            kit::agree $area $extent
            set bound [centra::bound $primitive {*}$options]
            set devices [kit::devices $primitive $options]
            set ring [kit::kit_area $devices 1 $scratch]
            set bare [kit::kit_area $devices 0 $scratch]
            kit::within $primitive $options $bound $ring
        } message]} {
            lappend failed "$name: $message"
            continue
        }
        lappend rows [list $name $primitive $area $bound [expr {$area / $bound}] $ring $bare [expr {$area / $ring}]]
    }

    set lines {}
    lappend lines \
        "Each kit device has the cell's w, l and total fingers.  Devices of one type" \
        "and length are one kit device (a pair's A and B, a quad's four devices when" \
        "-l2 equals -l).  Devices of another length or type (a quad's lower pair, a" \
        "transmission gate's complement) are drawn apart and their areas summed." \
        "A switch's dummies are not drawn.  Areas are boxes as Magic writes them," \
        "implants included, in um2.  Ratio is area over bound, /kit area over kit_ring."
    lappend lines [format "%-32s %-7s %9s %9s %6s %9s %9s %6s" \
        cell kind area bound ratio kit_ring kit_bare /kit]
    foreach row $rows {
        lassign $row name primitive area bound ratio ring bare over
        lappend lines [format "%-32s %-7s %9.3f %9.3f %6.2f %9.3f %9.3f %6.2f" \
            $name $primitive $area $bound $ratio $ring $bare $over]
    }
    if {[llength $rows]} {
        lassign [kit::summary [lmap row $rows {lindex $row 7}]] best worst median
        lappend lines [format "Centra over kit with ring: best %.2f, worst %.2f, median %.2f" $best $worst $median]
    }

    file mkdir $folder
    set channel [open [file join $folder yardstick.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]

    foreach line $failed {
        puts stderr "kit: $line"
    }
    puts "kit: [llength $rows] compared, [llength $failed] failed"
    if {[llength $failed] || ![llength $rows]} {
        error "kit: the comparison is incomplete"
    }
}

proc kit::main {} {
    set scratch [kit::scratch_folder]
    set code [catch {
        if {[info exists ::env(KIT_DEVICE)]} {
            kit::one $scratch
        } else {
            kit::sweep $scratch
        }
    } message]
    file delete -force $scratch
    if {$code} {
        puts stderr $message
        return 1
    }
    return 0
}

# Another script may source this one for its procedures alone.
if {[centra::in_magic] && ![info exists ::kit::library]} {
    exit [kit::main]
}
