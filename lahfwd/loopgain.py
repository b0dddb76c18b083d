import cmath
import math

import numpy as np

from lahfwd.measure import MeasureError

SEARCH_LOW = 1e3
SEARCH_HIGH = 1e9
SEARCH_STEPS = 200


def open_loop(frequency, icp, kvco, ratio, r1, c1, c2, fref):
    """Open-loop gain of the type II loop at frequency (Hz).

    icp in A, kvco in Hz/V, the filter's R1 in series with C1 and C2 across
    both, and the detector's half reference period of delay.
    """
    s = 2j * math.pi * frequency
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    detector = icp / (2 * math.pi)
    oscillator = 2 * math.pi * kvco / s
    return detector * impedance * oscillator / ratio * cmath.exp(-s * 0.5 / fref)


def crossover(icp, kvco, ratio, r1, c1, c2, fref):
    """Frequency in Hz at which the open-loop gain falls through unity, and the phase margin there in degrees."""
    values = (icp, kvco, ratio, r1, c1, c2, fref)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"loop gain needs positive finite parameters, not {values}")
    low, high = SEARCH_LOW, SEARCH_HIGH
    if abs(open_loop(low, *values)) < 1 or abs(open_loop(high, *values)) > 1:
        raise MeasureError("the open-loop gain does not cross unity between 1 kHz and 1 GHz")
    for _ in range(SEARCH_STEPS):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, *values)) > 1:
            low = middle
        else:
            high = middle
    frequency = math.sqrt(low * high)
    margin = 180 + math.degrees(cmath.phase(open_loop(frequency, *values)))
    if margin > 180:
        margin -= 360
    return frequency, margin


def lock_point(points, target):
    """vctrl (V) and the local tuning slope (Hz/V) at which a band's table gives target (Hz).

    points are (vctrl, hertz) pairs; the table is piecewise linear, and the
    slope is that of the piece holding the lock point.
    """
    points = sorted(points)
    volts = np.array([volts for volts, _ in points])
    hertz = np.array([hertz for _, hertz in points])
    if volts.size < 2 or np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise MeasureError("a tuning curve needs two or more points rising in vctrl and in frequency")
    if not hertz[0] <= target <= hertz[-1]:
        raise MeasureError(f"the band spans {hertz[0] / 1e9:.3f} to {hertz[-1] / 1e9:.3f} GHz, "
                           f"which misses {target / 1e9:.3f} GHz")
    piece = min(int(np.searchsorted(hertz, target, side="right")) - 1, volts.size - 2)
    slope = (hertz[piece + 1] - hertz[piece]) / (volts[piece + 1] - volts[piece])
    return float(volts[piece] + (target - hertz[piece]) / slope), float(slope)
