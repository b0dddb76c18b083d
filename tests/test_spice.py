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
