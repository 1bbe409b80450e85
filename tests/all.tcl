# ====================================================================
# all.tcl
# Unit test runner with the list of known misses
# ====================================================================

# Run from the project's root: tclsh tests/all.tcl
# A failing test named in tests/misses.txt is a listed miss: it is
# reported and does not fail the run.  Any other failure does.

package require tcltest 2.5
tcltest::configure -verbose {error} -singleproc 1

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
source [file join $root centra.tcl]
source [file join $here support.tcl]

# --- Failure record --------------------------------------------------
set ::failed_tests {}
set ::passed_tests 0
proc ::test {name args} {
    set before $::tcltest::numTests(Failed)
    set total  $::tcltest::numTests(Total)
    uplevel 1 [list tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_tests $name
    } elseif {$::tcltest::numTests(Total) > $total} {
        incr ::passed_tests
    }
}
namespace eval ::tcltest {
    namespace export *
}
namespace import -force ::tcltest::cleanupTests ::tcltest::makeDirectory ::tcltest::removeDirectory

# --- Listed misses ---------------------------------------------------
set misses {}
set channel [open [file join $here misses.txt]]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lappend misses [lindex $line 0]
}
close $channel

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

# --- Summary ---------------------------------------------------------
set unexpected {}
set listed {}
foreach name $::failed_tests {
    if {$name in $misses} { lappend listed $name } else { lappend unexpected $name }
}
foreach name $misses {
    if {$name ni $::failed_tests} {
        puts "listed miss $name now passes: take it off tests/misses.txt"
    }
}
foreach name $listed     { puts "listed miss: $name" }
foreach name $unexpected { puts "FAILED: $name" }

file mkdir [file join $root build unit]
set summary "unit: $::passed_tests passed, [llength $unexpected] failed"
if {[llength $listed]} {
    append summary "\nunit: [llength $listed] listed misses (tests/misses.txt)"
}
set channel [open [file join $root build unit summary] w]
puts $channel $summary
close $channel
puts $summary
exit [expr {[llength $unexpected] ? 1 : 0}]
