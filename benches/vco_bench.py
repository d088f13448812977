#!/usr/bin/env python3
"""vco command bench: range, bands, trim edge, start-up, headroom and drift at one corner.

Runs only under signoff (`signoff sim signoff/rungyro.toml vco --corner tt`),
which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. Every run has the
real bias block in it. With VCO_BENCH_PART=temperature the same command runs
the temperature study of the VCO notes instead.
"""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rungyro import ngspice  # noqa: E402
from rungyro.measure import MeasureError  # noqa: E402
from rungyro.vco_figures import FigureError  # noqa: E402

from vco_checks import (band_transient, confirm_check, load_point, low_state_check, power_up_check,  # noqa: E402
                        small_signal_band, start_check, vtoi_band)
from vco_drift import drift_corner  # noqa: E402
from vco_report import report  # noqa: E402
from vco_session import (BANDS, CONFIRM_BANDS, MARGIN, POWER_UP_BANDS, VTOI_BANDS, Bench,  # noqa: E402
                         BenchError, Run, cpu_seconds)

# The loop bench, the divider chain, the model's adapter and the tests import
# the bench's names from this module, as they did before it was split.
from vco_checks import *  # noqa: E402,F401,F403
from vco_modes import *  # noqa: E402,F401,F403
from vco_modes import _basis, _least_squares, _relocate  # noqa: E402,F401
from vco_report import *  # noqa: E402,F401,F403
from vco_session import *  # noqa: E402,F401,F403
from vco_waves import *  # noqa: E402,F401,F403

# One ngspice process a bench run: signoff already runs as many bench runs at
# once as there are cores, and a second process a run oversubscribes them
# (12 runs of a 21-stage ring at once on 8 cores took 1.6 times the core
# time of 8 runs at once, on average)
WORKERS = 1
TEMPERATURES = (-40, 125)
TEMPERATURE_BANDS = (0, 8, 15)

# runs of a corner

def in_pool(function, items):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, items))


def small_signal_all(bench, bands, load_poles):
    """Small signal of every band, WORKERS sessions sharing the bands."""
    shares = [list(bands[k::WORKERS]) for k in range(WORKERS)]

    def share(items):
        out = {}
        if not items:
            return out
        with Run(bench, f"ss_{items[0]}", items[0]) as run:
            for b in items:
                out[b] = small_signal_band(bench, b, load_poles, run)
        return out

    merged = {}
    for part in in_pool(share, shares):
        merged.update(part)
    return merged


def run_corner(bench):
    results = {}
    cost = results["cost"] = {}
    begin = cpu_seconds()
    load_poles = load_point(bench)
    results["load_poles"] = load_poles
    results["small"] = small_signal_all(bench, list(BANDS), load_poles)
    small = results["small"]
    cost["small"] = cpu_seconds() - begin

    def transient(b):
        r = small[b]
        if "error" in r:
            return b, {"band": b, "error": "no small-signal point"}
        return b, band_transient(bench, b, r["q_stop"], r["freq"][r["q_stop"]], r["vdsat"])

    order = sorted(BANDS, key=lambda b: small[b].get("freq", {}).get(small[b].get("q_stop"), 0))
    results["tran"] = dict(in_pool(transient, order))
    cost["tran"] = cpu_seconds() - begin - sum(cost.values())

    jobs = [("vtoi", b) for b in VTOI_BANDS]
    ready = [b for b in BANDS if "error" not in small[b]]
    if ready:
        slowest = min(ready, key=lambda b: np.interp(small[b]["q_stop"] + MARGIN, sorted(small[b]["sigma"]),
                                                     [small[b]["sigma"][q] for q in sorted(small[b]["sigma"])]))
        jobs.append(("start", slowest))
    jobs += [("confirm", b) for b in CONFIRM_BANDS if b in ready]
    jobs += [("power_up", b) for b in POWER_UP_BANDS if b in ready]
    jobs += [("low_state", b) for b in POWER_UP_BANDS]

    def check(job):
        kind, b = job
        r = small[b]
        if kind == "vtoi":
            return kind, vtoi_band(bench, b)
        if kind == "low_state":
            return kind, low_state_check(bench, b)
        f = r["freq"][r["q_stop"]]
        if kind == "start":
            return kind, start_check(bench, b, r["q_stop"], f)
        if kind == "confirm":
            return kind, confirm_check(bench, b, r["q_stop"], f)
        return kind, power_up_check(bench, b, (r["cm_cal"], r["vd_cal"]))

    for kind, r in in_pool(check, jobs):
        results.setdefault(kind, []).append(r)
    cost["checks"] = cpu_seconds() - begin - sum(cost.values())

    if any("error" in r for part in ("small", "tran") for r in results[part].values()):
        results["drift"] = {"error": "drift: not run, since a band of the corner's own runs failed"}
    else:
        results["drift"] = drift_corner(bench, small, results["tran"])
    cost.update(results["drift"].pop("cost", {}))
    cost["total"] = cpu_seconds() - begin
    return results


# the loop's preset

