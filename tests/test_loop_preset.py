import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_deck  # noqa: E402
import loop_preset  # noqa: E402

VDD = 0.7
TREF = 4e-9


# bias preset

def kit_corner(folder, cells):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    header = folder / "header.spice"
    header.write_text(f"* tt\n.include {models}\n.temp 25\n.param vdd={VDD}\n.param res_scale=1\n"
                      ".param cap_scale=1\n.param wire_scale=1\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f'.include "{loop_deck.ROOT / "circuits" / cell}"\n' for cell in cells))
    return SimpleNamespace(vdd=VDD, name="tt", header=header, netlist=netlist)


def test_the_bias_point_holds_every_port_within_the_rails(tmp_path):
    state = loop_preset.bias_point(kit_corner(tmp_path, ["bias.sp"]), tmp_path / "bias")
    for port in ("ib_vco", "ib_cp", "vb_cml", "ib_buf"):
        assert 0.1 < state[f"xtop.{port}"] < VDD - 0.1
    assert sum(name.startswith("xtop.xbias.") for name in state) >= 5


def test_a_bias_point_without_the_bias_block_fails(tmp_path):
    with pytest.raises((loop_deck.BenchError, loop_deck.SimulationError)):
        loop_preset.bias_point(kit_corner(tmp_path, ["filter.sp"]), tmp_path / "bias")


# preset control

def test_the_preset_control_follows_a_bending_curve():
    def f(v):
        return 4.8e9 + 3e9 * v - 8e9 * v ** 2
    curve = [(0.12, f(0.12)), (-0.12, f(-0.12)), (0.0, f(0.0))]
    control, slope = loop_preset.preset_control(curve, f(0.09))
    assert control == pytest.approx(0.09, abs=1e-9)
    assert slope == pytest.approx(3e9 - 16e9 * 0.09, rel=1e-6)
    assert loop_preset.preset_control(curve, f(-0.05))[0] == pytest.approx(-0.05, abs=1e-9)


def test_two_points_give_a_line():
    control, slope = loop_preset.preset_control([(0.1, 5.2e9), (-0.1, 4.8e9)], 5.1e9)
    assert control == pytest.approx(0.05)
    assert slope == pytest.approx(2e9)


def test_a_preset_beyond_reach_or_on_a_falling_curve_fails():
    curve = [(-0.12, 4.6e9), (0.0, 4.8e9), (0.12, 5.0e9)]
    with pytest.raises(loop_deck.BenchError):
        loop_preset.preset_control(curve, 6e9)
    with pytest.raises(loop_deck.BenchError):
        loop_preset.preset_control([(v, 9.6e9 - f) for v, f in curve], 4.7e9)
    with pytest.raises(loop_deck.BenchError):
        loop_preset.preset_control([(0.0, 4.8e9)], 4.8e9)
    with pytest.raises(loop_deck.BenchError):
        loop_preset.preset_control([(0.0, 4.8e9), (0.1, float("nan"))], 4.8e9)


def test_trapezoidal_slowing_grows_as_the_step_squared():
    assert loop_preset.trap_slowing(5e9, 4e-12) == pytest.approx(1.3159e-3, rel=1e-4)
    assert loop_preset.trap_slowing(5e9, 2e-12) == pytest.approx(loop_preset.trap_slowing(5e9, 4e-12) / 4)


# the control at the loop deck's common mode

DECK_CORNER = SimpleNamespace(vdd=VDD, name="tt", header="header.spice", netlist="cells.spice")
BIAS = {"xtop.ib_vco": 0.31, "xtop.xbias.nb": 0.25}


def test_the_pump_deck_starts_the_pump_after_the_detector_has_cleared():
    deck = loop_preset.pump_deck_text(DECK_CORNER, 0.01, BIAS).splitlines()
    cm = loop_deck.CM_SHARE * VDD
    assert f".ic v(vcp)={cm + 0.005:.6f} v(vcn)={cm - 0.005:.6f} v(xfilter.c1p)={cm + 0.005:.6f} " \
           f"v(xfilter.c1n)={cm - 0.005:.6f}" in deck
    assert ".ic v(ib_vco)=0.31" in deck and ".ic v(xbias.nb)=0.25" in deck
    for k in range(4):
        level = VDD * ((loop_deck.ICODE >> k) & 1)
        assert (f"vicode{k} icode{k}src 0 pwl(0 0 {loop_preset.PUMP_ON:g} 0 "
                f"{loop_preset.PUMP_ON + loop_deck.EDGE:.6e} {level:g})") in deck
    assert not any(line.startswith("xvco") for line in deck)
    assert any(line.startswith("xcp ") for line in deck) and any(line.startswith("xpfd ") for line in deck)


def test_the_oscillator_deck_holds_the_control_at_the_given_common_mode():
    deck = loop_preset.vco_deck_text(DECK_CORNER, 9, 25, 0.448, -0.002, BIAS).splitlines()
    assert "vcontrolp vcp 0 0.447000" in deck and "vcontroln vcn 0 0.449000" in deck
    assert "rband0 band0src band0 200" in deck and "vtrim0 trim0src 0 pwl(0 0 1e-09 0.7)" in deck
    assert ".ic v(ib_vco)=0.31" in deck
    assert not any(line.startswith(("xcp ", "xpfd ", "xcount ")) for line in deck)


def wrdata(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


class PumpSession:
    """Stands in for the pump deck's session: vcp and vcn follow `cm(t)` and `vd(t)` up to the time reached."""

    made = []

    def __init__(self, deck, folder, log_name=None):
        self.now, self.tran = 0.0, []
        PumpSession.made.append(self)

    def advance(self, until, tran):
        if PumpSession.abort_at is not None and until > PumpSession.abort_at:
            raise loop_deck.SimulationError("'resume': doAnalyses: TRAN:  Timestep too small; time = 4.149e-08")
        self.tran.append(tran)
        self.now = until
        return until

    def wave(self, vectors, name=None):
        t = np.linspace(0, self.now, int(self.now / 1e-12) + 1)
        cm, vd = PumpSession.cm(t), PumpSession.vd(t)
        return {"time": t, "v(vcp)": cm + vd / 2, "v(vcn)": cm - vd / 2}

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


@pytest.fixture
def pump_session(monkeypatch):
    PumpSession.made, PumpSession.abort_at = [], None
    monkeypatch.setattr(loop_preset.ngspice, "Session", PumpSession)
    return PumpSession


def test_the_common_mode_is_read_once_it_is_steady_under_the_pump(tmp_path, pump_session):
    # 450 mV until the pump comes on, then 6 mV low and back with a 10 ns time constant, while
    # vcp - vcn sits 1 mV below its preset of 10 mV; two looks differ by less than 0.05 mV from
    # the look that ends 44 ns after the pump came on
    on = loop_preset.PUMP_ON
    pump_session.cm = lambda t: 0.450 - 0.006 * (t > on) * np.exp(-np.clip(t - on, 0, None) / 10e-9)
    pump_session.vd = lambda t: 0.009 + 0 * t
    common_mode, move, steady = loop_preset.pump_control(DECK_CORNER, tmp_path, 0.010, BIAS)
    assert steady == pytest.approx(on + 44e-9, abs=1e-12)
    assert common_mode == pytest.approx(0.450 - 0.006 * 10 / 4 * (np.exp(-4.0) - np.exp(-4.4)), abs=1e-6)
    assert move == pytest.approx(-0.001, abs=1e-6)
    assert f"0 {loop_preset.PUMP_STEP:g} uic" in pump_session.made[0].tran[0]


def test_a_common_mode_that_drifts_on_fails_the_pump_deck(tmp_path, pump_session):
    pump_session.cm = lambda t: 0.450 + 0.1 * t / 1e-6
    pump_session.vd = lambda t: 0 * t
    with pytest.raises(loop_deck.BenchError, match="not steady"):
        loop_preset.pump_control(DECK_CORNER, tmp_path, 0.0, BIAS)


def test_a_step_abort_in_the_pump_deck_fails_at_once(tmp_path, pump_session):
    pump_session.cm = lambda t: 0.450 + 0 * t
    pump_session.vd = lambda t: 0 * t
    pump_session.abort_at = 41.5e-9
    with pytest.raises(loop_deck.SimulationError, match="Timestep too small"):
        loop_preset.pump_control(DECK_CORNER, tmp_path, 0.0, BIAS)
    assert len(pump_session.made) == 1


def test_the_pump_deck_follows_the_loop_decks_timeline():
    # a reference edge half a nanosecond before the pump comes on at the first look
    assert loop_preset.PUMP_ON == loop_deck.FIRST_LOOK
    edges = loop_preset.CLOCK_START + loop_deck.EDGE / 2 + np.arange(5) * TREF
    assert edges[-1] == pytest.approx(loop_deck.FIRST_LOOK - 0.5e-9, abs=1e-12)
    deck = loop_preset.pump_deck_text(DECK_CORNER, 0.0, BIAS)
    assert "tran" not in deck


def test_a_window_mean_refuses_garbled_traces():
    t = np.linspace(0, 10e-9, 101)
    assert loop_preset.window_mean(t, t / 10e-9, 2e-9, 6e-9) == pytest.approx(0.4, abs=1e-6)
    with pytest.raises(loop_deck.BenchError):
        loop_preset.window_mean(t, np.where(t > 5e-9, np.nan, 0.0), 2e-9, 6e-9)
    with pytest.raises(loop_deck.BenchError):
        loop_preset.window_mean(t[:1], t[:1], 0.0, 0.0)


class OscillatorSession:
    """Stands in for the oscillator deck: f follows the control sources, 2.9 GHz/V through f0 at 0 V
    and cm_slope away from the deck's first common mode."""

    made = []

    def __init__(self, deck, folder, log_name=None):
        self.f0, self.slope, self.bend = OscillatorSession.f0, OscillatorSession.slope, OscillatorSession.bend
        self.control = None
        for line in open(deck).read().splitlines():
            if line.startswith("vcontrolp"):
                plus = float(line.split()[-1])
            if line.startswith("vcontroln"):
                minus = float(line.split()[-1])
                self.control, self.cm0 = plus - minus, (plus + minus) / 2
        self.segments = [(0.0, self.control, self.cm0)]
        self.now = 0.0
        self.advances = []
        OscillatorSession.made.append(self)

    def advance(self, until, tran):
        self.now = until
        self.advances.append(until)
        return until

    def command(self, text):
        name, _, value = text.partition(" dc = ")
        if name == "alter vcontrolp":
            self.plus = float(value)
        elif name == "alter vcontroln":
            minus = float(value)
            self.segments.append((self.now, self.plus - minus, (self.plus + minus) / 2))
        return ""

    def wave(self, vectors, name=None):
        t = np.arange(0, self.now, 2e-12)
        phase = np.zeros_like(t)
        ends = [segment[0] for segment in self.segments[1:]] + [self.now]
        for (start, control, cm), stop in zip(self.segments, ends):
            inside = t >= start
            f = self.f0 + self.slope * control - self.bend * control ** 2 + OscillatorSession.cm_slope * (cm - self.cm0)
            phase[inside] += 2 * np.pi * f * (np.minimum(t, stop) - start)[inside]
        return {"time": t, "v(vco_p)": 0.4 + 0.1 * np.sin(phase), "v(vco_n)": 0.4 - 0.1 * np.sin(phase)}

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


@pytest.fixture
def oscillator(monkeypatch):
    OscillatorSession.made = []
    OscillatorSession.f0, OscillatorSession.slope, OscillatorSession.bend = 4.997e9, 2.9e9, 0.0
    OscillatorSession.cm_slope = 0.0
    monkeypatch.setattr(loop_preset.ngspice, "Session", OscillatorSession)
    return OscillatorSession


@pytest.mark.parametrize("f0", [4.997e9, 5.004e9])
def test_the_oscillator_deck_lands_the_control_on_the_target(tmp_path, oscillator, f0):
    oscillator.f0 = f0
    oscillator.cm_slope = 0.675e9
    control, slope, points, cm_slope = loop_preset.vco_deck_control(DECK_CORNER, tmp_path, 8, 25, 0.448, 0.0, 2.5e9,
                                                                    5e9, BIAS, 48e-9)
    assert points[0][0] == 0.0 and points[0][1] == pytest.approx(f0, rel=1e-6)
    # the second point lies towards the target
    assert (points[1][0] - points[0][0]) * (5e9 - f0) > 0
    assert slope == pytest.approx(2.9e9, rel=1e-2)
    assert control == pytest.approx((5e9 - f0) / 2.9e9, abs=2e-6)
    # the first secant lands, and the point read there ends the search
    assert len(points) == 3 and abs(points[-1][1] / 5e9 - 1) < loop_preset.DECK_TOLERANCE
    # asked to read at 48 ns, the deck waits for the oscillator to settle
    assert oscillator.made[0].advances[0] == loop_preset.VCO_READY
    # the last point, 5 mV of common mode higher, gives the common-mode slope
    assert cm_slope == pytest.approx(0.675e9, rel=1e-3)
    assert oscillator.made[0].segments[-1][2] == pytest.approx(0.448 + loop_preset.CM_PROBE, abs=1e-6)


def test_the_secants_follow_a_flattening_curve(tmp_path, oscillator):
    # 2.3 GHz/V near 90 mV and falling by 40 GHz/V a volt: from 85 mV, 3.7e-3 low,
    # the first secant lands 1.7e-4 low
    oscillator.f0, oscillator.slope, oscillator.bend = 4.62428e9, 5.9e9, 20e9

    def f(v):
        return 4.62428e9 + 5.9e9 * v - 20e9 * v ** 2
    control, _, points, cm_slope = loop_preset.vco_deck_control(DECK_CORNER, tmp_path, 10, 29, 0.428, 0.085, 2.1e9,
                                                                5e9, BIAS, 84e-9)
    (v0, f0), (v1, f1), (v2, f2) = points[:3]
    assert abs(f2 / 5e9 - 1) > 1e-4
    assert 4 <= len(points) <= loop_preset.DECK_POINTS
    assert abs(points[-1][1] / 5e9 - 1) < loop_preset.DECK_TOLERANCE
    assert abs(f(control) / 5e9 - 1) < 1e-5
    assert oscillator.made[0].advances[0] == 84e-9
    assert cm_slope == pytest.approx(0.0, abs=1e5)


def test_an_oscillator_deck_far_from_the_vco_bench_fails(tmp_path, oscillator):
    with pytest.raises(loop_deck.BenchError):
        loop_preset.vco_deck_control(DECK_CORNER, tmp_path, 8, 25, 0.448, 0.0, 29e9, 5e9, BIAS, 84e-9)
    oscillator.slope = -2.9e9
    with pytest.raises(loop_deck.BenchError):
        loop_preset.vco_deck_control(DECK_CORNER, tmp_path, 8, 25, 0.448, 0.0, 2.9e9, 5e9, BIAS, 84e-9)


def test_a_stopped_oscillator_deck_fails(tmp_path, oscillator):
    oscillator.f0, oscillator.slope = 1e9, 0.0
    with pytest.raises(loop_deck.BenchError):
        loop_preset.vco_deck_control(DECK_CORNER, tmp_path, 8, 25, 0.448, 0.0, 2.9e9, 5e9, BIAS, 84e-9)
