# ====================================================================
# caparr_unit.test
# One MIM unit by hand against its extracted value
# ====================================================================

# --- Hand value at tt ------------------------------------------------
# The kit's area and perimeter model of sky130_fd_pr__cap_mim_m3_1
# (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice) is
#
#   C = camimc wc lc + cpmimc 2 (wc + lc),  wc = w + m3_dw + tol_m3
#
# with camimc = 2.00 fF/um2 and cpmimc = 0.19 fF/um at tt
# (combined/rescap/res_typical__cap_typical__lin.spice), m3_dw = -0.025 um
# (combined/continuous/models_resistors.spice) and tol_m3 = 0
# (combined/rescap/res_typical__cap_typical.spice).  For one 13.53 um
# square unit, the unit of caparr_tvc:
#
#   wc = lc     = 13.53 - 0.025           =  13.505 um
#   area        = 13.505 x 13.505         = 182.385 um2
#   perimeter   = 2 x (13.505 + 13.505)   =  54.020 um
#   C           = 2.00 x 182.385 + 0.19 x 54.020
#               = 364.770 + 10.264        = 375.034 fF
set caparr_unit_um   13.53
set caparr_unit_hand 375.034

# caparr draws at least two groups, so the unit is group A of a row of
# two single units, measured at 1 MHz with B and VSS at AC ground.  The
# simulation uses the continuous model that sign-off uses,
# Ca (w + dw) (l + dw), so the two models meet only within a few tenths
# of a percent.
proc caparr_unit_kit {file} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined {*}$file]
}

proc caparr_unit_parameter {file name} {
    set text [caparr_unit_read [caparr_unit_kit $file]]
    if {![regexp -line "(?:^|\[^A-Za-z0-9_\])$name\\s*=\\s*(\[-+0-9.eE\]+)(u?)" $text -> value micro]} {
        error "$name is not in $file"
    }
    return [format %.3g [expr {$value * ($micro eq "u" ? 1e-6 : 1.0)}]]
}

proc caparr_unit_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc caparr_unit_within {value reference share} {
    if {abs($value / $reference - 1.0) < $share} {
        return ok
    }
    return [format "%.3f against %.3f, more than %.0f %% apart" $value $reference [expr {$share * 100}]]
}

# --- Drawn, extracted and simulated ----------------------------------
# The unit is drawn by Magic with the library, extracted by signoff
# extract in a scratch project, and simulated twice in one ngspice run:
# the whole extracted cell (unit_ff) and its two devices with the
# extracted wiring taken out (device_ff).
proc caparr_unit_run {} {
    if {[info exists ::caparr_unit_figures]} {
        return $::caparr_unit_figures
    }
    foreach tool {magic signoff ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set library [caparr_unit_kit sky130.lib.spice]
    foreach path [list $magicrc $library] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }

    set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $scratch caparr_unit_[pid]]
    file delete -force $folder
    file mkdir [file join $folder cells] [file join $folder signoff]
    set here [pwd]
    try {
        cd $folder

        # layout and schematic
        set call [list centra::caparr caparr_unit -dev cap_mim_m3_1 -units 2 -groups {A 1 B 1} \
            -unit_w $::caparr_unit_um -unit_l $::caparr_unit_um -pattern row -stack 0 -dummies none]
        set channel [open build.tcl w]
        puts $channel [list source [file join $::root centra.tcl]]
        puts $channel {set centra::outdir [file normalize cells]}
        puts $channel "if {\[catch {$call} message\]} { puts stderr \$message; exit 1 }"
        puts $channel {exit 0}
        close $channel
        if {[catch {exec magic -dnull -noconsole -rcfile $magicrc build.tcl < /dev/null >& magic.log}]
            || ![file isfile cells/caparr_unit.mag]} {
            error "magic did not draw the unit: [caparr_unit_read magic.log]"
        }

        # extraction
        set channel [open signoff/unit.toml w]
        puts $channel {kind = "analog"}
        puts $channel {kit  = "sky130"}
        puts $channel {[library]}
        puts $channel {cells     = ["caparr_unit"]}
        puts $channel {layout    = "cells/{cell}.mag"}
        puts $channel {schematic = "cells/{cell}.spice"}
        puts $channel {mag_path  = ["cells"]}
        close $channel
        if {[catch {exec signoff extract signoff/unit.toml caparr_unit >& extract.log}]} {
            error "signoff extract failed: [caparr_unit_read extract.log]"
        }
        set netlist [caparr_unit_read build/extracted/caparr_unit.spice]

        # devices alone
        set bare {}
        set devices {}
        foreach line [split $netlist \n] {
            if {[regexp {^\.subckt\s+caparr_unit\s+(.*)$} $line -> ports]} {
                lappend bare ".subckt caparr_unit_bare $ports"
            } elseif {[string match X* $line]} {
                lappend bare $line
                lappend devices $line
            } elseif {[string match .ends* $line]} {
                lappend bare ".ends caparr_unit_bare"
            }
        }
        if {![info exists ports]} {
            error "the extracted netlist holds no caparr_unit"
        }

        # ngspice
        set channel [open .spiceinit w]
        puts $channel "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10"
        close $channel
        set channel [open unit.sp w]
        puts $channel "* caparr unit at tt"
        puts $channel ".lib $library tt"
        puts $channel ".temp 27"
        puts $channel $netlist
        puts $channel [join $bare \n]
        puts $channel "vunit unit 0 dc 0 ac 1"
        puts $channel "xunit unit 0 0 caparr_unit"
        puts $channel "vdevice device 0 dc 0 ac 1"
        puts $channel "xdevice device 0 0 caparr_unit_bare"
        puts $channel ".control"
        puts $channel "ac lin 1 1e6 1e6"
        puts $channel "let unit_ff = real(-imag(i(vunit)) / (2 * pi * frequency)) * 1e15"
        puts $channel "let device_ff = real(-imag(i(vdevice)) / (2 * pi * frequency)) * 1e15"
        puts $channel "print unit_ff device_ff"
        puts $channel ".endc"
        puts $channel ".end"
        close $channel
        if {[catch {exec ngspice -b unit.sp 2>@1} output] || [regexp -nocase {\merror\M} $output]} {
            error "ngspice failed on the extracted unit: $output"
        }
    } finally {
        cd $here
        file delete -force $folder
    }

    set figures [dict create ports $ports devices $devices]
    foreach name {unit_ff device_ff} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "ngspice printed no $name"
        }
        dict set figures $name $value
    }
    set ::caparr_unit_figures $figures
    return $figures
}

