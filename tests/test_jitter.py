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


def spread_over_kicks(kicks, steps=200):
    """Plain and kicked sine outputs, each kick's phase step spread evenly over the kick's own duration."""
    duration = jitter.KICK_WIDTH + jitter.KICK_EDGE
    time = np.arange(0, kicks[-1].middle + 3 * PERIOD, PERIOD / steps)
    phase = np.zeros_like(time)
    for kick in kicks:
        at = 2 * math.pi * ((kick.middle / PERIOD) % 1.0)
        phase += sensitivity(at) * kick.charge * np.clip((time - kick.start) / duration, 0.0, 1.0)
    plain = VDD / 2 * (1 + np.sin(2 * math.pi * time / PERIOD))
    kicked = VDD / 2 * (1 + np.sin(2 * math.pi * time / PERIOD + phase))
    return (time, plain), (time, kicked)


# IMPULSE SENSITIVITY

def test_isf_returns_the_known_step_per_kick():
    kicks = plan()
    plain, kicked = synthetic(kicks)
    phases, values = jitter.isf(plain, kicked, kicks, VDD / 2, PERIOD)["out"]
    assert values == pytest.approx(sensitivity(phases), rel=0.02, abs=0)


def test_isf_phases_spread_over_the_cycle():
    phases, _ = jitter.isf(*synthetic(plan()), plan(), VDD / 2, PERIOD)["out"]
    offset = (jitter.KICK_WIDTH + jitter.KICK_EDGE) / 2 / PERIOD
    assert np.sort(phases) == pytest.approx(2 * math.pi * (np.arange(10) / 10 + offset), abs=0.01)


def test_a_kick_that_delays_the_edges_gives_a_negative_isf():
    kicks = plan()
    plain, kicked = synthetic(kicks, sign=-1.0)
    phases, values = jitter.isf(plain, kicked, kicks, VDD / 2, PERIOD)["out"]
    assert values == pytest.approx(-sensitivity(phases), rel=0.02, abs=0)


def test_twice_the_step_reads_as_twice_the_isf():
    kicks = plan()
    single = jitter.isf(*synthetic(kicks), kicks, VDD / 2, PERIOD)["out"][1]
    double = jitter.isf(*synthetic(kicks, sign=2.0), kicks, VDD / 2, PERIOD)["out"][1]
    assert double / single == pytest.approx(np.full(single.size, 2.0), rel=0.01, abs=0)


def test_a_slow_set_reads_its_mean_at_the_end():
    kicks, stop = jitter.kick_plan(PERIOD, sets=(("out", 10, 7), ("pbias", 4, 1)), start_periods=4)
    plain, kicked = synthetic(kicks, stop=stop)
    found = jitter.isf(plain, kicked, kicks, VDD / 2, PERIOD)
    phases, values = found["pbias"]
    assert values == pytest.approx(np.full(4, np.mean(sensitivity(phases))), rel=0.02, abs=0)
    assert found["out"][1] == pytest.approx(sensitivity(found["out"][0]), rel=0.02, abs=0)


def test_a_crossing_inside_a_kick_is_read_with_the_next_step():
    """Tried in a copy of the repository: reading each step before the next kick's middle failed this test, and
    so did reading the first step before the first kick's middle."""
    # The set starts 4 ps before a falling crossing, so the first kick and the sixth (a step of 7 in 10 brings it
    # half a period on) each hold an output crossing in their first 4 ps. Read before those kicks' middles, the
    # first step and the fifth would carry 4/11 of the next kick.
    early = 4e-12
    kicks, _ = jitter.kick_plan(PERIOD, sets=(("out", 10, 7),), start_periods=4.5 - early / PERIOD)
    plain, kicked = spread_over_kicks(kicks)
    crossings = jitter.all_crossings(*plain, VDD / 2)
    inside = [index for index, kick in enumerate(kicks)
              if np.any((crossings > kick.start) & (crossings < kick.middle))]
    assert inside == [0, 5]
    phases, values = jitter.isf(plain, kicked, kicks, VDD / 2, PERIOD)["out"]
    assert values == pytest.approx(sensitivity(phases), rel=0.02, abs=0)


