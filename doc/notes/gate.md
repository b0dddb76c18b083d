# Output clock gate

## Design

ckgate passes the oscillator clock to the forwarded-clock driver only while the logic asserts en, and it starts and stops on whole high phases of ck. It is the usual latch-based clock gate with a synchroniser in front:

- two flip-flops clocked by ck take en, which comes from the 50 MHz logic at any phase of ck;
- a latch, transparent while ck is low, holds the synchronised enable (gate_on) through each high phase;
- a NAND of gate_on and ck is followed by three inverters, the last one sized for the 100 fF input of the forwarded-clock driver;
- a small loop on the NAND (gate_keep) holds its pull-down on once a high phase has begun, so that phase always runs to the ck fall.

rst_n clears both flip-flops and the latch asynchronously. gate_on can therefore fall at any phase of ck, and the keep loop is what keeps a reset from cutting a high phase short: a phase that has begun ends with ck, and the next one does not start. The pull-up of gate_keep is cut by ckl, a copy of ck four inverters later, so the loop can only engage in the first few tens of picoseconds of a high phase. With ck sitting high at power-up it cannot engage at all, and the reset holds out low. Every storage node is static with a clocked keeper, except gate_keep, which floats high for the rest of a phase in which it engaged.

The output stage has a 4 um low-threshold nfet beside its 4 um nfet. In a supply ramp below about 0.4 V, an nfet with its gate at the rail carries no more current than the 27.5 um pfet does with its gate at the rail, so out sat at half the supply. The low-threshold leg holds it down.

The latch closes on ck itself, while the flip-flops launch on a copy two inverters later. sync2 therefore changes only after the latch has closed, never during a high phase, and the latch opens only after ck is low at the NAND. ck drives the NAND input next to the output, so the clock edge, not the enable, sets the output timing.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ck | in | oscillator clock from the output branch of vcobuf, about 7 fF |
| en | in | high to run the output, asynchronous to ck, about 1.6 fF |
| rst_n | in | low clears the synchroniser and the latch, about 5.8 fF, at any phase of ck |
| out | out | gated clock, high phases of ck only |

The first high phase of out begins 2.2 to 3.4 ck periods after en rises, and the last one ends 1.7 to 2.8 periods after en falls. After rst_n falls, out goes low at the next ck fall and stays low, 0.65 to 0.95 ck periods after rst_n in the reset sweep. No initial condition is needed.

## Limits of use

- From a ck rising edge, the path through the synchroniser and the latch to gate_on must settle before the next rising edge. At ss_125C_1v71 it takes about 670 ps, which leaves 166 ps at 1.2 GHz. Above about 1.5 GHz at that corner en must be held still, which is the case during calibration because the output is gated then.
- rst_n may fall at any time, but there is still a window about 40 to 55 ps before a ck rise. There gate_on falls just as the NAND starts to pull down, gated_b lingers above the trip point of the keep inverter, and the next high phase starts late, so it can come out shorter than 0.4 T. We measured the window with one-off runs of the reset sweep's deck in which rst_n falls in 2 ps steps instead of T/20 (60 falls). At tt_027C_1v80, 0.8 GHz, one fall in 60 gave a runt (0.364 T at 52.8 ps before the rise, 0.401 T 2 ps later). At ss_125C_1v71, 1.2 GHz, seven in 60 did, from 52.7 to 40.7 ps before the rise (0.211 to 0.399 T), so the window is about 14 ps wide there, under 2% of the resets at that rate. One of the bench's 20 reset phases lands in it (see Results).
- During a supply ramp with rst_n low, out is set by leakage while the supply is below about 0.5 V. It stays under 132 mV at the four corners run, the highest at ff_125C_1v71 (see Results).

## Results

Schematic with junction areas and estimated wire loads, 100 fF on out, ck from a pulse with 50 ps edges through 50 Ohm and vcobuf, en and rst_n through 1 kOhm. The gate bench runs three transients. The enable sweep moves each en edge T/20 further along the ck cycle (20 rising and 20 falling edges at each frequency). The reset sweep keeps en high and drops rst_n for two periods after five, each fall T/20 further along the cycle (20 falls at each frequency). The power-up run ramps the supply in 1 us with rst_n low until 100 ns after the ramp. runt_pulses adds the runts of all three and reset_runt_pulses is the reset sweep alone.

