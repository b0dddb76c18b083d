import argparse
import importlib.util
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import measure, pump, ring, spice  # noqa: E402
from lahfwd.bench import Corner  # noqa: E402

HERE = Path(__file__).resolve().parent
REFERENCE = 50e6
PERIOD = 1 / REFERENCE
RATIO = 24
REFERENCE_EDGE = 1e-9
FEEDBACK_EDGE = 100e-12
FIRST_EDGE = 12e-9
# fb leaves the mux about this long after d, so d is launched early by as much to land near the reference edge
FEEDBACK_LEAD = 150e-12
PROBE = 1e-9                   # fb late, then early, by this much to measure the up and down currents
RESET_RELEASE = 1e-9
COMPLIANCE = 0.45
HOLD_POINTS = 4
STEP = 20e-12
RIPPLE_CYCLES = 1
RING_RUN = 20e-9                # six periods after the start at 0.41 GHz, band 8 at ss_125C_1v71, the slowest band the search visits
# The typical schematic figure of this bench (tt_027C_1v80, 2.04 uA): half a beta unit. Benches share no results, so it is typed in here.
IBOP_DESIGN = 2.04e-6
# The regulator's 1.50 V design level, 10% either way, so that a bandgap left in its zero state fails the run
VREG_SPAN = (1.35, 1.65)
START_RAMP = 1e-6
START_STOP = 4e-6
START_STEP = 5e-9
SETTLED = 0.5e-6
TIMEOUT = 1200


def ring_lines(corner):
    return "\n".join([
        "xvreg vdd 0 bias_en vreg pgood vreg",
        "cw_vreg vreg 0 {wire_scale*20f}",
        "cpgood pgood 0 2f",
        "xvco vreg 0 vctrl band3 band2 band1 band0 ring vco",
        "xbuf vdd vreg 0 ring ck_ring ckout vcobuf",
        "cck_ring ck_ring 0 18f",
        "cckout ckout 0 5f",
        f".ic v(xvco.{ring.RING_NODE})=0",
    ])


# SOURCES

def logic(levels, follow_supply=False):
    lines = []
    for node, level in levels.items():
        if follow_supply:
            lines.append(f"b{node} {node}_drive 0 v={level}*v(vdd)")
        else:
            lines.append(f"v{node} {node}_drive 0 {level}")
        lines.append(f"r{node} {node}_drive {node} 1k")
    return "\n".join(lines)


def code_levels(code):
    return {f"icp{bit}": (code >> bit) & 1 for bit in range(3)}


def band_levels(band):
    return {f"band{bit}": "{vdd}" if (band >> bit) & 1 else 0 for bit in range(4)}


def drive_levels(code):
    levels = {name: "{vdd}" if level else 0 for name, level in code_levels(code).items()}
    levels.update({"frz": 0, "pre": 0, "bias_en": "{vdd}", "vsel1": 0, "vsel0": "{vdd}", "bypass": "{vdd}", "ck": 0,
                   "pfd_rst": f"pwl(0 {{vdd}} {RESET_RELEASE:g} {{vdd}} {RESET_RELEASE + 100e-12:g} 0)"})
    return levels


def edges(cycles):
    return FIRST_EDGE + PERIOD * np.arange(cycles)


def feedback_pwl(offsets):
    """d rises FEEDBACK_LEAD before each reference edge plus its offset, and falls half a period later."""
    points = [(0.0, "0")]
    for edge, offset in zip(edges(len(offsets)), offsets):
        rise = edge + offset - FEEDBACK_LEAD
        fall = rise + PERIOD / 2
        for moment, level in ((rise - FEEDBACK_EDGE / 2, "0"), (rise + FEEDBACK_EDGE / 2, "{vdd}"),
                              (fall - FEEDBACK_EDGE / 2, "{vdd}"), (fall + FEEDBACK_EDGE / 2, "0")):
            points.append((moment, level))
    return " ".join(f"{moment:.6e} {level}" for moment, level in points)


def drive(corner, offsets, reference_edge):
    return {
        "corner": corner.name, "header": corner.header, "netlist": corner.netlist,
        "reference_delay": f"{FIRST_EDGE - reference_edge / 2:.6e}", "reference_edge": f"{reference_edge:.4e}",
        "reference_high": f"{PERIOD / 2 - reference_edge:.6e}", "reference_period": f"{PERIOD:.6e}",
        "feedback_pwl": feedback_pwl(offsets),
    }


def render(name, values):
    return Template((HERE / f"{name}.sp").read_text()).substitute(values)


# RING GAIN AT THE LOCK BAND

def regulated(table, start, stop, run):
    try:
        return pump.regulated_level(table["time"], table["v(vreg)"], start, stop, *VREG_SPAN)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"the regulator is not at its level in {run}: {error}") from None


