# Ring regulator design notes

The regulator (`cells/vreg.spice`) makes vreg = 1.50 V for the ring and vcobuf's first stage from a bandgap of its own. It takes nothing from the IP's bias block. The bandgap's output is filtered to about 330 Hz, an error amplifier compares vreg with the filtered reference, and a native-threshold nfet follower carries the ring's current from vdd. A start timer shorts the filter resistor while the reference charges and raises pgood once vreg has followed it.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| en | in | bias_en; high from the logic's reset release on |
| vreg | out | 1.50 V, 0.7 to 2.0 mA, holds the 30 pF load capacitor |
| pgood | out | CMOS 0 to vdd, low while en is low, high once vreg has settled |

## Design

- **Bandgap.** A Kuijk core: Q1 and eight repeated Q8 units of sky130_fd_pr__pnp_05v5_W3p40L3p40, R1 across the delta-VBE (about 5 uA a branch at 27 C), R2 on each branch, all res_high_po at 1.41 um. A divider Ra over Rb between bg_out and the core's top lifts the 1.2 V class level to 1.50 V, and R2 sets the PTAT share so that the level is flat over -40 to 125 C (1.4919 to 1.5022 V at tt with nominal resistors, a .dc sweep of temperature on the schematic). The pnp's model sits outside the kit's process corners, so ss and ff move the core only through temperature; the resistor corner and temperature are the spread that is simulated, and the bandgap's process spread is not.
- **Bandgap amplifier.** A five-transistor amplifier with a low-threshold pair on bg_a and bg_b, its tail copied from the core's own current, driving a low-threshold pfet at the loads' current density (Miller compensated). The output-side load is 3% narrower than the diode side, which gives about 1 mV of offset of a known sign (see Problems met).
- **Start-up.** While bg_x is below about 0.6 V a weak kick pulls the output device's gate down. The regulator's own bias (error amplifier, bleed) is a copy of the bandgap's output current, so nothing runs before the core. The copy reaches the mirrors through a 1 MOhm and 3.2 pF low-pass (50 kHz), which the fast start shorts.
- **Filter and fast start.** 8 MOhm (ten 800 um segments of 0.35 um res_high_po) into 59 pF. A pfet switch with a 2.8 kOhm series resistor shorts the filter resistor until the start timer runs out; the resistor puts a zero on the bandgap's loop while the filter capacitor hangs on its output.
- **Error amplifier.** A first stage of two low-threshold nfets of 400 um (forty 10 by 0.35 um devices) at 120 uA a side with 3 kOhm resistor loads, then a 24 uA stage with a pfet mirror that drives the follower's gate and its 59 pF compensation capacitor to vss. The gate capacitor is the dominant pole, and it holds the gate against vdd.
- **Pass device.** sky130_fd_pr__nfet_03v3_nvt, 160 devices of 10 by 0.5 um, with a 48 uA bleed so that it stays on with no load.
- **Load capacitor.** 30 pF on vreg.
- **Start timer and pgood.** Two RC ramps from vdd (1 MOhm each) in series. The first (7 pF) is held reset while the kick is on and ends the fast start; the second (3.5 pF) starts there and raises pgood. Nothing in the timer draws current once both ramps have charged.

## Choices

