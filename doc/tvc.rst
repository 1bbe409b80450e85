.. ====================================================================
.. tvc.rst
.. Datasheet of the time-to-voltage converter
.. ====================================================================

===========================================
Time-to-voltage converter, datasheet
===========================================

1 Circuit
---------

The converter turns the time between two rising edges, PHI1 and PHI2,
into a held differential voltage VC2A - VC2B. It is the time-amplifier
based converter of *A Study of Time Amplifiers and Time-to-Voltage
Converters for Data Conversion Applications* (section 4.3), drawn for
the 1.8 V core devices of SKY130.

The circuit holds two equal halves. In half A, C1A is precharged to VDD
and C2A discharged to VSS while RST is high. The edge PHI1 turns on M1,
and charge flows from C1A through M1 and M2 into C2A. The gate of M2 is
VC1B, the top of the other half's C1, and the gate of M4 is VC1A, so the
half that starts first pulls the other half's throttle gate down and the
later half moves less charge. With C1 = C2 both halves cut off together
(section 5), and the held difference is read 5 ns after PHI1.

The devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - device
     - role
     - size
   * - M1, M3
     - input switches, gates PHI1 and PHI2
     - nfet_01v8, 32 fingers of 5 um, 0.15 um
   * - M2, M4
     - cross-coupled throttles, gates VC1B and VC1A
     - nfet_01v8, 8 fingers of 5 um, 1 um
   * - C1A, C2A, C1B, C2B
     - charge storage, bottom plate on VSS
     - cap_mim_m3_1, four units of 13.53 x 13.53 um each (1.5 pF; three
       units of 15.66 um until the capacitor array was drawn)
   * - MP1, MP2
     - precharge of C1 to VDD, gate RSTB, with a half-width dummy on the
       capacitor side gated by RST
     - pfet_01v8, 16 um, 0.15 um
   * - MN1, MN2
     - discharge of C2 to VSS, gate RST, with a half-width dummy on the
       capacitor side gated by RSTB
     - nfet_01v8, 5 um, 0.15 um
   * - MRI
     - reset driver, RST to RSTB
     - pfet_01v8 5 um and nfet_01v8 2.5 um, 0.15 um

M1 to M4 are drawn by the quad primitive (``-nf 32 -nf2 8 -l 0.15
-l2 1``), swept and signed off in the primitive library as quad_tvc, and
the capacitors by the caparr primitive as caparr_tvc. The schematic is
blocks/tvc/tvc.sch, drawn in xschem with the kit's device symbols and
netlisted by ``make tvc``, which also assembles the layout (section 9).

2 Ports
-------

The ports are listed below in the subcircuit's order. VC1A, VC1B, NA and
NB are named inner nodes that benches may probe.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - VDD
     - supply
     - 1.8 V core supply
   * - VSS
     - supply
     - ground
   * - PHI1
     - input
     - rising input edge of half A, 250 ps ramp from 0 to VDD
   * - PHI2
     - input
     - rising input edge of half B, the same ramp
   * - RST
     - input
     - high closes the precharge and discharge switches
   * - VC2A
     - output
     - held charge of half A
   * - VC2B
     - output
     - held charge of half B, read as VC2A - VC2B

3 Timing
--------

One conversion takes one 20 ns period at 50 MS/s. The inputs must be low
while RST is high, because a high input with the switches closed joins
VDD to VSS through MP, M1, M2 and MN. The table gives the events of a
conversion, timed from PHI1's 50 % point.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - event
     - time from PHI1
   * - PHI2 rises
     - -500 to +500 ps
   * - VC2A - VC2B is sampled
     - 5 ns
   * - PHI1 and PHI2 fall
     - after the sample, both low by 5.5 ns plus the input skew
   * - RST rises
     - 0.5 ns after the sample
   * - RST falls
     - early enough for the next input edge, at 19.5 ns at the earliest

4 Sizing
--------

4.1 Charge conservation
~~~~~~~~~~~~~~~~~~~~~~~

The sizing model in blocks/tvc/sizing/model.py applies the charge
argument of the thesis (section 4.4.1) in sympy. Per half, C1 VC1 +
C2 VC2 stays at C1 VDD. With C1 = C2 this gives VC1A = VDD - VC2A, so the
gate-source voltages of M2 and M4 are both VDD - VC2A - VC2B and the two
cutoff conditions are one equation. Both halves stop together when VC2A
+ VC2B = VDD - Vt. A half that settles alone reaches C1 VDD / (C1 + C2)
= VDD/2, the other half then stops at VDD/2 - Vt, and the output
saturates at Vt. With C1 unlike C2 the two gate voltages differ by
(C2 - C1)(VC2A - VC2B)/C1 and the halves no longer stop together. Each
result is checked symbolically when the script runs.

4.2 Transfer model
~~~~~~~~~~~~~~~~~~

The transfer model integrates three nodes a half (C1, the inner node and
C2) with M1 and M2 in series, M1's gate following the 250 ps ramp and
M2's gate on the other half's C1. The device currents are a smooth
weak-to-strong inversion form with body effect and DIBL, fitted by
blocks/tvc/sizing/fit.py to DC sweeps of the kit's models at each of the
seven corners, for finger widths of 1 to 10 um and lengths of 0.15 to
4 um. The gate and junction capacitances come from AC runs of the kit's
devices over a grid of biases, and the capacitor scale of each corner
from one MIM unit. The fitted values are stored in
blocks/tvc/sizing/params.json, generated by fit.py. No value was fitted
to a transient of the converter. Three ways of attaching the device
capacitances (to ground, split evenly, and the kit's full capacitance
matrix) were compared against the converter's transient before the full
matrix was kept, because it is the physical form. That one structural
choice was therefore made with the transient in view.

Each throttle's full matrix is stamped on its own nodes, so its gate row
and column belong to the other half's C1. The throttle's gate charge
therefore couples the halves as it does in the circuit, which matters
once the throttle is long. The model prints the gate capacitance that
M2 puts on C1B when a conversion starts (gate_pf): 0.34 pF at 16 x 5 um /
0.5 um, 0.33 pF at 8 x 5 um / 1 um and 1.28 pF at 16 x 5 um / 2 um at tt.

The mismatch share of the offset is 3 sqrt(2) sigma_Vt S / G. The model
reads sigma_Vt from the kit's mismatch parameter of nfet_01v8 with its
length and width factors (1.50 mV at 16 x 5 um / 0.15 um, 0.62 mV at
16 x 5 um / 0.5 um, 0.57 mV at 8 x 5 um / 1 um), and finds S, the output
shift per volt of M2's threshold, by moving that threshold in the model.

The table compares the model with the schematic at three points. The
first is the plan's feasibility point (16 x 5 um / 0.15 um throughout,
1 pF), simulated with signoff on the first netlist of the converter. The
second is the first study's choice (section 4.3) and the third the
chosen design of the throttle study (section 4.7), from their runs of
``signoff sim``. The model's figures come from ``python3
blocks/tvc/sizing/model.py`` with the same sizes.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - point and corner
     - model gain (mV/ps)
     - simulated gain (mV/ps)
     - model offset share (ps)
   * - feasibility point, tt
     - 2.606
     - 2.593
     - 5.45
   * - feasibility point, ss_hot
     - 2.372
     - 2.408
     - 5.67
   * - feasibility point, ff_hot
     - 2.026
     - 1.999
     - 6.10
   * - first study's choice, tt
     - 2.018
     - 2.043
     - 3.05
   * - first study's choice, ss_hot
     - 1.651
     - 1.693
     - 3.50
   * - first study's choice, ff_hot
     - 1.793
     - 1.811
     - 3.25
   * - chosen design, tt
     - 1.196
     - 1.163
     - 4.46
   * - chosen design, ss_hot
     - 0.874
     - 0.861
     - 5.44
   * - chosen design, ff_hot
     - 1.052
     - 1.051
     - 4.74

The model lies within 3 % of the schematic at these points.
tests/sizing_test.py holds it within 25 % of a fresh simulation at the
feasibility point and at the chosen design, where it gives 1.196 mV/ps
against 1.162 mV/ps at tt (2.9 % high). The mismatch share agrees with
the 30-sample runs (5.36 ps against 5.45 ps, 3.16 ps against 3.05 ps,
and 4.72 ps against 4.46 ps).

4.3 First study
~~~~~~~~~~~~~~~

blocks/tvc/sizing/study.py runs the four benches through ``signoff sim
--schematic`` at all seven corners for each candidate, and the offset
bench with 30 mismatch samples at tt. Each candidate is the netlisted
schematic with its sizes replaced. The capacitance was swept from 0.25
to 4 pF, and the widths and lengths of M1/M3 and of M2/M4 separately,
before combinations of the promising changes. The area is the plan's
estimate: the capacitor plates at 2 fF/um2 with 5 % for spacing, 600 um2
for the strip and routing, the quad and its ring scaled from 400 um2 by
gate area, and 300 um2 for the switches and driver.

