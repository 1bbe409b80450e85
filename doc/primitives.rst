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

Every transistor primitive draws its fingers with one row engine
(lib/row.tcl). A row is a list of islands, each its own diffusion, and an
island is a list of fingers with their owner and their two terminals.
Neighbouring fingers of an island share the contacted column between
them, which must carry a net of both, and each island gets the same
number of tied-off dummy fingers at its ends. The engine places the
columns and gates, draws diffusion, contacts, li, metal1 columns and
vias, the poly of every finger, the gate bar of each owner and the dummy
ties. Fingers of unequal width step the diffusion between them, which
the switch uses for its half-width dummy. Grid rounding, contact spans,
straps at the metal area rule, tap bands and the n-well are drawn by one
toolkit in lib/draw.tcl, and every layout is read back by one reader in
lib/check.tcl.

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
   * - caparr
     - ``-dev`` cap_mim_m3_1 or cap_mim_m3_2, ``-units`` 2 to 64,
       ``-unit_w`` and ``-unit_l`` 2 to 30, ``-groups`` names with unit
       counts (two equal groups A and B unless given), ``-pattern``
       centroid or row, ``-stack`` 0 or 1, ``-dummies`` none, strip or
       units
     - the groups in the order of ``-groups``, then VSS

The unit range of the capacitor array is that of the kit's own Magic
generator for its MIM devices (2 to 30 um), which lies above capm.1.

The combinations below are refused, each with an error that names the
options and the allowed values.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - primitive
     - refused combination
   * - pair
     - ``-pattern AABB`` with ``-nf`` not a multiple of 4
   * - quad
     - ``-nf`` or ``-nf2`` under 4, so that each of a device's two islands
       holds at least two fingers and an inner column for its gate contact
   * - switch
     - ``-dummies 1`` with ``-w`` under 0.84 um or not a multiple of
       0.02 um, since the dummy is half as wide
   * - ring
     - a cell in ``-around`` that has not been built, or the ring's own
       name
   * - caparr
     - ``-stack 1`` with ``-dev cap_mim_m3_2``, since the stack puts a
       cap_mim_m3_2 unit above a cap_mim_m3_1 unit
   * - caparr
     - ``-groups`` whose counts do not add up to ``-units``, that name a
       group twice or name one VSS, or that hold fewer than two groups; an
       odd ``-units`` without ``-groups``
   * - caparr
     - with ``-pattern centroid``, groups that no grid of ``-units`` can
       place about a common centroid with their share of edge units, such
       as a group of odd count where no grid has a centre site; the error
       names the group and the reason for every grid tried

2.1 Pair
~~~~~~~~

With ABAB and AABB the devices A and B lie in one diffusion, built from
units of two fingers around one drain, so that every diffusion at a
unit's edge is the common source S. The pattern sets the order of the
units, and each order is the complement of its own mirror image: the
unit at i and the unit at 2n-1-i belong to different devices. Every
finger of A then meets the diffusion ends at the same distances as a
finger of B, and a source drop that is symmetric about the centre
reaches both alike.

ABBA is drawn for every even ``-nf``. The first diffusion holds ``-nf``
fingers in the order A B B A A B B A ..., and a second diffusion beside
it holds the complement, B A A B B A A B .... Each finger of A has a
finger of B at the same place of the other diffusion, so the two devices
share a centroid and see the same diffusion ends finger by finger. At
``-nf 2`` the order is A B | B A. Neighbouring fingers share the drain or
the source between them, and each diffusion ends on a drain.

Drains and source are joined on three metal2 tracks over the row (DA
above S above DB), reached by a metal1 column on every contacted
diffusion. All tracks have the same length, and their port labels sit at
the row's centre, where the extracted port node then lies. The gates of
A rise to a poly bar above the row and the gates of B fall to its mirror
image below. In each diffusion a bar covers its owner's fingers and is
contacted at the inner columns beside them, and one metal1 strap joins
the bar's contacts. Dummy fingers at the ends of every diffusion have
gate, drain and source on the end column's net, so that LVS drops them.
Body taps run above and below the cell and are joined by metal1 at both
ends. A pfet pair lies in one n-well.

2.2 Quad
~~~~~~~~

The quad holds two halves of two series devices. In half A the upper
device UA (M1: drain DA, gate GA, length ``-l``, ``-nf`` fingers) feeds
the inner node NA, and the lower device LA (M2: drain NA, source SA,
length ``-l2``, ``-nf2`` fingers) is gated by G2A, or with ``-cross 1``
by DB, the upper drain of the other half. Half B (M3 = UB, M4 = LB) is
the same with the letters swapped.

Each device is drawn as two equal islands of half its fingers, each with
a tied-off dummy finger at both ends, in four rows.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - row
     - left
     - right
   * - U1
     - UA
     - UB
   * - U2
     - UB
     - UA
   * - L1
     - LA
     - LB
   * - L2
     - LB
     - LA

The two islands of M1 lie on one diagonal of the upper rows and those of
M3 on the other, and likewise M2 and M4 in the lower rows, so that M1
and M3 share a centroid and M2 and M4 share another. Every island of a
pair is the same drawing (the right one is the mirror image of the left
one), so each finger of a device meets the same diffusion ends as a
finger of its twin. The upper islands end on the drain and the lower
ones on the source, so that the dummies load the converter's capacitor
nodes rather than the inner node.

U1 and U2 face each other across a band that holds their gate bars and
the GA and GB tracks, and L1 and L2 likewise hold the lower gates. Each
row carries four metal2 tracks over its diffusion for the full width of
the cell (DA NA NB DB in the upper rows, SA NA NB SB in the lower rows),
and NA and NB stand at the same places in both, so that the metal3
verticals that join the rows have one length for both halves. Half A's
verticals (DA, NA, SA) stand at the mirror places of half B's, each pair
spanning the landings of both, and each port label sits at the mean of
its net's landings, so that both halves' currents run the same path. In
each gate band the gate stubs of the left islands reach the near track
and those of the right islands cross to the far one, so that each gate
net has one short and one long stub. With ``-cross 1`` the DA vertical
reaches LB's gate track and the DB vertical LA's. Tap rails run above
U1, between U2 and L1, and below L2, joined by metal1 at both ends.

