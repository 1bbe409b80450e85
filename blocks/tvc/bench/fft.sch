v {xschem version=3.4.5 file_version=1.2
* ====================================================================
* fft.sch
* Coherent FFT testbench of the converter
* ====================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Coherent FFT of a phase-modulated clock} -440 -960 0 0 0.7 0.7 {}
T {Stimulus} -440 -320 0 0 0.5 0.5 {}
T {Supply and converter} 80 -320 0 0 0.5 0.5 {}
T {Held difference and its noise} 80 260 0 0 0.5 0.5 {}
N -400 -220 -400 -190 {lab=rst}
N -400 -130 -400 -110 {lab=0}
N -400 -60 -400 -30 {lab=phi1}
N -400 30 -400 50 {lab=0}
N -400 100 -400 130 {lab=phi2}
N -400 190 -400 210 {lab=0}
N 120 -80 120 -30 {lab=vdd}
N 120 30 120 80 {lab=0}
N 400 -140 400 -100 {lab=vdd}
N 400 100 400 140 {lab=0}
N 260 -40 300 -40 {lab=phi1}
N 260 0 300 0 {lab=phi2}
N 260 40 300 40 {lab=rst}
N 500 -20 540 -20 {lab=vc2a}
N 500 20 540 20 {lab=vc2b}
N 180 380 220 380 {lab=vc2a}
N 180 420 220 420 {lab=vc2b}
N 260 340 260 370 {lab=diff}
N 260 430 260 450 {lab=0}
N 460 340 460 370 {lab=vout}
N 460 430 460 460 {lab=diff}
C {devices/code_shown.sym} -440 -880 0 0 {name=HEADER only_toplevel=true place=header value="* tvc coherent fft at 50 MS/s
* ====================================================================
* fft.spice
* SNDR, SFDR and THD of a phase-modulated clock
* ====================================================================

.param full=0
.param amp=316.2p
.param vn=309.25u
.csparam full=\{full\}
.csparam amp=\{amp\}
.csparam supply=\{vdd\}

* --- Supply, converter and stimulus ---------------------------------
* One conversion every 20 ns. The control block writes the three
* inputs period by period in place of the sources' single period.
* PHI1 crosses 50 % at 1.625 ns into each period and falls from
* 6.75 ns. PHI2 rises at PHI1 plus the skew of its conversion,
* amp sin(pi (2 M k + 1) / N) for sample k, and falls 20 ps after
* PHI1, so both inputs are low before RST rises at 7.13 ns whatever the
* skew. RST falls from 0.5 ns and is low by 0.75 ns, ahead of the
* earliest PHI2 of a 500 ps amplitude.
*
* Two corners of different sources at one instant, or a corner 5 ps
* off the 10 ps grid after a quiet stretch, can stop a long run with
* timestep too small. The sine therefore starts at a phase of pi/N, so
* that no skew is exactly zero, PHI2 falls 20 ps after PHI1 rather than
* with it, and RST rises 5 ps later than 0.5 ns after the sample.
*
* vktc adds the held-output noise of each conversion in series with the
* held difference: a gaussian value of rms vn, held for each 20 ns
* period, so vout = VC2A - VC2B + noise. vn is the transient-noise
* figure at tt (bench noise_tran, full form), which includes the reset
* noise of the switches. trrandom repeats under a fixed seed."}
C {devices/vsource.sym} 120 0 0 0 {name=vdd value="\{vdd\}"}
C {tvc.sym} 400 0 0 0 {name=xdut}
C {devices/vsource.sym} -400 -160 0 0 {name=vrst value="pwl(0 \{vdd\} 0.5n \{vdd\} 0.75n 0 7.13n 0 7.38n \{vdd\})"}
C {devices/vsource.sym} -400 0 0 0 {name=vphi1 value="pwl(0 0 1.5n 0 1.75n \{vdd\} 6.75n \{vdd\} 7n 0)"}
C {devices/vsource.sym} -400 160 0 0 {name=vphi2 value="pwl(0 0 1.5n 0 1.75n \{vdd\} 6.77n \{vdd\} 7.02n 0)"}
C {devices/vcvs.sym} 260 400 0 0 {name=ediff value=1}
C {devices/vsource.sym} 460 400 0 0 {name=vktc value="trrandom(2 20n 0 \{vn\} 0)"}
C {devices/lab_pin.sym} -400 -220 0 0 {name=lrst lab=rst}
C {devices/gnd.sym} -400 -110 0 0 {name=grst lab=0}
C {devices/lab_pin.sym} -400 -60 0 0 {name=lphi1 lab=phi1}
C {devices/gnd.sym} -400 50 0 0 {name=gphi1 lab=0}
C {devices/lab_pin.sym} -400 100 0 0 {name=lphi2 lab=phi2}
C {devices/gnd.sym} -400 210 0 0 {name=gphi2 lab=0}
C {devices/lab_pin.sym} 120 -80 0 0 {name=lvdd lab=vdd}
C {devices/gnd.sym} 120 80 0 0 {name=gvdd lab=0}
C {devices/lab_pin.sym} 400 -140 0 0 {name=ldut_vdd lab=vdd}
C {devices/gnd.sym} 400 140 0 0 {name=gdut lab=0}
C {devices/lab_pin.sym} 260 -40 0 0 {name=ldut_phi1 lab=phi1}
C {devices/lab_pin.sym} 260 0 0 0 {name=ldut_phi2 lab=phi2}
C {devices/lab_pin.sym} 260 40 0 0 {name=ldut_rst lab=rst}
C {devices/lab_pin.sym} 540 -20 0 1 {name=ldut_vc2a lab=vc2a}
C {devices/lab_pin.sym} 540 20 0 1 {name=ldut_vc2b lab=vc2b}
C {devices/lab_pin.sym} 180 380 0 0 {name=ldiff_vc2a lab=vc2a}
C {devices/lab_pin.sym} 180 420 0 0 {name=ldiff_vc2b lab=vc2b}
C {devices/lab_pin.sym} 260 340 0 0 {name=ldiff lab=diff}
C {devices/gnd.sym} 260 450 0 0 {name=gdiff lab=0}
C {devices/lab_pin.sym} 460 340 0 0 {name=lktc_vout lab=vout}
C {devices/lab_pin.sym} 460 460 0 0 {name=lktc_diff lab=diff}
C {devices/code_shown.sym} 680 -320 0 0 {name=CONTROL only_toplevel=true value="* --- Record ---------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if full > 0
  let record = 1024
  let cycles = 101
else
  let record = 16
  let cycles = 3
end

* Corners of the inputs, four a period. The warm-up conversion takes
* the skew of the record's last sample, so that the record runs on as
* if it had repeated.
let count = record + 1
let reset_edges = 0 * vector(8 * count + 2)
let phi1_edges  = 0 * vector(8 * count + 2)
let phi2_edges  = 0 * vector(8 * count + 2)
let reset_edges[1] = supply
let k = 0
while k < count
  let j = k - 1
  if k = 0
    let j = record - 1
  end
  let delay = amp * sin(pi * (2 * cycles * j + 1) / record)
  let start = k * 20e-9
  let n = 8 * k + 2

  let reset_edges[n]     = start + 0.5e-9
  let reset_edges[n + 1] = supply
  let reset_edges[n + 2] = start + 0.75e-9
  let reset_edges[n + 3] = 0
  let reset_edges[n + 4] = start + 7.13e-9
  let reset_edges[n + 5] = 0
  let reset_edges[n + 6] = start + 7.38e-9
  let reset_edges[n + 7] = supply

  let phi1_edges[n]      = start + 1.5e-9
  let phi1_edges[n + 1]  = 0
  let phi1_edges[n + 2]  = start + 1.75e-9
  let phi1_edges[n + 3]  = supply
  let phi1_edges[n + 4]  = start + 6.75e-9
  let phi1_edges[n + 5]  = supply
  let phi1_edges[n + 6]  = start + 7e-9
  let phi1_edges[n + 7]  = 0

  let phi2_edges[n]      = start + 1.5e-9 + delay
  let phi2_edges[n + 1]  = 0
  let phi2_edges[n + 2]  = start + 1.75e-9 + delay
  let phi2_edges[n + 3]  = supply
  let phi2_edges[n + 4]  = start + 6.77e-9
  let phi2_edges[n + 5]  = supply
  let phi2_edges[n + 6]  = start + 7.02e-9
  let phi2_edges[n + 7]  = 0
  let k = k + 1
end
alter @vrst[pwl]  = reset_edges
alter @vphi1[pwl] = phi1_edges
alter @vphi2[pwl] = phi2_edges

* Only the output is saved, which keeps the full form's 2 million
* points small.
save vout
let stop = record * 20e-9 + 6.7e-9
tran 10p $&stop 0 10p

* samples 5 ns after each PHI1 50 % point, warm-up left out
let held = v(vout)
set transient = $curplot
setplot new
let time = (vector(const.record) + 1) * 20e-9 + 6.625e-9
setscale time
let vdiff = interpolate(\{$transient\}.held)
let skew = const.amp * sin(pi * (2 * const.cycles * vector(const.record) + 1) / const.record)
let points = 0 * time + const.record
let bin = 0 * time + const.cycles
wrdata fft.dat skew vdiff points bin
.endc"}
