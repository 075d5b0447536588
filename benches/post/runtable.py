#!/usr/bin/env python3
"""Simulated time and time points of each bench run."""
import glob
import os
import re
import sys


class TableError(ValueError):
    pass


def table(spec_dir):
    """[(bench, run, sim_us, tran_points)] from spec_dir/BENCH/RUN/run.log; a run folder with no
    log, or a log without both figures, is an error."""
    rows = []
    for folder in sorted(glob.glob(os.path.join(spec_dir, "*", "*", ""))):
        bench, run = folder.rstrip(os.sep).split(os.sep)[-2:]
        log = os.path.join(folder, "run.log")
        if not os.path.isfile(log):
            raise TableError(f"{bench} {run}: no run.log")
        text = open(log, errors="replace").read()
        figs = dict(re.findall(r"^(sim_us|tran_points) = ([-+0-9.eE]+)\s*$", text, re.M))
        missing = [k for k in ("sim_us", "tran_points") if k not in figs]
        if missing:
            raise TableError(f"{bench} {run}: run.log has no {' or '.join(missing)}")
        rows.append((bench, run, figs["sim_us"], figs["tran_points"]))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: runtable.py build/signoff/CONFIG/report.json", file=sys.stderr)
        return 2
    spec_dir = os.path.join(os.path.dirname(argv[1]), "spec")
    try:
        rows = table(spec_dir)
    except TableError as e:
        print(f"runtable.py: {e}", file=sys.stderr)
        return 2
    if not rows:
        print(f"runtable.py: no run logs under {spec_dir}", file=sys.stderr)
        return 2
    print(f"{'bench':<12} {'run':<24} {'simulated us':>12} {'time points':>12}")
    for r in rows:
        print(f"{r[0]:<12} {r[1]:<24} {r[2]:>12} {r[3]:>12}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
