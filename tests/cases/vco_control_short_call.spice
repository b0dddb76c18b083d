* two stages below the cell, one of them twice, and a helper whose own vctrl is not the cell's
.subckt leg vdd vss in out vctrl
xmnc down vctrl vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ on the port
xmn out in down vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4
.ends leg

.subckt stage vdd vss in out control
xleg vdd vss in out control leg
xhelper vdd vss out spare helper
.ends stage

.subckt helper vdd vss a vctrl
xmh a vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends helper

.subckt vco vdd vss vctrl band3 band2 band1 band0 out
xmbc pbias vctrl vss vss sky130_fd_pr__nfet_01v8
+ w=6.25 l=0.5 nf=1 m=2
xs1 vdd vss out ring1 vctrl stage
xs2 vdd vss ring1 vctrl stage
.ends vco
