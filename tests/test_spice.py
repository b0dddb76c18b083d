import os
import time
from pathlib import Path

import pytest

from lahfwd import spice
from lahfwd.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def test_table_reads_named_columns():
    table = spice.read_table(CASES / "wrdata_good.txt", ["v(ck)", "v(fb)"])
    assert list(table["v(ck)"]) == [0.0, 0.9, 1.8]
    assert list(table["v(fb)"]) == [1.8, 1.8, 0.0]
    assert table["time"][1] == pytest.approx(1e-10)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_wrong_columns.txt", "absent.txt"])
def test_damaged_tables_fail(name):
    with pytest.raises(SimulationError):
        spice.read_table(CASES / name, ["v(ck)", "v(fb)"])


def test_values_are_read_from_a_log():
    text = "Circuit: x\nfreq0 = 1.200000e+09\nspan0                =  8.33e-09 targ= 1e-08\n"
    assert spice.values(text, ["freq0", "span0"]) == {"freq0": 1.2e9, "span0": 8.33e-9}


def test_missing_or_garbled_values_fail():
    with pytest.raises(SimulationError):
        spice.values("freq0 = 1e9\n", ["freq0", "freq1"])
    with pytest.raises(SimulationError):
        spice.values("freq0 = failed\n", ["freq0"])


def test_a_failed_simulation_raises(tmp_path):
    with pytest.raises(SimulationError):
        spice.run((CASES / "deck_unknown_subckt.sp").read_text(), tmp_path, "bad", timeout=60)


def test_a_good_simulation_returns_its_log(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.control\nrun\nlet middle = v(b)\necho middle = $&middle\n.endc\n.end\n"
    text, cpu, wall = spice.run(deck, tmp_path, "good", timeout=60)
    assert spice.values(text, ["middle"])["middle"] == pytest.approx(0.75)
    assert cpu >= 0 and wall > 0


def _fake_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on PATH that prints the given lines and then hangs, as a stalled run does."""
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text("#!/bin/sh\n" + script)
    (tool / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")
    monkeypatch.setattr(spice, "POLL", 0.1)


def test_a_run_at_the_transient_operating_point_stops_at_once(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'Warning: source stepping failed'\necho 'Note: Transient op started'\n"
                                         "exec sleep 60\n")
    started = time.monotonic()
    with pytest.raises(SimulationError, match="no operating point"):
        spice.run("stalled\n.end\n", tmp_path, "stalled", timeout=60)
    assert time.monotonic() - started < 10


def test_a_run_past_its_limit_stops(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'Note: Starting dynamic gmin stepping'\nexec sleep 60\n")
    started = time.monotonic()
    with pytest.raises(SimulationError, match="past its 1 s limit"):
        spice.run("slow\n.end\n", tmp_path, "slow", timeout=1)
    assert time.monotonic() - started < 10
