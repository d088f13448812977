"""Lock from reset release: the model with the calibration logic in it through d_cosim.

    python3 -m model.lock RUN_FOLDER PLOT.png    plots a run's codes against time
"""

import re
import sys
from pathlib import Path

import numpy as np

from rungyro import libraries, ngspice
from rungyro.measure import read_wrdata

from .blocks import unique_time
from .fit import params_text

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "rungyro.sp"
OSDI = ROOT / "build" / "model" / "vco.osdi"
COSIM = ROOT / "build" / "cosim" / "rungyro_cosim.so"

FREF = 250e6
TREF = 1 / FREF
EDGE = 20e-12
POWER_UP = 1e-9
RESET = 102e-9
WRITE_EDGE = 4
RATIO_ADDRESS = 0x1
STATUS_ADDRESS = 0x5
LOGIC_DELAY = 20e-12
TSTEP = 6e-12
GRID = 1e-9
CHUNK = 200e-9
LIMIT = 7e-6

BITS = {"band": 4, "trim": 5, "m": 4, "icode": 4}
FLAGS = ("hold", "en", "pd", "fast", "lock", "cal_done", "cal_fail")
PREFIX = "xpll"
READ_PORT = [f"rd{k}" for k in range(7, -1, -1)]
EVENT_ROW = re.compile(r"^\s*([-+]?\d[\d.eE+-]*)((?:\s+[01U][srzu])+)\s*$")


class LockError(RuntimeError):
    pass


def code_nodes():
    """The saved vectors: every code bit, the flags and the control."""
    nodes = [f"v({PREFIX}.{name}{k})" for name, width in BITS.items() for k in range(width)]
    nodes += [f"v({PREFIX}.{flag})" for flag in FLAGS[:4]]
    nodes += ["v(lock)", "v(cal_done)", "v(cal_fail)"]
    nodes += [f"v({PREFIX}.xanalog.vcp)", f"v({PREFIX}.xanalog.vcn)"]
    return nodes


def read_status(text, width=len(READ_PORT)):
    """STATUS against time from `eprint` of the read port, most significant bit first.

    Returns the event times and the value after each, -1 while a bit is unknown.
    """
    times, values = [], []
    for line in text.splitlines():
        match = EVENT_ROW.match(line)
        if not match:
            continue
        states = match.group(2).split()
        if len(states) != width:
            raise LockError(f"a read-port event has {len(states)} bits, not {width}: {line.strip()!r}")
        value = 0
        for state in states:
            if state[0] == "U":
                value = -1
                break
            value = (value << 1) | int(state[0])
        times.append(float(match.group(1)))
        values.append(value)
    if not times:
        raise LockError("eprint gave no event of the read port")
    if np.any(np.diff(times) < 0):
        raise LockError("the read-port events are out of order")
    return np.array(times), np.array(values)


def port_sources(vdd, ratio_m, reset=RESET, write_edge=WRITE_EDGE):
    """rst_n, and the register port writing RATIO once reset is released, then reading STATUS.

    The logic leaves reset two reference edges after rst_n rises, and a write
    before then is lost, so wr is held high around the `write_edge`th rising
    edge after the release. Every port change falls midway between edges.
    """
    first_edge = (np.floor(reset / TREF) + 1) * TREF
    write = first_edge + (write_edge - 1) * TREF
    start, stop = write - TREF / 2, write + TREF / 2

    def level(name, before, during, after):
        points = [(0.0, before), (start, before), (start + EDGE, during), (stop, during), (stop + EDGE, after)]
        return f"v_{name} {name} 0 pwl({' '.join(f'{t:.6e} {vdd * v:g}' for t, v in points)})"

    lines = [f"v_rst_n rst_n 0 pwl(0 0 {reset:.6e} 0 {reset + EDGE:.6e} {vdd:g})",
             level("wr", 0, 1, 0)]
    for k in range(4):
        lines.append(level(f"addr{k}", 0, (RATIO_ADDRESS >> k) & 1, (STATUS_ADDRESS >> k) & 1))
    for k in range(8):
        lines.append(level(f"wdata{k}", 0, (ratio_m >> k) & 1, 0))
    return "\n".join(lines), write


def deck_text(corner, params, ratio_m):
    try:
        libraries.require_fresh()
    except libraries.LibraryError as exc:
        raise LockError(str(exc)) from exc
    vdd = corner.vdd
    ports, _ = port_sources(vdd, ratio_m)
    return f"""* rungyro model: lock from reset release, M = {ratio_m}
.include "{corner.header}"
.include "{params}"
.include "{MODEL}"
.model rungyro_logic d_cosim simulation="{COSIM}" delay={LOGIC_DELAY:g}

vsup vdd 0 pwl(0 0 {POWER_UP:g} {vdd:g})
vref ref 0 pulse(0 {vdd:g} 0 {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:.6e} {TREF:.6e})
{ports}
* the monitors and the read port stay digital, since their bridges would cost
* a fifth of the run
xpll vdd 0 ref clk_out rst_n wr addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ {' '.join(READ_PORT)} lock cal_done cal_fail fb_d up_d dn_d wide_d rungyro_core
cload clk_out 0 10f

.save {' '.join(code_nodes())}
.options method=trap interp
.control
pre_osdi {OSDI}
.endc
.end
"""


