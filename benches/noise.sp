noise -- four bands at code 16 and full weight, input-referred noise

* ==============================================================================
* noise.sp -- input-referred noise of the whole bank
* ==============================================================================

.include $ROOT/spice/godet_band.spice

* ------------------------------------------------------------------------------
* Supplies and bench inputs
* ------------------------------------------------------------------------------

vdda     vdda      0  {vdd}
bptat    vptat_src 0  v = 0.4 * (temper + 273.15) / 300.15
rptat    vptat_src vptat 10k
vin_src  vin_src   0  dc 0.55 ac 1
rin      vin_src   vin 1k

* code 16 on every band, weight +7 on every multiplier
vhigh    high_src  0  {vdd}
rhigh    high_src  high 1k
vlow     low_src   0  0
rlow     low_src   low  1k

* ------------------------------------------------------------------------------
* Reference, four bands, summing path and load
* ------------------------------------------------------------------------------

xref   vdda 0 vptat vcm vmid iband0 iband1 iband2 iband3 imul0 imul1 imul2 imul3 irgc itia icmp godet_ref
xband0 vin vcm iband0 high low low low low low low low low low vrep vc4_0 vdda 0 godet_band
xband1 vin vcm iband1 high low low low low low low low low low vrep vc4_1 vdda 0 godet_band
xband2 vin vcm iband2 high low low low low low low low low low vrep vc4_2 vdda 0 godet_band
xband3 vin vcm iband3 high low low low low low low low low low vrep vc4_3 vdda 0 godet_band
xcmp   vrep vptat low low icmp cmp_out vdda 0 godet_comp

* the multiplier's inputs are crossed because the C4 stage inverts at its centre
xmult0 vcm vc4_0 low high high high imul0 sum vdda 0 godet_mult
xmult1 vcm vc4_1 low high high high imul1 sum vdda 0 godet_mult
xmult2 vcm vc4_2 low high high high imul2 sum vdda 0 godet_mult
xmult3 vcm vc4_3 low high high high imul3 sum vdda 0 godet_mult
xrgc   sum tia_in irgc vdda 0 godet_rgc
xtia   tia_in vout vmid itia vdda 0 godet_tia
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
let rf_unit_noise_uvrms = onoise_total_r.xtia.xrf1.rbody * 1e6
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
