# Output clock gate

## Design

ckgate passes the oscillator clock to the forwarded-clock driver only while the logic asserts en, and it starts and stops on whole high phases of ck. It is the usual latch-based clock gate with a synchroniser in front:

- two flip-flops clocked by ck take en, which comes from the 50 MHz logic at any phase of ck;
- a latch, transparent while ck is low, holds the synchronised enable (gate_on) through each high phase;
- a NAND of gate_on and ck is followed by three inverters, the last one sized for the 100 fF input of the forwarded-clock driver;
- a delayed clear (clear_late) empties sync2 and the latch when rst_n has been low for 7 to 14 ns.

rst_n clears only the first flip-flop (sync1) at once. The reset then takes the same path as a falling en: sync2 samples the cleared sync1 at the next ckd rise, the latch passes it at the next ck fall, and the output stops from the following ck rise. gate_on therefore changes only while ck is low, whatever the phase of rst_n, and no high phase is cut. A sync1 cleared just as ckd rises can leave sync2 metastable. It then has about half a period to resolve before the latch opens, as on the en path, and either outcome is a whole number of pulses.

The delayed clear is for a stopped clock. At power-up ck sits high until vcobuf starts to switch, so the clocked path cannot run, and sync2 and the latch may start in either state. reset charges a 100 fF MIM capacitor through a 0.35 by 60 um high-resistance poly resistor, and a NAND of that node and reset drives clear_late_b to the latch and, through an inverter, clear_late to sync2. rst_n rising releases the NAND at once and discharges the capacitor through a small nfet, so a second reset waits the whole delay again. With the clock running, the clocked path has already cleared sync2 and the latch long before the delayed clear arrives, so it changes nothing (see Limits of use for the numbers).

Every storage node is static with a clocked keeper.

The output stage has a 4 um low-threshold nfet beside its 4 um nfet. In a supply ramp below about 0.4 V, an nfet with its gate at the rail carries no more current than the 27.5 um pfet does with its gate at the rail, so out sat at half the supply. The low-threshold leg holds it down.

The latch closes on ck itself, while the flip-flops launch on a copy two inverters later. sync2 therefore changes only after the latch has closed, never during a high phase, and the latch opens only after ck is low at the NAND. ck drives the NAND input next to the output, so the clock edge, not the enable, sets the output timing.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ck | in | oscillator clock from the output branch of vcobuf, about 7 fF |
| en | in | high to run the output, asynchronous to ck, about 1.6 fF |
| rst_n | in | low stops the output after the next ck fall, at any phase of ck, about 4.6 fF (the earlier 5.8 fF scaled by gate width) |
| out | out | gated clock, high phases of ck only |

The first high phase of out begins 2.2 to 3.4 ck periods after en rises, and the last one ends 1.7 to 2.8 periods after en falls. After rst_n falls, out goes low for good 1.72 to 2.19 ck periods later in the reset sweep (at most 1.5 periods plus the path delay). No initial condition is needed.

## Limits of use

- From a ck rising edge, the path through the synchroniser and the latch to gate_on must settle before the next rising edge. At ss_125C_1v71 it takes about 670 ps, which leaves 166 ps at 1.2 GHz. Above about 1.5 GHz at that corner en must be held still, which is the case during calibration because the output is gated then.
- rst_n may fall at any phase of ck. The delayed clear must reach sync2 and the latch only after the clocked path has cleared them, or it could drop gate_on just before a ck rise. The clocked path stops out at most 1.5 periods plus about 0.6 ns after rst_n falls (1.97 T or 2.46 ns at ss_125C_1v71_rc_low, 0.8 GHz, the slowest case run). The delayed clear asserts 6.8 ns after rst_n falls at ff_n40C_1v89, 9.7 ns at tt_027C_1v80 and 14.0 ns at ss_125C_1v71, and 8.2 to 13.4 ns at the four crossings (8.7 ns at ss_125C_1v71_rc_low). While en is high, ck runs at 0.8 to 1.2 GHz, or down to about 0.6 GHz when the ring slows after a loss of reference, where the clocked path takes about 3.1 ns. At the ring's slowest frequency (0.211 GHz at ss_125C_1v71) it would take about 7.7 ns by the same rule (not simulated), which is still inside the 8.7 ns of the rc_low crossing. en is low there during calibration, and gate_on is already low, so nothing can race.
- With the clock stopped, rst_n must stay low for at least 14 ns (the longest delayed clear measured) to clear sync2 and the latch. The power-up run holds it low through the ramp and 100 ns past it.
- During a supply ramp with rst_n low, out is set by leakage while the supply is below about 0.5 V. It stays under 128 mV at the seven corners run, the highest at ff_125C_1v71 (see Results).

