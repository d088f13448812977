"""The figure lines of a corner's vco bench run."""

import math

from rungyro.vco_figures import FigureError, band_overlaps, step_pct

from vco_drift import drift_report
from vco_session import BANDS, CONFIRM_BANDS, CONTROL, COUNT_SHARE, RANGE, START_LIMIT, TAILS, VTOI_BANDS
from vco_waves import centre_slope


def drift_room(ranges, centres):
    """Fine range left for drift at each band and side, in percent of f.

    The band choice can leave the target up to half a step from the chosen
    band's centre, and the count resolves COUNT_SHARE percent; what the fine
    range holds beyond that is left for drift at fixed codes.
    """
    room = {}
    bands = sorted(centres)
    for b in bands:
        low, high = ranges[b]
        centre = centres[b]
        below = 100 * (1 - low / centre)
        above = 100 * (high / centre - 1)
        if b - 1 in centres:
            below -= step_pct(centres[b - 1], centre) / 2
        if b + 1 in centres:
            above -= step_pct(centre, centres[b + 1]) / 2
        room[b] = min(below, above) - COUNT_SHARE
    return room


def report(results, bench):
    """Figure lines, and the names of figures that could not be measured."""
    lines, unmeasured = [], []

    def put(name, value):
        if value is None or not math.isfinite(value):
            unmeasured.append(name)
        else:
            lines.append(f"{name} = {value:.6g}")

    small, tran = results["small"], results["tran"]
    for part in ("small", "tran"):
        for b, r in sorted(results[part].items()):
            if "error" in r:
                lines.append(f"# band {b}, {part}: {r['error']}")
    for key in ("start", "vtoi", "confirm", "power_up", "low_state"):
        for r in results.get(key, []):
            if "error" in r:
                lines.append(f"# band {r['band']}, {key}: {r['error']}")
    good = {b: r for b, r in tran.items() if "error" not in r}
    lo, hi = min(CONTROL), max(CONTROL)

    # range and bands
    put("fmin_ghz", good[0]["f"][lo] / 1e9 if 0 in good else None)
    put("fmax_ghz", good[15]["f"][hi] / 1e9 if 15 in good else None)
    ranges = {b: (r["f"][lo] / 1e9, r["f"][hi] / 1e9) for b, r in good.items()}
    centres = {b: r["f"][0.0] / 1e9 for b, r in good.items()}
    if sorted(good) == list(BANDS):
        try:
            overlaps, steps, (_, worst) = band_overlaps(ranges, window=RANGE)
            put("overlap_pct", worst)
            for (a, b), value in overlaps.items():
                put(f"overlap_b{a}_{b}_pct", value)
                put(f"step_b{a}_{b}_pct", steps[(a, b)])
            put("step_min_pct", min(steps.values()))
            put("step_max_pct", max(steps.values()))
        except FigureError as exc:
            lines.append(f"# bands: {exc}")
            unmeasured += ["overlap_pct", "step_min_pct", "step_max_pct"]
        put("drift_room_min_pct", min(drift_room(ranges, centres).values()))
    else:
        unmeasured += ["overlap_pct", "step_min_pct", "step_max_pct", "drift_room_min_pct"]

    for b, r in sorted(good.items()):
        put(f"f_lo_b{b}_ghz", r["f"][lo] / 1e9)
        put(f"f_centre_b{b}_ghz", r["f"][0.0] / 1e9)
        put(f"f_hi_b{b}_ghz", r["f"][hi] / 1e9)
        put(f"kvco_b{b}_ghz_per_v", centre_slope(r["f"]) / 1e9)
        put(f"kvco_per_f_b{b}_per_v", centre_slope(r["f"]) / r["f"][0.0])
        put(f"amp_b{b}_mvpp", 1e3 * min(r["amp"].values()))
        put(f"amp_q31_b{b}_mvpp", 1e3 * r["amp_q31"])
        put(f"f_q31_b{b}_ghz", r["f_q31"] / 1e9)
    if good:
        kvco = [centre_slope(r["f"]) / r["f"][0.0] for r in good.values()]
        put("kvco_per_f_min_per_v", min(kvco))
        put("kvco_per_f_max_per_v", max(kvco))
        put("amp_min_mvpp", 1e3 * min(min(r["amp"].values()) for r in good.values()))
        put("cm_min_v", min(r["cm_range"][0] for r in good.values()))
        put("cm_max_v", max(r["cm_range"][1] for r in good.values()))
        put("swing_headroom_min_mv", 1e3 * min(min(r["swing"].values()) for r in good.values()))
        put("tail_swing_headroom_min_mv", 1e3 * min(r["swing"][n] for r in good.values() for n in TAILS))
        worst = min(((b, n, v) for b, r in good.items() for n, v in r["swing"].items()), key=lambda x: x[2])
        lines.append(f"# least headroom through the swing: {worst[1]} in band {worst[0]}")
        for name in sorted({n for r in good.values() for n in r["swing"]}):
            put(f"swing_{name}_min_mv", 1e3 * min(r["swing"][name] for r in good.values() if name in r["swing"]))

    # trim and small signal
    fine = {b: r for b, r in small.items() if "error" not in r}
    for b, r in sorted(fine.items()):
        put(f"q_stop_b{b}", r["q_stop"])
        put(f"d_margin_b{b}", r["d_margin"])
    if sorted(fine) == list(BANDS):
        codes = [fine[b]["q_stop"] for b in BANDS]
        put("q_stop_min", min(codes))
        put("q_stop_max", max(codes))
        put("q_stop_step_max", max(abs(a - b) for a, b in zip(codes, codes[1:])))
    else:
        unmeasured += ["q_stop_min", "q_stop_max", "q_stop_step_max"]
    if fine:
        slow = [r["slow_growth"] for r in fine.values() if r["slow_growth"] is not None]
        other = [r["other_growth"] for r in fine.values() if r["other_growth"] is not None]
        put("slow_decay_mhz", -max(slow) / 1e6 if slow else None)
        put("other_decay_mhz", -max(other) / 1e6 if other else None)
        put("d_margin_min", min(r["d_margin"] for r in fine.values()))
        put("gain_ratio_min", min(r["gain_ratio"] for r in fine.values()))
        put("cm_damping_min", min(r["cm_damping"] for r in fine.values()))
        put("headroom_min_mv", 1e3 * min(min(r["headroom"].values()) for r in fine.values()))
        put("tail_headroom_min_mv", 1e3 * min(r["headroom"][n] for r in fine.values() for n in TAILS))
        worst = min(((b, n, v) for b, r in fine.items() for n, v in r["headroom"].items()), key=lambda x: x[2])
        lines.append(f"# least headroom: {worst[1]} in band {worst[0]}")
        for name in sorted({n for r in fine.values() for n in r["headroom"]}):
            put(f"headroom_{name}_min_mv",
                1e3 * min(r["headroom"][name] for r in fine.values() if name in r["headroom"]))

    # the loads' resonances with the core off; their real poles are left out,
    # because the divider's balanced .op is metastable
    resonances = [p for p in results.get("load_poles", []) if p.imag > 0]
    if resonances:
        put("rest_decay_mhz", -max(p.real for p in resonances) / (2 * math.pi) / 1e6)

    # checks
    for r in results.get("vtoi", []):
        if "error" not in r:
            put(f"vtoi_gain_b{r['band']}_per_v", r["gain_per_v"])
            put(f"vtoi_pole_b{r['band']}_mhz", r["pole_hz"] / 1e6)
            put(f"vtoi_phase_b{r['band']}_deg", r["phase_deg"])
    poles = [r["pole_hz"] for r in results.get("vtoi", []) if "error" not in r]
    put("vtoi_pole_mhz", min(poles) / 1e6 if len(poles) == len(VTOI_BANDS) else None)
    for r in results.get("start", []):
        if "error" in r:
            unmeasured += ["start_ns", "start_spread_pct", "decay_ns", "restart_running_ns", "restart_rest_ns"]
            continue
        lines.append(f"# start, restart and decay checks in band {r['band']}")
        for name in ("start_ns", "start_spread_pct", "decay_ns", "restart_running_ns", "restart_rest_ns",
                     "divider_stop_mvpp", "divider_quiet_ns"):
            put(name, r.get(name))
        if "divider_stop_ns" in r:
            put("divider_stop_ns", r["divider_stop_ns"])
        elif "decay_ns" in r and r["decay_ns"] is not None:
            lines.append(f"# the divider still toggled {START_LIMIT * 1e9:g} ns after the code went below q_stop")
    confirm = [r for r in results.get("confirm", []) if "error" not in r and r.get("q_stop_tran") is not None]
    for r in confirm:
        put(f"q_stop_tran_b{r['band']}", r["q_stop_tran"])
    if len(confirm) == len(CONFIRM_BANDS) and all(b in fine for b in CONFIRM_BANDS):
        put("q_stop_confirm_diff", max(abs(r["q_stop_tran"] - fine[r["band"]]["q_stop"]) for r in confirm))
    else:
        unmeasured.append("q_stop_confirm_diff")
    for r in results.get("power_up", []):
        if "error" not in r:
            put(f"cm_en_5ns_b{r['band']}_v", r["cm_after_5ns"])
    mismatch = []
    for key in ("power_up", "low_state"):
        for r in results.get(key, []):
            if "error" in r or r["band"] not in fine:
                mismatch.append(None)
            else:
                mismatch.append(abs(r["cm"] - fine[r["band"]]["cm_cal"]))
    put("op_mismatch_mv", 1e3 * max(mismatch) if mismatch and None not in mismatch else None)

    # temperature and supply at the codes found at 25 C
    if "drift" in results:
        drift_lines, drift_missing = drift_report(results["drift"])
        lines += drift_lines
        unmeasured += drift_missing

    put("devices", bench.vco_devices)
    put("op_fallbacks", bench.fallbacks)
    put("device_timepoints", bench.timepoints)
    # core_s counts the bench's own time and that of every ngspice session;
    # ngspice_analysis_s counts only what ngspice reports as analysis time,
    # which a reset clears, so it leaves out most small-signal runs
    cost = results.get("cost", {})
    for part, seconds in cost.items():
        if part != "total":
            put(f"core_{part}_s", seconds)
    put("core_s", cost.get("total"))
    put("ngspice_analysis_s", bench.core_seconds)
    return lines, unmeasured
