import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco_bench as vb  # noqa: E402
import vco_checks  # noqa: E402
from rungyro.measure import MeasureError  # noqa: E402
from rungyro.vco_figures import FigureError  # noqa: E402

TWO_PI = 2 * math.pi


def impedance(poles, residues, freq, direct=5.0):
    """Z(j 2 pi f) of conjugate pairs (given by their upper pole) and real poles."""
    s = 1j * TWO_PI * freq
    z = np.full(freq.shape, direct, dtype=complex)
    for p, r in zip(poles, residues):
        if p.imag > 0:
            z += r / (s - p) + np.conj(r) / (s - np.conj(p))
        else:
            z += r.real / (s - p.real)
    return z


FREQ = np.logspace(3, math.log10(3e10), 450)
TANK = complex(TWO_PI * 30e6, TWO_PI * 4.2e9)           # main pair, growing at +30 MHz
SLOW = complex(-TWO_PI * 80e6, TWO_PI * 0.35e9)          # slow pair, decaying
REAL = complex(-TWO_PI * 2e9, 0)


def tank_z(main=TANK, slow=SLOW):
    return impedance([main, slow, REAL], [complex(2.7e12, 1e10), complex(3e10, 0), complex(4e12, 0)], FREQ)


# vector fit

def test_vector_fit_keeps_a_growing_pair_in_the_right_half_plane():
    poles, residues, error = vb.vector_fit(FREQ, tank_z(), vb.start_poles(2e3, 1.5e10, 10, 4))
    assert error < 1e-6
    main = min(poles, key=lambda p: abs(p - TANK))
    assert main.real / TWO_PI == pytest.approx(30e6, rel=1e-3)
    assert main.imag / TWO_PI == pytest.approx(4.2e9, rel=1e-5)


def test_vector_fit_finds_a_decaying_slow_pair_with_its_sign():
    poles, _, _ = vb.vector_fit(FREQ, tank_z(), vb.start_poles(2e3, 1.5e10, 10, 4))
    slow = min(poles, key=lambda p: abs(p - SLOW))
    assert slow.real / TWO_PI == pytest.approx(-80e6, rel=1e-3)
    assert slow.imag / TWO_PI == pytest.approx(0.35e9, rel=1e-4)


def test_vector_fit_rejects_garbage():
    z = tank_z()
    z[10] = np.nan
    with pytest.raises(FigureError):
        vb.vector_fit(FREQ, z, vb.start_poles(2e3, 1.5e10, 10, 4))
    with pytest.raises(FigureError):
        vb.vector_fit(FREQ[:20], tank_z()[:20], vb.start_poles(2e3, 1.5e10, 10, 4))
    with pytest.raises(FigureError):
        vb.vector_fit(FREQ[::-1], tank_z()[::-1], vb.start_poles(2e3, 1.5e10, 10, 4))


def test_tank_modes_and_the_main_mode():
    modes = vb.tank_modes(FREQ, tank_z())
    main = vb.main_mode(modes)
    assert main.imag / TWO_PI == pytest.approx(4.2e9, rel=1e-4)
    assert vb.main_mode(list(reversed(modes))) == main


def test_main_mode_takes_the_largest_residue_in_either_order():
    strong, weak = (complex(1, TWO_PI * 5e9), 3e12), (complex(2, TWO_PI * 1.7e9), 2e8)
    assert vb.main_mode([strong, weak]) == strong[0]
    assert vb.main_mode([weak, strong]) == strong[0]
    with pytest.raises(FigureError):
        vb.main_mode([(complex(-1, TWO_PI * 0.3e9), 1e9)])


def test_other_growth_reads_the_fastest_other_mode_in_either_order():
    main = complex(TWO_PI * 50e6, TWO_PI * 5e9)
    fast, slow = complex(TWO_PI * 20e6, TWO_PI * 0.4e9), complex(-TWO_PI * 90e6, TWO_PI * 0.2e9)
    buffer = complex(TWO_PI * 130e6, TWO_PI * 1.73e9)
    for order in ([main, fast, slow, buffer], [buffer, slow, fast, main]):
        modes = [(p, 1.0) for p in order]
        assert vb.other_growth(modes, main) == pytest.approx(130e6)
        assert vb.other_growth(modes, main, below=1e9) == pytest.approx(20e6)
    assert vb.other_growth([(main, 1.0), (fast, 1.0)], main, load_poles=[fast]) is None


def test_q_stop_from_a_linear_growth_rate():
    # rate crosses zero at q = 17.4: codes up to 17 are stable
    sigma = {q: 40e6 * (q - 17.4) for q in (31, 0, 17, 18)}
    assert vb.q_stop_estimate(sigma) == 17
    assert vb.q_stop_estimate({31: 40e6 * 13.6, 0: -40e6 * 17.4}) == 17
    # a rate of exactly zero is not negative, so that code is not stable
    assert vb.q_stop_estimate({31: 40e6 * 14, 0: -40e6 * 17}) == 16
    assert vb.q_stop_estimate({31: 5e6, 0: 1e6}) == -1
    assert vb.q_stop_estimate({31: -5e6, 0: -300e6}) == 31


