import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template
from typing import NamedTuple

import numpy as np

from lahfwd import fit, loopgain, measure, ring, spice

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches/model"
CELL = ROOT / "cells/vco.spice"

BAND = (10e3, 25e6)            # integration band of the jitter figure
OFFSETS = np.geomspace(BAND[0], BAND[1], 400)
REFERRED = 1.2e9               # carrier to which the ring's phase noise is referred
PN_OFFSET = 1e6

# RING KICKS
# (net, kicks, step): a set of kicks a period plus step/kicks apart, step prime to kicks, so that the set's phases
# fall evenly over the cycle. On the ring nodes the phase is within a few percent of its step 0.75 periods after a
# kick. pbias settles over several periods, so its set is read as a whole at the end of a long tail.
PLAIN_NETS = ("out", "in", "up", "down", "vctrl", "pbias", "supply")   # saved in the plain run, for the bias points
METERS = ("i(vring)", "i(vbuffer)")
KICK_SETS = (("out", 20, 7), ("up", 9, 4), ("down", 9, 4), ("pbias", 4, 1))
SLOW_NETS = ("pbias",)
KICK_CHARGE = {"out": 1e-15, "up": 1e-15, "down": 1e-15, "pbias": 5e-15}
KICK_WIDTH = 10e-12
KICK_EDGE = 1e-12
START_PERIODS = 4
TAIL_PERIODS = 2.5
SLOW_TAIL_PERIODS = 9
SETTLE_PERIODS = 0.75
WINDOW_PERIODS = 0.55          # longer than the widest half cycle seen, 0.52 periods
STEPS_PER_PERIOD = 200
LINEARITY_SCALE = 2
SHARE_VOLTS = 3e-3             # N that lock in one band within this of each other share the ring runs
BIAS_PHASES = 32

# DEVICES
STAGE_DEVICES = ("xmps", "xmp", "xmn", "xmnc", "xmna")
BIAS_DEVICES = ("xmbp", "xmbc", "xmba")
STAGES = 3
NOISE_POINTS = 5               # a decade
NOISE_START = 1e3
NOISE_STOP = 10e9
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
FLICKER_PARTS = ("1overf",)

# REGULATOR
VREG_LEVEL = 1.50              # design level of cells/vreg.spice
VREG_STARTED = 0.05            # a level further than this share from the design means the bandgap never started
VREG_NODESET = {}              # {node: volts} that cells/vreg.spice names for an operating point in its zero state
PGOOD_LOAD = "2f"              # the logic's synchroniser input
SUPPLY_STEP = 0.01             # V either way of the vco's supply for d f / d vreg
SUPPLY_CYCLES = 5              # periods in each reading window, as in the ring bench
SUPPLY_STEPS = 50              # time steps a period in the supply run, enough for frequency
STEP_RUNS = threading.Lock()
VREG_POINTS = 10               # a decade
VREG_START = 1e3
VREG_STOP = 100e6

SOURCES = ("ring thermal", "ring flicker", "regulator", "pump", "bias", "filter")
TIMEOUT = 1800
WORKERS = 2                    # ngspice runs at a time, one thread each


class Kick(NamedTuple):
    net: str
    start: float
    charge: float

    @property
    def middle(self):
        return self.start + (KICK_WIDTH + KICK_EDGE) / 2


class Lock(NamedTuple):
    ratio: int
    band: int
    code: int
    vctrl: float
    kvco: float


# NETS

def _subckt(text, name):
    """Lines of a subcircuit's body, comments and end-of-line remarks removed."""
    lines, inside = [], False
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            lines.append(line.split("$")[0].strip())
            continue
        if inside:
            if words[0].lower() == ".ends":
                return lines
            if not line.lstrip().startswith("*"):
                lines.append(line.split("$")[0].strip())
    raise spice.SimulationError(f"the netlist holds no subcircuit {name}")


def ring_nets(netlist_text):
    """Deck names of the nets that the budget reads, from the vco subcircuit as the netlist holds it.

    A schematic ring keeps its stages as instances of vco_stage (xvco.xs3.up). An extracted ring is flat, and the
    stage's nets carry the instance as a prefix (xvco.xs3_up).
    """
    body = _subckt(netlist_text, "vco")
    nets = {word.lower() for line in body[1:] for word in line.split()[1:] if "=" not in word}
    stage = [line for line in body if line.split()[0].lower() == "xs3"]
    if stage and stage[0].split()[-1].lower() == "vco_stage":
        inner = {word.lower() for line in _subckt(netlist_text, "vco_stage")[1:]
                 for word in line.split()[1:] if "=" not in word}
        missing = [net for net in ("up", "down") if net not in inner]
        found = {"up": "xvco.xs3.up", "down": "xvco.xs3.down"}
    else:
        missing = [net for net in ("xs3_up", "xs3_down") if net not in nets]
        found = {"up": "xvco.xs3_up", "down": "xvco.xs3_down"}
    missing += [net for net in ("ring1", "ring2", "pbias") if net not in nets]
    if missing:
        raise spice.SimulationError(f"the vco subcircuit in the netlist has no net {', '.join(missing)}")
    found.update({"out": "ring", "in": "xvco.ring2", "vctrl": "vctrl", "pbias": "xvco.pbias", "hold": "xvco.ring1",
                  "supply": "vdd_ring"})
    return found


