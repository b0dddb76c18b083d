import argparse
import csv
import math
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = Path(__file__).with_name("datasheet.md")
CONFIGS = (ROOT / "signoff/lahfwd.toml", ROOT / "signoff/vco.toml")
BEGIN = "<!-- begin of the rows written by doc/datasheet.py -->"
END = "<!-- end of the rows written by doc/datasheet.py -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout", "configured"}
MISSING = "missing"

# What each bench simulates, by figure, and by bench where no figure is named
MADE_BY = {
    "ring": "ring bench, extracted ring",
    "ring_cell": "ring_cell bench, extracted ring alone",
    "pump": "pump bench, schematic with the extracted ring",
    "divider": "divider bench, schematic",
    "gate": "gate bench, schematic",
    "model": "model bench, model fitted to the block runs at the corner",
    "loop": "loop bench, ten cycles of the whole IP on the schematic with the extracted ring",
    "loop.lock_error_ps": "loop bench, settling run on the schematic with a fitted ring stand-in",
    "loop.phase_error_ps": "loop bench, settling run on the schematic with a fitted ring stand-in",
    "loop.model_error_pct": "loop bench, model against the settling run",
    "bypass": "bypass bench, settling run on the schematic with a fitted ring stand-in",
    "logic": "logic bench, logic around the model",
    "reset": "reset test, Icarus",
    "flow": "flow script, routed logic at the flow's slow and fast Liberty corners",
}


# Short names of the rows, where the configuration's own words are too long
PARAMETERS = {
    "band_low": "lowest frequency covered, 0.40 to 0.60 VDD",
    "band_high": "highest frequency covered, 0.40 to 0.60 VDD",
    "band_overlap": "least overlap of adjacent bands",
    "band_low_wires2": "band_low, wire loads doubled",
    "band_high_wires2": "band_high, wire loads doubled",
    "band_overlap_wires2": "band_overlap, wire loads doubled",
    "phase_error_pump": "static phase error, untrimmed, with mismatch",
    "ref_spur": "reference spur",
    "divider_ratios": "ratios 16 to 27 counted wrong",
    "retime_margin_wires2": "retiming margin, wire loads doubled",
    "ripple_rejection": "fb delay shift under supply ripple, retimed over bypass",
    "gate_runt": "runt pulses on clk_out while en sweeps",
    "lock_typical": "largest phase error in lock",
    "lock_corners": "largest phase error in lock",
    "ten_cycle_count": "fb periods not N ring periods",
    "ten_cycle_correction": "corrections of the wrong sign",
    "phase_error_loop": "static phase error in lock, untrimmed",
    "retime_margin": "retiming margin at 1.2 GHz",
    "power": "supply power at 1.2 GHz with 100 fF on clk_out",
    "model_agreement": "model against transistors, 2 ns step",
    "lock_bypass": "largest phase error in lock, bypass",
    "bandwidth_min": "loop bandwidth, least over N",
    "bandwidth_max": "loop bandwidth, greatest over N",
    "phase_margin": "phase margin, least over N",
    "relock": "relock after the reference returns",
    "jitter": "random jitter, 10 kHz to 25 MHz (estimate)",
    "jitter_stretch": "random jitter, 10 kHz to 25 MHz (estimate)",
    "logic_bench": "logic bench failures",
    "lor_detect": "reference periods to the loss-of-reference flag",
    "lor_runt": "runt pulses while gated on loss of reference",
    "reset_unknowns": "logic outputs unknown after reset",
    "flow_violations": "routing and DRC violations",
    "flow_setup": "worst setup slack, 5% derate",
    "flow_hold": "worst hold slack, 5% derate",
    "bias_kick": "bias start-up kick gate once running",
    "bias_current": "opamp bias current from typical",
    "pump_mismatch": "up against down current",
    "ring_floor": "f at vctrl = 0 over f at 0.50 VDD",
    "band_high_resistance": "band 0 at 0.60 VDD with estimated R",
    "ring_supply": "supply pushing over Kvco",
    "ring_cell_overlap": "band overlap of the ring alone",
}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    kind: str                   # specification, stretch or project
    parameter: str
    limit: str
    unit: str
    corners: list
    samples: int = 0


@dataclass
class Setup:
    rows: dict = field(default_factory=dict)
    corners: list = field(default_factory=list)
    typical: str = ""


# CONFIGURATIONS

