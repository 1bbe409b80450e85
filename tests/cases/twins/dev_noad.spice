* a transistor without its drain area
.subckt dev_noad NA NB G S B
X1 NA G S B sky130_fd_pr__nfet_01v8 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
C1 NA NB 1f
.ends dev_noad
