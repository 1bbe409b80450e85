* tvc conversion and reset cycle
* ====================================================================
* cycle.spice
* Conversion and reset time of the converter
* ====================================================================

* The full form is the same window, run at every corner.
.param full=0

* --- Supply and converter -------------------------------------------
vdd    vdd   0  {vdd}
xdut   vdd 0 phi1 phi2 rst vc2a vc2b tvc

* --- Stimulus -------------------------------------------------------
* PHI1 and PHI2 cross 50 % together at 1.625 ns, the sample falls at
* 6.625 ns, both inputs are low by 7 ns and RST rises from 7.125 ns.
* RST then stays high to the end of the 40 ns window.
vrst   rst   0  pwl(0 {vdd}  0.5n {vdd}  0.75n 0  7.125n 0  7.375n {vdd})
vphi1  phi1  0  pwl(0 0  1.5n 0  1.75n {vdd}  6.75n {vdd}  7n 0)
vphi2  phi2  0  pwl(0 0  1.5n 0  1.75n {vdd}  6.75n {vdd}  7n 0)

* --- Waveforms ------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10p 40n 0 10p
wrdata cycle.dat v(vdd) v(phi1) v(rst) v(xdut.vc1a) v(xdut.vc1b) v(vc2a) v(vc2b)
.endc

.end
