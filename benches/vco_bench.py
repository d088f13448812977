#!/usr/bin/env python3
"""vco command bench: range, bands, trim edge, start-up and headroom at one corner.

Runs only under signoff (`signoff sim signoff/rungyro.toml vco --corner tt`),
which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. Every run has the
real bias block in it. With VCO_BENCH_PART=temperature the same command runs
the temperature study of the VCO notes instead.
"""

import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rungyro import ngspice  # noqa: E402
from rungyro.measure import MeasureError, crossings, frequency, read_wrdata  # noqa: E402
from rungyro import logic_codes  # noqa: E402
from rungyro.vco_figures import FigureError, band_overlaps, step_pct  # noqa: E402

BANDS = tuple(range(16))
Q_MAX = 31
MARGIN = logic_codes.TRIM_MARGIN
CONTROL = (0.0, 0.12, -0.12)
PUSH_VOLTS = 0.035
SLOW_HZ = 1e9
# One ngspice process a bench run: signoff already runs as many bench runs at
# once as there are cores, and a second process a run oversubscribes them
# (12 runs of a 21-stage ring at once on 8 cores took 1.6 times the core
# time of 8 runs at once, on average)
WORKERS = 1
CONFIRM_BANDS = (0, 8, 15)
POWER_UP_BANDS = (0, 15)
VTOI_BANDS = (0, 8, 15)
RANGE = (3.9, 6.2)
COUNT_SHARE = 1.6
TEMPERATURES = (-40, 125)
TEMPERATURE_BANDS = (0, 8, 15)

# transient timing: at most the loop deck's own step (4 ps, 50 a cycle at
# 5 GHz), and 50 steps a cycle above 5 GHz
MAX_STEP = 4e-12
ENABLE_AT = 0.5e-9
Q31_RUN = 4e-9
Q31_MAX = 12e-9
SETTLE_CHUNK = 2e-9
SETTLE_MAX = 16e-9
SETTLE_SPREAD = 0.02
# each control point is held 0.5 ns, 4.7 time constants of the V-to-I pole
# at its lowest (1.5 GHz, band 8 at ss), before f and swing are read over 1 ns
HOLD = 1.5e-9
WINDOW = 1.0e-9
CYCLES = 4
START_LIMIT = 30e-9
START_TAIL = 10e-9
PULSE = 4e-9
DECAY_SHARE = 0.1
DIVIDER_QUIET = 2e-9
# en's release kicks the tank for about 1.5 ns, so the growth fit starts later
CONFIRM_SKIP = 3e-9
CONFIRM_SPAN = 6e-9
ENVELOPE_WINDOW = 0.5e-9
POWER_UP_EN = 15e-9
POWER_UP_RUN = 10e-9

# small signal
AC_SWEEP = "ac dec 60 1e3 3e10"
FIT_ORDERS = ((10, 4), (14, 5), (18, 6))
FIT_AGREE = 0.02
FIT_ERROR = 1e-3
MODE_RESIDUE = 1e-5
LOAD_MATCH = 0.1
CM_BELOW = 3e9
OFFSET_LIMIT = 0.01
# ngspice's last resort for an .op is a transient from zero; its default 100 ns
# step fails slowly on this deck, so it runs at the bench's own step.
OP_OPTIONS = "optran 1 1 1 2p 5n 0"
OP_FALLBACKS = ("", "gminsteps=0", "rshunt=1e9")
OP_RESTORE = "gminsteps=1 rshunt=1e10"

# current sources of the core: name, polarity, drain and source nets inside xvco
HEADROOM = (
    ("ntail", "n", "tail", "vss"),
    ("nptf_p", "p", "ptail", "vdd"),
    ("ncmc_p", "p", "comp_p", "vdd"),
    ("ncm_t", "n", "cmt", "vss"),
    ("nsfs_p", "n", "gp_p", "vss"),
    ("nsfs_n", "n", "gp_n", "vss"),
    ("nrts", "n", "von", "vss"),
    ("nb0m", "n", "p1", "vss"),
    ("nb1m", "p", "n2", "vdd"),
    ("nb2m", "n", "p3", "vss"),
    ("nb3m", "p", "n4", "vdd"),
    ("npu_p", "p", "outp", "vdd"),
    ("npair_p", "n", "inner_p", "tail"),
    ("npair_n", "n", "inner_n", "tail"),
    ("nppair_p", "p", "comp_p", "ptail"),
    ("nppair_n", "p", "comp_n", "ptail"),
    ("nmp_p", "p", "outn", "vdd"),
    ("nmp_n", "p", "outp", "vdd"),
    ("nmn_p", "n", "outn", "vss"),
    ("nmn_n", "n", "outp", "vss"),
)
# the same sources through the oscillation: drain and source waveforms
SWING = (
    ("ntail", "tail", "0"),
    ("nptf_p", "vdd", "ptail"),
    ("nsfs_p", "gp_p", "0"),
    ("nsfs_n", "gp_n", "0"),
    ("npair_p", "inner_p", "tail"),
    ("npair_n", "inner_n", "tail"),
    ("nppair_p", "ptail", "comp_p"),
    ("nppair_n", "ptail", "comp_n"),
    ("nmp_p", "vdd", "outn"),
    ("nmp_n", "vdd", "outp"),
    ("nmn_p", "outn", "0"),
    ("nmn_n", "outp", "0"),
)
MEXP = {"n": 4.0, "p": 2.491}
TAILS = ("ntail", "nptf_p")
TAIL_GATE = "n4"
TAIL_DEVICE = "ntail"
# half-circuit devices for the static coefficient d: inner diode and cross
# load, NMOS pair, PMOS merge, follower and its sink, PMOS pair, comp diode,
# NMOS merge, pull-up
HALF = ("nld_n", "nlx_n", "npair_n", "nmp_n", "nsf_n", "nsfs_n", "nppair_n", "ncd_n", "nmn_n", "npu_n")

DECK = """* vco bench: {title}
.include {header}
.include {netlist}

vsupply vdd 0 {supply}

* real bias block, filter bypassed as in calibration
vpd pd 0 0
vfast fast 0 {vdd}
xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
Cw_ib_vco ib_vco 0 {{1f*wire_scale}}
Cw_ib_cp ib_cp 0 {{1f*wire_scale}}
Cw_vb_cml vb_cml 0 {{1f*wire_scale}}
Cw_ib_buf ib_buf 0 {{1f*wire_scale}}

* control at 0.45 V common mode behind the filter's R1
vctl_p vcp_src 0 dc 0.45 ac 0
vctl_n vcn_src 0 dc 0.45 ac 0
Rctl_p vcp_src vcp {{15k*res_scale}}
Rctl_n vcn_src vcn {{15k*res_scale}}
Cw_vcp vcp 0 {{1f*wire_scale}}
Cw_vcn vcn 0 {{1f*wire_scale}}

* codes and enable are DC levels that the bench alters between runs
venable en 0 {enable}
{codes}
xvco vdd 0 en outp outn vcp vcn band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ib_vco vco
Cw_outp outp 0 {{2f*wire_scale}}
Cw_outn outn 0 {{2f*wire_scale}}

* loads: the divide-by-2 and the output buffer
xdiv vdd 0 outp outn div_p div_n vb_cml div2
Cw_div_p div_p 0 {{1f*wire_scale}}
Cw_div_n div_n 0 {{1f*wire_scale}}
xbuf vdd 0 outp outn clk_out ib_buf cml2cmos
Cw_clk_out clk_out 0 {{10f*wire_scale}}

* tank impedance: 1 A differential into outp and out of outn
iac_p 0 outp dc 0 ac 0.5
iac_n outn 0 dc 0 ac 0.5

* rshunt (0.1 nS on every node) lets the .op at -40 C converge, where the
* first Newton step otherwise gives NaN.
.options acct method=trap rshunt=1e10

{extra}
.end
"""

