* ====================================================================
* hand.spice
* Twin nets with hand-summed capacitance
* ====================================================================

* Totals in fF:
*   DA = 0.5 (c1) + 2 (c2) + 1.25 (c3) + 100 (c5)           = 103.75
*   DB = 0.5 (c1) + 3.1 (c4) + 100 (c6)                      = 103.6
*   GA = 100 (c5) + 1.5 (c7)                                 = 101.5
*   GB = 100 (c6) + 1.5 (c8)                                 = 101.5
*   B  = 2 (c2) + 1.5 (c8)                                   = 3.5
*   0  = 1.25 (c3) + 3.1 (c4) + 1.5 (c7)                     = 5.85
* c9 joins a net to itself and adds nothing.
*
* The transistors add junctions from the cut-down models (bin 1: 1.1 and
* 1.2 fF/um2, 0.05 fF/um of sidewall, 0.25 fF/um of gate edge over a
* junction width of 1 - 2 * 0.005 = 0.99 um), in fF:
*   drain   1.1 * 0.5 + 0.05 * (3 - 0.99) + 0.25 * 0.99    = 0.898
*   source  1.2 * 0.5 + 0.05 * (3 - 0.99) + 0.25 * 0.99    = 0.948
* so DA and DB gain 0.898 each, 0 gains 1.896 and B 3.692, and the
* wiring totals above are unchanged.

.subckt hand DA GA DB GB B
x1 DA GA 0 B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
x2 DB GB 0 B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15

* between the twins
c1 DA DB 0.5f

* to the body and to ground
c2 DA B  2e-15
c3 DA 0  1.25fF
c4 DB 0
+ 3.1e-15

* gate to drain
c5 GA DA 0.1p
C6 GB DB 100f  $ upper-case name
c7 GA 0  1.5f
c8 GB B  1500a
c9 GA GA 7f
.ends hand
