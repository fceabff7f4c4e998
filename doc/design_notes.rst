.. ============================================================================
.. design_notes.rst -- design failures met, with cause and fix
.. ============================================================================

====================
GODET design notes
====================

Each note is a failure met while the blocks were designed, with its cause and
the fix that was taken. Figures are from schematic simulations at the corner
named.

1. Band (C4 stage and trim DAC)
===============================

1.1 Feedback element
--------------------
A pfet_01v8 feedback element cannot be biased. Its source and drain sit at
VCM = 0.55 V, and at 20 to 200 pA it needs a source-gate voltage of 0.55 V or
more, so its gate would have to sit at or below VSSA. The low-threshold pfet
needs 0.3 to 0.45 V at ss_cold and almost none at ff_hot, where its bias diode
leaves saturation. The first element was therefore a gate-driven nfet_01v8,
biased by copies of itself on an nfet diode tied to VCM. It was replaced by the
pfet feedback pair used as a transconductor (1.14), which needs no gate below
its source and drain.

1.2 Unit width
--------------
Narrow pfet units do not scale with width in weak inversion. On one bias line
a W 1 unit gave 28.7 pA and a W 2 unit 20.3 pA, so width-scaled feedback units
put the high-pass corner three times too high. Every unit array uses W 2, and
ratios come from unit counts and lengths.

1.3 Peak gain of the C4 stage
-----------------------------
C1 = 2 pF, C2 = 1 pF and CL = 1 pF leave a feedthrough floor of 0.4 and a
right-half-plane zero only five times above the low-pass pole. With the
corners at f0/2 and 2 f0 the stage peaks at 4.3 dB with a Q of 0.42, against
the 4.5 dB and 0.44 of the budget. The multiplier and TIA make up the
difference (section 2.2).

1.4 Loop break point
--------------------
Double injection needs a break point inside the loop, which the cell's ports
do not give. A small res_high_po (W 0.35, L 0.7) sits between the floating
node and the inverting gate, and c4_loop injects across it. The reference,
cascode and TIA carry a 10 kOhm break resistor in their sense lines for the
same reason.

1.5 Centre frequency against band
---------------------------------
With tail currents scaled exactly by 2^b, band 3 trimmed 8% lower than band 0
at tt. The pfet_01v8 pair (W 10, L 1) loses gm/Id with current density even at
these nanoamp levels, from 27.8 to 24.4 per volt between band 0 and band 3, and
the replica sees only current. The pair is W 160, L 0.5 in 16 fingers, which
brings the spread across bands to about 2%.

1.6 Replica capacitance
-----------------------
M was set for Crep = 2.0 pF, but wire loads, switch junctions and above all the
comparator's input pair bring the replica to about 2.18 pF, so every band
trimmed high. The replica units are shortened from L 8.33 to L 7.5, which
raises M by about 15% together with the wider C4 pair's higher f0 per unit of
current.

1.7 Untrimmed spread
--------------------
The bias-line diode (L 0.5) does not match the L 8 units, so the tail ratios
across the bands at code 16 are 1.93, 3.73 and 7.23 against 2, 4 and 8. The
replica shares the diode, so the trim removes this, but it widens the
untrimmed spread to -15% (ss_cold, 2 kHz band).

1.8 Settling after power-up
---------------------------
In the whole bank the band 0 output took about 9 ms to reach its DC level, and
the 250 Hz gain dipped to 5 dB on the way. VIN is present before the supply
ramps, so C1 starts about 0.55 V short of balance on the floating node, and the
feedback nfet carries at most IFB/53 (about 19 pA), which slews VOUT at about
19 mV/ms. A diode pull from VCM on IFB did nothing useful and was removed. Two
pfet_01v8_lvt switches (W 1, L 4), gated by IFB, now short C2 and tie VOUT to
VCM while IFB is still near ground, so the stage leaves reset as a follower
with C2 empty. In operation their gates sit 0.27 to 0.43 V above their
sources. Regular-threshold switches passed only 3 pA at tt and were replaced.
Resetting the floating node to VCM instead of across C2 integrated the
amplifier's offset onto C2 during the release. A band-level deck settles the
output DC within 2 mV in 0.40 ms at tt and 0.17 ms at ff_hot after the final
code, and in 2.12 ms at ss_cold, where the tail's rise couples about 45 fC into
the floating node while the reset fades.

1.9 Unit arrays as multi-finger groups
--------------------------------------
With one device a unit, each trim DAC held about 370 devices and the bank
transient took over half an hour. Each bit group of each array is now one
multi-finger device, so it keeps its own mismatch draw, scaled by its area, in
85 devices a DAC. The kit bins pfets on the total width, not the finger width,
so a 2 um finger inside a wide group fell into the widest bin and gave 37.6%
less current a finger. The kit's 3 to 5 um pfet bins also fail at L 4 to 20 um
("Vsat is not positive"). Fingers of W 7.5 keep every group, the single-finger
LSB included, in one bin, and L 10.6 keeps the old unit current. The bit
weights are binary within 0.03% (tail), 0.08% (feedback) and 0.27% (replica)
at tt.

