# Ring oscillator layout

The ring (`cells/vco.spice`) is drawn by `layout/vco.tcl`, a Magic script that places the kit's own device generators for every transistor and MIM capacitor and wires them with explicit metal rectangles and vias. `make layout` runs it in batch and writes `build/layout/vco.gds`, which is not committed. `signoff/vco.toml` and the [[cell]] entry for vco in `signoff/lahfwd.toml` take that GDS with `parasitics = "c"`, so the ring_cell bench and every bench of the IP simulate the extraction. The rest of the IP keeps its estimated wire loads.

![vco layout](../figures/vco_layout.png)

`doc/figures/layout.py` draws the figure from the GDS with the klayout module.

## Floorplan

The block is 113.5 um wide and 40.8 um high. From the bottom, the rows are:

- the band capacitors, one column of 2 um units a bank, with band 0 below band 1,
- channel B, the metal2 tracks of the nfet sources and drains and the switch nodes,
- the nfet row: the inverter's nfet, the four holds in one well, the band switches and the two starving legs,
- channel A, the nfet gate tracks below and the pfet source and drain tracks above,
- the pfet row: the inverter's pfet as two devices and the 12-finger starving pfet,
- channel T, the pfet gate tracks and the ring track from the third stage back to the first.

Every terminal drops to its track on metal1, metal3 risers join tracks across rows, and metal4 joins the top plates. The choices behind it:

- The three stages are drawn alike and side by side, so every ring node sees the same devices, tracks and bank. The third stage's output also runs back along the ring track, about 67 um, which the other two nodes do not carry.
- The inverter pair sits at the left end of its stage beside the input riser, so the input tracks are short and the output leaves on one channel A track to the next stage.
- The band switches and their holds share the nfet row above their own capacitor columns. Each switch node is one short riser from the bank's bottom plate to a channel B track that reaches its switch and its hold. With the holds in the pfet row, the first drawing carried each switch node through the nfet row to channel A.
- Each guard ring is tied on metal1 from its left side, the pfet rings and the hold wells to vdd and the nfet rings to vss, which is the only substrate tap.
- The bias branch sits left of the first stage in the same rows. Its 10 x 10 um capacitor fills the capacitor row there, pbias runs on one riser from its bottom plate to the pfet gate track, and its top plate reaches vdd on metal4.
- Columns of different banks are 5.1 um apart and band 0 sits 3.6 um below band 1, because a MIM must keep 1.34 um from metal3 of another net.

| port | metal | place |
|---|---|---|
| vdd | metal2 | left edge, channel A, top track |
| vss | metal2 | left edge, channel B |
| vctrl | metal2 | left edge, channel A |
| band3 to band0 | metal2 | left edge, channel A, lowest four tracks |
| out | metal2 | right edge, channel A, the third stage's output track |

## Checks

`signoff run signoff/vco.toml` on the working tree above ee0d564 with the cells and script described here (report in `build/signoff/vco/report.json`):

| check | result |
|---|---|
| drc | pass, KLayout deck and Magic's full rules |
| lvs | pass, 121 devices and 8 ports match |
| pex | pass, 485.6 fF of wiring (vco.wiring_fF), capacitance only |
| vco.area_um2 | 4625.1 |
| ring_cell_overlap | 15.27, 15.34 and 15.00% at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, extraction |
| faults | band_contact caught by lvs |

The run ends SIGNOFF FAIL only because `signoff/pending` still holds the row vco:spec:ring_cell_overlap, under which nothing fails now.

The extraction's wiring on the nodes that set the bands, from the same run, in fF:

| node | wiring |
|---|---|
| ring1, ring2 | 34.6, 34.8 |
| out (with the ring track) | 44.9 |
| sw3, sw2, sw1, sw0 (each stage) | 16.3, 10.4, 7.5, 6.3 |
| up, down (each stage) | 16.4, 11.7 |
| pbias | 57.1 |

The schematic estimated 5 fF on a ring node and 1 to 3 fF on a switch node. A switch node's wiring includes its bottom plate, and in band 0 every switch node is held to its stage output, so all of it loads the ring node there. The coupling from a ring node to its own switch nodes (0.9 to 1.3 fF a unit) adds to the bank in the bands that use it.

## Bands on the extraction

`signoff sim signoff/lahfwd.toml ring --corner C -j 2 --out build/layout-helper/ring_C`, with vco extracted and vcobuf on its schematic. The bench runs each corner at wire_scale = 1 and 2, and the two agree within 0.1% because the ring has no estimated wire loads left. Figures at wire_scale = 1:

