import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import fit
from lahfwd.fit import FitError

CASES = Path(__file__).parent / "cases"


# OSCILLATOR TABLE

def test_lock_bands_are_the_nearest_bands():
    middle = np.array([2.435, 1.931, 1.555, 1.309, 1.116, 0.980, 0.866, 0.781, 0.702, 0.645, 0.594, 0.552, 0.514,
                       0.483, 0.453, 0.429]) * 1e9
    assert fit.lock_bands(middle, ratios=[16], reference=50e6) == [7]
    assert fit.lock_bands(middle, ratios=[24], reference=50e6) == [4]
    assert fit.lock_bands(middle, ratios=range(16, 25), reference=50e6) == [4, 5, 6, 7]


def test_ring_table_scales_the_nearest_measured_shape():
    middle = np.linspace(2.0e9, 0.5e9, 16)
    gain = {4: [0.9 * middle[4], 1.1 * middle[4]], 10: [0.8 * middle[10], 1.2 * middle[10]]}
    rails = {4: [0.6 * middle[4], 1.5 * middle[4]]}
    table = fit.ring_table(middle, gain, rails, 1.8)
    assert [volts for volts, _ in table[5]] == pytest.approx([0.0, 0.72, 0.9, 1.08, 1.8])
    assert [hertz for _, hertz in table[5]] == pytest.approx(middle[5] * np.array([0.6, 0.9, 1.0, 1.1, 1.5]))
    assert [hertz for _, hertz in table[9]][1] == pytest.approx(0.8 * middle[9])
    assert table[4][1][1] == pytest.approx(0.9 * middle[4])


def test_ring_table_takes_the_lower_band_on_a_tie_in_either_order():
    middle = np.linspace(2.0e9, 0.5e9, 16)
    rails = {4: [0.6 * middle[4], 1.5 * middle[4]]}
    for gain in ({6: [0.8 * middle[6], 1.2 * middle[6]], 8: [0.9 * middle[8], 1.1 * middle[8]]},
                 {8: [0.9 * middle[8], 1.1 * middle[8]], 6: [0.8 * middle[6], 1.2 * middle[6]]}):
        table = fit.ring_table(middle, gain, rails, 1.8)
        assert table[7][1][1] == pytest.approx(0.8 * middle[7])


def test_ring_table_refuses_a_band_that_falls_with_vctrl():
    middle = np.linspace(2.0e9, 0.5e9, 16)
    with pytest.raises(FitError):
        fit.ring_table(middle, {4: [1.1 * middle[4], 0.9 * middle[4]]}, {4: [0.6 * middle[4], 1.5 * middle[4]]}, 1.8)
    with pytest.raises(FitError):
        fit.ring_table(middle[:15], {4: [0.9 * middle[4], 1.1 * middle[4]]}, {4: [0.6 * middle[4], 1.5 * middle[4]]},
                       1.8)


# PUMP

def pair_trace(up, down, injected=0.0, idle=1e-9, skews=fit.PUMP_SKEWS):
    """Probe current of the pulse pairs: up and down currents while each pulse is on, a charge at each common fall."""
    step = 1e-12
    time = np.arange(0, fit.pump_stop(), step)
    current = np.full(time.shape, idle)
    for index, skew in enumerate(skews):
        up_rise, down_rise, fall = fit.pair_edges(skew, index)
        current[(time >= up_rise) & (time < fall)] += up
        current[(time >= down_rise) & (time < fall)] -= down
        current[(time >= fall) & (time < fall + 10 * step)] += injected / (10 * step)
    return time, current


def test_pair_currents_recover_up_and_down_apart_from_the_injected_charge():
    charges = fit.pair_charges(*pair_trace(21e-6, 19e-6, injected=0.4e-15))
    up, down = fit.pair_currents(fit.PUMP_SKEWS, charges)
    assert up == pytest.approx(21e-6, rel=2e-3)
    assert down == pytest.approx(19e-6, rel=2e-3)


def test_pair_currents_do_not_depend_on_the_order_of_the_pairs():
    skews = fit.PUMP_SKEWS[::-1]
    charges = fit.pair_charges(*pair_trace(19e-6, 21e-6, skews=skews))
    up, down = fit.pair_currents(skews, charges)
    assert up == pytest.approx(19e-6, rel=2e-3)
    assert down == pytest.approx(21e-6, rel=2e-3)


