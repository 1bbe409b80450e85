# ====================================================================
# stress.test
# Diffusion-edge stress check against hand-written cases
# ====================================================================

proc stress_case {name} {
    return [file join $::here cases stress $name]
}

proc stress_result {mag ext args} {
    return [centra::check_stress [stress_case $mag.mag] [stress_case $ext.ext] {*}$args]
}

# "ok" when value lies within a relative tolerance of reference, else
# both values and the relative difference.
proc stress_within {value reference tolerance} {
    set off [expr {$value / double($reference) - 1.0}]
    if {abs($off) <= $tolerance} {
        return ok
    }
    return [format "%.6g against %.6g, off by %+.1f %%" $value $reference [expr {100.0 * $off}]]
}

# --- One finger -----------------------------------------------------------
# single: W 5 um, L 0.15 um (units of 5 nm: l = 30, w = 1000).  GA's gate
# spans x 0.30 .. 0.45 um on an island from 0 to 1.45 um, so sa = 0.3 um
# and sb = 1.0 um; GB sits on its own island at sa = sb = 1.04 um.
# Bin 17 of the tt nfet (L 0.15 .. 0.18 um, W 5 .. 7 um) gives saref =
# sbref = 1.04 um, kvth0 = 9.8e-9, wkvth0 = 2e-7 (wlodvth 1), ku0 =
# -2.7e-8 and no other nonzero term, so
#   1/(sa + l/2) + 1/(sb + l/2) = 1/0.375 + 1/1.075 = 3.596899 /um
#   reference                   = 2/1.115           = 1.793722 /um
#   Kstress_vth0 = 1 + 0.2/5 = 1.04
#   dVTH0 = 9.8e-9 / 1.04 x 1.803178e6 = 16.9915 mV
#   rho = -2.7e-8 x 3.596899e6 = -0.0971163, rho_ref = -0.0484305
#   U0 ratio = 0.9028837 / 0.9515695 = 0.948836, ln = -0.0525194
#   shift = 16.9915 mV + 0.0590 V x 0.0525194 = 16.9915 + 3.0986 = 20.0901 mV
# GB, at saref and sbref, shifts by nothing.
test stress-hand "one finger's shift, worked out above, within 1 %" -body {
    stress_within [dict get [stress_result single single] devices GA shift_uv] 20090.1 0.01
} -result ok

test stress-hand-terms "the finger's distances, bin and VTH0 and U0 terms" -body {
    set finger [lindex [dict get [stress_result single single] devices GA fingers] 0]
    list [dict get $finger sa] [dict get $finger sb] [dict get $finger bin] \
        [stress_within [dict get $finger dvth0_uv] 16991.5 0.01] [format %.5f [dict get $finger u0]]
} -result {0.3 1.0 sky130_fd_pr__nfet_01v8__model.17 ok 0.94884}

test stress-hand-reference "a finger at saref and sbref shifts by nothing" -body {
    expr {abs([dict get [stress_result single single] devices GB shift_uv]) < 0.001}
} -result 1

test stress-hand-fails "20 mV apart fails at 100 uV" -body {
    set result [stress_result single single]
    list [dict get $result ok] [format %.1f [lindex [dict get $result worst] 2]]
} -result {0 -20090.1}

test stress-no-mobility "-mobility 0 leaves the VTH0 term alone" -body {
    format %.1f [dict get [stress_result single single -mobility 0] devices GA shift_uv]
} -result 16991.5

# 16991.5 uV + 0.1 V x 0.0525194 = 22243.4 uV
test stress-idgm "-idgm scales the U0 term" -body {
    format %.1f [dict get [stress_result single single -idgm 0.1] devices GA shift_uv]
} -result 22243.4

