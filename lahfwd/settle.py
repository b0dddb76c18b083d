import math
import re
from string import Template

import numpy as np

from lahfwd import measure

REFERENCE_EDGE = 1e-9          # 0 to 100 %, as a reference from a pad


# DECK TEMPLATES

def fill(template_text, values):
    """The deck with every ${name} replaced; a name left over is an error, not a blank."""
    text = Template(template_text).safe_substitute({key: str(value) for key, value in values.items()})
    if left := sorted(set(re.findall(r"\$\{(\w+)\}", text))):
        raise KeyError(f"the deck template needs {', '.join(left)}")
    return text


# REFERENCE

def reference_points(edges, vdd, edge=REFERENCE_EDGE):
    """PWL points of a clock whose rising edges are centred on the given times, each high for half its own gap."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 2.5 * edge):
        raise ValueError("reference edges must be in order and at least 2.5 edge times apart")
    points = [(0.0, 0.0)]
    for index, centre in enumerate(edges):
        gap = (edges[index + 1] if index + 1 < edges.size else centre + (centre - edges[index - 1])) - centre
        fall = centre + gap / 2
        points += [(centre - edge / 2, 0.0), (centre + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    if points[1][0] <= 0:
        raise ValueError("the first reference edge starts before time zero")
    return " ".join(f"{moment:.6e} {level:.4f}" for moment, level in points)


def train_expression(offsets, vdd, edge=REFERENCE_EDGE, first="v(first_ns)", period="v(period_ns)"):
    """A B-source expression for a clock of len(offsets) rising edges at first + k period + offsets[k].

    first and period are node voltages in ns, so that a run can set them once it
    has read the ring (alter); each pulse is high for half its own gap, with
    linear edges of the given length centred on the edge times, as reference_points.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("a train needs two finite offsets at least")
    ns = offsets * 1e9
    width = edge * 1e9
    terms = []
    for index, offset in enumerate(ns):
        gap = f"({period} + {ns[index + 1] - offset:.6f})" if index + 1 < ns.size else \
            f"({period} + {offset - ns[index - 1]:.6f})"
        centre = f"({first} + {index}*{period} + {offset:.6f})"
        terms.append(f"min(max((time*1e9 - {centre})/{width:g} + 0.5, 0), 1)")
        terms.append(f"- min(max((time*1e9 - {centre} - {gap}/2)/{width:g} + 0.5, 0), 1)")
    return f"{vdd:.4f}*(" + " ".join(term if term.startswith("-") else f"+ {term}" for term in terms).lstrip("+ ") + ")"


# PHASE INTEGRATOR

def tuning_table(volts, frequencies):
    """The ring's curve as pwl pairs for a B-source, checked to rise with vctrl."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.shape != frequencies.shape or volts.size < 2:
        raise measure.MeasureError("the tuning curve needs matching volts and frequencies, two at least")
    if np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the tuning curve's volts are not in rising order")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError(f"the ring does not tune upwards with vctrl: {frequencies}")
    return ", ".join(f"{volt:.5f}, {frequency:.6e}" for volt, frequency in zip(volts, frequencies))


def start_angle(first_edge, frequency, ratio, delay):
    """(x, y) of the pair at t = 0 such that fb rises at first_edge, the divider's delay included."""
    omega = 2 * math.pi * frequency / ratio
    angle = omega * delay - omega * first_edge
    return math.cos(angle), math.sin(angle)


# TEN CYCLES

def wrong_counts(feedback, clock, ratio):
    """fb periods that do not span exactly ratio rising ck edges.

    Each fb rising edge is placed after the ck edge that retimed it, so the
    count between two fb edges is the number of ck edges in that interval.
    """
    feedback = measure._edges(feedback, "feedback edges")
    clock = measure._edges(clock, "clock edges")
    if feedback.size < 2:
        raise measure.MeasureError("counting needs two feedback edges")
    if clock.size < 1 or clock[0] > feedback[0] or clock[-1] < feedback[-1]:
        raise measure.MeasureError("the clock edges do not cover the feedback edges")
    counts = np.diff(np.searchsorted(clock, feedback))
    return int(np.count_nonzero(counts != ratio)), counts


