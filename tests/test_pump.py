import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import pump
from lahfwd.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches/pump/pump.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

UP, DOWN = 20e-6, 20e-6
PROBE = 1e-9


def pump_charge(skew, offset, up=UP, down=DOWN):
    """Net charge of an ideal pump whose charge is zero when fb is offset late."""
    return up * (skew - offset) if skew > offset else down * (skew - offset)


def three_cycles(aligned, offset, up=UP, down=DOWN):
    skews = np.array([aligned, aligned + PROBE, aligned - PROBE])
    return skews, np.array([pump_charge(skew, offset, up, down) for skew in skews])


# CHARGE PER CYCLE

def test_window_charges_of_a_steady_current_on_an_uneven_grid():
    time = np.sort(np.concatenate([np.linspace(0, 40e-9, 37), [3.3e-9, 17.1e-9]]))
    charges = pump.window_charges(time, np.full(time.size, 2e-6), [0, 10e-9, 30e-9])
    assert charges == pytest.approx([20e-15, 40e-15], rel=1e-9)


def test_window_charges_split_a_pulse_at_a_bound():
    time = np.array([0, 9e-9, 9e-9 + 1e-15, 11e-9, 11e-9 + 1e-15, 20e-9])
    current = np.array([0, 0, 1e-6, 1e-6, 0, 0])
    charges = pump.window_charges(time, current, [0, 10e-9, 20e-9])
    assert charges == pytest.approx([1e-15, 1e-15], rel=1e-3)


def test_window_charges_keep_the_sign():
    time = np.linspace(0, 10e-9, 11)
    assert pump.window_charges(time, np.full(11, -3e-6), [0, 10e-9])[0] == pytest.approx(-30e-15)


@pytest.mark.parametrize("bounds", [[0, 50e-9], [-1e-9, 5e-9], [5e-9, 2e-9], [1e-9], [0, math.nan]])
def test_window_charges_refuse_bad_windows(bounds):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        pump.window_charges(time, np.zeros(11), bounds)


def test_window_charges_refuse_a_garbled_trace():
    time = np.linspace(0, 10e-9, 11)
    current = np.zeros(11)
    current[4] = math.nan
    with pytest.raises(MeasureError):
        pump.window_charges(time, current, [0, 10e-9])
    with pytest.raises(MeasureError):
        pump.window_charges(time, np.zeros(10), [0, 10e-9])


# STATIC PHASE ERROR

@pytest.mark.parametrize("offset", [50e-12, -35e-12])
def test_static_phase_error_finds_the_zero_charge_skew(offset):
    skews, charges = three_cycles(20e-12, offset)
    error, up, down = pump.static_phase_error(skews, charges)
    assert error == pytest.approx(offset, abs=0.5e-12)
    assert (up, down) == pytest.approx((UP, DOWN), rel=1e-6)


@pytest.mark.parametrize("up, down", [(22e-6, 18e-6), (18e-6, 22e-6)])
def test_static_phase_error_keeps_up_and_down_apart(up, down):
    skews, charges = three_cycles(0.0, 0.0, up, down)
    error, found_up, found_down = pump.static_phase_error(skews, charges)
    assert (found_up, found_down) == pytest.approx((up, down), rel=1e-6)
    assert error == pytest.approx(0.0, abs=1e-15)


def test_static_phase_error_with_a_charge_offset():
    # -1 fC at aligned edges over 20 uA is fb settling 50 ps late
    skews = np.array([0.0, PROBE, -PROBE])
    charges = np.array([-1e-15, UP * PROBE - 1e-15, -DOWN * PROBE - 1e-15])
    assert pump.static_phase_error(skews, charges)[0] == pytest.approx(50e-12, rel=1e-6)


def test_static_phase_error_refuses_cycles_out_of_order():
    skews, charges = three_cycles(0.0, 10e-12)
    with pytest.raises(MeasureError):
        pump.static_phase_error(skews[[0, 2, 1]], charges[[0, 2, 1]])


