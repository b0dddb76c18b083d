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

RUNTIME_TEXT

## Closing the loop block by block

SWAP_TEXT
