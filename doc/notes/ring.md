# Ring oscillator design notes

The ring is three current-starved inverters with a 4-bit binary bank of unit MIM capacitors (3.6 by 2 um) on every stage, switched to vss by nfets of 0.65 um a unit. The ring is drawn in Magic, and every bench simulates its extraction (doc/notes/layout.md), whose wiring takes the place of the fixed MIM that the schematic had before. Each stage has a switching pair (the pfet at minimum length, the nfet at 0.3 um for its flicker, doc/notes/jitter.md), an nfet leg driven by vctrl, an always-on nfet leg with its gate at the cell's vdd, and a pfet that mirrors both legs through a small bias branch. The whole cell runs from the regulator's vreg through its vdd port (see Re-centring for the regulator). The starving devices are 0.5 um long to keep flicker down. An off switch node is held to its stage output by a minimum pfet whose gate is the band bit (see Band switch hold).

| port | use |
|---|---|
| vctrl | tuning, 0.40 to 0.60 VDD in lock |
| band3 to band0 | bank code, 0 is the fastest band |
| out | third ring node, to vcobuf |

The always-on legs keep the ring running with vctrl at ground, and because they follow the process as the control leg does, Kvco/f stays between 0.63 and 0.81 per volt in the lock band at the three corners. Before the regulator their gates at VDD made the supply push the ring harder than vctrl tunes it, so the project row ring_supply was missed. The ring's supply is now vreg, and the row is read on the bench that carries the regulator.

## Re-centring for the regulator

The whole vco cell now runs from the regulator through its vdd port, at 1.50 V by design and 1.455 to 1.545 V over corners and crossings (row vreg_level). vctrl stays a share of the outer VDD, 0.40 to 0.60 VDD in lock, because the pump and the preset run on VDD, and the band bits still come from the logic on VDD and drive gates only. The always-on legs keep their gates on the cell's vdd port, which is now vreg. The drawing before the re-centring ran band 0 at 0.60 VDD at 1.005 GHz at ss_125C_1v71 with the ring on 1.50 V, against 1.272 GHz on 1.71 V, so the ring had to be made about 35% faster there, and faster still at the cold crossing below.

The worst case for band_high on the regulated level is not ss_125C_1v71 but the cold crossing ss_n40C_1v71. There the drawing before gave 0.821 GHz on 1.455 V (0.799 GHz with the resistance estimate) against 1.336 GHz on 1.71 V, because little gate drive is left above the cold, slow thresholds at 1.455 V. The band bank had room to spare at the other end: band 15 at 0.40 VDD ran at only 0.450 GHz at ff_n40C_1v89 on 1.545 V.

| device | before | now | reason |
|---|---|---|---|
| xmps, starving pfet | 90/0.5 um, 18 fingers | 340/0.5 um, 34 fingers of 10 um | the rising edge limits band 0 at 1.455 V, cold and slow |
| xmp, switching pfet | 10/0.15 um, 4 fingers | 30/0.15 um, 12 fingers | the same edge |
| xmn, switching nfet | 10/0.3 um, 2 fingers | 15/0.3 um, 3 fingers | the falling edge, still at 0.3 um for its flicker |
| xmnc, control leg | 25/0.5 um | 71.5/0.5 um, 11 fingers of 6.5 um | gain |
| xmna, always-on leg | 5.6/0.5 um | 10/0.5 um, 2 fingers | floor, a smaller share than before for Kvco/f |
| xmbp, bias pfet | 22.5/0.5 um | 20/0.5 um, 2 fingers of 10 um | the branch draws DC current, so it is not grown |
| xmbc, xmba, bias nfets | 6.25/0.5, 1.4/0.5 um | 6.5/0.5, 1.12/0.5 um | a tenth of the stage's legs |
| band unit | 2.4 by 2 um | 3.6 by 2 um | band 15 below 0.8 GHz at ff_n40C_1v89 on 1.545 V |

The switches, holds and bias capacitor are as before. The bias pfet at 0.5 um is about a fifth as strong as an nfet of its size, so pbias sits 0.07 to 0.36 V above vss (a dc operating point of the branch alone at each corner, vctrl from 0 to 0.60 VDD) and the starving pfets run close to full gate drive. pbias still falls as vctrl rises, which adds to the gain at the low end of the window, and at ff_n40C_1v89 it reaches 0.09 V at 0.60 VDD, where the pfets can give no more and the tuning flattens.

### Runs

