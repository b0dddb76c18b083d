.subckt vreg_inv vdd vss in out
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
cw_out out vss {wire_scale*1f} $ local
.ends vreg_inv

* A timer input ramps slowly, so the first inverter is long to keep its crowbar current small.
.subckt vreg_slow_inv vdd vss in out
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little crowbar current
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little crowbar current
cw_out out vss {wire_scale*1f} $ local
.ends vreg_slow_inv

.subckt vreg vdd vss en vreg pgood

* ENABLE
xenable vdd vss en enb vreg_inv

* BANDGAP CORE
* Q1 and eight repeated Q8 units run at the same current, so R1 carries the delta-VBE of a 1 to 8 ratio. The
* pnp's model sits outside the kit's process corners: ss and ff move the core only through temperature, and the
* resistor corner and temperature are the spread that is simulated.
xq1 vss vss bg_a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit
xq8_0 vss vss bg_c sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units
xq8_1 vss vss bg_c sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units
xq8_2 vss vss bg_c sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units
xq8_3 vss vss bg_c sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units
xq8_4 vss vss bg_c sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units
xq8_5 vss vss bg_c sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units
xq8_6 vss vss bg_c sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units
xq8_7 vss vss bg_c sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units
xr1 bg_b bg_c vss sky130_fd_pr__res_high_po w=1.41 l=46 $ delta-VBE over R1 sets about 5 uA a branch
xr2a bg_x bg_a vss sky130_fd_pr__res_high_po w=1.41 l=284 $ R2, unit branch; sets the PTAT share for a flat level
xr2b bg_x bg_b vss sky130_fd_pr__res_high_po w=1.41 l=284 $ R2, eight-unit branch
* Ra over Rb lifts the core's 1.2 V class level to 1.50 V at bg_out
xra bg_out bg_x vss sky130_fd_pr__res_high_po w=1.41 l=92 $ scale to 1.50 V
xrb0 bg_x bg_rb vss sky130_fd_pr__res_high_po w=1.41 l=220 $ scale to 1.50 V
xrb1 bg_rb vss vss sky130_fd_pr__res_high_po w=1.41 l=220 $ scale to 1.50 V

* BANDGAP AMPLIFIER
* The tail copies the core's own current, so the loads run at the output device's current density at every corner
* and the amplifier's systematic offset stays small.
xmbg_tail bg_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one reference current, about 12 uA
* The pair senses bg_a and bg_b themselves, where the delta-VBE is whole, so its noise reaches bg_out with the least
* gain. The low threshold leaves the tail its drain voltage with VBE at 0.55 V at 125 C.
xmbg_inp bg_mirror bg_b bg_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um for flicker
xmbg_inn bg_gate bg_a bg_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um for flicker
xmbg_load_d bg_mirror bg_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=11.58 ps=11.58 $ low threshold leaves the pair its drain voltage at -40 C
* The output side's load is 3% narrower, which gives the amplifier about 1 mV of offset of a known sign. With the
* core's branches carrying almost nothing, bg_a and bg_b sit equal and the amplifier would otherwise
* balance there on its own small offset (the operating point found that state at ff_n40C_1v89_rc_high). The
* offset pulls bg_gate down from that state instead, and its PTAT part is trimmed out by R2.
xmbg_load_m bg_gate bg_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.85 l=2 nf=1 ad=1.4065 as=1.4065 pd=11.28 ps=11.28 $ 3% short of the diode side
xmbg_out bg_out bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the loads' current density, so the amplifier sits balanced
xcbg_miller bg_out bg_gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Miller compensation
xcbg_out bg_out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ output pole
xmbg_off bg_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disable

* BANDGAP START-UP
* While bg_x is low the kick device pulls the output device's gate down. Once the core runs, bg_x holds the
* sense device on and the kick off.
xmsu_pull su_kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xmsu_sense su_kick bg_x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases the kick with bg_x above 0.6 V
xmsu_hold su_kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no kick when disabled
xmsu_kick bg_gate su_kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak kick, a few uA

