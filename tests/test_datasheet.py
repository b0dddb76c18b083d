import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "datasheet_config.toml"

_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)


@pytest.fixture
def found():
    return datasheet.setup([CONFIG])


def _cells(block, name):
    """The cells of a row's line in the generated table."""
    for line in block.split("\n"):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == name:
            return dict(zip(["row", "parameter", "limit", "min", "typ", "max", "unit", "corners", "made by"], cells))
    raise AssertionError(f"no line for {name}")


def _block(found, name):
    return datasheet.table(found, datasheet.read_values(CASES / name, found), "test run")


# CONFIGURATION

def test_rows_take_their_kind_from_the_file_and_their_flags(found):
    assert found.corners == ["tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
    assert found.typical == "tt_027C_1v80"
    kinds = {name: row.kind for name, row in found.rows.items()}
    assert kinds == {"band_high": "specification", "phase_error_pump": "specification", "power": "specification",
                     "band_high_wires2": "stretch", "ring_supply": "project"}
    assert found.rows["power"].corners == ["tt_027C_1v80"]
    assert found.rows["band_high"].limit == "at least 1.2"
    assert found.rows["ring_supply"].limit == "at most 0.333"


def test_the_project_configurations_are_read():
    found = datasheet.setup()
    assert found.typical == "tt_027C_1v80"
    assert {"band_low", "power", "ring_supply", "ring_cell_overlap", "jitter_stretch"} <= set(found.rows)


# KNOWN TABLE

def test_a_known_values_file_gives_a_known_table(found):
    block = _block(found, "datasheet_values_good.csv")
    assert _cells(block, "band_high") == {
        "row": "band_high", "parameter": "highest frequency covered, 0.40 to 0.60 VDD", "limit": "at least 1.2",
        "min": "1.2797", "typ": "1.686", "max": "2.216", "unit": "GHz", "corners": "all 3",
        "made by": "ring bench, extracted ring"}
    assert _cells(block, "power")["min"] == _cells(block, "power")["max"] == "3.94"
    assert _cells(block, "power")["corners"] == "tt_027C_1v80"
    assert _cells(block, "band_high_wires2")["typ"] == "1.6861"
    assert "test run" in block
    assert block.startswith(datasheet.BEGIN) and block.endswith(datasheet.END)


def test_samples_give_the_mean_at_typical_and_the_range_over_every_sample(found):
    cells = _cells(_block(found, "datasheet_values_good.csv"), "phase_error_pump")
    assert cells["typ"] == "32.7"
    assert (cells["min"], cells["max"]) == ("9.573", "82.3")   # 51.37 would come first as text


@pytest.mark.parametrize("name", ["datasheet_values_good.csv", "datasheet_values_reversed.csv"])
def test_least_and_greatest_do_not_follow_the_order_of_the_file(found, name):
    block = _block(found, name)
    assert [_cells(block, "ring_supply")[key] for key in ("min", "typ", "max")] == ["1.254", "1.263", "1.263"]
    assert [_cells(block, "band_high")[key] for key in ("min", "typ", "max")] == ["1.2797", "1.686", "2.216"]


@pytest.mark.parametrize("value, text", [(0.0, "0"), (269.413, "269.41"), (-56.88, "-56.88"), (1.19999, "1.2")])
def test_numbers_keep_five_significant_digits(value, text):
    assert datasheet.number(value) == text


def test_rows_fall_under_their_own_headings(found):
    block = _block(found, "datasheet_values_good.csv")
    assert block.index("**Specification rows**") < block.index("| band_high |") < block.index("**Stretch rows**")
    assert block.index("**Stretch rows**") < block.index("| band_high_wires2 |") < block.index("**Project rows**")
    assert block.index("**Project rows**") < block.index("| ring_supply |")


# MISSING FIGURES

def test_a_row_or_corner_without_figures_prints_missing_and_never_zero(found):
    block = _block(found, "datasheet_values_partial.csv")
    band = _cells(block, "band_high")
    assert (band["min"], band["typ"], band["max"]) == ("missing", "1.686", "missing")
    assert "none from ff_n40C_1v89" in band["corners"]
    for name in ("power", "ring_supply", "band_high_wires2"):
        cells = _cells(block, name)
        assert (cells["min"], cells["typ"], cells["max"]) == ("missing", "missing", "missing")


def test_a_corner_short_of_its_samples_is_missing(found):
    cells = _cells(_block(found, "datasheet_values_partial.csv"), "phase_error_pump")
    assert (cells["min"], cells["typ"], cells["max"]) == ("missing", "missing", "missing")


def test_merged_runs_keep_each_row_once(found):
    good = datasheet.read_values(CASES / "datasheet_values_good.csv", found)
    with pytest.raises(datasheet.DatasheetError, match="more than one"):
        datasheet.merge([good, good])


# BAD INPUTS

@pytest.mark.parametrize("name, words", [
    ("datasheet_values_garbled.csv", "not a number"),
    ("datasheet_values_nan.csv", "not finite"),
    ("datasheet_values_header.csv", "columns"),
    ("datasheet_values_corner.csv", "no corner"),
    ("datasheet_values_row.csv", "no configuration"),
    ("datasheet_values_unit.csv", "not in 'GHz'"),
    ("datasheet_values_short.csv", "fields"),
    ("datasheet_values_empty.csv", "no figure"),
    ("datasheet_values_power_at_ss.csv", "not one of the row's corners"),
    ("datasheet_values_absent.csv", "does not exist"),
])
def test_a_garbled_or_missing_values_file_fails(found, name, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_values(CASES / name, found)


def test_the_markers_must_be_there_once_and_in_order():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace("no markers", "block")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace(f"{datasheet.END}\n{datasheet.BEGIN}", "block")


# WHOLE COMMAND

def test_the_command_rewrites_only_the_marked_block(tmp_path):
    page = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet_page.md", page)
    assert datasheet.main([str(CASES / "datasheet_values_good.csv"), "--run", "test run", "--config", str(CONFIG),
                           "--datasheet", str(page)]) == 0
    text = page.read_text()
    assert text.startswith("# Datasheet\n\nText before.\n\n" + datasheet.BEGIN)
    assert text.endswith(datasheet.END + "\n\nText after.\n")
    assert "old rows" not in text and "| band_high |" in text


def test_the_command_fails_on_a_garbled_file_and_leaves_the_page(tmp_path):
    page = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet_page.md", page)
    assert datasheet.main([str(CASES / "datasheet_values_garbled.csv"), "--run", "test run", "--config", str(CONFIG),
                           "--datasheet", str(page)]) == 1
    assert page.read_text() == (CASES / "datasheet_page.md").read_text()
