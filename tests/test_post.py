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


def test_second_order_pm_known_points():
    assert rp.second_order_pm(0.0) == pytest.approx(76.35, abs=0.05)  # zeta = 1
    # zeta 0.5 -> ratio 0.163 -> 51.8 deg ; zeta 0.3 -> 0.372 -> 33.3 deg
    assert rp.second_order_pm(math.exp(-math.pi * 0.5 / math.sqrt(0.75))) == pytest.approx(51.83, abs=0.05)
    assert rp.second_order_pm(math.exp(-math.pi * 0.3 / math.sqrt(0.91))) == pytest.approx(33.27, abs=0.05)
    with pytest.raises(rp.PostError):
        rp.second_order_pm(1.2)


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


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert rp.main(["window", "--vdd", "1.8", "--wave", str(tmp_path / "none.txt")]) == 2
    bad = tmp_path / "bad.txt"
    bad.write_text("time vout pg\n0 3.3 0\n1e-6 three 0\n")
    assert rp.main(["window", "--vdd", "1.8", "--wave", str(bad)]) == 2
    short = tmp_path / "short.txt"
    short.write_text("time vout\n0 3.3\n1e-6 3.3\n")
    assert rp.main(["window", "--vdd", "1.8", "--wave", str(short)]) == 2  # no pg column
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time vout pg\n0 3.3 0\n1e-6 3.3\n")
    assert rp.main(["window", "--vdd", "1.8", "--wave", str(ragged)]) == 2
    nan = tmp_path / "nan.txt"
    nan.write_text("time vout pg\n0 3.3 0\n1e-6 nan 0\n2e-6 3.3 0\n")
    assert rp.main(["window", "--vdd", "1.8", "--wave", str(nan)]) == 2
    assert "figure" not in capsys.readouterr().out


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


def figures(capsys):
    return {k.strip(): float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines()
                                              if " = " in line and not line.startswith("note"))}


def response(t, t0, zeta, fn, amp, tail=0.0, tau=30e-6):
    """The output's change after a load step at t0: a damped cosine that starts at amp and ends
    at 0, plus a slow exponential tail that moves the final value by tail."""
    x = np.clip(t - t0, 0, None)
    sigma, wd = zeta * 2 * math.pi * fn, 2 * math.pi * fn * math.sqrt(1 - zeta ** 2)
    return np.where(t >= t0, amp * np.exp(-sigma * x) * np.cos(wd * x) + tail * (1 - np.exp(-x / tau)), 0.0)


def carrier(t, amp=0.01):
    return amp * np.sin(2 * math.pi * rp.F_CARRIER * t)


def test_first_crossing_times_from_t0_and_fails_when_already_past():
    t = np.linspace(0, 100e-6, 10001)
    v = np.clip(3.3 * t / 50e-6, 0, 3.3)  # 2.97 V at 45 us
    assert rp.first_crossing(t, v, 10e-6, 2.97) == pytest.approx(35e-6, abs=1e-9)
    assert rp.last_entry(t, v, 0.0, 0.99 * 3.3, 1.01 * 3.3) == pytest.approx(49.5e-6, abs=2e-8)
    fc = rp.first_crossing(t, 0 * t, 0.0, 2.97)
    assert isinstance(fc, rp.Bound) and fc == pytest.approx(100e-6)
    with pytest.raises(rp.PostError):
        rp.first_crossing(t, v, 60e-6, 2.97)  # already above at t0: a PG stuck high


def test_step_lobes_from_the_load_edge_with_a_pre_step_offset():
    t = np.linspace(0, 60e-6, 60001)
    # 10 mV above the final value before the step, then a -50 mV dip ringing +22 and -9.9 mV
    dev = np.where(t < 10e-6, 0.010, 0.0)
    for t_peak, amp in ((12e-6, -0.050), (20e-6, 0.022), (28e-6, -0.0099)):
        dev += amp * np.exp(-((t - t_peak) / 1.5e-6) ** 2)
    v = 3.3 + dev
    settle, over, n, final = rp.step_figures(t, v, 10e-6, 60e-6, 0.0066, -1)
    assert final == pytest.approx(3.3, abs=1e-6)
    assert over == pytest.approx(22 / 50, rel=0.02)  # not 50/10
    assert n == 2  # both later lobes are outside the band
    assert 18e-6 < settle < 22e-6
    with pytest.raises(rp.PostError):
        rp.step_figures(t, 3.3 + 0 * t, 10e-6, 60e-6, 0.0066, -1)  # no response


