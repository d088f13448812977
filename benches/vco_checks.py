"""Small-signal and transient runs of one band."""

import math

import numpy as np

from rungyro import ngspice
from rungyro.measure import MeasureError
from rungyro.vco_figures import FigureError

from vco_modes import Q_MAX, SLOW_HZ, main_mode, other_growth, q_stop_estimate, tank_modes
from vco_session import (CM_BELOW, CONFIRM_SKIP, CONFIRM_SPAN, CONTROL, DECAY_SHARE, DIVIDER_QUIET, ENABLE_AT,
                         HOLD, MARGIN, MAX_STEP, OFFSET_LIMIT, OP_FALLBACKS, OP_RESTORE, POWER_UP_EN, POWER_UP_RUN,
                         PULSE, Q31_MAX, Q31_RUN, SETTLE_CHUNK, SETTLE_MAX, SETTLE_SPREAD, START_LIMIT,
                         START_TAIL, TAIL_DEVICE, TAIL_GATE, WINDOW, BenchError, Run, initial_lines, step_for,
                         window_for)
from vco_waves import (ENVELOPE_WINDOW, cm_extreme, envelope, first_time, growth_rate, last_edge, spread, tone,
                       window_mean)


def load_point(bench):
    """The loads' own modes: poles of the tank impedance with en low."""
    with Run(bench, "en_low", 0, enable=False) as run:
        freq, z = run.impedance("en_low")
        return [p for p, _ in tank_modes(freq, z, resonance=False)]


def rest_point(run, band):
    """The .op of a band with en low, kept as the initial conditions of its transients.

    Transients start from these .ic lines without uic, so ngspice solves
    only the devices' internal nodes around them. With uic those nodes
    start at 0 V, and the kick through the 8600-fin capacitors threw the
    tank above 1 V and stopped some runs on a too-small time step.
    """
    run.set_enable(False)
    run.op()
    path = run.folder / f"rest_b{band}.txt"
    run.session.command(f"print all > {path}")
    run.bench.nodesets[band] = initial_lines(path.read_text(), run.bench.supply)
    run.set_enable(True)


def fallbacks_from(first):
    """OP_FALLBACKS in the order to try them, starting with `first`."""
    if first not in OP_FALLBACKS:
        raise BenchError(f"{first!r} is not an .op fallback")
    return (first,) + tuple(option for option in OP_FALLBACKS if option != first)


