# lahfwd

lahfwd is the clock generator for the forwarded clock of a die-to-die link PHY. It is an integer-N charge-pump PLL on SKY130 at 1.8 V that makes 0.8 to 1.2 GHz (N = 16 to 24) from a 50 MHz reference. A three-stage current-starved ring with a 4-bit band bank runs at N times the reference, and the feedback divider's output is retimed by a TSPC flip-flop clocked by the ring, so the edge that reaches the detector carries the ring's timing and not the counters' delay. Every analog block is a hand-written ngspice subcircuit in `cells/`, one block a file.

```
ref_in ──► pfd ──up/dn──► cp ──vctrl──┬──► vco ──► vcobuf ──┬──► ckgate ──► clk_out (100 fF)
            ▲                         lpf                     ├──► presc ÷4/5 ──► counter P,S ──d──┐
            │                                                 └──► retime (TSPC flop + mux) ◄─────┘
            └──────────────────────────────── fb ◄────────────────────┘
bias ──► pump unit current, vpre                    codes and controls ──► band, icp, P, S, frz, pre, bypass, gate
```

## Ports

`cells/lahfwd.spice` wires the eleven analog blocks into the subcircuit `lahfwd`. The ring and vcobuf's first stage run from `vreg`, a 1.50 V regulator with its own bandgap, filtered reference, native-nfet follower and 30 pF load (`cells/vreg.spice`, doc/notes/vreg.md), so that supply ripple reaches the ring through the regulator's rejection; vcobuf's later stages run on vdd behind a cross-coupled level shifter. The codes and controls come from the control logic (`rtl/`, top `lahfwd_ctrl`), which runs on ref_in and fb. The block benches drive them from sources through 1 kOhm, and the loop bench from the logic itself through ngspice d_cosim with Verilator.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V, 5% either way |
| ref_in | in | 50 MHz reference |
| clk_out | out | forwarded clock, 0.8 to 1.2 GHz, low while gated, drives 100 fF |
| fb | out | retimed divider output, for the logic's counters and loss-of-reference detector |
| band3 to band0 | in | oscillator band, a higher code adds load capacitance and lowers the frequency |
| icp2 to icp0 | in | pump current, (4 + code) x 5 uA |
| p2 to p0, s1 s0 | in | program (4 to 6) and swallow (0 to 3) counts, N = 4P + S |
| bypass | in | high feeds the counter output to the detector without the retiming flop |
| frz | in | high while the loop is frozen; the pump keeps its bias and is held by the detector reset (pfd_rst), so frz drives no device in the pump |
| pre | in | high connects vctrl to the preset level |
| vsel1 vsel0 | in | preset level 0.40, 0.50 or 0.60 VDD for 00, 01 and 10 |
| bias_en | in | high starts the bias |
| pfd_rst | in | high resets the detector |
| gate_en | in | high lets clk_out run, synchronised to the ring inside the gate |
| rst_n | in | low stops clk_out from the next ck fall through the gate's synchroniser, at any phase of the ring; with the ring stopped it must be held low for at least 14 ns. Hold it low until vdd has settled within 1.71 to 1.89 V |
| pgood | out | to the logic's pgood_i; rises 3.8 to 7.1 us after bias_en (a timer that does not watch vreg; vreg bench on the schematic at 0d7f504, corners and crossings), low while bias_en is low. vreg is then within 1.5 mV of its level if vdd had settled before rst_n was released. With rst_n released during the supply ramp, pgood can rise with vreg far from its level, and calibration fails |

The IP's symbol for xschem is `xschem/lahfwd.sym`, with its pins in the port order of `cells/lahfwd.spice`. It netlists as a plain call of the subcircuit, so the netlist must include `cells/lahfwd.spice`, every cell it calls and `.param wire_scale=1`. `xschem/lahfwd_example.sch` places the IP with its 1.8 V supply, the 50 MHz reference through 50 Ohm and the 100 fF load on clk_out, and ties the codes for N = 24 with band 3 and pump code 2 where the logic would drive them. xschem finds the symbol when it is started in `xschem/` or when that folder is on `XSCHEM_LIBRARY_PATH`. `tests/test_xschem.py` netlists the example in batch and runs its operating point at tt.