def test_q_stop_rejects_a_falling_or_broken_rate():
    with pytest.raises(FigureError):
        vb.q_stop_estimate({31: -100e6, 0: 100e6})
    with pytest.raises(FigureError):
        vb.q_stop_estimate({31: float("nan"), 0: -1e6})
    with pytest.raises(FigureError):
        vb.q_stop_estimate({31: 1e6})


# waveforms

def tone_wave(f=4e9, amplitude=0.1, rate=0.0, stop=12e-9, points=40):
    t = np.arange(int(stop * f * points)) / (f * points)
    return t, amplitude * np.exp(rate * t) * np.sin(TWO_PI * f * t)


def test_growth_rate_of_a_growing_and_a_decaying_tone():
    t, v = tone_wave(rate=2e8)
    assert vb.growth_rate(t, v, 1e-9, 11e-9) == pytest.approx(2e8, rel=0.03)
    t, v = tone_wave(rate=-3e8)
    assert vb.growth_rate(t, v, 1e-9, 11e-9) == pytest.approx(-3e8, rel=0.03)


def test_tone_frequency_and_swing():
    t, v = tone_wave(f=5.3e9, amplitude=0.09)
    f, swing = vb.tone(t, v + 0.4, 2e-9, 3.5e-9)
    assert f == pytest.approx(5.3e9, rel=1e-4)
    assert swing == pytest.approx(0.18, rel=0.01)


def test_envelope_spread_and_first_time():
    t, v = tone_wave(rate=1e8)
    # windows 2.5 ns apart, centre to centre: (e^x - 1) over the mean of the two ends
    rise = math.exp(1e8 * 2.5e-9)
    assert vb.spread(t, v, 8e-9, 11e-9) == pytest.approx((rise - 1) / ((rise + 1) / 2), rel=0.05)
    flat = tone_wave()
    assert vb.spread(*flat, 2e-9, 10e-9) < 0.01
    level = 0.1 * math.exp(1e8 * 5e-9) * 2
    reached = vb.first_time(t, v, 0.0, level)
    assert 4.5e-9 < reached < 5.6e-9
    assert vb.first_time(t, v, 0.0, 100.0) is None
    decaying = tone_wave(rate=-4e8)
    gone = vb.first_time(*decaying, 0.0, 0.02, above=False)
    # 0.2 e^(-4e8 t) falls to 0.02 at 5.76 ns; the answer is the end of that window or the next
    assert 5.76e-9 < gone <= 6.5e-9 + 1e-15


def test_waveform_figures_reject_garbage():
    t, v = tone_wave()
    with pytest.raises(MeasureError):
        vb.envelope(t, v[:-1])
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        vb.growth_rate(t, bad, 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        vb.tone(t, np.zeros_like(t), 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        vb.envelope(t, v, start=0.0, stop=20e-9)


# device and loop figures

@pytest.mark.parametrize("mexp", [4.0, 2.491])
def test_vdsat_inverts_vdseff(mexp):
    vds, vdsat = 0.2, 0.08
    vdseff = vds / (1 + (vds / vdsat) ** mexp) ** (1 / mexp)
    assert vb.vdsat(vds, vdseff, mexp) == pytest.approx(vdsat, rel=1e-9)
    assert vb.vdsat(-vds, -vdseff, mexp) == pytest.approx(vdsat, rel=1e-9)
    with pytest.raises(FigureError):
        vb.vdsat(vds, float("nan"), mexp)


def test_vtoi_pole_of_a_single_pole():
    freq = np.logspace(6, 11, 500)
    gain = 0.8 / (1 + 1j * freq / 800e6)
    out = vb.vtoi_pole(freq, gain)
    assert out["gain_per_v"] == pytest.approx(0.8, rel=1e-3)
    assert out["pole_hz"] == pytest.approx(800e6, rel=0.01)
    assert out["phase_deg"] == pytest.approx(-math.degrees(math.atan(150 / 800)), abs=0.1)
    with pytest.raises(FigureError):
        vb.vtoi_pole(freq, np.full(freq.shape, 0.8, dtype=complex))


def test_drift_room_takes_half_of_each_neighbouring_step():
    centres = {0: 4.0, 1: 4.28, 2: 4.58}
    ranges = {b: (c * 0.93, c * 1.07) for b, c in centres.items()}
    room = vb.drift_room(ranges, centres)
    assert room[0] == pytest.approx(7.0 - 3.5 - 1.6, abs=0.01)
    assert room[1] == pytest.approx(min(7.0 - 3.5, 7.0 - 50 * (4.58 / 4.28 - 1)) - 1.6, abs=0.01)
    ranges[2] = (4.58 * 0.97, 4.58 * 1.07)
    assert vb.drift_room(ranges, centres)[2] == pytest.approx(3.0 - 50 * (4.58 / 4.28 - 1) - 1.6, abs=0.01)


def test_netlist_readers():
    text = ".subckt a x y\nN1 x y 0 0 nmos_lvt nfin=1\nN2 x y 0 0 nmos_lvt nfin=1\n.ends a\n" \
           ".subckt b x\nR1 x 0 1k\nN3 x x 0 0 nmos_lvt nfin=1\n.ends b\n"
    assert vb.subckt_devices(text) == {"a": 2, "b": 1}
    assert vb.read_param(".param vdd=0.665\n.param res_scale=1.15\n", "vdd") == 0.665
    with pytest.raises(vb.BenchError):
        vb.read_param(".param res_scale=1.15\n", "vdd")


def test_initial_conditions_from_an_op_listing():
    listing = "outp = 4.1e-01\nxvco.tail = 1.9e-01\nvsupply#branch = -1e-03\nxvco.nc_tp#di = 0.7\ndiv_p = 0.55\n"
    lines = vb.initial_lines(listing, 0.7).splitlines()
    assert lines[:2] == [".ic v(outp)=4.1e-01", ".ic v(xvco.tail)=1.9e-01"]
    # the divider starts latched whatever the listing held
    assert ".ic v(div_p)=0.679" in lines and ".ic v(div_n)=0.427" in lines
    assert ".ic v(xdiv.cp)=0.581" in lines and ".ic v(xdiv.cn)=0.462" in lines
    assert not any("#" in line for line in lines)
    with pytest.raises(vb.BenchError):
        vb.initial_lines("no values here\n", 0.7)


# figures of a corner

def fake_results(step=1.07, missing=()):
    small, tran = {}, {}
    for b in vb.BANDS:
        centre = 2.5e9 * step ** b
        small[b] = {"band": b, "q_stop": 12 + b // 4, "d_margin": 2.0 + 0.01 * b, "gain_ratio": 2.1,
                    "slow_growth": -3e8 - 1e6 * b, "other_growth": -3e8, "cm_damping": 0.55,
                    "headroom": {"ntail": 0.06 + 0.001 * b, "nptf_p": 0.09}, "cm_cal": 0.42, "sigma": {},
                    "freq": {}}
        tran[b] = {"band": b, "f": {0.0: centre, 0.12: centre * 1.07, -0.12: centre * 0.93},
                   "amp": {0.0: 0.2, 0.12: 0.21, -0.12: 0.19 + 0.001 * b}, "f_q31": centre * 0.8,
                   "amp_q31": 0.3, "cm_range": (0.41, 0.44),
                   "swing": {"ntail": 0.05, "nptf_p": 0.07, "nmp_p": 0.04}}
    for b in missing:
        tran[b] = {"band": b, "error": "stopped"}
    return {"small": small, "tran": tran}


class FakeBench:
    vco_devices, fallbacks, timepoints, core_seconds = 108, 0, 1e6, 60.0


def figures(lines):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if not line.startswith("#"))}