def small_signal_band(bench, band, load_poles=(), run=None, guess=None):
    """Modes, q_stop, common-mode damping, d margin and headroom of one band.

    Fits at q = 31 and q = 15 give the estimate; fits at q_stop and q_stop + 1
    confirm it, and the code is moved while the confirmation disagrees. A
    code with no resonance above SLOW_HZ left is overdamped and so stable.
    With a `guess` of q_stop the search alone runs, from that code: no en-low
    or balanced .op, no common-mode fit and no headroom.
    """
    own = run is None
    run = run or Run(bench, f"ss_b{band}", band)
    result = {"band": band}
    try:
        run.set_band(band)
        if guess is None:
            rest_point(run, band)
        sigma, freq, other, slow = {}, {}, {}, {}

        def fit(q, option=None):
            run.set_trim(q)
            f, z = run.impedance(f"b{band}_q{q}", option=option)
            try:
                modes = tank_modes(f, z)
                main = main_mode(modes)
                sigma[q], freq[q] = main.real / (2 * math.pi), main.imag / (2 * math.pi)
            except FigureError:
                modes, main = tank_modes(f, z, resonance=False), None
                sigma[q] = None
            other[q] = other_growth(modes, main, load_poles)
            slow[q] = other_growth(modes, main, load_poles, below=SLOW_HZ)
            return main

        if guess is not None:
            walk = edge_walk(fit, sigma, guess)
            if walk is None:
                fit(Q_MAX)
                fit(15)
                walk = edge_walk(fit, sigma, q_stop_estimate({q: v for q, v in sigma.items() if v is not None}))
            if walk is None:
                raise BenchError(f"q_stop did not settle ({sorted(sigma.items())})")
            if walk not in freq:
                raise BenchError(f"no resonance at q_stop = {walk}")
            result.update(q_stop=walk, sigma={q: v for q, v in sigma.items() if v is not None}, freq=freq)
            return result

        # the balanced .op at q = 31: at -40 C some paths land on an offset solution
        run.set_trim(Q_MAX)
        balanced = None
        for option in OP_FALLBACKS:
            try:
                run.op(option)
            except ngspice.SimulationError:
                continue
            result["cm_q31"], result["vd_q31"] = run.tank_point()
            if abs(result["vd_q31"]) <= OFFSET_LIMIT:
                balanced = option
                break
        if balanced is None:
            raise BenchError(f"no balanced .op at q = 31 (tank {result.get('vd_q31', float('nan')) * 1e3:+.1f} mV "
                             "off balance)")
        result["d_margin"], result["gain_ratio"] = run.half_circuit()
        if fit(Q_MAX, balanced) is None:
            raise BenchError("no resonance at q = 31")
        for q in (15, 23, 27):
            if fit(q) is not None:
                break
        q_stop = edge_walk(fit, sigma, q_stop_estimate({q: v for q, v in sigma.items() if v is not None}))
        if q_stop is None:
            raise BenchError(f"q_stop did not settle ({sorted(sigma.items())})")
        result.update(q_stop=q_stop, sigma={q: v for q, v in sigma.items() if v is not None}, freq=freq,
                      slow_growth=max((v for v in slow.values() if v is not None), default=None),
                      other_growth=max((v for v in other.values() if v is not None), default=None))
        if q_stop not in freq:
            raise BenchError(f"no resonance at q_stop = {q_stop}")

        run.set_trim(0)
        cm_modes = run.modes(f"cm_b{band}", common=True)
        main_cm = complex(sigma[q_stop] * 2 * math.pi, freq[q_stop] * 2 * math.pi)
        damped = [-p.real / abs(p) for p, _ in cm_modes
                  if 0 < p.imag < 2 * math.pi * CM_BELOW and abs(p - main_cm) > 0.1 * abs(main_cm)]
        result["cm_damping"] = min(damped) if damped else 1.0
        run.alter("iac_n", "alter iac_n acphase = 0")

        if not 0 <= q_stop <= Q_MAX - MARGIN:
            raise BenchError(f"q_stop = {q_stop} leaves no calibrated code")
        # the calibrated code's .op, on the option that balanced q = 31 first: at
        # -40 C a single option can fail in one band where the others converge
        run.set_trim(q_stop + MARGIN)
        for k, option in enumerate(fallbacks_from(balanced)):
            try:
                run.op(option)
            except ngspice.SimulationError:
                if k == len(OP_FALLBACKS) - 1:
                    raise
                run.session.command(f"option {OP_RESTORE}")
                continue
            result["cm_cal"], result["vd_cal"] = run.tank_point()
            if abs(result["vd_cal"]) <= OFFSET_LIMIT:
                break
        else:
            raise BenchError(f"no balanced .op at q = {q_stop + MARGIN} (tank {result['vd_cal'] * 1e3:+.1f} mV "
                             "off balance)")
        result["headroom"], result["vdsat"] = run.headroom()
    except (BenchError, FigureError, MeasureError, ngspice.SimulationError, OSError, ValueError) as exc:
        result["error"] = f"small signal: {exc}"
    finally:
        if own:
            run.close()
    return result


def edge_walk(fit, sigma, q_stop, steps=6):
    """Move q_stop a code at a time until the main pair decays there and grows one code up.

    `fit(q)` fills sigma[q] with the growth rate at code q (None with no
    resonance left, which counts as decaying). Returns None when the edge
    is not found within `steps` moves.
    """
    for _ in range(steps):
        for q in (q_stop, q_stop + 1):
            if 0 <= q <= Q_MAX and q not in sigma:
                fit(q)
        below, above = sigma.get(q_stop), sigma.get(q_stop + 1)
        if q_stop >= 0 and below is not None and below > 0:
            q_stop -= 1
        elif q_stop + 1 <= Q_MAX and (above is None or above <= 0):
            q_stop += 1
        else:
            return q_stop
    return None


