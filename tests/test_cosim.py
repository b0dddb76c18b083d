import re

import pytest

from lahfwd import cosim, measure, spice


def test_vectors_match_the_wrapper():
    assert len(cosim.INPUTS) == 16 and len(cosim.OUTPUTS) == 23
    assert cosim.INPUTS[:2] == ["pgood", "rst_n"] and cosim.INPUTS[-2:] == ["fb", "ref_in"]
    assert cosim.INPUTS[6] == "reg_wdata7" and cosim.INPUTS[13] == "reg_wdata0"
    assert cosim.OUTPUTS[0] == "band3" and cosim.OUTPUTS[-3:] == ["lock", "lor", "cal_fail"]
    assert cosim.OUTPUTS.index("gate_en") == 22 - 3


def test_writes_keep_idle_edges_and_refuse_values_off_the_port():
    assert cosim.writes([None, (2, 0x24)]) == [(0, 0, 0), (1, 2, 0x24)]
    with pytest.raises(ValueError):
        cosim.writes([(8, 0)])
    with pytest.raises(ValueError):
        cosim.writes([(1, 256)])


def _levels(lines, name):
    line = next(line for line in lines if line.startswith(f"v{name} "))
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_register_sources_set_each_bit_at_its_change():
    lines = cosim.register_sources(cosim.writes([None, (2, 0x24), (0, 0x0d)]), [1e-9, 6e-9, 11e-9], 1.8)
    we = _levels(lines, "reg_we")
    assert we[1:] == [(6e-9, 0.0), (6.1e-9, 1.8)]
    addr1 = _levels(lines, "reg_addr1")
    assert addr1[1:] == [(6e-9, 0.0), (6.1e-9, 1.8), (11e-9, 1.8), (11.1e-9, 0.0)]
    bit0 = _levels(lines, "reg_wdata0")
    assert bit0[1:] == [(11e-9, 0.0), (11.1e-9, 1.8)]
    bit2 = _levels(lines, "reg_wdata2")
    assert bit2[1:] == [(6e-9, 0.0), (6.1e-9, 1.8)]
    assert _levels(lines, "reg_wdata7") == [(0.0, 0.0)]


def test_register_sources_need_a_time_for_each_level():
    with pytest.raises(ValueError):
        cosim.register_sources(cosim.writes([None, None]), [1e-9], 1.8)


def test_instance_lists_the_vectors_most_significant_first():
    lines = cosim.instance("/tmp/logic.so", 1.8, ["pre", "band0"], 1e-9)
    node_list = next(line for line in lines if line.startswith("alogic "))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", node_list)
    assert inputs.split()[:2] == ["d_pgood", "d_rst_n"] and inputs.split()[-1] == "d_ref_in"
    assert outputs.split()[0] == "d_band3" and outputs.split()[-1] == "d_cal_fail"
    bridge = next(line for line in lines if line.startswith("alogic_out "))
    assert bridge.index("d_band0") < bridge.index("d_pre")
    assert any(line.startswith("rpre_cell pre_cell pre ") for line in lines)
    assert not any(line.startswith("rlock_cell") for line in lines)


def test_instance_holds_the_idle_outputs_until_the_logic_drives_them():
    lines = cosim.instance("/tmp/logic.so", 1.8, ["pre", "band0", "bias_en"], 1e-9, idle_until=20e-9)
    bridge = next(line for line in lines if line.startswith("alogic_out "))
    assert "pre_logic" in bridge and "bias_en_logic" in bridge and "band0_cell" in bridge
    assert "bpre_idle pre_cell 0 V = max(v(pre_logic), v(idle_hold))" in lines
    assert not any(line.startswith("bband0_idle") for line in lines)
    hold = next(line for line in lines if line.startswith("vidle_hold "))
    assert "2.000000e-08 1.8000" in hold and hold.endswith("2.010000e-08 0)")
    assert any(line.startswith("rbias_en_cell bias_en_cell bias_en ") for line in lines)


