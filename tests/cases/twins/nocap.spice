* devices only, with the sizes that every transistor line must carry
.subckt nocap DA GA DB GB B
X0 DA GA 0 B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X1 DB GB 0 B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
.ends nocap