The table gives every candidate, from ``python3
blocks/tvc/sizing/study.py --jobs 4`` at commit 6229cf4. The least gain,
largest INL, cycle and reset are the worst of the seven corners, and
the offset is the larger magnitude of mean - 3 sigma and mean + 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 10 8 8 8 8 8

   * - candidate
     - sizes (um)
     - least gain (mV/ps)
     - largest INL (%), corner
     - INL at ss_hot (%)
     - offset 3 sigma (ps)
     - cycle (ns)
     - reset (ns)
     - area (um2)
   * - base
     - C 1 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.15, MP 6.4, MN 2
     - 1.98
     - 1.44 ss_hot
     - 1.44
     - 5.36
     - 11.4
     - 5.82
     - 3400
   * - c0p25
     - C 0.25 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.15, MP 6.4, MN 2
     - 1.26
     - 3.73 ff_cold
     - 0.36
     - 6.98
     - 8.1
     - 2.47
     - 1825
   * - c0p5
     - C 0.5 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.15, MP 6.4, MN 2
     - 1.72
     - 2.22 ff_cold
     - 0.89
     - 5.74
     - 9.2
     - 3.59
     - 2350
   * - c2
     - C 2 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.15, MP 6.4, MN 2
     - 1.88
     - 1.42 tt_hot
     - 1.41
     - 5.77
     - 15.9
     - 10.25
     - 5500
   * - c3
     - C 3 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.15, MP 6.4, MN 2
     - 1.60
     - 1.29 tt_hot
     - 1.12
     - 6.46
     - 20.3
     - 14.64
     - 7600
   * - c4
     - C 4 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.15, MP 6.4, MN 2
     - 1.35
     - 1.14 ss_cold
     - 0.85
     - 7.23
     - 24.6
     - 19.02
     - 9700
   * - m1nf8
     - C 1 pF, M1 8 x 5 / 0.15, M2 16 x 5 / 0.15, MP 6.4, MN 2
     - 1.79
     - 1.63 tt_hot
     - 1.61
     - 6.01
     - 11.4
     - 5.74
     - 3300
   * - m1nf32
     - C 1 pF, M1 32 x 5 / 0.15, M2 16 x 5 / 0.15, MP 6.4, MN 2
     - 1.93
     - 1.47 ff_cold
     - 0.98
     - 5.16
     - 11.6
     - 5.99
     - 3600
   * - m1l0p3
     - C 1 pF, M1 16 x 5 / 0.3, M2 16 x 5 / 0.15, MP 6.4, MN 2
     - 1.88
     - 2.11 tt_hot
     - 1.88
     - 5.00
     - 11.4
     - 5.83
     - 3470
   * - m2nf8
     - C 1 pF, M1 16 x 5 / 0.15, M2 8 x 5 / 0.15, MP 6.4, MN 2
     - 1.97
     - 1.23 ss_hot
     - 1.23
     - 7.56
     - 10.9
     - 5.25
     - 3300
   * - m2nf32
     - C 1 pF, M1 16 x 5 / 0.15, M2 32 x 5 / 0.15, MP 6.4, MN 2
     - 1.72
     - 1.75 ss_hot
     - 1.75
     - 4.31
     - 12.6
     - 6.93
     - 3600
   * - m2l0p3
     - C 1 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.3, MP 6.4, MN 2
     - 2.02
     - 1.32 ss_hot
     - 1.32
     - 3.90
     - 12.2
     - 6.58
     - 3470
   * - m2l0p5
     - C 1 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.5, MP 6.4, MN 2
     - 1.83
     - 1.35 ss_hot
     - 1.35
     - 3.39
     - 13.2
     - 7.59
     - 3563
   * - m2l1
     - C 1 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 1, MP 6.4, MN 2
     - 1.32
     - 1.29 ss_cold
     - 0.91
     - 3.46
     - 15.8
     - 10.22
     - 3795
   * - sw
     - C 1 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.15, MP 9.6, MN 3
     - 1.97
     - 1.43 ss_hot
     - 1.43
     - 5.38
     - 9.5
     - 3.84
     - 3400
   * - q32
     - C 1 pF, M1 32 x 5 / 0.15, M2 32 x 5 / 0.15, MP 9.6, MN 3
     - 1.73
     - 2.18 ff_cold
     - 0.90
     - 4.05
     - 10.3
     - 4.68
     - 3800
   * - q32l0p3
     - C 1 pF, M1 32 x 5 / 0.15, M2 32 x 5 / 0.3, MP 9.6, MN 3
     - 1.80
     - 2.63 ff_cold
     - 1.22
     - 3.10
     - 11.3
     - 5.69
     - 3940
   * - q32l0p5
     - C 1 pF, M1 32 x 5 / 0.15, M2 32 x 5 / 0.5, MP 9.6, MN 3
     - 1.63
     - 1.80 ss_hot
     - 1.80
     - 2.87
     - 12.7
     - 7.04
     - 4126
   * - w10
     - C 1 pF, M1 16 x 10 / 0.15, M2 16 x 10 / 0.15, MP 9.6, MN 3
     - 1.75
     - 1.93 ff_hot
     - 0.43
     - 4.05
     - 10.3
     - 4.69
     - 3800
   * - w10l0p3
     - C 1 pF, M1 16 x 10 / 0.15, M2 16 x 10 / 0.3, MP 9.6, MN 3
     - 1.79
     - 2.48 ff_cold
     - 0.95
     - 2.96
     - 11.3
     - 5.69
     - 3940
   * - w10l0p5
     - C 1 pF, M1 16 x 10 / 0.15, M2 16 x 10 / 0.5, MP 9.6, MN 3
     - 1.63
     - 1.54 ss_hot
     - 1.54
     - 2.77
     - 12.7
     - 7.04
     - 4126
   * - w10l0p5c2
     - C 2 pF, M1 16 x 10 / 0.15, M2 16 x 10 / 0.5, MP 12.8, MN 4
     - 1.82
     - 1.26 ss_hot
     - 1.26
     - 2.32
     - 12.9
     - 7.23
     - 6226
   * - l0p3sw
     - C 1 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.3, MP 12.8, MN 4
     - 2.00
     - 1.36 ff_cold
     - 1.31
     - 3.92
     - 8.8
     - 3.17
     - 3470
   * - l0p4sw
     - C 1 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.4, MP 12.8, MN 4
     - 1.90
     - 1.37 ss_hot
     - 1.37
     - 3.59
     - 9.1
     - 3.43
     - 3516
   * - c1p5l0p3
     - C 1.5 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.3, MP 12.8, MN 4
     - 1.79
     - 1.21 ss_hot
     - 1.21
     - 3.98
     - 9.9
     - 4.24
     - 4520
   * - c2l0p3
     - C 2 pF, M1 16 x 5 / 0.15, M2 16 x 5 / 0.3, MP 12.8, MN 4
     - 1.58
     - 1.10 tt_hot
     - 1.07
     - 4.16
     - 10.9
     - 5.30
     - 5570
   * - m1nf32l0p3
     - C 1 pF, M1 32 x 5 / 0.15, M2 16 x 5 / 0.3, MP 12.8, MN 4
     - 1.97
     - 1.78 ff_cold
     - 1.00
     - 3.72
     - 8.9
     - 3.25
     - 3670
   * - m1nf32l0p5
     - C 1 pF, M1 32 x 5 / 0.15, M2 16 x 5 / 0.5, MP 12.8, MN 4
     - 1.83
     - 1.18 ss_hot
     - 1.18
     - 3.21
     - 9.4
     - 3.75
     - 3763
   * - m1nf24l0p3
     - C 1 pF, M1 24 x 5 / 0.15, M2 16 x 5 / 0.3, MP 12.8, MN 4
     - 2.00
     - 1.61 ff_cold
     - 1.12
     - 3.78
     - 8.8
     - 3.21
     - 3570
   * - m1nf32l0p3c1p5
     - C 1.5 pF, M1 32 x 5 / 0.15, M2 16 x 5 / 0.3, MP 12.8, MN 4
     - 1.92
     - 1.06 ss_hot
     - 1.06
     - 3.72
     - 9.9
     - 4.30
     - 4720
   * - m1nf32l0p4c1p5
     - C 1.5 pF, M1 32 x 5 / 0.15, M2 16 x 5 / 0.4, MP 12.8, MN 4
     - 1.80
     - 1.08 ss_hot
     - 1.08
     - 3.35
     - 10.2
     - 4.55
     - 4766
   * - m1nf32l0p5c1p5
     - C 1.5 pF, M1 32 x 5 / 0.15, M2 16 x 5 / 0.5, MP 12.8, MN 4
     - 1.69
     - 1.03 ss_hot
     - 1.03
     - 3.16
     - 10.4
     - 4.79
     - 4813
   * - m1nf32l0p3c2
     - C 2 pF, M1 32 x 5 / 0.15, M2 16 x 5 / 0.3, MP 12.8, MN 4
     - 1.75
     - 1.02 ss_hot
     - 1.02
     - 3.86
     - 11.0
     - 5.37
     - 5770

4.4 What sets INL at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The residual from the least-squares line has a cubic shape whose sign
changes across the corners. At ss_hot the ends of the transfer fall short
of the line (compression), while at ff_cold they overshoot it
(expansion, from the regenerative cross-coupling). A design that moves
one of these toward zero tends to move the other away, so the largest
INL is the balance of the two.

At ss_hot the compression is set by the drive of the input switches M1
and M3 during the 250 ps ramp. Doubling M1's fingers from 16 to 32 cut
the INL at ss_hot from 1.44 to 0.98 %, halving them raised it to 1.61 %,
and doubling M1's length raised it to 1.88 %. The capacitance alone does
not buy linearity at ss_hot: from 0.5 to 3 pF it stayed between 0.89 and
1.44 % and did not fall steadily. A stronger M1 on its own, however,
raises the gain and the expansion at ff_cold (1.47 % for 32 fingers of
M1). Lengthening M2 and M4 lowers the gain at the fast corners and so
pays for the stronger input switches, and a larger capacitor slows the
transfer further, which trims the fast-corner expansion and the slow-
corner compression together.

4.5 Throttle study
~~~~~~~~~~~~~~~~~~

The first study's choice (M2/M4 at 16 fingers of 5 um / 0.5 um) gives
about 2 mV/ps, which compresses the stretch input of 316 ps to 20 dB
SNDR (section 7.2). The throttles set how fast charge leaves C1, so they
were swept for a lower gain. blocks/tvc/sizing/throttle.py changes the
length of M2/M4 from 0.5 to 4 um together with the finger count, at
C = 1.5 pF and with M1/M3 at 32 fingers, and runs each candidate through
the procedures of study.py.

A longer throttle loads the other half's C1 with its gate, 8.3 fF/um2
over its area (0.33 pF at 8 x 5 um / 1 um, 1.3 pF at 16 x 5 um / 2 um).
While the switches reset, M2's channel is on, so the same gate also loads
C2. The precharge and discharge switches and the reset driver are
therefore scaled from the first study's sizes (MP 12.8 um, MN 4 um,
driver 4 and 2 um) by the node load C plus that gate, times a margin of
1.25, which brings the first study's 4.79 ns reset at ss_hot near 3.9 ns.
From L = 2 um the reset came out 0.3 to 2.6 ns slower than that at
ss_hot, and the refinement takes a margin of 1.5 there. The dummy switches stay at half
width.

Each candidate takes three ``signoff sim`` runs on its schematic, 73
ngspice runs in all. The short forms of transfer, offset, cycle, supply
and fft at the seven corners give the gain, INL, cycle, supply and the
fft bench's SNDR at -10 dB with its own noise source. The full transfer
(``--at full=1``) at the seven corners gives the output limit, the
largest magnitude of VC2A - VC2B within +-500 ps, and the SNDR at -10 dB
by the static method of section 8.1 (N = 1024, M = 101, 246.7 uV of
noise). The offset bench gives mean -+ 3 sigma over 30 samples at tt.
The area is the first study's estimate, with the 300 um2 of switches and
driver scaled by their total width where it exceeds the first study's.
A candidate counts only with a gain of at least 0.8 mV/ps and a cycle of
at most 10 ns at its worst corner. At most four ngspice runs ran at once,
two candidates side by side with ``-j 2`` each.