def ring_frequencies(corner, runs, name):
    """Frequency of the ring's buffered output for each (band, vctrl share of VDD).

    The ring, its buffer and loads are those of the ripple run. The shared
    tuning deck of lahfwd/ring.py found no operating point at ff_n40C_1v89.
    """
    control = []
    for index, (band, share) in enumerate(runs):
        control += [f"alterparam {name}_level={level}" for name, level in ring.bits("band", band, 4).items()]
        control += [f"alterparam share={share}", "reset", "save v(ck_ring) v(vreg)",
                    f"tran 10p {RING_RUN:g} 0 {ring.STEP:g}", f"wrdata ring{index}.txt v(ck_ring) v(vreg)", "destroy all"]
    values = {"corner": corner.name, "header": corner.header, "netlist": corner.netlist, "ring_load": ring_lines(corner),
              "logic_sources": logic({"bias_en": "{vdd}", "vsel1": 0, "vsel0": "{vdd}"}), "runs": "\n".join(control)}
    spice.run(render("ring", values), corner.folder, name, timeout=TIMEOUT)
    found = []
    for index, (band, share) in enumerate(runs):
        table = spice.read_table(corner.folder / f"ring{index}.txt", ["v(ck_ring)", "v(vreg)"])
        regulated(table, ring.START, RING_RUN, f"band {band} at {share} VDD")
        started = table["time"] >= ring.START
        edges = measure.crossings(table["time"][started], table["v(ck_ring)"][started], corner.vdd / 2, "rise")
        if edges.size < 3:
            raise spice.SimulationError(f"the ring gave {edges.size} rising edges in band {band} at {share} VDD")
        found.append(1 / np.mean(measure.periods(edges)))
    return np.array(found)


def lock_band(corner):
    """Binary search, as the sequencer does it, for the band nearest N f_ref at 0.50 VDD (frequency falls as the band rises)."""
    target = RATIO * REFERENCE
    seen = {}

    def middle(band):
        if band not in seen:
            seen[band] = float(ring_frequencies(corner, [(band, 0.50)], f"band{band}")[0])
        return seen[band]

    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if middle(trial) >= target:
            band = trial
    if band < 15 and abs(middle(band + 1) - target) < abs(middle(band) - target):
        band += 1
    return band, middle(band)


def ring_gain(corner):
    band, centre = lock_band(corner)
    low, high = ring_frequencies(corner, [(band, 0.40), (band, 0.60)], "gain")
    if not 0 < low < centre < high:
        raise spice.SimulationError(f"band {band} does not tune upwards: {low:.4g}, {centre:.4g}, {high:.4g} Hz")
    volts = np.array([0.40, 0.50, 0.60]) * corner.vdd
    curve = np.array([low, centre, high])
    gain = (high - low) / (volts[-1] - volts[0])
    target = RATIO * REFERENCE
    lock = float(np.interp(target, curve, volts)) if low <= target <= high else float(volts[1] + (target - centre) / gain)
    lock = float(np.clip(lock, COMPLIANCE, corner.vdd - COMPLIANCE))
    return {"band": band, "gain": gain, "lock": lock, "curve": curve}


def trim_code(gain, vdd):
    """The trim's choice, by the rule that the loop bench uses."""
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop/loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    return loop.pump_code(gain, vdd)


# NET CHARGE WITH VCTRL HELD

# The detector starts from reset and the pump from its operating point, so the first cycle needs no settling.
OFFSETS = (0.0, PROBE, -PROBE)    # aligned, fb late, fb early


def charge_deck(corner, code, holds, reference_edge):
    values = drive(corner, OFFSETS, reference_edge)
    stop = edges(len(OFFSETS))[-1] + PERIOD / 2
    runs = []
    for index, hold in enumerate(holds):
        runs += [f"alterparam hold={hold:.4f}", "reset", "save v(ref_in) v(fb) i(vhold)",
                 f"tran {STEP:g} {stop:.6e} 0 {STEP:g}", f"wrdata charge{index}.txt v(ref_in) v(fb) i(vhold)", "destroy all"]
    values.update(first_hold=f"{holds[0]:.4f}", logic_sources=logic(drive_levels(code)), runs="\n".join(runs))
    return render("charge", values)


