* pair offset at equal drain currents
* ====================================================================
* pair.spice
* Systematic offset of the matched pair
* ====================================================================

* --- Drain supply and ammeters ----------------------------------------
* pair_bench (nf 16) carries the locked row; pair_bench_nf2 and
* pair_bench_nf4 give the same figure for the shortest ABBA orders.
vdrain  mid    0      {vdd/2}
vda     mid    da     0
vdb     mid    db     0
vda2    mid    da2    0
vdb2    mid    db2    0
vda4    mid    da4    0
vdb4    mid    db4    0

* --- Gates ------------------------------------------------------------
* 0.7 V keeps the pair in moderate inversion at every corner (60 uA to 1.1 mA).
vga     ga     0      0.7

* The sweep source is in uV, so that the crossing reads as offset_uv.
vstep   step   0      0
eoff    gb     ga     step   0   1u

* --- Devices under test -----------------------------------------------
xdut    da  ga db  gb 0 0 pair_bench
xdut2   da2 ga db2 gb 0 0 pair_bench_nf2
xdut4   da4 ga db4 gb 0 0 pair_bench_nf4

* --- Offset search ----------------------------------------------------
.control
set num_threads=1

* The currents are smooth in GB, so the interpolated crossing of a 10 uV
* sweep agrees with a 1 uV sweep within 0.001 uV at a tenth of the time.
* A crossing outside the sweep prints a signed 1 V, which fails the row.
dc vstep -2000 2000 10
let last      = length(v(step)) - 1
let drain_ua  = i(vda) * 1e6
let imbalance = i(vdb) - i(vda)
let imbalance2 = i(vdb2) - i(vda2)
let imbalance4 = i(vdb4) - i(vda4)

if imbalance[0] > 0
  echo "pair: B carries more current than A even at GB = GA - 2 mV"
  let offset_uv = -1e6
  print offset_uv
  quit
end
if imbalance[last] < 0
  echo "pair: B carries less current than A even at GB = GA + 2 mV"
  let offset_uv = 1e6
  print offset_uv
  quit
end
meas dc offset_uv when imbalance = 0
meas dc id_ua find drain_ua when imbalance = 0

let offset2_uv = -1e6
if imbalance2[last] < 0
  let offset2_uv = 1e6
end
if imbalance2[0] > 0 or imbalance2[last] < 0
  print offset2_uv
else
  meas dc offset2_uv when imbalance2 = 0
end
let offset4_uv = -1e6
if imbalance4[last] < 0
  let offset4_uv = 1e6
end
if imbalance4[0] > 0 or imbalance4[last] < 0
  print offset4_uv
else
  meas dc offset4_uv when imbalance4 = 0
end
.endc

.end
