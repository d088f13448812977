#!/usr/bin/env python3
"""Tuning curves of every band from the figures a vco bench run printed.

    signoff sim signoff/rungyro.toml vco --corner tt --out build/signoff/vco_tt
    python3 benches/tuning_plot.py build/signoff/vco_tt/spec/vco/tt/command.log doc/plots/tuning_tt.png tt
"""

import re
import sys
from pathlib import Path

CONTROL = (-0.12, 0.0, 0.12)
NAMES = ("lo", "centre", "hi")


def read_bands(text):
    """Band number to its frequencies (GHz) at the three control points."""
    values = dict(re.findall(r"\b(f_(?:lo|centre|hi)_b\d+_ghz)\s*=\s*([-+\d.eE]+)", text))
    bands = {}
    for band in range(16):
        names = [f"f_{end}_b{band}_ghz" for end in NAMES]
        if all(n in values for n in names):
            bands[band] = [float(values[n]) for n in names]
    if not bands:
        raise ValueError("no band's tuning figures in the bench output")
    return bands


def main(source, target, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    bands = read_bands(Path(source).read_text())
    fig, ax = plt.subplots(figsize=(5.6, 4.2))
    for band, freqs in sorted(bands.items()):
        ax.plot([1e3 * v for v in CONTROL], freqs, "o-", ms=2.5, lw=1, label=f"{band}")
    ax.axhspan(3.9, 6.2, color="0.9", zorder=0)
    ax.set_xlabel("vcp - vcn (mV)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"VCO bands at {corner}, calibrated trim ({len(bands)} of 16 measured)", fontsize=9)
    ax.legend(fontsize=5, ncol=4, title="band", title_fontsize=6)
    fig.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(target, dpi=72)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: tuning_plot.py BENCH_OUTPUT PNG CORNER")
    sys.exit(main(*sys.argv[1:4]))
