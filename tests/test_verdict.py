import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from surge import pending, verdict

ROOT = Path(__file__).resolve().parents[1]
REPORTS = ROOT / "tests" / "fixtures" / "signoff_reports"
CASE = ROOT / "tests" / "cases" / "verdict" / "project"
RUN = "run-1"
LEFT_ITEM = "sky130_fd_sc_hd__inv_8/tt/present"
LEFT_REASON = "left out for this test: cell_rise 7.2 % over its bound at the largest slew"


# the scratch project's one locked file, left out under its own row
LOCKED_FILE = "signoff/spec/hd_inv_8.toml"
LOCKED_ROW = "surge:nrc:hd/inv_8  left out for this test: 12 mV over its bound"


def project(tmp_path, reports, pending=None, edit=None):
    """A project root with the scratch project's configurations and the given fixture reports."""
    root = tmp_path / "project"
    shutil.copytree(CASE / "signoff", root / "signoff")
    if pending is not None:
        (root / "signoff" / "pending").write_text(pending)
    (root / LOCKED_FILE).parent.mkdir()
    (root / LOCKED_FILE).write_text("# Rows of inv_8, left out in this test\n")
    rows = (root / "signoff" / "pending").read_text()
    (root / "signoff" / "pending").write_text(rows + ("" if rows.endswith("\n") else "\n") + LOCKED_ROW + "\n")
    for name in reports:
        report = json.loads((REPORTS / f"{name}.json").read_text())
        if edit:
            edit(report)
        folder = root / "build" / "signoff" / name
        folder.mkdir(parents=True)
        (folder / "report.json").write_text(json.dumps(report))
    return root


def judge(root, names, run=RUN):
    arguments = ["--root", str(root)] + (["--run", run] if run is not None else []) + names
    return verdict.main(arguments)


def pending_with(*rows):
    return (CASE / "signoff" / "pending").read_text() + "".join(row + "\n" for row in rows)


# reports as signoff wrote them

@pytest.mark.parametrize("names", [["pass"], ["left"], ["corner"], ["pass", "left", "corner"]])
def test_pass_and_left_out_parts_are_accepted(tmp_path, names, capsys):
    assert judge(project(tmp_path, names), names) == 0
    assert "refused" not in capsys.readouterr().out


@pytest.mark.parametrize("name, why", [
    ("wild", "does not name the item exactly"),
    ("bare", "gives no measured error"),
    ("failing", "not on the pending list"),
    ("hd", "only a left-out cell or corner"),
    ("toy", "spec items never stand open"),
    ("nostand", "must name one stand-in"),
    ("rebuilt", "did not run"),
])
def test_other_open_items_are_refused(tmp_path, name, why, capsys):
    assert judge(project(tmp_path, [name]), [name]) == 1
    assert why in capsys.readouterr().out


def test_a_spec_row_under_a_tool_row_is_refused_with_its_stand_in_passed(tmp_path):
    root = project(tmp_path, ["toy"])
    verdict.write_record(root / "build" / "checks", "views_equal", True, RUN)
    assert judge(root, ["toy"]) == 1


@pytest.mark.parametrize("names", [["pass", "toy"], ["toy", "pass"], ["left", "wild"], ["wild", "left"]])
def test_one_refused_report_fails_in_either_order(tmp_path, names):
    assert judge(project(tmp_path, names), names) == 1


def test_every_configuration_is_read_by_default(tmp_path, capsys):
    root = project(tmp_path, ["pass", "left"])
    assert verdict.main(["--root", str(root), "--run", RUN]) == 1
    out = capsys.readouterr().out
    assert "pass: SIGNOFF PASS, accepted" in out
    assert "toy: refused: no report" in out


# stand-in records

def test_a_tool_row_is_accepted_when_its_stand_in_passed_in_this_run(tmp_path, capsys):
    root = project(tmp_path, ["rebuilt"])
    verdict.write_record(root / "build" / "checks", "views_equal", True, RUN)
    assert judge(root, ["rebuilt"]) == 0
    assert "stand-in views_equal passed" in capsys.readouterr().out


