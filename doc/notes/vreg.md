# Ring regulator design notes

The regulator (`cells/vreg.spice`) makes vreg = 1.50 V for the ring and vcobuf's first stage from a bandgap of its own. It takes nothing from the IP's bias block. The bandgap's output is filtered to about 660 Hz, an error amplifier compares vreg with the filtered reference, and a native-threshold nfet follower carries the ring's current from vdd. A start timer shorts the filter resistor while the reference charges and raises pgood once vreg has followed it.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| en | in | bias_en; high from the logic's reset release on |
| vreg | out | 1.50 V, 0.7 to 2.0 mA, holds the 30 pF load capacitor |
| pgood | out | CMOS 0 to vdd, low while en is low, high once vreg has settled |

## Design

- **Bandgap.** A Kuijk core: Q1 and eight repeated Q8 units of sky130_fd_pr__pnp_05v5_W3p40L3p40, R1 across the delta-VBE (about 5 uA a branch at 27 C), R2 on each branch, all res_high_po at 1.41 um. A divider Ra over Rb between bg_out and the core's top lifts the 1.2 V class level to 1.50 V, and R2 sets the PTAT share so that the level is flat over -40 to 125 C (1.4919 to 1.5022 V at tt with nominal resistors, a .dc sweep of temperature on the schematic). The pnp's model sits outside the kit's process corners, so ss and ff move the core only through temperature; the resistor corner and temperature are the spread that is simulated, and the bandgap's process spread is not.
- **Bandgap amplifier.** A five-transistor amplifier with a low-threshold pair on bg_a and bg_b, its tail copied from the core's own current, driving a low-threshold pfet at the loads' current density (Miller compensated). The output-side load is 3% narrower than the diode side, which gives about 1 mV of offset of a known sign (see Problems met).
- **Start-up.** While bg_x is below about 0.6 V a weak kick pulls the output device's gate down. The regulator's own bias (error amplifier, bleed) is a copy of the bandgap's output current, so nothing runs before the core.
- **Filter and fast start.** 4 MOhm (ten 400 um segments of 0.35 um res_high_po) into 59 pF. A pfet switch with a 2.8 kOhm series resistor shorts the filter resistor until the start timer runs out; the resistor puts a zero on the bandgap's loop while the filter capacitor hangs on its output.
- **Error amplifier.** A first stage of two low-threshold nfets of 200 um (twenty 10 um devices) at 120 uA a side with 3 kOhm resistor loads, then a 12 uA stage with a pfet mirror that drives the follower's gate and its 30 pF compensation capacitor to vss. The gate capacitor is the dominant pole, and it holds the gate against vdd.
- **Pass device.** sky130_fd_pr__nfet_03v3_nvt, 160 devices of 10 by 0.5 um, with a 48 uA bleed so that it stays on with no load.
- **Load capacitor.** 30 pF on vreg.
- **Start timer and pgood.** Two RC ramps from vdd (1 MOhm each) in series. The first (7 pF) is held reset while the kick is on and ends the fast start; the second (3.5 pF) starts there and raises pgood. Nothing in the timer draws current once both ramps have charged.

## Choices

