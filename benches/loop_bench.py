#!/usr/bin/env python3
"""Transistor loop of the whole PLL through a reference phase step (bench `loop`).

Run it through signoff: signoff sim signoff/rungyro.toml loop --corner tt.
With --split it runs the transistor half of the specification's split
(ten reference cycles started in lock) in place of the whole settling run.
"""

import argparse
import csv
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rungyro import measure, ngspice  # noqa: E402
from rungyro.measure import MeasureError  # noqa: E402
from rungyro.ngspice import SimulationError  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
RATIO = 20
ICODE = 8
EDGE = 20e-12
SOURCE_OHMS = 200
POWER_UP = 1e-9
ENABLE = 20e-9
CM_SHARE = 0.643

# Longer steps abort (timestep too small) on the first edges of the divider
# chain: 4 ps at 2.4 ns and 3.5 ps at 13 ns at tt, 3 ps at 28 ns at ff.
MAX_STEP = 2.5e-12
TRAN_END = 2e-6

STEP_ERROR = -100e-12
SPLIT_ERROR = -15e-12
SPLIT_CYCLES = 10
LOCK_TOLERANCE = 20e-12
SETTLE_WINDOW = 8
DRIFT = 1e-12
AFTER_SETTLING = 8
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


def deck_text(corner, band, trim, control):
    """The whole loop, with the filter preset to `control` (vcp - vcn) about the pump's common mode."""
    vdd = corner.vdd
    codes = []
    for name, value, width in (("band", band, 4), ("trim", trim, 5), ("m", RATIO // 2, 4), ("icode", 0, 4)):
        for k, bit in enumerate(bits(value, width)):
            codes.append(f"v{name}{k} {name}{k} 0 {ramp(vdd * bit)}")
    cm = CM_SHARE * vdd
    plus, minus = cm + control / 2, cm - control / 2
    return f"""* rungyro whole loop
.include "{corner.header}"
.include "{corner.netlist}"
.include "{ROOT / 'circuits' / 'rungyro.sp'}"

vsup vdd 0 {ramp(vdd)}
{chr(10).join(codes)}
vpd pd 0 0

* en rises once the bias is up, as after the trim's restart; fast keeps the
* ib_vco filter bypassed and hold stays low, so the control keeps its preset
venablesrc enablesrc 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + EDGE:.6e} {vdd:g})
renable enablesrc en {SOURCE_OHMS}
vfastsrc fastsrc 0 {ramp(vdd)}
rfast fastsrc fast {SOURCE_OHMS}
vholdsrc holdsrc 0 0
rhold holdsrc hold {SOURCE_OHMS}
vrefsrc refsrc 0 0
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

.options acct method=trap
.end
"""


class LoopRun:
    """One ngspice session of the loop deck."""

    def __init__(self, corner, folder, band, trim, control):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.control = control
        deck = self.folder / "loop.sp"
        deck.write_text(deck_text(corner, band, trim, control))
        self.session = ngspice.Session(deck, self.folder)
        try:
            self.devices = ngspice.count_expanded_devices(self.session.command("listing expand"))
        except SimulationError:
            self.session.close()
            raise
        self.now = 0.0

    def advance(self, until):
        self.now = self.session.advance(until, f"tran 1p {TRAN_END:.6e} 0 {MAX_STEP:g} uic")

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

    def preroll(self, until=None):
        """Run on until the VCO frequency is steady (or to `until`); the end time and f over the last look."""
        if until is not None:
            self.advance(until)
            return until, self.frequency(self.wave(), until - LOOK, until)
        self.advance(FIRST_LOOK)
        before = None
        while True:
            try:
                f = self.frequency(self.wave(), self.now - LOOK, self.now)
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

    def place_reference(self, offset):
        """First reference edge `offset` after the next fb edge; fast falls and the pump comes on with it."""
        data = self.wave()
        fb = self.edges(data, "v(xtop.fb)")
        if fb.size < 5:
            raise BenchError(f"only {fb.size} fb edges by {self.now * 1e9:.1f} ns")
        period = float(np.mean(np.diff(fb[-5:])))
        if abs(period * RATIO / TREF - RATIO) > 0.1 * RATIO:
            raise BenchError(f"the fb period is {period * 1e9:.3f} ns, far from {TREF * 1e9:.1f} ns")
        next_fb = fb[-1] + period
        while next_fb < self.now + LEAD:
            next_fb += period
        first = next_fb + offset
        start = first - EDGE / 2
        vdd = self.corner.vdd
        command = self.session.command
        command(f"alter @vrefsrc[pulse] = [ 0 {vdd:g} {start:.9e} {EDGE:g} {EDGE:g} "
                f"{TREF / 2 - EDGE:.6e} {TREF:.6e} ]")
        command(f"alter @vfastsrc[pwl] = [ 0 0 {POWER_UP:g} {vdd:g} {start:.9e} {vdd:g} {start + EDGE:.9e} 0 ]")
        for k, bit in enumerate(bits(ICODE, 4)):
            if bit:
                command(f"alter @vicode{k}[pwl] = [ 0 0 {start:.9e} 0 {start + EDGE:.9e} {vdd:g} ]")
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
    """Band and trim from the vco bench's own trim search, with what it measured of f against control."""
    from vco_bench import loop_preset
    found = loop_preset(folder, corner.header, corner.netlist, target_hz=target_hz)
    curve = found.get("f_of_v")
    if curve:
        volts, freqs = zip(*sorted(curve))
        control = float(np.interp(target_hz, freqs, volts))
        slope = float(np.polyfit(volts, freqs, 1)[0])
    else:
        slope = KVCO_PER_F * found["f_centre_hz"]
        control = (target_hz - found["f_centre_hz"]) / slope
    return int(found["band"]), int(found["trim"]), control, slope


def measure_control(corner, folder, band, trim, guess, slope, target_hz):
    """Control preset for target_hz, from runs of the loop deck itself with the pump at icode 0.

    A second run at the control corrected by `slope` gives the local slope,
    and the preset is interpolated from the two. Returns the preset, the
    pre-roll length, the runs as (control, f) and the deck's device count.
    """
    points = []
    preroll = None
    control = guess
    for attempt in range(2):
        run = LoopRun(corner, folder / f"control{attempt}", band, trim, control)
        try:
            preroll, f = run.preroll(preroll)
        finally:
            run.close()
        points.append((control, f))
        print(f"# control run {attempt}: {control * 1e3:.3f} mV, {f / 1e9:.5f} GHz at {preroll * 1e9:.1f} ns",
              flush=True)
        if abs(f / target_hz - 1) < TARGET_ERROR:
            return control, preroll, points, run.devices
        control = control + (target_hz - f) / slope
        if abs(control) > 2 * CONTROL_LIMIT:
            raise BenchError(f"{target_hz / 1e9:g} GHz lies far outside band {band}: {f / 1e9:.4f} GHz "
                             f"at {points[-1][0] * 1e3:.1f} mV")
    (v0, f0), (v1, f1) = points
    if f1 == f0:
        raise BenchError("two control presets gave the same frequency")
    control = v1 + (target_hz - f1) * (v1 - v0) / (f1 - f0)
    if abs(control) > CONTROL_LIMIT:
        raise BenchError(f"{target_hz / 1e9:g} GHz needs {control * 1e3:.0f} mV of control in band {band}, "
                         f"beyond the {CONTROL_LIMIT * 1e3:.0f} mV window")
    return control, preroll, points, run.devices


# the whole loop through the phase step

def full_run(corner, folder, band, trim, control, preroll):
    run = LoopRun(corner, folder, band, trim, control)
    try:
        _, f_preset = run.preroll(preroll)
        first = run.place_reference(-STEP_ERROR)
        run.advance(first + (SETTLE_WINDOW + 1) * TREF)
        settled_at = None
        while True:
            data = run.wave()
            _, _, times, errors = phase_trace(run, data, first)
            if measure.settle_index(errors, LOCK_TOLERANCE, SETTLE_WINDOW, DRIFT) is None:
                settled_at = None
            elif settled_at is None:
                settled_at = run.now
            if settled_at is not None and run.now >= settled_at + AFTER_SETTLING * TREF:
                break
            if run.now >= first + MAX_SETTLE:
                break
            run.advance(run.now + CHECK)
        data = run.wave(PROBES)
        timepoints = run.timepoints()
    finally:
        run.close()
    return data, first, f_preset, run.devices * timepoints, run.devices


def full_figures(corner, data, first, folder):
    """Figures of the settling run, and what stops it from counting (None once it has settled)."""
    vdd = corner.vdd
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(xtop.fb)"], vdd / 2, "rise")
    ref = ref[ref >= first - EDGE]
    times, errors = measure.phase_errors(ref, fb[fb >= first - TREF / 2])
    write_trace(folder / "phase_error.csv", times - times[0], errors)
    figures = {"first_error_ps": errors[0] * 1e12, "final_error_ps": errors[-1] * 1e12}
    for pump in ("up", "dn"):
        widths = measure.pulse_widths(t, data[f"v(xtop.{pump})"], vdd / 2, first - EDGE, 8)
        for k, width in enumerate(widths, 1):
            figures[f"{pump}_width_cycle{k}_ps"] = width * 1e12
    step = measure.step_figures(times, errors, LOCK_TOLERANCE, SETTLE_WINDOW, DRIFT)
    if step is None:
        return figures, (f"not settled {(t[-1] - first) * 1e9:.0f} ns after the step, last errors "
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
        return figures, f"{locked} locked cycles after settling"
    whole = min(locked, 16)
    start, stop = ref[-1 - whole], ref[-1]
    figures["spur_dbc"] = measure.spur_dbc(t, data["v(clk_out)"], FREF, start, whole, ratio=RATIO)
    figures["power_mw"] = 1e3 * measure.average_power(t, -data["i(vsup)"], vdd, start, stop)
    return figures, None


def write_trace(path, times, errors):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_from_first_edge_s", "phase_error_s"])
        writer.writerows(zip(times.tolist(), errors.tolist()))


# ten reference cycles on transistors, started in lock

def split_run(corner, folder, band, trim, control, preroll):
    run = LoopRun(corner, folder, band, trim, control)
    try:
        _, f_preset = run.preroll(preroll)
        first = run.place_reference(-SPLIT_ERROR)
        run.advance(first + (SPLIT_CYCLES + 0.5) * TREF)
        data = run.wave(PROBES)
        timepoints = run.timepoints()
    finally:
        run.close()
    return data, first, f_preset, run.devices * timepoints, run.devices


def split_figures(corner, data, first):
    vdd = corner.vdd
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(xtop.fb)"], vdd / 2, "rise")
    ref = ref[ref >= first - EDGE][:SPLIT_CYCLES + 1]
    if ref.size < SPLIT_CYCLES + 1:
        raise BenchError(f"{ref.size} reference edges in the split run, not {SPLIT_CYCLES + 1}")
    times, errors = measure.phase_errors(ref, fb[fb >= first - TREF / 2])
    if times.size != ref.size:
        raise BenchError("a reference edge of the split run has no fb edge beside it")
    vco = measure.differential_crossings(t, data["v(xtop.vco_p)"], data["v(xtop.vco_n)"])
    counts = measure.cycle_counts(ref, vco)
    control = np.interp(ref, t, data["v(xtop.vcp)"] - data["v(xtop.vcn)"])
    start, stop = ref[2], ref[-1]
    return {
        "count_errors": int(np.count_nonzero(counts != RATIO)),
        "correction_sign": measure.correction_sign(errors, control),
        "first_error_ps": errors[0] * 1e12,
        "last_error_ps": errors[-1] * 1e12,
        "control_move_mv": (control[-1] - control[0]) * 1e3,
        "spur_dbc": measure.spur_dbc(t, data["v(clk_out)"], FREF, start, SPLIT_CYCLES - 2, ratio=RATIO),
        "power_mw": 1e3 * measure.average_power(t, -data["i(vsup)"], vdd, start, stop),
    }


def model_half(corner):
    """Settling figures of the behavioural loop at this corner, or None while the model is not built."""
    try:
        from model.phase_step import settling
    except ModuleNotFoundError as exc:
        if exc.name not in ("model", "model.phase_step"):
            raise
        return None
    return settling(corner.header)


# report

def plot(path, data, first, title):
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
    bottom.plot((times - first) * 1e9, errors * 1e12, "o-", ms=3)
    for level in (-20, 20):
        bottom.axhline(level, color="grey", lw=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time from the first reference edge (ns)")
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--split", action="store_true", help="ten cycles started in lock, and the model's settling")
    parser.add_argument("--codes", default=None, help="band,trim in place of the trim search, for design work")
    args = parser.parse_args(argv)
    corner = ngspice.Corner.from_environment()
    folder = corner.folder
    target = RATIO * FREF
    start = time.time()
    figures = {}

    # band and trim, then the control preset from the loop deck itself
    if args.codes:
        band, trim = (int(x) for x in args.codes.split(","))
        guess, slope = 0.0, KVCO_PER_F * target
    else:
        band, trim, guess, slope = vco_preset(corner, folder / "preset", target)
    preset_cpu = ngspice.child_cpu_seconds()
    control, preroll, points, devices = measure_control(corner, folder, band, trim, guess, slope, target)
    control_cpu = ngspice.child_cpu_seconds() - preset_cpu

    problem = None
    if args.split:
        data, first, f_preset, device_timepoints, devices = split_run(corner, folder / "split", band, trim,
                                                                      control, preroll)
        figures.update(split_figures(corner, data, first))
        model = model_half(corner)
        if model is None:
            print("# the behavioural model is not built, so its settling figures are not printed")
        else:
            figures.update(model)
    else:
        data, first, f_preset, device_timepoints, devices = full_run(corner, folder / "step", band, trim,
                                                                     control, preroll)
        plot(folder / "lock.png", data, first,
             f"Transistor loop at {corner.name}, N = {RATIO}, band {band}, trim {trim}")
        found, problem = full_figures(corner, data, first, folder)
        figures.update(found)

    figures.update({
        "band": band,
        "trim": trim,
        "control_preset_mv": control * 1e3,
        "f_preset_ghz": f_preset / 1e9,
        "control_runs": len(points),
        "preroll_ns": preroll * 1e9,
        "run_ns": (data["time"][-1] - first) * 1e9,
        "devices": devices,
        "device_timepoints": device_timepoints,
        "preset_cpu_seconds": preset_cpu,
        "control_cpu_seconds": control_cpu,
        "cpu_seconds": ngspice.child_cpu_seconds(),
        "wall_seconds": time.time() - start,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, BenchError, FileNotFoundError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