def devices(text, subckt, names):
    """{name: (drain, gate, source, body, model, sizes)} of the named devices of a subcircuit."""
    found = {}
    for line in _subckt(text, subckt)[1:]:
        words = line.split()
        if words[0].lower() in names:
            if len(words) < 6:
                raise spice.SimulationError(f"device line '{line}' is too short")
            found[words[0].lower()] = (*words[1:6], " ".join(words[6:]))
    if missing := [name for name in names if name not in found]:
        raise spice.SimulationError(f"{subckt} has no device {', '.join(missing)}")
    return found


# RING KICKS

def kick_plan(period, sets=KICK_SETS, start_periods=START_PERIODS):
    """Kicks of every set in turn, and the run's stop time."""
    kicks, time = [], start_periods * period
    for index, (net, count, step) in enumerate(sets):
        if math.gcd(count, step) != 1 or not 0 < step < count:
            raise measure.MeasureError(f"a step of {step} in {count} kicks does not visit every phase")
        if net in SLOW_NETS and index != len(sets) - 1:
            raise measure.MeasureError(f"the set on {net} is read at the end of the run, so it must come last")
        window = 1 + step / count - SETTLE_PERIODS - (KICK_WIDTH + KICK_EDGE) / 2 / period
        if net not in SLOW_NETS and window < WINDOW_PERIODS:
            raise measure.MeasureError(f"a step of {step} in {count} kicks leaves no settled crossing")
        for _ in range(count):
            kicks.append(Kick(net, time, KICK_CHARGE[net]))
            time += period * (1 + step / count)
    tail = SLOW_TAIL_PERIODS if sets[-1][0] in SLOW_NETS else TAIL_PERIODS
    return kicks, kicks[-1].start + tail * period


def kick_source(net, kicks, node):
    amplitude = kicks[0].charge / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick.start:.6e} 0", f"{kick.start + KICK_EDGE:.6e} {{kick_scale*{amplitude:.6g}}}",
                   f"{kick.start + KICK_WIDTH:.6e} {{kick_scale*{amplitude:.6g}}}",
                   f"{kick.start + KICK_WIDTH + KICK_EDGE:.6e} 0"]
    return f"ikick_{net} 0 {node} pwl({' '.join(points)})"


def nodeset():
    return "\n".join(f".nodeset v(xvreg.{node})={volts:.6g}" for node, volts in VREG_NODESET.items())


def ring_deck(corner, nets, band, vctrl, period, kicks, stops, name):
    """One session of the ring on the regulator with its loads and kick sources, a transient for each
    {kick scale: stop time}."""
    sources = ring.source("vctrl", f"{vctrl:.6f}") + ring.source("en", "{vdd}")
    for bit, level in ring.bits("band", band, 4).items():
        sources += ring.source(bit, f"{level * corner.vdd:.6g}")
    lines = [kick_source(net, [kick for kick in kicks if kick.net == net], nets[net])
             for net in dict.fromkeys(kick.net for kick in kicks)]
    every = " ".join([*(f"v({nets[net]})" for net in PLAIN_NETS), *METERS])
    step = period / STEPS_PER_PERIOD
    runs = []
    for scale, stop in stops.items():
        saved = every if scale == 0 else f"v({nets['out']})"
        runs += [f"alterparam kick_scale = {scale}", "reset", f"save {saved}",
                 f"tran {step:.6g} {stop:.6e} 0 {step:.6g}", f"wrdata {name}_{scale}.txt {saved}", "destroy all"]
    return Template((TEMPLATES / "isf.sp").read_text()).substitute(
        preamble=corner.preamble("jitter, ring kicks"),
        pgood_load=PGOOD_LOAD,
        nodeset=nodeset(),
        sources="\n".join(sources),
        divider_load=ring.DIVIDER_LOAD,
        gate_load=ring.GATE_LOAD,
        kicks="\n".join(lines),
        hold=nets["hold"],
        runs="\n".join(runs),
    )


def supply_gain(corner, band, vctrl, target, name):
    """(d f / d vreg in Hz/V, the ring's frequency at vreg in Hz, CPU s) at a band and vctrl, from a step of the ring's
    own supply either way; the frequency is the mean of the two, which is the frequency at vreg to second order."""
    stop = 3 * (ring.SUPPLY_SETTLE + (SUPPLY_CYCLES + 2) / target)
    # The ring module's step runs write a fixed file name, so two groups must not run one at once.
    with STEP_RUNS:
        below, above, seconds = ring.supply_frequencies(corner, band, vctrl / corner.vdd, stop,
                                                        1 / target / SUPPLY_STEPS, SUPPLY_STEP, name, rail="vreg")
    return (above - below) / (2 * SUPPLY_STEP), (above + below) / 2, seconds


def all_crossings(time, value, level):
    return np.sort(np.concatenate([measure.crossings(time, value, level, "rise"),
                                   measure.crossings(time, value, level, "fall")]))


