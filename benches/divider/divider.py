import os
import sys
from pathlib import Path
from time import monotonic

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import divider, measure, retime, spice  # noqa: E402
from lahfwd.bench import Corner  # noqa: E402

FREQUENCIES = (0.8e9, 1.6e9)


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
    # With the wire loads doubled the specification judges the retiming margin alone (a stretch row);
    # ratios, top frequency and ripple are judged at wire_scale = 1. The doubled-wire run skips their
    # ten minutes, which signoff would otherwise spend before it starts the loop benches.
    # LAHFWD_DIVIDER=all (make crossings) runs every figure at every wire scale.
    if wire_scale() != 1 and os.environ.get("LAHFWD_DIVIDER") != "all":
        print(f"divider bench: wire_scale = {wire_scale():g}, so only the retiming figures are run", file=sys.stderr)
        retiming(corner, figures)
    else:
        counting_and_ripple(corner, figures)
    print(f"divider bench took {monotonic() - started:.0f} s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def counting_and_ripple(corner, figures):
    # RATIOS AT 0.8 AND 1.6 GHZ
    passed_top = False
    try:
        wrong = 0
        for frequency in FREQUENCIES:
            failed, _ = divider.wrong_ratios(corner, frequency, name=f"ratios{frequency / 1e6:.0f}")
            print(f"ratios at {frequency / 1e9:.1f} GHz: wrong {failed or 'none'}", file=sys.stderr)
            wrong += len(failed)
            passed_top = frequency == divider.SEARCH_LOW and not failed
        figures["wrong_ratios"] = wrong
    except measure.MeasureError as error:
        withheld("wrong_ratios", error)

    # HIGHEST FREQUENCY
    tried = []
    try:
        top = divider.highest_frequency(corner, low_passes=passed_top, report=tried)
        figures["f_max_ghz"] = top / 1e9
    except measure.MeasureError as error:
        withheld("f_max_ghz", error)
    for frequency, failed in tried:
        print(f"search at {frequency / 1e9:.4f} GHz: wrong {failed or 'none'}", file=sys.stderr)

    retiming(corner, figures)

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
