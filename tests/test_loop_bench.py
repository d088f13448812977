import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_bench  # noqa: E402
from loop_waves import FIRST, TREF, VDD, loop_run  # noqa: E402

CORNER = SimpleNamespace(vdd=VDD, name="tt")


def test_a_settled_run_gives_its_figures(tmp_path):
    errors = list(-100e-12 * np.exp(-np.arange(40) / 4.0) + 4e-12)
    figures, trace, problem = loop_bench.full_figures(CORNER, loop_run(errors), FIRST, tmp_path)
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


def test_the_spur_is_read_over_the_last_sixteen_cycles(tmp_path):
    # sidebands at -40 dBc over the last 16 cycles and at -20 dBc before them
    errors = list(-100e-12 * np.exp(-np.arange(40) / 4.0) + 4e-12)
    data = loop_run(errors)
    t = data["time"]
    last = FIRST + (40 - 16) * TREF
    depth = np.where(t >= last, 0.02, 0.2)
    carrier = 2 * np.pi * 5e9 * t
    data["v(clk_out)"] = 0.35 + 0.3 * np.cos(carrier) * (1 + depth * np.cos(2 * np.pi * t / TREF))
    figures, _, problem = loop_bench.full_figures(CORNER, data, FIRST, tmp_path)
    assert problem is None and figures["locked_cycles"] >= 16
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.2)


def test_fewer_locked_cycles_than_the_spur_window_fail_the_spur(tmp_path):
    # drifting by less than 1 ps in 8 cycles from the 10th of 24
    errors = list(-100e-12 * np.exp(-np.arange(24) / 2.0) + 4e-12)
    figures, _, problem = loop_bench.full_figures(CORNER, loop_run(errors), FIRST, tmp_path)
    assert 2 <= figures["locked_cycles"] < 16
    assert "spur_dbc" not in figures
    assert problem is not None and "fewer than the 16" in problem


def test_the_frequency_acquired_follows_the_control_move(tmp_path):
    errors = list(-100e-12 * np.exp(-np.arange(40) / 4.0) + 4e-12)
    figures, _, _ = loop_bench.full_figures(CORNER, loop_run(errors, control_move=-2e-3), FIRST, tmp_path, 2.9e9)
    assert figures["control_lock_mv"] == pytest.approx(-2, abs=1e-3)
    assert figures["acquired_ppm"] == pytest.approx(-2e-3 * 2.9e9 / 5e9 * 1e6, rel=1e-3)
    figures, _, _ = loop_bench.full_figures(CORNER, loop_run(errors, control_move=1e-3), FIRST, tmp_path, 2.9e9)
    assert figures["acquired_ppm"] == pytest.approx(580, rel=1e-3)


def test_a_run_that_never_settles_fails(tmp_path):
    # recovered from the step, then drifting 1 ps a cycle
    errors = list(np.concatenate([-100e-12 * np.exp(-np.arange(10) / 2.0), -10e-12 + 1e-12 * np.arange(30)]))
    figures, trace, problem = loop_bench.full_figures(CORNER, loop_run(errors), FIRST, tmp_path)
    assert problem is not None and "not settled" in problem
    assert "locked_cycles" not in figures


def test_the_overshoot_is_measured_from_the_settled_value(tmp_path):
    k = np.arange(40)
    errors = list(-100e-12 * np.exp(-k / 5.0) * np.cos(k / 3.0) + 3e-12)
    figures, trace, problem = loop_bench.full_figures(CORNER, loop_run(errors), FIRST, tmp_path)
    assert problem is None
    expected = max(0.0, float(np.max(-100 * np.exp(-k / 5.0) * np.cos(k / 3.0))))
    assert figures["overshoot_ps"] == pytest.approx(expected, abs=0.5)


def test_the_trace_counts_from_the_first_reference_edge(tmp_path):
    errors = list(-100e-12 * np.exp(-np.arange(40) / 4.0) + 4e-12)
    _, (times, trace), _ = loop_bench.full_figures(CORNER, loop_run(errors), FIRST, tmp_path)
    assert times[0] == 0 and times[-1] == pytest.approx(39 * TREF, rel=1e-4)
    assert trace[0] == pytest.approx(-96e-12, abs=1e-12)
    assert trace[-1] == pytest.approx(4e-12, abs=0.5e-12)


