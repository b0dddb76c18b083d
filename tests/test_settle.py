import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import measure, settle

CASES = Path(__file__).resolve().parent / "cases"


# DECK TEMPLATES

def test_fill_replaces_every_name_and_keeps_spice_braces():
    text = settle.fill("v1 a 0 {vdd}\nr1 a b ${ohms} $ wire\n", {"ohms": 50})
    assert text == "v1 a 0 {vdd}\nr1 a b 50 $ wire\n"


def test_fill_fails_on_a_name_left_over():
    with pytest.raises(KeyError, match="stop"):
        settle.fill("tran 1p ${stop}", {"step": 1})


# REFERENCE

def test_reference_edges_are_centred_and_one_nanosecond_long():
    points = np.array(settle.reference_points([10e-9, 30e-9], 1.8).split(), dtype=float).reshape(-1, 2)
    rising = points[(points[:, 1] == 1.8)][0, 0]
    assert rising == pytest.approx(10.5e-9)
    assert points[1, 0] == pytest.approx(9.5e-9)
    crossing = measure.crossings(points[:, 0], points[:, 1], 0.9, "rise")
    assert crossing == pytest.approx([10e-9, 30e-9])
    falling = measure.crossings(points[:, 0], points[:, 1], 0.9, "fall")
    assert falling == pytest.approx([20e-9, 40e-9])


@pytest.mark.parametrize("edges", [[10e-9, 5e-9], [10e-9, 11e-9], [0.2e-9, 20e-9], [10e-9]])
def test_reference_refuses_edges_out_of_order_too_close_or_before_zero(edges):
    with pytest.raises(ValueError):
        settle.reference_points(edges, 1.8)


def _train(expression, first, period, times):
    """The expression as ngspice would evaluate it, at the given times."""
    text = expression.replace("v(first_ns)", repr(first * 1e9)).replace("v(period_ns)", repr(period * 1e9))
    return np.array([eval(text, {"min": min, "max": max, "time": moment}) for moment in times])


def test_train_expression_matches_the_pwl_clock_of_the_same_edges():
    offsets = np.array([0.0, 0.0, 400e-12, -400e-12])
    first, period = 100e-9, 21e-9
    edges = first + period * np.arange(4) + offsets
    points = np.array(settle.reference_points(edges, 1.8).split(), dtype=float).reshape(-1, 2)
    times = np.linspace(95e-9, 170e-9, 3001)
    train = _train(settle.train_expression(offsets, 1.8), first, period, times)
    assert train == pytest.approx(np.interp(times, points[:, 0], points[:, 1]), abs=1e-6)
    assert measure.crossings(times, train, 0.9, "rise") == pytest.approx(edges, abs=1e-13)


def test_train_expression_is_low_until_its_first_edge_is_set():
    train = _train(settle.train_expression(np.zeros(3), 1.8), 1e-3, 21e-9, np.linspace(0, 1e-6, 101))
    assert np.all(train == 0)


@pytest.mark.parametrize("offsets", [[0.0], [[0.0, 1e-10]], [0.0, float("nan")]])
def test_train_expression_refuses_a_short_or_garbled_train(offsets):
    with pytest.raises(ValueError):
        settle.train_expression(np.array(offsets), 1.8)


# PHASE INTEGRATOR

def test_tuning_table_pairs_volts_with_frequencies():
    assert settle.tuning_table([0.8, 1.0], [1.1e9, 1.3e9]) == "0.80000, 1.100000e+09, 1.00000, 1.300000e+09"


@pytest.mark.parametrize("volts, frequencies", [
    ([1.0, 0.8], [1.1e9, 1.3e9]),
    ([0.8, 1.0], [1.3e9, 1.1e9]),
    ([0.8, 1.0], [0.0, 1.1e9]),
    ([0.8], [1.1e9]),
    ([0.8, 1.0], [1.1e9]),
])
def test_tuning_table_refuses_a_curve_that_does_not_rise(volts, frequencies):
    with pytest.raises(measure.MeasureError):
        settle.tuning_table(volts, frequencies)


