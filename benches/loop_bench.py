#!/usr/bin/env python3
"""Transistor loop of the whole PLL through a reference phase step, beside the model (bench `loop`).

Run it through signoff: signoff sim signoff/rungyro.toml loop --corner tt.
With --split, or at a corner listed in --split-at, it runs the transistor
half of the specification's split (ten reference cycles started in lock) in
place of the whole settling run.
"""

import argparse
import csv
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rungyro import logic_codes, measure, ngspice  # noqa: E402
from rungyro.measure import MeasureError  # noqa: E402
from rungyro.ngspice import SimulationError  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
RATIO = 20
ICODE = logic_codes.ICODE
EDGE = 20e-12
SOURCE_OHMS = 200
POWER_UP = 1e-9
BIAS_RAMP = 0.2e-9
ENABLE = 20e-9
CM_SHARE = 0.643

# Largest time step of each try, finest last. A run that stops on "timestep
# too small" starts again at the next one: the kit's devices have no voltage
# limiting, so Newton can diverge at a floating node that an edge pulls
# within one long step, and only a shorter step avoids it.
STEPS = (4e-12, 3e-12, 2.5e-12)
TRAN_END = 2e-6
MAX_RUNS = 5
HANDOVER = TREF / 4

STEP_ERROR = -100e-12
STEP_LEAD = -STEP_ERROR
SPLIT_ERROR = -15e-12
SPLIT_CYCLES = 10
LOCK_TOLERANCE = 20e-12
SETTLE_WINDOW = 8
DRIFT = 1e-12
AFTER_SETTLING = 4
CHECK = 2 * TREF
MAX_SETTLE = 800e-9

FIRST_LOOK = 40e-9
LOOK = 4e-9
START_LIMIT = 30e-9
STEADY = 1e-4
MAX_PREROLL = 200e-9
LEAD = 1e-9
TARGET_ERROR = 2e-4
KVCO_PER_F = 0.58
CONTROL_LIMIT = 0.12

WATCH = ["v(xtop.vco_p)", "v(xtop.vco_n)", "v(xtop.fb)", "v(ref)"]
PROBES = WATCH + ["v(xtop.vcp)", "v(xtop.vcn)", "v(clk_out)", "i(vsup)", "v(xtop.up)", "v(xtop.dn)"]


class BenchError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def ramp(value):
    return f"pwl(0 0 {POWER_UP:g} {value:g})"


def bias_point(corner, folder):
    """Node voltages of the bias block at its operating point, pd low and fast high, named as in the loop deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bias_op.sp"
    deck.write_text(f"""* bias operating point for the loop deck's preset
.include "{corner.header}"
.include "{corner.netlist}"
vsup vdd 0 {corner.vdd:g}
vpd pd 0 0
vfast fast 0 {corner.vdd:g}
xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
.control
op
print all
.endc
.end
""")
    log = ngspice.run(deck, folder)
    state = {}
    for match in re.finditer(r"^(xbias\.\w+|ib_vco|ib_cp|vb_cml|ib_buf)\s*=\s*([-+\d.eE]+)", log, re.MULTILINE):
        state["xtop." + match.group(1)] = float(match.group(2))
    for port in ("ib_vco", "ib_cp", "vb_cml", "ib_buf"):
        if "xtop." + port not in state:
            raise BenchError(f"the bias operating point gave no {port}")
    return state


def deck_text(corner, band, trim, control, bias=None):
    """The whole loop, with the filter preset to `control` (vcp - vcn) about the pump's common mode.

    Given the bias block's operating point, the supply is up from the start
    and the bias nodes start there, so the pre-roll need not wait 50 to
    70 ns for ib_vco to settle.
    """
    vdd = corner.vdd
    codes = []
    for name, value, width in (("band", band, 4), ("trim", trim, 5), ("m", RATIO // 2, 4), ("icode", 0, 4)):
        for k, bit in enumerate(bits(value, width)):
            codes.append(f"v{name}{k} {name}{k} 0 {ramp(vdd * bit)}")
    cm = CM_SHARE * vdd
    plus, minus = cm + control / 2, cm - control / 2
    bias_lines = "\n".join(f".ic v({name})={value:.6g}" for name, value in sorted((bias or {}).items()))
    return f"""* rungyro whole loop
.include "{corner.header}"
.include "{corner.netlist}"
.include "{ROOT / 'circuits' / 'rungyro.sp'}"

vsup vdd 0 {ramp(vdd) if bias is None else f"pwl(0 0 {BIAS_RAMP:g} {vdd:g})"}
{chr(10).join(codes)}
vpd pd 0 0

