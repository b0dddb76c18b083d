# Loop bench

## The bench

`benches/loop/loop.py` (bench `loop`, and bench `bypass` with `--bypass`) proves the loop in two runs, because the whole transistor loop takes over an hour a corner. Both runs take the corner's models and cells from signoff, run the logic (rtl/) through ngspice d_cosim with Verilator, and drive ref_in with 1 ns edges through 50 Ohm. Every figure names its run in the table below.

Before the two runs the bench measures what they need on transistors at the corner:

- Ring tuning. The ring with its real loads (lahfwd/ring.py). A bisection over the bands at vctrl = 0.50 VDD finds the band nearest 1.2 GHz, as the band search does, and nine points from 0 to VDD give that band's curve. The secant gain from 0.40 to 0.60 VDD picks the pump code as the trim does.
- Retiming window. The flop alone at the ring's period at the preset (lahfwd/retime.py).
- Divider delay. The divider chain alone at 1.2 GHz (lahfwd/divider.py): fb after the ck edge that samples d, or in bypass after the edge that launches it.
- Logic latency. The logic alone, to find the burst edge on which it releases the detector after the force write.

The logic is verilated into the run folder (`ngspice vlnggen`) and programmed through its register port by PWL sources: the band and pump code as overrides, N = 24, then start with manual codes and force. The writes ride on a burst of reference edges 3 ns apart that ends on the edge where the sequencer enters LOCKED, so no burst edge reaches the detector. The bench checks that the detector was released after the last burst edge.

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

The whole IP (cells/lahfwd.spice) is meant to start in lock (see Starting in lock for how far it does). A short run from the same start without reference edges after the burst gives the first fb edge after the release and the ring's period. The detector pumps down after that fb edge, so the period is fitted against vctrl over about 25 ring cycles and read where vctrl will settle. The real run repeats the start and then places ten reference edges on fb at 24 times that period.

The bias only starts when the logic leaves IDLE, and the pump's net charge for a given up and dn pulse pair changes until about 150 ns after that (a replay of the detector, pump and bias at ss_125C_1v71 gave -6.7 fC a cycle for the same pulses before and -2.5 fC after). The reference therefore steps 400 ps late at the ninth edge and 400 ps early at the tenth (a step of -800 ps). 400 ps is about twice the phase error that the bias start-up leaves by then, well inside the detector's linear range and under half a ring period.

| figure | definition |
|---|---|
| wrong_counts | fb periods in the ten cycles that do not span exactly 24 rising ck edges |
| wrong_corrections | steps after which the net charge into the filter (C2 times the change of vctrl plus C1 times that of the zero node) over the stepped reference cycle does not oppose the step |
| vctrl_start_error_mv | vctrl at the first step less its preset |
| retime_margin_ps | least clearance of a counter output (d) transition in the ten cycles from the flop's window |
| power_mw | mean supply power over the last five cycles, withheld unless clk_out gives 24 rising edges a reference cycle within 2% there |
| model_error_pct | largest difference of the detector phase error between the real-number model (lahfwd/model.py, fitted by lahfwd/fit.py in the same run) and the transistors over the ten cycles, over the step of 400 ps |
| model_step_error_pct | the same with both errors taken from the cycle before the first step |

## Starting in lock

IDLE asserts the preset, so vctrl is pulled to vpre (0.50 VDD) whenever the logic is reset. A run started at the vctrl that gives exactly 1.2 GHz is pulled away from it before the loop closes, and after the release vctrl relaxes back through R1 with a time constant of about 20 ns. At tt_027C_1v80 the preset lay 93 mV below the 1.2 GHz point in band 4, which moves fb by about 1.4 ns. We therefore start both runs at the preset itself and run the reference at the ring's rate there divided by 24, which lies within half a band step of 50 MHz. The bench prints the rate as locked_ghz and reference_mhz.

Both runs start from an operating point with the supply up and vctrl, the zero node and vpre held at the preset by .ic (one ring node is held low during it). A first version started from zero with uic. The supply's first step then charged every node at once and lifted vctrl by 27 mV and the zero node by 1.7 mV, which shifted the ring by 0.13% and the settling run's first error from 2.0 to 2.8 ns.

The logic keeps the bias on from the first edge after reset, in IDLE too, because the preset buffer that holds vctrl there runs from it. The burst therefore holds 50 idle edges (150 ns) after the reset before the writes, so that the bias and the preset buffer have settled and vctrl sits at the preset when the loop closes. The ring's period for the reference train is read from the ck edges of the last 30 ns before the release, while the preset still holds vctrl, and vctrl_start_error_mv is taken against vctrl at the release.

Earlier versions of the run did not start in lock. With the bias off in IDLE, force took the sequencer straight to LOCKED and the pump delivered a net charge of its own while the bias started (about -7 fC a cycle at tt_027C_1v80), so fb drifted by 30 to 60 ps a cycle before the first step. With the bias on but only 3 ns of burst after it started, the preset buffer's own start-up moved vctrl by 5 to 20 mV and fb drifted by up to 320 ps a cycle. With the period fitted against vctrl after the release, where the detector pumps down with no reference, the fit read 0.87 GHz for a ring held at 1.09 GHz at ss_125C_1v71.

## Results

