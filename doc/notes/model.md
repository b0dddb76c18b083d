# Real-number loop model

The model in `model/` is the whole loop in SystemVerilog reals, with the power-good output of the ring's regulator, one block a module under the top `lahfwd_model`. It is event driven and runs at the reference rate: nothing happens between detector, pump and divider events except what the equations below give in closed form, so a 60 us cold start takes well under a second in Verilator. Its parameters come from a file (`+params=FILE`) that `lahfwd/fit.py` writes from block simulations at the corner.

## Blocks

| module | what it does |
|---|---|
| lahfwd_model_detector | tri-state detector. ref sets up, fb sets dn, both high clears both after `pfd_reset`. Edges during that reset are lost. pfd_reset_i clears both. Each cleared pair gives `phase_error_o` = fb edge less ref edge |
| lahfwd_model_pump | up gives Icp(1 + m/2), dn gives Icp(1 - m/2), both cut by freeze or by bias off. `pump_leak` leaves vctrl at all times |
| lahfwd_model_filter | R1 in series with C1, C2 across both. Between pump events the charge mean ramps at I/(C1 + C2) and the difference across R1 settles with tau = R1 C1 C2 / (C1 + C2), solved exactly. vctrl stops at either rail and then only C1 settles towards it. The preset holds both capacitors at the `vpre` level of its select |
| lahfwd_model_oscillator | ring frequency from the band's table, piecewise linear in vctrl from 0 to VDD. Phase is integrated along the filter's trajectory. Ring edges are made only while the output gate needs them |
| lahfwd_model_divider | fb toggles each N/2 counted ring cycles, N = 4P + S, and both edges come `divider_delay` later. An edge less than 1/`divider_fmax` after the last counted one is dropped, so above the top frequency every second edge is lost, above twice it every third, and so on |
| lahfwd_model_gate | two flops on the ring's rising edge and a latch open while the ring is low, as in ckgate, so the output is switched on ring edges with no runt pulse |
| lahfwd_model_regulator | pgood_o rises `pgood_delay_i` (s) after bias_enable_i rises and falls with it. A change of the enable during the wait starts it again. The ring's frequency does not follow the regulator, so the wait matters only through the logic |

The oscillator and the divider integrate the ring's phase with Simpson's rule over steps of a quarter of the filter's tau, and find the next edge by bisection inside the step that reaches it. Each event that changes the pump current starts a new filter segment, and every block that has an edge pending works out its time again. vctrl_o is refreshed every 10 ns while it moves, for observation only.

## Fit

`lahfwd/fit.py` measures the cells at the corner through the header and netlist that signoff hands the bench, all on the schematic with junction areas and estimated wire loads.

| parameter | run |
|---|---|
| ring | lahfwd/ring.py with its real loads: every band at 0.50 VDD, the lock band of each N from 16 to 24 at 0.40 and 0.60 VDD, and the lock bands of N = 16 and 24 at 0 and VDD. A band without a measured point takes the shape of the nearest band that has one, scaled by their 0.50 VDD frequencies |
| icp, pump_mismatch | cp with its bias, vctrl held at 0.50 VDD, up, upb, dn and dnb driven through 1 kOhm with 50 ps edges. For each code four overlapping pulse pairs, one a reference period, with up leading dn by 250 ps, dn leading by 250 ps, and the same by 1 ns. Both pulses of a pair end 300 ps after the later one starts. Icp and the mismatch come from the pairs' net charges, and the mismatch is the largest over the codes |
| pump_leak, vpre | operating points of the same deck with the pump frozen, one for each preset select |
| r1, c1, c2 | ac impedance of vctrl with the filter, the frozen pump and its bias, at 1 MHz and 10 GHz |
| pfd_reset | the detector driving the pump, ref and fb rising together through 50 Ohm with 1 ns edges; mean up and dn width |
| divider_fmax, divider_delay | lahfwd/divider.py: highest_frequency in three bisection steps from 1.6 to 4.0 GHz, and the retimed fb delay after ck at 1.2 GHz |

