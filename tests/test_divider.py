import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import divider, retime, spice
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
    assert divider.wrong_periods(grid(24, 4), PERIOD, 24) == 0


@pytest.mark.parametrize("count, actual", [(24, 25), (24, 23), (24, 12), (12, 24), (16, 20)])
def test_periods_off_by_a_cycle_or_a_factor_are_wrong(count, actual):
    assert divider.wrong_periods(grid(actual, 5), PERIOD, count) >= 1


@pytest.mark.parametrize("start", [[0.3, 7.0], [0.3, 1.1, 20.2], [0.3, 2.5], [5.0], [35.0]])
def test_irregular_first_frame_is_skipped(start):
    edges = np.concatenate([np.array(start) * PERIOD, grid(24, 3, start=(start[-1] + 24) * PERIOD)])
    assert divider.wrong_periods(edges, PERIOD, 24) == 0


def test_miscount_after_the_first_regular_frame_is_wrong():
    lengths = [6.7, 24, 24, 25, 24]
    edges = (0.3 + np.concatenate([[0], np.cumsum(lengths)])) * PERIOD
    assert divider.wrong_periods(edges, PERIOD, 24) == 1
    lengths = [6.7, 24, 23]
    edges = (0.3 + np.concatenate([[0], np.cumsum(lengths)])) * PERIOD
    assert divider.wrong_periods(edges, PERIOD, 24) == 1


def test_start_that_stays_irregular_is_wrong():
    assert divider.wrong_periods(grid(48, 4), PERIOD, 24) == 3
    late = np.array([0.3, 10.0, 40.0, 64.0, 88.0]) * PERIOD
    assert divider.wrong_periods(late, PERIOD, 24) == 1


def test_quarter_period_tolerance():
    edges = grid(24, 4) + np.array([0, 0.2, 0, 0]) * PERIOD
    assert divider.wrong_periods(edges, PERIOD, 24) == 0
    edges = grid(24, 4) + np.array([0, 0, 0.3, 0]) * PERIOD
    assert divider.wrong_periods(edges, PERIOD, 24) == 2


@pytest.mark.parametrize("edges", [[], [5.0], [5.0, 29.0], [0.3, 7.0, 31.0], [0.3, 10.0]])
def test_too_few_edges_fail_as_a_measurement(edges):
    with pytest.raises(divider.ShortWindow):
        divider.wrong_periods(np.array(edges) * PERIOD, PERIOD, 24)


@pytest.mark.parametrize("edges", [[1e-9, np.nan, 3e-9], [3e-9, 2e-9, 4e-9], [[1e-9, 2e-9]]])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        divider.wrong_periods(edges, PERIOD, 24)


@pytest.mark.parametrize("program, swallow", divider.RATIOS)
def test_window_holds_the_latest_start(program, swallow):
    count = divider.ratio(program, swallow)
    stop = divider.ratio_stop(1.6e9, program, swallow) / PERIOD
    # the latest first terminal count, from state 0, with fb at its full lag behind d
    fb = divider.latest_start(count) - 0.1 + np.arange(3) * count
    assert fb[-1] + divider.TOLERANCE < stop
    assert divider.wrong_periods(np.concatenate([[0.3], fb]) * PERIOD, PERIOD, count) == 0
    with pytest.raises(divider.ShortWindow):
        divider.wrong_periods(np.concatenate([[0.3], fb[fb < 2 * count + 4]]) * PERIOD, PERIOD, count)


