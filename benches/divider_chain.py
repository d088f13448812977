#!/usr/bin/env python3
"""Divider chain at the VCO's top: band 15, q = 31, top of the control.

    python3 benches/divider_chain.py --corner ss

div2, cml2cmos and the counter (M = 8, its fastest output) are driven by the
transistor VCO with the real bias. Every fb period after the start-up must
hold exactly 2M VCO periods; the count error is the largest miss.
"""

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rungyro import corners, measure, ngspice  # noqa: E402

RATIO_M = 8
SETTLE = 30e-9
STOP = 42e-9


def ramp(value):
    """The supply and every static level rise together at power-up."""
    return f"pwl(0 0 1n {value:g})"


def deck(vdd):
    codes = []
    for k in range(4):
        codes.append(f"vband{k} band{k} 0 {ramp(vdd)}")
        codes.append(f"vm{k} m{k} 0 {ramp(vdd * ((RATIO_M >> k) & 1))}")
    for k in range(5):
        codes.append(f"vtrim{k} trim{k} 0 {ramp(vdd)}")
    code_lines = "\n".join(codes)
    return f"""* divider chain at the top of the VCO
.include header.spice
.include cells.spice

vsup vdd 0 {ramp(vdd)}
vpd pd 0 0
vfast fast 0 0
venable ensrc 0 pwl(0 0 2n 0 2.02n {vdd:g})
ren ensrc en 200
* top of the control window: vcp - vcn = +0.12 V about a 0.45 V common mode
vcp vcp 0 {ramp(0.51)}
vcn vcn 0 {ramp(0.39)}

xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
xvco vdd 0 en vco_p vco_n vcp vcn band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ib_vco vco
xdiv2 vdd 0 vco_p vco_n div_p div_n vb_cml div2
xconv vdd 0 div_p div_n div_clk ib_buf cml2cmos
xcount vdd 0 div_clk m0 m1 m2 m3 fb counter
xbuf vdd 0 vco_p vco_n clk_out ib_buf cml2cmos
cload clk_out 0 10f
cw1 vco_p 0 {{2f*wire_scale}}
cw2 vco_n 0 {{2f*wire_scale}}
cw3 div_p 0 {{1f*wire_scale}}
cw4 div_n 0 {{1f*wire_scale}}
cw5 div_clk 0 {{1f*wire_scale}}
cw6 fb 0 {{2f*wire_scale}}

.options acct method=trap
.control
* power-up from zero: the latches and the counter have no unique operating point
tran 1p {STOP:.3e} 0 2p uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata chain.txt v(vco_p) v(vco_n) v(fb)
rusage all
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    args = parser.parse_args(argv)
    vdd = corners.CORNERS[args.corner]["vdd"]
    folder = ROOT / "build" / "divider_chain" / args.corner
    if folder.exists():
        shutil.rmtree(folder)
    ngspice.prepare(folder)
    (folder / "header.spice").write_text(corners.header_text(args.corner))
    (folder / "cells.spice").write_text(corners.cells_text())
    (folder / "chain.sp").write_text(deck(vdd))
    ngspice.run(folder / "chain.sp", folder, timeout=3600)

    data = measure.read_wrdata(folder / "chain.txt")
    t = data["time"]
    vco = measure.differential_crossings(t, data["v(vco_p)"], data["v(vco_n)"], "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fb = fb[fb >= SETTLE]
    if fb.size < 3:
        raise measure.MeasureError(f"only {fb.size} fb edges after {SETTLE * 1e9:.0f} ns")
    counts = measure.cycle_counts(fb, vco)
    error = int(np.max(np.abs(counts - 2 * RATIO_M)))
    print(f"corner = {args.corner}")
    print(f"vco_top_ghz = {measure.frequency(vco[vco >= SETTLE]) / 1e9:.4f}")
    print(f"fb_periods = {counts.size}")
    print(f"count_error = {error}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError) as exc:
        print(f"divider chain failed: {exc}", file=sys.stderr)
        sys.exit(1)
