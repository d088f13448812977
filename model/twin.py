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

from rungyro import ngspice

from . import blocks, compare, fit, loop, run, vco_adapter
from .corner import Corner

STEP_OFFSET = 100e-12
PUMP_ON = 1e-9
SETTLE_EDGES = 16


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
    return fit.assemble(info, [measured], set(), pump, pfd, chain, filters)


def preset_control(fitted, frequency_hz):
    """Control (vcp - vcn) at which the fitted band runs at frequency_hz."""
    band = fitted["bands"][0]
    control = loop.lock_control(band, frequency_hz)
    if control is None:
        raise run.ModelError(f"band {band['band']} of the fit does not reach {frequency_hz / 1e9:.5f} GHz "
                             f"within +-{loop.CONTROL_LIMIT * 1e3:.0f} mV of control")
    return control


def phase_step(corner, fitted, codes, control, folder=None, step_offset=STEP_OFFSET,
               max_settle=run.MAX_SETTLE):
    """The loop bench's phase step in the model, with the bench's own sequence.

    The VCO runs at the preset control with the pump off until fb is
    steady. The first reference edge, `step_offset` after an fb edge, only
    clears the phase detector, whose dn side latched on the fb edges before
    it; the pump comes on PUMP_ON later, and the step is counted from the
    next reference edge. The run goes on until the last SETTLE_EDGES errors
    drift by less than compare.DRIFT. Returns the trace (times from the
    step edge, errors), its figures, and the VCO frequency before the step.
    """
    folder = Path(folder or corner.folder / "model_step")
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "params.spice"
    params.write_text(fit.params_text(fitted, run.TSTEP))
    deck = folder / "model_step.sp"
    deck.write_text(run.deck_text(corner, params, codes, control))
    ratio = 2 * codes[2]
    icode = codes[3]
    vdd = corner.vdd
    before = ngspice.child_cpu_seconds()
    with ngspice.Session(deck, folder) as session:
        model = run.ModelRun(session, vdd)
        now = model.advance(run.EARLIEST_FB)
        fb = model.edges(model.data(), "v(xtop.fb)")
        while not run.steady_fb(fb):
            if now >= run.LATEST_FB:
                raise run.ModelError(f"model fb not steady by {run.LATEST_FB * 1e9:.0f} ns")
            now = model.advance(now + run.TREF)
            fb = model.edges(model.data(), "v(xtop.fb)")
        period = float(np.mean(np.diff(fb[-5:])))
        next_fb = fb[-1] + period
        while next_fb < now + 0.5e-9:
            next_fb += period
        clear = next_fb + step_offset
        run.place_reference(session, clear - run.EDGE / 2, vdd)
        pump_on = clear + PUMP_ON
        for k, bit in enumerate(run.bits(icode, 4)):
            if bit:
                session.command(f"alter @vicode{k}[pwl] = [ 0 0 {pump_on:.6e} 0 {pump_on + run.EDGE:.6e} {vdd:g} ]")
        step = clear + run.TREF

        now = model.advance(step + 30 * run.TREF)
        while True:
            wave = model.data()
            times, errors = run.trace_after(model, wave, step)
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


def step_twin(header, netlist, folder, band, trim, ratio, icode, frequency_hz, name="twin"):
    """The 100 ps phase step in the model from the given codes, its VCO preset to frequency_hz.

    The control comes from the model's own f(v) of the band, as the loop
    bench takes its preset from the transistors' f(v), so that both steps
    start from the same frequency. Returns the trace (times from the step
    edge, errors, both in s), its figures, the control with the slope of f
    there (Hz/V) and Icp (A), the fit and the core time it took.
    """
    if ratio % 2 or not 16 <= ratio <= 24:
        raise ValueError(f"N must be even, 16 to 24, not {ratio}")
    corner = Corner.from_header(header, netlist, folder, name)
    fitted = step_fit(corner, band, trim, ratio, icode)
    control = preset_control(fitted, frequency_hz)
    result = phase_step(corner, fitted, (band, trim, ratio // 2, icode), control)
    band = fitted["bands"][0]
    result.update(fit=fitted, control=control, kvco=float(band["kv"]) + 2 * float(band["kc"]) * control,
                  icp=fitted["icp_unit"] * icode, icp_dc=fitted["icp_dc_unit"] * icode, core_seconds=corner.cost.seconds())
    return result