# The divider's clock preamplifier and latches are bistable. With a still tank
# every .op lands on their balanced, metastable solution (a real pole near
# +7 GHz), whatever the nodesets, because gmin stepping loses them. Transients
# therefore start the divider in one consistent latched state, with the levels
# it holds at rest (tt): clock high, master tracking.
DIVIDER_STATE = {"div_p": 0.97, "div_n": 0.61, "xdiv.mp": 0.58, "xdiv.mn": 0.99, "xdiv.cp": 0.83, "xdiv.cn": 0.66}
DIVIDER_NODESET = ".nodeset " + " ".join(f"v({name})={{{share}*vdd}}" for name, share in DIVIDER_STATE.items())

TRAN_SAVE = (".save v(outp) v(outn) v(vdd) i(vsupply) v(div_p) v(div_n) "
             + " ".join(f"v(xvco.{n})" for n in ("tail", "ptail", "gp_p", "gp_n", "comp_p", "comp_n",
                                                    "inner_p", "inner_n")))


class BenchError(RuntimeError):
    pass


# vector fit of the tank impedance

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


# waveform figures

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


# runs

def subckt_devices(text):
    """Transistor count of each subcircuit defined in a netlist text."""
    count = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        count[match.group(1).lower()] = ngspice.count_devices(match.group(2))
    return count


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def read_param(header_text, name):
    match = re.search(rf"^\.param {name}=([-+\d.eE]+)", header_text, re.MULTILINE)
    if not match:
        raise BenchError(f"the corner header sets no {name}")
    return float(match.group(1))


def initial_lines(text, vdd, card=".ic"):
    """Lines of `card` from the node voltages of `print all` after an .op.

    The divider's nodes take DIVIDER_STATE, so every run starts it latched.
    """
    lines = []
    for name, value in re.findall(rf"^(\S+) = ({ngspice.NUMBER})\s*$", text, re.MULTILINE):
        if "#" in name or "(" in name or name in DIVIDER_STATE:
            continue
        lines.append(f"{card} v({name})={value}")
    if not lines:
        raise BenchError("no node voltages to start the transients from")
    lines += [f"{card} v({name})={share * vdd:.6g}" for name, share in DIVIDER_STATE.items()]
    return "\n".join(lines)


