* pair offset at equal drain currents
* ====================================================================
* pair.spice
* Systematic offset of the matched pair
* ====================================================================

* --- Drain supply and ammeters ----------------------------------------
vdrain  mid    0      {vdd/2}
vda     mid    da     0
vdb     mid    db     0

* --- Gates ------------------------------------------------------------
* 0.7 V keeps the pair in moderate inversion at every corner (60 uA to 1.1 mA).
vga     ga     0      0.7

* The sweep source is in uV, so that the crossing reads as offset_uv.
vstep   step   0      0
eoff    gb     ga     step   0   1u

* --- Device under test ------------------------------------------------
xdut    da ga db gb 0 0 pair_bench

* --- Offset search ----------------------------------------------------
.control
set num_threads=1

* The currents are smooth in GB, so the interpolated crossing of a 10 uV
* sweep agrees with a 1 uV sweep within 0.001 uV at a tenth of the time.
dc vstep -2000 2000 10
let imbalance = i(vdb) - i(vda)
let last      = length(imbalance) - 1
let drain_ua  = i(vda) * 1e6

* A crossing outside the sweep prints a signed 1 V, which fails the row.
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
.endc

.end
