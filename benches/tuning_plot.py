#!/usr/bin/env python3
"""Tuning curves of every band from the printed figures of a vco bench run.

    python3 benches/vco_bench.py --corner tt > build/vco_tt.txt
    python3 benches/tuning_plot.py build/vco_tt.txt doc/plots/tuning_tt.png
"""

import re
import sys
from pathlib import Path

CONTROL = (-0.12, 0.0, 0.12)


def read_bands(text):
    values = dict(re.findall(r"^(f_(?:lo|centre|hi)_b\d+_ghz) = ([-+\d.eE]+)$", text, re.MULTILINE))
    bands = {}
    for band in range(16):
        names = [f"f_{end}_b{band}_ghz" for end in ("lo", "centre", "hi")]
        if all(n in values for n in names):
            bands[band] = [float(values[n]) for n in names]
    if not bands:
        raise ValueError("no band's tuning figures in the bench output")
    return bands


def main(source, target, title="VCO tuning at tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    bands = read_bands(Path(source).read_text())
    fig, ax = plt.subplots(figsize=(6.4, 4.8))
    for band, freqs in sorted(bands.items()):
        ax.plot([1e3 * v for v in CONTROL], freqs, "o-", ms=3, label=f"band {band}")
    ax.axhspan(3.9, 6.2, color="0.9", zorder=0)
    ax.set_xlabel("vcp - vcn (mV)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"{title} (bands measured: {len(bands)} of 16)")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(target, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
