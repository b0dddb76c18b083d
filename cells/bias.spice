.subckt bias_inv vdd vss in out
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
cw_out out vss {wire_scale*1f} $ local
.ends bias_inv

.subckt bias_nor2 vdd vss a b out
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xmna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
cw_mid mid vss {wire_scale*1f} $ local
cw_out out vss {wire_scale*1f} $ local
.ends bias_nor2

.subckt bias_switch vdd vss in out sel selb
xmn out sel in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mid-rail pass
xmp out selb in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mid-rail pass
.ends bias_switch

.subckt bias vdd vss en vsel1 vsel0 iref ibop vpre

* ENABLE
xenable vdd vss en enb bias_inv

* BETA MULTIPLIER
xmbeta_n1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, moderate inversion
xmbeta_n2_0 pb nb degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units set the ratio
xmbeta_n2_1 pb nb degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units set the ratio
xmbeta_n2_2 pb nb degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units set the ratio
xmbeta_n2_3 pb nb degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units set the ratio
xrbeta0 degen beta_mid vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ two segments set about 5 uA
xrbeta1 beta_mid vss vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ two segments set about 5 uA
xmbeta_p1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
xmbeta_p2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror

* START-UP AND DISABLE
* The kick device pulls pb towards vss while nb is low, so the zero-current state cannot hold.
* It must not bridge pb to nb: the two diodes in series then carry almost nothing at ss and -40 C, and that state held.
xmstart_pull kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xmstart_sense kick nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so kick is released at ff and -40 C
xmstart_hold kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no kick when disabled
xmstart_kick pb kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick current
xmoff_nb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disable
xmoff_pb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disable

* LADDER
xrladder0 tap1 vss vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ 0.1 VDD a segment
xrladder1 tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ 0.1 VDD a segment
xrladder2 tap3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ 0.1 VDD a segment
xrladder3 tap4 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ 0.1 VDD a segment
xrladder4 tap5 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ 0.1 VDD a segment
xrladder5 tap6 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ 0.1 VDD a segment
xrladder6 tap7 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ 0.1 VDD a segment
xrladder7 tap8 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ 0.1 VDD a segment
xrladder8 tap9 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ 0.1 VDD a segment
xrladder9 vdd tap9 vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ 0.1 VDD a segment

* PUMP REFERENCE
xmref_tail ref_tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmref_inp ref_load tap1 ref_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the tail above 0.1 VDD
xmref_inn ref_gate vr ref_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the tail above 0.1 VDD
xmref_load_d ref_load ref_load vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the pair saturated
xmref_load_m ref_gate ref_load vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the pair saturated
xcref ref_gate vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ dominant pole
xmref_follow pv ref_gate vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the load diode voltage
xrref0 vr ref_a vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ Rref is four ladder segments
xrref1 ref_a ref_b vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ Rref is four ladder segments
xrref2 ref_b ref_c vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ Rref is four ladder segments
xrref3 ref_c vss vss sky130_fd_pr__res_high_po w=1.41 l=37.8 $ Rref is four ladder segments
xmref_diode pv pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for the output drain swing
xmref_out iref pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for the output drain swing
xmoff_gate ref_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disable
xmoff_pv pv en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disable

* OPAMP BIAS
xmibop ibop pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a beta unit

* PRESET SELECT
xinv_sel1 vdd vss vsel1 vsel1b bias_inv
xinv_sel0 vdd vss vsel0 vsel0b bias_inv
xdec_low vdd vss vsel1 vsel0 sel_low bias_nor2
xdec_high vdd vss vsel1b vsel0 sel_high bias_nor2
xinv_low vdd vss sel_low sel_lowb bias_inv
xinv_high vdd vss sel_high sel_highb bias_inv
xmux_low vdd vss tap4 vmux sel_low sel_lowb bias_switch
xmux_mid vdd vss tap5 vmux vsel0 vsel0b bias_switch
xmux_high vdd vss tap6 vmux sel_high sel_highb bias_switch

* PRESET BUFFER
* The buffer charges C1 through R1 during preset, so its output resistance must stay well under R1.
xmbuf_tail0 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_tail1 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_tail2 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_tail3 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_tail4 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_tail5 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_tail6 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_tail7 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_tail8 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_tail9 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_tail10 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_tail11 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one beta unit
xmbuf_inp buf_load vmux buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide for transconductance
xmbuf_inn vpre vpre buf_tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide for transconductance
xmbuf_load_d buf_load buf_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for 0.6 VDD
xmbuf_load_m vpre buf_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for 0.6 VDD
xcbuf vpre vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ stable with preset open

* WIRE LOADS
cw_nb nb vss {wire_scale*3f} $ across the block
cw_pb pb vss {wire_scale*3f} $ across the block
cw_degen degen vss {wire_scale*1f} $ local
cw_beta_mid beta_mid vss {wire_scale*1f} $ local
cw_kick kick vss {wire_scale*1f} $ local
cw_ref_tail ref_tail vss {wire_scale*1f} $ local
cw_ref_load ref_load vss {wire_scale*1f} $ local
cw_ref_gate ref_gate vss {wire_scale*2f} $ local
cw_vr vr vss {wire_scale*2f} $ local
cw_ref_a ref_a vss {wire_scale*1f} $ local
cw_ref_b ref_b vss {wire_scale*1f} $ local
cw_ref_c ref_c vss {wire_scale*1f} $ local
cw_pv pv vss {wire_scale*2f} $ local
cw_iref iref vss {wire_scale*10f} $ to the pump
cw_ibop ibop vss {wire_scale*10f} $ to the pump
cw_tap1 tap1 vss {wire_scale*2f} $ local
cw_tap2 tap2 vss {wire_scale*1f} $ local
cw_tap3 tap3 vss {wire_scale*1f} $ local
cw_tap4 tap4 vss {wire_scale*2f} $ local
cw_tap5 tap5 vss {wire_scale*2f} $ local
cw_tap6 tap6 vss {wire_scale*2f} $ local
cw_tap7 tap7 vss {wire_scale*1f} $ local
cw_tap8 tap8 vss {wire_scale*1f} $ local
cw_tap9 tap9 vss {wire_scale*1f} $ local
cw_vsel1b vsel1b vss {wire_scale*1f} $ local
cw_vsel0b vsel0b vss {wire_scale*1f} $ local
cw_vmux vmux vss {wire_scale*2f} $ local
cw_buf_tail buf_tail vss {wire_scale*1f} $ local
cw_buf_load buf_load vss {wire_scale*1f} $ local
cw_vpre vpre vss {wire_scale*10f} $ to the pump

.ends bias
