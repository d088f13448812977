import math

import numpy as np
import pytest

from rungyro.vco_figures import (FigureError, band_overlaps, calibrated_q, envelope_ratio,
                                 find_q_stop, fine_range_budget, kvco, kvco_points, least, nearest_bands,
                                 neighbours, overlap_pct, pushing, pushing_ratio, spread_ratio,
                                 staircase_q_stop, step_pct, sustains, temperature_drift_pct,
                                 temperature_span_pct, trap_corrected, worst)


# overlap and step

def test_overlap_of_known_ranges():
    # bands 4.0..4.4 and 4.3..4.8: overlap 0.1 over the narrower width 0.4
    assert overlap_pct((4.0, 4.4), (4.3, 4.8)) == pytest.approx(25.0)


def test_overlap_takes_the_narrower_band_in_either_position():
    # the wider band first, then second: 0.2 over 0.3 and 0.1 over 0.3
    assert overlap_pct((4.0, 4.6), (4.4, 4.7)) == pytest.approx(200 / 3)
    assert overlap_pct((4.0, 4.3), (4.2, 4.8)) == pytest.approx(100 / 3)


def test_gap_is_negative():
    assert overlap_pct((4.0, 4.4), (4.5, 4.9)) == pytest.approx(-25.0)


def test_overlap_rejects_swapped_edges_and_order():
    with pytest.raises(FigureError):
        overlap_pct((4.4, 4.0), (4.3, 4.8))
    with pytest.raises(FigureError):
        overlap_pct((4.3, 4.8), (4.0, 4.4))


def test_step_sign_and_size():
    assert step_pct(5.0, 5.32) == pytest.approx(6.4)
    assert step_pct(5.32, 5.0) == pytest.approx(-6.015, abs=1e-3)


@pytest.mark.parametrize("bad", [None, float("nan"), "5", float("inf")])
def test_step_rejects_garbage(bad):
    with pytest.raises(FigureError):
        step_pct(bad, 5.0)


# Kvco

def test_kvco_known_slope():
    # 5.0 GHz at the centre and +-0.174 GHz at +-0.06 V: 2.9 GHz/V
    assert kvco(5.0 - 0.174, 5.0 + 0.174, -0.06, 0.06) == pytest.approx(2.9)


def test_kvco_sign_follows_frequency():
    assert kvco(5.2, 4.8, -0.12, 0.12) < 0


def test_kvco_points_halves_and_whole():
    k = kvco_points(4.6, 5.0, 5.6, -0.12, 0.12)
    assert k["lo"] == pytest.approx(0.4 / 0.12)
    assert k["hi"] == pytest.approx(0.6 / 0.12)
    assert k["centre"] == pytest.approx(1.0 / 0.24)


def test_kvco_needs_two_voltages():
    with pytest.raises(FigureError):
        kvco(5.0, 5.1, 0.1, 0.1)
    with pytest.raises(FigureError):
        kvco_points(4.6, 5.0, 5.6, 0.12, -0.12)


# least of several

def test_least_in_both_orders():
    assert least({"a": 3.0, "b": 1.0}) == ("b", 1.0)
    assert least({"b": 1.0, "a": 3.0}) == ("b", 1.0)
    assert least({"a": -2.0, "b": 1.0}) == ("a", -2.0)


def test_least_rejects_empty_and_nan():
    with pytest.raises(FigureError):
        least({})
    with pytest.raises(FigureError):
        least({"a": float("nan")})


# band table

def geometric_ranges(count=16, start=3.0, step=1.064, half_width=0.07):
    ranges = {}
    for b in range(count):
        centre = start * step ** b
        ranges[b] = (centre * (1 - half_width), centre * (1 + half_width))
    return ranges


