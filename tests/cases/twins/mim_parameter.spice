* a MIM with a parameter that its subcircuit does not take
.subckt mim_parameter NA NB VSS
X1 NA VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=5 q=2
C1 NA NB 1f
.ends mim_parameter