def test_start_angle_puts_the_delayed_edge_at_the_asked_time():
    frequency, ratio, delay, edge = 1.2e9, 24, 300e-12, 37e-9
    x, y = settle.start_angle(edge, frequency, ratio, delay)
    omega = 2 * math.pi * frequency / ratio
    rising = np.arange(0, 60e-9, 1e-12)
    angle = math.atan2(y, x) + omega * rising - omega * delay
    fb = np.sin(angle)
    edges = measure.crossings(rising, fb, 0.0, "rise")
    assert edges[np.argmin(np.abs(edges - edge))] == pytest.approx(edge, abs=2e-12)
    assert np.diff(edges) == pytest.approx(ratio / frequency, abs=2e-12)


def test_start_angle_moves_later_with_more_delay():
    early = settle.start_angle(30e-9, 1.2e9, 24, 0.0)
    late = settle.start_angle(30e-9, 1.2e9, 24, 100e-12)
    omega = 2 * math.pi * 1.2e9 / 24
    turned = math.atan2(late[1], late[0]) - math.atan2(early[1], early[0])
    assert turned == pytest.approx(omega * 100e-12)


# TEN CYCLES

def test_counts_find_a_short_period():
    clock = np.arange(1, 200) * 1e-9
    feedback = clock[[10, 34, 58, 81, 105]] + 0.3e-9
    wrong, counts = settle.wrong_counts(feedback, clock, 24)
    assert wrong == 1
    assert list(counts) == [24, 24, 23, 24]


def test_counts_all_right():
    clock = np.arange(1, 200) * 1e-9
    wrong, _ = settle.wrong_counts(clock[[10, 34, 58, 82]] + 0.3e-9, clock, 24)
    assert wrong == 0


def test_counts_fail_without_clock_cover():
    with pytest.raises(measure.MeasureError):
        settle.wrong_counts([5e-9, 30e-9], [10e-9, 20e-9], 24)


def test_charges_weigh_both_capacitors():
    time = np.array([0.0, 1e-9, 2e-9])
    vctrl = np.array([0.9, 0.95, 0.91])
    zero = np.array([0.9, 0.9, 0.901])
    charge = settle.cycle_charges(time, vctrl, zero, [(0.0, 2e-9)], 47e-12, 2.35e-12)
    assert charge == pytest.approx([2.35e-12 * 0.01 + 47e-12 * 0.001])


def test_charges_fail_outside_the_run():
    with pytest.raises(measure.MeasureError):
        settle.cycle_charges([0.0, 1e-9], [0.9, 0.9], [0.9, 0.9], [(0.5e-9, 2e-9)], 47e-12, 2.35e-12)


@pytest.mark.parametrize("steps, charges, wrong", [
    ([200e-12, -200e-12], [-3e-15, 3e-15], 0),
    ([200e-12, -200e-12], [3e-15, -3e-15], 2),
    ([-200e-12, 200e-12], [3e-15, 3e-15], 1),
    ([200e-12, -200e-12], [-3e-15, -3e-15], 1),
])
def test_corrections_must_oppose_the_step(steps, charges, wrong):
    assert settle.wrong_corrections(steps, charges) == wrong


def test_corrections_refuse_a_step_of_zero_or_a_missing_charge():
    with pytest.raises(measure.MeasureError):
        settle.wrong_corrections([0.0], [1e-15])
    with pytest.raises(measure.MeasureError):
        settle.wrong_corrections([200e-12, -200e-12], [1e-15])


# PULL-IN AND THE STEP

def _pull_in_case(errors_ps):
    edges = 150e-9 + 20e-9 * np.arange(len(errors_ps))
    return edges, np.asarray(errors_ps, dtype=float) * 1e-12


def test_pull_in_ends_at_the_edge_after_the_last_one_outside_the_band():
    edges, errors = _pull_in_case([-2000, -900, 400, -150, 101, 60, -40, 20, 10, 5, 3, 2000, 900])
    # the last error over 100 ps before the step (edge 11) is edge 4, so pull-in ends at edge 5
    assert settle.pull_in(edges, errors, 11, 100e-12, 3) == pytest.approx(100e-9)
    assert settle.pull_in(edges, -errors, 11, 100e-12, 3) == pytest.approx(100e-9)