def test_static_phase_error_refuses_a_dead_pump():
    with pytest.raises(MeasureError):
        pump.static_phase_error([0.0, PROBE, -PROBE], [0.0, 0.0, 0.0])


@pytest.mark.parametrize("skews, charges", [([0.0, PROBE], [0.0, 1e-15]), ([0.0, PROBE, math.nan], [0.0, 1e-15, -1e-15])])
def test_static_phase_error_refuses_garbled_input(skews, charges):
    with pytest.raises(MeasureError):
        pump.static_phase_error(skews, charges)


def test_worst_keeps_the_sign_in_both_orders():
    assert pump.worst([10e-12, -30e-12, 20e-12]) == pytest.approx(-30e-12)
    assert pump.worst([-10e-12, 30e-12, -20e-12]) == pytest.approx(30e-12)
    assert pump.worst([30e-12, -10e-12]) == pump.worst([-10e-12, 30e-12])


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_worst_refuses_garbled_input(values):
    with pytest.raises(MeasureError):
        pump.worst(values)


# REFERENCE SPUR

HOLDS = np.array([0.45, 0.75, 1.05, 1.35])


def test_locked_offset_interpolates_the_error_and_takes_off_the_skew():
    errors = np.array([-4e-12, 8e-12, 18e-12, 20e-12])
    skews = np.full(4, 17.7e-12)
    # 0.9 V is halfway from 8 to 18 ps, and fb already lands 17.7 ps late with no offset
    assert pump.locked_offset(HOLDS, errors, skews, 0.9) == pytest.approx(13e-12 - 17.7e-12, abs=1e-16)
    assert pump.locked_offset(HOLDS, -errors, skews, 0.9) == pytest.approx(-13e-12 - 17.7e-12, abs=1e-16)


def test_locked_offset_takes_the_nearest_hold_skew_from_either_end():
    errors = np.full(4, 10e-12)
    skews = np.array([5e-12, 15e-12, 25e-12, 35e-12])
    assert pump.locked_offset(HOLDS, errors, skews, 0.5) == pytest.approx(5e-12, abs=1e-16)
    assert pump.locked_offset(HOLDS, errors, skews, 1.3) == pytest.approx(-25e-12, abs=1e-16)
    assert pump.locked_offset(HOLDS, errors, skews[::-1], 0.5) == pytest.approx(-25e-12, abs=1e-16)
    assert pump.locked_offset(HOLDS, errors, skews[::-1], 1.3) == pytest.approx(5e-12, abs=1e-16)


@pytest.mark.parametrize("holds, errors, skews, lock", [
    (HOLDS[::-1], np.zeros(4), np.zeros(4), 0.9),
    (HOLDS, np.zeros(3), np.zeros(4), 0.9),
    (HOLDS[:1], np.zeros(1), np.zeros(1), 0.45),
    (HOLDS, np.array([0, math.nan, 0, 0]), np.zeros(4), 0.9),
    (HOLDS, np.zeros(4), np.zeros(4), math.nan),
    (HOLDS, np.zeros(4), np.zeros(4), 1.4),
    (HOLDS, np.zeros(4), np.zeros(4), 0.4)])
def test_locked_offset_refuses_garbled_input(holds, errors, skews, lock):
    with pytest.raises(MeasureError):
        pump.locked_offset(holds, errors, skews, lock)


def test_fundamental_of_a_drifting_ripple():
    time = np.sort(np.concatenate([np.linspace(0, 60e-9, 900), np.linspace(21e-9, 22e-9, 200)]))
    ripple = 0.9 + 3e-3 * time / 60e-9 + 2e-3 * np.sin(2 * np.pi * 50e6 * time + 0.4) + 1e-3 * np.cos(2 * np.pi * 100e6 * time)
    assert pump.fundamental(time, ripple, 50e6, 10e-9, 2) == pytest.approx(2e-3, rel=0.01)
    assert pump.fundamental(time, ripple, 100e6, 10e-9, 4) == pytest.approx(1e-3, rel=0.01)


