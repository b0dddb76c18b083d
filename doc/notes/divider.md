# Feedback divider

## Design

The divider is a pulse-swallow counter behind a TSPC 4/5 prescaler, and its output is retimed by a TSPC flip-flop on the oscillator clock. Every flip-flop is the 12-transistor TSPC form, a p latch followed by an n latch with no precharged stage, so an output that holds its value never dips at a clock edge. A dip on the prescaler output would clock the counters twice.

- presc is a Johnson pair (q1, q2) and a third flop that copies q2. The AOI21 that gates the return to state 100 is merged into the first stage of the first flop, which computes q1b = q2 + q3 mc. With mc high the counter passes through 000 and divides by 5. mc is sampled at the edge that leaves state 001, three oscillator periods after out rises. Every one of the eight states reaches the count within three clocks.
- counter holds one 3-bit frame counter on the prescaler output. It counts 1 to P and reloads 1, and the terminal state is the first that holds all of P's set bits. mc is decoded from the count and is high in states 1 to S, so the first S prescaler cycles of a frame divide by 5 and N = 4P + S. d comes from a flop on the terminal count and is high for the first prescaler cycle of each frame. States 0, 7 and those above P count into the frame, so no start-up state locks up.
- retime samples d on ck. A NAND-NAND multiplexer selects the flop (bypass low) or d itself (bypass high). With bypass static, fb follows one input through a non-inverting path, so it has no hazard.

| cell | port | direction | function | load seen by the driver |
|---|---|---|---|---|
| presc | ck | in | oscillator clock, rising edge active | 6 to 16 fF |
| presc | mc | in | high divides by 5 | 5 to 6 fF |
| presc | out | out | high for 2 ck periods of every 4 or 5 | |
| counter | ck | in | presc out | 13 to 15 fF |
| counter | p2 p1 p0 | in | P = 4 to 6, static | 1 fF |
| counter | s1 s0 | in | S = 0 to 3, static | 2 to 4 fF |
| counter | mc | out | to presc mc | |
| counter | d | out | high for one prescaler cycle per frame | |
| retime | d | in | counter d | 4 to 6 fF |
| retime | ck | in | oscillator clock | 5 fF |
| retime | bypass | in | low selects the retimed edge, static | 3 fF |
| retime | fb | out | to the detector | |

The loads are small-signal values at tt_027C_1v80 with the input at 0 and at the supply, and include the cells' own wire estimates. No block draws bias current, and none needs an initial condition.

## Bench

The divider bench (benches/divider/divider.py, with its measurements in lahfwd/divider.py) runs vcobuf, presc, counter and retime on the schematics. A pulse source drives vcobuf through 50 Ohm with edges a sixth of the period long, as the ring would. Every net between the cells carries its route capacitor from the top-level wiring, fb carries 5 fF for the detector input and vcobuf's output branch 15 fF for the output gate. We replaced the detector itself by its input capacitance because the detector, held in reset, doubled the run time. p and s come from sources through 1 kOhm. Each transient starts from zero (uic).

- Ratios. Each ratio from 16 to 27 runs on its own at 0.8 GHz and at 1.6 GHz. The first whole frame is skipped, and the next period of d and of the retimed fb must each be N input periods to within a quarter period. wrong_ratios counts the ratios that fail at either frequency.
- Highest frequency. f_max_ghz comes from a bisection of six steps between 1.6 GHz (already shown by the ratio runs) and 4.0 GHz, on N = 16 and N = 19. It is the last frequency at which both counted correctly, so it lies up to 37.5 MHz below the true limit. `lahfwd.divider.highest_frequency(corner)` gives the same figure to the model's fit.
- Retiming margin. The retiming flop's setup and hold come from lahfwd/retime.py at 1.2 GHz. The retimed chain then runs at 1.2 GHz with N = 24, and retime_margin_ps is the least clearance of any d transition from that window.
- Supply ripple. One chain at 1.2 GHz, N = 24, drives two retiming cells, one retimed and one bypassed. The prescaler, the counters and both retiming cells run from a supply with 20 mV amplitude of 1 MHz ripple, while vcobuf and the clock source stay on the quiet supply. We fit the departure of every fb rise from the 20 ns grid against the supply over half a ripple period, crest to trough. The shift is the slope times 40 mV, and ripple_ratio is the retimed shift over the bypassed one. `lahfwd.divider.delay(corner)` runs the same deck without ripple and gives the fb delay of both paths to the model.

With the wire loads doubled (wire_scale = 2) the bench runs the retiming margin alone, the one figure that a row judges there, and skips the ten minutes of ratios, search and ripple, which signoff would otherwise spend before it starts the loop benches. `make crossings` sets LAHFWD_DIVIDER=all and runs every figure at both wire scales.

The search uses N = 16 and N = 19 only, because the prescaler sets the limit. In every run above the limit all twelve ratios failed together (tt_027C_1v80 at 3.2 and 3.6 GHz, ss_125C_1v71 at 2.4 GHz, before the resizing of the d path below), with the prescaler stuck in divide-by-5 or worse whatever mc was. N = 16 holds the prescaler in divide-by-4, and N = 19 switches mc in every frame with three divide-by-5 cycles, so the two cover every transition of the prescaler.

## Results

