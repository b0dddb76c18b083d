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


# RELOCK

PERIOD = 20e-9


def decaying(first, ratio, cycles=model.RELOCK_CYCLES):
    return [(k * PERIOD, first * ratio**k) for k in range(cycles)]


@pytest.mark.parametrize("first, ratio", [(2e-9, 0.9), (-2e-9, 0.9), (2e-9, -0.9)])
def test_relock_is_the_first_edge_from_which_the_error_stays_under_100_ps(first, ratio):
    # 2 ns x 0.9^k falls under 100 ps at k = 29, whichever its sign
    assert model.relock_time(decaying(first, ratio), PERIOD) == pytest.approx(29 * PERIOD, rel=1e-9)


def test_a_late_error_restarts_the_relock():
    pairs = decaying(2e-9, 0.9)
    pairs[1000] = (1000 * PERIOD, -150e-12)
    assert model.relock_time(pairs, PERIOD) == pytest.approx(1001 * PERIOD, rel=1e-9)


def test_a_cycle_without_a_detector_pair_counts_as_unsettled():
    pairs = decaying(2e-9, 0.9)
    del pairs[700]
    assert model.relock_time(pairs, PERIOD) == pytest.approx(701 * PERIOD, rel=1e-9)


def test_a_relock_that_never_reaches_100_ps_fails():
    pairs = [(k * PERIOD, 2e-9 * 0.9**k + 100e-12) for k in range(model.RELOCK_CYCLES)]
    with pytest.raises(MeasureError):
        model.relock_time(pairs, PERIOD)


def test_a_relock_held_for_too_few_cycles_fails():
    cycles = model.RELOCK_CYCLES
    held = [(k * PERIOD, 0.0 if k >= cycles - model.RELOCK_HOLD else 1e-9) for k in range(cycles)]
    assert model.relock_time(held, PERIOD) == pytest.approx((cycles - model.RELOCK_HOLD) * PERIOD, rel=1e-9)
    short = [(k * PERIOD, 0.0 if k > cycles - model.RELOCK_HOLD else 1e-9) for k in range(cycles)]
    with pytest.raises(MeasureError):
        model.relock_time(short, PERIOD)


@pytest.mark.parametrize("pair", [(0.5 * PERIOD, 0.0), (model.RELOCK_CYCLES * PERIOD, 0.0), (-PERIOD, 0.0),
                                  (3 * PERIOD, 1e-12)])
def test_pairs_off_the_grid_or_twice_on_one_edge_fail(pair):
    pairs = decaying(2e-9, 0.9)
    pairs.append(pair)
    with pytest.raises(ModelError):
        model.relock_time(pairs, PERIOD)


def test_pair_lines_are_read_and_garbled_ones_fail():
    text = "relock_flag 1\npair 0.000000e+00 -2.0e-03\npair 4.000000e-08 1.5e-10\nstate 6\n"
    assert model.pairs(text) == [(0.0, -2e-3), (40e-9, 150e-12)]
    for garbled in ("pair 4.0e-08 abc\n", "pair 4.0e-08\n", "pair 4.0e-08 1e-12 7\n"):
        with pytest.raises(ModelError):
            model.pairs(text + garbled)


def test_the_error_at_the_flag_is_that_of_its_edge():
    pairs = decaying(2e-9, 0.5, cycles=8)
    assert model.error_at(pairs, 3 * PERIOD, PERIOD) == pytest.approx(0.25e-9)
    assert model.error_at(pairs, 9 * PERIOD, PERIOD) is None


@pytest.mark.parametrize("order", [(16, 24), (24, 16)])
def test_relock_figures_take_the_later_time_of_each_n_and_the_worst_n(order):
    times = {16: (1e-6, 3e-6), 24: (4e-6, 2e-6)}
    figures = model.relock_figures({ratio: times[ratio] for ratio in order})
    assert figures["relock_us"] == pytest.approx(4.0)
    assert figures["relock_phase_us"] == pytest.approx(4.0)
    assert figures["relock_flag_us"] == pytest.approx(3.0)
    assert figures["relock_phase_n16_us"] == pytest.approx(1.0)
    assert figures["relock_flag_n24_us"] == pytest.approx(2.0)
    flag_later = model.relock_figures({16: (1e-6, 3e-6), 24: (2e-6, 2.5e-6)})
    assert flag_later["relock_us"] == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        model.relock_figures({})


@pytest.fixture(scope="module")
def cold(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cold")
    return model.build("model_cold", folder, with_logic=True), folder


def relock_after_outage(cold, scale):
    executable, folder = cold
    fitted = model.read_parameters(CASES / "model_params_tt.txt")
    model.write_parameters(folder / "scaled.params", dict(fitted, icp=[current * scale for current in fitted["icp"]]))
    found = model.cold_start(folder / "scaled.params", 24, folder, executable, outage_cycles=2000, pgood_delay=5e-6)
    return model.relock_time(found["pairs"], 1 / fitted["fref"])


def test_the_fitted_model_relocks_to_100_ps_and_a_weaker_pump_takes_longer(cold):
    # 1.36 us as fitted at tt_027C_1v80 after a 40 us outage at N = 24 with the 2 MHz trim table, and 1.48 us with
    # half the pump current (1.64 and 2.56 us with the 1.5 MHz table, whose lower codes the weaker pump hit harder)
    fitted = relock_after_outage(cold, 1.0)
    assert 1.0e-6 < fitted < 2.5e-6
    assert relock_after_outage(cold, 0.5) > fitted + 0.08e-6


def test_a_pump_too_weak_to_settle_in_the_record_fails_the_relock(cold):
    with pytest.raises(MeasureError):
        relock_after_outage(cold, 0.02)


# REGULATOR WAIT

def test_the_cold_start_waits_in_bias_for_the_power_good_delay(cold):
    # pgood comes the delay after the bias enable, and BIAS begins about 0.1 us after the enable.
    executable, folder = cold
    short = model.cold_start(CASES / "model_params_tt.txt", 24, folder, executable, pgood_delay=5e-6, name="pgood5")
    long = model.cold_start(CASES / "model_params_tt.txt", 24, folder, executable, pgood_delay=10e-6, name="pgood10")
    assert short["cold_lock"] and long["cold_lock"]
    assert 4.8e-6 < short["bias_s"] < 5.0e-6
    assert long["bias_s"] - short["bias_s"] == pytest.approx(5e-6, abs=0.03e-6)


def test_an_early_power_good_leaves_bias_its_32_cycles(cold):
    executable, folder = cold
    found = model.cold_start(CASES / "model_params_tt.txt", 24, folder, executable, pgood_delay=0.0, name="pgood0")
    assert found["cold_lock"] and found["bias_s"] == pytest.approx(32 / 50e6, abs=1e-9)


def test_the_cold_start_needs_a_power_good_delay(cold):
    executable, folder = cold
    with pytest.raises(TypeError):
        model.cold_start(CASES / "model_params_tt.txt", 24, folder, executable)
    with pytest.raises(ModelError, match="power-good"):
        model.cold_start(CASES / "model_params_tt.txt", 24, folder, executable, pgood_delay=-1e-6)
    with pytest.raises(ModelError, match="failed"):
        model.run(executable, [f"+params={CASES / 'model_params_tt.txt'}", "+ratio=24"], folder, "nodelay")
    assert "pgood_delay_s" in (folder / "nodelay.log").read_text()
