import copy
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lahfwd import divider, measure, pump, ring, spice

REFERENCE = 50e6
RATIOS = range(16, 25)
BANDS = range(16)
MIDDLE = 0.50
GAIN_SHARES = (0.40, 0.60)
RAIL_SHARES = (0.0, 1.0)
RING_STOP = 13e-9
RING_LONG_STOP = 30e-9
# When a run's ring starts from its operating point, vreg overshoots by about 18 mV and takes some 150 ns to come
# back, which reads the ring 2 to 3% fast. The lock bands' curves are therefore read from 110 ns on.
SETTLED_START = 110e-9
SETTLED_STOP = 140e-9
SETTLED_SESSIONS = 2
SOURCE_OHMS = 1e3
PUMP_SHARE = 0.50
PUMP_EDGE = 50e-12
PUMP_FIRST = 5e-9
PUMP_PERIOD = 1 / REFERENCE
PUMP_OVERLAP = 300e-12         # both on for about the detector's reset delay
PUMP_SKEWS = (250e-12, -250e-12, 1e-9, -1e-9)    # up ahead of dn when positive
PUMP_STEP = 20e-12
BIAS_OHMS = 1e9
LOW_FREQUENCY = 1e6
HIGH_FREQUENCY = 10e9
DETECTOR_PERIOD = 1 / REFERENCE
DETECTOR_EDGE = 1e-9
DETECTOR_OHMS = 50
DETECTOR_CYCLES = 2
DETECTOR_STEP = 10e-12
DIVIDER_STEPS = 3
TIMEOUT = 900
WORKERS = 2                    # ngspice runs at a time, one thread each


class FitError(spice.SimulationError):
    """A block measurement gave no usable parameter."""


def _sources(levels):
    lines = []
    for node, level in levels.items():
        lines += [f"v{node} {node}_drive 0 {{{level}*vdd}}", f"r{node} {node}_drive {node} {SOURCE_OHMS:g}"]
    return lines


# OSCILLATOR

def lock_bands(middle, ratios=RATIOS, reference=REFERENCE):
    """Bands whose 0.50 VDD frequency is nearest N f_ref for some N."""
    middle = np.asarray(middle, dtype=float)
    return sorted({int(np.argmin(np.abs(middle - ratio * reference))) for ratio in ratios})


def ring_table(middle, gain, rails, vdd):
    """{band: [(vctrl, hertz), ...]} over 0 to VDD.

    middle holds every band's frequency at 0.50 VDD. gain maps a band to its
    frequencies at 0.40 and 0.60 VDD, and rails a band to those at 0 and VDD.
    A band without measured points takes the shape of the nearest band that
    has them, scaled by the ratio of their 0.50 VDD frequencies.
    """
    middle = np.asarray(middle, dtype=float)
    if middle.size != len(BANDS) or not np.all(middle > 0):
        raise FitError(f"every band needs a frequency at 0.50 VDD, not {middle}")
    if not gain or not rails:
        raise FitError("the ring table needs at least one band with gain points and one with rail points")
    table = {}
    for band in BANDS:
        points = {MIDDLE: middle[band]}
        for shares, measured in ((GAIN_SHARES, gain), (RAIL_SHARES, rails)):
            source = min(measured, key=lambda other: (abs(other - band), other))
            scale = middle[band] / middle[source]
            for share, hertz in zip(shares, measured[source]):
                points[share] = hertz * scale
        shares = sorted(points)
        hertz = np.array([points[share] for share in shares])
        if np.any(hertz <= 0) or np.any(np.diff(hertz) <= 0):
            raise FitError(f"band {band} does not rise with vctrl: {dict(zip(shares, hertz))}")
        table[band] = [(share * vdd, float(points[share])) for share in shares]
    return table


def ring_points(corner, runs, name):
    """Ring frequencies of (band, share) runs; runs too slow for RING_STOP are made again with RING_LONG_STOP."""
    found = ring.frequencies(corner, runs, name, stop=RING_STOP)
    slow = [index for index, hertz in enumerate(found) if hertz <= 0]
    if slow:
        found[slow] = ring.frequencies(corner, [runs[index] for index in slow], f"{name}_long", stop=RING_LONG_STOP)
    return found


