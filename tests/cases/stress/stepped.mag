magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 60 0 90 1000
rect 608 0 638 1000
<< ndiff >>
rect 0 0 60 500
rect 40 500 60 1000
rect 90 0 290 1000
rect 400 0 608 1000
rect 638 0 846 1000
<< end >>
