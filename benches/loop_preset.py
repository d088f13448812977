"""Preset of the loop deck: the bias operating point, band and trim, and the control for the target."""

import math
import re
from pathlib import Path

import numpy as np

from loop_deck import (BIAS_RAMP, CM_SHARE, CM_STEADY, CONTROL_LIMIT, EDGE, ENABLE, FIRST_LOOK, ICODE, LOOK,
                       RATIO, SOURCE_OHMS, STEP, TREF, VCO_READY, BenchError, bits, code_sources, common_mode_looks,
                       window_mean)
from rungyro import measure, ngspice

# Pump deck on the loop deck's timeline: the pump code rises at the first
# look, half a nanosecond after a reference edge, and the clock starts four
# cycles earlier, where fb starts once en has risen.
PUMP_ON = FIRST_LOOK
CLOCK_START = PUMP_ON - 0.5e-9 - 4 * TREF - EDGE / 2

# The pump deck runs at a finer step than the loop deck: at 4 ps it stopped on
# a time step too small at tt, on the clock's falling edge after the pump came on.
PUMP_STEP = 3e-12
PUMP_LIMIT = 200e-9

# oscillator deck: the control's second point, and the secant search from there
CONTROL_STEP = 2e-3
DECK_TOLERANCE = 5e-5
DECK_POINTS = 5
CM_PROBE = 5e-3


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


