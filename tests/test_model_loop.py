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


NOMINAL_FILTER = [{"label": "nominal", "plus": {"r1": 15e3, "c1": 8e-12, "c2": 0.4e-12},
                   "minus": {"r1": 15e3, "c1": 8e-12, "c2": 0.4e-12}}]


def band_fit(band=8, fc=5.0e9, kv=2.9e9, kc=0.0, q=20, q_stop=10, fq=-5e6):
    return {"band": band, "fc": fc, "kv": kv, "kc": kc, "q": q, "q_stop": q_stop, "fq": fq}


def end_fit(bands, unit=1.25e-6, slope=0.0):
    return {"bands": bands, "icp_table": [8] * 16, "icp_unit": unit, "icp_lock_unit": unit, "icp_slope": slope,
            "filters": NOMINAL_FILTER}


# loop gain over temperature

def test_loop_gain_spread_of_kvco_alone():
    runs = {-40: end_fit([band_fit(kv=4.35e9)]), 25: end_fit([band_fit()]), 125: end_fit([band_fit(kv=1.45e9)])}
    result = loop.loop_gain_temperature(runs[25], runs, {20: 8}, ratios=(20,))
    assert result["ratio"] == pytest.approx(3.0)
    assert not result["partial"]
    (row,) = result["rows"]
    assert row["gains"][25] == pytest.approx(10e-6 * 2.9e9)
    assert row["gains"][125] == pytest.approx(10e-6 * 1.45e9)


def test_a_pump_that_doubles_hot_halves_the_spread():
    runs = {-40: end_fit([band_fit(kv=4.35e9)]), 25: end_fit([band_fit()]),
            125: end_fit([band_fit(kv=1.45e9)], unit=2.5e-6)}
    result = loop.loop_gain_temperature(runs[25], runs, {20: 8}, ratios=(20,))
    assert result["ratio"] == pytest.approx(1.5)


def test_loop_gain_holds_the_calibrated_trim():
    # hot calibrates band 8 at q = 22, but the corner's q = 20 is kept: 2 codes
    # of -5 MHz move f up 10 MHz, so the lock control drops, and with kc the slope there
    cal = end_fit([band_fit(kc=-2e9)])
    hot = end_fit([band_fit(kc=-2e9, q=22, q_stop=12, kv=2.0e9)])
    result = loop.loop_gain_temperature(cal, {25: cal, 125: hot}, {20: 8}, ratios=(20,))
    control = loop.lock_control(dict(band_fit(kc=-2e9, kv=2.0e9), fc=5.01e9), 5.0e9)
    assert control < 0
    expected = (2.0e9 + 2 * -2e9 * control) / 2.9e9
    assert result["ratio"] == pytest.approx(1 / expected)


def test_loop_gain_worst_ratio_in_both_orders():
    low = [band_fit(8), band_fit(9, fc=5.5e9, kv=3.1e9)]
    hot = [band_fit(8, kv=2.0e9), band_fit(9, fc=5.5e9, kv=1.55e9)]
    for order in (slice(None), slice(None, None, -1)):
        cal = end_fit(low[order])
        result = loop.loop_gain_temperature(cal, {25: cal, 125: end_fit(hot[order])}, {20: 8, 22: 9},
                                            ratios=(20, 22)[order])
        assert result["ratio"] == pytest.approx(2.0)
        assert result["case"] == "band 9, N = 22"


def test_loop_gain_beyond_the_fine_range_is_partial():
    cal = end_fit([band_fit()])
    far = end_fit([band_fit(fc=5.6e9, kv=1.45e9)])
    result = loop.loop_gain_temperature(cal, {25: cal, 125: far}, {20: 8}, ratios=(20,))
    assert result["partial"]
    assert "no lock at 125 C, read at -120 mV" in result["notes"][0]
    assert result["ratio"] == pytest.approx(2.0)
    stopped = end_fit([band_fit(q_stop=20)])
    with pytest.raises(loop.LoopError):
        loop.loop_gain_temperature(cal, {25: cal, 125: stopped}, {20: 8}, ratios=(20,))