- **Pass device.** The supply reaches vreg through the follower's drain conductance only, so the worst |vreg/vdd| from 10 kHz to 50 MHz is 0.11 to 0.21 (table below) with a 30 pF load. A pfet in triode at 0.21 V of headroom would need 250 to 500 pF for 0.26. The native threshold keeps the gate under vdd: at ss_n40C_1v71 the 1600 um follower needs 1.62 V on its gate at 2.5 mA with its source at 1.50 V (400 um would need 1.69 V), which leaves the driving pfet 90 mV.
- **Level.** 1.50 V design, trimmed by R2 (PTAT share) and Rb (scale). Over corners and crossings the level sits at 1.4824 to 1.5020 V at 0.7 to 2.0 mA.
- **Capacitors.** Every large capacitor is cap_mim_m3_2 stacked over cap_mim_m3_1 on one footprint of 86 by 86 um (29.7 pF a footprint). The load capacitor is 29.7 pF on 7400 um2, the gate capacitor 59.4 pF on 14800 um2 and the filter the same. With the timer (5400 um2), the bias filter (1600 um2, one layer) and the bandgap's own (500 um2) the regulator holds about 44500 um2 of MIM.
- **Filter corner.** 330 Hz (8 MOhm, 59 pF), so that the bandgap's noise (a few hundred nV/sqrt(Hz) at its output) reaches vreg at under 1 nV/sqrt(Hz) from 100 kHz on. The filter would take about 3 ms to settle alone.
- **Fast start.** The switch holds the reference on bg_out until the first ramp ends, 2.6 to 4.8 us after en rises at the corners and crossings (scratch start-up runs with a 1.3 mA current load). vreg follows it through the error amplifier, and 22 us after en it is within 0.04 to 0.52 mV of its operating point.
- **pgood.** The second ramp raises pgood 1.8 to 4.0 us after vreg has settled, 3.8 to 7.1 us after en rises at every corner and crossing. The logic gives up after 20 us. pgood is a timer and does not watch vreg itself, so it relies on the bandgap having started, which the operating point and the start-up run check at every corner.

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

The planted fault `tests/faults/vreg_delta_vbe.patch` leaves out seven of the eight Q8 units. With it the bench at tt_027C_1v80 gave level_v = 1.0969 V (vreg_level missed) and settle_margin_us = -15.8 (vreg_settle missed), against 1.5020 V and 3.03 us without it.

## Results

`signoff sim signoff/lahfwd.toml vreg --corner C -j 1` at the three corners and `signoff sim benches/crossings/corners.toml vreg --corner C --samples 0 -j 1` at the four crossings, on the cells and bench of 7881ee4, schematic, wire_scale = 1.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rc_low | ff_n40C_1v89_rc_high |
|---|---|---|---|---|---|---|---|
| level_v (row 1.455 to 1.545) | 1.5020 | 1.4886 | 1.4946 | 1.4949 | 1.4873 | 1.4824 | 1.4942 |
| level at 0.7, 2.0 mA (V) | 1.5020, 1.5019 | 1.4888, 1.4886 | 1.4947, 1.4946 | 1.4953, 1.4949 | 1.4874, 1.4873 | 1.4826, 1.4824 | 1.4943, 1.4942 |
| line_mv_per_v (+-5%) | 7.2 | 78.3 | 3.9 | 26.5 | 107.7 | 101.2 | 3.9 |
| ripple at 0.3, 1, 2 MHz | 0.010, 0.030, 0.056 | 0.016, 0.050, 0.091 | 0.006, 0.015, 0.029 | 0.023, 0.039, 0.065 | 0.011, 0.034, 0.066 | 0.011, 0.032, 0.060 | 0.008, 0.022, 0.042 |
| ripple at 5, 10, 20, 50 MHz | 0.109, 0.140, 0.150, 0.141 | 0.155, 0.179, 0.181, 0.165 | 0.063, 0.094, 0.111, 0.108 | 0.115, 0.141, 0.148, 0.140 | 0.137, 0.189, 0.210, 0.198 | 0.124, 0.171, 0.187, 0.175 | 0.080, 0.101, 0.108, 0.101 |
| ripple_worst (target 0.26), at MHz | 0.150, 21 | 0.182, 14 | 0.113, 28 | 0.148, 20 | 0.211, 24 | 0.187, 20 | 0.108, 20 |
| ripple_worst x 1.27 (estimate of ring_supply_ripple) | 0.191 | 0.231 | 0.143 | 0.188 | 0.268 | 0.238 | 0.137 |
| noise_nv, worst 0.1 to 25 MHz, at 100 kHz (target 5) | 4.78 | **6.04** | 3.87 | 3.78 | **5.54** | **5.61** | 3.97 |
| noise at 1, 10 MHz (nV/sqrt(Hz)) | 4.23, 2.19 | 5.47, 2.26 | 3.20, 2.15 | 3.30, 1.62 | 4.87, 2.91 | 4.91, 2.91 | 3.54, 1.75 |
| step droop, lift (mV) | 137, 124 | 175, 152 | 106, 97 | 109, 98 | 161, 140 | 161, 141 | 113, 104 |
| step overshoot (mV), ringing | 1.89, 0 | 1.85, 0 | 1.86, 0 | 1.27, 0 | 2.23, 0 | 2.26, 0 | 1.62, 0 |
| settle_us | 2.20 | 3.51 | 1.39 | 2.70 | 2.27 | 2.46 | 2.39 |
| pgood_us | 5.23 | 7.11 | 3.84 | 6.42 | 4.39 | 4.28 | 6.41 |
| settle_margin_us (row at least 0) | 3.03 | 3.60 | 2.45 | 3.72 | 2.12 | 1.82 | 4.02 |
| vreg off its operating point at 22 us (mV) | 0.05 | 0.35 | 0.04 | 0.43 | 0.52 | 0.11 | 0.04 |
| power_mw (target 1) | 0.675 | 0.666 | 0.754 | 0.580 | 0.922 | 0.910 | 0.571 |

