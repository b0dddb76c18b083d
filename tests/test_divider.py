import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import divider, spice
from lahfwd.measure import MeasureError

PERIOD = 1 / 1.6e9


class FakeCorner:
    def __init__(self, folder, vdd=1.8):
        self.folder = Path(folder)
        self.vdd = vdd

    def preamble(self, title):
        return f"lahfwd divider bench, {title}, test"


def grid(count, frames, start=3e-9, period=PERIOD):
    return start + np.arange(frames) * count * period


# RATIOS

@pytest.mark.parametrize("program, swallow, count", [(4, 0, 16), (4, 3, 19), (5, 1, 21), (6, 2, 26), (6, 3, 27)])
def test_ratio_is_four_p_plus_s(program, swallow, count):
    assert divider.ratio(program, swallow) == count


def test_ratio_list_spans_16_to_27_once():
    assert sorted(divider.ratio(*pair) for pair in divider.RATIOS) == list(range(16, 28))


def test_correct_periods_are_not_wrong():
    assert divider.wrong_periods(grid(24, 4), PERIOD, 24, 0) == 0


@pytest.mark.parametrize("count, actual", [(24, 25), (24, 23), (24, 12), (12, 24), (16, 20)])
def test_periods_off_by_a_cycle_or_a_factor_are_wrong(count, actual):
    assert divider.wrong_periods(grid(actual, 4), PERIOD, count, 0) == 3


def test_one_bad_period_among_good_ones():
    edges = np.concatenate([grid(24, 3), grid(24, 2, start=3e-9 + (2 * 24 + 25) * PERIOD)])
    assert divider.wrong_periods(edges, PERIOD, 24, 0) == 1


def test_edges_before_settle_are_left_out():
    edges = np.concatenate([[5 * PERIOD], grid(24, 3, start=24.4 * PERIOD)])
    assert divider.wrong_periods(edges, PERIOD, 24, 12 * PERIOD) == 0
    assert divider.wrong_periods(edges, PERIOD, 24, 0) == 1


def test_quarter_period_tolerance():
    edges = grid(24, 3) + np.array([0, 0.2, 0]) * PERIOD
    assert divider.wrong_periods(edges, PERIOD, 24, 0) == 0
    edges = grid(24, 3) + np.array([0, 0.3, 0]) * PERIOD
    assert divider.wrong_periods(edges, PERIOD, 24, 0) == 2


@pytest.mark.parametrize("edges", [[], [5e-9], grid(24, 2)])
def test_stalled_or_short_output_counts_every_missing_period(edges):
    missing = divider.COUNTED_FRAMES - max(0, len(edges) - 1)
    assert divider.wrong_periods(edges, PERIOD, 24, 0) == missing


@pytest.mark.parametrize("edges", [[1e-9, np.nan, 3e-9], [3e-9, 2e-9, 4e-9], [[1e-9, 2e-9]]])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        divider.wrong_periods(edges, PERIOD, 24, 0)


def test_deck_sets_each_ratio_bit_by_bit(tmp_path):
    deck = divider.ratio_deck(FakeCorner(tmp_path), 1.6e9, [(6, 1), (5, 2)], "ratios")
    control = deck[deck.index(".control"):]
    first, second = control.split("reset")[:2]
    assert "divider_p2 = 1" in first and "divider_p1 = 1" in first and "divider_p0 = 0" in first
    assert "divider_s1 = 0" in first and "divider_s0 = 1" in first
    assert "divider_p2 = 1" in second and "divider_p1 = 0" in second and "divider_p0 = 1" in second
    assert "divider_s1 = 1" in second and "divider_s0 = 0" in second
    assert control.count("tran ") == 2 and control.count(" uic") == 2


def test_clock_runs_through_fifty_ohms_and_inputs_through_a_kilohm(tmp_path):
    deck = divider.ratio_deck(FakeCorner(tmp_path), 0.8e9, [(4, 0)], "ratios")
    assert "rclock clock_drive clock_in 50\n" in deck and "xpresc vdd 0 ck mc prescaled presc" in deck
    assert "rp2 p2_drive p2 1000\n" in deck and "rs0 s0_drive s0 1000\n" in deck
    assert ".param period=1.250000e-09" in deck