# --- Tests -----------------------------------------------------------
test caparr-unit-kit "the kit's MIM values behind the hand calculation" -body {
    list [caparr_unit_parameter {rescap res_typical__cap_typical__lin.spice} camimc] \
         [caparr_unit_parameter {rescap res_typical__cap_typical__lin.spice} cpmimc] \
         [caparr_unit_parameter {continuous models_resistors.spice} m3_dw] \
         [caparr_unit_parameter {rescap res_typical__cap_typical.spice} tol_m3]
} -result {2e-15 1.9e-16 -2.5e-08 0}

test caparr-unit-hand "the hand sum" -body {
    set side [expr {$caparr_unit_um - 0.025}]
    caparr_unit_within [expr {2.00 * $side * $side + 0.19 * 4 * $side}] $caparr_unit_hand 1e-6
} -result ok

# Each device as its nets and model, and whether w and l are the drawn size.
proc caparr_unit_devices {figures} {
    set sizes {}
    foreach line [dict get $figures devices] {
        set words [regexp -all -inline {\S+} $line]
        set size [lrange $words 1 3]
        set parameters [dict create]
        foreach word [lrange $words 4 end] {
            lassign [split $word =] key value
            dict set parameters $key $value
        }
        foreach key {w l} {
            lappend size [expr {[dict exists $parameters $key]
                && abs([dict get $parameters $key] - $::caparr_unit_um) < 0.005}]
        }
        lappend sizes $size
    }
    return [lsort $sizes]
}

test caparr-unit-netlist "the extracted unit holds one MIM device of the drawn size a group" -body {
    list [dict get [caparr_unit_run] ports] [caparr_unit_devices [caparr_unit_run]]
} -result {{A B VSS} {{A VSS sky130_fd_pr__cap_mim_m3_1 1 1} {B VSS sky130_fd_pr__cap_mim_m3_1 1 1}}}

test caparr-unit-device "the extracted device alone within 5 % of the hand value" -body {
    caparr_unit_within [dict get [caparr_unit_run] device_ff] $caparr_unit_hand 0.05
} -result ok

test caparr-unit-wired "the extracted unit with its wiring within 5 % of the hand value" -body {
    caparr_unit_within [dict get [caparr_unit_run] unit_ff] $caparr_unit_hand 0.05
} -result ok
