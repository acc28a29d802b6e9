Design review
=============

The plan for the primitives and the amplifier went through a review before any design work began. We keep each finding here with its failing case and severity, the fix or the reason there is none, and the test or run that covers it.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With R3 at one unit (about 4 kohm), A1's open-loop gain falls to 100 to 150 and the first-stage gain to 21.5 to 25.9 instead of 29.5. That is 1.1 to 2.8 dB low, with a spread of 1.2 to 1.6 dB across corners.
     - high
     - R3 and R4 are 32 and 256 units, so A1 and A2 drive 100 kohm or more. A1, A2 and A3 must reach 75 dB of loaded open-loop gain at every crossing.
     - The row opamp_gain (``benches/opamp.sp``, loaded open-loop gain with half the gain string and R3 of 32 units as the load) at all 12 crossings, whose schematic item runs in CI; the note "First-stage op-amp A1/A2" gives the figures. The gain row of the amplifier (IA schematic part) is not built yet.
     - covered for A1/A2 (worst crossing 84.15 dB at mos_ff, 125 C, 1.08 V in the sign-off run on 10a7db6); open for the gain row
   * - 2
     - The plan took the first-stage offset sigma as Avt/sqrt(WL) instead of 2 Avt/sqrt(WL). At about 380 um2 a device, 3 sigma gives 0.28 V of output ripple against 0.14 V of room at 1.08 V, and the yield row fails with a probability of about 90 %.
     - high
     - Each input device is 1,600 um2 or more, and its 3 to 6 pF of gate capacitance is carried into the gain-bandwidth, chopper RC and feedback-pole budgets. Offset is a sizing target.
     - A recorded 40-sample run of the first stage's raw offset at mos_ss and 1.08 V at both temperatures (``benches/opamp_offset.sp``, the note "First-stage op-amp A1/A2"), outside CI, and the yield row (IA schematic part).
     - open: the run gave 300 uV sigma at -40 C and 297 uV at 125 C against the 0.2 mV budget, so the loads are not yet sized for offset (listed as ``kelpair:run:opamp_offset``)
   * - 3
     - A long, low-gm PMOS load needs Vsg = 0.70 V at mos_ss, 125 C and 1.08 V, which leaves the input pair 50 mV of Vds. The first-stage gain then falls to 11.8 instead of 29.5.
     - high
     - The loads run in weak inversion with Vsg of 0.4 V or less at that corner. The pair's Vds there must be 0.2 V or more.
     - The row opamp_pair_vds at all 12 crossings (schematic item in CI), and ``tests/test_opamp.py``, which sizes A1/A2 with the fold margin set 2 mV past and 2 mV inside the 0.2 V limit at mos_ss, 125 C and 1.08 V.
     - covered (the pair keeps 0.329 V or more in the sign-off run on 10a7db6, because the folded topology puts its drains a fold source's Vsd below VDD)
   * - 4
     - The plan needed 304 chop runs, four 20 ms chopnoise runs and three re-extractions. At 39 to 68 s a chop run on a netlist of the IA's size, that is 3 to 6 CPU hours against the 60-minute limit.
     - high
     - The chopper-short fault is held against offset_nominal, which reruns 12 runs instead of 120. Stretch rows run at tt only, chopnoise runs a short form in CI, and the chop bench aims at 20 s a run. The budget is about 110 CPU minutes (about 60 minutes on 2 cores), and no row, sample count or corner is dropped.
     - Every issue records the sign-off run's time from signoff's log. The stand-in timing (the note "Stand-in timing of the chop transient", commits 4938e6a and fcb308f) took 25.3 s a 300 us run on one thread with A3's divider compensated and 39.1 s as specified. At 25.3 s the plan takes about 129 CPU minutes, 64 minutes or more on 2 cores.
     - open: the budget did not fit 2 cores, and the fifth review restates it (V2 and V4 below), listed as ``kelpair:plan:ci_budget``
   * - 5
     - About 4 pF of gate capacitance at the inverting input meets tap resistances of 26 kohm at code 01 and 44 kohm at code 00, giving feedback poles at 1.6 and 1.0 MHz. With an otherwise ideal 20 MHz op-amp the loop peaks by 6.4 dB at code 01 and 15.9 dB at code 00.
     - medium
     - The compensation follows the gain code (a switched lead capacitor across R2, or a switched Miller capacitor). The peaking row holds every code to 1 dB, and a stretch row holds the lower codes' gain error.
     - The rows opamp_dm_peaking_c11 to opamp_dm_peaking_c00, A1 and A2 in their real network at each of the four codes and all 12 crossings (schematic item in CI), and the codes bench's peaking row (IA schematic part, not built yet).
     - covered for A1/A2 (no code peaks); open for the peaking row
   * - 6
     - Halving A1's tail raises its mostly thermal noise by 1.27 times (23.7 to 30.1 nV/rtHz at mos_ss and 125 C). The budgeted total becomes 47.8 nV/rtHz and still meets the 50 nV/rtHz row.
     - medium
     - None to the design, which is not moved toward the limit to catch a fault. tail_halved is listed as an expected miss with these figures, and tail_halved_bias plants the same patch against our operating-point check (every branch current of A1, A2 and A3 within 10 % of the sizing record).
     - Faults tail_halved and tail_halved_bias, with the faulted noise figure printed beside its limit (IA schematic part).
     - open
   * - 7
     - A unit 20 % longer has 19.5 % more resistance. In any of the 114 R2 units it moves the gain by only +0.014 dB and passes, while in one of the four R1 units between the top-code taps it drops the gain by 0.39 dB to about 46.95 dB.
     - low
     - The patch lengthens a unit between the top-code taps, and its comment names that unit.
     - Fault gain_rppd_longer (IA schematic part).
     - open
   * - 8
     - With the arm stepped on a chopper edge, or a window that starts at 0 us, one window holds a half period with no settling loss. A single-pole chain with tau = 0.35 us and no offset then reads 9.4 uV at 1.08 V and about 11.5 uV at 1.32 V.
     - medium
     - The arm steps at 175 us in mid-phase, and the outputs are averaged over 50 to 150 us and 200 to 300 us. The measured bridge mean is subtracted, because it is -13.5 uV at 1.08 V rather than the nominal value.
     - Single-pole stand-in run through the chop deck, with its offset within 1 uV of zero and its gain and settling matching the closed form (IA schematic part).
     - open
   * - 9
     - ``kelpair prim mirror --dev sg13_lv_nmos --ratio 1:4 --order ABAB`` is refused if the order is a seed to be repeated and mirrored, because every tiling of ABAB has equal A and B counts. BBABB and BBABBBBABB are both common-centroid.
     - medium
     - The order names the interleave style (ABAB interdigitated, ABBA mirrored) and is applied to the ratio's unit counts. A request is refused only when neither the 1+N nor the 2+2N form has coincident centroids.
     - Unit test that runs the specification's mirror command as written (tests/test_mirror.py), and the checker's order rule on every listed mirror and on the case mirror_order_swapped (tests/test_check.py).
     - covered
   * - 10
     - The input pair is NMOS in the substrate and carries a ptap ring, so a patch that opens its ntap ring has nothing to remove. The fault build fails, and signoff counts that as no catch.
     - medium
     - The fault opens the ntap ring of A1's PMOS load pair, which is listed as a cell. The same closure test holds the input pair's ptap ring.
     - Fault ntap_ring_opened in ``signoff/ia.toml``: tests/faults/ntap_ring_opened.patch leaves the right segment of every ntap ring out, the build redraws the PMOS example pair (8u/2u, nf 4, ABBA, ntap), and ``kelpair check`` must report its ring diffusion open. It moves to A1's PMOS load pair when A1 is drawn. The ptap ring of the NMOS pairs is held by the same closure rule on every listed cell and by the checker case ring_implant_gap (tests/test_check.py).
     - covered; in a patched copy the opened pair still passed the kit's DRC and LVS (``signoff run --only drc,lvs``), so only the checker catches it
   * - 11
     - The ring's diffusion, contacts and Metal1 were merged before the test for one polygon with one hole. A ring whose diffusion is cut under continuous Metal1 then passes, although that side no longer ties the well.
     - medium
     - Closure is tested layer by layer. The diffusion with its implant must be closed on its own, and so must the Metal1.
     - Checker cases ring_diffusion_gap (a gap of 600 nm in the ntap ring's Activ under continuous Metal1), ring_implant_gap (a gap in the ptap ring's pSD over continuous Activ and Metal1) and ring_metal1_missing (one Metal1 side left out over continuous diffusion) in tests/test_check.py. Each fails with its own line and no other.
     - covered

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification, and nothing was simulated. Each is kept with the rule it sets for the part that is not built yet.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - R1 carries no current for a common-mode signal, so A1 and A2 act as unity-gain followers fed back through R2 (57 units, about 215 kohm at about 3.8 kohm a unit) into the 3 to 6 pF gate of the input device. That pole lies at 120 to 250 kHz, and with 20 MHz of gain-bandwidth the loop crosses near 2 MHz with under 7 degrees of margin. The codes and chop benches read differential gain and A3 rejects common mode, which lets a ringing first stage meet every row. The case holds for the plan: a probe with a single-pole 20 MHz op-amp in this loop (doc/probes/cm_loop.sp, ngspice) peaks by 38, 41 and 44 dB at the A1 output for 3, 4 and 6 pF.
     - high
     - Common-mode phase margin of A1 and A2 is a design target at every gain code. A lead capacitor across each R2 sets the high-frequency feedback of both loops. The codes bench gets a common-mode drive and prints ``codes.cm_peaking_db``, the largest ratio of the common-mode response at the A1 and A2 outputs to that of the same network around an ideal op-amp (T1 below). Our own binding row cm_peaking holds it to 1 dB and is now in the locked limits.
     - The rows opamp_cm_peaking_c11 to opamp_cm_peaking_c00, A1 and A2 in their real network at each code against the same network around a reference op-amp, at all 12 crossings (schematic item in CI), and the codes bench's cm_peaking row (IA schematic part, not built yet).
     - covered for A1/A2 at the locked corners (worst 0.947 dB at mos_ff, 125 C, 1.08 V and code 00 in the sign-off run on 10a7db6); over 1 dB at every code at mos_ff, -40 C, 1.32 V with wcs resistors and MIM, outside CI and listed under ``kelpair:run:crossings``; open for the amplifier's row, listed as ``ia:spec:cm_peaking``
   * - S2
     - The offset row applies mismatch only at tt, ss and ff, and at ss_hot (mos_ss, 1.08 V and 125 C) only the yield row does. A residual offset there with zero mean and 8 uV sigma is 24 uV at 3 sigma and misses 20 uV. Yet 98.76 % of samples lie within 20 uV, so 38 or more of 40 pass with a probability of 98.7 % (binomial), which meets the yield row, and offset_nominal sees no mismatch. The case holds for the plan by this hand calculation.
     - medium
     - Our own binding row offset_ss_hot holds ``chop.vos_uv``, 3 sigma over 40 samples, within plus or minus 20 uV at ss_hot. It reuses the yield row's samples there, and it is now in the locked limits.
     - The offset_ss_hot row of the locked limits (IA schematic part).
     - open (row written, bench not built, listed in signoff/pending as ``ia:spec:offset_ss_hot``)

Third review: the changes after the second
-------------------------------------------

One reviewer probed half of A1 in ngspice with real input devices of 500u/4u, kit rppd units, a kit MIM lead capacitor and an idealised gain stage. The cases below are the reviewer's figures, not runs of ours.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - With Cf across R2 the common-mode gain rises by design from 1 to 1 + Cin/Cf above about 100 kHz. Taken against the 10 Hz gain this reads as 8.0 to 9.2 dB of peaking with Cf = 1.6 pF, and about 1 dB only at 25 pF, where R2 Cf is 5.4 us.
     - high
     - ``cm_peaking_db`` is the largest ratio of the common-mode response to that of the same network around an ideal op-amp, which is the loop's own peaking T/(1+T). The 1 dB limit stands, and both own rows are in the locked limits.
     - The op-amp benches in both loops (rows opamp_dm_peaking_c11 to _c00 and opamp_cm_peaking_c11 to _c00), whose reference network keeps the real input pair and tail so that the designed rise of 1 + Cin/Cf divides out, and the cm_peaking row (IA schematic part).
     - covered for A1/A2; open for the amplifier's cm_peaking row
   * - T2
     - R2 Cf adds to the chain's time constant, which came to 0.65 us at tt and 0.79 us at ss_hot. The averaging loss of 2 tau/T_half then takes the top gain to 47.11 dB at ss_hot against a 47.17 dB minimum.
     - high
     - The output chopper has a blanking window of 2 us after each edge (0.022 dB at 0.79 us, 0.047 dB at 1 us). The budget holds the chain tau at 1 us with blanking.
     - The rows opamp_tau and opamp_settling (``benches/opamp_step.sp``, a 5.4 mV step at the inputs of the code-11 network) at all 12 crossings (schematic item in CI), and the gain row (IA schematic part, not built yet).
     - covered for A1/A2 (worst time constant 0.976 us at mos_ss, 125 C, 1.08 V in the sign-off run on 10a7db6); open for the gain row
   * - T3
     - In one shared-diffusion row the example pair (ABBA, two units a device, 2 dummies) leaves A about 11 % above B in the mean of 1/(SA+L/2)+1/(SB+L/2). A 1:4 mirror (BBABB) is 22 % apart with 1 dummy.
     - medium
     - Four or more units a device use the complementary order, multi-row arrays alternate ABBA and BAAB rows, and elsewhere every unit is an identical island with one dummy at each end.
     - The edge-stress test on every drawn pair (layout review L1 below). ``kelpair check`` applies the same rule to every listed pair, mirror and array in ``make test``, and tests/test_check.py runs it on 48 drawn pairs, 18 drawn mirrors (1:1 to 1:8 and 1:16, both orders, all three ring kinds), 24 drawn pair arrays (2, 4 and 6 rows) and 16 drawn mirror arrays. The checker case array_row_order_swapped (row 3 drawn as a copy of row 2) fails it, with A 13.0 % above B.
     - covered
   * - T4
     - The IA holds about 700 rppd units, not the 138 of the timed stand-in. 704 kit rppd alone took 4.6 s a run against 0.8 s for 128.
     - medium
     - Only the pair cells are extracted with rc. One chop-length run on a stand-in with the IA's device and resistor counts is timed before the IA is assembled.
     - The timed stand-in run: 104 PSP devices, 712 rppd, 6 MIM and 16 transmission gates took 22.9 to 25.3 s a 300 us run at a 100 ns step on one thread (37.0 to 39.1 s as specified, with A3 oscillating), commits 4938e6a and fcb308f (the note "Stand-in timing of the chop transient"). The extracted amplifier is to be timed again.
     - covered
   * - T5
     - cm_peaking and offset_ss_hot stood only in the project's configuration, where they could be loosened or dropped unseen.
     - low
     - Both rows are in the locked limits, and signoff/ia.toml no longer holds them.
     - signoff's lock check, which runs in CI.
     - covered

Fourth review: the amplifier's assembly and benches
---------------------------------------------------

One reviewer read the specification, the plan, the locked limits, signoff's help and the drafted issues for the amplifier's schematic and benches, and worked cases through them. The cases are the reviewer's figures, not runs of ours, and each fix is written into the plan.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - U1
     - The fast chop settings moved the offset by 0.011 to 0.05 uV, inside a 0.1 uV bar, but read settling 0.6 to 1.3 us short. A check of settling that only asks for the right order passes a deck that times from the end of the blanking window.
     - high
     - Fast settings are kept only where offset, gain and settling all agree with the 100 ns run, and the stand-in's settling must be within 0.2 us of tau ln 2000. The plan of the fifth review reads settling from a settle bench of its own at a 100 ns step (V1 below).
     - The chop bench's hand check and the agreement check (not built yet).
     - open, listed as ``kelpair:bench:chop``, ``kelpair:bench:settle`` and ``kelpair:check:agree``
   * - U2
     - cap_cmim is defined only through cornerCAP.lib, so a deck that loads cornerMOSlv.lib and cornerRES.lib alone stops at the first MIM, and ``--corner mos_ss`` names no passive corner.
     - high
     - ``kelpair sim`` loads cornerCAP.lib too, takes the passive corner that the locked limits pair with the MOS corner and prints it, and one test runs a sample of the amplifier.
     - That test (not written yet).
     - open, listed as ``kelpair:cmd:sim_ia``
   * - U3
     - Taken literally, the shortest bench at the skipped crossings is noise, codes or ac, so neither chop nor cm_peaking would run at mos_ss, 125 C with bcs passives, where the op-amp probe's common-mode margin was thinnest (0.76 dB).
     - high
     - Chop, noise and codes run without mismatch at every crossing the CI corners skip, at both supplies and temperatures. A miss becomes a row or is listed.
     - The recorded crossings run (not made yet).
     - open, listed as ``kelpair:run:crossings``
   * - U4
     - About 184 chop runs take 18 to 29 minutes on 2 cores on the schematic and 60 to 104 minutes on the extracted netlist. Half the CPU time is the least that a 2-core run can take, not the most.
     - medium
     - The budget is restated from a stand-in of extracted size, and ``.ci/run`` is timed once under ``taskset -c 0,1``.
     - A 2-core run of ``.ci/run`` recorded in doc/ci_time.rst (no such run is recorded yet).
     - open, listed as ``kelpair:plan:ci_budget``
   * - U5
     - A Welch estimate over K segments has a sigma of about 4.34/sqrt(K) dB, so a 1 dB bound at three frequencies fails a correct trnoise fit in about 1.4 % of runs at K = 150, and trnoise cannot be seeded.
     - medium
     - CI compares the fitted closed form with .noise, and the generated spectrum is checked once outside CI.
     - The chopnoise bench's trnoise item (not built yet).
     - open, listed as ``kelpair:bench:chopnoise``

Fifth review: the plan after the op-amp issue
---------------------------------------------

The CI budget of the op-amp issue was over 60 minutes on 2 cores, so the plan was revised (chop and settle benches, a long R3/R4 unit, one operating point a deck, Debian's python3 in CI) and went to a reviewer. V1 to V6 are the reviewer's cases, and V7 to V9 are measurements reported with the revised plan. None of the figures below is a run of ours.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - report.json keeps only each row's worst value and spec/values.csv only the figures that a row names, so the settle bench's gain, offset and supply current would be recorded nowhere, and the agreement check could not run.
     - high
     - Own rows gain_settle, offset_settle and supply_settle hold those figures at the same limits and 12 points, and the check reads spec/values.csv. The three rows are in the locked limits.
     - The agreement check's tests and its run in CI (not written yet).
     - open, listed as ``kelpair:check:agree`` and ``ia:spec:gain_settle``, ``ia:spec:offset_settle``, ``ia:spec:supply_settle``
   * - V2
     - The measured run kept 1.67 cores busy, not 2, and each fault runs in its own copy at one job, so the faults cost at least 17 CPU minutes, not 8. No bench set ``minutes``, so a hung operating point would hold a core for 30 minutes.
     - high
     - The budget is 78 CPU minutes at 1.67 cores, about 47 minutes. Every transient bench sets ``minutes``, and the LVS fault names the amplifier's item.
     - A 2-core run of ``.ci/run`` recorded in doc/ci_time.rst (no such run is recorded yet).
     - open, listed as ``kelpair:plan:ci_budget``
   * - V3
     - A3 at 0.15 V from either rail leaves 0.6 mV of raw offset beside the full-scale signal at 1.08 V. A1/A2 reach 0.3 mV sigma, so about 1.7 samples in 40 would clip at mos_ss and 1.08 V, against the two that the yield row allows.
     - high
     - A3 swings to within 0.1 V of either rail at mos_ss and 1.08 V. The chop bench prints the raw offset and the closest approach to either rail, and the op-amp's raw offset stays listed until it meets 0.2 mV.
     - The A3 swing row and the chop bench (not built yet).
     - open, listed as ``kelpair:cell:opamp_a3`` and ``kelpair:run:opamp_offset``
   * - V4
     - With one output-chopper switch shorted the offset reads about a third of the raw offset, which is near zero without mismatch, so offset_nominal would not see the fault.
     - medium
     - The fault is held against offset_ss_hot, whose 40 mismatch samples read a third of 0.3 mV sigma against 20 uV.
     - The fault entry of the layout (not built yet).
     - open, listed as ``kelpair:fault:chopper_short_offset``
   * - V5
     - The gain error terms add to 0.28 dB of the 0.3 dB. Cf sits after the tap switch, so Rsw Cf (1 + 2R2/R1) adds to the chain's time constant, and tap switches of 2 um and 4 um gave 46.79 dB and 26 us of settling at mos_ss, -40 C and 1.08 V.
     - medium
     - The tap switches are sized for at most 6 kohm at mid-supply at mos_ss, -40 C, 1.08 V and wcs, and their capacitance is carried into cm_peaking. The loop benches use 10u/0.13u and 20u/0.13u stand-ins until then.
     - The switch bench's on-resistance row and the chop bench at every crossing (not built yet).
     - open, listed as ``kelpair:cell:chopper``
   * - V6
     - Counting the edge at 150 us, whose half period holds the bridge step at 175 us, reads settling over 25 us everywhere.
     - low
     - Settling is read over the edges at 50, 100, 200 and 250 us.
     - The chop bench's hand check on the settle deck (not built yet).
     - open, listed as ``kelpair:bench:settle``
   * - V7
     - With Debian's python3 3.13 alone on PATH, two command-line tests fail, because they pin the argparse wording of Python 3.11.
     - high
     - Own one-line refusals for unknown commands and choices, and ``.ci/run`` builds the environment with Debian's python3.
     - A clean-clone run with Debian's python3 (not made yet).
     - open
   * - V8
     - Every ``.ac`` and ``.tran`` of the op-amp loop and step decks repeats the gmin-stepping search for the operating point, so they took 17 to 97 s a run and 26 of the 38 CPU minutes of the clean run.
     - high
     - One operating point a deck, reused by every analysis.
     - A before-and-after table of the 72 op-amp figures and a 2-core run (not made yet).
     - open
   * - V9
     - On the full-chain probe klu gave no speed at a 2 us step, refused ``.nodeset`` and found no operating point at mos_ff, -40 C and 1.32 V.
     - low
     - The chop bench uses the default solver.
     - The chop bench at every crossing (not built yet).
     - open, listed as ``kelpair:bench:chop``

Layout review of the diff pair
------------------------------

The pair as first drawn passed DRC and LVS at its listed sizes. A layout review then took it as an input pair for a 20 uV offset limit, and a probe drew 30 random requests and ran 10 malformed command lines. Each case below was measured before the repair and again after it. The before figures are from the drawing of commit a2d7ae6 and the after figures from commit 2eba5b7. The offsets and capacitances come from the pair bench on the netlists extracted with parasitics "rc", and the edge figures from the edge rule (``kelpair.check.edges``).

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Before
     - After
     - Fix
     - Covered by
   * - L1
     - Every diffusion edge falls on device A. The dummies stood on their own diffusion one empty slot away and both orders put A at each end, so A had the edge fingers (SA = 0.34 um) and B had none.
     - Mean of 1/(SA+L/2)+1/(SB+L/2): A above B by 86.5 % (PMOS 8u/2u nf 4 ABBA) and 76.5 % (NMOS 40u/4u nf 8 ABBA), relative to their mean.
     - 0.000 % on all eight listed pairs and on 384 swept requests (both devices, both orders, nf 4 to 16, dummies 1 and 2, three lengths, two finger widths, rings and none).
     - Dummies share the row's diffusion at the gate pitch with their gate, source and drain on S. Four units a device or a multiple of four are drawn as a complementary row (ABBABAAB), whose half turn swaps A and B. Other counts are drawn as identical islands with a dummy at each end.
     - ``tests/test_edges.py`` (the sweep, and the old drawing as a failing case), and ``tests/test_diffpair.py`` (poly at the pitch on both sides of every active finger, islands alike, every drawn layer of a complementary row unchanged by a half turn).
   * - L2
     - One 240 nm Metal2 source track, fed from the middle, gives a systematic offset at 5 uA a device.
     - -6.46 uV at tt, -6.44 to -6.61 uV over the corners (NMOS 40u/4u ABBA). +7.40 uV at tt, up to +7.60 uV (the same with ABAB). +3.60 uV at tt, up to +3.66 uV (PMOS 8u/2u ABBA).
     - +0.030 uV at every corner (NMOS 40u/4u, where ABBA and ABAB are now the same drawing). -0.156 to -0.162 uV (PMOS 8u/2u). At most 0.27 uV in magnitude on the other listed pairs (NMOS 16u/1u ABAB, ring none).
     - Every source strip and dummy strip goes to several Metal2 source tracks, stacked through Via2 to Via4 to plates on Metal3, Metal4 and Metal5 over the whole row, with the S pin on the Metal5 plate.
     - Our rows ``pair_*_offset`` (at most 0.5 uV) on every listed pair. The bench agrees with a nodal solve of the extracted source network within 20 % on the PMOS pair with its plates removed (-4.30 uV against -4.26 uV at tt), in ``tests/test_pair_bench.py``.
   * - L3
     - The gate straps ran from each device's first head to its last, so GA was 69.7 um long against 52.2 um for GB (NMOS).
     - GA against GB: 5.87 % (NMOS), 21.3 % (PMOS). DA-GB against DB-GA: 9.95 % (NMOS), 57.2 % (PMOS).
     - 0.000 % and 0.000 % on both (GA = GB = 52.37 fF for NMOS, 19.43 fF for PMOS), and at most 0.017 % on the other listed pairs.
     - Both straps are on Metal2 over the whole row, GA above and GB below, with the drain tracks placed alike about the row's centre.
     - Our rows ``pair_*_gates`` (1 %) and ``pair_*_cross`` (5 %) on every listed pair. The parsed capacitance agrees with an ac run on the extracted netlist within 5 %.
   * - L4
     - A PMOS pair with dummies failed pSD.b. The implant of the dummies and of the row each stood 0.3 um beyond its diffusion, which left a gap of the gate pitch less 0.9 um across the empty slot. That is under 0.31 um for a pitch between 0.9 and 1.21 um.
     - DRC errors for l from 0.525u to 0.825u with fingers of 0.3 um or more, and from 0.465u to 0.765u with narrower fingers (their contact pads need a wider pitch). 0.52u, 0.83u, 0.46u and 0.77u were clean.
     - No gap is left. A signoff run outside CI on commit 58a3b12 (``--only drc,lvs``) drew 941 pairs and found them clean in DRC and LVS: 705 PMOS pairs (nf 4 islands with 1 um and 0.2 um fingers, and nf 8 rows, l from 0.13u to 1.3u in 5 nm steps) and 236 NMOS pairs (ABAB, nf 4 with a ptap ring and nf 8 with ring none, l from 0.13u to 1.3u in 10 nm steps).
     - One implant is drawn over the whole row, islands included.
     - Four listed cells at the former window's edges (0.525u and 0.825u with 1 um fingers, 0.465u and 0.765u with 0.2 um fingers), in drc, lvs and the pair rows.
   * - L5
     - ``--ring none`` gave a cell that was not clean on its own. Nothing tied the body, and the B pin sat on the dummies' Metal1 bar, or was missing with no dummies.
     - NMOS failed LU.b and PMOS LU.a. LVS found the bodies on a floating net.
     - Clean in DRC and LVS.
     - A pair without a ring has tie bars above and below the row, joined by Metal1 at both ends, with B on the bottom bar. ``--dummies`` must be at least 1.
     - Two listed cells with ring none (NMOS 16u/1u nf 8 ABAB, PMOS 8u/2u nf 4 ABBA), and ``tests/test_diffpair.py``.
   * - L6
     - ``rules.W_FINGER_MAX`` was never checked.
     - Fingers of 20 um and 250 um were drawn.
     - A finger over 10 um (nmos_maxW and pmos_maxW of the kit's PCells) is refused, and the refusal names the smallest nf that works.
     - ``check_finger`` in both generators.
     - ``tests/test_fingers.py`` and ``tests/test_refused.py``.
   * - L7
     - An output folder that could not be made, or ``--w 1e400u``, ended in a traceback, and a failed CELL.spice left CELL.gds behind.
     - Tracebacks and partial output.
     - One line on stderr, a non-zero exit and nothing left behind, for every refusal and failure to write.
     - The three files are written into a hidden folder and renamed together. Sizes must be finite, and the parser's errors are one line.
     - ``tests/test_cli.py``.

A row is marked covered only once its covering test exists and runs in CI.

Layout review of the arrays
---------------------------

The input pair and load mirror arrays passed DRC and LVS as first drawn. Two rules of the kit's layout rules document are not held by the kit's deck as signoff runs it, so we checked both on the drawing. The figures are from the drawing of commit 322d691.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Figures
     - Fix
     - Covered by
   * - A1
     - LU.b limits the distance from any part of an n+ diffusion to a ptap to 20 um, but the kit's deck reports a diffusion only when no part of it reaches a ptap sized by 20 um. A long row that reaches a tie at one edge passes however far its other edge lies.
     - The four-row input pair drawn without its inner tie row passed signoff's DRC with parts of rows 1 and 2 at 22.6 um from every ptap. The eight-row PMOS mirror without its three inner tie rows failed LU.a, which the deck measures on every part of the diffusion. With the tie rows the farthest part is 11.28 um away in the pair and 10.97 um in the mirror.
     - A tie row between every two rows, joined to the ring, so that each row has a tie or the ring beside it.
     - The layout checker's latch-up rule (every part of the source and drain diffusion within 20 um of a tie of the body's kind) on every listed cell, tests/test_latchup.py, and the fault tie_row_removed. The deck's weakness stays listed in signoff/pending as ``kelpair:tool:lu_b``.
   * - A2
     - Metal wider than 30 um needs slits (Slt.c), which the kit's open deck does not check. One source plate over the whole input pair would be 47 um tall.
     - 105.4 um by 47.0 um as one plate on Metal3 to Metal5.
     - One plate on each pair of rows (22.6 um tall at most, since a row is at most 11.04 um), with Metal5 stripes across the tie bands.
     - ``tests/test_array.py``, which shrinks every Metal3, Metal4 and Metal5 shape of both listed arrays by 15 um from each side and finds nothing left.

Third layout review
-------------------

A review of what had landed since the pair repairs drew 80 random requests, swept 80 PMOS pairs across the former pSD.b window and planted 272 layout faults into copies of the 14 listed cells. The checker caught every fault that moved a gate, a unit, a dummy, a tie row, a Via2 or a Metal3 route. The rows below are what it let through, with what else the review found. Before figures are from commit b3c6e05 unless a row says otherwise, and after figures from the commit that a row names or, where none is named, from the tests that cover it on the main line.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Before
     - After
     - Fix
     - Covered by
   * - 1
     - Every GDS carried the time at which it was written (BGNLIB and BGNSTR), so the same request gave other bytes a second later.
     - Two draws across a whole second differ, and the date words hold the clock (2026-12-22 23:16). Both new tests fail on the old exporter.
     - The bytes of all three files are equal, and all twelve date words are zero (commit ce128dd).
     - The exporter writes with ``gds2_write_timestamps`` off.
     - ``tests/test_cli.py``: ``test_gds_dates_hold_no_clock_time`` and ``test_same_request_gives_the_same_bytes_across_a_changed_clock``.
   * - 2
     - A hole of 1 um by 3.96 um in the NWell between the two B islands of dp_plv_w8u_l2u_nf4_abba_d2_none puts well edges 540 nm from both B islands and from no A island. The models set every well-proximity coefficient to zero.
     - No finding from the checker, and clean in DRC and LVS.
     - ``well proximity``: the mean 1/dx of A is 0.0000/um and of B 0.1534/um, 200 % apart. Every listed PMOS cell sees no side edge within 5 um, and A and B agree exactly in y (0.3472 to 0.5495/um, 0.1172/um in the eight-row mirror). Without the 5 um reach, the x terms of the listed island pairs differ by 55 to 68 % (outside CI, commit fe29fd3).
     - The well-proximity rule (``kelpair/check/wells.py``) in x and in y, within 1 %, counting edges within 5 um. A PMOS ring is widened in x where an active channel would lie within 5 um of a side edge of the well. The listed cells are drawn as before, and cells of the drawn sweeps grow by 220 to 2555 nm a side.
     - The case well_hole, ``tests/test_wells.py`` (limits in both orders and axes, the reach, the widened cells in DRC and LVS), and ``kelpair check`` on every listed cell in ``make test``.
   * - 3
     - The contacts under a ring side or an inner tie row were not tested. All 49 planted faults that removed the contacts of one ring side survived.
     - No finding on ring_contacts_missing, array_tie_contacts_missing, ring_contacts_half or array_tie_contacts_half. The first two were listed misses.
     - The right side has no contact (1.92 um, 12 contacts drawn), the tie row has no contact (10.72 um, 67 drawn), and the half cases read 0.96 um against 1.92 um and 5.44 um against 10.72 um. One contact fewer or more on a top side reads 11.68 um or 12.00 um against 11.84 um. Every listed cell is contacted exactly as drawn (commit 2addd51).
     - The contacts rule (``kelpair/check/contacts.py``) holds the count and the contacted length of every ring side, ring-none tie bar and inner tie row against the generator's own tie segment. One contact margin is shared by the generator and the checker.
     - Seven contact cases in ``tests/test_check.py`` and ``tests/test_contacts.py``.
   * - 4
     - The strict expected failures of the tests were not in signoff/pending, the list that CI prints.
     - 8 expected failures, none of them printed by CI.
     - 3 are mended (the two contact cases and the schematic offset at ss_hot). The other 5 each have a row ``kelpair:miss:NAME`` whose reason is the expected failure's own.
     - ``listed_miss`` in ``tests/conftest.py`` reads the reason from the row and fails the collection without one.
     - ``tests/test_misses.py``, which holds the rows and the misses to each other and refuses an expected failure written in a test file.
   * - 5
     - On the schematic of dp_nlv_w400u_l4u_nf40_abba_d2_ptap_rows4 at mos_ss, 125 C and 1.08 V, with reltol 1e-6, abstol 1e-14 and vntol 1e-9, the pair bench found no operating point at a gate difference of -10 uV, even after an op at zero difference.
     - No operating point at -10 uV (V(S) nan). Of 101 points from -50 to +50 uV only -10 uV failed. The extracted input pair read -0.0014 uV at ss_hot.
     - Every point from -50 to +50 uV solves at all four corners, and ia at -10 uV is 4.999618e-6 A. The schematic reads 0.0000 uV and the extracted pair -0.0014 uV at ss_hot. All 120 row values of a spec run are unchanged (outside CI, commit 74f9cc1).
     - reltol 1e-5, abstol 1e-12 and vntol 1e-8, set by measurement against reltol 1e-8 on every listed cell and corner (vos_uv within 6e-6 uV and ratio_err_pct within 1e-6 % on the extracted netlists).
     - The schematic offset test at every corner for every listed pair, and the tighter-tolerance tests on the cut PMOS pair, on the array schematic with and without 2 ohm under A, and on the load mirror.
   * - 6
     - The row ``kelpair:tool:lu_b`` put the weakness in how signoff runs the deck, while it lies in the kit's KLayout deck as installed.
     - The row named signoff's DRC.
     - The row names the deck's ``nact_fet.not_interacting`` with the ptaps grown by 20 um, the layout rules' "any portion" (section 7.2.2), and IHP-Open-PDK pull request 949, which replaces the rule with a region subtraction upstream.
     - The row and the README are reworded. The checker's latch-up rule stays the check that stands in.
     - The row in signoff/pending, ``tests/test_latchup.py`` and the fault tie_row_removed.
   * - 7a
     - ``--dummies 1000`` drew a clean cell, and ``--dummies 20000`` was stopped after a minute.
     - Drawn in 30.3 s and 441 MB on this machine.
     - Refused in 1.1 s with ``use dummies=16``. Rows are held to 8 and the active fingers of a cell to 256, and the largest cells at the bounds took 30 to 45 s and up to 814 MB (commit 4bd4ded). The checker's request rule holds the same bounds.
     - Bounds of 16 dummy gates a row end, 8 rows and 256 active fingers a cell, each named in its refusal with the value to use.
     - ``tests/test_refused.py``, ``tests/test_mirror.py``, ``tests/test_mos.py``, ``tests/test_fingers.py`` and ``tests/test_check.py``, just past and just inside each bound.
   * - 7b
     - ``--w ８u``, ``--w ٨u`` and ``--dummies ٢`` drew cells, and the record kept ``"dummies": "\u0662"``.
     - Drawn.
     - Refused, naming the code point (``holds U+FF18, which is not ASCII``), and so is ``--ratio 1:٤``.
     - Sizes, counts and ratios are read in ASCII digits only.
     - ``tests/test_refused.py`` and ``tests/test_mirror.py``.
   * - 7c
     - ``--ratio 0:1`` ended with ``use 1:64``, while the README gave ``use 1:1`` for a side that is not positive.
     - ``use 1:64`` (and ``use 1:4`` for -1:-4).
     - ``use 1:1`` for 0:1, 1:0, -1:4, 1:-4 and -1:-4.
     - The refusal follows the README.
     - ``tests/test_mirror.py``.
   * - 7d
     - "w=8.42u does not split into 8 equal fingers on whole nm" named no width or nf that works.
     - No advice.
     - ``use w=8.4u or w=8.44u`` for the pair, and the nearest widths for the mirror and the transistor.
     - The refusal names the nearest widths that split on the 5 nm grid.
     - ``tests/test_refused.py``, ``tests/test_mirror.py`` and ``tests/test_mos.py``.
   * - 8a
     - A dummy missing beside an inner island (``if channel.role != "dummy":`` made ``if False:`` in the dummy rule) passed.
     - Planted fault passed every test.
     - Fails the case island_dummy_missing.
     - A case with the left dummy of the second island removed.
     - ``tests/test_check.py``.
   * - 8b
     - ``("GB", "DA"): "B"`` added to the pair's wiring roles passed, because the miswired test read only the first finding.
     - Planted fault passed.
     - Fails ``test_miswired_gate``, which now holds all 20 findings.
     - Every finding is asserted.
     - ``tests/test_check.py``.
   * - 8c
     - A failed rename of the record into an empty folder could leave CELL.gds and CELL.spice behind with a fault in ``_restore``, because the tests only wrote over older files.
     - Planted fault passed.
     - Fails 4 cases of ``test_failed_rename_into_an_empty_folder_leaves_nothing``. An older copy that cannot be moved back is now kept in the staging folder, and the error names it.
     - Tests of a failed rename into an empty folder, into a folder the write made and over part of an older cell.
     - ``tests/test_cli.py``.
   * - 8d
     - ``coupling`` matched in order passed, because every capacitor in the case named the drain first.
     - Planted fault passed.
     - Fails ``test_pieces_add_up`` and ``test_coupling_takes_the_nets_in_either_order``.
     - Two capacitors in ``tests/cases/pair_pieces.spice`` name the gate first.
     - ``tests/test_pair_figures.py``.
   * - 8e
     - The offset printed with its sign flipped passed, because the bench test checked only that vos_uv was finite.
     - Planted fault passed.
     - Fails all four source-resistor cases. With 2 ohm under A the bench reads +11.2896 uV (NMOS) and -11.6987 uV (PMOS) against +11.2953 uV and -11.7046 uV from I R (gm + gmb + gds) / gm.
     - The whole bench runs on schematic pairs with a source resistor under A or B (``tests/cases/pair_degenerated.spice``).
     - ``tests/test_pair_figures.py``.
   * - 8f
     - ``k`` read as 1e6 passed, because no case used k, g, t or a lower-case meg, and the comparison hid errors under 1e-12.
     - Planted fault passed.
     - Fails five number cases, and f read as 1e-18 now fails too.
     - Cases for every suffix in both cases, compared with no absolute tolerance.
     - ``tests/test_pair_figures.py``.
   * - 8g
     - ``LIMIT_NM`` moved from 20000 to 20040 passed, because the test took its limit from the module.
     - Planted fault passed.
     - Fails ``test_distance_at_the_limit`` for n and p.
     - The test writes the 20 um of LU.a and LU.b.
     - ``tests/test_latchup.py``.
   * - 8h
     - A single-row ring's hole count made ``None`` passed.
     - Planted fault passed.
     - Fails the case ring_bridged (a ptap bar across the ring of one row, two holes).
     - A case of a single-row ring with two holes.
     - ``tests/test_check.py``.
   * - 8i
     - ``test_spec_python_call`` could fail only on a crash, and ``test_limits_just_inside_are_accepted`` looked at the last item of its loop only.
     - Weak tests.
     - The first holds the cell name, files, record, netlist and a clean check of the specification's call, and the second checks every item.
     - Tightened tests.
     - ``tests/test_diffpair.py`` and ``tests/test_mirror.py``.

The planted faults of 8a, 8b, 8g and 8h were run on commit aaddc4c, 8c on commit 7dae61f and 8d to 8f on commit cd499d5, each in a copy outside CI, one fault at a time.
