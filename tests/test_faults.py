import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
FAULTS = ROOT / "tests" / "faults"
LOAD = 2e-15
DELTA_MAX = 300e-12
CRASH_TEXTS = ("ngspice failed outside a trial", "trial at width", "retry deck failed")

# Each curve of the selection runs through CellBench.curve on the patched copy and
# through CellBench.prepare, the checks alone, on the clean copy.
CHILD = r"""
import json, sys
import surge
from surge import kit, model_file, nrc, run

folder, cell, pin, side_filter, load, delta_max, mode = json.loads(sys.argv[1])
study = run.Study(folder + "/build", 1)
context = study.deck_context("hd", cell)
library = kit.form_info("hd").library
inputs = context["inputs"]
specs = [spec for spec in run.curve_specs(library, cell, {name: load for name in inputs}, multiples=(1,))
         if (pin is None or spec.pin == pin)
         and all(spec.side.get(name) == level for name, level in side_filter.items())]
bench = nrc.CellBench(folder + "/bench", context, context["vdd"])
records = []
try:
    for spec in specs:
        if mode == "curve":
            curve = bench.curve(spec, delta_max)
            records.append(dict(model_file.curve_record(curve), trials=curve.trials))
        else:
            vmin, margin, tau, _ = bench.prepare(spec)
            records.append({"pin": spec.pin, "side": spec.side, "state": spec.state, "rest": spec.rest,
                            "vmin": vmin, "noise_margin": margin, "tau": tau})
finally:
    bench.close()
print(json.dumps({"package": surge.__file__, "records": records}))
"""


def patch_header(path):
    return path.read_text().split("\n--- ", 1)[0]


def project_copy(folder):
    project = folder / "project"
    shutil.copytree(ROOT / "surge", project / "surge", ignore=shutil.ignore_patterns("__pycache__"))
    return project


def apply(project, patch):
    return subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(patch)],
                          cwd=project, capture_output=True, text=True, check=False)


def run_child(project, cell, pin, side_filter, mode):
    folder = project.parent / f"run_{mode}"
    folder.mkdir()
    argument = json.dumps([str(folder), cell, pin, side_filter, LOAD, DELTA_MAX, mode])
    result = subprocess.run([sys.executable, "-c", CHILD, argument], cwd=project,
                            env={**os.environ, "PYTHONPATH": str(project)},
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr[-3000:]
    answer = json.loads(result.stdout.strip().splitlines()[-1])
    assert Path(answer["package"]).resolve().parent == (project / "surge").resolve()
    return answer["records"]


def rest_volts(reason, state):
    match = re.fullmatch(r"state mismatch: output rests at (-?\d+\.\d{3}) V, labelled (high|low)", reason)
    assert match, reason
    assert match.group(2) == state
    return float(match.group(1))


def assert_no_crash(record):
    assert record["status"] == "failed", record
    assert not record["reason"].startswith(CRASH_TEXTS), record["reason"]
    assert not re.match(r"^[A-Za-z]+(Error|Exception)\b", record["reason"]), record["reason"]
    assert record["vmin"] is None and record["psi"] is None and record["widths"] == []


# Patch files

@pytest.mark.parametrize("name", ["xor2_1_states_swapped", "a21oi_2_side_controlling"])
def test_patch_says_it_is_a_test_bug_and_applies_cleanly(tmp_path, name):
    patch = FAULTS / f"{name}.patch"
    header = patch_header(patch)
    assert header.lower().startswith("deliberate test bug:"), header
    assert "--- a/surge/logic.py\n+++ b/surge/logic.py\n" in patch.read_text()

    project = project_copy(tmp_path)
    applied = apply(project, patch)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert applied.stdout.strip() == "patching file surge/logic.py", applied.stdout
    assert (project / "surge" / "logic.py").read_text() != (ROOT / "surge" / "logic.py").read_text()


# xor2_1: every curve labelled with the state opposite to its levels

def test_xor2_1_clean_copy_passes_the_checks(tmp_path):
    records = run_child(project_copy(tmp_path), "xor2_1", None, {}, "prepare")
    assert len(records) == 8
    for record in records:
        assert record["vmin"] is not None and record["noise_margin"] is not None and record["tau"] > 0, record


def test_xor2_1_states_swapped_fails_the_rest_check(tmp_path):
    project = project_copy(tmp_path)
    assert apply(project, FAULTS / "xor2_1_states_swapped.patch").returncode == 0
    records = run_child(project, "xor2_1", None, {}, "curve")
    assert len(records) == 8
    assert [record["state"] for record in records] == ["high", "low"] * 4
    for record in records:
        assert_no_crash(record)
        volts = rest_volts(record["reason"], record["state"])

        # the output sits at the other rail, not somewhere in between
        other_rail = 0.0 if record["state"] == "high" else 1.8
        assert abs(volts - other_rail) <= 0.18, record["reason"]
        assert record["trials"] == 0


# a21oi_2: B1 with A1=A2=1, which holds Y low

B1_SIDE = {"A1": 1}


def test_a21oi_2_clean_copy_passes_the_checks(tmp_path):
    records = run_child(project_copy(tmp_path), "a21oi_2", "B1", B1_SIDE, "prepare")
    assert [(record["side"], record["state"]) for record in records] == [
        ({"A1": 1, "A2": 0}, "high"), ({"A1": 1, "A2": 0}, "low")]
    for record in records:
        assert record["vmin"] is not None and record["noise_margin"] is not None and record["tau"] > 0, record


def test_a21oi_2_side_controlling_fails_the_checks(tmp_path):
    project = project_copy(tmp_path)
    assert apply(project, FAULTS / "a21oi_2_side_controlling.patch").returncode == 0
    records = run_child(project, "a21oi_2", "B1", B1_SIDE, "curve")
    assert [(record["side"], record["state"], record["rest"]) for record in records] == [
        ({"A1": 1, "A2": 1}, "high", 0), ({"A1": 1, "A2": 1}, "low", 1)]
    high, low = records
    for record in records:
        assert_no_crash(record)
        assert record["trials"] == 0

    # high rests low, so the rest check trips first
    assert abs(rest_volts(high["reason"], "high")) <= 0.18, high["reason"]

    # low rests low as labelled, and then the sweep never moves Y
    assert low["reason"] == "does not sensitise: the DC sweep never reaches Vc"
