* nested, a hand-written test input
.subckt nested X
.ends nested
