.subckt vcobuf vdd vreg vss in ck ckout

* INPUT STAGE ON VREG
* Kept small because it loads the ring node. The ring's edges take a large part of its period, so the stage's
* threshold against vreg/2 sets most of vcobuf's duty shift. These sizes keep it near neutral on the ring's edges.
xmn1 a in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light ring load, threshold for the ring's edges
xmp1 a in vreg vreg sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ light ring load, threshold for the ring's edges

* SECOND PHASE ON VREG
xmn5 ab a vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ sets the shifter's duty
xmp5 ab a vreg vreg sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ matches the input stage

* LEVEL SHIFTER
* Both sides are pulled up by a pfet on their own phase as well as by the cross-coupled pair, so each output edge
* follows its own input edge and the duty cycle is kept. With its gate at vreg such a pfet sits 0.2 to 0.4 V from
* its source, under its threshold, so it leaks under 0.3 uA. No device reaches back from vdd into vreg.
xmnl sl a vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ pulls down against the phase pfet
xmnr sr ab vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ pulls down against the phase pfet
xmdl sl a vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ rise as fast as the fall
xmdr sr ab vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ rise as fast as the fall
xmxl sl sr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the high side at vdd
xmxr sr sl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the high side at vdd

* SHARED DRIVER
xmn2 b sr vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ fanout 2.3
xmp2 b sr vdd vdd sky130_fd_pr__pfet_01v8 w=8.1 l=0.15 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 $ fanout 2.3

* DIVIDER CLOCK
* Sized for 10 to 90% edges under 60 ps at the prescaler's and retiming flop's pins with their route at ss_125C_1v71
xmn3 ck b vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ edges under 60 ps
xmp3 ck b vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=0.15 nf=1 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ edges under 60 ps

* OUTPUT GATE CLOCK
xmn4 ckout b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 fF load
xmp4 ckout b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 15 fF load

* WIRE LOADS
cw_a a vss {wire_scale*1f} $ local
cw_ab ab vss {wire_scale*1f} $ local
cw_sl sl vss {wire_scale*1f} $ local
cw_sr sr vss {wire_scale*1f} $ local
cw_b b vss {wire_scale*2f} $ two branches
cw_ck ck vss {wire_scale*2f} $ local, route in load
cw_ckout ckout vss {wire_scale*2f} $ local, route in load

.ends vcobuf