* REGULATOR BIAS
* Copies of the bandgap's output device bias the error amplifier and the bleed, so none of it draws on the IP's
* bias block and all of it waits for the core.
xmbias_copy bias_n bg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the output device, about 12 uA
xmbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror reference
xmbias_off bias_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disable
* The bandgap amplifier's noise rides on bg_gate into every copy, and through the second stage's tail it reached vreg
* at about 2 nV/sqrt(Hz). An RC at 12 kHz takes it off the regulator's mirrors. The fast start shorts its resistor,
* so the mirrors follow the core while it starts.
xrbias0 bias_n bias_f1 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ a quarter of 4 MOhm
xrbias1 bias_f1 bias_f2 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ a quarter of 4 MOhm
xrbias2 bias_f2 bias_f3 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ a quarter of 4 MOhm
xrbias3 bias_f3 bias_f vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ a quarter of 4 MOhm
xcbias bias_f vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, 12 kHz with 4 MOhm
xmbias_fast bias_f fast_on bias_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the bias filter during the fast start

* FILTER
* The reference is filtered to about 170 Hz so that the bandgap's noise stays off vreg. The fast-start switch
* shorts the filter resistor until the start timer runs out.
xrf0 bg_out rf1 vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ one tenth of 16 MOhm
xrf1 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ one tenth of 16 MOhm
xrf2 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ one tenth of 16 MOhm
xrf3 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ one tenth of 16 MOhm
xrf4 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ one tenth of 16 MOhm
xrf5 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ one tenth of 16 MOhm
xrf6 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ one tenth of 16 MOhm
xrf7 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ one tenth of 16 MOhm
xrf8 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ one tenth of 16 MOhm
xrf9 rf9 ref vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ one tenth of 16 MOhm
xcf0 ref vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ 15 pF, stacked with xcf1
xcf1 ref vss sky130_fd_pr__cap_mim_m3_2 w=86 l=86 $ 15 pF over xcf0
xcf2 ref vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ 15 pF, stacked with xcf3
xcf3 ref vss sky130_fd_pr__cap_mim_m3_2 w=86 l=86 $ 15 pF over xcf2
* The series resistor puts a zero on the bandgap's loop while the switch hangs the filter capacitor on its output.
xrfast bg_out fast_in vss sky130_fd_pr__res_high_po w=1.41 l=12 $ 2.8 kOhm, damps the bandgap with the filter on it
xmfast ref fast_b fast_in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast start, about 1 kOhm

* ERROR AMPLIFIER, FIRST STAGE
* A low-gain first stage with resistor loads sets the noise, and the second stage's small current sets the
* transconductance that the compensation capacitor has to hold.
xmea_tail0 ea_tail bias_f vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten times the reference
xmea_tail1 ea_tail bias_f vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten times the reference
xmea_inp ea_out_ref ref ea_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 m=120 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1200 um at 120 uA a side, deep in weak inversion for the most gm
xmea_inn ea_out_fb vreg ea_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 m=120 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1200 um at 120 uA a side, deep in weak inversion for the most gm
xrea_ref vdd ea_out_ref vss sky130_fd_pr__res_high_po w=1.41 l=12 $ 3 kOhm load
xrea_fb vdd ea_out_fb vss sky130_fd_pr__res_high_po w=1.41 l=12 $ 3 kOhm load

* ERROR AMPLIFIER, SECOND STAGE
xmeb_tail eb_tail bias_f vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four reference currents
xmeb_inp eb_mirror ea_out_fb eb_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small current for the compensation, 80 um for flicker
xmeb_inn pass_gate ea_out_ref eb_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small current for the compensation, 80 um for flicker
xmeb_load_d eb_mirror eb_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, saturated within 0.1 V of vdd
xmeb_load_m pass_gate eb_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, saturated within 0.1 V of vdd
xcc0 pass_gate vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ 15 pF dominant pole, stacked with xcc1
xcc1 pass_gate vss sky130_fd_pr__cap_mim_m3_2 w=86 l=86 $ 15 pF over xcc0
xcc2 pass_gate vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ 15 pF dominant pole, stacked with xcc3
xcc3 pass_gate vss sky130_fd_pr__cap_mim_m3_2 w=86 l=86 $ 15 pF over xcc2
xcc4 pass_gate vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ 15 pF dominant pole, stacked with xcc5
xcc5 pass_gate vss sky130_fd_pr__cap_mim_m3_2 w=86 l=86 $ 15 pF over xcc4
xcc6 pass_gate vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ 15 pF dominant pole, stacked with xcc7
xcc7 pass_gate vss sky130_fd_pr__cap_mim_m3_2 w=86 l=86 $ 15 pF over xcc6
xmpass_off pass_gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ disable
xmeb_off eb_mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disable, mirror off

