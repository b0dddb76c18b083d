# Ring oscillator design notes

The ring is three current-starved inverters with a 4-bit binary bank of unit MIM capacitors (2.4 by 2 um) on every stage, switched to vss by nfets of 0.65 um a unit. The ring is drawn in Magic, and every bench simulates its extraction (doc/notes/layout.md), whose wiring takes the place of the fixed MIM that the schematic had before. Each stage has a switching pair (the pfet at minimum length, the nfet at 0.3 um for its flicker, doc/notes/jitter.md), an nfet leg driven by vctrl, an always-on nfet leg with its gate at vdd, and a pfet that mirrors both legs through a quarter-size bias branch. The starving devices are 0.5 um long to keep flicker down. An off switch node is held to its stage output by a minimum pfet whose gate is the band bit (see Band switch hold).

| port | use |
|---|---|
| vctrl | tuning, 0.40 to 0.60 VDD in lock |
| band3 to band0 | bank code, 0 is the fastest band |
| out | third ring node, to vcobuf |

The always-on legs keep the ring running with vctrl at ground, and because they follow the process as the control leg does, Kvco/f stays between 0.82 and 0.91 per volt in the lock band at every corner. That is the range that the pump trim was built for. Their gates at vdd make the supply push the ring harder than vctrl tunes it, so the project row ring_supply is missed (see below).

## Results

The drawn ring's bands, and band 0 with the estimated resistance of its supply straps, ring node wiring and switching gates (project row band_high_resistance), are in doc/notes/layout.md.

The figures below come from `signoff sim signoff/lahfwd.toml ring --corner C -j 2`, one run at each corner, each at wire_scale = 1 and 2, on the schematic of 8ef7642 (2.5 um units, a fixed unit on every stage, switches of 1 um a unit) with junction areas and estimated wire loads, with the band switch hold in place. The drawn ring's figures are in doc/notes/layout.md. Kvco, Kvdd and the period drift are taken in the band that holds 1.2 GHz, at 0.50 VDD, and the power is that of the ring alone there.

| corner | wire_scale | f_low_ghz | f_high_ghz | overlap_min_pct | floor_ratio | lock band | Kvco (MHz/V) | Kvco/f (1/V) | Kvdd (MHz/V) | supply_ratio | ring power (mW) | period_drift_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 1 | 0.338 | 2.049 | 8.48 | 0.783 | 3 | 997 | 0.891 | 1181 | 1.184 | 1.368 | 0.0003 |
| tt_027C_1v80 | 2 | 0.331 | 1.720 | 13.31 | 0.783 | 2 | 1003 | 0.881 | 1183 | 1.179 | 1.365 | -0.0006 |
| ss_125C_1v71 | 1 | 0.211 | 1.452 | 8.48 | 0.757 | 0 | 1116 | 0.857 | 1360 | 1.218 | 0.939 | 0.0002 |
| ss_125C_1v71 | 2 | 0.208 | 1.228 | 13.56 | 0.757 | 0 | 990 | 0.905 | 1124 | 1.135 | 0.933 | 0.0000 |
| ff_n40C_1v89 | 1 | 0.572 | 3.067 | 8.76 | 0.793 | 7 | 965 | 0.823 | 1128 | 1.168 | 2.077 | -0.0001 |
| ff_n40C_1v89 | 2 | 0.559 | 2.554 | 13.04 | 0.793 | 6 | 972 | 0.820 | 1135 | 1.167 | 2.076 | 0.0003 |

Every band row and its wire_scale = 2 stretch row is met at every corner, and so is ring_floor. The least overlap is between bands 0 and 1 everywhere except ff_n40C_1v89 at wire_scale = 2, where it is between bands 1 and 2. ring_supply (Kvdd over Kvco, at most 1/3) is missed at every corner, at 1.14 to 1.22 (1.18 to 1.20 before the hold). At ss_125C_1v71 the hold slows band 1 so that its middle (1.066 GHz) lies further from 1.2 GHz than band 0's (1.303 GHz), so the lock band there is now band 0, where the ratio is 1.218. The ring_cell bench of signoff/vco.toml (`signoff sim signoff/vco.toml ring_cell --corner C`) gives ring_cell_overlap 8.50, 8.53 and 8.73% at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 on the same cells (6.69, 6.41 and 7.05% before the hold).

