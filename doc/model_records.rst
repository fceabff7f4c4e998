.. ============================================================================
.. model_records.rst -- distortion and mismatch records of the bank model
.. ============================================================================

=====================
GODET model records
=====================

The bank model describes each band by its trim DAC, replica, C4 stage and
multiplier. Every parameter is taken from operating points of the whole bank
at one corner, with the drawn band extracted and its fingers merged (bench
model). The two records below are too long for CI and run as make targets.
Their figures come from the model. Figures from transistor simulations are
given beside them for comparison and are marked as such.

1. Distortion against input amplitude
=====================================

1.1 Large-signal stage
----------------------
The large-signal form keeps the two node equations of the small-signal stage
and puts the tanh law of each pair in place of its transconductance. Here x
and y are the excursions of X and VOUT from their operating point, l and m
the states of the load mirror's pole and of the feedback mirror's pole, and
ITAIL, IT and IW the tails of the OTA pair, the feedback pair and the
multiplier.

::

    (C1 + C2 + Cx) dx/dt - C2 dy/dt = C1 dVIN/dt + IT / (1 + GM) (tanh b + GM m)
    (C2 + Co) dy/dt - C2 dx/dt      = ITAIL / (1 + GL) (tanh a + GL l) - go y
    dl/dt = PL (tanh a - l)              a = -kappa x / 2 UT
    dm/dt = PM (tanh b - m)              b = kappa_f (y - x) / 2 UT
    IOUT  = sign(w) IW tanh(kappa_m y / 2 UT)

GL and PL are the load mirror's gain and pole, GM and PM those of the
feedback mirror. Each kappa is gm UT / (I / 2) of the pair device at its
operating point, so the equations reduce exactly to the small-signal stage
and to the multiplier's gm. The bank output is IOUT times the transimpedance
of the summing path at the centre, whose magnitude changes by less than
0.05% from 100 Hz to 10 kHz. The pairs are balanced at rest, so the model
holds odd orders only.

The equations are integrated from rest by fourth-order Runge-Kutta with 1024
fixed steps a period, over 24 periods of settling and 8 measured periods.
The THD (harmonics 2 to 9) is taken over the measured periods by the
project's tone measurement. A run fails if the THD moves by more than 0.1 dB
against the 8 periods before, or if the gain at 1 mV departs from the
small-signal response by more than 0.1 dB. With 512 or 2048 steps a period,
or 48 periods of settling, no figure of the table in 1.2 changes by 0.01 dB.

