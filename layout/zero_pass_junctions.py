"""Simulated copy of the extracted core.

Reads Magic's flat extraction of the core (one instance per finger, as `signoff extract` writes
it) and writes the netlist that the whole-macro benches simulate:

- the fingers of each schematic device are joined into one instance with the schematic's name,
  terminal order, total width and finger count, so that the benches' probes of MP1, MP2, MW1 and
  MW2 reach the same devices as in the schematic; schematic devices that are alike (the two tail
  units, the divider's MIM units) take the extracted ones in turn;
- each resistor string is walked from its ends (nets the two netlists share) and every unit takes
  the schematic's name, model and inner net names; the extracted capacitors follow the renamed
  nets;
- the junctions that the parasitic PNPs of rail_analog carry get zero area and perimeter: both
  sides of MP1 and MP2, the coil-end side (source) of MA1 and MA2; every other device keeps the
  summed areas of its fingers, taken side by side as the schematic orders its terminals;
- every extracted capacitor is kept.

It fails on a netlist it cannot read, on a device that matches no schematic device, on a device
whose finger count or string length differs from the schematic, and on a replaced junction left
with area.

    python3 layout/zero_pass_junctions.py build/extracted/core.spice build/extracted/core_sim.spice
"""
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCHEMATIC = os.path.join(ROOT, "ip", "core.spice")
JUNCTION = ("ad", "as", "pd", "ps")
# the junctions that rail_analog's PNPs carry, by device and by side in the schematic's order
REPLACED = {"XMP1": JUNCTION, "XMP2": JUNCTION, "XMA1": ("as", "ps"), "XMA2": ("as", "ps")}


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


def kind(dev):
    if "mim" in dev["model"]:
        return "mim"
    if "__res_" in dev["model"]:
        return "res"
    return "mos"


def parse(text):
    """(ports, devices, others) of the one subcircuit in text. A device is a dict with name,
    nodes, model and params; others are the capacitor lines as [name, node, node, value]."""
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
            dev = {"name": words[0], "nodes": pos[:-1], "model": pos[-1].lower(), "params": params}
            fixed = re.search(r"_(\d)p(\d\d)$", dev["model"])
            if kind(dev) == "res" and fixed:  # a fixed-width cell: its width is in its name
                dev["model"] = dev["model"][:fixed.start()]
                params["w"] = float(f"{fixed[1]}.{fixed[2]}")
            devices.append(dev)
        elif words[0][0].lower() == "c":
            if len(words) != 4:
                raise NetlistError(f"capacitor line not understood: {line}")
            number(words[3])
            others.append(words)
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
    if kind(dev) == "mim":
        return (dev["model"], tuple(n), round(p.get("w", 0), 3), round(p.get("l", 0), 3))
    if len(n) != 4:
        raise NetlistError(f"{dev['name']}: a MOS needs four nodes")
    nf = int(p.get("nf", 1))
    return (dev["model"], n[1], n[3], frozenset((n[0], n[2])), round(p["l"], 3),
            round(p["w"] / nf, 3))


def strings(resistors, fixed):
    """Each series string of resistors as (end net, [(resistor, net after it), ...]), walked from
    one end; fixed are the nets that end a string whatever their degree (ports and nets of other
    devices)."""
    touching = {}
    for r in resistors:
        if len(r["nodes"]) != 3:
            raise NetlistError(f"{r['name']}: a resistor needs three nodes")
        for net in r["nodes"][:2]:
            touching.setdefault(net.lower(), []).append(r)
    inner = {net for net, rs in touching.items() if len(rs) == 2 and net not in fixed}
    seen, out = set(), []
    for start in sorted(set(touching) - inner):
        for r in touching[start]:
            if id(r) in seen:
                continue
            path, net = [], start
            while True:
                seen.add(id(r))
                a, b = (x.lower() for x in r["nodes"][:2])
                net = b if a == net else a
                path.append((r, net))
                if net not in inner:
                    break
                r = next(x for x in touching[net] if x is not r)
            out.append((start, path))
    if len(seen) != len(resistors):
        raise NetlistError("a resistor loop with no end")
    return out


