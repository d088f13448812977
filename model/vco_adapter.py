"""The VCO measurements of the model fit, through the vco bench's own band run.

Every call into benches/vco_bench.py is in this file, so that a rewrite of
that bench changes this file alone. The deck differs from the vco bench's in
two ways: the real bias block feeds ib_vco, started at its own operating
point, and the control sits at the pump's common mode.
"""

import math
import sys
from pathlib import Path

import numpy as np

from rungyro import ngspice
from rungyro.measure import MeasureError, differential_crossings

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import vco_bench  # noqa: E402
from rungyro.vco_figures import FigureError, calibrated_q, sustains  # noqa: E402

from .blocks import PUMP_CM_SHARE, bias_state, ic_lines  # noqa: E402

LOADS = ["bias", "vco", "div2", "cml2cmos"]
CONTROL = (0.0, 0.12, -0.12)
HOLD = 1.9e-9
WINDOW = 1.4e-9
DECAY = vco_bench.HOLD
LOOK = 0.5e-9
STEP = 3e-12
START_LIMIT = 15e-9
RESTART_LOW = 4e-9
RESTART_LIMIT = 30e-9
MARGIN = vco_bench.MARGIN

DECK = """* vco run for the model fit
{includes}
* The VCO supply ramps in 1 ns and the run starts with uic, as in the vco
* bench. The bias block has its own supply and starts at its operating point.
vsupply vdd 0 pwl(0 0 {power_up:g} {vdd:g})
vbias_supply vdd_bias 0 {vdd:g}
vpd pd 0 0
vfast fast 0 0
xbias vdd_bias 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
{bias_ic}
Cw_ib_vco ib_vco 0 {{1f*wire_scale}}

vctl_p vcp_src 0 {cm:.4f}
vctl_n vcn_src 0 {cm:.4f}
Rctl_p vcp_src vcp {{15k*res_scale}}
Rctl_n vcn_src vcn {{15k*res_scale}}
Cw_vcp vcp 0 {{1f*wire_scale}}
Cw_vcn vcn 0 {{1f*wire_scale}}

venable en 0 0
{codes}
xvco vdd 0 en outp outn vcp vcn band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ib_vco vco
Cw_outp outp 0 {{2f*wire_scale}}
Cw_outn outn 0 {{2f*wire_scale}}

* loads: the divide-by-2 and the output buffer
xdiv vdd_bias 0 outp outn div_p div_n vb_cml div2
Cw_div_p div_p 0 {{1f*wire_scale}}
Cw_div_n div_n 0 {{1f*wire_scale}}
xbuf vdd_bias 0 outp outn clk_out ib_buf cml2cmos
Cw_clk_out clk_out 0 {{10f*wire_scale}}

.options acct method=trap
.end
"""


class Runner(vco_bench.Runner):
    """The vco bench's runner with the model's own deck."""

    def __init__(self, corner):
        super().__init__(corner.folder / "vco", corner.header, corner.netlist, corner.res_scale)
        self.corner = corner
        self.cm = PUMP_CM_SHARE * corner.vdd
        self.bias_state = bias_state(corner, "xbias")
        self.bias_ic = ic_lines(self.bias_state)
        self.devices = sum(ngspice.count_devices((ROOT / "circuits" / f"{c}.sp").read_text()) for c in LOADS)

    def deck(self, name, band):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(DECK.format(includes=self.corner.includes(), vdd=self.vdd, cm=self.cm,
                                    power_up=vco_bench.POWER_UP, bias_ic=self.bias_ic,
                                    codes=vco_bench.code_sources(band, self.vdd)))
        return deck, folder