* en rises after the bias, as after the trim's restart. hold stays low,
* so the control keeps its preset. fast keeps the ib_vco filter bypassed for
* the whole run: its fall belongs to acquisition, and the ib_vco kick it gives
* decays over 230 to 306 ns, longer than the step's settling.
venablesrc enablesrc 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + EDGE:.6e} {vdd:g})
renable enablesrc en {SOURCE_OHMS}
vfastsrc fastsrc 0 {ramp(vdd)}
rfast fastsrc fast {SOURCE_OHMS}
vholdsrc holdsrc 0 0
rhold holdsrc hold {SOURCE_OHMS}

* Until the step the reference generator follows fb, so that the phase
* detector, the pump and its CMFB work in lock through the pre-roll; vsel
* then hands the reference to the clock, whose first edge is the step.
bref refsrc 0 v=v(xtop.fb)*(1-v(sel))+v(clock)*v(sel)
vclock clock 0 0
vsel sel 0 0
rref refsrc ref {SOURCE_OHMS}
cw_en en 0 {{1f*wire_scale}}
cw_fast fast 0 {{1f*wire_scale}}
cw_hold hold 0 {{1f*wire_scale}}

xtop vdd 0 ref clk_out pd fast en hold band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ m0 m1 m2 m3 icode0 icode1 icode2 icode3 rungyro
cload clk_out 0 10f

* the pump's CMFB would take microseconds to bring the filter to its common mode
.ic v(xtop.vcp)={plus:.6f} v(xtop.vcn)={minus:.6f}
+ v(xtop.xfilter.c1p)={plus:.6f} v(xtop.xfilter.c1n)={minus:.6f}
{bias_lines}

.options acct method=trap
.end
"""


class LoopRun:
    """One ngspice session of the loop deck."""

    def __init__(self, corner, folder, band, trim, control, step, bias=None):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.control = control
        self.step = step
        deck = self.folder / "loop.sp"
        deck.write_text(deck_text(corner, band, trim, control, bias))
        self.session = ngspice.Session(deck, self.folder)
        try:
            self.devices = ngspice.count_expanded_devices(self.session.command("listing expand"))
        except SimulationError:
            self.session.close()
            raise
        self.now = 0.0
        self.pumping = False

    def advance(self, until):
        self.now = self.session.advance(until, f"tran 1p {TRAN_END:.6e} 0 {self.step:g} uic")

    def wave(self, probes=WATCH):
        return self.session.wave(probes)

    def vco_edges(self, data):
        return measure.differential_crossings(data["time"], data["v(xtop.vco_p)"], data["v(xtop.vco_n)"])

    def edges(self, data, name):
        return measure.crossings(data["time"], data[name], self.corner.vdd / 2, "rise")

    def frequency(self, data, start, stop):
        vco = self.vco_edges(data)
        vco = vco[(vco >= start) & (vco <= stop)]
        if vco.size < 10:
            raise BenchError(f"the VCO made {vco.size} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        return measure.frequency(vco)

    def preroll(self):
        """Run on until the VCO frequency is steady with the pump on; the end time and f over the last look."""
        self.advance(FIRST_LOOK)
        before = None
        while True:
            data = self.wave()
            if not self.pumping:
                fb = self.edges(data, "v(xtop.fb)")
                if np.count_nonzero(fb > ENABLE) < 3:
                    if self.now >= ENABLE + START_LIMIT:
                        raise BenchError(f"fb made fewer than three edges by {self.now * 1e9:.0f} ns")
                    self.advance(self.now + LOOK)
                    continue
                self.pump_on()
                self.advance(self.now + LOOK)
                continue
            try:
                f = self.frequency(data, self.now - LOOK, self.now)
            except BenchError:
                # the VCO may take its start-up time after en, and no longer
                if self.now - LOOK < ENABLE + START_LIMIT:
                    self.advance(self.now + LOOK)
                    continue
                raise
            if before is not None and abs(f / before - 1) < STEADY:
                return self.now, f
            if self.now >= MAX_PREROLL:
                raise BenchError(f"the VCO frequency was not steady by {MAX_PREROLL * 1e9:.0f} ns")
            before = f
            self.advance(self.now + LOOK)

    def pump_on(self):
        """The pump code rises now. The reference has followed fb for three edges or more, so the
        detector's power-up state is cleared and it sends reset pulses only."""
        vdd = self.corner.vdd
        for k, bit in enumerate(bits(ICODE, 4)):
            if bit:
                self.session.command(f"alter @vicode{k}[pwl] = [ 0 0 {self.now:.9e} 0 "
                                     f"{self.now + EDGE:.9e} {vdd:g} ]")
        self.pumping = True

    def place_reference(self, offset):
        """The clock's first edge `offset` after the next fb edge, taking over the reference; the step edge.

        The reference is handed over a quarter period before that fb edge,
        while it and the clock are both low.
        """
        data = self.wave()
        fb = self.edges(data, "v(xtop.fb)")
        if fb.size < 5:
            raise BenchError(f"only {fb.size} fb edges by {self.now * 1e9:.1f} ns")
        # The last two periods only: the VCO is still closing in on its
        # frequency through the pre-roll, and a mean over five put the step
        # up to 7 ps off its 100 ps.
        period = float(np.mean(np.diff(fb[-3:])))
        if abs(period * RATIO / TREF - RATIO) > 0.1 * RATIO:
            raise BenchError(f"the fb period is {period * 1e9:.3f} ns, far from {TREF * 1e9:.1f} ns")
        next_fb = fb[-1] + period
        while next_fb - HANDOVER < self.now + LEAD:
            next_fb += period
        first = next_fb + offset
        start = first - EDGE / 2
        handover = next_fb - HANDOVER
        vdd = self.corner.vdd
        command = self.session.command
        command(f"alter @vclock[pulse] = [ 0 {vdd:g} {start:.9e} {EDGE:g} {EDGE:g} "
                f"{TREF / 2 - EDGE:.6e} {TREF:.6e} ]")
        command(f"alter @vsel[pwl] = [ 0 0 {handover:.9e} 0 {handover + EDGE:.9e} 1 ]")
        return first

    def timepoints(self):
        return self.session.timepoints()

    def close(self):
        self.session.close()


