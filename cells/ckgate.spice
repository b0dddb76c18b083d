.subckt ckgate_flop vdd vss d ck ckb reset q
* MASTER
xmaster_pass_n d ckb master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass
xmaster_pass_p d ck master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass
xmaster_nor_p1 master_nor reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xmaster_nor_p2 master_b master master_nor vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xmaster_nor_n1 master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmaster_nor_n2 master_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmaster_keep_p1 master_keep_p master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmaster_keep_p2 master ckb master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmaster_keep_n2 master ck master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmaster_keep_n1 master_keep_n master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* SLAVE
xslave_pass_n master_b ck slave vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ clock to output
xslave_pass_p master_b ckb slave vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ clock to output
xslave_nor_p1 slave_nor reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xslave_nor_p2 q slave slave_nor vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xslave_nor_n1 q slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ clock to output
xslave_nor_n2 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xslave_keep_p1 slave_keep_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xslave_keep_p2 slave ck slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xslave_keep_n2 slave ckb slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xslave_keep_n1 slave_keep_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* WIRES
cw_master master vss {wire_scale*1f} $ local
cw_master_b master_b vss {wire_scale*1f} $ local
cw_slave slave vss {wire_scale*1f} $ local
cw_q q vss {wire_scale*2f} $ to next stage
.ends

.subckt ckgate vdd vss ck en rst_n out
* CLOCK PHASES
* The latch closes on ck itself and the flip-flops launch on ckd, two inverters later, so sync2
* never changes while the latch is open during a high phase.
xckb_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ light load on ck
xckb_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ light load on ck
xckd_n ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both flops
xckd_p ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both flops
xckdb_n ckdb ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both flops
xckdb_p ckdb ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both flops

* RESET
* rst_n clears only sync1 at once. sync2 and the latch follow through the clocked path, so gate_on
* still changes only after a ck fall. The delayed clear covers a stopped clock at power-up, and it
* asserts about RC_DELAY after rst_n falls, long after the clocked path has cleared a running gate.
xreset_n reset rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xreset_p reset rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* DELAYED CLEAR
xclear_r reset clear_wait vss sky130_fd_pr__res_high_po w=0.35 l=60 $ sets the clear delay with xclear_c
xclear_c clear_wait vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ sets the clear delay with xclear_r
xclear_dump clear_wait rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ full delay again after a short release
xclear_nand_p1 clear_late_b clear_wait vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclear_nand_p2 clear_late_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclear_nand_n1 clear_late_b clear_wait clear_nand vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclear_nand_n2 clear_nand reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclear_late_n clear_late clear_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclear_late_p clear_late clear_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* SYNCHRONISER
* From a ck rise to gate_on takes about 670 ps at ss_125C_1v71, so en must stay still while ck runs
* above 1.5 GHz.
xsync1 vdd vss en ckd ckdb reset sync1 ckgate_flop
xsync2 vdd vss sync1 ckd ckdb clear_late sync2 ckgate_flop

* ENABLE LATCH
xlatch_pass_n sync2 ckb hold vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ quick once ck falls
xlatch_pass_p sync2 ck hold vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ quick once ck falls
xlatch_nand_p1 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches stack
xlatch_nand_p2 hold_b clear_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches stack
xlatch_nand_n1 hold_b hold latch_nand vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xlatch_nand_n2 latch_nand clear_late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xlatch_keep_p1 latch_keep_p hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xlatch_keep_p2 hold ckb latch_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xlatch_keep_n2 hold ck latch_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xlatch_keep_n1 latch_keep_n hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xgate_on_n gate_on hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the gate
xgate_on_p gate_on hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the gate

* GATE
* ck sits on the nfet next to the output so the clock edge, not the enable, sets the timing.
xgate_n1 gated_b ck gate_nand vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xgate_n2 gate_nand gate_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xgate_p1 gated_b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ balances the stack
xgate_p2 gated_b gate_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ balances the stack

* OUTPUT DRIVER
xgated_n gated gated_b vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ fan-out three, duty balance
xgated_p gated gated_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ fan-out three
xdrive_n drive_b gated vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 nf=2 ad=0.6235 as=1.247 pd=4.88 ps=9.76 $ fan-out three
xdrive_p drive_b gated vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=2 ad=1.5225 as=3.045 pd=11.08 ps=22.16 $ fan-out three
xout_n out drive_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 100 fF in 60 ps with the lvt leg
xout_p out drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.15 nf=4 ad=3.9875 as=5.9812 pd=28.66 ps=42.99 $ 100 fF in 60 ps
xout_lvt out drive_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds out low in a supply ramp

* WIRES
cw_ck ck vss {wire_scale*2f} $ gate and first inverter
cw_en en vss {wire_scale*1f} $ local
cw_rst_n rst_n vss {wire_scale*2f} $ reset inverter and dump
cw_ckb ckb vss {wire_scale*2f} $ latch
cw_ckd ckd vss {wire_scale*3f} $ both flops
cw_ckdb ckdb vss {wire_scale*3f} $ both flops
cw_reset reset vss {wire_scale*3f} $ sync1, resistor and clear NAND
cw_clear_late_b clear_late_b vss {wire_scale*1f} $ local
cw_clear_late clear_late vss {wire_scale*2f} $ sync2
cw_hold hold vss {wire_scale*1f} $ local
cw_hold_b hold_b vss {wire_scale*1f} $ local
cw_gate_on gate_on vss {wire_scale*1f} $ local
cw_gated_b gated_b vss {wire_scale*1f} $ local
cw_gated gated vss {wire_scale*1f} $ local
cw_drive_b drive_b vss {wire_scale*2f} $ driver input
cw_out out vss {wire_scale*5f} $ to the pin
.ends
