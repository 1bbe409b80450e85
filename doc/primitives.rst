.. ====================================================================
.. primitives.rst
.. Datasheet of the matched primitive library
.. ====================================================================

=============================
Centra primitives, datasheet
=============================

1 Design
--------

Each primitive is a Tcl procedure in namespace ``centra`` that takes the
cell name first and options after it. It checks every option and every
combination of options before anything is drawn, collects the cell's
shapes as rectangles on the 5 nm grid, paints them in Magic and writes
NAME.mag and NAME.spice into ``centra::outdir``. Both files land or
neither does. Every spacing, width and enclosure is read from
lib/rules.tcl, where each value is named by the kit's rule.

Widths and lengths are given in micrometres on the 0.01 um grid, and
``-w`` is the width of one finger. The subcircuit states each device as
``w=FINGER l=L mult=N m=N``, because the kit's mismatch model scales with
``mult`` and signoff's LVS multiplies by ``m`` alone. A device that has no
model in the kit under PDK_ROOT is refused, as is any option outside its
range.

2 Primitives
------------

The primitives drawn so far are listed below with their options.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - primitive
     - options and ranges
     - ports
   * - pair
     - ``-dev`` nfet_01v8 or pfet_01v8, ``-w`` 0.42 to 20, ``-l`` 0.15 to
       4, ``-nf`` even from 2 to 32, ``-pattern`` ABAB, ABBA or AABB,
       ``-dummies`` 0 to 2
     - DA GA DB GB S B
   * - quad
     - ``-dev`` nfet_01v8 or pfet_01v8, ``-w`` 0.42 to 20, ``-l`` and
       ``-l2`` 0.15 to 4, ``-nf`` and ``-nf2`` even from 4 to 32 (``-l2``
       and ``-nf2`` follow ``-l`` and ``-nf`` unless given), ``-cross`` 0
       or 1
     - DA GA NA SA DB GB NB SB, G2A G2B with ``-cross 0``, B
   * - switch
     - ``-dev`` nfet_01v8 or pfet_01v8, ``-w`` 0.42 to 20, ``-l`` 0.15 to
       4, ``-tgate`` 0 or 1, ``-dummies`` 0 or 1
     - A Z G, GB with a complement or dummy, VDD with a pfet, VSS with an
       nfet
   * - ring
     - ``-around`` cells built before, ``-type`` ptap or ntap, ``-net``
       (VSS for ptap and VDD for ntap unless given)
     - NET, then the enclosed cells' ports

The combinations below are refused, each with an error that names the
options and the allowed values.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - primitive
     - refused combination
   * - pair
     - ``-pattern ABBA`` with ``-nf`` not a multiple of 8, and ``-pattern
       AABB`` with ``-nf`` not a multiple of 4
   * - quad
     - ``-nf`` under 4, so that the cross routes clear the crossing at the
       centre
   * - switch
     - ``-dummies 1`` with ``-w`` under 0.84 um or not a multiple of
       0.02 um, since the dummy is half as wide
   * - ring
     - a cell in ``-around`` that has not been built, or the ring's own
       name

2.1 Pair
~~~~~~~~

Devices A and B lie in one diffusion row. The row is built from units of
two fingers around one drain, so that every diffusion at a unit's edge is
the common source S. The pattern sets the order of the units, and each
order is the complement of its own mirror image. A ends the row on one
side and B on the other, and a source drop that is symmetric about the
centre reaches both devices alike. ABBA places ABBA in the left half and
BAAB in the right half, which keeps the centroids of A and B together.

Drains and source are joined on three metal2 tracks over the row (DA
above S above DB), reached by a metal1 column on every contacted
diffusion. All tracks have the same length, and their port labels sit at
the centre column, where the extracted port node then lies. The gates of
A rise to a poly bar above the row and the gates of B fall to its mirror
image below, each bar with a metal1 strap. Dummy fingers at both ends
have gate, drain and source on S, so that LVS drops them. Body taps run
above and below the cell and are joined by metal1 at both ends. A pfet
pair lies in one n-well.

2.2 Quad
~~~~~~~~