# band, trim and f(v) from the vco bench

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
    bench_target = target_hz * (1 + trap_slowing(target_hz, STEP)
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


# The vco bench holds the control's common mode at 0.45 V, while the loop
# deck's pump holds it near CM_SHARE vdd and each reset pulse moves it once
# the pump is on, and the loop deck's start from uic also pulls vcp - vcn
# off its preset. f follows the common mode closely enough that the first
# pre-roll used to miss. Two short decks correct the control before the
# loop runs: the pump alone gives the common mode and the move of vcp - vcn
# that the loop deck will see, and the oscillator alone gives f there.

def pump_deck_text(corner, control, bias, step=PUMP_STEP):
    """Bias, pump, filter and detector, ref and fb from one clock, the pump code rising at PUMP_ON."""
    vdd = corner.vdd
    cm = CM_SHARE * vdd
    plus, minus = cm + control / 2, cm - control / 2
    levels = bits(ICODE, 4)
    icode = "\n".join(f"vicode{k} icode{k}src 0 pwl(0 0 {PUMP_ON:g} 0 {PUMP_ON + EDGE:.6e} {vdd * bit:g})\n"
                      f"ricode{k} icode{k}src icode{k} {SOURCE_OHMS}" for k, bit in enumerate(levels))
    return f"""* loop preset: the control's common mode under the pump
.include "{corner.header}"
.include "{corner.netlist}"

vsup vdd 0 pwl(0 0 {BIAS_RAMP:g} {vdd:g})
vpd pd 0 0
vfastsrc fastsrc 0 {vdd:g}
rfast fastsrc fast {SOURCE_OHMS}
vholdsrc holdsrc 0 0
rhold holdsrc hold {SOURCE_OHMS}
{icode}

* ref and fb together, as in the loop deck's pre-roll
vclock clock 0 pulse(0 {vdd:g} {CLOCK_START:g} {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:.6e} {TREF:.6e})
rref clock ref {SOURCE_OHMS}
rfb clock fb {SOURCE_OHMS}

xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
xpfd vdd 0 ref fb up upb dn dnb wide pfd
xcp vdd 0 up upb dn dnb vcp vcn icode0 icode1 icode2 icode3 hold ib_cp cp
xfilter vcp vcn hold vdd 0 filter

cw_ib_cp ib_cp 0 {{1f*wire_scale}}
cw_ref ref 0 {{1f*wire_scale}}
cw_fb fb 0 {{1f*wire_scale}}
cw_up up 0 {{1f*wire_scale}}
cw_upb upb 0 {{1f*wire_scale}}
cw_dn dn 0 {{1f*wire_scale}}
cw_dnb dnb 0 {{1f*wire_scale}}
cw_wide wide 0 {{1f*wire_scale}}
cw_vcp vcp 0 {{1f*wire_scale}}
cw_vcn vcn 0 {{1f*wire_scale}}
cw_hold hold 0 {{1f*wire_scale}}
cw_icode0 icode0 0 {{1f*wire_scale}}
cw_icode1 icode1 0 {{1f*wire_scale}}
cw_icode2 icode2 0 {{1f*wire_scale}}
cw_icode3 icode3 0 {{1f*wire_scale}}

.ic v(vcp)={plus:.6f} v(vcn)={minus:.6f} v(xfilter.c1p)={plus:.6f} v(xfilter.c1n)={minus:.6f}
{bias_lines(bias, "xtop.")}

.options acct method=trap
.end
"""


def bias_lines(bias, prefix):
    """The bias block's operating point as .ic lines, its names without the loop deck's prefix."""
    return "\n".join(f".ic v({name[len(prefix):]})={value:.6g}" for name, value in sorted(bias.items())
                     if name.startswith(prefix))


def pump_control(corner, folder, control, bias):
    """Common mode of vcp and vcn once it is steady under the pump, the move of vcp - vcn from `control`
    there, and the time it took on the loop deck's timeline.

    The run goes on a look at a time from two looks after the pump comes on
    until the common mode of the last look lies within CM_STEADY of the look
    before, as the loop deck's pre-roll requires.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pump_cm.sp"
    deck.write_text(pump_deck_text(corner, control, bias))
    tran = f"tran 1p {PUMP_LIMIT + EDGE:.6e} 0 {PUMP_STEP:g} uic"
    with ngspice.Session(deck, folder) as session:
        now = session.advance(PUMP_ON + 2 * LOOK, tran)
        while True:
            data = session.wave(["v(vcp)", "v(vcn)"], "pump_cm.txt")
            t, plus, minus = data["time"], data["v(vcp)"], data["v(vcn)"]
            cm, before = common_mode_looks(t, plus, minus, now)
            if abs(cm - before) < CM_STEADY:
                return cm, window_mean(t, plus - minus, now - LOOK, now) - control, now
            if now + LOOK > PUMP_LIMIT:
                raise BenchError(f"the control's common mode under the pump was not steady by "
                                 f"{PUMP_LIMIT * 1e9:.0f} ns ({before * 1e3:.2f} then {cm * 1e3:.2f} mV)")
            now = session.advance(now + LOOK, tran)


def vco_deck_text(corner, band, trim, common_mode, control, bias):
    """Bias, VCO and its loads as in the loop deck, the control held at `common_mode` +- control/2."""
    vdd = corner.vdd
    codes = code_sources(vdd, {"band": band, "trim": trim, "m": RATIO // 2, "icode": 0})
    return f"""* loop preset: f of the oscillator at the loop deck's common mode
.include "{corner.header}"
.include "{corner.netlist}"

vsup vdd 0 pwl(0 0 {BIAS_RAMP:g} {vdd:g})
{codes}
vpd pd 0 0
vfast fast 0 {vdd:g}
venablesrc enablesrc 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + EDGE:.6e} {vdd:g})
renable enablesrc en {SOURCE_OHMS}

* the control, stiff as the filter's C2 is at the oscillator's frequency
vcontrolp vcp 0 {common_mode + control / 2:.6f}
vcontroln vcn 0 {common_mode - control / 2:.6f}

xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
xvco vdd 0 en vco_p vco_n vcp vcn band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ib_vco vco
xdiv2 vdd 0 vco_p vco_n div_p div_n vb_cml div2
xconv vdd 0 div_p div_n div_clk ib_buf cml2cmos_fb
xbuf vdd 0 vco_p vco_n clk_out ib_buf cml2cmos
cload clk_out 0 10f