All runs are on the schematics with junction areas and estimated wire loads (wire_scale = 1), with the cells and logic of the commit named.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| lock_error_ps (settling run) | 25.8 | 59.0 | 34.7 |
| phase_error_ps (settling run) | 24.9 | 56.9 | 34.5 |
| wrong_counts | 0 | 0 | 0 |
| wrong_corrections | 1 (200 ps steps at the sixth and ninth edge) | 2 (200 ps steps at the seventh and tenth edge) | 0 (400 ps steps at the ninth and tenth edge) |
| vctrl_start_error_mv | 4.2 | 1.8 | 2.0 |
| retime_margin_ps | 386 | 257 | 300 |
| power_mw (ring at locked_ghz) | withheld (window past the run's end) | 2.53 (1.079 GHz) | 4.16 (1.155 GHz) |
| model_error_pct | 105 | 121 | 72 |
| bench wall time | 14.3 min | 11.6 min | 14.6 min |
| bench CPU time | 23.3 min | 20.6 min | 24.2 min |
| run | working tree after a40bbd8, bench started by hand with a copy of signoff's corner header | `signoff sim signoff/lahfwd.toml loop --corner ss_125C_1v71` at 0baefa7 | the same at ff_n40C_1v89, at 944ebe6 |

The ring then was the one before the floor current came from the bias (before fae9108). With that ring (commit 23dceba of the bench, which holds fae9108), `signoff sim signoff/lahfwd.toml loop --corner tt_027C_1v80` gave the settling run below and withheld every ten-cycle figure, because the ring crawled with ck periods of 3 to 5 ns until the bias had started and the divider gave no fb edge within 1.2 reference periods of the release.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| loop_band, loop_icp_code | 1, 0 | 0, 1 | 3, 0 |
| kvco_mhz_per_v | 1783 | 1000 | 2740 |
| ring_floor_ratio | 0.708 | 0.816 | 0.557 |
| lock_error_ps, phase_error_ps (settling run) | 16.1, 15.7 | 53.2, 50.5 | 28.9, 27.9 |
| ten cycles | withheld, no fb edge in 1.2 periods | withheld, the same | wrong_counts 0, wrong_corrections 1, vctrl_start_error_mv 115, retime_margin_ps 31, power withheld, model_error_pct 2900 |
| bench wall time, CPU time | 9.2 min, 10.7 min | 5.9 min, 7.4 min | 17.9 min, 28.6 min |
| run | 23dceba | d5b007c | d5b007c |

At ff_n40C_1v89 the ring gave its first fb edge within 1.2 periods, but the ten cycles started before the bias had given the ring its floor current, so vctrl moved 115 mV and the loop left lock before the first step. Those ten-cycle figures are of a loop out of lock and say nothing about the count or the correction in lock. The start run was lengthened to 2.5 periods after that run (e63a9f7), which has not been run yet.

## Whole transistor loop

`LAHFWD_LOOP=full signoff sim signoff/lahfwd.toml loop --corner tt_027C_1v80` runs benches/loop/full.py: the whole IP for 2.85 us from the 2 ns step with codes held by sources, as the loop bench did before the two runs. It takes about an hour and is never run in CI. It now starts from an operating point with the supply at its value, as the two runs do, since a ramp pulled vctrl 17.6 mV low. It has not been rerun since that change.

## Run time

A corner takes the ring tuning (about 1.5 minutes), the logic build (20 s, beside it), the retiming window and the divider's delay, the short start run (1.5 to 2 minutes) and then the ten cycles (8.5 to 14 minutes) beside the settling run (3.5 minutes) and the model fit. The ten cycles cost about 2600 CPU seconds per simulated microsecond with the logic, on a machine shared by seven other workers. The bench prints loop_cpu_s (all its child processes), loop_wall_s, settle_wall_s and cycles_wall_s.

## Problems met while closing the loop

- The detector's operating point is no logic state. It is held in reset until the bias has started.
- The ring tuning run hung at ff_n40C_1v89 in ngspice's transient operating point, which never settles for a running ring. One ring node is now held low while the operating point is found.
- The first retiming window sweep placed the data edges around the source's clock edge. vcobuf inverts, so the flop's clock edge lay 550 ps later and the sweep never crossed it. The data edge now walks a whole period, and the offsets are taken between the measured data and clock crossings.
- In the first ring tuning runs the ngspice measures failed on the slow bands, which give fewer edges in 30 ns. The frequency is now taken from the edges that the run wrote, and a band with fewer than three edges reads 0 Hz.
- XSPICE stand-ins at the ring's rate (d_osc, d_fdiv) ran slower than the transistor loop, because each event is a breakpoint for the analog solver. The phase integrator replaced them.
- With force written from IDLE the sequencer enters LOCKED with the bias off, since IDLE disables it. The bias then takes about 150 ns to start with the loop already closed (see Starting in lock).
- The ring in the whole IP ran 0.5% slower than the tuning run gives at the same vctrl (900.4 against 895.8 ps at tt_027C_1v80), 0.16% of it because the tuning run feeds vctrl through 1 kOhm without the filter's C2. A reference at the tuned rate drifted about 100 ps a cycle, so the period now comes from the whole IP itself.
- The force latency changed with the logic (start now acts on the write that sets it) and the burst then reached the released detector. The latency is now measured on the logic alone before each run.
- vlnggen must be called without Verilator options, because ngspice reads them as its own (`-Wno-fatal` became a log file).
