"""Vector fit of the tank impedance and the modes it shows."""

import math

import numpy as np

from rungyro.vco_figures import FigureError

Q_MAX = 31
SLOW_HZ = 1e9
FIT_ORDERS = ((10, 4), (14, 5), (18, 6))
FIT_AGREE = 0.02
FIT_ERROR = 1e-3
MODE_RESIDUE = 1e-5
LOAD_MATCH = 0.1

UNIT = 2 * math.pi * 1e9


def start_poles(f_low, f_high, pairs, reals):
    """Starting poles in units of 2 pi GHz: lightly damped pairs and real poles, log spaced."""
    poles = []
    for f in np.logspace(math.log10(f_low), math.log10(f_high), pairs):
        w = 2 * math.pi * f / UNIT
        poles.append(complex(-w / 50, w))
    for f in np.logspace(math.log10(f_low), math.log10(f_high), reals):
        poles.append(complex(-2 * math.pi * f / UNIT, 0.0))
    return poles


def _basis(s, poles):
    columns = []
    for p in poles:
        if p.imag > 0:
            columns.append(1 / (s - p) + 1 / (s - p.conjugate()))
            columns.append(1j / (s - p) - 1j / (s - p.conjugate()))
        else:
            columns.append(1 / (s - p.real))
    return np.array(columns).T


def _least_squares(a, b):
    stacked = np.vstack([a.real, a.imag])
    right = np.concatenate([b.real, b.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1.0
    x, *_ = np.linalg.lstsq(stacked / scale, right, rcond=None)
    return x / scale


def _relocate(poles, sigma):
    n = len(sigma)
    a = np.zeros((n, n))
    b = np.zeros(n)
    k = 0
    for p in poles:
        if p.imag > 0:
            a[k:k + 2, k:k + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[k] = 2.0
            k += 2
        else:
            a[k, k] = p.real
            b[k] = 1.0
            k += 1
    roots = np.linalg.eigvals(a - np.outer(b, sigma))
    pairs = [complex(z.real, abs(z.imag)) for z in roots if z.imag > 1e-9 * abs(z)]
    reals = [complex(z.real, 0.0) for z in roots if abs(z.imag) <= 1e-9 * abs(z)]
    return pairs + reals


def vector_fit(freq, z, poles, iterations=30):
    """Poles and residues of z(j 2 pi freq), by vector fitting with no pole flipping.

    A mode that grows stays in the right half-plane. Returns (poles, residues,
    error) in rad/s and ohm rad/s, with one entry for each complex pair (the
    upper pole) and each real pole; error is the rms of the relative misfit.
    """
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.ndim != 1 or freq.shape != z.shape or freq.size < 4 * len(poles) + 4:
        raise FigureError("the impedance needs matching arrays and more points than unknowns")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))) or np.any(np.diff(freq) <= 0):
        raise FigureError("the impedance holds NaN or its frequencies do not increase")
    s = 2j * math.pi * freq / UNIT
    weight = 1 / np.maximum(np.abs(z), 1e-9 * np.abs(z).max())
    poles = [complex(p) for p in poles]
    for _ in range(iterations):
        phi = _basis(s, poles)
        n = phi.shape[1]
        a = np.hstack([phi, np.ones((s.size, 1)), s[:, None], -z[:, None] * phi])
        x = _least_squares(a * weight[:, None], z * weight)
        poles = _relocate(poles, x[n + 2:])
    phi = _basis(s, poles)
    a = np.hstack([phi, np.ones((s.size, 1)), s[:, None]])
    x = _least_squares(a * weight[:, None], z * weight)
    error = float(np.sqrt(np.mean(np.abs((a @ x - z) * weight) ** 2)))
    residues, k = [], 0
    for p in poles:
        if p.imag > 0:
            residues.append(complex(x[k], x[k + 1]) * UNIT)
            k += 2
        else:
            residues.append(complex(x[k], 0.0) * UNIT)
            k += 1
    return [p * UNIT for p in poles], residues, error


def tank_modes(freq, z, orders=FIT_ORDERS, resonance=True):
    """Natural frequencies seen in z: the poles that two fits of different order agree on.

    Returns a list of (pole, residue), poles in rad/s with Im >= 0. A pole
    counts when a fit of the next order has one within FIT_AGREE of it
    (relative to its magnitude) and its residue is at least MODE_RESIDUE of
    the largest. The orders are tried in turn until two agree on a mode
    (on a resonance above SLOW_HZ when `resonance` is set).
    """
    freq = np.asarray(freq, dtype=float)
    fits = []
    for pairs, reals in orders:
        poles, residues, error = vector_fit(freq, z, start_poles(2 * freq[0], freq[-1] / 2, pairs, reals))
        if error > FIT_ERROR:
            raise FigureError(f"the impedance fit misses by {error:.1e} with {pairs} pairs")
        fits.append((poles, residues))
        if len(fits) < 2:
            continue
        (low_poles, low_res), (high_poles, _) = fits[-2], fits[-1]
        biggest = max(abs(r) for r in low_res)
        modes = [(p, r) for p, r in zip(low_poles, low_res)
                 if abs(r) >= MODE_RESIDUE * biggest and any(abs(p - q) <= FIT_AGREE * abs(p) for q in high_poles)]
        if modes and (not resonance or any(p.imag > 2 * math.pi * SLOW_HZ for p, _ in modes)):
            return modes
    raise FigureError("no mode common to two fits of the impedance")


def main_mode(modes, above=SLOW_HZ):
    """The resonance with the largest residue above `above` Hz: the tank's own mode."""
    candidates = [(p, r) for p, r in modes if p.imag > 2 * math.pi * above]
    if not candidates:
        raise FigureError(f"no resonance above {above / 1e9:g} GHz")
    return max(candidates, key=lambda m: abs(m[1]))[0]


def is_load_mode(pole, load_poles, share=LOAD_MATCH):
    return any(abs(pole - q) <= share * max(abs(pole), 2 * math.pi * 1e7) for q in load_poles)


def other_growth(modes, main, load_poles=(), below=None):
    """Fastest growth rate (Hz, sigma / 2 pi) of any mode other than the main one.

    With `below` only modes under that many Hz count. Modes that match a load
    mode (found with the core off) are left out. Returns None when no mode is left.
    """
    rates = []
    for p, _ in modes:
        if p == main or is_load_mode(p, load_poles):
            continue
        if below is not None and abs(p) >= 2 * math.pi * below:
            continue
        rates.append(p.real / (2 * math.pi))
    return max(rates) if rates else None


def q_stop_estimate(sigma):
    """Trim edge from the main mode's growth rate at several codes.

    `sigma` maps code to growth rate. The rate is linear in the code, so
    the least-squares line gives the crossing; q_stop is the highest code
    whose rate is negative, -1 when every code grows and Q_MAX when none does.
    """
    if len(sigma) < 2:
        raise FigureError("q_stop needs the growth rate at two codes at least")
    codes = np.array(sorted(sigma), dtype=float)
    rates = np.array([sigma[int(q)] for q in codes], dtype=float)
    if not np.all(np.isfinite(rates)):
        raise FigureError("a growth rate is not finite")
    slope, offset = np.polyfit(codes, rates, 1)
    if slope <= 0:
        raise FigureError(f"the growth rate does not rise with the code (slope {slope:.3g})")
    crossing = -offset / slope
    if crossing < 0:
        return -1
    if crossing >= Q_MAX:
        return Q_MAX
    edge = math.floor(crossing)
    return edge - 1 if edge == crossing else edge
