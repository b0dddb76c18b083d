import argparse
import copy
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import bench, cosim, divider, fit, measure, pump, retime, ring, settle, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
REFERENCE = 50e6
REFERENCE_PERIOD = 1 / REFERENCE
RATIO = 24
TARGET = RATIO * REFERENCE
PROGRAM, SWALLOW = 6, 0
CROSSOVER = 1.5e6
R1 = 9e3
C1, C2 = 47e-12, 2.35e-12
UNIT_CURRENT = 5e-6
PRESET_SHARE = 0.50            # vsel = 01 in every state the runs visit
BAND_POINTS = (0.40, 0.45, 0.50, 0.55, 0.60)
TUNING_POINTS = (0.0, 0.3, *BAND_POINTS, 0.7, 1.0)
# A tuning run starts from an operating point with the ring stopped, and when the ring starts vreg overshoots by
# about 18 mV and takes some 150 ns to come back (run tt_4), which reads the ring 2 to 3% fast. Each run is therefore
# read from 110 ns on, with vreg within about a millivolt of its running level.
TUNING_RUN = 140e-9
TUNING_START = 110e-9
STEPS_A_CYCLE = 50             # of the ring, at most, in the transistor runs
REFERENCE_OHMS = 50
FEEDBACK_OHMS = 1e3            # the retiming mux's output stage
OUTPUT_LOAD = "100f"
CORES = 2                      # the ten cycles, and the settling run with the model

# START SEQUENCE
# Register writes land on ref_in edges, so a burst of edges 4 ns apart programs the logic. The loss-of-reference
# detector counts reference edges a fb period modulo 8, so an fb period that can hold 8 burst edges can read as a
# quiet one and raise the flag. 4 ns keeps fb's period within 7 burst edges down to a ring of 0.86 GHz.
BURST_PERIOD = 4e-9
REFERENCE_COUNT = 8            # the detector's count of reference edges wraps here
RESET_RELEASE = 1e-9
IDLE_EDGES = 44                # in IDLE with the lock band, for vreg's settling and the held vctrl's corrections
IDLE_HOLD = 20e-9              # the logic's IDLE outputs held from the operating point (lahfwd/cosim.py)

# SETTLING RUN
PHASE_STEP = 2e-9              # the start's offset, and the step once pulled in, both delaying the reference
STEP_EDGE = 200                # reference edges from the release to the step, past the slowest corner's pull-in
AFTER_STEP = 100               # reference edges from the step to the end of the run
PULL_IN_BAND = 100e-12
COMPARED_CYCLES = AFTER_STEP   # model against the run from the step
RELEASE_SPAN = REFERENCE_PERIOD  # the pump's bias read at most this long after the release
LAST_CYCLES = 20
SHARPNESS = 100                # fb edges of about 60 ps
AMPLITUDE_RATE = 1e7           # 1/s, holds the pair on its circle over 100 ns
MAX_STEP = 200e-12

# TEN CYCLES
TEN_CYCLES = 10
CYCLE_STEP = 400e-12
STEP_CYCLES = (8, 9)           # late, then early, once the pump has settled
POWER_CYCLES = 5               # power, power by block and clk_out's duty cycle are all read over these
HELD_WINDOW = 20e-9            # ck periods and vctrl read before the release
HELD_GUARD = 1e-9              # left out before the release
RELEASE_CLEARANCE = 2e-9      # the first reference edge after the release, at least
TRAIN_TAIL = 0.2e-9            # the run goes on this long past half a period after the last edge
TRAIN_AGREEMENT = 1e-12        # the run's train against the bench's reading of the same held ring
LOCK_TOLERANCE = 0.002         # of the held ring against 24 x 50 MHz
HOLD_OHMS = 1
HOLD_RAMP = 5e-9               # the hold's move from the preset level, long before the first correction window
CORRECTIONS = (160e-9, 177e-9)  # pauses that correct the held vctrl, each reading the CORRECTION_WINDOW before it
CORRECTION_WINDOW = 15e-9
SECANT_HOLD = 1e-3             # V, the least hold change from which a correction takes the whole IP's own gain
DRIFT_GAP = 2e-9               # after the last correction, before the early drift window
FB_LEAD = 0.5e-9               # of the fb edge before the last burst edge
BAND_SETTLING = 20e-9          # from the manual-codes write to the first correction window, the ring's period settling
# The operating point holds the ring stopped, so vreg carries a load step when the ring starts at t = 0 and comes back
# within 0.2 mV only after about 140 ns (run tt_3); the first correction window starts no earlier.
REGULATOR_SETTLING = 145e-9

# POWER BY BLOCK
BLOCKS = {
    "regulator": ("vreg",),
    "ring": ("vco",),
    "buffer": ("vcobuf",),
    "divider": ("presc", "counter", "retime"),
    "pump": ("pfd", "cp", "lpf", "bias"),
    "gate": ("ckgate",),
}
REGULATED = "vreg"             # the regulator's output rail, on which the ring and vcobuf's first stage run
RAILS = ("vdd", REGULATED)
BLOCK_AGREEMENT = 0.001        # the blocks' sum against power_mw, as a share of it, and the regulated rail's
# The regulator's output loop at its design levels, a first guess for the ten cycles' operating point. Without it
# that operating point failed at ff_n40C_1v89 under the kit's ngspice settings (gmin and source stepping both,
# after which ngspice's transient operating point runs the held ring for hours); the regulator alone, and the
# whole IP at the other corners, found theirs unaided (doc/notes/loop.md, Problems met).
REGULATOR_NODESET = (
    ("vreg", 1.50),             # the regulator's level
    ("xvreg.pass_gate", 1.47),  # the native follower's gate, just under vreg
    ("xvreg.ea_out_fb", 1.55),  # the first stage's resistor loads
    ("xvreg.ea_out_ref", 1.55),
    ("xvreg.ea_tail", 0.87),    # the first pair's common source
    ("xvreg.eb_mirror", 1.26),  # the second stage's mirror
    ("xvreg.eb_tail", 0.92),    # the second pair's common source
)
IP_CELL = ROOT / "cells/lahfwd.spice"

# REGISTER PROGRAM
RESET_EDGES = 2                # reset synchroniser
LATENCY_PROBE = 4              # edges tried after the force write


class Corner(bench.Corner):
    def __init__(self, name="loop"):
        super().__init__(name)

    def preamble(self, title, includes=None):
        return super().preamble(title, includes if includes is not None else [self.netlist])


# RING TUNING

def nearest_band(frequency, target, bands=16):
    """Bisection for the band nearest the target, band 0 being the fastest, as the band search does.

    frequency(band) runs the ring; the bands measured come back with the choice.
    """
    measured = {}

    def probe(band):
        if band not in measured:
            measured[band] = frequency(band)
        return measured[band]

    low, high = 0, bands
    for _ in range(bands.bit_length()):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if probe(middle) >= target:
            low = middle
        else:
            high = middle
    candidates = [band for band in (low, low + 1) if band < bands]
    return min(candidates, key=lambda band: abs(probe(band) - target)), measured


