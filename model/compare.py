"""Figures of a phase-step response, and the model against the transistors.

A trace is the phase error (fb edge minus reference edge, s) at each
reference edge, with the edge times counted from the first reference edge.
The step itself is the same in both runs, so the peak compared is the
overshoot of the opposite sign, measured from the settled value.
"""

import numpy as np

SETTLE_BAND = 20e-12
DRIFT = 1e-12
WINDOW = 8


class CompareError(ValueError):
    pass


def _trace(times, errors):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise CompareError("times and errors must be 1-D arrays of one length")
    if times.size < 2 * WINDOW:
        raise CompareError(f"a trace needs at least {2 * WINDOW} reference edges, not {times.size}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise CompareError("a trace holds NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise CompareError("reference edge times must increase")
    return times, errors


def final_value(times, errors, window=WINDOW, drift=DRIFT):
    """Mean error over the last `window` edges, which must drift by less than `drift`."""
    _, errors = _trace(times, errors)
    tail = errors[-window:]
    if np.ptp(tail) >= drift:
        raise CompareError(f"the trace has not settled: its last {window} errors spread by "
                           f"{np.ptp(tail) * 1e12:.2f} ps")
    return float(np.mean(tail))


def overshoot(times, errors):
    """Largest excursion past the settled value, opposite in sign to the step (s, >= 0)."""
    _, errors = _trace(times, errors)
    settled = final_value(times, errors)
    sign = np.sign(errors[0] - settled)
    if sign == 0:
        raise CompareError("the trace starts at its settled value: no step")
    return float(max(0.0, np.max(-sign * (errors - settled))))


def settling_time(times, errors, band=SETTLE_BAND, window=WINDOW, drift=DRIFT):
    """Time of the first edge from which the error stays within `band` of its settled
    value and drifts by less than `drift` in every `window` errors (s, from times[0]).

    Every window from that edge on must hold the drift, so the flat top of
    an overshoot that lies within the band does not count as settled.
    """
    times, errors = _trace(times, errors)
    settled = final_value(times, errors, window, drift)
    outside = np.nonzero(np.abs(errors - settled) > band)[0]
    start = 0 if outside.size == 0 else outside[-1] + 1
    spreads = np.array([np.ptp(errors[k:k + window]) for k in range(errors.size - window + 1)])
    moving = np.nonzero(spreads >= drift)[0]
    first = start if moving.size == 0 else max(start, moving[-1] + 1)
    if first > errors.size - window:
        raise CompareError("no window of the trace drifts by less than the limit")
    return float(times[first] - times[0])


def step_figures(times, errors):
    return {"overshoot": overshoot(times, errors), "settling": settling_time(times, errors),
            "settled": final_value(times, errors), "first": float(np.asarray(errors, dtype=float)[0])}


def relative_error_pct(model, transistors):
    if transistors <= 0:
        raise CompareError(f"the transistor figure {transistors!r} must be positive to compare against")
    return 100.0 * abs(model - transistors) / transistors


def comparison(model_trace, transistor_trace):
    """peak_error_pct and settle_error_pct of the model against the transistors.

    Each trace is a pair (times, errors). Returns both figures with the
    figures of each trace.
    """
    model = step_figures(*model_trace)
    transistors = step_figures(*transistor_trace)
    if np.sign(model["first"] - model["settled"]) != np.sign(transistors["first"] - transistors["settled"]):
        raise CompareError("the two traces start on opposite sides of their settled values")
    return {"peak_error_pct": relative_error_pct(model["overshoot"], transistors["overshoot"]),
            "settle_error_pct": relative_error_pct(model["settling"], transistors["settling"]),
            "model": model, "transistors": transistors}
