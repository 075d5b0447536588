#!/usr/bin/env python3
"""Waveform figures of the rail benches."""
import argparse
import math
import os
import sys

import numpy as np

F_CARRIER = 13.56e6
V_TARGET = 3.3
WIN_LO, WIN_HI = 2.97, 3.465  # power-good window (-10 %, +5 %)
C_OUT = 100e-9


class PostError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# reading

def load(path):
    """{name: array} from a wrdata file with a header of vector names and a single scale."""
    if not os.path.isfile(path):
        raise PostError(f"no waveform file {path}")
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise PostError(f"{path}: empty file")
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise PostError(f"{path}:{n}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise PostError(f"{path}:{n}: unparsed row: {line.strip()[:80]}") from None
    if len(rows) < 2:
        raise PostError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: a value is not finite")
    names = [h.lower() for h in header]
    out = {name: data[:, i] for i, name in enumerate(names)}
    if "time" not in out:
        raise PostError(f"{path}: no time column")
    if np.any(np.diff(out["time"]) < 0):
        raise PostError(f"{path}: time runs backwards")
    return out


def column(wave, name):
    key = name.lower()
    if key not in wave:
        raise PostError(f"waveform has no column {name} (has {', '.join(sorted(wave))})")
    return wave[key]


# ---------------------------------------------------------------------------------------------
# measurements

def cycle_average(t, v, period=1.0 / F_CARRIER, dt=None):
    """Moving average over one period, on a uniform grid (period/8 by default): (tu, vavg).

    The first period of the record has no full window and is dropped."""
    if t[-1] - t[0] <= period:
        raise PostError("record shorter than one averaging period")
    dt = dt or period / 8
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    tu = np.arange(t[0] + period, t[-1], dt)
    avg = (np.interp(tu, t, cum) - np.interp(tu - period, t, cum)) / period
    return tu, avg


def time_mean(t, v):
    """Mean of v over the span of t, weighted by time (the simulator's steps are not uniform:
    they crowd at the carrier's edges, where the junctions' capacitive currents peak)."""
    if len(t) < 2 or t[-1] <= t[0]:
        raise PostError("no time span to average over")
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def window(t, v, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if not np.any(sel):
        raise PostError(f"no samples between {t0:g} and {t1:g} s")
    return t[sel], v[sel]


class Bound(float):
    """A figure that the record could only bound from below: the event (settling, entry) did not
    happen before the record ended, and the value is the record's span after t0. It fails any
    row that the event would have had to meet within the record; `emit` says so on its own line."""


def settle_time(t, v, t0, band, final):
    """Time from t0 to the last sample outside final +- band (0 if never outside); a Bound of the
    record's span after t0 if the last sample is still outside."""
    tw, vw = window(t, v, t0, t[-1])
    out = np.abs(vw - final) > band
    if not np.any(out):
        return 0.0
    last = np.nonzero(out)[0][-1]
    if last == len(tw) - 1:
        return Bound(tw[-1] - t0)
    return tw[last + 1] - t0


def lobes(t, v, t0, band, final):
    """Excursions outside final +- band after t0: [(sign, peak deviation, index where it ends)] in
    time order, the index counted in the samples from t0 on."""
    _, vw = window(t, v, t0, t[-1])
    dev = vw - final
    res, cur_sign, cur_peak = [], 0, 0.0
    for k, d in enumerate(dev):
        s = 1 if d > band else -1 if d < -band else 0
        if s != cur_sign:
            if cur_sign:
                res.append((cur_sign, cur_peak, k))
            cur_sign, cur_peak = s, 0.0
        if s:
            cur_peak = max(cur_peak, abs(d))
    if cur_sign:
        res.append((cur_sign, cur_peak, len(dev)))
    return res


def load_edge(t, iset, t0, delay=0.5e-6):
    """(before, after): the load setting's mean over the 1 us before t0 and over the 1 us from
    t0 + delay. A change of 1 % of the larger level or less is no step, and an error."""
    _, ib = window(t, iset, t0 - 1e-6, t0)
    _, ia = window(t, iset, t0 + delay, t0 + delay + 1e-6)
    before, after = float(np.mean(ib)), float(np.mean(ia))
    if abs(after - before) <= 0.01 * max(abs(before), abs(after)):
        raise PostError(f"no load step at {t0:g} s (load setting {before:g} -> {after:g})")
    return before, after


def step_figures(t, v, t0, t_end, band, sign, span=8e-6):
    """settle (s), overshoot (the largest swing past the final value over the first deviation),
    overshoots (the count of later lobes outside the band) and the final value, for one load step
    at t0.

    sign is the side the output first moves to (-1 when the load rises). The final value is the
    mean of the last `span` before t_end. Where that mean differs from the mean of the span before
    it by more than a tenth of the band, the output is still moving at t_end: the final value is
    not known, and the settling is a Bound of the window's length. The first deviation is the
    first lobe outside the band on that side; a lobe before it on the other side is the level
    held before the step, not a response. The overshoot counts every sample from the output's
    first crossing of its final value after the first deviation, in the band or not, and every
    later lobe outside the band, on either side."""
    if t_end - t0 < 3 * span:
        raise PostError(f"window {t0:g} to {t_end:g} s is shorter than three final spans of {span:g} s")
    tw, vw = window(t, v, t0, t_end)
    final = time_mean(*window(tw, vw, t_end - span, t_end))
    before = time_mean(*window(tw, vw, t_end - 2 * span, t_end - span))
    ls = lobes(tw, vw, t0, band, final)
    first = next((k for k, lobe in enumerate(ls) if lobe[0] == sign), None)
    if first is None:
        raise PostError(f"no deviation beyond {band:g} V on the expected side after the step at {t0:g} s")
    later = [peak for _, peak, _ in ls[first + 1:]]
    dev = vw - final
    past = np.nonzero(sign * dev[ls[first][2]:] <= 0)[0]
    swing = float(np.max(np.abs(dev[ls[first][2] + past[0]:]))) if len(past) else 0.0
    if abs(final - before) > band / 10:
        settle = Bound(t_end - t0)
    else:
        settle = settle_time(tw, vw, t0, band, final)
    over = max(later + [swing]) / ls[first][1]
    return settle, over, len(later), final


def pm_from_zeta(z):
    """Phase margin (deg) of the second-order loop of damping z (0 < z):
    PM = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2))."""
    if not z > 0:
        raise PostError(f"damping {z:g}: not a damped loop")
    return math.degrees(math.atan(2 * z / math.sqrt(math.sqrt(1 + 4 * z ** 4) - 2 * z ** 2)))


def second_order_pm(ratio):
    """Phase margin (deg) of the second-order loop whose successive opposite peaks have this ratio,
    ratio = exp(-pi z / sqrt(1 - z^2)). No overshoot is taken as z = 1 (76.3 deg)."""
    if ratio < 0 or ratio >= 1:
        raise PostError(f"peak ratio {ratio:g} outside [0, 1): not a damped loop")
    if ratio == 0:
        return pm_from_zeta(1.0)
    ln = math.log(ratio)
    return pm_from_zeta(-ln / math.sqrt(math.pi ** 2 + ln ** 2))


def fit_modes(t, v, points=400, order=4):
    """Fit v with a constant, a real exponential and a damped sinusoid,
        v = c + a exp(p t) + b exp(-sigma t) cos(omega t + phi),
    from the matrix pencil's poles (order 4, on a uniform grid of `points` samples) and least
    squares for the amplitudes. Of the complex poles, the one that carries the most energy is the
    oscillating mode. Returns (sigma, omega, rms of the residual, fitted curve on the grid).
    A record with no complex pole fits no oscillating mode, and is an error."""
    tg = np.linspace(t[0], t[-1], points)
    y = np.interp(tg, t, v)
    x = tg - tg[0]
    lag = points // 3
    hankel = np.array([y[i:i + lag + 1] for i in range(points - lag)])
    _, _, vh = np.linalg.svd(hankel, full_matrices=False)
    vec = vh[:order].T
    z = np.linalg.eigvals(np.linalg.pinv(vec[:-1]) @ vec[1:]).astype(complex)
    poles = np.log(z) / (x[1] - x[0])
    basis = np.exp(np.clip(np.outer(x, poles.real), -700, 50)) * np.exp(1j * np.outer(x, poles.imag))
    coef, *_ = np.linalg.lstsq(basis, y.astype(complex), rcond=None)
    fit = (basis @ coef).real
    energy = np.abs(coef) ** 2 * np.mean(np.abs(basis) ** 2, axis=0)
    osc = [k for k, p in enumerate(poles) if p.imag > 1e-6 * abs(p)]
    if not osc:
        raise PostError("the record fits no oscillating mode")
    pole = poles[max(osc, key=lambda k: energy[k])]
    return -pole.real, pole.imag, float(np.sqrt(np.mean((y - fit) ** 2))), (tg, fit)


def last_entry(t, v, t0, lo, hi):
    """Time from t0 until v last enters [lo, hi] and stays to the end of the record; a Bound of
    the record's span after t0 if it ends outside."""
    tw, vw = window(t, v, t0, t[-1])
    outside = (vw < lo) | (vw > hi)
    if outside[-1]:
        return Bound(tw[-1] - t0)
    if not np.any(outside):
        return 0.0
    return tw[np.nonzero(outside)[0][-1] + 1] - t0


def first_crossing(t, v, t0, level, rising=True):
    """Time from t0 until v first crosses level in the given direction (interpolated). A signal
    already past the level at t0 is an error: the event it should time did not happen there."""
    tw, vw = window(t, v, t0, t[-1])
    above = vw >= level if rising else vw <= level
    if above[0]:
        raise PostError(f"already {'above' if rising else 'below'} {level:g} at {t0:g} s: no crossing to time")
    idx = np.nonzero(above)[0]
    if not len(idx):
        return Bound(tw[-1] - t0)
    i = idx[0]
    ta, tb, va, vb = tw[i - 1], tw[i], vw[i - 1], vw[i]
    return ta + (level - va) * (tb - ta) / (vb - va) - t0


def time_high_outside(t, pg, vout, vdd, lo=WIN_LO, hi=WIN_HI):
    """Total time (s) that PG is above vdd/2 while vout is outside [lo, hi]."""
    bad = (pg > vdd / 2) & ((vout < lo) | (vout > hi))
    dt = np.diff(t)
    return float(np.sum(dt[bad[:-1]]))


def efficiency(t, p_in, vout, iload, t0, t1, c_out=C_OUT):
    """Load power, plus the output capacitor's energy change, over the power into the coil
    terminals, all averaged over [t0, t1]: a fraction."""
    tw, pw = window(t, p_in, t0, t1)
    _, vw = window(t, vout, t0, t1)
    _, iw = window(t, iload, t0, t1)
    span = tw[-1] - tw[0]
    if span <= 0:
        raise PostError("efficiency window has no length")
    e_in = np.trapezoid(pw, tw)
    if e_in <= 0:
        raise PostError(f"no power into the coil terminals ({e_in:g} J)")
    e_load = np.trapezoid(vw * iw, tw) + 0.5 * c_out * (vw[-1] ** 2 - vw[0] ** 2)
    return e_load / e_in


# ---------------------------------------------------------------------------------------------
# benches

def scaled(value, factor):
    """value * factor, still a Bound if it was one."""
    return Bound(value * factor) if isinstance(value, Bound) else value * factor


def emit(name, value):
    if not np.isfinite(value):
        raise PostError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")
    if isinstance(value, Bound):
        print(f"note: {name} is a lower bound: the record ended before the event")


def run_step(wave, args):
    t, vout, iset = column(wave, "time"), column(wave, "vout"), column(wave, "iset")
    tu, va = cycle_average(t, vout)
    band = 0.002 * V_TARGET
    edges = sorted(args.at) + [t[-1]]
    worst = None
    for t0, t1 in zip(edges[:-1], edges[1:]):
        before, after = load_edge(t, iset, t0)
        *cur, final = step_figures(tu, va, t0, t1, band, -1 if after > before else 1)
        print(f"step at {t0 * 1e6:g} us ({before:g} -> {after:g}): final {final:.5f} V, "
              f"settle {float(cur[0]) * 1e6:.3g} us{' (still moving at the window end)' if isinstance(cur[0], Bound) else ''}, "
              f"overshoot {cur[1] * 100:.3g} %, {cur[2]} later lobes")
        worst = cur if worst is None else tuple(max(a, b, key=float) for a, b in zip(worst, cur))
    emit("settle_us", scaled(worst[0], 1e6))
    emit("overshoot_pct", worst[1] * 100)
    emit("overshoots", worst[2])


def stab_margin(tu, va, t0, t_avail, floor, periods=4.0):
    """Phase margin (deg) of one small step at t0, from the damping of the oscillating mode fitted
    to the cycle-averaged output, with the window sized to `periods` of that mode where the record
    allows: (pm, period, window). A response under `floor`, a window of less than one period, or a
    fit whose residual exceeds 5 % of the response is an error."""
    start = t0 + 0.2e-6
    tw, vw = window(tu, va, start, t_avail)
    if np.max(np.abs(vw - vw[-1])) < floor:
        raise PostError(f"no response over {floor:g} V to the step at {t0:g} s")
    sigma, omega, _, _ = fit_modes(tw, vw)
    period = 2 * math.pi / omega
    if t_avail - start < period:
        raise PostError(f"the window after {t0:g} s holds less than one period ({period:g} s) of the mode")
    end = min(t_avail, start + periods * period)
    tw, vw = window(tu, va, start, end)
    sigma, omega, rms, _ = fit_modes(tw, vw)
    response = float(np.max(np.abs(vw - np.mean(vw[-max(len(vw) // 10, 1):]))))
    if rms > 0.05 * response:
        raise PostError(f"the fit after {t0:g} s leaves {rms:g} V of {response:g} V: no single mode")
    return pm_from_zeta(sigma / math.hypot(sigma, omega)), 2 * math.pi / omega, end - start


def run_stab(wave, args):
    t, vout, iset = column(wave, "time"), column(wave, "vout"), column(wave, "iset")
    tu, va = cycle_average(t, vout)
    steps = sorted(args.at)
    pms = []
    for k, t0 in enumerate(steps):
        load_edge(t, iset, t0)
        t_avail = min(steps[k + 1] if k + 1 < len(steps) else t[-1], t0 + args.span)
        pm, period, span = stab_margin(tu, va, t0, t_avail, args.floor)
        print(f"stab step at {t0 * 1e6:g} us: pm {pm:.1f} deg, period {period * 1e6:.3g} us, "
              f"window {span * 1e6:.3g} us")
        pms.append(pm)
    emit("pm_deg", min(pms))


def run_start(wave, args):
    t, vout = column(wave, "time"), column(wave, "vout")
    tu, va = cycle_average(t, vout)
    emit("t_us", scaled(last_entry(tu, va, args.t0, 0.99 * V_TARGET, 1.01 * V_TARGET), 1e6))
    run_window(wave, args)


def run_pdn(wave, args):
    t, vout, pg = column(wave, "time"), column(wave, "vout"), column(wave, "pg")
    tu, va = cycle_average(t, vout)
    emit("vout_us", scaled(last_entry(tu, va, args.en, 0.99 * V_TARGET, 1.01 * V_TARGET), 1e6))
    emit("entry_us", scaled(first_crossing(tu, va, args.en, WIN_LO), 1e6))
    emit("pg_us", scaled(first_crossing(t, pg, args.en, args.vdd / 2), 1e6))
    run_window(wave, args)


def run_window(wave, args):
    t = column(wave, "time")
    emit("pg_false_us", time_high_outside(t, column(wave, "pg"), column(wave, "vout"), args.vdd) * 1e6)


def signed_drain_current(id_abs, v_drain, v_source):
    """Current into a MOS's drain terminal. ngspice reports @m[id] of the kit's devices as a
    magnitude in either direction (tests/test_sign.py), so the direction comes from the terminals."""
    return id_abs * np.sign(v_drain - v_source)


def current_into(id_abs, v_other, v_node):
    """Current that a MOS carries into `node` from its other channel terminal (at v_other): @m[id]
    is a magnitude (tests/test_pullup.py), so the direction is that of the terminal voltages:
    the current out of the device at `node`, taken as its drain."""
    return -signed_drain_current(id_abs, v_node, v_other)


def whole_periods(t, t0, t1, period=1.0 / F_CARRIER):
    """(t0, t0 + n period) for the most whole carrier periods that fit in [t0, t1]; the span must
    lie inside the record, and hold one period at least."""
    n = math.floor((t1 - t0) / period * (1 + 1e-9))
    if n < 1:
        raise PostError(f"the window {t0:g} to {t1:g} s holds no whole carrier period")
    end = t0 + n * period
    if t0 < t[0] or end > t[-1] * (1 + 1e-12):
        raise PostError(f"the window {t0:g} to {end:g} s is not inside the record ({t[0]:g} to {t[-1]:g} s)")
    return t0, end


def span_mean(t, v, a, b):
    """Time-weighted mean of v over [a, b], with the ends interpolated (trapezoids). Integrated
    over the span alone: a running integral from the record's start would bury a current of fA
    under the charge of the start-up's uA."""
    inside = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inside], [b]))
    vs = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
    return float(np.trapezoid(vs, ts) / (b - a))


# VG's pull-ups in ip/erramp.spice, as the dc deck writes them: (column of @m[id], column of the
# terminal away from VG, name). The native follower MNF (drain VB, source VG) and the driver's
# PMOS MPU1 to MPU4 (source VB, drain VG; one column, their sum) are the class-AB driver's; the
# floor clamp MND, the hold pull-up MHOLD and the start-up replicas MRA, MRB (from SA, SB) also
# feed VG from above, and count in the sum.
FOLLOWER = ("inf", "vb", "follower MNF")
PULLUPS = [FOLLOWER, ("ipu", "vb", "driver PMOS MPU"), ("ind", "vb", "floor clamp MND"),
           ("ihold", "vb", "hold MHOLD"), ("ira", "vsa", "replica MRA"), ("irb", "vsb", "replica MRB")]


def follower_share(wave, t0, t1):
    """The native follower's share of VG's pull-up current over the whole carrier periods of
    [t0, t1]: its mean current into VG over the sum of the means of every pull-up's. Each
    device's current counts while it flows into VG (a device that carries current out of VG then
    pulls down, and is not a pull-up). Returns (share, {name: mean A})."""
    t, vg = column(wave, "time"), column(wave, "vg")
    a, b = whole_periods(t, t0, t1)
    means = {}
    for col, other, name in PULLUPS:
        up = np.maximum(current_into(column(wave, col), column(wave, other), vg), 0.0)
        means[name] = span_mean(t, up, a, b)
    total = sum(means.values())
    if not total > 0:
        raise PostError(f"no current pulls VG up between {a:g} and {b:g} s")
    return means[FOLLOWER[2]] / total, means


def level_tag(vin, ma):
    """A level's part of a figure's name: 5.0 V, 0.05 mA -> 5p0_0p05."""
    return f"{vin:.1f}_{ma:g}".replace(".", "p")


def level_windows(args):
    """[(vin, ma, t0, t1)] from --level VIN MA T0 T1."""
    if not args.level:
        raise PostError("no --level given")
    return [tuple(float(x) for x in lv) for lv in args.level]


def reverse_mean(t, id_abs, v_out, v_end, t0, t1):
    """Mean (A) of a pass device's reverse current, from VOUT back into its coil end, over the
    part of [t0, t1] in which the coil end is below VOUT; 0 if it never is. Also the peak (A)."""
    tw, iw = window(t, id_abs, t0, t1)
    _, vo = window(t, v_out, t0, t1)
    _, ve = window(t, v_end, t0, t1)
    rev = np.maximum(-signed_drain_current(iw, ve, vo), 0.0)  # into the coil end: out of VOUT
    below = (vo > ve).astype(float)
    dt = np.diff(tw)
    held = np.sum(0.5 * (below[1:] + below[:-1]) * dt)
    if held <= 0:
        return 0.0, 0.0
    return float(np.sum(0.5 * (rev[1:] * below[1:] + rev[:-1] * below[:-1]) * dt) / held), float(np.max(rev))


def run_dc(wave, args):
    t, vout = column(wave, "time"), column(wave, "vout")
    tu, va = cycle_average(t, vout)
    levels = level_windows(args)

    # regulation and line: extremes of the settled, carrier-averaged output
    ext = {}
    for vin, ma, t0, t1 in levels:
        _, vw = window(tu, va, t0, t1)
        ext[(vin, ma)] = (float(np.min(vw)), float(np.max(vw)), float(np.mean(vw)))
        print(f"level {vin:g} V {ma:g} mA: {ext[(vin, ma)][0]:.5f} to {ext[(vin, ma)][1]:.5f} V")
    emit("err_pct", max(max(abs(lo - V_TARGET), abs(hi - V_TARGET)) for lo, hi, _ in ext.values()) / V_TARGET * 100)
    vins = sorted({vin for vin, _, _, _ in levels})
    if len(vins) != 2:
        raise PostError(f"line needs levels at two inputs, got {vins}")
    pairs = [ma for ma in sorted({ma for _, ma, _, _ in levels}) if (vins[0], ma) in ext and (vins[1], ma) in ext]
    if not pairs:
        raise PostError("no load is held at both inputs")

    def apart(ma):
        lo0, hi0, _ = ext[(vins[0], ma)]
        lo1, hi1, _ = ext[(vins[1], ma)]
        return max(abs(hi0 - lo1), abs(hi1 - lo0))
    emit("line_pct", apart(max(pairs)) / ext[(vins[1], max(pairs))][2] * 100)
    emit("line_mv_per_v", max(apart(ma) for ma in pairs) / (vins[1] - vins[0]) * 1000)

    # efficiency at the first input's largest load
    iac1, iac2 = column(wave, "iac1"), column(wave, "iac2")
    _, i1 = window(t, iac1, args.eff_from, args.eff_to)
    _, i2 = window(t, iac2, args.eff_from, args.eff_to)
    if np.mean(np.abs(i1 + i2)) > 0.01 * np.mean(np.abs(i1)):
        raise PostError("the coil currents do not sum to zero: a column or a sign is wrong")
    p_in = column(wave, "vac1") * iac1 + column(wave, "vac2") * iac2
    eff = efficiency(t, p_in, vout, column(wave, "iload"), args.eff_from, args.eff_to)
    emit("eff_pct", eff * 100)

    # substrate: the parasitic PNPs' collector currents (into the collector, so negative)
    tw, isub = window(t, -column(wave, "icsub"), args.eff_from, args.eff_to)
    _, il = window(t, column(wave, "iload"), args.eff_from, args.eff_to)
    emit("isub_ua", time_mean(tw, isub) * 1e6)
    emit("isub_pct", time_mean(tw, isub) / time_mean(tw, il) * 100)

    # reverse current of the pass devices, at every level
    rev, peak = [], []
    for _, _, t0, t1 in levels:
        for k in (1, 2):
            m, pk = reverse_mean(t, column(wave, f"idmp{k}"), vout, column(wave, f"vac{k}"), t0, t1)
            rev.append(m)
            peak.append(pk)
    emit("irev_ua", max(rev) * 1e6)
    emit("irev_pk_ma", max(peak) * 1e3)

    # unload shunt: share of each level with its gate over 1 V
    sg = column(wave, "sg")
    duty = []
    for _, _, t0, t1 in levels:
        tw, gw = window(t, sg, t0, t1)
        on = (gw > 1.0).astype(float)
        duty.append(float(np.sum(0.5 * (on[1:] + on[:-1]) * np.diff(tw)) / (tw[-1] - tw[0])))
    emit("ovs_duty", max(duty))

    # gate driver (R2): which device carries VG's pull-up current, at each level
    for vin, ma, t0, t1 in levels:
        share, means = follower_share(wave, t0, t1)
        print(f"level {vin:g} V {ma:g} mA: VG pull-up " + ", ".join(f"{name} {m * 1e6:.4g} uA" for name, m in means.items()))
        emit(f"follower_share_{level_tag(vin, ma)}", share)


def run_iq(wave, args):
    """iout_ua: everything the macro draws from the output beyond the load, the larger of the
    levels' means: the VSNS current, plus the pass devices' net current into VOUT, less the
    current that the VOUT pin delivers (ipin, into the pin from the output)."""
    t, vout = column(wave, "time"), column(wave, "vout")
    net = column(wave, "isns") + column(wave, "ipin")
    for k in (1, 2):
        # the drain is VOUT: its current out of the drain is the pass device's net current into VOUT
        net = net - signed_drain_current(column(wave, f"idmp{k}"), vout, column(wave, f"vac{k}"))
    worst = None
    for _, ma, t0, t1 in level_windows(args):
        tw, nw = window(t, net, t0, t1)
        mean = float(np.trapezoid(nw, tw) / (tw[-1] - tw[0]))
        print(f"level {ma:g} mA: {mean * 1e6:.4g} uA drawn beyond the load")
        worst = mean if worst is None else max(worst, mean)
    emit("iout_ua", worst * 1e6)


def run_biasup(wave, args):
    """start_us: after each stimulus, until the unit current stays within 10 % of its value over
    the last 0.1 us of [t0, t0 + span]; the worse of the stimuli."""
    t, iu = column(wave, "time"), column(wave, "iunit")
    worst = 0.0
    for t0 in sorted(args.at):
        t1 = min(t0 + args.span, t[-1])
        tw, iw = window(t, iu, t0, t1)
        final = float(np.mean(iw[tw >= t1 - 0.1e-6]))
        if final <= 0:
            raise PostError(f"no unit current at the end of the phase from {t0:g} s")
        worst = max(worst, settle_time(tw, iw, t0, 0.1 * final, final), key=float)
    emit("start_us", scaled(worst, 1e6))


BENCHES = {"biasup": run_biasup, "step": run_step, "stab": run_stab, "start": run_start, "pdn": run_pdn,
           "dc": run_dc, "iq": run_iq, "window": run_window}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--wave", help="waveform file (default: $SIGNOFF_DIR/wave.txt, else ./wave.txt)")
    ap.add_argument("--at", type=float, action="append", default=[], help="load or stimulus edges (s)")
    ap.add_argument("--span", type=float, default=20e-6, help="stab: longest window after a step (s)")
    ap.add_argument("--floor", type=float, default=1e-4, help="stab: least response to a step (V)")
    ap.add_argument("--t0", type=float, help="start: time the run starts from (s)")
    ap.add_argument("--en", type=float, help="pdn: time EN rises (s)")
    ap.add_argument("--level", nargs=4, action="append", default=[], metavar=("VIN", "MA", "T0", "T1"),
                    help="dc, iq: a settled level (input V, load mA, window in s)")
    ap.add_argument("--eff-from", type=float)
    ap.add_argument("--eff-to", type=float)
    ap.add_argument("--vdd", type=float, help="logic supply (default $SIGNOFF_VDD)")
    args = ap.parse_args(argv)
    if args.vdd is None and os.environ.get("SIGNOFF_VDD"):
        args.vdd = float(os.environ["SIGNOFF_VDD"])
    need = {"biasup": ["at"], "step": ["at"], "stab": ["at"], "start": ["t0", "vdd"], "pdn": ["en", "vdd"],
            "window": ["vdd"], "dc": ["level", "eff_from", "eff_to"], "iq": ["level"]}
    for key in need.get(args.bench, []):
        if getattr(args, key) in (None, []):
            ap.error(f"{args.bench} needs --{key.replace('_', '-')}")
    path = args.wave or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.txt")
    try:
        BENCHES[args.bench](load(path), args)
    except PostError as e:
        print(f"rail_post.py {args.bench}: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
