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
    train, offsets = loop.reference_train(100e-9)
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
    text = "train_first_s = 1.523400e-07\nfb_period_s = 2.190000e-08\n"
    start = {"first": 152.3404e-9, "period": 21.9003e-9}
    assert loop.placed_train(text, start) == pytest.approx(152.34e-9, abs=1e-18)


@pytest.mark.parametrize("first, period", [(152.3400e-9 + 2e-12, 21.9e-9), (152.3400e-9 - 2e-12, 21.9e-9),
                                           (152.34e-9, 21.9e-9 + 2e-12), (152.34e-9, 21.9e-9 - 2e-12)])
def test_placed_train_fails_when_the_run_and_the_bench_disagree(first, period):
    text = "train_first_s = 1.523400e-07\nfb_period_s = 2.190000e-08\n"
    with pytest.raises(spice.SimulationError, match="placed its train"):
        loop.placed_train(text, {"first": first, "period": period})


def test_placed_train_fails_without_the_runs_figures():
    with pytest.raises(spice.SimulationError, match="lacks"):
        loop.placed_train("train_first_s = 1.5e-07\n", {"first": 1.5e-7, "period": 2.19e-8})


# SETTLING RUN

def test_settle_train_runs_at_the_reference_and_steps_late_once():
    train = loop.settle_train(200e-9)
    assert train.size == loop.STEP_EDGE + loop.AFTER_STEP
    gaps = np.diff(train)
    assert gaps[:loop.STEP_EDGE - 1] == pytest.approx(20e-9, abs=1e-15)
    assert gaps[loop.STEP_EDGE - 1] == pytest.approx(20e-9 + loop.PHASE_STEP, abs=1e-15)
    assert gaps[loop.STEP_EDGE:] == pytest.approx(20e-9, abs=1e-15)
    assert train[0] == 200e-9


def _settled_errors(pulled_edges, tail_ps=30.0):
    """Errors that fall from -2 ns to within 100 ps at edge pulled_edges, then a 2 ns step that decays to tail_ps."""
    count = loop.STEP_EDGE + loop.AFTER_STEP
    cycles = np.arange(count)
    errors = np.full(count, 20e-12)
    errors[:pulled_edges] = np.linspace(-2e-9, -150e-12, pulled_edges)
    after = cycles[loop.STEP_EDGE:] - loop.STEP_EDGE
    errors[loop.STEP_EDGE:] = tail_ps * 1e-12 + 2e-9 * np.exp(-after / 4.0)
    return 150e-9 + 20e-9 * cycles, errors


def test_settle_figures_read_pull_in_and_the_last_cycles():
    reference, errors = _settled_errors(100)
    figures = loop.settle_figures(reference, errors)
    assert figures["pull_in_us"] == pytest.approx(2.0)
    assert figures["phase_error_ps"] == pytest.approx(30.0, abs=0.01)
    assert figures["lock_error_ps"] == pytest.approx(30.0 + 2000 * np.exp(-(loop.AFTER_STEP - 20) / 4.0), abs=1e-6)


def test_settle_figures_are_withheld_when_the_step_comes_before_pull_in():
    reference, errors = _settled_errors(loop.STEP_EDGE - 5)
    with pytest.raises(measure.MeasureError, match="not complete"):
        loop.settle_figures(reference, errors)


def test_model_step_starts_the_model_on_the_runs_offset(monkeypatch, tmp_path):
    from lahfwd import model
    asked = {}
    cycles = loop.STEP_EDGE + loop.AFTER_STEP
    response = np.where(np.arange(cycles) >= loop.STEP_EDGE, 0.0, -2e-9)
    response[30:loop.STEP_EDGE] = 10e-12

    def locked_response(parameters, band, icp, program, swallow, vctrl, steps, count, folder, executable=None):
        asked.update(fref=parameters["fref"], band=band, icp=icp, vctrl=vctrl, steps=steps, count=count)
        return response.copy()

    monkeypatch.setattr(model, "locked_response", locked_response)
    # the model's ring runs at 1.1 GHz at 0.9 V, so its fb period there is 21.818 ns
    parameters = {"ring": {3: [(0.8, 1.0e9), (1.0, 1.2e9)]}}
    run = response.copy()
    run[loop.STEP_EDGE + 4] += 300e-12
    reference = 113.5e-9 + 20e-9 * np.arange(cycles)
    difference, pulled = loop.model_step(parameters, {"band": 3}, 2, 0.9, reference, run, tmp_path / "settle", None)
    assert asked["fref"] == 50e6 and asked["band"] == 3 and asked["icp"] == 2 and asked["vctrl"] == 0.9
    assert asked["count"] == cycles
    assert asked["steps"][loop.STEP_EDGE] == pytest.approx(2e-9)
    assert asked["steps"][0] == pytest.approx(24 / 1.1e9 + 2e-9 - 20e-9)
    assert difference == pytest.approx(15.0)
    assert pulled == pytest.approx(30 * 20e-9)