The band frequencies of the same runs follow, in GHz, at wire_scale = 1 and 2.

tt_027C_1v80:

| band | 0.40 VDD | 0.50 VDD | 0.60 VDD | 0.40 VDD, wires x2 | 0.50 VDD, wires x2 | 0.60 VDD, wires x2 |
|---|---|---|---|---|---|---|
| 0 | 1.582 | 1.853 | 2.049 | 1.314 | 1.547 | 1.720 |
| 1 | 1.305 | 1.542 | 1.716 | 1.124 | 1.332 | 1.488 |
| 2 | 1.083 | 1.288 | 1.442 | 0.956 | 1.139 | 1.278 |
| 3 | 0.938 | 1.119 | 1.258 | 0.847 | 1.012 | 1.139 |
| 4 | 0.810 | 0.970 | 1.094 | 0.742 | 0.889 | 1.004 |
| 5 | 0.724 | 0.869 | 0.982 | 0.674 | 0.808 | 0.914 |
| 6 | 0.648 | 0.778 | 0.881 | 0.608 | 0.730 | 0.827 |
| 7 | 0.592 | 0.711 | 0.807 | 0.561 | 0.674 | 0.765 |
| 8 | 0.533 | 0.641 | 0.728 | 0.506 | 0.609 | 0.691 |
| 9 | 0.494 | 0.595 | 0.676 | 0.473 | 0.569 | 0.647 |
| 10 | 0.457 | 0.551 | 0.627 | 0.439 | 0.529 | 0.602 |
| 11 | 0.428 | 0.516 | 0.588 | 0.414 | 0.499 | 0.568 |
| 12 | 0.399 | 0.482 | 0.549 | 0.387 | 0.467 | 0.531 |
| 13 | 0.377 | 0.455 | 0.518 | 0.367 | 0.443 | 0.505 |
| 14 | 0.355 | 0.429 | 0.489 | 0.347 | 0.418 | 0.477 |
| 15 | 0.338 | 0.407 | 0.465 | 0.331 | 0.399 | 0.455 |

ss_125C_1v71:

| band | 0.40 VDD | 0.50 VDD | 0.60 VDD | 0.40 VDD, wires x2 | 0.50 VDD, wires x2 | 0.60 VDD, wires x2 |
|---|---|---|---|---|---|---|
| 0 | 1.106 | 1.303 | 1.452 | 0.922 | 1.094 | 1.228 |
| 1 | 0.892 | 1.065 | 1.200 | 0.773 | 0.926 | 1.047 |
| 2 | 0.727 | 0.875 | 0.994 | 0.645 | 0.779 | 0.886 |
| 3 | 0.620 | 0.750 | 0.856 | 0.564 | 0.683 | 0.780 |
| 4 | 0.529 | 0.643 | 0.737 | 0.488 | 0.594 | 0.681 |
| 5 | 0.469 | 0.571 | 0.656 | 0.439 | 0.535 | 0.615 |
| 6 | 0.417 | 0.508 | 0.585 | 0.393 | 0.480 | 0.552 |
| 7 | 0.378 | 0.462 | 0.532 | 0.361 | 0.440 | 0.507 |
| 8 | 0.340 | 0.415 | 0.479 | 0.324 | 0.396 | 0.457 |
| 9 | 0.314 | 0.383 | 0.443 | 0.302 | 0.368 | 0.426 |
| 10 | 0.289 | 0.354 | 0.409 | 0.279 | 0.341 | 0.395 |
| 11 | 0.270 | 0.331 | 0.383 | 0.262 | 0.321 | 0.371 |
| 12 | 0.251 | 0.307 | 0.356 | 0.245 | 0.299 | 0.346 |
| 13 | 0.237 | 0.290 | 0.336 | 0.232 | 0.283 | 0.328 |
| 14 | 0.223 | 0.273 | 0.316 | 0.218 | 0.267 | 0.309 |
| 15 | 0.211 | 0.259 | 0.300 | 0.208 | 0.254 | 0.295 |

ff_n40C_1v89:

| band | 0.40 VDD | 0.50 VDD | 0.60 VDD | 0.40 VDD, wires x2 | 0.50 VDD, wires x2 | 0.60 VDD, wires x2 |
|---|---|---|---|---|---|---|
| 0 | 2.412 | 2.807 | 3.067 | 1.988 | 2.327 | 2.554 |
| 1 | 2.037 | 2.389 | 2.623 | 1.738 | 2.045 | 2.253 |
| 2 | 1.722 | 2.031 | 2.240 | 1.504 | 1.777 | 1.965 |
| 3 | 1.512 | 1.788 | 1.978 | 1.351 | 1.600 | 1.773 |
| 4 | 1.319 | 1.565 | 1.736 | 1.196 | 1.421 | 1.579 |
| 5 | 1.190 | 1.415 | 1.572 | 1.096 | 1.304 | 1.451 |
| 6 | 1.070 | 1.275 | 1.420 | 0.995 | 1.185 | 1.322 |
| 7 | 0.983 | 1.172 | 1.307 | 0.924 | 1.102 | 1.230 |
| 8 | 0.887 | 1.060 | 1.184 | 0.836 | 0.998 | 1.115 |
| 9 | 0.826 | 0.987 | 1.104 | 0.785 | 0.938 | 1.049 |
| 10 | 0.767 | 0.916 | 1.026 | 0.731 | 0.875 | 0.979 |
| 11 | 0.720 | 0.862 | 0.965 | 0.692 | 0.828 | 0.927 |
| 12 | 0.673 | 0.805 | 0.902 | 0.648 | 0.776 | 0.870 |
| 13 | 0.637 | 0.762 | 0.855 | 0.618 | 0.739 | 0.829 |
| 14 | 0.601 | 0.720 | 0.807 | 0.584 | 0.699 | 0.784 |
| 15 | 0.572 | 0.685 | 0.769 | 0.558 | 0.669 | 0.751 |


## Band switch hold

An off switch node has no DC path of its own. The unit capacitors are about ten times the node's own capacitance, so the node follows out with most of its swing, and a floating node settles with its lower peak a few hundred millivolts below vss, where the switch's drain junction clamps it. It then creeps for well over 100 ns as the junction discharges it, so the ring's period drifts after its start, and the junction injects into the substrate every cycle.

Each off node is now held to its stage output by a pfet of 0.42/0.15 um (xmh0 to xmh3) whose gate is the band bit. With the bit low, the pfet conducts while out is high, so the node's upper peak meets out's and its whole swing stays inside the rails. With the bit high, the gate is at vdd, the pfet is off, and the nfets hold the node at vss. The pfet lies across the unit capacitors (1 to 10 kOhm at 1.2 GHz) and in series with the node's own capacitance (about 40 kOhm for 3 fF), so its on resistance barely moves the off branch. What it adds is its gate and junction capacitance on out, so it is kept at minimum size. Band 0 is 3.6% slower at tt_027C_1v80 than before and 4.1% slower at ss_125C_1v71 (0.60 VDD, wire_scale = 1), and the least overlap rose from 6.0 to 7.0% to 8.5 to 8.8%, because the added load is the same in every band, like the fixed unit.

The period drift before and after follows, in the lock band at 0.50 VDD, as the mean period from 110 to 130 ns after the start against that from 20 to 40 ns. The figures before come from the bench's drift run alone (`ring.drift_edges`, the ring tuning deck for 131 ns at 8 ps steps) in a scratch command bench run through `signoff sim`, on the cells of 834a1fb and in the lock band of that commit. The figures after are the ring bench's period_drift_pct above. Both are schematic.

| corner | band before | drift before (%) | band after | drift after (%) |
|---|---|---|---|---|
| tt_027C_1v80 | 3 | -0.0705 | 3 | 0.0003 |
| ss_125C_1v71 | 1 | -0.1494 | 0 | 0.0002 |
| ff_n40C_1v89 | 7 | -0.0241 | 7 | -0.0001 |

In the drift run alone, band 1 at ss_125C_1v71 ran 911.1 ps over 10 to 20 ns and 909.2 ps over 120 to 130 ns before the hold. With the hold, band 3 at tt_027C_1v80 stays within 0.01 ps of 892.87 ps from the first 10 ns on.

Tried on the way, each with the drift run alone at tt_027C_1v80 in band 3, schematic:

- A 0.42/20 um pfet from the node to vdd slowed the band from 879 to 1141 ps and drifted by +0.61%. A node held at vdd while it follows out's swing forward-biases the pfet's drain junction to its well over the upper half of the swing, so the junction clamps it, and the pfet (about 1 MOhm) recharges it over about 130 ns. The hold therefore goes to out and not to vdd.
- A pfet to out of 0.42/2 um drifted by -0.06% at 941 ps, since its resistance sets a settling time of tens of nanoseconds, and one of 0.42/0.5 um drifted by 0.0002% at 901 ps. Minimum length settles as well and loads out the least (893 ps).

A weaker hold was looked at again on the drawn ring, to take the switch nodes' wiring and bottom plates off the ring node in band 0. On the extraction with the estimated resistance at ss_125C_1v71, holds of 0.42/1 and 0.42/4 um slowed band 0 at 0.60 VDD from 1.2024 to 1.1525 and 1.0098 GHz, because a hold on the band bit is fully on there and its channel loads out and the switch node. The hold therefore stays at minimum size (doc/notes/layout.md, Band 0 margin with resistance).

## Crossing ff_n40C_1v89_rc_high

`signoff sim benches/crossings/corners.toml ring --corner ff_n40C_1v89_rc_high --samples 0 -j 2` gave a least overlap of 2.03% on the cells of 834a1fb, and the same figure again when rerun at wire_scale = 1. The pair is bands 0 and 1: band 1 reaches 2.336 GHz at 0.60 VDD and band 0 starts at 2.290 GHz at 0.40 VDD. The step from band 0 to band 1 is one unit capacitor, and with high capacitors against fast transistors a unit is a larger share of band 0's load, so that step outgrows a band's tuning range.

1. The band switch hold, with no other change. Its load on out is the same in every band and shrinks the step from band 0 to band 1 as the fixed unit does. The same command gave 3.89% (band 1 up to 2.282 GHz, band 0 from 2.196 GHz), and 8.70% at wire_scale = 2, so the row is met. Its other figures are f_low_ghz 0.410, f_high_ghz 2.809, floor_ratio 0.792 and supply_ratio 1.185 (1.170 at wire_scale = 2).

No further attempt was needed, and the cells were not changed for it.

## The floor current from the bias, tried and withdrawn

To take the supply out of the always-on legs (review finding D4) we fed them from the beta multiplier for a while: eleven beta units (about 38 uA) mirrored into a diode in the ring, with a wide low-threshold switching pair so that the pair did not limit the edge. The ring bench at that commit gave these figures on the schematic (wire_scale = 1).

| corner | f_low_ghz | f_high_ghz | overlap_min_pct | floor_ratio | Kvco/f (1/V) | supply_ratio |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 0.347 | 1.700 | 51.3 | 0.699 | 1.65 | 0.035 |
| ss_125C_1v71 | 0.315 | 1.276 | 23.8 | 0.802 | 1.00 | 0.348 |
| ff_n40C_1v89 | 0.373 | 2.278 | 112.7 | 0.554 | 2.59 | 0.205 |

A fixed floor current does not follow the process while the control leg does, so Kvco/f spread from 1.0 to 2.6 per volt. The trim can only hold 0.33 to 1.33 per volt (gain counts of 15 to 61), and with this ring the model's cold start ended in FAIL at every N at tt_027C_1v80 (gain count 75, out of the table). A copy with twice the floor width and two thirds of the control width gave 0.30 per volt and -0.05% overlap at ss_125C_1v71 and a supply ratio of 2.5 there, so the spread could not be trimmed away by sizing. We therefore restored the legs on vdd, which the whole loop calibrates with, and ring_supply stays open. A local regulator for the ring is the next step for it.

## Problems met while sizing

The figures in this section come from sizing decks in scratch space that were not kept. They used the same cells and loads as the bench, with a few bands at a time.

