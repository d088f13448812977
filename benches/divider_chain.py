#!/usr/bin/env python3
"""Divider chain at the top of the VCO: band 15 at its calibrated trim, top of the control (bench `divchain`).

Run it through signoff: signoff sim signoff/rungyro.toml divchain --corner ss.
div2, cml2cmos and the counter (M = 8, its fastest output) are driven by the
transistor VCO with the real bias. The trim is q_stop + MARGIN, with q_stop
from the vco bench's small-signal run of band 15, because on this VCO f falls
as q rises and the calibrated code is the highest f the loop asks for. Every
fb period after the start must hold exactly 2M VCO periods; a count error or
a VCO that does not run fails the bench.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rungyro import measure, ngspice  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import vco_bench  # noqa: E402

RATIO_M = 8
TOP_BAND = 15
ENABLE = 20e-9
SETTLE = 40e-9
STOP = 62e-9
MAX_STEP = 1.25e-12
LEAST_PERIODS = 4


class ChainError(RuntimeError):
    pass


def ramp(value):
    return f"pwl(0 0 1n {value:g})"


def deck(corner, trim):
    vdd = corner.vdd
    codes = []
    for k in range(4):
        codes.append(f"vband{k} band{k} 0 {ramp(vdd * ((TOP_BAND >> k) & 1))}")
        codes.append(f"vm{k} m{k} 0 {ramp(vdd * ((RATIO_M >> k) & 1))}")
    for k in range(5):
        codes.append(f"vtrim{k} trim{k} 0 {ramp(vdd * ((trim >> k) & 1))}")
    code_lines = "\n".join(codes)
    return f"""* divider chain at the top of the VCO
.include "{corner.header}"
.include "{corner.netlist}"

vsup vdd 0 {ramp(vdd)}
vpd pd 0 0
vfast fast 0 {ramp(vdd)}
venable ensrc 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + 20e-12:.5e} {vdd:g})
ren ensrc en 200
{code_lines}

* top of the control window: vcp - vcn = +0.12 V about a 0.45 V common mode
vcp vcp_src 0 {ramp(0.51)}
vcn vcn_src 0 {ramp(0.39)}
rcp vcp_src vcp {{15k*res_scale}}
rcn vcn_src vcn {{15k*res_scale}}

xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
xvco vdd 0 en vco_p vco_n vcp vcn band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ib_vco vco
xdiv2 vdd 0 vco_p vco_n div_p div_n vb_cml div2
xconv vdd 0 div_p div_n div_clk ib_buf cml2cmos_fb
xcount vdd 0 div_clk m0 m1 m2 m3 fb counter
xbuf vdd 0 vco_p vco_n clk_out ib_buf cml2cmos
cload clk_out 0 10f
cw_vco_p vco_p 0 {{2f*wire_scale}}
cw_vco_n vco_n 0 {{2f*wire_scale}}
cw_clk_out clk_out 0 {{2f*wire_scale}}
cw_div_p div_p 0 {{1f*wire_scale}}
cw_div_n div_n 0 {{1f*wire_scale}}
cw_div_clk div_clk 0 {{1f*wire_scale}}
cw_fb fb 0 {{1f*wire_scale}}
cw_vcp vcp 0 {{1f*wire_scale}}
cw_vcn vcn 0 {{1f*wire_scale}}
cw_ib_vco ib_vco 0 {{1f*wire_scale}}
cw_vb_cml vb_cml 0 {{1f*wire_scale}}
cw_ib_buf ib_buf 0 {{1f*wire_scale}}

.options acct method=trap
.control
* power-up from zero: the latches and the counter have no unique operating point
tran 1p {STOP:.4e} 0 {MAX_STEP:g} uic
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata chain.txt v(vco_p) v(vco_n) v(fb)
rusage all
.endc
.end
"""


def judge(t, vco_p, vco_n, fb_wave, vdd, ratio=2 * RATIO_M, settle=SETTLE):
    """Figures of the chain; raises ChainError when the VCO or the dividers do not run."""
    vco = measure.differential_crossings(t, vco_p, vco_n, "rise")
    vco = vco[vco >= settle]
    if vco.size < 2 * ratio:
        raise ChainError(f"the VCO made {vco.size} edges after {settle * 1e9:g} ns: it does not run")
    fb = measure.crossings(t, fb_wave, vdd / 2, "rise")
    fb = fb[(fb >= vco[0]) & (fb <= vco[-1])]
    if fb.size < LEAST_PERIODS + 1:
        raise ChainError(f"only {fb.size} fb edges while the VCO runs")
    counts = measure.cycle_counts(fb, vco)
    error = int(np.max(np.abs(counts - ratio)))
    return {"vco_top_ghz": measure.frequency(vco) / 1e9, "fb_periods": int(counts.size),
            "count_error": error}


def report(figures):
    """Print the figures; the exit code fails the run on any count error."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if figures["count_error"] != 0:
        print(f"divider chain failed: count error {figures['count_error']}", file=sys.stderr)
        return 1
    return 0


def calibrated_trim(corner):
    """q_stop of the top band from the vco bench's small-signal run, plus the calibration margin."""
    bench = vco_bench.Bench(corner.folder / "qstop", corner.header, corner.netlist)
    load_poles = vco_bench.load_point(bench)
    with vco_bench.Run(bench, "chain_ss", TOP_BAND) as run:
        result = vco_bench.small_signal_band(bench, TOP_BAND, load_poles, run)
    if "error" in result:
        raise ChainError(f"band {TOP_BAND}: no q_stop: {result['error']}")
    q_stop = int(result["q_stop"])
    return q_stop, min(vco_bench.Q_MAX, q_stop + vco_bench.MARGIN)


def main():
    corner = ngspice.Corner.from_environment()
    folder = corner.folder
    q_stop, trim = calibrated_trim(corner)
    (folder / "chain.sp").write_text(deck(corner, trim))
    log = ngspice.run(folder / "chain.sp", folder)
    data = measure.read_wrdata(folder / "chain.txt")
    figures = judge(data["time"], data["v(vco_p)"], data["v(vco_n)"], data["v(fb)"], corner.vdd)
    devices = sum(ngspice.count_devices((ROOT / "circuits" / f"{c}.sp").read_text())
                  for c in ("bias", "vco", "div2", "cml2cmos", "cml2cmos_fb", "counter"))
    figures["q_stop"] = q_stop
    figures["trim"] = trim
    figures["device_timepoints"] = devices * ngspice.timepoints(log)
    figures["cpu_seconds"] = ngspice.child_cpu_seconds()
    return report(figures)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, ChainError) as exc:
        print(f"divider chain failed: {exc}", file=sys.stderr)
        sys.exit(1)
