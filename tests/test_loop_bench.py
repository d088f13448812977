import os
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


def loop_run(errors, f_vco=5e9, control_move=-2e-3):
    """Waveforms of a loop whose fb edge sits errors[k] from the k-th reference edge.

    The control (vcp - vcn) moves by control_move over the first ten cycles.
    """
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
    control = control_move * np.clip((t - FIRST) / (10 * TREF), 0, 1)
    data["v(xtop.vcp)"] = 0.45 + control / 2
    data["v(xtop.vcn)"] = 0.45 - control / 2
    return data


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


# reference placement

class RecordingSession:
    """Stands in for the loop deck's session: fb rises every 4 ns from 10 ns, and commands are kept."""

    def __init__(self, period=TREF):
        self.commands = []
        t = np.arange(0, 31e-9, 2.5e-12)
        self.data = {"time": t, "v(xtop.fb)": pulses(t, 10e-9 + period * np.arange(6), 0.8e-9)}

    def wave(self, probes):
        return self.data

    def command(self, text):
        self.commands.append(text)
        return ""


def placed(period=TREF):
    run = object.__new__(loop_bench.LoopRun)
    run.corner, run.session, run.now, run.pumping = CORNER, RecordingSession(period), 31e-9, True
    return run, run.place_reference(100e-12)


def alter_points(command):
    return [float(x) for x in command.split("= [")[1].split("]")[0].split()]


def test_the_clock_takes_over_the_reference_for_the_step():
    # next fb edge at 34 ns: handover at 33 ns, the clock's first edge 100 ps after that fb edge
    run, step = placed()
    assert step == pytest.approx(34.1e-9, abs=1e-12)
    clock = [c for c in run.session.commands if "vclock" in c]
    select = [c for c in run.session.commands if "vsel" in c]
    assert len(clock) == 1 and len(select) == 1
    start, edge, period = alter_points(clock[0])[2], alter_points(clock[0])[3], alter_points(clock[0])[6]
    assert start + edge / 2 == pytest.approx(34.1e-9, abs=1e-12)
    assert period == pytest.approx(TREF)
    handover = alter_points(select[0])
    assert handover[2] == pytest.approx(33e-9, abs=1e-12) and handover[-1] == 1
    # the pump is already on and fast stays high
    assert not any("vicode" in c or "fast" in c for c in run.session.commands)


class PrerollSession(RecordingSession):
    """A VCO at 5 GHz from en, and fb every 4 ns from 21 ns; advance() ends where asked."""

    def __init__(self):
        self.commands = []
        t = np.arange(0, 120e-9, 2.5e-12)
        phase = 2 * np.pi * 5e9 * t
        running = t > 21e-9
        self.full = {"time": t, "v(xtop.fb)": pulses(t, 21e-9 + TREF * np.arange(25), 1.4e-9),
                     "v(xtop.vco_p)": 0.42 + 0.05 * np.sin(phase) * running,
                     "v(xtop.vco_n)": 0.42 - 0.05 * np.sin(phase) * running}
        self.until = 0.0

    def advance(self, until, tran):
        self.until = until
        return until

    def wave(self, probes):
        keep = self.full["time"] <= self.until
        return {name: values[keep] for name, values in self.full.items()}


def test_the_pump_comes_on_in_the_preroll_once_fb_has_cleared_the_detector():
    run = object.__new__(loop_bench.LoopRun)
    run.corner, run.session, run.now, run.pumping, run.step = CORNER, PrerollSession(), 0.0, False, 4e-12
    end, f = run.preroll()
    assert f == pytest.approx(5e9, rel=1e-4)
    codes = [c for c in run.session.commands if "vicode" in c]
    assert len(codes) == bin(loop_bench.ICODE).count("1")
    # fb's third edge after en is at 29 ns, so the first look at 40 ns turns the pump on
    for command in codes:
        points = alter_points(command)
        assert points[2] == pytest.approx(loop_bench.FIRST_LOOK, abs=1e-12)
        assert points[-1] == VDD
    # two looks after the pump came on agree, and none before counts
    assert end == pytest.approx(loop_bench.FIRST_LOOK + 2 * loop_bench.LOOK, abs=1e-12)