def test_deck_sets_each_ratio_bit_by_bit(tmp_path):
    deck = divider.ratio_deck(FakeCorner(tmp_path), [(6, 1, 1.6e9), (5, 2, 2.4e9)], "ratios")
    control = deck[deck.index(".control"):]
    first, second = control.split("reset")[:2]
    assert "divider_p2 = 1" in first and "divider_p1 = 1" in first and "divider_p0 = 0" in first
    assert "divider_s1 = 0" in first and "divider_s0 = 1" in first
    assert "divider_p2 = 1" in second and "divider_p1 = 0" in second and "divider_p0 = 1" in second
    assert "divider_s1 = 1" in second and "divider_s0 = 0" in second
    assert "alterparam period = 6.250000e-10" in first and "alterparam period = 4.166667e-10" in second
    assert control.count("tran ") == 2 and control.count(" uic") == 2
    assert f"{divider.ratio_stop(2.4e9, 5, 2):.6e} 0" in control.split("tran ")[2]


def test_clock_runs_through_fifty_ohms_and_inputs_through_a_kilohm(tmp_path):
    deck = divider.ratio_deck(FakeCorner(tmp_path), [(4, 0, 0.8e9)], "ratios")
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
    runs = [(4, 3, 1.6e9), (5, 0, 1.6e9)]
    assert divider.ratio_results(FakeCorner(tmp_path), runs, "ratios") == ({(4, 3): 0, (5, 0): 0}, {})
    results, short = divider.ratio_results(FakeCorner(tmp_path), runs[::-1], "ratios")
    assert results[(5, 0)] > 0 and results[(4, 3)] > 0 and not short


def test_fb_alone_wrong_makes_the_ratio_wrong(tmp_path, monkeypatch):
    period = 1 / 1.6e9
    time = np.arange(0, 90 * period, period / 20)
    by19, by20 = _square(time, 19 * period, 0.3 * period), _square(time, 20 * period, 0.3 * period)
    for d, fb in ((by19, by20), (by20, by19)):
        monkeypatch.setattr(spice, "run", _fake_run([_columns(time, period, d, fb)]))
        results, short = divider.ratio_results(FakeCorner(tmp_path), [(4, 3, 1.6e9)], "ratios")
        assert results == {(4, 3): 3} and not short


def test_short_run_is_reported_apart_from_the_counts(tmp_path, monkeypatch):
    period = 1 / 1.6e9
    time = np.arange(0, 30 * period, period / 20)
    by19 = _square(time, 19 * period, 0.3 * period)
    monkeypatch.setattr(spice, "run", _fake_run([_columns(time, period, by19, by19)]))
    results, short = divider.ratio_results(FakeCorner(tmp_path), [(4, 3, 1.6e9)], "ratios")
    assert results == {} and list(short) == [(4, 3)] and short[(4, 3)].startswith("d:")


def test_clock_at_the_wrong_rate_fails(tmp_path, monkeypatch):
    period = 1 / 1.6e9
    time = np.arange(0, 90 * period, period / 20)
    fb = _square(time, 16 * period)
    monkeypatch.setattr(spice, "run", _fake_run([_columns(time, period, fb, fb, clock_period=2 * period)]))
    with pytest.raises(MeasureError):
        divider.ratio_results(FakeCorner(tmp_path), [(4, 0, 1.6e9)], "ratios")


def test_missing_or_garbled_run_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", _fake_run([None]))
    with pytest.raises(spice.SimulationError):
        divider.ratio_results(FakeCorner(tmp_path), [(4, 0, 1.6e9)], "ratios")
    (tmp_path / "garbled_0.txt").write_text("time v(ck) v(prescaled) v(d) v(fb)\n0 0 0 0\n")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ("", 0.0, 0.0))
    with pytest.raises(spice.SimulationError):
        divider.ratio_results(FakeCorner(tmp_path), [(4, 0, 1.6e9)], "garbled")


# SEARCH

LIMITS = {(4, 0): 2.345e9, (4, 3): 2.9e9, (5, 0): 3.3e9, (5, 3): 2.1e9, (6, 0): 3.9e9, (6, 3): 2.6e9}


def _limited(limits, asked, short_above=None):
    def results(corner, runs, name):
        asked.append(runs)
        counted, short = {}, {}
        for program, swallow, frequency in runs:
            pair = (program, swallow)
            if short_above and frequency > short_above:
                short[pair] = "d: 1 edges give 0 periods from the first regular frame on, not 2"
            else:
                counted[pair] = int(frequency > limits[pair])
        return counted, short
    return results


