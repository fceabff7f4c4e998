.. ============================================================================
.. sweeps.rst -- records of the sweeps that run outside CI
.. ============================================================================

===============
GODET sweeps
===============

The sweeps below are too long for CI and run as make targets on
``sweeps/godet_sweeps.toml``, which adds the range crossings, three sweep
benches and their rows to the sign-off configuration. Every figure comes from
the bank with the drawn band extracted (fingers merged, section 4.5 of the
design notes) and every other block from its schematic. Each section names
the commit that it ran on. A row of the sweeps that is missed is listed in
``signoff/pending``. Runs before commit 5a65fd6 read the replica with the
comparator disabled; from that commit on, the trim bench enables it for the
whole search as the logic does (design notes 4.6); the recalibration runs the
logic itself. Commit e955540 corrected the trim bench's edge times (design
notes 4.7), and only the fifth mismatch run of section 4 was made after it.

1. Range crossings
==================

``make crossings`` runs each block's shortest bench at four corners that the
specified ranges allow beside the three sign-off corners, without mismatch
samples. The figures below come from commit 811389e, with the comparator's
wells on VDDA and the comparator enabled through the search. The first run
of the target stopped at the trim's missed rows, so the THD bench ran alone
on the same commit; the target now runs every bench before it reports a
miss. Earlier runs (commits dcfd981, 3f22b97 and e4cba0c) gave codes within
one of these and trimmed centres within 3.5%, before the sink of design notes
5.4 was widened. The table below gives the crossing corners.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 20

   * - Corner
     - Process
     - Supply (V)
     - Temp (C)
     - Resistors, capacitors
   * - ss_cold_hv
     - ss
     - 1.98
     - 0
     - high
   * - ff_hot_lv
     - ff
     - 1.62
     - 70
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 70
     - high
   * - ss_cold_rc_low
     - ss
     - 1.62
     - 0
     - low

Every row of the reference, cascode, TIA, C4 stage and band benches holds at
the four crossings, as the next table shows (worst value over the four).

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 38

   * - Row
     - Limit
     - Worst
     - Where
   * - pm_c4 (deg)
     - at least 55
     - 70.4
     - ff_hot_lv
   * - pm_rgc (deg)
     - at least 55
     - 87.9
     - ff_hot_lv
   * - pm_tia (deg)
     - at least 55
     - 62.6
     - ff_hot_lv
   * - pm_reference (deg)
     - at least 55
     - 72.7
     - ff_hot_lv
   * - startup_reference (us)
     - at most 200
     - 20.9
     - ss_cold_rc_low
   * - peak_gain (dB)
     - 10 to 14
     - 12.16 to 13.09
     - ss_cold_rc_low, ff_hot_rc_high
   * - tail_headroom (V)
     - at least 0.15
     - 0.362
     - ss_cold_rc_low
   * - thd (dBc), 10 mV at the 1 kHz centre
     - at most -30
     - -39.4
     - ss_cold_rc_low

The trim misses at fast transistors with high passives and runs out of code
at slow transistors with low passives. The table gives the codes, the
untrimmed centre errors at code 16 and the trimmed centre errors of the four
bands (250 Hz to 2 kHz).

.. list-table::
   :header-rows: 1
   :widths: 20 22 29 29

   * - Corner
     - Codes
     - Untrimmed error (%)
     - Trimmed error (%)
   * - ss_cold_hv
     - 19, 18, 17, 15
     - -8.3, -6.5, -5.3, -5.0
     - -2.4, -2.5, -3.3, -7.0
   * - ff_hot_lv
     - 21, 19, 17, 14
     - -4.7, -1.2, +3.1, +8.0
     - +5.9, +5.3, +5.4, +3.4
   * - ff_hot_rc_high
     - 31, 31, 31, 31
     - -40.9, -38.9, -36.3, -33.3
     - -21.2, -18.9, -15.7, -11.9
   * - ss_cold_rc_low
     - 0, 0, 0, 0
     - +45.9, +48.3, +49.7, +49.4
     - -4.2, -2.4, -1.2, -1.0

