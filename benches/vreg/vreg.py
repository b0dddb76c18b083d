import sys
from pathlib import Path
from string import Template
from time import monotonic

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import spice, vreg  # noqa: E402
from lahfwd.bench import Corner  # noqa: E402
from lahfwd.measure import MeasureError  # noqa: E402

HERE = Path(__file__).resolve().parent
TIMEOUT = 600

# RING LOAD
# The ring draws 0.9 to 1.9 mA at 1.2 GHz over the corners and switches 0.6 to 1 pF, so every small-signal run is
# made at both ends of that current; the level is held over the row's 0.7 to 2.0 mA.
RING_LOW = 0.9e-3
RING_HIGH = 1.9e-3
RING_MID = 1.3e-3
RING_CAP = "1p"
LEVEL_LOW = 0.7e-3
LEVEL_HIGH = 2.0e-3
LINE_SHARE = 0.05

# SWEEPS
POINTS = 40
# Both sweeps run on to 100 MHz so that a decade sweep holds the band edges.
AC_START, AC_STOP = 10e3, 100e6
NOISE_START, NOISE_STOP = 100e3, 100e6
NOISE_FREQUENCIES = (1e6, 10e6)

# LOAD STEP
STEP_CURRENT = 2.5e-3
STEP_ON, STEP_OFF, STEP_STOP = 5e-6, 30e-6, 55e-6
STEP_EDGE = 10e-9
STEP_TIME_STEP = 5e-9

# START-UP
# The logic waits in BIAS for pgood and gives up after 20 us.
ENABLE_AT = 1e-6
ENABLE_EDGE = 1e-9
START_STOP = 22e-6
START_TIME_STEP = 5e-9


def deck(corner, name, title, **fields):
    text = (HERE / f"{name}.sp").read_text()
    return Template(text).substitute(preamble=corner.preamble(title), ring_cap=RING_CAP, **fields)


def run(corner, name, title, **fields):
    text, _, _ = spice.run(deck(corner, name, title, **fields), corner.folder, name, timeout=TIMEOUT)
    return text


