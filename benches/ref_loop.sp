GODET reference loop gain
* ==============================================================================
* ref_loop.sp -- reference loop gain by double injection
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and PTAT input
* ------------------------------------------------------------------------------
Vdd      vdda  0      {vdd}
Bptat    vpt0  0      V = 0.4 * (temper + 273.15) / 300.15
Rptat    vpt0  vptat  10k

* ------------------------------------------------------------------------------
* Reference with its real consumers
* ------------------------------------------------------------------------------
Xref vdda 0 vptat vcm vmid ib0 ib1 ib2 ib3 im0 im1 im2 im3 irgc itia icmp godet_ref

Xm0 vcm vcm 0 0 0 0 im0 sum vdda 0 godet_mult
Xm1 vcm vcm 0 0 0 0 im1 sum vdda 0 godet_mult
Xm2 vcm vcm 0 0 0 0 im2 sum vdda 0 godet_mult
Xm3 vcm vcm 0 0 0 0 im3 sum vdda 0 godet_mult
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
Vinj  xref.vrs  xref.vr  dc 0 ac 0
Iinj  0         xref.vr  dc 0 ac 0

.control
set num_threads=1
save vdda vcm vmid xref.vr xref.vrs xref.pg @r.xref.xrref8.rbody[i] vinj#branch
alter @r.xref.xrb.rbody[resistance] = 1e15
alter @r.xref.xrb.rhead[resistance] = 1e15
op
let iref_ua = 1e6 * abs(@r.xref.xrref8.rbody[i])
let vcm_v = v(vcm)
let vmid_v = v(vmid)
echo "iref_ua = $&iref_ua"
echo "vcm_v = $&vcm_v"
echo "vmid_v = $&vmid_v"

alter vinj acmag = 1
ac dec 20 10 1e9
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 1e9

let tv = -ac1.v(xref.vr) / ac1.v(xref.vrs)
let ifwd = -ac2.vinj#branch
let ti = (1 - ifwd) / ifwd
let T = (tv * ti - 1) / (tv + ti + 2)
wrdata loopgain.txt T
let mag = abs(T)
let dc_loop_gain_db = db(mag[0])
echo "dc_loop_gain_db = $&dc_loop_gain_db"
.endc
.end
