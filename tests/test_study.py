import io
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from surge import kit, model_file, study, verdict

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
REPORTS = ROOT / "tests" / "fixtures" / "signoff_reports"
RUN = "run-1"
COPIED = ("surge", "benches", "signoff", "sta", "synth", "tests/faults", "pyproject.toml", "models", "lib", "predict")

KIT = {
    "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice": CASES / "kit" / "sky130.lib.spice",
    "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice": CASES / "kit" / "sky130_fd_sc_hd.spice",
    "$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl": CASES / "kit" / "sky130_fd_sc_hdll.cdl",
}
TOOLS = {"ngspice": "ngspice-45 (test)", "sta": "3.1.0", "yosys": "Yosys 0.69", "signoff": "signoff 1.6c"}

REBUILT_ROW = "hd:rebuilt  tool: this test's views differ on purpose; stand-in: views_equal"
TOY_ROW = "hd:spec:*  tool: the toy bench is wrong in this test; stand-in: views_equal"


@pytest.fixture
def tree(tmp_path):
    """The parts of the project that the study reads, in a folder of their own."""
    root = tmp_path / "project"
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, root / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, root / name)
    return root


def add_rows(root, *rows):
    with open(root / "signoff" / "pending", "a") as handle:
        handle.write("".join(row + "\n" for row in rows))


def entry(root, config, fixture, rows=(), stand_ins=(), edit=None):
    """The verdict entry of a fixture report given as config's, after adding rows to the pending list."""
    add_rows(root, *rows)
    report = json.loads((REPORTS / f"{fixture}.json").read_text())
    report["name"] = config
    if edit:
        edit(report)
    path = root / "build" / "signoff" / config / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report))
    for check, passed in stand_ins:
        verdict.write_record(root / "build" / "checks", check, passed, RUN)
    return study.verdict_entry(config, path, study.pending_rows(root), root / "build" / "checks", RUN)


def accepted_verdicts(root):
    return {
        "hd": entry(root, "hd", "rebuilt", [REBUILT_ROW], [("views_equal", True)]),
        "hd_cdl": entry(root, "hd_cdl", "pass"),
        "hdll": entry(root, "hdll", "pass"),
    }


def figures():
    return {
        "delta_max_ps": 301.38, "largest_load_ff": 72.2,
        "largest_capacitance": {"form": "hdll", "cell": "inv_8", "pin": "A", "fF": 18.05},
        "curves": {form: {"cells": 6, "curves": 80, "failed": 0} for form in kit.FORMS},
        "libraries": json.loads((CASES / "timing_summary.json").read_text())["libraries"],
        "faults": {config: [] for config in study.FULL_CONFIGS},
        "checks": {config: {} for config in study.FULL_CONFIGS},
    }


def facts(steps=None):
    return {
        "identifier": RUN, "started_utc": "2026-01-01T00:00:00Z", "commit": "0" * 40, "changed_from_commit": [],
        "cores": 8, "jobs": 8, "wall_s": 10.0, "cpu_s": 20.0, "rerun": study.RERUN,
        "text": "the test run, recorded in doc/study.json",
        "steps": steps or [{"name": "surge run", "command": "python -m surge run", "status": 0, "wall_s": 1.0}],
    }


def write(root, verdicts=None, steps=None, kit_map=KIT, tools=TOOLS):
    verdicts = accepted_verdicts(root) if verdicts is None else verdicts
    record = study.make_record(facts(steps), verdicts, figures(), study.committed_files(root),
                               study.inputs(root, kit_map, tools))
    study.write_record(root / study.RECORD, record)
    return record


def check(root, kit_map=KIT, tools=TOOLS):
    out = io.StringIO()
    code = study.check(root, kit_map=kit_map, tools=tools, out=out)
    return code, out.getvalue()


def record_of(root):
    return json.loads((root / study.RECORD).read_text())


def append(path, text):
    with open(path, "a") as handle:
        handle.write(text)


# a record as the study writes it

def test_a_fresh_record_passes_with_one_line_per_check(tree):
    write(tree)
    code, out = check(tree)
    assert code == 0, out
    lines = out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["record", "inputs", "verdicts", "committed files", "steps"]
    assert "hd (SIGNOFF OPEN), hd_cdl (SIGNOFF PASS), hdll (SIGNOFF PASS) accepted" in out


def test_the_record_keeps_kit_files_by_their_path_under_the_kit_root(tree):
    record = write(tree)
    assert set(KIT) <= record["inputs"]["files"].keys()
    assert not any(str(CASES) in name or str(tree) in name for name in record["inputs"]["files"])
    assert str(tree) not in (tree / study.RECORD).read_text()


def test_the_record_is_written_through_a_rename(tree, monkeypatch):
    write(tree)
    before = (tree / study.RECORD).read_text()

    def broken(*arguments):
        raise OSError("disk full")

    monkeypatch.setattr(study.os, "replace", broken)
    with pytest.raises(OSError):
        study.write_record(tree / study.RECORD, {"format": "other"})
    assert (tree / study.RECORD).read_text() == before
    assert [path.name for path in (tree / "doc").iterdir()] == ["study.json"]


# inputs that moved

