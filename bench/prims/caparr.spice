* caparr group ratio
* ====================================================================
* caparr.spice
* Capacitance ratio of the converter's capacitor groups
* ====================================================================

* --- Ports ------------------------------------------------------------
* Every port sits at 0 V DC. Each analysis raises one group's source to
* 1 V AC and keeps the others at AC ground, so the group's current counts
* its plates, its wiring and its coupling to everything else.
vc1a    c1a    0      dc 0  ac 0
vc2a    c2a    0      dc 0  ac 0
vc1b    c1b    0      dc 0  ac 0
vc2b    c2b    0      dc 0  ac 0

* --- Device under test ------------------------------------------------
* ports: the groups in drawn order, then the joined bottom plates
xdut    c1a c2a c1b c2b 0 caparr_tvc

* --- Group capacitance ------------------------------------------------
.control
set num_threads=1

* At 1 MHz a 1.5 pF group is near 100 kOhm, so a series wire R lowers
* Im(Y)/w by (wRC)^2 of C, under 1e-4 for R up to 1 kOhm.
let freq = 1e6

* drawn units per group, as in the sweep list
let units_c1a = 4
let units_c2a = 4
let units_c1b = 4
let units_c2b = 4

* A group under half of its drawn 1.5 pF has lost its plates (an open
* port, a missing device), which no ratio may hide.
let floor_pf = 0.75

* Each run keeps its figure as group_pf in its own plot. A vector named c
* would overwrite the speed of light in the constants plot, which every
* run then reads back.
alter vc1a acmag = 1
ac lin 1 $&freq $&freq
let group_pf = real(-imag(i(vc1a)) / (2 * pi * frequency)) * 1e12
set run_c1a = $curplot
alter vc1a acmag = 0

alter vc2a acmag = 1
ac lin 1 $&freq $&freq
let group_pf = real(-imag(i(vc2a)) / (2 * pi * frequency)) * 1e12
set run_c2a = $curplot
alter vc2a acmag = 0

alter vc1b acmag = 1
ac lin 1 $&freq $&freq
let group_pf = real(-imag(i(vc1b)) / (2 * pi * frequency)) * 1e12
set run_c1b = $curplot
alter vc1b acmag = 0

alter vc2b acmag = 1
ac lin 1 $&freq $&freq
let group_pf = real(-imag(i(vc2b)) / (2 * pi * frequency)) * 1e12
set run_c2b = $curplot
alter vc2b acmag = 0

* --- Figures ----------------------------------------------------------
setplot const
let c1a_pf = {$run_c1a}.group_pf
let c2a_pf = {$run_c2a}.group_pf
let c1b_pf = {$run_c1b}.group_pf
let c2b_pf = {$run_c2b}.group_pf
print c1a_pf c2a_pf c1b_pf c2b_pf

* The floor test is written so that a nan also lands on the failing
* branch, where 100 % fails the row.
let whole = (c1a_pf ge floor_pf) and (c2a_pf ge floor_pf)
let whole = whole and (c1b_pf ge floor_pf) and (c2b_pf ge floor_pf)
if whole
  let err_c2a = abs(c2a_pf / c1a_pf - units_c2a / units_c1a) / (units_c2a / units_c1a) * 100
  let err_c1b = abs(c1b_pf / c1a_pf - units_c1b / units_c1a) / (units_c1b / units_c1a) * 100
  let err_c2b = abs(c2b_pf / c1a_pf - units_c2b / units_c1a) / (units_c2b / units_c1a) * 100
  let ratio_err_pct = max(err_c2a, max(err_c1b, err_c2b))
else
  echo "caparr: a group holds less than half its drawn capacitance"
  let ratio_err_pct = 100
end
print ratio_err_pct
.endc

.end
