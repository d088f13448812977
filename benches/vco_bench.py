#!/usr/bin/env python3
"""vco command bench: every band's trim point, range and Kvco at one corner.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER. Standalone: python3 benches/vco_bench.py --corner tt [--res-scale 0.85]
"""

import argparse
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rungyro import corners, ngspice  # noqa: E402
from rungyro.measure import MeasureError, differential_crossings, frequency, read_wrdata  # noqa: E402
from rungyro.vco_figures import (FigureError, band_overlaps, calibrated_q, find_q_stop,  # noqa: E402
                                 kvco_points, sustains)

BANDS = range(16)
CONTROL = (-0.12, 0.0, 0.12)
MARGIN = 3
STEP = "2p"
SWITCH = 3e-9
STOP = 7e-9
JUDGE = 1.2e-9
WINDOW = 2e-9
LOADS = ["vco", "div2", "cml2cmos"]
PLAN_BAND = 8
BENCH_DEVICES = 3

DECK = """* vco bench run
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}

* Bias stand-in: the 4-fin diode of the bias block. Its current goes as
* 1/res_scale because the real bias is constant-gm.
vbias_supply vdd_bias 0 {{vdd}}
ibias vdd_bias ib_vco {{20u/{res_scale}}}
Nbias_d ib_vco ib_vco 0 0 nmos_lvt nfin=4

vctl_p vcp_src 0 {vcp}
vctl_n vcn_src 0 {vcn}
Rctl_p vcp_src vcp {{15k*res_scale}}
Rctl_n vcn_src vcn {{15k*res_scale}}
Cw_vcp vcp 0 {{1f*wire_scale}}
Cw_vcn vcn 0 {{1f*wire_scale}}

* en rises at 20 ps and the tank starts at q = 31 from the VCO's own built-in
* imbalance. The trim bits that are low in the code under test fall at {switch} ns,
* so every run judges the code from a tank that is already oscillating.
venable en 0 pulse(0 {{vdd}} 20p 20p 20p 1 2)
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
.control
{analysis}
.endc
.end
"""

TRAN = """tran {step} {stop}
let vd = v(outp) - v(outn)
let isup = -i(vsupply)
set wr_singlescale
set wr_vecnames
let ptail_vds = v(vdd) - v(xvco.ptail)
wrdata {data} vd isup v(xvco.tail) ptail_vds v(xvco.sense)
rusage all"""


class BenchError(RuntimeError):
    pass


def code_sources(band, trim, switch):
    """Band levels, and trim bits that hold q = 31 until `switch` and then take `trim`."""
    lines = []
    for k in range(4):
        level = "{vdd}" if (band >> k) & 1 else "0"
        lines.append(f"vband{k} band{k} 0 {level}")
    for k in range(5):
        if (trim >> k) & 1:
            lines.append(f"vtrim{k} trim{k} 0 {{vdd}}")
        else:
            lines.append(f"vtrim{k} trim{k} 0 pwl(0 {{vdd}} {switch * 1e12:.0f}p {{vdd}} {switch * 1e12 + 20:.0f}p 0)")
    return "\n".join(lines)


def read_param(header_text, name):
    match = re.search(rf"\.param {name}=([\d.eE+-]+)", header_text)
    if not match:
        raise BenchError(f"the corner header sets no {name}")
    return float(match.group(1))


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
        self.waves = {}

    def deck(self, name, band, trim, vdiff, analysis, switch=SWITCH):
        folder = self.folder / name
        text = DECK.format(header=self.header, netlist=self.netlist, res_scale=self.res_scale,
                           vcp=f"{0.45 + vdiff / 2:.4f}", vcn=f"{0.45 - vdiff / 2:.4f}",
                           switch=f"{switch * 1e9:g}", codes=code_sources(band, trim, switch),
                           analysis=analysis)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        return deck, folder

    def transient(self, name, band, trim, vdiff, stop=STOP):
        key = (band, trim, round(vdiff, 4), stop)
        if key in self.waves:
            return self.waves[key]
        data = "wave.txt"
        deck, folder = self.deck(name, band, trim, vdiff,
                                 TRAN.format(step=STEP, stop=f"{stop * 1e12:.0f}p", data=data))
        log = ngspice.run(deck, folder)
        with self.lock:
            self.timepoints += ngspice.device_timepoints(log, self.devices)
            self.runs += 1
        wave = read_wrdata(folder / data)
        self.waves[key] = wave
        return wave


