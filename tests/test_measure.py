import numpy as np
import pytest

from lahfwd import measure
from lahfwd.measure import MeasureError


def square(frequency, stop, delay=0.0, points=200_000, vdd=1.8):
    time = np.linspace(0, stop, points)
    phase = (time - delay) * frequency
    return time, vdd * (np.mod(phase, 1.0) < 0.5) * (time >= delay)


# EDGES

def test_rising_and_falling_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 100_001)
    value = np.sin(2 * np.pi * 1e9 * (time - 0.25e-9))
    rising = measure.crossings(time, value, 0.0, "rise")
    falling = measure.crossings(time, value, 0.0, "fall")
    assert rising == pytest.approx(np.arange(0, 10) * 1e-9 + 0.25e-9, abs=1e-13)
    assert falling == pytest.approx(np.arange(0, 10) * 1e-9 + 0.75e-9, abs=1e-13)


def test_crossing_is_interpolated_between_samples():
    edges = measure.crossings([0, 1e-9, 2e-9], [0, 0.6, 1.8], 0.9, "rise")
    assert edges == pytest.approx([1.25e-9])


def test_period_of_a_square_wave():
    time, value = square(1.2e9, 20e-9)
    edges = measure.crossings(time, value, 0.9, "rise")
    assert np.mean(measure.periods(edges)) == pytest.approx(1 / 1.2e9, rel=1e-3)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0], [0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5, "rise")


def test_unknown_direction_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_period_needs_two_edges():
    with pytest.raises(MeasureError):
        measure.periods([1e-9])


# PHASE ERROR

def test_late_feedback_is_positive_and_early_is_negative():
    reference = np.arange(10) * 20e-9 + 5e-9
    late = measure.phase_errors(reference, reference + 150e-12)
    early = measure.phase_errors(reference, reference - 80e-12)
    assert late == pytest.approx(np.full(10, 150e-12))
    assert early == pytest.approx(np.full(10, -80e-12))


def test_nearest_feedback_edge_is_taken():
    reference = np.array([20e-9, 40e-9])
    feedback = np.array([19.9e-9, 30e-9, 40.3e-9])
    assert measure.phase_errors(reference, feedback) == pytest.approx([-0.1e-9, 0.3e-9])


def test_loop_out_of_lock_shows_large_errors():
    reference = np.arange(5) * 20e-9
    feedback = reference + 9e-9
    assert np.all(measure.phase_errors(reference, feedback) == pytest.approx(9e-9))


@pytest.mark.parametrize("reference, feedback", [([], [1e-9]), ([1e-9], []), ([2e-9, 1e-9], [1e-9]), ([1e-9], [np.inf])])
def test_phase_error_needs_sorted_edges(reference, feedback):
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback)


@pytest.mark.parametrize("errors, worst, mean", [
    ([500e-12] + [30e-12, -80e-12, 10e-12], 80e-12, 40e-12 / 3),
    ([500e-12] + [-80e-12, 30e-12, 10e-12], 80e-12, 40e-12 / 3),
    ([0.0] + [120e-12, -40e-12, 10e-12], 120e-12, 90e-12 / 3),
    ([0.0] + [-40e-12, 10e-12, 120e-12], 120e-12, 90e-12 / 3),
])
def test_lock_figures_take_the_last_cycles_in_either_order(errors, worst, mean):
    assert measure.lock_figures(errors, 3) == pytest.approx((worst, mean))


def test_negative_static_error_reads_as_a_magnitude():
    assert measure.lock_figures([-60e-12, -40e-12], 2) == pytest.approx((60e-12, 50e-12))


def test_lock_figures_need_enough_cycles():
    with pytest.raises(MeasureError):
        measure.lock_figures([1e-12] * 19, 20)


# RETIMING WINDOW

def test_aperture_is_the_first_passing_offset_in_either_order():
    offsets = np.arange(-50, 160, 10) * 1e-12
    correct = offsets >= 40e-12
    assert measure.aperture(offsets, correct) == pytest.approx(40e-12)
    assert measure.aperture(offsets[::-1], correct[::-1]) == pytest.approx(40e-12)


def test_aperture_ignores_a_lucky_pass_below_a_failure():
    offsets = np.array([-20, -10, 0, 10, 20, 30]) * 1e-12
    correct = np.array([False, True, False, True, True, True])
    assert measure.aperture(offsets, correct) == pytest.approx(10e-12)


@pytest.mark.parametrize("correct", [[True] * 4, [False] * 4, [True, True, True, False]])
def test_aperture_fails_when_the_sweep_misses_the_edge(correct):
    with pytest.raises(MeasureError):
        measure.aperture([0, 1e-12, 2e-12, 3e-12], correct)