The coarse pass took lengths of 1 to 4 um at two W/L of the throttle, 40
(16 x 5 um / 2 um) and 20, beside the first study's throttle with the new
switches (ref). The refinement tried W/L between 30 and 40 near 1 um,
M1 at 16 fingers, and W/L of 20 to 30 with C cut to 1 pF to raise the
gain. The table gives every candidate, from the run that
blocks/tvc/sizing/throttle.md names (``python3
blocks/tvc/sizing/throttle.py --stage coarse`` at commit fde8216 and
``--stage refine`` at commit 77b0f5b, 17 candidates, 1,241 ngspice runs,
26 min on four ngspice jobs). throttle.csv beside it holds every corner.
Each figure is the worst of the seven corners, and the offset is the
larger magnitude of mean - 3 sigma and mean + 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 12 22 9 9 8 8 8 10 8 8

   * - candidate
     - sizes (um)
     - least gain (mV/ps), corner
     - greatest gain (mV/ps)
     - largest INL (%)
     - offset 3 sigma (ps)
     - cycle (ns)
     - least SNDR, static / fft (dB)
     - area (um2)
     - counts
   * - ref
     - M2 16 x 5 / 0.5, MP 16, MN 5
     - 1.687 ss_hot
     - 2.257
     - 1.03
     - 3.16
     - 9.46
     - 19.47 / 19.50
     - 4888
     - yes
   * - l1nf8
     - M2 8 x 5 / 1, MP 16, MN 5
     - 0.861 ss_hot
     - 1.462
     - 0.53
     - 4.72
     - 9.40
     - 24.93 / 24.94
     - 4823
     - yes, chosen
   * - l1nf4
     - M2 4 x 5 / 1, MP 14.6, MN 4.6
     - 0.546 ss_hot
     - 1.001
     - 0.39
     - 8.53
     - 9.18
     - 27.51 / 27.53
     - 4642
     - no
   * - l2nf16
     - M2 16 x 5 / 2, MP 24.7, MN 7.8
     - 0.776 ss_hot
     - 1.275
     - 0.48
     - 3.67
     - 10.28
     - 24.17 / 24.19
     - 5791
     - no
   * - l2nf8
     - M2 8 x 5 / 2, MP 18.9, MN 6
     - 0.554 ss_hot
     - 1.050
     - 0.17
     - 5.08
     - 9.79
     - 29.23 / 29.23
     - 5125
     - no
   * - l3nf24
     - M2 24 x 5 / 3, MP 39.2, MN 12.3
     - 0.641 ss_hot
     - 0.944
     - 0.52
     - 4.05
     - 11.17
     - 23.49 / 23.52
     - 7359
     - no
   * - l3nf12
     - M2 12 x 5 / 3, MP 26.2, MN 8.2
     - 0.537 ss_hot
     - 0.970
     - 0.39
     - 4.52
     - 10.68
     - 29.89 / 29.90
     - 5909
     - no
   * - l4nf32
     - M2 32 x 5 / 4, MP 59.5, MN 18.6
     - 0.523 ss_hot
     - 0.690
     - 0.50
     - 4.65
     - 12.08
     - 24.45 / 24.48
     - 9526
     - no
   * - l4nf16
     - M2 16 x 5 / 4, MP 36.3, MN 11.4
     - 0.497 ss_hot
     - 0.833
     - 0.57
     - 4.55
     - 11.62
     - 30.73 / 30.74
     - 6993
     - no
   * - l1nf7
     - M2 7 x 5 / 1, MP 15.7, MN 4.9
     - 0.793 ss_hot
     - 1.373
     - 0.50
     - 5.24
     - 9.34
     - 25.48 / 25.50
     - 4779
     - no
   * - l1p5nf10
     - M2 10 x 5 / 1.5, MP 18.6, MN 5.8
     - 0.762 ss_hot
     - 1.335
     - 0.43
     - 4.21
     - 9.72
     - 25.94 / 25.94
     - 5103
     - no
   * - l0p75nf6
     - M2 6 x 5 / 0.75, MP 14.8, MN 4.7
     - 0.843 ss_hot
     - 1.436
     - 0.57
     - 6.04
     - 9.22
     - 24.64 / 24.65
     - 4679
     - yes
   * - l1nf8m16
     - M1 16 x 5 / 0.15, M2 8 x 5 / 1, MP 16, MN 5
     - 0.843 ss_hot
     - 1.498
     - 0.63
     - 4.86
     - 9.35
     - 24.53 / 24.53
     - 4623
     - yes
   * - l1nf6c1
     - C 1 pF, M2 6 x 5 / 1, MP 11, MN 3.5
     - 0.911 ss_hot
     - 1.482
     - 0.52
     - 5.30
     - 9.51
     - 24.66 / 24.68
     - 3623
     - yes
   * - l2nf12
     - M2 12 x 5 / 2, MP 26.2, MN 8.2
     - 0.688 ss_hot
     - 1.211
     - 0.31
     - 4.09
     - 9.41
     - 26.51 / 26.53
     - 5560
     - no
   * - l2nf8c1
     - C 1 pF, M2 8 x 5 / 2, MP 17.5, MN 5.5
     - 0.685 ss_hot
     - 1.178
     - 0.28
     - 4.96
     - 9.44
     - 26.89 / 26.90
     - 4041
     - no
   * - l3nf12c1
     - C 1 pF, M2 12 x 5 / 3, MP 26.2, MN 8.2
     - 0.620 ss_hot
     - 0.983
     - 0.35
     - 4.91
     - 10.28
     - 26.27 / 26.28
     - 4859
     - no

Sizes not named are those of the first study's choice: C 1.5 pF, M1 32 x
5 um / 0.15 um, and a reset driver as wide as MN and half as wide (5 and
2.5 um for MN 5 um). The least SNDR lies at ff_cold for every candidate but
l1nf6c1 (tt_cold). The static method and the fft bench agree within
0.45 dB at every corner of every candidate. The coarse pass was read
again from its stored transfers (``--rescore``) after the full transfer
of each corner was matched by its exact name.

4.6 Stretch SNDR row
~~~~~~~~~~~~~~~~~~~~

No candidate that counts reaches 30 dB at every corner. The best,
l1nf8, gives 24.94 dB at ff_cold and 28.99 dB at ss_hot on the fft bench.
The row therefore stays in signoff/pending as
centra:stretch:tvc_sndr.

The SNDR at -10 dB follows the throttle's W/L more than its length. At
W/L 40 the worst corner gives 23.5 to 24.9 dB for every length from 0.75
to 4 um, and at W/L 20 it gives 27.5 dB at 1 um and 29.2, 29.9 and
30.7 dB at 2, 3 and 4 um. The worst corner is cold, where the gain is
highest, and the least gain is at ss_hot. Once the throttle rather than
the 250 ps input ramp limits the charge flow, the gain carries the
temperature dependence of the throttle's current and falls 1.6 to 1.9
times from ff_cold to ss_hot wherever the gate is small (1.34 times for
the ramp-limited ref). The
0.8 mV/ps floor at ss_hot therefore leaves about 1.4 mV/ps at ff_cold,
where the output at 316 ps reaches -25 dB THD. Apart from the large
gates, the worst-corner SNDR rises as the least gain falls: about 25 dB
near 0.8 to 0.9 mV/ps, 26 to 27 dB near 0.6 to 0.7 mV/ps, and 27.5 to
30.7 dB near 0.5 to 0.55 mV/ps, the longer throttles doing best. At a
fixed W/L, more gate area lowers the gain
through the load on the other half's C1 and buys no SNDR (l2nf16,
l3nf24 and l4nf32). Meeting 30 dB at every corner together with the
gain floor would need the gain to vary less than about 1.2 times over
the corners, which none of the throttle sizes gives.

The table records the three attempts at the row.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - attempt
     - least SNDR at -10 dB (fft bench)
     - why it does not stand
   * - Longer throttles at the same W/L of 40 (l2nf16, l3nf24, l4nf32)
     - 24.19, 23.52 and 24.48 dB at ff_cold
     - no better than L = 1 um, and the least gain falls to 0.776, 0.641
       and 0.523 mV/ps with the gate load
   * - Throttles at W/L 20 with C = 1.5 pF (l2nf8, l3nf12, l4nf16)
     - 29.23, 29.90 and 30.74 dB at ff_cold
     - l4nf16 meets 30 dB at every corner, but its least gain is
       0.497 mV/ps and its cycle 11.62 ns
   * - W/L 20 to 30 with C cut to 1 pF to raise the gain (l2nf8c1,
       l3nf12c1, l1nf6c1)
     - 26.90, 26.28 and 24.68 dB
     - least gain 0.685, 0.620 and 0.911 mV/ps, so only l1nf6c1 counts,
       and it loses the SNDR that the lower W/L bought

4.7 Choice
~~~~~~~~~~

The chosen design is candidate l1nf8, the counting candidate with the
best worst-corner SNDR. The table gives its sizes against the first
study's.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - device
     - first study
     - chosen
   * - M1, M3
     - 32 x 5 um / 0.15 um
     - 32 x 5 um / 0.15 um
   * - M2, M4
     - 16 x 5 um / 0.5 um
     - 8 x 5 um / 1 um
   * - C1A, C2A, C1B, C2B
     - 1.5 pF
     - 1.5 pF
   * - MP1, MP2 (dummies MP1D, MP2D)
     - 12.8 um (6.4 um)
     - 16 um (8 um)
   * - MN1, MN2 (dummies MN1D, MN2D)
     - 4 um (2 um)
     - 5 um (2.5 um)
   * - MRP, MRN
     - 4 um, 2 um
     - 5 um, 2.5 um

C was provisional until the extracted caparr and converter confirmed it
(section 9.5: every binding row is met after extraction at 1.5 pF).
The table states each row's margin on the schematic, from ``signoff run
signoff/tvc.toml`` at commit 762acfe, against the specification and the
plan's budgets.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - row
     - schematic, worst corner
     - limit and budget
     - margin
   * - gain
     - 0.861 mV/ps at ss_hot
     - at least 0.4, budget 0.8 after extraction
     - 2.15 times the limit; 0.061 mV/ps (8 %) above the budget, which
       extraction must not take
   * - INL
     - 0.53 % at ss_cold (full form 0.57 %)
     - at most 2 %, budget 1 % on the schematic
     - 3.8 times under the limit, inside the budget at every corner
   * - offset
     - under 1e-7 ps
     - within +-10 ps
     - the schematic has no systematic offset
   * - offset, 30 samples
     - -4.60 to +4.72 ps at tt
     - within +-10 ps, budget 8 ps in all
     - 2.1 times under the limit; 3.3 ps of the budget left for layout
       and capacitors
   * - cycle
     - 9.40 ns at ss_hot, reset 3.78 ns
     - at most 20 ns, reset budget 5 ns
     - 2.1 times under the limit, reset 1.22 ns inside its budget
   * - supply
     - 144.4 uA at ss_hot
     - at most 1000 uA
     - 6.9 times under the limit
   * - area (estimate)
     - 4,823 um2
     - at most 10,000, stretch 5,000
     - 2.07 times under the limit, 177 um2 under the stretch row

Every binding row keeps at least 2 times its limit on the schematic, but
gain, offset, cycle and area keep less than 2.2 times. The gain is the
tightest against the plan, because the budget of 0.8 mV/ps after
extraction leaves 8 % for the layout. The offset's M2/M4 share grows as
the gain falls, and the model gives 4.46 ps of the 4.72 ps at tt.

5 Schematic results
-------------------

The table gives every row at every corner on the schematic with the
chosen sizes, from ``signoff run signoff/tvc.toml`` at commit 762acfe
(short forms of the benches). The offset with 30 mismatch samples is run
at tt only, as the specification states.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 14 14 14

   * - corner
     - gain (mV/ps)
     - INL (%)
     - offset (ps)
     - cycle (ns)
     - supply (uA)
   * - tt
     - 1.163
     - 0.422
     - 1.1e-10
     - 8.63
     - 130.6
   * - tt_cold
     - 1.343
     - 0.429
     - 5.2e-12
     - 8.47
     - 126.3
   * - tt_hot
     - 0.964
     - 0.370
     - 1.4e-09
     - 8.84
     - 136.2
   * - ss_cold
     - 1.214
     - 0.528
     - 1.8e-10
     - 9.01
     - 134.2
   * - ss_hot
     - 0.861
     - 0.332
     - 2.7e-08
     - 9.40
     - 144.4
   * - ff_cold
     - 1.462
     - 0.278
     - 2.1e-11
     - 8.00
     - 118.8
   * - ff_hot
     - 1.051
     - 0.386
     - 3.8e-10
     - 8.80
     - 128.4

