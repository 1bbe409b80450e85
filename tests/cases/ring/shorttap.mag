magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 200 100
<< psubdiff >>
rect 0 -160 200 -110
<< metal1 >>
rect 0 0 200 100
<< labels >>
rlabel metal1 0 0 200 100 0 X
port 1 nsew
<< end >>
