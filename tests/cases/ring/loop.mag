magic
tech sky130A
timestamp 0
<< ndiff >>
rect 0 0 20 40
use loop loop_0
timestamp 0
transform 1 0 100 0 1 0
box 0 0 20 40
<< end >>
