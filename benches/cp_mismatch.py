#!/usr/bin/env python3
"""Pump and PFD threshold mismatch over fixed seeds: static phase offset and reference spur (bench `cp_mismatch`).

The corner comes from SIGNOFF_HEADER and the leaf cells from SIGNOFF_NETLIST:

    signoff sim signoff/rungyro.toml cp_mismatch --corner tt
"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rungyro import logic_codes, measure, ngspice  # noqa: E402
from rungyro.measure import MeasureError  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
EDGE = 20e-12
SOURCE_OHMS = 300
FIRST_EDGE = 1e-9
CYCLES = 3
ICODE = logic_codes.ICODE
# Kvco for the spur comes from the oscillator with the real bias at the corner,
# on the band and trim that the vco bench's loop preset picks for 5 GHz.
KVCO_TARGET = 5e9
SEEDS = range(1, 31)
MISMATCHED = ("cp", "pfd")
LEAVES = ("bias", "cp", "filter", "pfd")
# PWL corners every 10 ps for 150 ps after each ref and fb edge, so that the
# step cannot grow across a PFD or pump edge (longer steps let Newton diverge there)
GRID_STEP = 10e-12
GRID_SPAN = 150e-12
MAX_STEP = 100e-12
SHIFT = 5e-12
CM_SHARE = 0.643


# measurements

def _trace(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.ndim != 1 or t.size != x.size or t.size < 2:
        raise MeasureError("time and value must be 1-D arrays of one length, two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("trace holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase strictly")
    return t, x


def _window(t, x, start, period):
    """The trace over [start, start + period], with both ends interpolated."""
    t, x = _trace(t, x)
    stop = start + period
    if period <= 0 or start < t[0] or stop > t[-1]:
        raise MeasureError("the period lies outside the trace")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    xw = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return tw, xw


def charge(t, i, start, period):
    """Charge of a current over one period from start (trapezoidal)."""
    tw, iw = _window(t, i, start, period)
    return float(np.trapezoid(iw, tw))


def fundamental(t, x, start, period):
    """Complex amplitude of the component at 1/period over one period from start.

    A sine of amplitude A gives a phasor of magnitude A. The trace is taken as
    piecewise linear, so the integral is exact for the simulator's points.
    """
    tw, xw = _window(t, x, start, period)
    w = 2 * math.pi / period
    phase = np.exp(-1j * w * (tw - start))
    return complex(2 / period * np.trapezoid(xw * phase, tw))


def zero_charge_shift(q0, q1, shift):
    """Phase shift of fb where the net charge crosses zero, from two runs.

    q0 is the charge a cycle with fb on the reference edge, q1 with fb delayed
    by shift. Delaying fb lengthens UP, so the charge must rise with the shift.
    """
    if not all(math.isfinite(v) for v in (q0, q1, shift)) or shift == 0:
        raise MeasureError("charges and shift must be finite and the shift non-zero")
    slope = (q1 - q0) / shift
    if slope <= 0:
        raise MeasureError(f"charge does not rise with fb delay (slope {slope:.3g} C/s)")
    return -q0 / slope, slope


def spur_dbc(ripple, kvco_hz_per_v, fref):
    """Reference spur from the control ripple amplitude at fref (narrowband FM, beta/2)."""
    if not (ripple > 0 and kvco_hz_per_v > 0 and fref > 0) or not math.isfinite(ripple):
        raise MeasureError("ripple, Kvco and fref must be positive and finite")
    return 20 * math.log10(kvco_hz_per_v * ripple / (2 * fref))


def kvco_at(curve, target_hz):
    """Slope of f against vcp - vcn (Hz/V) where measured (control, f) points reach target_hz."""
    from loop_deck import BenchError
    from loop_preset import preset_control
    if not curve:
        raise MeasureError("the oscillator gave no f(v) points")
    try:
        _, slope = preset_control(curve, target_hz)
    except BenchError as exc:
        raise MeasureError(str(exc)) from exc
    if not (math.isfinite(slope) and slope > 0):
        raise MeasureError(f"Kvco {slope!r} Hz/V at {target_hz / 1e9:g} GHz is not usable")
    return slope


def measured_kvco(folder, header, netlist, target_hz=KVCO_TARGET):
    """Kvco (Hz/V) at target_hz and its band, from the vco bench's loop preset with the real bias."""
    from vco_session import BenchError
    from vco_bench import loop_preset
    try:
        found = loop_preset(folder, header, netlist, target_hz=target_hz)
    except BenchError as exc:
        raise MeasureError(str(exc)) from exc
    return kvco_at(found.get("fv"), target_hz), int(found["band"])