def cycle_skews(corner, table, count):
    """fb edge less the reference edge at the detector's pins, one for each cycle."""
    half = corner.vdd / 2
    reference = measure.crossings(table["time"], table["v(ref_in)"], half, "rise")
    feedback = measure.crossings(table["time"], table["v(fb)"], half, "rise")
    skews = []
    for edge in edges(count):
        near_reference = reference[np.abs(reference - edge) < PERIOD / 4]
        near_feedback = feedback[np.abs(feedback - edge) < PERIOD / 4]
        if near_reference.size != 1 or near_feedback.size != 1:
            raise measure.MeasureError(f"the cycle at {edge * 1e9:.0f} ns has {near_reference.size} reference and "
                                       f"{near_feedback.size} feedback edges, not one of each")
        skews.append(near_feedback[0] - near_reference[0])
    return np.array(skews)


def charge_figures(corner, table):
    skews = cycle_skews(corner, table, len(OFFSETS))
    bounds = np.concatenate([edges(len(OFFSETS)) - PERIOD / 2, [edges(len(OFFSETS))[-1] + PERIOD / 2]])
    bounds[-1] = min(bounds[-1], table["time"][-1])
    charges = pump.window_charges(table["time"], table["i(vhold)"], bounds)
    error, up, down = pump.static_phase_error(skews, charges)
    return {"error": error, "up": up, "down": down, "skew": skews[0], "charge": charges[0]}


def held_charges(corner, code, holds, reference_edge=REFERENCE_EDGE, name="charge"):
    spice.run(charge_deck(corner, code, holds, reference_edge), corner.folder, name, timeout=TIMEOUT)
    found = []
    for index in range(len(holds)):
        table = spice.read_table(corner.folder / f"charge{index}.txt", ["v(ref_in)", "v(fb)", "i(vhold)"])
        found.append(charge_figures(corner, table))
    return found


# LOCKED RIPPLE

def ripple(corner, code, tuning, offset):
    cycles = 1 + RIPPLE_CYCLES
    values = drive(corner, [offset] * cycles, REFERENCE_EDGE)
    levels = {**drive_levels(code), **band_levels(tuning["band"])}
    start = edges(cycles)[0] + PERIOD / 2
    stop = start + RIPPLE_CYCLES * PERIOD + 1e-9
    values.update(logic_sources=logic(levels), ring_load=ring_lines(corner), lock_vctrl=f"{tuning['lock']:.4f}",
                  step=f"{ring.STEP:g}", stop=f"{stop:.6e}")
    _, _, wall = spice.run(render("ripple", values), corner.folder, "ripple", timeout=TIMEOUT)
    table = spice.read_table(corner.folder / "ripple.txt", ["v(ref_in)", "v(fb)", "v(vctrl)", "v(vreg)"])
    level = regulated(table, start, start + RIPPLE_CYCLES * PERIOD, "the ripple run")
    # The ring kicks vctrl by a few mV at its own rate, so the drift line takes vctrl's means over one locked ring
    # period at the span's ends rather than two samples at an unknown phase of that kick.
    amplitude = pump.fundamental(table["time"], table["v(vctrl)"], REFERENCE, start, RIPPLE_CYCLES, 1 / (RATIO * REFERENCE))
    return amplitude, level, wall


# BIAS START-UP

def startup(corner, name):
    """ramp: vdd rises with bias_en high. enable: vdd is up and bias_en rises."""
    levels = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "icp2": 0, "icp1": 0, "icp0": 0, "frz": 1, "pre": 1, "vsel1": 0, "vsel0": 1}
    if name == "ramp":
        supply, enable = f"pwl(0 0 {START_RAMP:g} {{vdd}})", f"pwl(0 0 {START_RAMP:g} {{vdd}})"
    else:
        supply, enable = "{vdd}", f"pwl(0 0 {START_RAMP:g} 0 {START_RAMP + 1e-9:g} {{vdd}})"
    values = {"corner": corner.name, "header": corner.header, "netlist": corner.netlist,
              "supply": supply, "enable": enable, "logic_sources": logic(levels, follow_supply=True),
              "step": f"{START_STEP:g}", "stop": f"{START_STOP:g}", "name": name, "segment_volts": f"{corner.vdd / 40:.4f}"}
    spice.run(render("startup", values), corner.folder, name, timeout=TIMEOUT)
    table = spice.read_table(corner.folder / f"{name}.txt", ["v(xbias.kick)", "i(vibop)", "v(vpre)", "v(vdd)", "i(vsegment)"])
    settled = table["time"] >= START_STOP - SETTLED
    if np.count_nonzero(settled) < 10:
        raise spice.SimulationError(f"the {name} start-up left too few points after {START_STOP - SETTLED:g} s")
    # ibop flows from the bias into the pump's diode, which is the positive direction of vibop
    return {"kick": float(np.max(table["v(xbias.kick)"][settled])), "ibop": float(np.mean(table["i(vibop)"][settled])),
            "vpre": float(np.mean(table["v(vpre)"][settled])),
            "segment": corner.vdd / 40 / abs(float(np.mean(table["i(vsegment)"][settled])))}


