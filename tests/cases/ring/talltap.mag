magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 -800 400 -80
rect 0 80 400 800
<< psubdiff >>
rect 0 -50 400 50
<< metal1 >>
rect 0 80 400 800
<< labels >>
rlabel metal1 0 80 400 800 0 X
port 1 nsew
<< end >>
