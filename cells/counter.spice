.subckt counter vdd vss ck p2 p1 p0 s1 s0 mc d

* FRAME COUNTER
* Counts 1 to P and reloads 1. Every state outside the frame counts up into it,
* and state 7 always reads as terminal, so no start-up state can hold the counter.
xbit0 vdd vss ck next0 c0 counter_flop
xbit1 vdd vss ck next1 c1 counter_flop
xbit2 vdd vss ck next2 c2 counter_flop
xm1 c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min inverter
xm2 c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min inverter
xm3 c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min inverter
xm4 c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min inverter
xm5 c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min inverter
xm6 c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min inverter

* TERMINAL COUNT
* tc is the first state of the frame that holds every one of P's set bits, which is P itself.
xm7 pb2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm8 pb2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm9 pb1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm10 pb1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm11 pb0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm12 pb0 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm13 tcb c2 up1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI222 pull-up
xm14 up1 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI222 pull-up
xm15 tcb c1 up2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI222 pull-up
xm16 up2 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI222 pull-up
xm17 tcb c0 up3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI222 pull-up
xm18 up3 pb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI222 pull-up
xm19 tcb c2 dn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xm20 tcb pb2 dn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xm21 dn1 c1 dn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xm22 dn1 pb1 dn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xm23 dn2 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xm24 dn2 pb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xm25 tc tcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout four
xm26 tc tcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fanout four

* NEXT STATE
* next0 = tc + c0b
xm27 next0 tcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2
xm28 next0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2
xm29 next0 tcb dn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2
xm30 dn3 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2

* next1 = !tc * (c1 ^ c0)
xm31 up4 tc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
xm32 up5 c1 up4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
xm33 up5 c0 up4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
xm34 next1 c1b up5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
xm35 next1 c0b up5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
xm36 next1 tc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single pull-down
xm37 next1 c1 dn4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xm38 dn4 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xm39 next1 c1b dn5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xm40 dn5 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack

* next2 = !tc * (c2 + c1*c0)
xm41 up6 tc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
xm42 next2 c2b up6 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high stack
xm43 up7 c1b up6 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
xm44 next2 c0b up7 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
xm45 next2 tc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single pull-down
xm46 next2 c2b dn6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xm47 dn6 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xm48 dn6 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack

* SWALLOW DECODE
* mc is high in frame states 1 to S, so the first S prescaler cycles divide by five.
xm49 sum1 s1 up8 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xm50 up8 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xm51 sum1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm52 sum1 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm53 at_least1 sum1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm54 at_least1 sum1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm55 both s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm56 both s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm57 both s1 dn7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm58 dn7 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm59 at_least3 both vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xm60 at_least3 both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input

* upper = c0 ? at_least3 : s1, the decode of states 2 and 3
xm61 up9 c0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI22 pull-up
xm62 up9 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI22 pull-up
xm63 upperb c0 up9 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI22 pull-up
xm64 upperb at_least3 up9 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ AOI22 pull-up
xm65 upperb c0b dn8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two-high stack
xm66 dn8 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two-high stack
xm67 upperb c0 dn9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two-high stack
xm68 dn9 at_least3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two-high stack
xm69 upper upperb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min inverter
xm70 upper upperb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min inverter

* swallowb = !(c1b*c0*at_least1 + c1*upper)
xm71 up10 c1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ AOI32 pull-up
xm72 up10 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ AOI32 pull-up
xm73 up10 at_least1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ AOI32 pull-up
xm74 swallowb c1 up10 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ AOI32 pull-up
xm75 swallowb upper up10 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ AOI32 pull-up
xm76 swallowb c1b dn10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xm77 dn10 c0 dn11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xm78 dn11 at_least1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high stack
xm79 swallowb c1 dn12 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xm80 dn12 upper vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack

* mc = !c2 * swallow
xm81 up11 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR2, 10 fF to prescaler
xm82 mc swallowb up11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR2, 10 fF to prescaler
xm83 mc c2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NOR2
xm84 mc swallowb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ NOR2

