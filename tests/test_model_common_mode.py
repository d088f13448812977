"""The model's common-mode parameters: lone-pulse currents, the pump's pull-back and their SPICE lines."""

import math

import numpy as np
import pytest

from model import common_mode, fit
from rungyro.measure import MeasureError

ERRORS = (-100e-12, -50e-12, -20e-12, -10e-12, -5e-12, 5e-12, 10e-12, 20e-12, 50e-12, 100e-12)


def charges(up, dn, fresh_up, fresh_dn, tau, rest=0.12e-15):
    found = {}
    for e in ERRORS:
        steady, fresh = (up, fresh_up) if e > 0 else (dn, fresh_dn)
        found[e] = rest + steady * abs(e) + fresh * tau * (1 - math.exp(-abs(e) / tau))
    return found


def test_lone_currents_of_a_known_pump():
    found = common_mode.lone_currents(charges(-1e-6, -2e-6, -8e-6, -6e-6, 20e-12))
    assert found["up"] == pytest.approx(-1e-6, abs=0.02e-6)
    assert found["dn"] == pytest.approx(-2e-6, abs=0.02e-6)
    assert found["fresh_up"] == pytest.approx(-8e-6, rel=0.01)
    assert found["fresh_dn"] == pytest.approx(-6e-6, rel=0.01)
    assert found["time"] == pytest.approx(20e-12, abs=0.5e-12)


def test_lone_currents_keep_up_and_dn_apart():
    found = common_mode.lone_currents(charges(-3e-6, 0.0, 0.0, 0.0, 20e-12))
    assert found["up"] + found["fresh_up"] == pytest.approx(-3e-6, rel=0.01)
    assert abs(found["dn"] + found["fresh_dn"]) < 0.01e-6


@pytest.mark.parametrize("broken", ["nan", "one_sign"])
def test_lone_currents_refuse_garbled_or_one_sided_charges(broken):
    found = charges(-1e-6, -2e-6, -8e-6, -6e-6, 20e-12)
    if broken == "nan":
        found[20e-12] = float("nan")
    else:
        found = {e: q for e, q in found.items() if e > 0}
    with pytest.raises(MeasureError):
        common_mode.lone_currents(found)


def test_restore_pulls_of_a_known_pump():
    # 5 uS a side over a 4 ns cycle takes 0.2 fC more out for each 10 mV, and 10 uS below 0
    levels = (0.0, -2e-3, -10e-3, 5e-3)
    charges = [[0.12e-15, 0.12e-15], [0.2e-15], [0.52e-15, 0.52e-15], [0.02e-15]]
    table = common_mode.restore_pulls(levels, charges, 4e-9)
    assert [level for level, _ in table] == [-10e-3, -2e-3, 0.0, 5e-3]
    assert [pull for _, pull in table] == pytest.approx([100e-9, 20e-9, 0.0, -25e-9], rel=1e-9)


@pytest.mark.parametrize("charges", [[[0.12e-15], [0.1e-15], [0.52e-15], [0.02e-15]],
                                     [[0.12e-15], [], [0.52e-15], [0.02e-15]],
                                     [[0.12e-15], [0.2e-15], [float("nan")], [0.02e-15]]])
def test_restore_pulls_refuse_a_push_or_a_missing_charge(charges):
    with pytest.raises(MeasureError):
        common_mode.restore_pulls((0.0, -2e-3, -10e-3, 5e-3), charges, 4e-9)


def test_params_carry_the_common_mode_or_an_inert_node():
    inert = fit.common_mode_params(None)
    assert "cm_ratio=0 " in inert + " " and "cm_lone_up=0 " in inert
    pulls = [(-10e-3, 100e-9), (-5e-3, 40e-9), (-2e-3, 20e-9), (0.0, 0.0), (5e-3, -25e-9)]
    lines = fit.common_mode_params({"lone_up": -1e-6, "lone_dn": -2e-6, "fresh_up": -8e-6, "fresh_dn": -6e-6,
                                    "time": 2e-11, "pulls": pulls, "pull_gain": 60.0, "cap": 1.2e-13, "ratio": 0.25})
    values = dict(part.split("=") for part in lines.replace(".param", "").split())
    assert float(values["cm_lone_dn"]) == -2e-6 and float(values["cm_fresh_up"]) == -8e-6
    assert float(values["cm_level_0"]) == -10e-3 and float(values["cm_pull_1"]) == 40e-9
    assert float(values["cm_pull_4"]) == -25e-9 and float(values["cm_ratio"]) == 0.25
    assert float(values["cm_pull_gain"]) == 60.0
    assert np.isclose(float(values["cm_cap"]), 1.2e-13)


def test_matched_slope_keeps_f_at_the_control_and_sets_its_slope():
    from model import twin
    band = {"fc": 4.9e9, "kv": 5e9, "kc": -10e9}
    control = 0.02
    before = band["fc"] + band["kv"] * control + band["kc"] * control ** 2
    factor = twin.matched_slope(band, control, 6.09e9)
    assert factor == pytest.approx(6.09e9 / 4.6e9, rel=1e-12)
    assert band["fc"] + band["kv"] * control + band["kc"] * control ** 2 == pytest.approx(before, rel=1e-12)
    assert band["kv"] + 2 * band["kc"] * control == pytest.approx(6.09e9, rel=1e-12)


@pytest.mark.parametrize("slope", [0.0, -3e9, float("nan")])
def test_matched_slope_refuses_an_unusable_slope(slope):
    from model import twin
    from model.run import ModelError
    with pytest.raises(ModelError):
        twin.matched_slope({"fc": 4.9e9, "kv": 5e9, "kc": -10e9}, 0.02, slope)
