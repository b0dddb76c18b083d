# Ring oscillator layout

The ring (`cells/vco.spice`) is drawn by `layout/vco.tcl`, a Magic script that places the kit's own device generators for every transistor and MIM capacitor and wires them with explicit metal rectangles and vias. `make layout` runs it in batch and writes `build/layout/vco.gds`, which is not committed. `signoff/vco.toml` and the [[cell]] entry for vco in `signoff/lahfwd.toml` take that GDS with `parasitics = "c"`, so the ring_cell bench and every bench of the IP simulate the extraction. The rest of the IP keeps its estimated wire loads.

![vco layout](../figures/vco_layout.png)

`doc/figures/layout.py` draws the figure from the GDS with the klayout module.

## Floorplan

The block is 113.5 um wide and 40.75 um high. From the bottom, the rows are:

- the band capacitors, 2.4 um wide and 2 um high, in columns, with band 0 below band 1,
- channel B, the metal2 tracks of the nfet sources and drains and the switch nodes,
- the nfet row: the inverter's nfet as two fingers with a shared drain, the four holds in one well, the band switches and the two starving legs,
- channel A, the nfet gate tracks below and the pfet source and drain tracks above,
- the pfet row: the inverter's pfet as two devices and the 18-finger starving pfet,
- channel T, the pfet gate tracks and the ring track from the third stage back to the first.

Every terminal drops to its track on metal1, metal3 risers join tracks across rows, and metal4 joins the top plates. The choices behind it:

- The three stages are drawn alike and side by side, so every ring node sees the same devices, tracks and bank. The third stage's output also runs back along the ring track, about 67 um, which the other two nodes do not carry.
- The inverter pair sits at the left end of its stage beside the input riser, so the input tracks are short and the output leaves on one channel A track to the next stage.
- The band switches and their holds share the nfet row above their own capacitor columns. Each switch node is one short riser from the bank's bottom plate to a channel B track that reaches its switch and its hold. With the holds in the pfet row, the first drawing carried each switch node through the nfet row to channel A.
- Each guard ring is tied on metal1 from its left side, the pfet rings and the hold wells to vdd and the nfet rings to vss, which is the only substrate tap.
- The bias branch sits left of the first stage in the same rows. Its 10 x 10 um capacitor fills the capacitor row there, pbias runs on one riser from its bottom plate to the pfet gate track, and its top plate reaches vdd on metal4.
- Columns of different banks keep 3.1 um between their units and band 0 sits 3.6 um below band 1, because a MIM must keep 1.34 um from metal3 of another net. A unit wider than 2 um moves each column right by the growth of the columns left of it (`grow` in the script).

| port | metal | place |
|---|---|---|
| vdd | metal2 | left edge, channel A, top track |
| vss | metal2 | left edge, channel B |
| vctrl | metal2 | left edge, channel A |
| band3 to band0 | metal2 | left edge, channel A, lowest four tracks |
| out | metal2 | right edge, channel A, the third stage's output track |

## Checks

`signoff run signoff/vco.toml` on the working tree above 19f0a56 with the cells and script described here, the ring of the last attempt under Re-centring the bands (report in `build/signoff/vco/report.json`, kept as build/run5/signoff_vco_folder):

| check | result |
|---|---|
| drc | pass, KLayout deck and Magic's full rules |
| lvs | pass |
| pex | pass, 538.0 fF of wiring (vco.wiring_fF), capacitance only |
| vco.area_um2 | 4625.1 (113.5 by 40.75 um) |
| ring_cell_overlap | 16.32, 15.34 and 16.07% at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, extraction |
| faults | band_contact caught by lvs |

The run ends SIGNOFF PASS.

The extraction's wiring on the nodes that set the bands, from the same run's netlist, in fF, each node's capacitance to every other net summed:

| node | wiring |
|---|---|
| ring1, ring2 | 37.8, 38.0 |
| out (with the ring track) | 48.1 |
| sw3, sw2, sw1, sw0 (each stage) | 17.3, 10.9, 7.6, 6.3 |
| up, down (each stage) | 23.1, 16.2 |
| pbias | 70.8 |

The schematic estimated 5 fF on a ring node and 1 to 3 fF on a switch node. A switch node's wiring includes its bottom plate, and in band 0 every switch node is held to its stage output, so all of it loads the ring node there. The coupling from a ring node to its own switch nodes (0.9 to 1.3 fF a unit) adds to the bank in the bands that use it.

