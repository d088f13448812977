"""The loop filter's fit: the per-side half-circuit of a filter whose capacitors float between its sides."""

import os
from pathlib import Path

import pytest

from model import blocks
from model.corner import Corner
from rungyro.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"

# hold bypass of 700 ohm across each R1, on while hold is at vdd
BYPASS = """bbypass_p outp c1p i=v(hold,vss)/0.7*v(outp,c1p)/700
bbypass_n outn c1n i=v(hold,vss)/0.7*v(outn,c1n)/700
"""


def network(r1p="15k", r1n="15k", c1="3.85p", c2="0.15p", ccmp="0.1p", ccmn="0.1p", bypass=BYPASS):
    """A filter with C1 and C2 floating between the sides and ccm from each side to vss."""
    return f""".subckt filter outp outn hold vdd vss
r1p outp c1p {{{r1p}*res_scale}}
r1n outn c1n {{{r1n}*res_scale}}
c1 c1p c1n {{{c1}*cap_scale}}
c2 outp outn {{{c2}*cap_scale}}
ccmp outp vss {{{ccmp}*cap_scale}}
ccmn outn vss {{{ccmn}*cap_scale}}
{bypass}.ends filter
"""


GROUNDED = f""".subckt filter outp outn hold vdd vss
r1p outp c1p {{15k*res_scale}}
r1n outn c1n {{15k*res_scale}}
c1p c1p vss {{7.7p*cap_scale}}
c1n c1n vss {{7.7p*cap_scale}}
c2p outp vss {{0.4p*cap_scale}}
c2n outn vss {{0.4p*cap_scale}}
{BYPASS}.ends filter
"""


def corner(folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* tt\n.include {MODELS}\n.temp 25\n.param vdd=0.7\n.param res_scale=1\n"
                      ".param cap_scale=1\n.param wire_scale=1\n")
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    return Corner.from_header(header, netlist, folder / "run", "test")


def test_floating_filter_reads_as_its_half_circuit(tmp_path):
    fit = blocks.loop_filter(corner(tmp_path, network()), spread=())
    for side in ("plus", "minus"):
        values = fit["corner"][side]
        assert values["r1"] == pytest.approx(15e3, rel=1e-3)
        assert values["c1"] == pytest.approx(7.7e-12, rel=1e-3)
        assert values["c2"] == pytest.approx(0.4e-12, rel=1e-3)
        assert fit["corner"]["bypass_" + side] == pytest.approx(700, rel=1e-3)
    assert fit["corner"]["cm_cap"] == pytest.approx(0.1e-12, rel=1e-3)
    assert fit["cases"] == []


def test_the_common_mode_capacitance_follows_ccm_and_not_the_floating_capacitors(tmp_path):
    fit = blocks.loop_filter(corner(tmp_path / "heavy", network(ccmp="0.3p", ccmn="0.3p", c1="7.7p")), spread=())
    assert fit["corner"]["cm_cap"] == pytest.approx(0.3e-12, rel=1e-3)
    grounded = blocks.loop_filter(corner(tmp_path / "grounded", GROUNDED), spread=())["corner"]
    assert grounded["cm_cap"] == pytest.approx(8.1e-12, rel=1e-3)


def test_floating_and_grounded_forms_fit_alike_and_a_factor_of_two_shows(tmp_path):
    floating = blocks.loop_filter(corner(tmp_path / "floating", network()), spread=())["corner"]["plus"]
    grounded = blocks.loop_filter(corner(tmp_path / "grounded", GROUNDED), spread=())["corner"]["plus"]
    for name in ("r1", "c1", "c2"):
        assert floating[name] == pytest.approx(grounded[name], rel=1e-3)
    # the per-side values typed in as the floating ones read twice as large
    doubled = blocks.loop_filter(corner(tmp_path / "doubled", network(c1="7.7p", c2="0.35p")),
                                 spread=())["corner"]["plus"]
    assert doubled["c1"] == pytest.approx(2 * grounded["c1"], rel=1e-3)
    assert doubled["c2"] == pytest.approx(0.8e-12, rel=1e-3)


def test_spread_scales_r_and_c_each_its_own_way(tmp_path):
    fit = blocks.loop_filter(corner(tmp_path, network()), spread=((0.85, 1.15), (1.15, 0.85)))
    low_r, high_r = fit["cases"]
    assert (low_r["res_scale"], low_r["cap_scale"]) == (0.85, 1.15)
    assert low_r["plus"]["r1"] == pytest.approx(0.85 * 15e3, rel=1e-3)
    assert low_r["plus"]["c1"] == pytest.approx(1.15 * 7.7e-12, rel=1e-3)
    assert high_r["minus"]["r1"] == pytest.approx(1.15 * 15e3, rel=1e-3)
    assert high_r["minus"]["c1"] == pytest.approx(0.85 * 7.7e-12, rel=1e-3)


def test_unequal_r1s_read_as_their_mean_on_both_halves(tmp_path):
    # in opposite phase the two R1s carry one current, so the loop sees their mean
    fit = blocks.loop_filter(corner(tmp_path, network(r1n="17k")), spread=())["corner"]
    assert fit["plus"]["r1"] == pytest.approx(16e3, rel=1e-3)
    assert fit["minus"]["r1"] == pytest.approx(16e3, rel=1e-3)


def test_filter_with_unequal_halves_fails(tmp_path):
    with pytest.raises(MeasureError, match="halves differ in c2"):
        blocks.loop_filter(corner(tmp_path, network(ccmn="0.3p")), spread=())


def test_filter_without_c1_or_without_a_bypass_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.loop_filter(corner(tmp_path / "open", network(c1="1e-21")), spread=())
    with pytest.raises(MeasureError, match="hold adds no conductance"):
        blocks.loop_filter(corner(tmp_path / "stuck", network(bypass="")), spread=())


def test_filter_with_a_missing_cell_fails(tmp_path):
    with pytest.raises(Exception):
        blocks.loop_filter(corner(tmp_path, "* no filter here\n"), spread=())


def test_real_filter_fits_the_plan_values_at_tt(tmp_path):
    cells = f'.include "{ROOT / "circuits" / "filter.sp"}"\n'
    fit = blocks.loop_filter(corner(tmp_path, cells), spread=())["corner"]
    for side in ("plus", "minus"):
        assert fit[side]["r1"] == pytest.approx(4.8e3, rel=2e-3)
        assert fit[side]["c1"] == pytest.approx(17e-12, rel=5e-3)
        # wires and the bypass gates' junctions add a few fF to C2
        assert fit[side]["c2"] == pytest.approx(0.4e-12, rel=5e-2)
        assert 100 < fit["bypass_" + side] < 5e3
