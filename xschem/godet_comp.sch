v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {godet_comp.sch -- clocked comparator for the trim} -400 -620 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -520 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=IBIAS}
C {devices/opin.sym} -400 -360 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} -400 -320 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -400 -280 0 0 {name=p8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MBIAS W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=PBIAS}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDDA}
T {bias diode for ICMP 0.25 uA, long L for mirror accuracy} 90 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MBSW W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l5 lab=PBIAS}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l8 lab=VSSA}
T {opens the ICMP path when EN is low, so the cell draws nothing} 90 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MBOFF W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l10 lab=PBIAS}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l12 lab=VDDA}
T {parks PBIAS at VDDA when EN is low, tail off} 90 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MTAIL[1:0] W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l14 lab=TAIL}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l15 lab=PBIAS}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l16 lab=VDDA}
T {two units, tail 0.5 uA, on for the whole search so the pair source never steps} 490 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MINP W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l18 lab=LATP}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l19 lab=INP}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l20 lab=VDDA}
T {input pair W=8 L=2, offset 3 sigma under 4 mV, wells on VDDA so that the replica sees no bootstrapped well (design notes 3.7)} 490 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MINN W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l22 lab=LATN}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l23 lab=INN}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l24 lab=VDDA}
T {matched to MINP, separate instance} 890 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MLATP W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l25 lab=LATP}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l26 lab=VSSA}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l27 lab=LATN}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l28 lab=VSSA}
T {cross-coupled latch, W=2 L=2 for low offset and a regeneration slow enough for the simulator to resolve} 490 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MLATN W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l29 lab=LATN}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l31 lab=LATP}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l32 lab=VSSA}
T {latch, matched to MLATP} 890 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MRSTP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 70 0 1 {name=l33 lab=LATP}
C {devices/lab_pin.sym} 420 130 0 1 {name=l34 lab=VSSA}
C {devices/lab_pin.sym} 380 100 0 0 {name=l35 lab=CLKB}
C {devices/lab_pin.sym} 420 100 0 1 {name=l36 lab=VSSA}
T {holds LATP low while CLK is low, takes the pair current} 490 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MRSTN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 70 0 1 {name=l37 lab=LATN}
C {devices/lab_pin.sym} 820 130 0 1 {name=l38 lab=VSSA}
C {devices/lab_pin.sym} 780 100 0 0 {name=l39 lab=CLKB}
C {devices/lab_pin.sym} 820 100 0 1 {name=l40 lab=VSSA}
T {reset, matched to MRSTP} 890 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCKP W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l42 lab=CLKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l43 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 1 {name=l44 lab=VDDA}
T {clock inverter, L=0.5 to cut leakage at ff_hot} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MCKN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 1 {name=l45 lab=CLKB}
C {devices/lab_pin.sym} 20 130 0 1 {name=l46 lab=VSSA}
C {devices/lab_pin.sym} -20 100 0 0 {name=l47 lab=CLK}
C {devices/lab_pin.sym} 20 100 0 1 {name=l48 lab=VSSA}
T {clock inverter, L=0.5 to cut leakage at ff_hot} 90 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MSENP[1:0] W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l50 lab=SENSE,SENSEB}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l51 lab=LATN,LATP}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l52 lab=VDDA}
T {first stage on both latch nodes with equal loads, L=1 limits crowbar while a node sits at the tail voltage} 1290 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MSENN[1:0] W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l53 lab=SENSE,SENSEB}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l54 lab=VSSA}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l55 lab=LATN,LATP}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l56 lab=VSSA}
T {weak first stage, matched on both sides, so the latch nodes see the same load} 1290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MOUTP[1:0] W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l58 lab=OUT,OUTD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l59 lab=SENSE,SENSEB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l60 lab=VDDA}
T {second stage keeps the external load off the latch, OUT = 1 when INP > INN (LATN high)} 1290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MOUTN[1:0] W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l61 lab=OUT,OUTD}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l62 lab=VSSA}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l63 lab=SENSE,SENSEB}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l64 lab=VSSA}
T {OUTD is a dummy that keeps SENSEB loaded like SENSE} 1290 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -400 0 0 {name=CWINP m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 -430 0 1 {name=l65 lab=INP}
C {devices/lab_pin.sym} 1600 -370 0 1 {name=l66 lab=VSSA}
T {wire load on INP} 1640 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -250 0 0 {name=CWINN m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 -280 0 1 {name=l67 lab=INN}
C {devices/lab_pin.sym} 1600 -220 0 1 {name=l68 lab=VSSA}
T {wire load on INN} 1640 -270 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -100 0 0 {name=CWLP m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 -130 0 1 {name=l69 lab=LATP}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l70 lab=VSSA}
T {wire load on LATP} 1640 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 50 0 0 {name=CWLN m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 20 0 1 {name=l71 lab=LATN}
C {devices/lab_pin.sym} 1600 80 0 1 {name=l72 lab=VSSA}
T {wire load on LATN} 1640 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 200 0 0 {name=CWOUT m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l74 lab=VSSA}
T {wire load on OUT} 1640 180 0 0 0.2 0.2 {}
