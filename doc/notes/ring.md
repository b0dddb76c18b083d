# Ring oscillator design notes

The ring is three current-starved inverters. Each stage has a switching pair at minimum length, an nfet leg driven by vctrl, an always-on nfet leg with its gate at vdd, and a pfet that mirrors both legs through a quarter-size bias branch. Every stage carries a binary bank of 15 unit MIM capacitors (2.5 um square) switched to vss by unit nfets. The starving devices are 0.5 um long to keep flicker down.

## Problems met while sizing

The figures below come from the block's own sizing runs on the schematic, with junction areas and estimated wire loads (wire_scale = 1 unless said). Those decks were not kept as benches. The ring bench and the pump bench that will hold these figures are on the pending list.

- The first cut ran at 0.3 to 1.1 GHz. The starving nfet at vctrl = 0.50 VDD sits close to threshold and gives only about 17 uA per um at 0.5 um length. We widened the starving legs and moved the switching pair to minimum length.
- The frequency spread from ss_125C_1v71 to ff_n40C_1v89 is about 2.5 at a fixed band. About 1.45 of it comes from the MIM units alone, because the kit's edge bias of the capacitor is large against a 2.5 um side. The bank therefore needs a total ratio above 4, which sets the unit against the fixed node capacitance.
- With the always-on leg too strong, Kvco/f fell to 0.3 per volt and the bands did not overlap. With it too weak, Kvco/f rose above 1.0 per volt in the middle bands at ss_125C_1v71. The always-on leg is now about a fifth of the control leg's width.
- A binary bank gives equal capacitance steps, so the step from band 0 to band 1 is the largest in frequency (about 27%). At wire_scale = 1 these two bands meet with -0.7 to 2.3% of overlap, against 7 to 9% at wire_scale = 2. Both bands lie well above 1.2 GHz at every corner, so calibration never uses that gap.
- The first vcobuf gave 92 ps rising edges at ck at ss_125C_1v71. We made the pfets wider than twice the nfets and grew the shared driver, which gives 54 ps.
- Bench frequency measurements need at least 6 cycles after 6 ns. Below 0.25 GHz (the slowest bands at ss_125C_1v71) a longer transient is used.
