# Loop bench

## The bench

`benches/loop/loop.py` (bench `loop`, and bench `bypass` with `--bypass`) proves the loop in two runs, because the whole transistor loop takes over an hour a corner. Both runs take the corner's models and cells from signoff, run the logic (rtl/) through ngspice d_cosim with Verilator, and drive ref_in with 1 ns edges through 50 Ohm. Every figure names its run in the table below.

Before the two runs the bench measures what they need on transistors at the corner:

- Ring tuning. The ring with its real loads (lahfwd/ring.py). A bisection over the bands at vctrl = 0.50 VDD finds the band nearest 1.2 GHz, as the band search does, and nine points from 0 to VDD give that band's curve. The secant gain from 0.40 to 0.60 VDD picks the pump code as the trim does.
- Retiming window. The flop alone at the ring's period at the preset (lahfwd/retime.py).
- Divider delay. The divider chain alone at 1.2 GHz (lahfwd/divider.py): fb after the ck edge that samples d, or in bypass after the edge that launches it.
- Logic latency. The logic alone, to find the burst edge on which it releases the detector after the force write.

The logic is verilated into the run folder (`ngspice vlnggen`) and programmed through its register port by PWL sources: the band and pump code as overrides, N = 24 and manual codes, then 30 idle edges in IDLE, then start with manual codes and force. The writes ride on a burst of reference edges 3 ns apart that ends on the edge where the sequencer enters LOCKED, so no burst edge reaches the detector. The bench checks that the detector was released after the last burst edge. In IDLE with manual codes the ring already runs the lock band while the preset holds vctrl (doc/notes/logic.md).

d_cosim gives 0 on every output at the operating point, which would start both runs with the bias off. The bench therefore holds the logic's IDLE outputs bias_en, vsel0, pre and frz high over the operating point and the first 20 ns, by when the logic drives them high itself (lahfwd/cosim.py, `instance(..., idle_until)`). The runs start with the bias running, the preset holding vctrl and the zero node at the same voltage and the pump frozen, as after the BIAS state (32 reference cycles in operation). pfd_rst is left to the logic, which raises it at its first event: with the detector also held in reset, the operating point did not converge at ff_n40C_1v89 under signoff's ngspice settings (ngbehavior=hsa), while it did with the four outputs above.

| run | blocks on transistors | what it prints |
|---|---|---|
| settling | pfd, cp, lpf, bias | lock_error_ps, phase_error_ps |
| ten cycles | the whole IP | wrong_counts, wrong_corrections, vctrl_start_error_mv, retime_margin_ps, power_mw, model_error_pct |

### Settling run

The ring and its dividers are one phase integrator running at the reference rate. Two 1 F capacitors fed by B-sources turn a quadrature pair at 2 pi f(vctrl) / 24, with f(vctrl) the measured curve of the chosen band, and fb is the sine of the pair's angle less omega times the divider's delay, through a steep tanh and 1 kOhm. Kit nfets sized as the ring's control devices load vctrl. The run lasts 2.6 us after the burst, and the reference edges come 2 ns after the integrator's fb edges.

| figure | definition |
|---|---|
| lock_error_ps | largest magnitude of the detector phase error (fb rising edge less the nearest ref_in rising edge, both at half supply) over the last 20 reference cycles |
| phase_error_ps | magnitude of the mean of those 20 errors |

### Ten cycles on transistors

The whole IP (cells/lahfwd.spice) starts in lock (see Starting in lock), in one run (benches/loop/cycles.sp). The run pauses where the logic releases the detector (pfd_rst falling), reads the ring's period (the mean of the ck periods over the last 20 ns, while the preset holds vctrl) and the last fb edge with ngspice measures, sets two sources from which a B-source makes the reference train (lahfwd/settle.py, `train_expression`), and resumes until the train ends. The ten edges lie on fb's continuation at 24 of those periods, the first at least 2 ns after the release. The bench reads the same from the written table and fails if the two differ by more than 1 ps. The reference steps 400 ps late at the ninth edge and 400 ps early at the tenth (a step of -800 ps).

| figure | definition |
|---|---|
| wrong_counts | fb periods in the ten cycles that do not span exactly 24 rising ck edges |
| wrong_corrections | steps after which the net charge into the filter (C2 times the change of vctrl plus C1 times that of the zero node) over the stepped reference cycle does not oppose the step |
| vctrl_start_error_mv | the mean of vctrl over the reference cycle before the first step, less vctrl as the preset held it (its mean over the last 20 ns before the release); a mean, because vctrl ripples by about a millivolt with the ring |
| retime_margin_ps | least clearance of a counter output (d) transition in the ten cycles from the flop's window |
| power_mw | mean supply power over the last five cycles, withheld unless clk_out gives 24 rising edges a reference cycle within 2% there |
| model_error_pct | largest difference of the detector phase error between the real-number model (lahfwd/model.py, fitted by lahfwd/fit.py in the same run) and the transistors over the ten cycles, over the step of 400 ps |
| model_step_error_pct | the same with both errors taken from the cycle before the first step |

