import math
from pathlib import Path

import numpy as np

from lahfwd import spice
from lahfwd.measure import MeasureError, _trace

NOMINAL = 1.50
RIPPLE_FREQUENCIES = (0.3e6, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6)
RIPPLE_BAND = (10e3, 50e6)
NOISE_BAND = (100e3, 25e6)
SETTLE_BAND = 1.5e-3
RINGING_SHARE = 0.1


# TABLES

def read_columns(path, scale, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines:
        raise spice.SimulationError(f"{path} is empty")
    expected = [scale, *names]
    header = [word.lower() for word in lines[0].split()]
    if header != [word.lower() for word in expected]:
        raise spice.SimulationError(f"{path} has columns {lines[0].split()}, not {expected}")
    rows = [line.split() for line in lines[1:]]
    if not rows or any(len(row) != len(expected) for row in rows):
        raise spice.SimulationError(f"{path} holds no data or a row of the wrong length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise spice.SimulationError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path} holds a value that is not finite")
    return {name.lower(): table[:, column] for column, name in enumerate(expected)}


# LEVEL

def farthest(levels, nominal=NOMINAL):
    """The level farthest from nominal, so that one figure holds both ends of a window."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise MeasureError("levels must be a non-empty list of finite numbers")
    return float(levels[np.argmax(np.abs(levels - nominal))])


# FREQUENCY SWEEPS

def _sweep(frequency, value):
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=float)
    if frequency.ndim != 1 or frequency.shape != value.shape or frequency.size < 2:
        raise MeasureError("a sweep needs equal lists of at least two frequencies and values")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(value))):
        raise MeasureError("the sweep holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return frequency, value


def _covers(frequency, low, high):
    # a sweep's last point lands within rounding of its stop frequency
    return frequency[0] <= low * (1 + 1e-9) and frequency[-1] >= high * (1 - 1e-9)


def at_frequency(frequency, value, wanted):
    """value at wanted, interpolated on a logarithmic frequency axis."""
    frequency, value = _sweep(frequency, value)
    if not _covers(frequency, wanted, wanted):
        raise MeasureError(f"{wanted:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(wanted), np.log(frequency), value))


def band_worst(frequency, value, band):
    """(largest value, its frequency) over band, a (low, high) pair inside the sweep."""
    frequency, value = _sweep(frequency, value)
    low, high = band
    if not _covers(frequency, low, high):
        raise MeasureError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the sweep has fewer than two points from {low:g} to {high:g} Hz")
    index = np.flatnonzero(inside)[np.argmax(value[inside])]
    return float(value[index]), float(frequency[index])


def ripple_figures(frequency, magnitude):
    """{frequency: |vreg/vdd|} at the ripple frequencies, and the worst over the ripple band with its frequency."""
    at = {wanted: at_frequency(frequency, magnitude, wanted) for wanted in RIPPLE_FREQUENCIES}
    return at, band_worst(frequency, magnitude, RIPPLE_BAND)


# LOAD STEP

def step_figures(time, value, start, stop, share=RINGING_SHARE):
    """(first excursion, overshoot, ringing) of value after a load step at start, up to stop.

    Excursions are taken from the level that value settles to in the last
    fifth of the window. The first excursion is the largest deviation in the
    direction that the step pushes first, the overshoot the largest deviation
    past the settled level the other way, both in volts and positive. Ringing
    counts the lobes after the first that pass share of the first excursion
    on either side, so a monotonic recovery gives 0 and a single overshoot
    past the band gives 1.
    """
    time, value = _trace(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("the step window holds fewer than ten samples")
    time, value = time[inside], value[inside]
    tail = time >= stop - (stop - start) / 5
    settled = float(np.mean(value[tail]))
    deviation = value - settled
    first = int(np.argmax(np.abs(deviation)))
    peak = abs(deviation[first])
    if peak == 0:
        raise MeasureError("the waveform does not move after the step")
    sign = math.copysign(1.0, deviation[first])
    after = deviation[first:]
    overshoot = max(0.0, float(np.max(-sign * after)))

    band = share * peak
    lobes, state = 0, sign
    for sample in after:
        if sample * state < -band:
            lobes += 1
            state = -state
    return float(peak), overshoot, lobes


# START-UP

def settle_time(time, value, final, start, band=SETTLE_BAND):
    """Time after start at which value last entered final +- band for good.

    None when the value ends outside the band: it has not settled within the
    run, whose length after start is then a lower bound.
    """
    time, value = _trace(time, value)
    if not (time[0] <= start < time[-1]):
        raise MeasureError(f"start {start:g} s lies outside the waveform")
    outside = np.abs(value - final) > band
    if outside[-1]:
        return None
    later = time >= start
    leaving = np.flatnonzero(outside & later)
    if leaving.size == 0:
        return 0.0
    last = leaving[-1]
    # crossing of the band's edge between the last sample outside and the next one
    edge = final + math.copysign(band, value[last] - final)
    before, after = value[last], value[last + 1]
    share = (edge - before) / (after - before) if after != before else 0.0
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def rise_time(time, value, level, start):
    """Time after start of value's first rise through level after start."""
    time, value = _trace(time, value)
    if not (time[0] <= start < time[-1]):
        raise MeasureError(f"start {start:g} s lies outside the waveform")
    later = time >= start
    above = value > level
    if above[np.argmax(later)]:
        raise MeasureError("the value is already above the level at start")
    rising = np.flatnonzero(later[1:] & ~above[:-1] & above[1:])
    if rising.size == 0:
        raise MeasureError(f"the value never rises through {level:g} after {start:g} s")
    index = rising[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + share * (time[index + 1] - time[index]) - start)


def pgood_time(time, value, level, start):
    """Time after start of pgood's first rise through level, or None where it stays below level to the run's end.

    A pgood that never rises is a start-up that the logic times out, a measured outcome rather than a garbled run;
    everything else, a garbled waveform included, is rise_time's to judge.
    """
    time, value = _trace(time, value)
    if time[0] <= start < time[-1] and not np.any(value[time >= start] > level):
        return None
    return rise_time(time, value, level, start)
