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


# swing in a window

def test_swing_of_a_known_sine():
    t, v = sine(5e9, 4e-9, amplitude=0.075)
    assert measure.swing(t, v, 1e-9, 3e-9) == pytest.approx(0.15, rel=1e-3)


def test_swing_refuses_an_empty_window():
    t, v = sine(5e9, 4e-9)
    with pytest.raises(MeasureError):
        measure.swing(t, v, 5e-9, 6e-9)


# phase error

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


# VCO periods in each reference cycle

def test_cycle_counts_of_a_known_ratio():
    ref = np.arange(5) * TREF
    for ratio in (20, 21, 10):
        vco = np.arange(-1, 5 * ratio + 2) * (TREF / ratio) - 50e-12
        assert list(measure.cycle_counts(ref, vco)) == [ratio] * 4


def test_cycle_counts_do_not_depend_on_edge_coincidence():
    # VCO edges on the reference edges, one a picosecond late and one a picosecond early
    ref = np.arange(4) * TREF
    vco = np.arange(-2, 62) * (TREF / 20)
    vco[np.argmin(np.abs(vco - TREF))] += 1e-12
    vco[np.argmin(np.abs(vco - 2 * TREF))] -= 1e-12
    assert list(measure.cycle_counts(ref, vco)) == [20, 20, 20]
    assert measure.periods_between(ref, vco) == pytest.approx([19.99502, 20.00995, 19.99502], abs=1e-5)


def test_cycle_counts_refuse_marks_outside_the_vco_run():
    ref = np.arange(5) * TREF
    vco = np.arange(0, 2 * TREF, TREF / 20) + 1e-12
    with pytest.raises(MeasureError):
        measure.cycle_counts(ref, vco)
    with pytest.raises(MeasureError):
        measure.cycle_counts(ref, [])


# lock

def locked_run(errors, extra_edge_cycle=None, ratio=20):
    ref = np.arange(len(errors) + 1) * TREF
    fb = ref[:-1] + np.asarray(errors)
    vco = []
    for i in range(len(errors)):
        n = ratio + (1 if i == extra_edge_cycle else 0)
        vco.extend(ref[i] - 30e-12 + np.arange(n) * TREF / n)
    vco.append(ref[-1] - 30e-12)
    vco.append(ref[-1] + 100e-12)
    return ref, fb, np.array(vco)


def test_locked_cycles_counts_the_settled_tail():
    errors = [300e-12, 150e-12, 60e-12] + [5e-12] * 10
    ref, fb, vco = locked_run(errors)
    assert measure.locked_cycles(ref, fb, vco, 20) == 10


def test_locked_cycles_break_on_a_late_error_or_a_wrong_count():
    errors = [5e-12] * 6 + [25e-12] + [5e-12] * 9
    ref, fb, vco = locked_run(errors)
    assert measure.locked_cycles(ref, fb, vco, 20) == 9
    ref, fb, vco = locked_run([5e-12] * 12, extra_edge_cycle=8)
    assert measure.locked_cycles(ref, fb, vco, 20) == 3
    assert measure.locked_cycles(ref, fb, vco, 10) == 0


def test_locked_cycles_counts_negative_errors_alike():
    ref, fb, vco = locked_run([-5e-12] * 9)
    assert measure.locked_cycles(ref, fb, vco, 20) == 9
    ref, fb, vco = locked_run([-25e-12] * 9)
    assert measure.locked_cycles(ref, fb, vco, 20) == 0


@pytest.mark.parametrize("slope", [1e-12, -1e-12])
def test_a_drifting_loop_scores_no_locked_cycle(slope):
    # within 20 ps all along but moving 1 ps a cycle, which scored 39 cycles before settling counted
    errors = -np.sign(slope) * 19.5e-12 + slope * np.arange(40)
    ref, fb, vco = locked_run(list(errors))
    assert measure.locked_cycles(ref, fb, vco, 20) == 0


def test_a_slow_drift_under_the_limit_still_locks():
    errors = 5e-12 + 0.1e-12 * np.arange(20)
    ref, fb, vco = locked_run(list(errors))
    assert measure.locked_cycles(ref, fb, vco, 20) == 20


def test_locked_cycles_refuse_a_dead_input():
    ref, fb, vco = locked_run([5e-12] * 10)
    with pytest.raises(MeasureError):
        measure.locked_cycles(ref, fb, [], 20)
    with pytest.raises(MeasureError):
        measure.locked_cycles(ref, [], vco, 20)
    with pytest.raises(MeasureError):
        measure.locked_cycles(ref[:1], fb, vco, 20)
    with pytest.raises(MeasureError):
        measure.locked_cycles(ref, fb + 100 * TREF, vco, 20)


# settling after a phase step

STEP = np.array([-100, -60, -30, 10, 24, 15, 8, 6, 5, 5, 5, 5, 5, 5, 5, 5]) * 1e-12


def test_settle_index_of_a_known_recovery():
    # within 20 ps of the final 5 ps from index 3, but the runs of 8 that start
    # before index 7 still drift by 1 ps or more (index 6: 2.5 ps)
    assert measure.settle_index(STEP) == 7
    assert measure.settle_index(-STEP) == 7
    assert measure.settle_index(STEP[:7]) is None


