.. ============================================================================
.. bench_times.rst -- wall time of each bench at tt
.. ============================================================================

==================
GODET bench times
==================

1. Wall times
=============

The table below gives the wall time of each bench at the tt corner, read from
the run folders of one whole ``signoff run signoff/godet.toml`` on a fresh
clone (8 cores, every bench and corner sharing them, so a time includes waits
for a core). It is a benchmark and gates nothing. The whole run, netlisting
and pytest included, took 22.5 minutes. The bank bench sets the length.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Bench
     - Time (s)
     - What runs
   * - band
     - 11
     - operating point and .ac of the 1 kHz band through the summing path
   * - c4_loop
     - 3
     - double injection in the 2 kHz C4 stage
   * - rgc_loop
     - 8
     - double injection in the regulated cascode
   * - tia_loop
     - 11
     - double injection in the TIA
   * - ref_loop
     - 6
     - double injection in the reference loop
   * - startup
     - 32
     - supply ramp from 0 V and the reference current's settling
   * - noise
     - 75
     - .noise of the whole bank, all weights at +7
   * - trim
     - 151
     - static search of all bands in one paused transient, two .ac sweeps
       (each of the 20 mismatch samples takes about as long)
   * - thd
     - 272
     - trim, .ac, then a transient at the 1 kHz band's centre
   * - drift
     - 187
     - trim, then .ac at 0 C and 70 C
   * - bank
     - 842
     - static trim beside an 18 ms transient of the bank with the logic and a
       6.5 ms supply run
