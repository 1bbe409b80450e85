* pbox, a hand-written test input: one 1 x 2 um pdiff box
.subckt pbox X
.ends pbox
