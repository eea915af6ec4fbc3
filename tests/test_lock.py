import json
import os
import subprocess
import sys

import pytest

from surge import cli, files, run, timing

HOLD = """
import sys
from surge import files
with files.build_lock(sys.argv[1], sys.argv[2]):
    print("held", flush=True)
    sys.stdin.readline()
"""


class Holder:
    """A second process that holds a build folder until it is released or killed."""

    def __init__(self, folder, command="surge run --forms hd"):
        self.process = subprocess.Popen([sys.executable, "-c", HOLD, str(folder), command],
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
        assert self.process.stdout.readline() == "held\n"

    def release(self):
        self.process.stdin.close()
        assert self.process.wait() == 0

    def kill(self):
        self.process.kill()
        self.process.wait()


@pytest.fixture
def no_run(monkeypatch):
    monkeypatch.setattr(run, "run", lambda *args: pytest.fail("the run started"))
    monkeypatch.setattr(timing, "lib", lambda *args: pytest.fail("the run started"))


# a folder in use

@pytest.mark.parametrize("command", ["run", "lib"])
def test_a_second_command_on_a_held_folder_stops_with_status_2(tmp_path, capsys, no_run, command):
    build = tmp_path / "build"
    holder = Holder(build)
    try:
        assert cli.main([command, "--forms", "hd", "--build", str(build)]) == 2
    finally:
        holder.release()
    error = capsys.readouterr().err
    assert error.startswith(f'error: build folder {build} is in use by "surge run --forms hd" '
                            f"(pid {holder.process.pid} on {os.uname().nodename}, started 20")
    assert error.endswith(" UTC); wait until it ends, or pass another --build\n") and error.count("\n") == 1
    assert not (build / files.LOCK_NAME).exists()


def test_the_folder_is_free_again_once_its_holder_ends(tmp_path, monkeypatch):
    build = tmp_path / "build"
    Holder(build).release()
    calls = []
    monkeypatch.setattr(run, "run", lambda *args: calls.append(args) or 0)
    assert cli.main(["run", "--forms", "hd", "--build", str(build)]) == 0
    assert len(calls) == 1
    assert list(build.iterdir()) == []


def test_the_lock_is_held_while_the_run_runs_and_names_it(tmp_path, monkeypatch):
    build = tmp_path / "build"
    seen = []

    def fake_run(forms, cells, folder, *rest):
        seen.append(json.loads((build / files.LOCK_NAME).read_text()))
        with pytest.raises(files.FolderBusy):
            with files.build_lock(build, "surge lib"):
                pass
        return 0

    monkeypatch.setattr(run, "run", fake_run)
    assert cli.main(["run", "--forms", "hd", "--cells", "inv_8", "--build", str(build), "--jobs", "1"]) == 0
    assert seen[0]["command"] == f"surge run --forms hd --cells inv_8 --build {build} --jobs 1"
    assert seen[0]["pid"] == os.getpid()


def test_a_lock_whose_holder_cannot_be_read_still_refuses(tmp_path):
    build = tmp_path / "build"
    holder = Holder(build)
    try:
        (build / files.LOCK_NAME).write_text("{garbled")
        with pytest.raises(files.FolderBusy, match="in use by another surge command"):
            with files.build_lock(build, "surge lib"):
                pass
    finally:
        holder.release()


@pytest.mark.parametrize("outcome", ["ok", "failed", "crash", "interrupt"])
def test_the_lock_goes_however_the_run_ends(tmp_path, monkeypatch, capsys, outcome):
    build = tmp_path / "build"

    def fake_run(*args):
        if outcome == "crash":
            raise files.WriteError(build / "x", OSError(27, "File too large"))
        if outcome == "interrupt":
            raise KeyboardInterrupt
        return 0 if outcome == "ok" else 1

    monkeypatch.setattr(run, "run", fake_run)
    status = cli.main(["run", "--forms", "hd", "--build", str(build)])
    assert status == {"ok": 0, "failed": 1, "crash": 1, "interrupt": 130}[outcome]
    assert not (build / files.LOCK_NAME).exists()


# a lock left by a killed run

def test_a_lock_left_by_a_killed_run_is_taken_over_with_a_note(tmp_path, capsys, monkeypatch):
    build = tmp_path / "build"
    holder = Holder(build, "surge lib --forms hdll")
    holder.kill()
    left = json.loads((build / files.LOCK_NAME).read_text())
    assert left["pid"] == holder.process.pid

    monkeypatch.setattr(run, "run", lambda *args: 0)
    assert cli.main(["run", "--forms", "hd", "--build", str(build)]) == 0
    error = capsys.readouterr().err
    assert error.startswith(f'note: taking over {build / files.LOCK_NAME}, left by "surge lib --forms hdll" '
                            f"(pid {holder.process.pid} on ")
    assert error.endswith(", which no longer runs\n") and error.count("\n") == 1
    assert not (build / files.LOCK_NAME).exists()


@pytest.mark.parametrize("text", ["", "{garbled", "[]"])
def test_a_left_lock_that_names_no_holder_is_taken_over(tmp_path, text):
    build = tmp_path / "build"
    build.mkdir()
    (build / files.LOCK_NAME).write_text(text)
    notes = []

    class Note:
        def write(self, line):
            notes.append(line)

    with files.build_lock(build, "surge run", note=Note()) as path:
        assert json.loads(path.read_text())["command"] == "surge run"
    said = "".join(notes)
    assert (said == "") if text == "" else ("left by another surge command (its lock file names no holder)" in said)


# a lock that cannot be taken

def test_a_build_path_that_is_a_file_exits_2(tmp_path, capsys, no_run):
    build = tmp_path / "build"
    build.write_text("not a folder")
    assert cli.main(["run", "--forms", "hd", "--build", str(build)]) == 2
    assert capsys.readouterr().err == f"error: cannot make the build folder {build}: File exists; pass another --build\n"


def test_a_lock_path_that_is_a_folder_exits_2(tmp_path, capsys, no_run):
    build = tmp_path / "build"
    (build / files.LOCK_NAME).mkdir(parents=True)
    assert cli.main(["lib", "--forms", "hd", "--build", str(build)]) == 2
    assert capsys.readouterr().err == (f"error: cannot open the lock {build / files.LOCK_NAME}: Is a directory; "
                                       f"remove it if it is not a file, or pass another --build\n")


@pytest.mark.parametrize("removals, taken", [(files.LOCK_TRIES - 1, True), (files.LOCK_TRIES, False)])
def test_a_lock_file_removed_under_us_is_opened_again_a_set_number_of_times(tmp_path, monkeypatch, removals, taken):
    build = tmp_path / "build"
    build.mkdir()
    real_flock = files.fcntl.flock
    count = [0]

    # Each flock that we take lands on a file that its last holder has just removed.
    def flock(handle, operation):
        real_flock(handle, operation)
        if count[0] < removals:
            count[0] += 1
            os.unlink(build / files.LOCK_NAME)

    monkeypatch.setattr(files.fcntl, "flock", flock)
    if taken:
        with files.build_lock(build, "surge run") as path:
            assert os.path.samestat(os.stat(path), os.stat(build / files.LOCK_NAME))
    else:
        with pytest.raises(files.LockError, match=f"replaced {files.LOCK_TRIES} times"):
            with files.build_lock(build, "surge run"):
                pass
    assert count[0] == removals


def test_a_second_surge_process_is_refused_before_any_work(tmp_path):
    build = tmp_path / "build"
    holder = Holder(build, "surge run")
    try:
        second = subprocess.run([sys.executable, "-m", "surge", "run", "--forms", "hd", "--cells", "inv_8",
                                 "--build", str(build), "--jobs", "1"], capture_output=True, text=True)
    finally:
        holder.release()
    assert second.returncode == 2
    assert second.stdout == ""
    assert second.stderr.startswith(f'error: build folder {build} is in use by "surge run" (pid {holder.process.pid}')
    assert "Traceback" not in second.stderr and second.stderr.count("\n") == 1
    assert sorted(entry.name for entry in build.iterdir()) == []
