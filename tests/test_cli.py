import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from surge import __version__, cli, kit, model_file, run, spice, timing

ROOT = Path(__file__).resolve().parents[1]
TESTS = Path(__file__).resolve().parent


@pytest.fixture
def no_run(monkeypatch):
    monkeypatch.setattr(run, "run", lambda *args: pytest.fail("the run started"))
    monkeypatch.setattr(timing, "lib", lambda *args: pytest.fail("the run started"))


# help and version

def test_version(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--version"])
    assert stop.value.code == 0
    assert capsys.readouterr().out == f"surge {__version__}\n"


@pytest.mark.parametrize("command, forms, cells", [
    ("run", kit.FORMS, kit.STUDY_CELLS),
    ("lib", cli.LIBERTY_FORMS, kit.TIMING_CELLS),
])
def test_help_gives_the_allowed_values_and_defaults(capsys, command, forms, cells):
    with pytest.raises(SystemExit):
        cli.main([command, "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert f"netlist forms, from {', '.join(forms)} (default: all of them)" in text
    assert f"cells, from {', '.join(cells)} (default: all {len(cells)} " in text
    assert "build folder, which one command holds at a time (default: build)" in text
    assert f"1 or more (default: the cores available, {len(os.sched_getaffinity(0))} here)" in text


# job count

@pytest.mark.parametrize("jobs", ["0", "-1", "two", "1.5"])
def test_a_bad_job_count_exits_2_in_the_parser(capsys, no_run, jobs):
    with pytest.raises(SystemExit) as stop:
        cli.main(["run", "--jobs", jobs])
    assert stop.value.code == 2
    error = capsys.readouterr().err.splitlines()[-1]
    shown = jobs if jobs.lstrip("-").isdigit() else repr(jobs)
    assert error == f"surge run: error: argument --jobs: give a whole number of 1 or more, not {shown}"


def test_one_job_passes_the_parser(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(timing, "lib", lambda forms, cells, build, jobs: calls.append(jobs) or 0)
    assert cli.main(["lib", "--forms", "hd", "--cells", "inv_1", "--build", str(tmp_path), "--jobs", "1"]) == 0
    assert calls == [1]


# missing tools and kits

@pytest.mark.parametrize("command", ["run", "lib"])
def test_ngspice_missing_from_path_exits_2_before_any_work(tmp_path, monkeypatch, capsys, no_run, command):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    build = tmp_path / "build"
    assert cli.main([command, "--forms", "hd", "--build", str(build)]) == 2
    assert capsys.readouterr().err == (
        "error: ngspice is not on PATH; install ngspice 45, or add the folder that holds it to PATH\n")
    assert not build.exists()


def test_ngspice_that_names_no_version_exits_2(tmp_path, monkeypatch, capsys):
    def broken():
        raise spice.SpiceError("ngspice -v did not name a version")

    monkeypatch.setattr(spice, "version", broken)
    assert cli.main(["run", "--forms", "hd", "--cells", "inv_8", "--build", str(tmp_path)]) == 2
    assert capsys.readouterr().err == (
        "error: ngspice -v did not name a version; check that the ngspice on PATH runs (ngspice -v)\n")


def kit_root(tmp_path, hdll=True, leave_out=()):
    """A PDK_ROOT of links to the real kits, without the hdll kit or with some of its files left out."""
    real = kit.pdk_root()
    root = tmp_path / "pdk"
    root.mkdir()
    (root / "sky130A").symlink_to(real / "sky130A")
    if hdll:
        for folder in (real / "sky130_fd_sc_hdll").iterdir():
            copy = root / "sky130_fd_sc_hdll" / folder.name
            copy.mkdir(parents=True)
            for path in folder.iterdir():
                if path.name not in leave_out:
                    (copy / path.name).symlink_to(path)
    return root


@pytest.mark.parametrize("arguments", [
    ["run", "--forms", "hd", "--cells", "inv_8"],
    ["lib", "--forms", "hd", "--cells", "inv_1"],
    ["twins"],
])
def test_a_kit_root_without_hdll_exits_2_naming_the_folder(tmp_path, monkeypatch, capsys, no_run, arguments):
    root = kit_root(tmp_path, hdll=False)
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert cli.main(arguments + (["--build", str(tmp_path / "build")] if arguments != ["twins"] else [])) == 2
    assert capsys.readouterr().err == (
        f"error: no folder {root}/sky130_fd_sc_hdll; PDK_ROOT ({root}) must hold sky130A and sky130_fd_sc_hdll "
        f"side by side, because every command reads both kits (--forms hd too)\n")
    assert not (tmp_path / "build").exists()


def test_a_kit_root_without_the_hdll_netlist_exits_2_naming_the_file(tmp_path, monkeypatch, capsys, no_run):
    root = kit_root(tmp_path, leave_out=("sky130_fd_sc_hdll.cdl",))
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert cli.main(["run", "--forms", "hd", "--build", str(tmp_path / "build")]) == 2
    assert capsys.readouterr().err == (
        f"error: no kit file {root}/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl; "
        f"check the kit under PDK_ROOT ({root})\n")


def test_no_kit_root_exits_2(monkeypatch, capsys, no_run, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["lib", "--build", str(tmp_path)]) == 2
    assert capsys.readouterr().err == (
        "error: PDK_ROOT is not set; set it to the folder that holds sky130A and sky130_fd_sc_hdll\n")


def test_a_kit_file_that_cannot_be_read_exits_2(tmp_path, monkeypatch, capsys):
    root = kit_root(tmp_path, leave_out=("sky130_fd_sc_hdll__tt_025C_1v80.lib.gz",))
    (root / "sky130_fd_sc_hdll" / "nldm" / "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz").write_text("not gzip\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    build = tmp_path / "build"
    assert cli.main(["run", "--forms", "hd", "--cells", "inv_8", "--build", str(build), "--jobs", "1"]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"error: cannot read {root}/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz")
    assert error.count("\n") == 1
    assert not (build / "models").exists()


# twins

def test_twins_names_every_pair(capsys):
    assert cli.main(["twins"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"twin: sky130_fd_sc_hd__{cell} and sky130_fd_sc_hdll__{cell}" for cell in kit.STUDY_CELLS] + [
        "twins: 6 of 6 complete"]


def test_twins_names_the_pairs_it_found_and_each_finding(tmp_path, monkeypatch, capsys):
    root = kit_root(tmp_path, leave_out=("sky130_fd_sc_hdll.cdl",))
    text = (kit.pdk_root() / "sky130_fd_sc_hdll" / "cdl" / "sky130_fd_sc_hdll.cdl").read_text()
    start = text.index(".SUBCKT sky130_fd_sc_hdll__xor2_1 ")
    end = text.index(".ENDS", start) + len(".ENDS")
    (root / "sky130_fd_sc_hdll" / "cdl" / "sky130_fd_sc_hdll.cdl").write_text(text[:start] + text[end:])
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert cli.main(["twins"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"twin: sky130_fd_sc_hd__{cell} and sky130_fd_sc_hdll__{cell}"
                     for cell in kit.STUDY_CELLS if cell != "xor2_1"] + [
        "finding: xor2_1 is missing in sky130_fd_sc_hdll (missing from the hdll netlist)",
        "twins: 5 of 6 complete"]


# a write that fails

WRITE_FAILS = """
import resource, signal, sys
import pytest
sys.path.insert(0, {tests!r})
from test_run import Lab
from surge import cli
Lab(pytest.MonkeyPatch())
signal.signal(signal.SIGXFSZ, signal.SIG_IGN)
resource.setrlimit(resource.RLIMIT_FSIZE, (4096, 4096))
sys.exit(cli.main(sys.argv[1:]))
"""


def test_a_model_file_that_cannot_be_written_ends_the_run_with_status_1(tmp_path):
    models = tmp_path / "models"
    path = model_file.model_path(models, "tt", "hd", "inv_8")
    path.parent.mkdir(parents=True)
    path.write_text("good\n")
    result = subprocess.run(
        [sys.executable, "-c", WRITE_FAILS.format(tests=str(TESTS)), "run", "--forms", "hd", "--cells", "inv_8",
         "--build", str(tmp_path / "build"), "--models", str(models), "--jobs", "1"],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stderr.splitlines()[-1] == (
        f"error: cannot write {path}: File too large; the previous file, if any, is kept, so make room there "
        f"and run again")
    assert "Traceback" not in result.stderr
    assert path.read_text() == "good\n"
    assert [entry.name for entry in path.parent.iterdir()] == ["inv_8.nrc.json"]
    assert not (tmp_path / "build" / "surge.lock").exists()


# interrupt

def test_an_interrupt_ends_every_live_session_and_starts_no_new_one(tmp_path):
    deck = "* interrupt test deck\nv1 a 0 1\nr1 a 0 1k\n.end\n"
    session = spice.Session(tmp_path / "one", deck)
    try:
        with pytest.raises(KeyboardInterrupt):
            cli.stop(signal.SIGINT, None)
        assert session.process.wait() == -signal.SIGKILL
        with pytest.raises(spice.SpiceError, match="ngspice not started: the run was interrupted"):
            spice.Session(tmp_path / "two", deck)
    finally:
        session.close()
        spice.resume_sessions()
    with spice.Session(tmp_path / "three", deck) as again:
        assert again.process.poll() is None


def interrupt_after(count, forms=("hd",)):
    """A Lab hook that interrupts the run as the curve after `count` finished ones starts."""
    from test_run import spec_labels

    order = [(form, cell, label) for form in forms for cell in ("nand3_1", "inv_8") for label in spec_labels(form, cell)]

    def hook(name):
        if name == order[count]:
            raise KeyboardInterrupt

    return hook, len(order)


@pytest.mark.parametrize("count", [0, 1, 9])
def test_an_interrupted_run_says_how_many_curves_the_cache_keeps(tmp_path, monkeypatch, capsys, count):
    from test_run import Lab

    hook, total = interrupt_after(count)
    Lab(monkeypatch, hook=hook)
    build = tmp_path / "build"
    arguments = ["run", "--forms", "hd", "--cells", "inv_8,nand3_1", "--build", str(build),
                 "--models", str(tmp_path / "models"), "--jobs", "1"]
    assert cli.main(arguments) == 130
    assert capsys.readouterr().err.splitlines()[-1] == (
        f"surge run interrupted: {count} of {total} curves are kept in {build / 'cache'}, "
        f"so the same command measures only the rest")
    assert not (tmp_path / "models").exists()
    assert not (build / "surge.lock").exists()


def test_an_interrupt_before_the_curves_says_none_are_kept(tmp_path, monkeypatch, capsys):
    from test_run import Lab

    lab = Lab(monkeypatch)

    def interrupted(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(run, "limit_job", interrupted)
    assert cli.main(["run", "--forms", "hd", "--cells", "inv_8", "--build", str(tmp_path), "--jobs", "1"]) == 130
    assert capsys.readouterr().err.splitlines()[-1] == (
        "surge run interrupted before its curves started, so no curves are kept; run the same command again")
    assert lab.measured == []


@pytest.mark.parametrize("count", [0, 2])
def test_an_interrupted_lib_says_how_many_arcs_the_cache_keeps(tmp_path, monkeypatch, capsys, count):
    from test_timing import stand_in_arcs, stand_in_capacitance

    arcs = stand_in_arcs(None)
    started = []

    def arc_job(study, folder, form, cell, job, starts, output_capacitance, header):
        if len(started) == count:
            raise KeyboardInterrupt
        started.append(job.label)
        return study.cached(folder, "arc", study.deck_context(form, cell), {"label": job.label},
                            lambda folder: arcs(study, folder, form, cell, job, starts, output_capacitance, header))

    monkeypatch.setattr(timing, "capacitance_job", stand_in_capacitance)
    monkeypatch.setattr(timing, "arc_job", arc_job)
    build = tmp_path / "build"
    assert cli.main(["lib", "--forms", "hd", "--cells", "nand2_1,inv_1", "--build", str(build), "--jobs", "1"]) == 130
    assert capsys.readouterr().err.splitlines()[-1] == (
        f"surge lib interrupted: {count} of 3 timing arcs are kept in {build / 'cache'}, "
        f"so the same command measures only the rest")
    assert not (build / "lib").exists()


def ngspice_in(folder):
    """ngspice processes whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and \
                    Path(os.readlink(entry / "cwd")).is_relative_to(folder):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


# A Ctrl-C at a terminal reaches the whole process group, ngspice included, and
# a kill -INT reaches the surge process alone.
@pytest.mark.parametrize("target", ["process", "group"])
def test_sigint_during_a_real_run_exits_130_with_one_line_and_no_ngspice_left(tmp_path, target):
    build = tmp_path / "build"
    process = subprocess.Popen(
        [sys.executable, "-m", "surge", "run", "--forms", "hd", "--cells", "inv_8", "--build", str(build),
         "--jobs", "2"], stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True, cwd=ROOT,
        start_new_session=True)
    try:
        # the first finished curve, so one is kept and the other workers are inside their curves
        for line in process.stderr:
            if re.match(r"\[1/4\] hd inv_8 ", line):
                break
        else:
            pytest.fail(f"the run ended with status {process.wait()} before any curve")
        if target == "group":
            os.killpg(process.pid, signal.SIGINT)
        else:
            os.kill(process.pid, signal.SIGINT)
        rest = process.stderr.read()
        status = process.wait()
    finally:
        if process.poll() is None:
            process.kill()
    assert status == 130, rest
    match = re.fullmatch(rf"(\[\d/4\] hd inv_8 .*\n)*surge run interrupted: (\d) of 4 curves are kept in "
                         rf"{re.escape(str(build / 'cache'))}, so the same command measures only the rest\n", rest)
    assert match, rest
    assert 1 <= int(match.group(2)) <= 4
    assert ngspice_in(build) == []
    assert not (build / "surge.lock").exists()


@pytest.mark.parametrize("command, refused", [("lib", True), ("run", False)])
def test_a_missing_lef_stops_lib_before_its_simulations(tmp_path, monkeypatch, capsys, command, refused):
    root = kit_root(tmp_path, leave_out=("sky130_fd_sc_hdll_merged.lef",))
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setattr(run, "run", lambda *args: 0)
    monkeypatch.setattr(timing, "lib", lambda *args: 0)
    status = cli.main([command, "--forms", "hd", "--build", str(tmp_path / "build")])
    if refused:
        assert status == 2
        assert capsys.readouterr().err == (f"error: no kit file {root}/sky130_fd_sc_hdll/lef/"
                                           f"sky130_fd_sc_hdll_merged.lef; check the kit under PDK_ROOT ({root})\n")
    else:
        assert status == 0
