import re
import subprocess
from pathlib import Path

import numpy as np

from lahfwd import spice
from lahfwd.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODEL_FILES = [
    "model/lahfwd_model_pkg.sv",
    "model/lahfwd_model_detector.sv",
    "model/lahfwd_model_pump.sv",
    "model/lahfwd_model_filter.sv",
    "model/lahfwd_model_oscillator.sv",
    "model/lahfwd_model_divider.sv",
    "model/lahfwd_model_gate.sv",
    "model/lahfwd_model_regulator.sv",
    "model/lahfwd_model.sv",
]
BUILD_TIMEOUT = 600
RUN_TIMEOUT = 300
SCALARS = ("vdd", "fref", "pump_mismatch", "pump_leak", "r1", "c1", "c2", "pfd_reset", "divider_fmax",
           "divider_delay")
RESULT = re.compile(r"^(\w+) (\S+)$", re.MULTILINE)


class ModelError(RuntimeError):
    """The model could not be built or run, or gave no answer."""


# PARAMETER FILE

def write_parameters(path, parameters):
    """Write the model's parameter file from a dict.

    parameters holds the SCALARS as floats, "kvdd" (optional), "icp" (eight
    currents in A, by code), "vpre" (three levels in V, by select) and "ring"
    ({band: [(vctrl, hertz), ...]} for all 16 bands, sorted by vctrl).
    """
    lines = []
    for name in SCALARS:
        lines.append(f"{name} {float(parameters[name]):.9e}")
    if parameters.get("kvdd") is not None:
        lines.append(f"kvdd {float(parameters['kvdd']):.9e}")
    if len(parameters["icp"]) != 8 or len(parameters["vpre"]) != 3:
        raise ModelError("the parameters need eight pump currents and three preset levels")
    lines += [f"icp {code} {float(current):.9e}" for code, current in enumerate(parameters["icp"])]
    lines += [f"vpre {select} {float(volts):.9e}" for select, volts in enumerate(parameters["vpre"])]
    if sorted(parameters["ring"]) != list(range(16)):
        raise ModelError("the ring table needs every band from 0 to 15")
    for band in range(16):
        points = sorted(parameters["ring"][band])
        if len(points) < 2:
            raise ModelError(f"band {band} has fewer than two tuning points")
        lines += [f"ring {band} {volts:.6f} {hertz:.9e}" for volts, hertz in points]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The dict that write_parameters takes, read back from a parameter file."""
    parameters = {"ring": {}, "icp": [None] * 8, "vpre": [None] * 3, "kvdd": None}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if words[0] in SCALARS + ("kvdd",) and len(words) == 2:
                parameters[words[0]] = float(words[1])
            elif words[0] == "ring" and len(words) == 4:
                parameters["ring"].setdefault(int(words[1]), []).append((float(words[2]), float(words[3])))
            elif words[0] in ("icp", "vpre") and len(words) == 3:
                parameters[words[0]][int(words[1])] = float(words[2])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ModelError(f"{path} line {number} is not a parameter: {line!r}") from None
    missing = [name for name in SCALARS if name not in parameters]
    if missing or None in parameters["icp"] or None in parameters["vpre"]:
        raise ModelError(f"{path} lacks {', '.join(missing) or 'a pump code or preset level'}")
    return parameters


# BUILD AND RUN

def build(top, folder, with_logic=False):
    """Compile the model under a bench top (benches/model/TOP.sv) with Verilator; returns the executable."""
    folder = Path(folder)
    objects = folder / f"obj_{top}"
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--Mdir", str(objects), "-o", top]
    if with_logic:
        command += ["-f", "rtl/sources.f"]
    command += MODEL_FILES + [f"benches/model/{top}.sv", "--top-module", top]
    log = folder / f"build_{top}.log"
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, timeout=BUILD_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"Verilator ran past {BUILD_TIMEOUT} s building {top}") from None
    executable = objects / top
    if done.returncode != 0 or not executable.is_file():
        raise ModelError(f"Verilator failed to build {top}; see {log}")
    return executable


def run(executable, arguments, folder, name):
    """Run a built bench and return {name: text} of its 'name value' lines."""
    log = Path(folder) / f"{name}.log"
    try:
        done = subprocess.run([str(executable), *arguments], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model run {name} went past {RUN_TIMEOUT} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "%Error" in done.stdout + done.stderr:
        raise ModelError(f"the model run {name} failed; see {log}")
    return done.stdout


def results(text, wanted):
    found = {}
    for name, value in RESULT.findall(text):
        if name in wanted:
            try:
                found[name] = float(value)
            except ValueError:
                raise ModelError(f"the model gives {name} as {value!r}") from None
    if missing := [name for name in wanted if name not in found]:
        raise ModelError(f"the model run gave no {', '.join(missing)}")
    return found


# LOCKED RESPONSE

def locked_response(parameters, band, icp, program, swallow, vctrl, steps, cycles, folder, executable=None):
    """Detector phase error (fb edge less reference edge, s) for each reference cycle of a run started in lock.

    parameters is a dict for write_parameters or the path of a parameter file.
    The model starts with vctrl held at vctrl (V), band, icp and N = 4 program
    + swallow, the detector in reset and the pump frozen. At an fb edge the
    hold is released and the reference starts one reference period later, on
    fb's grid. steps maps a reference cycle (0 is the first edge) to a phase
    step in s that moves that edge and every later one (positive delays the
    reference). Returns an array of `cycles` errors, one for each reference
    edge, the first being the error at edge 0. executable is a built
    model_locked, or None to build one in folder.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not isinstance(parameters, dict):
        parameters = read_parameters(parameters)
    if not 2 <= cycles <= 4096:
        raise ModelError("a locked run takes 2 to 4096 reference cycles")
    held = dict(parameters, vpre=[parameters["vpre"][0], vctrl, parameters["vpre"][2]])
    write_parameters(folder / "locked.params", held)
    offsets = np.zeros(cycles)
    for cycle, step in steps.items():
        if not 0 <= cycle < cycles:
            raise ModelError(f"a step at cycle {cycle} lies outside the {cycles} cycles")
        offsets[cycle:] += step
    np.savetxt(folder / "locked.stimulus", offsets, fmt="%.9e")
    if executable is None:
        executable = build("model_locked", folder)
    text = run(executable, ["+params=locked.params", "+stimulus=locked.stimulus", f"+band={band}", f"+icp={icp}",
                            f"+program={program}", f"+swallow={swallow}"], folder, "locked")
    errors = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 5 and words[0] == "error" and int(words[1]) >= 1:
            errors[int(words[1]) - 1] = float(words[2])
    if sorted(errors) != list(range(cycles)):
        raise ModelError(f"the detector completed {len(errors)} of {cycles} cycles")
    return np.array([errors[cycle] for cycle in range(cycles)])


