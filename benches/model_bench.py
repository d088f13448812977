#!/usr/bin/env python3
"""model command bench: the blocks at the corner, the fit, loop.py, lock from reset and the phase step.

Run it through signoff: signoff sim signoff/rungyro.toml model --corner tt
"""

import argparse
import json
import math
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bands, blocks, compare, fit, lock, loop, run, vco_adapter  # noqa: E402
from model.corner import Corner, CornerError  # noqa: E402
from rungyro import logic_codes, measure, ngspice  # noqa: E402

RATIOS = loop.RATIOS
FREF = loop.FREF
STEP_RATIO = 20
LOCK_RATIOS = RATIOS
PLOT_RATIO = 20
ICODE = logic_codes.ICODE
ENDS = (-40.0, 125.0)
CAUSES = {1: "the VCO does not toggle", 2: "no band reaches the target", 3: "lock was lost"}


class BenchError(RuntimeError):
    pass


class Site:
    """The VCO bands measured at one temperature of the corner, each band run once."""

    def __init__(self, corner):
        self.corner = corner
        self.vco = vco_adapter.Vco(corner)
        self.results = {}
        self.chosen = {}

    def centre(self, band):
        if band not in self.results:
            self.results[band] = vco_adapter.measure_band(self.vco, band)
        result = self.results[band]
        return None if "error" in result else result["f"][0.0] * 1e9

    def search(self, targets):
        """The band nearest each target, found by walking from band 8.

        The bands rise by construction (cascaded mirrors), so the bands that
        bracket a target are the only neighbours measured.
        """
        self.chosen, _ = bands.bands_in_use(targets, self.centre, neighbours=False)

    def near(self, targets, guesses, step):
        """Bands in use found near the corner's choices, one band either side at most."""
        self.chosen, _ = bands.bands_near(targets, self.centre, guesses, step, give_up=2)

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
            if result.get("note"):
                lines.append(f"# {self.corner.name} band {band}, small signal: {result['note']}")
            if result.get("start_note"):
                lines.append(f"# {self.corner.name} band {band}: {result['start_note']}")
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


class Account:
    """Core time of a stretch of the run, charged to one item of the corner's cost."""

    def __init__(self, corner, name):
        self.corner, self.name = corner, name

    def __enter__(self):
        self.before = ngspice.child_cpu_seconds()
        return self

    def __exit__(self, *exc):
        self.corner.cost.add(self.name, ngspice.child_cpu_seconds() - self.before)


def block_figures(corner):
    """Bias, pump, PFD and filter at the corner; they need no band, so they run before the VCO."""
    bias = blocks.bias_state(corner, "xbias")
    return {"bias": bias, "pump": blocks.pump(corner, ICODE, bias), "pfd": blocks.pfd(corner),
            "filters": blocks.loop_filter(corner)}


def corner_fit(site, lines, figures):
    good, failed = site.fits(lines)
    corner = site.corner
    near = min(good, key=lambda b: abs(b["fc"] - STEP_RATIO * FREF))
    chain = blocks.divider_chain(corner, near["fc"], 2 * near["ac"], near["cm"], STEP_RATIO // 2,
                                 figures["bias"])
    info = {"corner": corner.name, "temp": corner.temp, "vdd": corner.vdd}
    return fit.assemble(info, good, failed, figures["pump"], figures["pfd"], chain, figures["filters"])


