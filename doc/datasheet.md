# lahfwd clock generator

lahfwd makes the forwarded clock of a die-to-die link PHY. It is an integer-N charge-pump PLL on SKY130 at 1.8 V that multiplies a 50 MHz reference by N = 16 to 24, so clk_out runs at 0.80 to 1.20 GHz in 50 MHz steps. A three-stage current-starved ring with a 4-bit band bank is the oscillator, and the feedback divider's output is retimed by a flip-flop clocked by the ring, so the edge that reaches the phase detector carries the ring's timing and not the counters' delay. A sequencer in the reference domain calibrates the band and the pump current at start-up, and a loss-of-reference detector on the divider output freezes the loop and gates clk_out when the reference stops.

The IP is two parts that are placed side by side: the analog macro (subcircuit `lahfwd` in `cells/lahfwd.spice`, ten blocks) and the control logic (`lahfwd_ctrl` in `rtl/`, for sky130_fd_sc_hd). The ring is drawn and extracted. Every other analog block is a schematic with junction areas and estimated wire loads. The logic is synthesised, placed and routed by the stock OpenROAD flow on sky130hd (the flow bench); its routed layout is not compared with its netlist, because the flow's make lvs fails as installed. Every figure below names the run that made it; unless said otherwise it is from the clean-clone CI run at e166cde (`.ci/run` on a clean clone with an empty HOME).

```
ref_in ──► pfd ──up/dn──► cp ──vctrl──┬──► vco ──► vcobuf ──┬──► ckgate ──► clk_out (100 fF)
            ▲                         lpf                     ├──► presc ÷4/5 ──► counter P,S ──d──┐
            │                                                 └──► retime (TSPC flop + mux) ◄─────┘
            └──────────────────────────────── fb ◄────────────────────┘
bias ──► pump unit current, vpre

ref_in, fb, rst_n, register port ──► lahfwd_ctrl ──► band, icp, P, S, bypass, frz, pre, vsel, bias_en, pfd_rst, gate_en
                                                 ──► lock_o, lor_o, cal_fail_o
```

## Pins

These are the pins that the integrator connects. The logic pins swing from vss to vdd.

| pin | direction | range | function |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | analog macro and logic |
| vss | ground | 0 V | analog macro and logic |
| ref_in | in | 0 to VDD | 50 MHz reference, to the phase detector and the logic's clock (see Reference input) |
| clk_out | out | 0 to VDD | forwarded clock, N x ref_in, low while gated, rated for 100 fF |
| rst_n | in | 0 to VDD | low resets the logic and stops clk_out after the next ring fall, held low for at least 14 ns while the ring is stopped. Hold it low until vdd has settled within 1.71 to 1.89 V |
| reg_we | in | 0 to VDD | register write enable, synchronous to ref_in |
| reg_addr[2:0] | in | 0 to VDD | register address |
| reg_wdata[7:0] | in | 0 to VDD | write data |
| reg_rdata[7:0] | out | 0 to VDD | read data, combinational from reg_addr |
| lock_o | out | 0 to VDD | high while locked, low at once on loss of reference |
| lor_o | out | 0 to VDD | loss of reference |
| cal_fail_o | out | 0 to VDD | calibration failed (FAIL) |

The logic drives the macro's control pins and takes fb back as its second clock. These connections are internal to the IP.

