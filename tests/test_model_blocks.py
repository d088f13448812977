import math

import numpy as np
import pytest

from model import blocks
from rungyro.measure import MeasureError


def test_filter_side_values_from_its_admittance():
    r1, c1, c2 = 15e3, 8e-12, 0.4e-12

    def admittance(f):
        s = 2j * math.pi * f
        return s * c2 + 1 / (r1 + 1 / (s * c1))

    side = blocks.side_values(admittance(1e3), admittance(1e10), 1e3, 1e10)
    assert side["r1"] == pytest.approx(r1, rel=1e-3)
    assert side["c1"] == pytest.approx(c1, rel=1e-3)
    assert side["c2"] == pytest.approx(c2, rel=1e-3)
    # C1 and C2 swapped by a factor show up
    wrong = blocks.side_values(admittance(1e3) * 2, admittance(1e10), 1e3, 1e10)
    assert wrong["c1"] > 1.9 * c1


def test_filter_side_that_is_not_an_rc_fails():
    with pytest.raises(MeasureError):
        blocks.side_values(complex(0, -1e-8), complex(1e-4, 1e-2), 1e3, 1e10)
    with pytest.raises(MeasureError):
        blocks.side_values(complex(float("nan"), 1e-8), complex(1e-4, 1e-2), 1e3, 1e10)


def pulse(t, start, width, level, edge=20e-12):
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return level * (rise - fall)


def test_pfd_delay_and_overlap():
    t = np.linspace(8e-9, 10e-9, 20001)
    wave = {"time": t, "v(ref)": pulse(t, 9e-9, 2e-9, 0.7), "v(fb)": pulse(t, 9e-9, 2e-9, 0.7),
            "v(up)": pulse(t, 9.021e-9, 54e-12, 0.7), "v(dn)": pulse(t, 9.023e-9, 52e-12, 0.7)}
    figures = blocks.pfd_figures(wave, 0.35, after=8.5e-9)
    assert figures["pfd_delay"] == pytest.approx(21e-12, abs=0.1e-12)
    assert figures["pfd_reset"] == pytest.approx(52e-12, abs=0.1e-12)
    # up and dn swapped in time: the overlap is the same, the delay follows up
    swapped = dict(wave, **{"v(up)": wave["v(dn)"], "v(dn)": wave["v(up)"]})
    assert blocks.pfd_figures(swapped, 0.35, 8.5e-9)["pfd_delay"] == pytest.approx(23e-12, abs=0.1e-12)


def test_pfd_without_overlap_or_edges_fails():
    t = np.linspace(8e-9, 10e-9, 2001)
    wave = {"time": t, "v(ref)": pulse(t, 9e-9, 2e-9, 0.7), "v(fb)": pulse(t, 9e-9, 2e-9, 0.7),
            "v(up)": pulse(t, 9.02e-9, 50e-12, 0.7), "v(dn)": pulse(t, 9.2e-9, 50e-12, 0.7)}
    with pytest.raises(MeasureError):
        blocks.pfd_figures(wave, 0.35, 8.5e-9)
    with pytest.raises(MeasureError):
        blocks.pfd_figures(dict(wave, **{"v(up)": np.zeros_like(t)}), 0.35, 8.5e-9)


def pump_wave(push, pull, delay=3e-12, push_lag=0.0):
    t = np.linspace(0, 14e-9, 14001)
    up = pulse(t, 1e-9, 20e-9, 0.7)
    # up crosses half its swing 10 ps after 1 ns; the pull crosses half its step `delay` later, and
    # the push follows it through a lag of push_lag
    step = np.clip((t - 1.01e-9 - delay) / 10e-12 + 0.5, 0, 1)
    lagged = step * (1 - np.exp(-np.clip(t - 1.01e-9 - delay, 0, None) / push_lag)) if push_lag else step
    # ammeters read the current into outp (vmp) and into outn (vmn)
    return {"time": t, "v(up)": up, "i(vmp)": 1e-7 + push * lagged, "i(vmn)": 2e-7 - pull * step}


def test_pump_step_reads_icp_and_delay():
    figures = blocks.pump_step(pump_wave(10e-6, 9e-6), 0.35, 1e-9, (5e-9, 14e-9), (0.5e-9, 1e-9))
    assert figures["icp"] == pytest.approx(9.5e-6, rel=1e-3)
    assert figures["delay"] == pytest.approx(3e-12, abs=0.5e-12)
    late = blocks.pump_step(pump_wave(10e-6, 9e-6, delay=9e-12), 0.35, 1e-9, (5e-9, 14e-9), (0.5e-9, 1e-9))
    assert late["delay"] == pytest.approx(9e-12, abs=0.5e-12)


def test_a_slow_push_leaves_the_pump_delay_at_the_pull():
    # the sources' line recovers over about 1.5 ns after UP closes, as Cdac holds it
    slow = blocks.pump_step(pump_wave(10e-6, 9e-6, push_lag=1.5e-9), 0.35, 1e-9, (5e-9, 14e-9), (0.5e-9, 1e-9))
    assert slow["delay"] == pytest.approx(3e-12, abs=0.5e-12)