def test_overlapping_kicks_fail():
    kicks = plan()
    kicks[3] = kicks[3]._replace(start=kicks[2].start + jitter.KICK_WIDTH / 2)
    with pytest.raises(MeasureError):
        jitter.isf(*synthetic(plan()), kicks, VDD / 2, PERIOD)


def test_kick_linearity_of_a_known_pair_of_sets():
    single = sensitivity(np.linspace(0, 2 * math.pi, 20, endpoint=False))
    wobble = np.where(np.arange(20) % 2, 0.9, 1.1)
    slope, spread = jitter.kick_linearity(2.2 * single * wobble, single)
    expected = 1.1 * np.sum(single ** 2 * wobble) / np.sum(single ** 2)
    assert slope == pytest.approx(2 * expected, rel=1e-9, abs=0)
    rms = np.sqrt(np.mean((1.1 * wobble - 1) ** 2 * single ** 2) / np.mean(single ** 2))
    assert spread == pytest.approx(rms, rel=1e-9, abs=0)
    assert jitter.kick_linearity(2 * single, single) == pytest.approx((2.0, 0.0), abs=1e-12)


@pytest.mark.parametrize("larger, single", [([2.0, 4.0, 6.0], [1.0, 2.0]), ([2.0, float("nan")], [1.0, 2.0]),
                                            ([1.0, 1.0], [0.0, 0.0]), ([], [])])
def test_kick_linearity_of_unequal_or_damaged_sets_fails(larger, single):
    with pytest.raises(MeasureError):
        jitter.kick_linearity(larger, single)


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
    assert white == pytest.approx(3 * 1e24 / 2 * 1e-24, rel=1e-6, abs=0)
    assert np.max(flicker) == pytest.approx(0, abs=1e-12)


def test_flicker_of_a_constant_isf_is_its_square():
    count = 8
    grid = 2 * math.pi * np.arange(count) / count
    isf = {"down": (grid, np.full(count, -3e11))}
    devices = {"xmnc": ("down", "vctrl", "vss", "vss", "model", "")}
    noise = {("xmnc", phase): (0.0, np.full(jitter.OFFSETS.size, 4e-22)) for phase in range(count)}
    white, flicker, _ = jitter.ring_phase_noise(isf, noise, devices, count=count)
    assert white == 0
    assert flicker == pytest.approx(np.full(jitter.OFFSETS.size, 3 * 9e22 * 4e-22), rel=1e-6, abs=0)


# INTEGRAL AND JITTER

def test_integral_of_a_known_spectrum():
    # S = A / f^2 over 10 kHz to 25 MHz integrates to A (1/10k - 1/25M)
    density = 1e3 / jitter.OFFSETS ** 2
    assert jitter.integrate(jitter.OFFSETS, density) == pytest.approx(1e3 * (1 / 1e4 - 1 / 25e6), rel=1e-3, abs=0)


def test_jitter_of_a_known_variance():
    # 1e-4 rad^2 at 1 GHz is 10 mrad, or 1.5915 ps
    assert jitter.jitter_seconds(1e-4, 1e9) == pytest.approx(1.5915e-12, rel=1e-4, abs=0)


def test_integral_needs_a_grid_over_the_band():
    with pytest.raises(MeasureError):
        jitter.integrate(np.geomspace(1e5, 25e6, 50), np.ones(50))


def test_single_sideband_is_half_the_phase_density():
    assert jitter.dbc(2e-10) == pytest.approx(-100.0, rel=1e-6, abs=0)


# LOOP TRANSFERS

LOOP = dict(icp=29.2e-6, kvco=0.8e9, ratio=24, r1=9e3, c1=47e-12, c2=2.2e-12, fref=50e6)


def test_ring_high_pass_is_one_far_above_the_crossover_and_small_below():
    crossover, _ = loopgain.crossover(*LOOP.values())
    ring_share, _ = jitter.transfers(np.array([crossover / 100, 100 * crossover]), *LOOP.values())
    assert ring_share[0] < 0.01
    assert ring_share[1] == pytest.approx(1.0, abs=0.02)


def test_pump_current_reaches_the_output_as_two_pi_n_over_icp_in_band():
    _, current = jitter.transfers(np.array([1e3]), *LOOP.values())
    assert current[0] == pytest.approx(2 * math.pi * 24 / 29.2e-6, rel=0.01, abs=0)