def test_a_failed_stand_in_is_refused(tmp_path, capsys):
    root = project(tmp_path, ["rebuilt"])
    verdict.write_record(root / "build" / "checks", "views_equal", False, RUN)
    assert judge(root, ["rebuilt"]) == 1
    assert "did not pass" in capsys.readouterr().out


def test_a_stand_in_of_another_run_is_refused(tmp_path, capsys):
    root = project(tmp_path, ["rebuilt"])
    verdict.write_record(root / "build" / "checks", "views_equal", True, "run-0")
    assert judge(root, ["rebuilt"]) == 1
    assert "no record from this run" in capsys.readouterr().out


def test_without_a_run_identifier_no_record_counts(tmp_path, monkeypatch):
    monkeypatch.delenv(verdict.RUN_VARIABLE, raising=False)
    root = project(tmp_path, ["rebuilt"])
    verdict.write_record(root / "build" / "checks", "views_equal", True, RUN)
    assert judge(root, ["rebuilt"], run=None) == 1
    assert judge(root, ["rebuilt"], run="") == 1


def test_the_run_identifier_comes_from_the_environment(tmp_path, monkeypatch):
    monkeypatch.setenv(verdict.RUN_VARIABLE, RUN)
    root = project(tmp_path, ["rebuilt"])
    verdict.write_record(root / "build" / "checks", "views_equal", True)
    assert judge(root, ["rebuilt"], run=None) == 0
    monkeypatch.setenv(verdict.RUN_VARIABLE, "run-2")
    assert judge(root, ["rebuilt"], run=None) == 1


def test_a_record_needs_a_run(tmp_path, monkeypatch):
    monkeypatch.delenv(verdict.RUN_VARIABLE, raising=False)
    with pytest.raises(ValueError):
        verdict.write_record(tmp_path, "views_equal", True)


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    "[]",
    '{"status": "pass", "run": "run-1"}',
    '{"check": "other", "status": "pass", "run": "run-1"}',
    '{"check": "views_equal", "run": "run-1"}',
    '{"check": "views_equal", "status": "PASS", "run": "run-1"}',
    '{"check": "views_equal", "status": "pass"}',
])
def test_a_garbled_record_is_refused(tmp_path, text):
    root = project(tmp_path, ["rebuilt"])
    (root / "build" / "checks").mkdir(parents=True)
    (root / "build" / "checks" / "views_equal.json").write_text(text)
    assert judge(root, ["rebuilt"]) == 1


# stand-in records kept in another record

def judge_recorded(records, run=RUN):
    report = json.loads((REPORTS / "rebuilt.json").read_text())
    rows = pending.read(CASE / "signoff" / "pending")
    source = verdict.RecordedStandIns(records, "the study record")
    accepted, lines = verdict.judge_report("rebuilt", report, rows, source, run)
    return accepted, "\n".join(lines), source


def test_a_recorded_stand_in_that_passed_in_this_run_is_accepted():
    accepted, text, source = judge_recorded({"views_equal": {"check": "views_equal", "status": "pass", "run": RUN}})
    assert accepted, text
    assert "stand-in views_equal passed" in text
    assert source.used == {"views_equal": {"check": "views_equal", "status": "pass", "run": RUN}}


@pytest.mark.parametrize("records, why", [
    ({}, "did not run (no record of it in the study record)"),
    ({"other": {"check": "other", "status": "pass", "run": RUN}}, "did not run"),
    ({"views_equal": {"check": "views_equal", "status": "fail", "run": RUN}}, "did not pass"),
    ({"views_equal": {"check": "views_equal", "status": "pass", "run": "run-0"}}, "no record from this run"),
    ({"views_equal": {"check": "other", "status": "pass", "run": RUN}}, "is not a record of views_equal"),
    ({"views_equal": "pass"}, "is not a record of views_equal"),
    ({"views_equal": {"check": "views_equal", "run": RUN}}, "did not pass"),
    (None, "did not run"),
])
def test_a_recorded_stand_in_that_did_not_pass_here_is_refused(records, why):
    accepted, text, _ = judge_recorded(records)
    assert not accepted
    assert why in text


