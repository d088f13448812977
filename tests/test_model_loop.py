import math

import pytest

from model import loop


def second_order(k, tau_z, c2=1e-21):
    """A filter and lock point whose loop is T = k (1 + s tau_z) / s^2 (C2 negligible)."""
    side = loop.Side(r1=10e3, c1=tau_z / 10e3, c2=c2)
    f = loop.Filter(side, side, "nominal")
    # T = icp * 2 Z * kvco / (s N) with Z = (1 + s tau_z) / (s C1)
    icp = k * side.c1 * 20 / (2 * 1e9)
    return loop.LockPoint(8, 20, 0.0, 1e9, icp, "textbook"), f


def test_second_order_margin_and_bandwidth_match_the_textbook():
    k, tau_z = (2 * math.pi * 2e6) ** 2, 1 / (2 * math.pi * 1e6)
    point, f = second_order(k, tau_z)
    wc = math.sqrt((k * k * tau_z ** 2 + math.sqrt(k ** 4 * tau_z ** 4 + 4 * k * k)) / 2)
    pm, fc = loop.phase_margin(point, f, tref=0.0)
    assert fc == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    assert pm == pytest.approx(math.degrees(math.atan(wc * tau_z)), abs=0.01)

    # closed loop: wn = sqrt(k), zeta = tau_z sqrt(k) / 2
    zeta = tau_z * math.sqrt(k) / 2
    a = 1 + 2 * zeta ** 2
    w3 = math.sqrt(k) * math.sqrt(a + math.sqrt(a * a + 1))
    assert loop.bandwidth(point, f, tref=0.0) == pytest.approx(w3 / (2 * math.pi), rel=1e-4)


def test_third_order_margin_at_the_geometric_mean_of_zero_and_pole():
    side = loop.Side(r1=15e3, c1=8e-12, c2=0.4e-12)
    f = loop.Filter(side, side)
    tau_z = side.r1 * side.c1
    tau_p = tau_z * side.c2 / (side.c1 + side.c2)
    b = tau_z / tau_p
    wc = 1 / math.sqrt(tau_z * tau_p)
    # |T(wc)| = icp 2 kvco sqrt(b) / (N wc^2 (C1 + C2)) = 1
    icp = 20 * wc ** 2 * (side.c1 + side.c2) / (2 * 2.9e9 * math.sqrt(b))
    point = loop.LockPoint(8, 20, 0.0, 2.9e9, icp)
    pm, fc = loop.phase_margin(point, f, tref=0.0)
    assert fc == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    assert pm == pytest.approx(math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b))), abs=0.01)

    # the sampling delay and a pole take their own phase at the same crossover
    pm_delay, _ = loop.phase_margin(point, f, tref=4e-9)
    assert pm - pm_delay == pytest.approx(math.degrees(wc * 2e-9), abs=0.01)
    pm_pole, _ = loop.phase_margin(point, f, tref=0.0, pole_hz=150e6)
    assert pm - pm_pole == pytest.approx(math.degrees(math.atan(wc / (2 * math.pi * 150e6))), abs=0.01)


def test_gain_doubles_the_crossover_area():
    point, f = second_order((2 * math.pi * 2e6) ** 2, 1 / (2 * math.pi * 1e6))
    doubled = loop.LockPoint(8, 20, 0.0, 2e9, point.icp)
    assert loop.crossover(doubled, f, 0.0) > 1.5 * loop.crossover(point, f, 0.0)
    halved_ratio = loop.LockPoint(8, 40, 0.0, 1e9, point.icp)
    assert loop.crossover(halved_ratio, f, 0.0) < loop.crossover(point, f, 0.0)


def plan_filter(res=1.0, cap=1.0, label=""):
    side = loop.Side(15e3 * res, 8e-12 * cap, 0.4e-12 * cap)
    return loop.Filter(side, side, label)


def test_analyse_picks_the_worst_in_both_orders():
    low = loop.LockPoint(5, 16, 0.05, 1.5e9, 10e-6, "low gain")
    high = loop.LockPoint(9, 16, -0.05, 4.5e9, 10e-6, "high gain")
    filters = [plan_filter(0.85, 0.85, "R, C low"), plan_filter(1.15, 1.15, "R, C high")]
    first = loop.analyse([low, high], filters)
    second = loop.analyse([high, low], filters[::-1])
    for result in (first, second):
        assert result["bw_min_case"] == "low gain, R, C low"
        assert result["bw_max_case"] == "high gain, R, C high"
        assert result["bw_min_mhz"] < result["bw_max_mhz"]
    assert first["pm_deg"] == second["pm_deg"]
    assert first["pm_case"] == second["pm_case"]
    assert first["pm_deg"] == min(r["pm_deg"] for r in first["rows"])


def test_plan_loop_lands_near_its_stated_margin_and_bandwidth():
    # 10 uA, 2.9 GHz/V, N = 20 and the plan's filter: crossover near 6.5 MHz,
    # margin near 58 deg with the delay and a 150 MHz pole, bandwidth near 11 MHz
    point = loop.LockPoint(8, 20, 0.0, 2.9e9, 10e-6)
    pm, fc = loop.phase_margin(point, plan_filter(), pole_hz=150e6)
    bw = loop.bandwidth(point, plan_filter(), pole_hz=150e6)
    assert 5e6 < fc < 8e6
    assert 50 < pm < 65
    assert 9e6 < bw < 14e6