- The first cut ran at 0.3 to 1.1 GHz. The starving nfet at vctrl = 0.50 VDD sits close to threshold and gives only about 17 uA per um at 0.5 um length. We widened the starving legs and moved the switching pair to minimum length.
- The always-on legs have their gates at vdd and carry about 79% of the current, so the supply pushes the ring harder than vctrl tunes it. Feeding them from the beta multiplier was tried and withdrawn (above).
- With the floor current from the bias, the supply pushing came from the switching pair. A pair that limits the edge rate makes the frequency rise with vdd (about 5.9% per 100 mV at tt_027C_1v80 with an 8/4 um pair). A 32/16 um pair keeps the stage starved at tt_027C_1v80, and low-threshold devices keep it starved at ss_125C_1v71 as well. With standard devices the ratio of pushing to Kvco was 0.80 at ss_125C_1v71.
- With the floor current from the bias, the floor share of the frequency is therefore highest at ss_125C_1v71 and lowest at ff_n40C_1v89, and the floor row and the supply row pull against each other at those two corners. More floor current lifts ff_n40C_1v89 but lowers Kvco at ss_125C_1v71, where the pushing then dominates.
- With the floor current from the bias, we also tried a vctrl-to-current converter with a degenerated input device and mirrors to both rails, so that the control current would follow the beta multiplier too. It met the floor at ff_n40C_1v89 (0.63) but gave Kvco/f of only 0.4 per volt at ss_125C_1v71, a band 0 tuning range of 1.14, and a pushing ratio of 0.37 to 0.63. It was dropped.
- Degeneration on each stage's control leg did not work, because the resistor's own capacitance bypasses it during each edge, and the fast bands then lost their floor.
- A binary bank gives equal capacitance steps, so the step from band 0 to band 1 was the largest in frequency and bands 0 and 1 overlapped by only -0.7 to 2.75%. A fixed MIM of about 0.75 unit on every stage shrank that step, and the least overlap was then 6.0 to 7.0%, 8.5 to 8.8% with the band switch hold. The drawn ring's wiring does the same, and the fixed unit was removed with the layout.
- With the bias in the ring deck, Newton found no operating point at VDD less 50 mV at ff_n40C_1v89. The bench steps the supply inside one transient that starts at VDD.
- The frequency spread from ss_125C_1v71 to ff_n40C_1v89 at 0.50 VDD is 2.14 in band 0 and 2.65 in band 15. The MIM units add to it in the slow bands, because the kit's edge bias of the capacitor is large against a 2.5 um side.
- The first vcobuf gave 92 ps rising edges at ck at ss_125C_1v71. We made the pfets wider than twice the nfets and grew the shared driver, which gives 54 ps.

## Supply figures on the regulator

The ring bench runs the ring as the IP wires it. The outer supply feeds the regulator (cells/vreg.spice) and vcobuf's later stages, and the regulator's output feeds the vco cell and vcobuf's first stage, with en high through 1 kOhm. A 0 V source between the regulator's output and the vco's supply port meters the ring's current. It is a bench insertion, not part of the IP. Every tuning run, and so every band figure and Kvco, comes from the ring on the regulator at the corner's supply.

- ring_supply keeps its step reading: the outer supply steps 50 mV below VDD and then 50 mV above it within one transient, vctrl stays at 0.50 of the corner's VDD, and Kvdd over Kvco is taken in the lock band as before.
- The same step made at the 0 V source alone moves the ring's supply and not the regulator's output, and gives d f / d vreg (kvreg_mhz_per_v).
- An .ac of the regulator alone, loaded as the ring draws in the lock band's run at 0.50 VDD, gives |vreg/vdd| at 0.3, 1, 2, 5, 10, 20 and 50 MHz. The load is a current source at the ring's mean current and a capacitor of I / (V f) for its switched capacitance, never a resistor at the mean. The bench fails if the .ac's operating point holds vreg more than 2% from its mean in that run, since it would then have found the regulator's zero state. ring_supply_ripple is the worst over those frequencies of |vreg/vdd| x |d f / d vreg| / Kvco.
- One transient with 20 mV of sine on the outer supply at the worst frequency confirms it. It runs 10 ns, two tone periods and 5 ns, and a least-squares fit of the ring's edge-to-edge frequencies after 10 ns to a constant, a slope and a sine and cosine at the tone's frequency gives the modulation. ripple_tone_ratio is that modulation over 20 mV over Kvco, and ripple_at_tone_ratio is the .ac's figure at the same frequency. Where the worst frequency would take over 120 s (judged from the cost of the bench's own d f / d vreg run), the tone moves to the lowest listed frequency above it that fits, and the bench says so. No corner run needed that.