def test_report_gives_the_range_rows_and_the_least_figures():
    lines, unmeasured = vb.report(fake_results(), FakeBench())
    got = figures(lines)
    assert got["fmin_ghz"] == pytest.approx(2.5 * 0.93)
    assert got["fmax_ghz"] == pytest.approx(2.5 * 1.07 ** 15 * 1.07)
    assert got["step_min_pct"] == pytest.approx(7.0)
    assert got["amp_min_mvpp"] == pytest.approx(190.0)
    assert got["q_stop_min"] == 12 and got["q_stop_max"] == 15 and got["q_stop_step_max"] == 1
    assert got["slow_decay_mhz"] == pytest.approx(300.0)
    assert got["headroom_min_mv"] == pytest.approx(60.0)
    assert got["d_margin_min"] == pytest.approx(2.0)
    assert "overlap_pct" in got
    assert "start_ns" not in got and "vtoi_pole_mhz" in unmeasured


def test_report_leaves_the_range_unmeasured_when_a_band_fails():
    lines, unmeasured = vb.report(fake_results(missing=(15,)), FakeBench())
    assert "fmax_ghz" in unmeasured and "overlap_pct" in unmeasured
    assert any(line.startswith("# band 15") for line in lines)
    assert "fmin_ghz" in figures(lines)


def test_report_picks_the_worst_band_in_either_order():
    for worst in (0, 15):
        results = fake_results()
        results["small"][worst]["headroom"]["nptf_p"] = 0.021
        results["tran"][worst]["swing"]["ntail"] = 0.012
        results["tran"][worst]["amp"][0.0] = 0.155
        results["tran"][worst]["cm_range"] = (0.371, 0.462)
        got = figures(vb.report(results, FakeBench())[0])
        assert got["tail_headroom_min_mv"] == pytest.approx(21.0)
        assert got["headroom_min_mv"] == pytest.approx(21.0)
        assert got["tail_swing_headroom_min_mv"] == pytest.approx(12.0)
        assert got["swing_ntail_min_mv"] == pytest.approx(12.0)
        assert got["swing_nmp_p_min_mv"] == pytest.approx(40.0)
        assert got["headroom_nptf_p_min_mv"] == pytest.approx(21.0)
        assert got["swing_headroom_min_mv"] == pytest.approx(12.0)
        assert got["amp_min_mvpp"] == pytest.approx(155.0)
        assert got["cm_min_v"] == pytest.approx(0.371)
        assert got["cm_max_v"] == pytest.approx(0.462)


def test_report_gives_kvco_at_each_band_centre():
    got = figures(vb.report(fake_results(), FakeBench())[0])
    # f = c (1 + 0.07 v / 0.12) at the three points: slope 0.07 c / 0.12 per volt
    assert got["kvco_b0_ghz_per_v"] == pytest.approx(2.5 * 0.07 / 0.12, rel=1e-5)
    assert got["kvco_per_f_b15_per_v"] == pytest.approx(0.07 / 0.12, rel=1e-5)


