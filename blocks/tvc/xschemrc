# ====================================================================
# xschemrc
# xschem setup for the converter schematic
# ====================================================================

if {![info exists env(PDK)]} {
    set env(PDK) sky130A
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# top level netlisted as a subcircuit
set top_is_subckt 1