def test_the_step_follows_the_fb_period_the_vco_has_settled_to():
    # the VCO closes in on 4 ns a period; the mean of the last five periods would put the step 15 ps off
    periods = np.array([4.027, 4.008, 4.0026, 4.0005, 3.99995]) * 1e-9
    edges = 10e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    run = object.__new__(loop_bench.LoopRun)
    session = RecordingSession()
    t = session.data["time"] = np.arange(0, edges[-1] + 4e-9, 2.5e-12)
    session.data["v(xtop.fb)"] = pulses(t, edges, 0.8e-9)
    run.corner, run.session, run.now, run.pumping = CORNER, session, edges[-1] + 3.5e-9, True
    step = run.place_reference(100e-12)
    assert step == pytest.approx(edges[-1] + 2 * periods[-1] + 100e-12, abs=1e-12)


def test_a_reference_placed_on_a_wrong_fb_period_fails():
    with pytest.raises(loop_bench.BenchError):
        placed(period=3e-9)


# deck and bias preset

DECK_CORNER = SimpleNamespace(vdd=VDD, name="tt", header="header.spice", netlist="cells.spice")


def test_the_deck_starts_the_bias_at_its_operating_point_when_given_one():
    deck = loop_bench.deck_text(DECK_CORNER, 8, 25, 0.01, {"xtop.ib_vco": 0.31, "xtop.xbias.nb": 0.25})
    assert ".ic v(xtop.ib_vco)=0.31" in deck and ".ic v(xtop.xbias.nb)=0.25" in deck
    assert f"vsup vdd 0 pwl(0 0 {loop_bench.BIAS_RAMP:g} 0.7)" in deck
    plain = loop_bench.deck_text(DECK_CORNER, 8, 25, 0.01)
    assert "xbias" not in plain and "vsup vdd 0 pwl(0 0 1e-09 0.7)" in plain
    # the filter keeps its preset about the pump's common mode either way
    assert f"v(xtop.vcp)={0.643 * VDD + 0.005:.6f}" in deck and f"v(xtop.vcn)={0.643 * VDD - 0.005:.6f}" in plain