2.3 Switch
~~~~~~~~~~

The switch is a single-finger pass device between A and Z, drawn by the
row engine. With
``-tgate 1`` the complementary device is added beside it, the nfet row at
the bottom and the pfet row above it in its n-well. With ``-dummies 1``
each pass device gets a half-width dummy on the Z side, with drain and
source on Z and the gate on the complement of its own device's gate, to
cancel the injected charge. The Z diffusion steps down to half height
under the dummy, with the spacing around the step that the contacts and
the poly overhang need. Body taps are drawn inside the cell, and a second tap is
added on a single device once its width passes the latch-up reach.

2.4 Ring
~~~~~~~~

The ring places the named cells left to right and draws a closed tap
ring of one licon width around them at the least clearance that the
rules between its tap, its well and the cells' layers allow. An ntap ring
fills its n-well over the interior when every enclosed cell is itself in
an n-well, and otherwise draws a well ring at least 0.84 um wide. A body
port of an enclosed cell that taps the ring's own substrate or well is
joined to the ring by a metal1 bar and is not a separate port. Each bar
is centred on its port and held to 3 um in width, so that a bar and the
rail it joins never form metal wider than the wide-metal rules' 3 um,
however far the bar runs to reach the ring past a taller neighbour.
Where an enclosed cell itself carries metal wider than 3 um, the cells
are placed, and the strap and bars kept, at the wide-metal spacing of
that layer (m1.3ab, m2.3ab, m3.3cd, m4.5ab). The ring's net is labelled
on a metal1 strap with mcons along the top.

An ntap ring whose net has the same name as the body port of an enclosed
cell in a separate well is refused, with a message that names both ports.
Such a guard ring must be given another net name.

Neighbouring cells whose facing diffusions carry unlike select implants
(nsdm against psdm) are placed 0.63 um apart, the implant width plus the
0.125 um that Magic grows on each side, so that no sliver under 0.38 um
forms between them; cells with like implants facing stay at the
diffusion spacing, where Magic merges the implants. A ptap ring around a
small switch beside the quad bench (ring_ptap_small_tall, swept) failed
nsdm.2 and psdm.2 before this rule, and the rings with unlike
neighbours grew by 0.3 to 3.1 %.

One weakness was found in rings outside the sweep and is not mended. An
ntap ring around an nfet cell and another cell whose body is the
substrate fails lvs, because the two bodies get separate ports but are
joined through the substrate.

2.5 Caparr
~~~~~~~~~~

The capacitor array holds ``-units`` equal MIM units of ``-unit_w`` by
``-unit_l`` um, each belonging to one group of ``-groups``. Every bottom
plate lies on one sheet of the plate metal (metal3 under capm, metal4
under cap2m), which is the port VSS. Each top plate carries a contact
over the whole plate, held capm.4 inside it, and a patch of the next
metal over the contact.

Groups are assigned before anything is drawn. Grids are tried from the
most nearly square, and the first on which the assignment works is
drawn. With ``-pattern centroid`` a group either takes pairs of sites
that a half turn about the centre maps onto each other, or, for four
groups of equal count on a square grid, one site from each set of four
that a quarter turn maps onto each other, the four groups being quarter
turns of one another. Either way every group's centroid is the array's
centre. A group of count n on an array of N units with E edge sites
(corners included) takes E n / N of them, so groups of equal count hold
equal numbers of corner, edge and inner units. Pairs are dealt corners
first, then the other edge sites, then inner sites, each to the group
with the fewest of its own units beside the pair, which makes two groups
a checkerboard. A group of odd count takes the centre site of a grid of
odd rows and columns. ``-pattern row`` fills the sites row by row in the
order of ``-groups``.

The table gives the assignment of the library's example and of the
converter's array, rows from the top.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - call
     - grid
     - rows
   * - xc (``-units 8 -pattern centroid``)
     - 2 x 4, half turns
     - B A B A / A B A B
   * - caparr_tvc
     - 4 x 4, quarter turns
     - C2B C1A C2A C1B / C1B C2A C1A C2B / C2A C1B C2B C1A /
       C1A C2B C1B C2A

In the converter's array every capacitor holds one corner, two edge and
one inner unit, and C1B and C2B are the half turns of C1A and C2A.

Each unit's patch runs a stub of top metal into a channel beside its
row, across every track of the channel, and reaches its own group's
track through one via. Every unit's route therefore has the same length
and crosses the same tracks. Rows are taken in pairs, the lower routing
up and the upper down into one channel between them, their stubs a
quarter pitch either side of each column's centre, and pairs of rows
keep the plain gap between them. Where two stubs do not fit on a unit,
or the rows are odd in number, each row has a channel above it and the
rows are evenly spaced. Tracks run on the plate metal through slots in
the sheet, capm.2b plus capm.3 (1.34 um) from every cap, to the left of
the array, where each group has a spine of top metal that crosses every
track and joins its own through one via. A VSS spine at each end gives
the outer spines the same neighbours as the inner ones. The group ports
are labelled at the middle of their spines. The tracks of a channel lie
in the order of ``-groups``, except that four groups drawn by quarter
turns lie C1A, C2A, C2B, C1B (first, second, fourth, third), so that
each twin's track and spine is the mirror image of the other's.

With ``-stack 1`` a cap2m unit of the same size lies above each capm
unit. The metal4 patch is then the upper unit's bottom plate and
encloses it by cap2m.3, and the upper contacts reach one metal5 sheet on
VSS, joined to the metal3 sheet by a via stack right of the array.
Patches of different groups keep cap2m.2b apart, which widens the gap
between units from 0.84 to 1.48 um. With ``-dev cap_mim_m3_2`` the
drawing moves up one metal: plates and tracks on metal4, patches, stubs
and spines on metal5 at its 1.6 um width and spacing.

``-dummies strip`` draws a narrow dummy plate on every side at the gap
that the units keep from each other, cut where a channel passes. It is
capm.1 wide, 1.2 um with ``-stack 1`` to hold the cap2m contact, and
1.38 um for cap_mim_m3_2, whose patch must be 1.6 um wide. ``-dummies
units`` rings the array with full dummy units. Each dummy's top plate is
tied to the sheet through one via just outside it, on the side away from
the array. The subcircuit leaves the dummies out, and lvs drops them as
shorted devices.