def test_centre_slope_of_a_parabola_with_unequal_points():
    f = {-0.1: 4e9 - 0.1 * 3e9 + 0.01 * 5e9, 0.0: 4e9, 0.15: 4e9 + 0.15 * 3e9 + 0.0225 * 5e9}
    assert vb.centre_slope(f) == pytest.approx(3e9)
    falling = {v: 8e9 - x for v, x in f.items()}
    assert vb.centre_slope(falling) == pytest.approx(-3e9)
    with pytest.raises(FigureError):
        vb.centre_slope({-0.1: 1.0, 0.1: 2.0, 0.2: 3.0})
    with pytest.raises(FigureError):
        vb.centre_slope({-0.1: 1.0, 0.0: 2.0})


def test_window_mean_needs_samples_in_its_window():
    t = np.linspace(0, 10e-9, 101)
    assert vb.window_mean(t, 0.4 + t * 1e7, 4e-9, 6e-9) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        vb.window_mean(t, 0.4 + t, 10.5e-9, 11e-9)
    with pytest.raises(MeasureError):
        vb.window_mean(t, np.full(t.shape, np.nan), 4e-9, 6e-9)


# one band's transient on a made-up oscillator

class FakeOscillator:
    """Stands in for a bench session: a tone whose frequency follows control and supply.

    f = F0 (1 + KV v) (1 + KS (supply - vdd)); the swing is 300 mVpp at q = 31
    and 200 mVpp at any other code. `stop_at` makes a run end short there,
    and `empty_after` makes the written waveform stop at that time.
    """

    F0, KV, KS, VDD = 4e9, 0.6, 0.25, 0.7
    stop_at = None
    empty_after = None

    def __init__(self, bench, name, band, q=31, enable=True, transient=False, length=None, **_):
        self.q, self.enable, self.control, self.supply = q, enable, 0.0, self.VDD
        self.now, self.step, self.length = 0.0, None, length
        self.segments = []

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def set_enable(self, high):
        self.enable = high

    def set_trim(self, q):
        self.q = q

    def set_control(self, vdiff):
        self.control = vdiff

    def set_supply(self, volts):
        self.supply = volts

    def advance(self, until):
        if self.stop_at is not None and until > self.stop_at:
            raise vb.ngspice.SimulationError(f"the run stopped at {self.stop_at:.6e} s, short of {until:.6e} s")
        f = self.F0 * (1 + self.KV * self.control) * (1 + self.KS * (self.supply - self.VDD))
        amp = 0.0 if not self.enable else (0.15 if self.q == 31 else 0.1)
        self.segments.append((self.now, until, f, amp))
        self.now = until

    def wave(self):
        times, values, phase = [], [], 0.0
        for begin, end, f, amp in self.segments:
            t = np.linspace(begin, end, int(round((end - begin) * 80 * f)) + 1)[0 if not times else 1:]
            values.append(amp * np.sin(phase + 2 * math.pi * f * (t - begin)))
            times.append(t)
            phase += 2 * math.pi * f * (end - begin)
        t, vd = np.concatenate(times), np.concatenate(values)
        if self.empty_after is not None:
            keep = t < self.empty_after
            t, vd = t[keep], vd[keep]
        return t, vd, np.full(t.shape, 0.42), np.sign(vd)

    def swing(self, start, stop, saturation):
        return {"ntail": 0.05, "nptf_p": 0.07}


class FakeBench2:
    vdd = 0.7


def test_band_transient_reads_f_swing_and_kvco(monkeypatch):
    monkeypatch.setattr(vco_checks, "Run", FakeOscillator)
    r = vb.band_transient(FakeBench2(), 3, 14, 4e9, {})
    assert "error" not in r, r.get("error")
    assert r["f"][0.0] == pytest.approx(4e9, rel=2e-3)
    assert r["f"][0.12] == pytest.approx(4e9 * 1.072, rel=2e-3)
    assert r["f"][-0.12] == pytest.approx(4e9 * 0.928, rel=2e-3)
    assert vb.centre_slope(r["f"]) == pytest.approx(0.6 * 4e9, rel=0.02)
    assert r["amp"][0.0] == pytest.approx(0.2, rel=0.01)
    assert r["amp_q31"] == pytest.approx(0.3, rel=0.01)
    assert r["q"] == 14 + vb.MARGIN
    assert r["step"] == pytest.approx(vb.step_for(4e9))


class StepCommonMode(FakeOscillator):
    """The tank common mode sits at 0.40 V until 7 ns and at 0.44 V after."""

    def wave(self):
        t, vd, cm, dd = super().wave()
        return t, vd, np.where(t < 7e-9, 0.40, 0.44), dd


def test_band_transient_gives_the_least_and_largest_common_mode_in_order(monkeypatch):
    monkeypatch.setattr(vco_checks, "Run", StepCommonMode)
    r = vb.band_transient(FakeBench2(), 3, 14, 4e9, {})
    assert "error" not in r, r.get("error")
    low, high = r["cm_range"]
    assert low == pytest.approx(0.40, abs=2e-3)
    assert high == pytest.approx(0.44, abs=2e-3)


