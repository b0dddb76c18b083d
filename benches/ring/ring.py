import sys
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import measure, ring, spice  # noqa: E402
from lahfwd.bench import Corner  # noqa: E402

BANDS = 16
LOW, HIGH = ring.WINDOW
SHARES = (LOW, 0.50, HIGH, 0.0)
GAIN_SHARES = (0.45, 0.55)
SUPPLY_STEP = 0.05
VREG_STEP = 0.05               # at the ring's own supply alone, for d f / d vreg
TONE = 0.02                    # volts of sine on the outer supply
CYCLES = 5                     # periods measured in each run
START = 1.5e-9
SLOWER = {LOW: 1.5, 0.45: 1.3, 0.50: 1.2, 0.55: 1.2, HIGH: 1.2, 0.0: 2.5}
STEPS_PER_CYCLE = 50
DRIFT_STEPS_PER_CYCLE = 100    # 0.02% of a period is a hundredth of a step at 50
RETRY_STRETCH = 3
VREG_AGREEMENT = 0.02          # the ripple run's operating point against the running ring's vreg
TIMEOUT = 1500


def plan(band, share, period):
    """The run with its length and time step from the expected period at the band's middle."""
    expected = SLOWER[share] * period
    return ring.Run(band, share, START + (CYCLES + 2) * expected, min(ring.STEP, expected / STEPS_PER_CYCLE))


def sweep(corner, runs, name, netlist=None):
    """Frequencies, ring currents and vreg levels for the runs, with one longer retry of any that gave too few edges."""
    frequency, current, level = ring.measure_runs(corner, runs, name, start=START, timeout=TIMEOUT, netlist=netlist)
    short = [index for index, f in enumerate(frequency) if f * (runs[index].stop - START) < CYCLES]
    if short:
        longer = [run._replace(stop=START + RETRY_STRETCH * (run.stop - START)) for run in (runs[index] for index in short)]
        again, drawn, held = ring.measure_runs(corner, longer, f"{name}_retry", start=START, timeout=TIMEOUT, netlist=netlist)
        frequency[short], current[short], level[short] = again, drawn, held
    return frequency, current, level


