# Output clock gate

## Design

ckgate passes the oscillator clock to the forwarded-clock driver only while the logic asserts en, and it starts and stops on whole high phases of ck. It is the usual latch-based clock gate with a synchroniser in front:

- two flip-flops clocked by ck take en, which comes from the 50 MHz logic at any phase of ck;
- a latch, transparent while ck is low, holds the synchronised enable (gate_on) through each high phase;
- a NAND of gate_on and ck is followed by three inverters, the last one sized for the 100 fF input of the forwarded-clock driver.

rst_n clears both flip-flops and the latch asynchronously, so out is held low at power-up whatever state the storage nodes come up in. Every storage node is static, with a clocked keeper, so the gate holds its state with ck stopped.

The latch closes on ck itself, while the flip-flops launch on a copy two inverters later. sync2 therefore changes only after the latch has closed, never during a high phase, and the latch opens only after ck is low at the NAND. ck drives the NAND input next to the output, so the clock edge, not the enable, sets the output timing.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ck | in | oscillator clock from the output branch of vcobuf, about 7 fF |
| en | in | high to run the output, asynchronous to ck, about 1.6 fF |
| rst_n | in | low clears the synchroniser and the latch, about 5.8 fF |
| out | out | gated clock, high phases of ck only |

The first high phase of out begins 2.2 to 3.4 ck periods after en rises, and the last one ends 1.7 to 2.8 periods after en falls. No initial condition is needed.

## Limits of use

- From a ck rising edge, the path through the synchroniser and the latch to gate_on must settle before the next rising edge. At ss_125C_1v71 it takes about 670 ps, which leaves 166 ps at 1.2 GHz. Above about 1.5 GHz at that corner en must be held still, which is the case during calibration because the output is gated then.
- Asserting rst_n while the output runs can cut a high phase short. The logic must clear en and wait at least four ck periods before it asserts rst_n during operation.
- During a supply ramp, out follows the leakage of the wide output pfet to 9 to 19% of the supply while the supply is below 0.47 to 0.78 V (the threshold of the corner). It is below 0.1 mV at every corner once the supply is above 0.8 V.

## Results

Schematic with junction areas and estimated wire loads, 100 fF on out, ck from a pulse with 50 ps edges through 1 kOhm and two kit inverters. The enable was swept across the ck period in steps of 1/40 of a period for both edges (40 rising and 40 falling edges of en in one transient, each shifted by T/40 against ck).

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| pulses shorter than 0.4 T, 1.2 GHz and 0.8 GHz | 0 | 0 | 0 |
| shortest high phase at 1.2 GHz (T) | 0.520 | 0.502 | 0.533 |
| shortest low phase at 1.2 GHz (T) | 0.478 | 0.497 | 0.465 |
| partial glitches above 10% of the supply | 0 | 0 | 0 |
| gate_on settled before the next ck rise, 1.2 GHz (ps) | 220 | 166 | 258 |
| sync2 change after the latch closed (ps) | 189 | 248 | 148 |
| pulses from power-up, rst_n released 100 ns after the ramp | 0 short | 0 short | 0 short |
| pulses from power-up, rst_n held low | none | none | none |
| out 10 to 90% rise and fall at 1.2 GHz (ps) | 58 and 53 | 70 and 73 | 48 and 42 |
| power with the 100 fF load, en high, 1.2 GHz (mW) | 0.96 | 0.88 | 1.05 |
| out high time at 1.2 GHz, with ck high for 0.51 to 0.52 T (T) | 0.52 | 0.50 | 0.53 |

With en low the gate draws 0.12 mW at 1.2 GHz, typical.

With wire loads doubled at ss_125C_1v71 the same sweep gives no short pulse at either frequency, but gate_on settles only 87 ps before the next ck rise at 1.2 GHz. The sweep steps are far coarser than the metastable window of the synchroniser, so metastability was not exercised.

The edge and power figures bind against each other. Edges under 60 ps at ss_125C_1v71 need an output pfet of about 38 um, which takes the typical power to 1.17 mW. The driver is sized for 60 ps and 1 mW at the typical corner.

## Design failures

- The flip-flops first ran on a chain of four minimum inverters. At ss_125C_1v71 the path from a ck rising edge to gate_on then took 860 ps, longer than the 833 ps period at 1.2 GHz. gate_on fell 24 ps after ck rose and the first pulse of each burst came out 0.03 T short. The latch now closes on ck, the flip-flops launch two inverters later instead of four, and the clock inverters, slave pass gates, flip-flop NOR and latch input were widened, which gives 166 ps of slack.
- A 16 um output pfet gave 91 ps rises at the typical corner. It was widened to 27.5 um with a stronger pre-driver.
- out was high for 0.56 of the period at 1.2 GHz against 0.51 at ck, because the path to a falling output was 40 ps slower. The NAND pfets and the inverter ratios were rebalanced, which gives 0.52.
