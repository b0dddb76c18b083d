# Ring oscillator design notes

The ring is three current-starved inverters with a 4-bit binary bank of unit MIM capacitors (2.5 um square) on every stage, switched to vss by unit nfets. Each stage has a wide low-threshold switching pair, an nfet leg driven by vctrl, an nfet floor leg, and a pfet source that mirrors both legs through a quarter-size bias branch. The starving devices are 0.5 um long to keep flicker down.

The floor legs no longer have their gates at vdd. They mirror `iring`, eleven beta-multiplier units (about 38 uA) from the bias block, through a diode in the ring (port `ifloor`). The floor current then follows neither vctrl nor vdd.

| port | use |
|---|---|
| vctrl | tuning, 0.40 to 0.60 VDD in lock |
| band3 to band0 | bank code, 0 is the fastest band |
| out | third ring node, to vcobuf |
| ifloor | floor current in, from the bias block's `iring` |

With `bias_en` low the beta multiplier is off and `iring` is zero. The floor legs then carry nothing, the ring runs from vctrl alone and stops once vctrl falls below the control leg's threshold. This case was not simulated.

## Results

The ring bench sweeps every band over the vctrl window on the schematic, with junction areas and estimated wire loads. The figures below come from `signoff sim -j 1 signoff/lahfwd.toml ring --corner tt_027C_1v80` and from a second run with `--corner ss_125C_1v71,ff_n40C_1v89`, each at wire_scale = 1 and 2. Kvco and Kvdd are taken in the band that holds 1.2 GHz, at 0.50 VDD, and the power is that of the ring alone there.

| corner | wire_scale | f_low_ghz | f_high_ghz | overlap_min_pct | floor_ratio | lock band | Kvco (MHz/V) | Kvco/f (1/V) | Kvdd (MHz/V) | supply_ratio | ring power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 1 | 0.3472 | 1.6997 | 51.25 | 0.699 | 1 | 1961.3 | 1.653 | -68.6 | 0.035 | 2.211 |
| tt_027C_1v80 | 2 | 0.3421 | 1.5492 | 55.32 | 0.7 | 0 | 1933.6 | 1.615 | -42.2 | 0.022 | 2.208 |
| ss_125C_1v71 | 1 | 0.3154 | 1.2761 | 23.77 | 0.802 | 0 | 1090.2 | 1.002 | 379.3 | 0.348 | 1.770 |
| ss_125C_1v71 | 2 | 0.3112 | 1.1702 | 25.24 | 0.802 | 0 | 1017.7 | 1.024 | 343.5 | 0.338 | 1.759 |
| ff_n40C_1v89 | 1 | 0.3732 | 2.2783 | 112.70 | 0.554 | 3 | 3030.9 | 2.592 | -620.7 | 0.205 | 2.877 |
| ff_n40C_1v89 | 2 | 0.3672 | 2.0664 | 116.84 | 0.560 | 2 | 3016.3 | 2.566 | -590.2 | 0.196 | 2.880 |

Three rows are missed on the schematic:

- ring_floor at ff_n40C_1v89, 0.554 against 0.6. The control leg is strongest there while the floor current is the same at every corner.
- ring_supply at ss_125C_1v71, 0.348 against 0.333. The switching pair is slowest there, so the stage is least starved.
- band_high_wires2 (a stretch row) at ss_125C_1v71, 1.17 GHz against 1.2.

Note also that Kvco/f in the lock band runs from 1.0 per volt at ss_125C_1v71 to 2.6 per volt at ff_n40C_1v89, above the 0.4 to 1.05 per volt that the pump codes can trim to a 1.5 MHz crossover. The trim then saturates at code 0 at tt_027C_1v80 and ff_n40C_1v89. A local regulator for the ring would remove the pushing and let the floor current rise, which is the next step for both misses.

The band frequencies of the same runs follow, in GHz, at wire_scale = 1 and 2.

tt_027C_1v80:

| band | 0.40 VDD | 0.50 VDD | 0.60 VDD | 0.40 VDD, wires x2 | 0.50 VDD, wires x2 | 0.60 VDD, wires x2 |
|---|---|---|---|---|---|---|
| 0 | 1.021 | 1.326 | 1.700 | 0.917 | 1.197 | 1.549 |
| 1 | 0.904 | 1.187 | 1.545 | 0.834 | 1.089 | 1.424 |
| 2 | 0.813 | 1.063 | 1.400 | 0.752 | 0.985 | 1.300 |
| 3 | 0.736 | 0.969 | 1.285 | 0.690 | 0.908 | 1.207 |
| 4 | 0.670 | 0.884 | 1.179 | 0.632 | 0.838 | 1.114 |
| 5 | 0.618 | 0.821 | 1.095 | 0.589 | 0.781 | 1.043 |
| 6 | 0.571 | 0.759 | 1.016 | 0.547 | 0.726 | 0.972 |
| 7 | 0.534 | 0.710 | 0.952 | 0.514 | 0.683 | 0.917 |
| 8 | 0.497 | 0.660 | 0.888 | 0.478 | 0.636 | 0.855 |
| 9 | 0.468 | 0.623 | 0.839 | 0.454 | 0.603 | 0.813 |
| 10 | 0.442 | 0.587 | 0.793 | 0.429 | 0.570 | 0.769 |
| 11 | 0.419 | 0.557 | 0.753 | 0.409 | 0.543 | 0.734 |
| 12 | 0.398 | 0.529 | 0.715 | 0.389 | 0.517 | 0.698 |
| 13 | 0.380 | 0.505 | 0.683 | 0.372 | 0.495 | 0.669 |
| 14 | 0.362 | 0.481 | 0.651 | 0.356 | 0.473 | 0.639 |
| 15 | 0.347 | 0.461 | 0.624 | 0.342 | 0.454 | 0.615 |

ss_125C_1v71:

| band | 0.40 VDD | 0.50 VDD | 0.60 VDD | 0.40 VDD, wires x2 | 0.50 VDD, wires x2 | 0.60 VDD, wires x2 |
|---|---|---|---|---|---|---|
| 0 | 0.936 | 1.088 | 1.276 | 0.858 | 0.994 | 1.170 |
| 1 | 0.841 | 0.978 | 1.158 | 0.777 | 0.905 | 1.075 |
| 2 | 0.752 | 0.883 | 1.048 | 0.701 | 0.823 | 0.979 |
| 3 | 0.683 | 0.804 | 0.960 | 0.644 | 0.758 | 0.906 |
| 4 | 0.621 | 0.733 | 0.879 | 0.589 | 0.695 | 0.835 |
| 5 | 0.572 | 0.676 | 0.815 | 0.547 | 0.646 | 0.779 |
| 6 | 0.528 | 0.624 | 0.755 | 0.507 | 0.599 | 0.724 |
| 7 | 0.492 | 0.582 | 0.705 | 0.476 | 0.563 | 0.681 |
| 8 | 0.457 | 0.541 | 0.656 | 0.442 | 0.523 | 0.634 |
| 9 | 0.430 | 0.509 | 0.618 | 0.418 | 0.495 | 0.600 |
| 10 | 0.405 | 0.480 | 0.582 | 0.394 | 0.467 | 0.566 |
| 11 | 0.384 | 0.454 | 0.552 | 0.375 | 0.444 | 0.539 |
| 12 | 0.363 | 0.430 | 0.523 | 0.356 | 0.421 | 0.512 |
| 13 | 0.346 | 0.410 | 0.499 | 0.340 | 0.403 | 0.490 |
| 14 | 0.330 | 0.391 | 0.475 | 0.324 | 0.384 | 0.467 |
| 15 | 0.315 | 0.374 | 0.455 | 0.311 | 0.369 | 0.448 |

ff_n40C_1v89:

| band | 0.40 VDD | 0.50 VDD | 0.60 VDD | 0.40 VDD, wires x2 | 0.50 VDD, wires x2 | 0.60 VDD, wires x2 |
|---|---|---|---|---|---|---|
| 0 | 0.982 | 1.565 | 2.278 | 0.881 | 1.404 | 2.066 |
| 1 | 0.880 | 1.410 | 2.089 | 0.814 | 1.288 | 1.919 |
| 2 | 0.801 | 1.274 | 1.907 | 0.741 | 1.175 | 1.766 |
| 3 | 0.735 | 1.169 | 1.766 | 0.689 | 1.093 | 1.652 |
| 4 | 0.676 | 1.075 | 1.632 | 0.637 | 1.011 | 1.536 |
| 5 | 0.629 | 1.000 | 1.526 | 0.599 | 0.950 | 1.448 |
| 6 | 0.587 | 0.931 | 1.423 | 0.561 | 0.888 | 1.357 |
| 7 | 0.552 | 0.875 | 1.341 | 0.531 | 0.841 | 1.286 |
| 8 | 0.517 | 0.818 | 1.255 | 0.497 | 0.788 | 1.203 |
| 9 | 0.491 | 0.777 | 1.190 | 0.474 | 0.751 | 1.148 |
| 10 | 0.465 | 0.736 | 1.127 | 0.451 | 0.712 | 1.090 |
| 11 | 0.444 | 0.701 | 1.074 | 0.432 | 0.682 | 1.044 |
| 12 | 0.423 | 0.667 | 1.023 | 0.412 | 0.650 | 0.996 |
| 13 | 0.405 | 0.639 | 0.979 | 0.397 | 0.625 | 0.958 |
| 14 | 0.388 | 0.611 | 0.936 | 0.380 | 0.598 | 0.917 |
| 15 | 0.373 | 0.587 | 0.900 | 0.367 | 0.577 | 0.884 |

## Problems met while sizing

The figures in this section come from sizing decks in scratch space that were not kept. They used the same cells and loads as the bench, with a few bands at a time.

- The first cut ran at 0.3 to 1.1 GHz. The starving nfet at vctrl = 0.50 VDD sits close to threshold and gives only about 17 uA per um at 0.5 um length. We widened the starving legs and moved the switching pair to minimum length.
- The always-on legs had their gates at vdd and carried about 79% of the current, so the supply pushed the ring harder than vctrl tuned it. We bias them from the beta multiplier instead.
- With the floor current fixed, the supply pushing came from the switching pair. A pair that limits the edge rate makes the frequency rise with vdd (about 5.9% per 100 mV at tt_027C_1v80 with an 8/4 um pair). A 32/16 um pair keeps the stage starved at tt_027C_1v80, and low-threshold devices keep it starved at ss_125C_1v71 as well. With standard devices the ratio of pushing to Kvco was 0.80 at ss_125C_1v71.
- A fixed floor current does not track the process, while the control leg does. The floor share of the frequency is therefore highest at ss_125C_1v71 and lowest at ff_n40C_1v89, and the floor row and the supply row pull against each other at those two corners. More floor current lifts ff_n40C_1v89 but lowers Kvco at ss_125C_1v71, where the pushing then dominates.
- We tried a vctrl-to-current converter with a degenerated input device and mirrors to both rails, so that the control current would follow the beta multiplier too. It met the floor at ff_n40C_1v89 (0.63) but gave Kvco/f of only 0.4 per volt at ss_125C_1v71, a band 0 tuning range of 1.14, and a pushing ratio of 0.37 to 0.63. It was dropped.
- Degeneration on each stage's control leg did not work, because the resistor's own capacitance bypasses it during each edge, and the fast bands then lost their floor.
- A binary bank gives equal capacitance steps, so the step from band 0 to band 1 is the largest in frequency. The fixed MIM of 0.75 unit that was proposed for it is not needed now, because the wide pair adds fixed capacitance and each band now tunes by a factor of 1.36 (ss_125C_1v71) to 2.4 (ff_n40C_1v89) over the vctrl window.
- Newton found no operating point for the bias block at VDD less 50 mV at ff_n40C_1v89, and the transient operating point then hung. The bench therefore steps the supply inside one transient that starts at VDD.
- The frequency spread from ss_125C_1v71 to ff_n40C_1v89 at 0.50 VDD is 1.44 in band 0 and 1.57 in band 15. The MIM units add to it in the slow bands, because the kit's edge bias of the capacitor is large against a 2.5 um side.
- The first vcobuf gave 92 ps rising edges at ck at ss_125C_1v71. We made the pfets wider than twice the nfets and grew the shared driver, which gives 54 ps.

## Bench

Each run measures five periods after 1.5 ns, with 50 time steps a period at most. A probe at bands 0 and 15 sets the run lengths, since the period grows close to linearly with the bank code, and a run that gives too few edges is repeated once three times as long. The buffer's own loads are capacitors (18 fF on ck, 15 fF on ckout), as in the gate bench, which halves the time per step. A corner takes about 3.5 minutes on one core at each wire scale.
