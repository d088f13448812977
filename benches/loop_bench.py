#!/usr/bin/env python3
"""Transistor lock run of the whole PLL (bench `loop`).

Under signoff the corner comes from SIGNOFF_HEADER and the leaf cells from
SIGNOFF_NETLIST. Standalone:

    python3 benches/loop_bench.py --corner tt [--stand-in vco,div2] [--plot doc/plots/lock_tt.png]

The loop starts with hold on and the reference held low. The run pauses at
40 ns, and once the fb edges are steady it places the first reference edge
100 ps after the next fb edge and releases hold on it. It then runs a
reference cycle at a time until the phase error has settled, and 8 cycles
more.
"""

import argparse
import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rungyro import corners, measure, ngspice  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
EDGE = 20e-12
SOURCE_OHMS = 200
LOCK_TOLERANCE = 20e-12
EARLIEST_FB = 40e-9
LATEST_FB = 80e-9
MAX_TIME = 1e-6
SETTLE_WINDOW = 8
LOCKED_AFTER = 8
CHUNK = 4
STEP_OFFSET = 100e-12
POWER_UP = 1e-9
CM_SHARE = 0.643
ENABLE = 2e-9
LEAVES = ["bias", "vco", "div2", "cml2cmos", "counter", "pfd", "cp", "filter"]
PROBES = ["ref", "xtop.fb", "xtop.vco_p", "xtop.vco_n", "xtop.vcp", "xtop.vcn",
          "xtop.up", "xtop.dn", "clk_out"]


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def standin_text(leaf, vdd, ratio_m):
    text = (ROOT / "benches" / "standins" / f"{leaf}.sp").read_text()
    values = {"standin_vdd": vdd, "standin_half": vdd / 2, "standin_m": ratio_m,
              "standin_fc": 5e9}
    return re.sub(r"\{(standin_\w+)\}", lambda m: f"{values[m.group(1)]:g}", text)


def cells_block(netlist_file, standins, folder, vdd, ratio_m):
    """Include lines for the leaves, with bench stand-ins where asked."""
    lines = []
    if netlist_file and not standins:
        lines.append(f'.include "{netlist_file}"')
    else:
        for leaf in LEAVES:
            if leaf in standins:
                path = folder / f"standin_{leaf}.sp"
                path.write_text(standin_text(leaf, vdd, ratio_m))
            else:
                path = ROOT / "circuits" / f"{leaf}.sp"
            lines.append(f'.include "{path}"')
    lines.append(f'.include "{ROOT / "circuits" / "rungyro.sp"}"')
    return "\n".join(lines)


def ramp(value):
    """The supply and every static level rise together at power-up."""
    return f"pwl(0 0 {POWER_UP:g} {value:g})"


def code_sources(vdd, band, trim, ratio_m, icode):
    lines = []
    for name, value, width in (("band", band, 4), ("trim", trim, 5), ("m", ratio_m, 4), ("icode", icode, 4)):
        for k, bit in enumerate(bits(value, width)):
            lines.append(f"v{name}{k} {name}{k} 0 {ramp(vdd * bit)}")
    return "\n".join(lines)


def deck_text(header, cells, vdd, codes):
    """The lock deck. The reference and hold sources are placed later by alter."""
    return f"""* rungyro transistor lock run
.include "{header}"
{cells}

vsup vdd 0 {ramp(vdd)}
{code_sources(vdd, *codes)}
vpd pd 0 0
venable ensrc 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + EDGE:.6e} {vdd:g})
ren ensrc en {SOURCE_OHMS}
vrefsrc refsrc 0 pulse(0 0 0 {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:.6e} {TREF:.6e})
rref refsrc ref {SOURCE_OHMS}
vholdsrc holdsrc 0 {ramp(vdd)}
rhold holdsrc hold {SOURCE_OHMS}
vfastsrc fastsrc 0 {ramp(vdd)}
rfast fastsrc fast {SOURCE_OHMS}

xtop vdd 0 ref clk_out pd fast en hold band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ m0 m1 m2 m3 icode0 icode1 icode2 icode3 rungyro
cload clk_out 0 10f

* filter preset to the pump's common mode (0.643 vdd), which its CMFB would take microseconds to reach
.ic v(xtop.vcp)={CM_SHARE * vdd:.4f} v(xtop.vcn)={CM_SHARE * vdd:.4f}
+ v(xtop.xfilter.c1p)={CM_SHARE * vdd:.4f} v(xtop.xfilter.c1n)={CM_SHARE * vdd:.4f}

.options acct method=trap
.end
"""


