magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 200 400
<< labels >>
rlabel ndiff 0 0 200 400 0 X