def test_gated_pump_noise_keeps_the_duty_for_white_and_its_square_for_flicker():
    frequency = np.array([1e3, 1e6, 1e10])
    flat = np.full(3, 1e-12)
    found = {"xcp.xm1": (np.sqrt(2) * flat, flat), "xbias.xm2": (flat, 0 * flat), "xlpf.xr1": (flat, 0 * flat)}
    currents = jitter.loop_sources(frequency, found, 1e9, 0.1)
    assert currents["pump"] == pytest.approx(np.full(jitter.OFFSETS.size, 0.1 * 1e-24 + 0.01 * 1e-24), rel=1e-6, abs=0)
    assert currents["bias"] == pytest.approx(np.full(jitter.OFFSETS.size, 0.1 * 1e-24), rel=1e-6, abs=0)
    assert currents["filter"] == pytest.approx(np.full(jitter.OFFSETS.size, 1e-24), rel=1e-6, abs=0)


# PHASE NOISE CURVES AND THE REFERRAL
# Expected curves are written out from the loop's closed form, independent of lahfwd.loopgain.

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
LOCK = jitter.Lock(24, 0, 0, 0.9, LOOP["kvco"])
PARAMETERS = {"fref": LOOP["fref"], "icp": {0: LOOP["icp"]}, "r1": LOOP["r1"], "c1": LOOP["c1"], "c2": LOOP["c2"]}
QUIET = {source: np.zeros(jitter.OFFSETS.size) for source in ("pump", "bias", "filter")}


def closed_loop_gain(frequency):
    s = 2j * math.pi * np.asarray(frequency)
    r1, c1, c2 = LOOP["r1"], LOOP["c1"], LOOP["c2"]
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return LOOP["icp"] * LOOP["kvco"] * impedance / (s * LOOP["ratio"]) * np.exp(-s / (2 * LOOP["fref"]))


def resistor_behind_capacitor(frequency):
    """Short-circuit noise current in A^2/Hz of R1 in series with C1."""
    product = (2 * math.pi * np.asarray(frequency) * LOOP["r1"] * LOOP["c1"]) ** 2
    return 4 * BOLTZMANN * KELVIN / LOOP["r1"] * product / (1 + product)


QUIET_SUPPLY = np.zeros(jitter.OFFSETS.size)


def ring_at(frequency, white=1e3, flicker=None, supply_gain=1e9):
    flicker = np.zeros(jitter.OFFSETS.size) if flicker is None else flicker
    return jitter.RingNoise(frequency, white, flicker, {}, 1e-3, supply_gain, 1e-3, 1.5)


def test_ring_noise_reaches_the_output_through_the_squared_high_pass():
    """A ring of S_phi (2 pi f)^2 = 1e3 rad^2/s white and 1e9 / f flicker, at the carrier.

    Tried in a copy of the repository: (2 pi f)^2 written as f^2 failed this test, and so did 1 / (1 + G) left
    unsquared.
    """
    flicker = 1e9 / jitter.OFFSETS
    output, free = jitter.curves(LOCK, ring_at(1.2e9, flicker=flicker), QUIET, QUIET_SUPPLY, PARAMETERS)
    omega = (2 * math.pi * jitter.OFFSETS) ** 2
    high_pass = np.abs(1 / (1 + closed_loop_gain(jitter.OFFSETS))) ** 2
    assert free == pytest.approx((1e3 + flicker) / omega, rel=1e-9, abs=0)
    # 1.01e5 rad^2/s over (2 pi 10 kHz)^2
    assert free[0] == pytest.approx(2.558e-5, rel=1e-3, abs=0)
    assert output["ring thermal"] == pytest.approx(1e3 / omega * high_pass, rel=1e-6, abs=0)
    assert output["ring flicker"] == pytest.approx(flicker / omega * high_pass, rel=1e-6, abs=0)