def end_fit(site, corner_fitted, lines):
    """The corner's fit with the bands and the pump of another temperature; the filter is the corner's.

    None when no band works there.
    """
    try:
        good, failed = site.fits(lines)
    except BenchError as exc:
        lines.append(f"# {exc}")
        return None
    pump = blocks.pump(site.corner, ICODE, blocks.bias_state(site.corner, "xbias"))
    return dict(corner_fitted, temp=site.corner.temp, bands=good, icp_unit=pump["icp_unit"],
                icp_lock_unit=pump["icp_lock_unit"], icp_slope=pump["icp_slope"], failed_bands=sorted(failed))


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
    put(lines, "icp_lock_ua", fitted["icp_lock_unit"] * ICODE * 1e6)
    put(lines, "icp_slope_per_v", fitted["icp_slope"])
    put(lines, "pfd_delay_ps", fitted["pfd_delay"] * 1e12)
    put(lines, "pfd_reset_ps", fitted["pfd_reset"] * 1e12)
    put(lines, "pfd_wide_ps", fitted["wide_delay"] * 1e12)
    put(lines, "div2_delay_ps", fitted["div2_delay"] * 1e12)
    put(lines, "counter_delay_ps", fitted["counter_delay"] * 1e12)
    for case in [fitted["filter"]] + fitted["filters"]:
        lines.append(f"# filter {case['label']}: R1 {case['plus']['r1'] / 1e3:.3f} k, "
                     f"C1 {case['plus']['c1'] * 1e12:.3f} p, C2 {case['plus']['c2'] * 1e12:.4f} p")
    put(lines, "filter_bypass_ohms", fitted["filter"]["bypass_plus"])
    put(lines, "model_kick_mv", fitted["kick"] * 1e3)
    lines.append("# the model's kick gives " + ("the measured start after a restart at the calibrated code"
                                                if fitted["kick_from"] == "restart" else
                                                "the median of the measured starts at q = 31"))
    for b in fitted["bands"]:
        k = b["band"]
        if b.get("start_qc") is not None:
            put(lines, f"start_qc_b{k}_ns", b["start_qc"] * 1e9)
        if b.get("start_s") is not None:
            put(lines, f"start_q31_b{k}_ns", b["start_s"] * 1e9)
        for q, name in ((b["q"], f"model_start_qc_b{k}_ns"), (31, f"model_start_q31_b{k}_ns")):
            try:
                put(lines, name, model_start(fitted, b, q) * 1e9)
            except fit.FitError as exc:
                lines.append(f"# {name}: {exc}")


def ratio_choices(chosen):
    """{ratio: band} from a site's {target frequency: band}."""
    return {round(target / FREF): band for target, band in chosen.items()}


def temperature_figures(lines, fitted, analysis, corner_temp, ends, choices):
    """The figures across temperature.

    Each end with its own codes, the codes chosen at one end with the loop
    at the other, Icp x Kvco over temperature at the codes chosen at the
    corner, and the bandwidth spread over the corner and both ends. `ends`
    maps -40 and 125 C to their fits (None where no band works there, empty
    when the ends were not run), and `choices` maps the corner's own
    temperature and each end to the {ratio: band} chosen there.
    """
    spread_over = {f"{corner_temp:g} C": analysis}
    partial = bool(analysis["unreachable"]) or any(ends.get(t) is None for t in ENDS)
    for name, temp in zip(("cold", "hot"), ENDS):
        end = ends.get(temp)
        if end is None:
            continue
        own = loop.corner_analysis(end)
        own["missing"] = [f"N = {n}: no band reaches it" for n in own["unreachable"]]
        rows_two(lines, own, f"_{name}", "missing")
        spread_over[f"{temp:g} C"] = own
        partial = partial or bool(own["unreachable"])
        put(lines, f"icp_{name}_ua", end["icp_unit"] * ICODE * 1e6)
        put(lines, f"icp_lock_{name}_ua", end["icp_lock_unit"] * ICODE * 1e6)
        for b in end["bands"]:
            put(lines, f"f_centre_b{b['band']}_{name}_ghz", b["fc"] / 1e9)
            put(lines, f"kvco_b{b['band']}_{name}_ghz_per_v", b["kv"] / 1e9)
            put(lines, f"q_b{b['band']}_{name}", b["q"])

    for suffix, cal_temp, run_temp in (("_cold_cal_hot", ENDS[0], ENDS[1]), ("_hot_cal_cold", ENDS[1], ENDS[0])):
        cal, runs = ends.get(cal_temp), ends.get(run_temp)
        if cal is None or runs is None:
            cross = {"lost": [f"N = {n}: no fit at one end" for n in RATIOS]}
        else:
            cross = loop.cross_temperature(cal, runs, choices.get(cal_temp))
        put(lines, f"lost{suffix}_cases", len(cross["lost"]))
        rows_two(lines, cross, suffix, "lost")

    # Icp x Kvco at the corner's codes, at its own temperature and both ends
    runs = {t: end for t, end in ends.items() if end is not None}
    runs[corner_temp] = fitted
    if len(runs) < 2:
        lines.append("# loop_gain_temp: no temperature end to compare with")
    else:
        try:
            gain = loop.loop_gain_temperature(fitted, runs, choices.get(corner_temp))
        except loop.LoopError as exc:
            lines.append(f"# loop_gain_temp: {exc}")
        else:
            for row in gain["rows"]:
                values = ", ".join(f"{g * 1e-3:.1f} at {t:g} C" for t, g in sorted(row["gains"].items()))
                lines.append(f"# loop gain N = {row['ratio']}, band {row['band']}: Icp x Kvco {values} "
                             f"uA GHz/V, {row['spread']:.3f} : 1")
            notes = gain["notes"] + [f"no fit at {t:g} C" for t in ENDS if t not in runs]
            for note in notes:
                lines.append(f"# loop gain: {note}")
            put(lines, "loop_gain_temp_partial_ratio" if notes else "loop_gain_temp_ratio", gain["ratio"])
            lines.append(f"# loop_gain_temp: {gain['case']}")

    spread = loop.bandwidth_spread(spread_over)
    put(lines, "bw_spread_partial" if partial else "bw_spread", spread["spread"])
    lines.append(f"# bw_spread least: {spread['bw_min_case']}")
    lines.append(f"# bw_spread most: {spread['bw_max_case']}")