The offset over 30 mismatch samples at tt runs from -4.60 to +4.72 ps
(mean -+ 3 sigma), against the specification's +-10 ps.

The table gives the SNDR at -10 dB (316.2 ps) at every corner, from the
fft bench's short form in the same run (246.7 uV of noise) and by the
static method on the full transfer of the throttle study, with the
output limit of that transfer.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18

   * - corner
     - SNDR, fft bench (dB)
     - SNDR, static (dB)
     - THD, fft bench (dB)
     - output limit (mV)
   * - tt
     - 26.21
     - 26.21
     - -26.21
     - 410.4
   * - tt_cold
     - 24.99
     - 24.97
     - -24.99
     - 450.6
   * - tt_hot
     - 27.90
     - 27.88
     - -27.90
     - 361.8
   * - ss_cold
     - 25.13
     - 25.11
     - -25.13
     - 411.7
   * - ss_hot
     - 28.99
     - 28.96
     - -28.99
     - 333.6
   * - ff_cold
     - 24.94
     - 24.93
     - -24.95
     - 486.1
   * - ff_hot
     - 27.15
     - 27.13
     - -27.16
     - 384.2


6 Benches
---------

Each bench is an xschem testbench under blocks/tvc/bench/, netlisted by
``make tvc`` into a plain ngspice deck that signoff runs as it is, and
each has one post script under blocks/tvc/post/ that turns the data the
deck writes into figures. Every deck starts from reset through the
operating point, caps the step at 10 ps and runs one thread. The table
gives what each bench prints and how many transients its short form runs
at one corner.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - bench
     - figures
     - short form
     - transients at one corner
   * - transfer
     - gain_mv_per_ps, inl_pct, sat_mv
     - skew from -100 to +100 ps in 10 ps steps
     - 21
   * - offset
     - offset_ps
     - zero crossing from skews of -10, 0 and +10 ps
     - 3 (90 for 30 samples)
   * - cycle
     - cycle_ns, reset_ns
     - one conversion and reset in a 40 ns window
     - 1
   * - supply
     - iavg_ua
     - one warm-up and two measured conversions at 50 MS/s
     - 1
   * - fft
     - sndr_db, sfdr_db, thd_db, signal_mv, distortion_mv, noise_mv
     - 16 continuous conversions (M = 3) after one warm-up
     - 1 (17 conversions)
   * - noise
     - vn_uv, ktc_uv, noise_ratio, ktc_agrees
     - the transfer at zero skew, an AC run for the node capacitances and
       .noise at the forced bias
     - 1
   * - noise_tran
     - rc_vn_uv, rc_ktc_uv, rc_lin_uv, rc_variance_ratio, rc_agrees,
       rc_samples, vn_tran_uv, runs; in the full form also vn_lin_uv,
       vn_lin_reset_uv, vn_hand_uv, ktc_uv, slope_n, variance_ratio and
       lin_agrees
     - 400 calibration runs, 2 conversions with noise (section 7.3)
     - 410

A run of ``signoff run signoff/tvc.toml`` on the schematic therefore
holds 28 transients at each of the seven corners and 90 more for the
mismatch samples, 286 in all. At commit decc0d2 it took 26 s on eight
cores (124 CPU-s).

The full forms (``--at full=1``) sweep -500 to +500 ps in 5 ps steps and
run 16 supply conversions. They belong to the datasheet run of a later
step and were run once here at tt on the first netlist of the converter
(gain 2.569 mV/ps, INL 0.405 %, saturation 538 mV).

7 Noise and dynamic range
-------------------------

7.1 Noise bench
~~~~~~~~~~~~~~~

In hold nothing but leakage sets the held nodes at DC, so the noise bench
first runs the transfer at zero skew to the sample instant and reads the
voltage of each capacitor and inner node there. It then holds each node
at that voltage with a noiseless 1 GOhm resistor and a current source
that supplies what the devices still draw (M2 and M4 carry about 7 uA
at tt when the sample is taken). The pole of the forcing network lies
near 100 Hz. ``.noise`` on VC2A - VC2B is integrated from 1 Hz to
100 GHz, two decades either side of that pole and of the transfer's RC
pole near 1 GHz.

The kT/C expectation comes from the node capacitances measured by AC in
the same deck. While M1 and M2 conduct, C1 and C2 form a series loop with
charge noise kT C1 C2 / (C1 + C2). C2 keeps that charge, so each half
adds kT C1 / (C2 (C1 + C2)) and the two halves add for the difference,
which gives kT/C when C1 = C2. The table gives both figures from
``signoff sim signoff/tvc.toml noise --schematic``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18

   * - corner
     - vn (uV)
     - kT/C (uV)
     - ratio
     - C1 / C2 (pF)
   * - tt
     - 246.7
     - 52.7
     - 4.68
     - 1.904 / 1.616
   * - tt_cold
     - 185.5
     - 46.4
     - 4.00
     - 1.911 / 1.620
   * - tt_hot
     - 410.3
     - 60.8
     - 6.75
     - 1.912 / 1.614
   * - ss_cold
     - 184.5
     - 43.7
     - 4.22
     - 2.116 / 1.817
   * - ss_hot
     - 489.5
     - 57.2
     - 8.56
     - 2.106 / 1.809
   * - ff_cold
     - 185.4
     - 49.4
     - 3.75
     - 1.717 / 1.436
   * - ff_hot
     - 351.3
     - 64.9
     - 5.41
     - 1.734 / 1.429

The integral does not agree with kT/C within the plan's 20 %. It lies 3.8
to 8.6 times above it, and the bench prints ktc_agrees = 0 at every
corner. At the sample M2 and M4 are still in their slow subthreshold
tail, so the held difference has a time constant near 50 ns against the
5 ns of a conversion. At tt, 185 uV of the integral is white channel
noise above 100 kHz and 164 uV comes from flicker noise and slow modes
below it, which also move with the forcing resistor (206, 247 and 319 uV
at 10 MOhm, 1 GOhm and 100 GOhm). A frozen-bias integral over the whole
band therefore overstates what one conversion collects, and kT/C is not
this circuit's reference either (section 7.3). The integral is kept as a
third figure beside the transient-noise figure and its linearised
check, and the disagreement stands in signoff/pending as the project's
own row centra:bench:noise_ktc.

7.2 FFT bench
~~~~~~~~~~~~~

The fft bench runs continuous conversions at 50 MS/s. PHI1 rises every
20 ns, and PHI2 of conversion k rises A sin(pi (2 M k + 1) / N) after it,
with A = 316.2 ps (10 dB below 1 ns). The sine starts at a phase of pi/N
so that no conversion has a skew of exactly zero, because coincident
source corners stopped the full form with "Timestep too small". For the
same reason PHI2 falls 20 ps after PHI1 and RST rises 5 ps later than
0.5 ns after the sample, which puts every fixed corner on the 10 ps step.
RST falls 1.0 ns before PHI1's 50 % point, 19.0 ns after the previous
PHI1, so that a PHI2 316 ps early finds it low. That is 0.5 ns earlier
than the timing table's earliest fall, and leaves 13.4 ns of reset.

The difference sampled 5 ns after each PHI1 passes through a unity
controlled source in series with a trrandom source, a gaussian value held
for each 20 ns period with an rms of vn. Under signoff's fixed seed it
repeats. vn is 309.25 uV, the transient-noise figure at tt on the
chosen sizes (section 7.3). The tables below were run with the earlier 246.7 uV of the noise
bench. At the stretch input the noise lies two orders below the
distortion, so the change does not show there. The post script takes the
DFT of the N coherent samples with no window, counts bin M as the signal,
harmonics 2 to 5 folded into the first Nyquist zone as distortion and the
rest without DC as noise. The short form runs N = 16, M = 3 after one
warm-up conversion, and the full form N = 1024, M = 101.

The table gives the short form at every corner from ``signoff run
signoff/tvc.toml`` at commit decc0d2, and the full form at tt from
``signoff sim signoff/tvc.toml fft --schematic --corner tt --at full=1``
(4 min 55 s on one thread).

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 14

   * - corner
     - SNDR (dB)
     - SFDR (dB)
     - THD (dB)
     - signal (mV rms)
     - distortion (mV rms)
   * - tt
     - 20.27
     - 20.34
     - -20.27
     - 347.6
     - 33.7
   * - tt_cold
     - 19.59
     - 19.65
     - -19.60
     - 377.5
     - 39.5
   * - tt_hot
     - 21.23
     - 21.34
     - -21.23
     - 309.4
     - 26.8
   * - ss_cold
     - 19.78
     - 19.87
     - -19.78
     - 350.2
     - 35.9
   * - ss_hot
     - 21.54
     - 21.67
     - -21.54
     - 292.8
     - 24.5
   * - ff_cold
     - 19.46
     - 19.52
     - -19.51
     - 396.6
     - 42.0
   * - ff_hot
     - 21.00
     - 21.07
     - -21.00
     - 314.6
     - 28.0
   * - tt, full form
     - 20.22
     - 20.31
     - -20.22
     - 347.7
     - 33.9

The stretch row asks for 30 dB, and the schematic misses it at every
corner by 8.5 to 10.5 dB. The table gives the SNDR at tt against the
input magnitude, with and without the noise source.

.. list-table::
   :header-rows: 1
   :widths: 22 22 22 16 18

   * - input (dB of 1 ns)
     - SNDR (dB)
     - SNDR, vn = 0 (dB)
     - THD (dB)
     - limited by
   * - -40 (10 ps)
     - 37.70
     - 80.28
     - -40.9
     - noise
   * - -30 (31.6 ps)
     - 47.81
     - 68.63
     - -51.0
     - noise
   * - -20 (100 ps)
     - 41.47
     - 41.58
     - -41.5
     - distortion
   * - -10 (316 ps)
     - 20.27
     - 20.27
     - -20.3
     - distortion

At the stretch input the distortion is 34 mV rms against 0.25 mV of
noise, so removing the noise changes nothing. A 316 ps swing at
2 mV/ps would call for 630 mV, beyond the saturation near Vt
(section 4.1), and the output clips. The row needs about 10 dB less THD,
which means a gain near 0.5 mV/ps. The offset share of M2 and M4 grows
as 1/G (section 4.2), so at a quarter of the gain the offset row would
need M2 and M4 gate areas several times larger, as section 3.4 of
*Centra architecture* states. The stretch row therefore stays unmet, with
its best figure 21.5 dB at ss_hot.

7.3 Transient-noise bench
~~~~~~~~~~~~~~~~~~~~~~~~~

The held-output noise is taken from transient runs of one conversion
with a noise current across every transistor. The bench noise_tran is a
command, blocks/tvc/post/noise_tran.py, because the noise currents must
be placed beside the transistors of the netlist that signoff supplies.
It builds its decks from two drawings netlisted by ``make tvc``,
noise_tran.sch (the converter at zero skew) and noise_rc.sch (a switch
charging a capacitor), and from that netlist.

