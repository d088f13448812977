"""The VCO measurements of the model fit, through the vco bench.

Every call into benches/vco_bench.py is in this file, so that a change of
that bench changes this file alone. Each band gets the bench's own
small-signal run (the trim edge q_stop from the growth rate of the tank's
main mode) and a transient on the bench's deck, with the real bias block, at
the code the calibration logic sets.
"""

import math
import sys
from pathlib import Path

import numpy as np

from rungyro import ngspice
from rungyro.measure import MeasureError, differential_crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import vco_bench  # noqa: E402
from rungyro import logic_codes  # noqa: E402
from rungyro.vco_figures import FigureError  # noqa: E402

PACKAGE = ROOT / "rtl" / "rungyro_pkg.sv"
CONTROL = vco_bench.CONTROL
Q_MAX = vco_bench.Q_MAX

# transient timing: 50 steps a cycle up to 7 GHz, above the fine range of
# the band nearest 6.0 GHz
STEPS = (min(vco_bench.MAX_STEP, 1 / (50 * 7e9)), 2.5e-12, 2e-12)
LENGTH = 1e-6
ENABLE = 0.5e-9
CHUNK = 1e-9
SPREAD = 0.02
LEAST_SWING = 30e-3
Q31_LIMIT = 12e-9
SETTLE_LIMIT = 12e-9
HOLD = 1.3e-9
WINDOW = 1.0e-9
Q31_WINDOW = 2e-9


class AdapterError(RuntimeError):
    pass


def logic_margin(path=PACKAGE):
    """TRIM_MARGIN_RESET of the calibration logic: the code above q_stop that calibration sets."""
    try:
        return logic_codes.reset_value("TRIM_MARGIN_RESET", path)
    except logic_codes.LogicCodeError as exc:
        raise AdapterError(str(exc)) from exc


MARGIN = logic_margin()


def half_cycle_peaks(t, vd):
    """Peak |vd| of each half cycle between zero crossings, with its mid time."""
    zero = np.zeros_like(vd)
    edges = np.sort(np.concatenate([differential_crossings(t, vd, zero, "rise"),
                                    differential_crossings(t, vd, zero, "fall")]))
    mids, peaks = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        span = (t >= a) & (t <= b)
        if np.any(span):
            mids.append(0.5 * (a + b))
            peaks.append(float(np.max(np.abs(vd[span]))))
    return np.array(mids), np.array(peaks)


def start_figures(t, vd, enable, steady_mvpp):
    """Growth rate (1/s) and start time (s) of a tank started by en at `enable`.

    The swing r of a tank that limits as the model does follows
    r^2 = a^2 / (1 + C exp(-2 g t)), so ln(r / sqrt(a^2 - r^2)) rises at
    exactly g; it is fitted over the half cycles from the last one below 5 %
    of the final swing a to the first one at 70 %. A burst as en rises can
    pass 5 % and die away before the tank grows, so the growth starts where
    the swing last lay below 5 %. The start time runs from en to the first
    half cycle at 90 % of a.
    """
    final = 0.5e-3 * steady_mvpp
    after = t >= enable
    mids, peaks = half_cycle_peaks(t[after], vd[after])
    high = np.nonzero(peaks >= 0.7 * final)[0]
    done = np.nonzero(peaks >= 0.9 * final)[0]
    if high.size == 0 or done.size == 0:
        raise MeasureError("the tank never reached 90 % of its final swing")
    low = np.nonzero(peaks[:high[0]] < 0.05 * final)[0]
    if low.size == 0:
        raise MeasureError("the start-up has no half cycle below 5 % of its swing")
    span = slice(low[-1], high[0] + 1)
    if high[0] + 1 - low[-1] < 4:
        raise MeasureError(f"only {high[0] + 1 - low[-1]} half cycles in the start-up")
    grown = np.minimum(peaks[span], 0.999 * final)
    slope, _ = np.polyfit(mids[span], np.log(grown / np.sqrt(final ** 2 - grown ** 2)), 1)
    return float(slope), float(mids[done[0]] - enable)