def isf(reference, kicked, kicks, level, period):
    """{net: (phases in rad, sensitivity in rad/C)} of every kick set.

    reference and kicked are (time, voltage) of the ring's output without
    and with kicks. Each kick's phase step is the change in the delay of the
    kicked run's crossings against the plain run's, read from the last
    crossing before the next kick starts once the phase has settled, and
    the first kick's step from the last crossing before it starts. A kick that
    advances the edges gives a positive sensitivity. Phase 0 is a rising
    crossing of the output in the plain run. A set on a slow net ends the
    run and each of its kicks gets the set's mean, from the delay at the
    run's last crossing.
    """
    if not kicks:
        raise measure.MeasureError("no kicks to read")
    time = reference[0]
    plain = all_crossings(*reference, level)
    moved = all_crossings(*kicked, level)
    if abs(plain.size - moved.size) > 1 or plain.size < 4:
        raise measure.MeasureError(f"the runs give {plain.size} and {moved.size} crossings, which do not pair")
    count = min(plain.size, moved.size)
    plain, moved = plain[:count], moved[:count]
    delay = moved - plain
    if np.any(np.abs(delay) > period / 4):
        raise measure.MeasureError("a kick moved a crossing by more than a quarter period, so the kicks are not small")
    rises = measure.crossings(*reference, level, "rise")

    def settled(begin, end):
        inside = np.flatnonzero((plain >= begin) & (plain < end))
        if inside.size == 0:
            raise measure.MeasureError(f"no settled crossing between {begin:.4g} and {end:.4g} s")
        return delay[inside[-1]]

    starts = [kick.start for kick in kicks]
    if np.any(np.diff(starts) <= KICK_WIDTH + KICK_EDGE) or starts[0] <= plain[0]:
        raise measure.MeasureError("kicks must follow one another without overlap, after the first crossing")

    # A crossing inside a kick already carries part of that kick, so every reading ends where the next kick starts.
    before = settled(-math.inf, starts[0])
    found = {}
    slow = [index for index, kick in enumerate(kicks) if kick.net in SLOW_NETS]
    if slow and (slow != list(range(slow[0], len(kicks))) or len({kicks[index].net for index in slow}) > 1):
        raise measure.MeasureError("a set on a slow net must be the last and only one of its kind")
    for index, kick in enumerate(kicks):
        earlier = rises[rises <= kick.middle]
        if earlier.size == 0:
            raise measure.MeasureError(f"kick at {kick.middle:.4g} s has no rising crossing before it")
        phase = 2 * math.pi * (((kick.middle - earlier[-1]) / period) % 1.0)
        found.setdefault(kick.net, ([], []))
        found[kick.net][0].append(phase)
        if kick.net in SLOW_NETS:
            continue
        end = starts[index + 1] if index + 1 < len(kicks) else math.inf
        after = settled(kick.middle + SETTLE_PERIODS * period, end)
        found[kick.net][1].append(-2 * math.pi * (after - before) / (period * kick.charge))
        before = after
    if slow:
        if plain[-1] < kicks[-1].middle + SLOW_TAIL_PERIODS * period * 0.9:
            raise measure.MeasureError("the run ends before the slow set has settled")
        charge = sum(kicks[index].charge for index in slow)
        mean = -2 * math.pi * (delay[-1] - before) / (period * charge)
        found[kicks[slow[0]].net][1].extend([mean] * len(slow))
    return {net: (np.array(phases), np.array(values)) for net, (phases, values) in found.items()}


def on_grid(phases, values, grid):
    """A periodic function sampled at phases, interpolated linearly onto grid (rad)."""
    order = np.argsort(phases)
    return np.interp(grid, np.asarray(phases)[order], np.asarray(values)[order], period=2 * math.pi)


def mean_period(time, value, level, start):
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[rises >= start]
    if rises.size < 3:
        raise measure.MeasureError(f"the ring gave {rises.size} rising edges after {start:.3g} s")
    return float(np.mean(measure.periods(rises))), rises


def bias_points(time, columns, rises, period, count=BIAS_PHASES):
    """Each column at count phases of the last whole cycle, from phase 0 at a rising crossing."""
    if rises.size < 2:
        raise measure.MeasureError("bias points need a whole cycle")
    at = rises[-2] + period * np.arange(count) / count
    return {name: np.interp(at, time, value) for name, value in columns.items()}


# DEVICE NOISE

