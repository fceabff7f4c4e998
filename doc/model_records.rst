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
     - 14
   * - centre (model)
     - 966.5 Hz
   * - ITAIL, IT
     - 4.65 nA, 0.234 nA
   * - IW at weight +7
     - 0.882 uA
   * - kappa, kappa_f, kappa_m
     - 0.770, 0.762, 0.529

1.2 THD against amplitude
-------------------------
The table below gives the distortion of the 1 kHz band at weight +7, with
every other weight at 0 and a sine at the band's model centre. It was made
by ``make model_thd`` on commit 795cb14, from block data of the model bench
at tt on commit fb3a257.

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
     - 13.146
     - -87.9
   * - 2
     - 4.01
     - -93.0
     - 9.08
     - 13.143
     - -75.9
   * - 5
     - 10.03
     - -77.2
     - 22.65
     - 13.123
     - -60.0
   * - 10
     - 20.05
     - -65.5
     - 44.92
     - 13.050
     - -48.1
   * - 20
     - 39.99
     - -54.9
     - 86.94
     - 12.764
     - -36.5
   * - 50
     - 97.66
     - -47.4
     - 179.65
     - 11.109
     - -23.1
   * - 100
     - 185.20
     - -48.4
     - 243.62
     - 7.734
     - -15.8

At 1 mV the gain is 13.146 dB against 13.147 dB from the small-signal bank
response, and the C4 stage gives 6.050 dB in both. The THD is the third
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
fb3a257) and were printed by ``make model_spread`` on commit 795cb14.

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
     - 3.55
     - 2.59
     - 2.88
     - 2.20
   * - replica
     - replica current over tail
     - 0.29
     - 0.25
     - 0.28
     - 0.21
   * - feedback
     - IT over tail
     - 2.79
     - 2.41
     - 2.36
     - 2.78
   * - pair_kappa
     - OTA pair gm over its device current
     - 0.005
     - 0.005
     - 0.005
     - 0.004
   * - feedback_kappa
     - feedback pair gm over IT
     - 0.001
     - 0.001
     - 0.001
     - 0.001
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
     - 4.53
     - 3.31
   * - replica_capacitance
     - Crep with the comparator and select line
     - 0.023
     - 0.018
     - 0.018
     - 0.021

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
commit 0b45040, which gives only the range and sigma). The model figures were
made by ``make model_spread`` on commit 795cb14.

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
     -
     - 1.9
     -
     - -1.7 to +7.4
     - +7.4
   * -
     - transistors, model codes
     - -1.30
     - 2.20
     - -7.91 to +5.31
     - -7.30 to +3.00
     - -7.30
   * -
     - model, 20 samples
     - +0.29
     - 2.50
     - -7.23 to +7.80
     - -6.65 to +5.49
     - -6.65
   * -
     - model, 1000 draws
     - +0.01
     - 1.92
     - -5.76 to +5.77
     - -6.55 to +6.46
     - -6.55
   * - 500 Hz
     - transistors, trim bench
     -
     - 1.8
     -
     - -0.7 to +6.2
     - +6.2
   * -
     - transistors, model codes
     - -2.23
     - 1.78
     - -7.59 to +3.12
     - -4.91 to +1.16
     - -4.91
   * -
     - model, 20 samples
     - -0.96
     - 1.97
     - -6.86 to +4.93
     - -4.00 to +2.96
     - -4.00
   * -
     - model, 1000 draws
     - -0.99
     - 1.71
     - -6.12 to +4.14
     - -6.68 to +4.57
     - -6.68
   * - 1 kHz
     - transistors, trim bench
     -
     - 1.2
     -
     - -0.9 to +3.8
     - +3.8
   * -
     - transistors, model codes
     - -3.01
     - 1.23
     - -6.71 to +0.69
     - -5.35 to -0.45
     - -5.35
   * -
     - model, 20 samples
     - -1.87
     - 1.46
     - -6.26 to +2.51
     - -4.83 to +0.92
     - -4.83
   * -
     - model, 1000 draws
     - -2.37
     - 1.81
     - -7.81 to +3.07
     - -8.03 to +3.50
     - -8.03
   * - 2 kHz
     - transistors, trim bench
     -
     - 1.5
     -
     - -3.6 to +2.5
     - -3.6
   * -
     - transistors, model codes
     - -4.70
     - 1.32
     - -8.65 to -0.75
     - -7.75 to -1.89
     - -7.75
   * -
     - model, 20 samples
     - -3.75
     - 1.39
     - -7.91 to +0.41
     - -7.22 to -1.16
     - -7.22
   * -
     - model, 1000 draws
     - -4.10
     - 1.81
     - -9.52 to +1.32
     - -9.87 to +1.21
     - -9.87

The sigma of the draws (1.7 to 1.9%) is within 0.1% of the transistor trim
bench's for the 250 Hz and 500 Hz bands, and 0.3% and 0.6% above it for the
2 kHz and 1 kHz bands. The samples' own parameters give 1.4 to 2.5%. Since
the factors reproduce each sample's centre, the difference between the draws
and the 20 samples is the sampling of 20, whose sigma is uncertain by about
16%.

The model's centres sit lower than the transistors' trim. Its nominal trim
at tt sets codes 19, 17, 14 and 12 and gives +0.4, -0.2, -3.4 and -5.1%,
against +3.0, +2.6, +2.0 and -1.6% from the transistor trim bench at tt
(same CI run). At the model's codes in the nominal run the model's
centres are 0.9 to 1.5% above the transistors', so the stage agrees and the
offset of 2.6 to 5.4% lies in the trim. The model's replica reaches VPTAT at
a lower code (14 on the 1 kHz band, against 17 in the transistor THD run of
1.3). The low end of the 2 kHz band's three-sigma
range (-9.5%) comes from that offset and not from a wider spread.

The model's OTA transconductance is gm (1 + GL) / 2, with gm that of the
pair device. In the circuit the load's output device carries what the pair
device does, so the pair device's gm alone is the stage's transconductance,
and the factor (1 + GL) / 2 counts the load gain a second time. The nominal
GL of 1.02 then raises the model's centre by about 0.3%, which is part of its
0.9 to 1.5% against the transistors. A load-gain mismatch gives 0.5 to 0.65%
of the model's sigma, so the model may overstate the sigma by up to 0.1%.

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
     - 155 s, 50 min and 4 s

Sign-off runs as many samples at once as it may use CPUs, so the sample run
is held to one CPU with ``taskset`` (``MODEL_CPU``, default 0) at low
priority. The block data and the tables are left in ``build/model``.