def ring_frequencies(corner, runs, name, sessions=1):
    """Frequency of ck for each (band, vctrl share) run, on the regulator once it has settled, in parallel sessions.

    Each session runs in its own subfolder, because a session writes ring<index>.txt where it runs.
    """
    groups = [runs[index::sessions] for index in range(sessions)]

    def session(index):
        part = copy.copy(corner)
        part.folder = corner.folder / f"{name}_{index}"
        part.folder.mkdir(parents=True, exist_ok=True)
        return ring.measure_runs(part, groups[index], name, stop=TUNING_RUN, start=TUNING_START)[0]

    with ThreadPoolExecutor(max_workers=sessions) as pool:
        found = list(pool.map(session, range(sessions)))
    frequencies = np.zeros(len(runs))
    for index, values in enumerate(found):
        frequencies[index::sessions] = values
    return frequencies


def tune(corner):
    """Band nearest the target at the preset, the curve of that band over vctrl, and the trim's gain."""
    target = RATIO * REFERENCE
    band, middle = nearest_band(
        lambda trial: float(ring_frequencies(corner, [(trial, PRESET_SHARE)], "band")[0]), target)
    curve = ring_frequencies(corner, [(band, share) for share in TUNING_POINTS], "tuning", sessions=CORES)
    volts = np.array(TUNING_POINTS) * corner.vdd
    np.savetxt(corner.folder / "bands.txt", sorted(middle.items()), header="band f_at_preset_hz")
    np.savetxt(corner.folder / "tuning.txt", np.column_stack([volts, curve]), header=f"band {band}: vctrl_v f_hz")
    inside = [TUNING_POINTS.index(share) for share in BAND_POINTS]
    if np.any(np.diff(curve[inside]) <= 0):
        raise spice.SimulationError(f"band {band} does not tune upwards from 0.40 to 0.60 VDD: {curve[inside]}")
    gain = (curve[inside[-1]] - curve[inside[0]]) / (volts[inside[-1]] - volts[inside[0]])
    preset = PRESET_SHARE * corner.vdd
    return {
        "band": band, "middle": middle, "volts": volts, "curve": curve, "gain": gain, "preset": preset,
        "frequency": float(np.interp(preset, volts, curve)),
        "floor": float(curve[TUNING_POINTS.index(0.0)] / np.interp(preset, volts, curve)),
    }


def pump_code(gain, vdd):
    """The trim's choice: the code whose current puts the crossover nearest 1.5 MHz."""
    unit = UNIT_CURRENT * vdd / 1.8
    wanted = 2 * np.pi * CROSSOVER * RATIO / (R1 * gain)
    return int(np.clip(round(wanted / unit - 4), 0, 7))


# START SEQUENCE

def program(tuning, code, bypass, latency):
    """Register writes, one a burst edge: codes, N and manual codes, idle edges, then start with force, and idle edges until LOCKED.

    IDLE with manual codes runs the lock band while the preset holds vctrl, so
    the ring has settled in its band when force closes the loop. The bias runs
    from the operating point (IDLE_HOLD), as it does after the BIAS state.
    """
    manual = cosim.MANUAL | (cosim.BYPASS if bypass else 0)
    return [None] * RESET_EDGES + [
        (cosim.OVERRIDES, tuning["band"] | (code << 4)),
        (cosim.RATIO, RATIO),
        (cosim.CONTROL, manual),
    ] + [None] * IDLE_EDGES + [(cosim.CONTROL, manual | cosim.START | cosim.FORCE)] + [None] * latency


def burst(sequence):
    """Edge times of the burst, the last being the one on which the sequencer enters LOCKED."""
    return [RESET_RELEASE + BURST_PERIOD * (index + 0.5) for index in range(len(sequence))]


def burst_clear(frequency, period=BURST_PERIOD):
    """Check that no fb period of a ring at frequency can hold REFERENCE_COUNT burst edges, which would read as quiet.

    An interval of fb's period holds REFERENCE_COUNT edges as soon as it is longer than REFERENCE_COUNT - 1 gaps.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise spice.SimulationError(f"a ring at {frequency} Hz gives no fb period")
    if (REFERENCE_COUNT - 1) * period < RATIO / frequency:
        raise spice.SimulationError(
            f"an fb period at {frequency / RATIO / 1e6:.2f} MHz can hold {REFERENCE_COUNT} burst edges "
            f"{period * 1e9:g} ns apart, which the loss-of-reference detector reads as a quiet period")


def force_latency(corner, library, tuning, code, bypass):
    """Burst edges from the control write to the release of the detector, from the logic alone."""
    sequence = program(tuning, code, bypass, LATENCY_PROBE)
    edges = burst(sequence)
    lines = [
        "lahfwd loop bench, logic latency",
        f".param vdd={corner.vdd}",
        "vdd vdd 0 {vdd}",
        f"vref ref_in 0 pwl({settle.reference_points(edges, corner.vdd)})",
        "vfb fb 0 0",
        "vpgood pgood 0 {vdd}",
        *logic_lines(corner, library, sequence, edges, ["pfd_rst"]),
        "cpfd_rst pfd_rst 0 10f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(pfd_rst)",
        f"tran 10p {edges[-1] + BURST_PERIOD:.6e}",
        "wrdata latency.txt v(pfd_rst)",
        ".endc",
        ".end",
        "",
    ]
    spice.run("\n".join(lines), corner.folder, "latency", timeout=300)
    table = spice.read_table(corner.folder / "latency.txt", ["v(pfd_rst)"])
    falls = measure.crossings(table["time"], table["v(pfd_rst)"], corner.vdd / 2, "fall")
    write = len(sequence) - LATENCY_PROBE - 1
    falls = falls[falls > edges[write] - BURST_PERIOD / 2]
    if falls.size == 0:
        raise spice.SimulationError(f"the logic did not release the detector within {LATENCY_PROBE} edges of the force write")
    return int(np.searchsorted(edges, falls[0])) - 1 - write


def logic_lines(corner, library, sequence, edges, analog_outputs):
    if edges[-1] <= IDLE_HOLD:
        raise spice.SimulationError(f"the burst ends at {edges[-1] * 1e9:.1f} ns, inside the IDLE hold of "
                                    f"{IDLE_HOLD * 1e9:.0f} ns, so the hold would mask the logic")
    changes = [edge - BURST_PERIOD / 2 for edge in edges]
    return cosim.register_sources(cosim.writes(sequence), changes, corner.vdd) + \
        cosim.instance(library, corner.vdd, analog_outputs, RESET_RELEASE, idle_until=IDLE_HOLD)


def released(table, vdd, last_burst_edge):
    """When the logic let the loop go (pfd_rst falling), checked to come after the last burst edge."""
    falls = measure.crossings(table["time"], table["v(pfd_rst)"], vdd / 2, "fall")
    if falls.size == 0:
        raise spice.SimulationError("the logic never released the detector, so the loop never closed")
    if falls[-1] < last_burst_edge:
        raise spice.SimulationError(f"the detector was released at {falls[-1] * 1e9:.2f} ns, before the last burst edge "
                                    f"at {last_burst_edge * 1e9:.2f} ns, so the burst reached the loop")
    return float(falls[-1])


# DIVIDER DELAY AND LOCKED PERIOD

def ring_period(clock):
    """The ring's period, the mean of the ck periods given (rising edges in time order)."""
    clock = np.asarray(clock, dtype=float)
    if clock.size < 6:
        raise measure.MeasureError(f"the ring period needs five ck periods, and there are {max(clock.size - 1, 0)}")
    periods = np.diff(clock)
    if np.any(periods <= 0):
        raise measure.MeasureError("the ck edges are not in time order")
    return float(np.mean(periods))


