.. ============================================================================
.. datasheet.rst -- GODET four-band self-trimming equalizer
.. ============================================================================

=================================================
GODET four-band self-trimming analog equalizer
=================================================

1. Description
==============

GODET is a four-band programmable analog equalizer for the audio front end of
a hearing or voice-sensing SoC, built at transistor level on SKY130. The input
is split by four capacitively coupled current conveyor (C4) bandpass stages
centred at 250 Hz, 500 Hz, 1 kHz and 2 kHz. Each band is scaled by a signed
4-bit weight in a differential-pair multiplier, and the four band currents are
summed by a regulated cascode into a transimpedance amplifier (TIA). At
start-up a successive-approximation trim sets each band's gm/C against the
32.768 kHz clock, so that every centre frequency lands within 10% of target at
every sign-off corner (section 3).

::

    VIN ──┬─> C4 250 ──> MULT w0 ──┐
          ├─> C4 500 ──> MULT w1 ──┤  current sum
          ├─> C4 1k  ──> MULT w2 ──┼──> RGC ──> TIA (RF) ──> VOUT
          └─> C4 2k  ──> MULT w3 ──┘
    VPTAT ──> REF (OTA, RREF) ──> IREF ──> band currents, weight units, VCM, VMID
    band b: static bias line ──> steered unit arrays: tail, replica (x 4), feedback
    replica Crep of band b ──> COMP (clocked) ──> godet_cal (SAR) <── CLK32K, EN

Every time constant of the design is a ratio. The reference current is
VPTAT/RREF, the weight gain depends on a mirror ratio and RF/RREF, and the
trim charges a replica MIM capacitor with a scaled copy of each band's tail
current for a whole number of clock periods and compares it with VPTAT. The
IP is the analog top ``godet_analog`` and the calibration logic ``godet_cal``
on sky130_fd_sc_hd.

Each figure below names its source. "Extracted" means the bank with the drawn
band taken from its extracted layout (fingers merged) and every other block
from its schematic. "Schematic" means a bench of schematic blocks alone.
"Model" means the Python bank model of section 7, fed by block simulations at
the same corner. Transistor figures come from the sign-off run of the CI job
(``.ci/run``) on a fresh clone of commit 39bf8e3 with an empty HOME unless a
section names another run.

2. Pins
=======

The pins of the IP are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD, VSSD
     - supply
     - logic supply (sky130_fd_sc_hd), 1.62 to 1.98 V
   * - VIN
     - in
     - audio input, DC at VCM = 0.55 V, 10 mV peak nominal, 100 mV peak maximum
   * - VPTAT
     - in
     - PTAT voltage, 400 mV x T / 300.15 K, behind 10 kOhm
   * - VOUT
     - out
     - output around VMID = 0.9 V, drives 10 pF in parallel with 1 MOhm
   * - CLK32K
     - in
     - 32.768 kHz clock
   * - RST_N
     - in
     - asynchronous reset, active low; every code to 16, CAL_DONE low
   * - EN
     - in
     - calibration starts on the rising edge; a falling edge aborts a search
   * - W0..W3[3:0]
     - in
     - static weights, sign and magnitude, bit 3 negative
   * - CAL_DONE
     - out
     - high once every band is trimmed
   * - TRIM[19:0]
     - out
     - four 5-bit trim codes, band b in TRIM[5b+4:5b]

3. Operating conditions
=======================

The IP is specified over the conditions below. The three sign-off corners
are the kit's tt, ss and ff transistor corners, ss and ff with supply,
temperature and passives at their extremes together.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - VDDA, VDDD (V)
     - 1.62
     - 1.80
     - 1.98
   * - Temperature (C)
     - 0
     - 27
     - 70
   * - VPTAT (mV)
     - 364
     - 400
     - 457
   * - CLK32K (kHz)
     -
     - 32.768
     -
   * - Input amplitude (mV peak)
     -
     - 10
     - 100

The corners are tt (tt, 1.80 V, 27 C, nominal passives), ss_cold (ss, 1.62 V,
0 C, high resistance and capacitance) and ff_hot (ff, 1.98 V, 70 C, low
resistance and capacitance).

