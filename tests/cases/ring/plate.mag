magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 800 800
<< labels >>
rlabel metal1 300 300 500 500 0 P
port 1 nsew
<< end >>
