"""The behavioural model in ngspice: the oscillator alone, then the whole loop."""

import math
import subprocess

import numpy as np
import pytest

from model import blocks, fit, run
from model.corner import Corner
from rungyro import measure, ngspice

VDD = 0.7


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


def fitted(bands=None):
    bands = bands or [band()]
    return fit.assemble({"corner": "test", "temp": 25}, bands, set(),
                        {"icp_unit": 1.25e-6, "icp_slope": 0.0, "pump_delay": 1e-12},
                        {"pfd_delay": 20e-12, "pfd_reset": 50e-12},
                        {"div2_delay": 130e-12, "counter_delay": 16e-12, "buffer_delay": 140e-12}, [])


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
.param vdd={VDD}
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
    header = tmp_path / "header.spice"
    header.write_text(f".temp 25\n.param vdd={VDD}\n.param res_scale=1\n.param cap_scale=1\n"
                      f".param wire_scale=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{run.ROOT / "circuits" / "filter.sp"}"\n')
    corner = Corner(header, netlist, tmp_path / "corner", "test")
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


@pytest.mark.parametrize("ratio_m", [8, 9, 10, 11, 12])
def test_counter_divides_by_twice_the_ratio_code(tmp_path, osdi, monkeypatch, ratio_m):
    monkeypatch.setattr(run, "OSDI", osdi)
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VDD}\n.param res_scale=1\n.param cap_scale=1\n.param wire_scale=1\n.temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{run.ROOT / "circuits" / "filter.sp"}"\n')
    corner = Corner(header, netlist, tmp_path, "test")
    params = tmp_path / "params.spice"
    params.write_text(fit.params_text(fitted(), 1e-12))
    deck = tmp_path / "count.sp"
    deck.write_text(run.deck_text(corner, params, (8, 31, ratio_m, 8), 0.0).replace(
        ".endc", "tran 1p 40n 0 1p uic\nset wr_singlescale\nset wr_vecnames\n"
                 "wrdata count.txt v(xtop.fb) v(xtop.vco_p) v(xtop.vco_n)\n.endc"))
    ngspice.run(deck, tmp_path)
    wave = blocks.read_wave(tmp_path / "count.txt")
    t = wave["time"]
    fb = measure.crossings(t, wave["v(xtop.fb)"], VDD / 2, "rise")
    vco = measure.differential_crossings(t, wave["v(xtop.vco_p)"], wave["v(xtop.vco_n)"], "rise")
    counts = measure.cycle_counts(fb[1:], vco)
    assert counts.size >= 2
    assert np.all(counts == 2 * ratio_m)
