"""The parasitic PNPs of ip/rail_analog.spice carry the pass devices' p+/n-well junctions (design
review R10): each PNP's emitter saturation current must equal jss x area + jsws x perimeter of
the junctions it replaces, and those junctions must be gone from the pass devices.

The geometry comes from the pass devices' lines in ip/core.spice (w, nf; the kit's convention of
0.29 um of diffusion per side of a finger); jss, jsws and the PNP's is are read from the kit's
cards by ngspice (showmod) at tt; m from ip/rail_analog.spice. A second run checks that ngspice
honours a fractional m on the kit's PNP subcircuit."""
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def instance(path, name):
    with open(path) as f:
        for line in f:
            if line.split() and line.split()[0].upper() == name.upper():
                return line.split("$")[0]
    raise AssertionError(f"{name} not found in {path}")


def params(line):
    return {k.lower(): float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def junctions(w, nf):
    """(source area m2, source perimeter m), (drain area, drain perimeter) of a fingered device."""
    wf = w / nf
    s, d = int((nf + 2) // 2), int((nf + 1) // 2)
    return ((s * wf * 0.29e-12, 2 * s * (wf + 0.29) * 1e-6),
            (d * wf * 0.29e-12, 2 * d * (wf + 0.29) * 1e-6))


def ngspice(tmp_path, deck):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "t.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300).stdout


def card_values(tmp_path, kit):
    out = ngspice(tmp_path, f"""cards
.lib {kit} tt
ve e 0 0.5
xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
xm 0 0 e e sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 nf=48
.op
.control
run
showmod q.xq.qsky130_fd_pr__pnp_05v5_w3p40l3p40 : is
showmod m.xm.msky130_fd_pr__pfet_g5v0d10v5 : jss jsws
.endc
.end
""")
    vals = {}
    for key in ("is", "jss", "jsws"):
        m = re.search(rf"^\s*{key}\s+([-+0-9.eE]+)\s*$", out, re.M)
        assert m, f"{key} not in ngspice's showmod output:\n{out[-1500:]}"
        vals[key] = float(m.group(1))
    return vals


def test_pnp_saturation_currents_equal_the_replaced_junctions(tmp_path, kit):
    card = card_values(tmp_path, kit)
    core = os.path.join(ROOT, "ip", "core.spice")
    rail = os.path.join(ROOT, "ip", "rail_analog.spice")
    drain_is = 0.0
    for mp, q in (("XMP1", "XQAC1"), ("XMP2", "XQAC2")):
        p = params(instance(core, mp))
        for k in ("ad", "as", "pd", "ps"):
            assert p[k] == 0, f"{mp} still carries its own junction ({k}={p[k]})"
        (a_s, p_s), (a_d, p_d) = junctions(p["w"], int(p["nf"]))
        coil_is = card["jss"] * a_s + card["jsws"] * p_s
        drain_is += card["jss"] * a_d + card["jsws"] * p_d
        m = params(instance(rail, q))["m"]
        assert m * card["is"] == pytest.approx(coil_is, rel=0.01), q
    m_out = params(instance(rail, "XQOUT"))["m"]
    assert m_out * card["is"] == pytest.approx(drain_is, rel=0.01), "XQOUT"


def test_well_switch_pnps_carry_the_coil_side_junctions(tmp_path, kit):
    """The active well switches' coil-end diffusions sit in the same well: their junctions are in
    XQAW1 and XQAW2 (one strip each, as = w x 0.29, ps = 2 (w + 0.29)), not in the MOS."""
    card = card_values(tmp_path, kit)
    core = os.path.join(ROOT, "ip", "core.spice")
    rail = os.path.join(ROOT, "ip", "rail_analog.spice")
    for ma, q, end in (("XMA1", "XQAW1", "AC1"), ("XMA2", "XQAW2", "AC2")):
        line = instance(core, ma)
        assert line.split()[3].upper() == end, f"{ma}: source is not {end}"
        p = params(line)
        assert p["as"] == 0 and p["ps"] == 0, f"{ma} still carries its coil-side junction"
        junction_is = card["jss"] * p["w"] * 0.29e-12 + card["jsws"] * 2 * (p["w"] + 0.29) * 1e-6
        m = params(instance(rail, q))["m"]
        assert m * card["is"] == pytest.approx(junction_is, rel=0.01), q


def test_ngspice_honours_a_fractional_m_on_the_kit_pnp(tmp_path, kit):
    out = ngspice(tmp_path, f"""m
.lib {kit} tt
ve1 e1 0 0.5
ve2 e2 0 0.5
xq1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=506.98
.op
.control
run
let r = i(ve2) / i(ve1)
echo "ratio = $&r"
.endc
.end
""")
    m = re.search(r"^ratio = ([-+0-9.eE]+)", out, re.M)
    assert m, out[-1500:]
    assert float(m.group(1)) == pytest.approx(506.98, rel=1e-3)
