import math

import numpy as np

from lahfwd.measure import MeasureError, _trace, mean


# CHARGE PER CYCLE

def window_charges(time, current, bounds):
    """Integral of current over each window between successive bounds, by the trapezoid rule."""
    time, current = _trace(time, current)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or bounds.size < 2 or not np.all(np.isfinite(bounds)):
        raise MeasureError("charge windows need at least two finite bounds")
    if np.any(np.diff(bounds) <= 0):
        raise MeasureError("charge window bounds are not in rising order")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise MeasureError(f"the windows {bounds[0]:g} to {bounds[-1]:g} s reach outside the run")
    charges = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        flow = np.interp(grid, time, current)
        charges.append(float(np.sum(0.5 * (flow[1:] + flow[:-1]) * np.diff(grid))))
    return np.array(charges)


def static_phase_error(skews, charges):
    """Static phase error and the up and down currents from three cycles.

    skews are the feedback edge less the reference edge of an aligned cycle,
    a late one and an early one; charges are the pump's net charge into vctrl
    in those cycles. The charge grows by the up current for each second that
    fb is late, so the aligned cycle's charge over that slope moves its skew
    to where the charge would be zero. A positive error means that the loop
    settles with fb late.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != (3,) or charges.shape != (3,):
        raise MeasureError("static phase error needs an aligned, a late and an early cycle")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasureError("a skew or a charge is not finite")
    aligned, late, early = skews
    if not early < aligned < late:
        raise MeasureError(f"the cycles are not early, aligned and late: skews {skews * 1e12} ps")
    up = (charges[1] - charges[0]) / (late - aligned)
    down = (charges[0] - charges[2]) / (aligned - early)
    if up <= 0 or down <= 0:
        raise MeasureError(f"the pump does not answer the skew: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA")
    mean = 0.5 * (up + down)
    return float(aligned - charges[0] / mean), float(up), float(down)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
        raise MeasureError("worst needs a list of finite values")
    return float(values[np.argmax(np.abs(values))])


# REFERENCE SPUR

def locked_offset(holds, errors, skews, lock):
    """fb's offset for the ripple run, so that it meets the detector at the static phase error of the lock vctrl.

    holds are the held vctrl levels in rising order, errors their static
    phase errors and skews the aligned cycle's own skew in each. The error
    is interpolated at lock, and the skew of the nearest hold is taken off,
    because a zero offset already lands fb that late.
    """
    holds, errors, skews = (np.asarray(values, dtype=float) for values in (holds, errors, skews))
    if holds.ndim != 1 or holds.size < 2 or errors.shape != holds.shape or skews.shape != holds.shape:
        raise MeasureError("the locked offset needs at least two holds, each with an error and a skew")
    if not (np.all(np.isfinite(holds)) and np.all(np.isfinite(errors)) and np.all(np.isfinite(skews))
            and math.isfinite(lock)):
        raise MeasureError("a hold, error, skew or the lock vctrl is not finite")
    if np.any(np.diff(holds) <= 0):
        raise MeasureError("the holds are not in rising order")
    if not holds[0] <= lock <= holds[-1]:
        raise MeasureError(f"the lock vctrl {lock:.4f} V is outside the holds {holds[0]:.4f} to {holds[-1]:.4f} V")
    error = float(np.interp(lock, holds, errors))
    return error - float(skews[np.argmin(np.abs(holds - lock))])


def fundamental(time, value, frequency, start, cycles, smoothing=0.0):
    """Peak amplitude of the component at frequency over whole cycles from start, less a straight-line drift.

    With smoothing, the value is first replaced by its moving mean over that
    time, which takes out a faster ripple of that period (the ring's own kick
    on vctrl), and the amplitude is divided by the mean's gain at frequency.
    The drift is the line through the span's two end values.
    """
    time, value = _trace(time, value)
    if not (frequency > 0 and cycles >= 1):
        raise MeasureError("the fundamental needs a positive frequency and at least one cycle")
    if not (math.isfinite(smoothing) and 0 <= smoothing < 1 / frequency):
        raise MeasureError(f"the smoothing {smoothing:g} s is not from 0 to one period")
    stop = start + cycles / frequency
    if start - smoothing / 2 < time[0] or stop + smoothing / 2 > time[-1]:
        raise MeasureError(f"the span {start:g} to {stop:g} s and its smoothing are not inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    if smoothing > 0:
        # The trace is piecewise linear, so its running integral is exact and the moving mean is a difference of it.
        # The mean bends at every sample shifted by half the smoothing, and a fine even grid keeps the product exact.
        bends = np.concatenate((time - smoothing / 2, time + smoothing / 2, np.linspace(start, stop, 2001)))
        grid = np.unique(np.concatenate((grid, bends[(bends > start) & (bends < stop)])))
        area = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
        ahead = grid + smoothing / 2
        behind = grid - smoothing / 2
        samples = (running(time, value, area, ahead) - running(time, value, area, behind)) / smoothing
        gain = math.sin(math.pi * frequency * smoothing) / (math.pi * frequency * smoothing)
    else:
        samples = np.interp(grid, time, value)
        gain = 1.0
    # A steady slope leaves no trace, and the constant has no component at frequency over whole cycles.
    samples = samples - (samples[0] + (samples[-1] - samples[0]) * (grid - start) / (stop - start))
    product = samples * np.exp(-2j * math.pi * frequency * (grid - start))
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(grid))
    return float(2 * abs(integral) / (stop - start) / gain)


def running(time, value, area, moments):
    """Integral of the piecewise-linear trace from time[0] to each moment, from its integral at the samples."""
    index = np.clip(np.searchsorted(time, moments, side="right") - 1, 0, time.size - 2)
    span = moments - time[index]
    width = time[index + 1] - time[index]
    slope = np.divide(value[index + 1] - value[index], width, out=np.zeros(index.size), where=width > 0)
    return area[index] + value[index] * span + 0.5 * slope * span ** 2


def spur_dbc(gain, ripple, reference):
    """Reference sideband of narrow-band FM: ring gain (Hz/V) times ripple amplitude (V) over twice the reference."""
    if not (gain > 0 and reference > 0):
        raise MeasureError("the spur needs a positive ring gain and reference frequency")
    if not ripple > 0:
        raise MeasureError("the ripple amplitude is zero or negative, so the spur is undefined")
    return 20 * math.log10(gain * ripple / (2 * reference))


# REGULATED SUPPLY

def regulated_level(time, vreg, start, stop, low, high):
    """Mean of vreg from start to stop, every point of which must lie within low to high.

    A ring run on a regulator left in its zero state, or one that sags while
    the ring starts, measures another ring, so it fails here.
    """
    time, vreg = _trace(time, vreg)
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasureError("the regulated window needs a finite start before its stop")
    if not low < high:
        raise MeasureError("the regulated span needs its low end below its high end")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, vreg)
    if samples.min() < low or samples.max() > high:
        raise MeasureError(f"vreg runs from {samples.min():.4f} to {samples.max():.4f} V, outside {low:.3f} to {high:.3f} V")
    return mean(time, vreg, start, stop)


# BIAS

def error_pct(measured, design):
    if not (math.isfinite(measured) and math.isfinite(design)) or design == 0:
        raise MeasureError("a current error needs finite figures and a nonzero design value")
    return 100 * abs(measured - design) / abs(design)


# BIAS AT THE RELEASE

def release_error(time, traces, settled, span):
    """Largest departure of each bias node over span from its level over settled, in % of that level.

    traces maps a node name to its values on time. settled is the (start,
    stop) window before the release, where the frozen pump holds its bias,
    and span is the (release, end) window that a first detector edge can
    meet. Returns the node of largest departure, that departure and every
    node's own.
    """
    if not traces:
        raise MeasureError("the release error needs at least one bias node")
    if not (np.all(np.isfinite(settled)) and np.all(np.isfinite(span))):
        raise MeasureError("the release error needs finite windows")
    if not (span[0] < span[1] and settled[1] <= span[0]):
        raise MeasureError("the span must be a window that follows the settled one")
    errors = {}
    for name, value in traces.items():
        stamps, value = _trace(time, value)
        if span[1] > stamps[-1]:
            raise MeasureError(f"the span of {name} ends after the run")
        level = mean(stamps, value, *settled)
        if not level > 0:
            raise MeasureError(f"{name} settles at {level:g} V, so its error is undefined")
        inside = (stamps > span[0]) & (stamps < span[1])
        grid = np.concatenate(([span[0]], stamps[inside], [span[1]]))
        departure = np.max(np.abs(np.interp(grid, stamps, value) - level))
        errors[name] = float(100 * departure / level)
    worst_name = max(errors, key=errors.get)
    return worst_name, errors[worst_name], errors
