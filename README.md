# GODET

GODET is a four-band self-trimming analog equalizer for the audio front end of
a hearing or voice-sensing SoC, designed at transistor level on SKY130. The
input is split by four capacitively coupled current conveyor (C4) bandpass
stages at 250 Hz, 500 Hz, 1 kHz and 2 kHz. Each band is scaled by a signed
4-bit weight in a differential-pair multiplier, and the band currents are
summed by a regulated cascode into a transimpedance amplifier (TIA). At
start-up a successive-approximation trim sets each band's gm/C against the
32.768 kHz clock, so that every centre frequency lands within 10% of target
at the sign-off corners (tt, ss and ff transistors, datasheet section 3).

```
VIN ──┬─> C4 250 ──> MULT w0 ──┐
      ├─> C4 500 ──> MULT w1 ──┤  current sum
      ├─> C4 1k  ──> MULT w2 ──┼──> RGC ──> TIA (RF) ──> VOUT
      └─> C4 2k  ──> MULT w3 ──┘
VPTAT ──> REF (OTA, RREF) ──> IREF ──> band currents, weight units, biases, VCM, VMID
band b: static bias line ──> steered unit arrays: tail, replica (x M), feedback
replica Crep of band b ──> COMP (clocked) ──> godet_cal (SAR) <── CLK32K, EN
```

Every time constant is a ratio. The reference current is VPTAT/RREF, the
weight gain depends on a mirror ratio and RF/RREF, and the trim charges a
replica MIM capacitor with a scaled copy of each band's tail current for a
whole number of clock periods and compares it with VPTAT.

## 1. Results

### 1.1 Sign-off rows

Each row below is a row of the specification or of the project, with its
limit and the figures of one whole CI run (`.ci/run` on a fresh clone of
commit 39bf8e3 with an empty HOME, both configurations, SIGNOFF PASS on
both). The column "source" says where a figure comes from. "Extracted" means
the bank with the drawn band taken from its extracted layout (fingers merged)
and every other block from its schematic. "Schematic" means a bench of
schematic blocks alone. "Model" means the Python bank model. `signoff/pending`
lists every row that is not met or not built. The trimmed centre is locked
twice, at each corner without mismatch (first rows) and over the 20 mismatch
samples at tt (last rows). The trimmed centres and their spread come from the
trim bench, which reads the replica against VPTAT at each strobe. The logic's
own search through the clocked comparator ends within one code of it (in the
bank bench, one code higher on some bands; datasheet, section 5), which moves
that band's centre by one DAC step, about 2%.