def vtoi_band(bench, band):
    """Relative tail current per volt of vcp - vcn, its -3 dB frequency and phase at 150 MHz."""
    result = {"band": band}
    try:
        with Run(bench, f"vtoi_b{band}", band, q=0) as run:
            run.alter("iac_p", "alter iac_p acmag = 0")
            run.alter("iac_n", "alter iac_n acmag = 0")
            run.alter("vtoi_p", "alter vctl_p acmag = 0.5")
            run.alter("vtoi_n", "alter vctl_n acmag = 0.5")
            run.alter("vtoi_phase", "alter vctl_n acphase = 180")
            run.op()
            tail = run.values({"gm": f"@n.xvco.{TAIL_DEVICE}[gm]", "ids": f"@n.xvco.{TAIL_DEVICE}[ids]"})
            run.analyse("ac dec 50 1e6 1e11")
            path = run.folder / "vtoi.txt"
            run.session.command(f"wrdata {path} v(xvco.{TAIL_GATE})")
            data = np.loadtxt(path, skiprows=1, ndmin=2)
            gain = (data[:, 1] + 1j * data[:, 2]) * abs(tail["gm"] / tail["ids"])
            result.update(vtoi_pole(data[:, 0], gain))
    except (BenchError, FigureError, ngspice.SimulationError, OSError, ValueError) as exc:
        result["error"] = f"V-to-I: {exc}"
    return result


