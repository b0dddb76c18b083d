import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import vreg
from lahfwd.measure import MeasureError
from lahfwd.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


# TABLES

def test_columns_of_a_good_table():
    table = vreg.read_columns(CASES / "vreg_ripple_good.txt", "frequency", ["ripple"])
    assert table["frequency"] == pytest.approx([1e4, 1e5, 1e6])
    assert table["ripple"] == pytest.approx([0.01, 0.02, 0.04])


@pytest.mark.parametrize("name", ["vreg_ripple_header.txt", "vreg_ripple_garbled.txt", "vreg_ripple_short.txt",
                                  "vreg_ripple_missing.txt"])
def test_a_bad_table_fails(name):
    with pytest.raises(SimulationError):
        vreg.read_columns(CASES / name, "frequency", ["ripple"])


# LEVEL

def test_farthest_level_from_nominal_either_side():
    assert vreg.farthest([1.49, 1.52, 1.50]) == 1.52
    assert vreg.farthest([1.52, 1.49, 1.50]) == 1.52
    assert vreg.farthest([1.47, 1.52]) == 1.47
    assert vreg.farthest([1.52, 1.47]) == 1.47


@pytest.mark.parametrize("levels", [[], [1.5, float("nan")], [[1.5, 1.5]]])
def test_farthest_level_rejects_garbage(levels):
    with pytest.raises(MeasureError):
        vreg.farthest(levels)


# FREQUENCY SWEEPS

FREQUENCY = np.logspace(4, 8, 161)


def test_value_at_a_frequency_on_a_log_axis():
    # a straight line on a log axis is interpolated exactly
    value = np.log10(FREQUENCY)
    assert vreg.at_frequency(FREQUENCY, value, 3e5) == pytest.approx(math.log10(3e5), abs=1e-9)
    assert vreg.at_frequency(FREQUENCY, value, 5e7) == pytest.approx(math.log10(5e7), abs=1e-9)


def test_value_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        vreg.at_frequency(FREQUENCY, np.ones_like(FREQUENCY), 2e8)
    with pytest.raises(MeasureError):
        vreg.at_frequency(FREQUENCY[::-1], np.ones_like(FREQUENCY), 1e6)


def peaks(first, second):
    """Two resonances at 1 and 20 MHz of the given heights, and a taller one at 80 MHz outside the band."""
    shape = lambda centre, height: height / (1 + (np.log10(FREQUENCY / centre) / 0.02) ** 2)  # noqa: E731
    return shape(1e6, first) + shape(20e6, second) + shape(80e6, 1.0)


def test_band_worst_picks_the_taller_peak_in_either_order():
    worst, where = vreg.band_worst(FREQUENCY, peaks(0.2, 0.1), (10e3, 50e6))
    assert worst == pytest.approx(0.2, rel=0.02)
    assert where == pytest.approx(1e6, rel=0.01)
    worst, where = vreg.band_worst(FREQUENCY, peaks(0.1, 0.2), (10e3, 50e6))
    assert worst == pytest.approx(0.2, rel=0.02)
    assert where == pytest.approx(20e6, rel=0.01)


def test_band_beyond_the_sweep_fails():
    with pytest.raises(MeasureError):
        vreg.band_worst(FREQUENCY[FREQUENCY < 30e6], np.ones(np.count_nonzero(FREQUENCY < 30e6)), (10e3, 50e6))


def test_ripple_figures_at_the_ripple_frequencies():
    at, (worst, where) = vreg.ripple_figures(FREQUENCY, peaks(0.2, 0.1))
    assert sorted(at) == sorted(vreg.RIPPLE_FREQUENCIES)
    assert at[1e6] == pytest.approx(0.2, rel=0.02)
    assert at[50e6] < 0.1
    assert worst == pytest.approx(0.2, rel=0.02)


# LOAD STEP

STEP_TIME = np.linspace(0, 20e-6, 20001)
START = 2e-6


def damped(amplitude, direction=-1, halving=True, level=1.5):
    """A step response from START: a droop (direction -1) or lift of amplitude that rings with lobes halving."""
    after = np.clip(STEP_TIME - START, 0, None)
    period = 1e-6
    decay = period / 2 / math.log(2) if halving else period / 40
    response = direction * amplitude * np.exp(-after / decay) * np.cos(2 * math.pi * after / period)
    return np.where(STEP_TIME < START, level, level + response)


