# Jitter budget

The random jitter figure is an estimate built in Python (`lahfwd/jitter.py`) from small-signal and sensitivity runs, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench runs the budget at every corner after the cold starts, on the corner's own netlist ($SIGNOFF_NETLIST), at each N from 16 to 24 with the band and pump code that the logic chose there. It prints four figures, all model estimates:

| figure | definition |
|---|---|
| jitter_rms_ps | rms jitter of the ring's output from 10 kHz to 25 MHz, worst over N, held by rows jitter (at most 12 ps) and jitter_stretch (at most 9 ps) |
| ring_pn_1mhz_dbc | the free-running ring's phase noise at 1 MHz offset at the worst N, referred to 1.2 GHz by 20 log(1.2 GHz / N f_ref) |
| kick_linearity_pct | rms difference per unit charge between the output's steps at 2 fC and at 1 fC, in percent of the 1 fC steps' rms, at the highest N (no row) |
| kick_slope | least-squares ratio of the output's steps at 2 fC to those at 1 fC, 2 for a linear ring (no row) |
| jitter_vreg_ps | the regulator's own rms jitter at the worst N, its part of jitter_rms_ps (no row) |
| jitter_vreg_pct | the regulator's share of the output's phase variance at the worst N, in percent (no row) |
| kvreg_mhz_per_v | the ring's supply gain d f / d vreg at the worst N, referred to N f_ref (no row) |
| vreg_noise_nv | the regulator's output noise at 1 MHz under the worst N's ring load, in nV/sqrt(Hz) (no row) |

Each source's share (ring thermal, ring flicker, regulator, pump, bias, filter), the ring's power and its phase noise at 1 MHz by device go to stderr, and the phase noise curves by source at the worst N go to `phase_noise.csv` in the run folder, from which `doc/figures/phase_noise.py` draws the plot.

## Ring

### Impulse sensitivity

The ring runs on the regulator as the IP wires it: cells/vreg.spice from vdd with en high, its output (with the IP's 20 fF of wire load on vreg) feeding the vco's supply port through a 0 V meter and vcobuf's vreg port through another, and vcobuf's later stages and loads on vdd as in the ring bench. vctrl and the band bits come from sources through 1 kOhm, at the band that the logic chose and at the vctrl where the fitted table gives N x 50 MHz. The supply gain's run (Regulator, below) times the kicks, with the mean of its two frequencies as the ring's frequency at vreg. One ngspice session then makes the same transient twice, once without kicks and once with them, at 200 time steps a period under trap. KLU ran these transients about 15% faster with the same edges to 0.01 fs, but with the regulator in the deck its first iteration of the operating point found a singular matrix at a bandgap pnp's emitter (tt_027C_1v80, after vcobuf's d933de0), which ngspice then got past by gmin stepping and which the bench's run check rightly counts as a failure, so the decks keep the default solver. The run without kicks keeps the kick sources at zero amplitude, so both runs share every breakpoint.

The operating point holds the ring's first node low, as in the ring bench, and finds the regulator running at every corner run below; cells/vreg.spice names no .nodeset and none is used. Each kicked run must give a mean vreg within 5% of the 1.50 V design, or the bench fails. The held ring draws more than the running one, so vreg rises by about 18 mV in the first 2 ns of the run and falls back by about 12 mV over the kicked run as the error amplifier catches up (tt_027C_1v80, N = 24, in a model bench run with the ring re-centred). The plain and kicked runs share that drift, and each kick's phase is read from the plain run's own crossings.

The kicks are 10 ps current pulses with 1 ps edges, in four sets:

| net | kicks | charge | spacing |
|---|---|---|---|
| ring output (the vco's out port, xs3's output) | 20 | 1 fC | 1.35 periods |
| xs3's up node (starving pfet drain) | 9 | 1 fC | 1.44 periods |
| xs3's down node (starving nfet drain) | 9 | 1 fC | 1.44 periods |
| pbias | 4 | 5 fC | 1.25 periods, then 9 periods of tail |

A set's spacing is a period plus k/n periods, with k prime to n, so its n kicks fall on n evenly spread phases. Each kick's step is read from the last output crossing (rising or falling) at least 0.75 periods after the kick's middle and before the next kick starts, and the step before the first kick from the last crossing before that kick starts. The delay is the change in the kicked run's crossing against the plain run:

    h(x_j) = -2 pi (d_j - d_(j-1)) / (T q_j)      (rad/C)