@pytest.mark.parametrize("name, where, moved", [
    ("surge/liberty_write.py", "part timing", {"timing"}),
    ("surge/nrc.py", "part nominal and timing and predict", {"nominal", "timing", "predict"}),
    ("benches/nrc_playback.py", "part nominal and predict", {"nominal", "predict"}),
    ("benches/predict_playback.py", "part predict", {"predict"}),
    ("surge/predict.py", "part predict", {"predict"}),
    ("sta/paths.tcl", "part timing", {"timing"}),
    ("surge/cli.py", "common to every part", {"nominal", "timing", "predict"}),
    ("surge/study.py", "common to every part", {"nominal", "timing", "predict"}),
    ("signoff/hd.toml", "common to every part", {"nominal", "timing", "predict"}),
    ("signoff/pending", "common to every part", {"nominal", "timing", "predict"}),
    ("tests/faults/eta_75.patch", "common to every part", {"nominal", "timing", "predict"}),
])
def test_a_changed_input_fails_and_names_itself_and_its_part(tree, name, where, moved):
    write(tree)
    append(tree / name, "\n# changed\n")
    code, out = check(tree)
    assert code == 1
    assert f"error: inputs: input changed: {name} ({where})" in out
    for part in study.PARTS:
        assert (f"part {part} moved" in out) == (part in moved)
    assert study.ADVICE in out


def test_a_changed_kit_file_fails(tree, tmp_path):
    kit_map = dict(KIT)
    name = next(iter(kit_map))
    kit_map[name] = tmp_path / "kit_file"
    kit_map[name].write_text("* one version\n")
    write(tree, kit_map=kit_map)
    kit_map[name].write_text("* another version\n")
    code, out = check(tree, kit_map=kit_map)
    assert code == 1
    assert f"input changed: {name} (common to every part)" in out


def test_a_changed_tool_fails(tree):
    write(tree)
    code, out = check(tree, tools=dict(TOOLS, sta="3.2.0"))
    assert code == 1
    assert "tool sta: recorded '3.1.0', now '3.2.0'" in out
    assert "part nominal moved" in out and "part timing moved" in out


@pytest.mark.parametrize("name", ["signoff/spec/timing/hd_inv_1.toml", "tests/faults/eta_75.patch"])
def test_a_removed_input_fails_and_names_itself(tree, name):
    write(tree)
    (tree / name).unlink()
    code, out = check(tree)
    assert code == 1
    assert f"input removed: {name} (common to every part)" in out
    assert "part nominal moved" in out and "part timing moved" in out


def test_a_removed_module_of_a_part_fails(tree):
    write(tree)
    (tree / "surge" / "psi.py").unlink()
    code, out = check(tree)
    assert code == 1
    assert "input removed: surge/psi.py (part nominal and timing and predict)" in out
    (tree / "surge" / "spice.py").unlink()
    code, out = check(tree)
    assert code == 1
    assert "module surge.spice is imported but has no file" in out


def test_a_removed_file_of_a_part_fails(tree):
    write(tree)
    (tree / "benches" / "timing_points.py").unlink()
    code, out = check(tree)
    assert code == 1
    assert "benches/timing_points.py matches no file" in out


@pytest.mark.parametrize("name", ["surge/extra.py", "signoff/ci/extra.toml",
                                  "signoff/spec/timing/hd_extra.toml", "benches/other.py"])
def test_an_added_input_fails_and_names_itself(tree, name):
    write(tree)
    (tree / name).parent.mkdir(parents=True, exist_ok=True)
    (tree / name).write_text("# added\n")
    code, out = check(tree)
    assert code == 1
    assert f"input added: {name} (common to every part)" in out
    assert "part nominal moved" in out and "part timing moved" in out


def test_a_file_outside_the_inputs_moves_nothing(tree):
    write(tree)
    (tree / "doc").joinpath("notes.rst").write_text("notes\n")
    (tree / "surge" / "decks" / "notes.txt").write_text("notes\n")
    assert check(tree)[0] == 0


# parts

def test_the_parts_of_the_tree(tree):
    parts = {name: set(part["files"]) for name, part in study.inputs(tree, KIT, TOOLS)["parts"].items()}
    assert {"surge/run.py", "surge/nrc.py", "surge/decks/nrc.sp", "surge/decks/capacitance.sp",
            "benches/nrc_playback.py", "surge/__init__.py"} <= parts["nominal"]
    assert {"surge/timing.py", "surge/paths.py", "surge/timing_report.py", "surge/liberty_write.py",
            "surge/verdict.py", "surge/decks/timing.sp", "surge/decks/paths.sp", "benches/timing_points.py",
            "sta/paths.tcl", "synth/adder4.v", "synth/map.tcl", "synth/abc.script"} <= parts["timing"]
    assert {"surge/predict.py", "surge/predict_results.py", "surge/left_out.py", "surge/run.py", "surge/nrc.py",
            "surge/decks/output_capacitance.sp", "benches/predict_playback.py",
            "benches/nrc_playback.py"} <= parts["predict"]
    assert not {"surge/liberty_write.py", "surge/timing.py", "benches/timing_points.py", "sta/paths.tcl",
                "surge/decks/timing.sp"} & (parts["nominal"] | parts["predict"])
    assert not {"surge/predict.py", "benches/predict_playback.py"} & (parts["nominal"] | parts["timing"])
    for common in ("surge/study.py", "surge/cli.py", "surge/__main__.py", "pyproject.toml"):
        assert not any(common in files for files in parts.values())


def test_a_module_reached_only_from_timing_moves_timing_alone(tree):
    (tree / "surge" / "only_timing.py").write_text("WIDTH = 1\n")
    append(tree / "surge" / "timing.py", "\n\ndef only_timing_width():\n    from surge import only_timing\n\n"
                                          "    return only_timing.WIDTH\n")
    record = write(tree)
    assert "surge/only_timing.py" in record["inputs"]["parts"]["timing"]["files"]
    assert "surge/only_timing.py" not in record["inputs"]["parts"]["nominal"]["files"]

    (tree / "surge" / "only_timing.py").write_text("WIDTH = 2\n")
    code, out = check(tree)
    assert code == 1
    assert "input changed: surge/only_timing.py (part timing)" in out
    assert "part timing moved" in out
    assert "part nominal moved" not in out