def loop_preset(folder, header, netlist, target_hz):
    """Band and calibrated trim whose centre frequency is nearest target_hz, with the real bias.

    Small signal in bands 0, 8 and 15 maps the bands; one band's transient
    gives the calibrated frequency, and a second band is run when the
    estimate puts another band nearer. Returns band, trim, q_stop,
    f_centre_hz and the measured f(v) points [(vcp - vcn, f_hz)]. Raises
    when no band works.
    """
    folder = Path(folder)
    if netlist is None:
        raise BenchError("loop preset needs the netlist of the cells")
    bench = Bench(folder, header, netlist)
    load_poles = load_point(bench)
    small = {}
    with Run(bench, "preset_ss", 8) as run:
        for b in (0, 8, 15):
            small[b] = small_signal_band(bench, b, load_poles, run)
    mapped = {b: r["freq"][r["q_stop"]] for b, r in small.items() if "error" not in r}
    if len(mapped) < 2:
        raise BenchError(f"loop preset: the band map failed: {[r.get('error') for r in small.values()]}")
    slope, offset = np.polyfit(sorted(mapped), [math.log(mapped[b]) for b in sorted(mapped)], 1)
    measured, ratio = {}, 0.83

    def nearest():
        return min(BANDS, key=lambda b: abs(ratio * math.exp(offset + slope * b) - target_hz))

    for _ in range(2):
        band = nearest()
        if band in measured:
            break
        if band not in small:
            with Run(bench, f"preset_ss_b{band}", band) as run:
                small[band] = small_signal_band(bench, band, load_poles, run)
        r = small[band]
        if "error" in r:
            raise BenchError(f"loop preset: band {band}: {r['error']}")
        tran = band_transient(bench, band, r["q_stop"], r["freq"][r["q_stop"]], r["vdsat"], tag="preset")
        if "error" in tran:
            raise BenchError(f"loop preset: band {band}: {tran['error']}")
        measured[band] = tran
        ratio = tran["f"][0.0] / math.exp(offset + slope * band)
    band = min(measured, key=lambda b: abs(measured[b]["f"][0.0] - target_hz))
    tran = measured[band]
    return {"band": band, "trim": small[band]["q_stop"] + MARGIN, "q_stop": small[band]["q_stop"],
            "f_centre_hz": float(tran["f"][0.0]),
            "f_of_v": [(v, float(tran["f"][v])) for v in sorted(tran["f"])],
            "fv": [(v, float(tran["f"][v])) for v in sorted(tran["f"])]}


# temperature study

def temperature_study(folder, header, netlist):
    """q_stop of every band at -40 and 125 C, and f at fixed codes in bands 0, 8 and 15.

    The codes are calibrated at the corner's own temperature and kept.
    """
    lines = []
    corner = Bench(folder / "corner", header, netlist)
    load = load_point(corner)
    base = small_signal_all(corner, list(BANDS), load)
    codes = {b: base[b]["q_stop"] + MARGIN for b in TEMPERATURE_BANDS if "error" not in base[b]}

    def tran_at(bench, b):
        r = base[b]
        out = band_transient(bench, b, codes[b] - MARGIN, r["freq"][r["q_stop"]], r["vdsat"], tag="temp")
        return b, out

    reference = dict(in_pool(lambda b: tran_at(corner, b), sorted(codes)))
    moves = {b: [] for b in BANDS}
    for b in BANDS:
        if "error" not in base[b]:
            lines.append(f"q_stop_b{b}_corner = {base[b]['q_stop']}")
    failed = False
    for temp in TEMPERATURES:
        bench = Bench(folder / f"t{temp}", header, netlist, temp=temp)
        load_t = load_point(bench)
        small = small_signal_all(bench, list(BANDS), load_t)
        for b in BANDS:
            if "error" in small[b]:
                lines.append(f"# band {b} at {temp} C: {small[b]['error']}")
                failed = True
                continue
            tag = "m40" if temp < 0 else f"{temp}"
            lines.append(f"q_stop_b{b}_t{tag} = {small[b]['q_stop']}")
            moves[b].append(small[b]["q_stop"])
        for b, r in in_pool(lambda b: tran_at(bench, b), sorted(codes)):
            tag = "m40" if temp < 0 else f"{temp}"
            if "error" in r or "error" in reference[b]:
                lines.append(f"# band {b} at {temp} C: {r.get('error') or reference[b]['error']}")
                failed = True
                continue
            drift = 100 * (r["f"][0.0] / reference[b]["f"][0.0] - 1)
            lines.append(f"f_drift_b{b}_t{tag}_pct = {drift:.4g}")
            lines.append(f"amp_b{b}_t{tag}_mvpp = {1e3 * r['amp'][0.0]:.4g}")
    spans = [max(v) - min(v) for v in moves.values() if len(v) == len(TEMPERATURES)]
    if len(spans) == len(BANDS):
        lines.append(f"q_stop_temp_move = {max(spans)}")
    else:
        failed = True
    return lines, failed


# entry

def setup():
    env = os.environ
    if not env.get("SIGNOFF_HEADER"):
        raise BenchError("run this bench through signoff: signoff sim signoff/rungyro.toml vco --corner tt")
    try:
        header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
        folder = Path(env["SIGNOFF_DIR"]) / "vco_bench"
    except KeyError as exc:
        raise BenchError(f"signoff environment lacks {exc}") from exc
    return folder, header, netlist


def main():
    start = time.time()
    try:
        folder, header, netlist = setup()
        if os.environ.get("VCO_BENCH_PART") == "temperature":
            lines, failed = temperature_study(folder, header, netlist)
            print("\n".join(lines))
            print(f"# vco temperature study: {time.time() - start:.0f} s")
            return 1 if failed else 0
        bench = Bench(folder, header, netlist)
        results = run_corner(bench)
        lines, unmeasured = report(results, bench)
    except (BenchError, FigureError, MeasureError, ngspice.SimulationError, OSError, KeyError, ValueError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"# vco bench: {time.time() - start:.0f} s")
    failed = [b for part in ("small", "tran") for b, r in results[part].items() if "error" in r]
    failed += [r["band"] for key in ("start", "vtoi", "confirm", "power_up", "low_state")
               for r in results.get(key, []) if "error" in r]
    if unmeasured or failed or "error" in results["drift"]:
        print(f"FAILED: not measured: {', '.join(sorted(set(unmeasured))) or 'none'}; "
              f"runs failed in bands {sorted(set(failed))}; {results['drift'].get('error', 'drift runs done')}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