def test_band_overlaps_geometric():
    overlaps, steps, (pair, worst) = band_overlaps(geometric_ranges())
    assert len(overlaps) == 15
    for value in steps.values():
        assert value == pytest.approx(6.4)
    # each range is 14 % wide, the step 6.4 %: overlap near (7.0 + 7.0 - 6.4 * 0.93...) / 14
    lo_a, hi_a = 3.0 * 0.93, 3.0 * 1.07
    lo_b, hi_b = 3.0 * 1.064 * 0.93, 3.0 * 1.064 * 1.07
    expected = 100 * (hi_a - lo_b) / (hi_a - lo_a)
    assert worst == pytest.approx(expected, rel=1e-6)


def test_band_overlaps_picks_the_worst_pair_in_either_position():
    for bad in (3, 9):
        ranges = geometric_ranges()
        lo, hi = ranges[bad + 1]
        ranges[bad + 1] = (lo * 1.05, hi * 1.05)
        _, _, (pair, worst) = band_overlaps(ranges, window=(2.0, 9.0))
        assert pair == (bad, bad + 1)
        assert worst < 30.0  # against about 54 for an even pair


def test_band_overlaps_ignores_pairs_outside_the_window():
    ranges = geometric_ranges()
    ranges[0] = (ranges[0][0] * 0.8, ranges[0][1] * 0.8)
    _, _, (pair, _) = band_overlaps(ranges, window=(3.9, 6.2))
    assert pair != (0, 1)


def test_band_overlaps_counts_a_lower_band_that_straddles_the_top_of_the_window():
    # band 12 runs from 5.84 to 6.72 GHz, across 6.2; moving band 13 up makes (12, 13) the worst pair
    ranges = geometric_ranges()
    assert ranges[12][0] < 6.2 < ranges[12][1]
    ranges[13] = (ranges[13][0] * 1.05, ranges[13][1] * 1.05)
    _, _, (pair, _) = band_overlaps(ranges, window=(3.9, 6.2))
    assert pair == (12, 13)


def test_band_overlaps_counts_an_upper_band_that_straddles_the_bottom_of_the_window():
    # band 4 runs from 3.58 to 4.11 GHz, across 3.9; moving it up makes (3, 4) the worst pair
    ranges = geometric_ranges()
    ranges[4] = (ranges[4][0] * 1.05, ranges[4][1] * 1.05)
    assert ranges[4][0] < 3.9 < ranges[4][1]
    _, _, (pair, _) = band_overlaps(ranges, window=(3.9, 6.2))
    assert pair == (3, 4)


def test_band_overlaps_leaves_out_pairs_beyond_either_end_of_the_window():
    # the pairs below band 3 and above band 13 lie wholly outside 3.9 to 6.2 GHz
    for bad in (1, 13):
        ranges = geometric_ranges()
        ranges[bad + 1] = (ranges[bad + 1][0] * 1.05, ranges[bad + 1][1] * 1.05)
        assert ranges[bad][1] < 3.9 or ranges[bad + 1][0] > 6.2
        _, _, (pair, _) = band_overlaps(ranges, window=(3.9, 6.2))
        assert pair != (bad, bad + 1)


def test_band_overlaps_rejects_holes_and_garbage():
    ranges = geometric_ranges()
    del ranges[5]
    with pytest.raises(FigureError):
        band_overlaps(ranges)
    with pytest.raises(FigureError):
        band_overlaps({0: (3.0, 3.2)})
    with pytest.raises(FigureError):
        band_overlaps({0: (3.0, 3.2), 1: (3.3,)})


# envelope and start-up

def sine(amplitude_end, amplitude_start=0.05, f=5e9, stop=4e-9):
    t = np.linspace(0, stop, 4001)
    envelope = amplitude_start * (amplitude_end / amplitude_start) ** (t / stop)
    return t, envelope * np.sin(2 * math.pi * f * t)


def test_envelope_of_growing_and_decaying_tones():
    t, v = sine(0.2)
    ratio, last = envelope_ratio(t, v)
    assert ratio > 1.5
    assert last == pytest.approx(0.4, rel=0.1)
    t, v = sine(0.0125)
    ratio, _ = envelope_ratio(t, v)
    assert ratio < 0.5


