"""The loop filter's fit for the behavioural model: per-side R1, C1 and C2 from the real filter's admittance."""

import math
import re

import numpy as np

from rungyro import measure

from .corner import CornerError

FILTER_SPREAD = ((0.85, 0.85), (0.85, 1.15), (1.15, 0.85), (1.15, 1.15))


def side_values(y_low, y_high, f_low, f_high):
    """R1, C1 and C2 of one side of the filter's half-circuit from its admittance at a low and a high frequency.

    Well above the zero the side is 1/R1 in parallel with C2; well below
    it, C1 + C2.
    """
    for y in (y_low, y_high):
        if not np.isfinite(y) or y == 0:
            raise measure.MeasureError(f"filter admittance {y!r} is not usable")
    c_total = y_low.imag / (2 * math.pi * f_low)
    c2 = y_high.imag / (2 * math.pi * f_high)
    r1 = 1 / y_high.real if y_high.real > 0 else float("nan")
    c1 = c_total - c2
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise measure.MeasureError(f"filter side does not read as R1, C1, C2 (R1 {r1:g}, C1 {c1:g}, C2 {c2:g})")
    return {"r1": r1, "c1": c1, "c2": c2}


def bypass_ohms(y_high, r1):
    """Resistance of the hold bypass across R1, from the side's admittance at a high frequency with hold high."""
    g = y_high.real - 1 / r1
    if not (np.isfinite(g) and g > 0):
        raise measure.MeasureError(f"hold adds no conductance across R1 ({y_high.real:g} S against 1/R1 {1 / r1:g} S)")
    return 1 / g


def common_capacitance(y_same, f):
    """Capacitance of one side to ground (F) from the admittance of both sides driven together."""
    c = y_same.imag / (2 * math.pi * f) / 2 if np.isfinite(y_same) else float("nan")
    if not c > 0:
        raise measure.MeasureError(f"the filter's common mode reads {c:g} F a side")
    return c


FILTER_SIDES_AGREE = 0.01


def loop_filter(corner, spread=FILTER_SPREAD, f_low=1e3, f_high=1e10):
    """Per-side R1, C1, C2 of the real filter's differential half-circuit at the corner and at every point of the R and C spread.

    The capacitors of the filter float between its sides. For a differential
    signal a floating C is 2C from each side to a virtual ground, so the
    two sides are driven in opposite phase and each source reads its side's
    half-circuit. The model and loop.py keep their per-side form and see the
    same differential loop. Only their common mode differs: it rests on
    C1 + C2 of a half (8.1 pF at tt) where the real filter has 0.1 pF.
    A second copy with hold high gives the bypass across R1 at the corner,
    and a third with both sides on one source the common-mode capacitance
    of a side (cm_cap), which the model's phase step carries apart.
    Returns {"corner": {...}, "cases": [...]}.
    """
    # imported here, since blocks imports this module
    from .blocks import PUMP_CM_SHARE

    points = [(corner.res_scale, corner.cap_scale)] + list(spread)
    runs = []
    for res, cap in points:
        runs.append(f"alterparam res_scale={res:g}\nalterparam cap_scale={cap:g}\nreset\n")
        for f in (f_low, f_high):
            runs.append(f"ac lin 1 {f:g} {f:g}\nlet yp = -i(vdrive_p)\nlet yn = i(vdrive_n)\n"
                        "let hp = -i(vheld_p)\nlet hn = i(vheld_n)\nlet ys = -i(vsame)\n"
                        "print real(yp) imag(yp) real(yn) imag(yn) real(hp) imag(hp) real(hn) imag(hn) "
                        "real(ys) imag(ys)\n")
    cm = PUMP_CM_SHARE * corner.vdd
    text = f"""* loop filter admittance of each half, sides in opposite phase, hold low and high
{corner.includes()}
vdrive_p outp 0 dc {cm:.4f} ac 1 0
vdrive_n outn 0 dc {cm:.4f} ac 1 180
vheld_p heldp 0 dc {cm:.4f} ac 1 0
vheld_n heldn 0 dc {cm:.4f} ac 1 180
vsame same 0 dc {cm:.4f} ac 1 0
vsupply vdd 0 {corner.vdd:g}
xfilter outp outn 0 vdd 0 filter
xheld heldp heldn vdd vdd 0 filter
xsame same same 0 vdd 0 filter
.control
set numdgt=12
{''.join(runs)}.endc
.end
"""
    log = corner.run("filter", text, 0, "filter")
    numbers = re.findall(r"^(real|imag)\((y[pns]|h[pn])\)\s*=\s*([-+\d.eE]+)", log, re.MULTILINE)
    if len(numbers) != 20 * len(points):
        raise CornerError(f"the filter run printed {len(numbers)} values, not {20 * len(points)}")
    values = [complex(float(numbers[k][2]), float(numbers[k + 1][2])) for k in range(0, len(numbers), 2)]
    found = []
    for k, (res, cap) in enumerate(points):
        yp_low, yn_low, hp_low, hn_low, ys_low, yp_high, yn_high, hp_high, hn_high, _ = values[10 * k:10 * k + 10]
        case = {"label": f"R x{res:g}, C x{cap:g}", "res_scale": res, "cap_scale": cap,
                "plus": side_values(yp_low, yp_high, f_low, f_high),
                "minus": side_values(yn_low, yn_high, f_low, f_high)}
        for name in ("r1", "c1", "c2"):
            plus, minus = case["plus"][name], case["minus"][name]
            if abs(plus - minus) > FILTER_SIDES_AGREE * max(plus, minus):
                raise measure.MeasureError(f"the filter's halves differ in {name} ({plus:g} against {minus:g})")
        if k == 0:
            case["bypass_plus"] = bypass_ohms(hp_high, case["plus"]["r1"])
            case["bypass_minus"] = bypass_ohms(hn_high, case["minus"]["r1"])
            case["cm_cap"] = common_capacitance(ys_low, f_low)
        found.append(case)
    return {"corner": found[0], "cases": found[1:]}