def model_start(fitted, band, q):
    """The model's start at trim q from its kick: en to 90 % of its steady swing (s)."""
    return fit.start_time(fitted["kick"], fit.growth_at(band, q), fit.swing_at(band, q))


def describe(outcome):
    """A failed lock run in words."""
    if outcome["cal_fail"]:
        cause = outcome["cause"]
        words = CAUSES.get(cause, f"the watchdog of step {cause - 8} expired" if 9 <= cause <= 15 else "cause unknown")
        return (f"cal_fail {outcome['fail_time'] * 1e6:.3f} us after reset release, cause {cause} ({words}), "
                f"left at band {outcome['band']}, trim {outcome['trim']}")
    return f"neither lock nor cal_fail {lock.LIMIT * 1e6:g} us after reset release"


def lock_in_model(corner, fitted, lines):
    """Lock from reset release at each of LOCK_RATIOS, with the logic in the model; the N = 20 plot."""
    locked, failed = {}, []
    for ratio in LOCK_RATIOS:
        result = lock.lock_run(corner, fitted, ratio)
        outcome = result["outcome"]
        put(lines, f"cal_fail_n{ratio}", outcome["cal_fail"])
        put(lines, f"band_n{ratio}", outcome["band"])
        put(lines, f"trim_n{ratio}", outcome["trim"])
        put(lines, f"icode_n{ratio}", outcome["icode"])
        lines.append(f"# lock run N = {ratio}: {outcome['timepoints']:.3g} time points, "
                     f"{outcome['core_seconds']:.1f} core-s")
        if outcome["lock_time"] is not None:
            locked[ratio] = outcome["lock_time"]
            put(lines, f"lock_us_n{ratio}", outcome["lock_time"] * 1e6)
            if outcome["m"] != ratio // 2:
                raise BenchError(f"N = {ratio} locked with m = {outcome['m']}: the RATIO write was lost")
        else:
            lines.append(f"# lock at N = {ratio} failed: {describe(outcome)}")
        if outcome["cal_fail"]:
            failed.append(ratio)
        if ratio == PLOT_RATIO:
            try:
                lock.plot(corner.report_folder / f"lock_n{ratio}.png", result["codes"],
                          f"Model, lock from reset at {corner.name}, N = {ratio}")
            except ImportError as exc:
                lines.append(f"# lock plot not written: {exc}")
    put(lines, "cal_fail", len(failed))
    if locked:
        worst = max(locked, key=lambda r: (locked[r], r))
        name = "lock_us" if len(locked) == len(LOCK_RATIOS) else "lock_partial_us"
        put(lines, name, locked[worst] * 1e6)
        lines.append(f"# {name}: N = {worst}")