Note that the ring's own vctrl gate capacitance is not in C2, because the ring has no stable operating point for an ac run. The divider delay is taken from ck, one vcobuf later than the ring node that the model's phase stands for.

### Pump currents

In lock the detector turns up and dn on together, and its reset ends both a reset delay after the later edge. The fit drives the pump in the same way. A pair in which up leads by s carries a net charge of Iup (s + w) - Idn w + Q0, and a pair in which dn leads carries Iup w - Idn (s + w) + Q0, where w is the overlap and Q0 the charge that the switches inject. The difference of the two is (Iup + Idn) s, and their sum rises with s by Iup - Idn. Two skews (250 ps and 1 ns) therefore give both currents without w or Q0. Icp is their mean and the mismatch is (Iup - Idn) / Icp.

Q0 is a fixed charge and not a current. The pump bench leaves it out of its mismatch in the same way, because it takes each current from the change of charge between two skews, so the two figures can be compared directly.

The deck runs with Gear integration. Under trap the held node's current rang from one time step to the next, and a trial of the deck with ten skews stopped at a pulse edge with too small a time step (tt_027C_1v80, code 2). With Gear at tt_027C_1v80, a maximum step of 10 ps instead of 20 ps moved the mismatch from 1.14% to 1.12% and no Icp by more than 0.03%. At tt_027C_1v80 the pump part of the fit took 83 s, against 24 s for the lone pulses that it replaced.

## Bench

`benches/model/model.py` (bench `model`) runs the fit, builds `benches/model/model_cold.sv` (the model under `rtl/lahfwd_ctrl.sv`) and makes a cold start at every N from 16 to 24. The logic waits in BIAS for the regulator's pgood, so every cold start takes the power-good delay from its caller (`lahfwd.model.cold_start(..., pgood_delay=S)`, passed to the bench as `+pgood_delay_s`), with no default. The model bench measures the delay on the regulator itself (a start-up run of the regulator with the ring's BIAS load in the bench's own folder, `lahfwd/startup.py`) and prints it as pgood_us: 5.23, 7.11 and 3.84 us at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 (model bench at 3d2342c and 4237212, schematic). The cold start also reports bias_s, the time that the sequencer spent in its first BIAS. Each start that locks is followed by a reference outage and relock. The outage is the time that the fitted leakage needs to take an unheld vctrl from 0.50 VDD to a rail, with 20% margin, bounded to 2 us to 2 ms.

| figure | definition |
|---|---|
| bw_min_mhz, bw_max_mhz | unity-gain crossover of the open loop at the band and pump code that the logic chose, with the fitted Icp, R1, C1 and C2, the local slope of the band's table at N x 50 MHz, and the detector's half reference period of delay; least and greatest over N |
| pm_min_deg | phase margin at that crossover, least over N |
| relock_us | from the first reference edge after the outage to the later of the phase criterion and the lock flag (Relock, below), worst over N |
| relock_phase_us, relock_flag_us | the two times of relock_us alone, worst over N; no row |
| relock_phase_nN_us, relock_flag_nN_us | the same two times at each N; no row |
| search_fmax_ghz | highest ring frequency while the sequencer was in BAND or KVCO, over every N |
| cold_start_failures | values of N that did not reach lock within 8000 reference cycles |
| fit_mismatch_pct | magnitude of the fitted pump_mismatch, to set beside the pump bench's icp_mismatch_pct; no row |

The bench withholds bw_min_mhz, bw_max_mhz and pm_min_deg unless every N locked and gave a crossover, and the relock figures unless every N relocked by both measures. `benches/model/model_locked.sv` is a second top for runs started in lock, which `lahfwd.model.locked_response` drives for the loop bench's comparison.

### Relock

The lock detector counts fb edges in windows of reference cycles, so its flag says that the frequency is right but not that the phase has settled. Relock is therefore timed to the model detector's own phase error as well.