def window_and_delay(corner, tuning, bypass):
    """The retiming flop's window at 24 x 50 MHz, and the divider's delay from its own chain run (lahfwd/divider.py)."""
    try:
        window = retime.window(corner, 1 / TARGET)
    except measure.MeasureError as error:
        print(f"retiming window: {error}", file=sys.stderr)
        window = None
    return window, divider.delay(corner)["bypassed" if bypass else "retimed"]


# SETTLING RUN

SETTLE_COLUMNS = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(xlpf.zero)", "v(pfd_rst)", "v(bias_en)", "v(iref)",
                  "v(xcp.pref)", "v(xcp.vbn)"]


def settle_train(first):
    """The settling run's reference: every REFERENCE_PERIOD from first, PHASE_STEP later from edge STEP_EDGE on."""
    offsets = np.where(np.arange(STEP_EDGE + AFTER_STEP) >= STEP_EDGE, PHASE_STEP, 0.0)
    return first + REFERENCE_PERIOD * np.arange(offsets.size) + offsets


def settle_deck(corner, tuning, code, library, delay, bypass, latency, name="settle"):
    """Transistor detector, pump, filter and bias with the logic; the ring and divider as a phase integrator.

    The integrator runs at the ring's rate at the preset, with an fb edge
    PHASE_STEP before the first reference edge after the burst, and the
    reference runs at exactly REFERENCE from there.
    """
    burst_clear(tuning["frequency"])
    sequence = program(tuning, code, bypass, latency)
    edges = burst(sequence)
    first = edges[-1] + REFERENCE_PERIOD
    train = settle_train(first)
    stop = train[-1] + REFERENCE_PERIOD / 4
    x0, y0 = settle.start_angle(first - PHASE_STEP, tuning["frequency"], RATIO, delay)
    outputs = ["icp2", "icp1", "icp0", "frz", "pre", "vsel1", "vsel0", "bias_en", "pfd_rst"]
    loads = ring_load(settle.control_devices(corner.netlist.read_text()))
    deck = settle.fill((HERE / "settle.sp").read_text(), {
        "preamble": corner.preamble("settling run"),
        "reference": settle.reference_points([*edges, *train], corner.vdd), "reference_ohms": REFERENCE_OHMS,
        "ring_load": "\n".join(loads),
        "ratio": RATIO, "divider_delay": f"{delay:.5e}", "sharpness": SHARPNESS, "amplitude_rate": f"{AMPLITUDE_RATE:g}",
        "tuning": settle.tuning_table(tuning["volts"], tuning["curve"]), "fb_ohms": f"{FEEDBACK_OHMS:g}",
        "pgood_ohms": f"{cosim.OUTPUT_OHMS:g}",
        "logic": "\n".join(logic_lines(corner, library, sequence, edges, outputs)),
        "x0": f"{x0:.8f}", "y0": f"{y0:.8f}", "vctrl": f"{tuning['preset']:.5f}",
        "saved": " ".join(SETTLE_COLUMNS), "step": "20p", "stop": f"{stop:.6e}", "max_step": f"{MAX_STEP:g}",
        "name": name})
    return deck, edges[-1]


def ring_load(devices):
    """Kit transistors on vctrl, one for each of the ring's own control devices, with drain and source held still."""
    lines = []
    for index, (model, width, length, fingers, copies) in enumerate(devices):
        sizes = f"w={width:g} l={length:g} nf={fingers}" + (f" m={copies}" if copies > 1 else "")
        lines.append(f"xmring_load{index} vdd vctrl 0 0 {model} {sizes}")
    return lines


def settle_errors(corner, table, last_burst_edge):
    """Reference edges after the release and the detector error at each, checked to be the whole train."""
    half = corner.vdd / 2
    release = released(table, corner.vdd, last_burst_edge)
    reference = measure.crossings(table["time"], table["v(ref_in)"], half, "rise")
    reference = reference[reference > release]
    if reference.size != STEP_EDGE + AFTER_STEP:
        raise measure.MeasureError(f"the settling run gave {reference.size} reference edges after the release, "
                                   f"not {STEP_EDGE + AFTER_STEP}")
    feedback = measure.crossings(table["time"], table["v(fb)"], half, "rise")
    errors = measure.phase_errors(reference, feedback)
    np.savetxt(corner.folder / "settle_errors.txt", np.column_stack([reference, errors]),
               header="reference_edge_s phase_error_s")
    held, _ = held_vctrl(table, release, "v(vctrl)", "v(xlpf.zero)")
    return reference, errors, held


def release_bias(corner, table, last_burst_edge):
    """Worst departure of pref and vbn after the release, in % of their level while the pump was frozen.

    The span runs from the release to the first fb or reference edge, and at
    most one reference period, since the first edge after CLOSE or HOLD can
    come anywhere in that period. The detector's pulses move vbn with vctrl
    after that, which is the replica loop at work and not the release.
    """
    half = corner.vdd / 2
    release = released(table, corner.vdd, last_burst_edge)
    edges = [measure.crossings(table["time"], table[column], half, "rise") for column in ("v(ref_in)", "v(fb)")]
    first = [found[found > release] for found in edges]
    if min(found.size for found in first) == 0:
        raise measure.MeasureError("the settling run gave no reference or fb edge after the release")
    end = min(release + RELEASE_SPAN, *(found[0] for found in first))
    traces = {"pref": table["v(xcp.pref)"], "vbn": table["v(xcp.vbn)"]}
    _, worst, errors = pump.release_error(table["time"], traces, (release - HELD_WINDOW, release - HELD_GUARD),
                                          (release, end))
    return {"release_span_ns": (end - release) * 1e9, "release_bias_error_pct": worst,
            "release_pref_error_pct": errors["pref"], "release_vbn_error_pct": errors["vbn"]}


def settle_figures(reference, errors):
    """Pull-in before the step, then the lock figures over the run's last cycles after it."""
    pulled = settle.pull_in(reference, errors, STEP_EDGE, PULL_IN_BAND, LAST_CYCLES)
    worst, mean = measure.lock_figures(errors, LAST_CYCLES)
    return {"pull_in_us": pulled * 1e6, "lock_error_ps": worst * 1e12, "phase_error_ps": mean * 1e12}


