v {xschem version=3.4.5 file_version=1.2
* ====================================================================
* tvc.sch
* Time-to-voltage converter, device level
* ====================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Time-to-voltage converter} -800 -960 0 0 0.7 0.7 {}
T {Half A} -640 -880 0 0 0.5 0.5 {}
T {Half B} 560 -880 0 0 0.5 0.5 {}
T {Reset driver} -90 -880 0 0 0.5 0.5 {}
N -560 -730 -560 -800 {lab=VDD}
N -600 -700 -630 -700 {lab=RSTB}
N -560 -700 -450 -700 {lab=VDD}
N -450 -700 -450 -800 {lab=VDD}
N -560 -650 -400 -650 {lab=VC1A}
N -400 -650 -400 -630 {lab=VC1A}
N -400 -570 -400 -550 {lab=VC1A}
N -400 -550 -560 -550 {lab=VC1A}
N -440 -600 -480 -600 {lab=RST}
N -400 -600 -290 -600 {lab=VDD}
N -560 -670 -560 -650 {lab=VC1A}
N -560 -650 -560 -550 {lab=VC1A}
N -560 -550 -560 -530 {lab=VC1A}
N -560 -530 -560 -510 {lab=VC1A}
N -560 -530 -360 -530 {lab=VC1A}
N -360 -530 -240 -530 {lab=VC1A}
N -240 -470 -240 -450 {lab=VSS}
N -600 -480 -660 -480 {lab=PHI1}
N -560 -480 -450 -480 {lab=VSS}
N -560 -450 -560 -420 {lab=NA}
N -560 -420 -560 -390 {lab=NA}
N -600 -360 -630 -360 {lab=VC1B}
N -560 -360 -450 -360 {lab=VSS}
N -560 -310 -400 -310 {lab=VC2A}
N -400 -310 -400 -290 {lab=VC2A}
N -400 -230 -400 -210 {lab=VC2A}
N -400 -210 -560 -210 {lab=VC2A}
N -440 -260 -480 -260 {lab=RSTB}
N -400 -260 -290 -260 {lab=VSS}
N -560 -330 -560 -310 {lab=VC2A}
N -560 -310 -560 -260 {lab=VC2A}
N -560 -260 -560 -210 {lab=VC2A}
N -560 -210 -560 -190 {lab=VC2A}
N -560 -190 -560 -170 {lab=VC2A}
N -560 -260 -680 -260 {lab=VC2A}
N -560 -190 -360 -190 {lab=VC2A}
N -360 -190 -240 -190 {lab=VC2A}
N -240 -130 -240 -40 {lab=VSS}
N -600 -140 -630 -140 {lab=RST}
N -560 -110 -560 -40 {lab=VSS}
N -560 -140 -450 -140 {lab=VSS}
N -450 -140 -450 -40 {lab=VSS}
N 560 -730 560 -800 {lab=VDD}
N 600 -700 630 -700 {lab=RSTB}
N 560 -700 450 -700 {lab=VDD}
N 450 -700 450 -800 {lab=VDD}
N 560 -650 400 -650 {lab=VC1B}
N 400 -650 400 -630 {lab=VC1B}
N 400 -570 400 -550 {lab=VC1B}
N 400 -550 560 -550 {lab=VC1B}
N 440 -600 480 -600 {lab=RST}
N 400 -600 290 -600 {lab=VDD}
N 560 -670 560 -650 {lab=VC1B}
N 560 -650 560 -550 {lab=VC1B}
N 560 -550 560 -530 {lab=VC1B}
N 560 -530 560 -510 {lab=VC1B}
N 560 -530 360 -530 {lab=VC1B}
N 360 -530 240 -530 {lab=VC1B}
N 240 -470 240 -450 {lab=VSS}
N 600 -480 660 -480 {lab=PHI2}
N 560 -480 450 -480 {lab=VSS}
N 560 -450 560 -420 {lab=NB}
N 560 -420 560 -390 {lab=NB}
N 600 -360 630 -360 {lab=VC1A}
N 560 -360 450 -360 {lab=VSS}
N 560 -310 400 -310 {lab=VC2B}
N 400 -310 400 -290 {lab=VC2B}
N 400 -230 400 -210 {lab=VC2B}
N 400 -210 560 -210 {lab=VC2B}
N 440 -260 480 -260 {lab=RSTB}
N 400 -260 290 -260 {lab=VSS}
N 560 -330 560 -310 {lab=VC2B}
N 560 -310 560 -260 {lab=VC2B}
N 560 -260 560 -210 {lab=VC2B}
N 560 -210 560 -190 {lab=VC2B}
N 560 -190 560 -170 {lab=VC2B}
N 560 -260 680 -260 {lab=VC2B}
N 560 -190 360 -190 {lab=VC2B}
N 360 -190 240 -190 {lab=VC2B}
N 240 -130 240 -40 {lab=VSS}
N 600 -140 630 -140 {lab=RST}
N 560 -110 560 -40 {lab=VSS}
N 560 -140 450 -140 {lab=VSS}
N 450 -140 450 -40 {lab=VSS}
N 0 -730 0 -800 {lab=VDD}
N 0 -700 110 -700 {lab=VDD}
N 110 -700 110 -800 {lab=VDD}
N 0 -670 0 -640 {lab=RSTB}
N 0 -640 0 -610 {lab=RSTB}
N 0 -640 60 -640 {lab=RSTB}
N -40 -700 -40 -640 {lab=RST}
N -40 -640 -40 -580 {lab=RST}
N -40 -640 -100 -640 {lab=RST}
N 0 -580 110 -580 {lab=VSS}
N 0 -550 0 -40 {lab=VSS}
N -800 -800 800 -800 {lab=VDD}
N -800 -40 800 -40 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -580 -480 0 0 {name=M1
W=5
L=0.15
nf=1
mult=32
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8.sym} -580 -360 0 0 {name=M2
W=5
L=1
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8.sym} 580 -480 0 1 {name=M3
W=5
L=0.15
nf=1
mult=32
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8.sym} 580 -360 0 1 {name=M4
W=5
L=1
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -500 0 0 {name=C1A
model=cap_mim_m3_1
W=13.53
L=13.53
MF=4
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@MF m=@MF"
}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -160 0 0 {name=C2A
model=cap_mim_m3_1
W=13.53
L=13.53
MF=4
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@MF m=@MF"
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -500 0 1 {name=C1B
model=cap_mim_m3_1
W=13.53
L=13.53
MF=4
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@MF m=@MF"
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -160 0 1 {name=C2B
model=cap_mim_m3_1
W=13.53
L=13.53
MF=4
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@MF m=@MF"
}
C {sky130_fd_pr/pfet_01v8.sym} -580 -700 0 0 {name=MP1
W=16
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/pfet_01v8.sym} 580 -700 0 1 {name=MP2
W=16
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/pfet_01v8.sym} -420 -600 0 0 {name=MP1D
W=8
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/pfet_01v8.sym} 420 -600 0 1 {name=MP2D
W=8
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8.sym} -580 -140 0 0 {name=MN1
W=5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8.sym} 580 -140 0 1 {name=MN2
W=5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8.sym} -420 -260 0 0 {name=MN1D
W=2.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8.sym} 420 -260 0 1 {name=MN2D
W=2.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/pfet_01v8.sym} -20 -700 0 0 {name=MRP
W=5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8.sym} -20 -580 0 0 {name=MRN
W=2.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L mult=@mult m=@mult"
}
C {devices/lab_pin.sym} -630 -700 0 0 {name=l1 lab=RSTB}
C {devices/lab_pin.sym} -480 -600 0 0 {name=l2 lab=RST}
C {devices/lab_pin.sym} -290 -600 0 1 {name=l3 lab=VDD}
C {devices/lab_wire.sym} -360 -530 0 1 {name=l4 lab=VC1A}
C {devices/lab_pin.sym} -240 -450 0 1 {name=l5 lab=VSS}
C {devices/ipin.sym} -660 -480 0 0 {name=pPHI1 lab=PHI1}
C {devices/lab_pin.sym} -450 -480 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -560 -420 0 0 {name=l7 lab=NA}
C {devices/lab_pin.sym} -630 -360 0 0 {name=l8 lab=VC1B}
C {devices/lab_pin.sym} -450 -360 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} -480 -260 0 0 {name=l10 lab=RSTB}
C {devices/lab_pin.sym} -290 -260 0 1 {name=l11 lab=VSS}
C {devices/opin.sym} -680 -260 0 1 {name=pVC2A lab=VC2A}
C {devices/lab_wire.sym} -360 -190 0 1 {name=l12 lab=VC2A}
C {devices/lab_pin.sym} -630 -140 0 0 {name=l13 lab=RST}
C {devices/lab_pin.sym} 630 -700 0 1 {name=l14 lab=RSTB}
C {devices/lab_pin.sym} 480 -600 0 1 {name=l15 lab=RST}
C {devices/lab_pin.sym} 290 -600 0 0 {name=l16 lab=VDD}
C {devices/lab_wire.sym} 360 -530 0 0 {name=l17 lab=VC1B}
C {devices/lab_pin.sym} 240 -450 0 0 {name=l18 lab=VSS}
C {devices/ipin.sym} 660 -480 0 1 {name=pPHI2 lab=PHI2}
C {devices/lab_pin.sym} 450 -480 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 560 -420 0 1 {name=l20 lab=NB}
C {devices/lab_pin.sym} 630 -360 0 1 {name=l21 lab=VC1A}
C {devices/lab_pin.sym} 450 -360 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 480 -260 0 1 {name=l23 lab=RSTB}
C {devices/lab_pin.sym} 290 -260 0 0 {name=l24 lab=VSS}
C {devices/opin.sym} 680 -260 0 0 {name=pVC2B lab=VC2B}
C {devices/lab_wire.sym} 360 -190 0 0 {name=l25 lab=VC2B}
C {devices/lab_pin.sym} 630 -140 0 1 {name=l26 lab=RST}
C {devices/lab_pin.sym} 60 -640 0 1 {name=l27 lab=RSTB}
C {devices/ipin.sym} -100 -640 0 0 {name=pRST lab=RST}
C {devices/lab_pin.sym} 110 -580 0 1 {name=l28 lab=VSS}
C {devices/iopin.sym} -800 -800 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} -800 -40 0 1 {name=pVSS lab=VSS}
C {devices/title.sym} -640 100 0 0 {name=l0 author="Centra time-to-voltage converter"}
