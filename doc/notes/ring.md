# Ring oscillator design notes

The ring is three current-starved inverters with a 4-bit binary bank of unit MIM capacitors (2.5 um square) on every stage, switched to vss by unit nfets, and one fixed MIM of about 0.75 unit on every stage. Each stage has a switching pair at minimum length, an nfet leg driven by vctrl, an always-on nfet leg with its gate at vdd, and a pfet that mirrors both legs through a quarter-size bias branch. The starving devices are 0.5 um long to keep flicker down.

| port | use |
|---|---|
| vctrl | tuning, 0.40 to 0.60 VDD in lock |
| band3 to band0 | bank code, 0 is the fastest band |
| out | third ring node, to vcobuf |

The always-on legs keep the ring running with vctrl at ground, and because they follow the process as the control leg does, Kvco/f stays between 0.82 and 0.91 per volt in the lock band at every corner. That is the range that the pump trim was built for. Their gates at vdd make the supply push the ring harder than vctrl tunes it, so the project row ring_supply is missed (see below).

## Results

The figures below come from `signoff sim signoff/lahfwd.toml ring --corner C`, one run at each corner, each at wire_scale = 1 and 2, on the schematic with junction areas and estimated wire loads. Kvco and Kvdd are taken in the band that holds 1.2 GHz, at 0.50 VDD, and the power is that of the ring alone there.

| corner | wire_scale | f_low_ghz | f_high_ghz | overlap_min_pct | floor_ratio | lock band | Kvco (MHz/V) | Kvco/f (1/V) | Kvdd (MHz/V) | supply_ratio | ring power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 1 | 0.339 | 2.126 | 6.51 | 0.783 | 3 | 1004 | 0.884 | 1208 | 1.203 | 1.367 |
| tt_027C_1v80 | 2 | 0.332 | 1.770 | 11.72 | 0.783 | 2 | 1012 | 0.872 | 1218 | 1.203 | 1.365 |
| ss_125C_1v71 | 1 | 0.212 | 1.514 | 5.97 | 0.757 | 1 | 1003 | 0.912 | 1208 | 1.204 | 0.939 |
| ss_125C_1v71 | 2 | 0.208 | 1.270 | 11.56 | 0.757 | 0 | 996 | 0.878 | 1179 | 1.184 | 0.931 |
| ff_n40C_1v89 | 1 | 0.575 | 3.178 | 6.98 | 0.793 | 7 | 971 | 0.822 | 1142 | 1.175 | 2.077 |
| ff_n40C_1v89 | 2 | 0.561 | 2.627 | 11.96 | 0.794 | 6 | 980 | 0.817 | 1152 | 1.176 | 2.076 |

Every band row and its wire_scale = 2 stretch row is met at every corner, and so is ring_floor. ring_supply (Kvdd over Kvco, at most 1/3) is missed at every corner, at 1.18 to 1.20.

The band frequencies of the same runs follow, in GHz, at wire_scale = 1 and 2.

tt_027C_1v80:

| band | 0.40 VDD | 0.50 VDD | 0.60 VDD | 0.40 VDD, wires x2 | 0.50 VDD, wires x2 | 0.60 VDD, wires x2 |
|---|---|---|---|---|---|---|
| 0 | 1.652 | 1.928 | 2.126 | 1.360 | 1.595 | 1.770 |
| 1 | 1.345 | 1.584 | 1.760 | 1.152 | 1.362 | 1.520 |
| 2 | 1.111 | 1.319 | 1.475 | 0.976 | 1.161 | 1.302 |
| 3 | 0.954 | 1.137 | 1.276 | 0.859 | 1.025 | 1.153 |
| 4 | 0.827 | 0.988 | 1.114 | 0.755 | 0.904 | 1.019 |
| 5 | 0.735 | 0.880 | 0.994 | 0.682 | 0.818 | 0.924 |
| 6 | 0.656 | 0.788 | 0.891 | 0.615 | 0.738 | 0.836 |
| 7 | 0.597 | 0.717 | 0.813 | 0.565 | 0.679 | 0.770 |
| 8 | 0.541 | 0.650 | 0.738 | 0.512 | 0.616 | 0.700 |
| 9 | 0.499 | 0.601 | 0.683 | 0.477 | 0.575 | 0.653 |
| 10 | 0.462 | 0.556 | 0.633 | 0.443 | 0.534 | 0.607 |
| 11 | 0.431 | 0.520 | 0.592 | 0.417 | 0.502 | 0.571 |
| 12 | 0.403 | 0.486 | 0.553 | 0.390 | 0.471 | 0.536 |
| 13 | 0.380 | 0.458 | 0.522 | 0.370 | 0.446 | 0.508 |
| 14 | 0.358 | 0.431 | 0.492 | 0.349 | 0.421 | 0.480 |
| 15 | 0.339 | 0.409 | 0.467 | 0.332 | 0.401 | 0.457 |

ss_125C_1v71:

