import json
import shutil
from pathlib import Path

import pytest

from surge import left_out, predict

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "predict_results" / "predict"


def project(tmp_path):
    """A predict folder with one left-out and one paper-form file of the case, and the locked eta."""
    root = tmp_path / "predict"
    for kind, cell in (("left_out", "inv_2"), ("paper", "nand3_1")):
        target = root / "tt" / "hd" / kind / f"{cell}.predict.json"
        target.parent.mkdir(parents=True)
        shutil.copy(CASE / "tt" / "hd" / kind / f"{cell}.predict.json", target)
    return root


def fake_bench(tmp_path, text, status=0):
    bench = tmp_path / "bench.py"
    bench.write_text(f"import sys\nprint({text!r}, end='')\nsys.exit({status})\n")
    return bench


def test_both_kinds_of_side_file_are_found(tmp_path):
    found = left_out.side_files(project(tmp_path))
    assert [(kind, path.name) for kind, path in found] == [("left_out", "inv_2.predict.json"),
                                                          ("paper", "nand3_1.predict.json")]


def test_figures_are_read_from_name_equals_value_lines():
    text = "drive_curves = 6\nnoise line\ndrive_height_error_mv = 37.5\n"
    assert left_out.figures_of(text) == {"drive_curves": 6.0, "drive_height_error_mv": 37.5}


def test_the_locked_eta_is_read(tmp_path):
    assert left_out.locked_eta("hd", ROOT) == 0.25


@pytest.mark.parametrize("text", [None, "[vars]\n", "[vars]\neta = \"quarter\"\n", "[vars\n"])
def test_a_missing_or_garbled_eta_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "hd.limits.toml").write_text(text)
    with pytest.raises(left_out.LeftOutError, match="no \\[vars\\] eta"):
        left_out.locked_eta("hd", tmp_path)


def test_the_header_is_the_kit_section_at_the_operating_point():
    text = left_out.header_text(1.8, 25.0)
    assert text.startswith("* tt\n") and ".temp 25\n" in text and ".param vdd=1.8\n" in text
    assert any(line.startswith(".include") for line in text.splitlines())


def test_a_bench_that_prints_figures_is_played(tmp_path, monkeypatch):
    monkeypatch.setattr(left_out, "BENCH", fake_bench(tmp_path, "drive_curves = 6\ndrive_skipped = 0\n"))
    path = project(tmp_path) / "tt" / "hd" / "left_out" / "inv_2.predict.json"
    form, cell, figures = left_out.play(path, tmp_path / "run_inv_2")
    assert (form, cell, figures) == ("hd", "inv_2", {"drive_curves": 6.0, "drive_skipped": 0.0})
    assert ".subckt sky130_fd_sc_hd__inv_2 " in (tmp_path / "run_inv_2" / "cells.spice").read_text()


@pytest.mark.parametrize("text, status", [("drive_curves = 6\n", 1), ("", 0), ("no figures here\n", 0)])
def test_a_bench_that_fails_or_prints_nothing_fails(tmp_path, monkeypatch, text, status):
    monkeypatch.setattr(left_out, "BENCH", fake_bench(tmp_path, text, status))
    path = project(tmp_path) / "tt" / "hd" / "left_out" / "inv_2.predict.json"
    with pytest.raises(left_out.LeftOutError, match=f"exited {status}"):
        left_out.play(path, tmp_path / "run_inv_2")


def test_a_garbled_side_file_fails_the_command(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    (root / "tt" / "hd" / "paper" / "nand3_1.predict.json").write_text("{")
    monkeypatch.setattr(left_out, "BENCH", fake_bench(tmp_path, "drive_curves = 6\n"))
    status = left_out.main(["--predict", str(root), "--out", str(tmp_path / "out")])
    out = capsys.readouterr().out
    assert status == 1
    assert "failed:" in out and "not JSON" in out
    summary = json.loads((tmp_path / "out" / "figures.json").read_text())
    assert list(summary) == ["left_out"] and list(summary["left_out"]) == ["hd/inv_2"]


def test_no_side_file_plays_nothing_and_passes(tmp_path, capsys):
    (tmp_path / "predict").mkdir()
    assert left_out.main(["--predict", str(tmp_path / "predict"), "--out", str(tmp_path / "out")]) == 0
    assert "side files: 0 played back" in capsys.readouterr().out
    assert predict.LEFT_OUT_FOLDER in left_out.KINDS and predict.PAPER_FOLDER in left_out.KINDS
