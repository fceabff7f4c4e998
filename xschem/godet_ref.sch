v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {godet_ref.sch -- reference current and bias lines} -400 -800 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -140 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=VPTAT}
C {devices/opin.sym} -400 -260 0 0 {name=p4 lab=VCM}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=VMID}
C {devices/iopin.sym} -400 -340 0 0 {name=p6 lab=IBAND0}
C {devices/iopin.sym} -400 -380 0 0 {name=p7 lab=IBAND1}
C {devices/iopin.sym} -400 -420 0 0 {name=p8 lab=IBAND2}
C {devices/iopin.sym} -400 -460 0 0 {name=p9 lab=IBAND3}
C {devices/iopin.sym} -400 -500 0 0 {name=p10 lab=IMUL0}
C {devices/iopin.sym} -400 -540 0 0 {name=p11 lab=IMUL1}
C {devices/iopin.sym} -400 -580 0 0 {name=p12 lab=IMUL2}
C {devices/iopin.sym} -400 -620 0 0 {name=p13 lab=IMUL3}
C {devices/iopin.sym} -400 -660 0 0 {name=p14 lab=IRGC}
C {devices/iopin.sym} -400 -700 0 0 {name=p15 lab=ITIA}
C {devices/iopin.sym} -400 -740 0 0 {name=p16 lab=ICMP}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RREF1 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=VR}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=r1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSSA}
T {RREF 8 x 25k units, same unit as the TIA RF} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RREF2 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l4 lab=r1}
C {devices/lab_pin.sym} 300 30 0 1 {name=l5 lab=r2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RREF3 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l7 lab=r2}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 lab=r3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RREF4 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l10 lab=r3}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 lab=r4}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RREF5 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 lab=r4}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l14 lab=r5}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RREF6 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l16 lab=r5}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l17 lab=r6}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RREF7 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l19 lab=r6}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l20 lab=r7}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l21 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RREF8 W=0.35 L=24.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l22 lab=r7}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RB W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l25 lab=VR}
C {devices/lab_pin.sym} 0 330 0 1 {name=l26 lab=VRS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=VSSA}
T {10k in the sense line, loop break point for the ref_loop bench} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MO1 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l28 lab=TAIL}
C {devices/lab_pin.sym} 20 630 0 1 {name=l29 lab=OA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=VRS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l31 lab=TAIL}
T {pfet pair, inputs near 0.4 V, body at tail} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MO2 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 1 {name=l32 lab=TAIL}
C {devices/lab_pin.sym} 320 630 0 1 {name=l33 lab=PG}
C {devices/lab_pin.sym} 280 600 0 0 {name=l34 lab=VPTAT}
C {devices/lab_pin.sym} 320 600 0 1 {name=l35 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 1 {name=l36 lab=OA}
C {devices/lab_pin.sym} 620 630 0 1 {name=l37 lab=VSSA}
C {devices/lab_pin.sym} 580 600 0 0 {name=l38 lab=OA}
C {devices/lab_pin.sym} 620 600 0 1 {name=l39 lab=VSSA}
T {nfet mirror load, long for gain} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 1 {name=l40 lab=PG}
C {devices/lab_pin.sym} 920 630 0 1 {name=l41 lab=VSSA}
C {devices/lab_pin.sym} 880 600 0 0 {name=l42 lab=OA}
C {devices/lab_pin.sym} 920 600 0 1 {name=l43 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l44 lab=PG}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l45 lab=VR}
T {0.8 pF Miller across the pass device, splits the VR pole} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPASS[7:0] W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 1 {name=l46 lab=VDDA}
C {devices/lab_pin.sym} 20 930 0 1 {name=l47 lab=VR}
C {devices/lab_pin.sym} -20 900 0 0 {name=l48 lab=PG}
C {devices/lab_pin.sym} 20 900 0 1 {name=l49 lab=VDDA}
T {8 units, IREF 2 uA into RREF} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MT[1:0] W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 870 0 1 {name=l50 lab=VDDA}
C {devices/lab_pin.sym} 320 930 0 1 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 280 900 0 0 {name=l52 lab=PG}
C {devices/lab_pin.sym} 320 900 0 1 {name=l53 lab=VDDA}
T {OTA tail 0.5 uA} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MH[1:0] W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 870 0 1 {name=l54 lab=VDDA}
C {devices/lab_pin.sym} 620 930 0 1 {name=l55 lab=NBH}
C {devices/lab_pin.sym} 580 900 0 0 {name=l56 lab=PG}
C {devices/lab_pin.sym} 620 900 0 1 {name=l57 lab=VDDA}
T {0.5 uA into the high-current sink line} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MLB[3:0] W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 870 0 1 {name=l58 lab=VDDA}
C {devices/lab_pin.sym} 920 930 0 1 {name=l59 lab=NBL}
C {devices/lab_pin.sym} 880 900 0 0 {name=l60 lab=PG}
C {devices/lab_pin.sym} 920 900 0 1 {name=l61 lab=VDDA}
T {1 uA into the band sink line} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MCA W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l62 lab=VDDA}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l63 lab=c1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l64 lab=PG}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l65 lab=VDDA}
T {0.125 uA into the VCM diode} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MCB W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l66 lab=c1}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l67 lab=VCM}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l68 lab=PG}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l69 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MMA W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l70 lab=VDDA}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l71 lab=m1}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l72 lab=PG}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l73 lab=VDDA}
T {0.125 uA into the VMID stack} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MMB W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l74 lab=m1}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l75 lab=VMID}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l76 lab=PG}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l77 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNH[1:0] W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l78 lab=NBH}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l80 lab=NBH}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l81 lab=VSSA}
T {0.25 uA nfet unit, diode of two} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MSM0 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l82 lab=IMUL0}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l84 lab=NBH}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l85 lab=VSSA}
T {one unit per multiplier, 0.25 uA} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MSM1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l86 lab=IMUL1}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l88 lab=NBH}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l89 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MSM2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l90 lab=IMUL2}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l92 lab=NBH}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l93 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MSM3 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l94 lab=IMUL3}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l96 lab=NBH}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l97 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MSR[1:0] W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l98 lab=IRGC}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l99 lab=VSSA}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l100 lab=NBH}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l101 lab=VSSA}
T {IRGC 0.5 uA} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MST W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l102 lab=ITIA}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l104 lab=NBH}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l105 lab=VSSA}
T {ITIA 0.25 uA} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MSC W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l106 lab=ICMP}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l108 lab=NBH}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l109 lab=VSSA}
T {ICMP 0.25 uA} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNL[9:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l110 lab=NBL}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l112 lab=NBL}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l113 lab=VSSA}
T {100 nA unit, diode of ten; the band lines need the current to settle in time} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MB0 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l114 lab=IBAND0}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l116 lab=NBL}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l117 lab=VSSA}
T {band inputs 1, 2, 4, 8 units} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MB1[1:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l118 lab=IBAND1}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l119 lab=VSSA}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l120 lab=NBL}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l121 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MB2[3:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l122 lab=IBAND2}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l123 lab=VSSA}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l124 lab=NBL}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l125 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MB3[7:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l126 lab=IBAND3}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l127 lab=VSSA}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l128 lab=NBL}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l129 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MVC W=1.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l130 lab=VCM}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l131 lab=VSSA}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l132 lab=VCM}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l133 lab=VSSA}
T {VCM diode, 0.55 V at 0.125 uA} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MVM1 W=40 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l134 lab=VMID}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l135 lab=vm1}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l136 lab=VMID}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l137 lab=VSSA}
T {VMID two-diode stack, 0.9 V} 340 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MVM2 W=40 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l138 lab=vm1}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l139 lab=VSSA}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l140 lab=vm1}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l141 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1800 0 0 {name=CVCM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1770 0 1 {name=l142 lab=VCM}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l143 lab=VSSA}
T {1 pF holds VCM against MIM plate charge} 940 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=CVMID model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 1 {name=l144 lab=VMID}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l145 lab=VSSA}
T {1 pF on VMID} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MSU1 W=0.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l146 lab=VDDA}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l147 lab=su1}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l148 lab=VSSA}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l149 lab=VDDA}
T {weak pull-up, eight in series, under 0.1 uA} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=MSU2 W=0.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2070 0 1 {name=l150 lab=su1}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l151 lab=su2}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l152 lab=VSSA}
C {devices/lab_pin.sym} 320 2100 0 1 {name=l153 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=MSU3 W=0.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l154 lab=su2}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l155 lab=su3}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l156 lab=VSSA}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l157 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 2100 0 0 {name=MSU4 W=0.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2070 0 1 {name=l158 lab=su3}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l159 lab=su4}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l160 lab=VSSA}
C {devices/lab_pin.sym} 920 2100 0 1 {name=l161 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=MSU5 W=0.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l162 lab=su4}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l163 lab=su5}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l164 lab=VSSA}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l165 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2100 0 0 {name=MSU6 W=0.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 2070 0 1 {name=l166 lab=su5}
C {devices/lab_pin.sym} 1520 2130 0 1 {name=l167 lab=su6}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l168 lab=VSSA}
C {devices/lab_pin.sym} 1520 2100 0 1 {name=l169 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2100 0 0 {name=MSU7 W=0.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 2070 0 1 {name=l170 lab=su6}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l171 lab=su7}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l172 lab=VSSA}
C {devices/lab_pin.sym} 1820 2100 0 1 {name=l173 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2100 0 0 {name=MSU8 W=0.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2070 0 1 {name=l174 lab=su7}
C {devices/lab_pin.sym} 2120 2130 0 1 {name=l175 lab=SU}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l176 lab=VSSA}
C {devices/lab_pin.sym} 2120 2100 0 1 {name=l177 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MSS W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l178 lab=SU}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l179 lab=VSSA}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l180 lab=NBH}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l181 lab=VSSA}
T {SU low once the sink line carries current} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=MSK W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l182 lab=PG}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l183 lab=VSSA}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l184 lab=SU}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l185 lab=VSSA}
T {kick: pulls PG down while the loop is dead} 340 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2700 0 0 {name=CW0 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l186 lab=PG}
C {devices/lab_pin.sym} 0 2730 0 1 {name=l187 lab=VSSA}
T {wire load 10f on PG} 30 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2700 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 2670 0 1 {name=l188 lab=VR}
C {devices/lab_pin.sym} 300 2730 0 1 {name=l189 lab=VSSA}
T {wire load 10f on VR} 330 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2700 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 2670 0 1 {name=l190 lab=VRS}
C {devices/lab_pin.sym} 600 2730 0 1 {name=l191 lab=VSSA}
T {wire load 5f on VRS} 630 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2700 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 2670 0 1 {name=l192 lab=OA}
C {devices/lab_pin.sym} 900 2730 0 1 {name=l193 lab=VSSA}
T {wire load 5f on OA} 930 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2700 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 2670 0 1 {name=l194 lab=NBH}
C {devices/lab_pin.sym} 1200 2730 0 1 {name=l195 lab=VSSA}
T {wire load 10f on NBH} 1230 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2700 0 0 {name=CW5 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 2670 0 1 {name=l196 lab=NBL}
C {devices/lab_pin.sym} 1500 2730 0 1 {name=l197 lab=VSSA}
T {wire load 10f on NBL} 1530 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2700 0 0 {name=CW6 m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 2670 0 1 {name=l198 lab=VCM}
C {devices/lab_pin.sym} 1800 2730 0 1 {name=l199 lab=VSSA}
T {wire load 30f on VCM} 1830 2740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 2700 0 0 {name=CW7 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2100 2670 0 1 {name=l200 lab=VMID}
C {devices/lab_pin.sym} 2100 2730 0 1 {name=l201 lab=VSSA}
T {wire load 20f on VMID} 2130 2740 0 0 0.2 0.2 {}
T {GODET reference: IREF = VPTAT / RREF, sink copies, VCM, VMID} -400 -60 0 0 0.3 0.3 {}
