* garbled, a hand-written test input
.subckt garbled X
.ends garbled
