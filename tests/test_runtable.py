"""Tests of the run table (benches/post/runtable.py)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import runtable  # noqa: E402


def make_run(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "run.log").write_text(text)


def test_table_reads_each_run(tmp_path, capsys):
    make_run(tmp_path, "dc", "tt", "x\nsim_us = 110\ntran_points = 201474\n")
    make_run(tmp_path, "step", "ff_hot", "tran_points = 5\nsim_us = 140\n")
    assert runtable.main(["runtable.py", str(tmp_path / "report.json")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split() == ["dc", "tt", "110", "201474"]
    assert out[2].split() == ["step", "ff_hot", "140", "5"]


def test_a_run_without_log_or_figure_fails(tmp_path):
    make_run(tmp_path, "dc", "tt", "sim_us = 110\ntran_points = 201474\n")
    make_run(tmp_path, "step", "tt", None)
    assert runtable.main(["runtable.py", str(tmp_path / "report.json")]) == 2
    (tmp_path / "spec" / "step" / "tt" / "run.log").write_text("sim_us = 140\n")
    assert runtable.main(["runtable.py", str(tmp_path / "report.json")]) == 2
    assert runtable.main(["runtable.py", str(tmp_path / "none" / "report.json")]) == 2