def step_record(tmp_path, up, down, t_up=20e-6, t_down=80e-6, t_end=140e-6):
    t = np.arange(0, t_end, 1 / rp.F_CARRIER / 8)
    iset = np.where((t >= t_up) & (t < t_down), 2.0, 0.05)
    v = 3.3 + np.where(t < t_down, up(t), 0) + down(t) + carrier(t)
    return write_wave(tmp_path / "wave.txt", {"time": t, "vout": v, "iset": iset})


def test_step_bench_settling_band_and_the_worse_step_in_either_order(tmp_path, capsys):
    # dips of 33 mV decaying with 2 us and 4 us: inside 6.6 mV (0.2 %) after tau ln 5
    slow = lambda t0, sign: (lambda t: sign * 0.033 * np.exp(-np.clip(t - t0, 0, None) / 4e-6) * (t >= t0))
    fast = lambda t0, sign: (lambda t: sign * 0.033 * np.exp(-np.clip(t - t0, 0, None) / 2e-6) * (t >= t0))
    for up, down, worst in ((slow(20e-6, -1), fast(80e-6, 1), 4), (fast(20e-6, -1), slow(80e-6, 1), 4)):
        path = step_record(tmp_path, up, down)
        assert rp.main(["step", "--wave", path, "--at", "20e-6", "--at", "80e-6"]) == 0
        out = figures(capsys)
        assert out["settle_us"] == pytest.approx(worst * math.log(5), rel=0.02)
        # the tails never cross their final value: what is left is the averaging's rounding
        assert out["overshoot_pct"] == pytest.approx(0, abs=1e-3) and out["overshoots"] == 0


def test_step_overshoot_inside_the_band_in_either_order(tmp_path, capsys):
    # a first deviation of 15 mV, then a swing of 4.6 mV past the final value (inside 6.6 mV):
    # 30.7 %, where counting lobes outside the band alone would read 0; a 2.0 mV swing after the
    # other step (13.3 %) is not the worst in either order
    def swing(t0, sign, first, past):
        def dev(t):
            x = np.clip(t - t0, 0, None) * (t >= t0)
            return sign * (first * np.exp(-((x - 3e-6) / 1.5e-6) ** 2)
                           - past * np.exp(-((x - 20e-6) / 5e-6) ** 2)) * (t >= t0)
        return dev
    for up, down, pct in ((swing(20e-6, -1, 0.015, 0.002), swing(80e-6, 1, 0.015, 0.0046), 30.67),
                          (swing(20e-6, -1, 0.015, 0.0046), swing(80e-6, 1, 0.015, 0.002), 30.67)):
        path = step_record(tmp_path, up, down)
        assert rp.main(["step", "--wave", path, "--at", "20e-6", "--at", "80e-6"]) == 0
        out = figures(capsys)
        assert out["overshoot_pct"] == pytest.approx(pct, abs=0.3)
        assert out["overshoots"] == 0  # no later lobe leaves the band
    # a return that stays on the first deviation's side counts nothing, in the band or not
    t = np.linspace(0, 60e-6, 60001)
    v = 3.3 - 0.015 * np.exp(-((t - 13e-6) / 1.5e-6) ** 2) - 0.005 * np.exp(-((t - 30e-6) / 5e-6) ** 2)
    assert rp.step_figures(t, v, 10e-6, 60e-6, 0.0066, -1)[1] == pytest.approx(0, abs=1e-6)


def test_step_bench_ring_count_and_ratio_in_either_order(tmp_path, capsys):
    ring = lambda t0, sign, zeta: (lambda t: sign * response(t, t0, zeta, 60e3, 0.05))
    for up, down in ((ring(20e-6, -1, 0.3), ring(80e-6, 1, 0.7)), (ring(20e-6, -1, 0.7), ring(80e-6, 1, 0.3))):
        path = step_record(tmp_path, up, down)
        assert rp.main(["step", "--wave", path, "--at", "20e-6", "--at", "80e-6"]) == 0
        out = figures(capsys)
        # the damped cosine's first opposite extreme: 19.5 mV of 50 mV
        x = np.linspace(0, 20e-6, 200001)
        ratio = np.max(-response(x, 0, 0.3, 60e3, 1.0))
        assert ratio == pytest.approx(0.390, abs=0.002)
        assert out["overshoot_pct"] == pytest.approx(100 * ratio, abs=1)
        assert out["overshoots"] == 2  # +19.5 mV and then -7.6 mV, both outside 6.6 mV


