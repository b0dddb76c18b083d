import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = [ROOT / "benches/logic" / name for name in ("runt_monitor.sv", "period_monitor.sv", "logic_tb.sv")]
CASES = ROOT / "tests/cases"

# Each run is one plant file, one scenario of the bench and the regulator's power-good delay after the bias
# enable, in us: 5 is the regulator's target, 0.5 lands inside BIAS's own 32 cycles, 19 is late but inside
# the 1024-cycle time-out, and 1e6 (1 s) never comes within a run.
TARGET_US = 5
RUNS = [
    ("typical", "cold", TARGET_US),
    ("high_gain", "cold", 0.5),
    ("low_gain", "cold", TARGET_US),
    ("unreachable", "fail", TARGET_US),
    ("typical", "registers", TARGET_US),
    ("typical", "timeout", TARGET_US),
    ("typical", "early", TARGET_US),
    ("typical", "late", 19),
    ("typical", "never", 1e6),
    ("slow_loop", "outage", TARGET_US),
    ("fast_loop", "outage", TARGET_US),
    ("offset_late", "hold", TARGET_US),
    ("offset_late", "jitter", TARGET_US, "+offset_ps=50", "+seed=11"),
    ("offset_early", "jitter", TARGET_US, "+offset_ps=-50", "+seed=12"),
    *((plant, "states", TARGET_US) for plant in ("typical", "high_gain", "low_gain", "unreachable", "slow_loop",
                                                 "fast_loop", "offset_late", "offset_early")),
]
FIGURE = re.compile(r"^(failures|runt_pulses|lor_periods(?:_[a-z]+)?|missing_edge_error_pct|missing_edge_us) = (\S+)$")
SUMMED = ("failures", "runt_pulses")
BUILD_SECONDS = 900
RUN_SECONDS = 600


class BenchError(Exception):
    pass


def figures(text):
    """The figures that one run printed, each once, as numbers; failures and runt_pulses must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value}") from None
    for name in ("failures", "runt_pulses"):
        if name not in found:
            raise BenchError(f"the run printed no {name}")
    return found


def combine(runs):
    """Failures and runt pulses add up over the runs, and every other figure is the worst (largest) of the runs."""
    if not runs:
        raise BenchError("no runs")
    total = {name: sum(run[name] for run in runs) for name in SUMMED}
    for run in runs:
        for name, value in run.items():
            if name not in SUMMED:
                total[name] = max(total.get(name, value), value)
    return total


def sources():
    listed = [line.strip() for line in (ROOT / "rtl/sources.f").read_text().splitlines() if line.strip()]
    model = sorted((ROOT / "model").glob("*.sv"))
    if not model:
        raise BenchError("model/ holds no SystemVerilog")
    package = [path for path in model if path.name == "lahfwd_model_pkg.sv"]
    return [*(str(ROOT / path) for path in listed), *map(str, package),
            *(str(path) for path in model if path not in package), *map(str, BENCH)]


def build(folder):
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1fs", "-j", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", "lahfwd_logic_tb", "-Mdir", str(folder / "obj"), "-o", "logic_tb",
               *sources()]
    with open(folder / "build.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=BUILD_SECONDS,
                                    env={**os.environ, "MAKEFLAGS": "-j1"})
        except subprocess.TimeoutExpired:
            raise BenchError(f"the build ran past {BUILD_SECONDS} s") from None
    binary = folder / "obj/logic_tb"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"Verilator failed; see {folder / 'build.log'}")
    return binary


def run(binary, folder, plant, scenario, pgood_us, *extra):
    path = CASES / f"plant_{plant}.txt"
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    if not pgood_us >= 0:
        raise BenchError(f"{plant} {scenario}: the power-good delay must be 0 us or more, not {pgood_us!r}")
    command = [str(binary), f"+params={path}", f"+case={scenario}", f"+pgood_delay_us={pgood_us:g}", *extra]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{plant} {scenario} ran past {RUN_SECONDS} s") from None
    label = " ".join([plant, scenario, f"pgood {pgood_us:g} us", *extra])
    (folder / f"{plant}_{scenario}.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if not FIGURE.match(line.strip()) and not line.startswith("- "):
            print(f"{label}: {line}", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{label} exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return figures(result.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        binary = build(folder)
        total = combine([run(binary, folder, *entry) for entry in RUNS])
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total['failures']:g}")
    print(f"runt_pulses = {total['runt_pulses']:g}")
    if "lor_periods" in total:
        print(f"lor_periods = {total['lor_periods']:.3f}")
    else:
        print("lor_periods withheld: no run measured a loss of reference", file=sys.stderr)
    for name in sorted(set(total) - {*SUMMED, "lor_periods"}):
        print(f"{name} = {total[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
