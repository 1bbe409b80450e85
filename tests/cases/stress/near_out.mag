magic
tech sky130A
magscale 1 10
timestamp 0
<< nmos >>
rect 2000 0 2150 5000
rect 12000 0 12150 5000
<< ndiff >>
rect 0 0 2000 5000
rect 2150 0 4150 5000
rect 10000 0 12000 5000
rect 12150 0 14190 5000
<< end >>
