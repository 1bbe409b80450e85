v {xschem version=3.4.5 file_version=1.2
* ====================================================================
* noise.sch
* Held-output noise testbench of the converter
* ====================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Noise of the held difference against kT/C} -440 -960 0 0 0.7 0.7 {}
T {Stimulus} -440 -320 0 0 0.5 0.5 {}
T {Supply and converter} 80 -320 0 0 0.5 0.5 {}
T {Forced bias of the held nodes, bench only} -440 260 0 0 0.5 0.5 {}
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
N -400 320 -400 350 {lab=xdut.vc1a}
N -400 320 -330 320 {lab=xdut.vc1a}
N -330 320 -330 350 {lab=xdut.vc1a}
N -400 410 -400 425 {lab=force_vc1a}
N -400 425 -400 440 {lab=force_vc1a}
N -400 500 -400 520 {lab=0}
N -330 410 -330 520 {lab=0}
N -220 320 -220 350 {lab=xdut.vc1b}
N -220 320 -150 320 {lab=xdut.vc1b}
N -150 320 -150 350 {lab=xdut.vc1b}
N -220 410 -220 425 {lab=force_vc1b}
N -220 425 -220 440 {lab=force_vc1b}
N -220 500 -220 520 {lab=0}
N -150 410 -150 520 {lab=0}
N -40 320 -40 350 {lab=vc2a}
N -40 320 30 320 {lab=vc2a}
N 30 320 30 350 {lab=vc2a}
N -40 410 -40 425 {lab=force_vc2a}
N -40 425 -40 440 {lab=force_vc2a}
N -40 500 -40 520 {lab=0}
N 30 410 30 520 {lab=0}
N 140 320 140 350 {lab=vc2b}
N 140 320 210 320 {lab=vc2b}
N 210 320 210 350 {lab=vc2b}
N 140 410 140 425 {lab=force_vc2b}
N 140 425 140 440 {lab=force_vc2b}
N 140 500 140 520 {lab=0}
N 210 410 210 520 {lab=0}
N 320 320 320 350 {lab=xdut.na}
N 320 320 390 320 {lab=xdut.na}
N 390 320 390 350 {lab=xdut.na}
N 320 410 320 425 {lab=force_na}
N 320 425 320 440 {lab=force_na}
N 320 500 320 520 {lab=0}
N 390 410 390 520 {lab=0}
N 500 320 500 350 {lab=xdut.nb}
N 500 320 570 320 {lab=xdut.nb}
N 570 320 570 350 {lab=xdut.nb}
N 500 410 500 425 {lab=force_nb}
N 500 425 500 440 {lab=force_nb}
N 500 500 500 520 {lab=0}
N 570 410 570 520 {lab=0}
C {devices/code_shown.sym} -440 -880 0 0 {name=HEADER only_toplevel=true place=header value="* tvc noise of the held difference
* ====================================================================
* noise.spice
* Integrated noise of the held difference against kT/C
* ====================================================================

* The full form is the same run, made at every corner.
.param full=0
.param rhold=1e9
.csparam rhold=\{rhold\}

* --- Supply, converter and stimulus ---------------------------------
* The transient is the transfer run at zero skew, stopped at the
* sample. The dc values are the inputs as they stand at the sample
* (PHI1 and PHI2 high, RST low), and every analysis after the
* transient holds them.
*
* In hold only leakage sets the held nodes, so each is forced to the
* voltage the transient ends with. The devices still draw current
* there, so iforce supplies it and rforce, noiseless, holds the voltage
* with no current through it. rforce puts its pole near 100 Hz."}
C {devices/vsource.sym} 120 0 0 0 {name=vdd value="\{vdd\}"}
C {tvc.sym} 400 0 0 0 {name=xdut}
C {devices/vsource.sym} -400 -160 0 0 {name=vrst value="dc 0 pwl(0 \{vdd\} 0.5n \{vdd\} 0.75n 0)"}
C {devices/vsource.sym} -400 0 0 0 {name=vphi1 value="dc \{vdd\} pwl(0 0 1.5n 0 1.75n \{vdd\})"}
C {devices/vsource.sym} -400 160 0 0 {name=vphi2 value="dc \{vdd\} pwl(0 0 1.5n 0 1.75n \{vdd\})"}
C {devices/res.sym} -400 380 0 0 {name=rforce_vc1a value="\{rhold\} noisy=0" m=1}
C {devices/vsource.sym} -400 470 0 0 {name=vforce_vc1a value="dc 0"}
C {devices/isource.sym} -330 380 2 0 {name=iforce_vc1a value="dc 0"}
C {devices/lab_pin.sym} -400 320 0 0 {name=lforce_vc1a lab=xdut.vc1a}
C {devices/lab_pin.sym} -400 425 0 0 {name=lforce_vc1a_tie lab=force_vc1a}
C {devices/gnd.sym} -400 520 0 0 {name=gforce_vc1a lab=0}
C {devices/gnd.sym} -330 520 0 0 {name=gsupply_vc1a lab=0}
C {devices/res.sym} -220 380 0 0 {name=rforce_vc1b value="\{rhold\} noisy=0" m=1}
C {devices/vsource.sym} -220 470 0 0 {name=vforce_vc1b value="dc 0"}
C {devices/isource.sym} -150 380 2 0 {name=iforce_vc1b value="dc 0"}
C {devices/lab_pin.sym} -220 320 0 0 {name=lforce_vc1b lab=xdut.vc1b}
C {devices/lab_pin.sym} -220 425 0 0 {name=lforce_vc1b_tie lab=force_vc1b}
C {devices/gnd.sym} -220 520 0 0 {name=gforce_vc1b lab=0}
C {devices/gnd.sym} -150 520 0 0 {name=gsupply_vc1b lab=0}
C {devices/res.sym} -40 380 0 0 {name=rforce_vc2a value="\{rhold\} noisy=0" m=1}
C {devices/vsource.sym} -40 470 0 0 {name=vforce_vc2a value="dc 0"}
C {devices/isource.sym} 30 380 2 0 {name=iforce_vc2a value="dc 0"}
C {devices/lab_pin.sym} -40 320 0 0 {name=lforce_vc2a lab=vc2a}
C {devices/lab_pin.sym} -40 425 0 0 {name=lforce_vc2a_tie lab=force_vc2a}
C {devices/gnd.sym} -40 520 0 0 {name=gforce_vc2a lab=0}
C {devices/gnd.sym} 30 520 0 0 {name=gsupply_vc2a lab=0}
C {devices/res.sym} 140 380 0 0 {name=rforce_vc2b value="\{rhold\} noisy=0" m=1}
C {devices/vsource.sym} 140 470 0 0 {name=vforce_vc2b value="dc 0"}
C {devices/isource.sym} 210 380 2 0 {name=iforce_vc2b value="dc 0"}
C {devices/lab_pin.sym} 140 320 0 0 {name=lforce_vc2b lab=vc2b}
C {devices/lab_pin.sym} 140 425 0 0 {name=lforce_vc2b_tie lab=force_vc2b}
C {devices/gnd.sym} 140 520 0 0 {name=gforce_vc2b lab=0}
C {devices/gnd.sym} 210 520 0 0 {name=gsupply_vc2b lab=0}
C {devices/res.sym} 320 380 0 0 {name=rforce_na value="\{rhold\} noisy=0" m=1}
C {devices/vsource.sym} 320 470 0 0 {name=vforce_na value="dc 0"}
C {devices/isource.sym} 390 380 2 0 {name=iforce_na value="dc 0"}
C {devices/lab_pin.sym} 320 320 0 0 {name=lforce_na lab=xdut.na}
C {devices/lab_pin.sym} 320 425 0 0 {name=lforce_na_tie lab=force_na}
C {devices/gnd.sym} 320 520 0 0 {name=gforce_na lab=0}
C {devices/gnd.sym} 390 520 0 0 {name=gsupply_na lab=0}
C {devices/res.sym} 500 380 0 0 {name=rforce_nb value="\{rhold\} noisy=0" m=1}
C {devices/vsource.sym} 500 470 0 0 {name=vforce_nb value="dc 0"}
C {devices/isource.sym} 570 380 2 0 {name=iforce_nb value="dc 0"}
C {devices/lab_pin.sym} 500 320 0 0 {name=lforce_nb lab=xdut.nb}
C {devices/lab_pin.sym} 500 425 0 0 {name=lforce_nb_tie lab=force_nb}
C {devices/gnd.sym} 500 520 0 0 {name=gforce_nb lab=0}
C {devices/gnd.sym} 570 520 0 0 {name=gsupply_nb lab=0}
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
C {devices/code_shown.sym} 680 -320 0 0 {name=CONTROL only_toplevel=true value="* --- Bias, capacitance and noise ------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let target = vector(6)
let drawn  = vector(6)
let offset = vector(6)
let cap    = vector(4)

* forcing open during the transfer
foreach node vc1a vc1b vc2a vc2b na nb
  alter rforce_$node = 1e15
end

tran 10p 6.625n 0 10p
let last = length(time) - 1
let index = 0
foreach probe xdut.vc1a xdut.vc1b vc2a vc2b xdut.na xdut.nb
  let target[index] = v($probe)[last]
  let index = index + 1
end

* nodes tied to their targets through 1 Ohm
let index = 0
foreach node vc1a vc1b vc2a vc2b na nb
  alter vforce_$node dc = const.target[index]
  alter rforce_$node = 1
  let index = index + 1
end

* Node capacitances at 1 MHz, every other node held. M1 and M3 are on,
* so each C1 node is driven together with its inner node.
alter vforce_vc1a ac = 1
alter vforce_na ac = 1
ac lin 1 1meg 1meg
let cap[0] = imag(-i(vforce_vc1a) - i(vforce_na)) / (2 * pi * 1e6)
alter vforce_vc1a ac = 0
alter vforce_na ac = 0

alter vforce_vc1b ac = 1
alter vforce_nb ac = 1
ac lin 1 1meg 1meg
let cap[1] = imag(-i(vforce_vc1b) - i(vforce_nb)) / (2 * pi * 1e6)
alter vforce_vc1b ac = 0
alter vforce_nb ac = 0

alter vforce_vc2a ac = 1
ac lin 1 1meg 1meg
let cap[2] = imag(-i(vforce_vc2a)) / (2 * pi * 1e6)
alter vforce_vc2a ac = 0

alter vforce_vc2b ac = 1
ac lin 1 1meg 1meg
let cap[3] = imag(-i(vforce_vc2b)) / (2 * pi * 1e6)
alter vforce_vc2b ac = 0

* currents drawn at the targets, then supplied by iforce
op
let index = 0
foreach node vc1a vc1b vc2a vc2b na nb
  let drawn[index] = -i(vforce_$node)
  let index = index + 1
end
let index = 0
foreach node vc1a vc1b vc2a vc2b na nb
  alter iforce_$node dc = const.drawn[index]
  alter rforce_$node = rhold
  let index = index + 1
end

* how far the forced nodes sit from their targets
op
let index = 0
foreach probe xdut.vc1a xdut.vc1b vc2a vc2b xdut.na xdut.nb
  let offset[index] = v($probe) - const.target[index]
  let index = index + 1
end

* From 1 Hz, two decades below rforce's pole, to 100 GHz, two decades
* above the transfer's RC pole near 1 GHz (VC2A reaches 63 % of its
* held value 140 ps after PHI1).
alter vphi1 ac = 1
noise v(vc2a,vc2b) vphi1 dec 20 1 100g
setplot previous
let density = onoise_spectrum
let celsius = 0 * frequency + $temp
let c1a = 0 * frequency + const.cap[0]
let c1b = 0 * frequency + const.cap[1]
let c2a = 0 * frequency + const.cap[2]
let c2b = 0 * frequency + const.cap[3]
let bias_error = 0 * frequency + vecmax(abs(const.offset))
wrdata noise.dat density celsius c1a c1b c2a c2b bias_error
.endc"}
