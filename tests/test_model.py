import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import loopgain, model
from lahfwd.measure import MeasureError
from lahfwd.model import ModelError

CASES = Path(__file__).parent / "cases"


def parameters(ring=((0.0, 0.3e9), (1.8, 2.1e9)), fmax=3e9, mismatch=0.0, leak=0.0, icp=40e-6):
    return {
        "vdd": 1.8, "fref": 50e6, "kvdd": None, "icp": [icp] * 8, "pump_mismatch": mismatch, "pump_leak": leak,
        "r1": 9e3, "c1": 47e-12, "c2": 2.35e-12, "pfd_reset": 300e-12, "divider_fmax": fmax,
        "divider_delay": 200e-12, "vpre": [0.72, 0.9, 1.08], "ring": {band: list(ring) for band in range(16)},
    }


@pytest.fixture(scope="module")
def locked(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model.build("model_locked", folder), folder


# PARAMETER FILE

def test_parameters_survive_a_round_trip(tmp_path):
    written = parameters()
    model.write_parameters(tmp_path / "p.txt", written)
    read = model.read_parameters(tmp_path / "p.txt")
    assert read["r1"] == pytest.approx(9e3)
    assert read["icp"] == pytest.approx([40e-6] * 8)
    assert np.array(read["ring"][15]) == pytest.approx(np.array([[0.0, 0.3e9], [1.8, 2.1e9]]))


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_missing.txt", "absent.txt"])
def test_damaged_parameter_files_fail(name):
    with pytest.raises((ModelError, FileNotFoundError)):
        model.read_parameters(CASES / name)


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_missing.txt", "absent.txt"])
def test_the_model_refuses_damaged_parameter_files(locked, name):
    executable, folder = locked
    (folder / "flat.stimulus").write_text("0\n0\n")
    with pytest.raises(ModelError):
        model.run(executable, [f"+params={CASES / name}", "+stimulus=flat.stimulus", "+band=0", "+icp=0",
                               "+program=6", "+swallow=0"], folder, "damaged")


# MODEL

def test_a_reference_step_gives_the_step_and_then_the_filter_charge_response(locked):
    executable, folder = locked
    errors = model.locked_response(parameters(), 3, 0, 6, 0, 0.9, {5: 1e-9}, 8, folder, executable)
    assert np.max(np.abs(errors[:5])) < 5e-12
    assert errors[5] == pytest.approx(-1e-9, abs=5e-12)
    # 40 fC into the filter moves the ring by Kvco times the integral of vctrl over the next period
    charge, period = -40e-6 * 1e-9, 20e-9
    total = 49.35e-12
    tau = 9e3 * 47e-12 * 2.35e-12 / total
    area = charge * period / total + charge * 47e-12 / (total * 2.35e-12) * tau * (1 - math.exp(-period / tau))
    assert errors[6] - errors[5] == pytest.approx(-1e9 * area / 1.2e9, rel=0.15)


def test_a_reference_step_of_the_other_sign_moves_the_other_way(locked):
    executable, folder = locked
    errors = model.locked_response(parameters(), 3, 0, 6, 0, 0.9, {5: -1e-9}, 8, folder, executable)
    assert errors[5] == pytest.approx(1e-9, abs=5e-12)
    assert errors[6] < errors[5] - 100e-12


def test_steps_outside_the_run_are_refused(locked):
    executable, folder = locked
    with pytest.raises(ModelError):
        model.locked_response(parameters(), 3, 0, 6, 0, 0.9, {8: 1e-9}, 8, folder, executable)


def feedback_period(executable, folder, fmax):
    model.write_parameters(folder / "fast.params", parameters(ring=((0.0, 2.0e9), (1.8, 2.0e9)), fmax=fmax))
    (folder / "flat.stimulus").write_text("0\n0\n")
    text = model.run(executable, ["+params=fast.params", "+stimulus=flat.stimulus", "+band=0", "+icp=0",
                                  "+program=4", "+swallow=0", "+trace"], folder, "fast")
    edges = np.array([float(line.split()[1]) for line in text.split("\n") if line.startswith("fb ")]) * 1e-9
    return np.mean(np.diff(edges[:4]))


def test_the_divider_drops_every_second_edge_above_its_top_frequency(locked):
    executable, folder = locked
    assert feedback_period(executable, folder, 3.0e9) == pytest.approx(16 / 2.0e9, rel=1e-6)
    assert feedback_period(executable, folder, 1.5e9) == pytest.approx(2 * 16 / 2.0e9, rel=1e-6)


# LOOP GAIN

def test_crossover_of_a_loop_with_a_low_zero_and_no_delay():
    icp, kvco, ratio, r1 = 25e-6, 1e9, 24, 9e3
    frequency, margin = loopgain.crossover(icp, kvco, ratio, r1, 1e-6, 1e-18, 1e15)
    assert frequency == pytest.approx(icp * r1 * kvco / (2 * math.pi * ratio), rel=1e-2)
    assert margin == pytest.approx(90, abs=1)


def test_the_half_period_delay_takes_its_phase_from_the_margin():
    icp, kvco, ratio, r1 = 25e-6, 1e9, 24, 9e3
    frequency, undelayed = loopgain.crossover(icp, kvco, ratio, r1, 47e-12, 2.35e-12, 1e15)
    delayed_frequency, delayed = loopgain.crossover(icp, kvco, ratio, r1, 47e-12, 2.35e-12, 50e6)
    assert delayed_frequency == pytest.approx(frequency)
    assert undelayed - delayed == pytest.approx(360 * frequency * 0.5 / 50e6, rel=1e-6)


def test_crossover_refuses_a_zero_current():
    with pytest.raises(MeasureError):
        loopgain.crossover(0.0, 1e9, 24, 9e3, 47e-12, 2.35e-12, 50e6)


def test_lock_point_on_a_piecewise_table():
    points = [(0.0, 0.5e9), (0.72, 1.0e9), (0.9, 1.2e9), (1.8, 1.6e9)]
    volts, slope = loopgain.lock_point(points, 1.1e9)
    assert volts == pytest.approx(0.81)
    assert slope == pytest.approx(0.2e9 / 0.18)
    volts, slope = loopgain.lock_point(points[::-1], 1.3e9)
    assert slope == pytest.approx(0.4e9 / 0.9)
    with pytest.raises(MeasureError):
        loopgain.lock_point(points, 1.7e9)


# RESULT LINES

def test_result_lines_are_read_and_missing_or_garbled_ones_fail():
    text = "state 5 at 1.0 us\ncold_lock 1\nband 4\n- done\n"
    assert model.results(text, ("cold_lock", "band")) == {"cold_lock": 1.0, "band": 4.0}
    with pytest.raises(ModelError):
        model.results(text, ("cold_lock", "icp"))
    with pytest.raises(ModelError):
        model.results("cold_lock yes\n", ("cold_lock",))
