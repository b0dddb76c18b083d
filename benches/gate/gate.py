import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import gate, measure, ring, spice  # noqa: E402
from lahfwd.bench import Corner  # noqa: E402

FREQUENCIES = (1.2e9, 0.8e9)
STEPS = 20                     # enable edge positions across one ck period
ENABLE_HALF = 5                # ck periods of en high, and of en low
RESET_RELEASE = 2              # ck periods into the sweep
RESET_HIGH = 5                 # ck periods of rst_n high, and of rst_n low, in the reset sweep
RESET_LOW = 3
SAMPLES = 40                   # time steps a ck period
RAMP = 1e-6
RELEASE = 100e-9
POWER_UP_TAIL = 24             # ck periods after rst_n is released
LONG_RESET = 24e-9             # longer than the delayed clear at every corner run
LONG_TAIL = 12                 # ck periods after the long reset
CLOCK_OHMS = 50
SOURCE_OHMS = 1e3
OUTPUT_LOAD = "100f"
DIVIDER_LOAD = "18f"           # prescaler and retiming flop on vcobuf's other branch
VREG_LEVEL = 1.50              # the regulator's design level, the swing of the clock into vcobuf
TIMEOUT = 900
SHIFTER_START = 2              # ck periods before the shifter's duty cycle is read

# DUTY CYCLE ON THE RING
BANDS = 16
BAND_SHARE = 0.50              # vctrl, as a share of VDD, at which the band nearest each target is chosen
TUNING_SHARES = (0.0, 0.3, 0.40, 0.45, 0.50, 0.55, 0.60, 0.7, 1.0)
TUNING_RUN = 15e-9
DUTY_RUN = 40e-9
DUTY_START = 10e-9             # the gate has opened and the band's switch nodes have settled
DUTY_TOLERANCE = 0.02          # of the frequency reached against its target


def _tag(frequency):
    return f"{frequency / 1e6:.0f}mhz"


# SHIFTER DUTY CYCLE
# vcobuf's second phase (ab, on vreg) drives the shifter's output side (sr, on vdd) low, so sr is ab inverted.
SHIFTER_SIGNALS = ["v(xbuf.ab)", "v(xbuf.sr)", "v(vreg)"]


def shifter_duty_shift(time, phase, shifted, phase_level, shifted_level, start, stop):
    """Duty cycle of the shifter's output less that of its inverting input, in points, over [start, stop].

    The input is read at phase_level and the output at shifted_level, each
    over its own whole periods in the window, so a shifter that keeps the
    duty cycle gives 0 and one that lengthens the high phase of its output
    gives a positive figure.
    """
    high_in = measure.duty_cycle(time, phase, phase_level, start, stop)
    high_out = measure.duty_cycle(time, shifted, shifted_level, start, stop)
    return 100 * (high_out - (1 - high_in))


def worst_shift(shifts):
    """The shift of largest magnitude, with its sign."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 1 or shifts.size < 1 or not np.all(np.isfinite(shifts)):
        raise measure.MeasureError(f"the shifts {shifts!r} are not a list of finite figures")
    return float(shifts[np.argmax(np.abs(shifts))])


def shifter_shift(corner, table, frequency):
    """The shifter's duty shift in one sweep run, where vcobuf is driven by a 50% clock throughout."""
    period = 1 / frequency
    time = table["time"]
    level = measure.mean(time, table["v(vreg)"], SHIFTER_START * period, time[-1])
    return shifter_duty_shift(time, table["v(xbuf.ab)"], table["v(xbuf.sr)"], level / 2, corner.vdd / 2,
                              SHIFTER_START * period, time[-1])


# ENABLE SWEEP

def enable_period(period):
    return 2 * ENABLE_HALF * period + period / STEPS


def sweep_stop(period):
    return (RESET_RELEASE + ENABLE_HALF) * period + STEPS * enable_period(period)


