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

## Results

Schematic with junction areas and estimated wire loads (wire_scale = 1). ck came from a copy of vcobuf driven by a pulse through 1 kOhm, and the top level's route capacitors and 5 fF of detector input were added. The ratio was read from the fb periods after the first edge. The ss_125C_1v71 ratio sweep ran before the last resizing of the d driver and the retiming flop, which leaves the count unchanged.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| ratios 16 to 27 correct at 0.8 and 1.6 GHz | 24 of 24 | 24 of 24 | 24 of 24 |
| prescaler alone, highest correct input (GHz) | not rerun | 2.2 | not rerun |
| mc settled (10 to 90%) after the prescaler edge, 1.6 GHz (ps) | 726 | 966 | 562 |
| d arrival after the launching edge, 1.2 GHz, rise and fall (ps) | 385, 336 | 510, 449 | 295, 259 |
| retiming flop setup, d rise and fall (ps) | 121, 165 | 156, 215 | 97, 137 |
| retiming flop hold, d rise and fall (ps) | -90, -65 | -125, -85 | -66, -57 |
| smallest clearance of d from the setup and hold window (ps) | 327 | 167 | 316 |
| ck to fb, retimed (ps) | 235 | 309 | 186 |
| launching edge to fb, bypass (ps) | 541 | 710 | 420 |
| power of the three cells at 1.2 GHz, N = 24 (uW) | 109 | 107 | 113 |

Setup is the shortest time from d to the ck edge (both at half supply) that still captures the new value with no more than 10 ps of extra clock-to-output delay. Hold is the earliest time after the edge at which d can change while the old value is kept with less than 10% of the supply disturbance. Hold is negative and setup long because the p latch closes before ck reaches half supply, so the window sits 57 to 215 ps ahead of the edge.

Start-up was checked at tt_027C_1v80 and 1.6 GHz from four forced states of the prescaler and counter (including counter states 0, 7 and above P). Every fb period after the first edge was correct.

With wire_scale = 2 at ss_125C_1v71 the ratios 16, 24 and 27 stay correct at 1.2 and 1.6 GHz, but d arrives 641 ps (rise) and 564 ps (fall) after the launching edge. That leaves only about 36 ps against the setup window measured at wire_scale = 1. The hold side has more than 300 ps to spare at every corner, so the output driver pair in counter can be removed to move d earlier if the doubled-wire margin has to hold.

Not run: the ff_n40C_1v89 and tt_027C_1v80 corners with doubled wires, mismatch, and the corner crossings outside CI (fast and hot at low supply, where TSPC storage nodes leak most).

## Design notes

- With the clocked pfet on the rail side of the first flop's three-high stack, q3 falling while ck was high shared charge from the precharged stack onto x1 and lifted it to 0.9 V. The prescaler then divided by 4 with mc high at 0.8 GHz, although it worked at 1.6 GHz where the high phase is shorter. Every clocked device now sits next to its stage output.
- The retiming flop first needed d 210 ps ahead of the edge at tt_027C_1v80, because a slow d edge fought the pfet stack of the first stage. The counter's output driver was doubled and the flop's first two stages widened, which brought the setup down to 165 ps.
