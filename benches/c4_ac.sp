c4_ac -- one band, C4 output over VIN at a fixed code

* ==============================================================================
* c4_ac.sp -- band response, peak, Q and tail headroom
* ==============================================================================

.param code  = 16
.param band  = 0
.param iband = {100n * pwr(2, band)}
.param bit4  = {floor(code / 16)}
.param bit3  = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2  = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1  = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0  = {code - 2 * floor(code / 2)}

.include $ROOT/spice/godet_band.spice

* ------------------------------------------------------------------------------
* Supplies, reference outputs and static logic
* ------------------------------------------------------------------------------

vdda     vdda     0        {vdd}
vcm_src  vcm_src  0        0.55
rcm      vcm_src  vcm      20k
iband    iband    0        {iband}

vd4      d4_src   0        {bit4 * vdd}
vd3      d3_src   0        {bit3 * vdd}
vd2      d2_src   0        {bit2 * vdd}
vd1      d1_src   0        {bit1 * vdd}
vd0      d0_src   0        {bit0 * vdd}
rd4      d4_src   d4       1k
rd3      d3_src   d3       1k
rd2      d2_src   d2       1k
rd1      d1_src   d1       1k
rd0      d0_src   d0       1k
vrep_on  rep_on   0        0
vhalf    rep_half 0        0
vrst     rep_rst  0        {vdd}
vchg     rep_chg  0        0
vsel     sel      0        0

* ------------------------------------------------------------------------------
* Band under test
* ------------------------------------------------------------------------------

vin_src  vin_src  0        dc 0.55 ac 1
rin      vin_src  vin      1k
xband    vin vcm iband d4 d3 d2 d1 d0 rep_on rep_half rep_rst rep_chg sel vrep vout vdda 0 godet_band

* multiplier input pair gate and its wire
cmult    vout     0        40f

.control
set num_threads=1
save vin vout vdda vdda#branch xband.tail @m.xband.xc4.xminp.msky130_fd_pr__pfet_01v8[id] @m.xband.xc4.xminn.msky130_fd_pr__pfet_01v8[id]
op
let tail_vsd_min_v = v(vdda) - v(xband.tail)
let itail_na = 1e9 * (@m.xband.xc4.xminp.msky130_fd_pr__pfet_01v8[id] + @m.xband.xc4.xminn.msky130_fd_pr__pfet_01v8[id])
let idd_na = -1e9 * i(vdda)
print tail_vsd_min_v itail_na idd_na

ac dec 100 10 100k
let gain = db(v(vout) / v(vin))
let peak_db = vecmax(gain)

* peak by a parabola through the three points around the largest sample
let logf = log10(real(frequency))
let top = 0
let i = 1
while i < length(gain) - 1
  if gain[i] >= peak_db
    let top = i
  end
  let i = i + 1
end
if top = 0
  echo "c4_ac: no interior peak"
  let f0_hz = 0
else
  let ya = gain[top - 1]
  let yb = gain[top]
  let yc = gain[top + 1]
  let h = logf[top + 1] - logf[top]
  let shift = 0.5 * h * (ya - yc) / (ya - 2 * yb + yc)
  let f0_hz = 10 ^ (logf[top] + shift)
  let peak_db = yb - 0.25 * (ya - yc) * shift / h
end
print f0_hz peak_db

let edge = peak_db - 3
meas ac f_low  when gain=edge rise=1
meas ac f_high when gain=edge fall=1
let q = f0_hz / (f_high - f_low)
print q
.endc

.end
