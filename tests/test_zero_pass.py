"""Tests of the simulated copy of the extracted core (layout/zero_pass_junctions.py).

The extraction is made up from ip/core.spice as Magic writes one: a line a finger with the
channel ends in either order, fixed-width resistor cells with their inner nets renamed and some
strings walked backwards, one line a MIM unit, and wiring capacitors on inner nets. The copy must
give back every schematic device under its own name with the summed junctions, zero the junctions
that rail_analog's PNPs carry, and fail where the extraction does not match."""
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import zero_pass_junctions as zp  # noqa: E402

with open(zp.SCHEMATIC) as f:
    SCHEMATIC = f.read()


def extraction(drop=None, extra=None):
    """A made-up flat extraction of the schematic; each finger carries ad = 1, as = 2 on its own
    drain and source, pd = 10, ps = 20. drop: a device name whose first finger is left out."""
    ports, devices, _ = zp.parse(SCHEMATIC)
    lines, n = [], 0
    inner = {}
    for dev in devices:
        nodes = [x.lower() if x not in ports else x for x in dev["nodes"]]
        p = dev["params"]
        if zp.kind(dev) == "mim":
            lines.append(f"X{n} {' '.join(nodes)} {dev['model']} l={p['l']:g} w={p['w']:g}")
            n += 1
        elif zp.kind(dev) == "res":
            a, b = (inner.setdefault(x, f"net_{len(inner)}") if re.fullmatch(r"[de]\d_\d+", x) else x
                    for x in nodes[:2])
            if n % 2:
                a, b = b, a
            lines.append(f"X{n} {a} {b} {nodes[2]} {dev['model']}_0p35 l={p['l']:g}")
            n += 1
        else:
            nf = int(p.get("nf", 1))
            for k in range(nf):
                if dev["name"] == drop and k == 0:
                    continue
                d, g, s, b = nodes
                one = "ad=1 pd=10 as=2 ps=20"
                if k % 2:
                    d, s, one = s, d, "ad=2 pd=20 as=1 ps=10"
                lines.append(f"X{n} {d} {g} {s} {b} {dev['model']} {one} w={p['w'] / nf:g} l={p['l']:g}")
                n += 1
    lines.append(f"Cw0 {inner['d1_4']} GND 1.5e-16")
    lines.append("Cw1 x1 x2 3e-15")
    lines += extra or []
    return ".subckt core " + " ".join(ports) + "\n" + "\n".join(lines) + "\n.ends core\n"


def devices(text):
    return {d["name"]: d for d in zp.parse(text)[1]}


def test_every_device_comes_back_with_its_junctions():
    out = zp.simulated(extraction(), SCHEMATIC)
    got, want = devices(out), devices(SCHEMATIC)
    assert list(got) == list(want)
    for name, dev in want.items():
        assert got[name]["nodes"] == dev["nodes"] and got[name]["model"] == dev["model"], name
        for k in ("w", "l"):
            assert got[name]["params"][k] == pytest.approx(dev["params"][k]), (name, k)
    nf = int(want["XMN1"]["params"]["nf"])
    assert got["XMN1"]["params"]["ad"] == pytest.approx(nf)  # each finger's drain side, either way round
    assert got["XMLT1"]["params"]["as"] == pytest.approx(2.0)


def test_replaced_junctions_are_zero():
    got = devices(zp.simulated(extraction(), SCHEMATIC))
    for name in ("XMP1", "XMP2"):
        assert all(got[name]["params"][k] == 0 for k in zp.JUNCTION), name
    for name in ("XMA1", "XMA2"):  # the coil end is the source
        assert got[name]["params"]["as"] == got[name]["params"]["ps"] == 0
        assert got[name]["params"]["ad"] > 0 and got[name]["params"]["pd"] > 0
    assert got["XMW1"]["params"]["ad"] > 0


def test_strings_and_their_capacitors_take_the_schematic_nets():
    out = zp.simulated(extraction(), SCHEMATIC)
    assert "Cw0 D1_4 GND 1.5e-16" in out
    assert "Cw1 X1 X2 3e-15" in out
    assert "net_" not in out
    assert devices(out)["XRB2_3"]["nodes"] == ["E2_2", "RE", "GND"]


@pytest.mark.parametrize("drop, extra, message", [
    ("XMP2", None, "XMP2"),
    (None, ["X999 AC1 net_x GND sky130_fd_pr__res_high_po_0p35 l=400"], "string"),
    (None, ["X999 AC1 VG VOUT VB sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=3 l=0.5"],
     "match no schematic device"),
])
def test_a_mismatch_fails(drop, extra, message):
    with pytest.raises(zp.NetlistError, match=message):
        zp.simulated(extraction(drop, extra), SCHEMATIC)


def test_a_replaced_junction_with_area_fails():
    out = zp.simulated(extraction(), SCHEMATIC)
    bad = re.sub(r"(XMA2 .*) as=0 ", r"\1 as=2.32 ", out)
    assert bad != out
    with pytest.raises(zp.NetlistError, match="XMA2 still carries as"):
        zp.check(bad)
    with pytest.raises(zp.NetlistError, match="missing"):
        zp.check("\n".join(l for l in out.splitlines() if not l.startswith("XMP1 ")))


def test_main_writes_the_copy_and_fails_without_it(tmp_path):
    good, bad = tmp_path / "core.spice", tmp_path / "bad.spice"
    good.write_text(extraction())
    bad.write_text(extraction(drop="XMP1"))
    assert zp.main(["x", str(good), str(tmp_path / "sim.spice")]) == 0
    assert (tmp_path / "sim.spice").read_text().startswith("* core, extracted")
    assert zp.main(["x", str(bad), str(tmp_path / "sim2.spice")]) == 1
    assert not (tmp_path / "sim2.spice").exists()