The script first runs each drawing without noise and saves the channel
current I and the output conductance gds of every transistor whose drain
and source differ. It then places across each of them, drain to source,
a trrandom sequence of unit variance and 5 ps period times an envelope
sqrt(S / 10 ps), with the one-sided density

    S = 2 q \|I\| + 4 kT gds'

This is the shot noise of the forward and reverse currents,
2 q (I_F + I_R), exact in weak inversion. It falls to the thermal noise
4 kT gds of a closed switch at zero drain voltage, which gives the reset
switches their kT/C, and to 2 q \|I\| in saturation. gds' is gds seen
through the device's own source and drain resistance, which an op and AC
run of each transistor alone yields. Without it a 20 um switch gave 15 %
too much variance. In strong inversion and saturation the form overstates
the channel noise, which M1 to M4 reach for about 300 ps after each
input edge.

The envelope comes from the device's channel current in the noiseless
run of the same deck, not from the noisy run itself. A sense source in
the noisy run reads the terminal current, which carries the displacement
current of the device's charges: 5.5 uA through MP1 at zero drain
voltage on the RST edge, where its channel carries 3.7 uA, and 35 % more
than the channel current through M2 as PHI1 rises. A density built on it
gave 160 to 450 uV of reset noise on C1 and C2 against 47 to 51 uV of
kT/C, and amplitudes that follow the instantaneous current stopped
ngspice with a too small time step at devices that carry little current.
The noise changes the current by about 1e-4 of its value, and a device
that cuts off stops injecting in either run.

The noise currents are held for 5 ps and the time step is limited to
2.5 ps. The
trrandom steps start 0.31 of a period in and the envelope's corners lie
halfway between them, so that no corner meets a corner of the stimulus.
Noise held for dt drives a mode of time constant tau with
(2 tau / dt) tanh(dt / 2 tau) of the white-noise variance, which is
0.1 % less at the calibration's 48 ps and less still at the 140 ps of
the transfer. Only NA and NB, behind M1 and M3 at the start of a
conversion, may be faster. They carry M1's share of the output, which is small (table
below). The drawing starts the conversion 2 ns later than the other
benches, so that the reset switches hold C1 and C2 for more than five
time constants and their kT/C is at equilibrium when RST falls, as in a
20 ns cycle. Run k has seed k. The short form runs 2 conversions (8
until the converter's layout, whose extracted netlist takes about
4 minutes a conversion) and the full form (``--at full=1``) 400, and
vn_tran_uv is the standard deviation of VC2A - VC2B at the sample. The
short form leaves out the linearised equation and the hand estimate,
which need the admittance at every state node: the extracted netlist,
its nets in pieces, has some 300 of them, and the admittance deck would
hold some 15 million lines. The full form solves them on at most 64
state nodes, so it is run on the schematic (``signoff sim ...
--schematic``).

**Calibration.** The same construction is run first on noise_rc.sch, a
20 um / 0.15 um nfet_01v8 with its gate at VDD charging 1 pF from 0 to
0.3 V (time constant 48 ps). Each of 400 runs is sampled four times,
0.5 ns apart from 0.5 ns on. The variance is taken about each sample's
own mean, because the first still carries 0.1 mV of settling, and 1,600
samples give a standard error of 3.5 % in variance. kT/C uses the node
capacitance from the same AC run, 1.012 pF at tt with the switch's own.
The project's row noise_calibration in signoff/tvc.toml holds the
variance to within 10 % of kT/C at every corner. The table gives the
figures from ``signoff sim signoff/tvc.toml noise_tran --schematic`` at
each corner (the calibration is the same in both forms).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - vn (uV)
     - kT/C (uV)
     - variance ratio
     - linearised (uV)
   * - tt
     - 64.72
     - 63.98
     - 1.023
     - 63.98
   * - tt_cold
     - 56.80
     - 56.40
     - 1.014
     - 56.40
   * - tt_hot
     - 74.68
     - 73.68
     - 1.027
     - 73.68
   * - ss_cold
     - 56.95
     - 56.38
     - 1.020
     - 56.38
   * - ss_hot
     - 74.61
     - 73.66
     - 1.026
     - 73.66
   * - ff_cold
     - 56.32
     - 56.43
     - 0.996
     - 56.43
   * - ff_hot
     - 74.61
     - 73.70
     - 1.025
     - 73.70

**Linearised equation.** blocks/tvc/post/linear.py solves the noise
equation linearised about the noiseless run. At instants placed wherever
a node has moved 20 mV (10 ps apart at least, 250 ps at most), every
node of the converter is held at its voltage through 1 uOhm and an AC run
at 1 MHz gives the conductance and capacitance matrices G and C of
VC1A, NA, VC2A, VC1B, NB, VC2B and RSTB. They hold gm, gds and gmbs of
every device and every device and MIM capacitance. The node charges obey
dQ/dt = -G C^-1 Q + i_n, driven by the same envelopes, and the script
integrates their covariance in 1 ps trapezoidal steps from the start of
reset to the sample. It prints vn_lin_uv and vn_lin_reset_uv, the part
injected before PHI1 rises. The script reads what the bench leaves in its
run folder (``python3 blocks/tvc/post/linear.py FOLDER``).

**Hand estimate.** n is the least dVg / d ln Id of M2, in thermal
voltages, from a gate sweep of the kit's device at M2's size and at its
drain and source voltages at the sample. kT/C is formed from the node
capacitances at the sample as in section 7.1, and vn_hand_uv is
sqrt(n / (n - 1)) times it.

The full form was run at tt on the first sizes of the converter
(M2/M4 16 x 5 um / 0.5 um, MP 12.8 um, MN 4 um, commit 342c706), with
``signoff sim signoff/tvc.toml noise_tran --schematic --corner tt --at
full=1`` (about 15 min on one thread). The table gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - from
   * - transient noise, vn_tran_uv
     - 299.8 uV
     - 400 runs
   * - linearised equation, vn_lin_uv
     - 285.2 uV
     - noiseless run
   * - variance ratio, transient to linearised
     - 1.105
     - within 20 %
   * - part injected before PHI1, vn_lin_reset_uv
     - 226.0 uV
     - noiseless run
   * - hand estimate n / (n - 1) kT/C, vn_hand_uv
     - 104.2 uV
     - n = 1.343
   * - kT/C
     - 52.7 uV
     - node capacitances
   * - .noise integral at the forced bias
     - 246.7 uV
     - section 7.1

The transient figure agrees with the linearised equation within the 20 %
that the plan sets (11 % in variance, with a standard error of 7 % at 400
runs), and the bench prints lin_agrees = 1. Both lie near three times the
hand estimate.

On the chosen sizes of section 1 (M2/M4 8 x 5 um / 1 um, MP 16 um,
MN 5 um, commit 762acfe) the linearised figure at tt is 289.7 uV, of
which 199.7 uV is injected before PHI1, against a hand estimate of
105.1 uV (n = 1.332, kT/C 52.4 uV). The table below splits its variance
for half A by device (half B adds the same).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - device
     - share (uV)
     - noise
   * - MP1, precharge of C1A
     - 103.0
     - reset
   * - MN1, discharge of C2A
     - 95.4
     - reset
   * - M2, throttle
     - 148.8
     - conversion
   * - M1, input switch
     - 9.6
     - conversion
   * - MRP, MRN, reset driver
     - 0.0
     - common to both halves

The reset noise of C1 and C2 is as large as the throttles' share. The
charge that each half starts with sets where its throttle cuts off, so
kT/C on a capacitor node reaches the output about twice as large, as the
offset sensitivity S of section 4.2 would have it. The hand estimate
n / (n - 1) kT/C counts only the throttles' shot noise in equilibrium.
The throttles give 210 uV of the total at tt, twice the hand estimate,
because the restoring rate gmbs / C of the difference is near 1 / (60 ns)
at the sample on the first sizes, and the difference still carries the
noise of the early, high-current part of the conversion.

The table gives the short form at every corner (8 runs) on the chosen
sizes, from ``signoff run signoff/tvc.toml`` on the working tree of
commit 0f9d3bf. The same seeds run at every corner, and seeds 1 to 8
happen to give a variance near a quarter of the linearised one
everywhere (on both sizes), so the short form's vn_tran_uv only shows
that the bench runs. The linearised figure, the hand estimate and the
calibration come out the same in both forms.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - vn_lin (uV)
     - before PHI1 (uV)
     - hand (uV)
     - n
     - kT/C (uV)
     - vn_tran, 8 runs (uV)
   * - tt
     - 289.7
     - 199.7
     - 105.1
     - 1.332
     - 52.4
     - 143.8
   * - tt_cold
     - 271.5
     - 186.4
     - 91.7
     - 1.339
     - 46.1
     - 136.1
   * - tt_hot
     - 306.7
     - 210.3
     - 121.8
     - 1.327
     - 60.5
     - 148.3
   * - ss_cold
     - 253.6
     - 169.5
     - 86.3
     - 1.341
     - 43.5
     - 131.1
   * - ss_hot
     - 287.4
     - 192.6
     - 114.4
     - 1.329
     - 56.9
     - 136.6
   * - ff_cold
     - 289.5
     - 203.2
     - 97.9
     - 1.337
     - 49.1
     - 140.9
   * - ff_hot
     - 324.3
     - 227.1
     - 130.3
     - 1.325
     - 64.5
     - 160.4

The full form was run again at tt on the chosen sizes (commit 91211a7,
the same command): 309.25 uV over 400 runs against 289.65 uV from the
linearised equation (variance ratio 1.140, within 20 %), 199.65 uV of it
injected before PHI1, the hand estimate 105.05 uV (n = 1.332) and kT/C
52.43 uV. The fft bench's noise source vn is set to that figure,
309.25 uV. On the schematic a run of the short form added 408
transients to each corner (400 for the calibration and 8 conversions),
two noiseless transients, one gate sweep and about 90 frozen-bias points
of seven AC runs each, and took about 50 s a corner on one thread; on
the extracted layout see section 9.

8 Capacitor sweep against the thesis
------------------------------------

8.1 Method
~~~~~~~~~~

The C1 = C2 sweep of *A Study of Time Amplifiers and Time-to-Voltage
Converters for Data Conversion Applications* (section 4.4.1, Figures 4.10
and 4.11) was repeated on the schematic at tt. The sweep keeps the
study's base sizes, 16 fingers of 5 um / 0.15 um for M1 to M4 (W = 80 um
as in the thesis), MP at 6.4 um and MN at 2 um, with C1 = C2 = 1, 2, 3
and 4 pF and the 250 ps input ramps. The first study's choice and the
chosen design were run the same way.

Every conversion starts from a full reset, so each sample of a record is
the static transfer at its skew plus the noise of that conversion. The
transfer bench's full form (``signoff sim CONFIG transfer --schematic
--corner tt --at full=1``) gives the transfer from -500 to +500 ps in
5 ps steps, and blocks/tvc/sizing/thesis.py reads each record off a
natural cubic spline through it. A record is the thesis's coherent one,
N = 1024 conversions at 50 MS/s with sample k at a skew of
A sin(2 pi M k / N) and M = 101. Gaussian noise of 246.7 uV rms, the
noise bench's figure at tt (section 7.1), is added to every sample under
a fixed seed, for every capacitor alike. The signal, distortion and noise
come from the spectrum function of the fft bench's post script
(harmonics 2 to 5 as distortion, section 7.2). The input magnitude is the
amplitude A in dB of 1 ns, so -40 dB is 10 ps and -10 dB is 316 ps.

