"""Known-answer tests of benches/post/loopgain.py on synthetic injection records."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import loopgain  # noqa: E402

F0 = 10e3
TONES = [20e3, 40e3, 70e3, 120e3]
HEADER = """* loop gain run, corner tt, 2 mA
* corner tt
.temp 27
.param vdd=1.8 vin=5.2 load=2 f0=10k f1=20k f2=40k f3=70k f4=120k tinj=40u tstop=170u amp=0.7m
"""


def loop(f, k=70e3, fz=5e3, fp=300e3):
    """A loop of known gain: integrator, PI zero and one pole; crossover near k."""
    s = 2j * math.pi * f
    return (2 * math.pi * k / s) * (1 + 2 * math.pi * fz / s) / (1 + s / (2 * math.pi * fp))


def record(tmp_path, garble=False, short=False, rng_seed=1):
    """Run folder with x (amplifier side) and y = -T x, carrier ripple, a drift, uneven steps."""
    rng = np.random.default_rng(rng_seed)
    tstop = 170e-6 if not short else 60e-6
    steps = rng.uniform(1e-9, 6e-9, size=int(tstop / 3e-9) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < tstop]
    t = np.append(t, tstop)
    x = np.full_like(t, 1.2)
    y = np.full_like(t, 1.2)
    for i, f in enumerate(TONES):
        T = loop(f)
        a = 0.7e-3 / (1 + abs(T))
        ph = 1.3 * i
        x += a * np.sin(2 * math.pi * f * t + ph)
        y += -abs(T) * a * np.sin(2 * math.pi * f * t + ph + np.angle(T))
    ripple = 2e-3 * np.sin(2 * math.pi * 13.56e6 * t) + 0.5e-3 * np.sin(2 * math.pi * 27.12e6 * t + 0.4)
    drift = 1e-3 * t / tstop
    x += ripple + drift
    y += ripple + drift
    folder = tmp_path / "tt_2"
    folder.mkdir()
    (folder / "run.sp").write_text(HEADER)
    with open(folder / "wave.txt", "w") as fh:
        fh.write(" time v(fba) v(fbd) v(vout)\n")
        for n, (ti, xi, yi) in enumerate(zip(t, x, y)):
            if garble and n == len(t) // 2:
                fh.write(f" {ti:.9e} {xi:.9e} nan-garbled\n")
                continue
            fh.write(f" {ti:.12e} {xi:.9e} {yi:.9e} {3.3:.6e}\n")
    return folder


def expected_crossover():
    f = np.logspace(math.log10(TONES[0]), math.log10(TONES[-1]), 20001)
    g = np.abs(loop(f))
    i = int(np.argmax(g < 1.0))
    return f[i], 180 + math.degrees(np.angle(loop(f[i])))


def test_gain_and_phase_at_each_tone(tmp_path):
    folder = record(tmp_path)
    corner, load, pts, fc, pm = loopgain.analyse(str(folder))
    assert corner == "tt" and load == 2
    for f, g, ph in pts:
        T = loop(f)
        assert g == pytest.approx(abs(T), rel=0.02)
        want = math.degrees(np.angle(T))
        want = want - 360 if want > 0 else want
        assert ph == pytest.approx(want, abs=1.0)


def test_crossover_and_margin(tmp_path):
    folder = record(tmp_path)
    _, _, _, fc, pm = loopgain.analyse(str(folder))
    fc_true, pm_true = expected_crossover()
    # interpolated between tones: within a few percent and a few degrees
    assert fc == pytest.approx(fc_true, rel=0.08)
    assert pm == pytest.approx(pm_true, abs=4.0)


def test_main_writes_table(tmp_path):
    folder = record(tmp_path)
    out = tmp_path / "loopgain.md"
    out.write_text("# Loop gain\n\nText kept.\n\n<!-- loopgain table -->\nold\n<!-- end of loopgain table -->\n\nTail kept.\n")
    assert loopgain.main(["--out", str(out), str(folder)]) == 0
    text = out.read_text()
    assert "Text kept." in text and "Tail kept." in text and "old" not in text
    assert "| tt | 2 |" in text


def test_garbled_record_fails(tmp_path):
    folder = record(tmp_path, garble=True)
    with pytest.raises(loopgain.PostError):
        loopgain.analyse(str(folder))
    assert loopgain.main([str(folder)]) == 2


def test_short_record_fails(tmp_path):
    folder = record(tmp_path, short=True)
    with pytest.raises(loopgain.PostError):
        loopgain.analyse(str(folder))


def test_no_crossover_between_tones_fails():
    pts = [(20e3, 50.0, -120.0), (40e3, 20.0, -130.0), (70e3, 8.0, -140.0), (120e3, 3.0, -150.0)]
    with pytest.raises(loopgain.PostError):
        loopgain.crossover(pts)