def _table(path, time, columns):
    header = "time " + " ".join(name for name, _ in columns)
    rows = [" ".join(f"{value:.6e}" for value in (moment, *(trace[index] for _, trace in columns)))
            for index, moment in enumerate(time)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def _square(time, period, delay=0.0, vdd=1.8):
    return vdd * (np.mod((time - delay) / period, 1.0) < 0.5)


def _columns(time, period, d, fb, clock_period=None):
    clock_period = clock_period or period
    prescaled = _square(time, 4 * clock_period, 0.2 * period)
    return (time, [("v(ck)", _square(time, clock_period)), ("v(prescaled)", prescaled), ("v(d)", d), ("v(fb)", fb)])


def _fake_run(tables):
    def run(deck_text, folder, name, timeout):
        for index, columns in enumerate(tables):
            if columns is not None:
                _table(Path(folder) / f"{name}_{index}.txt", *columns)
        return "", 0.0, 0.0
    return run


def test_ratio_results_reads_each_run(tmp_path, monkeypatch):
    period = 1 / 1.6e9
    time = np.arange(0, 90 * period, period / 20)
    by19, by20 = _square(time, 19 * period, 0.3 * period), _square(time, 20 * period, 0.3 * period)
    tables = [_columns(time, period, by19, by19), _columns(time, period, by20, by20)]
    monkeypatch.setattr(spice, "run", _fake_run(tables))
    assert divider.ratio_results(FakeCorner(tmp_path), 1.6e9, [(4, 3), (5, 0)], "ratios") == {(4, 3): 0, (5, 0): 0}
    results = divider.ratio_results(FakeCorner(tmp_path), 1.6e9, [(5, 0), (4, 3)], "ratios")
    assert results[(5, 0)] > 0 and results[(4, 3)] > 0


def test_fb_alone_wrong_makes_the_ratio_wrong(tmp_path, monkeypatch):
    period = 1 / 1.6e9
    time = np.arange(0, 90 * period, period / 20)
    by19, by20 = _square(time, 19 * period, 0.3 * period), _square(time, 20 * period, 0.3 * period)
    for d, fb in ((by19, by20), (by20, by19)):
        monkeypatch.setattr(spice, "run", _fake_run([_columns(time, period, d, fb)]))
        assert divider.ratio_results(FakeCorner(tmp_path), 1.6e9, [(4, 3)], "ratios")[(4, 3)] == 3


def test_clock_at_the_wrong_rate_fails(tmp_path, monkeypatch):
    period = 1 / 1.6e9
    time = np.arange(0, 90 * period, period / 20)
    fb = _square(time, 16 * period)
    monkeypatch.setattr(spice, "run", _fake_run([_columns(time, period, fb, fb, clock_period=2 * period)]))
    with pytest.raises(MeasureError):
        divider.ratio_results(FakeCorner(tmp_path), 1.6e9, [(4, 0)], "ratios")


def test_missing_or_garbled_run_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", _fake_run([None]))
    with pytest.raises(spice.SimulationError):
        divider.ratio_results(FakeCorner(tmp_path), 1.6e9, [(4, 0)], "ratios")
    (tmp_path / "garbled_0.txt").write_text("time v(ck) v(prescaled) v(d) v(fb)\n0 0 0 0\n")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", 0.0, 0.0))
    with pytest.raises(spice.SimulationError):
        divider.ratio_results(FakeCorner(tmp_path), 1.6e9, [(4, 0)], "garbled")


# SEARCH

def test_bisection_finds_the_edge_from_below():
    calls = []

    def passes(frequency):
        calls.append(frequency)
        return frequency <= 2.345e9

    found = divider.bisect(passes, 1.6e9, 4.0e9, 6)
    assert 2.345e9 - 2.4e9 / 64 < found <= 2.345e9
    assert calls[0] == 1.6e9 and len(calls) == 7


def test_bisection_passing_everywhere_ends_one_step_short():
    assert divider.bisect(lambda frequency: True, 1.6e9, 4.0e9, 6) == pytest.approx(4.0e9 - 2.4e9 / 64)


def test_bisection_fails_when_the_bottom_fails():
    with pytest.raises(MeasureError):
        divider.bisect(lambda frequency: frequency < 1e9, 1.6e9, 4.0e9, 6)


def test_highest_frequency_skips_a_known_bottom(tmp_path, monkeypatch):
    asked = []

    def results(corner, frequency, ratios, name):
        asked.append(frequency)
        return {pair: int(frequency > 2.5e9) for pair in ratios}

    monkeypatch.setattr(divider, "ratio_results", results)
    report = []
    found = divider.highest_frequency(FakeCorner(tmp_path), low_passes=True, report=report)
    assert 2.5e9 - 2.4e9 / 64 < found <= 2.5e9
    assert 1.6e9 not in asked and len(asked) == divider.SEARCH_STEPS
    assert report[0] == (2.8e9, [16, 19])


# LOCKED RATE

def _locked_edges(retimed_delay, bypassed_delay, arrival, frames=5, period=1 / 1.2e9, count=24):
    """Synthetic edges of the locked run: d rises at frame starts and falls four clocks later."""
    clock = np.arange(0, frames * count + 10) * period
    prescaled = clock[::4] + 150e-12
    launch = clock[count::count][:frames - 1]
    d_rise = launch + arrival
    d_fall = launch + 4 * period + arrival - 40e-12
    return {
        ("ck", "rise"): clock, ("ck", "fall"): clock + period / 2,
        ("prescaled", "rise"): prescaled, ("prescaled", "fall"): prescaled + 2 * period,
        ("d", "rise"): d_rise, ("d", "fall"): d_fall,
        ("fb_retimed", "rise"): launch + period + retimed_delay, ("fb_retimed", "fall"): d_fall + period,
        ("fb_bypassed", "rise"): d_rise + bypassed_delay, ("fb_bypassed", "fall"): d_fall + bypassed_delay,
    }


@pytest.mark.parametrize("retimed, bypassed, arrival", [(235e-12, 150e-12, 385e-12), (300e-12, 120e-12, 520e-12)])
def test_locked_delays_from_their_own_edges(retimed, bypassed, arrival):
    edges = _locked_edges(retimed, bypassed, arrival)
    assert divider.retimed_delay(edges, 10e-9) == pytest.approx(retimed, abs=1e-15)
    assert divider.bypassed_delay(edges, 10e-9) == pytest.approx(arrival + bypassed, abs=1e-15)
    found = divider.arrivals(edges, 10e-9)
    assert max(found) == pytest.approx(arrival, abs=1e-15)
    assert min(found) == pytest.approx(arrival - 40e-12, abs=1e-15)


def test_margin_counts_both_data_edges():
    period = 1 / 1.2e9
    edges = _locked_edges(235e-12, 150e-12, 385e-12)
    # window from 140 ps before each ck edge to 60 ps before it
    margin = divider.retime_margin(edges, 10e-9, 140e-12, -60e-12)
    assert margin == pytest.approx(min(385e-12 - 40e-12 + 60e-12, period - 140e-12 - 385e-12), abs=1e-15)
    late = _locked_edges(235e-12, 150e-12, 700e-12)
    assert divider.retime_margin(late, 10e-9, 140e-12, -60e-12) < 0


def test_launching_edge_goes_through_the_prescaler():
    clock = np.array([0.0, 1.0, 2.0, 3.0])
    prescaled = np.array([0.2, 2.2])
    assert list(divider.launching_edges(clock, prescaled, [2.9, 1.9])) == [2.0, 0.0]


def test_locked_delays_need_edges():
    edges = _locked_edges(235e-12, 150e-12, 385e-12)
    with pytest.raises(MeasureError):
        divider.retimed_delay(edges, 1e-6)
    with pytest.raises(MeasureError):
        divider.arrivals(edges, 1e-6)
    edges["fb_bypassed", "rise"] = edges["fb_bypassed", "rise"][:1]
    with pytest.raises(MeasureError):
        divider.bypassed_delay(edges, 0)


# SUPPLY RIPPLE

def _rippled(slope, count_period=20e-9, frames=26, delay=300e-12):
    steady = 5e-9 + np.arange(frames) * count_period
    supply = divider.ripple_supply(steady)
    return steady + delay + slope * supply, supply


@pytest.mark.parametrize("slope", [-400e-12, -120e-12, 250e-12])
def test_supply_slope_of_both_signs(slope):
    edges, supply = _rippled(slope)
    assert divider.supply_sensitivity(edges, supply, 20e-9) == pytest.approx(slope, rel=1e-6)


def test_ripple_shift_is_peak_to_peak_and_the_ratio_keeps_its_order():
    retimed, _ = _rippled(-100e-12)
    bypassed, _ = _rippled(-400e-12)
    edges = {("fb_retimed", "rise"): retimed, ("fb_bypassed", "rise"): bypassed}
    shifts = divider.ripple_shifts(edges, 0)
    assert shifts["retimed"] == pytest.approx(100e-12 * 2 * divider.RIPPLE, rel=1e-4)
    assert shifts["bypassed"] == pytest.approx(400e-12 * 2 * divider.RIPPLE, rel=1e-4)
    swapped = divider.ripple_shifts({("fb_retimed", "rise"): bypassed, ("fb_bypassed", "rise"): retimed}, 0)
    assert swapped["retimed"] / swapped["bypassed"] == pytest.approx(4.0, rel=1e-4)


def test_ripple_starts_at_its_crest():
    assert divider.ripple_supply([0.0, 0.25e-6, 0.5e-6]) == pytest.approx([divider.RIPPLE, 0, -divider.RIPPLE],
                                                                          abs=1e-12)


def test_skipped_edge_under_ripple_fails():
    edges, supply = _rippled(-100e-12)
    with pytest.raises(MeasureError):
        divider.supply_sensitivity(np.delete(edges, 5), np.delete(supply, 5), 20e-9)


@pytest.mark.parametrize("edges, supply", [
    ([1e-9, 2e-9], [0.01, 0.02]),
    ([1e-9, 21e-9, 41e-9, 61e-9], [0.01, 0.01, 0.01, 0.01]),
    ([1e-9, 21e-9, math.nan, 61e-9], [0.01, 0.0, -0.01, 0.0]),
    ([1e-9, 21e-9, 41e-9], [0.01, 0.0]),
])
def test_garbled_ripple_input_fails(edges, supply):
    with pytest.raises(MeasureError):
        divider.supply_sensitivity(edges, supply, 20e-9)


# THE BENCH'S WIRE SCALE

def _bench():
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "benches/divider/divider.py"
    spec = importlib.util.spec_from_file_location("divider_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_wire_scale_read_from_signoff(monkeypatch):
    bench = _bench()
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "2")
    assert bench.wire_scale() == 2
    monkeypatch.delenv("SIGNOFF_WIRE_SCALE")
    assert bench.wire_scale() == 1


def test_garbled_wire_scale_fails(monkeypatch):
    bench = _bench()
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "two")
    with pytest.raises(spice.SimulationError):
        bench.wire_scale()