## Starting in lock

IDLE asserts the preset, so vctrl is pulled to vpre (0.50 VDD) whenever the logic is reset. Both runs therefore start at the preset itself, and the reference runs at the ring's rate there divided by 24, which lies within half a band step of 50 MHz. The bench prints the rate as locked_ghz and reference_mhz.

- Both runs start from an operating point with the supply up and the IP in IDLE (the logic's IDLE outputs held over it, see The bench), so the bias runs at t = 0 and the preset buffer holds vctrl and the zero node at the same voltage: the zero node trails vctrl by -0.006 to -0.018 mV at the release (start_zero_trailing_mv, signoff sim runs of the bench as landed). The preset is only the operating point's first guess for vctrl, the zero node and vpre (.nodeset); one ring node is held low during it.
- The ring starts at t = 0, and its period keeps settling long after: at ss_125C_1v71 in the whole IP (the ten-cycle run of attempt 5 below, schematic), 917.8 ps over 20 to 30 ns, 916.9 ps over 40 to 50 ns and 916.0 ps from 90 ns, with vctrl held within 0.1 mV. The ring alone (the ring tuning deck run by hand on the cells of 4861357, band 1, 0.50 VDD, 150 ns, schematic) drifts the same way, from 912.6 to 910.7 ps over 135 ns, while the mean of its off band-switch nodes moves by 2 to 3 mV, so we take it for the floating switch nodes settling under the ring's swing. The writes therefore idle 30 edges, the release comes at about 108 to 115 ns, and the period is read over the 20 ns before it. In operation the ring has run for microseconds before CLOSE.
- The ring still drifts by about 0.05% over the ten cycles, which the loop takes out like a frequency error: at ss_125C_1v71 fb moves about 10 ps a cycle early from the aligned start, and the model, whose ring does not drift, does not. This is most of model_error_pct there and of vctrl_start_error_mv.

Attempts on the way, each recorded with its runs:

1. Steps of 200 ps at the sixth and ninth edge, then 400 ps late and 800 ps early at the ninth and tenth, from a start with the bias off in IDLE: the bias started with the loop closed and the pump's net charge changed for about 150 ns, so fb drifted by 30 to 60 ps a cycle and wrong_corrections was 1 at every corner.
2. The bias kept on in IDLE (the logic), the period fitted against vctrl after the release: the fit read 0.87 GHz for a ring near 1.09 GHz at ss_125C_1v71, and 0.42 to 0.65 GHz in the clean-clone CI run at fd7de1d, where vctrl wandered by under a millivolt over the window.
3. 150 ns of IDLE before the writes, the period read before the release: IDLE then ran the band that the sequencer resets to, not the manual one (withdrawn).
4. IDLE with manual codes runs the override band (a logic change, doc/notes/logic.md), the period read in IDLE, and the zero node started where it meets the held vctrl: the bench from 31acb4c to 4861357. Run in between: the same with the zero node started at the preset and the period taken between the release and the first fb edge gave wrong_corrections 0 and model_error_pct 19.8% at tt_027C_1v80, but at ss_125C_1v71 the first fb edge came three ck periods after the release and the period could not be read. A zero node corrected in the ten cycles but not in the start run moved fb by 113 ps before the release at ss_125C_1v71 (the buffer's output moves with the current it sends into R1), so both runs now share the start. It needed a preset run before the transistor runs to start the zero node where it meets the held vctrl.
5. The logic's IDLE outputs held over the operating point, so the bias runs from t = 0, no .ic on vctrl and the zero node, and 12 idle edges (release at 53 ns), `signoff sim` at each corner: the bench took 12.6 minutes at ss_125C_1v71, but the period read at 33 to 52 ns was 0.1% long against the ring's later period (see above), fb ran 22 ps a cycle early, and model_error_pct was 36.2% at ss_125C_1v71 (17.0% at tt_027C_1v80), vctrl_start_error_mv 2.41 and 1.66. At ff_n40C_1v89 the operating point did not converge (gmin and source stepping failed, and the transient operating point ran into the run's 3600 s limit). Run by hand, outside signoff, the same deck converged every time; under signoff's ngspice settings (ngbehavior=hsa) it failed every time, with or without the preset as a first guess for vctrl (.nodeset) and with every bias and pump node given its converged value, and it converged once pfd_rst was left out of the held outputs.
6. The same with 30 idle edges and a separate start run: model_error_pct 5.07, 12.12% and bypass 5.04%, vctrl_start_error_mv 1.02, 1.40 and 1.00 at tt_027C_1v80, ss_125C_1v71 and bypass (the ff_n40C_1v89 run stopped in its operating point, as in attempt 5).
7. The same in one run that places its own train at the release, pfd_rst no longer held (the bench as landed), `signoff sim` with the four benches at once: model_error_pct 5.16, 12.29, 3.06% and bypass 4.94%, vctrl_start_error_mv 1.02, 1.41, 0.27 and 0.99, the bench 14.6, 12.2, 16.5 and 14.2 minutes at tt_027C_1v80, ss_125C_1v71, ff_n40C_1v89 and bypass. At ss_125C_1v71 the one-run bench with pfd_rst still held gave the figures of attempt 6 to within 0.03% of the step, in 12.1 minutes against 16.7.

## Results

All runs are on the schematics with junction areas and estimated wire loads (wire_scale = 1). The figures come from the clean-clone CI run at commit bbcd357 (`.ci/run` with an empty HOME, CI=true, eight cores, nothing else on the machine), whose loop bench is the one described here. The steps are 400 ps late at the ninth edge and 400 ps early at the tenth.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | bypass, tt_027C_1v80 |
|---|---|---|---|---|
| loop_band, loop_icp_code | 3, 2 | 1, 2 | 7, 2 | 3, 2 |
| locked_ghz | 1.134 | 1.092 | 1.180 | 1.134 |
| lock_error_ps, phase_error_ps (settling run) | 10.39, 9.36 | 47.28, 46.22 | 34.65, 34.32 | 9.75, 8.83 |
| wrong_counts | 0 | 0 | 0 | 0 |
| wrong_corrections | 0 | 0 | 0 | 0 |
| vctrl_start_error_mv (mean over the cycle) | 1.02 | 1.41 | 0.27 | 0.99 |
| start_zero_trailing_mv | -0.015 | -0.010 | -0.010 | -0.014 |
| retime_margin_ps | 390.8 | 307.7 | 288.7 | 391.7 |
| power_mw | 3.22 | 2.57 | 4.20 | 3.21 |
| model_error_pct (from the cycle before the first step) | 5.16 (0.41) | 12.29 (3.47) | 3.06 (1.42) | 4.94 (0.46) |
| bench wall time (ten-cycle run) | 20.3 min (19.4) | 17.5 min (16.5) | 22.6 min (21.8) | 19.7 min (18.6) |

ten_cycle_count, ten_cycle_correction and model_agreement are met at every corner, model_agreement now with margin (3.1 to 12.3% against 20%, where the bench of 4861357 gave 18.1% at tt_027C_1v80 and 19.2% for bypass, most of it the release kick). What is left at ss_125C_1v71 is the ring's slow drift (see Starting in lock): fb moves about 10 ps a cycle early from the aligned start, where the model, whose ring does not drift, settles towards the pump's static phase error (47 ps at that corner). The same drift keeps vctrl_start_error_mv over the 1 mV aimed at (D3): 1.41 mV at ss_125C_1v71 and 1.02 mV at tt_027C_1v80 (pending as ten_cycle_start). The zero node now starts where the preset holds vctrl, and trails it by at most 0.015 mV at the release, against 0.38 to 0.44 mV with the preset run of 4861357.

The clean-clone CI run at e4f6985, with the two-run bench of 4861357 (bias starting in the run, a preset run and a start run), gave lock_error_ps 9.71, 48.09 and 34.98, phase_error_ps 9.04, 46.83 and 34.21, vctrl_start_error_mv 0.82, 1.58 and 0.37 and model_error_pct 18.14, 9.17 and 2.52 (bypass 19.23) at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89; wrong_counts and wrong_corrections were 0 and retime_margin_ps and power_mw as above.

The clean-clone CI run at commit fd7de1d read the ring's period with a straight-line fit against vctrl over the held window, where vctrl wanders by under a millivolt. The fit read 0.65, 0.42 and 1.08 GHz for a ring held near 1.1 GHz, so the reference train ran at the wrong rate and its ten-cycle figures are of a loop out of lock (wrong_corrections 1 at every corner, vctrl_start_error_mv 245, 3.8 and 87, model_error_pct 1517 to 10574, power withheld at tt_027C_1v80). Its settling run was not affected: lock_error_ps 9.8, 47.9 and 34.4 and phase_error_ps 8.8, 46.9 and 34.0, and bypass 10.3 ps at tt_027C_1v80. The bench of 46c02c8 (attempt 2 without its fit, started with vctrl 4.8 to 19.6 mV from the preset) gave wrong_corrections 1 at every corner and model_error_pct 126 to 466%.

## Release of the loop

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
- One smaller effect is the pump's own: freeze cuts the pump's main current groups by switching their gates to the rails, so at the release the main gates take their charge from pref and vbn. pref jumps from 0.612 to 0.84 V and vbn falls from 0.758 to 0.555 V, and both are back within about 30 ns. A reference edge in those 30 ns meets weak sources: with the first edge 21 ns after the release (a settling-deck run with 12 idle edges), the first cycle carried -3.5 fC against -4.9 to -5.0 fC in each of the next three, and with 30 idle edges +2.3 fC where the trend of the next three gives about +2.1 fC. In operation the first edge after CLOSE, or after HOLD, can come at any time in the first period. It stands on the pending list as pump_freeze_release; the fix keeps the main groups biased and freezes the pump by holding the detector in reset.

## Whole transistor loop

`make loop-full` (`LAHFWD_LOOP=full signoff sim signoff/lahfwd.toml loop --corner tt_027C_1v80`) runs benches/loop/full.py: the whole IP for 2.85 us from the 2 ns step with codes held by sources, starting from an operating point with the supply at its value. It is never run in CI.

It was run once at commit fd7de1d, on the schematics with wire_scale = 1, beside the clean-clone CI run and the loop bench runs. It locked in band 3 at code 2, with lock_error_ps = 14.69, phase_error_ps = 13.97, retime_margin_ps = 363.3 and power_mw = 3.41 at 1.2 GHz. It took 4826 CPU s (1693 CPU s per simulated us) and 85 minutes of wall time. signoff sim then exits 1, because the rows of the ten cycles and the model comparison get no figure from this run.

## Run time

A corner takes the ring tuning (0.3 to 1.5 minutes), the logic build (20 s, beside it), the logic's latency and then the ten cycles in one run of the whole IP (about 110 ns of IDLE and the ten reference cycles), beside the retiming window, the divider's delay, the settling run and the model fit. The bench prints loop_cpu_s (all its child processes), loop_wall_s, settle_wall_s and cycles_wall_s. The ten cycles took 11.2 to 15.7 minutes with three other loop benches on the machine and 16.5 to 21.8 minutes in CI (1800 to 3400 CPU s per simulated us, ff_n40C_1v89 the slowest; the solver's step is set by its error control, not by the maximum step).

| clean-clone CI run | loop bench a corner | spec check | faults check | whole of CI |
|---|---|---|---|---|
| fd7de1d (150 ns more of IDLE, period fitted) | 27 to 29 min | 2820 s | 434 s | 3374 s |
| 46c02c8 (no IDLE, as the project's CI reported it) | not recorded | not recorded | not recorded | 2574 s |
| 31acb4c (this bench; a 2-minute ngspice run beside it at 40 minutes, and two loop bench runs for its last 7 minutes) | 21.7 to 26.5 min | 2749 s | 485 s | 3358 s |
| e4f6985 (this bench, the model compiled beside its fit, the machine to itself) | 17.0 to 21.6 min | 2188 s | 312 s | 2602 s |
| 7d4aa90 (the same bench and cells, the machine to itself) | 20.8 to 24.9 min | 2576 s | 397 s | 3070 s |
| bbcd357 (this bench: bias from the operating point, one transistor run; the divider's doubled-wire runs cut to the retiming margin; the machine to itself) | 17.5 to 22.6 min | 2061 s | 392 s | 2572 s |
| 3cc8b56 (the same bench; the fit's window means by measure.mean; the machine to itself) | 16.7 to 20.2 min | 2039 s | 235 s | 2413 s |

CI at bbcd357 took 42.9 minutes and at 3cc8b56 40.2 minutes, with the loop figures of the Results table to within 0.01% of the step. signoff runs the benches in the order of the rows in the locked limits (ring, pump with its 24 mismatch samples, divider, gate, loop, bypass, model, logic, reset) on eight slots. The divider's doubled-wire runs now take under a minute (the retiming margin alone, doc/notes/divider.md), so the loop benches started 10.5 to 12.6 minutes into the spec check, against 11.5 to 18.8 minutes at 7d4aa90, and the single transistor run took the start run's 4.5 minutes off each loop bench. The loop bench still took 17.5 to 22.6 minutes a corner in CI at bbcd357 and 16.7 to 20.2 at 3cc8b56, over the 20 aimed at at ff_n40C_1v89, because it shares the machine with the other loop benches, the model benches and the divider; alone with three other loop benches it took 12.2 to 16.5 minutes. loop_bench_time stays on the pending list with its three attempts (the one-run bench withdrawn at 31acb4c, 12 idle edges in attempt 5 above, and this bench). CI held the 45 minutes by two and five minutes in these two runs, and two earlier CI runs of one bench differed by eight minutes on this machine (e4f6985 and 7d4aa90), so its margin is thin.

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
- The pause at the release first triggered at t = 0, where pfd_rst starts low before the logic's first event, and then could not be read because its trigger node was not saved. It is armed from 20 ns and saved.
