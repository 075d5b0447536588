#!/usr/bin/env python3
"""Figures that the benches take from their waveforms, after the run.

Each bench's deck writes `wave.txt` in its run folder with ngspice's
`wrdata` (wr_singlescale and wr_vecnames set: a header of names, then one row per time point),
and names this script as its post step with the bench's own event times:

    python3 benches/post/rail_post.py step  --at 40e-6 --at 80e-6
    python3 benches/post/rail_post.py start --t0 0
    python3 benches/post/rail_post.py pdn   --en 70e-6
    python3 benches/post/rail_post.py stab  --at 25e-6 --at 70e-6 ... --span 20e-6
    python3 benches/post/rail_post.py dc    --eff-from 50e-6 --eff-to 55e-6
    python3 benches/post/rail_post.py window
    python3 benches/post/rail_post.py biasup --at 0.1e-6 --at 20e-6 --span 9.8e-6

Every figure is printed as `name = number`. A missing file or column, a garbled row, a window
with no samples or a waveform that never does what the figure needs is an error (exit 2), and
the figure is not printed: a check that can't run fails.

The carrier ripple (13.56 MHz) is taken out by a moving average over one carrier period before
settling and overshoot are judged.
"""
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
    """Excursions outside final +- band after t0: [(sign, peak deviation)] in time order."""
    _, vw = window(t, v, t0, t[-1])
    dev = vw - final
    res, cur_sign, cur_peak = [], 0, 0.0
    for d in dev:
        s = 1 if d > band else -1 if d < -band else 0
        if s != cur_sign:
            if cur_sign:
                res.append((cur_sign, cur_peak))
            cur_sign, cur_peak = s, 0.0
        if s:
            cur_peak = max(cur_peak, abs(d))
    if cur_sign:
        res.append((cur_sign, cur_peak))
    return res


def step_figures(t, v, t0, t_end, band):
    """settle (s), overshoot (share of the first deviation), overshoots (count) for one step.

    The final value is the mean of the last fifth of [t0, t_end]; the first lobe outside the band
    is the first deviation; an overshoot is a later lobe on the other side of the final value."""
    tw, vw = window(t, v, t0, t_end)
    tail = tw >= t_end - (t_end - t0) / 5
    final = float(np.mean(vw[tail]))
    ls = lobes(tw, vw, t0, band, final)
    if not ls:
        return 0.0, 0.0, 0, final
    first_sign, first_peak = ls[0]
    opposite = [p for s, p in ls[1:] if s != first_sign]
    settle = settle_time(tw, vw, t0, band, final)
    over = max(opposite) / first_peak if opposite else 0.0
    return settle, over, len(opposite), final


def second_order_pm(ratio):
    """Phase margin (deg) of the second-order loop whose successive opposite peaks have this ratio.

    ratio = exp(-pi z / sqrt(1 - z^2)); PM = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2)).
    No overshoot is taken as z = 1 (76.3 deg), the least that such a response allows."""
    if ratio < 0 or ratio >= 1:
        raise PostError(f"peak ratio {ratio:g} outside [0, 1): not a damped loop")
    if ratio == 0:
        z = 1.0
    else:
        ln = math.log(ratio)
        z = -ln / math.sqrt(math.pi ** 2 + ln ** 2)
    return math.degrees(math.atan(2 * z / math.sqrt(math.sqrt(1 + 4 * z ** 4) - 2 * z ** 2)))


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
    """Time from t0 until v first crosses level in the given direction (interpolated)."""
    tw, vw = window(t, v, t0, t[-1])
    above = vw >= level if rising else vw <= level
    if above[0]:
        return 0.0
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
    t, vout = column(wave, "time"), column(wave, "vout")
    tu, va = cycle_average(t, vout)
    band = 0.002 * V_TARGET
    edges = sorted(args.at) + [t[-1]]
    worst = None
    for t0, t1 in zip(edges[:-1], edges[1:]):
        s, o, n, _ = step_figures(tu, va, t0, t1, band)
        cur = (s, o, n)
        worst = cur if worst is None else tuple(max(a, b, key=float) for a, b in zip(worst, cur))
    emit("settle_us", scaled(worst[0], 1e6))
    emit("overshoot_pct", worst[1] * 100)
    emit("overshoots", worst[2])


def run_stab(wave, args):
    t, vout = column(wave, "time"), column(wave, "vout")
    tu, va = cycle_average(t, vout)
    pms = []
    for t0 in sorted(args.at):
        t1 = min(t0 + args.span, t[-1])
        # a small step: judge the ringing against a band well under its first deviation
        tw, vw = window(tu, va, t0, t1)
        final = float(np.mean(vw[tw >= t1 - (t1 - t0) / 5]))
        first = float(np.max(np.abs(vw - final)))
        if first <= 0:
            raise PostError(f"no response to the step at {t0:g} s")
        ls = lobes(tw, vw, t0, 0.05 * first, final)
        opposite = [p for s, p in ls[1:] if s != ls[0][0]]
        ratio = (opposite[0] / ls[0][1]) if opposite else 0.0
        pms.append(second_order_pm(min(ratio, 0.999)))
    for k, pm in enumerate(pms):
        print(f"stab step {k}: pm {pm:.1f} deg")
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


def run_dc(wave, args):
    t = column(wave, "time")
    p_in = column(wave, "vac1") * column(wave, "iac1") + column(wave, "vac2") * column(wave, "iac2")
    eff = efficiency(t, p_in, column(wave, "vout"), column(wave, "iload"), args.eff_from, args.eff_to)
    emit("eff_pct", eff * 100)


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
           "dc": run_dc, "window": run_window}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--wave", help="waveform file (default: $SIGNOFF_DIR/wave.txt, else ./wave.txt)")
    ap.add_argument("--at", type=float, action="append", default=[], help="step times (s)")
    ap.add_argument("--span", type=float, default=20e-6, help="stab: window after each step (s)")
    ap.add_argument("--t0", type=float, default=0.0, help="start time (s)")
    ap.add_argument("--en", type=float, help="time EN rises (s)")
    ap.add_argument("--eff-from", type=float)
    ap.add_argument("--eff-to", type=float)
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = ap.parse_args(argv)
    need = {"biasup": ["at"], "step": ["at"], "stab": ["at"], "pdn": ["en"], "dc": ["eff_from", "eff_to"]}
    for key in need.get(args.bench, []):
        if not getattr(args, key):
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
