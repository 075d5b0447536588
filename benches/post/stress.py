#!/usr/bin/env python3
"""Terminal stress over every MOS of a run: vmos_max_v.

The largest voltage between any two terminals (drain, gate, source, body) of any MOS, over the
whole transient, is what the specification bounds at 5.5 V. The benches take it inside ngspice,
where every node voltage of the run is at hand:

  1. before the run, the deck writes the flattened netlist:  listing e > expanded.lst
  2. it calls       shell python3 $ROOT/benches/post/stress.py expanded.lst stress.ctl run.ctl
  3. it sources run.ctl, which saves every MOS terminal node (beside the bench's own `save`
     lines; saving every node, those of the divider string too, costs gigabytes) and runs:
     ngspice drops `save` lines of a sourced script unless the same script runs the analysis
  4. after the run, it sources stress.ctl.

The script takes, for each distinct pair of nodes that share a MOS, the largest absolute
difference over the run, and prints the greatest as `vmos_max_v = V`, and the pair that set it as
`vmos_worst: NODE NODE` (no '=', so it is not a figure). A listing with no MOS, or a MOS line that
cannot be read, is an error (exit 2): the figure is then never printed and the run fails.

With `--window NAME T0 T1` (seconds) the script written instead prints the largest stress between
T0 and T1 as `NAME = V` (and `NAME worst: NODE NODE`); a deck calls it after its run, for instance
for the first 2 us after EN rises. A window that is empty or reversed is an error (exit 2).
"""
import re
import sys

GROUND = {"0", "gnd"}
# '  2559 : m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5 y a 0 0 x1.xm1:nhv_model l= ...'
LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")


class ListingError(ValueError):
    pass


def mos_devices(text):
    """[(name, (d, g, s, b))] for every MOS card of an ngspice `listing e`."""
    devices = []
    for raw in text.splitlines():
        m = LINE.match(raw)
        if not m:
            continue
        name, rest = m.group(1), m.group(2).split()
        if not name.lower().startswith("m"):
            continue
        # d g s b model, then params (with '=' in them)
        nodes = []
        for tok in rest:
            if "=" in tok:
                break
            nodes.append(tok)
        if len(nodes) < 5:
            raise ListingError(f"MOS line with fewer than four nodes and a model: {raw.strip()[:120]}")
        devices.append((name, tuple(n.lower() for n in nodes[:4])))
    if not devices:
        raise ListingError("no MOS device in the listing")
    return devices


def node_pairs(devices):
    """Distinct unordered pairs of distinct nodes that share a device, in first-seen order."""
    seen, pairs = set(), []
    for _, nodes in devices:
        for i in range(4):
            for j in range(i + 1, 4):
                a, b = nodes[i], nodes[j]
                if a == b or (a in GROUND and b in GROUND):
                    continue
                key = tuple(sorted((a, b)))
                if key not in seen:
                    seen.add(key)
                    pairs.append(key)
    return pairs


def _v(node):
    return None if node in GROUND else f"v({node})"


def control_script(pairs, window=None):
    """An ngspice script (*ng_script) that prints vmos_max_v and the worst pair, or with window =
    (name, t0, t1) the largest stress inside that time window under that name."""
    name = "vmos_max_v" if window is None else window[0]
    out = ["*ng_script", ".control", "let vmos_best = -1", "set vmos_worst = none"]
    mask = ""
    if window is not None:
        out.append(f"let vmos_mask = (time ge {window[1]!r}) * (time le {window[2]!r})")
        mask = " * vmos_mask"
    for a, b in pairs:
        va, vb = _v(a), _v(b)
        expr = f"abs({va})" if vb is None else f"abs({vb})" if va is None else f"abs({va}-{vb})"
        out += [f"let vmos_p = vecmax({expr}{mask})",
                "if vmos_p > vmos_best",
                "let vmos_best = vmos_p",
                f"set vmos_worst = \"{a} {b}\"",
                "end"]
    worst = "vmos_worst:" if window is None else f"{name} worst:"
    out += [f'echo "{name} = $&vmos_best"', f'echo "{worst} $vmos_worst"', ".endc", ""]
    return "\n".join(out)


def run_script(pairs):
    """An ngspice script that saves every node of the pairs (ground needs no vector), then runs."""
    nodes = sorted({n for p in pairs for n in p} - GROUND)
    out = ["*ng_script", ".control"]
    out += [f"save v({n})" for n in nodes]
    out += ["run", ".endc", ""]
    return "\n".join(out)


def main(argv):
    argv = list(argv)
    window = None
    if "--window" in argv:
        i = argv.index("--window")
        try:
            window = (argv[i + 1], float(argv[i + 2]), float(argv[i + 3]))
        except (IndexError, ValueError):
            window = ("", 0.0, -1.0)
        del argv[i:i + 4]
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", window[0]) or not window[2] > window[1] >= 0:
            print(f"stress.py: bad window {window}", file=sys.stderr)
            return 2
    if len(argv) not in (3, 4):
        print("usage: stress.py EXPANDED_LISTING OUT_SCRIPT [RUN_SCRIPT] [--window NAME T0 T1]",
              file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        pairs = node_pairs(mos_devices(text))
    except (OSError, ListingError) as e:
        print(f"stress.py: {e}", file=sys.stderr)
        return 2
    with open(argv[2], "w") as f:
        f.write(control_script(pairs, window))
    if len(argv) == 4:
        with open(argv[3], "w") as f:
            f.write(run_script(pairs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