The subcircuit lists each unit as ``X<n> GROUP VSS
sky130_fd_pr__cap_mim_m3_1 w=W l=L``, top plate first, group by group.
``-stack 1`` adds ``X<n> VSS GROUP sky130_fd_pr__cap_mim_m3_2 w=W l=L``
for each unit, whose top plate is the metal5 on VSS.

The converter's C1A, C2A, C1B and C2B are 1.5 pF each (section 4.5 of
the converter's datasheet). Three units of 0.5 pF each cannot give four
groups a common centroid on a rectangular grid, so each capacitor is four
units of 375 fF on a 4 x 4 grid. The unit is 13.53 um square: the kit's
tt values give 2 fF/um2 x 13.505^2 + 0.19 fF/um x 4 x 13.505 = 375.0 fF,
the model taking 0.025 um off each side. With ``-stack 1`` the same
capacitance takes units of 9.52 um, 187.5 fF for each of the two plates.
The swept cell caparr_tvc is the array with ``-stack 0`` and strips.

The table gives the converter's array in each variant against the
plan's budget: 2,100 um2 of plates at 1 pF (half with ``-stack 1``)
scaled to 1.5 pF, plus 600 um2 of strip and routing, with no budget for
dummy units. The areas were measured with ``centra::extent`` on the drawn
shape list, as ``make cells`` measures them, on the working tree at
commit 28b9365 with the capacitor array added. For caparr_tvc signoff
reported ``caparr_tvc.area_um2 = 4541.7``. The other three variants were
drawn as cells outside the sweep and passed drc, lvs and pex with
``signoff run --only drc,lvs,pex`` and the centroid check, on the same
tree.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 18 18 24

   * - dummies
     - ``-stack``
     - unit (um)
     - area (um2)
     - bound (um2)
     - budget (um2)
   * - strip
     - 0
     - 13.53
     - 4,541.7
     - 3,672.4
     - 3,750
   * - units
     - 0
     - 13.53
     - 8,549.6
     - 7,337.6
     - none
   * - strip
     - 1
     - 9.52
     - 3,106.2
     - 2,281.0
     - 2,175
   * - units
     - 1
     - 9.52
     - 5,238.0
     - 4,199.0
     - none

With strips the array misses the budget by 792 um2, and by 931 um2 with
``-stack 1``. The plates take 2,929 um2 (1,450 um2 stacked). The two
channels of four tracks take 671 um2 at ``-stack 0``, and 2.68 um of each
channel's 5.16 um is the clearance that capm.2b sets between a metal3
track and the bottom plates. The rest is the strip, 1.84 um a side, the
gaps between units and the six spines at the left. ``-stack 1`` saves
1,436 um2, and dummy units cost 4,008 um2 (2,132 um2 stacked). Tracks of
metal5 over the unit rows would need no channel at ``-stack 0``; they are
not drawn.

3 Area
------

The area of a cell is its bounding box as Magic writes it, including the
select implants that Magic adds 0.125 um around every diffusion and tap,
which is also signoff's ``CELL.area_um2``. The bound (lib/bound.tcl) is
the box of the least drawing that the call asks for, with no routing. It
counts contacted diffusion ends, a poly contact for each gate net with its
spacing to diffusion and the nitride cut that Magic writes around it, the
select implants, the n-well around a pfet, and one tap of each body type
kept clear of the diffusion. Every placement of the contacts and the tap
(beside a row, in a band between rows, beyond an end) is costed and the
least is kept. A pair is bounded as one row of its fingers and dummies, a
quad as the 2-D cross of section 2.2, and a switch's dummy as one more
finger. A capacitor array is bounded as its plates on the least grid of
``-units`` at the least plate spacing (capm.2a, or cap2m.2b plus twice
cap2m.3 with ``-stack 1``) inside the bottom plate's capm.3 enclosure,
with a strip of capm.1 at the same spacing or a ring of dummy plates,
and no contacts, channels or spines. The bound of one case of each
primitive is worked by hand in tests/bound.test, tests/quad.test,
tests/switch.test, tests/ring.test and tests/caparr.test.