| band | 0.40 VDD | 0.50 VDD | 0.60 VDD | 0.40 VDD, wires x2 | 0.50 VDD, wires x2 | 0.60 VDD, wires x2 |
|---|---|---|---|---|---|---|
| 0 | 1.165 | 1.364 | 1.514 | 0.961 | 1.135 | 1.270 |
| 1 | 0.926 | 1.100 | 1.235 | 0.796 | 0.950 | 1.072 |
| 2 | 0.749 | 0.899 | 1.018 | 0.662 | 0.796 | 0.904 |
| 3 | 0.632 | 0.764 | 0.869 | 0.573 | 0.693 | 0.791 |
| 4 | 0.541 | 0.656 | 0.751 | 0.498 | 0.604 | 0.692 |
| 5 | 0.476 | 0.579 | 0.664 | 0.445 | 0.542 | 0.622 |
| 6 | 0.422 | 0.515 | 0.592 | 0.398 | 0.485 | 0.558 |
| 7 | 0.382 | 0.465 | 0.536 | 0.364 | 0.443 | 0.511 |
| 8 | 0.344 | 0.421 | 0.485 | 0.328 | 0.401 | 0.463 |
| 9 | 0.317 | 0.387 | 0.447 | 0.305 | 0.372 | 0.430 |
| 10 | 0.292 | 0.357 | 0.413 | 0.282 | 0.344 | 0.398 |
| 11 | 0.272 | 0.333 | 0.385 | 0.264 | 0.323 | 0.373 |
| 12 | 0.254 | 0.310 | 0.359 | 0.247 | 0.302 | 0.349 |
| 13 | 0.238 | 0.292 | 0.338 | 0.233 | 0.285 | 0.330 |
| 14 | 0.224 | 0.274 | 0.318 | 0.219 | 0.268 | 0.311 |
| 15 | 0.212 | 0.260 | 0.301 | 0.208 | 0.255 | 0.296 |

ff_n40C_1v89:

| band | 0.40 VDD | 0.50 VDD | 0.60 VDD | 0.40 VDD, wires x2 | 0.50 VDD, wires x2 | 0.60 VDD, wires x2 |
|---|---|---|---|---|---|---|
| 0 | 2.514 | 2.915 | 3.178 | 2.054 | 2.396 | 2.627 |
| 1 | 2.098 | 2.452 | 2.690 | 1.779 | 2.089 | 2.300 |
| 2 | 1.766 | 2.078 | 2.290 | 1.535 | 1.811 | 2.001 |
| 3 | 1.537 | 1.816 | 2.008 | 1.371 | 1.621 | 1.796 |
| 4 | 1.347 | 1.596 | 1.769 | 1.218 | 1.444 | 1.603 |
| 5 | 1.207 | 1.433 | 1.593 | 1.110 | 1.319 | 1.468 |
| 6 | 1.084 | 1.291 | 1.437 | 1.006 | 1.198 | 1.335 |
| 7 | 0.991 | 1.181 | 1.317 | 0.931 | 1.110 | 1.239 |
| 8 | 0.901 | 1.075 | 1.200 | 0.847 | 1.011 | 1.129 |
| 9 | 0.835 | 0.998 | 1.115 | 0.793 | 0.947 | 1.059 |
| 10 | 0.775 | 0.926 | 1.036 | 0.738 | 0.882 | 0.988 |
| 11 | 0.726 | 0.868 | 0.972 | 0.697 | 0.833 | 0.933 |
| 12 | 0.679 | 0.813 | 0.911 | 0.654 | 0.783 | 0.877 |
| 13 | 0.641 | 0.768 | 0.861 | 0.622 | 0.744 | 0.834 |
| 14 | 0.605 | 0.724 | 0.813 | 0.588 | 0.703 | 0.789 |
| 15 | 0.575 | 0.688 | 0.772 | 0.561 | 0.672 | 0.754 |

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
- A binary bank gives equal capacitance steps, so the step from band 0 to band 1 was the largest in frequency and bands 0 and 1 overlapped by only -0.7 to 2.75%. A fixed MIM of about 0.75 unit on every stage shrinks that step, and the least overlap is now 6.0 to 7.0%.
- With the bias in the ring deck, Newton found no operating point at VDD less 50 mV at ff_n40C_1v89. The bench steps the supply inside one transient that starts at VDD.
- The frequency spread from ss_125C_1v71 to ff_n40C_1v89 at 0.50 VDD is 2.14 in band 0 and 2.65 in band 15. The MIM units add to it in the slow bands, because the kit's edge bias of the capacitor is large against a 2.5 um side.
- The first vcobuf gave 92 ps rising edges at ck at ss_125C_1v71. We made the pfets wider than twice the nfets and grew the shared driver, which gives 54 ps.

## Bench

Each run measures five periods after 1.5 ns, with 50 time steps a period at most. A probe at bands 0 and 15 sets the run lengths, since the period grows close to linearly with the bank code, and a run that gives too few edges is repeated once three times as long. The buffer's own loads are capacitors (18 fF on ck, 15 fF on ckout), as in the gate bench, which halves the time per step. A corner takes about 3.5 minutes on one core at each wire scale.
