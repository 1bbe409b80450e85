magic
tech sky130A
timestamp 0
<< ndiff >>
rect 0 0 20 40
<< labels >>
port 1 nsew
<< end >>
