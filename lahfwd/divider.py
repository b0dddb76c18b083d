import math

import numpy as np

from lahfwd import measure, spice

CLOCK_OHMS = 50
SOURCE_OHMS = 1e3
VREG_LEVEL = 1.50              # the regulator's design level, which feeds vcobuf's first stage here
EDGE_SHARE = 1 / 6             # ring edges are a large part of its period
SAMPLES = 10                   # largest time step of a counting run, per input period
FINE_SAMPLES = 40              # the same for runs that time edges
JUDGED_PERIODS = 2             # whole output periods from the first regular frame on
START_ALLOWANCE = 8            # input periods beyond one frame before the first terminal count
FEEDBACK_LAG = 4               # input periods that fb may trail d
TOLERANCE = 0.25               # of an input period, on each output period
TIMEOUT = 1200

RATIOS = tuple((program, swallow) for program in (4, 5, 6) for swallow in (0, 1, 2, 3))
LOCKED_RATIO = (6, 0)
LOCKED_FREQUENCY = 1.2e9
LOCKED_NETS = ("ck", "prescaled", "d", "fb_retimed", "fb_bypassed")

SEARCH_RATIOS = tuple((program, swallow) for program in (4, 5, 6) for swallow in (0, 3))
SEARCH_LOW = 1.6e9
SEARCH_HIGH = 4.0e9
SEARCH_STEPS = 4               # 150 MHz

# Top-level route capacitors of the divider nets, as in the lahfwd wiring
ROUTES = {"ck": "10f", "prescaled": "5f", "mc": "5f", "d": "5f", "fb": "10f", "ckout": "5f"}
OUTPUT_GATE_INPUT = "15f"
# The detector's fb pin is one small gate pair. A capacitor stands in for it, because the whole
# detector, idle in reset, doubled the run time.
DETECTOR_INPUT = "5f"

# CLOCK EDGES AT THE DIVIDER'S PINS
EDGE_PERIODS = 12
EDGE_START = 6                 # periods from the start of the run
EDGE_STEP = 1e-12
EDGE_LOW, EDGE_HIGH = 0.1, 0.9 # of VDD

RIPPLE = 20e-3
RIPPLE_FREQUENCY = 1e6
RIPPLE_STOP = 0.5 / RIPPLE_FREQUENCY + 30e-9   # crest to trough
QUIET_START = 15e-9            # past the edges that the start from zero gives
QUIET_STOP = 100e-9


def ratio(program, swallow):
    return 4 * program + swallow


# NETLIST

def source(node, level):
    """A static input at level times vdd through its source impedance."""
    return [f"v{node} {node}_drive 0 {{{level}*vdd}}", f"r{node} {node}_drive {node} {SOURCE_OHMS:g}"]


def buffer_supply():
    """vcobuf's first stage from its own source at the regulator's design level, since this bench runs no ring."""
    return [f".param vreg_level={VREG_LEVEL}", "vreg vreg 0 {vreg_level}"]


def clock():
    """A ring-like clock of the period parameter through 50 Ohm into vcobuf, which runs from the quiet supply.

    The clock swings to the regulator's level, as the ring does.
    """
    edge = f"{{{EDGE_SHARE:.6f}*period}}"
    width = f"{{(0.5-{EDGE_SHARE:.6f})*period}}"
    return [
        *buffer_supply(),
        f"vclock clock_drive 0 pulse(0 {{vreg_level}} 0 {edge} {edge} {width} {{period}})",
        f"rclock clock_drive clock_in {CLOCK_OHMS}",
        "xbuf vdd vreg 0 clock_in ck ckout vcobuf",
        f"cgate ckout 0 {OUTPUT_GATE_INPUT}",
    ]


def chain(supply, bypass):
    """Prescaler, counters and retiming flop on supply, with the detector's input as the load of fb."""
    lines = clock()
    lines += [
        f"xpresc {supply} 0 ck mc prescaled presc",
        f"xcounter {supply} 0 prescaled p2 p1 p0 s1 s0 mc d counter",
        f"xretime {supply} 0 d ck {bypass} fb retime",
        f"cdetector fb 0 {DETECTOR_INPUT}",
    ]
    lines += [f"cw_{net} {net} 0 {{wire_scale*{value}}}" for net, value in ROUTES.items()]
    return lines


def static_inputs(program, swallow):
    lines = []
    for bit in range(3):
        lines += source(f"p{bit}", f"divider_p{bit}")
    for bit in range(2):
        lines += source(f"s{bit}", f"divider_s{bit}")
    lines += source("retimed", 0) + source("bypassed", 1)
    params = " ".join(f"divider_{name}={level}" for name, level in _levels(program, swallow).items())
    return [f".param {params}", *lines]