def test_window_margin_sides():
    clock = np.arange(0, 10) * 1e-9
    middle = clock[1:-1] + 0.35e-9
    assert measure.window_margin(middle, clock, 50e-12, 30e-12) == pytest.approx(0.32e-9)
    late = clock[1:-1] + 0.9e-9
    assert measure.window_margin(late, clock, 50e-12, 30e-12) == pytest.approx(0.05e-9)
    assert measure.window_margin(late, clock, 30e-12, 50e-12) == pytest.approx(0.07e-9)


def test_window_margin_takes_the_worst_transition_in_either_order():
    clock = np.arange(0, 10) * 1e-9
    first = np.array([1.35e-9, 2.9e-9])
    second = np.array([1.9e-9, 2.35e-9])
    assert measure.window_margin(first, clock, 50e-12, 30e-12) == pytest.approx(0.05e-9)
    assert measure.window_margin(second, clock, 50e-12, 30e-12) == pytest.approx(0.05e-9)


def test_transition_inside_the_window_is_negative():
    clock = np.arange(0, 5) * 1e-9
    assert measure.window_margin([2.01e-9], clock, 50e-12, 30e-12) == pytest.approx(-0.02e-9)


@pytest.mark.parametrize("data, setup, hold", [([], 50e-12, 30e-12), ([9e-9], 50e-12, 30e-12), ([1.5e-9], 30e-12, -40e-12),
                                               ([1.5e-9], np.nan, 30e-12)])
def test_window_margin_fails_on_bad_input(data, setup, hold):
    with pytest.raises(MeasureError):
        measure.window_margin(data, np.arange(0, 5) * 1e-9, setup, hold)


# POWER

