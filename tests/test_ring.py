import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import ring
from lahfwd.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def bands_from(text):
    table = np.loadtxt(CASES / text)
    return table[:, 1] * 1e9, table[:, 2] * 1e9, table[:, 3] * 1e9, table[:, 4] * 1e9


# OVERLAP

def test_overlap_is_shared_range_over_the_higher_low_edge():
    # band 0 runs 1.00 to 1.30 GHz, band 1 runs 0.80 to 1.10 GHz: 0.10 GHz shared over 1.00 GHz
    assert ring.overlaps([1.0e9, 0.8e9], [1.3e9, 1.1e9]) == pytest.approx([10.0])


def test_overlap_is_the_same_in_either_code_order():
    forward = ring.overlaps([1.0e9, 0.8e9], [1.3e9, 1.1e9])
    backward = ring.overlaps([0.8e9, 1.0e9], [1.1e9, 1.3e9])
    assert forward == pytest.approx(backward)


def test_a_gap_gives_a_negative_overlap():
    # 0.95 GHz top against a 1.00 GHz bottom: a 5% gap
    assert ring.overlaps([1.0e9, 0.7e9], [1.3e9, 0.95e9]) == pytest.approx([-5.0])


def test_least_overlap_is_found_whichever_end_it_is_at():
    low = [2.0e9, 1.5e9, 1.2e9]
    high = [2.6e9, 2.05e9, 1.8e9]
    assert np.min(ring.overlaps(low, high)) == pytest.approx(2.5)
    assert np.min(ring.overlaps(low[::-1], high[::-1])) == pytest.approx(2.5)


# COVERAGE

def test_coverage_joins_overlapping_bands():
    low = [1.1e9, 0.9e9, 0.7e9]
    high = [1.4e9, 1.15e9, 0.95e9]
    assert ring.coverage(low, high) == pytest.approx((0.7e9, 1.4e9))


def test_coverage_stops_at_a_gap():
    # the top band leaves a gap above 1.15 GHz, so the run that covers 0.8 to 1.15 GHz is taken
    low = [1.2e9, 0.9e9, 0.7e9]
    high = [1.5e9, 1.15e9, 0.95e9]
    assert ring.coverage(low, high) == pytest.approx((0.7e9, 1.15e9))
    assert ring.coverage(low[::-1], high[::-1]) == pytest.approx((0.7e9, 1.15e9))


def test_coverage_takes_the_run_that_covers_more_of_the_target():
    low = [1.05e9, 0.6e9]
    high = [1.5e9, 1.0e9]
    assert ring.coverage(low, high) == pytest.approx((0.6e9, 1.0e9))
    assert ring.coverage(low[::-1], high[::-1]) == pytest.approx((0.6e9, 1.0e9))


def test_figures_of_a_recorded_sweep():
    low, middle, high, floor = bands_from("ring_bands.txt")
    assert ring.coverage(low, high) == pytest.approx((low[-1], high[0]))
    assert np.min(ring.overlaps(low, high)) == pytest.approx(51.25, abs=0.01)
    assert ring.floor_ratio(floor, middle) == pytest.approx(0.699, abs=0.001)
    assert ring.lock_band(low, high, middle) == 1


# LOCK BAND, FLOOR AND SUPPLY

def test_lock_band_holds_the_target_nearest_its_middle():
    low = np.array([1.3e9, 1.1e9, 0.95e9])
    high = np.array([1.8e9, 1.5e9, 1.25e9])
    middle = np.sqrt(low * high)
    assert ring.lock_band(low, high, middle) == 1
    assert ring.lock_band(low[::-1], high[::-1], middle[::-1]) == 1


def test_lock_band_falls_back_to_the_nearest_middle():
    low = np.array([1.5e9, 0.6e9])
    high = np.array([1.9e9, 0.9e9])
    assert ring.lock_band(low, high, np.sqrt(low * high)) == 0


def test_floor_ratio_is_the_worst_band_in_either_order():
    floor = [0.9e9, 0.3e9]
    middle = [1.2e9, 0.6e9]
    assert ring.floor_ratio(floor, middle) == pytest.approx(0.5)
    assert ring.floor_ratio(floor[::-1], middle[::-1]) == pytest.approx(0.5)


