# ====================================================================
# support.tcl
# Helpers shared by the unit tests
# ====================================================================

# Message of a refused call, or "" when the call was accepted.
proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ""
}

# Options of a primitive that the sweep uses, with the checks applied.
# A name with no option spec, such as the ring's cover of child kinds,
# takes every combination as legal.
proc legal {primitive options} {
    if {![info exists centra::${primitive}_spec]} {
        return 1
    }
    set spec [set centra::${primitive}_spec]
    if {[catch {
        set opts [centra::options $primitive $options $spec]
        if {[info commands centra::${primitive}_check] ne ""} {
            centra::${primitive}_check probe $opts
        }
    }]} {
        return 0
    }
    return 1
}

# Every legal pair of values of two options that no entry covers.
# values is a dict option -> list of values; entries are option lists.
proc uncovered {primitive values entries} {
    set names [dict keys $values]
    foreach entry $entries {
        if {[llength $entry] % 2} {
            error "garbled sweep entry, an option has no value: $entry"
        }
    }
    set combos {{}}
    foreach name $names {
        set grown {}
        foreach combo $combos {
            foreach value [dict get $values $name] {
                lappend grown [concat $combo [list $name $value]]
            }
        }
        set combos $grown
    }
    set legal_combos {}
    foreach combo $combos {
        if {[legal $primitive $combo]} { lappend legal_combos $combo }
    }
    set missing {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
            set a [lindex $names $i]
            set b [lindex $names $j]
            foreach va [dict get $values $a] {
                foreach vb [dict get $values $b] {
                    set possible 0
                    foreach combo $legal_combos {
                        if {[dict get $combo $a] == $va && [dict get $combo $b] == $vb} {
                            set possible 1
                            break
                        }
                    }
                    if {!$possible} continue
                    set seen 0
                    foreach entry $entries {
                        if {[dict exists $entry $a] && [dict exists $entry $b]
                            && [dict get $entry $a] == $va && [dict get $entry $b] == $vb} {
                            set seen 1
                            break
                        }
                    }
                    if {!$seen} { lappend missing [list $a $va $b $vb] }
                }
            }
        }
    }
    return $missing
}

# Quoted names of the cells list of a signoff configuration.
proc config_cells {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "no cells list in $path"
    }
    return [lmap {quoted name} [regexp -all -inline {"([^"]+)"} $body] {set name}]
}