The table below gives the 1 kHz band's parameters at tt, as printed by
``make model_thd`` (section 1.2).

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Parameter
     - Value
   * - trim code (the model's own search)
     - 17
   * - centre (model)
     - 1022.2 Hz
   * - ITAIL, IT
     - 4.97 nA, 0.250 nA
   * - IW at weight +7
     - 0.882 uA
   * - kappa, kappa_f, kappa_m
     - 0.769, 0.761, 0.529

1.2 THD against amplitude
-------------------------
The table below gives the distortion of the 1 kHz band at weight +7, with
every other weight at 0 and a sine at the band's model centre. It was made
by ``make model_thd`` on commit 942a6dc, from block data of the model bench
at tt on commit 110f291.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 16

   * - Input (mV peak)
     - C4 output (mV)
     - C4 THD (dBc)
     - Output (mV)
     - Gain (dB)
     - THD (dBc)
   * - 1
     - 2.01
     - -105.0
     - 4.54
     - 13.143
     - -87.9
   * - 2
     - 4.01
     - -93.0
     - 9.08
     - 13.140
     - -75.9
   * - 5
     - 10.03
     - -77.2
     - 22.64
     - 13.119
     - -60.0
   * - 10
     - 20.04
     - -65.5
     - 44.91
     - 13.046
     - -48.1
   * - 20
     - 39.97
     - -54.9
     - 86.91
     - 12.761
     - -36.5
   * - 50
     - 97.63
     - -47.4
     - 179.61
     - 11.107
     - -23.1
   * - 100
     - 185.13
     - -48.4
     - 243.59
     - 7.733
     - -15.8

At 1 mV the gain is 13.143 dB against 13.144 dB from the small-signal bank
response, and the C4 stage gives 6.046 dB in both. The THD is the third
harmonic to within 0.2 dB at every amplitude. The third harmonic grows as the
cube of the drive, so in dBc it rises by 12 dB for each doubling, or 40 dB a
decade, up to 20 mV. Above that the multiplier saturates first and then the
feedback pair, and the gain falls to 7.7 dB at 100 mV. The multiplier sets
the distortion, because its tanh (kappa_m 0.53) is driven by the whole C4
output, while the C4 loop holds its own distortion 17 dB or more lower.

1.3 Against the transistors
---------------------------
The transistor THD bench gives -40.9 dBc at tt for 10 mV (1 kHz band at
code 17, 1020 Hz). A scratch run of that bench at tt on commit 0683d89,
changed only to save the C4 output and print each harmonic, split the
distortion as the table below shows beside the model at 10 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure (dBc)
     - Transistors
     - Model
   * - C4 output, second harmonic
     - -42.3
     - none
   * - C4 output, third harmonic
     - -62.1
     - -65.5
   * - bank output, second harmonic
     - -41.6
     - none
   * - bank output, third harmonic
     - -49.0
     - -48.1
   * - bank output, THD
     - -40.9
     - -48.1

The model's third harmonic at the output is within 0.9 dB of the
transistors', so the tanh law with the multiplier's effective kappa holds at
this drive. The transistors' THD is set by a second harmonic that the C4
stage already carries (-42.3 dBc at 20 mV), which odd tanh laws cannot give.
The model's THD is therefore no bound on the transistors', and the source of
that second harmonic has not been traced.

2. Trimmed-centre spread under mismatch
=======================================

2.1 Mismatch terms
------------------
The trim fixes each band's replica charge against VPTAT, so a trimmed centre
moves with whatever changes the centre per unit of replica current. The
model describes the mismatch of one band by the eight factors of the table
below, each read from one sample's parameters against the nominal run at the
nominal trimmed code. The kappas and mirror gains are compared at the
sample's own currents, because the stage already follows the currents. The
OTA pair's kappa leaves out the share of the tail that the load mirror's
gain moves into the pair device, since that share goes with the load gain.
The sigmas come from the 20 fixed-seed samples of the model bench at tt
(``signoff sim signoff/godet.toml model --corner tt --samples 20`` on commit
110f291) and were printed by ``make model_spread`` on commit 942a6dc.

.. list-table::
   :header-rows: 1
   :widths: 22 38 10 10 10 10

   * - Term
     - Factor
     - 250 Hz (%)
     - 500 Hz (%)
     - 1 kHz (%)
     - 2 kHz (%)
   * - dac
     - tail current at the code
     - 3.59
     - 2.58
     - 2.84
     - 2.21
   * - replica
     - replica current over tail
     - 0.32
     - 0.23
     - 0.24
     - 0.20
   * - feedback
     - IT over tail
     - 2.74
     - 2.40
     - 2.38
     - 2.79
   * - pair_kappa
     - OTA pair gm over its device current
     - 0.004
     - 0.005
     - 0.004
     - 0.004
   * - feedback_kappa
     - feedback pair gm over IT
     - 0.001
     - 0.002
     - 0.003
     - 0.002
   * - load_gain
     - OTA load mirror gain
     - 0.97
     - 1.09
     - 0.90
     - 1.18
   * - mirror_gain
     - feedback nfet mirror gain
     - 4.26
     - 3.31
     - 4.52
     - 3.30
   * - replica_capacitance
     - Crep with the comparator and select line
     - 0.044
     - 0.099
     - 0.101
     - 0.040

The trim takes out the DAC's current to within a code step. The terms that
survive it are IT over the tail, which moves the centre by about half its
own change, the feedback mirror's gain (a quarter), the load mirror's gain
(about 0.3) and the replica over the tail (one for one, the other way).
Both pairs' kappa
and the replica capacitance hardly move. With the eight factors of each
sample applied to the nominal band, the model's trimmed centre reproduces
the one from that sample's whole parameter set within 0.11% rms in every
band. The comparator's offset (1.09 mV sigma, design notes 3.2) is common to
the four bands and is not in the block data. It would add about 0.27% in
quadrature and is not drawn.

2.2 Spread of the trimmed centre
--------------------------------
The draws take each factor of each band as an independent normal variable
about 1 with the sigma of 2.1, in 1000 sets with seed 1729, and run the
model's own trim search and centre on each. The table below gives the
trimmed centre against target for the draws, for the model on the 20
samples' own parameters, for the transistors at the model's codes in the
same 20 samples, and for the transistor trim bench's 20 samples (CI run of
commit 39bf8e3). The model figures were made by ``make model_spread`` on
commit 942a6dc.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 10 18 18 10

   * - Band
     - Set
     - Mean (%)
     - Sigma (%)
     - 3-sigma range (%)
     - Range (%)
     - Worst (%)
   * - 250 Hz
     - transistors, trim bench
     - +3.11
     - 1.93
     - -2.68 to +8.90
     - -1.70 to +7.41
     - +7.41
   * -
     - transistors, model codes
     - +3.31
     - 2.16
     - -3.17 to +9.79
     - -1.70 to +7.41
     - +7.41
   * -
     - model, 20 samples
     - +3.47
     - 1.89
     - -2.21 to +9.16
     - +0.55 to +6.79
     - +6.79
   * -
     - model, 1000 draws
     - +3.61
     - 1.59
     - -1.15 to +8.36
     - -1.90 to +8.69
     - +8.69
   * - 500 Hz
     - transistors, trim bench
     - +2.39
     - 1.83
     - -3.10 to +7.88
     - -0.65 to +6.20
     - +6.20
   * -
     - transistors, model codes
     - +2.49
     - 1.84
     - -3.03 to +8.02
     - -0.65 to +6.20
     - +6.20
   * -
     - model, 20 samples
     - +2.95
     - 1.67
     - -2.05 to +7.96
     - -0.16 to +6.23
     - +6.23
   * -
     - model, 1000 draws
     - +2.61
     - 1.48
     - -1.83 to +7.05
     - -2.34 to +7.45
     - +7.45
   * - 1 kHz
     - transistors, trim bench
     - +1.31
     - 1.22
     - -2.35 to +4.97
     - -0.90 to +3.79
     - +3.79
   * -
     - transistors, model codes
     - +1.31
     - 1.22
     - -2.36 to +4.98
     - -0.90 to +3.79
     - +3.79
   * -
     - model, 20 samples
     - +1.34
     - 1.19
     - -2.22 to +4.90
     - -0.28 to +3.79
     - +3.79
   * -
     - model, 1000 draws
     - +1.16
     - 1.42
     - -3.11 to +5.43
     - -3.48 to +5.33
     - +5.33
   * - 2 kHz
     - transistors, trim bench
     - -0.67
     - 1.50
     - -5.17 to +3.83
     - -3.57 to +2.49
     - -3.57
   * -
     - transistors, model codes
     - -0.56
     - 1.59
     - -5.33 to +4.21
     - -3.57 to +2.49
     - -3.57
   * -
     - model, 20 samples
     - -0.39
     - 1.70
     - -5.50 to +4.72
     - -3.59 to +2.67
     - -3.59
   * -
     - model, 1000 draws
     - -0.42
     - 1.61
     - -5.27 to +4.42
     - -5.28 to +4.57
     - -5.28