def test_a_stalled_ring_gives_a_zero_floor():
    assert ring.floor_ratio([0.0, 0.8e9], [1.0e9, 1.0e9]) == 0.0


def test_supply_ratio_takes_the_magnitude_of_the_pushing():
    assert ring.supply_ratio(-300e6, 1.2e9) == pytest.approx(0.25)
    assert ring.supply_ratio(300e6, 1.2e9) == pytest.approx(0.25)


# BAD INPUT

@pytest.mark.parametrize("low, high", [
    ([1e9], [1.2e9]),
    ([1e9, 0.8e9], [1.2e9]),
    ([1e9, math.nan], [1.2e9, 1e9]),
    ([1e9, 0.8e9], [1.2e9, 0.7e9]),
    ([1e9, 0.0], [1.2e9, 0.9e9]),
])
def test_garbled_band_edges_fail(low, high):
    with pytest.raises(MeasureError):
        ring.overlaps(low, high)
    with pytest.raises(MeasureError):
        ring.coverage(low, high)


@pytest.mark.parametrize("floor, middle", [([0.5e9], [0.0]), ([math.nan], [1e9]), ([0.5e9, 0.6e9], [1e9]), ([], [])])
def test_garbled_floor_input_fails(floor, middle):
    with pytest.raises(MeasureError):
        ring.floor_ratio(floor, middle)


def test_a_ring_that_tunes_downwards_fails():
    with pytest.raises(MeasureError):
        ring.supply_ratio(100e6, -1e9)
    with pytest.raises(MeasureError):
        ring.supply_ratio(math.nan, 1e9)


# PERIOD DRIFT

def edges_with_periods(first, second, switch=70e-9, stop=135e-9):
    """Rising edges from 1 ns, at period first up to switch and second after it."""
    edges = [1e-9]
    while edges[-1] < stop:
        edges.append(edges[-1] + (first if edges[-1] < switch else second))
    return np.array(edges)


def test_drift_is_late_period_over_early_period():
    # 1.000 ns early, 1.002 ns late: 0.2%
    assert ring.period_drift(edges_with_periods(1.000e-9, 1.002e-9)) == pytest.approx(0.2, abs=1e-6)


def test_a_ring_that_speeds_up_drifts_negative():
    assert ring.period_drift(edges_with_periods(1.002e-9, 1.000e-9)) == pytest.approx(-100 * 0.002 / 1.002, abs=1e-6)


def test_a_steady_ring_does_not_drift():
    assert ring.period_drift(edges_with_periods(0.8333e-9, 0.8333e-9)) == pytest.approx(0.0, abs=1e-9)


def test_drift_of_a_recorded_run():
    # the off switch nodes float in this run, and the ring speeds up as they settle
    edges = np.loadtxt(CASES / "ring_drift_edges.txt")
    assert ring.period_drift(edges) == pytest.approx(-0.0705, abs=5e-4)


STEADY = edges_with_periods(1e-9, 1e-9)


@pytest.mark.parametrize("edges", [
    STEADY[STEADY < 111.5e-9],     # two edges in the late window
    STEADY[STEADY > 38.5e-9],      # two edges in the early window
    np.append(STEADY, np.nan),
    STEADY[::-1],
    np.array([]),
])
def test_garbled_drift_edges_fail(edges):
    with pytest.raises(MeasureError):
        ring.period_drift(edges)


# TRACK AND GATE RESISTANCE

KIT = ring.Kit(
    {"poly": 48.0, "metal1": 0.125, "metal2": 0.125, "metal3": 0.05, "metal4": 0.05, "metal5": 0.03},
    {"licon": 150.0, "mcon": 10.0, "via1": 4.0, "via2": 2.0, "via3": 2.0, "via4": 0.5},
)


