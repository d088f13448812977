"""The model's run of the transistor loop bench's phase step, for the comparison.

The loop bench calls step_twin() at its own corner with the codes and the
preset control of its transistor run, then comparison() on both traces:

    twin = step_twin(header, netlist, folder, band, trim, ratio, icode, control)
    figures = compare.comparison((twin["times"], twin["errors"]), (t - t[0], errors))

Only what the step uses is measured here: the band at the given trim, the
pump, the phase detector, the dividers and the filter at the corner.
"""

from . import blocks, fit, run, vco_adapter
from .corner import Corner


def step_fit(corner, band, trim, ratio, icode):
    """A fit of the blocks the step uses, at the corner."""
    result = vco_adapter.measure_band(vco_adapter.Vco(corner), band, trim=trim)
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


def step_twin(header, netlist, folder, band, trim, ratio, icode, control, name="twin"):
    """The 100 ps phase step in the model from the given codes and preset control (V, vcp - vcn).

    Returns the trace (times from the first reference edge, errors, both in
    s), its figures, the fit and the core time it took.
    """
    if ratio % 2 or not 16 <= ratio <= 24:
        raise ValueError(f"N must be even, 16 to 24, not {ratio}")
    corner = Corner.from_header(header, netlist, folder, name)
    fitted = step_fit(corner, band, trim, ratio, icode)
    result = run.phase_step(corner, fitted, (band, trim, ratio // 2, icode), control)
    result.update(fit=fitted, core_seconds=corner.cost.seconds())
    return result
