import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import gate, spice
from lahfwd.measure import MeasureError
from lahfwd.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gate_bench", ROOT / "benches/gate/gate.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
PERIOD = 1e-9
EDGE = 20e-12


def clock(widths, high_first=True, vdd=VDD, lead=PERIOD):
    """Trapezoid clock whose phases last widths (in periods) at vdd/2, after a lead at the starting level."""
    level = 0.0 if high_first else vdd
    times, values = [0.0, lead - EDGE / 2], [level, level]
    moment = lead
    for width in widths:
        level = vdd - level
        times += [moment + EDGE / 2]
        values += [level]
        moment += width * PERIOD
        times += [moment - EDGE / 2]
        values += [level]
    times += [moment + EDGE / 2, moment + lead]
    values += [vdd - level, vdd - level]
    return np.array(times), np.array(values)


def bump(peak, start=1e-9, width=0.3e-9, vdd=VDD, base=0.0, stop=3e-9):
    """A trapezoid from base to peak and back."""
    times = np.array([0, start, start + EDGE, start + width, start + width + EDGE, stop])
    values = np.array([base, base, peak, peak, base, base]) * vdd
    return times, values


# PHASES AND RUNTS

def test_phase_widths_and_levels():
    time, value = clock([0.5, 0.3, 0.45])
    starts, widths, high = gate.phases(time, value, VDD)
    assert widths == pytest.approx([0.5e-9, 0.3e-9, 0.45e-9], abs=1e-14)
    assert list(high) == [True, False, True]
    assert starts == pytest.approx([1e-9, 1.5e-9, 1.8e-9], abs=1e-14)


def test_only_phases_under_four_tenths_count():
    time, value = clock([0.5, 0.5, 0.35, 0.45, 0.5, 0.38, 0.42, 0.5, 0.25, 0.5])
    assert gate.runt_pulses(time, value, VDD, PERIOD) == 3
    assert gate.runt_pulses(time, value, VDD, PERIOD / 2) == 0
    assert gate.runt_pulses(time, value, VDD, 2 * PERIOD) == 10


def test_open_ends_are_not_phases():
    time, value = clock([0.5, 0.5], lead=0.1e-9)
    assert gate.runt_pulses(time, value, VDD, PERIOD) == 0


@pytest.mark.parametrize("widths, worst", [
    ([0.5, 0.5, 0.35, 0.45, 0.45, 0.5], (0.35, 0.45)),
    ([0.45, 0.5, 0.45, 0.42, 0.35, 0.5], (0.35, 0.42)),
    ([0.5, 0.3, 0.5, 0.45, 0.5, 0.5], (0.5, 0.3)),
    ([0.5, 0.45, 0.5, 0.3, 0.5, 0.5], (0.5, 0.3)),
])
def test_shortest_high_and_low(widths, worst):
    time, value = clock(widths)
    assert np.array(gate.shortest(time, value, VDD)) / PERIOD == pytest.approx(worst, abs=1e-4)
    inverted = np.array(gate.shortest(time, VDD - value, VDD)) / PERIOD
    assert inverted == pytest.approx(worst[::-1], abs=1e-4)


def test_shortest_is_nan_without_a_phase_of_that_level():
    time, value = clock([0.5])
    high, low = gate.shortest(time, value, VDD)
    assert high == pytest.approx(0.5e-9, abs=1e-14) and math.isnan(low)


# PARTIAL GLITCHES

def test_low_glitch_counts_from_its_tenth_crossing():
    time, value = bump(0.3)
    found = gate.partial_glitches(time, value, VDD)
    assert found == pytest.approx([1e-9 + EDGE / 3], abs=1e-14)
    assert gate.runt_pulses(time, value, VDD, PERIOD) == 1


def test_high_glitch_counts():
    time, value = bump(0.7, base=1.0)
    found = gate.partial_glitches(time, value, VDD)
    assert found == pytest.approx([1e-9 + EDGE / 3], abs=1e-14)