class Bench:
    """Run folders, decks and the cost count of one corner."""

    def __init__(self, folder, header, netlist, temp=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = read_param(self.header.read_text(), "vdd")
        self.temp = temp
        self.devices = self._count_devices()
        self.nodesets = {}
        self.timepoints = 0
        self.fallbacks = 0
        self.core_seconds = 0.0
        self.lock = threading.Lock()

    def _count_devices(self):
        """Transistors of the bench: bias, VCO, divider and buffer, read from the netlist."""
        count = {}
        for name in re.findall(r'^\.include\s+"?([^"\s]+)"?', self.netlist.read_text(), re.MULTILINE):
            count.update(subckt_devices(Path(name).read_text()))
        for cell in ("bias", "vco", "div2", "cml2cmos"):
            if cell not in count:
                raise BenchError(f"the netlist holds no subcircuit {cell}")
        self.vco_devices = count["vco"]
        return count["bias"] + count["vco"] + count["div2"] + count["cml2cmos"]

    def deck(self, name, band, q, enable, transient, ramp=False, nodesets=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        codes = [f"vband{k} band{k} 0 {self.vdd * b:g}" for k, b in enumerate(bits(band, 4))]
        codes += [f"vtrim{k} trim{k} 0 {self.vdd * b:g}" for k, b in enumerate(bits(q, 5))]
        extra = []
        if transient:
            extra.append(TRAN_SAVE)
        if nodesets is not None:
            extra.append(nodesets)
        elif transient and not ramp:
            if band not in self.nodesets:
                raise BenchError(f"no en-low operating point of band {band} to start from")
            extra.append(self.nodesets[band])
        else:
            extra.append(DIVIDER_NODESET)
        if self.temp is not None:
            extra.append(f".temp {self.temp:g}")
        supply = f"pwl(0 0 1n {self.vdd:g})" if ramp else f"{self.vdd:g}"
        text = DECK.format(title=name, header=self.header, netlist=self.netlist, vdd=f"{self.vdd:g}",
                           supply=supply, enable=f"{self.vdd if enable else 0:g}", codes="\n".join(codes),
                           extra="\n".join(extra))
        path = folder / f"{name}.sp"
        path.write_text(text)
        return path, folder

    def account(self, session):
        text = session.command("rusage all")
        seconds = re.search(rf"Total analysis time \(seconds\)\s*=\s*({ngspice.NUMBER})", text)
        points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
        with self.lock:
            if seconds:
                self.core_seconds += float(seconds.group(1))
            if points:
                self.timepoints += int(points.group(1)) * self.devices


class Run:
    """One ngspice session with the bench deck: codes, .op, .ac and transient advances."""

    def __init__(self, bench, name, band, q=Q_MAX, enable=True, transient=False, length=None, ramp=False,
                 nodesets=None):
        self.bench = bench
        self.band = band
        self.q = q
        self.length = length
        self.ramp = ramp
        self.transient = transient
        deck, self.folder = bench.deck(name, band, q, enable, transient, ramp, nodesets)
        self.session = ngspice.Session(deck, self.folder)
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")
        self.session.command("option numdgt=8")
        self.session.command(OP_OPTIONS)
        self.now = 0.0
        self.step = None
        self.alters = {}

    def close(self):
        try:
            self.bench.account(self.session)
        except ngspice.SimulationError:
            pass
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def alter(self, key, command):
        """Send an alter and keep it, so that it can be sent again after a reset."""
        self.alters[key] = command
        self.session.command(command)

    def set_band(self, band):
        for k, b in enumerate(bits(band, 4)):
            self.alter(f"band{k}", f"alter vband{k} = {self.bench.vdd * b:g}")
        self.band = band

    def set_trim(self, q):
        if not 0 <= q <= Q_MAX:
            raise BenchError(f"trim code {q} is out of range")
        for k, b in enumerate(bits(q, 5)):
            self.alter(f"trim{k}", f"alter vtrim{k} = {self.bench.vdd * b:g}")
        self.q = q

    def set_enable(self, high):
        self.alter("enable", f"alter venable = {self.bench.vdd if high else 0:g}")

    def set_control(self, vdiff):
        self.alter("vcp", f"alter vctl_p = {0.45 + vdiff / 2:.5f}")
        self.alter("vcn", f"alter vctl_n = {0.45 - vdiff / 2:.5f}")

    def set_supply(self, volts):
        self.alter("supply", f"alter vsupply = {volts:.5f}")

    # small signal

    def analyse(self, command, option=None):
        """Run an analysis that needs the operating point, from a reset circuit.

        A second .op in one session starts from the last solution and can fail
        at -40 C where a fresh one converges, so each analysis begins with
        reset (which drops the alters, sent again here). It falls back on
        OP_FALLBACKS in turn, or takes only `option` when that is given.
        """
        choices = OP_FALLBACKS if option is None else (option,)
        for k, fallback in enumerate(choices):
            self.session.command("reset")
            for line in self.alters.values():
                self.session.command(line)
            if fallback:
                self.session.command(f"option {fallback}")
            try:
                self.session.command(command)
                break
            except ngspice.SimulationError:
                if k == len(choices) - 1:
                    raise
                with self.bench.lock:
                    self.bench.fallbacks += 1
        if fallback:
            self.session.command(f"option {OP_RESTORE}")

    def op(self, option=None):
        self.analyse("op", option)

    def values(self, expressions):
        """Print expressions of the last analysis and read them back by name."""
        for name, expr in expressions.items():
            self.session.command(f"let rg_{name} = {expr}")
        out = self.session.command("print " + " ".join(f"rg_{name}" for name in expressions))
        values = {}
        for name in expressions:
            match = re.search(rf"^rg_{name}\s*=\s*({ngspice.NUMBER})", out, re.MULTILINE)
            if not match:
                raise BenchError(f"no value read for {expressions[name]}")
            values[name] = float(match.group(1))
        return values

    def impedance(self, tag, common=False, option=None):
        """Differential (or common-mode) tank impedance over AC_SWEEP at the operating point."""
        self.alter("iac_n", f"alter iac_n acphase = {180 if common else 0}")
        self.analyse(AC_SWEEP, option)
        path = self.folder / f"z_{tag}.txt"
        self.session.command(f"wrdata {path} {'v(outp)+v(outn)' if common else 'v(outp)-v(outn)'}")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[0] < 50 or data.shape[1] < 3:
            raise BenchError(f"{path.name}: no impedance written")
        self.session.command("destroy all")
        return data[:, 0], data[:, 1] + 1j * data[:, 2]

    def modes(self, tag, common=False):
        freq, z = self.impedance(tag, common)
        return tank_modes(freq, z, resonance=not common)

    def headroom(self):
        """Vds - Vdsat and Vdsat (V) of each current source of the core at the operating point."""
        expressions = {}
        for name, _, drain, source in HEADROOM:
            d = "v(vdd)" if drain == "vdd" else ("0" if drain == "vss" else f"v(xvco.{drain})")
            d = "v(outp)" if drain == "outp" else ("v(outn)" if drain == "outn" else d)
            s = "v(vdd)" if source == "vdd" else ("0" if source == "vss" else f"v(xvco.{source})")
            expressions[f"{name}_vds"] = f"{d} - {s}"
            expressions[f"{name}_eff"] = f"@n.xvco.{name}[vdseff]"
        values = self.values(expressions)
        margins, saturation = {}, {}
        for name, kind, _, _ in HEADROOM:
            vds = values[f"{name}_vds"]
            saturation[name] = vdsat(vds, values[f"{name}_eff"], MEXP[kind])
            margins[name] = abs(vds) - saturation[name]
        return margins, saturation

    def half_circuit(self):
        """Static-coefficient margins of the half-circuit from the devices' gm and gds.

        Returns (d margin, averaged-gain ratio): the latch limit on -G_i over
        -G_i at this code, and G_c P_n / (-G_i P_p).
        """
        expressions = {}
        for name in HALF:
            for item in ("gm", "gds"):
                expressions[f"{name}_{item}"] = f"abs(@n.xvco.{name}[{item}])"
        g = self.values(expressions)
        inner = g["nld_n_gm"] + g["nld_n_gds"] + g["nlx_n_gds"] + g["npair_n_gds"] - g["nlx_n_gm"]
        comp = g["ncd_n_gm"] + g["ncd_n_gds"] + g["nppair_n_gds"]
        tank = g["nmp_n_gds"] + g["nmn_n_gds"] + g["npu_n_gds"]
        follower = g["nsf_n_gm"] / (g["nsf_n_gm"] + g["nsf_n_gds"] + g["nsfs_n_gds"])
        product_n = g["npair_n_gm"] * g["nmp_n_gm"]
        product_p = follower * g["nppair_n_gm"] * g["nmn_n_gm"]
        if inner >= 0:
            raise BenchError(f"the inner nodes have no negative conductance at q = {self.q}")
        latch = comp * product_n / (product_p + comp * tank)
        return latch / -inner, comp * product_n / (-inner * product_p)

    def tank_point(self):
        values = self.values({"cm": "(v(outp) + v(outn)) / 2", "vd": "v(outp) - v(outn)"})
        return values["cm"], values["vd"]

    # transient

    def advance(self, until):
        if self.step is None or self.length is None:
            raise BenchError("the transient step and length are not set")
        if until > self.length + 1e-15:
            raise BenchError(f"{until * 1e9:.1f} ns is beyond the run's length")
        # a supply ramp starts from zero everywhere, so only it runs with uic
        uic = " uic" if self.ramp else ""
        self.session.advance(until, f"tran {self.step:g} {self.length:g} 0 {self.step:g}{uic}")
        self.now = until

    def wave(self):
        path = self.folder / "wave.txt"
        self.session.command("let vd = v(outp) - v(outn)")
        self.session.command("let cm = (v(outp) + v(outn)) / 2")
        self.session.command("let dd = v(div_p) - v(div_n)")
        self.session.command(f"wrdata {path} vd cm dd")
        data = read_wrdata(path)
        return data["time"], data["vd"], data["cm"], data["dd"]

    def swing(self, start, stop, saturation):
        """Least Vds - Vdsat of each source in SWING over [start, stop], Vdsat from the .op."""
        names = sorted({n for _, d, s in SWING for n in (d, s) if n != "0"})
        path = self.folder / "swing.txt"
        vectors = " ".join("v(vdd)" if n == "vdd" else (f"v({n})" if n.startswith("out") else f"v(xvco.{n})")
                           for n in names)
        self.session.command(f"wrdata {path} {vectors}")
        data = read_wrdata(path)
        t = data["time"]
        sel = (t >= start) & (t <= stop)
        if np.count_nonzero(sel) < 4:
            raise MeasureError(f"fewer than four samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        wave = {}
        for n in names:
            key = "v(vdd)" if n == "vdd" else (f"v({n})" if n.startswith("out") else f"v(xvco.{n})")
            wave[n] = data[key][sel]
        margins = {}
        for device, drain, source in SWING:
            vds = wave[drain] - (0.0 if source == "0" else wave[source])
            margins[device] = float(np.min(vds)) - saturation[device]
        return margins


def step_for(frequency_hz):
    """Time step of a run: at least 50 steps a cycle and at most MAX_STEP."""
    return min(MAX_STEP, 1 / (50 * frequency_hz))


def window_for(frequency_hz):
    return max(WINDOW, CYCLES / frequency_hz)


# small signal

def load_point(bench):
    """The loads' own modes: poles of the tank impedance with en low."""
    with Run(bench, "en_low", 0, enable=False) as run:
        freq, z = run.impedance("en_low")
        return [p for p, _ in tank_modes(freq, z, resonance=False)]


def rest_point(run, band):
    """The .op of a band with en low, kept as the initial conditions of its transients.

    Transients start from these .ic lines without uic, so ngspice solves
    only the devices' internal nodes around them. With uic those nodes
    start at 0 V, and the kick through the 8600-fin capacitors threw the
    tank above 1 V and stopped some runs on a too-small time step.
    """
    run.set_enable(False)
    run.op()
    path = run.folder / f"rest_b{band}.txt"
    run.session.command(f"print all > {path}")
    run.bench.nodesets[band] = initial_lines(path.read_text(), run.bench.vdd)
    run.set_enable(True)


def fallbacks_from(first):
    """OP_FALLBACKS in the order to try them, starting with `first`."""
    if first not in OP_FALLBACKS:
        raise BenchError(f"{first!r} is not an .op fallback")
    return (first,) + tuple(option for option in OP_FALLBACKS if option != first)


def small_signal_band(bench, band, load_poles=(), run=None):
    """Modes, q_stop, common-mode damping, d margin and headroom of one band.

    Fits at q = 31 and q = 15 give the estimate; fits at q_stop and q_stop + 1
    confirm it, and the code is moved while the confirmation disagrees. A
    code with no resonance above SLOW_HZ left is overdamped and so stable.
    """
    own = run is None
    run = run or Run(bench, f"ss_b{band}", band)
    result = {"band": band}
    try:
        run.set_band(band)
        rest_point(run, band)
        sigma, freq, other, slow = {}, {}, {}, {}

        def fit(q, option=None):
            run.set_trim(q)
            f, z = run.impedance(f"b{band}_q{q}", option=option)
            try:
                modes = tank_modes(f, z)
                main = main_mode(modes)
                sigma[q], freq[q] = main.real / (2 * math.pi), main.imag / (2 * math.pi)
            except FigureError:
                modes, main = tank_modes(f, z, resonance=False), None
                sigma[q] = None
            other[q] = other_growth(modes, main, load_poles)
            slow[q] = other_growth(modes, main, load_poles, below=SLOW_HZ)
            return main

        # the balanced .op at q = 31: at -40 C some paths land on an offset solution
        run.set_trim(Q_MAX)
        balanced = None
        for option in OP_FALLBACKS:
            try:
                run.op(option)
            except ngspice.SimulationError:
                continue
            result["cm_q31"], result["vd_q31"] = run.tank_point()
            if abs(result["vd_q31"]) <= OFFSET_LIMIT:
                balanced = option
                break
        if balanced is None:
            raise BenchError(f"no balanced .op at q = 31 (tank {result.get('vd_q31', float('nan')) * 1e3:+.1f} mV "
                             "off balance)")
        result["d_margin"], result["gain_ratio"] = run.half_circuit()
        if fit(Q_MAX, balanced) is None:
            raise BenchError("no resonance at q = 31")
        for q in (15, 23, 27):
            if fit(q) is not None:
                break
        q_stop = q_stop_estimate({q: v for q, v in sigma.items() if v is not None})
        for _ in range(6):
            for q in (q_stop, q_stop + 1):
                if 0 <= q <= Q_MAX and q not in sigma:
                    fit(q)
            below, above = sigma.get(q_stop), sigma.get(q_stop + 1)
            if q_stop >= 0 and below is not None and below > 0:
                q_stop -= 1
            elif q_stop + 1 <= Q_MAX and (above is None or above <= 0):
                q_stop += 1
            else:
                break
        else:
            raise BenchError(f"q_stop did not settle ({sorted(sigma.items())})")
        result.update(q_stop=q_stop, sigma={q: v for q, v in sigma.items() if v is not None}, freq=freq,
                      slow_growth=max((v for v in slow.values() if v is not None), default=None),
                      other_growth=max((v for v in other.values() if v is not None), default=None))
        if q_stop not in freq:
            raise BenchError(f"no resonance at q_stop = {q_stop}")

        run.set_trim(0)
        cm_modes = run.modes(f"cm_b{band}", common=True)
        main_cm = complex(sigma[q_stop] * 2 * math.pi, freq[q_stop] * 2 * math.pi)
        damped = [-p.real / abs(p) for p, _ in cm_modes
                  if 0 < p.imag < 2 * math.pi * CM_BELOW and abs(p - main_cm) > 0.1 * abs(main_cm)]
        result["cm_damping"] = min(damped) if damped else 1.0
        run.alter("iac_n", "alter iac_n acphase = 0")

        if not 0 <= q_stop <= Q_MAX - MARGIN:
            raise BenchError(f"q_stop = {q_stop} leaves no calibrated code")
        # the calibrated code's .op, on the option that balanced q = 31 first: at
        # -40 C a single option can fail in one band where the others converge
        run.set_trim(q_stop + MARGIN)
        for k, option in enumerate(fallbacks_from(balanced)):
            try:
                run.op(option)
            except ngspice.SimulationError:
                if k == len(OP_FALLBACKS) - 1:
                    raise
                run.session.command(f"option {OP_RESTORE}")
                continue
            result["cm_cal"], result["vd_cal"] = run.tank_point()
            if abs(result["vd_cal"]) <= OFFSET_LIMIT:
                break
        else:
            raise BenchError(f"no balanced .op at q = {q_stop + MARGIN} (tank {result['vd_cal'] * 1e3:+.1f} mV "
                             "off balance)")
        result["headroom"], result["vdsat"] = run.headroom()
    except (BenchError, FigureError, MeasureError, ngspice.SimulationError, OSError, ValueError) as exc:
        result["error"] = f"small signal: {exc}"
    finally:
        if own:
            run.close()
    return result


def vtoi_band(bench, band):
    """Relative tail current per volt of vcp - vcn, its -3 dB frequency and phase at 150 MHz."""
    result = {"band": band}
    try:
        with Run(bench, f"vtoi_b{band}", band, q=0) as run:
            run.alter("iac_p", "alter iac_p acmag = 0")
            run.alter("iac_n", "alter iac_n acmag = 0")
            run.alter("vtoi_p", "alter vctl_p acmag = 0.5")
            run.alter("vtoi_n", "alter vctl_n acmag = 0.5")
            run.alter("vtoi_phase", "alter vctl_n acphase = 180")
            run.op()
            tail = run.values({"gm": f"@n.xvco.{TAIL_DEVICE}[gm]", "ids": f"@n.xvco.{TAIL_DEVICE}[ids]"})
            run.analyse("ac dec 50 1e6 1e11")
            path = run.folder / "vtoi.txt"
            run.session.command(f"wrdata {path} v(xvco.{TAIL_GATE})")
            data = np.loadtxt(path, skiprows=1, ndmin=2)
            gain = (data[:, 1] + 1j * data[:, 2]) * abs(tail["gm"] / tail["ids"])
            result.update(vtoi_pole(data[:, 0], gain))
    except (BenchError, FigureError, ngspice.SimulationError, OSError, ValueError) as exc:
        result["error"] = f"V-to-I: {exc}"
    return result


def vtoi_pole(freq, gain, at=150e6):
    """Low-frequency gain, -3 dB frequency and phase (degrees) at `at` of a low-pass response."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.shape != gain.shape or not np.all(np.isfinite(gain)):
        raise FigureError("the V-to-I response is empty or not finite")
    dc = abs(gain[0])
    if dc <= 0:
        raise FigureError("the V-to-I response has no gain")
    below = np.nonzero(np.abs(gain) < dc / math.sqrt(2))[0]
    if below.size == 0:
        raise FigureError("the V-to-I response does not fall by 3 dB within the sweep")
    k = below[0]
    corner = float(np.interp(dc / math.sqrt(2), [abs(gain[k]), abs(gain[k - 1])], [freq[k], freq[k - 1]]))
    phase = np.unwrap(np.angle(gain))
    phase_at = float(np.degrees(np.interp(at, freq, phase - phase[0])))
    return {"gain_per_v": dc, "pole_hz": corner, "phase_deg": phase_at}


# transients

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


def band_transient(bench, band, q_stop, f_guess, saturation, supply=True, tag="tr"):
    """Calibrated figures of one band.

    en rises at q = 31, which also shows that the tank does not latch there;
    the code then drops to q_stop + 3 and the amplitude settles; the control
    is held at each point of CONTROL, and the supply is lowered by PUSH_VOLTS.
    """
    result = {"band": band, "f": {}, "amp": {}}
    q_cal = q_stop + MARGIN
    if not 0 <= q_cal <= Q_MAX:
        result["error"] = f"calibrated code {q_cal} is out of range"
        return result
    hold = window_for(0.8 * f_guess) + (HOLD - WINDOW)
    length = ENABLE_AT + Q31_MAX + SETTLE_MAX + 5 * hold
    try:
        with Run(bench, f"{tag}_b{band}", band, q=Q_MAX, enable=False, transient=True, length=length) as run:
            run.step = step_for(f_guess)
            try:
                run.advance(ENABLE_AT)
                run.set_enable(True)
                run.advance(ENABLE_AT + Q31_RUN)
                window = window_for(0.6 * f_guess)
                while True:
                    run.advance(run.now + SETTLE_CHUNK)
                    t, vd, cm, _ = run.wave()
                    if spread(t, vd, run.now - SETTLE_CHUNK, run.now) <= SETTLE_SPREAD:
                        break
                    if run.now - ENABLE_AT >= Q31_MAX:
                        raise BenchError(f"no steady oscillation at q = 31 within {Q31_MAX * 1e9:g} ns")
                f31, amp31 = tone(t, vd, run.now - window, run.now)
                result.update(f_q31=f31, amp_q31=amp31)
                run.set_trim(q_cal)
                begin = run.now
                while True:
                    run.advance(run.now + SETTLE_CHUNK)
                    t, vd, cm, _ = run.wave()
                    if spread(t, vd, run.now - SETTLE_CHUNK, run.now) <= SETTLE_SPREAD:
                        break
                    if run.now - begin >= SETTLE_MAX:
                        raise BenchError(f"the amplitude did not settle within {SETTLE_MAX * 1e9:g} ns "
                                         f"at q = {q_cal}")
                result["settle_ns"] = (run.now - begin) * 1e9
                result["cm_range"] = (cm_extreme(t, cm, ENABLE_AT + 5e-9, run.now, min),
                                      cm_extreme(t, cm, ENABLE_AT + 5e-9, run.now, max))
                for vdiff in CONTROL:
                    run.set_control(vdiff)
                    run.advance(run.now + hold)
                    t, vd, cm, _ = run.wave()
                    window = window_for(result["f"].get(0.0, f_guess) * 0.85)
                    f, amp = tone(t, vd, run.now - window, run.now)
                    result["f"][vdiff], result["amp"][vdiff] = f, amp
                    if vdiff == 0.0:
                        result["swing"] = run.swing(run.now - window, run.now, saturation)
                if supply:
                    run.set_control(0.0)
                    run.set_supply(bench.vdd - PUSH_VOLTS)
                    run.advance(run.now + hold)
                    t, vd, cm, _ = run.wave()
                    f, _ = tone(t, vd, run.now - window_for(result["f"][0.0] * 0.85), run.now)
                    result["pushing_hz_per_v"] = (result["f"][0.0] - f) / PUSH_VOLTS
                result["q"] = q_cal
            except (BenchError, ValueError) as exc:
                result["error"] = f"transient at q = {run.q}, {run.now * 1e9:.1f} ns: {exc}"
    except (ngspice.SimulationError, OSError) as exc:
        result["error"] = f"transient: {exc}"
    return result


def restart(run, level):
    """en low for PULSE, then ns from its rise until the swing is back to 90 % of level."""
    run.set_enable(False)
    run.advance(run.now + PULSE)
    run.set_enable(True)
    begin = run.now
    while run.now - begin < START_LIMIT:
        run.advance(run.now + 2 * SETTLE_CHUNK)
        t, vd, _, _ = run.wave()
        reached = first_time(t, vd, begin, 0.9 * level)
        if reached is not None:
            return (reached - begin) * 1e9
    return None


def last_edge(t, divided, begin):
    """Time of the divider's last edge (either way) after begin, or begin when it has none."""
    edges = np.concatenate([crossings(t, divided, 0.0, "rise"), crossings(t, divided, 0.0, "fall")])
    edges = edges[edges >= begin]
    return float(edges.max()) if edges.size else float(begin)


def start_check(bench, band, q_stop, f_guess):
    """Start, restarts and decay of one band in one session.

    en rises at q_stop + 3 and the tank runs START_LIMIT; an en pulse of
    PULSE restarts it from its oscillation; the code then drops to
    q_stop - 1 until the tank has decayed, and the divider's last edge gives
    its sensitivity; back at q_stop + 3 a second pulse restarts it from rest.
    """
    result = {"band": band}
    q_cal = q_stop + MARGIN
    length = ENABLE_AT + 4 * START_LIMIT + 2 * PULSE + 8 * SETTLE_CHUNK
    try:
        with Run(bench, f"start_b{band}", band, q=q_cal, enable=False, transient=True, length=length) as run:
            run.step = step_for(f_guess)
            try:
                run.advance(ENABLE_AT)
                run.set_enable(True)
                run.advance(ENABLE_AT + START_LIMIT)
                t, vd, _, _ = run.wave()
                result["start_spread_pct"] = 100 * spread(t, vd, run.now - START_TAIL, run.now)
                _, settled = envelope(t, vd, ENVELOPE_WINDOW, run.now - START_TAIL, run.now)
                level = float(np.mean(settled))
                result["amp_start"] = level
                reached = first_time(t, vd, ENABLE_AT, 0.9 * level)
                result["start_ns"] = None if reached is None else (reached - ENABLE_AT) * 1e9
                result["restart_running_ns"] = restart(run, level)
                if q_stop < 1:
                    raise BenchError("no code below q_stop")
                run.set_trim(q_stop - 1)
                begin = run.now
                decayed = None
                while decayed is None and run.now - begin < START_LIMIT:
                    run.advance(run.now + 2 * SETTLE_CHUNK)
                    t, vd, _, dd = run.wave()
                    decayed = first_time(t, vd, begin, DECAY_SHARE * level, above=False)
                result["decay_ns"] = None if decayed is None else (decayed - begin) * 1e9
                if decayed is not None:
                    run.advance(run.now + 2 * SETTLE_CHUNK)
                    t, vd, _, dd = run.wave()
                    last = last_edge(t, dd, begin)
                    result["divider_quiet_ns"] = (run.now - last) * 1e9
                    centres, values = envelope(t, vd, ENVELOPE_WINDOW, begin,
                                               begin + ENVELOPE_WINDOW * math.floor((run.now - begin)
                                                                                    / ENVELOPE_WINDOW))
                    result["divider_stop_mvpp"] = 1e3 * float(np.interp(last, centres, values))

                    # how long the divider follows the decaying tank, up to START_LIMIT
                    while run.now - last < DIVIDER_QUIET and run.now - begin < START_LIMIT:
                        run.advance(run.now + SETTLE_CHUNK)
                        t, _, _, dd = run.wave()
                        last = last_edge(t, dd, begin)
                    if run.now - last >= DIVIDER_QUIET:
                        result["divider_stop_ns"] = (last - begin) * 1e9
                run.set_trim(q_cal)
                result["restart_rest_ns"] = restart(run, level)
            except (BenchError, ValueError) as exc:
                result["error"] = f"start check at q = {run.q}, {run.now * 1e9:.1f} ns: {exc}"
    except (ngspice.SimulationError, OSError) as exc:
        result["error"] = f"start check: {exc}"
    return result


def confirm_check(bench, band, q_stop, f_guess):
    """Envelope growth rate at q_stop + 1 and at q_stop, each from a fresh start by en.

    A code whose sign disagrees with the small signal is followed by the
    next code out, so the transient q_stop is found within two codes.
    """
    result = {"band": band, "rates": {}}
    length = ENABLE_AT + 3 * (PULSE + CONFIRM_SKIP + CONFIRM_SPAN)
    try:
        with Run(bench, f"confirm_b{band}", band, q=min(Q_MAX, q_stop + 1), enable=False, transient=True,
                 length=length) as run:
            run.step = step_for(f_guess)
            try:
                def rate(q, first=False):
                    run.set_trim(q)
                    if first:
                        run.advance(ENABLE_AT)
                    else:
                        run.set_enable(False)
                        run.advance(run.now + PULSE)
                    run.set_enable(True)
                    begin = run.now
                    run.advance(begin + CONFIRM_SKIP + CONFIRM_SPAN)
                    t, vd, _, _ = run.wave()
                    value = growth_rate(t, vd, begin + CONFIRM_SKIP, run.now)
                    result["rates"][q] = value
                    return value

                up = rate(q_stop + 1, first=True) if q_stop + 1 <= Q_MAX else None
                down = rate(q_stop) if q_stop >= 0 else None
                if up is not None and up <= 0:
                    found = q_stop + 2 if q_stop + 2 > Q_MAX else (q_stop + 1 if rate(q_stop + 2) > 0 else q_stop + 2)
                elif down is not None and down > 0:
                    found = q_stop - 2 if q_stop < 1 else (q_stop - 1 if rate(q_stop - 1) <= 0 else q_stop - 2)
                else:
                    found = q_stop
                result["q_stop_tran"] = found
            except (BenchError, ValueError) as exc:
                result["error"] = f"confirm at q = {run.q}, {run.now * 1e9:.1f} ns: {exc}"
    except (ngspice.SimulationError, OSError) as exc:
        result["error"] = f"confirm: {exc}"
    return result


def power_up_check(bench, band, op_point):
    """Supply ramp with en low, en rising at POWER_UP_EN at q = 0: the tank must land on its .op point."""
    result = {"band": band}
    try:
        with Run(bench, f"powerup_b{band}", band, q=0, enable=False, transient=True,
                 length=POWER_UP_EN + POWER_UP_RUN, ramp=True) as run:
            run.step = MAX_STEP
            run.advance(POWER_UP_EN)
            run.set_enable(True)
            run.advance(POWER_UP_EN + POWER_UP_RUN)
            t, vd, cm, _ = run.wave()
            result["cm"] = window_mean(t, cm, run.now - 1e-9, run.now)
            result["vd"] = window_mean(t, vd, run.now - 1e-9, run.now)
            result["cm_after_5ns"] = window_mean(t, cm, POWER_UP_EN + 5e-9, POWER_UP_EN + 5.5e-9)
    except (BenchError, ValueError, ngspice.SimulationError, OSError) as exc:
        result["error"] = f"power-up: {exc}"
    return result


def low_state_check(bench, band):
    """.op from the low state (tank near 0 V, inner nodes at vdd, comp nodes at 0) at q = 0."""
    result = {"band": band}
    low = (f".nodeset v(outp)=0.05 v(outn)=0.05 v(xvco.inner_p)={bench.vdd - 0.02:g} "
           f"v(xvco.inner_n)={bench.vdd - 0.02:g} v(xvco.comp_p)=0.02 v(xvco.comp_n)=0.02 "
           f"v(xvco.tail)=0.01 v(xvco.ptail)={bench.vdd - 0.02:g}")
    try:
        with Run(bench, f"low_b{band}", band, q=0, transient=True, length=1e-9, nodesets=low) as run:
            run.session.command("option noopiter")
            run.op()
            result["cm"], result["vd"] = run.tank_point()
    except (BenchError, ValueError, ngspice.SimulationError, OSError) as exc:
        result["error"] = f"low-state .op: {exc}"
    return result


# figures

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


def drift_room(ranges, centres):
    """Fine range left for drift at each band and side, in percent of f.

    The band choice can leave the target up to half a step from the chosen
    band's centre, and the count resolves COUNT_SHARE percent; what the fine
    range holds beyond that is left for drift at fixed codes.
    """
    room = {}
    bands = sorted(centres)
    for b in bands:
        low, high = ranges[b]
        centre = centres[b]
        below = 100 * (1 - low / centre)
        above = 100 * (high / centre - 1)
        if b - 1 in centres:
            below -= step_pct(centres[b - 1], centre) / 2
        if b + 1 in centres:
            above -= step_pct(centre, centres[b + 1]) / 2
        room[b] = min(below, above) - COUNT_SHARE
    return room


def report(results, bench):
    """Figure lines, and the names of figures that could not be measured."""
    lines, unmeasured = [], []

    def put(name, value):
        if value is None or not math.isfinite(value):
            unmeasured.append(name)
        else:
            lines.append(f"{name} = {value:.6g}")

    small, tran = results["small"], results["tran"]
    for part in ("small", "tran"):
        for b, r in sorted(results[part].items()):
            if "error" in r:
                lines.append(f"# band {b}, {part}: {r['error']}")
    for key in ("start", "vtoi", "confirm", "power_up", "low_state"):
        for r in results.get(key, []):
            if "error" in r:
                lines.append(f"# band {r['band']}, {key}: {r['error']}")
    good = {b: r for b, r in tran.items() if "error" not in r}
    lo, hi = min(CONTROL), max(CONTROL)

    # range and bands
    put("fmin_ghz", good[0]["f"][lo] / 1e9 if 0 in good else None)
    put("fmax_ghz", good[15]["f"][hi] / 1e9 if 15 in good else None)
    ranges = {b: (r["f"][lo] / 1e9, r["f"][hi] / 1e9) for b, r in good.items()}
    centres = {b: r["f"][0.0] / 1e9 for b, r in good.items()}
    if sorted(good) == list(BANDS):
        try:
            overlaps, steps, (_, worst) = band_overlaps(ranges, window=RANGE)
            put("overlap_pct", worst)
            for (a, b), value in overlaps.items():
                put(f"overlap_b{a}_{b}_pct", value)
                put(f"step_b{a}_{b}_pct", steps[(a, b)])
            put("step_min_pct", min(steps.values()))
            put("step_max_pct", max(steps.values()))
        except FigureError as exc:
            lines.append(f"# bands: {exc}")
            unmeasured += ["overlap_pct", "step_min_pct", "step_max_pct"]
        put("drift_room_min_pct", min(drift_room(ranges, centres).values()))
    else:
        unmeasured += ["overlap_pct", "step_min_pct", "step_max_pct", "drift_room_min_pct"]

    for b, r in sorted(good.items()):
        put(f"f_lo_b{b}_ghz", r["f"][lo] / 1e9)
        put(f"f_centre_b{b}_ghz", r["f"][0.0] / 1e9)
        put(f"f_hi_b{b}_ghz", r["f"][hi] / 1e9)
        put(f"kvco_b{b}_ghz_per_v", centre_slope(r["f"]) / 1e9)
        put(f"kvco_per_f_b{b}_per_v", centre_slope(r["f"]) / r["f"][0.0])
        put(f"amp_b{b}_mvpp", 1e3 * min(r["amp"].values()))
        put(f"amp_q31_b{b}_mvpp", 1e3 * r["amp_q31"])
        put(f"f_q31_b{b}_ghz", r["f_q31"] / 1e9)
        put(f"pushing_b{b}_hz_per_v", r["pushing_hz_per_v"])
    if good:
        kvco = [centre_slope(r["f"]) / r["f"][0.0] for r in good.values()]
        put("kvco_per_f_min_per_v", min(kvco))
        put("kvco_per_f_max_per_v", max(kvco))
        put("amp_min_mvpp", 1e3 * min(min(r["amp"].values()) for r in good.values()))
        put("cm_min_v", min(r["cm_range"][0] for r in good.values()))
        put("cm_max_v", max(r["cm_range"][1] for r in good.values()))
        put("pushing_max_hz_per_v", max(abs(r["pushing_hz_per_v"]) for r in good.values()))
        put("swing_headroom_min_mv", 1e3 * min(min(r["swing"].values()) for r in good.values()))
        put("tail_swing_headroom_min_mv", 1e3 * min(r["swing"][n] for r in good.values() for n in TAILS))
        worst = min(((b, n, v) for b, r in good.items() for n, v in r["swing"].items()), key=lambda x: x[2])
        lines.append(f"# least headroom through the swing: {worst[1]} in band {worst[0]}")
        for name in sorted({n for r in good.values() for n in r["swing"]}):
            put(f"swing_{name}_min_mv", 1e3 * min(r["swing"][name] for r in good.values() if name in r["swing"]))

    # trim and small signal
    fine = {b: r for b, r in small.items() if "error" not in r}
    for b, r in sorted(fine.items()):
        put(f"q_stop_b{b}", r["q_stop"])
        put(f"d_margin_b{b}", r["d_margin"])
    if sorted(fine) == list(BANDS):
        codes = [fine[b]["q_stop"] for b in BANDS]
        put("q_stop_min", min(codes))
        put("q_stop_max", max(codes))
        put("q_stop_step_max", max(abs(a - b) for a, b in zip(codes, codes[1:])))
    else:
        unmeasured += ["q_stop_min", "q_stop_max", "q_stop_step_max"]
    if fine:
        slow = [r["slow_growth"] for r in fine.values() if r["slow_growth"] is not None]
        other = [r["other_growth"] for r in fine.values() if r["other_growth"] is not None]
        put("slow_decay_mhz", -max(slow) / 1e6 if slow else None)
        put("other_decay_mhz", -max(other) / 1e6 if other else None)
        put("d_margin_min", min(r["d_margin"] for r in fine.values()))
        put("gain_ratio_min", min(r["gain_ratio"] for r in fine.values()))
        put("cm_damping_min", min(r["cm_damping"] for r in fine.values()))
        put("headroom_min_mv", 1e3 * min(min(r["headroom"].values()) for r in fine.values()))
        put("tail_headroom_min_mv", 1e3 * min(r["headroom"][n] for r in fine.values() for n in TAILS))
        worst = min(((b, n, v) for b, r in fine.items() for n, v in r["headroom"].items()), key=lambda x: x[2])
        lines.append(f"# least headroom: {worst[1]} in band {worst[0]}")
        for name in sorted({n for r in fine.values() for n in r["headroom"]}):
            put(f"headroom_{name}_min_mv",
                1e3 * min(r["headroom"][name] for r in fine.values() if name in r["headroom"]))

    # the loads' resonances with the core off; their real poles are left out,
    # because the divider's balanced .op is metastable
    resonances = [p for p in results.get("load_poles", []) if p.imag > 0]
    if resonances:
        put("rest_decay_mhz", -max(p.real for p in resonances) / (2 * math.pi) / 1e6)

    # checks
    for r in results.get("vtoi", []):
        if "error" not in r:
            put(f"vtoi_gain_b{r['band']}_per_v", r["gain_per_v"])
            put(f"vtoi_pole_b{r['band']}_mhz", r["pole_hz"] / 1e6)
            put(f"vtoi_phase_b{r['band']}_deg", r["phase_deg"])
    poles = [r["pole_hz"] for r in results.get("vtoi", []) if "error" not in r]
    put("vtoi_pole_mhz", min(poles) / 1e6 if len(poles) == len(VTOI_BANDS) else None)
    for r in results.get("start", []):
        if "error" in r:
            unmeasured += ["start_ns", "start_spread_pct", "decay_ns", "restart_running_ns", "restart_rest_ns"]
            continue
        lines.append(f"# start, restart and decay checks in band {r['band']}")
        for name in ("start_ns", "start_spread_pct", "decay_ns", "restart_running_ns", "restart_rest_ns",
                     "divider_stop_mvpp", "divider_quiet_ns"):
            put(name, r.get(name))
        if "divider_stop_ns" in r:
            put("divider_stop_ns", r["divider_stop_ns"])
        elif "decay_ns" in r and r["decay_ns"] is not None:
            lines.append(f"# the divider still toggled {START_LIMIT * 1e9:g} ns after the code went below q_stop")
    confirm = [r for r in results.get("confirm", []) if "error" not in r and r.get("q_stop_tran") is not None]
    for r in confirm:
        put(f"q_stop_tran_b{r['band']}", r["q_stop_tran"])
    if len(confirm) == len(CONFIRM_BANDS) and all(b in fine for b in CONFIRM_BANDS):
        put("q_stop_confirm_diff", max(abs(r["q_stop_tran"] - fine[r["band"]]["q_stop"]) for r in confirm))
    else:
        unmeasured.append("q_stop_confirm_diff")
    for r in results.get("power_up", []):
        if "error" not in r:
            put(f"cm_en_5ns_b{r['band']}_v", r["cm_after_5ns"])
    mismatch = []
    for key in ("power_up", "low_state"):
        for r in results.get(key, []):
            if "error" in r or r["band"] not in fine:
                mismatch.append(None)
            else:
                mismatch.append(abs(r["cm"] - fine[r["band"]]["cm_cal"]))
    put("op_mismatch_mv", 1e3 * max(mismatch) if mismatch and None not in mismatch else None)

    put("devices", bench.vco_devices)
    put("op_fallbacks", bench.fallbacks)
    put("device_timepoints", bench.timepoints)
    put("core_s", bench.core_seconds)
    return lines, unmeasured


# runs of a corner

def in_pool(function, items):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, items))


def small_signal_all(bench, bands, load_poles):
    """Small signal of every band, WORKERS sessions sharing the bands."""
    shares = [list(bands[k::WORKERS]) for k in range(WORKERS)]

    def share(items):
        out = {}
        if not items:
            return out
        with Run(bench, f"ss_{items[0]}", items[0]) as run:
            for b in items:
                out[b] = small_signal_band(bench, b, load_poles, run)
        return out

    merged = {}
    for part in in_pool(share, shares):
        merged.update(part)
    return merged


def run_corner(bench):
    results = {}
    load_poles = load_point(bench)
    results["load_poles"] = load_poles
    results["small"] = small_signal_all(bench, list(BANDS), load_poles)
    small = results["small"]

    def transient(b):
        r = small[b]
        if "error" in r:
            return b, {"band": b, "error": "no small-signal point"}
        return b, band_transient(bench, b, r["q_stop"], r["freq"][r["q_stop"]], r["vdsat"])

    order = sorted(BANDS, key=lambda b: small[b].get("freq", {}).get(small[b].get("q_stop"), 0))
    results["tran"] = dict(in_pool(transient, order))

    jobs = [("vtoi", b) for b in VTOI_BANDS]
    ready = [b for b in BANDS if "error" not in small[b]]
    if ready:
        slowest = min(ready, key=lambda b: np.interp(small[b]["q_stop"] + MARGIN, sorted(small[b]["sigma"]),
                                                     [small[b]["sigma"][q] for q in sorted(small[b]["sigma"])]))
        jobs.append(("start", slowest))
    jobs += [("confirm", b) for b in CONFIRM_BANDS if b in ready]
    jobs += [("power_up", b) for b in POWER_UP_BANDS if b in ready]
    jobs += [("low_state", b) for b in POWER_UP_BANDS]

    def check(job):
        kind, b = job
        r = small[b]
        if kind == "vtoi":
            return kind, vtoi_band(bench, b)
        if kind == "low_state":
            return kind, low_state_check(bench, b)
        f = r["freq"][r["q_stop"]]
        if kind == "start":
            return kind, start_check(bench, b, r["q_stop"], f)
        if kind == "confirm":
            return kind, confirm_check(bench, b, r["q_stop"], f)
        return kind, power_up_check(bench, b, (r["cm_cal"], r["vd_cal"]))

    for kind, r in in_pool(check, jobs):
        results.setdefault(kind, []).append(r)
    return results


# the loop's preset

def loop_preset(folder, header, netlist, target_hz):
    """Band and calibrated trim whose centre frequency is nearest target_hz, with the real bias.

    Small signal in bands 0, 8 and 15 maps the bands; one band's transient
    gives the calibrated frequency, and a second band is run when the
    estimate puts another band nearer. Returns band, trim, q_stop,
    f_centre_hz and the measured f(v) points [(vcp - vcn, f_hz)]. Raises
    when no band works.
    """
    folder = Path(folder)
    if netlist is None:
        raise BenchError("loop preset needs the netlist of the cells")
    bench = Bench(folder, header, netlist)
    load_poles = load_point(bench)
    small = {}
    with Run(bench, "preset_ss", 8) as run:
        for b in (0, 8, 15):
            small[b] = small_signal_band(bench, b, load_poles, run)
    mapped = {b: r["freq"][r["q_stop"]] for b, r in small.items() if "error" not in r}
    if len(mapped) < 2:
        raise BenchError(f"loop preset: the band map failed: {[r.get('error') for r in small.values()]}")
    slope, offset = np.polyfit(sorted(mapped), [math.log(mapped[b]) for b in sorted(mapped)], 1)
    measured, ratio = {}, 0.83

    def nearest():
        return min(BANDS, key=lambda b: abs(ratio * math.exp(offset + slope * b) - target_hz))

    for _ in range(2):
        band = nearest()
        if band in measured:
            break
        if band not in small:
            with Run(bench, f"preset_ss_b{band}", band) as run:
                small[band] = small_signal_band(bench, band, load_poles, run)
        r = small[band]
        if "error" in r:
            raise BenchError(f"loop preset: band {band}: {r['error']}")
        tran = band_transient(bench, band, r["q_stop"], r["freq"][r["q_stop"]], r["vdsat"], supply=False,
                              tag="preset")
        if "error" in tran:
            raise BenchError(f"loop preset: band {band}: {tran['error']}")
        measured[band] = tran
        ratio = tran["f"][0.0] / math.exp(offset + slope * band)
    band = min(measured, key=lambda b: abs(measured[b]["f"][0.0] - target_hz))
    tran = measured[band]
    return {"band": band, "trim": small[band]["q_stop"] + MARGIN, "q_stop": small[band]["q_stop"],
            "f_centre_hz": float(tran["f"][0.0]),
            "f_of_v": [(v, float(tran["f"][v])) for v in sorted(tran["f"])],
            "fv": [(v, float(tran["f"][v])) for v in sorted(tran["f"])]}


# temperature study

def temperature_study(folder, header, netlist):
    """q_stop of every band at -40 and 125 C, and f at fixed codes in bands 0, 8 and 15.

    The codes are calibrated at the corner's own temperature and kept.
    """
    lines = []
    corner = Bench(folder / "corner", header, netlist)
    load = load_point(corner)
    base = small_signal_all(corner, list(BANDS), load)
    codes = {b: base[b]["q_stop"] + MARGIN for b in TEMPERATURE_BANDS if "error" not in base[b]}

    def tran_at(bench, b):
        r = base[b]
        out = band_transient(bench, b, codes[b] - MARGIN, r["freq"][r["q_stop"]], r["vdsat"], supply=False,
                             tag="temp")
        return b, out

    reference = dict(in_pool(lambda b: tran_at(corner, b), sorted(codes)))
    moves = {b: [] for b in BANDS}
    for b in BANDS:
        if "error" not in base[b]:
            lines.append(f"q_stop_b{b}_corner = {base[b]['q_stop']}")
    failed = False
    for temp in TEMPERATURES:
        bench = Bench(folder / f"t{temp}", header, netlist, temp=temp)
        load_t = load_point(bench)
        small = small_signal_all(bench, list(BANDS), load_t)
        for b in BANDS:
            if "error" in small[b]:
                lines.append(f"# band {b} at {temp} C: {small[b]['error']}")
                failed = True
                continue
            tag = "m40" if temp < 0 else f"{temp}"
            lines.append(f"q_stop_b{b}_t{tag} = {small[b]['q_stop']}")
            moves[b].append(small[b]["q_stop"])
        for b, r in in_pool(lambda b: tran_at(bench, b), sorted(codes)):
            tag = "m40" if temp < 0 else f"{temp}"
            if "error" in r or "error" in reference[b]:
                lines.append(f"# band {b} at {temp} C: {r.get('error') or reference[b]['error']}")
                failed = True
                continue
            drift = 100 * (r["f"][0.0] / reference[b]["f"][0.0] - 1)
            lines.append(f"f_drift_b{b}_t{tag}_pct = {drift:.4g}")
            lines.append(f"amp_b{b}_t{tag}_mvpp = {1e3 * r['amp'][0.0]:.4g}")
    spans = [max(v) - min(v) for v in moves.values() if len(v) == len(TEMPERATURES)]
    if len(spans) == len(BANDS):
        lines.append(f"q_stop_temp_move = {max(spans)}")
    else:
        failed = True
    return lines, failed


# entry

def setup():
    env = os.environ
    if not env.get("SIGNOFF_HEADER"):
        raise BenchError("run this bench through signoff: signoff sim signoff/rungyro.toml vco --corner tt")
    try:
        header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
        folder = Path(env["SIGNOFF_DIR"]) / "vco_bench"
    except KeyError as exc:
        raise BenchError(f"signoff environment lacks {exc}") from exc
    return folder, header, netlist


def main():
    start = time.time()
    try:
        folder, header, netlist = setup()
        if os.environ.get("VCO_BENCH_PART") == "temperature":
            lines, failed = temperature_study(folder, header, netlist)
            print("\n".join(lines))
            print(f"# vco temperature study: {time.time() - start:.0f} s")
            return 1 if failed else 0
        bench = Bench(folder, header, netlist)
        results = run_corner(bench)
        lines, unmeasured = report(results, bench)
    except (BenchError, FigureError, MeasureError, ngspice.SimulationError, OSError, KeyError, ValueError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"# vco bench: {time.time() - start:.0f} s")
    failed = [b for part in ("small", "tran") for b, r in results[part].items() if "error" in r]
    failed += [r["band"] for key in ("start", "vtoi", "confirm", "power_up", "low_state")
               for r in results.get(key, []) if "error" in r]
    if unmeasured or failed:
        print(f"FAILED: not measured: {', '.join(sorted(set(unmeasured))) or 'none'}; "
              f"runs failed in bands {sorted(set(failed))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
