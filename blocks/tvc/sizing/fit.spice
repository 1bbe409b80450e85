* nfet_01v8 sweeps for the sizing fit
* ====================================================================
* fit.spice
* DC and AC sweeps of the fitted devices
* ====================================================================

* fit.py writes the run deck, which selects the corner with .lib and
* .temp, includes the devices (one finger each, gate, drain and source
* each through its own 0 V source, bodies on b) and then this file.

* --- Bias -----------------------------------------------------------
vg  g  0  0
vd  d  0  0
vs  s  0  0
vb  b  0  0

.control
set num_threads=1
set filetype=ascii
set appendwrite

* Loop counters live in the const plot, because an analysis makes its
* own plot current and hides the vectors of the one before.

* --- Drain current, body bias 0 to 1 V ------------------------------
setplot const
let k = 0
while k < 5
  let vbody = -0.25 * k
  alter vb dc = vbody
  dc vg 0 1.8 0.03 vd 0 1.8 0.1
  write dc.raw
  setplot const
  let k = k + 1
end

* --- Capacitance matrix, 100 MHz, one terminal driven at a time -----
compose drains values 0 0.15 0.3 0.6 1.0 1.8
let ib = 0
while ib < 3
  let vsb = 0.5 * ib
  let vbody = -vsb
  alter vb dc = vbody
  let id = 0
  while id < 6
    let vds = drains[id]
    alter vd dc = vds
    let ig = 0
    while ig < 7
      let vgs = 0.3 * ig
      alter vg dc = vgs
      let drive = 0
      while drive < 3
        alter vg ac = 0
        alter vd ac = 0
        alter vs ac = 0
        if drive = 0
          alter vg ac = 1
        end
        if drive = 1
          alter vd ac = 1
        end
        if drive = 2
          alter vs ac = 1
        end
        ac lin 1 100meg 100meg
        let bias_vgs = const.vgs
        let bias_vds = const.vds
        let bias_vsb = const.vsb
        let bias_drive = const.drive
        write charge.raw
        setplot const
        let drive = drive + 1
      end
      let ig = ig + 1
    end
    let id = id + 1
  end
  let ib = ib + 1
end
echo "fit: sweeps done"
.endc
