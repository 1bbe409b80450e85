* converter as signoff supplies it
.subckt tvc VDD VSS PHI1 PHI2 RST VC2A VC2B
XM1 VC1A PHI1 NA VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ mult=32 m=32
XM2 NA VC1B VC2A VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 mult=16 m=16
XMP1 VC1A RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 mult=1 m=1
XMP1D VC1A RST VC1A VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 mult=1 m=1
XC1A VC1A VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=3 m=3
.ends
