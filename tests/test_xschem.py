import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lahfwd import spice

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "lahfwd.sym"
EXAMPLE = ROOT / "xschem" / "lahfwd_example.sch"
TOP = ROOT / "cells" / "lahfwd.spice"

OUTPUTS = {"clk_out", "fb", "pgood"}
SUPPLIES = {"vdd", "vss"}

# Nets of the example: N = 24, band 3, pump code 2, preset at 0.50 VDD, loop running
EXPECTED_NETS = {
    "vdd": "vdd", "vss": "GND", "ref_in": "ref_in", "clk_out": "clk_out", "fb": "fb",
    "band3": "GND", "band2": "GND", "band1": "vdd", "band0": "vdd",
    "icp2": "GND", "icp1": "vdd", "icp0": "GND",
    "p2": "vdd", "p1": "vdd", "p0": "GND", "s1": "GND", "s0": "GND",
    "bypass": "GND", "frz": "GND", "pre": "GND", "vsel1": "GND", "vsel0": "vdd",
    "bias_en": "vdd", "pfd_rst": "GND", "gate_en": "vdd", "rst_n": "vdd", "pgood": "pgood",
}
VREG_LEVEL = 1.50
VREG_SPREAD = 0.03                 # the regulator's own limit over corners


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        pytest.fail("$PDK_ROOT does not hold sky130A")
    return Path(root)


def symbol_pins(path):
    """(name, direction) of every pin box of a symbol, in file order, which is the netlist's order."""
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"\bname=(\S+?)[\s}]", line)
            direction = re.search(r"\bdir=(\S+?)[\s}]", line)
            if not name or not direction:
                pytest.fail(f"{path.name} has a pin without a name or direction: {line}")
            pins.append((name.group(1), direction.group(1)))
    return pins


def symbol_block(path):
    text = path.read_text()
    found = re.search(r"^K \{(.*?)^\}", text, re.MULTILINE | re.DOTALL)
    if not found:
        pytest.fail(f"{path.name} has no K block")
    return found.group(1)


def logical_lines(text):
    """Lines with SPICE continuations joined and trailing $ comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def subckt_ports(path, name):
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    pytest.fail(f"{path} has no .subckt {name}")


def instantiated_cells(path, name):
    """Cells called inside a subcircuit, the last word of each x line."""
    cells, inside = [], False
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            cells.append(words[-1])
    if not cells:
        pytest.fail(f"{path} calls no cell in {name}")
    return sorted(set(cells))


def devices(netlist):
    """{instance name: words after it} of every device line of a netlist."""
    found = {}
    for line in logical_lines(netlist):
        if line[0] in "*.":
            continue
        words = line.split()
        found[words[0].lower()] = words[1:]
    return found


def netlist_example(folder):
    tool("xschem")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    output = folder / "netlist"
    output.mkdir()

    # xschem looks for lahfwd.sym in the working folder, so it runs beside the schematic
    command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
               "--rcfile", str(pdk_root() / "sky130A/libs.tech/xschem/xschemrc"), "-o", str(output), EXAMPLE.name]
    done = subprocess.run(command, cwd=EXAMPLE.parent, env=dict(os.environ, HOME=str(home)), capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=60)
    assert done.returncode == 0, f"xschem exited with {done.returncode}:\n{done.stdout}\n{done.stderr}"
    netlist = output / f"{EXAMPLE.stem}.spice"
    assert netlist.is_file(), f"xschem wrote no {netlist.name}"
    return netlist


# SYMBOL AGAINST THE SUBCIRCUIT
def test_symbol_pins_follow_the_subcircuit():
    pins = symbol_pins(SYMBOL)
    assert [name for name, _ in pins] == subckt_ports(TOP, "lahfwd")
    for name, direction in pins:
        expected = "inout" if name in SUPPLIES else "out" if name in OUTPUTS else "in"
        assert direction == expected, f"pin {name} is {direction}, not {expected}"


def test_symbol_calls_the_subcircuit_without_a_multiplier():
    block = symbol_block(SYMBOL)
    assert re.search(r"^type=subcircuit$", block, re.MULTILINE)
    assert re.search(r'^format="@name @pinlist @symname"$', block, re.MULTILINE)
    assert not re.search(r"\bm\s*=", block)


def test_a_changed_port_order_is_caught(tmp_path):
    changed = tmp_path / "lahfwd.spice"
    changed.write_text(TOP.read_text().replace("band3 band2", "band2 band3", 1))
    assert [name for name, _ in symbol_pins(SYMBOL)] != subckt_ports(changed, "lahfwd")


# EXAMPLE NETLIST
def example_operating_point(tmp_path):
    """The example's netlist text and its operating point's figures at tt."""
    tool("ngspice")
    netlist = netlist_example(tmp_path)
    text = netlist.read_text()

    # An empty .subckt lahfwd from xschem would shadow the real one
    assert not re.search(r"^\.subckt\s+lahfwd\b", text, re.MULTILINE | re.IGNORECASE)

    # IP call
    parts = devices(text)
    calls = [name for name, words in parts.items() if name.startswith("x") and words[-1] == "lahfwd"]
    assert calls == ["x1"], f"the netlist calls lahfwd as {calls}"
    nodes = parts["x1"][:-1]
    ports = subckt_ports(TOP, "lahfwd")
    assert len(nodes) == 27 == len(ports)
    assert dict(zip(ports, nodes)) == EXPECTED_NETS

    # Sources and load
    assert parts["vsupply"] == ["vdd", "GND", "1.8"]
    reference = parts["vref"]
    assert reference[1] == "GND" and " ".join(reference[2:]) == "pulse(0 1.8 0 1n 1n 9n 20n)"
    assert sorted(parts["rref"][:2]) == sorted([reference[0], "ref_in"]) and parts["rref"][2] == "50"
    assert sorted(parts["cload"][:2]) == ["GND", "clk_out"] and parts["cload"][2] == "100f"

    # Operating point
    models = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    includes = [ROOT / "cells" / f"{cell}.spice" for cell in instantiated_cells(TOP, "lahfwd")] + [TOP, netlist]
    for path in includes:
        assert path.is_file(), f"{path} does not exist"
    deck = "\n".join([
        "lahfwd xschem example, operating point at tt",
        ".param wire_scale=1",
        f'.lib "{models}" tt',
        *(f'.include "{path}"' for path in includes),
        ".control",
        "set num_threads=1",
        "op",
        "let rail = v(vdd)",
        "let supply_ma = -i(vsupply) * 1000",
        "let regulated = v(x1.vreg)",
        "let power_good = v(pgood)",
        "echo rail = $&rail",
        "echo supply_ma = $&supply_ma",
        "echo regulated = $&regulated",
        "echo power_good = $&power_good",
        ".endc",
        ".end",
        "",
    ])
    log, _, _ = spice.run(deck, tmp_path, "example", timeout=120)
    return text, spice.values(log, ["rail", "supply_ma", "regulated", "power_good"])


def test_example_netlists_and_runs_at_tt(tmp_path):
    text, found = example_operating_point(tmp_path)
    assert found["rail"] == pytest.approx(1.8)
    assert 0.1 < found["supply_ma"] < 20, "the IP draws no plausible current from the example's supply"
    assert found["power_good"] > 0.9 * 1.8, "pgood is not high at the operating point"


# The operating point must find the started regulator, never a state that a short transient left behind
def test_example_operating_point_holds_the_started_regulator(tmp_path):
    _, found = example_operating_point(tmp_path)
    assert found["regulated"] == pytest.approx(VREG_LEVEL, rel=VREG_SPREAD), f"vreg is {found['regulated']:.4f} V"
