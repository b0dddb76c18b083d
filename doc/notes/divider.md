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

The divider bench (benches/divider/divider.py, with its measurements in lahfwd/divider.py) runs vcobuf, presc, counter and retime on the schematics. A pulse source drives vcobuf through 50 Ohm with edges a sixth of the period long, as the ring would. Every net between the cells carries its route capacitor from the top-level wiring, fb carries 5 fF for the detector input and vcobuf's output branch 15 fF for the output gate. We replaced the detector itself by its input capacitance because the detector, held in reset, doubled the run time. p and s come from sources through 1 kOhm. Each transient starts from zero (uic), and the counters settle into whatever state the start gives them.

- Ratios. Each ratio from 16 to 27 runs on its own at 0.8 GHz and at 1.6 GHz. Every period of d and of the retimed fb from the first regular frame on must be N input periods to within a quarter period. wrong_ratios counts the ratios that fail at either frequency.
- Highest frequency. Each of N = 16, 19, 20, 23, 24 and 27 (P = 4, 5 and 6 at S = 0 and 3) is bisected on its own in four steps between 1.6 GHz and 4.0 GHz, judged as the ratios are. One ngspice session holds the six runs of a step, each at its own frequency. f_max_p{P}_s{S}_ghz is the last frequency at which that ratio counted correctly, up to 150 MHz below its true limit, and f_max_ghz is the least of the six.
- Retiming margin. The retiming flop's setup and hold come from lahfwd/retime.py at 1.2 GHz. The retimed chain then runs at 1.2 GHz with N = 24, and retime_margin_ps is the least clearance of any d transition from that window.
- Supply ripple. One chain at 1.2 GHz, N = 24, drives two retiming cells, one retimed and one bypassed. The prescaler, the counters and both retiming cells run from a supply with 20 mV amplitude of 1 MHz ripple, while vcobuf and the clock source stay on the quiet supply. We fit the departure of every fb rise from the 20 ns grid against the supply over half a ripple period, crest to trough. The shift is the slope times 40 mV, and ripple_ratio is the retimed shift over the bypassed one. `lahfwd.divider.delay(corner)` runs the same deck without ripple and gives the fb delay of both paths to the model.

Each run is left to the wire scale whose rows need it. At wire_scale = 1 the bench runs the ratios, the search and the ripple, and at wire_scale = 2 the retiming margin alone. `make crossings` sets LAHFWD_DIVIDER=all, which runs every figure at both wire scales. The bench runs two chains of runs on two workers, one ngspice thread each: the ratios at 1.6 GHz and then the search, and the ratios at 0.8 GHz and then the ripple run.

The model's fit calls `lahfwd.divider.highest_frequency(corner, steps=3)`, which searches the same six ratios on the same grid with the same judging, but jointly. At each frequency the ratios run one session each, the last one to fail first, and the first failure ends that frequency. It gives the least of the six limits, which is all the model uses, and runs 1.6 GHz only if nothing above it passes.

## Start and judging

From zero the counter's flops resolve into an arbitrary state, and the start gives one or two d edges in the first input periods. Every state reaches the frame at its first terminal count, since states outside 1 to P count up into it and state 7 always reads as terminal. The latest first terminal count comes from state 0, which adds one divide-by-4 cycle to a whole frame, so d rises by N + 4 input periods after the prescaler has settled (three clocks) and its edge has come out (one more). We allow N + 8 periods for d and 4 more for fb, which follows d through the retiming flop.

The measurement (`lahfwd.divider.wrong_periods`) takes the rising edges of d or fb as times from the start of the run.

- The first regular frame is the first output period of N input periods (within a quarter period) that begins by N + 12 input periods. Edges before it are the start and are not judged.
- From that frame on, every period must be N input periods. At least two whole periods must be there.
- Where no regular frame begins by N + 12 periods, the start did not settle as designed, and every wrong period that ends after that moment is counted, at least one.
- A run with fewer than two periods from the first regular frame on shows neither a correct count nor a miscount. It raises a failed measurement. The bench then withholds wrong_ratios, naming the ratio, the frequency and the signal, so the row fails with that message. In the search such a run counts as not counting and is listed as "too few edges".