def worst(values, key=abs):
    """Seed and value of the worst entry of {seed: value}, the largest key(value)."""
    if not values:
        raise MeasureError("no value to pick the worst of")
    for seed, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"seed {seed}: value {value!r} is not a finite number")
    seed = max(values, key=lambda s: (key(values[s]), -s))
    return seed, values[seed]


# netlists

DEVICE = re.compile(r"^(N\S+)\s.*\bnfin\s*=\s*(\d+)", re.IGNORECASE)


def with_mismatch(text, rng, sigma_fin1):
    """Cell text with delvtrand = sigma_fin1 / sqrt(nfin) times a Gaussian on every device line.

    The draws follow the order of the device lines. In BSIM-CMG a positive
    delvtrand lowers |Vth| by that much, for NMOS and PMOS alike.
    """
    lines, shifts = [], []
    for line in text.splitlines():
        m = DEVICE.match(line)
        if m:
            if "delvtrand" in line.lower():
                raise MeasureError(f"{m.group(1)} already has a delvtrand")
            shift = sigma_fin1 / math.sqrt(int(m.group(2))) * rng.standard_normal()
            code, _, comment = line.partition("$")
            line = f"{code.rstrip()} delvtrand={shift:.6e}" + (f" ${comment}" if comment else "")
            shifts.append((m.group(1), shift))
        lines.append(line)
    if not shifts:
        raise MeasureError("no device line found to give mismatch to")
    return "\n".join(lines) + "\n", shifts


def cell_files(netlist):
    """The file of each leaf, from the .include lines of the sign-off netlist."""
    files = {}
    for m in re.finditer(r'^\s*\.include\s+"?([^"\s]+)"?', Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE):
        path = Path(m.group(1))
        if not path.is_absolute():
            path = Path(netlist).parent / path
        files[path.stem] = path
    missing = [c for c in LEAVES if c not in files]
    if missing:
        raise FileNotFoundError(f"{netlist} has no cell {', '.join(missing)}")
    return files


def edge_pwl(vdd, shifts):
    """A 250 MHz clock as PWL points; cycle k rises at FIRST_EDGE + k Tref + shifts[k]."""
    points = [(0.0, 0.0)]
    for k, shift in enumerate(shifts):
        for start, low, high in ((FIRST_EDGE + shift + k * TREF, 0.0, vdd),
                                 (FIRST_EDGE + shift + k * TREF + TREF / 2, vdd, 0.0)):
            points.append((start, low))
            points.append((start + EDGE, high))
            span = np.arange(1, int(round(GRID_SPAN / GRID_STEP)) + 1) * GRID_STEP
            points.extend((start + EDGE + s, high) for s in span)
    return points


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def common_text(header, includes, vdd):
    """Supply, bias, icode 8, pump and filter with its ammeters, and the wires between blocks."""
    bits = [(ICODE >> k) & 1 for k in range(4)]
    return f""".include "{header}"
{includes}

vsup vdd 0 {vdd:g}
vpd pd 0 0
vfast fast 0 0
vhold hold 0 0
{chr(10).join(f"vic{k} icode{k} 0 {vdd * b:g}" for k, b in enumerate(bits))}
xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
xcp vdd 0 up upb dn dnb outp outn icode0 icode1 icode2 icode3 hold ib_cp cp
vmp outp filp 0
vmn outn filn 0
xf filp filn hold vdd 0 filter

cw_up up 0 {{1f*wire_scale}}
cw_upb upb 0 {{1f*wire_scale}}
cw_dn dn 0 {{1f*wire_scale}}
cw_dnb dnb 0 {{1f*wire_scale}}
cw_ib_cp ib_cp 0 {{1f*wire_scale}}
cw_outp outp 0 {{1f*wire_scale}}
cw_outn outn 0 {{1f*wire_scale}}
"""


