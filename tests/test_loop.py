import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lahfwd import cosim, measure, spice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop", ROOT / "benches/loop/loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


@pytest.mark.parametrize("gain, code", [(700e6, 3), (1400e6, 0), (350e6, 7), (500e6, 6)])
def test_pump_code_follows_the_oscillator_gain(gain, code):
    assert loop.pump_code(gain, 1.8) == code


def test_pump_code_scales_with_supply():
    assert loop.pump_code(560e6, 1.8) != loop.pump_code(560e6, 1.8 * 2)


# START SEQUENCE

@pytest.mark.parametrize("latency", [0, 1])
def test_program_writes_codes_then_force_and_waits_for_locked(latency):
    sequence = loop.program({"band": 4}, 2, False, latency)
    assert sequence[:2] == [None, None]
    assert sequence[2] == (cosim.OVERRIDES, 4 | 2 << 4)
    assert sequence[3] == (cosim.RATIO, 24)
    assert sequence[4] == (cosim.CONTROL, cosim.START | cosim.MANUAL | cosim.FORCE)
    assert sequence[5:] == [None] * latency
    assert loop.program({"band": 4}, 2, True, latency)[4][1] & cosim.BYPASS


def test_burst_edges_are_one_burst_period_apart():
    edges = loop.burst([None] * 6)
    assert np.diff(edges) == pytest.approx(loop.BURST_PERIOD)
    assert edges[0] == pytest.approx(loop.RESET_RELEASE + loop.BURST_PERIOD / 2)


def test_release_must_follow_the_burst():
    time = np.array([0, 10e-9, 10.1e-9, 40e-9])
    table = {"time": time, "v(pfd_rst)": np.array([1.8, 1.8, 0.0, 0.0])}
    assert loop.released(table, 1.8, 9e-9) == pytest.approx(10.05e-9)
    with pytest.raises(spice.SimulationError, match="before the last burst edge"):
        loop.released(table, 1.8, 12e-9)
    with pytest.raises(spice.SimulationError, match="never released"):
        loop.released({"time": time, "v(pfd_rst)": np.full(4, 1.8)}, 1.8, 9e-9)


# DIVIDER DELAY AND LOCKED PERIOD

def test_ring_period_is_read_at_the_preset():
    vctrl = np.array([0.896, 0.897, 0.898, 0.899, 0.900, 0.901])
    periods = 900e-12 - 0.76e-12 * (vctrl - 0.900) * 1e3
    clock = np.concatenate([[0.0], np.cumsum(periods)])
    assert loop.ring_period(clock, vctrl, 0.900) == pytest.approx(900e-12, abs=0.01e-12)
    assert loop.ring_period(clock, vctrl, 0.905) == pytest.approx(900e-12 - 3.8e-12, abs=0.01e-12)
    assert loop.ring_period(clock[::-1] * -1, vctrl[::-1], 0.900) == pytest.approx(900e-12, abs=0.01e-12)


def test_ring_period_needs_five_periods_with_their_vctrl():
    with pytest.raises(measure.MeasureError):
        loop.ring_period(np.arange(5) * 1e-9, np.full(4, 0.9), 0.9)
    with pytest.raises(measure.MeasureError):
        loop.ring_period(np.arange(8) * 1e-9, np.full(6, 0.9), 0.9)


def test_reference_train_steps_late_then_early():
    train, offsets = loop.reference_train(100e-9, 20e-9)
    assert train.size == loop.TEN_CYCLES
    late, early = loop.STEP_CYCLES
    assert train[late - 1] == pytest.approx(100e-9 + (late - 1) * 20e-9)
    assert train[late] == pytest.approx(100e-9 + late * 20e-9 + loop.CYCLE_STEP)
    assert train[early] == pytest.approx(100e-9 + early * 20e-9 - loop.CYCLE_STEP)
    steps = np.diff(offsets, prepend=0.0)
    assert list(steps[steps != 0] / loop.CYCLE_STEP) == pytest.approx([1, -2])


# BAND CHOICE

BANDS = 2.4e9 / (1 + 0.3 * np.arange(16))


@pytest.mark.parametrize("target, band", [(1.2e9, 3), (1.05e9, 4), (1.11e9, 4), (1.12e9, 4), (3e9, 0), (0.2e9, 15)])
def test_nearest_band_bisects_like_the_search(target, band):
    chosen, measured = loop.nearest_band(lambda trial: BANDS[trial], target)
    assert chosen == band
    assert chosen == int(np.argmin(np.abs(BANDS - target)))
    assert len(measured) <= 6


def test_nearest_band_picks_the_nearer_of_two_in_both_orders():
    assert loop.nearest_band(lambda trial: [1.30e9, 1.19e9, 1.0e9][trial], 1.2e9, bands=3)[0] == 1
    assert loop.nearest_band(lambda trial: [1.30e9, 1.21e9, 1.0e9][trial], 1.2e9, bands=3)[0] == 1
    assert loop.nearest_band(lambda trial: [1.21e9, 1.10e9, 1.0e9][trial], 1.2e9, bands=3)[0] == 0
    assert loop.nearest_band(lambda trial: [1.30e9, 1.0e9, 0.9e9][trial], 1.2e9, bands=3)[0] == 0
