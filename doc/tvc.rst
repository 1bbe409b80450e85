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
     - nfet_01v8, 16 fingers of 5 um, 0.5 um
   * - C1A, C2A, C1B, C2B
     - charge storage, bottom plate on VSS
     - cap_mim_m3_1, three units of 15.66 x 15.66 um each (1.5 pF)
   * - MP1, MP2
     - precharge of C1 to VDD, gate RSTB, with a half-width dummy on the
       capacitor side gated by RST
     - pfet_01v8, 12.8 um, 0.15 um
   * - MN1, MN2
     - discharge of C2 to VSS, gate RST, with a half-width dummy on the
       capacitor side gated by RSTB
     - nfet_01v8, 4 um, 0.15 um
   * - MRI
     - reset driver, RST to RSTB
     - pfet_01v8 4 um and nfet_01v8 2 um, 0.15 um

M1 to M4 are drawn by the quad primitive (``-nf 32 -nf2 16 -l 0.15
-l2 0.5``), swept and signed off in the primitive library as quad_tvc.
The schematic is blocks/tvc/tvc.sch, drawn in xschem with the kit's
device symbols and netlisted by ``make tvc``.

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
seven corners. The gate and junction capacitances come from AC runs of
the kit's devices over a grid of biases, and the capacitor scale of each
corner from one MIM unit. The fitted values are stored in
blocks/tvc/sizing/params.json, generated by fit.py. No value was fitted
to a transient of the converter. Three ways of attaching the device
capacitances (to ground, split evenly, and the kit's full capacitance
matrix) were compared against the converter's transient before the full
matrix was kept, because it is the physical form. That one structural
choice was therefore made with the transient in view.

The mismatch share of the offset is 3 sqrt(2) sigma_Vt S / G. The model
reads sigma_Vt from the kit's mismatch parameter of nfet_01v8 with its
length and width factors (1.50 mV at 16 x 5 um / 0.15 um, 0.62 mV at
16 x 5 um / 0.5 um), and finds S, the output shift per volt of M2's
threshold, by moving that threshold in the model.

The table compares the model with the schematic at two points. The
first is the plan's feasibility point (16 x 5 um / 0.15 um throughout,
1 pF), simulated with signoff on the first netlist of the converter; the
second is the chosen design, from the sizing study below. The model's
figures come from ``python3 blocks/tvc/sizing/model.py`` with the same
sizes.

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
   * - chosen design, tt
     - 2.018
     - 2.043
     - 3.05
   * - chosen design, ss_hot
     - 1.651
     - 1.693
     - 3.50
   * - chosen design, ff_hot
     - 1.793
     - 1.811
     - 3.25

The model lies within 3 % of the schematic at these points, and
tests/sizing_test.py holds it within 25 % of a fresh simulation at the
feasibility point. The mismatch share agrees with the 30-sample runs of
the study (5.36 ps against 5.45 ps, and 3.16 ps against 3.05 ps).

4.3 Study
~~~~~~~~~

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

4.5 Choice
~~~~~~~~~~

The chosen design is candidate m1nf32l0p5c1p5: M1/M3 at 32 fingers of
5 um / 0.15 um, M2/M4 at 16 fingers of 5 um / 0.5 um, 1.5 pF capacitors,
MP at 12.8 um and MN at 4 um. The smallest capacitance that came near
every budget was 1.5 pF. At 1 pF the best combination (m1nf32l0p5) left
the largest INL at 1.18 %.

The table states each row's margin on the schematic, from ``signoff run
signoff/tvc.toml`` at commit 6229cf4, against the specification and the
plan's budgets.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - row
     - schematic, worst corner
     - limit and budget
     - margin
   * - gain
     - 1.69 mV/ps at ss_hot
     - at least 0.4, budget 0.8 after extraction
     - 4.2 times the limit
   * - INL
     - 1.03 % at ss_hot
     - at most 2 %, budget 1 % on the schematic
     - half the limit; the 1 % budget is missed by 0.03 %
   * - offset
     - under 1e-8 ps
     - within +-10 ps
     - the schematic has no systematic offset
   * - offset, 30 samples
     - -3.09 to +3.16 ps at tt
     - within +-10 ps, budget 8 ps in all
     - 4.8 ps of the budget left for layout and capacitors
   * - cycle
     - 10.41 ns at ss_hot, reset 4.79 ns
     - at most 20 ns, reset budget 5 ns
     - 9.6 ns, reset 0.21 ns inside its budget
   * - supply
     - 151.9 uA at ss_hot
     - at most 1000 uA
     - 6.6 times under the limit
   * - area (estimate)
     - 4,813 um2
     - at most 10,000, stretch 5,000
     - 187 um2 under the stretch row

No candidate of the study met the 1 % INL budget at every corner, and
the best came to 1.02 %. The chosen design keeps half of the
specification's 2 % for extraction.

5 Schematic results
-------------------

The table gives every row at every corner on the schematic with the
chosen sizes, from ``signoff run signoff/tvc.toml`` at commit 6229cf4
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
     - 2.043
     - 0.641
     - 2.3e-10
     - 9.40
     - 135.9
   * - tt_cold
     - 2.221
     - 0.275
     - 1.7e-10
     - 9.22
     - 130.6
   * - tt_hot
     - 1.795
     - 0.981
     - 5.8e-10
     - 9.66
     - 142.9
   * - ss_cold
     - 2.098
     - 0.751
     - 2.2e-10
     - 9.89
     - 138.8
   * - ss_hot
     - 1.693
     - 1.031
     - 4.6e-09
     - 10.41
     - 151.9
   * - ff_cold
     - 2.267
     - 0.325
     - 2.1e-10
     - 8.60
     - 122.8
   * - ff_hot
     - 1.811
     - 0.764
     - -9.5e-10
     - 9.06
     - 134.4

The offset over 30 mismatch samples at tt runs from -3.09 to +3.16 ps
(mean -+ 3 sigma), against the specification's +-10 ps.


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

A run of ``signoff run signoff/tvc.toml`` on the schematic therefore
holds 26 transients at each of the seven corners and 90 more for the
mismatch samples, 272 in all. It took 14 s on eight cores (76 CPU-s).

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
band therefore overstates what one conversion collects. A time-domain
noise method was not tried. The disagreement stands in signoff/pending
as the project's own row centra:bench:noise_ktc.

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
repeats. vn defaults to 246.7 uV, the noise bench's figure at tt, which
section 7.1 shows to be a pessimistic value. The post script takes the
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