# COLD START AND RELOCK

COLD_FIGURES = ("cold_lock", "cold_cycles", "cold_status", "band", "icp", "dcount", "search_max_hz", "vctrl_v",
                "bias_s")
RELOCK_FIGURES = ("outage_lor", "outage_vctrl_v", "relock_flag", "relock_flag_s")
RELOCK_CYCLES = 2500
RELOCK_ERROR = 100e-12
RELOCK_HOLD = 500
PAIR = re.compile(r"^pair\b.*$", re.MULTILINE)


def cold_start(parameters_path, ratio, folder, executable, outage_cycles=0, *, pgood_delay, name=None):
    """Cold start under the control logic at N = ratio, then an outage and relock if outage_cycles > 0.

    pgood_delay is the time in s from the bias enable to the regulator's
    power-good, which the sequencer waits for in BIAS. Returns the figures of
    COLD_FIGURES as floats, bias_s being the time that the sequencer spent in
    its first BIAS. After an outage it adds RELOCK_FIGURES and "pairs", the
    detector's (reference edge, phase error) pairs in s over RELOCK_CYCLES
    reference cycles from the returned edge. A start that does not lock
    returns without relock figures.
    """
    if not pgood_delay >= 0.0:
        raise ModelError(f"the power-good delay must be a time of 0 s or more, not {pgood_delay!r}")
    name = name or f"cold{ratio}"
    text = run(executable, [f"+params={parameters_path}", f"+ratio={ratio}", f"+pgood_delay_s={pgood_delay:.9e}",
                            f"+outage_cycles={outage_cycles}", f"+relock_cycles={RELOCK_CYCLES}"], folder, name)
    found = results(text, COLD_FIGURES)
    if found["cold_lock"] and outage_cycles > 0:
        found.update(results(text, RELOCK_FIGURES))
        found["pairs"] = pairs(text)
    return found


def pairs(text):
    """The (reference edge, phase error) of every 'pair' line, in s."""
    found = []
    for line in PAIR.findall(text):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            found.append((float(words[1]), float(words[2])))
        except ValueError:
            raise ModelError(f"the model gives a detector pair as {line!r}") from None
    return found


def relock_time(found, period, cycles=RELOCK_CYCLES, limit=RELOCK_ERROR, hold=RELOCK_HOLD):
    """Time in s from the returned reference edge to the edge from which every phase error stays under limit.

    found holds (reference edge, phase error) pairs in s, the edge counted
    from the returned one. Every reference cycle from that edge to the end of
    the record must have a pair with |error| < limit, and there must be at
    least hold such cycles. A cycle without a pair counts as over the limit.
    """
    errors = np.full(cycles, np.inf)
    for edge, error in found:
        cycle = round(edge / period)
        if not 0 <= cycle < cycles or abs(edge - cycle * period) > 1e-12:
            raise ModelError(f"a detector pair at {edge:.6e} s is not on one of the {cycles} reference edges")
        if np.isfinite(errors[cycle]):
            raise ModelError(f"reference cycle {cycle} has two detector pairs")
        errors[cycle] = error
    over = np.flatnonzero(~(np.abs(errors) < limit))
    first = int(over[-1]) + 1 if over.size else 0
    if cycles - first < hold:
        raise MeasureError(f"the phase error was not held under {limit * 1e12:.0f} ps for {hold} reference cycles "
                           f"within {cycles}")
    return first * period


def error_at(found, time, period):
    """Phase error (s) of the pair on the reference edge at time (s from the returned edge), or None."""
    for edge, error in found:
        if abs(edge - time) < 0.5 * period:
            return error
    return None


def relock_figures(relocks):
    """Figures in us from {ratio: (phase criterion s, lock flag s)}.

    Each N gives its two times. relock_us is the worst over N of the later of
    the two, since the output is back only when both hold, and relock_phase_us
    and relock_flag_us are the worst of each.
    """
    if not relocks:
        raise MeasureError("no relock to report")
    figures = {}
    for ratio in sorted(relocks):
        phase, flag = relocks[ratio]
        figures[f"relock_phase_n{ratio}_us"] = phase * 1e6
        figures[f"relock_flag_n{ratio}_us"] = flag * 1e6
    figures["relock_us"] = max(max(times) for times in relocks.values()) * 1e6
    figures["relock_phase_us"] = max(phase for phase, _ in relocks.values()) * 1e6
    figures["relock_flag_us"] = max(flag for _, flag in relocks.values()) * 1e6
    return figures
