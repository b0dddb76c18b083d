import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import bench, fit, measure, model, retime, ring, settle, spice  # noqa: E402

REFERENCE = 50e6
RATIO = 24
PROGRAM, SWALLOW = 6, 0
RUN = 2.6e-6
PHASE_STEP = 2e-9
LAST_CYCLES = 20
CROSSOVER = 1.5e6
R1 = 9e3
UNIT_CURRENT = 5e-6
BAND_POINTS = (0.40, 0.45, 0.50, 0.55, 0.60)
SOURCE_OHMS = ring.SOURCE_OHMS
STEP = ring.STEP
REFERENCE_OHMS = 50
OUTPUT_LOAD = "100f"
RELEASE = 250e-9
LOOP_TIMEOUT = 6300            # s, above the 85 minutes of wall time once seen on a busy machine
SETTLE_BAND = 100e-12
HELD_START = 150e-9            # fb edges from here to the release give the held ring's rate, vreg settled
# Tuning runs are read once vreg has come back from the ring's start (benches/loop/loop.py, TUNING_RUN)
TUNING_RUN = 140e-9
TUNING_START = 110e-9


class Corner(bench.Corner):
    def __init__(self, standins=()):
        super().__init__("loop")
        self.standins = standins

    def stand_in(self, tuning):
        """The run's netlist, the stand-ins in place of their cells, the oscillator's on the tuning's own curve.

        The tuning runs on the cells that signoff hands over (ring_frequencies), so a stood-in oscillator follows
        the transistor ring of this corner. Nothing runs on this netlist before the tuning.
        """
        text = _without(self.netlist.read_text(), self.standins)
        if self.standins:
            text += "\n" + standin_text(tuning)
        (self.folder / "netlist.spice").write_text(text)

    def preamble(self, title, includes=None):
        if includes is None:
            includes = [self.folder / "netlist.spice", ROOT / "cells/lahfwd.spice"]
        return super().preamble(title, includes)


def standin_text(tuning):
    """The stand-ins, the oscillator's on the chosen band's curve from the tuning."""
    return settle.fill((ROOT / "benches/loop/standins.spice").read_text(), {
        "control": " ".join(f"{volt:.5f}" for volt in tuning["volts_all"]),
        "frequency": " ".join(f"{frequency:.6e}" for frequency in tuning["curve_all"]),
        "ratio": RATIO,
    })


def _without(text, names):
    """The netlist less the named subcircuits, which stand-ins then replace."""
    kept, skipping = [], False
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept)


_source = ring.source
_bits = ring.bits


# RING TUNING

def ring_frequencies(corner, runs, name):
    return ring.measure_runs(corner, runs, name, stop=TUNING_RUN, start=TUNING_START, netlist=corner.netlist)[0]


def tune(corner):
    """Band nearest the target at mid-rail, then the vctrl that gives it exactly."""
    target = RATIO * REFERENCE
    middle = ring_frequencies(corner, [(band, 0.50) for band in range(16)], "bands")
    band = int(np.argmin(np.abs(middle - target)))
    *curve, floor = ring_frequencies(corner, [(band, share) for share in (*BAND_POINTS, 0.0)], "tuning")
    curve = np.array(curve)
    volts = np.array(BAND_POINTS) * corner.vdd
    np.savetxt(corner.folder / "bands.txt", np.column_stack([np.arange(16), middle]), header="band f_at_half_vdd_hz")
    np.savetxt(corner.folder / "tuning.txt", np.column_stack([volts, curve]), header=f"band {band}: vctrl_v f_hz")
    if np.any(np.diff(curve) <= 0):
        raise spice.SimulationError(f"band {band} does not tune upwards with vctrl: {curve}")
    gain = (curve[-1] - curve[0]) / (volts[-1] - volts[0])
    if curve[0] <= target <= curve[-1]:
        preset = float(np.interp(target, curve, volts))
    else:
        preset = float(np.clip(volts[2] + (target - curve[2]) / gain, 0.2 * corner.vdd, 0.8 * corner.vdd))
        print(f"band {band} does not reach {target / 1e9:.3f} GHz between 0.40 and 0.60 VDD; vctrl preset extrapolated to {preset:.3f} V",
              file=sys.stderr)
    return {"band": band, "middle": middle, "curve": curve, "gain": gain, "preset": preset, "floor": floor / curve[2],
            "volts_all": np.concatenate([[0.0], volts]), "curve_all": np.concatenate([[floor], curve])}