def test_pair_charges_follow_the_leading_pulse():
    charges = fit.pair_charges(*pair_trace(20e-6, 20e-6, idle=0.0))
    expected = [20e-6 * skew for skew in fit.PUMP_SKEWS]
    assert charges == pytest.approx(expected, rel=2e-3)


class DeckCorner:
    vdd = 1.8

    def preamble(self, title):
        return f"* {title}"


def pwl_spans(deck, node, inverted=False):
    """(rise, fall) of each pulse of the pwl source of node, high pulses or low ones if inverted."""
    line = next(line for line in deck.split("\n") if line.startswith(f"v{node} "))
    words = line.split("pwl(")[1].rstrip(")").split()
    points = [(float(moment), float((level == "{vdd}") != inverted)) for moment, level in zip(words[::2], words[1::2])]
    time = np.array([moment for moment, _ in points])
    value = np.array([level for _, level in points])
    rises = [time[i] + 0.5 * (time[i + 1] - time[i]) for i in range(len(time) - 1) if value[i] < value[i + 1]]
    falls = [time[i] + 0.5 * (time[i + 1] - time[i]) for i in range(len(time) - 1) if value[i] > value[i + 1]]
    return list(zip(rises, falls))


def test_the_deck_leads_with_up_for_a_positive_skew_and_overlaps_inside_each_window():
    deck = fit.pump_deck(DeckCorner())
    up, down = pwl_spans(deck, "up"), pwl_spans(deck, "dn")
    assert len(up) == len(down) == len(fit.PUMP_SKEWS)
    for index, (skew, (up_rise, up_fall), (down_rise, down_fall)) in enumerate(zip(fit.PUMP_SKEWS, up, down)):
        assert down_rise - up_rise == pytest.approx(skew, abs=1e-15)
        assert up_fall == pytest.approx(down_fall, abs=1e-15)
        assert up_fall - max(up_rise, down_rise) == pytest.approx(fit.PUMP_OVERLAP, abs=1e-15)
        start = fit.PUMP_FIRST / 2 + index * fit.PUMP_PERIOD
        assert start < min(up_rise, down_rise) and up_fall < start + fit.PUMP_PERIOD / 2
    assert pwl_spans(deck, "upb", inverted=True) == up
    assert pwl_spans(deck, "dnb", inverted=True) == down


@pytest.mark.parametrize("skews, charges", [
    ((250e-12, -250e-12), (5e-15, -5e-15)),
    ((250e-12, 1e-9, -1e-9), (5e-15, 20e-15, -20e-15)),
    ((250e-12, -250e-12, 1e-9, -1e-9), (5e-15, -5e-15, 20e-15)),
    ((250e-12, -250e-12, 1e-9, -1e-9), (5e-15, -5e-15, math.nan, -20e-15)),
    ((0.0, -0.0, 1e-9, -1e-9), (0.0, 0.0, 20e-15, -20e-15)),
    ((250e-12, 250e-12, 1e-9, -1e-9), (5e-15, 5e-15, 20e-15, -20e-15)),
])
def test_pair_currents_refuse_missing_or_garbled_pairs(skews, charges):
    with pytest.raises(FitError):
        fit.pair_currents(skews, charges)


def test_pump_figures_give_the_mean_current_and_the_worst_mismatch_in_either_order():
    pulses = [(21e-6, 19e-6)] + [(25e-6 + 5e-6 * code, 25e-6 + 5e-6 * code) for code in range(1, 7)] + [(52e-6, 58e-6)]
    for order in (pulses, pulses[::-1]):
        icp, mismatch = fit.pump_figures(order)
        assert mismatch == pytest.approx(-6 / 55)
    icp, _ = fit.pump_figures(pulses)
    assert icp[0] == pytest.approx(20e-6)
    assert icp[7] == pytest.approx(55e-6)


@pytest.mark.parametrize("pulses", [
    [(20e-6, 20e-6)] * 7,
    [(20e-6, 20e-6)] * 7 + [(-1e-6, 20e-6)],
    [(20e-6, 20e-6)] * 7 + [(math.nan, 20e-6)],
])
def test_pump_figures_refuse_missing_or_wrong_codes(pulses):
    with pytest.raises(FitError):
        fit.pump_figures(pulses)


def test_printed_values_are_read_and_garbled_ones_fail():
    assert fit.read_value(CASES / "fit_print_good.txt", "i(vprobe)") == pytest.approx(-1.929013e-15)
    assert fit.read_value(CASES / "fit_print_good.txt", "v(vpre)") == pytest.approx(0.9005355)
    for name in ("i(vprobe)", "v(vpre)"):
        with pytest.raises(FitError):
            fit.read_value(CASES / "fit_print_garbled.txt", name)
    with pytest.raises(FitError):
        fit.read_value(CASES / "absent.txt", "i(vprobe)")


