* caparr_tvc stand-in, cut off in the wire resistance
* ====================================================================
* garbled.spice
* Hand-written stand-in for the extracted converter array
* ====================================================================

* Each group is three 15.66 um units behind a 12 ohm trunk and 8 ohm
* branches, with 30 fF to VSS and 7 fF of coupling to the other groups.
.subckt caparr_tvc C1A C2A C1B C2B VSS

* --- Units ------------------------------------------------------------
X0  C1A__t0 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X1  C1A__t1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X2  C1A__t2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X3  C2A__t0 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X4  C2A__t1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X5  C2A__t2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X6  C1B__t0 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X7  C1B__t1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X8  C1B__t2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X9  C2B__t0 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X10 C2B__t1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X11 C2B__t2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* --- Wire resistance --------------------------------------------------
Rw0  C1A     C1A__n0 12
Rw1  C1A__n0 C1A__t0 8
Rw2  C1A__n0 C1A__t1 8
Rw3  C1A__n0 C1A__t2 8
Rw4  C2A     C2A__n0 12
Rw5  C2A__n0 C2A__t0 8
