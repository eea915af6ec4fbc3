import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
MUTANTS = ROOT / "tests" / "mutants"
CHECKS = "tests/test_playback_checks.py"
SEARCH = "tests/test_playback_search.py"
RECONVERGENT = "tests/test_paths.py::test_the_reconvergent_case_with_ngspice"

# each deliberate bug of the bench, and the test modules that must catch it
KILLED_BY = {
    "linear_in_delta": [CHECKS],
    "rest_ten_vdd": [CHECKS],
    "no_long_pulse_check": [CHECKS],
    "height_midpoint": [SEARCH],
    "seen_flags_start_set": [SEARCH],
    "flip_seen_cleared": [SEARCH],
    "hold_seen_cleared": [SEARCH],
    "width_first_bracket": [SEARCH],
    "width_doubling": [SEARCH],
    "width_halving": [SEARCH],
    "offset_clearance": [SEARCH],
    "offset_move_direction": [SEARCH],
    "above_vdd_5mv": [SEARCH],
    "rest_no_pull": [CHECKS],
    "guess_upper_unchecked": [SEARCH],
    "guess_lower_unchecked": [SEARCH],
    "guess_bracket_sign": [SEARCH],
    "guess_step_not_doubled": [SEARCH],
    "guess_late_jump": [SEARCH],
    "guess_not_clamped": [SEARCH],
    "guess_unused": [SEARCH],
    "grid_guess_unused": [SEARCH],
    "side_levels_equal": [RECONVERGENT],
}


def project_copy(folder):
    project = folder / "project"
    for name in ("benches", "surge", "tests", "models", "lib", "sta", "synth", "signoff/checks"):
        shutil.copytree(ROOT / name, project / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", project)
    return project


def run_tests(project, modules):
    return subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *modules],
        cwd=project, capture_output=True, text=True, check=False,
    )


def test_every_patch_has_a_killer():
    assert sorted(path.stem for path in MUTANTS.glob("*.patch")) == sorted(KILLED_BY)


def test_copy_without_a_bug_passes(tmp_path):
    project = project_copy(tmp_path)
    modules = sorted({module for named in KILLED_BY.values() for module in named})
    result = run_tests(project, modules)
    assert result.returncode == 0, result.stdout[-3000:]


@pytest.mark.parametrize("name", KILLED_BY)
def test_mutant_is_killed(tmp_path, name):
    patch = MUTANTS / f"{name}.patch"
    project = project_copy(tmp_path)
    applied = subprocess.run(["git", "apply", str(patch)], cwd=project, capture_output=True, text=True, check=False)
    assert applied.returncode == 0, applied.stderr
    touched = subprocess.run(["git", "apply", "--numstat", str(patch)], cwd=project, capture_output=True, text=True,
                             check=True).stdout.split()[2::3]
    assert touched and all((project / file).read_text() != (ROOT / file).read_text() for file in touched)

    # pytest exits 1 on failed tests, and 2 or more on a run that could not start
    result = run_tests(project, KILLED_BY[name])
    assert result.returncode == 1, result.stdout[-3000:]
