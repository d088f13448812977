import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cp_mismatch as cm  # noqa: E402
from rungyro.measure import MeasureError  # noqa: E402

TREF = 4e-9


def pulse(t, start, width, amplitude, rise=2e-12):
    """A trapezoid pulse with rise and fall times of `rise`."""
    up = np.clip((t - start) / rise, 0, 1)
    down = np.clip((t - start - width) / rise, 0, 1)
    return amplitude * (up - down)


def grid(stop=12e-9, step=0.5e-12):
    return np.arange(0, stop, step)


# charge over one period

def test_charge_of_a_pulse_is_its_area():
    t = grid()
    i = pulse(t, 5.013e-9, 60e-12, 10e-6)
    # the trapezoid's area is amplitude x width whatever the rise time
    assert cm.charge(t, i, 4e-9, TREF) == pytest.approx(10e-6 * 60e-12, rel=1e-3)


def test_charge_keeps_the_sign_and_adds_a_steady_current():
    t = grid()
    i = pulse(t, 5.0e-9, 40e-12, -5e-6) + 2e-9
    assert cm.charge(t, i, 4e-9, TREF) == pytest.approx(-5e-6 * 40e-12 + 2e-9 * TREF, rel=1e-3)


def test_charge_counts_only_its_own_period():
    t = grid()
    i = pulse(t, 1.0e-9, 60e-12, 10e-6) + pulse(t, 5.0e-9, 30e-12, 10e-6)
    assert cm.charge(t, i, 4e-9, TREF) == pytest.approx(10e-6 * 30e-12, rel=1e-3)


@pytest.mark.parametrize("t, x, start", [
    ([], [], 0.0),
    ([0.0, 1e-9], [0.0], 0.0),
    ([0.0, 1e-9, 1e-9, 5e-9], [0, 0, 0, 0], 0.0),
    ([0.0, 2e-9, 5e-9], [0.0, float("nan"), 0.0], 0.0),
    ([0.0, 2e-9, 5e-9], [0.0, 0.0, 0.0], 2e-9),
])
def test_charge_refuses_garbled_or_short_traces(t, x, start):
    with pytest.raises(MeasureError):
        cm.charge(t, x, start, TREF)


# fundamental

def test_fundamental_of_a_sine_has_its_amplitude_and_phase():
    t = grid()
    x = 3e-6 * np.cos(2 * np.pi * (t - 4e-9) / TREF + 0.3)
    f = cm.fundamental(t, x, 4e-9, TREF)
    assert abs(f) == pytest.approx(3e-6, rel=1e-4)
    assert np.angle(f) == pytest.approx(0.3, abs=1e-3)


def test_fundamental_of_a_narrow_pulse_is_twice_its_charge_times_fref():
    t = grid()
    x = pulse(t, 5e-9, 20e-12, 10e-6)
    assert abs(cm.fundamental(t, x, 4e-9, TREF)) == pytest.approx(2 * 10e-6 * 20e-12 / TREF, rel=2e-3)


def test_fundamental_ignores_a_steady_value():
    t = grid()
    x = 0.45 + 1e-3 * np.sin(2 * np.pi * t / TREF)
    assert abs(cm.fundamental(t, x, 4e-9, TREF)) == pytest.approx(1e-3, rel=1e-4)


# the zero of the charge

def test_zero_charge_shift_lies_where_fb_must_lag():
    # DN-rich cycle: fb must lag by 5/3 ps for zero charge, gain 12 uA
    offset, slope = cm.zero_charge_shift(-0.02e-15, 0.04e-15, 5e-12)
    assert slope == pytest.approx(12e-6, rel=1e-9)
    assert offset == pytest.approx(5e-12 / 3, rel=1e-9)


def test_zero_charge_shift_lies_where_fb_must_lead():
    offset, _ = cm.zero_charge_shift(0.02e-15, 0.08e-15, 5e-12)
    assert offset == pytest.approx(-5e-12 / 3, rel=1e-9)


@pytest.mark.parametrize("q0, q1, shift", [
    (0.02e-15, -0.04e-15, 5e-12),
    (0.02e-15, 0.02e-15, 5e-12),
    (0.02e-15, 0.04e-15, 0.0),
    (float("nan"), 0.04e-15, 5e-12),
])
def test_zero_charge_shift_refuses_a_charge_that_does_not_rise(q0, q1, shift):
    with pytest.raises(MeasureError):
        cm.zero_charge_shift(q0, q1, shift)


# spur

