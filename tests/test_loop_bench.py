import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_bench  # noqa: E402

VDD = 0.7
TREF = 4e-9
FIRST = 10e-9
CORNER = SimpleNamespace(vdd=VDD, name="tt")


def pulses(t, edges, width, rise=20e-12):
    """Rail-to-rail pulses of `width` whose rising edges cross vdd/2 at `edges`."""
    index = np.searchsorted(edges, t + rise, side="right") - 1
    v = np.zeros_like(t)
    have = index >= 0
    dt = t[have] - edges[index[have]]
    up = np.clip(dt / rise + 0.5, 0, 1)
    down = np.clip((width - dt) / rise + 0.5, 0, 1)
    v[have] = VDD * np.minimum(up, down)
    return v


def loop_run(errors, f_vco=5e9):
    """Waveforms of a loop whose fb edge sits errors[k] from the k-th reference edge."""
    cycles = len(errors)
    t = np.arange(0, FIRST + (cycles + 0.5) * TREF, 2.5e-12)
    ref = FIRST + np.arange(cycles + 1) * TREF
    fb = ref[:cycles] + np.asarray(errors)
    phase = 2 * np.pi * f_vco * t
    data = {
        "time": t,
        "v(ref)": pulses(t, ref, TREF / 2),
        "v(xtop.fb)": pulses(t, np.concatenate([FIRST - 2 * TREF + np.array([0.0, TREF]), fb]), 0.8e-9),
        "v(xtop.vco_p)": 0.42 + 0.05 * np.sin(phase),
        "v(xtop.vco_n)": 0.42 - 0.05 * np.sin(phase),
        "v(clk_out)": VDD * (np.sin(phase) > 0),
        "i(vsup)": np.full_like(t, -2e-3),
        "v(xtop.up)": pulses(t, ref, 60e-12),
        "v(xtop.dn)": pulses(t, fb, 60e-12),
    }
    return data


def test_a_settled_run_gives_its_figures(tmp_path):
    errors = list(-100e-12 * np.exp(-np.arange(40) / 4.0) + 4e-12)
    figures, problem = loop_bench.full_figures(CORNER, loop_run(errors), FIRST, tmp_path)
    assert problem is None
    assert figures["first_error_ps"] == pytest.approx(-96, abs=1)
    assert figures["final_error_ps"] == pytest.approx(4, abs=0.5)
    assert figures["overshoot_ps"] == pytest.approx(0, abs=0.5)
    assert figures["locked_cycles"] >= 8
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-3)
    assert figures["spur_dbc"] < -60
    assert figures["up_width_cycle1_ps"] == pytest.approx(60, abs=1)
    assert figures["up_width_cycle8_ps"] == pytest.approx(60, abs=1)
    trace = np.loadtxt(tmp_path / "phase_error.csv", delimiter=",", skiprows=1)
    assert trace.shape == (40, 2)
    assert trace[0, 0] == 0 and trace[1, 0] == pytest.approx(TREF, rel=1e-3)


def test_a_run_that_never_settles_fails(tmp_path):
    # recovered from the step, then drifting 1 ps a cycle
    errors = list(np.concatenate([-100e-12 * np.exp(-np.arange(10) / 2.0), -10e-12 + 1e-12 * np.arange(30)]))
    figures, problem = loop_bench.full_figures(CORNER, loop_run(errors), FIRST, tmp_path)
    assert problem is not None and "not settled" in problem
    assert "locked_cycles" not in figures


def test_the_overshoot_is_measured_from_the_settled_value(tmp_path):
    k = np.arange(40)
    errors = list(-100e-12 * np.exp(-k / 5.0) * np.cos(k / 3.0) + 3e-12)
    figures, problem = loop_bench.full_figures(CORNER, loop_run(errors), FIRST, tmp_path)
    assert problem is None
    expected = max(0.0, float(np.max(-100 * np.exp(-k / 5.0) * np.cos(k / 3.0))))
    assert figures["overshoot_ps"] == pytest.approx(expected, abs=0.5)
