import math
from pathlib import Path

import numpy as np
import pytest

from lahfwd import ring
from lahfwd.measure import MeasureError
from lahfwd.spice import SimulationError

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


def wiring_good(change=None):
    text = (CASES / "vco_wiring_good.txt").read_text()
    for old, new in (change or {}).items():
        assert old in text
        text = text.replace(old, new)
    return ring.read_wiring(text, KIT)


def test_rail_is_a_strap_of_known_squares_with_its_stacks():
    wiring = wiring_good()
    vdd = wiring.rails["vdd"]
    # 0.05 ohm a square over 3 um is 1/60 ohm an um; 4 cuts of via3 and of via2 and 2 squares of metal2
    assert vdd.strap == pytest.approx(0.05 / 3)
    stack = 2.0 / 4 + 2.0 / 4 + 2 * 0.125
    assert dict((group, ohms) for _, group, ohms in vdd.stacks) == pytest.approx(
        {"s0": stack, "s1": stack, "s2": stack, "bias": 2.0})
    # 90 um of strap, 1.5 ohm, to the farthest stack
    assert wiring.farthest("vdd") == ("s2", pytest.approx(1.5 + 1.25))
    # a stub of 1 um over 10 um wide adds 0.005 ohm
    assert wiring.farthest("vss") == ("s2", pytest.approx(1.5 + 2.0 + 0.005))


def test_gate_finger_is_its_contacts_necks_and_a_share_of_its_poly():
    wiring = wiring_good()
    # 5 / 0.3 um is 16.7 squares: a third of it behind one contact and a neck of one square at one end
    assert wiring.gates[("nfet", 5.0, 0.3)] == pytest.approx(160 + 48 + 48 * 5 / 0.3 / 3)
    # both ends: the contacts and necks in parallel and a twelfth of the poly
    assert wiring.gates[("pfet", 5.0, 0.15)] == pytest.approx((160 + 48) / 2 + 48 * 5 / 0.15 / 12)


def test_ring_branch_is_its_squares_and_its_cuts_in_parallel():
    nodes = wiring_good().nodes
    assert sorted(nodes) == ["s0", "s1", "s2"]
    # 100 squares of metal2 and two single via2 cuts
    assert nodes["s0"].branches["next"] == pytest.approx(100 * 0.125 + 2.0 + 2.0)
    # the same track with two cuts at each end
    assert nodes["s1"].branches["next"] == pytest.approx(100 * 0.125 + 1.0 + 1.0)
    # 10 squares of metal3, two via3 cuts and 200 squares of metal4
    assert nodes["s2"].branches["next"] == pytest.approx(10 * 0.05 + 1.0 + 200 * 0.05)
    assert nodes["s0"].branches["pgate"] == pytest.approx(4 * 0.125 + 4.0 / 2)
    assert nodes["s0"].branches["bank"] == pytest.approx(20 * 0.05 + 2.0)
    assert nodes["s2"].branches["port"] == pytest.approx(10 * 0.125 + 2.0)
    assert "port" not in nodes["s0"].branches
    assert nodes["s0"].loads == {"pgate": ("pfet", 1), "ngate": ("nfet", 1)}


def test_ring_node_figures_take_the_costliest_branches():
    node = wiring_good().nodes["s0"]
    # next 16.5 with the nfet's 5 ohm branch against the pfet's 2.5
    assert node.gate() == pytest.approx(16.5 + 8 * 0.125 + 4.0)
    # the nfet's drain, 8 squares and one via1 cut, against the pfet's 4 squares and two via2 cuts
    assert node.drain() == pytest.approx(8 * 0.125 + 4.0)
    swapped = wiring_good({"wire s0 ngate metal1 0.250 2.000": "wire s0 ngate metal1 0.250 0.500",
                           "wire s0 pgate metal1 0.250 1.000": "wire s0 pgate metal1 0.250 20.000"}).nodes["s0"]
    assert swapped.gate() == pytest.approx(16.5 + 80 * 0.125 + 2.0)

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
GATE = "gate mp pfet 5 0.15 1 0.15\n"
RING = ("wire s0 pdrain metal2 0.3 1\ncut s0 pdrain via2 1\nwire s0 ndrain metal2 0.3 1\ncut s0 ndrain via2 1\n"
        "wire s0 bank metal3 0.4 1\nwire s0 next metal2 0.3 10\ncut s0 next via2 1\n"
        "wire s0 pgate metal1 0.25 1\nload s0 pgate pfet 2\n")