def test_a_recorded_stand_in_needs_a_run():
    accepted, text, _ = judge_recorded({"views_equal": {"check": "views_equal", "status": "pass", "run": ""}}, run="")
    assert not accepted
    assert "no run identifier" in text


def test_the_folder_source_keeps_the_records_it_read(tmp_path):
    root = project(tmp_path, ["rebuilt"])
    verdict.write_record(root / "build" / "checks", "views_equal", True, RUN)
    verdict.write_record(root / "build" / "checks", "unused", True, RUN)
    report = json.loads((root / "build" / "signoff" / "rebuilt" / "report.json").read_text())
    source = verdict.CheckFolder(root / "build" / "checks")
    accepted, _ = verdict.judge_report("rebuilt", report, pending.read(root / "signoff" / "pending"), source, RUN)
    assert accepted
    assert source.used == {"views_equal": {"check": "views_equal", "status": "pass", "run": RUN}}


def test_a_tool_row_naming_two_stand_ins_is_refused(tmp_path):
    reason = "tool: this test's views differ on purpose; stand-in: views_equal, stand-in: other"
    lines = (CASE / "signoff" / "pending").read_text().splitlines()
    text = "\n".join(f"rebuilt:rebuilt  {reason}" if line.startswith("rebuilt:") else line for line in lines) + "\n"

    def edit(report):
        report["checks"]["rebuilt"]["items"][0]["pending"] = reason

    root = project(tmp_path, ["rebuilt"], pending=text, edit=edit)
    for check in ("views_equal", "other"):
        verdict.write_record(root / "build" / "checks", check, True, RUN)
    assert judge(root, ["rebuilt"]) == 1


# present rows

def add_present_item(cell, reason):
    def edit(report):
        report["checks"]["liberty"]["items"].append(
            {"name": f"{cell}/tt/present", "status": "fail", "text": "not in the lib", "may_stand": True,
             "pending": reason})
    return edit


@pytest.mark.parametrize("reason, code", [
    ("left out for this test: cell_fall 5.3 % over its bound", 0),
    ("left out for this test, with no error given", 1),
])
def test_every_present_item_needs_its_error(tmp_path, reason, code):
    pending = pending_with(f"left:liberty:sky130_fd_sc_hd__inv_4/tt/present  {reason}")
    edit = add_present_item("sky130_fd_sc_hd__inv_4", reason)
    assert judge(project(tmp_path, ["left"], pending=pending, edit=edit), ["left"]) == code


@pytest.mark.parametrize("first", [True, False])
def test_a_bare_present_row_is_refused_before_or_after_a_good_one(tmp_path, first):
    reason = "left out for this test, with no error given"
    pending = pending_with(f"left:liberty:sky130_fd_sc_hd__inv_4/tt/present  {reason}")

    def edit(report):
        add_present_item("sky130_fd_sc_hd__inv_4", reason)(report)
        items = report["checks"]["liberty"]["items"]
        if first:
            items.insert(0, items.pop())

    assert judge(project(tmp_path, ["left"], pending=pending, edit=edit), ["left"]) == 1


@pytest.mark.parametrize("reason", [
    "cell_rise 7.2 % over", "7.2%", "off by 2 ps", "12mV high", "0.5 fF", "pin A 0.002 pF", "3 ns late",
])
def test_measured_errors_are_numbers_with_units(reason):
    assert verdict.MEASURED.search(reason)


@pytest.mark.parametrize("reason", [
    "left out of sky130", "inv_8 left out", "7.2 over", "no error given", "1.2.3 %", "7.2 pct", "2 psi",
])
def test_other_numbers_are_not_measured_errors(reason):
    assert not verdict.MEASURED.search(reason)


def test_a_present_item_that_may_not_stand_is_refused(tmp_path):
    def edit(report):
        del report["checks"]["liberty"]["items"][-1]["may_stand"]

    assert judge(project(tmp_path, ["left"], edit=edit), ["left"]) == 1


def test_a_reason_that_is_not_on_the_list_is_refused(tmp_path, capsys):
    pending = (CASE / "signoff" / "pending").read_text().replace("cell_rise 7.2 %", "cell_rise 7.3 %", 1)
    assert judge(project(tmp_path, ["left"], pending=pending), ["left"]) == 1
    assert "0 rows" in capsys.readouterr().out