def test_fundamental_of_a_narrow_pulse():
    # a 0.4 ns pulse of 1 mV in a 20 ns period has a fundamental of 2 x 1 mV x 0.4 / 20
    time = np.array([0, 5e-9, 5e-9 + 1e-15, 5.4e-9, 5.4e-9 + 1e-15, 25e-9, 25e-9 + 1e-15, 25.4e-9, 25.4e-9 + 1e-15, 45e-9])
    value = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0]) * 1e-3
    assert pump.fundamental(time, value, 50e6, 0.0, 2) == pytest.approx(40e-6, rel=0.02)


def kicked_vctrl(time, kick=1.25e-3, ring=1.19e9):
    """0.1 mV at 50 MHz on a 1 mV drift over 20 ns, with the ring's kick a little slower than 24 x 50 MHz."""
    return (0.9 - 1e-3 * time / 20e-9 + 0.1e-3 * np.sin(2 * np.pi * 50e6 * time + 1.1)
            + kick * np.cos(2 * np.pi * ring * time))


def test_fundamental_keeps_the_ring_kick_out_of_the_drift_line():
    time = np.arange(0, 45e-9, 2e-12)
    period = 1 / 1.2e9
    assert pump.fundamental(time, kicked_vctrl(time), 50e6, 22e-9, 1, period) == pytest.approx(0.1e-3, rel=0.05)
    # two samples at the kick's phase tilt the line by up to twice the kick, and read the tilt as ripple
    assert pump.fundamental(time, kicked_vctrl(time), 50e6, 22e-9, 1) > 0.2e-3
    # with no kick the smoothing changes nothing
    plain = kicked_vctrl(time, kick=0.0)
    assert pump.fundamental(time, plain, 50e6, 22e-9, 1, period) == pytest.approx(
        pump.fundamental(time, plain, 50e6, 22e-9, 1), rel=1e-4)


def test_fundamental_of_a_narrow_pulse_with_smoothing():
    time = np.array([0, 5e-9, 5e-9 + 1e-15, 5.4e-9, 5.4e-9 + 1e-15, 25e-9, 25e-9 + 1e-15, 25.4e-9, 25.4e-9 + 1e-15, 45e-9])
    value = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0]) * 1e-3
    assert pump.fundamental(time, value, 50e6, 1e-9, 2, 0.8e-9) == pytest.approx(40e-6, rel=0.02)


@pytest.mark.parametrize("start, smoothing", [(0.0, 1e-9), (22e-9, -1e-12), (22e-9, 20e-9), (22e-9, math.nan), (40e-9, 2e-9)])
def test_fundamental_refuses_a_smoothing_outside_the_run_or_a_period(start, smoothing):
    time = np.linspace(0, 44e-9, 4401)
    with pytest.raises(MeasureError):
        pump.fundamental(time, np.zeros(time.size), 50e6, start, 1, smoothing)


def test_fundamental_refuses_a_span_outside_the_run():
    time = np.linspace(0, 30e-9, 100)
    with pytest.raises(MeasureError):
        pump.fundamental(time, np.zeros(100), 50e6, 0.0, 2)
    with pytest.raises(MeasureError):
        pump.fundamental(time, np.zeros(100), 0.0, 0.0, 1)


def test_spur_of_narrow_band_fm():
    assert pump.spur_dbc(1e9, 1e-3, 50e6) == pytest.approx(-40.0)
    assert pump.spur_dbc(2e9, 1e-3, 50e6) == pytest.approx(-40.0 + 20 * math.log10(2))


@pytest.mark.parametrize("gain, ripple", [(1e9, 0.0), (-1e9, 1e-3), (1e9, math.nan)])
def test_spur_refuses_a_missing_figure(gain, ripple):
    with pytest.raises(MeasureError):
        pump.spur_dbc(gain, ripple, 50e6)


# REGULATED SUPPLY

VREG_SPAN = (1.35, 1.65)


