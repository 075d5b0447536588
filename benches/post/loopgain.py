#!/usr/bin/env python3
"""Loop gain, crossover and phase margin from the injection runs of benches/loopgain.sp.

Each run folder holds run.sp (the header that `make loopgain` writes: a `* corner NAME` line and
one `.param` line with load, f0 and f1..f4) and wave.txt (ngspice wrdata, wr_singlescale and
wr_vecnames: time, v(fba), v(fbd), ...). For each tone the loop gain is T = -Y/X, with X and Y
the tone's Fourier components of v(fba) (amplifier side) and v(fbd) (divider side), taken over
the last whole period of the base frequency f0. That period holds whole periods of every tone and
of the carrier, so the carrier ripple falls out. The tones are fitted together with an offset and
a slope (the slow drift of the output). Crossover is where |T| = 1, interpolated in log-log between
the two tones around it; phase margin is 180 degrees plus the phase of T there.

    python3 benches/post/loopgain.py --out doc/loopgain.md build/loopgain/tt_0.05 build/loopgain/tt_2

A missing or garbled file, a record shorter than the window, or a run whose |T| does not cross 1
between its tones is an error: the run's row says so, and the script exits 2.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rail_post import F_CARRIER, PostError, load  # noqa: E402,F401  (one reader for every record)


def load_wave(path):
    """{name: array} from a wrdata file (rail_post.load), with time strictly increasing, as the
    tone fit needs."""
    wave = load(path)
    if np.any(np.diff(wave["time"]) <= 0):
        raise PostError(f"{path}: time does not increase")
    return wave


def column(wave, *names):
    for name in names:
        if name in wave:
            return wave[name]
    raise PostError(f"waveform has none of {', '.join(names)}")


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (20k, 170u, 0.7m, 1meg); None if it is not one."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     text.strip().lower())
    if not m:
        return None
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def read_header(path):
    """Corner name and the .param values of a run header."""
    if not os.path.isfile(path):
        raise PostError(f"no run header {path}")
    corner, params = None, {}
    with open(path) as f:
        for line in f:
            m = re.match(r"\*\s*corner\s+(\S+)", line)
            if m:
                corner = m.group(1)
            if line.lower().startswith(".param"):
                for key, val in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                    params[key.lower()] = spice_number(val)
    missing = [k for k in ("load", "f0", "f1", "f2", "f3", "f4", "tstop") if params.get(k) is None]
    if corner is None or missing:
        raise PostError(f"{path}: header lacks {'corner ' if corner is None else ''}{' '.join(missing)}")
    return corner, params


def tones_fit(t, v, freqs):
    """Complex amplitude of v at each frequency: one least-squares fit of an offset, a slope
    (the output's slow drift) and a sine and cosine per tone, each sample weighted by the time
    it stands for, so that uneven steps count as the simulator took them."""
    dt = np.diff(t)
    wts = np.concatenate(([dt[0]], dt[:-1] + dt[1:], [dt[-1]])) / 2.0
    tc = (t - t[0]) / (t[-1] - t[0])
    cols = [np.ones_like(t), tc - 0.5]
    for f in freqs:
        cols.append(np.cos(2 * math.pi * f * t))
        cols.append(np.sin(2 * math.pi * f * t))
    a = np.stack(cols, axis=1)
    sw = np.sqrt(wts)
    coef, *_ = np.linalg.lstsq(a * sw[:, None], v * sw, rcond=None)
    # v = c cos + s sin = Re{(c - j s) e^{j w t}}
    return [complex(coef[2 + 2 * i], -coef[3 + 2 * i]) for i in range(len(freqs))]


def window(t, f0):
    """Index range of the last whole period of f0, with the samples at its edges."""
    tw = 1.0 / f0
    ncar = tw * F_CARRIER
    if abs(ncar - round(ncar)) > 1e-6 * ncar:
        raise PostError(f"the base period {tw:g} s is not a whole number of carrier periods")
    start = t[-1] - tw
    if start < t[0]:
        raise PostError(f"record of {t[-1] - t[0]:g} s is shorter than the window of {tw:g} s")
    i0 = int(np.searchsorted(t, start))
    return i0


def gain(t, x, y, tones, f0):
    """[(f, |T|, phase of T in degrees, in (-360, 0])] for each tone."""
    i0 = window(t, f0)
    # resample the window's first point exactly at its start
    start = t[-1] - 1.0 / f0
    tw = np.concatenate(([start], t[i0:]))
    xw = np.concatenate(([np.interp(start, t, x)], x[i0:]))
    yw = np.concatenate(([np.interp(start, t, y)], y[i0:]))
    for f in tones:
        n = f / f0
        if abs(n - round(n)) > 1e-6 * n:
            raise PostError(f"tone {f:g} Hz is not a whole multiple of f0 {f0:g} Hz")
    xs = tones_fit(tw, xw, tones)
    ys = tones_fit(tw, yw, tones)
    out = []
    for f, X, Y in zip(tones, xs, ys):
        if abs(X) == 0:
            raise PostError(f"no signal at {f:g} Hz on the amplifier side")
        T = -Y / X
        ph = math.degrees(math.atan2(T.imag, T.real))
        if ph > 0:
            ph -= 360.0
        out.append((f, abs(T), ph))
    return out


def crossover(points):
    """(fc, phase margin) where |T| falls through 1, interpolated in log f."""
    pts = sorted(points)
    for (f1, g1, p1), (f2, g2, p2) in zip(pts, pts[1:]):
        if g1 >= 1.0 > g2:
            k = math.log(g1) / (math.log(g1) - math.log(g2))
            fc = math.exp(math.log(f1) + k * (math.log(f2) - math.log(f1)))
            pc = p1 + k * (p2 - p1)
            return fc, 180.0 + pc
    lo, hi = pts[0], pts[-1]
    raise PostError(f"|T| does not cross 1 between {lo[0]:g} Hz (|T| {lo[1]:.3g}) and "
                    f"{hi[0]:g} Hz (|T| {hi[1]:.3g})")


def analyse(folder):
    corner, p = read_header(os.path.join(folder, "run.sp"))
    wave = load_wave(os.path.join(folder, "wave.txt"))
    t = wave["time"]
    if t[-1] < p["tstop"] * (1 - 1e-6):
        raise PostError(f"{folder}: record ends at {t[-1]:g} s, before {p['tstop']:g} s")
    x = column(wave, "v(fba)", "fba")
    y = column(wave, "v(fbd)", "fbd")
    pts = gain(t, x, y, [p["f1"], p["f2"], p["f3"], p["f4"]], p["f0"])
    fc, pm = crossover(pts)
    return corner, p["load"], pts, fc, pm


ORDER = {"tt": 0, "ss_cold": 1, "ff_hot": 2}


def table(results, errors):
    lines = ["| corner | load (mA) | crossover (kHz) | phase margin (deg) | |T| and phase at the tones |",
             "|---|---|---|---|---|"]
    for corner, load, pts, fc, pm in sorted(results, key=lambda r: (ORDER.get(r[0], 9), r[1])):
        tones = "; ".join(f"{f/1e3:g} kHz: {g:.3g}, {ph:.0f} deg" for f, g, ph in pts)
        lines.append(f"| {corner} | {load:g} | {fc/1e3:.1f} | {pm:.1f} | {tones} |")
    for folder, msg in errors:
        lines.append(f"| {os.path.basename(folder)} | | failed | | {msg} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("runs", nargs="+", help="run folders (run.sp and wave.txt)")
    ap.add_argument("--out", help="markdown file for the table (replaces the text between its markers)")
    args = ap.parse_args(argv)
    results, errors = [], []
    for folder in args.runs:
        try:
            corner, load, pts, fc, pm = analyse(folder)
        except PostError as e:
            errors.append((folder, str(e)))
            print(f"{folder}: error: {e}", file=sys.stderr)
            continue
        results.append((corner, load, pts, fc, pm))
        print(f"{corner} {load:g} mA: crossover_khz = {fc/1e3:.2f}, pm_deg = {pm:.2f}")
    if args.out:
        write_table(args.out, table(results, errors))
    return 2 if errors else 0


BEGIN, END = "<!-- loopgain table -->", "<!-- end of loopgain table -->"


def write_table(path, text):
    block = f"{BEGIN}\n{text}\n{END}"
    if os.path.isfile(path):
        with open(path) as f:
            doc = f.read()
        if BEGIN in doc and END in doc:
            doc = doc[:doc.index(BEGIN)] + block + doc[doc.index(END) + len(END):]
        else:
            doc = doc.rstrip("\n") + "\n\n" + block + "\n"
    else:
        doc = "# Loop gain\n\n" + block + "\n"
    with open(path, "w") as f:
        f.write(doc)


if __name__ == "__main__":
    sys.exit(main())
