import math

import numpy as np
import pytest

from model import compare

TREF = 4e-9


def damped(step=-100e-12, tau=60e-9, period=200e-9, offset=3e-12, cycles=150):
    """A second-order phase response sampled at each reference edge."""
    t = np.arange(cycles) * TREF
    e = offset + step * np.exp(-t / tau) * np.cos(2 * math.pi * t / period)
    return t, e


def test_overshoot_is_the_opposite_swing_from_the_settled_value():
    t, e = damped()
    # exp(-t/tau) cos(w t) peaks again where tan(w t) = -1/(w tau)
    w, tau = 2 * math.pi / 200e-9, 60e-9
    peak = (math.pi - math.atan(1 / (w * tau))) / w
    expected = 100e-12 * math.exp(-peak / tau) * abs(math.cos(w * peak))
    assert compare.overshoot(t, e) == pytest.approx(expected, rel=0.01)
    assert compare.final_value(t, e) == pytest.approx(3e-12, abs=0.01e-12)


def test_overshoot_sign_follows_the_step():
    t, e = damped(step=+100e-12)
    t2, e2 = damped(step=-100e-12)
    assert compare.overshoot(t, e) == pytest.approx(compare.overshoot(t2, e2), rel=1e-9)
    # a monotonic approach has no overshoot
    mono = 3e-12 - 100e-12 * np.exp(-t / 30e-9)
    assert compare.overshoot(t, mono) == pytest.approx(0.0, abs=1e-15)


def first_edge_after(threshold):
    """Time of the first reference edge later than `threshold` (s)."""
    return (math.floor(threshold / TREF) + 1) * TREF


def test_settling_time_of_an_exponential():
    t = np.arange(200) * TREF
    e = -100e-12 * np.exp(-t / 40e-9)
    # within 20 ps after 40 ln 5 = 64.4 ns; 8 errors drifting by less than
    # 1 ps need 100 exp(-t/40) (1 - exp(-7 x 4/40)) < 1, t > 40 ln(50.3) = 156.8 ns
    assert compare.settling_time(t, e) == pytest.approx(160e-9, abs=TREF / 2)
    slow = -100e-12 * np.exp(-t / 80e-9)
    expected = first_edge_after(80e-9 * math.log(100 * (1 - math.exp(-28 / 80))))
    assert expected == pytest.approx(272e-9)
    assert compare.settling_time(t, slow) == pytest.approx(expected, abs=TREF / 2)


def test_settling_time_of_a_slow_ramp_is_set_by_the_band():
    # 0.1 ps a cycle drifts 0.7 ps over 8 errors, so only the 20 ps band
    # counts: the error is below -20 ps up to edge 50 (-20.05 ps)
    t = np.arange(300) * TREF
    e = np.minimum(0.0, -25.05e-12 + 0.1e-12 * np.arange(300))
    assert compare.settling_time(t, e) == pytest.approx(51 * TREF, abs=TREF / 2)


def test_settling_in_the_last_window_counts():
    # a jump to the final value at the first edge of the last 8
    t = np.arange(40) * TREF
    e = np.where(np.arange(40) < 32, -50e-12, 2e-12)
    assert compare.settling_time(t, e) == pytest.approx(32 * TREF, abs=TREF / 2)
    assert compare.final_value(t, e) == pytest.approx(2e-12, abs=1e-18)


def test_the_settled_value_is_the_mean_of_the_last_eight_errors():
    # the ninth error from the end lies 5 ps off and takes no part
    t = np.arange(30) * TREF
    e = np.full(30, 3e-12)
    e[-8:] += np.linspace(0.0, 0.9e-12, 8)
    e[-9] = 8e-12
    assert compare.final_value(t, e) == pytest.approx(3.45e-12, abs=1e-18)


def test_a_trace_needs_sixteen_edges():
    t = np.arange(16) * TREF
    e = np.where(np.arange(16) < 8, -50e-12, 0.0)
    assert compare.settling_time(t, e) == pytest.approx(8 * TREF, abs=TREF / 2)
    with pytest.raises(compare.CompareError):
        compare.settling_time(t[1:], e[1:])


def test_a_flat_overshoot_inside_the_band_is_not_settled():
    t = np.arange(120) * TREF
    # from -100 ps up to a 15 ps plateau held 10 cycles, then a slow fall to zero
    e = np.where(t < 40e-9, -100e-12 + 115e-12 * t / 40e-9, 15e-12)
    tail = t >= 80e-9
    e[tail] = 15e-12 * np.exp(-(t[tail] - 80e-9) / 60e-9)
    settled = compare.settling_time(t, e)
    assert settled > 80e-9
    # 15 exp(-t/60) (1 - exp(-28/60)) < 1 ps from t = 60 ln(5.59) = 103 ns after the fall starts
    expected = first_edge_after(80e-9 + 60e-9 * math.log(15 * (1 - math.exp(-28 / 60))))
    assert expected == pytest.approx(184e-9)
    assert settled == pytest.approx(expected, abs=TREF / 2)


def test_comparison_figures_in_both_orders():
    fast, slow = damped(tau=50e-9), damped(tau=70e-9)
    ab = compare.comparison(fast, slow)
    ba = compare.comparison(slow, fast)
    over_fast, over_slow = compare.overshoot(*fast), compare.overshoot(*slow)
    assert ab["peak_error_pct"] == pytest.approx(100 * abs(over_fast - over_slow) / over_slow)
    assert ba["peak_error_pct"] == pytest.approx(100 * abs(over_fast - over_slow) / over_fast)
    assert ab["settle_error_pct"] > 0
    same = compare.comparison(fast, fast)
    assert same["peak_error_pct"] == 0 and same["settle_error_pct"] == 0


def test_unsettled_or_garbled_traces_fail():
    t, e = damped()
    with pytest.raises(compare.CompareError):
        compare.final_value(t, e + 0.5e-12 * t / TREF)
    with pytest.raises(compare.CompareError):
        compare.overshoot(t[:10], e[:10])
    with pytest.raises(compare.CompareError):
        compare.overshoot(t, np.where(t > 40e-9, np.nan, e))
    with pytest.raises(compare.CompareError):
        compare.overshoot(t[::-1], e)
    with pytest.raises(compare.CompareError):
        compare.overshoot(t, e[:-1])
    with pytest.raises(compare.CompareError):
        compare.comparison(damped(step=100e-12), damped(step=-100e-12))
    flat = (t, np.full_like(t, 3e-12))
    with pytest.raises(compare.CompareError):
        compare.comparison(flat, damped())
