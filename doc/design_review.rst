.. ====================================================================
.. design_review.rst
.. Findings of the architecture plan's review
.. ====================================================================

=====================
Design review results
=====================

*Centra architecture* was reviewed once before any design work (R1 to R9),
and once more after the first landing, together with the changed plan (R10
to R17). The findings are recorded in *Design review of the architecture
plan*, and the plan was fixed as each of them states, with no requirement or
limit eased.

1 Findings
----------

The table gives each finding with its failing case, its severity, the fix
made in the plan and the test or run that covers it. Section numbers refer to
*Centra architecture*. Where the covering test or run is not built yet, the
last column says so and names the step of the order of work (section 7) that
adds it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - CACE sets corner, temperature and supply only by replacing CACE{...}
       tokens, which ngspice rejects, and signoff voids a run on any ngspice
       error. A deck written plain for signoff gives CACE nothing to replace,
       so ``make full`` would print one figure for all seven corners.
     - high
     - The signoff deck is the one source of each bench. A make rule renders
       the CACE template from it by fixed substitution, and a test compares
       the rendering. The short or full form is a deck parameter whose default
       is the short form (section 3.6).
     - Each bench is an xschem testbench whose netlist is the deck that
       signoff runs, with ``.param full=0`` for the short form, checked by
       tests/benches_test.py. The CACE rendering, its test and a ``make
       full`` run whose figures differ across corners are not yet built;
       added with step 9.
   * - R2
     - With the precharge switch MP1 open, VC1A never returns within 1 mV of
       VDD, so cycle_ns is never printed. With VC2A shorted to VC2B the
       transfer is flat and INL is 0/0. A run without a figure is a crash,
       and a crash is no catch.
     - high
     - The cycle bench simulates a fixed 40 ns window and prints the window's
       end when any node is still outside 1 mV of its reset level (VDD for
       C1, VSS for C2). The transfer script always prints the gain, and a
       finite failing INL for a zero span. The open_precharge patch removes
       MP1 from schematic and layout (sections 3.3, 3.6 and 5.3).
     - tests/post_test.py, whose cases include a flat transfer (gain printed,
       INL finite and failing) and a node that never settles (the window's
       end printed). The open_precharge fault, caught by the cycle row
       (38.375 ns, the window's end, at every corner). The short_vc2 fault
       is not caught by the gain row: signoff will not extract a layout
       whose ports are shorted, so the row gets no figure; lvs catches the
       same patch (fault short_vc2_lvs), and the gain fault stands in
       signoff/pending with its reason (converter datasheet, section 9.7).
   * - R3
     - At 16 x 5 um / 0.15 um, sigma Vt is 1.50 mV per device (length factor
       1.42 included) and the cutoff multiplies a gate shift by about
       2.3 V/V, so the M2/M4 share of mean +- 3 sigma is about 14.3/G ps.
       At the plan's gain floor (0.8 mV/ps at ff_hot, about 1.0 at tt) the
       offset is about 14 ps, and M2/M4 at 20 um give 13 ps while passing
       every gain budget. A 30-sample sigma lies between 0.78 and 1.21 of the
       true value (90 %).
     - high
     - The budget is 3 sqrt(2) sigma_Vt S / G with the kit's length factor,
       closed at 8 ps including the mean. Gain is lowered by lengthening M2/M4
       rather than narrowing them (2.19 mV/ps and 4.4 ps at L = 0.5 um, 30
       samples at tt). Layout asymmetry stays under 2 fF per node, because
       2.7 fF on one C1 node costs 1 ps (sections 3.4, 3.5 and 5.4).
     - The sizing study's table in the converter datasheet (section 4),
       whose chosen design lengthens M2/M4 to 0.5 um and gives -3.09 to
       +3.16 ps over 30 samples at tt. The 2 fF layout part is covered for
       the converter's quad (quad_tvc) by ``make twins`` (primitives
       datasheet, section 5) and by the quad's mirror-symmetry test in
       tests/quad.test. The 500-sample ``make mc`` run is not yet built;
       added with step 9, and the twin table of the whole converter with
       step 8.
   * - R4
     - At 1 pF, a 4 x 2 array of 0.5 pF units (15.66 um plates at 0.84 um
       spacing) inside a ring of full dummy units has 24 sites, or
       98.4 x 65.4 um = 6,443 um2 rather than 2,400. The 5,000 um2 stretch
       row fails at 1 pF, and the 10,000 um2 binding row from about 1.2 pF.
     - medium
     - The converter's array has no full-size dummy units. Each capacitor
       takes one corner and one middle unit, the edge is matched by a narrow
       dummy plate strip, and caparr offers stacked MIM (cap_mim_m3_2 above
       cap_mim_m3_1) for twice the density. The C study records the area of
       every candidate (sections 2.2, 3.4 and 3.5).
     - The area table of the C study (converter datasheet), the caparr's
       area table in the primitives datasheet (section 2.5: caparr_tvc
       4,541.7 um2 with strips against 3,750 um2 of budget at 1.5 pF, and
       3,106.2 um2 stacked against 2,175 um2, both over it because of the
       routing channels' capm.2b clearance) and signoff's
       caparr_tvc.area_um2. tvc.area_um2 is not yet measured; added with
       step 8.
   * - R5
     - A half-width switch dummy at -w 0.42 is 0.21 um wide, under diff/tap.2
       and without a model. ABBA or AABB with odd nf, a switch whose device
       and type disagree, and a centroid array whose groups do not divide its
       units are equally impossible. CI either fails on a refusal or gets a
       cell that breaks DRC.
     - medium
     - Each primitive checks its options together. A switch dummy needs -w of
       at least 0.84 um in steps of 0.02 um. The pair's -pattern AABB needs
       -nf a multiple of 4, and ABAB and ABBA take any even -nf (R13).
       Caparr groups must divide its units. The switch's device is named once
       by -dev, with -tgate for the complement. The sweep list states its
       constraints and covers pairs of legal values only, and every refused
       combination is a unit test that must fail and name the option
       (sections 2.2 and 2.4).
     - The pair's refused and accepted pattern counts in tests/options.test
       (``make test``). tests/sweep.test checks that the sweep list
       signoff/sweep.tcl covers every legal pair of values and that each
       entry passes its own checks, and signoff/prims.toml signs off every
       swept cell. The switch's dummy width is refused by tests/switch.test.
       The caparr's refusals, groups that do not add up to -units among
       them, are tests in tests/caparr.test.
   * - R6
     - In hold, only leakage sets the held nodes at DC, so .op puts VC1A at
       0.82 V or 1.45 V where the transient holds 1.19 V with M2 off.
       Integrated .noise then gave 3.2 uV or 202 uV against sqrt(2kT/C) =
       91 uV, depending on the band.
     - medium
     - The noise bench forces each node to the voltage that the transfer run
       ends with, through bench-only resistors whose pole lies far below the
       band, and integrates from well below that pole to well above the
       transfer's RC pole. The integral must agree with kT/C of the extracted
       node capacitance within 20 %, and it sizes a trrandom source in the fft
       bench. kT/C noise (about 130 uV) is far below the distortion at the
       stretch input, so the SNDR row is distortion-limited (section 3.6).
     - The noise bench's own comparison with kT/C, which it prints as
       noise_ratio and ktc_agrees. On the schematic the integral lies 3.8 to
       8.6 times above kT/C, outside the 20 %, because M2 and M4 are still
       in their slow tail at the sample and the frozen bias counts slow
       modes (converter datasheet, section 7.1). The disagreement stands in
       signoff/pending as centra:bench:noise_ktc, and the fft bench's
       trrandom source uses the bench's larger figure.
   * - R7
     - The gain hardly depends on M2's width. At 16 x 0.42 um it is
       0.58 mV/ps at tt and 0.357 mV/ps at ff_hot, a catch at one corner by
       11 % on an ideal schematic. The quad also draws four equal devices
       from one -w and -nf.
     - medium
     - The patch edits the quad's drawing and the schematic in the copy so
       that M2 alone is 4 x 0.42 um, which gives 0.175 mV/ps at tt, 2.3 times
       under the limit (section 5.3).
     - The narrow_m2 fault: its patch draws each of M2's two islands in
       lib/quad.tcl with half the fingers on 0.42 um of diffusion and
       writes M2 so in the quad's netlist and the schematic (4 x 0.42 um,
       1 um long at the chosen sizes). The gain row catches it on the
       extracted converter (converter datasheet, section 9.7).
   * - R8
     - A cp.toml that includes a missing cp.limits.toml stops with SIGNOFF
       ERROR, and one without the include fails the lock check.
     - medium
     - The pump's limits are locked, so cp.toml includes them from the start
       and every binding pump row stands on the pending list until the pump
       is built (section 4).
     - CI's signoff run of signoff/cp.toml, which ends OPEN with iup and idn
       pending. The stretch row mismatch is listed in signoff/pending as the
       project's own row ``centra:stretch:cp_mismatch``, because signoff
       prints it as not measured.
   * - R9
     - The kit loads in 9.5 s per ngspice process, and a 6 ns conversion on a
       flattened 64-finger netlist with RC takes 6.3 s at a 1 ps step and
       0.7 s at 10 ps. Seven corners, 30 samples and four spec faults come to
       about 1,720 conversions in about 123 processes, 200 CPU-minutes at
       1 ps, or 100 minutes on two cores.
     - medium
     - Benches cap the step at 10 ps, which moves gain and sensitivity by
       under 1 %. The budget is kept as counts of runs. In CI the transfer
       covers +-100 ps only, the fft runs N = 16, M = 3 continuous at
       50 MS/s, and the supply bench runs one warm-up and two conversions
       (sections 3.6 and 5.4).
     - The run-count table of the benches in the converter datasheet
       (section 6: 272 transients for a schematic run of the converter).
       The CI time on a two-core machine has not been measured; this
       machine has eight cores.
   * - R10
     - The noise bench gave 246.7 uV at tt against kT/C of 52.7 uV. With
       C1 = C2 only body effect and output conductance pull VC2A - VC2B
       back, so the sampled variance is about n/(n - 1) kT/C, and the frozen
       bias of .noise adds flicker below 1 kHz. A fixed-amplitude source
       keeps injecting after cutoff, and trnoise does not repeat under a
       fixed seed.
     - high
     - Behavioural noise sources of a trrandom sequence times the device's
       own shot or thermal noise density, sized first on an RC of known
       kT/C, and the converter's variance compared with the linearised noise
       equation; n/(n - 1) kT/C printed beside (section 3.6).
     - The noise_tran bench (converter datasheet, section 7.3): sources
       of 2q|I| + 4kT gds' from each device's own channel current in a
       noiseless run, calibrated on a switch charging C (0.996 to 1.027
       times kT/C in variance over the corners, the noise_calibration
       row), the converter's 400-run figure against the linearised
       equation (299.8 against 285.2 uV at tt on the first sizes, tests in
       tests/noise_tran_test.py and tests/linear_test.py), and
       n/(n - 1) kT/C printed beside (104 to 105 uV). The noise_ktc row
       stays in signoff/pending as a listed miss.
   * - R11
     - quad_tvc placed M1 and M3 15.14 um apart and M2 and M4 likewise; only
       the halves shared a centroid, and the centroid check was given the
       halves. One-row ABBA leaves the B segments as one island unlike A's
       two and needs a strap across the row on A's nets only.
     - high
     - Each device is two equal islands with their own dummy end fingers,
       M1 and M3 on opposite diagonals and M2 and M4 likewise, every twin
       net with full-width tracks and verticals at mirror places (sections
       2.2 and 3.5).
     - ``make checks``: the centroid check takes M1 against M3 and M2
       against M4 on every swept quad (0 nm on all nine), and the stress
       check compares the same devices. tests/check.test keeps the
       mirrored-halves drawing as a case that must fail. ``make twins``
       counts junction and wiring capacitance (primitives datasheet,
       section 5), and quad_offset is met at the three corners.
   * - R12
     - ``ring xg -around {xp xq} -type ptap`` gives m1.3ab and met1.3a/b
       errors where a body bar wider than 3 um meets other metal1 at
       0.14 um, and no swept ring encloses cells of unequal size.
     - high
     - Wide-metal rules in lib/rules.tcl and the ring's straps held to them;
       the sweep gains the user's ring as typed, its reverse and three cells
       of unequal height.
     - The wide-metal rule values in lib/rules.tcl, checked against the
       kit's deck (tests/draw.test); the ring's bars held under 3 um and
       its geometry tests in tests/ring.test; signoff's drc, lvs and pex on
       the swept rings xg (the user's call as typed), xg_reverse and
       ring_ptap_three in CI.
   * - R13
     - The bound leaves out implant enclosures and gate contacts, so its
       ratios say nothing of waste; the smallest pair is larger than the
       kit's guard-ringed device. ABBA was refused below nf 8.
     - medium
     - A bound that counts every layer a drawable device carries, the kit's
       generator's bounding box as a yardstick in the same run, and ABBA at
       every even nf.
     - ABBA at every even nf: tests/options.test, tests/geometry.test and
       the swept pair_bench_nf2 and pair_bench_nf4, whose offsets the pair
       bench prints. The bound's hand cases in tests/bound.test,
       tests/quad.test, tests/switch.test and tests/ring.test, and ``make
       yardstick`` (tests/kit.test), whose table is in the primitives
       datasheet, section 3.
   * - R14
     - At 2.0 mV/ps the output at 316 ps is 451 mV and the SNDR 20 dB. A
       throttle of 80 um x 2 um puts about 1.3 pF on the other half's C1,
       slows the reset about 2.3 times, grows the quad and brings the ff_hot
       gain near 0.8 mV/ps.
     - medium
     - Width and length of the throttle swept together, switches resized
       with it, and a stretch point accepted only with worst-corner gain of
       at least 0.8 mV/ps and a cycle within 10 ns.
     - The throttle study (blocks/tvc/sizing/throttle.py, its committed
       table, converter datasheet sections 4.5 to 4.7): 17 candidates at
       seven corners. The chosen M2/M4 of 8 x 5 um / 1 um gives 0.861
       mV/ps at ss_hot and 24.94 dB at ff_cold; the only candidate at
       30 dB at every corner (16 x 5 um / 4 um) falls to 0.497 mV/ps and
       11.62 ns. The stretch row stays pending with three recorded
       attempts. The sizing model counts the throttle's gate charge on the
       other half's C1 (tests/sizing_test.py).
   * - R15
     - Magic's extraction writes no sa or sb, so the kit's stress model is
       off in every extracted bench. An ABBA pair at nf 2 in one diffusion
       gives 11.8 mV of stress offset without dummies and 2.9 mV with one.
     - high
     - An own stress check evaluates the kit's stress terms from the drawn
       diffusion-edge distances of every finger and compares matched
       devices, held to 100 uV for pairs and quads and to 1 ps of converter
       offset for quad_tvc.
     - The stress check in ``make checks`` on every swept pair and quad
       (primitives datasheet, section 6), with one finger compared against
       an ngspice run of the kit's device with sa and sb set
       (tests/stress.test).
   * - R16
     - C = 1.5 pF was chosen before the throttle, the caparr and the
       extraction, and quad_offset was met on a quad that the redraw
       replaces.
     - medium
     - The throttle is settled before C is fixed, C stays provisional until
       confirmed on the extracted caparr and converter, and the redraw keeps
       quad_offset met.
     - quad_offset on the redrawn quad (primitives datasheet, section 4),
       and the throttle study, settled before C (C stays at 1.5 pF).
       C = 1.5 pF is confirmed on the extracted caparr (caparr_ratio,
       primitives datasheet) and on the extracted converter, where every
       binding row is met at every corner (converter datasheet, section
       9.5).
   * - R17
     - At ss, -40 C and 1.62 V the short transfer form gives 1.23 % INL and
       the full form 1.33 %; sat_mv of the short form is the largest output
       within +-100 ps (202 mV at tt), not the saturation (531 mV).
     - low
     - The datasheet's INL margin is taken from the full form at every
       corner, and the short form's figure is named for what it measures.
     - Not yet built; added with step 9.