| row | bench | limit | source | tt | ss_cold | ff_hot |
|-----|-------|-------|--------|----|---------|--------|
| centre after trim, 250 Hz (%) | trim | -10 to 10 | extracted | +3.0 | -3.4 | +6.0 |
| centre after trim, 500 Hz (%) | trim | -10 to 10 | extracted | +2.6 | -3.5 | +5.4 |
| centre after trim, 1 kHz (%) | trim | -10 to 10 | extracted | +2.0 | -4.1 | +5.5 |
| centre after trim, 2 kHz (%) | trim | -10 to 10 | extracted | -1.6 | -7.7 | +3.4 |
| peak gain, 1 kHz band at +7 (dB) | band | 10 to 14 | extracted | 12.80 | 12.29 | 13.09 |
| THD, 10 mV at the 1 kHz centre (dBc) | thd | at most -30 | extracted | -40.9 | -40.9 | -43.3 |
| calibration done after EN (ms) | bank | at most 10 | extracted | 5.16 | 5.16 | 5.16 |
| 250 Hz amplitude error at 10 ms (%) | bank | at most 5 | extracted | 0.04 | 0.04 | 0.01 |
| 250 Hz tone gain, whole bank (dB) | bank | 10 to 14 | extracted | 12.65 | 12.14 | 13.28 |
| analog supply current (uA) | bank | at most 30 | extracted | 21.3 |  |  |
| band 0 centre from the 250 Hz phase (%) | bank | -10 to 10 | extracted | +2.1 | -2.1 | +5.1 |
| largest code step between logic and static trim | bank | at most 1 | extracted | 1 | 1 | 1 |
| replica repeat at one code (uV) | trim | at most 400 | extracted | 6 | 220 | 55 |
| phase margin, C4 stage, 2 kHz band (deg) | c4_loop | at least 55 | extracted | 72.1 | 73.8 | 70.4 |
| phase margin, regulated cascode (deg) | rgc_loop | at least 55 | schematic | 88.3 | 88.6 | 87.9 |
| phase margin, TIA (deg) | tia_loop | at least 55 | schematic | 70.5 | 76.9 | 62.5 |
| phase margin, reference (deg) | ref_loop | at least 55 | schematic | 73.6 | 74.6 | 72.4 |
| reference start-up (us) | startup | at most 200 | schematic | 20.1 | 21.4 | 20.0 |
| smallest pfet tail VSD (V) | band | at least 0.15 | extracted | 0.67 | 0.38 | 1.01 |
| input noise, 100 Hz to 10 kHz (uVrms), stretch | noise | at most 200 | extracted | 149 |  |  |
| centre drift 0 to 70 C (%), stretch | drift | at most 6 | extracted | 9.7 | 8.7 | 11.4 |
| model against transistors, 250 Hz centre (%) | model | -5 to 5 | model, extracted | +0.33 | +0.72 | +0.43 |
| model against transistors, 500 Hz centre (%) | model | -5 to 5 | model, extracted | +0.30 | +0.69 | +0.47 |
| model against transistors, 1 kHz centre (%) | model | -5 to 5 | model, extracted | +0.21 | +0.60 | +0.47 |
| model against transistors, 2 kHz centre (%) | model | -5 to 5 | model, extracted | +0.23 | +0.53 | +0.44 |
| failed checks of the logic's cocotb bench | logic | 0 | RTL against the model | 0 | | |
| unknown outputs after reset | logic | 0 | RTL | 0 | | |
| worst setup slack, slow Liberty corner (ns) | flow | at least 0 | routed | 14255.8 | | |
| worst hold slack, fast Liberty corner (ns) | flow | at least 0 | routed | 0.154 | | |
| detailed-route violations | flow | 0 | routed | 0 | | |
| centre after trim, 250 Hz, 20 mismatch samples (%) | trim | -10 to 10 | extracted | -1.7 to +7.4 (sigma 1.9) | | |
| centre after trim, 500 Hz, 20 mismatch samples (%) | trim | -10 to 10 | extracted | -0.7 to +6.2 (sigma 1.8) | | |
| centre after trim, 1 kHz, 20 mismatch samples (%) | trim | -10 to 10 | extracted | -0.9 to +3.8 (sigma 1.2) | | |
| centre after trim, 2 kHz, 20 mismatch samples (%) | trim | -10 to 10 | extracted | -3.6 to +2.5 (sigma 1.5) | | |

The model rows come from the CI run of commit 367e821 (fresh clone, empty
HOME, SIGNOFF PASS on both configurations, 45 minutes), after the model's
mirror weighting was corrected (design notes 7.2); the CI run above gave 0.9
to 1.8% with the earlier form, and every other figure of the two runs is the
same. The logic and flow rows take no analog corner. "GODET datasheet" (doc/datasheet.rst) gives the
electrical characteristics, the calibration, the weight responses and the
model.

The plot below shows VOUT and CAL_DONE of the bank bench at tt (`make bank`
on commit ba50aac, extracted band). The 250 Hz output settles within a few
milliseconds after band 0's code is found, and the calibration ends 5.16 ms
after EN.

![VOUT and CAL_DONE at tt](doc/img/bank_tt.png)

### 1.2 Sweeps

The sweeps below are too long for CI. Each is a make target on
`sweeps/godet_sweeps.toml`, and "GODET sweeps" (doc/sweeps.rst) records its
run, commit and tables. Every figure is from the bank with the extracted
band. Runs before commit 5a65fd6 read the replica with the comparator
disabled, while the logic enables it for the whole search (design notes 4.6),
and trim runs before commit e955540 read it with edge times rounded to seven
digits (design notes 4.7).

