# ====================================================================
# centra.tcl
# Centra matched primitive library entry point
# ====================================================================

namespace eval centra {
    variable root   [file dirname [file normalize [info script]]]
    variable outdir [pwd]
}

foreach part {rules options draw netlist bound row pair quad switch ring caparr check} {
    source [file join $centra::root lib $part.tcl]
}
