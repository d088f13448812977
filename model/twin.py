"""The model's run of the transistor loop bench's phase step, for the comparison.

The loop bench calls step_twin() at its own corner with the codes of its
transistor run and the VCO frequency its pre-roll reached, then comparison()
on both traces:

    twin = step_twin(header, netlist, folder, band, trim, ratio, icode, frequency)
    figures = compare.comparison((twin["times"], twin["errors"]), (t - t[0], errors))

Only what the step uses is measured here: the band at the given trim, the
pump, the phase detector, the dividers and the filter at the corner.
"""

from pathlib import Path

import numpy as np

from rungyro import measure, ngspice

from . import blocks, common_mode, compare, fit, loop, run, vco_adapter
from .corner import Corner

STEP_OFFSET = 100e-12
HANDOVER = run.TREF / 4
SETTLE_EDGES = 16
VCO_PROBES = [f"v({run.CORE}.vco_p)", f"v({run.CORE}.vco_n)"]


def step_fit(corner, band, trim, ratio, icode):
    """A fit of the blocks the step uses, at the corner."""
    before = ngspice.child_cpu_seconds()
    with vco_adapter.Vco(corner) as vco:
        result = vco_adapter.measure_band(vco, band, trim=trim)
    corner.cost.add("vco", ngspice.child_cpu_seconds() - before, vco.bench.timepoints)
    if "error" in result:
        raise run.ModelError(f"band {band} at trim {trim}: {result['error']}")
    measured = fit.band_fit(result)
    bias = blocks.bias_state(corner, "xbias")
    pump = blocks.pump(corner, icode, bias)
    pfd = blocks.pfd(corner)
    chain = blocks.divider_chain(corner, measured["fc"], 2 * measured["ac"], measured["cm"], ratio // 2, bias)
    filters = blocks.loop_filter(corner, spread=())
    info = {"corner": corner.name, "temp": corner.temp, "vdd": corner.vdd}
    fitted = fit.assemble(info, [measured], set(), pump, pfd, chain, filters)
    fitted["common_mode"] = common_mode.common_mode_fit(corner, icode, bias, pump, filters, pfd["pfd_reset"])
    return fitted


def preset_control(fitted, frequency_hz):
    """Control (vcp - vcn) at which the fitted band runs at frequency_hz."""
    band = fitted["bands"][0]
    control = loop.lock_control(band, frequency_hz)
    if control is None:
        raise run.ModelError(f"band {band['band']} of the fit does not reach {frequency_hz / 1e9:.5f} GHz "
                             f"within +-{loop.CONTROL_LIMIT * 1e3:.0f} mV of control")
    return control


def deck_text(corner, params, codes, control):
    """The model deck of run.deck_text with the loop bench's reference: it follows fb until vsel hands it
    to the clock."""
    text = run.deck_text(corner, params, codes, control)
    lines = text.splitlines()
    held = [k for k, line in enumerate(lines) if line.startswith("vref ref 0 ")]
    if len(held) != 1:
        raise run.ModelError("the model deck has no single reference source to replace")
    lines[held[0]:held[0] + 1] = ["bref ref 0 v=v(xtop.fb)*(1-v(sel))+v(clock)*v(sel)",
                                  "vclock clock 0 0", "vsel sel 0 0"]
    return "\n".join(lines) + "\n"


def fine_fb(fb, vco, delay):
    """fb edges timed by the VCO crossings that clock them, plus their mean delay (s).

    The model's fb is a digital event, placed on the analog time step, so
    its edges move in steps of up to TSTEP. Each is traced back to the
    nearest VCO rising crossing `delay` earlier, which is interpolated.
    """
    fb = np.asarray(fb, dtype=float)
    vco = np.asarray(vco, dtype=float)
    if fb.size == 0 or vco.size < 2:
        raise run.ModelError("no fb edge or VCO crossing to time it by")
    index = np.clip(np.searchsorted(vco, fb - delay), 1, vco.size - 1)
    nearer = np.where(np.abs(vco[index - 1] - (fb - delay)) < np.abs(vco[index] - (fb - delay)), index - 1, index)
    crossing = vco[nearer]
    lags = fb - crossing
    if np.ptp(lags) > 4 * run.TSTEP:
        raise run.ModelError(f"fb lags its VCO crossing by {lags.min() * 1e12:.2f} to {lags.max() * 1e12:.2f} ps")
    return crossing + float(np.mean(lags))


def phase_step(corner, fitted, codes, control, folder=None, step_offset=STEP_OFFSET,
               max_settle=run.MAX_SETTLE):
    """The loop bench's phase step in the model, with the bench's own sequence.

    The reference follows fb while the VCO starts at the preset control;
    once fb has made three edges the pump comes on, and once fb is steady
    the clock takes the reference over, its first edge `step_offset` after
    an fb edge. The run goes on until the last SETTLE_EDGES errors drift by
    less than compare.DRIFT. Returns the trace (times from the step edge,
    errors), its figures and the VCO frequency before the step.
    """
    folder = Path(folder or corner.folder / "model_step")
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "params.spice"
    params.write_text(fit.params_text(fitted, run.TSTEP))
    deck = folder / "model_step.sp"
    deck.write_text(deck_text(corner, params, codes, control))
    ratio = 2 * codes[2]
    icode = codes[3]
    vdd = corner.vdd
    delay = fitted["div2_delay"] + fitted["counter_delay"]
    before = ngspice.child_cpu_seconds()
    with ngspice.Session(deck, folder) as session:
        model = run.ModelRun(session, vdd)

        def data():
            return blocks.unique_time(session.wave(run.PROBES + VCO_PROBES, "model.txt"))

        now = model.advance(run.EARLIEST_FB)
        fb = model.edges(data(), "v(xtop.fb)")
        if np.count_nonzero(fb > run.ENABLE) < 3:
            raise run.ModelError(f"model fb made fewer than three edges by {now * 1e9:.0f} ns")
        for k, bit in enumerate(run.bits(icode, 4)):
            if bit:
                session.command(f"alter @vicode{k}[pwl] = [ 0 0 {now:.6e} 0 {now + run.EDGE:.6e} {vdd:g} ]")
        now = model.advance(now + run.TREF)
        fb = model.edges(data(), "v(xtop.fb)")
        while not run.steady_fb(fb):
            if now >= run.LATEST_FB:
                raise run.ModelError(f"model fb not steady by {run.LATEST_FB * 1e9:.0f} ns")
            now = model.advance(now + run.TREF)
            fb = model.edges(data(), "v(xtop.fb)")
        # the last two fb periods from the VCO crossings in them, since the
        # digital fb edges sit on the 0.5 ps time step
        wave = data()
        vco = measure.differential_crossings(wave["time"], *(wave[name] for name in VCO_PROBES), "rise")
        vco = vco[(vco >= fb[-3] - delay) & (vco <= fb[-1] - delay)]
        if vco.size < ratio:
            raise run.ModelError(f"{vco.size} VCO crossings in the last two fb periods")
        period = ratio * float(vco[-1] - vco[0]) / (vco.size - 1)
        next_fb = fb[-1] + period
        while next_fb - HANDOVER < now + 0.5e-9:
            next_fb += period
        step = next_fb + step_offset
        handover = next_fb - HANDOVER
        session.command(f"alter @vclock[pulse] = [ 0 {vdd:g} {step - run.EDGE / 2:.6e} {run.EDGE:g} "
                        f"{run.EDGE:g} {run.TREF / 2 - run.EDGE:.6e} {run.TREF:.6e} ]")
        session.command(f"alter @vsel[pwl] = [ 0 0 {handover:.6e} 0 {handover + run.EDGE:.6e} 1 ]")

        now = model.advance(step + 30 * run.TREF)
        while True:
            wave = data()
            times, errors = trace_after(wave, step, vdd, delay)
            if errors.size >= SETTLE_EDGES and np.ptp(errors[-SETTLE_EDGES:]) < compare.DRIFT:
                break
            if now >= step + max_settle:
                raise run.ModelError(f"the model had not settled {max_settle * 1e9:.0f} ns after the step")
            now = model.advance(now + SETTLE_EDGES * run.TREF)
        log = session.command("rusage all")
    corner.cost.add("model step", ngspice.child_cpu_seconds() - before)
    figures = compare.step_figures(times, errors)
    figures.update(step_edge=step, fb_period=period, f_before_hz=ratio / period,
                   timepoints=ngspice.timepoints(log))
    return {"times": times, "errors": errors, "figures": figures, "wave": wave}


def trace_after(wave, step, vdd, delay):
    """Phase errors from the step edge on, with fb timed by its VCO crossings; times from the step edge."""
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, wave["v(xtop.fb)"], vdd / 2, "rise")
    ref = ref[ref >= step - run.EDGE]
    fb = fb[fb >= step - run.TREF / 2]
    if ref.size < 2 or fb.size < 2:
        return np.array([]), np.array([])
    vco = measure.differential_crossings(t, *(wave[name] for name in VCO_PROBES), "rise")
    times, errors = measure.phase_errors(ref, fine_fb(fb, vco, delay))
    return times - times[0], errors