def simulated(extracted_text, schematic_text):
    ports, found, caps = parse(extracted_text)
    sports, sdevs, _ = parse(schematic_text)
    if [p.lower() for p in ports] != [p.lower() for p in sports]:
        raise NetlistError(f"ports {ports} differ from the schematic's {sports}")
    lines, rename = {}, {}

    # MOS fingers and MIM units, alike schematic devices taking them in turn
    groups = {}
    for f in found:
        if kind(f) != "res":
            groups.setdefault(signature(f), []).append(f)
    for dev in sdevs:
        if kind(dev) == "res":
            continue
        key = signature(dev)
        p = dev["params"]
        need = 1 if kind(dev) == "mim" else int(p.get("nf", 1))
        pool = groups.get(key, [])
        if len(pool) < need:
            raise NetlistError(f"{dev['name']}: {len(pool)} extracted where {need} are drawn")
        mine, groups[key] = pool[:need], pool[need:]
        words = [dev["name"]] + dev["nodes"] + [dev["model"]]
        if kind(dev) == "mim":
            words += [f"w={p['w']:g}", f"l={p['l']:g}"]
        else:
            total = dict.fromkeys(JUNCTION, 0.0)
            for f in mine:
                fp = f["params"]
                same = f["nodes"][0].lower() == dev["nodes"][0].lower()
                for k in JUNCTION:
                    total[k] += fp.get(k if same else k.translate(str.maketrans("ds", "sd")), 0.0)
            for k in REPLACED.get(dev["name"].upper(), ()):
                total[k] = 0.0
            words += [f"w={p['w']:g}", f"l={p['l']:g}", f"nf={need}"]
            words += [f"{k}={total[k]:.6g}" for k in JUNCTION]
        lines[dev["name"]] = " ".join(words)
    left = sorted(f["name"] for pool in groups.values() for f in pool)
    if left:
        raise NetlistError(f"extracted devices that match no schematic device: {left[:8]}")

    # resistor strings, walked from the same end in both netlists
    def ends(devs, port_list):
        nets = {p.lower() for p in port_list}
        for d in devs:
            if kind(d) != "res":
                nets.update(x.lower() for x in d["nodes"])
        return nets

    sres = [d for d in sdevs if kind(d) == "res"]
    eres = [d for d in found if kind(d) == "res"]
    drawn = {}
    for start, path in strings(eres, ends(found, ports)):
        drawn[frozenset((start, path[-1][1]))] = (start, path)
    for start, path in strings(sres, ends(sdevs, sports)):
        key = frozenset((start, path[-1][1]))
        if key not in drawn:
            raise NetlistError(f"no extracted string from {start} to {path[-1][1]}")
        estart, epath = drawn.pop(key)
        if estart != start:  # walk the drawn string from the other end
            before = [estart] + [n for _, n in epath[:-1]]
            epath = [(r, n) for (r, _), n in zip(reversed(epath), reversed(before))]
        if len(epath) != len(path):
            raise NetlistError(f"string {start} to {path[-1][1]}: {len(epath)} units drawn, "
                               f"{len(path)} in the schematic")
        for (r, net), (e, enet) in zip(path, epath):
            for k in ("w", "l"):
                if abs(e["params"].get(k, 0) / r["params"][k] - 1) > 0.01:
                    raise NetlistError(f"{r['name']}: {k} {e['params'].get(k, 0):g} drawn, "
                                       f"{r['params'][k]:g} in the schematic")
            rename[enet] = net.lower()
            p = r["params"]
            lines[r["name"]] = " ".join([r["name"]] + r["nodes"] + [r["model"], f"w={p['w']:g}", f"l={p['l']:g}"])
    if drawn:
        raise NetlistError(f"extracted resistor strings that match no schematic string: {sorted(map(sorted, drawn))}")

    # the capacitors' nets under the schematic's names and case
    case = {x.lower(): x for d in sdevs for x in d["nodes"]}
    case.update({p.lower(): p for p in ports})
    out = [lines[d["name"]] for d in sdevs]
    for c in caps:
        nets = [rename.get(n.lower(), n.lower()) for n in c[1:3]]
        out.append(" ".join([c[0]] + [case.get(n, n) for n in nets] + [c[3]]))
    text = "* core, extracted; pass-device and well-switch coil-end junctions carried by the parasitic PNPs\n"
    text += ".subckt core " + " ".join(ports) + "\n" + "\n".join(out) + "\n.ends core\n"
    check(text)
    return text


def check(text):
    """Fail if a replaced junction still carries area or perimeter."""
    _, devices, _ = parse(text)
    seen = set()
    for dev in devices:
        name = dev["name"].upper()
        if name in REPLACED:
            seen.add(name)
            for k in REPLACED[name]:
                if dev["params"].get(k, 0.0) != 0.0:
                    raise NetlistError(f"{dev['name']} still carries {k}={dev['params'][k]:g}")
    missing = set(REPLACED) - seen
    if missing:
        raise NetlistError(f"devices whose junctions are replaced are missing: {sorted(missing)}")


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
