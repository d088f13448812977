"""Lock from reset release in the model: the register writes, the decoding of the run, and one run."""

import re

import numpy as np
import pytest

from model import lock

VDD = 0.7


def pwl_of(text, name):
    match = re.search(rf"^v_{name} {name} 0 pwl\(([^)]*)\)", text, re.MULTILINE)
    values = [float(x) for x in match.group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def level_at(text, name, time):
    times, levels = pwl_of(text, name)
    return float(np.interp(time, times, levels))


def test_ratio_is_written_after_the_reset_is_released_then_status_is_read():
    text, write = lock.port_sources(VDD, 12)
    # rst_n rises at RESET, and the logic leaves reset two reference edges later
    assert level_at(text, "rst_n", lock.RESET - 1e-9) == 0 and level_at(text, "rst_n", lock.RESET + 1e-9) == VDD
    edges_after = (write - lock.RESET) / lock.TREF
    assert 2 < edges_after < 5
    assert write / lock.TREF == pytest.approx(round(write / lock.TREF), abs=1e-6)
    # wr is high across that edge only
    assert level_at(text, "wr", write) == VDD
    assert level_at(text, "wr", write - lock.TREF) == 0 and level_at(text, "wr", write + lock.TREF) == 0
    # RATIO (0x1) and M = 12 during the write, STATUS (0x5) after it
    during = sum(int(level_at(text, f"addr{k}", write) > VDD / 2) << k for k in range(4))
    after = sum(int(level_at(text, f"addr{k}", write + lock.TREF) > VDD / 2) << k for k in range(4))
    data = sum(int(level_at(text, f"wdata{k}", write) > VDD / 2) << k for k in range(8))
    assert (during, after, data) == (0x1, 0x5, 12)
    other, _ = lock.port_sources(VDD, 8)
    assert sum(int(level_at(other, f"wdata{k}", write) > VDD / 2) << k for k in range(8)) == 8


def fake_wave(lock_at=None, fail_at=None, band=9, trim=14, status=0):
    t = np.arange(0, 4e-6, 1e-9)
    wave = {"time": t}
    for name, value in (("band", band), ("trim", trim), ("m", 10), ("icode", 8)):
        for k in range(lock.BITS[name]):
            wave[f"v(xpll.{name}{k})"] = np.full_like(t, VDD * ((value >> k) & 1))
    for flag in ("hold", "en", "pd", "fast"):
        wave[f"v(xpll.{flag})"] = np.zeros_like(t)
    wave["v(lock)"] = np.where(t >= lock_at, VDD, 0.0) if lock_at else np.zeros_like(t)
    wave["v(cal_done)"] = wave["v(lock)"]
    wave["v(cal_fail)"] = np.where(t >= fail_at, VDD, 0.0) if fail_at else np.zeros_like(t)
    wave["v(xpll.xanalog.vcp)"] = np.full_like(t, 0.46)
    wave["v(xpll.xanalog.vcn)"] = np.full_like(t, 0.44)
    return wave


def eprint_text(rows):
    """What ngspice's eprint prints for the read port, rows of (time, STATUS)."""
    lines = ["", "**** Results Data ****", "", "Time or Step"] + lock.READ_PORT + ["", ""]
    for time, value in rows:
        lines.append(f"{time:.9e}" + "".join(f"    {(value >> k) & 1}s" for k in range(7, -1, -1)))
    return "\n".join(lines + ["", "", "**** Messages ****", ""])


def events(fail_at=None, status=0):
    rows = [(0.0, 0)] + ([(fail_at, status)] if fail_at else [])
    return lock.read_status(eprint_text(rows))


def test_decode_reads_every_code_in_order():
    codes = lock.decode(fake_wave(band=9, trim=14), VDD)
    assert codes["band"][0] == 9 and codes["trim"][0] == 14 and codes["m"][0] == 10 and codes["icode"][0] == 8
    assert codes["control"][0] == pytest.approx(0.02)
    swapped = lock.decode(fake_wave(band=6, trim=17), VDD)
    assert swapped["band"][0] == 6 and swapped["trim"][0] == 17


def test_outcome_of_a_run_that_locks():
    locked = 2.5e-6 + lock.RESET
    result = lock.outcome(lock.decode(fake_wave(lock_at=locked), VDD, events()))
    assert result["lock_time"] == pytest.approx(2.5e-6, abs=1e-9)
    assert result["cal_fail"] == 0 and result["band"] == 9 and result["trim"] == 14


def test_outcome_of_a_run_that_fails_names_its_cause():
    # cause 2 in STATUS[7:4], cal_fail in STATUS[2]
    result = lock.outcome(lock.decode(fake_wave(fail_at=1.2e-6), VDD, events(1.2e-6, 0x24)))
    assert result["lock_time"] is None and result["cal_fail"] == 1
    assert result["cause"] == 2
    assert result["fail_time"] == pytest.approx(1.2e-6 - lock.RESET, abs=1e-9)
    neither = lock.outcome(lock.decode(fake_wave(), VDD, events()))
    assert neither["lock_time"] is None and neither["cal_fail"] == 0


def test_read_status_keeps_the_bit_order_and_the_last_value_before_each_point():
    times, values = events(1.2e-6, 0x41)
    assert values.tolist() == [0, 0x41]
    codes = lock.decode(fake_wave(), VDD, (times, values))
    before, after = np.searchsorted(codes["time"], [1.1e-6, 1.3e-6])
    assert codes["status"][before] == 0 and codes["status"][after] == 0x41
    swapped = lock.read_status(eprint_text([(0.0, 0x14)]))
    assert swapped[1].tolist() == [0x14]


def test_read_status_marks_unknown_bits_and_fails_on_garbled_events():
    unknown = eprint_text([(0.0, 0)]).replace("0.000000000e+00    0s", "0.000000000e+00    Us")
    assert lock.read_status(unknown)[1].tolist() == [-1]
    with pytest.raises(lock.LockError):
        lock.read_status("no events here")
    with pytest.raises(lock.LockError):
        lock.read_status(eprint_text([(0.0, 0)]).replace("    0s\n", "\n", 1))
    with pytest.raises(lock.LockError):
        lock.read_status(eprint_text([(2e-9, 0), (1e-9, 4)]))


def test_first_rise_ignores_an_earlier_rise_and_a_flag_already_high():
    times = np.arange(10) * 1e-9
    flag = np.array([0, 1, 1, 0, 0, 0, 1, 1, 1, 1])
    assert lock.first_rise(times, flag, 2.5e-9) == pytest.approx(5.5e-9)
    assert lock.first_rise(times, flag, 0.0) == pytest.approx(0.5e-9)
    assert lock.first_rise(times, np.ones(10, dtype=int), 0.0) is None


def test_garbled_wave_fails():
    wave = fake_wave()
    del wave["v(xpll.trim3)"]
    with pytest.raises(KeyError):
        lock.decode(wave, VDD)


def test_odd_or_out_of_range_ratio_is_refused():
    for ratio in (15, 26, 14):
        with pytest.raises(ValueError):
            lock.lock_run(None, None, ratio)


def test_plot_command_writes_the_codes_of_a_run_and_fails_without_them(tmp_path):
    wave = fake_wave(lock_at=3e-6)
    names = [name for name in wave if name != "time"]
    rows = np.column_stack([wave["time"]] + [wave[name] for name in names])
    (tmp_path / "codes.txt").write_text(" ".join(["time"] + names) + "\n"
                                        + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    assert lock.main([str(tmp_path), str(tmp_path / "codes.png")]) == 0
    assert (tmp_path / "codes.png").stat().st_size > 1000
    assert lock.main([str(tmp_path / "none"), str(tmp_path / "none.png")]) == 1
    (tmp_path / "codes.txt").write_text("time v(lock)\n0 0\n1e-9 0.7\n")
    assert lock.main([str(tmp_path), str(tmp_path / "bad.png")]) == 1
