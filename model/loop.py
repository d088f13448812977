"""Loop gain of rungyro from the fitted block figures: phase margin and closed-loop bandwidth.

    python3 -m model.loop FIT.json                      margin and bandwidth of one fit
    python3 -m model.loop --spread FIT.json ...         bandwidth spread over several fits
    python3 -m model.loop --pushing GHZ_PER_V FIT.json  supply ripple and noise the IP tolerates

The loop gain is T(s) = (Icp/2 pi) (Zp + Zn) (2 pi Kvco / s) / N, times the
sampling delay exp(-s Tref/2) and the V-to-I pole where the fit gives one.
Each side of the filter carries Icp and the control is vcp - vcn.
"""

import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass

import numpy as np

CONTROL_LIMIT = 0.12
RATIOS = (16, 18, 20, 22, 24)
FREF = 250e6
SPUR_DBC = -32.0
JITTER = 1e-12
JITTER_BAND = (10e3, 100e6)


class LoopError(ValueError):
    pass


def _positive(name, value):
    if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value) or value <= 0:
        raise LoopError(f"{name} must be a positive number, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Side:
    """One side of the loop filter: R1 in series with C1, C2 across, to vss."""

    r1: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("r1", "c1", "c2"):
            _positive(name, getattr(self, name))

    def impedance(self, s):
        return 1.0 / (s * self.c2 + 1.0 / (self.r1 + 1.0 / (s * self.c1)))


@dataclass(frozen=True)
class Filter:
    """Both sides of the filter at one point of the R and C spread."""

    plus: Side
    minus: Side
    label: str = ""

    def impedance(self, s):
        return self.plus.impedance(s) + self.minus.impedance(s)


@dataclass(frozen=True)
class LockPoint:
    band: int
    ratio: int
    control: float
    kvco: float
    icp: float
    label: str = ""

    def __post_init__(self):
        _positive("kvco", self.kvco)
        _positive("icp", self.icp)
        if not isinstance(self.ratio, (int, np.integer)) or self.ratio <= 0:
            raise LoopError(f"ratio must be a positive integer, not {self.ratio!r}")


def open_loop(f, point, loop_filter, tref=1 / FREF, pole_hz=None):
    """T(j 2 pi f) for an array of frequencies (Hz)."""
    f = np.asarray(f, dtype=float)
    s = 2j * math.pi * f
    gain = point.icp / (2 * math.pi) * loop_filter.impedance(s) * 2 * math.pi * point.kvco / s / point.ratio
    gain = gain * np.exp(-s * tref / 2)
    if pole_hz is not None:
        gain = gain / (1 + s / (2 * math.pi * _positive("pole_hz", pole_hz)))
    return gain


def _phase_deg(f, point, loop_filter, tref, pole_hz):
    """Phase of T in degrees, unwrapped by parts: the filter, two integrators, delay and pole."""
    s = 2j * math.pi * f
    phase = math.degrees(np.angle(loop_filter.impedance(s))) - 90.0 - math.degrees(math.pi * f * tref)
    if pole_hz is not None:
        phase -= math.degrees(math.atan(f / pole_hz))
    return phase


def crossover(point, loop_filter, tref=1 / FREF, pole_hz=None, low=1e3, high=1e11):
    """Frequency where |T| = 1; |T| falls monotonically with f for this loop."""
    def excess(f):
        return math.log(abs(open_loop(f, point, loop_filter, tref, pole_hz)))

    if not excess(low) > 0 > excess(high):
        raise LoopError(f"|T| does not cross 1 between {low:g} and {high:g} Hz")
    for _ in range(200):
        mid = math.sqrt(low * high)
        if excess(mid) > 0:
            low = mid
        else:
            high = mid
        if high / low < 1 + 1e-10:
            break
    return math.sqrt(low * high)


def phase_margin(point, loop_filter, tref=1 / FREF, pole_hz=None):
    """(phase margin in degrees, crossover in Hz)."""
    fc = crossover(point, loop_filter, tref, pole_hz)
    return 180.0 + _phase_deg(fc, point, loop_filter, tref, pole_hz), fc


def bandwidth(point, loop_filter, tref=1 / FREF, pole_hz=None):
    """Closed-loop -3 dB frequency of T / (1 + T), above any peaking."""
    fc = crossover(point, loop_filter, tref, pole_hz)
    grid = np.logspace(math.log10(fc / 100), math.log10(fc * 1e3), 2001)
    t = open_loop(grid, point, loop_filter, tref, pole_hz)
    below = np.nonzero(np.abs(t / (1 + t)) < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("no -3 dB point of the closed loop near the crossover")
    low, high = grid[below[0] - 1], grid[below[0]]

    def gain(f):
        value = open_loop(f, point, loop_filter, tref, pole_hz)
        return abs(value / (1 + value))

    for _ in range(100):
        mid = math.sqrt(low * high)
        if gain(mid) >= 1 / math.sqrt(2):
            low = mid
        else:
            high = mid
    return math.sqrt(low * high)


def band_slope(band_fit, control):
    """Slope of the band's f(v) = fc + kv v + kc v^2 at `control` (Hz/V)."""
    return float(band_fit["kv"]) + 2 * float(band_fit["kc"]) * control


def lock_control(band_fit, target, limit=CONTROL_LIMIT):
    """Control where the fitted f(v) = fc + kv v + kc v^2 meets target, or None outside +-limit."""
    fc, kv, kc = (float(band_fit[k]) for k in ("fc", "kv", "kc"))
    for value in (fc, kv, kc, target):
        if not math.isfinite(value):
            raise LoopError(f"band {band_fit.get('band')}: fitted f(v) is not finite")
    if abs(kc) * limit < 1e-9 * abs(kv):
        roots = [(target - fc) / kv] if kv else []
    else:
        disc = kv * kv - 4 * kc * (fc - target)
        if disc < 0:
            return None
        roots = [(-kv + sign * math.sqrt(disc)) / (2 * kc) for sign in (1, -1)]
    inside = [v for v in roots if abs(v) <= limit]
    return min(inside, key=abs) if inside else None


def lock_points(bands, icp_table, icp_unit, icp_slope=0.0, ratios=RATIOS, fref=FREF, limit=CONTROL_LIMIT):
    """Every band and ratio where the band's fitted range reaches N x fref.

    `bands` is a list of dicts with band, fc, kv, kc (Hz, Hz/V, Hz/V^2).
    Returns (points, unreachable ratios). Kvco is the slope of f(v) at the
    lock control and Icp is icode x unit x (1 + slope v) there.
    """
    _positive("icp_unit", icp_unit)
    points, unreachable = [], []
    for ratio in ratios:
        target = ratio * fref
        found = False
        for fit in bands:
            control = lock_control(fit, target, limit)
            if control is None:
                continue
            band = int(fit["band"])
            kvco = band_slope(fit, control)
            if kvco <= 0:
                raise LoopError(f"band {band}: f falls with the control at {control:+.3f} V")
            icode = icp_table[band]
            if not 1 <= icode <= 15:
                raise LoopError(f"band {band}: icode {icode} is outside 1 to 15")
            icp = icode * icp_unit * (1 + icp_slope * control)
            points.append(LockPoint(band, ratio, control, kvco, icp, f"band {band}, N = {ratio}"))
            found = True
        if not found:
            unreachable.append(ratio)
    return points, unreachable


def analyse(points, filters, tref=1 / FREF, pole_hz=None):
    """Margin and bandwidth of every lock point with every filter; the worst cases.

    Returns a dict with pm_deg, bw_min_mhz and bw_max_mhz, the case of each
    (its label), and the rows of every case.
    """
    if not points:
        raise LoopError("no lock point to analyse")
    if not filters:
        raise LoopError("no filter to analyse")
    rows = []
    for point, loop_filter in itertools.product(points, filters):
        pm, fc = phase_margin(point, loop_filter, tref, pole_hz)
        bw = bandwidth(point, loop_filter, tref, pole_hz)
        rows.append({"case": f"{point.label}, {loop_filter.label}".strip(", "), "band": point.band,
                     "ratio": point.ratio, "control": point.control, "kvco": point.kvco, "icp": point.icp,
                     "pm_deg": pm, "fc_mhz": fc / 1e6, "bw_mhz": bw / 1e6})
    least_pm = min(rows, key=lambda r: r["pm_deg"])
    least_bw = min(rows, key=lambda r: r["bw_mhz"])
    most_bw = max(rows, key=lambda r: r["bw_mhz"])
    return {"pm_deg": least_pm["pm_deg"], "pm_case": least_pm["case"],
            "bw_min_mhz": least_bw["bw_mhz"], "bw_min_case": least_bw["case"],
            "bw_max_mhz": most_bw["bw_mhz"], "bw_max_case": most_bw["case"], "rows": rows}


def filters_from(fit):
    """Filter cases from the fit's 'filters' list of {label, plus: {r1, c1, c2}, minus: {...}}."""
    try:
        return [Filter(Side(**case["plus"]), Side(**case["minus"]), case["label"]) for case in fit["filters"]]
    except (KeyError, TypeError) as exc:
        raise LoopError(f"garbled filter cases: {exc}") from exc


def corner_analysis(fit, ratios=RATIOS):
    """Rows 2 at the corner from one fit dict (see model/fit.py).

    Icp is the pump's gain at the smallest phase errors (icp_lock_unit),
    since the loop in lock works within a few ps of zero error.
    """
    try:
        bands, table = fit["bands"], fit["icp_table"]
        unit, slope = fit["icp_lock_unit"], fit.get("icp_slope", 0.0)
    except (KeyError, TypeError) as exc:
        raise LoopError(f"the fit lacks {exc}") from exc
    points, unreachable = lock_points(bands, table, unit, slope, ratios)
    result = analyse(points, filters_from(fit), pole_hz=fit.get("pole_hz"))
    result["unreachable"] = unreachable
    return result


def nearest_band(bands, target):
    """The band calibration settles on: its calibrated centre lies nearest the target."""
    if not bands:
        return None
    return int(min(bands, key=lambda b: (abs(float(b["fc"]) - target), int(b["band"])))["band"])


def held_band(cal_band, there):
    """A band's fit at another temperature with the trim calibration chose: f(v) moved by fq a code."""
    try:
        shift = float(there["fq"]) * (int(cal_band["q"]) - int(there["q"]))
        return dict(there, fc=float(there["fc"]) + shift)
    except (KeyError, TypeError, ValueError) as exc:
        raise LoopError(f"band {cal_band.get('band')}: garbled band fit ({exc!r})") from exc


def cross_temperature(cal, run, choices=None, ratios=RATIOS):
    """Codes chosen at the calibration end, loop analysed at the running end.

    `cal` and `run` are fits of the same corner at the two temperatures, and
    `choices` maps each ratio to the band calibration chose at the `cal`
    end (by default the band whose centre lies nearest N x fref). That band
    keeps its trim from `cal`; its f(v) at `run` is shifted by the fitted
    change per trim code. Returns the analysis, with 'lost' listing the
    cases that leave the control range or stop the tank at the running end.
    """
    try:
        cal_by_band = {int(b["band"]): b for b in cal["bands"]}
        run_by_band = {int(b["band"]): b for b in run["bands"]}
        table, unit, slope = run["icp_table"], run["icp_lock_unit"], run.get("icp_slope", 0.0)
    except (KeyError, TypeError) as exc:
        raise LoopError(f"the fit lacks {exc}") from exc
    if choices is None:
        choices = {ratio: nearest_band(cal["bands"], ratio * FREF) for ratio in ratios}
    points, lost = [], []
    for ratio in ratios:
        band = choices.get(ratio)
        if band is None or band not in cal_by_band:
            lost.append(f"N = {ratio}: no band chosen at the calibration end")
            continue
        fit, there = cal_by_band[band], run_by_band.get(band)
        if there is None:
            lost.append(f"band {band}, N = {ratio}: not measured at the running end")
            continue
        if int(fit["q"]) <= int(there["q_stop"]):
            lost.append(f"band {band}, N = {ratio}: trim {fit['q']} at or below q_stop {there['q_stop']}")
            continue
        found, _ = lock_points([held_band(fit, there)], table, unit, slope, (ratio,))
        if not found:
            lost.append(f"band {band}, N = {ratio}: outside the control range")
            continue
        points.extend(found)
    result = analyse(points, filters_from(run), pole_hz=run.get("pole_hz")) if points else {}
    result["lost"] = lost
    return result


def nearest_control(band_fit, target, limit=CONTROL_LIMIT):
    """(control, locked): the lock control, or where within +-limit the fitted f(v) comes nearest the target.

    A loop whose target lies beyond the band's range runs its control to
    that end of the range (or to the top of the parabola), so that is where
    its gain is read when it cannot lock.
    """
    control = lock_control(band_fit, target, limit)
    if control is not None:
        return control, True
    fc, kv, kc = (float(band_fit[k]) for k in ("fc", "kv", "kc"))
    candidates = [-limit, limit]
    if kc and abs(kv / (2 * kc)) < limit:
        candidates.append(-kv / (2 * kc))
    return min(candidates, key=lambda v: (abs(fc + kv * v + kc * v * v - target), v)), False


def loop_gain_temperature(cal, runs, choices=None, ratios=RATIOS, fref=FREF, limit=CONTROL_LIMIT):
    """Spread of Icp x Kvco over temperature with the codes calibration chose held.

    `cal` is the fit where calibration was made and `runs` maps each
    temperature (C) to the fit there, the calibration's own included.
    `choices` maps each ratio to the band chosen at `cal` (by default the
    band whose centre lies nearest N x fref). The band keeps its trim, so at
    each temperature its f(v) moves by fq a code (held_band). Kvco is the
    slope of f(v) at the lock control and Icp is icp_lock_unit x icode x
    (1 + icp_slope v) there, as in the loop analysis. For each ratio the
    figure is the largest product over the smallest, and the result is the
    worst ratio.

    Where the lock control leaves +-limit the product is read at the
    nearest point of the range (nearest_control), and a band that is not
    measured or whose trim stops the tank leaves that temperature out. Both
    mark the result partial and are listed in 'notes'.
    """
    if len(runs) < 2:
        raise LoopError("the loop gain over temperature needs fits at two temperatures at least")
    try:
        cal_by_band = {int(b["band"]): b for b in cal["bands"]}
        tables = {}
        for temp, fit in runs.items():
            tables[temp] = ({int(b["band"]): b for b in fit["bands"]}, fit["icp_table"],
                            _positive("icp_lock_unit", fit["icp_lock_unit"]), float(fit.get("icp_slope", 0.0)))
    except (KeyError, TypeError, ValueError) as exc:
        raise LoopError(f"garbled fit: {exc!r}") from exc
    if choices is None:
        choices = {ratio: nearest_band(cal["bands"], ratio * fref) for ratio in ratios}
    rows, notes = [], []
    for ratio in ratios:
        band = choices.get(ratio)
        if band is None or band not in cal_by_band:
            notes.append(f"N = {ratio}: no band chosen at calibration")
            continue
        chosen = cal_by_band[band]
        gains = {}
        for temp in sorted(runs):
            by_band, table, unit, slope = tables[temp]
            there = by_band.get(band)
            if there is None:
                notes.append(f"band {band}, N = {ratio}: not measured at {temp:g} C")
                continue
            if int(chosen["q"]) <= int(there["q_stop"]):
                notes.append(f"band {band}, N = {ratio}: trim {chosen['q']} stops the tank at {temp:g} C")
                continue
            moved = held_band(chosen, there)
            control, locked = nearest_control(moved, ratio * fref, limit)
            if not locked:
                notes.append(f"band {band}, N = {ratio}: no lock at {temp:g} C, read at {control * 1e3:+.0f} mV")
            kvco = band_slope(moved, control)
            icp = table[band] * unit * (1 + slope * control)
            if not (kvco > 0 and icp > 0):
                raise LoopError(f"band {band}, N = {ratio} at {temp:g} C: Kvco {kvco:g} Hz/V, Icp {icp:g} A")
            gains[temp] = icp * kvco
        if len(gains) < 2:
            notes.append(f"N = {ratio}: fewer than two temperatures to compare")
            continue
        rows.append({"ratio": ratio, "band": band, "gains": gains,
                     "spread": max(gains.values()) / min(gains.values())})
    if not rows:
        raise LoopError("no ratio has its loop gain at two temperatures: " + "; ".join(notes))
    worst = max(rows, key=lambda r: (r["spread"], -r["ratio"]))
    return {"ratio": worst["spread"], "case": f"band {worst['band']}, N = {worst['ratio']}", "rows": rows,
            "notes": notes, "partial": bool(notes)}


def bandwidth_spread(results):
    """Largest bandwidth over the least over several analyses ({label: corner_analysis result})."""
    if not results:
        raise LoopError("no analysis to take the bandwidth spread of")
    try:
        least = min(results, key=lambda k: (results[k]["bw_min_mhz"], k))
        most = max(results, key=lambda k: (results[k]["bw_max_mhz"], k))
        low = _positive("bw_min_mhz", results[least]["bw_min_mhz"])
        high = _positive("bw_max_mhz", results[most]["bw_max_mhz"])
        low_case, high_case = results[least].get("bw_min_case", ""), results[most].get("bw_max_case", "")
    except (KeyError, TypeError) as exc:
        raise LoopError(f"garbled analysis: {exc!r}") from exc
    return {"spread": high / low, "bw_min_mhz": low, "bw_max_mhz": high,
            "bw_min_case": f"{least}: {low_case}", "bw_max_case": f"{most}: {high_case}"}


def error_transfer(f, point, loop_filter, tref=1 / FREF, pole_hz=None):
    """1 - H = 1 / (1 + T): what reaches the output of a disturbance at the VCO."""
    return 1 / (1 + open_loop(f, point, loop_filter, tref, pole_hz))


def supply_tolerance(points, filters, pushing, spur_dbc=SPUR_DBC, ripple_hz=FREF, jitter=JITTER,
                     band=JITTER_BAND, fref=FREF, tref=1 / FREF, pole_hz=None, samples=4001):
    """Estimates of the supply ripple and the white supply noise the IP tolerates, from its pushing (Hz/V).

    Both are estimates from a linear model: the supply moves the VCO's
    frequency by pushing x v, and the loop passes the resulting phase to
    the output through 1 - H, at the lock points and filter cases given.

    Ripple: a tone of amplitude A at ripple_hz, well above the loop
    bandwidth, is narrow-band FM with index beta = pushing A |1 - H| /
    ripple_hz, so each sideband at clk_out lies beta / 2 below the carrier.
    A = 2 x 10^(spur_dbc / 20) x ripple_hz / (pushing |1 - H|). At the
    reference frequency the sampled loop is only roughly continuous, but
    |T| is far below 1 there, so 1 - H is close to 1 whatever its phase.

    Noise: white supply noise of one-sided density e (V/sqrt(Hz)) gives
    phase noise (pushing e / f)^2 |1 - H|^2 rad^2/Hz, and its integral over
    `band` divided by (2 pi N fref)^2 is the jitter variance at the output.
    e is the density that makes the rms jitter equal `jitter`.

    Returns the least ripple (V) and the least density (V/sqrt(Hz)) over
    every point and filter, with their cases.
    """
    pushing = _positive("pushing", pushing)
    if not points or not filters:
        raise LoopError("no lock point or filter for the supply estimate")
    low, high = (_positive("band", edge) for edge in band)
    if not low < high:
        raise LoopError(f"the jitter band {low:g} to {high:g} Hz is empty")
    grid = np.logspace(math.log10(low), math.log10(high), samples)
    cases = []
    for point, loop_filter in itertools.product(points, filters):
        reach = abs(error_transfer(_positive("ripple_hz", ripple_hz), point, loop_filter, tref, pole_hz))
        ripple = 2 * 10 ** (spur_dbc / 20) * ripple_hz / (pushing * reach)
        weight = np.abs(error_transfer(grid, point, loop_filter, tref, pole_hz)) ** 2 / grid ** 2
        integral = float(np.trapezoid(weight * grid, np.log(grid)))
        density = 2 * math.pi * point.ratio * fref * jitter / (pushing * math.sqrt(integral))
        cases.append({"case": f"{point.label}, {loop_filter.label}".strip(", "), "ripple": ripple,
                      "density": density})
    least_ripple = min(cases, key=lambda c: c["ripple"])
    least_density = min(cases, key=lambda c: c["density"])
    return {"ripple_v": least_ripple["ripple"], "ripple_case": least_ripple["case"],
            "noise_v_per_rthz": least_density["density"], "noise_case": least_density["case"], "rows": cases}


def load_fit(path):
    with open(path) as handle:
        return json.load(handle)


def spread_main(paths):
    results, missing = {}, []
    for path in paths:
        result = corner_analysis(load_fit(path))
        results[path] = result
        missing += [f"{path}: no band reaches N = {n}" for n in result["unreachable"]]
        print(f"# {path}: bw {result['bw_min_mhz']:.2f} to {result['bw_max_mhz']:.2f} MHz")
    found = bandwidth_spread(results)
    print(f"# least: {found['bw_min_case']}")
    print(f"# most: {found['bw_max_case']}")
    for line in missing:
        print(f"# {line}")
    print(f"bw_spread{'_partial' if missing else ''} = {found['spread']:.4g}")
    return 1 if missing else 0


def supply_main(path, pushing_ghz_per_v):
    fit = load_fit(path)
    try:
        bands, table = fit["bands"], fit["icp_table"]
        unit, slope = fit["icp_lock_unit"], fit.get("icp_slope", 0.0)
    except (KeyError, TypeError) as exc:
        raise LoopError(f"the fit lacks {exc}") from exc
    points, unreachable = lock_points(bands, table, unit, slope)
    found = supply_tolerance(points, filters_from(fit), pushing_ghz_per_v * 1e9, pole_hz=fit.get("pole_hz"))
    print(f"# estimates at {pushing_ghz_per_v:g} GHz/V of pushing, over every lock point and filter case")
    print(f"# ripple for {SPUR_DBC:g} dBc at {FREF / 1e6:g} MHz: {found['ripple_case']}")
    print(f"# noise for {JITTER * 1e12:g} ps rms, {JITTER_BAND[0] / 1e3:g} kHz to {JITTER_BAND[1] / 1e6:g} MHz: "
          f"{found['noise_case']}")
    suffix = "_partial" if unreachable else ""
    if unreachable:
        print(f"# no band reaches N = {', '.join(map(str, unreachable))}")
    print(f"supply_ripple{suffix}_mv = {found['ripple_v'] * 1e3:.4g}")
    print(f"supply_noise{suffix}_nv_per_rthz = {found['noise_v_per_rthz'] * 1e9:.4g}")
    return 1 if unreachable else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin and bandwidth from a fit")
    parser.add_argument("fit", nargs="+", help="JSON written by model/fit.py")
    parser.add_argument("--spread", action="store_true", help="bandwidth spread over every fit given")
    parser.add_argument("--pushing", type=float, metavar="GHZ_PER_V",
                        help="supply ripple and noise the IP tolerates at this supply pushing")
    args = parser.parse_args(argv)
    if not args.spread and len(args.fit) > 1:
        parser.error("several fits need --spread")
    try:
        if args.spread:
            return spread_main(args.fit)
        if args.pushing is not None:
            return supply_main(args.fit[0], args.pushing)
        result = corner_analysis(load_fit(args.fit[0]))
    except (OSError, ValueError) as exc:
        print(f"loop.py: {exc}", file=sys.stderr)
        return 1
    for row in result["rows"]:
        print(f"# {row['case']}: pm {row['pm_deg']:.1f} deg, bw {row['bw_mhz']:.2f} MHz, "
              f"Kvco {row['kvco'] / 1e9:.3f} GHz/V, Icp {row['icp'] * 1e6:.2f} uA")
    for name in ("pm_deg", "bw_min_mhz", "bw_max_mhz"):
        print(f"{name} = {result[name]:.4g}")
    if result["unreachable"]:
        print(f"# no band reaches N = {', '.join(map(str, result['unreachable']))}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