def settled_points(corner, runs, name, sessions=SETTLED_SESSIONS):
    """Ring frequencies of (band, share) runs read once vreg has settled, in parallel sessions.

    Each session runs in its own subfolder, because a session writes ring<index>.txt where it runs.
    """
    groups = [runs[index::sessions] for index in range(sessions)]

    def session(index):
        part = copy.copy(corner)
        part.folder = corner.folder / f"{name}_{index}"
        part.folder.mkdir(parents=True, exist_ok=True)
        return ring.measure_runs(part, groups[index], name, stop=SETTLED_STOP, start=SETTLED_START)[0]

    with ThreadPoolExecutor(max_workers=sessions) as pool:
        found = list(pool.map(session, [index for index in range(sessions) if groups[index]]))
    frequencies = np.zeros(len(runs))
    for index, values in enumerate(found):
        frequencies[index::sessions] = values
    return frequencies


def measure_ring(corner):
    # Band search needs every band's middle, read early; the lock bands' own points are read again once settled.
    middle = ring_points(corner, [(band, MIDDLE) for band in BANDS], "fit_bands")
    if np.any(middle <= 0):
        raise FitError(f"bands {np.flatnonzero(middle <= 0).tolist()} gave no frequency at 0.50 VDD")
    candidates = lock_bands(middle)
    rail_bands = lock_bands(middle, ratios=(RATIOS[0], RATIOS[-1]))
    runs = [(band, share) for band in candidates for share in (*GAIN_SHARES, MIDDLE)]
    runs += [(band, share) for band in rail_bands for share in RAIL_SHARES]
    found = settled_points(corner, runs, "fit_tuning")
    if np.any(found <= 0):
        raise FitError(f"the ring gave no frequency at {[run for run, hertz in zip(runs, found) if hertz <= 0]}")
    values = dict(zip(runs, found))
    middle = middle.copy()
    for band in candidates:
        middle[band] = values[band, MIDDLE]
    gain = {band: [values[band, share] for share in GAIN_SHARES] for band in candidates}
    rails = {band: [values[band, share] for share in RAIL_SHARES] for band in rail_bands}
    return ring_table(middle, gain, rails, corner.vdd), middle


# PUMP

def bias_lines(corner):
    return ["xbias vdd 0 en vsel1 vsel0 iref ibop vpre bias"]


def pair_edges(skew, index):
    """Rise of up, rise of dn and the common fall of the pulse pair in reference period index."""
    start = PUMP_FIRST + index * PUMP_PERIOD
    fall = start + abs(skew) + PUMP_OVERLAP
    return (start, start + skew, fall) if skew >= 0 else (start - skew, start, fall)


def pump_stop():
    return PUMP_FIRST + len(PUMP_SKEWS) * PUMP_PERIOD


def _pulses(node, spans, inverted=False):
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [f"0 {low}"]
    for rise, fall in spans:
        points += [f"{rise:.6e} {low}", f"{rise + PUMP_EDGE:.6e} {high}", f"{fall:.6e} {high}",
                   f"{fall + PUMP_EDGE:.6e} {low}"]
    return [f"v{node} {node}_drive 0 pwl({' '.join(points)})", f"r{node} {node}_drive {node} {SOURCE_OHMS:g}"]


