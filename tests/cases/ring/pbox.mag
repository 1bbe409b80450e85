magic
tech sky130A
magscale 1 2
timestamp 0
<< pdiff >>
rect 0 0 200 400
<< labels >>
rlabel pdiff 0 0 200 400 0 X
port 1 nsew
<< end >>