def test_a_new_import_of_timing_is_named_with_its_part(tree):
    write(tree)
    (tree / "surge" / "only_timing.py").write_text("WIDTH = 1\n")
    append(tree / "surge" / "timing.py", "\nfrom surge.only_timing import WIDTH  # noqa: E402\n")
    code, out = check(tree)
    assert "input added: surge/only_timing.py (part timing)" in out
    assert "input changed: surge/timing.py (part timing)" in out
    assert "part nominal moved" not in out


def package(tmp_path, files):
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    return tmp_path


def test_reach_follows_every_kind_of_import(tmp_path):
    root = package(tmp_path, {
        "surge/__init__.py": "",
        "surge/entry.py": "from . import sibling\nfrom .near import value\nimport surge.deep.leaf\n"
                          "from surge import __version__, named\n\ndef later():\n    import surge.late\n",
        "surge/sibling.py": "",
        "surge/near.py": "value = 1\n",
        "surge/named.py": "",
        "surge/deep/__init__.py": "from ..sibling import x\n",
        "surge/deep/leaf.py": "",
        "surge/late.py": "import os\nimport numpy\n",
        "surge/unreached.py": "",
        "bench.py": "from surge.near import value\nimport json\n",
    })
    assert study.reach(root, ["surge.entry"]) == {
        "surge/__init__.py", "surge/entry.py", "surge/sibling.py", "surge/near.py", "surge/named.py",
        "surge/deep/__init__.py", "surge/deep/leaf.py", "surge/late.py"}
    assert study.reach(root, [], ["bench.py"]) == {"surge/__init__.py", "surge/near.py"}


@pytest.mark.parametrize("text, why", [
    ("import surge.absent\n", "module surge.absent is imported but has no file"),
    ("from surge.absent import x\n", "module surge.absent is imported but has no file"),
    ("def broken(:\n", "can't read the imports"),
])
def test_reach_fails_on_an_import_it_cannot_follow(tmp_path, text, why):
    root = package(tmp_path, {"surge/__init__.py": "", "surge/entry.py": text})
    with pytest.raises(study.StudyError, match=why):
        study.reach(root, ["surge.entry"])


# inputs that can't be read

@pytest.mark.parametrize("remove, why", [
    ("tests/faults", "tests/faults/\\*.patch matches no file"),
    ("pyproject.toml", "pyproject.toml is missing"),
    ("signoff/pending", "signoff/pending is missing"),
    ("signoff/checks", "signoff/checks/\\*.toml matches no file"),
    ("signoff/ci", "signoff/ci/\\*.toml matches no file"),
    ("signoff/sample.toml", "signoff/sample.toml is missing"),
    ("sta", "sta/\\* matches no file"),
])
def test_a_missing_input_fails(tree, remove, why):
    path = tree / remove
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    with pytest.raises(study.StudyError, match=why):
        study.inputs(tree, KIT, TOOLS)


def test_an_unreadable_kit_file_fails(tree, tmp_path):
    kit_map = dict(KIT, **{"$PDK_ROOT/sky130A/absent.spice": tmp_path / "absent.spice"})
    with pytest.raises(study.StudyError, match="can't read"):
        study.inputs(tree, kit_map, TOOLS)


def test_a_kit_file_outside_the_kit_root_fails(tmp_path, monkeypatch):
    outside = tmp_path / "sky130.lib.spice"
    outside.write_text("* outside\n")
    monkeypatch.setattr(study.kit, "model_library_file", lambda: outside)
    monkeypatch.setattr(study.kit, "model_files", lambda corner="tt": [])
    with pytest.raises(study.StudyError, match="lies outside"):
        study.kit_files()


def test_no_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(study.StudyError, match="PDK_ROOT is not set"):
        study.kit_files()


@pytest.mark.parametrize("command", [["false"], ["true"], ["echo", "no version here"]])
def test_a_tool_that_prints_no_version_fails(command):
    with pytest.raises(study.StudyError, match="gave no version"):
        study.tool_version(command)


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(study.StudyError, match="did not run"):
        study.tool_version([str(tmp_path / "absent")])


def test_a_tool_that_does_not_end_fails(monkeypatch):
    monkeypatch.setattr(study, "TOOL_SECONDS", 0.2)
    with pytest.raises(study.StudyError, match="did not run"):
        study.tool_version(["sleep", "5"])


def test_no_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="ngspice"):
        study.tool_versions()


def test_the_real_kit_and_tools_are_digested(tree):
    """The only test here that reads the kit and asks each tool its version."""
    found = study.inputs(tree)
    files = found["files"]
    root = kit.pdk_root()
    expected = [kit.model_library_file(), *kit.model_files("tt")]
    expected += [kit.form_info(form).netlist for form in kit.FORMS]
    expected += [path for library in kit.LIBRARIES for path in (kit.liberty_path(library), kit.lef_path(library))]
    for path in expected:
        name = "$PDK_ROOT/" + path.relative_to(root).as_posix()
        assert files[name] == model_file.sha256_of(path)
    assert not any(str(root) in name for name in files)
    assert set(found["tools"]) == {"ngspice", "sta", "yosys", "signoff"}
    assert all(re.search(r"\d", version) for version in found["tools"].values())

    write(tree, kit_map=None, tools=None)
    code, out = check(tree, kit_map=None, tools=None)
    assert code == 0, out


# recorded verdicts

