v {xschem version=3.4.5 file_version=1.2
* ====================================================================
* supply.sch
* Supply current testbench of the converter
* ====================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Average supply current of back-to-back conversions} -440 -960 0 0 0.7 0.7 {}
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
C {devices/code_shown.sym} -440 -880 0 0 {name=HEADER only_toplevel=true place=header value="* tvc supply current at 50 MS/s
* ====================================================================
* supply.spice
* Average supply current of back-to-back conversions
* ====================================================================

.param full=0
.csparam full=\{full\}

* --- Supply, converter and stimulus ---------------------------------
* One conversion every 20 ns. PHI1 and PHI2 cross 50 % at 1.625 ns into
* each period and are low by 7 ns. RST rises from 7.125 ns and falls
* from 21.125 ns, 19.5 ns after PHI1, the earliest the timing allows."}
C {devices/vsource.sym} 120 0 0 0 {name=vdd value="\{vdd\}"}
C {tvc.sym} 400 0 0 0 {name=xdut}
C {devices/vsource.sym} -400 -160 0 0 {name=vrst value="pulse(\{vdd\} 0 1.125n 250p 250p 5.75n 20n)"}
C {devices/vsource.sym} -400 0 0 0 {name=vphi1 value="pulse(0 \{vdd\} 1.5n 250p 250p 5n 20n)"}
C {devices/vsource.sym} -400 160 0 0 {name=vphi2 value="pulse(0 \{vdd\} 1.5n 250p 250p 5n 20n)"}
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

* The post script averages from the second PHI1 edge to the last, so
* the run goes on past the edge that ends the last measured conversion.
if full > 0
  tran 10p 342n 0 10p
else
  tran 10p 62n 0 10p
end
wrdata supply.dat v(vdd) v(phi1) i(vdd)
.endc"}
