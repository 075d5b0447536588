"""Current signs of the kit's devices, read on one-device decks (tests/cases/sign.sp)."""
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


@pytest.fixture(scope="module")
def readings(tmp_path_factory, kit):
    deck = open(os.path.join(ROOT, "tests", "cases", "sign.sp")).read().replace(".lib KIT", f".lib {kit}")
    path = tmp_path_factory.mktemp("sign") / "sign.sp"
    path.write_text(deck)
    print("running ngspice on the one-device sign decks")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300).stdout
    rows = re.findall(r"^(pmos|nmos|pnp)(?: vd=(\S+))? ammeter=(\S+) (?:id|ic)=(\S+)$", out, re.M)
    assert len(rows) == 5, f"expected 5 readings, got {len(rows)}:\n{out[-2000:]}"
    return [(kind, vd, float(amm), float(dev)) for kind, vd, amm, dev in rows]


def test_mos_id_is_a_magnitude_and_the_terminals_give_its_direction(readings):
    mos = [r for r in readings if r[0] != "pnp"]
    for kind, vd, ammeter, dev in mos:
        assert dev > 0, f"{kind} at {vd} V: @m[id] {dev} is not positive"
        assert dev == pytest.approx(abs(ammeter), rel=1e-4)
    # into the drain: pass device forward (drain 4.0 V under its 4.5 V source) and reverse (4.6 V)
    (_, _, fwd, _), (_, _, rev, _) = mos[0], mos[1]
    assert fwd < -1e-3 and rev > 1e-3
    (_, _, on, _), (_, _, back, _) = mos[2], mos[3]
    assert on > 0 and back < 0


def test_pnp_collector_current_is_into_the_collector(readings):
    (_, _, ammeter, ic), = [r for r in readings if r[0] == "pnp"]
    # vc's current flows out of the collector into ground; @q[ic] is into the collector
    assert ammeter > 1e-9 and ic == pytest.approx(-ammeter, rel=1e-6)