def settling_run(corner, tuning, code, library, delay, bypass, latency):
    deck, last_burst_edge = settle_deck(corner, tuning, code, library, delay, bypass, latency)
    _, _, wall = spice.run(deck, corner.folder, "settle", timeout=3600)
    table = spice.read_table(corner.folder / "settle.txt", SETTLE_COLUMNS)
    out, run = {"settle_wall_s": wall}, None
    try:
        run = settle_errors(corner, table, last_burst_edge)
        out["settle_vctrl_start_v"] = run[2]
        out.update(settle_figures(*run[:2]))
    except measure.MeasureError as error:
        print(f"settling run: {error}, so its figures are withheld", file=sys.stderr)
        out["failed"] = True
    try:
        out.update(release_bias(corner, table, last_burst_edge))
    except measure.MeasureError as error:
        print(f"release_bias_error_pct: {error}, so it is withheld", file=sys.stderr)
        out["failed"] = True
    return out, run


# TEN CYCLES ON TRANSISTORS

CYCLE_COLUMNS = ["v(ref_in)", "v(fb)", "v(xip.ck)", "v(xip.d)", "v(clk_out)", "v(xip.vctrl)", "v(xip.xlpf.zero)",
                 "v(xip.vpre)", "v(pfd_rst)", "v(pgood)", "v(vdd)", "v(xip.vreg)", "i(vdd)"]
CYCLE_OUTPUTS = [name for name in cosim.OUTPUTS if name not in cosim.STATUS]


def first_hold(tuning):
    """The tuning curve's vctrl for 24 x 50 MHz, and its local gain there (Hz/V)."""
    volts, curve = tuning["volts"], tuning["curve"]
    if not curve[0] < TARGET < curve[-1]:
        raise spice.SimulationError(f"band {tuning['band']} runs from {curve[0] / 1e9:.3f} to {curve[-1] / 1e9:.3f} GHz "
                                    f"and can't be held at {TARGET / 1e9:.3f} GHz")
    hold = float(np.interp(TARGET, curve, volts))
    upper = int(np.searchsorted(volts, hold))
    gain = (curve[upper] - curve[upper - 1]) / (volts[upper] - volts[upper - 1])
    return hold, float(gain)


def hold_corrections(times, half, estimate, gain, step, bound):
    """Control lines that pause at each time, read the ring's period over the window before it and move the hold.

    The first pause starts the transient, the others resume it. The first
    correction takes the tuning curve's gain. Later ones take the whole IP's
    own gain from the two windows before, which differs from the tuning run's
    by up to a fifth, unless the hold moved by under SECANT_HOLD between them.
    """
    lines = []
    for index, moment in enumerate(times, 1):
        if index == 1:
            lines += [f"stop when time > {moment:g}", f"tran {step} {bound:.6e} 0 {step}"]
        else:
            lines += ["delete all", f"stop when time > {moment:g}", "resume"]
        span = f"(ck_last_{index} - ck_first_{index})"
        lines += [
            f"meas tran ck_first_{index} when v(xip.ck)={half} rise=1 from={moment - CORRECTION_WINDOW:g}",
            f"meas tran ck_last_{index} when v(xip.ck)={half} rise=last from={moment - CORRECTION_WINDOW:g} to={moment:g}",
            f"let ring_{index} = {span} / floor({span} / {estimate:.6e} + 0.5)",
            f"let gain_{index} = {gain:.6e}",
        ]
        if index > 1:
            lines += [
                f"if abs(hold_{index - 1} - hold_{index - 2}) > {SECANT_HOLD:g}",
                f"let gain_{index} = (1 / ring_{index} - 1 / ring_{index - 1}) / (hold_{index - 1} - hold_{index - 2})",
                "end",
            ]
        lines += [
            f"let hold_{index} = hold_{index - 1} + ({TARGET:g} - 1 / ring_{index}) / gain_{index}",
            f"print ring_{index} gain_{index} hold_{index}",
            f"alter vhold = hold_{index}",
        ]
    return "\n".join(lines)


def cycles_deck(corner, tuning, code, library, bypass, latency, offsets, name, ip, saved):
    """The whole IP from its operating point in IDLE with vctrl held near 24 x 50 MHz, in one run (cycles.sp).

    ip is the subcircuit file that the deck includes, and saved the columns that it writes.
    """
    burst_clear(min(tuning["frequency"], TARGET))
    sequence = program(tuning, code, bypass, latency)
    edges = burst(sequence)
    # The ring runs the lock band only from the write of manual codes, the third write of the burst.
    banded = edges[RESET_EDGES + 2] + BAND_SETTLING
    if CORRECTIONS[0] - CORRECTION_WINDOW < max(banded, HOLD_RAMP, REGULATOR_SETTLING) or CORRECTIONS[-1] + DRIFT_GAP + HELD_WINDOW > edges[-1]:
        raise spice.SimulationError(f"the hold corrections at {CORRECTIONS} s and the drift window do not fit between "
                                    f"the lock band at {banded * 1e9:.1f} ns and the last burst edge at "
                                    f"{edges[-1] * 1e9:.1f} ns")
    hold, gain = first_hold(tuning)
    estimate = 1 / TARGET
    step = f"{1 / (STEPS_A_CYCLE * TARGET):.4g}"
    # The run stops itself at the end of the train; this bound only has to lie beyond it.
    bound = edges[-1] + 2 * BURST_PERIOD + RELEASE_CLEARANCE + (TEN_CYCLES + 3) * REFERENCE_PERIOD
    deck = settle.fill((HERE / "cycles.sp").read_text(), {
        "preamble": corner.preamble(name.replace("_", " "), [corner.netlist, ip]),
        "reference": settle.reference_points(edges[:-1], corner.vdd), "reference_ohms": REFERENCE_OHMS,
        "last": last_pulse(corner.vdd), "last_edge_ns": f"{edges[-1] * 1e9:.6f}", "last_edge": f"{edges[-1]:.6e}",
        "fb_lead": f"{FB_LEAD:g}", "fb_lead_ns": f"{FB_LEAD * 1e9:g}", "last_pause": f"{CORRECTIONS[-1]:g}",
        "train": settle.train_expression(offsets, corner.vdd), "period_ns": f"{REFERENCE_PERIOD * 1e9:.6f}",
        "output_load": OUTPUT_LOAD, "logic": "\n".join(logic_lines(corner, library, sequence, edges, CYCLE_OUTPUTS)),
        "ring_node": ring.RING_NODE, "hold": f"{hold:.6f}", "preset": f"{tuning['preset']:.5f}",
        "regulator_nodeset": "".join(f" v(xip.{node})={level}" for node, level in REGULATOR_NODESET),
        "hold_ohms": f"{HOLD_OHMS:g}", "hold_ramp": f"{HOLD_RAMP:g}", "hold_ramp_ns": f"{HOLD_RAMP * 1e9:g}",
        "saved": " ".join(saved),
        "corrections": hold_corrections(CORRECTIONS, f"{corner.vdd / 2:.4f}", estimate, gain, step, bound),
        "half": f"{corner.vdd / 2:.4f}", "armed": f"{IDLE_HOLD:g}", "armed_ns": f"{IDLE_HOLD * 1e9:g}",
        "held_window": f"{HELD_WINDOW:g}", "held_window_ns": f"{HELD_WINDOW * 1e9:g}", "ratio": RATIO,
        "correction_window_ns": f"{CORRECTION_WINDOW * 1e9:g}",
        "clearance": f"{RELEASE_CLEARANCE:g}", "clearance_ns": f"{RELEASE_CLEARANCE * 1e9:g}",
        "ck_estimate": f"{estimate:.6e}", "finish_periods": f"{TEN_CYCLES - 0.5:g}",
        "reference_period": f"{REFERENCE_PERIOD:g}", "finish_offset": f"{offsets[-1] + TRAIN_TAIL:.6e}",
        "name": name})
    return deck, edges[-1], hold


