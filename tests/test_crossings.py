"""Tests of the crossings document (benches/post/crossings.py)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import crossings  # noqa: E402

ROWS = {"bias_start": ("1.1925", "us"), "stress_biasup": ("3.82179", "V")}


def make_run(root, name, exit_code, rows, verdicts):
    bench, corner = name.split("-", 1)
    folder = root / name
    (folder / "spec" / bench / corner).mkdir(parents=True)
    (root / f"{name}.rc").write_text(f"exit {exit_code}\ncommit abc1234\n"
                                     "config signoff/crossings/rail.toml\n")
    lines = [f"row {row}, {verdicts[row]}: {value} {unit} at {corner}"
             for row, (value, unit) in rows.items()]
    (root / f"{name}.log").write_text("\n".join(lines) + "\n")
    if rows:
        csv = ["row,where,value,unit,netlist"]
        csv += [f"{row},{corner},{value},{unit},schematic" for row, (value, unit) in rows.items()]
        (folder / "spec" / "values.csv").write_text("\n".join(csv) + "\n")
        (folder / "spec" / bench / corner / "run.log").write_text("sim_us = 30\n")
    return str(folder)


def test_met_and_missed_rows(tmp_path):
    met = make_run(tmp_path, "biasup-fast_hot_low", 0, ROWS,
                   {"bias_start": "met on the schematic", "stress_biasup": "met on the schematic"})
    missed = make_run(tmp_path, "biasup-slow_rc_low", 1, ROWS,
                      {"bias_start": "missed on the schematic",
                       "stress_biasup": "met on the schematic"})
    out = tmp_path / "crossings.md"
    assert crossings.main(["--out", str(out), met, missed]) == 0
    text = out.read_text()
    assert "| bias_start | at most 2 us | 1.192 | 1.192 **MISSED** |" in text
    assert "| biasup-slow_rc_low | 1 row missed | 1 | 30 us | abc1234 |" in text
    assert "- biasup at slow_rc_low, row bias_start: 1.192 us (limit at most 2 us)" in text


def test_a_crashed_run_is_never_met(tmp_path):
    good = make_run(tmp_path, "biasup-fast_hot_low", 0, ROWS,
                    {"bias_start": "met", "stress_biasup": "met"})
    crashed = make_run(tmp_path, "biasup-fast_rc_high", 1, {}, {})
    out = tmp_path / "crossings.md"
    assert crossings.main(["--out", str(out), good, crashed]) == 1
    text = out.read_text()
    assert "| biasup-fast_rc_high | crashed or printed no figures | 1 |" in text
    assert "| bias_start | at most 2 us | 1.192 | no figure |" in text


def test_notes_are_kept(tmp_path):
    run = make_run(tmp_path, "biasup-fast_hot_low", 0, ROWS,
                   {"bias_start": "met", "stress_biasup": "met"})
    out = tmp_path / "crossings.md"
    out.write_text("Stale text.\n<!-- notes -->\nA note.\n<!-- end of notes -->\n")
    assert crossings.main(["--out", str(out), run]) == 0
    text = out.read_text()
    assert "<!-- notes -->\nA note.\n<!-- end of notes -->" in text
    assert "Stale text." not in text.split("## Notes")[0]
