import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_deck  # noqa: E402
from loop_waves import TREF, VDD, pulses  # noqa: E402

CORNER = SimpleNamespace(vdd=VDD, name="tt")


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
    run = object.__new__(loop_deck.LoopRun)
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
    """A VCO at 5 GHz from en, fb every 4 ns from 21 ns and a common mode `cm(t)`; advance() ends where asked."""

    def __init__(self, cm=lambda t: 0.45 + 0 * t, span=120e-9):
        self.commands = []
        t = np.arange(0, span, 2.5e-12)
        phase = 2 * np.pi * 5e9 * t
        running = t > 21e-9
        self.full = {"time": t, "v(xtop.fb)": pulses(t, 21e-9 + TREF * np.arange(int(span / TREF)), 1.4e-9),
                     "v(xtop.vco_p)": 0.42 + 0.05 * np.sin(phase) * running,
                     "v(xtop.vco_n)": 0.42 - 0.05 * np.sin(phase) * running,
                     "v(xtop.vcp)": cm(t) + 0.001, "v(xtop.vcn)": cm(t) - 0.001}
        self.until = 0.0

    def advance(self, until, tran):
        self.until = until
        return until

    def wave(self, probes):
        keep = self.full["time"] <= self.until + 1e-13
        return {name: values[keep] for name, values in self.full.items()}


def preroll_run(session):
    run = object.__new__(loop_deck.LoopRun)
    run.corner, run.session, run.now, run.pumping, run.step = CORNER, session, 0.0, False, 4e-12
    return run


def test_the_pump_comes_on_in_the_preroll_once_fb_has_cleared_the_detector(monkeypatch):
    monkeypatch.setattr(loop_deck, "VCO_READY", 0.0)
    run = preroll_run(PrerollSession())
    end, f, cm = run.preroll()
    assert f == pytest.approx(5e9, rel=1e-6) and cm == pytest.approx(0.45, abs=1e-9)
    codes = [c for c in run.session.commands if "vicode" in c]
    assert len(codes) == bin(loop_deck.ICODE).count("1")
    # fb's third edge after en is at 29 ns, so the first look at 40 ns turns the pump on
    for command in codes:
        points = alter_points(command)
        assert points[2] == pytest.approx(loop_deck.FIRST_LOOK, abs=1e-12)
        assert points[-1] == VDD
    # two looks after the pump came on agree, and none before counts
    assert end == pytest.approx(loop_deck.FIRST_LOOK + 2 * loop_deck.LOOK, abs=1e-12)


def test_the_preroll_lasts_until_the_oscillator_has_settled():
    end, _, _ = preroll_run(PrerollSession()).preroll()
    assert end == pytest.approx(loop_deck.VCO_READY, abs=1e-12)


def test_the_preroll_waits_for_the_common_mode_to_settle():
    # The pump's edge takes 5 mV off the common mode, which comes back with a 10 ns time constant.
    # Two looks then differ by 0.055 mV when the later one ends at 80 ns and by 0.037 mV at 84 ns.
    on = loop_deck.FIRST_LOOK
    run = preroll_run(PrerollSession(lambda t: 0.45 - 0.005 * (t > on) * np.exp(-np.clip(t - on, 0, None) / 10e-9)))
    end, f, cm = run.preroll()
    assert end == pytest.approx(84e-9, abs=1e-12)
    assert cm == pytest.approx(0.45 - 0.005 * 10 / 4 * (np.exp(-4.0) - np.exp(-4.4)), abs=1e-6)


def test_a_common_mode_that_never_settles_fails_the_preroll(monkeypatch):
    monkeypatch.setattr(loop_deck, "MAX_PREROLL", 100e-9)
    run = preroll_run(PrerollSession(lambda t: 0.45 + 0.1 * t / 1e-6, span=140e-9))
    with pytest.raises(loop_deck.BenchError, match="common mode"):
        run.preroll()


def test_the_common_mode_looks_are_the_last_two():
    t = np.linspace(0, 20e-9, 2001)
    plus = np.where(t < 16e-9, 0.46, 0.47) + 0.01
    minus = np.where(t < 16e-9, 0.46, 0.47) - 0.01
    assert loop_deck.common_mode_looks(t, plus, minus, 20e-9) == (pytest.approx(0.47, abs=1e-4),
                                                                   pytest.approx(0.46, abs=1e-4))
    with pytest.raises(loop_deck.BenchError):
        loop_deck.common_mode_looks(t, plus, minus, 6e-9)