def decode(wave, vdd, status=None):
    """Codes and flags at each grid point, as integers, with STATUS from its events (read_status) if given."""
    high = {name: wave[name] > vdd / 2 for name in wave if name != "time"}
    codes = {"time": wave["time"]}
    for name, width in BITS.items():
        codes[name] = sum(high[f"v({PREFIX}.{name}{k})"].astype(int) << k for k in range(width))
    for flag in FLAGS[:4]:
        codes[flag] = high[f"v({PREFIX}.{flag})"].astype(int)
    for flag in FLAGS[4:]:
        codes[flag] = high[f"v({flag})"].astype(int)
    if status is not None:
        times, values = status
        after = np.searchsorted(times, codes["time"], side="right") - 1
        codes["status"] = np.where(after >= 0, values[np.maximum(after, 0)], -1)
    codes["control"] = wave[f"v({PREFIX}.xanalog.vcp)"] - wave[f"v({PREFIX}.xanalog.vcn)"]
    return codes


def first_rise(times, flag, after):
    """Time of the first rise of a 0/1 flag after `after`, interpolated to the middle of its grid step."""
    rising = np.nonzero((flag[1:] == 1) & (flag[:-1] == 0) & (times[1:] > after))[0]
    if rising.size == 0:
        return None
    k = rising[0]
    return float(0.5 * (times[k] + times[k + 1]))


def outcome(codes, reset=RESET):
    """Lock time from reset release (s) or None, cal_fail, and the codes when the run ended or locked."""
    times = codes["time"]
    locked = first_rise(times, codes["lock"], reset)
    failed = first_rise(times, codes["cal_fail"], reset)
    at = np.searchsorted(times, locked) if locked is not None else times.size - 1
    at = min(at, times.size - 1)
    return {
        "lock_time": None if locked is None else locked - reset,
        "cal_fail": int(failed is not None),
        "fail_time": None if failed is None else failed - reset,
        "band": int(codes["band"][at]), "trim": int(codes["trim"][at]), "m": int(codes["m"][at]),
        "icode": int(codes["icode"][at]), "cause": int(codes["status"][at]) >> 4,
    }


def lock_run(corner, fit, ratio, folder=None, tstep=TSTEP, limit=LIMIT):
    """The model from power-up with reset released at RESET and RATIO written, until lock or cal_fail.

    Returns the outcome, the decoded codes against time, and the cost. A run
    that reaches neither lock nor cal_fail by `limit` after the release
    returns with neither set.
    """
    if ratio % 2 or not 16 <= ratio <= 24:
        raise ValueError(f"N must be even, 16 to 24, not {ratio}")
    folder = Path(folder or corner.folder / f"lock_n{ratio}")
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "params.spice"
    params.write_text(params_text(fit, tstep))
    deck = folder / f"lock_n{ratio}.sp"
    deck.write_text(deck_text(corner, params, ratio // 2))
    stop = RESET + limit
    tran = f"tran {GRID:g} {stop + 2 * GRID:.6e} 0 {tstep:g} uic"
    before = ngspice.child_cpu_seconds()
    with ngspice.Session(deck, folder) as session:
        now = 0.0
        while True:
            now = min(now + CHUNK, stop)
            session.advance(now, tran)
            status = read_status(session.command("eprint " + " ".join(READ_PORT)))
            codes = decode(unique_time(session.wave(code_nodes(), "codes.txt")), corner.vdd, status)
            result = outcome(codes)
            if result["lock_time"] is not None or result["cal_fail"] or now >= stop:
                break
        points = session.timepoints()
    seconds = ngspice.child_cpu_seconds() - before
    corner.cost.add("model lock", seconds)
    result.update(timepoints=points, core_seconds=seconds, ratio=ratio)
    return {"outcome": result, "codes": codes}


def plot(path, codes, title, reset=RESET):
    """Codes, flags and the control against time from reset release."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = (codes["time"] - reset) * 1e6
    keep = t >= -0.05
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True,
                                              gridspec_kw={"height_ratios": [2, 1, 1.4]})
    top.step(t[keep], codes["band"][keep], where="post", label="band")
    top.step(t[keep], codes["trim"][keep], where="post", label="trim")
    top.step(t[keep], codes["icode"][keep], where="post", label="icode")
    top.set_ylabel("code")
    top.legend(loc="upper right", fontsize=8, ncol=3)
    top.set_title(title)
    for k, flag in enumerate(("en", "hold", "lock", "cal_fail")):
        middle.step(t[keep], 1.2 * k + 0.9 * codes[flag][keep], where="post")
        middle.text(t[keep][0], 1.2 * k + 0.3, flag, fontsize=7)
    middle.set_yticks([])
    bottom.plot(t[keep], codes["control"][keep] * 1e3)
    bottom.set_ylabel("vcp - vcn (mV)")
    bottom.set_xlabel("time from reset release (us)")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Plot the codes of a lock run against time from its folder")
    parser.add_argument("folder", help="the run's folder, holding codes.txt")
    parser.add_argument("plot", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="Model, lock from reset")
    args = parser.parse_args(argv)
    try:
        wave = unique_time(read_wrdata(Path(args.folder) / "codes.txt"))
        plot(args.plot, decode(wave, args.vdd), args.title)
    except (OSError, KeyError, ValueError) as exc:
        print(f"model.lock: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