def test_two_rows_with_the_item_and_its_reason_are_refused(tmp_path):
    pending = pending_with(f"left:liberty:*/tt/present  {LEFT_REASON}")
    assert judge(project(tmp_path, ["left"], pending=pending), ["left"]) == 1


def test_a_present_item_outside_liberty_is_refused(tmp_path):
    def edit(report):
        item = report["checks"]["liberty"]["items"][-1]
        report["checks"]["liberty"]["items"].remove(item)
        report["checks"]["liberty"]["status"] = "pass"
        report["checks"]["arcs"]["items"].append(item)
        report["checks"]["arcs"]["status"] = "open"

    pending = pending_with(f"left:arcs:{LEFT_ITEM}  {LEFT_REASON}")
    assert judge(project(tmp_path, ["left"], pending=pending, edit=edit), ["left"]) == 1


# missing and garbled reports

def test_a_missing_report_is_refused(tmp_path):
    root = project(tmp_path, ["pass"])
    assert judge(root, ["pass", "left"]) == 1


@pytest.mark.parametrize("text", ["", "{\"verdict\": \"PASS\"", "[]", "null"])
def test_an_unreadable_report_is_refused(tmp_path, text):
    root = project(tmp_path, ["pass"])
    (root / "build" / "signoff" / "pass" / "report.json").write_text(text)
    assert judge(root, ["pass"]) == 1


def set_key(key, value):
    def edit(report):
        report[key] = value
    return edit


def drop_key(key):
    def edit(report):
        del report[key]
    return edit


@pytest.mark.parametrize("edit", [
    drop_key("checks"),
    set_key("checks", {}),
    set_key("checks", []),
    drop_key("not_run"),
    set_key("not_run", ["faults"]),
    set_key("not_run", None),
    set_key("verdict", "PARTIAL"),
    set_key("verdict", "ERROR"),
    set_key("verdict", "FAIL"),
    set_key("verdict", "pass"),
    drop_key("verdict"),
    set_key("name", "left"),
    drop_key("name"),
])
def test_a_pass_report_with_a_garbled_field_is_refused(tmp_path, edit):
    assert judge(project(tmp_path, ["pass"], edit=edit), ["pass"]) == 1


def set_check(check, **fields):
    def edit(report):
        report["checks"][check].update(fields)
    return edit


def set_item(check, **fields):
    def edit(report):
        report["checks"][check]["items"][0].update(fields)
    return edit


@pytest.mark.parametrize("edit", [
    set_check("logic", status="skipped"),
    set_check("logic", status="PASS"),
    set_check("logic", status="open"),
    set_check("logic", items=None),
    set_check("logic", status="fail"),
    set_check("faults", status="error"),
    set_item("logic", status="skipped"),
    set_item("logic", status=None),
    set_item("logic", status="n/a"),
    set_item("logic", name=None),
    set_item("logic", status="fail"),
])
def test_a_pass_report_with_a_garbled_check_is_refused(tmp_path, edit):
    assert judge(project(tmp_path, ["pass"], edit=edit), ["pass"]) == 1


def test_an_open_report_with_nothing_open_is_refused(tmp_path):
    def edit(report):
        report["checks"]["liberty"]["items"].pop()
        report["checks"]["liberty"]["status"] = "pass"

    assert judge(project(tmp_path, ["left"], edit=edit), ["left"]) == 1


def test_a_pass_report_with_an_open_check_is_refused(tmp_path):
    assert judge(project(tmp_path, ["left"], edit=set_key("verdict", "PASS")), ["left"]) == 1


def test_an_unknown_check_under_a_tool_row_is_refused(tmp_path):
    def edit(report):
        report["checks"]["views"] = report["checks"].pop("rebuilt")

    pending = (CASE / "signoff" / "pending").read_text().replace("rebuilt:rebuilt", "rebuilt:views")
    root = project(tmp_path, ["rebuilt"], pending=pending, edit=edit)
    verdict.write_record(root / "build" / "checks", "views_equal", True, RUN)
    assert judge(root, ["rebuilt"]) == 1