class BandRun(vco_bench.BandRun):
    """The vco bench's band run, with the control about the pump's common mode.

    It runs at 3 ps steps (50 a cycle at 6.7 GHz) against the vco bench's
    2.5 ps, because the VCO runs are most of the model bench's time.
    """

    def advance(self, until):
        self.session.advance(until, f"tran {STEP:g} {vco_bench.RUN_LIMIT:g} 0 {STEP:g} uic")
        self.now = until

    def steady(self, begin, limit, what):
        """Run on until the swing is steady: at least the vco bench's 50 mVpp in the last ns, and
        within 10 % of the ns before, looked at every 0.5 ns; f (GHz) and mVpp there.

        A swing that falls does not count as steady, because en rising leaves a
        short burst on the tank before it starts.
        """
        self.advance(max(self.now, begin + 2 * vco_bench.CHUNK))
        while True:
            wave = self.data()
            t, vd = wave["time"], wave["vd"]
            last = float(np.ptp(vd[t >= self.now - vco_bench.CHUNK])) * 1e3
            before = float(np.ptp(vd[(t >= self.now - 2 * vco_bench.CHUNK) & (t < self.now - vco_bench.CHUNK)])) * 1e3
            if last >= vco_bench.STEADY_MV and 0.9 * before <= last < 1.1 * before:
                return vco_bench.oscillation(t, vd, self.now - 2 * vco_bench.CHUNK, self.now)
            if self.now - begin >= limit:
                raise vco_bench.BenchError(f"no steady oscillation {what} within {limit * 1e9:g} ns ({last:.0f} mVpp)")
            self.advance(self.now + LOOK)

    def grow(self):
        """To a steady swing at q = 31, from en on the first call; a band slower than 15 ns fails here."""
        self.set_trim(31)
        if not self.now:
            self.advance(vco_bench.ENABLE)
            self.session.command(f"alter venable = {self.runner.vdd:g}")
        return self.steady(self.now, START_LIMIT, "at q = 31")

    def restart(self, q):
        """en low for one reference cycle, as the calibration restarts the tank, then high at q.

        Returns the time of the rising en (s) and f (GHz) and mVpp once steady.
        """
        self.set_trim(q)
        self.session.command("alter venable = 0")
        self.advance(self.now + RESTART_LOW)
        self.session.command(f"alter venable = {self.runner.vdd:g}")
        enable = self.now
        return enable, self.steady(enable, RESTART_LIMIT, f"after a restart at q = {q}")

    def set_control(self, vdiff):
        cm = self.runner.cm
        self.session.command(f"alter vctl_p = {cm + vdiff / 2:.5f}")
        self.session.command(f"alter vctl_n = {cm - vdiff / 2:.5f}")

    def hold(self, vdiff):
        """f (GHz), mVpp and the tank common mode and supply current over the last WINDOW of HOLD."""
        self.set_control(vdiff)
        self.advance(self.now + HOLD)
        wave = self.data()
        t = wave["time"]
        f, amp = vco_bench.oscillation(t, wave["vd"], self.now - WINDOW, self.now)
        sel = t >= self.now - WINDOW
        return {"f": f, "amp": amp, "supply_ua": float(np.mean(wave["isup"][sel])) * 1e6,
                "cm": float(np.mean(wave["v(xvco.sense)"][sel]))}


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
    """Small-signal growth rate (1/s) and start time (s) of a tank started by en at `enable`.

    The swing r of a tank that limits as the model does follows
    r^2 = a^2 / (1 + C exp(-2 g t)), so ln(r / sqrt(a^2 - r^2)) rises at
    exactly g; it is fitted where r lies between 5 % and 70 % of its final
    value a. The start time runs from en to 90 % of a.
    """
    final = 0.5e-3 * steady_mvpp
    peak = np.maximum.accumulate(np.abs(vd) * (t >= enable))
    if peak[-1] < 0.9 * final:
        raise MeasureError("the tank never reached 90 % of its final swing")
    low = t[np.argmax(peak >= 0.05 * final)]
    high = t[np.argmax(peak >= 0.7 * final)]
    done = t[np.argmax(peak >= 0.9 * final)]
    if not enable < low < high <= done:
        raise MeasureError("the start-up has no clean growth between 5 % and 70 % of its swing")
    sel = (t >= low) & (t <= high)
    mids, peaks = half_cycle_peaks(t[sel], vd[sel])
    peaks = np.minimum(peaks, 0.999 * final)
    if mids.size < 4:
        raise MeasureError(f"only {mids.size} half cycles in the start-up")
    slope, _ = np.polyfit(mids, np.log(peaks / np.sqrt(final ** 2 - peaks ** 2)), 1)
    return float(slope), float(done - enable)


def decay_rate(t, vd, start, stop):
    """Small-signal decay rate (1/s, negative) of a tank whose trim fell at `start`.

    The fit takes the part of the window after the swing has fallen below
    half its value at the start, so the compression of a large swing
    weighs little; a slow decay is fitted over the second half.
    """
    sel = (t >= start) & (t <= stop)
    mids, peaks = half_cycle_peaks(t[sel], vd[sel])
    if mids.size < 2:
        raise MeasureError(f"only {mids.size} half cycles after the trim step")
    late = mids >= mids[np.argmax(peaks < 0.5 * peaks[0])] if np.any(peaks < 0.5 * peaks[0]) else \
        mids >= 0.5 * (mids[0] + mids[-1])
    if np.count_nonzero(late) < 2:
        late = np.ones_like(mids, dtype=bool)
    slope, _ = np.polyfit(mids[late], np.log(peaks[late]), 1)
    return float(slope)


def trim_zero(growth_31, rate_0):
    """Trim code where the growth rate, linear in the code, crosses zero.

    The loss conductance is (31 - q) units, so the tank's net conductance
    and its small-signal growth rate are linear in q. A tank that still
    grows or holds at q = 0 gives -0.5.
    """
    if not growth_31 > 0:
        raise MeasureError(f"no growth at q = 31 ({growth_31:g} /s)")
    if rate_0 >= 0:
        return -0.5
    return 31.0 * (-rate_0) / (growth_31 - rate_0)


