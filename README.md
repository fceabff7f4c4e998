# GODET

GODET is a four-band self-trimming analog equalizer for the audio front end of
a hearing or voice-sensing SoC, designed at transistor level on SKY130. The
input is split by four capacitively coupled current conveyor (C4) bandpass
stages at 250 Hz, 500 Hz, 1 kHz and 2 kHz. Each band is scaled by a signed
4-bit weight in a differential-pair multiplier, and the band currents are
summed by a regulated cascode into a transimpedance amplifier (TIA). At
start-up a successive-approximation trim sets each band's gm/C against the
32.768 kHz clock, so that every centre frequency lands within 10% of target.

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

Each row below is a row of the specification or of the project, with its
limit and the figures of one whole `signoff run signoff/godet.toml` on a fresh
clone. Every figure comes from the schematic (no model, no extracted layout).
The bench that made a figure is named in its row. `signoff/pending` lists
every row that is not met or not built yet.

| row | bench | limit | tt | ss_cold | ff_hot |
|-----|-------|-------|----|---------|--------|
| centre after trim, 250 Hz (%) | trim | -10 to 10 | +0.2 | -5.1 | +4.8 |
| centre after trim, 500 Hz (%) | trim | -10 to 10 | -0.5 | -5.0 | +4.2 |
| centre after trim, 1 kHz (%) | trim | -10 to 10 | +0.5 | -5.9 | +4.2 |
| centre after trim, 2 kHz (%) | trim | -10 to 10 | -1.4 | -5.7 | +1.3 |
| centre after trim, 20 mismatch samples (%) | trim | -10 to 10 | -4.6 to +6.2 | | |
| peak gain, 1 kHz band at +7 (dB) | band | 10 to 14 | 11.88 | 11.42 | 12.09 |
| THD, 10 mV at the 1 kHz centre (dBc) | thd | at most -30 | -29.96 | -29.66 | -31.25 |
| calibration done after EN (ms) | bank | at most 10 | 4.55 | 4.55 | 4.55 |
| 250 Hz amplitude error at 10 ms (%) | bank | at most 5 | 0.15 | 0.18 | 0.04 |
| 250 Hz tone gain, whole bank (dB) | bank | 10 to 14 | 11.74 | 11.31 | 12.33 |
| analog supply current (uA) | bank | at most 30 | 19.3 | | |
| band 0 centre from the 250 Hz phase (%) | bank | -10 to 10 | -1.4 | -4.4 | +2.9 |
| largest code step between logic and static trim | bank | at most 1 | 1 | 0 | 1 |
| phase margin, regulated cascode (deg) | rgc_loop | at least 55 | 87.8 | 88.1 | 87.5 |
| phase margin, TIA (deg) | tia_loop | at least 55 | 69.2 | 75.7 | 61.0 |
| phase margin, reference (deg) | ref_loop | at least 55 | 73.8 | 74.9 | 72.6 |
| phase margin, C4 stage, 2 kHz band (deg) | c4_loop | at least 55 | 79.6 | 80.1 | 79.1 |
| reference start-up (us) | startup | at most 200 | 20.1 | 21.4 | 20.0 |
| smallest pfet tail VSD (V) | band | at least 0.15 | 0.68 | 0.39 | 1.01 |
| input noise, 100 Hz to 10 kHz (uVrms), stretch | noise | at most 200 | 215 | | |
| centre drift 0 to 70 C (%), stretch | drift | at most 6 | 11.4 | 10.3 | 12.3 |

The model, the cocotb bench of the logic and its OpenROAD flow are not built
yet, so their rows have no figure.

The plot below shows VOUT and CAL_DONE of the bank bench at tt in the same run
(schematic). The band 0 output settles within a few milliseconds after its
code is found, and the calibration ends 4.55 ms after EN.

![VOUT and CAL_DONE at tt](doc/img/bank_tt.png)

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
make test    # netlists and logic from source, pytest, signoff run, then the pending list
```

`make bank` writes `doc/img/bank_tt.png` (VOUT and CAL_DONE). CI runs
`.ci/run`, which installs the Python packages and calls `make test`.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It
runs every bench of `signoff/godet.toml` at the corners of the specification
and holds each figure to its limit. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which `make test` prints.

## 5. Layout of the repository

| folder | contents |
|--------|----------|
| xschem/ | leaf-cell schematics, the source of every leaf cell |
| spice/ | the band (C4, trim DAC, replica) above the leaf cells |
| rtl/ | calibration sequencer and its d_cosim wrapper |
| benches/ | ngspice decks of the benches; c4_ac.sp (one band's response at a fixed code) and cal_dev.sp (the logic's d_cosim link against the comparator and one replica) are development decks run by hand |
| godet/ | trim search, bench drivers and measurement code |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review, design notes, bench run times |
| tests/ | pytest tests, planted faults, test cases |
