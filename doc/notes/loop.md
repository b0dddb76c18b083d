# Loop bench

## The bench

`benches/loop/loop.py` (bench `loop`, and bench `bypass` with `--bypass`) proves the loop in two runs, because the whole transistor loop takes over an hour a corner. Both runs take the corner's models and cells from signoff, run the logic (rtl/) through ngspice d_cosim with Verilator, and drive ref_in with 1 ns edges through 50 Ohm. Every figure names its run in the table below.

Before the two runs the bench measures what they need on transistors at the corner:

- Ring tuning. The ring with its real loads (lahfwd/ring.py). A bisection over the bands at vctrl = 0.50 VDD finds the band nearest 1.2 GHz, as the band search does, and nine points from 0 to VDD give that band's curve. The secant gain from 0.40 to 0.60 VDD picks the pump code as the trim does.
- Retiming window. The flop alone at the ring's period at the preset (lahfwd/retime.py).
- Divider delay. The divider chain alone at 1.2 GHz (lahfwd/divider.py): fb after the ck edge that samples d, or in bypass after the edge that launches it.
- Logic latency. The logic alone, to find the burst edge on which it releases the detector after the force write.
- Filter. R1 and C1 at the corner from the filter's small-signal run (lahfwd/fit.py), for the zero node's start.

The logic is verilated into the run folder (`ngspice vlnggen`) and programmed through its register port by PWL sources: the band and pump code as overrides, N = 24 and manual codes, then 30 idle edges in IDLE, then start with manual codes and force. The writes ride on a burst of reference edges 3 ns apart that ends on the edge where the sequencer enters LOCKED, so no burst edge reaches the detector. The bench checks that the detector was released after the last burst edge. In IDLE with manual codes the ring already runs the lock band while the preset holds vctrl (doc/notes/logic.md).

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

The whole IP (cells/lahfwd.spice) starts in lock (see Starting in lock). A start run, the same deck up to the release with no reference edges after the burst, gives the ring's period (the mean of the ck periods over the last 20 ns before the release, while the preset holds vctrl) and the last fb edge before the release. The real run repeats the start and places ten reference edges on fb's continuation at 24 of those periods. The reference steps 400 ps late at the ninth edge and 400 ps early at the tenth (a step of -800 ps).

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

IDLE asserts the preset, so vctrl is pulled to vpre (0.50 VDD) whenever the logic is reset. Both runs therefore start at the preset itself, and the reference runs at the ring's rate there divided by 24, which lies within half a band step of 50 MHz. The bench prints the rate as locked_ghz and reference_mhz. Both runs start from an operating point with the supply up and vctrl, the zero node and vpre held by .ic (one ring node is held low during it).

What the start needs, from the start run at tt_027C_1v80 (bench as landed):

- The bias starts on the first reference edge after reset. While it starts (about 30 to 55 ns), the preset buffer lets vctrl dip by about 30 mV, and it holds vctrl again from about 60 ns (85 ns at ss_125C_1v71). The writes then idle for 30 edges, so the loop closes at about 115 ns.
- The buffer holds vctrl 2 to 3 mV above 0.50 VDD, and the dip pulls the zero node down by about 0.9 mV. The zero node follows vctrl only through R1 C1 (0.31 to 0.57 us over the corners), so started at the preset it lags vctrl by 2.3 to 2.4 mV at the release. Once the preset lets go, vctrl relaxes to it within R1 C2 (about 20 ns): about 0.2% of frequency, or 40 ps of fb a cycle, enough to swamp a 400 ps step within eight cycles.
- A preset run therefore comes first: the settling run's deck (transistor bias, pump and filter with the logic, the ring as its integrator) up to the release, about 30 s. Its zero node's lag at the release, times exp(t_release / R1 C1) with R1 C1 from the filter's run at the corner, moves the zero node's start, so that it meets the held vctrl at the release. Both transistor runs start from there, so the start run and the ten cycles have the same fb edges up to the release. The residual lag in the whole IP is 0.38 to 0.44 mV (start_zero_trailing_mv).
- The detector's first cycles after its reset is released depend on when ref falls after the release (see Release of the detector). In this bench the last burst pulse falls halfway to the first train edge (3.5 and 5.5 ns after the release at tt_027C_1v80 and ss_125C_1v71). At tt_027C_1v80 vctrl then falls by about 3 mV in the 10 to 20 ns after the release, which leaves fb 48 to 57 ps late in the first two cycles; the loop takes it back before the steps. The model has no such kick, and it is most of model_error_pct at tt_027C_1v80.

