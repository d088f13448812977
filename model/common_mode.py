"""Common-mode parameters of the model's phase step, measured on the pump and the filter."""

import numpy as np

from rungyro import measure

from . import blocks

# held levels of the restore run against PUMP_CM_SHARE of vdd, each for
# LEVEL_CYCLES cycles of which the last two are read. The pull-back is far from
# linear (at tt 12.8 uS a side for 1 mV down, 6.4 uS for 10 mV down and 9.4 uS
# for 10 mV up), so the model takes it as a table.
CM_LEVELS = (0.0, -2e-3, -5e-3, -10e-3, 5e-3)
LEVEL_CYCLES = 4
CM_TIMES = np.arange(2e-12, 80e-12, 0.5e-12)


def lone_currents(cm_charges, times=CM_TIMES):
    """Common-mode current of lone UP and lone DN pulses (A into each side) from the pulse run.

    cm_charges maps the phase error (s) of each cycle to its common-mode
    charge (C). A lone pulse first takes more, so the charge of a pulse of
    width |e| is fitted as a + i |e| + j tau (1 - exp(-|e| / tau)) on each
    sign, with tau from `times` shared by both, by least squares. The
    reset overlap's own charge, the same in every cycle, goes into a.
    Returns {"up": i, "dn": i, "fresh_up": j, "fresh_dn": j, "time": tau}.
    """
    errors = np.array(sorted(cm_charges), dtype=float)
    charges = np.array([cm_charges[e] for e in sorted(cm_charges)], dtype=float)
    if not np.all(np.isfinite(charges)):
        raise measure.MeasureError("a common-mode charge of the pulse run is not finite")
    up, dn = errors > 0, errors < 0
    if min(np.count_nonzero(up), np.count_nonzero(dn)) < 4:
        raise measure.MeasureError("the pulse run needs four lone pulses of each sign")
    keep = up | dn
    width = np.abs(errors)
    best = None
    for tau in times:
        fresh = tau * (1 - np.exp(-width / tau))
        columns = np.column_stack([up, dn, up * width, dn * width, up * fresh, dn * fresh]).astype(float)[keep]
        coefficients = np.linalg.lstsq(columns, charges[keep], rcond=None)[0]
        misfit = float(np.sum((columns @ coefficients - charges[keep]) ** 2))
        if best is None or misfit < best[0]:
            best = (misfit, tau, coefficients)
    _, tau, (_, _, i_up, i_dn, j_up, j_dn) = best
    return {"up": float(i_up), "dn": float(i_dn), "fresh_up": float(j_up), "fresh_dn": float(j_dn),
            "time": float(tau)}


def restore_pulls(levels, charges, period):
    """The pump's pull-back on each side's common mode (A into the side) against its move (V).

    charges holds the common-mode charges per cycle read at each held level
    at zero error. Each pull is taken against the level at 0 V, and the
    pull must fall as the level rises. Returns [(level, pull)] by level.
    """
    if len(levels) != len(charges) or 0.0 not in levels:
        raise measure.MeasureError("the restore run needs one set of charges a level, 0 V among them")
    means = []
    for level, values in zip(levels, charges):
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"the restore run gave no charge at {level * 1e3:+g} mV")
        means.append(float(np.mean(values)))
    rest = means[list(levels).index(0.0)]
    table = sorted((float(level), (mean - rest) / period) for level, mean in zip(levels, means))
    pulls = [pull for _, pull in table]
    if np.any(np.diff(pulls) >= 0):
        raise measure.MeasureError("the pump does not pull its common mode back at every level: "
                                   f"{[(round(v * 1e3, 1), round(i * 1e9, 2)) for v, i in table]} (mV, nA)")
    return table


def restore_run(corner, icode, bias, steps=(5e-12, 2e-12)):
    """The pump at zero error with its outputs held at each of CM_LEVELS in turn: its pull-back table."""
    cm = blocks.PUMP_CM_SHARE * corner.vdd
    period = blocks.PULSE_PERIOD
    cycles = 2 + LEVEL_CYCLES * len(CM_LEVELS)
    text, refs = blocks.pulse_deck(corner, icode, bias, (0.0,) * cycles)
    points = [(0.0, cm)]
    for k, level in enumerate(CM_LEVELS):
        move = refs[2 + k * LEVEL_CYCLES] - 0.2 * period
        points += [(move, points[-1][1]), (move + 0.2e-9, cm + level)]
    held = "pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"
    for name, node in (("vfp", "fop"), ("vfn", "fon")):
        line = f"{name} {node} 0 {cm:.5f}"
        if line not in text:
            raise measure.MeasureError(f"the pulse deck holds no {name} at {cm:.5f} V")
        text = text.replace(line, f"{name} {node} 0 {held}")
    text = text.replace("pulses.txt", "restore.txt")
    blocks.run_pulse_deck(corner, "pump_restore", text, steps)
    wave = blocks.read_wave(corner.folder / "pump_restore" / "restore.txt")
    charges = blocks.cycle_charges(wave, refs, period, common=True)
    read = [charges[2 + (k + 1) * LEVEL_CYCLES - 2:2 + (k + 1) * LEVEL_CYCLES] for k in range(len(CM_LEVELS))]
    return restore_pulls(CM_LEVELS, read, period)


def common_mode_fit(corner, icode, bias, pump, filters, overlap):
    """The model's common-mode parameters at the corner, with no VCO ratio yet (ratio 0).

    overlap is the reset overlap of the model's PFD (s), in which the pull acts.
    """
    if not overlap > 0:
        raise measure.MeasureError(f"a reset overlap of {overlap!r} s leaves no time for the pull")
    lone = lone_currents(pump["pulse_cm_charges"])
    return {"lone_up": lone["up"], "lone_dn": lone["dn"], "fresh_up": lone["fresh_up"],
            "fresh_dn": lone["fresh_dn"], "time": lone["time"], "pulls": restore_run(corner, icode, bias),
            "pull_gain": blocks.PULSE_PERIOD / overlap, "cap": filters["corner"]["cm_cap"], "ratio": 0.0}
