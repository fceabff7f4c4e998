.. ============================================================================
.. design_review.rst -- findings against the plan and their cover
.. ============================================================================

=====================
GODET design review
=====================

1. Findings
===========

The plan was read before design work by reviewers who had only the
specification and the plan. Each finding below is a failing case that they
could show, with its severity, the fix taken and the test or run that covers
it. Runs are ``signoff sim signoff/godet.toml BENCH --corner CORNER`` unless
a make target is named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The C4 peak is 1.66 to 1.80 with the feedback conductance loading the
       floating node, and a multiplier at IC 0.1 loses 0.76 dB, so one band
       at full weight gives 9.7 to 10.7 dB.
     - serious
     - C4 peak budgeted at 4.5 dB, gm_w x RF about 2.4, multiplier pair at
       IC under 0.05, weight unit set from the simulated gm at tt.
     - Bench band (peak_gain) at tt, ss_cold and ff_hot; bench bank
       (function_typical, function).
   * - R2
     - The trim truncates and M came from an assumed kappa, so band 0 trims to
       code 19 (271 Hz, +8%) at tt.
     - serious
     - M taken from the tt simulation of the band; a half unit steered in the
       replica so that the search rounds.
     - Bench trim prints every band's code and centre error at every corner
       (f0_trimmed rows, codes printed as trim.code_*).
   * - R3
     - Fixed terms of the centre-frequency budget were added in quadrature;
       at ff_hot with a 3.6% LSB they reach 10.6% before any random term.
     - serious
     - Fixed terms add linearly and random terms in root sum square; rounding;
       offset K about 30 keeps the LSB under 3%.
     - Bench trim with 20 mismatch samples at tt and the corner rows;
       ``make vptat_sweep`` steps the comparator threshold in half-LSB steps
       at ff_hot and ss_cold (GODET sweeps, section 3).
   * - R4
     - A feedback ratio of 1/70 puts band 0's high-pass corner 21 to 45% low,
       which the replica does not see.
     - serious
     - Ratio derived from the chosen feedback element and checked by .ac at a
       fixed code.
     - Bench trim (untrimmed rows, .ac at code 16); bench band (.ac at code 16).
   * - R5
     - Mirror gates of 2 to 3 pF at 1 to 2 nA slew for 0.3 to 0.6 ms after the
       supply ramp, so band 0 keeps a wrong MSB (+23% at tt, +59% at ff_hot).
     - serious
     - Static bias line per band with steered unit arrays, a 32-period wait
       after EN, and a feedback bias that settles within 1 ms.
     - Bench bank raises EN 25 us after the supply ramp and prints the four
       codes and band 0's centre error from the 250 Hz phase (project row
       band0_phase_error); ``make recalibration`` repeats the search with the
       logic acting (GODET sweeps, section 5).
   * - R6
     - Re-parsing the kit at every trial code costs 2 to 4 hours of CPU.
     - moderate
     - One ngspice session a sample, trial codes by alter on bit sources, no
       reset, a short transient a trial.
     - tests/test_trim.py (alter, no reset, window per band, rounding); bench
       trim prints the replica charge of one code repeated within a session
       (project row trim_repeat).
   * - R7
     - With all weights at +7 and a 100 mV tone the summing current exceeds a
       2 uA cascode bias and the output clips.
     - moderate
     - IB = 5 uA in the regulated cascode.
     - ``make overdrive`` at ss_cold and ff_hot (GODET sweeps, section 2);
       the cascode keeps its current, the output's recovery is missed and
       listed in signoff/pending.
   * - R8
     - At VCM = 0.75 V and 1.62 V the pfet tails have 0 to 0.05 V and enter
       triode at ss_cold.
     - serious
     - VCM = 0.55 V for every pfet-input stage, nfet-input TIA at VMID = 0.9 V.
     - Bench band prints the smallest pfet tail VSD at every corner (project
       row tail_headroom).

2. Second reading of the plan
=============================