where d_j is that delay after kick j, T the period and x_j the kick's phase, at its middle, from a rising output crossing of the plain run. A charge that advances the edges gives a positive h. Between the kicks of a set h is interpolated linearly round the cycle. Any part of a step that has not settled by its reading goes into the next kick's step, so the set's mean is kept. In a run at tt_027C_1v80 and N = 24 the delay 0.75 periods after a kick was within 4% of the kick's settled step on all three ring nodes (0.6% median on the output), and the reading window that follows (0.6 of a period on the output and 0.69 on up and down, each less half a kick) always holds a crossing, since the widest half cycle of the output was 0.52 periods.

The reading must end where the next kick starts and not at its middle. A crossing that falls inside a kick already carries part of that kick's step, and the output's own set puts a kick within a few ps of a crossing at some phases. Read at the next kick's middle, kick 17 on the output (which starts 3.6 to 4.9 ps before a falling crossing in 8 of the 9 ring runs at tt_027C_1v80 of build/j/model_tt, and 6.2 ps before it in the ninth) lent part of its step to kick 16, which showed as the 5.4% between the two charges below.

pbias settles over several periods (the 200 fF capacitor and the three starving pfets' gates behind the bias diode), so its kicks are not read one by one. The set comes last, and its mean h is the delay change from before the set to the end of the run over the set's total charge. In a trial run at tt_027C_1v80 and N = 24 the delay was within 3 fs of its final value (a 5.9 ps change over the set) 6 periods after the last pbias kick.

The three stages are drawn and loaded alike, so the other two stages have the same functions shifted by a third of a period, and the budget counts stage xs3 three times.

### Device noise

The plain run's terminal voltages of xs3 (in, out, up, down, vctrl, pbias, and the vco's supply after its meter, which ripples with the ring's current) are sampled at 32 evenly spread phases of its last whole cycle. A .noise deck holds every device of the stage (xmps, xmp, xmn, xmnc, xmna) at each of those points, and the bias branch (xmbp, xmbc, xmba) at the cycle's mean, each terminal on its own source. H sources, which are noiseless, add all drain currents into one output, and ngspice's noise summary keeps each device apart, with its 1/f part separate. Sizes come from `cells/vco.spice` and only the bias points from the transient, so the same deck serves the extracted ring. For each device and phase:

- flicker S_f(x, f) is the 1/f part at the offset f,
- white S_w(x) is the total less the 1/f part, both as power, at the carrier.

### Phase noise

A device's noise current leaves its drain and enters its source, so its effective ISF is h_eff = h(source) - h(drain), with h = 0 on a rail. Over the 32 phases:

    S_phi(f) (2 pi f)^2 = 3 sum_stage [ mean(h_eff^2 S_w) + mean(h_eff sqrt(S_f(f)))^2 ]
                          + sum_bias mean(h_pbias)^2 [ S_w + S_f(f) ]

In the stage, white noise goes through the rms of the effective ISF and flicker through its mean. The bias branch's noise reaches the ring through pbias, which filters it well below the carrier, so only its mean counts. The ring's L(f) is S_phi / 2. The kicked ring runs within about 1% of N f_ref, and its S_phi is scaled by (N f_ref / f_ring)^2.

The band switches and their holds are left out. An on switch (0.65 um by 0.15 um a unit) is some hundreds of ohms behind its unit of about 10 fF, so its noise reaches the ring node attenuated by (omega R C)^2, which is well under 0.1 up to the third harmonic. The buffer's input pair loads the output node and is left out as well.

## Pump, bias and filter

A second .noise deck holds the pump with its bias and the filter, with vctrl on a source at the lock's vctrl and the code that the logic chose, up and dn both on and frz and pre low. The output is the short-circuit noise current into vctrl, grouped by instance into pump (xcp), bias (xbias) and filter (xlpf). The bench's own 1 kOhm drive resistors are not counted.

In lock, up and dn are both on only for the detector's reset time t_rst in each reference period, and the rest of the time the pump's sources are steered into the replica. We model this as a gate of duty d = t_rst f_ref on the pump's and bias's noise current (t_rst is the fitted pfd_reset, 317 ps at tt_027C_1v80, so d = 0.016):

- white noise keeps d of its density, since the gate's harmonics fold the white floor back,
- flicker, slow against the gate, keeps d^2,
- the filter resistor's noise is not gated.

The pump's and bias's white noise is read at the carrier, but the filter's density is read at each offset, as the flicker is. R1 sits behind C1, so its short-circuit current rises as f^2 below the filter's zero (376 kHz with 9 kOhm and 47 pF) and is flat above it. For the schematic's R1 that is 1.30e-27 A^2/Hz at 10 kHz against the 1.84e-24 A^2/Hz above the zero. The density is interpolated on log scales between the sweep's points (5 a decade), which is within 3% near the zero.

The bias noise comes out close to zero at vctrl, because a change in the unit current moves the up and down currents together, and with both on they cancel.

## Regulator

The regulator's output noise moves the ring's frequency through the ring's supply gain, and the loop high-passes it as it does the ring's own noise. It is budgeted as a source of its own from three readings at each ring group:

- The supply gain K = d f / d vreg comes from `lahfwd.ring.supply_frequencies` with rail "vreg": the ring on the regulator at the group's band and vctrl, with the 0 V source between the regulator's output and the vco's supply port stepped 10 mV down and then 10 mV up, each level read over 5 periods from 3 ns after its step, as the ring bench reads it, at 50 time steps a period. The ring module's step runs write a fixed file name, so the groups take turns at it.
- The load is what the ring and vcobuf's first stage draw from the regulator in the group's plain kicked run, read from their 0 V meters: the mean current I and the capacitance that they switch, C = I / (V_reg f_ring).
- The noise comes from a .noise deck of cells/vreg.spice from vdd, with en high through 1 kOhm, the IP's 20 fF of wire load on vreg, a current source of I and a capacitor of C. A resistor at the mean current would shunt the regulator's output impedance, which the ring does not do. The deck keeps the default solver, because KLU breaks .noise. Each group's analysis follows an .op, whose vreg must lie within 5% of the 1.50 V design, or the bench fails, since a level that far off means the bandgap's zero state.

The free ring's phase density from the regulator is then

    S_phi,vreg(f) = (N f_ref / f_ring)^2 K^2 S_v(f) / f^2

with S_v the output noise in V^2/Hz at the offset f and f_ring the kicked run's frequency, and it reaches the output through |1 / (1 + G)|^2. The regulator's device with the largest share of S_v at 1 MHz goes to stderr with the load.

The formula is held by two known-answer tests in tests/test_jitter.py. A white 5 nV/sqrt(Hz) with K = 1 GHz/V at 1.2 GHz gives 25 / f^2 rad^2/Hz, which integrates from 10 kHz to 25 MHz to 2.499e-3 rad^2, or 6.630 ps, with a pump too weak to close the loop, and the budget must give that within 0.2%. Through the test loop (29.2 uA, 0.8 GHz/V, N = 24, 9 kOhm, 47 pF, 2.2 pF) the closed form on a fine grid gives 3.893e-5 rad^2 (0.828 ps), which the budget must give within 1%. In a copy of the repository the first test failed with the offsets taken as angular frequency, with the density left as an amplitude and with K left unsquared. A garbled noise summary, one without its onoise_spectrum, a damaged density and a supply gain of zero or nan must each fail.

### Start-up for the cold start

The sequencer waits in BIAS until the synchronised pgood is high, so the model's cold start needs the time from the bias enable to pgood. The model bench measures it at each corner before the cold starts (`lahfwd/startup.py`), in two runs of its own:

- The ring and vcobuf's first stage on the regulator, as in the kicked runs, at the band that BIAS holds (8, the search's start) and the 0.50 VDD preset, for 12 ns. Their meters give the mean current that they draw and, with the ring's frequency and vreg, the capacitance that they switch.
- The regulator alone from the operating point with en low and vdd up, en rising through 1 kOhm with a 1 ns edge, for 40 us, loaded by a resistor that draws that current at the run's level and by that capacitance. A current source would pull vreg below ground while the regulator is off, and the resistor lets its current fall as vreg rises, as the ring's does. This is the load that the vreg bench takes for its start-up.

