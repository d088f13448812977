#!/usr/bin/env python3
"""vco command bench: every band's trim point, range and Kvco at one corner.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER. Standalone: python3 benches/vco_bench.py --corner tt [--res-scale 0.85]
"""

import argparse
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rungyro import corners, ngspice  # noqa: E402
from rungyro.measure import MeasureError, differential_crossings, frequency, read_wrdata  # noqa: E402
from rungyro.vco_figures import (FigureError, band_overlaps, calibrated_q, kvco_points,  # noqa: E402
                                 staircase_q_stop, sustains)

BANDS = range(16)
CONTROL = (0.0, 0.12, -0.12)
MARGIN = 3
STEP = 2.5e-12
POWER_UP = 1e-9
ENABLE = 1.5e-9
CHUNK = 1e-9
START_LIMIT = 30e-9
HOLD = 2e-9
SETTLE = 0.5e-9
HOLD_SHARE = 0.95
CONTROL_HOLD = 2.2e-9
WINDOW = 1.5e-9
RUN_LIMIT = 120e-9
STEADY_MV = 50.0
LOADS = ["vco", "div2", "cml2cmos"]
PLAN_BAND = 8
PLAN_STEP = 1.064
BENCH_DEVICES = 3
PROBES = "vd isup v(xvco.tail) ptail_vds v(xvco.sense)"

DECK = """* vco bench run
.include {header}
.include {netlist}

* The supply ramps up in 1 ns and the run starts with uic, like the loop
* bench, because the operating point with the tank's latch does not converge
* at every corner. The codes and the control are DC sources that the bench
* alters while the run is stopped.
vsupply vdd 0 pwl(0 0 {power_up} {vdd})

* Bias stand-in: the 4-fin diode of the bias block. Its current goes as
* 1/res_scale because the real bias is constant-gm.
vbias_supply vdd_bias 0 pwl(0 0 {power_up} {vdd})
ibias vdd_bias ib_vco {{20u/{res_scale}}}
Nbias_d ib_vco ib_vco 0 0 nmos_lvt nfin=4

vctl_p vcp_src 0 0.45
vctl_n vcn_src 0 0.45
Rctl_p vcp_src vcp {{15k*res_scale}}
Rctl_n vcn_src vcn {{15k*res_scale}}
Cw_vcp vcp 0 {{1f*wire_scale}}
Cw_vcn vcn 0 {{1f*wire_scale}}

* The bench raises en after the supply, and the tank starts at q = 31 from
* the VCO's own built-in imbalance.
venable en 0 0
{codes}
xvco vdd 0 en outp outn vcp vcn band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ib_vco vco

Cw_outp outp 0 {{2f*wire_scale}}
Cw_outn outn 0 {{2f*wire_scale}}

* loads: the divide-by-2 and the output buffer, each with its own bias diode
ivb_cml vdd_bias vb_cml {{20u/{res_scale}}}
Nvb_cml vb_cml vb_cml 0 0 nmos_lvt nfin=4
xdiv vdd_bias 0 outp outn div_p div_n vb_cml div2
Cw_div_p div_p 0 {{1f*wire_scale}}
Cw_div_n div_n 0 {{1f*wire_scale}}
iib_buf vdd_bias ib_buf {{10u/{res_scale}}}
Nib_buf ib_buf ib_buf 0 0 nmos_lvt nfin=2
xbuf vdd_bias 0 outp outn clk_out ib_buf cml2cmos
Cw_clk_out clk_out 0 {{10f*wire_scale}}

.options acct method=trap
.end
"""


class BenchError(RuntimeError):
    pass


def code_sources(band, vdd):
    lines = [f"vband{k} band{k} 0 {vdd if (band >> k) & 1 else 0:g}" for k in range(4)]
    lines += [f"vtrim{k} trim{k} 0 {vdd:g}" for k in range(5)]
    return "\n".join(lines)


def read_param(header_text, name):
    match = re.search(rf"\.param {name}=([\d.eE+-]+)", header_text)
    if not match:
        raise BenchError(f"the corner header sets no {name}")
    return float(match.group(1))


def oscillation(t, vd, start, stop):
    """Frequency (GHz) and peak-to-peak (mV) of vd between start and stop."""
    sel = (t >= start) & (t <= stop)
    tw, vw = t[sel], vd[sel]
    edges = differential_crossings(tw, vw, np.zeros_like(vw))
    if len(edges) < 4:
        raise BenchError(f"only {len(edges)} edges in {(stop - start) * 1e9:.1f} ns")
    return frequency(edges) / 1e9, float(np.ptp(vw)) * 1e3


