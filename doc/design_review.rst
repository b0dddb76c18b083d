Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each finding below is a failing case they could show, with the fix taken into the plan and the test or run that covers it. A second reading of the plan and specification added S1 to S3, which were worked by hand and not simulated when found.

Where the covering bench is not built or the row is not met, the row says so and the item stands on the pending list (``signoff/pending``). Nothing in this table eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - R1
     - Band search judges each band at vctrl = 0.50 VDD, but band targets set at the pump's compliance edges leave no band bracketing 1.2 GHz at ss_125C_1v71 (N = 24), or 0.8 to 0.95 GHz at ff_n40C_1v89.
     - high
     - Bands are measured over 0.40 to 0.60 VDD. End bands are targeted at 0.50 VDD with half a band step to spare. FAIL means the target lies outside every band's 0.40 to 0.60 VDD range.
     - band_low, band_high, band_overlap (ring bench, every band over 0.40 to 0.60 VDD at each corner) and the model's cold start at every N from 16 to 24 at every corner (model bench). Both met on the schematic.
   * - R2
     - The gain count at 0.60 VDD runs the ring at up to 1.55 GHz for N = 24, beyond a divider rated to 1.32 GHz, so dcount reads low and CLOSE drives the pump to the rail.
     - high
     - Prescaler and counters count to 1.6 GHz at every corner. The preset returns to 0.50 VDD for 128 cycles before CLOSE. The model's divider drops edges above its measured top frequency.
     - divider_ratios at 0.8 and 1.6 GHz (divider bench) and the model's cold start, whose divider drops edges above the top frequency that the fit measures. Met.
   * - R3
     - After loss of reference the detector holds dn and the ring slows, so four quiet fb edges behind a two-flop synchroniser flag the loss after 8.0 to 9.2 reference periods.
     - high
     - The reference toggle is sampled on fb's falling edge, two quiet fb periods raise the flag, and the flag freezes the pump and gates the output directly.
     - lor_detect at trimmed bandwidths of 1.0 and 2.1 MHz (logic bench): 4.28 and 4.71 reference periods.
   * - R4
     - HOLD lived in the ref_in sequencer, which stops with ref_in, so the output stayed enabled for the whole outage.
     - high
     - The fb-domain flag clears the gate enable and freezes the pump without the sequencer. The ref_in domain enters HOLD when the reference returns.
     - lor_runt, and the logic bench's outage and hold cases, which stop ref_in and check the gate, the freeze and the preset. The planted fault ``tests/faults/lor_gate_enable.patch`` fails logic_bench.
   * - R5
     - No way out of a calibration cut by a reference gap, of a CLOSE that never locks, or of N rewritten while locked.
     - high
     - A loss before CLOSE restarts from BIAS. CLOSE times out after 2048 cycles, recalibrates once, then enters FAIL. Loss of lock gates the output. Writes to registers 0 to 2 while the sequencer runs are refused and set err.
     - logic_bench cases: timeout, an outage during band search, and every register refusal.
   * - R6
     - With no reset, the clock gate's synchroniser or latch can power up at 1 and pass the first ring edges.
     - medium
     - rst_n clears the synchroniser and the latch in ``ckgate``.
     - gate_runt (gate bench), whose power-up run ramps the supply with rst_n held low and counts every pulse of clk_out above 10% of the supply before the release. The fault ``tests/faults/gate_latch_phase.patch`` checks that the bench sees a latch on the wrong phase.
   * - R7
     - In lock every fb edge sits on a reference edge, so the Gray count read on ref_in's rising edge gives 31, 32 or 33 at random and four exact windows take about 19 us against the 15 us relock row.
     - high
     - Crossings are sampled on the other clock's falling edge.
     - relock (model bench, every N at every corner) and logic_bench with 20 ps rms of seeded jitter and a 50 ps offset of both signs.
   * - R8
     - R1 x C1 is 35% high at ss_125C_1v71. With C1/C2 = 15 the phase margin falls to 49.9 degrees at 2.1 MHz.
     - high
     - C1/C2 = 20 (C2 = 2.35 pF with the vctrl node's own capacitance counted in it). The code table uses the exact crossover. The model uses R and C at the corner.
     - Built in ``cells/lpf.spice`` (R1 = 9 kOhm, C1 = 47 pF, drawn C2 = 2.15 pF). phase_margin (model bench, every corner and N, with R and C fitted at the corner).
   * - R9
     - The transistor loop opened the output gate only after four lock windows, near the end of the run, so power could miss the output branch and its 100 fF load.
     - medium
     - The loop starts with the output gate enabled, and power_mw fails unless clk_out toggles at the locked rate in its window. The run is 2.6 us.
     - power, loop bench at tt_027C_1v80. The bench withholds power_mw, so the row fails, when clk_out gives fewer or more than 1200 rising edges within 2% in the last microsecond.
   * - R10
     - An extracted ring runs at 0.45 to 0.8 of its schematic, so a top band 21% above 1.2 GHz on the schematic can end near 1.0 GHz once drawn.
     - high
     - Every cell carries estimated wire loads scaled by ``wire_scale``, and band targets are set with them doubled until the ring is drawn and extracted.
     - The ring is drawn (``layout/vco.tcl``) and every bench simulates its extraction; the other cells keep their wire loads, and band_*_wires2 are still printed for them. The band plan was re-centred on the extraction, and band_low, band_high, band_overlap (ring bench) and ring_cell_overlap (signoff/vco.toml) are met at every corner on it. The ratio of extracted to schematic frequency by band and corner is in doc/notes/layout.md.
   * - R11
     - The ring's jitter line assumed a brick-wall high-pass. A zero at a quarter of the crossover suppresses the ring only at first order, up to 25 ps at the trim's low edge.
     - high
     - The ring is budgeted through the loop's high-pass at 1.0 MHz and the worst corner, and must reach -95 dBc/Hz at 1 MHz from 1.2 GHz. Ring power may go to 4 mW.
     - jitter and jitter_stretch (model bench, every corner, budget in ``lahfwd/jitter.py`` on the extracted ring). The ring reaches -96.3 dBc/Hz at 1 MHz from 1.2 GHz at tt_027C_1v80 (-94.7 and -98.3 at ss_125C_1v71 and ff_n40C_1v89) after five recorded attempts that spent power on it, and draws at most 2.95 mW; doc/notes/jitter.md.
   * - R12
     - A swap of two pump weights, or a loss-of-reference detector one stage slower, need not fail any row, so such planted faults would catch nothing.
     - high
     - The faults are one repeated leg of the pump's unit current left out (every code halves, bandwidth_min fails) and the gate enable not cleared by the loss-of-reference flag (logic bench).
     - ``tests/faults/pump_unit_leg.patch`` (bandwidth_min, model bench) and ``tests/faults/lor_gate_enable.patch`` (logic_bench), run by signoff's faults check.
   * - S1
     - HOLD keeps the codes but nothing drives vctrl. With 1 nA of leakage on 49 pF, a 100 ms outage at 125 C takes vctrl to a rail. At the low rail the ring and fb stop, the fb-clocked flag can't clear, and the pump stays frozen.
     - high
     - The loss-of-reference flag will also assert the vctrl preset at 0.50 VDD, released on entering CLOSE. The relock case runs with pump leakage and an outage long enough for vctrl to reach a rail.
     - The loss-of-reference flag asserts the preset. The logic bench's hold case runs a 1 ms outage with 75 nA of pump leakage and holds vctrl within 10 mV of 0.50 VDD.
   * - S2
     - Pump-down after a lost reference can take vctrl below an NMOS threshold within 60 ns, so a ring with no floor current stalls and fb, which clocks the detector, stops before the flag.
     - high
     - The ring has an always-on starving leg in every stage and in its bias branch, so it keeps running at vctrl = 0. The model's oscillator must be fitted down to 0 V.
     - Built in ``cells/vco.spice``. The project row ring_floor (ring bench) holds f(vctrl = 0) at 0.6 of f(0.50 VDD) or more in every band at every corner, and the model's ring table runs from 0 V to VDD.
   * - S3
     - Writes after lock have two readings. If LOCKED and FAIL count as running, neither a new N nor the restart that FAIL waits for is possible without rst_n. If not, N changes with the output on.
     - high
     - An IDLE state. Clearing start is always accepted, gates the output and enters IDLE. Other writes to registers 0 to 2 are accepted only in IDLE or FAIL, and setting start there begins at BIAS.
     - The logic bench's registers case.

Review of the first loop
------------------------

The landed first loop was read block by block and its clean-clone CI run repeated. The numbers below come from short single-block runs on the schematics at wire_scale = 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - D1
     - The whole transistor loop takes 1300 to 1360 CPU s per simulated us, about 65 minutes a corner, and CI about 100 of its 120 minutes, so the logic, the block benches and the model cannot be added to it.
     - high
     - Two runs serve in CI: a settling run with the oscillator and dividers as one reference-rate phase integrator fitted at the corner, and ten reference cycles of the whole IP on transistors started in lock. The whole loop stays as ``make loop-full``.
     - Loop bench time a corner and CI wall time, recorded in ``doc/notes/loop.md``: the ten cycles are now one transistor run, and the loop bench took 17.5 to 22.6 and 16.7 to 20.2 minutes a corner and CI 2572 and 2413 s in the clean-clone runs at bbcd357 and 3cc8b56 (17.0 to 24.9 minutes and 2602 to 3070 s at e4f6985 and 7d4aa90), still over the 20 minutes aimed at (pending as loop_bench_time), and within the 45 by two minutes. With the settling run at 50.000 MHz and the fault model_pump_half, the loop bench took 19.1 to 21.4 minutes a corner and CI 64.6 minutes at a7944a1, over the 45. With the run store (``lahfwd/spice.py``: a planted fault reruns only the runs it touches, and the benches of a corner share the model's fit) and the pump's mismatch samples measuring only their row's figure, the loop bench took 15.3 to 18.9 minutes a corner (bypass 16.6) and CI 1983 s (33.0 minutes: spec check 1613 s, faults check 336 s) in the clean-clone run at 06ea259, with every figure of a7944a1 to the printed digit. Both met. ten_cycle_count and ten_cycle_correction met at every corner (loop bench).
   * - D2
     - Bands 0 and 1 overlap by only +1.1% (tt_027C_1v80), -0.7% (ss_125C_1v71) and +2.75% (ff_n40C_1v89) over 0.40 to 0.60 VDD, because equal capacitance steps on a 7.5 to 1 bank make the top step larger than a band's tuning range.
     - high
     - A fixed MIM of about 0.75 unit on every stage shrinks the top step.
     - band_overlap (ring bench): 5.97 to 6.98% at the three corners, 11.6 to 12.0% with doubled wire loads. Met.
   * - D3
     - The loop run ramped the supply with uic and vctrl set by .ic. The preset and pump switch pfets pulled vctrl into the unpowered well, so the loop started about 1.1% slow as well as 2 ns late.
     - high
     - The supply is at its value from t = 0 in every loop run, and the bench checks that vctrl is within 1 mV of its preset at the first phase step.
     - Every loop run starts from an operating point with the supply at its value and the IP in IDLE: the logic's IDLE outputs are held over it, so the bias runs and the preset holds vctrl and the zero node from t = 0, and IDLE runs the lock band while the ring settles (``doc/notes/loop.md``). Since the ten cycles hold vctrl and the zero node by a bench source at 24 x 50 MHz, vctrl_start_error_mv is 0.37 to 0.76 mV at the three corners (clean-clone CI run at a7944a1), within the 1 mV, and ten_cycle_start is off the pending list.
   * - D4
     - The always-on legs, gates at vdd, carried 79% of the ring's current, so the supply pushed the ring (1.17 GHz/V) harder than vctrl tuned it (1.03 GHz/V).
     - high
     - Feeding the always-on legs from the beta multiplier was built and withdrawn: the floor current then follows no process corner, Kvco/f spread from 1.0 to 2.6 per volt, and the trim could not hold it (doc/notes/ring.md). A local regulator for the ring is the next step.
     - kvdd_mhz_per_v and supply_ratio (ring bench) and the project row ring_supply, missed at 1.18 to 1.20 and pending.
   * - D5
     - The detector's offset followed the reference edge: 33, 115 and 133 ps of static phase error with 0.1, 1 and 2 ns reference edges at tt_027C_1v80, code 0. The benches' 100 ps edges hid it.
     - high
     - Identical input buffers for ref and fb inside the detector, and ref_in driven with 1 ns edges through its source impedance in every bench.
     - phase_error_pump (pump bench, 8 mismatch samples a corner) and phase_error_loop (loop bench), met. The offset still moves with the reference edge between 0.1 and 2 ns, pending as pfd_edge_offset.
   * - D6
     - The bias start-up did not release at ff_n40C_1v89. The kick node stayed at 1.66 V and ibop was 1.20 uA against 2.04 uA at tt_027C_1v80.
     - medium
     - The kick pulls pb towards vss instead of bridging it to nb, with a sense device of w = 8 um.
     - The project rows bias_kick and bias_current (pump bench) at every corner. Met.
   * - D7
     - Band search for N = 24 visits 1.56 GHz at tt_027C_1v80 and 1.78 GHz at ff_n40C_1v89, above the divider's 1.6 GHz rating at ff.
     - medium
     - The divider bench measures the highest input frequency counted correctly at each corner, and the model's divider drops edges above it.
     - f_max_ghz (divider bench, 2.24 to 3.63 GHz over the corners) against search_fmax_ghz (model bench, 1.32 to 1.60 GHz), with the cold start at every N at every corner.

Review of the logic, model and corners
--------------------------------------

The landed logic, model and corner benches were read block by block and their clean-clone CI run repeated. A missing reference edge (E10) is measured but not guarded, since the guard goes beyond the specification. The benches and rows named for E1, E2 and E4 to E10 ran again in the clean-clone CI run at 6796b3e, every row met, with the figures given in the README. E3 rests on the crossings run in ``doc/notes/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - E1
     - Both loop runs set the reference to the ring's own rate at the 0.50 VDD preset divided by 24 (47.26, 45.50 and 49.17 MHz), so the loop never pulled in from where CLOSE leaves it and locked at 1.134, 1.092 and 1.180 GHz, and power and retime_margin were measured below 1.2 GHz.
     - high
     - The settling run starts at the preset with the reference at exactly 50.000 MHz, pulls in, and takes a 2 ns step once settled. The ten cycles hold vctrl (and the filter's zero node) by a bench source where the whole IP runs at 24 x 50 MHz, and run their reference at exactly 50.000 MHz.
     - lock_typical, lock_corners and phase_error_loop from the settling run at 50.000 MHz, pull_in_us printed; locked_ghz within 0.2% of 1.2 GHz or the bench fails; retime_margin and power at 1.2 GHz (loop bench, ``doc/notes/loop.md``). Clean-clone CI run at a7944a1 (schematic): lock_error_ps 10.97, 69.60 and 33.74 at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, pull_in_us 1.24, 1.96 and 0.84, locked_ghz 1.19998 to 1.20005, ring_drift_pct -0.0026 to 0.0025, retime_margin_ps 224 to 364, power_mw 3.44 at tt_027C_1v80, lock_bypass 11.31 ps. Met.
   * - E2
     - The divider bench judged one period after skipping N/2 input periods of a (2N + 4) window. At ss_n40C_1v71 the counters start from uic and settle into state 5 or 7, so the first frame is irregular and the window held one judged edge: N = 20 to 27 at 1.6 GHz and every ratio at 0.8 GHz with doubled wires read as wrong while every period was N. f_max_ghz searched N = 16 and 19 only.
     - medium
     - Every period of d and fb is judged from the first regular frame, which must begin within N + 12 input periods of the start, over 3N + 13 periods. A run with too few edges is a failed measurement that withholds wrong_ratios. f_max is searched at P = 4, 5 and 6 with S = 0 and 3, and the model's divider limit comes from the same six ratios.
     - divider_ratios (divider bench) and ``tests/test_divider.py``. ``signoff sim`` on the divider bench at 57967b2 (schematic): 0 wrong at tt_027C_1v80, ss_125C_1v71, ff_n40C_1v89 and the crossing ss_n40C_1v71, each at wire_scale 1 and 2; f_max_ghz 2.80, 2.20, 3.55 and 2.05 GHz, the same for all six ratios (``doc/notes/divider.md``). The make crossings command on the cells of 4426a34 gave 0 wrong at all four crossings at both wire scales. Met, and crossing_divider is off the pending list.
   * - E3
     - Bandwidth, phase margin and relock were held only at the three sign-off corners, since make crossings ran the ring, pump, divider and gate benches but not the model bench.
     - medium
     - make crossings runs the model bench at every crossing, with the block benches.
     - bw_min_mhz, bw_max_mhz, pm_min_deg and relock_us at the four crossings (the make crossings command on the cells of 4426a34, model fitted at each crossing, ``doc/notes/crossings.md``): bandwidth 1.176 to 1.854 MHz, phase margin at least 58.07 deg, relock 3.44 us at each. Met.
   * - E4
     - model_agreement compared the model with the ten transistor cycles, whose steps at edges 9 and 10 leave one cycle of loop response, so a model with half or twice the gain scored 8 to 17% and passed.
     - high
     - The model is compared with the settling run's response to its 2 ns step over 100 cycles. The ten-cycle comparison is printed without a row.
     - model_agreement (loop bench) and the planted fault ``tests/faults/model_pump_half.patch``, which halves the model's pump current and must fail it in signoff's faults check. Clean-clone CI run at a7944a1: 8.41, 3.88 and 6.44% at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, and with the fault 40.56 and 35.65% at tt_027C_1v80 and ss_125C_1v71 (faults check). Met, and the fault is caught.
   * - E5
     - The fit read 11 to 17% of pump mismatch from a lone up pulse and a lone down pulse 4 ns apart, while the replica loop was still recovering from the first, against 1.05 to 1.32% in the pump bench.
     - medium
     - The fit drives overlapping up and down pairs one reference period apart with skews of 250 ps and 1 ns of each sign, and takes both currents from the net charges.
     - fit_mismatch_pct (model bench) beside icp_mismatch_pct (pump bench): 1.14, 1.69 and 1.02% against 1.17, 1.05 and 1.32% at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 (``signoff sim`` on the cells of 834a1fb, ``doc/notes/model.md``).
   * - E6
     - The clock gate's rst_n drove the latch NAND directly, so rst_n falling while ck was high cut that high phase short, a runt on the forwarded clock at about half of all resets of a running IP. Once the gate bench dropped rst_n while the clock ran, it counted 12 runts at tt_027C_1v80. A keep loop on the output NAND, tried first, only narrowed the race to a 14 ps window before the ck rise, and gate_runt read 2 at ss_125C_1v71.
     - high
     - rst_n clears only the first synchroniser flop at once. The second flop and the latch follow through the clocked path, as a falling enable does, so gate_on changes only while ck is low. A delayed RC clear of the second flop and the latch (6.8 to 14.0 ns) covers a stopped clock at power-up, and with the clock running it always finds them cleared, since the clocked path takes at most 2.46 ns at 0.8 GHz. The keep loop was removed.
     - gate_runt (gate bench: rst_n falling at 20 phases of a running clock at 1.2 and 0.8 GHz, and a 24 ns reset on the running clock after power-up). ``signoff sim`` on the gate bench at 44fda72 (schematic): 0 at tt_027C_1v80, ss_125C_1v71, ff_n40C_1v89 and the four crossings, and one-off sweeps in 2 ps steps across the ck rise at tt_027C_1v80 and ss_125C_1v71 gave no runt in 540 falls (``doc/notes/gate.md``). The planted fault ``tests/faults/gate_latch_phase.patch`` still fails gate_runt (86 runts at tt_027C_1v80). Met.
   * - E7
     - The loss-of-reference flag waited 8 quiet fb periods outside CLOSE, LOCKED and HOLD. With band 8 at 0.50 VDD and N = 24 that is about 15, 23 and 9 reference periods at tt, ss and ff, and 8.8 to 24.8 on the model's plants.
     - high
     - The detector learns fb's rate against the reference from its own samples and waits 1, 2 or 3 quiet fb periods by that rate. Every change of band, preset or N restarts the learning through a toggle on the same reference edge. Below 2/3 of the reference rate a second sample on the rising fb edge saves a period against the divider's short pulse.
     - lor_detect, the worst of an outage in BIAS, BAND, KVCO, TRIM, CLOSE, LOCKED and HOLD on every plant of the logic bench, with no false flag in any run (``doc/notes/logic.md``). ``signoff sim`` on the logic bench at d321737 (model plants): 5.86 reference periods at worst (BAND). Met.
   * - E8
     - lock_o and the status lock bit are clocked by the reference, so they read 1 through an outage, and the status lor bit read 0. relock_us timed the lock flag, which checks frequency only, so it measured the detector's floor of about 141 cycles.
     - medium
     - lock_o and the status lock bit are cleared by the fb-domain flag, the status lor bit reads the flag itself, and pfd_reset is asserted whenever the flag is, so the pump can keep its bias through a freeze. relock_us is the later of the lock flag and a detector phase error held under 100 ps to the end of a 50 us record. A phase criterion in the lock detector itself is not built.
     - Logic bench, every outage: lock_o 0, status lock 0 and lor 1, and pfd_reset high whenever freeze is. relock (model bench) with relock_phase_us and relock_flag_us printed and ``tests/test_model.py``; ``signoff sim`` at 210761a (model): phase 0.58 to 2.16 us and flag 2.78 to 3.46 us over N at the three corners, relock_us 3.46, 3.44 and 3.44 us. Met.
   * - E9
     - The band switches' off nodes floated, so the ring drifted 0.07 to 0.15% over its first 130 ns while they settled, which held the ten cycles' IDLE at 110 ns.
     - medium
     - Each off switch node is held to its stage output by a minimum pfet on the band bit, which sits across the unit capacitors and leaves them floating at the ring's rate.
     - period_drift_pct (ring bench, no row): -0.0001 to 0.0003% at the three corners and at most 0.0009% at the four crossings (``doc/notes/ring.md``, ``doc/notes/crossings.md``); the band rows met at every corner and crossing; ring_drift_pct over the ten cycles' IDLE (loop bench), -0.0026 to 0.0025%, with the IDLE cut from 30 to 24 edges; vctrl_start_error_mv 0.37 to 0.76 mV, so ten_cycle_start is met (clean-clone CI run at a7944a1).
   * - E10
     - One missing reference pulse while LOCKED holds dn for a whole period and slows the forwarded clock with the gate open, and neither detector sees it.
     - medium
     - Beyond the specification, so not built. A guard needs a limit of about 2 ns on the detector's pulses while LOCKED (2% of the frequency is about 60 fC), acting as a freeze or a gate (``doc/notes/logic.md``).
     - Logic bench missing-edge case on every plant, printed and not counted in failures: missing_edge_error_pct 27.7 at worst and missing_edge_us 0.40 beyond 2% (``signoff sim`` at d321737, model). Open, on the pending list as lor_missing_edge_guard.

Review of the drawn ring and the loop at 50 MHz
-----------------------------------------------

The loop at 50 MHz and the drawn ring with its jitter budget were read, the clean-clone CI run was repeated with and without the run store, the jitter budget was replayed from the CI run's own model folders, and the signed-off extraction of the ring was simulated with the resistance of its tracks and gates added from the drawn widths and lengths.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - F1
     - Benches shared results through a run store (``lahfwd/spice.py``), which kept every ngspice run of 10 CPU seconds or more under build/runs and read it back for any later run of the same inputs. In the clean-clone CI run at 1ce2368 the loop bench at tt_027C_1v80 read its locked and fit_bands runs from other benches' runs, and the faults check reran only what a patch changed.
     - high
     - The store, its claim and key files, its tests and its README paragraph are taken out. Every bench simulates all it reports in its own folder, and a planted fault reruns its bench.
     - ``tests/test_spice.py`` (a run's log and its failures, with no store). The clean-clone CI run at cd39ff3 with no run store: green, every row met before still met and every planted fault caught, in 4030 s (67.2 minutes); after the bypass bench was cut to its settling run, the clean-clone run at 47c61af gave every figure again to the printed digit in 3245 s (54.1 minutes, on another machine), still over the 45 minutes aimed at (``doc/notes/loop.md``, Run time). The clean-clone CI run at 6796b3e, with the same benches and the repairs of the review of the logic, model and corners, was green in 1688 s (28.1 minutes) on a machine of the same kind, so ci_wall_time is off the pending list.
   * - F2
     - The supplies ran on 0.3 um metal2 tracks across the 113.5 um block (about 13 Ohm a stage) and the inverter gates were 5 um poly fingers contacted at one end. With that resistance added to the signed-off extraction, band 0 at ss_125C_1v71 and 0.60 VDD fell from 1.2525 to 1.1701 GHz, under band_high's 1.2 GHz.
     - high
     - vdd and vss are strapped on 3 um metal4 with a via stack at every stage and at the bias branch, and the inverter pfets' gates are contacted at both ends. The nfet keeps one end, since both ends added more wiring than they saved (``doc/notes/layout.md``). The ring bench adds the rails' and gates' resistance, from the layout's own wiring table and the kit's sheet and contact resistance at the corner, to the extraction and runs band 0 at 0.60 VDD.
     - band_high_resistance (project row, an estimate, ring bench at every corner): 1.640, 1.242 and 2.162 GHz at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 in the clean-clone CI run at cd39ff3, with band_high 1.280 GHz on the extraction at ss_125C_1v71. The strapped drawing with two single-finger pfets gave only 1.2026 GHz there, so the inverter pfet became one device of four 2.5 um fingers round two drains, which took 1.3 to 2.4 fF off every ring node (``doc/notes/layout.md``). Met.
   * - F3
     - The ring's impulse sensitivity was read from the last crossing before the next kick's middle, so at tt_027C_1v80 an output kick that started 3.6 to 4.9 ps before a falling crossing was read partly into the previous step. This gave the 5.4% kick linearity and put jitter at tt 0.2 ps low.
     - medium
     - Each step is read before the next kick starts, and the first before the first kick. Overlapping kicks fail.
     - ``tests/test_jitter.py`` with a crossing inside a kick; kick_linearity_pct and kick_slope printed by the model bench at every corner: 0.284, 0.353 and 0.257% with slopes of 2.000, 1.9996 and 1.9995 in the clean-clone CI run at cd39ff3, and jitter 3.68 ps at tt_027C_1v80 there (``doc/notes/jitter.md``).
   * - F4
     - The filter resistor's noise was read at the carrier and used at every offset, while below the filter's zero its current into vctrl falls (1.30e-27 A^2/Hz at 10 kHz against 1.85e-24 used), which put about 0.08 ps too much into the budget.
     - low
     - The filter's density is read at each offset.
     - ``tests/test_jitter.py``: the density at each offset and the filter's share against a closed form
   * - F5
     - No jitter test would fail on a lost 2 pi in (2 pi f)^2, an unsquared 1/(1+G) or pump transfer, an inverted carrier scale or a dropped referral to 1.2 GHz.
     - high
     - Known-answer tests: a ring source of known density through a loop of known gain, and a pump noise current through 2 pi N / Icp, each tight enough to fail on a factor of 2, and the referral on its own. Comparisons hold no absolute tolerance, which had let every density near 1e-24 pass.
     - ``tests/test_jitter.py``. Each mistake above, and the old reading and filter rules, was planted alone in a copy of the project, and each made at least one of the new tests fail, named in that test's docstring.
   * - F6
     - The third stage's output carried 48.1 fF of wiring against 37.8 and 38.0 fF on ring1 and ring2, 6.5 fF of it to the pbias track 0.3 um away.
     - low
     - The ring track runs on metal4, 1.3 um above pbias. Equal wiring was not reached, because most of the track's capacitance is fringe to the substrate and supplies on any layer.
     - Extraction of ``signoff run signoff/vco.toml``: out 46.6 fF (1.4 fF to pbias) against 39.4 and 39.6 fF on ring1 and ring2 (``doc/notes/layout.md``). Open as a difference of 7 fF, recorded.
   * - F7
     - The drawn ring had never run at the crossings, and crossing_band_overlap had left the pending list on a schematic run.
     - medium
     - The ring and pump benches run at the four crossings on the strapped, extracted ring.
     - ``doc/notes/crossings.md``: every band row and band_high_resistance met at every crossing (band_overlap 13.25 to 18.41%, band_high_resistance 1.2337 GHz at least); ring_supply and bias_current missed there as at the sign-off corners, both pending.

Review of the strapped ring, the gate reset and loss of reference in every state
--------------------------------------------------------------------------------

The strapped ring, the gate's reset through its synchroniser and the loss-of-reference detector that learns the feedback rate were read with the clean-clone CI run at 6796b3e, and the ring bench's resistance estimate was rebuilt outside the project from the drawing and the kit's sheet and via resistances. The figures below come from the clean-clone CI run at e166cde (extracted ring, every other block on its schematic) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - G1
     - The ring bench's resistance estimate left out the ring nodes' own wiring: each stage's output track in channel A (about 29 um of 0.3 um metal2 with single via2 cuts), the return track on metal4 with its via3 cuts, and the single cuts of the drain bars, the nfet drain tap and the path to the band bank. An estimate built outside the project from the drawing agreed with the bench within 0.33% on the bench's own scope, and lost about 1.2% more at ss_125C_1v71 with the ring-node wiring, about half of band_high_resistance's printed margin.
     - medium
     - ``layout/vco.tcl`` writes every wire, cut and gate load of the ring nodes and each gate's poly neck into its wiring table, and ``lahfwd/ring.py`` builds each ring node as a resistor tree from the driving stage's output riser, with each ring-gate finger behind its contacts, necks and a share of its poly. The drain vias, which carry the stage's whole current, and the path to the next stage have two cuts; a second cut on the bank and gate branches made band 0 slower and was left out (``doc/notes/layout.md``, Ring node cuts, attempts). What the estimate covers and leaves out is in ``doc/notes/layout.md`` (Scope of the estimate).
     - band_high_resistance (ring bench at every corner): 1.6172, 1.2218 and 2.1367 GHz at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, against 1.6396, 1.2422 and 2.1618 GHz with the earlier scope; met by 1.8% at ss_125C_1v71. Putting all of a node's capacitance at the far end of its path, the other extreme, costs 0.3% more there. ``tests/test_ring.py`` checks the branches, the gate fingers and the wiring table's reader against hand sums and garbled tables. ``signoff/vco.toml``: SIGNOFF PASS, drc and lvs clean, the band-contact fault caught. The ring bench at the four crossings on the new drawing met every band row, with band_high_resistance at least 1.2615 GHz (``doc/notes/crossings.md``). Met.
   * - G2
     - clk_out's duty cycle at 1.2 GHz was 53.18, 53.18 and 53.32% (tt, ss, ff) over 247 cycles of the ten-cycle runs, about 27 ps of duty distortion. A forwarded clock is used on both edges, and no bench printed it.
     - medium
     - The loop bench prints clk_out_duty_pct at 1.2 GHz over its power window, and the gate bench runs the extracted ring, vcobuf and the gate tuned to 1.2 and 0.8 GHz and prints clk_out_duty_1200_pct and clk_out_duty_800_pct. The datasheet gives both (Output clock). Holding it to 50 +- 2% is the duty corrector, the first step beyond the specification.
     - ``tests/test_measure.py`` (40% and 60% square waves, the high phase and not the low, a missing edge, a glitch, garbled input), ``tests/test_loop.py`` and ``tests/test_gate.py`` (the benches' windows and a clk_out that stops). CI run: clk_out_duty_pct 53.22, 53.22 and 52.83% at 1.2 GHz from the ten cycles (tt, ss, ff), and from the gate bench 53.35, 53.23 and 52.92% at 1.2 GHz and 52.63, 53.14 and 52.20% at 0.8 GHz. No row holds it; it stands on the pending list as clk_out_duty.
   * - G3
     - During an outage the status register's state field reads LOCKED (6), because the sequencer's clock is the reference that stopped; only the lock and lor bits say that the loop is not locked. The register map did not say so.
     - low
     - The register maps of the datasheet and the README state it.
     - The logic bench's outage cases read the status register during every outage and check lock 0 and lor 1 (``benches/logic/logic_tb.sv``, check_status_lost); logic_bench 0 failures in the CI run. No case reads the state field during an outage; what it reads follows from its clock and is stated, not tested.
   * - G4
     - The static phase error rows hold with 1 ns reference edges only. The detector's offset moves with the edge (-113 ps with a 2 ns edge at ff_n40C_1v89), and nothing told an integrator what reference the rows need.
     - medium
     - The datasheet's Reference input gives the conditions of the benches (50.000 MHz, 0 V to VDD, 1 ns edges, 50 Ohm source, 50% duty) and the detector's offset at 0.1, 1 and 2 ns edges from the pump bench's charge run at each corner (``doc/notes/pump.md``). pfd_edge_offset keeps its reason and attempts on the pending list.
     - Datasheet, Reference input. The offsets there are from runs outside the sign-off; the rows themselves are held with the 1 ns edge in every bench. Open as pfd_edge_offset.
   * - G5
     - rst_n released during the supply ramp starts pgood's timer early: pgood can rise with vreg far off, and calibration fails.
     - low
     - README and datasheet: hold rst_n low until vdd settles; pgood is a timer.
     - Documents only, not simulated.