The code a band needs goes with the product of the poly resistance (the band
input current is VPTAT/RREF) and the MIM capacitance (the replica), and with
the ratio of the short bias-line diode to the long unit fingers, which moves
with the MOS corner. At the three sign-off corners these terms partly cancel
and the codes stay near 20. Since a band's centre goes with its tail
current, the table shows what the crossings ask for. At ff_hot_rc_high code
31 (61 units) leaves the centres 12 to 21% low, so the bands need 69 to 77
units. At ss_cold_rc_low code 16 (46 units) puts them 46 to 50% high, so they
need about 31 units, while the replica already stops at code 0 (30 units).
The tail must span a ratio of about 2.5 before any room for mismatch. The
DAC gives K + D units with K = 30 and a 5-bit D, a ratio of 61/30 = 2.03. A
5-bit DAC spanning 2.5 needs K of about 21, whose LSB of 4.8% at code 0
breaks the 3% budget of design review R3, so the crossings cannot be covered
with the specification's 5-bit DAC and the budgeted LSB. A sixth bit or a
reference current that follows the MIM capacitance would cover them and is
not built. The case is listed in
``signoff/pending``.

2. Overdrive
============

``make overdrive`` ran on commit 3f22b97, with one period of reset per trial.
It trims the bank, sets every weight to +7, applies a 100 mV tone at 700 Hz
for seven periods, and compares the output after the tone with the
small-signal response to a 10 mV tone scaled by ten. The table gives the
figures at the two extreme corners.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
   * - least cascode current over its quiet level
     - at least 0.2
     - 0.39
     - 0.45
   * - recovery after the tone (ms)
     - at most 1
     - 1.24
     - 1.00
   * - VOUT swing during the tone (mV peak to peak)
     -
     - 1184
     - 1179

The regulated cascode keeps 39% of its current, so the summing node never
cuts off (design review R7). The output swings from rail to rail and the
feedback pairs saturate at their tail current, so each band's floating node
drifts during the tone. After the tone the output differs from the scaled
linear response by more than 5% of its peak for 1.24 ms at ss_cold and
1.00 ms at ff_hot, which is the high-pass time constant of band 0 (about
1.3 ms) acting on that drift. The row is missed and listed in
``signoff/pending``.

The target was rerun at ss_cold on commit 534bf3b and at ff_hot on commit
811389e, with the comparator's wells on VDDA and the comparator enabled
through the search. From commit 76c50a9 on, the bench also parks the
comparator disabled after the search, as the logic leaves it; a scratch run
at ss_cold with it parked gave the same 1.20 ms. At ss_cold the codes were 21, 19, 18 and 16, the
cascode kept 39% of its current, the output swung 1183 mV, and the recovery
took 1.20 ms (missed). At ff_hot the codes were 20, 18, 16 and 13, the cascode
kept 45%, the output swung 1174 mV, and the recovery took 0.99 ms (met). Scratch runs on the same
netlist traced the memory to the feedback pairs of bands 0 and 1, which leave
their linear range during the burst (design notes 5.6).

3. VPTAT sweep
==============

The trim compares the replica with VPTAT, and VPTAT also sets the reference
current (IREF = VPTAT/RREF), so a step of the shared VPTAT moves the band
current and the threshold together and ideally leaves every code in place.
The rounding of design review R3 is therefore tested with the comparator's
threshold stepped alone. ``make vptat_sweep`` writes its own copy of the
analog top with a DC source in series with the comparator's VPTAT input,
keeps the reference at nominal VPTAT, and trims the bank at five threshold
levels, from one LSB below nominal to one LSB above in half-LSB steps (one LSB
is 1/46 of VPTAT at code 16). Every search starts from the reset code, and
the search decides on the replica against the stepped threshold. The error
of each centre is taken against its target scaled with the threshold, since
the trimmed centre follows the threshold over the reference.

The sweep ran at ss_cold and ff_hot with the change of commit 6c8ac53 applied
to commit 534bf3b. The commit between them on main (76c50a9) changes only
benches that this sweep does not use. The table gives the codes of the four bands (250 Hz to
2 kHz) at each step.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Threshold step (LSB)
     - Codes at ss_cold
     - Codes at ff_hot
   * - -1.0
     - 19, 18, 17, 15
     - 19, 17, 15, 12
   * - -0.5
     - 20, 18, 17, 16
     - 20, 18, 16, 13
   * - 0
     - 21, 19, 18, 16
     - 20, 18, 16, 13
   * - +0.5
     - 21, 19, 18, 17
     - 21, 19, 17, 14
   * - +1.0
     - 22, 20, 19, 17
     - 21, 19, 17, 14

The next table holds the figures to the rows of the sweep.

.. list-table::
   :header-rows: 1
   :widths: 40 18 21 21

   * - Row
     - Limit
     - ss_cold
     - ff_hot
   * - largest code change for a half-LSB step
     - at most 1
     - 1
     - 1
   * - code falls while the threshold rises
     - 0
     - 0
     - 0
   * - largest spread of a band's centre error (%)
     - at most 3
     - 1.71
     - 1.37
   * - centre error of largest magnitude (%)
     -
     - -7.76
     - +7.12

