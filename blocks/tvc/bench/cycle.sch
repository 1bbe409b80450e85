v {xschem version=3.4.5 file_version=1.2
* ====================================================================
* cycle.sch
* Conversion and reset testbench of the converter
* ====================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Conversion and reset time of the converter} -440 -960 0 0 0.7 0.7 {}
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
C {devices/code_shown.sym} -440 -880 0 0 {name=HEADER only_toplevel=true place=header value="* tvc conversion and reset cycle
* ====================================================================
* cycle.spice
* Conversion and reset time of the converter
* ====================================================================

* The full form is the same window, run at every corner.
.param full=0

* --- Supply, converter and stimulus ---------------------------------
* PHI1 and PHI2 cross 50 % together at 1.625 ns, the sample falls at
* 6.625 ns, both inputs are low by 7 ns and RST rises from 7.125 ns.
* RST then stays high to the end of the 40 ns window."}
C {devices/vsource.sym} 120 0 0 0 {name=vdd value="\{vdd\}"}
C {tvc.sym} 400 0 0 0 {name=xdut}
C {devices/vsource.sym} -400 -160 0 0 {name=vrst value="pwl(0 \{vdd\} 0.5n \{vdd\} 0.75n 0 7.125n 0 7.375n \{vdd\})"}
C {devices/vsource.sym} -400 0 0 0 {name=vphi1 value="pwl(0 0 1.5n 0 1.75n \{vdd\} 6.75n \{vdd\} 7n 0)"}
C {devices/vsource.sym} -400 160 0 0 {name=vphi2 value="pwl(0 0 1.5n 0 1.75n \{vdd\} 6.75n \{vdd\} 7n 0)"}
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
C {devices/code_shown.sym} 680 -320 0 0 {name=CONTROL only_toplevel=true value="* --- Waveforms ------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10p 40n 0 10p
wrdata cycle.dat v(vdd) v(phi1) v(rst) v(xdut.vc1a) v(xdut.vc1b) v(vc2a) v(vc2b)
.endc"}