@pytest.mark.parametrize("peak, base, count", [(0.08, 0.0, 0), (0.12, 0.0, 1), (0.48, 0.0, 1), (0.6, 0.0, 0),
                                               (0.92, 1.0, 0), (0.88, 1.0, 1), (0.4, 1.0, 0)])
def test_glitch_needs_a_tenth_and_stays_short_of_half(peak, base, count):
    time, value = bump(peak, base=base)
    assert gate.partial_glitches(time, value, VDD).size == count


def test_glitch_still_away_at_the_end_is_not_counted():
    time = np.array([0, 1e-9, 1.1e-9, 2e-9])
    value = np.array([0, 0, 0.3, 0.3]) * VDD
    assert gate.partial_glitches(time, value, VDD).size == 0


def test_runt_and_glitch_add_up():
    time, value = clock([0.5, 0.5, 0.3])
    late = time[-1] + np.array([0.5e-9, 0.5e-9 + EDGE, 0.8e-9, 0.8e-9 + EDGE, 1.5e-9])
    time = np.concatenate([time, late])
    value = np.concatenate([value, np.array([0, 0.3, 0.3, 0, 0]) * VDD])
    assert gate.runt_pulses(time, value, VDD, PERIOD) == 2


# HELD LOW AND IDLE

@pytest.mark.parametrize("values, count", [
    ([0, 0, 0.05, 0], 0),
    ([0, 0.2, 0, 0], 1),
    ([0, 0.2, 0, 0.9], 2),
    ([0.2, 0, 0, 0], 1),
    ([0, 0, 0, 0.3], 1),
])
def test_pulses_above_a_level(values, count):
    time = np.arange(4) * 1e-9
    assert gate.pulses_above(time, np.array(values) * VDD, 0.1 * VDD) == count


def test_idle_windows():
    time, value = clock([0.5, 0.5, 0.5, 0.5])
    assert gate.idle_windows(time, value, VDD, [(0.5e-9, 1.2e-9), (1.7e-9, 2.3e-9)]) == 0
    assert gate.idle_windows(time, value, VDD, [(1.2e-9, 1.8e-9), (1.9e-9, 2.1e-9)]) == 1
    assert gate.idle_windows(time, VDD - value, VDD, [(0.9e-9, 1.1e-9)]) == 1


# BAD INPUT

@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [0.0]),
    ([0, 1e-9, 2e-9], [0, 1.8]),
    ([0, 1e-9, 2e-9], [0, np.nan, 0]),
    ([0, 2e-9, 1e-9], [0, 1.8, 0]),
    (None, [0, 1.8]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasureError):
        gate.runt_pulses(time, value, VDD, PERIOD)


@pytest.mark.parametrize("vdd, period", [(0, PERIOD), (VDD, -PERIOD), (math.nan, PERIOD), (VDD, None), ("1.8V", PERIOD)])
def test_bad_scales_fail(vdd, period):
    time, value = clock([0.5, 0.5])
    with pytest.raises(MeasureError):
        gate.runt_pulses(time, value, vdd, period)


def test_level_must_be_finite():
    with pytest.raises(MeasureError):
        gate.pulses_above([0, 1e-9], [0, 1.8], math.nan)


@pytest.mark.parametrize("windows", [[], [1e-9, 2e-9], [(1e-9, math.nan)]])
def test_bad_windows_fail(windows):
    time, value = clock([0.5, 0.5])
    with pytest.raises(MeasureError):
        gate.idle_windows(time, value, VDD, windows)


# BENCH TIMING

@pytest.mark.parametrize("frequency", bench.FREQUENCIES)
def test_enable_edges_cover_the_clock_period(frequency):
    period = 1 / frequency
    offsets = np.sort(np.mod(np.arange(bench.STEPS) * bench.enable_period(period), period))
    gaps = np.diff(np.concatenate([offsets, [offsets[0] + period]]))
    assert np.max(gaps) <= period / 20 * 1.0001
    assert np.ptp(gaps) < 1e-6 * period