## Results

Schematic with junction areas and estimated wire loads, 100 fF on out, ck from a pulse with 50 ps edges through 50 Ohm and vcobuf, en and rst_n through 1 kOhm. The gate bench runs three transients. The enable sweep moves each en edge T/20 further along the ck cycle (20 rising and 20 falling edges at each frequency). The reset sweep keeps en high and drops rst_n for three periods after five, each fall T/20 further along the cycle (20 falls at each frequency). The power-up run ramps the supply in 1 us with rst_n low until 100 ns after the ramp, and 24 periods later it drops rst_n for 24 ns on the running clock at 1.2 GHz. That long reset must see out stop and the delayed clear assert, or the bench withholds its figure. runt_pulses adds the runts of all three and reset_runt_pulses is the reset sweep alone.

Each figure below comes from `signoff sim signoff/lahfwd.toml gate --corner NAME --samples 0 --out build/me/...` on the cell as committed (schematic), with the three sign-off corners run side by side, and the crossings from `signoff sim benches/crossings/corners.toml gate --corner NAME --samples 0 --out build/me/...`. The delay of the clear is timed in the long reset, from rst_n to clear_late at half the supply.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ff_125C_1v71 | ss_n40C_1v71 | ss_125C_1v71_rc_low | ff_n40C_1v89_rc_high |
|---|---|---|---|---|---|---|---|
| runt_pulses (gate_runt, at most 0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| reset_runt_pulses | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| runts in the enable sweep, 1.2 and 0.8 GHz | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| shortest high phase, enable sweep at 1.2 GHz (T) | 0.500 | 0.504 | 0.500 | 0.496 | 0.497 | 0.504 | 0.500 |
| shortest high phase, reset sweep at 1.2 and 0.8 GHz (T) | 0.500 and 0.497 | 0.504 and 0.501 | 0.500 and 0.497 | 0.496 and 0.495 | 0.497 and 0.494 | 0.504 and 0.501 | 0.500 and 0.497 |
| out low after rst_n falls, worst, 1.2 and 0.8 GHz (T) | 1.96 and 1.83 | 2.19 and 1.92 | 1.88 and 1.72 | 1.96 and 1.77 | 2.16 and 1.89 | 2.19 and 1.97 | 1.88 and 1.72 |
| out at most while rst_n is low in the ramp (mV) | 55 | 72 | 53 | 128 | 69 | 72 | 53 |
| out low after the long reset falls (T) | 1.66 | 1.79 | 1.58 | 1.66 | 1.76 | 1.79 | 1.58 |
| delayed clear after rst_n falls (ns) | 9.7 | 14.0 | 6.8 | 8.2 | 13.4 | 8.7 | 11.2 |
| wall time of the bench (s) | 64 | 61 | 68 | 67 | 66 | 63 | 73 |

gate_runt is met at every corner run. The three sign-off corners ran side by side, and so did the first three crossings.

The bench took 63 s at tt_027C_1v80 with the keep loop, a reset low for two periods and no long reset, and takes 64 s now.

We also ran the reset sweep's deck once with rst_n falling in 2 ps steps instead of T/20, 60 falls a run. The rst_n source was `pulse(0 {vdd} D 100p 100p {5*T-100p} {8*T+2p})`, so each fall lands 2 ps later in the cycle than the one before, and each deck was run with `ngspice -b` on the header and cells of the matching gate run above. At each frequency and corner the runs cover at least the 100 ps before a ck rise, where the keep loop's window lay, and a stretch after it.

| corner, frequency | falls | falls relative to the ck rise | runts | partial pulses | shortest high phase (T) |
|---|---|---|---|---|---|
| ss_125C_1v71, 1.2 GHz | 120 | 108 ps before to 10 ps after, 17 to 135 ps after | 0 | 0 | 0.502 |
| ss_125C_1v71, 0.8 GHz | 120 | 129 to 11 ps before, 121 to 239 ps after | 0 | 0 | 0.503 |
| tt_027C_1v80, 1.2 GHz | 180 | 121 ps before to 39 ps after, 46 to 164 ps after | 0 | 0 | 0.501 |
| tt_027C_1v80, 0.8 GHz | 120 | 101 ps before to 17 ps after, 149 to 267 ps after | 0 | 0 | 0.501 |

The bench's long reset puts the delayed clear on a running clock at one phase only. A one-off deck held rst_n low for 30 ns at ten phases of ck, T/10 apart, at ss_125C_1v71 (the corner with the longest delay). clear_late rose 14.0 ns after each fall, while out had stopped for good 1.07 to 1.82 ns after it at 1.2 GHz and 1.26 to 2.39 ns after it at 0.8 GHz. No runt or partial pulse was seen. The reset sweep holds rst_n low for three periods, so the delayed clear never acts there.

The edge rates, power and synchroniser slack given before this change (58 and 53 ps rise and fall, 0.96 mW, 220 ps of slack at tt_027C_1v80) were measured on the earlier output stage and were not run again. The output nfet is now 4 um plus the 4 um low-threshold leg instead of 9.5 um, chosen so that the high phase stays at 0.49 to 0.50 T in the enable sweep.

## Duty cycle with the ring

clk_out is used on both edges, so the datasheet gives its duty cycle. vcobuf and the gate, driven at 50%, keep it within a point of that, and most of the departure comes from the ring. The gate bench therefore also runs the extracted ring (the bench lists vco, so signoff hands it the layout) with vcobuf and the gate held open, tuned to 1.2 and 0.8 GHz at the corner. These runs take their own worker and subfolder (duty/) beside the three sweeps:

- Band scan. The ring with its buffer (lahfwd/ring.py) at vctrl = 0.50 VDD in all 16 bands, 15 ns each, gives the band nearest each target. Where the bands are ordered this is the band that the loop bench's bisection picks.
- Tuning. Each chosen band at nine vctrl points from 0 to VDD, and vctrl for the target by linear interpolation. The bench fails if the band does not tune upwards or cannot reach its target.
- Duty runs. The ring, vcobuf and ckgate for 40 ns at each setting, vctrl and the band bits from sources through 1 kOhm, en and rst_n high through 1 kOhm from t = 0, 18 fF on vcobuf's divider branch and 100 fF on out.

| figure | definition |
|---|---|
| clk_out_duty_1200_pct, clk_out_duty_800_pct | high time over period of out at VDD/2, over the whole periods from 10 ns to the end of the run |
| duty_run_1200_ghz, duty_run_800_ghz | the rate of out over the same window |

The bench fails if out runs more than 0.1% away from ck (a lost pulse), or if a run lands more than 2% from its target. No row holds these figures.

The figures below come from `signoff sim signoff/lahfwd.toml gate --corner NAME -j 2 --out build/duty/gate_NAME` with the bench of 86df89a, after `make layout`. The ring is the extraction, and vcobuf and ckgate are schematics.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| clk_out_duty_1200_pct | 53.32 | 53.19 | 53.40 |
| duty_run_1200_ghz (band, vctrl) | 1.2028 (3, 932.3 mV) | 1.2023 (0, 905.2 mV) | 1.2033 (8, 992.6 mV) |
| clk_out_duty_800_pct | 52.60 | 53.12 | 52.18 |
| duty_run_800_ghz (band, vctrl) | 0.8002 (8, 893.4 mV) | 0.8014 (4, 917.1 mV) | 0.8003 (15, 874.6 mV) |
| wall time of the bench (s) | 72 | 60 | 65 |

In the clean-clone CI run at e166cde, on the ring with two-cut drain vias, the bench gave 53.35, 53.23 and 52.92% at 1.2 GHz (1.2030, 1.2020 and 1.2013 GHz) and 52.63, 53.14 and 52.20% at 0.8 GHz, at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89.

At 1.2 GHz the loop bench's ten cycles read 53.18% at tt_027C_1v80 on the whole IP (doc/notes/loop.md, Power by block and duty cycle). The gate bench reads 0.14 points more, because its buffer drives 18 fF in place of the prescaler and retiming flop, its nodes carry no wire loads and a source holds vctrl.

At tt_027C_1v80 the bench took 72 s, against 61 s for the bench of faa6bc8 run the same way with the same cell list. The duty worker ended first, after 47 s, so the difference is the sweeps running slower beside it. The planted fault tests/faults/gate_latch_phase.patch still applies (`patch -p1 --dry-run`). Applied to a copy of the tree and run at tt_027C_1v80, it gave runt_pulses 86, so gate_runt fails as it must, and the duty figures of 53.32 and 52.61%.

## Clock buffer on the regulator

The ring runs from vreg (1.50 V design level), so vcobuf takes the ring's swing on vreg and hands the clock to the prescaler, the retiming flop and the gate on vdd. Its first stage and a second inverter run on vreg and make both phases of the clock there. A cross-coupled level shifter on vdd is driven from both phases: each side has an nfet on its own phase to pull it low and a pfet on the same phase to pull it high, and a pair of 0.42 um cross-coupled pfets holds the high side at vdd. The shifter's output side (sr) drives the shared driver, which drives the divider clock (ck) and the gate's clock (ckout) as before.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V, the shifter and later stages |
| vreg | supply | the regulator's output, the first stage and the second phase |
| in | in | the ring's output, swinging on vreg, about 3 fF |
| ck | out | to the prescaler and the retiming flop |
| ckout | out | to the output gate |

No device from vdd sits on a vreg node, so nothing can back-drive vreg. A phase pfet whose gate is at vreg has 0.2 to 0.4 V across its gate and source, under its threshold. A .op of the shifter with its input held at 0 and at vreg, with vreg at 1.455 and 1.545 V, drew at most 0.24 uA from vdd (ss_125C_1v71 with vreg at 1.455 V) and at most 6 nA from vreg at the three corners. The shifter's own edges follow its input edges on both sides. A plain cross-coupled shifter pulls each side up only after the other side has fallen, which made its output 2.3 to 2.5 points short of its input (see Design failures).

The ring's edges take about a third of its period (10 to 90% in 262 ps at 1.19 GHz, tt_027C_1v80), so the first stage's threshold against vreg/2 sets most of vcobuf's duty shift. Its devices (1.0 and 1.7 um) keep the ring's load as it was (2.7 um of gate) and put the threshold near vreg/2. The divider clock stage is sized for 10 to 90% edges under 60 ps at the clock pins.

### Figures

| figure | bench | definition |
|---|---|---|
| shifter_duty_shift_pct | gate | duty cycle of the shifter's output (sr, at VDD/2) less that of its inverting input (ab, at vreg/2), in points, over the whole enable sweep from two periods on, vcobuf driven by a 50% clock with 50 ps edges through 50 Ohm; the larger in magnitude of 1.2 and 0.8 GHz, with its sign |
| ck_rise_ps, ck_fall_ps | divider | slowest 10 to 90% rise and 90 to 10% fall of ck over the last six of twelve periods at 1.2 GHz, N = 24, with the prescaler, counters, retiming flop and route on ck, 1 ps steps |

The gate bench's sweeps and power-up run hold no ring, so vcobuf's first stage runs there from a source at 1.50 V (ramped with the supply up to 1.50 V in the power-up run), and the clock into vcobuf swings to 1.50 V. The duty runs with the ring hold the regulator as the IP wires it: vdd feeds the regulator, whose output feeds the ring and vcobuf's vreg port, with bias_en high through 1 kOhm. The divider bench feeds vcobuf's vreg port from its own source at 1.50 V (VREG_LEVEL in lahfwd/divider.py), and its clock swings to that level.

### Results

Schematic of vcobuf, ckgate and the regulator (cells/vreg.spice as merged from 991c236), extracted ring, wire_scale = 1. The gate figures come from `signoff sim signoff/lahfwd.toml gate --corner NAME -j 1` on the cells of 5c0ece1, and the divider's from `signoff sim signoff/lahfwd.toml divider --corner tt_027C_1v80 -j 1` on the same cells. The ring has not yet been re-centred for 1.50 V, so the 1.2 GHz duty runs sit on band 0 at about 0.67 VDD.

| figure | tt_027C_1v80 | ss_125C_1v71 |
|---|---|---|
| runt_pulses (gate_runt) | 0 | GATE_SS_RUNT |
| shifter_duty_shift_pct | -0.358 (-0.180 at 1.2 GHz) | GATE_SS_SHIFT |
| clk_out_duty_1200_pct | 53.42 | GATE_SS_1200 |
| clk_out_duty_800_pct | 52.42 | GATE_SS_800 |
| shortest high phase, enable sweep at 1.2 GHz (T) | 0.476 | GATE_SS_HIGH |
| wall time of the gate bench (s) | 80 | GATE_SS_WALL |
| ck_rise_ps, ck_fall_ps (divider bench) | 42.97, 36.95 | not run |

Before this change the same bench gave 53.35 and 52.63% at tt_027C_1v80 with the ring and vcobuf on vdd (clean-clone CI run at e166cde). The shortest high phase in the sweeps is 0.476 T against 0.500 T before, because the first stage now balances the ring's slow edges rather than the sweeps' 50 ps edges. That is still far from the 0.4 T at which a phase counts as a runt. The divider clock's edges at tt_027C_1v80 were 58.2 and 49.9 ps with the earlier driver of 9 and 3.5 um, and a scratch run of the same edge deck at ss_125C_1v71 gave 70.8 and 67.2 ps with it and 53.4 and 48.6 ps with the present one (35.8 and 28.0 ps at ff_n40C_1v89).

## Design failures

- The flip-flops first ran on a chain of four minimum inverters. At ss_125C_1v71 the path from a ck rising edge to gate_on then took 860 ps, longer than the 833 ps period at 1.2 GHz. gate_on fell 24 ps after ck rose and the first pulse of each burst came out 0.03 T short. The latch now closes on ck, the flip-flops launch two inverters later instead of four, and the clock inverters, slave pass gates, flip-flop NOR and latch input were widened, which gives 166 ps of slack.
- A 16 um output pfet gave 91 ps rises at the typical corner. It was widened to 27.5 um with a stronger pre-driver.
- out was high for 0.56 of the period at 1.2 GHz against 0.51 at ck, because the path to a falling output was 40 ps slower. The NAND pfets and the inverter ratios were rebalanced, which gives 0.52.
- The gate bench never dropped rst_n while ck ran, and rst_n drove the latch NAND directly, so a reset during a high phase cut it short. With the reset sweep added, the cell before this change gave 12 runts at tt_027C_1v80 (6 at each frequency, shortest high phase 0.013 T at 1.2 GHz and 0.131 T at 0.8 GHz), from `signoff sim signoff/lahfwd.toml gate --corner tt_027C_1v80 --samples 0 --out build/me/gate_tt_fault`. A keep loop on the NAND, described in the next items, narrowed this to a window before the ck rise.
- Moving the reset to the latch's transparent phase alone would not help (by analysis, not simulated), because gate_on then falls within one latch delay of a ck rise whenever rst_n falls just before it. That holds for any reset that reaches the latch directly, which is why the latch now takes none.
- The first keep loop took its feedback from gated. A 2 ps sweep at tt_027C_1v80, 0.8 GHz, showed a 20 ps band of late starts (0.384 to 0.48 T) before the window. A separate keep inverter with a high trip point narrowed it.
- That loop latched on at power-up. ck sits high until vcobuf starts to switch (about 1.0 V at ss_125C_1v71), every node starts at 0 V, and gated_b at 0 V turned gate_keep on. out followed the supply to 1075 mV at ss_125C_1v71 and 935 mV at ff_125C_1v71 with rst_n low. Cutting the pull-up of gate_keep with hold_b cured the power-up case, but rst_n then raced the loop directly and the reset sweep gave one runt at tt_027C_1v80 and two at ss_125C_1v71. Cutting it with ckl, four inverters after ck, cured the power-up case and kept the window narrow.
- At ff_125C_1v71, out rose to 181 mV while rst_n was low in the supply ramp (`make crossings`). Probing the ramp showed out at 191 mV with the supply at 0.378 V and drive_b within 30 mV of it. Below about 0.4 V at that corner an nfet with its gate at the rail carries no more current than the wide output pfet with its gate at the rail, so out sat at half the supply. A 4 um low-threshold nfet beside the output nfet brought it to 131 mV (132 mV on the cell as committed).
- The low-threshold leg and the keep loop shortened the high phase by about 0.03 T. The output nfet was narrowed from 9.5 um to 4 um and the keep loop was given its own inverter, so the loop no longer loads gated. That restored 0.49 to 0.50 T.
- A stronger keep loop (n3 and both keep pfets at 2.1 um instead of 1.26 um) left the window at ss_125C_1v71, 1.2 GHz, as wide as before, shifted 4 ps earlier (seven runts in 60 falls, from 56.7 to 44.7 ps before the rise). The width is set by how slowly gated_b falls to the keep inverter's trip point while gate_on is falling, not by the loop's own speed, so that change was not kept. With the keep loop, gate_runt read 2 at ss_125C_1v71 (0 at tt_027C_1v80 and ff_n40C_1v89), with a 0.350 T high phase where rst_n fell 46.6 ps before a ck rise at 1.2 GHz.
- A keep loop can only narrow a race between an asynchronous reset and a ck rise, not remove it. rst_n now clears sync1 alone, and sync2 and the latch follow through the clocked path, as a falling en does. gate_runt reads 0 at every corner run, and the 2 ps sweeps show no runt. A delayed RC clear of sync2 and the latch covers the stopped clock at power-up. The keep loop and its ckl inverter were removed. The output stage, with its low-threshold leg, stays as it was. Without the leg, out reached 181 mV in the power-up crossing at ff_125C_1v71 on the earlier cell, over the 171 mV limit, and it reads 128 mV with it now. The cell was not run again without the leg.
- With rst_n low for two periods, as the reset sweep first held it, the clocked path had not stopped out by the time rst_n rose at ss_125C_1v71, 1.2 GHz (out still above 10% of the supply at the release, so the bench withheld its figure). The path takes up to 2.19 T there. The sweep now holds rst_n low for three periods.
- The first shifter pulled each side up mostly through the cross-coupled pair (1 um, with 0.42 um pfets on the phases and 2 um nfets). Each side rose only after the other had fallen, so the shifter's output was 2.3 to 2.5 points shorter high than its input at 1.2 GHz at the three corners (scratch runs with a 50% clock and vreg at 1.50 V). A pfet on each side's own phase now pulls it up as the nfet pulls it down, and the cross-coupled pair shrank to 0.42 um. The pull-ups were set to 2.3 um for the driver's load, which gives 0.08, -0.07 and 0.40 points in the same scratch runs.
- With the first stage at its earlier size (0.84 and 1.9 um) on vreg, its threshold sat above vreg/2, so the ring's slow edges crossed it early on the way down and late on the way up, and the stage added 2.4 to 3.5 points (scratch runs of the extracted ring at 1.50 V). clk_out ran 56.38% high at 1.2 GHz at tt_027C_1v80 (gate bench on the regulator, band 0 at 1208 mV), against 53.35% before the regulator. At 1.0 and 1.7 um the threshold sits near vreg/2 and the same bench gives 53.42%.
- The power-up run first fed vcobuf's first stage from the regulator itself. vreg reaches 90% of its level 1.4 to 2.3 us after the start of the 1 us ramp (regulator alone with 0.7 mA, tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89), so at the release 100 ns after the ramp the clock did not yet run, out gave no pulse and the bench withheld runt_pulses. The logic holds the gate closed until pgood, so the run now ramps a source to 1.50 V with the supply instead.
- The divider clock stage (3.5 and 9 um, fed by 2.4 and 5.4 um) gave 10 to 90% rises of 58.2 ps at tt_027C_1v80 and 70.8 ps at ss_125C_1v71 at the divider's pins, against 60 ps. It is now 5.5 and 14.5 um fed by 3.6 and 8.1 um.
