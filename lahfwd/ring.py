import math
from pathlib import Path
from string import Template
from typing import NamedTuple

import numpy as np

from lahfwd import measure, settle, spice

TEMPLATE = Path(__file__).resolve().parents[1] / "benches/ring/tuning.sp"
DIVIDER_LOAD = "18f"         # prescaler and retiming flop on vcobuf's ck
GATE_LOAD = "15f"            # output gate on vcobuf's ckout
SOURCE_OHMS = 1e3
STEP = 16e-12
RUN = 30e-9
# Frequencies come from the edges after the ring has started.
START = 5e-9
# A ring's operating point is metastable and Newton can miss it; holding one node low during the op avoids that.
RING_NODE = "ring1"
WINDOW = (0.40, 0.60)
TARGET = (0.8e9, 1.2e9)


# Each supply level of a step run is measured from this long after the step.
SUPPLY_SETTLE = 3e-9
# Period drift windows after the ring starts at t = 0
DRIFT_EARLY = (20e-9, 40e-9)
DRIFT_LATE = (110e-9, 130e-9)


class Run(NamedTuple):
    band: int
    share: float                # vctrl as a share of the corner's VDD
    stop: float = None
    step: float = None
    supply_step: float = 0.0    # volts down at a third of the run, and as much above VDD from two thirds


def source(node, volts):
    return [f"v{node} {node}_drive 0 {volts}", f"r{node} {node}_drive {node} {SOURCE_OHMS:g}"]


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


# TUNING RUNS

def deck(corner, runs, stop=RUN, hold_node=True):
    """One ngspice session: the ring and its buffer, one transient for each run.

    A run is (band, vctrl share of VDD) or a Run. vctrl stays a share of the
    corner's VDD in a supply step run, so the step leaves it put.
    """
    sources = source("vctrl", "{ring_vctrl*vdd}")
    for bit in range(4):
        sources += source(f"band{bit}", f"{{ring_band{bit}*ring_supply}}")

    # alterparam with reset, because an XSPICE stand-in keeps its state across runs otherwise
    control = []
    for index, run in enumerate(Run(*item) for item in runs):
        for bit, level in bits("band", run.band, 4).items():
            control.append(f"alterparam ring_{bit} = {level}")
        at = (run.stop or stop) / 3 if run.supply_step else 1
        control += [
            f"alterparam ring_vctrl = {run.share}",
            f"alterparam ring_step = {run.supply_step:.6g}",
            f"alterparam ring_at = {at:.6g}",
            "reset",
            "save v(ck) i(vring)",
            f"tran 10p {run.stop or stop:.6g} 0 {run.step or STEP:.6g}",
            f"wrdata ring{index}.txt v(ck) i(vring)",
            "destroy all",
        ]

    return Template(TEMPLATE.read_text()).substitute(
        preamble=corner.preamble("ring tuning"),
        divider_load=DIVIDER_LOAD,
        gate_load=GATE_LOAD,
        sources="\n".join(sources),
        hold=f".ic v(xvco.{RING_NODE})=0" if hold_node else "",
        runs="\n".join(control),
    )


def measure_runs(corner, runs, name, stop=RUN, hold_node=True, start=START, timeout=1800):
    """(frequency of ck in Hz, mean ring supply current in A) for each run.

    Both are 0 where the ring gives fewer than three edges after start.
    """
    spice.run(deck(corner, runs, stop, hold_node), corner.folder, name, timeout=timeout)
    frequency, current = [], []
    for index in range(len(runs)):
        table = spice.read_table(corner.folder / f"ring{index}.txt", ["v(ck)", "i(vring)"])
        started = table["time"] >= start
        edges = measure.crossings(table["time"][started], table["v(ck)"][started], corner.vdd / 2, "rise")
        if edges.size < 3:
            frequency.append(0.0)
            current.append(0.0)
            continue
        frequency.append(1 / np.mean(measure.periods(edges)))
        power = measure.average_power(table["time"], table["i(vring)"], 1.0, edges[0], edges[-1])
        current.append(power)
    return np.array(frequency), np.array(current)


def supply_frequencies(corner, band, share, stop, step, supply_step, name, timeout=1800):
    """(frequency at VDD less supply_step, at VDD plus supply_step) of ck in one transient.

    The supply steps within the run so that no operating point is needed away
    from VDD, where it is found more reliably for a running ring.
    """
    run = Run(band, share, stop, step, supply_step)
    spice.run(deck(corner, [run]), corner.folder, name, timeout=timeout)
    table = spice.read_table(corner.folder / "ring0.txt", ["v(ck)", "i(vring)"])
    edges = measure.crossings(table["time"], table["v(ck)"], corner.vdd / 2, "rise")
    found = []
    for begin in (stop / 3, 2 * stop / 3):
        inside = edges[(edges > begin + SUPPLY_SETTLE) & (edges < begin + stop / 3)]
        if inside.size < 3:
            raise spice.SimulationError(f"band {band} gave {inside.size} edges after a supply step; the run is too short")
        found.append(1 / np.mean(measure.periods(inside)))
    return tuple(found)


