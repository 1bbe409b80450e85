magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 200 400
use diffbox diffbox_0
array 0 2 x 0 0 0
timestamp 0
transform 1 0 400 0 1 0
box 0 0 200 400
<< labels >>
rlabel ndiff 0 0 200 400 0 X
port 1 nsew
<< end >>
