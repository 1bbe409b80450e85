* bodynarrow, a hand-written test input: an nfet body rail beside and below a 2 um strip
.subckt bodynarrow B
M1 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends bodynarrow