def last_pulse(vdd, edge=settle.REFERENCE_EDGE):
    """A B-source term for the burst's last pulse, rising at v(last_ns) and as long as the burst's others."""
    width = edge * 1e9
    high = BURST_PERIOD / 2 * 1e9
    return (f"{vdd:.4f}*(min(max((time*1e9 - v(last_ns))/{width:g} + 0.5, 0), 1) "
            f"- min(max((time*1e9 - v(last_ns) - {high:g})/{width:g} + 0.5, 0), 1))")


def last_burst_edge(feedback, pause, planned):
    """The last burst edge FB_LEAD after an fb edge, no earlier than planned, from fb's last edge before the pause."""
    feedback = np.asarray(feedback, dtype=float)
    feedback = feedback[feedback <= pause]
    if feedback.size == 0:
        raise measure.MeasureError("the divider gave no fb edge before the last correction")
    return float(feedback[-1] + REFERENCE_PERIOD * np.ceil((planned - FB_LEAD - feedback[-1]) / REFERENCE_PERIOD)
                 + FB_LEAD)


def held_vctrl(table, release, vctrl, zero):
    """vctrl as it was held (its mean over the last HELD_WINDOW before the release) and the zero node's trail behind it.

    vctrl ripples by a millivolt with the ring and the burst, and the preset
    switch kicks it at the release, so neither is read at one instant.
    """
    time = table["time"]
    held = measure.mean(time, table[vctrl], release - HELD_WINDOW, release - HELD_GUARD)
    return held, held - float(np.interp(release, time, table[zero]))


def held_start(table, vdd, release):
    """What the held IDLE before the release gives the ten cycles.

    The bench holds vctrl, so the ring's period is the mean over the last
    HELD_WINDOW of ck periods, and fb goes on at N of them from its last edge before the release.
    """
    time = table["time"]
    half = vdd / 2
    clock = measure.crossings(time, table["v(xip.ck)"], half, "rise")
    period = RATIO * ring_period(clock[(clock > release - HELD_WINDOW) & (clock <= release)])
    feedback = measure.crossings(time, table["v(fb)"], half, "rise")
    feedback = feedback[feedback <= release]
    if feedback.size == 0:
        raise measure.MeasureError("the divider gave no fb edge while vctrl was held")
    first = feedback[-1] + period * np.ceil((release + RELEASE_CLEARANCE - feedback[-1]) / period)
    held, trailing = held_vctrl(table, release, "v(xip.vctrl)", "v(xip.xlpf.zero)")
    return {"first": float(first), "period": period, "held": held, "trailing": trailing}


def ring_drift(table, vdd, release):
    """The ring's period over the last HELD_WINDOW before the release against the window after the last correction, in %."""
    clock = measure.crossings(table["time"], table["v(xip.ck)"], vdd / 2, "rise")
    early = CORRECTIONS[-1] + DRIFT_GAP
    return settle.drift(ring_period(clock[(clock > early) & (clock <= early + HELD_WINDOW)]),
                        ring_period(clock[(clock > release - HELD_WINDOW) & (clock <= release)]))


def reference_train(first, period=REFERENCE_PERIOD):
    """Ten reference edges every period from first, then CYCLE_STEP late, then CYCLE_STEP early."""
    offsets = np.zeros(TEN_CYCLES)
    late, early = STEP_CYCLES
    offsets[late:early] = CYCLE_STEP
    offsets[early:] = -CYCLE_STEP
    return first + period * np.arange(TEN_CYCLES) + offsets, offsets


def reference_rate(edges):
    """The train's rate from its edges before the first step (Hz)."""
    edges = measure._edges(edges, "reference edges")
    if edges.size < STEP_CYCLES[0]:
        raise measure.MeasureError(f"the train gave {edges.size} reference edges, fewer than {STEP_CYCLES[0]}")
    return (STEP_CYCLES[0] - 1) / float(edges[STEP_CYCLES[0] - 1] - edges[0])


# POWER BY BLOCK

def metered(text, blocks=BLOCKS, rails=RAILS):
    """The IP's subcircuit with every rail of every block instance through its own 0 V source.

    Returns the text and the meters, each as (its current's column as the whole IP's instance xip gives it, its group
    in blocks, its rail). An instance named xNAME takes vdd from vdd_NAME through vmeter_NAME and any other rail RAIL
    from RAIL_NAME through vmeter_NAME_RAIL, placed on the lines after it, so every other line stays as it was. Every
    instance on a rail must belong to a group, and every cell of a group must be placed.
    """
    groups = {cell: group for group, cells in blocks.items() for cell in cells}
    nodes_in_text = set(re.split(r"[\s()=,]+", text))
    lines, meters, placed = [], [], set()
    for line in text.split("\n"):
        code, mark, comment = line.partition("$")
        words = code.split()
        if not words or not words[0].lower().startswith("x"):
            lines.append(line)
            continue
        ends = next((index for index, word in enumerate(words) if "=" in word), len(words))
        cell, nodes = words[ends - 1], words[1:ends - 1]
        on = [rail for rail in rails if rail in nodes]
        if cell not in groups:
            if on:
                raise spice.SimulationError(f"{words[0]} ({cell}) is on {', '.join(on)} but belongs to no block group")
            lines.append(line)
            continue
        placed.add(cell)
        name = words[0][1:]
        added = []
        for rail in on:
            if nodes.count(rail) != 1:
                raise spice.SimulationError(f"{words[0]} has {rail} on {nodes.count(rail)} of its nodes, not one")
            supply = f"{rail}_{name}"
            if supply in nodes_in_text:
                raise spice.SimulationError(f"the IP already has a node {supply}")
            nodes[nodes.index(rail)] = supply
            meter = f"vmeter_{name}" if rail == "vdd" else f"vmeter_{name}_{rail}"
            added.append(f"{meter} {rail} {supply} 0")
            meters.append((f"i(v.xip.{meter})", groups[cell], rail))
        if not added:
            lines.append(line)
            continue
        indent = line[:len(line) - len(line.lstrip())]
        lines.append(indent + " ".join([words[0], *nodes, *words[ends - 1:]]) + (f" {mark}{comment}" if mark else ""))
        lines += added
    if missing := sorted(set(groups) - placed):
        raise spice.SimulationError(f"the IP places no {', '.join(missing)}")
    return "\n".join(lines), meters


def rail_column(rail):
    """The column of a rail's voltage in the ten cycles, the bench's own supply for vdd."""
    return "v(vdd)" if rail == "vdd" else f"v(xip.{rail})"


