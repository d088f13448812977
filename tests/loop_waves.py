import numpy as np

VDD = 0.7
TREF = 4e-9
FIRST = 10e-9


def pulses(t, edges, width, rise=20e-12):
    """Rail-to-rail pulses of `width` whose rising edges cross vdd/2 at `edges`."""
    index = np.searchsorted(edges, t + rise, side="right") - 1
    v = np.zeros_like(t)
    have = index >= 0
    dt = t[have] - edges[index[have]]
    up = np.clip(dt / rise + 0.5, 0, 1)
    down = np.clip((width - dt) / rise + 0.5, 0, 1)
    v[have] = VDD * np.minimum(up, down)
    return v


def loop_run(errors, f_vco=5e9, control_move=-2e-3):
    """Waveforms of a loop whose fb edge sits errors[k] from the k-th reference edge.

    The control (vcp - vcn) moves by control_move over the first ten cycles.
    """
    cycles = len(errors)
    t = np.arange(0, FIRST + (cycles + 0.5) * TREF, 2.5e-12)
    ref = FIRST + np.arange(cycles + 1) * TREF
    fb = ref[:cycles] + np.asarray(errors)
    phase = 2 * np.pi * f_vco * t
    data = {
        "time": t,
        "v(ref)": pulses(t, ref, TREF / 2),
        "v(xtop.fb)": pulses(t, np.concatenate([FIRST - 2 * TREF + np.array([0.0, TREF]), fb]), 0.8e-9),
        "v(xtop.vco_p)": 0.42 + 0.05 * np.sin(phase),
        "v(xtop.vco_n)": 0.42 - 0.05 * np.sin(phase),
        "v(clk_out)": VDD * (np.sin(phase) > 0),
        "i(vsup)": np.full_like(t, -2e-3),
        "v(xtop.up)": pulses(t, ref, 60e-12),
        "v(xtop.dn)": pulses(t, fb, 60e-12),
    }
    control = control_move * np.clip((t - FIRST) / (10 * TREF), 0, 1)
    data["v(xtop.vcp)"] = 0.45 + control / 2
    data["v(xtop.vcn)"] = 0.45 - control / 2
    return data