def test_settle_index_waits_for_the_band_on_a_slow_ramp():
    # 0.1 ps a cycle never drifts 1 ps in 8, but the band (final -0.45 ps) holds only from -20.45 ps on
    errors = -40e-12 + 0.1e-12 * np.arange(400)
    assert measure.settle_index(errors) == 196


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_index_refuses_a_trend(sign):
    errors = 5e-12 + sign * 0.2e-12 * np.arange(30)
    assert measure.settle_index(errors) is None
    assert measure.settle_index(errors, drift=2e-12) == 0


def test_settle_index_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.settle_index([1e-12, float("nan")] * 5)
    with pytest.raises(MeasureError):
        measure.settle_index([1e-12] * 10, band=0)


def test_step_figures_of_a_known_step():
    times = np.arange(16) * TREF
    figures = measure.step_figures(times, STEP)
    assert figures["first"] == pytest.approx(-100e-12)
    assert figures["final"] == pytest.approx(5e-12)
    assert figures["overshoot"] == pytest.approx(19e-12)
    assert figures["settle_time"] == pytest.approx(7 * TREF)
    mirror = measure.step_figures(times, -STEP)
    assert mirror["overshoot"] == pytest.approx(figures["overshoot"])
    assert mirror["first"] == pytest.approx(100e-12)


def test_step_figures_of_a_recovery_with_no_overshoot():
    times = np.arange(30) * TREF
    errors = -100e-12 * np.exp(-np.arange(30) / 2.0)
    figures = measure.step_figures(times, errors)
    assert figures["overshoot"] == pytest.approx(0.0, abs=1e-15)
    # the slope of 50 exp(-k / 2) ps a cycle, times 8, falls below 1 ps for the run from k = 10
    assert figures["settle_time"] == pytest.approx(10 * TREF)


def test_step_figures_wait_for_settling():
    times = np.arange(10) * TREF
    assert measure.step_figures(times, np.linspace(-100e-12, 0, 10)) is None
    with pytest.raises(MeasureError):
        measure.step_figures(times[:5], np.zeros(10))


# correction of a phase error started in lock

def test_correction_sign_follows_the_error():
    assert measure.correction_sign([15e-12, 12e-12, 8e-12], [0.0, 1e-3, 2e-3]) == 1
    assert measure.correction_sign([-15e-12, -12e-12, -8e-12], [0.0, -1e-3, -2e-3]) == 1
    assert measure.correction_sign([15e-12, 12e-12, 8e-12], [0.0, -1e-3, -2e-3]) == -1
    assert measure.correction_sign([-15e-12, -12e-12, -8e-12], [0.0, 1e-3, 2e-3]) == -1


def test_correction_sign_needs_the_error_to_shrink():
    assert measure.correction_sign([15e-12, 16e-12, 18e-12], [0.0, 1e-3, 2e-3]) == -1


def test_correction_sign_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.correction_sign([15e-12], [0.0])
    with pytest.raises(MeasureError):
        measure.correction_sign([15e-12, 10e-12], [0.0, 0.0])
    with pytest.raises(MeasureError):
        measure.correction_sign([15e-12, float("nan")], [0.0, 1e-3])


# spur

def modulated(side_low, side_high, fc=5e9, fref=250e6, cycles=16, offset=0.0, rate=320e9):
    t = np.arange(int(round(cycles / fref * rate)) + 1) / rate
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


def test_spur_of_a_carrier_off_its_bin():
    # 1e-4 off is 500 kHz, 0.032 of a bin over 16 cycles; without a window its
    # leakage 16 bins away would sit near -54 dBc, above the sidebands
    for low, high in ((0.001, 0.001), (0.0005, 0.001), (0.001, 0.0005)):
        t, v = modulated(low, high, fc=5e9 * (1 + 1e-4))
        assert measure.spur_dbc(t, v, 250e6, 0.0, 16, ratio=20) == pytest.approx(-60.0, abs=0.5)


def test_spur_of_a_square_clock():
    # 2 % amplitude modulation of a square clock puts each sideband of its fundamental at -40 dBc
    fc, fref = 5e9, 250e6
    t = np.arange(int(16 / fref * fc * 256) + 1) / (fc * 256)
    square = 0.35 + 0.35 * np.tanh(np.sin(2 * np.pi * fc * t) / 0.1)
    v = square * (1 + 0.02 * np.cos(2 * np.pi * fref * t))
    assert measure.spur_dbc(t, v, fref, 0.0, 16, ratio=20) == pytest.approx(-40.0, abs=0.1)


def test_spur_refuses_a_carrier_at_the_wrong_ratio():
    t, v = modulated(0.01, 0.01)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, 250e6, 0.0, 16, ratio=22)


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


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 0.1 0.2\n 1 0.3 0.4\n", " time v(a)\n 0 x\n 1 y\n",
                                  " time v(a)\n 0 1\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(bad)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt")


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
    v = np.where(((t >= 2e-9) & (t < 2.1e-9)) | (t >= 8e-9), 0.7, 0.0)
    assert measure.pulse_widths(t, v, 0.35, 0.0, 8) == pytest.approx([100e-12], abs=2e-12)


def test_pulse_widths_refuse_a_dead_input():
    t = np.linspace(0, 10e-9, 10001)
    with pytest.raises(MeasureError):
        measure.pulse_widths(t, np.zeros_like(t), 0.35, 0.0, 8)
    with pytest.raises(MeasureError):
        measure.pulse_widths(t, np.where(t >= 8e-9, 0.7, 0.0), 0.35, 0.0, 8)
    with pytest.raises(MeasureError):
        measure.pulse_widths(t[:1], t[:1], 0.35, 0.0, 8)
