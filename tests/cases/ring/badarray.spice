* badarray, a hand-written test input
.subckt badarray X
.ends badarray
