"""Fit of the behavioural model to the block measurements of one corner.

The fit is a plain dict (saved as JSON beside each run): the bands as
measured, the oscillator card of all 16 bands, the pump, the delays and the
filter cases. params_text() writes it as the SPICE parameter file that
model/rungyro.sp expects.
"""

import math

import numpy as np

from rungyro import logic_codes

from .blocks import PUMP_BUMP_TIME, PUMP_CM_SHARE

PLAN_STEP = 1.064
KVCO_PER_F = 0.58
CONTROL = 0.12
BANDS = range(16)
DEAD = 31
VCO_THRESHOLD = 2e-3


class FitError(ValueError):
    pass


def _finite(name, value):
    if value is None or not math.isfinite(float(value)):
        raise FitError(f"{name} is not a finite number: {value!r}")
    return float(value)


def band_fit(result, control=CONTROL):
    """Oscillator figures of one measured band, in Hz, V and 1/s.

    `result` comes from the VCO adapter: f (GHz) and amp (mVpp) at the
    control points -control, 0 and +control at the calibrated trim q,
    f_q31 and amp_q31, growth (1/s), q_stop and the tank common mode, and
    start_s (s) where the band was started from en.
    """
    if "error" in result:
        raise FitError(f"band {result.get('band')} failed: {result['error']}")
    try:
        f_low, f_mid, f_high = (_finite("f", result["f"][v]) * 1e9 for v in (-control, 0.0, control))
        q, q_stop = int(result["q"]), int(result["q_stop"])
        f_q31 = _finite("f_q31", result["f_q31"]) * 1e9
        amp_cal = _finite("amp", min(result["amp"].values())) / 2e3
        amp_mid = _finite("amp", result["amp"][0.0]) / 2e3
        amp_q31 = _finite("amp_q31", result["amp_q31"]) / 2e3
        growth = _finite("growth", result["growth"])
        start = _finite("start_s", result["start_s"]) if result.get("start_s") is not None else None
        cm = _finite("cm", result["cm"])
    except KeyError as exc:
        raise FitError(f"band {result.get('band')}: the measurement lacks {exc}") from exc
    if not (0 < f_low < f_mid < f_high):
        raise FitError(f"band {result['band']}: f does not rise with the control ({f_low:g}, {f_mid:g}, {f_high:g})")
    if growth <= 0 or amp_q31 <= 0 or amp_mid <= 0:
        raise FitError(f"band {result['band']}: no growth or no swing at q = 31")
    return {
        "band": int(result["band"]), "status": "measured",
        "fc": f_mid, "kv": (f_high - f_low) / (2 * control),
        "kc": (f_high + f_low - 2 * f_mid) / (2 * control * control),
        "fq": (f_q31 - f_mid) / (31 - q) if q < 31 else 0.0,
        "q": q, "q_stop": q_stop, "zero": float(result.get("zero", q_stop + 0.5)),
        "growth": growth, "start_s": start,
        "ac": amp_mid, "am": amp_q31, "amp_min": amp_cal, "cm": cm, "f_q31": f_q31,
        "start_qc": float(result["start_qc_s"]) if result.get("start_qc_s") is not None else None,
    }


def fill_bands(measured, failed=()):
    """Oscillator parameters of all 16 bands.

    Measured bands are used as fitted. A band that was run and failed gets
    q_stop = 31, so it never starts in the model. A band that was not run is
    extrapolated from the nearest measured band with the measured mean step
    between bands (the plan's step when only one band was measured).
    """
    if not measured:
        raise FitError("no band was measured")
    by_band = {b["band"]: b for b in measured}
    known = sorted(by_band)
    if len(known) > 1:
        step = (by_band[known[-1]]["fc"] / by_band[known[0]]["fc"]) ** (1 / (known[-1] - known[0]))
    else:
        step = PLAN_STEP
    if not step > 1:
        raise FitError(f"the measured bands do not rise with the band code (step {step:.4f})")
    table = []
    for band in BANDS:
        if band in by_band:
            table.append(dict(by_band[band]))
            continue
        nearest = by_band[min(known, key=lambda b: (abs(b - band), b))]
        scale = step ** (band - nearest["band"])
        entry = dict(nearest, band=band, fc=nearest["fc"] * scale, kv=nearest["kv"] * scale,
                     kc=nearest["kc"] * scale, fq=nearest["fq"] * scale, f_q31=nearest["f_q31"] * scale,
                     status="extrapolated")
        if band in failed:
            entry.update(q_stop=DEAD, zero=DEAD + 0.5, status="failed")
        table.append(entry)
    return table, step