def oscillation(t, vd, stop=STOP):
    """Frequency (GHz) and peak-to-peak (mV) over the last WINDOW of a run."""
    sel = t >= stop - WINDOW
    tw, vw = t[sel], vd[sel]
    edges = differential_crossings(tw, vw, np.zeros_like(vw))
    if len(edges) < 4:
        raise BenchError(f"only {len(edges)} edges in the last {WINDOW * 1e9:g} ns")
    return frequency(edges) / 1e9, float(np.ptp(vw)) * 1e3


def trim_search(runner, band, tag=""):
    """q_stop and the calibrated q of one band, with the control at the centre."""
    def oscillates(q):
        wave = runner.transient(f"{tag}b{band}_q{q}", band, q, 0.0)
        sel = wave["time"] >= SWITCH + JUDGE
        return sustains(wave["time"][sel], wave["vd"][sel])

    q_stop, trials = find_q_stop(oscillates)
    return q_stop, calibrated_q(q_stop, MARGIN), trials


def measure_band(runner, band):
    try:
        q_stop, q, _ = trim_search(runner, band)
    except FigureError as exc:
        return {"band": band, "error": str(exc)}
    result = {"band": band, "q_stop": q_stop, "q": q, "f": {}, "amp": {}}
    for vdiff in CONTROL:
        wave = runner.transient(f"b{band}_q{q}_v{vdiff:+.2f}", band, q, vdiff)
        try:
            result["f"][vdiff], result["amp"][vdiff] = oscillation(wave["time"], wave["vd"])
        except BenchError as exc:
            return {"band": band, "error": f"q = {q}, vcp - vcn = {vdiff:+.2f} V: {exc}"}
        if vdiff == 0.0:
            sel = wave["time"] >= STOP - WINDOW
            result["supply_ua"] = float(np.mean(wave["isup"][sel])) * 1e6
            result["cm"] = float(np.mean(wave["v(xvco.sense)"][sel]))
            result["tail_vds"] = min(float(np.mean(wave["v(xvco.tail)"][sel])),
                                     float(np.mean(wave["ptail_vds"][sel])))
    return result


def full_trim(runner, band):
    wave = runner.transient(f"b{band}_q31_full", band, 31, 0.0)
    return oscillation(wave["time"], wave["vd"])