| macro pin | logic port | function |
|---|---|---|
| band3 to band0 | band_o | oscillator band, a higher code is slower |
| icp2 to icp0 | icp_o | pump current, (4 + code) x 5 uA at 1.8 V, in proportion to VDD |
| p2 to p0, s1 s0 | program_o, swallow_o | N = 4P + S |
| bypass | bypass_o | fb from the counter without the retiming flop |
| frz | freeze_o | loop frozen (the pump is held by pfd_rst, frz drives no device) |
| pre, vsel1 vsel0 | preset_o, preset_select_o | vctrl to 0.40, 0.50 or 0.60 VDD for 00, 01 and 10 |
| bias_en | bias_enable_o | starts the bias and the ring's regulator |
| pgood | pgood_i | rises 3.8 to 7.1 us after bias_en (a timer that does not watch vreg; vreg bench on the schematic at 0d7f504, every corner and crossing), low while bias_en is low. vreg is then within 1.5 mV of its level if vdd had settled before rst_n was released. With rst_n released during the supply ramp, pgood can rise with vreg far from its level, and calibration fails |
| pfd_rst | pfd_reset_o | holds the detector in reset, always with frz |
| gate_en | gate_enable_o | lets clk_out run, synchronised to the ring inside the gate |
| fb | clk_fb_i | retimed divider output, clock of the edge counter and the loss-of-reference detector |

## Registers

The register port is synchronous to ref_in.

| address | register | access | bits |
|---|---|---|---|
| 0 | control | rw | 0 start, 1 bypass, 2 manual codes, 3 force (bench aid, with manual only) |
| 1 | N | rw | 16 to 24, reset value 24 |
| 2 | overrides | rw | 3:0 band, 6:4 icp, used with manual codes |
| 3 | status | r | 0 lock, 1 lor, 2 cal_fail, 3 err, 7:4 state |
| 4 | chosen codes | r | 3:0 band, 6:4 icp |
| 5 | dcount | r | 7:0, the gain count difference |
| 6 | supply | r | 0 pgood (synchronised), 1 timeout (the last FAIL came from BIAS without pgood; cleared by the next start) |

| state | code | clk_out | what happens |
|---|---|---|---|
| IDLE | 0 | gated | bias on, vctrl preset to 0.50 VDD, registers 0 to 2 writable |
| BIAS | 1 | gated | at least 32 reference cycles and until pgood; FAIL with the timeout bit of register 6 after 1024 cycles without pgood |
| BAND | 2 | gated | binary band search, four steps of 128 cycles to settle and 128 to count fb |
| KVCO | 3 | gated | fb counted at 0.40 and 0.60 VDD |
| TRIM | 4 | gated | pump code from the count difference |
| CLOSE | 5 | gated | loop closed until lock (four 32-cycle windows with exactly 32 fb edges), at most 2048 cycles before one recalibration |
| LOCKED | 6 | running | loss of lock gates clk_out and returns to CLOSE |
| HOLD | 7 | gated | after a loss of reference in CLOSE or LOCKED, codes kept |
| FAIL | 8 | gated | calibration cannot succeed, cal_fail set |

Clearing start is always taken and gates the output. Other writes to registers 0 to 2 are taken only in IDLE or FAIL, and a refused write (or N outside 16 to 24) sets err until the next accepted write.

Note that during a loss of reference the state field still reads the state in which the reference stopped, LOCKED (6) for an outage in lock, because the sequencer runs on the reference that stopped. Only the lock bit (0) and the lor bit (1) tell the loop's state then, and they come from the fb-domain flag without waiting for ref_in. The sequencer enters HOLD once the reference returns.

## Operation

We start the IP with vdd settled, rst_n released, the reference running, N written to register 1 and start set in register 0. Released while vdd is still ramping, rst_n starts pgood's timer early, so pgood can rise with vreg far below its level, band search then counts a ring on a low supply and picks the wrong band, and calibration fails. The sequencer calibrates the band and the pump code and closes the loop. In the model bench (the real-number model fitted to each corner's block runs, the ring extracted and every other block its schematic; clean-clone CI run at b7d5ddd), whose cold start takes pgood from the regulator's own start-up run at each corner (5.23, 7.11 and 3.84 us after bias_en at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89), every N from 16 to 24 reached LOCKED 2056 to 2088, 2150 to 2182 and 1987 to 2019 reference cycles after the start write (41.1 to 41.8, 43.0 to 43.6 and 39.7 to 40.4 us), and the output gate opens there. BIAS lasted 5.18, 7.06 and 3.80 us and the rest of the start 1797 to 1829 cycles at every corner, so a later pgood delays LOCKED by the same amount. A start with pgood already high spends the 32 cycles alone in BIAS: 36.59 us to LOCKED at N = 24 in the logic bench (the model on its typical plant, `signoff sim signoff/lahfwd.toml logic reset -j 1` at 04a19bf). A new N is written from IDLE (clear start, write N, set start).