def test_regulated_level_is_the_window_mean():
    time = np.linspace(0, 40e-9, 4001)
    # a 1.50 V level with 20 mV of 1 GHz ripple averages to 1.50 V over whole periods
    vreg = 1.5 + 0.02 * np.sin(2 * np.pi * 1e9 * time)
    assert pump.regulated_level(time, vreg, 5e-9, 35e-9, *VREG_SPAN) == pytest.approx(1.5, abs=1e-6)
    stepped = np.where(time < 20e-9, 1.45, 1.55)
    assert pump.regulated_level(time, stepped, 10e-9, 30e-9, *VREG_SPAN) == pytest.approx(1.50, abs=1e-4)


def test_regulated_level_fails_a_regulator_that_did_not_start():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError):
        pump.regulated_level(time, np.full(time.size, 0.05), 5e-9, 35e-9, *VREG_SPAN)
    with pytest.raises(MeasureError):
        pump.regulated_level(time, np.full(time.size, 1.8), 5e-9, 35e-9, *VREG_SPAN)


def test_regulated_level_fails_a_sag_inside_the_window_only():
    time = np.linspace(0, 40e-9, 4001)
    sag = np.where((time > 20e-9) & (time < 21e-9), 1.30, 1.50)
    with pytest.raises(MeasureError):
        pump.regulated_level(time, sag, 5e-9, 35e-9, *VREG_SPAN)
    early = np.where(time < 4e-9, 1.0, 1.50)
    assert pump.regulated_level(time, early, 5e-9, 35e-9, *VREG_SPAN) == pytest.approx(1.50)


@pytest.mark.parametrize("start, stop, low, high", [
    (5e-9, 50e-9, *VREG_SPAN), (-1e-9, 20e-9, *VREG_SPAN), (20e-9, 5e-9, *VREG_SPAN), (math.nan, 20e-9, *VREG_SPAN), (5e-9, 20e-9, 1.65, 1.35)])
def test_regulated_level_refuses_bad_windows(start, stop, low, high):
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError):
        pump.regulated_level(time, np.full(time.size, 1.5), start, stop, low, high)


def test_regulated_level_refuses_a_garbled_trace():
    time = np.linspace(0, 40e-9, 401)
    vreg = np.full(time.size, 1.5)
    vreg[200] = math.nan
    with pytest.raises(MeasureError):
        pump.regulated_level(time, vreg, 5e-9, 35e-9, *VREG_SPAN)
    with pytest.raises(MeasureError):
        pump.regulated_level(time, vreg[:-1], 5e-9, 35e-9, *VREG_SPAN)


# BIAS

def test_current_error_both_ways():
    assert pump.error_pct(2.2e-6, 2e-6) == pytest.approx(10.0)
    assert pump.error_pct(1.8e-6, 2e-6) == pytest.approx(10.0)
    assert pump.error_pct(1.2e-6, 2.04e-6) == pytest.approx(41.18, abs=0.01)


@pytest.mark.parametrize("measured, design", [(1e-6, 0.0), (math.nan, 2e-6)])
def test_current_error_refuses_garbled_input(measured, design):
    with pytest.raises(MeasureError):
        pump.error_pct(measured, design)



# BIAS AT THE RELEASE

RELEASE = 100e-9
SETTLED = (80e-9, 99e-9)
SPAN = (RELEASE, RELEASE + 20e-9)


def bias_trace(time, settled, start, recovery=8e-9):
    """A node held at settled that starts at start at the release and returns with the recovery time constant."""
    after = settled + (start - settled) * np.exp(-np.clip(time - RELEASE, 0, None) / recovery)
    return np.where(time < RELEASE, settled, after)


def test_release_error_of_the_frozen_groups():
    time = np.linspace(0, 160e-9, 16001)
    traces = {"pref": bias_trace(time, 0.612, 0.84), "vbn": bias_trace(time, 0.758, 0.555)}
    name, worst, errors = pump.release_error(time, traces, SETTLED, SPAN)
    assert name == "pref"
    assert worst == pytest.approx(37.25, abs=0.05)
    assert errors["vbn"] == pytest.approx(26.78, abs=0.05)