1.10 Identical tail and replica fingers
---------------------------------------
The replica and tail groups use the same finger, so M = 4 is a finger count,
and the half step is a two-finger group (0.499 of a replica step at tt). A
2.55 pF replica (five MIM units) centres the trim between the corners.

1.11 Corner spread of the trimmed centre
----------------------------------------
The trim still lands about 6% low at ss_cold and 5% high at ff_hot. Split at
code 16, the C4 stage gives -3.7% and +3.5% (kappa of the pair and the
feedback element against temperature, which the replica does not see), the
replica-to-tail ratio about 1.1% in the same direction (the tail units' drain
follows VDDA while the replica's sits near 0.2 V), and the non-MIM share of the
replica capacitance about 1%. The replica-to-tail term is removed by the DAC
cascodes (1.15), and the element's term by the feedback pair (1.14); the
spread that remains is in 5.3.

1.12 Bias line settling at power-up
-----------------------------------
With the DAC fingers grown to W 7.5, L 10.6, each band's bias line carries
about 80 pF of unit gates. At 12.5 nA it slewed for several milliseconds after
the supply ramp, so in the whole-bank run the logic searched band 0 while its
replica current was still far too low and set code 31 (28 at ff_hot) where the
static trim set 16. The project row trim_codes_match caught it, and band 0's
centre error from the 250 Hz phase read +11 to +30%. The band input currents
are now 100 nA x 2^b (a 1 uA sink line in the reference, and a DAC diode eight
times wider), which slews the line within the 32-period wait.

1.13 Mismatch of the trimmed centre
-----------------------------------
Under 20 mismatch samples at tt the trimmed centre spread 4.5% (one sigma),
with +12.5% on the 500 Hz band and -10.1% on the 2 kHz band. With the kit's
mismatch switched on one device group at a time, the C4 stage's own offset
dominated. It sets the DC level of the floating node and of VOUT, which is the
source of the feedback nfet, while its bias copies sit on VCM, so the feedback
conductance moves about 3.5% per millivolt. The mirror load (W 2, L 4) gave
-4.2 mV and +11.7% on one band, the input pair about 1.5 mV, and the feedback
nfet's own threshold 1.5 to 2%. The replica-to-tail ratio gave only 0.1 to
0.4%. The pair is now W 320, L 1 (32 fingers), the load W 8, L 16, and the
feedback nfet and its copies L 16. The larger pair loads the floating node and
pulled f0 down 4.5%, which 48 bias copies instead of 53 restore. The spread is
now 1.4 to 2.2% (one sigma) and every sample lies within 5.3%.

1.14 Pfet pair feedback element
-------------------------------
A scratch run at ss_cold (1 kHz band, code 17, 10 mV at its 947 Hz centre) put
-29.2 dBc of second harmonic at the C4 output, growing 5 dB for each doubling
of the input. With the gate-driven nfet replaced by a linear resistor of its
own small-signal conductance (4.3 nS), the same run gave -45.0 dBc. The
element's current, IF (1 - exp(-v/UT)) across the 16 mV output swing, was the
source. Its conductance also departed from IF/UT differently at each corner,
it followed the C4 offset because its copies sat on VCM and its source on X,
and after a 100 mV burst it rectified, so the output took 1.5 ms to recover.
The element is now the specification's pfet feedback pair, used as a
transconductor: a pfet_01v8 pair (W 16, L 1, two fingers, bodies on their
common source) senses VOUT against X and puts IT tanh(kappa v / 2 UT) into X
through an nfet mirror, so it has no even orders and no dependence on the
stage offset. Its tail is IFB/20, carried by a cascoded pfet mirror from one
more unit of the nfet diodes on IFB. A W 1, L 4 pair lost kappa with current
density (0.63 in band 3 at ss_cold), so the pair is wide and short. Because
the mirror gate PG coupled up to VDDA at the supply ramp, the tail arrived
milliseconds late; a 1 pF capacitor from PG to VSSA makes it start low, so
the diode pulls it up at once. The IFB-gated power-up switches opened while
the C4 tail was still charging, and the tail's rise coupled 0.1 V into X. Two
current comparators now hold the switches until IFB is within about 50 mV of
its level, and C2 is released after VOUT. The element does not load VOUT as
the nfet did, so the C4 peak rose from 4.3 to about 5.9 dB, and RF is ten
units instead of eleven (2.2).

Under 20 mismatch samples at ss_cold the trimmed centre's sigma rose to 2.1
to 3.6% with this element. Its transconductance scales with the tail mirror's
ratio and with the nfet mirror's gain, and both were small devices (tail
mirror W 2, L 16; nfet mirror W 0.42, L 8). A band-level proxy of the trimmed
centre (12 samples at tt) gave 2.18% with those sizes, 1.70% with the nfet
mirror at W 2, L 16 and 1.27% with the tail mirror at W 8, L 16 as well. The
larger nfet mirror put its pole near f0 and peaked the stage by 0.4 dB, so it
is W 1, L 16 (1.26%). THD at 10 mV is -43.5 dBc at ss_cold, -43.5 dBc at tt
and -46.1 dBc at ff_hot (bench thd, schematic).