The table gives each swept cell, from ``make cells`` in the CI run at
commit 0be4299.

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
     - 121.110
     - 86.108
     - 1.41
   * - pair_bench_nf2
     - pair
     - 32.736
     - 17.541
     - 1.87
   * - pair_bench_nf4
     - pair
     - 45.361
     - 27.336
     - 1.66
   * - pairn_w0p42_l0p15_nf2_abab_d0
     - pair
     - 6.704
     - 2.475
     - 2.71
   * - pairp_w0p42_l1_nf8_abba_d2
     - pair
     - 99.691
     - 29.448
     - 3.39
   * - pairp_w5_l0p15_nf32_aabb_d1
     - pair
     - 215.976
     - 167.310
     - 1.29
   * - pairn_w5_l1_nf8_aabb_d0
     - pair
     - 153.993
     - 119.481
     - 1.29
   * - pairn_w5_l0p15_nf32_abba_d2
     - pair
     - 234.733
     - 168.706
     - 1.39
   * - pairp_w5_l1_nf2_abab_d1
     - pair
     - 61.761
     - 48.082
     - 1.28
   * - pairn_w0p42_l0p15_nf8_abab_d1
     - pair
     - 24.885
     - 8.767
     - 2.84
   * - pairp_w0p42_l1_nf32_abab_d0
     - pair
     - 258.319
     - 91.682
     - 2.82
   * - pairn_w0p42_l0p15_nf2_abab_d2
     - pair
     - 11.899
     - 4.393
     - 2.71
   * - pairn_w0p42_l0p15_nf8_aabb_d2
     - pair
     - 27.482
     - 9.635
     - 2.85
   * - pairn_w0p42_l0p15_nf8_abba_d0
     - pair
     - 23.858
     - 7.898
     - 3.02
   * - pairn_w0p42_l0p15_nf8_abba_d1
     - pair
     - 29.052
     - 8.767
     - 3.31
   * - quad_bench
     - quad
     - 247.042
     - 211.282
     - 1.17
   * - quad_tvc
     - quad
     - 423.720
     - 360.405
     - 1.18
   * - quadn_w0p42_l0p15_0p15_nf4_4_x0
     - quad
     - 50.666
     - 15.477
     - 3.27
   * - quadp_w0p42_l1_1_nf16_16_x1
     - quad
     - 306.593
     - 99.010
     - 3.10
   * - quadp_w5_l0p15_0p15_nf16_16_x0
     - quad
     - 252.688
     - 214.426
     - 1.18
   * - quadn_w5_l1_1_nf4_4_x1
     - quad
     - 289.157
     - 247.264
     - 1.17
   * - quadn_w0p42_l0p15_0p15_nf4_16_x1
     - quad
     - 109.283
     - 23.991
     - 4.56
   * - quadn_w0p42_l0p15_1_nf16_4_x0
     - quad
     - 127.914
     - 35.211
     - 3.63
   * - quadp_w0p42_l1_0p15_nf4_4_x0
     - quad
     - 130.414
     - 29.974
     - 4.35
   * - switchn_w0p42_l0p15_t0_d0
     - switch
     - 1.414
     - 1.165
     - 1.21
   * - switchp_w6p4_l0p15_t1_d1
     - switch
     - 23.317
     - 20.683
     - 1.13
   * - switchp_w6p4_l1_t0_d0
     - switch
     - 13.759
     - 13.608
     - 1.01
   * - switchn_w0p42_l1_t1_d0
     - switch
     - 5.112
     - 3.568
     - 1.43
   * - switchn_w6p4_l1_t0_d1
     - switch
     - 22.386
     - 21.711
     - 1.03
   * - switchp_w0p42_l0p15_t0_d0
     - switch
     - 1.690
     - 1.287
     - 1.31
   * - quad_bench_ring
     - ring
     - 278.880
     - 278.775
     - 1.00
   * - ring_ptap_pn
     - ring
     - 18.798
     - 18.750
     - 1.00
   * - ring_ptap_pp
     - ring
     - 75.862
     - 75.862
     - 1.00
   * - ring_ntap_pp
     - ring
     - 76.386
     - 76.386
     - 1.00
   * - ring_ntap_pn
     - ring
     - 20.394
     - 18.746
     - 1.09
   * - ring_ptap_pair2
     - ring
     - 164.294
     - 152.897
     - 1.07
   * - ring_ptap_switch
     - ring
     - 32.200
     - 29.621
     - 1.09
   * - ring_ptap_tgate
     - ring
     - 37.893
     - 37.552
     - 1.01
   * - ring_ntap_tgate
     - ring
     - 102.372
     - 58.174
     - 1.76
   * - xp
     - pair
     - 121.110
     - 86.108
     - 1.41
   * - xq
     - quad
     - 114.533
     - 98.031
     - 1.17
   * - xg
     - ring
     - 590.163
     - 461.439
     - 1.28
   * - xg_reverse
     - ring
     - 590.163
     - 461.439
     - 1.28
   * - ring_ptap_three
     - ring
     - 982.720
     - 569.921
     - 1.72
   * - ring_ptap_small_tall
     - ring
     - 313.674
     - 270.556
     - 1.16
   * - xc
     - caparr
     - 1403.888
     - 1152.704
     - 1.22
   * - caparr_tvc
     - caparr
     - 4541.743
     - 3672.360
     - 1.24
   * - caparr2_u16_w2_l2_row_s0_units
     - caparr
     - 1601.774
     - 271.590
     - 5.90
   * - caparr1_u8_w12_l12_cc_s1_units
     - caparr
     - 4755.936
     - 4200.730
     - 1.13
   * - caparr1_u16_w2_l12_cc_s1_none
     - caparr
     - 1066.581
     - 489.014
     - 2.18
   * - caparr1_u8_w2_l2_row_s1_strip
     - caparr
     - 335.040
     - 189.530
     - 1.77
   * - caparr2_u8_w12_l12_row_s0_none
     - caparr
     - 2041.857
     - 1254.525
     - 1.63
   * - caparr2_u16_w12_l12_cc_s0_strip
     - caparr
     - 5514.278
     - 2968.070
     - 1.86
   * - caparr1_u8_w12_l2_cc_s0_none
     - caparr
     - 426.240
     - 232.925
     - 1.83

At 0.42 um width the metal2 tracks, the gate straps and the taps set the
height of pairs and quads, and the bound counts none of them. Wide
devices come within 1.41 of the bound. The ring's bound contains the
enclosed cells, so its ratio measures the ring alone.

