# ====================================================================
# checks.tcl
# Ring, centroid and stress checks on the swept cells
# ====================================================================

# The converter's own primitives, as blocks/tvc/layout.tcl built them
# into build/tvc/layout, are checked after the swept cells.
#
# Run in Magic from the project's root, after scripts/cells.tcl and
# blocks/tvc/layout.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/checks.tcl

source [file join [pwd] centra.tcl]

set list    [expr {[info exists ::env(SWEEP)] ? $::env(SWEEP) : "signoff/sweep.tcl"}]
set cells   [expr {[info exists ::env(CELLS)] ? $::env(CELLS) : "build/cells"}]
set scratch [expr {[info exists ::env(CHECKS)] ? $::env(CHECKS) : "build/checks"}]

set converter [expr {[info exists ::env(TVC_CELLS)] ? $::env(TVC_CELLS) : "build/tvc/layout"}]

if {[catch {source $list} message]} {
    puts stderr "checks: can't read the sweep list $list: $message"
    exit 1
}
if {[catch {source [file join [pwd] blocks tvc cells.tcl]} message]} {
    puts stderr "checks: can't read the converter's cell list: $message"
    exit 1
}

# Extraction goes to the scratch folder, so that no .ext lands beside
# the built cells.
file mkdir $scratch
extract path $scratch

# Extracts one cell into the scratch folder and checks the centroids of
# its plan's groups, then, for transistors, their diffusion-edge stress.
proc check_extracted {cells scratch name plan {stress 1}} {
    set mag [file join $cells $name.mag]
    if {![file readable $mag]} {
        return [list [list centroid [centra::check_failed $name "no $mag (run make cells first)"]]]
    }

    # A stale .ext would be read if extraction failed, so it goes first.
    set ext [file join $scratch $name.ext]
    file delete $ext
    if {[catch {
        load [file join $cells $name]
        extract all
    } message]} {
        return [list [list centroid [centra::check_failed $name "extraction failed: $message"]]]
    }
    set results {}
    set pairs {}
    foreach entry $plan {
        lassign $entry groups expect
        lappend results [list centroid [centra::check_centroid $ext -groups $groups -expect $expect]]
        lappend pairs $groups
    }
    if {!$stress} {
        return $results
    }
    set limit [expr {[dict exists $::stress_limits $name] ? [dict get $::stress_limits $name] : 100}]
    lappend results [list stress [centra::check_stress $mag $ext -pairs $pairs -limit $limit]]
    return $results
}

# Stress limits in uV: 100 for the pair and quad benches and every other
# swept cell, and for the converter's quad the threshold worth 1 ps of
# converter offset at its least gain on the schematic (1 ps x 0.861 mV/ps
# at ss_hot over a cutoff gain of 2.3).
set stress_limits {quad_tvc 374 tvc_quad 374}

# Each entry: folder, primitive, name, options.  The converter's quad,
# tvc_quad, is drawn as quad_tvc and takes its limit.
set entries {}
foreach {primitive name options} $centra::sweep {
    lappend entries [list $cells $primitive $name $options]
}
foreach {primitive name options} $tvc::primitives {
    if {$primitive ni {quad ring caparr}} continue
    lappend entries [list $converter $primitive $name $options]
}

# --- Checks ----------------------------------------------------------
# Magic prints while it loads and extracts, so the table comes after.
set passed 0
set failed 0
set rows {}
foreach entry $entries {
    lassign $entry folder primitive name options
    set code [catch {
        if {$primitive eq "ring"} {
            set opts [centra::options ring $options $centra::ring_spec]
            set type [dict get $opts -type]
            set check "ring $type"
            set result [centra::check_ring [file join $folder $name.mag] $type]
        } else {
            set check centroid
            set plan [centra::check_centroid_plan $primitive $options]
            set stress [expr {$primitive ne "caparr"}]
            set result [expr {$plan eq "" ? "" : [check_extracted $folder $scratch $name $plan $stress]}]
        }
    } message]
    if {$code} {
        set check $primitive
        set result [centra::check_failed $name "the check could not run: $message"]
    }
    if {$result eq ""} continue
    if {$check ne "centroid"} {
        set result [list [list $check $result]]
    }
    foreach entry $result {
        lassign $entry check one
        lappend rows [centra::check_report $name $check $one]
        if {[dict get $one ok]} {
            incr passed
        } else {
            incr failed
        }
    }
}

puts [format "%-32s %-14s %-5s %s" cell check result figure]
foreach row $rows {
    puts $row
}
puts "checks: $passed passed, $failed failed"
if {$failed || !$passed} {
    exit 1
}
exit 0