def phase_trace(run, data, first):
    ref = run.edges(data, "v(ref)")
    fb = run.edges(data, "v(xtop.fb)")
    ref = ref[ref >= first - EDGE]
    if ref.size < 2:
        raise BenchError("fewer than two reference edges after the step")
    times, errors = measure.phase_errors(ref, fb[fb >= first - TREF / 2])
    return ref, fb, times, errors


# preset codes and control

def vco_preset(corner, folder, target_hz):
    """Band and trim from the vco bench's own trim search, with what it measured of f against control.

    Above 5 GHz the vco bench runs at a finer step than the loop deck, and
    trapezoidal integration slows an oscillator by (w h)^2 / 12, so the control is
    chosen for the frequency that the vco bench would show when the loop
    deck runs at target_hz.
    """
    from vco_bench import loop_preset, step_for
    found = loop_preset(folder, corner.header, corner.netlist, target_hz=target_hz)
    curve = found.get("fv")
    if not curve:
        raise BenchError("the vco bench gave no f(v) for the chosen band")
    bench_target = target_hz * (1 + trap_slowing(target_hz, STEPS[0])
                                - trap_slowing(target_hz, step_for(found["f_centre_hz"])))
    control, slope = preset_control(curve, bench_target)
    return int(found["band"]), int(found["trim"]), control, slope


def trap_slowing(frequency_hz, step):
    """Share of an oscillator's frequency lost to trapezoidal integration at this step."""
    return (2 * math.pi * frequency_hz * step) ** 2 / 12


def preset_control(curve, target_hz):
    """Control (vcp - vcn) for target_hz on measured (control, f) points, and the slope of f there.

    Three points or more take a parabola, since the V-to-I flattens towards
    the ends of the window; two take a line. The control must lie within
    half the span of the points beyond them, where f rises.
    """
    volts, freqs = (np.asarray(x, dtype=float) for x in zip(*sorted(curve)))
    if volts.size < 2 or np.unique(volts).size != volts.size or not np.all(np.isfinite(freqs)):
        raise BenchError(f"f(v) needs two distinct control points or more, not {list(curve)}")
    fit = np.poly1d(np.polyfit(volts, freqs, 2 if volts.size >= 3 else 1))
    span = volts[-1] - volts[0]
    low, high = volts[0] - span / 2, volts[-1] + span / 2
    found = []
    for root in (fit - target_hz).roots:
        if abs(root.imag) < 1e-9 and low <= root.real <= high and fit.deriv()(root.real) > 0:
            found.append(float(root.real))
    if not found:
        raise BenchError(f"no control between {low * 1e3:.0f} and {high * 1e3:.0f} mV gives "
                         f"{target_hz / 1e9:.4f} GHz on f(v) {[(v, round(f / 1e9, 4)) for v, f in zip(volts, freqs)]}")
    control = min(found, key=abs)
    return control, float(fit.deriv()(control))


