from pathlib import Path
from string import Template

import numpy as np

from lahfwd import jitter, measure, ring, spice

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches/model/vreg_start.sp"
SEARCH_START = 8               # the band that the sequencer holds through BIAS (SearchStart in rtl/lahfwd_sequencer.sv)
PRESET = 0.50                  # vctrl in BIAS, a share of VDD
RING_PERIODS = 12              # of the ring run that reads the load
ENABLE_AT = 100e-9
ENABLE_EDGE = 1e-9
STOP = 40e-6
STEP = 5e-9
TIMEOUT = 900


def pgood_delay(time, enable, pgood, level):
    """Time in s from en's rise to pgood's, each at level.

    pgood must be low when en rises, rise once after it and stay high to the end of the run.
    """
    time = np.asarray(time, dtype=float)
    enable = np.asarray(enable, dtype=float)
    pgood = np.asarray(pgood, dtype=float)
    rises = measure.crossings(time, enable, level, "rise")
    if rises.size != 1:
        raise measure.MeasureError(f"en rises {rises.size} times in the start-up run, where it should once")
    if np.interp(rises[0], time, pgood) >= level:
        raise measure.MeasureError("pgood is already high when en rises")
    after = time >= rises[0]
    good = measure.crossings(time[after], pgood[after], level, "rise")
    lost = measure.crossings(time[after], pgood[after], level, "fall")
    if good.size == 0:
        raise measure.MeasureError(f"pgood does not rise within {(time[-1] - rises[0]) * 1e6:.1f} us of en")
    if good.size > 1 or lost.size:
        raise measure.MeasureError(f"pgood rises {good.size} times and falls {lost.size} times after en")
    return float(good[0] - rises[0])


def load(corner, name, log=print):
    """(current in A, switched capacitance in F, level in V) that the ring and vcobuf's first stage draw from the
    regulator in BIAS, from a short run of the ring on it at the band and preset that BIAS holds."""
    nets = jitter.ring_nets(corner.netlist.read_text(errors="replace"))
    period = 1e-9
    names = [f"v({nets[net]})" for net in jitter.PLAIN_NETS]
    stop = RING_PERIODS * period
    spice.run(jitter.ring_deck(corner, nets, SEARCH_START, PRESET * corner.vdd, period, [], {0: stop}, name),
              corner.folder, name, timeout=TIMEOUT)
    table = spice.read_table(corner.folder / f"{name}_0.txt", [*names, *jitter.METERS])
    rises = measure.crossings(table["time"], table[names[0]], corner.vdd / 2, "rise")
    rises = rises[rises >= RING_PERIODS * period / 3]
    if rises.size < 3:
        raise measure.MeasureError(f"the ring gave {rises.size} rising edges in band {SEARCH_START} at the preset")
    frequency = 1 / np.mean(measure.periods(rises))
    level = jitter.regulator_started(measure.mean(table["time"], table[names[-1]], rises[0], rises[-1]))
    current = -sum(measure.mean(table["time"], table[meter], rises[0], rises[-1]) for meter in jitter.METERS)
    capacitance = ring.switched_capacitance(current, level, frequency)
    log(f"{name}: band {SEARCH_START} at {PRESET:.2f} VDD runs at {frequency / 1e9:.4f} GHz and draws "
        f"{current * 1e3:.3f} mA from {level:.4f} V, {capacitance * 1e12:.2f} pF switched")
    return current, capacitance, level


def deck(corner, current, capacitance, level, name, stop=STOP):
    return Template(TEMPLATE.read_text()).substitute(
        preamble=corner.preamble("regulator start-up"),
        enable_at=f"{ENABLE_AT:.6g}",
        enable_end=f"{ENABLE_AT + ENABLE_EDGE:.6g}",
        pgood_load=jitter.PGOOD_LOAD,
        ohms=f"{level / current:.6g}",
        switched=f"{capacitance:.6e}",
        nodeset=jitter.nodeset(),
        step=f"{STEP:.6g}",
        stop=f"{stop:.6g}",
        name=name,
    )


def pgood_time(corner, name="vreg_start", log=print):
    """Time in s from en's rise to pgood's rise, for the regulator started with the ring's load in BIAS."""
    current, capacitance, level = load(corner, f"{name}_ring", log=log)
    _, _, seconds = spice.run(deck(corner, current, capacitance, level, name), corner.folder, name, timeout=TIMEOUT)
    table = spice.read_table(corner.folder / f"{name}.txt", ["v(en)", "v(vreg)", "v(pgood)"])
    delay = pgood_delay(table["time"], table["v(en)"], table["v(pgood)"], corner.vdd / 2)
    final = float(table["v(vreg)"][-1])
    log(f"{name}: pgood rises {delay * 1e6:.3f} us after en, vreg {final:.4f} V at the end of the run; the start-up "
        f"took {seconds:.1f} s")
    return delay
