noise -- four bands at code 16 and full weight, input-referred noise

* ==============================================================================
* noise.sp -- input-referred noise of the whole bank
* ==============================================================================

.include $ROOT/spice/godet_band.spice
.include $ROOT/spice/godet_analog.spice

* ------------------------------------------------------------------------------
* Supplies and bench inputs
* ------------------------------------------------------------------------------

vdda     vdda      0  {vdd}
bptat    vptat_src 0  v = 0.4 * (temper + 273.15) / 300.15
rptat    vptat_src vptat 10k
vin_src  vin_src   0  dc 0.55 ac 1
rin      vin_src   vin 1k

* code 16 on every band, weight +7 on every multiplier, calibration idle
vhigh    high_src  0  {vdd}
rhigh    high_src  high 1k
vlow     low_src   0  0
rlow     low_src   low  1k

* ------------------------------------------------------------------------------
* Bank and load
* ------------------------------------------------------------------------------

xdut vdda 0 vin vptat vout
+    low high high high  low high high high  low high high high  low high high high
+    high low low low low  high low low low low  high low low low low  high low low low low
+    low low low low  low low low  low low cmp_out godet_analog
cload  vout 0 10p
rload  vout 0 1meg

* KLU gives wrong .noise results in this ngspice
.options klu=0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Noise, 100 Hz to 10 kHz
* ------------------------------------------------------------------------------

noise v(vout) vin_src dec 20 100 10k 1
setplot noise2
let input_noise_uvrms = inoise_total * 1e6
let output_noise_uvrms = onoise_total * 1e6

* one TIA feedback unit, to show that the poly resistors are noisy
let rf_unit_noise_uvrms = onoise_total_r.xdut.xtia.xrf1.rbody * 1e6
print input_noise_uvrms output_noise_uvrms rf_unit_noise_uvrms

* ------------------------------------------------------------------------------
* Response at the output
* ------------------------------------------------------------------------------

save vin vout
ac dec 20 100 10k
let gain = db(v(vout) / v(vin))
meas ac bank_peak_gain_db max gain
meas ac bank_min_gain_db min gain
print bank_peak_gain_db bank_min_gain_db
.endc
.end