pgood_us is the time from en to pgood, both at VDD/2. pgood must be low when en rises, rise once and stay high to the end of the run, or the measurement fails (tests/test_startup.py holds a known delay, pgood high before en, pgood that never rises or falls again, and en and pgood swapped). The cold start at every N takes that time as the regulator model's delay, and bias_us prints the longest time that the sequencer spent in its first BIAS.

## Loop

With G(f) the open-loop gain of `lahfwd.loopgain.open_loop` (the fitted Icp of the chosen code, the band table's slope at the lock point, the fitted R1, C1, C2 and the detector's half-period delay):

    S_out(f) = [S_phi,ring(f) + S_phi,vreg(f)] |1 / (1 + G)|^2 + S_i(f) (2 pi N / Icp)^2 |G / (1 + G)|^2
    jitter = sqrt( integral of S_out from 10 kHz to 25 MHz ) / (2 pi N f_ref)

The integral is a trapezoid sum over 400 log-spaced offsets. The ring is suppressed by the loop only at first order below the crossover, which is why it dominates. N that lock in the same band within 3 mV of vctrl would share the ring runs, but no two N came that close in any run below, so each N had runs of its own.

## Runs and run time

The figures below come from the model bench of the clean-clone `.ci/run` at cd39ff3, one run a corner (its folders are build/signoff/lahfwd/spec/model/CORNER of that clone). The ring is the extraction of `make layout`, the strapped drawing with the four-finger inverter pfet (doc/notes/layout.md), and every other block its schematic with wire loads at wire_scale = 1.

