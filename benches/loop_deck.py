"""The whole loop deck on transistors and its runs through the phase step."""

from pathlib import Path

import numpy as np

from rungyro import logic_codes, measure, ngspice
from rungyro.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent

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

# Largest time step. The kit's devices have no voltage limiting, so Newton can
# diverge at a floating node that an edge pulls within one long step, and
# ngspice never recovers from the NaN. signoff voids a run whose output
# mentions "timestep too small", so such a stop fails the bench at once
# instead of being retried at a finer step.
STEP = 4e-12
TRAN_END = 2e-6
MAX_RUNS = 5
HANDOVER = TREF / 4

LOCK_TOLERANCE = 20e-12
SETTLE_WINDOW = 8
DRIFT = 1e-12
SPUR_CYCLES = 16
CHECK = 2 * TREF
MAX_SETTLE = 800e-9
SPLIT_CYCLES = 10

FIRST_LOOK = 40e-9
LOOK = 4e-9
START_LIMIT = 30e-9
STEADY = 2e-5
CM_STEADY = 0.05e-3
# The oscillator settles within a few ppm about 40 ns after en (25 ppm at
# 48 ns at tt), so neither the pre-roll nor the oscillator deck ends earlier.
VCO_READY = 60e-9
MAX_PREROLL = 200e-9
LEAD = 1e-9
TARGET_ERROR = 2e-4
CONTROL_LIMIT = 0.12

WATCH = ["v(xtop.vco_p)", "v(xtop.vco_n)", "v(xtop.fb)", "v(ref)", "v(xtop.vcp)", "v(xtop.vcn)"]
PROBES = WATCH + ["v(clk_out)", "i(vsup)", "v(xtop.up)", "v(xtop.dn)"]
CODES = (("band", 4), ("trim", 5), ("m", 4), ("icode", 4))


class BenchError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def window_mean(t, v, start, stop):
    """Mean of v over [start, stop], which must lie within the run."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("a trace must hold two finite points or more, with one value a time")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise BenchError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, t, v)))


def common_mode_looks(t, plus, minus, now):
    """Mean common mode of the control over the last look to `now` and over the look before it."""
    cm = (np.asarray(plus, dtype=float) + np.asarray(minus, dtype=float)) / 2
    return window_mean(t, cm, now - LOOK, now), window_mean(t, cm, now - 2 * LOOK, now - LOOK)


def ramp(value):
    return f"pwl(0 0 {POWER_UP:g} {value:g})"


def code_sources(vdd, values):
    """A source behind SOURCE_OHMS for every code bit, as the logic drives them; values by code name."""
    lines = []
    for name, width in CODES:
        for k, bit in enumerate(bits(values[name], width)):
            lines.append(f"v{name}{k} {name}{k}src 0 {ramp(vdd * bit)}")
            lines.append(f"r{name}{k} {name}{k}src {name}{k} {SOURCE_OHMS}")
    return "\n".join(lines)


def deck_text(corner, band, trim, control, bias=None):
    """The whole loop, with the filter preset to `control` (vcp - vcn) about the pump's common mode.

    Given the bias block's operating point, the supply is up from the start
    and the bias nodes start there, so the pre-roll need not wait 50 to
    70 ns for ib_vco to settle.
    """
    vdd = corner.vdd
    codes = code_sources(vdd, {"band": band, "trim": trim, "m": RATIO // 2, "icode": 0})
    cm = CM_SHARE * vdd
    plus, minus = cm + control / 2, cm - control / 2
    bias_lines = "\n".join(f".ic v({name})={value:.6g}" for name, value in sorted((bias or {}).items()))
    return f"""* rungyro whole loop
.include "{corner.header}"
.include "{corner.netlist}"
.include "{ROOT / 'circuits' / 'rungyro.sp'}"