The kit's skewed transistor corners, sf and fs, are outside them. At fs
(1.80 V, 27 C, nominal passives) the trim of the 250 Hz and 500 Hz bands fails
the 10% limit: the logic drives bands 0 to 2 to code 31 and band 3 to 29, as
the static search does, and the four bands trim to -15.7, -11.1, -6.1 and
-4.2%. At sf the codes fall to 7, 6, 5 and 4 and the bands trim to +8.4,
+7.2, +5.6 and +3.4%, and over 20 mismatch samples three band results of 80
lie above +10% (+10.8% at worst, 250 Hz band). These figures come from the
trim and bank benches on commit 5bdd7bc, extracted band, run by ``signoff
sim`` on a copy of the configuration with the two corners added (section 11).

4. Electrical characteristics
=============================

The table below gives each figure at the three corners. Typical is tt, and
min and max are taken over tt, ss_cold and ff_hot. Weights are +7 on the band
named and 0 elsewhere unless stated. The trimmed centres, here and under
mismatch below, come from the trim bench, which reads the replica against
VPTAT at each strobe. The logic's own search through the clocked comparator
ends within one code of it (in the bank bench, one code higher on some
bands, section 5), which moves that band's centre by one DAC step, about 2%.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source, limit
   * - Centre error after trim, 250 Hz band
     - -3.4
     - +3.0
     - +6.0
     - %
     - extracted, within 10
   * - Centre error after trim, 500 Hz band
     - -3.5
     - +2.6
     - +5.4
     - %
     - extracted, within 10
   * - Centre error after trim, 1 kHz band
     - -4.1
     - +2.0
     - +5.5
     - %
     - extracted, within 10
   * - Centre error after trim, 2 kHz band
     - -7.7
     - -1.6
     - +3.4
     - %
     - extracted, within 10
   * - Centre error at code 16 before trim, 250 Hz band
     - -11.0
     - -7.0
     - -2.6
     - %
     - extracted, reported
   * - Centre error at code 16 before trim, 500 Hz band
     - -9.3
     - -3.6
     - +1.0
     - %
     - extracted, reported
   * - Centre error at code 16 before trim, 1 kHz band
     - -8.0
     - -0.1
     - +5.4
     - %
     - extracted, reported
   * - Centre error at code 16 before trim, 2 kHz band
     - -7.7
     - +2.7
     - +10.4
     - %
     - extracted, reported
   * - Centre error after trim, drawn band alone, worst of four settings
     - -7.6
     - +4.7
     - +8.5
     - %
     - extracted, within 10
   * - Peak gain, 1 kHz band
     - 12.29
     - 12.80
     - 13.09
     - dB
     - extracted, 10 to 14
   * - THD, 10 mV peak at the 1 kHz centre
     - -43.3
     - -40.9
     - -40.9
     - dBc
     - extracted, at most -30
   * - Tone gain at 250 Hz, whole bank after its own calibration
     - 12.14
     - 12.65
     - 13.28
     - dB
     - extracted, 10 to 14
   * - Calibration done after EN
     - 5.16
     - 5.16
     - 5.16
     - ms
     - extracted, at most 10
   * - 250 Hz amplitude error 10 ms after EN
     - 0.01
     - 0.04
     - 0.04
     - %
     - extracted, at most 5
   * - Analog supply current, calibrated, all weights +7
     -
     - 21.3
     -
     - uA
     - extracted, at most 30 at tt
   * - Phase margin, C4 stage, 2 kHz band
     - 70.4
     - 72.1
     - 73.8
     - deg
     - extracted, at least 55
   * - Phase margin, regulated cascode
     - 87.9
     - 88.3
     - 88.6
     - deg
     - schematic, at least 55
   * - Phase margin, TIA with its load
     - 62.5
     - 70.5
     - 76.9
     - deg
     - schematic, at least 55
   * - Phase margin, reference loop
     - 72.4
     - 73.6
     - 74.6
     - deg
     - schematic, at least 55
   * - Reference start-up, within 2% after a ramp from 0 V
     - 20.0
     - 20.1
     - 21.4
     - us
     - schematic, at most 200
   * - Smallest pfet tail VSD
     - 0.38
     - 0.67
     - 1.01
     - V
     - extracted, at least 0.15
   * - Input noise, 100 Hz to 10 kHz, all weights +7
     -
     - 149
     -
     - uVrms
     - extracted, .noise estimate, at most 200 (stretch)
   * - Centre drift, 0 to 70 C, no recalibration
     - 8.7
     - 9.7
     - 11.4
     - %
     - extracted, at most 6 (stretch, missed)

