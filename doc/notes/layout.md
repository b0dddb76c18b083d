# Ring oscillator layout

The ring (`cells/vco.spice`) is drawn by `layout/vco.tcl`, a Magic script that places the kit's own device generators for every transistor and MIM capacitor and wires them with explicit metal rectangles and vias. `make layout` runs it in batch and writes `build/layout/vco.gds`, which is not committed. `signoff/vco.toml` and the [[cell]] entry for vco in `signoff/lahfwd.toml` take that GDS with `parasitics = "c"`, so the ring_cell bench and every bench of the IP simulate the extraction. The rest of the IP keeps its estimated wire loads.

![vco layout](../figures/vco_layout.png)

`doc/figures/layout.py` draws the figure from the GDS with the klayout module. It shows the re-centred drawing, from the `make layout` of 0ccaf30.

## Floorplan

The block is 133.3 um wide and 46.75 um high, with a stage pitch of 38.4 um, since the ring was re-centred for the regulator (doc/notes/ring.md, Re-centring for the regulator). From the bottom, the rows are:

- the band capacitors, 3.6 um wide and 2 um high, in columns, with band 0 below band 1,
- channel B, the metal2 tracks of the nfet sources and drains and the switch nodes,
- the nfet row: the inverter's nfet as three 5 um fingers, the four holds in one well, the band switches and the two starving legs (eleven 6.5 um fingers on vctrl, two 5 um fingers on vdd), with the vss strap over its lower half,
- channel A, the nfet gate tracks below and the pfet source and drain tracks above,
- the pfet row: the inverter's pfet as one device of twelve 2.5 um fingers and the starving pfet of 34 fingers of 10 um, with the vdd strap over channel A's top track and the row's lower part,
- channel T, the pfet gate tracks, and on metal4 the ring track from the third stage back to the first.

Every terminal drops to its track on metal1, metal3 risers join tracks across rows, and metal4 joins the top plates and carries the supplies. The choices behind it:

- The three stages are drawn alike and side by side, so every ring node sees the same devices, tracks and bank. The third stage's output also runs back along the ring track, about 81 um, which the other two nodes do not carry (see Wiring of the ring nodes).
- The starving pfet's fingers are 10 um long, so the pfet row is 5 um taller and the stage only 6.6 um wider than before the re-centring. A wider stage would lengthen every ring node's channel A track and the ring track.
- The inverter pair sits at the left end of its stage beside the input riser, so the input tracks are short and the output leaves on one channel A track to the next stage.
- The band switches and their holds share the nfet row above their own capacitor columns. Each switch node is one short riser from the bank's bottom plate to a channel B track that reaches its switch and its hold. With the holds in the pfet row, the first drawing carried each switch node through the nfet row to channel A.
- Each guard ring is tied on metal1 from its left side, the pfet rings and the hold wells to vdd and the nfet rings to vss, which is the only substrate tap.
- The bias branch sits left of the first stage in the same rows. Its 10 x 10 um capacitor fills the capacitor row there, pbias runs on one riser from its bottom plate to the pfet gate track, and its top plate reaches channel B's vdd track on metal4, below the vss strap.
- Columns of different banks keep 3.1 um between their units and band 0 sits 3.6 um below band 1, because a MIM must keep 1.34 um from metal3 of another net. A unit wider than 2 um moves each column right by the growth of the columns left of it (`grow` in the script).

| port | metal | place |
|---|---|---|
| vdd | metal4 | left edge, the vdd strap over the pfet row |
| vss | metal4 | left edge, the vss strap over the nfet row |
| vctrl | metal2 | left edge, channel A |
| band3 to band0 | metal2 | left edge, channel A, lowest four tracks |
| out | metal2 | right edge, channel A, the third stage's output track |

## Supplies and gates

A capacitance-only extraction hides the resistance of the supply tracks and of the gate poly, so both are drawn to keep it small, and the ring bench estimates what is left (next section).