def test_nearest_control_at_the_end_or_the_top_of_the_parabola():
    assert loop.nearest_control(band_fit(), 5.1e9) == (pytest.approx(0.1e9 / 2.9e9), True)
    assert loop.nearest_control(band_fit(), 5.6e9) == (0.12, False)
    assert loop.nearest_control(band_fit(), 4.4e9) == (-0.12, False)
    top = band_fit(kv=1e9, kc=-10e9)
    assert loop.nearest_control(top, 5.2e9) == (pytest.approx(0.05), False)


@pytest.mark.parametrize("garble", ["no unit", "one temperature", "falling", "no bands"])
def test_garbled_loop_gain_fits_fail(garble):
    cal = end_fit([band_fit()])
    hot = end_fit([band_fit(kv=1.45e9)])
    runs = {25: cal, 125: hot}
    if garble == "no unit":
        del hot["icp_lock_unit"]
    elif garble == "one temperature":
        runs = {25: cal}
    elif garble == "falling":
        hot["bands"][0]["kv"] = -1e9
    else:
        hot["bands"] = None
    with pytest.raises(loop.LoopError):
        loop.loop_gain_temperature(cal, runs, {20: 8}, ratios=(20,))


# cross temperature from a synthetic pair of fits

LADDER = [band_fit(b, fc=4.0e9 * 1.0512 ** (b - 4)) for b in range(16)]


def shifted(bands, shift):
    return end_fit([dict(b, fc=b["fc"] * (1 + shift)) for b in bands])


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_cross_temperature_within_the_fine_range_loses_nothing(shift):
    cold, hot = end_fit(LADDER), shifted(LADDER, shift)
    for cal, run in ((cold, hot), (hot, cold)):
        result = loop.cross_temperature(cal, run)
        assert result["lost"] == []
        assert {row["ratio"] for row in result["rows"]} == set(loop.RATIOS)
        assert result["bw_min_mhz"] > 0 and result["pm_deg"] > 0


@pytest.mark.parametrize("shift", [0.12, -0.12])
def test_cross_temperature_beyond_the_fine_range_loses_every_ratio(shift):
    cold, hot = end_fit(LADDER), shifted(LADDER, shift)
    for cal, run in ((cold, hot), (hot, cold)):
        result = loop.cross_temperature(cal, run)
        assert len(result["lost"]) == len(loop.RATIOS)
        assert all("outside the control range" in item for item in result["lost"])
        assert "pm_deg" not in result


# bandwidth spread

def test_bandwidth_spread_in_both_orders():
    results = {"tt": {"bw_min_mhz": 8.0, "bw_max_mhz": 20.0, "bw_min_case": "a", "bw_max_case": "b"},
               "ss": {"bw_min_mhz": 5.0, "bw_max_mhz": 10.0, "bw_min_case": "c", "bw_max_case": "d"}}
    for order in (list(results), list(results)[::-1]):
        found = loop.bandwidth_spread({k: results[k] for k in order})
        assert found["spread"] == pytest.approx(4.0)
        assert found["bw_min_case"] == "ss: c"
        assert found["bw_max_case"] == "tt: b"


@pytest.mark.parametrize("bad", [{}, {"tt": {"bw_min_mhz": 8.0}}, {"tt": {"bw_min_mhz": 0.0, "bw_max_mhz": 9.0}}])
def test_garbled_bandwidth_spread_fails(bad):
    with pytest.raises(loop.LoopError):
        loop.bandwidth_spread(bad)


# supply ripple and noise

def test_supply_tolerance_of_an_open_loop():
    # with next to no loop gain 1 - H = 1, so the answers are closed forms
    point = loop.LockPoint(8, 20, 0.0, 2.9e9, 1e-15, "open")
    found = loop.supply_tolerance([point], [plan_filter()], 16.9e9)
    assert found["ripple_v"] == pytest.approx(2 * 10 ** (-32 / 20) * 250e6 / 16.9e9, rel=1e-6)
    assert found["ripple_v"] == pytest.approx(0.743e-3, rel=1e-3)
    integral = 1 / 10e3 - 1 / 100e6
    density = 2 * math.pi * 5e9 * 1e-12 / (16.9e9 * math.sqrt(integral))
    assert found["noise_v_per_rthz"] == pytest.approx(density, rel=1e-3)