Under 20 fixed-seed mismatch samples at tt the trimmed centres span -1.7 to
+7.4% (250 Hz, mean +3.1%, sigma 1.9%), -0.7 to +6.2% (500 Hz, mean +2.4%,
sigma 1.8%), -0.9 to +3.8% (1 kHz, mean +1.3%, sigma 1.2%) and -3.6 to +2.5%
(2 kHz, mean -0.7%, sigma 1.5%) on the extracted band, and the drawn band
alone at its worst band setting spans -3.4 to +9.0%. Figure 1 shows the
trimmed centres at the three corners and over the samples. Figure 2 shows the
four trimmed bands at the three corners, at the codes of the model's own
trim, which equal the transistor trim's codes within one.

.. figure:: img/trimmed_centres.png

   Figure 1. Centre error after trim at each corner and over 20 mismatch
   samples at tt, trim bench, extracted band (CI run of commit 39bf8e3).

.. figure:: img/band_responses.png

   Figure 2. C4 outputs over VIN at the trimmed codes, tt, ss_cold and ff_hot,
   extracted band (``make band-plot`` on commit 661eabd).

5. Calibration
==============

Calibration starts on the rising edge of EN, which is synchronised by two
flops. The logic waits 32 periods for the bias lines, then trims band 0 to
band 3 in turn, most significant bit first. Each trial loads the code, holds
the band's replica in reset for two periods, charges it for the band's window
with M = 4 times the tail current less half a step, and strobes the
comparator half a period after the charge. A replica above VPTAT clears the
bit on trial, so the search ends at the code nearest the target. After band 3,
CAL_DONE rises, the comparator is disabled and every replica is parked on its
dump. The trim timing is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Band
     - 250 Hz
     - 500 Hz
     - 1 kHz
     - 2 kHz
   * - Charge window (periods)
     - 8
     - 4
     - 2
     - 1
   * - Trial length with reset and strobe (periods)
     - 11
     - 7
     - 5
     - 4
   * - Codes set by the logic at tt (extracted)
     - 21
     - 19
     - 17
     - 15
   * - Codes set by the logic at ss_cold (extracted)
     - 21
     - 19
     - 18
     - 16
   * - Codes set by the logic at ff_hot (extracted)
     - 20
     - 19
     - 16
     - 14

The codes are those of the bank bench on commit 5bdd7bc, and ``make
recalibration`` (commit 811389e) set the same codes at tt. The trim bench's
static search ends one code lower on the 2 kHz band at tt (14), the 250 Hz
band at ss_cold (20) and the 500 Hz and 2 kHz bands at ff_hot (18, 13).

The whole sequence takes 167 periods (5.1 ms), and CAL_DONE rises 5.16 ms
after EN at every corner. RST_N sets every code to 16 and CAL_DONE low at
once. A falling EN aborts a search and restores the codes and CAL_DONE held
before it, and a new rising EN starts a full search with the same wait. Note
that RST_N also clears the EN synchroniser, so releasing RST_N with EN held
high starts a search about 2.5 periods later. The DAC gives each band's tail
as Iu x (30 + D), so the five bits span 0.65 to 1.33 of the current at
code 16.

6. Weights and responses
========================

Each weight is sign and magnitude: bits 2 to 0 set the multiplier's tail to
0 to 7 weight units, and bit 3 swaps the pair's outputs. Weight 0 gives no
signal current. A positive weight gives an output in phase with VIN at the
band's centre, and the full-scale weight gives 12.8 dB of peak gain at tt.

Because every band is a broad bandpass (Q about 0.44), the weights shape the
sum as in section V of "A Programmable Continuous-Time Floating-Gate Fourier
Processor". Negative neighbours narrow a band, and cutting one band from a
flat response leaves a dip at its centre. Figure 3 shows four patterns from
the model and two of them on transistors. The table below gives the largest
difference between the two from 50 Hz to 10 kHz.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 18 20

   * - Pattern
     - Weights (w0 to w3)
     - Peak, model (dB)
     - Peak, transistors (dB)
     - Largest difference (dB)
   * - Narrowed band
     - 0, -3, +7, -3
     - 6.72
     - 6.66
     - 1.27
   * - Notch at 1 kHz
     - +7, +7, 0, +7
     - 18.18
     - 17.80
     - 0.57