def local_slope(points, slope):
    """Slope of f against control from the last two runs where they differ in control, else `slope`."""
    if slope <= 0:
        raise BenchError(f"the slope of f against control must be positive, not {slope:g}")
    if len(points) >= 2:
        (v0, f0), (v1, f1) = points[-2:]
        if v1 != v0:
            slope = (f1 - f0) / (v1 - v0)
            if slope <= 0:
                raise BenchError(f"f fell as the control rose: {f0 / 1e9:.5f} GHz at {v0 * 1e3:.2f} mV, "
                                 f"{f1 / 1e9:.5f} GHz at {v1 * 1e3:.2f} mV")
    return slope


def next_control(points, slope, target_hz):
    """Control for target_hz from the loop deck's runs so far, as (control, f) pairs.

    The last two runs give the local slope where they differ in control;
    a single run is corrected along `slope`, the vco bench's f(v).
    """
    if not points:
        raise BenchError("no control run to correct from")
    v1, f1 = points[-1]
    return v1 + (target_hz - f1) / local_slope(points, slope)


def kept_points(found):
    """The control runs at the step that the kept run used, as (control, f)."""
    return [(v, f) for v, f, step in found["points"] if step == found["step"]]


def is_step_abort(exc):
    return "timestep too small" in str(exc).lower()


# the whole loop through the phase step

def settle(run, first):
    """Run on a check at a time until the phase error has settled, plus AFTER_SETTLING cycles.

    Settled means the bench's rule (measure.settle_index) and also the
    strict rule of the model comparison, so that both read one trace.
    """
    from model.compare import CompareError, final_value
    run.advance(first + (SETTLE_WINDOW + 1) * TREF)
    settled_at = None
    while True:
        _, _, times, errors = phase_trace(run, run.wave(), first)
        settled = measure.settle_index(errors, LOCK_TOLERANCE, SETTLE_WINDOW, DRIFT) is not None
        if settled:
            try:
                final_value(times, errors, SETTLE_WINDOW, DRIFT)
            except CompareError:
                settled = False
        if not settled:
            settled_at = None
        elif settled_at is None:
            settled_at = run.now
        if settled_at is not None and run.now >= settled_at + AFTER_SETTLING * TREF:
            return
        if run.now >= first + MAX_SETTLE:
            return
        run.advance(run.now + CHECK)


def ten_cycles(run, first):
    run.advance(first + (SPLIT_CYCLES + 0.5) * TREF)


def loop_run(corner, folder, band, trim, control, slope, target_hz, error, after_step, bias=None):
    """One run of the loop deck whose pre-roll lands within TARGET_ERROR of target_hz, through the step.

    A run whose pre-roll misses is stopped there and the deck starts again
    at a control corrected from the runs so far. A run that stops on
    "timestep too small" starts again at the next finer step. Returns the
    waveforms, the first reference edge, the pre-roll and its f, the
    control runs as (control, f, step), the aborts and the step kept.
    """
    points, aborts = [], []
    steps = list(STEPS)
    for attempt in range(MAX_RUNS):
        run = LoopRun(corner, folder / f"run{attempt}", band, trim, control, steps[0], bias)
        try:
            preroll, f = run.preroll()
            points.append((control, f, run.step))
            print(f"# run {attempt}: {control * 1e3:.3f} mV, {f / 1e9:.5f} GHz at {preroll * 1e9:.1f} ns, "
                  f"steps of {run.step * 1e12:g} ps", flush=True)
            if abs(f / target_hz - 1) >= TARGET_ERROR:
                # trapezoidal integration runs the VCO slower at a longer step, so
                # only runs at this step give the slope
                here = [(v, g) for v, g, h in points if h == run.step]
                control = next_control(here, slope, target_hz)
                if abs(control) > CONTROL_LIMIT:
                    raise BenchError(f"{target_hz / 1e9:g} GHz needs {control * 1e3:.0f} mV of control in "
                                     f"band {band}, beyond the {CONTROL_LIMIT * 1e3:.0f} mV window")
                continue
            first = run.place_reference(-error)
            after_step(run, first)
            data = run.wave(PROBES)
            timepoints = run.timepoints()
            return {"data": data, "first": first, "preroll": preroll, "f_preset": f, "control": control,
                    "points": points, "aborts": aborts, "step": run.step, "devices": run.devices,
                    "device_timepoints": run.devices * timepoints}
        except SimulationError as exc:
            if not is_step_abort(exc) or len(steps) == 1:
                raise
            aborts.append((run.step, str(exc)))
            print(f"# run {attempt} stopped at steps of {run.step * 1e12:g} ps: {exc}", flush=True)
            steps.pop(0)
        finally:
            run.close()
    raise BenchError(f"no run of the loop deck reached the step in {MAX_RUNS} tries: "
                     f"control runs {[(round(v * 1e3, 3), round(f / 1e9, 5)) for v, f, _ in points]}, "
                     f"aborts at steps of {[a[0] * 1e12 for a in aborts]} ps")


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
    whole = min(locked, 16)
    start, stop = ref[-1 - whole], ref[-1]
    figures["spur_dbc"] = measure.spur_dbc(t, data["v(clk_out)"], FREF, start, whole, ratio=RATIO)
    figures["power_mw"] = 1e3 * measure.average_power(t, -data["i(vsup)"], vdd, start, stop)

    # frequency the loop had to acquire besides the phase step, from its control move
    control = data["v(xtop.vcp)"] - data["v(xtop.vcn)"]
    at_step = control_before(data, first)
    window = np.linspace(start, stop, 20001)
    in_lock = float(np.mean(np.interp(window, t, control)))
    figures["control_lock_mv"] = in_lock * 1e3
    if slope is not None:
        figures["acquired_ppm"] = 1e6 * (in_lock - at_step) * slope / (RATIO * FREF)
    return figures, trace, None


