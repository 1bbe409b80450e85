* quad offset at equal drain currents
* ====================================================================
* quad.spice
* Systematic offset between the halves of the ringed quad
* ====================================================================

* --- Drain supply and ammeters ----------------------------------------
* With -cross 1 the lower gates sit on the other half's drain, so both
* see the drain voltage.
vdrain  mid    0      {vdd/2}
vda     mid    da     0
vdb     mid    db     0

* --- Gates ------------------------------------------------------------
* 0.7 V on the upper gates keeps the stack in moderate inversion at
* every corner, as in the pair bench.
vga     ga     0      0.7

* The sweep source is in uV, so that the crossing reads as offset_uv.
vstep   step   0      0
eoff    gb     ga     step   0   1u

* --- Device under test ------------------------------------------------
* ports: ring net, then the quad's DA GA NA SA DB GB NB SB
xdut    0 da ga na 0 db gb nb 0 quad_bench_ring

* --- Offset search ----------------------------------------------------
.control
set num_threads=1

dc vstep -2000 2000 10
let imbalance = i(vdb) - i(vda)
let last      = length(imbalance) - 1
let drain_ua  = i(vda) * 1e6

* A crossing outside the sweep prints a signed 1 V, which fails the row.
if imbalance[0] > 0
  echo "quad: B carries more current than A even at GB = GA - 2 mV"
  let offset_uv = -1e6
  print offset_uv
  quit
end
if imbalance[last] < 0
  echo "quad: B carries less current than A even at GB = GA + 2 mV"
  let offset_uv = 1e6
  print offset_uv
  quit
end

meas dc offset_uv when imbalance = 0
meas dc id_ua find drain_ua when imbalance = 0
.endc

.end