def test_cm_extreme_takes_window_means():
    t = np.linspace(0, 4e-9, 4001)
    cm = 0.42 + 0.03 * np.sign(np.sin(2 * math.pi * t / 2e-9))
    assert vb.cm_extreme(t, cm, 0.0, 4e-9, min) == pytest.approx(0.39, abs=1e-3)
    assert vb.cm_extreme(t, cm, 0.0, 4e-9, max) == pytest.approx(0.45, abs=1e-3)
    with pytest.raises(MeasureError):
        vb.cm_extreme(t, cm, 3.8e-9, 4e-9, min)


def test_band_transient_that_stops_short_is_a_failed_band(monkeypatch):
    monkeypatch.setattr(vco_checks, "Run", type("Short", (FakeOscillator,), {"stop_at": 9e-9}))
    r = vb.band_transient(FakeBench2(), 3, 14, 4e9, {})
    assert "short of" in r["error"]
    assert not r["f"]


def test_band_transient_with_an_empty_window_is_a_failed_band(monkeypatch):
    monkeypatch.setattr(vco_checks, "Run", type("Empty", (FakeOscillator,), {"empty_after": 6e-9}))
    r = vb.band_transient(FakeBench2(), 3, 14, 4e9, {})
    assert "error" in r
    assert "f" not in r or not r["f"]


def test_report_gives_the_fastest_load_mode_with_the_core_off():
    results = fake_results()
    results["load_poles"] = [complex(-TWO_PI * 400e6, TWO_PI * 1.7e9), complex(-TWO_PI * 90e6, TWO_PI * 8e6),
                             complex(TWO_PI * 6.8e9, 0)]
    assert figures(vb.report(results, FakeBench())[0])["rest_decay_mhz"] == pytest.approx(90.0)
    results["load_poles"] = list(reversed(results["load_poles"])) + [complex(TWO_PI * 131e6, TWO_PI * 1.73e9)]
    assert figures(vb.report(results, FakeBench())[0])["rest_decay_mhz"] == pytest.approx(-131.0)


def test_last_edge_of_the_divider_either_way():
    t = np.linspace(0, 10e-9, 1001)
    divided = np.where((t > 2e-9) & (t < 6.5e-9), 1.0, -1.0)
    assert vb.last_edge(t, divided, 1e-9) == pytest.approx(6.5e-9, abs=2e-11)
    assert vb.last_edge(t, -divided, 1e-9) == pytest.approx(6.5e-9, abs=2e-11)
    assert vb.last_edge(t, divided, 7e-9) == 7e-9
    with pytest.raises(MeasureError):
        vb.last_edge(t[:-1], divided, 1e-9)


def test_op_fallbacks_start_with_the_one_that_worked():
    assert vb.fallbacks_from(vb.OP_FALLBACKS[1]) == (vb.OP_FALLBACKS[1], vb.OP_FALLBACKS[0], vb.OP_FALLBACKS[2])
    assert vb.fallbacks_from(vb.OP_FALLBACKS[0]) == vb.OP_FALLBACKS
    with pytest.raises(vb.BenchError):
        vb.fallbacks_from("gmin=1")


def test_the_split_bench_keeps_the_names_other_benches_import():
    for name in ("CONTROL", "Q_MAX", "MAX_STEP", "MARGIN", "Bench", "Run", "BenchError", "load_point", "tone",
                 "window_mean", "spread", "small_signal_band", "loop_preset", "step_for", "band_transient"):
        assert hasattr(vb, name), name
    assert vb.Run is vco_checks.Run and vb.band_transient is vco_checks.band_transient


# runs at the 25 C codes: temperature and supply

import vco_drift  # noqa: E402


class FakeSession(FakeOscillator):
    """A tank whose f follows band, control and both supplies: F0 R^band (1 + KV v) (1 + KS dv) (1 + KB db).

    dv is the VCO side's supply against nominal and db the bias block's.
    `drift_per_ns` makes f creep so that it never settles.
    """

    R, KB = 1.07, 0.1
    drift_per_ns = 0.0

    def __init__(self, bench, name, band, q=31, enable=True, transient=False, length=None, **_):
        super().__init__(bench, name, band, q, enable, transient, length)
        self.bench, self.band, self.supply = bench, band, bench.supply
        self.bands_seen = [band]

    def set_band(self, band):
        self.band = band
        self.bands_seen.append(band)

    def advance(self, until):
        if self.stop_at is not None and until > self.stop_at:
            raise vb.ngspice.SimulationError(f"the run stopped at {self.stop_at:.6e} s, short of {until:.6e} s")
        f = (self.F0 * self.R ** self.band * (1 + self.KV * self.control) * (1 + self.KS * (self.supply - self.VDD))
             * (1 + self.KB * (self.bench.bias_supply - self.VDD)) * (1 + self.drift_per_ns * until * 1e9))
        amp = 0.0 if not self.enable else 0.1
        self.segments.append((self.now, until, f, amp))
        self.now = until


class SessionBench:
    vdd = 0.7

    def __init__(self, supply=0.7, bias_supply=0.7):
        self.supply, self.bias_supply = supply, bias_supply


def band_f(band, control=0.0, supply=0.7, bias=0.7):
    s = FakeSession
    return s.F0 * s.R ** band * (1 + s.KV * control) * (1 + s.KS * (supply - 0.7)) * (1 + s.KB * (bias - 0.7))


