import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import jitter, loopgain, spice
from lahfwd.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 1.2e9
VDD = 1.8
CHARGE = 1e-15


def sensitivity(phase):
    """A made-up ISF in rad/C with a mean, a first harmonic and a clear sign."""
    return 2e12 * (1 + 0.5 * np.cos(phase))


def synthetic(kicks, sign=1.0, steps=200, stop=None):
    """Plain and kicked sine outputs, the kicked one advanced by sign * ISF * charge at each kick's middle."""
    stop = stop or kicks[-1].middle + 3 * PERIOD
    time = np.arange(0, stop, PERIOD / steps)
    phase = np.zeros_like(time)
    for kick in kicks:
        at = 2 * math.pi * ((kick.middle / PERIOD) % 1.0)
        phase += np.where(time >= kick.middle, sign * sensitivity(at) * kick.charge, 0.0)
    plain = VDD / 2 * (1 + np.sin(2 * math.pi * time / PERIOD))
    kicked = VDD / 2 * (1 + np.sin(2 * math.pi * time / PERIOD + phase))
    return (time, plain), (time, kicked)


def plan():
    kicks, _ = jitter.kick_plan(PERIOD, sets=(("out", 10, 7),), start_periods=4)
    return kicks


# IMPULSE SENSITIVITY

def test_isf_returns_the_known_step_per_kick():
    kicks = plan()
    plain, kicked = synthetic(kicks)
    phases, values = jitter.isf(plain, kicked, kicks, VDD / 2, PERIOD)["out"]
    assert values == pytest.approx(sensitivity(phases), rel=0.02)


def test_isf_phases_spread_over_the_cycle():
    phases, _ = jitter.isf(*synthetic(plan()), plan(), VDD / 2, PERIOD)["out"]
    offset = (jitter.KICK_WIDTH + jitter.KICK_EDGE) / 2 / PERIOD
    assert np.sort(phases) == pytest.approx(2 * math.pi * (np.arange(10) / 10 + offset), abs=0.01)


def test_a_kick_that_delays_the_edges_gives_a_negative_isf():
    kicks = plan()
    plain, kicked = synthetic(kicks, sign=-1.0)
    phases, values = jitter.isf(plain, kicked, kicks, VDD / 2, PERIOD)["out"]
    assert values == pytest.approx(-sensitivity(phases), rel=0.02)


def test_twice_the_step_reads_as_twice_the_isf():
    kicks = plan()
    single = jitter.isf(*synthetic(kicks), kicks, VDD / 2, PERIOD)["out"][1]
    double = jitter.isf(*synthetic(kicks, sign=2.0), kicks, VDD / 2, PERIOD)["out"][1]
    assert double / single == pytest.approx(np.full(single.size, 2.0), rel=0.01)


def test_a_slow_set_reads_its_mean_at_the_end():
    kicks, stop = jitter.kick_plan(PERIOD, sets=(("out", 10, 7), ("pbias", 4, 1)), start_periods=4)
    plain, kicked = synthetic(kicks, stop=stop)
    found = jitter.isf(plain, kicked, kicks, VDD / 2, PERIOD)
    phases, values = found["pbias"]
    assert values == pytest.approx(np.full(4, np.mean(sensitivity(phases))), rel=0.02)
    assert found["out"][1] == pytest.approx(sensitivity(found["out"][0]), rel=0.02)


def test_a_slow_set_must_come_last():
    with pytest.raises(MeasureError):
        jitter.kick_plan(PERIOD, sets=(("pbias", 4, 1), ("out", 10, 7)))


