import numpy as np

from lahfwd import measure, spice

OUTPUT_LOAD = "100f"
SOURCE_OHMS = 1e3
STEP = 16e-12
RUN = 30e-9
# Frequencies come from the edges after the ring has started.
START = 5e-9
# A ring's operating point is metastable and Newton can miss it; holding one node low during the op avoids that.
RING_NODE = "ring1"


def source(node, volts):
    return [f"v{node} {node}_drive 0 {volts}", f"r{node} {node}_drive {node} {SOURCE_OHMS:g}"]


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def deck(corner, runs, stop=RUN, hold_node=True):
    """One ngspice session: the ring with its real loads, one transient for each (band, vctrl share of VDD)."""
    lines = [corner.preamble("ring tuning")]
    lines += [
        ".param ring_vctrl=0.5 ring_band0=0 ring_band1=0 ring_band2=0 ring_band3=0",
        "vdd vdd 0 {vdd}",
        "xvco vdd 0 vctrl band3 band2 band1 band0 ring vco",
        "xbuf vdd 0 ring ck ckout vcobuf",
        "xpresc vdd 0 ck mc prescaled presc",
        "xretime vdd 0 d ck bypass fb retime",
        "xgate vdd 0 ckout gate_en rst_n clk_out ckgate",
        f"cload clk_out 0 {OUTPUT_LOAD}",
        "cprescaled prescaled 0 5f",
        "cfb fb 0 5f",
    ]
    for node, level in {"vctrl": "ring_vctrl", **{f"band{bit}": f"ring_band{bit}" for bit in range(4)}}.items():
        lines += source(node, f"{{{level}*vdd}}")
    for node, level in {"mc": 0, "d": 0, "bypass": 0, "gate_en": 1, "rst_n": 1}.items():
        lines += source(node, f"{{{level}*vdd}}")
    if hold_node:
        lines.append(f".ic v(xvco.{RING_NODE})=0")
    # alterparam with reset, because an XSPICE stand-in keeps its state across runs otherwise
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (band, share) in enumerate(runs):
        for bit, level in bits("band", band, 4).items():
            lines.append(f"alterparam ring_{bit} = {level}")
        lines += [
            f"alterparam ring_vctrl = {share}",
            "reset",
            "save v(ck)",
            f"tran 10p {stop:g} 0 {STEP:g}",
            f"wrdata ring{index}.txt v(ck)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def frequencies(corner, runs, name, stop=RUN, hold_node=True, timeout=1800):
    """Mean frequency of ck for each (band, vctrl share) run; 0 where the ring gives fewer than three edges."""
    spice.run(deck(corner, runs, stop, hold_node), corner.folder, name, timeout=timeout)
    found = []
    for index in range(len(runs)):
        table = spice.read_table(corner.folder / f"ring{index}.txt", ["v(ck)"])
        started = table["time"] >= START
        edges = measure.crossings(table["time"][started], table["v(ck)"][started], corner.vdd / 2, "rise")
        found.append(1 / np.mean(measure.periods(edges)) if edges.size >= 3 else 0.0)
    return np.array(found)