## Control logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file. A sequencer on ref_in steps through IDLE, BIAS, BAND (binary band search by counting fb edges against the reference), KVCO (counts at 0.40 and 0.60 VDD), TRIM (pump code from the count difference), CLOSE and LOCKED, with HOLD after a loss of reference and FAIL when calibration cannot succeed. BIAS lasts at least 32 reference cycles and until the ring's regulator reports power good (pgood_i, synchronised to ref_in by two flops), so that band search never counts a ring whose supply is still settling. After 1024 reference cycles in BIAS without pgood the sequencer enters FAIL with cal_fail set and the timeout bit of register 6. A loss-of-reference detector on fb freezes the pump, holds the phase detector in reset, asserts the preset and gates the output without waiting for the reference domain. It learns how fast fb runs against the reference from its own samples, so it flags a lost reference within 8 reference periods in every state. While the flag is raised, lock_o and the status lock bit read 0 and the status lor bit reads 1. `doc/notes/logic.md` has the state table and the timing.

| address | register | access | bits |
|---|---|---|---|
| 0 | control | rw | 0 start, 1 bypass, 2 manual codes, 3 force (bench aid, with manual only) |
| 1 | N | rw | 16 to 24, reset value 24; other values are refused and set err |
| 2 | overrides | rw | 3:0 band, 6:4 icp |
| 3 | status | r | 0 lock, 1 lor, 2 cal_fail, 3 err, 7:4 state; lock reads 0 and lor 1 while the loss-of-reference flag is raised, and the state field still reads the state in which the reference stopped (LOCKED, 6, for an outage in lock) |
| 4 | chosen codes | r | 3:0 band, 6:4 icp |
| 5 | dcount | r | 7:0, the gain count difference |
| 6 | supply | r | 0 pgood (synchronised), 1 timeout (the last FAIL came from BIAS without pgood; cleared by the next start) |

Clearing start is always taken and gates the output. Other writes to registers 0 to 2 are taken only in IDLE or FAIL. In IDLE with manual codes the ring runs the override band and pump code while the preset holds vctrl. The register port (reg_we, reg_addr, reg_wdata, reg_rdata) is synchronous to ref_in.

## Results

Every figure below comes from the ring's extraction (capacitance only, `make layout` and the pex of signoff) with every other block, the regulator included, on its schematic with junction areas and estimated wire loads (wire_scale = 1 unless said), from the real-number model fitted to them, or from the stock OpenROAD flow on the logic; ring_cell_overlap comes from the ring alone. All come from one run of `.ci/run` on a clean clone with an empty HOME at commit 7711fa3 (the ring and divider benches run each corner at wire_scale 1 and 2, the pump bench adds 8 mismatch samples a corner). The benches simulate everything they report in their own folders, with nothing kept between runs. The sign-off's own table and report call every figure of signoff/lahfwd.toml "schematic", since all blocks but the ring are schematics; its netlists folder holds the ring's extraction. The layout's figures are in doc/notes/layout.md, the regulator's in doc/notes/vreg.md, the flow's in doc/notes/flow.md and the jitter budget's in doc/notes/jitter.md. The datasheet (`doc/datasheet.md`) still gives the rows of the run at e166cde, before the regulator. In that run the spec check passed all 37 items in 1987 s, and the faults check (2219 s) failed on vreg_delta_vbe alone, whose bench stopped at ss_125C_1v71 instead of printing its figures (mended since, doc/notes/vreg.md); the run took 4280 s (71.3 minutes) on eight AMD EPYC cores, and `signoff/vco.toml` ended SIGNOFF PASS. The clean-clone run at 14ac912, with that bench mended, was green: every spec figure the same to the printed digit, the five planted faults caught, SIGNOFF PASS on both configurations, in 5452 s (90.9 minutes; spec check 2866 s, faults check 2505 s), against the 45 minutes aimed at (doc/notes/loop.md, CI on the regulated IP; pending as ci_run_time).

