"""The model bench's figures across temperature, from synthetic fits."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_bench  # noqa: E402
from model import loop  # noqa: E402

SIDE = {"r1": 15e3, "c1": 8e-12, "c2": 0.4e-12}


def fit_at(shift=0.0, kv_scale=1.0, unit=1.25e-6):
    bands = [{"band": b, "fc": 4.0e9 * 1.0512 ** (b - 4) * (1 + shift), "kv": 2.9e9 * kv_scale, "kc": 0.0,
              "fq": -5e6, "q": 20, "q_stop": 10} for b in range(16)]
    return {"bands": bands, "icp_table": [8] * 16, "icp_unit": unit, "icp_lock_unit": unit, "icp_slope": 0.0,
            "filters": [{"label": "nominal", "plus": SIDE, "minus": SIDE}]}


def choices(fit):
    return {n: loop.nearest_band(fit["bands"], n * loop.FREF) for n in loop.RATIOS}


def figures(corner, ends, corner_temp=25.0):
    lines = []
    analysis = loop.corner_analysis(corner)
    picked = {t: choices(f) for t, f in ends.items() if f is not None}
    picked[corner_temp] = choices(corner)
    model_bench.temperature_figures(lines, corner, analysis, corner_temp, ends, picked)
    return dict(line.split(" = ") for line in lines if not line.startswith("#")), lines


def test_ends_within_the_fine_range_print_every_row():
    corner = fit_at()
    values, _ = figures(corner, {-40.0: fit_at(-0.01, 1.2), 125.0: fit_at(0.01, 0.8)})
    assert float(values["lost_cold_cal_hot_cases"]) == 0
    assert float(values["lost_hot_cal_cold_cases"]) == 0
    for name in ("pm_cold_cal_hot_deg", "bw_min_cold_cal_hot_mhz", "bw_max_cold_cal_hot_mhz",
                 "pm_hot_cal_cold_deg", "bw_min_hot_cal_cold_mhz", "bw_max_hot_cal_cold_mhz",
                 "pm_cold_deg", "pm_hot_deg", "bw_spread"):
        assert float(values[name]) > 0
    assert float(values["loop_gain_temp_ratio"]) == pytest.approx(1.5)
    assert not any("partial" in name for name in values)


def test_ends_beyond_the_fine_range_print_lost_cases_and_partial_figures():
    corner = fit_at()
    values, lines = figures(corner, {-40.0: fit_at(-0.12), 125.0: fit_at(0.12, 0.5)})
    assert float(values["lost_cold_cal_hot_cases"]) == 5
    assert float(values["lost_hot_cal_cold_cases"]) == 5
    assert "pm_cold_cal_hot_deg" not in values
    assert "loop_gain_temp_ratio" not in values
    assert float(values["loop_gain_temp_partial_ratio"]) == pytest.approx(2.0)
    assert any("no lock at 125 C" in line for line in lines)


def test_the_corner_as_one_end_and_a_missing_end():
    # the slow corner runs at 125 C, so its own fit is the hot end
    corner = fit_at()
    values, _ = figures(corner, {-40.0: fit_at(0.0, 2.0), 125.0: corner}, corner_temp=125.0)
    assert float(values["loop_gain_temp_ratio"]) == pytest.approx(2.0)
    assert float(values["lost_cold_cal_hot_cases"]) == 0

    values, lines = figures(corner, {-40.0: None, 125.0: fit_at(0.0, 0.5)})
    assert float(values["lost_cold_cal_hot_cases"]) == 5
    assert float(values["loop_gain_temp_partial_ratio"]) == pytest.approx(2.0)
    assert "bw_spread" not in values and "bw_spread_partial" in values
    assert any("no fit at -40 C" in line for line in lines)


def test_no_ends_leave_the_temperature_rows_unprinted():
    corner = fit_at()
    values, lines = figures(corner, {})
    assert float(values["lost_cold_cal_hot_cases"]) == 5
    assert "loop_gain_temp_ratio" not in values and "loop_gain_temp_partial_ratio" not in values
    assert any("no temperature end" in line for line in lines)
    assert "bw_spread_partial" in values


def test_some_cases_lost_print_partial_figures_over_the_rest():
    # -40 C picks band 9 for N = 20, and band 9 is not measured at 125 C, so that
    # one case is lost with the cold codes; the corner's codes all lock at both ends
    corner = fit_at()
    hot = fit_at(0.01, 0.9)
    hot["bands"] = [b for b in hot["bands"] if b["band"] != 9]
    values, lines = figures(corner, {-40.0: fit_at(-0.01, 1.1), 125.0: hot})
    assert float(values["lost_cold_cal_hot_cases"]) == 1
    assert float(values["lost_hot_cal_cold_cases"]) == 0
    assert "pm_cold_cal_hot_deg" not in values and float(values["pm_hot_cal_cold_deg"]) > 0
    for name in ("pm_cold_cal_hot_partial_deg", "bw_min_cold_cal_hot_partial_mhz", "bw_max_cold_cal_hot_partial_mhz"):
        assert float(values[name]) > 0
    assert any("band 9, N = 20: not measured" in line for line in lines)
    assert float(values["loop_gain_temp_ratio"]) == pytest.approx(1.1 / 0.9, rel=1e-5)
