#!/usr/bin/env python3
"""Draws doc/limiter_knee.png: the field limiter's mean current against the peak of AC1 - AC2,
from the segments that benches/core_knee.sp prints while it searches for the knee (one log a
corner), with the knee each run printed and the 5.2 to 5.3 V window.

    python3 doc/plot_knee.py OUT.png "LABEL" CORNER=LOG [CORNER=LOG ...]

LABEL names the runs (bench, schematic or extracted, commit); it is printed on the plot."""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SEG = re.compile(r"^segment \d+: EMF (\S+) V, peak (\S+) V, limiter (\S+) A", re.M)
KNEE = re.compile(r"^knee_v\s*=\s*(\S+)", re.M)


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.axvspan(5.2, 5.3, color="tab:green", alpha=0.12, label="knee limit 5.2 to 5.3 V")
    ax.axhline(10, color="0.5", lw=0.8, ls="--")
    for item in argv[3:]:
        corner, path = item.split("=", 1)
        with open(path) as f:
            log = f.read()
        seg = [(float(p), float(i) * 1e6) for _, p, i in SEG.findall(log)]
        knee = KNEE.findall(log)
        line, = ax.plot([p for p, _ in seg], [max(i, 1e-3) for _, i in seg], "o-", ms=3, lw=0.8,
                        label=f"{corner}: knee {float(knee[-1]):.3f} V" if knee else corner)
        if knee:
            ax.plot([float(knee[-1])], [10], "x", color=line.get_color(), ms=8)
    ax.set_yscale("log")
    ax.set_xlabel("peak of AC1 - AC2 (V)")
    ax.set_ylabel("limiter NMOS, mean (uA)")
    ax.set_title(argv[2], fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
