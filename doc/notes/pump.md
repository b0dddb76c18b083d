# Pump, detector, filter and bias notes

The bias forces 0.1 VDD from its resistor ladder across Rref, four ladder segments of res_high_po, and sources that current as iref. The pump mirrors iref through two parallel legs into its up diode, so Icp is (4 + code) times iref and Icp x R1 follows VDD alone. The down sinks take their gate from a diode that a transconductance amplifier trims until the replica node sits at vctrl. Off currents are steered into the replica node rather than switched off, so the sources stay in saturation between pulses.

The beta multiplier starts through a kick device that pulls pb towards vss while nb is low. A sense device on nb pulls the kick gate down once the multiplier runs, so the kick is off in operation.

The detector is built from two dynamic stages with static keepers. Its reset loop is three gates and a res_high_po delay, which sets the minimum pulse. Both inputs pass through the same four-inverter buffer before the dynamic stages.

The pump has no freeze of its own. Every current group, main and replica, follows the code (icp2 to icp0), and the frz pin drives no device. The logic holds the detector in reset whenever it freezes the pump, so up and dn stay low and the main currents flow into the replica node as they do between pulses, while the preset holds vctrl. The main sources keep their gate bias through CLOSE, HOLD and a loss of reference, and the first reference edge after the release meets them at their full current. This relies on the detector reset being asserted in every state that asserts frz, including the loss-of-reference flag.

## Pump bench

The bench (benches/pump/pump.py) runs at each corner with the cells on the schematic, with junction areas and estimated wire loads. It chains these runs:

- Two bias start-ups with the pump frozen and preset, as in the BIAS state: vdd ramping over 1 us with bias_en high, and bias_en rising at 1 us with vdd up. Both start from rest (uic). The kick gate and ibop are read over the last 0.5 us of 4 us.
- The ring and its buffer on the regulator, with vctrl and the band bits driven through 1 kOhm, give the lock band for N = 24 by binary search at 0.50 VDD and Kvco from 0.40 and 0.60 VDD. The pump code is the trim's choice from that Kvco (the loop bench's rule). The bench has its own ring deck, the same ring and loads as its ripple run, because the shared tuning deck of lahfwd/ring.py found no operating point at ff_n40C_1v89.
- The detector and pump with vctrl held by a voltage source at four points from 0.45 V to VDD - 0.45 V. ref_in comes through 50 Ohm with 1 ns edges and fb from the retiming mux in bypass, driven through its own output stage. Three reference cycles are run: aligned, fb 1 ns late and fb 1 ns early. The late and early cycles give the up and down currents, and the aligned cycle's net charge over their mean is the static phase error, corrected for the few ps that the aligned edges miss by.
- The detector, pump, filter and running ring on the regulator with vctrl free, started at the lock vctrl with fb placed at the static phase error that the held runs give at the lock vctrl, less the skew that their aligned cycle missed by. The 50 MHz component of vctrl over one reference cycle gives the spur as 20 log10(Kvco x Vripple / (2 fref)). vctrl is first replaced by its moving mean over one period of the locked ring (1/(24 x 50 MHz)), which takes out the ring's own kick on vctrl, and the amplitude is divided by that mean's gain at 50 MHz (0.9971). A straight-line drift through the span's two ends is removed.

Holding vctrl with a source is fair because the filter's 49 pF moves by well under 0.1 mV a cycle in lock, and the held node then makes the pump's own charge readable as the source's current. The ripple that the hold removes is measured in the last run.

The design value of ibop (2.04 uA) is the typical figure of this bench, half a beta unit. It is typed into the bench, because benches share no results. The design value of Icp is (4 + code) x 0.1 VDD / Rref with Rref taken from one segment measured at the corner, because Icp is meant to follow the resistor, not to hold 5 uA.

The ring decks wire the regulator as the IP does: the bench's vdd into the regulator's vdd, vreg into the vco's vdd and vcobuf's vreg port, with en on bias_en (high) and the IP's 20 fF of wire on vreg. Every ring run starts from its own operating point, which starts the bandgap at the three corners with no .nodeset. The bench reads vreg over each measured window (the tuning runs from 5 ns, the ripple run's cycle) and fails the run if it leaves 1.35 to 1.65 V, the 1.50 V design level 10% either way, so a regulator left in its zero state cannot pass as a slow ring. The ripple run's mean is printed as vreg_v. The window is wider than the vreg_level row, because that row belongs to the regulator bench, and a mismatch sample's own level (1.390 to 1.555 V in the runs below) is part of that sample.