The narrowed band differs most on its skirts, where the neighbours cancel
most of the centre band's output and a small error in either shows large in
decibels.

.. figure:: img/weight_responses.png

   Figure 3. Weight patterns at tt, model (solid) and whole bank on
   transistors (dashed), extracted band, at the model's trimmed codes
   (``make responses`` on commit 942a6dc).

7. Bank model
=============

The model (godet/model.py) follows the equations of the design. Each C4 stage
is the two-node solution of the floating node and the output in the form of
equation (2) of "A Programmable Continuous-Time Floating-Gate Fourier
Processor" (section II). Its high-pass time constant is C2 over the feedback
pair's conductance, its low-pass time constant comes from the OTA's
transconductance and the stage's capacitances, and its feedthrough zero is C2
over the OTA's transconductance. The OTA's load mirror and the feedback
element's nfet mirror each add a pole on their half of the signal. Each
multiplier gives its signed weight times a transconductance per weight unit,
and the summing path and TIA give their transimpedance, RF at audio
frequencies. The model's trim is its own search, the code whose replica charge
over the band's window comes nearest VPTAT, with the half-step rounding of
the logic.

Its parameters come from block simulations that the model bench makes at the
same corner. Operating points of the bank at codes 0, 1, 2, 4, 8, 16 and 31
give the DAC's tail, feedback and replica currents against code (the bit
groups add), the pair's and the feedback pair's transconductance against
their tails, the mirrors' transconductance and gate capacitance, and the
multiplier's transconductance at weights 1 and 7. The capacitances are the
MIM units and wires of the extracted netlist and the devices' gate and
junction charge at the operating point. One charge of each band's replica
gives its effective capacitance (3.0 pF at tt against 2.87 pF summed from the
netlist). The model is not fitted to the band's response. The bench then
simulates each band's .ac on transistors at the model's codes and compares
the centres, as the table below shows (``make band-plot`` on commit 661eabd).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model against transistors, 250 Hz centre (%)
     - +0.33
     - +0.72
     - +0.43
   * - Model against transistors, 500 Hz centre (%)
     - +0.30
     - +0.69
     - +0.47
   * - Model against transistors, 1 kHz centre (%)
     - +0.21
     - +0.60
     - +0.47
   * - Model against transistors, 2 kHz centre (%)
     - +0.23
     - +0.53
     - +0.44
   * - Model's codes (250 Hz to 2 kHz)
     - 21, 19, 17, 14
     - 21, 19, 18, 16
     - 20, 18, 16, 13
   * - Model's trimmed centres (%)
     - +3.3, +2.9, +2.2, -1.4
     - -0.8, -2.8, -3.6, -7.2
     - +6.4, +5.9, +5.9, +3.9
   * - Replica capacitance from one charge (pF)
     - 3.00
     - 3.33
     - 2.69
   * - Peak gain of the 1 kHz band at code 16, model (dB)
     - 13.14
     - 12.60
     - 13.86

The limit is 5% at every corner. The model reads 0.2 to 0.7% high, and its
peak gain 0.3 to 0.8 dB high against the band bench. THD against input
amplitude and the trimmed-centre spread over 1,000 mismatch draws are taken
from the model and recorded in "GODET model records". The model gives
-48.1 dBc at 10 mV, all of it third harmonic, because its tanh laws are odd.
The transistors' -40.9 dBc is set by a second harmonic that the C4 stage
already carries, so the model's THD is no bound on the circuit's. Over 1,000
draws with the sigmas of the 20 transistor samples, three sigma of the
trimmed centre lies within -5.3 to +8.4% at tt, and the worst draw is +8.7%.

8. Calibration logic
====================

