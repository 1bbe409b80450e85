* equal wiring, NB's MIM above NA's by 2.001 fF (10 fF per um of width)
.subckt mover_b NA NB VSS
X1 NA VSS sky130_fd_pr__cap_mim_m3_1 w=9.7999 l=4.9
X2 NB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=4.9
C1 NA VSS 5f
C2 NB VSS 5f
.ends mover_b
