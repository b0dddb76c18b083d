.subckt vco_stage vdd vss in out vctrl pbias band3 band2 band1 band0

* STARVED INVERTER
* The cell runs from the regulator (1.455 to 1.545 V), so every device is sized for that level. The starving devices
* are long for flicker. The switching nfet carries the edge from the down node's charge, so its own flicker sets the
* ring's phase noise (doc/notes/jitter.md): it is twice minimum length, which quarters that noise. The rising edge
* is the slow one at 1.455 V, cold and slow (doc/notes/ring.md), which sets the pfets' widths.
xmps up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=340 l=0.5 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44 $ band 0 at ss_n40C_1v71, long for low flicker
xmp out in up vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06 $ band 0 speed; twelve fingers, six drains
xmn out in down vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ flicker; three fingers of the 5 um bin
xmnc down vctrl vss vss sky130_fd_pr__nfet_01v8 w=71.5 l=0.5 nf=11 ad=11.31 as=11.31 pd=81.48 ps=81.48 $ gain, long for flicker
* The always-on leg keeps the ring running when the pump holds vctrl at ground. Its gate is on the cell's vdd,
* which is vreg.
xmna down vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ floor current

* BAND CAPACITORS
* The drawn ring's wiring and the units' bottom plates load every band alike and keep the step from band 0 to band 1
* inside a band's tuning range, so the stage has no fixed unit.
* An off switch node is held to its stage output by a pfet on the band bit, so it follows out inside the rails and
* settles within a few cycles. A hold to vdd clamps the node's upper swing on its own drain junction instead. The
* hold sits across the units, where its resistance hardly changes the load, so it is minimum size for its gate and
* junction load.
xc3_0 out sw3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xc3_1 out sw3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xc3_2 out sw3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xc3_3 out sw3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xc3_4 out sw3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xc3_5 out sw3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xc3_6 out sw3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xc3_7 out sw3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xms3_0 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_1 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_2 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_3 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_4 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_5 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_6 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms3_7 sw3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh3 out band3 sw3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load
xc2_0 out sw2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xc2_1 out sw2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xc2_2 out sw2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xc2_3 out sw2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xms2_0 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms2_1 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms2_2 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms2_3 sw2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh2 out band2 sw2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load
xc1_0 out sw1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xc1_1 out sw1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xms1_0 sw1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xms1_1 sw1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh1 out band1 sw1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load
xc0_0 out sw0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=2 $ unit, 3.6 um wide for the low band at ff
xms0_0 sw0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit switch
xmh0 out band0 sw0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold, minimum for its gate load

.ends vco_stage

.subckt vco vdd vss vctrl band3 band2 band1 band0 out

* BIAS
* The branch draws a DC current, so its nfets are kept at about a tenth of a stage's legs. A 0.5 um pfet is about a
* fifth as strong as an nfet of its size, so pbias sits 0.07 to 0.36 V above vss over the corners and the starving
* pfets run near full drive, with pbias falling as vctrl rises.
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1/17 of a stage's pfet
xmbc pbias vctrl vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ 1/11 of a stage's leg
xmba pbias vdd vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.5 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ 1/9 of a stage's leg
xcbias vdd pbias sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds pbias against kickback

* RING
* The third ring node is the output, so vcobuf must keep its input small.
xs1 vdd vss out ring1 vctrl pbias band3 band2 band1 band0 vco_stage
xs2 vdd vss ring1 ring2 vctrl pbias band3 band2 band1 band0 vco_stage
xs3 vdd vss ring2 out vctrl pbias band3 band2 band1 band0 vco_stage

.ends vco