The budget adds these ngspice runs to a corner, each simulated in the bench's own folder:

| run | what it holds | runs a corner |
|---|---|---|
| jitter_ringK_supply | the ring on the regulator with its supply stepped 10 mV either way, for d f / d vreg and to time the kicks | one for each (band, vctrl) |
| jitter_ringK | the plain and kicked transients, and at N = 24 the output set again at twice the charge | one for each (band, vctrl) |
| jitter_ringK_devices | .noise of the stage and bias devices at the bias points | one for each (band, vctrl) |
| jitter_pump | .noise of pump, bias and filter, one analysis for each N | one |
| jitter_vreg | .op and .noise of the regulator under each group's ring load | one, an analysis for each (band, vctrl) |
| vreg_start_ring, vreg_start | the ring on the regulator in BIAS for its load, then the regulator's start-up from en (before the cold starts) | one each |

The ring groups and the pump run share one pool of two workers, so no more than two ngspice runs are live at once. In the CI run the budget took 558 to 582 CPU s a corner and 463 to 546 s of wall time, with every other bench of the sign-off on the same eight cores.

## Results on the regulated ring

All figures are model estimates from the model bench, one run a corner of

    make layout
    LAHFWD_WORKERS=1 signoff sim signoff/lahfwd.toml model --corner CORNER -j 1

on this branch at 4237212, with branches vreg (d66798c), vcobuf, logic (3905ef9) and ring (0ccaf30, the ring re-centred for 1.50 V) merged in. The ring is the extraction of `make layout`, and every other block is its schematic at wire_scale = 1. LAHFWD_WORKERS=1 keeps the fit and the budget to one ngspice run at a time, where the bench's default is two. Shares are of the phase variance at the output at the worst N, and the ps beside each is that source's own rms jitter.

| corner | jitter_rms_ps | worst N | over N | ring thermal | ring flicker | regulator | pump | bias | filter |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 4.30 | 21 | 3.26 to 4.30 | 1.57 ps, 13.4% | 3.57 ps, 69.0% | 1.08 ps, 6.3% | 0.57 ps, 1.8% | 0.01 ps, 0.0% | 1.33 ps, 9.6% |
| ss_125C_1v71 | 5.12 | 19 | 3.90 to 5.12 | 2.09 ps, 16.7% | 4.01 ps, 61.4% | 1.20 ps, 5.5% | 0.82 ps, 2.6% | 0.01 ps, 0.0% | 1.90 ps, 13.7% |
| ff_n40C_1v89 | 3.60 | 22 | 2.39 to 3.60 | 1.42 ps, 15.6% | 3.03 ps, 70.7% | 0.97 ps, 7.3% | 0.39 ps, 1.2% | 0.00 ps, 0.0% | 0.82 ps, 5.2% |

| corner | kvreg_mhz_per_v | vreg_noise_nv | ring_pn_1mhz_dbc | kick_linearity_pct | pgood_us | bias_us | model bench, one worker |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 1256 | 3.84 | -97.83 | 0.322 | 5.23 | 5.18 | 710 s |
| ss_125C_1v71 | 1070 | 4.93 | -96.02 | 0.634 | 7.11 | 7.06 | 705 s |
| ff_n40C_1v89 | 1504 | 2.91 | -99.22 | 0.173 | 3.84 | 3.80 | 779 s |