Every figure in this section is extracted. The ring was drawn for each set of sizes, checked by LVS with `signoff extract signoff/vco.toml vco`, and run on that netlist in scratch decks made from the ring bench's tuning deck: the ring on a source of its own at 1.455, 1.50 or 1.545 V, vcobuf on its schematic on VDD with 18 and 15 fF on its outputs, vctrl and the band bits from VDD through 1 kOhm, one ngspice thread a run, 50 steps a period at most and five or more periods after 1.5 ns. vcobuf's own first stage moves to vreg with the regulator, which these decks do not have. band_high_resistance is `lahfwd.ring.with_resistance` on the same netlist with the drawing's own wiring table and the kit's figures of the corner. The ring bench still feeds the ring from VDD until the regulator joins it, and was not run for these figures. The decks and their folders were in scratch space and were not kept.

The figures of the drawing at 0ccaf30, at each corner and crossing, with the regulator level that is worst for each row (band_high and band_high_resistance on 1.455 V, band_low and the greatest current on 1.545 V, overlap and floor the least over the three levels):

| corner | band_low, f_low_ghz at 1.545 V | band_high, f_high_ghz at 1.455 V | band_high_resistance at 1.455 V | band_overlap, least over 1.455 to 1.545 V (%) | ring_floor, least | lock band at 1.50 V | Kvco (MHz/V), Kvco/f (1/V) at 1.50 V | current at 1.50 V, lock band (mA) | greatest current at 1.545 V (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 0.5355 | 1.5937 | 1.5155 | 21.84 | 0.680 | 4 | 898, 0.784 | 1.291 | 1.594 |
| ss_125C_1v71 | 0.4221 | 1.3862 | 1.3012 | 19.42 | 0.670 | 2 | 941, 0.814 | 1.138 | 1.426 |
| ff_n40C_1v89 | 0.7117 | 1.8540 | 1.7842 | 19.71 | 0.694 | 7 | 747, 0.627 | 1.470 | 1.795 |
| ss_n40C_1v71 | 0.3902 | 1.3050 | 1.2372 | 25.38 | 0.772 | 1 | 1433, 1.245 | 1.001 | 1.328 |
| ff_125C_1v71 | 0.7077 | 1.7918 | 1.7164 | 14.80 | 0.679 | 7 | 808, 0.685 | 1.465 | 1.785 |
| ss_125C_1v71_rc_low | 0.5277 | 1.3944 | 1.3469 | 20.95 | 0.677 | 2 | 936, 0.779 | 1.128 | 1.414 |
| ff_n40C_1v89_rc_high | 0.5677 | 1.8439 | 1.7180 | 16.81 | 0.691 | 5 | 747, 0.633 | 1.475 | 1.802 |

Every band row holds at every corner and crossing: band_high_resistance by 3.1% at ss_n40C_1v71 and by 8.4% at ss_125C_1v71, band_low by 11.0% at ff_n40C_1v89 and 11.5% at ff_125C_1v71, band_overlap by 14.80% against 3% (bands 1 and 2 everywhere) and ring_floor at 0.670 against 0.6. ring_cell_overlap (signoff/vco.toml, the ring alone on its own 1.50 V source) is 21.92, 19.45 and 20.13% at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 (`signoff run signoff/vco.toml`, doc/notes/layout.md, Checks) and 25.68, 15.12, 21.18 and 17.36% at ss_n40C_1v71, ff_125C_1v71, ss_125C_1v71_rc_low and ff_n40C_1v89_rc_high (`signoff sim` of a scratch configuration that includes signoff/vco.toml and adds the four crossing corners, one run each).

Kvco is taken at 0.45 and 0.55 VDD in the band that holds 1.2 GHz with its middle nearest, as the ring bench does. Kvco/f is 0.63 to 0.81 per volt at the three corners, against 0.73 to 0.80 on the drawing before, 0.63 to 0.78 at three of the crossings and 1.25 at ss_n40C_1v71, where the control leg starts from near its cold threshold. The ring draws 1.00 to 1.48 mA from vreg in the lock band on 1.50 V, and at most 1.80 mA (band 0 at 0.60 VDD on 1.545 V at ff_n40C_1v89 and ff_n40C_1v89_rc_high), inside the regulator's 2.0 mA. The least is 0.67 mA (band 15 at 0.40 VDD, ss_n40C_1v71 on 1.455 V) and 0.655 mA with vctrl at 0, a little under the regulator's 0.7 mA.

The band tables at the three corners with the ring on 1.50 V, in GHz:

| band | 0 V | 0.40 VDD | 0.50 VDD | 0.60 VDD |
|---|---|---|---|---|
| 0 | 1.138 | 1.292 | 1.585 | 1.709 |
| 1 | 1.046 | 1.190 | 1.473 | 1.592 |
| 2 | 0.946 | 1.076 | 1.341 | 1.452 |
| 3 | 0.883 | 1.005 | 1.258 | 1.364 |
| 4 | 0.802 | 0.911 | 1.146 | 1.244 |
| 5 | 0.750 | 0.853 | 1.077 | 1.171 |
| 6 | 0.698 | 0.793 | 1.004 | 1.092 |
| 7 | 0.662 | 0.752 | 0.954 | 1.039 |
| 8 | 0.618 | 0.701 | 0.891 | 0.971 |
| 9 | 0.585 | 0.664 | 0.846 | 0.923 |
| 10 | 0.551 | 0.625 | 0.797 | 0.870 |
| 11 | 0.527 | 0.598 | 0.764 | 0.834 |
| 12 | 0.500 | 0.566 | 0.724 | 0.791 |
| 13 | 0.478 | 0.542 | 0.694 | 0.759 |
| 14 | 0.456 | 0.517 | 0.663 | 0.724 |
| 15 | 0.440 | 0.499 | 0.640 | 0.699 |

ss_125C_1v71:

| band | 0 V | 0.40 VDD | 0.50 VDD | 0.60 VDD |
|---|---|---|---|---|
| 0 | 0.988 | 1.137 | 1.359 | 1.470 |
| 1 | 0.911 | 1.056 | 1.280 | 1.391 |
| 2 | 0.813 | 0.943 | 1.156 | 1.263 |
| 3 | 0.754 | 0.877 | 1.085 | 1.189 |
| 4 | 0.672 | 0.779 | 0.970 | 1.067 |
| 5 | 0.626 | 0.727 | 0.911 | 1.004 |
| 6 | 0.576 | 0.667 | 0.839 | 0.927 |
| 7 | 0.542 | 0.629 | 0.794 | 0.878 |
| 8 | 0.500 | 0.578 | 0.732 | 0.810 |
| 9 | 0.472 | 0.546 | 0.693 | 0.768 |
| 10 | 0.441 | 0.509 | 0.648 | 0.719 |
| 11 | 0.420 | 0.485 | 0.618 | 0.687 |
| 12 | 0.395 | 0.456 | 0.581 | 0.646 |
| 13 | 0.377 | 0.435 | 0.555 | 0.618 |
| 14 | 0.358 | 0.412 | 0.527 | 0.587 |
| 15 | 0.345 | 0.396 | 0.508 | 0.565 |

ff_n40C_1v89:

| band | 0 V | 0.40 VDD | 0.50 VDD | 0.60 VDD |
|---|---|---|---|---|
| 0 | 1.364 | 1.546 | 1.887 | 2.005 |
| 1 | 1.263 | 1.434 | 1.758 | 1.871 |
| 2 | 1.157 | 1.313 | 1.616 | 1.721 |
| 3 | 1.089 | 1.236 | 1.526 | 1.626 |
| 4 | 0.999 | 1.134 | 1.405 | 1.498 |
| 5 | 0.941 | 1.069 | 1.327 | 1.417 |
| 6 | 0.884 | 1.003 | 1.248 | 1.332 |
| 7 | 0.843 | 0.957 | 1.192 | 1.273 |
| 8 | 0.792 | 0.899 | 1.123 | 1.200 |
| 9 | 0.754 | 0.856 | 1.070 | 1.144 |
| 10 | 0.713 | 0.809 | 1.013 | 1.084 |
| 11 | 0.685 | 0.778 | 0.975 | 1.043 |
| 12 | 0.653 | 0.741 | 0.929 | 0.995 |
| 13 | 0.627 | 0.712 | 0.893 | 0.956 |
| 14 | 0.600 | 0.681 | 0.856 | 0.917 |
| 15 | 0.581 | 0.659 | 0.829 | 0.888 |

### Pump trim

The count difference that the logic takes, dcount = 128 (f(0.60 VDD) - f(0.40 VDD)) / (N 50 MHz), was worked out from the same tables for N = 16 to 24 in the band whose f(0.50 VDD) is nearest N x 50 MHz, on all three regulator levels: 33.3 to 40.6 at the three corners and 29.8 to 45.8 with the crossings (29.1 to 52.8 over every band whose window holds the target). All of it lies inside the table's 15 to 61, so the table (`rtl/trim_table.py`) did not change, and the codes picked are 1 and 2 at the corners and 0 to 3 with the crossings. The trimmed bandwidth was estimated from the same tables with the code that the table gives for each dcount, Icp = (4 + code) x 5 uA x VDD / 1.8, the slope at the lock point of a cubic fitted through the five vctrl points of the band, and the exact crossover of `rtl/trim_table.py` with the nominal R1, C1 and C2. It gives 1.04 to 1.64 MHz at tt_027C_1v80, 1.23 to 1.83 MHz at ss_125C_1v71 and 0.97 to 2.23 MHz at ff_n40C_1v89, and 1.75 to 2.27 MHz at ss_n40C_1v71, 1.14 to 1.80 MHz at ff_125C_1v71, 1.33 to 1.86 MHz at ss_125C_1v71_rc_low and 0.84 to 1.68 MHz at ff_n40C_1v89_rc_high, so the 1.0 to 2.1 MHz window is missed at ff_n40C_1v89 and at two crossings. The same estimate on the drawing before, with its ring on VDD in the same decks (which gave the ring bench's own figures again at tt_027C_1v80: f_low_ghz 0.4787, f_high_ghz 1.6775, overlap 15.61%, Kvco 936 MHz/V), gave 1.47 to 1.85 MHz, where the model bench gave 1.23 to 1.81 MHz.