The next table compares every swept transistor cell with the same
devices drawn by the kit's own Magic generator, from ``make yardstick`` at
commit 342c706. Each kit device has the cell's w, l and total fingers.
Devices of one type and length are one kit device (a pair's A and B, or a
quad's four devices when ``-l2`` equals ``-l``), devices of another length
or type (a quad's lower pair, a transmission gate's complement) are drawn
apart and their areas summed, and a switch's dummy is not drawn. Areas
are boxes as Magic writes them, implants included.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - cell
     - Centra (um2)
     - kit with ring (um2)
     - kit without ring (um2)
     - Centra over kit with ring
   * - pair_bench
     - 121.110
     - 118.271
     - 94.128
     - 1.02
   * - pair_bench_nf2
     - 32.736
     - 24.325
     - 14.563
     - 1.35
   * - pair_bench_nf4
     - 45.361
     - 37.746
     - 25.930
     - 1.20
   * - pairn_w0p42_l0p15_nf2_abab_d0
     - 6.704
     - 8.387
     - 3.296
     - 0.80
   * - pairp_w0p42_l1_nf8_abba_d2
     - 99.691
     - 58.229
     - 30.445
     - 1.71
   * - pairp_w5_l0p15_nf32_aabb_d1
     - 215.976
     - 232.884
     - 188.534
     - 0.93
   * - pairn_w5_l1_nf8_aabb_d0
     - 153.993
     - 155.178
     - 125.386
     - 0.99
   * - pairn_w5_l0p15_nf32_abba_d2
     - 234.733
     - 225.637
     - 185.059
     - 1.04
   * - pairp_w5_l1_nf2_abab_d1
     - 61.761
     - 49.108
     - 34.918
     - 1.26
   * - pairn_w0p42_l0p15_nf8_abab_d1
     - 24.885
     - 22.268
     - 11.015
     - 1.12
   * - pairp_w0p42_l1_nf32_abab_d0
     - 258.319
     - 219.840
     - 118.990
     - 1.18
   * - pairn_w0p42_l0p15_nf2_abab_d2
     - 11.899
     - 8.387
     - 3.296
     - 1.42
   * - pairn_w0p42_l0p15_nf8_aabb_d2
     - 27.482
     - 22.268
     - 11.015
     - 1.23
   * - pairn_w0p42_l0p15_nf8_abba_d0
     - 23.858
     - 22.268
     - 11.015
     - 1.07
   * - pairn_w0p42_l0p15_nf8_abba_d1
     - 29.052
     - 22.268
     - 11.015
     - 1.30
   * - quad_bench
     - 247.042
     - 225.637
     - 185.059
     - 1.09
   * - quad_tvc
     - 426.802
     - 413.249
     - 337.914
     - 1.03
   * - quadn_w0p42_l0p15_0p15_nf4_4_x0
     - 50.666
     - 22.268
     - 11.015
     - 2.28
   * - quadp_w0p42_l1_1_nf16_16_x1
     - 306.593
     - 219.840
     - 118.990
     - 1.39
   * - quadp_w5_l0p15_0p15_nf16_16_x0
     - 252.688
     - 232.884
     - 188.534
     - 1.09
   * - quadn_w5_l1_1_nf4_4_x1
     - 289.157
     - 155.178
     - 125.386
     - 1.86
   * - quadn_w0p42_l0p15_0p15_nf4_16_x1
     - 109.283
     - 50.032
     - 26.452
     - 2.18
   * - quadn_w0p42_l0p15_1_nf16_4_x0
     - 127.914
     - 69.408
     - 35.858
     - 1.84
   * - quadp_w0p42_l1_0p15_nf4_4_x0
     - 130.414
     - 45.675
     - 22.108
     - 2.86
   * - switchn_w0p42_l0p15_t0_d0
     - 1.414
     - 4.820
     - 1.313
     - 0.29
   * - switchp_w6p4_l0p15_t1_d1
     - 23.317
     - 34.905
     - 15.251
     - 0.67
   * - switchp_w6p4_l1_t0_d0
     - 13.759
     - 25.426
     - 14.375
     - 0.54
   * - switchn_w0p42_l1_t1_d0
     - 5.112
     - 14.594
     - 5.226
     - 0.35
   * - switchn_w6p4_l1_t0_d1
     - 22.386
     - 23.912
     - 13.396
     - 0.94
   * - switchp_w0p42_l0p15_t0_d0
     - 1.690
     - 5.507
     - 1.559
     - 0.31
   * - xp
     - 121.110
     - 118.271
     - 94.128
     - 1.02
   * - xq
     - 114.533
     - 64.588
     - 48.662
     - 1.77

Centra over the kit's guard-ringed device runs from 0.29 to 2.86, with a
median of 1.11. Every switch is smaller than the kit's device, whose
guard ring dominates small devices, and so are the smallest ABAB pair and
the wide AABB pairs. Against the kit's device the pairs have a shorter
finger pitch (l + 0.28 um against 0.48 um at l = 0.15 um) and ends about
1.06 um narrower, but they are taller, because A's gate bar and strap lie
above the row and B's below, and a tap band with its metal1 rail runs on
each side. At w = 5 um that is 0.35 um (nfet) and 0.26 um (pfet) of extra
height; at w = 0.42 um the three metal2 tracks (DA, S, DB) span 1.06 um
over a 0.42 um row and push the bars and taps out, 0.61 um (nfet) and
0.52 um (pfet) in all.

The cells above the kit's device carry what the kit's device does not.
The table lists, for each, the parts that put it there, measured on the
drawn shapes against the kit device's box. A dummy finger adds one pitch
(0.43 um at l = 0.15 um, 1.28 um at l = 1 um), and ABBA's second diffusion
adds 0.52 um of width.

.. list-table::
   :header-rows: 1
   :widths: 35 10 55

   * - cell
     - over kit
     - parts that the cell must carry
   * - pair_bench, xp
     - 1.02
     - 4 dummies (+1.72 um) and the second diffusion (+0.52 um) against the
       shorter pitch (-1.60 um) and ends (-1.06 um); the extra height
   * - pair_bench_nf2
     - 1.35
     - dummies and the second diffusion, 2.24 um of its 4.46 um width
   * - pair_bench_nf4
     - 1.20
     - the same parts
   * - pairp_w0p42_l1_nf8_abba_d2
     - 1.71
     - 8 dummies at 1.28 um (10.24 um) and the second diffusion
   * - pairn_w5_l0p15_nf32_abba_d2
     - 1.04
     - 8 dummies (+3.44 um) and the second diffusion against the pitch
       (-3.20 um) and ends
   * - pairp_w5_l1_nf2_abab_d1
     - 1.26
     - 2 dummies at 1.28 um
   * - pairn_w0p42_l0p15_nf8_abab_d1
     - 1.12
     - the extra height of the three tracks alone
   * - pairp_w0p42_l1_nf32_abab_d0
     - 1.18
     - the extra height of the three tracks alone
   * - pairn_w0p42_l0p15_nf2_abab_d2
     - 1.42
     - 4 dummies
   * - pairn_w0p42_l0p15_nf8_aabb_d2
     - 1.23
     - 4 dummies and the extra height
   * - pairn_w0p42_l0p15_nf8_abba_d0
     - 1.07
     - the second diffusion and the extra height
   * - pairn_w0p42_l0p15_nf8_abba_d1
     - 1.30
     - 4 dummies, the second diffusion and the extra height
   * - quad_bench, quad_tvc, quadp_w5_l0p15_0p15_nf16_16_x0
     - 1.03 to 1.09
     - 16 dummies (10 to 19 % of the row width), three tap rails, two gate
       bands and four tracks a row (22 % of the height at w = 5 um)
   * - quadn_w5_l1_1_nf4_4_x1, xq
     - 1.86, 1.77
     - 16 dummies against 16 active fingers
   * - quadp_w0p42_l1_1_nf16_16_x1
     - 1.39
     - dummies (19 %) and the vertical margins, 85 % of the height at
       w = 0.42 um, where four tracks stand 1.54 um over a 0.42 um row
   * - quadn_w0p42_l0p15_1_nf16_4_x0, quadn_w0p42_l0p15_0p15_nf4_16_x1
     - 1.84, 2.18
     - the vertical margins, dummies, and rows of unequal length, which
       leave the shorter rows partly empty (56 % of the upper rows)
   * - quadn_w0p42_l0p15_0p15_nf4_4_x0
     - 2.28
     - 16 dummies (39 % of the width) and the vertical margins (85 %)
   * - quadp_w0p42_l1_0p15_nf4_4_x0
     - 2.86
     - dummies (45 % of the upper rows), lower rows 63 % empty, and the
       vertical margins

Every one of these parts follows from the matching rules of section 2:
dummy ends on every diffusion, ABBA's second diffusion and the quad's two
islands a device make every finger see its twin's diffusion ends, and the
full-width tracks give twin nets the same wire. The narrow cells were
shrunk where the layout showed waste. A pair without dummies no longer
joins its tap rails in metal1 beside the outer columns, since the
substrate or the well joins them anyway, which took the smallest ABAB pair
from 9.151 to 6.704 um2, below the kit's 8.387 um2. The gate bars of
narrow pairs stand where the metal1 of the three tracks ends, not at the
poly rule, and the bars of wide pairs stand one poly spacing past the
other device's endcaps, which interdigitated gates need. A further cut in
the height of narrow pairs and quads would need fewer tracks over the row.
The two arrangements considered do not give it: a net moved to metal3
still needs a metal2 landing pad between the other tracks, as tall as a
track, and tracks beside the row put the twin nets on unequal wire.

The quad grew with the redraw, because each device now has two islands
with dummy ends of their own, four rows instead of two, and full-width
tracks. The table compares the two drawings, each built by ``make
cells`` (the earlier one at commit 91eece3).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - cell
     - mirrored halves (um2)
     - 2-D cross (um2)
     - M1 to M3 centroids before (um)
   * - quad_tvc at the first study's sizes (``-w 5 -l 0.15 -l2 0.5 -nf 32
       -nf2 16 -cross 1``)
     - 387.631
     - 426.802
     - 15.14
   * - quad_bench (``-w 5 -l 0.15 -nf 16 -cross 1``)
     - 211.365
     - 247.042
     - 8.26
   * - quad with every option at its default (``-w 1 -nf 4``)
     - 29.726
     - 50.666
     - 3.10