def test_pump_with_a_reversed_current_fails():
    with pytest.raises(MeasureError):
        blocks.pump_step(pump_wave(-10e-6, 9e-6), 0.35, 1e-9, (5e-9, 14e-9), (0.5e-9, 1e-9))
    with pytest.raises(MeasureError):
        blocks.pump_step(pump_wave(10e-6, -9e-6), 0.35, 1e-9, (5e-9, 14e-9), (0.5e-9, 1e-9))


def pulse_cycles(errors, icp_up, icp_dn, overlap=50e-12, leak=1e-9):
    """Pump currents of one reference cycle per error: up for overlap plus any late fb, dn likewise.

    The push into outp follows up less dn at icp_up and icp_dn, the pull from
    outn the same, and a steady leak flows into both sides.
    """
    refs = blocks.PULSE_START + np.arange(len(errors)) * blocks.PULSE_PERIOD
    t = np.arange(0, refs[-1] + blocks.PULSE_PERIOD, 1e-12)
    current = np.zeros_like(t)
    for ref, error in zip(refs, errors):
        up = (t >= ref) & (t < ref + overlap + max(error, 0.0))
        dn = (t >= ref + min(error, 0.0)) & (t < ref + overlap)
        current += icp_up * up - icp_dn * dn
    return {"time": t, "i(vmp)": leak + current, "i(vmn)": leak - current}, list(refs)


def test_pulse_charges_and_their_slope():
    errors = [0.0, -100e-12, 50e-12, -20e-12, 100e-12]
    wave, refs = pulse_cycles(errors, 10e-6, 10e-6)
    charges = blocks.cycle_charges(wave, refs, blocks.PULSE_PERIOD)
    assert charges[2] == pytest.approx(0.5e-15, rel=0.01, abs=0)
    assert charges[1] == pytest.approx(-1.0e-15, rel=0.01, abs=0)
    assert blocks.pulse_icp(errors, charges) == pytest.approx(10e-6, rel=0.01)


def test_pulse_slope_through_the_charge_at_zero():
    # dn weaker than up leaves a charge at zero error, which the slope must not take in
    errors = [0.0, 100e-12, -100e-12, 20e-12, -50e-12]
    wave, refs = pulse_cycles(errors, 8e-6, 6e-6)
    charges = blocks.cycle_charges(wave, refs, blocks.PULSE_PERIOD)
    assert charges[0] == pytest.approx(50e-12 * 2e-6, rel=0.01, abs=0)
    # up pulses move 8 uA and dn pulses 6 uA beyond the overlap, weighted by the squared errors
    assert blocks.pulse_icp(errors, charges) == pytest.approx(158200 / 22900 * 1e-6, rel=0.01)


def test_bump_fit_recovers_icp_and_the_short_pulse_excess():
    errors = np.array(blocks.PULSE_ERRORS)
    charges = 0.002e-15 + 9.9e-6 * errors * (1 + 0.97 * np.exp(-np.abs(errors) / 12.75e-12))
    found = blocks.bump_fit(errors, charges)
    assert found["icp"] == pytest.approx(9.9e-6, rel=1e-3)
    assert found["bump"] == pytest.approx(0.97, rel=1e-2)
    assert found["bump_time"] == pytest.approx(12.75e-12, abs=0.13e-12)
    # without the excess the fit finds none, whatever its time
    plain = blocks.bump_fit(errors, 9.9e-6 * errors)
    assert plain["icp"] == pytest.approx(9.9e-6, rel=1e-6)
    assert abs(plain["bump"]) < 1e-6


