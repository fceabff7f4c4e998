c4_loop -- C4 stage loop gain by double injection, 2 kHz band

* ==============================================================================
* c4_loop.sp -- loop gain through the capacitive feedback
* ==============================================================================

.param code  = 16
.param iband = 800n

.include $ROOT/spice/godet_band.spice

* ------------------------------------------------------------------------------
* Supplies, reference outputs and static logic
* ------------------------------------------------------------------------------

vdda     vdda     0        {vdd}
vcm_src  vcm_src  0        0.55
rcm      vcm_src  vcm      20k
iband    iband    0        {iband}
vd4      d4       0        {vdd}
vd3      d3       0        0
vd2      d2       0        0
vd1      d1       0        0
vd0      d0       0        0
vrep_on  rep_on   0        0
vhalf    rep_half 0        0
vrst     rep_rst  0        {vdd}
vchg     rep_chg  0        0
vsel     sel      0        0

* ------------------------------------------------------------------------------
* Band and its load
* ------------------------------------------------------------------------------

vin_src  vin_src  0        0.55
rin      vin_src  vin      1k
xband    vin vcm iband d4 d3 d2 d1 d0 rep_on rep_half rep_rst rep_chg sel vrep vout vdda 0 godet_band
cmult    vout     0        40f

* Injection across the stage's break resistor between the floating node and
* the inverting gate. Top-level names reach the flattened internal nodes.
vinj     xband.xc4.xg xband.xc4.x dc 0 ac 1
iinj     0        xband.xc4.x dc 0 ac 0

.control
set num_threads=1
save xband.xc4.x xband.xc4.xg vinj#branch
ac dec 50 1 100meg
let tv = -v(xband.xc4.x) / v(xband.xc4.xg)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1 100meg
let i_fwd = -i(vinj)
let i_ret = 1 + i(vinj)
let ti = i_ret / i_fwd
let tv = ac1.tv
let T = (tv * ti - 1) / (tv + ti + 2)
wrdata loopgain.txt T

let t_db = db(T)
meas ac t_dc_db find t_db at=10
.endc

.end
