magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 200 46
rect 240 100 1040 900
<< labels >>
rlabel metal1 0 0 200 46 0 B
port 1 nsew
<< end >>