- **Pass device.** The supply reaches vreg through the follower's drain conductance only, so the worst |vreg/vdd| from 10 kHz to 50 MHz is 0.11 to 0.22 (table below) with a 30 pF load. A pfet in triode at 0.21 V of headroom would need 250 to 500 pF for 0.26. The native threshold keeps the gate under vdd: at ss_n40C_1v71 the 1600 um follower needs 1.62 V on its gate at 2.5 mA with its source at 1.50 V (400 um would need 1.69 V), which leaves the driving pfet 90 mV.
- **Level.** 1.50 V design, trimmed by R2 (PTAT share) and Rb (scale). Over corners and crossings the level sits at 1.4825 to 1.5021 V at 0.7 to 2.0 mA.
- **Capacitors.** Every large capacitor is cap_mim_m3_2 stacked over cap_mim_m3_1 on one footprint of 86 by 86 um (29.7 pF a footprint). The load capacitor is 29.7 pF on 7400 um2, the gate capacitor the same, and the filter 59.4 pF on 14800 um2. With the timer (5400 um2) and the bandgap's own (500 um2) the regulator holds about 35000 um2 of MIM.
- **Filter corner.** 660 Hz (4 MOhm, 59 pF), so that the bandgap's noise (a few hundred nV/sqrt(Hz) at its output) reaches vreg at under 2 nV/sqrt(Hz) from 100 kHz on. The filter would take about 2 ms to settle alone.
- **Fast start.** The switch holds the reference on bg_out until the first ramp ends, 2.6 to 4.8 us after en rises at the corners and crossings (scratch start-up runs with a 1.3 mA current load). vreg follows it through the error amplifier, and 22 us after en it is within 0.04 to 0.48 mV of its operating point.
- **pgood.** The second ramp raises pgood 1.9 to 4.2 us after vreg has settled, 3.8 to 7.1 us after en rises at every corner and crossing. The logic gives up after 20 us. pgood is a timer and does not watch vreg itself, so it relies on the bandgap having started, which the operating point and the start-up run check at every corner.

## Bench

`benches/vreg/vreg.py` (decks beside it, measurements in `lahfwd/vreg.py`, tests in `tests/test_vreg.py`) runs at every corner:

- level: .op at 0.7, 1.3 and 2.0 mA with 1 pF; level_v is the one farthest from 1.50 V (row vreg_level). The bench fails if pgood is not high at the operating point.
- line regulation over the corner's supply +-5% (.dc, 1.3 mA).
- supply ripple: .ac of |vreg/vdd| from 10 kHz to 100 MHz with a current source at 0.9 and at 1.9 mA and 1 pF (the ring's mean current and switched capacitance), the larger of the two at 0.3, 1, 2, 5, 10, 20 and 50 MHz and the worst from 10 kHz to 50 MHz.
- noise: .noise of vreg (default solver) at both loads, the worst density from 100 kHz to 25 MHz, and the densities at 1 and 10 MHz.
- load step: 0 to 2.5 mA in 10 ns and back, with 1 pF; the first excursion (droop and lift), the overshoot past the settled level, and ringing, the lobes after the first that pass a tenth of the first excursion.
- start-up: every node at zero (uic), the supply at its value, en rising at 1 us through 1 kOhm with a 1 ns edge, a resistor drawing 1.3 mA at 1.50 V. settle_us is the time after en at which vreg last entered 1.5 mV of its operating point (taken in the same deck with en held high), pgood_us the time to pgood's rise, settle_margin_us their difference (row vreg_settle). A vreg that has not settled by the end of the 22 us run prints settled = 0 with the run's length as settle_us, a lower bound.
- power: the supply current less the 1.3 mA load, times vdd.

It took 5 to 7 s a corner (its own wall time on stderr) and 6.3 to 9.1 s under signoff sim.

The planted fault `tests/faults/vreg_delta_vbe.patch` leaves out seven of the eight Q8 units. With it the bench at tt_027C_1v80 gave level_v = 1.1005 V (vreg_level missed) and settle_margin_us = -15.8 (vreg_settle missed), against 1.5021 V and 3.285 us without it.

## Results

`signoff sim signoff/lahfwd.toml vreg --corner C -j 1` at the three corners and `signoff sim benches/crossings/corners.toml vreg --corner C --samples 0 -j 1` at the four crossings, on the cells and bench of db80577, schematic, wire_scale = 1.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rc_low | ff_n40C_1v89_rc_high |
|---|---|---|---|---|---|---|---|
| level_v (row 1.455 to 1.545) | 1.5021 | 1.4886 | 1.4947 | 1.4949 | 1.4874 | 1.4825 | 1.4942 |
| level at 0.7, 2.0 mA (V) | 1.5021, 1.5020 | 1.4888, 1.4886 | 1.4948, 1.4947 | 1.4953, 1.4949 | 1.4876, 1.4874 | 1.4827, 1.4825 | 1.4943, 1.4942 |
| line_mv_per_v (+-5%) | 7.4 | 69.4 | 4.4 | 23.2 | 80.1 | 92.3 | 4.4 |
| ripple at 0.3, 1, 2 MHz | 0.012, 0.036, 0.067 | 0.019, 0.056, 0.100 | 0.007, 0.019, 0.037 | 0.020, 0.043, 0.076 | 0.014, 0.037, 0.071 | 0.014, 0.036, 0.068 | 0.010, 0.028, 0.051 |
| ripple at 5, 10, 20, 50 MHz | 0.120, 0.143, 0.153, 0.148 | 0.158, 0.179, 0.184, 0.173 | 0.076, 0.101, 0.115, 0.116 | 0.127, 0.143, 0.150, 0.147 | 0.145, 0.193, 0.214, 0.207 | 0.133, 0.173, 0.189, 0.183 | 0.090, 0.104, 0.111, 0.108 |
| ripple_worst (target 0.26), at MHz | 0.153, 25 | 0.184, 19 | 0.118, 33 | 0.150, 27 | 0.215, 27 | 0.190, 27 | 0.111, 25 |
| ripple_worst x 1.27 (estimate of ring_supply_ripple) | 0.195 | 0.233 | 0.149 | 0.191 | 0.274 | 0.241 | 0.141 |
| noise_nv, worst 0.1 to 25 MHz (target 5), at 100 kHz | **6.41** | **8.07** | **5.47** | **5.02** | **8.46** | **8.35** | **5.20** |
| noise at 1, 10 MHz (nV/sqrt(Hz)) | 5.18, 2.73 | 6.93, 2.63 | 3.97, 2.76 | 4.04, 2.07 | 6.82, 3.56 | 6.50, 3.43 | 4.28, 2.12 |
| step droop, lift (mV) | 139, 127 | 176, 154 | 108, 99 | 111, 100 | 164, 143 | 164, 144 | 115, 106 |
| step overshoot (mV), ringing | 1.33, 0 | 1.40, 0 | 1.23, 0 | 0.68, 0 | 1.81, 0 | 1.66, 0 | 1.08, 0 |
| settle_us | 1.94 | 3.28 | 1.43 | 3.22 | 2.12 | 2.37 | 2.23 |
| pgood_us | 5.23 | 7.11 | 3.84 | 6.40 | 4.39 | 4.27 | 6.41 |
| settle_margin_us (row at least 0) | 3.29 | 3.83 | 2.40 | 3.19 | 2.27 | 1.91 | 4.18 |
| vreg off its operating point at 22 us (mV) | 0.05 | 0.14 | 0.05 | 0.04 | 0.22 | 0.48 | 0.04 |
| power_mw (target 1) | 0.651 | 0.643 | 0.728 | 0.560 | 0.890 | 0.878 | 0.551 |

vreg_level and vreg_settle hold at every corner and crossing, and the ripple and power targets hold with it. The ripple is worst from 10 to 30 MHz, where the follower's drain conductance sets it. The noise target of 5 nV/sqrt(Hz) is missed at every corner and crossing but ss_n40C_1v71 by up to 1.7 times, always at 100 kHz (see below). No load step rings, and the largest overshoot past the settled level is 1.8 mV.

## Problems met

- **Bandgap amplifier in triode at -40 C.** With regular-threshold pfet loads of 4 by 2 um the loads took 1.37 V at tt and -40 C, the pair's drains sat 25 mV above its tail, and the core ran at the rail (1.73 V at bg_out). Fixed with low-threshold loads and a low-threshold output device at the loads' current density.
- **Timer run out by the start-up.** The first timer charged from a copy of the bandgap's output current, which the start-up overshoot multiplied, so the fast start ended 0.3 us after en and vreg stalled at 0.88 V with the reference on the slow filter. Fixed with RC ramps from vdd, the first held reset while the kick is on.
- **Fast start ending before the bandgap settled.** The bandgap rang for 3 us with the filter capacitor on its output, so the switch opened 1.7 to 2.5 mV from the final value, which the filter then took milliseconds to remove (settle_us 14 us at ff_n40C_1v89, not settled at ss_125C_1v71). Fixed with the 2.8 kOhm damping resistor in the fast path and the amplifier's tail from the core.
- **Line regulation of 87 mV/V at tt.** The bandgap amplifier's tail came from a resistor to vdd, so its loads ran at another current density than the output device, and the systematic offset followed vdd. Fixed with the tail copied from the core (7.4 mV/V at tt).
- **A zero-current balance in the operating point.** With signoff's ngbehavior=hsa, .op at ff_n40C_1v89_rc_high settled with both core branches carrying almost nothing (bg_x = 0.662 V held up by Rb, bg_a and bg_b equal within 0.4 mV), vreg at 1.096 V, while a transient from zero started properly. The amplifier balanced there on its own small offset, and bg_x was high enough to release the kick. Fixed by the 3% narrower output-side load, which needs bg_b above bg_a by about 1 mV to balance, so the zero-current state pulls the output device on. Its PTAT part was trimmed out with R2.
- **Error amplifier noise of 93 nV/sqrt(Hz).** Two causes: the kit's w is a device's whole width, so w=10 nf=10 was 10 um of 1 um fingers, not 100 um; and nfet_01v8's flicker. Diode-connected single devices at 120 uA (scratch .noise runs, not kept) gave at 100 kHz, tt and ss_125C_1v71: nfet_01v8 10 um x 20 at 0.5 um long 12.7 and 13.8 nV/sqrt(Hz); nfet_01v8_lvt the same 3.2 and 4.2; pfet_01v8_lvt 4.8 and 5.3; nfet_03v3_nvt of 400 um at 150 uA 0.6 and 0.7. Fixed with twenty 10 um low-threshold devices a side, the bandgap amplifier moved from the middles of R2 onto bg_a and bg_b (half the noise gain to bg_out), and the filter resistor doubled to 4 MOhm.

## Open

- **Noise.** 5.0 to 8.5 nV/sqrt(Hz) at 100 kHz against 5. The error amplifier's first pair gives 4.3 (tt) to 5.6 nV/sqrt(Hz) (ss_125C_1v71), thermal and flicker about equally at 125 C, then its second stage (2.6 to 3.4), the bandgap through the filter (1.8 to 2.5) and the second stage's loads. At 120 uA a side the pair alone cannot get under about 3.3 nV/sqrt(Hz) at 125 C; 5 nV/sqrt(Hz) there needs about twice the pair current, which takes the regulator to about 1.4 mW at ff_125C_1v71. The native nfet, whose flicker is negligible in the kit's model, cannot be the input pair with its inputs at 1.50 V from 1.71 V: at ss and 125 C its source sits 0.26 V above its gate at a low current density. Not done.
- **Line regulation at 1.62 V.** At the 1.71 V corners the -5% end of the line sweep is 1.62 V, below the specification's supply range, where the bandgap's output device has 0.14 V and drops out by 8 mV (69 to 92 mV/V over the sweep). Within 1.71 to 1.89 V it does not.
- **Disabled level.** With en low the follower's gate is held at vss, but a native device still conducts at vgs = 0, so vreg rests near 0.45 V with a 1.3 mA load rather than at 0.
- **Load steps.** A step from no load to 2.5 mA in 10 ns drops vreg by 108 to 176 mV, the follower's gate-source voltage from the 48 uA bleed to 2.5 mA, and it recovers in about 1 us without ringing. The ring's own current changes are smaller.
- **Not simulated.** Mismatch (the amplifiers' random offsets move the level), the pnp's process spread, and a layout.