def test_step_final_value_from_the_last_span_and_a_moving_tail_is_a_bound(tmp_path, capsys):
    # slow tails of 20 mV (tau 15 us) and 20 mV (tau 8 us): inside 6.6 mV after tau ln(20/6.6);
    # each load held 130 us, so the final value is the settled level in either order
    tail = lambda t0, sign, tau: (lambda t: sign * 0.020 * np.exp(-np.clip(t - t0, 0, None) / tau) * (t >= t0))
    for up, down in ((tail(20e-6, -1, 15e-6), tail(150e-6, 1, 8e-6)), (tail(20e-6, -1, 8e-6), tail(150e-6, 1, 15e-6))):
        path = step_record(tmp_path, up, down, t_down=150e-6, t_end=280e-6)
        assert rp.main(["step", "--wave", path, "--at", "20e-6", "--at", "150e-6"]) == 0
        out = figures(capsys)
        assert out["settle_us"] == pytest.approx(15 * math.log(20 / 6.6), rel=0.02)
    # held 40 us, the 15 us tail still moves 1.3 mV between the last two 8 us spans: no final value,
    # so the settling is the window's length as a lower bound, whichever step is slower
    for up, down in ((tail(20e-6, -1, 15e-6), tail(60e-6, 1, 4e-6)), (tail(20e-6, -1, 4e-6), tail(60e-6, 1, 15e-6))):
        path = step_record(tmp_path, up, down, t_down=60e-6, t_end=100e-6)
        assert rp.main(["step", "--wave", path, "--at", "20e-6", "--at", "60e-6"]) == 0
        lines = capsys.readouterr().out.splitlines()
        settle = next(float(line.split(" = ")[1]) for line in lines if line.startswith("settle_us = "))
        assert settle == pytest.approx(40, abs=0.1)
        assert any(line.startswith("note: settle_us is a lower bound") for line in lines)
    # a window shorter than three final spans cannot give a final value
    path = step_record(tmp_path, tail(20e-6, -1, 4e-6), tail(40e-6, 1, 4e-6), t_down=40e-6, t_end=60e-6)
    assert rp.main(["step", "--wave", path, "--at", "20e-6", "--at", "40e-6"]) == 2


def test_step_bench_without_a_load_step_fails(tmp_path):
    t = np.arange(0, 60e-6, 1 / rp.F_CARRIER / 8)
    v = 3.3 + response(t, 20e-6, 0.5, 60e3, -0.05)
    path = write_wave(tmp_path / "wave.txt", {"time": t, "vout": v, "iset": 0.05 + 0 * t})
    assert rp.main(["step", "--wave", path, "--at", "20e-6"]) == 2


def stab_record(tmp_path, zetas, tails, steps=(10e-6, 70e-6), t_end=130e-6, amp=-0.003):
    t = np.arange(0, t_end, 1 / rp.F_CARRIER / 8)
    v = 3.3 + carrier(t)
    iset = 0.05 + 0 * t
    for t0, zeta, tail in zip(steps, zetas, tails):
        v = v + response(t, t0, zeta, 100e3, amp, tail)
        iset = iset + 0.02 * (t >= t0)
    return write_wave(tmp_path / "wave.txt", {"time": t, "vout": v, "iset": iset})


def test_pm_from_zeta_known_points():
    assert rp.pm_from_zeta(0.5) == pytest.approx(51.83, abs=0.05)
    assert rp.pm_from_zeta(0.3) == pytest.approx(33.27, abs=0.05)
    with pytest.raises(rp.PostError):
        rp.pm_from_zeta(0.0)


@pytest.mark.parametrize("tails", [(0.0, 0.0), (0.002, -0.002)])
def test_stab_fits_the_damping_in_either_order_with_and_without_a_slow_tail(tmp_path, capsys, tails):
    for zetas in ((0.5, 0.3), (0.3, 0.5)):
        path = stab_record(tmp_path, zetas, tails)
        assert rp.main(["stab", "--wave", path, "--at", "10e-6", "--at", "70e-6", "--span", "60e-6"]) == 0
        assert figures(capsys)["pm_deg"] == pytest.approx(33.27, abs=0.5)  # 51.8 would be the best


