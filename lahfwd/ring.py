import math
import re
from pathlib import Path
from string import Template
from typing import NamedTuple

import numpy as np

from lahfwd import measure, settle, spice

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches/ring/tuning.sp"
WIRING = ROOT / "build/layout/vco_wiring.txt"     # written by layout/vco.tcl beside the GDS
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
SIGNALS = ["v(ck)", "i(vring)", "v(vreg)"]
VREG_LEVEL = 1.50
# A run whose vreg sits below this share of the design level found a regulator that has not started.
VREG_STARTED = 0.9

# SUPPLY RIPPLE
RIPPLE_FREQUENCIES = (0.3e6, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6)
TONE_PERIODS = 2
TONE_LEAD = 10e-9            # the ring's start before the tone's first whole period is read
TONE_TAIL = 5e-9             # a few ring periods past the last whole period of the tone
TONE_SECONDS = 120           # longest tone run the bench takes on
# Period drift windows after the ring starts at t = 0
DRIFT_EARLY = (20e-9, 40e-9)
DRIFT_LATE = (110e-9, 130e-9)


class Run(NamedTuple):
    band: int
    share: float                # vctrl as a share of the corner's VDD
    stop: float = None
    step: float = None
    supply_step: float = 0.0    # outer supply, volts down at a third of the run, and as much above VDD from two thirds
    vreg_step: float = 0.0      # the same at the ring's own supply alone, through the 0 V source after the regulator
    tone: float = 0.0           # volts of sine on the outer supply from t = 0
    tone_hz: float = 1e6


def source(node, volts):
    return [f"v{node} {node}_drive 0 {volts}", f"r{node} {node}_drive {node} {SOURCE_OHMS:g}"]


def regulator(enable):
    """The regulator as the IP wires it, fed from vdd, with its enable high through the control source impedance."""
    return [
        "xvreg vdd 0 {0} vreg pgood vreg".format(enable),
        "cw_vreg vreg 0 {wire_scale*20f}",
        "cpgood pgood 0 2f",
        *source(enable, "{vdd}"),
    ]


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


# TUNING RUNS

def deck(corner, runs, stop=RUN, hold_node=True, netlist=None):
    """One ngspice session: the regulator, the ring and its buffer, one transient for each run.

    A run is (band, vctrl share of VDD) or a Run. The regulator, the ring and
    vcobuf's first stage are wired as in the IP, with a 0 V source between
    the regulator's output and the ring's supply port that meters the ring
    and can step its supply alone. vctrl stays a share of the corner's VDD in
    a supply step or tone run, so the supply leaves it put. netlist replaces
    the cells that signoff hands over.
    """
    sources = source("vctrl", "{ring_vctrl*vdd}")
    for bit in range(4):
        sources += source(f"band{bit}", f"{{ring_band{bit}*ring_supply}}")
    sources += source("en", "{ring_supply}")

    # alterparam with reset, because an XSPICE stand-in keeps its state across runs otherwise
    control = []
    for index, run in enumerate(Run(*item) for item in runs):
        for bit, level in bits("band", run.band, 4).items():
            control.append(f"alterparam ring_{bit} = {level}")
        at = (run.stop or stop) / 3 if run.supply_step or run.vreg_step else 1
        control += [
            f"alterparam ring_vctrl = {run.share}",
            f"alterparam ring_step = {run.supply_step:.6g}",
            f"alterparam ring_vreg_step = {run.vreg_step:.6g}",
            f"alterparam ring_at = {at:.6g}",
            f"alterparam ring_tone = {run.tone:.6g}",
            f"alterparam ring_tone_hz = {run.tone_hz:.6g}",
            "reset",
            "save " + " ".join(SIGNALS),
            f"tran 10p {run.stop or stop:.6g} 0 {run.step or STEP:.6g}",
            f"wrdata ring{index}.txt " + " ".join(SIGNALS),
            "destroy all",
        ]

    return Template(TEMPLATE.read_text()).substitute(
        preamble=corner.preamble("ring tuning", None if netlist is None else [netlist]),
        divider_load=DIVIDER_LOAD,
        gate_load=GATE_LOAD,
        sources="\n".join(sources),
        hold=f".ic v(xvco.{RING_NODE})=0" if hold_node else "",
        runs="\n".join(control),
    )


