v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {godet_replica.sch -- replica capacitor for the trim} -400 -620 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -520 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -400 -480 0 0 {name=p3 lab=IREP}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -400 -400 0 0 {name=p5 lab=CHG}
C {devices/ipin.sym} -400 -360 0 0 {name=p6 lab=SEL}
C {devices/iopin.sym} -400 -320 0 0 {name=p7 lab=VREP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CREP[4:0] model=cap_mim_m3_1 W=15.75 L=15.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=CREP}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=VSSA}
T {Crep 2.55 pF as five units, 15.75 um square, bottom plate on VSSA; with M = 4 it centres the search between the corners} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MCHG W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l3 lab=IREP}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l4 lab=CREP}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l5 lab=CHG}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l6 lab=VSSA}
T {charge switch, short channel for little injected charge, it can leak only after the charge ends} 490 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MDUMP W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l7 lab=IREP}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l8 lab=VSSA}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l9 lab=CHGB}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l10 lab=VSSA}
T {dump path for IREP while CHG is low, L=4 so its leakage stays under 1 pA at ff_hot} 490 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MRST W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l11 lab=CREP}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l12 lab=VSSA}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l13 lab=RST}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l14 lab=VSSA}
T {reset, L=4 for leakage under 1 pA at ff_hot} 890 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MSEL W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l15 lab=VREP}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l16 lab=CREP}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l17 lab=SEL}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l18 lab=VSSA}
T {band select onto the shared comparator input, L=4 because three sit off on VREP} 890 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MINVP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 420 30 0 1 {name=l20 lab=CHGB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 lab=CHG}
C {devices/lab_pin.sym} 420 0 0 1 {name=l22 lab=VDDA}
T {weak pull-up, so the dump closes only after MCHG has opened} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MINVN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 70 0 1 {name=l23 lab=CHGB}
C {devices/lab_pin.sym} 420 130 0 1 {name=l24 lab=VSSA}
C {devices/lab_pin.sym} 380 100 0 0 {name=l25 lab=CHG}
C {devices/lab_pin.sym} 420 100 0 1 {name=l26 lab=VSSA}
T {fast pull-down, dump opens as the charge starts} 490 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -400 0 0 {name=CWREP m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l27 lab=CREP}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l28 lab=VSSA}
T {wire load on CREP} 1240 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -250 0 0 {name=CWIREP m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -280 0 1 {name=l29 lab=IREP}
C {devices/lab_pin.sym} 1200 -220 0 1 {name=l30 lab=VSSA}
T {wire load on IREP} 1240 -270 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -100 0 0 {name=CWVREP m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l31 lab=VREP}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l32 lab=VSSA}
T {wire load on VREP} 1240 -120 0 0 0.2 0.2 {}
