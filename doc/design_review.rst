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
     - Bench trim with 20 mismatch samples at tt and the corner rows. The
       half-LSB VPTAT sweep at ff_hot and ss_cold is not built yet and is
       listed in signoff/pending.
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
       band0_phase_error). Recalibration on transistors is not built yet and
       is listed in signoff/pending.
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
     - The 100 mV make target at ss_cold and ff_hot is not built yet and is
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
