# ====================================================================
# kit.test
# Yardstick against the kit's device generator
# ====================================================================

source [file join $root scripts kit.tcl]

# --- GDS written here ----------------------------------------------------
proc gds_real {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16.0} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set fraction [expr {wide(round($value * 2.0**56))}]
    return [binary format W [expr {(($sign | $exponent) << 56) | $fraction}]]
}

proc gds_record {type kind {data {}}} {
    return [binary format Sucucu [expr {4 + [string length $data]}] $type $kind]$data
}

proc gds_xy {points} {
    return [gds_record 16 3 [binary format I* $points]]
}

# A library of one structure.  Each element is {kind points}, kind
# boundary, text, path or sref.
proc gds_text {elements {scale 1e-9} {options {}}} {
    set out [gds_record 0 2 [binary format S 600]]
    append out [gds_record 1 2 [binary format S12 [lrepeat 12 0]]]
    append out [gds_record 2 6 "lib\0"]
    if {"nounits" ni $options} {
        append out [gds_record 3 5 [gds_real 1e-3][gds_real $scale]]
    }
    set structures [expr {"twice" in $options ? 2 : 1}]
    for {set index 0} {$index < $structures} {incr index} {
        append out [gds_record 5 2 [binary format S12 [lrepeat 12 0]]]
        append out [gds_record 6 6 "top$index"]
        foreach element $elements {
            lassign $element kind points
            ::switch -- $kind {
                boundary { append out [gds_record 8 0] [gds_record 13 2 [binary format S 65]] [gds_record 14 2 [binary format S 20]] }
                text     { append out [gds_record 12 0] [gds_record 13 2 [binary format S 67]] [gds_record 22 2 [binary format S 5]] }
                path     { append out [gds_record 9 0] [gds_record 13 2 [binary format S 68]] [gds_record 14 2 [binary format S 20]] }
                sref     { append out [gds_record 10 0] [gds_record 18 6 "cell"] }
            }
            append out [gds_xy $points]
            if {$kind eq "text"} {
                append out [gds_record 25 6 "A\0"]
            }
            append out [gds_record 17 0]
        }
        append out [gds_record 7 0]
    }
    if {"noend" ni $options} {
        append out [gds_record 4 0]
    }
    return $out
}