A second reading of the plan and the specification found two more cases.
Both held for the plan and are kept below with their cover.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - A bit is cleared when the replica is above VPTAT, so the search keeps
       the largest code below target. A half unit added to the replica lowers
       that code. At ff_hot with K = 30 and a target of 34.4 units the search
       ends at 33 units (-4.1%) where the nearest code gives -1.2%.
     - serious
     - REP_HALF steers half a replica step out of the replica during the
       charge, so the replica carries M x (K + D - 1/2) units. The trim
       routine's schedule asserts REP_HALF with every charge.
     - tests/test_trim.py (rounding to the nearest code for targets on both
       sides of a half code, and the truncating case of the wrong sign).
   * - S2
     - No row judged bands 1 to 3 as trimmed by the logic on transistors. With
       the TRIM fields of bands 1 and 2 crossed, band 1 would end at code 0 and
       band 2 at 31 while every row passed.
     - serious
     - The bank bench runs the static trim routine at the same corner beside
       the logic's run and prints both sets of codes.
     - Project row trim_codes_match: every code set by the logic within one
       code of the static trim's code, at every corner.

3. Review of the whole-bank design
==================================

A review of the whole bank on the schematic, before the corners were closed,
found the six cases below. Each row gives the cover that now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - THD of the 1 kHz band at 10 mV missed -30 dBc at ss_cold (-29.66 dBc)
       and tt (-29.96 dBc). A contribution run at ss_cold put -29.2 dBc of
       second harmonic at the C4 output, and -45.0 dBc with the feedback nfet
       replaced by a linear resistor of its conductance.
     - serious
     - The feedback element is the pfet pair of the specification, used as a
       transconductance resistor (design notes 1.14).
     - Bench thd at every corner (row thd), and the crossings make target.
   * - W2
     - Mismatch was drawn at tt only; 20 samples at ss_cold reached -9.73%
       and at ff_hot +9.47%, so a 3-sigma part missed 10% at both extremes.
     - serious
     - The element no longer follows the C4 offset (W1), and the trim DAC's
       drains are cascoded (W3).
     - Make target mismatch (20 samples of bench trim at ss_cold and ff_hot),
       recorded in the sweep records.
   * - W3
     - The trimmed centre spread -5.9% at ss_cold to +4.8% at ff_hot, partly
       with VDDA, because tail and replica unit drains sat at different
       voltages.
     - moderate
     - A cascode on every unit group of the trim DAC, with one VDDA-referenced
       bias line; the feedback element's conductance follows kappa of a pfet
       pair instead of departing from IF/UT.
     - Bench trim at every corner (rows f0_trimmed_*), crossings make target.
   * - W4
     - The leaf schematics were written by a program, so a schematic was not
       its own source.
     - moderate
     - The generator and its regeneration test were removed; the .sch files
       are edited as schematics, and the TIA fault patches godet_tia.sch.
     - tests/test_schematics.py (port order of every sheet and netlist), the
       TIA fault of signoff/godet.toml.
   * - W5
     - Stretch rows: drift 10 to 12% and input noise 215 uVrms, causes not
       split.
     - minor
     - Noise: the cascode's sink mirror at 10:1 (design notes 2.7). Drift:
       split by cause in design notes 5.2.
     - Benches noise and drift (stretch rows input_noise and f0_drift).
   * - W6
     - VOUT steps near 1.5 ms and glitches when CAL_DONE rises, causes not
       named.
     - minor
     - Causes named in design notes 6.1 and 6.2.
     - Bench bank (rows settled_250, band0_phase_error, trim_codes_match).

4. Review of the feedback element and the DAC cascodes
======================================================