def test_release_error_picks_the_worst_in_both_orders():
    time = np.linspace(0, 160e-9, 16001)
    small, large = bias_trace(time, 0.6, 0.606), bias_trace(time, 0.75, 0.6)
    for traces in ({"pref": small, "vbn": large}, {"vbn": large, "pref": small}):
        assert pump.release_error(time, traces, SETTLED, SPAN)[:2] == pytest.approx(("vbn", 20.0))
    for traces in ({"pref": large, "vbn": small}, {"vbn": small, "pref": large}):
        assert pump.release_error(time, traces, SETTLED, SPAN)[:2] == pytest.approx(("pref", 20.0))


def test_release_error_reads_inside_the_span_only():
    time = np.linspace(0, 160e-9, 16001)
    late = np.where(time > SPAN[1] + 1e-9, 0.7, 0.612)
    assert pump.release_error(time, {"pref": late}, SETTLED, SPAN)[1] == pytest.approx(0.0, abs=1e-9)

    early = np.where((time > 60e-9) & (time < SETTLED[0] - 1e-9), 1.77, 0.612)
    assert pump.release_error(time, {"pref": early}, SETTLED, SPAN)[1] == pytest.approx(0.0, abs=1e-9)


def test_release_error_against_the_level_before_the_release():
    time = np.linspace(0, 160e-9, 16001)
    stepped = np.where(time < RELEASE, 0.6, 0.612)
    assert pump.release_error(time, {"vbn": stepped}, SETTLED, SPAN)[1] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("settled, span", [
    (SETTLED, (RELEASE, RELEASE)), (SETTLED, (RELEASE + 5e-9, RELEASE)), ((80e-9, 105e-9), SPAN),
    (SETTLED, (RELEASE, 170e-9)), ((-10e-9, 10e-9), SPAN), (SETTLED, (math.nan, RELEASE))])
def test_release_error_refuses_bad_windows(settled, span):
    time = np.linspace(0, 160e-9, 1601)
    with pytest.raises(MeasureError):
        pump.release_error(time, {"pref": np.full(time.size, 0.6)}, settled, span)


def test_release_error_refuses_garbled_traces():
    time = np.linspace(0, 160e-9, 1601)
    broken = np.full(time.size, 0.6)
    broken[1100] = math.nan
    for traces in ({}, {"pref": broken}, {"pref": np.full(time.size - 1, 0.6)}, {"vbn": np.zeros(time.size)}):
        with pytest.raises(MeasureError):
            pump.release_error(time, traces, SETTLED, SPAN)


# BENCH HELPERS

class Netlist:
    vdd = 1.8


def test_feedback_edges_land_on_their_offsets():
    text = bench.feedback_pwl([0.0, 1e-9, -1e-9]).split()
    moments = np.array([float(word) for word in text[0::2]])
    rises = (moments[1::4] + moments[2::4]) / 2
    expected = bench.edges(3) + np.array([0.0, 1e-9, -1e-9]) - bench.FEEDBACK_LEAD
    assert rises == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff(moments) > 0)


def test_cycle_skews_of_both_signs():
    edges = bench.edges(3)
    skews = np.array([25e-12, 1e-9, -1e-9])
    time = np.sort(np.concatenate([np.linspace(0, edges[-1] + 5e-9, 4000), edges - 1e-12, edges + skews - 1e-12]))

    def square(starts):
        return np.where(np.any([(time >= start) & (time < start + 5e-9) for start in starts], axis=0), 1.8, 0.0)

    table = {"time": time, "v(ref_in)": square(edges), "v(fb)": square(edges + skews)}
    assert bench.cycle_skews(Netlist(), table, 3) == pytest.approx(skews, abs=2e-12)

    table["v(fb)"] = square(edges[:2] + skews[:2])
    with pytest.raises(MeasureError):
        bench.cycle_skews(Netlist(), table, 3)
