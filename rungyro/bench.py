"""Run a block bench deck at a corner: python3 -m rungyro.bench benches/X.sp --corner tt

The deck includes header.spice and cells.spice, which are written into the
run folder build/bench/<deck>/<corner>/ beside a copy of the deck.
"""

import argparse
import shutil
import sys
import time
from pathlib import Path

from . import corners, ngspice


def run_bench(deck, corner="tt", folder=None, wire_scale=1.0, **overrides):
    deck = Path(deck)
    folder = Path(folder or corners.ROOT / "build" / "bench" / deck.stem / corner)
    if folder.exists():
        shutil.rmtree(folder)
    ngspice.prepare(folder)
    (folder / "header.spice").write_text(corners.header_text(corner, wire_scale=wire_scale, **overrides))
    (folder / "cells.spice").write_text(corners.cells_text())
    shutil.copy(deck, folder / deck.name)
    start = time.time()
    log = ngspice.run(folder / deck.name, folder)
    return ngspice.measures(log), time.time() - start, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--wire-scale", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        values, seconds, folder = run_bench(args.deck, args.corner, wire_scale=args.wire_scale)
    except (ngspice.SimulationError, FileNotFoundError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"# {args.deck} at {args.corner}: {seconds:.1f} s, log in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