def read_raw(path):
    """{vector: values} of a real ASCII raw file from ngspice's write."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = []
        for line in lines[values_at:]:
            words = line.split()
            if words:
                numbers.append(float(words[-1]))
    except (StopIteration, ValueError, IndexError):
        raise spice.SimulationError(f"{path} is not an ngspice raw file") from None
    if len(numbers) != count * points or points < 2:
        raise spice.SimulationError(f"{path} holds {len(numbers)} values where {count} vectors of {points} points "
                                    "were announced")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path} holds a value that is not finite")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def spectra(raw):
    """(frequency, {device path: (total, flicker)}) in A/sqrt(Hz) from a noise summary.

    A MOS device's vectors are onoise.m.PATH.INNER[.PART], other devices'
    onoise_[TYPE.]PATH[_PART], where PATH is the instance path in the deck.
    """
    if "frequency" not in raw:
        raise spice.SimulationError("the noise summary has no frequency")
    found = {}
    for name, values in raw.items():
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum") or not name.startswith("onoise"):
            continue
        if name.startswith("onoise.m."):
            parts = name.split(".")[2:]
            part = parts.pop() if parts[-1] in MOS_PARTS else None
            path = ".".join(parts[:-1])
        elif name.startswith("onoise_"):
            path, _, part = name[len("onoise_"):].rpartition("_")
            if part not in ("1overf", "thermal"):
                path, part = name[len("onoise_"):], None
            path = re.sub(r"^[a-z]\.", "", path)
        else:
            continue
        entry = found.setdefault(path, {"total": None, "flicker": np.zeros_like(values)})
        if part is None:
            entry["total"] = values
        elif part in FLICKER_PARTS:
            entry["flicker"] = values
    if missing := [path for path, entry in found.items() if entry["total"] is None]:
        raise spice.SimulationError(f"the noise summary has parts but no total for {', '.join(missing[:3])}")
    return raw["frequency"], {path: (entry["total"], entry["flicker"]) for path, entry in found.items()}


def split(frequency, total, flicker, offsets, carrier):
    """(white PSD at the carrier, flicker PSD at the offsets) in A^2/Hz from amplitude spectra."""
    if not frequency[0] <= offsets[0] or not carrier <= frequency[-1]:
        raise measure.MeasureError("the noise sweep does not span the offsets and the carrier")
    logs = np.log10(frequency)
    white = np.interp(math.log10(carrier), logs, total ** 2 - flicker ** 2)
    return max(white, 0.0), np.interp(np.log10(offsets), logs, flicker) ** 2


def density_at(frequency, amplitude, offsets):
    """PSD in A^2/Hz at the offsets of an amplitude spectrum, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != amplitude.shape or frequency.size < 2:
        raise measure.MeasureError("a noise spectrum needs a frequency grid of the same length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasureError("a noise spectrum needs a rising, positive frequency grid")
    if not frequency[0] <= np.min(offsets) or not np.max(offsets) <= frequency[-1]:
        raise measure.MeasureError("the noise sweep does not span the offsets")
    if not np.all(np.isfinite(amplitude)) or np.any(amplitude < 0):
        raise measure.MeasureError("a noise spectrum must be finite and not negative")
    return np.exp(np.interp(np.log(offsets), np.log(frequency), 2 * np.log(np.maximum(amplitude, 1e-150))))


def device_deck(corner, cell_devices, voltages, name):
    """Every stage device at each bias point and every bias device at the cycle's mean, terminals held."""
    lines, senses, previous, index = [], [], "0", 0
    for device, (drain, gate, source, body, model, sizes) in cell_devices.items():
        phases = range(len(voltages["out"])) if device in STAGE_DEVICES else [None]
        for phase in phases:
            instance = f"{device[1:]}_{phase if phase is not None else 'mean'}"
            nodes = []
            for terminal, net in zip(("d", "g", "s", "b"), (drain, gate, source, body)):
                level = voltages[net.lower()]
                level = float(np.mean(level)) if phase is None else float(level[phase]) if np.ndim(level) else level
                nodes.append(f"{instance}_{terminal}")
                lines.append(f"v{instance}_{terminal} {instance}_{terminal} 0 {level:.6f}")
            lines.append(f"x{instance} {' '.join(nodes)} {model} {sizes}")
            senses.append(f"h{index} sum{index} {previous} v{instance}_d 1")
            previous, index = f"sum{index}", index + 1
    return Template((TEMPLATES / "device_noise.sp").read_text()).substitute(
        preamble=corner.preamble("jitter, device noise", includes=[]),
        devices="\n".join(lines),
        senses="\n".join(senses),
        output=previous,
        points=NOISE_POINTS,
        start=f"{NOISE_START:g}",
        stop=f"{NOISE_STOP:g}",
        raw=f"{name}.raw",
    )


# RING PHASE NOISE

class RingNoise(NamedTuple):
    frequency: float           # of the kicked run, Hz
    white: float               # S_phi * (2 pi f)^2, rad^2/s
    flicker: np.ndarray        # the same at OFFSETS
    parts: dict                # device: (white, flicker), the same
    power: float               # ring power from the regulator, W
    supply_gain: float         # d f / d vreg of the vco's supply port, Hz/V
    load: float                # mean current of the ring and vcobuf's first stage from the regulator, A
    vreg: float                # mean regulator level in the kicked run, V
    linearity: tuple = None    # (slope, rms spread) of the output's steps at a larger charge, where run


def ring_phase_noise(sensitivity, noise, cell_devices, count=BIAS_PHASES):
    """(white, flicker at OFFSETS, {device: (white, flicker)}) of S_phi (2 pi f)^2, all stages and the bias branch.

    sensitivity maps net to (phases, rad/C), and noise maps (device, phase or None)
    to (white A^2/Hz, flicker A^2/Hz at OFFSETS). A device's noise current
    leaves its drain and enters its source, so its sensitivity is that of the
    source less that of the drain, and a rail has none. White noise goes by
    the mean of the squared effective sensitivity, flicker by the square of
    its mean.
    """
    grid = 2 * math.pi * np.arange(count) / count
    sampled = {net: on_grid(*values, grid) for net, values in sensitivity.items()}
    rail = np.zeros(count)
    parts = {}
    for device, (drain, _, source, _, _, _) in cell_devices.items():
        effective = sampled.get(source.lower(), rail) - sampled.get(drain.lower(), rail)
        if device in STAGE_DEVICES:
            noise_white = np.array([noise[device, phase][0] for phase in range(count)])
            noise_flicker = np.array([noise[device, phase][1] for phase in range(count)])
            parts[device] = (STAGES * np.mean(effective ** 2 * noise_white),
                             STAGES * np.mean(effective[:, None] * np.sqrt(noise_flicker), axis=0) ** 2)
        else:
            # pbias filters the bias branch's noise well below the carrier, so both kinds go by the mean
            noise_white, noise_flicker = noise[device, None]
            parts[device] = (np.mean(effective) ** 2 * noise_white, np.mean(effective) ** 2 * noise_flicker)
    white = sum(part[0] for part in parts.values())
    flicker = sum(part[1] for part in parts.values())
    return white, flicker, parts


def kick_linearity(larger, single, scale=LINEARITY_SCALE):
    """(slope, rms spread) of the sensitivities read at scale times the charge against those at one charge.

    The slope is the least-squares ratio of the phase steps, so a linear ring
    gives scale. The spread is the rms difference of the two sets per unit
    charge over the rms of the single set.
    """
    larger = np.asarray(larger, dtype=float)
    single = np.asarray(single, dtype=float)
    if larger.ndim != 1 or larger.shape != single.shape or larger.size < 2:
        raise measure.MeasureError(f"kick linearity needs two equal sets of steps, not {larger.size} and "
                                   f"{single.size}")
    if not (np.all(np.isfinite(larger)) and np.all(np.isfinite(single))) or not np.any(single):
        raise measure.MeasureError("kick linearity needs finite steps that are not all zero")
    per_charge = larger / scale
    slope = float(np.dot(per_charge, single) / np.dot(single, single))
    spread = float(np.sqrt(np.mean((per_charge - single) ** 2) / np.mean(single ** 2)))
    return slope * scale, spread


def regulator_started(level, design=VREG_LEVEL, share=VREG_STARTED):
    if not math.isfinite(level) or abs(level / design - 1) > share:
        raise measure.MeasureError(f"the regulator gives {level:.4f} V against its {design:.2f} V design, so its "
                                   "operating point did not start the bandgap")
    return level


def measure_ring(corner, nets, cell_devices, band, vctrl, target, name, linearity=False, log=print):
    """RingNoise of the ring at a band and vctrl, from kicks and .noise at the run's bias points."""
    # The kicks are timed from the supply gain's run, because 1% of period error from the fitted table drifts a set's
    # phases by a fifth of a cycle, and kicks of one set then land on the same phase.
    level = corner.vdd / 2
    names = [f"v({nets[net]})" for net in PLAIN_NETS]
    gain, frequency, seconds = supply_gain(corner, band, vctrl, target, f"{name}_supply")
    if abs(frequency / target - 1) > 0.05:
        raise measure.MeasureError(f"{name}: the ring runs at {frequency / 1e9:.4f} GHz, not near "
                                   f"{target / 1e9:.4f} GHz")
    period = 1 / frequency
    log(f"{name}: d f / d vreg {gain / 1e6:.1f} MHz/V at {frequency / 1e9:.4f} GHz from a {SUPPLY_STEP * 1e3:.0f} mV "
        f"step either way, {seconds:.1f} CPU s")

    kicks, stop = kick_plan(period)
    stops = {0: stop, 1: stop}
    # The run with larger kicks checks only the output's set, so it stops where the next set starts.
    ring_kicks = [kick for kick in kicks if kick.net == "out"]
    if linearity:
        stops[LINEARITY_SCALE] = kicks[len(ring_kicks)].start
    spice.run(ring_deck(corner, nets, band, vctrl, period, kicks, stops, name), corner.folder, name, timeout=TIMEOUT)
    tables = {scale: spice.read_table(corner.folder / f"{name}_{scale}.txt",
                                      [*names, *METERS] if scale == 0 else names[:1]) for scale in stops}
    time = tables[0]["time"]
    traces = {scale: (table["time"], table[names[0]]) for scale, table in tables.items()}
    measured, rises = mean_period(time, tables[0][names[0]], level, START_PERIODS / 2 * period)
    sensitivity = isf(traces[0], traces[1], kicks, level, measured)
    checked = None
    if linearity:
        early = time <= stops[LINEARITY_SCALE]
        plain = (time[early], traces[0][1][early])
        larger = isf(plain, traces[LINEARITY_SCALE], ring_kicks, level, measured)["out"][1]
        checked = kick_linearity(larger, sensitivity["out"][1])
        log(f"{name}: kicks into {nets['out']}, {LINEARITY_SCALE} times the charge gives {checked[0]:.3f} times "
            f"the phase step, {checked[1] * 100:.2f}% rms apart per unit charge")
    vreg = regulator_started(measure.mean(time, tables[0][names[-1]], rises[0], rises[-1]))
    # The meters' branch currents are negative while the regulator delivers.
    ring_current = -measure.mean(time, tables[0]["i(vring)"], rises[0], rises[-1])
    load = ring_current - measure.mean(time, tables[0]["i(vbuffer)"], rises[0], rises[-1])
    columns = {("vdd" if net == "supply" else net): tables[0][column] for net, column in zip(PLAIN_NETS, names)}
    voltages = bias_points(time, columns, rises, measured)
    voltages.update({"vss": 0.0, "0": 0.0})
    spice.run(device_deck(corner, cell_devices, voltages, f"{name}_devices"), corner.folder, f"{name}_devices",
              timeout=TIMEOUT)
    frequency, found = spectra(read_raw(corner.folder / f"{name}_devices.raw"))
    noise = {}
    for device in cell_devices:
        phases = range(BIAS_PHASES) if device in STAGE_DEVICES else [None]
        for phase in phases:
            path = f"x{device[1:]}_{phase if phase is not None else 'mean'}"
            if path not in found:
                raise spice.SimulationError(f"{name}_devices.raw has no noise of {path}")
            noise[device, phase] = split(frequency, *found[path], OFFSETS, 1 / measured)
    white, flicker, parts = ring_phase_noise(sensitivity, noise, cell_devices)
    return RingNoise(1 / measured, white, flicker, parts, ring_current * vreg, gain, load, vreg, checked)


# PUMP, BIAS AND FILTER NOISE

def pump_deck(corner, locks, name):
    sources = []
    levels = {"up": 1, "upb": 0, "dn": 1, "dnb": 0, "icp2": "code2", "icp1": "code1", "icp0": "code0", "frz": 0,
              "pre": 0, "en": 1, "vsel1": 0, "vsel0": 1}
    for node, level in levels.items():
        sources += [f"v{node} {node}_drive 0 {{{level}*vdd}}", f"r{node} {node}_drive {node} 1k"]
    runs = []
    for lock in locks:
        runs += [f"alterparam code{bit} = {(lock.code >> bit) & 1}" for bit in range(3)]
        runs += [f"alterparam held = {lock.vctrl:.6f}", "reset",
                 f"noise v(sense) vinput dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
                 "setplot noise1", f"write {name}{lock.ratio}.raw", "destroy all"]
    return Template((TEMPLATES / "pump_noise.sp").read_text()).substitute(
        preamble=corner.preamble("jitter, pump noise"),
        sources="\n".join(sources),
        runs="\n".join(runs),
    )


def loop_sources(frequency, found, carrier, duty):
    """{pump, bias, filter: short-circuit current PSD at OFFSETS} in A^2/Hz.

    Pump and bias reach vctrl only while up and dn are both on, a share duty
    of the reference period: white noise keeps that share of its density and
    flicker, slow against the gate, the square of it. Their white noise is
    read at the carrier. The filter's resistor is never gated, and its
    density is read at each offset, since it sits behind C1 and its current
    falls below the filter's zero.
    """
    groups = {"pump": "xcp.", "bias": "xbias.", "filter": "xlpf."}
    result = {}
    for source, prefix in groups.items():
        members = [path for path in found if path.startswith(prefix)]
        if not members:
            raise spice.SimulationError(f"the pump noise run has no device under {prefix.rstrip('.')}")
        if source == "filter":
            result[source] = sum(density_at(frequency, found[path][0], OFFSETS) for path in members)
            continue
        white, flicker = 0.0, np.zeros(OFFSETS.size)
        for path in members:
            device_white, device_flicker = split(frequency, *found[path], OFFSETS, carrier)
            white += device_white
            flicker += device_flicker
        result[source] = duty * white + duty ** 2 * flicker
    return result


# REGULATOR NOISE

def regulator_deck(corner, loads, name):
    """An operating point and a .noise of the regulator's output for each (current, switched capacitance) load."""
    runs = []
    for index, (current, capacitance) in enumerate(loads):
        runs += [f"alterparam load = {current:.6e}", f"alterparam switched = {capacitance:.6e}", "reset", "op",
                 f"print v(vreg) > {name}{index}_op.txt", "destroy all",
                 f"noise v(vreg) vdd dec {VREG_POINTS} {VREG_START:g} {VREG_STOP:g} 1", "setplot noise1",
                 f"write {name}{index}.raw", "destroy all"]
    return Template((TEMPLATES / "vreg_noise.sp").read_text()).substitute(
        preamble=corner.preamble("jitter, regulator noise"),
        sources="\n".join(ring.source("en", "{vdd}")),
        pgood_load=PGOOD_LOAD,
        nodeset=nodeset(),
        runs="\n".join(runs),
    )


def supply_noise(raw, offsets=OFFSETS):
    """(PSD in V^2/Hz at the offsets, {device: amplitude at each sweep point}) of a regulator noise summary."""
    if "onoise_spectrum" not in raw:
        raise spice.SimulationError("the regulator's noise summary has no onoise_spectrum")
    frequency, found = spectra(raw)
    density = density_at(frequency, raw["onoise_spectrum"], offsets)
    if not np.all(density > 0):
        raise measure.MeasureError("the regulator's output noise is zero somewhere in the band")
    return density, frequency, {path: total for path, (total, _) in found.items()}


# LOOP

def transfers(frequency, icp, kvco, ratio, r1, c1, c2, fref):
    """(|1/(1+G)|, |phase out per noise current at vctrl| in rad/A) at each frequency."""
    ring_share, current = [], []
    for point in np.atleast_1d(frequency):
        gain = loopgain.open_loop(point, icp, kvco, ratio, r1, c1, c2, fref)
        ring_share.append(abs(1 / (1 + gain)))
        current.append(2 * math.pi * ratio / icp * abs(gain / (1 + gain)))
    return np.array(ring_share), np.array(current)


def integrate(frequency, density, low=BAND[0], high=BAND[1]):
    """Integral of a density over low to high by the trapezoid rule on the grid, which must span the band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise measure.MeasureError("a density needs a frequency grid of the same length")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(frequency))) or np.any(density < 0):
        raise measure.MeasureError("a density must be finite and not negative")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise measure.MeasureError(f"the grid runs {frequency[0]:g} to {frequency[-1]:g} Hz, not over {low:g} to "
                                   f"{high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    points, values = frequency[inside], density[inside]
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def jitter_seconds(phase_variance, carrier):
    if phase_variance < 0 or carrier <= 0:
        raise measure.MeasureError("jitter needs a phase variance of at least 0 and a positive carrier")
    return math.sqrt(phase_variance) / (2 * math.pi * carrier)


def dbc(density):
    """Single-sideband phase noise in dBc/Hz of a one-sided phase density in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(density, dtype=float), 1e-300) / 2)


