v {xschem version=3.4.5 file_version=1.2
* ====================================================================
* noise_rc.sch
* Calibration of the transient noise sources on an RC
* ====================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Transient noise sources against kT/C} -440 -960 0 0 0.7 0.7 {}
T {Stimulus} -440 -320 0 0 0.5 0.5 {}
T {Switch charging C} 80 -320 0 0 0.5 0.5 {}
N -400 -60 -400 -30 {lab=in}
N -400 30 -400 50 {lab=0}
N -400 100 -400 130 {lab=gate}
N -400 190 -400 210 {lab=0}
N 120 -80 120 -30 {lab=in}
N 40 0 80 0 {lab=gate}
N 120 30 120 80 {lab=top}
N 120 0 160 0 {lab=0}
N 300 -20 300 30 {lab=top}
N 300 90 300 120 {lab=0}
C {devices/code_shown.sym} -440 -880 0 0 {name=HEADER only_toplevel=true place=header value="* tvc noise source calibration
* ====================================================================
* noise_rc.spice
* Transient noise sources of a switch charging C, against kT/C
* ====================================================================

* Both forms run 400 conversions, each with its own trrandom seed, and
* sample every run four times once the switch has settled.
.param full=0
.param step=5p
.param cload=1p
.csparam full=\{full\}
.csparam step=\{step\}

* --- Stimulus and switch ---------------------------------------------
* The switch charges C from 0 to 0.3 V and settles with a time constant
* near 30 ps. The samples lie 0.5 ns apart from 0.5 ns on, so that each
* is taken over 15 time constants after the one before.
*
* blocks/tvc/post/noise_tran.py runs this deck and puts a noise current
* across the switch, built as in the converter's transient-noise bench."}
C {devices/vsource.sym} -400 0 0 0 {name=vin value="pwl(0 0 0.1n 0 0.15n 0.3)"}
C {devices/vsource.sym} -400 160 0 0 {name=vgate value="\{vdd\}"}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN
W=20
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {devices/capa.sym} 300 60 0 0 {name=cload value="\{cload\}" m=1}
C {devices/lab_pin.sym} -400 -60 0 0 {name=lin lab=in}
C {devices/gnd.sym} -400 50 0 0 {name=gin lab=0}
C {devices/lab_pin.sym} -400 100 0 0 {name=lgate lab=gate}
C {devices/gnd.sym} -400 210 0 0 {name=ggate lab=0}
C {devices/lab_pin.sym} 120 -80 0 0 {name=ldrain lab=in}
C {devices/lab_pin.sym} 40 0 0 0 {name=lgate_mn lab=gate}
C {devices/lab_pin.sym} 120 80 0 0 {name=lsource lab=top}
C {devices/gnd.sym} 160 0 0 0 {name=gbody lab=0}
C {devices/lab_pin.sym} 300 -20 0 0 {name=ltop lab=top}
C {devices/gnd.sym} 300 120 0 0 {name=gload lab=0}
C {devices/code_shown.sym} 680 -320 0 0 {name=CONTROL only_toplevel=true value="* --- Conversions ----------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let runs   = 400
let taps   = 4
let seeds  = vector(runs * taps)
let held   = vector(runs * taps)
let limit  = step / 2

save top
let k = 0
while k < runs
  let seed = k + 1
  setseed $&seed
  tran $&limit 2.05n 0 $&limit
  let j = 0
  while j < taps
    let at = (j + 1) * 0.5e-9
    meas tran vt find v(top) at=$&at
    let seeds[k * taps + j] = seed
    let held[k * taps + j]  = vt
    let j = j + 1
  end
  destroy all
  let k = k + 1
end

* table for the post script
setplot new
let run = const.seeds
let vtop = const.held
wrdata noise_rc.dat vtop
.endc"}
