v {xschem version=3.4.5 file_version=1.2
* ====================================================================
* tvc.sym
* Time-to-voltage converter symbol
* ====================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PHI1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PHI2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=RST dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=VC2A dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VC2B dir=out}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
T {PHI1} -75 -47 0 0 0.2 0.2 {}
T {PHI2} -75 -7 0 0 0.2 0.2 {}
T {RST} -75 33 0 0 0.2 0.2 {}
T {VC2A} 75 -27 0 1 0.2 0.2 {}
T {VC2B} 75 13 0 1 0.2 0.2 {}