SHORT = GOOD_RAILS + GATE + RING


def test_the_short_table_reads():
    wiring = ring.read_wiring(SHORT, KIT)
    assert wiring.nodes["s0"].branches["next"] == pytest.approx(100 / 3 * 0.125 + 2.0)


@pytest.mark.parametrize("text", [
    (CASES / "vco_wiring_garbled.txt").read_text(),
    SHORT.replace("metal4", "metal9"),
    GOOD_RAILS + RING,
    GOOD_RAILS + GATE,
    SHORT.replace("stack vss s0 30 2 0 10 1\n", ""),
    SHORT.replace("strap vdd metal4 3.0", "strap vdd metal4 0"),
    SHORT.replace("30 4 0.6", "30 2.5 0.6"),
    SHORT.replace("5 0.15 1 0.15", "5 0.15 3 0.15"),
    SHORT.replace("5 0.15 1 0.15", "5 0.15 1 -0.15"),
    SHORT.replace("5 0.15 1 0.15", "5 0.15 1"),              # a gate row without its neck
    SHORT.replace("pfet 5", "jfet 5"),
    SHORT.replace("wire s0 bank metal3 0.4 1\n", ""),        # a ring node without its bank
    SHORT.replace("load s0 pgate pfet 2\n", ""),             # a gate branch that ends nowhere
    SHORT + "load s0 ngate nfet 2\n",                        # fingers at the end of no wiring
    SHORT + "load s0 pgate pfet 2\n",
    SHORT.replace("load s0 pgate", "load s0 next"),
    SHORT.replace("wire s0 bank metal3", "wire s0 bank metal7"),
    SHORT.replace("wire s0 bank metal3 0.4", "wire s0 bank metal3 0"),
    SHORT.replace("wire s0 bank metal3 0.4 1", "wire s0 bank metal3 0.4 -1"),
    SHORT.replace("cut s0 next via2 1", "cut s0 next via2 1.5"),
    SHORT.replace("cut s0 next via2 1", "cut s0 next via2 0"),
    SHORT.replace("cut s0 next via2", "cut s0 next via9"),
    SHORT.replace("wire s0 next", "wire s0 nxt"),
    SHORT.replace("wire s0 next", "wire x0 next"),
    SHORT.replace("cut s0 next via2 1", "cut s0 next via2 one"),
    SHORT.replace("load s0 pgate pfet 2", "load s0 pgate jfet 2"),
    "",
])
def test_a_garbled_or_short_wiring_table_fails(text):
    with pytest.raises(MeasureError):
        ring.read_wiring(text, KIT)


