* strip, a hand-written test input: one 1 x 4 um metal1 strip
.subckt strip Q
.ends strip