The quad holds two halves of two series devices. In half A the upper
device UA (drain DA, gate GA, length ``-l``) feeds the inner node NA, and
the lower device LA (drain NA, source SA, length ``-l2``, ``-nf2``
fingers) is gated by
G2A, or with ``-cross 1`` by DB, the upper drain of the other half. Half
B is the same with the letters swapped. The devices sit in two rows, UA
at the upper left and LA at the lower right, and half B is the mirror
image of half A about the vertical axis, so that the halves share a
centroid. Each block is centred in the wider block's place, which keeps
the centroids together when ``-l`` and ``-l2`` differ. With ``-nf2``
unlike ``-nf`` the two devices of a half carry unequal weight, and the
finger centroids of the halves sit apart by 2 X (nf - nf2) / (nf + nf2),
X being the distance of a block's centre from the axis. Each device is
then still the mirror image of its twin in the other half.

Every device is a row of ``-nf`` fingers in units of two around one
drain, with a tied-off dummy finger at each end. The upper row carries
the D and N tracks of its devices and the channel of NA on metal2, the
lower row the channel of NB and the N and S tracks. NA drops on metal3
from UA's N track to its channel, crosses the centre and drops again to
LA's N track. NB does the same through the lower row's channel, so the
two routes cross once, at the centre, and have the same length on each
layer. With ``-cross 1`` each lower gate strap is reached on metal3 from
the other half's D track near the outer end of the row. The upper gates
have their bars above the upper row and the lower gates below the lower
row. Body taps run above and below the cell and are joined by metal1 at
both ends.

2.3 Switch
~~~~~~~~~~

The switch is a single-finger pass device between A and Z. With
``-tgate 1`` the complementary device is added beside it, the nfet row at
the bottom and the pfet row above it in its n-well. With ``-dummies 1``
each pass device gets a half-width dummy on the Z side, with drain and
source on Z and the gate on the complement of its own device's gate, to
cancel the injected charge. The Z diffusion steps down to half height
under the dummy. Body taps are drawn inside the cell, and a second tap is
added on a single device once its width passes the latch-up reach.

2.4 Ring
~~~~~~~~

The ring places the named cells left to right and draws a closed tap
ring of one licon width around them at the least clearance that the
rules between its tap, its well and the cells' layers allow. An ntap ring
fills its n-well over the interior when every enclosed cell is itself in
an n-well, and otherwise draws a well ring at least 0.84 um wide. A body
port of an enclosed cell that taps the ring's own substrate or well is
joined to the ring by metal1 and is not a separate port. The ring's net
is labelled on a metal1 strap with mcons along the top.

An ntap ring whose net has the same name as the body port of an enclosed
cell in a separate well is refused, with a message that names both ports.
Such a guard ring must be given another net name.

3 Area
------

The area of a cell is its bounding box as Magic writes it, including the
select implants that Magic adds 0.125 um around every diffusion and tap,
which is also signoff's ``CELL.area_um2``. The bound is the sum of the
areas that every legal drawing must hold and that cannot overlap, with no
routing and no implants: the diffusion row with its gates, contacted ends
and poly endcaps, one minimum tap per body type, and for a ring the
enclosed cells and the least ring around them. The bound of one case of
each primitive is worked by hand in tests/bound.test, tests/switch.test
and tests/ring.test.

