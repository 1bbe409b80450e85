* equal wiring, NA's junction above NB's by 2.001 fF (1 fF/um2 of drain area)
.subckt jover_a NA NB G S B
X1 NA G S B sky130_fd_pr__nfet_01v8 ad=3.001 pd=14 as=1 ps=6 w=5 l=2
X2 NB G S B sky130_fd_pr__nfet_01v8 ad=1 pd=14 as=1 ps=6 w=5 l=2
C1 NA 0 5f
C2 NB 0 5f
.ends jover_a