def pump_deck(corner):
    """The pump with its bias, vctrl held at 0.50 VDD: for each code one overlapping up and dn pair a reference period.

    Both pulses of a pair end PUMP_OVERLAP after the later one starts, as the
    detector's reset ends them, and the earlier one leads by a skew of
    PUMP_SKEWS. Lone pulses would leave the replica loop recovering from
    each, which lock never does. A frozen run gives the leakage and the
    preset levels.
    """
    # Gear, because under trap the held node's current rang from step to step and one run stopped at a pulse edge
    # with too small a time step.
    lines = [corner.preamble("pump currents"), ".option method=gear"]
    lines += [".param code0=0 code1=0 code2=0 frozen=0 select1=0 select0=1", "vdd vdd 0 {vdd}"]
    lines += bias_lines(corner)
    lines += [
        "xcp vdd 0 up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl cp",
        f"vprobe vctrl 0 {{{PUMP_SHARE}*vdd}}",
    ]
    pairs = [pair_edges(skew, index) for index, skew in enumerate(PUMP_SKEWS)]
    up = [(rise, fall) for rise, _, fall in pairs]
    down = [(rise, fall) for _, rise, fall in pairs]
    lines += _pulses("up", up) + _pulses("upb", up, inverted=True)
    lines += _pulses("dn", down) + _pulses("dnb", down, inverted=True)
    lines += _sources({"icp0": "code0", "icp1": "code1", "icp2": "code2", "frz": "frozen", "pre": 0,
                       "en": 1, "vsel1": "select1", "vsel0": "select0"})
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in range(8):
        lines += [f"alterparam code{bit} = {(code >> bit) & 1}" for bit in range(3)]
        lines += ["reset", "save i(vprobe)", f"tran {PUMP_STEP:g} {pump_stop():.6e} 0 {PUMP_STEP:g}",
                  f"wrdata pump{code}.txt i(vprobe)", "destroy all"]
    lines += ["alterparam frozen = 1"]
    for select in range(3):
        lines += [f"alterparam select1 = {select >> 1}",
                  f"alterparam select0 = {select & 1}", "reset", "op",
                  f"print i(vprobe) v(vpre) > frozen{select}.txt", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pair_charges(time, current):
    """Net charge into vctrl over the reference period of each pulse pair, in the order of PUMP_SKEWS."""
    bounds = PUMP_FIRST / 2 + PUMP_PERIOD * np.arange(len(PUMP_SKEWS) + 1)
    try:
        return pump.window_charges(time, current, bounds)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


def pair_currents(skews, charges):
    """Up and down currents from the net charges of overlapping pairs, each skew given with both signs.

    A pair whose up pulse leads by s carries Iup (s + w) - Idn w + Q0, and
    one whose dn pulse leads by s carries Iup w - Idn (s + w) + Q0, with w
    the overlap and Q0 the charge that the switches inject. Their difference
    is (Iup + Idn) s, and the slope of their sum over s is Iup - Idn, so
    neither w nor Q0 enters the currents.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or skews.ndim != 1:
        raise FitError(f"{charges.size} charges for {skews.size} skews")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise FitError("a skew or a charge is not finite")
    magnitudes = np.unique(np.abs(skews))
    if magnitudes.size < 2 or magnitudes[0] <= 0:
        raise FitError(f"the pump fit needs two nonzero skews, not {magnitudes * 1e12} ps")
    ahead, behind = [], []
    for magnitude in magnitudes:
        leading = charges[skews == magnitude]
        lagging = charges[skews == -magnitude]
        if leading.size != 1 or lagging.size != 1:
            raise FitError(f"the skew of {magnitude * 1e12:.0f} ps needs one pair of each sign")
        ahead.append(leading[0])
        behind.append(lagging[0])
    ahead, behind = np.array(ahead), np.array(behind)
    total = float(np.sum((ahead - behind) * magnitudes) / np.sum(magnitudes ** 2))
    difference = float(np.polyfit(magnitudes, ahead + behind, 1)[0])
    return 0.5 * (total + difference), 0.5 * (total - difference)


def pump_figures(pulses):
    """Icp by code and the mismatch of largest magnitude, from (sourced, sunk) for codes 0 to 7."""
    if len(pulses) != 8:
        raise FitError(f"the pump fit needs eight codes, not {len(pulses)}")
    icp, mismatches = [], []
    for code, (sourced, sunk) in enumerate(pulses):
        if not (math.isfinite(sourced) and math.isfinite(sunk)) or sourced <= 0 or sunk <= 0:
            raise FitError(f"code {code} sources {sourced:.3e} A and sinks {sunk:.3e} A")
        nominal = 0.5 * (sourced + sunk)
        icp.append(nominal)
        mismatches.append((sourced - sunk) / nominal)
    return icp, max(mismatches, key=abs)


def read_value(path, name):
    """A value that ngspice's print wrote to path as 'name = number'."""
    if not path.is_file():
        raise FitError(f"{path} was not written")
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE)
    if not found:
        raise FitError(f"{path} holds no {name}")
    try:
        value = float(found.group(1).rstrip(","))
    except ValueError:
        raise FitError(f"{path} gives {name} as {found.group(1)!r}") from None
    if not math.isfinite(value):
        raise FitError(f"{path} gives {name} as a value that is not finite")
    return value