# TEN CYCLES AT 24 x 50 MHz

def test_first_hold_interpolates_the_curve_for_24_times_50_mhz():
    volts = np.array([0.0, 0.54, 0.72, 0.81, 0.9, 0.99, 1.08, 1.26, 1.8])
    curve = 1.0e9 + (volts - 0.9) * np.where(volts < 0.9, 0.5e9, 1.0e9)
    hold, gain = loop.first_hold({"band": 1, "volts": volts, "curve": curve})
    assert hold == pytest.approx(1.1)
    assert gain == pytest.approx(1.0e9)
    hold, gain = loop.first_hold({"band": 1, "volts": volts, "curve": curve + 0.35e9})
    assert hold == pytest.approx(0.6)
    assert gain == pytest.approx(0.5e9)


def test_first_hold_fails_when_the_band_cannot_reach_the_target():
    volts = np.array([0.0, 0.9, 1.8])
    with pytest.raises(spice.SimulationError, match="can't be held"):
        loop.first_hold({"band": 1, "volts": volts, "curve": np.array([0.5e9, 0.8e9, 1.1e9])})
    with pytest.raises(spice.SimulationError, match="can't be held"):
        loop.first_hold({"band": 1, "volts": volts, "curve": np.array([1.3e9, 1.5e9, 1.7e9])})


def _run_corrections(text, hold, ring):
    """The control lines run as ngspice would, with ring(hold) giving the ck period read at each pause."""
    names = {"hold_0": hold}
    skipping = False
    for line in text.split("\n"):
        words = line.split()
        if words[0] == "if":
            skipping = not eval(line[3:], {"abs": abs}, names)
        elif words[0] == "end":
            skipping = False
        elif words[0] == "let" and not skipping:
            name = words[1]
            if name.startswith("ring_"):
                names[name] = ring(names[f"hold_{int(name[5:]) - 1}"])
            else:
                names[name] = eval(line.split("=", 1)[1], {"abs": abs}, names)
    return names


def test_hold_corrections_pause_in_order():
    text = loop.hold_corrections((30e-9, 50e-9), "0.9000", 833e-12, 1.0e9, "1.667e-11", 300e-9)
    lines = text.split("\n")
    assert lines[:2] == ["stop when time > 3e-08", "tran 1.667e-11 3.000000e-07 0 1.667e-11"]
    assert lines.count("resume") == 1 and "stop when time > 5e-08" in lines
    assert "meas tran ck_last_2 when v(xip.ck)=0.9000 rise=last from=3.5e-08 to=5e-08" in lines
    assert lines[-1] == "alter vhold = hold_2"


@pytest.mark.parametrize("start", [0.95, 1.02])
def test_hold_corrections_reach_the_target_with_the_whole_ips_own_gain(start):
    # the whole IP: 1.2 GHz at 0.98 V with 0.74 GHz/V, against the tuning curve's 0.9 GHz/V
    ring = lambda hold: 1 / (1.2e9 + 0.74e9 * (hold - 0.98))  # noqa: E731
    text = loop.hold_corrections((40e-9, 65e-9), "0.9000", 833e-12, 0.9e9, "1.667e-11", 300e-9)
    names = _run_corrections(text, start, ring)
    assert names["gain_1"] == pytest.approx(0.9e9)
    assert names["hold_1"] == pytest.approx(start + (0.98 - start) * 0.74 / 0.9)
    assert names["gain_2"] == pytest.approx(0.74e9, rel=1e-6)
    assert names["hold_2"] == pytest.approx(0.98, abs=1e-9)


def test_hold_corrections_keep_the_tuning_gain_after_a_small_move():
    ring = lambda hold: 1 / (1.2e9 + 0.74e9 * (hold - 0.98))  # noqa: E731
    text = loop.hold_corrections((40e-9, 65e-9), "0.9000", 833e-12, 0.9e9, "1.667e-11", 300e-9)
    names = _run_corrections(text, 0.9805, ring)
    assert names["gain_2"] == pytest.approx(0.9e9)
    assert abs(names["hold_2"] - 0.98) < abs(names["hold_1"] - 0.98) < 0.5e-3