def meter_powers(table, meters, start, stop):
    """Mean power through each meter over [start, stop] (W), as the mean of its rail's voltage times its current.

    A meter on the regulator's output reads the power that it delivers, with the sign of a source.
    """
    powers = []
    for column, group, rail in meters:
        voltage = table[rail_column(rail)]
        powers.append((group, rail, measure.mean(table["time"], voltage * table[column], start, stop)))
    return powers


def block_powers(table, meters, start, stop):
    """Mean power of each group over [start, stop] (W), in the order of BLOCKS, and what the regulator delivers to each.

    A group's power adds up its meters on every rail, so the regulator's own is its input less what it delivers, and
    a block on the regulated rail counts what it draws there. The second dict holds each group's share of the
    regulated rail, the regulator's own as the negative of what it delivers.
    """
    powers = dict.fromkeys(BLOCKS, 0.0)
    regulated = {}
    for group, rail, power in meter_powers(table, meters, start, stop):
        powers[group] += power
        if rail == REGULATED:
            regulated[group] = regulated.get(group, 0.0) + power
    return powers, regulated


def check_blocks(powers, drawn, tolerance=BLOCK_AGREEMENT):
    """The block powers must add up to the supply's own within tolerance of it."""
    total = sum(powers.values())
    if not (drawn > 0 and abs(total - drawn) <= tolerance * drawn):
        raise measure.MeasureError(f"the blocks draw {total * 1e3:.4f} mW together and the supply gives "
                                   f"{drawn * 1e3:.4f} mW, more than {tolerance * 100:g}% apart")
    return total


def check_regulated(regulated, tolerance=BLOCK_AGREEMENT):
    """What the regulator delivers (W), checked against what the blocks on its rail draw, within tolerance of it.

    regulated holds each group's power on the regulated rail, the regulator's own as the negative of what it
    delivers. The difference is the rail's wiring, which stores no energy over whole cycles.
    """
    delivered = -regulated.get("regulator", 0.0)
    drawn = sum(power for group, power in regulated.items() if group != "regulator")
    if not (delivered > 0 and drawn > 0 and abs(drawn - delivered) <= tolerance * delivered):
        raise measure.MeasureError(f"the regulator delivers {delivered * 1e3:.4f} mW and the blocks on its rail draw "
                                   f"{drawn * 1e3:.4f} mW, more than {tolerance * 100:g}% apart")
    return delivered


def regulator_start(table, vdd, release):
    """The regulated rail at the operating point, checked with pgood at the release to show a started regulator."""
    try:
        return settle.regulator_started(table["time"], table[rail_column(REGULATED)], table["v(pgood)"], vdd, release)
    except measure.MeasureError as error:
        raise RegulatorOff(str(error)) from None


def cycle_figures(corner, table, train, offsets, period, window, held, meters):
    half = corner.vdd / 2
    time = table["time"]
    begin, end = train[0] - period / 2, min(train[-1] + period / 2, time[-1])
    # Power over the last POWER_CYCLES cycles
    settled = train[-POWER_CYCLES] - period / 2
    out = {}

    def counts():
        feedback = measure.crossings(time, table["v(fb)"], half, "rise")
        feedback = feedback[(feedback > begin) & (feedback < end)]
        clock = measure.crossings(time, table["v(xip.ck)"], half, "rise")
        wrong, found = settle.wrong_counts(feedback, clock, RATIO)
        if found.size < TEN_CYCLES - 1:
            raise measure.MeasureError(f"the ten cycles hold {found.size} fb periods, not {TEN_CYCLES - 1}")
        out["wrong_counts"] = wrong

    def corrections():
        steps = np.diff(offsets, prepend=0.0)
        stepped = np.flatnonzero(steps)
        windows = [(train[index] - period / 2, min(train[index] + period / 2, time[-1])) for index in stepped]
        charges = settle.cycle_charges(time, table["v(xip.vctrl)"], table["v(xip.xlpf.zero)"], windows, C1, C2)
        out["wrong_corrections"] = settle.wrong_corrections(steps[stepped], charges)
        for step, charge in zip(steps[stepped], charges):
            print(f"ten cycles: step {step * 1e12:+.0f} ps, next cycle's net charge {charge * 1e15:.2f} fC", file=sys.stderr)
        # vctrl ripples by a millivolt with the ring, so the figure takes its mean over the cycle before the first step
        first_step = train[stepped[0]] - period / 2
        before = measure.mean(time, table["v(xip.vctrl)"], first_step - period, first_step)
        out["vctrl_start_error_mv"] = abs(before - held) * 1e3

    def margin():
        if window is None:
            raise measure.MeasureError("the retiming flop's window was not measured")
        inside = (time > begin) & (time < end)
        data = np.sort(np.concatenate([measure.crossings(time[inside], table["v(xip.d)"][inside], half, direction)
                                       for direction in ("rise", "fall")]))
        clock = measure.crossings(time[inside], table["v(xip.ck)"][inside], half, "rise")
        out["retime_margin_ps"] = measure.window_margin(data, clock, *window) * 1e12

    def power():
        edges = measure.crossings(time, table["v(clk_out)"], half, "rise")
        rate = RATIO / period
        counted, running = measure.toggles(edges, settled, end, rate, 0.02)
        drawn = measure.average_power(time, table["i(vdd)"], corner.vdd, settled, end) * 1e3
        if not running:
            raise measure.MeasureError(f"clk_out gave {counted} rising edges in the last cycles, not "
                                       f"{rate * (end - settled):.0f}, so power_mw ({drawn:.2f} mW) is withheld")
        out["power_mw"] = drawn

    def blocks():
        if "power_mw" not in out:
            raise measure.MeasureError("power_mw was withheld, so the power by block is too")
        powers, regulated = block_powers(table, meters, settled, end)
        check_blocks(powers, out["power_mw"] * 1e-3)
        delivered = check_regulated(regulated)
        out.update({f"power_{group}_mw": power * 1e3 for group, power in powers.items()})
        out["vreg_delivered_mw"] = delivered * 1e3
        out["power_buffer_regulated_mw"] = regulated.get("buffer", 0.0) * 1e3
        out["vreg_v"] = measure.mean(time, table[rail_column(REGULATED)], settled, end)

    def duty():
        if "power_mw" not in out:
            raise measure.MeasureError("clk_out does not run at the locked rate in the power window")
        out["clk_out_duty_pct"] = measure.duty_cycle(time, table["v(clk_out)"], half, settled, end) * 100

    for step in (counts, corrections, margin, power, blocks, duty):
        try:
            step()
        except measure.MeasureError as error:
            print(f"ten cycles, {step.__name__}: {error}", file=sys.stderr)
    return out



def placed_last_edge(text, table, vdd, planned):
    """The last burst edge as the run placed it (its log's last_edge_s), checked against the bench's reading of fb."""
    placed = spice.values(text, ["last_edge_s"])["last_edge_s"]
    feedback = measure.crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    expected = last_burst_edge(feedback, CORRECTIONS[-1], planned)
    if abs(placed - expected) > TRAIN_AGREEMENT:
        raise spice.SimulationError(f"the run placed the last burst edge at {placed * 1e9:.4f} ns, but fb gives "
                                    f"{expected * 1e9:.4f} ns")
    return placed