The change to the feedback element and the trim DAC was reviewed twice before
it was built, each time by simulation of the failing case at the worst corner.
The first proposal (two series nfets whose bias copies sit on their middle
node) was dropped on findings C1 to C4; the second (the pfet pair) was built
with the fixes of D1 and D2.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - The series element's middle node carries the signal through 3.1 pF of
       copy gates, so it acts as a T-network with a pole near f0/2. The
       1 kHz band peaked at 597 Hz against 1169 Hz with a linear element.
     - serious
     - Proposal dropped for the pfet pair, which has no such node.
     - Bench trim (untrimmed and trimmed centres at every corner).
   * - C2
     - A source and sink of equal picoamp currents on the middle node must
       balance within 1/k. A 1% imbalance moved the centre 13% and 3% latched
       the band; the mismatch sigma of the balance was 2.3%.
     - serious
     - Proposal dropped; the pfet pair carries no DC current into X.
     - Bench trim with 20 mismatch samples (rows f0_trimmed_*), make target
       mismatch.
   * - C3
     - Junction leakage on the middle node at ff_hot (8.6 pA per junction
       against 40 pA of element current) moved band 0 by -10%.
     - serious
     - Proposal dropped; the pfet pair has two small drains on X.
     - Bench trim at ff_hot.
   * - C4
     - The middle node charges through the element's saturated current, so
       the stage took about 25 ms to start.
     - serious
     - Proposal dropped.
     - Bench bank (row settled_250).
   * - C5
     - The -3.7% and +3.5% corner term blamed on kappa came from the old
       element's conductance departing from IF/UT; the pair's kappa moves
       only 0.767 to 0.778.
     - moderate
     - Feedback element whose conductance follows kappa of a pfet pair.
     - Bench trim at every corner (rows f0_trimmed_*).
   * - D1
     - The pair's tail mirror gate coupled up to VDDA at the supply ramp, so
       the tail arrived 2.3 to 3.9 ms late and the 250 Hz output settled only
       after 16 ms at ss_cold.
     - serious
     - A 1 pF capacitor keeps the mirror gate low at the ramp; the power-up
       reset is held by two current comparators until IFB is near its level.
     - Bench bank at every corner (row settled_250), make target
       recalibration.
   * - D2
     - A W 1, L 4 pair has kappa 0.635 to 0.688, and the uncascoded tail
       mirror's ratio moved 0.971 to 1.068 with VDDA, so the corner term was
       -5.5% to +3.1%.
     - serious
     - Pair W 16, L 1 in two fingers (kappa 0.74 to 0.79 over bands and
       corners); both mirror drains cascoded on the DAC's VCAS line.
     - Bench trim at every corner, crossings make target.
   * - D3
     - The pair adds about 1.5 dB of output noise against the old element.
     - minor
     - Accepted.
     - Bench noise (stretch row input_noise).

5. Review of a wider-range feedback element
===========================================

The output's recovery after a 100 mV burst is set by the feedback pair's
linear range (design notes 5.6). A multi-tanh doublet was proposed in its
place: two pfet_01v8 pairs of W 8, L 1 units in 4:1 ratio with opposite
offsets, each with its own cascoded tail from the PG mirror, both A-side
drains on the nfet mirror and both B-side drains on X. It was reviewed
before it was built, on one band's schematic at ss_cold, tt and ff_hot. The
proposal is not built on finding O1, and the overdrive recovery stays listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - O1
     - Each pair of the doublet runs off the centre of its tanh, so a
       threshold difference between the two pairs moves the element's gm in
       proportion. With the kit's pfet_01v8 threshold mismatch the imbalance
       has a sigma of 3.27 mV, and one sigma moved the 2 kHz band's centre by
       +1.42% and -1.45% at ss_cold, against -0.006% for the same offset in
       today's pair. Added to the recorded ss_cold mismatch results (-9.56%
       and -8.47%) it reaches about -11.0% and -9.9%.
     - serious
     - Proposal not built. Larger units (sigma falls with the square root of
       the area) or a symmetric pair with attenuation or degeneration would
       avoid the term.
     - Bench trim with 20 mismatch samples at tt, make target mismatch at
       ss_cold and ff_hot, for any element that replaces the pair.
   * - O2
     - In a 4:1 pair the capacitance on each source node changes the
       differential output, so the element's gm rises above a pole-zero pair.
       With 80 fF and 200 fF on the source nodes the 250 Hz band's centre
       moved +1.65% and +3.75% at ss_cold, against +0.55% and +0.90% for
       today's pair.
     - moderate
     - Drawn well and route loads of both source nodes in the schematic,
       kept equal, and the tail ratio chosen on the extracted band.
     - Band bench .ac on the extracted band against the schematic.
   * - O3
     - Tails set by a narrower mirror device (W 6.25 against the W 8 diode,
       L 16) carried 0.874, 0.859 and 0.834 of IT at ss_cold, tt and
       ff_hot against 0.781, which moved band 0's lower edge +8.1%, +6.6%
       and +3.3%.
     - minor
     - Every tail built from whole W 8, L 16 units, with the ratio set by
       unit counts.
     - Operating-point tail ratio printed at the three corners.