cw_ib_vco ib_vco 0 {{1f*wire_scale}}
cw_vb_cml vb_cml 0 {{1f*wire_scale}}
cw_ib_buf ib_buf 0 {{1f*wire_scale}}
cw_div_p div_p 0 {{1f*wire_scale}}
cw_div_n div_n 0 {{1f*wire_scale}}
cw_div_clk div_clk 0 {{1f*wire_scale}}
cw_vcp vcp 0 {{1f*wire_scale}}
cw_vcn vcn 0 {{1f*wire_scale}}
cw_vco_p vco_p 0 {{2f*wire_scale}}
cw_vco_n vco_n 0 {{2f*wire_scale}}
cw_clk_out clk_out 0 {{2f*wire_scale}}
cw_en en 0 {{1f*wire_scale}}
cw_fast fast 0 {{1f*wire_scale}}
{chr(10).join(f"cw_{name}{k} {name}{k} 0 {{1f*wire_scale}}" for name, width in (("band", 4), ("trim", 5))
              for k in range(width))}
{bias_lines(bias, "xtop.")}

.options acct method=trap
.end
"""


def vco_deck_control(corner, folder, band, trim, common_mode, control, slope, target_hz, bias, read_at):
    """Control for target_hz from the oscillator deck, by secants from `control`.

    en rises at the loop deck's time, since the oscillator's state at a
    given time after en depends on how long it sat before, and f is first
    read over the look that ends at `read_at` (where the loop deck's
    pre-roll should land) or at VCO_READY if that is later, at the loop
    deck's step.
    The second point lies CONTROL_STEP towards the target, and each one
    after that at the secant of the last two, each read a look after its
    control step, until one lands within DECK_TOLERANCE or DECK_POINTS are
    read. A last point with the common mode CM_PROBE higher at the last
    control gives the slope of f against the common mode. Returns the
    secant's control, the slope of the last two points, every point as
    (control, f) and the common-mode slope (Hz/V).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "vco_f.sp"
    deck.write_text(vco_deck_text(corner, band, trim, common_mode, control, bias))
    now = max(read_at, VCO_READY)
    tran = f"tran 1p {now + 2 * DECK_POINTS * LOOK + EDGE:.6e} 0 {STEP:g} uic"
    with ngspice.Session(deck, folder) as session:
        session.advance(now, tran)
        points = [(control, deck_frequency(session, now - LOOK, now))]
        following = control + math.copysign(CONTROL_STEP, target_hz - points[0][1])
        while len(points) < DECK_POINTS:
            session.command(f"alter vcontrolp dc = {common_mode + following / 2:.6f}")
            session.command(f"alter vcontroln dc = {common_mode - following / 2:.6f}")
            now = session.advance(now + 2 * LOOK, tran)
            points.append((following, deck_frequency(session, now - LOOK, now)))
            (v0, f0), (v1, f1) = points[-2:]
            local = (f1 - f0) / (v1 - v0)
            if local <= 0 or not 0.3 < local / slope < 3:
                raise BenchError(f"the oscillator deck's slope {local / 1e9:.3f} GHz/V is far from the vco "
                                 f"bench's {slope / 1e9:.3f} GHz/V")
            following = v1 + (target_hz - f1) / local
            if abs(following) > CONTROL_LIMIT:
                raise BenchError(f"{target_hz / 1e9:g} GHz needs {following * 1e3:.0f} mV of control in band "
                                 f"{band}, beyond the {CONTROL_LIMIT * 1e3:.0f} mV window")
            if abs(f1 / target_hz - 1) < DECK_TOLERANCE:
                break
        session.command(f"alter vcontrolp dc = {common_mode + CM_PROBE + v1 / 2:.6f}")
        session.command(f"alter vcontroln dc = {common_mode + CM_PROBE - v1 / 2:.6f}")
        now = session.advance(now + 2 * LOOK, tran)
        common_slope = (deck_frequency(session, now - LOOK, now) - f1) / CM_PROBE
    return following, local, points, common_slope


def deck_frequency(session, start, stop):
    data = session.wave(["v(vco_p)", "v(vco_n)"], "vco_f.txt")
    edges = measure.differential_crossings(data["time"], data["v(vco_p)"], data["v(vco_n)"])
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 10:
        raise BenchError(f"the oscillator deck made {edges.size} edges between {start * 1e9:.1f} and "
                         f"{stop * 1e9:.1f} ns")
    return measure.frequency(edges)