def worst(figures):
    """The key with the largest figure, or the lowest of equal ones, so the order given does not matter."""
    if not figures:
        raise measure.MeasureError("no figures to pick a worst from")
    for key, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"the figure of {key} is not finite")
    return max(sorted(figures), key=lambda key: figures[key])


def share_groups(locks, volts=SHARE_VOLTS):
    """[(band, vctrl, [locks])]: locks in one band with vctrl within volts of the group's first share its runs."""
    groups = []
    for lock in sorted(locks, key=lambda item: (item.band, item.vctrl, item.ratio)):
        for group in groups:
            if group[0] == lock.band and abs(group[1] - lock.vctrl) <= volts:
                group[2].append(lock)
                break
        else:
            groups.append((lock.band, lock.vctrl, [lock]))
    return groups


def curves(lock, ring_noise, currents, supply, parameters):
    """{source: output phase density at OFFSETS} at one N, and the ring's own density.

    supply is the regulator's output noise in V^2/Hz at OFFSETS, which moves the ring's frequency by its supply gain
    and reaches the output through the loop's high-pass as the ring's own noise does.
    """
    carrier = lock.ratio * parameters["fref"]
    if not ring_noise.frequency > 0 or not carrier > 0:
        raise measure.MeasureError(f"the kicked ring ran at {ring_noise.frequency:g} Hz for a carrier of "
                                   f"{carrier:g} Hz")
    if missing := [source for source in ("pump", "bias", "filter") if source not in currents]:
        raise measure.MeasureError(f"no noise current of {', '.join(missing)}")
    supply = np.asarray(supply, dtype=float)
    if supply.shape != OFFSETS.shape or not np.all(np.isfinite(supply)) or np.any(supply < 0):
        raise measure.MeasureError("the regulator's noise must be finite and not negative at every offset")
    if not (math.isfinite(ring_noise.supply_gain) and ring_noise.supply_gain != 0):
        raise measure.MeasureError(f"the ring's supply gain is {ring_noise.supply_gain!r} Hz/V")
    icp = parameters["icp"][lock.code]
    ring_share, current = transfers(OFFSETS, icp, lock.kvco, lock.ratio, parameters["r1"], parameters["c1"],
                                    parameters["c2"], parameters["fref"])
    # The kicked ring ran within a few percent of N f_ref, so its phase noise is scaled to the carrier, and its
    # supply gain with it.
    scale = (carrier / ring_noise.frequency) ** 2
    omega = (2 * math.pi * OFFSETS) ** 2
    free = {"ring thermal": scale * ring_noise.white / omega, "ring flicker": scale * ring_noise.flicker / omega,
            "regulator": scale * ring_noise.supply_gain ** 2 * supply / OFFSETS ** 2}
    output = {source: density * ring_share ** 2 for source, density in free.items()}
    for source in ("pump", "bias", "filter"):
        output[source] = currents[source] * current ** 2
    return output, free["ring thermal"] + free["ring flicker"]


