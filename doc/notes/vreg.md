# Ring regulator design notes

The regulator (`cells/vreg.spice`) makes vreg = 1.50 V for the ring and vcobuf's first stage from a bandgap of its own. It takes nothing from the IP's bias block. The bandgap's output is filtered to about 170 Hz, an error amplifier compares vreg with the filtered reference, and a native-threshold nfet follower carries the ring's current from vdd. A start timer shorts the filter resistor while the reference charges and raises pgood when a second ramp has run out, the time vreg takes to follow the reference with vdd settled.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| en | in | bias_en; high from the logic's reset release on |
| vreg | out | 1.50 V, 0.7 to 2.0 mA, holds the 30 pF load capacitor |
| pgood | out | CMOS 0 to vdd, low while en is low, high at the end of the start timer (see pgood below) |

## Design

- **Bandgap.** A Kuijk core: Q1 and eight repeated Q8 units of sky130_fd_pr__pnp_05v5_W3p40L3p40, R1 across the delta-VBE (about 5 uA a branch at 27 C), R2 on each branch, all res_high_po at 1.41 um. A divider Ra over Rb between bg_out and the core's top lifts the 1.2 V class level to 1.50 V, and R2 sets the PTAT share so that the level is flat over -40 to 125 C (1.4919 to 1.5022 V at tt with nominal resistors, a .dc sweep of temperature on the schematic). The pnp's model sits outside the kit's process corners, so ss and ff move the core only through temperature; the resistor corner and temperature are the spread that is simulated, and the bandgap's process spread is not.
- **Bandgap amplifier.** A five-transistor amplifier with a low-threshold pair on bg_a and bg_b, its tail copied from the core's own current, driving a low-threshold pfet at the loads' current density (Miller compensated). The output-side load is 3% narrower than the diode side, which gives about 1 mV of offset of a known sign (see Problems met).
- **Start-up.** While bg_x is below about 0.6 V a weak kick pulls the output device's gate down. The regulator's own bias (error amplifier, bleed) is a copy of the bandgap's output current, so nothing runs before the core. The copy reaches the mirrors through a 4 MOhm and 3.2 pF low-pass (12 kHz), which the fast start shorts.
- **Filter and fast start.** 16 MOhm (ten 1600 um segments of 0.35 um res_high_po) into 59 pF. A pfet switch with a 2.8 kOhm series resistor shorts the filter resistor until the start timer runs out; the resistor puts a zero on the bandgap's loop while the filter capacitor hangs on its output.
- **Error amplifier.** A first stage of two low-threshold nfets of 1200 um (120 devices of 10 by 0.35 um) at 120 uA a side with 3 kOhm resistor loads, then a 48 uA stage with a pfet mirror that drives the follower's gate and its 119 pF compensation capacitor to vss. The gate capacitor is the dominant pole, and it holds the gate against vdd.
- **Pass device.** sky130_fd_pr__nfet_03v3_nvt, 160 devices of 10 by 0.5 um, with a 48 uA bleed so that it stays on with no load.
- **Load capacitor.** 30 pF on vreg.
- **Start timer and pgood.** Two RC ramps from vdd (1 MOhm each) in series. The first (7 pF) is held reset while the kick is on and ends the fast start; the second (3.5 pF) starts there and raises pgood. Nothing in the timer draws current once both ramps have charged.

## Choices