The table gives each swept cell, from ``make cells`` at commit 23ebf99.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - cell
     - primitive
     - area (um2)
     - bound (um2)
     - ratio
   * - pair_bench
     - pair
     - 110.981
     - 78.319
     - 1.42
   * - pairn_w0p42_l0p15_nf2_abab_d0
     - pair
     - 9.151
     - 1.442
     - 6.35
   * - pairp_w0p42_l1_nf8_abba_d2
     - pair
     - 82.037
     - 17.680
     - 4.64
   * - pairp_w5_l0p15_nf32_aabb_d1
     - pair
     - 215.976
     - 150.696
     - 1.43
   * - pairn_w5_l1_nf8_aabb_d0
     - pair
     - 159.939
     - 109.142
     - 1.47
   * - pairn_w5_l0p15_nf32_abba_d2
     - pair
     - 218.292
     - 155.220
     - 1.41
   * - pairp_w5_l1_nf2_abab_d1
     - pair
     - 61.761
     - 41.814
     - 1.48
   * - pairn_w0p42_l0p15_nf8_abab_d1
     - pair
     - 24.885
     - 5.536
     - 4.50
   * - pairp_w0p42_l1_nf32_abab_d0
     - pair
     - 260.854
     - 55.978
     - 4.66
   * - pairn_w0p42_l0p15_nf2_abab_d2
     - pair
     - 11.899
     - 2.612
     - 4.56
   * - pairn_w0p42_l0p15_nf8_aabb_d2
     - pair
     - 27.482
     - 6.120
     - 4.49
   * - pairn_w0p42_l0p15_nf8_abba_d0
     - pair
     - 24.734
     - 4.951
     - 5.00
   * - pairn_w0p42_l0p15_nf8_abba_d1
     - pair
     - 24.885
     - 5.536
     - 4.50
   * - quad_bench
     - quad
     - 211.365
     - 168.212
     - 1.26
   * - quad_tvc
     - quad
     - 387.631
     - 306.866
     - 1.26
   * - quadn_w0p42_l0p15_0p15_nf4_4_x0
     - quad
     - 27.192
     - 7.800
     - 3.49
   * - quadp_w0p42_l1_1_nf16_16_x1
     - quad
     - 212.917
     - 63.451
     - 3.36
   * - quadp_w5_l0p15_0p15_nf16_16_x0
     - quad
     - 214.601
     - 168.212
     - 1.28
   * - quadn_w5_l1_1_nf4_4_x1
     - quad
     - 209.828
     - 166.950
     - 1.26
   * - quadn_w0p42_l0p15_0p15_nf4_16_x1
     - quad
     - 72.600
     - 14.818
     - 4.90
   * - quadn_w0p42_l0p15_1_nf16_4_x0
     - quad
     - 72.600
     - 21.754
     - 3.34
   * - quadp_w0p42_l1_0p15_nf4_4_x0
     - quad
     - 74.370
     - 14.736
     - 5.05
   * - switchn_w0p42_l0p15_t0_d0
     - switch
     - 1.414
     - 0.414
     - 3.41
   * - switchp_w6p4_l0p15_t1_d1
     - switch
     - 23.317
     - 11.751
     - 1.98
   * - switchp_w6p4_l1_t0_d0
     - switch
     - 13.759
     - 12.676
     - 1.09
   * - switchn_w0p42_l1_t1_d0
     - switch
     - 5.112
     - 2.546
     - 2.01
   * - switchn_w6p4_l1_t0_d1
     - switch
     - 22.386
     - 13.422
     - 1.67
   * - switchp_w0p42_l0p15_t0_d0
     - switch
     - 1.690
     - 0.890
     - 1.90
   * - quad_bench_ring
     - ring
     - 237.932
     - 230.056
     - 1.03
   * - ring_ptap_pn
     - ring
     - 18.798
     - 16.635
     - 1.13
   * - ring_ptap_pp
     - ring
     - 75.862
     - 71.564
     - 1.06
   * - ring_ntap_pp
     - ring
     - 76.386
     - 76.386
     - 1.00
   * - ring_ntap_pn
     - ring
     - 22.231
     - 22.231
     - 1.00
   * - ring_ptap_pair2
     - ring
     - 141.409
     - 122.669
     - 1.15
   * - ring_ptap_switch
     - ring
     - 32.200
     - 26.768
     - 1.20
   * - ring_ptap_tgate
     - ring
     - 37.893
     - 33.157
     - 1.14
   * - ring_ntap_tgate
     - ring
     - 102.372
     - 58.174
     - 1.76

The worst ratio is 6.35, for the smallest pair. The quads of 0.42 um
width come to between 3.3 and 5.1 of their bound, for the same reason
and for the crossing routes, which the bound does not count either. At 0.42 um width the
three metal2 tracks, the two gate straps and the two taps set the height,
and the bound counts none of them. Wide devices come within 1.5 of the
bound. The ring's bound contains the enclosed cells, so its ratio
measures the ring alone.

The area figure was checked against a second calculation at one point.
signoff reported ``pair_bench.area_um2 = 110.98`` from the GDS that Magic
writes, and the extent of the shape list gives 110.981 um2
(tests/geometry.test).

4 Sign-off
----------