- vdd and vss run on metal4 straps, 3 um wide, across the whole block. The vdd strap covers channel A's vdd track and the bottom of the pfet row, and the vss strap the lower half of the nfet row. Their ports are on the straps at the left edge.
- Each stage has one via stack (via2 and via3) on each supply track: 43 cuts along the starving pfet's fingers on vdd and 39 cuts from the band switches to the always-on leg on vss. The bias branch has two stacks of 2 cuts on vdd and one on vss. The vss strap reaches its stacks in channel B on metal4 stubs, because the bias capacitor's vdd riser crosses channel B on metal4 at the left.
- The kit's technology LEF for sky130_fd_sc_hd gives the average current limits at Tj = 90 °C: 6.8 mA/um of metal4, 2.8 mA/um of metal2 and 0.48 mA a via2 or via3 cut. A 3 um strap carries 20 mA against the ring's 1.8 mA at most (band 0 at 0.60 VDD, ff_n40C_1v89, ring on 1.545 V), which leaves room for the lower limit at 125 °C. A stage's share, under 0.6 mA, spreads over 43 or 39 cuts, and no metal2 stretch between a stack and a drop carries more than a few fingers' current. The old 0.3 um metal2 rails carried up to 1.8 mA against their 0.84 mA.
- The inverter pfet is one device of twelve 2.5 um fingers at 0.15 um round six drains. With top and bottom contacts on, the kit's generator gives each finger one pad at alternate ends (the even fingers at the bottom, the odd ones at the top) and sets the strips 0.48 um apart. A short finger contacted once has the gate resistance of a 5 um finger contacted at both ends, and every drain strip of the ring node is an inner one.
- The bottom pads reach the stage's input riser on metal2 and the top pads the input track in channel T. The inner strips lie between pads at both ends and cannot drop, so the seven source strips are joined on metal2 across the device 1.5 um above its box, and the outer two drop to the up track on 0.23 um metal1 at the device's edges, 0.15 um from the pads and the guard ring. The guard ring's tie moves 0.03 um left for the same reason. The drains are joined on metal2 2.9 um above the box and reach the output riser, which runs up into the pfet row.
- The drain vias of every ring node have two cuts in a row, and so have the via2 at each end of the channel A output track and the via3 at each end of the ring track. The vias to the band bank and to the next stage's gate pads keep one cut (Ring node cuts, attempts).
- The inverter nfet's gates (three 5 um fingers at 0.3 um) keep their contacts on top. Bottom contacts were drawn twice and cost more speed in wiring than their lower resistance won (see Straps and gate contacts, attempts). mn's two drain strips (the inner one and the right-hand outer one) reach the output riser on one metal2 tap beside the device, and the riser moved 1 um right of where it was to clear the third strip's via.

## Resistance estimate

`make layout` writes `build/layout/vco_wiring.txt` beside the GDS, from the script's own numbers, so no width, length or cut count is typed twice. It holds:

| row | fields | use |
|---|---|---|
| strap | net, layer, width, port place | strap resistance per um and where its port is |
| track | net, layer, width | the metal2 track under the stacks |
| stack | net, group, place, cuts, track length, stub width, stub length | one via stack: the stage (s0 to s2) or the bias branch it feeds, its via2 and via3 cuts, the metal2 run to the farthest drop that it serves and its stub |
| gate | device, type, finger width, length, contacted ends, neck | a switching device's gate finger, with the poly neck from its diffusion to each gate pad |
| wire | stage, branch, layer, width, length | a piece of track or riser on one branch of the ring node that the stage drives |
| cut | stage, branch, contact, cuts | a via on that branch, its cuts in parallel |
| load | stage, branch, type, fingers | the next stage's gate fingers at the end of a gate branch |

The neck is the generator's own reach from the gate to its contact (0.32 um on the pfet, 0.275 um on the nfet) less half the 0.33 um pad, which the script reads from the kit's Magic rules. It gives 0.155 and 0.110 um, the same as the drawn GDS, so a pfet finger's neck is about one square of poly at each contacted end.

The ring bench (`lahfwd/ring.py`) takes the kit's figures for the corner from the model files that signoff's header loads: the sheet and cut resistances from `libs.tech/combined/continuous/parameters_res_{nom,high,low}.spice` under $PDK_ROOT (nominal plus corner_factor times the step, so the res corner of ss_125C_1v71 and ff_n40C_1v89 is taken), and their temperature coefficients from `models_resistors.spice` beside it, at the header's .temp against the models' 30 °C. Widths are taken as drawn, with no etch bias. A licon on poly is 145 Ohm and an mcon 9.3 Ohm at typical. At ss_125C_1v71 a via1 cut is 13.0 Ohm, a via2 or via3 cut 7.5 Ohm and metal2 0.185 Ohm a square. The bench then copies the extracted netlist into its run folder with:

- each rail as a ladder: the strap from the port past every stack in order, and from each stack its stub, its cuts in parallel and its metal2 run to the devices of its group, which are told apart by their nets (xs1_ to xs3_ for the stages, the rest for the bias branch). Capacitance to a rail stays on the port.
- each ring node as a tree from its hub, the driving stage's output riser at the channel A output track, where the node keeps its name and all of its capacitance. From the hub run the pfet drains (a via1 on each drain strip, the metal2 bar, its via2 and the riser), the nfet drains (a via1 on each drain strip, the metal2 tap, its via2 and the riser), the band bank and holds (the riser down to channel B, the b_out track with a via2 at each end, the riser to the top-plate bar, its via3 and the whole metal4 bar), the path to the next stage's input riser (the 34.4 um channel A track with a via2 at each end, or for out the riser up to channel T, the 80.8 um metal4 ring track and a via3 at each end) and, for out, the 34.35 um track to the port. From the input riser the gate branches run to the nfet's pads (the a_in track, its via1, the metal1 rise and pad bar), to the pfet's top pads (the t_in track in the same way) and to its bottom pads (metal2 and one via1 a pad).
- each finger of a device whose gate is a ring node behind its own resistor from the end of its gate branch, (licon + mcon + Rsheet neck / L) / ends + Rsheet W / L / k, with k = 3 for one contacted end and 12 for two, the usual share of a distributed gate.

