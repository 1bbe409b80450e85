* diffbox, a hand-written test input
.subckt diffbox X
.ends diffbox
