"""The current that VG's pull-ups carry into it, read on one-device decks (tests/cases/pullup.sp):
a native follower and a PMOS from the well, each alone on its node with a current source, so the
source's current is the known answer in value and direction. The reading is the post's own
(benches/post/rail_post.py, current_into) on @m[id] and the terminal voltages."""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import rail_post as rp  # noqa: E402


@pytest.fixture(scope="module")
def readings(tmp_path_factory, kit):
    deck = open(os.path.join(ROOT, "tests", "cases", "pullup.sp")).read().replace(".lib KIT", f".lib {kit}")
    path = tmp_path_factory.mktemp("pullup") / "pullup.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300).stdout
    rows = re.findall(r"^(nvt|pmos) case=(\w+) vb=(\S+) vg=(\S+) id=(\S+) known=(\S+)$", out, re.M)
    assert len(rows) == 4, f"expected 4 readings, got {len(rows)}:\n{out[-2000:]}"
    return {(kind, case): tuple(float(x) for x in rest) for kind, case, *rest in rows}


@pytest.mark.parametrize("kind", ["nvt", "pmos"])
@pytest.mark.parametrize("case", ["forward", "reverse"])
def test_current_into_the_gate_node_has_the_known_value_and_sign(readings, kind, case):
    vb, vg, idabs, known = readings[(kind, case)]
    got = float(rp.current_into(idabs, vb, vg))
    # 3 and 4 uA into the node forward, 2 and 1 uA out of it in reverse: a swapped sign, a factor
    # of 2 or a swapped device fails
    assert got == pytest.approx(known, rel=2e-3)


def test_id_is_a_magnitude_so_only_the_terminals_give_the_reverse(readings):
    for kind in ("nvt", "pmos"):
        (_, _, fwd, _), (_, _, rev, _) = readings[(kind, "forward")], readings[(kind, "reverse")]
        assert fwd > 0 and rev > 0