def test_a_recorded_fail_verdict_fails(tree):
    verdicts = accepted_verdicts(tree)
    verdicts["hd"] = entry(tree, "hd", "failing")
    write(tree, verdicts)
    code, out = check(tree)
    assert code == 1
    assert "error: verdicts: hd: the record holds a verdict that the CI rule refused (SIGNOFF FAIL)" in out
    assert "only PASS, or OPEN with what may stand, is accepted" in out


@pytest.mark.parametrize("fixture, row, why", [
    ("toy", TOY_ROW, "spec items never stand open"),
    ("hd", "hd:spec:inv_8_*  the playback misses by 2 mV in this test", "only a left-out cell or corner"),
])
def test_a_recorded_open_spec_row_fails(tree, fixture, row, why):
    verdicts = accepted_verdicts(tree)
    verdicts["hd"] = entry(tree, "hd", fixture, [row], [("views_equal", True)])
    assert verdicts["hd"]["open_items"][0]["check"] == "spec"
    write(tree, verdicts)
    code, out = check(tree)
    assert code == 1
    assert why in out


def test_an_open_spec_row_recorded_as_accepted_is_judged_again(tree):
    verdicts = accepted_verdicts(tree)
    verdicts["hd"] = entry(tree, "hd", "toy", [TOY_ROW], [("views_equal", True)])
    verdicts["hd"]["accepted"] = True
    verdicts["hd"]["lines"] = ["hd: SIGNOFF OPEN, accepted"]
    write(tree, verdicts)
    code, out = check(tree)
    assert code == 1
    assert "hd: the CI rule refuses the recorded verdict now" in out
    assert "spec items never stand open" in out


def test_a_stand_in_that_did_not_pass_fails(tree):
    verdicts = {
        "hd": entry(tree, "hd", "rebuilt", [REBUILT_ROW], [("views_equal", False)]),
        "hd_cdl": entry(tree, "hd_cdl", "pass"),
        "hdll": entry(tree, "hdll", "pass"),
    }
    write(tree, verdicts)
    code, out = check(tree)
    assert code == 1
    assert "stand-in views_equal did not pass" in out


@pytest.mark.parametrize("stand_ins, why", [
    ({"views_equal": {"check": "views_equal", "status": "fail", "run": RUN}}, "did not pass"),
    ({"views_equal": {"check": "views_equal", "status": "pass", "run": "run-0"}}, "no record from this run"),
    ({}, "did not run"),
])
def test_a_recorded_stand_in_is_judged_again(tree, stand_ins, why):
    verdicts = accepted_verdicts(tree)
    verdicts["hd"]["stand_ins"] = stand_ins
    write(tree, verdicts)
    code, out = check(tree)
    assert code == 1
    assert why in out


def test_a_pending_row_changed_after_the_study_fails_the_verdict_too(tree):
    write(tree)
    text = (tree / "signoff" / "pending").read_text().replace(REBUILT_ROW, REBUILT_ROW + " again")
    (tree / "signoff" / "pending").write_text(text)
    code, out = check(tree)
    assert code == 1
    assert "input changed: signoff/pending" in out
    assert "0 rows of the pending list give this item's reason" in out


def test_a_left_out_cell_recorded_open_is_accepted(tree):
    row = ("hd:liberty:sky130_fd_sc_hd__inv_8/tt/present  left out for this test: cell_rise 7.2 % over its bound "
           "at the largest slew")
    verdicts = accepted_verdicts(tree)
    verdicts["hd"] = entry(tree, "hd", "left", [row])
    assert verdicts["hd"]["accepted"], verdicts["hd"]["lines"]
    write(tree, verdicts)
    assert check(tree)[0] == 0


def test_the_verdict_entry_keeps_what_the_rule_read(tree):
    found = entry(tree, "hd", "rebuilt", [REBUILT_ROW], [("views_equal", True), ("unused", True)])
    assert found["signoff"] == "SIGNOFF OPEN"
    assert found["accepted"] is True
    assert found["open_items"] == [{"check": "rebuilt", "name": "views/inv_1.txt", "status": "fail",
                                    "may_stand": None,
                                    "pending": "tool: this test's views differ on purpose; stand-in: views_equal"}]
    assert found["stand_ins"] == {"views_equal": {"check": "views_equal", "status": "pass", "run": RUN}}
    assert found["checks"]["rebuilt"] == "open" and found["checks"]["logic"] == "pass"
    assert found["not_run"] == []


def test_a_missing_report_gives_a_refused_entry(tree):
    found = study.verdict_entry("hd", tree / "build" / "signoff" / "hd" / "report.json",
                                study.pending_rows(tree), tree / "build" / "checks", RUN)
    assert found["accepted"] is False
    assert "refused: no report" in found["lines"][0]


def test_an_unreadable_pending_list_refuses_every_configuration(tree):
    (tree / "signoff" / "pending").write_text("nokit:spec:*  a row of no configuration\n")
    found = entry(tree, "hd_cdl", "pass")
    assert found["accepted"] is False
    assert "names neither surge nor a configuration" in found["lines"][0]


@pytest.mark.parametrize("edit", [
    lambda item: item.update(status="pass"),
    lambda item: item.update(check="spec"),
    lambda item: item.update(name=None),
    lambda item: item.update(status="open"),
])
def test_an_edited_open_item_is_refused(tree, edit):
    verdicts = accepted_verdicts(tree)
    edit(verdicts["hd"]["open_items"][0])
    write(tree, verdicts)
    assert check(tree)[0] == 1