def _levels(program, swallow):
    levels = {f"p{bit}": (program >> bit) & 1 for bit in range(3)}
    levels.update({f"s{bit}": (swallow >> bit) & 1 for bit in range(2)})
    return levels


# RATIO RUNS

RATIO_SIGNALS = ["v(ck)", "v(prescaled)", "v(d)", "v(fb)"]


class ShortWindow(measure.MeasureError):
    """A run with too few output edges to show its first regular frame and the periods after it."""


def latest_start(count):
    """Input periods from the start of a run to the latest first terminal count of any start state, on d or fb."""
    return count + START_ALLOWANCE + FEEDBACK_LAG


def ratio_stop(frequency, program, swallow):
    """Room for the latest start and JUDGED_PERIODS frames after it, with one input period to spare."""
    count = ratio(program, swallow)
    return (latest_start(count) + JUDGED_PERIODS * count + 1) / frequency


def ratio_deck(corner, runs, name):
    """One ngspice session of the retimed chain with one transient for each (P, S, input frequency) of runs."""
    program, swallow, frequency = runs[0]
    lines = [corner.preamble("ratio runs")]
    lines += [f".param period={1 / frequency:.6e}", "vdd vdd 0 {vdd}"]
    lines += static_inputs(program, swallow) + chain("vdd", "retimed")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (program, swallow, frequency) in enumerate(runs):
        step = 1 / frequency / SAMPLES
        lines.append(f"alterparam period = {1 / frequency:.6e}")
        lines += [f"alterparam divider_{bit} = {level}" for bit, level in _levels(program, swallow).items()]
        lines += [
            "reset",
            "save " + " ".join(RATIO_SIGNALS),
            f"tran {step:.4e} {ratio_stop(frequency, program, swallow):.6e} 0 {step:.4e} uic",
            f"wrdata {name}_{index}.txt " + " ".join(RATIO_SIGNALS),
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def wrong_periods(edges, period, count):
    """Output periods that are not count input periods, judged from the first regular frame on.

    Edges are times from the start of the run. Any start state reaches the
    frame at its first terminal count, which comes by latest_start(count)
    input periods, so the first regular frame must begin by then. Edges before it, including those of the
    start from zero, are not judged. Where no regular frame begins by then,
    every wrong period that ends after that moment counts, and at least one.
    Too few edges to judge JUDGED_PERIODS periods raise ShortWindow: the run
    shows neither a miscount nor a correct count.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the output edges are not a rising list of finite times")
    if not (period > 0 and count > 0):
        raise measure.MeasureError("period and count must be positive")
    regular = np.abs(np.diff(edges) / period - count) <= TOLERANCE
    latest = latest_start(count) * period
    first = np.flatnonzero(regular & (edges[:-1] <= latest))
    if first.size:
        judged = regular[first[0]:]
    else:
        ending = regular[edges[1:] > latest]
        if ending.size:
            return max(1, int(np.count_nonzero(~ending)))
        judged = ending
    if judged.size < JUDGED_PERIODS:
        raise ShortWindow(f"{edges.size} edges give {judged.size} periods from the first regular frame on, "
                          f"not {JUDGED_PERIODS}")
    return int(np.count_nonzero(~judged))


def ratio_results(corner, runs, name):
    """({(P, S): wrong periods of d or fb}, {(P, S): why the run could not be judged}) of one session of runs.

    A ratio appears in exactly one of the two.
    """
    spice.run(ratio_deck(corner, runs, name), corner.folder, name, timeout=TIMEOUT)
    half = corner.vdd / 2
    results, short = {}, {}
    for index, (program, swallow, frequency) in enumerate(runs):
        table = spice.read_table(corner.folder / f"{name}_{index}.txt", RATIO_SIGNALS)
        time, period = table["time"], 1 / frequency
        clock_edges = measure.crossings(time, table["v(ck)"], half, "rise")
        if abs(np.median(measure.periods(clock_edges)) - period) > 0.01 * period:
            raise measure.MeasureError(f"ck does not run at {frequency / 1e9:.3f} GHz")
        wrong = []
        try:
            for signal in ("v(d)", "v(fb)"):
                rises = measure.crossings(time, table[signal], half, "rise")
                wrong.append(wrong_periods(rises, period, ratio(program, swallow)))
        except ShortWindow as error:
            short[(program, swallow)] = f"{signal[2:-1]}: {error}"
            continue
        results[(program, swallow)] = max(wrong)
    return results, short


def wrong_ratios(corner, frequency, name="ratios"):
    """(N of the ratios of RATIOS that count wrong at frequency, {N: why that run could not be judged})."""
    results, short = ratio_results(corner, [(*pair, frequency) for pair in RATIOS], name)
    wrong = sorted(ratio(*pair) for pair, periods in results.items() if periods)
    return wrong, {ratio(*pair): reason for pair, reason in short.items()}


# CLOCK EDGES

def edge_deck(corner):
    """The retimed chain at the locked rate, N = 24, on a fine time step, so that ck's edges can be timed at the
    prescaler's and retiming flop's clock pins with their own loads."""
    period = 1 / LOCKED_FREQUENCY
    lines = [corner.preamble("clock edges")]
    lines += [f".param period={period:.6e}", "vdd vdd 0 {vdd}"]
    lines += static_inputs(*LOCKED_RATIO) + chain("vdd", "retimed")
    lines += [
        ".control",
        "save v(ck)",
        f"tran {EDGE_STEP:.4e} {EDGE_PERIODS * period:.6e} 0 {EDGE_STEP:.4e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata edges.txt v(ck)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def edge_times(time, value, vdd, start):
    """(rise times, fall times) in s of every edge after start, from EDGE_LOW to EDGE_HIGH of vdd and back.

    An edge that leaves one level and comes back before it reaches the other
    fails, since it is not a rail-to-rail edge.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise measure.MeasureError(f"vdd must be positive, not {vdd!r}")
    time, value = measure._trace(time, value)
    inside = time >= start
    time, value = time[inside], value[inside]
    found = []
    for direction, first, second in (("rise", EDGE_LOW, EDGE_HIGH), ("fall", EDGE_HIGH, EDGE_LOW)):
        starts = measure.crossings(time, value, first * vdd, direction)
        ends = measure.crossings(time, value, second * vdd, direction)
        if starts.size < 3:
            raise measure.MeasureError(f"ck gave {starts.size} {direction} edges after {start * 1e9:g} ns, not three")
        place = np.searchsorted(ends, starts)
        if np.any(place >= ends.size):
            starts = starts[place < ends.size]
            place = place[place < ends.size]
        durations = ends[place] - starts
        following = np.append(starts[1:], np.inf)
        if np.any(ends[place] > following):
            raise measure.MeasureError(f"a ck {direction} edge turned back before it reached the far level")
        found.append(durations)
    return tuple(found)


def clock_edges(corner, name="edges"):
    """(slowest rise, slowest fall) in s of ck at the divider's clock pins at the locked rate."""
    spice.run(edge_deck(corner), corner.folder, name, timeout=TIMEOUT)
    table = spice.read_table(corner.folder / "edges.txt", ["v(ck)"])
    rises, falls = edge_times(table["time"], table["v(ck)"], corner.vdd, EDGE_START / LOCKED_FREQUENCY)
    return float(np.max(rises)), float(np.max(falls))


# HIGHEST FREQUENCY

def _counts(corner, runs, name, tried):
    """{(P, S): whether it counts correctly} for one session of runs; a run too short to judge does not count."""
    results, short = ratio_results(corner, runs, name)
    outcome = {}
    for program, swallow, frequency in runs:
        pair = (program, swallow)
        if pair in short:
            verdict = f"too few edges ({short[pair]})"
        else:
            verdict = "wrong" if results[pair] else "counts"
        tried.append((ratio(*pair), frequency, verdict))
        outcome[pair] = verdict == "counts"
    return outcome


def highest_frequencies(corner, ratios=SEARCH_RATIOS, low=SEARCH_LOW, high=SEARCH_HIGH, steps=SEARCH_STEPS,
                        low_passes=(), report=None):
    """{(P, S): highest input frequency in Hz at which that ratio counts correctly}, low by up to (high - low) / 2**steps.

    Each ratio is bisected on its own, and each step runs every ratio at its
    own frequency in one ngspice session. The ratios of low_passes have been
    shown to count at low; the others run there first, and one that fails
    there raises measure.MeasureError. The search assumes that the passing
    frequencies form one range from low up. report, a list, receives
    (N, frequency, verdict) for every run.
    """
    if not (0 < low < high and steps >= 1):
        raise measure.MeasureError("the search needs 0 < low < high and at least one step")
    tried = report if report is not None else []
    unproven = [pair for pair in ratios if pair not in low_passes]
    if unproven:
        outcome = _counts(corner, [(*pair, low) for pair in unproven], "search_low", tried)
        if failed := [ratio(*pair) for pair, counts in outcome.items() if not counts]:
            raise measure.MeasureError(f"N = {failed} fail already at {low / 1e9:.3f} GHz, the bottom of the search")
    bounds = {pair: [low, high] for pair in ratios}
    for index in range(steps):
        middles = {pair: 0.5 * (bottom + top) for pair, (bottom, top) in bounds.items()}
        outcome = _counts(corner, [(*pair, middles[pair]) for pair in ratios], f"search{index}", tried)
        for pair, counts in outcome.items():
            bounds[pair][0 if counts else 1] = middles[pair]
    return {pair: bottom for pair, (bottom, _) in bounds.items()}


def highest_frequency(corner, ratios=SEARCH_RATIOS, low=SEARCH_LOW, high=SEARCH_HIGH, steps=SEARCH_STEPS, report=None):
    """The least of highest_frequencies over ratios, on the same grid, from a joint bisection.

    At each frequency the ratios run one session each, the last one to fail
    first, and the first failure ends that frequency, so a failing step costs
    about one run. low is run only where nothing above it passes, because the
    search assumes that the passing frequencies form one range from low up.
    """
    if not (0 < low < high and steps >= 1):
        raise measure.MeasureError("the search needs 0 < low < high and at least one step")
    tried = report if report is not None else []
    order = list(ratios)

    def passes(frequency):
        for pair in list(order):
            if not _counts(corner, [(*pair, frequency)], f"search{len(tried)}", tried)[pair]:
                order.remove(pair)
                order.insert(0, pair)
                return False
        return True

    bottom, top = low, high
    for _ in range(steps):
        middle = 0.5 * (bottom + top)
        if passes(middle):
            bottom = middle
        else:
            top = middle
    if bottom == low and not passes(low):
        raise measure.MeasureError(f"the divider fails already at {low / 1e9:.3f} GHz, the bottom of the search")
    return bottom


# LOCKED RATE

def locked_deck(corner, stop, ripple):
    """The chain at 1.2 GHz, N = 24, with d into two retiming cells, one retimed and one bypassed.

    The prescaler, counters and both retiming cells run from vdd_divider,
    which starts at the crest of its ripple. The clock buffer stays on the
    quiet supply, so the clock edges do not move. The second retiming cell
    adds one flop input to the load of d.
    """
    period = 1 / LOCKED_FREQUENCY
    lines = [corner.preamble("locked rate, retimed and bypassed")]
    lines += [
        f".param period={period:.6e}",
        "vdd vdd 0 {vdd}",
        f"vdd_divider vdd_divider 0 sin({{vdd}} {ripple:g} {RIPPLE_FREQUENCY:g} 0 0 90)",
    ]
    lines += static_inputs(*LOCKED_RATIO) + clock()
    lines += [
        "xpresc vdd_divider 0 ck mc prescaled presc",
        "xcounter vdd_divider 0 prescaled p2 p1 p0 s1 s0 mc d counter",
    ]
    for mode in ("retimed", "bypassed"):
        lines += [
            f"xretime_{mode} vdd_divider 0 d ck {mode} fb_{mode} retime",
            f"cdetector_{mode} fb_{mode} 0 {DETECTOR_INPUT}",
            f"cw_fb_{mode} fb_{mode} 0 {{wire_scale*{ROUTES['fb']}}}",
        ]
    lines += [f"cw_{net} {net} 0 {{wire_scale*{value}}}" for net, value in ROUTES.items() if net != "fb"]
    step = period / FINE_SAMPLES
    lines += [
        ".control",
        "save " + " ".join(f"v({net})" for net in LOCKED_NETS),
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata locked.txt " + " ".join(f"v({net})" for net in LOCKED_NETS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _edges(table, names, half):
    return {(name, direction): measure.crossings(table["time"], table[f"v({net})"], half, direction)
            for name, net in names.items() for direction in ("rise", "fall")}


def locked_edges(corner, stop, ripple):
    """{(net, "rise" or "fall"): crossing times at half supply} of a locked-rate run of both cells."""
    spice.run(locked_deck(corner, stop, ripple), corner.folder, "locked", timeout=TIMEOUT)
    table = spice.read_table(corner.folder / "locked.txt", [f"v({net})" for net in LOCKED_NETS])
    return _edges(table, {net: net for net in LOCKED_NETS}, corner.vdd / 2)


def retimed_edges(corner, name="locked_retimed"):
    """The same for the retimed chain alone at the locked rate, with its own loads and a steady supply."""
    spice.run(ratio_deck(corner, [(*LOCKED_RATIO, LOCKED_FREQUENCY)], name), corner.folder, name, timeout=TIMEOUT)
    table = spice.read_table(corner.folder / f"{name}_0.txt", RATIO_SIGNALS)
    names = {"ck": "ck", "prescaled": "prescaled", "d": "d", "fb_retimed": "fb"}
    return _edges(table, names, corner.vdd / 2)


def preceding(edges, moments):
    """For each moment, the latest edge before it."""
    edges = np.asarray(edges, dtype=float)
    place = np.searchsorted(edges, moments) - 1
    if np.any(place < 0):
        raise measure.MeasureError("a moment comes before the first edge")
    return edges[place]


def launching_edges(clock, prescaled, data):
    """The ck rise that launched each data transition: the one before the prescaler rise before it."""
    return preceding(clock, preceding(prescaled, data))


def _after(edges, start, name):
    kept = edges[edges >= start]
    if kept.size < 2:
        raise measure.MeasureError(f"{name} gave fewer than two edges after {start * 1e9:.0f} ns")
    return kept


def data_transitions(edges, start):
    return _after(np.sort(np.concatenate([edges["d", "rise"], edges["d", "fall"]])), start, "d")


def arrivals(edges, start):
    """Time from the launching ck edge to each d transition after start."""
    data = data_transitions(edges, start)
    return data - launching_edges(edges["ck", "rise"], edges["prescaled", "rise"], data)


def retimed_delay(edges, start):
    """Mean time from the ck rise that samples d to the retimed fb rise."""
    rises = _after(edges["fb_retimed", "rise"], start, "the retimed fb")
    return float(np.mean(rises - preceding(edges["ck", "rise"], rises)))


def bypassed_delay(edges, start):
    """Mean time from the ck rise that launches d to the bypassed fb rise."""
    rises = _after(edges["fb_bypassed", "rise"], start, "the bypassed fb")
    launched = launching_edges(edges["ck", "rise"], edges["prescaled", "rise"], preceding(edges["d", "rise"], rises))
    return float(np.mean(rises - launched))


def retime_margin(edges, start, setup, hold):
    """Least clearance in s of the d transitions after start from the retiming flop's window."""
    return measure.window_margin(data_transitions(edges, start), edges["ck", "rise"], setup, hold)


def delay(corner):
    """{"retimed": s, "bypassed": s}: the rise of fb at 1.2 GHz, N = 24, at a steady supply.

    Retimed, from the ck edge that samples d. Bypassed, from the ck edge that
    launches d, found through the prescaler's rise before it. Edges at half
    supply, ck at the divider's clock pin.
    """
    edges = locked_edges(corner, QUIET_STOP, 0.0)
    return {"retimed": retimed_delay(edges, QUIET_START), "bypassed": bypassed_delay(edges, QUIET_START)}


# SUPPLY RIPPLE

def ripple_supply(moments, amplitude=RIPPLE):
    """The supply's departure from vdd at each moment in the locked run, which starts at the ripple's crest."""
    return amplitude * np.cos(2 * math.pi * RIPPLE_FREQUENCY * np.asarray(moments, dtype=float))


def supply_sensitivity(edges, supply, count_period):
    """Slope in s/V of the edges' departure from a steady count_period grid against the supply at each edge.

    A least-squares line, so a steady delay drops out. Edges must follow
    each other by one count_period.
    """
    edges = np.asarray(edges, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if edges.shape != supply.shape or edges.ndim != 1:
        raise measure.MeasureError("edges and supply differ in shape")
    if edges.size < 4:
        raise measure.MeasureError(f"{edges.size} edges are too few for a supply fit")
    if not (count_period > 0 and np.all(np.isfinite(edges)) and np.all(np.isfinite(supply))):
        raise measure.MeasureError("the output period must be positive and the edges and supply finite")
    index = np.round((edges - edges[0]) / count_period)
    if np.any(np.diff(index) != 1):
        raise measure.MeasureError("the output skipped or added an edge")
    if np.ptp(supply) <= 0:
        raise measure.MeasureError("the supply does not move over the edges")
    departure = edges - edges[0] - index * count_period
    slope, _ = np.polyfit(supply, departure, 1)
    return float(slope)


def ripple_shifts(edges, start):
    """Peak-to-peak shift in s of the retimed and bypassed fb rises under the ripple, after start."""
    count_period = ratio(*LOCKED_RATIO) / LOCKED_FREQUENCY
    shifts = {}
    for mode in ("retimed", "bypassed"):
        rises = edges[f"fb_{mode}", "rise"]
        rises = rises[rises >= start]
        slope = supply_sensitivity(rises, ripple_supply(rises), count_period)
        shifts[mode] = abs(slope) * 2 * RIPPLE
    return shifts