def test_resistance_goes_into_the_ring_cell_only():
    wiring = wiring_good()
    text = ring.with_resistance((CASES / "vco_extracted_ring.spice").read_text(), wiring)
    lines = text.split("\n")
    pfet, nfet = wiring.gates[("pfet", 5.0, 0.15)], wiring.gates[("nfet", 5.0, 0.3)]
    gates = [line.split() for line in lines if line.startswith("rgate")]
    assert [(words[1], words[2], float(words[3])) for words in gates] == [
        ("ring2_pgate", "ring2_gate0", pytest.approx(pfet, rel=1e-5)),
        ("ring2_ngate", "ring2_gate1", pytest.approx(nfet, rel=1e-5)),
        ("out_pgate", "out_gate2", pytest.approx(pfet, rel=1e-5)),
        ("out_ngate", "out_gate3", pytest.approx(nfet, rel=1e-5)),
        ("ring1_pgate", "ring1_gate4", pytest.approx(pfet, rel=1e-5)),
        ("ring1_ngate", "ring1_gate5", pytest.approx(nfet, rel=1e-5)),
    ]
    # drains, whichever side of the gate they are written on
    assert "X1 out_pdrain ring2_gate0 xs3_up vdd_s2 sky130_fd_pr__pfet_01v8" in text
    assert "X6 xs1_down out_gate3 ring1_ndrain vss_s0 sky130_fd_pr__nfet_01v8" in text
    assert "X4 xs1_down vctrl vss_s0 vss_s0 sky130_fd_pr__nfet_01v8" in text
    # a hold's gate is a band bit, and its drain and the units are the driving stage's bank
    assert "X5 xs1_sw0 band0 ring1_bank vdd_s0" in text
    assert "X9 out_bank xs3_sw1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2.4" in lines
    assert "X10 xs2_sw0 ring2_bank sky130_fd_pr__cap_mim_m3_1 l=2 w=2.4" in lines
    # capacitance stays on the rails' ports and the ring nodes' hubs
    assert "C0 out vss 5.2e-15" in lines
    assert "C1 ring1 vdd 3.1e-15" in lines
    # the strap in order of place: 12, 30, 60 and 90 um from the port, at 1/60 ohm an um
    ladder = [line.split() for line in lines if line.startswith("rstrap_vdd")]
    assert [(words[1], words[2], float(words[3])) for words in ladder] == [
        ("vdd", "vdd_tap0", pytest.approx(0.2)), ("vdd_tap0", "vdd_tap1", pytest.approx(0.3)),
        ("vdd_tap1", "vdd_tap2", pytest.approx(0.5)), ("vdd_tap2", "vdd_tap3", pytest.approx(0.5))]
    assert "rstack_vdd3 vdd_tap3 vdd_s2 1.25" in lines
    # each ring node as a tree from its hub, the gate branches from the next stage's input riser
    trees = {words[0]: (words[1], words[2], float(words[3])) for words in map(str.split, lines) if words and
             words[0].startswith("rnode_")}
    assert trees["rnode_ring1_next"] == ("ring1", "ring1_next", pytest.approx(16.5))
    assert trees["rnode_ring1_ngate"] == ("ring1_next", "ring1_ngate", pytest.approx(5.0))
    assert trees["rnode_ring2_next"] == ("ring2", "ring2_next", pytest.approx(14.5))
    assert trees["rnode_out_next"] == ("out", "out_next", pytest.approx(11.5))
    assert trees["rnode_out_bank"] == ("out", "out_bank", pytest.approx(3.0))
    assert trees["rnode_out_port"] == ("out", "out_port", pytest.approx(3.25))
    assert len(trees) == 3 * 6 + 1
    # the port moves to the end of its branch, and the buffer is left alone
    assert ".subckt vco vdd vss vctrl band3 band2 band1 band0 out_port" in lines
    assert "X0 ck in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15" in lines


def test_a_device_that_no_stack_feeds_fails():
    wiring = wiring_good({"stack vdd s2": "stack vdd s1"})
    with pytest.raises(MeasureError, match="s2"):
        ring.with_resistance((CASES / "vco_extracted_ring.spice").read_text(), wiring)


def test_a_ring_gate_the_table_does_not_know_fails():
    wiring = wiring_good({"5.000 0.300 1": "5.000 0.150 1"})
    with pytest.raises(MeasureError, match="no nfet finger"):
        ring.with_resistance((CASES / "vco_extracted_ring.spice").read_text(), wiring)


NETLIST = (CASES / "vco_extracted_ring.spice").read_text()


@pytest.mark.parametrize("netlist, change", [
    (NETLIST.replace("X10 xs2_sw0 ring2", "X10 xs1_sw0 ring2"), {}),    # s0's unit on s1's node
    (NETLIST.replace("band0 out\n", "band0\n"), {}),                     # a port branch for a node that is no port
    (NETLIST, {"cut s2 port via2 1\nwire s2 port metal2 0.300 3.000\n": ""}),
    (NETLIST, {"load s0 pgate pfet 1": "load s0 pgate pfet 2"}),         # fewer fingers than loads
    (NETLIST, {"load s0 ngate nfet 1": "load s0 ngate pfet 1"}),         # an nfet gate with no branch to end on
    (NETLIST.replace("X8 ring2 ring1 xs2_down", "X8 ring2 ring1 xs1_down"), {}),   # ring2 driven by two stages
    (NETLIST, {"s1 ": "s3 "}),                                           # the table's stages are not the netlist's
    (".subckt vcobuf vdd vss in ck ckout\n.ends\n", {}),
])
def test_a_netlist_that_does_not_match_the_ring_table_fails(netlist, change):
    with pytest.raises(MeasureError):
        ring.with_resistance(netlist, wiring_good(change))