def test_stab_fails_without_a_step_a_mode_or_enough_window(tmp_path):
    t = np.arange(0, 60e-6, 1 / rp.F_CARRIER / 8)
    flat = write_wave(tmp_path / "flat.txt", {"time": t, "vout": 3.3 + carrier(t), "iset": 0.05 + 0.02 * (t >= 10e-6)})
    assert rp.main(["stab", "--wave", flat, "--at", "10e-6", "--span", "45e-6"]) == 2
    noedge = stab_record(tmp_path, (0.3,), (0.0,), steps=(10e-6,), t_end=60e-6)
    data = rp.load(noedge)
    data["iset"][:] = 0.05
    path = write_wave(tmp_path / "noedge.txt", data)
    assert rp.main(["stab", "--wave", path, "--at", "10e-6", "--span", "45e-6"]) == 2
    # an overdamped response (two real poles) fits no oscillating mode
    x = np.clip(t - 10e-6, 0, None)
    over = 3.3 - 0.003 * (np.exp(-x / 2e-6) - np.exp(-x / 8e-6)) + carrier(t)
    path = write_wave(tmp_path / "over.txt", {"time": t, "vout": over, "iset": 0.05 + 0.02 * (t >= 10e-6)})
    assert rp.main(["stab", "--wave", path, "--at", "10e-6", "--span", "45e-6"]) == 2
    # a window shorter than one period of the mode
    short = stab_record(tmp_path, (0.3,), (0.0,), steps=(10e-6,), t_end=60e-6)
    assert rp.main(["stab", "--wave", short, "--at", "10e-6", "--span", "6e-6"]) == 2


def test_pdn_times_from_en_and_fails_on_pg_high_at_en(tmp_path, capsys):
    t = np.arange(0, 105e-6, 1 / rp.F_CARRIER / 8)
    # output falls to 2.8 V in power-down, climbs from EN (75 us) to 3.3 V at 85 us
    vout = np.interp(t, [0, 25e-6, 75e-6, 85e-6, 105e-6], [3.3, 3.3, 2.8, 3.3, 3.3]) + carrier(t)
    pg = np.where(t >= 95e-6, 1.8, 0.0)
    path = write_wave(tmp_path / "wave.txt", {"time": t, "vout": vout, "pg": pg})
    assert rp.main(["pdn", "--wave", path, "--en", "75e-6", "--vdd", "1.8"]) == 0
    out = figures(capsys)
    # 3.267 V (1 % low) is reached 9.34 us after EN; 2.97 V at 3.4 us; PG at 20 us
    assert out["vout_us"] == pytest.approx(10 * (3.267 - 2.8) / 0.5, abs=0.05)
    assert out["entry_us"] == pytest.approx(10 * (2.97 - 2.8) / 0.5, abs=0.05)
    assert out["pg_us"] == pytest.approx(20, abs=0.01)
    stuck = write_wave(tmp_path / "stuck.txt", {"time": t, "vout": vout, "pg": 1.8 + 0 * t})
    assert rp.main(["pdn", "--wave", stuck, "--en", "75e-6", "--vdd", "1.8"]) == 2


def test_arguments_zero_is_given_and_vdd_is_needed(tmp_path, monkeypatch):
    t = np.arange(0, 20e-6, 1 / rp.F_CARRIER / 8)
    path = write_wave(tmp_path / "wave.txt", {"time": t, "vout": 3.3 + 0 * t, "pg": 0 * t})
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        rp.main(["window", "--wave", path])
    assert rp.main(["window", "--wave", path, "--vdd", "1.8"]) == 0
    assert rp.main(["start", "--wave", path, "--t0", "0", "--vdd", "1.8"]) == 0  # 0 is a time, not a gap
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert rp.main(["window", "--wave", path]) == 0


T8 = 1 / rp.F_CARRIER / 8
LEVELS = [("5.0", "2", "2e-6", "6e-6"), ("5.0", "0.05", "8e-6", "12e-6"),
          ("5.4", "0.05", "14e-6", "18e-6"), ("5.4", "2", "20e-6", "24e-6")]


PULLS = [(6, 2), (0.5, 8), (3, 3), (0.1, 16)]  # (follower, driver PMOS) mean uA in each level


