# ====================================================================
# cells.tcl
# Builds every swept cell and prints its area table
# ====================================================================

# Run in Magic from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/cells.tcl

source [file join [pwd] centra.tcl]

set list    [expr {[info exists ::env(SWEEP)] ? $::env(SWEEP) : "signoff/sweep.tcl"}]
set outdir  [expr {[info exists ::env(CELLS)] ? $::env(CELLS) : "build/cells"}]
set centra::outdir [file normalize $outdir]

if {[catch {source $list} message]} {
    puts stderr "cells: can't read the sweep list $list: $message"
    exit 1
}

# Build every cell and record area, bound and ratio.
set rows {}
set failed 0
foreach {primitive name options} $centra::sweep {
    if {[catch {
        centra::$primitive $name {*}$options
        lassign [centra::extent] x1 y1 x2 y2
        set area  [expr {($x2 - $x1) * ($y2 - $y1) / 1.0e6}]
        set bound [centra::bound $primitive {*}$options]
    } message]} {
        puts stderr "cells: $name: $message"
        incr failed
        continue
    }
    lappend rows [list $name $primitive $area $bound [expr {$area / $bound}]]
}

# Area table
set table [open [file join $centra::outdir areas.txt] w]
set head [format "%-32s %-8s %12s %12s %7s" cell primitive area_um2 bound_um2 ratio]
foreach channel [list stdout $table] {
    puts $channel $head
    foreach row $rows {
        lassign $row name primitive area bound ratio
        puts $channel [format "%-32s %-8s %12.3f %12.3f %7.2f" $name $primitive $area $bound $ratio]
    }
}
close $table
puts "cells: [llength $rows] built, $failed failed"

if {$failed || ![llength $rows]} {
    exit 1
}
exit 0
