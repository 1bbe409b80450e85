* ====================================================================
* pieces.spice
* An RC extraction's pieces of one net, summed by hand in twins_test.py
* ====================================================================

* VC1A comes in three pieces joined by resistors: 3 + 4 + 1.5 fF to VSS
* and 2 fF to PHI1, 10.5 fF in all; the 0.7 fF between two of its own
* pieces holds no charge.  X1's drain lands on a piece.  VC1B is one
* piece with the same 10.5 fF and the same drain.
.subckt pieces VC1A VC1B VSS PHI1
R1 VC1A VC1A__label6xt1 12.5
R2 VC1A__label6xt1 VC1A__label6xt2 3.1
C1 VC1A VSS 3f
C2 VC1A__label6xt1 VSS 4f
C3 VC1A__label6xt2 VSS 1.5f
C4 VC1A__label6xt2 PHI1__label0xt3 2f
C5 VC1A VC1A__label6xt2 0.7f
C6 VC1B VSS 8.5f
C7 VC1B PHI1 2f
X1 VC1A__label6xt2 PHI1 VSS__label5xt9 VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=0.15
X2 VC1B PHI1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=0.15
.ends pieces