def dc_record(tmp_path, outs, flip=False, pulls=PULLS, drop=None):
    """A dc record: the output's (low, high) in each level of LEVELS, ramping inside the level;
    a coil that delivers 7.656 mW (3.83 V square ends, 3.14 mA sine); 2 mA load; 2 uA into the
    substrate under a capacitive current of zero mean, with the steps crowded (5 to 1) in the
    half-periods where that current is positive, as a simulator crowds them at the edges.
    VG's pull-ups: in each level the follower's mean (uA) rides on a carrier-rate swing of the
    same size, the driver PMOS's is steady; the floor clamp (0.2 uA), the hold pull-up (0.3 uA)
    and replica MRB (0.5 uA, from SB over VG) add 1 uA into VG, and replica MRA carries 1 uA out
    of VG (SA under VG), which is no pull-up. `drop` leaves a column out."""
    t = np.arange(0, 24e-6 + T8, T8 / 8)
    extra = t[np.sin(2 * math.pi * rp.F_CARRIER * t) > 0][:, None] + np.arange(1, 5)[None, :] * T8 / 40
    t = np.unique(np.concatenate([t, extra.ravel()]))
    vout = 3.3 + 0 * t
    for (lo, hi), (_, _, a, b) in zip(outs, LEVELS):
        a, b = float(a), float(b)
        sel = (t >= a - 1e-6) & (t <= b + 1e-6)
        vout[sel] = lo + (hi - lo) * np.clip((t[sel] - a) / (b - a), 0, 1)
    phase = np.sin(2 * math.pi * rp.F_CARRIER * t)
    vac1, vac2 = 3.83 * (phase > 0), 3.83 * (phase < 0)
    iac1 = 3.14e-3 * phase
    # pass devices: forward 6 mA while their end is above the output, reverse 5 and 3 uA below it
    idmp1 = np.where(vac1 > vout, 6e-3, 5e-6)
    idmp2 = np.where(vac2 > vout, 6e-3, 3e-6)
    sg = np.where((t >= 15e-6) & (t < 16e-6), 1.8, 0.0)
    inf, ipu = 1e-6 + 0 * t, 1e-6 + 0 * t
    for (f, p), (_, _, a, b) in zip(pulls, LEVELS):
        sel = (t >= float(a) - 1e-6) & (t <= float(b) + 1e-6)
        inf[sel] = f * 1e-6 * (1 + phase[sel])
        ipu[sel] = p * 1e-6
    vg = 2.0 + 0.02 * phase
    cols = {"time": t, "vout": vout + carrier(t), "vac1": vac1, "iac1": iac1, "vac2": vac2,
            "iac2": iac1 if flip else -iac1, "iload": 2e-3 + 0 * t, "icsub": -2e-6 - 3e-4 * np.sin(2 * math.pi * rp.F_CARRIER * t),
            "idmp1": idmp1, "idmp2": idmp2, "sg": sg, "vb": 4.5 + 0 * t, "vg": vg, "vsa": 1.5 + 0 * t,
            "vsb": 4.0 + 0 * t, "inf": inf, "ipu": ipu, "ind": 0.2e-6 + 0 * t, "ihold": 0.3e-6 + 0 * t,
            "ira": 1e-6 + 0 * t, "irb": 0.5e-6 + 0 * t}
    if drop:
        del cols[drop]
    return write_wave(tmp_path / "wave.txt", cols)


def dc_args(path):
    args = ["dc", "--wave", path, "--eff-from", str(27 / rp.F_CARRIER), "--eff-to", str(81 / rp.F_CARRIER)]
    for level in LEVELS:
        args += ["--level", *level]
    return args


