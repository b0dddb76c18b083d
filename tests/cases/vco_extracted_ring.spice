* vco, extracted by Magic
.subckt vco vdd vss vctrl band3 band2 band1 band0 out
X0 xs3_up pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 out ring2 xs3_up vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X2 out ring2 xs3_down vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.3
X3 ring1 out xs1_up vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X4 xs1_down vctrl vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X5 xs1_sw0 band0 ring1 vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 out vss 5.2e-15
C1 ring1 vdd 3.1e-15
.ends

.subckt vcobuf vdd vss in ck ckout
X0 ck in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends vcobuf
