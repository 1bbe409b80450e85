* caparr_tvc stand-in, C1A 0.6 % above the others
* ====================================================================
* c1a_0p6.spice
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
Rw6  C2A__n0 C2A__t1 8
Rw7  C2A__n0 C2A__t2 8
Rw8  C1B     C1B__n0 12
Rw9  C1B__n0 C1B__t0 8
Rw10 C1B__n0 C1B__t1 8
Rw11 C1B__n0 C1B__t2 8
Rw12 C2B     C2B__n0 12
Rw13 C2B__n0 C2B__t0 8
Rw14 C2B__n0 C2B__t1 8
Rw15 C2B__n0 C2B__t2 8

* --- Wire capacitance -------------------------------------------------
Cw0  C1A     VSS 20f
Cw1  C1A__n0 VSS 10f
Cw2  C2A     VSS 20f
Cw3  C2A__n0 VSS 10f
Cw4  C1B     VSS 20f
Cw5  C1B__n0 VSS 10f
Cw6  C2B     VSS 20f
Cw7  C2B__n0 VSS 10f
Cw8  C1A     C2A 4f
Cw9  C1B     C2B 4f
Cw10 C2A     C1B 2f
Cw11 C1A     C2B 2f
Cw12 C1A     C1B 1f
Cw13 C2A     C2B 1f

* --- Extra capacitance ------------------------------------------------
Cx0  C1A     VSS 9.3f
.ends caparr_tvc
