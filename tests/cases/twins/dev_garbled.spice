* a transistor size that is not a number
.subckt dev_garbled NA NB G S B
X1 NA G S B sky130_fd_pr__nfet_01v8 ad=0.7x pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
C1 NA NB 1f
.ends dev_garbled
