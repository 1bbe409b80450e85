* ====================================================================
* finger.spice
* Two nfet fingers for the ngspice junction comparison
* ====================================================================

* X1 is one finger as Magic writes it in the quads.  X2 has no drain
* area and a drain perimeter equal to its gate edge, so that only the
* gate-edge sidewall is left on its drain.

.subckt finger D1 G1 S1 B1 D2 G2 S2 B2
X1 D1 G1 S1 B1 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X2 D2 G2 S2 B2 sky130_fd_pr__nfet_01v8 ad=0 pd=5 as=0.7 ps=5.28 w=5 l=0.15
.ends finger