@pytest.mark.parametrize("edit", [
    lambda entry: entry.update(signoff="SIGNOFF PARTIAL"),
    lambda entry: entry.update(signoff=None),
    lambda entry: entry.update(not_run=["faults"]),
    lambda entry: entry.update(checks={}),
    lambda entry: entry["checks"].update(lock="fail"),
])
def test_an_edited_pass_verdict_is_refused(tree, edit):
    verdicts = accepted_verdicts(tree)
    edit(verdicts["hdll"])
    write(tree, verdicts)
    assert check(tree)[0] == 1


# committed files

def test_a_changed_committed_model_file_fails(tree):
    write(tree)
    append(tree / "models" / "tt" / "hd" / "inv_8.nrc.json", " ")
    code, out = check(tree)
    assert code == 1
    assert "committed file models/tt/hd/inv_8.nrc.json differs from the copy the study made" in out
    assert "error: inputs" not in out


def test_an_added_or_missing_committed_file_fails(tree):
    write(tree)
    shutil.copy(tree / "lib" / "tt" / "surge_sky130_fd_sc_hd__tt_025C_1v80.lib", tree / "lib" / "tt" / "extra.lib")
    (tree / "models" / "tt" / "hdll" / "xor2_1.nrc.json").unlink()
    code, out = check(tree)
    assert code == 1
    assert "committed file lib/tt/extra.lib is not one the study copied" in out
    assert "committed file models/tt/hdll/xor2_1.nrc.json is missing" in out


# the record itself

def test_a_missing_record_fails(tree):
    code, out = check(tree)
    assert code == 1
    assert "no study record" in out
    assert study.ADVICE in out


@pytest.mark.parametrize("text, why", [
    ("", "unreadable"),
    ("{not json", "unreadable"),
    ("[]", "not a record written by python -m surge.study run"),
    ('{"format": "surge-study 1"}', "not a record written by python -m surge.study run"),
])
def test_a_garbled_record_fails(tree, text, why):
    (tree / "doc").mkdir()
    (tree / study.RECORD).write_text(text)
    code, out = check(tree)
    assert code == 1
    assert why in out


def drop(record, dotted):
    *path, last = dotted.split(".")
    for key in path:
        record = record[key]
    del record[last]


@pytest.mark.parametrize("dotted", [
    "run", "run.commit", "run.identifier", "run.steps", "run.changed_from_commit", "verdicts", "verdicts.hd",
    "verdicts.hdll.stand_ins", "verdicts.hd_cdl.open_items", "figures", "figures.delta_max_ps",
    "figures.libraries", "committed", "inputs", "inputs.files", "inputs.tools", "inputs.parts.timing",
    "inputs.parts.nominal.digest",
])
def test_a_record_that_lacks_a_field_fails(tree, dotted):
    record = write(tree)
    drop(record, dotted)
    study.write_record(tree / study.RECORD, record)
    code, out = check(tree)
    assert code == 1
    assert f"lacks {dotted}" in out


@pytest.mark.parametrize("dotted, value", [
    ("run.cores", "8"), ("run.cores", True), ("run.wall_s", None), ("verdicts.hd.accepted", "yes"),
    ("generated", "edited"), ("format", "surge-study 0"), ("run.changed_from_commit", [1]),
])
def test_a_record_with_a_garbled_field_fails(tree, dotted, value):
    record = write(tree)
    *path, last = dotted.split(".")
    target = record
    for key in path:
        target = target[key]
    target[last] = value
    study.write_record(tree / study.RECORD, record)
    assert check(tree)[0] == 1


def test_an_edited_digest_fails(tree):
    record = write(tree)
    record["inputs"]["parts"]["timing"]["digest"] = "0" * 64
    study.write_record(tree / study.RECORD, record)
    code, out = check(tree)
    assert code == 1
    assert "does not follow from its files" in out


def test_a_record_of_a_failed_step_fails(tree):
    write(tree, steps=[
        {"name": "surge run", "command": "python -m surge run", "status": 0, "wall_s": 1.0},
        {"name": "surge lib", "command": "python -m surge lib", "status": 1, "wall_s": 1.0},
    ])
    code, out = check(tree)
    assert code == 1
    assert "error: steps: step surge lib of the recorded run failed (exit 1)" in out


# the study driver, with cheap steps in place of the real ones

def committed_tree(root):
    def git(*arguments):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.com", *arguments],
                       cwd=root, check=True, capture_output=True)
    git("init", "-q")
    git("add", "-A")
    git("commit", "-qm", "tree")
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, check=True, capture_output=True,
                          text=True).stdout.strip()


def crash(run):
    raise ValueError("this step crashed")


