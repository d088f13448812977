"""The behavioural model in ngspice: the oscillator alone, then the whole loop."""

import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import blocks, fit, lock, run, twin
from model.corner import Corner
from rungyro import logic_codes, measure, ngspice

VDD = 0.7
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"


def kit_header(folder):
    """A tt corner header as signoff writes it; the real filter has transistors, so the kit is loaded."""
    header = folder / "header.spice"
    header.write_text(f"* tt\n.include {MODELS}\n.temp 25\n.param vdd={VDD}\n.param res_scale=1\n"
                      f".param cap_scale=1\n.param wire_scale=1\n")
    return header


def filter_corner(folder, name="test"):
    netlist = folder / "cells.spice"
    netlist.write_text(f'.include "{run.ROOT / "circuits" / "filter.sp"}"\n')
    return Corner.from_header(kit_header(folder), netlist, folder / name, name)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("osdi") / "vco.osdi"
    subprocess.run(["openvaf", str(run.ROOT / "model" / "vco.va"), "-o", str(out)], check=True,
                   capture_output=True)
    return out


def band(fc=5.0e9, q=12, zero=9.5, growth=2e9, start=3e-9):
    f = {v: (fc + 2.9e9 * v) / 1e9 for v in (-0.12, 0.0, 0.12)}
    return fit.band_fit({"band": 8, "f": f, "amp": {v: 160.0 for v in f}, "q": q, "q_stop": 9, "zero": zero,
                         "f_q31": (fc - 0.2e9) / 1e9, "amp_q31": 240.0, "growth": growth, "start_s": start,
                         "cm": 0.4})


PLAN_SIDE = {"r1": 15e3, "c1": 8e-12, "c2": 0.4e-12}
PLAN_FILTER = {"corner": {"label": "plan", "plus": PLAN_SIDE, "minus": PLAN_SIDE,
                          "bypass_plus": 700.0, "bypass_minus": 700.0}, "cases": []}


def fitted(bands=None):
    bands = bands or [band()]
    return fit.assemble({"corner": "test", "temp": 25}, bands, set(),
                        {"icp_unit": 1.25e-6, "icp_lock_unit": 1.25e-6, "icp_slope": 0.0, "pump_delay": 1e-12},
                        {"pfd_delay": 20e-12, "pfd_reset": 50e-12, "wide_delay": 230e-12},
                        {"div2_delay": 130e-12, "counter_delay": 16e-12, "buffer_delay": 140e-12}, PLAN_FILTER)