def test_lock_control_and_kvco_from_a_quadratic_fit():
    fit = {"band": 8, "fc": 5.0e9, "kv": 2.8e9, "kc": -1.0e9}
    v = loop.lock_control(fit, 5.2e9)
    assert fit["fc"] + fit["kv"] * v + fit["kc"] * v * v == pytest.approx(5.2e9)
    assert 0 < v < 0.12
    assert loop.lock_control(fit, 4.8e9) < 0
    assert loop.lock_control(fit, 6.0e9) is None
    points, unreachable = loop.lock_points([fit], [8] * 16, 1.25e-6, 0.1, ratios=(20, 24))
    assert unreachable == [24]
    (point,) = points
    assert point.kvco == pytest.approx(2.8e9)
    assert point.icp == pytest.approx(10e-6)


def test_lock_points_take_every_band_that_reaches_the_ratio():
    bands = [{"band": 7, "fc": 4.9e9, "kv": 2.8e9, "kc": 0.0},
             {"band": 8, "fc": 5.2e9, "kv": 2.9e9, "kc": 0.0},
             {"band": 9, "fc": 5.6e9, "kv": 3.0e9, "kc": 0.0}]
    table = [8] * 16
    table[8] = 6
    points, _ = loop.lock_points(bands, table, 1.25e-6, ratios=(20,))
    assert [p.band for p in points] == [7, 8]
    assert points[1].icp == pytest.approx(7.5e-6)
    assert points[1].control == pytest.approx(-0.2e9 / 2.9e9)


def test_cross_temperature_keeps_the_codes_of_the_calibration():
    def fit(fc, q, q_stop, unit):
        return {"bands": [{"band": 8, "fc": fc, "kv": 2.9e9, "kc": 0.0, "fq": -5e6, "q": q, "q_stop": q_stop}],
                "icp_table": [8] * 16, "icp_unit": 0.8 * unit, "icp_lock_unit": unit,
                "filters": [{"label": "nominal", "plus": {"r1": 15e3, "c1": 8e-12, "c2": 0.4e-12},
                             "minus": {"r1": 15e3, "c1": 8e-12, "c2": 0.4e-12}}]}
    cold, hot = fit(5.0e9, 12, 9, 1.0e-6), fit(5.1e9, 14, 11, 1.5e-6)
    result = loop.cross_temperature(cold, hot, {20: 8}, ratios=(20,))
    (row,) = result["rows"]
    # trim 12 kept at the hot end: 5.1 GHz + 2 codes x 5 MHz, so the control sits lower
    assert row["control"] == pytest.approx((5.0e9 - 5.11e9) / 2.9e9)
    assert row["icp"] == pytest.approx(8 * 1.5e-6 * 1)
    assert result["lost"] == []

    stopped = fit(5.1e9, 14, 12, 1.5e-6)
    assert loop.cross_temperature(cold, stopped, ratios=(20,))["lost"]
    far = fit(5.6e9, 14, 11, 1.5e-6)
    assert "outside the control range" in loop.cross_temperature(cold, far, ratios=(20,))["lost"][0]
    assert "no band chosen" in loop.cross_temperature(cold, hot, {20: None}, ratios=(20,))["lost"][0]


def test_nearest_band_in_both_orders():
    bands = [{"band": 7, "fc": 4.9e9}, {"band": 8, "fc": 5.08e9}, {"band": 9, "fc": 5.3e9}]
    assert loop.nearest_band(bands, 5.0e9) == 8
    assert loop.nearest_band(bands[::-1], 5.0e9) == 8
    assert loop.nearest_band(bands, 4.0e9) == 7
    assert loop.nearest_band([], 5.0e9) is None


@pytest.mark.parametrize("bad", [
    dict(r1=-15e3, c1=8e-12, c2=0.4e-12),
    dict(r1=15e3, c1=float("nan"), c2=0.4e-12),
    dict(r1=15e3, c1=8e-12, c2=0),
])
def test_garbled_filter_fails(bad):
    with pytest.raises(loop.LoopError):
        loop.Side(**bad)


def test_garbled_lock_point_and_fit_fail():
    with pytest.raises(loop.LoopError):
        loop.LockPoint(8, 0, 0.0, 2.9e9, 10e-6)
    with pytest.raises(loop.LoopError):
        loop.LockPoint(8, 20, 0.0, -2.9e9, 10e-6)
    with pytest.raises(loop.LoopError):
        loop.analyse([], [plan_filter()])
    with pytest.raises(loop.LoopError):
        loop.corner_analysis({"bands": []})
    with pytest.raises(loop.LoopError):
        loop.filters_from({"filters": [{"label": "x", "plus": {"r1": 1}}]})
    with pytest.raises(loop.LoopError):
        loop.lock_points([{"band": 8, "fc": 5e9, "kv": -2.9e9, "kc": 0.0}], [8] * 16, 1.25e-6, ratios=(20,))
    with pytest.raises(loop.LoopError):
        loop.lock_points([{"band": 8, "fc": 5e9, "kv": 2.9e9, "kc": 0.0}], [0] * 16, 1.25e-6, ratios=(20,))


def test_main_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    assert loop.main([str(tmp_path / "missing.json")]) == 1
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    assert loop.main([str(bad)]) == 1
