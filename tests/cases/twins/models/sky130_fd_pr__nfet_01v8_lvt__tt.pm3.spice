* ====================================================================
* sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice
* Model cards with junction values that can't be read
* ====================================================================

* Bin 0 gives no cjswgs, and bin 1 gives cjsws as an expression.

.subckt  sky130_fd_pr__nfet_01v8_lvt d g s b
+
.param  l = 1 w = 1 nf = 1.0 ad = 0 as = 0 pd = 0 ps = 0 mult = 1
msky130_fd_pr__nfet_01v8_lvt d g s b sky130_fd_pr__nfet_01v8_lvt__model l = {l} w = {w} nf = {nf} ad = {ad} as = {as} pd = {pd} ps = {ps}
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.0e-06 wmin = 4.2e-07 wmax = 1.0e-04
+ level = 54.0
+ permod = 1.0
+ cjs = 1.0e-3
+ cjsws = 4.0e-11
.model sky130_fd_pr__nfet_01v8_lvt__model.1 nmos
+ lmin = 1.0e-06 lmax = 2.0e-05 wmin = 4.2e-07 wmax = 1.0e-04
+ level = 54.0
+ permod = 1.0
+ cjs = 1.0e-3
+ cjsws = {4.0e-11*lvt_cj_scale}
+ cjswgs = 2.0e-10
.ends sky130_fd_pr__nfet_01v8_lvt