def test_envelope_ratio_of_a_known_growth():
    # growth of 4 over the run: the last third peaks at 0.2, the first at 0.05 * 4 ** (1/3)
    t, v = sine(0.2)
    ratio, last = envelope_ratio(t, v)
    assert ratio == pytest.approx(4 ** (2 / 3), rel=0.05)
    assert last == pytest.approx(0.4, rel=0.05)
    t, v = sine(0.0125)
    ratio, last = envelope_ratio(t, v)
    assert ratio == pytest.approx(4 ** (-2 / 3), rel=0.05)
    assert last == pytest.approx(0.1 * 4 ** (-2 / 3), rel=0.05)


def test_sustains_tells_growth_from_decay():
    assert sustains(*sine(0.2))
    assert not sustains(*sine(0.005))
    # a steady tone above the floor counts as sustained
    assert sustains(*sine(0.05, 0.05))


def test_envelope_rejects_garbage():
    with pytest.raises(FigureError):
        envelope_ratio([0, 1, 2], [0, 1])
    t, v = sine(0.1)
    v[10] = np.nan
    with pytest.raises(FigureError):
        envelope_ratio(t, v)
    with pytest.raises(FigureError):
        envelope_ratio(t[::-1], v)
    with pytest.raises(FigureError):
        envelope_ratio(t, np.zeros_like(t))


# trim search

@pytest.mark.parametrize("edge", [0, 1, 7, 16, 23, 30, 31])
def test_find_q_stop_finds_the_edge(edge):
    calls = []

    def oscillates(q):
        calls.append(q)
        return q >= edge

    q_stop, trials = find_q_stop(oscillates)
    assert q_stop == edge - 1
    assert len(calls) <= 7
    assert all(trials[q] == (q >= edge) for q in trials)


def test_find_q_stop_fails_without_oscillation_at_the_top():
    with pytest.raises(FigureError):
        find_q_stop(lambda q: False)


def test_find_q_stop_rejects_non_bool():
    with pytest.raises(FigureError):
        find_q_stop(lambda q: 1.0)


def test_calibrated_q():
    assert calibrated_q(10) == 13
    assert calibrated_q(30) == 31
    assert calibrated_q(-1) == 2
    with pytest.raises(FigureError):
        calibrated_q(10.5)
    with pytest.raises(FigureError):
        calibrated_q(10, -1)


# coarse-then-fine staircase

def _descend_to(edge, log=None):
    def descend(codes):
        if log is not None:
            log.append(list(codes))
        for code in codes:
            if code <= edge:
                return code
        return None
    return descend


@pytest.mark.parametrize("edge", [-1, 0, 2, 3, 4, 14, 16, 26, 27, 28, 30])
def test_staircase_finds_the_edge(edge):
    q_stop, descents = staircase_q_stop(_descend_to(edge))
    assert q_stop == edge
    assert len(descents) <= 2


def test_staircase_steps_of_four_then_one():
    log = []
    q_stop, _ = staircase_q_stop(_descend_to(17, log))
    assert q_stop == 17
    assert log == [[27, 23, 19, 15, 11, 7, 3], [18, 17, 16]]


def test_staircase_with_short_range():
    assert staircase_q_stop(_descend_to(1), q_max=3, step=4)[0] == 1


def test_staircase_rejects_foreign_code_and_bad_steps():
    with pytest.raises(FigureError):
        staircase_q_stop(lambda codes: 40)
    with pytest.raises(FigureError):
        staircase_q_stop(_descend_to(5), step=0)
    with pytest.raises(FigureError):
        staircase_q_stop(_descend_to(5), q_max=31.0)


# drift over temperature and supply

def test_trap_correction_of_a_known_case():
    assert trap_corrected(5e9, 4e-12) == pytest.approx(5e9 * (1 + 1.3159e-3), rel=1e-7)
    assert trap_corrected(5e9, 2e-12) / 5e9 - 1 == pytest.approx((trap_corrected(5e9, 4e-12) / 5e9 - 1) / 4)
    assert trap_corrected(5e9, 0.0) == 5e9


