.. ============================================================================
.. bench_times.rst -- wall time of each bench at tt
.. ============================================================================

==================
GODET bench times
==================

1. Wall times
=============

The table below gives the wall time of each bench at the tt corner, read from
the run folders of one whole CI run (``.ci/run`` on a fresh clone of commit
e4cba0c, 8 cores). In that commit the two sign-off configurations ran side by
side, so every bench of both shared the cores, and a time includes waits for a
core. It is a benchmark and gates nothing. The whole run, netlisting, layout,
extraction and pytest included, took 46.8 minutes against the aim of 30
minutes. A CI run of commit 926e402, the same design with the configurations
one after the other, took 55.0 minutes, so the Makefile runs them side by
side. The next run side by side (commit 94ab9d6) took about 53 minutes, so the
gain is within the spread between runs. A CI run of commit 253ba29 (comparator
wells on VDDA, trim bench with the comparator enabled) took 42.6 minutes while
a mismatch sweep ran beside it at the lowest priority; its bench times were
not read. The next CI run, of commit d5d1d2d (documents only since 253ba29),
took 44.9 minutes with nothing beside it. The CI run of commit 0b45040 (trim controls with exact edge times) took
about 43 minutes with nothing beside it. The CI run of commit 39bf8e3, which
adds the model, logic and flow benches and the planted C1 and window faults,
took 41.7 minutes on a fresh clone with an empty HOME, while a 20-sample run
of the model bench went on beside it on two cores. The rows of the model,
logic and flow benches below are from that run, and the rest from the run of
commit e4cba0c. The CI run of commit 367e821 took 45.0 minutes with nothing
beside it.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Bench
     - Time (s)
     - What runs
   * - band
     - 25
     - operating point and .ac of the 1 kHz band through the summing path
   * - c4_loop
     - 12
     - double injection in the 2 kHz C4 stage
   * - rgc_loop
     - 9
     - double injection in the regulated cascode
   * - tia_loop
     - 8
     - double injection in the TIA
   * - ref_loop
     - 7
     - double injection in the reference loop
   * - startup
     - 48
     - supply ramp from 0 V and the reference current's settling
   * - noise
     - 240
     - .noise of the whole bank, all weights at +7
   * - trim
     - 349
     - static search of all bands in one paused transient, two .ac sweeps
       (each of the 20 mismatch samples took 353 to 575 s)
   * - thd
     - 490
     - trim, .ac, then a transient at the 1 kHz band's centre
   * - drift
     - 396
     - trim, then .ac at 0 C and 70 C
   * - bank
     - 1378
     - static trim beside an 18 ms transient of the bank with the logic and a
       6.5 ms supply run
   * - model
     - 419
     - operating points of the bank at seven codes, one replica charge a
       band, .ac of the bands and of the summing path (CI run of commit
       39bf8e3)
   * - logic
     - 5
     - thirteen cocotb cases and the reset test in Icarus, no corner (CI run
       of commit 39bf8e3)
   * - flow
     - 341
     - the stock OpenROAD flow of the logic, synthesis to detailed route, no
       corner (CI run of commit 39bf8e3)
   * - trim_drawn
     - 342 to 607
     - the trim bench on the drawn band alone, 20 mismatch samples at tt
       (signoff/godet_band.toml)

The bank bench sets the length of the run. Sign-off starts it after the trim
rows' 20 mismatch samples, so it began 23 minutes into the spec check and
ended the run 23 minutes later.