def test_each_ratio_finds_its_own_limit(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(divider, "ratio_results", _limited(LIMITS, asked))
    report = []
    found = divider.highest_frequencies(FakeCorner(tmp_path), report=report)
    step = 2.4e9 / 2 ** divider.SEARCH_STEPS
    for pair, limit in LIMITS.items():
        assert limit - step < found[pair] <= limit
    assert len(asked) == 1 + divider.SEARCH_STEPS and all(len(runs) == 6 for runs in asked)
    assert report[0] == (16, 1.6e9, "counts")


def test_known_bottom_is_not_run_again(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(divider, "ratio_results", _limited(LIMITS, asked))
    divider.highest_frequencies(FakeCorner(tmp_path), low_passes=divider.SEARCH_RATIOS)
    assert len(asked) == divider.SEARCH_STEPS and all(runs[0][2] > 1.6e9 for runs in asked)


def test_a_ratio_failing_at_the_bottom_fails_the_search(tmp_path, monkeypatch):
    limits = {**LIMITS, (6, 3): 1.5e9}
    monkeypatch.setattr(divider, "ratio_results", _limited(limits, []))
    with pytest.raises(MeasureError, match="27"):
        divider.highest_frequencies(FakeCorner(tmp_path))


def test_too_few_edges_is_not_counting(tmp_path, monkeypatch):
    monkeypatch.setattr(divider, "ratio_results", _limited({pair: 5e9 for pair in LIMITS}, [], short_above=2.5e9))
    report = []
    found = divider.highest_frequencies(FakeCorner(tmp_path), report=report)
    assert all(2.35e9 <= top <= 2.5e9 for top in found.values())
    assert any(verdict.startswith("too few edges") for _, _, verdict in report)


@pytest.mark.parametrize("limits", [LIMITS, {pair: LIMITS[other] for pair, other in zip(LIMITS, reversed(LIMITS))}])
def test_joint_search_gives_the_least_limit_on_the_same_grid(tmp_path, monkeypatch, limits):
    monkeypatch.setattr(divider, "ratio_results", _limited(limits, []))
    each = divider.highest_frequencies(FakeCorner(tmp_path), steps=3)
    asked = []
    monkeypatch.setattr(divider, "ratio_results", _limited(limits, asked))
    least = divider.highest_frequency(FakeCorner(tmp_path), steps=3)
    assert least == min(each.values())
    assert 2.1e9 - 2.4e9 / 8 < least <= 2.1e9
    assert all(len(runs) == 1 for runs in asked) and all(runs[0][2] > 1.6e9 for runs in asked)


def test_joint_search_runs_the_bottom_only_when_nothing_passes(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(divider, "ratio_results", _limited({pair: 1.7e9 for pair in LIMITS}, asked))
    assert divider.highest_frequency(FakeCorner(tmp_path), steps=3) == 1.6e9
    assert asked[-1][0][2] == 1.6e9
    monkeypatch.setattr(divider, "ratio_results", _limited({pair: 1.5e9 for pair in LIMITS}, []))
    with pytest.raises(MeasureError):
        divider.highest_frequency(FakeCorner(tmp_path), steps=3)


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


def test_a_ratio_too_short_to_judge_withholds_the_figure(monkeypatch, capsys):
    bench = _bench()
    monkeypatch.setattr(divider, "wrong_ratios", lambda corner, frequency, name: ([], {20: "d: 2 edges give 0 periods"}))
    figures = {}
    counted = bench.ratios(None, 1.6e9, figures)
    assert figures == {} and 20 not in counted and len(counted) == 11
    assert "wrong_ratios withheld: N = 20 at 1.6 GHz" in capsys.readouterr().err
    monkeypatch.setattr(divider, "wrong_ratios", lambda corner, frequency, name: ([24], {}))
    counted = bench.ratios(None, 0.8e9, figures)
    assert figures == {"wrong_at_800": 1} and 24 not in counted


# CLOCK EDGES AND THE BUFFER'S SUPPLY

def trapezoid(rise, fall, period=1 / 1.2e9, periods=12, vdd=1.8, step=1e-12):
    """A clock from 0 to vdd with linear edges of rise and fall from rail to rail, rising at every period."""
    time = np.arange(0, periods * period, step)
    phase = np.mod(time, period)
    value = np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / fall, 0, 1)
    return time, vdd * value


@pytest.mark.parametrize("rise, fall", [(50e-12, 50e-12), (60e-12, 30e-12), (30e-12, 60e-12)])
def test_edge_times_are_ten_to_ninety_percent(rise, fall):
    rises, falls = divider.edge_times(*trapezoid(rise, fall), 1.8, 5e-9)
    assert rises == pytest.approx(0.8 * rise, abs=0.5e-12)
    assert falls == pytest.approx(0.8 * fall, abs=0.5e-12)


def test_a_runt_edge_fails():
    time, value = trapezoid(50e-12, 50e-12)
    runt = (time > 7.6e-9) & (time < 7.62e-9)
    value[runt] = 0.5
    with pytest.raises(MeasureError, match="turned back"):
        divider.edge_times(time, value, 1.8, 5e-9)


def test_too_few_edges_fail():
    time, value = trapezoid(50e-12, 50e-12)
    with pytest.raises(MeasureError, match="not three"):
        divider.edge_times(time, value, 1.8, 8.5e-9)
    with pytest.raises(MeasureError):
        divider.edge_times(time, value[:-1], 1.8, 5e-9)


def test_buffer_runs_its_first_stage_from_the_regulator_level(tmp_path):
    deck = divider.ratio_deck(FakeCorner(tmp_path), [(4, 0, 0.8e9)], "ratios")
    assert f".param vreg_level={divider.VREG_LEVEL}\nvreg vreg 0 {{vreg_level}}\n" in deck
    assert "vclock clock_drive 0 pulse(0 {vreg_level} 0 " in deck
    assert "xbuf vdd vreg 0 clock_in ck ckout vcobuf\n" in deck
    assert divider.VREG_LEVEL == 1.50


def test_edge_deck_times_the_locked_chain_on_a_fine_step(tmp_path):
    deck = divider.edge_deck(FakeCorner(tmp_path))
    assert "xpresc vdd 0 ck mc prescaled presc" in deck and "xretime vdd 0 d ck retimed fb retime" in deck
    assert f"tran {divider.EDGE_STEP:.4e} " in deck and "wrdata edges.txt v(ck)" in deck


# RETIMING WINDOW DECK

def test_window_data_edges_never_overlap():
    class Corner:
        vdd = 1.8

        @staticmethod
        def preamble(title):
            return f"lahfwd divider bench, {title}, test"

    period = 1 / 1.2e9
    deck, toggles = retime.window_deck(Corner, period)
    source = next(line for line in deck.split("\n") if line.startswith("vdata "))
    values = [float(word) for word in source[source.index("pwl(") + 4:source.rindex(")")].split()]
    times = np.array(values[0::2])
    assert np.all(np.diff(times) > 0), "the data source's points are out of order"
    moments = np.array([moment for _, _, moment in toggles])
    assert np.min(np.diff(moments)) >= period / 2
    # every toggle lies within half a period of its own clock edge, one edge a toggle
    edges = np.array([edge for _, edge, _ in toggles])
    assert np.all(np.abs(moments - edges) <= period / 2 * 1.0001) and np.all(np.diff(edges) >= period * 0.999)
    tests = [test for test, _, _ in toggles]
    assert tests.count("setup") == tests.count("hold") >= period / retime.WINDOW_STEP