def measure_runs(corner, runs, name, stop=RUN, hold_node=True, start=START, timeout=1800, netlist=None):
    """(frequency of ck in Hz, mean ring supply current in A, mean vreg in V) for each run.

    All three are 0 where the ring gives fewer than three edges after start.
    """
    spice.run(deck(corner, runs, stop, hold_node, netlist), corner.folder, name, timeout=timeout)
    frequency, current, level = [], [], []
    for index in range(len(runs)):
        table = spice.read_table(corner.folder / f"ring{index}.txt", SIGNALS)
        running = table["time"] >= start
        edges = measure.crossings(table["time"][running], table["v(ck)"][running], corner.vdd / 2, "rise")
        if edges.size < 3:
            frequency.append(0.0)
            current.append(0.0)
            level.append(0.0)
            continue
        frequency.append(1 / np.mean(measure.periods(edges)))
        current.append(measure.average_power(table["time"], table["i(vring)"], 1.0, edges[0], edges[-1]))
        level.append(measure.mean(table["time"], table["v(vreg)"], edges[0], edges[-1]))
        started(level[-1], f"run {index} of {name}")
    return np.array(frequency), np.array(current), np.array(level)


def started(level, where):
    """Fail where vreg is so far below its design level that the regulator has not started."""
    if not (math.isfinite(level) and level >= VREG_STARTED * VREG_LEVEL):
        raise spice.SimulationError(f"vreg is at {level:.4f} V in {where}, under {VREG_STARTED:g} of {VREG_LEVEL} V, so the "
                                    "operating point did not find the started regulator")
    return level


def supply_frequencies(corner, band, share, stop, step, supply_step, name, timeout=1800, rail="vdd"):
    """(frequency at the supply less supply_step, at the supply plus supply_step, CPU seconds of the run) of ck.

    rail "vdd" steps the outer supply, which feeds the regulator and
    vcobuf's later stages; rail "vreg" steps the ring's own supply alone
    through the 0 V source after the regulator. The supply steps within the
    run so that no operating point is needed away from VDD, where it is found
    more reliably for a running ring.
    """
    if rail not in ("vdd", "vreg"):
        raise spice.SimulationError(f"a step run steps vdd or vreg, not {rail!r}")
    run = Run(band, share, stop, step, **{"supply_step" if rail == "vdd" else "vreg_step": supply_step})
    _, seconds, _ = spice.run(deck(corner, [run]), corner.folder, name, timeout=timeout)
    table = spice.read_table(corner.folder / "ring0.txt", SIGNALS)
    edges = measure.crossings(table["time"], table["v(ck)"], corner.vdd / 2, "rise")
    found = []
    for begin in (stop / 3, 2 * stop / 3):
        inside = edges[(edges > begin + SUPPLY_SETTLE) & (edges < begin + stop / 3)]
        if inside.size < 3:
            raise spice.SimulationError(f"band {band} gave {inside.size} edges after a supply step; the run is too short")
        found.append(1 / np.mean(measure.periods(inside)))
    return found[0], found[1], seconds


def drift_edges(corner, band, share, step, name, timeout=1800):
    """Rising edges of ck over one run from t = 0 to the end of the late drift window."""
    run = Run(band, share, DRIFT_LATE[1] + 1e-9, step)
    spice.run(deck(corner, [run]), corner.folder, name, timeout=timeout)
    table = spice.read_table(corner.folder / "ring0.txt", SIGNALS)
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


def tone_edges(corner, band, share, step, amplitude, frequency, name, timeout=1800):
    """Rising edges of ck over one run with a tone of amplitude volts at frequency on the outer supply from t = 0.

    The run holds TONE_LEAD, TONE_PERIODS whole periods of the tone and TONE_TAIL.
    """
    run = Run(band, share, tone_stop(frequency), step, tone=amplitude, tone_hz=frequency)
    spice.run(deck(corner, [run]), corner.folder, name, timeout=timeout)
    table = spice.read_table(corner.folder / "ring0.txt", SIGNALS)
    return measure.crossings(table["time"], table["v(ck)"], corner.vdd / 2, "rise")


def frequencies(corner, runs, name, stop=RUN, hold_node=True, timeout=1800):
    """Mean frequency of ck for each (band, vctrl share) run; 0 where the ring gives fewer than three edges."""
    return measure_runs(corner, runs, name, stop, hold_node, timeout=timeout)[0]