def test_spur_of_a_known_ripple():
    kvco = 0.58 * 5e9
    ripple = 0.01 * 2 * 250e6 / kvco
    assert cm.spur_dbc(ripple, kvco, 250e6) == pytest.approx(-40.0, abs=1e-9)
    assert cm.spur_dbc(2 * ripple, kvco, 250e6) == pytest.approx(-40.0 + 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("ripple", [0.0, -1e-6, float("nan"), float("inf")])
def test_spur_refuses_an_unusable_ripple(ripple):
    with pytest.raises(MeasureError):
        cm.spur_dbc(ripple, 2.9e9, 250e6)


# one seed from its pump current

RESET = 50e-12
Z = 3.1e3


def pump_cycles(i_up, i_dn, shifts, leak=0.0, rise=1e-12, step=0.25e-12):
    """(i_outp - i_outn)/2 of a pump whose fb edge comes shifts[k] after the k-th reference edge.

    UP runs from the reference edge and DN from the fb edge, and both end
    RESET after the later edge. A steady leak flows all the time. For fb
    late the net charge is i_up (RESET + s) - i_dn RESET + leak Tref.
    """
    t = np.arange(0, cm.FIRST_EDGE + len(shifts) * TREF, step)
    current = np.full_like(t, leak)
    for k, shift in enumerate(shifts):
        ref = cm.FIRST_EDGE + k * TREF
        end = ref + max(shift, 0.0) + RESET
        current += pulse(t, ref, end - ref, i_up, rise) - pulse(t, ref + shift, end - ref - shift, i_dn, rise)
    return t, current


# A DN-rich pump settles with fb late. A leak keeps the charge linear in the
# shift on both sides of zero, so fb may lead as well; a pump whose sides
# differ has another slope once fb leads, which two late shifts cannot see.
@pytest.mark.parametrize("i_dn, leak, offset", [(10.5e-6, 0.0, 2.5e-12), (10e-6, 5e-9, -2e-12),
                                                (10e-6, -5e-9, 2e-12)])
def test_a_seed_settles_at_its_zero_charge_shift(i_dn, leak, offset):
    t, current = pump_cycles(10e-6, i_dn, [0.0] * (cm.CYCLES - 1) + [cm.SHIFT], leak)
    found = cm.seed_figures(t, current, Z, 2.9e9)
    assert found["offset"] == pytest.approx(offset, abs=0.01e-12)
    assert found["gain"] == pytest.approx(10e-6, rel=1e-3)
    assert found["q0"] == pytest.approx((10e-6 - i_dn) * RESET + leak * TREF, rel=1e-3)
    # the ripple is the one at the locked shift, far from the one with fb on the reference edge
    t_lock, at_lock = pump_cycles(10e-6, i_dn, [offset], leak)
    locked = abs(cm.fundamental(t_lock, at_lock, cm.window_start(0), TREF))
    start = abs(cm.fundamental(t, current, cm.window_start(cm.CYCLES - 2), TREF))
    assert max(start, locked) > 5 * min(start, locked)
    assert found["ripple"] == pytest.approx(Z * locked, rel=0.1)
    assert found["spur"] == pytest.approx(cm.spur_dbc(Z * locked, 2.9e9, 250e6), abs=1.0)


def test_a_seed_with_up_and_dn_swapped_fails():
    t, current = pump_cycles(10e-6, 10.5e-6, [0.0] * (cm.CYCLES - 1) + [cm.SHIFT])
    with pytest.raises(MeasureError):
        cm.seed_figures(t, -current, Z, 2.9e9)


def test_a_seed_with_a_short_or_garbled_current_fails():
    t, current = pump_cycles(10e-6, 10.5e-6, [0.0] * (cm.CYCLES - 1) + [cm.SHIFT])
    short = t < cm.window_start(cm.CYCLES - 1) + TREF / 2
    with pytest.raises(MeasureError):
        cm.seed_figures(t[short], current[short], Z, 2.9e9)
    garbled = current.copy()
    garbled[len(garbled) // 2] = float("nan")
    with pytest.raises(MeasureError):
        cm.seed_figures(t, garbled, Z, 2.9e9)


# worst seed

def test_worst_offset_is_the_largest_magnitude_in_either_order():
    values = {1: 3.0, 2: -7.0, 3: 5.0}
    assert cm.worst(values) == (2, -7.0)
    assert cm.worst(dict(reversed(list(values.items())))) == (2, -7.0)


def test_worst_spur_is_the_highest_in_either_order():
    values = {4: -80.0, 9: -45.0, 17: -60.0}
    assert cm.worst(values, key=lambda v: v) == (9, -45.0)
    assert cm.worst(dict(reversed(list(values.items()))), key=lambda v: v) == (9, -45.0)


def test_worst_of_equal_values_is_the_lowest_seed():
    assert cm.worst({5: 2.0, 3: -2.0}) == (3, -2.0)


@pytest.mark.parametrize("values", [{}, {1: float("nan")}, {1: "2.0"}, {1: None}])
def test_worst_refuses_missing_or_garbled_values(values):
    with pytest.raises(MeasureError):
        cm.worst(values)


# mismatch in the netlist

CELL = """* test cell
.subckt t vdd vss a y
N1 y a vss vss nmos_lvt nfin=1
N2 y a vdd vdd pmos_lvt nfin=4     $ four fins
R1 y a 1k
.ends t
"""


def test_mismatch_scales_as_one_over_root_nfin_in_line_order():
    text, shifts = cm.with_mismatch(CELL, np.random.default_rng(7), 0.02)
    draws = np.random.default_rng(7).standard_normal(2)
    assert [name for name, _ in shifts] == ["N1", "N2"]
    assert shifts[0][1] == pytest.approx(0.02 * draws[0], rel=1e-9)
    assert shifts[1][1] == pytest.approx(0.02 / 2 * draws[1], rel=1e-9)
    lines = text.splitlines()
    assert lines[2].endswith(f"delvtrand={shifts[0][1]:.6e}")
    assert f"nfin=4 delvtrand={shifts[1][1]:.6e} $" in lines[3] and lines[3].endswith("four fins")
    assert lines[4] == "R1 y a 1k"


def test_mismatch_refuses_a_cell_without_devices_or_with_its_own():
    with pytest.raises(MeasureError):
        cm.with_mismatch("* empty\n.subckt t a\nR1 a 0 1k\n.ends t\n", np.random.default_rng(1), 0.02)
    with pytest.raises(MeasureError):
        cm.with_mismatch("N1 y a 0 0 nmos_lvt nfin=1 delvtrand=0.01\n", np.random.default_rng(1), 0.02)


def test_cell_files_come_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    lines = [f'.include "{tmp_path / c}.sp"' for c in ("bias", "cp", "filter", "pfd")]
    netlist.write_text("* cells\n" + "\n".join(lines) + "\n")
    files = cm.cell_files(netlist)
    assert files["pfd"] == tmp_path / "pfd.sp"
    netlist.write_text("* cells\n" + "\n".join(lines[:3]) + "\n")
    with pytest.raises(FileNotFoundError):
        cm.cell_files(netlist)


def test_clock_edges_follow_their_shifts():
    points = cm.edge_pwl(0.7, [0.0, 0.0, 5e-12])
    rises = [t for (t, v), (_, v_next) in zip(points, points[1:]) if v == 0 and v_next == 0.7]
    assert rises == pytest.approx([1e-9, 5e-9, 9e-9 + 5e-12], abs=1e-18)
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))


