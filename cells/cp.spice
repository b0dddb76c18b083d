.subckt cp_inv vdd vss in out
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
cw_out out vss {wire_scale*1f} $ local
.ends cp_inv

* up group gate select
.subckt cp_gate_up vdd vss bias gate en en_b
xmpass_n gate en bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select
xmpass_p gate en_b bias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select
xmoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the group off
.ends cp_gate_up

* down group gate select
.subckt cp_gate_dn vdd vss bias gate en en_b
xmpass_n gate en bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select
xmpass_p gate en_b bias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select
xmoff gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the group off
.ends cp_gate_dn

* Two legs in parallel carry the unit current, and every code is scaled from their sum.
.subckt cp_leg vss nref unit
xmleg unit nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the iref diode
.ends cp_leg

.subckt cp vdd vss up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl

* UNIT CURRENT
xmref_in0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same device as a leg
xmref_in1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same device as a leg
xleg0 vss iref pref cp_leg
xleg1 vss iref pref cp_leg
* The up diode drains through a copy of the steering switch, so it sees the drain voltage of the sources.
xmref_up pref_drain pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one up unit
xmref_up_sw pref_drain vss pref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ current density of the steering switch

* CODE SELECT
xinv_icp0 vdd vss icp0 icp0_b cp_inv
xinv_icp1 vdd vss icp1 icp1_b cp_inv
xinv_icp2 vdd vss icp2 icp2_b cp_inv

* Every group follows the code alone, and frz drives no device. The logic holds the detector in reset while it
* freezes the pump, so up and dn stay low, the main groups stay biased and the release finds pref and vbn settled.
xsel_up_main0 vdd vss pref gate_up_main0 icp0 icp0_b cp_gate_up
xsel_dn_main0 vdd vss vbn gate_dn_main0 icp0 icp0_b cp_gate_dn
xsel_up_replica0 vdd vss pref gate_up_replica0 icp0 icp0_b cp_gate_up
xsel_dn_replica0 vdd vss vbn gate_dn_replica0 icp0 icp0_b cp_gate_dn
xsel_up_main1 vdd vss pref gate_up_main1 icp1 icp1_b cp_gate_up
xsel_dn_main1 vdd vss vbn gate_dn_main1 icp1 icp1_b cp_gate_dn
xsel_up_replica1 vdd vss pref gate_up_replica1 icp1 icp1_b cp_gate_up
xsel_dn_replica1 vdd vss vbn gate_dn_replica1 icp1 icp1_b cp_gate_dn
xsel_up_main2 vdd vss pref gate_up_main2 icp2 icp2_b cp_gate_up
xsel_dn_main2 vdd vss vbn gate_dn_main2 icp2 icp2_b cp_gate_dn
xsel_up_replica2 vdd vss pref gate_up_replica2 icp2 icp2_b cp_gate_up
xsel_dn_replica2 vdd vss vbn gate_dn_replica2 icp2 icp2_b cp_gate_dn

* MAIN SOURCES
* Every group is built of repeated unit devices because wide devices carry less current per micron.
xmup_main_base_0 source_up pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_main_base_1 source_up pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_main_base_2 source_up pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_main_base_3 source_up pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_main_0_0 source_up gate_up_main0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_main_1_0 source_up gate_up_main1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_main_1_1 source_up gate_up_main1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_main_2_0 source_up gate_up_main2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_main_2_1 source_up gate_up_main2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_main_2_2 source_up gate_up_main2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_main_2_3 source_up gate_up_main2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmdn_main_base_0 source_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_main_base_1 source_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_main_base_2 source_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_main_base_3 source_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_main_0_0 source_dn gate_dn_main0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_main_1_0 source_dn gate_dn_main1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_main_1_1 source_dn gate_dn_main1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_main_2_0 source_dn gate_dn_main2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_main_2_1 source_dn gate_dn_main2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_main_2_2 source_dn gate_dn_main2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_main_2_3 source_dn gate_dn_main2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit

* STEERING
* Off currents are steered into the replica node, which the opamp holds at vctrl, so the sources never leave saturation.
xmsteer_up_out source_up upb vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascodes the source
xmsteer_up_dump source_up up replica vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascodes the source
xmsteer_dn_out source_dn dn vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascodes the sink
xmsteer_dn_dump source_dn dnb replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascodes the sink

* REPLICA
xmup_replica_base_0 replica_up pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_replica_base_1 replica_up pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_replica_base_2 replica_up pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_replica_base_3 replica_up pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_replica_0_0 replica_up gate_up_replica0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_replica_1_0 replica_up gate_up_replica1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_replica_1_1 replica_up gate_up_replica1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_replica_2_0 replica_up gate_up_replica2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_replica_2_1 replica_up gate_up_replica2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_replica_2_2 replica_up gate_up_replica2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmup_replica_2_3 replica_up gate_up_replica2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmdn_replica_base_0 replica_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_replica_base_1 replica_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_replica_base_2 replica_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_replica_base_3 replica_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_replica_0_0 replica_dn gate_dn_replica0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_replica_1_0 replica_dn gate_dn_replica1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_replica_1_1 replica_dn gate_dn_replica1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_replica_2_0 replica_dn gate_dn_replica2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_replica_2_1 replica_dn gate_dn_replica2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_replica_2_2 replica_dn gate_dn_replica2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmdn_replica_2_3 replica_dn gate_dn_replica2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmreplica_up_sw replica_up vss replica vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the steering switch
xmreplica_dn_sw replica_dn vdd replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the steering switch
xcreplica0 replica vss sky130_fd_pr__cap_mim_m3_1 w=25 l=19.7 $ dominant pole of the replica loop
xcreplica1 replica vss sky130_fd_pr__cap_mim_m3_1 w=25 l=19.7 $ dominant pole of the replica loop