def test_machine_paths_are_left_out_of_the_record(tmp_path, monkeypatch):
    root, kit_root = tmp_path / "project", tmp_path / "pdk"
    monkeypatch.setenv("PDK_ROOT", str(kit_root))
    record = {"lines": [f"no report at {root}/build/signoff/hd/report.json"],
              f"{root}/x": f"can't read {kit_root}/sky130A/libs.tech/combined/sky130.lib.spice",
              "root": str(root), "kept": 1.5}
    assert study.portable(record, study.machine_places(root)) == {
        "lines": ["no report at build/signoff/hd/report.json"],
        "x": "can't read $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        "root": ".", "kept": 1.5}


def test_a_failing_step_still_leaves_a_record_and_exits_1(tree):
    commit = committed_tree(tree)
    steps = [
        study.Step("first", ["true"]),
        study.Step("second", ["false"]),
        study.Step("third", ["sh", "-c", "echo later > later.txt"]),
        study.Step("fourth", action=crash),
        study.Step("fifth", ["true"]),
        study.Step("verdict", action=study.judge_configurations),
    ]
    out = io.StringIO()
    assert study.run_study(tree, RUN, steps=steps, out=out, kit_map=KIT, tools=TOOLS) == 1
    assert (tree / "later.txt").read_text() == "later\n"
    record = record_of(tree)
    assert [(step["name"], step["status"]) for step in record["run"]["steps"]] == [
        ("first", 0), ("second", 1), ("third", 0), ("fourth", 1), ("fifth", 0), ("verdict", 1),
        ("inputs unchanged", 0)]
    assert record["run"]["steps"][3]["error"] == "ValueError: this step crashed"
    assert record["run"]["commit"] == commit
    assert record["run"]["identifier"] == RUN
    assert re.fullmatch(rf"the study run started \d{{4}}-\d\d-\d\d \d\d:\d\d UTC on commit {commit[:7]}, "
                        rf"\d+ cores, recorded in doc/study.json", record["run"]["text"])
    assert re.search(r"study: \[2/6\] second: failed \(exit 1\) in \d+\.\d s", out.getvalue())
    assert record["inputs"] == study.inputs(tree, KIT, TOOLS)
    assert record["verdicts"]["hd"]["lines"] == ["hd: refused: no report at build/signoff/hd/report.json"]
    assert str(tree) not in (tree / study.RECORD).read_text()

    code, text = check(tree)
    assert code == 1
    assert "hd: the record holds a verdict that the CI rule refused (no signoff verdict)" in text
    assert "step second of the recorded run failed (exit 1)" in text
    assert "step fourth of the recorded run failed (exit 1): ValueError: this step crashed" in text


def test_passing_steps_exit_0_and_name_the_changed_inputs(tree):
    committed_tree(tree)
    append(tree / "surge" / "cli.py", "\n")
    assert study.run_study(tree, RUN, jobs=3, steps=[study.Step("only", ["true"])], out=io.StringIO(),
                           kit_map=KIT, tools=TOOLS) == 0
    run = record_of(tree)["run"]
    assert run["changed_from_commit"] == ["surge/cli.py"]
    assert "with uncommitted changes to 1 input," in run["text"]
    assert "(3 workers)" in run["text"]
    assert run["jobs"] == 3
    assert run["wall_s"] >= 0 and run["cpu_s"] >= 0


def test_an_input_changed_during_the_run_fails(tree):
    committed_tree(tree)
    steps = [study.Step("edit", ["sh", "-c", "echo '# edited' >> surge/cli.py"])]
    assert study.run_study(tree, RUN, steps=steps, out=io.StringIO(), kit_map=KIT, tools=TOOLS) == 1
    last = record_of(tree)["run"]["steps"][-1]
    assert last["status"] == 1
    assert last["error"] == "inputs changed during the run: surge/cli.py"


def test_the_study_refuses_to_run_without_a_run_identifier(tree, monkeypatch, capsys):
    monkeypatch.delenv(verdict.RUN_VARIABLE, raising=False)
    monkeypatch.chdir(tree)
    assert study.main(["run"]) == 2
    assert "SURGE_RUN is not set" in capsys.readouterr().err
    assert not (tree / study.RECORD).exists()


@pytest.mark.parametrize("jobs", ["0", "-2"])
def test_a_bad_job_count_is_refused(tree, monkeypatch, jobs):
    monkeypatch.setenv(verdict.RUN_VARIABLE, RUN)
    monkeypatch.chdir(tree)
    assert study.main(["run", "--jobs", jobs]) == 2
    assert not (tree / study.RECORD).exists()


def test_the_steps_of_the_study():
    steps = study.study_steps(4, "the test run")
    commands = [step.text() or step.name for step in steps]
    assert commands == [
        "python -m surge run --jobs 4",
        "python -m surge lib --jobs 4",
        "python -m surge predict --jobs 4",
        "python -m surge.left_out",
        "copies",
        "signoff run signoff/hd.toml",
        "signoff run signoff/hd_cdl.toml",
        "signoff run signoff/hdll.toml",
        "python -m surge.paths --lib build/lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib --form hd",
        "python -m surge.paths --lib build/lib/tt/three_state/surge_sky130_fd_sc_hd__tt_025C_1v80_three_state.lib "
        "--form hd",
        "python -m surge.paths --lib build/lib/tt/surge_sky130_fd_sc_hdll__tt_025C_1v80.lib --form hdll",
        "python -m surge.paths --lib build/lib/tt/three_state/surge_sky130_fd_sc_hdll__tt_025C_1v80_three_state.lib "
        "--form hdll",
        "python -m surge.timing_report",
        "verdict",
        "figures",
        "python -m surge.results --models build/models --signoff build/signoff --run 'the test run' "
        "--out doc/nrc_tables.rst",
        "python -m surge.timing_report --out doc/timing_errors.rst --run 'the test run'",
        "python -m surge.predict_results --predict build/predict --signoff build/signoff --run 'the test run' "
        "--out doc/prediction_tables.rst",
    ]
    assert "--jobs" not in " ".join(step.text() or "" for step in study.study_steps(None, "the test run"))


# copies

def built_tree(root):
    """A build folder holding the committed files, as a run that changed nothing would leave it."""
    for built, pattern, committed in study.COPIES:
        (root / built).mkdir(parents=True, exist_ok=True)
        for path in (root / committed).glob(pattern):
            shutil.copy(path, root / built / path.name)


def test_the_copies_follow_the_build(tree):
    built_tree(tree)
    append(tree / "build" / "models" / "tt" / "hd" / "inv_8.nrc.json", " ")
    run = study.Run(tree, RUN)
    study.copy_built(run)
    assert run.committed == study.committed_files(tree)
    assert (tree / "models" / "tt" / "hd" / "inv_8.nrc.json").read_bytes() == \
        (tree / "build" / "models" / "tt" / "hd" / "inv_8.nrc.json").read_bytes()
    # 18 model files, 4 libraries and the prediction files of the studies that passed (3 hd, 3 hdll)
    assert len(run.committed) == 28


def test_a_committed_file_that_the_run_did_not_build_fails_the_copies(tree):
    built_tree(tree)
    (tree / "build" / "lib" / "tt" / "three_state" / "surge_sky130_fd_sc_hdll__tt_025C_1v80_three_state.lib").unlink()
    with pytest.raises(study.StepFailed, match="three_state/surge_sky130_fd_sc_hdll__tt_025C_1v80_three_state.lib "
                                               "is committed, but the run built no such file"):
        study.copy_built(study.Run(tree, RUN))


def test_a_form_with_no_built_model_fails_the_copies(tree):
    built_tree(tree)
    shutil.rmtree(tree / "build" / "models" / "tt" / "hd_cdl")
    run = study.Run(tree, RUN)
    with pytest.raises(study.StepFailed, match="the run built no build/models/tt/hd_cdl/"):
        study.copy_built(run)
    assert "models/tt/hdll/inv_8.nrc.json" in run.committed


# figures

def summary(tmp_path, edit=None):
    data = json.loads((CASES / "timing_summary.json").read_text())
    if edit:
        edit(data)
    path = tmp_path / "timing_summary.json"
    path.write_text(json.dumps(data))
    return path


def hd_figures(data):
    return data["libraries"]["surge_sky130_fd_sc_hd__tt_025C_1v80"]


def test_a_whole_timing_summary_is_read(tmp_path):
    libraries = study.timing_summary(summary(tmp_path), RUN)
    assert libraries["surge_sky130_fd_sc_hd__tt_025C_1v80"]["unseen_worst_cell"] == "inv_4"


@pytest.mark.parametrize("edit, why", [
    (lambda data: data.update(run="run-0"), "not of this run"),
    (lambda data: data.pop("run"), "no run and libraries"),
    (lambda data: data.update(extra=1), "no run and libraries"),
    (lambda data: data["libraries"].pop("surge_sky130_fd_sc_hdll__tt_025C_1v80"), "gives libraries"),
    (lambda data: data.update(libraries=[]), "gives libraries"),
    (lambda data: hd_figures(data).pop("paths"), "lacks paths"),
    (lambda data: hd_figures(data).update(extra=1), "has extra besides"),
    (lambda data: data["libraries"].update(surge_sky130_fd_sc_hd__tt_025C_1v80=[]), "not its figures"),
    (lambda data: hd_figures(data).update(paths=True), "not a count"),
    (lambda data: hd_figures(data).update(paths="24"), "not a count"),
    (lambda data: hd_figures(data).update(paths=24.5), "not a count"),
    (lambda data: hd_figures(data).update(paths=-1), "not a count"),
    (lambda data: hd_figures(data).update(paths=0), "not a count above 0"),
    (lambda data: hd_figures(data).update(kit_median_pct=None), "lacks kit_median_pct"),
    (lambda data: hd_figures(data).update(kit_median_pct="8.3"), "not a number"),
    (lambda data: hd_figures(data).update(kit_median_pct=float("nan")), "not a finite number"),
    (lambda data: hd_figures(data).update(unseen_worst_cell=""), "not a cell"),
    (lambda data: hd_figures(data).update(unseen_worst_cell=4), "not a cell"),
])
def test_a_timing_summary_that_is_not_whole_fails(tmp_path, edit, why):
    with pytest.raises(study.FigureError, match=why):
        study.timing_summary(summary(tmp_path, edit), RUN)


@pytest.mark.parametrize("text, why", [(None, "no timing summary"), ("", "unreadable"), ("{", "unreadable")])
def test_a_missing_or_garbled_timing_summary_fails(tmp_path, text, why):
    path = tmp_path / "timing_summary.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.FigureError, match=why):
        study.timing_summary(path, RUN)


@pytest.mark.parametrize("lines, pin", [
    (["capacitance hd inv_8 A = 2.000 fF", "capacitance hdll inv_8 A = 3.000 fF"], ("hdll", "A", 3.0)),
    (["capacitance hdll inv_8 A = 3.000 fF", "capacitance hd inv_8 A = 2.000 fF"], ("hdll", "A", 3.0)),
    (["capacitance hd inv_8 A = 3.000 fF", "capacitance hdll nand3_1 B = 3.000 fF"], ("hd", "A", 3.0)),
    (["capacitance hd inv_8 A = 3.000 fF", "capacitance hdll nand3_1 B = 3.001 fF"], ("hdll", "B", 3.001)),
])
def test_the_largest_capacitance_is_picked_in_either_order(lines, pin):
    largest = study.largest_capacitance(lines)
    assert (largest["form"], largest["pin"], largest["fF"]) == pin


def test_no_capacitance_line_fails():
    with pytest.raises(study.FigureError, match="no pin capacitance"):
        study.largest_capacitance(["[1/18] capacitance hd inv_8: A 2.000 fF"])


def model_with_limit(tmp_path, name, delta_max):
    model = json.loads((ROOT / "models" / "tt" / "hd" / "inv_8.nrc.json").read_text())
    model["header"]["delta_max"] = delta_max
    path = tmp_path / name
    path.write_text(json.dumps(model))
    return path


@pytest.mark.parametrize("delta_max, good", [(301.264e-12, True), (301.256e-12, True),
                                              (301.266e-12, False), (301.254e-12, False)])
def test_the_limit_of_the_model_files_must_be_the_one_printed(tmp_path, delta_max, good):
    output = (CASES / "run_output.txt").read_text()
    paths = [model_with_limit(tmp_path, "one.nrc.json", delta_max)]
    if good:
        found = study.limit_figures(output, paths)
        assert found["delta_max_ps"] == round(delta_max * 1e12, 2)
        assert found["largest_load_ff"] == 72.2
        assert found["largest_capacitance"] == {"form": "hdll", "cell": "inv_8", "pin": "A", "fF": 18.05}
    else:
        with pytest.raises(study.FigureError, match="surge run printed 301.26 ps"):
            study.limit_figures(output, paths)


def test_model_files_that_disagree_on_the_limit_fail(tmp_path):
    output = (CASES / "run_output.txt").read_text()
    paths = [model_with_limit(tmp_path, "one.nrc.json", 301.38e-12),
             model_with_limit(tmp_path, "two.nrc.json", 301.381e-12)]
    with pytest.raises(study.FigureError, match="disagree on delta_max"):
        study.limit_figures(output, paths)


@pytest.mark.parametrize("output, why", [
    (None, "no output"),
    ("", "0 delta_max lines"),
    ("delta_max = 301.38 ps (hd inv_1 at 72.20 fF)\n" * 2, "2 delta_max lines"),
])
def test_a_run_output_without_one_limit_line_fails(tmp_path, output, why):
    with pytest.raises(study.FigureError, match=why):
        study.limit_figures(output, [model_with_limit(tmp_path, "one.nrc.json", 301.38e-12)])


def test_the_curves_are_counted_with_the_failed_ones(tmp_path):
    model = json.loads((ROOT / "models" / "tt" / "hd" / "inv_8.nrc.json").read_text())
    model["curves"][0].update(status="failed", reason="a test failure")
    path = tmp_path / "inv_8.nrc.json"
    path.write_text(json.dumps(model))
    counts = study.curve_counts([path, ROOT / "models" / "tt" / "hd" / "nand3_1.nrc.json"], "hd")
    nand = json.loads((ROOT / "models" / "tt" / "hd" / "nand3_1.nrc.json").read_text())
    assert counts == {"cells": 2, "curves": len(model["curves"]) + len(nand["curves"]), "failed": 1}


def test_no_model_file_of_a_form_fails_the_count():
    with pytest.raises(study.FigureError, match="no model file of form hd_cdl"):
        study.curve_counts([], "hd_cdl")


def figure_tree(root):
    """A build folder with model files, reports and the timing summary of run RUN."""
    built_tree(root)
    for config in study.FULL_CONFIGS:
        report = json.loads((REPORTS / "pass.json").read_text())
        report["name"] = config
        (root / "build" / "signoff" / config).mkdir(parents=True)
        (root / "build" / "signoff" / config / "report.json").write_text(json.dumps(report))
    (root / study.SUMMARY).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "timing_summary.json", root / study.SUMMARY)
    run = study.Run(root, RUN)
    run.outputs["surge run"] = (CASES / "run_output.txt").read_text()
    return run