def test_power_of_a_constant_current():
    time = np.linspace(0, 1e-6, 11)
    current = np.full(11, -2e-3)
    assert measure.average_power(time, current, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(3.6e-3)


def test_power_of_a_pulsed_current():
    time, value = square(100e6, 1e-6, points=100_001)
    current = -value / 1.8 * 4e-3
    assert measure.average_power(time, current, 1.8, 0, 1e-6) == pytest.approx(3.6e-3, rel=1e-3)


def test_mean_of_a_ramp_and_a_step_inside_the_window():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    ramp = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    # ends interpolated: the ramp from 0.5 to 2.5 ns has a mean of 1.5
    assert measure.mean(time, ramp, 0.5e-9, 2.5e-9) == pytest.approx(1.5)
    step = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    assert measure.mean(time, step, 2e-9, 4e-9) == pytest.approx(1.0)
    assert measure.mean(time, step, 0, 4e-9) == pytest.approx(0.625)


def test_mean_window_must_lie_in_the_run_and_the_trace_be_whole():
    with pytest.raises(MeasureError, match="not inside"):
        measure.mean([0, 1e-9], [1.0, 1.0], 0.5e-9, 2e-9)
    with pytest.raises(MeasureError, match="not inside"):
        measure.mean([0, 1e-9], [1.0, 1.0], 0.8e-9, 0.2e-9)
    with pytest.raises(MeasureError, match="not finite"):
        measure.mean([0, 1e-9, 2e-9], [1.0, float("nan"), 1.0], 0, 2e-9)


def test_power_window_must_lie_in_the_run():
    with pytest.raises(MeasureError):
        measure.average_power([0, 1e-6], [-1e-3, -1e-3], 1.8, 0.5e-6, 2e-6)


def test_toggles_count_the_output():
    edges = np.arange(0, 1200) / 1.2e9 + 1e-6
    assert measure.toggles(edges, 1e-6, 2e-6, 1.2e9, 0.02) == (1200, True)
    assert measure.toggles(edges[::2], 1e-6, 2e-6, 1.2e9, 0.02)[1] is False
    assert measure.toggles([], 1e-6, 2e-6, 1.2e9, 0.02) == (0, False)


# DUTY CYCLE

def clock(duty, frequency=1.2e9, cycles=30, rise=40e-12, fall=70e-12, vdd=1.8, skip=(), step=1e-12):
    """A clock sampled every step, high for duty of each period at vdd/2, with ramps of rise and fall.

    Periods listed in skip lose their falling edge and the next rising edge, so the clock stays high.
    """
    period = 1 / frequency
    corners_time, corners_value = [0.0], [0.0]
    for index in range(cycles):
        begin = (index + 0.5) * period
        if index in skip:
            continue
        if not corners_value[-1]:
            corners_time += [begin - rise / 2, begin + rise / 2]
            corners_value += [0.0, vdd]
        end = begin + duty * period
        if index + 1 not in skip:
            corners_time += [end - fall / 2, end + fall / 2]
            corners_value += [vdd, 0.0]
    corners_time.append((cycles + 1) * period)
    corners_value.append(corners_value[-1])
    time = np.arange(0, corners_time[-1], step)
    return time, np.interp(time, corners_time, corners_value)


@pytest.mark.parametrize("duty", [0.40, 0.60, 0.5318])
def test_duty_cycle_known_answers(duty):
    time, value = clock(duty)
    assert measure.duty_cycle(time, value, 0.9, 2e-9, 24e-9) == pytest.approx(duty, abs=2e-4)


def test_duty_cycle_reads_the_high_phase_and_not_the_low():
    time, value = clock(0.40)
    assert measure.duty_cycle(time, 1.8 - value, 0.9, 2e-9, 24e-9) == pytest.approx(0.60, abs=2e-4)


def test_duty_cycle_follows_the_threshold_on_slow_edges():
    # A 200 ps rise and a 100 ps fall: at a tenth of the supply the high phase gains 80 ps and 40 ps
    time, value = clock(0.5, frequency=1e9, rise=200e-12, fall=100e-12)
    assert measure.duty_cycle(time, value, 0.9, 2e-9, 24e-9) == pytest.approx(0.5, abs=2e-4)
    assert measure.duty_cycle(time, value, 0.18, 2e-9, 24e-9) == pytest.approx(0.62, abs=2e-4)


def test_duty_cycle_counts_whole_periods_only():
    time, value = clock(0.40)
    # the window opens and closes mid-phase, which must not change the answer
    for start, stop in [(2.1e-9, 20.3e-9), (2.5e-9, 20.6e-9)]:
        assert measure.duty_cycle(time, value, 0.9, start, stop) == pytest.approx(0.40, abs=2e-4)


def test_edge_duty_known_answer_and_a_missing_edge_in_either_list():
    rises = np.arange(12) * 1e-9
    falls = rises + 0.4e-9
    assert measure.edge_duty(rises, falls, 0, 11e-9) == pytest.approx(0.4)
    with pytest.raises(MeasureError, match="missing"):
        measure.edge_duty(rises, np.delete(falls, 5), 0, 11e-9)
    with pytest.raises(MeasureError, match="missing"):
        measure.edge_duty(np.delete(rises, 5), falls, 0, 11e-9)


def test_edge_duty_fails_on_garbled_edges():
    rises = np.arange(12) * 1e-9
    with pytest.raises(MeasureError):
        measure.edge_duty(rises[::-1], rises + 0.4e-9, 0, 11e-9)
    with pytest.raises(MeasureError):
        measure.edge_duty(rises, np.where(rises > 5e-9, np.nan, rises + 0.4e-9), 0, 11e-9)


def test_duty_cycle_fails_on_a_glitch():
    time, value = clock(0.40)
    # a dip through the threshold inside one high phase
    dip = (time > 10.5e-9) & (time < 10.55e-9)
    value = np.where(dip, 0.0, value)
    with pytest.raises(MeasureError, match="median"):
        measure.duty_cycle(time, value, 0.9, 2e-9, 24e-9)


def test_duty_cycle_fails_on_a_lost_pulse():
    time, value = clock(0.40, skip=(12,))
    with pytest.raises(MeasureError, match="median"):
        measure.duty_cycle(time, value, 0.9, 2e-9, 24e-9)


def test_duty_cycle_needs_enough_periods():
    time, value = clock(0.40)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.duty_cycle(time, value, 0.9, 2e-9, 4.5e-9)
    with pytest.raises(MeasureError, match="whole periods"):
        measure.duty_cycle(time, np.zeros_like(value), 0.9, 2e-9, 24e-9)


@pytest.mark.parametrize("time, value, level, start, stop", [
    ([0, 1e-9, 2e-9], [0, 1.8], 0.9, 0, 2e-9),
    ([0, 2e-9, 1e-9], [0, 1.8, 0], 0.9, 0, 1e-9),
    ([0, 1e-9, 2e-9], [0, np.nan, 0], 0.9, 0, 2e-9),
    ([0, 1e-9, 2e-9], [0, 1.8, 0], np.nan, 0, 2e-9),
    ([0, 1e-9, 2e-9], [0, 1.8, 0], 0.9, 1e-9, 0.5e-9),
    ([0, 1e-9, 2e-9], [0, 1.8, 0], 0.9, 0, 3e-9),
])
def test_duty_cycle_fails_on_garbled_input(time, value, level, start, stop):
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, value, level, start, stop)