- From the first reference edge after the outage, the bench records every up and down pair that the detector completes over 2500 reference cycles (50 us), with its reference edge and its error (fb edge less reference edge).
- The phase criterion is met at the first reference edge from which every cycle to the end of the record has a pair with an error under 100 ps in magnitude. A cycle without a pair counts as over 100 ps. At least 500 cycles (10 us) must follow that edge, or the measurement fails and the bench withholds every relock figure.
- The lock flag's time is the first reference edge at which the sequencer is in LOCKED with the lock flag set, once it has passed through CLOSE. It does not need the lock bit to hold its value through the outage.
- relock_us is the later of the two at each N, worst over N, because the forwarded clock is back only when the gate is open and the phase has settled.

The detector still holds the dn pulse that the first fb edge of the outage started, so the first returning reference edge completes a pair with an error of about minus the outage (-2 ms). That cycle counts as unsettled like any other. The reference keeps its grid through the outage, so each N sees the single return phase that the ring's drift gives it, and no other return phase is run.

## Results

Each corner was run once with `signoff sim signoff/lahfwd.toml model --corner CORNER`, so every block parameter comes from the schematic at wire_scale = 1 and every figure from the model with those parameters.

| corner | bw_min_mhz | bw_max_mhz | pm_min_deg | relock_us | search_fmax_ghz | cold_start_failures | run time |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 1.163 | 1.760 | 59.83 | 3.44 | 1.558 | 0 | 5 min 57 s |
| ss_125C_1v71 | 1.213 | 1.605 | 60.00 | 3.44 | 1.392 | 0 | 5 min 40 s |
| ff_n40C_1v89 | 1.261 | 1.812 | 57.18 | 3.44 | 1.786 | 0 | 5 min 40 s |

That table was made with the ring whose floor legs took their current from the bias (commit fae9108). That ring's Kvco/f of 1.5 per volt at tt_027C_1v80 gave gain counts of about 75, outside the trim table, and every cold start ended in FAIL, which is why the ring was restored (doc/notes/ring.md). With the restored ring, `signoff sim signoff/lahfwd.toml model --corner C` at commit fd2663c gave:

| corner | bw_min_mhz | bw_max_mhz | pm_min_deg | relock_us | search_fmax_ghz | cold_start_failures |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 1.167 | 1.775 | 59.78 | 3.46 | 1.320 | 0 |
| ss_125C_1v71 | 1.216 | 1.681 | 59.51 | 4.08 | 1.528 | 0 |
| ff_n40C_1v89 | 1.280 | 1.811 | 57.31 | 3.44 | 1.598 | 0 |

The fit took about 290 s of that, most of it in the ring (about 200 s) and the divider search (about 130 s at tt_027C_1v80). The fitted blocks were as below, with Icp and the mismatch from the lone-pulse fit that the overlapping pairs have since replaced:

| corner | Icp code 0 to 7 (uA) | mismatch | leakage | R1, C1, C2 | minimum pulse | divider top, delay |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 18.99 to 50.01 | +14.9% | about -2 fA | 8.99 kOhm, 47.07 pF, 2.19 pF | 316 ps | 2.85 GHz, 226 ps |
| ss_125C_1v71 | 15.25 to 40.59 | +11.0% | -52 pA | 10.76 kOhm, 52.84 pF, 2.46 pF | 417 ps | 2.10 GHz, 295 ps |
| ff_n40C_1v89 | 23.67 to 62.21 | +16.9% | about 0 | 7.51 kOhm, 41.62 pF, 1.94 pF | 242 ps | 3.35 GHz, 180 ps |

A negative leakage pushes vctrl up. Only at ss_125C_1v71 is it large enough for a rail within the outage bound (1.09 ms from 0.50 VDD), and there the HOLD preset kept vctrl at 0.857 V through the whole 2 ms outage. At the other two corners the outage is the 2 ms bound. Every start locked in 1829 to 1893 reference cycles, and band search stayed well below the divider's top frequency at every corner (1.79 GHz against 3.35 GHz at ff_n40C_1v89).

That lone-pulse mismatch (the worst code, 11 to 17%) gave the model about 50 ps of static phase error. It is explained under Problems met.

### Overlapping-pair pump fit

With the pump fitted from overlapping pairs, `signoff sim signoff/lahfwd.toml model --corner C -j 2` on commit 834a1fb with the new fit gave the figures below. Every block parameter is from the schematic at wire_scale = 1 and every figure from the model.