A mismatch sample (signoff's header turns the kit's mismatch switch on) runs the ring's gain, the code, the held charges and the ripple run with its own devices, so its spur comes from its own lock band, Kvco, static phase error and skew, as the run without mismatch does. It leaves out the two start-ups, whose rows (bias_kick and bias_current) and icp_error_pct hold the runs without mismatch, and says so on its output. The bench prints its wall time (pump_wall_s) and the ripple run's (ripple_wall_s).

## Reference spur with mismatch

The ripple run in every sample puts ref_spur on the pump's mismatch, and the figures below hold it at every sample. They come from `signoff sim signoff/lahfwd.toml pump --corner C -j 1` with the row's eight samples, at 2412e2c (this bench with the regulator, the re-centred ring and vcobuf on vreg merged, vcobuf's first stage as of d933de0), on the schematic with the extracted ring (wire_scale = 1), runs last_tt and last_ff. The runs final_tt and final_ff at b94d511, with vcobuf's earlier first stage, gave the same bands, codes and static phase errors and spurs within 0.8 dB. Band and code are the bench's own search and trim in each run.

| run | tt_027C_1v80: band, code | phase error (ps) | spur (dBc) | ff_n40C_1v89: band, code | phase error (ps) | spur (dBc) |
|---|---|---|---|---|---|---|
| without mismatch | 4, 1 | 17.9 | -70.2 | 7, 2 | 58.0 | -68.2 |
| sample 1 | 4, 1 | 35.2 | -72.7 | 6, 2 | 46.0 | -68.8 |
| sample 2 | 4, 1 | 20.1 | -70.5 | 7, 2 | 56.6 | -67.2 |
| sample 3 | 4, 1 | 18.9 | -71.0 | 6, 2 | 48.2 | -69.5 |
| sample 4 | 3, 1 | 22.6 | -69.5 | 6, 2 | 59.1 | -66.4 |
| sample 5 | 4, 1 | 53.1 | -69.8 | 7, 2 | 23.6 | -71.0 |
| sample 6 | 5, 1 | 59.7 | -67.4 | 8, 2 | 82.3 | -64.5 |
| sample 7 | 4, 1 | 27.3 | -74.3 | 6, 2 | 34.6 | -72.5 |
| sample 8 | 1, 1 | 31.8 | -68.5 | 3, 2 | 64.7 | -67.1 |

| figure | tt_027C_1v80 | ff_n40C_1v89 |
|---|---|---|
| Kvco at the lock band, samples (MHz/V) | 920 to 990 | 798 to 868 |
| ripple at 50 MHz, without mismatch and samples (uV) | 32, 21 to 44 | 46, 28 to 69 |
| vreg_v, without mismatch and samples (V) | 1.513, 1.401 to 1.555 | 1.499, 1.390 to 1.540 |
| up against down current, samples (%) | 1.0 to 6.3 | 0.7 to 3.7 |
| bench wall time, without mismatch and samples (s) | 72, 68 to 92 | 77, 73 to 78 |
| ripple run's wall time, samples (s) | 17.1 to 25.1 | 18.9 to 22.9 |
| corner with its eight samples, one at a time (s) | 660 | 685 |

At ss_125C_1v71 the same bench at b94d511 (run final_ss, 590 s for the corner) gives, without mismatch and for samples 1 to 8, lock band and code 2, 2 (samples 2, 1 in sample 5, 3, 1 in sample 6 and 0, 2 in sample 8), static phase error 32.7 and 45.3, 40.2, 46.2, 47.1, 81.6, 40.5, 58.6, 47.3 ps, and spur -69.6 and -72.7, -70.0, -71.4, -71.7, -70.6, -67.4, -68.6, -68.8 dBc, with vreg at 1.393 to 1.552 V and 63 to 69 s a sample.

Every sample meets ref_spur with at least 29 dB to spare, and at tt_027C_1v80 and ff_n40C_1v89 the worst sample for the spur is also the worst for the static phase error (sample 6), whose lock band differs from the run without mismatch. Over the nine runs of a corner the ripple follows the static phase error (correlation 0.49 at tt_027C_1v80 and 0.93 at ff_n40C_1v89) more than the up and down currents' mismatch (0.34 and 0.17). That is expected, because fb sits at that error in lock, so the up pulse is that much longer than the down pulse and the doublet that they leave on C2 grows with it, but it was not traced further.

Other simulations shared the machine during these runs (load average 5 to 6 on eight cores). On the idle machine at a0e0379 a sample took 38 s and the run without mismatch 54 s (run base_tt). With the ripple run in every sample and the ring still on vdd (fb72232) a sample took 52 to 63 s, the ripple run 12 to 16 s of it (runs p1_tt and p1_ff). The regulator and the re-centred ring add a few seconds to each ring run. A sample therefore costs about 15 to 25 s more than before, well inside the 2 minutes allowed.

## Results

The figures below come from `signoff sim signoff/lahfwd.toml pump --corner C --samples 8 -j 2` on the schematic (wire_scale = 1), with the ring that takes its floor current from the bias, and its spur figures from the drift line through two samples that the ring's kick tilted (Failures met during sizing). Each run takes about 2.5 minutes on one core. The first rows are the run without mismatch, and the pump code is the trim's choice at that corner.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| lock band, pump code | 1, 0 | 0, 1 | 3, 0 |
| Kvco at the lock band (MHz/V) | 1782 | 998 | 2740 |
| static phase error over vctrl (ps) | -20.9 to 8.4 | 8.4 to 31.5 | -58.0 to -26.8 |
| Icp (uA) and its error against (4 + code) x 0.1 VDD / Rref | 19.7, 3.9% | 19.6, 3.6% | 24.8, 3.9% |
| up against down current, worst over vctrl | 0.5% | 0.8% | 0.8% |
| reference spur (dBc) | -61.1 | -62.7 | -56.0 |
| kick gate after start-up (mV) | 6.7 | 5.7 | 8.3 |
| ibop (uA) and its error against 2.04 uA | 2.04, 0.2% | 2.08, 2.1% | 2.15, 5.3% |
| eight samples: static phase error, worst magnitude (ps) | 25 to 60 | 20 to 72 | 15 to 86 |
| eight samples: up against down current (%) | 1.2 to 3.0 | 0.5 to 2.8 | 0.3 to 3.7 |
| eight samples: reference spur (dBc) | -72 to -49 | -83 to -53 | -64 to -46 |

A positive static phase error means that the loop settles with fb late. The error rises by about 30 ps from vctrl = 0.45 V to mid-rail at every corner, and the corners sit apart because the buffer's delay grows with the reference edge more at ss_125C_1v71 than at ff_n40C_1v89.

The reference edge still moves the offset. At vctrl = VDD/2 and the trimmed code, with 0.1, 1 and 2 ns reference edges, the static phase error is 30, 10 and -37 ps at tt_027C_1v80, 17, 35 and 17 ps at ss_125C_1v71, and 31, -29 and -113 ps at ff_n40C_1v89. These come from the bench's charge run alone, with the corner's header and cells from the runs above, outside signoff.

The table above was made with the ring whose floor legs took their current from the bias (commit fae9108), which was withdrawn (doc/notes/ring.md). With the restored ring, `signoff sim signoff/lahfwd.toml pump --corner tt_027C_1v80 --samples 0` at commit fd2663c gave phase_error_ps = 19.3, ref_spur_dbc = -62.5, kick_mv = 6.7, ibop_error_pct = 0.4 and icp_mismatch_pct = 0.66, with Kvco of 898 MHz/V at code 2. The other corners and the mismatch samples on the restored ring come from the CI run (README).

## Release after a freeze

Before this change frz switched the gates of the main groups to the rails through the gate selectors and the code gates. At the release those gates took their charge from pref and vbn, so pref jumped up by about half its level and vbn fell by about a quarter, and both needed about 30 ns to come back. A reference edge in that time met weak sources. In operation the first edge after CLOSE or HOLD can come anywhere in the first reference period, so the main groups now stay biased and the freeze relies on the detector reset.

The loop and bypass benches save pref and vbn in the settling run and print release_bias_error_pct, the worst departure of the two over the span from the release (pfd_rst falling) to the first fb or reference edge, and at most one reference period. Each node is held against its mean over the 20 ns to 1 ns before the release, where the frozen pump holds its bias at the preset vctrl. The span stops at the first detector edge because the opamp then moves vbn with vctrl, which is the replica loop at work and not the release. Read over the whole first reference cycle against its end, as the first version of the figure did, the mended pump gave 1.27% at ss_125C_1v71, all of it after the first dn pulse 17.4 ns into the cycle, and within 0.06% before it. We aim at 1%, so over the whole cycle that reading misses it by the replica loop's tracking. The figure has no row.

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| release_bias_error_pct before (pref, vbn) | 47.91 (47.91, 25.90) | 43.58 (43.58, 29.91) | 54.39 (54.39, 25.45) |
| run before | loop_tt_before | bypass_ss_before | bypass_ff_before |
| release_bias_error_pct after (pref, vbn) | 0.011 (0.001, 0.011) | 0.059 (0.030, 0.059) | 0.025 (0.000, 0.025) |
| run after | loop_tt | loop_ss | loop_ff |
| release_span_ns after | 17.37 | 17.38 | 17.35 |

Every run is `signoff sim signoff/lahfwd.toml BENCH --corner CORNER -j 2 --out build/me/RUN` on the schematic cells (wire_scale = 1) with the drawn ring, the runs before on a copy of the work tree that kept the earlier pump. The two bypass runs before the change printed 41.54 and 54.31% under a first version of the figure, which read 20 ns from the release against the end of the first cycle. Their figures in the table come from the same saved runs read again with the bench's final release_bias. The peak comes about 1 ns after the release, which is why it is higher than the step from 0.612 to 0.84 V seen in the older settling-deck run.

The change leaves the pump rows where they were. Each pair below is before and after, from `signoff sim signoff/lahfwd.toml pump --corner CORNER --samples 0` (runs pump_CORNER_before and pump_CORNER).

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| phase_error_ps (nominal) | 17.84, 17.37 | 28.44, 30.28 | 58.24, 57.98 |
| icp_mismatch_pct | 1.173, 1.288 | 1.171, 1.176 | 1.321, 1.278 |
| ref_spur_dbc | -56.86, -56.88 | -73.20, -73.19 | -48.23, -48.21 |
| kick_mv | 6.728, 6.728 | 5.724, 5.724 | 8.333, 8.333 |
| ibop_error_pct | 0.403, 0.403 | 2.124, 2.124 | 5.080, 5.080 |

With its eight mismatch samples at tt_027C_1v80 (`signoff sim signoff/lahfwd.toml pump --corner tt_027C_1v80 -j 2`, run pump_tt_samples, 3.7 minutes) phase_error_pump reads 18.3 to 47.1 ps against 9.6 to 51.4 ps in the README, and the samples' up against down current 0.8 to 4.1%.

The loop rows after the change, against the figures before it (README at 89b46db, and loop_tt_before at tt_027C_1v80, which gave the same figures):

| figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| lock_error_ps | 16.23, 17.48 | 59.35, 62.59 | 37.31, 36.77 |
| phase_error_ps | 13.96, 15.29 | 52.80, 55.57 | 35.87, 34.16 |
| wrong_counts, wrong_corrections | 0 and 0, 0 and 0 | 0 and 0, 0 and 0 | 0 and 0, 0 and 0 |
| retime_margin_ps | 364.2, 364.2 | 224, 224.1 | 298, 298.3 |
| model_error_pct | 8.83, 8.84 | 10.53, 10.48 | 6.63, 6.59 |
| power_mw | 3.95, 3.95 | 3.20, 3.20 | 5.10, 5.10 |
| loop_wall_s (cycles_wall_s, settle_wall_s) | 294.8 (273.6, 191.1), 262.0 (245.8, 161.2) | not run, 256.6 (188.1, 159.9) | not run, 318.8 (271.8, 209.3) |

Every loop row stays met. The settled phase error moved by 1.3, 2.8 and -1.7 ps, and the pump bench's static phase error by -0.5, 1.8 and -0.3 ps. A likely cause is that the main base groups now take their gates from pref and vbn directly rather than through a selector, which changes the coupling into those gates during a pulse, but neither this nor the difference between the two benches was traced. model_cycles_error_pct, which has no row, read 7.12 before and 7.24% after at tt_027C_1v80, and 17.39% at ff_n40C_1v89 after the change (no run before at that corner on this machine).

The bypass bench at tt_027C_1v80 (run bypass_tt) gave lock_bypass = 17.44 ps against 16.19 ps before, with release_bias_error_pct = 0.01%. The model bench at tt_027C_1v80 (run model_tt), whose fit holds the pump, gave bandwidth 1.253 to 1.730 MHz, phase margin 59.93 degrees, relock 3.46 us, jitter 3.68 ps and fit_mismatch_pct 1.12, against 1.25 to 1.73 MHz, 59.9 degrees, 3.46 us, 3.68 ps and 1.14 in the README. The model bench was not run at the other corners.

The planted fault tests/faults/pump_unit_leg.patch was regenerated on the new netlist, whose lines moved. Applied with `patch -p1` to a copy of the work tree, it gave bandwidth_min = 0.691 MHz and bandwidth_max = 0.929 MHz from `signoff sim signoff/lahfwd.toml model --corner tt_027C_1v80 -j 2` (run fault_unit_leg_tt), so the model bench still catches it.

## Failures met during sizing

The figures below come from the block's own sizing runs on the schematic, with junction areas and estimated wire loads (wire_scale = 1 unless said).

- The preset buffer read 0.578 VDD for the 0.6 VDD setting. Its regular PMOS mirror load needs about 1.35 V of gate drive at L = 1 um, which left the input pair in triode. We changed the load to pfet_01v8_lvt.
- iref was 20% low once the Rref amplifier had an lvt PMOS pair over a regular NMOS load, because the pair had no drain headroom with its gates at 0.1 VDD. A regular PMOS pair at L = 0.5 um over an lvt NMOS load fixed it. The remaining error of vr is about 1% low at every corner.
- Icp came out 30% low when each code group was one wide device. Wide devices carry less current per micron than the 2 um unit, and the NMOS legs showed the same effect against the iref diode. Every group is now built of repeated unit devices, and the iref diode is two leg devices.
- The up diode saw 0.4 V more source-drain voltage than the sources, which sit behind the steering switch. It now drains through a copy of the switch at the same current density.
- A static NAND-flop detector had a 400 ps reset loop at tt_027C_1v80 with no delay added, and its spread from ff_n40C_1v89 to ss_125C_1v71 was 1.66 to 1. No delay element could then hold 250 to 400 ps. The dynamic stages cut the loop to 234 ps, but the logic and the res_high_po delay both spread by about 1.7 to 1, so the width is 244 ps at ff_n40C_1v89 and 419 ps at ss_125C_1v71.
- The pump's iref port was first left apart from its diode node, so every current read zero in the first run.
- The bias start-up did not release at ff_n40C_1v89. The kick gate stayed at 1.65 V and ibop was 1.21 uA against 2.04 uA at tt_027C_1v80, because the sense device (w = 2 um) could not beat the pull-up at nb = 0.65 V. A sense device of w = 8 um fixed that corner, but the kick then hung at ss and -40 C (1.71 V): it bridged pb to nb, and the two diodes in series carry almost nothing when the two thresholds add up to VDD, so ibop sat at 0.15 uA. The kick now pulls pb towards vss, with the w = 8 um sense device. It starts and releases at all three corners and at ss -40 C and ff 125 C (1.71 V), both from a supply ramp and from bias_en rising, with the kick gate at 5.5 to 8.3 mV.
- The detector's offset followed the reference edge. At tt_027C_1v80 the up pulse started 71 ps later after a 1 ns reference edge than after a 100 ps one, because a dynamic stage clocked by a slow edge fights its own precharge device. Identical two-inverter buffers moved the effect into the buffer (79 ps), because an inverter's delay grows with its input edge by roughly its output time constant times its gain. The buffer now drives a stage a third of its size, so its output pole is fast, and its threshold sits below VDD/2, so a slow edge crosses it early by about as much as the delay grows. With identical inputs the up and dn pulses agreed within 7 ps (tt_027C_1v80, code 2, 100 ps edges, the buffer at a third of its present width). The remaining net charge of -0.26 fC comes from the pump's steering switches.
- With that buffer at a third of its present width, one of eight mismatch samples at ss_125C_1v71 gave 108 ps of static phase error. Its ref buffer alone was 23 ps slower than the fb buffer, from the threshold mismatch of the first stage under a 1 ns edge. The buffer is now three times wider, and the worst of eight samples at that corner is now 72 ps.
- The ring runs that give the bench the ring's gain lasted 12 ns, with edges counted from 5 ns. Band 8, the first band that the search tries, runs at 0.41 GHz at ss_125C_1v71, so the 7 ns window held two or three rising edges depending on the ring's phase. After the band-switch hold slowed the ring by about 2%, mismatch sample 1 at ss_125C_1v71 had an edge 14 ps before 5 ns and gave two, and the bench stopped (clean-clone CI run at e78f6dd). The runs now last 20 ns, which gives six edges in that case (the same sample's deck rerun by hand: 0.417 GHz).
- The ripple run read its drift line through two samples of vctrl, at the start and the end of the reference cycle. The ring kicks vctrl by 1.7 to 2.5 mV peak to peak at its own rate on vdd, and by 2.4 to 3.5 mV on the regulator after its re-centring, and the ring in the ripple run is a little off 24 x 50 MHz, so the two samples caught the kick at different phases. The tilted line has a 50 MHz component of up to its tilt over pi, which the bench read as ripple. On the re-centred ring at tt_027C_1v80 this gave 0.76 mV and -44.4 dBc, where the moving mean over one ring period of the same waveform gives 32 uV and -71.9 dBc (run m2_tt at 715ef49). The same reading of the earlier runs shows the effect throughout: the runs before the regulator (p1_tt and p1_ff at fb72232, the ring on vdd) read 30 to 454 uV by two samples and 16 to 70 uV by the moving mean, so most of the -72 to -46 dBc spread of the earlier sample runs was the kick's phase and not the pump's mismatch. The bench now takes vctrl's moving mean over one locked ring period before the fundamental, with tests of a kicked ramp in tests/test_pump.py.
- frz cut the main groups by switching their gates to the rails, so pref was 44 to 54% and vbn 25 to 30% off its level just after the release at the three corners, and both took about 30 ns to return. The main groups now follow the code alone and the freeze relies on the detector reset, which brings the figure under 0.06% (Release after a freeze).

## Open points

- The static phase error still follows vctrl by about 30 ps from 0.45 V to VDD - 0.45 V at every corner, from the pump's steering switches. Half-size dummy switches on vctrl did not change it and were removed.
- The detector's offset is not independent of the reference edge from 0.1 to 2 ns, which the plan asks. The buffer cancels the edge's effect near 1 ns only, and at ff_n40C_1v89 a 2 ns edge gives -113 ps. A threshold that tracks VDD/2 at every corner, or a faster first stage, would be needed.
- One mismatch sample at tt_027C_1v80 with the earlier buffer and ring gave 5.2% between the up and down currents, over the 5% target, and sample 6 of last_tt (code 1 on the regulated ring) gives 6.3%. The pump_mismatch row holds the run without mismatch only.
- The mismatch samples put vreg at 1.390 to 1.555 V in the ring runs (last_tt and last_ff), outside the vreg_level row's 1.455 to 1.545 V, which holds the regulator without mismatch. The pump bench takes each sample's own level, and fails a run only outside 1.35 to 1.65 V.
- With the band-switch hold the band nearest 1.2 GHz at 0.50 VDD at ss_125C_1v71 is band 0, with pump code 1, and the static phase error there is 34.5 ps without mismatch and 36.9 to 92.5 ps over the eight samples (clean-clone CI run at a7944a1), against 31.0 and 29.3 to 80.9 ps with band 1. The row holds, with 7.5 ps to spare in the worst sample. ref_spur moved to -49.4, -62.3 and -62.0 dBc at the three corners in the same run.
- The detector's DC operating point is not a logic state. rst must be asserted at start, or the first reference edge must be ignored.
- The freeze relies on pfd_rst being asserted whenever frz is. The sequencer asserts both together, and the loss-of-reference flag raises both (pfd_reset_o = pfd_reset || lor in rtl/lahfwd_ctrl.sv). The logic bench checks at every reference and fb edge that frz is never high with pfd_rst low (doc/notes/logic.md).
