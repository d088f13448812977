import math

import numpy as np
import pytest

from rungyro import measure
from rungyro.measure import MeasureError

TREF = 4e-9


def sine(freq, duration, points_per_cycle=200, phase=0.0, amplitude=1.0, offset=0.0):
    t = np.arange(int(duration * freq * points_per_cycle)) / (freq * points_per_cycle)
    return t, offset + amplitude * np.sin(2 * np.pi * freq * t + phase)


# edges and frequency

def test_crossings_of_a_sine_give_its_frequency():
    t, v = sine(5e9, 4e-9)
    edges = measure.crossings(t, v, 0.0, "rise")
    assert measure.frequency(edges) == pytest.approx(5e9, rel=1e-4)


def test_rise_and_fall_are_half_a_period_apart():
    t, v = sine(1e9, 5e-9, offset=0.4, amplitude=0.1)
    rise = measure.crossings(t, v, 0.4, "rise")
    fall = measure.crossings(t, v, 0.4, "fall")
    assert fall[0] - 0.0 == pytest.approx(0.5e-9, abs=1e-13)
    assert rise[0] == pytest.approx(1e-9, abs=1e-13)


def test_differential_crossings_follow_the_sign():
    t, vp = sine(2e9, 2e-9, offset=0.42, amplitude=0.1)
    _, vn = sine(2e9, 2e-9, offset=0.42, amplitude=-0.1)
    assert measure.differential_crossings(t, vp, vn, "fall")[0] == pytest.approx(0.25e-9, abs=1e-13)
    assert measure.differential_crossings(t, vn, vp, "rise")[0] == pytest.approx(0.25e-9, abs=1e-13)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
])
def test_crossings_refuse_garbled_waveforms(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5)


def test_crossings_refuse_an_unknown_direction():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_needs_two_increasing_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(MeasureError):
        measure.frequency([2e-9, 1e-9])


# phase error and lock

def test_phase_error_sign_follows_which_edge_leads():
    ref = np.arange(10) * TREF
    _, lag = measure.phase_errors(ref, ref + 30e-12)
    _, lead = measure.phase_errors(ref, ref - 30e-12)
    assert lag == pytest.approx(np.full(10, 30e-12))
    assert lead == pytest.approx(np.full(10, -30e-12))


def test_phase_error_leaves_out_unpaired_reference_edges():
    ref = np.arange(10) * TREF
    fb = ref[5:] + 10e-12
    times, errors = measure.phase_errors(ref, fb)
    assert times[0] == pytest.approx(ref[5])
    assert errors == pytest.approx(np.full(5, 10e-12))


def test_phase_error_refuses_missing_edges():
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, TREF], [])
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, TREF], [10 * TREF])


def test_cycle_counts():
    ref = np.arange(5) * TREF
    vco = np.arange(0, 4 * TREF, TREF / 20) + 1e-12
    assert list(measure.cycle_counts(ref, vco)) == [20, 20, 20, 20]
    vco_fast = np.arange(0, 4 * TREF, TREF / 21) + 1e-12
    assert list(measure.cycle_counts(ref, vco_fast)) != [20, 20, 20, 20]


def locked_run(errors, extra_edge_cycle=None, ratio=20):
    ref = np.arange(len(errors) + 1) * TREF
    fb = ref[:-1] + np.asarray(errors)
    vco = []
    for i in range(len(errors)):
        n = ratio + (1 if i == extra_edge_cycle else 0)
        vco.extend(ref[i] + 1e-12 + np.arange(n) * TREF / n)
    return ref, fb, np.array(vco)


def test_locked_cycles_counts_the_final_run():
    errors = [300e-12, 150e-12, 60e-12] + [5e-12] * 10
    ref, fb, vco = locked_run(errors)
    assert measure.locked_cycles(ref, fb, vco, 20, 20e-12) == 10


def test_locked_cycles_break_on_a_late_error_or_a_wrong_count():
    errors = [5e-12] * 6 + [25e-12] + [5e-12] * 5
    ref, fb, vco = locked_run(errors)
    assert measure.locked_cycles(ref, fb, vco, 20, 20e-12) == 5
    ref, fb, vco = locked_run([5e-12] * 12, extra_edge_cycle=8)
    assert measure.locked_cycles(ref, fb, vco, 20, 20e-12) == 3
    assert measure.locked_cycles(ref, fb, vco, 10, 20e-12) == 0


def test_locked_cycles_counts_negative_errors_alike():
    ref, fb, vco = locked_run([-5e-12] * 9)
    assert measure.locked_cycles(ref, fb, vco, 20, 20e-12) == 9
    ref, fb, vco = locked_run([-25e-12] * 9)
    assert measure.locked_cycles(ref, fb, vco, 20, 20e-12) == 0


