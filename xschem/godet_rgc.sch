v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {godet_rgc.sch -- regulated cascode summing node} -400 -360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -140 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 -260 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD[1:0] W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {diode of two at 0.5 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MSRC[19:0] W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDA}
T {IB 5 uA into OUT} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MLA W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=l1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDA}
T {0.125 uA load of the sense amp} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MLB W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=l1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 lab=VG}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MNA[3:0] W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=IBIAS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDDA}
T {0.5 uA into the sink diodes, four stacked pairs} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MNB[3:0] W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=n1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l22 lab=NB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=IBIAS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MND[3:0] W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=NB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 lab=VSSA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=NB}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VSSA}
T {four sink diodes, so the sink mirror is 10:1; at 40:1 this diode gave 59% of the output noise} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MSNK[39:0] W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l29 lab=IN}
C {devices/lab_pin.sym} 320 330 0 1 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 280 300 0 0 {name=l31 lab=NB}
C {devices/lab_pin.sym} 320 300 0 1 {name=l32 lab=VSSA}
T {IB 5 uA out of IN, matches MSRC} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MA W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l33 lab=VG}
C {devices/lab_pin.sym} 620 330 0 1 {name=l34 lab=VSSA}
C {devices/lab_pin.sym} 580 300 0 0 {name=l35 lab=SENSE}
C {devices/lab_pin.sym} 620 300 0 1 {name=l36 lab=VSSA}
T {sense amp, its VGS sets IN near 0.5 V} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MC W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 1 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 920 330 0 1 {name=l38 lab=IN}
C {devices/lab_pin.sym} 880 300 0 0 {name=l39 lab=VG}
C {devices/lab_pin.sym} 920 300 0 1 {name=l40 lab=VSSA}
T {cascode at 5 uA} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RB W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l41 lab=IN}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l42 lab=SENSE}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l43 lab=VSSA}
T {10k in the sense line, loop break point for rgc_loop} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l44 lab=VG}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l45 lab=VSSA}
T {dominant pole on VG} 1540 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=CW0 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 570 0 1 {name=l46 lab=IN}
C {devices/lab_pin.sym} 0 630 0 1 {name=l47 lab=VSSA}
T {wire load 20f on IN} 30 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 600 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 570 0 1 {name=l48 lab=OUT}
C {devices/lab_pin.sym} 300 630 0 1 {name=l49 lab=VSSA}
T {wire load 20f on OUT} 330 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 600 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 570 0 1 {name=l50 lab=VG}
C {devices/lab_pin.sym} 600 630 0 1 {name=l51 lab=VSSA}
T {wire load 5f on VG} 630 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 600 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 570 0 1 {name=l52 lab=NB}
C {devices/lab_pin.sym} 900 630 0 1 {name=l53 lab=VSSA}
T {wire load 10f on NB} 930 640 0 0 0.2 0.2 {}
T {GODET regulated cascode at the summing node} -400 -60 0 0 0.3 0.3 {}