def test_code_session_reads_each_band_at_its_own_codes(monkeypatch):
    monkeypatch.setattr(vco_drift, "Run", FakeSession)
    plan = [(3, 24, ("control",), band_f(3)), (5, 25, (), band_f(5)), (4, 24, ("control",), band_f(4))]
    r = vco_drift.code_session(SessionBench(), plan, (0.8, 1.3), "t")
    assert "error" not in r, r.get("error")
    assert r["step"] == pytest.approx(vb.step_for(1.3 * band_f(5)))
    assert sorted(r["bands"]) == [3, 4, 5]
    for band in (3, 4, 5):
        assert r["bands"][band]["f"][0.0] == pytest.approx(band_f(band), rel=1e-3)
    assert r["bands"][4]["f"][0.12] == pytest.approx(band_f(4, 0.12), rel=1e-3)
    assert r["bands"][3]["f"][-0.12] == pytest.approx(band_f(3, -0.12), rel=1e-3)
    assert set(r["bands"][5]["f"]) == {0.0}


def test_code_session_moves_the_vco_side_alone_for_the_supply_read(monkeypatch):
    monkeypatch.setattr(vco_drift, "Run", FakeSession)
    bench = SessionBench(0.7175, 0.7175)
    r = vco_drift.code_session(bench, [(4, 24, ("supply",), band_f(4))], (0.85, 1.3), "t")
    assert "error" not in r, r.get("error")
    entry = r["bands"][4]
    assert entry["f"][0.0] == pytest.approx(band_f(4, 0.0, 0.7175, 0.7175), rel=1e-4)
    assert entry["f_vco_nominal"] == pytest.approx(band_f(4, 0.0, 0.7, 0.7175), rel=1e-4)


def test_code_session_refuses_fewer_than_50_steps_a_cycle(monkeypatch):
    monkeypatch.setattr(vco_drift, "Run", FakeSession)
    r = vco_drift.code_session(SessionBench(), [(4, 24, ("control",), band_f(4))], (0.8, 1.0), "t")
    assert "50 steps" in r["error"]


def test_code_session_that_stops_short_or_never_settles_fails(monkeypatch):
    monkeypatch.setattr(vco_drift, "Run", type("Short", (FakeSession,), {"stop_at": 6e-9}))
    r = vco_drift.code_session(SessionBench(), [(4, 24, (), band_f(4))], (0.8, 1.3), "t")
    assert "short of" in r["error"] and not r["bands"]
    monkeypatch.setattr(vco_drift, "Run", type("Creep", (FakeSession,), {"drift_per_ns": 1e-3}))
    r = vco_drift.code_session(SessionBench(), [(4, 24, (), band_f(4))], (0.8, 1.3), "t")
    assert "did not settle" in r["error"]


# a corner whose f follows a made-up law at the 25 C codes

F25 = {b: 2.5e9 * 1.07 ** b for b in vb.BANDS}
DRIFT_PER_C = 1e-4          # f at 125 C is 1 % up, at -40 C 0.65 % down
KS, KB = 0.3, 0.1           # pushing through the core and through ib_vco, per volt, as shares of f


def law(band, temp=25, control=0.0, supply=0.0, bias=0.0):
    kvco = 0.6 * (1 - 0.002 * (temp - 25))
    return F25[band] * (1 + DRIFT_PER_C * (temp - 25)) * (1 + kvco * control) * (1 + KS * supply) * (1 + KB * bias)


def law_entry(band, temp=25, supply=0.0):
    return {"f": {v: law(band, temp, v, supply, supply) for v in vb.CONTROL}, "amp": 0.2,
            "f_vco_nominal": law(band, temp, 0.0, 0.0, supply)}


class DriftBench:
    vdd = supply = bias_supply = 0.7

    def __init__(self, folder, temp):
        self.header = folder / "header.spice"
        self.header.write_text(f"* corner\n.temp {temp}\n.param vdd=0.7\n")
        self.folder, self.own = folder, temp
        self.variants = {}

    def variant(self, name, temp=None, supply=None, bias_supply=None):
        self.variants[name] = (temp, supply, bias_supply)
        other = type("Variant", (), {})()
        other.temp, other.supply, other.vdd = (self.own if temp is None else temp), supply or 0.7, 0.7
        return other


def fake_corner(own_temp, shift=0):
    """The corner's own runs, at own_temp with every q_stop `shift` codes off the 25 C one."""
    small = {b: {"q_stop": 12 + shift} for b in vb.BANDS}
    tran = {b: {"f": {v: law(b, own_temp, v) for v in vb.CONTROL}, "amp": {0.0: 0.2}, "step": 0.0}
            for b in vb.BANDS}
    return small, tran


