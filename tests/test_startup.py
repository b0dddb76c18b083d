import numpy as np
import pytest

from lahfwd import startup
from lahfwd.measure import MeasureError

VDD = 1.8


def start(enable_at=1e-6, good_at=4e-6, stop=10e-6, edge=1e-9):
    """en and pgood as ramps of one edge from 0 to VDD at their given times."""
    time = np.linspace(0, stop, 100001)
    enable = VDD * np.clip((time - enable_at) / edge, 0, 1)
    pgood = VDD * np.clip((time - good_at) / edge, 0, 1)
    return time, enable, pgood


def test_pgood_delay_of_a_known_start():
    assert startup.pgood_delay(*start(), VDD / 2) == pytest.approx(3e-6, rel=1e-4, abs=0)
    assert startup.pgood_delay(*start(enable_at=2e-6, good_at=8.5e-6), VDD / 2) == pytest.approx(6.5e-6, rel=1e-4,
                                                                                              abs=0)


def test_pgood_high_before_en_fails():
    time, enable, pgood = start(enable_at=3e-6, good_at=1e-6)
    with pytest.raises(MeasureError):
        startup.pgood_delay(time, enable, pgood, VDD / 2)


def test_pgood_that_never_rises_or_falls_again_fails():
    time, enable, _ = start()
    with pytest.raises(MeasureError):
        startup.pgood_delay(time, enable, np.zeros_like(time), VDD / 2)
    _, _, pgood = start()
    pgood = np.where(time > 6e-6, 0.0, pgood)
    with pytest.raises(MeasureError):
        startup.pgood_delay(time, enable, pgood, VDD / 2)


def test_en_and_pgood_swapped_fail():
    time, enable, pgood = start()
    with pytest.raises(MeasureError):
        startup.pgood_delay(time, pgood, enable, VDD / 2)