# REGULATOR RIPPLE
# The regulator's gain from the outer supply to vreg, with the ring as it draws in the lock band: its mean
# current as a source and its switched capacitance beside it. A resistor at the mean would add a conductance
# that the ring does not have.

RIPPLE_TEMPLATE = """{preamble}
vdd vdd 0 dc {{vdd}} ac 1
{regulator}
iring vreg 0 dc {current:.6e}
cring vreg 0 {capacitance:.6e}
.control
op
let level = v(vreg)
echo ripple_vreg = $&level
{sweeps}
.endc
.end
"""


def switched_capacitance(current, volts, frequency):
    """The capacitance C that a ring drawing current at volts and frequency switches, C = I / (V f)."""
    for name, value in (("current", current), ("supply", volts), ("frequency", frequency)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"the ring's {name} must be a positive number, not {value!r}")
    return current / (volts * frequency)


def ripple_deck(corner, current, capacitance, points=RIPPLE_FREQUENCIES):
    """The regulator alone with the ring's load, its op, and one .ac point at each of points."""
    sweeps = []
    for index, frequency in enumerate(points):
        sweeps += [
            f"ac lin 1 {frequency:.6g} {frequency:.6g}",
            f"let gain{index} = mag(v(vreg))",
            f"echo ripple_gain{index} = $&gain{index}",
        ]
    return RIPPLE_TEMPLATE.format(
        preamble=corner.preamble("regulator ripple"),
        regulator="\n".join(regulator("en")),
        current=current,
        capacitance=capacitance,
        sweeps="\n".join(sweeps),
    )


def ripple_gains(corner, current, capacitance, name, points=RIPPLE_FREQUENCIES, timeout=600):
    """(vreg at the operating point, |vreg / vdd| at each of points) of the regulator with the ring's load."""
    log, _, _ = spice.run(ripple_deck(corner, current, capacitance, points), corner.folder, name, timeout=timeout)
    names = ["ripple_vreg"] + [f"ripple_gain{index}" for index in range(len(points))]
    found = spice.values(log, names)
    return found["ripple_vreg"], np.array([found[f"ripple_gain{index}"] for index in range(len(points))])


def supply_ripple(gains, kvreg, kvco, points=RIPPLE_FREQUENCIES):
    """(worst ratio, its frequency) of (d f / d vdd) / Kvco over points, with d f / d vdd = |vreg / vdd| x d f / d vreg.

    The ring's pushing by vreg is taken by magnitude, since either sign moves the output.
    """
    gains = np.asarray(gains, dtype=float)
    points = np.asarray(points, dtype=float)
    if gains.ndim != 1 or gains.shape != points.shape or gains.size < 1:
        raise measure.MeasureError("the regulator's gains need one value for each ripple frequency")
    if not np.all(np.isfinite(gains)) or np.any(gains < 0):
        raise measure.MeasureError(f"the regulator's gains must be finite magnitudes: {gains}")
    if not (math.isfinite(kvreg) and math.isfinite(kvco)):
        raise measure.MeasureError("gains must be finite")
    if kvco <= 0:
        raise measure.MeasureError(f"the ring does not tune upwards with vctrl (Kvco {kvco:g} Hz/V)")
    ratios = gains * abs(kvreg) / kvco
    worst = int(np.argmax(ratios))
    return float(ratios[worst]), float(points[worst])


def tone_stop(frequency):
    return TONE_LEAD + TONE_PERIODS / frequency + TONE_TAIL


def tone_frequency(worst, seconds_per_second, points=RIPPLE_FREQUENCIES, limit=TONE_SECONDS):
    """The frequency of the tone run: the worst frequency, or else the lowest of points above it whose run fits limit.

    seconds_per_second is the CPU time of the ring's transient for each
    simulated second, from a run of the same bench and band.
    """
    points = sorted(float(point) for point in points)
    if worst not in points:
        raise measure.MeasureError(f"{worst:g} Hz is not one of the ripple frequencies")
    if not (math.isfinite(seconds_per_second) and seconds_per_second > 0):
        raise measure.MeasureError(f"the run's cost must be a positive number of seconds, not {seconds_per_second!r}")
    for point in points[points.index(worst):]:
        if tone_stop(point) * seconds_per_second <= limit:
            return point
    raise measure.MeasureError(f"no ripple frequency from {worst / 1e6:g} MHz up gives a tone run under {limit} s")


