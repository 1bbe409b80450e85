* a width below every bin
.subckt dev_nobin NA NB G S B
X1 NA G S B sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.3 l=0.15
C1 NA NB 1f
.ends dev_nobin
