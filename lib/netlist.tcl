# ====================================================================
# netlist.tcl
# Subcircuit writer for every primitive
# ====================================================================

# A MOS device is written as w=FINGER l=L mult=N m=N: the kit's mismatch
# model scales with mult, and signoff's LVS multiplies only by m.

proc centra::number {um} {
    set text [format %.3f $um]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "" || $text eq "-"} { set text 0 }
    return $text
}

proc centra::mos {instance drain gate source body device w l count} {
    if {$count < 1} {
        error "centra: $instance needs at least one finger, got $count"
    }
    if {$device ni {nfet_01v8 pfet_01v8}} {
        error "centra: $instance has no MOS model named $device"
    }
    return [format "X%s %s %s %s %s sky130_fd_pr__%s w=%s l=%s mult=%d m=%d" \
        $instance $drain $gate $source $body $device \
        [centra::number $w] [centra::number $l] $count $count]
}

proc centra::subckt {name ports lines} {
    if {![llength $ports]} {
        error "centra: subcircuit $name has no ports"
    }
    set text "* $name, written by centra\n"
    append text ".subckt $name [join $ports { }]\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text ".ends $name\n"
    return $text
}

proc centra::write_spice {name text} {
    variable outdir
    file mkdir $outdir
    set path [file join $outdir $name.spice]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
    return $path
}

# Drawing and netlist either both land or neither does.
proc centra::finish {name text} {
    variable outdir
    if {[catch {
        centra::emit $name
        centra::write_spice $name $text
    } message options]} {
        file delete -force [file join $outdir $name.mag] [file join $outdir $name.spice]
        return -options $options $message
    }
    return [list [file join $outdir $name.mag] [file join $outdir $name.spice]]
}