# REGULATED RING DECK

class DeckCorner:
    vdd = 1.8
    name = "nokit_corner"

    def __init__(self, folder=Path(".")):
        self.folder = Path(folder)

    @staticmethod
    def preamble(title, includes=None):
        return f"lahfwd ring bench, {title}"


def test_deck_wires_the_regulator_as_the_ip_does():
    lines = ring.deck(DeckCorner, [(3, 0.5)]).split("\n")
    assert "xvreg vdd 0 en vreg pgood vreg" in lines
    assert "ren en_drive en 1000" in lines and "ven en_drive 0 {ring_supply}" in lines
    # the meter sits between the regulator's output and the ring's supply port, and vcobuf takes vreg itself
    assert any(line.startswith("vring vdd_ring vreg pwl(") for line in lines)
    assert "xvco vdd_ring 0 vctrl band3 band2 band1 band0 ring vco" in lines
    assert "xbuf vdd vreg 0 ring ck ckout vcobuf" in lines


def test_each_step_run_steps_its_own_rail():
    runs = [ring.Run(3, 0.5, 30e-9, 10e-12, supply_step=0.05), ring.Run(3, 0.5, 30e-9, 10e-12, vreg_step=0.02),
            ring.Run(3, 0.5, 30e-9, 10e-12, tone=0.02, tone_hz=5e6)]
    lines = ring.deck(DeckCorner, runs).split("\n")
    ends = [lines.index(f"wrdata ring{index}.txt v(ck) i(vring) v(vreg)") for index in range(3)]
    outer, inner, tone = lines[:ends[0]], lines[ends[0]:ends[1]], lines[ends[1]:ends[2]]
    assert "alterparam ring_step = 0.05" in outer and "alterparam ring_vreg_step = 0" in outer
    assert "alterparam ring_step = 0" in inner and "alterparam ring_vreg_step = 0.02" in inner
    assert "alterparam ring_at = 1e-08" in outer and "alterparam ring_at = 1e-08" in inner
    assert "alterparam ring_tone = 0.02" in tone and "alterparam ring_tone_hz = 5e+06" in tone
    assert "alterparam ring_at = 1" in tone and "alterparam ring_tone = 0" in outer


def test_a_step_of_another_rail_fails():
    with pytest.raises(SimulationError):
        ring.supply_frequencies(DeckCorner, 3, 0.5, 30e-9, 10e-12, 0.05, "supply", rail="vss")


# REGULATOR RIPPLE

def test_switched_capacitance_is_current_over_volts_and_frequency():
    # 1.2 mA at 1.5 V and 1.2 GHz: 0.667 pF
    assert ring.switched_capacitance(1.2e-3, 1.5, 1.2e9) == pytest.approx(0.6667e-12, rel=1e-3)


@pytest.mark.parametrize("current, volts, frequency", [(0.0, 1.5, 1e9), (1e-3, -1.5, 1e9), (1e-3, 1.5, math.nan),
                                                       (1e-3, 1.5, 0.0), ("1m", 1.5, 1e9)])
def test_garbled_ring_load_fails(current, volts, frequency):
    with pytest.raises(MeasureError):
        ring.switched_capacitance(current, volts, frequency)


def test_ripple_deck_loads_the_regulator_with_the_ring_as_it_draws():
    text = ring.ripple_deck(DeckCorner, 1.1e-3, 0.6e-12)
    lines = text.split("\n")
    assert "vdd vdd 0 dc {vdd} ac 1" in lines
    assert "xvreg vdd 0 en vreg pgood vreg" in lines
    assert "iring vreg 0 dc 1.100000e-03" in lines and "cring vreg 0 6.000000e-13" in lines
    assert not any(line.startswith("r") and " vreg 0 " in line for line in lines), "a resistor stands for the ring"
    sweeps = [line for line in lines if line.startswith("ac ")]
    assert sweeps == [f"ac lin 1 {point:g} {point:g}" for point in ring.RIPPLE_FREQUENCIES]
    assert lines.index("op") < lines.index(sweeps[0])


