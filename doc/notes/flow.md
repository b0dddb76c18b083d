# Logic flow

## Flow

The control logic (rtl/sources.f, top lahfwd_ctrl) goes through the stock OpenROAD-flow-scripts flow in $FLOW_HOME on sky130hd, from synthesis to a routed and finished block. flow/run.sh runs the flow's own make targets one by one (synth, floorplan, place, cts, route, finish, drc) with WORK_HOME set to a folder of the caller, and flow/config.mk holds the design's settings. The flow runs from that folder, so nothing is written under $FLOW_HOME. A failed step stops the script with the step named.

The sign-off runs it as the command bench `flow` (benches/flow/flow.py) in its own run folder. `make flow` runs the same bench in build/flow. The bench reads the flow's reports with lahfwd/flow.py and prints the figures that the rows flow_violations, flow_setup and flow_hold judge. A missing report, section or figure makes it exit non-zero.

Settings that differ from the flow's defaults:

- SYNTH_HDL_FRONTEND = slang, which reads the package and the SystemVerilog as they are.
- SYNTH_ARGS = -noabc, which leaves out the generic abc pass inside Yosys's synth. The flow's own abc run still maps to the kit's cells.
- ADDER_MAP_FILE empty, so that abc maps the subtractions into gates (see Problems met).
- ABC_CLOCK_PERIOD_IN_PS = 20. The flow would read this from the SDC's first period (20 ns) and take it as picoseconds, which asks abc for its fastest mapping. We keep that on purpose, because the fb paths are the tightest.
- CORNERS = slow fast, with the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty. The kit has no view at 125 °C or at 1.71 V, so the slow view sits 0.11 V below the IP's lowest supply and the fast one 0.06 V above its highest.
- HOLD_SLACK_MARGIN = 0.05 ns, CORE_UTILIZATION = 40 and PLACE_DENSITY = 0.60.
- NUM_CORES = 2 unless the caller sets it.
- POST_FINAL_REPORT_TCL = flow/corners.tcl, which writes 6_corners.rpt with the worst setup and hold slack and the worst paths at each corner. The finish report gives only the worst over both corners. The bench checks that the two agree.

## Constraints

The SDC is flow/lahfwd_ctrl.sdc. Every check carries a 5% derate (set_timing_derate -early 0.95 -late 1.05).