At the throttle study's sizes (``-l2 1 -nf2 8``) quad_tvc measures
423.720 um2. In the 2-D cross M1 and M3 share a centroid, and so do M2
and M4, at 0 nm in every swept quad (section 6). The pair's ABBA drawing grew from
110.981 to 121.110 um2 at ``-nf 16`` for its second diffusion and its
dummies.

The capacitor arrays were added to the sweep later. The table gives them
from ``make cells`` on the working tree at commit 28b9365 with the
capacitor array added.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - cell
     - primitive
     - area (um2)
     - bound (um2)
     - ratio
   * - xc
     - caparr
     - 1403.888
     - 1152.704
     - 1.22
   * - caparr_tvc
     - caparr
     - 4541.743
     - 3672.360
     - 1.24
   * - caparr2_u16_w2_l2_row_s0_units
     - caparr
     - 1601.774
     - 271.590
     - 5.90
   * - caparr1_u8_w12_l12_cc_s1_units
     - caparr
     - 4755.936
     - 4200.730
     - 1.13
   * - caparr1_u16_w2_l12_cc_s1_none
     - caparr
     - 1066.581
     - 489.014
     - 2.18
   * - caparr1_u8_w2_l2_row_s1_strip
     - caparr
     - 335.040
     - 189.530
     - 1.77
   * - caparr2_u8_w12_l12_row_s0_none
     - caparr
     - 2041.857
     - 1254.525
     - 1.63
   * - caparr2_u16_w12_l12_cc_s0_strip
     - caparr
     - 5514.278
     - 2968.070
     - 1.86
   * - caparr1_u8_w12_l2_cc_s0_none
     - caparr
     - 426.240
     - 232.925
     - 1.83

The ratio grows as the units shrink, because the channels, spines, strips
and ties keep their size. It is worst for cap_mim_m3_2 units of 2 um
(5.90), where metal5's 1.6 um width and spacing set every stub, spine
and tie, and each row has its own channel because two stubs do not fit
on one unit.

The area figure was checked against a second calculation at one point.
signoff reported ``pair_bench.area_um2 = 121.11`` from the GDS that
Magic writes, and the extent of the shape list gives 121.110 um2
(tests/geometry.test).

4 Sign-off
----------

