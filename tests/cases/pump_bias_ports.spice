.subckt bias vdd vss en vsel1 vsel0 iref ibop vpre
+ iring
xmtail iring en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends bias

.subckt vco vdd vss vctrl band3 band2 band1 band0 out ifloor
xmfloor ifloor ifloor vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends vco
