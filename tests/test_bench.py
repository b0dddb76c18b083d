import pytest

from lahfwd import bench, spice


def test_a_header_with_mismatch_on_is_a_sample():
    assert bench.mismatch("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not bench.mismatch("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    assert not bench.mismatch("* a header of no mismatch switch\n.temp 27\n")


def test_a_garbled_mismatch_switch_fails():
    with pytest.raises(spice.SimulationError):
        bench.mismatch(".param MC_MM_SWITCH=maybe\n")
