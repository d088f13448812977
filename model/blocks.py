"""Block measurements at one corner, for the behavioural model.

Each function writes a short deck that includes the corner header and the
cells it was given, runs it, and measures its waveforms in Python.
"""

import math
import re
from pathlib import Path

import numpy as np

from rungyro import logic_codes, measure, ngspice

from .corner import CornerError
from .filter_fit import bypass_ohms, loop_filter, side_values  # noqa: F401

PUMP_CM_SHARE = 0.643
EDGE = 20e-12
CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


def bias_state(corner, instance):
    """Node voltages of the bias block at its operating point, named under `instance`."""
    text = f"""* bias operating point
{corner.includes()}
vsup vdd 0 {corner.vdd:g}
vpd pd 0 0
vfast fast 0 0
xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
.control
op
print all
.endc
.end
"""
    log = corner.run("bias_op", text, 0, "bias")
    state = {}
    for match in re.finditer(r"^(xbias\.\w+|ib_vco|ib_cp|vb_cml|ib_buf)\s*=\s*([-+\d.eE]+)", log, re.MULTILINE):
        name = match.group(1)
        if name.startswith("xbias."):
            name = instance + name[len("xbias"):]
        state[name] = float(match.group(2))
    for port in ("ib_vco", "ib_cp", "vb_cml", "ib_buf"):
        if port not in state:
            raise CornerError(f"the bias operating point gave no {port}")
    return state


def ic_lines(state):
    return "\n".join(f".ic v({name})={value:.6g}" for name, value in sorted(state.items()))


def unique_time(wave):
    """Drop repeated time points (XSPICE and breakpoints can write two)."""
    t = wave["time"]
    keep = np.concatenate([np.diff(t) > 0, [True]])
    return {name: values[keep] for name, values in wave.items()}


def read_wave(path):
    return unique_time(measure.read_wrdata(path))


# phase detector

