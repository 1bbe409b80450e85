* a MIM whose width is not a number
.subckt mim_garbled NA NB VSS
X1 NA VSS sky130_fd_pr__cap_mim_m3_1 w=10x l=5
C1 NA NB 1f
.ends mim_garbled
