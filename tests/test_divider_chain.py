import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider_chain  # noqa: E402
from divider_chain import ChainError, judge, report  # noqa: E402

VDD = 0.7
PERIOD = 1 / 8e9


def chain(fb_every=16, skip=None, stop=80e-9, vco_amplitude=0.1):
    t = np.arange(0, stop, PERIOD / 40)
    phase = 2 * np.pi * t / PERIOD
    vco_p = 0.42 + vco_amplitude / 2 * np.sin(phase)
    vco_n = 0.42 - vco_amplitude / 2 * np.sin(phase)
    # fb rises a few ps after every fb_every-th VCO rising edge, once the chain runs
    edges = np.arange(1, int(stop / PERIOD)) * PERIOD
    marks = edges[::fb_every] + 30e-12
    if skip is not None:
        marks = np.delete(marks, skip)
    fb = np.zeros_like(t)
    for m in marks:
        fb[(t >= m) & (t < m + 0.4e-9)] = VDD
    return t, vco_p, vco_n, fb


def test_a_chain_that_divides_by_16():
    figures = judge(*chain(), VDD)
    assert figures["count_error"] == 0
    assert figures["vco_top_ghz"] == pytest.approx(8.0, rel=1e-4)
    assert figures["fb_periods"] >= 4
    assert report(figures) == 0


@pytest.mark.parametrize("every", [15, 17])
def test_a_count_error_fails_the_run(every):
    figures = judge(*chain(fb_every=every), VDD)
    assert figures["count_error"] == 1
    assert report(figures) == 1


def test_a_dropped_fb_edge_is_a_count_error_of_16():
    figures = judge(*chain(skip=30), VDD)
    assert figures["count_error"] == 16
    assert report(figures) == 1


def test_a_dead_vco_fails():
    t, vco_p, vco_n, fb = chain()
    with pytest.raises(ChainError):
        judge(t, np.full_like(t, 0.13), np.full_like(t, 0.13), fb, VDD)


def test_dead_dividers_fail():
    t, vco_p, vco_n, _ = chain()
    with pytest.raises(ChainError):
        judge(t, vco_p, vco_n, np.zeros_like(t), VDD)


def test_the_deck_sets_band_15_the_given_trim_and_the_top_of_the_control():
    class Corner:
        header, netlist, vdd = Path("h.spice"), Path("c.spice"), 0.7
    text = divider_chain.deck(Corner, 25)
    for k in range(4):
        assert f"vband{k} band{k} 0 pwl(0 0 1n 0.7)" in text
    for k, bit in enumerate((1, 0, 0, 1, 1)):
        assert f"vtrim{k} trim{k} 0 pwl(0 0 1n {0.7 if bit else 0})" in text
    assert "vcp vcp_src 0 pwl(0 0 1n 0.51)" in text and "vcn vcn_src 0 pwl(0 0 1n 0.39)" in text
