v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {godet_mult.sch -- signed weight multiplier} -400 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=W3}
C {devices/ipin.sym} -400 -260 0 0 {name=p4 lab=W2}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=W1}
C {devices/ipin.sym} -400 -340 0 0 {name=p6 lab=W0}
C {devices/iopin.sym} -400 -380 0 0 {name=p7 lab=IBIAS}
C {devices/iopin.sym} -400 -420 0 0 {name=p8 lab=OUT}
C {devices/iopin.sym} -400 -460 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -400 -500 0 0 {name=p10 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD[1:0] W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {diode of two, Iwu = IBIAS / 2} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MU0 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=x0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDA}
T {weight units 1, 2, 4} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MU1[1:0] W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=x1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MU2[3:0] W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 lab=x2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=IBIAS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MW0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=x0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 lab=TAIL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=W0B}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDDA}
T {series switches, a few mV at 0.5 uA} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MW1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=x1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l22 lab=TAIL}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=W1B}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MW2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 lab=x2}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l26 lab=TAIL}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l27 lab=W2B}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MIP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 20 330 0 1 {name=l30 lab=W0B}
C {devices/lab_pin.sym} -20 300 0 0 {name=l31 lab=W0}
C {devices/lab_pin.sym} 20 300 0 1 {name=l32 lab=VDDA}
T {bit inverter} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l33 lab=W0B}
C {devices/lab_pin.sym} 320 330 0 1 {name=l34 lab=VSSA}
C {devices/lab_pin.sym} 280 300 0 0 {name=l35 lab=W0}
C {devices/lab_pin.sym} 320 300 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MIP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 620 330 0 1 {name=l38 lab=W1B}
C {devices/lab_pin.sym} 580 300 0 0 {name=l39 lab=W1}
C {devices/lab_pin.sym} 620 300 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 1 {name=l41 lab=W1B}
C {devices/lab_pin.sym} 920 330 0 1 {name=l42 lab=VSSA}
C {devices/lab_pin.sym} 880 300 0 0 {name=l43 lab=W1}
C {devices/lab_pin.sym} 920 300 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l46 lab=W2B}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l47 lab=W2}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l49 lab=W2B}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l50 lab=VSSA}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l51 lab=W2}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MIP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l54 lab=W3B}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l55 lab=W3}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l57 lab=W3B}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l58 lab=VSSA}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l59 lab=W3}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l60 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP1 W=80 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l61 lab=TAIL}
C {devices/lab_pin.sym} 20 630 0 1 {name=l62 lab=D1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l63 lab=VIN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 lab=TAIL}
T {lvt pair in weak inversion, VSG near 0.3 V leaves tail headroom at 1.62 V} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MP2 W=80 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 1 {name=l65 lab=TAIL}
C {devices/lab_pin.sym} 320 630 0 1 {name=l66 lab=D2}
C {devices/lab_pin.sym} 280 600 0 0 {name=l67 lab=VREF}
C {devices/lab_pin.sym} 320 600 0 1 {name=l68 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MM1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 1 {name=l69 lab=A}
C {devices/lab_pin.sym} 620 630 0 1 {name=l70 lab=VSSA}
C {devices/lab_pin.sym} 580 600 0 0 {name=l71 lab=A}
C {devices/lab_pin.sym} 620 600 0 1 {name=l72 lab=VSSA}
T {mirror load} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MM2 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 1 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 920 630 0 1 {name=l74 lab=VSSA}
C {devices/lab_pin.sym} 880 600 0 0 {name=l75 lab=A}
C {devices/lab_pin.sym} 920 600 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 1 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 20 930 0 1 {name=l78 lab=D1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l79 lab=W3B}
C {devices/lab_pin.sym} 20 900 0 1 {name=l80 lab=VSSA}
T {W3 = 0: D1 to OUT, D2 to mirror} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 870 0 1 {name=l81 lab=A}
C {devices/lab_pin.sym} 320 930 0 1 {name=l82 lab=D2}
C {devices/lab_pin.sym} 280 900 0 0 {name=l83 lab=W3B}
C {devices/lab_pin.sym} 320 900 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 870 0 1 {name=l85 lab=A}
C {devices/lab_pin.sym} 620 930 0 1 {name=l86 lab=D1}
C {devices/lab_pin.sym} 580 900 0 0 {name=l87 lab=W3}
C {devices/lab_pin.sym} 620 900 0 1 {name=l88 lab=VSSA}
T {W3 = 1: drains swapped} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 870 0 1 {name=l89 lab=OUT}
C {devices/lab_pin.sym} 920 930 0 1 {name=l90 lab=D2}
C {devices/lab_pin.sym} 880 900 0 0 {name=l91 lab=W3}
C {devices/lab_pin.sym} 920 900 0 1 {name=l92 lab=VSSA}
C {devices/capa.sym} 0 1200 0 0 {name=CW0 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l93 lab=TAIL}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l94 lab=VSSA}
T {wire load 10f on TAIL} 30 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1200 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l95 lab=A}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l96 lab=VSSA}
T {wire load 5f on A} 330 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1200 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l97 lab=D1}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l98 lab=VSSA}
T {wire load 5f on D1} 630 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1200 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l99 lab=D2}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l100 lab=VSSA}
T {wire load 5f on D2} 930 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1200 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l101 lab=OUT}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l102 lab=VSSA}
T {wire load 10f on OUT} 1230 1240 0 0 0.2 0.2 {}
T {GODET multiplier: signed weight on a pfet pair} -400 -60 0 0 0.3 0.3 {}
