* boxed, a hand-written test input: an nfet body rail with metal1 above and below
.subckt boxed B
M1 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends boxed
