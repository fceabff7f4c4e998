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

The table below holds the typical-corner figures of the schematic (tt, 1.8 V,
27 C), each from the run named. Every figure comes from the schematic, none
from a model or an extracted layout. `signoff/pending` lists what is not met
or not built yet.

RESULTS_TABLE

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
| xschem/ | leaf-cell schematics, written by `scripts/schematics.py` |
| spice/ | the band (C4, trim DAC, replica) above the leaf cells |
| rtl/ | calibration sequencer and its d_cosim wrapper |
| benches/ | ngspice decks of the benches |
| godet/ | trim search, bench drivers and measurement code |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review, design notes, bench run times |
| tests/ | pytest tests, planted faults, test cases |
