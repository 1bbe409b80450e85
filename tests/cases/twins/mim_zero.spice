* a MIM of zero width
.subckt mim_zero NA NB VSS
X1 NA VSS sky130_fd_pr__cap_mim_m3_1 w=0 l=5
C1 NA NB 1f
.ends mim_zero