def test_a_garbled_pending_list_is_refused(tmp_path):
    assert judge(project(tmp_path, ["pass"], pending="other:spec:*  tool: no such configuration\n"), ["pass"]) == 1


def test_no_configuration_is_refused(tmp_path):
    root = tmp_path / "empty"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "pending").write_text("")
    assert verdict.main(["--root", str(root), "--run", RUN]) == 1


# locked files

SPEC = ["hd_inv_8.toml", "hd_cdl_inv_8.toml", "timing/hd_inv_1.toml", "predict/hd_inv_8_load.toml",
        "predict/hdll_inv_8_length.toml", "montecarlo/hdll_nand3_1.toml"]
MEASURED_REASON = "left out: 12.5 mV over its bound"


def tree(tmp_path, includes=None, rows="", files=SPEC):
    """A project root with locked files, full configurations that include them and a pending list."""
    root = tmp_path / "tree"
    signoff = root / "signoff"
    signoff.mkdir(parents=True)
    for name in files:
        (signoff / "spec" / name).parent.mkdir(parents=True, exist_ok=True)
        (signoff / "spec" / name).write_text("# locked rows of this test\n")
    if includes is None:
        includes = {"hd": [f"signoff/spec/{name}" for name in files if "hdll" not in name],
                    "hdll": [f"signoff/spec/{name}" for name in files if "hdll" in name]}
    for name, paths in includes.items():
        (signoff / f"{name}.limits.toml").write_text('kind = "models"\n')
        listed = "".join(f'    "{path}",\n' for path in [f"signoff/{name}.limits.toml"] + paths)
        (signoff / f"{name}.toml").write_text(f"include = [\n{listed}]\n")
    (signoff / "pending").write_text(rows)
    return root


def coverage(root):
    return verdict.spec_coverage(root, pending.read(root / "signoff" / "pending"))


def drop(name):
    """Includes of the default tree without one locked file."""
    return {"hd": [f"signoff/spec/{item}" for item in SPEC if "hdll" not in item and item != name],
            "hdll": [f"signoff/spec/{item}" for item in SPEC if "hdll" in item and item != name]}


def test_every_locked_file_included_passes(tmp_path):
    assert coverage(tree(tmp_path)) == []


@pytest.mark.parametrize("name, key", [
    ("hd_inv_8.toml", "surge:nrc:hd/inv_8"),
    ("hd_cdl_inv_8.toml", "surge:nrc:hd_cdl/inv_8"),
    ("timing/hd_inv_1.toml", "surge:timing:hd/inv_1"),
    ("predict/hd_inv_8_load.toml", "surge:predict:hd/inv_8/load"),
    ("predict/hdll_inv_8_length.toml", "surge:predict:hdll/inv_8/length"),
    ("montecarlo/hdll_nand3_1.toml", "surge:montecarlo:hdll/nand3_1"),
])
def test_a_file_left_out_stands_under_its_row_with_its_error(tmp_path, name, key):
    root = tree(tmp_path, includes=drop(name))
    assert coverage(root) == [f"signoff/spec/{name} is neither included by a full configuration nor named by a "
                              f"pending row {key}"]
    (root / "signoff" / "pending").write_text(f"{key}  {MEASURED_REASON}\n")
    assert coverage(root) == []


@pytest.mark.parametrize("key", [
    "surge:predict:*/*/length", "surge:predict:hdll/*/length", "surge:predict:*/inv_8/*", "surge:predict:*",
    "surge:predict", "*:predict:hdll/inv_8/length",
])
def test_a_wildcard_row_names_without_an_error(tmp_path, key):
    root = tree(tmp_path, includes=drop("predict/hdll_inv_8_length.toml"), rows=f"{key}  not built yet\n")
    assert coverage(root) == []


@pytest.mark.parametrize("key", [
    "surge:predict:hd/inv_8/length", "surge:predict:*/*/load", "surge:predict:*/inv_1/*", "surge:nrc:*",
    "surge:montecarlo:*/*", "surge:predict:hdll/inv_8", "surge:timing:hdll/inv_8/length",
])
def test_a_row_of_another_file_leaves_it_uncovered(tmp_path, key):
    root = tree(tmp_path, includes=drop("predict/hdll_inv_8_length.toml"), rows=f"{key}  {MEASURED_REASON}\n")
    assert any("predict/hdll_inv_8_length.toml is neither included" in line for line in coverage(root))


