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

The logic keeps the bias on from the first edge after reset, in IDLE too, because the preset buffer that holds vctrl there runs from it. The burst still ends about 10 ns after the bias starts, so the bias and the preset buffer are still settling when the loop closes, and the ten cycles start with vctrl 4.8 to 19.6 mV from its preset, about 1% off frequency.

We tried holding 50 idle burst edges (150 ns) in IDLE before the writes, so that the bias settles first, and reading the ring's period from the ck edges of the last 30 ns before the release. That failed because IDLE runs the band that the sequencer resets to, not the manual band, which is written with force: the period read 0.42 to 0.65 GHz (clean-clone CI run at fd7de1d, and `signoff sim` at 0acfa3b). With the period fitted against vctrl after the release instead, where the bias is now fully on and the detector pumps vctrl down fast, the fit read 0.87 GHz for a ring near 1.09 GHz at ss_125C_1v71. Both were withdrawn. The next step is to write the band and pump code before the idle edges and have IDLE run the manual band, so that the period can be read while the preset holds vctrl.

Before the logic kept the bias on, force took the sequencer straight to LOCKED with the bias off and the pump delivered a net charge of its own while the bias started (about -7 fC a cycle at tt_027C_1v80), so fb drifted by 30 to 60 ps a cycle before the first step.

## Results

All runs are on the schematics with junction areas and estimated wire loads (wire_scale = 1). The figures of the bench as it stands come from `signoff sim signoff/lahfwd.toml loop --corner C`, the three corners side by side on eight cores with the whole loop beside them, at commit 8b28d40 for the cells and logic and 4da9675 for the bench (the landed bench differs from it only by the removal of port adapters for the withdrawn ring). The steps are 400 ps late at the ninth edge and 400 ps early at the tenth.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| loop_band, loop_icp_code | 3, 2 | 1, 2 | 7, 2 |
| locked_ghz (reference_mhz) | 1.111 (46.29) | 1.093 (45.53) | 1.169 (48.71) |
| lock_error_ps, phase_error_ps (settling run) | 10.49, 8.91 | 48.66, 47.38 | 34.76, 34.06 |
| wrong_counts | 0 | 0 | 0 |
| wrong_corrections | 1 | 1 | 1 |
| vctrl_start_error_mv | 19.64 | 4.78 | 8.24 |
| retime_margin_ps | 390 | 307 | 289 |
| power_mw | 3.16 | 2.55 | 4.17 |
| model_error_pct (from the cycle before the first step) | 466 (29.3) | 164 (28.6) | 126 (3.7) |
| bench wall time, CPU time | 13.0 min, 19.8 min | 10.4 min, 17.1 min | 13.9 min, 22.1 min |

The clean-clone CI run at commit fd7de1d read the ring's period with a straight-line fit against vctrl over the held window, where vctrl wanders by under a millivolt. The fit read 0.65, 0.42 and 1.08 GHz for a ring held near 1.1 GHz, so the reference train ran at the wrong rate and its ten-cycle figures are of a loop out of lock (wrong_corrections 1 at every corner, vctrl_start_error_mv 245, 3.8 and 87, model_error_pct 1517 to 10574, power withheld at tt_027C_1v80). Its settling run was not affected: lock_error_ps 9.8, 47.9 and 34.4 and phase_error_ps 8.8, 46.9 and 34.0, and bypass 10.3 ps at tt_027C_1v80.

Earlier states of the bench, before the bias stayed on in IDLE, are in the section on starting in lock. With the ring whose floor current came from the bias (since withdrawn), the ring crawled until the bias had started and the ten cycles gave no figures at tt_027C_1v80 and ss_125C_1v71.

## Whole transistor loop

`make loop-full` (`LAHFWD_LOOP=full signoff sim signoff/lahfwd.toml loop --corner tt_027C_1v80`) runs benches/loop/full.py: the whole IP for 2.85 us from the 2 ns step with codes held by sources, starting from an operating point with the supply at its value. It is never run in CI.

It was run once at commit fd7de1d, on the schematics with wire_scale = 1, beside the clean-clone CI run and the loop bench runs. It locked in band 3 at code 2, with lock_error_ps = 14.69, phase_error_ps = 13.97, retime_margin_ps = 363.3 and power_mw = 3.41 at 1.2 GHz. It took 4826 CPU s (1693 CPU s per simulated us) and 85 minutes of wall time. signoff sim then exits 1, because the rows of the ten cycles and the model comparison get no figure from this run.

## Run time

A corner takes the ring tuning (about 1.5 minutes), the logic build (20 s, beside it), the retiming window and the divider's delay, the short start run and then the ten cycles beside the settling run and the model fit. The bench prints loop_cpu_s (all its child processes), loop_wall_s, settle_wall_s and cycles_wall_s.

In the clean-clone CI run at fd7de1d (`.ci/run` with an empty HOME, both configurations, eight cores) the loop bench, then with 150 ns more of IDLE in each transistor run, took 1614 to 1739 s of wall time a corner (27 to 29 minutes, against the 20 aimed at), and the whole of CI took 3374 s (56 minutes, against 45). The bench as landed took 10.4 to 13.9 minutes a corner in its own runs (table above), and CI's time with it was not measured. The ten cycles and the model fit that the loop bench repeats from the model bench are the parts to cut next: the ten cycles could start closer to the release, and the fit could measure only the lock band.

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
