* tvc supply current at 50 MS/s
* ====================================================================
* supply.spice
* Average supply current of back-to-back conversions
* ====================================================================

.param full=0
.csparam full={full}

* --- Supply and converter -------------------------------------------
vdd    vdd   0  {vdd}
xdut   vdd 0 phi1 phi2 rst vc2a vc2b tvc

* --- Stimulus -------------------------------------------------------
* One conversion every 20 ns. PHI1 and PHI2 cross 50 % at 1.625 ns into
* each period and are low by 7 ns. RST rises from 7.125 ns and falls
* from 21.125 ns, 19.5 ns after PHI1, the earliest the timing allows.
vrst   rst   0  pulse({vdd} 0  1.125n 250p 250p 5.75n 20n)
vphi1  phi1  0  pulse(0 {vdd}  1.5n 250p 250p 5n 20n)
vphi2  phi2  0  pulse(0 {vdd}  1.5n 250p 250p 5n 20n)

* --- Conversions ----------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The post script averages from the second PHI1 edge to the last, so
* the run goes on past the edge that ends the last measured conversion.
if full > 0
  tran 10p 342n 0 10p
else
  tran 10p 62n 0 10p
end
wrdata supply.dat v(vdd) v(phi1) i(vdd)
.endc

.end