def main():
    corner = Corner("ring")
    began = monotonic()

    # BAND ENDS AT MID-RAIL
    probe = [ring.Run(band, 0.50, ring.RUN) for band in (0, BANDS - 1)]
    ends, _, _ = sweep(corner, probe, "probe")
    if np.any(ends <= 0):
        raise spice.SimulationError(f"the ring did not oscillate in band 0 or {BANDS - 1} at 0.50 VDD: {ends}")
    periods = np.interp(np.arange(BANDS), [0, BANDS - 1], 1 / ends)

    # EVERY BAND
    runs = [plan(band, share, periods[band]) for band in range(BANDS) for share in SHARES]
    found, drawn, held = sweep(corner, runs, "bands")
    table = found.reshape(BANDS, len(SHARES))
    low, middle, high, floor = table.T
    np.savetxt(corner.folder / "bands.txt", np.column_stack([np.arange(BANDS), table / 1e9]),
               header="band f_0.40vdd_ghz f_0.50vdd_ghz f_0.60vdd_ghz f_0v_ghz", fmt=["%d"] + ["%.4f"] * len(SHARES))
    for band in range(BANDS):
        print(f"band {band}: " + " ".join(f"{share:.2f} VDD {f / 1e9:.3f} GHz" for share, f in zip(SHARES, table[band])))
    if np.any(middle <= 0) or np.any(high <= low):
        raise spice.SimulationError("a band does not oscillate or does not tune upwards over the vctrl window; see bands.txt")

    # GAIN AND SUPPLY PUSHING IN THE LOCK BAND
    lock = ring.lock_band(low, high, middle)
    gains, _, _ = sweep(corner, [plan(lock, share, periods[lock]) for share in GAIN_SHARES], "gain")
    if np.any(gains <= 0):
        raise spice.SimulationError(f"the ring stopped in band {lock} during the gain runs: {gains}")
    kvco = (gains[1] - gains[0]) / ((GAIN_SHARES[1] - GAIN_SHARES[0]) * corner.vdd)
    expected = SLOWER[0.50] * periods[lock]
    stop = 3 * (ring.SUPPLY_SETTLE + (CYCLES + 2) * expected)
    step = min(ring.STEP, expected / STEPS_PER_CYCLE)
    below, above, _ = ring.supply_frequencies(corner, lock, 0.50, stop, step, SUPPLY_STEP, "supply")
    kvdd = (above - below) / (2 * SUPPLY_STEP)
    below, above, seconds = ring.supply_frequencies(corner, lock, 0.50, stop, step, VREG_STEP, "vreg_step", rail="vreg")
    kvreg = (above - below) / (2 * VREG_STEP)
    running = lock * len(SHARES) + SHARES.index(0.50)
    current, level = drawn[running], held[running]
    power = current * corner.vdd

    # REGULATOR RIPPLE WITH THE RING'S LOAD
    try:
        capacitance = ring.switched_capacitance(current, level, middle[lock])
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error)) from None
    settled, ripple = ring.ripple_gains(corner, current, capacitance, "ripple")
    ring.started(settled, "the ripple run's operating point")
    if abs(settled / level - 1) > VREG_AGREEMENT:
        raise spice.SimulationError(f"the ripple run's operating point holds vreg at {settled:.4f} V against {level:.4f} V "
                                    f"in the lock band's run, so it did not find the started regulator")
    try:
        ripple_ratio, worst = ring.supply_ripple(ripple, kvreg, kvco)
        tone_hz = ring.tone_frequency(worst, seconds / stop)
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error)) from None
    if tone_hz != worst:
        print(f"ring bench: the tone runs at {tone_hz / 1e6:g} MHz, not at the worst frequency {worst / 1e6:g} MHz, "
              f"whose run would take over {ring.TONE_SECONDS} s", file=sys.stderr)

    # ONE TONE ON THE OUTER SUPPLY
    tone_edges = ring.tone_edges(corner, lock, 0.50, step, TONE, tone_hz, "tone")

    # DRIFT AFTER START
    edges = ring.drift_edges(corner, lock, 0.50, min(ring.STEP, expected / DRIFT_STEPS_PER_CYCLE), "drift")

    # BAND 0 WITH TRACK AND GATE RESISTANCE
    # An estimate: the extraction holds capacitance only, so the resistance of the rails, the ring nodes' wiring
    # and the ring gates from the layout's own wiring table is put back as resistors in a copy of the netlist in
    # this run's folder.
    if not ring.WIRING.is_file():
        raise spice.SimulationError(f"{ring.WIRING} does not exist; run make layout first")
    try:
        kit = ring.kit_figures(corner.header.read_text(errors="replace"))
        wiring = ring.read_wiring(ring.WIRING.read_text(errors="replace"), kit)
        resistive = ring.with_resistance(corner.netlist.read_text(errors="replace"), wiring)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"resistance estimate: {error}") from None
    netlist = corner.folder / "cells_resistance.spice"
    netlist.write_text(resistive)
    with_resistance, _, _ = sweep(corner, [plan(0, HIGH, periods[0])], "resistance", netlist)
    if with_resistance[0] <= 0:
        raise spice.SimulationError("the ring did not oscillate in band 0 with its track and gate resistance")

    try:
        f_low, f_high = ring.coverage(low, high)
        overlap = float(np.min(ring.overlaps(low, high)))
        ratio = ring.floor_ratio(floor, middle)
        pushing = ring.supply_ratio(kvdd, kvco)
        drift = ring.period_drift(edges)
        tone_ratio = ring.tone_ratio(ring.tone_modulation(tone_edges, tone_hz), TONE, kvco)
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error)) from None

    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"floor_ratio = {ratio:.3f}")
    print(f"lock_band = {lock}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"kvco_per_v = {kvco / middle[lock]:.3f}")
    print(f"kvdd_mhz_per_v = {kvdd / 1e6:.1f}")
    print(f"supply_ratio = {pushing:.3f}")
    print(f"vreg_v = {level:.4f}")
    print(f"vreg_op_v = {settled:.4f}")
    print(f"kvreg_mhz_per_v = {kvreg / 1e6:.1f}")
    print(f"ring_current_ma = {current * 1e3:.4f}")
    print(f"ring_switched_pf = {capacitance * 1e12:.4f}")
    for frequency, gain in zip(ring.RIPPLE_FREQUENCIES, ripple):
        print(f"vreg_gain_{frequency / 1e3:.0f}khz = {gain:.4f}")
    print(f"supply_ripple_ratio = {ripple_ratio:.3f}")
    print(f"ripple_worst_mhz = {worst / 1e6:g}")
    print(f"ripple_tone_mhz = {tone_hz / 1e6:g}")
    print(f"ripple_at_tone_ratio = {ripple[list(ring.RIPPLE_FREQUENCIES).index(tone_hz)] * abs(kvreg) / kvco:.3f}")
    print(f"ripple_tone_ratio = {tone_ratio:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"period_drift_pct = {drift:.4f}")
    print(f"f_high_resistance_ghz = {with_resistance[0] / 1e9:.4f}")
    print(f"resistance_loss_pct = {100 * (1 - with_resistance[0] / high[0]):.2f}")
    for net in ring.RAILS:
        group, ohms = wiring.farthest(net)
        print(f"rail_{net}_{group}_ohm = {ohms:.2f}")
    for stage, node in sorted(wiring.nodes.items()):
        print(f"node_{stage}_drain_ohm = {node.drain():.2f}")
        print(f"node_{stage}_gate_ohm = {node.gate():.2f}")
        print(f"node_{stage}_bank_ohm = {node.branches['bank']:.2f}")
    for (kind, width, length), ohms in sorted(wiring.gates.items()):
        print(f"gate_{kind}_ohm = {ohms:.1f}")
    print(f"ring bench took {monotonic() - began:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"ring bench: {error}", file=sys.stderr)
        sys.exit(1)
