.subckt presc vdd vss ck mc out

* FIRST FLIP-FLOP WITH THE AOI21
* q1b = q2 + q3*mc, so the Johnson counter passes through 000 when mc is high
* Every clocked device sits next to its stage output. With the clock on the rail side,
* charge sharing from the stack lifted x1 while ck was high and corrupted the state at 0.8 GHz.
xm1 up1 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three-high stack
xm2 up2 q3 up1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three-high stack
xm3 up2 mc up1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three-high stack
xm4 x1 ck up2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three-high stack
xm5 x1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down
xm6 x1 q3 dn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm7 dn1 mc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm8 up3 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xm9 y1 ck up3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xm10 y1 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down
xm11 z1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-up
xm12 z1 ck dn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm13 dn2 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm14 q1b z1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives second flop
xm15 q1b ck dn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm16 dn3 z1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack

* JOHNSON PAIR AND MODULUS FLOP
xsecond vdd vss ck q1b q2b presc_flop
xthird vdd vss ck q2 q3 presc_flop

* LOOP INVERTER AND OUTPUT DRIVER
xm17 q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ critical loop, 1.6 GHz at ss
xm18 q2 q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ critical loop, 1.6 GHz at ss
xm19 out q2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ counter clock tree, d early enough with doubled wires
xm20 out q2b vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 nf=1 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ counter clock tree, d early enough with doubled wires

* WIRE LOADS
cw_up1 up1 vss {wire_scale*0.5f}
cw_up2 up2 vss {wire_scale*0.5f}
cw_up3 up3 vss {wire_scale*0.5f}
cw_dn1 dn1 vss {wire_scale*0.5f}
cw_dn2 dn2 vss {wire_scale*0.5f}
cw_dn3 dn3 vss {wire_scale*0.5f}
cw_x1 x1 vss {wire_scale*1f}
cw_y1 y1 vss {wire_scale*1f}
cw_z1 z1 vss {wire_scale*1f}
cw_q1b q1b vss {wire_scale*2f}
cw_q2b q2b vss {wire_scale*2f}
cw_q2 q2 vss {wire_scale*3f} $ 30 um to both flops
cw_q3 q3 vss {wire_scale*2f}
cw_mc mc vss {wire_scale*2f} $ route in the top level
cw_ck ck vss {wire_scale*3f} $ across three flops
cw_out out vss {wire_scale*2f} $ route in the top level
.ends

.subckt presc_flop vdd vss ck d q

* P LATCH
xm1 up1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xm2 x ck up1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down
xm4 up2 x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xm5 y ck up2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xm6 y x vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down

* N LATCH
xm7 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-up
xm8 z ck dn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm9 dn1 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm10 q z vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output pull-up
xm11 q ck dn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm12 dn2 z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack

* WIRE LOADS
cw_up1 up1 vss {wire_scale*0.5f}
cw_x x vss {wire_scale*1f}
cw_up2 up2 vss {wire_scale*0.5f}
cw_y y vss {wire_scale*1f}
cw_z z vss {wire_scale*1f}
cw_dn1 dn1 vss {wire_scale*0.5f}
cw_dn2 dn2 vss {wire_scale*0.5f}
.ends
