* tvc transfer sweep
* ====================================================================
* transfer.spice
* Transfer curve of the converter
* ====================================================================

.param full=0
.param skew=0
.csparam full={full}

* --- Supply and converter -------------------------------------------
vdd    vdd   0  {vdd}
xdut   vdd 0 phi1 phi2 rst vc2a vc2b tvc

* --- Stimulus -------------------------------------------------------
* PHI1 crosses 50 % at 1.625 ns. RST is low 250 ps before the earliest
* PHI2 of the full form (-500 ps).
vrst   rst   0  pwl(0 {vdd}  0.5n {vdd}  0.75n 0)
vphi1  phi1  0  pwl(0 0  1.5n 0  1.75n {vdd})
vphi2  phi2  0  pwl(0 0  {1.5n+skew} 0  {1.75n+skew} {vdd})

* --- Sweep ----------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if full > 0
  let first = -500e-12
  let pitch = 5e-12
  let count = 201
else
  let first = -100e-12
  let pitch = 10e-12
  let count = 21
end
let skews   = vector(count)
let outputs = vector(count)

* Each run stops at the sample, 5 ns after PHI1's 50 % point, so its
* last point is the sampled output.
let k = 0
while k < count
  let point = first + k * pitch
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
wrdata transfer.dat vdiff
.endc

.end