def test_pull_in_is_zero_when_the_run_starts_inside_the_band():
    edges, errors = _pull_in_case([50, 40, 30, 20, 10, 5, 2000])
    assert settle.pull_in(edges, errors, 6, 100e-12, 3) == 0.0


def test_pull_in_fails_when_too_few_edges_settle_before_the_step():
    edges, errors = _pull_in_case([-2000, -900, 400, -150, 60, 40, 2000])
    with pytest.raises(measure.MeasureError, match="not complete"):
        settle.pull_in(edges, errors, 6, 100e-12, 3)
    with pytest.raises(measure.MeasureError, match="not complete"):
        settle.pull_in(edges, errors, 4, 100e-12, 1)


def test_pull_in_from_a_case_file():
    table = np.loadtxt(CASES / "settle_errors_pull_in.txt")
    assert settle.pull_in(table[:, 0], table[:, 1], 60, 100e-12, 20) == pytest.approx(table[23, 0] - table[0, 0])


@pytest.mark.parametrize("edges, errors, step", [
    ([0.0, 20e-9, 40e-9], [0.0, 0.0], 2),
    ([0.0, 40e-9, 20e-9], [0.0, 0.0, 0.0], 2),
    ([0.0, 20e-9, 40e-9], [0.0, float("nan"), 0.0], 2),
    ([0.0, 20e-9, 40e-9], [0.0, 0.0, 0.0], 0),
    ([0.0, 20e-9, 40e-9], [0.0, 0.0, 0.0], 4),
])
def test_pull_in_refuses_garbled_input(edges, errors, step):
    with pytest.raises(measure.MeasureError):
        settle.pull_in(edges, errors, step, 100e-12, 1)


def test_pull_in_refuses_a_garbled_case_file():
    with pytest.raises(ValueError):
        table = np.loadtxt(CASES / "settle_errors_garbled.txt")
        settle.pull_in(table[:, 0], table[:, 1], 60, 100e-12, 20)


def test_step_difference_is_the_largest_gap_after_the_step_in_either_order():
    run = np.array([900.0, 50, 50, 2050, 1500, 800, 300, 100]) * 1e-12
    model = np.array([0.0, 40, 60, 2040, 1700, 1100, 500, 120]) * 1e-12
    # the 900 ps gap at edge 0 lies before the step and does not count; edge 5 gives 300 ps of a 2 ns step
    assert settle.step_difference(model, run, 3, 5, 2e-9) == pytest.approx(15.0)
    assert settle.step_difference(run, model, 3, 5, 2e-9) == pytest.approx(15.0)
    assert settle.step_difference(model, run, 3, 5, -2e-9) == pytest.approx(15.0)
    assert settle.step_difference(model, run, 3, 2, 2e-9) == pytest.approx(10.0)


def test_step_difference_sees_a_response_of_half_the_speed():
    cycles = np.arange(80)
    run = 2e-9 * np.exp(-cycles / 10.0)
    slow = 2e-9 * np.exp(-cycles / 20.0)
    # exp(-k/20) - exp(-k/10) peaks at k = 20 ln 2, at a quarter of the step
    assert settle.step_difference(slow, run, 0, 40, 2e-9) == pytest.approx(25.0, abs=0.1)


def test_step_difference_needs_both_runs_to_cover_the_window():
    with pytest.raises(measure.MeasureError, match="needs 45 errors"):
        settle.step_difference(np.zeros(50), np.zeros(44), 5, 40, 2e-9)
    with pytest.raises(measure.MeasureError, match="needs 45 errors"):
        settle.step_difference(np.zeros(44), np.zeros(50), 5, 40, 2e-9)
    with pytest.raises(measure.MeasureError, match="not finite"):
        settle.step_difference(np.full(50, np.nan), np.zeros(50), 5, 40, 2e-9)
    with pytest.raises(measure.MeasureError):
        settle.step_difference(np.zeros(50), np.zeros(50), 5, 40, 0.0)


# HELD RING

