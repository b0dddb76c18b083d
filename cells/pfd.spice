.subckt pfd_inv vdd vss in out
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ balanced edges
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ balanced edges
.ends pfd_inv

* Input buffer, the same on ref and fb, so both stages see the same edge whatever drives the pin.
* The first threshold sits below VDD/2 on purpose: a 1 ns edge then starts the buffer early by about as much
* as the buffer's own delay grows with a slow input edge.
.subckt pfd_buffer vdd vss in out
xmfirst_p first in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ low threshold, wide against threshold mismatch
xmfirst_n first in vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ low threshold, wide against threshold mismatch
xmsecond_p second first vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a third of the first stage
xmsecond_n second first vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a third of the first stage
xmthird_p third second vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ taper
xmthird_n third second vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ taper
xfourth vdd vss third out pfd_inv
cw_first first vss {wire_scale*1f} $ local
cw_second second vss {wire_scale*1f} $ local
cw_third third vss {wire_scale*1f} $ local
.ends pfd_buffer

* Dynamic edge-triggered stage with static keepers. The armed node charges while the clock is low and the stage fires on the rising edge.
.subckt pfd_half vdd vss clock reset q fire_b

* ARMED NODE
xmarm_p1 arm_mid clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ charges while the clock is low
xmarm_p2 armed reset arm_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ blocked during reset
xmarm_n armed reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the keeper
xmarm_inv_p armed_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense
xmarm_inv_n armed_b armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper sense
xmarm_keep_p armed armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper against leakage at 125 C
xmarm_keep_n armed armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper against leakage at 125 C

* FIRING NODE
xmfire_p fire_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast reset edge
xmfire_n1 fire_b clock fire_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xmfire_n2 fire_mid armed vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xmfire_keep_p fire_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmfire_keep_n fire_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xout vdd vss fire_b q pfd_inv

cw_arm_mid arm_mid vss {wire_scale*0.5f} $ local
cw_armed armed vss {wire_scale*1f} $ local
cw_armed_b armed_b vss {wire_scale*1f} $ local
cw_fire_mid fire_mid vss {wire_scale*0.5f} $ local
.ends pfd_half

* Complementary driver. The upper path is two inverters and the lower one a pass gate and an inverter, so both outputs switch together.
.subckt pfd_driver vdd vss in out out_b
xinv_a vdd vss in in_b pfd_inv
xinv_b vdd vss in_b out pfd_inv
xmpass_n in vdd in_pass vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ matches an inverter delay
xmpass_p in vss in_pass vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches an inverter delay
xinv_c vdd vss in_pass out_b pfd_inv
xmkeep_np out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple aligns the edges
xmkeep_nn out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple aligns the edges
xmkeep_pp out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple aligns the edges
xmkeep_pn out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple aligns the edges
cw_in_b in_b vss {wire_scale*1f} $ local
cw_in_pass in_pass vss {wire_scale*1f} $ local
cw_out out vss {wire_scale*3f} $ to the pump
cw_out_b out_b vss {wire_scale*3f} $ to the pump
.ends pfd_driver

.subckt pfd vdd vss ref fb rst up upb dn dnb

* INPUT BUFFERS
xbuffer_ref vdd vss ref ref_sharp pfd_buffer
xbuffer_fb vdd vss fb fb_sharp pfd_buffer

* STATE
xhalf_up vdd vss ref_sharp reset q_up fire_b_up pfd_half
xhalf_dn vdd vss fb_sharp reset q_dn fire_b_dn pfd_half

* RESET PATH
xrst_inv vdd vss rst rst_b pfd_inv
* Both stages fired, or rst, drives reset high through the delay resistor.
xmres_p1 res_mid fire_b_up vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two in series
xmres_p2 reset_fast fire_b_dn res_mid vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two in series
xmres_p3 reset_fast rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static reset
xmres_n1 reset_fast fire_b_up res_nmid vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xmres_n2 reset_fast fire_b_dn res_nmid vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xmres_n3 res_nmid rst_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xrdelay reset_fast reset vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ sets the minimum pulse
xmdelay_cap vss reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay capacitance

* OUTPUTS
xdrive_up vdd vss q_up up upb pfd_driver
xdrive_dn vdd vss q_dn dn dnb pfd_driver

* WIRE LOADS
cw_ref_sharp ref_sharp vss {wire_scale*1f} $ local
cw_fb_sharp fb_sharp vss {wire_scale*1f} $ local
cw_rst_b rst_b vss {wire_scale*1f} $ local
cw_res_mid res_mid vss {wire_scale*0.5f} $ local
cw_res_nmid res_nmid vss {wire_scale*0.5f} $ local
cw_reset_fast reset_fast vss {wire_scale*1f} $ local
cw_reset reset vss {wire_scale*4f} $ to both stages
cw_fire_b_up fire_b_up vss {wire_scale*2f} $ to the reset gate
cw_fire_b_dn fire_b_dn vss {wire_scale*2f} $ to the reset gate
cw_q_up q_up vss {wire_scale*1f} $ local
cw_q_dn q_dn vss {wire_scale*1f} $ local

.ends pfd
