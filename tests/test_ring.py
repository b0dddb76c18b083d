import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import ring
from lahfwd.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def bands_from(text):
    table = np.loadtxt(CASES / text)
    return table[:, 1] * 1e9, table[:, 2] * 1e9, table[:, 3] * 1e9, table[:, 4] * 1e9


# OVERLAP

def test_overlap_is_shared_range_over_the_higher_low_edge():
    # band 0 runs 1.00 to 1.30 GHz, band 1 runs 0.80 to 1.10 GHz: 0.10 GHz shared over 1.00 GHz
    assert ring.overlaps([1.0e9, 0.8e9], [1.3e9, 1.1e9]) == pytest.approx([10.0])


def test_overlap_is_the_same_in_either_code_order():
    forward = ring.overlaps([1.0e9, 0.8e9], [1.3e9, 1.1e9])
    backward = ring.overlaps([0.8e9, 1.0e9], [1.1e9, 1.3e9])
    assert forward == pytest.approx(backward)


def test_a_gap_gives_a_negative_overlap():
    # 0.95 GHz top against a 1.00 GHz bottom: a 5% gap
    assert ring.overlaps([1.0e9, 0.7e9], [1.3e9, 0.95e9]) == pytest.approx([-5.0])


def test_least_overlap_is_found_whichever_end_it_is_at():
    low = [2.0e9, 1.5e9, 1.2e9]
    high = [2.6e9, 2.05e9, 1.8e9]
    assert np.min(ring.overlaps(low, high)) == pytest.approx(2.5)
    assert np.min(ring.overlaps(low[::-1], high[::-1])) == pytest.approx(2.5)


# COVERAGE

def test_coverage_joins_overlapping_bands():
    low = [1.1e9, 0.9e9, 0.7e9]
    high = [1.4e9, 1.15e9, 0.95e9]
    assert ring.coverage(low, high) == pytest.approx((0.7e9, 1.4e9))


def test_coverage_stops_at_a_gap():
    # the top band leaves a gap above 1.15 GHz, so the run that covers 0.8 to 1.15 GHz is taken
    low = [1.2e9, 0.9e9, 0.7e9]
    high = [1.5e9, 1.15e9, 0.95e9]
    assert ring.coverage(low, high) == pytest.approx((0.7e9, 1.15e9))
    assert ring.coverage(low[::-1], high[::-1]) == pytest.approx((0.7e9, 1.15e9))


def test_coverage_takes_the_run_that_covers_more_of_the_target():
    low = [1.05e9, 0.6e9]
    high = [1.5e9, 1.0e9]
    assert ring.coverage(low, high) == pytest.approx((0.6e9, 1.0e9))
    assert ring.coverage(low[::-1], high[::-1]) == pytest.approx((0.6e9, 1.0e9))


def test_figures_of_a_recorded_sweep():
    low, middle, high, floor = bands_from("ring_bands.txt")
    assert ring.coverage(low, high) == pytest.approx((low[-1], high[0]))
    assert np.min(ring.overlaps(low, high)) == pytest.approx(51.25, abs=0.01)
    assert ring.floor_ratio(floor, middle) == pytest.approx(0.699, abs=0.001)
    assert ring.lock_band(low, high, middle) == 1


# LOCK BAND, FLOOR AND SUPPLY

def test_lock_band_holds_the_target_nearest_its_middle():
    low = np.array([1.3e9, 1.1e9, 0.95e9])
    high = np.array([1.8e9, 1.5e9, 1.25e9])
    middle = np.sqrt(low * high)
    assert ring.lock_band(low, high, middle) == 1
    assert ring.lock_band(low[::-1], high[::-1], middle[::-1]) == 1


def test_lock_band_falls_back_to_the_nearest_middle():
    low = np.array([1.5e9, 0.6e9])
    high = np.array([1.9e9, 0.9e9])
    assert ring.lock_band(low, high, np.sqrt(low * high)) == 0


def test_floor_ratio_is_the_worst_band_in_either_order():
    floor = [0.9e9, 0.3e9]
    middle = [1.2e9, 0.6e9]
    assert ring.floor_ratio(floor, middle) == pytest.approx(0.5)
    assert ring.floor_ratio(floor[::-1], middle[::-1]) == pytest.approx(0.5)


def test_a_stalled_ring_gives_a_zero_floor():
    assert ring.floor_ratio([0.0, 0.8e9], [1.0e9, 1.0e9]) == 0.0


def test_supply_ratio_takes_the_magnitude_of_the_pushing():
    assert ring.supply_ratio(-300e6, 1.2e9) == pytest.approx(0.25)
    assert ring.supply_ratio(300e6, 1.2e9) == pytest.approx(0.25)


# BAD INPUT

@pytest.mark.parametrize("low, high", [
    ([1e9], [1.2e9]),
    ([1e9, 0.8e9], [1.2e9]),
    ([1e9, math.nan], [1.2e9, 1e9]),
    ([1e9, 0.8e9], [1.2e9, 0.7e9]),
    ([1e9, 0.0], [1.2e9, 0.9e9]),
])
def test_garbled_band_edges_fail(low, high):
    with pytest.raises(MeasureError):
        ring.overlaps(low, high)
    with pytest.raises(MeasureError):
        ring.coverage(low, high)


@pytest.mark.parametrize("floor, middle", [([0.5e9], [0.0]), ([math.nan], [1e9]), ([0.5e9, 0.6e9], [1e9]), ([], [])])
def test_garbled_floor_input_fails(floor, middle):
    with pytest.raises(MeasureError):
        ring.floor_ratio(floor, middle)


def test_a_ring_that_tunes_downwards_fails():
    with pytest.raises(MeasureError):
        ring.supply_ratio(100e6, -1e9)
    with pytest.raises(MeasureError):
        ring.supply_ratio(math.nan, 1e9)


# PERIOD DRIFT

def edges_with_periods(first, second, switch=70e-9, stop=135e-9):
    """Rising edges from 1 ns, at period first up to switch and second after it."""
    edges = [1e-9]
    while edges[-1] < stop:
        edges.append(edges[-1] + (first if edges[-1] < switch else second))
    return np.array(edges)


def test_drift_is_late_period_over_early_period():
    # 1.000 ns early, 1.002 ns late: 0.2%
    assert ring.period_drift(edges_with_periods(1.000e-9, 1.002e-9)) == pytest.approx(0.2, abs=1e-6)


def test_a_ring_that_speeds_up_drifts_negative():
    assert ring.period_drift(edges_with_periods(1.002e-9, 1.000e-9)) == pytest.approx(-100 * 0.002 / 1.002, abs=1e-6)


def test_a_steady_ring_does_not_drift():
    assert ring.period_drift(edges_with_periods(0.8333e-9, 0.8333e-9)) == pytest.approx(0.0, abs=1e-9)


def test_drift_of_a_recorded_run():
    # the off switch nodes float in this run, and the ring speeds up as they settle
    edges = np.loadtxt(CASES / "ring_drift_edges.txt")
    assert ring.period_drift(edges) == pytest.approx(-0.0705, abs=5e-4)


STEADY = edges_with_periods(1e-9, 1e-9)


@pytest.mark.parametrize("edges", [
    STEADY[STEADY < 111.5e-9],     # two edges in the late window
    STEADY[STEADY > 38.5e-9],      # two edges in the early window
    np.append(STEADY, np.nan),
    STEADY[::-1],
    np.array([]),
])
def test_garbled_drift_edges_fail(edges):
    with pytest.raises(MeasureError):
        ring.period_drift(edges)
