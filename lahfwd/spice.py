import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# RUN STORE
# A run of KEEP_AFTER CPU seconds or more is kept under build/runs, named by the SHA-256 of what it reads: the
# simulator and its start files, the deck with its run folder and the project's root written as names, and every
# file that the deck or its includes name (.include, .lib, simulation=, file=), by content, all less comments and
# the deck's title. A run whose inputs are all the same is read back, not simulated again; a planted fault in a
# copy of the project then reruns only what it touches. A file NAME.key beside a built file stands for it (the
# logic's library, whose bytes hold its build folder). A run whose inputs another live process is simulating
# waits for that run (a claim file) rather than simulating them twice.
RUNS = ROOT / "build" / "runs"
KEEP_AFTER = 10.0
CLAIM_POLL = 1.0               # s between looks at another process's run of the same inputs
READS = re.compile(r'^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)|\b(?:simulation|file)\s*=\s*"?([^"\s)]+)',
                   re.IGNORECASE | re.MULTILINE)
WRITES = re.compile(r'^\s*(?:wrdata|write)\s+([^\s>]+)|^\s*(?:print|echo)\b[^\n]*?>>?\s*(\S+)\s*$',
                    re.IGNORECASE | re.MULTILINE)
_digests = {}
_simulator = []

FAILURES = re.compile(
    r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"no such vector|unable to open|undefined parameter|could not find a valid modelname|"
    r"too (few|many) parameters for subcircuit|unknown subckt|singular matrix",
    re.IGNORECASE | re.MULTILINE,
)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)


class SimulationError(RuntimeError):
    """ngspice failed, or left something out that the run needs."""


def run(deck_text, folder, name, timeout, runs=None, keep_after=KEEP_AFTER):
    """Write the deck, run ngspice on it (or read back a kept run of the same inputs), and return
    (log text, CPU seconds, wall seconds) of the simulation.

    runs is the run store (build/runs unless LAHFWD_RUNS=off); keep_after the least CPU time of a run it keeps.
    """
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    if runs is None and os.environ.get("LAHFWD_RUNS", "").lower() != "off":
        runs = RUNS
    key = run_key(deck_text, folder, name) if runs is not None else None
    claim = None
    if key is not None:
        runs = Path(runs)
        if (kept := _read_back(runs / key, folder, log)) is None:
            claim = _claim(runs, key, timeout)
            kept = _read_back(runs / key, folder, log) if claim is None else None
        if kept is not None:
            print(f"{name}: read back from {runs / key}, whose inputs are the same; simulated there in "
                  f"{kept[2]:.0f} s", file=sys.stderr)
            return kept
    try:
        started = _children_cpu(), time.monotonic()
        try:
            with open(log, "w") as out:
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                      stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} ran past its {timeout} s limit") from None
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise SimulationError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
        if found := FAILURES.search(text):
            raise SimulationError(f"ngspice on {deck}: '{found.group(0).strip()}'; see {log}")
        cpu, wall = _children_cpu() - started[0], time.monotonic() - started[1]
        if key is not None and cpu >= keep_after:
            _keep(runs, key, folder, outputs(deck_text), text, cpu, wall)
        return text, cpu, wall
    finally:
        if claim is not None:
            claim.unlink(missing_ok=True)