| target | commit | what runs | result |
|--------|--------|-----------|--------|
| `make mismatch` | e955540 | trim, 20 fixed-seed mismatch samples at ss_cold and ff_hot, comparator enabled, exact edge times | ss_cold: every sample within 10% (worst -9.56%). ff_hot: one band result of 80 misses (+11.47%, 250 Hz band); 3-sigma spread -11.2 to +12.1% (missed); repeat of one code up to 501 uV in the samples (listed) |
| `make recalibration` | 811389e | EN low, then high again, on transistors with the logic acting, at tt | codes unchanged (21, 19, 17, 15), CAL_DONE low during the search and high once after 5.17 ms, 250 Hz output within 0.60% of its level (met) |
| `make overdrive` | 534bf3b (ss_cold), 811389e (ff_hot) | 100 mV at 700 Hz, every weight at +7, at ss_cold and ff_hot | cascode current keeps 39% and 45% of its level (met); recovery 1.20 ms at ss_cold (missed, cause in design notes 5.6) and 0.99 ms at ff_hot (met) against 1 ms |
| `make vptat_sweep` | 6c8ac53 | comparator threshold alone in half-LSB steps across two LSB at ss_cold and ff_hot, reference at nominal VPTAT | codes rise by one at most per step and never fall, error spans 1.71 and 1.37% (all three rows met) |
| `make responses` | 942a6dc | four weight patterns in the model, two of them on the whole bank at tt | largest difference 1.27 dB (narrowed band) and 0.57 dB (notch) from 50 Hz to 10 kHz (datasheet, section 6) |
| `make crossings` | 811389e; 5bdd7bc (fs, sf) | each block's shortest bench at four range crossings; on 5bdd7bc, the trim and bank benches at the kit's skewed corners fs and sf (1.80 V, 27 C, nominal passives), run by `signoff sim` on a copy of the configuration with the two corners added, not a make target | loops, start-up, gain, headroom and THD (worst -39.4 dBc) met; trim range short with fast transistors and high passives (centres -12 to -21%) and out of code with slow transistors and low passives (listed); at fs the 250 Hz and 500 Hz bands end at code 31 and trim to -15.7 and -11.1% (failing, listed); at sf the codes fall to 7, 6, 5 and 4, and 3 of 80 band results of 20 mismatch samples lie above +10% (+10.8%, listed) |

### 1.3 Drawn band

`signoff/godet_band.toml` signs off the drawn band alone. The table gives its
figures from the same CI run.

| check | limit | figure |
|-------|-------|--------|
| DRC errors | 0 | 0 |
| LVS | match | match |
| capacitance extraction | done | done (21.8 pF of wiring capacitance in all) |
| trimmed centre, worst of the four band settings, 20 mismatch samples at tt (%) | -10 to 10 | -3.4 to +9.0 |
| trimmed centre, worst of the four band settings, tt, ss_cold, ff_hot (%) | -10 to 10 | +4.7, -7.6, +8.5 (CI run of 39bf8e3) |
| area (um2) | | 190,025 |

## 2. Ports

The IP is the analog top `godet_analog` (the bank of `spice/`) and the logic
`godet_cal` (`rtl/`). The pins are listed below.

| port | direction | description |
|------|-----------|-------------|
| VDDA, VSSA | supply | analog, 1.62 to 1.98 V |
| VDDD, VSSD | supply | logic (sky130_fd_sc_hd), 1.62 to 1.98 V |
| VIN | in | audio input, DC at VCM, 10 mV peak nominal |
| VPTAT | in | PTAT voltage, 400 mV x T / 300.15 K, behind 10 kOhm |
| VOUT | out | around VMID, drives 10 pF parallel 1 MOhm |
| CLK32K | in | 32.768 kHz clock |
| RST_N, EN | in | asynchronous reset, calibration starts on EN rising |
| W0..W3[3:0] | in | static weights, sign and magnitude, bit 3 negative |
| CAL_DONE | out | high once every band is trimmed |
| TRIM[19:0] | out | four 5-bit trim codes |