def tone_modulation(edges, frequency, start=TONE_LEAD, periods=TONE_PERIODS):
    """Amplitude in Hz of the ring's frequency modulation at frequency, from its rising edges after start.

    Each period between two edges gives the mean frequency at its middle.
    A least-squares fit of a constant, a slope and a sine and cosine at the
    tone's frequency to those gives the amplitude, so a slow drift of the
    ring drops out. The edges must span at least periods whole tone periods.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the ring's edges are not a rising list of finite times")
    if not (math.isfinite(frequency) and frequency > 0):
        raise measure.MeasureError(f"the tone's frequency must be positive, not {frequency!r}")
    edges = edges[edges >= start]
    if edges.size < 8 or (edges[-1] - edges[0]) * frequency < periods * (1 - 1e-6):
        raise measure.MeasureError(f"{edges.size} edges after {start * 1e9:g} ns span less than {periods} periods of the "
                                   f"{frequency / 1e6:g} MHz tone")
    middles = 0.5 * (edges[1:] + edges[:-1])
    rates = 1 / np.diff(edges)
    phase = 2 * math.pi * frequency * middles
    basis = np.column_stack([np.ones_like(middles), middles - middles.mean(), np.cos(phase), np.sin(phase)])
    fit, _, rank, _ = np.linalg.lstsq(basis, rates, rcond=None)
    if rank < basis.shape[1]:
        raise measure.MeasureError("the edges are too few or too regular for a fit at the tone's frequency")
    return float(math.hypot(fit[2], fit[3]))


def tone_ratio(modulation, amplitude, kvco):
    """The ring's frequency modulation over the tone's amplitude, over Kvco."""
    if not (math.isfinite(modulation) and modulation >= 0):
        raise measure.MeasureError(f"the modulation must be a finite magnitude, not {modulation!r}")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise measure.MeasureError(f"the tone's amplitude must be positive, not {amplitude!r}")
    if not (math.isfinite(kvco) and kvco > 0):
        raise measure.MeasureError(f"the ring does not tune upwards with vctrl (Kvco {kvco!r} Hz/V)")
    return modulation / amplitude / kvco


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


# TRACK AND GATE RESISTANCE
# The extraction holds capacitance only. The resistance that it leaves out is estimated from the layout script's
# own table and the kit's figures for the corner, and put back into the extracted netlist as resistors.

RING_NODES = ("ring1", "ring2", "out")
RAILS = ("vdd", "vss")
TREF = 30.0                  # reference temperature of the kit's resistor models

# Sheet resistance (ohm per square) and cut resistance (ohm) parameters in the corner's
# libs.tech/combined/continuous/parameters_res_*.spice, with their temperature coefficients in models_resistors.spice
SHEETS = {
    "poly": ("sw_rp1", "sky130_fd_pr__res_generic_pobody"),
    **{f"metal{n}": (f"sw_sky130_fd_pr__res_generic_m{n}_rs", f"sky130_fd_pr__res_generic_m{n}") for n in range(1, 6)},
}
CUTS = {
    "licon": ("sw_rcp1", "rcgp"),            # poly contact
    "mcon": ("sw_rcl1", "rcl1"),
    "via1": ("sw_rcvia", "rvia"),
    "via2": ("sw_rcvia2", "rvia2"),
    "via3": ("sw_rcvia3", "rvia3"),
    "via4": ("sw_rcvia4", "rvia4"),
}
# A gate finger contacted at one end acts as a third of its poly resistance in series with its capacitance,
# at both ends as a twelfth.
SPREAD = {1: 3.0, 2: 12.0}

# Branches of a ring node's wiring. The hub is the driving stage's output riser at its channel A track. From it
# run the drains of the switching pair, the stage's own band bank and holds, the path to the next stage's input
# riser and, for the node that is the cell's port, the track to the port. The gate branches run on from the
# input riser to the next stage's gate pads.
HUB_BRANCHES = ("pdrain", "ndrain", "bank", "next", "port")
GATE_BRANCHES = ("ngate", "pgate", "psink")
NEEDED = ("pdrain", "ndrain", "bank", "next")


class Kit(NamedTuple):
    sheet: dict                 # ohm per square by layer
    cut: dict                   # ohm per cut by contact


class Rail(NamedTuple):
    port: float                 # the port's place along the strap, um
    strap: float                # strap resistance, ohm per um
    stacks: list                # (place along the strap in um, group, ohm from the strap to the group's devices)


class Node(NamedTuple):
    branches: dict              # branch -> ohm
    loads: dict                 # gate branch -> (type, fingers)

    def gate(self):
        """Ohm from the hub to the gate pads at the end of the costliest gate branch."""
        return self.branches["next"] + max(self.branches[branch] for branch in self.loads)

    def drain(self):
        return max(self.branches["pdrain"], self.branches["ndrain"])


class Wiring(NamedTuple):
    rails: dict                 # net -> Rail
    gates: dict                 # (type, finger width, length) -> ohm per finger
    nodes: dict                 # driving stage -> Node

    def farthest(self, net):
        """(group, ohm) of the stack farthest from a rail's port, with the strap to it."""
        rail = self.rails[net]
        place, group, ohms = max(rail.stacks, key=lambda stack: abs(stack[0] - rail.port))
        return group, abs(place - rail.port) * rail.strap + ohms