It runs band 0 at 0.60 VDD on that netlist and prints `f_high_resistance_ghz`, held by the project row band_high_resistance (at least 1.2 GHz), with the loss against the extraction alone, the resistance from each port to the farthest stage, for each ring node the larger drain branch, the hub to the pads of its costliest gate branch and the bank branch, and the gate resistance per finger.

Figures of the re-centred drawing (0ccaf30), extracted, band 0 at 0.60 VDD with the ring on 1.455 V, the low end of the regulator's spread. They come from scratch decks made from the ring bench's tuning deck, with the ring on a source of its own and vcobuf on VDD, on the netlist of `signoff extract signoff/vco.toml vco`, and the estimate is `lahfwd.ring.with_resistance` on that netlist with the drawing's own wiring table and the kit's figures of each corner (doc/notes/ring.md, Re-centring for the regulator, has the runs). The ring bench itself feeds the ring from VDD until the regulator joins it, so its own figures of this row are not given here.

| corner | f_high_ghz (extraction) | f_high_resistance_ghz | loss (%) | vdd, vss to s2 (Ohm) | drain (Ohm) | hub to gate pads (Ohm) | bank (Ohm) | pfet finger (Ohm) | nfet finger (Ohm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 1.5937 | 1.5155 | 4.91 | 2.29, 2.42 | 4.60 | 34.5 | 16.6 | 470.8 | 438.7 |
| ss_125C_1v71 | 1.3862 | 1.3012 | 6.13 | 3.61, 3.82 | 9.72 | 63.2 | 32.3 | 650.3 | 611.0 |
| ff_n40C_1v89 | 1.8540 | 1.7842 | 3.76 | 1.43, 1.52 | 2.17 | 19.4 | 7.4 | 324.2 | 297.0 |
| ss_n40C_1v71 | 1.3050 | 1.2372 | 5.20 | 2.12, 2.26 | 6.92 | 42.3 | 21.3 | 573.6 | 537.7 |
| ff_125C_1v71 | 1.7918 | 1.7164 | 4.21 | 2.47, 2.61 | 3.32 | 31.1 | 11.8 | 360.3 | 330.5 |
| ss_125C_1v71_rc_low | 1.3944 | 1.3469 | 3.40 | 2.47, 2.61 | 3.32 | 31.1 | 11.8 | 360.3 | 330.5 |
RCHIGH

band_high_resistance is met at every corner and crossing, by 3.1% at ss_n40C_1v71, which is now the worst case (8.4% at ss_125C_1v71). The estimate costs 3.4 to 6.1%, against 3.1 to 4.1% on the drawing before, because the hub to the gate pads is longer (the taller pfet row lengthens the input riser and the pfet's top-pad rise, and twelve pfet fingers lengthen its pad bar), and the ring runs at lower gate drive on 1.455 V. The rails are a little higher than before (3.61 and 3.82 Ohm from the ports to s2 at ss_125C_1v71, against 3.38 and 2.88), since the straps are 20 um longer to the last stage. Drain, hub to gate pads and bank are given for the worst node.

The drawing before the re-centring, on VDD as the ring bench ran it (`signoff sim signoff/lahfwd.toml ring --corner C -j 2 --out build/g1/ring_C_final`), gave 1.6172, 1.2218 and 2.1367 GHz with resistance at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, and 0.915 GHz at ss_125C_1v71 with the ring on 1.455 V in the scratch deck above.

The previous estimate, with the rails and the gates but neither the ring nodes' wiring nor the necks, gave 1.6396, 1.2422 and 2.1618 GHz on the single-cut drawing (`--out build/m/ring_C_A`, and 1.2422 GHz again at ss_125C_1v71 with `--out build/g1/ring_ss_before`). The present estimate on that drawing gave 1.2224 GHz at ss_125C_1v71 (`--out build/g1/ring_ss_cuts1`), so the ring nodes and the necks cost 1.6% there, and the drawing with two cuts on the drain vias reads 0.05% lower (Ring node cuts, attempts).

## Scope of the estimate

The estimate covers the resistance of the rails, of every track, riser and via on the ring nodes between the driving drains, the band bank, the next stage's gate pads and the port, and of the ring gates' contacts, necks and fingers. It leaves out:

- the spread of a node's wiring capacitance along its branches. All of it stays on the hub, so a track's own capacitance sees none of the track's resistance. Moving all three nodes' capacitance to the far end of the path to the next stage, the other extreme, gave 1.2185 GHz at ss_125C_1v71 against 1.2218 GHz, with the scratch script of Ring node cuts, attempts (build/g1/scratch/far), so the spread on that path is worth 0.3% at most.
- the up and down nodes between the switching pair and the starving devices. Their tracks carry the stage's current as the drains do, on two via1 drops at the switching pair, but the nodes' own capacitance supplies the edge.
- pbias, vctrl, the band bits and the always-on legs' gate track, which carry no edge, and the switch nodes inside the bank.
- the devices' own strips, local interconnect and diffusion contacts, and each rail drop's via1.

Every other bench simulates the extraction without any of this resistance.

## Checks

`signoff run signoff/vco.toml -j 3 --out /tmp/ring/vco_signoff` (a scratch folder, not kept) on the re-centred drawing at 0ccaf30, with the ring_cell bench's ring on its own 1.50 V source:

| check | result |
|---|---|
| drc | pass, KLayout deck and Magic's full rules |
| lvs | pass |
| pex | pass, 915.8 fF of wiring (vco.wiring_fF), capacitance only |
| vco.area_um2 | 6231.8 (133.3 by 46.75 um) |
| ring_cell_overlap | 21.92, 19.45 and 20.13% at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, extraction |
| faults | band_contact caught by lvs, 30 nets in the layout against 29 in the schematic |

The run ends SIGNOFF PASS. The drawing before the re-centring gave 561.7 fF, 4738.6 um2 (113.5 by 41.75 um) and ring_cell_overlap 15.61, 14.55 and 14.99% with its ring on VDD (`--out build/g1/vco_signoff`). The drawing with single cuts on the ring vias gave 560.3 fF and ring_cell_overlap 15.53, 14.46 and 14.93% (`--out build/m/vco_signoff_A`, SIGNOFF PASS). The strapped drawing with two single-finger pfets gave 567.3 fF and ring_cell_overlap 16.55, 15.58 and 16.30% (build/h/vco_signoff_folder), and the drawing before the straps 538.0 fF, 4625.1 um2 (113.5 by 40.75 um) and 16.32, 15.34 and 16.07%.

The extraction's wiring on the nodes that set the bands, from the same run's netlist, in fF, each node's capacitance to every other net summed, with the drawing before the re-centring (build/g1/vco_signoff), the single-cut drawing (build/g1/ring_ss_cuts1) and the strapped drawing's two single-finger pfets for comparison:

| node | re-centred | before | single cuts | two pfets |
|---|---|---|---|---|
| ring1, ring2 | 54.3, 54.3 | 38.5, 38.6 | 38.1, 38.2 | 39.4, 39.6 |
| out (with the ring track) | 62.0 | 44.7 | 44.2 | 46.6 |
| sw3, sw2, sw1, sw0 (first stage) | 20.6, 12.6, 8.3, 6.7 | 17.5, 11.0, 7.7, 6.4 | 17.5, 11.0, 7.7, 6.4 | 17.5, 11.0, 7.7, 6.4 |
| up, down (first stage) | 68.4, 25.9 | 23.5, 16.7 | 23.3, 16.6 | 24.0, 16.6 |
| pbias | 138.6 | 71.0 | 71.0 | 71.3 |

On ring1 the re-centred drawing adds 15.8 fF: 4.7 fF to its own stage's up node from the twelve-finger pfet's strips and bars, 3.8 fF to the supplies, 4.0 fF to its switch nodes from the wider units, and the rest spread over the next stage's pfet and the other ring nodes. The starving pfet's 34 fingers and the bias capacitor's riser give pbias its 138.6 fF.

The schematic estimated 5 fF on a ring node and 1 to 3 fF on a switch node. A switch node's wiring includes its bottom plate, and in band 0 every switch node is held to its stage output, so all of it loads the ring node there. The coupling from a ring node to its own switch nodes (0.9 to 1.3 fF a unit) adds to the bank in the bands that use it.

## Wiring of the ring nodes

The third stage's output carries the 67 um ring track back to the first stage, which the other ring nodes do not. On the drawing before the straps that track ran on metal2 0.3 um from pbias, and out carried 6.5 fF to pbias. The ring track now runs on metal4, 1.3 um above the pbias track, which takes out's coupling to pbias to 1.4 fF. Equal wiring was not reached, because most of the track's capacitance is its fringe to the substrate and the supplies, which a longer return on any layer keeps.

| node | before (fF) | after (fF) | to pbias, before (fF) | to pbias, after (fF) |
|---|---|---|---|---|
| ring1 | 37.8 | 39.4 | 0.56 | 0.56 |
| ring2 | 38.0 | 39.6 | 0.60 | 0.42 |
| out | 48.1 | 46.6 | 6.53 | 1.38 |

Both are extracted netlists, each node's capacitance to every other net summed. Before is the extraction of the script at 1ce2368 by `signoff extract signoff/vco.toml vco`, which gives the signed-off figures of that drawing again (538.0 fF in all, and the ring nodes as in its Checks table). After is the netlist of the strapped drawing with two single-finger pfets (build/h/vco_signoff_folder). The 1.6 fF more on ring1 and ring2 is mostly their coupling to vdd (+1.4 fF), from the pfets' bottom gate contacts beside their guard rings and the vdd strap over the input risers.

## Bands on the extraction

`signoff sim signoff/lahfwd.toml ring --corner C -j 2 --out build/g1/ring_C_final` at the three corners, with vco extracted and vcobuf on its schematic, the same runs as under Resistance estimate. The bench runs each corner at wire_scale = 1 and 2, and the two agree within 0.03% because the ring has no estimated wire loads left. Figures at wire_scale = 1:

| corner | f_low_ghz | f_high_ghz | overlap_min_pct | floor_ratio | lock band | Kvco (MHz/V) | Kvco/f (1/V) | supply_ratio | ring power (mW) | period_drift_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 0.4787 | 1.6774 | 15.62 | 0.798 | 3 | 936 | 0.801 | 1.261 | 1.953 | 0.0007 |
| ss_125C_1v71 | 0.3206 | 1.2733 | 14.52 | 0.777 | 0 | 879 | 0.762 | 1.258 | 1.350 | -0.0005 |
| ff_n40C_1v89 | 0.7223 | 2.2044 | 15.03 | 0.811 | 7 | 897 | 0.725 | 1.271 | 2.833 | 0.0000 |

band_low, band_high, band_overlap, ring_floor and band_high_resistance are met at every corner, and so are the wire_scale = 2 stretch rows, where period_drift_pct is 0.0014, -0.0003 and -0.0001%. The margins are 6.1% on band_high at ss_125C_1v71 and 9.7% on band_low at ff_n40C_1v89. Kvco/f is 0.73 to 0.80 per volt, inside the 0.33 to 1.33 per volt that the trim can hold. ring_supply stays missed as before. The single-cut drawing gave 0.4797, 1.6862 and 15.53% at tt_027C_1v80, 0.3211, 1.2797 and 14.44% at ss_125C_1v71 and 0.7239, 2.2160 and 14.98% at ff_n40C_1v89 for f_low_ghz, f_high_ghz and overlap_min_pct, with lock band 8 at ff_n40C_1v89 (`--out build/m/ring_C_A`). The lock band at tt_027C_1v80 is band 3 (band 2 on the strapped drawing with two single-finger pfets, whose figures were 0.4738, 1.6431 and 16.55% there, 0.3158, 1.2382 and 15.56% at ss_125C_1v71 and 0.7307, 2.2281 and 16.37% at ff_n40C_1v89 for f_low_ghz, f_high_ghz and overlap_min_pct).

## Extracted against schematic

The ratio of extracted to schematic frequency, per band, at the ends of the vctrl window, for the drawing before the straps (not run again on this one). The extraction is the ring_cell bench of that drawing's `signoff run signoff/vco.toml`. The schematic is the same `cells/vco.spice` with the layout key off (`signoff sim build/lead/vco_schematic.toml ring_cell --corner C -j 1 --out build/run5/cell_sch_C`, a copy of signoff/vco.toml with `layout = ""` and no [[cell]] or [[fault]]), so the ratio holds the drawn wiring alone.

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

## Straps and gate contacts, attempts

Each drawing was checked with the ring bench's own deck at ss_125C_1v71 (`lahfwd.ring.measure_runs`, band 0 at 0.60 VDD, 12 ns at a 16 ps step) on the netlist of `signoff extract signoff/vco.toml vco`, with the header of that corner from the vco sign-off, from a scratch script whose folders were not kept. "With resistance" is the first version of the estimate, each rail as one worst path from its port carrying all the current, which reads about 0.4% lower than the ladder that the bench now uses. All are extracted. The drawing before the straps gave 1.2536 GHz on the same terms, and the review gave 1.1701 GHz with its own estimate of the resistance.

| attempt | ring1, out (fF) | extraction (GHz) | with resistance (GHz) |
|---|---|---|---|
| 1. straps on 2.5 um metal4 with two-cut stacks, t_in and pbias swapped in channel T to part the ring track from pbias, pfets as four single-finger 2.5 um devices, nfet as four 2.5 um fingers | 44.0, 51.5 | 1.1540 | 1.1131 |
| 2. as 1 with the gates as before | 39.3, 47.1 | 1.2394 | 1.1664 |
| 3. as 2 with the nfet as four 2.5 um fingers | 40.6, 48.4 | 1.1963 | 1.1404 |
| 4. 3 um straps with stacks along the devices, channel T in its old order with the ring track 1.3 um above pbias, both gates contacted at both ends, the nfet's bottom pads through its input riser extended down across channel A | 41.6, 49.3 | 1.2059 | 1.1816 |
| 5. as 4 with only the pfets contacted at both ends | 39.4, 47.3 | 1.2359 | 1.1955 |
| 6. as 5 with the ring track on metal4 (the strapped drawing) | 39.4, 46.6 | 1.2380 | 1.1977 |
| 7. as 6 with the nfet's bottom pads joined to its top pads on metal2 round its left side | 41.0, 48.2 | 1.2168 | 1.1922 |
| 8. as 6 with the vdd strap moved up off the pfets' bottom gate contacts, reached on stubs | 39.4, 46.7 | 1.2384 | 1.1980 |

- Shorter fingers (1 and 3) cost more than they won. The pfet as four devices adds two guard rings beside the ring node's drains and a longer input track. The nfet of 2.5 um fingers alone slowed band 0 by 3.5% for 1.3 fF more wiring, more than the wiring explains; 2.5 and 5 um fingers fall in different width bins of the kit's models, and the cause was not traced further.
- The straps and the swap (2) cost 1.1% of band 0, mostly the ring nodes' coupling to the straps and to each other, with t_in next to the ring track. With two-cut stacks the worst-path rail was 11 Ohm at ss_125C_1v71 and cost 2.4% of band 0, so the stacks were run along the devices (22 and 31 cuts) and the straps widened to 3 um, which took it to about 3.5 Ohm.
- The nfet's bottom contacts (4 and 7) add 1.2 to 1.6 fF to every ring node however they are joined, which costs more than their lower gate resistance wins. With only the pfets contacted at both ends (5), band 0 is 0.3% slower than 2 on the extraction alone and 2.5% faster with resistance, the stacks' and straps' share included.
- The ring track on metal4 (6) gained 0.2% and took out's coupling to pbias from 3.0 to 1.4 fF.
- Drawing 8 gave the same speed as 6 and was not kept.
- From drawing 4 on, mn's drain reaches the output riser on metal2 beside the device. Dropping it to channel B as before, on drawing 6, added 0.6 fF to every ring node and gave 1.1962 against 1.2024 GHz with resistance (the ladder estimate that the bench uses, same scratch deck), so the metal2 tap stays.

## Band 0 margin with resistance, attempts

The strapped drawing met band_high_resistance by only 0.2% at ss_125C_1v71 (1.2026 GHz), and we aimed for at least 1.22 GHz there with every band, floor and drift figure kept. Each lever was first tried on that drawing's extraction with the estimated resistance, by editing the ring bench's own netlist (cells_resistance.spice in build/h/last_ring_ss_125C_1v71) and running its band 0 deck at 0.60 VDD (9 ns at a 16 ps step) from a scratch script. The folders are under build/m/scratch_ss, and the unedited netlist gave 1.2024 GHz there. All figures are extracted, at ss_125C_1v71.

| edit of the netlist | band 0 (GHz) |
|---|---|
| none | 1.2024 |
| holds 0.42/0.5, 0.42/1, 0.42/2 and 0.42/4 um | 1.1804, 1.1525, 1.0962, 1.0098 |
| holds as hvt devices, 0.42/0.15 um | 1.2042 |
| holds kept but off, their gates at their well | 1.2143 |
| holds removed | 1.2328 |
| holds' junctions on the ring nodes removed | 1.2103 |
| nfet fingers contacted at both ends with no wiring added (213 against 589 Ohm) | 1.2177 |
| the same with hvt holds | 1.2195 |
| rails without resistance | 1.2067 |
| pfet fingers without gate resistance | 1.2091 |
| each pfet's drain on an inner strip, half the junction | 1.2249 |
| pfet as four 2.5 um fingers a stage with one-end gates (589 Ohm), drains on two inner strips | 1.2206 |
| nfet as four 2.5 um fingers, capacitance only (1.2380 unedited) | 1.2108 |

- A longer hold is slower. A hold on the band bit is fully on in band 0, and its channel (about 1.8 fF at 0.42/0.5 um) lies on out and on the switch node, so every added length adds load, as the 0.42/2 um hold in band 3 at tt_027C_1v80 showed before (doc/notes/ring.md, Band switch hold). Of the 2.5% that removing the holds would give, about 1% is their conduction and the rest their junctions, and they must stay because the off nodes must stay defined. No weaker hold was drawn, so no drift or switch node swing was taken for one.
- The nfet's gate contacted at both ends would win 1.3% with no wiring added, and 1.4% with hvt holds, which stays short of 1.22 GHz. The two earlier drawings of it added 1.2 to 1.6 fF to every ring node. It was not drawn again.
- The pfet's drain junction is the larger lever. Two single-finger devices put two outer drain strips on every ring node. Four 2.5 um fingers round two inner drains halve that junction, and because the generator contacts such fingers at alternate ends, their gate resistance per stage equals that of two 5 um fingers contacted at both ends. The netlist edit was run with the 2.5 um pfet's own model bin, since 2.5 um nfet fingers cost 2.2% in theirs.

Attempt A drew the pfet as one device of four 2.5 um fingers (Supplies and gates), with `cells/vco.spice` to match. drc and lvs passed on its first build, and the vco sign-off ended SIGNOFF PASS (`--out build/m/vco_signoff_A`). The ring bench (`--out build/m/ring_C_A`) gave 1.2797 GHz on the extraction and 1.2422 GHz with resistance at ss_125C_1v71, f_low_ghz 0.7239 at ff_n40C_1v89, a least overlap of 14.44%, a least floor ratio of 0.777 and period_drift_pct within 0.0004% at every corner and wire scale (tables under Resistance estimate and Bands on the extraction). Every figure held at all three corners, so the drawing was taken, and it is the current one. It beat the netlist edit by 1.8%, because the second device's guard ring and the pfets' drain drops to channel A went with it, which took 1.3 to 2.4 fF off every ring node.

## Ring node cuts, attempts

Every via on the ring nodes' path had one cut but the pfet's two drain strips. The drain vias carry the whole stage current one way, charge and crowbar alike, while the vias to the bank and the gate pads carry charge both ways. In band 0 at 0.60 VDD the ring drew 0.94, 1.25 and 1.75 mA at ss_125C_1v71, tt_027C_1v80 and ff_n40C_1v89 (the scratch runs below), so each stage's drains carry up to about 0.54 mA, taking the bias branch as a quarter of a stage, against 0.29 mA a via1 cut and 0.48 mA a via2 cut at Tj = 90 °C in the kit's technology LEF.

The script draws each ring via as a row of cuts (`ring_cuts` by class), the second cut 0.6 um along the riser, strip or track with its metals joined over the row. Each class was tried alone and together at ss_125C_1v71, with `signoff run signoff/vco.toml --only drc,lvs,pex` for the netlist and the ring bench's band 0 deck at 0.60 VDD (`lahfwd.ring.measure_runs`, 8.8 ns at a 16 ps step, the bench's header of that corner) from a scratch script, in build/g1/scratch. It gave the bench's own figures on the single-cut drawing and on the drawing with every class doubled. All figures are extracted.

| cuts (drain, bank, next, gate) | ring1 wiring (fF) | extraction (GHz) | with resistance (GHz) |
|---|---|---|---|
| 1, 1, 1, 1 (the drawing before) | 38.06 | 1.2797 | 1.2224 |
| 2, 2, 2, 2 | 39.06 | 1.2672 | 1.2167 |
| 2, 1, 1, 1 | 38.39 | 1.2752 | 1.2216 |
| 1, 2, 1, 1 | 38.27 | 1.2781 | 1.2206 |
| 1, 1, 2, 1 | 38.19 | 1.2777 | 1.2226 |
| 1, 1, 1, 2 | 38.39 | 1.2750 | 1.2191 |
| 2, 1, 2, 1, the drawing taken | 38.52 | 1.2733 | 1.2218 |
| 2, 1, 2, 1 with the second via2 along the drain bar and the tap | 38.60 | 1.2719 | 1.2206 |

- A second cut adds 0.1 to 0.3 fF to every ring node, and band 0 loses about 1% for each fF on the extraction. Only the path to the next stage (next) won back more than its metal cost.
- Two cuts to the bank made band 0 slower with resistance as well. The bank's branch resistance shields part of its load from the edge, so lowering it adds load.
- The drain vias were doubled for their current, at a cost of 0.07% in band 0 with resistance. The nfet's drain now has two via1 and two via2 cuts and the pfet's four via1 and two via2 cuts, which keeps every drain cut under 0.3 mA at ff_n40C_1v89.
- Three drain cuts in a row failed LVS and were not traced further, since two meet the current.

## Problems met

- The kit's MIM generator draws no side under 2 um and clamps the fixed unit's 1.9 um side with a warning, so the first drawing carried a 2.38 x 2.0 um fixed unit of the same area in the schematic too.
- DRC capm.11 (a MIM within 1.34 um of another net's metal3) and met3.3d (metal3 within 0.4 um of a plate wider than 3 um) fired 840 times on the first drawing, between columns of different banks, between band 0 and band 1 and at the output via over the banks. The columns, rows and vias were spaced as given under Floorplan.
- Magic's `load` takes a cell from the working folder if one is there, so a stale `vco.mag` under build/layout was read back and the GDS was half written. `make layout` now empties build/layout first, and since Magic exits 0 when its script fails, the target searches the log for errors and fails when the GDS is missing.
- The generator staggers the gate pads of several 0.15 um fingers to both ends of a pfet even with bottom contacts off, and its strips' pitch is then 0.48 um, not l + 0.29. The first pfet of 2.5 um fingers had pads under its drops: DRC found metal1 spacing errors, and LVS found the ring nodes joined to the pfets' gates. The pfet was drawn as four single-finger devices instead. Attempt A of Band 0 margin drew the four-finger pfet again with the script's pitch for it set to 0.48 um, its pads taken as the generator places them (fingers 0 and 2 at the bottom), and only the outer strips dropping, and it passed DRC and LVS.
- The first drawings met DRC errors of their own. With the nfet of four fingers moved 0.8 um left, 88 diffusion spacing errors against the previous stage's always-on leg (0.2 um between guard ring taps, against 0.27). With t_in next to the ring track, a 0.1 um metal3 notch between their vias on the first stage's input riser. With bottom contacts, which make a device 0.35 um taller and start its strips' metal1 0.78 um above its box, 0.135 um of metal1 between a tie's via and a narrow drop and an nwell gap at the top of the taller pfets. The nfet went back to its place, channel T back to its order, the tie moves 0.03 um left and the row's well reaches 0.4 um higher.
- `make layout` while `signoff run` was running rewrote build/layout under it, and the run's drc then read a half-built layout. Layouts for trials were built in a copy of the project instead.
- LVS matched at every drawing but one. The generator's fingers and the split devices (mp, the band 3 switch) merge into the schematic's single devices. A switching nfet of two 5/0.25 um fingers failed LVS, with the stage's output joined to a gate and two nets more in the layout than the schematic: the script's strip and pad positions follow the generator for 0.15 and 0.3 um lengths, and the attempt went on at 0.3 um rather than trace it.

## Planted fault

`tests/faults/band_contact.patch` leaves out the via between the drain of the second stage's band 0 switch and its track. The [[fault]] entry in signoff/vco.toml applies it to a copy, runs `make layout` there and expects lvs to fail. On the first drawing, by hand in a copy, LVS gave FAIL with 30 nets in the layout against 29 in the schematic, the switch's drain and the rest of its node left unmatched. The patch was made again for the straps' script, since the drop procedure it edits changed, and again for attempt A's, whose new lines above it moved its context. It applied to the script with two-cut ring vias 25 lines lower, since the drop procedure was unchanged. The re-centred script adds a strip helper and a multi-strip tap above the drop procedure, so the patch's hunk was moved 38 lines down, its lines unchanged, and the run under Checks reported the fault caught by lvs (30 nets in the layout against 29, the second stage's switch nodes unmatched).

## Runs on the whole IP, and what was not run

The re-centred drawing (0ccaf30) has been run through the vco sign-off (Checks) and the scratch decks of doc/notes/ring.md with the ring on its own 1.455 to 1.545 V source, at the three corners and four crossings. No bench of signoff/lahfwd.toml has run on it with the regulator, since the regulator and the new vcobuf are not in the IP yet, and no bench of the IP with the ring on VDD was run for it either. On VDD the re-centred ring runs above the band plan and misses band_low: band 15 at 0.40 VDD gave 1.099 GHz at ff_n40C_1v89 on 1.89 V in the same scratch deck.

The paragraph below is about the drawing before the re-centring.

`.ci/run` on a clean clone at cd39ff3 ran every bench of signoff/lahfwd.toml at the three corners on the drawing with the four-finger pfet and single ring vias, and every row met before is still met there (README, Results). The drawing with two-cut ring vias has been run through the ring bench at the three corners and the four crossings and through the vco sign-off only. The other benches that hold the ring (pump, loop, jitter, model) have not run on it, and its ring nodes carry 0.5 fF more each. The loop bench had also run on its own at tt_027C_1v80 on this drawing (`--out build/me/loop_tt2`) and at ss_125C_1v71 on the strapped drawing with two single-finger pfets (`--out build/me/loop_ss`), both meeting every loop row. The ring and pump benches ran at the four crossings on both drawings (doc/notes/crossings.md).

- `make loop-full` was not run on the drawn ring.
- The extraction is capacitance only. The resistance of the rails, the ring nodes' wiring and the ring gates is an estimate in the ring bench alone (Scope of the estimate), and every other bench simulates the ring without it.
- Density and antenna rules are not run by the sign-off's drc.
