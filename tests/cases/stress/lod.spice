* one finger at sa 0.3 um, sb 1 um against the same finger at saref, sbref
* ====================================================================
* lod.spice
* Kit devices with sa and sb set, for the stress check
* ====================================================================

* Run: ngspice -b tests/cases/stress/lod.spice
* Each finger is W 5 um, L 0.15 um (bin 17 of both models, saref = sbref
* = 1.04 um).  The Vgs shift at equal drain current is found by sweeping
* the gate of the stressed finger against the reference at the bias.

.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt

* --- nfet at Vgs 0.7 V, Vds 0.9 V ---------------------------------------
vnd     nd     0      0.9
vng     ng     0      0.7
vnsweep nsweep 0      0.7
vnref   nd     ndref  0
vnstr   nd     ndstr  0
xnref   ndref  ng     0      0      sky130_fd_pr__nfet_01v8 w=5 l=0.15 sa=1.04 sb=1.04
xnstr   ndstr  nsweep 0      0      sky130_fd_pr__nfet_01v8 w=5 l=0.15 sa=0.3  sb=1.0

* --- pfet at Vgs -0.7 V, Vds -0.9 V -------------------------------------
vps     ps     0      1.8
vpd     pd     0      0.9
vpg     pg     0      1.1
vpsweep psweep 0      1.1
vpref   pdref  pd     0
vpstr   pdstr  pd     0
xpref   pdref  pg     ps     ps     sky130_fd_pr__pfet_01v8 w=5 l=0.15 sa=1.04 sb=1.04
xpstr   pdstr  psweep ps     ps     sky130_fd_pr__pfet_01v8 w=5 l=0.15 sa=0.3  sb=1.0

.control
set num_threads=1

* Id/gm of the reference fingers
op
let idgm_n = @m.xnref.msky130_fd_pr__nfet_01v8[id] / @m.xnref.msky130_fd_pr__nfet_01v8[gm]
let idgm_p = @m.xpref.msky130_fd_pr__pfet_01v8[id] / @m.xpref.msky130_fd_pr__pfet_01v8[gm]
print idgm_n idgm_p

* --- sa and sb alone ----------------------------------------------------
dc vnsweep 0.65 0.75 0.0001
let gap = i(vnstr) - i(vnref)
meas dc gate_n when gap = 0
let shift_n_uv = (gate_n - 0.7) * 1e6
print shift_n_uv

dc vpsweep 1.0 1.25 0.0001
let gap = i(vpstr) - i(vpref)
meas dc gate_p when gap = 0
let shift_p_uv = (1.1 - gate_p) * 1e6
print shift_p_uv

* --- with the U0 term ---------------------------------------------------
* ngspice 45 drops the kit's U0 stress term of version 4.5 models, so it
* is put back through mulu0, worked out here from the bins' own values:
* ratio = (1 + rho) / (1 + rho_ref), rho = ku0 / Ku0 (1/(sa + l/2) +
* 1/(sb + l/2)), Ku0 = 1 + wku0 / W (nfet ku0 -2.7e-8, wku0 0; pfet ku0
* 4.5e-8, wku0 2.5e-7 from parameters/lod.spice).
let inverse = 1 / (0.3e-6 + 0.075e-6) + 1 / (1.0e-6 + 0.075e-6)
let inverse_ref = 2 / (1.04e-6 + 0.075e-6)
let mulu0_n = (1 - 2.7e-8 * inverse) / (1 - 2.7e-8 * inverse_ref)
let ku0_p = 4.5e-8 / (1 + 2.5e-7 / 5e-6)
let mulu0_p = (1 + ku0_p * inverse) / (1 + ku0_p * inverse_ref)
print mulu0_n mulu0_p
alter @m.xnstr.msky130_fd_pr__nfet_01v8[mulu0] = $&mulu0_n
alter @m.xpstr.msky130_fd_pr__pfet_01v8[mulu0] = $&mulu0_p

dc vnsweep 0.65 0.75 0.0001
let gap = i(vnstr) - i(vnref)
meas dc gate_nu when gap = 0
let shift_n_u0_uv = (gate_nu - 0.7) * 1e6
print shift_n_u0_uv

dc vpsweep 1.0 1.25 0.0001
let gap = i(vpstr) - i(vpref)
meas dc gate_pu when gap = 0
let shift_p_u0_uv = (1.1 - gate_pu) * 1e6
print shift_p_u0_uv
.endc

.end