@pytest.mark.parametrize("measured, error", [(1.2012e9, 0.001), (1.1988e9, -0.001), (1.2e9, 0.0)])
def test_rate_error_inside_the_tolerance(measured, error):
    assert settle.rate_error(measured, 1.2e9, 0.002) == pytest.approx(error)


@pytest.mark.parametrize("measured", [1.2030e9, 1.1970e9, 0.6e9, 2.4e9, 0.0, float("nan")])
def test_rate_error_outside_the_tolerance_fails(measured):
    with pytest.raises(measure.MeasureError):
        settle.rate_error(measured, 1.2e9, 0.002)


def test_drift_is_positive_when_the_period_grows():
    assert settle.drift(833e-12, 833.5e-12) == pytest.approx(0.060024, rel=1e-4)
    assert settle.drift(833.5e-12, 833e-12) == pytest.approx(-0.059988, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        settle.drift(0.0, 833e-12)
    with pytest.raises(measure.MeasureError):
        settle.drift(833e-12, float("nan"))


# RING LOAD ON VCTRL

def test_control_devices_follow_the_hierarchy_to_the_port():
    devices = settle.control_devices((CASES / "vco_control_hierarchy.spice").read_text())
    # the bias branch (two copies) and one control leg in each of the two stages; the helper's own vctrl is not the port
    assert sorted(devices) == [("sky130_fd_pr__nfet_01v8", 6.25, 0.5, 1, 2), ("sky130_fd_pr__nfet_01v8", 25.0, 0.5, 1, 1),
                               ("sky130_fd_pr__nfet_01v8", 25.0, 0.5, 1, 1)]


def test_control_devices_of_a_flat_extraction():
    devices = settle.control_devices((CASES / "vco_extracted_ring.spice").read_text())
    assert devices == [("sky130_fd_pr__nfet_01v8", 5.0, 0.5, 1, 1)]


@pytest.mark.parametrize("case, message", [("vco_control_no_width.spice", "no numeric w"),
                                           ("vco_control_short_call.spice", "gives 4 nodes"),
                                           ("vco_flat.spice", "no kit transistor")])
def test_control_devices_fail_on_a_garbled_netlist(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        settle.control_devices((CASES / case).read_text())


def test_control_devices_need_the_cell():
    with pytest.raises(measure.MeasureError, match="no subcircuit vco"):
        settle.control_devices(".subckt ring a b\n.ends\n")


# REGULATOR START

def _regulator(at_op, pgood_after=1.8):
    time = np.linspace(0, 200e-9, 201)
    vreg = np.where(time > 0, 1.499, at_op)
    pgood = np.where(time < 50e-9, 1.8, pgood_after)
    return time, vreg, pgood


@pytest.mark.parametrize("at_op", [1.46, 1.50, 1.54])
def test_regulator_started_at_its_level(at_op):
    assert settle.regulator_started(*_regulator(at_op), 1.8, 100e-9) == pytest.approx(at_op)


@pytest.mark.parametrize("at_op", [0.0, 0.75, 1.45, 1.55, 3.0])
def test_regulator_off_its_level_at_the_operating_point_fails(at_op):
    with pytest.raises(measure.MeasureError, match="did not start"):
        settle.regulator_started(*_regulator(at_op), 1.8, 100e-9)


def test_regulator_with_pgood_low_at_the_release_fails():
    with pytest.raises(measure.MeasureError, match="pgood"):
        settle.regulator_started(*_regulator(1.5, pgood_after=0.3), 1.8, 100e-9)
    # pgood falls after the release, which this check does not read
    assert settle.regulator_started(*_regulator(1.5, pgood_after=0.3), 1.8, 40e-9) == pytest.approx(1.5)


def test_regulator_started_needs_a_whole_trace():
    time, vreg, pgood = _regulator(1.5)
    with pytest.raises(measure.MeasureError):
        settle.regulator_started(time, vreg[:10], pgood, 1.8, 100e-9)
    with pytest.raises(measure.MeasureError, match="not inside"):
        settle.regulator_started(time, vreg, pgood, 1.8, 300e-9)