# FIGURES

def main():
    parser = argparse.ArgumentParser(description="Detector, pump and bias at one corner: static phase error, reference spur, bias start-up.")
    parser.add_argument("--edges", action="store_true", help="also the static phase error at mid-rail for reference edges of 0.1, 1 and 2 ns")
    arguments = parser.parse_args()
    started = time.monotonic()
    corner = Corner("pump")
    out = {}

    # The start-ups serve bias_kick and bias_current, which hold the runs without mismatch, so a sample leaves them
    # out. The ripple runs in every sample, because the up and down currents' mismatch sets the spur.
    starts = {}
    if corner.mismatch:
        print("pump bench: a mismatch sample, so the bias start-ups, whose rows hold the runs without mismatch, "
              "are left out; the ripple runs at the sample's own lock error", file=sys.stderr)
    else:
        starts = {name: startup(corner, name) for name in ("ramp", "enable")}
        for name, found in starts.items():
            print(f"{name} start-up: kick {found['kick'] * 1e3:.1f} mV, ibop {found['ibop'] * 1e6:.3f} uA, "
                  f"vpre {found['vpre']:.4f} V", file=sys.stderr)
        out["kick_mv"] = max(found["kick"] for found in starts.values()) * 1e3
        ibop = pump.worst([found["ibop"] - IBOP_DESIGN for found in starts.values()]) + IBOP_DESIGN
        out["ibop_ua"] = ibop * 1e6
        out["ibop_error_pct"] = pump.error_pct(ibop, IBOP_DESIGN)

    tuning = ring_gain(corner)
    code = trim_code(tuning["gain"], corner.vdd)
    out.update(lock_band=tuning["band"], pump_code=code, kvco_mhz_per_v=tuning["gain"] / 1e6, lock_vctrl_v=tuning["lock"])

    holds = np.linspace(COMPLIANCE, corner.vdd - COMPLIANCE, HOLD_POINTS)
    try:
        found = held_charges(corner, code, holds)
    except measure.MeasureError as error:
        print(f"pump bench: phase_error_ps and ref_spur_dbc withheld: {error}", file=sys.stderr)
        found = None
    if found:
        for hold, figures in zip(holds, found):
            print(f"vctrl {hold:.3f} V: skew {figures['skew'] * 1e12:.1f} ps, charge {figures['charge'] * 1e15:.3f} fC, "
                  f"up {figures['up'] * 1e6:.2f} uA, down {figures['down'] * 1e6:.2f} uA, "
                  f"static phase error {figures['error'] * 1e12:.1f} ps", file=sys.stderr)
        errors = [figures["error"] for figures in found]
        out["phase_error_ps"] = abs(pump.worst(errors)) * 1e12
        currents = [0.5 * (figures["up"] + figures["down"]) for figures in found]
        out["icp_ua"] = pump.worst(currents) * 1e6
        out["icp_mismatch_pct"] = abs(pump.worst([(f["up"] - f["down"]) / (0.5 * (f["up"] + f["down"])) for f in found])) * 100
    if found and not corner.mismatch:
        # Rref is four segments with 0.1 VDD across them, so the design current follows the resistor corner
        design = (4 + code) * 0.1 * corner.vdd / (4 * starts["ramp"]["segment"])
        print(f"Rref segment {starts['ramp']['segment'] / 1e3:.3f} kOhm, design Icp {design * 1e6:.2f} uA", file=sys.stderr)
        out["icp_error_pct"] = pump.error_pct(pump.worst(np.array(currents) - design) + design, design)
    if found:
        try:
            # fb is moved to the static phase error, where the net charge is near zero, as the loop would place it
            offset = pump.locked_offset(holds, errors, [figures["skew"] for figures in found], tuning["lock"])
            amplitude, out["vreg_v"], out["ripple_wall_s"] = ripple(corner, code, tuning, offset)
            out["ripple_mv"] = amplitude * 1e3
            out["ref_spur_dbc"] = pump.spur_dbc(tuning["gain"], amplitude, REFERENCE)
        except measure.MeasureError as error:
            print(f"pump bench: ref_spur_dbc withheld: {error}", file=sys.stderr)

    if arguments.edges:
        middle = [corner.vdd / 2]
        for edge in (0.1e-9, 1e-9, 2e-9):
            figures = held_charges(corner, code, middle, edge, f"edge{edge * 1e12:.0f}ps")[0]
            out[f"edge{edge * 1e12:.0f}ps_phase_error_ps"] = figures["error"] * 1e12

    out["pump_wall_s"] = time.monotonic() - started
    for name, value in out.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pump bench: {error}", file=sys.stderr)
        sys.exit(1)
