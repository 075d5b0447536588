#!/usr/bin/env python3
"""Writes doc/crossings.md, the crossings' results, from the runs of `make crossings`.

Each run folder build/crossings/BENCH-CORNER comes with BENCH-CORNER.rc (the exit code of
`signoff sim`, the commit and the configuration) and BENCH-CORNER.log (its console output). The
rows come from the configuration (the [[spec]] entries whose figure is the bench's, through its
includes), their figures from the run's spec/values.csv, and each verdict from signoff's own line
in the console output. A run that crashed, printed no figures, or left a row without a figure is
reported as such, never as met. Text between the notes markers of the document is kept.

    python3 benches/post/crossings.py --out doc/crossings.md build/crossings/start-fast_hot_low ...

Exits 1 if any run is missing, crashed or printed no figures; missed rows alone do not count.
"""
import argparse
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
BENCH_ORDER = ["core_knee", "biasup", "start"]
NOTES_BEGIN, NOTES_END = "<!-- notes -->", "<!-- end of notes -->"


def load_config(path, seen=None):
    """Corners and rows of a configuration and its includes."""
    seen = seen or set()
    path = os.path.normpath(os.path.join(ROOT, path))
    if path in seen:
        return [], []
    seen.add(path)
    with open(path, "rb") as f:
        data = tomllib.load(f)
    corners, specs = [], []
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        c, s = load_config(inc, seen)
        corners += c
        specs += s
    return corners + data.get("corner", []), specs + data.get("spec", [])


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "min" in spec:
        return f"at least {spec['min']}{unit}"
    return f"at most {spec['max']}{unit}"


def read_run(folder):
    """What one run left: exit code, commit, config, values by row, verdicts by row, console."""
    run = {"folder": folder, "name": os.path.basename(folder.rstrip("/"))}
    run["bench"], run["corner"] = run["name"].split("-", 1)
    rc = folder.rstrip("/") + ".rc"
    if not os.path.isfile(rc):
        run["state"] = "not run"
        return run
    info = dict(line.split(" ", 1) for line in open(rc).read().splitlines() if " " in line)
    run["exit"] = int(info.get("exit", "-1"))
    run["commit"] = info.get("commit", "?")
    run["config"] = info.get("config", "?")
    log = folder.rstrip("/") + ".log"
    run["console"] = open(log, errors="replace").read() if os.path.isfile(log) else ""
    run["values"] = {}
    values = os.path.join(folder, "spec", "values.csv")
    if os.path.isfile(values):
        with open(values) as f:
            for row in csv.DictReader(f):
                if row["where"].split()[0] == run["corner"]:
                    run["values"][row["row"]] = (row["value"], row["unit"], row["netlist"])
    run["verdicts"] = dict(re.findall(r"^row (\w+), ([^:]+):", run["console"], re.M))
    deck_log = os.path.join(folder, "spec", run["bench"], run["corner"], "run.log")
    text = open(deck_log, errors="replace").read() if os.path.isfile(deck_log) else ""
    sim = re.findall(r"^sim_us = ([-+0-9.eE]+)", text, re.M)
    run["sim_us"] = float(sim[-1]) if sim else None
    run["segments"] = len(re.findall(r"^segment \d+:", text, re.M))
    run["ngspice_error"] = bool(re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses: TRAN",
                                          text, re.M))
    return run


def judge(run, rows):
    """The run's state and, for each row, (figure text, met?)."""
    if run.get("state") == "not run":
        return "not run", {}
    cells = {}
    for spec in rows:
        name = spec["name"]
        verdict = run["verdicts"].get(name)
        if name not in run["values"]:
            cells[name] = ("no figure", False)
            continue
        value, unit, _ = run["values"][name]
        met = verdict is not None and verdict.startswith("met")
        mark = "" if met else (" **MISSED**" if verdict and verdict.startswith("missed")
                               else f" **{verdict or 'no verdict'}**")
        cells[name] = (f"{float(value):.4g}{mark}", met)
    if not run["values"]:
        state = "crashed or printed no figures"
    elif any(text == "no figure" for text, _ in cells.values()):
        state = "a row without a figure"
    elif run["exit"] not in (0, 1):
        state = f"signoff error (exit {run['exit']})"
    elif all(met for _, met in cells.values()):
        state = "every row met" if run["exit"] == 0 else "exit 1 with every row met: see the log"
    else:
        missed = sum(1 for _, met in cells.values() if not met)
        state = f"{missed} row{'s' if missed > 1 else ''} missed"
    return state, cells