Each figure below comes from `signoff sim signoff/lahfwd.toml gate --corner NAME --samples 0 --out build/me/...` on the cell as committed (schematic), one corner at a time, and ff_125C_1v71 from `signoff sim benches/crossings/corners.toml gate --corner ff_125C_1v71 --samples 0`.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ff_125C_1v71 (crossing) |
|---|---|---|---|---|
| runt_pulses (gate_runt, at most 0) | 0 | 2 | 0 | 0 |
| reset_runt_pulses | 0 | 2 | 0 | 0 |
| runts in the enable sweep, 1.2 and 0.8 GHz | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| shortest high phase, enable sweep at 1.2 GHz (T) | 0.497 | 0.497 | 0.502 | 0.493 |
| shortest high phase, reset sweep at 1.2 and 0.8 GHz (T) | 0.491 and 0.467 | 0.350 and 0.490 | 0.472 and 0.497 | 0.476 and 0.492 |
| out low after rst_n falls, worst, 1.2 and 0.8 GHz (T) | 0.83 and 0.74 | 0.95 and 0.78 | 0.79 and 0.67 | 0.82 and 0.69 |
| out at most while rst_n is low in the ramp (mV) | 55 | 77 | 53 | 132 |
| wall time of the bench (s) | 63 | 60 | 66 | 60 |

gate_runt is missed at ss_125C_1v71. Its two runts come from the reset sweep at 1.2 GHz, where rst_n falls 46.6 ps before a ck rise and the next high phase is 0.350 T long. No partial pulse was counted. This is the window described under Limits of use, and it is recorded as unmet.

The bench took 48 s at tt_027C_1v80 before the reset sweep was added and 63 s with it.

The edge rates, power and synchroniser slack given before this change (58 and 53 ps rise and fall, 0.96 mW, 220 ps of slack at tt_027C_1v80) were measured on the earlier output stage and were not run again. The output nfet is now 4 um plus the 4 um low-threshold leg instead of 9.5 um, chosen so that the high phase stays at 0.49 to 0.50 T in the enable sweep.

## Design failures

- The flip-flops first ran on a chain of four minimum inverters. At ss_125C_1v71 the path from a ck rising edge to gate_on then took 860 ps, longer than the 833 ps period at 1.2 GHz. gate_on fell 24 ps after ck rose and the first pulse of each burst came out 0.03 T short. The latch now closes on ck, the flip-flops launch two inverters later instead of four, and the clock inverters, slave pass gates, flip-flop NOR and latch input were widened, which gives 166 ps of slack.
- A 16 um output pfet gave 91 ps rises at the typical corner. It was widened to 27.5 um with a stronger pre-driver.
- out was high for 0.56 of the period at 1.2 GHz against 0.51 at ck, because the path to a falling output was 40 ps slower. The NAND pfets and the inverter ratios were rebalanced, which gives 0.52.
- The gate bench never dropped rst_n while ck ran, and rst_n drove the latch NAND directly, so a reset during a high phase cut it short. With the reset sweep added, the cell before this change gave 12 runts at tt_027C_1v80 (6 at each frequency, shortest high phase 0.013 T at 1.2 GHz and 0.131 T at 0.8 GHz), from `signoff sim signoff/lahfwd.toml gate --corner tt_027C_1v80 --samples 0 --out build/me/gate_tt_fault`. The keep loop on the NAND fixed it.
- Moving the reset to the latch's transparent phase alone would not help (by analysis, not simulated), because gate_on then falls within one latch delay of a ck rise whenever rst_n falls just before it. The keep loop is needed either way, so the latch keeps its direct reset.
- The first keep loop took its feedback from gated. A 2 ps sweep at tt_027C_1v80, 0.8 GHz, showed a 20 ps band of late starts (0.384 to 0.48 T) before the window. A separate keep inverter with a high trip point narrowed it.
- That loop latched on at power-up. ck sits high until vcobuf starts to switch (about 1.0 V at ss_125C_1v71), every node starts at 0 V, and gated_b at 0 V turned gate_keep on. out followed the supply to 1075 mV at ss_125C_1v71 and 935 mV at ff_125C_1v71 with rst_n low. Cutting the pull-up of gate_keep with hold_b cured the power-up case, but rst_n then raced the loop directly and the reset sweep gave one runt at tt_027C_1v80 and two at ss_125C_1v71. Cutting it with ckl, four inverters after ck, cured the power-up case and kept the window narrow.
- At ff_125C_1v71, out rose to 181 mV while rst_n was low in the supply ramp (`make crossings`). Probing the ramp showed out at 191 mV with the supply at 0.378 V and drive_b within 30 mV of it. Below about 0.4 V at that corner an nfet with its gate at the rail carries no more current than the wide output pfet with its gate at the rail, so out sat at half the supply. A 4 um low-threshold nfet beside the output nfet brought it to 131 mV (132 mV on the cell as committed).
- The low-threshold leg and the keep loop shortened the high phase by about 0.03 T. The output nfet was narrowed from 9.5 um to 4 um and the keep loop was given its own inverter, so the loop no longer loads gated. That restored 0.49 to 0.50 T.
- A stronger keep loop (n3 and both keep pfets at 2.1 um instead of 1.26 um) left the window at ss_125C_1v71, 1.2 GHz, as wide as before, shifted 4 ps earlier (seven runts in 60 falls, from 56.7 to 44.7 ps before the rise). The width is set by how slowly gated_b falls to the keep inverter's trip point while gate_on is falling, not by the loop's own speed, so that change was not kept. The window remains open and gate_runt is missed at ss_125C_1v71.