def seed_deck_text(header, includes, vdd, data):
    cm = CM_SHARE * vdd
    stop = window_start(CYCLES - 1) + TREF + 0.2e-9
    return f"""* cp_mismatch: PFD, pump, bias and filter, ref and fb edges together at 250 MHz
{common_text(header, includes, vdd)}
vrefsrc refsrc 0 pwl({pwl_text(edge_pwl(vdd, [0.0] * CYCLES))})
rref refsrc ref {SOURCE_OHMS}
vfbsrc fbsrc 0 pwl({pwl_text(edge_pwl(vdd, [0.0] * (CYCLES - 1) + [SHIFT]))})
rfb fbsrc fb {SOURCE_OHMS}
xpfd vdd 0 ref fb up upb dn dnb wide pfd
cw_ref ref 0 {{1f*wire_scale}}
cw_fb fb 0 {{1f*wire_scale}}
cw_wide wide 0 {{1f*wire_scale}}

* The PFD's edge stages keep their state on node capacitance and its wide flag
* is a latch, so they start from their idle state; the operating point does
* not settle them by itself.
.ic v(filp)={cm:.5f} v(filn)={cm:.5f} v(xf.c1p)={cm:.5f} v(xf.c1n)={cm:.5f}
+ v(xpfd.up_n)={vdd:g} v(xpfd.dn_n)={vdd:g} v(xpfd.up_s)=0 v(xpfd.dn_s)=0
+ v(xpfd.m_a)=0 v(xpfd.s_a)={vdd:g}
.options acct method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p {stop:.6e} 0 {MAX_STEP:.6e}
wrdata {data} i(vmp) i(vmn)
quit
.endc
.end
"""


def window_start(cycle):
    """Start of the period measured around the rising edge of cycle (from 0)."""
    return FIRST_EDGE + cycle * TREF - TREF / 4


def impedance_deck_text(header, includes, vdd):
    return f"""* cp_mismatch: differential impedance of the filter with the idle pump
{common_text(header, includes, vdd)}
vup up 0 0
vupb upb 0 {vdd:g}
vdn dn 0 0
vdnb dnb 0 {vdd:g}
iacp 0 filp dc 0 ac 1
iacn filn 0 dc 0 ac 1
.options acct
.end
"""


def impedance(folder, header, files, vdd):
    """(v(outp) - v(outn)) / i at fref, for i into outp and out of outn."""
    folder.mkdir(parents=True, exist_ok=True)
    includes = "\n".join(f'.include "{files[c]}"' for c in ("bias", "cp", "filter"))
    deck = folder / "impedance.sp"
    deck.write_text(impedance_deck_text(header, includes, vdd))
    with ngspice.Session(deck, folder, "impedance.log") as session:
        session.command(f"ac lin 1 {FREF:g} {FREF:g}")
        out = session.command("print real(v(filp)-v(filn)) imag(v(filp)-v(filn))")
    values = re.findall(rf"=\s*({ngspice.NUMBER})", out)
    if len(values) != 2:
        raise MeasureError(f"no complex impedance read back: {out.strip()[:200]!r}")
    z = complex(float(values[0]), float(values[1]))
    if not (math.isfinite(abs(z)) and abs(z) > 0):
        raise MeasureError(f"impedance {z} is not usable")
    return z


# one seed

class SeedRun:
    """One seed: the last cycle but one with fb on the reference edge, the last with fb 5 ps late.

    The charge of the two cycles gives the fb shift where it is zero, which is
    the static phase offset the loop settles to; the fundamental of the pump's
    differential current, interpolated to that shift, times the filter's
    impedance gives the control ripple left in lock.
    """

    def __init__(self, folder, header, files, vdd, seed, sigma_fin1):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        rng = np.random.default_rng(seed)
        includes = []
        for cell in LEAVES:
            path = files[cell]
            if cell in MISMATCHED:
                text, _ = with_mismatch(path.read_text(), rng, sigma_fin1)
                path = folder / f"{cell}.sp"
                path.write_text(text)
            includes.append(f'.include "{path}"')
        self.data = folder / "currents.txt"
        self.deck = folder / "seed.sp"
        self.deck.write_text(seed_deck_text(header, "\n".join(includes), vdd, self.data))

    def run(self, z, kvco_hz_per_v):
        ngspice.run(self.deck, self.folder)
        data = measure.read_wrdata(self.data)
        return seed_figures(data["time"], (data["i(vmp)"] - data["i(vmn)"]) / 2, z, kvco_hz_per_v)