Schematic with junction areas and estimated wire loads, from `signoff sim -j 1 signoff/lahfwd.toml divider --corner C`, which runs each corner at wire_scale = 1 and 2. These runs came before the last widening of the retiming cell's output path (see Design notes), which changes the ck to fb and ripple rows. Of the other rows, only the flop's window at ss_125C_1v71 with doubled wires was checked again.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | tt, wires x2 | ss, wires x2 | ff, wires x2 |
|---|---|---|---|---|---|---|
| wrong ratios at 0.8 and 1.6 GHz | 0 | 0 | 0 | 0 | 0 | 0 |
| highest counting frequency (GHz) | 2.913 | 2.238 | 3.625 | 2.463 | 1.900 | 3.063 |
| d arrival after the launching edge, 1.2 GHz (ps) | 319 to 334 | 433 to 444 | 242 to 257 | 387 to 414 | 523 to 542 | 288 to 316 |
| retiming flop setup and hold (ps) | 139, -66 | 168, -95 | 118, -64 | 150, -77 | 181, -108 | 127, -73 |
| margin of d from the window (ps) | 360 | 221 | 306 | 270 | 110 | 361 |
| ck to fb, retimed (ps) | 231 | 299 | 184 | 292 | 381 | 242 |
| fb shift under the ripple, retimed and bypassed (ps) | 7.7, 16.0 | 10.1, 20.9 | 5.4, 9.2 | 11.0, 20.2 | 14.1, 27.9 | 8.1, 14.0 |
| ripple ratio | 0.484 | 0.485 | 0.589 | 0.544 | 0.505 | 0.575 |
| bench run time (s) | 513 | 420 | 542 | 482 | 424 | 553 |

The bench runs for 7 to 9 minutes a corner on one core, against an aim of 8. The two ratio sweeps take about a third of it, and so does the ripple run.

Setup and hold are the window of lahfwd/retime.py over both d edges: setup is the shortest time from d to the ck edge that still captures the new value, and hold the earliest time after the edge at which d can change while the old value is kept. Hold is negative and setup long because the p latch closes before ck reaches half supply, so the window sits 66 to 181 ps ahead of the edge.

The ring visits up to 1.56 GHz at tt_027C_1v80 and 1.78 GHz at ff_n40C_1v89 during band search, so the divider counts every edge there with at least 1.35 GHz to spare, and 0.9 GHz with doubled wires.

`lahfwd.divider.delay(corner)` gives the fb delay at 1.2 GHz, N = 24, at wire_scale = 1, with d driving both retiming cells. Run on its own (not by the bench), it gave 226, 295 and 181 ps retimed and 502, 658 and 392 ps bypassed at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89.

Earlier single runs, made before the bench and before the resizing of the d path below, with a copy of vcobuf driven through 1 kOhm, give figures that the bench does not print:

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| prescaler alone, highest correct input (GHz) | not run | 2.2 | not run |
| mc settled (10 to 90%) after the prescaler edge, 1.6 GHz (ps) | 726 | 966 | 562 |
| power of the three cells at 1.2 GHz, N = 24 (uW) | 109 | 107 | 113 |

Start-up was checked at tt_027C_1v80 and 1.6 GHz from four forced states of the prescaler and counter (including counter states 0, 7 and above P). Every fb period after the first edge was correct.

Not run: mismatch, and the corner crossings outside CI (fast and hot at low supply, where TSPC storage nodes leak most).

## Design notes

- With the clocked pfet on the rail side of the first flop's three-high stack, q3 falling while ck was high shared charge from the precharged stack onto x1 and lifted it to 0.9 V. The prescaler then divided by 4 with mc high at 0.8 GHz, although it worked at 1.6 GHz where the high phase is shorter. Every clocked device now sits next to its stage output.
- The retiming flop first needed d 210 ps ahead of the edge at tt_027C_1v80, because a slow d edge fought the pfet stack of the first stage. The counter's output driver was doubled and the flop's first two stages widened, which brought the setup down to 165 ps.
- With wire loads doubled at ss_125C_1v71, d arrived up to 614 ps after its launching edge, past the 560 ps target, and cleared the setup window by only 38 ps against 100 ps in retime_margin_wires2. d then landed close enough to the setup time to push out the flop's clock-to-output delay, so the retimed fb moved almost as much as the bypassed one under the ripple (ratio 0.93). The rising d was the late one, about 80 ps behind the falling one. The frame flop's output pull-up went from 0.84 to 1.26 um (in every counter flop), the inverter before the d driver to 1.68 and 1.26 um, and the prescaler's output inverter, which drives the counter clock tree, from 2.52 and 1.26 um to 3.78 and 1.89 um. The latest d at ss_125C_1v71 with doubled wires moved from 614 ps to 588 ps with the inverter alone, 567 ps with the flop as well and 542 ps with all three, which gives 110 ps of margin. The prescaler's heavier output costs about 3% of its highest counting frequency.
- The same resizing made the bypassed fb less sensitive to the supply, while the retimed fb moves as much as before. Under the ripple the bypassed shift fell from 14.6 to 9.2 ps at ff_n40C_1v89 and from 23.7 to 20.9 ps at ss_125C_1v71, and the retimed shift stayed at 5.4 and 10.2 ps. The ripple ratio at ff_n40C_1v89 therefore rose from 0.37 to 0.59, above the 0.5 of ripple_rejection. The retiming flop's output stage and both multiplexer NANDs were then widened by half (the flop's output pull-up from 1.26 to 2 um). Single ripple runs at wire_scale = 1, made outside the bench, then gave retimed shifts of 6.5, 8.3 and 4.0 ps and ripple ratios of 0.43, 0.40 and 0.44 at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, with ck to fb retimed in 205, 272 and 161 ps. The flop's window at ss_125C_1v71 with doubled wires moved by under 1 ps. The bench at ff_n40C_1v89 (wire_scale = 1) then gave no wrong ratio, 3.625 GHz, 306 ps of margin, 162 ps from ck to fb retimed, shifts of 4.0 and 9.1 ps and a ripple ratio of 0.439. With doubled wires it gave 3.063 GHz, 362 ps, 209 ps and a ripple ratio of 0.440.
