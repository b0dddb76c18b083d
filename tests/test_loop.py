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
def test_program_idles_on_manual_codes_then_forces(latency):
    sequence = loop.program({"band": 4}, 2, False, latency)
    assert sequence[:2] == [None, None]
    assert sequence[2] == (cosim.OVERRIDES, 4 | 2 << 4)
    assert sequence[3] == (cosim.RATIO, 24)
    assert sequence[4] == (cosim.CONTROL, cosim.MANUAL)
    idle = slice(5, 5 + loop.IDLE_EDGES)
    assert sequence[idle] == [None] * loop.IDLE_EDGES
    assert sequence[5 + loop.IDLE_EDGES] == (cosim.CONTROL, cosim.START | cosim.MANUAL | cosim.FORCE)
    assert sequence[6 + loop.IDLE_EDGES:] == [None] * latency
    bypassed = loop.program({"band": 4}, 2, True, latency)
    assert bypassed[4][1] & cosim.BYPASS and bypassed[5 + loop.IDLE_EDGES][1] & cosim.BYPASS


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

def test_ring_period_is_the_mean_ck_period():
    periods = np.array([899.0, 901.0, 899.5, 900.5, 900.0, 900.0]) * 1e-12
    clock = 5e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    assert loop.ring_period(clock) == pytest.approx(900e-12, abs=0.01e-12)
    assert loop.ring_period(clock[:4].tolist() + (clock[4:] + 9e-12).tolist()) == pytest.approx(901.5e-12, abs=0.01e-12)


def test_ring_period_needs_five_periods_in_time_order():
    with pytest.raises(measure.MeasureError, match="five ck periods"):
        loop.ring_period(np.arange(5) * 1e-9)
    with pytest.raises(measure.MeasureError, match="five ck periods"):
        loop.ring_period([])
    with pytest.raises(measure.MeasureError, match="time order"):
        loop.ring_period(np.arange(8)[::-1] * 1e-9)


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


def held_table(release=150e-9, ring_time=900e-12, fb_phase=7.3e-9, trailing=2e-3, vdd=1.8):
    """A held IDLE: ck and fb as sines rising through half supply at k periods, vctrl flat at 0.902 V, the zero node trailing it."""
    time = np.arange(0, release + 3e-9, 5e-12)
    ck = vdd / 2 * (1 + np.sin(2 * np.pi * time / ring_time))
    fb_period = loop.RATIO * ring_time
    fb = vdd / 2 * (1 + np.sin(2 * np.pi * (time - fb_phase) / fb_period))
    return {"time": time, "v(xip.ck)": ck, "v(fb)": fb, "v(xip.vctrl)": np.full(time.size, 0.902),
            "v(xip.xlpf.zero)": np.full(time.size, 0.902 - trailing)}


def test_held_start_reads_the_period_and_continues_fb():
    start = loop.held_start(held_table(), 1.8, 150e-9)
    period = loop.RATIO * 900e-12
    assert start["period"] == pytest.approx(period, rel=1e-4)
    # fb rises at 7.3 ns + k x 21.6 ns; the last before 150 ns is at 137.9 ns, the next at 159.5 ns
    assert start["first"] == pytest.approx(7.3e-9 + 7 * period, abs=2e-12)
    assert start["held"] == pytest.approx(0.902)
    assert start["trailing"] == pytest.approx(2e-3)


def test_held_vctrl_is_the_mean_over_the_window_before_the_release():
    table = held_table()
    time = table["time"]
    # a millivolt of ripple, and a kick after the guard that must not count
    table["v(xip.vctrl)"] = 0.902 + 1e-3 * np.sin(2 * np.pi * time / 1.9e-9)  # ten periods in the window
    table["v(xip.vctrl)"][time > 150e-9 - loop.HELD_GUARD] = 0.5
    held, trailing = loop.held_vctrl(table, 150e-9, "v(xip.vctrl)", "v(xip.xlpf.zero)")
    assert held == pytest.approx(0.902, abs=20e-6)
    assert trailing == pytest.approx(2e-3, abs=20e-6)
    with pytest.raises(measure.MeasureError, match="not inside the run"):
        loop.held_vctrl({name: value[:5] for name, value in table.items()}, 150e-9, "v(xip.vctrl)", "v(xip.xlpf.zero)")


def test_held_start_needs_an_fb_edge_and_ck_periods_before_the_release():
    table = held_table()
    table["v(fb)"] = np.zeros(table["time"].size)
    with pytest.raises(measure.MeasureError, match="no fb edge"):
        loop.held_start(table, 1.8, 150e-9)
    with pytest.raises(measure.MeasureError, match="five ck periods"):
        loop.held_start(held_table(ring_time=8e-9), 1.8, 150e-9)


def test_a_burst_inside_the_idle_hold_fails():
    with pytest.raises(spice.SimulationError, match="IDLE hold"):
        loop.logic_lines(None, "/tmp/logic.so", [None, None], [2.5e-9, 5.5e-9], ["pre"])


def test_placed_train_is_the_runs_own_when_it_agrees_with_the_held_ring():
    text = "train_first_s = 1.523400e-07\ntrain_period_s = 2.190000e-08\n"
    start = {"first": 152.3404e-9, "period": 21.9003e-9}
    assert loop.placed_train(text, start) == pytest.approx((152.34e-9, 21.9e-9), abs=1e-18)


@pytest.mark.parametrize("first, period", [(152.3400e-9 + 2e-12, 21.9e-9), (152.3400e-9 - 2e-12, 21.9e-9),
                                           (152.34e-9, 21.9e-9 + 2e-12), (152.34e-9, 21.9e-9 - 2e-12)])
def test_placed_train_fails_when_the_run_and_the_bench_disagree(first, period):
    text = "train_first_s = 1.523400e-07\ntrain_period_s = 2.190000e-08\n"
    with pytest.raises(spice.SimulationError, match="placed its train"):
        loop.placed_train(text, {"first": first, "period": period})


def test_placed_train_fails_without_the_runs_figures():
    with pytest.raises(spice.SimulationError, match="lacks"):
        loop.placed_train("train_first_s = 1.5e-07\n", {"first": 1.5e-7, "period": 2.19e-8})
