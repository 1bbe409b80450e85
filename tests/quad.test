# ====================================================================
# quad.test
# Quad options, netlist, bound and symmetry
# ====================================================================

set base {-dev nfet_01v8 -w 1 -l 0.15 -nf 4 -cross 1}

foreach {name option good bad pattern} {
    quad-w-low     -w      0.42       0.41       {-w must be from 0.42 to 20}
    quad-w-high    -w      20         20.01      {-w must be from 0.42 to 20}
    quad-l-low     -l      0.15       0.14       {-l must be from 0.15 to 4}
    quad-l2-high   -l2     4          4.01       {-l2 must be from 0.15 to 4}
    quad-nf-low    -nf     4          2          {-nf must be from 4 to 32}
    quad-nf-high   -nf     32         34         {-nf must be from 4 to 32}
    quad-nf-odd    -nf     6          5          {-nf must be even}
    quad-nf2-low   -nf2    4          2          {-nf2 must be from 4 to 32}
    quad-nf2-high  -nf2    32         34         {-nf2 must be from 4 to 32}
    quad-cross     -cross  0          2          {-cross must be from 0 to 1}
    quad-dev       -dev    pfet_01v8  nokit_nfet {-dev must be one of nfet_01v8, pfet_01v8}
} {
    test $name-accepted "quad accepts $option $good" -body {
        legal quad [dict replace $base $option $good]
    } -result 1
    test $name-refused "quad refuses $option $bad and names the option" -body {
        refused {centra::options quad [dict replace $base $option $bad] $centra::quad_spec}
    } -match glob -result "*$pattern*"
}

test quad-l2-default "-l2 and -nf2 follow -l and -nf unless given" -body {
    set opts [centra::options quad {-l 0.5 -nf 8} $centra::quad_spec]
    list [dict get [centra::quad_check q $opts {-l 0.5 -nf 8}] -l2] \
         [dict get [centra::quad_check q [dict replace $opts -l2 1] {-l 0.5 -l2 1}] -l2] \
         [dict get [centra::quad_check q $opts {-l 0.5 -nf 8}] -nf2] \
         [dict get [centra::quad_check q [dict replace $opts -nf2 4] {-nf 8 -nf2 4}] -nf2]
} -result {0.5 1 8 4}

# --- Netlist ------------------------------------------------------------
proc quad_text {options} {
    set opts [centra::options quad $options $centra::quad_spec]
    centra::quad_netlist q [centra::quad_check q $opts $options]
}

test quad-netlist-cross "the cross-coupled quad ties each lower gate to the other drain" -body {
    quad_text {-dev nfet_01v8 -w 5 -l 0.15 -l2 0.5 -nf 16 -cross 1}
} -result {* q, written by centra
.subckt q DA GA NA SA DB GB NB SB B
XUA DA GA NA B sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=16 m=16
XLA NA DB SA B sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=16 m=16
XUB DB GB NB B sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=16 m=16
XLB NB DA SB B sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=16 m=16
.ends q
}

test quad-netlist-open "without -cross the lower gates are ports" -body {
    lrange [split [quad_text {-dev pfet_01v8 -w 1 -nf 4 -cross 0}] \n] 1 3
} -result {{.subckt q DA GA NA SA DB GB NB SB G2A G2B B} {XUA DA GA NA B sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4} {XLA NA G2A SA B sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4}}

# --- Bound, worked by hand ----------------------------------------------
# -w 1 -l 0.15 -nf 4, nfet: each device is two islands of two fingers
# with a dummy at both ends,
#   island   2 x 0.125 + 4 x 0.43                          = 1.97 um
#   row      two islands 0.27 apart, 2 x 1.97 + 0.27       = 4.21 um
# The pairs stand side by side in two rows that share one band of gate
# contacts,
#   width    4.21 + 0.27 + 4.21 + 2 x 0.125 (nsdm)         = 8.94 um
#   height   2 x 0.13 (endcaps) + 2 x 1 + 2 x 0.19 + 0.17  = 2.81 um
#   tap      beyond an end, 0.27 + 0.17 + 0.125 (psdm)
#            less the nsdm's 0.125                         = 0.44 um
#   bound    (8.94 + 0.44) x 2.81                          = 26.3578 um2
# The tap in the contact band gives 8.94 x 2.97 = 26.5518, and four
# rows stacked 4.46 x 5.82 = 25.9572 before their tap adds 0.16 of
# height (26.6708).
test quad-bound-hand "quad bound against the hand calculation" -body {
    format %.6f [centra::bound quad -w 1 -l 0.15 -nf 4]
} -result 26.357800