## Bands on the extraction

`signoff sim signoff/lahfwd.toml ring --corner C -j 3 --out build/a5/ring_C` at ss_125C_1v71 and ff_n40C_1v89 and `-j 2 --out build/run5/ring_tt` at tt_027C_1v80, with vco extracted and vcobuf on its schematic. The bench runs each corner at wire_scale = 1 and 2, and the two agree within 0.1% because the ring has no estimated wire loads left. Figures at wire_scale = 1:

| corner | f_low_ghz | f_high_ghz | overlap_min_pct | floor_ratio | lock band | Kvco (MHz/V) | Kvco/f (1/V) | supply_ratio | ring power (mW) | period_drift_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 0.476 | 1.664 | 16.31 | 0.796 | 2 | 994 | 0.802 | 1.262 | 1.959 | -0.0002 |
| ss_125C_1v71 | 0.317 | 1.254 | 15.33 | 0.775 | 0 | 886 | 0.781 | 1.246 | 1.349 | 0.0005 |
| ff_n40C_1v89 | 0.734 | 2.256 | 16.15 | 0.806 | 8 | 904 | 0.762 | 1.233 | 2.884 | 0.0002 |

band_low, band_high, band_overlap and ring_floor are met at every corner. The margins are 4.5% on band_high at ss_125C_1v71 and 8.3% on band_low at ff_n40C_1v89. Kvco/f is 0.76 to 0.80 per volt, inside the 0.33 to 1.33 per volt that the trim can hold. ring_supply stays missed as before.

## Extracted against schematic

The ratio of extracted to schematic frequency, per band, at the ends of the vctrl window. The extraction is the ring_cell bench of `signoff run signoff/vco.toml` above. The schematic is the same `cells/vco.spice` with the layout key off (`signoff sim build/lead/vco_schematic.toml ring_cell --corner C -j 1 --out build/run5/cell_sch_C`, a copy of signoff/vco.toml with `layout = ""` and no [[cell]] or [[fault]]), so the ratio holds the drawn wiring alone.

| band | tt 0.40 VDD | tt 0.60 VDD | ss 0.40 VDD | ss 0.60 VDD | ff 0.40 VDD | ff 0.60 VDD |
|---|---|---|---|---|---|---|
| 0 | 0.568 | 0.587 | 0.559 | 0.585 | 0.575 | 0.591 |
| 1 | 0.597 | 0.611 | 0.584 | 0.604 | 0.601 | 0.614 |
| 2 | 0.616 | 0.626 | 0.602 | 0.614 | 0.618 | 0.628 |
| 3 | 0.650 | 0.657 | 0.642 | 0.648 | 0.647 | 0.655 |
| 4 | 0.664 | 0.668 | 0.658 | 0.659 | 0.659 | 0.665 |
| 5 | 0.688 | 0.691 | 0.689 | 0.687 | 0.679 | 0.685 |
| 6 | 0.706 | 0.706 | 0.709 | 0.706 | 0.695 | 0.699 |
| 7 | 0.730 | 0.730 | 0.738 | 0.733 | 0.717 | 0.720 |
| 8 | 0.746 | 0.744 | 0.753 | 0.747 | 0.732 | 0.735 |
| 9 | 0.759 | 0.759 | 0.770 | 0.764 | 0.745 | 0.747 |
| 10 | 0.766 | 0.765 | 0.776 | 0.771 | 0.750 | 0.753 |
| 11 | 0.784 | 0.781 | 0.795 | 0.789 | 0.766 | 0.768 |
| 12 | 0.791 | 0.790 | 0.804 | 0.796 | 0.775 | 0.777 |
| 13 | 0.802 | 0.799 | 0.815 | 0.809 | 0.785 | 0.786 |
| 14 | 0.810 | 0.806 | 0.820 | 0.815 | 0.792 | 0.793 |
| 15 | 0.822 | 0.818 | 0.836 | 0.830 | 0.805 | 0.805 |

The bare schematic runs band 0 at 2.29 to 2.83 GHz at tt_027C_1v80, because nothing but the devices loads it, and its least overlap is only 9.63, 8.85 and 9.89% at the three corners. The ratio falls from about 0.82 in band 15 to 0.56 to 0.59 in band 0, inside the 0.45 to 0.8 that the tool notes give (Ring oscillators and noise). The first drawing's ring, with a weaker switching pair and 2 um units, gave 0.43 to 0.46 in band 0 and about 0.8 in band 15 on the same terms (working tree above ee0d564).