def _claim(runs, key, timeout):
    """Claim the simulation of key, first waiting while a live process simulates the same inputs.

    Returns the claim file, which the caller removes once done, or None if the
    run was kept meanwhile. A claim whose process has ended is taken over.
    """
    runs.mkdir(parents=True, exist_ok=True)
    claim = runs / f".{key}.claim"
    deadline = time.monotonic() + timeout
    while True:
        try:
            descriptor = os.open(claim, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
        except FileExistsError:
            if (runs / key).is_dir():
                return None
            if not _claim_live(claim):
                claim.unlink(missing_ok=True)
                continue
            if time.monotonic() > deadline:
                raise SimulationError(f"{claim} was held past the run's {timeout} s limit") from None
            time.sleep(CLAIM_POLL)
            continue
        with os.fdopen(descriptor, "w") as out:
            out.write(str(os.getpid()))
        return claim


def _claim_live(claim):
    """Whether the process that wrote a claim still runs (a claim not yet written counts as live for a while)."""
    try:
        text = claim.read_text().strip()
        age = time.time() - claim.stat().st_mtime
    except OSError:
        return True
    if not text:
        return age < CLAIM_POLL * 10
    try:
        os.kill(int(text), 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    except ValueError:
        return False
    return True


def outputs(deck_text):
    """Files that a deck writes in its run folder (wrdata, write, print or echo into a file)."""
    return sorted({first or second for first, second in WRITES.findall(deck_text)})


def run_key(deck_text, folder, name):
    """SHA-256 of the simulator, the deck (folder and root written as names) and every file it reads, by content.

    A deck's title line and whole-line comments are left out, so that benches that run the same circuit under
    other titles share it.
    """
    folder = Path(folder).resolve()
    digest = hashlib.sha256()
    digest.update(_simulator_identity())
    digest.update(name.encode())
    digest.update(_named(_inert_removed(deck_text, title=True), folder).encode())
    for start in (Path.home() / ".spiceinit", folder / ".spiceinit"):
        digest.update(_file_digest(start)[0])
    seen, waiting = set(), [(deck_text, folder)]
    while waiting:
        text, base = waiting.pop()
        for first, second in READS.findall(text):
            path = Path(first or second)
            path = (path if path.is_absolute() else base / path).resolve()
            if path in seen:
                continue
            seen.add(path)
            content, includes = _file_digest(path)
            digest.update(_named(str(path), folder).encode() + b"\0" + content)
            if includes is not None:
                waiting.append((includes, path.parent))
    return digest.hexdigest()


def _named(text, folder):
    return text.replace(str(folder), "<run>").replace(str(ROOT), "<root>")


def _file_digest(path):
    """(digest, the file's include lines or None) of one read file, NAME.key standing for NAME."""
    if not path.is_file():
        return b"absent", None
    stamp = path.with_name(path.name + ".key")
    source = stamp if stamp.is_file() else path
    status = source.stat()
    memo = (source, status.st_size, status.st_mtime_ns)
    if memo not in _digests:
        data = source.read_bytes()
        text = None if source is stamp or b"\0" in data[:4096] else data.decode(errors="replace")
        includes = "\n".join(match.group(0) for match in READS.finditer(text)) if text is not None else None
        content = data if text is None else _inert_removed(text, title=False).encode()
        _digests[memo] = (hashlib.sha256(content).digest(), includes)
    return _digests[memo]


def _inert_removed(text, title):
    """SPICE text less what ngspice never reads: whole-line comments, and a deck's title line."""
    lines = text.split("\n")[1 if title else 0:]
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


def _simulator_identity():
    if not _simulator:
        path = shutil.which("ngspice")
        if path is None:
            raise SimulationError("ngspice is not on the PATH")
        version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        status = os.stat(path)
        _simulator.append(f"{path} {status.st_size} {status.st_mtime_ns}\n{version.stdout}".encode())
    return _simulator[0]


def _keep(runs, key, folder, written, text, cpu, wall):
    """Keep a finished run's log and output files under runs/key; a second writer of the same key gives way."""
    entry = runs / key
    if entry.exists():
        return
    missing = [name for name in written if not (folder / name).is_file()]
    if missing:
        print(f"run store: {', '.join(missing)} not written, so the run is not kept", file=sys.stderr)
        return
    runs.mkdir(parents=True, exist_ok=True)
    temporary = runs / f".{key}.{os.getpid()}.{time.monotonic_ns()}"
    temporary.mkdir()
    for name in written:
        shutil.copyfile(folder / name, temporary / name)
    (temporary / "run.log").write_text(text)
    (temporary / "run.json").write_text(json.dumps({"outputs": written, "cpu_s": cpu, "wall_s": wall}))
    try:
        temporary.rename(entry)
    except OSError:
        shutil.rmtree(temporary, ignore_errors=True)


def _read_back(entry, folder, log):
    """(log text, CPU s, wall s) of a kept run, its outputs copied into folder; None if none is kept.

    A damaged entry (no record, a missing output) is removed and the run simulated again.
    """
    if not entry.is_dir():
        return None
    try:
        record = json.loads((entry / "run.json").read_text())
        written, cpu, wall = record["outputs"], float(record["cpu_s"]), float(record["wall_s"])
        text = (entry / "run.log").read_text(errors="replace")
        for name in written:
            if Path(name).is_absolute() or ".." in Path(name).parts or not (entry / name).is_file():
                raise ValueError(f"output {name} is not kept")
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"run store: {entry} is damaged ({error}), so the run is simulated again", file=sys.stderr)
        shutil.rmtree(entry, ignore_errors=True)
        return None
    for name in written:
        shutil.copyfile(entry / name, folder / name)
    log.write_text(text)
    return text, cpu, wall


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
