# Pump, detector, filter and bias notes

The bias forces 0.1 VDD from its resistor ladder across Rref, four ladder segments of res_high_po, and sources that current as iref. The pump mirrors iref through two parallel legs into its up diode, so Icp is (4 + code) times iref and Icp x R1 follows VDD alone. The down sinks take their gate from a diode that a transconductance amplifier trims until the replica node sits at vctrl. Off currents are steered into the replica node rather than switched off, so the sources stay in saturation between pulses.

The detector is built from two dynamic stages with static keepers. Its reset loop is three gates and a res_high_po delay, which sets the minimum pulse.

## Failures met during sizing

The figures below come from the block's own sizing runs on the schematic, with junction areas and estimated wire loads (wire_scale = 1 unless said). Those decks were not kept as benches. The ring bench and the pump bench that will hold these figures are on the pending list.

- The preset buffer read 0.578 VDD for the 0.6 VDD setting. Its regular PMOS mirror load needs about 1.35 V of gate drive at L = 1 um, which left the input pair in triode. We changed the load to pfet_01v8_lvt.
- iref was 20% low once the Rref amplifier had an lvt PMOS pair over a regular NMOS load, because the pair had no drain headroom with its gates at 0.1 VDD. A regular PMOS pair at L = 0.5 um over an lvt NMOS load fixed it. The remaining error of vr is about 1% low at every corner.
- Icp came out 30% low when each code group was one wide device. Wide devices carry less current per micron than the 2 um unit, and the NMOS legs showed the same effect against the iref diode. Every group is now built of repeated unit devices, and the iref diode is two leg devices.
- The up diode saw 0.4 V more source-drain voltage than the sources, which sit behind the steering switch. It now drains through a copy of the switch at the same current density.
- A static NAND-flop detector had a 400 ps reset loop at tt_027C_1v80 with no delay added, and its spread from ff_n40C_1v89 to ss_125C_1v71 was 1.66 to 1. No delay element could then hold 250 to 400 ps. The dynamic stages cut the loop to 234 ps, but the logic and the res_high_po delay both spread by about 1.7 to 1, so the width is 244 ps at ff_n40C_1v89 and 419 ps at ss_125C_1v71.
- The pump's iref port was first left apart from its diode node, so every current read zero in the first run.

## Open points

- The pump gives about -0.7 fC a cycle in lock at vctrl of 0.9 V and above, which is 36 ps of static phase error at code 0. It comes from the different turn-on thresholds of the PMOS and NMOS steering switches. Half-size dummy switches on vctrl did not change it and were removed.
- The detector's DC operating point is not a logic state. rst must be asserted at start, or the first reference edge must be ignored.
