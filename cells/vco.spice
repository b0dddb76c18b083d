.subckt vco_stage vdd vss in out vctrl pbias band3 band2 band1 band0

* STARVED INVERTER
* Only the starving devices are long, because band 0 needs the switching pair at minimum length.
xmps up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ long for low flicker
xmp out in up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ band 0 speed
xmn out in down vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ band 0 speed
xmnc down vctrl vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.5 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ gain, long for flicker
* The always-on leg keeps the ring running when the pump holds vctrl at ground.
xmna down vdd vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.5 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ floor current

* BAND CAPACITORS
* The drawn ring's wiring and the units' bottom plates load every band alike and keep the step from band 0 to band 1
* inside a band's tuning range, so the stage has no fixed unit.
* An off switch node is held to its stage output by a pfet on the band bit, so it follows out inside the rails and
* settles within a few cycles. A hold to vdd clamps the node's upper swing on its own drain junction instead. The
* hold sits across the units, where its resistance hardly changes the load, so it is minimum size for its gate and
* junction load.
xc3_0 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xc3_1 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xc3_2 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xc3_3 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xc3_4 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xc3_5 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xc3_6 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xc3_7 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xms3_0 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_1 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_2 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_3 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_4 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_5 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_6 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_7 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh3 out band3 sw3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load
xc2_0 out sw2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xc2_1 out sw2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xc2_2 out sw2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xc2_3 out sw2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xms2_0 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms2_1 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms2_2 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms2_3 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh2 out band2 sw2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load
xc1_0 out sw1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xc1_1 out sw1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xms1_0 sw1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms1_1 sw1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh1 out band1 sw1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load
xc0_0 out sw0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
xms0_0 sw0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh0 out band0 sw0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load

.ends vco_stage

.subckt vco vdd vss vctrl band3 band2 band1 band0 out

* BIAS
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1/4 of a stage
xmbc pbias vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.5 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 $ 1/4 of a stage
xmba pbias vdd vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.5 nf=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ 1/4 of a stage
xcbias vdd pbias sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds pbias against kickback

* RING
* The third ring node is the output, so vcobuf must keep its input small.
xs1 vdd vss out ring1 vctrl pbias band3 band2 band1 band0 vco_stage
xs2 vdd vss ring1 ring2 vctrl pbias band3 band2 band1 band0 vco_stage
xs3 vdd vss ring2 out vctrl pbias band3 band2 band1 band0 vco_stage

.ends vco