def main():
    corner = Corner("vreg")
    began = monotonic()
    loads = dict(low_load=f"{RING_LOW:g}", high_load=f"{RING_HIGH:g}")

    # LEVEL, LINE AND POWER
    supply_low, supply_high = (1 - LINE_SHARE) * corner.vdd, (1 + LINE_SHARE) * corner.vdd
    log = run(corner, "level", "level and line",
              mid_load=f"{RING_MID:g}", low_load=f"{LEVEL_LOW:g}", high_load=f"{LEVEL_HIGH:g}",
              supply_low=f"{supply_low:.6g}", supply_high=f"{supply_high:.6g}",
              supply_step=f"{(supply_high - supply_low) / 20:.6g}")
    found = spice.values(log, ["level_mid_v", "level_low_v", "level_high_v", "supply_mid_a", "pgood_op_v",
                               "line_low_v", "line_high_v"])
    if found["pgood_op_v"] < corner.vdd / 2:
        raise spice.SimulationError(f"pgood is {found['pgood_op_v']:.3f} V at the operating point, not high")
    level = vreg.farthest([found["level_low_v"], found["level_mid_v"], found["level_high_v"]])
    line = (found["line_high_v"] - found["line_low_v"]) / (supply_high - supply_low)
    power = (found["supply_mid_a"] - RING_MID) * corner.vdd

    # SUPPLY RIPPLE
    run(corner, "ripple", "supply ripple", points=POINTS, ac_start=f"{AC_START:g}", ac_stop=f"{AC_STOP:g}", **loads)
    ripple = {}
    worst = (0.0, 0.0)
    for end in ("low", "high"):
        table = vreg.read_columns(corner.folder / f"ripple_{end}.txt", "frequency", ["ripple"])
        at, band = vreg.ripple_figures(table["frequency"], table["ripple"])
        for frequency, magnitude in at.items():
            ripple[frequency] = max(ripple.get(frequency, 0.0), magnitude)
        worst = max(worst, band)

    # NOISE
    run(corner, "noise", "output noise", points=POINTS, noise_start=f"{NOISE_START:g}",
        noise_stop=f"{NOISE_STOP:g}", **loads)
    noise = (0.0, 0.0)
    noise_at = {}
    for end, plot in (("low", "noise1"), ("high", "noise3")):
        column = f"{plot}.onoise_spectrum"
        table = vreg.read_columns(corner.folder / f"noise_{end}.txt", "frequency", [column])
        noise = max(noise, vreg.band_worst(table["frequency"], table[column], vreg.NOISE_BAND))
        for frequency in NOISE_FREQUENCIES:
            density = vreg.at_frequency(table["frequency"], table[column], frequency)
            noise_at[frequency] = max(noise_at.get(frequency, 0.0), density)

    # LOAD STEP
    run(corner, "step", "load step", step_current=f"{STEP_CURRENT:g}",
        step_on=f"{STEP_ON:g}", step_on_end=f"{STEP_ON + STEP_EDGE:g}",
        step_off=f"{STEP_OFF:g}", step_off_end=f"{STEP_OFF + STEP_EDGE:g}",
        step_stop=f"{STEP_STOP:g}", step_time_step=f"{STEP_TIME_STEP:g}")
    table = spice.read_table(corner.folder / "step.txt", ["v(vreg)"])
    droop, rise_overshoot, rise_ringing = vreg.step_figures(table["time"], table["v(vreg)"], STEP_ON, STEP_OFF)
    lift, fall_overshoot, fall_ringing = vreg.step_figures(table["time"], table["v(vreg)"], STEP_OFF, STEP_STOP)

    # START-UP
    log = run(corner, "startup", "start-up", enable_at=f"{ENABLE_AT:g}", enable_end=f"{ENABLE_AT + ENABLE_EDGE:g}",
              start_load_ohms=f"{vreg.NOMINAL / RING_MID:.6g}", start_stop=f"{START_STOP:g}",
              start_time_step=f"{START_TIME_STEP:g}")
    final = spice.values(log, ["final_v"])["final_v"]
    table = spice.read_table(corner.folder / "startup.txt", ["v(vreg)", "v(pgood)", "v(en)"])
    enabled = table["time"][0] + vreg.rise_time(table["time"], table["v(en)"], corner.vdd / 2, table["time"][0])
    settle = vreg.settle_time(table["time"], table["v(vreg)"], final, enabled)
    settled = settle is not None
    if not settled:
        # still outside the band at the end of the run, which the logic's time-out already passed: the run's length
        # is a lower bound, so the margin printed below can only be smaller
        settle = table["time"][-1] - enabled
    pgood = vreg.pgood_time(table["time"], table["v(pgood)"], corner.vdd / 2, enabled)

    print(f"level_v = {level:.5f}")
    print(f"level_0p7ma_v = {found['level_low_v']:.5f}")
    print(f"level_1p3ma_v = {found['level_mid_v']:.5f}")
    print(f"level_2p0ma_v = {found['level_high_v']:.5f}")
    print(f"line_mv_per_v = {1e3 * line:.3f}")
    for frequency, magnitude in ripple.items():
        print(f"ripple_{frequency / 1e6:g}mhz = {magnitude:.4f}".replace("0.3mhz", "0p3mhz"))
    print(f"ripple_worst = {worst[0]:.4f}")
    print(f"ripple_worst_mhz = {worst[1] / 1e6:.3f}")
    print(f"noise_nv = {1e9 * noise[0]:.3f}")
    print(f"noise_worst_mhz = {noise[1] / 1e6:.3f}")
    for frequency, density in noise_at.items():
        print(f"noise_{frequency / 1e6:g}mhz_nv = {1e9 * density:.3f}")
    print(f"step_droop_mv = {1e3 * droop:.2f}")
    print(f"step_overshoot_mv = {1e3 * max(rise_overshoot, fall_overshoot):.3f}")
    print(f"step_lift_mv = {1e3 * lift:.2f}")
    print(f"step_ringing = {max(rise_ringing, fall_ringing)}")
    print(f"settle_us = {1e6 * settle:.3f}")
    print(f"settled = {int(settled)}")
    print(f"final_mv_off = {1e3 * abs(table['v(vreg)'][-1] - final):.3f}")
    print(f"pgood_rose = {int(pgood is not None)}")
    if pgood is None:
        # the logic gives up on pgood 20 us after start, inside this run: the start-up fails, and there is no margin
        # to print, so vreg_settle gets no figure here and fails, while the other figures stand
        print(f"vreg bench: pgood never rose in the {1e6 * (table['time'][-1] - enabled):.1f} us after en; "
              "settle_margin_us is withheld", file=sys.stderr)
    else:
        print(f"pgood_us = {1e6 * pgood:.3f}")
        print(f"settle_margin_us = {1e6 * (pgood - settle):.3f}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"vreg bench took {monotonic() - began:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"vreg bench: {error}", file=sys.stderr)
        sys.exit(1)