def test_lock_gain_is_the_charge_per_ps_at_the_smallest_errors():
    errors = np.array(blocks.PULSE_ERRORS)
    # 16 uA a ps at +-5 ps on top of an offset, 10 uA beyond; unequal sides read as their mean
    charges = 0.3e-15 + np.where(np.abs(errors) <= 5e-12, 16e-6 * errors, 10e-6 * errors)
    charges[errors == 5e-12] = 0.3e-15 + 18e-6 * 5e-12
    assert blocks.lock_gain(errors, charges) == pytest.approx(17e-6, rel=1e-9)
    assert blocks.lock_gain(errors[::-1], charges[::-1]) == pytest.approx(17e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        blocks.lock_gain(errors, -charges)
    with pytest.raises(MeasureError):
        blocks.lock_gain(errors[errors != 5e-12], charges[errors != 5e-12])
    with pytest.raises(MeasureError):
        blocks.lock_gain(errors[errors != 0], charges[errors != 0])
    with pytest.raises(MeasureError):
        blocks.lock_gain(errors, np.where(errors == 5e-12, np.nan, charges))


def test_bump_fit_of_charges_the_wrong_way_fails():
    errors = np.array(blocks.PULSE_ERRORS)
    with pytest.raises(MeasureError):
        blocks.bump_fit(errors, -9.9e-6 * errors)


def test_a_pulse_that_moves_charge_the_wrong_way_fails():
    errors = [0.0, -100e-12, 100e-12]
    wave, refs = pulse_cycles(errors, -10e-6, -10e-6)
    with pytest.raises(MeasureError):
        blocks.pulse_icp(errors, blocks.cycle_charges(wave, refs, blocks.PULSE_PERIOD))
    with pytest.raises(MeasureError):
        blocks.pulse_icp([-100e-12, 100e-12], [-1e-15, 1e-15])


def test_a_pulse_run_cut_short_fails():
    wave, refs = pulse_cycles([0.0, 100e-12], 10e-6, 10e-6)
    short = {name: values[wave["time"] < refs[-1] + 1e-9] for name, values in wave.items()}
    with pytest.raises(MeasureError):
        blocks.cycle_charges(short, refs, blocks.PULSE_PERIOD)
    with pytest.raises(MeasureError):
        blocks.cycle_charges(dict(wave, **{"i(vmp)": wave["i(vmp)"] * np.nan}), refs, blocks.PULSE_PERIOD)


def chain_wave(f=5e9, ratio=20, div_delay=130e-12, counter_delay=16e-12, buffer_delay=140e-12, cycles=60):
    t = np.linspace(0, cycles / f, cycles * 400 + 1)
    wave = {"time": t, "v(srcp)": 0.42 + 0.04 * np.sin(2 * math.pi * f * t),
            "v(srcn)": 0.42 - 0.04 * np.sin(2 * math.pi * f * t)}

    def clock(period, delay, width):
        phase = np.mod(t - delay, period)
        return np.where((t >= delay) & (phase < width), 0.7, 0.0)
    wave["v(div_clk)"] = clock(2 / f, div_delay, 1 / f)
    wave["v(fb)"] = clock(ratio / f, div_delay + counter_delay + 4 / f, 2 / f)
    wave["v(clk_out)"] = clock(1 / f, buffer_delay, 0.5 / f)
    return wave


def test_chain_delays_and_ratio():
    figures = blocks.chain_figures(chain_wave(), 0.35, 20, settle=2e-9)
    assert figures["div2_delay"] == pytest.approx(130e-12, abs=1e-12)
    assert figures["counter_delay"] == pytest.approx(16e-12, abs=1e-12)
    assert figures["buffer_delay"] == pytest.approx(140e-12, abs=1e-12)
    assert figures["ratio"] == 20


def test_chain_with_a_wrong_ratio_fails():
    with pytest.raises(MeasureError):
        blocks.chain_figures(chain_wave(ratio=22), 0.35, 20, settle=2e-9)
    with pytest.raises(MeasureError):
        blocks.chain_figures(dict(chain_wave(), **{"v(fb)": np.zeros(24001)}), 0.35, 20, settle=2e-9)


def test_unique_time_drops_repeated_points():
    wave = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v(a)": np.array([0.0, 1.0, 2.0, 3.0])}
    clean = blocks.unique_time(wave)
    assert list(clean["time"]) == [0.0, 1.0, 2.0]
    assert list(clean["v(a)"]) == [0.0, 2.0, 3.0]


def test_bypass_across_r1_from_the_held_admittance():
    r1, bypass = 15e3, 700.0
    y = complex(1 / r1 + 1 / bypass, 2 * math.pi * 1e10 * 0.4e-12)
    assert blocks.bypass_ohms(y, r1) == pytest.approx(bypass, rel=1e-6)
    # a bypass that adds nothing, or takes conductance away, fails
    with pytest.raises(MeasureError):
        blocks.bypass_ohms(complex(1 / r1, 0.025), r1)
    with pytest.raises(MeasureError):
        blocks.bypass_ohms(complex(0.5 / r1, 0.025), r1)


def wide_wave(width, wide_level, start=12e-9):
    t = np.linspace(11e-9, 13.5e-9, 25001)
    return {"time": t, "v(up)": pulse(t, start, width, 0.7),
            "v(wide)": np.where(t > start + width + 50e-12, wide_level, 0.0)}


def test_wide_probe_reads_the_pulse_and_the_flag():
    width, wide = blocks.wide_probe(wide_wave(230e-12, 0.7), 0.35, 11.9e-9)
    assert width == pytest.approx(230e-12, abs=0.5e-12) and wide
    width, wide = blocks.wide_probe(wide_wave(120e-12, 0.0), 0.35, 11.9e-9)
    assert width == pytest.approx(120e-12, abs=0.5e-12) and not wide


def test_wide_probe_without_a_pulse_fails():
    wave = wide_wave(230e-12, 0.7)
    with pytest.raises(MeasureError):
        blocks.wide_probe(dict(wave, **{"v(up)": np.zeros_like(wave["time"])}), 0.35, 11.9e-9)
    # a pulse that has not ended by the end of the wave
    with pytest.raises(MeasureError):
        blocks.wide_probe(wide_wave(3e-9, 0.7), 0.35, 11.9e-9)
    with pytest.raises(MeasureError):
        blocks.wide_probe(wave, 0.35, 12.1e-9)


def test_pulse_pwl_edges():
    text = blocks.pulse_pwl([1e-9, 5e-9], 2e-9, 0.7)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert times[1:5] == pytest.approx([1e-9, 1.02e-9, 3e-9, 3.02e-9])
    assert levels[1:5] == [0.0, 0.7, 0.7, 0.0]