def test_unpaired_crossings_fail():
    kicks = plan()
    (time, plain), (_, kicked) = synthetic(kicks)
    with pytest.raises(MeasureError):
        jitter.isf((time, plain), (time[: time.size // 2], kicked[: time.size // 2]), kicks, VDD / 2, PERIOD)


@pytest.mark.parametrize("count, step", [(12, 7 * 2), (12, 4), (10, 1)])
def test_kick_sets_that_miss_phases_or_settling_fail(count, step):
    with pytest.raises(MeasureError):
        jitter.kick_plan(PERIOD, sets=(("out", count, step),))


# PHASE NOISE OF THE RING

def test_white_noise_goes_by_the_rms_and_flicker_by_the_mean():
    # an ISF of zero mean: flicker gives nothing, white gives 3 stages x mean(h^2) x S = 3 x h0^2 / 2 x S
    count = 16
    grid = 2 * math.pi * np.arange(count) / count
    isf = {"out": (grid, 1e12 * np.cos(grid))}
    devices = {"xmn": ("out", "in", "vss", "vss", "model", "")}
    noise = {("xmn", phase): (1e-24, np.full(jitter.OFFSETS.size, 1e-20)) for phase in range(count)}
    white, flicker, _ = jitter.ring_phase_noise(isf, noise, devices, count=count)
    assert white == pytest.approx(3 * 1e24 / 2 * 1e-24)
    assert np.max(flicker) == pytest.approx(0, abs=1e-12)


def test_flicker_of_a_constant_isf_is_its_square():
    count = 8
    grid = 2 * math.pi * np.arange(count) / count
    isf = {"down": (grid, np.full(count, -3e11))}
    devices = {"xmnc": ("down", "vctrl", "vss", "vss", "model", "")}
    noise = {("xmnc", phase): (0.0, np.full(jitter.OFFSETS.size, 4e-22)) for phase in range(count)}
    white, flicker, _ = jitter.ring_phase_noise(isf, noise, devices, count=count)
    assert white == 0
    assert flicker == pytest.approx(np.full(jitter.OFFSETS.size, 3 * 9e22 * 4e-22))


# INTEGRAL AND JITTER

def test_integral_of_a_known_spectrum():
    # S = A / f^2 over 10 kHz to 25 MHz integrates to A (1/10k - 1/25M)
    density = 1e3 / jitter.OFFSETS ** 2
    assert jitter.integrate(jitter.OFFSETS, density) == pytest.approx(1e3 * (1 / 1e4 - 1 / 25e6), rel=1e-3)


def test_jitter_of_a_known_variance():
    # 1e-4 rad^2 at 1 GHz is 10 mrad, or 1.5915 ps
    assert jitter.jitter_seconds(1e-4, 1e9) == pytest.approx(1.5915e-12, rel=1e-4)


def test_integral_needs_a_grid_over_the_band():
    with pytest.raises(MeasureError):
        jitter.integrate(np.geomspace(1e5, 25e6, 50), np.ones(50))


def test_single_sideband_is_half_the_phase_density():
    assert jitter.dbc(2e-10) == pytest.approx(-100.0)


# LOOP TRANSFERS

LOOP = dict(icp=29.2e-6, kvco=0.8e9, ratio=24, r1=9e3, c1=47e-12, c2=2.2e-12, fref=50e6)


def test_ring_high_pass_is_one_far_above_the_crossover_and_small_below():
    crossover, _ = loopgain.crossover(*LOOP.values())
    ring_share, _ = jitter.transfers(np.array([crossover / 100, 100 * crossover]), *LOOP.values())
    assert ring_share[0] < 0.01
    assert ring_share[1] == pytest.approx(1.0, abs=0.02)


def test_pump_current_reaches_the_output_as_two_pi_n_over_icp_in_band():
    _, current = jitter.transfers(np.array([1e3]), *LOOP.values())
    assert current[0] == pytest.approx(2 * math.pi * 24 / 29.2e-6, rel=0.01)


def test_gated_pump_noise_keeps_the_duty_for_white_and_its_square_for_flicker():
    frequency = np.array([1e3, 1e6, 1e10])
    flat = np.full(3, 1e-12)
    found = {"xcp.xm1": (np.sqrt(2) * flat, flat), "xbias.xm2": (flat, 0 * flat), "xlpf.xr1": (flat, 0 * flat)}
    currents = jitter.loop_sources(frequency, found, 1e9, 0.1)
    assert currents["pump"] == pytest.approx(np.full(jitter.OFFSETS.size, 0.1 * 1e-24 + 0.01 * 1e-24))
    assert currents["bias"] == pytest.approx(np.full(jitter.OFFSETS.size, 0.1 * 1e-24))
    assert currents["filter"] == pytest.approx(np.full(jitter.OFFSETS.size, 1e-24))


# WORST AND SHARED RUNS

def test_worst_n_is_the_same_in_both_orders():
    figures = {16: 5.1, 20: 7.3, 24: 6.2}
    assert jitter.worst(figures) == 20
    assert jitter.worst(dict(reversed(list(figures.items())))) == 20


def test_equal_figures_go_to_the_lowest_n_in_both_orders():
    assert jitter.worst({24: 6.0, 18: 6.0}) == 18
    assert jitter.worst({18: 6.0, 24: 6.0}) == 18


def test_a_figure_that_is_not_finite_fails():
    with pytest.raises(MeasureError):
        jitter.worst({16: 5.0, 17: float("nan")})


def test_runs_are_shared_only_within_a_band_and_a_few_millivolts():
    locks = [jitter.Lock(21, 3, 1, 0.700, 1e9), jitter.Lock(22, 3, 2, 0.702, 1e9), jitter.Lock(23, 3, 2, 0.760, 1e9),
             jitter.Lock(19, 4, 1, 0.701, 1e9)]
    groups = jitter.share_groups(locks)
    assert sorted(sorted(lock.ratio for lock in members) for _, _, members in groups) == [[19], [21, 22], [23]]


# SIMULATION OUTPUT
# The noise summaries are hand-written, three points each, in the ASCII raw format of ngspice's write.

def test_noise_summary_splits_devices_into_total_and_flicker():
    frequency, found = jitter.spectra(jitter.read_raw(CASES / "noise_summary_good.txt"))
    assert frequency == pytest.approx([1e3, 1e6, 1e9])
    total, flicker = found["xmn_0"]
    assert total == pytest.approx([5e-10, 5e-11, 5e-12])
    assert flicker == pytest.approx([4e-10, 4e-11, 3e-12])
    assert found["xlpf.xr1.rbody"][1] == pytest.approx([0, 0, 0])


def test_white_noise_is_the_total_less_flicker_at_the_carrier():
    frequency, found = jitter.spectra(jitter.read_raw(CASES / "noise_summary_good.txt"))
    white, flicker = jitter.split(frequency, *found["xmn_0"], np.array([1e3, 1e6]), 1e9)
    assert white == pytest.approx(25e-24 - 9e-24)
    assert flicker == pytest.approx([16e-20, 16e-22])


@pytest.mark.parametrize("name", ["noise_summary_truncated.txt", "noise_summary_garbled.txt",
                                  "noise_summary_absent.txt"])
def test_a_damaged_noise_summary_fails(name):
    with pytest.raises(spice.SimulationError):
        jitter.read_raw(CASES / name)


def test_a_device_part_without_its_total_fails():
    with pytest.raises(spice.SimulationError):
        jitter.spectra(jitter.read_raw(CASES / "noise_summary_no_total.txt"))


def test_schematic_ring_nets_are_hierarchical():
    nets = jitter.ring_nets((Path(__file__).parents[1] / "cells/vco.spice").read_text())
    assert (nets["up"], nets["down"], nets["pbias"]) == ("xvco.xs3.up", "xvco.xs3.down", "xvco.pbias")


def test_extracted_ring_nets_carry_the_stage_prefix():
    nets = jitter.ring_nets((CASES / "vco_flat.spice").read_text())
    assert (nets["up"], nets["down"]) == ("xvco.xs3_up", "xvco.xs3_down")


def test_a_missing_ring_net_fails():
    with pytest.raises(spice.SimulationError):
        jitter.ring_nets((CASES / "vco_flat_missing_net.spice").read_text())


def test_phase_noise_table_rejects_a_garbled_row(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text("offset_hz,total_dbc\n1e4,-80\n1e5,-9o\n")
    with pytest.raises(MeasureError):
        jitter.read_curves(path)
