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


# RUN STORE

DIVIDER = """divider {tag}
.include "{folder}/part.spice"
v1 a 0 1
r1 a b 1k
.op
.control
run
let middle = v(b)
echo middle = $&middle
wrdata middle.txt v(b)
print v(b) > level.txt
.endc
.end
"""


def _divider(folder, lower="3k"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "part.spice").write_text(f"r2 b 0 {lower}\n")
    return DIVIDER.format(tag="run", folder=folder)


def test_the_outputs_of_a_deck_are_its_written_files():
    assert spice.outputs(DIVIDER) == ["level.txt", "middle.txt"]


def test_a_kept_run_is_read_back_in_another_folder(tmp_path, monkeypatch, capsys):
    runs = tmp_path / "runs"
    text, _, _ = spice.run(_divider(tmp_path / "a"), tmp_path / "a", "divider", timeout=60, runs=runs, keep_after=0)
    assert spice.values(text, ["middle"])["middle"] == pytest.approx(0.75)

    def no_simulator(*arguments, **options):
        raise AssertionError("ngspice ran for a run that is kept")

    monkeypatch.setattr(spice.subprocess, "run", no_simulator)
    text, _, _ = spice.run(_divider(tmp_path / "b"), tmp_path / "b", "divider", timeout=60, runs=runs, keep_after=0)
    assert spice.values(text, ["middle"])["middle"] == pytest.approx(0.75)
    assert (tmp_path / "b" / "middle.txt").read_text() == (tmp_path / "a" / "middle.txt").read_text()
    assert (tmp_path / "b" / "level.txt").is_file() and (tmp_path / "b" / "divider.log").read_text() == text
    assert "read back" in capsys.readouterr().err


def test_a_changed_include_is_simulated_again(tmp_path):
    runs = tmp_path / "runs"
    spice.run(_divider(tmp_path / "a"), tmp_path / "a", "divider", timeout=60, runs=runs, keep_after=0)
    text, _, _ = spice.run(_divider(tmp_path / "b", lower="1k"), tmp_path / "b", "divider", timeout=60, runs=runs,
                           keep_after=0)
    assert spice.values(text, ["middle"])["middle"] == pytest.approx(0.5)
    assert len(list(runs.iterdir())) == 2


def test_a_short_run_is_not_kept(tmp_path):
    runs = tmp_path / "runs"
    spice.run(_divider(tmp_path / "a"), tmp_path / "a", "divider", timeout=60, runs=runs, keep_after=1e6)
    assert not runs.exists() or not list(runs.iterdir())


def test_a_key_file_stands_for_the_file_beside_it(tmp_path):
    deck = 'logic\n.model logic d_cosim(simulation="{folder}/logic.so")\n.end\n'
    keys = []
    for name, library, stamp in (("a", b"one", "s1"), ("b", b"two", "s1"), ("c", b"one", "s2")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "logic.so").write_bytes(library)
        (folder / "logic.so.key").write_text(stamp)
        keys.append(spice.run_key(deck.format(folder=folder), folder, "logic"))
    assert keys[0] == keys[1] != keys[2]


def test_a_damaged_kept_run_is_simulated_again(tmp_path, capsys):
    runs = tmp_path / "runs"
    spice.run(_divider(tmp_path / "a"), tmp_path / "a", "divider", timeout=60, runs=runs, keep_after=0)
    entry, = runs.iterdir()
    (entry / "middle.txt").unlink()
    text, _, _ = spice.run(_divider(tmp_path / "b"), tmp_path / "b", "divider", timeout=60, runs=runs, keep_after=0)
    assert spice.values(text, ["middle"])["middle"] == pytest.approx(0.75)
    assert "damaged" in capsys.readouterr().err
    assert (entry / "middle.txt").is_file()
    (entry / "run.json").write_text("{garbled")
    text, _, _ = spice.run(_divider(tmp_path / "c"), tmp_path / "c", "divider", timeout=60, runs=runs, keep_after=0)
    assert spice.values(text, ["middle"])["middle"] == pytest.approx(0.75)
    assert "damaged" in capsys.readouterr().err


def test_the_store_is_off_on_request(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")
    monkeypatch.setenv("LAHFWD_RUNS", "off")
    spice.run(_divider(tmp_path / "a"), tmp_path / "a", "divider", timeout=60, keep_after=0)
    assert not (tmp_path / "runs").exists()


def test_a_run_waits_for_the_same_inputs_simulated_elsewhere(tmp_path, monkeypatch):
    import subprocess
    import threading

    first, second = tmp_path / "first", tmp_path / "second"
    spice.run(_divider(tmp_path / "a"), tmp_path / "a", "divider", timeout=60, runs=first, keep_after=0)
    entry, = first.iterdir()
    holder = subprocess.Popen(["sleep", "30"])
    try:
        second.mkdir()
        (second / f".{entry.name}.claim").write_text(str(holder.pid))
        threading.Timer(1.5, lambda: __import__("shutil").copytree(entry, second / entry.name)).start()

        def no_simulator(*arguments, **options):
            raise AssertionError("ngspice ran while another process held the run")

        monkeypatch.setattr(spice.subprocess, "run", no_simulator)
        text, _, _ = spice.run(_divider(tmp_path / "b"), tmp_path / "b", "divider", timeout=60, runs=second,
                               keep_after=0)
        assert spice.values(text, ["middle"])["middle"] == pytest.approx(0.75)
    finally:
        holder.kill()
        holder.wait()


def test_a_claim_of_an_ended_process_is_taken_over(tmp_path):
    import subprocess

    runs = tmp_path / "runs"
    deck = _divider(tmp_path / "a")
    key = spice.run_key(deck, tmp_path / "a", "divider")
    ended = subprocess.Popen(["true"])
    ended.wait()
    runs.mkdir()
    (runs / f".{key}.claim").write_text(str(ended.pid))
    text, _, _ = spice.run(deck, tmp_path / "a", "divider", timeout=60, runs=runs, keep_after=0)
    assert spice.values(text, ["middle"])["middle"] == pytest.approx(0.75)
    assert not (runs / f".{key}.claim").exists() and (runs / key).is_dir()


def test_a_claim_held_past_the_limit_fails(tmp_path, monkeypatch):
    runs = tmp_path / "runs"
    deck = _divider(tmp_path / "a")
    key = spice.run_key(deck, tmp_path / "a", "divider")
    runs.mkdir()
    (runs / f".{key}.claim").write_text(str(__import__("os").getpid()))
    monkeypatch.setattr(spice, "CLAIM_POLL", 0.05)
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path / "a", "divider", timeout=0.3, runs=runs, keep_after=0)


def test_titles_and_comments_do_not_name_a_run(tmp_path):
    folder = tmp_path / "a"
    base = _divider(folder)
    key = spice.run_key(base, folder, "divider")
    retitled = "another title\n* a comment\n" + base.split("\n", 1)[1]
    assert spice.run_key(retitled, folder, "divider") == key
    assert spice.run_key(base.replace("r1 a b 1k", "r1 a b 2k"), folder, "divider") != key
    (folder / "part.spice").write_text("* the lower leg\nr2 b 0 3k\n")
    assert spice.run_key(base, folder, "divider") == key
    (folder / "part.spice").write_text("r2 b 0 4k\n")
    assert spice.run_key(base, folder, "divider") != key
