import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(RuntimeError):
    pass


# FILES

def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


# SECTIONS
# The flow's reports are blocks of a rule of '=', a title line, a rule of '-'
# and a body that runs to the next block.

RULE = re.compile(r"^=+$")
UNDERLINE = re.compile(r"^-+$")


def sections(text):
    lines = text.splitlines()
    found = {}
    starts = [i for i in range(len(lines) - 2)
              if RULE.match(lines[i].strip()) and UNDERLINE.match(lines[i + 2].strip())]
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else len(lines)
        found[lines[start + 1].strip()] = "\n".join(lines[start + 3:end]).strip()
    return found


def section(found, title, source):
    if title not in found:
        raise ReportError(f"{source} has no section '{title}'")
    return found[title]


# ROUTING
# An empty DRC report from the detailed router means a clean route.

def route_violations(text, source="5_route_drc.rpt"):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if re.match(r"violation type:", line))
    if lines and count == 0:
        raise ReportError(f"{source} holds {len(lines)} lines but no violation type")
    return count


def router_violations(text, source="5_2_route.log"):
    """The detailed router's own last count."""
    found = re.findall(r"Number of violations = (\S+?)\.?$", text, re.MULTILINE)
    if not found:
        raise ReportError(f"{source} gives no number of violations")
    return int(number(found[-1], f"{source}, number of violations"))


def antenna_violations(text, source="5_2_route.log"):
    """Net and pin antenna violations from the last antenna check after routing."""
    total = 0
    for kind, code in (("net", "ANT-0002"), ("pin", "ANT-0001")):
        found = re.findall(rf"\[INFO {code}\] Found (\S+) {kind} violations", text)
        if not found:
            raise ReportError(f"{source} gives no antenna {kind} violations")
        total += int(number(found[-1], f"{source}, antenna {kind} violations"))
    return total


# LAYOUT DRC

def klayout_violations(text, source="6_drc.lyrdb"):
    """Markers of the kit's KLayout deck on the final GDS, by rule."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{source} is not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{source} is not a KLayout report with an item list")
    found = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ReportError(f"{source} holds a marker with no rule")
        multiplicity = item.findtext("multiplicity")
        count = int(number(multiplicity, f"{source}, multiplicity")) if multiplicity else 1
        found[rule] = found.get(rule, 0) + count
    return found


# FINISH REPORT

COUNTS = {
    "max_slew_violation_count": "max slew violation count",
    "max_fanout_violation_count": "max fanout violation count",
    "max_cap_violation_count": "max cap violation count",
    "setup_violation_count": "setup violation count",
    "hold_violation_count": "hold violation count",
}


def finish_counts(text, stage="finish", source="6_finish.rpt"):
    found = sections(text)
    counts = {}
    for name, words in COUNTS.items():
        body = section(found, f"{stage} {name}", source)
        match = re.fullmatch(re.escape(words) + r"\s+(\S+)", body)
        if not match:
            raise ReportError(f"{source}: section '{stage} {name}' reads {body!r}")
        value = number(match.group(1), f"{source}, {words}")
        if value < 0 or value != int(value):
            raise ReportError(f"{source}: {words} is {match.group(1)}")
        counts[name] = int(value)
    return counts


def finish_worst_slack(text, stage="finish", source="6_finish.rpt"):
    """Worst setup slack over every corner, as the flow reports it."""
    body = section(sections(text), f"{stage} report_worst_slack", source)
    match = re.search(r"^worst slack max\s+(\S+)$", body, re.MULTILINE)
    if not match:
        raise ReportError(f"{source} gives no worst slack max")
    return number(match.group(1), f"{source}, worst slack max")


POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")


def finish_power(text, stage="finish", source="6_finish.rpt"):
    """Total power in watts at each corner, by the flow's own activity."""
    body = section(sections(text), f"{stage} report_power", source)
    power = {}
    corner = None
    for line in body.splitlines():
        line = line.strip()
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            if not corner or corner in power:
                raise ReportError(f"{source}: power corner {corner!r} is empty or repeated")
        elif line.startswith("Total"):
            match = POWER_TOTAL.match(line)
            if corner is None or not match:
                raise ReportError(f"{source}: power total {line!r} is not read")
            power[corner] = number(match.group(4), f"{source}, total power at {corner}")
            corner = None
    if not power:
        raise ReportError(f"{source} gives no total power")
    return power


# CORNERS

def corner_slacks(text, corners, source="6_corners.rpt"):
    found = sections(text)
    slacks = {}
    for corner in corners:
        for check in ("setup", "hold"):
            title = f"{corner} {check} worst slack"
            slacks[(corner, check)] = number(section(found, title, source), f"{source}, {title}")
    return slacks


def worst_slack(slacks, check):
    """The lowest slack of one check over the corners, and its corner."""
    chosen = [(value, corner) for (corner, kind), value in slacks.items() if kind == check]
    if not chosen:
        raise ReportError(f"no {check} slack is given")
    value, corner = min(chosen)
    return value, corner


SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)
ENDS = re.compile(r"^(Startpoint|Endpoint): (\S+)", re.MULTILINE)


def worst_path(text, corner, check, source="6_corners.rpt"):
    """Start, end and slack of the lowest-slack path among a corner's path groups."""
    body = section(sections(text), f"{corner} {check} worst path", source)
    paths = []
    for block in re.split(r"^(?=Startpoint: )", body, flags=re.MULTILINE):
        if not block.startswith("Startpoint: "):
            continue
        ends = dict(ENDS.findall(block))
        slacks = SLACK.findall(block)
        if set(ends) != {"Startpoint", "Endpoint"} or len(slacks) != 1:
            raise ReportError(f"{source}: a {corner} {check} path has no end point or slack")
        slack = number(slacks[0], f"{source}, {corner} {check} path slack")
        paths.append((slack, ends["Startpoint"], ends["Endpoint"]))
    if not paths:
        raise ReportError(f"{source} gives no {corner} {check} path")
    slack, start, end = min(paths)
    return start, end, slack


# METRICS

def metric(data, key, source="6_report.json"):
    if key not in data:
        raise ReportError(f"{source} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source}: {key} is {value!r}")
    return float(value)


def metrics(text, source="6_report.json"):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{source} is not a table of metrics")
    return data
