* plate, a hand-written test input: one 4 x 4 um metal1 plate
.subckt plate P
.ends plate