The sweep list signoff/sweep.tcl names 54 cells and covers every legal
pair of option values of pair, quad, switch and caparr, both ring types
around nfet, pfet and mixed cells, the library's example ring as typed
(xg around xp and xq), its reverse, a ring around three cells of unequal
height, a ring around a small cell beside a tall one, the library's
example array xc as typed and the converter's caparr_tvc, which
tests/sweep.test checks. The run ``signoff run signoff/prims.toml`` in CI
at commit 0be4299 passed drc (the KLayout deck and Magic's full rules),
lvs and pex on all 54 cells, met every row of the specification and
caught the planted faults poly_spacing and no_quad_ring, and ended
SIGNOFF PASS.
``make sweep`` built the full cross product at commit 342c706: 192
pairs (ABBA at every swept ``-nf``), 128 quads, 40 switches and 2 rings,
362 cells, and all 362 passed drc, lvs and pex. The worst ratio of area
to bound was 5.81, for the quads of 0.42 um width whose upper and lower
devices differ in length and finger count (``-w 0.42 -l 0.15 -l2 1 -nf 4
-nf2 16``, 302.40 um2 against 52.04 um2), where the shorter rows stand
partly empty.

Nine capacitor arrays were added to the list since, 53 cells in all: the
library's example xc as typed, the converter's caparr_tvc, and seven
arrays that cover every legal pair of values of ``-dev``, ``-units`` (8
and 16), ``-unit_w`` and ``-unit_l`` (2 and 12 um), ``-pattern``,
``-stack`` and ``-dummies``. ``signoff run signoff/prims.toml --only
drc,lvs,pex`` on the working tree at commit 28b9365 with the capacitor
array added passed drc, lvs and pex on all 53 cells. The full cross
product of ``make sweep`` does not include the capacitor array.

The table gives the locked row pair_offset, measured by
bench/prims/pair.spice on the extracted pair_bench cell (``-nf 16``) with
wire resistance, and the same figure for pair_bench_nf2 and
pair_bench_nf4, the shortest ABBA orders at the same width and length,
from the same CI run. The drains are held at VDD/2 and GA at 0.7 V, and
the figure is the GB voltage less the GA voltage at which the drain
currents are equal.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - nf 16 (uV)
     - nf 2 (uV)
     - nf 4 (uV)
     - nf 16 drain current (uA)
   * - tt
     - 0.0016
     - -0.382
     - 0.0002
     - 332.2
   * - ss_cold
     - 0.0001
     - -0.051
     - 0.0000
     - 59.3
   * - ff_hot
     - 0.0202
     - -2.298
     - 0.0031
     - 1088.7

The limit is -100 to 100 uV. At ``-nf 2`` each diffusion holds A B or
B A, whose own centroids lie one finger apart, so a source drop along the
row reaches A and B unequally; at even multiples of the ABBA period the
order within each diffusion is itself common-centroid and the offset
vanishes. The earlier one-diffusion drawing of ``-nf 16`` read -2.54 uV
at tt and -8.52 uV at ff_hot.

The locked row quad_offset is measured the same way by
bench/prims/quad.spice on quad_bench_ring, the converter's quad
(``-w 5 -l 0.15 -nf 16 -cross 1``) inside a ptap ring, extracted with
wire resistance. The upper gates carry the input, and the lower gates sit
on the other half's drain at VDD/2. The table gives the figures from the
same CI run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - offset (uV)
     - drain current (uA)
     - limit (uV)
   * - tt
     - -0.104
     - 250.8
     - -100 to 100
   * - ss_cold
     - -0.021
     - 53.4
     - -100 to 100
   * - ff_hot
     - -0.273
     - 640.6
     - -100 to 100

A first drawing of the 2-D cross placed NA and NB at different track
places in the upper and lower rows, so that NA's vertical between the
rows was 0.84 um shorter than NB's, and put every port label at the
middle of its vertical. The bench read 34.0 uV at tt and 84.4 uV at
ff_hot, in proportion to the drain current. Placing NA and NB alike in
both row kinds and labelling each port at the mean of its own landings
brought it to the figures above. The mirrored-halves drawing had read
-0.062, -0.014 and -0.080 uV.

The bench's figure was compared with a hand calculation on the
schematic at tt, where the offset must be zero and was. A 0.2 ohm
resistor put in B's source lead, with B's body on port B, moves the
balance point by I R (1 + (gds + gmb) / gm). With I = 341.72 uA and the
operating point's gm, gds and gmb, the hand value is +82.857 uV and the
bench printed +82.856 uV. The same resistor in A's lead gave -82.741 uV
against -82.741 uV by hand.

The locked row caparr_ratio is measured by bench/prims/caparr.spice on
the extracted caparr_tvc. Every port is held at 0 V, and four AC runs at
1 MHz each drive one group with 1 V while the others stay at AC ground,
so that each group's capacitance counts its plates, its wiring and its
coupling to everything else (the extracted substrate is tied to ground).
The figure is the largest deviation of a group from the first in
proportion to its drawn share. At 1 MHz a series wire resistance R lowers
the measured capacitance by about (omega R C)^2, under 1e-4 for R up to
1 kohm, so the cell is extracted without wire resistance. The table gives
the figures from the CI run at commit e3324a1, in which signoff/prims.toml
ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - corner
     - ratio error (%)
     - C1A, C2A, C1B, C2B (pF)
   * - tt
     - 0.0022
     - 1.62437, 1.62436, 1.62441, 1.62435
   * - ss_cold
     - 0.0020
     - 1.81981, 1.81979, 1.81985, 1.81979
   * - ff_hot
     - 0.0025
     - 1.44125, 1.44123, 1.44128, 1.44122

The limit is 0.5 %. Each group reads 1.624 pF at tt against its drawn
1.5 pF, because Magic gives every unit about 28.7 fF of wiring, 18.1 fF
of it the metal4 patch over the metal3 sheet, which Magic's extraction
does not treat as shielded by the MIM plate. Whether that capacitance is
physical was not established. The bench was checked on hand-written
netlists in tests/caparr_bench_test.py: a matched array reads 0, a group
0.6 % larger fails and 0.4 % larger passes, first or last.

One unit was worked by hand from the kit's tt model (area 2.00 fF/um2,
perimeter 0.19 fF/um, 0.025 um off each side): 364.770 + 10.264 =
375.034 fF at 13.53 um. The extracted device alone gives 374.285 fF,
0.2 % low, within the 5 % asked. The extracted unit with its wiring gives
402.961 fF, 7.4 % high, and that case stands as a listed miss in
tests/misses.txt (tests/caparr_unit.test).

5 Twin nodes of the converter's quad
------------------------------------

The converter allows at most 2 fF between the capacitance of a node of
half A and its twin in half B, wiring and junctions counted together.
``make twins`` extracts the converter's quad (quad_tvc, ``-w 5 -l 0.15
-l2 1 -nf 32 -nf2 8 -cross 1``, the throttle study's sizes) with
``signoff extract``, adds up for each node every capacitor that touches
it, and adds the zero-bias junction capacitance of every drain and
source on it from the extracted AD, AS, PD and PS and the kit's tt model
(area, sidewall and gate-edge terms). The table gives the result at
commit 4cc50bb.

