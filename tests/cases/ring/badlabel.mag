magic
tech sky130A
timestamp 0
<< ndiff >>
rect 0 0 20 40
<< labels >>
rlabel ndiff 0 0 twenty 40 0 X
port 1 nsew
<< end >>