_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", re.IGNORECASE | re.MULTILINE)
_CORNERED = re.compile(r"^\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")
_INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)", re.IGNORECASE | re.MULTILINE)
_TEMP = re.compile(r"^\s*\.temp\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{what} is not finite")
    return value


def _params(text):
    found = {}
    for name, value in _PARAM.findall(text):
        found[name.lower()] = value
    return found


def kit_figures(header_text):
    """Sheet and cut resistances of the corner that a signoff header loads, at its temperature."""
    includes = [Path(path) for path in _INCLUDE.findall(header_text)]
    corner_files = [path for path in includes if re.fullmatch(r"parameters_res_\w+\.spice", path.name)]
    model_files = [path for path in includes if path.name == "models_resistors.spice"]
    if len(corner_files) != 1 or len(model_files) != 1:
        raise measure.MeasureError("the header must include exactly one parameters_res_*.spice and one models_resistors.spice "
                                   "of the kit's combined library")
    header = _params(header_text)
    if header.get("mc_pr_switch", "").strip() != "0":
        raise measure.MeasureError("the header must set MC_PR_SWITCH=0, since the estimate takes no process sample")
    factor = _number(header.get("corner_factor", "missing"), "corner_factor in the header")
    temperatures = _TEMP.findall(header_text)
    if not temperatures:
        raise measure.MeasureError("the header sets no .temp")
    rise = _number(temperatures[-1], ".temp in the header") - TREF

    texts = {}
    for path in (corner_files[0], model_files[0]):
        if not path.is_file():
            raise measure.MeasureError(f"{path} does not exist")
        texts[path.name] = _params(path.read_text(errors="replace"))
    corner, models = texts[corner_files[0].name], texts["models_resistors.spice"]

    def value(name, coefficient):
        if name not in corner:
            raise measure.MeasureError(f"{corner_files[0].name} gives no {name}")
        found = _CORNERED.match(corner[name])
        if not found:
            raise measure.MeasureError(f"{name} in {corner_files[0].name} is {corner[name]!r}, not {{nominal+corner_factor*step}}")
        nominal = _number(found[1], name) + factor * _number(found[2], name)
        tc1 = _number(models.get(f"tc1{coefficient}", "missing"), f"tc1{coefficient} in models_resistors.spice")
        tc2 = _number(models.get(f"tc2{coefficient}", "missing"), f"tc2{coefficient} in models_resistors.spice")
        return nominal * (1 + tc1 * rise + tc2 * rise * rise)

    return Kit({layer: value(*names) for layer, names in SHEETS.items()},
               {contact: value(*names) for contact, names in CUTS.items()})