1.15 Cascoded trim DAC
----------------------
The tail units' drains sat at the C4 tail node, 0.35 to 0.8 V below VDDA,
while the replica units' drains sat near 1 V behind the replica switches. At
L 10.6 in weak inversion the two arrays therefore gave different currents
through drain-induced barrier lowering: the replica carried 3.9% more than
four tail fingers at tt, and the ratio moved with VDDA and with the replica
ramp. Every unit group of the tail, feedback and replica arrays now has a pfet
cascode ahead of its steering switches, one W 7.5, L 0.5 finger per unit
finger, so all groups share one current density. Their gates share the line
VCAS, set by eight cascode fingers that carry IBAND/2 from a copy of half the
bias diode. In weak inversion the units' source-drain voltage is then UT
times the log of the current-density ratio, 6 to 7 UT at every corner. The
replica-to-tail ratio is 1.000 at tt and moves less than 0.01% between 1.62
and 1.98 V at ff and 70 C; the output current moves at most 0.06% from 0.2 to
1.35 V out. At ss_cold, band 3, code 31, the tail cascode keeps 0.18 V and the
units 0.15 V. The units give about 6% less current at the lower drain
voltage, so the trimmed codes rose by 3 to 4. The C4 stage's tail mirror
shares VCAS.

1.16 Reset time of a trial
--------------------------
The trim bench repeats band 0's first trial at the end of the search. At
ss_cold the repeat charged the replica 410 uV higher than the first trial at
the same code (the project row trim_repeat allows 400 uV). In the first trial
the code had been set since the operating point, while in the repeat it had
changed from 21 to 16 one period before the charge. The difference between
the two ramps grew over the first four periods of the charge and then stayed
flat, so the replica current still carried the previous code for about two
periods after the change. The unit bias line, which carries about 80 pF of
gates (1.12), is the likely node and was not probed. One such error flipped
band 0's last decision at ss_cold (margin +0.15 mV at code 21, where the
settled current gives -0.53 mV), which set code 20 and -4.9% instead of code
21 and -3.0%. The logic now holds the replica in reset for two periods after
each code change, so the sequence takes 167 periods (5.1 ms) instead of the
plan's 147. With two periods the repeat differs by 19 uV at ss_cold (scratch
run of the trim bench, extracted band, no mismatch).

Under mismatch the repeat reached 501 uV at ss_cold (sample 8) and 467 uV at
ff_hot. Scratch runs of ss_cold sample 8 (extracted band, sign-off settings,
the bench's own search) saved the DAC's group drains, the replica nodes and
the comparator's nodes and compared the first trial with the repeat, both at
code 16. The currents of the RK and R4 cascodes, which carry the replica's
4.3 nA in the charge, agree within 0.2 pA, so the DAC delivers the same
current in both trials. During the charge the unit bias line and VCAS
differ by at most 2 and 15 uV. The difference has two parts. The replica's summing node (RSUM, with
the drains of the RK and R4 groups) starts the repeat's reset 4.5 mV away
from where it started the first trial's, after 2 ms on its dump, and is still
0.2 mV away when the charge starts, which adds about 80 uV in the first two
periods of the charge. The rest, about 35 uV a period up to the strobe, is
charge that wiring capacitance of the drawn band couples into the replica.

Band 0 ends this sample's search at code 22, so the repeat turns bits 1 and 2
off. The drains of the bit-1 groups fall from the on side to the dump level,
by 441 mV in the tail array (T1), 313 mV in the feedback array (F1) and
168 mV in the replica array (R1). The extracted wiring puts 26 to 33 fF
between the drains of neighbouring groups in every array, and the idle bit-0
drains are pulled down with them (T0 by 163 mV, F0 by 141 mV, R0 by 52 mV).
Below its rest level an idle group's dump switch cuts off, so its drain
recovers only on the group's own current, 24 pA a finger in band 0 at
ss_cold. T0 is a single finger on about 70 fF and rises about 10 mV a period,
so it is still 74 mV low at the strobe. T0 has 9.1 fF of wiring to RSUM, and
R0 has 16.9 fF to RK, IREP and RSUM. Their recovery during the eight periods
of the charge carries about 1.2 fC into the replica, and at the strobe T0
still feeds RSUM with about 3 pA, the 0.07% of the replica current that the
ramps' slope shows. In the first trial the code has been 16 since the
operating point and none of these drains moves.

The coupling explains why the large repeats come with band 0 ending at code
18 or 22 (GODET sweeps, section 4). Only then does a bit-1 group turn off
beside an idle bit-0 group. Where bit 0 is set at the end, its drains fall
together with those of bit 1, from above their rest level, and the dump
switch pulls them down within the reset. Three ff_hot samples that end at
code 19 or 21 repeat within 81 uV.