def test_the_ci_configurations_include_nothing_that_counts(tmp_path):
    root = tree(tmp_path, includes=drop("hd_inv_8.toml"))
    (root / "signoff" / "ci").mkdir()
    (root / "signoff" / "ci" / "hd.toml").write_text('include = ["signoff/spec/hd_inv_8.toml"]\n')
    assert coverage(root) == ["signoff/spec/hd_inv_8.toml is neither included by a full configuration nor named "
                              "by a pending row surge:nrc:hd/inv_8"]


def test_a_file_included_and_named_by_a_plain_row_is_refused(tmp_path):
    root = tree(tmp_path, rows=f"surge:predict:hd/inv_8/load  {MEASURED_REASON}\n")
    assert coverage(root) == ["signoff/spec/predict/hd_inv_8_load.toml is included by signoff/hd.toml, so the "
                              "pending row surge:predict:hd/inv_8/load must go"]


def test_a_file_included_by_two_configurations_names_both(tmp_path):
    includes = drop("")
    includes["hdll"].append("signoff/spec/hd_inv_8.toml")
    root = tree(tmp_path, includes=includes, rows=f"surge:nrc:hd/inv_8  {MEASURED_REASON}\n")
    assert coverage(root) == ["signoff/spec/hd_inv_8.toml is included by signoff/hd.toml, signoff/hdll.toml, so "
                              "the pending row surge:nrc:hd/inv_8 must go"]


def test_a_file_included_and_named_by_a_wildcard_row_passes(tmp_path):
    assert coverage(tree(tmp_path, rows="surge:predict:*/*/load  not built yet\n")) == []


@pytest.mark.parametrize("key, name", [
    ("surge:nrc:hdll/inv_8", "hdll_inv_8.toml"),
    ("surge:timing:hd/inv_2", "timing/hd_inv_2.toml"),
    ("surge:predict:hd/inv_8/drive", "predict/hd_inv_8_drive.toml"),
    ("surge:montecarlo:hd_cdl/nand3_1", "montecarlo/hd_cdl_nand3_1.toml"),
])
def test_a_plain_row_of_a_missing_file_is_refused(tmp_path, key, name):
    root = tree(tmp_path, rows=f"{key}  {MEASURED_REASON}\n")
    assert coverage(root) == [f"the pending row {key} names signoff/spec/{name}, which does not exist"]


@pytest.mark.parametrize("reason, found", [
    ("left out: 12.5 mV over its bound", []),
    ("left out: the width misses by 11.0 % at 1.40 V", []),
    ("left out: it misses", ["the pending row surge:predict:hd/inv_8/load gives no measured error "
                             "(a number with its unit)"]),
    ("left out on inv_8 of sky130", ["the pending row surge:predict:hd/inv_8/load gives no measured error "
                                     "(a number with its unit)"]),
])
def test_a_plain_row_gives_its_measured_error(tmp_path, reason, found):
    root = tree(tmp_path, includes=drop("predict/hd_inv_8_load.toml"), rows=f"surge:predict:hd/inv_8/load  {reason}\n")
    assert coverage(root) == found


@pytest.mark.parametrize("rows, found", [
    ("surge:montecarlo:fallback  not built yet: a side study at 5 % of VT\n", []),
    ("surge:montecarlo:fallback  not built yet: a side study\n",
     ["the pending row surge:montecarlo:fallback gives no measured error (a number with its unit)"]),
    ("surge:study:parts  not built yet: no error here\n", []),
    ("hd:spec:inv_8_*  the playback misses in this test\n", []),
])
def test_rows_of_no_locked_file(tmp_path, rows, found):
    assert coverage(tree(tmp_path, rows=rows)) == found