@pytest.mark.parametrize("bad", [(-1e9, 4e-12), (5e9, -1e-12), (float("nan"), 4e-12), (5e9, None)])
def test_trap_correction_rejects_garbage(bad):
    with pytest.raises(FigureError):
        trap_corrected(*bad)


def test_nearest_bands_in_either_order():
    centres = {3: 3.9, 4: 4.2, 5: 4.45, 6: 4.75, 7: 5.1}
    chosen = nearest_bands(centres, (4.0, 4.5, 5.0))
    assert chosen == {4.0: 3, 4.5: 5, 5.0: 7}
    assert nearest_bands(dict(reversed(list(centres.items()))), (4.0, 4.5, 5.0)) == chosen


def test_nearest_bands_rejects_garbage():
    with pytest.raises(FigureError):
        nearest_bands({}, (5.0,))
    with pytest.raises(FigureError):
        nearest_bands({3: float("nan"), 4: 4.2}, (5.0,))
    with pytest.raises(FigureError):
        nearest_bands({3: 0.0, 4: 4.2}, (5.0,))


def test_neighbours_at_the_ends():
    assert neighbours(0) == [1]
    assert neighbours(15) == [14]
    assert neighbours(7) == [6, 8]


def test_temperature_drift_takes_the_larger_end_in_either_direction():
    assert temperature_drift_pct({-40: 4.75, 25: 5.0, 125: 5.15}) == pytest.approx(5.0)
    assert temperature_drift_pct({-40: 4.9, 25: 5.0, 125: 5.3}) == pytest.approx(6.0)
    assert temperature_drift_pct({125: 5.3, 25: 5.0, -40: 4.9}) == pytest.approx(6.0)
    # a frequency that doubles drifts by 100 %, one that halves by 50 %
    assert temperature_drift_pct({25: 5.0, 125: 10.0}) == pytest.approx(100.0)
    assert temperature_drift_pct({25: 5.0, -40: 2.5}) == pytest.approx(50.0)


def test_temperature_drift_needs_the_reference_and_another_end():
    with pytest.raises(FigureError):
        temperature_drift_pct({-40: 4.9, 125: 5.3})
    with pytest.raises(FigureError):
        temperature_drift_pct({25: 5.0})
    with pytest.raises(FigureError):
        temperature_drift_pct({25: 5.0, 125: float("nan")})
    with pytest.raises(FigureError):
        temperature_drift_pct({25: 5.0, 125: -5.3})


def test_temperature_span_is_largest_less_least_over_the_reference():
    assert temperature_span_pct({-40: 4.75, 25: 5.0, 125: 5.15}) == pytest.approx(8.0)
    assert temperature_span_pct({-40: 5.15, 25: 5.0, 125: 4.75}) == pytest.approx(8.0)
    assert temperature_span_pct({-40: 5.1, 25: 5.0, 125: 5.2}) == pytest.approx(4.0)
    with pytest.raises(FigureError):
        temperature_span_pct({-40: 5.1, 125: 5.2})


def test_spread_ratio_in_either_order():
    assert spread_ratio({-40: 0.8, 25: 0.6, 125: 0.4}) == pytest.approx(2.0)
    assert spread_ratio({-40: 0.4, 25: 0.6, 125: 0.8}) == pytest.approx(2.0)
    with pytest.raises(FigureError):
        spread_ratio({})
    with pytest.raises(FigureError):
        spread_ratio({-40: 0.4, 125: -0.8})


def test_pushing_sign_and_size():
    assert pushing(5.1e9, 4.9e9, 0.035) == pytest.approx(0.2e9 / 0.035)
    assert pushing(4.9e9, 5.1e9, 0.035) == pytest.approx(-0.2e9 / 0.035)
    with pytest.raises(FigureError):
        pushing(5.1e9, 4.9e9, 0.0)
    with pytest.raises(FigureError):
        pushing(float("nan"), 4.9e9, 0.035)