The path was checked with scratch netlists of ss_cold sample 8 and ff_hot
sample 8 (467 uV, also at code 22), each of which moves some wiring
capacitors of the drawn band to VSSA at both of their nets, so that every
node keeps its load and loses only the coupling. The table gives the repeat
of each run, with the search's codes unchanged in every run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16

   * - Netlist
     - Reset (periods)
     - ss_cold sample 8 (uV)
     - ff_hot sample 8 (uV)
   * - Drawn band
     - 2
     - 501
     - 467
   * - Drawn band
     - 3
     - 371
     - not run
   * - Drawn band
     - 4
     - 308
     - 248
   * - 27 fF between T0 or R0 and the replica's nodes moved
     - 2
     - 111
     - 53
   * - 88 fF between the bit-0 and bit-1 drains of the three arrays moved
     - 2
     - 81
     - 23

A longer reset lets more of T0's recovery pass before the charge, but at
ss_cold T0 is still 137 mV low when the charge starts after four periods. The fix proposed is
in the DAC's layout and is not built here. T0 and R0 are to be routed clear
of RSUM, RK, R4 and IREP, and the drain wires of neighbouring groups are to
be spaced apart or separated by a VSSA wire. Either change alone holds both
samples well inside the row. The logic and the bench keep two periods of
reset, so the sequence still takes 167 periods.

The row trim_repeat allows 400 uV because a repeat difference is a centre
error. The replica charges to about VPTAT at the strobe (0.364 V at ss_cold,
0.400 V at tt, 0.457 V at ff_hot), so a difference dV is dV / VPTAT of the
replica current, and it becomes the trimmed centre's error if the search
decides on it. 400 uV is 0.11% at ss_cold and 0.09% at ff_hot, a small
fraction of the 1.5% half step that the centre-frequency budget gives to
quantisation (GODET design review, R3). In the bench one code of band 0
moves the replica by 7.1 mV at ss_cold and by 9.1 to 9.6 mV at ff_hot (about
2% of VPTAT), so 400 uV is about a twentieth of a code.

2. Signal path and reference
============================

2.1 Multiplier headroom
-----------------------
Weak-inversion pfet_01v8 needs a source-gate voltage of 0.83 V at tt and
0.90 V at ss_cold at 0.45 uA (W 100, L 1), which left the multiplier tail only
0.146 V at ss_cold. The pair is pfet_01v8_lvt (W 80, L 1, four fingers), with
a source-gate voltage of 0.30 V at tt and 0.44 V at ss_cold.

2.2 Transimpedance ratio
------------------------
The pfet pair reaches a gm/Id of only about 19 per volt, so RF = RREF could not
give gm_w x RF = 2.4 at Iw = 0.9 uA. RF is 11 units of 25 kOhm against 8 in
RREF (RF / RREF = 11/8), which gives 2.40 at tt.

With the feedback pair the C4 peak rose to about 5.9 dB, which took the band's
peak gain to 13.8 dB at ff_hot. RF is now ten units (RF / RREF = 10/8), and
the band bench gives 12.2 to 13.0 dB (schematic).

2.3 Multiplier input at VCM
---------------------------
The gain fell 1.6 dB at ss_cold when the test input was held at 0.55 V while
VCM moved to 0.585 V, because the pair's linear range is only tens of
millivolts. The multiplier input must sit at VCM, as the C4 output does. Benches
drive it from a C4 stage or from VCM itself.

2.4 TIA compensation
--------------------
With a 50 kOhm nulling resistor the TIA had 52.9 degrees of phase margin at
ff_hot. A 100 kOhm resistor puts the zero near 1 MHz and gives 61 degrees.

2.5 Long pfets at ss_cold
-------------------------
The pfet bin of W 0.42 and L 8 to 20 um fails at ss and 0 C ("Pclm is not
positive"). The start-up pull-up devices are W 0.6, L 20, eight in series.

2.6 Sign through the C4 stage
-----------------------------
The C4 stage inverts at its centre, so with the multiplier's VIN on the C4
output the bank output was in antiphase with VIN for a positive weight. The
multiplier's inputs are crossed in the bank (VIN pin at VCM, VREF pin at the
C4 output), which puts the output in phase with VIN at the band centre.

2.7 Noise of the summing path
-----------------------------
In .noise of the whole bank with every weight at +7 (bench noise at tt), the
regulated cascode's sink diode gave 59% of the output noise power, and the
input-referred noise was 215 uVrms against the 200 uVrms stretch row. The
diode fed a 40:1 mirror, so its own noise current reached the summing node 40
times over. The branch now runs 0.5 uA through four diodes, which makes the
mirror 10:1 at the same current density and costs 0.375 uA. The same bench
gives 151 uVrms, and the cascode loop keeps 88 degrees of phase margin at
every corner.

3. Calibration
==============

3.1 Comparator decisions
------------------------
Decisions were random within about 2.5 mV because the time step did not
resolve the latch regeneration at reltol = 1e-3. The latch nfets are W 2, L 2,
and every simulation runs at reltol = 1e-4.

3.2 Comparator offset
---------------------
A 3 mV systematic offset came from a loaded output node against an unloaded
one. Both latch nodes now drive matched two-stage outputs. The random offset
was 2.36 mV (one sigma) with a W 4, L 1 pair and is 1.09 mV with W 8, L 2.