def test_ripple_gains_read_from_the_log(tmp_path, monkeypatch):
    gains = [0.05, 0.06, 0.08, 0.12, 0.18, 0.22, 0.2]
    log = "ripple_vreg = 1.4987\n" + "".join(f"ripple_gain{index} = {gain}\n" for index, gain in enumerate(gains))
    monkeypatch.setattr(ring.spice, "run", lambda deck, folder, name, timeout: (log, 0.0, 0.0))
    level, found = ring.ripple_gains(DeckCorner(tmp_path), 1e-3, 0.5e-12, "ripple")
    assert level == pytest.approx(1.4987)
    assert found == pytest.approx(gains)


def test_ripple_gains_fail_on_a_missing_point(tmp_path, monkeypatch):
    log = "ripple_vreg = 1.4987\n" + "".join(f"ripple_gain{index} = 0.1\n" for index in range(6))
    monkeypatch.setattr(ring.spice, "run", lambda deck, folder, name, timeout: (log, 0.0, 0.0))
    with pytest.raises(SimulationError, match="ripple_gain6"):
        ring.ripple_gains(DeckCorner(tmp_path), 1e-3, 0.5e-12, "ripple")


def test_supply_ripple_is_the_worst_gain_times_the_vreg_pushing_over_kvco():
    # 0.25 at 5 MHz times 1.6 GHz/V over 1.0 GHz/V
    gains = [0.05, 0.1, 0.2, 0.25, 0.15, 0.1, 0.05]
    worst, frequency = ring.supply_ripple(gains, 1.6e9, 1.0e9)
    assert worst == pytest.approx(0.4) and frequency == 5e6
    # negative pushing counts by magnitude
    assert ring.supply_ripple(gains, -1.6e9, 1.0e9) == (worst, frequency)


def test_supply_ripple_finds_the_worst_in_either_order():
    gains = [0.3, 0.1, 0.1, 0.1, 0.1, 0.1, 0.2]
    points = ring.RIPPLE_FREQUENCIES
    assert ring.supply_ripple(gains, 1e9, 1e9) == pytest.approx((0.3, 0.3e6))
    assert ring.supply_ripple(gains[::-1], 1e9, 1e9, points[::-1]) == pytest.approx((0.3, 0.3e6))
    assert ring.supply_ripple(gains[::-1], 1e9, 1e9) == pytest.approx((0.3, 50e6))


@pytest.mark.parametrize("gains, kvreg, kvco", [
    ([0.1] * 6, 1e9, 1e9),
    ([0.1] * 6 + [math.nan], 1e9, 1e9),
    ([0.1] * 6 + [-0.1], 1e9, 1e9),
    ([0.1] * 7, math.nan, 1e9),
    ([0.1] * 7, 1e9, -1e9),
])
def test_garbled_ripple_input_fails(gains, kvreg, kvco):
    with pytest.raises(MeasureError):
        ring.supply_ripple(gains, kvreg, kvco)


# TONE

def test_tone_runs_at_the_worst_frequency_when_it_fits():
    # 2 periods of 5 MHz and 15 ns: 415 ns at 100 s a microsecond
    assert ring.tone_frequency(5e6, 100e6) == 5e6


def test_a_tone_too_long_to_run_moves_to_the_next_listed_frequency():
    # 0.3 MHz needs 6.7 us and 1 MHz 2 us; at 70 s a microsecond 2 MHz (1.015 us) is the first to fit 120 s
    assert ring.tone_frequency(0.3e6, 70e6) == 2e6
    assert ring.tone_frequency(0.3e6, 10e6) == 0.3e6


def test_no_tone_that_fits_fails():
    with pytest.raises(MeasureError):
        ring.tone_frequency(20e6, 1e12)


@pytest.mark.parametrize("worst, cost", [(3e6, 1e6), (5e6, 0.0), (5e6, math.nan)])
def test_garbled_tone_choice_fails(worst, cost):
    with pytest.raises(MeasureError):
        ring.tone_frequency(worst, cost)