def count_expanded_devices(listing):
    """Transistors in the output of `listing expand`."""
    count = sum(1 for line in listing.splitlines() if re.match(r"^\s*\d+\s*:\s*n\S*\s", line, re.IGNORECASE))
    if count == 0:
        raise ngspice.SimulationError("no transistor found in the expanded listing")
    return count


def timepoints(log):
    m = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    if not m:
        raise ngspice.SimulationError("no transient timepoint count in the log")
    return int(m.group(1))


class LockRun:
    """One ngspice session: hold and held reference, then the phase step, until settled."""

    def __init__(self, session, folder, vdd):
        self.session = session
        self.folder = folder
        self.vdd = vdd
        self.now = 0.0
        self.probes = " ".join(f"v({p})" for p in PROBES) + " i(vsup)"
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        session.command("option numdgt=12")

    def advance(self, until):
        self.session.command("delete all")
        self.session.command(f"stop when time > {until:.6e}")
        self.session.command("resume" if self.now else f"tran 1p {MAX_TIME:.6e} 0 2p uic")
        self.now = until

    def data(self):
        name = self.folder / "lock.txt"
        self.session.command(f"wrdata {name} {self.probes}")
        return measure.read_wrdata(name)

    def fb_edges(self, data):
        return measure.crossings(data["time"], data["v(xtop.fb)"], self.vdd / 2, "rise")

    def place_reference(self, first_edge):
        """First reference edge at first_edge; hold released and the bias filter put in on it."""
        t0 = first_edge - EDGE / 2
        vdd = self.vdd
        self.session.command(f"alter @vrefsrc[pulse] = [ 0 {vdd:g} {t0:.6e} {EDGE:g} {EDGE:g} "
                             f"{TREF / 2 - EDGE:.6e} {TREF:.6e} ]")
        for source in ("vholdsrc", "vfastsrc"):
            self.session.command(f"alter @{source}[pwl] = [ 0 0 {POWER_UP:g} {vdd:g} {t0:.6e} {vdd:g} "
                                 f"{t0 + EDGE:.6e} 0 ]")


def steady_fb(edges, count=4, spread=0.005):
    """True when the last `count` fb periods agree within `spread`."""
    if edges.size < count + 1:
        return False
    periods = np.diff(edges[-count - 1:])
    return periods.max() - periods.min() <= spread * periods.mean()