vsup vdd 0 {ramp(vdd) if bias is None else f"pwl(0 0 {BIAS_RAMP:g} {vdd:g})"}
{codes}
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
        """Run on until the VCO frequency and the control's common mode are steady with the pump on.

        The pump code's edge takes 3 to 5 mV off the common mode, which the
        pump's CM loops restore over 30 to 50 ns, and f follows the common
        mode by about 1.35e-4 a mV, so a step taken before it has settled
        carries a frequency step as well. Returns the end time, f over the
        last look and the common mode there.
        """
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
            cm, cm_before = common_mode_looks(data["time"], data["v(xtop.vcp)"], data["v(xtop.vcn)"], self.now)
            steady = before is not None and abs(f / before - 1) < STEADY and abs(cm - cm_before) < CM_STEADY
            if steady and self.now >= VCO_READY:
                return self.now, f, cm
            if self.now >= MAX_PREROLL:
                raise BenchError(f"the VCO frequency and the control's common mode were not steady by "
                                 f"{MAX_PREROLL * 1e9:.0f} ns (last look {f / 1e9:.6f} GHz, common mode "
                                 f"{cm_before * 1e3:.2f} then {cm * 1e3:.2f} mV)")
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


def locked_after_step(data, first, vdd):
    """Locked cycles (measure.locked_cycles) of the reference edges from the step on."""
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(xtop.fb)"], vdd / 2, "rise")
    vco = measure.differential_crossings(t, data["v(xtop.vco_p)"], data["v(xtop.vco_n)"])
    return measure.locked_cycles(ref[ref >= first - EDGE], fb, vco, RATIO, LOCK_TOLERANCE, SETTLE_WINDOW, DRIFT)


# control runs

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
    a single run is corrected along `slope`.
    """
    if not points:
        raise BenchError("no control run to correct from")
    v1, f1 = points[-1]
    return v1 + (target_hz - f1) / local_slope(points, slope)


# through the phase step

def settle(run, first):
    """Run on a check at a time until the phase error has settled and SPUR_CYCLES cycles are locked.

    Settled means the bench's rule (measure.settle_index) and also the
    strict rule of the model comparison, so that both read one trace. A run
    that gets there by MAX_SETTLE after the step stops there, and the
    figures tell what it missed.
    """
    from model.compare import CompareError, final_value
    run.advance(first + (SETTLE_WINDOW + 1) * TREF)
    while True:
        data = run.wave()
        _, _, times, errors = phase_trace(run, data, first)
        settled = measure.settle_index(errors, LOCK_TOLERANCE, SETTLE_WINDOW, DRIFT) is not None
        if settled:
            try:
                final_value(times, errors, SETTLE_WINDOW, DRIFT)
            except CompareError:
                settled = False
        if settled and locked_after_step(data, first, run.corner.vdd) >= SPUR_CYCLES:
            return
        if run.now >= first + MAX_SETTLE:
            return
        run.advance(run.now + CHECK)


def ten_cycles(run, first):
    run.advance(first + (SPLIT_CYCLES + 0.5) * TREF)


def loop_run(corner, folder, band, trim, control, slope, target_hz, error, after_step, bias=None):
    """One run of the loop deck whose pre-roll lands within TARGET_ERROR of target_hz, through the step.

    A run whose pre-roll misses is stopped there and the deck starts again
    at a control corrected from the runs so far. Returns the waveforms, the
    first reference edge, the pre-roll with its f and common mode, and the
    control runs as (control, f).
    """
    points = []
    for attempt in range(MAX_RUNS):
        run = LoopRun(corner, folder / f"run{attempt}", band, trim, control, STEP, bias)
        try:
            preroll, f, common_mode = run.preroll()
            points.append((control, f))
            print(f"# run {attempt}: {control * 1e3:.3f} mV, {f / 1e9:.6f} GHz and {common_mode * 1e3:.2f} mV of "
                  f"common mode at {preroll * 1e9:.1f} ns", flush=True)
            if abs(f / target_hz - 1) >= TARGET_ERROR:
                control = next_control(points, slope, target_hz)
                if abs(control) > CONTROL_LIMIT:
                    raise BenchError(f"{target_hz / 1e9:g} GHz needs {control * 1e3:.0f} mV of control in "
                                     f"band {band}, beyond the {CONTROL_LIMIT * 1e3:.0f} mV window")
                continue
            first = run.place_reference(-error)
            after_step(run, first)
            data = run.wave(PROBES)
            timepoints = run.timepoints()
            return {"data": data, "first": first, "preroll": preroll, "f_preset": f, "cm_preset": common_mode,
                    "control": control, "points": points, "step": run.step, "devices": run.devices,
                    "device_timepoints": run.devices * timepoints}
        finally:
            run.close()
    raise BenchError(f"no run of the loop deck reached the step in {MAX_RUNS} tries: "
                     f"control runs {[(round(v * 1e3, 3), round(f / 1e9, 5)) for v, f in points]}")