class Runner:
    def __init__(self, folder, header, netlist, res_scale):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.res_scale = res_scale
        self.vdd = read_param(self.header.read_text(), "vdd")
        self.devices = sum(ngspice.count_devices((ROOT / "circuits" / f"{c}.sp").read_text())
                           for c in LOADS) + BENCH_DEVICES
        self.timepoints = 0
        self.runs = 0
        self.lock = threading.Lock()

    def deck(self, name, band):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(DECK.format(header=self.header, netlist=self.netlist, res_scale=self.res_scale,
                                    vdd=f"{self.vdd:g}", power_up=f"{POWER_UP:g}",
                                    codes=code_sources(band, self.vdd)))
        return deck, folder

    def count(self, log):
        with self.lock:
            self.timepoints += ngspice.device_timepoints(log, self.devices)
            self.runs += 1


class BandRun:
    """One band in one ngspice session: start at q = 31, then trim and control steps."""

    def __init__(self, runner, session, folder):
        self.runner = runner
        self.session = session
        self.wave = folder / "wave.txt"
        self.now = 0.0
        self.q = 31
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")

    def advance(self, until):
        self.session.command("delete all")
        self.session.command(f"stop when time > {until:.6e}")
        self.session.command("resume" if self.now else f"tran {STEP:g} {RUN_LIMIT:g} 0 {STEP:g} uic")
        self.now = until

    def data(self):
        self.session.command("let vd = v(outp) - v(outn)")
        self.session.command("let isup = -i(vsupply)")
        self.session.command("let ptail_vds = v(vdd) - v(xvco.ptail)")
        self.session.command(f"wrdata {self.wave} {PROBES}")
        return read_wrdata(self.wave)

    def set_trim(self, q):
        for k in range(5):
            self.session.command(f"alter vtrim{k} = {self.runner.vdd if (q >> k) & 1 else 0:g}")
        self.q = q

    def set_control(self, vdiff):
        self.session.command(f"alter vctl_p = {0.45 + vdiff / 2:.4f}")
        self.session.command(f"alter vctl_n = {0.45 - vdiff / 2:.4f}")

    def grow(self):
        """Run at q = 31 until the swing is steady; f (GHz) and mVpp there.

        The first call raises en. Later calls leave en high and let a decayed
        tank grow again, because a short en pulse left the inner nodes and
        coupling capacitors charged and the core latched.
        """
        self.set_trim(31)
        if not self.now:
            self.advance(ENABLE)
            self.session.command(f"alter venable = {self.runner.vdd:g}")
        begin = self.now
        self.advance(self.now + 2 * CHUNK)
        while True:
            wave = self.data()
            t, vd = wave["time"], wave["vd"]
            last = float(np.ptp(vd[t >= self.now - CHUNK])) * 1e3
            before = float(np.ptp(vd[(t >= self.now - 2 * CHUNK) & (t < self.now - CHUNK)])) * 1e3
            if last >= STEADY_MV and last < 1.1 * before:
                return oscillation(t, vd, self.now - 2 * CHUNK, self.now)
            if self.now - begin >= START_LIMIT:
                raise BenchError(f"no steady oscillation at q = 31 within {START_LIMIT * 1e9:g} ns "
                                 f"({last:.0f} mVpp)")
            self.advance(self.now + CHUNK)

    def descend(self, codes):
        """Hold each code for HOLD from a steady start; the first code that does not sustain."""
        self.grow()
        for q in codes:
            self.set_trim(q)
            begin = self.now
            self.advance(self.now + HOLD)
            wave = self.data()
            sel = wave["time"] >= begin + SETTLE
            if not sustains(wave["time"][sel], wave["vd"][sel], hold=HOLD_SHARE):
                return q
        return None

    def hold(self, vdiff):
        """Figures at one control point, over the last WINDOW of CONTROL_HOLD."""
        self.set_control(vdiff)
        self.advance(self.now + CONTROL_HOLD)
        wave = self.data()
        t = wave["time"]
        f, amp = oscillation(t, wave["vd"], self.now - WINDOW, self.now)
        sel = t >= self.now - WINDOW
        return {"f": f, "amp": amp,
                "supply_ua": float(np.mean(wave["isup"][sel])) * 1e6,
                "cm": float(np.mean(wave["v(xvco.sense)"][sel])),
                "tail_vds": min(float(np.mean(wave["v(xvco.tail)"][sel])),
                                float(np.mean(wave["ptail_vds"][sel])))}