Every code rises with the threshold by one code at most per half-LSB step,
and the error of each band spreads by 1.1 to 1.7%, so the rounding holds its
budget (design review R3). The 250 Hz band at ss_cold moves three codes over
the two LSB because it sits near code 21, where one code is about 1/51 of
the tail rather than the 1/46 of code 16. The largest errors are the bands'
own offsets at these corners, as in the nominal trim.

An earlier run on commit ba50aac stepped the shared VPTAT source. The codes
then stayed within one of nominal, and in two bands at each corner a code
fell by one as VPTAT rose, so the band current rose slightly faster than
VPTAT. That run tested the ratio of the two uses of VPTAT, not the rounding,
and its error spans were 1.91% (ss_cold) and 2.26% (ff_hot).

4. Mismatch at the extreme corners
==================================

``make mismatch`` runs the trim bench with 20 fixed-seed mismatch samples at
ss_cold and at ff_hot. It ran five times. The first run (commit ba50aac)
found every band low at ss_cold and high at ff_hot, with the worst band means
at -8.36% (2 kHz band, ss_cold) and +4.80% (500 Hz band, ff_hot); four band
results in three ss_cold samples missed 10% (-10.3 to -10.6%). The feedback
pair's sink was then widened by 3% to centre the two extremes (design notes
5.4), and the second run (commit 850f013) put the worst band means at -6.83%
and +6.85%, with one miss of 160: the 250 Hz band of ff_hot sample 17 at
+11.47%. Both runs read the replica with the comparator disabled. The third
run (commit 5a65fd6) enables it, as the logic does (design notes 4.6), which
raises the replica's charge by 0.5 to 0.8% and lowers the trimmed centres by
up to one code. The table gives the third run, with the trimmed centre error
of each band over the 20 samples of each corner. The second and third runs
have the same netlist and seeds, so their samples are the same parts.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 14 14 22

   * - Band
     - Mean (%)
     - Sigma (%)
     - Worst (%)
     - Mean - 3 sigma (%)
     - Mean + 3 sigma (%)
     - Samples outside 10%
   * - ss_cold 250 Hz
     - -2.69
     - 2.13
     - -8.47
     - -9.07
     - +3.69
     - none
   * - ss_cold 500 Hz
     - -3.91
     - 1.79
     - -6.85
     - -9.29
     - +1.46
     - none
   * - ss_cold 1 kHz
     - -5.15
     - 1.17
     - -7.08
     - -8.66
     - -1.65
     - none
   * - ss_cold 2 kHz
     - -7.42
     - 1.70
     - -10.15
     - -12.52
     - -2.32
     - sample 5
   * - ff_hot 250 Hz
     - +5.78
     - 2.13
     - +9.15
     - -0.60
     - +12.16
     - none
   * - ff_hot 500 Hz
     - +5.63
     - 1.67
     - +9.23
     - +0.63
     - +10.64
     - none
   * - ff_hot 1 kHz
     - +5.06
     - 1.30
     - +7.79
     - +1.16
     - +8.96
     - none
   * - ff_hot 2 kHz
     - +4.14
     - 1.56
     - +7.76
     - -0.54
     - +8.81
     - none

One band result of 160 misses: the 2 kHz band of ss_cold sample 5 lands at
-10.15% (-9.56% was the worst of that band in the second run). Sample 17 of
ff_hot, the miss of the second run, now trims one code lower, to +9.15%, since
the comparator raises the replica by about 3.5 mV at ff_hot. The worst band
means are -7.42% and +5.78%, so the spread is centred 0.8% low again, and the
3-sigma spread reaches -12.5% at ss_cold and +12.2% at ff_hot. The systematic
part is kappa of the two pfet pairs, which falls with current density (the 2
kHz band trims 2 to 5% below the 250 Hz band) and moves with the corner
(design notes 5.3 and 5.5); the random part is led by the feedback pair's sink
and tail mirror (design notes 5.5). The case is listed in ``signoff/pending``.

