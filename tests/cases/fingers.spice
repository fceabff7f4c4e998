* fingers.spice -- three fingers of one group, one drawn the other way round
.subckt cell A B G VDD
X0 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=7.5 l=10.6
X1 B G A VDD sky130_fd_pr__pfet_01v8 ad=2 pd=6 as=1 ps=4 w=7.5 l=10.6
X2 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=7.5 l=10.6
X3 A G B VDD sky130_fd_pr__pfet_01v8 ad=1.5k pd=4 as=2 ps=6 w=7.5 l=0.5
X4 G B sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
C0 A VDD 1.5e-15
.ends cell
