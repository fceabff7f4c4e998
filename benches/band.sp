band -- 1 kHz band at full weight through multiplier, cascode and TIA

* ==============================================================================
* band.sp -- peak gain and tail headroom of one band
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

* code 16 on the band, weight +7 on its multiplier, the rest idle
vhigh    high_src  0  {vdd}
rhigh    high_src  high 1k
vlow     low_src   0  0
rlow     low_src   low  1k

* ------------------------------------------------------------------------------
* Reference, band 2, summing path and load
* ------------------------------------------------------------------------------

xref  vdda 0 vptat vcm vmid iband0 iband1 iband2 iband3 imul0 imul1 imul2 imul3 irgc itia icmp godet_ref
xband vin vcm iband2 high low low low low low low low low low vrep vc4 vdda 0 godet_band
xcmp  vrep vptat low low icmp cmp_out vdda 0 godet_comp

* the multiplier's inputs are crossed because the C4 stage inverts at its centre
xmult0 vcm vcm  low low  low  low  imul0 sum vdda 0 godet_mult
xmult1 vcm vcm  low low  low  low  imul1 sum vdda 0 godet_mult
xmult2 vcm vc4  low high high high imul2 sum vdda 0 godet_mult
xmult3 vcm vcm  low low  low  low  imul3 sum vdda 0 godet_mult
xrgc  sum tia_in irgc vdda 0 godet_rgc
xtia  tia_in vout vmid itia vdda 0 godet_tia
cload vout 0 10p
rload vout 0 1meg

* idle band inputs of the reference
vb0 vdda iband0 0
vb1 vdda iband1 0
vb3 vdda iband3 0

.control
set num_threads=1
save vin vout vdda xband.tail xmult2.tail vc4

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let c4_tail_vsd_v = v(vdda) - v(xband.tail)
let mult_tail_vsd_v = v(vdda) - v(xmult2.tail)
let tail_vsd_min_v = min(c4_tail_vsd_v, mult_tail_vsd_v)
print c4_tail_vsd_v mult_tail_vsd_v tail_vsd_min_v

* ------------------------------------------------------------------------------
* Response
* ------------------------------------------------------------------------------

ac dec 100 20 40k
let response = v(vout) / v(vin)
let gain = db(response)
meas ac peak_gain_db max gain
meas ac f0_hz max_at gain
let phase_deg = 180 / pi * cph(response)
meas ac phase_1k_deg find phase_deg at = 1000
let c4_gain = db(v(vc4) / v(vin))
meas ac c4_peak_db max c4_gain
print peak_gain_db f0_hz phase_1k_deg c4_peak_db
.endc
.end
