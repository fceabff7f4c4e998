* model_band.spice -- drawn band devices by role, in the extractor's form
.subckt godet_band VIN VCM IBAND D4 D3 D2 D1 D0 REP_ON REP_HALF REP_RST REP_CHG SEL VREP VOUT VDDA VSSA
X337 xc4_x VOUT sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X396 xc4_x VIN sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X52 xrep_crep VSSA sky130_fd_pr__cap_mim_m3_1 l=15.75 w=15.75
X33 xc4_nm VCM tail tail sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=320 l=1
+ nf=32
X65 tail xc4_xg VOUT tail sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=320 l=1
X150 xc4_nm xc4_nm VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=8 l=16
X877 VOUT xc4_nm VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=8 l=16
X247 xc4_s VOUT xc4_fa xc4_s sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=16 l=1
X265 xc4_x xc4_x xc4_s xc4_s sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=16 l=1
X386 VSSA xc4_fa xc4_fa VSSA sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=16
X108 xc4_x xc4_fa VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=16
X883 irep xrep_chgb VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=0.42 l=4
X224 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=10 l=1
C0 xc4_x VOUT 1e-15
C1 xc4_xg VSSA 2e-15
.ends