def test_rail_is_a_strap_of_known_squares_with_its_stacks():
    wiring = ring.read_wiring((CASES / "vco_wiring_good.txt").read_text(), KIT)
    vdd = wiring.rails["vdd"]
    # 0.05 ohm a square over 3 um is 1/60 ohm an um; 4 cuts of via3 and of via2 and 2 squares of metal2
    assert vdd.strap == pytest.approx(0.05 / 3)
    assert dict((group, ohms) for _, group, ohms in vdd.stacks) == pytest.approx(
        {"s0": 2.0 / 4 + 2.0 / 4 + 2 * 0.125, "s2": 2.0 / 4 + 2.0 / 4 + 2 * 0.125, "bias": 2.0})
    # 90 um of strap, 1.5 ohm, to the farthest stack
    assert wiring.farthest("vdd") == ("s2", pytest.approx(1.5 + 1.25))
    # a stub of 1 um over 10 um wide adds 0.005 ohm
    assert wiring.farthest("vss") == ("s2", pytest.approx(1.5 + 2.0 + 0.005))


def test_gate_finger_is_its_contacts_and_a_share_of_its_poly():
    wiring = ring.read_wiring((CASES / "vco_wiring_good.txt").read_text(), KIT)
    # 5 / 0.3 um is 16.7 squares: a third of it behind one contact at one end
    assert wiring.gates[("nfet", 5.0, 0.3)] == pytest.approx(160 + 48 * 5 / 0.3 / 3)
    # both ends: the contacts in parallel and a twelfth of the poly
    assert wiring.gates[("pfet", 5.0, 0.15)] == pytest.approx(80 + 48 * 5 / 0.15 / 12)


def header_for(folder, temperature="125", name="parameters_res_high.spice", switch="0"):
    (folder / "parameters_res_high.spice").write_text(
        ".param sw_rp1 = {48.2+corner_factor*7.4} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)\n"
        + "".join(f".param sw_sky130_fd_pr__res_generic_m{n}_rs = {{0.1+corner_factor*0.02}}\n" for n in range(1, 6))
        + "".join(f".param {name} = {{2.0+corner_factor*1.0}}\n" for name in
                  ("sw_rcp1", "sw_rcl1", "sw_rcvia", "sw_rcvia2", "sw_rcvia3", "sw_rcvia4")))
    (folder / "models_resistors.spice").write_text(
        ".param tc1sky130_fd_pr__res_generic_pobody= 1e-3\n.param tc2sky130_fd_pr__res_generic_pobody= 0\n"
        + "".join(f".param tc1sky130_fd_pr__res_generic_m{n}= 2e-3\n.param tc2sky130_fd_pr__res_generic_m{n}= 0\n"
                  for n in range(1, 6))
        + "".join(f".param tc1{name}= 0\n.param tc2{name}= 1e-5\n" for name in
                  ("rcgp", "rcl1", "rvia", "rvia2", "rvia3", "rvia4")))
    return (f".param MC_PR_SWITCH={switch}\n.param corner_factor=1\n"
            f".include {folder / name}\n.include {folder / 'models_resistors.spice'}\n.temp {temperature}\n")


def test_kit_figures_take_the_corner_and_the_temperature(tmp_path):
    kit = ring.kit_figures(header_for(tmp_path))
    # 95 degrees above the models' 30
    assert kit.sheet["poly"] == pytest.approx(55.6 * (1 + 1e-3 * 95))
    assert kit.sheet["metal4"] == pytest.approx(0.12 * (1 + 2e-3 * 95))
    assert kit.cut["via2"] == pytest.approx(3.0 * (1 + 1e-5 * 95 ** 2))


@pytest.mark.parametrize("change", [
    {"name": "parameters_res_nokit.spice"},
    {"switch": "1"},
    {"temperature": "hot"},
])
def test_a_header_the_estimate_cannot_read_fails(tmp_path, change):
    with pytest.raises(MeasureError):
        ring.kit_figures(header_for(tmp_path, **change))


def test_a_header_with_no_resistor_corner_fails():
    with pytest.raises(MeasureError, match="parameters_res"):
        ring.kit_figures(".param MC_PR_SWITCH=0\n.param corner_factor=1\n.temp 27\n")


GOOD_RAILS = "strap vdd metal4 3.0 0.0\ntrack vdd metal2 0.3\nstack vdd s0 30 4 0.6 2 0\nstrap vss metal4 3.0 0.0\ntrack vss metal2 0.3\nstack vss s0 30 2 0 10 1\n"