``godet_cal`` is synthesisable SystemVerilog on sky130_fd_sc_hd. Its own
testbench runs it in cocotb on Icarus against the model's replica. At each
strobe the bench reads the band from SEL, the code from TRIM and the charge
time that REP_CHG actually gave, and answers with the model's comparator
decision. Thirteen cases cover seven calibrations with band currents drawn
across and beyond the trim range (codes 0 and 31 included), EN falling during
the wait, in band 0 and in band 2, a recalibration at a new temperature,
RST_N asserted in mid-search, and EN held high through the reset. A reset test in Icarus counts unknown output
bits in reset and after it. The stock OpenROAD flow places and routes the
logic with the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners
and a 5% derate. The kit has no Liberty at 1.62 or 1.98 V, so these are the
nearest supplies it holds. The results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Check
     - Figure
     - Limit
   * - Failed checks of the cocotb bench (221 checks)
     - 0
     - 0
   * - Unknown output bits after reset
     - 0
     - 0
   * - Worst setup slack, slow corner (ns)
     - 14255.8
     - at least 0
   * - Worst hold slack, fast corner (ns)
     - 0.154
     - at least 0
   * - Detailed-route violations
     - 0
     - 0
   * - Block size (um)
     - 110.5 x 110.5
     -

.. figure:: img/godet_cal_routed.png

   Figure 4. Routed ``godet_cal``, metal 1 to 5 (``make flow-png``).

9. Layout
=========

The drawn core is one band, ``godet_band``, drawn by a Tcl script for Magic
with the kit's device generators. The MIM units of C1, C2, CL and Crep form
one common-centroid array with dummies at its edge. The DAC's tail, replica
and feedback finger groups are interleaved on their bias line, and the C4
input pair and load are in common centroid inside guard rings. The cell
measures 190,025 um2 and passes DRC and LVS, and every bench simulates its
C-only extraction for all four bands. The reference, comparator,
multipliers, cascode and TIA are schematic blocks and are not drawn yet.

.. figure:: img/godet_band_layout.png

   Figure 5. ``godet_band`` layout.

10. Departures from the specification
=====================================

The specification biases a pfet_01v8 feedback pair to set each C4 stage's
high-pass corner. Here the pair (W 16, L 1, bodies on their common source) is
used as a transconductor. It compares VOUT with the floating node and returns
its output current into the floating node through an nfet mirror, so it acts
as a conductance of kappa IT / 2 UT. Its tail is a fixed fraction of the
DAC's feedback current, so the trim still moves both corners together. A
single gate-driven feedback nfet gave -29.7 dBc of THD at ss_cold
(schematic), and the pair gives -40.9 dBc at worst over the three corners
(extracted).

The logic holds each band's replica in reset for two clock periods before each
charge where the plan had one, so calibration takes 5.16 ms instead of 4.5 ms.

11. Unmet rows
==============

The rows below are not met and stay in ``signoff/pending`` with their
reasons and attempts (design notes and "GODET sweeps").

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Row
     - Best figure
     - Reason
   * - Centre drift 0 to 70 C (stretch, 6%)
     - 8.7 to 11.4%
     - The DAC's short bias diode against its long unit fingers moves with
       temperature (-11.1% of the split); not removed yet.
   * - Overdrive recovery (project, 1 ms)
     - 1.20 ms at ss_cold
     - The feedback pairs of bands 0 and 1 leave their linear range during a
       100 mV burst; a wider-range element is the next attempt.
   * - Trim at the passive crossings and at the skewed corners fs and sf
     - -12 to -21% at ff with high passives; at fs (failing) -15.7% (250 Hz)
       and -11.1% (500 Hz) at code 31; at sf +10.8% in 3 of 80 mismatch
       results
     - The bands need a tail span of about 2.5 against the 5-bit DAC's 2.03.
       At fs they sit 25 to 36% low at code 16, and code 31 gives 1.33 times
       its current. At sf the trimmed centres sit 3.4 to 8.4% high without
       mismatch; the cause is not traced.
   * - Mismatch at the extreme corners
     - one result of 160 at +11.47% (ff_hot)
     - Kappa of the pfet pairs falls with current density; three attempts
       recorded.
   * - Replica repeat under mismatch (project, 400 uV)
     - 501 uV at ss_cold
     - Wiring in the DAC couples the idle LSB drains, pulled down when bit 1
       turns off, into the replica. A layout change is proposed.