def read_wiring(text, kit):
    """Rails, gate fingers and ring nodes from the layout's wiring table.

    strap NET LAYER WIDTH PORT_X and track NET LAYER WIDTH give a rail's strap
    and the track below it. stack NET GROUP X CUTS TRACK_LENGTH STUB_WIDTH
    STUB_LENGTH gives a via stack at X along the strap that feeds a stage (s0 to
    s2) or the bias branch: its stub on the strap's layer, a via3 and a via2 of
    CUTS cuts each and the track to the farthest drop. gate DEVICE TYPE WIDTH
    LENGTH ENDS NECK gives a gate finger; each contacted end has one licon, one
    mcon and a poly neck of NECK at the finger's length. wire STAGE BRANCH LAYER
    WIDTH LENGTH and cut STAGE BRANCH CONTACT CUTS add up to the resistance of
    one branch of the ring node that STAGE drives, the cuts of a row in
    parallel, and load STAGE BRANCH TYPE FINGERS gives the gate fingers at the
    end of a gate branch.
    """
    straps, tracks, stacks, gates = {}, {}, {rail: [] for rail in RAILS}, {}
    branches, loads = {}, {}
    fields = {"strap": 5, "track": 4, "stack": 8, "gate": 7, "wire": 6, "cut": 5, "load": 5}
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"wiring table line {number}"
        if words[0] not in fields or len(words) != fields[words[0]]:
            raise measure.MeasureError(f"{where} is not a strap, track, stack, gate, wire, cut or load row of its length: "
                                       f"{line.strip()!r}")
        kind, name = words[:2]
        if kind == "gate":
            if words[2] not in ("pfet", "nfet"):
                raise measure.MeasureError(f"{where}: {words[2]!r} is neither pfet nor nfet")
            width, length, ends, neck = (_number(word, where) for word in words[3:])
            if width <= 0 or length <= 0 or ends not in SPREAD or neck < 0:
                raise measure.MeasureError(f"{where}: a gate needs a positive width and length, 1 or 2 contacted ends "
                                           "and a neck that is not negative")
            contacts = (kit.cut["licon"] + kit.cut["mcon"] + kit.sheet["poly"] * neck / length) / ends
            gates[(words[2], round(width, 3), round(length, 3))] = contacts + kit.sheet["poly"] * width / length / SPREAD[int(ends)]
            continue
        if kind in ("wire", "cut", "load"):
            branch = words[2]
            if not re.fullmatch(r"s\d", name) or branch not in HUB_BRANCHES + GATE_BRANCHES:
                raise measure.MeasureError(f"{where}: {name} {branch} is not a stage and a branch of its ring node")
            if kind == "wire":
                if words[3] not in kit.sheet:
                    raise measure.MeasureError(f"{where}: no sheet resistance for {words[3]!r}")
                width, length = (_number(word, where) for word in words[4:])
                if width <= 0 or length < 0:
                    raise measure.MeasureError(f"{where}: a wire needs a positive width and a length that is not negative")
                ohms = kit.sheet[words[3]] * length / width
            else:
                count = _number(words[4], where)
                if count < 1 or count != int(count):
                    raise measure.MeasureError(f"{where}: {count:g} is not a whole number of cuts or fingers of at least one")
                if kind == "load":
                    if branch not in GATE_BRANCHES or words[3] not in ("pfet", "nfet") or (name, branch) in loads:
                        raise measure.MeasureError(f"{where}: a load needs a gate branch of its own and a pfet or nfet")
                    loads[(name, branch)] = (words[3], int(count))
                    continue
                if words[3] not in kit.cut:
                    raise measure.MeasureError(f"{where}: no cut resistance for {words[3]!r}")
                ohms = kit.cut[words[3]] / count
            branches[(name, branch)] = branches.get((name, branch), 0.0) + ohms
            continue
        if name not in RAILS:
            raise measure.MeasureError(f"{where}: {name!r} is not a rail")
        if kind in ("strap", "track"):
            if words[2] not in kit.sheet:
                raise measure.MeasureError(f"{where}: no sheet resistance for {words[2]!r}")
            numbers = [_number(word, where) for word in words[3:]]
            if numbers[0] <= 0:
                raise measure.MeasureError(f"{where}: a {kind} needs a positive width")
            (straps if kind == "strap" else tracks)[name] = (words[2], *numbers)
        else:
            place, cuts, run, stub_width, stub_length = (_number(word, where) for word in words[3:])
            if cuts < 1 or cuts != int(cuts) or run < 0 or stub_length < 0 or (stub_length > 0 and stub_width <= 0):
                raise measure.MeasureError(f"{where}: a stack needs whole cuts, a track length and a stub")
            stacks[name].append((place, words[2], cuts, run, stub_width, stub_length))

    rails = {}
    for rail in RAILS:
        if rail not in straps or rail not in tracks or not stacks[rail]:
            raise measure.MeasureError(f"the wiring table gives no strap, track and stacks for {rail}")
        layer, width, port = straps[rail]
        track_layer, track_width = tracks[rail]
        fed = []
        for place, group, cuts, run, stub_width, stub_length in stacks[rail]:
            ohms = (kit.cut["via3"] + kit.cut["via2"]) / cuts + kit.sheet[track_layer] * run / track_width
            if stub_length > 0:
                ohms += kit.sheet[layer] * stub_length / stub_width
            fed.append((place, group, ohms))
        rails[rail] = Rail(port, kit.sheet[layer] / width, fed)
    if not gates:
        raise measure.MeasureError("the wiring table gives no gate fingers")

    nodes = {}
    for stage in sorted({stage for stage, _ in list(branches) + list(loads)}):
        found = {branch: ohms for (name, branch), ohms in branches.items() if name == stage}
        ends = {branch: load for (name, branch), load in loads.items() if name == stage}
        if missing := [branch for branch in NEEDED if branch not in found]:
            raise measure.MeasureError(f"the wiring table gives no {', '.join(missing)} branch for the node that {stage} drives")
        gate_branches = {branch for branch in found if branch in GATE_BRANCHES}
        if not ends or gate_branches != set(ends):
            raise measure.MeasureError(f"the gate branches of the node that {stage} drives need their wiring and their "
                                       "loads, one of each for every branch")
        nodes[stage] = Node(found, ends)
    if not nodes:
        raise measure.MeasureError("the wiring table gives no ring node wiring")
    return Wiring(rails, gates, nodes)