def pump_code(gain, vdd):
    """The trim's choice: the code whose current puts the crossover nearest 1.5 MHz."""
    unit = UNIT_CURRENT * vdd / 1.8
    wanted = 2 * np.pi * CROSSOVER * RATIO / (R1 * gain)
    return int(np.clip(round(wanted / unit - 4), 0, 7))


# RETIMING FLOP WINDOW

def retime_window(corner):
    return retime.window(corner, 1 / (RATIO * REFERENCE))


# CLOSED LOOP

def loop_deck(corner, tuning, code, reference_edge, stop, title):
    """The IP with its supply up from t = 0: bias settles with the pump frozen and the detector in reset, then the loop closes.

    The run starts from an operating point in which vctrl and the zero node are
    held at the preset and one ring node is held low, as the two-run bench
    does. With uic and the supply at its value, the first time step charged
    every node at once and moved vctrl by 27 mV; with a ramp, the preset and
    pump switches pulled vctrl into the unpowered well.
    """
    levels = {
        **_bits("band", tuning["band"], 4), **_bits("icp", code, 3), **_bits("p", PROGRAM, 3), **_bits("s", SWALLOW, 2),
        "bypass": 0, "pre": 0, "vsel1": 0, "vsel0": 1, "bias_en": 1, "gate_en": 1, "rst_n": 1,
    }
    ports = ("vdd 0 ref_in clk_out fb band3 band2 band1 band0 icp2 icp1 icp0 p2 p1 p0 s1 s0 bypass frz pre vsel1 vsel0 "
             "bias_en pfd_rst gate_en rst_n pgood")
    period = 1 / REFERENCE
    if reference_edge is None:
        reference = "vref ref_drive 0 0"
    else:
        reference = f"vref ref_drive 0 pulse(0 {{vdd}} {reference_edge - 50e-12:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})"
    lines = [corner.preamble(title)]
    lines += ["vdd vdd 0 {vdd}", f"xip {ports} lahfwd", f"cload clk_out 0 {OUTPUT_LOAD}", "cfb_probe fb 0 2f",
              "cpgood_probe pgood 0 2f",
              reference, f"rref ref_drive ref_in {REFERENCE_OHMS}"]
    for node, level in levels.items():
        lines += _source(node, f"{{{level}*vdd}}")
    # BIAS state: pump frozen and detector in reset until the bias has started
    for node in ("frz", "pfd_rst"):
        lines += _source(node, f"pwl(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + 100e-12:g} 0)")
    preset = tuning["preset"]
    # bias_en is high from the operating point, so the regulator starts there with the bias
    lines += [f".ic v(xip.vctrl)={preset:.4f} v(xip.xlpf.zero)={preset:.4f} v(xip.xvco.{ring.RING_NODE})=0"]
    saved = " ".join(COLUMNS)
    lines += [
        ".control",
        f"save {saved}",
        f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {title}.txt {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


COLUMNS = ["v(ref_in)", "v(fb)", "v(xip.d)", "v(xip.ck)", "v(clk_out)", "v(xip.vctrl)", "v(xip.vreg)", "v(pgood)",
           "i(vdd)"]


def first_feedback_edge(corner, tuning, code):
    """The pump sees nothing until the first feedback edge after the release, so a short run with no reference finds it."""
    spice.run(loop_deck(corner, tuning, code, None, RELEASE + 45e-9, "start"), corner.folder, "start", timeout=2400)
    table = spice.read_table(corner.folder / "start.txt", COLUMNS)
    edges = measure.crossings(table["time"], table["v(fb)"], corner.vdd / 2, "rise")
    edges = edges[edges > RELEASE + 0.5e-9]
    if edges.size == 0:
        raise spice.SimulationError("the divider gave no feedback edge in the 45 ns after the release")
    return float(edges[0])


def reference_edges(time, reference, vdd, period=1 / REFERENCE):
    """Rising reference edges, less any within half a period of the run's end, whose fb edge may not have come."""
    edges = measure.crossings(time, reference, vdd / 2, "rise")
    return edges[edges <= time[-1] - period / 2]


def figures(corner, table, window):
    """Each figure on its own, so that one that can't be measured hides no other; the phase errors come back for the model."""
    half = corner.vdd / 2
    time = table["time"]
    out = {}
    found = {}

    def lock():
        reference = reference_edges(time, table["v(ref_in)"], corner.vdd)
        feedback = measure.crossings(time, table["v(fb)"], half, "rise")
        errors = measure.phase_errors(reference, feedback)
        np.savetxt(corner.folder / "phase_errors.txt", np.column_stack([reference, errors]), header="reference_edge_s phase_error_s")
        found["reference"], found["errors"] = reference, errors
        worst, mean = measure.lock_figures(errors, LAST_CYCLES)
        out["lock_error_ps"] = worst * 1e12
        out["phase_error_ps"] = mean * 1e12

    def margin():
        if window is None:
            raise measure.MeasureError("the retiming flop's window was not measured")
        settled = time >= RELEASE + 0.5e-6
        data = np.sort(np.concatenate([measure.crossings(time[settled], table["v(xip.d)"][settled], half, direction)
                                       for direction in ("rise", "fall")]))
        clock = measure.crossings(time[settled], table["v(xip.ck)"][settled], half, "rise")
        out["retime_margin_ps"] = measure.window_margin(data, clock, *window) * 1e12

    def power():
        start, stop = time[-1] - 1e-6, time[-1]
        edges = measure.crossings(time, table["v(clk_out)"], half, "rise")
        counted, running = measure.toggles(edges, start, stop, RATIO * REFERENCE, 0.02)
        drawn = measure.average_power(time, table["i(vdd)"], corner.vdd, start, stop) * 1e3
        if not running:
            raise measure.MeasureError(f"clk_out gave {counted} rising edges in the power window, not "
                                       f"{RATIO * REFERENCE * (stop - start):.0f}, so power_mw ({drawn:.2f} mW) is withheld")
        out["power_mw"] = drawn

    def held():
        feedback = measure.crossings(time, table["v(fb)"], half, "rise")
        out["held_ring_ghz"] = held_frequency(feedback, HELD_START, RELEASE) / 1e9

    def regulator():
        out["vreg_start_v"] = settle.regulator_started(time, table["v(xip.vreg)"], table["v(pgood)"], corner.vdd, RELEASE)
        out["vreg_v"] = measure.mean(time, table["v(xip.vreg)"], time[-1] - 1e-6, time[-1])

    def settling():
        if "errors" not in found:
            raise measure.MeasureError("no phase errors were measured")
        out["pull_in_us"] = pull_in(found["reference"], found["errors"]) * 1e6

    for step in (regulator, lock, held, margin, power, settling):
        try:
            step()
        except measure.MeasureError as error:
            print(f"{step.__name__}: {error}", file=sys.stderr)
    return out, found.get("errors")


# STEP RESPONSE

def held_frequency(feedback, start, stop):
    """The ring's rate while the preset level is held, from the fb periods between start and stop."""
    feedback = np.asarray(feedback, dtype=float)
    inside = feedback[(feedback >= start) & (feedback <= stop)]
    if inside.size < 3:
        raise measure.MeasureError(f"{inside.size} fb edges between {start * 1e9:g} and {stop * 1e9:g} ns, "
                                   "too few for the held ring's rate")
    return RATIO / float(np.mean(measure.periods(inside)))


def pull_in(edges, errors):
    """Time from the first reference edge to the edge after which |error| stays within SETTLE_BAND to the run's end."""
    edges = np.asarray(edges, dtype=float)
    return settle.pull_in(edges, errors, edges.size, SETTLE_BAND, LAST_CYCLES)


def fit_model(corner):
    """The model fitted at the corner and built, beside the transistor run.

    The fit runs in its own folder, because the ring runs of the fit and of
    the tuning both write ring<index>.txt where they run, and on the cells
    alone, whatever stand-ins the loop uses.
    """
    fitting = bench.Corner("loop")
    fitting.folder = corner.folder / "fit"
    fitting.folder.mkdir(parents=True, exist_ok=True)
    parameters = fit.fit(fitting, log=lambda text: print(f"model fit: {text}", file=sys.stderr))
    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    return parameters, model.build("model_locked", folder)


def model_start(table, rate):
    """vctrl at which the model's band table gives the held ring's rate, checked to lie inside the table."""
    volts, hertz = np.array(sorted(table)).T
    if np.any(np.diff(hertz) <= 0):
        raise measure.MeasureError("the model's band table does not rise with vctrl")
    if not hertz[0] <= rate <= hertz[-1]:
        raise measure.MeasureError(f"the model's band table runs from {hertz[0] / 1e9:.4f} to {hertz[-1] / 1e9:.4f} GHz "
                                   f"and does not hold {rate / 1e9:.4f} GHz")
    return float(np.interp(rate, hertz, volts))


def compare(corner, tuning, code, fitted, transistor, held_rate):
    """The model started at the held ring's rate on its own table, with the same step at the first edge.

    The model's table is linear between its fitted points, and at the held
    vctrl it reads 0.9% below the whole IP's own rate at tt_027C_1v80, a
    frequency step that the transistor run does not have, so the model starts
    at the rate and not at the voltage.
    """
    parameters, executable = fitted
    table = parameters["ring"][tuning["band"]]
    vctrl = model_start(table, held_rate)
    modelled = model.locked_response(dict(parameters, fref=REFERENCE), tuning["band"], code, PROGRAM, SWALLOW,
                                     vctrl, {0: PHASE_STEP}, transistor.size, corner.folder / "model", executable)
    np.savetxt(corner.folder / "model_errors.txt", np.column_stack([transistor, modelled]), header="transistor_s model_s")
    volts, hertz = np.array(sorted(table)).T
    out = {"model_error_pct": settle.step_difference(modelled, transistor, 0, transistor.size, PHASE_STEP),
           "model_vctrl_v": vctrl,
           "model_ring_at_preset_ghz": float(np.interp(tuning["preset"], volts, hertz)) / 1e9}
    try:
        out["model_pull_in_us"] = pull_in(np.arange(modelled.size) / REFERENCE, modelled) * 1e6
    except measure.MeasureError as error:
        print(f"model settling: {error}", file=sys.stderr)
    return out


def main():
    parser = argparse.ArgumentParser(description="The whole closed transistor loop at one corner, N = 24, retimed.")
    parser.add_argument("--stop", type=float, default=RUN, help="length of the closed loop in seconds, after the bias start")
    arguments, _ = parser.parse_known_args()
    started = time.monotonic()
    # Stand-ins are a design aid for closing the loop block by block; the figures then say how many cells were behavioural.
    standins = tuple(name for name in os.environ.get("LAHFWD_STAND_IN", "").lower().split(",") if name)
    corner = Corner(standins)

    with ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(fit_model, corner)
        tuning = tune(corner)
        code = pump_code(tuning["gain"], corner.vdd)
        corner.stand_in(tuning)
        try:
            window = retime_window(corner)
        except measure.MeasureError as error:
            print(f"retiming window: {error}", file=sys.stderr)
            window = None
        edge = first_feedback_edge(corner, tuning, code)

        deck = loop_deck(corner, tuning, code, edge + PHASE_STEP, RELEASE + arguments.stop, "loop")
        _, _, run_wall = spice.run(deck, corner.folder, "loop", timeout=LOOP_TIMEOUT)
        table = spice.read_table(corner.folder / "loop.txt", COLUMNS)
        found, transistor = figures(corner, table, window)

        try:
            fitted = fitting.result()
        except Exception as error:  # noqa: BLE001 - the fit is another bench's code; any failure withholds the comparison
            print(f"model_error_pct: the model fit failed ({type(error).__name__}: {error}), so the comparison is withheld",
                  file=sys.stderr)
            fitted = None

    if fitted is not None and (transistor is None or "held_ring_ghz" not in found):
        print("model_error_pct: the run gave no phase errors or no held rate, so the comparison is withheld",
              file=sys.stderr)
    elif fitted is not None:
        try:
            found.update(compare(corner, tuning, code, fitted, transistor, found["held_ring_ghz"] * 1e9))
        except Exception as error:  # noqa: BLE001 - the model is another bench's code; any failure withholds the comparison
            print(f"model_error_pct: the model run failed ({type(error).__name__}: {error}), so the comparison is withheld",
                  file=sys.stderr)

    if standins:
        print(f"behavioural_cells = {len(standins)}")
        print(f"behavioural stand-ins in this run: {', '.join(standins)}", file=sys.stderr)
    print(f"loop_band = {tuning['band']}")
    print(f"loop_icp_code = {code}")
    print(f"vctrl_preset_v = {tuning['preset']:.4f}")
    print(f"kvco_mhz_per_v = {tuning['gain'] / 1e6:.1f}")
    print(f"ring_floor_ratio = {tuning['floor']:.3f}")
    print(f"first_fb_edge_ns = {edge * 1e9:.3f}")
    if window:
        print(f"retime_setup_ps = {window[0] * 1e12:.1f}")
        print(f"retime_hold_ps = {window[1] * 1e12:.1f}")
    if transistor is not None:
        print(f"phase_cycles = {transistor.size}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name.endswith(("_ghz", "_v")) else
              f"{name} = {value:.3f}" if name.endswith("_us") else f"{name} = {value:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run_wall_s = {run_wall:.1f}")
    print(f"loop_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"loop_wall_s = {time.monotonic() - started:.1f}")
    if "vreg_start_v" not in found:
        raise spice.SimulationError("the regulator's start was not shown, so the run is of another IP")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