def drift_edges(corner, band, share, step, name, timeout=1800):
    """Rising edges of ck over one run from t = 0 to the end of the late drift window."""
    run = Run(band, share, DRIFT_LATE[1] + 1e-9, step)
    spice.run(deck(corner, [run]), corner.folder, name, timeout=timeout)
    table = spice.read_table(corner.folder / "ring0.txt", ["v(ck)", "i(vring)"])
    return measure.crossings(table["time"], table["v(ck)"], corner.vdd / 2, "rise")


def period_drift(edges, early=DRIFT_EARLY, late=DRIFT_LATE):
    """Mean period in the late window less that in the early one, in percent of the early one.

    A window needs at least three edges.
    """
    edges = np.asarray(edges, dtype=float)
    measure.periods(edges)     # rejects a garbled list
    means = []
    for begin, end in (early, late):
        inside = edges[(edges >= begin) & (edges <= end)]
        if inside.size < 3:
            raise measure.MeasureError(f"{inside.size} edges between {begin:g} and {end:g} s, where a mean period needs three")
        means.append(np.mean(measure.periods(inside)))
    return settle.drift(*means)


def frequencies(corner, runs, name, stop=RUN, hold_node=True, timeout=1800):
    """Mean frequency of ck for each (band, vctrl share) run; 0 where the ring gives fewer than three edges."""
    return measure_runs(corner, runs, name, stop, hold_node, timeout=timeout)[0]


# BAND FIGURES

def _bands(low, high):
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise measure.MeasureError("band edges need two equal lists of at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise measure.MeasureError("a band edge is not finite")
    if np.any(low <= 0) or np.any(high <= low):
        raise measure.MeasureError("every band must run from a positive low edge up to a higher high edge")
    return low, high


def overlaps(low, high):
    """Overlap of each band with the next code, in percent of the higher of the two low edges.

    A band covers low to high, its frequencies at the two ends of the vctrl
    window. The shared range of two bands is min(high) - max(low); a gap
    between them gives a negative overlap.
    """
    low, high = _bands(low, high)
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return 100 * shared / np.maximum(low[:-1], low[1:])


def coverage(low, high, target=TARGET):
    """(lowest, highest) frequency of the contiguous run of bands that covers most of the target range.

    Bands that meet or overlap join one run. Among runs that cover the same
    share of the target, the one nearest its middle is taken.
    """
    low, high = _bands(low, high)
    order = np.argsort(low)
    runs = []
    for index in order:
        if runs and low[index] <= runs[-1][1]:
            runs[-1][1] = max(runs[-1][1], high[index])
        else:
            runs.append([low[index], high[index]])
    middle = math.sqrt(target[0] * target[1])

    def rank(run):
        covered = max(0.0, min(run[1], target[1]) - max(run[0], target[0]))
        distance = 0.0 if run[0] <= middle <= run[1] else min(abs(math.log(run[0] / middle)), abs(math.log(run[1] / middle)))
        return (-covered, distance)

    best = min(runs, key=rank)
    return float(best[0]), float(best[1])


def lock_band(low, high, middle, target=TARGET[1]):
    """The band whose window holds target with its middle frequency nearest to it, or else the nearest band."""
    low, high = _bands(low, high)
    middle = np.asarray(middle, dtype=float)
    if middle.shape != low.shape or np.any(~np.isfinite(middle)) or np.any(middle <= 0):
        raise measure.MeasureError("middle frequencies must be positive, one for each band")
    distance = np.abs(np.log(middle / target))
    holds = (low <= target) & (target <= high)
    if np.any(holds):
        distance = np.where(holds, distance, np.inf)
    return int(np.argmin(distance))


def floor_ratio(floor, middle):
    """Least ratio over bands of f(vctrl = 0) to f(0.50 VDD)."""
    floor = np.asarray(floor, dtype=float)
    middle = np.asarray(middle, dtype=float)
    if floor.ndim != 1 or floor.shape != middle.shape or floor.size < 1:
        raise measure.MeasureError("floor ratio needs equal lists of floor and middle frequencies")
    if not (np.all(np.isfinite(floor)) and np.all(np.isfinite(middle))) or np.any(floor < 0) or np.any(middle <= 0):
        raise measure.MeasureError("floor frequencies must be finite and not negative, middle ones positive")
    return float(np.min(floor / middle))


def supply_ratio(kvdd, kvco):
    """Supply pushing over tuning gain, by magnitude, since pushing of either sign moves the output."""
    if not (math.isfinite(kvdd) and math.isfinite(kvco)):
        raise measure.MeasureError("gains must be finite")
    if kvco <= 0:
        raise measure.MeasureError(f"the ring does not tune upwards with vctrl (Kvco {kvco:g} Hz/V)")
    return abs(kvdd) / kvco