proc gds_file {name bytes} {
    set folder [makeDirectory kit_gds]
    set path [file join $folder $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

set square {boundary {0 0 1000 0 1000 500 0 500 0 0}}
set strip  {boundary {-200 100 300 100 300 900 -200 900 -200 100}}

# --- GDS reading ---------------------------------------------------------
test kit-real "eight-byte reals decode, sign and exponent included" -body {
    lmap value {1e-3 1e-9 -2.5 0} {format %.12g [kit::real8 [gds_real $value]]}
} -result {0.001 1e-09 -2.5 0}

test kit-gds-box "the box spans every boundary, in nm" -body {
    kit::gds_box [gds_file two [gds_text [list $square $strip]]]
} -result {-200 0 1000 900}

test kit-gds-scale "database units of 0.1 nm are scaled to nm" -body {
    kit::gds_box [gds_file fine [gds_text [list $square] 1e-10]]
} -result {0 0 100 50}

test kit-gds-text "text, which has no area, is left out" -body {
    kit::gds_box [gds_file text [gds_text [list $square {text {5000 5000}}]]]
} -result {0 0 1000 500}

test kit-gds-area "area of a box in nm as um2" -body {
    kit::area {-200 0 1000 900}
} -result 1.08

foreach {name elements options pattern} [list \
    kit-gds-path      [list $square {path {0 0 5000 0}}]  {}       {*holds a PATH element*} \
    kit-gds-sref      [list $square {sref {0 0}}]         {}       {*holds a SREF element*} \
    kit-gds-twice     [list $square]                      twice    {*more than one structure*} \
    kit-gds-nounits   [list $square]                      nounits  {*has no units record*} \
    kit-gds-noend     [list $square]                      noend    {*no end-of-library record*} \
    kit-gds-empty     {}                                  {}       {*holds no shapes*} \
] {
    test $name "a GDS file that can't be measured in full fails: $options" -body {
        refused {kit::gds_box [gds_file $name [gds_text $elements 1e-9 $options]]}
    } -match glob -result $pattern
}

test kit-gds-truncated "a file cut inside a record fails" -body {
    set bytes [gds_text [list $square]]
    refused {kit::gds_box [gds_file cut [string range $bytes 0 end-9]]}
} -match glob -result {*is garbled*}

test kit-gds-missing "a missing file fails" -body {
    refused {kit::gds_box [file join [makeDirectory kit_gds] nothing.gds]}
} -match glob -result {*can't read*nothing.gds}

# --- Devices -------------------------------------------------------------
test kit-devices-pair "a pair is one kit device with both devices' fingers" -body {
    kit::devices pair {-dev nfet_01v8 -w 5 -l 0.15 -nf 16 -pattern ABBA -dummies 1}
} -result {{nfet_01v8 5 0.15 32}}

test kit-devices-quad-one "a quad of one length is one kit device" -body {
    kit::devices quad {-dev nfet_01v8 -w 0.42 -l 0.15 -l2 0.15 -nf 4 -nf2 16 -cross 1}
} -result {{nfet_01v8 0.42 0.15 40}}

test kit-devices-quad-two "a quad of two lengths is two kit devices" -body {
    kit::devices quad {-dev nfet_01v8 -w 5 -l 0.15 -l2 0.5 -nf 32 -nf2 16 -cross 1}
} -result {{nfet_01v8 5 0.15 64} {nfet_01v8 5 0.5 32}}

test kit-devices-quad-default "-l2 follows -l unless given" -body {
    kit::devices quad {-dev pfet_01v8 -w 1 -l 1 -nf 4}
} -result {{pfet_01v8 1 1 16}}

test kit-devices-tgate "a transmission gate is an nfet and a pfet, without dummies" -body {
    kit::devices switch {-dev pfet_01v8 -w 6.4 -l 0.15 -tgate 1 -dummies 1}
} -result {{pfet_01v8 6.4 0.15 1} {nfet_01v8 6.4 0.15 1}}

test kit-devices-ring "a ring has no kit device" -body {
    refused {kit::devices ring {-around x -type ptap}}
} -match glob -result {*no kit device stands for a ring*}

test kit-generator-missing "a device the kit has no generator for fails" -body {
    refused {kit::generator nokit_nfet}
} -match glob -result {*no generator sky130::sky130_fd_pr__nokit_nfet_*}

# --- Checks and summary --------------------------------------------------
test kit-agree "the written and extent areas must agree" -body {
    list [refused {kit::agree 9.151 9.151}] [refused {kit::agree 9.151 9.152}] [refused {kit::agree 9.152 9.151}]
} -match glob -result {{} {*differs from centra::extent*} {*differs from centra::extent*}}

test kit-within "a pass device's bound may not pass the kit's drawing of it" -body {
    set plain {-dev nfet_01v8 -w 1 -l 0.15 -tgate 0 -dummies 0}
    list [refused {kit::within switch $plain 4.820 4.820}] \
         [refused {kit::within switch $plain 4.821 4.820}] \
         [refused {kit::within switch {-dev nfet_01v8 -w 1 -dummies 1} 4.821 4.820}] \
         [refused {kit::within pair {-nf 2} 4.821 4.820}]
} -match glob -result {{} {*passes the kit's own drawing*} {} {}}

test kit-summary-odd "best, worst and median of an odd count, in either order" -body {
    list [kit::summary {1.3 0.9 2.1}] [kit::summary {2.1 0.9 1.3}]
} -result {{0.9 2.1 1.3} {0.9 2.1 1.3}}

test kit-summary-even "the median of an even count is the mean of the middle two" -body {
    kit::summary {4.0 1.0 3.0 2.0}
} -result {1.0 4.0 2.5}

test kit-summary-empty "nothing to summarize fails" -body {
    refused {kit::summary {}}
} -match glob -result {*no values*}

# --- One kit device, drawn by Magic --------------------------------------
# The kit's nfet at w 0.42, l 0.15, one finger, no guard ring, from its
# generator's rules (sky130A.tcl) and Magic's implants:
#   x  0.15 + 2 x 0.29 (diff_extension) + 2 x 0.125 (nsdm)   = 0.98 um
#   y  0.42 + 2 x (0.275 (gate_to_polycont) + 0.085 + 0.10 (npc)) = 1.34 um
#   area  0.98 x 1.34                                       = 1.3132 um2
proc kit_magic {device} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set saved [pwd]
    set ::env(KIT_DEVICE) $device
    cd $::root
    set code [catch {exec magic -dnull -noconsole -rcfile $rc scripts/kit.tcl 2>@1} output]
    cd $saved
    unset ::env(KIT_DEVICE)
    set lines [lsearch -all -inline -regexp [split $output \n] {^kit:}]
    return [list $code [join $lines \n]]
}

test kit-magic-hand "one kit device measured in Magic against the hand figure" -body {
    kit_magic {nfet_01v8 0.42 0.15 1 0}
} -result {0 {kit: nfet_01v8 w=0.42 l=0.15 nf=1 guard=0 box_um=0.980x1.340 area_um2=1.313200}}

test kit-magic-nokit "a device without a generator fails the run" -body {
    kit_magic {nokit_nfet 0.42 0.15 1 0}
} -match glob -result {1 {*no generator sky130::sky130_fd_pr__nokit_nfet_*}}

test kit-magic-garbled "a garbled device fails the run" -body {
    kit_magic {nfet_01v8 0.42 0.15}
} -match glob -result {1 {*KIT_DEVICE must be*}}

test kit-magic-changed "a device the kit's check alters fails the run" -body {
    kit_magic {nfet_01v8 0.3 0.15 1 0}
} -match glob -result {1 {*check changed w from 0.3 to 0.42*}}

cleanupTests