@pytest.mark.parametrize("name", [
    "hd_inv8.toml", "nokit_inv_8.toml", "hd_inv_8.json", "README.md", "predict/hd_inv_8.toml",
    "predict/hd_inv_8_load_2.toml", "timing/hd_inv_8_load.toml", "other/hd_inv_8.toml", "montecarlo/hd_Inv_8.toml",
    "hd_cdl.toml",
])
def test_a_file_of_no_locked_name_is_refused(tmp_path, name):
    root = tree(tmp_path, files=SPEC + [name])
    assert coverage(root) == [f"signoff/spec/{name} fits no locked file name (<form>_<cell>.toml, "
                              f"timing/<form>_<cell>.toml, predict/<form>_<cell>_<study>.toml or "
                              f"montecarlo/<form>_<cell>.toml)"]


def test_an_include_of_a_missing_file_is_refused(tmp_path):
    includes = drop("")
    includes["hd"].append("signoff/spec/hd_nand3_1.toml")
    assert coverage(tree(tmp_path, includes=includes)) == [
        "signoff/hd.toml: include signoff/spec/hd_nand3_1.toml names no file"]


def test_a_missing_limits_file_is_refused(tmp_path):
    root = tree(tmp_path)
    (root / "signoff" / "hdll.limits.toml").unlink()
    assert coverage(root) == ["signoff/hdll.toml: include signoff/hdll.limits.toml names no file"]


def test_a_glob_include_covers_what_it_matches(tmp_path):
    includes = drop("timing/hd_inv_1.toml")
    includes["hd"] += ["signoff/spec/timing/*.toml", "./signoff/spec/hd_inv_8.toml"]
    assert coverage(tree(tmp_path, includes=includes)) == []
    includes["hd"].append("signoff/spec/nothing/*.toml")
    assert coverage(tree(tmp_path / "again", includes=includes)) == [
        "signoff/hd.toml: include signoff/spec/nothing/*.toml names no file"]


def test_an_include_with_a_variable_is_refused(tmp_path):
    includes = drop("hd_inv_8.toml")
    includes["hd"].append("signoff/spec/$form_inv_8.toml")
    assert coverage(tree(tmp_path, includes=includes)) == [
        "signoff/hd.toml: include signoff/spec/$form_inv_8.toml holds a variable, which this check does not expand",
        "signoff/spec/hd_inv_8.toml is neither included by a full configuration nor named by a pending row "
        "surge:nrc:hd/inv_8"]


@pytest.mark.parametrize("text, says", [
    (b"include = [\n", "signoff/hd.toml is unreadable (Invalid value"),
    (b"include = [\"signoff/hd.limits.toml\"]\n# \xff\n", "signoff/hd.toml is unreadable ("),
    (b"include = 3\n", "signoff/hd.toml: include is neither a path nor a list of paths"),
    (b"include = [\"signoff/hd.limits.toml\", 3]\n", "signoff/hd.toml: include is neither a path nor a list of paths"),
])
def test_an_unreadable_configuration_is_refused(tmp_path, text, says):
    root = tree(tmp_path)
    (root / "signoff" / "hd.toml").write_bytes(text)
    found = coverage(root)
    assert found[0].startswith(says)
    assert "signoff/spec/hd_inv_8.toml is neither included by a full configuration nor named by a pending row " \
           "surge:nrc:hd/inv_8" in found


def test_a_single_include_string_is_read(tmp_path):
    root = tree(tmp_path, files=["hd_inv_8.toml"])
    (root / "signoff" / "hd.toml").write_text('include = "signoff/spec/hd_inv_8.toml"\n')
    assert coverage(root) == []


def test_a_missing_spec_folder_is_refused(tmp_path):
    root = tree(tmp_path, files=[])
    assert coverage(root) == ["no folder signoff/spec, so no locked file can be checked"]


def test_the_verdict_fails_on_a_locked_file_problem_alone(tmp_path, capsys):
    root = project(tmp_path, ["pass"])
    assert judge(root, ["pass"]) == 0
    capsys.readouterr()
    (root / "signoff" / "spec" / "hd_nand3_1.toml").write_text("# not included, not named\n")
    assert judge(root, ["pass"]) == 1
    out = capsys.readouterr().out
    assert ("locked files: signoff/spec/hd_nand3_1.toml is neither included by a full configuration nor named by "
            "a pending row surge:nrc:hd/nand3_1") in out
    assert "pass: SIGNOFF PASS, accepted" in out
    assert out.splitlines()[-1] == "verdict: the locked files under signoff/spec are refused (1 problem)"


