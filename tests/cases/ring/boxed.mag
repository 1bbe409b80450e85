magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 280 400 326
rect 0 200 400 246
rect 0 120 400 166
<< labels >>
rlabel metal1 0 200 400 246 0 B
port 1 nsew
<< end >>
