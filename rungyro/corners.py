"""Corner headers for the project's own ngspice runs.

The text matches what signoff writes as $SIGNOFF_HEADER, so a deck behaves
the same in a block bench and under signoff.
"""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": dict(process="tt", vdd=0.70, temp=25, res_scale=1.0, cap_scale=1.0),
    "ss": dict(process="ss", vdd=0.665, temp=125, res_scale=1.15, cap_scale=1.15),
    "ff": dict(process="ff", vdd=0.735, temp=-40, res_scale=0.85, cap_scale=0.85),
}

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def header_text(corner, wire_scale=1.0, vt_sigma_fin1=0.020, **overrides):
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}")
    c = dict(CORNERS[corner], **overrides)
    models = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[c["process"]]
    if not models.is_file():
        raise FileNotFoundError(models)
    return "\n".join([
        f"* {corner}",
        f".include {models}",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param res_scale={c['res_scale']}",
        f".param cap_scale={c['cap_scale']}",
        f".param wire_scale={wire_scale}",
        f".param vt_sigma_fin1={vt_sigma_fin1}",
        "",
    ])


TOP = "rungyro"


def leaf_cells():
    return sorted(p.stem for p in (ROOT / "circuits").glob("*.sp") if p.stem != TOP)


def cells_text(cells=None):
    """.include lines for the leaf blocks (every leaf in circuits/ by default)."""
    files = [ROOT / "circuits" / f"{c}.sp" for c in (leaf_cells() if cells is None else cells)]
    return "* cells\n" + "".join(f'.include "{f}"\n' for f in files)