def test_pushing_ratio_takes_the_magnitude_over_a_tuning_kvco():
    assert pushing_ratio(6e9, 3e9) == pytest.approx(2.0)
    assert pushing_ratio(-6e9, 3e9) == pytest.approx(2.0)
    assert pushing_ratio(1.5e9, 3e9) == pytest.approx(0.5)
    with pytest.raises(FigureError):
        pushing_ratio(6e9, -3e9)
    with pytest.raises(FigureError):
        pushing_ratio(6e9, 0.0)


def test_fine_range_budget_of_a_known_band():
    # +-7 % of fine range; neighbours 6.38 % below and 6 % above; 2 % of span;
    # 3 GHz/V over 35 mV is 2.1 % of 5 GHz
    sides = fine_range_budget(5.0e9, 4.65e9, 5.35e9, 4.7e9, 5.3e9, 2.0, 3e9, 0.035)
    assert sides["low"]["fine"] == pytest.approx(7.0)
    assert sides["high"]["fine"] == pytest.approx(7.0)
    assert sides["low"]["offset"] == pytest.approx(100 * (5.0 / 4.7 - 1) / 2)
    assert sides["high"]["offset"] == pytest.approx(3.0)
    assert sides["low"]["supply"] == pytest.approx(2.1)
    assert sides["low"]["margin"] == pytest.approx(7.0 - 100 * (5.0 / 4.7 - 1) / 2 - 2.0 - 2.1)
    assert sides["high"]["margin"] == pytest.approx(7.0 - 3.0 - 2.0 - 2.1)


def test_fine_range_budget_sides_follow_their_own_neighbour():
    narrow_low = fine_range_budget(5.0e9, 4.8e9, 5.35e9, 4.5e9, 5.2e9, 1.0, -1e9, 0.035)
    assert narrow_low["low"]["fine"] == pytest.approx(4.0)
    assert narrow_low["low"]["offset"] == pytest.approx(100 * (5.0 / 4.5 - 1) / 2)
    assert narrow_low["high"]["offset"] == pytest.approx(2.0)
    # pushing counts by its size whatever its sign
    assert narrow_low["high"]["supply"] == pytest.approx(0.7)
    edge = fine_range_budget(5.0e9, 4.65e9, 5.35e9, None, 5.3e9, 1.0, 1e9, 0.035)
    assert edge["low"]["offset"] == 0.0 and edge["high"]["offset"] == pytest.approx(3.0)


def test_fine_range_budget_rejects_swapped_and_garbled_input():
    with pytest.raises(FigureError):
        fine_range_budget(5.0e9, 5.35e9, 4.65e9, 4.7e9, 5.3e9, 2.0, 3e9, 0.035)
    with pytest.raises(FigureError):
        fine_range_budget(5.0e9, 4.65e9, 5.35e9, 5.3e9, 4.7e9, 2.0, 3e9, 0.035)
    with pytest.raises(FigureError):
        fine_range_budget(5.0e9, 4.65e9, 5.35e9, 4.7e9, 5.3e9, float("nan"), 3e9, 0.035)
    with pytest.raises(FigureError):
        fine_range_budget(5.0e9, 4.65e9, 5.35e9, 4.7e9, 5.3e9, -1.0, 3e9, 0.035)


def test_worst_in_both_orders_and_both_senses():
    assert worst({4: 1.5, 9: 0.5}) == (4, 1.5)
    assert worst({9: 0.5, 4: 1.5}) == (4, 1.5)
    assert worst({4: 1.5, 9: 0.5}, min) == (9, 0.5)
    assert worst({9: 0.5, 4: 1.5}, min) == (9, 0.5)
    with pytest.raises(FigureError):
        worst({})
    with pytest.raises(FigureError):
        worst({4: float("nan")})
