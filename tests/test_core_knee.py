"""Known-answer tests of the knee search in benches/core_knee.sp.

The deck's own control block runs on a stand-in: the core is a 100 kohm load between the coil
ends with an LG net, and the copies of the limiter NMOS are current sources that draw I0 from
their sense sources while their end is more than VK over the other. A floating EMF of peak E puts
E x 100 / 102 across the ends, and the two copies draw on average
2 x I0 x (pi - 2 asin(VK / Vp)) / (2 pi), so 10 uA flows at Vp = VK / cos(pi x 5 uA / I0). The
search must find that peak, and must print no knee where the current never reaches 10 uA or where
the deck's current sense is missing."""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "benches", "core_knee.sp")
VK = 5.25

STAND_IN = """.subckt core AC1 AC2 VOUT VG VB DET VREF GND
rl AC1 AC2 100k
rlg LG GND 1meg
rvb VB GND 1meg
.ends core
"""


def stand_in_deck(i0, params=None, drop=None):
    """The deck with the stand-in core and limiter copies; params overrides .param values, drop
    is a line prefix to leave out."""
    with open(DECK) as f:
        text = f.read()
    lines = []
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".lib "):
            continue
        if low.startswith(".include ip/core.spice"):
            lines.append(STAND_IN.rstrip())
            continue
        if low.startswith("xlim1 "):
            line = f"blim1 d1s 0 i = {i0} * (1 + tanh((v(ac1, ac2) - {VK}) / 2m)) / 2"
        elif low.startswith("xlim2 "):
            line = f"blim2 d2s 0 i = {i0} * (1 + tanh((v(ac2, ac1) - {VK}) / 2m)) / 2"
        if drop and low.startswith(drop):
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    for key, value in (params or {}).items():
        text, n = re.subn(rf"(\.param .*\b{key})=\S+", rf"\g<1>={value}", text)
        assert n == 1, key
    return text


def run(tmp_path, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "knee.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "knee.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=600)
    return out.stdout + out.stderr


# short segments (the stand-in has no loop to settle), from an EMF near its knee
FAST = {"a_start": 5.6, "nhold": 34, "nshort": 34, "nlong": 68, "nmeas": 34}


def knee(log):
    found = re.findall(r"^knee_v\s*=\s*(\S+)", log, re.M)
    return [float(x) for x in found]


def test_the_knee_of_a_known_limiter(tmp_path):
    i0 = 150e-6
    want = VK / math.cos(math.pi * 5e-6 / i0)  # 5.2789 V
    log = run(tmp_path, stand_in_deck(i0, FAST))
    got = knee(log)
    assert len(got) == 1, log[-2000:]
    assert got[0] == pytest.approx(want, abs=3e-3)


def test_no_knee_where_the_current_never_reaches_10_ua(tmp_path):
    log = run(tmp_path, stand_in_deck(2e-6, FAST))
    assert knee(log) == []
    assert "did not come within a factor 2 of 10 uA: no knee" in log


def test_no_knee_without_the_current_sense(tmp_path):
    log = run(tmp_path, stand_in_deck(150e-6, FAST, drop="vlim2 "))
    assert knee(log) == []
    assert "segment 0 did not simulate to its end" in log and "failed" in log