def measure_pump(corner):
    """Pump currents by code, mismatch, leakage while frozen (positive pulls vctrl down) and the preset levels."""
    spice.run(pump_deck(corner), corner.folder, "fit_pump", timeout=TIMEOUT)
    pulses = []
    for code in range(8):
        table = spice.read_table(corner.folder / f"pump{code}.txt", ["i(vprobe)"])
        # the probe's branch current flows from vctrl into the source, which is the pump's output current
        pulses.append(pair_currents(PUMP_SKEWS, pair_charges(table["time"], table["i(vprobe)"])))
    icp, mismatch = pump_figures(pulses)
    leak = -read_value(corner.folder / "frozen0.txt", "i(vprobe)")
    presets = [read_value(corner.folder / f"frozen{select}.txt", "v(vpre)") for select in range(3)]
    return icp, mismatch, leak, presets


# FILTER

def filter_deck(corner):
    """Small-signal impedance of the vctrl node: the filter with the frozen pump and its bias."""
    lines = [corner.preamble("filter impedance")]
    lines += [
        "vdd vdd 0 {vdd}",
        *bias_lines(corner),
        "xcp vdd 0 up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl cp",
        "xlpf vctrl 0 lpf",
        f"vhold hold 0 {{{PUMP_SHARE}*vdd}}",
        f"rhold hold vctrl {BIAS_OHMS:g}",
        "iprobe 0 vctrl dc 0 ac 1",
    ]
    lines += _sources({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "icp2": 0, "icp1": 0, "icp0": 0, "frz": 1, "pre": 0,
                       "en": 1, "vsel1": 0, "vsel0": 1})
    lines += [".control"]
    for index, frequency in enumerate((LOW_FREQUENCY, HIGH_FREQUENCY)):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"print real(v(vctrl)) imag(v(vctrl)) > impedance{index}.txt"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_impedance(path):
    return complex(read_value(path, "real(v(vctrl))"), read_value(path, "imag(v(vctrl))"))


def filter_values(low, high, low_frequency=LOW_FREQUENCY, high_frequency=HIGH_FREQUENCY):
    """R1, C1 and C2 from the node impedance at a frequency near the loop's and one far above it.

    Far above, C2 shorts the node. Near the loop, R1 and C1 are the series
    branch left once C2's admittance is taken away.
    """
    if low == 0 or high == 0:
        raise FitError("an impedance of zero")
    c2 = (1 / high).imag / (2 * math.pi * high_frequency)
    branch = 1 / (1 / low - 2j * math.pi * low_frequency * c2)
    r1 = branch.real
    c1 = -1 / (2 * math.pi * low_frequency * branch.imag) if branch.imag < 0 else float("nan")
    if not all(math.isfinite(value) and value > 0 for value in (r1, c1, c2)):
        raise FitError(f"the impedances {low} and {high} give R1 {r1}, C1 {c1}, C2 {c2}")
    return r1, c1, c2


def measure_filter(corner):
    spice.run(filter_deck(corner), corner.folder, "fit_filter", timeout=TIMEOUT)
    return filter_values(read_impedance(corner.folder / "impedance0.txt"),
                         read_impedance(corner.folder / "impedance1.txt"))


# DETECTOR