Attempts on the way, each recorded with its runs:

1. Steps of 200 ps at the sixth and ninth edge, then 400 ps late and 800 ps early at the ninth and tenth, from a start with the bias off in IDLE: the bias started with the loop closed and the pump's net charge changed for about 150 ns, so fb drifted by 30 to 60 ps a cycle and wrong_corrections was 1 at every corner.
2. The bias kept on in IDLE (the logic), the period fitted against vctrl after the release: the fit read 0.87 GHz for a ring near 1.09 GHz at ss_125C_1v71, and 0.42 to 0.65 GHz in the clean-clone CI run at fd7de1d, where vctrl wandered by under a millivolt over the window.
3. 150 ns of IDLE before the writes, the period read before the release: IDLE then ran the band that the sequencer resets to, not the manual one (withdrawn).
4. IDLE with manual codes runs the override band (a logic change, doc/notes/logic.md), the period read in IDLE, and the zero node started where it meets the held vctrl. This is the bench as landed. Run in between: the same with the zero node started at the preset and the period taken between the release and the first fb edge gave wrong_corrections 0 and model_error_pct 19.8% at tt_027C_1v80, but at ss_125C_1v71 the first fb edge came three ck periods after the release and the period could not be read. A zero node corrected in the ten cycles but not in the start run moved fb by 113 ps before the release at ss_125C_1v71 (the buffer's output moves with the current it sends into R1), so both runs now share the start.

## Results

All runs are on the schematics with junction areas and estimated wire loads (wire_scale = 1). The figures come from the clean-clone CI run at commit e4f6985 (`.ci/run` with an empty HOME, CI=true, eight cores), whose loop bench is the one described here; the run at 31acb4c, with the same bench, gave the same figures. The steps are 400 ps late at the ninth edge and 400 ps early at the tenth.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | bypass, tt_027C_1v80 |
|---|---|---|---|---|
| loop_band, loop_icp_code | 3, 2 | 1, 2 | 7, 2 | 3, 2 |
| locked_ghz | 1.134 | 1.092 | 1.180 | 1.134 |
| lock_error_ps, phase_error_ps (settling run) | 9.71, 9.04 | 48.09, 46.83 | 34.98, 34.21 | 10.40, 9.0 |
| wrong_counts | 0 | 0 | 0 | 0 |
| wrong_corrections | 0 | 0 | 0 | 0 |
| vctrl_start_error_mv (mean over the cycle) | 0.82 | 1.58 | 0.37 | 0.78 |
| start_zero_trailing_mv | 0.414 | 0.442 | 0.375 | 0.414 |
| retime_margin_ps | 390.8 | 307.5 | 288.6 | 391.7 |
| power_mw | 3.22 | 2.57 | 4.20 | 3.22 |
| model_error_pct (from the cycle before the first step) | 18.14 (1.43) | 9.17 (2.12) | 2.52 (0.89) | 19.23 (1.64) |
| bench wall time (ten-cycle run) | 19.5 min (13.3) | 17.0 min (11.8) | 21.6 min (14.4) | 18.6 min (12.2) |

ten_cycle_correction and model_agreement are met at every corner. model_agreement has little margin at tt_027C_1v80 (18.1 and 19.2% against 20%): the release kick puts fb 48 and 57 ps late in the first two cycles, where the model, which has no kick, drifts 7 and 16 ps early with its fitted pump mismatch (11 to 17%, from 3 ns pulses, against the pump bench's 1%). From the cycle before the first step the two agree within 2.2%. vctrl_start_error_mv is over the 1 mV aimed at (D3) at ss_125C_1v71: the loop is then pulling fb from its aligned start towards the pump's static phase error (47 ps at that corner) and taking back the release kick, so vctrl has moved by 1.6 mV eight cycles later.

The clean-clone CI run at commit fd7de1d read the ring's period with a straight-line fit against vctrl over the held window, where vctrl wanders by under a millivolt. The fit read 0.65, 0.42 and 1.08 GHz for a ring held near 1.1 GHz, so the reference train ran at the wrong rate and its ten-cycle figures are of a loop out of lock (wrong_corrections 1 at every corner, vctrl_start_error_mv 245, 3.8 and 87, model_error_pct 1517 to 10574, power withheld at tt_027C_1v80). Its settling run was not affected: lock_error_ps 9.8, 47.9 and 34.4 and phase_error_ps 8.8, 46.9 and 34.0, and bypass 10.3 ps at tt_027C_1v80. The bench of 46c02c8 (attempt 2 without its fit, started with vctrl 4.8 to 19.6 mV from the preset) gave wrong_corrections 1 at every corner and model_error_pct 126 to 466%.

## Release of the detector

The ten cycles start with the detector's reset released while the loop is aligned, and its first cycles carry a net charge that depends on when ref falls after the release. We ran the bench with the train placed during the run instead (the run stopped before the release, measured the held period and fb, set two sources that placed a B-source train, and resumed; this saved the start run), which changed only when the last burst pulse fell. Runs with `signoff sim` at the cells and logic of 31acb4c:

| last burst pulse falls after the release | first-cycle charge at ss_125C_1v71 | model_error_pct tt, ss, ff |
|---|---|---|
| halfway to the first train edge (3.5 and 5.5 ns at tt and ss, the bench as landed) | about -4 fC | 18.1, 9.2, 2.5 |
| 1 ns (the burst's own 3 ns rhythm) | about -8 fC | 6.0, 27.1, 2.6 |
| 10 ns (half a reference period, as in operation), with 21 to 27 idle edges instead of 30 | not read | 3.1, 26.5, 180 |

In the last case vctrl fell by 35 mV at the first train edge at ff_n40C_1v89, with fb 89 ps late there, and the loop was still taking it back at the steps. ten_cycle_correction held in all three. In operation the loop closes on a reference edge with ref high for half a period, so the detector can put a kick of that size into vctrl at CLOSE and on the return from HOLD. The loop pulls it in, as the settling run shows, but it is a fault of the detector and stands on the pending list (pfd_release_kick). Its mechanism has not been traced. The single-run bench was withdrawn with it, because its figures would have rested on a choice of that fall.

## Whole transistor loop

`make loop-full` (`LAHFWD_LOOP=full signoff sim signoff/lahfwd.toml loop --corner tt_027C_1v80`) runs benches/loop/full.py: the whole IP for 2.85 us from the 2 ns step with codes held by sources, starting from an operating point with the supply at its value. It is never run in CI.

It was run once at commit fd7de1d, on the schematics with wire_scale = 1, beside the clean-clone CI run and the loop bench runs. It locked in band 3 at code 2, with lock_error_ps = 14.69, phase_error_ps = 13.97, retime_margin_ps = 363.3 and power_mw = 3.41 at 1.2 GHz. It took 4826 CPU s (1693 CPU s per simulated us) and 85 minutes of wall time. signoff sim then exits 1, because the rows of the ten cycles and the model comparison get no figure from this run.

## Run time

A corner takes the ring tuning (0.3 to 1.5 minutes), the logic build (20 s, beside it), the logic's latency, the filter's and the preset run (together under a minute), the start run (about 4.5 minutes, beside the retiming window and the divider's delay) and then the ten cycles (10 to 16.5 minutes) beside the settling run and the model fit. The bench prints loop_cpu_s (all its child processes), loop_wall_s, settle_wall_s and cycles_wall_s. The ten cycles take 1800 to 3400 CPU s per simulated us (ff_n40C_1v89 the slowest, and the solver's step is set by its error control, not by the maximum step), and each transistor run simulates the 115 ns up to the release before its own part.

| clean-clone CI run | loop bench a corner | spec check | faults check | whole of CI |
|---|---|---|---|---|
| fd7de1d (150 ns more of IDLE, period fitted) | 27 to 29 min | 2820 s | 434 s | 3374 s |
| 46c02c8 (no IDLE, as the project's CI reported it) | not recorded | not recorded | not recorded | 2574 s |
| 31acb4c (this bench; a 2-minute ngspice run beside it at 40 minutes, and two loop bench runs for its last 7 minutes) | 21.7 to 26.5 min | 2749 s | 485 s | 3358 s |
| e4f6985 (this bench, the model compiled beside its fit, the machine to itself) | 17.0 to 21.6 min | 2188 s | 312 s | 2602 s |
| 7d4aa90 (the same bench and cells, the machine to itself) | 20.8 to 24.9 min | 2576 s | 397 s | 3070 s |

CI at e4f6985 took 43.4 minutes, within the 45 aimed at, and the same bench at 7d4aa90 took 51.2 minutes on the same machine, so the 45 minutes are not held with margin (pending as ci_wall_time). The loop bench took 17.0 to 24.9 minutes a corner over the two runs, over the 20 aimed at (pending as loop_bench_time). signoff runs the benches in the order of the rows in the locked limits (ring, pump with its 24 mismatch samples, divider, gate, loop, bypass, model, logic, reset) on eight slots, so the loop benches start 12 to 19 minutes into the spec check and end it.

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