The figures below come from `signoff sim signoff/lahfwd.toml ring --corner NAME -j 1` on the cells of ed33998 (the regulator as merged from 991c236, schematic, with vcobuf schematic and the ring extracted), wire_scale = 1. The runs at wire_scale = 2 gave the same figures within 0.003.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| lock band | 0 | 0 | 0 |
| vreg_v (mean in the lock band's run), vreg_op_v (the .ac's operating point) | 1.5056, 1.5012 | 1.4935, 1.4868 | 1.5023, 1.4997 |
| kvco_mhz_per_v | 808.3 | 749.3 | 762.0 |
| kvdd_mhz_per_v, supply_ratio (ring_supply, at most 0.333) | 192.2, 0.238 | 164.1, 0.219 | 202.5, 0.266 |
| kvreg_mhz_per_v | 1541.4 | 1100.6 | 2126.5 |
| ring_current_ma, ring_switched_pf | 0.638, 0.398 | 0.553, 0.409 | 0.708, 0.378 |
| vreg over vdd at 0.3, 1, 2, 5, 10, 20, 50 MHz | 0.036, 0.090, 0.116, 0.128, 0.128, 0.127, 0.117 | 0.062, 0.134, 0.158, 0.165, 0.163, 0.158, 0.130 | 0.019, 0.050, 0.075, 0.093, 0.095, 0.095, 0.094 |
| supply_ripple_ratio (ring_supply_ripple, at most 0.333), worst at | 0.244, 5 MHz | 0.243, 5 MHz | 0.266, 10 MHz |
| ripple_tone_ratio (tone at the worst frequency) | 0.256 | 0.252 | 0.276 |
| period_drift_pct | 0.277 | 0.298 | 0.232 |
| wall time of the bench (s) | 201 | 237 | 175 |

ring_supply and ring_supply_ripple are met at the three corners. The tone reads 3.7 to 4.9% above the .ac's figure at the same frequency, so the .ac with the ring's current and switched capacitance is a fair load. On vdd alone the step reading was 1.258 to 1.271 (clean-clone CI run at e166cde). The ring has not been re-centred for 1.50 V, so band_high, band_high_wires2 and band_high_resistance are missed at tt_027C_1v80 and ss_125C_1v71 (1.164 and 0.999 GHz) and are pending.

The bench took 76 and 80 s at tt_027C_1v80 at the two wire scales before the regulator (the bench of a0e0379 run beside another ring bench, as the new one was), and takes 201 to 237 s now. The regulator makes each tuning run about three times as costly (one 30 ns run of the probe deck took 3.5 s alone, and the earlier band sweep averaged 0.9 s a run), so the band sweep takes 128 s against 60 s, and the tone adds 37 s at 5 MHz. With the two wire scales side by side, as the sign-off runs them, a corner takes 2.0 to 2.6 minutes more than before.

### vreg's settling after the ring starts

period_drift_pct, the mean period from 110 to 130 ns against that from 20 to 40 ns, was 0.0007% and less on vdd and is now 0.23 to 0.30%. Every run starts from an operating point with the ring held still, where it draws less than it does running, and vreg starts a few millivolts high and settles over a few hundred nanoseconds. A 600 ns scratch run of the bench's deck in band 0 at 0.50 VDD, tt_027C_1v80, on the cells of 2308160 read vreg at 1.5053 V and the ring at 1.0654 GHz over the first 40 ns, and 1.5013 V and 1.0585 GHz after 480 ns, with a time constant of about 150 ns. The 15 to 30 ns tuning runs therefore read the ring up to about 0.6% fast against a ring that has run for a microsecond, which is how it runs in the loop. Both gain runs and both halves of a step run share the offset, so Kvco, ring_supply and d f / d vreg move much less than the band edges. This is open: the regulator's load regulation and settling come from its own design, and the bench does not yet wait for it.

## Bench

Each run measures five periods after 1.5 ns, with 50 time steps a period at most. A probe at bands 0 and 15 sets the run lengths, since the period grows close to linearly with the bank code, and a run that gives too few edges is repeated once three times as long. The buffer's own loads are capacitors (18 fF on ck, 15 fF on ckout), as in the gate bench, which halves the time per step. A last run of 131 ns in the lock band at 0.50 VDD, with 100 time steps a period at most, gives period_drift_pct, the mean period from 110 to 130 ns after the start against that from 20 to 40 ns, in percent. It has no row. A corner takes 1.3 to 2.9 minutes at each wire scale with the two scales side by side on two cores, of which the drift run takes about 20 s.