Each run lasts (3N + 13) input periods, which holds the latest first regular frame, two whole frames after it and one period to spare. A ratio is judged on d and on fb, and the worse of the two counts.

The earlier bench skipped N/2 input periods and judged one period in a window of (2N + 4). A counter that started in a terminal state rose within the skipped time, so the window held one judged edge, and the measure counted that as a wrong ratio (see Design notes).

## Results

Schematic with junction areas and estimated wire loads, every figure at both wire scales. The sign-off corners ran with `LAHFWD_DIVIDER=all signoff sim -j 1 signoff/lahfwd.toml divider --corner C`, and the crossing with `LAHFWD_DIVIDER=all signoff sim -j 1 benches/crossings/corners.toml divider --corner ss_n40C_1v71 --samples 0`. ss_125C_1v71 also ran as CI runs it (`signoff sim -j 1 signoff/lahfwd.toml divider --corner ss_125C_1v71`) for the run time below, and gave the same figures.

| figure, wire_scale = 1 | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 (crossing) |
|---|---|---|---|---|
| wrong ratios at 0.8 and 1.6 GHz | 0 | 0 | 0 | 0 |
| highest counting frequency, least of six (GHz) | 2.80 | 2.20 | 3.55 | 2.05 |
| d arrival after the launching edge, 1.2 GHz (ps) | 317 to 333 | 433 to 444 | 242 to 256 | 397 to 419 |
| retiming flop setup and hold (ps) | 140, -66 | 168, -95 | 118, -64 | 174, -120 |
| margin of d from the window (ps) | 359 | 220 | 306 | 240 |
| ck to fb, retimed (ps) | 209 | 275 | 162 | 258 |
| fb shift under the ripple, retimed and bypassed (ps) | 6.5, 15.0 | 8.3, 20.7 | 4.0, 9.1 | 11.8, 27.3 |
| ripple ratio | 0.433 | 0.402 | 0.439 | 0.433 |

| figure, wire_scale = 2 | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 (crossing) |
|---|---|---|---|---|
| wrong ratios at 0.8 and 1.6 GHz | 0 | 0 | 0 | 0 |
| highest counting frequency, least of six (GHz) | 2.35 | 1.90 | 2.95 | 1.75 |
| d arrival after the launching edge, 1.2 GHz (ps) | 387 to 414 | 523 to 543 | 289 to 317 | 485 to 521 |
| retiming flop setup and hold (ps) | 150, -77 | 181, -108 | 127, -73 | 188, -135 |
| margin of d from the window (ps) | 269 | 106 | 362 | 127 |
| ck to fb, retimed (ps) | 253 | 334 | 209 | 331 |
| fb shift under the ripple, retimed and bypassed (ps) | 8.1, 18.7 | 11.1, 26.4 | 5.9, 13.4 | 15.5, 37.0 |
| ripple ratio | 0.432 | 0.421 | 0.440 | 0.419 |

Every ratio counts at both frequencies at every corner and at the crossing, at both wire scales. All six ratios stop counting at the same search step at every corner, so the prescaler sets the limit and the counters at P = 5 and 6 do not.

Highest counting frequency of each searched ratio in GHz, x1 and x2 being the wire scale:

| P, S (N) | tt_027C_1v80, x1 | ss_125C_1v71, x1 | ff_n40C_1v89, x1 | ss_n40C_1v71, x1 | tt_027C_1v80, x2 | ss_125C_1v71, x2 | ff_n40C_1v89, x2 | ss_n40C_1v71, x2 |
|---|---|---|---|---|---|---|---|---|
| 4, 0 (16) | 2.80 | 2.20 | 3.55 | 2.05 | 2.35 | 1.90 | 2.95 | 1.75 |
| 4, 3 (19) | 2.80 | 2.20 | 3.55 | 2.05 | 2.35 | 1.90 | 2.95 | 1.75 |
| 5, 0 (20) | 2.80 | 2.20 | 3.55 | 2.05 | 2.35 | 1.90 | 2.95 | 1.75 |
| 5, 3 (23) | 2.80 | 2.20 | 3.55 | 2.05 | 2.35 | 1.90 | 2.95 | 1.75 |
| 6, 0 (24) | 2.80 | 2.20 | 3.55 | 2.05 | 2.35 | 1.90 | 2.95 | 1.75 |
| 6, 3 (27) | 2.80 | 2.20 | 3.55 | 2.05 | 2.35 | 1.90 | 2.95 | 1.75 |

Setup and hold are the window of lahfwd/retime.py over both d edges: setup is the shortest time from d to the ck edge that still captures the new value, and hold the earliest time after the edge at which d can change while the old value is kept. Hold is negative and setup long because the p latch closes before ck reaches half supply, so the window sits 64 to 188 ps ahead of the edge.

The ring visits up to 1.56 GHz at tt_027C_1v80 and 1.78 GHz at ff_n40C_1v89 during band search. At the crossing ss_n40C_1v71 with doubled wires the divider counts to 1.75 GHz, 150 MHz above the fastest ratio run.

At 1.6 GHz with doubled wires at ss_n40C_1v71, d rises 102 ps and falls 140 ps before the ck edge that samples it, inside the flop's setup time (188 ps at 1.2 GHz there). The flop may then take d one clock late, which moves that fb edge by one ring period and the next period back, so no edge is lost or added. Only calibration runs the ring that fast, where the logic counts fb edges against the reference and one late edge does not change the count. The retimed loop runs at 1.2 GHz, where retime_margin_wires2 judges the same clearance (127 ps at this crossing). The ratio rows judge rising-edge periods and would catch a swallowed or extra edge, and the transient showed every period exactly N.

`lahfwd.divider.delay(corner)` gives the fb delay at 1.2 GHz, N = 24, at wire_scale = 1, with d driving both retiming cells. Run on its own (not by the bench), it gave 226, 295 and 181 ps retimed and 502, 658 and 392 ps bypassed at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89.

Earlier single runs, made before the bench and before the resizing of the d path below, with a copy of vcobuf driven through 1 kOhm, give figures that the bench does not print:

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| prescaler alone, highest correct input (GHz) | not run | 2.2 | not run |
| mc settled (10 to 90%) after the prescaler edge, 1.6 GHz (ps) | 726 | 966 | 562 |
| power of the three cells at 1.2 GHz, N = 24 (uW) | 109 | 107 | 113 |

Start-up was checked at tt_027C_1v80 and 1.6 GHz from four forced states of the prescaler and counter (including counter states 0, 7 and above P). Every fb period after the first edge was correct.

Not run: mismatch, and the crossings other than ss_n40C_1v71 since this change.

## Run time

At ss_125C_1v71, wire_scale = 1, the bench took 179 s on one worker before this change (ratios 69 s, search 25 s, retiming 19 s, ripple 64 s) and takes 127 s on two workers now (ratios at 0.8 GHz 62 s and ripple 63 s on one, ratios at 1.6 GHz 49 s and four search steps of 18 to 21 s on the other). It uses about 251 CPU s against 177. The longer ratio windows and the six search ratios cost the CPU time, and the two workers and dropping the retiming runs at wire_scale = 1 win back the wall time. At wire_scale = 2 it took 22 s before and 20 s now.

The fit's divider search at ss_125C_1v71, timed on its own worker beside the pump, filter and detector as the fit runs them, took 17.3 s with N = 16 and 19 (1.6 GHz and three steps) and takes 28.7 s with the six ratios (three steps of the joint search). The fit as a whole took 46.7 s and 52.3 s in those two runs, because the ring and the divider share the longer worker. A passing step must run all six ratios to their full windows, about 480 input periods against 78 before, so the search cannot keep its old time on this machine.

