* a MIM with one plate
.subckt mim_terminals NA NB VSS
X1 NA sky130_fd_pr__cap_mim_m3_1 w=10 l=5
C1 NA NB 1f
.ends mim_terminals