def close(sites):
    for site in sites:
        site.vco.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-ends", action="store_true", help="leave out the temperature ends (design work)")
    args = parser.parse_args(argv)
    start = time.time()
    lines = []
    opened = []
    try:
        corner = Corner.from_signoff("model")
        targets = [n * FREF for n in RATIOS]

        figures = block_figures(corner)
        site = Site(corner)
        opened.append(site)
        with Account(corner, "vco"):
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
                    opened.append(sites[temp])

            # each case needs both ends, so an end with no working band leaves neither analysed
            with Account(corner, "vco ends"):
                for temp in ENDS:
                    if sites[temp] is not site:
                        sites[temp].near(targets, guesses, step)
            dead = [temp for temp in ENDS if not sites[temp].working()]
            for temp in dead:
                for band, result in sorted(sites[temp].results.items()):
                    lines.append(f"# {sites[temp].corner.name} band {band} failed: {result['error']}")
                lines.append(f"# no band works at {temp:g} C, so neither end is analysed")
            if dead:
                sites = {}
            else:
                # a band chosen at one end is also measured at the other
                with Account(corner, "vco ends"):
                    for temp, other in ((ENDS[0], ENDS[1]), (ENDS[1], ENDS[0])):
                        sites[temp].ensure([b for b in sites[other].chosen.values() if b is not None])
        # the VCO sessions stay open across the walks, so their core time counts as they close
        with Account(corner, "vco sessions"):
            close(opened)

        fitted = corner_fit(site, lines, figures)
        chosen = site.chosen
        (corner.folder / "fit.json").write_text(json.dumps(fitted, indent=1, default=float))
        report_corner(lines, fitted)
        for target, band in sorted(chosen.items()):
            lines.append(f"# N = {round(target / FREF)}: band {band}")
        analysis = loop.corner_analysis(fitted)
        analysis["missing"] = [f"N = {n}: no band reaches it" for n in analysis["unreachable"]]
        rows_two(lines, analysis, "", "missing")
        # the design review's DR-6 case: the highest loop gain, at N = 16
        nominal = [row["pm_deg"] for row in analysis["rows"] if row["ratio"] == 16]
        if nominal:
            put(lines, "pm_n16_deg", min(nominal))

        ends = {}
        if sites:
            ends = {t: fitted if sites[t] is site else end_fit(sites[t], fitted, lines) for t in ENDS}
            for name, temp in zip(("cold", "hot"), ENDS):
                if ends[temp] is not None:
                    (corner.folder / f"fit_{name}.json").write_text(json.dumps(ends[temp], indent=1, default=float))
        elif args.no_ends:
            lines.append("# temperature ends not run (--no-ends)")
        choices = {temp: ratio_choices(end_site.chosen) for temp, end_site in sites.items()}
        choices[corner.temp] = ratio_choices(chosen)
        temperature_figures(lines, fitted, analysis, corner.temp, ends, choices)

        lock_in_model(corner, fitted, lines)
        for one in opened:
            corner.cost.add("vco", 0.0, one.vco.bench.timepoints)
    except (BenchError, CornerError, bands.BandError, fit.FitError, loop.LoopError, compare.CompareError,
            run.ModelError, lock.LockError, measure.MeasureError, ngspice.SimulationError, FileNotFoundError) as exc:
        close(opened)
        print("\n".join(lines))
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    cost = corner.cost
    own = resource.getrusage(resource.RUSAGE_SELF)
    cost.add("bench itself", own.ru_utime + own.ru_stime)
    for name, (seconds, points) in sorted(cost.items.items()):
        lines.append(f"# cost {name}: {seconds:.1f} core-s, {points:.3g} device-timepoints")
    put(lines, "core_seconds", cost.seconds())
    put(lines, "device_timepoints", cost.device_timepoints())
    print("\n".join(lines))
    print(f"# model bench at {corner.name}: {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