6. Review of the model, the calibration logic and its flow
==========================================================

The model, the logic's own testbench and the flow were checked for the cases
below, each worked on the built design with the figures of the run named in
its cover. None changes the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - A model that takes its corners from the band's own .ac agrees with
       the transistors by construction and cannot show a modelling error.
     - serious
     - The model takes only operating points (DAC currents, pair and
       feedback transconductances, mirror gm and gate charge, multiplier
       gm), the extracted netlist's MIM units and wires, and one replica
       charge a band. The band's .ac is simulated after the model's codes
       are chosen and is only compared.
     - Bench model (model_f0 rows at every corner, 0.9 to 1.8%);
       tests/test_model.py checks the stage equations against the
       capacitor divider, the C1/gf slope and the corner product.
   * - M2
     - The replica's capacitance summed from the netlist (2.87 pF at tt)
       leaves out about 4.6% of what the charge sees, so the model's own
       search ended 2 to 3 codes below the transistor trim (codes 19, 17,
       14, 12 against 21, 19, 17, 15 at tt).
     - moderate
     - One simulated charge of each band's replica, at the trial timing and
       with the comparator enabled, gives the effective capacitance
       (3.00 pF at tt, equal across the four windows within 0.2%).
     - Bench model prints the model's codes and both capacitances; its
       codes now equal the trim bench's within one at every corner.
   * - M3
     - Weight patterns that cancel (a band with negative neighbours) turn a
       small model error into a large one in decibels on the skirts.
     - minor
     - None needed. The narrowed pattern differs by at most 1.27 dB from
       50 Hz to 10 kHz and the notch by 0.57 dB.
     - ``make responses`` (whole bank on transistors at tt beside the
       model, datasheet section 6).
   * - L1
     - An EN abort that restored the partial codes would pass a case that
       aborts during the bias wait, because no code has moved yet.
     - serious
     - Aborts in band 0 and in band 2 after a first calibration, each
       checking the codes and CAL_DONE held before the search.
     - Bench logic, cases abort_band0 and abort_band2 (a scratch abort fault
       gave 4 failed checks).
   * - L2
     - A recalibration that kept CAL_DONE high or reused the first codes
       would pass a bench that checks only the final codes of one search.
     - serious
     - The recalibration case changes the band parameters (70 C) between the
       two searches and checks CAL_DONE low during the second.
     - Bench logic, case recalibration; ``make recalibration`` on transistors
       (GODET sweeps, section 5).
   * - L3
     - RST_N also clears the EN synchroniser, so with EN tied high the logic
       starts a search once RST_N is released. No case held EN high through
       the reset.
     - moderate
     - Kept as the intended power-up behaviour and stated in the datasheet
       (section 5).
     - Bench logic, case enable_tied_high.
   * - F1
     - The kit holds no sky130_fd_sc_hd Liberty at 1.62 or 1.98 V, and at
       1.60 V most cells are slower at -40 C than at 100 C.
     - minor
     - The flow times ss_n40C_1v60 for setup and ff_n40C_1v95 for hold, the
       slower and the faster of the kit's files at the nearest supplies.
     - Bench flow (setup 14255.8 ns, hold 0.154 ns, no route violation).
   * - L4
     - Documents gave the static trim's codes as the logic's; fs, outside the
       sign-off corners, trims the 250 Hz band to -15.7%.
     - minor
     - Datasheet (sections 3 to 5, 11) and README state both.
     - Bank bench codes; trim bench at fs (5bdd7bc).