The cause is the shape of the tuning curve and not the table. On the regulated level the slope from 0.40 to 0.45 VDD in the lock band is 1.45 to 1.82 times the chord that dcount measures at the warm and fast corners, and 0.82 times at ss_n40C_1v71. On the drawing before it was 1.04 to 1.11 times. Two width sweeps on this drawing's extraction at ff_n40C_1v89 on 1.50 V ruled out the two causes we suspected first: a bias pfet three times as wide, so that pbias no longer bottoms out, left the ratio at 1.68, and always-on legs 1.5 times as wide left it at 1.72 (with Kvco/f down to 0.45 per volt and band_low at 0.735 GHz). A switching nfet or a switching pfet 1.5 times as wide left it at 1.68 and 1.75. The cause was not traced further. A different target for the table moves both ends of the spread together, so the table was left as it is. The model bench, which fits the band tables at each corner and reads the bandwidth at the logic's own codes, has not been run on this ring, and its bandwidth rows must be run before the ring is taken into the IP.

### Attempts

Each attempt below is extracted. The width sweeps scaled device widths in the extracted netlist of an earlier drawing, which keeps its wiring, so they read high once the wider devices are drawn.

1. The drawing before, ring on its own source: band 0 at 0.60 VDD gave 0.915 GHz with resistance at ss_125C_1v71 and 0.799 GHz at ss_n40C_1v71 on 1.455 V, band_high missed at both.
2. Width sweeps on that extraction, band 0 at 0.60 VDD on 1.455 V at ss_n40C_1v71: starving devices and bias twice as wide gave 0.994 GHz, and with the switching pair 1.5 times wider 1.115 GHz. Only the pfet of the pair paid: with the starving devices twice as wide, xmp twice as wide gave 1.200 GHz and xmn twice as wide 0.903 GHz. Low-threshold devices for the pair were not taken, since the kit's pfet_01v8_lvt is binned from 0.35 um and a second implant would redraw every row.
3. The first redraw (xmps 240 um, xmp 30 um, xmn 15 um, control leg 50 um, always-on leg 11.2 um, bias branch twice as wide, 3.6 um units): 1.142 GHz with resistance at ss_n40C_1v71 (band_high_resistance missed) and 1.92 mA at ff_n40C_1v89. Each ring node carried 53.8 fF of wiring against 38.5 fF, mostly the twelve-finger pfet's bars against the up node (+4.2 fF), the larger bank (+3.9 fF) and the supplies (+4.2 fF), and the bias branch drew 0.5 mA at ff_n40C_1v89 with pbias at 0.09 V, which gave the ring no speed.
4. The bias branch back near its first widths (xmbp 20 um, so the starving pfet mirrors it 17 times), the starving pfet 340 um and the control leg 68.75 um (committed as 221fc7b): 1.242 GHz with resistance at ss_n40C_1v71, 0.756 GHz for band 15 at ff_n40C_1v89 on 1.545 V, 1.80 mA there, and Kvco/f 0.65 per volt at ss_125C_1v71 on 1.455 V.
5. Always-on legs at 0.6 and control legs at 1.15 times attempt 4 (width sweep): ring_floor 0.577 at ss_125C_1v71 (missed) and Kvco/f 1.56 per volt at ss_n40C_1v71, outside the 0.33 to 1.33 that the trim table holds. Not drawn.
6. Always-on legs at 0.8 and control legs at 1.05 times attempt 4, the drawing now (0ccaf30).

## Results before the regulator

The drawn ring's bands, and band 0 with the estimated resistance of its supply straps, ring node wiring and switching gates (project row band_high_resistance), are in doc/notes/layout.md.

These figures are those of the ring on VDD, before the re-centring. They come from `signoff sim signoff/lahfwd.toml ring --corner C -j 2`, one run at each corner, each at wire_scale = 1 and 2, on the schematic of 8ef7642 (2.5 um units, a fixed unit on every stage, switches of 1 um a unit) with junction areas and estimated wire loads, with the band switch hold in place. The drawn ring's figures are in doc/notes/layout.md. Kvco, Kvdd and the period drift are taken in the band that holds 1.2 GHz, at 0.50 VDD, and the power is that of the ring alone there.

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
