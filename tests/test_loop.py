import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop", ROOT / "benches/loop/loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


@pytest.mark.parametrize("gain, code", [(700e6, 3), (1400e6, 0), (350e6, 7), (500e6, 6)])
def test_pump_code_follows_the_oscillator_gain(gain, code):
    assert loop.pump_code(gain, 1.8) == code


def test_pump_code_scales_with_supply():
    assert loop.pump_code(560e6, 1.8) != loop.pump_code(560e6, 1.8 * 2)


def test_stand_ins_replace_only_the_named_cells():
    text = ".subckt vco a b\nm1 a b\n.ends\n.subckt presc c d\nm2 c d\n.ends\n"
    kept = loop._without(text, ("vco",))
    assert ".subckt presc" in kept and "m2" in kept
    assert ".subckt vco" not in kept and "m1" not in kept


def test_bits_are_least_significant_first():
    assert loop._bits("band", 6, 4) == {"band0": 0, "band1": 1, "band2": 1, "band3": 0}