## Re-centring the bands

The first drawing missed band_high by a wide margin, so the band plan was re-centred on the extraction (review finding R10). Each attempt changed `cells/vco.spice` and the script together and was checked by LVS before it was simulated.

1. First drawing: the cells as they were (2.5 um units, switches of 1 um a unit, the fixed unit redrawn at 2.38 x 2.0 um), the holds in the pfet row and every switch node carried on a riser through the nfet row to channel A. Each ring node carried 41 fF of wiring and band 3's switch node 22.6 fF. The ring_cell bench on the extraction gave band 0 from 0.681 to 0.924 GHz at ss_125C_1v71 and from 0.966 to 1.281 GHz at tt_027C_1v80, against 1.387 to 1.783 and 1.996 to 2.539 GHz on the bare schematic of the same cells, a ratio of 0.50 to 0.52.
2. The fixed unit removed, since the wiring now keeps the step from band 0 to band 1 small, and the holds moved into the nfet row beside the switches, with mp, the band 3 switch and the starving legs folded to lower the rows. The ring bench gave f_high_ghz 1.133 at ss_125C_1v71 (band_high missed), overlap 12.14%, Kvco/f 0.886 per volt and 0.936 mW. A switch node's wiring was still mostly its bottom plate.
3. The units shrunk to 2 um square and the switches to 0.65 um a unit, which keeps each switch's resistance against its unit where it was. The bottom plates, the switch junctions and the ring node's coupling to the banks all shrink with the unit. This met every band row (ring bench, extraction: f_low_ghz 0.425, 0.272 and 0.698, f_high_ghz 1.704, 1.263 and 2.438, overlap 15.07 to 15.31% at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89; committed as 19f0a56), but its phase noise missed the ring's share of the jitter budget by 2.6 dB (doc/notes/jitter.md).

The ring was then redrawn for its phase noise, spending power headroom on it. Those attempts are in doc/notes/jitter.md (The ring against its share); the bands of the last one are given above.

## Problems met

- The kit's MIM generator draws no side under 2 um and clamps the fixed unit's 1.9 um side with a warning, so the first drawing carried a 2.38 x 2.0 um fixed unit of the same area in the schematic too.
- DRC capm.11 (a MIM within 1.34 um of another net's metal3) and met3.3d (metal3 within 0.4 um of a plate wider than 3 um) fired 840 times on the first drawing, between columns of different banks, between band 0 and band 1 and at the output via over the banks. The columns, rows and vias were spaced as given under Floorplan.
- Magic's `load` takes a cell from the working folder if one is there, so a stale `vco.mag` under build/layout was read back and the GDS was half written. `make layout` now empties build/layout first, and since Magic exits 0 when its script fails, the target searches the log for errors and fails when the GDS is missing.
- LVS matched at every drawing but one. The generator's fingers and the split devices (mp, the band 3 switch) merge into the schematic's single devices. A switching nfet of two 5/0.25 um fingers failed LVS, with the stage's output joined to a gate and two nets more in the layout than the schematic: the script's strip and pad positions follow the generator for 0.15 and 0.3 um lengths, and the attempt went on at 0.3 um rather than trace it.

## Planted fault

`tests/faults/band_contact.patch` leaves out the via between the drain of the second stage's band 0 switch and its track. The [[fault]] entry in signoff/vco.toml applies it to a copy, runs `make layout` there and expects lvs to fail. On the first drawing, by hand in a copy, LVS gave FAIL with 30 nets in the layout against 29 in the schematic, the switch's drain and the rest of its node left unmatched. The full run under Checks reported the fault caught by lvs on the drawing described here.

## Runs on the whole IP, and what was not run

`.ci/run` on a clean clone at c9b7094 (1052 s) ran every bench of signoff/lahfwd.toml at the three corners with this extraction of the ring, and every row met before the ring was drawn is still met there (README, Results). The loop bench at ss_125C_1v71 was also run on its own before it (`signoff sim signoff/lahfwd.toml loop --corner ss_125C_1v71 -j 2 --out build/run5/loop_ss`) and gave the same figures.

- The crossing corners (`make crossings`) and `make loop-full` were not run on the drawn ring.
- The extraction is capacitance only, so the wire resistance of the ring nodes is not simulated.
- Density and antenna rules are not run by the sign-off's drc.