def fake_runs(monkeypatch, sessions):
    def run_session(bench, plan, span, tag, agree=vco_drift.CODE_AGREE):
        sessions.append((tag, getattr(bench, "temp", None), [entry[0] for entry in plan]))
        temp = bench.temp
        supply = (bench.supply - 0.7) if tag.startswith("supply") else 0.0
        got = {band: law_entry(band, temp, supply) for band, *_ in plan}
        for band, _, reads, _ in plan:
            if "control" not in reads:
                got[band]["f"] = {0.0: got[band]["f"][0.0]}
            if "supply" not in reads:
                del got[band]["f_vco_nominal"]
        return got

    class SmallRun:
        def __init__(self, *args):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

    monkeypatch.setattr(vco_drift, "run_session", run_session)
    monkeypatch.setattr(vco_drift, "Run", SmallRun)
    monkeypatch.setattr(vco_drift, "small_signal_band", lambda bench, band, poles, run, guess: {"q_stop": 12})


def test_drift_corner_at_25_c_runs_both_temperature_ends_and_both_supplies(monkeypatch, tmp_path):
    sessions = []
    fake_runs(monkeypatch, sessions)
    small, tran = fake_corner(25)
    drift = vco_drift.drift_corner(DriftBench(tmp_path, 25), small, tran)
    assert "error" not in drift, drift.get("error")
    # 2.5 GHz * 1.07^b nearest 4.0, 4.5, 5.0, 5.5 and 6.0 GHz
    assert drift["used"] == {4.0e9: 7, 4.5e9: 9, 5.0e9: 10, 5.5e9: 12, 6.0e9: 13}
    assert [s[0] for s in sessions] == ["temp_-40", "temp_125", "supply_up", "supply_down"]
    assert all(s[2] == [7, 9, 10, 12, 13] for s in sessions)
    assert all(code == 12 + vb.MARGIN for code in drift["codes"].values())


def test_drift_figures_of_the_made_up_law(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [])
    small, tran = fake_corner(25)
    figures, rows = vco_drift.drift_figures(vco_drift.drift_corner(DriftBench(tmp_path, 25), small, tran))
    assert rows["temp_drift_pct"][1] == pytest.approx(1.0, rel=1e-6)
    assert figures["temp_drift_b10_m40_pct"] == pytest.approx(-0.65, rel=1e-6)
    # Kvco/f runs 0.678, 0.6 and 0.48 per volt at -40, 25 and 125 C
    assert rows["kvco_temp_ratio"][1] == pytest.approx(0.678 / 0.48, rel=1e-6)
    assert figures["pushing_b10_ghz_per_v"] == pytest.approx((KS + KB) * F25[10] / 1e9, rel=1e-6)
    assert figures["pushing_bias_ratio_b10"] == pytest.approx(KB / 0.6, rel=1e-6)
    assert figures["pushing_core_ratio_b10"] == pytest.approx(KS / 0.6, rel=1e-6)
    assert rows["pushing_ratio"][1] == pytest.approx((KS + KB) / 0.6, rel=1e-6)
    # +-7.2 % of fine range, half a 7 % step, 1.65 % of span and 1.4 % for 35 mV
    assert figures["fine_range_b10_high_pct"] == pytest.approx(7.2, rel=1e-6)
    assert figures["fine_offset_b10_low_pct"] == pytest.approx(3.5, rel=1e-6)
    assert figures["fine_temp_b10_pct"] == pytest.approx(1.65, rel=1e-6)
    assert figures["fine_supply_b10_pct"] == pytest.approx(1.4, rel=1e-6)
    assert rows["fine_range_margin_pct"][1] == pytest.approx(7.2 - 3.5 - 1.65 - 1.4, rel=1e-6)
    assert figures["band_5ghz"] == 10 and figures["f_5ghz_125_ghz"] == pytest.approx(F25[10] * 1.01 / 1e9)


def test_drift_rows_pick_the_worst_band_in_either_position(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [])
    for bad in (7, 13):
        small, tran = fake_corner(25)
        drift = vco_drift.drift_corner(DriftBench(tmp_path, 25), small, tran)
        hot = drift["at"][125][bad]["f"]
        drift["at"][125][bad]["f"] = {v: 1.05 * f for v, f in hot.items()}
        drift["at"][125][bad]["f"][0.12] -= 0.01 * hot[0.0]
        drift["supply"][bad]["up"]["f"][0.0] *= 1.01
        _, rows = vco_drift.drift_figures(drift)
        assert rows["temp_drift_pct"] == (bad, pytest.approx(100 * (1.01 * 1.05 - 1), rel=1e-6))
        assert rows["kvco_temp_ratio"][0] == bad
        assert rows["pushing_ratio"][0] == bad
        assert rows["fine_range_margin_pct"][0] == bad


def test_fine_range_margin_takes_the_narrower_side(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [])
    small, tran = fake_corner(25)
    for side, neighbour in (("high", 11), ("low", 9)):
        drift = vco_drift.drift_corner(DriftBench(tmp_path, 25), small, tran)
        # a neighbour 2 % further away costs that side 1 % more of calibration offset
        factor = 1.02 if side == "high" else 1 / 1.02
        drift["calibration"][neighbour]["f"] = {v: f * factor for v, f in drift["calibration"][neighbour]["f"].items()}
        figures, rows = vco_drift.drift_figures(drift)
        other = "low" if side == "high" else "high"
        assert figures[f"fine_margin_b10_{side}_pct"] < figures[f"fine_margin_b10_{other}_pct"] - 0.9
        margins = [value for name, value in figures.items() if name.startswith("fine_margin_")]
        assert rows["fine_range_margin_pct"][1] == pytest.approx(min(margins))