def matched_slope(band, control, slope_hz_per_v):
    """Scale the band's f(v) about `control` so that its slope there is slope_hz_per_v, keeping f there.

    kv and kc are scaled by the same factor and fc moves so that
    fc + kv v + kc v^2 keeps its value at `control`. Returns the factor.
    """
    own = loop.band_slope(band, control)
    if not (own > 0 and slope_hz_per_v > 0 and np.isfinite(slope_hz_per_v)):
        raise run.ModelError(f"the band's slope {own:g} Hz/V or the one to match ({slope_hz_per_v!r}) is not usable")
    factor = slope_hz_per_v / own
    f_there = float(band["fc"]) + float(band["kv"]) * control + float(band["kc"]) * control ** 2
    band["fc"] = f_there - factor * (f_there - float(band["fc"]))
    band["kv"] = factor * float(band["kv"])
    band["kc"] = factor * float(band["kc"])
    return factor


def step_twin(header, netlist, folder, band, trim, ratio, icode, frequency_hz, cm_slope_hz_per_v,
              kvco_hz_per_v=None, name="twin"):
    """The 100 ps phase step in the model from the given codes, its VCO preset to frequency_hz.

    The control comes from the model's own f(v) of the band, as the loop
    bench takes its preset from the transistors' f(v), so that both steps
    start from the same frequency. cm_slope_hz_per_v is the oscillator's
    slope of f against the control's common mode, which the loop bench
    reads on the transistors; the model's own VCO fit holds the common mode
    fixed. With kvco_hz_per_v, the slope of f that the loop deck reads at
    its operating point, the band's f(v) is scaled to that slope at the
    preset control (matched_slope). Returns the trace (times from the step
    edge, errors, both in s), its figures, the control with the slope of f
    there (Hz/V), the fit's own slope and Icp (A), the fit and the core
    time it took.
    """
    if ratio % 2 or not 16 <= ratio <= 24:
        raise ValueError(f"N must be even, 16 to 24, not {ratio}")
    corner = Corner.from_header(header, netlist, folder, name)
    fitted = step_fit(corner, band, trim, ratio, icode)
    control = preset_control(fitted, frequency_hz)
    fitted_band = fitted["bands"][0]
    fit_kvco = loop.band_slope(fitted_band, control)
    if kvco_hz_per_v is not None:
        matched_slope(fitted_band, control, kvco_hz_per_v)
    kvco = loop.band_slope(fitted_band, control)
    if not (kvco > 0 and np.isfinite(cm_slope_hz_per_v)):
        raise run.ModelError(f"Kvco {kvco:g} Hz/V or a common-mode slope {cm_slope_hz_per_v!r} is not usable")
    fitted["common_mode"]["ratio"] = cm_slope_hz_per_v / kvco
    result = phase_step(corner, fitted, (band, trim, ratio // 2, icode), control)
    result.update(fit=fitted, control=control, kvco=kvco, fit_kvco=fit_kvco,
                  icp=fitted["icp_unit"] * icode, icp_dc=fitted["icp_dc_unit"] * icode, core_seconds=corner.cost.seconds())
    return result
