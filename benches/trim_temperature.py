#!/usr/bin/env python3
"""Loss trim calibrated at one temperature end and used at the other.

    python3 benches/trim_temperature.py [--band 9]

At the tt process and 0.70 V, the trim search of the vco bench runs at
-40 C and at 125 C. Each calibrated code is then kept and the tank is run
at the other end, where it must still oscillate with at least 150 mVpp.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rungyro import corners  # noqa: E402
import vco_bench  # noqa: E402

ENDS = (-40, 125)
LEAST_AMPLITUDE_MVPP = 150.0


def runner_at(folder, temp):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header_text("tt", temp=temp))
    netlist = folder / "cells.spice"
    netlist.write_text(corners.cells_text(vco_bench.LOADS))
    return vco_bench.Runner(folder, header, netlist, 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=9)
    args = parser.parse_args(argv)
    base = ROOT / "build" / "trim_temperature"
    runners = {temp: runner_at(base / f"t{temp}", temp) for temp in ENDS}
    worst = None
    for cal, use in (ENDS, ENDS[::-1]):
        q_stop, q, _ = vco_bench.trim_search(runners[cal], args.band)
        wave = runners[use].transient(f"kept_q{q}", args.band, q, 0.0)
        try:
            f_ghz, amp = vco_bench.oscillation(wave["time"], wave["vd"])
        except vco_bench.BenchError:
            f_ghz, amp = 0.0, 0.0
        tag = f"cal{cal:+d}_use{use:+d}".replace("+", "p").replace("-", "m")
        print(f"q_stop_{tag} = {q_stop}")
        print(f"q_{tag} = {q}")
        print(f"f_{tag}_ghz = {f_ghz:.4f}")
        print(f"amp_{tag}_mvpp = {amp:.1f}")
        worst = amp if worst is None else min(worst, amp)
    print(f"amp_worst_mvpp = {worst:.1f}")
    print(f"holds = {int(worst >= LEAST_AMPLITUDE_MVPP)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