# --- Matched and unequal devices ------------------------------------------
# matched: GA and GB are the two gates of one island drawn as Magic draws
# it (split diffusion around contacts), mirror images of each other:
# GA at sa 0.265 um, sb 0.695 um, GB the other way round.
test stress-matched "a mirrored two-finger island passes at 0 uV" -body {
    set result [stress_result matched matched]
    set fingers [lmap name {GA GB} {
        set finger [lindex [dict get $result devices $name fingers] 0]
        list [dict get $finger sa] [dict get $finger sb]
    }]
    list [dict get $result ok] [format %.1f [lindex [dict get $result worst] 2]] $fingers
} -result {1 0.0 {{0.265 0.695} {0.695 0.265}}}

# edge: three gates on one island, the right one a dummy.  The edge
# finger sits at sa 0.265, sb 1.125 um (1/0.34 + 1/1.2 = 3.774510 /um),
# the middle one at 0.695 um both sides (2/0.77 = 2.597403 /um):
#   dVTH0 middle - edge = 9.8e-9 / 1.04 x -1.177107e6 = -11.092 mV
#   U0 ratio middle / edge = 0.929870 / 0.898088 = 1.035389
#   shift middle - edge = -11.092 - 0.059 x 0.034777 V = -13.144 mV
# edge_a puts GA at the edge, edge_b puts GB there.
test stress-edge-a "A at the edge: B - A is -13.1 mV" -body {
    set result [stress_result edge edge_a]
    list [dict get $result ok] [stress_within [lindex [dict get $result worst] 2] -13144 0.01]
} -result {0 ok}

test stress-edge-both-orders "A worse than B and B worse than A: same size, sign swapped" -body {
    set a [lindex [dict get [stress_result edge edge_a] worst] 2]
    set b [lindex [dict get [stress_result edge edge_b] worst] 2]
    list [format %.3f [expr {$a + $b}]] [expr {$a < 0}] [expr {$b > 0}]
} -result {0.000 1 1}

test stress-pair-order "either device first gives the same difference, sign swapped" -body {
    list [format %.1f [lindex [dict get [stress_result edge edge_a -pairs {{GA GB}}] worst] 2]] \
         [format %.1f [lindex [dict get [stress_result edge edge_a -pairs {{GB GA}}] worst] 2]]
} -result {-13143.8 13143.8}

# stepped: single with GA's left diffusion cut back to 0.2 um from 0.3 um
# over the upper half of its width, so BSIM4's width-weighted inverse is
# 0.5/0.375 + 0.5/0.175 = 4.190476 /um and the effective sa is 1/4.190476
# - 0.075 = 0.164 um.
test stress-stepped "an island narrower over part of the gate takes the weighted sa" -body {
    set finger [lindex [dict get [stress_result stepped single] devices GA fingers] 0]
    list [dict get $finger sa] [dict get $finger sb]
} -result {0.164 1.0}

# two: the edge row with GA and GB over a mirrored row with G2A and G2B.
test stress-worst-first "the worst pair is found when it is given first" -body {
    set result [stress_result two two -pairs {{GA GB} {G2A G2B}}]
    list [dict get $result ok] [lrange [dict get $result worst] 0 1]
} -result {0 {GA GB}}

test stress-worst-last "the worst pair is found when it is given last" -body {
    set result [stress_result two two -pairs {{G2A G2B} {GA GB}}]
    list [dict get $result ok] [lrange [dict get $result worst] 0 1]
} -result {0 {GA GB}}

test stress-figure "the figure names every pair and the worst" -body {
    dict get [stress_result two two -pairs {{G2A G2B} {GA GB}}] figure
} -result {G2B-G2A +0.0 uV, GB-GA -13143.8 uV; worst GB-GA 13143.8 uV, limit 100 uV}

test stress-many-groups "four groups without -pairs fail" -body {
    dict get [stress_result two two] message
} -match glob -result "*4 groups*-pairs*"

test stress-unknown-group "a group the file does not hold fails" -body {
    set result [stress_result single single -pairs {{GA GX}}]
    list [dict get $result ok] [dict get $result message]
} -match glob -result "0 {*no group GX (groups: GA, GB)*}"