3.3 Comparator leakage
----------------------
With EN low the comparator drew 41 nA at ff_hot through its short-channel
inverters. L = 0.5 brings this to 0.19 nA.

3.4 Comparator tail
-------------------
A tail switched with the clock would step the pair's source and kick the
2 pF replica by an estimated 14 mV. The tail stays on for the whole search and
only the latch is clocked.

3.5 Half unit
-------------
A bit is cleared when the replica is above VPTAT, so the search keeps the
largest code whose replica stays below it. A half unit added to the replica
lowers that code and makes the search truncate low by up to one and a half
codes. REP_HALF therefore steers half a replica step out of the replica during
the charge, so the replica carries M x (K + D - 1/2) units and the search
rounds to the nearest code.

3.6 Stand-in leakage
--------------------
A stand-in DAC in the comparator's development deck had short switches that
leaked at ff_hot, so every code gave the same current. The switches in the
trim DAC are long (L 1), and the stand-in was lengthened to L 2.

3.7 Comparator input wells
--------------------------
The input pair's wells sat on its common source. Enabled, that source and well
follow the replica during its charge, so part of the pair's gate and well
capacitance was bootstrapped: the replica charged 0.46% (ss_cold) to 0.77%
(ff_hot) higher than with the comparator off (4.6), and the repeat of band 0's
first trial code at the end of the search differed by 220 uV at ss_cold
against 19 uV with the comparator off, and by up to 1061 uV under mismatch, so
the well also carried charge from the earlier trials. With the wells on VDDA,
a trim at ss_cold with the comparator enabled gives the same codes and centres
as with it off (codes 21, 19, 18 and 16; -1.49, -3.47, -4.14 and -7.69%) and a
repeat of 50 uV (scratch run of the trim bench, extracted band). The body
effect takes 34 mV of the tail's headroom at ss_cold with the replica 86 mV
above VPTAT (0.14 V left across the tail against 0.17 V, scratch operating
point with a 0.25 uA bias), and a clocked deck still resolves 0.5 mV either
way at ss_cold and ff_hot.

4. Benches
==========

4.1 Loop gain sign
------------------
A first current-injection term had the wrong sign. |T| rose above 1 again above
14 MHz, and the margin script reported -122 degrees. The loop decks take
Ti = i_ret / i_fwd, which is zero for a passive network, and the margin script
refuses a loop gain whose low-frequency phase lies beyond 135 degrees.

4.2 Model loading time
----------------------
A deck loaded through the shared ngspice library took two minutes to load the
kit without the ``ng_nomodcheck`` setting that sign-off decks use. The trim
session sets it, with the other sign-off settings, before it reads a deck.

4.3 Operating point cost
------------------------
An operating point of the whole bank takes 13 to 28 s, so a transient for each
trial code would cost most of an hour a sample. The trim search runs as one
transient that pauses at each strobe, alters the bit sources and resumes.

4.4 Loop bench current
----------------------
The c4_loop bench kept the 100 nA input current of the first cut after the
band currents were raised eightfold (1.12), so the row that names the 2 kHz
band measured a stage biased like band 0. The bench now drives 800 nA through
the band cell, whose loop-break nodes it reaches by their schematic names in
the drawn band too. The margin is 77 to 79 degrees at the three corners.