def test_a_ring_kicked_below_the_carrier_is_scaled_up_to_it():
    """The kicked ring ran at 0.96 GHz for a carrier of 1.2 GHz, so its density is 1.5625 times as large.

    Tried in a copy of the repository: the carrier scale inverted failed this test, and so did (2 pi f)^2 written
    as f^2.
    """
    _, free = jitter.curves(LOCK, ring_at(0.96e9), QUIET, QUIET_SUPPLY, PARAMETERS)
    assert free == pytest.approx(1.5625 * 1e3 / (2 * math.pi * jitter.OFFSETS) ** 2, rel=1e-9, abs=0)
    _, faster = jitter.curves(LOCK, ring_at(1.5e9), QUIET, QUIET_SUPPLY, PARAMETERS)
    assert faster == pytest.approx(0.64 * 1e3 / (2 * math.pi * jitter.OFFSETS) ** 2, rel=1e-9, abs=0)


def test_pump_noise_current_reaches_the_output_through_two_pi_n_over_icp_squared():
    """Pump, bias and filter currents of 1, 2 and 3 times 1e-24 A^2/Hz.

    Tried in a copy of the repository: the pump's transfer left unsquared failed this test and
    test_filter_share_of_a_known_resistor.
    """
    currents = {source: np.full(jitter.OFFSETS.size, scale * 1e-24)
                for scale, source in enumerate(("pump", "bias", "filter"), start=1)}
    output, _ = jitter.curves(LOCK, ring_at(1.2e9, white=0.0), currents, QUIET_SUPPLY, PARAMETERS)
    gain = closed_loop_gain(jitter.OFFSETS)
    low_pass = (2 * math.pi * 24 / LOOP["icp"]) ** 2 * np.abs(gain / (1 + gain)) ** 2
    for scale, source in enumerate(("pump", "bias", "filter"), start=1):
        assert output[source] == pytest.approx(scale * 1e-24 * low_pass, rel=1e-6, abs=0)
    # (2 pi 24 / 29.2 uA)^2 = 2.667e13 rad^2/A^2, the loop's in-band transfer
    assert output["pump"][0] == pytest.approx(1e-24 * 2.667e13, rel=0.01, abs=0)


def test_filter_noise_is_read_at_each_offset():
    """R1 behind C1: 1.30e-27 A^2/Hz at 10 kHz, under its 1.84e-24 above the zero at 376 kHz.

    Tried in a copy of the repository: the filter's density taken at the carrier and used at every offset failed
    this test and test_filter_share_of_a_known_resistor.
    """
    frequency = np.geomspace(jitter.NOISE_START, jitter.NOISE_STOP, 36)
    flat = np.full(frequency.size, 1e-12)
    found = {"xcp.xm1": (flat, 0 * flat), "xbias.xm1": (flat, 0 * flat),
             "xlpf.xr1.rbody": (np.sqrt(resistor_behind_capacitor(frequency)), 0 * flat)}
    currents = jitter.loop_sources(frequency, found, 1.2e9, 0.016)
    assert currents["filter"][0] == pytest.approx(1.30e-27, rel=0.01, abs=0)
    assert currents["filter"][-1] == pytest.approx(1.84e-24, rel=0.01, abs=0)
    # a sweep of 5 points a decade reads within 3% near the zero
    assert currents["filter"] == pytest.approx(resistor_behind_capacitor(jitter.OFFSETS), rel=0.03, abs=0)


def test_filter_share_of_a_known_resistor():
    """The filter's phase variance at the output against the closed form integrated on a fine grid."""
    frequency = np.geomspace(jitter.NOISE_START, jitter.NOISE_STOP, 36)
    flat = np.full(frequency.size, 1e-12)
    found = {"xcp.xm1": (flat, 0 * flat), "xbias.xm1": (flat, 0 * flat),
             "xlpf.xr1.rbody": (np.sqrt(resistor_behind_capacitor(frequency)), 0 * flat)}
    currents = jitter.loop_sources(frequency, found, 1.2e9, 0.016)
    output, _ = jitter.curves(LOCK, ring_at(1.2e9), currents, QUIET_SUPPLY, PARAMETERS)
    fine = np.geomspace(*jitter.BAND, 200001)
    gain = closed_loop_gain(fine)
    expected = np.trapezoid(resistor_behind_capacitor(fine) * (2 * math.pi * 24 / LOOP["icp"]) ** 2
                            * np.abs(gain / (1 + gain)) ** 2, fine)
    assert expected == pytest.approx(1.207e-4, rel=0.01, abs=0)
    assert jitter.integrate(jitter.OFFSETS, output["filter"]) == pytest.approx(expected, rel=0.02, abs=0)


