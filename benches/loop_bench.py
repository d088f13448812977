#!/usr/bin/env python3
"""Transistor loop of the whole PLL through a reference phase step, beside the model (bench `loop`).

Run it through signoff: signoff sim signoff/rungyro.toml loop --corner tt.
With --split, or at a corner listed in --split-at, it runs the transistor
half of the specification's split (ten reference cycles started in lock) in
place of the whole settling run.
"""

import argparse
import csv
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from loop_deck import (DRIFT, EDGE, FREF, ICODE, LOCK_TOLERANCE, RATIO, SETTLE_WINDOW, SPLIT_CYCLES,  # noqa: E402
                       SPUR_CYCLES, TREF, BenchError, local_slope, loop_run, settle, ten_cycles)
from loop_preset import bias_point, pump_control, vco_deck_control, vco_preset  # noqa: E402
from rungyro import libraries, measure, ngspice  # noqa: E402
from rungyro.measure import MeasureError  # noqa: E402
from rungyro.ngspice import SimulationError  # noqa: E402

STEP_ERROR = -100e-12
STEP_LEAD = -STEP_ERROR
SPLIT_ERROR = -15e-12
KVCO_PER_F = 0.58


def full_figures(corner, data, first, folder, slope=None):
    """Figures of the settling run, its trace, and what stops it from counting (None once it has settled).

    Given the slope of f against control (Hz/V), the frequency that the loop
    acquired after the step is printed as well.
    """
    vdd = corner.vdd
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(xtop.fb)"], vdd / 2, "rise")
    ref = ref[ref >= first - EDGE]
    times, errors = measure.phase_errors(ref, fb[fb >= first - TREF / 2])
    write_trace(folder / "phase_error.csv", times - times[0], errors)
    figures = {"first_error_ps": errors[0] * 1e12, "final_error_ps": errors[-1] * 1e12}
    for pump in ("up", "dn"):
        widths = measure.pulse_widths(t, data[f"v(xtop.{pump})"], vdd / 2, first - TREF / 2, 8)
        for k, width in enumerate(widths, 1):
            figures[f"{pump}_width_cycle{k}_ps"] = width * 1e12
    step = measure.step_figures(times, errors, LOCK_TOLERANCE, SETTLE_WINDOW, DRIFT)
    trace = (times - times[0], errors)
    if step is None:
        return figures, trace, (f"not settled {(t[-1] - first) * 1e9:.0f} ns after the step, last errors "
                                f"{np.round(errors[-SETTLE_WINDOW:] * 1e12, 1).tolist()} ps")
    vco = measure.differential_crossings(t, data["v(xtop.vco_p)"], data["v(xtop.vco_n)"])
    locked = measure.locked_cycles(ref, fb, vco, RATIO, LOCK_TOLERANCE, SETTLE_WINDOW, DRIFT)
    figures.update({
        "locked_cycles": locked,
        "overshoot_ps": step["overshoot"] * 1e12,
        "settle_ns": step["settle_time"] * 1e9,
        "final_error_ps": step["final"] * 1e12,
    })
    if locked < 2:
        return figures, trace, f"{locked} locked cycles after settling"
    cycles = min(locked, SPUR_CYCLES)
    start, stop = ref[-1 - cycles], ref[-1]
    figures["power_mw"] = 1e3 * measure.average_power(t, -data["i(vsup)"], vdd, start, stop)

    # frequency the loop had to acquire besides the phase step, from its control move
    control = data["v(xtop.vcp)"] - data["v(xtop.vcn)"]
    at_step = control_before(data, first)
    window = np.linspace(start, stop, 20001)
    in_lock = float(np.mean(np.interp(window, t, control)))
    figures["control_lock_mv"] = in_lock * 1e3
    common_mode = (data["v(xtop.vcp)"] + data["v(xtop.vcn)"]) / 2
    figures["cm_lock_mv"] = 1e3 * float(np.mean(np.interp(window, t, common_mode)))
    if slope is not None:
        figures["acquired_ppm"] = 1e6 * (in_lock - at_step) * slope / (RATIO * FREF)

    if locked < SPUR_CYCLES:
        return figures, trace, f"{locked} locked cycles, fewer than the {SPUR_CYCLES} that the spur is read over"
    figures["spur_dbc"] = measure.spur_dbc(t, data["v(clk_out)"], FREF, start, SPUR_CYCLES, ratio=RATIO)
    return figures, trace, None


