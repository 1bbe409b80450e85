magic
tech sky130A
timestamp 0
<< checkpaint >>
rect -130 -330 1230 830
<< error_p >>
rect 0 0 10 10
<< metal1 >>
rect 1200 300 1300 400
use unit unit_0
array 0 1 100 0 2 200
timestamp 0
transform 0 1 500 1 0 300
box 0 0 100 200
<< labels >>
rlabel metal1 1200 300 1300 400 0 P
port 1 nsew
rlabel metal1 s 1200 300 1300 400 0 note
flabel metal1 1250 350 1250 350 0 FreeSans 400 0 0 0 Q
port 2 nsew
<< end >>
