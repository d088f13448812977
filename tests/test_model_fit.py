import math

import numpy as np
import pytest

from model import fit


def measured(band=8, fc=5.0e9, kv=2.8e9, kc=-1.0e9, q=12, q_stop=9, f_q31=4.8e9):
    f = {v: (fc + kv * v + kc * v * v) / 1e9 for v in (-0.12, 0.0, 0.12)}
    return {"band": band, "f": f, "amp": {-0.12: 140.0, 0.0: 160.0, 0.12: 170.0}, "q": q, "q_stop": q_stop,
            "f_q31": f_q31 / 1e9, "amp_q31": 230.0, "growth": 2e9, "start_s": 3e-9, "cm": 0.39, "zero": 9.4}


def test_band_fit_recovers_the_quadratic_and_the_trim_slope():
    b = fit.band_fit(measured())
    assert b["fc"] == pytest.approx(5.0e9)
    assert b["kv"] == pytest.approx(2.8e9)
    assert b["kc"] == pytest.approx(-1.0e9)
    assert b["fq"] == pytest.approx((4.8e9 - 5.0e9) / 19)
    assert b["ac"] == pytest.approx(0.080)
    assert b["am"] == pytest.approx(0.115)
    assert b["zero"] == pytest.approx(9.4)


def test_band_fit_refuses_a_failed_or_falling_band():
    with pytest.raises(fit.FitError):
        fit.band_fit(dict(measured(), error="latched"))
    with pytest.raises(fit.FitError):
        fit.band_fit(measured(kv=-2.8e9))
    bad = measured()
    del bad["growth"]
    with pytest.raises(fit.FitError):
        fit.band_fit(bad)
    with pytest.raises(fit.FitError):
        fit.band_fit(dict(measured(), f_q31=float("nan")))


def test_fill_bands_extrapolates_with_the_measured_step_and_kills_failed_bands():
    low, high = fit.band_fit(measured(band=6, fc=4.5e9)), fit.band_fit(measured(band=8, fc=4.5e9 * 1.05 ** 2))
    table, step = fit.fill_bands([high, low], failed={7})
    assert step == pytest.approx(1.05)
    assert [b["band"] for b in table] == list(range(16))
    assert table[10]["fc"] == pytest.approx(high["fc"] * 1.05 ** 2)
    assert table[10]["kv"] / table[10]["fc"] == pytest.approx(high["kv"] / high["fc"])
    assert table[0]["fc"] == pytest.approx(low["fc"] / 1.05 ** 6)
    assert table[7]["status"] == "failed" and table[7]["zero"] > 31
    assert table[6]["status"] == "measured"
    with pytest.raises(fit.FitError):
        fit.fill_bands([])


def test_start_kick_gives_the_measured_start_time():
    b = fit.band_fit(measured())
    kick = fit.start_kick([b])
    # from the kick the model's swing reaches 90 % of am after the measured 3 ns
    a, g = b["am"], b["growth"]
    assert math.log(((a / kick) ** 2 - 1) / (1 / 0.81 - 1)) / (2 * g) == pytest.approx(3e-9)


def test_start_kick_takes_only_the_bands_started_from_en():
    started = fit.band_fit(measured())
    switched = fit.band_fit(dict(measured(band=9), start_s=None))
    assert switched["start_s"] is None
    assert fit.start_kick([switched, started]) == pytest.approx(fit.start_kick([started]))
    assert fit.start_kick([started, switched]) == pytest.approx(fit.start_kick([started]))
    with pytest.raises(fit.FitError):
        fit.start_kick([switched])
    with pytest.raises(fit.FitError):
        fit.band_fit(dict(measured(), start_s=float("nan")))


def test_start_kick_follows_a_restart_at_the_calibrated_code():
    # q = 12, zero 9.4: the model grows at 2e9 x 2.6 / 21.6 there and settles at ac
    b = fit.band_fit(dict(measured(), start_qc_s=12e-9))
    kick = fit.start_kick([b])
    g = fit.growth_at(b, 12)
    assert g == pytest.approx(2e9 * 2.6 / 21.6)
    assert fit.start_time(kick, g, b["ac"]) == pytest.approx(12e-9)
    # the same band without the restart takes its kick from the start at q = 31
    plain = fit.start_kick([fit.band_fit(measured())])
    assert plain != pytest.approx(kick, rel=0.5)


def test_start_time_and_kick_are_inverse_and_refuse_no_growth():
    kick = fit.kick_for(5e8, 0.08, 10e-9)
    assert fit.start_time(kick, 5e8, 0.08) == pytest.approx(10e-9)
    # twice the growth rate halves the start time
    assert fit.start_time(kick, 1e9, 0.08) == pytest.approx(5e-9)
    with pytest.raises(fit.FitError):
        fit.start_time(kick, -1e8, 0.08)
    with pytest.raises(fit.FitError):
        fit.start_time(0.09, 5e8, 0.08)


def test_swing_follows_the_trim():
    b = fit.band_fit(measured())
    assert fit.swing_at(b, 12) == pytest.approx(0.080)
    assert fit.swing_at(b, 31) == pytest.approx(0.115)
    assert fit.swing_at(b, 21.5) == pytest.approx(0.0975)
    # below the calibrated code the swing falls as the square root of the distance to the zero
    assert fit.swing_at(b, 9.4 + 2.6 / 4) == pytest.approx(0.040)


FILTER = {"corner": {"label": "R x1, C x1", "plus": {"r1": 14.6e3, "c1": 8e-12, "c2": 0.41e-12},
                     "minus": {"r1": 14.7e3, "c1": 8.1e-12, "c2": 0.40e-12},
                     "bypass_plus": 700.0, "bypass_minus": 710.0},
          "cases": []}


def test_params_text_carries_every_band_and_the_timed_delays():
    bands = [fit.band_fit(measured())]
    pump = {"icp_unit": 1.22e-6, "icp_lock_unit": 1.6e-6, "icp_slope": -0.3, "pump_delay": -1e-12}
    fitted = fit.assemble({"corner": "tt", "temp": 25}, bands, set(), pump,
                          {"pfd_delay": 21e-12, "pfd_reset": 54e-12, "wide_delay": 230e-12},
                          {"div2_delay": 133e-12, "counter_delay": 16e-12, "buffer_delay": 140e-12}, FILTER)
    text = fit.params_text(fitted, 0.5e-12)
    for k in range(16):
        assert f"fc_{k}=" in text and f"qz_{k}=" in text
    assert "pfd_reset=5.4e-11" in text
    assert "wide_delay=2.3e-10" in text
    # each side of the filter as measured, not the other side's
    assert "filter_r1_p=14600 " in text and "filter_r1_n=14700 " in text
    assert "filter_c1_n=8.1e-12" in text and "filter_bypass_n=710" in text
    # a delay measured below zero is entered as the least XSPICE delay
    assert "pump_delay=1e-13" in text
    assert "tstep=5e-13" in text
    assert np.isclose(fitted["icp_unit"], 1.22e-6)
    assert np.isclose(fitted["icp_lock_unit"], 1.6e-6)