def clocked_deck(corner, title, en_drive, rst_drive, probe, name, stop):
    """Both frequencies in one session: vcobuf drives the gate, and en and rst_n come from the given sources.

    These runs hold no ring, so vcobuf's first stage runs from a source at the regulator's design level, to which
    the clock into vcobuf swings.
    """
    first = 1 / FREQUENCIES[0]
    lines = [
        corner.preamble(title, [corner.netlist]),
        f".param period={first:.6e} vreg_level={VREG_LEVEL}",
        "vdd vdd 0 {vdd}",
        "vreg vreg 0 {vreg_level}",
        "vclock clock_drive 0 pulse(0 {vreg_level} {period/4} 50p 50p {period/2-50p} {period})",
        f"rclock clock_drive clock_in {CLOCK_OHMS}",
        "xbuf vdd vreg 0 clock_in divider_ck ck vcobuf",
        f"cdivider divider_ck 0 {DIVIDER_LOAD}",
        en_drive,
        f"ren en_drive en {SOURCE_OHMS:g}",
        rst_drive,
        f"rrst rst_drive rst_n {SOURCE_OHMS:g}",
        "xgate vdd 0 ck en rst_n out ckgate",
        f"cload out 0 {OUTPUT_LOAD}",
        ".control",
        f"save v(ck) v({probe}) v(out) " + " ".join(SHIFTER_SIGNALS),
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, frequency in enumerate(FREQUENCIES):
        period = 1 / frequency
        if index:
            lines += [f"alterparam period={period:.6e}", "reset"]
        step = period / SAMPLES
        lines += [
            f"tran {step:.4e} {stop(period):.6e} 0 {step:.4e}",
            f"wrdata {name}_{_tag(frequency)}.txt v(ck) v({probe}) v(out) " + " ".join(SHIFTER_SIGNALS),
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_deck(corner):
    """Each en edge lands T/20 later in the ck cycle than the one before it."""
    en_drive = (f"ven en_drive 0 pulse(0 {{vdd}} {{{RESET_RELEASE + ENABLE_HALF}*period}} 100p 100p "
                f"{{{ENABLE_HALF}*period-100p}} {{{2 * ENABLE_HALF}*period+period/{STEPS}}})")
    rst_drive = f"vrst rst_drive 0 pulse(0 {{vdd}} {{{RESET_RELEASE}*period}} 100p 100p 1 2)"
    return clocked_deck(corner, "enable sweep", en_drive, rst_drive, "en", "sweep", sweep_stop)


def sweep_runts(corner, table, frequency):
    period = 1 / frequency
    time, out, half = table["time"], table["v(out)"], corner.vdd / 2
    rises = measure.crossings(time, table["v(en)"], half, "rise")
    falls = measure.crossings(time, table["v(en)"], half, "fall")
    if rises.size != STEPS or falls.size != STEPS:
        raise spice.SimulationError(f"en gave {rises.size} rising and {falls.size} falling edges at {frequency / 1e9:.1f} GHz, "
                                    f"not {STEPS} of each")
    clock = measure.crossings(time, table["v(ck)"], half, "rise")
    if abs(np.mean(measure.periods(clock)) - period) > 0.01 * period:
        raise measure.MeasureError(f"ck does not run at {frequency / 1e9:.1f} GHz")

    idle = gate.idle_windows(time, out, corner.vdd, np.column_stack([rises, falls + 3 * period]))
    if idle:
        raise measure.MeasureError(f"out gave no pulse in {idle} of {STEPS} enable windows at {frequency / 1e9:.1f} GHz")
    count = gate.runt_pulses(time, out, corner.vdd, period)
    high, low = gate.shortest(time, out, corner.vdd)
    print(f"enable sweep at {frequency / 1e9:.1f} GHz: {count} runt pulses, shortest high {high / period:.3f} T, "
          f"shortest low {low / period:.3f} T", file=sys.stderr)
    return count


# RESET SWEEP

def reset_period(period):
    return (RESET_HIGH + RESET_LOW) * period + period / STEPS


def reset_stop(period):
    """A quarter period past the last release, so that every rst_n fall has its release in the run."""
    return RESET_RELEASE * period + STEPS * reset_period(period) + period / 4


def reset_deck(corner):
    """En high throughout. Each rst_n fall lands T/20 later in the ck cycle."""
    rst_drive = (f"vrst rst_drive 0 pulse(0 {{vdd}} {{{RESET_RELEASE}*period}} 100p 100p "
                 f"{{{RESET_HIGH}*period-100p}} {{{RESET_HIGH + RESET_LOW}*period+period/{STEPS}}})")
    return clocked_deck(corner, "reset sweep", "ven en_drive 0 {vdd}", rst_drive, "rst_n", "reset", reset_stop)


def reset_runts(corner, table, frequency):
    """Runt pulses over the whole reset sweep, after checking that out ran before every rst_n fall and then stayed low."""
    period = 1 / frequency
    time, out, half = table["time"], table["v(out)"], corner.vdd / 2
    falls = measure.crossings(time, table["v(rst_n)"], half, "fall")
    rises = measure.crossings(time, table["v(rst_n)"], half, "rise")
    if falls.size != STEPS or rises.size != STEPS + 1:
        raise spice.SimulationError(f"rst_n gave {rises.size} rising and {falls.size} falling edges at "
                                    f"{frequency / 1e9:.1f} GHz, not {STEPS + 1} and {STEPS}")
    clock = measure.crossings(time, table["v(ck)"], half, "rise")
    if abs(np.mean(measure.periods(clock)) - period) > 0.01 * period:
        raise measure.MeasureError(f"ck does not run at {frequency / 1e9:.1f} GHz")

    idle = gate.idle_windows(time, out, corner.vdd, np.column_stack([falls - 2 * period, falls]))
    if idle:
        raise measure.MeasureError(f"out was not running before {idle} of {STEPS} rst_n falls at {frequency / 1e9:.1f} GHz")
    delays = gate.settling_low(time, out, corner.vdd, np.column_stack([falls, rises[1:]]))
    count = gate.runt_pulses(time, out, corner.vdd, period)
    high, low = gate.shortest(time, out, corner.vdd)
    print(f"reset sweep at {frequency / 1e9:.1f} GHz: {count} runt pulses, shortest high {high / period:.3f} T, "
          f"shortest low {low / period:.3f} T, out low {np.max(delays) / period:.2f} T after rst_n falls at most",
          file=sys.stderr)
    return count


# POWER-UP

def long_reset_start(period):
    return RAMP + RELEASE + POWER_UP_TAIL * period


def power_up_stop(period):
    return long_reset_start(period) + LONG_RESET + LONG_TAIL * period


def power_up_deck(corner):
    """en high from the start and rst_n low through the ramp and 100 ns past it, then released.

    A long reset follows on the running clock, so that the delayed clear arrives while ck runs.
    """
    period = 1 / FREQUENCIES[0]
    release = RAMP + RELEASE
    again = long_reset_start(period)
    step = period / SAMPLES
    return "\n".join([
        corner.preamble("power-up", [corner.netlist]),
        f"vdd vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
        # vcobuf's first stage follows the ramp up to the regulator's design level. The regulator itself settles
        # microseconds after the ramp, and the logic holds the gate closed until then.
        f".param vreg_level={VREG_LEVEL}",
        f"vreg vreg 0 pwl(0 0 {{{RAMP:.4e}*vreg_level/vdd}} {{vreg_level}})",
        f"vphase phase 0 pulse(0 1 {period / 4:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
        # The clock follows vreg, as the ring would, so that vcobuf's input never rises above its own rail.
        "bclock clock_drive 0 v=v(vreg)*v(phase)",
        f"rclock clock_drive clock_in {CLOCK_OHMS}",
        "xbuf vdd vreg 0 clock_in divider_ck ck vcobuf",
        f"cdivider divider_ck 0 {DIVIDER_LOAD}",
        f"ven en_drive 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
        f"ren en_drive en {SOURCE_OHMS:g}",
        f"vrst rst_drive 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}} {again:.6e} {{vdd}} "
        f"{again + 100e-12:.6e} 0 {again + LONG_RESET:.6e} 0 {again + LONG_RESET + 100e-12:.6e} {{vdd}})",
        f"rrst rst_drive rst_n {SOURCE_OHMS:g}",
        "xgate vdd 0 ck en rst_n out ckgate",
        f"cload out 0 {OUTPUT_LOAD}",
        ".control",
        "save v(vdd) v(rst_n) v(out) v(xgate.clear_late)",
        f"tran {step:.4e} {power_up_stop(period):.6e} 0 {step:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata power_up.txt v(vdd) v(rst_n) v(out) v(xgate.clear_late)",
        ".endc",
        ".end",
        "",
    ])


def power_up_runts(corner, table):
    """Every rise of out above 10% of vdd while rst_n is low in the ramp counts, and every runt pulse after the release.

    The long reset must stop out and must see the delayed clear assert before rst_n rises again.
    """
    period = 1 / FREQUENCIES[0]
    time, out, half = table["time"], table["v(out)"], corner.vdd / 2
    rises = measure.crossings(time, table["v(rst_n)"], half, "rise")
    falls = measure.crossings(time, table["v(rst_n)"], half, "fall")
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise spice.SimulationError(f"rst_n gave {rises.size} rising and {falls.size} falling edges in the power-up run, "
                                    f"not 2 and 1 in turn")
    release, fall, again = rises[0], falls[0], rises[1]
    held, running = time < release, time >= release

    if gate.idle_windows(time, out, corner.vdd, [(release, fall), (again, time[-1])]):
        raise measure.MeasureError("out did not start after each release of rst_n in the power-up run")
    clears = measure.crossings(time, table["v(xgate.clear_late)"], half, "rise")
    clears = clears[(clears > fall) & (clears < again)]
    if clears.size != 1:
        raise measure.MeasureError(f"the delayed clear rose {clears.size} times in the long reset, not once")
    stopped = gate.settling_low(time, out, corner.vdd, [(fall, again)])[0]

    stray = gate.pulses_above(time[held], out[held], gate.GLITCH_SHARE * corner.vdd)
    runts = gate.runt_pulses(time[running], out[running], corner.vdd, period)
    print(f"power-up: {stray} pulses while rst_n was low (out at most {np.max(out[held]) * 1e3:.0f} mV), "
          f"{runts} runt pulses after the release; long reset: out low {stopped / period:.2f} T and the delayed clear "
          f"{(clears[0] - fall) * 1e9:.1f} ns after rst_n falls", file=sys.stderr)
    return stray + runts


# DUTY CYCLE ON THE RING

def nearest_bands(frequencies, targets):
    """For each target, the band whose frequency at BAND_SHARE is nearest to it."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError(f"the band runs gave {frequencies!r}, not a frequency for each band")
    return [int(np.argmin(np.abs(frequencies - target))) for target in targets]


def tuned_vctrl(volts, curve, target):
    """The vctrl at which a band's curve (increasing over volts) gives target, by linear interpolation."""
    volts, curve = np.asarray(volts, dtype=float), np.asarray(curve, dtype=float)
    if volts.shape != curve.shape or volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the tuning curve needs matching, increasing vctrl points")
    if np.any(np.diff(curve) <= 0):
        raise measure.MeasureError(f"the band does not tune upwards over vctrl: {curve}")
    if not curve[0] <= target <= curve[-1]:
        raise measure.MeasureError(f"the band runs from {curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz and can't "
                                   f"reach {target / 1e9:.4f} GHz")
    return float(np.interp(target, curve, volts))


def duty_deck(corner, settings):
    """The regulator, the ring, vcobuf and the gate held open in one session, one transient for each (band, vctrl) setting.

    The regulator feeds the ring and vcobuf's first stage as in the IP. vctrl and the band bits come from sources
    through 1 kOhm, and the gate runs from t = 0 with en and rst_n high.
    """
    lines = [
        corner.preamble("duty cycle", [corner.netlist]),
        ".param duty_vctrl=0.5 duty_band0=0 duty_band1=0 duty_band2=0 duty_band3=0",
        "vdd vdd 0 {vdd}",
        *ring.regulator("bias_en"),
        "xvco vreg 0 vctrl band3 band2 band1 band0 ring vco",
        "xbuf vdd vreg 0 ring divider_ck ck vcobuf",
        f"cdivider divider_ck 0 {DIVIDER_LOAD}",
        "xgate vdd 0 ck en rst_n out ckgate",
        f"cload out 0 {OUTPUT_LOAD}",
        *ring.source("vctrl", "{duty_vctrl}"),
        *[line for bit in range(4) for line in ring.source(f"band{bit}", f"{{duty_band{bit}*vdd}}")],
        *ring.source("en", "{vdd}"),
        *ring.source("rst_n", "{vdd}"),
        f".ic v(xvco.{ring.RING_NODE})=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    step = ring.STEP
    for index, (band, vctrl) in enumerate(settings):
        lines += [f"alterparam duty_{bit} = {level}" for bit, level in ring.bits("band", band, 4).items()]
        lines += [
            f"alterparam duty_vctrl = {vctrl:.6f}",
            "reset",
            "save v(ck) v(out)",
            f"tran {step:.4e} {DUTY_RUN:.4e} 0 {step:.4e}",
            f"wrdata duty{index}.txt v(ck) v(out)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def duty_figures(corner, table, target):
    """(frequency of out, duty cycle of out) over the window from DUTY_START, with out running at ck's rate.

    A run more than DUTY_TOLERANCE from its target fails.
    """
    time, half = table["time"], corner.vdd / 2
    window = time >= DUTY_START
    rates = []
    for column in ("v(ck)", "v(out)"):
        edges = measure.crossings(time[window], table[column][window], half, "rise")
        if edges.size < 3:
            raise measure.MeasureError(f"{column} gave {edges.size} rising edges after {DUTY_START * 1e9:g} ns")
        rates.append(1 / float(np.mean(measure.periods(edges))))
    clock, reached = rates
    if abs(reached / clock - 1) > 1e-3:
        raise measure.MeasureError(f"out runs at {reached / 1e9:.4f} GHz and ck at {clock / 1e9:.4f} GHz, so the gate "
                                   f"is not passing every ck pulse")
    if abs(reached / target - 1) > DUTY_TOLERANCE:
        raise measure.MeasureError(f"the ring reached {reached / 1e9:.4f} GHz, more than {DUTY_TOLERANCE * 100:g}% from "
                                   f"{target / 1e9:.1f} GHz")
    return reached, measure.duty_cycle(time, table["v(out)"], half, DUTY_START, time[-1])


def duty_cycles(corner):
    """{target: (frequency reached, duty cycle)} of out with the ring tuned to each of FREQUENCIES, in its own folder."""
    corner = copy.copy(corner)
    corner.folder = corner.folder / "duty"
    corner.folder.mkdir(exist_ok=True)
    scan = ring.frequencies(corner, [(band, BAND_SHARE) for band in range(BANDS)], "bands", stop=TUNING_RUN)
    bands = nearest_bands(scan, FREQUENCIES)
    runs = [(band, share) for band in bands for share in TUNING_SHARES]
    curves = ring.frequencies(corner, runs, "tuning", stop=TUNING_RUN).reshape(len(bands), len(TUNING_SHARES))
    volts = np.array(TUNING_SHARES) * corner.vdd
    settings = [(band, tuned_vctrl(volts, curve, target)) for band, curve, target in zip(bands, curves, FREQUENCIES)]
    spice.run(duty_deck(corner, settings), corner.folder, "duty", timeout=TIMEOUT)
    found = {}
    for index, ((band, vctrl), target) in enumerate(zip(settings, FREQUENCIES)):
        table = spice.read_table(corner.folder / f"duty{index}.txt", ["v(ck)", "v(out)"])
        found[target] = duty_figures(corner, table, target)
        print(f"duty run at {target / 1e9:.1f} GHz: band {band}, vctrl {vctrl * 1e3:.1f} mV", file=sys.stderr)
    return found


def main():
    corner = Corner("gate")

    started = monotonic()
    # The duty runs take their own worker and folder beside the sweeps
    with ThreadPoolExecutor(max_workers=1) as pool:
        tuned = pool.submit(duty_cycles, corner)
        runts, shift = runt_sweeps(corner, started)
        if runts is not None:
            print(f"reset_runt_pulses = {runts[0]}")
            print(f"runt_pulses = {runts[1]}")
        if shift is not None:
            print(f"shifter_duty_shift_pct = {shift:.3f}")
        # The duty runs need the ring to reach both targets; where it can't, only their figures are withheld, so
        # that the sweeps' rows are still judged.
        try:
            duties = tuned.result()
        except (spice.SimulationError, measure.MeasureError) as error:
            print(f"gate bench: clk_out duty figures withheld: {error}", file=sys.stderr)
            duties = {}
    for target, (reached, duty) in duties.items():
        print(f"duty_run_{target / 1e6:.0f}_ghz = {reached / 1e9:.4f}")
        print(f"clk_out_duty_{target / 1e6:.0f}_pct = {duty * 100:.2f}")
    print(f"gate bench took {monotonic() - started:.0f} s", file=sys.stderr)


def runt_sweeps(corner, started):
    """((reset_runt_pulses, runt_pulses) or None, shifter_duty_shift_pct or None) from the sweeps and the power-up run.

    The shifter's duty shift is the worst over both frequencies of the enable sweep.
    """
    spice.run(sweep_deck(corner), corner.folder, "sweep", timeout=TIMEOUT)
    tables = {frequency: spice.read_table(corner.folder / f"sweep_{_tag(frequency)}.txt",
                                          ["v(ck)", "v(en)", "v(out)", *SHIFTER_SIGNALS]) for frequency in FREQUENCIES}
    spice.run(reset_deck(corner), corner.folder, "reset", timeout=TIMEOUT)
    resets = {frequency: spice.read_table(corner.folder / f"reset_{_tag(frequency)}.txt",
                                          ["v(ck)", "v(rst_n)", "v(out)", *SHIFTER_SIGNALS]) for frequency in FREQUENCIES}
    spice.run(power_up_deck(corner), corner.folder, "power_up", timeout=TIMEOUT)
    power_up = spice.read_table(corner.folder / "power_up.txt", ["v(vdd)", "v(rst_n)", "v(out)", "v(xgate.clear_late)"])
    print(f"gate bench sweeps took {monotonic() - started:.0f} s", file=sys.stderr)

    try:
        shifts = [shifter_shift(corner, tables[frequency], frequency) for frequency in FREQUENCIES]
        for frequency, found in zip(FREQUENCIES, shifts):
            print(f"shifter duty shift at {frequency / 1e9:.1f} GHz: {found:+.3f} points", file=sys.stderr)
        shift = worst_shift(shifts)
    except measure.MeasureError as error:
        print(f"gate bench: shifter_duty_shift_pct withheld: {error}", file=sys.stderr)
        shift = None
    try:
        count = sum(sweep_runts(corner, tables[frequency], frequency) for frequency in FREQUENCIES)
        reset_count = sum(reset_runts(corner, resets[frequency], frequency) for frequency in FREQUENCIES)
        count += reset_count + power_up_runts(corner, power_up)
    except measure.MeasureError as error:
        print(f"gate bench: runt_pulses withheld: {error}", file=sys.stderr)
        return None, shift
    return (reset_count, count), shift


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"gate bench: {error}", file=sys.stderr)
        sys.exit(1)