# --- Limit ------------------------------------------------------------------
# Units of 1 nm.  GA sits at sa = sb = 2 um, GB at sa = 2 um and sb = 2 um +
# d; the shift falls by about 2.47 uV a nm of d: -98.3 uV at d = 39 nm and
# -100.8 uV at d = 40 nm.
test stress-near-inside "98.3 uV passes at the default 100 uV" -body {
    set result [stress_result near_in near_in]
    list [dict get $result ok] [format %.1f [lindex [dict get $result worst] 2]]
} -result {1 -98.3}

test stress-near-past "100.8 uV fails at the default 100 uV" -body {
    set result [stress_result near_out near_out]
    list [dict get $result ok] [format %.1f [lindex [dict get $result worst] 2]]
} -result {0 -100.8}

test stress-limit "100.8 uV passes at -limit 101" -body {
    dict get [stress_result near_out near_out -limit 101] ok
} -result 1

# --- Bad input --------------------------------------------------------------
foreach {name mag ext pattern} {
    stress-missing-mag    nosuch   single   "*can't read*nosuch.mag*"
    stress-missing-ext    single   nosuch   "*can't read*nosuch.ext*"
    stress-empty-mag      empty    single   "*empty.mag is empty*"
    stress-empty-ext      single   empty    "*empty.ext is empty*"
    stress-garbled-mag    garbled  single   "*garbled.mag is garbled at line 10*"
    stress-garbled-ext    single   garbled  "*garbled.ext is garbled at line 14*"
    stress-no-diffusion   single   nodiff   "*finger of GB at (5.0, 0.0) um lies on no nmos, ndiff or ndiffc*"
    stress-no-left        noleft   single   "*finger of GA at (0.3, 0.0) um has no ndiff on its left*"
    stress-unknown-model  single   nokit    "*is a nokit_nfet, whose layers this check does not know*"
} {
    test $name "$mag.mag with $ext.ext fails" -body {
        set result [stress_result $mag $ext]
        list [dict get $result ok] [dict get $result message]
    } -match glob -result "0 {$pattern}"
}

# The cut-down model files hold one bin each: tt for W 1 .. 2 um only,
# ss with a nonzero stk2, ff with kvth0 = {0+nokit_kvth0_diff}.
test stress-no-bin "a model file without the finger's bin fails" -body {
    set result [stress_result single single -models [stress_case models]]
    list [dict get $result ok] [dict get $result message]
} -match glob -result "0 {*has no bin of sky130_fd_pr__nfet_01v8 for L = 0.15 um, W = 5.0 um*}"

test stress-stk2 "a bin with a K2 stress term fails" -body {
    dict get [stress_result single single -models [stress_case models] -corner ss] message
} -match glob -result "*sets stk2 = 1e-*, a stress term this check does not evaluate*"

test stress-unresolved "a braced value naming an unknown .param fails" -body {
    dict get [stress_result single single -models [stress_case models] -corner ff] message
} -match glob -result "*names nokit_kvth0_diff, a value that*lod.spice does not define*"

test stress-braced "a braced value is worked out from -params" -body {
    set result [stress_result single single -models [stress_case models] -corner ff \
        -params [stress_case models/params.spice]]
    format %.1f [dict get $result devices GA shift_uv]
} -result 20090.1

test stress-no-models "a missing model folder fails" -body {
    dict get [stress_result single single -models [stress_case nosuchfolder]] message
} -match glob -result "*can't read*nosuchfolder*"

test stress-bad-corner "an unknown corner is refused" -body {
    refused {stress_result single single -corner nokit}
} -match glob -result "*-corner must be tt, ss or ff*"

test stress-bad-limit "a negative limit is refused" -body {
    refused {stress_result single single -limit -1}
} -match glob -result "*-limit must be*"

test stress-same-group "a group compared with itself is refused" -body {
    refused {stress_result single single -pairs {{GA GA}}}
} -match glob -result "*-pairs must hold pairs of two different groups*"