| corner | f_low_ghz | f_high_ghz | overlap_min_pct | floor_ratio | lock band | Kvco (MHz/V) | Kvco/f (1/V) | supply_ratio | ring power (mW) | period_drift_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 0.425 | 1.704 | 15.27 | 0.791 | 2 | 1026 | 0.847 | 1.234 | 1.374 | -0.0002 |
| ss_125C_1v71 | 0.272 | 1.263 | 15.31 | 0.765 | 0 | 969 | 0.856 | 1.191 | 0.940 | 0.0004 |
| ff_n40C_1v89 | 0.698 | 2.438 | 15.07 | 0.801 | 8 | 947 | 0.810 | 1.178 | 2.076 | 0.0002 |

band_low, band_high, band_overlap and ring_floor are met at every corner. The margins are 5.3% on band_high at ss_125C_1v71 and 12.7% on band_low at ff_n40C_1v89. Kvco/f is 0.81 per volt at ff_n40C_1v89, just under the 0.82 to 0.91 of the schematic, and inside the 0.33 to 1.33 per volt that the trim can hold. The ring power is that of the schematic. ring_supply stays missed as before.

## Extracted against schematic

The ratio of extracted to schematic frequency, per band, at the ends of the vctrl window. The extraction is the ring_cell bench of `signoff run signoff/vco.toml` above. The schematic is the same `cells/vco.spice` with the layout key off (`signoff sim build/layout-helper/vco_schematic.toml ring_cell --corner C -j 1 --out build/layout-helper/cell_sch_C`, a copy of signoff/vco.toml with `layout = ""`), so the ratio holds the drawn wiring alone.

| band | tt 0.40 VDD | tt 0.60 VDD | ss 0.40 VDD | ss 0.60 VDD | ff 0.40 VDD | ff 0.60 VDD |
|---|---|---|---|---|---|---|
| 0 | 0.435 | 0.459 | 0.427 | 0.460 | 0.437 | 0.460 |
| 1 | 0.476 | 0.493 | 0.463 | 0.487 | 0.472 | 0.488 |
| 2 | 0.510 | 0.522 | 0.502 | 0.515 | 0.500 | 0.513 |
| 3 | 0.558 | 0.566 | 0.559 | 0.566 | 0.540 | 0.550 |
| 4 | 0.584 | 0.589 | 0.592 | 0.594 | 0.562 | 0.570 |
| 5 | 0.617 | 0.620 | 0.632 | 0.631 | 0.590 | 0.596 |
| 6 | 0.643 | 0.645 | 0.661 | 0.658 | 0.615 | 0.619 |
| 7 | 0.675 | 0.674 | 0.696 | 0.691 | 0.644 | 0.647 |
| 8 | 0.697 | 0.696 | 0.719 | 0.713 | 0.666 | 0.668 |
| 9 | 0.715 | 0.713 | 0.738 | 0.732 | 0.683 | 0.684 |
| 10 | 0.724 | 0.721 | 0.748 | 0.742 | 0.692 | 0.693 |
| 11 | 0.745 | 0.742 | 0.769 | 0.763 | 0.712 | 0.712 |
| 12 | 0.757 | 0.753 | 0.779 | 0.773 | 0.725 | 0.724 |
| 13 | 0.769 | 0.766 | 0.793 | 0.786 | 0.737 | 0.736 |
| 14 | 0.777 | 0.775 | 0.802 | 0.796 | 0.747 | 0.746 |
| 15 | 0.794 | 0.790 | 0.817 | 0.811 | 0.762 | 0.761 |

The bare schematic runs band 0 at 3.02 to 3.71 GHz at tt_027C_1v80, because nothing but the devices loads it, and its least overlap is only 3.12, 3.06 and 4.27% at the three corners. The ratio falls from about 0.8 in band 15 to 0.43 to 0.46 in band 0, the low end of the 0.45 to 0.8 that the tool notes give (Ring oscillators and noise).

Against the schematic as it was (2.5 um units, a fixed unit, estimated wire loads at wire_scale = 1, doc/notes/ring.md), the ring bench above gives these ratios. They hold the re-centring as well as the wiring.

