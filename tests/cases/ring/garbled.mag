magic
tech sky130A
<< ndiff >>
rect 0 0 two hundred
<< end >>