Both jitter rows are met at every corner, and the regulator adds 1.0 to 1.2 ps, about the 1 ps that the architecture gives it. The error amplifier's input pair gives about 80% of the regulator's noise power at 1 MHz at every corner. Every N from 16 to 24 reached LOCKED at every corner with the measured pgood time as the regulator's wait, and the first BIAS lasted 3.80, 5.18 and 7.06 us (ff, tt, ss) against pgood at 3.84, 5.23 and 7.11 us after the enable, so BIAS ended on the regulator's wait and not on its 32 cycles. The same runs gave bandwidth_min of 0.877, 0.963 and 0.872 MHz (tt, ss, ff), under the 1 MHz row, with the trim table as it stands on the re-centred ring; bandwidth_max 2.02, 2.04 and 2.32 MHz, pm_min_deg 57.69, 56.88 and 52.21, and relock_us 3.44, 3.44 and 3.46.

The regulator's first cut (991c236) gave 27.7 nV/sqrt(Hz) at 1 MHz in this budget's noise deck at tt_027C_1v80, from the same input pair's flicker, against 3.84 now.

### Run time

The regulator costs the budget in three places. The supply gain's runs take 4 to 8 CPU s a group and replace the separate 10-period run that timed the kicks, which took about 6 s with the regulator in it. The regulator inside the kicked runs made one group's session 56.5 s against 45.5 s with an ideal 1.52 V source in its place (tt_027C_1v80, N = 24, the three transients of the linearity check, both under KLU). The regulator's noise runs take under 2 s a corner and the start-up about 6 s. Against the budget without the regulator that is about 2 minutes a corner on one worker, and about 1 minute with the bench's two. The model bench took 705 to 779 s a corner on one worker in the runs above, of which the fit was 167 to 202 s and the budget 492 to 553 s, within its 20 minutes. Those runs had the ring's transients under KLU, and the default solver now used costs about 15% more on them.

