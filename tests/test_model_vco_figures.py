import math

import numpy as np
import pytest

from model import vco_adapter
from rungyro.measure import MeasureError

F = 5e9


def start_wave(rate=2e9, final=0.1, first=1e-4, enable=1.5e-9, stop=10e-9):
    """A tank released at `enable` that grows at `rate` from `first` and limits at `final` (V peak)."""
    t = np.arange(0, stop, 2.5e-12)
    age = np.clip(t - enable, 0, None)
    envelope = final / np.sqrt(1 + ((final / first) ** 2 - 1) * np.exp(-2 * rate * age))
    vd = np.where(t >= enable, envelope * np.sin(2 * math.pi * F * (t - enable)), 0.0)
    return t, vd


def test_start_growth_rate_and_time():
    t, vd = start_wave()
    growth, start = vco_adapter.start_figures(t, vd, 1.5e-9, 200.0)
    assert growth == pytest.approx(2e9, rel=0.03)
    expected = math.log(((0.1 / 1e-4) ** 2 - 1) / (1 / 0.81 - 1)) / (2 * 2e9)
    assert start == pytest.approx(expected, abs=0.1e-9)
    slow, _ = vco_adapter.start_figures(*start_wave(rate=1e9, stop=16e-9), 1.5e-9, 200.0)
    assert slow == pytest.approx(1e9, rel=0.03)


def test_start_that_never_gets_there_fails():
    t, vd = start_wave(stop=3e-9)
    with pytest.raises(MeasureError):
        vco_adapter.start_figures(t, vd, 1.5e-9, 200.0)
    with pytest.raises(MeasureError):
        vco_adapter.start_figures(t, np.zeros_like(t), 1.5e-9, 200.0)


def test_decay_rate_of_an_exponential_tail():
    t = np.arange(0, 2e-9, 2.5e-12)
    vd = 0.1 * np.exp(-8e8 * t) * np.sin(2 * math.pi * F * t)
    assert vco_adapter.decay_rate(t, vd, 0.0, 2e-9) == pytest.approx(-8e8, rel=0.03)
    fast = 0.1 * np.exp(-3e9 * t) * np.sin(2 * math.pi * F * t)
    assert vco_adapter.decay_rate(t, fast, 0.0, 2e-9) == pytest.approx(-3e9, rel=0.03)


def test_trim_zero_is_linear_in_the_code():
    # the rate falls from +2e9 at 31 to -1e9 at 0: zero at 31 x 1/3
    assert vco_adapter.trim_zero(2e9, -1e9) == pytest.approx(31 / 3)
    assert vco_adapter.trim_zero(1e9, -2e9) == pytest.approx(62 / 3)
    assert vco_adapter.trim_zero(2e9, 0.0) == -0.5
    with pytest.raises(MeasureError):
        vco_adapter.trim_zero(-1e9, -2e9)


def test_q_stop_is_the_highest_code_without_growth():
    assert vco_adapter.q_stop_of(10.33) == 10
    assert vco_adapter.q_stop_of(10.0) == 10
    assert vco_adapter.q_stop_of(-0.5) == -1
