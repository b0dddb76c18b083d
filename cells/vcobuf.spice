.subckt vcobuf vdd vss in ck ckout

* INPUT STAGE
* Kept small because it loads the ring node and sees its slow edges
xmn1 a in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light ring load
xmp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ balanced threshold

* SHARED DRIVER
xmn2 b a vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ fanout 2.5
xmp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ fanout 2.5

* DIVIDER CLOCK
xmn3 ck b vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 18 fF, slow corner
xmp3 ck b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 18 fF, slow corner

* OUTPUT GATE CLOCK
xmn4 ckout b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 fF load
xmp4 ckout b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 15 fF load

* WIRE LOADS
cw_a a vss {wire_scale*1f} $ local
cw_b b vss {wire_scale*2f} $ two branches
cw_ck ck vss {wire_scale*2f} $ local, route in load
cw_ckout ckout vss {wire_scale*2f} $ local, route in load

.ends vcobuf
