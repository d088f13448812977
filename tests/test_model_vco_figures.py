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


def restart_wave(first_peak=0.12, rate=6e8, final=0.08, enable=10e-9, stop=40e-9):
    """A tank restarted at `enable`: its old swing dies in 1 ns, then it grows from 1 mV."""
    t = np.arange(0, stop, 2.5e-12)
    age = np.clip(t - enable - 1e-9, 0, None)
    grown = final / np.sqrt(1 + ((final / 1e-3) ** 2 - 1) * np.exp(-2 * rate * age))
    old = first_peak * np.clip(1 - (t - enable) / 1e-9, 0, 1)
    envelope = np.where(t < enable + 1e-9, np.where(t < enable, first_peak, old), grown)
    return t, envelope * np.sin(2 * math.pi * F * t)


def test_restart_time_is_the_last_rise_through_ninety_percent():
    t, vd = restart_wave()
    expected = 1e-9 + math.log(((0.08 / 1e-3) ** 2 - 1) / (1 / 0.81 - 1)) / (2 * 6e8)
    # the old swing above 90 % just after en does not count as the start
    assert vco_adapter.restart_time(t, vd, 10e-9, 160.0) == pytest.approx(expected, abs=0.15e-9)
    faster = vco_adapter.restart_time(*restart_wave(rate=1.2e9), 10e-9, 160.0)
    assert faster == pytest.approx(1e-9 + (expected - 1e-9) / 2, abs=0.15e-9)
    # an offset of 15 % of the swing in vd moves the half-cycle peaks but not the start
    t, vd = restart_wave()
    offset = vco_adapter.restart_time(t, vd + 0.15 * 0.08 * (t > 11e-9), 10e-9, 160.0)
    assert offset == pytest.approx(expected, abs=0.15e-9)


def test_restart_that_never_settles_fails():
    t, vd = restart_wave(stop=14e-9)
    with pytest.raises(MeasureError):
        vco_adapter.restart_time(t, vd, 10e-9, 160.0)
    with pytest.raises(MeasureError):
        vco_adapter.restart_time(t, np.zeros_like(t), 10e-9, 160.0)