def test_sweep_stops_between_the_last_window_and_the_next_enable():
    period = 1 / bench.FREQUENCIES[0]
    first = (bench.RESET_RELEASE + bench.ENABLE_HALF) * period
    last_fall = first + (bench.STEPS - 1) * bench.enable_period(period) + bench.ENABLE_HALF * period
    assert last_fall + 3 * period < bench.sweep_stop(period) <= first + bench.STEPS * bench.enable_period(period)


# HELD LOW AFTER A RESET

def held_low(delay, glitch=None):
    """Pulses at 1 ns and 2 ns, the second ending at 2.5 ns plus delay, then low to 5 ns with an optional glitch (start, peak)."""
    corners = [1e-9, 1.5e-9, 2e-9, 2.5e-9 + delay]
    times, values = [0.0], [0.0]
    for index, moment in enumerate(corners):
        level = VDD if index % 2 == 0 else 0.0
        times += [moment - EDGE / 2, moment + EDGE / 2]
        values += [VDD - level, level]
    if glitch is not None:
        start, peak = glitch
        times += [start, start + EDGE, start + 0.2e-9, start + 0.2e-9 + EDGE]
        values += [0.0, peak * VDD, peak * VDD, 0.0]
    return np.array(times + [5e-9]), np.array(values + [0.0])


@pytest.mark.parametrize("delay", [0.0, 0.2e-9])
def test_settling_low_known_answer(delay):
    time, value = held_low(delay)
    fall = 2.5e-9 + delay + EDGE * 0.4
    found = gate.settling_low(time, value, VDD, [(2.1e-9, 4.5e-9)])
    assert found == pytest.approx([fall - 2.1e-9], abs=1e-14)


def test_settling_low_counts_a_glitch_after_the_fall():
    time, value = held_low(0.0, glitch=(3.5e-9, 0.3))
    found = gate.settling_low(time, value, VDD, [(2.1e-9, 4.5e-9), (3.0e-9, 3.4e-9)])
    assert found[0] == pytest.approx(3.5e-9 + 0.2e-9 + EDGE * 2 / 3 - 2.1e-9, abs=1e-14)
    assert found[1] == 0.0


def test_settling_low_fails_while_still_high():
    time, value = held_low(0.0)
    with pytest.raises(MeasureError):
        gate.settling_low(time, value, VDD, [(1.0e-9, 2.3e-9)])


@pytest.mark.parametrize("windows", [[], [(1e-9, 2e-9, 3e-9)], [(1e-9, math.nan)], [(-1e-9, 2e-9)], [(3e-9, 2e-9)]])
def test_settling_low_bad_windows_fail(windows):
    time, value = held_low(0.0)
    with pytest.raises(MeasureError):
        gate.settling_low(time, value, VDD, windows)


# RESET SWEEP

class Corner:
    vdd = VDD


FREQUENCY = bench.FREQUENCIES[0]
TICK = 2e-12


def ramp(grid, rises, falls):
    """A waveform from 0 to VDD with 20 ps edges centred on the given rise and fall times."""
    edges = sorted([(moment, 1.0) for moment in rises] + [(moment, -1.0) for moment in falls])
    value = np.zeros_like(grid)
    for moment, sign in edges:
        value += sign * np.clip((grid - moment) / EDGE + 0.5, 0, 1)
    return value * VDD


