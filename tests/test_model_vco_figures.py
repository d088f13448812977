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


def test_start_after_a_burst_fits_only_the_growth():
    # a 40 mV burst just after en dies within 0.5 ns, and the tank then grows from 0.1 mV
    t, vd = start_wave(enable=2e-9, stop=12e-9)
    burst = 0.04 * np.exp(-((t - 1.8e-9) / 0.15e-9) ** 2) * np.sin(2 * math.pi * F * t)
    growth, start = vco_adapter.start_figures(t, vd + burst, 1.5e-9, 200.0)
    assert growth == pytest.approx(2e9, rel=0.05)
    expected = 0.5e-9 + math.log(((0.1 / 1e-4) ** 2 - 1) / (1 / 0.81 - 1)) / (2 * 2e9)
    assert start == pytest.approx(expected, abs=0.15e-9)


def test_start_that_never_gets_there_fails():
    t, vd = start_wave(stop=3e-9)
    with pytest.raises(MeasureError):
        vco_adapter.start_figures(t, vd, 1.5e-9, 200.0)
    with pytest.raises(MeasureError):
        vco_adapter.start_figures(t, np.zeros_like(t), 1.5e-9, 200.0)


def test_growth_zero_is_where_the_line_crosses():
    # 38 MHz a code through -14 MHz at 15: zero near 15.37
    sigma = {31: 597e6, 15: -14e6, 16: 24e6}
    slope, offset = np.polyfit([15, 16, 31], [-14e6, 24e6, 597e6], 1)
    assert vco_adapter.growth_zero(sigma) == pytest.approx(-offset / slope)
    assert 15 < vco_adapter.growth_zero(sigma) < 16
    assert vco_adapter.growth_zero({31: 2e9, 0: -1e9}) == pytest.approx(31 / 3)
    assert vco_adapter.growth_zero({0: -2e9, 31: 1e9}) == pytest.approx(62 / 3)


def test_growth_zero_fails_on_bad_rates():
    with pytest.raises(vco_adapter.AdapterError):
        vco_adapter.growth_zero({31: 1e9})
    with pytest.raises(vco_adapter.AdapterError):
        vco_adapter.growth_zero({31: -1e9, 0: 1e9})
    with pytest.raises(vco_adapter.AdapterError):
        vco_adapter.growth_zero({31: float("nan"), 0: -1e9})


def test_margin_is_the_logic_reset_value(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text("  localparam logic [2:0] TRIM_MARGIN_RESET = 3'd5;\n")
    assert vco_adapter.logic_margin(package) == 5
    package.write_text("  localparam logic [2:0] TRIM_MARGIN = 3'd5;\n")
    with pytest.raises(vco_adapter.AdapterError):
        vco_adapter.logic_margin(package)
    with pytest.raises(vco_adapter.AdapterError):
        vco_adapter.logic_margin(tmp_path / "missing.sv")
    assert vco_adapter.MARGIN == vco_adapter.logic_margin()
