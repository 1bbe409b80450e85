* ====================================================================
* sky130_fd_pr__nfet_01v8__tt.pm3.spice
* Cut-down nfet model cards for the twin-node tests
* ====================================================================

* Laid out as the kit's file, with round junction values written here.
* Bin 0 takes its junction width offset from dwc, bin 1 from dwj and
* bin 2 from wint; bin 2 has permod 0.  Bins 0 and 1 meet at l = 1 um.

.subckt  sky130_fd_pr__special_nfet_01v8 d g s b
+
.param  l = 1 w = 1 nf = 1.0 ad = 0 as = 0 pd = 0 ps = 0 mult = 1
xsky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8 l = {l} w = {w} nf = {nf} ad = {ad} as = {as} pd = {pd} ps = {ps}
.ends

.subckt  sky130_fd_pr__nfet_01v8 d g s b
+
.param  l = 1 w = 1 nf = 1.0 ad = 0 as = 0 pd = 0 ps = 0 mult = 1
msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l = {l} w = {w} nf = {nf} ad = {ad} as = {as} pd = {pd} ps = {ps}
.model sky130_fd_pr__nfet_01v8__model.0 nmos
* Model Flag Parameters
+ lmin = 1.0e-06 lmax = 2.0e-05 wmin = 4.2e-07 wmax = 1.0e-04
+ level = 54.0
+ version = 4.5
+ permod = 1.0
* Process Parameters
+ toxe = {4.148e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)}
+ wint = 2.0e-8
+ dwc = 1.0e-8
* Junction Parameters
+ cjs = 1.0e-3
+ cjsws = 4.0e-11
+ cjswgs = 2.0e-10
.model sky130_fd_pr__nfet_01v8__model.1 nmos
* Model Flag Parameters
+ lmin = 1.5e-07 lmax = 1.0e-06 wmin = 4.2e-07 wmax = 1.0e-04
+ level = 54.0
+ version = 4.5
+ permod = 1.0
* Process Parameters
+ toxe = {4.148e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)}
+ wint = 2.0e-8
+ dwc = 0.0
+ dwj = 5.0e-9
* Junction Parameters
+ cjs = 1.2e-3
+ cjd = 1.1e-3
+ cjsws = 5.0e-11
+ cjswgs = 2.5e-10
.model sky130_fd_pr__nfet_01v8__model.2 nmos
* Model Flag Parameters
+ lmin = 2.0e-05 lmax = 1.0e-04 wmin = 4.2e-07 wmax = 1.0e-04
+ level = 54.0
+ version = 4.5
+ permod = 0.0
* Process Parameters
+ wint = 1.0e-8
* Junction Parameters
+ cjs = 0.9e-3
+ cjsws = 3.0e-11
+ cjswgs = 1.5e-10
.ends sky130_fd_pr__nfet_01v8
