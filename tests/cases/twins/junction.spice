* ====================================================================
* junction.spice
* Transistor junctions summed by hand in twins_test.py
* ====================================================================

* X1 lies in bin 1 with its source lumped away (as=0 ps=0), X2 in bin 0
* with two fingers and m=3, X3 in bin 2, X4 on the border of bins 0 and
* 1, and X5 has its drain tied to the body.

.subckt junction DA SA DB SB DC SC DD SD SE G B
X1 DA G SA B sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=0.15
X2 DB G SB B sky130_fd_pr__nfet_01v8 ad=1.2 pd=12 as=2.5 ps=13
* a comment between a card and its continuation
+ w=10 l=2 nf=2 m=3 mult=4
X3 DC G SC B sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=0.5 ps=3 w=2 l=25
X4 DD G SD B sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=2 l=1
X5 B G SE B sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=2 l=1
C1 DA B 1f
.ends junction
