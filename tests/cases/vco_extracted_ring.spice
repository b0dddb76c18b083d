* vco, extracted by Magic
.subckt vco vdd vss vctrl band3 band2 band1 band0 out
X0 xs3_up pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 out ring2 xs3_up vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X2 out ring2 xs3_down vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.3
X3 ring1 out xs1_up vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X4 xs1_down vctrl vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X5 xs1_sw0 band0 ring1 vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 xs1_down out ring1 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X7 xs2_up ring1 ring2 vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X8 ring2 ring1 xs2_down vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.3
X9 out xs3_sw1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2.4
X10 xs2_sw0 ring2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2.4
C0 out vss 5.2e-15
C1 ring1 vdd 3.1e-15
.ends

.subckt vcobuf vdd vss in ck ckout
X0 ck in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends vcobuf