@pytest.mark.parametrize("text", [
    (CASES / "vco_wiring_garbled.txt").read_text(),
    GOOD_RAILS.replace("metal4", "metal9") + "gate mp pfet 5 0.15 1\n",
    GOOD_RAILS,
    GOOD_RAILS.replace("stack vss s0 30 2 0 10 1\n", "") + "gate mp pfet 5 0.15 1\n",
    GOOD_RAILS.replace("strap vdd metal4 3.0", "strap vdd metal4 0") + "gate mp pfet 5 0.15 1\n",
    GOOD_RAILS.replace("30 4 0.6", "30 2.5 0.6") + "gate mp pfet 5 0.15 1\n",
    GOOD_RAILS + "gate mp pfet 5 0.15 3\n",
    GOOD_RAILS + "gate mp jfet 5 0.15 1\n",
    "",
])
def test_a_garbled_or_short_wiring_table_fails(text):
    with pytest.raises(MeasureError):
        ring.read_wiring(text, KIT)


def test_resistance_goes_into_the_ring_cell_only():
    wiring = ring.read_wiring((CASES / "vco_wiring_good.txt").read_text(), KIT)
    text = ring.with_resistance((CASES / "vco_extracted_ring.spice").read_text(), wiring)
    lines = text.split("\n")
    gates = [line.split() for line in lines if line.startswith("rgate")]
    assert [(words[1], float(words[3])) for words in gates] == [
        ("ring2", pytest.approx(wiring.gates[("pfet", 5.0, 0.15)], rel=1e-5)),
        ("ring2", pytest.approx(wiring.gates[("nfet", 5.0, 0.3)], rel=1e-5)),
        ("out", pytest.approx(wiring.gates[("pfet", 5.0, 0.15)], rel=1e-5)),
    ]
    assert "X1 out ring2_gate0 xs3_up vdd_s2 sky130_fd_pr__pfet_01v8" in text
    assert "X4 xs1_down vctrl vss_s0 vss_s0 sky130_fd_pr__nfet_01v8" in text
    assert "X5 xs1_sw0 band0 ring1 vdd_s0" in text          # a hold's gate is a band bit, not a ring node
    assert "C0 out vss 5.2e-15" in lines                   # capacitance stays on the port
    # the strap in order of place: 12, 30 and 90 um from the port, at 1/60 ohm an um
    ladder = [line.split() for line in lines if line.startswith("rstrap_vdd")]
    assert [(words[1], words[2], float(words[3])) for words in ladder] == [
        ("vdd", "vdd_tap0", pytest.approx(0.2)), ("vdd_tap0", "vdd_tap1", pytest.approx(0.3)),
        ("vdd_tap1", "vdd_tap2", pytest.approx(1.0))]
    assert "rstack_vdd2 vdd_tap2 vdd_s2 1.25" in lines
    assert ".subckt vco vdd vss vctrl band3 band2 band1 band0 out" in lines
    assert "X0 ck in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15" in lines


def test_a_device_that_no_stack_feeds_fails():
    wiring = ring.read_wiring((CASES / "vco_wiring_good.txt").read_text().replace("vdd s2", "vdd s1"), KIT)
    with pytest.raises(MeasureError, match="s2"):
        ring.with_resistance((CASES / "vco_extracted_ring.spice").read_text(), wiring)


def test_a_ring_gate_the_table_does_not_know_fails():
    wiring = ring.read_wiring((CASES / "vco_wiring_good.txt").read_text().replace("5.000 0.300 1", "5.000 0.150 1"), KIT)
    with pytest.raises(MeasureError, match="no nfet finger"):
        ring.with_resistance((CASES / "vco_extracted_ring.spice").read_text(), wiring)


def test_a_netlist_without_the_ring_fails():
    wiring = ring.read_wiring((CASES / "vco_wiring_good.txt").read_text(), KIT)
    with pytest.raises(MeasureError):
        ring.with_resistance(".subckt vcobuf vdd vss in ck ckout\n.ends\n", wiring)
