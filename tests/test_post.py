"""Short tests of the waveform measurements in benches/post/rail_post.py: signals with known
answers, unequal values in both orders where a worst is picked, and inputs that must fail."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import rail_post as rp  # noqa: E402

T = 1 / rp.F_CARRIER


def write_wave(path, cols):
    names = list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols.values()):
            f.write(" ".join(f"{x:.12g}" for x in row) + "\n")
    return str(path)


def damped(t, t0, amp, zeta, fn, final=3.3):
    """A load-step response: a damped sine that starts at t0 with first peak amp (sign kept)."""
    wd = 2 * math.pi * fn * math.sqrt(1 - zeta ** 2)
    s = np.where(t >= t0, np.exp(-zeta * 2 * math.pi * fn * (t - t0)) * np.sin(wd * (t - t0)), 0.0)
    return final + amp * s / np.max(np.abs(s)) if np.any(s) else final + 0 * t


def test_cycle_average_removes_carrier_and_keeps_level():
    t = np.linspace(0, 50 * T, 20001)
    v = 3.3 + 0.05 * np.sin(2 * math.pi * rp.F_CARRIER * t)
    tu, va = rp.cycle_average(t, v)
    assert np.max(np.abs(va - 3.3)) < 1e-4
    assert tu[0] == pytest.approx(T)


def test_settle_time_known_exponential():
    # 3.3 V + 66 mV * exp(-t/5us): inside 6.6 mV (0.2 %) after 5us*ln(10) = 11.51 us
    t = np.linspace(0, 60e-6, 60001)
    v = 3.3 + 0.066 * np.exp(-t / 5e-6)
    assert rp.settle_time(t, v, 0.0, 0.0066, 3.3) == pytest.approx(5e-6 * math.log(10), rel=2e-3)
    # a negative first deviation settles the same way (sign does not matter)
    v2 = 3.3 - 0.066 * np.exp(-t / 5e-6)
    assert rp.settle_time(t, v2, 0.0, 0.0066, 3.3) == pytest.approx(5e-6 * math.log(10), rel=2e-3)


def test_never_settling_is_a_lower_bound_that_says_so(capsys):
    t = np.linspace(0, 10e-6, 101)
    s = rp.settle_time(t, 3.4 + 0 * t, 2e-6, 0.0066, 3.3)
    assert isinstance(s, rp.Bound) and s == pytest.approx(8e-6)
    rp.emit("settle_us", rp.scaled(s, 1e6))
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "settle_us = 8" and out[1].startswith("note: settle_us is a lower bound")


def test_step_figures_count_and_ratio_of_a_known_ring():
    t = np.linspace(0, 100e-6, 100001)
    zeta = 0.3  # successive opposite peaks: exp(-pi z / sqrt(1 - z^2)) = 0.372
    v = damped(t, 10e-6, -0.05, zeta, 100e3)
    settle, over, n, final = rp.step_figures(t, v, 10e-6, 100e-6, 0.0066)
    assert final == pytest.approx(3.3, abs=1e-4)
    assert over == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.03)
    assert n == 1  # the second opposite lobe (0.372^3 of 50 mV = 2.6 mV) stays inside 6.6 mV
    assert 0 < settle < 90e-6


def test_step_figures_no_ring():
    t = np.linspace(0, 60e-6, 6001)
    v = 3.3 + 0.03 * np.exp(-np.clip(t - 5e-6, 0, None) / 3e-6) * (t >= 5e-6)
    settle, over, n, _ = rp.step_figures(t, v, 5e-6, 60e-6, 0.0066)
    assert (over, n) == (0.0, 0)
    assert settle == pytest.approx(3e-6 * math.log(0.03 / 0.0066), rel=0.01)


def test_second_order_pm_known_points():
    assert rp.second_order_pm(0.0) == pytest.approx(76.35, abs=0.05)  # zeta = 1
    # zeta 0.5 -> ratio 0.163 -> 51.8 deg ; zeta 0.3 -> 0.372 -> 33.3 deg
    assert rp.second_order_pm(math.exp(-math.pi * 0.5 / math.sqrt(0.75))) == pytest.approx(51.83, abs=0.05)
    assert rp.second_order_pm(math.exp(-math.pi * 0.3 / math.sqrt(0.91))) == pytest.approx(33.27, abs=0.05)
    with pytest.raises(rp.PostError):
        rp.second_order_pm(1.2)


def test_last_entry_and_first_crossing():
    t = np.linspace(0, 100e-6, 10001)
    v = np.clip(3.3 * t / 50e-6, 0, 3.3)  # reaches 3.267 (1 % low) at 49.5 us
    assert rp.last_entry(t, v, 0.0, 0.99 * 3.3, 1.01 * 3.3) == pytest.approx(49.5e-6, abs=2e-8)
    assert rp.first_crossing(t, v, 10e-6, 2.97) == pytest.approx(45e-6 - 10e-6, abs=1e-9)
    # an output that never arrives: the record's span after t0, marked as a bound
    le = rp.last_entry(t, 3.0 + 0 * t, 10e-6, 3.267, 3.333)
    assert isinstance(le, rp.Bound) and le == pytest.approx(90e-6)
    fc = rp.first_crossing(t, 0 * t, 0.0, 2.97)
    assert isinstance(fc, rp.Bound) and fc == pytest.approx(100e-6)
    assert not isinstance(rp.last_entry(t, v, 0.0, 0.99 * 3.3, 1.01 * 3.3), rp.Bound)


def test_time_high_outside_counts_only_bad_time():
    t = np.linspace(0, 10e-6, 10001)
    vout = np.where(t < 4e-6, 2.5, 3.3)       # outside the window until 4 us
    pg = np.where(t >= 3e-6, 1.8, 0.0)         # PG rises 1 us too early
    assert rp.time_high_outside(t, pg, vout, 1.8) == pytest.approx(1e-6, rel=2e-3)
    pg_late = np.where(t >= 5e-6, 1.8, 0.0)
    assert rp.time_high_outside(t, pg_late, vout, 1.8) == 0.0


def test_efficiency_known_ratio_and_cap_energy():
    t = np.linspace(0, 10e-6, 10001)
    p_in = 10e-3 + 0 * t                        # 10 mW in
    vout = 3.3 + 0 * t
    iload = 2e-3 + 0 * t                        # 6.6 mW out
    assert rp.efficiency(t, p_in, vout, iload, 0, 10e-6) == pytest.approx(0.66, rel=1e-6)
    # the output rising 10 mV in the window stores 0.5 C (3.31^2 - 3.3^2) = 3.305 nJ = 0.33 mW
    vrise = 3.3 + 0.01 * t / 10e-6
    e = rp.efficiency(t, p_in, vrise, iload, 0, 10e-6)
    expect = (np.trapezoid(vrise * iload, t) + 0.5 * 100e-9 * (3.31 ** 2 - 3.3 ** 2)) / 100e-9
    assert e == pytest.approx(expect, rel=1e-6)
    assert e > 0.66 + 0.03  # the energy term is there and has the right sign
    with pytest.raises(rp.PostError):
        rp.efficiency(t, -p_in, vout, iload, 0, 10e-6)


def test_step_bench_picks_the_worse_step_in_either_order(tmp_path, capsys):
    t = np.linspace(0, 120e-6, 240001)
    slow = damped(t, 10e-6, -0.06, 0.3, 60e3) - 3.3   # rings more and longer
    fast = damped(t, 60e-6, 0.03, 0.7, 150e3) - 3.3
    for order in ((slow, fast), (damped(t, 10e-6, -0.03, 0.7, 150e3) - 3.3,
                                 damped(t, 60e-6, 0.06, 0.3, 60e3) - 3.3)):
        v = 3.3 + np.where(t < 60e-6, order[0], 0) + order[1]
        path = write_wave(tmp_path / "wave.txt", {"time": t, "vout": v})
        assert rp.main(["step", "--wave", path, "--at", "10e-6", "--at", "60e-6"]) == 0
        out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(out["overshoot_pct"]) == pytest.approx(37.2, abs=1.5)
        assert float(out["overshoots"]) == 1


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert rp.main(["window", "--wave", str(tmp_path / "none.txt")]) == 2
    bad = tmp_path / "bad.txt"
    bad.write_text("time vout pg\n0 3.3 0\n1e-6 three 0\n")
    assert rp.main(["window", "--wave", str(bad)]) == 2
    short = tmp_path / "short.txt"
    short.write_text("time vout\n0 3.3\n1e-6 3.3\n")
    assert rp.main(["window", "--wave", str(short)]) == 2  # no pg column
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time vout pg\n0 3.3 0\n1e-6 3.3\n")
    assert rp.main(["window", "--wave", str(ragged)]) == 2
    assert "figure" not in capsys.readouterr().out


def test_stab_reports_the_worst_margin_in_either_order(tmp_path, capsys):
    t = np.linspace(0, 60e-6, 120001)
    lo = damped(t, 5e-6, -0.004, 0.5, 100e3) - 3.3      # 51.8 deg
    hi = damped(t, 35e-6, -0.004, 0.3, 100e3) - 3.3     # 33.3 deg
    for a, b in ((lo, hi), (damped(t, 5e-6, -0.004, 0.3, 100e3) - 3.3,
                            damped(t, 35e-6, -0.004, 0.5, 100e3) - 3.3)):
        v = 3.3 + np.where(t < 35e-6, a, 0) + b
        path = write_wave(tmp_path / "wave.txt", {"time": t, "vout": v})
        assert rp.main(["stab", "--wave", path, "--at", "5e-6", "--at", "35e-6", "--span", "25e-6"]) == 0
        out = capsys.readouterr().out
        pm = float([l for l in out.splitlines() if l.startswith("pm_deg")][0].split("=")[1])
        # the final value comes from the window's last fifth, where a little ringing is left:
        # the figure reads about 1 deg low (on the safe side); 51.8 or a factor of 2 would fail
        assert pm == pytest.approx(33.3, abs=1.5)


def test_biasup_start_is_the_slower_stimulus_in_either_order(tmp_path, capsys):
    t = np.linspace(0, 30e-6, 30001)
    def rise(t0, tau):  # 1 uA reached as 1 - exp(-(t - t0)/tau): inside 10 % after tau ln 10
        return np.where(t >= t0, 1e-6 * (1 - np.exp(-np.clip(t - t0, 0, None) / tau)), 0)
    for taus in ((0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)):
        iu = np.where(t < 10e-6, rise(0.1e-6, taus[0]), 0) + np.where(t >= 20e-6, rise(20e-6, taus[1]), 0)
        path = write_wave(tmp_path / "wave.txt", {"time": t, "iunit": iu})
        assert rp.main(["biasup", "--wave", path, "--at", "0.1e-6", "--at", "20e-6", "--span", "9.8e-6"]) == 0
        out = capsys.readouterr().out
        start = float(out.split("start_us =")[1])
        assert start == pytest.approx(0.5 * math.log(10), rel=0.01)


def test_biasup_without_current_fails(tmp_path):
    t = np.linspace(0, 30e-6, 301)
    path = write_wave(tmp_path / "wave.txt", {"time": t, "iunit": 0 * t})
    assert rp.main(["biasup", "--wave", path, "--at", "0.1e-6", "--span", "9.8e-6"]) == 2
