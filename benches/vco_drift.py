"""Runs at the codes found at 25 C: temperature ends and supply moves."""

from rungyro import ngspice
from rungyro.vco_figures import (FigureError, fine_range_budget, nearest_bands, neighbours, pushing, pushing_ratio,
                                 spread_ratio, temperature_drift_pct, temperature_span_pct, trap_corrected, worst)

from vco_checks import rest_point, small_signal_band
from vco_modes import Q_MAX
from vco_session import (BANDS, CONTROL, ENABLE_AT, HOLD, MARGIN, PUSH_VOLTS, Q31_RUN, SETTLE_MAX, SETTLE_SPREAD,
                         WINDOW, BenchError, Run, cpu_seconds, read_temp, step_for, window_for)
from vco_waves import centre_slope, spread, tone

TARGETS = (4.0e9, 4.5e9, 5.0e9, 5.5e9, 6.0e9)
CALIBRATION_TEMP = 25
TEMPERATURES = (-40, 25, 125)
# f has settled once two windows agree this closely; the supply figures take
# differences of about 1 % and so need the tighter one
CODE_AGREE = 5e-4
SUPPLY_AGREE = 2e-4
PASSES = 3
# A session keeps one time step, so it is set for the highest f the session
# can meet over the estimated centres: the top of the control, a band map
# scaled from another temperature, and away from 25 C up to a third more.
# Each band's read window holds four cycles at the least f it can meet.
CODE_RANGE = (0.85, 1.3)
DRIFT_RANGE = (0.85, 1.45)
SUPPLY_RANGE = (0.85, 1.3)


def settled(run, window, agree):
    """Advance a window at a time until f agrees with the window before within `agree` and the swing is steady.

    Returns f, peak-to-peak and the time it took.
    """
    begin, previous = run.now, None
    while True:
        run.advance(run.now + window)
        t, vd, _, _ = run.wave()
        f, amp = tone(t, vd, run.now - window, run.now)
        steady = spread(t, vd, run.now - window, run.now) <= SETTLE_SPREAD
        if steady and previous is not None and abs(f / previous - 1) <= agree:
            return f, amp, run.now - begin
        if run.now - begin >= SETTLE_MAX:
            raise BenchError(f"f did not settle within {SETTLE_MAX * 1e9:g} ns")
        previous = f


def code_session(bench, plan, span, tag, agree=CODE_AGREE):
    """f at several codes in one transient, the codes switched while the tank runs.

    `plan` lists (band, q, reads, estimated centre in Hz). Each entry gives
    f at the centre of the control once it has settled; "control" in reads
    adds f at both ends of CONTROL, and "supply" adds f with the VCO and its
    loads back at the nominal supply while the bias block stays at the
    bench's own. The first band starts from its en-low operating point at
    q = 31, as in band_transient. `span` gives the least and the largest f
    that a band can meet as shares of its estimate.
    """
    step = step_for(span[1] * max(entry[3] for entry in plan))
    longest = window_for(span[0] * min(entry[3] for entry in plan)) + HOLD
    length = ENABLE_AT + Q31_RUN + len(plan) * (2 * SETTLE_MAX + 2 * longest)
    result = {"step": step, "bands": {}}
    try:
        with Run(bench, tag, plan[0][0], q=Q_MAX, enable=False, transient=True, length=length) as run:
            run.step = step
            try:
                run.advance(ENABLE_AT)
                run.set_enable(True)
                run.advance(ENABLE_AT + Q31_RUN)
                for band, q, reads, estimate in plan:
                    window = window_for(span[0] * estimate)
                    hold = window + (HOLD - WINDOW)
                    if band != run.band:
                        run.set_band(band)
                    run.set_trim(q)
                    f, amp, took = settled(run, window, agree)
                    out = {"f": {0.0: f}, "amp": amp, "settle_ns": took * 1e9}
                    if "control" in reads:
                        for vdiff in CONTROL[1:]:
                            run.set_control(vdiff)
                            run.advance(run.now + hold)
                            t, vd, _, _ = run.wave()
                            out["f"][vdiff], _ = tone(t, vd, run.now - window, run.now)
                        run.set_control(0.0)
                    if "supply" in reads:
                        run.set_supply(bench.vdd)
                        out["f_vco_nominal"] = settled(run, window, agree)[0]
                        run.set_supply(bench.supply)
                    result["bands"][band] = out
                top = max(f for r in result["bands"].values()
                          for f in list(r["f"].values()) + [r.get("f_vco_nominal", 0.0)])
                if top * step * 50 > 1 + 1e-9:
                    raise BenchError(f"{top / 1e9:.3f} GHz gets fewer than 50 steps a cycle at {step * 1e12:.3f} ps")
            except (BenchError, ValueError) as exc:
                result["error"] = f"{tag} at band {run.band}, q = {run.q}, {run.now * 1e9:.1f} ns: {exc}"
    except (ngspice.SimulationError, OSError) as exc:
        result["error"] = f"{tag}: {exc}"
    return result


