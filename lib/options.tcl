# ====================================================================
# options.tcl
# Option parsing and range checks for every primitive
# ====================================================================

# A spec is a list of entries {option default kind range}.  Kinds:
#   length  {min max}     micrometres on the 0.01 um grid
#   int     {min max}     integer
#   even    {min max}     even integer
#   enum    {value ...}   one of the values
#   device  {name ...}    one of the names, present in the kit on this machine
#   cells   {}            a non-empty list of cell names
#   net     {}            a net name of letters, digits and underscores

proc centra::fail {primitive message} {
    return -code error -errorcode [list CENTRA $primitive] "centra::$primitive: $message"
}

proc centra::options {primitive given spec} {
    # The primitives read their options first, so the cell name that
    # comes before them is checked here, from the primitive's own call.
    # A call without a name would otherwise take its first option as the
    # name and fail later with a misleading message.
    if {[info level] > 1} {
        set call [info level -1]
        if {[namespace tail [lindex $call 0]] eq $primitive && [llength $call] > 1} {
            centra::check_name $primitive [lindex $call 1]
        }
    }

    set values [dict create]
    set known  [dict create]
    foreach entry $spec {
        lassign $entry option default kind range
        dict set values $option $default
        dict set known  $option [list $kind $range]
    }

    if {[llength $given] % 2} {
        centra::fail $primitive "options come in pairs, got '$given'"
    }
    foreach {option value} $given {
        if {![dict exists $known $option]} {
            set names [join [lsort [dict keys $known]] ", "]
            centra::fail $primitive "unknown option $option (known: $names)"
        }
        dict set values $option $value
    }

    dict for {option value} $values {
        lassign [dict get $known $option] kind range
        dict set values $option [centra::check_value $primitive $option $kind $range $value]
    }
    return $values
}

proc centra::check_value {primitive option kind range value} {
    ::switch -- $kind {
        length {
            lassign $range low high
            if {![string is double -strict $value]} {
                centra::fail $primitive "$option must be a length in um from $low to $high, got '$value'"
            }
            set nm [expr {round($value * 1000.0)}]
            if {abs($nm - $value * 1000.0) > 1e-6 || $nm % 10} {
                centra::fail $primitive "$option must lie on the 0.01 um grid, got $value"
            }
            if {$value < $low - 1e-9 || $value > $high + 1e-9} {
                centra::fail $primitive "$option must be from $low to $high um, got $value"
            }
            return $value
        }
        int - even {
            lassign $range low high
            if {![string is integer -strict $value]} {
                centra::fail $primitive "$option must be an integer from $low to $high, got '$value'"
            }
            if {$value < $low || $value > $high} {
                centra::fail $primitive "$option must be from $low to $high, got $value"
            }
            if {$kind eq "even" && $value % 2} {
                centra::fail $primitive "$option must be even, from $low to $high, got $value"
            }
            return [expr {int($value)}]
        }
        enum {
            if {$value ni $range} {
                centra::fail $primitive "$option must be one of [join $range {, }], got '$value'"
            }
            return $value
        }
        device {
            if {$value ni $range} {
                centra::fail $primitive "$option must be one of [join $range {, }], got '$value'"
            }
            centra::kit_device $primitive $option $value
            return $value
        }
        cells {
            if {![llength $value]} {
                centra::fail $primitive "$option must name at least one cell"
            }
            foreach cell $value {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
                    centra::fail $primitive "$option holds a bad cell name '$cell'"
                }
            }
            return $value
        }
        net {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                centra::fail $primitive "$option must be a net name of letters, digits and underscores, got '$value'"
            }
            return $value
        }
        default {
            error "centra: unknown option kind $kind"
        }
    }
}

# The kit's model file must exist under PDK_ROOT, so that a device that
# this machine does not have is refused before anything is drawn.
proc centra::kit_device {primitive option device} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        centra::fail $primitive "PDK_ROOT is not set, so $option $device can't be checked against the kit"
    }
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set pdk $::env(PDK)
    }
    set folder [file join $::env(PDK_ROOT) $pdk libs.ref sky130_fd_pr spice]
    if {![llength [glob -nocomplain -directory $folder "sky130_fd_pr__$device.*"]]} {
        centra::fail $primitive "$option $device has no model in $folder"
    }
}

proc centra::check_name {primitive name} {
    if {[string index $name 0] eq "-"} {
        centra::fail $primitive "the cell name is missing, the call starts with $name where the name belongs (centra::$primitive NAME ?-option value ...?)"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        centra::fail $primitive "the cell name must be letters, digits and underscores, got '$name'"
    }
}

# micrometres to integer nanometres
proc centra::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}