test stress-report "the report is one line with cell, check, result and figure" -body {
    centra::check_stress_report [stress_case matched.mag] [stress_case matched.ext]
} -match regexp -result {^matched +stress +PASS +GB-GA \+0\.0 uV; worst GB-GA 0\.0 uV, limit 100 uV$}

# --- Against ngspice ----------------------------------------------------------
# lod.spice runs the kit's nfet and pfet, W 5 um, L 0.15 um, at sa 0.3 um
# and sb 1 um against the same device at saref and sbref, and prints the
# Vgs shift at equal drain current at |Vgs| 0.7 V and |Vds| 0.9 V, with
# Id/gm of the reference.  ngspice 45 drops the U0 term of these version
# 4.5 models, so sa and sb alone give the VTH0 term, which the check gives
# with -mobility 0.  The deck then puts the U0 ratio back through mulu0
# for the check's full figure.  In the kit's models the VTH0 term moves
# Vgs at equal current by 0.97 of its size for the nfet and 0.92 for the
# pfet, which the check leaves out, so the pfet lands 8 to 9 % off.  A
# 10 % band on the signed figure fails a factor of 2 and a swapped sense.
proc stress_ngspice {} {
    if {[info exists ::stress_ngspice]} {
        return $::stress_ngspice
    }
    # The deck names the kit under /opt/pdk, so another PDK_ROOT runs a copy.
    set deck [stress_case lod.spice]
    set copy ""
    if {$::env(PDK_ROOT) ne "/opt/pdk"} {
        set channel [open $deck]
        set text [string map [list /opt/pdk/ $::env(PDK_ROOT)/] [read $channel]]
        close $channel
        set channel [file tempfile copy lod.spice]
        puts $channel $text
        close $channel
        set deck $copy
    }
    set code [catch {exec ngspice -b $deck 2>@1} output]
    if {$copy ne ""} {
        file delete $copy
    }
    if {$code} {
        error "ngspice failed on $deck: $output"
    }
    set figures [dict create]
    foreach name {idgm_n idgm_p shift_n_uv shift_p_uv shift_n_u0_uv shift_p_u0_uv} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "ngspice printed no $name"
        }
        dict set figures $name $value
    }
    set ::stress_ngspice $figures
    return $figures
}

test stress-ngspice-nfet "the nfet's VTH0 term against ngspice with sa and sb set" -body {
    set check [dict get [stress_result single single -mobility 0] devices GA shift_uv]
    stress_within $check [dict get [stress_ngspice] shift_n_uv] 0.10
} -result ok

test stress-ngspice-nfet-u0 "the nfet's full shift against ngspice with the U0 term" -body {
    set check [dict get [stress_result single single] devices GA shift_uv]
    stress_within $check [dict get [stress_ngspice] shift_n_u0_uv] 0.10
} -result ok

test stress-ngspice-pfet "the pfet's VTH0 term against ngspice with sa and sb set" -body {
    set check [dict get [stress_result psingle psingle -mobility 0] devices GA shift_uv]
    stress_within $check [dict get [stress_ngspice] shift_p_uv] 0.10
} -result ok

test stress-ngspice-pfet-u0 "the pfet's full shift against ngspice with the U0 term" -body {
    set check [dict get [stress_result psingle psingle] devices GA shift_uv]
    stress_within $check [dict get [stress_ngspice] shift_p_u0_uv] 0.10
} -result ok

test stress-idgm-default "the default Id/gm of each device against ngspice's .op" -body {
    list [stress_within [dict get $centra::stress_idgm sky130_fd_pr__nfet_01v8] [dict get [stress_ngspice] idgm_n] 0.02] \
         [stress_within [dict get $centra::stress_idgm sky130_fd_pr__pfet_01v8] [dict get [stress_ngspice] idgm_p] 0.02]
} -result {ok ok}

cleanupTests