A fourth run (commit 253ba29) followed the fix of design notes 3.7, which puts
the comparator's input wells on VDDA so that the enabled comparator no longer
raises the replica's charge. It first ran at the lowest priority beside a CI
run, and samples 1 to 8 of ss_cold did not finish within the bench's 30
minutes; the ss_cold corner was then run again alone on the same commit, and
all 20 samples finished. The 20 samples of ff_hot come close to the second
run: band means +6.75, +5.96, +5.40 and +4.37% (sigma 1.90, 1.85, 1.35 and
1.50%) against +6.85, +6.41, +5.74 and +4.61%, and the same one miss, the 250
Hz band of sample 17 at +11.47%. The 20 samples of ss_cold give band means
-2.40, -3.33, -4.77 and -6.73% (sigma 2.08, 1.66, 1.27 and 1.49%) and a worst
of -9.56% (2 kHz band), all within 10%. One band result of 160 misses, and the
3-sigma spread reaches -11.2% at ss_cold and +12.4% at ff_hot. The repeat of
band 0's first code reaches 501 uV at ss_cold (6 of 20 samples above 400 uV)
and 468 uV at ff_hot (6 of 20), against 50 and 55 uV in the nominal runs.

A fifth run (commit e955540) followed the correction of the trim bench's
edge times (design notes 4.7), with the same netlist and seeds. Its figures
come within 0.2% of the fourth run's: band means -2.50, -3.33, -4.86 and
-6.73% at ss_cold (sigma 2.08, 1.66, 1.33 and 1.49%, worst -9.56% in the 2 kHz
band of sample 10) and +6.64, +5.96, +5.18 and +4.37% at ff_hot (sigma 1.82,
1.85, 1.29 and 1.50%). The one miss of 160 is again the 250 Hz band of ff_hot
sample 17 at +11.47%, and the 3-sigma spread reaches -11.2% at ss_cold and
+12.1% at ff_hot. The nominal runs of the same target trim ss_cold to -3.39,
-3.47, -4.14 and -7.69% (band 0 at code 20, one below the fourth run) and
ff_hot to +5.95, +5.39, +5.45 and +3.40%.

Every run repeats band 0's first trial at the end of each search. In the third
run, with the comparator's wells on its source, the nominal runs give 220 uV
at ss_cold and 39 uV at ff_hot (19 and 31 uV with it disabled), and the
samples reach 502 uV at ss_cold (six of 20 above the 400 uV of the project row
trim_repeat) and 1061 uV at ff_hot (three of 20). Sign-off judges that row at
the nominal corners only, so the sample figures are listed in
``signoff/pending``. In the second run a scratch run of ss_cold sample 8 (475
uV) compared the two replica ramps. They started within 10 uV of each other,
and the repeat then gained 150 uV in the first period of its charge and still
30 uV a period at the end of the eight-period window, a current about 0.1%
higher in the repeat than in the first trial, which the two periods of reset
(design notes 1.16) do not remove. The comparator's wells added to it in the
third run (design notes 3.7). In the fifth run the repeat reaches 501 uV at
ss_cold and 467 uV at ff_hot (six of 20 above 400 uV at each), and 220 and
55 uV in the nominal runs, where the row holds. The repeat goes with band
0's final code, from which the repeat returns to code 16. It reaches 396 to
501 uV at ss_cold and 300 to 467 uV at ff_hot where that code is 18 or 22
(binary ending in 10), 207 to 237 uV at ss_cold where it is 20, and 14 to
111 uV for every other code. Scratch runs of ss_cold sample 8 and ff_hot
sample 8 trace the difference to wiring capacitance in the drawn DAC. When
the repeat turns bit 1 off, its group drains pull the idle bit-0 drains down,
and these recover on the LSB group's own current through the charge window
while they are coupled to the replica's summing node (design notes 1.16).

5. Recalibration
================

``make recalibration`` ran on commit 811389e at tt, with the comparator's wells
on VDDA (an earlier run on commit ba50aac gave the same rows, with codes 21,
19, 16 and 14). The bank is calibrated
by the logic after EN, EN falls at 14.0 ms and rises again at 14.5 ms, and a
250 Hz tone of 10 mV runs throughout with band 0 at +7. The table holds the
figures to the rows of the sweep.

.. list-table::
   :header-rows: 1
   :widths: 52 18 30

   * - Row
     - Limit
     - tt
   * - largest code change against the first calibration
     - at most 1
     - 0 (codes 21, 19, 17, 15 both times)
   * - calibration done after the second EN (ms)
     - at most 10
     - 5.17
   * - rises of CAL_DONE after the second EN
     - exactly 1
     - 1
   * - 250 Hz amplitude 10 to 14 ms after the second EN against before (%)
     - at most 5
     - 0.60

CAL_DONE falls 0.07 ms after EN rises again, once the logic has synchronised
EN, stays low during the search and rises once.
