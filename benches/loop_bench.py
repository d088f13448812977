#!/usr/bin/env python3
"""Transistor lock run of the whole PLL (bench `loop`).

Under signoff the corner comes from SIGNOFF_HEADER and the leaf cells from
SIGNOFF_NETLIST. Standalone:

    python3 benches/loop_bench.py --corner tt [--stand-in vco,div2] [--plot FILE]

The whole transistor loop runs through a 100 ps phase step. It starts with
hold on and the reference held low, pauses at 40 ns, and once the fb edges
are steady it places the first reference edge 100 ps after the next fb edge
and releases hold on it. It then runs a reference cycle at a time until the
phase error has settled, and 8 cycles more.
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
    """A stand-in's text; its VCO is the plan's, 5 GHz in band 8 with Kvco = 0.58 f per volt."""
    text = (ROOT / "benches" / "standins" / f"{leaf}.sp").read_text()
    values = {"standin_vdd": vdd, "standin_half": vdd / 2, "standin_m": ratio_m,
              "standin_fc": 5e9, "standin_kv": 0.58, "standin_band": 8}
    return re.sub(r"\{(standin_\w+)\}", lambda m: f"{values[m.group(1)]:g}", text)


def cells_block(netlist_file, standins, folder, vdd, ratio_m):
    """Include lines for the leaves, with bench stand-ins where asked."""
    lines = []
    folder.mkdir(parents=True, exist_ok=True)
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
    """The lock deck. The reference and the hold release are placed later by alter."""
    cm = CM_SHARE * vdd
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
.ic v(xtop.vcp)={cm:.5f} v(xtop.vcn)={cm:.5f}
+ v(xtop.xfilter.c1p)={cm:.5f} v(xtop.xfilter.c1n)={cm:.5f}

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


def lock_run(folder, header, cells, vdd, codes, ratio, max_settle=400e-9, count_devices=True):
    """One phase-step run in its own ngspice session; returns its figures and waveforms."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "lock.sp"
    deck.write_text(deck_text(header, cells, vdd, codes))
    start = time.time()
    with ngspice.Session(deck, folder) as session:
        devices = count_expanded_devices(session.command("listing expand")) if count_devices else 0
        run = LockRun(session, folder, vdd)

        # hold on, reference held: let fb run steady, then predict its next edge
        run.advance(EARLIEST_FB)
        fb = run.fb_edges(run.data())
        while not steady_fb(fb):
            if run.now >= LATEST_FB:
                raise measure.MeasureError(f"fb not steady by {LATEST_FB * 1e9:.0f} ns")
            run.advance(run.now + TREF)
            fb = run.fb_edges(run.data())
        period = float(np.mean(np.diff(fb[-5:])))
        next_fb = fb[-1] + period
        while next_fb < run.now + 0.5e-9:
            next_fb += period
        ref_first = next_fb + STEP_OFFSET
        run.place_reference(ref_first)

        # a reference cycle at a time until settled, then 8 more
        run.advance(ref_first + SETTLE_WINDOW * TREF)
        stop_at = None
        while True:
            data = run.data()
            ref, fb = edges_after(data, vdd, ref_first)
            err_t, err = measure.phase_errors(ref, fb)
            if stop_at is None:
                end = measure.settled_at(err, LOCK_TOLERANCE, SETTLE_WINDOW)
                if end is not None:
                    stop_at = err_t[end] + (LOCKED_AFTER + 0.5) * TREF
            if stop_at is not None and run.now >= stop_at:
                break
            if run.now >= ref_first + max_settle:
                print(f"not settled {max_settle * 1e9:.0f} ns after the first reference edge", file=sys.stderr)
                break
            run.advance(stop_at if stop_at is not None else run.now + CHUNK * TREF)
        log = session.command("rusage all")

    t = data["time"]
    ref, fb = edges_after(data, vdd, ref_first)
    if ref.size < 10:
        raise measure.MeasureError("fewer than ten reference edges in the lock run")
    err_t, err = measure.phase_errors(ref, fb)
    vco = measure.differential_crossings(t, data["v(xtop.vco_p)"], data["v(xtop.vco_n)"], "rise")
    fb_all = run.fb_edges(data)
    first_fb = float(fb_all[np.argmin(np.abs(fb_all - ref_first))])
    window = min(8, len(ref) - 1)
    figures = {
        "locked_cycles": measure.locked_cycles(ref, fb, vco, ratio, LOCK_TOLERANCE),
        "power_mw": 1e3 * measure.average_power(t, -data["i(vsup)"], vdd, ref[-1 - window], ref[-1]),
        "first_fb_edge_ns": first_fb * 1e9,
        "start_offset_ps": (ref_first - first_fb) * 1e12,
        "first_phase_error_ps": err[0] * 1e12,
        "final_phase_error_ps": err[-1] * 1e12,
        "vco_freq_final_ghz": measure.frequency(vco[vco >= ref[-1 - window]]) / 1e9,
        "run_ns": run.now * 1e9,
        "devices": devices,
        "device_timepoints": devices * timepoints(log),
        "cpu_seconds": time.time() - start,
    }
    figures["settled"] = int(stop_at is not None)
    for k, width in enumerate(measure.pulse_widths(t, data["v(xtop.up)"], vdd / 2, ref_first - EDGE, 8), 1):
        figures[f"up_width_cycle{k}_ps"] = width * 1e12
    if figures["locked_cycles"] >= 4:
        cycles = min(figures["locked_cycles"], 8)
        figures["spur_dbc"] = measure.spur_dbc(t, data["v(xtop.vco_p)"] - data["v(xtop.vco_n)"], FREF,
                                               ref[-1 - cycles], cycles)
    else:
        print("spur not read: fewer than 4 locked cycles at the end of the run", file=sys.stderr)
    return figures, data, err_t, err, ref_first


