magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 53 0 83 1000
rect 139 0 169 1000
rect 225 0 255 1000
<< ndiff >>
rect 0 0 53 1000
rect 83 0 139 1000
rect 169 0 225 1000
rect 255 0 308 1000
<< end >>