def _load(path, seen):
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    seen.add(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    try:
        entries = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None
    parts = [(path, entries)]
    included = entries.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        parts += _load(ROOT / name, seen)
    return parts


def _limit(entry):
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def setup(configs=CONFIGS):
    """Rows and corners of the configurations, in their own order; a row's kind follows the file that holds it."""
    found = Setup()
    for config in configs:
        parts = _load(Path(config), set())
        corners = [entry["name"] for _, entries in parts for entry in entries.get("corner", [])]
        typical = [entry["name"] for _, entries in parts for entry in entries.get("corner", []) if entry.get("process") == "tt"]
        if not corners or len(typical) != 1:
            raise DatasheetError(f"{config} needs its corners, exactly one of them typical")
        if found.corners and (corners != found.corners or typical[0] != found.typical):
            raise DatasheetError(f"{config} has other corners than {configs[0]}")
        found.corners, found.typical = corners, typical[0]
        for path, entries in parts:
            for entry in entries.get("spec", []):
                name, figure = entry.get("name"), entry.get("figure", "")
                if not name or "." not in figure:
                    raise DatasheetError(f"{path} has a row without a name or a figure")
                if name in found.rows:
                    raise DatasheetError(f"the row {name} is given twice")
                locked = path.name.endswith(".limits.toml")
                kind = "stretch" if entry.get("stretch") else "specification" if locked else "project"
                samples = entry.get("samples", 0)
                chosen = entry.get("corners") or ([found.typical] if samples else corners)
                if unknown := [corner for corner in chosen if corner not in corners]:
                    raise DatasheetError(f"the row {name} names unknown corners {', '.join(unknown)}")
                parameter = PARAMETERS.get(name) or entry.get("about", name).split(",")[0]
                found.rows[name] = Row(name, figure.split(".")[0], figure, kind, parameter, _limit(entry),
                                       entry.get("unit", ""), list(chosen), samples)
    return found


# VALUES

def read_values(path, found):
    """{row: {corner: [value text, ...]}} from a spec/values.csv that signoff wrote."""
    path = Path(path)
    if path.is_dir():
        path = path / "spec/values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path} does not begin with the columns {','.join(COLUMNS)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no figure")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}, line {number}"
        if len(line) != len(COLUMNS):
            raise DatasheetError(f"{where} has {len(line)} fields, not {len(COLUMNS)}")
        name, place, text, unit, netlist = line
        row = found.rows.get(name)
        if row is None:
            raise DatasheetError(f"{where} names the row {name!r}, which no configuration holds")
        corner = place.replace(",", " ").split(" ")[0]
        if corner not in found.corners:
            raise DatasheetError(f"{where} is at {place!r}, which is no corner of the configurations")
        if corner not in row.corners:
            raise DatasheetError(f"{where} gives {name} at {corner}, which is not one of the row's corners")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{where} gives {text!r} for {name}, which is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where} gives {text!r} for {name}, which is not finite")
        if unit != row.unit:
            raise DatasheetError(f"{where} gives {name} in {unit!r}, not in {row.unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where} names the netlist {netlist!r}")
        values.setdefault(name, {}).setdefault(corner, []).append(text)
    return values


def merge(runs):
    merged = {}
    for values in runs:
        for name, corners in values.items():
            if name in merged:
                raise DatasheetError(f"the row {name} is in more than one values.csv")
            merged[name] = corners
    return merged


# TABLE

def figures(row, corners, typical):
    """(least, typical, greatest, absent corners). A corner short of its samples is absent, and a range without it is missing."""
    wanted = max(row.samples, 1)
    present = {corner: texts for corner, texts in corners.items() if len(texts) >= wanted}
    absent = [corner for corner in row.corners if corner not in present]
    if typical not in row.corners:
        middle = "none"
    elif typical in absent:
        middle = MISSING
    else:
        middle = number(statistics.fmean(float(text) for text in present[typical]))
    if absent:
        return MISSING, middle, MISSING, absent
    numbers = [float(text) for corner in row.corners for text in present[corner]]
    return number(min(numbers)), middle, number(max(numbers)), absent


def number(value):
    """Five significant digits, as signoff's own table gives them."""
    return f"{value:.5g}"


def _where(row, absent, count):
    text = f"all {count}" if len(row.corners) == count else ", ".join(row.corners)
    if row.samples:
        text += f", {row.samples} mismatch samples each"
    if absent and len(absent) < len(row.corners):
        text += f", none from {', '.join(absent)}"
    return text


def table(found, values, run):
    """The generated block, markers included."""
    lines = [BEGIN, "",
             f"Generated by `doc/datasheet.py` from the spec/values.csv of the {run}. Typical is the value at "
             f"{found.typical}, the mean of its samples for a row with mismatch samples. Minimum and maximum are taken "
             "over every corner and sample of the row."]
    for kind, title in (("specification", "Specification rows"), ("stretch", "Stretch rows"), ("project", "Project rows")):
        chosen = [row for row in found.rows.values() if row.kind == kind]
        if not chosen:
            continue
        lines += ["", f"**{title}**", "",
                  "| row | parameter | limit | min | typ | max | unit | corners | made by |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in chosen:
            least, middle, greatest, absent = figures(row, values.get(row.name, {}), found.typical)
            made = MADE_BY.get(row.figure) or MADE_BY.get(row.bench) or f"{row.bench} bench"
            lines.append(f"| {row.name} | {row.parameter} | {row.limit} | {least} | {middle} | {greatest} | {row.unit} | "
                         f"{_where(row, absent, len(found.corners))} | {made} |")
    return "\n".join(lines + ["", END])


def replace(text, block):
    """The document with everything between the two markers replaced by block."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError("the datasheet needs each marker exactly once, the begin marker first")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + block + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the rows' table of the datasheet from sign-off runs.")
    parser.add_argument("runs", nargs="+", type=Path, help="sign-off out folders (or their spec/values.csv)")
    parser.add_argument("--run", required=True, help="the run that made them, as the table will name it")
    parser.add_argument("--config", type=Path, action="append", help="configurations, by default lahfwd and vco")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    arguments = parser.parse_args(argv)

    try:
        found = setup(arguments.config or CONFIGS)
        values = merge(read_values(path, found) for path in arguments.runs)
        if not arguments.datasheet.is_file():
            raise DatasheetError(f"{arguments.datasheet} does not exist")
        text = replace(arguments.datasheet.read_text(), table(found, values, arguments.run))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.datasheet.write_text(text)
    missing = [name for name in found.rows if name not in values]
    if missing:
        print(f"datasheet: no figure for {', '.join(missing)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