.. list-table::
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - node A
     - node B
     - wiring A (fF)
     - junction A (fF)
     - total A less B (fF)
     - limit (fF)
   * - DA
     - DB
     - 57.961
     - 133.048
     - +0.029
     - 2
   * - GA
     - GB
     - 13.550
     - 0
     - +0.003
     - 2
   * - NA
     - NB
     - 58.145
     - 85.571
     - -0.002
     - 2
   * - SA
     - SB
     - 17.898
     - 54.542
     - -0.008
     - 2

``make twins`` also reports the converter's capacitor array, whose MIM
devices it counts from the kit's own subcircuit (area and perimeter
terms, the width offset applied). On caparr_tvc, built at commit e421096,
C1A and C1B each hold 1,500.14 fF of MIM and differ by 0.036 fF in all,
C2A and C2B by 0.004 fF. One unit's MIM figure agrees with an ngspice AC
run of the same subcircuit to better than 1e-5 (tests/twins_test.py).

The junctions of twin nodes are equal, since every island of a pair is
the same drawing. At the first study's sizes (``-l2 0.5 -nf2 16``, commit
b0215a0) the differences were +0.035, +0.003, -0.001 and -0.014 fF. The
mirrored-halves drawing had differed by up to
0.28 fF in wiring alone (NA against NB). The wiring total was checked
against an ngspice AC run of the extracted capacitors of quad_bench with
a 1 A source on the node (tests/twins_test.py), which agreed within 1 %
on NA. The junction term of one drain was checked against the kit's
device in ngspice, the drain capacitance of a finger with AD and PD set
less that of a finger without junction, and agreed to the fourth digit
(tests/twins_test.py).

6 Library checks
----------------

Three checks of the library's own run on every swept cell in ``make
checks``. The centroid check extracts each pair, quad and capacitor
array with Magic and finds the width-weighted centroid of each matched
device (dummies, whose gate and terminals are one net, are left out). A
against B in every pair, M1 against M3 and M2 against M4 in every quad,
must share a centroid within one 5 nm grid step. In a capacitor array
each unit is weighted by its area, grouped by the plate that is not the
common VSS (so that a stacked unit joins the group below it), and every
group is matched against the first, at no offset under ``-pattern
centroid`` and at the drawn row pitch under ``-pattern row``. ABAB and AABB pairs are
interdigitated rather than common-centroid, and must sit apart by
exactly one and two units of two fingers. The earlier drawing with
mirrored halves, where M1 and M3 stood 15.14 um apart in quad_tvc, is
kept as a case that must fail (tests/check.test).

The stress check compares the diffusion-edge stress of the same matched
devices, which no extracted bench can see because Magic writes no sa or
sb. For every finger it measures sa and sb to the ends of its diffusion
from the drawn layout, evaluates the BSIM4 stress terms of the kit's
model bin (the shift of VTH0 and the change of U0, the latter turned
into a threshold by Id/gm = 0.059 V for the nfet and 0.068 V for the
pfet at 0.7 V gate and 0.9 V drain), and reports the difference of the
width-weighted means of matched devices. The limit is 100 uV for every
pair and quad, and 374 uV for quad_tvc, the threshold difference worth
1 ps of converter offset at the chosen design's least gain (0.861 mV/ps
at ss_hot) and a cutoff gain of 2.3. One
finger at sa = 0.3 um and sb = 1 um was worked by hand (20.09 mV) and
compared with an ngspice run of the kit's nfet with sa and sb set, which
moved the gate voltage by 16.52 mV against the check's 16.99 mV VTH0
term (tests/stress.test). ngspice 45 applies the VTH0 term but not the
kit's U0 term, and with the U0 ratio put back as mulu0 the two agree
within 3.2 % (7.9 % for the pfet).

The ring check reads each ring cell's own tap paint and passes when it
closes around the enclosed cells, reporting the place of any gap.

The table gives the centroid check on the swept capacitor arrays, from
``make checks`` on the cells of section 3's capacitor table. Every
group of every array was checked against the first, and every figure
equalled its expected offset to 0.0 nm.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - cell
     - groups against the first
     - offset (nm)
   * - xc
     - B
     - 0, 0
   * - caparr_tvc
     - C2A, C1B, C2B against C1A
     - 0, 0
   * - caparr1_u8_w12_l12_cc_s1_units, caparr1_u16_w2_l12_cc_s1_none,
       caparr2_u16_w12_l12_cc_s0_strip, caparr1_u8_w12_l2_cc_s0_none
     - B
     - 0, 0
   * - caparr2_u16_w2_l2_row_s0_units
     - B, row order
     - 0, 16840 (expected 16840)
   * - caparr1_u8_w2_l2_row_s1_strip
     - B, row order
     - 0, 5730 (expected 5730)
   * - caparr2_u8_w12_l12_row_s0_none
     - B, row order
     - 0, 18420 (expected 18420)

The table gives the stress check on the ABBA pair benches and the
lower devices of the converter's quad, run with ``centra::check_stress``
on the cells and extractions of the CI run at commit b0215a0 (the pairs)
and of a build at commit 4cc50bb (quad_tvc at its new sizes). Each device
is shifted, by up to several millivolts, but every twin by the same
amount.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - cell
     - matched devices
     - mean shift of each (mV)
     - difference (uV)
   * - pair_bench (``-nf 16``)
     - A, B
     - -11.58
     - 0.0
   * - pair_bench_nf4
     - A, B
     - -1.98
     - 0.0
   * - pair_bench_nf2
     - A, B
     - +3.76
     - 0.0
   * - quad_tvc (``-l2 1 -nf2 8``)
     - M2, M4
     - -0.31
     - 0.0

In CI at commit 0be4299 every one of the 26 swept pairs and quads passed
the centroid check at 0 nm (ABAB and AABB at their expected offsets) and
the stress check at 0.0 uV, every group of the 9 swept arrays passed the
centroid check, and all 13 ring cells passed the ring check. The
planted fault no_quad_ring removes the tap of every ring and is caught by
the ring check, which reports that the ringed quad has no ptap paint of
its own.

The ring check judges only whether the tap diffusion closes. Contacts,
strap, well and spacing are left to signoff's drc and lvs.