| corner | bw_min_mhz | bw_max_mhz | pm_min_deg | relock_us | search_fmax_ghz | cold_start_failures | fit_mismatch_pct | run time |
|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 1.203 | 1.843 | 59.52 | 3.46 | 1.320 | 0 | 1.14 | 3 min 2 s |
| ss_125C_1v71 | 1.243 | 1.717 | 59.27 | 4.08 | 1.528 | 0 | 1.69 | 3 min 46 s |
| ff_n40C_1v89 | 1.339 | 1.899 | 57.68 | 3.44 | 1.598 | 0 | 1.02 | 3 min 39 s |

The fit took 160 to 198 s of each run. The fitted blocks were:

| corner | Icp code 0 to 7 (uA) | mismatch (worst code) | leakage | R1, C1, C2 | minimum pulse | divider top, delay |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 19.50 to 53.84 | +1.14% (code 1) | about -2 fA | 8.99 kOhm, 47.07 pF, 2.19 pF | 317 ps | 2.80 GHz, 205 ps |
| ss_125C_1v71 | 15.55 to 42.54 | +1.69% (code 4) | -52 pA | 10.76 kOhm, 52.84 pF, 2.46 pF | 417 ps | 2.20 GHz, 271 ps |
| ff_n40C_1v89 | 24.50 to 67.79 | -1.02% (code 7) | about 0 | 7.51 kOhm, 41.62 pF, 1.94 pF | 242 ps | 3.40 GHz, 161 ps |

We set the fit's mismatch beside the pump bench's, from `signoff sim signoff/lahfwd.toml pump --corner C --samples 0 -j 2` with the cells of commit 834a1fb. The two do not measure the same condition. The fit takes the worst of the eight codes at 0.50 VDD, and the bench takes the trimmed code (2 at all three corners) at four levels of vctrl from 0.45 V to VDD - 0.45 V.

| corner | fit, worst code (%) | fit, code 2 (%) | pump bench, icp_mismatch_pct | lone-pulse fit (%) |
|---|---|---|---|---|
| tt_027C_1v80 | 1.14 | 0.99 | 1.17 | 14.9 |
| ss_125C_1v71 | 1.69 | 1.61 | 1.05 | 11.0 |
| ff_n40C_1v89 | 1.02 | 0.33 | 1.32 | 16.9 |

The fit's worst code now lies within 0.7 percentage points of the pump bench at every corner, where the lone pulses read 11.0 to 16.9% against 1.05 to 1.32%. The static phase error that the model takes from it is about 3.6 ps at tt_027C_1v80, 1.14% of the 317 ps minimum pulse.