def _size(words, key):
    for word in words:
        if word.lower().startswith(f"{key}="):
            return round(float(word.split("=", 1)[1]), 3)
    return None


def _group(words):
    for word in words[1:]:
        if found := re.match(r"xs(\d)_", word):
            return f"s{int(found[1]) - 1}"
    return "bias"


def _nets(words):
    """Indices of an instance line's nets, the words between its name and its model."""
    for index, word in enumerate(words[1:], 1):
        if word.lower().startswith("sky130_fd_pr__") or "=" in word:
            return range(1, index)
    return range(1, len(words))


def _fet(words):
    return next((found[1] for word in words if (found := re.fullmatch(r"sky130_fd_pr__([np]fet)_01v8", word))), None)


def with_resistance(netlist_text, wiring, cell="vco"):
    """The netlist with the cell's rails as ladders, its ring nodes as trees and its ring gates behind one resistor a finger.

    A rail's strap runs from its port past every via stack in order of place,
    and every stack feeds the devices of its stage (the nets xs1_ to xs3_) or of
    the bias branch. Capacitance to a rail stays on its port. A ring node keeps
    its name at its hub, with all of its capacitance. Its driving pair's drains,
    the driving stage's other devices on it (the band bank and holds) and the
    next stage's gate fingers move to the ends of their branches, and the port,
    where the node is one, moves to the end of the port branch.
    """
    lines = netlist_text.split("\n")
    starts = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise measure.MeasureError(f"the netlist holds {len(starts)} definitions of {cell}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends", lines[index], re.IGNORECASE)]
    if not ends:
        raise measure.MeasureError(f"the definition of {cell} has no .ends")
    end = ends[0]

    # DRIVING STAGES
    drivers = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0] in "xX" and _fet(words) and words[2] in RING_NODES:
            for index in (1, 3):
                if words[index] in RING_NODES:
                    drivers.setdefault(words[index], set()).add(_group(words))
    stage_of = {}
    for node, stages in drivers.items():
        if len(stages) != 1 or not next(iter(stages)).startswith("s"):
            raise measure.MeasureError(f"{node} is driven from {sorted(stages)}, not from one stage")
        stage_of[node] = stages.pop()
    if sorted(stage_of.values()) != sorted(wiring.nodes):
        raise measure.MeasureError(f"the netlist's ring nodes are driven by {sorted(stage_of.values())}, and the wiring "
                                   f"table gives the nodes of {sorted(wiring.nodes)}")

    # DEVICES
    groups = {rail: {group for _, group, _ in wiring.rails[rail].stacks} for rail in RAILS}
    body, added, used = [], [], dict.fromkeys(wiring.gates, 0)
    filled = {(stage, branch): 0 for stage, node in wiring.nodes.items() for branch in node.loads}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] not in "xX":
            body.append(line)
            continue
        group = _group(words)
        for rail in RAILS:
            if rail in words[1:] and group not in groups[rail]:
                raise measure.MeasureError(f"{words[0]} on {rail} belongs to {group}, which no {rail} stack feeds")
        words = [words[0]] + [f"{word}_{group}" if word in RAILS else word for word in words[1:]]
        kind = _fet(words)
        gate = words[2] if kind and words[2] in RING_NODES else None
        for index in _nets(words):
            node = words[index]
            if node not in RING_NODES or (gate and index == 2):
                continue
            if node not in stage_of:
                raise measure.MeasureError(f"{words[0]} is on {node}, which no stage drives")
            if gate:
                words[index] = f"{node}_{kind[0]}drain"
            elif group == stage_of[node]:
                words[index] = f"{node}_bank"
            else:
                raise measure.MeasureError(f"{words[0]} on {node} belongs to {group}, but {stage_of[node]} drives {node}")
        if gate:
            key = (kind, _size(words, "w"), _size(words, "l"))
            if key not in wiring.gates:
                raise measure.MeasureError(f"{words[0]} has its gate on {gate} but the wiring table has no {key[0]} "
                                           f"finger of w={key[1]} l={key[2]}")
            if gate not in stage_of:
                raise measure.MeasureError(f"{words[0]} has its gate on {gate}, which no stage drives")
            stage = stage_of[gate]
            branch = next((branch for branch, (load, fingers) in wiring.nodes[stage].loads.items()
                           if load == kind and filled[(stage, branch)] < fingers), None)
            if branch is None:
                raise measure.MeasureError(f"{gate} has more {kind} gates than the loads of its wiring table rows")
            filled[(stage, branch)] += 1
            used[key] += 1
            finger = f"{gate}_gate{len(added)}"
            added.append(f"rgate{len(added)} {gate}_{branch} {finger} {wiring.gates[key]:.6g}")
            words[2] = finger
        body.append(" ".join(words))
    if unused := [key for key, count in used.items() if count == 0]:
        raise measure.MeasureError(f"no ring gate of the netlist matches the wiring table's {unused}")
    for (stage, branch), count in filled.items():
        load, fingers = wiring.nodes[stage].loads[branch]
        if count != fingers:
            raise measure.MeasureError(f"the {branch} branch of the node that {stage} drives ends at {fingers} {load} "
                                       f"fingers in the wiring table and at {count} in the netlist")

    # RING NODE TREES
    pins = lines[start].split()
    trees = []
    for node, stage in sorted(stage_of.items()):
        branches = wiring.nodes[stage].branches
        if (node in pins[2:]) != ("port" in branches):
            raise measure.MeasureError(f"{node} {'is' if node in pins[2:] else 'is not'} a port of {cell}, and the wiring "
                                       f"table {'gives' if 'port' in branches else 'gives no'} port branch for it")
        if node in pins[2:]:
            pins[pins.index(node, 2)] = f"{node}_port"
        for branch, ohms in branches.items():
            near = f"{node}_next" if branch in GATE_BRANCHES else node
            trees.append(f"rnode_{node}_{branch} {near} {node}_{branch} {max(ohms, 1e-6):.6g}")

    # RAIL LADDERS
    ladders = []
    for rail in RAILS:
        strap = wiring.rails[rail]
        if any(place < strap.port for place, _, _ in strap.stacks):
            raise measure.MeasureError(f"a {rail} stack lies beyond the port's end of the strap")
        node, reached = rail, strap.port
        for index, (place, group, ohms) in enumerate(sorted(strap.stacks)):
            tap = f"{rail}_tap{index}"
            ladders.append(f"rstrap_{rail}{index} {node} {tap} {max((place - reached) * strap.strap, 1e-6):.6g}")
            ladders.append(f"rstack_{rail}{index} {tap} {rail}_{group} {ohms:.6g}")
            node, reached = tap, place
    return "\n".join(lines[:start] + [" ".join(pins)] + body + ladders + trees + added + lines[end:])