The spline was checked against the 5 ps grid. A spline through every
other point misses the left-out points by at most 68 uV at 1 pF and by
14 to 24 uV for the other designs, against 58 to 182 uV for straight
lines. Read off that 10 ps grid instead, the SNDR of the magnitude sweep
moves by at most 0.22 dB, and with straight lines on the 5 ps grid by at
most 0.08 dB (0.43 and 0.12 dB with 52.7 uV of noise). The transfer
points also alternate slightly between skews on and off the simulator's
10 ps time step, by a few tens of uV at 1 pF and a few uV at 4 pF,
which sets most of the 1 pF spline error.

The sweep's figures below come from ``make thesis`` at commit c9a2d31,
and the second noise level from ``python3 blocks/tvc/sizing/thesis.py
--reuse --noise-uv 52.7``. The run took 2 min 51 s, of which 79 s were
the five full transfers, run two at a time. The chosen design's figures
come from the same two commands at commit bf38e71, which reproduce the
sweep's. The first study's choice is drawn under its own name there, so
its noise takes another seed and its noise-limited figures move by up
to 0.4 dB from the earlier run.

8.2 Capacitor sweep
~~~~~~~~~~~~~~~~~~~

The figure repeats Figure 4.10 of the thesis. Distortion and noise are
drawn on a logarithmic scale.

.. figure:: img/tvc_thesis_signal.png
   :width: 100%

   Signal, distortion and noise (mV rms) against the input amplitude,
   C1 = C2 = 1 to 4 pF, from ``make thesis``.

The table gives the transfer of each design. The gain is the
least-squares slope over +-100 ps, the output at 500 ps is the largest
magnitude of VC2A - VC2B within +-500 ps, and the two range figures are
the amplitudes at which the fundamental falls 1 dB below the gain of a
10 ps record and at which the THD rises past -40 dB.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - design
     - C1 = C2 (pF)
     - gain (mV/ps)
     - output at 500 ps (mV)
     - slope at 500 ps (mV/ps)
     - 1 dB compression (ps)
     - THD -40 dB (ps)
   * - sweep
     - 1
     - 2.569
     - 538.4
     - 0.094
     - 194
     - 114
   * - sweep
     - 2
     - 2.264
     - 544.3
     - 0.259
     - 167
     - 88
   * - sweep
     - 3
     - 1.956
     - 517.6
     - 0.351
     - 158
     - 75
   * - sweep
     - 4
     - 1.708
     - 487.4
     - 0.397
     - 161
     - 74
   * - first study
     - 1.5
     - 2.045
     - 531.1
     - 0.270
     - 195
     - 107
   * - chosen
     - 1.5
     - 1.164
     - 410.4
     - 0.469
     - 266
     - 131

The table gives the signal, distortion and noise at four amplitudes with
246.7 uV of added noise.

.. list-table::
   :header-rows: 1
   :widths: 16 14 17 17 17 19

   * - C1 = C2 (pF)
     - input (ps)
     - signal (mV rms)
     - distortion (mV rms)
     - noise (mV rms)
     - SNDR (dB)
   * - 1
     - 100
     - 181.37
     - 0.832
     - 0.249
     - 46.4
   * - 1
     - 200
     - 316.97
     - 20.69
     - 1.585
     - 23.7
   * - 1
     - 300
     - 390.34
     - 50.10
     - 1.841
     - 17.8
   * - 1
     - 500
     - 451.87
     - 98.94
     - 9.391
     - 13.2
   * - 2
     - 100
     - 159.00
     - 2.253
     - 0.251
     - 36.9
   * - 2
     - 200
     - 278.57
     - 16.63
     - 0.366
     - 24.5
   * - 2
     - 300
     - 355.66
     - 37.20
     - 0.885
     - 19.6
   * - 2
     - 500
     - 440.89
     - 75.84
     - 7.169
     - 15.3
   * - 3
     - 100
     - 137.19
     - 2.345
     - 0.249
     - 35.3
   * - 3
     - 200
     - 243.29
     - 12.81
     - 0.281
     - 25.6
   * - 3
     - 300
     - 318.10
     - 28.18
     - 0.975
     - 21.0
   * - 3
     - 500
     - 410.66
     - 59.67
     - 5.303
     - 16.7
   * - 4
     - 100
     - 119.84
     - 2.012
     - 0.255
     - 35.4
   * - 4
     - 200
     - 215.23
     - 10.00
     - 0.332
     - 26.7
   * - 4
     - 300
     - 286.52
     - 21.90
     - 0.918
     - 22.3
   * - 4
     - 500
     - 381.09
     - 48.16
     - 3.971
     - 17.9

Above 110 ps at 1 pF, and above 150 to 200 ps at the larger
capacitances, the noise column holds harmonics 6 and higher of the
clipping transfer, which the spectrum counts as noise, so there it is
distortion by origin.

The figure repeats Figure 4.11 of the thesis.

.. figure:: img/tvc_thesis_sndr.png
   :width: 75%

   SNDR against the input magnitude in dB of 1 ns, C1 = C2 = 1 to 4 pF,
   from ``make thesis``.

The table gives the SNDR at four magnitudes, its peak, and the
magnitudes at which it reaches the thesis's 8-bit figure of 48 dB, with
the noise bench's 246.7 uV and with 52.7 uV, the kT/C figure of the
noise bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 10 10 10 16 20

   * - C1 = C2 (pF)
     - noise (uV)
     - -40 dB
     - -30 dB
     - -20 dB
     - -10 dB
     - peak (dB), at
     - 48 dB or more at (dB)
   * - 1
     - 246.7
     - 37.4
     - 47.2
     - 46.6
     - 17.2
     - 49.0, -22
     - -28, -26 and -22
   * - 1
     - 52.7
     - 50.7
     - 56.3
     - 46.9
     - 17.2
     - 56.3, -30
     - -40 to -22
   * - 2
     - 246.7
     - 36.5
     - 46.5
     - 36.9
     - 19.1
     - 49.1, -26
     - -28 to -26
   * - 2
     - 52.7
     - 49.9
     - 58.5
     - 37.0
     - 19.1
     - 58.5, -30
     - -40 to -24
   * - 3
     - 246.7
     - 35.2
     - 45.3
     - 35.3
     - 20.5
     - 46.2, -28
     - none
   * - 3
     - 52.7
     - 48.6
     - 54.5
     - 35.4
     - 20.5
     - 55.5, -32
     - -40 to -28
   * - 4
     - 246.7
     - 34.2
     - 44.1
     - 35.4
     - 21.8
     - 44.6, -28
     - none
   * - 4
     - 52.7
     - 47.7
     - 53.0
     - 35.5
     - 21.8
     - 53.8, -32
     - -38 to -28

8.3 Chosen design
~~~~~~~~~~~~~~~~~

The figure gives the same curves for the chosen design (M2/M4 at 8 x
5 um / 1 um) against the first study's choice (16 x 5 um / 0.5 um).

.. figure:: img/tvc_chosen.png
   :width: 100%

   Chosen design against the first study's choice: signal, distortion
   and noise against the input amplitude, and SNDR against the input
   magnitude, from ``python3 blocks/tvc/sizing/thesis.py --premise`` and
   plots.py.

The table gives both designs' figures with 246.7 uV of added noise.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - design
     - input (ps)
     - signal (mV rms)
     - distortion (mV rms)
     - noise (mV rms)
     - SNDR (dB)
   * - first study
     - 100
     - 144.00
     - 1.199
     - 0.245
     - 41.4
   * - first study
     - 200
     - 259.86
     - 12.39
     - 0.457
     - 26.4
   * - first study
     - 300
     - 337.75
     - 30.77
     - 0.538
     - 20.8
   * - first study
     - 500
     - 426.71
     - 67.70
     - 5.002
     - 16.0
   * - chosen
     - 100
     - 82.10
     - 0.450
     - 0.253
     - 44.0
   * - chosen
     - 200
     - 155.76
     - 3.711
     - 0.249
     - 32.4
   * - chosen
     - 300
     - 216.97
     - 9.888
     - 0.262
     - 26.8
   * - chosen
     - 500
     - 309.78
     - 25.78
     - 1.165
     - 21.6

The chosen design's SNDR is 30.7, 40.9, 44.3 and 26.2 dB at -40, -30, -20
and -10 dB with 246.7 uV of noise, and 44.1, 54.1, 45.3 and 26.2 dB with
52.7 uV. It peaks at 46.2 dB at -22 dB (55.6 dB at -26 dB) and does not
reach 48 dB with the noise bench's figure (-34 to -22 dB with 52.7 uV).
The first study's choice gives 35.8, 45.4, 41.3 and 20.2 dB (49.2, 58.3,
41.6 and 20.2 dB), peaks at 49.6 dB at -24 dB (59.3 dB at -28 dB) and
holds 48 dB from -26 to -24 dB (-40 to -24 dB). Halving the gain moves
the 1 dB compression point from 195 to 266 ps and gains 6 dB at -10 dB
and 3 dB at -20 dB. With the noise unchanged in volts, the half-size
signal costs about 5 dB wherever noise sets the SNDR, below -24 dB.

8.4 Static method against the fft bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The static method was checked against the fft bench, which runs
conversions back to back. thesis.py builds the bench's short record
(N = 16, M = 3, the sine starting pi/16 off zero) from the chosen
design's transfer, and ``--premise`` runs ``signoff sim signoff/tvc.toml
fft --schematic --corner tt`` at the same amplitudes without noise. The
table compares the two on the chosen design, at commit bf38e71.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - input (dB of 1 ns)
     - amplitude (ps)
     - static SNDR (dB)
     - fft bench SNDR (dB)
   * - -40
     - 10
     - 75.62
     - 77.24
   * - -30
     - 31.62
     - 68.12
     - 68.57
   * - -20
     - 100
     - 45.30
     - 45.30
   * - -10
     - 316.2
     - 26.21
     - 26.21

With 246.7 uV of noise at 316.2 ps, the static method gives 26.26 dB on
the short record and 26.20 dB on the full one, against 26.21 dB from the
bench's short form. The two agree to 0.5 dB wherever the SNDR is under
70 dB. At -40 dB without noise the static figure is 1.6 dB lower, as it
was for the first study's choice (78.78 against 80.28 dB), and still
30 dB above the SNDR that either noise level leaves there. Over the 17
candidates of the throttle study at all seven corners the two agree at
-10 dB within 0.45 dB (section 4.5).

8.5 Comparison with the thesis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table takes each trend that section 4.4.1 of the thesis states and
gives what the SKY130 schematic shows at tt.