4.5 Extracted fingers
---------------------
Magic extracts every finger of the drawn band as its own device, 1062 in all
against 142 in the schematic, and a trim of the extracted band at tt took
17 minutes against 2.5 for the schematic. The fingers also carried ngspice's
default gmin on every junction, about 1 pA per volt each, which moved band 0
by several percent and made the replica's repeat at one code differ by
0.6 mV. layout/merge_fingers.tcl merges fingers on the same four nets and of
the same size back into one device of nf fingers with summed junctions, as the
schematic draws them, and sign-off simulates that netlist (it passes the
match against the schematic and keeps all of Magic's capacitance). The trim
takes about 3.5 minutes a corner. Every simulation also runs at gmin 1e-15.

4.6 Comparator enable in the trim bench
---------------------------------------
The trim bench read the replica with the comparator disabled, while the logic
enables it for the whole search (3.4). Enabled, the comparator's input pair
carried its tail, its source and well followed the replica, and part of its
gate capacitance no longer loaded the replica, which then charged higher: with
band 0 at code 20 and the other bands at 16, 1.68 mV more at the strobe at
ss_cold (0.46% of VPTAT) and 3.53 mV more at ff_hot (0.77%), in scratch runs
of the trim bench's deck at fixed codes (extracted band). The bench therefore
trimmed up to a third of a code higher than the bank's own search would. The
trim bench, and every bench that trims through it, now enables the comparator
from the operating point to the end of the search, as the logic does. The
repeat of band 0's first trial at the end of the search rose with it, from 19
to 220 uV at ss_cold, 7 to 52 uV at tt and 31 to 39 uV at ff_hot (the project
row trim_repeat allows 400 uV), so the enabled comparator carried some memory
of the earlier trials into the replica; the mismatch samples reached 1061 uV
(GODET sweeps, section 4). Both came from the comparator's input wells, which
now sit on VDDA (3.7).

4.7 Edge times of the trim controls
-----------------------------------
The trim bench reads each trial's margin at the strobe, which is also the
time at which the next slot's reset starts and, after the last slot, the
comparator is disabled. Its PWL controls wrote their times with seven
digits, so an edge could start up to half a nanosecond before the strobe,
and the margin then took in part of the edge's kick. In a scratch run of
ss_cold sample 8 with four periods of reset, the comparator's disable pulled
the replica 4 mV down within 2 ns, and the margin of the repeated trial came
out 244 uV low (64 uV against the 307 uV that the two ramps differ by just
before the strobe). The controls now keep every digit of their times, so an
edge starts exactly on its strobe and the margin is the value before it. A
trim at ss_cold without mismatch then set band 0 to code 20 (-3.4%) instead
of 21 (-1.5%), and the repeat of band 0's first trial read 220 uV instead of
50 uV, both within their rows. Every trim figure and sweep made before
commit e955540 was read with the rounded times.

5. Rows still missed
====================

5.1 Distortion of the 1 kHz band
--------------------------------
The THD row (at most -30 dBc at 10 mV peak) was run after each change of the
C4 stage, each time in a whole ``signoff run``. The first cut gave -29.6 dBc
at ss_cold, the wider pair (W 160, L 0.5) -30.1 dBc, and the stage resized for
matching (pair W 320, L 1, load W 8, L 16) -29.7 dBc at ss_cold and -30.0 dBc
at tt. A scratch run at ss_cold put -30.3 dBc of second harmonic at the C4
output, and the multiplier, cascode and TIA add almost nothing. The single
gate-driven feedback nfet, whose current follows 1 - exp(-VDS/UT) across the
16 mV output swing, was the suspected source. The pfet feedback pair of 1.14
confirmed it and meets the row (-43.5 dBc at ss_cold).

5.2 Drift without recalibration
-------------------------------
With the codes held from a trim at 27 C, every band's centre falls between
0 and 70 C (bench drift at tt, schematic): -11.5%, -10.8%, -9.0% and -6.6% for
bands 0 to 3 against the 6% stretch row. Scratch runs at tt split it by cause.
The band input current from the reference lags PTAT by 3.65% over the range,
because RREF's res_high_po has a positive temperature coefficient (93.6 nA at
0 C, 101.5 nA at 27 C, 113.3 nA at 70 C against 92.3, 101.5 and 116.0 nA for
PTAT). With the band input current held exactly PTAT and the code fixed, the
DAC's unit current relative to it falls by 11.1%, because the bias-line diode
is short and wide (W 412, L 0.5) while the units are long (W 7.5, L 10.6), and
the ratio of their current densities moves with temperature. The C4 stage's
centre per unit of Itail/UT rises by 4.85%, about half of it from kappa of its
two pfet pairs (0.752 at 0 C, 0.772 at 70 C). The sum, -9.9%, matches the
1 kHz band. The DAC term is not removed: the diode must pass about 3000 times
a unit's current so that 100 nA x 2^b slews the 80 pF bias line within the
1 ms wait (1.12), and a diode of unit fingers would need about 3000 of them.
The row is a stretch row and gates nothing.

5.3 Corner spread of the trimmed centre
---------------------------------------
The trim fixes Itail/C against the clock and UT, so whatever else moves the
C4 stage's centre per unit of Itail/UT moves the trimmed centre. A band-level
proxy (1 kHz band at code 20 with an ideal PTAT input current, the trimmed
centre taken as f0 x VPTAT / Vrep, schematic) splits the spread by cause.
Three attempts were made, each measured with the trim bench at the three
corners.

1. The DAC cascodes (1.15) removed the replica-to-tail term. With the old
   element the trimmed centre spread -5.2% to +4.8% (schematic).
2. The pfet pair element (1.14) removed the element's own departure from
   IF/UT but made the centre follow kappa of both pairs (f0 about
   sqrt(kappa_fb kappa_main)), and kappa rises from 0.752 at 0 C to 0.772 at
   70 C. Its tail ratio IT/IFB also moved with process and supply, because
   the sink MSK had its drain on PG (0.3 V at ss and 1.62 V, 0.7 V at ff and
   1.98 V): the proxy moved -3.3% at ss and +2.9% at ff with nominal passives.
   The trimmed centre spread -10.4% (2 kHz band, ss_cold) to +7.8% (250 Hz
   band, ff_hot) on the extracted band.
3. A cascode on MSK (gate on IFB, 16 times its W/L) holds its drain a few UT
   above VCM, which cuts the process term of the proxy to -1.1% and +1.1%.
   The temperature term stays at -2.2% at 0 C and +3.3% at 70 C: kappa gives
   about half, and the ratio of the IFB diodes to the sink the rest.

Two terms are not removed. Kappa of both pfet pairs falls 3.5% from band 0's
current density to band 3's, so band 3 trims 4 to 5% below band 0 at every
corner; the replica sees only current and cannot take it out. The
temperature term above would need the trim to see kappa, for example a
comparison against a voltage in n UT rather than the bench's PTAT voltage,
which the specification does not ask for.