def kit_corner(folder, cells):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    header = folder / "header.spice"
    header.write_text(f"* tt\n.include {models}\n.temp 25\n.param vdd={VDD}\n.param res_scale=1\n"
                      ".param cap_scale=1\n.param wire_scale=1\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f'.include "{loop_bench.ROOT / "circuits" / cell}"\n' for cell in cells))
    return SimpleNamespace(vdd=VDD, name="tt", header=header, netlist=netlist)


def test_the_bias_point_holds_every_port_within_the_rails(tmp_path):
    state = loop_bench.bias_point(kit_corner(tmp_path, ["bias.sp"]), tmp_path / "bias")
    for port in ("ib_vco", "ib_cp", "vb_cml", "ib_buf"):
        assert 0.1 < state[f"xtop.{port}"] < VDD - 0.1
    assert sum(name.startswith("xtop.xbias.") for name in state) >= 5


def test_a_bias_point_without_the_bias_block_fails(tmp_path):
    with pytest.raises((loop_bench.BenchError, loop_bench.SimulationError)):
        loop_bench.bias_point(kit_corner(tmp_path, ["filter.sp"]), tmp_path / "bias")


# control preset

def test_one_run_is_corrected_along_the_given_slope():
    slope = 2.9e9
    control = loop_bench.next_control([(0.0, 4.99e9)], slope, 5e9)
    assert control == pytest.approx(0.01e9 / slope)
    control = loop_bench.next_control([(0.0, 5.01e9)], slope, 5e9)
    assert control == pytest.approx(-0.01e9 / slope)


def test_two_runs_give_their_own_slope():
    # f = 5 GHz + 1.45 GHz/V (v - 0.02): half the slope given
    def f(v):
        return 5e9 + 1.45e9 * (v - 0.02)
    for points in ([(0.0, f(0.0)), (0.01, f(0.01))], [(0.01, f(0.01)), (0.0, f(0.0))]):
        assert loop_bench.next_control(points, 2.9e9, 5e9) == pytest.approx(0.02, abs=1e-9)


def test_a_control_that_lowers_f_or_no_slope_fails():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.next_control([(0.0, 5.01e9), (0.01, 5.0e9)], 2.9e9, 5.1e9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.next_control([(0.0, 4.99e9)], 0.0, 5e9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.next_control([], 2.9e9, 5e9)


# preset control

def test_the_preset_control_follows_a_bending_curve():
    def f(v):
        return 4.8e9 + 3e9 * v - 8e9 * v ** 2
    curve = [(0.12, f(0.12)), (-0.12, f(-0.12)), (0.0, f(0.0))]
    control, slope = loop_bench.preset_control(curve, f(0.09))
    assert control == pytest.approx(0.09, abs=1e-9)
    assert slope == pytest.approx(3e9 - 16e9 * 0.09, rel=1e-6)
    assert loop_bench.preset_control(curve, f(-0.05))[0] == pytest.approx(-0.05, abs=1e-9)


def test_two_points_give_a_line():
    control, slope = loop_bench.preset_control([(0.1, 5.2e9), (-0.1, 4.8e9)], 5.1e9)
    assert control == pytest.approx(0.05)
    assert slope == pytest.approx(2e9)


def test_a_preset_beyond_reach_or_on_a_falling_curve_fails():
    curve = [(-0.12, 4.6e9), (0.0, 4.8e9), (0.12, 5.0e9)]
    with pytest.raises(loop_bench.BenchError):
        loop_bench.preset_control(curve, 6e9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.preset_control([(v, 9.6e9 - f) for v, f in curve], 4.7e9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.preset_control([(0.0, 4.8e9)], 4.8e9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.preset_control([(0.0, 4.8e9), (0.1, float("nan"))], 4.8e9)


def test_trapezoidal_slowing_grows_as_the_step_squared():
    assert loop_bench.trap_slowing(5e9, 4e-12) == pytest.approx(1.3159e-3, rel=1e-4)
    assert loop_bench.trap_slowing(5e9, 2e-12) == pytest.approx(loop_bench.trap_slowing(5e9, 4e-12) / 4)


# restarts of the loop deck

def fake_f(control, step):
    """2 GHz/V through 5 GHz at 13 mV, 6e-4 slower for each ps of step above 3 ps, as trapezoidal
    integration runs an oscillator slower at a longer step."""
    return (5e9 + 2e9 * (control - 0.013)) * (1 - 6e-4 * (step - 3e-12) / 1e-12)


class FakeRun:
    """Stands in for LoopRun: f follows the preset control, and a run may stop on a time step."""

    made = []

    def __init__(self, corner, folder, band, trim, control, step, bias=None):
        self.control, self.step, self.devices, self.now = control, step, 100, 0.0
        self.closed = False
        FakeRun.made.append(self)

    def preroll(self):
        if self.step in FakeRun.aborting:
            raise loop_bench.SimulationError("'resume': doAnalyses: TRAN:  Timestep too small; time = 3.8e-08")
        return 50e-9, fake_f(self.control, self.step)

    def place_reference(self, offset):
        return 60e-9

    def wave(self, probes=None):
        return {"time": np.array([0.0, 400e-9])}

    def timepoints(self):
        return 1000

    def close(self):
        self.closed = True


@pytest.fixture
def fake_runs(monkeypatch):
    FakeRun.made = []
    FakeRun.aborting = ()
    monkeypatch.setattr(loop_bench, "LoopRun", FakeRun)
    return FakeRun


def test_a_missed_preroll_starts_again_at_the_corrected_control(tmp_path, fake_runs):
    stepped = []
    found = loop_bench.loop_run(CORNER, tmp_path, 8, 5, 0.0, 2.9e9, 5e9, -100e-12,
                                lambda run, first: stepped.append(run.control))
    # the given slope (2.9 GHz/V) is off the deck's (2 GHz/V), so the third run uses the secant
    controls = [v for v, _, _ in found["points"]]
    assert controls[1] == pytest.approx((5e9 - fake_f(0.0, loop_bench.STEPS[0])) / 2.9e9)
    assert len(controls) == 3 and found["aborts"] == []
    assert fake_f(found["control"], found["step"]) == pytest.approx(5e9, rel=1e-9)
    assert abs(found["f_preset"] / 5e9 - 1) < loop_bench.TARGET_ERROR
    assert stepped == [found["control"]]
    assert all(run.closed for run in fake_runs.made)


def test_a_step_abort_starts_again_at_a_finer_step(tmp_path, fake_runs):
    fake_runs.aborting = (loop_bench.STEPS[0],)
    found = loop_bench.loop_run(CORNER, tmp_path, 8, 5, 0.013, 2.9e9, 5e9, -100e-12, lambda run, first: None)
    assert found["step"] == loop_bench.STEPS[1]
    assert [a[0] for a in found["aborts"]] == [loop_bench.STEPS[0]]
    assert len(found["points"]) == 1


def test_runs_at_another_step_give_no_slope(tmp_path, fake_runs):
    fake_runs.aborting = ()

    def stops_once(run, first):
        if run.step == loop_bench.STEPS[0]:
            raise loop_bench.SimulationError("'resume': doAnalyses: TRAN:  Timestep too small; time = 2e-07")
    found = loop_bench.loop_run(CORNER, tmp_path, 8, 5, 0.0, 2.0e9, 5e9, -100e-12, stops_once)
    steps = [h for _, _, h in found["points"]]
    assert found["step"] == loop_bench.STEPS[1] and steps[-1] == loop_bench.STEPS[1]
    # the first run at the new step is corrected along the given slope, not a secant across steps
    first_here = steps.index(loop_bench.STEPS[1])
    v_here, f_here, _ = found["points"][first_here]
    assert found["control"] == pytest.approx(v_here + (5e9 - f_here) / 2.0e9, abs=1e-9)
    assert abs(found["f_preset"] / 5e9 - 1) < loop_bench.TARGET_ERROR
    assert loop_bench.kept_points(found) == [(v, f) for v, f, h in found["points"] if h == found["step"]]


def test_an_abort_at_the_finest_step_fails(tmp_path, fake_runs):
    fake_runs.aborting = loop_bench.STEPS
    with pytest.raises(loop_bench.SimulationError):
        loop_bench.loop_run(CORNER, tmp_path, 8, 5, 0.013, 2.9e9, 5e9, -100e-12, lambda run, first: None)
    assert len(fake_runs.made) == len(loop_bench.STEPS)


def test_another_simulation_error_is_not_retried(tmp_path, fake_runs):
    calls = []

    def broken(run, first):
        calls.append(run)
        raise loop_bench.SimulationError("'resume': the run stopped at 1e-07 s, short of 2e-07 s")
    with pytest.raises(loop_bench.SimulationError):
        loop_bench.loop_run(CORNER, tmp_path, 8, 5, 0.013, 2.9e9, 5e9, -100e-12, broken)
    assert len(calls) == 1 and calls[0] is fake_runs.made[-1]
    assert all(run.step == loop_bench.STEPS[0] and run.closed for run in fake_runs.made)


def test_a_target_beyond_the_control_window_fails(tmp_path, fake_runs):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.loop_run(CORNER, tmp_path, 8, 5, 0.0, 2.9e9, 6e9, -100e-12, lambda run, first: None)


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