.. list-table::
   :header-rows: 1
   :widths: 32 50 18

   * - thesis, section 4.4.1
     - SKY130 schematic, tt
     - reproduced
   * - "for smaller capacitances, the TVC has larger gain"
     - The gain falls from 2.569 mV/ps at 1 pF to 2.264, 1.956 and
       1.708 mV/ps at 2, 3 and 4 pF.
     - yes
   * - ... "and smaller linear input range"
     - The range does not grow with the capacitance. The 1 dB
       compression point is 194, 167, 158 and 161 ps, and the THD passes
       -40 dB at 114, 88, 75 and 74 ps. At 1 pF the expansion of the
       cross-coupled pair at small skews offsets the compression up to
       about 110 ps (the dip in its distortion curve), while at 2 to 4 pF
       the transfer compresses from the start.
     - no
   * - smaller capacitances "saturate sooner"
     - At 500 ps the transfer still rises by 0.094 mV/ps at 1 pF and by
       0.259, 0.351 and 0.397 mV/ps at 2, 3 and 4 pF.
     - yes
   * - "the output voltage will saturate near the threshold voltage Vt"
     - The output flattens at 538 and 544 mV at 1 and 2 pF, the level
       that section 4.1 takes as Vt of M2 and M4 at their stopping bias
       (no threshold was simulated here). At 3 and 4 pF it has not
       flattened by 500 ps (518 and 487 mV).
     - in form, at 1 and 2 pF
   * - "an increase in capacitance values reduces both noise and
       distortion components"
     - Distortion falls with the capacitance from 200 ps up (at 300 ps
       50.1, 37.2, 28.2 and 21.9 mV rms), but not at 100 ps, where 1 pF
       has the least (0.83 mV against 2.0 to 2.3 mV). The noise is the
       added 246.7 uV at every capacitor up to 100 ps. Beyond, the high
       harmonics counted as noise fall with the capacitance (9.39, 7.17,
       5.30 and 3.97 mV rms at 500 ps).
     - distortion from 200 ps up; noise only as high harmonics
   * - "a decreasing SNDR" with the input magnitude
     - Above its peak (-32 to -22 dB) the SNDR falls at every
       capacitance, to 17.2 to 21.8 dB at -10 dB, apart from a 0.8 dB
       rise at -22 dB for 1 pF with 52.7 uV. Below the peak the noise
       sets it, so it rises with the input, from 34.2 to 37.4 dB at
       -40 dB (47.7 to 50.7 dB with 52.7 uV).
     - above the peak only
   * - "an optimal capacitance value for peak SNDR"
     - The peak is 49.0, 49.1, 46.2 and 44.6 dB at 1 to 4 pF (56.3,
       58.5, 55.5 and 53.8 dB with 52.7 uV), best at 2 pF, with 1 pF
       within 0.1 dB at 246.7 uV.
     - yes, near 2 pF
   * - SNDR "above approximately 48 dB" from "-40dB to -22dB" for 8 bits
     - With the noise bench's 246.7 uV no capacitor reaches 48 dB below
       -28 dB, and 3 and 4 pF never do. With 52.7 uV, 1 pF holds 48 dB
       from -40 to -22 dB, the thesis's range, 2 pF from -40 to -24 dB
       and 3 pF from -40 to -28 dB.
     - only at the kT/C noise level

The gain and the saturation follow the thesis. The linear range and the
distortion at small inputs do not, because the SKY130 transfer changes
shape with the capacitance instead of only stretching. The SNDR figures
below the peak, and with them the 8-bit range, depend on the added noise.
The noise bench's figure lies 4.7 times above kT/C at tt and section 7.1
calls it pessimistic, so the two noise rows bracket the converter.

At the stretch input (-10 dB) every design of the sweep stays between
17.2 and 21.8 dB and the first study's choice at 20.2 dB. The chosen
design reaches 26.2 dB at tt by halving the gain with the throttles,
which the capacitance of the thesis's sweep could not do, and still
misses the 30 dB stretch row at its cold corners (section 4.6).


9 Layout
--------

9.1 Floorplan
~~~~~~~~~~~~~

blocks/tvc/layout.tcl assembles the converter from centra primitives
only, listed with their options in blocks/tvc/cells.tcl: the quad
(tvc_quad, drawn as the swept quad_tvc), its ptap ring (tvc_ring), the
capacitor array (tvc_caparr, drawn as the swept caparr_tvc), the
precharge switch with its dummy (tvc_mp, pfet 16 um), the discharge
switch with its dummy (tvc_mn, nfet 5 um) and the two devices of the
reset driver (tvc_rp and tvc_rn). ``make tvc`` builds them into
build/tvc/layout, places and wires them there as tvc.mag, and writes
build/tvc/tvc.gds; neither is committed.

The axis of symmetry is y = 0, with half A below it. Coordinates are
those of the built layout, in um.

::

     y
    +34.9 +----+----+------+-------------------+----+--------------------------+
          | V  | V  |      |  MP2  MN2         |    |                          |
          | D  | S  |      |  (mirror images)  |    |   capacitor array        |
          | D  | S  | RST  |                   | a  |   4 x 4 units, quarter   |
    +8.6  |    |    | RSTB +-------------------+ b  |   turns: C1B and C2B     |
          | t  | t  |      |  quad in its      |    |   tracks above the axis  |
      0 --| r  | r  | RP RN|  ptap ring, M2/M4 | -- | -- axis of symmetry ---- |
          | u  | u  |      |  side facing the  |    |                          |
    -8.6  | n  | n  |      |  array            |    |   C1A and C2A tracks     |
          | k  | k  |      +-------------------+    |   below the axis         |
          |    |    |      |  MP1  MN1         |    |                          |
    -34.9 +----+----+------+-------------------+----+--------------------------+
          0.5  2.5  5.3    12.3  (ring 17.5 to 43.9)  45.1 46.1  47.9           112.9  x

- The capacitor array lies at the right. Its four spines run up its left
  edge, and each channel between its unit rows holds one track of every
  group. The array's quarter-turn placement puts C1A's track of the
  lower channel and C1B's of the upper channel at mirror places about
  the axis (17.61 um below and above it), and C2A's and C2B's likewise
  (16.89 um), so the converter connects each held node to the track on
  its own half's side.
- The quad's ring is turned by 270 degrees, so that the quad's own
  mirror axis lies on y = 0 with half A below; the lower rows (M2 and
  M4) face the array. Each held node leaves the quad from the end of
  its metal3 vertical through a via3 and a metal4 line to the right:
  VC1A and VC1B at 0.315 um from the axis to column b (46.1 um), VC2A
  and VC2B at 1.84 um to column a (45.1 um). There each turns in metal4
  to its half's side and lands through a via3 on its track, which runs
  in metal3 from the switch's drain stripe into the array. The
  cross-coupled routes themselves are the quad's own (``-cross 1``):
  they cross once at its centre with equal lengths.
- MP1 and MN1 stand left of the ring below the axis, MP2 and MN2 above
  it as their mirror images (Magic orientation v). Each switch's drain
  stripe takes a via stack onto its track; its source stripe is joined
  to its body rail in metal1 round the cell's left side, and a metal2
  line takes it to its supply trunk. Its gate pads go down (up in half
  B) in metal2 to the RST and RSTB lines of its half, in metal3.
- The reset driver stands on the axis between the two halves' switches.
  RST and RSTB run in metal4 from 22.5 and 23.3 um below the axis to as
  far above it, to both halves' lines. RSTB leaves the driver on the
  axis, so its two branches are equal; RST joins the driver's gates
  3.9 um below the axis, so half A's branch of it is 7.8 um shorter.
- PHI1 leaves the quad's GA track at its half-A end and runs down to the
  bottom edge in metal2; PHI2 leaves GB at its half-B end and runs up.
- The VDD and VSS trunks run up the left edge in metal3. The ring's
  tap bar joins VSS at 5 um below and above the axis, and the array's
  bottom-plate sheet at 30 um below and above it.
