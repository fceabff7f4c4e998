GODET regulated cascode loop gain
* ==============================================================================
* rgc_loop.sp -- regulated cascode loop gain by double injection
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and PTAT input
* ------------------------------------------------------------------------------
Vdd      vdda  0      {vdd}
Bptat    vpt0  0      V = 0.4 * (temper + 273.15) / 300.15
Rptat    vpt0  vptat  10k

* ------------------------------------------------------------------------------
* Reference, four multipliers, cascode and TIA
* ------------------------------------------------------------------------------
Xref vdda 0 vptat vcm vmid ib0 ib1 ib2 ib3 im0 im1 im2 im3 irgc itia icmp godet_ref

Xm0 vcm vcm 0 vdda vdda vdda im0 sum vdda 0 godet_mult
Xm1 vcm vcm 0 vdda vdda vdda im1 sum vdda 0 godet_mult
Xm2 vcm vcm 0 vdda vdda vdda im2 sum vdda 0 godet_mult
Xm3 vcm vcm 0 vdda vdda vdda im3 sum vdda 0 godet_mult
Xrgc sum tin irgc vdda 0 godet_rgc
Xtia tin vout vmid itia vdda 0 godet_tia
Rload vout 0 1Meg
Cload vout 0 10p

* Band and comparator inputs are pfet diodes, as in their own cells
XD0 ib0 ib0 vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XD1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XD2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XD3 ib3 ib3 vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XDC icmp icmp vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Injection at the sense line (RB opened, source across it)
* ------------------------------------------------------------------------------
Vinj  xrgc.sense  sum  dc 0 ac 0
Iinj  0  sum  dc 0 ac 0

.control
set num_threads=1
save xrgc.sense sum vinj#branch tin xrgc.vg vdda xm0.x0 xm0.x1 xm0.x2 xm1.x0 xm1.x1 xm1.x2
alter @r.xrgc.xrb.rbody[resistance] = 1e15
alter @r.xrgc.xrb.rhead[resistance] = 1e15
op
let vin_v = v(sum)
let vout_v = v(tin)
let vg_v = v(xrgc.vg)
echo "sum_node_v = $&vin_v"
echo "tia_input_v = $&vout_v"
echo "cascode_gate_v = $&vg_v"
let vsd0 = v(vdda) - max(max(v(xm0.x0), v(xm0.x1)), v(xm0.x2))
let vsd1 = v(vdda) - max(max(v(xm1.x0), v(xm1.x1)), v(xm1.x2))
let mult_tail_vsd_min_v = min(vsd0, vsd1)
echo "mult_tail_vsd_min_v = $&mult_tail_vsd_min_v"
alter vinj acmag = 1
ac dec 20 10 1e9
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 1e9

let tv = -ac1.v(sum) / ac1.v(xrgc.sense)
let ifwd = -ac2.vinj#branch
let ti = (1 - ifwd) / ifwd
let T = (tv * ti - 1) / (tv + ti + 2)
wrdata loopgain.txt T
let mag = abs(T)
let dc_loop_gain_db = db(mag[0])
echo "dc_loop_gain_db = $&dc_loop_gain_db"
.endc
.end