def control_before(data, first):
    """Mean control (vcp - vcn) over the reference cycle that ends just before the step's dn pulse."""
    t = data["time"]
    stop = first - 2 * STEP_LEAD
    window = np.linspace(stop - TREF, stop, 4001)
    if window[0] < t[0]:
        raise BenchError("the waveform starts less than a cycle before the step")
    return float(np.mean(np.interp(window, t, data["v(xtop.vcp)"] - data["v(xtop.vcn)"])))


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


def model_twin(corner, folder, band, trim, frequency_hz):
    """The model's run of the same step from the same codes and VCO frequency: its trace and other figures."""
    from model.twin import step_twin
    twin = step_twin(corner.header, corner.netlist, folder, band, trim, RATIO, ICODE, frequency_hz)
    figures = {"model_control_mv": twin["control"] * 1e3,
               "model_f_before_ghz": twin["figures"]["f_before_hz"] / 1e9,
               "model_kvco_ghz_per_v": twin["kvco"] / 1e9,
               "model_icp_ua": twin["icp"] * 1e6,
               "model_icp_dc_ua": twin["icp_dc"] * 1e6,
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
    preset_cpu = ngspice.child_cpu_seconds()

    problem = None
    bias = bias_point(corner, folder / "bias")
    if args.split:
        found = loop_run(corner, folder / "split", band, trim, guess, slope, target, SPLIT_ERROR, ten_cycles, bias)
        figures.update(split_figures(corner, found["data"], found["first"]))
    else:
        found = loop_run(corner, folder / "step", band, trim, guess, slope, target, STEP_ERROR, settle, bias)
        found_figures, trace, problem = full_figures(corner, found["data"], found["first"], folder,
                                                     local_slope(kept_points(found), slope))
        figures.update(first_cycles(corner, found["data"], found["first"])[0])
        figures.update(found_figures)
    transistor_cpu = ngspice.child_cpu_seconds() - preset_cpu

    # transistor figures go out before the model runs, so that a failure there leaves them in the log
    data, first = found["data"], found["first"]
    at_step = control_before(data, first)
    figures.update({
        "control_step_mv": at_step * 1e3,
        "band": band,
        "trim": trim,
        "control_guess_mv": guess * 1e3,
        "control_preset_mv": found["control"] * 1e3,
        "f_preset_ghz": found["f_preset"] / 1e9,
        "control_runs": len(found["points"]),
        "control_slope_ghz_per_v": local_slope(kept_points(found), slope) / 1e9,
        "step_aborts": len(found["aborts"]),
        "max_step_ps": found["step"] * 1e12,
        "preroll_ns": found["preroll"] * 1e9,
        "run_ns": (data["time"][-1] - first) * 1e9,
        "devices": found["devices"],
        "device_timepoints": found["device_timepoints"],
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
    # fit's f(v) is measured at another control common mode and load.
    model_trace, model_problem, late = None, None, {}
    try:
        model_trace, model_found = model_twin(corner, folder / "twin", band, trim, found["f_preset"])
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