def detector_deck(corner):
    """ref and fb rise together with real edges, and the detector drives the pump."""
    period, edge = DETECTOR_PERIOD, DETECTOR_EDGE
    stop = DETECTOR_CYCLES * period
    lines = [corner.preamble("detector reset")]
    lines += [
        "vdd vdd 0 {vdd}",
        *bias_lines(corner),
        "xpfd vdd 0 ref fb rst up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb icp2 icp1 icp0 frz pre vpre iref ibop vctrl cp",
        "xlpf vctrl 0 lpf",
    ]
    for node in ("ref", "fb"):
        lines += [
            f"v{node} {node}_drive 0 pulse(0 {{vdd}} {0.5 * period:g} {edge:g} {edge:g} {0.5 * period - edge:g} "
            f"{period:g})",
            f"r{node} {node}_drive {node} {DETECTOR_OHMS}",
        ]
    # the detector's operating point is no logic state, so it is held in reset for the first edge
    lines += ["vrst rst_drive 0 pwl(0 {vdd} 5n {vdd} 6n 0)", f"rrst rst_drive rst {SOURCE_OHMS:g}"]
    lines += _sources({"icp2": 0, "icp1": 0, "icp0": 0, "frz": 0, "pre": 1, "en": 1, "vsel1": 0,
                       "vsel0": 1})
    lines += [
        ".control",
        "save v(up) v(dn)",
        f"tran {DETECTOR_STEP:g} {stop:g} 0 {DETECTOR_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata detector.txt v(up) v(dn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pulse_widths(time, value, level):
    """Widths of the high pulses that both start and end inside the trace."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def measure_detector(corner):
    """Mean width of the up and down pulses when ref and fb rise together, leaving out each first pulse."""
    spice.run(detector_deck(corner), corner.folder, "fit_detector", timeout=TIMEOUT)
    table = spice.read_table(corner.folder / "detector.txt", ["v(up)", "v(dn)"])
    widths = [pulse_widths(table["time"], table[name], corner.vdd / 2)[1:] for name in ("v(up)", "v(dn)")]
    if any(found.size < DETECTOR_CYCLES - 1 for found in widths):
        raise FitError(f"the detector gave {[found.size + 1 for found in widths]} up and down pulses "
                       f"in {DETECTOR_CYCLES} cycles")
    return float(np.mean(np.concatenate(widths)))


# DIVIDER

def measure_divider(corner, delay=None):
    fmax = divider.highest_frequency(corner, steps=DIVIDER_STEPS)
    if delay is None:
        delay = divider.delay(corner)["retimed"]
    return fmax, delay


# ALL BLOCKS

def fit(corner, log=print, divider_delay=None):
    """Measure every block at the corner and return the model's parameters as a dict for model.write_parameters.

    The ring and the divider are measured in one worker, the pump, the filter and the detector in another; their
    runs write files of their own names. divider_delay, where the bench has run the divider chain at the locked
    rate itself, takes the place of that run.
    """
    def ring_and_divider():
        return measure_ring(corner), measure_divider(corner, divider_delay)

    def pump_filter_detector():
        return measure_pump(corner), measure_filter(corner), measure_detector(corner)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        first = pool.submit(ring_and_divider)
        second = pool.submit(pump_filter_detector)
        (table, middle), (fmax, delay) = first.result()
        (icp, mismatch, leak, presets), (r1, c1, c2), reset = second.result()
    log(f"ring: {', '.join(f'{hertz / 1e9:.3f}' for hertz in middle)} GHz at 0.50 VDD, bands 0 to 15")
    log(f"pump: {', '.join(f'{current * 1e6:.2f}' for current in icp)} uA, mismatch {mismatch * 100:.2f}%, "
        f"leakage {leak * 1e12:.2f} pA, presets {', '.join(f'{volts:.3f}' for volts in presets)} V")
    log(f"filter: R1 {r1 / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    log(f"detector: minimum pulse {reset * 1e12:.0f} ps")
    log(f"divider: counts up to {fmax / 1e9:.3f} GHz, retimed fb {delay * 1e12:.0f} ps after ck")
    return {
        "vdd": corner.vdd,
        "fref": REFERENCE,
        "ring": table,
        "kvdd": None,
        "icp": icp,
        "pump_mismatch": mismatch,
        "pump_leak": leak,
        "r1": r1,
        "c1": c1,
        "c2": c2,
        "pfd_reset": reset,
        "divider_fmax": fmax,
        "divider_delay": delay,
        "vpre": presets,
    }