def growth_at(band, q):
    """The model's small-signal growth rate (1/s) of a fitted band at trim q: linear in q through its zero."""
    return band["growth"] * (q - band["zero"]) / max(31 - band["zero"], 0.5)


def swing_at(band, q):
    """The model's steady swing (V peak) of a fitted band at trim q above its zero."""
    q_cal = band["q"]
    if q >= q_cal and q_cal < 31:
        return band["ac"] + (band["am"] - band["ac"]) * (q - q_cal) / (31 - q_cal)
    if q > band["zero"] and q_cal > band["zero"]:
        return band["ac"] * math.sqrt((q - band["zero"]) / (q_cal - band["zero"]))
    return band["ac"]


def start_time(kick, growth, swing, share=0.9):
    """Time for the model's swing to grow from `kick` to `share` of `swing` at `growth` (s).

    The swing follows r^2 = a^2 / (1 + (a^2 / r0^2 - 1) exp(-2 g t)).
    """
    if not (growth > 0 and 0 < kick < share * swing):
        raise FitError(f"no start from a kick of {kick:g} V at {growth:g} /s to {swing:g} V")
    return math.log((swing ** 2 / kick ** 2 - 1) / (1 / share ** 2 - 1)) / (2 * growth)


def kick_for(growth, swing, time, share=0.9):
    """The kick (V) from which the model's swing reaches `share` of `swing` after `time` at `growth`."""
    return swing / math.sqrt(1 + (1 / share ** 2 - 1) * math.exp(2 * growth * time))


def start_kick(bands):
    """State step on en (V) that gives the model its measured start.

    Where a band was restarted at its calibrated code, as the calibration
    restarts it, the kick is fitted to that start, since the probes after a
    restart rely on it. Otherwise it is the median over the bands started
    from en of the kick that gives each its measured start at q = 31.
    """
    measured = [b for b in bands if b["status"] == "measured"]
    restarted = [b for b in measured if b.get("start_qc") is not None]
    if restarted:
        kicks = [kick_for(growth_at(b, b["q"]), b["ac"], b["start_qc"]) for b in restarted
                 if growth_at(b, b["q"]) > 0]
        if not kicks:
            raise FitError("no restarted band grows at its calibrated code in the fit")
    else:
        kicks = [kick_for(b["growth"], b["am"], b["start_s"]) for b in measured if b.get("start_s") is not None]
    if not kicks:
        raise FitError("no measured band to fit the start-up")
    return float(np.median(kicks))


def vco_card(table, kick, cm, tstep, name="vco_fit"):
    """The oscillator's .model card."""
    lines = [f".model {name} rungyro_vco"]
    for b in table:
        k = b["band"]
        lines.append(f"+ fc_{k}={b['fc']:.9g} kv_{k}={b['kv']:.6g} kc_{k}={b['kc']:.6g} fq_{k}={b['fq']:.6g}"
                     f" qc_{k}={b['q']} qz_{k}={b['zero']:.4g} gr_{k}={b['growth']:.6g}"
                     f" ac_{k}={b['ac']:.6g} am_{k}={b['am']:.6g}")
    lines.append(f"+ cm={cm:.5g} kick={kick:.6g} tstep={tstep:.6g}")
    return "\n".join(lines)


def icp_table(icode=logic_codes.ICODE):
    """Pump code of each band: the logic's reset table holds ICODE_RESET in every band."""
    return [icode] * 16


