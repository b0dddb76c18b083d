# Loop bench

## The bench

`benches/loop/loop.py` (bench `loop`) proves the loop in two runs, because the whole transistor loop takes 26 to 85 minutes at one corner (Whole transistor loop). With `--bypass` (bench `bypass`) it makes the settling run alone with the retiming flop bypassed, since lock_bypass, read from that run, is the bypass bench's only row. Both runs take the corner's models and cells from signoff, run the logic (rtl/) through ngspice d_cosim with Verilator, and drive ref_in with 1 ns edges through 50 Ohm. Neither run sets its reference from the ring's rate: the settling run's reference runs at exactly 50.000 MHz from the preset, and the ten cycles run at exactly 50.000 MHz with the ring held at 24 times that.

Before the two runs the bench measures what they need on transistors at the corner:

- Ring tuning. The ring with its real loads (lahfwd/ring.py), on the regulator as the IP wires it (the whole vco cell and vcobuf's first stage on vreg). A bisection over the bands at vctrl = 0.50 VDD finds the band nearest 1.2 GHz, as the band search does, and nine points from 0 to VDD give that band's curve. The secant gain from 0.40 to 0.60 VDD picks the pump code as the trim does.
- Retiming window. The flop alone at the period of 1.2 GHz (lahfwd/retime.py).
- Divider delay. The divider chain alone at 1.2 GHz (lahfwd/divider.py): fb after the ck edge that samples d, or in bypass after the edge that launches it.
- Logic latency. The logic alone, to find the burst edge on which it releases the detector after the force write.

The logic is verilated into the run folder (`ngspice vlnggen`) and programmed through its register port by PWL sources: the band and pump code as overrides, N = 24 and manual codes, then 44 idle edges in IDLE, then start with manual codes and force. The writes ride on a burst of reference edges 4 ns apart that ends on the edge where the sequencer enters LOCKED, so no burst edge reaches the detector. Force takes the sequencer from IDLE straight to LOCKED, so neither run passes through BIAS and the logic never waits on pgood. The loss-of-reference detector counts reference edges a fb period modulo 8, so the bench refuses a burst in which one fb period of the ring at the preset (or at 1.2 GHz in the ten cycles) could hold 8 burst edges; at 4 ns that holds for a ring down to 0.86 GHz (Problems met). The bench checks that the detector was released after the last burst edge. In IDLE with manual codes the ring already runs the lock band while the preset holds vctrl (doc/notes/logic.md).

d_cosim gives 0 on every output at the operating point, which would start both runs with the bias off. The bench therefore holds the logic's IDLE outputs bias_en, vsel0, pre and frz high over the operating point and the first 20 ns, by when the logic drives them high itself (lahfwd/cosim.py, `instance(..., idle_until)`). The runs start with the bias running, the preset holding vctrl (overridden by the bench in the ten cycles) and the pump frozen, as after the BIAS state. bias_en is also the regulator's enable, so in the ten cycles the operating point has the regulator enabled as well. pfd_rst is left to the logic, which raises it at its first event: with the detector also held in reset, the operating point did not converge at ff_n40C_1v89 under signoff's ngspice settings (ngbehavior=hsa).

| run | blocks on transistors | starts | what it prints |
|---|---|---|---|
| settling | pfd, cp, lpf, bias | where CLOSE leaves the loop, vctrl at the preset | pull_in_us, lock_error_ps, phase_error_ps, model_error_pct |
| ten cycles | the whole IP with its regulator | in lock at 24 x 50 MHz, vctrl held by the bench | locked_ghz, wrong_counts, wrong_corrections, retime_margin_ps, power_mw, vreg_start_v |

### Settling run

The ring and its dividers are one phase integrator running at the reference rate. Two 1 F capacitors fed by B-sources turn a quadrature pair at 2 pi f(vctrl) / 24, with f(vctrl) the measured curve of the chosen band, and fb is the sine of the pair's angle less omega times the divider's delay, through a steep tanh and 1 kOhm. f(vctrl) comes from this run's own tuning runs at the corner, on the regulator. vctrl is loaded by one kit transistor for each of the ring's own control devices, read from the run's netlist through its hierarchy (lahfwd/settle.py, `control_devices`), so the load follows the ring as it is drawn and sized. Until this change the bench placed four fixed nfets of 17, 17, 17 and 4.25 um, which the ring's 25 um legs had already outgrown, and the re-centred ring has 68.75 um legs.

The regulator feeds only the ring and vcobuf's first stage, which the integrator stands in for, so it is not in this run. The logic's pgood input is held high from a source through 1 kOhm, as the regulator drives it once settled; with force the logic does not read it.

The run starts where CLOSE leaves the loop: the preset holds vctrl at 0.50 VDD until the release, the band and pump code are the ones the tuning chose, and the ring runs at its own rate there, up to half a band step from 1.2 GHz. The reference runs at exactly 50.000 MHz from 20 ns after the last burst edge, and the integrator starts with an fb edge 2 ns before that first reference edge. The loop pulls in from this frequency and phase error. At the 200th reference edge after the release (4 us) every later edge moves 2 ns later, the same sign as the start's offset, and the run ends 100 edges after that step.

| figure | definition |
|---|---|
| pull_in_us | time from the first reference edge after the release to the edge from which the magnitude of the detector phase error (fb rising edge less the nearest ref_in rising edge, both at half supply) stays within 100 ps up to the step |
| lock_error_ps | largest magnitude of the detector phase error over the last 20 reference cycles of the run, 80 cycles after the step |
| phase_error_ps | magnitude of the mean of those 20 errors |
| settle_vctrl_start_v | vctrl as the preset held it, the mean over the 20 ns before the release |

Pull-in counts as complete only if at least the 20 edges before the step lie within 100 ps. Otherwise the bench withholds the settling run's figures, says so and exits with an error. The step's time is fixed, so it is chosen past the slowest corner's pull-in with margin (1.96 us at ss_125C_1v71 against the 4 us of the step).

### Model agreement

The real-number model (lahfwd/model.py, fitted by lahfwd/fit.py in the same bench run) repeats the settling run: `model.locked_response(dict(parameters, fref=50e6), band, code, 6, 0, vctrl, steps, 300, folder)`, with vctrl the preset as the settling run held it (settle_vctrl_start_v). The model's bench releases the loop at an fb edge and starts its reference one period later, so a first offset at edge 0 places that edge 2 ns after the model's next fb edge, as in the run. The 2 ns step comes at the same edge (200) counted from the release.

| figure | definition |
|---|---|
| model_error_pct | largest difference of the detector phase error, model less run, over the 100 cycles from the step, in % of the 2 ns step |
| model_pull_in_us | the model's pull-in, defined as pull_in_us |

A model with half the pump current has half the loop gain and answers the step more slowly. The planted fault tests/faults/model_pump_half.patch halves the model's pump current at every code, and must fail model_agreement (see Results).

### Ten cycles on transistors

The whole IP (cells/lahfwd.spice) starts in lock at 24 x 50 MHz (see Starting in lock), in one run (benches/loop/cycles.sp). A bench source holds vctrl and the filter's zero node until the logic releases the detector. The run pauses where the logic releases the detector (pfd_rst falling), reads the ring's period (the mean of the ck periods over the last 20 ns) and the last fb edge with ngspice measures, and places ten reference edges every 20.000 ns from the fb edge that continues the held ring's fb at least 2 ns after the release. The bench reads the same from the written table and fails if the two differ by more than 1 ps. The reference steps 400 ps late at the ninth edge and 400 ps early at the tenth (a step of -800 ps).

The IP holds its regulator (cells/vreg.spice): the vco cell and vcobuf's first stage run on vreg, and the IP's pgood output is wired to the logic's pgood input through d_cosim's input bridge. The regulator's start-up is made to be found by an operating point, and the run's operating point starts the bandgap with vreg at its level at every corner. With the regulator of 0d7f504 the whole IP's operating point failed at ff_n40C_1v89 under signoff's ngspice settings, so the run gives the regulator's output loop a first guess at its design levels (`REGULATOR_NODESET` in loop.py: vreg, the follower's gate and the error amplifier's inner nodes; see Problems met). The bench checks it: vreg at t = 0 must lie within 3% of 1.50 V and pgood must be high at the release, or the ten cycles' figures are withheld and the bench fails, since a bandgap left in its zero state leaves the ring stopped and the run would measure another IP.

| figure | definition |
|---|---|
| locked_ghz | 24 over the fb period that the held ring gives (the mean ck period over the 20 ns before the release); outside 0.2% of 1.2 GHz the ten-cycle figures are withheld and the bench exits with an error |
| reference_mhz | the train's rate, read from its ref_in edges before the first step |
| ring_drift_pct | the ring's period over the 20 ns before the release against its period over 20 ns from 2 ns after the last correction, both at the same held vctrl |
| vctrl_first_guess_mv, vctrl_held_mv, hold_correction_mv | the first guess from the tuning curve, the held vctrl at the release (its mean over the 20 ns before it), and the sum of the corrections |
| wrong_counts | fb periods in the ten cycles that do not span exactly 24 rising ck edges |
| wrong_corrections | steps after which the net charge into the filter (C2 times the change of vctrl plus C1 times that of the zero node) over the stepped reference cycle does not oppose the step |
| vctrl_start_error_mv | the mean of vctrl over the reference cycle before the first step, less the held vctrl |
| retime_margin_ps | least clearance of a counter output (d) transition in the ten cycles from the flop's window |
| power_mw | mean supply power over the last five cycles, withheld unless clk_out gives 24 rising edges a reference cycle within 2% there |
| model_cycles_error_pct (no row) | largest difference of the detector phase error between the model, started in lock at the vctrl where its own ring runs at 1.2 GHz, and the transistors over the ten cycles, in % of the 400 ps step |
| model_cycles_step_error_pct (no row) | the same with both errors taken from the cycle before the first step |
| vreg_start_v, vreg_v (no row) | vreg at the operating point (t = 0), and its mean over the power window |

## Starting in lock

The settling run needs no special start: it starts at the preset, as the IP does after CLOSE. The ten cycles must start in lock at 1.2 GHz, and IDLE asserts the preset, which pulls vctrl to vpre (0.50 VDD), where the ring runs up to half a band step from 1.2 GHz (1.119, 1.304 and 1.172 GHz at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 with the band-switch hold of 8ef7642). The bench therefore holds vctrl where the whole IP runs at 24 x 50 MHz:

- A bench source (a B-source of 1 Ohm towards the node `hold_v`) holds vctrl against the preset until pfd_rst falls, and drops to no current there. The logic releases the preset on the same edge. The operating point starts vctrl and the zero node at the first guess.
- The first guess comes from the tuning curve. The whole IP runs about 0.5% slower than the tuning run at the same vctrl, and its gain differs from the tuning curve's by up to a fifth, so the run corrects the hold twice in IDLE. Each pause reads the mean ck period over the 15 ns before it (at 160 and 177 ns) and moves hold_v by the frequency error over the gain, the tuning curve's for the first and the whole IP's own secant from the two windows for the second, unless the first moved the hold by under 1 mV. The first window starts 20 ns after the write of manual codes, because the ring's period settles by about 0.4% within 20 ns of the band change.
- A corrected vctrl would leave C1 behind it, since R1 C1 is about 420 ns, and 5 mV on the zero node at the release is about 11 fC a cycle, as much as a 400 ps step gives. The same source therefore also holds the zero node at hold_v, and both are released together.
- The last burst edge is placed by the run 0.5 ns after an fb edge, no earlier than planned. An fb edge between the release and the first train edge would meet the released detector with no reference edge, and the pump would run down for most of a period (Problems met).

With the band-switch hold (8ef7642) the ring's period moves by -0.003 to +0.003% from the last correction to the release (ring_drift_pct), against about 0.2% over 135 ns before it, so the IDLE was 24 idle edges and the release came at about 91 to 110 ns, depending on where the last burst edge falls. The two correction windows and the drift window set that length, and locked_ghz landed within 0.005% of 1.2 GHz at every corner.

On the regulator the IDLE is longer. The operating point holds one ring node low, so the ring is stopped there and draws its static current only. When it starts at t = 0 the regulator takes the load step: in run tt_3 vreg sat at 1.5108 V at the operating point, rose to 1.518 V in the first 5 ns and came back to 1.5036 V at 80 to 100 ns and 1.5021 V at 150 to 200 ns, with the ring's period following it. The corrections then read a moving ring, the secant gain came out at 0.40 against 0.69 GHz/V, the held ring was 0.14% slow (locked_ghz 1.19831) and ring_drift_pct 0.106%. In the IP this transient is over long before the loop closes, since the ring runs through BIAS and pgood waits for vreg. The first correction window therefore starts 145 ns after the operating point (REGULATOR_SETTLING), with 44 idle edges, and the release comes near 200 ns. This adds about 100 ns to the whole-IP run.

Earlier benches, each recorded with its runs:

1. Steps of 200 ps at the sixth and ninth edge, then 400 ps late and 800 ps early at the ninth and tenth, from a start with the bias off in IDLE: the bias started with the loop closed and the pump's net charge changed for about 150 ns, so fb drifted by 30 to 60 ps a cycle and wrong_corrections was 1 at every corner.
2. The bias kept on in IDLE (the logic), the period fitted against vctrl after the release: the fit read 0.87 GHz for a ring near 1.09 GHz at ss_125C_1v71, and 0.42 to 0.65 GHz in the clean-clone CI run at fd7de1d, where vctrl wandered by under a millivolt over the window.
3. 150 ns of IDLE before the writes, the period read before the release: IDLE then ran the band that the sequencer resets to, not the manual one (withdrawn).
4. IDLE with manual codes runs the override band (a logic change, doc/notes/logic.md), the period read in IDLE, and the zero node started where it meets the held vctrl (31acb4c to 4861357), with a preset run before the transistor runs.
5. The logic's IDLE outputs held over the operating point, so the bias runs from t = 0, and 12 idle edges: the ring's period, read at 33 to 52 ns, was 0.1% long against its later period, and model_error_pct was 36.2% at ss_125C_1v71. At ff_n40C_1v89 the operating point did not converge under signoff's ngspice settings with pfd_rst among the held outputs.
6. The same with 30 idle edges and a separate start run, then in one run that places its own train at the release (bbcd357 to 3cc8b56). All these benches ran the reference at the ring's rate at the preset divided by 24 (47.26, 45.50 and 49.17 MHz in the clean-clone CI run at bbcd357), so the settling run never pulled in, power and retime_margin were read at 1.134, 1.092 and 1.180 GHz, and model_agreement compared the model with the ten cycles, where a model with no loop gain still scored under 20% (design review, finding E4). The present bench replaces them.

## Results

All runs are on the schematics with junction areas and estimated wire loads (wire_scale = 1), with the cells of 8ef7642 (the ring's band-switch hold) and the fit of 3a61ee1, by `signoff sim signoff/lahfwd.toml loop --corner CORNER -j 2 --out build/loop-helper/RUN` (bypass: `... bypass --corner tt_027C_1v80 ...`) on the work tree at 608b4ac with this bench. Two benches ran at a time on the machine, beside a run of `make loop-full`.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | bypass, tt_027C_1v80 |
|---|---|---|---|---|
| run | loop_tt_3 | loop_ss_2 | loop_ff_3 | bypass_tt_1 |
| loop_band, loop_icp_code | 3, 2 | 0, 1 | 7, 2 | 3, 2 |
| ring_at_preset_ghz (tuning run) | 1.1193 | 1.3035 | 1.1718 | 1.1193 |
| pull_in_us (model_pull_in_us) | 1.24 (1.42) | 1.96 (2.24) | 0.84 (0.90) | 1.24 (1.42) |
| lock_error_ps, phase_error_ps (settling run) | 10.97, 8.58 | 69.60, 63.22 | 33.74, 33.33 | 11.31, 8.74 |
| model_error_pct (settling run's step) | 8.41 | 3.88 | 6.44 | 8.41 |
| vctrl_first_guess_mv, vctrl_held_mv | 990.0, 992.0 | 771.0, 771.9 | 978.0, 976.4 | 990.0, 992.0 |
| locked_ghz, reference_mhz | 1.20005, 50.0000 | 1.20000, 50.0000 | 1.19998, 50.0000 | 1.19999, 50.0000 |
| ring_drift_pct | -0.0026 | -0.0001 | 0.0025 | 0.0020 |
| wrong_counts, wrong_corrections | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| vctrl_start_error_mv | 0.76 | 0.56 | 0.37 | 0.76 |
| start_zero_trailing_mv | -0.024 | 0.023 | -0.011 | -0.024 |
| retime_margin_ps | 364.2 | 223.6 | 298.2 | 363.9 |
| power_mw (at 1.2 GHz) | 3.44 | 2.59 | 4.29 | 3.44 |
| model_cycles_error_pct (from the cycle before the first step) | 9.58 (0.41) | 6.36 (2.51) | 14.88 (2.40) | 9.41 (0.42) |
| settle_wall_s, cycles_wall_s | 382, 621 | 396, 534 | 564, 858 | 380, 642 |
| bench wall time | 10.6 min | 11.3 min | 15.0 min | 11.0 min |

Every row of the loop bench is met at every corner, and lock_bypass at tt_027C_1v80. The loop now pulls in from the preset at exactly 50.000 MHz, by up to 8.6% of frequency (ss_125C_1v71, where band 0 runs at 1.3035 GHz at the preset), within 1.96 us, and power and retime_margin are read at 1.2 GHz. vctrl_start_error_mv is 0.37 to 0.76 mV, under the 1 mV aimed at. At ss_125C_1v71 the retiming margin falls from 307.7 ps (the clean-clone CI run at bbcd357, at 1.092 GHz) to 223.6 ps, and the static phase error rises to 63.2 ps with pump code 1, where the band search now picks band 0.

The planted fault tests/faults/model_pump_half.patch, applied with `patch -p1` to a copy of the work tree (without build/) and run there with the same command at tt_027C_1v80 (run fault_tt, the copy taken with the bench of loop_tt_2), gave model_error_pct = 40.56% and model_pull_in_us = 2.40 against the run's 1.24, so model_agreement fails as it must. The ten-cycle comparison of the same run gave model_cycles_error_pct = 9.46%, under 20%, which is why it no longer carries the row. The transistor figures of that run equal loop_tt_2's.

The clean-clone CI runs at a7944a1 and 06ea259 (`.ci/run`, empty HOME, CI=true) gave every figure of this table to the printed digit, with the bench times given under Run time. The first runs of this bench, with its earlier steps, are recorded under Problems met. The earlier bench, which ran at the ring's own rate at the preset, gave lock_error_ps 10.39, 47.28 and 34.65 and model_error_pct 5.16, 12.29 and 3.06% (against the ten cycles) in the clean-clone CI run at bbcd357; those figures are of another loop and are kept only for the record.

### On the two-cut drawing

With the ring's drain vias doubled (layout/vco.tcl at 05b6710) and the hold started from the preset level (see Problems met), the bench was run at each corner with `signoff sim signoff/lahfwd.toml loop --corner CORNER`, each in its own clone of the work tree after `make layout`, three at a time on the machine. The ring is the extraction and every other block its schematic.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| loop_band, loop_icp_code | 3, 2 | 0, 3 | 7, 2 |
| ring_at_preset_ghz (tuning run) | 1.1677 | 1.1537 | 1.2382 |
| vctrl_first_guess_mv, vctrl_held_mv | 938.24, 936.16 | 912.97, 911.23 | 907.21, 907.49 |
| locked_ghz | 1.19999 | 1.20001 | 1.19998 |
| lock_error_ps, phase_error_ps (settling run) | 17.45, 15.26 | 60.45, 53.86 | 33.49, 32.41 |
| pull_in_us | 1.28 | 2.12 | 1.04 |
| model_error_pct | 8.84 | 10.43 | 3.37 |
| wrong_counts, wrong_corrections | 0, 0 | 0, 0 | 0, 0 |
| vctrl_start_error_mv | 0.72 | 0.71 | 0.47 |
| retime_margin_ps | 364.21 | 224.00 | 298.12 |
| power_mw at 1.2 GHz | 3.95 | 3.20 | 4.86 |
| clk_out_duty_pct | 53.22 | 53.22 | 52.83 |
| model_cycles_error_pct (from the cycle before the first step) | 8.23 (1.76) | 4.05 (1.79) | 16.49 (0.08) |
| settle_wall_s, cycles_wall_s, loop_wall_s | 169.9, 259.0, 282.8 | 161.1, 211.7, 267.1 | 212.8, 285.6, 371.9 |

Every row of the bench is met at every corner. At ff_n40C_1v89 the ring now locks on band 7 at 0.907 V, where it held band 8 at 0.993 V before, and the power there falls from 5.09 to 4.86 mW with the lower vctrl.

### On the regulated IP

The IP now holds its regulator (cells/vreg.spice), the ring re-centred for 1.50 V and vcobuf's first stage on vreg, and the logic waits in BIAS for pgood. The bench was run with `signoff sim signoff/lahfwd.toml loop --corner CORNER --out /tmp/loop/RUN` after `make layout`, one bench at a time on a machine shared with other benches. The ring is the extraction of its re-centred drawing and every other block, the regulator included, its schematic. The work tree had the branches vreg at 105b8f7, vcobuf at 5c0ece1, logic at 3905ef9 and ring at 0ccaf30 merged (runs tt_5 and ff_1 at 4906711); ss_1 ran at 7b6c84a with the same cells and the IDLE of 4906711, but with the tuning still read from 5 to 15 ns (see Problems met), so its band choice and first guess come from a ring about 2% fast.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| run | tt_5 | ss_1 | ff_1 |
| loop_band, loop_icp_code | 4, 1 | 2, 2 | 7, 2 |
| ring_at_preset_ghz (tuning run) | 1.1517 | 1.1784 (short tuning) | 1.1803 |
| vreg_start_v, vreg_v | 1.5019, 1.5020 | 1.4886, 1.4887 | 1.4946, 1.4946 |
| vctrl_first_guess_mv, vctrl_held_mv | 972.31, 971.30 | 883.15, 939.80 | 982.66, 977.93 |
| locked_ghz, ring_drift_pct | 1.19978, 0.0003 | 1.20064, -0.0423 | 1.19986, 0.0013 |
| lock_error_ps, phase_error_ps (settling run) | 11.66, 8.99 | 69.51, 59.18 | 50.92, 41.17 |
| pull_in_us (model_pull_in_us) | 1.22 (1.22) | 0.64 (1.52) | 1.02 (0.62) |
| model_error_pct | 9.51 | 12.58 | 45.53, missed |
| wrong_counts, wrong_corrections | 0, 0 | 0, 0 | 0, 0 |
| vctrl_start_error_mv | 0.24 | 2.15 | 0.15 |
| retime_margin_ps | 385.09 | 289.76 | 290.82 |
| power_mw at 1.2 GHz | 5.264 | 4.684 | 5.917 |
| power_regulator_mw (vreg_delivered_mw) | 1.096 (2.124) | 0.943 (1.860) | 1.356 (2.276) |
| power_ring_mw | 2.060 | 1.797 | 2.213 |
| power_buffer_mw (power_buffer_regulated_mw) | 0.619 (0.064) | 0.581 (0.064) | 0.666 (0.063) |
| power_divider_mw, power_pump_mw, power_gate_mw | 0.209, 0.328, 0.952 | 0.195, 0.296, 0.873 | 0.224, 0.421, 1.036 |
| clk_out_duty_pct | 47.22 | 45.29 | 49.30 |
| model_cycles_error_pct (from the cycle before the first step) | 3.42 (0.64) | 39.21 (6.06) | 28.45 (16.16) |
| settle_wall_s, cycles_wall_s, loop_wall_s | 211.2, 594.7, 806.4 | 192.8, 470.9, 510.5 | 230.2, 568.0, 766.2 |

Every row of the loop bench is met at tt_027C_1v80 and ss_125C_1v71. At ff_n40C_1v89 every row is met but model_agreement (45.53% against 20%). The power rises from 3.95 to 5.26 mW at tt, of which the regulator's own is 1.10 mW and vcobuf's shifter about 0.2 mW; the ring on 1.50 V draws 2.06 mW. The block powers add up to power_mw within 0.1% and the regulator delivers what the ring and vcobuf's first stage draw within 0.1% at every corner, or the bench would have failed.

ss_125C_1v71 was run once more with the final bench (run ss_2, at 0e370eb, the tree of a2264c8, so the regulator cell of 0d7f504): tuning read settled, band 2 at 1.1462 GHz at the preset, pump code 2, first guess 928.43 mV against a held 936.83 mV, locked_ghz 1.20057, ring_drift_pct 0.0165, lock_error_ps 69.10, phase_error_ps 58.84, pull_in_us 2.14, model_error_pct 10.46 (model_cycles_error_pct 3.91), wrong_counts and wrong_corrections 0, retime_margin_ps 290.49, power_mw 4.731 (regulator 0.991, delivering 1.859, ring 1.795, buffer 0.579, divider 0.196, pump 0.296, gate 0.874), vreg_start_v 1.4886, in 636.5 s. Every row is met.

The bypass bench at tt_027C_1v80 (run bypass_tt_1, at a2264c8, with vreg at d66798c, whose cell is that of 0d7f504 with a wider error amplifier pair and slower bias and reference filters) gave lock_bypass 11.62 ps, phase_error_ps 8.77 and pull_in_us 1.22 on band 4 with pump code 1, in 370.5 s.

The planted fault tests/faults/model_pump_half.patch, applied with `patch -p1` to a copy of the work tree at a2264c8 (with `make layout`'s drawing) and run there at tt_027C_1v80 with the same command (run fault_tt, 727.2 s), gave model_error_pct 40.30% and model_pull_in_us 2.86, so model_agreement still fails on a model with half the pump current. Its transistor figures are those of the newest regulator cell at tt_027C_1v80: lock_error_ps 11.57, phase_error_ps 8.84, locked_ghz 1.19979, ring_drift_pct 0.0005, retime_margin_ps 385.08, power_mw 5.313 (regulator 1.145, delivering 2.124, ring 2.060, buffer 0.619, divider 0.209, pump 0.328, gate 0.952), vreg_start_v 1.5018. Against tt_5 only the regulator's own power moved (1.096 to 1.145 mW, its wider input pair).

After these runs vcobuf's first stage went back to 0.84 and 1.9 um (branch vcobuf at d933de0, merged at 5a5ca04), so no run above has that buffer; the bench was not run again on it.

model_agreement at ff_n40C_1v89 is missed because the model's ring table is fitted from ring runs read during the regulator's start transient (lahfwd/fit.py reads each band from 5 ns on), so it runs band 7 at 1.204 GHz at 0.50 VDD against the settled 1.1803 GHz of the bench's own tuning. The model then locks just below 0.945 V, on the steep part of the band's curve between 0.756 and 0.945 V (about 1.23 GHz/V), while the settling run locks at 0.978 V, where the band flattens to about 0.52 GHz/V, and the model answers the 2 ns step with about 2.4 times the loop gain (overshoot 306 ps against 475 ps). The model run was repeated from ff_1's own saved parameters, stimulus and built model, with band 7's table replaced by the bench's settled tuning curve and nothing else changed (a script outside the project): model_error_pct fell from 45.53 to 4.30%. The fit must read the ring after vreg has settled, as the bench's tuning now does; the comparison itself is left as it is, since it is the check that found the fit's error.

On main after 7ceebad, with vcobuf's first stage of d933de0, the fit that reads the lock bands once vreg has settled, the 2 MHz trim table and the regulator's first guess in the ten cycles, the bench was run with `signoff sim signoff/lahfwd.toml loop --corner CORNER --out /tmp/lp/CORNER`, the three corners at once on the machine, after `make layout` (the ring extracted, every other block its schematic). Every row is met:

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| lock_error_ps (lock_typical, lock_corners) | 11.53 | 69.59 | 50.23 |
| phase_error_ps (phase_error_loop) | 8.79 | 59.21 | 41.37 |
| wrong_counts, wrong_corrections | 0, 0 | 0, 0 | 0, 0 |
| retime_margin_ps | 374.96 | 280.26 | 301.07 |
| power_mw | 5.313 | 4.730 | 5.972 |
| model_error_pct (model_agreement) | 10.87 | 12.36 | 8.55 |
| settle_wall_s, cycles_wall_s, loop_wall_s | 180.9, 618.7, 793.7 | 173.1, 471.4, 724.7 | 230.4, 702.6, 958.7 |
| loop_cpu_s | 1753.8 | 1513.0 | 2075.5 |

model_agreement at ff_n40C_1v89 is met once the fit reads settled tuning (8.55% against 45.5% on the loop branch).

## Power by block and duty cycle

The ten cycles also give clk_out's duty cycle and the power of each block. Both are read over the window of power_mw (the last five reference cycles), where the gate is open and clk_out runs at 24 x 50 MHz. When clk_out does not toggle at that rate there, they are withheld with power_mw, and the bench fails.

To meter the blocks, the bench writes a copy of cells/lahfwd.spice into its run folder (lahfwd_metered.spice) and runs the ten cycles on it. Each block instance xNAME takes vdd from its own node vdd_NAME through a 0 V source vmeter_NAME, and the regulated rail vreg from vreg_NAME through vmeter_NAME_vreg, placed on the lines after the instance. The regulator's own output port is metered the same way, so its meter on vreg reads the current that it delivers, with the sign of a source. Every other line is the same as in the cell, which tests/test_loop.py checks line for line. The bench fails if an instance on either rail belongs to no group, if a group's cell is not placed, or if an instance has a rail on two of its nodes. power_mw is read from the bench's own supply source, i(vdd), as before.

Each meter's power is the mean of its rail's voltage times its current over the window, vdd being the bench's source and vreg the IP's node. A group's power adds up its meters on both rails, so the regulator's own power is what it takes from vdd less what it delivers on vreg, and the ring and vcobuf's first stage count what they draw from vreg. The sum over the groups is then exactly the power taken from vdd, less only the charge moved into the wiring capacitance of vreg, which is nothing over whole cycles.

| figure | definition |
|---|---|
| clk_out_duty_pct | high time over period of clk_out at VDD/2, over the whole periods in the power window |
| power_regulator_mw | vreg: its input from vdd less what it delivers on vreg |
| power_ring_mw | vco, all of it from vreg |
| power_buffer_mw | vcobuf, its stages on vdd and its first stage on vreg |
| power_divider_mw | presc, counter and retime |
| power_pump_mw | pfd, cp and bias (lpf draws nothing from vdd) |
| power_gate_mw | ckgate, with the 100 fF on clk_out |
| vreg_delivered_mw (no row) | what the regulator delivers on vreg |
| power_buffer_regulated_mw (no row) | vcobuf's share of it, a part of power_buffer_mw |

The six block powers must add up to power_mw within 0.1% of it, and what the regulator delivers must equal what the blocks on vreg draw within 0.1% of it, or the bench withholds them and fails. The second check catches a load on vreg that no meter carries or a meter placed the wrong way round. Known-answer tests run a metered IP of resistor cells in ngspice, with the regulator as a pass current from vdd into vreg, and give each group's power within 0.1% of its hand value. The printed figures are rounded to 0.001 mW.

The runs below are `signoff sim signoff/lahfwd.toml loop --corner CORNER -j 2 --out build/duty/loop_CORNER` after `make layout`, so the ring is the extraction and the other blocks are schematics. The tt_027C_1v80 run was taken at 2b620cf and the other two at e0d2994, which differ only in the tolerance of the sum.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| clk_out_duty_pct (1.2 GHz) | 53.18 | 53.17 | 53.32 |
| power_mw | 3.94 | 3.19 | 5.09 |
| power_ring_mw | 2.02 | 1.42 | 2.95 |
| power_buffer_mw | 0.42 | 0.39 | 0.46 |
| power_divider_mw | 0.21 | 0.19 | 0.22 |
| power_pump_mw | 0.35 | 0.31 | 0.42 |
| power_gate_mw | 0.95 | 0.87 | 1.04 |
| loop_wall_s (cycles_wall_s) | 314.6 (276.7) | 288.9 (223.7) | 363.5 (277.9) |

The ring draws half of the IP's power or more, and the gate with its 100 fF load draws a quarter. The duty cycle agrees with the 53.18, 53.18 and 53.32% read from clk_out over the whole ten cycles in the design review (finding G2). The gate bench gives the same figure from the ring, vcobuf and the gate alone at 1.2 and 0.8 GHz (doc/notes/gate.md, Duty cycle with the ring).

The 0 V sources add branches to the circuit, which moves the solver's time steps slightly. At tt_027C_1v80, against the same bench without meters (loop_wall_s 287.3, cycles_wall_s 243.6, `--out build/duty/loop_tt_before`), power_mw and every row's figure are the same to the printed digit except retime_margin_ps (364.39 against 364.40). ring_drift_pct moved from 0.0055 to 0.0054 and model_cycles_error_pct from 7.9356 to 7.9197. The bench took 27 s longer, but the settling run, which did not change, took 18 s longer as well (186.1 against 168.3 s), because the machine was shared with other runs, so most of that difference is load.

## Release of the loop

The runs in this section were taken with the earlier benches, whose reference ran at the ring's rate at the preset.

Up to 4861357 the ten cycles started with a kick at the release, and its size changed with when the last burst pulse fell. With the run placing its own train (as now), runs with `signoff sim` at the cells and logic of 31acb4c gave:

| last burst pulse falls after the release | first-cycle charge at ss_125C_1v71 | model_error_pct tt, ss, ff |
|---|---|---|
| halfway to the first train edge (3.5 and 5.5 ns at tt and ss, the bench as landed) | about -4 fC | 18.1, 9.2, 2.5 |
| 1 ns (the burst's own 3 ns rhythm) | about -8 fC | 6.0, 27.1, 2.6 |
| 10 ns (half a reference period, as in operation), with 21 to 27 idle edges instead of 30 | not read | 3.1, 26.5, 180 |

In the last case vctrl fell by 35 mV at the first train edge at ff_n40C_1v89, with fb 89 ps late there, and the loop was still taking it back at the steps. ten_cycle_correction held in all three.

Traced since, with the settling deck at ss_125C_1v71 and the ref, the detector's nodes and the pump's bias nodes saved (runs by hand outside the bench, on the schematics of 4861357):

- The kick was the pump's reference current, still starting when the loop closed. The bias started on the first edge after reset, and in the preset run of the clean-clone CI run at 7d4aa90 iref was 0.10 V at 60 ns, 0.39 V at 100 ns and 0.55 V at the release (110 ns), still rising. Before the release the pump's up mirror (pref) sat at 1.77 V and its down mirror (vbn) at 8 mV, both off, and they reached their settled 0.61 and 0.76 V 40 to 65 ns after the release. The first two cycles then carried about -18 and -13 fC beyond what their detector pulses give. In operation BIAS lasts 32 reference cycles (640 ns), so this was the bench's start, not the IP's.
- The fall of the last burst pulse did not matter in these runs: with it at 1.5, 3 and 10 ns after the last burst edge the cycle charges were identical to 0.01 fC. The third row of the table also changed the number of idle edges, which moved the release along the pump's start-up; why the second row differed from the first was not traced further. Both now start with the pump's start-up behind them.
- With the bias running from the operating point and 30 idle edges the cycle charges run +2.3, +2.1, +1.8 and +1.5 fC (the loop's own pull, smooth from the first cycle), and with the whole bench model_error_pct fell from 18.1 to 5.1% at tt_027C_1v80 and from 19.2 to 5.0% for bypass (attempt 6 above).
- One smaller effect is the pump's own: freeze cuts the pump's main current groups by switching their gates to the rails, so at the release the main gates take their charge from pref and vbn. pref jumps from 0.612 to 0.84 V and vbn falls from 0.758 to 0.555 V, and both are back within about 30 ns. A reference edge in those 30 ns meets weak sources: with the first edge 21 ns after the release (a settling-deck run with 12 idle edges), the first cycle carried -3.5 fC against -4.9 to -5.0 fC in each of the next three, and with 30 idle edges +2.3 fC where the trend of the next three gives about +2.1 fC. In operation the first edge after CLOSE, or after HOLD, can come at any time in the first period. The pump now keeps its main groups biased through a freeze and relies on the detector's reset, which the logic asserts whenever it freezes the pump, and release_bias_error_pct is 0.011 to 0.059% (doc/notes/pump.md, Release after a freeze).

## Whole transistor loop

`make loop-full` (`LAHFWD_LOOP=full signoff sim signoff/lahfwd.toml loop --corner tt_027C_1v80 --out build/loop-full`) runs benches/loop/full.py. On the regulated IP it wires pgood to a probe (the codes come from sources, so no logic reads it), checks that the operating point started the regulator as the ten cycles do, prints vreg_start_v and vreg_v, reads its tuning from 110 ns on and the held ring's rate from 150 ns; its oscillator stand-in (LAHFWD_STAND_IN=vco, a design aid) now follows the chosen band's curve from tuning runs on the transistor ring at the corner instead of a fixed 1.2 GHz and 0.7 GHz/V. It was not run on the regulated IP: it takes 26 to 85 minutes on one thread, more than was left here. The whole IP runs on transistors for 2.6 us after the bias start, with the codes held by sources (band 3, pump code 2, N = 24, retimed) and the reference at exactly 50.000 MHz. vctrl starts where the band's tuning curve gives 1.2 GHz, the pump stays frozen and the detector in reset until 250 ns, and the first reference edge comes 2 ns after the first fb edge after that release. It is never run in CI.

The model is fitted at the corner (lahfwd/fit.py, in its own subfolder, because its ring runs and the bench's tuning runs both write ring<index>.txt) and model_locked is built beside the transistor run. The model then starts where its own band table gives the held ring's rate, takes the same 2 ns step at the first reference edge and runs as many cycles.

| figure | definition |
|---|---|
| lock_error_ps, phase_error_ps | largest magnitude and magnitude of the mean of the detector phase error over the last 20 reference cycles |
| held_ring_ghz | 24 over the mean fb period from 100 ns to the release, while the start level is held |
| pull_in_us | time from the first reference edge to the edge after which the phase error stays within 100 ps to the end of the run (at least 20 edges), as the settling run's pull_in_us |
| model_error_pct | largest difference of the phase error, model less transistors, over the run's reference cycles, in % of the 2 ns step |
| model_pull_in_us | the same for the model |
| run_wall_s, loop_cpu_s, loop_wall_s | wall time of the transistor run, and CPU time of all child processes and wall time of the whole bench |

It was run once, on the schematics with wire_scale = 1, from 16:05 to 17:23 on a machine shared with other benches. The tree was commit 8ef7642 (the ring with the band-switch hold) with full.py and the fit of 3a61ee1 not yet committed. In that run the model started at the run's own held vctrl (0.990 V).

| figure | value | from |
|---|---|---|
| loop_band, loop_icp_code, vctrl_preset_v | 3, 2, 0.9901 V | tuning runs, schematic |
| held_ring_ghz | 1.1987 | transistor run, schematic |
| lock_error_ps, phase_error_ps | 25.03, 24.89 | transistor run, schematic |
| retime_margin_ps | 362.8 | transistor run, schematic |
| power_mw | 3.44 at 1.2 GHz | transistor run, schematic |
| pull_in_us | 1.00 | transistor run, schematic |
| model_error_pct, model started at 0.990 V | 39.15 | model against the run |
| model_error_pct, model started at the held rate | 5.88 | model against the run, recomputed (see below) |
| model_pull_in_us, started at the held rate | 0.94 | model |
| run_wall_s, loop_cpu_s, loop_wall_s | 4117, 4898, 4698 | |

The first comparison missed the 20% of model_agreement. The fit gives band 3 at 0.40, 0.50 and 0.60 VDD only, and the model is linear between them, so at 0.990 V its table reads 1.1887 GHz, 0.8% below the whole IP's own 1.1987 GHz. The model's fb then drifted about 190 ps a cycle from the start, a frequency step that the transistors did not have, and the largest difference was 783 ps at the ninth edge. full.py now starts the model where its own table gives the held ring's rate (1.0030 V here), as a step response asks. The transistor run was not repeated for this change: the comparison was recomputed from that run's saved phase errors, fitted parameters and model executable with full.py's own `held_frequency` and `compare` (a script outside the project), which gave 5.88%. The run printed its pull-in as the first edge inside 100 ps (0.18 us) and its settling as the last exit (1.00 us); full.py now prints the last exit as pull_in_us, as the loop bench does, through the same function (lahfwd/settle.py, `pull_in`), and the figures above are that reading of the same saved errors.

The static phase error differs by 28 ps (1.4% of the step): the transistors settle to 24.9 ps and the model to -3.5 ps, with a fitted pump mismatch of 1.14%. The loop bench's settling run, with the same transistor detector, pump, filter and bias, settles to 8.6 ps at this corner, so what the whole IP adds (the ring's kick on vctrl, or the retimed fb's edge) was not traced. At fd7de1d, on the ring without the hold, this bench gave lock_error_ps 14.69 and phase_error_ps 13.97 in 85 minutes. signoff sim exits 1 after this run, because the ten-cycle rows get no figure from it.

### On the drawn ring

We ran `make loop-full` again on the tree at 13a8391, with the ring extracted from its drawing (capacitance only) and every other block on its schematic with wire_scale = 1. Its ngspice run had one thread, with other benches sharing the machine, and the whole make target took 1569 s.

| figure | value | from |
|---|---|---|
| loop_band, loop_icp_code, vctrl_preset_v | 3, 2, 0.9322 V | tuning runs, extracted ring |
| held_ring_ghz | 1.2017 | transistor run, extracted ring |
| lock_error_ps, phase_error_ps | 25.94, 24.96 | transistor run, extracted ring |
| retime_margin_ps | 362.82 | transistor run, extracted ring |
| power_mw | 3.94 at 1.2 GHz | transistor run, extracted ring |
| pull_in_us | 0.80 | transistor run, extracted ring |
| model_error_pct | 13.57 | model against the run |
| model_pull_in_us | 0.90 | model |
| run_wall_s, loop_cpu_s, loop_wall_s | 1341, 1679, 1565 | |

Every figure that a locked row reads is inside its limit (lock 25.94 against 200 ps, static phase error 24.96 against 100 ps, retiming margin 363 against 100 ps, power 3.94 against 14 mW, model agreement 13.57 against 20%). The largest model difference is 271 ps at the eighth edge after the step, where the transistors have come back to -308 ps and the model to -579 ps, so the whole IP pulls in about one edge faster than the model. The static phase error settles to 25.0 ps on the transistors and -3.6 ps in the model, the same 28 ps offset that the schematic run showed, and still not traced. signoff sim exits 1 after this run as before, because the ten-cycle rows get no figure from it.

We ran it once more at e166cde, on the drawing with two-cut drain vias, in its own clone beside a `signoff run --release` of the IP that kept the machine's eight cores busy. The make target took 2639 s and the transistor run 2188 s.

| figure | value | from |
|---|---|---|
| loop_band, loop_icp_code, vctrl_preset_v | 3, 2, 0.9382 V | tuning runs, extracted ring |
| held_ring_ghz | 1.2019 | transistor run, extracted ring |
| lock_error_ps, phase_error_ps | 26.37, 25.39 | transistor run, extracted ring |
| retime_margin_ps | 363.22 | transistor run, extracted ring |
| power_mw | 3.96 at 1.2 GHz | transistor run, extracted ring |
| pull_in_us | 0.82 | transistor run, extracted ring |
| model_error_pct | 12.75 | model against the run |
| model_pull_in_us | 0.88 | model |
| run_wall_s, loop_cpu_s, loop_wall_s | 2188, 2239, 2630 | |

Every figure is within 0.5 ps, 0.02 us or 0.02 mW of the run on the single-cut drawing, and model_error_pct fell from 13.57 to 12.75%. signoff sim exits 1 after this run as before, and the make target with it.

The first attempt at this run stopped at once. full.py's stand-in Corner took only a title in its preamble, while the ring tuning had since come to pass a list of includes as well (2cd7758), so the bench raised a TypeError before its first simulation. No test called that preamble. It now takes the same includes as the loop bench's Corner, and tests/test_full.py checks both forms.

## Run time

On the regulated IP (runs above, one bench at a time on a machine that other benches shared) the loop bench took 806.4, 510.5 and 766.2 s at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, within the 20 minutes a corner aimed at, and the bypass bench 370.5 s. The ten cycles took 470.9 to 594.7 s: the regulator adds its devices to the whole-IP run and the IDLE is about 100 ns longer (Starting in lock). The tuning read from 110 to 140 ns costs about 4 minutes more than the 15 ns runs at tt_027C_1v80 (806.4 s in tt_5 against 556.9 s in tt_4), in two sessions for the curve; ss_1 was run before that change.


A corner takes the ring tuning (0.3 to 1.5 minutes), the logic build (20 s, beside it), the logic's latency, and then two workers: the ten cycles in one run of the whole IP (about 90 to 110 ns of IDLE and the ten reference cycles), and beside it the retiming window, the divider's delay, the settling run (300 reference cycles, 6 us), the model fit (itself in two workers, the ring and divider beside the pump, filter and detector) and the two model runs. The bench prints loop_cpu_s (all its child processes), loop_wall_s, settle_wall_s and cycles_wall_s.

With two loop benches at a time and a `make loop-full` run on the machine, the bench took 10.6 to 15.0 minutes a corner (table in Results). The settling run took 380 to 564 s and the ten cycles 534 to 858 s, ff_n40C_1v89 the slowest in both. The ten cycles were the longer of the two runs at every corner. The shorter IDLE (24 idle edges instead of 30) takes 18 ns off the whole-IP run, and the last burst edge, which waits for an fb edge, gives back up to 20 ns.

Earlier benches in the clean-clone CI runs, each with the machine to itself:

| clean-clone CI run | loop bench a corner | spec check | faults check | whole of CI |
|---|---|---|---|---|
| fd7de1d (150 ns more of IDLE, period fitted) | 27 to 29 min | 2820 s | 434 s | 3374 s |
| 31acb4c (two runs of the whole IP) | 21.7 to 26.5 min | 2749 s | 485 s | 3358 s |
| e4f6985 (the same, the model compiled beside its fit) | 17.0 to 21.6 min | 2188 s | 312 s | 2602 s |
| 7d4aa90 (the same bench and cells) | 20.8 to 24.9 min | 2576 s | 397 s | 3070 s |
| bbcd357 (bias from the operating point, one whole-IP run) | 17.5 to 22.6 min | 2061 s | 392 s | 2572 s |
| 3cc8b56 (the same bench; the fit's window means by measure.mean) | 16.7 to 20.2 min | 2039 s | 235 s | 2413 s |
| e78f6dd (this bench, the 50.000 MHz runs; stopped by hand once the pump bench had failed, see doc/notes/pump.md) | 23.8 to 26.2 min | 2495 s | not finished | not finished |
| a7944a1 (the same bench and cells) | 19.1 to 21.4 min | 2054 s | 1683 s | 3874 s |
| 38f5387 (the run store; the fit beside the settling run; slower block runs, see below) | 20.1 to 24.7 min | 2491 s | 249 s | 2787 s |
| 06ea259 (the run store sharing fits; the fit after the settling run; light pump samples) | 15.3 to 18.9 min | 1613 s | 336 s | 1983 s |
| c9b7094 (the drawn and extracted ring, `make layout` before the sign-off) | 6.9 to 7.7 min | 744 s | 289 s | 1052 s |
| cd39ff3 (no run store; the strapped ring with the four-finger pfet) | 24.1 to 27.9 min | 2378 s | 1621 s | 4030 s |
| 48caafe (the bypass bench's settling run alone; the fit takes the bench's divider delay) | 19.3 to 23.1 min | 2127 s | not recorded | not recorded |
| 47c61af (the same bench; another machine, see below) | 17.5 to 19.0 min | 1794 s | 1424 s | 3245 s |
| 933e581 (the pump kept biased through a freeze, its release printed; failed, see below) | 7.8 to 8.8 min | 889 s | 656 s | 1581 s |
| 6796b3e (the same bench; a machine of the same kind, see below) | 9.0 to 10.0 min | 959 s | 692 s | 1688 s |
| 4c9c2e0 (the gate and logic benches' shared deck and task; the same figures) | 7.5 to 9.2 min | 921 s | 697 s | 1653 s |
| 46046a3 (the flow bench, the gate bench's duty runs, the metered ten cycles, the two-cut ring drawing; stopped by hand, see Problems met) | 9.0 min at tt_027C_1v80; ff_n40C_1v89 hung | not finished | not finished | not finished |
| e166cde (the same, the hold started from the preset) | 8.4 to 9.7 min | 1031 s | 844 s | 1927 s |
| f9a80da (the same benches; documents only changed since e166cde) | 8.2 to 9.3 min | 965 s | 715 s | 1740 s |

In CI the loop bench shares the machine with the other loop benches, the model benches and the divider. In the clean-clone CI run at a7944a1 it took 19.1, 19.6 and 21.4 minutes at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 and 19.3 for bypass, with the settling run at 783 to 877 s and the ten cycles at 917 to 1168 s. The fault model_pump_half reruns model_agreement, and with it the whole loop bench, at every corner: in that run the faults check ran the loop bench at tt_027C_1v80 and ss_125C_1v71 side by side (14 minutes each, model_error_pct 40.56 and 35.65%) and at ff_n40C_1v89 after them, so it took 28 minutes, against 4 to 8 minutes before. CI took 64.6 minutes in all, over the 45 aimed at. Most of the rise is the fault's three loop benches and the settling run, which is 6 us long where it was 2.6 us. What was done about it, and what was tried and left, follows.

### CI on the regulated IP

The clean-clone CI run at 9015c12 never ended its spec check: the ten cycles at ff_n40C_1v89 found no operating point (Problems met) and ran into their 3600 s limit, and the post-commit CI run at 7ceebad was stopped at its 7200 s. With the regulator's first guess, the clean-clone CI run at 7711fa3 (`.ci/run`, empty HOME, CI=true, eight AMD EPYC cores, with a few single-thread scratch runs of the ring's tuning deck beside it for part of its spec check) took 4280 s (71.3 minutes): make test and the ring's drawing about 4 minutes, the spec check 1987 s with all 37 items met, and the faults check 2219 s, which failed on vreg_delta_vbe alone (doc/notes/vreg.md, Bench; mended at 14ac912). Read from its run folders:

- In the spec check the loop bench took 1282.2, 1211.4 and 1363.1 s at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 (ten cycles 920.4, 865.3 and 890.0 s, settling run 342.5, 347.5 and 446.7 s) and the bypass bench 693.9 s. Alone, three at once on the machine, the same bench took 793.7, 724.7 and 958.7 s (Results, On the regulated IP).
- In the faults check model_pump_half ran the loop bench at tt_027C_1v80 and ss_125C_1v71 side by side (720 and 1359 s) and then at ff_n40C_1v89 (1496 s), and pump_unit_leg the model bench at ss_125C_1v71 and tt_027C_1v80 (593 and 1217 s) and then at ff_n40C_1v89 (1348 s). Both faults were caught. The faults check lasted 2219 s, as long as two loop benches.

The clean-clone CI run at 14ac912, with the vreg bench mended, was green in 5452 s (90.9 minutes): spec check 2866 s with all 37 items met and every figure equal to the run at 7711fa3 to the printed digit, faults check 2505 s with all five planted faults caught, and SIGNOFF PASS on signoff/lahfwd.toml and signoff/vco.toml. Its loop benches took 2079.9, 1907.5 and 2072.4 s in the spec check against 1211 to 1363 s at 7711fa3, with the same benches; a few single-thread scratch runs (doc/notes/vreg.md, Open) shared the machine for part of it, which does not account for all of the difference. The clean-clone CI run at b7d5ddd (documents changed only since 1841033; empty HOME, CI=true, the machine to itself) was green in 5141 s (85.7 minutes): spec check 2571 s with all 37 items met, faults check 2467 s with all five caught, SIGNOFF PASS on both configurations. Its loop benches took 1715.5, 1577.7 and 1746.7 s at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 (ten cycles 1322.5, 1169.9 and 1275.6 s), over the 20 minutes a corner aimed at. So CI takes 71 to 91 minutes against the 45 aimed at, about twice the 29.0 to 37.8 minutes of the runs before the regulator. The loop bench alone went from 5.0 minutes at tt_027C_1v80 (at 89b46db) to 12 to 16 minutes a corner, and the model bench takes 12 to 13 minutes alone (at 3d2342c), for three reasons:

- The benches start the ring from an operating point with one ring node held low, and the stage that drives it fights the hold, so the ring draws about 0.8 mA more at the operating point than running (2.19 against 1.35 mA at tt_027C_1v80). When the run starts vreg rises by about 11 mV in 3 ns and the regulator takes some 150 ns to bring it back, as after any load step of that size (doc/notes/vreg.md, Open). Every open-loop reading of the ring therefore starts 110 ns after the ring does (the fit's 22 to 28 tuning runs and the loop bench's own nine, 140 ns each where they were 13 to 15 ns), and the ten cycles' first hold correction waits 145 ns.
- The whole IP in the ten cycles holds the regulator's devices and its slow nodes.
- The faults check reruns the loop bench and the model bench at all three corners, two at a time, since model_agreement and bandwidth_min are figures of those benches at every corner by the locked limits.

The first cause is the benches' own start, not the IP: a hold of the ring whose operating point draws the ring's running current would leave vreg near its running level at the start and give back most of the 110 to 145 ns in every run that holds the ring. It is not built yet. A looser simulator tolerance was tried before and left (Winning the time back).

### Winning the time back

The whole-IP run of the ten cycles is the longest single run of the sign-off, and the settling run the second. Both hold the logic through d_cosim, and with any XSPICE 'A' device ngspice lowers trtol from 7 to 1 for the whole circuit. Four simulator settings were tried by hand on the decks of the clean-clone CI run at a7944a1 (the loop bench's settle.sp and cycles.sp, run with `ngspice -b` one thread a run, up to seven at a time on the machine), each against the same deck unchanged:

| setting | run | wall time | against the deck unchanged |
|---|---|---|---|
| `set xtrtol=7` | settling, tt_027C_1v80 | 225 s against 417 s | detector phase error off by up to 186 ps, mean of the last 20 cycles 112.4 ps against 8.7 ps |
| `set xtrtol=7` | ten cycles, tt_027C_1v80 | 418 s against 610 s | held ring 833.419 ps against 833.339 ps, phase error after the release -15 ps against -38 ps |
| `set xtrtol=2` | settling, tt_027C_1v80 | 332 s | off by up to 16 ps |
| `.option klu` | settling, tt_027C_1v80 | 401 s | within 2.2 ps |
| `.option klu` | ten cycles, tt_027C_1v80 | 528 s | within 0.3 ps, power the same |
| `.option klu` | ten cycles, ff_n40C_1v89 | none | the operating point did not converge (gmin and source stepping failed) |
| maximum step doubled to 33 ps | ten cycles, tt_027C_1v80 and ff_n40C_1v89 | 666 and 760 s against 610 and 739 s | no faster: trtol = 1 sets the step |

None was taken: a looser trtol moves the figures by more than the rows' margins allow to be sure of, and KLU fails at ff_n40C_1v89. What was taken instead leaves every figure as it was:

- A run store in `lahfwd/spice.py` (from 38f5387 to 1ce2368) kept every ngspice run of 10 CPU seconds or more under `build/runs`, named by the SHA-256 of all it read, and read a run of the same inputs back. A planted fault then reran only the runs that it touched, and the loop, bypass and model benches of a corner shared the model's block fit. It was taken out again, with its tests and the logic library's key file, because a figure must come from its own bench's simulation and a planted fault must rerun its bench (design review F1). Every bench now simulates all it reports in its own folder.
- The model fit in two workers (the ring and the divider, then the pump, the filter and the detector). The model bench at ss_125C_1v71 took 150 s alone, with the figures of the CI run at a7944a1 to the printed digit. In the loop bench the fit follows the settling run in the same worker.
- A mismatch sample of the pump bench measures only the static phase error that its row judges (doc/notes/pump.md).
- The ring's own configuration (`signoff/vco.toml`) signed off beside the IP's in `.ci/run`.

Runs that checked them, each on a machine with nothing else:

- The three loop benches on the work tree before the claim wait, with the fit beside the settling run, run at once with `signoff sim`: every figure of the CI run at a7944a1 to the printed digit, in 1009, 791 and 1090 s (tt_027C_1v80, ss_125C_1v71, ff_n40C_1v89).
- In a copy of that work tree with their store and tests/faults/model_pump_half.patch applied, `signoff sim signoff/lahfwd.toml loop --corner tt_027C_1v80` read back every run of 10 s or more and gave model_error_pct 40.5587 in 60 s, as the faults check of a7944a1 did in 14 minutes.
- The clean-clone CI run at 38f5387 (the store then named runs with their titles and comments, and the loop bench fitted beside its settling run): green, faults check 249 s (against 1683 s), but spec check 2491 s and 2787 s (46.5 minutes) in all. The pump runs took 178 to 247 s against 127 to 168 s at a7944a1, and the ring runs 152 to 234 s against 108 to 178 s, and the loop benches started 911 to 1007 s into the spec check. Why these runs were slower was not traced: their benches were those of a7944a1, and only the ring's own configuration ran beside them, for its first 150 s, as it did again at 06ea259, where the pump's runs without mismatch took 114 to 138 s. With the fit beside the settling run each loop bench ran three to four processes, the retiming window and the divider's delay ended 230 to 344 s into the bench, and the settling run started only then; the ten cycles took 1149 to 1428 s. No bench shared the fit, since each deck carried its bench's name in its title and in its cells' first comment. The fit went back after the settling run, the store leaves titles and comments out, and the pump's samples were lightened.
- The clean-clone CI run at c9b7094, with the ring drawn and extracted: green, 1052 s (17.5 minutes) in all, spec check 744 s, faults check 289 s, signoff/vco.toml beside them with its spec check in 95 s. The loop bench took 7.0, 7.0 and 7.7 minutes at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 and 7.2 for bypass, with the ten cycles at 375 to 440 s and the settling run at 318 to 364 s, less than half of the run at 06ea259. The cause was not traced: the bench did not change, its decks now hold the extracted ring, and the machine may not be the one of the earlier run.
- The clean-clone CI run at 06ea259 (this bench): green, 1983 s (33.0 minutes) in all, spec check 1613 s, faults check 336 s, and signoff/vco.toml 107 s beside them. The pump's mismatch samples took 68 to 76 s and the runs without mismatch 114 to 138 s, so the loop benches started 427 to 479 s into the spec check. The loop bench took 17.6, 15.3 and 18.9 minutes at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 and 16.6 for bypass, with the ten cycles at 879 to 1106 s and the settling run at 792 to 831 s. The model's block fit was made once a corner, and four of the seven benches that need it (the loop and bypass benches, whose fits follow their settling runs) read its runs back; every figure equals the run at a7944a1 to the printed digit. In the faults check model_pump_half took 54 to 77 s a corner and was caught at 40.56, 35.65 and 38.27% (tt_027C_1v80, ss_125C_1v71, ff_n40C_1v89).

### Without the run store

The clean-clone CI run at cd39ff3, the first with no run store, was green in 4030 s (67.2 minutes): spec check 2378 s, faults check 1621 s, and signoff/vco.toml beside them. Every row met before is still met, and the four planted faults are caught (model_agreement 38.4 to 42.9% with the model's pump halved). The loop bench took 26.7, 24.1 and 27.9 minutes at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 and 26.1 for bypass, with the ten cycles at 1411 to 1621 s and the settling run at 1033 to 1212 s. Alone on the machine the same bench at tt_027C_1v80 took 13.1 minutes (ten cycles 750 s, settling run 438 s; `--out build/me/loop_tt`, drawing before the straps), so most of the CI figure is the machine's load. Three things set the wall time:

- signoff started the four loop benches, the longest, 10 to 12 minutes into the spec check, after the ring, pump, divider and gate benches, and the check's last 10 minutes ran them almost alone.
- The bypass bench made the ten cycles, the retiming window, the fit and the model runs as well as its settling run, though lock_bypass reads the settling run alone.
- The faults check gives each fault two cores, so model_pump_half runs the loop bench at two corners and then the third, and the check lasts two loop benches (27 minutes).

What was changed after that run, each leaving every row's figure to its own bench:

- The bypass bench makes the settling run alone (533 s alone at tt_027C_1v80, `--out build/me/bypass_tt`, lock_bypass 16.19 ps as in the CI run, against 1569 s in the CI run).
- The loop bench's model fit takes the divider delay from the bench's own run of the divider chain, rather than simulating that chain a second time.

Listing the loop and bypass benches first in signoff/lahfwd.toml was also tried. The next CI run started the benches in the same order as before, ring and pump first, which follows the order of the rows in the locked limits rather than the order of the benches, so it was undone. The ten cycles stay the longest run of the bench, and the faults check still lasts two loop benches.

The clean-clone CI run at 48caafe, the first with these two changes, had a spec check of 2127 s with every figure of the run at cd39ff3 to the printed digit. The loop bench took 21.7, 19.3 and 23.1 minutes and bypass 15.1 (903.7 s, against 26.1 minutes). Its faults check was still running when the machine was relaid, so its whole time was not recorded.

The clean-clone CI run at 47c61af (the same benches and cells) ran on another machine, eight cores of an AMD EPYC, where the runs above had eight cores of a 2.0 GHz Xeon. It was green in 3245 s (54.1 minutes): spec check 1794 s, faults check 1424 s, and signoff/vco.toml beside them (SIGNOFF PASS). Every figure equals the run at cd39ff3 to the printed digit, and the four planted faults are caught (model_agreement 40.74, 42.93 and 38.42% with the model's pump halved). Read from the run folders:

- The loop benches started 9.7 to 10.9 minutes into the spec check, after the ring, pump, divider and gate runs ahead of them in the locked rows' order, and took 1100.5, 1053.0 and 1139.3 s at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, and bypass 906.8 s, with the ten cycles at 900 to 1090 s and the settling run at 800 to 909 s. The spec check ended with them.
- In the faults check model_pump_half ran the loop bench at tt_027C_1v80 and ss_125C_1v71 side by side (762 and 718 s) and then at ff_n40C_1v89 alone (703 s, the ten cycles 677 s).
- Alone on that machine the loop bench at tt_027C_1v80 took 577 s (`signoff sim signoff/lahfwd.toml loop --corner tt_027C_1v80 --out build/me/loop_tt`, loop_cpu_s 1179.3), read from its run logs' times: tuning 25 s, then the ten cycles 551 s in one worker, and in the other the retiming window 26 s, the divider delay 25 s, the settling run 386 s, the fit 69 s and the model's settling comparison 18 s, ending 28 s before the ten cycles.

So the 45 minutes aimed at are not met, by 9 minutes on that machine. Three things set the time, and each was weighed against the rows:

- The faults check lasts two loop benches, one of them alone on the machine, because signoff gives each of the four faults two cores and model_pump_half reruns the whole loop bench at each corner; model_agreement and the ten-cycle rows are the same bench's, by the locked limits. Only a shorter loop bench shortens it.
- The loop bench is as long as its ten cycles, and its other worker is 28 s shorter: shortening that worker gains nothing, and the ten cycles can lose no more than 28 s before it sets the bench. The ten cycles spend 125 ns of their 315 ns before the first train edge (the burst, the two hold corrections, the held window, and up to 20 ns each to place the last burst edge after an fb edge and the train on the next one). Placing the release a few ns before an fb edge would save about 20 ns, 6% of the run, but the first train edge would then meet the pump within the 30 ns after its freeze release, whose sources are still weak (pump_freeze_release on the pending list); it waits for that repair. A shorter settling tail (150 reference edges before the step in place of 200) would save 17% of the settling run and leave 48 edges after the slowest corner's pull-in of 102; with the fit beside the settling run the other worker would then end, by that estimate, about 140 s before the ten cycles. Neither shortens the bench until the ten cycles are shorter.
- The spec check is close to its CPU time. Its runs took 12,496 s of wall time between them (loop 3294, pump 2795, divider 2030, model 1797, ring 1261, bypass 907, gate 328, logic 79, reset 5), read from each run's log times, and the loop benches alone used 4,640 CPU s and bypass 634 (loop_cpu_s). The loop and model benches run two ngspice processes at a time, so the check keeps the eight cores busy for most of its 30 minutes, and the loop bench then takes twice its time alone. Only less simulation shortens it.

The simulator settings that would shorten every run (a looser trtol, KLU) were tried before and left (Winning the time back).

### On a faster machine

The clean-clone CI run at 933e581 ran the benches of this section with the repairs of the review of the logic, model and corners (the pump kept biased through a freeze, the divider bench on two workers, the gate bench's reset sweep, the logic's learnt loss-of-reference limit). It took 1581 s, but the spec check failed on ten_cycle_correction at ss_125C_1v71, where the loss-of-reference flag rose 2.6 ns after the release and the steps carried no charge (doc/notes/logic.md, Problems met). With that mended, the run at 6796b3e was green in 1688 s (28.1 minutes): spec check 959 s, faults check 692 s, and signoff/vco.toml beside them in 110 s. Read from its run folders:

- The loop bench took 584.8, 541.9 and 597.1 s at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 and bypass 418.4 s, with the ten cycles at 477 to 554 s and the settling run at 353 to 408 s.
- In the faults check model_pump_half ran the loop bench in 344.2, 319.1 and 369.4 s and was caught at 40.74, 42.85 and 38.41%. The other three faults were caught too: bandwidth_min 0.68 to 0.71 MHz, gate_runt 86 to 122, logic_bench 23.

The run at 4c9c2e0, after the gate bench's two sweeps took one deck builder and the logic bench's outage cases one task, was green in 1653 s (spec check 921 s, faults check 697 s), with every row's figure equal to the run at 6796b3e (values.csv the same line for line) and the four faults caught with the same figures.

The machine sets most of this. It carries the same label as the machine of the run at 47c61af (eight AMD EPYC cores), but alone on it the loop bench at tt_027C_1v80 on the cells of 89b46db took 298.7 s (ten cycles 263.4 s, settling run 192.2 s, `--out build/me/loop_tt`) against 577 s there. Nothing in the benches shortens them since that run: the divider bench now runs two workers, the gate bench adds its reset sweep, and the fit's divider search takes 11 s more. So the 45 minutes are met on this machine with a third to spare, and the spec check and the faults check still end with the loop benches. Scaled by the loop bench's time alone, a machine like that of the run at 47c61af would take about 3260 s, which is an estimate and was not run. The ideas above (the train placed just after the release, now that the pump keeps its bias, and a shorter settling tail) are not built.

The clean-clone CI run at e166cde added the flow bench (396 s on two cores, beside the others), the gate bench's duty runs of the ring, and the ten cycles on the metered copy of the IP. It was green in 1927 s (32.1 minutes), within the 45 minutes aimed at: spec check 1031 s, faults check 844 s, and signoff/vco.toml beside them (SIGNOFF PASS). The loop bench took 547.8, 503.4 and 581.4 s at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 and bypass 352.9 s, with the ten cycles at 474 to 516 s and the settling run at 293 to 371 s. The faults check took 147 s longer than at 4c9c2e0; model_pump_half was caught at 33.93 to 42.77%. The clean-clone CI run at f9a80da, whose benches and cells are those of e166cde, was green in 1740 s (29.0 minutes: spec check 965 s, faults check 715 s, flow 381 s) with every row's figure equal to the run at e166cde (values.csv the same line for line) and the four faults caught with the same figures.

## Problems met while closing the loop

- The detector's operating point is no logic state. It is held in reset until the bias has started.
- The ring tuning run hung at ff_n40C_1v89 in ngspice's transient operating point, which never settles for a running ring. One ring node is now held low while the operating point is found.
- The first retiming window sweep placed the data edges around the source's clock edge. vcobuf inverts, so the flop's clock edge lay 550 ps later and the sweep never crossed it. The data edge now walks a whole period, and the offsets are taken between the measured data and clock crossings.
- In the first ring tuning runs the ngspice measures failed on the slow bands, which give fewer edges in 30 ns. The frequency is now taken from the edges that the run wrote, and a band with fewer than three edges reads 0 Hz.
- XSPICE stand-ins at the ring's rate (d_osc, d_fdiv) ran slower than the transistor loop, because each event is a breakpoint for the analog solver. The phase integrator replaced them.
- With force written from IDLE the sequencer entered LOCKED with the bias off, since IDLE disabled it, and the bias took about 150 ns to start with the loop already closed. The logic now keeps the bias on after reset (see Starting in lock).
- The ring in the whole IP ran 0.5% slower than the tuning run gives at the same vctrl (900.4 against 895.8 ps at tt_027C_1v80), 0.16% of it because the tuning run feeds vctrl through 1 kOhm without the filter's C2. A reference at the tuned rate drifted about 100 ps a cycle, so the period now comes from the whole IP itself.
- The force latency changed with the logic (start now acts on the write that sets it) and the burst then reached the released detector. The latency is now measured on the logic alone before each run.
- vlnggen must be called without Verilator options, because ngspice reads them as its own (`-Wno-fatal` became a log file).
- d_cosim gives 0 on every logic output at the operating point, so every run started with the bias off and its pump reference still starting when the loop closed (Release of the loop). The bench now holds the IDLE outputs over the operating point.
- With pfd_rst among the held outputs, the whole IP's operating point did not converge at ff_n40C_1v89 under signoff's ngspice settings (ngbehavior=hsa), though it did by hand without them; pfd_rst is left to the logic.
- In the clean-clone CI run at 46046a3 the ten cycles at ff_n40C_1v89 never started: the operating point failed (dynamic gmin, true gmin and source stepping) and the transient operating point ran on past 40 minutes, so the bench would have met its 3600 s limit. The two-cut drawing had moved the lock band there from 8 to 7, and the bench's first hold from 0.9926 to 0.9072 V, below the 0.945 V preset that the preset buffer still drives into vctrl in IDLE. Held 38 mV under its input through the preset switches, the buffer's output stage leaves its range, and under signoff's ngspice settings (ngbehavior=hsa) the solver finds no operating point; the same deck converged by hand without them. The hold now starts at the preset level, so the operating point has the buffer and the hold agreeing, and moves to its first value over the first 5 ns, 30 ns before the first correction window. With that the operating point converged by true gmin stepping at all three corners (`signoff sim signoff/lahfwd.toml loop --corner CORNER`, each in its own clone); their figures are in Results.
- The pause at the release first triggered at t = 0, where pfd_rst starts low before the logic's first event, and then could not be read because its trigger node was not saved. It is armed from 20 ns and saved.
- model_agreement compared the model with the ten cycles, whose steps come at the ninth and tenth of ten edges, so one cycle carried the whole loop response and a model with no loop gain scored about 15%. It now compares the model with the settling run's 2 ns step over 100 cycles, and the planted half-pump model fails it with 40.6% (Results).
- The ring in the whole IP also runs at another gain than the tuning curve gives (0.76 against 0.64 GHz/V at tt_027C_1v80), so one correction from the tuning gain leaves up to a fifth of the first guess's error. The second correction takes the whole IP's own secant.
- The first hold corrections read a window from 3 ns after the write of manual codes, where the ring's period still settles after the band change (837.9 ps over 20 to 25 ns and 834.4 ps over 30 to 35 ns at ss_125C_1v71, run loop_ss_1). The secant then read 2.0 GHz/V against about 1.2 GHz/V, and locked_ghz was 1.2007. The first window now starts 20 ns after the write, and loop_ss_2 gave 1.20000.
- The first run with the ring held at 1.2 GHz (loop_tt_1, tt_027C_1v80) gave wrong_corrections 1, vctrl_start_error_mv 10.8 and model_cycles_error_pct 375%. An fb edge came 0.5 ns after the release and 20 ns before the first train edge, so the released detector ran the pump down for 20 ns and vctrl fell from 0.992 to 0.904 V. The run now places the last burst edge 0.5 ns after an fb edge, so the detector is released just after it and meets the next one with the first train edge (loop_tt_2 and loop_tt_3: 0, 0.76 mV, 9.6%).
- On the regulated IP the first settling run (run tt_1, tt_027C_1v80, the regulator and vcobuf on it, the ring before its re-centring) gave 290 reference edges after the release instead of 300, so its figures were withheld. The ring ran at 1.067 GHz at the preset, so fb's period of 22.5 ns held 7 or 8 edges of the 3 ns register burst. The loss-of-reference detector counts reference edges a fb period modulo 8, read the 8 as a quiet period and, having seen the burst as a reference far faster than fb, raised the flag after one such period (at 84 ns, during IDLE). The sequencer then took the force write into HOLD and released the detector only at 290 ns, after ten train edges. The burst is a bench aid that the IP never sees (its register port runs at the reference rate). The burst now runs at 4 ns, and the bench refuses a burst in which an fb period of the ring at the preset could hold 8 burst edges (burst_clear, with tests); run tt_2 on the same cells released the detector on the last burst edge.
- Run tt_2 then found pull-in incomplete before the step (5 edges within 100 ps, not 20). The ring before its re-centring needed vctrl at 1.23 V for 1.2 GHz on its fastest band, 11% above its rate at the preset, and the loop did not settle within the 200 edges before the step. The re-centred ring (branch ring) runs band 4 at 1.1806 GHz at the preset and pulls in within 0.84 us (run tt_3).
- In run tt_3 the regulator's recovery from the ring's start moved the ring through both hold corrections (see Starting in lock), so the held ring came out 0.14% slow with ring_drift_pct 0.106%. The first correction window now starts 145 ns after the operating point.
- The settling run loaded vctrl with four fixed nfets of 17, 17, 17 and 4.25 um, which no longer matched the ring (25 um legs before the re-centring, 68.75 um with eleven fingers after it). The load is now read from the run's own netlist.
- The ring tuning read each run from 5 to 15 ns after its start, as before the regulator. The tuning run starts from an operating point with the ring stopped, and when the ring starts vreg overshoots (1.5019 V at the operating point, 1.5200 V at 5 ns and 1.5181 V at 10 ns in run tt_4's tuning runs) and comes back over some 150 ns, so the curve read the ring about 2.5% fast. The whole IP at the first guess (0.928 V) then ran at 1.172 GHz once vreg had settled, the hold moved by 47 mV and the regulator's recovery from that load step left ring_drift_pct at -0.030%. The tuning now reads each run from 110 to 140 ns (TUNING_START, TUNING_RUN), the curve's nine runs in two sessions. In run tt_5 the first guess was within 1 mV of the corrected hold, ring_drift_pct 0.0003% and locked_ghz 1.19978. The model's fit (lahfwd/fit.py) and the ring bench read the ring the same early way; at ff_n40C_1v89 that misses model_agreement (On the regulated IP) and is left to their owners.
- In the clean-clone CI run at 7ceebad the ten cycles at ff_n40C_1v89 ran past their 3600 s limit, and so did the same run by hand (`signoff sim signoff/lahfwd.toml loop --corner ff_n40C_1v89`): dynamic gmin, true gmin and source stepping all failed on the whole IP with the regulator of 0d7f504 (wider first pair, slower filters), and ngspice's transient operating point then ran the held ring without end. The same deck found its operating point without signoff's ngspice settings (ngbehavior=hsa), and under them once the regulator was replaced by a source, or once its output loop, its reference path or its timer had a .nodeset, each alone (scratch runs of the deck's own operating point, not kept); the regulator alone found its own. Convergence there is marginal rather than wrong. The run now gives the regulator's output loop a first guess at its design levels, and `lahfwd/spice.py` stops any run that reaches ngspice's transient operating point, with an error naming it, rather than let it run to its time-out (tests/test_spice.py).