# Kvco from the oscillator

def test_kvco_is_the_slope_where_f_reaches_5_ghz():
    line = [(v, 4.71e9 + 2.9e9 * v) for v in (0.0, 0.05, 0.1, 0.15)]
    assert cm.kvco_at(line, 5e9) == pytest.approx(2.9e9, rel=1e-6)
    steep = [(v, 4.42e9 + 5.8e9 * v) for v in (0.0, 0.05, 0.1, 0.15)]
    assert cm.kvco_at(steep, 5e9) == pytest.approx(5.8e9, rel=1e-6)


def test_kvco_follows_a_flattening_curve():
    # f = 4.6e9 + 6e9 v - 20e9 v^2 reaches 5 GHz at v = 0.1, where the slope is 2e9
    curve = [(v, 4.6e9 + 6e9 * v - 20e9 * v * v) for v in (-0.05, 0.0, 0.05, 0.1, 0.13)]
    assert cm.kvco_at(curve, 5e9) == pytest.approx(2e9, rel=1e-4)


@pytest.mark.parametrize("curve", [[], [(0.0, 4.0e9), (0.1, 4.1e9)], [(0.0, 5.2e9), (0.1, 4.9e9)],
                                   [(0.0, 4.9e9), (0.0, 5.1e9)], [(0.0, 4.9e9), (0.1, float("nan"))]])
def test_kvco_refuses_a_curve_that_misses_5_ghz_falls_or_is_garbled(curve):
    with pytest.raises(MeasureError):
        cm.kvco_at(curve, 5e9)


def test_measured_kvco_takes_the_vco_benchs_curve(tmp_path, monkeypatch):
    import vco_bench
    asked = []

    def preset(folder, header, netlist, target_hz):
        asked.append(target_hz)
        return {"band": 9, "fv": [(-0.05, 4.855e9), (0.0, 5.0e9), (0.05, 5.145e9)]}
    monkeypatch.setattr(vco_bench, "loop_preset", preset)
    kvco, band = cm.measured_kvco(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert kvco == pytest.approx(2.9e9, rel=1e-6) and band == 9 and asked == [5e9]


def test_measured_kvco_fails_when_the_vco_bench_fails(tmp_path, monkeypatch):
    import vco_bench
    from vco_session import BenchError

    def preset(folder, header, netlist, target_hz):
        raise BenchError("loop preset: the band map failed")
    monkeypatch.setattr(vco_bench, "loop_preset", preset)
    with pytest.raises(MeasureError):
        cm.measured_kvco(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
