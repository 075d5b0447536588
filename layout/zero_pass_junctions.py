"""Simulated copy of the extracted core.

Reads Magic's flat extraction of the core (one instance per finger, as `signoff extract` writes
it) and writes the netlist that the whole-macro benches simulate:

- the fingers of each schematic device are joined into one instance with the schematic's name,
  terminal order, total width and finger count, so that the benches' probes of MP1, MP2, MW1 and
  MW2 reach the same devices as in the schematic;
- the pass devices MP1 and MP2 carry ad = as = pd = ps = 0, because their p+/n-well junctions are
  the parasitic PNPs of rail_analog; every other device keeps the summed areas of its fingers;
- every extracted capacitor is kept as it is.

It fails on a netlist it cannot read, on a finger that matches no schematic device, on a device
whose finger count differs from the schematic, and on a replaced junction left with area.

    python3 layout/zero_pass_junctions.py build/extracted/core.spice build/extracted/core_sim.spice
"""
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCHEMATIC = os.path.join(ROOT, "ip", "core.spice")
REPLACED = ("XMP1", "XMP2")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not m:
        raise NetlistError(f"not a number: {text}")
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def parse(text):
    """(ports, devices, others) of the one subcircuit in text. A device is a dict with name,
    nodes, model and params; others are the remaining element lines, kept verbatim."""
    lines = logical_lines(text)
    starts = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt")]
    ends = [i for i, l in enumerate(lines) if l.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected exactly one .subckt ... .ends")
    head = lines[starts[0]].split()
    if len(head) < 3 or head[1].lower() != "core":
        raise NetlistError("the subcircuit is not core")
    ports = head[2:]
    devices, others = [], []
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if words[0][0].lower() == "x":
            params = {}
            pos = []
            for w in words[1:]:
                if "=" in w:
                    k, v = w.split("=", 1)
                    params[k.lower()] = number(v)
                else:
                    pos.append(w)
            if len(pos) < 3:
                raise NetlistError(f"instance without nodes and model: {line}")
            devices.append({"name": words[0], "nodes": pos[:-1], "model": pos[-1].lower(),
                            "params": params})
        elif words[0][0].lower() == "c":
            if len(words) != 4:
                raise NetlistError(f"capacitor line not understood: {line}")
            number(words[3])
            others.append(line)
        else:
            raise NetlistError(f"element not expected in an extracted core: {line}")
    if not devices:
        raise NetlistError("no devices")
    return ports, devices, others


def signature(dev):
    """What identifies a finger: model, gate, body, the unordered channel ends, L and finger W
    (for a MIM: its two plates in order and its size)."""
    n = [x.lower() for x in dev["nodes"]]
    p = dev["params"]
    if "mim" in dev["model"]:
        return (dev["model"], tuple(n), round(p.get("w", 0), 3), round(p.get("l", 0), 3))
    if len(n) != 4:
        raise NetlistError(f"{dev['name']}: a MOS needs four nodes")
    nf = int(p.get("nf", 1))
    return (dev["model"], n[1], n[3], frozenset((n[0], n[2])), round(p["l"], 3),
            round(p["w"] / nf, 3))


def simulated(extracted_text, schematic_text):
    ports, fingers, caps = parse(extracted_text)
    sports, sdevs, _ = parse(schematic_text)
    if [p.lower() for p in ports] != [p.lower() for p in sports]:
        raise NetlistError(f"ports {ports} differ from the schematic's {sports}")
    groups = {}
    for f in fingers:
        groups.setdefault(signature(f), []).append(f)
    out = []
    for dev in sdevs:
        key = signature(dev)
        found = groups.pop(key, None)
        if not found:
            raise NetlistError(f"{dev['name']}: no extracted finger matches it")
        p = dev["params"]
        words = [dev["name"]] + dev["nodes"] + [dev["model"]]
        if "mim" in dev["model"]:
            if len(found) != 1:
                raise NetlistError(f"{dev['name']}: {len(found)} capacitors where one is drawn")
            words += [f"w={p['w']:g}", f"l={p['l']:g}"]
        else:
            nf = int(p.get("nf", 1))
            if len(found) != nf:
                raise NetlistError(f"{dev['name']}: {len(found)} fingers extracted, {nf} drawn")
            total = {k: sum(f["params"].get(k, 0.0) for f in found) for k in JUNCTION}
            if dev["name"].upper() in REPLACED:
                total = {k: 0.0 for k in JUNCTION}
            words += [f"w={p['w']:g}", f"l={p['l']:g}", f"nf={nf}"]
            words += [f"{k}={total[k]:.6g}" for k in JUNCTION]
        out.append(" ".join(words))
    if groups:
        left = sorted(f["name"] for g in groups.values() for f in g)
        raise NetlistError(f"extracted devices that match no schematic device: {left[:8]}")
    text = "* core, extracted; pass-device junctions carried by the parasitic PNPs\n"
    text += ".subckt core " + " ".join(ports) + "\n" + "\n".join(out + caps) + "\n.ends core\n"
    check(text)
    return text


def check(text):
    """Fail if a replaced junction still carries area or perimeter."""
    _, devices, _ = parse(text)
    seen = set()
    for dev in devices:
        if dev["name"].upper() in REPLACED:
            seen.add(dev["name"].upper())
            for k in JUNCTION:
                if dev["params"].get(k, 0.0) != 0.0:
                    raise NetlistError(f"{dev['name']} still carries {k}={dev['params'][k]:g}")
    missing = set(REPLACED) - seen
    if missing:
        raise NetlistError(f"pass devices missing: {sorted(missing)}")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        extracted = f.read()
    with open(SCHEMATIC) as f:
        schematic = f.read()
    try:
        text = simulated(extracted, schematic)
    except NetlistError as e:
        print(f"zero_pass_junctions: {argv[1]}: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(text)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