def reset_table(cut=None, partial=None, falls_left_out=0, idle=None, stuck=None):
    """A reset sweep as the bench would see it from a clean gate, with faults planted in chosen cases.

    cut: the case whose last pulse ends 0.2 T after it starts. partial: the case that gets a pulse
    to 0.3 VDD while held. idle: the case whose output is stopped before rst_n falls. stuck: the
    case whose output stays high after rst_n falls.
    """
    period = 1 / FREQUENCY
    stop = bench.reset_stop(period)
    grid = np.arange(0, stop, TICK)
    ck_rises = np.arange(period / 4, stop, period)
    starts = bench.RESET_RELEASE * period + np.arange(bench.STEPS + 1) * bench.reset_period(period)
    falls = starts[:-1] + bench.RESET_HIGH * period
    rst_n = ramp(grid, starts, falls[:bench.STEPS - falls_left_out])

    rises, drops = [], []
    for case, (release, fall) in enumerate(zip(starts, falls)):
        running = ck_rises[(ck_rises > release + 3 * period) & (ck_rises < fall)]
        if case == idle:
            running = running[:-2]
        for moment in running:
            rises.append(moment)
            drops.append(moment + (0.2 if case == cut and moment == running[-1] else 0.5) * period)
        if case == stuck:
            drops[-1] = fall + 4 * period
    out = ramp(grid, rises, drops)
    if partial is not None:
        middle = falls[partial] + period
        out += 0.3 * VDD * np.clip(1 - np.abs(grid - middle) / (0.2 * period), 0, 1)
    ck = ramp(grid, ck_rises, ck_rises + period / 2)
    return {"time": grid, "v(ck)": ck, "v(rst_n)": rst_n, "v(out)": out}


@pytest.mark.parametrize("cut, partial, count", [(None, None, 0), (4, None, 1), (None, 7, 1), (4, 7, 2), (7, 4, 2)])
def test_reset_sweep_counts_runts_and_partial_pulses(cut, partial, count):
    assert bench.reset_runts(Corner, reset_table(cut=cut, partial=partial), FREQUENCY) == count


def test_reset_sweep_fails_without_every_rst_n_fall():
    with pytest.raises(SimulationError):
        bench.reset_runts(Corner, reset_table(falls_left_out=1), FREQUENCY)


def test_reset_sweep_fails_when_out_was_not_running():
    with pytest.raises(MeasureError):
        bench.reset_runts(Corner, reset_table(idle=5), FREQUENCY)


def test_reset_sweep_fails_when_out_is_not_held_low():
    with pytest.raises(MeasureError):
        bench.reset_runts(Corner, reset_table(stuck=5), FREQUENCY)


def test_garbled_reset_table_fails():
    with pytest.raises(SimulationError):
        spice.read_table(ROOT / "tests/cases/gate_reset_garbled.txt", ["v(ck)", "v(rst_n)", "v(out)"])


@pytest.mark.parametrize("frequency", bench.FREQUENCIES)
def test_reset_falls_cover_the_clock_period(frequency):
    period = 1 / frequency
    falls = bench.RESET_HIGH * period + np.arange(bench.STEPS) * bench.reset_period(period)
    offsets = np.sort(np.mod(falls, period))
    gaps = np.diff(np.concatenate([offsets, [offsets[0] + period]]))
    assert np.max(gaps) <= period / 20 * 1.0001
    assert np.ptp(gaps) < 1e-6 * period


def test_reset_sweep_stops_after_the_last_release():
    period = 1 / bench.FREQUENCIES[0]
    last_release = bench.RESET_RELEASE * period + bench.STEPS * bench.reset_period(period)
    assert last_release < bench.reset_stop(period) < last_release + period / 2


# POWER-UP

POWER_TICK = 5e-12