def trim_pwl(steps):
    """Sources for trim0..4 from a list of (time, code)."""
    lines = []
    for k in range(5):
        level = VDD * ((steps[0][1] >> k) & 1)
        points = [f"0 {level:g}"]
        for time, code in steps[1:]:
            new = VDD * ((code >> k) & 1)
            points.append(f"{time:.4g} {level:g} {time + 20e-12:.4g} {new:g}")
            level = new
        lines.append(f"vt{k} trim{k} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def oscillator(tmp_path, osdi, steps, enable, stop, control=0.0):
    fitted_model = fitted()
    params = tmp_path / "params.spice"
    params.write_text(fit.params_text(fitted_model, 1e-12))
    deck = tmp_path / "osc.sp"
    deck.write_text(f"""* oscillator alone
.include "{kit_header(tmp_path)}"
.include "{params}"
vdd vdd 0 {VDD}
ven en 0 pwl({enable})
vcp vcp 0 {0.45 + control / 2}
vcn vcn 0 {0.45 - control / 2}
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 {VDD}
{trim_pwl(steps)}
nvco vdd 0 en outp outn vcp vcn band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ib vco_fit
.control
pre_osdi {osdi}
tran 1p {stop} 0 1p
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(outp) v(outn)
.endc
.end
""")
    ngspice.run(deck, tmp_path)
    wave = blocks.read_wave(tmp_path / "osc.txt")
    return wave["time"], wave["v(outp)"] - wave["v(outn)"], fitted_model


def window(t, vd, start, stop):
    sel = (t >= start) & (t <= stop)
    edges = measure.crossings(t[sel], vd[sel], 0.0, "rise")
    return (measure.frequency(edges) if edges.size > 2 else 0.0), float(np.ptp(vd[sel]))


def test_oscillator_runs_at_its_fitted_frequency_and_swing(tmp_path, osdi):
    # started at q = 31, then held at the calibrated code
    t, vd, fitted_model = oscillator(tmp_path, osdi, [(0, 31), (5e-9, 12)], "0 0 1n 0 1.02n 0.7", "18n",
                                     control=0.05)
    b = fitted_model["bands"][0]
    f, swing = window(t, vd, 15e-9, 18e-9)
    assert f == pytest.approx(b["fc"] + b["kv"] * 0.05, rel=2e-5)
    assert swing == pytest.approx(2 * b["ac"], rel=0.01)


def test_oscillator_starts_in_its_start_time_and_decays_below_its_trim_zero(tmp_path, osdi):
    # q = 31 from en at 1 ns, q = 9 (below the zero at 9.5) from 12 ns, back to 31 at 20 ns
    t, vd, fitted_model = oscillator(tmp_path, osdi, [(0, 31), (12e-9, 9), (20e-9, 31)],
                                     "0 0 1n 0 1.02n 0.7", "30n")
    b = fitted_model["bands"][0]
    peak = np.maximum.accumulate(np.abs(vd))
    start = t[np.argmax(peak >= 0.9 * b["am"])] - 1e-9
    assert start == pytest.approx(b["start_s"], rel=0.1)
    _, before = window(t, vd, 10e-9, 12e-9)
    _, after = window(t, vd, 18e-9, 20e-9)
    assert after < 0.9 * before
    # the decayed tank does not come back by itself within 10 ns: the trim's restart pulses en
    _, late = window(t, vd, 28e-9, 30e-9)
    assert late < before


def test_oscillator_stays_off_without_an_en_edge(tmp_path, osdi):
    t, vd, _ = oscillator(tmp_path, osdi, [(0, 31)], "0 0 10n 0", "10n")
    assert np.ptp(vd) < 1e-6


def test_loop_locks_from_a_phase_step(tmp_path, osdi, monkeypatch):
    monkeypatch.setattr(run, "OSDI", osdi)
    corner = filter_corner(tmp_path)
    model = fitted()
    control = (5.0e9 - model["bands"][0]["fc"]) / model["bands"][0]["kv"]
    result = run.phase_step(corner, model, (8, 12, 10, 8), control, max_settle=0.6e-6)
    figures = result["figures"]
    # fb leads the reference by the 100 ps step at first, then the loop pulls it in
    assert figures["first"] == pytest.approx(-100e-12, abs=5e-12)
    assert abs(figures["settled"]) < 10e-12
    assert 0 < figures["overshoot"] < 50e-12
    assert figures["fb_period"] == pytest.approx(20 / 5.0e9, rel=1e-4)
    assert not math.isnan(figures["settling"])


def test_twin_presets_the_control_from_the_fitted_band():
    model = fitted([band(fc=4.99e9)])
    assert twin.preset_control(model, 5.0e9) == pytest.approx(10e6 / 2.9e9, rel=1e-6)
    assert twin.preset_control(model, 4.98e9) == pytest.approx(-10e6 / 2.9e9, rel=1e-6)
    with pytest.raises(run.ModelError):
        twin.preset_control(model, 5.5e9)


def test_fine_fb_takes_the_time_step_out_of_the_fb_edges():
    # VCO crossings 200 ps apart with a slow drift; fb is the 8th crossing of each
    # 20 put 160.3 ps later, then rounded onto a 0.5 ps grid
    vco = np.arange(400) * 200e-12 + 1e-15 * np.arange(400) ** 2
    true = vco[8::20] + 160.3e-12
    fb = np.round(true / 0.5e-12) * 0.5e-12
    fine = twin.fine_fb(fb, vco, 160e-12)
    assert np.max(np.abs(fine - true)) < 0.05e-12
    assert np.ptp(fb - true) > 0.3e-12
    # the same edges read against a delay half a VCO period off pick crossings either side
    with pytest.raises(run.ModelError):
        twin.fine_fb(fb + np.where(np.arange(fb.size) % 2, 100e-12, 0.0), vco, 260e-12)
    with pytest.raises(run.ModelError):
        twin.fine_fb(np.array([]), vco, 160e-12)


def test_twin_deck_hands_the_reference_from_fb_to_the_clock(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "OSDI", Path(__file__))
    corner = filter_corner(tmp_path)
    text = twin.deck_text(corner, tmp_path / "params.spice", (8, 12, 10, 10), 0.0)
    assert "bref ref 0 v=v(xtop.fb)*(1-v(sel))+v(clock)*v(sel)" in text
    assert not any(line.startswith("vref ") for line in text.splitlines())
    monkeypatch.setattr(run, "deck_text", lambda *args: "* no reference\n.end\n")
    with pytest.raises(run.ModelError):
        twin.deck_text(corner, tmp_path / "params.spice", (8, 12, 10, 10), 0.0)


def first_cycle_correction(icp, kvco, side, f_vco=5.0e9, pulse=100e-12, tref=4e-9):
    """Move of the next fb edge (s) after one pulse of `pulse` into both sides of the filter.

    The charge lands on C2 and leaks into C1 through R1, so the control
    decays from 2Q/C2 towards 2Q/(C1 + C2) with R1 C1 C2 / (C1 + C2).
    """
    r1, c1, c2 = side["r1"], side["c1"], side["c2"]
    charge = icp * pulse
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    area = 2 * charge * (tref / total + (1 / c2 - 1 / total) * tau * (1 - math.exp(-tref / tau)))
    return kvco * area / f_vco


def test_twin_step_starts_at_its_frequency_and_corrects_a_pulse_in_its_first_cycle(tmp_path, osdi, monkeypatch):
    # fb 100 ps early at the step edge: one dn pulse of 100 ps, at icode 10 and
    # 1.25 uA a code, moves the next fb edge by about 10.6 ps
    monkeypatch.setattr(run, "OSDI", osdi)
    corner = filter_corner(tmp_path)
    model = fitted()
    control = twin.preset_control(model, 5.0004e9)
    result = twin.phase_step(corner, model, (8, 12, 10, 10), control, max_settle=0.6e-6)
    figures, errors = result["figures"], result["errors"]
    assert figures["f_before_hz"] == pytest.approx(5.0004e9, rel=2e-5)
    assert errors[0] == pytest.approx(-100e-12, abs=2e-12)
    # the VCO runs 80 ppm fast, so fb comes 0.32 ps earlier each cycle
    expected = first_cycle_correction(10 * 1.25e-6, 2.9e9, PLAN_SIDE) - 80e-6 * 4e-9
    assert errors[1] - errors[0] == pytest.approx(expected, rel=0.1, abs=0)
    assert result["times"][0] == 0 and result["times"][1] == pytest.approx(4e-9, rel=1e-3)


def test_twin_step_of_30_ps_carries_the_pumps_short_pulse_excess(tmp_path, osdi, monkeypatch):
    # a lone 30 ps dn pulse with a bump of 1 over 30 ps delivers 1 + 1/e times Icp x 30 ps
    monkeypatch.setattr(run, "OSDI", osdi)
    corner = filter_corner(tmp_path)
    model = dict(fitted(), pump_bump=1.0, pump_bump_time=30e-12)
    control = twin.preset_control(model, 5.0e9)
    result = twin.phase_step(corner, model, (8, 12, 10, 10), control, step_offset=30e-12, max_settle=0.3e-6)
    errors = result["errors"]
    assert errors[0] == pytest.approx(-30e-12, abs=1e-12)
    expected = first_cycle_correction(10 * 1.25e-6 * (1 + math.exp(-1)), 2.9e9, PLAN_SIDE, pulse=30e-12)
    # the model's detector sees fb about 0.8 ps earlier than it is measured, which adds a few percent
    assert errors[1] - errors[0] == pytest.approx(expected, rel=0.12, abs=0)


def count_ratio(tmp_path, osdi, monkeypatch, ratio_m, model):
    """VCO periods in each fb period of the model at band 8, q = 31 (codes held, loop open)."""
    monkeypatch.setattr(run, "OSDI", osdi)
    corner = filter_corner(tmp_path)
    params = tmp_path / "params.spice"
    params.write_text(fit.params_text(model, 1e-12))
    deck = tmp_path / "count.sp"
    deck.write_text(run.deck_text(corner, params, (8, 31, ratio_m, 8), 0.0).replace(
        ".endc", "tran 1p 40n 0 1p uic\nset wr_singlescale\nset wr_vecnames\n"
                 "wrdata count.txt v(xtop.fb) v(xtop.xanalog.vco_p) v(xtop.xanalog.vco_n)\n.endc"))
    ngspice.run(deck, tmp_path)
    wave = blocks.read_wave(tmp_path / "count.txt")
    t = wave["time"]
    fb = measure.crossings(t, wave["v(xtop.fb)"], VDD / 2, "rise")
    vco = measure.differential_crossings(t, wave["v(xtop.xanalog.vco_p)"], wave["v(xtop.xanalog.vco_n)"], "rise")
    return measure.cycle_counts(fb[1:], vco)


@pytest.mark.parametrize("ratio_m", [8, 9, 10, 11, 12])
def test_counter_divides_by_twice_the_ratio_code(tmp_path, osdi, monkeypatch, ratio_m):
    counts = count_ratio(tmp_path, osdi, monkeypatch, ratio_m, fitted())
    assert counts.size >= 2
    assert np.all(counts == 2 * ratio_m)


def test_divider_keeps_count_above_one_over_its_delay(tmp_path, osdi, monkeypatch):
    # 8.3 GHz at q = 31: a period of 120 ps, shorter than the 130 ps divide-by-2 delay
    counts = count_ratio(tmp_path, osdi, monkeypatch, 10, fitted([band(fc=8.5e9)]))
    assert counts.size >= 2
    assert np.all(counts == 20)


def test_wide_follows_the_pulse_width_against_its_threshold(tmp_path, osdi, monkeypatch):
    # pump off, the VCO at exactly 5 GHz; the reference lags fb by 100, 400 and 100 ps in turn
    monkeypatch.setattr(run, "OSDI", osdi)
    corner = filter_corner(tmp_path)
    params = tmp_path / "params.spice"
    params.write_text(fit.params_text(fitted(), 2e-12))
    deck = tmp_path / "wide.sp"
    deck.write_text(run.deck_text(corner, params, (8, 12, 10, 0), 0.0))
    tran = "tran 2p 200n 0 2p uic"
    with ngspice.Session(deck, tmp_path) as session:
        session.advance(40e-9, tran)
        fb = measure.crossings(session.wave(["v(xtop.fb)"])["time"], session.wave(["v(xtop.fb)"])["v(xtop.fb)"],
                               VDD / 2, "rise")
        wide = []
        now = 40e-9
        for lag in (100e-12, 400e-12, 100e-12):
            # alter the reference while it is low, and start it after the next fb edge
            next_fb = fb[-1] + run.TREF * math.ceil((now + 1e-9 - fb[-1]) / run.TREF)
            run.place_reference(session, next_fb + lag - run.EDGE / 2, VDD)
            now = session.advance(next_fb + 8 * run.TREF, tran)
            wave = session.wave(["v(xtop.wide)", "v(xtop.dn)"])
            wide.append(bool(wave["v(xtop.wide)"][-1] > VDD / 2))
    assert wide == [False, True, False]


def test_logic_calibrates_and_locks_the_model_from_reset(tmp_path, osdi, monkeypatch):
    # The fitted band 8 runs near 5 GHz with its zero at 9.5, and the other
    # bands lie 6.4 % apart, so at N = 20 the calibration ends in band 8 with
    # q_stop = 9 and q = 9 plus the reset margin of 10, and locks.
    monkeypatch.setattr(lock, "OSDI", osdi)
    corner = filter_corner(tmp_path)
    result = lock.lock_run(corner, fitted(), 20, limit=4e-6)
    outcome = result["outcome"]
    assert outcome["cal_fail"] == 0
    assert (outcome["band"], outcome["trim"], outcome["m"], outcome["icode"]) == (8, 19, 10, logic_codes.ICODE)
    assert 1e-6 < outcome["lock_time"] < 4e-6
    codes = result["codes"]
    # no enable before the reset is released, and hold on until the acquisition
    before = codes["time"] < lock.RESET
    assert not codes["en"][before].any() and codes["hold"][before].all()
    assert codes["hold"][-1] == 0
