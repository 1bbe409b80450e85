* equal wiring, NB's MIM above NA's by 1.999 fF (10 fF per um of width)
.subckt munder_b NA NB VSS
X1 NA VSS sky130_fd_pr__cap_mim_m3_1 w=9.8001 l=4.9
X2 NB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=4.9
C1 NA VSS 5f
C2 NB VSS 5f
.ends munder_b
