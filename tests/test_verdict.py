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


def project(tmp_path, reports, pending=None, edit=None):
    """A project root with the scratch project's configurations and the given fixture reports."""
    root = tmp_path / "project"
    shutil.copytree(CASE / "signoff", root / "signoff")
    if pending is not None:
        (root / "signoff" / "pending").write_text(pending)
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
