import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or an edge list that can't give the figure asked for."""


# INPUT CHECKS

def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the waveform")
    return time, value


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} is not a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} is not in rising order of time")
    return edges


# EDGES

def crossings(time, value, level, direction):
    """Times at which value crosses level, by linear interpolation.

    direction is "rise" or "fall". A sample exactly on the level counts once,
    at the first sample that leaves the other side.
    """
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    time, value = _trace(time, value)
    above = value > level if direction == "rise" else value < level
    starts = np.flatnonzero(~above[:-1] & above[1:])
    before, after = value[starts], value[starts + 1]
    share = (level - before) / (after - before)
    return time[starts] + share * (time[starts + 1] - time[starts])


def periods(edges):
    edges = _edges(edges, "edge list")
    if edges.size < 2:
        raise MeasureError("a period needs two edges")
    return np.diff(edges)


# PHASE ERROR AT THE DETECTOR

def phase_errors(reference, feedback):
    """For each reference edge, the nearest feedback edge less the reference edge.

    Positive means that the feedback edge is late. A loop out of lock gives
    errors near half a period, which the figures then show.
    """
    reference = _edges(reference, "reference edges")
    feedback = _edges(feedback, "feedback edges")
    if reference.size < 1 or feedback.size < 1:
        raise MeasureError("phase error needs a reference edge and a feedback edge")
    place = np.searchsorted(feedback, reference)
    errors = []
    for edge, index in zip(reference, place):
        near = [feedback[i] - edge for i in (index - 1, index) if 0 <= i < feedback.size]
        errors.append(min(near, key=abs))
    return np.asarray(errors)


def lock_figures(errors, last):
    """(largest magnitude, magnitude of the mean) of the last cycles' phase errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < last or last < 1:
        raise MeasureError(f"lock figures need {last} cycles, and there are {errors.size}")
    tail = errors[-last:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("a phase error is not finite")
    return float(np.max(np.abs(tail))), float(abs(np.mean(tail)))


# RETIMING WINDOW

def aperture(offsets, correct):
    """The least offset from which every larger offset sampled correctly.

    offsets are data-to-clock times (setup: data before the edge; hold: data
    after the edge), correct says whether the flop took the intended value.
    """
    offsets = np.asarray(offsets, dtype=float)
    correct = np.asarray(correct, dtype=bool)
    if offsets.ndim != 1 or offsets.shape != correct.shape or offsets.size < 2:
        raise MeasureError("aperture needs matching offset and result lists")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("an offset is not finite")
    order = np.argsort(offsets)
    offsets, correct = offsets[order], correct[order]
    if not correct[-1]:
        raise MeasureError("the flop failed even at the largest offset tried")
    if correct[0]:
        raise MeasureError("the flop passed even at the smallest offset tried, so the sweep did not reach its edge")
    failing = np.flatnonzero(~correct)
    return float(offsets[failing[-1] + 1])


def window_margin(data, clock, setup, hold):
    """Least clearance of data transitions from the flop's setup and hold window.

    Every clock edge samples; its window runs from setup before the edge to
    hold after it. A transition inside a window gives a negative margin.
    """
    data = _edges(data, "data transitions")
    clock = _edges(clock, "clock edges")
    if data.size < 1 or clock.size < 2:
        raise MeasureError("window margin needs data transitions and two clock edges")
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise MeasureError("setup and hold must be finite")
    if -setup >= hold:
        raise MeasureError("setup and hold leave no window")
    inside = data[(data > clock[0]) & (data < clock[-1])]
    if inside.size < 1:
        raise MeasureError("no data transition lies between the first and last clock edges")
    place = np.searchsorted(clock, inside)
    after_hold = inside - (clock[place - 1] + hold)
    before_setup = (clock[place] - setup) - inside
    return float(np.min(np.minimum(after_hold, before_setup)))


# POWER

def mean(time, value, start, stop):
    """Time average of a waveform over [start, stop], the ends interpolated."""
    time, value = _trace(time, value)
    if not (start < stop and time[0] <= start and stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))) / (stop - start)


def average_power(time, current, vdd, start, stop):
    """Mean of vdd times the current drawn from the supply over [start, stop].

    current is the supply source's branch current as SPICE prints it, which is
    negative while the source delivers power.
    """
    return -vdd * mean(time, current, start, stop)


def toggles(edges, start, stop, frequency, tolerance):
    """Whether the rising edges in [start, stop] match frequency within tolerance."""
    edges = _edges(edges, "edge list")
    counted = int(np.count_nonzero((edges >= start) & (edges < stop)))
    expected = frequency * (stop - start)
    return counted, abs(counted - expected) <= tolerance * expected


# DUTY CYCLE

def duty_cycle(time, value, level, start, stop, least=3, spread=0.25):
    """High time over period of a clock at level, over the whole periods in [start, stop] (see edge_duty)."""
    if not (math.isfinite(level) and math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasureError(f"the level {level!r} and the window {start!r} to {stop!r} s must be finite and in order")
    time, value = _trace(time, value)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    return edge_duty(crossings(time, value, level, "rise"), crossings(time, value, level, "fall"), start, stop,
                     least, spread)


def edge_duty(rises, falls, start, stop, least=3, spread=0.25):
    """High time over period from rising and falling crossings, over the whole periods in [start, stop].

    A period runs from one rising crossing in the window to the next and must
    hold exactly one falling crossing. The figure is the high time of all
    those periods over their length. Fewer than least periods, a period
    without its falling edge or with two, or a period more than spread away
    from the median (a lost pulse or a glitch) fail.
    """
    rises = _edges(rises, "rising crossings")
    falls = _edges(falls, "falling crossings")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < least + 1:
        raise MeasureError(f"the window holds {max(rises.size - 1, 0)} whole periods, and the duty cycle needs {least}")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    held = np.bincount(np.searchsorted(rises, falls), minlength=rises.size)[1:]
    if np.any(held != 1):
        lacking = int(np.argmax(held != 1))
        raise MeasureError(f"the period from {rises[lacking]:.6g} s holds {held[lacking]} falling crossings, not one, "
                           f"so an edge is missing")
    periods = np.diff(rises)
    middle = np.median(periods)
    if np.any(np.abs(periods / middle - 1) > spread):
        raise MeasureError(f"the periods run from {periods.min():.4g} to {periods.max():.4g} s, more than "
                           f"{spread * 100:.0f}% from their median of {middle:.4g} s")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))