def growth_zero(sigma):
    """Trim code where the main mode's growth rate crosses zero, from {code: rate}.

    The loss conductance is (31 - q) units, so the rate is linear in the
    code and the least-squares line through every fitted code gives the
    crossing. The rate must rise with the code.
    """
    if len(sigma) < 2:
        raise AdapterError("the trim zero needs the growth rate at two codes at least")
    codes = np.array(sorted(sigma), dtype=float)
    rates = np.array([sigma[q] for q in sorted(sigma)], dtype=float)
    if not np.all(np.isfinite(rates)):
        raise AdapterError("a growth rate is not finite")
    slope, offset = np.polyfit(codes, rates, 1)
    if not slope > 0:
        raise AdapterError(f"the growth rate does not rise with the code (slope {slope:.3g})")
    return float(-offset / slope)


class Vco:
    """The vco bench's deck at one corner (or one temperature of it), with the loads' own modes.

    Its small-signal runs share one session, and its transients another
    that keeps running: the first band starts from en
    at q = 31, and every later band is switched in while the tank runs,
    which saves a start and a session a band. Close it when done.
    """

    def __init__(self, corner):
        self.corner = corner
        self.bench = vco_bench.Bench(corner.folder / "vco", corner.header, corner.netlist)
        self.load_poles = None
        self.run = None
        self.small_run = None
        self.sessions = 0

    def loads(self):
        if self.load_poles is None:
            self.load_poles = vco_bench.load_point(self.bench)
        return self.load_poles

    def close(self):
        if self.run is not None:
            self.run.close()
            self.run = None
        if self.small_run is not None:
            self.small_run.close()
            self.small_run = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def start(self, band):
        """A new session in `band` with en low up to ENABLE.

        From the en-low operating point the first steps can stop on a time
        step too small at the bias block's pdb node where a shorter step
        passes, so each of STEPS is tried in turn.
        """
        for k, step in enumerate(STEPS):
            self.sessions += 1
            self.run = vco_bench.Run(self.bench, f"tr{self.sessions}_b{band}", band, q=Q_MAX, enable=False,
                                     transient=True, length=LENGTH)
            self.run.step = step
            try:
                self.run.advance(ENABLE)
                return
            except ngspice.SimulationError:
                self.close()
                if k == len(STEPS) - 1:
                    raise

    def calibrated(self, band, q, controls=CONTROL):
        """f (GHz) and swing (mVpp) at each control point at trim q, with f and swing at q = 31.

        In each band the tank first runs at q = 31, then the code drops to
        q and the swing settles at zero control, and the other control
        points are held in turn. The first band of a session starts from en,
        which gives the start time (s, en to 90 % at q = 31). A failed band
        ends the session, and the next band starts a new one.
        """
        result = {"f": {}, "amp": {}}
        fresh = self.run is None
        if fresh:
            self.start(band)
        run = self.run
        try:
            if fresh:
                run.set_enable(True)
            else:
                run.set_band(band)
                run.set_trim(Q_MAX)
            t, vd = steady(run, Q31_LIMIT, "at q = 31", least=Q31_WINDOW)
            f31, amp31 = vco_bench.tone(t, vd, run.now - Q31_WINDOW, run.now)
            result.update(f_q31=f31 / 1e9, amp_q31=amp31 * 1e3)
            if fresh:
                try:
                    result["growth_tran"], result["start_s"] = start_figures(t, vd, ENABLE, amp31 * 1e3)
                except MeasureError as exc:
                    result["start_note"] = f"no start time: {exc}"
            run.set_trim(q)
            steady(run, SETTLE_LIMIT, f"at q = {q}")
            for vdiff in controls:
                if vdiff != 0.0:
                    run.set_control(vdiff)
                    run.advance(run.now + HOLD)
                    t, vd = tank(run)
                else:
                    t, vd, cm, _ = run.wave()
                    result["cm"] = vco_bench.window_mean(t, cm, run.now - WINDOW, run.now)
                f, amp = vco_bench.tone(t, vd, run.now - WINDOW, run.now)
                result["f"][vdiff], result["amp"][vdiff] = f / 1e9, amp * 1e3
            run.set_control(0.0)
        except (AdapterError, FigureError, MeasureError, vco_bench.BenchError, ngspice.SimulationError) as exc:
            where = f"transient at q = {run.q}, {run.now * 1e9:.1f} ns"
            self.close()
            raise AdapterError(f"{where}: {exc}") from exc
        return result