def measure_band(runner, band, controls=CONTROL, tag="", search=True):
    """q_stop, calibrated q and the figures at each control point of one band.

    Without the search it only starts the band at q = 31.
    """
    name = f"{tag}b{band}"
    deck, folder = runner.deck(name, band)
    result = {"band": band, "f": {}, "amp": {}}
    try:
        with ngspice.Session(deck, folder) as session:
            run = BandRun(runner, session, folder)
            try:
                result["f_q31"], result["amp_q31"] = run.grow()
                if not search:
                    return result
                q_stop, _ = staircase_q_stop(run.descend)
                q = calibrated_q(q_stop, MARGIN)
                result.update(q_stop=q_stop, q=q)
                run.grow()
                run.set_trim(q)
                for vdiff in controls:
                    point = run.hold(vdiff)
                    result["f"][vdiff], result["amp"][vdiff] = point["f"], point["amp"]
                    if vdiff == 0.0:
                        result.update(supply_ua=point["supply_ua"], cm=point["cm"], tail_vds=point["tail_vds"])
            except (BenchError, FigureError, MeasureError) as exc:
                result["error"] = f"q = {run.q}, {run.now * 1e9:.1f} ns: {exc}"
            finally:
                runner.count(session.command("rusage all"))
    except ngspice.SimulationError as exc:
        result["error"] = str(exc)
    return result