def test_supply_noise_through_a_textbook_loop():
    # |1 - H|^2 / f^2 of T = K (1 + s tau) / s^2 integrates to pi^2 / (2 zeta wn) over all f
    k, tau_z = (2 * math.pi * 2e6) ** 2, 1 / (2 * math.pi * 1e6)
    point, f = second_order(k, tau_z)
    found = loop.supply_tolerance([point], [f], 10e9, tref=0.0, band=(1.0, 1e12), samples=12001)
    zeta, wn = tau_z * math.sqrt(k) / 2, math.sqrt(k)
    integral = math.pi ** 2 / (2 * zeta * wn)
    assert found["noise_v_per_rthz"] == pytest.approx(2 * math.pi * 5e9 * 1e-12 / (10e9 * math.sqrt(integral)),
                                                      rel=2e-3)


def test_supply_tolerance_scales_with_pushing_and_picks_the_worst_in_both_orders():
    slow = loop.LockPoint(5, 16, 0.0, 1.5e9, 10e-6, "slow loop")
    fast = loop.LockPoint(9, 24, 0.0, 4.5e9, 10e-6, "fast loop")
    one = loop.supply_tolerance([slow, fast], [plan_filter()], 10e9)
    two = loop.supply_tolerance([fast, slow], [plan_filter()], 20e9)
    assert two["ripple_v"] == pytest.approx(one["ripple_v"] / 2)
    assert two["noise_v_per_rthz"] == pytest.approx(one["noise_v_per_rthz"] / 2)
    assert one["noise_case"] == two["noise_case"] == "slow loop"
    assert one["noise_v_per_rthz"] == min(row["density"] for row in one["rows"])


@pytest.mark.parametrize("pushing", [0.0, -1e9, float("nan")])
def test_garbled_supply_input_fails(pushing):
    point = loop.LockPoint(8, 20, 0.0, 2.9e9, 10e-6)
    with pytest.raises(loop.LoopError):
        loop.supply_tolerance([point], [plan_filter()], pushing)
    with pytest.raises(loop.LoopError):
        loop.supply_tolerance([], [plan_filter()], 10e9)


# the command

def write_fit(path, bands, unit=1.25e-6):
    import json
    path.write_text(json.dumps(end_fit(bands, unit)))
    return str(path)


def test_spread_command_over_several_fits(tmp_path, capsys):
    cold = write_fit(tmp_path / "cold.json", LADDER, 1.25e-6)
    hot = write_fit(tmp_path / "hot.json", LADDER, 0.625e-6)
    assert loop.main(["--spread", cold, hot]) == 0
    out = capsys.readouterr().out
    value = float(out.split("bw_spread = ")[1].split()[0])
    one = loop.corner_analysis(end_fit(LADDER, 1.25e-6))
    other = loop.corner_analysis(end_fit(LADDER, 0.625e-6))
    assert value == pytest.approx(one["bw_max_mhz"] / other["bw_min_mhz"], rel=1e-3)
    assert value > 2


def test_spread_and_supply_commands_fail_on_missing_or_garbled_fits(tmp_path):
    good = write_fit(tmp_path / "good.json", LADDER)
    bad = tmp_path / "bad.json"
    bad.write_text('{"bands": []}')
    assert loop.main(["--spread", good, str(tmp_path / "missing.json")]) == 1
    assert loop.main(["--spread", good, str(bad)]) == 1
    assert loop.main(["--pushing", "16.9", str(bad)]) == 1
    assert loop.main(["--pushing", "-1", good]) == 1
    with pytest.raises(SystemExit):
        loop.main([good, good])


def test_supply_command_prints_both_estimates(tmp_path, capsys):
    good = write_fit(tmp_path / "good.json", LADDER)
    assert loop.main(["--pushing", "16.9", good]) == 0
    out = capsys.readouterr().out
    ripple = float(out.split("supply_ripple_mv = ")[1].split()[0])
    assert 0.6 < ripple < 0.9
    assert float(out.split("supply_noise_nv_per_rthz = ")[1].split()[0]) > 0