def referred_dbc(free, carrier, offset=PN_OFFSET, referred=REFERRED):
    """The free-running ring's phase noise in dBc/Hz at offset, from its density at OFFSETS, referred to referred Hz."""
    free = np.asarray(free, dtype=float)
    if free.shape != OFFSETS.shape or not np.all(np.isfinite(free)) or np.any(free <= 0):
        raise measure.MeasureError("the ring's density must be finite and positive at every offset")
    if not carrier > 0 or not OFFSETS[0] <= offset <= OFFSETS[-1]:
        raise measure.MeasureError(f"no phase noise at {offset:g} Hz from a carrier of {carrier:g} Hz")
    at_offset = float(np.interp(math.log(offset), np.log(OFFSETS), free))
    return float(dbc(at_offset * (referred / carrier) ** 2))


# BUDGET

def budget(corner, parameters, locks, log=print, workers=WORKERS):
    """Random jitter estimate of every lock and the figures of the worst N, from runs on the corner's netlist."""
    if not locks:
        raise measure.MeasureError("no locks to budget")
    netlist = corner.netlist.read_text(errors="replace")
    nets = ring_nets(netlist)
    cell = CELL.read_text()
    cell_devices = devices(cell, "vco_stage", STAGE_DEVICES)
    cell_devices.update(devices(cell, "vco", BIAS_DEVICES))
    groups = share_groups(locks)
    checked = max(groups, key=lambda group: max(lock.ratio for lock in group[2]))
    for band, vctrl, members in groups:
        if len(members) > 1:
            log(f"N = {', '.join(str(lock.ratio) for lock in members)} share the ring runs of band {band} at "
                f"{vctrl:.3f} V")

    def ring_group(index):
        band, vctrl, members = groups[index]
        target = np.mean([lock.ratio for lock in members]) * parameters["fref"]
        return measure_ring(corner, nets, cell_devices, band, vctrl, target, f"jitter_ring{index}",
                            linearity=groups[index] is checked, log=log)

    # The pump run goes through the same pool as the ring groups, so no more than workers ngspice runs at once.
    ordered = sorted(locks, key=lambda lock: lock.ratio)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pump = pool.submit(spice.run, pump_deck(corner, ordered, "jitter_pump"), corner.folder, "jitter_pump",
                           timeout=TIMEOUT)
        pending = [pool.submit(ring_group, index) for index in range(len(groups))]
        pump.result()
        rings = [future.result() for future in pending]
    supplies = regulator_noise(corner, rings, "jitter_vreg", log=log)

    duty = parameters["pfd_reset"] * parameters["fref"]
    figures, details = {}, {}
    for (band, vctrl, members), ring_noise, supply in zip(groups, rings, supplies):
        for lock in members:
            carrier = lock.ratio * parameters["fref"]
            frequency, found = spectra(read_raw(corner.folder / f"jitter_pump{lock.ratio}.raw"))
            currents = loop_sources(frequency, found, carrier, duty)
            output, free = curves(lock, ring_noise, currents, supply, parameters)
            variances = {source: integrate(OFFSETS, output[source]) for source in SOURCES}
            figures[lock.ratio] = jitter_seconds(sum(variances.values()), carrier) * 1e12
            details[lock.ratio] = (lock, ring_noise, output, free, variances, supply)
            log(f"N = {lock.ratio}: band {band}, vctrl {lock.vctrl:.3f} V, kicked ring at "
                f"{ring_noise.frequency / 1e9:.4f} GHz, jitter {figures[lock.ratio]:.2f} ps (estimate)")

    ratio = worst(figures)
    lock, ring_noise, output, free, variances, supply = details[ratio]
    total = sum(variances.values())
    carrier = ratio * parameters["fref"]
    log(f"worst N = {ratio}: " + ", ".join(
        f"{source} {jitter_seconds(variances[source], ratio * parameters['fref']) * 1e12:.2f} ps "
        f"({variances[source] / total * 100:.1f}%)" for source in SOURCES))
    parts = {device: white + float(np.interp(math.log(PN_OFFSET), np.log(OFFSETS), flicker))
             for device, (white, flicker) in ring_noise.parts.items()}
    log(f"ring at N = {ratio}: {ring_noise.power * 1e3:.2f} mW, its phase noise at {PN_OFFSET / 1e6:g} MHz by device: "
        + ", ".join(f"{device} {value / sum(parts.values()) * 100:.1f}% "
                    f"({ring_noise.parts[device][0] / value * 100:.0f}% white)" for device, value in parts.items()))
    referred = referred_dbc(free, ratio * parameters["fref"])
    write_curves(corner.folder / "phase_noise.csv", output, free)
    checked = [ring_noise.linearity for ring_noise in rings if ring_noise.linearity is not None]
    if len(checked) != 1:
        raise measure.MeasureError(f"{len(checked)} ring runs checked the kicks' linearity, where one should")
    slope, spread = checked[0]
    return {"jitter_rms_ps": figures[ratio], "ring_pn_1mhz_dbc": referred, "worst_ratio": ratio,
            "figures": figures, "kick_slope": slope, "kick_linearity_pct": spread * 100,
            "jitter_vreg_ps": jitter_seconds(variances["regulator"], carrier) * 1e12,
            "jitter_vreg_pct": variances["regulator"] / total * 100,
            "kvreg_mhz_per_v": ring_noise.supply_gain * carrier / ring_noise.frequency / 1e6,
            "vreg_noise_nv": math.sqrt(float(np.interp(math.log(PN_OFFSET), np.log(OFFSETS), supply))) * 1e9}