INTRO = """\
# Crossings

The locked corners pair slow transistors with the cold end, the low supply and the slow passives,
and fast transistors with the hot end, the high supply and the fast passives. The specification's
ranges allow other pairings too. Before you count the corners as closed, you run each block's
shortest bench once at four crossings of those ranges. They are corners of two configurations
that are kept out of CI (`signoff/crossings/rail.toml` and `signoff/crossings/core.toml`, which
include `signoff/rail.toml` and `signoff/core.toml` and add only these corners), and `make
crossings` runs them and writes this document (`benches/post/crossings.py`). Everything but the
notes between the markers is generated, so edit the script, not the tables.

| crossing | transistors | temperature | VDD18 | input (vin) | resistors and capacitors |
|---|---|---|---|---|---|
{corner_rows}

`make -j2 crossings` runs two at a time, one folder a run under `build/crossings/` with the
console output beside it (`BENCH-CORNER.log`). `signoff sim` exits 1 when a row is missed. The
target records that code and goes on, and this document judges each run from what it printed. A
run that crashed or printed no figures is reported as such, never as met.

## Benches

| block | bench | run length | why it is the shortest bench for the block |
|---|---|---|---|
| core (pass devices, clamps, well rectifier, field limiter) | core_knee | a 10 us hold, then 5 or 20 us segments until the knee settles (90 to 120 us here) | The core alone, in power-down, with the limiter's knee searched in segments. It simulates more carrier than start, but without the rest of the macro it takes about half of start's time (210 s against 440 s at slow_cold_high, one thread). It holds the one row that signoff/core.toml judges on the drawn core, and the limiter is the part of the core that no whole-macro bench isolates. |
| bias | biasup | 30 us | The bias cell alone, started from a VSNS ramp and again from BIAS_EN, against 20 unit loads on each line. Nothing shorter starts the cell. |
| erramp, divider, pgcomp, lshift, sequencer | start | 80 us | The cold start from 0 V at 5.0 V and 1 mA: HOLD (through lshift) holds the gate at the well while EN is low, then the start-up sink and the error amplifier bring the output up through the divider, pgcomp crosses the PG window from below and the sequencer raises PG. Bench iq is 10 us shorter but starts with the output charged, so neither the start-up path nor the window's lower edge acts in it, and its current row is judged at typical only. |

Note that not every corner setting reaches every bench. core_knee has no logic supply and its
EMF is stepped by the search, so only the transistors, the temperature and the passives act in it
(its slow_cold_high and fast_hot_low runs repeat the core at ss_cold and ff_hot). biasup uses
VDD18 only as BIAS_EN's high level. start runs its carrier at 5.0 V whatever the corner's vin, as
its row (the cold start at 5.0 V) asks, so the crossings' 5.4 V input acts in none of these three
benches. The whole-macro benches that take the corner's input (main, iq, step, stab, overload)
are longer and are not run here.

The core is simulated from its extraction (capacitance only) wherever it is present. In start it
is the copy that `signoff/rail.toml`'s core cell names (`build/extracted/core_sim.spice`, with the
pass junctions carried by the parasitic PNPs), and in core_knee the extraction that
`signoff/core.toml` makes of the drawn core. Every other block is simulated from its schematic
with estimated wire loads. Each run is one sample with no mismatch.
"""