def test_monotonic_recovery_has_no_ringing():
    after = np.clip(STEP_TIME - START, 0, None)
    value = np.where(STEP_TIME < START, 1.5, 1.5 - 0.1 * np.exp(-after / 0.5e-6))
    first, overshoot, ringing = vreg.step_figures(STEP_TIME, value, START, 20e-6)
    assert first == pytest.approx(0.1, rel=0.01)
    assert overshoot == pytest.approx(0.0, abs=1e-6)
    assert ringing == 0


@pytest.mark.parametrize("direction", [-1, 1])
def test_lobes_halving_give_three_past_a_tenth(direction):
    # lobes of 1, 1/2, 1/4, 1/8, 1/16 of the first: three after it pass a tenth
    value = damped(0.08, direction)
    first, overshoot, ringing = vreg.step_figures(STEP_TIME, value, START, 20e-6)
    assert first == pytest.approx(0.08, rel=0.01)
    assert overshoot == pytest.approx(0.04, rel=0.08)
    assert ringing == 3


def test_window_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        vreg.step_figures(STEP_TIME, damped(0.08), START, 30e-6)
    with pytest.raises(MeasureError):
        vreg.step_figures(STEP_TIME, np.full_like(STEP_TIME, 1.5), START, 20e-6)


# START-UP

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    value = 1.5 + 0.010 * np.exp(-time / 1e-6)
    assert vreg.settle_time(time, value, 1.5, 0.0) == pytest.approx(1e-6 * math.log(10 / 1.5), rel=0.002)
    # from a later start the same entry comes that much sooner
    assert vreg.settle_time(time, value, 1.5, 0.5e-6) == pytest.approx(1e-6 * math.log(10 / 1.5) - 0.5e-6, rel=0.005)
    below = 1.5 - 0.010 * np.exp(-time / 2e-6)
    assert vreg.settle_time(time, below, 1.5, 0.0) == pytest.approx(2e-6 * math.log(10 / 1.5), rel=0.002)


def test_settle_time_counts_the_last_exit():
    time = np.linspace(0, 10e-6, 10001)
    value = np.full_like(time, 1.5)
    value[(time > 3e-6) & (time < 4e-6)] = 1.503
    assert vreg.settle_time(time, value, 1.5, 0.0) == pytest.approx(4e-6, abs=2e-9)


def test_a_value_that_ends_outside_the_band_has_not_settled():
    time = np.linspace(0, 10e-6, 1001)
    assert vreg.settle_time(time, np.full_like(time, 1.502), 1.5, 0.0) is None
    assert vreg.settle_time(time, 1.5 + 0.010 * np.exp(-time / 10e-6), 1.5, 0.0) is None


def test_settle_time_with_a_start_outside_the_waveform_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        vreg.settle_time(time, np.full_like(time, 1.5), 1.5, 20e-6)


def test_rise_time_after_start():
    time = np.linspace(0, 10e-6, 10001)
    value = np.clip((time - 6e-6) / 1e-6, 0, 1) * 1.8
    assert vreg.rise_time(time, value, 0.9, 1e-6) == pytest.approx(5.5e-6, abs=2e-9)


def test_rise_time_without_a_rise_or_already_high_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        vreg.rise_time(time, np.zeros_like(time), 0.9, 1e-6)
    with pytest.raises(MeasureError):
        vreg.rise_time(time, np.full_like(time, 1.8), 0.9, 1e-6)


def test_pgood_time_rises_or_reads_none():
    time = np.linspace(0, 10e-6, 10001)
    value = np.clip((time - 6e-6) / 1e-6, 0, 1) * 1.8
    assert vreg.pgood_time(time, value, 0.9, 1e-6) == pytest.approx(5.5e-6, abs=2e-9)
    assert vreg.pgood_time(time, np.zeros_like(time), 0.9, 1e-6) is None


def test_pgood_time_already_high_or_garbled_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        vreg.pgood_time(time, np.full_like(time, 1.8), 0.9, 1e-6)
    with pytest.raises(MeasureError):
        vreg.pgood_time(time, np.zeros_like(time), 0.9, 20e-6)
    with pytest.raises(MeasureError):
        vreg.pgood_time(time[:1], np.zeros(1), 0.9, 0.0)
