"""Figures read from the bench's waveforms."""

import math

import numpy as np

from rungyro.measure import MeasureError, crossings, frequency
from rungyro.vco_figures import FigureError

ENVELOPE_WINDOW = 0.5e-9


def envelope(t, v, window=ENVELOPE_WINDOW, start=None, stop=None):
    """Peak-to-peak of v in consecutive windows: (window centres, values)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise MeasureError("envelope needs matching 1-D time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase and every value be finite")
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    count = int(math.floor((stop - start) / window + 1e-9))
    if count < 1 or start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasureError("the envelope span lies outside the waveform or is shorter than a window")
    centres, values = [], []
    for k in range(count):
        sel = (t >= start + k * window) & (t <= start + (k + 1) * window)
        if np.count_nonzero(sel) < 4:
            raise MeasureError("too few points in an envelope window")
        centres.append(start + (k + 0.5) * window)
        values.append(float(np.ptp(v[sel])))
    return np.array(centres), np.array(values)


def growth_rate(t, v, start, stop, window=ENVELOPE_WINDOW):
    """Growth rate of the envelope of v (1/s, negative when it decays) from a log-linear fit."""
    centres, values = envelope(t, v, window, start, stop)
    if centres.size < 3:
        raise MeasureError("growth needs three envelope windows")
    if np.any(values <= 0):
        raise MeasureError("an envelope window holds no signal")
    return float(np.polyfit(centres, np.log(values), 1)[0])


def spread(t, v, start, stop, window=ENVELOPE_WINDOW):
    """(largest - least) / mean of the envelope over [start, stop]."""
    _, values = envelope(t, v, window, start, stop)
    if values.mean() <= 0:
        raise MeasureError("no signal to take the envelope spread of")
    return float(np.ptp(values) / values.mean())


def first_time(t, v, start, level, above=True, window=ENVELOPE_WINDOW):
    """End of the first envelope window from `start` whose peak-to-peak is above (or below) level.

    None when no window gets there.
    """
    stop = start + window * math.floor((t[-1] - start) / window + 1e-9)
    centres, values = envelope(t, v, window, start, stop)
    hit = values >= level if above else values <= level
    if not np.any(hit):
        return None
    return float(centres[np.argmax(hit)] + window / 2)


def tone(t, v, start, stop):
    """Frequency (Hz) and peak-to-peak (V) of an oscillation between start and stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sel = (t >= start) & (t <= stop)
    if np.count_nonzero(sel) < 8:
        raise MeasureError("too few points in the window")
    edges = crossings(t[sel], v[sel] - np.mean(v[sel]), 0.0, "rise")
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges in {(stop - start) * 1e9:.2f} ns")
    return frequency(edges), float(np.ptp(v[sel]))


def vdsat(vds, vdseff, mexp):
    """Vdsat from the model's vdseff: Vdseff = Vds / (1 + (Vds/Vdsat)^m)^(1/m), inverted."""
    vds, vdseff = abs(vds), abs(vdseff)
    if not (math.isfinite(vds) and math.isfinite(vdseff)) or vdseff <= 0:
        raise FigureError(f"no Vdsat from vds {vds!r} and vdseff {vdseff!r}")
    ratio = (vds / vdseff) ** mexp - 1
    if ratio <= 0:
        return 0.0
    return vds / ratio ** (1 / mexp)


def window_mean(t, v, start, stop):
    """Mean of v over [start, stop], which must hold four samples or more."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("the waveform is garbled")
    sel = (t >= start) & (t <= stop)
    if np.count_nonzero(sel) < 4:
        raise MeasureError(f"fewer than four samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.mean(v[sel]))


def cm_extreme(t, cm, start, stop, pick):
    """Least or largest common mode averaged over ENVELOPE_WINDOW spans in [start, stop]."""
    values = []
    edge = start
    while edge + ENVELOPE_WINDOW <= stop + 1e-15:
        sel = (t >= edge) & (t <= edge + ENVELOPE_WINDOW)
        if np.count_nonzero(sel) < 4:
            raise MeasureError("too few points in a common-mode window")
        values.append(float(np.mean(cm[sel])))
        edge += ENVELOPE_WINDOW
    if not values:
        raise MeasureError("no common-mode window")
    return pick(values)


def last_edge(t, divided, begin):
    """Time of the divider's last edge (either way) after begin, or begin when it has none."""
    edges = np.concatenate([crossings(t, divided, 0.0, "rise"), crossings(t, divided, 0.0, "fall")])
    edges = edges[edges >= begin]
    return float(edges.max()) if edges.size else float(begin)



def centre_slope(points):
    """df/dv at v = 0 of the parabola through f at three control points (Hz/V)."""
    if len(points) != 3 or 0.0 not in points:
        raise FigureError(f"the slope at the centre needs f at -v, 0 and +v, not at {sorted(points)}")
    low, _, high = sorted(points)
    if not low < 0 < high or not all(math.isfinite(points[v]) for v in points):
        raise FigureError(f"control points {sorted(points)} do not straddle the centre")
    f0, fl, fh = points[0.0], points[low], points[high]
    # derivative at 0 of the parabola through (low, fl), (0, f0), (high, fh)
    return (fh - f0) * (-low) / (high * (high - low)) + (f0 - fl) * high / ((-low) * (high - low))