## 3. Getting started

Two commands do all the set-up and work on a fresh machine with the PDK and
the EDA tools on PATH:

```
make bank    # the whole bank at typical, calibrated by its logic; prints its figures and plots VOUT
make test    # netlists, logic and layout from source, pytest, signoff run, then the pending list
```

`make bank` writes `doc/img/bank_tt.png` (VOUT and CAL_DONE). CI runs
`.ci/run`, which installs the Python packages and calls `make test`. The
sweeps of section 1.2 are `make mismatch`, `make recalibration`,
`make overdrive`, `make vptat_sweep`, `make crossings` and `make responses`;
each writes its log to `build/sweeps/`. `make logic` runs the logic's cocotb
bench and reset test, `make flow` the OpenROAD flow of the logic, and
`make band-plot` the model bench at the three corners with the band plot of
the datasheet.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the machine.
`make test` runs it on two configurations side by side.
`signoff/godet.toml` runs every bench of the bank at the corners of the
specification, with the drawn band taken from its extracted layout.
`signoff/godet_band.toml` checks the drawn band alone: DRC, LVS, capacitance
extraction and the trim of the extracted band. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, which `make test` prints.

## 5. Departures from the specification

The specification biases a pfet_01v8 feedback pair to set each C4 stage's
high-pass corner. Here the pair is used as a transconductor, not as two
devices in series between the output and the floating node. The pair
(W 16, L 1, bodies on their common source) compares VOUT with the floating
node X, and an nfet mirror returns its output current into X, so the element
acts as a conductance of kappa IT / 2 UT. Its tail IT is a fixed fraction of
the DAC's feedback current, so the trim still moves both corners together.
A single gate-driven feedback nfet gave -29.7 dBc of THD at ss_cold
(schematic), and the pair gives -40.9 dBc at worst over the three corners
(extracted band, design notes 1.14).

The logic holds each band's replica in reset for two clock periods before
each charge, where the plan has one, so the calibration takes 5.16 ms instead
of 4.5 ms (design notes 1.16).

## 6. Layout

The drawn core is one band, `godet_band`: the C4 stage, the trim DAC, the
replica and their capacitors. `layout/godet_band.tcl` draws it in Magic with
the kit's device generators. The MIM units of C1, C2, CL and Crep form one
common-centroid array with dummies at its edge, the DAC's tail, replica and
feedback finger groups are interleaved on their bias line, and the C4 input
pair and load are in common centroid inside guard rings. The cell measures
190,025 um2 and passes DRC and LVS. Sign-off extracts its capacitance, and
`layout/merge_fingers.tcl` merges each group's fingers back into one device
for the benches. The reference, comparator, multipliers, cascode and TIA stay
schematic.

![godet_band layout](doc/img/godet_band_layout.png)

## 7. Layout of the repository

| folder | contents |
|--------|----------|
| xschem/ | leaf-cell schematics, the source of every leaf cell |
| spice/ | the band (C4, trim DAC, replica) above the leaf cells, and the analog top |
| layout/ | Magic script of the drawn band, finger merging, extraction settings, layout picture |
| rtl/ | calibration sequencer and its d_cosim wrapper |
| flow/ | OpenROAD flow script of the logic, its constraints and report reading |
| benches/ | ngspice decks of the benches, and in benches/logic/ the logic's cocotb bench and reset test; c4_ac.sp (one band's response at a fixed code) and cal_dev.sp (the logic's d_cosim link against the comparator and one replica) are development decks run by hand |
| godet/ | trim search, bank model, bench drivers and measurement code |
| signoff/ | sign-off configurations, locked limits, pending list |
| sweeps/ | configuration of the sweeps too long for CI |
| doc/ | datasheet, design review, design notes, sweep records, bench run times |
| tests/ | pytest tests, planted faults, test cases |