def test_instance_without_a_hold_bridges_straight_to_the_cells():
    lines = cosim.instance("/tmp/logic.so", 1.8, ["pre"], 1e-9)
    assert not any("idle" in line for line in lines)


def test_idle_hold_must_end_after_the_reset_release():
    with pytest.raises(ValueError):
        cosim.instance("/tmp/logic.so", 1.8, ["pre"], 1e-9, idle_until=0.5e-9)


def test_build_fails_without_the_wrapper(tmp_path):
    with pytest.raises(spice.SimulationError, match="does not exist"):
        cosim.build(tmp_path, tmp_path / "missing.v")


def test_build_fails_without_a_source_list(tmp_path):
    wrapper = tmp_path / "top.v"
    wrapper.write_text("module top; endmodule\n")
    with pytest.raises(spice.SimulationError, match="sources.f"):
        cosim.build(tmp_path / "out", wrapper)


def test_the_wrapper_ports_follow_the_input_order():
    # Each port of lahfwd_ctrl takes the bits of `in` that INPUTS names, most significant first.
    text = cosim.WRAPPER.read_text()
    width = int(re.search(r"input\s+wire\s+\[(\d+):0\]\s+in\b", text).group(1)) + 1
    assert width == len(cosim.INPUTS)
    ports = {"clk_ref_i": ["ref_in"], "clk_fb_i": ["fb"], "rst_ni": ["rst_n"], "pgood_i": ["pgood"],
             "reg_we_i": ["reg_we"], "reg_addr_i": [f"reg_addr{bit}" for bit in (2, 1, 0)],
             "reg_wdata_i": [f"reg_wdata{bit}" for bit in range(7, -1, -1)]}
    for port, names in ports.items():
        high, low = re.search(rf"\.{port}\s*\(in\[(\d+)(?::(\d+))?\]\)", text).groups()
        bits = range(int(high), int(low if low is not None else high) - 1, -1)
        assert [cosim.INPUTS[width - 1 - bit] for bit in bits] == names, port


# A RUN THROUGH D_COSIM

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return cosim.build(tmp_path_factory.mktemp("cosim"))


def band_fall(library, folder, pgood_rise):
    """Time (s) at which band3 falls after manual codes with band 3 and start, pgood rising at pgood_rise."""
    period = 20e-9
    sequence = [None] * 4 + [(cosim.OVERRIDES, 3), (cosim.CONTROL, cosim.MANUAL | cosim.START)] + [None] * 150
    changes = [period * index for index in range(len(sequence))]
    lines = [
        "lahfwd d_cosim wrapper, pgood order",
        f"vref ref_in 0 pulse(0 1.8 {period / 2:.3e} 100p 100p {period / 2 - 100e-12:.4e} {period:.3e})",
        "vfb fb 0 0",
        f"vpgood pgood 0 pwl(0 0 {pgood_rise:.6e} 0 {pgood_rise + 100e-12:.6e} 1.8)",
        *cosim.register_sources(cosim.writes(sequence), changes, 1.8),
        *cosim.instance(library, 1.8, ["band3"], 1e-9),
        "cband3 band3 0 10f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 100p {period * len(sequence):.6e}",
        "wrdata band.txt v(band3)",
        ".endc",
        ".end",
        "",
    ]
    spice.run("\n".join(lines), folder, "band", timeout=120)
    table = spice.read_table(folder / "band.txt", ["v(band3)"])
    falls = measure.crossings(table["time"], table["v(band3)"], 0.9, "fall")
    return float(falls[-1]) if falls.size else None


def test_manual_codes_wait_in_bias_for_pgood_on_the_top_input(library, tmp_path):
    # pgood high from the start: BIAS ends after its 32 cycles, about 0.8 us in.
    early = band_fall(library, tmp_path, 0.0)
    assert early is not None and 0.6e-6 < early < 1.0e-6

    # pgood at 2 us: BIAS ends two to four reference edges later.
    late = band_fall(library, tmp_path, 2e-6)
    assert late is not None and 2.02e-6 < late < 2.09e-6