def test_the_step_follows_the_fb_period_the_vco_has_settled_to():
    # the VCO closes in on 4 ns a period; the mean of the last five periods would put the step 15 ps off
    periods = np.array([4.027, 4.008, 4.0026, 4.0005, 3.99995]) * 1e-9
    edges = 10e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    run = object.__new__(loop_deck.LoopRun)
    session = RecordingSession()
    t = session.data["time"] = np.arange(0, edges[-1] + 4e-9, 2.5e-12)
    session.data["v(xtop.fb)"] = pulses(t, edges, 0.8e-9)
    run.corner, run.session, run.now, run.pumping = CORNER, session, edges[-1] + 3.5e-9, True
    step = run.place_reference(100e-12)
    assert step == pytest.approx(edges[-1] + 2 * periods[-1] + 100e-12, abs=1e-12)


def test_a_reference_placed_on_a_wrong_fb_period_fails():
    with pytest.raises(loop_deck.BenchError):
        placed(period=3e-9)


# deck and bias preset

DECK_CORNER = SimpleNamespace(vdd=VDD, name="tt", header="header.spice", netlist="cells.spice")


def test_the_deck_starts_the_bias_at_its_operating_point_when_given_one():
    deck = loop_deck.deck_text(DECK_CORNER, 8, 25, 0.01, {"xtop.ib_vco": 0.31, "xtop.xbias.nb": 0.25})
    assert ".ic v(xtop.ib_vco)=0.31" in deck and ".ic v(xtop.xbias.nb)=0.25" in deck
    assert f"vsup vdd 0 pwl(0 0 {loop_deck.BIAS_RAMP:g} 0.7)" in deck
    plain = loop_deck.deck_text(DECK_CORNER, 8, 25, 0.01)
    assert "xbias" not in plain and "vsup vdd 0 pwl(0 0 1e-09 0.7)" in plain
    # the filter keeps its preset about the pump's common mode either way
    assert f"v(xtop.vcp)={0.643 * VDD + 0.005:.6f}" in deck and f"v(xtop.vcn)={0.643 * VDD - 0.005:.6f}" in plain


def test_every_code_bit_is_driven_through_a_source_resistance():
    deck = loop_deck.deck_text(DECK_CORNER, 9, 25, 0.0)
    lines = deck.splitlines()
    levels = {"band": 9, "trim": 25, "m": 10, "icode": 0}
    for name, width in loop_deck.CODES:
        for k in range(width):
            level = VDD * ((levels[name] >> k) & 1)
            assert f"v{name}{k} {name}{k}src 0 pwl(0 0 1e-09 {level:g})" in lines
            assert f"r{name}{k} {name}{k}src {name}{k} {loop_deck.SOURCE_OHMS}" in lines
    # the wires of these nets belong to the top level
    assert not any(line.startswith("cw_") for line in lines)


def test_the_top_level_loads_every_control_and_code_net():
    top = (loop_deck.ROOT / "circuits" / "rungyro.sp").read_text().splitlines()
    nets = ["pd", "fast", "en", "hold"] + [f"{name}{k}" for name, width in loop_deck.CODES for k in range(width)]
    for net in nets:
        assert f"cw_{net} {net} vss {{1f*wire_scale}}" in top


# control preset

def test_one_run_is_corrected_along_the_given_slope():
    slope = 2.9e9
    control = loop_deck.next_control([(0.0, 4.99e9)], slope, 5e9)
    assert control == pytest.approx(0.01e9 / slope)
    control = loop_deck.next_control([(0.0, 5.01e9)], slope, 5e9)
    assert control == pytest.approx(-0.01e9 / slope)


def test_two_runs_give_their_own_slope():
    # f = 5 GHz + 1.45 GHz/V (v - 0.02): half the slope given
    def f(v):
        return 5e9 + 1.45e9 * (v - 0.02)
    for points in ([(0.0, f(0.0)), (0.01, f(0.01))], [(0.01, f(0.01)), (0.0, f(0.0))]):
        assert loop_deck.next_control(points, 2.9e9, 5e9) == pytest.approx(0.02, abs=1e-9)


def test_a_control_that_lowers_f_or_no_slope_fails():
    with pytest.raises(loop_deck.BenchError):
        loop_deck.next_control([(0.0, 5.01e9), (0.01, 5.0e9)], 2.9e9, 5.1e9)
    with pytest.raises(loop_deck.BenchError):
        loop_deck.next_control([(0.0, 4.99e9)], 0.0, 5e9)
    with pytest.raises(loop_deck.BenchError):
        loop_deck.next_control([], 2.9e9, 5e9)


# restarts of the loop deck

def fake_f(control):
    """2 GHz/V through 5 GHz at 13 mV."""
    return 5e9 + 2e9 * (control - 0.013)