5.4 Centre of the spread
------------------------
With 20 mismatch samples at each extreme corner (make target mismatch, GODET
sweeps, section 4) the trimmed centres spread from -10.56% (2 kHz band,
ss_cold) to +6.93% (500 Hz band, ff_hot), with a sigma of 1.2 to 1.8%. The
midpoint of the two extremes sat 1.8% below zero, so three ss_cold samples
missed 10% while ff_hot kept 3% of room. The sink MSK is now 3% wider than one IFB diode
(W 2.06 against 2), which raises IT/IFB by 3% and every trimmed centre by
1.5%. A trim at ss_cold without mismatch moved from -3.0, -5.0, -5.6 and
-9.1% to -1.5, -3.5, -4.1 and -7.7% (scratch run, extracted band). The
second mismatch run put the worst band means at -6.83% and +6.85%, but one
ff_hot sample still landed at +11.47%, since the centred spread leaves about
2 sigma on each side.

5.5 Causes left in the spread, and the next attempt
---------------------------------------------------
Scratch runs after the three attempts of 5.3 and the centring of 5.4 split
what is left; nothing below is built. The proxy of 5.3 was run for each band
at its own input current and window, at code 20 (schematic, nominal
passives). Across the four bands Itail/IBAND, IT/IBAND and the replica's
charge all rise by about 13% (the DAC diode against its units, 1.7), so that
part cancels. What remains is kappa (gm UT / ID at the operating point), the
same in both pfet pairs because they run at one current density: 0.774 in
band 0 and 0.747 in band 3 at tt, 0.766 to 0.727 at ss and 0 C, and 0.780 to
0.763 at ff and 70 C. The proxy puts band 3 4.2% below band 0 at tt, 5.8% at
ss_cold and 4.5% at ff_hot. The pairs carry 0.7 to 6 nA a side in W 320,
L 1, deep in weak inversion, so the fall is the kit's model of pfet_01v8 at
this length and not moderate inversion: one device at the same current
densities gives -3.2% at tt, -4.6% at ss and 0 C and -2.0% at ff and 70 C, and
the fall grows with L (-2.4% at L 0.5, -5.5% at L 2, -8.0% at L 4).

pfet_01v8_hvt at L 0.5, with fingers of W 8 or more, has kappa 0.689, 0.686
and 0.683 at ss and 0 C, tt, and ff and 70 C, and it falls by only 1.1%, 0.8%
and 0.55% over the same eightfold current. With both pairs of that kind
(input pair W 640, L 0.5 in 32 fingers, the same gate area as now; feedback
pair W 16, L 0.5), the proxy's twelve band and corner values span 3.6%,
against 12.2% for the present pairs. The lower kappa takes about 13% off f0
per unit of current, which a replica about 16% larger would restore, and the
input pair's source sits 22 mV higher at ss_cold in band 3, which the DAC
cascode can spare (1.15). It would also undo the C4 stage's share of the
drift split in 5.2, which now partly cancels the DAC's. The change departs
from the specification's pfet_01v8 pairs and is left for review, after the
rest of the specification is built.

For the random part, the kit's mismatch was left on one device group at a
time, the others using a copy of the kit's model with its mismatch term at
zero (12 samples, band 2 proxy at tt, schematic). The sigma of 1.28% with
every group on splits into the sink MSK 0.90%, the tail mirror MPD/MPT with
its cascodes 0.67%, the nfet mirror MD/MO 0.52%, the mirror load 0.39%, the
DAC 0.23% and the IFB diodes 0.15%; both pairs and the replica give under
0.03% each. MSK is one small device (W 2.06, L 16) against eighteen IFB
diodes, so four times its area at the same ratio would need four times the
diodes and their capacitance on IFB, which already settles slowly (6.1).

The one miss of the second mismatch run (ff_hot sample 17, 250 Hz band,
+11.47%) is the band's own mismatch and not a wrong decision of the search:
the sample's deck, run in batch at the first trial code with the trial's
timing, gives the same replica margin as the search (-21.36 mV), and the
search's margins at codes 18 and 19 (-1.56 and +8.22 mV) bracket VPTAT.
Scratch decks need the sign-off settings (ngbehavior=hsa): without them the
extracted band's replica charged 12 mV higher in that sample.

5.6 Recovery after overdrive
----------------------------
``make overdrive`` (100 mV at 700 Hz, every weight at +7) rerun on commit
534bf3b at ss_cold gave 1.20 ms against 1 ms for the output to come within 5%
of the scaled small-signal response. Scratch runs at the same codes, with
each band's nodes saved, found the memory in the floating nodes of bands 0
and 1. At the end of the burst the charge on X differs from the linear
response's by 39 and 112 mV times one MIM unit, and it relaxes with each
band's high-pass time constant, about 1.3 ms in band 0. At 1 ms the C4
outputs of bands 0 and 1 still sit 22 and 14 mV above the linear response,
which puts the bank output 72 mV off against the 53 mV allowed.