def edges_after(data, vdd, ref_first):
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(xtop.fb)"], vdd / 2, "rise")
    return ref[ref >= ref_first - EDGE], fb[fb >= ref_first - TREF / 2]


def setup(args, standins):
    if "SIGNOFF_HEADER" in os.environ:
        if standins:
            raise SystemExit("stand-ins are for design work, never under signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        return folder, header, netlist, vdd
    tag = args.corner + ("-standin-" + "-".join(standins) if standins else "")
    folder = ROOT / "build" / "loop_bench" / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(corners.header_text(args.corner))
    return folder, header, None, corners.CORNERS[args.corner]["vdd"]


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
    args = parser.parse_args(argv)

    standins = [s for s in args.stand_in.split(",") if s]
    unknown = set(standins) - set(LEAVES)
    if unknown:
        parser.error(f"unknown leaves: {sorted(unknown)}")
    if args.ratio % 2 or not 16 <= args.ratio <= 24:
        parser.error("N must be even, 16 to 24")
    ratio_m = args.ratio // 2
    target = args.ratio * FREF
    folder, header, netlist, vdd = setup(args, standins)
    ngspice.prepare(folder)

    band, trim = args.band, args.trim
    if band is None or trim is None:
        from vco_bench import loop_preset  # the vco bench's own trim search
        found = loop_preset(folder / "preset", header, netlist, target_hz=target)
        band = found["band"] if band is None else band
        trim = found["trim"] if trim is None else trim
    codes = (band, trim, ratio_m, args.icode)
    cells = cells_block(netlist, standins, folder, vdd, ratio_m)
    print(f"band = {band}")
    print(f"trim = {trim}")

    figures, data, err_t, err, ref_first = lock_run(
        folder / "step", header, cells, vdd, codes, args.ratio, max_settle=args.max_settle_ns * 1e-9,
        count_devices=len(standins) < len(LEAVES))
    title = f"{'Stand-in' if standins else 'Transistor'} lock at {args.corner}, N = {args.ratio}, " \
            f"100 ps step, band {band}, trim {trim}"
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if args.plot:
        plot(args.plot, data["time"], data, err_t, err, ref_first, title)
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