| port or clock | constraint | reason |
|---|---|---|
| clk_ref_i (ref) | 20 ns | the 50 MHz reference |
| clk_fb_i (fb) | 10.6 ns, high for 2.65 ns | the fastest rate that band search reaches (the highest band over N = 16 at ff_n40C_1v89): about 92 MHz on the ring before the regulator, and 88.7 MHz (1.4198 GHz over 16, the model bench's search_fmax_ghz at 5b2d126) on the ring re-centred for the regulator, so 10.6 ns (94 MHz) still covers it |
| ref and fb | asynchronous clock groups | the crossings are Gray counts and two-flop synchronisers |
| reg_we_i, reg_addr_i, reg_wdata_i | 4 ns input delay on ref | register port, synchronous to ref |
| reg_rdata_o | 4 ns output delay on ref | register port, synchronous to ref |
| rst_ni | false path | reaches only the asynchronous clears of the two reset synchronisers |
| pgood_i | false path | the regulator's level, asynchronous to both clocks, reaches only the first flop of its two-flop synchroniser on ref |
| analog controls and status | 10 ns output delay on ref, 0 ns on fb | settle within half a reference period, and the flag within the fb period that set it |

fb is the divider output, which is high for one prescaler cycle. That is at least 4 of its 16 ring periods at the fastest band, so the high phase is a quarter of the period. The loss-of-reference detector has paths from rising-edge to falling-edge flops, and a 50% waveform would give them twice the time that they have.

The floorplan's timing check therefore reports two inputs without an input delay (rst_ni and pgood_i) and one unconstrained endpoint, the D pin of u_pgood_sync.first_q (`check_setup -verbose` in OpenROAD on the 2_floorplan.odb and SDC of the run under Results). Both are intended.

The second flop of each reset synchroniser holds a 0 when rst_ni is released, so the release needs no recovery check against either clock. The synchronised resets (rst_ref_n, rst_fb_n) are timed, with recovery and removal checks on every flop that they clear.

The analog blocks take band_o, icp_o, program_o, swallow_o and the other controls as levels, and have no clock of their own. The output delays bound each control's delay from the edge that launched it and the skew across a multi-bit code, well inside the 128 reference cycles that the sequencer waits before it counts.

## Results

Run: `signoff sim signoff/lahfwd.toml flow -j 1` at 49e0cfd (the logic with the regulator wait in BIAS and pgood_i), on two cores. `make flow` at f5e9dff, with the same logic and flow files, gave every figure again to the printed digit in 254 s. The slack comes from the flow's own timing of the routed block with its extracted parasitics (OpenRCX), at the kit's Liberty corners above.

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| worst setup slack | 0.399 ns | 2.009 ns |
| worst hold slack | 0.280 ns | 0.145 ns |
| power, at the flow's default activity | 1.20 mW | 1.73 mW |

| figure | value |
|---|---|
| routing violations (5_route_drc.rpt and the router's log) | 0 |
| antenna violations after routing | 0 |
| slew, capacitance and fanout violations (finish report) | 0 |
| KLayout DRC markers on 6_final.gds (the flow's sky130hd deck) | 0 |
| cell area, without fill | 13827 um2 |
| cells, without fill | 1803 (1413 logic cells, of which 210 flops, and 390 taps) |
| die | 176.1 um by 176.1 um |
| synthesised area | 12127 um2 |
| flow wall time | 280 s |

The worst setup path at the slow corner runs from u_lor_detector.early_sample_q[1] (rising edge) to u_lor_detector.early_lor_q (falling edge), within the 2.65 ns high phase of fb. The worst hold check at the fast corner is the removal of rst_fb_n from u_reset_fb.rst_no at u_lor_detector.held_q[3]. These are the same paths as before the wait was added.

Before the regulator wait, `signoff sim signoff/lahfwd.toml flow --out build/flow-sim` at 2080518 gave setup 0.278 ns, hold 0.150 ns, 14140 um2 of cells, 1829 cells (207 flops), 12504 um2 synthesised and 1.09 and 1.58 mW, and the clean-clone CI run at e166cde gave the same to the printed digit, with flow_wall_s 396. In that run the worst setup path in the reference domain ended at preset_select_o, with 5.78 ns to spare at the slow corner. The wait adds three flops (the synchroniser and the timeout bit) and a comparison on the sequencer's timer. The worst paths stayed where they were, while placement and repair on the changed netlist gave a different area and setup slack.

The power figure is OpenSTA's own estimate with its default input activity and both clocks running at their constrained rates. fb runs at 94 MHz there, against 50 MHz in lock, so the figure is high for a locked loop.

## Not run or not checked

- The flow's `make lvs` fails as installed on this machine. It is not called, and nothing in the bench depends on it, so the routed layout is not compared with its netlist here.
- The asynchronous clock groups remove every path between ref and fb from timing. The skew across the two Gray buses (the fb count into ref and the reference count into fb) is therefore not checked by the flow. The block is 179 um across, and its wires are short against the 10.6 ns fb period.
- reg_rdata_o carries the loss-of-reference flag straight from the fb domain as a status bit. Its path from fb is not timed, as for any status read of an asynchronous flag.

## Problems met

- With the flow's adder mapping, the 3-bit subtraction in the loss-of-reference detector was mapped onto the kit's half and full adders. The full adder's carry alone took 0.72 ns at the slow corner, and the path from the falling-edge sample to u_lor_detector.start_rate_q missed the (then 50%) fb half period by 0.12 ns after routing. repair_timing could not recover it. With ADDER_MAP_FILE empty, abc maps the subtraction into gates and the same path has 1.63 ns of slack, for 6% more synthesised area (11815 to 12504 um2). Both runs were made with flow/run.sh at faa6bc8 before the first commit of this flow.
- The first SDC gave fb a 50% waveform. The divider's high phase is a quarter period at the fastest band, so we set it to 2.65 ns. The worst setup slack fell from 1.63 ns to 0.28 ns and moved to the rising-to-falling path above (the flow bench through signoff sim, before and after the change).
