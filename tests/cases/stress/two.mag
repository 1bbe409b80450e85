magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 53 0 83 1000
rect 139 0 169 1000
rect 53 2000 83 3000
rect 139 2000 169 3000
rect 225 2000 255 3000
<< ndiff >>
rect 0 0 53 1000
rect 83 0 139 1000
rect 169 0 222 1000
rect 0 2000 53 3000
rect 83 2000 139 3000
rect 169 2000 225 3000
rect 255 2000 308 3000
<< end >>