def test_reference_rate_is_read_before_the_first_step():
    train, _ = loop.reference_train(100e-9)
    assert loop.reference_rate(train) == pytest.approx(50e6, rel=1e-9)
    assert loop.reference_rate(loop.reference_train(100e-9, 20.02e-9)[0]) == pytest.approx(50e6 / 1.001, rel=1e-9)
    with pytest.raises(measure.MeasureError, match="fewer than"):
        loop.reference_rate(train[:3])


def test_ring_drift_compares_the_window_after_the_last_correction_with_the_last_one():
    release = 112e-9
    early = loop.CORRECTIONS[-1] + loop.DRIFT_GAP + loop.HELD_WINDOW
    time = np.arange(0, release + 2e-9, 5e-12)
    # 833 ps up to the end of the early window, then 833.5 ps
    period = np.where(time < early, 833e-12, 833.5e-12)
    phase = np.cumsum(np.diff(time, prepend=0.0) / period)
    table = {"time": time, "v(xip.ck)": 0.9 * (1 + np.sin(2 * np.pi * phase))}
    assert loop.ring_drift(table, 1.8, release) == pytest.approx(0.060024, abs=0.002)
    table["v(xip.ck)"] = 0.9 * (1 + np.sin(2 * np.pi * time / 833e-12))
    assert loop.ring_drift(table, 1.8, release) == pytest.approx(0.0, abs=0.001)


@pytest.mark.parametrize("fb_phase, expected", [(3.2e-9, 103.7e-9), (13.2e-9, 93.7e-9), (12.0e-9, 92.5e-9),
                                                (11.9e-9, 112.4e-9)])
def test_last_burst_edge_follows_an_fb_edge_no_earlier_than_planned(fb_phase, expected):
    feedback = fb_phase + 20e-9 * np.arange(6)
    pause = feedback[3] + 1e-9
    assert loop.last_burst_edge(feedback, pause, 92.5e-9) == pytest.approx(expected, abs=1e-15)


def test_last_burst_edge_reads_fb_only_before_the_pause():
    feedback = np.array([3.2e-9, 23.2e-9, 43.2e-9, 63.2e-9, 83.7e-9])
    # the edge after the pause, half a nanosecond late, must not count
    assert loop.last_burst_edge(feedback, 70e-9, 92.5e-9) == pytest.approx(103.7e-9, abs=1e-15)
    with pytest.raises(measure.MeasureError, match="no fb edge"):
        loop.last_burst_edge(feedback, 2e-9, 92.5e-9)


def test_placed_last_edge_must_agree_with_fb():
    time = np.arange(0, 120e-9, 5e-12)
    fb = 0.9 * (1 + np.sin(2 * np.pi * (time - 3.2e-9) / 20e-9))
    table = {"time": time, "v(fb)": fb}
    assert loop.placed_last_edge("last_edge_s = 1.037e-07\n", table, 1.8, 92.5e-9) == pytest.approx(103.7e-9)
    with pytest.raises(spice.SimulationError, match="last burst edge"):
        loop.placed_last_edge("last_edge_s = 1.037030e-07\n", table, 1.8, 92.5e-9)
    with pytest.raises(spice.SimulationError, match="lacks"):
        loop.placed_last_edge("train_first_s = 1.037e-07\n", table, 1.8, 92.5e-9)


def _held_run(ring_time):
    """A ten-cycle run's log and table up to just after the release, with the ring held at ring_time."""
    time = np.arange(0, 140e-9, 5e-12)
    fb_phase = 7.3e-9
    ck = 0.9 * (1 + np.sin(2 * np.pi * time / ring_time))
    fb = 0.9 * (1 + np.sin(2 * np.pi * (time - fb_phase) / (loop.RATIO * ring_time)))
    planned = 92.5e-9
    last = loop.last_burst_edge(measure.crossings(time, fb, 0.9, "rise"), loop.CORRECTIONS[-1], planned)
    release = last + 0.4e-9
    table = {"time": time, "v(xip.ck)": ck, "v(fb)": fb, "v(pfd_rst)": np.where(time < release, 1.8, 0.0),
             "v(xip.vctrl)": np.full(time.size, 0.99), "v(xip.xlpf.zero)": np.full(time.size, 0.99)}
    text = f"last_edge_s = {last:.10e}\nhold_2 = 9.9200000000e-01\n"
    return text, 600.0, table, planned, 0.990, []