| band | tt 0.40 VDD | tt 0.60 VDD | ss 0.40 VDD | ss 0.60 VDD | ff 0.40 VDD | ff 0.60 VDD |
|---|---|---|---|---|---|---|
| 0 | 0.832 | 0.832 | 0.871 | 0.870 | 0.794 | 0.795 |
| 1 | 0.901 | 0.897 | 0.952 | 0.944 | 0.853 | 0.851 |
| 2 | 0.948 | 0.940 | 0.997 | 0.985 | 0.898 | 0.893 |
| 3 | 1.008 | 0.998 | 1.063 | 1.048 | 0.954 | 0.946 |
| 4 | 1.029 | 1.017 | 1.079 | 1.062 | 0.977 | 0.969 |
| 5 | 1.065 | 1.052 | 1.116 | 1.099 | 1.011 | 1.002 |
| 6 | 1.094 | 1.082 | 1.141 | 1.125 | 1.044 | 1.033 |
| 7 | 1.130 | 1.117 | 1.180 | 1.162 | 1.079 | 1.069 |
| 8 | 1.157 | 1.144 | 1.198 | 1.182 | 1.111 | 1.099 |
| 9 | 1.174 | 1.162 | 1.214 | 1.200 | 1.128 | 1.117 |
| 10 | 1.182 | 1.169 | 1.222 | 1.206 | 1.137 | 1.127 |
| 11 | 1.206 | 1.192 | 1.244 | 1.226 | 1.163 | 1.151 |
| 12 | 1.217 | 1.203 | 1.253 | 1.237 | 1.176 | 1.166 |
| 13 | 1.229 | 1.218 | 1.262 | 1.247 | 1.189 | 1.179 |
| 14 | 1.240 | 1.226 | 1.269 | 1.256 | 1.201 | 1.192 |
| 15 | 1.256 | 1.244 | 1.291 | 1.273 | 1.221 | 1.210 |

## Re-centring the bands

The first drawing missed band_high by a wide margin, so the band plan was re-centred (review finding R10). Each attempt changed `cells/vco.spice` and the script together, and was checked by LVS before it was simulated.

1. First drawing: the cells as they were (2.5 um units, switches of 1 um a unit, the fixed unit redrawn at 2.38 x 2.0 um), the holds in the pfet row and every switch node carried on a riser through the nfet row to channel A. Each ring node carried 41 fF of wiring and band 3's switch node 22.6 fF. The ring_cell bench on the extraction gave band 0 from 0.681 to 0.924 GHz at ss_125C_1v71 and from 0.966 to 1.281 GHz at tt_027C_1v80, against 1.387 to 1.783 and 1.996 to 2.539 GHz on the bare schematic of the same cells, a ratio of 0.50 to 0.52.
2. The fixed unit removed, since the wiring now keeps the step from band 0 to band 1 small, and the holds moved into the nfet row beside the switches, with mp, the band 3 switch and the starving legs folded to lower the rows. The ring bench gave f_high_ghz 1.133 at ss_125C_1v71 (band_high missed), overlap 12.14%, Kvco/f 0.886 per volt and 0.936 mW. A switch node's wiring was still mostly its bottom plate.
3. The units shrunk to 2 um square and the switches to 0.65 um a unit, which keeps each switch's resistance against its unit where it was. The bottom plates, the switch junctions and the ring node's coupling to the banks all shrink with the unit. This is the design above, and it meets every band row.

## Problems met

- The kit's MIM generator draws no side under 2 um and clamps the fixed unit's 1.9 um side with a warning, so the first drawing carried a 2.38 x 2.0 um fixed unit of the same area in the schematic too.
- DRC capm.11 (a MIM within 1.34 um of another net's metal3) and met3.3d (metal3 within 0.4 um of a plate wider than 3 um) fired 840 times on the first drawing, between columns of different banks, between band 0 and band 1 and at the output via over the banks. The columns, rows and vias were spaced as given under Floorplan.
- Magic's `load` takes a cell from the working folder if one is there, so a stale `vco.mag` under build/layout was read back and the GDS was half written. `make layout` now empties build/layout first, and since Magic exits 0 when its script fails, the target searches the log for errors and fails when the GDS is missing.
- LVS matched at every drawing. The generator's fingers and the split devices (mp, the band 3 switch) merge into the schematic's single devices.

## Planted fault

`tests/faults/band_contact.patch` leaves out the via between the drain of the second stage's band 0 switch and its track. Applied with `patch -p1` to a plain copy of the project in build/layout-helper/faultcopy, `make layout` there and `signoff run signoff/vco.toml --only lvs` gave FAIL: 30 nets in the layout against 29 in the schematic, with the switch's drain and the rest of its node left unmatched. The [[fault]] entry in signoff/vco.toml runs the same, and the full run above reported it caught by lvs.

## Not run

- The IP's other benches (pump, model, loop, bypass) were not run on the extraction, nor the crossing corners.
- The extraction is capacitance only, so the wire resistance of the ring nodes is not simulated.
- The whole `signoff run signoff/lahfwd.toml` was not run.
