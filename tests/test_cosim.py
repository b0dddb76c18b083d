import re

import pytest

from lahfwd import cosim, spice


def test_vectors_match_the_wrapper():
    assert len(cosim.INPUTS) == 15 and len(cosim.OUTPUTS) == 23
    assert cosim.INPUTS[0] == "rst_n" and cosim.INPUTS[-2:] == ["fb", "ref_in"]
    assert cosim.INPUTS[5] == "reg_wdata7" and cosim.INPUTS[12] == "reg_wdata0"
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
    assert inputs.split()[0] == "d_rst_n" and inputs.split()[-1] == "d_ref_in"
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