The same command at tt_027C_1v80 on 3d2342c (the default solver, with vcobuf's d933de0 merged) gave jitter_rms_ps 4.31 at N = 21 with the regulator at 1.09 ps (6.4%), kvreg_mhz_per_v 1271, vreg_noise_nv 3.84, pgood_us 5.23, bandwidth 0.877 to 2.016 MHz, pm_min_deg 57.69 and relock_us 3.44. The budget took 609 s and the bench 791 s on one worker.

## Results on the unregulated ring

All figures are model estimates from the runs above, on the extracted ring. Shares are of the phase variance at the output, and the ps beside each is that source's own rms jitter.

| corner | jitter_rms_ps | worst N | ring_pn_1mhz_dbc | ring thermal | ring flicker | pump | bias | filter | ring power at the worst N |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 3.68 | 24 | -96.79 | 1.64 ps, 19.7% | 2.93 ps, 63.5% | 0.60 ps, 2.7% | 0.00 ps, 0.0% | 1.38 ps, 14.1% | 2.03 mW |
| ss_125C_1v71 | 4.72 | 19 | -94.89 | 2.37 ps, 25.2% | 3.53 ps, 56.0% | 0.84 ps, 3.2% | 0.01 ps, 0.0% | 1.86 ps, 15.6% | 1.40 mW |
| ff_n40C_1v89 | 3.09 | 21 | -98.14 | 1.48 ps, 22.9% | 2.47 ps, 63.8% | 0.45 ps, 2.2% | 0.00 ps, 0.0% | 1.03 ps, 11.1% | 2.85 mW |

Both rows are met at every corner: the worst figure, 4.72 ps at ss_125C_1v71, is under the 12 ps of jitter and the 9 ps of jitter_stretch. Over N the figure ran from 3.31 to 3.68 ps at tt_027C_1v80, 3.95 to 4.72 ps at ss_125C_1v71 and 2.65 to 3.09 ps at ff_n40C_1v89. At ff_n40C_1v89 N = 21 (band 10) stands 0.4 ps above every other N, which lie within 0.04 ps of each other; the cause was not traced. The ring meets the -95 dBc/Hz at 1 MHz from 1.2 GHz that the architecture gives it at typical, with 1.8 dB to spare; at ss_125C_1v71 it is 0.1 dB over. `doc/figures/phase_noise.png` (drawn by `doc/figures/phase_noise.py` from the run's phase_noise.csv) shows the curves at the worst corner, ss_125C_1v71 and N = 19. Its dashed curve is the free-running ring at that N's own carrier of 0.95 GHz.

Against the figures of the drawing before the straps (3.45, 4.78 and 3.07 ps), tt_027C_1v80 rose by 0.23 ps, most of it from the corrected kick reading there, and the filter's share fell at every corner since its noise is now read at each offset.

The ring's phase noise at 1 MHz by device, in percent of the ring's total, with the white part of each device's share in brackets:

| corner | xmn | xmp | xmnc | xmbc | xmna | xmps | others |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 68.5 (9) | 11.1 (73) | 7.8 (35) | 5.6 (5) | 2.3 (63) | 2.6 (99) | 2.0 |
| ss_125C_1v71 | 65.1 (14) | 10.7 (79) | 8.4 (52) | 6.0 (9) | 3.1 (72) | 3.8 (99) | 2.9 |
| ff_n40C_1v89 | 62.4 (7) | 16.3 (83) | 8.1 (23) | 7.0 (3) | 1.9 (53) | 1.9 (99) | 2.4 |

The flicker of the switching nfet xmn (two fingers of 5 um by 0.3 um) still sets the ring. It conducts while the output falls, where the output's ISF is large and of one sign, so its noise does not average out over the cycle as the output's nearly symmetric ISF would suggest (on the schematic ring at tt_027C_1v80 and N = 24 the output's own ISF had a mean of 2% of its rms). Our reading, not checked by a run of its own, is that the edge is fed from the charge on the down node, so that xmn and not the starving device behind it sets the current while the output falls.

### Linearity of the kicks

At N = 24 of each corner the output set is run again at twice the charge. In the CI run the phase steps came out 2.000, 1.9996 and 1.9995 times those of the 1 fC kicks (kick_slope, tt_027C_1v80, ss_125C_1v71, ff_n40C_1v89), by least squares over the 20 kicks, with 0.284, 0.353 and 0.257% rms between the two sets of steps per unit charge (kick_linearity_pct). With each step read before the next kick's middle, the drawing before the straps gave 5.4% at tt_027C_1v80, which came from that rule (see Impulse sensitivity).

### The ring against its share

Design review R11 gives the ring -95 dBc/Hz at 1 MHz from 1.2 GHz, typical in the architecture's block table. The power headroom was spent on it in the attempts below, each run with the ring drawn and extracted, DRC and LVS passing, and the model bench at tt_027C_1v80 (`--out build/aK/model_tt`) and the ring bench at ss_125C_1v71 and ff_n40C_1v89 (`--out build/aK/ring_ss`, `ring_ff`). The ring power is the model bench's at its worst N.

| attempt | change | ring_pn_1mhz_dbc, tt | jitter_rms_ps, tt | f_high_ghz, ss | f_low_ghz, ff | overlap, ss | ring power, tt |
|---|---|---|---|---|---|---|---|
| 0 | the re-centred ring of 19f0a56: xmn 4/0.15, xmp 8/0.15, starving pfet 60/0.5, control leg 17/0.5, 2 um units (build/lead/model_tt_027C_1v80, ring figures in doc/notes/layout.md) | -92.42 | 5.90 | 1.263 | 0.698 | 15.31% | 1.37 mW |
| 1 | xmn 8/0.3 in two fingers: a quarter of its flicker at the same current | -94.88 | 4.25 | 1.045 | 0.616 | 20.85% | 1.25 mW |
| 2 | and the starving devices, always-on legs and bias branch 1.24 times wider | -96.80 | 3.79 | 1.139 | 0.697 | 15.07% | 1.63 mW |
| 3 | and the switching pair 1.25 times wider (xmp 10/0.15, xmn 10/0.3) | not run | not run | 1.181 | 0.741 | 20.79% | |
| 4 | and units 2.4 um wide | -95.95 | 4.08 | 1.168 | 0.662 | 19.54% | 1.74 mW |
| 5 | and the starving devices 1.2 times wider again (pfet 90/0.5, leg 25/0.5) | -96.34 | 3.45 | 1.254 | 0.734 | 15.33% | 1.83 mW |

Attempt 5 is the ring now drawn. Its xmn takes four times the gate area at 0.3 um, and its gate on every ring node cost band 0 about 17% at ss_125C_1v71 (attempt 1). More starving current won back less than it cost, since band 0 is set mostly by the switching pair against its fixed load, and it raised the low band at ff_n40C_1v89 more than the high band at ss_125C_1v71. The wider units of attempt 4 took the low band back down and left the high band nearly where it was, and attempt 5 then raised both. The ring draws 1.37 to 2.95 mW at the worst N over the corners (1.96 mW at 1.2 GHz at tt_027C_1v80, ring bench), inside R11's 4 mW. Before these attempts, two other ways were weighed and not run: scaling every width of the ring, its bias branch and its bank by 2.5 (about 3.6 mW at tt_027C_1v80 and 5.4 mW at ff_n40C_1v89, over R11's 4 mW), and growing xmn alone seven times at ss_125C_1v71.

## Model estimates on the drawing before the straps: build/j/model_tt, model_ss and model_ff

These three runs read each step before the next kick starts and the filter's density at each offset. They are model estimates on the ring's extraction, with every other block on its schematic at wire_scale = 1, one run a corner of

    make layout
    LAHFWD_RUNS=off signoff sim signoff/lahfwd.toml model --corner CORNER -j 2 --out RUN

LAHFWD_RUNS=off kept the run store of the time out of these runs, so each simulated everything it reports. build/j/model_tt ran the budget of d62ac26, and build/j/model_ss and build/j/model_ff that of 9321251, which differs only in keeping two ngspice runs live at a time. The kick figures are taken at N = 24.

| run | corner | jitter_rms_ps | worst N | ring_pn_1mhz_dbc | kick_linearity_pct | kick_slope | ring thermal | ring flicker | pump | bias | filter |
|---|---|---|---|---|---|---|---|---|---|---|---|
| build/j/model_tt | tt_027C_1v80 | 3.61 | 21 | -96.72 | 0.305 | 2.000 | 1.62 ps, 20.1% | 2.82 ps, 61.3% | 0.62 ps, 3.0% | 0.00 ps, 0.0% | 1.43 ps, 15.6% |
| build/j/model_ss | ss_125C_1v71 | 4.70 | 17 | -94.66 | 0.383 | 1.996 | 2.40 ps, 26.0% | 3.45 ps, 53.7% | 0.87 ps, 3.4% | 0.01 ps, 0.0% | 1.93 ps, 16.9% |
| build/j/model_ff | ff_n40C_1v89 | 3.00 | 24 | -98.29 | 0.247 | 2.000 | 1.32 ps, 19.4% | 2.44 ps, 66.1% | 0.45 ps, 2.3% | 0.00 ps, 0.0% | 1.04 ps, 12.1% |

Over N the figure ran from 3.32 to 3.61 ps at tt_027C_1v80, 4.14 to 4.70 ps at ss_125C_1v71 and 2.61 to 3.00 ps at ff_n40C_1v89. At tt_027C_1v80 the corrected reading takes the kick linearity from 5.4% to 0.31% and moves the worst N from 22 to 21, where xmn gives 63.4% of the ring's phase noise at 1 MHz. At ss_125C_1v71 and ff_n40C_1v89 the ring's figures are as before, and the lower filter share takes the jitter down by 0.08 ps at ss_125C_1v71 and 0.07 ps at ff_n40C_1v89.

## Not run, and limits of the estimate

- The regulator's noise is taken only through the ring's frequency. Its effect on the delay of vcobuf's first stage, which runs on vreg outside the loop, is not in the budget, and the .noise load is a current source and a capacitor, which leaves out the small conductance of the running ring.
- Noise of the buffer, divider, retiming flop, detector and reference is not in the budget, and neither are the band switches and holds (see Device noise). No mismatch sample was run.
- The pump's noise comes from one operating point with up and dn on, weighted by the duty of the reset pulse. Noise from the switching edges themselves is not modelled.
- The ISF is sampled at 20 phases on the output and 9 on up and down, and interpolated linearly. Trial runs on the schematic ring at tt_027C_1v80 and N = 24 with other kick plans (11 kicks on up and down, longer start and settling times) gave 5.34 to 5.54 ps against 5.54 ps with this plan, so we take a few percent as the sampling error of the figure.
- The kicked ring runs at the fitted table's vctrl, within 1% of N f_ref, and its phase noise is scaled to the carrier rather than the vctrl corrected.
- The extraction is capacitance only, so the ring nodes' wire resistance is not in the ISF or the device noise.