The model on the 20 samples' own parameters lands within 0.5% of the
transistors' centres at the same codes in mean and within 0.3% in sigma for
every band, and the eight factors reproduce each sample's model centre within
0.09 to 0.49% rms. The 1,000 draws give a sigma of 1.4 to 1.6%, against 1.2
to 1.9% for the transistor trim bench's 20 samples, whose own sigma is
uncertain by about 16%. Three sigma of the draws reaches -1.2 to +8.4% for
the 250 Hz band and -5.3 to +4.4% for the 2 kHz band at tt, inside the 10%
of the specification, and the worst of the 1,000 draws is +8.7%.

The model's nominal trim at tt sets the trim bench's codes (21, 19, 17, 14)
and gives +3.3, +3.0, +2.2 and -1.4% against +3.0, +2.6, +2.0 and -1.6% on
transistors. Earlier runs of these records, on commit 795cb14, took the
replica capacitance from the netlist alone and counted the load mirror's gain
twice in the OTA's transconductance, so the model trimmed 2 to 3 codes low
and read 0.9 to 1.5% high against the transistors (design notes 7.1 and
7.2).

3. Running the records
======================

Both targets first run the model bench at tt, unless its block data is newer
than the netlists, the sign-off configuration and the bench's code. The
table below gives the wall times of the runs above on the shared 8-core
machine.

.. list-table::
   :header-rows: 1
   :widths: 22 52 14

   * - Target
     - What runs
     - Time
   * - ``make model_thd``
     - model bench at tt, then the seven amplitudes at once
     - 155 s and 8 s
   * - ``make model_spread``
     - model bench at tt, its 20 mismatch samples, then the draws
     - 155 s, 60 min and 4 s

Sign-off runs as many samples at once as it may use CPUs, so the sample run
is held to one CPU with ``taskset`` (``MODEL_CPU``, default 0) at low
priority. The block data and the tables are left in ``build/model``.