def regulator_noise(corner, rings, name, log=print):
    """The regulator's output noise in V^2/Hz at OFFSETS under each ring run's load, in the order of rings."""
    loads = [(ring_noise.load, ring.switched_capacitance(ring_noise.load, ring_noise.vreg, ring_noise.frequency))
             for ring_noise in rings]
    _, _, seconds = spice.run(regulator_deck(corner, loads, name), corner.folder, name, timeout=TIMEOUT)
    densities = []
    for index, (current, capacitance) in enumerate(loads):
        level = regulator_started(fit.read_value(corner.folder / f"{name}{index}_op.txt", "v(vreg)"))
        density, frequency, parts = supply_noise(read_raw(corner.folder / f"{name}{index}.raw"))
        at = int(np.argmin(np.abs(np.log(frequency / PN_OFFSET))))
        largest = sorted(parts, key=lambda path: -parts[path][at])[:3]
        total = sum(parts[path][at] ** 2 for path in parts)
        log(f"{name}{index}: {level:.4f} V with {current * 1e3:.3f} mA and {capacitance * 1e12:.2f} pF of ring load, "
            f"{math.sqrt(np.interp(math.log(PN_OFFSET), np.log(OFFSETS), density)) * 1e9:.2f} nV/sqrt(Hz) at "
            f"{PN_OFFSET / 1e6:g} MHz, largest there "
            + ", ".join(f"{path} {parts[path][at] ** 2 / total * 100:.0f}%" for path in largest))
        densities.append(density)
    log(f"{name}: the regulator's noise runs took {seconds:.1f} s")
    return densities


def write_curves(path, output, free):
    columns = ["ring_free", *(source.replace(" ", "_") for source in SOURCES), "total"]
    total = sum(output[source] for source in SOURCES)
    table = np.column_stack([OFFSETS, free, *(output[source] for source in SOURCES), total])
    lines = [",".join(["offset_hz", *(f"{column}_dbc" for column in columns)])]
    lines += [",".join([f"{row[0]:.6e}", *(f"{value:.3f}" for value in dbc(row[1:]))]) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def read_curves(path):
    """{column: values} of a phase noise CSV from write_curves."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} does not exist")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    header = lines[0].split(",") if lines else []
    if not header or header[0] != "offset_hz" or len(lines) < 3:
        raise measure.MeasureError(f"{path} is not a phase noise table")
    try:
        table = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise measure.MeasureError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path} has a row of the wrong length or a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(header)}
