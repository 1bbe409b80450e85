magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 200 800
<< labels >>
rlabel metal1 0 300 200 500 0 Q
port 1 nsew
<< end >>
