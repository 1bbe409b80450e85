v {xschem version=3.4.5 file_version=1.2
* ====================================================================
* noise_tran.sch
* Transient-noise testbench of the converter
* ====================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Held-output noise from transient-noise runs} -440 -960 0 0 0.7 0.7 {}
T {Stimulus} -440 -320 0 0 0.5 0.5 {}
T {Supply and converter} 80 -320 0 0 0.5 0.5 {}
N -400 -220 -400 -190 {lab=rst}
N -400 -130 -400 -110 {lab=0}
N -400 -60 -400 -30 {lab=phi1}
N -400 30 -400 50 {lab=0}
N -400 100 -400 130 {lab=phi2}
N -400 190 -400 210 {lab=0}
N 120 -80 120 -30 {lab=vdd}
N 120 30 120 80 {lab=0}
N 400 -140 400 -100 {lab=vdd}
N 400 100 400 140 {lab=0}
N 260 -40 300 -40 {lab=phi1}
N 260 0 300 0 {lab=phi2}
N 260 40 300 40 {lab=rst}
N 500 -20 540 -20 {lab=vc2a}
N 500 20 540 20 {lab=vc2b}
C {devices/code_shown.sym} -440 -880 0 0 {name=HEADER only_toplevel=true place=header value="* tvc transient noise of the held difference
* ====================================================================
* noise_tran.spice
* Held-output noise from transient-noise runs
* ====================================================================

* The short form runs 2 conversions and the full form 400, each with
* its own trrandom seed.
.param full=0
.param step=5p
.param lead=2n
.csparam full=\{full\}
.csparam step=\{step\}
.csparam lead=\{lead\}

* --- Supply, converter and stimulus ---------------------------------
* The transfer at zero skew, begun lead later than in the other benches,
* so that the reset switches bring their kT/C noise to equilibrium
* before RST falls. The sample is taken 5 ns after PHI1's 50 % point.
*
* blocks/tvc/post/noise_tran.py runs this deck. It puts a noise current
* across every transistor of the converter, a trrandom sequence of
* period step times an envelope taken from the device's channel current
* and output conductance in a noiseless run, and names the devices."}
C {devices/vsource.sym} 120 0 0 0 {name=vdd value="\{vdd\}"}
C {tvc.sym} 400 0 0 0 {name=xdut}
C {devices/vsource.sym} -400 -160 0 0 {name=vrst value="pwl(0 \{vdd\} \{0.5n+lead\} \{vdd\} \{0.75n+lead\} 0)"}
C {devices/vsource.sym} -400 0 0 0 {name=vphi1 value="pwl(0 0 \{1.5n+lead\} 0 \{1.75n+lead\} \{vdd\})"}
C {devices/vsource.sym} -400 160 0 0 {name=vphi2 value="pwl(0 0 \{1.5n+lead\} 0 \{1.75n+lead\} \{vdd\})"}
C {devices/lab_pin.sym} -400 -220 0 0 {name=lrst lab=rst}
C {devices/gnd.sym} -400 -110 0 0 {name=grst lab=0}
C {devices/lab_pin.sym} -400 -60 0 0 {name=lphi1 lab=phi1}
C {devices/gnd.sym} -400 50 0 0 {name=gphi1 lab=0}
C {devices/lab_pin.sym} -400 100 0 0 {name=lphi2 lab=phi2}
C {devices/gnd.sym} -400 210 0 0 {name=gphi2 lab=0}
C {devices/lab_pin.sym} 120 -80 0 0 {name=lvdd lab=vdd}
C {devices/gnd.sym} 120 80 0 0 {name=gvdd lab=0}
C {devices/lab_pin.sym} 400 -140 0 0 {name=ldut_vdd lab=vdd}
C {devices/gnd.sym} 400 140 0 0 {name=gdut lab=0}
C {devices/lab_pin.sym} 260 -40 0 0 {name=ldut_phi1 lab=phi1}
C {devices/lab_pin.sym} 260 0 0 0 {name=ldut_phi2 lab=phi2}
C {devices/lab_pin.sym} 260 40 0 0 {name=ldut_rst lab=rst}
C {devices/lab_pin.sym} 540 -20 0 1 {name=ldut_vc2a lab=vc2a}
C {devices/lab_pin.sym} 540 20 0 1 {name=ldut_vc2b lab=vc2b}
C {devices/code_shown.sym} 680 -320 0 0 {name=CONTROL only_toplevel=true value="* --- Conversions ----------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if full > 0
  let runs = 400
else
  let runs = 2
end
let seeds  = vector(runs)
let held   = vector(runs)
let sample = 6.625e-9 + lead
let stop   = sample + 0.075e-9
let limit  = step / 2

* The time step is held to half the noise period, so that each held
* noise value is met by at least two steps.
save vc2a vc2b
let k = 0
while k < runs
  let seed = k + 1
  setseed $&seed
  tran $&limit $&stop 0 $&limit
  meas tran va find v(vc2a) at=$&sample
  meas tran vb find v(vc2b) at=$&sample
  let seeds[k] = seed
  let held[k]  = va - vb
  destroy all
  let k = k + 1
end

* table for the post script
setplot new
let run = const.seeds
let vdiff = const.held
wrdata noise_tran.dat vdiff
.endc"}