def rest_state(bench, band):
    """The en-low operating point of `band` on this bench, which a session starts from."""
    with Run(bench, f"rest_b{band}", band) as run:
        rest_point(run, band)


def corrected(entry, step):
    """A session's or a band run's figures with the integration step's slowing taken out."""
    out = {"f": {v: trap_corrected(f, step) for v, f in entry["f"].items()}, "amp": entry["amp"]}
    if "f_vco_nominal" in entry:
        out["f_vco_nominal"] = trap_corrected(entry["f_vco_nominal"], step)
    return out


def run_session(bench, plan, span, tag, agree=CODE_AGREE):
    """code_session from the first band's own operating point; raises on failure."""
    rest_state(bench, plan[0][0])
    session = code_session(bench, plan, span, tag, agree)
    if "error" in session:
        raise BenchError(session["error"])
    return {band: corrected(entry, session["step"]) for band, entry in session["bands"].items()}


class Calibration:
    """Codes and figures at 25 C for one corner's process, supply and res_scale."""

    def __init__(self, bench, main_small, main_tran):
        self.own_temp = read_temp(bench.header.read_text())
        self.main_small = main_small
        self.main = {b: corrected({"f": r["f"], "amp": r["amp"][0.0]}, r["step"])
                     for b, r in main_tran.items() if "error" not in r}
        self.codes, self.figures, self.searched = {}, {}, {}
        if self.own_temp == CALIBRATION_TEMP:
            self.warm = bench
            for b, r in self.main.items():
                self.codes[b] = main_small[b]["q_stop"] + MARGIN
                self.figures[b] = r
        else:
            self.warm = bench.variant("drift_t25", temp=CALIBRATION_TEMP)

    def search(self, bands):
        """q_stop at 25 C of each band not searched yet, in one small-signal session.

        Each search starts from the corner's own q_stop, moved by as many codes
        as the first band searched moved.
        """
        new = [b for b in bands if b not in self.searched]
        if not new:
            return
        shift = 0
        if self.searched:
            first = next(iter(self.searched))
            shift = self.searched[first]["q_stop"] - self.main_small[first]["q_stop"]
        with Run(self.warm, f"cal_ss_b{new[0]}", new[0]) as run:
            for b in new:
                guess = min(Q_MAX - 1, max(0, self.main_small[b]["q_stop"] + shift))
                r = small_signal_band(self.warm, b, (), run, guess=guess)
                if "error" in r:
                    raise BenchError(f"band {b} at {CALIBRATION_TEMP} C: {r['error']}")
                self.searched[b] = r
                self.codes[b] = r["q_stop"] + MARGIN

    def measure(self, wanted, estimate, full, tag):
        """Run the bands in `wanted` at their 25 C codes; `full` ones also at the control's ends."""
        self.search(wanted)
        plan = [(b, self.codes[b], ("control",) if b in full else (), estimate[b]) for b in wanted]
        got = run_session(self.warm, plan, CODE_RANGE, tag)
        for b, entry in got.items():
            if b in self.figures and len(self.figures[b]["f"]) >= len(entry["f"]):
                continue
            self.figures[b] = entry

    def choose(self):
        """Used bands and the codes and figures at 25 C that the figures need."""
        if self.own_temp != CALIBRATION_TEMP:
            own = {b: r["f"][0.0] for b, r in self.main.items()}
            probe = nearest_bands(own, [5.0e9])[5.0e9]
            self.search([probe])
            got = run_session(self.warm, [(probe, self.codes[probe], (), own[probe])],
                              (DRIFT_RANGE[0] / DRIFT_RANGE[1], DRIFT_RANGE[1]), "cal_probe")
            self.figures[probe] = got[probe]
            scale = got[probe]["f"][0.0] / own[probe]
            estimate = {b: scale * f for b, f in own.items()}
        for attempt in range(PASSES):
            centres = {b: r["f"][0.0] for b, r in self.figures.items()}
            source = centres if self.own_temp == CALIBRATION_TEMP or attempt else estimate
            used = nearest_bands(source, TARGETS)
            wanted = sorted({n for b in used.values() for n in [b] + neighbours(b, BANDS)})
            full = set(used.values())
            missing = [b for b in wanted if b not in self.figures or (b in full and len(self.figures[b]["f"]) < 3)]
            if not missing and source is centres:
                return used
            if attempt == PASSES - 1:
                break
            if self.own_temp == CALIBRATION_TEMP:
                raise BenchError(f"the corner's own run lacks bands {missing}")
            guess = {**estimate, **centres}
            self.measure(missing, guess, full, f"cal_pass{attempt}")
        raise BenchError(f"the used bands at {CALIBRATION_TEMP} C did not settle in {PASSES} passes")