class FakeRun:
    """Stands in for LoopRun: f follows the preset control, and a run may stop on a time step."""

    made = []

    def __init__(self, corner, folder, band, trim, control, step, bias=None):
        self.control, self.step, self.devices, self.now = control, step, 100, 0.0
        self.closed = False
        FakeRun.made.append(self)

    def preroll(self):
        if FakeRun.aborting:
            raise loop_deck.SimulationError("'resume': doAnalyses: TRAN:  Timestep too small; time = 3.8e-08")
        return 80e-9, fake_f(self.control), 0.4495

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
    FakeRun.aborting = False
    monkeypatch.setattr(loop_deck, "LoopRun", FakeRun)
    return FakeRun


def test_a_missed_preroll_starts_again_at_the_corrected_control(tmp_path, fake_runs):
    stepped = []
    found = loop_deck.loop_run(CORNER, tmp_path, 8, 5, 0.0, 2.9e9, 5e9, -100e-12,
                                lambda run, first: stepped.append(run.control))
    # the given slope (2.9 GHz/V) is off the deck's (2 GHz/V), so the third run uses the secant
    controls = [v for v, _ in found["points"]]
    assert controls[1] == pytest.approx((5e9 - fake_f(0.0)) / 2.9e9)
    assert len(controls) == 3
    assert fake_f(found["control"]) == pytest.approx(5e9, rel=1e-9)
    assert abs(found["f_preset"] / 5e9 - 1) < loop_deck.TARGET_ERROR
    assert found["cm_preset"] == 0.4495 and found["step"] == loop_deck.STEP
    assert stepped == [found["control"]]
    assert all(run.closed for run in fake_runs.made)


def test_a_step_abort_fails_at_once(tmp_path, fake_runs):
    fake_runs.aborting = True
    with pytest.raises(loop_deck.SimulationError, match="Timestep too small"):
        loop_deck.loop_run(CORNER, tmp_path, 8, 5, 0.013, 2.9e9, 5e9, -100e-12, lambda run, first: None)
    assert len(fake_runs.made) == 1 and fake_runs.made[0].closed


def test_an_abort_after_the_step_is_not_retried(tmp_path, fake_runs):
    calls = []

    def broken(run, first):
        calls.append(run)
        raise loop_deck.SimulationError("'resume': doAnalyses: TRAN:  Timestep too small; time = 2e-07")
    with pytest.raises(loop_deck.SimulationError):
        loop_deck.loop_run(CORNER, tmp_path, 8, 5, 0.013, 2.9e9, 5e9, -100e-12, broken)
    assert len(calls) == 1 and calls[0] is fake_runs.made[-1]
    assert all(run.step == loop_deck.STEP and run.closed for run in fake_runs.made)


def test_a_target_beyond_the_control_window_fails(tmp_path, fake_runs):
    with pytest.raises(loop_deck.BenchError):
        loop_deck.loop_run(CORNER, tmp_path, 8, 5, 0.0, 2.9e9, 6e9, -100e-12, lambda run, first: None)


# runs on after the step

class SettleRun:
    """A loop whose phase error after the step is `errors`, seen up to the time the bench has reached."""

    def __init__(self, errors):
        from loop_waves import FIRST, loop_run
        self.full = loop_run(errors)
        self.first = FIRST
        self.corner = CORNER
        self.now = 0.0

    def advance(self, until):
        self.now = until

    def wave(self, probes=None):
        keep = self.full["time"] <= self.now
        return {name: values[keep] for name, values in self.full.items()}

    def edges(self, data, name):
        return loop_deck.measure.crossings(data["time"], data[name], VDD / 2, "rise")


def test_the_run_goes_on_until_the_spur_window_is_locked():
    errors = list(-100e-12 * np.exp(-np.arange(70) / 4.0) + 4e-12)
    run = SettleRun(errors)
    loop_deck.settle(run, run.first)
    locked = loop_deck.locked_after_step(run.wave(), run.first, VDD)
    assert locked >= loop_deck.SPUR_CYCLES
    # one check earlier it had fewer
    run.now -= loop_deck.CHECK
    assert loop_deck.locked_after_step(run.wave(), run.first, VDD) < loop_deck.SPUR_CYCLES


def test_a_run_that_never_locks_stops_at_its_limit(monkeypatch):
    monkeypatch.setattr(loop_deck, "MAX_SETTLE", 40 * TREF)
    # settled, then drifting 1 ps a cycle
    errors = list(np.concatenate([-100e-12 * np.exp(-np.arange(10) / 2.0), -10e-12 + 1e-12 * np.arange(60)]))
    run = SettleRun(errors)
    loop_deck.settle(run, run.first)
    assert run.now == pytest.approx(run.first + 40 * TREF, abs=loop_deck.CHECK)
    assert loop_deck.locked_after_step(run.wave(), run.first, VDD) == 0
