v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {godet_c4.sch -- C4 bandpass stage} -600 -660 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=VIN}
C {devices/opin.sym} -600 -570 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=TAIL}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=IFB}
C {devices/iopin.sym} -600 -450 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINP W=320 L=1 nf=32 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 lab=TAIL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=NM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=VCM}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 lab=TAIL}
T {input pair at W/L = 320, where gm/I falls only 3% from 0.6 to 5 nA a side; at W/L = 10 it fell 12% across the bands, which the replica does not see; 320 um2 a side because the stage offset sets the source of MFB, about 2% of f0 per mV} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MINN W=320 L=1 nf=32 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l12 lab=TAIL}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 lab=VOUT}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=XG}
C {devices/lab_pin.sym} 20 200 0 1 {name=l15 lab=TAIL}
T {inverting input on the floating node, body on TAIL to drop VT} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MLDD W=8 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l16 lab=NM}
C {devices/lab_pin.sym} 20 430 0 1 {name=l17 lab=VSSA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=NM}
C {devices/lab_pin.sym} 20 400 0 1 {name=l19 lab=VSSA}
T {mirror load, 128 um2 so its share of the offset is 0.4 mV 1 sigma by the kit matching constant, as is the pair's; W/L kept at 0.5 and W above the 3 to 5 um bin} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MLDO W=8 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l20 lab=VOUT}
C {devices/lab_pin.sym} 20 630 0 1 {name=l21 lab=VSSA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=NM}
C {devices/lab_pin.sym} 20 600 0 1 {name=l23 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1[3:0] model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l24 lab=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l25 lab=VIN}
T {C1 = 2 pF, four 0.5 pF units, bottom plate on VIN} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C2[1:0] model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l26 lab=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l27 lab=VOUT}
T {C2 = 1 pF, two units, bottom plate on VOUT} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CL[1:0] model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l28 lab=VOUT}
C {devices/lab_pin.sym} 800 430 0 1 {name=l29 lab=VSSA}
T {CL = 1 pF, two units} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MFB W=2 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l30 lab=VOUT}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l31 lab=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l32 lab=IFB}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l33 lab=VSSA}
T {feedback element, gate-driven nfet, g = IF/UT sets the high-pass corner; an nfet because a pfet gate would have to sit below VSSA at ss_cold; L=16 doubles the area, since its VT alone sets IF against the copies} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MBIAS[47:0] W=2 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l34 lab=IFB}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l35 lab=VCM}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l36 lab=IFB}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l37 lab=VSSA}
T {48 copies of the feedback element on VCM, so IF = IFB/48; the count re-centres f0 for the gate load of the larger pair on the floating node} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=MRSX W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l38 lab=VOUT}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l39 lab=X}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l40 lab=IFB}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l41 lab=VOUT}
T {power-up reset across C2, on while IFB is low; without it the C1 charge left by VIN at power-up drains at IF and takes 10 ms} 1660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=MRSO W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l42 lab=VCM}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l43 lab=VOUT}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l44 lab=IFB}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l45 lab=VCM}
T {holds VOUT on VCM until the tail is up, so the stage leaves reset as a follower} 1660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RBRK W=0.35 L=0.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l46 lab=X}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l47 lab=XG}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l48 lab=VSSA}
T {loop break, about 2 kOhm; the loop bench injects across it} 1660 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 0 0 0 {name=CWX
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l49 lab=X}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l50 lab=VSSA}
T {wire load, floating node} 2430 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 200 0 0 {name=CWO
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l51 lab=VOUT}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l52 lab=VSSA}
T {wire load} 2430 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 400 0 0 {name=CWT
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l53 lab=TAIL}
C {devices/lab_pin.sym} 2400 430 0 1 {name=l54 lab=VSSA}
T {wire load} 2430 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 600 0 0 {name=CWF
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l55 lab=IFB}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l56 lab=VSSA}
T {wire load} 2430 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 800 0 0 {name=CWM
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l57 lab=NM}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l58 lab=VSSA}
T {wire load} 2430 790 0 0 0.2 0.2 {}