### Retimed and bypass modes

Retimed is the normal mode (control bit 1 low) and every row is held in it. Bypass (bit 1 high) feeds the counter output to the detector without the retiming flop. It is a start-up fallback and is held at tt_027C_1v80 only (lock_bypass). Retiming halves the feedback edge's shift under supply ripple (ripple_rejection).

Manual codes (bit 2) run the override band and pump code and skip the calibration, for bring-up. With manual codes the loss-of-reference flag can take up to 8.1 reference periods on a band below 2/3 of the reference rate (by arithmetic, not simulated). Force (bit 3) enters LOCKED at once and is a bench aid.

### Loss of reference

When two fb periods pass without a reference edge (one on a slow band during calibration), the fb-domain flag freezes the pump, holds the detector in reset, presets vctrl to 0.50 VDD and clears gate_en, so clk_out stops within at most two more ring periods and without a runt pulse. lock_o falls and lor_o rises with the flag. When the reference returns, CLOSE and LOCKED go to HOLD and then CLOSE, and the earlier states restart from BIAS. The flag's latency and the relock time are rows (lor_detect, relock).

One missing reference edge while LOCKED is not flagged. The detector then pumps down for a whole period, and clk_out runs up to 27.7% slow for 0.40 us with the gate open (logic bench on the model's plants, missing_edge_error_pct 27.665 and missing_edge_us 0.397, clean-clone CI run at e166cde).

## Reference input

The rows hold for the reference that the benches drive. Every bench that holds the detector feeds ref_in from a voltage source through 50 Ohm.

| parameter | value |
|---|---|
| frequency | 50 MHz, exactly 50.000 MHz in the loop benches |
| swing | 0 V to VDD |
| edge time, 0 to 100%, linear | 1 ns |
| source impedance | 50 Ohm |
| duty cycle | 50% |
| phase noise | not in the jitter budget, which takes the reference as clean |

The detector's offset moves with the reference edge, so the static phase error rows hold for 1 ns edges only. We measured it with the pump bench's charge run alone (vctrl at VDD/2, the trimmed code, no mismatch), outside the sign-off, on the schematic cells and the schematic ring of the pump runs in doc/notes/pump.md (Results); it was not run again on the extracted ring:

| reference edge | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| 0.1 ns | 30 ps | 17 ps | 31 ps |
| 1 ns | 10 ps | 35 ps | -29 ps |
| 2 ns | -37 ps | 17 ps | -113 ps |

A 2 ns edge takes the offset past the 100 ps of the phase error rows at ff_n40C_1v89 before any mismatch, so the reference must not be slower than 1 ns. A positive figure means that the loop settles with fb late.

## Characteristics

The table between the two markers is written by `doc/datasheet.py` from a sign-off run's spec/values.csv and must not be edited by hand. Every figure is a simulation, but the flow rows, which are the flow's own routing, DRC and static timing of the routed logic. "Extracted ring" means that the ring is its capacitance-only extraction, and every other block is a schematic. To rewrite it from a run:

```
python3 doc/datasheet.py build/signoff/lahfwd build/signoff/vco --run "clean-clone CI run at COMMIT"
```

<!-- begin of the rows written by doc/datasheet.py -->

Generated by `doc/datasheet.py` from the spec/values.csv of the clean-clone CI run at e166cde. Typical is the value at tt_027C_1v80, the mean of its samples for a row with mismatch samples. Minimum and maximum are taken over every corner and sample of the row.

**Specification rows**

| row | parameter | limit | min | typ | max | unit | corners | made by |
|---|---|---|---|---|---|---|---|---|
| band_low | lowest frequency covered, 0.40 to 0.60 VDD | at most 0.8 | 0.3206 | 0.4787 | 0.7223 | GHz | all 3 | ring bench, extracted ring |
| band_high | highest frequency covered, 0.40 to 0.60 VDD | at least 1.2 | 1.2733 | 1.6774 | 2.2044 | GHz | all 3 | ring bench, extracted ring |
| band_overlap | least overlap of adjacent bands | at least 3 | 14.52 | 15.62 | 15.62 | % | all 3 | ring bench, extracted ring |
| phase_error_pump | static phase error, untrimmed, with mismatch | at most 100 | 18.27 | 25.889 | 82.27 | ps | all 3, 8 mismatch samples each | pump bench, schematic with the extracted ring |
| ref_spur | reference spur | at most -35 | -67.31 | -67.31 | -59.26 | dBc | all 3 | pump bench, schematic with the extracted ring |
| divider_ratios | ratios 16 to 27 counted wrong | at most 0 | 0 | 0 | 0 |  | all 3 | divider bench, schematic |
| gate_runt | runt pulses on clk_out while en sweeps | at most 0 | 0 | 0 | 0 |  | all 3 | gate bench, schematic |
| lock_typical | largest phase error in lock | at most 200 | 17.45 | 17.45 | 17.45 | ps | tt_027C_1v80 | loop bench, settling run on the schematic with a fitted ring stand-in |
| lock_corners | largest phase error in lock | at most 200 | 17.45 | 17.45 | 60.45 | ps | all 3 | loop bench, settling run on the schematic with a fitted ring stand-in |
| ten_cycle_count | fb periods not N ring periods | at most 0 | 0 | 0 | 0 |  | all 3 | loop bench, ten cycles of the whole IP on the schematic with the extracted ring |
| ten_cycle_correction | corrections of the wrong sign | at most 0 | 0 | 0 | 0 |  | all 3 | loop bench, ten cycles of the whole IP on the schematic with the extracted ring |
| phase_error_loop | static phase error in lock, untrimmed | at most 100 | 15.26 | 15.26 | 53.86 | ps | all 3 | loop bench, settling run on the schematic with a fitted ring stand-in |
| retime_margin | retiming margin at 1.2 GHz | at least 100 | 224 | 364.21 | 364.21 | ps | all 3 | loop bench, ten cycles of the whole IP on the schematic with the extracted ring |
| power | supply power at 1.2 GHz with 100 fF on clk_out | at most 14 | 3.95 | 3.95 | 3.95 | mW | tt_027C_1v80 | loop bench, ten cycles of the whole IP on the schematic with the extracted ring |
| model_agreement | model against transistors, 2 ns step | at most 20 | 3.3735 | 8.8373 | 10.434 | % | all 3 | loop bench, model against the settling run |
| lock_bypass | largest phase error in lock, bypass | at most 200 | 17.39 | 17.39 | 17.39 | ps | tt_027C_1v80 | bypass bench, settling run on the schematic with a fitted ring stand-in |
| bandwidth_min | loop bandwidth, least over N | at least 1 | 1.2309 | 1.2485 | 1.266 | MHz | all 3 | model bench, model fitted to the block runs at the corner |
| bandwidth_max | loop bandwidth, greatest over N | at most 4 | 1.693 | 1.7291 | 1.8057 | MHz | all 3 | model bench, model fitted to the block runs at the corner |
| phase_margin | phase margin, least over N | at least 50 | 56.95 | 59.93 | 59.93 | deg | all 3 | model bench, model fitted to the block runs at the corner |
| relock | relock after the reference returns | at most 15 | 3.44 | 3.44 | 3.46 | us | all 3 | model bench, model fitted to the block runs at the corner |
| jitter | random jitter, 10 kHz to 25 MHz (estimate) | at most 12 | 3.0816 | 3.6717 | 4.7018 | ps | all 3 | model bench, model fitted to the block runs at the corner |
| logic_bench | logic bench failures | at most 0 | 0 | 0 | 0 |  | tt_027C_1v80 | logic bench, logic around the model |
| lor_detect | reference periods to the loss-of-reference flag | at most 8 | 5.86 | 5.86 | 5.86 |  | tt_027C_1v80 | logic bench, logic around the model |
| lor_runt | runt pulses while gated on loss of reference | at most 0 | 0 | 0 | 0 |  | tt_027C_1v80 | logic bench, logic around the model |
| reset_unknowns | logic outputs unknown after reset | at most 0 | 0 | 0 | 0 |  | tt_027C_1v80 | reset test, Icarus |
| flow_violations | routing and DRC violations | at most 0 | 0 | 0 | 0 |  | tt_027C_1v80 | flow script, routed logic at the flow's slow and fast Liberty corners |
| flow_setup | worst setup slack, 5% derate | at least 0 | 0.2776 | 0.2776 | 0.2776 | ns | tt_027C_1v80 | flow script, routed logic at the flow's slow and fast Liberty corners |
| flow_hold | worst hold slack, 5% derate | at least 0 | 0.1501 | 0.1501 | 0.1501 | ns | tt_027C_1v80 | flow script, routed logic at the flow's slow and fast Liberty corners |
| ring_cell_overlap | band overlap of the ring alone | at least 3 | 14.55 | 15.61 | 15.61 | % | all 3 | ring_cell bench, extracted ring alone |

**Stretch rows**

| row | parameter | limit | min | typ | max | unit | corners | made by |
|---|---|---|---|---|---|---|---|---|
| band_low_wires2 | band_low, wire loads doubled | at most 0.8 | 0.3206 | 0.4787 | 0.7223 | GHz | all 3 | ring bench, extracted ring |
| band_high_wires2 | band_high, wire loads doubled | at least 1.2 | 1.2733 | 1.6777 | 2.2045 | GHz | all 3 | ring bench, extracted ring |
| band_overlap_wires2 | band_overlap, wire loads doubled | at least 3 | 14.53 | 15.61 | 15.61 | % | all 3 | ring bench, extracted ring |
| retime_margin_wires2 | retiming margin, wire loads doubled | at least 100 | 106.35 | 269.41 | 361.62 | ps | all 3 | divider bench, schematic |
| ripple_rejection | fb delay shift under supply ripple, retimed over bypass | at most 0.5 | 0.40202 | 0.43271 | 0.43892 |  | all 3 | divider bench, schematic |
| jitter_stretch | random jitter, 10 kHz to 25 MHz (estimate) | at most 9 | 3.0816 | 3.6717 | 4.7018 | ps | all 3 | model bench, model fitted to the block runs at the corner |

**Project rows**

| row | parameter | limit | min | typ | max | unit | corners | made by |
|---|---|---|---|---|---|---|---|---|
| bias_kick | bias start-up kick gate once running | at most 100 | 5.724 | 6.728 | 8.333 | mV | all 3 | pump bench, schematic with the extracted ring |
| bias_current | opamp bias current from typical | at most 20 | 0.4027 | 0.4027 | 5.08 | % | all 3 | pump bench, schematic with the extracted ring |
| pump_mismatch | up against down current | at most 5 | 1.176 | 1.288 | 1.288 | % | all 3 | pump bench, schematic with the extracted ring |
| ring_floor | f at vctrl = 0 over f at 0.50 VDD | at least 0.6 | 0.777 | 0.798 | 0.811 |  | all 3 | ring bench, extracted ring |
| band_high_resistance | band 0 at 0.60 VDD with estimated R | at least 1.2 | 1.2218 | 1.6172 | 2.1367 | GHz | all 3 | ring bench, extracted ring |
| ring_supply | supply pushing over Kvco | at most 0.333 | 1.258 | 1.261 | 1.271 |  | all 3 | ring bench, extracted ring |

<!-- end of the rows written by doc/datasheet.py -->

### Output clock

| parameter | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | run |
|---|---|---|---|---|
| clk_out high time at 1.2 GHz, whole IP | 53.22% | 53.22% | 52.83% | loop bench ten cycles (clk_out_duty_pct), whole periods at VDD/2 over the last five reference cycles, extracted ring |
| clk_out high time at 1.2 GHz, ring, buffer and gate | 53.35% | 53.23% | 52.92% | gate bench (clk_out_duty_1200_pct), extracted ring with vcobuf and the gate, 1.2030, 1.2020 and 1.2013 GHz |
| clk_out high time at 0.8 GHz, ring, buffer and gate | 52.63% | 53.14% | 52.20% | gate bench (clk_out_duty_800_pct), the same, 0.8001, 0.8012 and 0.8004 GHz |
| ring phase noise at 1 MHz, referred to 1.2 GHz | -96.83 dBc/Hz | -94.94 dBc/Hz | -98.16 dBc/Hz | model bench, estimate |
| pull-in from the preset | 1.28 us | 2.12 us | 1.04 us | loop bench settling run |
| highest frequency the divider counts | 2.80 GHz | 2.20 GHz | 3.55 GHz | divider bench |

All from the clean-clone CI run at e166cde. No row holds the duty cycle. It is up to 3.35 points from 50%, about 28 ps at 1.2 GHz, so a receiver that uses both edges sees that much less of one half period. The distortion comes from the ring: the gate bench drives vcobuf and the gate at 50%, and their output has no high phase shorter than 0.496 of the period at any corner (doc/notes/gate.md). The gate bench reads a little more than the whole IP at 1.2 GHz, because its buffer drives 18 fF in place of the prescaler and retiming flop and its nodes carry no wire loads. Bringing it within 50 +- 2% is the duty corrector, which comes after the specification (clk_out_duty on the pending list).

### Power

From one run's own supply currents: the loop bench's ten cycles meter each block instance of the whole IP through its own 0 V source, over the last five reference cycles at 1.2 GHz with 100 fF on clk_out (clean-clone CI run at e166cde). The blocks add up to the macro's power within 0.1%, which the bench checks.

| block | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | run |
|---|---|---|---|---|
| ring (vco) | 2.03 mW | 1.44 mW | 2.72 mW | loop bench ten cycles, extracted ring |
| buffer (vcobuf) | 0.42 mW | 0.39 mW | 0.46 mW | the same, schematic |
| divider and retiming (presc, counter, retime) | 0.21 mW | 0.19 mW | 0.22 mW | the same, schematic |
| detector, pump and bias (pfd, cp, bias; lpf draws none) | 0.35 mW | 0.31 mW | 0.42 mW | the same, schematic |
| gate and driver with 100 fF (ckgate) | 0.95 mW | 0.87 mW | 1.04 mW | the same, schematic |
| whole analog macro | 3.95 mW | 3.20 mW | 4.86 mW | the same (power row at tt_027C_1v80, at most 14 mW) |
| control logic | 1.09 mW (slow) | | 1.58 mW (fast) | flow bench, OpenSTA on the routed logic at the flow's ss_100C_1v60 and ff_n40C_1v95 Liberty corners |

The logic's figure is OpenSTA's estimate with its default input activity and both clocks at their constrained rates, fb at 94 MHz against 50 MHz in lock, so it is high for a locked loop, and it is not part of the power row, which the locked limits hold on the analog macro's ten cycles.

### Area

| part | area | state |
|---|---|---|
| ring with its band bank (vco) | 4738.6 um2 (113.5 by 41.75 um) | drawn in Magic, DRC and LVS clean (signoff/vco.toml, SIGNOFF PASS in the clean-clone CI run at e166cde) |
| control logic (lahfwd_ctrl) | 14139.8 um2 of cells without fill, on a 178.8 by 178.8 um die | placed and routed by the stock OpenROAD flow, 0 routing and DRC violations (flow bench, clean-clone CI run at e166cde); not compared with its netlist (the flow's make lvs fails as installed) |
| vcobuf, pfd, cp, lpf, bias, presc, counter, retime, ckgate | none yet | schematics, not drawn; the filter's 47 pF C1 alone is 26 MIM units of 30 by 29.85 um in cells/lpf.spice, 23,283 um2 of plate at the kit's 2 fF/um2 |

## Phase noise and jitter

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the budget combines the ring's impulse sensitivity function with .noise on the ring, pump, bias and filter, through the loop's transfer functions (doc/notes/jitter.md). The plot shows the budget at its worst corner and N (model bench at ss_125C_1v71, N = 19, 4.70 ps, clean-clone CI run at e166cde).

![phase noise by source](figures/phase_noise.png)

## Plots

The band curves of the extracted ring at the three corners, with 0.80 to 1.20 GHz shaded (ring bench, clean-clone CI run at e166cde):

![tuning curves](figures/tuning.png)

vctrl and the detector's phase error against time in the loop bench's settling runs at the three corners (clean-clone CI run at e166cde) and in the whole transistor loop at tt_027C_1v80 (`make loop-full` at e166cde), with the model dashed. The settling run starts at the preset, where the ring runs up to 3.9% from 1.2 GHz over the corners, and takes a 2 ns reference step at 4 us. The whole loop starts near 1.2 GHz with a 2 ns phase error.

![lock transient](figures/lock.png)

The whole transistor loop is the IP on transistors with the extracted ring, the codes held by sources (band 3, pump code 2, N = 24, retimed), from a 2 ns step at exactly 50.000 MHz. It is too long for CI and was run on the drawn ring twice, before and after the drain vias were doubled (doc/notes/loop.md, Whole transistor loop):

| figure | make loop-full at e166cde (two-cut drain vias) | make loop-full at 13a8391 (single cuts) |
|---|---|---|
| lock_error_ps, phase_error_ps (last 20 cycles) | 26.37, 25.39 | 25.94, 24.96 |
| pull_in_us | 0.82 (model 0.88) | 0.80 (model 0.90) |
| model_error_pct (against 20) | 12.75 | 13.57 |
| held_ring_ghz | 1.2019 | 1.2017 |
| retime_margin_ps | 363.22 | 362.82 |
| power_mw at 1.2 GHz | 3.96 | 3.94 |
| wall time of the transistor run | 2188 s, beside a release run | 1341 s, beside other benches |

The drawn ring (`make layout` in the clean-clone CI run at e166cde):

![vco layout](figures/vco_layout.png)

Each plot is drawn by the script beside it in `doc/figures/` from a run's folders, with matplotlib (`doc/requirements.txt`) or, for the layout, the klayout module. No test or gate runs them.

## Corner crossings

`make crossings` runs the block benches and the model bench outside CI at the crossings that the three corners do not visit (benches/crossings/corners.toml). Every row is met at all four crossings except ring_supply and bias_current. The ring rows are from the ring bench on the present drawing (two-cut drain vias, the estimate with the ring nodes' wiring), and the rest from the runs on the drawing with single ring vias, which were not run again (doc/notes/crossings.md):

| row | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rc_low | ff_n40C_1v89_rc_high |
|---|---|---|---|---|
| band_low, band_high (GHz) | 0.336, 1.336 | 0.525, 1.608 | 0.414, 1.290 | 0.560, 2.179 |
| band_overlap (%) | 13.51 | 14.42 | 17.40 | 11.90 |
| band_high_resistance (GHz, estimate) | 1.287 | 1.563 | 1.262 | 2.056 |
| ring_supply (at most 0.333) | 1.579 | 1.191 | 1.265 | 1.282 |
| bandwidth (MHz), single ring vias | 1.200 to 1.728 | 1.311 to 1.854 | 1.260 to 1.731 | 1.176 to 1.674 |
| jitter (ps, estimate), single ring vias | 3.87 | 4.24 | 4.39 | 3.39 |
| bias_current (at most 20%), single ring vias | 27.2% | 44.0% | 44.6% | 24.8% |

The ring rows come from extracted runs with the other blocks on their schematics, and the model rows from the model fitted at each crossing.

## Planted faults

The sign-off applies each fault as a patch to a copy and must see its row fail. The figures are from the clean-clone CI run at e166cde.

| fault | patch | caught by | figure under the fault |
|---|---|---|---|
| missing contact on one band switch in the ring layout | tests/faults/band_contact.patch | lvs, signoff/vco.toml | netlists do not match |
| clock gate latch on the wrong phase | tests/faults/gate_latch_phase.patch | gate_runt | 86 to 122 runts |
| one repeated leg of the pump's unit current left out | tests/faults/pump_unit_leg.patch | bandwidth_min | 0.6806 to 0.7071 MHz |
| gate enable not cleared by the loss-of-reference flag | tests/faults/lor_gate_enable.patch | logic_bench | 23 failures |
| model pump current halved | tests/faults/model_pump_half.patch | model_agreement | 33.93 to 42.77% |

## Not met

In the clean-clone CI run at e166cde `signoff run signoff/lahfwd.toml` ended SIGNOFF OPEN, with ring_supply the only item that failed, and `signoff run signoff/vco.toml` ended SIGNOFF PASS. These items stand on the pending list (signoff/pending):

| item | best figure | against |
|---|---|---|
| ring_supply | 1.258 to 1.271 at the three corners (ring bench, extracted ring) | at most 0.333 |
| pfd_edge_offset | -113 ps with a 2 ns reference edge at ff_n40C_1v89 (pump bench's charge run, outside the sign-off) | an offset independent of the edge from 0.1 to 2 ns |
| pump_release_cycle | vbn moves 1.27% over the first cycle after a release at ss_125C_1v71 (clean-clone CI run at 6796b3e) | 1% |
| lor_manual_slow | up to 8.1 reference periods with manual codes at r = 0.35, by arithmetic, not simulated | 8 |
| lor_missing_edge_guard | 27.7% slow for 0.40 us after one missing reference edge (logic bench) | beyond the specification |
| clk_out_duty | 52.83 to 53.22% at 1.2 GHz (loop bench) and 52.20 to 53.14% at 0.8 GHz (gate bench) | 50 +- 2%, beyond the specification |
| crossing_bias_current | 24.8 to 44.6% from typical at the crossings (make crossings, outside CI) | 20% |

The ring's supply pushing is 1.26 to 1.27 times its tuning gain, because its always-on legs have their gates at vdd, so supply noise reaches clk_out almost as vctrl does. Three attempts at it are recorded in doc/notes/ring.md, and a local regulator for the ring is the next step. The quadrature output from a CML divide-by-two is later work.

### Release check

`signoff run --release`, whose bars allow nothing open, was run once on each configuration at e166cde, on a clone of that commit with `make layout` before it:

| configuration | verdict | what it lists |
|---|---|---|
| signoff/lahfwd.toml | SIGNOFF FAIL (exit 1) | spec fails on ring_supply alone (1.258 to 1.271 against at most 0.333); the other 33 spec items and the 4 planted faults pass; logic, liberty, arcs, reference, rebuilt and goals do not apply (no Liberty view of an analog PLL, no rebuilt view, no goal) |
| signoff/vco.toml | SIGNOFF PASS | drc, lvs, pex, spec and the planted fault pass; its notes: antenna rules are not run, density rules only on cells marked for them, the extraction is capacitance only, mismatch was not simulated |

Both runs gave every figure of the clean-clone CI run at e166cde again (spec/values.csv the same line for line). The IP is not released until ring_supply is met.
