import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np


FAILURES = re.compile(
    r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"no such vector|unable to open|undefined parameter|could not find a valid modelname|"
    r"too (few|many) parameters for subcircuit|unknown subckt|singular matrix",
    re.IGNORECASE | re.MULTILINE,
)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)


class SimulationError(RuntimeError):
    """ngspice failed, or left something out that the run needs."""


# ngspice's last resort for an operating point that gmin and source stepping both missed: a transient from the
# supplies up. On a circuit that holds a ring it runs the ring for hours, so a run that reaches it stops there.
NO_OPERATING_POINT = re.compile(r"^Note: Transient op started", re.MULTILINE)
POLL = 2.0                      # seconds between looks at a running log


def run(deck_text, folder, name, timeout):
    """Write the deck into folder, run ngspice on it there, and return (log text, CPU seconds, wall seconds)."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    started = _children_cpu(), time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        try:
            while True:
                try:
                    process.wait(timeout=POLL)
                    break
                except subprocess.TimeoutExpired:
                    pass
                if time.monotonic() - started[1] > timeout:
                    raise SimulationError(f"{deck} ran past its {timeout} s limit")
                if NO_OPERATING_POINT.search(log.read_text(errors="replace")):
                    raise SimulationError(f"ngspice found no operating point on {deck} by gmin or source stepping "
                                          f"and was stopped at its transient operating point; see {log}")
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on {deck}; see {log}")
    if found := FAILURES.search(text):
        raise SimulationError(f"ngspice on {deck}: '{found.group(0).strip()}'; see {log}")
    return text, _children_cpu() - started[0], time.monotonic() - started[1]


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def values(text, wanted):
    """{name: float} of lines 'name = number' in a log, for every wanted name."""
    found = {}
    for name, number in VALUE.findall(text):
        if name.lower() in wanted:
            try:
                found[name.lower()] = float(number)
            except ValueError:
                raise SimulationError(f"the log gives {name} as {number!r}, which is not a number") from None
    if missing := [name for name in wanted if name not in found]:
        raise SimulationError(f"the log lacks {', '.join(missing)}")
    return found


def read_table(path, names):
    """Columns of a file from wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    expected = ["time", *names]
    if [word.lower() for word in header] != [word.lower() for word in expected]:
        raise SimulationError(f"{path} has columns {header}, not {expected}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise SimulationError(f"{path} holds no data")
    if any(len(row) != len(expected) for row in rows):
        raise SimulationError(f"{path} has a row of the wrong length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise SimulationError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return {name.lower(): table[:, column] for column, name in enumerate(expected)}