| row | limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | run |
|---|---|---|---|---|---|
| band_low | at most 0.8 GHz | 0.514 | 0.403 | 0.665 | ring bench, extracted ring on the regulator |
| band_high | at least 1.2 GHz | 1.758 | 1.495 | 2.026 | ring bench, extracted ring on the regulator |
| band_overlap | at least 3% | 22.07 | 19.99 | 20.30 | ring bench, extracted ring on the regulator |
| band_high_wires2 (stretch) | at least 1.2 GHz | 1.758 | 1.495 | 2.027 | ring bench, wire_scale = 2 for vcobuf and the regulator, extracted ring |
| band_overlap_wires2 (stretch) | at least 3% | 22.06 | 19.98 | 20.31 | ring bench, wire_scale = 2 for vcobuf and the regulator, extracted ring |
| ring_floor (project) | at least 0.6 | 0.689 | 0.676 | 0.699 | ring bench, extracted ring |
| band_high_resistance (project) | at least 1.2 GHz | 1.669 | 1.401 | 1.948 | ring bench, band 0 at 0.60 VDD, extracted ring with the resistance of the rails, the ring nodes' wiring and the ring gates estimated from the drawing (doc/notes/layout.md) |
| ring_supply (project) | at most 0.333 | 0.177 | 0.209 | 0.162 | ring bench, a 50 mV step of the outer supply through the regulator, extracted ring, regulator schematic |
| ring_supply_ripple (project) | at most 0.333 | 0.239 | 0.260 | 0.250 | ring bench, the regulator's .ac (schematic) times the extracted ring's d f / d vreg, over Kvco, worst of 0.3 to 50 MHz |
| period_drift_pct (no row) | | 1.67 | 2.12 | 0.94 | ring bench, lock band, 20 to 40 ns against 110 to 130 ns after the start (the regulator's recovery from the ring's start; pending as ring_bench_vreg_start) |
| ring_cell_overlap (vco configuration) | at least 3% | 21.92 | 19.45 | 20.13 | ring_cell bench, extracted ring on a source at 1.50 V |
| vco.area_um2 (vco configuration, no row) | | 6231.8 | | | drc, lvs and pex of the ring |
| vreg_level (project) | 1.455 to 1.545 V | 1.5019 | 1.4886 | 1.4946 | vreg bench, schematic, the farthest from 1.50 V of 0.7, 1.3 and 2.0 mA |
| vreg_settle (project) | at least 0 us | 2.99 | 3.61 | 2.48 | vreg bench, schematic, pgood's rise less vreg's last entry into 1.5 mV |
| vreg noise_nv, pgood_us, power_mw (no row) | | 4.18, 5.23, 0.72 | 5.38, 7.11, 0.71 | 3.28, 3.84, 0.81 | vreg bench, schematic (noise against the 5 nV/sqrt(Hz) aimed at: pending as vreg_noise) |
| phase_error_pump | at most 100 ps, 8 samples | 17.9 (18.9 to 59.7) | 32.7 (40.2 to 81.6) | 58.0 (23.6 to 82.3) | pump bench, nominal (range over the samples) |
| ref_spur | at most -35 dBc, 8 samples | -70.2 (-74.3 to -67.4) | -69.6 (-72.7 to -67.4) | -68.2 (-72.5 to -64.5) | pump bench, with the extracted ring, nominal (range over the samples) |
| bias_kick, bias_current (project) | at most 100 mV, 20% | 6.7 mV, 0.4% | 5.7 mV, 2.1% | 8.3 mV, 5.1% | pump bench, schematic |
| pump_mismatch (project) | at most 5% | 1.28 | 1.07 | 1.28 | pump bench, schematic, nominal |
| divider_ratios | 0 wrong | 0 | 0 | 0 | divider bench, schematic |
| f_max_ghz (no row) | | 2.95 | 2.20 | 3.70 | divider bench, schematic, least of N = 16, 19, 20, 23, 24 and 27 |
| retime_margin_wires2 (stretch) | at least 100 ps | 312 | 155 | 350 | divider bench, wire_scale = 2 |
| ripple_rejection (stretch) | at most 0.5 | 0.383 | 0.403 | 0.494 | divider bench, schematic |
| gate_runt | 0 | 0 | 0 | 0 | gate bench, schematic, enable sweep and rst_n falling at 20 phases of a running clock |
| clk_out_duty_1200_pct, clk_out_duty_800_pct (no row) | | 49.96, 49.91 | 48.25, 48.31 | 51.67, 50.89 | gate bench, extracted ring with vcobuf and the gate on the regulator, tuned to 1.2 and 0.8 GHz (pending as clk_out_duty) |
| bandwidth_min, bandwidth_max | 1 to 4 MHz | 1.20 to 2.89 | 1.31 to 2.47 | 1.09 to 3.06 | model bench, every N, fitted at the corner, trim table aimed at 2 MHz |
| phase_margin | at least 50° | 53.3 | 53.2 | 54.6 | model bench |
| relock | at most 15 us | 3.44 | 3.46 | 3.44 | model bench, the later of the lock flag and the detector's phase error held under 100 ps, worst N |
| relock_phase_us, relock_flag_us (no row) | | 1.52, 3.44 | 2.26, 3.46 | 1.60, 3.44 | model bench, phase error held under 100 ps and lock flag after the reference returns, worst N |
| jitter, jitter_stretch | at most 12 ps, 9 ps | 3.41 | 4.13 | 3.01 | model bench, jitter budget (estimate), worst N |
| jitter_vreg_ps (no row) | | 0.88 | 0.98 | 0.86 | model bench, the regulator's output noise through the ring's d f / d vreg (estimate) |
| ring_pn_1mhz_dbc (no row; -95 typical in the architecture) | | -97.90 | -96.18 | -99.24 | model bench, jitter budget (estimate), referred to 1.2 GHz |
| kick_linearity_pct, kick_slope (no row) | | 0.257, 2.000 | 0.566, 2.001 | 0.245, 1.999 | model bench, the ring's output kicks at twice the charge, N = 24 |
| search_fmax_ghz (no row) | | 1.38 | 1.31 | 1.42 | model bench, highest ring frequency in band search |
| fit_mismatch_pct (no row) | | 1.12 | 1.58 | 0.97 | model bench, the fit's pump mismatch from overlapping pulse pairs |
| logic_bench, lor_detect, lor_runt | 0, at most 8, 0 | 0, 5.12, 0 | | | logic bench, model plant cases, no corners; lor_detect is the worst outage over BIAS, BAND, KVCO, TRIM, CLOSE, LOCKED and HOLD |
| missing_edge_error_pct, missing_edge_us (no row) | | 36.5, 0.46 | | | logic bench, one missing reference edge while LOCKED: worst clk_out period error with the gate open, and how long it stays beyond 2% (open, beyond the specification) |
| reset_unknowns | 0 | 0 | | | reset test, Icarus |
| flow_violations | 0 | 0 | | | flow bench, routing (detailed router and its DRC report), antenna, slew, capacitance and fanout, and KLayout DRC of the routed GDS |
| flow_setup, flow_hold | at least 0 ns, 5% derate | 0.238, 0.141 | | | flow bench, worst over the flow's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, ref at 20 ns and fb at 10.6 ns |
| flow area_um2, power_mw, flow_wall_s (no row) | | 14864.3, 1.68, 587 | | | flow bench, cell area without fill; OpenSTA's power at its default activity, fast corner (1.16 mW slow); the flow's wall time on two cores |
| pull_in_us (no row) | | 1.22 | 2.14 | 1.02 | loop bench, settling run from the preset at 50.000 MHz |
| release_bias_error_pct (no row) | | 0.016 | 0.007 | 0.308 | loop bench, settling run, the pump's pref and vbn from the release to the first detector edge against their level before it |
| lock_typical, lock_corners | at most 200 ps | 11.53 | 69.59 | 50.23 | loop bench, settling run, last 20 cycles after the 2 ns step |
| phase_error_loop | at most 100 ps | 8.79 | 59.21 | 41.37 | loop bench, settling run |
| model_agreement | at most 20% | 10.87 | 12.36 | 8.55 | loop bench, model against the settling run's 2 ns step over 100 cycles |
| locked_ghz (fails outside 0.2% of 1.2) | | 1.19978 | 1.20057 | 1.19988 | loop bench, ten cycles, vctrl held by the bench |
| vreg_start_v (no row) | | 1.5018 | 1.4886 | 1.4946 | loop bench, ten cycles, vreg at the operating point (the bench fails outside 3% of 1.50 V) |
| ten_cycle_count | 0 | 0 | 0 | 0 | loop bench, ten cycles on transistors |
| ten_cycle_correction | 0 | 0 | 0 | 0 | loop bench, ten cycles on transistors |
| retime_margin | at least 100 ps | 375 | 280 | 301 | loop bench, ten cycles at 1.2 GHz |
| power | at most 14 mW | 5.31 | 4.73 | 5.97 | loop bench, ten cycles, whole IP at 1.2 GHz |
| power by block, mW (no row): regulator, ring, buffer, divider, pump, gate | | 1.15, 2.06, 0.62, 0.21, 0.33, 0.95 | 0.99, 1.80, 0.58, 0.20, 0.30, 0.87 | 1.41, 2.21, 0.67, 0.22, 0.42, 1.04 | loop bench, ten cycles, each block's own supply meter (the regulator's own share without the current it delivers), sum within 0.1% of power |
| clk_out_duty_pct (no row) | | 50.34 | 48.94 | 51.95 | loop bench, ten cycles at 1.2 GHz, whole periods at VDD/2 (pending as clk_out_duty) |
| lock_bypass | at most 200 ps | 11.48 | | | bypass bench, settling run |