def power_up_table(stray=False, cut=False, clear=True, stuck=False, second_release=True, dead=False):
    """A power-up run as the bench would see it from a clean gate, with one fault planted where asked.

    stray: a pulse to 0.3 VDD while rst_n is low in the ramp. cut: a pulse of 0.2 T in the long reset.
    clear: whether the delayed clear rises in the long reset. stuck: out stays high through the long
    reset. second_release: whether rst_n rises again. dead: out never starts after the first release.
    """
    period = 1 / bench.FREQUENCIES[0]
    release = bench.RAMP + bench.RELEASE
    again = bench.long_reset_start(period)
    back = again + bench.LONG_RESET
    stop = bench.power_up_stop(period)
    grid = np.arange(0, stop, POWER_TICK)
    rst_n = ramp(grid, [release] + ([back] if second_release else []), [again])

    ck_rises = np.arange(period / 4, stop, period)
    first = ck_rises[(ck_rises > release + 3 * period) & (ck_rises < again + period)]
    later = ck_rises[(ck_rises > back + 3 * period) & (ck_rises < stop - period)]
    if dead:
        first = first[:0]
    rises = list(first) + list(later)
    drops = [moment + period / 2 for moment in rises]
    if stuck:
        drops[len(first) - 1] = back + period
    if cut:
        middle = again + 8 * period
        rises.append(middle)
        drops.append(middle + 0.2 * period)
    out = ramp(grid, rises, drops)
    if stray:
        out += 0.3 * VDD * np.clip(1 - np.abs(grid - release / 2) / (0.2 * period), 0, 1)

    clear_late = ramp(grid, [again + 14e-9] if clear else [], [back] if clear else [])
    return {"time": grid, "v(vdd)": np.full_like(grid, VDD), "v(rst_n)": rst_n, "v(out)": out,
            "v(xgate.clear_late)": clear_late}


@pytest.mark.parametrize("stray, cut, count", [(False, False, 0), (True, False, 1), (False, True, 1), (True, True, 2)])
def test_power_up_counts_stray_and_runt_pulses(stray, cut, count):
    assert bench.power_up_runts(Corner, power_up_table(stray=stray, cut=cut)) == count


def test_power_up_fails_without_the_delayed_clear():
    with pytest.raises(MeasureError):
        bench.power_up_runts(Corner, power_up_table(clear=False))


def test_power_up_fails_when_out_is_not_held_low():
    with pytest.raises(MeasureError):
        bench.power_up_runts(Corner, power_up_table(stuck=True))


def test_power_up_fails_without_the_second_release():
    with pytest.raises(SimulationError):
        bench.power_up_runts(Corner, power_up_table(second_release=False))


def test_power_up_fails_when_out_never_starts():
    with pytest.raises(MeasureError):
        bench.power_up_runts(Corner, power_up_table(dead=True))



# DUTY CYCLE ON THE RING

@pytest.mark.parametrize("scan, bands", [
    ([1.50e9, 1.31e9, 1.18e9, 1.02e9, 0.83e9, 0.76e9], [2, 4]),
    ([1.50e9, 1.31e9, 1.22e9, 1.02e9, 0.79e9, 0.70e9], [2, 4]),
    ([1.50e9, 1.25e9, 1.17e9, 1.02e9, 0.79e9, 0.70e9], [2, 4]),
    ([1.50e9, 1.23e9, 1.16e9, 0.84e9, 0.77e9, 0.0], [1, 4]),
])
def test_nearest_bands_take_the_nearer_of_each_pair_in_either_order(scan, bands):
    assert bench.nearest_bands(scan, (1.2e9, 0.8e9)) == bands


@pytest.mark.parametrize("scan", [[1.2e9], [1.2e9, np.nan], [[1.2e9, 0.8e9]]])
def test_nearest_bands_fail_on_a_garbled_scan(scan):
    with pytest.raises(MeasureError):
        bench.nearest_bands(scan, (1.2e9,))


def test_tuned_vctrl_interpolates_the_curve():
    volts = np.array([0.0, 0.54, 0.72, 0.9, 1.08, 1.8])
    curve = np.array([0.6e9, 0.9e9, 1.0e9, 1.1e9, 1.2e9, 1.4e9])
    assert bench.tuned_vctrl(volts, curve, 1.15e9) == pytest.approx(0.99)
    assert bench.tuned_vctrl(volts, curve, 0.8e9) == pytest.approx(0.36)


@pytest.mark.parametrize("curve, target", [
    ([0.9e9, 1.0e9, 1.1e9], 1.2e9),
    ([0.9e9, 1.0e9, 1.1e9], 0.8e9),
    ([0.9e9, 1.1e9, 1.0e9], 1.05e9),
])
def test_tuned_vctrl_fails_out_of_reach_or_off_a_rising_curve(curve, target):
    with pytest.raises(MeasureError):
        bench.tuned_vctrl([0.5, 0.9, 1.3], curve, target)