def test_the_verdict_counts_every_locked_file_problem(tmp_path, capsys):
    root = project(tmp_path, ["pass"])
    (root / "signoff" / "spec" / "hd_nand3_1.toml").write_text("")
    (root / "signoff" / "spec" / "notes.txt").write_text("")
    assert judge(root, ["pass"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == (
        "verdict: the locked files under signoff/spec are refused (2 problems)")


def test_the_repository_covers_every_locked_file():
    assert verdict.spec_coverage(ROOT, pending.read(ROOT / "signoff" / "pending")) == []


# make

MAKE = shutil.which("make")
SYSTEM_PATH = "/usr/bin:/bin"
TARGETS = ["setup", "run", "sample", "study", "record", "test", "signoff", "verdict", "pending", "check"]
TOOLS = ["ngspice", "signoff", "sta", "yosys", "yosys-abc"]


def make_copy(tmp_path, tools, venv=True):
    """The Makefile in a folder of its own, with stub tools and, if asked, a venv that is up to date."""
    assert MAKE, "make is not on PATH"
    for tool in TOOLS:
        assert shutil.which(tool, path=SYSTEM_PATH) is None, f"{tool} is in {SYSTEM_PATH}, so it can't be hidden"
    folder = tmp_path / "repo"
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    (folder / "pyproject.toml").write_text("")
    if venv:
        surge = folder / ".venv" / "bin" / "surge"
        surge.parent.mkdir(parents=True)
        surge.write_text("")
        later = (folder / "pyproject.toml").stat().st_mtime + 60
        os.utime(surge, (later, later))
    stubs = tmp_path / "stubs"
    stubs.mkdir()
    for tool in tools:
        (stubs / tool).write_text("#!/bin/sh\nexit 0\n")
        (stubs / tool).chmod(0o755)
    env = dict(os.environ, PATH=f"{stubs}:{SYSTEM_PATH}")
    return folder, env


def make(folder, env, *arguments):
    return subprocess.run([MAKE, "--no-print-directory", *arguments], cwd=folder, env=env,
                          capture_output=True, text=True)


def test_setup_with_every_tool_and_a_venv_does_nothing(tmp_path):
    folder, env = make_copy(tmp_path, TOOLS)
    result = make(folder, env, "setup")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("target", TARGETS)
@pytest.mark.parametrize("missing, message", [
    ("ngspice", "ngspice is not on PATH"), ("signoff", "signoff is not on PATH"),
    ("sta", "OpenSTA (sta) is not on PATH"), ("yosys", "yosys is not on PATH"),
    ("yosys-abc", "yosys-abc is not on PATH"),
])
def test_every_target_stops_without_each_tool(tmp_path, target, missing, message):
    folder, env = make_copy(tmp_path, [tool for tool in TOOLS if tool != missing])
    result = make(folder, env, target)
    assert result.returncode != 0
    assert f"error: {message}" in result.stderr
    assert result.stdout == ""


def test_no_venv_is_made_without_the_tools(tmp_path):
    folder, env = make_copy(tmp_path, ["signoff"], venv=False)
    result = make(folder, env, "setup")
    assert result.returncode != 0
    assert "error: ngspice is not on PATH" in result.stderr
    assert not (folder / ".venv").exists()


def test_each_make_invocation_has_its_own_run_identifier(tmp_path):
    folder, env = make_copy(tmp_path, TOOLS)
    env[verdict.RUN_VARIABLE] = "stale"
    show = "show: ; @echo \"$$SURGE_RUN\""
    first = make(folder, env, "--eval", show, "show").stdout.strip()
    second = make(folder, env, "--eval", show, "show").stdout.strip()
    given = make(folder, env, "--eval", show, "show", "SURGE_RUN=stale").stdout.strip()
    assert len(first) == 16 and len(second) == 16 and len(given) == 16
    assert len({first, second, given, "stale"}) == 4