Both loop runs use a reference at exactly 50.000 MHz. The settling run starts where CLOSE leaves the loop, with vctrl at the 0.50 VDD preset and the band and pump code that calibration picks, so the ring starts at 1.1514, 1.1462 and 1.1802 GHz (up to 4.5% from 1.2 GHz) at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89. It pulls in, takes a 2 ns reference step at the 200th edge and runs 100 edges more. The ten cycles hold vctrl by a bench source where the whole IP runs at 24 x 50 MHz, and the bench fails if the held ring is more than 0.2% from 1.2 GHz. `make loop-full` (the whole IP on transistors from a 2 ns step at tt_027C_1v80) is too long for CI; at e166cde, on the drawn ring, it gave lock_error_ps 26.37, phase_error_ps 25.39, retime_margin_ps 363.22, power_mw 3.96 at 1.2 GHz and model_error_pct 12.75, every locked row's figure within its limit (doc/notes/loop.md, Whole transistor loop, with the earlier run on the single-cut drawing). Its make target exits 1 because the ten-cycle rows get no figure from it.

## Set-up

The project needs ngspice, xschem, Verilator, Icarus Verilog, Magic and Netgen, Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (for the logic's flow), and the `signoff` command of its machine image. The layout plot needs the klayout module of `$PYTHON_EXE`, and the other plots matplotlib (`doc/requirements.txt`); no test or gate needs either. Two commands do the whole set-up on a fresh machine: the first runs the main job, the sign-off of both configurations, and the second runs the tests.

```
make signoff
make test
```

`make BENCH CORNER=NAME` runs one bench at one corner (ring, pump, divider, gate, model, loop, bypass), and `make logic` and `make reset` run the logic's benches. `make loop-full` runs the whole transistor loop from a 2 ns step at tt_027C_1v80 (about half an hour on one thread), and `make crossings` runs the block benches and the model bench at the crossings of the specification's ranges (run on the finished cells, with its misses, in `doc/notes/crossings.md`). `make flow` takes the control logic through the stock OpenROAD flow on sky130hd into `build/flow` and prints the flow bench's figures (`doc/notes/flow.md`); the flow's `make lvs` fails as installed, so the bench and the sign-off take no LVS of the logic. `make layout` draws the ring with Magic in batch (`layout/vco.tcl`) into `build/layout/vco.gds`, which every bench that holds the ring extracts; the bench targets and `make signoff` build it first. `.ci/run` installs what it needs from apt, stops at once if signoff, OpenROAD, Yosys or `$FLOW_HOME` is missing, runs `make test`, prints the open items, draws the ring and runs `signoff run` on `signoff/vco.toml` and `signoff/lahfwd.toml`. The plots in `doc/figures/` are drawn by the scripts beside them from a run's folders (`tuning.py` and `lock.py` from the sign-off's ring and loop benches and a `make loop-full` folder, `phase_noise.py` from a model bench's run folder, all with matplotlib, and `layout.py` with the klayout module from the built GDS), and `doc/datasheet.py` writes the datasheet's table of rows from a sign-off run's spec/values.csv; no test or gate runs the plots.

Every bench simulates all that it reports in its own run folder, and nothing is kept between runs or shared between benches, so a planted fault reruns its whole bench. `make clean` empties `build/`.

## Sign-off

The project needs the `signoff` command of its machine image. `signoff run signoff/lahfwd.toml` runs every bench at the three corners of `signoff/lahfwd.limits.toml` (an exact copy of the locked limits), and the logic, reset and flow benches once, and holds each figure to its row, and `signoff run signoff/vco.toml` does the same for the ring alone. The last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`, which also lists every row, cell, layout and planted fault that is not built or not met yet. `signoff run --release` allows nothing open: at e166cde it gave SIGNOFF FAIL on signoff/lahfwd.toml, whose spec check fails on ring_supply alone (every other item and the four planted faults pass), and SIGNOFF PASS on signoff/vco.toml (antenna rules not run, extraction capacitance only, mismatch not simulated). ring_supply is now met on the regulated ring (Results), and `signoff run --release` has not been run on it; the pending list still holds items that a release does not allow.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt_027C_1v80 | tt | 1.80 V | 27 °C | typical |
| ss_125C_1v71 | ss | 1.71 V | 125 °C | high |
| ff_n40C_1v89 | ff | 1.89 V | -40 °C | low |

Five planted faults are patches that signoff applies to a copy: a missing contact on one band switch in the ring's layout script (`tests/faults/band_contact.patch`, lvs in `signoff/vco.toml`), the clock gate's latch on the wrong phase (`tests/faults/gate_latch_phase.patch`, gate_runt), one repeated leg of the pump's unit current left out (`tests/faults/pump_unit_leg.patch`, bandwidth_min), the gate enable not cleared by the loss-of-reference flag (`tests/faults/lor_gate_enable.patch`, logic_bench) and the model's pump current halved (`tests/faults/model_pump_half.patch`, model_agreement).

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one subcircuit a block, and `lahfwd.spice`, which wires them into the IP |
| `rtl/` | the control logic, its d_cosim wrapper and the generator of the pump trim table |
| `model/` | the real-number model of the loop in SystemVerilog |
| `benches/` | one folder a bench: ring, ring_cell, pump, divider, gate, model, loop (settling run, ten cycles, whole loop), logic, reset and flow; the crossing corners |
| `flow/` | the logic's settings, constraints and script for the stock OpenROAD flow |
| `lahfwd/` | the benches' measurements, fits and ngspice and Verilator runners |
| `tests/` | tests of the measurements and planted faults, with their inputs in `tests/cases/` |
| `layout/` | the ring's layout script for Magic |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `xschem/` | the IP's symbol and an example schematic for integrators |
| `doc/` | the datasheet, the design review table, design notes, and plots with their generators |
