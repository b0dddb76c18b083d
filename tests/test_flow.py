import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT))

from lahfwd import flow  # noqa: E402

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow/flow.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return (CASES / name).read_text()


# ROUTING

def test_route_violations_are_counted():
    assert flow.route_violations(case("flow_route_drc_good.rpt")) == 2


def test_empty_route_report_is_clean():
    assert flow.route_violations("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(flow.ReportError, match="no violation type"):
        flow.route_violations(case("flow_route_drc_garbled.rpt"))


def test_router_and_antenna_counts_are_the_last_ones():
    text = case("flow_route_log.txt")
    assert flow.router_violations(text) == 2
    assert flow.antenna_violations(text) == 0


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow.ReportError, match="antenna net"):
        flow.antenna_violations(case("flow_route_log_cut.txt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="does not exist"):
        flow.read(tmp_path / "5_route_drc.rpt")


# LAYOUT DRC

def test_klayout_markers_by_rule():
    assert flow.klayout_violations(case("flow_drc_good.lyrdb")) == {"m1.2": 2, "li.3": 3}


def test_cut_klayout_report_fails():
    with pytest.raises(flow.ReportError, match="not XML"):
        flow.klayout_violations(case("flow_drc_cut.lyrdb"))


def test_klayout_report_without_items_fails():
    with pytest.raises(flow.ReportError, match="item list"):
        flow.klayout_violations(case("flow_drc_no_items.lyrdb"))


# FINISH REPORT

def test_finish_counts_and_slack():
    text = case("flow_finish_good.rpt")
    counts = flow.finish_counts(text)
    assert counts["max_slew_violation_count"] == 3 and counts["max_cap_violation_count"] == 1
    assert counts["setup_violation_count"] == 2 and counts["max_fanout_violation_count"] == 0
    assert flow.finish_worst_slack(text) == pytest.approx(-0.21)


def test_finish_power_in_watts_at_each_corner():
    power = flow.finish_power(case("flow_finish_good.rpt"))
    assert power == {"slow": pytest.approx(1.15e-3), "fast": pytest.approx(1.68e-3)}


def test_garbled_count_fails():
    with pytest.raises(flow.ReportError, match="max cap violation count: 'one' is not a number"):
        flow.finish_counts(case("flow_finish_garbled.rpt"))


def test_missing_power_section_fails():
    with pytest.raises(flow.ReportError, match="report_power"):
        flow.finish_power(case("flow_finish_no_power.rpt"))


# CORNERS

def test_worst_slack_picks_the_lower_corner_in_both_orders():
    slacks = flow.corner_slacks(case("flow_corners_slow_worse.rpt"), ("slow", "fast"))
    assert flow.worst_slack(slacks, "setup") == (pytest.approx(-0.2134), "slow")
    assert flow.worst_slack(slacks, "hold") == (pytest.approx(0.1385), "fast")
    slacks = flow.corner_slacks(case("flow_corners_fast_worse.rpt"), ("slow", "fast"))
    assert flow.worst_slack(slacks, "setup") == (pytest.approx(-0.2134), "fast")
    assert flow.worst_slack(slacks, "hold") == (pytest.approx(0.1385), "slow")


def test_missing_corner_fails():
    with pytest.raises(flow.ReportError, match="fast hold worst slack"):
        flow.corner_slacks(case("flow_corners_missing.rpt"), ("slow", "fast"))


def test_garbled_slack_fails():
    with pytest.raises(flow.ReportError, match="not a number"):
        flow.corner_slacks(case("flow_corners_garbled.rpt"), ("slow", "fast"))


def test_worst_path_is_the_lowest_slack_in_both_orders():
    text = case("flow_corners_slow_worse.rpt")
    expected = ("u_lor_detector.sample_q[2]$_DFF_NN0_", "u_lor_detector.start_rate_q[1]$_DFFE_PN0P_",
                pytest.approx(-0.21))
    assert flow.worst_path(text, "slow", "setup") == expected
    first = text.index("Startpoint: u_reset_fb")
    second = text.index("Startpoint: u_lor_detector")
    end = text.index("\n\n", text.index("slack (VIOLATED)"))
    swapped = text[:first] + text[second:end] + "\n\n\n" + text[first:second] + text[end:]
    assert swapped.index("start_rate_q") < swapped.index("u_reset_fb.rst_no")
    assert flow.worst_path(swapped, "slow", "setup") == expected


def test_path_without_slack_fails():
    text = case("flow_corners_slow_worse.rpt").replace("-0.21   slack (VIOLATED)", "")
    with pytest.raises(flow.ReportError, match="no end point or slack"):
        flow.worst_path(text, "slow", "setup")


# METRICS

def test_metrics_read():
    data = flow.metrics(case("flow_report.json"))
    assert flow.metric(data, "finish__design__instance__area__stdcell") == pytest.approx(13685.6)
    with pytest.raises(flow.ReportError, match="has no"):
        flow.metric(data, "finish__design__instance__count")


def test_cut_metrics_fail():
    with pytest.raises(flow.ReportError, match="not JSON"):
        flow.metrics(case("flow_report_cut.json"))


# BENCH

def run_folder(tmp_path, corners="flow_corners_slow_worse.rpt", drc="flow_route_drc_good.rpt"):
    reports = tmp_path / bench.STAGE
    logs = tmp_path / bench.LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_finish_good.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_drc_good.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "flow_route_log.txt", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    return tmp_path


def test_bench_figures(tmp_path):
    found, paths = bench.figures(run_folder(tmp_path))
    assert found["route_violations"] == 2 and found["electrical_violations"] == 4
    assert found["drc_violations"] == 5 and found["violations"] == 11
    assert found["setup_slack_ns"] == pytest.approx(-0.2134)
    assert found["hold_slack_ns"] == pytest.approx(0.1385)
    assert found["power_slow_mw"] == pytest.approx(1.15) and found["power_mw"] == pytest.approx(1.68)
    assert paths["setup"][0] == "slow" and paths["hold"][0] == "fast"


def test_bench_fails_when_router_and_report_disagree(tmp_path):
    folder = run_folder(tmp_path)
    (folder / bench.STAGE / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.ReportError, match="logs 2 violations"):
        bench.figures(folder)


def test_bench_fails_without_the_corner_report(tmp_path):
    folder = run_folder(tmp_path)
    (folder / bench.STAGE / "6_corners.rpt").unlink()
    with pytest.raises(flow.ReportError, match="6_corners.rpt does not exist"):
        bench.figures(folder)


def test_bench_fails_when_corners_and_finish_disagree(tmp_path):
    folder = run_folder(tmp_path, corners="flow_corners_fast_worse.rpt")
    report = folder / bench.STAGE / "6_corners.rpt"
    report.write_text(report.read_text().replace("-0.2134", "-0.3134"))
    with pytest.raises(flow.ReportError, match="differs"):
        bench.figures(folder)