def vtoi_pole(freq, gain, at=150e6):
    """Low-frequency gain, -3 dB frequency and phase (degrees) at `at` of a low-pass response."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.shape != gain.shape or not np.all(np.isfinite(gain)):
        raise FigureError("the V-to-I response is empty or not finite")
    dc = abs(gain[0])
    if dc <= 0:
        raise FigureError("the V-to-I response has no gain")
    below = np.nonzero(np.abs(gain) < dc / math.sqrt(2))[0]
    if below.size == 0:
        raise FigureError("the V-to-I response does not fall by 3 dB within the sweep")
    k = below[0]
    corner = float(np.interp(dc / math.sqrt(2), [abs(gain[k]), abs(gain[k - 1])], [freq[k], freq[k - 1]]))
    phase = np.unwrap(np.angle(gain))
    phase_at = float(np.degrees(np.interp(at, freq, phase - phase[0])))
    return {"gain_per_v": dc, "pole_hz": corner, "phase_deg": phase_at}


def band_transient(bench, band, q_stop, f_guess, saturation, tag="tr"):
    """Calibrated figures of one band.

    en rises at q = 31, which also shows that the tank does not latch there;
    the code then drops to q_stop + margin and the amplitude settles; the
    control is then held at each point of CONTROL.
    """
    result = {"band": band, "f": {}, "amp": {}}
    q_cal = q_stop + MARGIN
    if not 0 <= q_cal <= Q_MAX:
        result["error"] = f"calibrated code {q_cal} is out of range"
        return result
    hold = window_for(0.8 * f_guess) + (HOLD - WINDOW)
    length = ENABLE_AT + Q31_MAX + SETTLE_MAX + 5 * hold
    try:
        with Run(bench, f"{tag}_b{band}", band, q=Q_MAX, enable=False, transient=True, length=length) as run:
            run.step = result["step"] = step_for(f_guess)
            try:
                run.advance(ENABLE_AT)
                run.set_enable(True)
                run.advance(ENABLE_AT + Q31_RUN)
                window = window_for(0.6 * f_guess)
                while True:
                    run.advance(run.now + SETTLE_CHUNK)
                    t, vd, cm, _ = run.wave()
                    if spread(t, vd, run.now - SETTLE_CHUNK, run.now) <= SETTLE_SPREAD:
                        break
                    if run.now - ENABLE_AT >= Q31_MAX:
                        raise BenchError(f"no steady oscillation at q = 31 within {Q31_MAX * 1e9:g} ns")
                f31, amp31 = tone(t, vd, run.now - window, run.now)
                result.update(f_q31=f31, amp_q31=amp31)
                run.set_trim(q_cal)
                begin = run.now
                while True:
                    run.advance(run.now + SETTLE_CHUNK)
                    t, vd, cm, _ = run.wave()
                    if spread(t, vd, run.now - SETTLE_CHUNK, run.now) <= SETTLE_SPREAD:
                        break
                    if run.now - begin >= SETTLE_MAX:
                        raise BenchError(f"the amplitude did not settle within {SETTLE_MAX * 1e9:g} ns "
                                         f"at q = {q_cal}")
                result["settle_ns"] = (run.now - begin) * 1e9
                result["cm_range"] = (cm_extreme(t, cm, ENABLE_AT + 5e-9, run.now, min),
                                      cm_extreme(t, cm, ENABLE_AT + 5e-9, run.now, max))
                for vdiff in CONTROL:
                    run.set_control(vdiff)
                    run.advance(run.now + hold)
                    t, vd, cm, _ = run.wave()
                    window = window_for(result["f"].get(0.0, f_guess) * 0.85)
                    f, amp = tone(t, vd, run.now - window, run.now)
                    result["f"][vdiff], result["amp"][vdiff] = f, amp
                    if vdiff == 0.0:
                        result["swing"] = run.swing(run.now - window, run.now, saturation)
                result["q"] = q_cal
            except (BenchError, ValueError) as exc:
                result["error"] = f"transient at q = {run.q}, {run.now * 1e9:.1f} ns: {exc}"
    except (ngspice.SimulationError, OSError) as exc:
        result["error"] = f"transient: {exc}"
    return result


def restart(run, level):
    """en low for PULSE, then ns from its rise until the swing is back to 90 % of level."""
    run.set_enable(False)
    run.advance(run.now + PULSE)
    run.set_enable(True)
    begin = run.now
    while run.now - begin < START_LIMIT:
        run.advance(run.now + 2 * SETTLE_CHUNK)
        t, vd, _, _ = run.wave()
        reached = first_time(t, vd, begin, 0.9 * level)
        if reached is not None:
            return (reached - begin) * 1e9
    return None

def start_check(bench, band, q_stop, f_guess):
    """Start, restarts and decay of one band in one session.

    en rises at q_stop + 3 and the tank runs START_LIMIT; an en pulse of
    PULSE restarts it from its oscillation; the code then drops to
    q_stop - 1 until the tank has decayed, and the divider's last edge gives
    its sensitivity; back at q_stop + 3 a second pulse restarts it from rest.
    """
    result = {"band": band}
    q_cal = q_stop + MARGIN
    length = ENABLE_AT + 4 * START_LIMIT + 2 * PULSE + 8 * SETTLE_CHUNK
    try:
        with Run(bench, f"start_b{band}", band, q=q_cal, enable=False, transient=True, length=length) as run:
            run.step = step_for(f_guess)
            try:
                run.advance(ENABLE_AT)
                run.set_enable(True)
                run.advance(ENABLE_AT + START_LIMIT)
                t, vd, _, _ = run.wave()
                result["start_spread_pct"] = 100 * spread(t, vd, run.now - START_TAIL, run.now)
                _, settled = envelope(t, vd, ENVELOPE_WINDOW, run.now - START_TAIL, run.now)
                level = float(np.mean(settled))
                result["amp_start"] = level
                reached = first_time(t, vd, ENABLE_AT, 0.9 * level)
                result["start_ns"] = None if reached is None else (reached - ENABLE_AT) * 1e9
                result["restart_running_ns"] = restart(run, level)
                if q_stop < 1:
                    raise BenchError("no code below q_stop")
                run.set_trim(q_stop - 1)
                begin = run.now
                decayed = None
                while decayed is None and run.now - begin < START_LIMIT:
                    run.advance(run.now + 2 * SETTLE_CHUNK)
                    t, vd, _, dd = run.wave()
                    decayed = first_time(t, vd, begin, DECAY_SHARE * level, above=False)
                result["decay_ns"] = None if decayed is None else (decayed - begin) * 1e9
                if decayed is not None:
                    run.advance(run.now + 2 * SETTLE_CHUNK)
                    t, vd, _, dd = run.wave()
                    last = last_edge(t, dd, begin)
                    result["divider_quiet_ns"] = (run.now - last) * 1e9
                    centres, values = envelope(t, vd, ENVELOPE_WINDOW, begin,
                                               begin + ENVELOPE_WINDOW * math.floor((run.now - begin)
                                                                                    / ENVELOPE_WINDOW))
                    result["divider_stop_mvpp"] = 1e3 * float(np.interp(last, centres, values))

                    # how long the divider follows the decaying tank, up to START_LIMIT
                    while run.now - last < DIVIDER_QUIET and run.now - begin < START_LIMIT:
                        run.advance(run.now + SETTLE_CHUNK)
                        t, _, _, dd = run.wave()
                        last = last_edge(t, dd, begin)
                    if run.now - last >= DIVIDER_QUIET:
                        result["divider_stop_ns"] = (last - begin) * 1e9
                run.set_trim(q_cal)
                result["restart_rest_ns"] = restart(run, level)
            except (BenchError, ValueError) as exc:
                result["error"] = f"start check at q = {run.q}, {run.now * 1e9:.1f} ns: {exc}"
    except (ngspice.SimulationError, OSError) as exc:
        result["error"] = f"start check: {exc}"
    return result


def confirm_check(bench, band, q_stop, f_guess):
    """Envelope growth rate at q_stop + 1 and at q_stop, each from a fresh start by en.

    A code whose sign disagrees with the small signal is followed by the
    next code out, so the transient q_stop is found within two codes.
    """
    result = {"band": band, "rates": {}}
    length = ENABLE_AT + 3 * (PULSE + CONFIRM_SKIP + CONFIRM_SPAN)
    try:
        with Run(bench, f"confirm_b{band}", band, q=min(Q_MAX, q_stop + 1), enable=False, transient=True,
                 length=length) as run:
            run.step = step_for(f_guess)
            try:
                def rate(q, first=False):
                    run.set_trim(q)
                    if first:
                        run.advance(ENABLE_AT)
                    else:
                        run.set_enable(False)
                        run.advance(run.now + PULSE)
                    run.set_enable(True)
                    begin = run.now
                    run.advance(begin + CONFIRM_SKIP + CONFIRM_SPAN)
                    t, vd, _, _ = run.wave()
                    value = growth_rate(t, vd, begin + CONFIRM_SKIP, run.now)
                    result["rates"][q] = value
                    return value

                up = rate(q_stop + 1, first=True) if q_stop + 1 <= Q_MAX else None
                down = rate(q_stop) if q_stop >= 0 else None
                if up is not None and up <= 0:
                    found = q_stop + 2 if q_stop + 2 > Q_MAX else (q_stop + 1 if rate(q_stop + 2) > 0 else q_stop + 2)
                elif down is not None and down > 0:
                    found = q_stop - 2 if q_stop < 1 else (q_stop - 1 if rate(q_stop - 1) <= 0 else q_stop - 2)
                else:
                    found = q_stop
                result["q_stop_tran"] = found
            except (BenchError, ValueError) as exc:
                result["error"] = f"confirm at q = {run.q}, {run.now * 1e9:.1f} ns: {exc}"
    except (ngspice.SimulationError, OSError) as exc:
        result["error"] = f"confirm: {exc}"
    return result


def power_up_check(bench, band, op_point):
    """Supply ramp with en low, en rising at POWER_UP_EN at q = 0: the tank must land on its .op point."""
    result = {"band": band}
    try:
        with Run(bench, f"powerup_b{band}", band, q=0, enable=False, transient=True,
                 length=POWER_UP_EN + POWER_UP_RUN, ramp=True) as run:
            run.step = MAX_STEP
            run.advance(POWER_UP_EN)
            run.set_enable(True)
            run.advance(POWER_UP_EN + POWER_UP_RUN)
            t, vd, cm, _ = run.wave()
            result["cm"] = window_mean(t, cm, run.now - 1e-9, run.now)
            result["vd"] = window_mean(t, vd, run.now - 1e-9, run.now)
            result["cm_after_5ns"] = window_mean(t, cm, POWER_UP_EN + 5e-9, POWER_UP_EN + 5.5e-9)
    except (BenchError, ValueError, ngspice.SimulationError, OSError) as exc:
        result["error"] = f"power-up: {exc}"
    return result


def low_state_check(bench, band):
    """.op from the low state (tank near 0 V, inner nodes at vdd, comp nodes at 0) at q = 0."""
    result = {"band": band}
    low = (f".nodeset v(outp)=0.05 v(outn)=0.05 v(xvco.inner_p)={bench.vdd - 0.02:g} "
           f"v(xvco.inner_n)={bench.vdd - 0.02:g} v(xvco.comp_p)=0.02 v(xvco.comp_n)=0.02 "
           f"v(xvco.tail)=0.01 v(xvco.ptail)={bench.vdd - 0.02:g}")
    try:
        with Run(bench, f"low_b{band}", band, q=0, transient=True, length=1e-9, nodesets=low) as run:
            run.session.command("option noopiter")
            run.op()
            result["cm"], result["vd"] = run.tank_point()
    except (BenchError, ValueError, ngspice.SimulationError, OSError) as exc:
        result["error"] = f"low-state .op: {exc}"
    return result
