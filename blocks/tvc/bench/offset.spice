* tvc offset from three points
* ====================================================================
* offset.spice
* Input-referred offset of the converter
* ====================================================================

* The full form differs only in its sample count, which the caller sets.
.param full=0
.param skew=0

* --- Supply and converter -------------------------------------------
vdd    vdd   0  {vdd}
xdut   vdd 0 phi1 phi2 rst vc2a vc2b tvc

* --- Stimulus -------------------------------------------------------
vrst   rst   0  pwl(0 {vdd}  0.5n {vdd}  0.75n 0)
vphi1  phi1  0  pwl(0 0  1.5n 0  1.75n {vdd})
vphi2  phi2  0  pwl(0 0  {1.5n+skew} 0  {1.75n+skew} {vdd})

* --- Points at -10, 0 and +10 ps ------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let count   = 3
let skews   = vector(count)
let outputs = vector(count)

* Each run stops at the sample, 5 ns after PHI1's 50 % point.
let k = 0
while k < count
  let point = (k - 1) * 10e-12
  alterparam skew = $&point
  reset
  tran 10p 6.625n 0 10p
  let vdiff = v(vc2a) - v(vc2b)
  let skews[k]   = point
  let outputs[k] = vdiff[length(vdiff) - 1]
  let k = k + 1
end

* table for the post script
setplot new
let skew  = const.skews
let vdiff = const.outputs
wrdata offset.dat vdiff
.endc

.end
