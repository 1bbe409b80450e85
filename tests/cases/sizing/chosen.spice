* tvc at the throttle study choice
* ====================================================================
* chosen.spice
* Converter netlist at the chosen sizes
* ====================================================================

* blocks/tvc/tvc.sch as make tvc netlists it, with its dummy switches and
* reset driver; tests/sizing_test.py checks that the sizes still match.
.subckt tvc VDD VSS PHI1 PHI2 RST VC2A VC2B
XM1 VC1A PHI1 NA VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=32 m=32
XM2 NA VC1B VC2A VSS sky130_fd_pr__nfet_01v8 w=5 l=1 mult=8 m=8
XM3 VC1B PHI2 NB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=32 m=32
XM4 NB VC1A VC2B VSS sky130_fd_pr__nfet_01v8 w=5 l=1 mult=8 m=8
XC1A VC1A VSS sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 mult=4 m=4
XC2A VC2A VSS sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 mult=4 m=4
XC1B VC1B VSS sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 mult=4 m=4
XC2B VC2B VSS sky130_fd_pr__cap_mim_m3_1 w=13.53 l=13.53 mult=4 m=4
XMP1 VC1A RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 mult=1 m=1
XMP2 VC1B RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 mult=1 m=1
XMP1D VC1A RST VC1A VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 mult=1 m=1
XMP2D VC1B RST VC1B VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 mult=1 m=1
XMN1 VC2A RST VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=1 m=1
XMN2 VC2B RST VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=1 m=1
XMN1D VC2A RSTB VC2A VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 mult=1 m=1
XMN2D VC2B RSTB VC2B VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 mult=1 m=1
XMRP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 mult=1 m=1
XMRN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 mult=1 m=1
.ends
