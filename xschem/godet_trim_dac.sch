v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {godet_trim_dac.sch -- 5-bit trim DAC with steered unit arrays} -800 -660 0 0 0.2 0.2 {}
C {devices/iopin.sym} -800 -600 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -800 -570 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -800 -540 0 0 {name=p3 lab=IBAND}
C {devices/ipin.sym} -800 -510 0 0 {name=p4 lab=D4}
C {devices/ipin.sym} -800 -480 0 0 {name=p5 lab=D3}
C {devices/ipin.sym} -800 -450 0 0 {name=p6 lab=D2}
C {devices/ipin.sym} -800 -420 0 0 {name=p7 lab=D1}
C {devices/ipin.sym} -800 -390 0 0 {name=p8 lab=D0}
C {devices/ipin.sym} -800 -360 0 0 {name=p9 lab=REP_ON}
C {devices/ipin.sym} -800 -330 0 0 {name=p10 lab=REP_HALF}
C {devices/opin.sym} -800 -300 0 0 {name=p11 lab=TAIL}
C {devices/opin.sym} -800 -270 0 0 {name=p12 lab=FB}
C {devices/opin.sym} -800 -240 0 0 {name=p13 lab=REP}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MDIODE W=412 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} -380 30 0 1 {name=l15 lab=IBAND}
C {devices/lab_pin.sym} -420 0 0 0 {name=l16 lab=IBAND}
C {devices/lab_pin.sym} -380 0 0 1 {name=l17 lab=VDDA}
T {bias line diode, short and wide; 100 nA x 2^b slews the 80 pF of unit gates within the 1 ms wait, and its ratio to the units is not matched} -340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 300 0 0 {name=MPD4_N W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 270 0 1 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} -380 330 0 1 {name=l19 lab=D4_N}
C {devices/lab_pin.sym} -420 300 0 0 {name=l20 lab=D4}
C {devices/lab_pin.sym} -380 300 0 1 {name=l21 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -400 420 0 0 {name=MND4_N W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 390 0 1 {name=l22 lab=D4_N}
C {devices/lab_pin.sym} -380 450 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} -420 420 0 0 {name=l24 lab=D4}
C {devices/lab_pin.sym} -380 420 0 1 {name=l25 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MPD4_P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 270 0 1 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} -180 330 0 1 {name=l27 lab=D4_P}
C {devices/lab_pin.sym} -220 300 0 0 {name=l28 lab=D4_N}
C {devices/lab_pin.sym} -180 300 0 1 {name=l29 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -200 420 0 0 {name=MND4_P W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 390 0 1 {name=l30 lab=D4_P}
C {devices/lab_pin.sym} -180 450 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} -220 420 0 0 {name=l32 lab=D4_N}
C {devices/lab_pin.sym} -180 420 0 1 {name=l33 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -400 600 0 0 {name=MPD3_N W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 570 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} -380 630 0 1 {name=l35 lab=D3_N}
C {devices/lab_pin.sym} -420 600 0 0 {name=l36 lab=D3}
C {devices/lab_pin.sym} -380 600 0 1 {name=l37 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -400 720 0 0 {name=MND3_N W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 690 0 1 {name=l38 lab=D3_N}
C {devices/lab_pin.sym} -380 750 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} -420 720 0 0 {name=l40 lab=D3}
C {devices/lab_pin.sym} -380 720 0 1 {name=l41 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -200 600 0 0 {name=MPD3_P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 570 0 1 {name=l42 lab=VDDA}
C {devices/lab_pin.sym} -180 630 0 1 {name=l43 lab=D3_P}
C {devices/lab_pin.sym} -220 600 0 0 {name=l44 lab=D3_N}
C {devices/lab_pin.sym} -180 600 0 1 {name=l45 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -200 720 0 0 {name=MND3_P W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 690 0 1 {name=l46 lab=D3_P}
C {devices/lab_pin.sym} -180 750 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} -220 720 0 0 {name=l48 lab=D3_N}
C {devices/lab_pin.sym} -180 720 0 1 {name=l49 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -400 900 0 0 {name=MPD2_N W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 870 0 1 {name=l50 lab=VDDA}
C {devices/lab_pin.sym} -380 930 0 1 {name=l51 lab=D2_N}
C {devices/lab_pin.sym} -420 900 0 0 {name=l52 lab=D2}
C {devices/lab_pin.sym} -380 900 0 1 {name=l53 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -400 1020 0 0 {name=MND2_N W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 990 0 1 {name=l54 lab=D2_N}
C {devices/lab_pin.sym} -380 1050 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} -420 1020 0 0 {name=l56 lab=D2}
C {devices/lab_pin.sym} -380 1020 0 1 {name=l57 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -200 900 0 0 {name=MPD2_P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 870 0 1 {name=l58 lab=VDDA}
C {devices/lab_pin.sym} -180 930 0 1 {name=l59 lab=D2_P}
C {devices/lab_pin.sym} -220 900 0 0 {name=l60 lab=D2_N}
C {devices/lab_pin.sym} -180 900 0 1 {name=l61 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -200 1020 0 0 {name=MND2_P W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 990 0 1 {name=l62 lab=D2_P}
C {devices/lab_pin.sym} -180 1050 0 1 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} -220 1020 0 0 {name=l64 lab=D2_N}
C {devices/lab_pin.sym} -180 1020 0 1 {name=l65 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -400 1200 0 0 {name=MPD1_N W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1170 0 1 {name=l66 lab=VDDA}
C {devices/lab_pin.sym} -380 1230 0 1 {name=l67 lab=D1_N}
C {devices/lab_pin.sym} -420 1200 0 0 {name=l68 lab=D1}
C {devices/lab_pin.sym} -380 1200 0 1 {name=l69 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -400 1320 0 0 {name=MND1_N W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1290 0 1 {name=l70 lab=D1_N}
C {devices/lab_pin.sym} -380 1350 0 1 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} -420 1320 0 0 {name=l72 lab=D1}
C {devices/lab_pin.sym} -380 1320 0 1 {name=l73 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -200 1200 0 0 {name=MPD1_P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 1170 0 1 {name=l74 lab=VDDA}
C {devices/lab_pin.sym} -180 1230 0 1 {name=l75 lab=D1_P}
C {devices/lab_pin.sym} -220 1200 0 0 {name=l76 lab=D1_N}
C {devices/lab_pin.sym} -180 1200 0 1 {name=l77 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -200 1320 0 0 {name=MND1_P W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 1290 0 1 {name=l78 lab=D1_P}
C {devices/lab_pin.sym} -180 1350 0 1 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} -220 1320 0 0 {name=l80 lab=D1_N}
C {devices/lab_pin.sym} -180 1320 0 1 {name=l81 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -400 1500 0 0 {name=MPD0_N W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1470 0 1 {name=l82 lab=VDDA}
C {devices/lab_pin.sym} -380 1530 0 1 {name=l83 lab=D0_N}
C {devices/lab_pin.sym} -420 1500 0 0 {name=l84 lab=D0}
C {devices/lab_pin.sym} -380 1500 0 1 {name=l85 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -400 1620 0 0 {name=MND0_N W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1590 0 1 {name=l86 lab=D0_N}
C {devices/lab_pin.sym} -380 1650 0 1 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} -420 1620 0 0 {name=l88 lab=D0}
C {devices/lab_pin.sym} -380 1620 0 1 {name=l89 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -200 1500 0 0 {name=MPD0_P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 1470 0 1 {name=l90 lab=VDDA}
C {devices/lab_pin.sym} -180 1530 0 1 {name=l91 lab=D0_P}
C {devices/lab_pin.sym} -220 1500 0 0 {name=l92 lab=D0_N}
C {devices/lab_pin.sym} -180 1500 0 1 {name=l93 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -200 1620 0 0 {name=MND0_P W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 1590 0 1 {name=l94 lab=D0_P}
C {devices/lab_pin.sym} -180 1650 0 1 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} -220 1620 0 0 {name=l96 lab=D0_N}
C {devices/lab_pin.sym} -180 1620 0 1 {name=l97 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -400 1800 0 0 {name=MPREP_ON_N W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1770 0 1 {name=l98 lab=VDDA}
C {devices/lab_pin.sym} -380 1830 0 1 {name=l99 lab=REP_ON_N}
C {devices/lab_pin.sym} -420 1800 0 0 {name=l100 lab=REP_ON}
C {devices/lab_pin.sym} -380 1800 0 1 {name=l101 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -400 1920 0 0 {name=MNREP_ON_N W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1890 0 1 {name=l102 lab=REP_ON_N}
C {devices/lab_pin.sym} -380 1950 0 1 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} -420 1920 0 0 {name=l104 lab=REP_ON}
C {devices/lab_pin.sym} -380 1920 0 1 {name=l105 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -200 1800 0 0 {name=MPREP_ON_P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 1770 0 1 {name=l106 lab=VDDA}
C {devices/lab_pin.sym} -180 1830 0 1 {name=l107 lab=REP_ON_P}
C {devices/lab_pin.sym} -220 1800 0 0 {name=l108 lab=REP_ON_N}
C {devices/lab_pin.sym} -180 1800 0 1 {name=l109 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -200 1920 0 0 {name=MNREP_ON_P W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 1890 0 1 {name=l110 lab=REP_ON_P}
C {devices/lab_pin.sym} -180 1950 0 1 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} -220 1920 0 0 {name=l112 lab=REP_ON_N}
C {devices/lab_pin.sym} -180 1920 0 1 {name=l113 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -400 2100 0 0 {name=MPREP_HALF_N W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 2070 0 1 {name=l114 lab=VDDA}
C {devices/lab_pin.sym} -380 2130 0 1 {name=l115 lab=REP_HALF_N}
C {devices/lab_pin.sym} -420 2100 0 0 {name=l116 lab=REP_HALF}
C {devices/lab_pin.sym} -380 2100 0 1 {name=l117 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -400 2220 0 0 {name=MNREP_HALF_N W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 2190 0 1 {name=l118 lab=REP_HALF_N}
C {devices/lab_pin.sym} -380 2250 0 1 {name=l119 lab=VSSA}
C {devices/lab_pin.sym} -420 2220 0 0 {name=l120 lab=REP_HALF}
C {devices/lab_pin.sym} -380 2220 0 1 {name=l121 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -200 2100 0 0 {name=MPREP_HALF_P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 2070 0 1 {name=l122 lab=VDDA}
C {devices/lab_pin.sym} -180 2130 0 1 {name=l123 lab=REP_HALF_P}
C {devices/lab_pin.sym} -220 2100 0 0 {name=l124 lab=REP_HALF_N}
C {devices/lab_pin.sym} -180 2100 0 1 {name=l125 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -200 2220 0 0 {name=MNREP_HALF_P W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 2190 0 1 {name=l126 lab=REP_HALF_P}
C {devices/lab_pin.sym} -180 2250 0 1 {name=l127 lab=VSSA}
C {devices/lab_pin.sym} -220 2220 0 0 {name=l128 lab=REP_HALF_N}
C {devices/lab_pin.sym} -180 2220 0 1 {name=l129 lab=VSSA}
T {VDDA-level buffers give both polarities to the steering switches} -400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MUTK W=225.0 L=10.6 nf=30 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l130 lab=VDDA}
C {devices/lab_pin.sym} 420 30 0 1 {name=l131 lab=TK}
C {devices/lab_pin.sym} 380 0 0 0 {name=l132 lab=IBAND}
C {devices/lab_pin.sym} 420 0 0 1 {name=l133 lab=VDDA}
T {tail groups of W=7.5 L=10.6 fingers, weak inversion, K=30 always on; fingers are 7.5 um wide because the kit bins on the total width, so every group must sit in the bin above 7 um, and the 3 to 5 um bins fail at long L; L sets the former unit current} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MSTK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l134 lab=TK}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l135 lab=TAIL}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l136 lab=VSSA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l137 lab=VDDA}
T {always-on switch, gives the K group the same drop as the bits} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MUT0 W=7.5 L=10.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l138 lab=VDDA}
C {devices/lab_pin.sym} 420 830 0 1 {name=l139 lab=T0}
C {devices/lab_pin.sym} 380 800 0 0 {name=l140 lab=IBAND}
C {devices/lab_pin.sym} 420 800 0 1 {name=l141 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MST0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l142 lab=T0}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l143 lab=TAIL}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l144 lab=D0_N}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l145 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MDT0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l146 lab=T0}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l147 lab=VSSA}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l148 lab=D0_P}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l149 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MUT1 W=15.0 L=10.6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l150 lab=VDDA}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l151 lab=T1}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l152 lab=IBAND}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l153 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MST1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l154 lab=T1}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l155 lab=TAIL}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l156 lab=D1_N}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l157 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MDT1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l158 lab=T1}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l159 lab=VSSA}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l160 lab=D1_P}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l161 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MUT2 W=30.0 L=10.6 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l162 lab=VDDA}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l163 lab=T2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l164 lab=IBAND}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l165 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MST2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l166 lab=T2}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l167 lab=TAIL}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l168 lab=D2_N}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l169 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MDT2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l170 lab=T2}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l171 lab=VSSA}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l172 lab=D2_P}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l173 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MUT3 W=60.0 L=10.6 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l174 lab=VDDA}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l175 lab=T3}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l176 lab=IBAND}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l177 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MST3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l178 lab=T3}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l179 lab=TAIL}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l180 lab=D3_N}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l181 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MDT3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l182 lab=T3}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l183 lab=VSSA}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l184 lab=D3_P}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l185 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MUT4 W=120.0 L=10.6 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l186 lab=VDDA}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l187 lab=T4}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l188 lab=IBAND}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l189 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MST4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l190 lab=T4}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l191 lab=TAIL}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l192 lab=D4_N}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l193 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MDT4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l194 lab=T4}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l195 lab=VSSA}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l196 lab=D4_P}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l197 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MUFK W=225.0 L=10.6 nf=30 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l198 lab=VDDA}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l199 lab=FK}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l200 lab=IBAND}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l201 lab=VDDA}
T {feedback groups equal to the tail groups, so IFB tracks Itail at every code} 2860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MSFK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l202 lab=FK}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l203 lab=FB}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l204 lab=VSSA}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l205 lab=VDDA}
T {always-on switch, gives the K group the same drop as the bits} 4060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=MUF0 W=7.5 L=10.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l206 lab=VDDA}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l207 lab=F0}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l208 lab=IBAND}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l209 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4000 800 0 0 {name=MSF0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 770 0 1 {name=l210 lab=F0}
C {devices/lab_pin.sym} 4020 830 0 1 {name=l211 lab=FB}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l212 lab=D0_N}
C {devices/lab_pin.sym} 4020 800 0 1 {name=l213 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4400 800 0 0 {name=MDF0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4420 770 0 1 {name=l214 lab=F0}
C {devices/lab_pin.sym} 4420 830 0 1 {name=l215 lab=VSSA}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l216 lab=D0_P}
C {devices/lab_pin.sym} 4420 800 0 1 {name=l217 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1000 0 0 {name=MUF1 W=15.0 L=10.6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l218 lab=VDDA}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l219 lab=F1}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l220 lab=IBAND}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l221 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1000 0 0 {name=MSF1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 970 0 1 {name=l222 lab=F1}
C {devices/lab_pin.sym} 4020 1030 0 1 {name=l223 lab=FB}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=l224 lab=D1_N}
C {devices/lab_pin.sym} 4020 1000 0 1 {name=l225 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1000 0 0 {name=MDF1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4420 970 0 1 {name=l226 lab=F1}
C {devices/lab_pin.sym} 4420 1030 0 1 {name=l227 lab=VSSA}
C {devices/lab_pin.sym} 4380 1000 0 0 {name=l228 lab=D1_P}
C {devices/lab_pin.sym} 4420 1000 0 1 {name=l229 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MUF2 W=30.0 L=10.6 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l230 lab=VDDA}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l231 lab=F2}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l232 lab=IBAND}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l233 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1200 0 0 {name=MSF2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 1170 0 1 {name=l234 lab=F2}
C {devices/lab_pin.sym} 4020 1230 0 1 {name=l235 lab=FB}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l236 lab=D2_N}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l237 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1200 0 0 {name=MDF2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4420 1170 0 1 {name=l238 lab=F2}
C {devices/lab_pin.sym} 4420 1230 0 1 {name=l239 lab=VSSA}
C {devices/lab_pin.sym} 4380 1200 0 0 {name=l240 lab=D2_P}
C {devices/lab_pin.sym} 4420 1200 0 1 {name=l241 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1400 0 0 {name=MUF3 W=60.0 L=10.6 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1370 0 1 {name=l242 lab=VDDA}
C {devices/lab_pin.sym} 2820 1430 0 1 {name=l243 lab=F3}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=l244 lab=IBAND}
C {devices/lab_pin.sym} 2820 1400 0 1 {name=l245 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1400 0 0 {name=MSF3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 1370 0 1 {name=l246 lab=F3}
C {devices/lab_pin.sym} 4020 1430 0 1 {name=l247 lab=FB}
C {devices/lab_pin.sym} 3980 1400 0 0 {name=l248 lab=D3_N}
C {devices/lab_pin.sym} 4020 1400 0 1 {name=l249 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1400 0 0 {name=MDF3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4420 1370 0 1 {name=l250 lab=F3}
C {devices/lab_pin.sym} 4420 1430 0 1 {name=l251 lab=VSSA}
C {devices/lab_pin.sym} 4380 1400 0 0 {name=l252 lab=D3_P}
C {devices/lab_pin.sym} 4420 1400 0 1 {name=l253 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1600 0 0 {name=MUF4 W=120.0 L=10.6 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=l254 lab=VDDA}
C {devices/lab_pin.sym} 2820 1630 0 1 {name=l255 lab=F4}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l256 lab=IBAND}
C {devices/lab_pin.sym} 2820 1600 0 1 {name=l257 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1600 0 0 {name=MSF4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 1570 0 1 {name=l258 lab=F4}
C {devices/lab_pin.sym} 4020 1630 0 1 {name=l259 lab=FB}
C {devices/lab_pin.sym} 3980 1600 0 0 {name=l260 lab=D4_N}
C {devices/lab_pin.sym} 4020 1600 0 1 {name=l261 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1600 0 0 {name=MDF4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4420 1570 0 1 {name=l262 lab=F4}
C {devices/lab_pin.sym} 4420 1630 0 1 {name=l263 lab=VSSA}
C {devices/lab_pin.sym} 4380 1600 0 0 {name=l264 lab=D4_P}
C {devices/lab_pin.sym} 4420 1600 0 1 {name=l265 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=MURK W=885.0 L=10.6 nf=118 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=l266 lab=VDDA}
C {devices/lab_pin.sym} 5220 30 0 1 {name=l267 lab=RK}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l268 lab=IBAND}
C {devices/lab_pin.sym} 5220 0 0 1 {name=l269 lab=VDDA}
T {replica groups, the tail finger 4 times over, so M=4 is a finger count; 2 fingers of the K group sit in the half step group} 5260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 0 0 0 {name=MSRK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6420 -30 0 1 {name=l270 lab=RK}
C {devices/lab_pin.sym} 6420 30 0 1 {name=l271 lab=RSUM}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l272 lab=VSSA}
C {devices/lab_pin.sym} 6420 0 0 1 {name=l273 lab=VDDA}
T {always-on switch, gives the K group the same drop as the bits} 6460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 800 0 0 {name=MUR0 W=30.0 L=10.6 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 770 0 1 {name=l274 lab=VDDA}
C {devices/lab_pin.sym} 5220 830 0 1 {name=l275 lab=R0}
C {devices/lab_pin.sym} 5180 800 0 0 {name=l276 lab=IBAND}
C {devices/lab_pin.sym} 5220 800 0 1 {name=l277 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6400 800 0 0 {name=MSR0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6420 770 0 1 {name=l278 lab=R0}
C {devices/lab_pin.sym} 6420 830 0 1 {name=l279 lab=RSUM}
C {devices/lab_pin.sym} 6380 800 0 0 {name=l280 lab=D0_N}
C {devices/lab_pin.sym} 6420 800 0 1 {name=l281 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6800 800 0 0 {name=MDR0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6820 770 0 1 {name=l282 lab=R0}
C {devices/lab_pin.sym} 6820 830 0 1 {name=l283 lab=VSSA}
C {devices/lab_pin.sym} 6780 800 0 0 {name=l284 lab=D0_P}
C {devices/lab_pin.sym} 6820 800 0 1 {name=l285 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1000 0 0 {name=MUR1 W=60.0 L=10.6 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 970 0 1 {name=l286 lab=VDDA}
C {devices/lab_pin.sym} 5220 1030 0 1 {name=l287 lab=R1}
C {devices/lab_pin.sym} 5180 1000 0 0 {name=l288 lab=IBAND}
C {devices/lab_pin.sym} 5220 1000 0 1 {name=l289 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6400 1000 0 0 {name=MSR1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6420 970 0 1 {name=l290 lab=R1}
C {devices/lab_pin.sym} 6420 1030 0 1 {name=l291 lab=RSUM}
C {devices/lab_pin.sym} 6380 1000 0 0 {name=l292 lab=D1_N}
C {devices/lab_pin.sym} 6420 1000 0 1 {name=l293 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6800 1000 0 0 {name=MDR1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6820 970 0 1 {name=l294 lab=R1}
C {devices/lab_pin.sym} 6820 1030 0 1 {name=l295 lab=VSSA}
C {devices/lab_pin.sym} 6780 1000 0 0 {name=l296 lab=D1_P}
C {devices/lab_pin.sym} 6820 1000 0 1 {name=l297 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1200 0 0 {name=MUR2 W=120.0 L=10.6 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 1170 0 1 {name=l298 lab=VDDA}
C {devices/lab_pin.sym} 5220 1230 0 1 {name=l299 lab=R2}
C {devices/lab_pin.sym} 5180 1200 0 0 {name=l300 lab=IBAND}
C {devices/lab_pin.sym} 5220 1200 0 1 {name=l301 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6400 1200 0 0 {name=MSR2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6420 1170 0 1 {name=l302 lab=R2}
C {devices/lab_pin.sym} 6420 1230 0 1 {name=l303 lab=RSUM}
C {devices/lab_pin.sym} 6380 1200 0 0 {name=l304 lab=D2_N}
C {devices/lab_pin.sym} 6420 1200 0 1 {name=l305 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6800 1200 0 0 {name=MDR2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6820 1170 0 1 {name=l306 lab=R2}
C {devices/lab_pin.sym} 6820 1230 0 1 {name=l307 lab=VSSA}
C {devices/lab_pin.sym} 6780 1200 0 0 {name=l308 lab=D2_P}
C {devices/lab_pin.sym} 6820 1200 0 1 {name=l309 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1400 0 0 {name=MUR3 W=240.0 L=10.6 nf=32 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 1370 0 1 {name=l310 lab=VDDA}
C {devices/lab_pin.sym} 5220 1430 0 1 {name=l311 lab=R3}
C {devices/lab_pin.sym} 5180 1400 0 0 {name=l312 lab=IBAND}
C {devices/lab_pin.sym} 5220 1400 0 1 {name=l313 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6400 1400 0 0 {name=MSR3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6420 1370 0 1 {name=l314 lab=R3}
C {devices/lab_pin.sym} 6420 1430 0 1 {name=l315 lab=RSUM}
C {devices/lab_pin.sym} 6380 1400 0 0 {name=l316 lab=D3_N}
C {devices/lab_pin.sym} 6420 1400 0 1 {name=l317 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6800 1400 0 0 {name=MDR3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6820 1370 0 1 {name=l318 lab=R3}
C {devices/lab_pin.sym} 6820 1430 0 1 {name=l319 lab=VSSA}
C {devices/lab_pin.sym} 6780 1400 0 0 {name=l320 lab=D3_P}
C {devices/lab_pin.sym} 6820 1400 0 1 {name=l321 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1600 0 0 {name=MUR4 W=480.0 L=10.6 nf=64 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 1570 0 1 {name=l322 lab=VDDA}
C {devices/lab_pin.sym} 5220 1630 0 1 {name=l323 lab=R4}
C {devices/lab_pin.sym} 5180 1600 0 0 {name=l324 lab=IBAND}
C {devices/lab_pin.sym} 5220 1600 0 1 {name=l325 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6400 1600 0 0 {name=MSR4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6420 1570 0 1 {name=l326 lab=R4}
C {devices/lab_pin.sym} 6420 1630 0 1 {name=l327 lab=RSUM}
C {devices/lab_pin.sym} 6380 1600 0 0 {name=l328 lab=D4_N}
C {devices/lab_pin.sym} 6420 1600 0 1 {name=l329 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6800 1600 0 0 {name=MDR4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6820 1570 0 1 {name=l330 lab=R4}
C {devices/lab_pin.sym} 6820 1630 0 1 {name=l331 lab=VSSA}
C {devices/lab_pin.sym} 6780 1600 0 0 {name=l332 lab=D4_P}
C {devices/lab_pin.sym} 6820 1600 0 1 {name=l333 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 7600 0 0 0 {name=MURH W=15.0 L=10.6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7620 -30 0 1 {name=l334 lab=VDDA}
C {devices/lab_pin.sym} 7620 30 0 1 {name=l335 lab=RH}
C {devices/lab_pin.sym} 7580 0 0 0 {name=l336 lab=IBAND}
C {devices/lab_pin.sym} 7620 0 0 1 {name=l337 lab=VDDA}
T {half step, M/2 tail fingers, dumped by REP_HALF during the charge} 7660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7600 200 0 0 {name=MSRH W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7620 170 0 1 {name=l338 lab=RH}
C {devices/lab_pin.sym} 7620 230 0 1 {name=l339 lab=RSUM}
C {devices/lab_pin.sym} 7580 200 0 0 {name=l340 lab=REP_HALF_P}
C {devices/lab_pin.sym} 7620 200 0 1 {name=l341 lab=VDDA}
T {REP_HALF dumps half a replica step, so the search rounds} 7660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 200 0 0 {name=MDRH W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 8020 170 0 1 {name=l342 lab=RH}
C {devices/lab_pin.sym} 8020 230 0 1 {name=l343 lab=VSSA}
C {devices/lab_pin.sym} 7980 200 0 0 {name=l344 lab=REP_HALF_N}
C {devices/lab_pin.sym} 8020 200 0 1 {name=l345 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 7600 400 0 0 {name=MSREP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7620 370 0 1 {name=l346 lab=RSUM}
C {devices/lab_pin.sym} 7620 430 0 1 {name=l347 lab=REP}
C {devices/lab_pin.sym} 7580 400 0 0 {name=l348 lab=REP_ON_N}
C {devices/lab_pin.sym} 7620 400 0 1 {name=l349 lab=VDDA}
T {replica reaches REP only while REP_ON is high} 7660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 400 0 0 {name=MDREP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 8020 370 0 1 {name=l350 lab=RSUM}
C {devices/lab_pin.sym} 8020 430 0 1 {name=l351 lab=VSSA}
C {devices/lab_pin.sym} 7980 400 0 0 {name=l352 lab=REP_ON_P}
C {devices/lab_pin.sym} 8020 400 0 1 {name=l353 lab=VDDA}
T {dump node is VSSA; switches are long to keep off-state leakage well under 1 pA at ff_hot} 7600 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 800 0 0 {name=CWT
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 7600 770 0 1 {name=l354 lab=TAIL}
C {devices/lab_pin.sym} 7600 830 0 1 {name=l355 lab=VSSA}
T {wire load} 7630 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 1000 0 0 {name=CWF
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 7600 970 0 1 {name=l356 lab=FB}
C {devices/lab_pin.sym} 7600 1030 0 1 {name=l357 lab=VSSA}
T {wire load} 7630 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 1200 0 0 {name=CWR
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 7600 1170 0 1 {name=l358 lab=RSUM}
C {devices/lab_pin.sym} 7600 1230 0 1 {name=l359 lab=VSSA}
T {wire load} 7630 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 7600 1400 0 0 {name=CWB
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 7600 1370 0 1 {name=l360 lab=IBAND}
C {devices/lab_pin.sym} 7600 1430 0 1 {name=l361 lab=VSSA}
T {wire load, bias line across the arrays} 7630 1390 0 0 0.2 0.2 {}
