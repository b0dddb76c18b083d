import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lahfwd import measure

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("full", ROOT / "benches/loop/full.py")
full = importlib.util.module_from_spec(spec)
spec.loader.exec_module(full)

PERIOD = 20e-9
FIRST = 272.5e-9


def train(errors_ps, tail=full.LAST_CYCLES, tail_ps=5.0):
    """Reference edges from FIRST at 50 MHz and their phase errors, with a settled tail."""
    errors = np.array([*errors_ps, *[tail_ps] * tail]) * 1e-12
    return FIRST + PERIOD * np.arange(errors.size), errors


# PULL-IN AND SETTLING

def test_settle_times_of_a_ringing_step():
    edges, errors = train([-2000, -1200, -500, -80, 150, 120, 60, -30, 10])
    pulled, settled = full.settle_times(edges, errors)
    assert pulled == pytest.approx(3 * PERIOD)
    assert settled == pytest.approx(6 * PERIOD)


def test_settle_times_ignore_the_sign_of_the_error():
    edges, errors = train([2000, 1200, 500, 80, -150, -120, -60, 30, -10])
    assert full.settle_times(edges, errors) == pytest.approx((3 * PERIOD, 6 * PERIOD))


def test_settle_times_take_the_first_entry_and_the_last_exit_in_both_orders():
    edges, errors = train([-500, 50, 300, 20, 10])
    assert full.settle_times(edges, errors) == pytest.approx((1 * PERIOD, 3 * PERIOD))
    edges, errors = train([-500, 300, 50, 20, 10])
    assert full.settle_times(edges, errors) == pytest.approx((2 * PERIOD, 2 * PERIOD))


def test_the_band_is_100_ps_either_side():
    edges, errors = train([-2000, -99.5, -100.5, 20])
    assert full.settle_times(edges, errors) == pytest.approx((1 * PERIOD, 3 * PERIOD))


def test_settle_times_need_a_settled_tail():
    edges, errors = train([-2000, -500], tail=full.LAST_CYCLES - 1)
    with pytest.raises(measure.MeasureError, match="only 19 edges"):
        full.settle_times(edges, errors)
    edges, errors = train([-2000, -500], tail=0)
    with pytest.raises(measure.MeasureError, match="never came within"):
        full.settle_times(edges, errors)
    edges, errors = train([-2000, 50, -500], tail=0)
    with pytest.raises(measure.MeasureError, match="only 0 edges"):
        full.settle_times(edges, errors)


@pytest.mark.parametrize("edges, errors, message", [
    ([0, 20e-9, 40e-9], [0, 0], "do not pair up"),
    ([], [], "do not pair up"),
    ([0, 20e-9, 40e-9], [0, np.nan, 0], "not finite"),
    ([0, 40e-9, 20e-9], [0, 0, 0], "rising order"),
    ([[0, 20e-9]], [[0, 0]], "do not pair up"),
])
def test_settle_times_refuse_garbled_input(edges, errors, message):
    with pytest.raises(measure.MeasureError, match=message):
        full.settle_times(edges, errors, tail=1)


# HELD RING

def test_held_frequency_is_24_over_the_mean_fb_period():
    feedback = 3e-9 + np.arange(14) * 20.1e-9
    assert full.held_frequency(feedback, 100e-9, 250e-9) == pytest.approx(24 / 20.1e-9)
    feedback[8:] += 1e-9
    assert full.held_frequency(feedback, 100e-9, 250e-9) == pytest.approx(24 * 7 / (7 * 20.1e-9 + 1e-9))


def test_held_frequency_needs_three_edges_in_order():
    with pytest.raises(measure.MeasureError, match="too few"):
        full.held_frequency([120e-9, 140e-9, 260e-9], 100e-9, 250e-9)
    with pytest.raises(measure.MeasureError, match="rising order"):
        full.held_frequency([120e-9, 160e-9, 140e-9], 100e-9, 250e-9)
    with pytest.raises(measure.MeasureError, match="too few"):
        full.held_frequency([], 100e-9, 250e-9)


# MODEL AGAINST TRANSISTORS

def test_model_difference_is_the_largest_in_percent_of_the_step():
    transistor = np.zeros(10)
    modelled = np.zeros(10)
    modelled[3], modelled[7] = 0.5e-9, -0.3e-9
    assert full.model_difference(transistor, modelled) == pytest.approx(25.0)
    assert full.model_difference(modelled, transistor) == pytest.approx(25.0)
    modelled[3], modelled[7] = 0.3e-9, -0.5e-9
    assert full.model_difference(transistor, modelled) == pytest.approx(25.0)
    assert full.model_difference(transistor + 1e-9, modelled + 1e-9) == pytest.approx(25.0)


@pytest.mark.parametrize("transistor, modelled, message", [
    (np.zeros(10), np.zeros(9), "do not pair up"),
    ([], [], "do not pair up"),
    (np.zeros(3), [0, np.inf, 0], "not finite"),
])
def test_model_difference_refuses_garbled_input(transistor, modelled, message):
    with pytest.raises(measure.MeasureError, match=message):
        full.model_difference(transistor, modelled)


# REFERENCE EDGES

def test_reference_edges_leave_out_one_too_near_the_end():
    time = np.arange(0, 55.001e-9, 10e-12)
    reference = 1.8 * ((np.mod(time - 10e-9, PERIOD) < PERIOD / 2) & (time >= 10e-9))
    assert full.reference_edges(time, reference, 1.8) == pytest.approx([10e-9, 30e-9], abs=10e-12)
    longer = np.arange(0, 65.001e-9, 10e-12)
    reference = 1.8 * ((np.mod(longer - 10e-9, PERIOD) < PERIOD / 2) & (longer >= 10e-9))
    assert full.reference_edges(longer, reference, 1.8) == pytest.approx([10e-9, 30e-9, 50e-9], abs=10e-12)


# MODEL START

def test_model_start_is_where_the_table_gives_the_rate():
    table = [(0.72, 0.95e9), (0.90, 1.10e9), (1.08, 1.25e9)]
    assert full.model_start(table, 1.175e9) == pytest.approx(0.99, abs=1e-9)
    # a table given out of order is sorted by vctrl first
    assert full.model_start(table[::-1], 1.175e9) == pytest.approx(0.99, abs=1e-9)


def test_model_start_refuses_a_rate_outside_the_table():
    with pytest.raises(measure.MeasureError, match="does not hold"):
        full.model_start([(0.72, 0.95e9), (1.08, 1.25e9)], 2.5e9)


def test_model_start_refuses_a_table_that_does_not_rise():
    with pytest.raises(measure.MeasureError, match="does not rise"):
        full.model_start([(0.72, 1.25e9), (1.08, 0.95e9)], 1.1e9)