* OUTPUT FLOP AND DRIVER
xframe vdd vss ck tc pulse counter_flop
xm85 pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fanout two into the d driver
xm86 pulseb pulse vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast fall, so d rises early
xm87 d pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fast edge into the retiming flop
xm88 d pulseb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast edge into the retiming flop

* WIRE LOADS
cw_c0 c0 vss {wire_scale*3f} $ fans out across the logic
cw_c1 c1 vss {wire_scale*3f} $ fans out across the logic
cw_c2 c2 vss {wire_scale*3f} $ fans out across the logic
cw_c0b c0b vss {wire_scale*3f} $ fans out across the logic
cw_c1b c1b vss {wire_scale*3f} $ fans out across the logic
cw_c2b c2b vss {wire_scale*2f}
cw_pb2 pb2 vss {wire_scale*1f}
cw_pb1 pb1 vss {wire_scale*1f}
cw_pb0 pb0 vss {wire_scale*1f}
cw_tcb tcb vss {wire_scale*2f}
cw_tc tc vss {wire_scale*3f}
cw_next0 next0 vss {wire_scale*1f}
cw_next1 next1 vss {wire_scale*1f}
cw_next2 next2 vss {wire_scale*1f}
cw_sum1 sum1 vss {wire_scale*1f}
cw_at_least1 at_least1 vss {wire_scale*1f}
cw_both both vss {wire_scale*1f}
cw_at_least3 at_least3 vss {wire_scale*1f}
cw_upperb upperb vss {wire_scale*1f}
cw_upper upper vss {wire_scale*1f}
cw_swallowb swallowb vss {wire_scale*1f}
cw_pulse pulse vss {wire_scale*1f}
cw_pulseb pulseb vss {wire_scale*1f}
cw_ck ck vss {wire_scale*4f} $ clock across four flops
cw_mc mc vss {wire_scale*2f} $ route in the top level
cw_d d vss {wire_scale*2f} $ route in the top level
cw_up1 up1 vss {wire_scale*0.5f}
cw_up2 up2 vss {wire_scale*0.5f}
cw_up3 up3 vss {wire_scale*0.5f}
cw_up4 up4 vss {wire_scale*0.5f}
cw_up5 up5 vss {wire_scale*0.5f}
cw_up6 up6 vss {wire_scale*0.5f}
cw_up7 up7 vss {wire_scale*0.5f}
cw_up8 up8 vss {wire_scale*0.5f}
cw_up9 up9 vss {wire_scale*0.5f}
cw_up10 up10 vss {wire_scale*0.5f}
cw_up11 up11 vss {wire_scale*0.5f}
cw_dn1 dn1 vss {wire_scale*0.5f}
cw_dn2 dn2 vss {wire_scale*0.5f}
cw_dn3 dn3 vss {wire_scale*0.5f}
cw_dn4 dn4 vss {wire_scale*0.5f}
cw_dn5 dn5 vss {wire_scale*0.5f}
cw_dn6 dn6 vss {wire_scale*0.5f}
cw_dn7 dn7 vss {wire_scale*0.5f}
cw_dn8 dn8 vss {wire_scale*0.5f}
cw_dn9 dn9 vss {wire_scale*0.5f}
cw_dn10 dn10 vss {wire_scale*0.5f}
cw_dn11 dn11 vss {wire_scale*0.5f}
cw_dn12 dn12 vss {wire_scale*0.5f}
.ends

.subckt counter_flop vdd vss ck d q

* P LATCH
xm1 up1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm2 x ck up1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
xm4 up2 x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm5 y ck up2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
xm6 y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size

* N LATCH
xm7 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
xm8 z ck dn1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xm9 dn1 y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xm10 q z vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ rising q as fast as the falling stack
xm11 q ck dn2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
xm12 dn2 z vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack

* WIRE LOADS
cw_up1 up1 vss {wire_scale*0.5f}
cw_x x vss {wire_scale*1f}
cw_up2 up2 vss {wire_scale*0.5f}
cw_y y vss {wire_scale*1f}
cw_z z vss {wire_scale*1f}
cw_dn1 dn1 vss {wire_scale*0.5f}
cw_dn2 dn2 vss {wire_scale*0.5f}
.ends