* DOWN BIAS
* vbn is a diode fed by two up units, so the opamp only corrects the difference.
xmvbn_feed0 vbn pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmvbn_feed1 vbn pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up unit
xmvbn_diode0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit
xmvbn_diode1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down unit

* OPAMP
* Complementary input pairs cover vctrl from 0.45 V to VDD - 0.45 V. Their currents are folded into the vbn diode.
xmop_bias ibop ibop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes ibop from the beta multiplier
xmop_ntail op_ntail ibop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one ibop
xmop_pbias_feed op_pbias ibop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one ibop
xmop_pbias op_pbias op_pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail mirror
xmop_ptail op_ptail op_pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail mirror
xmop_n_rep op_p1 replica op_ntail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold for 0.45 V
xmop_n_ctl op_p2 vctrl op_ntail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold for 0.45 V
xmop_p_rep op_n3 replica op_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for VDD - 0.45 V
xmop_p_ctl op_n4 vctrl op_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for VDD - 0.45 V
xmop_p1 op_p1 op_p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold
xmop_p2 op_p2 op_p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold
xmop_n3 op_n3 op_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fold
xmop_n4 op_n4 op_n4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fold
xmop_p2_copy op_n5 op_p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold
xmop_n5 op_n5 op_n5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fold
xmop_n4_copy op_p6 op_n4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fold
xmop_p6 op_p6 op_p6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold
xmop_out_p1 vbn op_p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sources into vbn
xmop_out_p6 vbn op_p6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sources into vbn
xmop_out_n3 vbn op_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sinks from vbn
xmop_out_n5 vbn op_n5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sinks from vbn

* PRESET
xinv_pre vdd vss pre pre_b cp_inv
xmpreset_n vctrl pre vpre vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ settles C1 through R1
xmpreset_p vctrl pre_b vpre vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ settles C1 through R1

* WIRE LOADS
cw_iref iref vss {wire_scale*3f} $ across the block
cw_ibop ibop vss {wire_scale*2f} $ to the opamp
cw_pref_drain pref_drain vss {wire_scale*1f} $ local
cw_pref pref vss {wire_scale*10f} $ to every up group
cw_vbn vbn vss {wire_scale*10f} $ to every down group
cw_source_up source_up vss {wire_scale*3f} $ across the main sources
cw_source_dn source_dn vss {wire_scale*3f} $ across the main sinks
cw_replica replica vss {wire_scale*5f} $ across the replica
cw_replica_up replica_up vss {wire_scale*2f} $ local
cw_replica_dn replica_dn vss {wire_scale*2f} $ local
cw_vctrl vctrl vss {wire_scale*5f} $ to the filter
cw_vpre vpre vss {wire_scale*2f} $ local
cw_gate_up_main0 gate_up_main0 vss {wire_scale*2f} $ group gate
cw_gate_up_replica0 gate_up_replica0 vss {wire_scale*2f} $ group gate
cw_gate_dn_main0 gate_dn_main0 vss {wire_scale*2f} $ group gate
cw_gate_dn_replica0 gate_dn_replica0 vss {wire_scale*2f} $ group gate
cw_gate_up_main1 gate_up_main1 vss {wire_scale*2f} $ group gate
cw_gate_up_replica1 gate_up_replica1 vss {wire_scale*2f} $ group gate
cw_gate_dn_main1 gate_dn_main1 vss {wire_scale*2f} $ group gate
cw_gate_dn_replica1 gate_dn_replica1 vss {wire_scale*2f} $ group gate
cw_gate_up_main2 gate_up_main2 vss {wire_scale*2f} $ group gate
cw_gate_up_replica2 gate_up_replica2 vss {wire_scale*2f} $ group gate
cw_gate_dn_main2 gate_dn_main2 vss {wire_scale*2f} $ group gate
cw_gate_dn_replica2 gate_dn_replica2 vss {wire_scale*2f} $ group gate
cw_op_ntail op_ntail vss {wire_scale*1f} $ local
cw_op_ptail op_ptail vss {wire_scale*1f} $ local
cw_op_pbias op_pbias vss {wire_scale*1f} $ local
cw_op_p1 op_p1 vss {wire_scale*1f} $ local
cw_op_p2 op_p2 vss {wire_scale*1f} $ local
cw_op_n3 op_n3 vss {wire_scale*1f} $ local
cw_op_n4 op_n4 vss {wire_scale*1f} $ local
cw_op_n5 op_n5 vss {wire_scale*1f} $ local
cw_op_p6 op_p6 vss {wire_scale*1f} $ local

.ends cp
