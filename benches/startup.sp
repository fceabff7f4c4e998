GODET reference start-up
* ==============================================================================
* startup.sp -- reference start-up from a supply ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and PTAT input, both ramped from 0 V in 20 us
* ------------------------------------------------------------------------------
Vdd      vdda  0      pwl(0 0 20u {vdd})
Bptat    vpt0  0      V = 0.4 * (temper + 273.15) / 300.15 * min(1, time / 20u)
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

.control
set num_threads=1
save xref.vr xref.pg xref.su vcm vmid
tran 50n 400u 0 100n
let vfinal = v(xref.vr)[length(v(xref.vr)) - 1]
let err = abs(v(xref.vr) / vfinal - 1)
meas tran tlast when err = 0.02 cross = last
let iref_settle_us = 1e6 * tlast

echo "iref_settle_us = $&iref_settle_us"
echo "vr_final_v = $&vfinal"
.endc
.end