def assemble(corner_info, bands, failed, pump, pfd, chain, filters, threshold=VCO_THRESHOLD):
    """The whole fit of one corner.

    `filters` is the filter measurement: its values at the corner (with the
    hold bypass), which the model's transient uses, and the cases of the R
    and C spread, which loop.py analyses.
    """
    if not bands:
        raise FitError("no band was measured at this corner")
    table, step = fill_bands(bands, failed)
    measured = [b for b in table if b["status"] == "measured"]
    fit = dict(corner_info)
    fit.update({
        "bands": measured, "vco_table": table, "band_step": step,
        "failed_bands": sorted(failed), "kick": start_kick(measured),
        "kick_from": "restart" if any(b.get("start_qc") is not None for b in measured) else "q31",
        "vco_cm": float(np.median([b["cm"] for b in measured])),
        "icp_unit": pump["icp_unit"], "icp_slope": pump["icp_slope"], "icp_table": icp_table(),
        "icp_dc_unit": pump.get("icp_dc_unit"), "icp_lock_unit": pump["icp_lock_unit"],
        "pump_bump": pump.get("bump", 0.0), "pump_bump_time": pump.get("bump_time", PUMP_BUMP_TIME),
        "pump_delay": pump["pump_delay"],
        "pfd_delay": pfd["pfd_delay"], "pfd_reset": pfd["pfd_reset"], "wide_delay": pfd["wide_delay"],
        "div2_delay": chain["div2_delay"], "counter_delay": chain["counter_delay"],
        "buffer_delay": chain["buffer_delay"],
        "filter": filters["corner"], "filters": filters["cases"], "vco_threshold": threshold, "pole_hz": None,
    })
    return fit


def common_mode_params(common):
    """The common-mode node's parameters. Without a fit the node is inert, with no pull on the VCO."""
    common = common or {"lone_up": 0.0, "lone_dn": 0.0, "fresh_up": 0.0, "fresh_dn": 0.0, "time": 1e-11,
                        "pulls": [(level, 0.0) for level in (-10e-3, -5e-3, -2e-3, 0.0, 5e-3)], "cap": 1e-13,
                        "pull_gain": 1.0, "ratio": 0.0}
    if len(common["pulls"]) != 5:
        raise FitError(f"the common mode's pull-back needs five levels, not {len(common['pulls'])}")
    pulls = " ".join(f"cm_level_{k}={level:.6g} cm_pull_{k}={pull:.6g}" for k, (level, pull) in enumerate(common["pulls"]))
    return (f".param cm_lone_up={common['lone_up']:.6g} cm_lone_dn={common['lone_dn']:.6g}"
            f" cm_fresh_up={common['fresh_up']:.6g} cm_fresh_dn={common['fresh_dn']:.6g} cm_time={common['time']:.6g}\n"
            f".param {pulls}\n"
            f".param cm_pull_gain={common['pull_gain']:.6g} cm_cap={common['cap']:.6g} cm_ratio={common['ratio']:.6g}")


def params_text(fit, tstep):
    """SPICE parameter file of the fit for model/rungyro.sp."""
    tiny = 1e-13
    loop_filter = fit["filter"]
    sides = []
    for side, suffix in (("plus", "p"), ("minus", "n")):
        values = loop_filter[side]
        sides.append(f".param filter_r1_{suffix}={values['r1']:.6g} filter_c1_{suffix}={values['c1']:.6g}"
                     f" filter_c2_{suffix}={values['c2']:.6g} filter_bypass_{suffix}={loop_filter['bypass_' + side]:.6g}")
    lines = [
        f"* rungyro model parameters, {fit.get('corner', '')} at {fit.get('temp', '')} C, written by model/fit.py",
        f".param div2_delay={max(fit['div2_delay'], tiny):.6g} counter_delay={max(fit['counter_delay'], tiny):.6g}",
        f".param pfd_delay={max(fit['pfd_delay'], tiny):.6g} pfd_reset={max(fit['pfd_reset'], 3 * tiny):.6g}",
        f".param wide_delay={fit['wide_delay']:.6g}",
        f".param pump_delay={max(fit['pump_delay'], tiny):.6g} pump_edge=5p",
        f".param icp_unit={fit['icp_unit']:.6g} icp_slope={fit['icp_slope']:.6g}",
        f".param pump_bump={fit.get('pump_bump', 0.0):.6g} "
        f"pump_bump_time={fit.get('pump_bump_time', PUMP_BUMP_TIME):.6g}",
        f".param hold_ohms=300 precharge_ohms=2k cm_gain=10u pump_cm={{{PUMP_CM_SHARE}*vdd}}",
        common_mode_params(fit.get("common_mode")),
        f".param buffer_delay={max(fit['buffer_delay'], tiny):.6g} vco_threshold={fit['vco_threshold']:.4g}",
        *sides,
        vco_card(fit["vco_table"], fit["kick"], fit["vco_cm"], tstep),
        "",
    ]
    return "\n".join(lines)