The stages swing 245 to 400 mV peak to peak, so the feedback pair, linear
over about +-70 mV, runs at its tail current for much of each period. The
mirrors were cleared first. With the pair's nfet mirror (MD, MO) or the
OTA's load mirror made 16 times smaller in area, so that it follows within
the period, the recovery stayed at 1.21 and 1.19 ms. An ideal 4:1 attenuator
in front of MA's gate, with the pair's tail raised four times so that its
small-signal transconductance holds (centres within 0.9% of the built
stage's), brought the recovery to 0.27 ms. The pair's linear range is the
cause.

A multi-tanh doublet would widen it at the same headroom: two pairs of unit
fingers (W 8, L 1) in 6:1 ratio with opposite offsets, each with its own tail
equal to today's, so that the small-signal transconductance stays near the
single pair's. In a scratch netlist of the extracted band at the same codes
it recovered in 0.53 ms at ss_cold and 0.42 ms at ff_hot, against 1.20 and
0.99 ms for the built stage, and its untrimmed centres came out 3.0 to 4.5%
(ss_cold) and 5.4 to 5.8% (ff_hot) higher, which the trim takes up. A 4:1
doublet with the same tails recovered in 0.66 ms at ss_cold with its centres
16 to 17% higher. Tail copies with narrower fingers than the built mirror's
gave wrong centres in a first set of these runs, so every tail of the runs
above repeats the built mirror's device. The review of the doublet (GODET
design review, section 5) found that each of its pairs runs off the centre of
its tanh, so the threshold mismatch between the pairs moves the high-pass
corner directly, by about 1.4% of the centre per sigma. The ss_cold mismatch
results already reach -9.56%, so the doublet is not built. An element that
widens the range and keeps a symmetric pair, or the doublet with units large
enough for its mismatch, is the next attempt.

6. Bank waveform
================

6.1 Band 0 leaving its power-up reset
-------------------------------------
In the bank bench at tt, VOUT dips about 60 mV near 1.4 ms and then overshoots
by about 130 mV before it settles by 5 ms. A run with the tone removed shows
the cause. Band 0's feedback bias line IFB, which charges the gates of the 48
copies from the feedback array's 1 to 2 nA, reaches 0.4 V only at 1.4 ms and
its final 0.94 V at 2.8 ms, while the C4 stage's mirror node settles by
1.5 ms. The power-up switches on IFB release the stage over the same time, so
the C4 output of band 0 moves by about 90 mV between 1.4 and 2.8 ms and then
returns with the band's high-pass time constant of about 1.3 ms. The trial
codes of band 0 add steps of a few millivolts only: a band-level step from
code 16 to 24 moved the C4 output by 2 mV. The output is settled well before
the 10 ms check (0.15% at tt).

6.2 Glitch when CAL_DONE rises
------------------------------
VOUT jumps by 4 mV for about 5 us when CAL_DONE rises. At that edge CMP_EN
falls and the comparator's bias switch opens, so the drain of the comparator's
sink in the reference falls from 0.75 V to 0.03 V within nanoseconds. Its
gate-drain capacitance pulls the shared gate line NBH of the multiplier,
cascode, TIA and comparator sinks down by 5.3 mV, and every bias on that line
dips until the line recovers. The glitch is far outside the audio band and
is left as it is.


7. Bank model
=============

7.1 Replica capacitance of the model
------------------------------------
The model's first trim searched against the replica capacitance summed from
the netlist: the five MIM units, the wires on the replica node, the select
line of the four bands and the comparator's input gate. With the gate charge
read at an operating point where the comparator was disabled (17 fF), the
model ended at codes 18, 16, 14 and 12 at tt, three to four below the trim
bench. The logic enables the comparator for the whole search, so its input
pair then holds a channel, and the gate charge read with the comparator
enabled (63 fF) moved bands 0 and 1 up by one code but left bands 2 and 3
three codes low. The sum (2.87 pF at tt) still missed about 4.6% of what a
charge sees, and this share is the same for the four windows within 0.2%, so
it is capacitance and not a delay at the start of the charge. Its node was
not traced. The model now takes each band's replica capacitance from one
simulated charge at the trial timing, with the comparator enabled (3.00 pF at
tt, 3.33 pF at ss_cold, 2.69 pF at ff_hot). Its codes then equal the trim
bench's within one at every corner (bench model, commit 37a57d0).

7.2 Transconductance through a mirror
-------------------------------------
The model first took the OTA's transconductance as gm (1 + GL) / 2 and the
feedback element's as gf (1 + GM) / 2, with gm the pair device's own and GL
the load mirror's gain from the ratio of its two gm. A mirror's gain is the
ratio of the currents on its two sides, and at rest the pair splits its tail
in the same ratio, so the mirrored half adds exactly what the split takes
from the direct half and the stage's transconductance is the pair device's
own gm. With GL of 1.03 the old form read the transconductance 1.3% high and
the centre about 0.7% high. Each half is now weighted by 1 / (1 + GL) and
GL / (1 + GL), in the small-signal stage and in its large-signal form, and
the model stands 0.2 to 0.3% above the transistors at tt (bench model,
commit 110f291).
