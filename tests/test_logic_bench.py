"""Tests of the logic bench's reading of its testbench output."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

PASSING = """case ratio 8, tt: N = 16 band 5
lock_us_tt_n16 = 4.210
lock_us_ss_n24 = 2.118
checks = 120
misses = 0
failures = 0
"""

FAILING = """FAIL ratio 8, tt: not locked
MISS ratio 8, tt: band 5 is 5.98 % off the target
FAIL cal_fail: STATUS 14
checks = 120
misses = 1
failures = 2
"""


def test_passing_run_reads_zero_and_lock_times():
    failures, misses, lock_times = logic_bench.testbench_result(PASSING)
    assert (failures, misses) == (0, 0)
    assert lock_times == {"lock_us_tt_n16": 4.210, "lock_us_ss_n24": 2.118}


def test_failing_run_reads_its_counts():
    failures, misses, _ = logic_bench.testbench_result(FAILING)
    assert (failures, misses) == (2, 1)


def test_fail_and_miss_lines_must_agree_with_the_counts():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.testbench_result(FAILING.replace("failures = 2", "failures = 1"))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.testbench_result(FAILING.replace("FAIL cal_fail: STATUS 14\n", ""))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.testbench_result(FAILING.replace("misses = 1", "misses = 0"))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.testbench_result(FAILING.replace("MISS ratio 8, tt: band 5 is 5.98 % off the target\n", ""))


def test_missing_or_garbled_summary_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.testbench_result("checks = 120\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.testbench_result("checks = 120\nfailures = 0\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.testbench_result("checks = 120\nfailures = none\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.testbench_result("")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.testbench_result("checks = 0\nmisses = 0\nfailures = 0\n")


def test_a_figure_printed_twice_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures("failures = 0\nfailures = 0\n")


def test_reset_result():
    assert logic_bench.reset_result("unknown output bit 3\nunknown_outputs = 3\n") == 3
    assert logic_bench.reset_result("unknown_outputs = 0\n") == 0
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_result("tb/reset_tb.sv:74: $finish called\n")


def test_file_list(tmp_path):
    sources = logic_bench.rtl_files()
    assert sources[0].name == "rungyro_pkg.sv"
    assert sources[-1].name == "rungyro_logic.sv"
    (tmp_path / "empty.f").write_text("\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.rtl_files(tmp_path / "empty.f")
    (tmp_path / "missing.f").write_text("rtl/no_such_module.sv\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.rtl_files(tmp_path / "missing.f")


COSIM_LOG = """lock_time           =  2.263050e-06
en_time             =  1.350500e-07
band_start = 8.000000e+00
band_end = 0.000000e+00
trim_end = 9.000000e+00
m_end = 1.000000e+01
lock_end = 1.000000e+00
done_end = 1.000000e+00
fail_end = 0.000000e+00
hold_end = 0.000000e+00
en_end = 1.000000e+00
"""


def test_cosim_deck_as_expected():
    assert logic_bench.cosim_result(COSIM_LOG) == []


def test_cosim_deck_wrong_or_missing_values_fail():
    assert logic_bench.cosim_result(COSIM_LOG.replace("trim_end = 9", "trim_end = 2")) == [
        "FAIL cosim: trim_end = 2, expected 9"]
    assert logic_bench.cosim_result(COSIM_LOG.replace("lock_end = 1", "lock_end = 0")) == [
        "FAIL cosim: lock_end = 0, expected 1"]
    assert len(logic_bench.cosim_result(COSIM_LOG.replace("band_end = 0.000000e+00\n", ""))) == 1
    assert logic_bench.cosim_result("") == ["FAIL cosim: lock_time not measured"]
