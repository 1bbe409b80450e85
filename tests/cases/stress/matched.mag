magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 53 0 83 1000
rect 139 0 169 1000
<< ndiff >>
rect 0 900 53 1000
rect 0 100 8 900
rect 42 100 53 900
rect 0 0 53 100
rect 83 900 139 1000
rect 83 100 94 900
rect 128 100 139 900
rect 83 0 139 100
rect 169 900 222 1000
rect 169 100 180 900
rect 214 100 222 900
rect 169 0 222 100
<< ndiffc >>
rect 8 100 42 900
rect 94 100 128 900
rect 180 100 214 900
<< end >>
