magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -94 -94 294 -60
rect -94 460 294 494
rect -94 -60 -60 460
rect 260 -60 294 460
use child child_0
timestamp 0
transform 1 0 100 0 1 0
box 0 0 200 400
<< end >>