def drift_corner(bench, main_small, main_tran):
    """f at the 25 C codes of the used bands at -40, 25 and 125 C, and at the supply +- half of PUSH_VOLTS.

    Returns a dict with used (target to band), codes, at (temperature to
    band to figures), calibration (band to 25 C figures) and supply (band
    to f at both supply points, whole and with the VCO's side back at
    nominal), or with error; cost gives the core time of each part.
    """
    cost = {}
    begin = cpu_seconds()

    def spent(part):
        cost[part] = cpu_seconds() - begin - sum(cost.values())

    try:
        calibration = Calibration(bench, main_small, main_tran)
        used = calibration.choose()
        spent("calibration")
        bands = sorted(set(used.values()))
        codes = {b: calibration.codes[b] for b in bands}
        centres = {b: calibration.figures[b]["f"][0.0] for b in bands}
        own = calibration.own_temp
        result = {"used": used, "codes": codes, "calibration": calibration.figures, "own_temp": own,
                  "at": {CALIBRATION_TEMP: {b: calibration.figures[b] for b in bands}}}

        for temp in TEMPERATURES:
            if temp == CALIBRATION_TEMP:
                continue
            at = result["at"][temp] = {}
            if temp == own:
                for b in bands:
                    if b in calibration.main and main_small[b]["q_stop"] + MARGIN == codes[b]:
                        at[b] = calibration.main[b]
                warm = bench.variant(f"drift_t{temp:g}")
            else:
                warm = bench.variant(f"drift_t{temp:g}", temp=temp)
            rest = [b for b in bands if b not in at]
            if rest:
                plan = [(b, codes[b], ("control",), centres[b]) for b in rest]
                at.update(run_session(warm, plan, DRIFT_RANGE, f"temp_{temp:g}"))
        spent("temperature")

        temp = None if own == CALIBRATION_TEMP else CALIBRATION_TEMP
        result["supply"] = {}
        for name, sign in (("up", 1), ("down", -1)):
            volts = bench.vdd + sign * PUSH_VOLTS / 2
            warm = bench.variant(f"drift_supply_{name}", temp=temp, supply=volts, bias_supply=volts)
            plan = [(b, codes[b], ("supply",) if b == used[5.0e9] else (), centres[b]) for b in bands]
            got = run_session(warm, plan, SUPPLY_RANGE, f"supply_{name}", SUPPLY_AGREE)
            for b in bands:
                result["supply"].setdefault(b, {})[name] = got[b]
        spent("supply")
        result["cost"] = cost
        return result
    except (BenchError, FigureError, ngspice.SimulationError, OSError, KeyError) as exc:
        spent("drift_failed")
        return {"error": f"drift: {exc}", "cost": cost}


# figures

ROWS = ("temp_drift_pct", "kvco_temp_ratio", "pushing_ratio", "fine_range_margin_pct")