def test_drift_at_a_hot_corner_calibrates_at_25_c_first(monkeypatch, tmp_path):
    sessions = []
    fake_runs(monkeypatch, sessions)
    small, tran = fake_corner(125, shift=2)
    bench = DriftBench(tmp_path, 125)
    drift = vco_drift.drift_corner(bench, small, tran)
    assert "error" not in drift, drift.get("error")
    assert drift["used"] == {4.0e9: 7, 4.5e9: 9, 5.0e9: 10, 5.5e9: 12, 6.0e9: 13}
    tags = [s[0] for s in sessions]
    assert tags[0] == "cal_probe" and tags[-2:] == ["supply_up", "supply_down"]
    # the corner's own q_stop is 2 codes off, so 125 C gets its own session at the 25 C codes
    assert "temp_125" in tags and "temp_-40" in tags
    assert bench.variants["drift_t25"] == (25, None, None)
    assert bench.variants["drift_t125"] == (None, None, None)
    assert bench.variants["drift_supply_up"] == (25, pytest.approx(0.7175), pytest.approx(0.7175))
    assert bench.variants["drift_supply_down"] == (25, pytest.approx(0.6825), pytest.approx(0.6825))
    _, rows = vco_drift.drift_figures(drift)
    assert rows["temp_drift_pct"][1] == pytest.approx(1.0, rel=1e-6)


def test_drift_reuses_the_corners_own_runs_where_its_codes_match(monkeypatch, tmp_path):
    sessions = []
    fake_runs(monkeypatch, sessions)
    small, tran = fake_corner(-40)
    drift = vco_drift.drift_corner(DriftBench(tmp_path, -40), small, tran)
    assert "error" not in drift, drift.get("error")
    assert "temp_-40" not in [s[0] for s in sessions]
    assert drift["at"][-40][10]["f"][0.0] == pytest.approx(law(10, -40))


def test_drift_report_leaves_every_row_unmeasured_when_a_run_fails(monkeypatch, tmp_path):
    lines, unmeasured = vco_drift.drift_report({"error": "drift: temp_125 at band 9: short of 2e-8 s"})
    assert sorted(unmeasured) == sorted(vco_drift.ROWS)
    assert lines[0].startswith("# drift")
    fake_runs(monkeypatch, [])
    small, tran = fake_corner(25)
    drift = vco_drift.drift_corner(DriftBench(tmp_path, 25), small, tran)
    del drift["supply"][10]
    assert sorted(vco_drift.drift_report(drift)[1]) == sorted(vco_drift.ROWS)
    drift = vco_drift.drift_corner(DriftBench(tmp_path, 25), small, tran)
    lines, unmeasured = vco_drift.drift_report(drift)
    assert not unmeasured
    assert figures(lines)["temp_drift_pct"] == pytest.approx(1.0, rel=1e-5)


def test_report_carries_the_drift_rows_and_the_cost_of_each_part(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [])
    results = fake_results()
    small, tran = fake_corner(25)
    results["drift"] = vco_drift.drift_corner(DriftBench(tmp_path, 25), small, tran)
    results["cost"] = {"small": 80.0, "tran": 240.0, "total": 400.0}
    lines, unmeasured = vb.report(results, FakeBench())
    got = figures(lines)
    assert got["pushing_ratio"] == pytest.approx((KS + KB) / 0.6, rel=1e-5)
    assert got["core_tran_s"] == 240.0 and got["core_s"] == 400.0 and got["ngspice_analysis_s"] == 60.0
    results["drift"] = {"error": "drift: not run"}
    assert "fine_range_margin_pct" in vb.report(results, FakeBench())[1]


def test_drift_calibration_takes_a_second_pass_when_the_band_map_misleads(monkeypatch, tmp_path):
    sessions = []
    fake_runs(monkeypatch, sessions)
    small, tran = fake_corner(125)
    # the low bands run a few % faster at 125 C than the map from band 10 predicts
    for b, r in tran.items():
        r["f"] = {v: f * (1 + 0.01 * (10 - b)) for v, f in r["f"].items()}
    drift = vco_drift.drift_corner(DriftBench(tmp_path, 125), small, tran)
    assert "error" not in drift, drift.get("error")
    assert drift["used"] == {4.0e9: 7, 4.5e9: 9, 5.0e9: 10, 5.5e9: 12, 6.0e9: 13}
    tags = [s[0] for s in sessions]
    assert tags[:3] == ["cal_probe", "cal_pass0", "cal_pass1"]
    assert set(drift["calibration"][7]["f"]) == set(vb.CONTROL)


def test_edge_walk_finds_the_edge_from_either_side():
    # growth rate -3 MHz a code below 14.5 and rising through it
    def search(start, steps=6):
        sigma = {}

        def fit(q):
            sigma[q] = 3e6 * (q - 14.5)
        return vco_checks.edge_walk(fit, sigma, start, steps), sorted(sigma)

    assert search(14) == (14, [14, 15])
    assert search(11)[0] == 14 and search(18)[0] == 14
    assert search(5)[0] is None
    # a code with no resonance left decays
    sigma = {16: None, 17: 2e6}
    assert vco_checks.edge_walk(lambda q: sigma.setdefault(q, None), sigma, 16) == 16