def test_dc_bench_known_answers_in_either_order(tmp_path, capsys):
    base = [(3.300, 3.300), (3.300, 3.301), (3.302, 3.303), (3.300, 3.300)]
    for outs, err, line in ((base, 0.003, 0.0), ([(3.29, 3.30), (3.30, 3.30), (3.30, 3.30), (3.30, 3.31)], 0.01, 0.02)):
        assert rp.main(dc_args(dc_record(tmp_path, outs))) == 0
        out = figures(capsys)
        assert out["err_pct"] == pytest.approx(err / 3.3 * 100, rel=0.02)
        assert out["line_pct"] == pytest.approx(line / 3.305 * 100, rel=0.01, abs=1e-6)
    # the 0.05 mA levels move 3 mV between inputs: the largest of the loads, per volt
    assert rp.main(dc_args(dc_record(tmp_path, base))) == 0
    out = figures(capsys)
    assert out["line_mv_per_v"] == pytest.approx(3 / 0.4, rel=0.02)
    assert out["eff_pct"] == pytest.approx(6.6 / (3.83 * 3.14 * 2 / math.pi) * 100, abs=0.3)  # 86.2 %
    assert out["isub_ua"] == pytest.approx(2, abs=0.2) and out["isub_pct"] == pytest.approx(0.1, abs=0.01)
    assert out["irev_ua"] == pytest.approx(5, rel=1e-3)  # MP1's, not MP2's 3 uA
    assert out["irev_pk_ma"] == pytest.approx(0.005, rel=1e-3)
    assert out["ovs_duty"] == pytest.approx(0.25, abs=0.01)


def test_time_mean_weights_by_time_not_by_sample():
    # 2 uA of DC under a capacitive current of zero mean (+-3 mA) whose positive half is sampled
    # 5 times as densely as its negative half, as a simulator crowds its steps at the edges
    ta = np.linspace(0, T / 2, 401)[:-1]
    tb = np.linspace(T / 2, T, 81)
    t = np.unique(np.concatenate([np.concatenate([ta, tb]) + k * T for k in range(10)]))
    i = 2e-6 + 3e-3 * np.sin(2 * math.pi * rp.F_CARRIER * t)
    assert rp.time_mean(t, i) == pytest.approx(2e-6, abs=0.3e-6)
    assert abs(float(np.mean(i)) - 2e-6) > 100e-6  # what a plain mean of the samples reads
    with pytest.raises(rp.PostError):
        rp.time_mean(t[:1], i[:1])


def test_dc_bench_fails_on_a_flipped_coil_current_or_missing_levels(tmp_path, capsys):
    base = [(3.3, 3.3)] * 4
    assert rp.main(dc_args(dc_record(tmp_path, base, flip=True))) == 2
    with pytest.raises(SystemExit):
        rp.main(["dc", "--wave", dc_record(tmp_path, base), "--eff-from", "1e-6", "--eff-to", "2e-6"])


SHARE_NAMES = ["follower_share_5p0_2", "follower_share_5p0_0p05", "follower_share_5p4_0p05", "follower_share_5p4_2"]


@pytest.mark.parametrize("pulls", [PULLS, PULLS[::-1]])
def test_dc_follower_share_known_answers_in_either_order(tmp_path, capsys, pulls):
    # follower larger (6 against 2 uA), PMOS larger (0.5 against 8), equal, nearly none; and the
    # same levels the other way round, so each figure must come from its own level
    assert rp.main(dc_args(dc_record(tmp_path, [(3.3, 3.3)] * 4, pulls=pulls))) == 0
    out = figures(capsys)
    for name, (f, p) in zip(SHARE_NAMES, pulls):
        assert out[name] == pytest.approx(f / (f + p + 1.0), rel=1e-3), name


def test_whole_periods_and_their_mean():
    t = np.linspace(0, 20 * T, 20 * 64 + 1)
    assert rp.whole_periods(t, 2 * T, 7.6 * T) == pytest.approx((2 * T, 7 * T))
    v = 1 + np.sin(2 * math.pi * rp.F_CARRIER * t)
    assert rp.span_mean(t, v, 0.3 * T, 5.3 * T) == pytest.approx(1, abs=1e-3)
    # 1 aA in the window after 1 mA before it: read from the window, not from a running integral
    i = np.where(t < 10 * T, 1e-3, 1e-18)
    assert rp.span_mean(t, i, 12 * T, 18 * T) == pytest.approx(1e-18, rel=1e-6, abs=0)
    with pytest.raises(rp.PostError):
        rp.whole_periods(t, 2 * T, 2.9 * T)      # no whole period
    with pytest.raises(rp.PostError):
        rp.whole_periods(t, 15 * T, 25 * T)      # runs past the record


@pytest.mark.parametrize("drop", ["inf", "ipu", "ind", "ihold", "ira", "irb", "vb", "vg", "vsa", "vsb"])
def test_dc_follower_share_fails_without_a_column(tmp_path, capsys, drop):
    assert rp.main(dc_args(dc_record(tmp_path, [(3.3, 3.3)] * 4, drop=drop))) == 2
    assert "follower_share" not in capsys.readouterr().out


