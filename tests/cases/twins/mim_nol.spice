* a MIM without its length
.subckt mim_nol NA NB VSS
X1 NA VSS sky130_fd_pr__cap_mim_m3_1 w=10
C1 NA NB 1f
.ends mim_nol