test quad-bound-nf2 "two more upper fingers a device widen the rows by four pitches" -body {
    set short [centra::bound quad -w 1 -l 0.15 -nf 4]
    set long  [centra::bound quad -w 1 -l 0.15 -nf 8 -nf2 4]
    format %.6f [expr {$long - $short}]
} -result [format %.6f [expr {4 * 0.43 * 2.81}]]

test quad-bound-l2 "the lower pair's length widens only the lower islands" -body {
    set short [centra::bound quad -w 1 -l 0.15 -nf 4]
    set long  [centra::bound quad -w 1 -l 0.15 -l2 1 -nf 4]
    format %.6f [expr {$long - $short}]
} -result [format %.6f [expr {2 * 4 * 0.85 * 2.81}]]

test quad-bound-plain "rows of one length may offset their gates across a plain gap" -body {
    list [centra::bound_plain 150 150] [centra::bound_plain 150 1000] [centra::bound_plain 1000 1000]
} -result {460 470 470}

test quad-area-above-bound "every swept quad is at least its bound" -body {
    source [file join $root signoff sweep.tcl]
    set low {}
    foreach {primitive name options} $centra::sweep {
        if {$primitive ne "quad"} continue
        set opts [centra::quad_check $name [centra::options quad $options $centra::quad_spec] $options]
        centra::quad_shapes $opts
        lassign [centra::extent] x1 y1 x2 y2
        if {($x2 - $x1) * ($y2 - $y1) / 1.0e6 < [centra::bound quad {*}$options]} {
            lappend low $name
        }
    }
    set low
} -result {}

# --- Mirror symmetry ------------------------------------------------------
# Mirrored about x = 0, with each track's level traded for its twin's
# (DA for DB, GA for GB and so on), every shape has a twin but the gate
# stubs: on the left of each band they reach the near track, on the right
# they cross to the far one, two stubs a band and a side.
proc quad_lone {options} {
    set opts [centra::quad_check q [centra::options quad $options $centra::quad_spec] $options]
    set drawn [centra::quad_shapes $opts]
    set swap [dict create]
    set twin [dict create DA DB NA NB SA SB GA GB G2A G2B]
    dict for {row level} [dict get $drawn levels] {
        dict for {net y} $level {
            if {[dict exists $twin $net]} {
                set other [dict get $level [dict get $twin $net]]
                dict set swap $y $other
                dict set swap $other $y
            }
        }
    }
    set gates [dict get $drawn gates]
    foreach {one other} {GA GB G2A G2B DA DB} {
        if {[dict exists $gates $one] && [dict exists $gates $other]} {
            dict set swap [dict get $gates $one] [dict get $gates $other]
            dict set swap [dict get $gates $other] [dict get $gates $one]
        }
    }
    set seen [dict create]
    foreach shape $centra::shapes { dict incr seen $shape }
    set lone [dict create]
    foreach shape $centra::shapes {
        lassign $shape layer x1 y1 x2 y2
        set centre [expr {($y1 + $y2) / 2}]
        if {$layer in {via1 via2} && [dict exists $swap $centre]} {
            set shift [expr {[dict get $swap $centre] - $centre}]
            set y1 [expr {$y1 + $shift}]
            set y2 [expr {$y2 + $shift}]
        }
        if {![dict exists $seen [list $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2]]} {
            dict incr lone $layer
        }
    }
    lsort -stride 2 [dict get $lone]
}

test quad-mirror "only the gate stubs break the mirror symmetry" -body {
    list [quad_lone {-w 5 -nf 16 -cross 1}] [quad_lone {-w 0.42 -nf 4 -cross 0}] \
         [quad_lone {-w 5 -l 0.15 -l2 0.5 -nf 32 -nf2 16 -cross 1}]
} -result {{metal1 8} {metal1 8} {metal1 8}}

cleanupTests
