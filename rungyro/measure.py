"""Measurements on simulated waveforms: edges, phase error, lock, spur, power.

Every function raises MeasureError on input it cannot judge (empty, unequal
lengths, time not increasing, NaN, too few edges) rather than return a zero.
"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase strictly")
    return t, v


def crossings(t, v, level, direction="rise"):
    """Times where v crosses level, linearly interpolated."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    t, v = _waveform(t, v)
    above = v >= level
    if direction == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential_crossings(t, vp, vn, direction="rise"):
    """Zero crossings of vp - vn."""
    t, vp = _waveform(t, vp)
    _, vn = _waveform(t, vn)
    return crossings(t, vp - vn, 0.0, direction)


def frequency(edges):
    """Mean frequency from a run of same-direction edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("frequency needs at least two edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must increase")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, fb edge time minus reference edge time.

    The fb edge paired with a reference edge is the nearest one. A positive
    error means fb lags the reference. Reference edges with no fb edge within
    half a reference period are left out; an empty result is an error.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 2 or fb.size < 1:
        raise MeasureError("phase error needs two reference edges and an fb edge")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise MeasureError("edge times must increase")
    half = 0.5 * float(np.median(np.diff(ref)))
    times, errors = [], []
    for r in ref:
        k = int(np.argmin(np.abs(fb - r)))
        if abs(fb[k] - r) <= half:
            times.append(r)
            errors.append(fb[k] - r)
    if not errors:
        raise MeasureError("no fb edge lies within half a period of any reference edge")
    return np.array(times), np.array(errors)


def cycle_counts(ref_edges, vco_edges):
    """VCO edges in each reference cycle [ref[i], ref[i+1])."""
    ref = np.asarray(ref_edges, dtype=float)
    vco = np.asarray(vco_edges, dtype=float)
    if ref.size < 2:
        raise MeasureError("cycle counts need two reference edges")
    if np.any(np.diff(ref) <= 0) or (vco.size > 1 and np.any(np.diff(vco) <= 0)):
        raise MeasureError("edge times must increase")
    positions = np.searchsorted(vco, ref, side="left")
    return np.diff(positions)


def locked_cycles(ref_edges, fb_edges, vco_edges, ratio, tolerance):
    """Final reference cycles in a row that are locked.

    A cycle [ref[i], ref[i+1]) is locked when the phase error at ref[i] is
    within tolerance and the cycle holds exactly `ratio` VCO periods.
    """
    if ratio <= 0 or tolerance <= 0:
        raise MeasureError("ratio and tolerance must be positive")
    ref = np.asarray(ref_edges, dtype=float)
    counts = cycle_counts(ref, vco_edges)
    times, errors = phase_errors(ref, fb_edges)
    error_at = dict(zip(times.tolist(), errors.tolist()))
    run = 0
    for i in range(len(counts) - 1, -1, -1):
        err = error_at.get(float(ref[i]))
        if err is None or abs(err) > tolerance or counts[i] != ratio:
            break
        run += 1
    return run


def pulse_widths(t, v, level, start, count):
    """Widths of the first `count` high pulses of v that rise after `start`."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    widths = []
    for r in rise[rise >= start][:count]:
        later = fall[fall > r]
        if later.size == 0:
            break
        widths.append(float(later[0] - r))
    return widths


def settling_time(times, errors, tolerance):
    """Time of the first sample after which |error| stays within tolerance."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size == 0 or times.size != errors.size:
        raise MeasureError("settling needs equal, non-empty time and error arrays")
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("the error never settles within the tolerance")
    return float(times[last + 1])


def spur_dbc(t, v, f_ref, start, cycles, points_per_ref=4096):
    """Largest reference spur beside the carrier, in dBc.

    The waveform is resampled over a whole number of reference cycles from
    `start`, so the carrier (a multiple of f_ref) and the spurs at the carrier
    plus and minus f_ref fall on exact bins. A Hann window keeps the leakage
    of a carrier that is not yet exactly on its bin out of the spur bins.
    """
    t, v = _waveform(t, v)
    if cycles < 2 or f_ref <= 0:
        raise MeasureError("spur needs at least two reference cycles and f_ref > 0")
    stop = start + cycles / f_ref
    if start < t[0] or stop > t[-1] + 1e-18:
        raise MeasureError("the spectrum window lies outside the waveform")
    n = int(cycles * points_per_ref)
    grid = start + np.arange(n) * (stop - start) / n
    samples = np.interp(grid, t, v)
    samples = (samples - samples.mean()) * np.hanning(n + 1)[:n]
    spectrum = np.abs(np.fft.rfft(samples))
    # bin k is k / (cycles * Tref): carrier and spurs sit on multiples of `cycles`
    harmonics = spectrum[::cycles]
    carrier = int(np.argmax(harmonics[1:]) + 1)
    if carrier + 1 >= harmonics.size:
        raise MeasureError("carrier too close to the Nyquist limit of the resampling")
    spur = max(harmonics[carrier - 1], harmonics[carrier + 1])
    if harmonics[carrier] <= 0:
        raise MeasureError("no carrier in the window")
    if spur <= 0:
        return -300.0
    return 20.0 * math.log10(spur / harmonics[carrier])


def average_power(t, current, vdd, start, stop):
    """Mean supply power over [start, stop]; current drawn from the supply is positive."""
    t, current = _waveform(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("power window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return vdd * float(np.trapezoid(np.interp(grid, t, current), grid)) / (stop - start)


def read_wrdata(path):
    """Columns written by ngspice `wrdata` with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as exc:
            raise MeasureError(f"{path}: unreadable data ({exc})") from exc
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(header)} names")
    return {name.lower(): data[:, k] for k, name in enumerate(header)}


def settled_at(errors, tolerance, window=8, drift=None):
    """Index of the first cycle ending a settled run, or None.

    A run is `window` cycles in a row whose phase errors all lie within
    tolerance and spread by no more than `drift` (a quarter of the
    tolerance unless given), so a loop still sweeping through the band
    does not count as settled.
    """
    errors = np.asarray(errors, dtype=float)
    if window < 2 or tolerance <= 0:
        raise MeasureError("settling needs a window of two or more and a positive tolerance")
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors must be a finite 1-D array")
    drift = tolerance / 4 if drift is None else drift
    for end in range(window - 1, errors.size):
        run = errors[end - window + 1:end + 1]
        if np.all(np.abs(run) <= tolerance) and run.max() - run.min() <= drift:
            return end
    return None