- Ports: VDD and VSS on their trunks (metal3), PHI1 and PHI2 at the
  ends of their metal2 lines, RST on its metal4 line, VC2A and VC2B on
  their metal4 columns. VC1A and VC1B (metal4) and NA and NB (metal3,
  over the quad's verticals) carry plain labels, so that benches can
  probe them under a layout fault.

The layout below was drawn from build/tvc/tvc.gds by
``$PYTHON_EXE blocks/tvc/plot_layout.py``, which writes
doc/img/tvc_layout.png with the kit's KLayout colours.

.. image:: img/tvc_layout.png
   :width: 100%

9.2 Sign-off of the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/tvc.toml`` in the clean-clone CI run of commit
02d9d27 (the run that gives every figure of this section unless another
is named) found the layout clean
in the kit's KLayout deck and in Magic's full rules, matched it to the
schematic (18 devices and 7 ports, device sizes within 1 %, no cell
left as a black box: Magic extracts the layout flattened), and
extracted it with wire resistance (``parasitics = "rc"``): 680 fF and
5,762 resistors of wiring, 4,619 of the resistors on VSS. Every bench
then ran on that netlist at the seven corners, and the offset with 30
mismatch samples at tt. The run's verdict for the converter is SIGNOFF
OPEN, not a sign-off: every binding row is met, and the short_vc2 fault
stands in signoff/pending (section 9.7).

The schematic's capacitors were redrawn to the array's units for the
match: four units of 13.53 um each (1.500 pF at tt) in place of three of
15.66 um (1.507 pF). The schematic's figures below come from
``signoff sim signoff/tvc.toml BENCH --schematic --corner CORNER`` on
that schematic, the one of commit 02d9d27, run outside CI.

9.3 Area
~~~~~~~~

tvc.area_um2 is 7,848.2 um2 (112.4 x 69.8 um, the bounding box that
signoff measures), against the binding 10,000 um2 and the stretch
5,000 um2. The capacitor array takes 65.0 x 69.8 um (4,541.7 um2), and
the column left of it 47.4 um of the width: the supply trunks and the
reset driver (12 um), the switches (4 um), the quad in its ring (26.3 x
17.1 um) and the held-node verticals with their clearances (4 um).

The stretch row is missed by 57 %. The array alone is 91 % of it, and
above the plan's budget of 3,750 um2 at 1.5 pF (primitives datasheet).
The stacked array (cap_mim_m3_2 over cap_mim_m3_1, 3,106.2 um2 for the
same capacitance in the primitives datasheet) and devices under the
array, which the plan allows, are the two ways left; neither is drawn
here, and the row stays in signoff/pending with this figure.

9.4 Twin nodes and stress
~~~~~~~~~~~~~~~~~~~~~~~~~

``make twins`` extracts the converter (``signoff extract``, the netlist
that the benches simulate) and adds, for each node, the wiring
capacitance of all its pieces, the junction capacitance of the
transistors on it (AD/AS and PD/PS with the kit's tt models) and its MIM
capacitance. Each node's twin is the mirror node of the other half.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - node
     - wiring (fF)
     - junction (fF)
     - MIM (fF)
     - total (fF)
     - twin's total (fF)
     - difference (fF)
   * - VC1A
     - 199.833
     - 95.983
     - 1,500.135
     - 1,795.951
     - 1,795.962 (VC1B)
     - -0.011
   * - NA
     - 58.290
     - 85.571
     - 0
     - 143.861
     - 143.865 (NB)
     - -0.004
   * - VC2A
     - 154.493
     - 37.056
     - 1,500.135
     - 1,691.685
     - 1,691.702 (VC2B)
     - -0.017

Every difference is under 0.02 fF, against the plan's 2 fF (1 ps of
offset is 2.7 fF on a C1 node). The wiring of VC1A is 200 fF, 13 % of
its capacitor: about 115 fF of it lies in the array (28.7 fF of each of
its four units' wiring, primitives datasheet), the rest in the quad and
the converter's routes.

The library's stress check on the converter's own quad (tvc_quad, in
``make checks``) gives M1 against M3 and M2 against M4 as +0.0 uV of
equivalent threshold difference each, against quad_tvc's limit of
374 uV; its centroid check gives 0.0 nm for both pairs.

9.5 Rows before and after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cell gives the schematic's figure, then the extracted layout's,
from the two runs named in section 9.2 (short forms of the benches).
The offset is without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 12 13 13 13 13 13 13

   * - corner
     - gain (mV/ps)
     - INL (%)
     - offset (ps)
     - cycle (ns)
     - supply (uA)
     - SNDR, stretch (dB)
   * - tt
     - 1.164 / 0.970
     - 0.422 / 0.330
     - 8.5e-11 / 0.317
     - 8.62 / 10.74
     - 130.5 / 151.8
     - 26.21 / 28.48
   * - tt_cold
     - 1.344 / 1.106
     - 0.429 / 0.352
     - -1.2e-10 / 0.338
     - 8.46 / 10.23
     - 126.2 / 146.9
     - 24.99 / 27.27
   * - tt_hot
     - 0.965 / 0.814
     - 0.370 / 0.286
     - -1.1e-09 / 0.293
     - 8.84 / 11.42
     - 136.0 / 158.2
     - 27.89 / 30.12
   * - ss_cold
     - 1.214 / 0.986
     - 0.528 / 0.388
     - 1.6e-10 / 0.371
     - 9.02 / 10.92
     - 134.2 / 154.8
     - 25.13 / 27.67
   * - ss_hot
     - 0.861 / 0.723
     - 0.332 / 0.214
     - 1.3e-10 / 0.330
     - 9.40 / 12.16
     - 144.4 / 166.6
     - 28.99 / 31.52
   * - ff_cold
     - 1.464 / 1.225
     - 0.277 / 0.286
     - 2.0e-10 / 0.314
     - 7.99 / 9.67
     - 118.5 / 139.2
     - 24.93 / 27.03
   * - ff_hot
     - 1.052 / 0.894
     - 0.387 / 0.334
     - -2.7e-09 / 0.264
     - 8.79 / 11.26
     - 128.2 / 150.2
     - 27.14 / 29.04

Over 30 mismatch samples at tt the offset runs from -6.09 to +5.65 ps
(mean -0.22 ps, sigma 1.96 ps) after extraction, and from -4.60 to
+4.72 ps (sigma 1.55 ps) on the schematic, against +-10 ps. The sigma
grows about as the gain falls (1.55 x 1.164 / 0.970 = 1.86 ps), and the
6.09 ps stays inside the plan's 8 ps budget.

The worst corner of each binding row, schematic against extracted
layout:

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - row (limit)
     - schematic
     - extracted layout
     - margin after extraction
   * - gain (at least 0.4 mV/ps)
     - 0.861 at ss_hot
     - 0.723 at ss_hot
     - 1.81 times; 10 % under the plan's 0.8 budget
   * - INL (at most 2 %)
     - 0.528 at ss_cold
     - 0.388 at ss_cold
     - 5.2 times
   * - offset (within +-10 ps)
     - 2.7e-09 at ff_hot
     - 0.371 at ss_cold
     - 27 times
   * - offset_3sigma (within +-10 ps)
     - -4.60 to +4.72
     - -6.09 to +5.65
     - 1.64 times
   * - cycle (at most 20 ns)
     - 9.41 at ss_hot
     - 12.16 at ss_hot
     - 1.64 times
   * - supply (at most 1,000 uA)
     - 144.4 at ss_hot
     - 166.6 at ss_hot
     - 6.0 times
   * - area (at most 10,000 um2)
     - (no layout)
     - 7,848.2
     - 1.27 times

What extraction changes, and why:

- The gain falls by 16 to 18 % at every corner. Extracted with
  capacitance only (``parasitics = "c"``, a trial run at tt and ss_hot,
  not committed), it falls by 9 %: 1.063 mV/ps at tt and 0.779 at
  ss_hot. The capacitance added to each C1 node (200 fF of wiring and
  96 fF of junction, which the schematic's transistors, written without
  AD and AS, lack) and the wire resistance take about half each.
- The INL falls with the gain at all but ff_cold, and the stretch SNDR
  rises by 1.9 to 2.6 dB, to 30.12 and 31.52 dB at tt_hot and ss_hot,
  where the stretch row is met; it stays missed at five corners, worst
  27.03 dB at ff_cold.
- A systematic offset of 0.26 to 0.37 ps appears (0.14 to 0.25 ps in a
  run before the converter's cells were renamed, the drawing unchanged,
  so about 0.1 ps of it moves between extractions of one drawing). The
  twin nodes agree
  within 0.02 fF (section 9.4), worth under 0.01 ps, so it is not their
  capacitance. What the halves do not share is that PHI1 and PHI2 leave
  the quad at its two ends on tracks 0.42 um apart, and that half A's
  branch of RST is 7.8 um shorter than half B's (section 9.1); which of
  these sets the offset was not traced.
- The cycle grows by 1.7 to 2.8 ns and the supply current by 15 to 17 %,
  both with the added capacitance. The reset now takes 4.0 to 6.5 ns,
  over the plan's 5 ns budget at tt, tt_hot, ss_cold, ss_hot and ff_hot;
  the row keeps a 1.64 times margin. The discharge of C2 settles last
  (13.78 ns into the window at ss_hot, against 13.02 ns for C1).

9.6 Noise
~~~~~~~~~

noise_tran runs on the extracted netlist too. Its calibration, which
does not use the converter, gives the noise_calibration row: met at
every corner, 0.996 (ff_cold) to 1.027 (tt_hot) times kT/C in variance.
The converter's short form now runs 2 conversions with noise, and each
takes about 4 minutes on the extracted netlist (``signoff sim
signoff/tvc.toml noise_tran --corner tt``, outside CI: 10.4 minutes for
the whole bench at tt). Its vn_tran_uv, 5.9 to 107.5 uV over the seven
corners from 2 runs each, shows that the bench runs and is no
statistic. The 400-run full form and its linearised
equation were not run on the extracted netlist: the linearised equation
takes at most 64 state nodes (section 7.3). The held-output noise of
the datasheet stays the schematic's 309.25 uV at tt, and the fft bench
keeps that source. The noise bench (.noise) is not run by signoff,
since no row reads it.

9.7 Planted faults
~~~~~~~~~~~~~~~~~~

Each fault is a patch under tests/faults/ whose first lines say that it
is a deliberate test bug. signoff applies it to a copy of the project,
runs ``make tvc`` there and runs the row that the fault names on the
copy's extracted layout, at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 38 18 28

   * - fault
     - change
     - row
     - result in the clean-clone run of 02d9d27
   * - narrow_m2
     - M2 alone drawn as 4 fingers of 0.42 um (1 um long): lib/quad.tcl
       draws each of M2's islands with half its fingers on 0.42 um of
       diffusion, and the quad's netlist and the schematic follow
     - gain
     - caught: 0.046 to 0.100 mV/ps at the seven corners, worst at
       ss_hot (limit 0.4)
   * - half_c2b
     - C2B of two units in the schematic; in the layout the array leaves
       out the vias that join two of C2B's four units to its track, so
       they float
     - offset_3sigma
     - caught: mean - 3 sigma -228.08 ps, mean + 3 sigma -218.81 ps
       (limit +-10)
   * - short_vc2
     - a metal3 bridge with a via3 at each end joins VC2A's and VC2B's
       verticals
     - gain
     - not caught: signoff refuses to extract the copy ("the ports VC2A
       and VC2B are shorted"), so the gain row has no figure, and a run
       without a figure is no catch; the row stays in signoff/pending
       with a reason that starts 'tool:'
   * - short_vc2_lvs
     - the same patch
     - lvs
     - caught: lvs reports "the ports VC2A and VC2B are shorted"
   * - open_precharge
     - MP1 and its dummy MP1D removed from the schematic, and the switch
       cell left unplaced in the layout with its wiring open
     - cycle
     - caught: 38.375 ns at every corner, the 40 ns window's end less
       PHI1's start (limit 20)

Two of the layout faults leave the layout unmatched to the schematic:
half_c2b leaves two capacitors with their top plates floating, and
short_vc2 joins two ports. signoff extracts half_c2b's copy all the
same, and does not extract short_vc2's. narrow_m2 changes the layout
and the schematic alike, and they match; its layout breaks the metal1
enclosure of mcon (m1.4, m1.5) where the patch's narrow diffusion leaves
the contacts as drawn, which no row of the fault reads.

9.8 CI time
~~~~~~~~~~~

The clean-clone run of commit 02d9d27 (``.ci/run`` with an empty HOME
and the shared lock copied beside the clone, on eight cores) took 86
minutes in all (make test 5,161 s), of which ``signoff run
signoff/tvc.toml`` took about 79 minutes: spec 2,329 s and faults
2,361 s, one after the other. The rest (unit tests, cells, the
converter's layout, the checks, the twin nodes, prims and cp) took about
7 minutes.

Counts of ngspice decks in signoff/tvc.toml, each of one thread, on the
extracted converter, with the times of single decks in that run:

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - bench
     - decks
     - conversions each, time of one deck
   * - transfer
     - 7
     - 21 (10 ps steps over +-100 ps), 311 to 389 s
   * - offset
     - 37 (7 corners and 30 samples at tt)
     - 3, 43 to 56 s
   * - cycle
     - 7
     - 1 with its reset in a 40 ns window, 110 to 119 s
   * - supply
     - 7
     - 3 (one warm-up), 164 to 185 s
   * - fft
     - 7
     - 16 back-to-back at 50 MS/s, 860 to 947 s
   * - noise_tran
     - 7 commands
     - 2 with noise and one noiseless, with 400 calibration transients
       that do not use the converter, 624 to 657 s a command
   * - faults
     - narrow_m2 7, half_c2b 30, open_precharge 7, short_vc2 none,
       short_vc2_lvs none
     - as the bench of the row each fault names

That comes to 419 conversions on the extracted netlist in the benches
and 244 under the faults, against the plan's budget of about 1,000 in
about 120 processes and 30 CPU-minutes, with 0.7 s a conversion. The
count is inside that budget; the time is not. A conversion takes about
15 s on the extracted netlist, whose wire resistance is extracted in
5,762 resistors, 4,619 of them on VSS, the net of the quad's body
taps, its ring and the array's bottom-plate sheet (an extraction of the
ring with its quad alone holds 3,450 of them), against about 1.3 s on a
netlist extracted with capacitance only (``parasitics = "c"``, a trial
at tt). The plan's 60-minute budget is missed by the 86 minutes, and
the miss stands in signoff/pending.