## Design notes

- With the clocked pfet on the rail side of the first flop's three-high stack, q3 falling while ck was high shared charge from the precharged stack onto x1 and lifted it to 0.9 V. The prescaler then divided by 4 with mc high at 0.8 GHz, although it worked at 1.6 GHz where the high phase is shorter. Every clocked device now sits next to its stage output.
- The retiming flop first needed d 210 ps ahead of the edge at tt_027C_1v80, because a slow d edge fought the pfet stack of the first stage. The counter's output driver was doubled and the flop's first two stages widened, which brought the setup down to 165 ps.
- With wire loads doubled at ss_125C_1v71, d arrived up to 614 ps after its launching edge, past the 560 ps target, and cleared the setup window by only 38 ps against 100 ps in retime_margin_wires2. d then landed close enough to the setup time to push out the flop's clock-to-output delay, so the retimed fb moved almost as much as the bypassed one under the ripple (ratio 0.93). The rising d was the late one, about 80 ps behind the falling one. The frame flop's output pull-up went from 0.84 to 1.26 um (in every counter flop), the inverter before the d driver to 1.68 and 1.26 um, and the prescaler's output inverter, which drives the counter clock tree, from 2.52 and 1.26 um to 3.78 and 1.89 um. The latest d at ss_125C_1v71 with doubled wires moved from 614 ps to 588 ps with the inverter alone, 567 ps with the flop as well and 542 ps with all three, which gives 110 ps of margin. The prescaler's heavier output costs about 3% of its highest counting frequency.
- The same resizing made the bypassed fb less sensitive to the supply, while the retimed fb moves as much as before. Under the ripple the bypassed shift fell from 14.6 to 9.2 ps at ff_n40C_1v89 and from 23.7 to 20.9 ps at ss_125C_1v71, and the retimed shift stayed at 5.4 and 10.2 ps. The ripple ratio at ff_n40C_1v89 therefore rose from 0.37 to 0.59, above the 0.5 of ripple_rejection. The retiming flop's output stage and both multiplexer NANDs were then widened by half (the flop's output pull-up from 1.26 to 2 um). Single ripple runs at wire_scale = 1, made outside the bench, then gave retimed shifts of 6.5, 8.3 and 4.0 ps and ripple ratios of 0.43, 0.40 and 0.44 at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, with ck to fb retimed in 205, 272 and 161 ps. The flop's window at ss_125C_1v71 with doubled wires moved by under 1 ps. The bench at ff_n40C_1v89 (wire_scale = 1) then gave no wrong ratio, 3.625 GHz, 306 ps of margin, 162 ps from ck to fb retimed, shifts of 4.0 and 9.1 ps and a ripple ratio of 0.439. With doubled wires it gave 3.063 GHz, 362 ps, 209 ps and a ripple ratio of 0.440.
- The first ratio windows lasted (2N + 4) input periods and judged the edges after the first N/2. In the crossing run at ss_n40C_1v71 and 1.6 GHz the start gave a d edge at 0.5 input periods, and the first terminal count came at 25.6 to 28.6 periods for N = 20 to 23 and at 9.6 periods for N = 24 to 27, inside the skipped time. Either way the window held one judged d edge, and the measure counted that as a wrong ratio, although every period was N. The bench now judges from the first regular frame over (3N + 13) periods, and a window with too few edges is a failed measurement.
- The first version of the new judging let the first regular frame begin within the first two output periods. At ss_n40C_1v71, 0.8 GHz, with doubled wires, the start from zero gave two d edges in the first 1.1 input periods, so every ratio read as wrong again. The frame's start is now bounded in time (N + 12 input periods), which follows from the counter's states, and not in edges.
- f_max_ghz searched N = 16 and 19 only, so the counters at P = 5 and 6 were never searched. All six ratios now run, and at every corner run so far they share one limit.
