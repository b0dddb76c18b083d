import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import flow  # noqa: E402

CORNERS = ("slow", "fast")
STAGE = "reports/sky130hd/lahfwd_ctrl/base"
LOGS = "logs/sky130hd/lahfwd_ctrl/base"


def figures(work):
    reports = Path(work) / STAGE
    logs = Path(work) / LOGS
    finish = flow.read(reports / "6_finish.rpt")
    corners = flow.read(reports / "6_corners.rpt")
    found = {}

    # VIOLATIONS
    route = flow.route_violations(flow.read(reports / "5_route_drc.rpt"))
    router = flow.router_violations(flow.read(logs / "5_2_route.log"))
    if router != route:
        raise flow.ReportError(f"the router logs {router} violations and its DRC report holds {route}")
    antenna = flow.antenna_violations(flow.read(logs / "5_2_route.log"))
    counts = flow.finish_counts(finish)
    electrical = sum(counts[name] for name in ("max_slew_violation_count", "max_fanout_violation_count",
                                                "max_cap_violation_count"))
    layout = flow.klayout_violations(flow.read(reports / "6_drc.lyrdb"))
    for rule, count in sorted(layout.items()):
        print(f"drc {rule}: {count} markers")
    found["route_violations"] = route
    found["antenna_violations"] = antenna
    found["electrical_violations"] = electrical
    found["drc_violations"] = sum(layout.values())
    found["violations"] = route + antenna + electrical + found["drc_violations"]

    # SLACK
    slacks = flow.corner_slacks(corners, CORNERS)
    setup, setup_corner = flow.worst_slack(slacks, "setup")
    hold, hold_corner = flow.worst_slack(slacks, "hold")

    # The finish report rounds to 10 ps and must agree with the corners' own figures.
    overall = flow.finish_worst_slack(finish)
    if abs(overall - setup) > 0.006:
        raise flow.ReportError(f"the finish report's worst setup slack {overall} ns differs from {setup} ns")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            found[f"{check}_{corner}_ns"] = slacks[(corner, check)]
    found["setup_slack_ns"] = setup
    found["hold_slack_ns"] = hold
    paths = {
        check: flow.worst_path(corners, corner, check)
        for check, corner in (("setup", setup_corner), ("hold", hold_corner))
    }

    # AREA AND POWER
    metrics = flow.metrics(flow.read(logs / "6_report.json"))
    found["area_um2"] = flow.metric(metrics, "finish__design__instance__area__stdcell")
    found["cells"] = flow.metric(metrics, "finish__design__instance__count__stdcell")
    power = flow.finish_power(finish)
    missing = set(CORNERS) - set(power)
    if missing:
        raise flow.ReportError(f"the finish report gives no power at {', '.join(sorted(missing))}")
    for corner in CORNERS:
        found[f"power_{corner}_mw"] = power[corner] * 1e3
    found["power_mw"] = max(power[corner] for corner in CORNERS) * 1e3
    return found, {"setup": (setup_corner, *paths["setup"]), "hold": (hold_corner, *paths["hold"])}


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("flow bench: $SIGNOFF_DIR is not set; run it through signoff or make flow", file=sys.stderr)
        return 1

    started = time.monotonic()
    result = subprocess.run([str(ROOT / "flow/run.sh"), work], cwd=ROOT)
    wall = time.monotonic() - started
    if result.returncode != 0:
        return 1

    try:
        found, paths = figures(work)
    except flow.ReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for check, (corner, start, end, slack) in paths.items():
        print(f"worst {check} path at {corner}: {start} to {end}, slack {slack:.2f} ns")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"flow_wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