- **Pass device.** The supply reaches vreg through the follower's drain conductance only, so the worst |vreg/vdd| from 10 kHz to 50 MHz is 0.10 to 0.20 (table below) with a 30 pF load. A pfet in triode at 0.21 V of headroom would need 250 to 500 pF for 0.26. The native threshold keeps the gate under vdd: at ss_n40C_1v71 the 1600 um follower needs 1.62 V on its gate at 2.5 mA with its source at 1.50 V (400 um would need 1.69 V), which leaves the driving pfet 90 mV.
- **Level.** 1.50 V design, trimmed by R2 (PTAT share) and Rb (scale). Over corners and crossings the level sits at 1.4823 to 1.5019 V at 0.7 to 2.0 mA.
- **Capacitors.** Every large capacitor is cap_mim_m3_2 stacked over cap_mim_m3_1 on one footprint of 86 by 86 um (29.7 pF a footprint). The load capacitor is 29.7 pF on 7400 um2, the gate capacitor 118.8 pF on 29600 um2 and the filter 59.4 pF on 14800 um2. With the timer (5400 um2), the bias filter (1600 um2, one layer) and the bandgap's own (500 um2) the regulator holds about 59300 um2 of MIM.
- **Filter corner.** 170 Hz (16 MOhm, 59 pF), so that the bandgap's noise (a few hundred nV/sqrt(Hz) at its output) reaches vreg at under 1 nV/sqrt(Hz) from 100 kHz on. The filter would take about 6 ms to settle alone.
- **Fast start.** The switch holds the reference on bg_out until the first ramp ends, 2.6 to 4.8 us after en rises at the corners and crossings (scratch start-up runs with a 1.3 mA current load). vreg follows it through the error amplifier, and 22 us after en it is within 0.04 to 1.14 mV of its operating point (1.02 and 1.14 mV at ss_125C_1v71 and ff_125C_1v71, against 0.35 and 0.52 mV before the wider pair and the slower filters).
- **pgood.** The second ramp raises pgood 1.8 to 4.0 us after vreg has settled, 3.8 to 7.1 us after en rises at every corner and crossing. The logic gives up after 20 us. pgood is a timer and does not watch vreg itself, so it relies on the bandgap having started, which the operating point and the start-up run check at every corner, and on vdd having settled before en rises: the start-up run's supply is at its value from the start, and in the IP rst_n is held low until vdd has settled (README, Ports).

## Bench

`benches/vreg/vreg.py` (decks beside it, measurements in `lahfwd/vreg.py`, tests in `tests/test_vreg.py`) runs at every corner:

- level: .op at 0.7, 1.3 and 2.0 mA with 1 pF; level_v is the one farthest from 1.50 V (row vreg_level). The bench fails if pgood is not high at the operating point.
- line regulation over the corner's supply +-5% (.dc, 1.3 mA).
- supply ripple: .ac of |vreg/vdd| from 10 kHz to 100 MHz with a current source at 0.9 and at 1.9 mA and 1 pF (the ring's mean current and switched capacitance), the larger of the two at 0.3, 1, 2, 5, 10, 20 and 50 MHz and the worst from 10 kHz to 50 MHz.
- noise: .noise of vreg (default solver) at both loads, the worst density from 100 kHz to 25 MHz, and the densities at 1 and 10 MHz.
- load step: 0 to 2.5 mA in 10 ns and back, with 1 pF; the first excursion (droop and lift), the overshoot past the settled level, and ringing, the lobes after the first that pass a tenth of the first excursion.
- start-up: every node at zero (uic), the supply at its value, en rising at 1 us through 1 kOhm with a 1 ns edge, a resistor drawing 1.3 mA at 1.50 V. settle_us is the time after en at which vreg last entered 1.5 mV of its operating point (taken in the same deck with en held high), pgood_us the time to pgood's rise, settle_margin_us their difference (row vreg_settle). A vreg that has not settled by the end of the 22 us run prints settled = 0 with the run's length as settle_us, a lower bound.
- power: the supply current less the 1.3 mA load, times vdd.

It took 6 to 7 s a corner (its own wall time on stderr) and 7.1 to 7.8 s under signoff sim.

The planted fault `tests/faults/vreg_delta_vbe.patch` leaves out seven of the eight Q8 units. With it the bench at tt_027C_1v80 gave level_v = 1.0969 V (vreg_level missed) and settle_margin_us = -15.8 (vreg_settle missed), against 1.5020 V and 3.03 us without it. In the clean-clone CI run at 7711fa3 the faults check did not count it as caught: at ss_125C_1v71 pgood never rose in the start-up run, because the broken core keeps the start-up kick on and the kick holds the timer reset, and the bench stopped on that instead of printing its figures, so vreg_level got no value there. A pgood that never rises is now a measured outcome (`pgood_rose = 0`, `lahfwd/vreg.py` pgood_time with its tests): the bench prints every other figure and withholds settle_margin_us, so vreg_settle fails with no value. Run on a patched copy with `signoff sim signoff/lahfwd.toml vreg --corner ss_125C_1v71`, the fault gave level_v = 1.1049 V (vreg_level missed) and no settle margin (vreg_settle not measured), and the clean tree 1.48863 V and 3.61 us.

## Results

`signoff sim signoff/lahfwd.toml vreg --corner C -j 1` at the three corners and `signoff sim benches/crossings/corners.toml vreg --corner C --samples 0 -j 1` at the four crossings, on the cells and bench of 0d7f504, schematic, wire_scale = 1 (runs in /tmp/vregnoise/c2).

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rc_low | ff_n40C_1v89_rc_high |
|---|---|---|---|---|---|---|---|
| level_v (row 1.455 to 1.545) | 1.5019 | 1.4886 | 1.4946 | 1.4945 | 1.4872 | 1.4823 | 1.4942 |
| level at 0.7, 2.0 mA (V) | 1.5019, 1.5018 | 1.4889, 1.4886 | 1.4947, 1.4946 | 1.4952, 1.4945 | 1.4874, 1.4872 | 1.4826, 1.4823 | 1.4942, 1.4942 |
| line_mv_per_v (+-5%) | 7.8 | 135.3 | 3.7 | 32.3 | 220.7 | 160.2 | 3.7 |
| ripple at 0.3, 1, 2 MHz | 0.013, 0.030, 0.056 | 0.020, 0.053, 0.094 | 0.010, 0.016, 0.028 | 0.034, 0.045, 0.068 | 0.016, 0.039, 0.072 | 0.018, 0.036, 0.065 | 0.010, 0.021, 0.039 |
| ripple at 5, 10, 20, 50 MHz | 0.108, 0.138, 0.145, 0.134 | 0.155, 0.177, 0.175, 0.160 | 0.059, 0.089, 0.106, 0.102 | 0.115, 0.140, 0.144, 0.134 | 0.143, 0.188, 0.203, 0.189 | 0.128, 0.170, 0.180, 0.166 | 0.076, 0.098, 0.104, 0.096 |
| ripple_worst (target 0.26), at MHz | 0.145, 19 | 0.178, 13 | 0.107, 25 | 0.144, 17 | 0.203, 21 | 0.181, 18 | 0.104, 19 |
| ripple_worst x 1.27 (estimate of ring_supply_ripple) | 0.185 | 0.226 | 0.136 | 0.183 | 0.257 | 0.230 | 0.132 |
| noise_nv, worst 0.1 to 25 MHz, at 100 kHz (target 5) | 4.18 | **5.38** | 3.28 | 3.26 | 4.88 | 4.86 | 3.51 |
| noise at 1, 10 MHz (nV/sqrt(Hz)) | 3.85, 2.00 | 4.94, 2.00 | 2.91, 2.03 | 2.99, 1.50 | 4.39, 2.44 | 4.40, 2.48 | 3.25, 1.69 |
| step droop, lift (mV) | 136, 122 | 173, 150 | 105, 95 | 107, 96 | 160, 138 | 160, 138 | 112, 102 |
| step overshoot (mV), ringing | 2.26, 0 | 2.11, 0 | 2.33, 0 | 1.78, 0 | 2.28, 0 | 2.47, 0 | 2.07, 0 |
| settle_us | 2.24 | 3.50 | 1.36 | 3.29 | 2.32 | 2.44 | 2.47 |
| pgood_us | 5.23 | 7.11 | 3.84 | 6.42 | 4.39 | 4.28 | 6.41 |
| settle_margin_us (row at least 0) | 2.99 | 3.61 | 2.48 | 3.12 | 2.07 | 1.84 | 3.94 |
| vreg off its operating point at 22 us (mV) | 0.18 | 1.02 | 0.10 | 0.04 | 1.14 | 0.49 | 0.22 |
| power_mw (target 1) | 0.724 | 0.715 | 0.809 | 0.623 | 0.988 | 0.976 | 0.613 |

vreg_level and vreg_settle hold at every corner and crossing, and the ripple and power targets hold with it. The ripple is worst from 13 to 25 MHz, where the follower's drain conductance sets it. The noise target of 5 nV/sqrt(Hz) holds at every condition except ss_125C_1v71, where it is missed by 1.08 times at 100 kHz (see Noise). No load step rings, and the largest overshoot past the settled level is 2.5 mV. The line figure at the three hot 1.71 V conditions grew from 78 to 108 mV/V to 135 to 221 mV/V: at the sweep's 1.62 V end the wider pair's source sits about 50 mV higher and its drains come close to it. From 1.71 V up the slope is unchanged.

## Noise

The contributions of `.noise` at 100 kHz (default solver, 0.9 mA load, schematic, scratch decks in /tmp/vregnoise/sc on the bench's ss_125C_1v71 header) on the cells of 7881ee4, 6.04 nV/sqrt(Hz) in all:

| source | nV/sqrt(Hz) a device | flicker, thermal |
|---|---|---|
| first-stage pair (xmea_inp, xmea_inn) | 3.50, 3.49 | 0.88, 3.39 |
| second-stage pair (xmeb_inp, xmeb_inn) | 1.63, 1.66 | 0.16, 1.64 |
| second-stage mirror (xmeb_load_d, xmeb_load_m) | 1.09, 1.10 | 0.67, 0.87 |
| first-stage load resistors (xrea_ref, xrea_fb) | 0.91, 0.92 | thermal |
| reference filter (xrf0 to xrf9) | 0.36 to 0.44 each, 1.2 together | thermal |
| bandgap amplifier pair and loads | 0.49, 0.50 and 0.25, 0.27 | mostly thermal |

The noise from 100 kHz up is thermal. The first pair sets it (24.5 of 36.5 nV^2/Hz), and its flicker is only 1.5 of that. A diode-connected device at 136 uA and 125 C gave 3.42 nV/sqrt(Hz) for 400 um of nfet_01v8_lvt at 0.35 um, 3.17 for 1200 um and 3.13 for 1600 um, and 3.4 to 3.6 at 0.15 to 2 um long, so length does not help. The kit's model puts the thermal current at about 1.7 times 2qI in weak inversion, which leaves current as the only lever. nfet_01v8 is worse (4.5 nV/sqrt(Hz) at 1600 by 2 um, flicker). The bias currents follow delta-VBE over R1, so at the high resistor corner the pair gets 136 uA a side at 125 C and at the low corner 186 uA, and the power target is set at ff_125C_1v71 while the noise is worst at ss_125C_1v71.

Attempts (noise at ss_125C_1v71 unless stated):

- **1. Gate area, filters.** The pair at 1200 um and the bias filter at 4 MOhm (12 kHz): 5.72, and 5.17 at ff_125C_1v71 (scratch .noise on the schematic, /tmp/vregnoise/sc). The wider pair alone made the bandgap amplifier's share at ff_125C_1v71 grow from 0.6 to 1.9 nV/sqrt(Hz) a device through the 50 kHz bias filter, which the 12 kHz filter removed. The reference filter at 16 MOhm gave little (6.04 to 6.01 alone). Kept, short of the target.
- **2. Second stage and bias.** Attempt 1 with the second stage at four reference currents and twice the gate capacitor, the bleed at 18 uA and the pair at 22 reference currents (loads 2.7 kOhm): 5.27 (scratch .noise), 0.965 mW at ff_125C_1v71. With the pair at 1600 um and the reference filter at 16 MOhm, the bench at every condition (schematic, /tmp/vregnoise/c1c) gave 5.21, but the bleed at 18 uA rings at ff_n40C_1v89 after the step back to no load and the overshoot grew to 10 to 16 mV. Dropped for the ringing; the bleed stays at 48 uA.
- **3. More filter capacitance.** Attempt 2 with twice the reference filter capacitor (four more stacked footprints), the pair at 23 reference currents and the bleed at 12 uA: 4.93 at ss_125C_1v71, 4.36 and 4.37 at the two hot crossings (bench, schematic, /tmp/vregnoise/a5b). The bench missed vreg_settle at every condition (vreg 2.7 to 22 mV off at 22 us, the bandgap not settled with 119 pF on it when the fast start ends), rang after every load step, and took 0.984 mW. Dropped.
- **Kept.** Attempt 1 with the reference filter at 16 MOhm, the second stage at four reference currents and twice the gate capacitor, the pair at 120 uA a side and the bleed at 48 uA (0d7f504): 5.38 at ss_125C_1v71, 4.88 and 4.86 at the two hot crossings, every other figure held (table above). 5 nV/sqrt(Hz) is missed at ss_125C_1v71.

## Problems met

- **Bandgap amplifier in triode at -40 C.** With regular-threshold pfet loads of 4 by 2 um the loads took 1.37 V at tt and -40 C, the pair's drains sat 25 mV above its tail, and the core ran at the rail (1.73 V at bg_out). Fixed with low-threshold loads and a low-threshold output device at the loads' current density.
- **Timer run out by the start-up.** The first timer charged from a copy of the bandgap's output current, which the start-up overshoot multiplied, so the fast start ended 0.3 us after en and vreg stalled at 0.88 V with the reference on the slow filter. Fixed with RC ramps from vdd, the first held reset while the kick is on.
- **Fast start ending before the bandgap settled.** The bandgap rang for 3 us with the filter capacitor on its output, so the switch opened 1.7 to 2.5 mV from the final value, which the filter then took milliseconds to remove (settle_us 14 us at ff_n40C_1v89, not settled at ss_125C_1v71). Fixed with the 2.8 kOhm damping resistor in the fast path and the amplifier's tail from the core.
- **Line regulation of 87 mV/V at tt.** The bandgap amplifier's tail came from a resistor to vdd, so its loads ran at another current density than the output device, and the systematic offset followed vdd. Fixed with the tail copied from the core (7.4 mV/V at tt).
- **A zero-current balance in the operating point.** With signoff's ngbehavior=hsa, .op at ff_n40C_1v89_rc_high settled with both core branches carrying almost nothing (bg_x = 0.662 V held up by Rb, bg_a and bg_b equal within 0.4 mV), vreg at 1.096 V, while a transient from zero started properly. The amplifier balanced there on its own small offset, and bg_x was high enough to release the kick. Fixed by the 3% narrower output-side load, which needs bg_b above bg_a by about 1 mV to balance, so the zero-current state pulls the output device on. Its PTAT part was trimmed out with R2.
- **Error amplifier noise of 93 nV/sqrt(Hz).** Two causes: the kit's w is a device's whole width, so w=10 nf=10 was 10 um of 1 um fingers, not 100 um; and nfet_01v8's flicker. Diode-connected single devices at 120 uA (scratch .noise runs, not kept) gave at 100 kHz, tt and ss_125C_1v71: nfet_01v8 10 um x 20 at 0.5 um long 12.7 and 13.8 nV/sqrt(Hz); nfet_01v8_lvt the same 3.2 and 4.2; pfet_01v8_lvt 4.8 and 5.3; nfet_03v3_nvt of 400 um at 150 uA 0.6 and 0.7. Fixed with twenty 10 um low-threshold devices a side, the bandgap amplifier moved from the middles of R2 onto bg_a and bg_b (half the noise gain to bg_out), and the filter resistor doubled to 4 MOhm: 5.0 to 8.5 nV/sqrt(Hz).
- **Bandgap noise through the bias mirrors.** Doubling the filter resistor again left the bandgap amplifier's share at ss_125C_1v71 at 1.6 nV/sqrt(Hz) a device: its noise rode on bg_gate into the copy that biases the error amplifier, and reached vreg through the second stage's tail. Fixed with the 50 kHz low-pass on the mirrors' gate line, shorted during the fast start so that it does not slow the start-up (0.5 nV/sqrt(Hz) a device). With forty 10 by 0.35 um devices a side in the first stage and the second stage at 24 uA, noise came to 3.8 to 6.0 nV/sqrt(Hz).
- **Ripple peaking from a faster loop.** The second stage at twice the current raised the loop's crossover, and |vreg/vdd| peaked at 0.247 near 25 MHz at ff_125C_1v71 with 9 mV of overshoot after a load step. Fixed with twice the gate capacitor (0.211, 2.2 mV).

## Open

- **Noise.** 5.38 nV/sqrt(Hz) at 100 kHz at ss_125C_1v71 against 5 (see Noise, three attempts recorded). The first pair gives 21 of its 29 nV^2/Hz (20.5 of it thermal), and the rest of the first stage, the second stage and the filters 8. Meeting it needs about 25% more pair current at the high resistor corner, which the 1 mW target does not leave at the low corner (0.988 mW at ff_125C_1v71), a lower bleed that does not ring at no load, or more reference filter capacitance with a fast start that still settles the bandgap. A pair current that does not follow the resistor corner would give the most. The native nfet's noise in the kit's model is far under 2qI (0.85 nV/sqrt(Hz) at 136 uA), but it cannot be the input pair with its inputs at 1.50 V from 1.71 V. Not done.
- **Line regulation at the 1.71 V corners.** The bandgap's output device has 0.21 V at 1.71 V and 0.14 V at 1.62 V, the -5% end of the line sweep and below the specification's supply range, where vreg drops (135 to 221 mV/V over the sweep at 0d7f504, 78 to 108 at 7881ee4, whose narrower pair left its drains more room). From 1.71 to 1.80 V the slope is 33 to 52 mV/V at ss_125C_1v71, ff_125C_1v71 and ss_125C_1v71_rc_low (scratch .op at both supplies, schematic, 0d7f504), which is 0.03 to 0.05 of vdd at DC, well under the ripple target.
- **Disabled level.** With en low the follower's gate is held at vss, but a native device still conducts at vgs = 0, so vreg rests near 0.45 V with a 1.3 mA load rather than at 0.
- **Load steps.** A step from no load to 2.5 mA in 10 ns drops vreg by 106 to 175 mV, the follower's gate-source voltage from the 48 uA bleed to 2.5 mA, and it recovers in about 1 us without ringing. The ring's own current changes are smaller.
- **The ring's start in the benches.** A bench that starts the ring from an operating point holds one ring node low (`.ic v(xvco.ring1)=0`), and the stage that drives that node fights the hold: at tt_027C_1v80, band 4 at 0.50 VDD, the ring draws 2.19 mA from vreg at the operating point against 1.35 mA running, and the follower 2.25 mA against 1.44 mA. When the run starts the load falls by about 0.8 mA, the follower's gate-source voltage falls with it, and vreg rises by about 11 mV within 3 ns (1.5093 to 1.5200 V) with the follower's gate unchanged (1.4714 V); the error amplifier takes it back over some 150 ns (1.5023 V at 139 ns), as after any load step of that size. Doubling the load capacitor to 59.4 pF left the rise and its recovery the same to 1 mV, as a DC step would. Held at 0.1 to 0.5 V the ring draws 2.16 to 1.99 mA at the operating point, at 0.75 V 0.25 mA, and held high (1.2 or 1.5 V) 0.17 mA, a step of the other sign, so the running current lies on the steep part between 0.5 and 0.75 V, where one fixed hold level would not follow the corners (scratch runs of the loop bench's tuning deck with 0 V meters on the follower's drain and vcobuf's vreg port, not kept). In the IP the ring runs without a break once vreg is up, so this is the benches' start and not the IP's behaviour, but every bench that reads the ring open-loop waits for it (110 ns in the fit and the loop bench's tuning, about 145 ns before the ten cycles' hold corrections), which is most of the regulated IP's extra run time (doc/notes/loop.md, CI on the regulated IP). A hold whose operating point draws the running current would remove most of that wait; it is not built.
- **Not simulated.** Mismatch (the amplifiers' random offsets move the level), the pnp's process spread, and a layout.