def loop_preset(folder, header, netlist, target_hz):
    """Band and calibrated trim whose centre frequency is nearest target_hz.

    A q = 31 start in the plan band gives a first guess from the planned
    band step. The search walks from the first band near the guess that
    works towards the target while the calibrated centre frequency lies on
    the far side, and stops at a band that fails. Raises when no band near
    the guess works.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header)
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text(corners.cells_text())
    runner = Runner(folder, header, netlist, read_param(header.read_text(), "res_scale"))
    target = target_hz / 1e9
    seen, failed = {}, {}

    def centre(band):
        """Calibrated centre frequency, or None when the band fails."""
        if band not in seen and band not in failed:
            result = measure_band(runner, band, controls=(0.0,), tag="preset_")
            if "error" in result:
                failed[band] = result["error"]
            else:
                seen[band] = result
        return seen[band]["f"][0.0] if band in seen else None

    guess = measure_band(runner, PLAN_BAND, tag="guess_", search=False)
    if "f_q31" in guess:
        first = PLAN_BAND + round(math.log(target / guess["f_q31"]) / math.log(PLAN_STEP))
    else:
        first = PLAN_BAND
    first = min(15, max(0, first))
    candidates = [b for d in (0, 1, -1, 2, -2) for b in [first + d] if 0 <= b <= 15]
    band = next((b for b in candidates if centre(b) is not None), None)
    if band is None:
        raise BenchError(f"loop preset: no band of {candidates} works: {failed}")
    step = 1 if centre(band) < target else -1
    while 0 <= band + step <= 15:
        here, there = centre(band), centre(band + step)
        if there is None or abs(there - target) >= abs(here - target):
            break
        band += step
        if (there - target) * step > 0:
            break
    found = seen[band]
    return {"band": band, "trim": int(found["q"]), "f_centre_hz": float(found["f"][0.0]) * 1e9,
            "q_stop": int(found["q_stop"])}


def setup(args):
    env = os.environ
    if env.get("SIGNOFF_HEADER"):
        try:
            header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
            folder = Path(env["SIGNOFF_DIR"]) / "vco_bench"
            corner = env["SIGNOFF_CORNER"]
        except KeyError as exc:
            raise BenchError(f"signoff environment lacks {exc}") from exc
    else:
        corner = args.corner
        overrides = {} if args.res_scale is None else {"res_scale": args.res_scale}
        suffix = "" if args.res_scale is None else f"_res{args.res_scale:g}"
        folder = ROOT / "build" / "vco_bench" / f"{corner}{suffix}"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corners.header_text(corner, **overrides))
        netlist = folder / "cells.spice"
        netlist.write_text(corners.cells_text(LOADS))
    folder.mkdir(parents=True, exist_ok=True)
    res_scale = read_param(Path(header).read_text(), "res_scale")
    return Runner(folder, header, netlist, res_scale), corner


def missing_pairs(results, window=(3.9, 6.2)):
    """Failed bands whose neighbours show that their pairs touch the window."""
    ranges = {r["band"]: (min(r["f"].values()), max(r["f"].values())) for r in results if "error" not in r}
    missing = []
    for r in results:
        if "error" not in r:
            continue
        below = [ranges[b][1] for b in ranges if b < r["band"]]
        above = [ranges[b][0] for b in ranges if b > r["band"]]
        if (below and max(below) < window[0]) or (above and min(above) > window[1]):
            continue
        missing.append(r["band"])
    return missing


def report(results, runner):
    """Figure lines, and the names of the headline figures that could not be measured."""
    lines, unmeasured = [], []

    def put(name, value):
        lines.append(f"{name} = {value:.6g}")

    lo, hi = min(CONTROL), max(CONTROL)
    good = [r for r in results if "error" not in r]
    for r in results:
        if "error" in r:
            lines.append(f"# band {r['band']} failed: {r['error']}")
    by_band = {r["band"]: r for r in good}
    if 0 in by_band:
        put("fmin_ghz", by_band[0]["f"][lo])
    else:
        unmeasured.append("fmin_ghz")
    if 15 in by_band:
        put("fmax_ghz", by_band[15]["f"][hi])
    else:
        unmeasured.append("fmax_ghz")

    ranges = {r["band"]: (r["f"][lo], r["f"][hi]) for r in good}
    runs = []
    for b in sorted(ranges):
        if runs and runs[-1][-1] == b - 1:
            runs[-1].append(b)
        else:
            runs.append([b])
    worst = None
    broken = False
    for run in runs:
        if len(run) < 2:
            continue
        try:
            overlaps, steps, _ = band_overlaps({b: ranges[b] for b in run}, window=(1e-3, 1e3))
        except FigureError as exc:
            lines.append(f"# bands {run[0]} to {run[-1]}: {exc}")
            broken = True
            continue
        for (a, b), v in overlaps.items():
            put(f"overlap_b{a}_{b}", v)
            put(f"step_b{a}_{b}_pct", steps[(a, b)])
        try:
            value = band_overlaps({b: ranges[b] for b in run})[2][1]
        except FigureError:
            continue
        worst = value if worst is None else min(worst, value)
    if worst is not None and not broken and not missing_pairs(results):
        put("overlap_pct", worst)
    else:
        unmeasured.append("overlap_pct")

    if good:
        nearest = min(good, key=lambda r: abs(r["f"][0.0] - 5.0))
        k = kvco_points(nearest["f"][lo], nearest["f"][0.0], nearest["f"][hi], lo, hi)
        put("kvco_band", nearest["band"])
        put("kvco_lo_ghz_per_v", k["lo"])
        put("kvco_centre_ghz_per_v", k["centre"])
        put("kvco_hi_ghz_per_v", k["hi"])
        put("kvco_per_f_per_v", k["centre"] / nearest["f"][0.0])
        put("f_cal_ghz", nearest["f"][0.0])
        put("amp_cal_mvpp", nearest["amp"][0.0])
        put("amp_cal_min_mvpp", min(nearest["amp"].values()))
        put("f_q31_ghz", nearest["f_q31"])
        put("amp_q31_mvpp", nearest["amp_q31"])
        put("supply_ua", nearest["supply_ua"])
        for r in good:
            b = r["band"]
            put(f"q_stop_b{b}", r["q_stop"])
            put(f"q_b{b}", r["q"])
            put(f"f_lo_b{b}_ghz", r["f"][lo])
            put(f"f_centre_b{b}_ghz", r["f"][0.0])
            put(f"f_hi_b{b}_ghz", r["f"][hi])
            put(f"amp_b{b}_mvpp", min(r["amp"].values()))
            put(f"f_q31_b{b}_ghz", r["f_q31"])
            put(f"amp_q31_b{b}_mvpp", r["amp_q31"])
            put(f"kvco_per_f_b{b}_per_v", (r["f"][hi] - r["f"][lo]) / (hi - lo) / r["f"][0.0])
        put("amp_min_mvpp", min(min(r["amp"].values()) for r in good))
        put("tail_margin_mv", 1e3 * min(r["tail_vds"] for r in good))
        put("cm_min_v", min(r["cm"] for r in good))
        put("cm_max_v", max(r["cm"] for r in good))
    put("device_timepoints", runner.timepoints)
    return lines, unmeasured


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--res-scale", type=float, default=None)
    parser.add_argument("--bands", default=None, help="comma list, for a quick look")
    args = parser.parse_args(argv)
    bands = list(BANDS) if args.bands is None else [int(b) for b in args.bands.split(",")]
    start = time.time()
    try:
        runner, corner = setup(args)
        # the slow upper bands first, so the two workers finish together
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda b: measure_band(runner, b), sorted(bands, reverse=True)))
        results.sort(key=lambda r: r["band"])
        lines, unmeasured = report(results, runner)
    except (BenchError, FigureError, MeasureError, ngspice.SimulationError,
            FileNotFoundError, KeyError, ValueError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"# vco bench at {corner}: {runner.runs} band runs, {time.time() - start:.0f} s")
    if unmeasured:
        print(f"FAILED: not measured: {', '.join(unmeasured)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
