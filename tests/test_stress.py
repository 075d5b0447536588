"""Short tests of the terminal-stress figure (benches/post/stress.py): known answers through a real
ngspice run, unequal stresses in both orders, and listings that must fail."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
STRESS = os.path.join(HERE, "..", "benches", "post", "stress.py")
sys.path.insert(0, os.path.dirname(STRESS))
import stress  # noqa: E402

LISTING = """\
  2559 : m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5 y a 0 0 x1.xm1:nhv_model l= 5.0e-01 w= 1.0e+00
  2560 : q.x2.q1 0 vb ac1 0 pnpmodel
  3053 : m.x1.xm2.msky130_fd_pr__pfet_g5v0d10v5 y a vdd vdd x1.xm2:phv_model l= 5.0e-01 w= 2.0e+00
"""


def test_pairs_of_a_known_listing():
    devs = stress.mos_devices(LISTING)
    assert [d[0] for d in devs] == ["m.x1.xm1.msky130_fd_pr__nfet_g5v0d10v5",
                                    "m.x1.xm2.msky130_fd_pr__pfet_g5v0d10v5"]
    pairs = stress.node_pairs(devs)
    # xm1: y-a y-0 a-0 (0-0 skipped); xm2: y-vdd a-vdd (y-a again, vdd-vdd skipped)
    assert set(pairs) == {("a", "y"), ("0", "y"), ("0", "a"), ("vdd", "y"), ("a", "vdd")}
    script = stress.control_script(pairs)
    assert script.startswith("*ng_script\n.control\n")
    assert "vecmax(abs(v(y)))" in script and "v(0)" not in script


@pytest.mark.parametrize("text", ["", "  12 : r1 a b 1k\n", "  12 : m1 a b\n"])
def test_garbled_listings_fail(tmp_path, text):
    lst = tmp_path / "x.lst"
    lst.write_text(text)
    assert stress.main(["stress.py", str(lst), str(tmp_path / "s.ctl")]) == 2
    assert not (tmp_path / "s.ctl").exists()


def test_run_script_saves_every_node_but_ground_then_runs():
    script = stress.run_script(stress.node_pairs(stress.mos_devices(LISTING)))
    assert script.splitlines()[2:-1] == ["save v(a)", "save v(vdd)", "save v(y)", "run"]


def test_missing_listing_fails(tmp_path):
    assert stress.main(["stress.py", str(tmp_path / "none.lst"), str(tmp_path / "s.ctl")]) == 2


DECK = """stress test deck
.lib {kit} tt
* m1 sees {a1} V drain to source at the end of the ramp; m2 sees {a2} V gate to body
va d1 0 pwl(0 0 1u {a1})
vb g2 0 pwl(0 0.5 1u {a2})
vc n 0 0.2
xm1 d1 n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xm2 n g2 n 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.tran 20n 1u
.control
save v(d1)
listing e > expanded.lst
shell python3 {stress} expanded.lst stress.ctl run.ctl
source run.ctl
source stress.ctl
.endc
.end
"""


@pytest.mark.parametrize("a1,a2,worst", [(4.2, 2.9, 4.2), (2.9, 4.2, 4.2)])
def test_known_stress_through_ngspice(tmp_path, kit, a1, a2, worst):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = tmp_path / "t.sp"
    deck.write_text(DECK.format(kit=kit, a1=a1, a2=a2, stress=os.path.abspath(STRESS)))
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    line = [l for l in out.splitlines() if l.startswith("vmos_max_v =")]
    assert line, out[-2000:]
    assert float(line[0].split("=")[1]) == pytest.approx(worst, abs=1e-3)
    who = [l for l in out.splitlines() if l.startswith("vmos_worst:")][0]
    assert set(who.split(":")[1].split()) == ({"0", "d1"} if a1 > a2 else {"0", "g2"})


def test_window_script_masks_time_and_names_its_figure():
    pairs = stress.node_pairs(stress.mos_devices(LISTING))
    script = stress.control_script(pairs, ("vmos_en_v", 7.5e-05, 7.7e-05))
    assert "let vmos_mask = (time ge 7.5e-05) * (time le 7.7e-05)" in script
    assert "vecmax(abs(v(y)) * vmos_mask)" in script
    assert 'echo "vmos_en_v = $&vmos_best"' in script and "vmos_max_v" not in script


@pytest.mark.parametrize("window", [["--window", "vmos_en_v", "2e-6", "1e-6"],
                                    ["--window", "vmos_en_v", "1e-6"],
                                    ["--window", "Bad-name", "0", "1e-6"]])
def test_bad_windows_fail(tmp_path, window):
    lst = tmp_path / "x.lst"
    lst.write_text(LISTING)
    assert stress.main(["stress.py", str(lst), str(tmp_path / "s.ctl")] + window) == 2
    assert not (tmp_path / "s.ctl").exists()


WINDOW_DECK = """window stress test deck
.lib {kit} tt
* m1 sees 4.2 V drain to source at 1 us and 2.9 V from 1.5 us on
va d1 0 pwl(0 0 1u 4.2 1.2u 4.2 1.5u 2.9 3u 2.9)
xm1 d1 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.tran 20n 3u
.control
listing e > expanded.lst
shell python3 {stress} expanded.lst stress.ctl run.ctl
source run.ctl
shell python3 {stress} expanded.lst late.ctl --window vmos_late_v {t0} 3e-6
source stress.ctl
source late.ctl
.endc
.end
"""


@pytest.mark.parametrize("t0,late", [(1.6e-6, 2.9), (0.9e-6, 4.2)])
def test_window_through_ngspice(tmp_path, kit, t0, late):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = tmp_path / "t.sp"
    deck.write_text(WINDOW_DECK.format(kit=kit, stress=os.path.abspath(STRESS), t0=t0))
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    whole = [l for l in out.splitlines() if l.startswith("vmos_max_v =")]
    part = [l for l in out.splitlines() if l.startswith("vmos_late_v =")]
    assert whole and part, out[-2000:]
    assert float(whole[0].split("=")[1]) == pytest.approx(4.2, abs=1e-3)
    assert float(part[0].split("=")[1]) == pytest.approx(late, abs=1e-3)
