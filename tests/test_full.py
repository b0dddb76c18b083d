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


# PULL-IN

def test_pull_in_of_a_ringing_step_is_the_edge_after_the_last_exit():
    edges, errors = train([-2000, -1200, -500, -80, 150, 120, 60, -30, 10])
    assert full.pull_in(edges, errors) == pytest.approx(6 * PERIOD)
    edges, errors = train([2000, 1200, 500, 80, -150, -120, -60, 30, -10])
    assert full.pull_in(edges, errors) == pytest.approx(6 * PERIOD)


def test_pull_in_needs_a_settled_tail():
    edges, errors = train([-2000, -500], tail=full.LAST_CYCLES - 1)
    with pytest.raises(measure.MeasureError, match="not complete"):
        full.pull_in(edges, errors)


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


# PREAMBLE

def test_preamble_takes_the_includes_that_the_ring_tuning_passes(tmp_path):
    corner = object.__new__(full.Corner)
    corner.bench, corner.name, corner.header, corner.folder = "loop", "tt_027C_1v80", tmp_path / "header.spice", tmp_path
    whole = corner.preamble("whole loop")
    assert f'.include "{tmp_path / "netlist.spice"}"' in whole
    assert f'.include "{ROOT / "cells/lahfwd.spice"}"' in whole
    assert corner.preamble("whole loop", None) == whole
    named = corner.preamble("ring tuning", [tmp_path / "ring.spice"])
    assert f'.include "{tmp_path / "ring.spice"}"' in named and "netlist.spice" not in named
