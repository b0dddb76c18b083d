# Jitter budget

The random jitter figure is an estimate built in Python (`lahfwd/jitter.py`) from small-signal and sensitivity runs, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench runs the budget at every corner after the cold starts, on the corner's own netlist ($SIGNOFF_NETLIST), at each N from 16 to 24 with the band and pump code that the logic chose there. It prints two figures, both model estimates:

| figure | definition |
|---|---|
| jitter_rms_ps | rms jitter of the ring's output from 10 kHz to 25 MHz, worst over N, held by rows jitter (at most 12 ps) and jitter_stretch (at most 9 ps) |
| ring_pn_1mhz_dbc | the free-running ring's phase noise at 1 MHz offset at the worst N, referred to 1.2 GHz by 20 log(1.2 GHz / N f_ref) |

Each source's share (ring thermal, ring flicker, pump, bias, filter), the ring's power and its phase noise at 1 MHz by device go to stderr, and the phase noise curves by source at the worst N go to `phase_noise.csv` in the run folder, from which `doc/figures/phase_noise.py` draws the plot.

## Ring

### Impulse sensitivity

The ring runs with its buffer and the buffer's loads as in the ring bench, vctrl and the band bits from sources through 1 kOhm, at the band that the logic chose and at the vctrl where the fitted table gives N x 50 MHz. A short plain run (10 periods) times the kicks. One ngspice session then makes the same transient twice, once without kicks and once with them, at 200 time steps a period under trap. The run without kicks keeps the kick sources at zero amplitude, so both runs share every breakpoint.

The kicks are 10 ps current pulses with 1 ps edges, in four sets:

| net | kicks | charge | spacing |
|---|---|---|---|
| ring output (the vco's out port, xs3's output) | 20 | 1 fC | 1.35 periods |
| xs3's up node (starving pfet drain) | 9 | 1 fC | 1.44 periods |
| xs3's down node (starving nfet drain) | 9 | 1 fC | 1.44 periods |
| pbias | 4 | 5 fC | 1.25 periods, then 9 periods of tail |

A set's spacing is a period plus k/n periods, with k prime to n, so its n kicks fall on n evenly spread phases. Each kick's step is read from the last output crossing (rising or falling) before the next kick and at least 0.75 periods after it, as the change in the kicked run's delay against the plain run:

    h(x_j) = -2 pi (d_j - d_(j-1)) / (T q_j)      (rad/C)

where d_j is that delay after kick j, T the period and x_j the kick's phase from a rising output crossing of the plain run. A charge that advances the edges gives a positive h. Between the kicks of a set h is interpolated linearly round the cycle. Any part of a step that has not settled by its reading goes into the next kick's step, so the set's mean is kept. In a run at tt_027C_1v80 and N = 24 the delay 0.75 periods after a kick was within 4% of the kick's settled step on all three ring nodes (0.6% median on the output), and the reading window that follows (at least 0.6 of a period) always holds a crossing, since the widest half cycle of the output was 0.52 periods.

