import os
import subprocess
from pathlib import Path

from lahfwd import spice

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "rtl/lahfwd_cosim.v"

# Vector order of the wrapper, most significant first, as d_cosim takes its node lists. pgood is the IP's
# regulator output and must be a node of the deck.
INPUTS = ["pgood", "rst_n", "reg_we", "reg_addr2", "reg_addr1", "reg_addr0",
          *(f"reg_wdata{bit}" for bit in range(7, -1, -1)), "fb", "ref_in"]
OUTPUTS = ["band3", "band2", "band1", "band0", "icp2", "icp1", "icp0", "p2", "p1", "p0", "s1", "s0",
           "bypass", "frz", "pre", "vsel1", "vsel0", "bias_en", "pfd_rst", "gate_en", "lock", "lor", "cal_fail"]
STATUS = ("lock", "lor", "cal_fail")

# REGISTERS
CONTROL, RATIO, OVERRIDES = 0, 1, 2
START, BYPASS, MANUAL, FORCE = 1, 2, 4, 8

LOGIC_DELAY = 300e-12          # clock to output of a library flop
BRIDGE_EDGE = 100e-12
OUTPUT_OHMS = 1e3              # a library cell's output stage
REGISTER_EDGE = 100e-12
# Outputs that are high from the first edge after reset in IDLE: bias on, preset at the middle tap and
# connected, pump frozen. d_cosim gives 0 on every output at the operating point. pfd_rst is left to the
# logic, which raises it at its first event: with the detector held in reset, the whole IP's operating point
# did not converge at ff_n40C_1v89 under signoff's ngspice settings, and the frozen pump takes no charge from
# the detector meanwhile.
IDLE_HIGH = ("bias_en", "vsel0", "pre", "frz")


def build(folder, wrapper=WRAPPER, timeout=600):
    """Verilate the wrapper and the logic beside it into folder/lahfwd_cosim.so."""
    wrapper = Path(wrapper)
    if not wrapper.is_file():
        raise spice.SimulationError(f"{wrapper} does not exist, so the logic can't join the loop")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    listed = wrapper.parent / "sources.f"
    if not listed.is_file():
        raise spice.SimulationError(f"{listed} does not exist, so the logic's sources are unknown")
    sources = [str(wrapper), *(str(ROOT / line.strip()) for line in listed.read_text().split("\n")
                               if line.strip() and not line.lstrip().startswith("//"))]
    command = ["ngspice", "vlnggen", *sources]
    library = folder / f"{wrapper.stem}.so"
    library.unlink(missing_ok=True)
    log = folder / "vlnggen.log"
    try:
        with open(log, "w") as out:
            subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                           timeout=timeout, env={**os.environ, "MAKEFLAGS": "-j1"})
    except subprocess.TimeoutExpired:
        raise spice.SimulationError(f"building the logic ran past its {timeout} s limit") from None
    if not library.is_file():
        raise spice.SimulationError(f"vlnggen made no {library.name}; see {log}")
    return library


def writes(sequence):
    """Register writes [(address, data), ...] as one level a clock edge: (we, address, data), idle edges as None."""
    levels = []
    for item in sequence:
        if item is None:
            levels.append((0, 0, 0))
            continue
        address, data = item
        if not (0 <= address < 8 and 0 <= data < 256):
            raise ValueError(f"register write {item} is outside the port")
        levels.append((1, address, data))
    return levels


def register_sources(levels, changes, vdd):
    """PWL sources for reg_we, reg_addr and reg_wdata; level k holds from changes[k] until changes[k + 1]."""
    if len(levels) != len(changes):
        raise ValueError("one change time is needed for each level")
    bits = {"reg_we": [], **{f"reg_addr{bit}": [] for bit in range(3)}, **{f"reg_wdata{bit}": [] for bit in range(8)}}
    for we, address, data in levels:
        bits["reg_we"].append(we)
        for bit in range(3):
            bits[f"reg_addr{bit}"].append((address >> bit) & 1)
        for bit in range(8):
            bits[f"reg_wdata{bit}"].append((data >> bit) & 1)
    lines = []
    for name, values in bits.items():
        points, level = ["0 0"], 0
        for moment, value in zip(changes, values):
            if value != level:
                points += [f"{moment:.6e} {level * vdd:.4f}", f"{moment + REGISTER_EDGE:.6e} {value * vdd:.4f}"]
                level = value
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    return lines


def instance(library, vdd, analog_outputs, reset_release, idle_until=None):
    """The logic through d_cosim: bridges in, the wrapper, and bridges out through a cell's output resistance.

    With idle_until, the outputs of IDLE_HIGH are held high over the operating
    point and up to idle_until (s), by which time the logic drives them high
    itself, so a run starts with the IP idle and its bias running, as after
    the BIAS state, and not from the all-zero outputs of d_cosim's operating point.
    """
    threshold_low, threshold_high = 0.4 * vdd, 0.6 * vdd
    lines = [
        f"vrst_n rst_n 0 pwl(0 0 {reset_release:.6e} 0 {reset_release + REGISTER_EDGE:.6e} {vdd:.4f})",
        f"alogic_in [{' '.join(INPUTS)}] [{' '.join('d_' + name for name in INPUTS)}] logic_in",
        f".model logic_in adc_bridge(in_low={threshold_low:.4f} in_high={threshold_high:.4f} rise_delay=1e-12 fall_delay=1e-12)",
        f"alogic [{' '.join('d_' + name for name in INPUTS)}] [{' '.join('d_' + name for name in OUTPUTS)}] null logic",
        f'.model logic d_cosim(simulation="{library}" delay={LOGIC_DELAY:g})',
    ]
    driven = [name for name in OUTPUTS if name in analog_outputs]
    if idle_until is not None and not idle_until > reset_release:
        raise ValueError("the IDLE outputs must be held until after the logic's reset is released")
    held = [name for name in driven if idle_until is not None and name in IDLE_HIGH]
    if driven:
        bridged = [name + ("_logic" if name in held else "_cell") for name in driven]
        lines += [
            f"alogic_out [{' '.join('d_' + name for name in driven)}] [{' '.join(bridged)}] logic_out",
            f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
            f"t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g})",
        ]
    if held:
        lines.append(f"vidle_hold idle_hold 0 pwl(0 {vdd:.4f} {idle_until:.6e} {vdd:.4f} "
                     f"{idle_until + BRIDGE_EDGE:.6e} 0)")
        lines += [f"b{name}_idle {name}_cell 0 V = max(v({name}_logic), v(idle_hold))" for name in held]
    lines += [f"r{name}_cell {name}_cell {name} {OUTPUT_OHMS:g}" for name in driven]
    return lines
