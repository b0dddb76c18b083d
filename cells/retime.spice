.subckt retime vdd vss d ck bypass fb

* RETIMING FLOP
xflop vdd vss ck d sampled retime_flop

* BYPASS MULTIPLEXER
* NAND-NAND form, so with bypass held static fb follows one input with no hazard
xm1 bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select
xm2 bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select
xm3 retimedb sampled vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND2, short retimed path
xm4 retimedb bypassb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND2
xm5 retimedb sampled dn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xm6 dn1 bypassb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xm7 directb d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2
xm8 directb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2
xm9 directb d dn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm10 dn2 bypass vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm11 fb retimedb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 15 fF detector load, little supply push
xm12 fb directb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 15 fF detector load
xm13 fb retimedb dn3 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two-high stack
xm14 dn3 directb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two-high stack

* WIRE LOADS
cw_sampled sampled vss {wire_scale*1f}
cw_bypassb bypassb vss {wire_scale*1f}
cw_retimedb retimedb vss {wire_scale*1f}
cw_directb directb vss {wire_scale*1f}
cw_dn1 dn1 vss {wire_scale*0.5f}
cw_dn2 dn2 vss {wire_scale*0.5f}
cw_dn3 dn3 vss {wire_scale*0.5f}
cw_fb fb vss {wire_scale*2f} $ route to the detector is in its load
.ends

.subckt retime_flop vdd vss ck d q

* P LATCH
xm1 up1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the setup time
xm2 x ck up1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the setup time
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ wins against the stack on slow data
xm4 up2 x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the setup time
xm5 y ck up2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the setup time
xm6 y x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down

* N LATCH
xm7 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ settles z before the edge
xm8 z ck dn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm9 dn1 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm10 q z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short retimed path
xm11 q ck dn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xm12 dn2 z vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack

* WIRE LOADS
cw_up1 up1 vss {wire_scale*0.5f}
cw_x x vss {wire_scale*1f}
cw_up2 up2 vss {wire_scale*0.5f}
cw_y y vss {wire_scale*1f}
cw_z z vss {wire_scale*1f}
cw_dn1 dn1 vss {wire_scale*0.5f}
cw_dn2 dn2 vss {wire_scale*0.5f}
.ends