def test_the_first_ten_cycles_correct_the_right_way():
    errors = list(-100e-12 * np.exp(-np.arange(20) / 4.0))
    figures, ref, first_errors = loop_bench.first_cycles(CORNER, loop_run(errors), FIRST)
    assert figures["count_errors"] == 0
    assert figures["correction_sign"] == 1
    # read half a cycle ahead of the 1st and 11th reference edges
    assert figures["control_move_mv"] == pytest.approx(-1.9, abs=0.01)
    assert ref.size == 11 and first_errors[0] == pytest.approx(-100e-12, abs=1e-12)
    # fb early means a fast VCO, so a control that rises corrects the wrong way
    figures, _, _ = loop_bench.first_cycles(CORNER, loop_run(errors, control_move=2e-3), FIRST)
    assert figures["correction_sign"] == -1


def test_the_pulse_under_way_at_a_reference_edge_does_not_turn_the_correction():
    # each dn pulse puts a spike of 50 mV per ns of error on the control while it lasts,
    # from the fb edge to the reference edge, as C2 takes the charge
    errors = -100e-12 * np.exp(-np.arange(20) / 4.0)
    data = loop_run(list(errors), control_move=-2e-3)
    t = data["time"]
    spike = np.zeros_like(t)
    for k, error in enumerate(errors):
        ref = FIRST + k * TREF
        spike[(t >= ref + error) & (t <= ref + 20e-12)] = 50.0 * error / 1e-9
    data["v(xtop.vcp)"] = data["v(xtop.vcp)"] + spike / 2
    data["v(xtop.vcn)"] = data["v(xtop.vcn)"] - spike / 2
    figures, _, _ = loop_bench.first_cycles(CORNER, data, FIRST)
    assert figures["correction_sign"] == 1
    assert figures["control_move_mv"] == pytest.approx(-1.9, abs=0.01)


def test_a_slow_vco_shows_count_errors():
    errors = list(-100e-12 * np.exp(-np.arange(20) / 4.0))
    figures, _, _ = loop_bench.first_cycles(CORNER, loop_run(errors, f_vco=4.75e9), FIRST)
    assert figures["count_errors"] == 10


def test_too_few_cycles_fail():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.first_cycles(CORNER, loop_run([-100e-12] * 6), FIRST)


# the model beside the transistors

def damped(step=-100e-12, tau=40e-9, period=250e-9, offset=2e-12, cycles=120):
    t = np.arange(cycles) * TREF
    return t, offset + step * np.exp(-t / tau) * np.cos(2 * np.pi * t / period)


def test_comparison_of_a_model_with_a_larger_overshoot():
    transistors = damped()
    model = damped(tau=50e-9)
    figures = loop_bench.comparison_figures(model, transistors)
    assert figures["model_overshoot_ps"] > figures["compared_overshoot_ps"] > 0
    expected = 100 * (figures["model_overshoot_ps"] / figures["compared_overshoot_ps"] - 1)
    assert figures["peak_error_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["model_first_error_ps"] == pytest.approx(-98, abs=0.5)
    # the other way round the model's figure is the smaller one
    swapped = loop_bench.comparison_figures(transistors, model)
    assert swapped["peak_error_pct"] == pytest.approx(100 * (1 - swapped["model_overshoot_ps"]
                                                             / swapped["compared_overshoot_ps"]), rel=1e-6)
    assert swapped["peak_error_pct"] != pytest.approx(figures["peak_error_pct"], rel=1e-3)


def test_comparison_with_an_unsettled_trace_fails():
    t, e = damped()
    drifting = e + 1e-12 * np.arange(e.size)
    with pytest.raises(ValueError):
        loop_bench.comparison_figures((t, drifting), (t, e))
    with pytest.raises(ValueError):
        loop_bench.comparison_figures((t, e), (t[:5], e[:5]))