def corner_rows(corners, names):
    by_name = {c["name"]: c for c in corners}
    out = []
    for name in names:
        c = by_name.get(name)
        if c is None:
            out.append(f"| {name} | not in the configuration | | | | |")
            continue
        vin = c.get("params", {}).get("vin", "")
        rc = "high" if c.get("res") == "high" else "low" if c.get("res") == "low" else "typical"
        out.append(f"| {name} | {c['process']} | {c['temp']} C | {c['vdd']} V | {vin} V | {rc} |")
    return "\n".join(out)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("runs", nargs="+")
    args = ap.parse_args(argv)

    runs = [read_run(folder) for folder in args.runs]
    benches = list(dict.fromkeys(r["bench"] for r in runs))
    benches.sort(key=lambda b: BENCH_ORDER.index(b) if b in BENCH_ORDER else len(BENCH_ORDER))
    crossings = list(dict.fromkeys(r["corner"] for r in runs))

    all_corners = []
    sections, misses, broken = [], [], []
    for bench in benches:
        bench_runs = {r["corner"]: r for r in runs if r["bench"] == bench}
        config = next((r["config"] for r in bench_runs.values() if "config" in r), None)
        config = config or ("signoff/crossings/core.toml" if bench == "core_knee"
                            else "signoff/crossings/rail.toml")
        corners, specs = load_config(config)
        all_corners += corners
        rows = [s for s in specs if s.get("figure", "").split(".")[0] == bench
                and not s.get("stretch") and not s.get("samples")
                and not s.get("corners")]
        judged = {c: judge(r, rows) for c, r in bench_runs.items()}

        lines = [f"### {bench}", "", f"Configuration `{config}`.", ""]
        lines.append("| row | limit | " + " | ".join(crossings) + " |")
        lines.append("|---|---|" + "---|" * len(crossings))
        for spec in rows:
            cells = []
            for c in crossings:
                state, figures = judged.get(c, ("not run", {}))
                text = figures.get(spec["name"], ("not run", False))[0]
                cells.append(text)
                if text not in ("not run",) and not figures.get(spec["name"], ("", True))[1]:
                    figure = f"{text.replace(' **MISSED**', '')} {spec.get('unit', '')}".strip()
                    misses.append(f"- {bench} at {c}, row {spec['name']}: {figure} "
                                  f"(limit {limit_text(spec)}). The row: {spec.get('about', '')}.")
            lines.append(f"| {spec['name']} | {limit_text(spec)} | " + " | ".join(cells) + " |")
        lines += ["", "| run | state | exit code | simulated | commit |", "|---|---|---|---|---|"]
        for c in crossings:
            r = bench_runs.get(c)
            state = judged.get(c, ("not run",))[0]
            if r is None or state == "not run":
                lines.append(f"| {bench}-{c} | not run | | | |")
                broken.append(f"{bench}-{c}: not run")
                continue
            if state in ("crashed or printed no figures", "a row without a figure") \
                    or state.startswith("signoff error"):
                broken.append(f"{bench}-{c}: {state}")
            if r["sim_us"] is not None:
                sim = f"{r['sim_us']:.4g} us"
            elif r["segments"]:
                sim = f"{r['segments']} segments"
            else:
                sim = "nothing printed"
            lines.append(f"| {bench}-{c} | {state} | {r['exit']} | {sim} | {r['commit']} |")
        sections.append("\n".join(lines))

    commits = sorted({r["commit"] for r in runs if "commit" in r})
    seen, unique = set(), []
    for c in all_corners:
        if c["name"] not in seen:
            seen.add(c["name"])
            unique.append(c)
    text = INTRO.format(corner_rows=corner_rows(unique, crossings))
    text += "\n## Results\n\n"
    text += (f"The runs were made at commit {', '.join(commits) or 'none'} (a + marks uncommitted "
             "changes to ip/, layout/, benches/ or signoff/). Each figure is in its row's unit, and "
             "**MISSED** marks one outside its limit.\n\n")
    text += "\n\n".join(sections) + "\n"
    text += "\n## Misses and stops\n\n"
    text += "\n".join(misses + [f"- {b}" for b in broken]) if misses or broken else "None."
    text += "\n"

    notes = f"{NOTES_BEGIN}\n{NOTES_END}"
    if os.path.isfile(args.out):
        old = open(args.out).read()
        m = re.search(re.escape(NOTES_BEGIN) + r".*?" + re.escape(NOTES_END), old, re.S)
        if m:
            notes = m.group(0)
    text += "\n## Notes\n\n" + notes + "\n"
    with open(args.out, "w") as f:
        f.write(text)
    print(f"crossings.py: wrote {args.out} ({len(runs)} runs, {len(misses)} missed figures, "
          f"{len(broken)} runs not complete)")
    for b in broken:
        print(f"crossings.py: {b}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
