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
     - nfet_01v8, 16 fingers of 5 um, 0.15 um
   * - M2, M4
     - cross-coupled throttles, gates VC1B and VC1A
     - nfet_01v8, 16 fingers of 5 um, 0.15 um
   * - C1A, C2A, C1B, C2B
     - charge storage, bottom plate on VSS
     - cap_mim_m3_1, two units of 15.66 x 15.66 um each (1 pF)
   * - MP1, MP2
     - precharge of C1 to VDD, gate RSTB, with a half-width dummy on the
       capacitor side gated by RST
     - pfet_01v8, 6.4 um, 0.15 um
   * - MN1, MN2
     - discharge of C2 to VSS, gate RST, with a half-width dummy on the
       capacitor side gated by RSTB
     - nfet_01v8, 2 um, 0.15 um
   * - MRI
     - reset driver, RST to RSTB
     - pfet_01v8 4 um and nfet_01v8 2 um, 0.15 um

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