@pytest.mark.parametrize("ring_time", [1 / 1.1970e9, 1 / 1.2030e9, 1 / 1.134e9])
def test_ten_cycles_are_withheld_off_24_times_50_mhz(ring_time):
    with pytest.raises(loop.OffFrequency, match="outside 0.2%"):
        loop.ten_cycle_figures(type("C", (), {"vdd": 1.8})(), _held_run(ring_time), None)


@pytest.mark.parametrize("ring_time", [1 / 1.1990e9, 1 / 1.2010e9])
def test_ten_cycles_go_on_inside_the_tolerance(ring_time):
    # the frequency check passes, and the run's own train figures are the next thing the bench asks for
    with pytest.raises(spice.SimulationError, match="lacks train_first_s"):
        loop.ten_cycle_figures(type("C", (), {"vdd": 1.8})(), _held_run(ring_time), None)


# POWER BY BLOCK

CASES = ROOT / "tests/cases"


def test_metered_ip_is_the_ip_line_for_line_apart_from_its_meters():
    original = loop.IP_CELL.read_text()
    copy, meters = loop.metered(original)
    names = [column[len("i(v.xip.vmeter_"):-1] for column, _ in meters]
    kept = [line for line in copy.split("\n") if not line.startswith("vmeter_")]
    for name in names:
        kept = [line.replace(f" vdd_{name} ", " vdd ") for line in kept]
    assert kept == original.split("\n")
    assert len(copy.split("\n")) == len(original.split("\n")) + len(meters)
    assert sorted(names) == ["bias", "buf", "counter", "cp", "gate", "pfd", "presc", "retime", "vreg"]
    assert {group for _, group in meters} == set(loop.BLOCKS)
    # each meter sits right after its own instance
    lines = copy.split("\n")
    for name in names:
        meter = lines.index(f"vmeter_{name} vdd vdd_{name} 0")
        assert lines[meter - 1].startswith(f"x{name} vdd_{name} ")


def test_metered_ip_fails_on_a_block_outside_the_groups_or_a_missing_one():
    with pytest.raises(spice.SimulationError, match="xspare"):
        loop.metered((CASES / "ip_unmetered_block.spice").read_text())
    with pytest.raises(spice.SimulationError, match="no ckgate"):
        loop.metered((CASES / "ip_without_gate.spice").read_text())


def test_meters_add_up_to_the_supply_in_ngspice(tmp_path):
    # Every cell is a resistor from vdd to vss, so each block draws vdd^2/R
    copy, meters = loop.metered(loop.IP_CELL.read_text())
    (tmp_path / "ip.spice").write_text(copy)
    columns = ["i(vdd)"] + [column for column, _ in meters]
    deck = "\n".join([
        "metered ip",
        ".param wire_scale=1",
        f'.include "{CASES / "ip_resistor_cells.spice"}"',
        '.include "ip.spice"',
        "vdd vdd 0 1.8",
        "xip vdd 0 ref_in clk_out fb band3 band2 band1 band0 icp2 icp1 icp0 p2 p1 p0 s1 s0 bypass frz pre vsel1 "
        "vsel0 bias_en pfd_rst gate_en rst_n pgood lahfwd",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(columns)}",
        "tran 1n 10n",
        f"wrdata ip.txt {' '.join(columns)}",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, tmp_path, "ip", timeout=60)
    table = spice.read_table(tmp_path / "ip.txt", columns)
    powers = loop.block_powers(table, meters, 1.8, 2e-9, 8e-9)
    squared = 1.8 ** 2
    expected = {"ring": squared / 1e3, "buffer": squared / 2e3, "divider": squared * (1 / 4e3 + 1 / 8e3 + 1 / 16e3),
                "pump": squared * (1 / 12e3 + 1 / 3e3 + 1 / 6e3), "gate": squared / 5e3}
    for group, power in expected.items():
        assert powers[group] == pytest.approx(power, rel=1e-3)
    drawn = measure.average_power(table["time"], table["i(vdd)"], 1.8, 2e-9, 8e-9)
    assert loop.check_blocks(powers, drawn) == pytest.approx(drawn, rel=1e-4)