* PASS DEVICE
* A follower on the native nfet rather than a pfet: the supply reaches vreg only through its drain conductance,
* so it rejects ripple up to 50 MHz without the 250 to 500 pF that a pfet in triode at 0.21 V of headroom needs.
* Its threshold keeps the gate under vdd: at ss and -40 C with 1.71 V it needs 1.62 V at 2.5 mA.
xmpass vdd pass_gate vreg vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1 m=160 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1600 um, gate 0.1 V under vdd at 2.5 mA, ss and -40 C
xmbleed vreg bias_f vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the follower on with no load
xmvreg_off vreg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharge when disabled

* LOAD CAPACITOR
* 30 pF, cap_mim_m3_2 stacked over cap_mim_m3_1 on one footprint of 86 x 86 um (7400 um2).
xcl0 vreg vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ 15 pF, stacked with xcl1
xcl1 vreg vss sky130_fd_pr__cap_mim_m3_2 w=86 l=86 $ 15 pF over xcl0

* START TIMER AND POWER GOOD
* Two RC ramps from vdd in series: the first ends the fast start once the core has settled, and the second raises
* pgood after vreg has followed the reference. The first is held reset while the start-up kick is on, so it times
* a running core.
xrt0 vdd t_r1 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ a quarter of 1 MOhm
xrt1 t_r1 t_r2 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ a quarter of 1 MOhm
xrt2 t_r2 t_r3 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ a quarter of 1 MOhm
xrt3 t_r3 t_ramp vss sky130_fd_pr__res_high_po w=0.35 l=250 $ a quarter of 1 MOhm
xct t_ramp vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7 pF, fast start ends 2.6 to 4.8 us after en
xmt_rst t_ramp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset when disabled
xmt_kick t_ramp su_kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset while the core starts
xt_sense_fast vdd vss t_ramp fast_on vreg_slow_inv
xt_buf_fast vdd vss fast_on fast_b vreg_inv
xmt_on2 t_top2 fast_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second ramp after the fast start
xrt4 t_top2 t_r5 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ a quarter of 1 MOhm
xrt5 t_r5 t_r6 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ a quarter of 1 MOhm
xrt6 t_r6 t_r7 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ a quarter of 1 MOhm
xrt7 t_r7 t_ramp2 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ a quarter of 1 MOhm
xct2 t_ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.5 pF, pgood about 2 us after the fast start
xmt_rst2 t_ramp2 fast_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held low until the fast start ends
xt_sense_good vdd vss t_ramp2 good_b vreg_slow_inv
xt_out vdd vss good_b pgood vreg_inv

* WIRE LOADS
cw_bg_a bg_a vss {wire_scale*2f} $ local
cw_bg_b bg_b vss {wire_scale*2f} $ local
cw_bg_c bg_c vss {wire_scale*3f} $ across the pnp array
cw_bg_x bg_x vss {wire_scale*3f} $ local
cw_bg_tail bg_tail vss {wire_scale*1f} $ local
cw_bg_mirror bg_mirror vss {wire_scale*1f} $ local
cw_bg_gate bg_gate vss {wire_scale*5f} $ to the copies
cw_bg_out bg_out vss {wire_scale*5f} $ to the filter
cw_su_kick su_kick vss {wire_scale*1f} $ local
cw_bias_n bias_n vss {wire_scale*2f} $ local
cw_bias_f bias_f vss {wire_scale*5f} $ to the tails
cw_ref ref vss {wire_scale*5f} $ to the error amplifier
cw_fast_in fast_in vss {wire_scale*1f} $ local
cw_ea_tail ea_tail vss {wire_scale*2f} $ local
cw_ea_out_ref ea_out_ref vss {wire_scale*2f} $ local
cw_ea_out_fb ea_out_fb vss {wire_scale*2f} $ local
cw_eb_tail eb_tail vss {wire_scale*1f} $ local
cw_eb_mirror eb_mirror vss {wire_scale*1f} $ local
cw_pass_gate pass_gate vss {wire_scale*10f} $ along the pass device
cw_vreg vreg vss {wire_scale*20f} $ to the ring
cw_t_ramp t_ramp vss {wire_scale*2f} $ local
cw_t_ramp2 t_ramp2 vss {wire_scale*2f} $ local
cw_good_b good_b vss {wire_scale*1f} $ local
cw_pgood pgood vss {wire_scale*10f} $ to the logic

.ends vreg