def placed_train(text, start):
    """The train's first edge as the run placed it (its log's train_first_s and fb_period_s), checked against held_start.

    Both read the same held ring, the run with ngspice's measures and the bench
    from the written table, so they differ only by rounding.
    """
    placed = spice.values(text, ["train_first_s", "fb_period_s"])
    first, period = placed["train_first_s"], placed["fb_period_s"]
    if abs(first - start["first"]) > TRAIN_AGREEMENT or abs(period - start["period"]) > TRAIN_AGREEMENT:
        raise spice.SimulationError(
            f"the run placed its train at {first * 1e9:.4f} ns after an fb period of {period * 1e9:.4f} ns, but the held "
            f"ring gives {start['first'] * 1e9:.4f} ns and {start['period'] * 1e9:.4f} ns")
    return first


def ten_cycles(corner, tuning, code, library, bypass, latency):
    """The whole IP held near 24 x 50 MHz in IDLE, the held ring read at the release, then the ten cycles.

    The IP is the metered copy of cells/lahfwd.spice, written into the run folder.
    """
    _, offsets = reference_train(0.0)
    ip, meters = metered(IP_CELL.read_text())
    (corner.folder / "lahfwd_metered.spice").write_text(ip)
    columns = CYCLE_COLUMNS + [column for column, _, _ in meters]
    deck, last, hold = cycles_deck(corner, tuning, code, library, bypass, latency, offsets, "cycles",
                                   corner.folder / "lahfwd_metered.spice", columns)
    text, _, wall = spice.run(deck, corner.folder, "cycles", timeout=3600)
    return text, wall, spice.read_table(corner.folder / "cycles.txt", columns), last, hold, meters


class OffFrequency(measure.MeasureError):
    """The held ring is not at 24 x 50 MHz, so the ten cycles measure another loop."""


class RegulatorOff(measure.MeasureError):
    """The regulator did not start at the operating point, or pgood is low, so the ten cycles measure another IP."""


def ten_cycle_figures(corner, ran, window):
    """Figures of the ten cycles, the detector errors and the held start, from the run's log and table."""
    text, wall, table, planned, hold, meters = ran
    last = placed_last_edge(text, table, corner.vdd, planned)
    release = released(table, corner.vdd, last)
    vreg_start = regulator_start(table, corner.vdd, release)
    start = held_start(table, corner.vdd, release)
    locked = RATIO / start["period"]
    start["locked"] = locked
    corrected = spice.values(text, [f"hold_{len(CORRECTIONS)}"])[f"hold_{len(CORRECTIONS)}"]
    out = {"cycles_wall_s": wall, "vreg_start_v": vreg_start, "vctrl_first_guess_mv": hold * 1e3,
           "vctrl_held_mv": start["held"] * 1e3,
           "hold_correction_mv": (corrected - hold) * 1e3}
    try:
        out["ring_drift_pct"] = ring_drift(table, corner.vdd, release)
    except measure.MeasureError as error:
        print(f"ring drift: {error}", file=sys.stderr)
    try:
        settle.rate_error(locked, TARGET, LOCK_TOLERANCE)
    except measure.MeasureError as error:
        raise OffFrequency(f"the held ring: {error}") from None
    first = placed_train(text, start)
    train, offsets = reference_train(first)
    half = corner.vdd / 2
    reference = measure.crossings(table["time"], table["v(ref_in)"], half, "rise")
    reference = reference[reference > release][:train.size]
    start["reference"] = reference_rate(reference)
    if abs(start["reference"] / REFERENCE - 1) > 1e-4:
        raise measure.MeasureError(f"the train runs at {start['reference'] / 1e6:.4f} MHz, not {REFERENCE / 1e6:g}")
    out.update(cycle_figures(corner, table, train, offsets, REFERENCE_PERIOD, window, start["held"], meters))
    errors = measure.phase_errors(reference, measure.crossings(table["time"], table["v(fb)"], half, "rise"))
    np.savetxt(corner.folder / "cycles_errors.txt", np.column_stack([reference, errors]), header="reference_edge_s phase_error_s")
    return out, errors, start


# MODEL AGREEMENT

def model_parameters(corner, delay):
    """This corner's model parameters, fitted from block runs (lahfwd/fit.py), with the bench's own divider delay."""
    return fit.fit(corner, log=lambda text: print(f"model fit: {text}", file=sys.stderr), divider_delay=delay)


def model_curve(parameters, band):
    points = sorted(parameters["ring"][band])
    volts, hertz = np.array(points).T
    return volts, hertz


def model_step(parameters, tuning, code, held, run_reference, run_errors, folder, executable):
    """The model from the settling run's start and its step, against the run: (difference in % of the step, pull-in).

    The model holds vctrl where the run's preset held it, releases at an fb
    edge and starts its reference one period later; a first offset puts that
    edge PHASE_STEP after the model's next fb edge, as in the run.
    """
    from lahfwd import model
    volts, hertz = model_curve(parameters, tuning["band"])
    feedback_period = RATIO / float(np.interp(held, volts, hertz))
    start = feedback_period + PHASE_STEP - REFERENCE_PERIOD
    steps = {STEP_EDGE: PHASE_STEP}
    if start:
        steps[0] = start
    cycles = STEP_EDGE + AFTER_STEP
    errors = model.locked_response(dict(parameters, fref=REFERENCE), tuning["band"], code, PROGRAM, SWALLOW, held,
                                   steps, cycles, folder, executable)
    offsets = np.where(np.arange(cycles) >= STEP_EDGE, PHASE_STEP, 0.0) + start
    edges = REFERENCE_PERIOD * np.arange(cycles) + offsets
    np.savetxt(Path(folder).parent / "settle_errors.txt", np.column_stack([run_reference - run_reference[0],
               run_errors, edges - edges[0], errors]), header="run_edge_s run_error_s model_edge_s model_error_s")
    difference = settle.step_difference(errors, run_errors, STEP_EDGE, COMPARED_CYCLES, PHASE_STEP)
    try:
        pulled = settle.pull_in(edges, errors, STEP_EDGE, PULL_IN_BAND, LAST_CYCLES)
    except measure.MeasureError as error:
        print(f"model_pull_in_us: the model, {error}", file=sys.stderr)
        pulled = None
    return difference, pulled


