.subckt vco vdd vss vctrl band3 band2 band1 band0 out
X0 xs3_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5
X1 out ring2 xs3_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
X2 out ring2 xs3_down vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 ring1 out xs1_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
X4 ring2 ring1 xs2_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
C0 out vss 5f
.ends vco