def control_before(data, first, sign=-1):
    """Mean control (vcp - vcn) over the reference cycle that ends just before the step's dn pulse.

    With sign = +1 it is the mean common mode, (vcp + vcn) / 2, instead.
    """
    t = data["time"]
    stop = first - 2 * STEP_LEAD
    window = np.linspace(stop - TREF, stop, 4001)
    if window[0] < t[0]:
        raise BenchError("the waveform starts less than a cycle before the step")
    trace = data["v(xtop.vcp)"] + sign * data["v(xtop.vcn)"]
    return float(np.mean(np.interp(window, t, trace / 2 if sign > 0 else trace)))


def write_trace(path, times, errors):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_from_first_edge_s", "phase_error_s"])
        writer.writerows(zip(np.asarray(times).tolist(), np.asarray(errors).tolist()))


# the same step in the behavioural model

def comparison_figures(model_trace, transistor_trace):
    """peak_error_pct and settle_error_pct, with the step figures of both traces."""
    from model.compare import comparison
    found = comparison(model_trace, transistor_trace)
    model, transistors = found["model"], found["transistors"]
    return {
        "peak_error_pct": found["peak_error_pct"],
        "settle_error_pct": found["settle_error_pct"],
        "model_first_error_ps": model["first"] * 1e12,
        "model_overshoot_ps": model["overshoot"] * 1e12,
        "model_settle_ns": model["settling"] * 1e9,
        "model_final_error_ps": model["settled"] * 1e12,
        "compared_overshoot_ps": transistors["overshoot"] * 1e12,
        "compared_settle_ns": transistors["settling"] * 1e9,
    }


def model_twin(corner, folder, band, trim, frequency_hz, cm_slope_hz_per_v, kvco_hz_per_v):
    """The model's run of the same step from the same codes, VCO frequency and slope: its trace and other figures."""
    from model.twin import step_twin
    twin = step_twin(corner.header, corner.netlist, folder, band, trim, RATIO, ICODE, frequency_hz, cm_slope_hz_per_v,
                     kvco_hz_per_v)
    figures = {"model_control_mv": twin["control"] * 1e3,
               "model_f_before_ghz": twin["figures"]["f_before_hz"] / 1e9,
               "model_kvco_ghz_per_v": twin["kvco"] / 1e9,
               "model_fit_kvco_ghz_per_v": twin["fit_kvco"] / 1e9,
               "model_icp_ua": twin["icp"] * 1e6,
               "model_icp_dc_ua": twin["icp_dc"] * 1e6,
               "model_cm_lone_up_ua": twin["fit"]["common_mode"]["lone_up"] * 1e6,
               "model_cm_lone_dn_ua": twin["fit"]["common_mode"]["lone_dn"] * 1e6,
               "model_cm_pull_5mv_down_na": dict(twin["fit"]["common_mode"]["pulls"])[-5e-3] * 1e9,
               "model_cm_ratio": twin["fit"]["common_mode"]["ratio"],
               "model_cm_cap_ff": twin["fit"]["common_mode"]["cap"] * 1e15,
               "model_cpu_seconds": twin["core_seconds"]}
    return (np.asarray(twin["times"]), np.asarray(twin["errors"])), figures


# ten reference cycles on transistors, started in lock

def first_cycles(corner, data, first):
    """The first SPLIT_CYCLES reference cycles from the first edge: count errors and the correction."""
    vdd = corner.vdd
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(xtop.fb)"], vdd / 2, "rise")
    ref = ref[ref >= first - EDGE][:SPLIT_CYCLES + 1]
    if ref.size < SPLIT_CYCLES + 1:
        raise BenchError(f"{ref.size} reference edges after the first, not {SPLIT_CYCLES + 1}")
    times, errors = measure.phase_errors(ref, fb[fb >= first - TREF / 2])
    if times.size != ref.size:
        raise BenchError("one of the first reference edges has no fb edge beside it")
    vco = measure.differential_crossings(t, data["v(xtop.vco_p)"], data["v(xtop.vco_n)"])
    counts = measure.cycle_counts(ref, vco)
    # Half a cycle ahead of each reference edge, between the pump's pulses: at
    # the edge itself the control carries the spike of the pulse under way,
    # several mV on C2 at the step, which would hide the move of C1.
    control = np.interp(ref - TREF / 2, t, data["v(xtop.vcp)"] - data["v(xtop.vcn)"])
    figures = {
        "count_errors": int(np.count_nonzero(counts != RATIO)),
        "correction_sign": measure.correction_sign(errors, control),
        "control_move_mv": (control[-1] - control[0]) * 1e3,
    }
    return figures, ref, errors


