# Corner crossings

`make crossings` runs the block benches (ring, pump, divider, gate) and the model bench at the crossings of the specification's ranges that the three sign-off corners do not visit (benches/crossings/corners.toml): slow and cold, fast and hot at 1.71 V, and the passives against the transistors. The pump runs without mismatch samples (`--samples 0`), and the divider gives every figure at both wire scales (`LAHFWD_DIVIDER=all`). It is not part of CI.

The logs are in build/crossings/, which is not committed. The make target exits 1, because rows miss.

## The finished cells at the crossings

The make target's command was run by hand on the cells of 4426a34 (the divider bench judged from its first regular frame, the pump kept biased through a freeze, the logic that flags a lost reference in every state, relock timed to the phase error), the four crossings side by side, one worker each:

    LAHFWD_DIVIDER=all signoff sim benches/crossings/corners.toml ring pump divider model --corner C --samples 0 -j 1 --out build/crossings/C

The gate bench followed on the cells of f555259 (the clock gate's clocked reset), with the same command and `gate` in place of the four benches. The divider and model benches at ff_125C_1v71 started after the gate's change was merged and read its library, but neither simulates the gate. The ring is the strapped extraction, the other blocks are schematics, the model figures come from the model fitted at each crossing, and signoff labels every figure "schematic".

| row | limit | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rc_low | ff_n40C_1v89_rc_high |
|---|---|---|---|---|---|
| band_low (GHz) | at most 0.8 | 0.3367 | 0.5262 | 0.4151 | 0.5612 |
| band_high (GHz) | at least 1.2 | 1.3426 | 1.6159 | 1.2962 | 2.1908 |
| band_overlap (%) | at least 3 | 13.44 | 14.31 | 17.32 | 11.83 |
| band_overlap_wires2 (%) | at least 3 | 13.44 | 14.32 | 17.32 | 11.86 |
| band_high_resistance (GHz, estimate) | at least 1.2 | 1.3051 | 1.5826 | 1.2752 | 2.0957 |
| ring_floor | at least 0.6 | 0.875 | 0.772 | 0.781 | 0.808 |
| ring_supply | at most 0.333 | **1.579** | **1.195** | **1.269** | **1.282** |
| ref_spur (dBc) | at most -35 | -53.04 | -63.67 | -57.53 | -59.98 |
| pump_mismatch (%) | at most 5 | 0.99 | 0.72 | 0.85 | 0.30 |
| phase_error_ps, nominal (no row) | | 36.95 | 19.21 | 25.40 | 58.51 |
| bias_kick (mV) | at most 100 | 5.9 | 5.6 | 4.2 | 12.0 |
| bias_current (%) | at most 20 | **27.2** | **44.0** | **44.6** | **24.8** |
| divider_ratios (wrong) | 0 | 0 | 0 | 0 | 0 |
| f_max_ghz, wire_scale 1 and 2 (no row) | | 2.05, 1.75 | 3.10, 2.50 | 2.20, 1.90 | 3.55, 2.95 |
| retime_margin_wires2 (ps) | at least 100 | 127.3 | 296.4 | 106.4 | 361.6 |
| ripple_rejection | at most 0.5 | 0.433 | 0.420 | 0.402 | 0.439 |
| gate_runt | 0 | 0 | 0 | 0 | 0 |
| out with rst_n low in the ramp (mV, no row) | at most 10% of VDD in the bench | 69 | 128 | 72 | 53 |
| bandwidth_min, bandwidth_max (MHz) | 1 to 4 | 1.200 to 1.728 | 1.311 to 1.854 | 1.260 to 1.731 | 1.176 to 1.674 |
| phase_margin (deg) | at least 50 | 59.61 | 58.55 | 58.07 | 59.88 |
| relock (us) | at most 15 | 3.44 | 3.44 | 3.44 | 3.44 |
| relock_phase_us (no row) | | 2.10 | 1.36 | 1.32 | 2.08 |
| jitter (ps, estimate) | at most 12, 9 stretch | 3.87 | 4.24 | 4.39 | 3.39 |
| search_fmax_ghz (no row) | | 1.339 | 1.308 | 1.295 | 1.331 |
| fit_mismatch_pct (no row) | | 2.56 | 1.30 | 1.39 | 0.94 |

Every row is met at every crossing except ring_supply and bias_current, the two misses of the earlier runs below, both on the pending list. The model bench holds at every crossing: the lowest bandwidth is 1.176 MHz at ff_n40C_1v89_rc_high, where the trim's code step and the high capacitors meet, and relock is 3.44 us at each, set by the lock flag (the phase error settles first). The divider counts every ratio at both wire scales now that its bench judges from the first regular frame (doc/notes/divider.md), so crossing_divider is off the pending list. At ff_125C_1v71 clk_out stays at 128 mV in the supply ramp with rst_n low, against 181 mV before the gate's output leg was added (doc/notes/gate.md), so crossing_gate_powerup is off the pending list too.

## The drawn ring at the crossings

The ring bench was run at the four crossings on the current drawing, the strapped ring with the four-finger inverter pfet and two-cut drain vias, extracted with capacitance only and with vcobuf on its schematic, one crossing after another:

    make layout
    signoff sim benches/crossings/corners.toml ring --corner C --samples 0 -j 2 --out build/g1/cross_C

The ring rows below come from these runs, with band_high_resistance from the estimate that includes the ring nodes' wiring and the gate necks (doc/notes/layout.md, Resistance estimate). The pump rows come from the pump bench on the same drawing with single ring vias (0b57a19, `signoff sim benches/crossings/corners.toml ring pump --corner C --samples 0 -j 1 --out build/crossings/C`) and were not run again. The ring bench runs each crossing at wire_scale 1 and 2, and the two agree within 0.03%, so only wire_scale 1 is given. The pump runs without mismatch samples, so phase_error_ps below is the nominal static phase error and not the row phase_error_pump. signoff labels every figure "schematic", because the other blocks are schematics. The divider and gate benches hold no ring and were not run again.

| row | limit | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rc_low | ff_n40C_1v89_rc_high |
|---|---|---|---|---|---|
| band_low (GHz) | at most 0.8 | 0.3362 | 0.5250 | 0.4141 | 0.5603 |
| band_high (GHz) | at least 1.2 | 1.3358 | 1.6075 | 1.2895 | 2.1794 |
| band_overlap (%) | at least 3 | 13.51 | 14.42 | 17.40 | 11.90 |
| band_high_resistance (GHz, estimate) | at least 1.2 | 1.2866 | 1.5634 | 1.2615 | 2.0559 |
| ring_floor | at least 0.6 | 0.875 | 0.772 | 0.781 | 0.808 |
| ring_supply | at most 0.333 | **1.579** | **1.191** | **1.265** | **1.282** |
| period_drift_pct (no row) | | 0.0002 | -0.0004 | 0.0001 | 0.0002 |
| ref_spur (dBc) | at most -35 | -53.11 | -63.60 | -57.50 | -59.86 |
| pump_mismatch (%) | at most 5 | 0.88 | 0.65 | 0.89 | 0.23 |
| phase_error_ps, nominal (no row) | | 32.17 | 19.19 | 23.37 | 58.64 |
| bias_kick (mV) | at most 100 | 5.9 | 5.6 | 4.2 | 12.0 |
| bias_current (%) | at most 20 | **27.2** | **44.0** | **44.6** | **24.8** |

Every band row is met at every crossing on the drawn ring, so crossing_band_overlap stays off the pending list. The tightest band figure at the crossings is band_high_resistance at ss_125C_1v71_rc_low, 1.2615 GHz, above the 1.2218 GHz of the sign-off corner ss_125C_1v71 (doc/notes/layout.md). The two misses are those of the earlier runs below, ring_supply and bias_current, both on the pending list.

The drawing with single ring vias, under the estimate of the rails and gates alone (0b57a19, the run above), gave band_high_resistance 1.3051, 1.5826, 1.2752 and 2.0957 GHz and band_overlap 13.44, 14.31, 17.32 and 11.83% at the four crossings. The strapped drawing with two single-finger pfets (688e965), which was replaced for its thin band 0 margin, met every band row as well: band_overlap 13.25 to 18.41% and band_high_resistance at least 1.2337 GHz, at ss_125C_1v71_rc_low.

## Schematic ring, before it was drawn

The first run was on the cells of commit 46c02c8 (schematics, junction areas, estimated wire loads; the ring and divider benches at wire_scale 1 and 2).

| row | limit | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rc_low | ff_n40C_1v89_rc_high |
|---|---|---|---|---|---|
| band_low (GHz) | at most 0.8 | 0.222 | 0.402 | 0.297 | 0.411 |
| band_high (GHz) | at least 1.2 | 1.519 | 2.300 | 1.652 | 2.908 |
| band_overlap (%) | at least 3 | 4.10 | 5.94 | 10.27 | **2.03** |
| band_high_wires2 (GHz) | at least 1.2 | 1.275 | 1.895 | 1.376 | 2.423 |
| band_overlap_wires2 (%) | at least 3 | 9.11 | 11.58 | 15.88 | 7.26 |
| ring_floor | at least 0.6 | 0.864 | 0.750 | 0.758 | 0.792 |
| ring_supply | at most 0.333 | **1.566** | **1.046** | **1.264** | **1.201** |
| ref_spur (dBc) | at most -35 | -65.7 | -58.8 | -70.7 | -54.6 |
| pump_mismatch (%) | at most 5 | 0.65 | 0.84 | 0.95 | 0.30 |
| bias_kick (mV) | at most 100 | 5.9 | 5.6 | 4.2 | 12.0 |
| bias_current (%) | at most 20 | **27.2** | **44.0** | **44.6** | **24.8** |
| divider_ratios (wrong) | 0 | **8** | 0 | 0 | 0 |
| f_max_ghz (no row) | | 2.16 | 3.10 | 2.24 | 3.63 |
| retime_margin_wires2 (ps) | at least 100 | 127.7 | 296.4 | 106.4 | 361.6 |
| ripple_rejection | at most 0.5 | 0.433 | 0.420 | 0.402 | 0.439 |
| gate_runt | 0 | 0 | **1** | 0 | 0 |

### Ring with the band-switch hold

The ring bench was run again at the four crossings after the off band-switch nodes were tied to their stage outputs (cells of commit 8ef7642, schematic, wire_scale 1 and 2, `signoff sim benches/crossings/corners.toml ring --corner C --samples 0 -j 2`, one run a crossing). The other benches were not run again for this change.

| row | limit | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rc_low | ff_n40C_1v89_rc_high |
|---|---|---|---|---|---|
| band_low (GHz) | at most 0.8 | 0.221 | 0.400 | 0.295 | 0.410 |
| band_high (GHz) | at least 1.2 | 1.478 | 2.193 | 1.586 | 2.809 |
| band_overlap (%) | at least 3 | 5.52 | 8.65 | 12.66 | 3.89 |
| band_high_wires2 (GHz) | at least 1.2 | 1.248 | 1.825 | 1.333 | 2.356 |
| band_overlap_wires2 (%) | at least 3 | 10.22 | 13.63 | 17.49 | 8.70 |
| ring_floor | at least 0.6 | 0.863 | 0.750 | 0.758 | 0.792 |
| ring_supply | at most 0.333 | **1.517** | **1.018** | **1.214** | **1.185** |
| period_drift_pct (no row) | | 0.0009 | 0.0005 | 0.0006 | 0.0000 |

The overlap at ff_n40C_1v89_rc_high is now met. Bands 0 and 1 were the short pair there: with high capacitors one unit is a larger share of band 0's load, so the step to band 1 outgrew a band's tuning range (before the hold band 1 ended at 2.336 GHz at 0.60 VDD, only 2% above band 0's start at 2.290 GHz at 0.40 VDD). The hold slows band 0 by about 4%, which closes that step. crossing_band_overlap is off the pending list.

## What misses, and what is known of it

- divider_ratios at ss_n40C_1v71: ratios 20 to 27 read wrong at 1.6 GHz, and every ratio at 0.8 GHz with doubled wire loads, on the cells of 46c02c8. The bench misread the divider's start (design review E2): the counters settle into state 5 or 7 from the operating point, the first frame is irregular, and the ratio window then held one judged edge. Judged from the first regular frame, every ratio counts at every crossing at both wire scales (above). Met.
- bias_current: ibop is 24.8 to 44.6% from its typical value (2.04 uA) at every crossing, 2.94 to 2.95 uA with low resistors and 1.49 to 1.54 uA at -40 C. The beta multiplier's current goes as 1 / (R^2 mu Cox), so the poly resistor's corner and the temperature add; the three sign-off corners pair high resistors with hot and low with cold, which partly cancels (2.1 to 5.1% there). The pump code scales the loop gain, and the trim picks the code from the measured gain, so the loop can absorb this; the row is a project row that holds the bias to 20%. Open as crossing_bias_current.
- band_overlap at ff_n40C_1v89_rc_high: 2.03% against 3% on the cells of 46c02c8. High resistors and high capacitors with fast transistors stretch the top band step. Met (3.89%) since the band-switch hold (see above).
- gate_runt at ff_125C_1v71: clk_out rose to 181 mV while rst_n was low during the supply ramp, above the bench's 10% of VDD (171 mV), on the cells of 46c02c8. Below about 0.4 V an nfet with its gate at the rail carried no more than the output pfet, so out sat at half the supply. A low-threshold leg beside the output nfet holds it at 128 mV (above). Met.
- ring_supply misses everywhere, as at the sign-off corners (pending, D4).