vreg_level and vreg_settle hold at every corner and crossing, and the ripple and power targets hold with it. The ripple is worst from 14 to 28 MHz, where the follower's drain conductance sets it. The noise target of 5 nV/sqrt(Hz) holds at tt_027C_1v80, ff_n40C_1v89 and the two cold crossings, and is missed at the three hot conditions by up to 1.21 times, always at 100 kHz (see Open). No load step rings, and the largest overshoot past the settled level is 2.3 mV.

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

- **Noise.** 5.54 to 6.04 nV/sqrt(Hz) at 100 kHz at ss_125C_1v71, ff_125C_1v71 and ss_125C_1v71_rc_low, against 5. At ss_125C_1v71 the first pair gives 4.9 nV/sqrt(Hz), thermal and flicker about equally, then the second stage (2.3) and its loads (1.5), the bandgap (0.7) and the resistors. At 120 uA a side the pair's thermal noise alone is about 3.3 nV/sqrt(Hz) at 125 C. A scratch trial with the pair at 150 uA a side and the bleed cut to 18 uA gave 5.55 nV/sqrt(Hz) at ss_125C_1v71 and 0.997 mW at ff_125C_1v71, so 5 nV/sqrt(Hz) at 125 C needs more than the 1 mW target allows with this bias, which grows with temperature and with the low resistor corner. The native nfet, whose flicker is negligible in the kit's model, cannot be the input pair with its inputs at 1.50 V from 1.71 V: at ss and 125 C its source sits 0.26 V above its gate at a low current density. Not done.
- **Line regulation at the 1.71 V corners.** The bandgap's output device has 0.21 V at 1.71 V and 0.14 V at 1.62 V, the -5% end of the line sweep and below the specification's supply range, where vreg drops by 10 to 15 mV (78 to 108 mV/V over the sweep). From 1.71 to 1.80 V the slope is 30 to 46 mV/V at ss_125C_1v71, ff_125C_1v71 and ss_125C_1v71_rc_low (a scratch .dc), which is 0.03 to 0.05 of vdd at DC, well under the ripple target.
- **Disabled level.** With en low the follower's gate is held at vss, but a native device still conducts at vgs = 0, so vreg rests near 0.45 V with a 1.3 mA load rather than at 0.
- **Load steps.** A step from no load to 2.5 mA in 10 ns drops vreg by 106 to 175 mV, the follower's gate-source voltage from the 48 uA bleed to 2.5 mA, and it recovers in about 1 us without ringing. The ring's own current changes are smaller.
- **Not simulated.** Mismatch (the amplifiers' random offsets move the level), the pnp's process spread, and a layout.