def split_figures(corner, data, first):
    figures, ref, errors = first_cycles(corner, data, first)
    t = data["time"]
    start, stop = ref[2], ref[-1]
    figures.update({
        "first_error_ps": errors[0] * 1e12,
        "last_error_ps": errors[-1] * 1e12,
        "spur_dbc": measure.spur_dbc(t, data["v(clk_out)"], FREF, start, SPLIT_CYCLES - 2, ratio=RATIO),
        "power_mw": 1e3 * measure.average_power(t, -data["i(vsup)"], corner.vdd, start, stop),
    })
    return figures


def model_figures(model_trace):
    """Step figures of the model's run alone: the settling half of the split."""
    from model.compare import step_figures
    found = step_figures(*model_trace)
    return {
        "model_first_error_ps": found["first"] * 1e12,
        "model_overshoot_ps": found["overshoot"] * 1e12,
        "model_settle_ns": found["settling"] * 1e9,
        "model_final_error_ps": found["settled"] * 1e12,
    }


# report

def plot(path, data, first, title, model_trace=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = data["time"]
    vdd = float(np.max(data["v(ref)"]))
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(xtop.fb)"], vdd / 2, "rise")
    times, errors = measure.phase_errors(ref[ref >= first - EDGE], fb)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    keep = (t >= first - 10e-9)
    top.plot((t[keep] - first) * 1e9, (data["v(xtop.vcp)"] - data["v(xtop.vcn)"])[keep] * 1e3)
    top.set_ylabel("vcp - vcn (mV)")
    top.set_title(title)
    bottom.plot((times - first) * 1e9, errors * 1e12, "o-", ms=3, label="transistors")
    if model_trace is not None:
        offset = (times[0] - first) * 1e9
        bottom.plot(model_trace[0] * 1e9 + offset, model_trace[1] * 1e12, "-", lw=1, label="model")
        bottom.legend(loc="lower right", fontsize="small")
    for level in (-20, 20):
        bottom.axhline(level, color="grey", lw=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time from the first reference edge (ns)")
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--split", action="store_true", help="ten cycles started in lock, and the model's whole step")
    parser.add_argument("--split-at", default="", metavar="CORNERS",
                        help="corners, with commas between them, that run --split")
    parser.add_argument("--codes", default=None, help="band,trim in place of the trim search, for design work")
    args = parser.parse_args(argv)
    corner = ngspice.Corner.from_environment()
    # the model's half runs after the transistors, so a stale oscillator library fails here first
    libraries.require_fresh([libraries.OSDI])
    args.split = args.split or corner.name in args.split_at.split(",")
    folder = corner.folder
    target = RATIO * FREF
    start = time.time()
    figures = {}

    # band and trim from the vco bench, then a first guess at the control
    if args.codes:
        band, trim = (int(x) for x in args.codes.split(","))
        guess, slope = 0.0, KVCO_PER_F * target
    else:
        band, trim, guess, slope = vco_preset(corner, folder / "preset", target)
    vco_bench_cpu = ngspice.child_cpu_seconds()

    # The guess corrected at the common mode that the loop deck's pump will
    # hold. The oscillator deck finds the control at the oscillator, and the
    # preset takes off the move that the loop deck's power-up will add.
    bias = bias_point(corner, folder / "bias")
    common_mode, move, steady_at = pump_control(corner, folder / "pump_cm", guess, bias)
    at_vco, slope, deck_points, common_slope = vco_deck_control(corner, folder / "vco_f", band, trim, common_mode,
                                                                guess + move, slope, target, bias, steady_at)
    control = at_vco - move
    figures.update({"preset_cm_mv": common_mode * 1e3,
                    "preset_move_mv": move * 1e3,
                    "preset_steady_ns": steady_at * 1e9,
                    "guess_error_ppm": 1e6 * (deck_points[0][1] / target - 1),
                    "deck_points": len(deck_points),
                    "vco_cm_ppm_per_mv": common_slope / target * 1e3,
                    "control_corrected_mv": control * 1e3})
    preset_cpu = ngspice.child_cpu_seconds()

    problem = None
    if args.split:
        found = loop_run(corner, folder / "split", band, trim, control, slope, target, SPLIT_ERROR, ten_cycles,
                         bias)
        figures.update(split_figures(corner, found["data"], found["first"]))
    else:
        found = loop_run(corner, folder / "step", band, trim, control, slope, target, STEP_ERROR, settle, bias)
        found_figures, trace, problem = full_figures(corner, found["data"], found["first"], folder,
                                                     local_slope(found["points"], slope))
        figures.update(first_cycles(corner, found["data"], found["first"])[0])
        figures.update(found_figures)
    transistor_cpu = ngspice.child_cpu_seconds() - preset_cpu

    # transistor figures go out before the model runs, so that a failure there leaves them in the log
    data, first = found["data"], found["first"]
    at_step = control_before(data, first)
    figures.update({
        "control_step_mv": at_step * 1e3,
        "cm_step_mv": control_before(data, first, +1) * 1e3,
        "band": band,
        "trim": trim,
        "control_guess_mv": guess * 1e3,
        "control_preset_mv": found["control"] * 1e3,
        "f_preset_ghz": found["f_preset"] / 1e9,
        "control_runs": len(found["points"]),
        "first_run_error_ppm": 1e6 * (found["points"][0][1] / target - 1),
        "control_slope_ghz_per_v": local_slope(found["points"], slope) / 1e9,
        "cm_preroll_mv": found["cm_preset"] * 1e3,
        "max_step_ps": found["step"] * 1e12,
        "preroll_ns": found["preroll"] * 1e9,
        "run_ns": (data["time"][-1] - first) * 1e9,
        "devices": found["devices"],
        "device_timepoints": found["device_timepoints"],
        "vco_bench_cpu_seconds": vco_bench_cpu,
        "preset_cpu_seconds": preset_cpu,
        "transistor_cpu_seconds": transistor_cpu,
    })
    show(figures)
    title = f"Loop at {corner.name}, N = {RATIO}, band {band}, trim {trim}"
    if problem:
        plot(folder / "lock.png", data, first, title)
        print(f"loop bench failed: {problem}", file=sys.stderr)
        return 1

    # The model's run of the same step from the same codes. Its VCO starts at
    # the frequency the transistors' pre-roll reached, from the model's own
    # f(v): the transistors' control would put it off by several parts in 1e4, since the
    # fit's f(v) is measured at another control common mode and load. Its
    # slope there is set to the loop deck's, which the new oscillator's fit
    # put 14 % low at tt.
    model_trace, model_problem, late = None, None, {}
    try:
        model_trace, model_found = model_twin(corner, folder / "twin", band, trim, found["f_preset"],
                                                 common_slope, local_slope(found["points"], slope))
        write_trace(folder / "model_phase_error.csv", *model_trace)
        if args.split:
            late.update(model_figures(model_trace))
        else:
            late.update(comparison_figures(model_trace, trace))
        late.update(model_found)
    # Any failure of the model's half is reported after the transistor
    # figures, which took most of the run; the bench still fails.
    except Exception as exc:
        model_problem = f"the model's step: {type(exc).__name__}: {exc}"
    late.update({"cpu_seconds": ngspice.child_cpu_seconds(), "wall_seconds": time.time() - start})
    show(late)
    if not args.split:
        plot(folder / "lock.png", data, first, title, model_trace)
    if model_problem:
        print(f"loop bench failed: {model_problem}", file=sys.stderr)
    return 1 if model_problem else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, BenchError, FileNotFoundError, RuntimeError, ValueError) as exc:
        print(f"loop bench failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
