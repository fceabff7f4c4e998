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
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=VCAS}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -600 -390 0 0 {name=p8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINP W=320 L=1 nf=32 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 lab=TAIL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=NM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=VCM}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 lab=TAIL}
T {input pair at W/L = 320, where gm/I falls only 3% from 0.6 to 5 nA a side; at W/L = 10 it fell 12% across the bands, which the replica does not see; 320 um2 a side keeps the stage offset, and so the DC level of X and VOUT, within about 1 mV} 60 -20 0 0 0.2 0.2 {}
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
T {feedback pair} 3200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MA W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l60 lab=S}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l61 lab=FA}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l62 lab=VOUT}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l63 lab=S}
T {pair senses VOUT against X and puts IT tanh(kappa (VOUT - X) / 2 UT) into X, so g = kappa IT / 2 UT with no even orders; W/L = 16 holds kappa within 0.74 to 0.79 over bands and corners, where W 8 L 4 fell to 0.63 in band 3 at ss_cold because the kit pfet loses gm/I with current density; wider pairs lose kappa to junction leakage at ff_hot} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=MB W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l64 lab=S}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l65 lab=X}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l66 lab=X}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l67 lab=S}
T {bodies on S, so the C4 offset moves neither half} 3260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MD W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l68 lab=FA}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l69 lab=VSSA}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l70 lab=FA}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l71 lab=VSSA}
T {mirror load W 1 L 16: its mismatch scales the pair's transconductance, and at W 0.42 L 8 it doubled the band's sigma; a larger gate puts the mirror pole near f0 and peaks the stage} 3260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MO W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l72 lab=X}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l73 lab=VSSA}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l74 lab=FA}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l75 lab=VSSA}
T {mirror output on X} 3260 580 0 0 0.2 0.2 {}
T {tail of the pair} 4000 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MBIAS[17:0] W=2 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l76 lab=IFB}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l77 lab=VCM}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l78 lab=IFB}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l79 lab=VSSA}
T {18 diodes on VCM take IFB and MSK is 3% wider than one, so IT = 1.03 IFB/18; the count and the 3% centre the trimmed band between ss_cold and ff_hot; 576 um2 of gate lets IFB reach its level sooner than the 48 copies of the gate-driven element did} 4060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MSK W=2.06 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l80 lab=SKD}
C {devices/lab_pin.sym} 4020 230 0 1 {name=l81 lab=VCM}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l82 lab=IFB}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l83 lab=VSSA}
T {one more diode unit sinks IFB/18 from the pfet diode} 4060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 200 0 0 {name=MSC W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 170 0 1 {name=l144 lab=PG}
C {devices/lab_pin.sym} 4620 230 0 1 {name=l145 lab=SKD}
C {devices/lab_pin.sym} 4580 200 0 0 {name=l146 lab=IFB}
C {devices/lab_pin.sym} 4620 200 0 1 {name=l147 lab=VSSA}
T {cascode on the sink, gate on IFB and 16 times the sink's W/L, so MSK's drain sits about 3 UT above VCM at every supply; with its drain on PG, 0.3 V at ss and 1.62 V against 0.7 V at ff and 1.98 V, IT/IFB moved 4.9% and -4.5% across process} 4660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=MPD W=8 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l84 lab=VDDA}
C {devices/lab_pin.sym} 4020 430 0 1 {name=l85 lab=PDD}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l86 lab=PG}
C {devices/lab_pin.sym} 4020 400 0 1 {name=l87 lab=VDDA}
T {pfet diode W 8 L 16, 128 um2 so that the PD to PT ratio adds about 1% to IT's sigma; with PG low at the ramp it still pulls PG up within 0.1 ms at ss_cold} 4060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 600 0 0 {name=MCD W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l88 lab=PDD}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l89 lab=PG}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l90 lab=VCAS}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l91 lab=VDDA}
T {cascode on the diode as well as on MPT, so both drains sit at the same voltage and IT = IFB/20 within 0.5% at every corner and supply} 4060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 800 0 0 {name=MPT W=8 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 770 0 1 {name=l92 lab=VDDA}
C {devices/lab_pin.sym} 4020 830 0 1 {name=l93 lab=PTD}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l94 lab=PG}
C {devices/lab_pin.sym} 4020 800 0 1 {name=l95 lab=VDDA}
T {tail source of the pair} 4060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1000 0 0 {name=MCT W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 970 0 1 {name=l96 lab=PTD}
C {devices/lab_pin.sym} 4020 1030 0 1 {name=l97 lab=S}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=l98 lab=VCAS}
C {devices/lab_pin.sym} 4020 1000 0 1 {name=l99 lab=VDDA}
T {cascode on the DAC's VCAS line; without it the drain of MPT follows VDDA - S, 0.4 to 0.9 V, and IT/(IFB/Nd) spread 0.97 to 1.07} 4060 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1200 0 0 {name=CPG[1:0] model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 1170 0 1 {name=l100 lab=PG}
C {devices/lab_pin.sym} 4000 1230 0 1 {name=l101 lab=VSSA}
T {start-up, two units; PG must start low at the supply ramp, so that MPD is on and pulls PG up within microseconds; with PG coupled up to VDDA only the IFB/20 sink could pull it down, and IT arrived milliseconds after IFB} 4060 1180 0 0 0.2 0.2 {}
T {power-up reset} 4800 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MRU W=2 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l102 lab=VDDA}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l103 lab=NRST}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l104 lab=PG}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l105 lab=VDDA}
T {copy of MPT; holds NRST high while IT is far above IFB/20, which is the case from the ramp until IFB arrives} 4860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MRD W=8 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l106 lab=NRST}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l107 lab=VCM}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l108 lab=IFB}
C {devices/lab_pin.sym} 4820 200 0 1 {name=l109 lab=VSSA}
T {four diode units, so NRST falls only when IFB is within about 50 mV of its level and the C4 tail has finished charging; releasing at IFB = 0.3 V, as the IFB-gated switches did, let the rising tail couple 0.1 V into X} 4860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=MRSO W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 370 0 1 {name=l110 lab=VOUT}
C {devices/lab_pin.sym} 4820 430 0 1 {name=l111 lab=VCM}
C {devices/lab_pin.sym} 4780 400 0 0 {name=l112 lab=NRST}
C {devices/lab_pin.sym} 4820 400 0 1 {name=l113 lab=VSSA}
T {holds VOUT on VCM until the tail is up; NRST rests a few mV above VCM, and the body effect keeps the switch off} 4860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 600 0 0 {name=MRUX W=2 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 570 0 1 {name=l114 lab=VDDA}
C {devices/lab_pin.sym} 4820 630 0 1 {name=l115 lab=NRSX}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l116 lab=PG}
C {devices/lab_pin.sym} 4820 600 0 1 {name=l117 lab=VDDA}
T {second comparator, as MRU and MRD} 4860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 800 0 0 {name=MRDX W=8 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 770 0 1 {name=l118 lab=NRSX}
C {devices/lab_pin.sym} 4820 830 0 1 {name=l119 lab=VCM}
C {devices/lab_pin.sym} 4780 800 0 0 {name=l120 lab=IFB}
C {devices/lab_pin.sym} 4820 800 0 1 {name=l121 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1000 0 0 {name=MRSX W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 970 0 1 {name=l122 lab=X}
C {devices/lab_pin.sym} 4820 1030 0 1 {name=l123 lab=VOUT}
C {devices/lab_pin.sym} 4780 1000 0 0 {name=l124 lab=NRSX}
C {devices/lab_pin.sym} 4820 1000 0 1 {name=l125 lab=VSSA}
T {shorts C2 and opens 0.2 to 0.5 ms after MRSO, so the stage first settles as a follower at the OTA's own offset; opening both at once moved VOUT by three times that offset, which then took the high-pass time constant to decay} 4860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 1200 0 0 {name=CRX model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 1170 0 1 {name=l126 lab=NRSX}
C {devices/lab_pin.sym} 4800 1230 0 1 {name=l127 lab=VSSA}
T {delay of the C2 release, 0.15 pF} 4860 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 0 0 0 {name=CWS
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 -30 0 1 {name=l128 lab=S}
C {devices/lab_pin.sym} 5600 30 0 1 {name=l129 lab=VSSA}
T {wire load} 5630 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 200 0 0 {name=CWA
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 170 0 1 {name=l130 lab=FA}
C {devices/lab_pin.sym} 5600 230 0 1 {name=l131 lab=VSSA}
T {wire load} 5630 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 400 0 0 {name=CWP
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 370 0 1 {name=l132 lab=PG}
C {devices/lab_pin.sym} 5600 430 0 1 {name=l133 lab=VSSA}
T {wire load} 5630 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 600 0 0 {name=CWD
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 570 0 1 {name=l134 lab=PDD}
C {devices/lab_pin.sym} 5600 630 0 1 {name=l135 lab=VSSA}
T {wire load} 5630 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 800 0 0 {name=CWE
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 770 0 1 {name=l136 lab=PTD}
C {devices/lab_pin.sym} 5600 830 0 1 {name=l137 lab=VSSA}
T {wire load} 5630 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 1000 0 0 {name=CWN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 970 0 1 {name=l138 lab=NRST}
C {devices/lab_pin.sym} 5600 1030 0 1 {name=l139 lab=VSSA}
T {wire load} 5630 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 1200 0 0 {name=CWR
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 1170 0 1 {name=l140 lab=NRSX}
C {devices/lab_pin.sym} 5600 1230 0 1 {name=l141 lab=VSSA}
T {wire load} 5630 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 1400 0 0 {name=CWC
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 1370 0 1 {name=l142 lab=VCAS}
C {devices/lab_pin.sym} 5600 1430 0 1 {name=l143 lab=VSSA}
T {wire load} 5630 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 1600 0 0 {name=CWK
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5600 1570 0 1 {name=l148 lab=SKD}
C {devices/lab_pin.sym} 5600 1630 0 1 {name=l149 lab=VSSA}
T {wire load} 5630 1590 0 0 0.2 0.2 {}