def duty_table(frequency, duty, ck_frequency=None, stop=40e-9, drop=None):
    """ck at ck_frequency and out at frequency with the given duty, both with 20 ps edges; drop leaves out one out pulse."""
    grid = np.arange(0, stop, TICK)
    ck_period = 1 / (ck_frequency or frequency)
    ck_rises = np.arange(0.3e-9, stop - ck_period, ck_period)
    period = 1 / frequency
    rises = np.arange(0.5e-9, stop - period, period)
    if drop is not None:
        rises = np.delete(rises, drop)
    return {"time": grid, "v(ck)": ramp(grid, ck_rises, ck_rises + ck_period / 2),
            "v(out)": ramp(grid, rises, rises + duty * period)}


@pytest.mark.parametrize("frequency, duty", [(1.2e9, 0.5318), (1.2e9, 0.45), (0.8e9, 0.55), (1.19e9, 0.40)])
def test_duty_figures_known_answers(frequency, duty):
    target = 1.2e9 if frequency > 1e9 else 0.8e9
    reached, found = bench.duty_figures(Corner, duty_table(frequency, duty), target)
    assert reached == pytest.approx(frequency, rel=1e-4)
    assert found == pytest.approx(duty, abs=5e-4)


@pytest.mark.parametrize("frequency", [1.18e9 * 0.99, 1.23e9 * 1.01])
def test_duty_run_off_its_target_fails(frequency):
    with pytest.raises(MeasureError, match="more than 2%"):
        bench.duty_figures(Corner, duty_table(frequency, 0.5), 1.2e9)


def test_duty_run_fails_when_out_misses_a_ck_pulse():
    with pytest.raises(MeasureError, match="not passing"):
        bench.duty_figures(Corner, duty_table(1.2e9, 0.5, drop=30), 1.2e9)
    with pytest.raises(MeasureError, match="not passing"):
        bench.duty_figures(Corner, duty_table(0.6e9, 0.5, ck_frequency=1.2e9), 1.2e9)


