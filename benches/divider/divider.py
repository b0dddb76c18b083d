import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import divider, measure, retime, spice  # noqa: E402
from lahfwd.bench import Corner  # noqa: E402

FREQUENCIES = (0.8e9, 1.6e9)
WORKERS = 2
ORDER = (
    "wrong_ratios", "f_max_ghz",
    *(f"f_max_p{program}_s{swallow}_ghz" for program, swallow in divider.SEARCH_RATIOS),
    "retime_margin_ps", "retime_setup_ps", "retime_hold_ps", "d_arrival_max_ps", "d_arrival_min_ps", "delay_retimed_ps",
    "ripple_shift_retimed_ps", "ripple_shift_bypassed_ps", "ripple_ratio", "ck_rise_ps", "ck_fall_ps",
)


def withheld(name, error):
    print(f"divider bench: {name} withheld: {error}", file=sys.stderr)


def wire_scale():
    text = os.environ.get("SIGNOFF_WIRE_SCALE", "1")
    try:
        return float(text)
    except ValueError:
        raise spice.SimulationError(f"SIGNOFF_WIRE_SCALE is {text!r}, not a number") from None


def main():
    corner = Corner("divider")
    started = monotonic()
    figures = {}
    # With the wire loads doubled the specification judges the retiming margin alone (a stretch row), and at
    # wire_scale = 1 it judges ratios and ripple but no retiming figure. Each run is left to the wire scale whose
    # rows need it, and the two chains of runs go to two workers.
    # LAHFWD_DIVIDER=all (make crossings) runs every figure at every wire scale.
    everything = os.environ.get("LAHFWD_DIVIDER") == "all"
    if wire_scale() != 1 and not everything:
        print(f"divider bench: wire_scale = {wire_scale():g}, so only the retiming figures are run", file=sys.stderr)
        retiming(corner, figures)
    else:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            counting = pool.submit(counting_and_search, corner, figures)
            slow = pool.submit(slow_ratios_and_ripple, corner, figures, everything)
            counting.result()
            slow.result()
        wrong = [figures.pop(f"wrong_at_{frequency / 1e6:.0f}", None) for frequency in FREQUENCIES]
        if None not in wrong:
            figures["wrong_ratios"] = sum(wrong)
    print(f"divider bench took {monotonic() - started:.0f} s", file=sys.stderr)
    for name in ORDER:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")


def ratios(corner, frequency, figures):
    """Judge every ratio at one frequency, and return the N that counted correctly there."""
    try:
        wrong, short = divider.wrong_ratios(corner, frequency, name=f"ratios{frequency / 1e6:.0f}")
    except measure.MeasureError as error:
        withheld("wrong_ratios", f"at {frequency / 1e9:.1f} GHz, {error}")
        return set()
    print(f"ratios at {frequency / 1e9:.1f} GHz: wrong {wrong or 'none'}", file=sys.stderr)
    for count, reason in short.items():
        withheld("wrong_ratios", f"N = {count} at {frequency / 1e9:.1f} GHz has too few edges to judge, {reason}")
    if not short:
        figures[f"wrong_at_{frequency / 1e6:.0f}"] = len(wrong)
    return {divider.ratio(*pair) for pair in divider.RATIOS} - set(wrong) - set(short)


def counting_and_search(corner, figures):
    # CLOCK EDGES AT THE LOCKED RATE
    try:
        rise, fall = divider.clock_edges(corner)
        figures["ck_rise_ps"], figures["ck_fall_ps"] = rise * 1e12, fall * 1e12
    except measure.MeasureError as error:
        withheld("ck_rise_ps", error)

    # RATIOS AT 1.6 GHZ
    counted = ratios(corner, divider.SEARCH_LOW, figures)

    # HIGHEST FREQUENCY OF EVERY P AT S = 0 AND 3
    tried = []
    try:
        bottom = [pair for pair in divider.SEARCH_RATIOS if divider.ratio(*pair) in counted]
        tops = divider.highest_frequencies(corner, low_passes=bottom, report=tried)
    except measure.MeasureError as error:
        withheld("f_max_ghz", error)
        tops = {}
    for count, frequency, verdict in tried:
        print(f"search, N = {count} at {frequency / 1e9:.4f} GHz: {verdict}", file=sys.stderr)
    for (program, swallow), top in tops.items():
        figures[f"f_max_p{program}_s{swallow}_ghz"] = top / 1e9
    if tops:
        figures["f_max_ghz"] = min(tops.values()) / 1e9


def slow_ratios_and_ripple(corner, figures, everything):
    # RATIOS AT 0.8 GHZ
    ratios(corner, FREQUENCIES[0], figures)

    # SUPPLY RIPPLE
    try:
        edges = divider.locked_edges(corner, divider.RIPPLE_STOP, divider.RIPPLE)
        shifts = divider.ripple_shifts(edges, divider.QUIET_START)
        figures["ripple_shift_retimed_ps"] = shifts["retimed"] * 1e12
        figures["ripple_shift_bypassed_ps"] = shifts["bypassed"] * 1e12
        if shifts["bypassed"] <= 0:
            raise measure.MeasureError("the bypassed fb did not move with the supply")
        figures["ripple_ratio"] = shifts["retimed"] / shifts["bypassed"]
    except measure.MeasureError as error:
        withheld("ripple_ratio", error)

    if everything:
        retiming(corner, figures)


def retiming(corner, figures):
    # RETIMING WINDOW AT THE LOCKED RATE
    try:
        setup, hold = retime.window(corner, 1 / divider.LOCKED_FREQUENCY)
        edges = divider.retimed_edges(corner)
        arrivals = divider.arrivals(edges, divider.QUIET_START)
        figures["retime_margin_ps"] = divider.retime_margin(edges, divider.QUIET_START, setup, hold) * 1e12
        figures["retime_setup_ps"] = setup * 1e12
        figures["retime_hold_ps"] = hold * 1e12
        figures["d_arrival_max_ps"] = max(arrivals) * 1e12
        figures["d_arrival_min_ps"] = min(arrivals) * 1e12
        figures["delay_retimed_ps"] = divider.retimed_delay(edges, divider.QUIET_START) * 1e12
    except measure.MeasureError as error:
        withheld("retime_margin_ps", error)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"divider bench: {error}", file=sys.stderr)
        sys.exit(1)