# REGULATOR
# A white 5 nV/sqrt(Hz) on the vco's supply with 1 GHz/V of supply gain moves the ring by 25 Hz^2/Hz, so the free
# ring's phase density is 25 / f^2 rad^2/Hz.

WHITE_SUPPLY = np.full(jitter.OFFSETS.size, 25e-18)
OPEN = dict(PARAMETERS, icp={0: 1e-15})


def test_white_supply_noise_through_no_loop_gives_the_jitter_worked_by_hand():
    """25 (1/10 kHz - 1/25 MHz) = 2.499e-3 rad^2 at 1.2 GHz is 6.630 ps, with a pump too weak to close the loop.

    Tried in a copy of the repository: the offsets taken as angular frequency failed this test, and so did the
    density left as an amplitude and the supply gain left unsquared.
    """
    output, _ = jitter.curves(LOCK, ring_at(1.2e9, white=0.0), QUIET, WHITE_SUPPLY, OPEN)
    assert output["regulator"] == pytest.approx(25 / jitter.OFFSETS ** 2, rel=1e-6, abs=0)
    variance = jitter.integrate(jitter.OFFSETS, output["regulator"])
    assert jitter.jitter_seconds(variance, 1.2e9) == pytest.approx(6.630e-12, rel=2e-3, abs=0)


def test_white_supply_noise_through_the_loop_is_high_passed_as_the_ring_is():
    """The same supply noise through LOOP: 3.893e-5 rad^2, 0.828 ps, from the closed form on a fine grid."""
    output, _ = jitter.curves(LOCK, ring_at(1.2e9, white=0.0), QUIET, WHITE_SUPPLY, PARAMETERS)
    fine = np.geomspace(*jitter.BAND, 200001)
    expected = np.trapezoid(25 / fine ** 2 * np.abs(1 / (1 + closed_loop_gain(fine))) ** 2, fine)
    assert expected == pytest.approx(3.893e-5, rel=1e-3, abs=0)
    variance = jitter.integrate(jitter.OFFSETS, output["regulator"])
    assert variance == pytest.approx(expected, rel=0.01, abs=0)
    assert jitter.jitter_seconds(variance, 1.2e9) == pytest.approx(0.828e-12, rel=0.01, abs=0)


def test_supply_gain_of_a_ring_below_the_carrier_is_scaled_up_to_it():
    output, _ = jitter.curves(LOCK, ring_at(0.96e9, white=0.0), QUIET, WHITE_SUPPLY, OPEN)
    assert output["regulator"] == pytest.approx(1.5625 * 25 / jitter.OFFSETS ** 2, rel=1e-6, abs=0)


def test_a_negative_supply_gain_costs_as_much_and_a_missing_one_fails():
    output, _ = jitter.curves(LOCK, ring_at(1.2e9, white=0.0, supply_gain=-1e9), QUIET, WHITE_SUPPLY, OPEN)
    assert output["regulator"] == pytest.approx(25 / jitter.OFFSETS ** 2, rel=1e-6, abs=0)
    for gain in (0.0, float("nan")):
        with pytest.raises(MeasureError):
            jitter.curves(LOCK, ring_at(1.2e9, supply_gain=gain), QUIET, WHITE_SUPPLY, OPEN)


@pytest.mark.parametrize("damage", ["nan", "negative", "short"])
def test_a_damaged_supply_density_fails(damage):
    supply = WHITE_SUPPLY.copy()
    if damage == "nan":
        supply[5] = float("nan")
    elif damage == "negative":
        supply[5] = -supply[5]
    else:
        supply = supply[:-1]
    with pytest.raises(MeasureError):
        jitter.curves(LOCK, ring_at(1.2e9), QUIET, supply, PARAMETERS)


def test_a_regulator_in_its_zero_state_fails():
    assert jitter.regulator_started(1.52) == 1.52
    for level in (0.0, 0.35, 1.80, float("nan")):
        with pytest.raises(MeasureError):
            jitter.regulator_started(level)