# FILTER

def impedance(frequency, r1, c1, c2):
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))


def test_filter_values_recover_the_network():
    r1, c1, c2 = 9e3, 47e-12, 2.35e-12
    found = fit.filter_values(impedance(fit.LOW_FREQUENCY, r1, c1, c2), impedance(fit.HIGH_FREQUENCY, r1, c1, c2))
    assert found == pytest.approx((r1, c1, c2), rel=1e-3)


def test_filter_values_refuse_a_node_with_no_series_branch():
    with pytest.raises(FitError):
        fit.filter_values(0j, impedance(fit.HIGH_FREQUENCY, 9e3, 47e-12, 2.35e-12))
    with pytest.raises(FitError):
        fit.filter_values(impedance(fit.LOW_FREQUENCY, 9e3, 47e-12, 2.35e-12) * -1,
                          impedance(fit.HIGH_FREQUENCY, 9e3, 47e-12, 2.35e-12))


# DETECTOR

def test_pulse_widths_of_up_pulses():
    time = np.arange(0, 60e-9, 1e-12)
    value = np.zeros(time.shape)
    for start, width in ((10e-9, 0.3e-9), (30e-9, 0.5e-9), (50e-9, 20e-9)):
        value[(time >= start) & (time < start + width)] = 1.8
    assert fit.pulse_widths(time, value, 0.9) == pytest.approx([0.3e-9, 0.5e-9], abs=2e-12)


def test_slow_ring_runs_are_made_again_with_a_longer_stop(monkeypatch):
    calls = []

    def frequencies(corner, runs, name, stop):
        calls.append((list(runs), stop))
        return np.array([0.0 if band > 13 and stop < 20e-9 else 1e9 / (1 + band) for band, _ in runs])

    monkeypatch.setattr(fit.ring, "frequencies", frequencies)
    found = fit.ring_points(None, [(band, 0.5) for band in range(16)], "bands")
    assert found == pytest.approx([1e9 / (1 + band) for band in range(16)])
    assert calls[1] == ([(14, 0.5), (15, 0.5)], fit.RING_LONG_STOP)


def test_a_pump_trace_too_short_for_its_windows_fails_as_a_fit():
    time, current = pair_trace(21e-6, 19e-6)
    short = time < fit.PUMP_FIRST + 2 * fit.PUMP_PERIOD
    with pytest.raises(FitError):
        fit.pair_charges(time[short], current[short])


def test_settled_runs_keep_their_order_across_sessions_and_start_late(monkeypatch, tmp_path):
    calls = []

    def measure_runs(corner, runs, name, stop, start):
        calls.append((corner.folder.name, list(runs), stop, start))
        return np.array([1e9 * (1 + band) + share for band, share in runs]), None, None

    class Place:
        folder = tmp_path

    monkeypatch.setattr(fit.ring, "measure_runs", measure_runs)
    runs = [(band, 0.5) for band in range(5)]
    found = fit.settled_points(Place(), runs, "tuning")
    assert found == pytest.approx([1e9 * (1 + band) + 0.5 for band in range(5)])
    assert sorted(call[0] for call in calls) == ["tuning_0", "tuning_1"]
    assert all(call[2] == fit.SETTLED_STOP and call[3] == fit.SETTLED_START for call in calls)
    assert fit.SETTLED_START >= 100e-9


def test_lock_bands_take_their_settled_middle(monkeypatch):
    early = np.array([1.6e9 - 0.08e9 * band for band in range(16)])

    def ring_points(corner, runs, name):
        return np.array([early[band] for band, _ in runs])

    def settled_points(corner, runs, name):
        # 2% slower than the early reading, rising with vctrl
        return np.array([0.98 * early[band] * (0.5 + share) for band, share in runs])

    monkeypatch.setattr(fit, "ring_points", ring_points)
    monkeypatch.setattr(fit, "settled_points", settled_points)

    class Place:
        vdd = 1.8

    table, middle = fit.measure_ring(Place())
    for band in fit.lock_bands(early):
        assert middle[band] == pytest.approx(0.98 * early[band])
    untouched = [band for band in range(16) if band not in fit.lock_bands(early)]
    assert untouched and all(middle[band] == early[band] for band in untouched)