def pulse_pwl(rises, high, vdd):
    """PWL points of 0-to-vdd pulses with EDGE edges, rising at `rises` and `high` long."""
    points = [(0.0, 0.0)]
    for t in rises:
        points += [(t, 0.0), (t + EDGE, vdd), (t + high, vdd), (t + high + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def pfd(corner, step=2e-12, probes=6, widths=(150e-12, 350e-12)):
    """ref-to-up delay and reset pulse (overlap of up and dn) at zero offset, and the wide threshold, in s.

    The reference and fb are pulses behind 300 ohm, and each output drives a
    pump switch gate, as in the PFD bench. Three edges come together 4 ns
    apart and the third is read. Then each probe sends one up pulse, and
    the threshold is bisected between `widths` of up pulse: it is the mean
    of the widest pulse that left wide low and the narrowest that set it.
    """
    vdd = corner.vdd
    first = [1e-9, 5e-9, 9e-9]
    folder = corner.folder / "pfd"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pfd.sp"
    deck.write_text(f"""* pfd delays at zero offset and the wide threshold
{corner.includes()}
vsup vdd 0 pwl(0 0 100p {vdd:g})
vref ref_src 0 pwl({pulse_pwl(first, 2e-9, vdd)})
rref ref_src ref 300
vfb fb_src 0 pwl({pulse_pwl(first, 2e-9, vdd)})
rfb fb_src fb 300
cw_ref ref 0 {{1f*wire_scale}}
cw_fb fb 0 {{1f*wire_scale}}
xpfd vdd 0 ref fb up upb dn dnb wide pfd
cup up 0 1f
cupb upb 0 1f
cdn dn 0 1f
cdnb dnb 0 1f
cw_up up 0 {{1f*wire_scale}}
cw_upb upb 0 {{1f*wire_scale}}
cw_dn dn 0 {{1f*wire_scale}}
cw_dnb dnb 0 {{1f*wire_scale}}
cw_wide wide 0 {{1f*wire_scale}}
cwide_in wide 0 0.5f
.options acct method=trap
.end
""")
    probe_start, period, high = 11e-9, 2.5e-9, 1e-9
    tran = f"tran {step:g} {probe_start + (probes + 3) * period:.4e} 0 {step:g} uic"
    vectors = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(wide)"]
    before = ngspice.child_cpu_seconds()
    try:
        with ngspice.Session(deck, folder) as session:
            session.advance(10e-9, tran)
            figures = pfd_figures(unique_time(session.wave(vectors)), vdd / 2, after=8.5e-9)
            ref_rises, fb_rises = list(first), list(first)

            def probe(width):
                """Up pulse width (s) and wide after one pulse meant to last `width`."""
                t = probe_start + (len(ref_rises) - len(first)) * period
                ref_rises.append(t)
                fb_rises.append(t + width - figures["pfd_reset"])
                session.command(f"alter @vref[pwl] = [ {pulse_pwl(ref_rises, high, vdd)} ]")
                session.command(f"alter @vfb[pwl] = [ {pulse_pwl(fb_rises, high, vdd)} ]")
                session.advance(t + 1.5e-9, tran)
                return wide_probe(unique_time(session.wave(vectors)), vdd / 2, t - 0.1e-9)

            low, high_probe = probe(widths[0]), probe(widths[1])
            if low[1] or not high_probe[1]:
                raise measure.MeasureError(f"wide is {low[1]:d} after {low[0] * 1e12:.0f} ps and "
                                           f"{high_probe[1]:d} after {high_probe[0] * 1e12:.0f} ps of up pulse")
            lo, hi = list(widths)
            for _ in range(probes - 2):
                mid = 0.5 * (lo + hi)
                width, wide = probe(mid)
                if wide:
                    hi, high_probe = mid, (width, wide)
                else:
                    lo, low = mid, (width, wide)
            log = session.command("rusage all")
    finally:
        corner.cost.add("pfd", ngspice.child_cpu_seconds() - before)
    corner.cost.add("pfd", 0.0, ngspice.device_timepoints(log, ngspice.count_devices((CIRCUITS / "pfd.sp").read_text())))
    figures["wide_delay"] = 0.5 * (low[0] + high_probe[0])
    return figures


def wide_probe(wave, level, after):
    """Width of the first up pulse after `after` (s) and whether wide is high at the end of the wave."""
    t = wave["time"]
    rise = measure.crossings(t, wave["v(up)"], level, "rise")
    rise = rise[rise > after]
    if rise.size == 0:
        raise measure.MeasureError(f"no up pulse after {after * 1e9:.2f} ns")
    fall = measure.crossings(t, wave["v(up)"], level, "fall")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise measure.MeasureError(f"the up pulse from {rise[0] * 1e9:.3f} ns does not end")
    return float(fall[0] - rise[0]), bool(wave["v(wide)"][-1] > level)


def pfd_figures(wave, level, after):
    """Delay from ref to up and the up-dn overlap of the first edges after `after`."""
    t = wave["time"]

    def first(name, direction, start):
        edges = measure.crossings(t, wave[name], level, direction)
        edges = edges[edges > start]
        if edges.size == 0:
            raise measure.MeasureError(f"no {direction} edge of {name} after {start * 1e9:.2f} ns")
        return float(edges[0])

    ref = first("v(ref)", "rise", after)
    up_rise, dn_rise = first("v(up)", "rise", after), first("v(dn)", "rise", after)
    up_fall, dn_fall = first("v(up)", "fall", up_rise), first("v(dn)", "fall", dn_rise)
    overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if overlap <= 0:
        raise measure.MeasureError("up and dn do not overlap at zero offset")
    return {"pfd_delay": up_rise - ref, "pfd_reset": overlap}


# charge pump

PUMP_STEPS = (20e-12, 8e-12)


def pump(corner, icode=logic_codes.ICODE, bias=None):
    """Icp per code (A), its relative slope against vcp - vcn (1/V) and the pump delay (s).

    UP is held on for 20 ns with the outputs forced at the common mode and
    0.06 V either side; the DC Icp is the mean of the push into outp and the
    pull from outn, as in the pump bench, and gives the slope and the delay.
    Icp itself (icp_unit) and the excess charge of short pulses (bump,
    bump_time) come from the charge that pulses through the real PFD
    deliver (pump_pulses), since that is what the loop sees; the DC value
    is kept as icp_dc_unit. At -40 C the run can
    stop on a time step too small at the bias block's pdb node as UP rises,
    so it is run again with the shorter of PUMP_STEPS.
    """
    vdd = corner.vdd
    cm = PUMP_CM_SHARE * vdd
    bias = bias if bias is not None else bias_state(corner, "xbias")
    controls = (-0.12, 0.0, 0.12)
    for step in PUMP_STEPS:
        text = pump_deck(corner, cm, icode, bias, controls, step)
        try:
            corner.run("pump", text, 45 + 28 + 8, "pump")
            break
        except ngspice.SimulationError:
            if step == PUMP_STEPS[-1]:
                raise
    icp = []
    delays = []
    for k in range(len(controls)):
        wave = read_wave(corner.folder / "pump" / f"pump{k}.txt")
        figures = pump_step(wave, vdd / 2, on=1e-9, settle=(5e-9, 14e-9), before=(0.5e-9, 1e-9))
        icp.append(figures["icp"])
        delays.append(figures["delay"])
    slope = np.polyfit(controls, icp, 1)[0] / icp[1]
    pulses = pump_pulses(corner, icode, bias)
    return {"icp_unit": pulses["icp"] / icode, "icp_slope": float(slope), "pump_delay": float(np.mean(delays)),
            "icp_points": dict(zip(controls, icp)), "icp_dc_unit": icp[1] / icode,
            "icp_lock_unit": pulses["icp_lock"] / icode,
            "bump": pulses["bump"], "bump_time": pulses["bump_time"], "pulse_charges": pulses["charges"],
            "pulse_cm_charges": pulses["cm_charges"]}


# Phase errors (fb minus reference) of the pulse run, one reference cycle each
# after a first cycle at zero. The run starts from the bias block's operating
# point with uic, as in pump(), since at -40 C its own .op fails at the bias
# block's pdb node. Each cycle's charge is read from a quarter period before
# its reference edge to three quarters after it.
PULSE_ERRORS = (0.0, -100e-12, -50e-12, -20e-12, -10e-12, -5e-12, 5e-12, 10e-12, 20e-12, 50e-12, 100e-12)
PULSE_PERIOD = 4e-9
LOCK_ERRORS = (-5e-12, 5e-12)
PULSE_START = 4e-9
PUMP_BUMP_TIME = 10e-12
BUMP_TIMES = np.arange(2e-12, 60e-12, 0.25e-12)


def pump_pulses(corner, icode=logic_codes.ICODE, bias=None, steps=(5e-12, 2e-12)):
    """Icp as the loop sees it: the charge per reference cycle through the real PFD against the phase error.

    The DC step of pump() holds UP for 20 ns, but in the loop the pump only
    ever runs for 50 to 150 ps pulses. Up to 50 ps of error they deliver
    more charge per ps than beyond, and beyond about a fifth less than the
    settled current. Returns Icp, the pump's bump and its time (bump_fit)
    and the charge of each cycle (C).
    """
    bias = bias if bias is not None else bias_state(corner, "xbias")
    text, refs = pulse_deck(corner, icode, bias, (0.0,) + PULSE_ERRORS)
    run_pulse_deck(corner, "pump_pulses", text, steps)
    wave = read_wave(corner.folder / "pump_pulses" / "pulses.txt")
    charges = cycle_charges(wave, refs[1:], PULSE_PERIOD)
    found = bump_fit(PULSE_ERRORS, charges)
    found["icp_lock"] = lock_gain(PULSE_ERRORS, charges)
    found["charges"] = dict(zip(PULSE_ERRORS, charges))
    found["cm_charges"] = dict(zip(PULSE_ERRORS, cycle_charges(wave, refs[1:], PULSE_PERIOD, common=True)))
    return found


def run_pulse_deck(corner, name, text, steps):
    """Run a pulse deck (its time step left as {step}) at the first of `steps` that completes.

    As in pump(), a run that stops on a time step too small at the bias
    block's pdb node is run again at the shorter step.
    """
    devices = sum(ngspice.count_devices((CIRCUITS / f"{cell}.sp").read_text())
                  for cell in ("bias", "pfd", "cp", "filter"))
    for step in steps:
        try:
            corner.run(name, text.replace("{step}", f"{step:g}"), devices, "pump")
            return
        except ngspice.SimulationError:
            if step == steps[-1]:
                raise


def pulse_deck(corner, icode, bias, errors, cm=None):
    """The pulse run's deck, one reference cycle for each phase error, and its reference edges.

    The pump's outputs are held at cm (PUMP_CM_SHARE of vdd unless given)
    through 1 ohm. The time step is left as {step}.
    """
    vdd = corner.vdd
    cm = PUMP_CM_SHARE * vdd if cm is None else cm
    refs = [PULSE_START + k * PULSE_PERIOD for k in range(len(errors))]
    fbs = [t + e for t, e in zip(refs, errors)]
    stop = refs[-1] + PULSE_PERIOD
    text = f"""* charge per cycle through the pfd and pump
{corner.includes()}
vsup vdd 0 {vdd:g}
vpd pd 0 0
vfast fast 0 0
xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
{ic_lines(bias)}
cw_ib_cp ib_cp 0 {{1f*wire_scale}}
cw_ib_vco ib_vco 0 {{1f*wire_scale}}
vref ref_src 0 pwl({pulse_pwl([t - EDGE / 2 for t in refs], PULSE_PERIOD / 2, vdd)})
rref ref_src ref 200
vfb fb_src 0 pwl({pulse_pwl([t - EDGE / 2 for t in fbs], PULSE_PERIOD / 2, vdd)})
rfb fb_src fb 300
cw_ref ref 0 {{1f*wire_scale}}
cw_fb fb 0 {{1f*wire_scale}}
xpfd vdd 0 ref fb up upb dn dnb wide pfd
cw_up up 0 {{1f*wire_scale}}
cw_upb upb 0 {{1f*wire_scale}}
cw_dn dn 0 {{1f*wire_scale}}
cw_dnb dnb 0 {{1f*wire_scale}}
cw_wide wide 0 {{1f*wire_scale}}
{pump_load(vdd, icode, cm, 'hold')}
.options acct method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {{step}} uic
wrdata pulses.txt i(vmp) i(vmn)
.endc
.end
"""
    return text, refs


def lock_gain(errors, charges, near=LOCK_ERRORS):
    """Charge per second of phase error at the smallest errors, the pump's gain for the loop in lock (A).

    In lock the error stays within a few ps, where short pulses carry more
    charge per ps than the settled current, so the loop's small-signal
    analysis takes the mean of (Q(e) - Q(0)) / e over the errors in `near`.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("the pulse charges do not match their errors")
    if not np.any(errors == 0):
        raise measure.MeasureError("no pulse at zero error to take the pump's offset from")
    rest = float(np.mean(charges[errors == 0]))
    slopes = []
    for error in near:
        hits = np.isclose(errors, error, rtol=0, atol=1e-15)
        if not np.any(hits):
            raise measure.MeasureError(f"no pulse at {error * 1e12:+.0f} ps")
        slopes.append(float(np.mean(charges[hits]) - rest) / error)
    gain = float(np.mean(slopes))
    if gain <= 0 or min(slopes) <= 0:
        raise measure.MeasureError(f"the pulses at {', '.join(f'{e * 1e12:+.0f}' for e in near)} ps "
                                   f"give a pump gain of {gain * 1e6:.2f} uA")
    return gain


def cycle_charges(wave, refs, period, common=False):
    """Differential charge into the filter (C, push into outp less the pull from outn, halved) in each cycle.

    With `common` it is the common-mode charge instead, the mean of the
    charges into outp and into outn.
    """
    t = wave["time"]
    charges = []
    for ref in refs:
        sel = (t >= ref - 0.25 * period) & (t <= ref + 0.75 * period)
        if np.count_nonzero(sel) < 10 or t[-1] < ref + 0.75 * period:
            raise measure.MeasureError(f"the pump current is missing around {ref * 1e9:.2f} ns")
        current = 0.5 * (wave["i(vmp)"][sel] + (1 if common else -1) * wave["i(vmn)"][sel])
        if not np.all(np.isfinite(current)):
            raise measure.MeasureError("the pump current is not finite")
        charges.append(float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t[sel]))))
    return charges


def bump_fit(errors, charges):
    """Charge against phase error as Icp e + bump Icp e exp(-|e| / bump_time), by least squares.

    Returns icp (A), bump (a share of Icp) and bump_time (s), taken from
    BUMP_TIMES, with the rms misfit (C). The signs are checked as in
    pulse_icp(), and a fit whose Icp is not positive fails.
    """
    pulse_icp(errors, charges)
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    moved = charges[errors != 0] - float(np.mean(charges[errors == 0]))
    signed = errors[errors != 0]
    best = None
    for bump_time in BUMP_TIMES:
        columns = np.column_stack([signed, signed * np.exp(-np.abs(signed) / bump_time)])
        coefficients = np.linalg.lstsq(columns, moved, rcond=None)[0]
        misfit = float(np.sum((columns @ coefficients - moved) ** 2))
        if best is None or misfit < best[0]:
            best = (misfit, bump_time, coefficients)
    misfit, bump_time, (icp, extra) = best
    if icp <= 0:
        raise measure.MeasureError(f"the pulse charges give Icp {icp * 1e6:.2f} uA")
    return {"icp": float(icp), "bump": float(extra / icp), "bump_time": float(bump_time),
            "misfit": math.sqrt(misfit / signed.size)}


def pulse_icp(errors, charges):
    """Slope of charge against phase error through the charge at zero error (A).

    Every nonzero error must move charge the way that corrects it: a late
    fb (positive error) pushes into outp.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or not np.any(errors == 0) or np.count_nonzero(errors) < 2:
        raise measure.MeasureError("the pulse run needs a zero error and two others, one charge each")
    zero = float(np.mean(charges[errors == 0]))
    moved = charges[errors != 0] - zero
    signed = errors[errors != 0]
    if np.any(moved * signed <= 0):
        raise measure.MeasureError("a pulse moved charge the wrong way: "
                                   f"{[(round(e * 1e12), round(q * 1e15, 4)) for e, q in zip(signed, moved)]} "
                                   "(ps, fC)")
    return float(np.sum(moved * signed) / np.sum(signed * signed))


def pump_load(vdd, icode, cm, filter_hold):
    """The pump at icode, its output wires, ammeters (vmp, vmn) and filter, held at cm through 1 ohm.

    filter_hold is the node on the filter's hold input.
    """
    bits = "\n".join(f"vic{k} icode{k} 0 {vdd if (icode >> k) & 1 else 0:g}" for k in range(4))
    return f"""{bits}
vhold hold 0 0
xcp vdd 0 up upb dn dnb outp outn icode0 icode1 icode2 icode3 hold ib_cp cp
cw_outp outp 0 {{1f*wire_scale}}
cw_outn outn 0 {{1f*wire_scale}}
vmp outp filp 0
vmn outn filn 0
xf filp filn {filter_hold} vdd 0 filter
rfp filp fop 1
rfn filn fon 1
vfp fop 0 {cm:.5f}
vfn fon 0 {cm:.5f}"""


def pump_deck(corner, cm, icode, bias, controls, step):
    vdd = corner.vdd
    runs = "".join(
        f"alter vfp dc = {cm + v / 2:.5f}\nalter vfn dc = {cm - v / 2:.5f}\n"
        f"tran 1p 14n 0 {step:g} uic\nwrdata pump{k}.txt v(up) i(vmp) i(vmn)\n"
        for k, v in enumerate(controls))
    return f"""* pump current at three control points
{corner.includes()}
vsup vdd 0 {vdd:g}
vpd pd 0 0
vfast fast 0 0
xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
{ic_lines(bias)}
cw_ib_cp ib_cp 0 {{1f*wire_scale}}
.subckt pump_inv a y vdd
Nip y a vdd vdd pmos_lvt nfin=4
Nin y a 0 0 nmos_lvt nfin=2
cw y 0 {{0.15f*wire_scale}}
.ends pump_inv
vupin upin 0 pwl(0 0 1n 0 {1e-9 + EDGE:.4g} {vdd:g})
vdnin dnin 0 0
xiu1 upin upb vdd pump_inv
xiu2 upb up vdd pump_inv
xid1 dnin dnb vdd pump_inv
xid2 dnb dn vdd pump_inv
cw_up up 0 {{1f*wire_scale}}
cw_upb upb 0 {{1f*wire_scale}}
cw_dn dn 0 {{1f*wire_scale}}
cw_dnb dnb 0 {{1f*wire_scale}}
{pump_load(vdd, icode, cm, '0')}
.options acct method=trap
.control
set wr_singlescale
set wr_vecnames
{runs}.endc
.end
"""


def pump_step(wave, level, on, settle, before):
    """Pump current step of one UP pulse, and its delay from the up gate.

    The current is read through the two ammeters (vmp into outp, vmn into
    outn), as the mean of push and pull over `settle` less that over
    `before`. The delay runs from up crossing `level` to the pull from outn
    reaching half its step. The push is no timing reference: a lone UP
    kicks the pump's source line, which Cdac holds, and the push then takes
    about 5 ns to reach its step.
    """
    t = wave["time"]

    def mean(name, span):
        sel = (t >= span[0]) & (t <= span[1])
        if not np.any(sel):
            raise measure.MeasureError(f"no samples of {name} in {span}")
        return float(np.mean(wave[name][sel]))

    push = mean("i(vmp)", settle) - mean("i(vmp)", before)
    pull = mean("i(vmn)", before) - mean("i(vmn)", settle)
    if push <= 0 or pull <= 0:
        raise measure.MeasureError(f"UP moved no charge the right way (push {push:g}, pull {pull:g} A)")
    up = measure.crossings(t, wave["v(up)"], level, "rise")
    up = up[up > on - 0.5e-9]
    if up.size == 0:
        raise measure.MeasureError("up never rose")
    half = mean("i(vmn)", before) - 0.5 * pull
    fall = measure.crossings(t, wave["i(vmn)"], half, "fall")
    fall = fall[fall > up[0] - 0.1e-9]
    if fall.size == 0:
        raise measure.MeasureError("the pull current never reached half its step")
    return {"icp": 0.5 * (push + pull), "delay": float(fall[0] - up[0])}


# divide-by-2, counter and output buffer

def divider_chain(corner, f_vco, amplitude, common_mode, ratio_m=10, bias=None, step=2e-12):
    """Delays of the divide-by-2 (with its converter), the counter and the output buffer (s).

    A sine at the VCO's frequency, amplitude (V, differential peak) and
    common mode drives the real divide-by-2, its cml2cmos, the counter and
    the output buffer into 10 fF, each biased by the real bias block.
    """
    vdd = corner.vdd
    bias = bias if bias is not None else bias_state(corner, "xbias")
    bits = "\n".join(f"vm{k} m{k} 0 {vdd if (ratio_m >> k) & 1 else 0:g}" for k in range(4))
    period_fb = 2 * ratio_m / f_vco
    stop = 2e-9 + 3.2 * period_fb
    text = f"""* divide-by-2, counter and buffer delays
{corner.includes()}
vsup vdd 0 pwl(0 0 100p {vdd:g})
vbias_supply vdd_bias 0 {vdd:g}
vpd pd 0 0
vfast fast 0 0
xbias vdd_bias 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
{ic_lines(bias)}
vclkp srcp 0 sin({common_mode:.4f} {amplitude / 2:.5f} {f_vco:.6g} 0 0)
vclkn srcn 0 sin({common_mode:.4f} {-amplitude / 2:.5f} {f_vco:.6g} 0 0)
rsrcp srcp inp 75
rsrcn srcn inn 75
cw_inp inp 0 {{2f*wire_scale}}
cw_inn inn 0 {{2f*wire_scale}}
xdiv vdd 0 inp inn div_p div_n vb_cml div2
cw_div_p div_p 0 {{1f*wire_scale}}
cw_div_n div_n 0 {{1f*wire_scale}}
xconv vdd 0 div_p div_n div_clk ib_buf cml2cmos_fb
cw_div_clk div_clk 0 {{1f*wire_scale}}
{bits}
xcount vdd 0 div_clk m0 m1 m2 m3 fb counter
cw_fb fb 0 {{1f*wire_scale}}
cfb fb 0 1f
xbuf vdd 0 inp inn clk_out ib_buf cml2cmos
cw_clk_out clk_out 0 {{2f*wire_scale}}
cload clk_out 0 10f
.ic v(div_p)={vdd:g} v(div_n)={vdd - 0.1:g}
.options acct method=trap
.control
tran {step:g} {stop:.4g} 0 {step:g} uic
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(srcp) v(srcn) v(div_clk) v(fb) v(clk_out)
rusage all
.endc
.end
"""
    corner.run("chain", text, 17 + 12 + 69 + 12 + 28, "dividers")
    wave = read_wave(corner.folder / "chain" / "chain.txt")
    return chain_figures(wave, vdd / 2, 2 * ratio_m, settle=stop - 2.2 * period_fb)


def chain_figures(wave, level, ratio, settle):
    """Delays from the source's rising zero crossing to div_clk, fb and clk_out (s).

    Each delay is from an output edge after `settle` back to the latest
    source crossing before it, so a delay longer than one source period is
    read modulo that period, which moves only the static phase. Every fb
    period after `settle` must hold exactly `ratio` source periods.
    """
    t = wave["time"]
    source = measure.differential_crossings(t, wave["v(srcp)"], wave["v(srcn)"], "rise")
    if source.size < 4:
        raise measure.MeasureError("the source made fewer than four cycles")

    def delay(name):
        edges = measure.crossings(t, wave[name], level, "rise")
        edges = edges[edges > settle]
        if edges.size == 0:
            raise measure.MeasureError(f"{name} has no rising edge after {settle * 1e9:.2f} ns")
        before = source[source < edges[0]]
        if before.size == 0:
            raise measure.MeasureError(f"no source edge before {name}")
        return float(edges[0] - before[-1]), edges

    div_delay, _ = delay("v(div_clk)")
    fb_delay, fb = delay("v(fb)")
    buffer_delay, _ = delay("v(clk_out)")
    if fb.size < 2:
        raise measure.MeasureError("fewer than two fb edges after the settling time")
    counts = measure.cycle_counts(fb, source)
    if np.any(counts != ratio):
        raise measure.MeasureError(f"fb periods hold {counts.tolist()} source periods, not {ratio}")
    # the counter's own delay runs from the div_clk edge that fb follows
    div_edges = measure.crossings(t, wave["v(div_clk)"], level, "rise")
    clk_before = div_edges[div_edges < fb[0]]
    if clk_before.size == 0:
        raise measure.MeasureError("no div_clk edge before fb")
    return {"div2_delay": div_delay, "counter_delay": float(fb[0] - clk_before[-1]),
            "buffer_delay": buffer_delay, "chain_delay": fb_delay, "ratio": int(counts[0])}