def modulated_edges(carrier, deviation, tone, stop, phase=0.3, chirp=0.0):
    """Rising edges of a ring whose frequency is carrier + deviation sin(2 pi tone t + phase) + chirp t."""
    time = np.linspace(0, stop, 400001)
    rate = carrier + deviation * np.sin(2 * math.pi * tone * time + phase) + chirp * time
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))])
    return np.interp(np.arange(1, int(cycles[-1])), cycles, time)


@pytest.mark.parametrize("deviation, tone", [(6e6, 5e6), (12e6, 5e6), (3e6, 20e6), (6e6, 50e6)])
def test_tone_modulation_known_answers(deviation, tone):
    stop = ring.tone_stop(tone)
    found = ring.tone_modulation(modulated_edges(1.2e9, deviation, tone, stop), tone)
    assert found == pytest.approx(deviation, rel=0.01)


def test_tone_modulation_ignores_a_slow_drift():
    stop = ring.tone_stop(5e6)
    found = ring.tone_modulation(modulated_edges(1.2e9, 6e6, 5e6, stop, chirp=2e6 / 400e-9), 5e6)
    assert found == pytest.approx(6e6, rel=0.01)


def test_tone_modulation_read_at_the_wrong_frequency_is_small():
    stop = ring.tone_stop(5e6)
    assert ring.tone_modulation(modulated_edges(1.2e9, 6e6, 5e6, stop), 10e6) < 0.2 * 6e6


def test_tone_modulation_fails_short_of_two_tone_periods():
    edges = modulated_edges(1.2e9, 6e6, 5e6, 300e-9)
    with pytest.raises(MeasureError, match="span less"):
        ring.tone_modulation(edges, 5e6)


@pytest.mark.parametrize("edges", [[1e-9, 3e-9, 2e-9] * 200, [1e-9, math.nan, 3e-9], []])
def test_garbled_tone_edges_fail(edges):
    with pytest.raises(MeasureError):
        ring.tone_modulation(edges, 5e6)


def test_tone_ratio_is_modulation_over_amplitude_over_kvco():
    # 6 MHz from 20 mV is 300 MHz/V, against 1 GHz/V
    assert ring.tone_ratio(6e6, 0.02, 1e9) == pytest.approx(0.3)


@pytest.mark.parametrize("modulation, amplitude, kvco", [(-1.0, 0.02, 1e9), (6e6, 0.0, 1e9), (6e6, 0.02, -1e9),
                                                         (math.nan, 0.02, 1e9)])
def test_garbled_tone_ratio_input_fails(modulation, amplitude, kvco):
    with pytest.raises(MeasureError):
        ring.tone_ratio(modulation, amplitude, kvco)


def test_a_regulator_that_has_not_started_fails():
    assert ring.started(1.47, "a run") == 1.47
    with pytest.raises(SimulationError, match="did not find the started regulator"):
        ring.started(1.08, "a run")
    with pytest.raises(SimulationError):
        ring.started(math.nan, "a run")


def ring_table(path, level, frequency=1.2e9, stop=20e-9, vdd=1.8):
    time = np.arange(0, stop, 5e-12)
    clock = vdd * (np.mod(time * frequency, 1.0) < 0.5)
    rows = [f"{moment:.6e} {value:.6e} {-1e-3:.6e} {level:.6e}" for moment, value in zip(time, clock)]
    path.write_text("time v(ck) i(vring) v(vreg)\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("level, fails", [(1.49, False), (1.08, True)])
def test_measure_runs_reads_vreg_and_fails_on_a_regulator_that_has_not_started(tmp_path, monkeypatch, level, fails):
    def run(deck, folder, name, timeout):
        ring_table(Path(folder) / "ring0.txt", level)
        return "", 0.0, 0.0
    monkeypatch.setattr(ring.spice, "run", run)
    corner = DeckCorner(tmp_path)
    if fails:
        with pytest.raises(SimulationError, match="started regulator"):
            ring.measure_runs(corner, [(0, 0.5)], "bands")
        return
    frequency, current, found = ring.measure_runs(corner, [(0, 0.5)], "bands")
    assert frequency[0] == pytest.approx(1.2e9, rel=1e-3)
    assert current[0] == pytest.approx(1e-3, rel=1e-3)
    assert found[0] == pytest.approx(level)
