.subckt vco_stage vdd vss in out vctrl pbias band3 band2 band1 band0

* STARVED INVERTER
* The starving devices are long for flicker. The switching nfet carries the edge from the down node's charge, so
* its own flicker sets the ring's phase noise (doc/notes/jitter.md): it is twice minimum length, which quarters that
* noise, and its width and the starving current were raised to win back the speed of band 0.
xmps up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ long for low flicker
xmp out in up vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ band 0 speed; four fingers, two drains
xmn out in down vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ flicker; two fingers, drain shared
xmnc down vctrl vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ gain, long for flicker
* The always-on leg keeps the ring running when the pump holds vctrl at ground.
xmna down vdd vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.5 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ floor current

* BAND CAPACITORS
* The drawn ring's wiring and the units' bottom plates load every band alike and keep the step from band 0 to band 1
* inside a band's tuning range, so the stage has no fixed unit.
* An off switch node is held to its stage output by a pfet on the band bit, so it follows out inside the rails and
* settles within a few cycles. A hold to vdd clamps the node's upper swing on its own drain junction instead. The
* hold sits across the units, where its resistance hardly changes the load, so it is minimum size for its gate and
* junction load.
xc3_0 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xc3_1 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xc3_2 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xc3_3 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xc3_4 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xc3_5 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xc3_6 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xc3_7 out sw3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xms3_0 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_1 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_2 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_3 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_4 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_5 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_6 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_7 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh3 out band3 sw3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load
xc2_0 out sw2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xc2_1 out sw2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xc2_2 out sw2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xc2_3 out sw2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xms2_0 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms2_1 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms2_2 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms2_3 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh2 out band2 sw2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load
xc1_0 out sw1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xc1_1 out sw1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xms1_0 sw1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms1_1 sw1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh1 out band1 sw1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load
xc0_0 out sw0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2 $ unit, 2.4 um wide for the low band at ff
xms0_0 sw0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh0 out band0 sw0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load

.ends vco_stage

.subckt vco vdd vss vctrl band3 band2 band1 band0 out

* BIAS
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ 1/4 of a stage
xmbc pbias vctrl vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 nf=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ 1/4 of a stage
xmba pbias vdd vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 1/4 of a stage
xcbias vdd pbias sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds pbias against kickback

* RING
* The third ring node is the output, so vcobuf must keep its input small.
xs1 vdd vss out ring1 vctrl pbias band3 band2 band1 band0 vco_stage
xs2 vdd vss ring1 ring2 vctrl pbias band3 band2 band1 band0 vco_stage
xs3 vdd vss ring2 out vctrl pbias band3 band2 band1 band0 vco_stage

.ends vco