def small_signal(vco, band):
    """q_stop, the zero of the growth rate and the growth rate at q = 31 (1/s) of one band.

    The bands of a Vco share one small-signal session, as in the vco bench.
    """
    if vco.small_run is None:
        vco.small_run = vco_bench.Run(vco.bench, f"ss_b{band}", band)
    small = vco_bench.small_signal_band(vco.bench, band, vco.loads(), vco.small_run)
    if "q_stop" not in small:
        # a failed session may be gone, so the next band opens its own
        vco.small_run.close()
        vco.small_run = None
        raise AdapterError(small.get("error", "no q_stop"))
    sigma = small["sigma"]
    if Q_MAX not in sigma:
        raise AdapterError("no growth rate at q = 31")
    if band not in vco.bench.nodesets:
        raise AdapterError("no en-low operating point to start the transient from")
    return {"q_stop": int(small["q_stop"]), "zero": growth_zero(sigma), "growth": 2 * math.pi * sigma[Q_MAX],
            "note": small.get("error")}


def tank(run):
    """Time and vd from time zero to now.

    wrdata writes the whole history at every look, so only vd is written
    here; the bench's own wave() adds the common mode and the divider.
    """
    path = run.folder / "tank.txt"
    run.session.command("let rg_vd = v(outp) - v(outn)")
    run.session.command(f"wrdata {path} rg_vd")
    data = read_wrdata(path)
    return data["time"], data["rg_vd"]


def steady(run, limit, what, least=CHUNK):
    """Run on in CHUNK steps, at least `least`, until the envelope of the last CHUNK spreads by SPREAD or less.

    A tank that has not started yet can hold a flat envelope of a few
    millivolts, so the swing must also reach LEAST_SWING.
    """
    begin = run.now
    while True:
        run.advance(run.now + CHUNK)
        t, vd = tank(run)
        last = t >= run.now - CHUNK
        if (run.now - begin >= least - 1e-15 and np.ptp(vd[last]) >= LEAST_SWING
                and vco_bench.spread(t, vd, run.now - CHUNK, run.now) <= SPREAD):
            return t, vd
        if run.now - begin >= limit:
            raise AdapterError(f"no steady swing {what} within {limit * 1e9:g} ns")


def measure_band(vco, band, trim=None):
    """One band: the small-signal trim edge, then the transient at q_stop + MARGIN (or at `trim`).

    Returns a dict with q_stop, q, zero, growth (1/s, small signal at
    q = 31), start_s (s, en to 90 % at q = 31, in the first band of a
    session only), f and amp at each control
    (GHz, mVpp), f_q31 and amp_q31, and the tank common mode cm (V); or
    with "error".
    """
    result = {"band": band}
    try:
        small = small_signal(vco, band)
        result.update(small)
        q = small["q_stop"] + MARGIN if trim is None else int(trim)
        if not 0 <= q <= Q_MAX:
            raise AdapterError(f"calibrated code {q} is out of range (q_stop {small['q_stop']})")
        result["q"] = q
        result.update(vco.calibrated(band, q))
    except (AdapterError, vco_bench.BenchError, FigureError, MeasureError, ngspice.SimulationError) as exc:
        result["error"] = str(exc)
    return result