def test_duty_run_fails_without_a_clock():
    table = duty_table(1.2e9, 0.5)
    table["v(out)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="rising edges"):
        bench.duty_figures(Corner, table, 1.2e9)


class RingCorner:
    vdd = VDD
    name = "nokit_corner"
    netlist = Path("cells.spice")

    @staticmethod
    def preamble(title, includes):
        return f"lahfwd gate bench, {title}"


def test_duty_deck_runs_each_setting_with_its_band_and_vctrl():
    deck = bench.duty_deck(RingCorner, [(5, 0.9512), (12, 1.1034)])
    lines = deck.split("\n")
    first, second = lines.index("wrdata duty0.txt v(ck) v(out)"), lines.index("wrdata duty1.txt v(ck) v(out)")
    assert first < second
    assert "alterparam duty_vctrl = 0.951200" in lines[:first]
    assert "alterparam duty_vctrl = 1.103400" in lines[first:second]
    # band 5 is 0101 and band 12 is 1100
    assert [line for line in lines[:first] if line.startswith("alterparam duty_band")] == [
        "alterparam duty_band0 = 1", "alterparam duty_band1 = 0", "alterparam duty_band2 = 1", "alterparam duty_band3 = 0"]
    assert [line for line in lines[first:second] if line.startswith("alterparam duty_band")] == [
        "alterparam duty_band0 = 0", "alterparam duty_band1 = 0", "alterparam duty_band2 = 1", "alterparam duty_band3 = 1"]
    assert "rvctrl vctrl_drive vctrl 1000" in lines
    assert "xgate vdd 0 ck en rst_n out ckgate" in lines
    assert f"cload out 0 {bench.OUTPUT_LOAD}" in lines


# SHIFTER DUTY SHIFT

SHIFT_PERIOD = 1 / 1.2e9
VREG = 1.5


def shifter_table(rise_delay, fall_delay, periods=12):
    """A 50% input phase on vreg and its inverted copy on vdd, whose rises and falls lag the input's edges as given."""
    grid = np.arange(0, periods * SHIFT_PERIOD, TICK)
    rises = np.arange(0.2e-9, (periods - 1) * SHIFT_PERIOD, SHIFT_PERIOD)
    falls = rises + SHIFT_PERIOD / 2
    phase = ramp(grid, rises, falls) / VDD * VREG
    shifted = ramp(grid, falls + rise_delay, rises + SHIFT_PERIOD + fall_delay) + VDD * (grid < 0.2e-9 + fall_delay)
    shifted = np.minimum(shifted, VDD)
    return {"time": grid, "v(xbuf.ab)": phase, "v(xbuf.sr)": shifted, "v(vreg)": np.full_like(grid, VREG)}


@pytest.mark.parametrize("rise_delay, fall_delay, shift", [
    (30e-12, 30e-12, 0.0),
    (30e-12, 42e-12, 100 * 12e-12 / SHIFT_PERIOD),       # 12 ps later falls lengthen the high phase by 1.44 points
    (42e-12, 30e-12, -100 * 12e-12 / SHIFT_PERIOD),
    (30e-12, 54e-12, 200 * 12e-12 / SHIFT_PERIOD),
])
def test_shifter_duty_shift_known_answers(rise_delay, fall_delay, shift):
    table = shifter_table(rise_delay, fall_delay)
    found = bench.shifter_shift(Corner, table, 1.2e9)
    assert found == pytest.approx(shift, abs=0.02)


def test_shifter_duty_shift_reads_each_side_at_its_own_supply():
    # The input phase swings to 1.5 V, so read at VDD / 2 it would look 0.55 points longer low
    table = shifter_table(30e-12, 30e-12)
    assert bench.shifter_shift(Corner, table, 1.2e9) == pytest.approx(0.0, abs=0.02)
    table["v(vreg)"] = np.full_like(table["time"], VDD)
    assert abs(bench.shifter_shift(Corner, table, 1.2e9)) > 0.3


def test_shifter_duty_shift_fails_without_a_running_output():
    table = shifter_table(30e-12, 30e-12)
    table["v(xbuf.sr)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError):
        bench.shifter_shift(Corner, table, 1.2e9)


def test_shifter_duty_shift_fails_on_a_garbled_waveform():
    table = shifter_table(30e-12, 30e-12)
    table["v(xbuf.ab)"] = table["v(xbuf.ab)"][:-5]
    with pytest.raises(MeasureError):
        bench.shifter_shift(Corner, table, 1.2e9)


@pytest.mark.parametrize("shifts", [[0.3, -0.5], [-0.5, 0.3]])
def test_worst_shift_keeps_the_sign_of_the_larger_in_either_order(shifts):
    assert bench.worst_shift(shifts) == -0.5


@pytest.mark.parametrize("shifts", [[], [0.1, math.nan]])
def test_worst_shift_fails_on_garbled_shifts(shifts):
    with pytest.raises(MeasureError):
        bench.worst_shift(shifts)


def test_sweep_deck_feeds_vcobuf_at_the_regulator_level():
    lines = bench.sweep_deck(RingCorner).split("\n")
    assert "vreg vreg 0 {vreg_level}" in lines
    assert "xbuf vdd vreg 0 clock_in divider_ck ck vcobuf" in lines
    assert any(line.startswith("vclock clock_drive 0 pulse(0 {vreg_level} ") for line in lines)
    assert any(line.startswith(".param") and f"vreg_level={bench.VREG_LEVEL}" in line for line in lines)


def test_duty_deck_runs_the_ring_on_the_regulator():
    lines = bench.duty_deck(RingCorner, [(5, 0.9512)]).split("\n")
    assert "xvreg vdd 0 bias_en vreg pgood vreg" in lines
    assert "xvco vreg 0 vctrl band3 band2 band1 band0 ring vco" in lines
    assert "xbuf vdd vreg 0 ring divider_ck ck vcobuf" in lines
