v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {godet_tia.sch -- two-stage Miller transimpedance amplifier} -400 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -140 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -180 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=VMID}
C {devices/iopin.sym} -400 -260 0 0 {name=p4 lab=IBIAS}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 -340 0 0 {name=p6 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {diode unit at 0.25 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MNA W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=n1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDA}
T {0.125 uA into the nfet diode} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MNB W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=NB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MND W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=NB}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 lab=VSSA}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=NB}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSSA}
T {nfet diode unit} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MTL[2:0] W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 lab=VSSA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=NB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSSA}
T {tail 0.375 uA} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MOS[9:0] W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=NB}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSSA}
T {output sink 10 x 0.125 uA} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=Y}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 lab=TAIL}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=INS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VSSA}
T {nfet pair at VMID} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l29 lab=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l30 lab=TAIL}
C {devices/lab_pin.sym} 280 300 0 0 {name=l31 lab=VMID}
C {devices/lab_pin.sym} 320 300 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=ML1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 620 330 0 1 {name=l34 lab=Y}
C {devices/lab_pin.sym} 580 300 0 0 {name=l35 lab=Y}
C {devices/lab_pin.sym} 620 300 0 1 {name=l36 lab=VDDA}
T {mirror load} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=ML2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 920 330 0 1 {name=l38 lab=X}
C {devices/lab_pin.sym} 880 300 0 0 {name=l39 lab=Y}
C {devices/lab_pin.sym} 920 300 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MO W=24 L=1 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l42 lab=OUT}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l43 lab=X}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l44 lab=VDDA}
T {output pfet, 12 x ML2 for zero systematic offset} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RZ1 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l45 lab=X}
C {devices/lab_pin.sym} 0 630 0 1 {name=l46 lab=z1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l47 lab=VSSA}
T {100k nulling resistor, puts the Miller zero near 1 MHz in the left half plane} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=RZ2 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 1 {name=l48 lab=z1}
C {devices/lab_pin.sym} 300 630 0 1 {name=l49 lab=z2}
C {devices/lab_pin.sym} 280 600 0 0 {name=l50 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RZ3 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 1 {name=l51 lab=z2}
C {devices/lab_pin.sym} 600 630 0 1 {name=l52 lab=z3}
C {devices/lab_pin.sym} 580 600 0 0 {name=l53 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=RZ4 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 570 0 1 {name=l54 lab=z3}
C {devices/lab_pin.sym} 900 630 0 1 {name=l55 lab=Z}
C {devices/lab_pin.sym} 880 600 0 0 {name=l56 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l57 lab=Z}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l58 lab=OUT}
T {Miller cap} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=RF1 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l59 lab=OUT}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l60 lab=f1}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l61 lab=VSSA}
T {RF 10 x 25k = 250k, RF / RREF = 10 / 8 sets gm_w x RF near 2.2, for a band peak near 12 dB with the feedback pair's C4 peak of 5.9 dB} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=RF2 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l62 lab=f1}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l63 lab=f2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2100 600 0 0 {name=RF3 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l65 lab=f2}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l66 lab=f3}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l67 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RF4 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l68 lab=f3}
C {devices/lab_pin.sym} 0 930 0 1 {name=l69 lab=f4}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=RF5 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 870 0 1 {name=l71 lab=f4}
C {devices/lab_pin.sym} 300 930 0 1 {name=l72 lab=f5}
C {devices/lab_pin.sym} 280 900 0 0 {name=l73 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=RF6 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 870 0 1 {name=l74 lab=f5}
C {devices/lab_pin.sym} 600 930 0 1 {name=l75 lab=f6}
C {devices/lab_pin.sym} 580 900 0 0 {name=l76 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 900 900 0 0 {name=RF7 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 870 0 1 {name=l77 lab=f6}
C {devices/lab_pin.sym} 900 930 0 1 {name=l78 lab=f7}
C {devices/lab_pin.sym} 880 900 0 0 {name=l79 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RF8 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l80 lab=f7}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l81 lab=f8}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l82 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1500 900 0 0 {name=RF9 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 870 0 1 {name=l83 lab=f8}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l84 lab=f9}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l85 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1800 900 0 0 {name=RF10 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 870 0 1 {name=l86 lab=f9}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l87 lab=IN}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l88 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RB W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l92 lab=IN}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l93 lab=INS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 lab=VSSA}
T {10k in the sense line, loop break point for tia_loop} 40 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1500 0 0 {name=CW0 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l95 lab=IN}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l96 lab=VSSA}
T {wire load 20f on IN} 30 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1500 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l97 lab=INS}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l98 lab=VSSA}
T {wire load 5f on INS} 330 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1500 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l99 lab=X}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l100 lab=VSSA}
T {wire load 5f on X} 630 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1500 0 0 {name=CW3 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l101 lab=OUT}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l102 lab=VSSA}
T {wire load 20f on OUT} 930 1540 0 0 0.2 0.2 {}
T {GODET transimpedance amplifier, two-stage Miller} -400 -60 0 0 0.3 0.3 {}