def test_block_powers_follow_each_meter_in_time():
    time = np.linspace(0, 10e-9, 1001)
    table = {"time": time, "a": np.where(time < 5e-9, 1e-3, 3e-3), "b": np.full(time.size, 0.5e-3)}
    powers = loop.block_powers(table, [("a", "ring"), ("b", "gate")], 1.8, 5e-9, 10e-9)
    assert powers["ring"] == pytest.approx(5.4e-3, rel=1e-3)
    assert powers["gate"] == pytest.approx(0.9e-3)
    assert powers["pump"] == 0.0
    assert loop.block_powers(table, [("a", "ring")], 1.8, 0, 5e-9)["ring"] == pytest.approx(1.8e-3, rel=1e-2)


@pytest.mark.parametrize("blocks, drawn", [((1.0e-3, 2.0e-3), 3.0e-3), ((2.0e-3, 1.0e-3), 3.002e-3), ((1.0e-3, 2.0e-3), 2.998e-3)])
def test_block_sum_inside_the_tolerance_passes(blocks, drawn):
    assert loop.check_blocks(dict(zip(("ring", "gate"), blocks)), drawn) == pytest.approx(3.0e-3)


@pytest.mark.parametrize("blocks, drawn", [((1.0e-3, 2.0e-3), 3.01e-3), ((2.0e-3, 1.0e-3), 2.99e-3), ((1.0e-3, 2.0e-3), 6.0e-3),
                                           ((0.0, 0.0), 0.0), ((1.0e-3, 2.0e-3), float("nan"))])
def test_block_sum_outside_the_tolerance_fails(blocks, drawn):
    with pytest.raises(measure.MeasureError, match="apart"):
        loop.check_blocks(dict(zip(("ring", "gate"), blocks)), drawn)


def _powered_cycles(running=True):
    """A ten-cycle table whose clk_out runs at 24 x 50 MHz, 40% high before the power window and 53% inside it.

    The ring's meter draws 1 mA throughout and the gate's 0.5 mA before the window and 0.25 mA inside it. Without
    running, clk_out stops at the start of the power window.
    """
    train, offsets = loop.reference_train(30e-9)
    period = loop.REFERENCE_PERIOD
    settled = train[-loop.POWER_CYCLES] - period / 2
    time = np.arange(0, train[-1] + period, 5e-12)
    clock = 1 / loop.TARGET
    rises = np.arange(0.2e-9, time[-1] - clock, clock)
    if not running:
        rises = rises[rises < settled]
    high = np.where(rises < settled, 0.40, 0.53) * clock
    value = np.zeros_like(time)
    for edge, width in zip(rises, high):
        value += np.clip((time - edge) / 20e-12 + 0.5, 0, 1) - np.clip((time - edge - width) / 20e-12 + 0.5, 0, 1)
    ring, gate = np.full(time.size, 1e-3), np.where(time < settled, 0.5e-3, 0.25e-3)
    flat = np.full(time.size, 0.9)
    table = {"time": time, "v(fb)": flat, "v(xip.ck)": flat, "v(xip.d)": flat, "v(xip.vctrl)": flat,
             "v(xip.xlpf.zero)": flat, "v(clk_out)": 1.8 * value, "i(vdd)": -(ring + gate), "ring": ring, "gate": gate}
    return table, train, offsets


def test_ten_cycles_read_the_duty_cycle_and_blocks_over_the_power_window():
    table, train, offsets = _powered_cycles()
    out = loop.cycle_figures(type("C", (), {"vdd": 1.8})(), table, train, offsets, loop.REFERENCE_PERIOD, None, 0.9,
                             [("ring", "ring"), ("gate", "gate")])
    assert out["power_mw"] == pytest.approx(1.8 * 1.25, rel=1e-3)
    assert out["power_ring_mw"] == pytest.approx(1.8, rel=1e-3)
    assert out["power_gate_mw"] == pytest.approx(0.45, rel=1e-3)
    assert out["power_pump_mw"] == 0.0
    assert out["clk_out_duty_pct"] == pytest.approx(53.0, abs=0.05)


def test_ten_cycles_withhold_the_duty_cycle_and_blocks_when_clk_out_stops(capsys):
    table, train, offsets = _powered_cycles(running=False)
    out = loop.cycle_figures(type("C", (), {"vdd": 1.8})(), table, train, offsets, loop.REFERENCE_PERIOD, None, 0.9,
                             [("ring", "ring"), ("gate", "gate")])
    assert not {"power_mw", "power_ring_mw", "clk_out_duty_pct"} & set(out)
    assert "ten cycles, duty" in capsys.readouterr().err
