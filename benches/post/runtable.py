#!/usr/bin/env python3
"""Print each bench's simulated time and time-point count at each corner, from the run logs that
`signoff run` leaves (build/signoff/CONFIG/spec/BENCH/CORNER*/run.log): the figures sim_us and
tran_points that benches/control.inc prints. A run folder with no log, or a log without both
figures, is listed as such; no log at all is an error (exit 2)."""
import glob
import os
import re
import sys


def table(spec_dir):
    rows = []
    for log in sorted(glob.glob(os.path.join(spec_dir, "*", "*", "run.log"))):
        bench, corner = log.split(os.sep)[-3:-1]
        text = open(log, errors="replace").read()
        figs = dict(re.findall(r"^(sim_us|tran_points) = ([-+0-9.eE]+)\s*$", text, re.M))
        rows.append((bench, corner, figs.get("sim_us", "-"), figs.get("tran_points", "-")))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: runtable.py build/signoff/CONFIG/report.json", file=sys.stderr)
        return 2
    spec_dir = os.path.join(os.path.dirname(argv[1]), "spec")
    rows = table(spec_dir)
    if not rows:
        print(f"runtable.py: no run logs under {spec_dir}", file=sys.stderr)
        return 2
    print(f"{'bench':<12} {'run':<24} {'simulated us':>12} {'time points':>12}")
    for r in rows:
        print(f"{r[0]:<12} {r[1]:<24} {r[2]:>12} {r[3]:>12}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