def pulse_widths(t, v, level, start, count):
    rise = measure.crossings(t, v, level, "rise")
    fall = measure.crossings(t, v, level, "fall")
    widths = []
    for r in rise[rise >= start][:count]:
        later = fall[fall > r]
        if later.size == 0:
            break
        widths.append(later[0] - r)
    return widths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ratio", type=int, default=20, help="N, even, 16..24")
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--trim", type=int, default=None)
    parser.add_argument("--icode", type=int, default=8)
    parser.add_argument("--max-settle-ns", type=float, default=400.0,
                        help="longest run after the first reference edge")
    parser.add_argument("--stand-in", default="", help="comma-separated leaves replaced by bench stand-ins")
    parser.add_argument("--plot", default=None)
    parser.add_argument("--timeout", type=int, default=3600)
    args = parser.parse_args(argv)

    standins = [s for s in args.stand_in.split(",") if s]
    unknown = set(standins) - set(LEAVES)
    if unknown:
        parser.error(f"unknown leaves: {sorted(unknown)}")
    if args.ratio % 2 or not 16 <= args.ratio <= 24:
        parser.error("N must be even, 16 to 24")
    ratio_m = args.ratio // 2

    under_signoff = "SIGNOFF_HEADER" in os.environ
    if under_signoff:
        if standins:
            parser.error("stand-ins are for design work, never under signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        tag = args.corner + ("-standin-" + "-".join(standins) if standins else "")
        folder = ROOT / "build" / "loop_bench" / tag
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        header = folder / "header.spice"
        header.write_text(corners.header_text(args.corner))
        netlist = None
        vdd = corners.CORNERS[args.corner]["vdd"]
    ngspice.prepare(folder)

    band, trim = args.band, args.trim
    if band is None or trim is None:
        from vco_bench import loop_preset  # the vco bench's own trim search
        found = loop_preset(folder / "preset", header, netlist, target_hz=args.ratio * FREF)
        band = found["band"] if band is None else band
        trim = found["trim"] if trim is None else trim
    codes = (band, trim, ratio_m, args.icode)
    cells = cells_block(netlist, standins, folder, vdd, ratio_m)

    deck = folder / "lock.sp"
    deck.write_text(deck_text(header, cells, vdd, codes))
    start = time.time()
    with ngspice.Session(deck, folder) as session:
        devices = count_expanded_devices(session.command("listing expand")) if len(standins) < len(LEAVES) else 0
        run = LockRun(session, folder, vdd)

        # hold on, reference held: wait for a steady fb, then predict its next edge
        run.advance(EARLIEST_FB)
        fb = run.fb_edges(run.data())
        while not steady_fb(fb):
            if run.now >= LATEST_FB:
                print(f"fb not steady by {LATEST_FB * 1e9:.0f} ns with hold on", file=sys.stderr)
                return 1
            run.advance(run.now + TREF)
            fb = run.fb_edges(run.data())
        period = float(np.mean(np.diff(fb[-5:])))
        next_fb = fb[-1] + period
        while next_fb < run.now + 0.5e-9:
            next_fb += period
        ref_first = next_fb + STEP_OFFSET
        run.place_reference(ref_first)

        # phase step: run a reference cycle at a time until settled, then 8 more
        run.advance(ref_first + SETTLE_WINDOW * TREF)
        stop_at = None
        while True:
            data = run.data()
            t = data["time"]
            ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
            ref = ref[ref >= ref_first - EDGE]
            fb = run.fb_edges(data)
            fb = fb[fb >= ref_first - TREF / 2]
            err_t, err = measure.phase_errors(ref, fb)
            if stop_at is None:
                end = measure.settled_at(err, LOCK_TOLERANCE, SETTLE_WINDOW)
                if end is not None:
                    stop_at = err_t[end] + (LOCKED_AFTER + 0.5) * TREF
            if stop_at is not None and run.now >= stop_at:
                break
            if run.now >= ref_first + args.max_settle_ns * 1e-9:
                print(f"not settled {args.max_settle_ns:.0f} ns after the first reference edge", file=sys.stderr)
                break
            run.advance(stop_at if stop_at is not None else run.now + CHUNK * TREF)
        log = session.command("rusage all")
    seconds = time.time() - start

    vco = measure.differential_crossings(t, data["v(xtop.vco_p)"], data["v(xtop.vco_n)"], "rise")
    fb_all = run.fb_edges(data)
    first_fb = float(fb_all[np.argmin(np.abs(fb_all - ref_first))])
    if ref.size < 10:
        print("fewer than ten reference edges in the lock run", file=sys.stderr)
        return 1
    locked = measure.locked_cycles(ref, fb, vco, args.ratio, LOCK_TOLERANCE)
    up_widths = pulse_widths(t, data["v(xtop.up)"], vdd / 2, ref_first - EDGE, 8)

    window = min(8, len(ref) - 1)
    power = measure.average_power(t, -data["i(vsup)"], vdd, ref[-1 - window], ref[-1])

    print(f"locked_cycles = {locked}")
    print(f"power_mw = {power * 1e3:.4f}")
    if locked >= 4:
        cycles = min(locked, 8)
        spur = measure.spur_dbc(t, data["v(xtop.vco_p)"] - data["v(xtop.vco_n)"], FREF, ref[-1 - cycles], cycles)
        print(f"spur_dbc = {spur:.2f}")
    else:
        print("spur not read: fewer than 4 locked cycles at the end of the run", file=sys.stderr)
    print(f"first_fb_edge_ns = {first_fb * 1e9:.4f}")
    for k, width in enumerate(up_widths, 1):
        print(f"up_width_cycle{k}_ps = {width * 1e12:.2f}")
    print(f"final_phase_error_ps = {err[-1] * 1e12:.3f}")
    final = vco[vco >= ref[-1 - window]]
    print(f"vco_freq_final_ghz = {measure.frequency(final) / 1e9:.5f}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"devices = {devices}")
    print(f"start_offset_ps = {(ref_first - first_fb) * 1e12:.2f}")
    print(f"settled = {int(stop_at is not None)}")
    print(f"run_ns = {run.now * 1e9:.1f}")
    print(f"device_timepoints = {devices * timepoints(log)}")
    print(f"cpu_seconds = {seconds:.1f}")

    if args.plot:
        what = "Stand-in" if standins else "Transistor"
        plot(args.plot, t, data, err_t, err, ref_first, f"{what} lock at {args.corner}, N = {args.ratio}, "
             f"band {band}, trim {trim}")
    return 0


def plot(path, t, data, err_t, err, ref_first, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    keep = slice(None, None, max(1, len(t) // 20000))
    top.plot((t[keep] - ref_first) * 1e9, (data["v(xtop.vcp)"] - data["v(xtop.vcn)"])[keep] * 1e3)
    top.set_ylabel("vcp - vcn (mV)")
    top.set_title(title)
    bottom.plot((err_t - ref_first) * 1e9, err * 1e12, "o-", ms=3)
    bottom.axhline(20, color="grey", lw=0.5)
    bottom.axhline(-20, color="grey", lw=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time from first reference edge (ns)")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, FileNotFoundError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