def q_stop_of(zero):
    """Highest code at which the tank does not sustain: the growth rate is not positive there."""
    return int(math.floor(zero)) if zero >= 0 else -1


def restart_time(t, vd, enable, steady_mvpp, share=0.9):
    """Time from en to the end of the last cycle whose swing lies below `share` of the steady swing (s).

    The swing of a cycle is the sum of the peaks of its two half cycles, so
    an offset in vd does not count. The tank may ring or keep part of its
    old swing just after en, so the start is where the swing last rose
    through the share, not where it first did.
    """
    after = t >= enable
    mids, peaks = half_cycle_peaks(t[after], vd[after])
    if mids.size < 4:
        raise MeasureError(f"only {mids.size} half cycles after the restart")
    swings = peaks[:-1] + peaks[1:]
    low = np.nonzero(swings < share * 1e-3 * steady_mvpp)[0]
    if low.size == 0 or low[-1] >= swings.size - 2:
        raise MeasureError("the swing after the restart never stays above its final share")
    return float(mids[low[-1] + 1] - enable)


def measure_band(corner, band, runner=None, controls=CONTROL, trim=None, restart=False):
    """One band: start at q = 31, a decay probe at q = 0, then the control points at the calibrated code.

    q_stop comes from the growth rate at q = 31 and the decay rate at
    q = 0, by the straight line between them. The tank then grows again at
    q = 31 and the control points are held at q_stop + the margin. With
    `restart`, the tank is restarted at the calibrated code instead, with en
    low for one reference cycle, and the time to 90 % of its steady swing is
    recorded; when it does not restart, that goes in "restart_error" and the
    tank grows again at q = 31 as without the restart. With `trim` given, the probe is skipped and the control points
    are held at that code. Returns a dict with q_stop, q, the zero of the
    growth rate, f and amp at each control (GHz, mVpp), f_q31 and amp_q31,
    the growth rate (1/s) and start time (s) at q = 31, start_qc_s after a
    restart, the tank common mode (V) and the supply current (uA); or with
    "error".
    """
    runner = runner or Runner(corner)
    name = f"b{band}" if trim is None else f"b{band}_q{trim}"
    deck, folder = runner.deck(name, band)
    result = {"band": band, "f": {}, "amp": {}}
    before = ngspice.child_cpu_seconds()
    try:
        with ngspice.Session(deck, folder) as session:
            run = BandRun(runner, session, folder)
            try:
                result["f_q31"], result["amp_q31"] = run.grow()
                wave = run.data()
                result["growth"], result["start_s"] = start_figures(
                    wave["time"], wave["vd"], vco_bench.ENABLE, result["amp_q31"])
                if trim is None:
                    run.set_trim(0)
                    begin = run.now
                    run.advance(run.now + DECAY)
                    wave = run.data()
                    sel = wave["time"] >= begin + vco_bench.SETTLE
                    if sustains(wave["time"][sel], wave["vd"][sel], hold=vco_bench.HOLD_SHARE):
                        rate = 0.0
                    else:
                        rate = decay_rate(wave["time"], wave["vd"], begin, run.now)
                    zero = trim_zero(result["growth"], rate)
                    q_stop = q_stop_of(zero)
                    q = calibrated_q(q_stop, MARGIN)
                    result.update(decay=rate, zero=zero, q_stop=q_stop, q=q)
                    if restart:
                        try:
                            enable, (_, amp) = run.restart(q)
                            wave = run.data()
                            result["start_qc_s"] = restart_time(wave["time"], wave["vd"], enable, amp)
                        except (vco_bench.BenchError, MeasureError) as exc:
                            result["restart_error"] = f"q = {q}, {run.now * 1e9:.1f} ns: {exc}"
                            run.grow()
                    else:
                        run.grow()
                else:
                    result.update(q=trim)
                run.set_trim(result["q"])
                for vdiff in controls:
                    point = run.hold(vdiff)
                    result["f"][vdiff], result["amp"][vdiff] = point["f"], point["amp"]
                    if vdiff == 0.0:
                        result.update(supply_ua=point["supply_ua"], cm=point["cm"])
            except (vco_bench.BenchError, FigureError, MeasureError) as exc:
                result["error"] = f"q = {run.q}, {run.now * 1e9:.1f} ns: {exc}"
            finally:
                log = session.command("rusage all")
                corner.cost.add("vco", 0.0, ngspice.device_timepoints(log, runner.devices))
    except ngspice.SimulationError as exc:
        result["error"] = str(exc)
    corner.cost.add("vco", ngspice.child_cpu_seconds() - before)
    return result