def seed_figures(t, current, z, kvco_hz_per_v):
    """Offset, spur, ripple, charge and gain of one seed from the pump's differential current.

    The last cycle but one has fb on the reference edge and the last has fb
    SHIFT late. The fundamental is interpolated to the zero-charge shift,
    where the loop settles.
    """
    cycles = []
    for cycle, shift in ((CYCLES - 2, 0.0), (CYCLES - 1, SHIFT)):
        start = window_start(cycle)
        cycles.append((shift, charge(t, current, start, TREF), fundamental(t, current, start, TREF)))
    (s0, q0, f0), (s1, q1, f1) = cycles
    offset, slope = zero_charge_shift(q0, q1, s1 - s0)
    locked = f0 + (f1 - f0) * (offset - s0) / (s1 - s0)
    ripple = abs(z) * abs(locked)
    return {"offset": offset, "spur": spur_dbc(ripple, kvco_hz_per_v, FREF),
            "q0": q0, "gain": slope, "ripple": ripple}


# the bench

def parse_seeds(text):
    seeds = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        seeds.extend(range(int(low), int(high or low) + 1))
    if not seeds:
        raise ValueError("no seed given")
    return seeds


def setup():
    if "SIGNOFF_HEADER" not in os.environ:
        raise SystemExit("run through signoff: signoff sim signoff/rungyro.toml cp_mismatch --corner C")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    files = cell_files(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    sigma = float(os.environ["SIGNOFF_VT_SIGMA_FIN1"])
    return folder, header, files, vdd, sigma, Path(os.environ["SIGNOFF_NETLIST"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", default=f"{SEEDS[0]}-{SEEDS[-1]}")
    args = parser.parse_args(argv)
    seeds = parse_seeds(args.seeds)
    folder, header, files, vdd, sigma, netlist = setup()

    start = time.process_time()
    kvco, band = measured_kvco(folder / "kvco", header, netlist)
    print(f"spur_kvco_ghz_per_v = {kvco / 1e9:.4g}")
    print(f"spur_kvco_band = {band}")
    z = impedance(folder / "impedance", header, files, vdd)
    offsets, spurs, gains = {}, {}, []
    for seed in seeds:
        result = SeedRun(folder / f"seed{seed:02d}", header, files, vdd, seed, sigma).run(z, kvco)
        offsets[seed] = result["offset"] * 1e12
        spurs[seed] = result["spur"]
        gains.append(result["gain"])
        print(f"seed {seed}: offset {offsets[seed]:+.2f} ps, spur {spurs[seed]:.1f} dBc, "
              f"q {result['q0'] * 1e15:+.4f} fC, gain {result['gain']:.4g} A, "
              f"ripple {result['ripple'] * 1e6:.3g} uV", file=sys.stderr)

    offset_seed, offset = worst(offsets)
    spur_seed, spur = worst(spurs, key=lambda v: v)
    children = os.times()
    print(f"worst_offset_ps = {abs(offset):.4g}")
    print(f"worst_offset_seed = {offset_seed}")
    print(f"worst_spur_dbc = {spur:.4g}")
    print(f"worst_spur_seed = {spur_seed}")
    print(f"offset_sigma_ps = {float(np.std(list(offsets.values()))):.4g}")
    print(f"pump_gain_ua = {float(np.median(gains)) * 1e6:.4g}")
    print(f"filter_impedance_kohm = {abs(z) / 1e3:.4g}")
    print(f"seeds = {len(seeds)}")
    print(f"core_seconds = {time.process_time() - start + children.children_user + children.children_system:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, MeasureError, FileNotFoundError, ValueError) as exc:
        print(f"cp_mismatch bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