def temp_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def drift_figures(drift):
    """Figures of each used band, as {name: value}, and the rows' worst cases as {row: (band, value)}."""
    low, high = min(CONTROL), max(CONTROL)
    figures, rows = {}, {"temp_drift_pct": {}, "kvco_temp_ratio": {}, "pushing_ratio": {},
                         "fine_range_margin_pct": {}}
    calibration = drift["calibration"]
    for target, band in sorted(drift["used"].items()):
        figures[f"band_for_{target / 1e9:.1f}ghz".replace(".", "p")] = band
    for b in sorted(set(drift["used"].values())):
        freqs = {temp: drift["at"][temp][b]["f"][0.0] for temp in TEMPERATURES}
        figures[f"code_q_b{b}"] = drift["codes"][b]
        kvco_per_f = {}
        for temp in TEMPERATURES:
            name = temp_name(temp)
            entry = drift["at"][temp][b]
            figures[f"temp_f_b{b}_{name}_ghz"] = freqs[temp] / 1e9
            figures[f"temp_amp_b{b}_{name}_mvpp"] = 1e3 * entry["amp"]
            kvco_per_f[temp] = centre_slope(entry["f"]) / freqs[temp]
            figures[f"temp_kvco_per_f_b{b}_{name}_per_v"] = kvco_per_f[temp]
            if temp != CALIBRATION_TEMP:
                figures[f"temp_drift_b{b}_{name}_pct"] = 100 * (freqs[temp] / freqs[CALIBRATION_TEMP] - 1)
        rows["temp_drift_pct"][b] = temperature_drift_pct(freqs, CALIBRATION_TEMP)
        rows["kvco_temp_ratio"][b] = figures[f"temp_kvco_ratio_b{b}"] = spread_ratio(kvco_per_f)

        supply = drift["supply"][b]
        kvco = centre_slope(calibration[b]["f"])
        whole = pushing(supply["up"]["f"][0.0], supply["down"]["f"][0.0], PUSH_VOLTS)
        figures[f"kvco_cal_b{b}_ghz_per_v"] = kvco / 1e9
        parts = [("", whole)]
        if b == drift["used"][5.0e9]:
            bias = pushing(supply["up"]["f_vco_nominal"], supply["down"]["f_vco_nominal"], PUSH_VOLTS)
            parts += [("_bias", bias), ("_core", whole - bias)]
        for part, value in parts:
            figures[f"pushing{part}_b{b}_ghz_per_v"] = value / 1e9
            figures[f"pushing{part}_ratio_b{b}"] = value / kvco
        rows["pushing_ratio"][b] = pushing_ratio(whole, kvco)

        span = temperature_span_pct(freqs, CALIBRATION_TEMP)
        f = calibration[b]["f"]
        below = calibration[b - 1]["f"][0.0] if b - 1 in BANDS else None
        above = calibration[b + 1]["f"][0.0] if b + 1 in BANDS else None
        budget = fine_range_budget(f[0.0], f[low], f[high], below, above, span, whole, PUSH_VOLTS)
        figures[f"fine_temp_b{b}_pct"] = span
        figures[f"fine_supply_b{b}_pct"] = budget["low"]["supply"]
        for side in ("low", "high"):
            figures[f"fine_range_b{b}_{side}_pct"] = budget[side]["fine"]
            figures[f"fine_offset_b{b}_{side}_pct"] = budget[side]["offset"]
            figures[f"fine_margin_b{b}_{side}_pct"] = budget[side]["margin"]
        rows["fine_range_margin_pct"][b] = min(budget[side]["margin"] for side in ("low", "high"))

    band = drift["used"][5.0e9]
    figures["band_5ghz"] = band
    for temp in TEMPERATURES:
        figures[f"f_5ghz_{temp_name(temp)}_ghz"] = figures[f"temp_f_b{band}_{temp_name(temp)}_ghz"]
    figures["fine_left_5ghz_pct"] = rows["fine_range_margin_pct"][band]
    picks = {"temp_drift_pct": max, "kvco_temp_ratio": max, "pushing_ratio": max, "fine_range_margin_pct": min}
    return figures, {row: worst(values, picks[row]) for row, values in rows.items()}


def drift_report(drift):
    """Figure lines of the drift runs, and the rows that could not be measured."""
    if "error" in drift:
        return [f"# {drift['error']}"], list(ROWS)
    try:
        figures, rows = drift_figures(drift)
    except (FigureError, KeyError) as exc:
        return [f"# drift figures: {exc!r}"], list(ROWS)
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    for row, (band, value) in rows.items():
        lines.append(f"# {row}: worst in band {band}")
        lines.append(f"{row} = {value:.6g}")
    return lines, []