pbias settles over several periods (the 200 fF capacitor and the three starving pfets' gates behind the bias diode), so its kicks are not read one by one. The set comes last, and its mean h is the delay change from before the set to the end of the run over the set's total charge. In a trial run at tt_027C_1v80 and N = 24 the delay was within 3 fs of its final value (a 5.9 ps change over the set) 6 periods after the last pbias kick.

The three stages are drawn and loaded alike, so the other two stages have the same functions shifted by a third of a period, and the budget counts stage xs3 three times.

### Device noise

The plain run's terminal voltages of xs3 (in, out, up, down, vctrl, pbias) are sampled at 32 evenly spread phases of its last whole cycle. A .noise deck holds every device of the stage (xmps, xmp, xmn, xmnc, xmna) at each of those points, and the bias branch (xmbp, xmbc, xmba) at the cycle's mean, each terminal on its own source. H sources, which are noiseless, add all drain currents into one output, and ngspice's noise summary keeps each device apart, with its 1/f part separate. Sizes come from `cells/vco.spice` and only the bias points from the transient, so the same deck serves the extracted ring. For each device and phase:

- flicker S_f(x, f) is the 1/f part at the offset f,
- white S_w(x) is the total less the 1/f part, both as power, at the carrier.

### Phase noise

A device's noise current leaves its drain and enters its source, so its effective ISF is h_eff = h(source) - h(drain), with h = 0 on a rail. Over the 32 phases:

    S_phi(f) (2 pi f)^2 = 3 sum_stage [ mean(h_eff^2 S_w) + mean(h_eff sqrt(S_f(f)))^2 ]
                          + sum_bias mean(h_pbias)^2 [ S_w + S_f(f) ]

In the stage, white noise goes through the rms of the effective ISF and flicker through its mean. The bias branch's noise reaches the ring through pbias, which filters it well below the carrier, so only its mean counts. The ring's L(f) is S_phi / 2. The kicked ring runs within about 1% of N f_ref, and its S_phi is scaled by (N f_ref / f_ring)^2.

The band switches and their holds are left out. An on switch (1 um by 0.15 um) is a few hundred ohms behind its 12.5 fF unit, so its noise reaches the ring node attenuated by (omega R C)^2, which is well under 0.1 up to the third harmonic. The buffer's input pair loads the output node and is left out as well.

## Pump, bias and filter

A second .noise deck holds the pump with its bias and the filter, with vctrl on a source at the lock's vctrl and the code that the logic chose, up and dn both on and frz and pre low. The output is the short-circuit noise current into vctrl, grouped by instance into pump (xcp), bias (xbias) and filter (xlpf). The bench's own 1 kOhm drive resistors are not counted.

In lock, up and dn are both on only for the detector's reset time t_rst in each reference period, and the rest of the time the pump's sources are steered into the replica. We model this as a gate of duty d = t_rst f_ref on the pump's and bias's noise current (t_rst is the fitted pfd_reset, 317 ps at tt_027C_1v80, so d = 0.016):

- white noise keeps d of its density, since the gate's harmonics fold the white floor back,
- flicker, slow against the gate, keeps d^2,
- the filter resistor's noise is not gated.

The bias noise comes out close to zero at vctrl, because a change in the unit current moves the up and down currents together, and with both on they cancel.

## Loop

With G(f) the open-loop gain of `lahfwd.loopgain.open_loop` (the fitted Icp of the chosen code, the band table's slope at the lock point, the fitted R1, C1, C2 and the detector's half-period delay):

    S_out(f) = S_phi,ring(f) |1 / (1 + G)|^2 + S_i(f) (2 pi N / Icp)^2 |G / (1 + G)|^2
    jitter = sqrt( integral of S_out from 10 kHz to 25 MHz ) / (2 pi N f_ref)

The integral is a trapezoid sum over 400 log-spaced offsets. The ring is suppressed by the loop only at first order below the crossover, which is why it dominates. N that lock in the same band within 3 mV of vctrl would share the ring runs, but no two N came that close in any run below, so each N had runs of its own.

## Runs and run time

The figures below come from one run a corner of

    signoff sim signoff/lahfwd.toml model --corner CORNER -j 3 --out build/jitter-helper/model_CORNER

in a copy of the project at commit ee0d564 with the budget's files added, so on the schematic of every block with the ring as committed there (wire loads at wire_scale = 1).

The budget adds these ngspice runs to a corner, all through `spice.run` and so kept by the run store:

| run | what it holds | runs a corner |
|---|---|---|
| jitter_ringK_period | the ring alone for 10 periods, to time the kicks | one for each (band, vctrl) |
| jitter_ringK | the plain and kicked transients, and at N = 24 the output set again at twice the charge | one for each (band, vctrl) |
| jitter_ringK_devices | .noise of the stage and bias devices at the bias points | one for each (band, vctrl) |
| jitter_pump | .noise of pump, bias and filter, one analysis for each N | one |

The groups run three at a time, since the bench has three cores. The budget's ngspice CPU time was 235 s at tt_027C_1v80 and 225 s at ss_125C_1v71 with the pump run read back from the store (it takes 9 to 13 s when simulated), and 230 s at ff_n40C_1v89 with every run simulated, so a corner costs about 4 minutes of one core. The bench's wall time grew by about 80 s.

## Results

All figures are model estimates from the runs above (schematic ring of ee0d564, wire_scale = 1). Shares are of the phase variance at the output, and the ps beside each is that source's own rms jitter.

| corner | jitter_rms_ps | worst N | ring_pn_1mhz_dbc | ring thermal | ring flicker | pump | bias | filter | ring power at the worst N |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 5.92 | 16 | -92.43 | 1.87 ps, 10.0% | 5.25 ps, 78.8% | 0.68 ps, 1.3% | 0.01 ps, 0.0% | 1.87 ps, 9.9% | 1.42 mW |
| ss_125C_1v71 | 7.25 | 18 | -91.00 | 2.83 ps, 15.2% | 6.16 ps, 72.1% | 0.91 ps, 1.6% | 0.01 ps, 0.0% | 2.41 ps, 11.1% | 0.98 mW |
| ff_n40C_1v89 | 5.08 | 24 | -92.84 | 1.40 ps, 7.6% | 4.69 ps, 85.3% | 0.46 ps, 0.8% | 0.00 ps, 0.0% | 1.27 ps, 6.2% | 2.16 mW |

Both rows are met at every corner on the schematic: the worst figure, 7.25 ps at ss_125C_1v71, is under the 12 ps of jitter and the 9 ps of jitter_stretch. Over N the figure ran from 4.81 to 5.92 ps at tt_027C_1v80, 5.47 to 7.25 ps at ss_125C_1v71 and 4.06 to 5.08 ps at ff_n40C_1v89. `doc/figures/phase_noise.png` shows the curves at the worst corner (ss_125C_1v71, N = 18). Its dashed curve is the free-running ring at that N's own carrier of 0.9 GHz.

The ring's phase noise at 1 MHz by device, in percent of the ring's total, with the white part of each device's share in brackets:

| corner | xmn | xmbc | xmnc | xmp | xmps | others |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 76.6 (3) | 8.8 (5) | 4.2 (33) | 4.1 (71) | 1.8 (98) | 4.4 |
| ss_125C_1v71 | 74.4 (6) | 7.4 (9) | 5.2 (52) | 5.2 (78) | 2.7 (99) | 5.1 |
| ff_n40C_1v89 | 85.9 (2) | 4.2 (3) | 2.9 (24) | 4.2 (76) | 0.9 (98) | 1.9 |

The flicker of the switching nfet xmn (4 um by 0.15 um) sets the ring. It conducts while the output falls, where the output's ISF is large and of one sign, so its noise does not average out over the cycle as the output's nearly symmetric ISF would suggest (at tt_027C_1v80 and N = 24 the output's own ISF has a mean of 2% of its rms).

### Linearity of the kicks

At N = 24 of each corner the output set was run again at twice the charge. The phase steps came out 1.997 (tt_027C_1v80), 1.998 (ss_125C_1v71) and 1.997 (ff_n40C_1v89) times those of the 1 fC kicks, by least squares over the 20 kicks, with 0.4%, 1.4% and 0.4% rms between the two sets of steps per unit charge.

### The ring against its share

Design review R11 gives the ring -95 dBc/Hz at 1 MHz from 1.2 GHz. The schematic ring misses it at every corner, by 2.6 dB at tt_027C_1v80, 4.0 dB at ss_125C_1v71 and 2.2 dB at ff_n40C_1v89, although the total still meets both rows. Two ways to close it, neither run:

- Scaling every width of the ring, its bias branch and its band bank by k at the same frequency lowers both kinds of noise by 10 log k. The 4.0 dB at ss_125C_1v71 need k = 2.5, which takes the ring from 1.42 to about 3.6 mW at tt_027C_1v80 and from 2.16 to about 5.4 mW at ff_n40C_1v89, over R11's 4 mW.
- xmn alone carries 74 to 86% of the ring's noise at 1 MHz, nearly all of it flicker, which falls roughly as 1/(W L). With everything else unchanged, xmn's gate area would have to grow about 7 times at ss_125C_1v71, 3 times at tt_027C_1v80 and 2 times at ff_n40C_1v89. Its gate loads the stage before, so the band plan would have to give back the capacitance. Twice the length at twice the width (8 um by 0.3 um) is four times the area and would close tt_027C_1v80 and ff_n40C_1v89 but not ss_125C_1v71.

## Not run, and limits of the estimate

- The figures above are on the schematic ring. The budget has also run on an interim extraction of the ring (flat vco netlist), where it found every net and device it needs, but that layout was still changing and its figures are not quoted here.
- Noise of the buffer, divider, retiming flop, detector and reference is not in the budget, and neither are the band switches and holds (see Device noise). No mismatch sample was run.
- The pump's noise comes from one operating point with up and dn on, weighted by the duty of the reset pulse. Noise from the switching edges themselves is not modelled.
- The ISF is sampled at 20 phases on the output and 9 on up and down, and interpolated linearly. Trial runs at tt_027C_1v80 and N = 24 with other kick plans (11 kicks on up and down, longer start and settling times) gave 5.34 to 5.54 ps against 5.54 ps here, so we take a few percent as the sampling error of the figure.
- The kicked ring runs at the fitted table's vctrl, within 1% of N f_ref, and its phase noise is scaled to the carrier rather than the vctrl corrected.
