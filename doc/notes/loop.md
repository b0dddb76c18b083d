# Closed transistor loop

## The bench

`benches/loop/loop.py` is the loop bench. It takes the corner's models and the cells from signoff and makes four kinds of ngspice run, all on the schematics with junction areas and estimated wire loads.

- Ring tuning. The ring with its real loads (vcobuf, prescaler, retiming flop and output gate) runs once for each of the 16 bands at vctrl = 0.50 VDD. The band nearest 1.2 GHz is the one the band search would pick, and five more runs from 0.40 to 0.60 VDD give its tuning curve. The vctrl preset is read off that curve at 1.2 GHz, and the secant gain from 0.40 to 0.60 VDD picks the pump code that puts the crossover nearest 1.5 MHz, as the trim does.
- Retiming window. The retiming flop alone, clocked through vcobuf at 1.2 GHz, with one data edge near each clock edge. The data edge walks across a whole period twice, once for setup and once for hold, and the offsets are taken between the measured data and clock crossings.
- Start run. The whole IP from power-up with no reference, to find the first feedback edge after the release.
- Loop run. The whole IP from power-up with the reference placed 2 ns after that feedback edge, so the loop starts near lock with a 2 ns phase error and closes for 2.6 us.

The codes and controls are held by sources through 1 kOhm, the reference comes through 50 Ohm with 100 ps edges, and clk_out drives 100 fF. The supply ramps in 10 ns. For the first 250 ns the pump is frozen and the detector held in reset while the bias starts, which is the sequencer's BIAS state. vctrl starts from its preset on the filter.

| figure | definition |
|---|---|
| lock_error_ps | largest magnitude of the detector phase error (fb rising edge less the nearest ref_in rising edge, both at half supply) over the last 20 reference cycles |
| phase_error_ps | magnitude of the mean of those 20 errors |
| retime_margin_ps | least distance of any transition of the counter output d, after the first 0.5 us of loop, from the flop's window (setup before to hold after each ck rising edge) |
| power_mw | mean supply power over the last microsecond, withheld unless clk_out gives 1200 rising edges within 2% in that microsecond |

The bench exits non-zero only when a simulation fails. A loop that does not lock still gives its figures, and a figure that can't be measured is withheld with its reason on stderr, so its row fails.

## Operating point

Newton finds no operating point for the whole IP at ff_n40C_1v89, and ngspice then falls back to a transient operating point, which never settles for a running ring. The loop runs therefore start from power-up with `uic`. The ring tuning runs keep an operating point, with one ring node held low while it is found, which makes the ring a chain of inverters for that step.

## Run time

The plan budgets 15 minutes a corner for the transistor loop, and the specification allows 30 before two shorter runs must serve in its place. The loop is well over both.

| run | corner | simulated time | CPU | CPU per simulated us |
|---|---|---|---|---|
| loop bench with a 1.0 us loop (`--stop 1.0e-6`), six ngspice runs on eight cores | tt_027C_1v80 | 1.25 us | 1694 s | 1355 s |
| the same | ss_125C_1v71 | 1.25 us | 1634 s | 1307 s |
| CI run of `signoff run`, three loop corners and the gate bench on eight cores | tt_027C_1v80 | 2.85 us | over 3000 s (stopped by the bench's own limit, since raised) | |

At that rate the 2.85 us loop run (0.25 us of bias start and 2.6 us of loop) takes about 65 minutes a corner, and the tuning, window and start runs add about 15 more. The reasons are these:

- The IP holds 616 transistors against the plan's 400 or so: cp 152, counter 136, ckgate 70, vco 63, pfd 61, bias 56, presc 44, retime 26 and vcobuf 8.
- The time step is held at 16 ps, 50 a cycle, so the loop takes about 180,000 steps. A profile of 20 ns (`.option acct`) took 1276 accepted steps with 4.2 Newton iterations each, and 77% of the time was device evaluation. Wider tolerances (vntol, abstol, reltol of 2e-3) saved under 7% of the iterations, and KLU only helps the 15% spent in factoring.
- The start run repeats the first 0.3 us of the loop run to find the feedback edge.

The two runs that the specification allows over 30 minutes (a settling run with behavioural oscillator and dividers fitted at the corner, and ten reference cycles on transistors alone) are not built yet, and stand on the pending list.

## Settling

The 1.0 us runs above show the loop pulling in from the 2 ns step. The phase error (fb less ref_in at the detector) was:

| reference cycle after the release | 0 | 10 | 20 | 30 | 40 | 49 |
|---|---|---|---|---|---|---|
| tt_027C_1v80 (ps) | -2000 | 546 | 826 | 538 | 282 | 143 |
| ss_125C_1v71 (ps) | -2000 | -91 | 496 | 437 | 296 | 193 |

Both runs overshoot and then decay with a time constant of about 0.36 us at tt_027C_1v80 and 0.56 us at ss_125C_1v71, the slow tail of the type II loop's zero (R1 x C1 is 0.42 us and 0.57 us there). Extrapolated along that tail, the error is under 25 ps at 2.6 us at both corners. The 2.6 us runs of CI give the measured figures.

## Closing the loop block by block

Behavioural stand-ins of the oscillator (XSPICE d_osc), the pump (a B-source) and the divider and retiming flop (XSPICE d_fdiv and d_dff) are in `benches/loop/standins.spice`, with the cells' own ports. `LAHFWD_STAND_IN=vco,cp` swaps the named cells in, and the bench then prints `behavioural_cells` with their number. CI never sets it.

The stand-ins tuned correctly (the oscillator stand-in gave 1.200 GHz at its centre in the ring tuning run), but every loop run with them was stopped before it finished. Each XSPICE event is a breakpoint for the analog solver, so 40 ns of the all-stand-in loop took 4951 accepted and 1331 rejected time steps, against 1276 and 34 for 20 ns of the loop on transistors. The stand-in runs were therefore slower than the transistor loop, and the loop was first closed with every block on transistors. No swap was finished, so none is recorded as having broken lock.

## Problems met while closing the loop

- The detector's operating point is no logic state. It is held in reset until the bias has started.
- The ring tuning run hung at ff_n40C_1v89 in ngspice's transient operating point, which never settles for a running ring. One ring node is now held low while the operating point is found.
- Newton found no operating point for the whole IP at ff_n40C_1v89 even so. The loop runs now start from power-up with `uic`, as described above.
- The first retiming window sweep placed the data edges around the source's clock edge. vcobuf inverts, so the flop's clock edge lay 550 ps later and the sweep never crossed it. The data edge now walks a whole period, and the offsets are taken between the measured crossings at the flop.
- In the first ring tuning runs the ngspice measures failed on the slow bands, which give fewer edges in 30 ns. The frequency is now taken from the edges that the run wrote, and a band with fewer than three edges reads 0 Hz.
- The XSPICE oscillator kept its state from one transient to the next in one session. Each tuning point is now set by alterparam and reset.