def loop_preset(folder, header, netlist, target_hz):
    """Band and calibrated trim whose centre frequency is nearest target_hz.

    Starts at the band the plan puts nearest the target and walks towards
    it while the measured centre frequency lies on the far side. Raises
    when no band oscillates or the walk leaves the band range.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header)
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text(corners.cells_text())
    runner = Runner(folder, header, netlist, read_param(header.read_text(), "res_scale"))
    target = target_hz / 1e9
    seen = {}

    def centre(band):
        if band not in seen:
            q_stop, q, _ = trim_search(runner, band, tag="preset_")
            wave = runner.transient(f"preset_b{band}_q{q}", band, q, 0.0)
            seen[band] = (oscillation(wave["time"], wave["vd"])[0], q, q_stop)
        return seen[band][0]

    band = PLAN_BAND
    step = 1 if centre(band) < target else -1
    while 0 <= band + step <= 15:
        here, there = centre(band), centre(band + step)
        if abs(there - target) >= abs(here - target):
            break
        band += step
        if (there - target) * step > 0:
            break
    f_centre, q, q_stop = seen[band]
    return {"band": band, "trim": int(q), "f_centre_hz": float(f_centre) * 1e9, "q_stop": int(q_stop)}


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


def report(results, full, runner):
    lines = []

    def put(name, value):
        lines.append(f"{name} = {value:.6g}")

    good = [r for r in results if "error" not in r]
    for r in results:
        if "error" in r:
            lines.append(f"# band {r['band']}: {r['error']}")
    by_band = {r["band"]: r for r in good}
    if 0 in by_band:
        put("fmin_ghz", by_band[0]["f"][CONTROL[0]])
    if 15 in by_band:
        put("fmax_ghz", by_band[15]["f"][CONTROL[-1]])
    ranges = {r["band"]: (min(r["f"].values()), max(r["f"].values())) for r in good}
    runs = []
    for b in sorted(ranges):
        if runs and runs[-1][-1] == b - 1:
            runs[-1].append(b)
        else:
            runs.append([b])
    worst = None
    for run in runs:
        if len(run) < 2:
            continue
        overlaps, steps, (pair, value) = band_overlaps({b: ranges[b] for b in run})
        for (a, b), v in overlaps.items():
            put(f"overlap_b{a}_{b}", v)
            put(f"step_b{a}_{b}_pct", steps[(a, b)])
        worst = value if worst is None else min(worst, value)
    if worst is not None:
        put("overlap_pct", worst)

    nearest = min(good, key=lambda r: abs(r["f"][0.0] - 5.0))
    k = kvco_points(*(nearest["f"][v] for v in CONTROL), CONTROL[0], CONTROL[-1])
    put("kvco_band", nearest["band"])
    put("kvco_lo_ghz_per_v", k["lo"])
    put("kvco_centre_ghz_per_v", k["centre"])
    put("kvco_hi_ghz_per_v", k["hi"])
    put("kvco_per_f_per_v", k["centre"] / nearest["f"][0.0])
    for r in good:
        b = r["band"]
        put(f"q_stop_b{b}", r["q_stop"])
        put(f"q_b{b}", r["q"])
        put(f"f_lo_b{b}_ghz", r["f"][CONTROL[0]])
        put(f"f_centre_b{b}_ghz", r["f"][0.0])
        put(f"f_hi_b{b}_ghz", r["f"][CONTROL[-1]])
        put(f"amp_b{b}_mvpp", min(r["amp"].values()))
        put(f"kvco_per_f_b{b}_per_v", (r["f"][CONTROL[-1]] - r["f"][CONTROL[0]])
            / (CONTROL[-1] - CONTROL[0]) / r["f"][0.0])
    put("amp_min_mvpp", min(min(r["amp"].values()) for r in good))
    put("tail_margin_mv", 1e3 * min(r["tail_vds"] for r in good))
    put("cm_min_v", min(r["cm"] for r in good))
    put("cm_max_v", max(r["cm"] for r in good))
    put("f_cal_ghz", nearest["f"][0.0])
    put("amp_cal_mvpp", nearest["amp"][0.0])
    put("f_q31_ghz", full[0])
    put("amp_q31_mvpp", full[1])
    put("supply_ua", nearest["supply_ua"])
    put("device_timepoints", runner.timepoints)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--res-scale", type=float, default=None)
    parser.add_argument("--bands", default=None, help="comma list, for a quick look")
    args = parser.parse_args(argv)
    bands = list(BANDS) if args.bands is None else [int(b) for b in args.bands.split(",")]
    try:
        runner, corner = setup(args)
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda b: measure_band(runner, b), bands))
        results.sort(key=lambda r: r["band"])
        good = [r for r in results if "error" not in r]
        if not good:
            raise BenchError("no band oscillates")
        nearest = min(good, key=lambda r: abs(r["f"][0.0] - 5.0))
        full = full_trim(runner, nearest["band"])
        lines = report(results, full, runner)
    except (BenchError, FigureError, MeasureError, ngspice.SimulationError,
            FileNotFoundError, KeyError, ValueError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"# vco bench at {corner}: {runner.runs} transient runs")
    failed = [r["band"] for r in results if "error" in r]
    if failed:
        print(f"FAILED: no trim point in bands {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
