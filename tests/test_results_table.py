import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import results_table as rt  # noqa: E402

ROWS = [{"name": "range_low", "min": 0, "max": 3.9, "unit": "GHz"},
        {"name": "overlap", "min": 10},
        {"name": "spur", "max": -32},
        {"name": "power", "max": 13, "stretch": True, "corners": ["tt"]},
        {"name": "jitter", "max": 5}]


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},x,configured\n" for line in lines))
    return path


def test_each_corner_takes_its_worst_point_in_either_order(tmp_path):
    for order in ([-40, 125], [125, -40]):
        lines = [f"overlap,tt temp={t},{20 if t == -40 else 8}" for t in order]
        values = rt.read_values(write_values(tmp_path, lines))
        assert values[("overlap", "tt")] and rt.worst(ROWS[1], values[("overlap", "tt")]) == 8
    assert rt.worst(ROWS[2], [-40.0, -30.0]) == -30.0
    assert rt.worst(ROWS[0], [4.5, -0.5]) == 4.5
    assert rt.worst(ROWS[0], [-0.5, 3.0]) == -0.5


def test_a_table_says_met_missed_pending_and_not_built(tmp_path):
    lines = ["range_low,tt,2.8", "range_low,ss,2.4", "range_low,ff,4.2",
             "overlap,tt,70", "overlap,ss,9", "overlap,ff,74",
             "spur,tt,-80", "spur,ss,-70", "spur,ff,-77", "power,tt,2.1"]
    values = rt.read_values(write_values(tmp_path, lines))
    text = "\n".join(rt.table(ROWS, values, {"overlap", "jitter"}))
    block = text.split("   * - ")
    assert "range_low\n     - 0 to 3.9 GHz\n     - 2.8\n     - 2.4\n     - 4.2\n     - missed at ff" in block[2]
    assert "overlap\n     - ≥ 10\n     - 70\n     - 9\n     - 74\n     - pending at ss" in block[3]
    assert "spur\n     - ≤ -32\n     - -80\n     - -70\n     - -77\n     - met" in block[4]
    assert "power\n     - ≤ 13\n     - 2.1\n     - –\n     - –\n     - stretch, met" in block[5]
    assert "jitter\n     - ≤ 5\n     - –\n     - –\n     - –\n     - not measured, pending" in block[6]


def test_pending_rows_are_read_from_spec_keys_only():
    text = ("rungyro:spec:vco_pushing      reason\n"
            "noise                         not built yet\n"
            "rungyro:spec:model_core_time  reason\n")
    assert rt.pending_rows(text) == {"vco_pushing", "model_core_time"}


@pytest.mark.parametrize("text", ["row,where\noverlap,tt\n", "row,where,value\noverlap,tt,nan-ish\n", ""])
def test_a_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(rt.TableError):
        rt.read_values(path)


def test_the_project_configuration_gives_its_rows():
    names = [row["name"] for row in rt.rows_of(rt.CONFIG)]
    assert "range_low" in names and "vco_temp_drift" in names and len(names) == len(set(names))


def test_an_empty_run_fails(tmp_path):
    write_values(tmp_path, [])
    with pytest.raises(rt.TableError):
        rt.main([str(tmp_path), "--label", "a test"])


def test_a_corner_left_unmeasured_is_said(tmp_path):
    values = rt.read_values(write_values(tmp_path, ["spur,tt,-80", "spur,ff,-77"]))
    assert rt.table([ROWS[2]], values, set())[-1] == "     - not measured at ss"


def vco_log(shift):
    lines = []
    for band in (0, 1):
        lines += [f"f_centre_b{band}_ghz = {3 + band + shift}", f"kvco_per_f_b{band}_per_v = 1.1",
                  f"q_stop_b{band} = 14"]
    lines += ["code_q_b1 = 24", "temp_f_b1_m40_ghz = 4.01", "temp_f_b1_25_ghz = 4.0", "temp_f_b1_125_ghz = 3.9",
              "temp_kvco_ratio_b1 = 1.2", "pushing_ratio_b1 = 0.6", "fine_margin_b1_low_pct = 4.5",
              "fine_margin_b1_high_pct = 2.25", "# a comment = 3", "f_centre_b9_note = none"]
    return "\n".join(lines) + "\n"


def test_vco_tables_come_from_the_three_logs(tmp_path):
    for shift, corner in enumerate(rt.CORNERS):
        (tmp_path / "vco" / corner).mkdir(parents=True)
        (tmp_path / "vco" / corner / "command.log").write_text(vco_log(shift / 10))
    assert rt.main([str(tmp_path), "--label", "a test", "--vco", "bands"]) == 0
    assert rt.main([str(tmp_path), "--label", "a test", "--vco", "drift"]) == 0
    logs = {c: rt.figures((tmp_path / "vco" / c / "command.log").read_text()) for c in rt.CORNERS}
    bands = rt.band_table(logs)
    assert bands[bands.index("   * - 1") + 4] == "     - 4.100"
    drift = rt.drift_table(logs)
    assert "   * - ss, 1" in drift and "     - 4.010, 4.000, 3.900" in drift and "     - 4.50, 2.25" in drift


def test_a_vco_log_without_a_figure_fails(tmp_path):
    logs = {c: rt.figures(vco_log(0)) for c in rt.CORNERS}
    del logs["ff"]["pushing_ratio_b1"]
    with pytest.raises(rt.TableError):
        rt.drift_table(logs)