def test_the_figures_of_a_run(tree):
    run = figure_tree(tree)
    study.gather_figures(run)
    assert run.figures["delta_max_ps"] == 301.26
    assert run.figures["curves"]["hd"]["cells"] == 6
    assert run.figures["libraries"]["surge_sky130_fd_sc_hdll__tt_025C_1v80"]["paths"] == 28
    assert run.figures["faults"]["hd"] == []
    assert run.figures["checks"]["hd"]["logic"] == {"status": "pass", "passed": 1, "items": 1}


def test_a_missing_timing_summary_fails_the_figures_and_keeps_the_rest(tree):
    run = figure_tree(tree)
    (tree / study.SUMMARY).unlink()
    with pytest.raises(study.StepFailed, match="no timing summary"):
        study.gather_figures(run)
    assert run.figures["libraries"] is None
    assert run.figures["delta_max_ps"] == 301.26


def test_the_faults_keep_signoff_s_text(tree):
    run = figure_tree(tree)
    report = json.loads((tree / "build" / "signoff" / "hd" / "report.json").read_text())
    report["checks"]["faults"] = {"status": "pass", "items": [
        {"name": "eta_75", "status": "pass", "text": "caught by spec:inv_8_wrong_side: a test text"}]}
    (tree / "build" / "signoff" / "hd" / "report.json").write_text(json.dumps(report))
    study.gather_figures(run)
    assert run.figures["faults"]["hd"] == [
        {"name": "eta_75", "status": "pass", "text": "caught by spec:inv_8_wrong_side: a test text"}]


def test_a_report_without_faults_fails_the_figures(tree):
    run = figure_tree(tree)
    report = json.loads((tree / "build" / "signoff" / "hdll" / "report.json").read_text())
    del report["checks"]["faults"]
    (tree / "build" / "signoff" / "hdll" / "report.json").write_text(json.dumps(report))
    with pytest.raises(study.StepFailed, match="has no faults check"):
        study.gather_figures(run)


def test_the_verdict_step_judges_every_full_configuration(tree):
    run = figure_tree(tree)
    run.out = io.StringIO()
    study.judge_configurations(run)
    assert all(entry["accepted"] for entry in run.verdicts.values())
    assert "verdict: 3 of 3 configurations accepted" in run.out.getvalue()

    (tree / "build" / "signoff" / "hd_cdl" / "report.json").unlink()
    with pytest.raises(study.StepFailed, match="refuses hd_cdl"):
        study.judge_configurations(run)