def test_settling_time():
    times = np.arange(8) * TREF
    errors = np.array([100, -60, 30, -21, 10, -5, 3, 1]) * 1e-12
    assert measure.settling_time(times, errors, 20e-12) == pytest.approx(4 * TREF)
    with pytest.raises(MeasureError):
        measure.settling_time(times, errors[::-1], 20e-12)
    with pytest.raises(MeasureError):
        measure.settling_time([], [], 20e-12)


# spur

def modulated(side_low, side_high, fc=5e9, fref=250e6, cycles=16, offset=0.0):
    t = np.arange(int(cycles / fref * fc * 64) + 1) / (fc * 64)
    v = (np.cos(2 * np.pi * fc * t)
         + side_low * np.cos(2 * np.pi * (fc - fref) * t)
         + side_high * np.cos(2 * np.pi * (fc + fref) * t))
    return t + offset, v


def test_spur_of_known_sidebands():
    t, v = modulated(0.01, 0.01)
    assert measure.spur_dbc(t, v, 250e6, 0.0, 16) == pytest.approx(-40.0, abs=0.05)
    t, v = modulated(0.02, 0.02)
    assert measure.spur_dbc(t, v, 250e6, 0.0, 16) == pytest.approx(-33.98, abs=0.05)


def test_spur_takes_the_larger_sideband_in_either_order():
    t, v = modulated(0.001, 0.03)
    high = measure.spur_dbc(t, v, 250e6, 0.0, 16)
    t, v = modulated(0.03, 0.001)
    low = measure.spur_dbc(t, v, 250e6, 0.0, 16)
    assert high == pytest.approx(20 * math.log10(0.03), abs=0.05)
    assert low == pytest.approx(high, abs=0.05)


def test_spur_refuses_a_window_outside_the_waveform():
    t, v = modulated(0.01, 0.01, cycles=4)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, 250e6, 0.0, 8)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, 250e6, 0.0, 1)


# power

def test_average_power():
    t = np.linspace(0, 8e-9, 801)
    current = np.where((t % 4e-9) < 1e-9, 4e-3, 0.0)
    assert measure.average_power(t, current, 0.7, 0.0, 8e-9) == pytest.approx(0.7e-3, rel=0.02)
    assert measure.average_power(t, np.full_like(t, 1e-3), 0.7, 1e-9, 7e-9) == pytest.approx(0.7e-3)
    with pytest.raises(MeasureError):
        measure.average_power(t, current, 0.7, 0.0, 9e-9)


# ngspice wrdata files

def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    data = measure.read_wrdata(good)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == pytest.approx(0.4)


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 0.1 0.2\n 1 0.3 0.4\n", " time v(a)\n 0 x\n 1 y\n", " time v(a)\n 0 1\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(bad)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt")


# settling judgement of the lock run

def test_settled_at_waits_for_a_still_run():
    ramp = list(np.linspace(-100, 0, 11) * 1e-12)        # sweeping through the band
    still = [2e-12, 3e-12, 2.5e-12, 3e-12, 2e-12, 2.5e-12, 3e-12, 2e-12, 2.5e-12]
    errors = ramp + still
    # the window may start on the last ramp point (0 ps), not one before it
    assert measure.settled_at(errors, 20e-12) == len(ramp) + 6


def test_settled_at_rejects_a_sweep_inside_the_band():
    sweep = np.linspace(-19e-12, 19e-12, 12)
    assert measure.settled_at(sweep, 20e-12) is None
    assert measure.settled_at(sweep[::-1], 20e-12) is None
    assert measure.settled_at(-np.full(10, 25e-12), 20e-12) is None
    assert measure.settled_at(np.full(10, -15e-12), 20e-12) == 7


def test_settled_at_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.settled_at([1e-12, float("nan")] * 5, 20e-12)
    with pytest.raises(MeasureError):
        measure.settled_at([1e-12] * 10, 0)


# pump pulse widths

def test_pulse_widths_of_known_pulses():
    t = np.linspace(0, 20e-9, 20001)
    widths = [60e-12, 150e-12, 300e-12]
    v = np.zeros_like(t)
    for k, w in enumerate(widths):
        start = (k + 1) * 4e-9
        v[(t >= start) & (t < start + w)] = 0.7
    measured = measure.pulse_widths(t, v, 0.35, 1e-9, 8)
    assert measured == pytest.approx(widths, abs=2e-12)
    assert measure.pulse_widths(t, v, 0.35, 5e-9, 8) == pytest.approx(widths[1:], abs=2e-12)


def test_pulse_widths_leave_out_a_pulse_with_no_end():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where(t >= 8e-9, 0.7, 0.0)
    assert measure.pulse_widths(t, v, 0.35, 0.0, 8) == []
    with pytest.raises(MeasureError):
        measure.pulse_widths(t[:1], v[:1], 0.35, 0.0, 8)
