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


def _edges(edges, least, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"{what} needs at least {least} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what}: edge times must be finite and increase")
    return edges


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
    edges = _edges(edges, 2, "frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def swing(t, v, start, stop):
    """Peak-to-peak of v over [start, stop], which must hold two samples or more."""
    t, v = _waveform(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return float(np.ptp(v[inside]))


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, fb edge time minus reference edge time.

    The fb edge paired with a reference edge is the nearest one. A positive
    error means fb lags the reference. Reference edges with no fb edge within
    half a reference period are left out; an empty result is an error.
    """
    ref = _edges(ref_edges, 2, "phase error")
    fb = _edges(fb_edges, 1, "phase error")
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


def vco_phase(vco_edges, times):
    """VCO phase in periods at each time, interpolated between its edges."""
    vco = _edges(vco_edges, 2, "VCO phase")
    times = np.asarray(times, dtype=float)
    if np.any(times < vco[0]) or np.any(times > vco[-1]):
        raise MeasureError("a time lies outside the span of the VCO edges")
    return np.interp(times, vco, np.arange(vco.size, dtype=float))


def periods_between(marks, vco_edges):
    """VCO periods, with their fraction, in each interval between consecutive marks."""
    marks = _edges(marks, 2, "periods between marks")
    return np.diff(vco_phase(vco_edges, marks))


def cycle_counts(marks, vco_edges):
    """Whole VCO periods in each interval between consecutive marks.

    The count is the VCO phase advance rounded to an integer, so a VCO edge
    a picosecond either side of a mark does not move a period from one
    interval to the next.
    """
    return np.rint(periods_between(marks, vco_edges)).astype(int)


def _trend(errors, window):
    """Least-squares change of the errors over `window` cycles, for each run of `window` in a row."""
    k = np.arange(window, dtype=float) - (window - 1) / 2
    runs = np.lib.stride_tricks.sliding_window_view(errors, window)
    return np.abs(runs @ k / (k @ k)) * window


def settle_index(errors, band=20e-12, window=8, drift=1e-12):
    """First cycle from which the phase error has settled, or None.

    From that cycle on the error stays within `band` of its final value (the
    mean of the last `window` cycles) and every run of `window` cycles
    drifts by less than `drift` (least-squares trend).
    """
    errors = np.asarray(errors, dtype=float)
    if window < 2 or band <= 0 or drift <= 0:
        raise MeasureError("settling needs a window of two or more, a positive band and drift")
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasureError("phase errors must be a finite 1-D array")
    if errors.size < window:
        return None
    moving = np.nonzero(_trend(errors, window) >= drift)[0]
    if moving.size and moving[-1] == errors.size - window:
        return None
    still = 0 if moving.size == 0 else int(moving[-1] + 1)
    final = float(errors[-window:].mean())
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    near = 0 if outside.size == 0 else int(outside[-1] + 1)
    return max(still, near)


def step_figures(times, errors, band=20e-12, window=8, drift=1e-12):
    """Summary of the phase error after a phase step, or None while it has not settled.

    The overshoot is the largest excursion past the final value on the side
    opposite the step, so it is zero for a monotonic recovery. Settling is
    timed from the first sample.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1 or times.size < 2:
        raise MeasureError("step figures need matching 1-D times and errors")
    settled = settle_index(errors, band, window, drift)
    if settled is None:
        return None
    final = float(errors[-window:].mean())
    step = errors[0] - final
    if step == 0:
        raise MeasureError("the run starts at its final value: no step to judge")
    beyond = -np.sign(step) * (errors - final)
    return {"first": float(errors[0]), "final": final, "overshoot": max(0.0, float(beyond.max())),
            "settle_time": float(times[settled] - times[0]), "settled_index": settled}


def locked_cycles(ref_edges, fb_edges, vco_edges, ratio, tolerance=20e-12, window=8, drift=1e-12):
    """Final reference cycles in a row that are locked, counted only once the loop has settled.

    A cycle [ref[i], ref[i+1]) is locked when the phase error at ref[i] is
    within tolerance and the cycle holds `ratio` VCO periods. Only cycles
    from the settling point (settle_index) on count, so a drifting loop
    scores 0.
    """
    if ratio <= 0 or tolerance <= 0:
        raise MeasureError("ratio and tolerance must be positive")
    ref = _edges(ref_edges, 2, "locked cycles")
    fb = _edges(fb_edges, 1, "locked cycles")
    vco = _edges(vco_edges, 2, "locked cycles")
    ref = ref[(ref >= vco[0]) & (ref <= vco[-1])]
    if ref.size < 2:
        raise MeasureError("fewer than two reference edges fall while the VCO runs")
    counts = cycle_counts(ref, vco)
    times, errors = phase_errors(ref, fb)
    error_at = dict(zip(times.tolist(), errors.tolist()))
    paired = [error_at.get(float(r)) for r in ref]

    # settling is judged on the unbroken run of paired errors at the end
    while paired and paired[-1] is None:
        paired.pop()
    gap = max((k for k, e in enumerate(paired) if e is None), default=-1)
    settled = settle_index(paired[gap + 1:], tolerance, window, drift)
    if settled is None:
        return 0
    first = gap + 1 + settled

    run = 0
    for i in range(min(len(counts), len(paired)) - 1, first - 1, -1):
        if abs(paired[i]) > tolerance or counts[i] != ratio:
            break
        run += 1
    return run


def correction_sign(errors, control):
    """+1 when the control moved the way that shrinks the first phase error, else -1.

    The error is fb minus reference, so a positive one is a slow VCO, and
    `control` is vcp - vcn at each cycle, which raises f as it rises. The
    error itself must shrink too, or the answer is -1.
    """
    errors = np.asarray(errors, dtype=float)
    control = np.asarray(control, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or control.shape != errors.shape:
        raise MeasureError("correction needs matching runs of two or more errors and controls")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(control))):
        raise MeasureError("errors and controls must be finite")
    if errors[0] == 0:
        raise MeasureError("no first error to correct")
    moved = control[-1] - control[0]
    if moved == 0:
        raise MeasureError("the control did not move")
    right_way = np.sign(moved) == np.sign(errors[0])
    shrank = abs(errors[-1]) < abs(errors[0])
    return 1 if right_way and shrank else -1


def pulse_widths(t, v, level, start, count):
    """Widths of the first `count` high pulses of v that rise after `start`.

    A pulse still high at the end of the waveform is left out; a waveform
    with no whole pulse after `start` is an error.
    """
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    widths = []
    for r in rise[rise >= start][:count]:
        later = fall[fall > r]
        if later.size == 0:
            break
        widths.append(float(later[0] - r))
    if not widths:
        raise MeasureError(f"no whole pulse after {start:.4g} s")
    return widths


def spur_dbc(t, v, f_ref, start, cycles, ratio=None, points_per_ref=4096):
    """Largest reference spur beside the carrier, in dBc.

    The waveform is resampled over a whole number of reference cycles from
    `start`, so the carrier (a multiple of f_ref) and the spurs at the carrier
    plus and minus f_ref fall on exact bins. A Hann window keeps the leakage
    of a carrier that is not yet exactly on its bin out of the spur bins.
    Given `ratio`, the carrier must be the ratio-th harmonic of f_ref.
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
    if harmonics[carrier] <= 0:
        raise MeasureError("no carrier in the window")
    if ratio is not None and carrier != ratio:
        raise MeasureError(f"the carrier is harmonic {carrier} of the reference, not {ratio}")
    if carrier + 1 >= harmonics.size:
        raise MeasureError("carrier too close to the Nyquist limit of the resampling")
    spur = max(harmonics[carrier - 1], harmonics[carrier + 1])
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
