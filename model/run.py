"""Runs of the behavioural model: the phase step from preset codes and control."""

from pathlib import Path

import numpy as np

from rungyro import libraries, measure, ngspice

from . import compare
from .blocks import PUMP_CM_SHARE, unique_time
from .fit import params_text

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "rungyro.sp"
OSDI = ROOT / "build" / "model" / "vco.osdi"

FREF = 250e6
TREF = 1 / FREF
EDGE = 20e-12
POWER_UP = 1e-9
ENABLE = 2e-9
EARLIEST_FB = 40e-9
LATEST_FB = 80e-9
STEP_OFFSET = 100e-12
TSTEP = 0.5e-12
MAX_SETTLE = 1e-6
CORE = "xtop.xanalog"
PROBES = ["v(ref)", "v(xtop.fb)", f"v({CORE}.vcp)", f"v({CORE}.vcn)"]


class ModelError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def level_source(name, node, level):
    return f"v{name} {node} 0 pwl(0 0 {POWER_UP:g} {level:g})"


def code_sources(vdd, codes, pump_off=True):
    """The codes as static sources: band, trim, M, icode, then pd, fast, hold and en.

    The calibration logic takes this place once it runs in the model
    through d_cosim. The pump code sources start at 0 when `pump_off`, so
    the preset control holds until the bench switches the pump on.
    """
    band, trim, ratio_m, icode = codes
    lines = []
    for name, value, width in (("band", band, 4), ("trim", trim, 5), ("m", ratio_m, 4), ("icode", icode, 4)):
        for k, bit in enumerate(bits(value, width)):
            level = 0 if (name == "icode" and pump_off) else vdd * bit
            lines.append(level_source(f"{name}{k}", f"{name}{k}", level))
    lines += ["vpd pd 0 0", "vfast fast 0 0", "vhold hold 0 0",
              f"ven en 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + EDGE:.6e} {vdd:g})"]
    return "\n".join(lines)


def deck_text(corner, params, codes, control):
    """Model deck at the corner with codes (band, trim, M, icode) and the preset control."""
    try:
        libraries.require_fresh([libraries.OSDI])
    except libraries.LibraryError as exc:
        raise ModelError(str(exc)) from exc
    vdd = corner.vdd
    cm = PUMP_CM_SHARE * vdd
    return f"""* rungyro model: phase step from preset codes and control
{corner.includes()}.include "{params}"
.include "{MODEL}"

vsup vdd 0 pwl(0 0 {POWER_UP:g} {vdd:g})
{code_sources(vdd, codes)}
vref ref 0 pulse(0 0 0 {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:.6e} {TREF:.6e})
xtop vdd 0 ref clk_out pd fast en hold band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ m0 m1 m2 m3 icode0 icode1 icode2 icode3 rungyro
cload clk_out 0 10f

.ic v({CORE}.vcp)={cm + control / 2:.6f} v({CORE}.vcn)={cm - control / 2:.6f}
+ v({CORE}.c1p)={cm + control / 2:.6f} v({CORE}.c1n)={cm - control / 2:.6f}
.options method=trap
.control
pre_osdi {OSDI}
.endc
.end
"""


class ModelRun:
    """One model deck in an ngspice session, run on in pieces."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd

    def advance(self, until):
        return self.session.advance(until, f"tran {TSTEP:g} {MAX_SETTLE + LATEST_FB + 1e-6:.6e} 0 {TSTEP:g} uic")

    def data(self):
        return unique_time(self.session.wave(PROBES, "model.txt"))

    def edges(self, wave, node):
        return measure.crossings(wave["time"], wave[node], self.vdd / 2, "rise")


def steady_fb(edges, count=4, spread=0.005):
    """True when the last `count` fb periods agree within `spread`."""
    if edges.size < count + 1:
        return False
    periods = np.diff(edges[-count - 1:])
    return periods.max() - periods.min() <= spread * periods.mean()


def phase_step(corner, fit, codes, control, folder=None, step_offset=STEP_OFFSET, max_settle=MAX_SETTLE):
    """The transistor loop bench's phase step, run in the model.

    The VCO runs at the preset control with the pump off; once fb is
    steady the first reference edge is placed `step_offset` after an fb
    edge and the pump code is applied on it. The run goes on a reference
    cycle at a time until the last 16 phase errors drift by less than 1 ps.
    Returns the trace (times from the first reference edge, errors) and
    figures.
    """
    folder = Path(folder or corner.folder / "model_step")
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "params.spice"
    params.write_text(params_text(fit, TSTEP))
    deck = folder / "model_step.sp"
    deck.write_text(deck_text(corner, params, codes, control))
    icode = codes[3]
    vdd = corner.vdd
    before = ngspice.child_cpu_seconds()
    with ngspice.Session(deck, folder) as session:
        run = ModelRun(session, vdd)
        now = run.advance(EARLIEST_FB)
        fb = run.edges(run.data(), "v(xtop.fb)")
        while not steady_fb(fb):
            if now >= LATEST_FB:
                raise ModelError(f"model fb not steady by {LATEST_FB * 1e9:.0f} ns")
            now = run.advance(now + TREF)
            fb = run.edges(run.data(), "v(xtop.fb)")
        period = float(np.mean(np.diff(fb[-5:])))
        next_fb = fb[-1] + period
        while next_fb < now + 0.5e-9:
            next_fb += period
        ref_first = next_fb + step_offset
        t0 = ref_first - EDGE / 2
        place_reference(session, t0, vdd)
        for k, bit in enumerate(bits(icode, 4)):
            if bit:
                session.command(f"alter @vicode{k}[pwl] = [ 0 0 {t0:.6e} 0 {t0 + EDGE:.6e} {vdd:g} ]")

        now = run.advance(ref_first + 30 * TREF)
        while True:
            wave = run.data()
            times, errors = trace_after(run, wave, ref_first)
            if errors.size >= 16 and np.ptp(errors[-16:]) < compare.DRIFT:
                break
            if now >= ref_first + max_settle:
                raise ModelError(f"the model had not settled {max_settle * 1e9:.0f} ns after the step")
            now = run.advance(now + 16 * TREF)
        log = session.command("rusage all")
    corner.cost.add("model step", ngspice.child_cpu_seconds() - before)
    figures = compare.step_figures(times, errors)
    figures.update(ref_first=ref_first, fb_period=period, timepoints=ngspice.timepoints(log))
    return {"times": times, "errors": errors, "figures": figures, "wave": wave}


def place_reference(session, t0, vdd):
    """Replace the held reference by a 250 MHz clock whose first edge starts at t0."""
    session.command(f"alter @vref[pulse] = [ 0 {vdd:g} {t0:.6e} {EDGE:g} {EDGE:g} "
                    f"{TREF / 2 - EDGE:.6e} {TREF:.6e} ]")


def trace_after(run, wave, ref_first):
    ref = run.edges(wave, "v(ref)")
    fb = run.edges(wave, "v(xtop.fb)")
    ref = ref[ref >= ref_first - EDGE]
    fb = fb[fb >= ref_first - TREF / 2]
    if ref.size < 2:
        return np.array([]), np.array([])
    times, errors = measure.phase_errors(ref, fb)
    return times - times[0], errors
