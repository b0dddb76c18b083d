import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic/logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

sys.path.insert(0, str(ROOT / "rtl"))
import trim_table  # noqa: E402


# RUN FIGURES

def test_figures_of_a_run():
    found = bench.figures((CASES / "logic_run_good.txt").read_text())
    assert found == {"failures": 2, "runt_pulses": 1, "lor_periods": pytest.approx(4.278)}


def test_garbled_figure_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures((CASES / "logic_run_garbled.txt").read_text())


def test_run_cut_short_fails():
    with pytest.raises(bench.BenchError, match="no failures"):
        bench.figures((CASES / "logic_run_truncated.txt").read_text())


def test_state_and_missing_edge_figures_of_a_run():
    found = bench.figures((CASES / "logic_run_states.txt").read_text())
    assert found["lor_periods_band"] == pytest.approx(5.86) and found["lor_periods_bias"] == pytest.approx(4.66)
    assert found["missing_edge_error_pct"] == pytest.approx(16.23) and found["missing_edge_us"] == pytest.approx(0.317)


def test_garbled_state_figure_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures("failures = 0\nrunt_pulses = 0\nlor_periods_kvco = 4.1x\n")


def test_figure_printed_twice_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.figures("failures = 0\nrunt_pulses = 0\nfailures = 1\n")


# COMBINING RUNS

def test_failures_and_runts_add_up():
    total = bench.combine([{"failures": 2, "runt_pulses": 0}, {"failures": 1, "runt_pulses": 3}])
    assert total == {"failures": 3, "runt_pulses": 3}


@pytest.mark.parametrize("order", [(4.2, 6.9), (6.9, 4.2)])
def test_worst_latency_in_either_order(order):
    runs = [{"failures": 0, "runt_pulses": 0, "lor_periods": value} for value in order]
    assert bench.combine(runs)["lor_periods"] == 6.9


@pytest.mark.parametrize("order", [(2.9, 5.9), (5.9, 2.9)])
def test_worst_state_latency_and_slip_in_either_order(order):
    runs = [{"failures": 0, "runt_pulses": 0, "lor_periods_band": value, "missing_edge_us": value / 10}
            for value in order]
    total = bench.combine(runs)
    assert total["lor_periods_band"] == 5.9 and total["missing_edge_us"] == pytest.approx(0.59)


def test_state_figure_of_one_run_is_kept():
    runs = [{"failures": 0, "runt_pulses": 0}, {"failures": 1, "runt_pulses": 0, "lor_periods_hold": 2.8}]
    assert bench.combine(runs) == {"failures": 1, "runt_pulses": 0, "lor_periods_hold": 2.8}


def test_no_runs_fails():
    with pytest.raises(bench.BenchError):
        bench.combine([])


def test_missing_plant_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="does not exist"):
        bench.run(tmp_path / "logic_tb", tmp_path, "missing", "cold", 5)


def test_a_negative_power_good_delay_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="power-good"):
        bench.run(tmp_path / "logic_tb", tmp_path, "typical", "cold", -1)


def test_every_run_gives_its_power_good_delay():
    delays = {(plant, scenario): delay for plant, scenario, delay, *_ in bench.RUNS}
    assert all(isinstance(delay, (int, float)) and delay >= 0 for delay in delays.values())
    assert delays[("typical", "late")] * 1e-6 < 1024 / 50e6 < delays[("typical", "never")] * 1e-6


# PUMP TRIM TABLE

def test_crossover_of_a_known_loop():
    # Zero at 159 Hz and pole at 159 MHz leave |L| = gain R1 C1 / (omega (C1 + C2)) at 1 MHz.
    r1, c1, c2 = 1e6, 1e-9, 1e-15
    gain = 2 * math.pi * 1e6 * (c1 + c2) / (r1 * c1)
    assert trim_table.loop_crossover(gain, r1, c1, c2) == pytest.approx(1e6, rel=1e-3)
    assert trim_table.loop_crossover(2 * gain, r1, c1, c2) == pytest.approx(2e6, rel=1e-3)


def test_more_gain_never_asks_for_more_current():
    codes = [trim_table.choose(dcount) for dcount in range(256)]
    used = [code for code in codes if code is not None]
    assert used == sorted(used, reverse=True)
    assert used[0] == 7 and used[-1] == 0


def test_refused_counts_miss_the_target():
    assert trim_table.choose(0) is None
    # The table aims at 2 MHz, so the accepted counts are 21 to 83
    assert trim_table.choose(20) is None and trim_table.choose(84) is None
    assert trim_table.choose(21) == 7 and trim_table.choose(83) == 0


def test_committed_table_is_the_generated_one():
    assert (ROOT / "rtl/lahfwd_trim_table.sv").read_text() == trim_table.render()


# RUNT MONITOR

def test_runt_monitor_counts_short_high_pulses(tmp_path):
    binary = tmp_path / "monitor.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "runt_monitor_tb",
                    str(ROOT / "benches/logic/runt_monitor.sv"), str(CASES / "runt_monitor_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert "runts = 2" in result.stdout.splitlines()
    assert result.stdout.count("runt pulse of") == 2
    assert "runt pulse of 350.0 ps" in result.stdout


# PERIOD MONITOR

def test_period_monitor_measures_a_known_slip(tmp_path):
    binary = tmp_path / "monitor.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "period_monitor_tb",
                    str(ROOT / "benches/logic/period_monitor.sv"), str(CASES / "period_monitor_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()

    # 1.2 ns against 1 ns, then 5 x 1.01 and 3 x 0.97 ns: 20% worst, beyond 2% from 0 to 9.16 ns
    assert "worst = 20.000" in lines
    assert "span = 9.160" in lines
