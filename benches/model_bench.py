#!/usr/bin/env python3
"""model command bench: the blocks at the corner, the fit, loop.py and the model's phase step.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER. Standalone: python3 benches/model_bench.py --corner tt
"""

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bands, blocks, compare, fit, loop, run, vco_adapter  # noqa: E402
from model.corner import Corner, CornerError  # noqa: E402
from rungyro import corners, measure, ngspice  # noqa: E402

RATIOS = loop.RATIOS
FREF = loop.FREF
STEP_RATIO = 20
ICODE = 8
ENDS = (-40.0, 125.0)
LOGIC_TOP = ROOT / "rtl" / "rungyro_logic.sv"


class BenchError(RuntimeError):
    pass


def setup(args):
    env = os.environ
    if env.get("SIGNOFF_HEADER"):
        try:
            return Corner(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], Path(env["SIGNOFF_DIR"]) / "model",
                          env["SIGNOFF_CORNER"])
        except KeyError as exc:
            raise BenchError(f"signoff environment lacks {exc}") from exc
    folder = ROOT / "build" / "model_bench" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header_text(args.corner))
    netlist = folder / "cells.spice"
    netlist.write_text(corners.cells_text())
    return Corner(header, netlist, folder, args.corner)


class Site:
    """The VCO bands measured at one temperature of the corner, each band run once."""

    def __init__(self, corner):
        self.corner = corner
        self.runner = vco_adapter.Runner(corner)
        self.results = {}
        self.chosen = {}

    def centre(self, band):
        if band not in self.results:
            self.results[band] = vco_adapter.measure_band(self.corner, band, self.runner)
        result = self.results[band]
        return None if "error" in result else result["f"][0.0] * 1e9

    def search(self, targets):
        """Bands in use and their neighbours, found by walking from band 8."""
        self.chosen, _ = bands.bands_in_use(targets, self.centre, neighbours=True)

    def near(self, targets, guesses, step):
        """Bands in use found near the corner's choices, one band either side at most."""
        self.chosen, _ = bands.bands_near(targets, self.centre, guesses, step)

    def working(self):
        return {b: r["f"][0.0] * 1e9 for b, r in self.results.items() if "error" not in r}

    def ensure(self, wanted):
        """Measure these bands too, unless every band tried here has failed."""
        if self.results and not self.working():
            return
        for band in wanted:
            self.centre(band)

    def fits(self, lines):
        good, failed = [], set()
        for band, result in sorted(self.results.items()):
            if "error" in result:
                failed.add(band)
                lines.append(f"# {self.corner.name} band {band} failed: {result['error']}")
                continue
            try:
                good.append(fit.band_fit(result))
            except fit.FitError as exc:
                failed.add(band)
                lines.append(f"# {self.corner.name} band {band} not fitted: {exc}")
        if not good:
            raise BenchError(f"no band of the VCO could be fitted at {self.corner.name}")
        return good, failed


