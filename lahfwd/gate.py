import math

import numpy as np

from lahfwd.measure import MeasureError, _trace

RUNT_SHARE = 0.4
GLITCH_SHARE = 0.1


def _positive(name, number):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a positive number, not {number!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise MeasureError(f"{name} must be a positive number, not {number!r}")
    return number


def transitions(time, value, level):
    """Crossings of level as (times, rising), which always alternate in direction.

    A sample exactly on the level belongs to the low side.
    """
    time, value = _trace(time, value)
    above = value > level
    at = np.flatnonzero(above[:-1] != above[1:])
    before, after = value[at], value[at + 1]
    moments = time[at] + (level - before) / (after - before) * (time[at + 1] - time[at])
    return moments, above[at + 1]


def phases(time, value, vdd):
    """(start, width, high) of every complete phase between crossings of vdd/2.

    The stretches before the first crossing and after the last are open, and
    are not phases.
    """
    vdd = _positive("vdd", vdd)
    moments, rising = transitions(time, value, vdd / 2)
    return moments[:-1], np.diff(moments), rising[:-1]


def partial_glitches(time, value, vdd):
    """Start times of excursions that leave a rail and come back without crossing vdd/2.

    An excursion from low rises through 0.1 vdd and falls back through it, one
    from high falls through 0.9 vdd and rises back through it. One still away
    from its rail at the end of the waveform is not counted.
    """
    vdd = _positive("vdd", vdd)
    middle, _ = transitions(time, value, vdd / 2)
    found = []
    for level, leaving in ((GLITCH_SHARE * vdd, True), ((1 - GLITCH_SHARE) * vdd, False)):
        moments, rising = transitions(time, value, level)
        for start, stop, direction in zip(moments[:-1], moments[1:], rising[:-1]):
            if direction == leaving and not np.any((middle > start) & (middle < stop)):
                found.append(start)
    return np.sort(np.asarray(found, dtype=float))


def runt_pulses(time, value, vdd, period):
    """Number of runt pulses on a clock output.

    Each complete high phase and each complete low phase (between crossings of
    vdd/2) shorter than 0.4 period counts one, and each partial glitch (see
    partial_glitches) counts one. A short high phase between two normal low
    phases therefore counts once, and a short high phase next to a short low
    phase counts twice.
    """
    period = _positive("period", period)
    _, widths, _ = phases(time, value, vdd)
    short = int(np.count_nonzero(widths < RUNT_SHARE * period))
    return short + int(partial_glitches(time, value, vdd).size)


def shortest(time, value, vdd):
    """(shortest complete high phase, shortest complete low phase), each nan where there is none."""
    _, widths, high = phases(time, value, vdd)
    return tuple(float(np.min(widths[kind])) if np.any(kind) else math.nan for kind in (high, ~high))


def pulses_above(time, value, level):
    """Stretches of the waveform above level, counting one still open at its end."""
    if not math.isfinite(level):
        raise MeasureError(f"level must be finite, not {level!r}")
    time, value = _trace(time, value)
    _, rising = transitions(time, value, level)
    return int(np.count_nonzero(rising)) + int(value[0] > level)


def idle_windows(time, value, vdd, windows):
    """How many of the (start, stop) windows hold no rising crossing of vdd/2."""
    vdd = _positive("vdd", vdd)
    moments, rising = transitions(time, value, vdd / 2)
    rises = moments[rising]
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 2 or windows.shape[1] != 2 or windows.shape[0] < 1 or not np.all(np.isfinite(windows)):
        raise MeasureError("windows must be a list of (start, stop) pairs")
    return sum(1 for start, stop in windows if not np.any((rises >= start) & (rises <= stop)))


def settling_low(time, value, vdd, windows):
    """For each (start, stop) window, how long after start the waveform last falls through 0.1 vdd.

    A window in which the waveform never rises above 0.1 vdd gives 0. One that
    ends with the waveform above 0.1 vdd is an error, since it was not held low.
    """
    vdd = _positive("vdd", vdd)
    time, value = _trace(time, value)
    level = GLITCH_SHARE * vdd
    moments, rising = transitions(time, value, level)
    falls = moments[~rising]
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 2 or windows.shape[1] != 2 or windows.shape[0] < 1 or not np.all(np.isfinite(windows)):
        raise MeasureError("windows must be a list of (start, stop) pairs")
    delays = []
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window ({start:.4g}, {stop:.4g}) is not inside the waveform")
        if np.interp(stop, time, value) > level:
            raise MeasureError(f"the waveform is above {level:.3g} V at the end of window ({start:.4g}, {stop:.4g})")
        inside = falls[(falls > start) & (falls <= stop)]
        delays.append(inside[-1] - start if inside.size else 0.0)
    return np.asarray(delays)
