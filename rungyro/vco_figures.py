"""Figures of the VCO bench: band ranges, overlaps, steps, Kvco, trim search, drift.

Frequencies are in GHz and control voltages in V, except where a function
says otherwise. Every function raises FigureError on input it cannot judge
rather than return a neutral value.
"""

import math

import numpy as np


class FigureError(ValueError):
    pass


def _finite(*values):
    for v in values:
        if v is None or not isinstance(v, (int, float, np.floating, np.integer)) or not math.isfinite(v):
            raise FigureError(f"not a finite number: {v!r}")


def _range(band_range):
    try:
        low, high = band_range
    except (TypeError, ValueError) as exc:
        raise FigureError(f"a band range is (low, high), not {band_range!r}") from exc
    _finite(low, high)
    if not 0 < low < high:
        raise FigureError(f"band range must satisfy 0 < low < high, got {band_range!r}")
    return float(low), float(high)


def overlap_pct(lower, upper):
    """Overlap of two adjacent band ranges, in percent of the narrower range.

    `lower` is the (low, high) range of band b, `upper` that of band b + 1.
    A gap between them gives a negative number.
    """
    lo_a, hi_a = _range(lower)
    lo_b, hi_b = _range(upper)
    if lo_b <= lo_a:
        raise FigureError("the upper band must start above the lower band")
    width = min(hi_a - lo_a, hi_b - lo_b)
    return 100.0 * (hi_a - lo_b) / width


def step_pct(centre_low, centre_high):
    """Step from one band centre to the next, in percent of the lower one."""
    _finite(centre_low, centre_high)
    if centre_low <= 0 or centre_high <= 0:
        raise FigureError("band centres must be positive")
    return 100.0 * (centre_high / centre_low - 1.0)


def kvco(f_a, f_b, v_a, v_b):
    """Slope of frequency against vcp - vcn between two control points, GHz/V."""
    _finite(f_a, f_b, v_a, v_b)
    if v_a == v_b:
        raise FigureError("Kvco needs two different control voltages")
    return (f_b - f_a) / (v_b - v_a)


def kvco_points(f_low, f_centre, f_high, v_low=-0.12, v_high=0.12):
    """Kvco over the lower half, the upper half and the whole control window."""
    _finite(f_low, f_centre, f_high, v_low, v_high)
    if not v_low < v_high:
        raise FigureError("v_low must be below v_high")
    v_mid = 0.5 * (v_low + v_high)
    return {
        "lo": kvco(f_low, f_centre, v_low, v_mid),
        "hi": kvco(f_centre, f_high, v_mid, v_high),
        "centre": kvco(f_low, f_high, v_low, v_high),
    }


def least(values):
    """Smallest value and its key from a dict of figures."""
    if not values:
        raise FigureError("nothing to take the least of")
    for v in values.values():
        _finite(v)
    key = min(values, key=lambda k: values[k])
    return key, values[key]


def band_overlaps(ranges, window=(3.9, 6.2)):
    """Overlap and step of every adjacent pair of bands.

    `ranges` maps band number to (low, high) in GHz, for consecutive bands.
    Returns (overlaps, steps, least) where least is the smallest overlap
    over the pairs whose joint range touches `window`.
    """
    if not ranges or len(ranges) < 2:
        raise FigureError("band overlaps need at least two bands")
    bands = sorted(ranges)
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise FigureError(f"bands must be consecutive, got {bands}")
    w_lo, w_hi = _range(window)
    overlaps, steps, touching = {}, {}, {}
    for b in bands[:-1]:
        lower, upper = _range(ranges[b]), _range(ranges[b + 1])
        key = (b, b + 1)
        overlaps[key] = overlap_pct(lower, upper)
        steps[key] = step_pct(0.5 * sum(lower), 0.5 * sum(upper))
        if lower[0] <= w_hi and upper[1] >= w_lo:
            touching[key] = overlaps[key]
    if not touching:
        raise FigureError("no pair of bands touches the window")
    return overlaps, steps, least(touching)