def test_ring_phase_noise_is_referred_to_1_2_ghz():
    """1e3 rad^2/s over (2 pi f)^2 at 0.8 GHz: 2.533e-11 rad^2/Hz at 1 MHz, times 2.25 and halved, -105.45 dBc/Hz.

    Tried in a copy of the repository: the referral to 1.2 GHz dropped failed this test.
    """
    free = 1e3 / (2 * math.pi * jitter.OFFSETS) ** 2
    assert jitter.referred_dbc(free, 0.8e9) == pytest.approx(-105.45, abs=0.01)
    assert jitter.referred_dbc(free, 1.2e9) == pytest.approx(-105.45 - 20 * math.log10(1.5), abs=0.01)


@pytest.mark.parametrize("damage", ["nan", "negative", "short"])
def test_a_damaged_ring_density_is_not_referred(damage):
    free = 1e3 / (2 * math.pi * jitter.OFFSETS) ** 2
    if damage == "nan":
        free[10] = float("nan")
    elif damage == "negative":
        free[10] = -free[10]
    else:
        free = free[:-1]
    with pytest.raises(MeasureError):
        jitter.referred_dbc(free, 1.2e9)


def test_a_ring_that_did_not_run_or_a_missing_current_fails():
    with pytest.raises(MeasureError):
        jitter.curves(LOCK, ring_at(0.0), QUIET, QUIET_SUPPLY, PARAMETERS)
    with pytest.raises(MeasureError):
        jitter.curves(LOCK, ring_at(1.2e9), {"pump": QUIET["pump"], "bias": QUIET["bias"]}, QUIET_SUPPLY, PARAMETERS)


@pytest.mark.parametrize("frequency, amplitude", [([1e3, 1e6], [1e-12, -1e-12]), ([1e3, 1e6], [1e-12]),
                                                  ([1e5, 1e9], [1e-12, 1e-12]), ([1e3, 1e6], [1e-12, np.nan])])
def test_a_damaged_filter_spectrum_fails(frequency, amplitude):
    with pytest.raises(MeasureError):
        jitter.density_at(np.array(frequency), np.array(amplitude), jitter.OFFSETS)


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
    assert frequency == pytest.approx([1e3, 1e6, 1e9], rel=1e-6, abs=0)
    total, flicker = found["xmn_0"]
    assert total == pytest.approx([5e-10, 5e-11, 5e-12], rel=1e-6, abs=0)
    assert flicker == pytest.approx([4e-10, 4e-11, 3e-12], rel=1e-6, abs=0)
    assert found["xlpf.xr1.rbody"][1] == pytest.approx([0, 0, 0], rel=1e-6, abs=0)


def test_white_noise_is_the_total_less_flicker_at_the_carrier():
    frequency, found = jitter.spectra(jitter.read_raw(CASES / "noise_summary_good.txt"))
    white, flicker = jitter.split(frequency, *found["xmn_0"], np.array([1e3, 1e6]), 1e9)
    assert white == pytest.approx(25e-24 - 9e-24, rel=1e-6, abs=0)
    assert flicker == pytest.approx([16e-20, 16e-22], rel=1e-6, abs=0)


@pytest.mark.parametrize("name", ["noise_summary_truncated.txt", "noise_summary_garbled.txt",
                                  "noise_summary_absent.txt"])
def test_a_damaged_noise_summary_fails(name):
    with pytest.raises(spice.SimulationError):
        jitter.read_raw(CASES / name)


def test_a_device_part_without_its_total_fails():
    with pytest.raises(spice.SimulationError):
        jitter.spectra(jitter.read_raw(CASES / "noise_summary_no_total.txt"))


def test_regulator_noise_summary_gives_the_output_density():
    density, frequency, parts = jitter.supply_noise(jitter.read_raw(CASES / "vreg_noise_good.txt"))
    assert density == pytest.approx(np.full(jitter.OFFSETS.size, 25e-18), rel=1e-6, abs=0)
    assert frequency == pytest.approx([1e3, 1e5, 1e7, 1e9], rel=1e-6, abs=0)
    assert sorted(parts) == ["xvreg.xmpass", "xvreg.xrbg.rbody"]


def test_a_garbled_regulator_noise_summary_fails():
    with pytest.raises(spice.SimulationError):
        jitter.read_raw(CASES / "vreg_noise_garbled.txt")


def test_a_regulator_noise_summary_without_its_total_fails():
    with pytest.raises(spice.SimulationError):
        jitter.supply_noise(jitter.read_raw(CASES / "vreg_noise_no_total.txt"))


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