def corner_fit(site, lines):
    good, failed = site.fits(lines)
    corner = site.corner
    bias = site.runner.bias_state
    pump = blocks.pump(corner, ICODE, bias)
    pfd = blocks.pfd(corner)
    near = min(good, key=lambda b: abs(b["fc"] - STEP_RATIO * FREF))
    chain = blocks.divider_chain(corner, near["fc"], 2 * near["ac"], near["cm"], STEP_RATIO // 2, bias)
    filters = blocks.loop_filter(corner)
    info = {"corner": corner.name, "temp": corner.temp, "vdd": corner.vdd}
    return fit.assemble(info, good, failed, pump, pfd, chain, filters)


def end_fit(site, corner_fitted, lines):
    """The corner's fit with the bands and the pump of another temperature; the filter is the corner's.

    None when no band works there.
    """
    try:
        good, failed = site.fits(lines)
    except BenchError as exc:
        lines.append(f"# {exc}")
        return None
    pump = blocks.pump(site.corner, ICODE, site.runner.bias_state)
    return dict(corner_fitted, temp=site.corner.temp, bands=good, icp_unit=pump["icp_unit"],
                icp_slope=pump["icp_slope"], failed_bands=sorted(failed))


def put(lines, name, value):
    lines.append(f"{name} = {value:.6g}")


def rows_two(lines, result, suffix, unreachable_key):
    """pm, bw_min and bw_max under their names, or only as partial figures when cases are missing."""
    missing = result.get(unreachable_key) or []
    names = {"pm_deg": f"pm{suffix}_deg", "bw_min_mhz": f"bw_min{suffix}_mhz", "bw_max_mhz": f"bw_max{suffix}_mhz"}
    for key, name in names.items():
        if key not in result:
            continue
        if missing:
            name = name.replace("_deg", "_partial_deg").replace("_mhz", "_partial_mhz")
        put(lines, name, result[key])
    for key in ("pm_case", "bw_min_case", "bw_max_case"):
        if key in result:
            lines.append(f"# {key[:-5]}{suffix}: {result[key]}")
    for item in missing:
        lines.append(f"# {suffix.strip('_') or 'corner'}: missing {item}")


def report_corner(lines, fitted):
    for b in fitted["bands"]:
        k = b["band"]
        put(lines, f"f_centre_b{k}_ghz", b["fc"] / 1e9)
        put(lines, f"kvco_b{k}_ghz_per_v", b["kv"] / 1e9)
        put(lines, f"q_b{k}", b["q"])
        put(lines, f"q_stop_b{k}", b["q_stop"])
    put(lines, "icp_ua", fitted["icp_unit"] * ICODE * 1e6)
    put(lines, "icp_slope_per_v", fitted["icp_slope"])
    put(lines, "pfd_delay_ps", fitted["pfd_delay"] * 1e12)
    put(lines, "pfd_reset_ps", fitted["pfd_reset"] * 1e12)
    put(lines, "div2_delay_ps", fitted["div2_delay"] * 1e12)
    put(lines, "counter_delay_ps", fitted["counter_delay"] * 1e12)
    for case in fitted["filters"]:
        lines.append(f"# filter {case['label']}: R1 {case['plus']['r1'] / 1e3:.3f} k, "
                     f"C1 {case['plus']['c1'] * 1e12:.3f} p, C2 {case['plus']['c2'] * 1e12:.4f} p")


def step_in_model(corner, fitted, chosen, lines):
    """The transistor loop bench's phase step, in the model, at N = 20 from the corner's own codes."""
    target = STEP_RATIO * FREF
    band = chosen.get(target)
    fits = {b["band"]: b for b in fitted["bands"]}
    if band is None or band not in fits:
        lines.append(f"# model phase step not run: no band fitted for {target / 1e9:g} GHz")
        return False
    control = loop.lock_control(fits[band], target)
    if control is None:
        lines.append(f"# model phase step not run: band {band} does not reach {target / 1e9:g} GHz")
        return False
    codes = (band, fits[band]["q"], STEP_RATIO // 2, ICODE)
    result = run.phase_step(corner, fitted, codes, control)
    figures = result["figures"]
    put(lines, "step_band", band)
    put(lines, "step_trim", fits[band]["q"])
    put(lines, "step_control_mv", control * 1e3)
    put(lines, "model_first_error_ps", figures["first"] * 1e12)
    put(lines, "model_overshoot_ps", figures["overshoot"] * 1e12)
    put(lines, "model_settle_ns", figures["settling"] * 1e9)
    put(lines, "model_settled_error_ps", figures["settled"] * 1e12)
    put(lines, "model_step_cycles", len(result["errors"]))
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--no-ends", action="store_true", help="leave out the temperature ends (design work)")
    args = parser.parse_args(argv)
    start = time.time()
    lines = []
    try:
        corner = setup(args)
        targets = [n * FREF for n in RATIOS]

        site = Site(corner)
        site.search(targets)
        sites = {}
        if not args.no_ends:
            guesses = {t: b for t, b in site.chosen.items() if b is not None}
            step = bands.band_step(site.working())
            for temp in ENDS:
                if math.isclose(temp, corner.temp):
                    sites[temp] = site
                else:
                    sites[temp] = Site(corner.at_temperature(temp))
                    sites[temp].near(targets, guesses, step)
            # a band chosen at one end is also measured at the other
            for temp, other in ((ENDS[0], ENDS[1]), (ENDS[1], ENDS[0])):
                sites[temp].ensure([b for b in sites[other].chosen.values() if b is not None])

        fitted = corner_fit(site, lines)
        chosen = site.chosen
        (corner.folder / "fit.json").write_text(json.dumps(fitted, indent=1, default=float))
        report_corner(lines, fitted)
        for target, band in sorted(chosen.items()):
            lines.append(f"# N = {round(target / FREF)}: band {band}")
        analysis = loop.corner_analysis(fitted)
        analysis["missing"] = [f"N = {n}: no band reaches it" for n in analysis["unreachable"]]
        rows_two(lines, analysis, "", "missing")

        if sites:
            cold, hot = (fitted if sites[t] is site else end_fit(sites[t], fitted, lines) for t in ENDS)
            for name, end in (("cold", cold), ("hot", hot)):
                if end is None:
                    continue
                put(lines, f"icp_{name}_ua", end["icp_unit"] * ICODE * 1e6)
                for b in end["bands"]:
                    put(lines, f"f_centre_b{b['band']}_{name}_ghz", b["fc"] / 1e9)
                    put(lines, f"kvco_b{b['band']}_{name}_ghz_per_v", b["kv"] / 1e9)
                    put(lines, f"q_b{b['band']}_{name}", b["q"])
            for suffix, cal_temp, cal, runs in (("_cold_cal_hot", ENDS[0], cold, hot),
                                                ("_hot_cal_cold", ENDS[1], hot, cold)):
                if cal is None or runs is None:
                    cross = {"lost": [f"N = {n}: no band works at one end" for n in RATIOS]}
                else:
                    choices = {round(t / FREF): b for t, b in sites[cal_temp].chosen.items()}
                    cross = loop.cross_temperature(cal, runs, choices)
                put(lines, f"lost{suffix}_cases", len(cross["lost"]))
                rows_two(lines, cross, suffix, "lost")
        else:
            lines.append("# temperature ends not run (--no-ends)")

        step_in_model(corner, fitted, chosen, lines)
        lines.append("# lock_us not measured: the calibration logic is not yet in the model (d_cosim)")
    except (BenchError, CornerError, bands.BandError, fit.FitError, loop.LoopError, compare.CompareError,
            run.ModelError, measure.MeasureError, ngspice.SimulationError, FileNotFoundError) as exc:
        print("\n".join(lines))
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    cost = corner.cost
    for name, (seconds, points) in sorted(cost.items.items()):
        lines.append(f"# cost {name}: {seconds:.1f} core-s, {points:.3g} device-timepoints")
    put(lines, "core_seconds", cost.seconds())
    put(lines, "device_timepoints", cost.device_timepoints())
    print("\n".join(lines))
    print(f"# model bench at {corner.name}: {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