The sweep list signoff/sweep.tcl names 37 cells and covers every legal
pair of option values of pair, quad and switch, and both ring types
around nfet, pfet and mixed cells, which tests/sweep.test checks. The
run ``signoff run signoff/prims.toml`` at commit 23ebf99 passed drc (the
KLayout deck and Magic's full rules), lvs and pex on all 37 cells, and
the planted faults poly_spacing and no_quad_ring were both caught.
``make sweep`` built the full cross product of 210 pair and switch cells
at commit 7f1baeb, before the quad existed, and all 210 passed drc, lvs
and pex. The cross product now holds the quad as well, and has not been
run again since.

The table gives the locked row pair_offset, measured by
bench/prims/pair.spice on the extracted pair_bench cell with wire
resistance, from ``signoff sim signoff/prims.toml pair`` at each corner.
The drains are held at VDD/2 and GA at 0.7 V, and the figure is the GB
voltage less the GA voltage at which the drain currents are equal.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - offset (uV)
     - drain current (uA)
     - limit (uV)
   * - tt
     - -2.54
     - 333.1
     - -100 to 100
   * - ss_cold
     - -0.46
     - 59.4
     - -100 to 100
   * - ff_hot
     - -8.52
     - 1094.9
     - -100 to 100

An earlier drawing ended the ABBA row with A on both sides and labelled
the source port at one end of its track. The same bench read +84.8 uV at
tt and +284.1 uV at ff_hot, failing the row. The offset scaled with the
drain current, about 0.25 ohm in every corner, and shorting the extracted
source resistors in a debug copy removed it. The complement-mirror orders
and the centred port labels of section 2.1 brought it to the figures
above.

The locked row quad_offset is measured the same way by
bench/prims/quad.spice on quad_bench_ring, the converter's quad
(``-w 5 -l 0.15 -nf 16 -cross 1``) inside a ptap ring, extracted with
wire resistance. The upper gates carry the input, and the lower gates sit
on the other half's drain at VDD/2. The table gives the figures from
``signoff sim signoff/prims.toml quad`` at commit c09a601.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - offset (uV)
     - drain current (uA)
     - limit (uV)
   * - tt
     - -0.062
     - 241.8
     - -100 to 100
   * - ss_cold
     - -0.014
     - 52.6
     - -100 to 100
   * - ff_hot
     - -0.080
     - 609.7
     - -100 to 100

The halves are mirror images, so their wires match to the extent that
the crossing allows, and the offset is three orders of magnitude below
the pair's.

The bench's figure was compared with a hand calculation on the
schematic at tt, where the offset must be zero and was. A 0.2 ohm
resistor put in B's source lead, with B's body on port B, moves the
balance point by I R (1 + (gds + gmb) / gm). With I = 341.72 uA and the
operating point's gm, gds and gmb, the hand value is +82.857 uV and the
bench printed +82.856 uV. The same resistor in A's lead gave -82.741 uV
against -82.741 uV by hand.

5 Twin nodes of the converter's quad
------------------------------------

The converter allows at most 2 fF between the extracted capacitance of a
node of half A and its twin in half B. ``make twins`` extracts the
converter's quad (quad_tvc, ``-w 5 -l 0.15 -l2 0.5 -nf 32 -nf2 16
-cross 1``) with ``signoff extract`` and adds up, for each node, every
capacitor that touches it. The table gives the result at commit 23ebf99.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - node A
     - node B
     - C A (fF)
     - C B (fF)
     - A less B (fF)
   * - DA
     - DB
     - 44.669
     - 44.809
     - -0.140
   * - GA
     - GB
     - 10.912
     - 10.962
     - -0.050
   * - NA
     - NB
     - 48.756
     - 49.040
     - -0.285
   * - SA
     - SB
     - 15.118
     - 15.040
     - +0.079

The inner nodes differ most, by 0.28 fF, because NA's channel runs over
the upper row and NB's over the lower row. The same table for quad_bench
(16 fingers in both rows) gave 0.26 fF for NA against NB at commit
c09a601. The total of each node was checked against a second
calculation, an ngspice AC run of the extracted capacitors of quad_bench
with a 1 A source on the node (tests/twins_test.py), which agreed within
1 % on NA and, in a run outside the tests, to six digits on all eight
nodes.

6 Library checks
----------------

Two checks of the library's own run on every swept cell in ``make
checks``. The centroid check extracts each pair and quad with Magic and
finds the width-weighted centroid of each matched group of fingers
(dummies, whose gate and terminals are one net, are left out). ABBA
pairs and both halves of every quad must share a centroid within one
5 nm grid step. ABAB and AABB pairs are interdigitated rather than
common-centroid, and must sit apart by exactly one and two units of two
fingers. The ring check reads each ring cell's own tap paint and passes
when it closes around the enclosed cells, reporting the place of any gap.

At commit 23ebf99 all 13 pairs and 9 quads passed the centroid check,
the ABBA pairs and every quad with equal finger counts at 0 nm, and
quad_tvc at 5046.66 nm against the 5046.67 nm that its finger counts
give. All 9 ring cells passed the ring check. The planted fault no_quad_ring removes the tap of every ring
and is caught by the ring check, which reports that the ringed quad has
no ptap paint of its own.

The ring check judges only whether the tap diffusion closes. Contacts,
strap, well and spacing are left to signoff's drc and lvs.
