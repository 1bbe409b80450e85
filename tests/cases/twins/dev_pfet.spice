* a pfet, whose model file the cut-down folder lacks
.subckt dev_pfet NA NB G S B
X1 NA G S B sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
C1 NA NB 1f
.ends dev_pfet