The pairs also give Icp closer to the pump bench. At code 2 the fit gives 29.23, 23.25 and 36.80 uA at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, and the pump bench 29.30 to 29.45, 23.29 to 23.46 and 36.94 to 37.10 uA at its two vctrl levels either side of 0.50 VDD. The lone-pulse deck gave 28.06 uA at tt_027C_1v80 (rerun outside signoff with the corner's header from the pump run). The fit now takes Icp from the pairs too, and bw_min_mhz is 2 to 5% above the fd2663c table, in line with the higher Icp.

With `tests/faults/pump_unit_leg.patch` applied to a copy of the project, the same command at tt_027C_1v80 gave Icp of 9.53 to 25.14 uA, bw_min_mhz = 0.647, bw_max_mhz = 0.944 and pm_min_deg = 53.1, so bandwidth_min fails. That run used the bench before its slow-ring retry, which gives no retry at this corner. The fault was not run at the other two corners.

`tests/faults/model_pump_half.patch` halves the up and down currents of the model's pump (`lahfwd_model_pump`) at every code, and the sign-off expects model_agreement to fail under it. It has not been run through the loop bench. As a model-only estimate of what the loop bench's comparison will see, we ran `lahfwd.model.locked_response` from a script outside the project on the parameter file of each run in the table above, once as fitted and once with every Icp halved, which is what the patch does inside the model. Each run holds vctrl at the fitted 0.50 VDD preset level, starts a reference of exactly 50.000 MHz 2 ns after the model's next fb edge (as the loop bench does), pulls in over 200 reference edges, takes a 2 ns step and runs 100 edges more. Band and code are those that the logic chose at N = 24, and at ss_125C_1v71 also those of the pump bench, since the logic chose band 0 there and the pump bench band 1. With the patch applied to a copy of the project, the same run at tt_027C_1v80 gave exactly the errors of the run with Icp halved in the parameters.

| corner | band, code | Icp | largest difference after the step | edge after the step |
|---|---|---|---|---|
| tt_027C_1v80 | 3, 2 | 29.23 uA | 32.5% | 8 |
| ss_125C_1v71 | 0, 1 | 19.40 uA | 33.7% | 7 |
| ss_125C_1v71 | 1, 2 | 23.25 uA | 32.4% | 9 |
| ff_n40C_1v89 | 7, 2 | 36.80 uA | 32.9% | 8 |

The difference is in % of the step, and it peaks 7 to 9 edges after the step, so the first 40 edges give the same figures. Both runs of each pair were within 15 ps of zero error over the 20 edges before the step. These compare two model runs. The loop bench compares the halved model with the transistor settling run, so what it reads also holds the fitted model's own error against the transistors.

### Relock to the phase criterion

`signoff sim signoff/lahfwd.toml model --corner C --samples 0 -j 2` was run one corner at a time on commit 210761a. Every block parameter is from the schematic at wire_scale = 1 (the ring from its extraction) and every figure from the model. Each cell gives the phase criterion and then the lock flag's time in us.

| N | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| 16 | 0.58, 2.80 | 2.16, 2.80 | 1.20, 2.80 |
| 17 | 1.30, 2.80 | 0.58, 2.80 | 1.12, 2.80 |
| 18 | 1.50, 3.44 | 1.46, 3.44 | 1.20, 3.44 |
| 19 | 1.68, 3.46 | 2.10, 3.44 | 0.80, 2.80 |
| 20 | 1.44, 2.80 | 2.08, 2.78 | 0.82, 2.80 |
| 21 | 1.50, 3.44 | 1.78, 3.44 | 1.20, 3.44 |
| 22 | 1.56, 2.80 | 2.00, 2.80 | 0.82, 2.80 |
| 23 | 1.36, 2.80 | 1.28, 2.78 | 0.72, 2.78 |
| 24 | 1.42, 2.80 | 2.12, 2.80 | 1.06, 2.80 |
| relock_us | 3.46 | 3.44 | 3.44 |

| corner | bw_min_mhz | bw_max_mhz | pm_min_deg | jitter_rms_ps (estimate) | run time |
|---|---|---|---|---|---|
| tt_027C_1v80 | 1.2528 | 1.7295 | 59.93 | 3.6806 | 220 s |
| ss_125C_1v71 | 1.2697 | 1.699 | 59.40 | 4.7164 | 229 s |
| ff_n40C_1v89 | 1.234 | 1.8097 | 56.98 | 3.0858 | 233 s |

After an outage from LOCKED the phase settles first, in 0.58 to 2.16 us, and the flag follows at 2.78 to 3.46 us with 2 to 27 ps of phase error, so relock_us is still the lock detector's time and is unchanged from the flag-only figure. The flag comes 139 to 140 reference cycles after the return, the floor of four good 32-cycle windows after HOLD and the prelude, or one window (32 cycles) later where the first window missed. The other figures match those of the same command on commit 89b46db at tt_027C_1v80, which took 216 s, so recording the 2500 cycles added about 4 s to the bench.

The relock_us of the older tables above is the lock flag's time, the figure now printed as relock_flag_us.

A weaker loop shows the difference. With the tt_027C_1v80 parameter file of that run and every Icp scaled, N = 24 and a 2 ms outage, run through `lahfwd.model.cold_start` from a script outside the project, the phase criterion came at 1.42 us as fitted, 5.02 us with a quarter of the current and 29.88 us with a twentieth, while the flag rose at 2.80, 3.44 and 8.56 us. With a fiftieth the flag rose at 6.64 us and the phase error was not held under 100 ps within the 50 us record, so the measure failed. The flag alone would have passed the relock row in both of the last two cases. tests/test_model.py keeps the fitted case, the half current and the fiftieth, after a 40 us outage.

With `tests/faults/pump_unit_leg.patch` applied to a copy of commit 9f9e2f9, `signoff sim signoff/lahfwd.toml model --corner tt_027C_1v80 --samples 0 -j 2` gave bw_min_mhz = 0.6913, so bandwidth_min still fails under the fault. There the phase criterion came at 1.20 to 2.76 us and relock_us stayed at the flag's 3.44 us.

### Regulator wait

`signoff sim signoff/lahfwd.toml model --corner C -j 1` was run at each corner on commit fb44908, with the cold start waiting in BIAS for the model's pgood 5 us after the bias enable. Every block parameter is from the schematic at wire_scale = 1 (the ring from its extraction) and every figure from the model.

| corner | cold_start_failures | bias_s | cold start, reference cycles | bw_min_mhz | bw_max_mhz | pm_min_deg | relock_us | search_fmax_ghz | run time |
|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 0 | 4.94 us | 2044 to 2076 | 1.2485 | 1.7291 | 59.93 | 3.44 | 1.298 | 246 s |
| ss_125C_1v71 | 0 | 4.94 us | 2044 to 2076 | 1.266 | 1.693 | 59.44 | 3.46 | 1.273 | 238 s |
| ff_n40C_1v89 | 0 | 4.94 us | 2044 to 2076 | 1.2309 | 1.8057 | 56.95 | 3.44 | 1.470 | 270 s |

Every N from 16 to 24 locked at every corner. BIAS lasted 4.94 us at every N, because pgood comes 5 us after the enable and the start write about 0.1 us after it. The cold starts took about 215 reference cycles more than the 1829 to 1893 of the runs before the wait, and every other figure is the one that the clean-clone CI run at e166cde gave (the README's table), so the wait changes nothing after BIAS.

A script outside the project also ran `lahfwd.model.cold_start` at commit 49e0cfd on tests/cases/model_params_tt.txt and on the logic bench's eight plant files, at every N from 16 to 24 with pgood_delay = 5 us. Every start locked in 2044 to 2076 reference cycles with bias_s = 4.94 us, except N = 22 to 24 on the unreachable plant, which ended in FAIL as they did before the wait (a copy of commit a0e0379, before the wait, gave the same FAIL there and 1829 to 1861 cycles for the rest on model_params_tt.txt, the typical and the unreachable plant).

### Crossings

`make crossings` runs the model bench at each crossing of benches/crossings/corners.toml, beside the block benches and in the same command:

    LAHFWD_DIVIDER=all signoff sim benches/crossings/corners.toml ring pump divider gate model --corner C --samples 0 --out build/crossings/C

The model bench was run alone at one crossing to show that this works, with `LAHFWD_DIVIDER=all signoff sim benches/crossings/corners.toml model --corner ss_n40C_1v71 --samples 0 -j 2` on commit 210761a (the variable bears only on the divider bench). Every block parameter is from the schematic at the crossing and every figure from the model. The other three crossings have not been run with the model bench.

| figure | limit | ss_n40C_1v71 |
|---|---|---|
| bw_min_mhz | at least 1 | 1.200 |
| bw_max_mhz | at most 4 | 1.727 |
| pm_min_deg | at least 50 | 59.61 |
| relock_us | at most 15 | 3.44 |
| relock_phase_us (no row) | | 2.20 |
| relock_flag_us (no row) | | 3.44 |
| jitter_rms_ps (estimate) | at most 12, stretch 9 | 3.87 |
| cold_start_failures | | 0 |
| fit_mismatch_pct (no row) | | 2.81 |

At each N the phase criterion came at 1.60 to 2.20 us and the flag at 2.80 to 3.44 us, with 2 to 20 ps of phase error when it rose. The fitted leakage there reads zero, so the outage is the 2 ms bound. The bench took 228 s.

## Trim table on the re-centred ring

The ring re-centred for the regulator has a bent tuning curve: from 0.40 to 0.45 VDD its slope is 1.45 to 1.82 times the chord from 0.40 to 0.60 VDD that dcount measures, against 1.04 to 1.11 before (doc/notes/ring.md). The trimmed crossover therefore splits in two groups at one dcount, depending on where the band puts the lock point. With the table aimed at 1.5 MHz, the model bench gave bw_min_mhz 0.877, 0.963 and 0.872 at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 (branch runs at 4237212), against the specification's 1 MHz, with bw_max_mhz up to 2.34.

The table (rtl/trim_table.py, TARGET) is now aimed at 2.0 MHz, which raises every code by one or two steps at the counts that the ring gives (dcount 32 to 39 at the corners). The model bench at ff5eb34's cells and table (runs before that commit's time-out change, schematic and extracted ring, model figures) gave:

| corner | bw_min_mhz | bw_max_mhz | pm_min_deg | jitter_rms_ps (estimate) |
|---|---|---|---|---|
| tt_027C_1v80 | 1.201 | 2.890 | 53.30 | 3.41 |
| ss_125C_1v71 | 1.306 | 2.467 | 53.22 | 4.13 |
| ff_n40C_1v89 | 1.094 | 3.056 | 54.58 | not reached |

The ff_n40C_1v89 run was stopped by signoff's 20-minute time-out during its jitter budget on a machine running eight other simulations, after its bandwidth and margin figures had been printed, so its jitter figure is not from that run. The bench's time-out is now 40 minutes. The logic bench passed on the new table (logic_bench 0, lor_detect 5.12). The lower codes that the old table gave are no longer chosen at these counts, and the loop's crossover now spans 1.1 to 3.1 MHz instead of 1.0 to 2.1 MHz, with phase margin at least 53 degrees in these runs.

## Problems met

- Verilator 5.046 turns `$realtime` into an integer when it is multiplied (`$realtime * 1.0e-9`), which rounded every edge to a whole nanosecond. The time is now copied into a real first, in `lahfwd_model_pkg::now`.
- A pump driven against a rail restarted its rail segment forever. The restart recomputed vctrl a few 1e-17 V past the rail, and the next crossing came 1e-24 s later, a zero delay at the 1 fs precision. vctrl now snaps to a rail within 1 nV, and crossings inside the time precision are ignored.
- The first pump fit used operating points with up or dn held on. The replica amplifier then retrims the down current, which read as 34% mismatch. Short pulses replaced them.
- The next fit fired a lone 3 ns up pulse and a lone 3 ns down pulse 4 ns after it, and read 11.0 to 16.9% mismatch against 1.05 to 1.32% from the pump bench. The down pulse came while the replica loop was still settling from the up pulse. With the same deck at tt_027C_1v80 (outside signoff), moving the down pulse to 17 ns and 37 ns after the up pulse gave 3.0% and -0.58% instead of 14.9%. The fit now drives overlapping pairs one reference period apart, as the detector does in lock (Pump currents, above).
- The locked bench released the detector at the same time step as an fb edge, so dn could start from that edge and pump for a whole period. The release now comes a quarter period after the edge.
- The cold start bench waited for reference edges during the outage, when there are none, and ran on without end. The outage is now a delay.
- The lock flag keeps its value through HOLD, because its detector runs on the reference. Relock is therefore timed to LOCKED after CLOSE.
- The first bias_s read the sequencer's state from the status register, as the rest of the cold start does, and gave 0.04 us. In the cycle of a register write the read multiplexer shows the written register, so the control register's value was taken as IDLE. The time in BIAS is now taken from the sequencer's own state.

## Not modelled

- Jitter. The ring carries no noise yet, so the bench prints no jitter_rms_ps.
- Supply pushing. `kvdd` is read but the model has no supply input.
- Bypass. Retimed and bypassed feedback share the one fitted divider delay.
- The preset's own settling. The preset switch and buffer are taken as ideal, which is fair because every preset in the sequencer lasts 128 reference cycles or more.