def test_dc_follower_share_fails_on_a_window_outside_the_record_or_no_pull_up(tmp_path, capsys):
    path = dc_record(tmp_path, [(3.3, 3.3)] * 4)
    args = dc_args(path)
    args[args.index("24e-6")] = "30e-6"          # the last level runs 6 us past the record
    assert rp.main(args) == 2
    err = capsys.readouterr()
    assert "follower_share_5p4_2" not in err.out and "not inside the record" in err.err
    args = dc_args(path)
    args[args.index("24e-6")] = "20.05e-6"       # under one carrier period
    assert rp.main(args) == 2
    assert "follower_share_5p4_2" not in capsys.readouterr().out
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    header, *lines = open(path).read().splitlines()
    col = header.split().index("ihold")
    rows = [line.split() for line in lines]
    rows[len(rows) // 2][col] = "1.0e-6x"        # a garbled number
    (garbled / "wave.txt").write_text(header + "\n" + "\n".join(" ".join(r) for r in rows) + "\n")
    assert rp.main(dc_args(str(garbled / "wave.txt"))) == 2
    assert "follower_share" not in capsys.readouterr().out


def test_dc_follower_share_fails_where_nothing_pulls_vg_up(tmp_path):
    t = np.linspace(0, 10 * T, 641)
    wave = {"time": t, "vg": 2.0 + 0 * t, "vb": 4.5 + 0 * t, "vsa": 1.5 + 0 * t, "vsb": 1.5 + 0 * t}
    for col in ("inf", "ipu", "ind", "ihold", "ira", "irb"):
        wave[col] = 0 * t
    wave["ira"] = 1e-6 + 0 * t                   # only current out of VG
    with pytest.raises(rp.PostError):
        rp.follower_share(wave, 0, 10 * T)
    wave["ipu"] = 4e-6 + 0 * t
    assert rp.follower_share(wave, 0, 10 * T)[0] == 0.0


def test_reverse_current_follows_the_terminals_not_the_sign_of_id():
    t = np.linspace(0, 10e-6, 10001)
    vout = 3.3 + 0 * t
    vend = np.where(t < 2.5e-6, 3.6, 3.0)            # below VOUT for 3/4 of the time
    idabs = np.where(t < 2.5e-6, 2e-3, 4e-6)           # reverse 4 uA there
    mean, peak = rp.reverse_mean(t, idabs, vout, vend, 0, 10e-6)
    assert mean == pytest.approx(4e-6, rel=1e-3) and peak == pytest.approx(4e-6)
    mean, _ = rp.reverse_mean(t, idabs, vout, vout + 0.5, 0, 10e-6)
    assert mean == 0.0


def test_iq_counts_everything_drawn_from_the_output_in_either_order(tmp_path, capsys):
    t = np.arange(0, 20e-6, T8)
    phase = np.sin(2 * math.pi * rp.F_CARRIER * t)
    vout = 3.3 + 0 * t
    vac1, vac2 = 3.3 + 0.5 * (phase > 0) - 0.5 * (phase <= 0), 3.3 - 0.5 * (phase > 0) + 0.5 * (phase <= 0)
    idmp1 = np.where(vac1 > vout, 4e-3, 1e-6)          # 1 uA back into the low end
    idmp2 = np.where(vac2 > vout, 4e-3, 1e-6)
    net_pass = np.where(vac1 > vout, 4e-3, -1e-6) + np.where(vac2 > vout, 4e-3, -1e-6)
    for drawn in ((30e-6, 70e-6), (70e-6, 30e-6)):
        other = np.where(t < 10e-6, drawn[0], drawn[1])   # shunt, detector, PNP: beyond VSNS
        ipin = -(net_pass - other)                         # into the pin: the pass devices' surplus out
        path = write_wave(tmp_path / "wave.txt", {"time": t, "vout": vout, "vac1": vac1, "vac2": vac2,
                                                  "idmp1": idmp1, "idmp2": idmp2, "isns": 20e-6 + 0 * t,
                                                  "ipin": ipin})
        assert rp.main(["iq", "--wave", path, "--level", "5.2", "0.05", "1e-6", "9e-6",
                        "--level", "5.2", "2", "11e-6", "19e-6"]) == 0
        assert figures(capsys)["iout_ua"] == pytest.approx(90, rel=0.01)
