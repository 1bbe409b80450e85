* truncated, a hand-written test input
.subckt truncated X
.ends truncated