def model_cycles(parameters, tuning, code, offsets, transistor, folder, executable):
    """Largest difference of the detector phase error, model less transistors, over the ten cycles, in % of the step.

    The model starts in lock on its own curve, at the vctrl where its ring runs
    at 24 x 50 MHz, so that a small error of its fit is no frequency step.
    """
    from lahfwd import model
    volts, hertz = model_curve(parameters, tuning["band"])
    vctrl = float(np.interp(TARGET, hertz, volts))
    steps = {index: float(step) for index, step in enumerate(np.diff(offsets, prepend=0.0)) if step}
    errors = model.locked_response(dict(parameters, fref=REFERENCE), tuning["band"], code, PROGRAM, SWALLOW, vctrl,
                                   steps, offsets.size, folder, executable)
    if transistor.size < offsets.size:
        raise measure.MeasureError(f"the transistor run gave {transistor.size} detector errors, not {offsets.size}")
    transistor = transistor[:offsets.size]
    np.savetxt(Path(folder).parent / "cycles_errors.txt", np.column_stack([transistor, errors]),
               header="transistor_s model_s")
    # The same from the cycle before the first step, which leaves out the loop's first cycles after the release
    before = STEP_CYCLES[0] - 1
    stepped = np.abs((errors[before:] - errors[before]) - (transistor[before:] - transistor[before]))
    return (float(np.max(np.abs(errors - transistor)) / CYCLE_STEP * 100),
            float(np.max(stepped) / CYCLE_STEP * 100))


def fitted_model(corner, delay):
    """(model parameters, the built model) of this corner, or (None, None) with the reason on stderr."""
    try:
        parameters = model_parameters(corner, delay)
        from lahfwd import model
        (corner.folder / "model").mkdir(exist_ok=True)
        return parameters, model.build("model_locked", corner.folder / "model")
    except Exception as error:  # noqa: BLE001 - the fit is another bench's code; any failure withholds one figure
        print(f"model_error_pct: the model fit or build failed ({type(error).__name__}: {error}), so the comparison "
              f"is withheld", file=sys.stderr)
        return None, None


def settle_then_compare(corner, tuning, code, library, delay, bypass, latency):
    """The settling run's figures, then the model's over the same step, fitted in this bench's own folder."""
    figures, run = settling_run(corner, tuning, code, library, delay, bypass, latency)
    parameters, executable = fitted_model(corner, delay)
    if parameters is not None and run is not None and not figures.get("failed"):
        try:
            reference, errors, held = run
            figures["model_error_pct"], pulled = model_step(parameters, tuning, code, held, reference, errors,
                                                            corner.folder / "model" / "settle", executable)
            if pulled is not None:
                figures["model_pull_in_us"] = pulled * 1e6
        except Exception as error:  # noqa: BLE001 - the model is another bench's code; any failure withholds one figure
            print(f"model_error_pct: the model run failed ({type(error).__name__}: {error}), so the comparison is "
                  f"withheld", file=sys.stderr)
    return figures, parameters, executable


# WHOLE RUN

def main():
    parser = argparse.ArgumentParser(description="The loop at one corner, N = 24: a settling run and ten cycles on transistors.")
    parser.add_argument("--bypass", action="store_true", help="the settling run alone, with the retiming flop bypassed")
    arguments = parser.parse_args()
    if os.environ.get("LAHFWD_LOOP", "").lower() == "full":
        import full
        return full.main()
    started = time.monotonic()
    if arguments.bypass:
        return bypass_main(started)
    corner = Corner("loop")

    with ThreadPoolExecutor(max_workers=CORES) as pool:
        built = pool.submit(cosim.build, corner.folder / "logic")
        tuning = tune(corner)
        code = pump_code(tuning["gain"], corner.vdd)
        library = built.result()

        side = pool.submit(window_and_delay, corner, tuning, False)
        latency = force_latency(corner, library, tuning, code, False)
        cycling = pool.submit(ten_cycles, corner, tuning, code, library, False, latency)
        window, delay = side.result()
        settling = pool.submit(settle_then_compare, corner, tuning, code, library, delay, False, latency)
        figures, transistor, start, failures = {}, None, None, []
        try:
            figures, transistor, start = ten_cycle_figures(corner, cycling.result(), window)
        except OffFrequency as error:
            print(f"ten cycles: {error}, so their figures are withheld", file=sys.stderr)
            failures.append("the held ring is off 24 x 50 MHz")
        except RegulatorOff as error:
            print(f"ten cycles: {error}, so their figures are withheld", file=sys.stderr)
            failures.append("the regulator did not start")
        except measure.MeasureError as error:
            print(f"ten cycles: {error}, so their figures are withheld", file=sys.stderr)
        settled, parameters, executable = settling.result()
        if settled.pop("failed", False):
            failures.append("the settling run gave no figures")
        figures.update(settled)
        if "clk_out_duty_pct" not in figures:
            failures.append("clk_out's duty cycle was not measured")
        if "power_ring_mw" not in figures:
            failures.append("the power by block was not measured")

    if parameters is not None and start is not None:
        try:
            _, offsets = reference_train(start["first"])
            figures["model_cycles_error_pct"], figures["model_cycles_step_error_pct"] = model_cycles(
                parameters, tuning, code, offsets, transistor, corner.folder / "model" / "cycles", executable)
        except Exception as error:  # noqa: BLE001 - the model is another bench's code; any failure withholds one figure
            print(f"model_cycles_error_pct: the model run failed ({type(error).__name__}: {error}), so it is withheld",
                  file=sys.stderr)

    print(f"loop_band = {tuning['band']}")
    print(f"loop_icp_code = {code}")
    print(f"vctrl_preset_v = {tuning['preset']:.4f}")
    print(f"kvco_mhz_per_v = {tuning['gain'] / 1e6:.1f}")
    print(f"ring_floor_ratio = {tuning['floor']:.3f}")
    print(f"ring_at_preset_ghz = {tuning['frequency'] / 1e9:.4f}")
    if start is not None:
        print(f"locked_ghz = {start['locked'] / 1e9:.5f}")
        print(f"reference_mhz = {start['reference'] / 1e6:.4f}")
        print(f"start_zero_trailing_mv = {start['trailing'] * 1e3:.3f}")
    print(f"divider_delay_ps = {delay * 1e12:.1f}")
    if window:
        print(f"retime_setup_ps = {window[0] * 1e12:.1f}")
        print(f"retime_hold_ps = {window[1] * 1e12:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith(("_pct", "_v")) and isinstance(value, float) else
              f"{name} = {value:.3f}" if name.endswith("_mw") and isinstance(value, float) else
              f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print_time(started)
    if failures:
        raise spice.SimulationError(", and ".join(failures))


# BYPASS
# lock_bypass is the bypass bench's only row, so it makes the settling run alone: no ten cycles, retiming window
# or model comparison.

def bypass_main(started):
    corner = Corner("bypass")
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        built = pool.submit(cosim.build, corner.folder / "logic")
        delayed = pool.submit(divider.delay, corner)
        tuning = tune(corner)
        code = pump_code(tuning["gain"], corner.vdd)
        library = built.result()
        latency = force_latency(corner, library, tuning, code, True)
        delay = delayed.result()["bypassed"]
    figures, _ = settling_run(corner, tuning, code, library, delay, True, latency)

    print(f"loop_band = {tuning['band']}")
    print(f"loop_icp_code = {code}")
    print(f"vctrl_preset_v = {tuning['preset']:.4f}")
    print(f"ring_at_preset_ghz = {tuning['frequency'] / 1e9:.4f}")
    print(f"divider_delay_ps = {delay * 1e12:.1f}")
    failed = figures.pop("failed", False)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print_time(started)
    if failed:
        raise spice.SimulationError("the settling run gave no figures")


def print_time(started):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"loop_wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
