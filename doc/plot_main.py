#!/usr/bin/env python3
"""Draws the datasheet's main curve, doc/main_tt.png: the output of bench main (cold start at
1 mA, a 10 us carrier gap, a new burst) and PG, from that bench's wave.txt.

    python3 doc/plot_main.py build/signoff/rail/spec/main/tt/wave.txt doc/main_tt.png "LABEL"

LABEL names the run that made the waveform; it is printed on the plot."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        names = f.readline().split()
    data = np.loadtxt(argv[1], skiprows=1)
    col = {n.lower(): data[:, i] for i, n in enumerate(names)}
    t = col["time"] * 1e6
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                   gridspec_kw={"height_ratios": [3, 1]})
    ax1.plot(t, col["vout"], lw=0.8, color="tab:blue")
    ax1.axhspan(3.3 * 0.98, 3.3 * 1.02, color="tab:green", alpha=0.12, label="3.3 V +- 2 %")
    ax1.axvspan(80, 91.25, color="0.85", label="carrier off")
    ax1.set_ylabel("VOUT (V)")
    ax1.set_ylim(0, 3.6)
    ax1.legend(loc="lower right", fontsize=8)
    ax1.set_title(f"bench main: cold start at 1 mA, 10 us carrier gap ({argv[3]})", fontsize=9)
    ax2.plot(t, col["pg"], lw=0.8, color="tab:red")
    ax2.set_ylabel("PG (V)")
    ax2.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(argv[2], dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