def envelope_ratio(t, v, windows=3):
    """Peak-to-peak of v in the last of `windows` equal spans over that in the first."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4 * windows:
        raise FigureError("envelope needs matching 1-D time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise FigureError("time must increase and every value be finite")
    edges = np.linspace(t[0], t[-1], windows + 1)
    spans = []
    for k in range(windows):
        sel = (t >= edges[k]) & (t <= edges[k + 1])
        spans.append(float(np.ptp(v[sel])))
    if spans[0] <= 0:
        raise FigureError("the first window holds no signal")
    return spans[-1] / spans[0], spans[-1]


def sustains(t, v, floor=0.02, growth=1.0, hold=0.9):
    """True when the oscillation in v grows, or holds at least `floor` V peak-to-peak.

    Holding means the last window keeps more than `hold` of the first.
    """
    ratio, last = envelope_ratio(t, v)
    return ratio > growth or (last >= floor and ratio > hold)


def find_q_stop(oscillates, q_min=0, q_max=31):
    """Highest trim code at which the tank does not sustain oscillation.

    `oscillates(q)` runs the tank at code q. Loss falls as q rises, so the
    codes that oscillate form the top of the range. The search bisects on
    that edge and returns (q_stop, trials), with q_stop = q_min - 1 when
    even q_min oscillates. A tank that does not oscillate at q_max can't
    be trimmed, so that raises.
    """
    if not q_min <= q_max:
        raise FigureError("q_min must not exceed q_max")
    trials = {}

    def probe(q):
        if q not in trials:
            result = oscillates(q)
            if not isinstance(result, (bool, np.bool_)):
                raise FigureError(f"oscillates({q}) gave {result!r}, not a bool")
            trials[q] = bool(result)
        return trials[q]

    if not probe(q_max):
        raise FigureError(f"no oscillation at q = {q_max}")
    if probe(q_min):
        return q_min - 1, trials
    low, high = q_min, q_max
    while high - low > 1:
        mid = (low + high) // 2
        if probe(mid):
            high = mid
        else:
            low = mid
    return low, trials


def staircase_q_stop(descend, q_max=31, step=4):
    """q_stop from two descending staircases, as the loop's calibration runs.

    `descend(codes)` holds the tank at each code of `codes` in turn, from an
    oscillating start at q_max, and returns the first code at which it does
    not sustain, or None when it sustains at all of them. The first descent
    takes steps of `step` from q_max, the second steps of 1 down from just
    below the last code that sustained. Returns (q_stop, descents), with
    q_stop = -1 when the tank sustains even at 0.
    """
    if not isinstance(q_max, (int, np.integer)) or not isinstance(step, (int, np.integer)):
        raise FigureError("q_max and step are integers")
    if q_max < 1 or step < 1:
        raise FigureError("q_max and step must be positive")
    descents = []

    def run(codes):
        failed = descend(codes)
        descents.append((list(codes), failed))
        if failed is not None and failed not in codes:
            raise FigureError(f"descend({codes}) gave {failed!r}, not one of its codes")
        return failed

    coarse = list(range(q_max - step, -1, -step))
    failed = run(coarse) if coarse else None
    if failed is None:
        last_sustained, floor = (coarse[-1] if coarse else q_max), -1
    else:
        last_sustained, floor = failed + step, failed
    fine = list(range(last_sustained - 1, floor, -1))
    if not fine:
        return floor, descents
    failed_fine = run(fine)
    return (floor if failed_fine is None else failed_fine), descents


def calibrated_q(q_stop, margin=3, q_max=31):
    """Trim code after calibration: q_stop plus the margin, held at q_max."""
    if not isinstance(q_stop, (int, np.integer)) or not isinstance(margin, (int, np.integer)):
        raise FigureError("q_stop and margin are integers")
    if margin < 0:
        raise FigureError("margin must not be negative")
    return min(q_max, q_stop + margin)


# temperature and supply

def trap_corrected(frequency, step):
    """Frequency with the slowing of trapezoidal integration at this time step taken out.

    Trapezoidal integration slows an oscillator by (w h)^2 / 12, so figures
    from runs at different steps are compared after this correction. The
    frequency is in Hz and the step in s.
    """
    _finite(frequency, step)
    if frequency <= 0 or step < 0:
        raise FigureError(f"no correction for f = {frequency!r} at a step of {step!r}")
    return frequency * (1 + (2 * math.pi * frequency * step) ** 2 / 12)


def nearest_bands(centres, targets):
    """For each target, the band whose centre lies nearest it (same units)."""
    if not centres:
        raise FigureError("no band centres to choose from")
    for band, value in centres.items():
        _finite(value)
        if value <= 0:
            raise FigureError(f"band {band} has a centre of {value!r}")
    chosen = {}
    for target in targets:
        _finite(target)
        chosen[target] = min(sorted(centres), key=lambda b: abs(centres[b] - target))
    return chosen


def neighbours(band, bands=range(16)):
    """The bands next to `band` that exist."""
    return [b for b in (band - 1, band + 1) if b in bands]


def _positive(values, what):
    if not values:
        raise FigureError(f"no {what}")
    for key, value in values.items():
        _finite(value)
        if value <= 0:
            raise FigureError(f"{what} at {key!r} is {value!r}, not positive")


def temperature_drift_pct(freqs, reference=25):
    """Largest |f(T) - f(reference)| / f(reference) over the other temperatures, in percent.

    `freqs` maps temperature to f at fixed codes and must hold the reference
    and at least one other temperature.
    """
    _positive(freqs, "frequency")
    others = [t for t in freqs if t != reference]
    if reference not in freqs or not others:
        raise FigureError(f"drift needs f at {reference} C and at another temperature, not at {sorted(freqs)}")
    base = freqs[reference]
    return max(100 * abs(freqs[t] / base - 1) for t in others)


def temperature_span_pct(freqs, reference=25):
    """(largest - least) f over the temperatures, in percent of f(reference)."""
    _positive(freqs, "frequency")
    if reference not in freqs or len(freqs) < 2:
        raise FigureError(f"the span needs f at {reference} C and at another temperature, not at {sorted(freqs)}")
    values = list(freqs.values())
    return 100 * (max(values) - min(values)) / freqs[reference]


def spread_ratio(values):
    """Largest over least of positive values, such as Kvco/f over temperature."""
    _positive(values, "value")
    return max(values.values()) / min(values.values())


def pushing(f_high, f_low, volts):
    """Supply pushing (Hz/V) from f at supply + volts/2 and supply - volts/2."""
    _finite(f_high, f_low, volts)
    if volts <= 0 or f_high <= 0 or f_low <= 0:
        raise FigureError("pushing needs two positive frequencies and a positive supply move")
    return (f_high - f_low) / volts


def pushing_ratio(push, kvco):
    """|pushing| over Kvco at the same point; Kvco must be positive."""
    _finite(push, kvco)
    if kvco <= 0:
        raise FigureError(f"Kvco of {kvco!r} does not tune the band")
    return abs(push) / kvco


def fine_range_budget(f_centre, f_low, f_high, below, above, span_pct, push, supply_move):
    """What the fine range of a band holds beyond calibration, temperature and supply, each side in percent of f.

    f_low and f_high are f at the two ends of the control and f_centre at its
    centre, at the calibrated trim. below and above are the centres of the
    neighbouring bands (None where there is none), half the step to which is
    the calibration offset on that side. span_pct is the span of f at fixed
    codes over temperature, and push times supply_move the supply drift.
    Returns {"low": terms, "high": terms}, each with fine, offset,
    temperature, supply and margin.
    """
    _finite(f_centre, f_low, f_high, span_pct, push, supply_move)
    if not 0 < f_low < f_centre < f_high:
        raise FigureError(f"the control does not tune the band: {f_low!r}, {f_centre!r}, {f_high!r}")
    if span_pct < 0 or supply_move <= 0:
        raise FigureError("the temperature span can't be negative, and the supply move must be positive")
    supply = 100 * abs(push) * supply_move / f_centre
    sides = {}
    for side, end, neighbour in (("low", f_low, below), ("high", f_high, above)):
        fine = 100 * abs(end / f_centre - 1)
        if neighbour is None:
            offset = 0.0
        else:
            _finite(neighbour)
            if (side == "low") != (neighbour < f_centre) or neighbour <= 0:
                raise FigureError(f"the {side} neighbour's centre {neighbour!r} is on the wrong side of {f_centre!r}")
            offset = abs(step_pct(min(neighbour, f_centre), max(neighbour, f_centre))) / 2
        sides[side] = {"fine": fine, "offset": offset, "temperature": span_pct, "supply": supply,
                       "margin": fine - offset - span_pct - supply}
    return sides


def worst(values, pick=max):
    """The band and value that `pick` chooses from a dict of figures by band."""
    if not values:
        raise FigureError("no figure to pick the worst of")
    for value in values.values():
        _finite(value)
    band = pick(sorted(values), key=lambda b: values[b])
    return band, values[band]