def cycle_charges(time, vctrl, zero, windows, c1, c2):
    """Net charge put into the filter over each (start, stop) window, from C2 at vctrl and C1 at the zero node."""
    time, vctrl = measure._trace(time, vctrl)
    _, zero = measure._trace(time, zero)
    charges = []
    for start, stop in windows:
        if not (start < stop and time[0] <= start and stop <= time[-1]):
            raise measure.MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
        ends = np.array([start, stop])
        charges.append(float(np.diff(c2 * np.interp(ends, time, vctrl) + c1 * np.interp(ends, time, zero))[0]))
    return np.asarray(charges)


def wrong_corrections(steps, charges):
    """Steps after which the next cycle's net charge does not oppose the step.

    A positive step delays the reference, so fb is early and the pump must
    take charge out of vctrl (negative); a negative step the opposite.
    """
    steps = np.asarray(steps, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if steps.shape != charges.shape or steps.size < 1:
        raise measure.MeasureError("each step needs the charge of its next cycle")
    if np.any(steps == 0):
        raise measure.MeasureError("a step of zero has no right sign")
    return int(np.count_nonzero(np.sign(charges) != -np.sign(steps)))


# PULL-IN AND THE STEP

def pull_in(edges, errors, step, band, settled):
    """Time from the first reference edge to the edge from which |error| stays within band up to the step.

    errors[k] belongs to edges[k], and the step moves edge `step` and every
    later one. Pull-in counts as complete only if at least `settled` edges
    before the step lie inside the band.
    """
    edges = measure._edges(edges, "reference edges")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != edges.shape or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("pull-in needs one finite error for each reference edge")
    if not (settled >= 1 and 0 < step <= edges.size and band > 0):
        raise measure.MeasureError(f"a step at edge {step} of {edges.size} leaves no pull-in to read")
    outside = np.flatnonzero(np.abs(errors[:step]) > band)
    entered = int(outside[-1]) + 1 if outside.size else 0
    if step - entered < settled:
        raise measure.MeasureError(
            f"pull-in is not complete before the step: {step - entered} edges inside {band * 1e12:.0f} ps before it, "
            f"not {settled}")
    return float(edges[entered] - edges[0])


def step_difference(first, second, step, cycles, size):
    """Largest |first - second| over `cycles` errors from edge `step` on, in % of the step's size."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or second.ndim != 1:
        raise measure.MeasureError("the step comparison needs two lists of errors")
    if size == 0 or cycles < 1 or step < 0:
        raise measure.MeasureError("the step comparison needs a step and cycles after it")
    if min(first.size, second.size) < step + cycles:
        raise measure.MeasureError(f"the step comparison needs {step + cycles} errors in each run, and they hold "
                                   f"{first.size} and {second.size}")
    window = slice(step, step + cycles)
    difference = np.abs(first[window] - second[window])
    if not np.all(np.isfinite(difference)):
        raise measure.MeasureError("a phase error in the step comparison is not finite")
    return float(np.max(difference) / abs(size) * 100)


# HELD RING

def rate_error(measured, target, tolerance):
    """Relative error of a measured rate against its target, which must lie within tolerance."""
    if not (math.isfinite(measured) and measured > 0 and target > 0):
        raise measure.MeasureError(f"a rate of {measured} Hz can't be checked")
    error = measured / target - 1
    if abs(error) > tolerance:
        raise measure.MeasureError(f"the rate is {measured / 1e9:.5f} GHz, {error * 100:+.3f}% from "
                                   f"{target / 1e9:.5f} GHz, outside {tolerance * 100:g}%")
    return error


def drift(early, late):
    """Change of a period from the early window to the late one, in % of the early one."""
    if not (math.isfinite(early) and math.isfinite(late) and early > 0 and late > 0):
        raise measure.MeasureError(f"periods of {early} and {late} s give no drift")
    return (late / early - 1) * 100


# REGULATOR START

VREG_LEVEL = 1.50              # V, the regulator's design level
VREG_SPREAD = 0.03             # of the level, at every corner


def regulator_started(time, vreg, pgood, vdd, release, level=VREG_LEVEL, spread=VREG_SPREAD):
    """vreg at the operating point (the run's first point), checked to be at its level, with pgood high at the release.

    A bandgap's operating point has a zero state as well, in which vreg and pgood stay low and the ring never runs.
    """
    time, vreg = measure._trace(time, vreg)
    _, pgood = measure._trace(time, pgood)
    if not (time[0] <= release <= time[-1]):
        raise measure.MeasureError(f"the release at {release:g} s is not inside the run")
    started = float(vreg[0])
    if not abs(started / level - 1) <= spread:
        raise measure.MeasureError(f"the operating point left vreg at {started:.4f} V, outside {spread * 100:g}% of "
                                   f"{level:g} V, so the regulator did not start there")
    good = float(np.interp(release, time, pgood))
    if not good > vdd / 2:
        raise measure.MeasureError(f"pgood reads {good:.3f} V at the release, low with the regulator running")
    return started


# RING LOAD ON VCTRL

KIT_FET = re.compile(r"sky130_fd_pr__[np]fet\w*", re.IGNORECASE)


def _statements(text):
    """SPICE statements with continuations joined and comments dropped, as word lists."""
    joined = []
    for line in text.split("\n"):
        line = line.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def _subcircuits(text):
    """name -> (ports, statements) of every .subckt in a netlist."""
    found, current = {}, None
    for words in _statements(text):
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise measure.MeasureError("a .subckt line names no subcircuit")
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1].lower()
            found[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def control_devices(netlist_text, cell="vco", port="vctrl"):
    """The kit transistors whose gates sit on a cell's port, through its hierarchy, as (model, w, l, nf, m).

    The settling run loads vctrl with these, so that the pump sees the gate load of the ring that this run holds,
    schematic or extracted.
    """
    cells = _subcircuits(netlist_text)
    if cell not in cells:
        raise measure.MeasureError(f"the netlist holds no subcircuit {cell}")
    found = []

    def walk(name, outside, depth):
        if depth > 20:
            raise measure.MeasureError(f"the hierarchy below {cell} is deeper than 20 levels")
        ports, statements = cells[name]
        for words in statements:
            if not words[0].lower().startswith("x"):
                continue
            ends = next((index for index, word in enumerate(words) if "=" in word), len(words))
            callee, nodes = words[ends - 1].lower(), words[1:ends - 1]
            mapped = [outside.get(node, None) for node in nodes]
            if KIT_FET.fullmatch(callee):
                if len(nodes) != 4:
                    raise measure.MeasureError(f"{words[0]} in {name} has {len(nodes)} nodes, not a transistor's four")
                if mapped[1] != port:
                    continue
                sizes = {}
                for word in words[ends:]:
                    key, _, value = word.partition("=")
                    sizes[key.lower()] = value
                try:
                    width, length = float(sizes["w"]), float(sizes["l"])
                    fingers, copies = int(float(sizes.get("nf", 1))), int(float(sizes.get("m", 1)))
                except (KeyError, ValueError):
                    raise measure.MeasureError(f"{words[0]} in {name} has no numeric w and l") from None
                if width <= 0 or length <= 0 or fingers < 1 or copies < 1:
                    raise measure.MeasureError(f"{words[0]} in {name} has a size that is not positive")
                found.append((callee, width, length, fingers, copies))
            elif callee in cells:
                inner = cells[callee][0]
                if len(inner) != len(nodes):
                    raise measure.MeasureError(f"{words[0]} in {name} gives {len(nodes)} nodes to {callee}, which has "
                                               f"{len(inner)} ports")
                walk(callee, {inside: node for inside, node in zip(inner, mapped) if node is not None}, depth + 1)

    walk(cell, {port: port}, 0)
    if not found:
        raise measure.MeasureError(f"no kit transistor of {cell} has its gate on {port}")
    return found
