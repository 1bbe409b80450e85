# ====================================================================
# netlist.test
# Subcircuit writer
# ====================================================================

test number-trim "numbers are written without trailing zeros" -body {
    list [centra::number 5.000] [centra::number 0.150] [centra::number 0.42] [centra::number 1]
} -result {5 0.15 0.42 1}

test mos-line "a MOS line carries w, l, mult and m" -body {
    centra::mos A DA GA S B nfet_01v8 5 0.15 16
} -result {XA DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=16 m=16}

test mos-no-fingers "a device of no fingers is refused" -body {
    refused {centra::mos A D G S B nfet_01v8 1 0.15 0}
} -match glob -result "*at least one finger*"

test mos-bad-device "a device with no MOS model is refused" -body {
    refused {centra::mos A D G S B nokit_nfet 1 0.15 1}
} -match glob -result "*no MOS model named nokit_nfet*"

test subckt-no-ports "a subcircuit without ports is refused" -body {
    refused {centra::subckt x {} {}}
} -match glob -result "*has no ports*"

test pair-netlist "the pair's subcircuit for the bench cell" -body {
    set opts [centra::options pair {-dev nfet_01v8 -w 5 -l 0.15 -nf 16 -pattern ABBA -dummies 1} $centra::pair_spec]
    centra::pair_netlist pair_bench $opts
} -result {* pair_bench, written by centra
.subckt pair_bench DA GA DB GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=16 m=16
XB DB GB S B sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=16 m=16
.ends pair_bench
}

test pair-netlist-pfet "the pfet pair names the pfet model" -body {
    set opts [centra::options pair {-dev pfet_01v8 -w 0.42 -l 1 -nf 2} $centra::pair_spec]
    lindex [split [centra::pair_netlist p $opts] \n] 2
} -result {XA DA GA S B sky130_fd_pr__pfet_01v8 w=0.42 l=1 mult=2 m=2}

test write-spice "the writer leaves exactly the named file" -setup {
    set saved $centra::outdir
    set centra::outdir [makeDirectory spice]
} -body {
    centra::write_spice cell_x "text\n"
    list [lsort [glob -tails -directory $centra::outdir *]] [tcltest::viewFile [file join $centra::outdir cell_x.spice]]
} -cleanup {
    removeDirectory spice
    set centra::outdir $saved
} -result {cell_x.spice text}

cleanupTests
