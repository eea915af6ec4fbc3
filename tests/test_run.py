import io
import json
import os
import re
import resource
import subprocess
import sys
import threading
import time
from collections import Counter

import pytest

from surge import cli, kit, logic, model_file, nrc, run, spice
from surge.liberty_read import cell_pins
from surge.pool import Pool
from surge.spice import SpiceError


@pytest.mark.parametrize("widths", [{"high": 300e-12, "low": 250e-12}, {"high": 250e-12, "low": 300e-12}])
def test_integration_limit_takes_the_larger_state(widths):
    assert run.integration_limit(widths) == 300e-12


def test_integration_limit_needs_both_states():
    with pytest.raises(ValueError):
        run.integration_limit({"high": 300e-12})


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_largest_capacitance_over_forms_and_pins(order):
    values = {1: 18e-15, 2: 16e-15}
    capacitances = {("hd", "inv_8"): {"A": values[order[0]]}, ("hdll", "nand3_1"): {"A": 2e-15, "B": values[order[1]]}}
    assert run.largest_capacitance(capacitances) == 18e-15


def test_no_capacitance_fails():
    with pytest.raises(ValueError):
        run.largest_capacitance({})


@pytest.mark.parametrize("arguments", [
    ["run", "--forms", "nokit"],
    ["run", "--cells", "nand9_1"],
    ["run", "--forms", "hd", "--cells", ""],
])
def test_bad_selection_exits_with_status_2(arguments, capsys):
    assert cli.main(arguments) == 2
    assert "error:" in capsys.readouterr().err


def test_twin_lookup_command(capsys):
    assert cli.main(["twins"]) == 0
    assert "6 of 6 complete" in capsys.readouterr().out


def test_a_failed_job_is_never_cached(tmp_path):
    from surge.pool import Cache
    study = run.Study.__new__(run.Study)
    study.cache = Cache(tmp_path, {})
    study.netlist_shas = {"hd": "0"}
    study.kept = Counter()
    context = {"form": "hd", "cell": "inv_8"}
    calls = []

    def failing(folder):
        calls.append(folder)
        return {"failed": "trial failed twice", "curve": {}}

    def passing(folder):
        calls.append(folder)
        return {"curve": 1, "trials": 1}

    assert study.cached(tmp_path, "curve", context, {"n": 1}, failing)["failed"]
    assert study.cached(tmp_path, "curve", context, {"n": 1}, failing)["failed"]
    assert len(calls) == 2 and list(tmp_path.glob("*.json")) == []
    assert study.cached(tmp_path, "curve", context, {"n": 1}, passing) == {"curve": 1, "trials": 1}
    assert study.cached(tmp_path, "curve", context, {"n": 1}, failing) == {"curve": 1, "trials": 1, "cached": True}
    assert len(calls) == 3

    # the interrupt's count holds the stored and the cached result, never a failed one
    assert study.kept == Counter({"curve": 2})


# loads

def test_limit_load_is_four_times_the_largest_pin():
    for order in [(1, 2), (2, 1)]:
        values = {1: 18e-15, 2: 16e-15}
        capacitances = {("hd", "inv_8"): {"A": values[order[0]]}, ("hdll", "inv_8"): {"A": values[order[1]]}}
        assert run.limit_load(capacitances) == 4 * 18e-15


@pytest.mark.parametrize("library", kit.LIBRARIES)
@pytest.mark.parametrize("cell", kit.STUDY_CELLS)
def test_every_curve_is_loaded_at_one_and_four_times_its_own_pin(library, cell):
    pins = [pin for pin, data in cell_pins(library, cell).items() if data["direction"] == "input"]
    capacitances = {pin: (index + 1) * 1.1e-15 for index, pin in enumerate(pins)}
    specs = run.curve_specs(library, cell, capacitances)
    assert len(specs) == 2 * len(logic.curves(library, cell))
    for spec in specs:
        assert spec.load == spec.load_multiple * capacitances[spec.pin]
    for curve in logic.curves(library, cell):
        multiples = [spec.load_multiple for spec in specs
                     if (spec.pin, spec.state, spec.side) == (curve.pin, curve.state, dict(curve.side))]
        assert sorted(multiples) == [1, 4]


# whole run without ngspice

class Lab:
    """Stand-ins for the capacitance jobs and the cell bench; named curves and limit states raise."""

    def __init__(self, monkeypatch, crash=(), crash_capacitance=(), crash_limit=(), limit_widths=None, hook=None):
        self.crash = dict(crash)
        self.crash_capacitance = set(crash_capacitance)
        self.crash_limit = set(crash_limit)
        self.limit_widths = limit_widths or {"high": 130e-12, "low": 300e-12}
        self.hook = hook
        self.loads = []
        self.measured = []
        self.logs = []
        monkeypatch.setattr(run, "capacitance_job", self.capacitance)
        monkeypatch.setattr(nrc, "CellBench", self.bench)

    @staticmethod
    def value(form, cell):
        return (1 + kit.FORMS.index(form) + 3 * kit.STUDY_CELLS.index(cell)) * 1e-15

    def capacitance(self, study, folder, form, cell):
        if (form, cell) in self.crash_capacitance:
            raise ValueError("garbled charge")
        pins = [pin for pin, data in cell_pins(kit.form_info(form).library, cell).items() if data["direction"] == "input"]
        return {"pins": {pin: {"capacitance": self.value(form, cell)} for pin in pins}}

    def bench(self, folder, context, vdd, eta=nrc.ETA, log_name="ngspice.log"):
        self.logs.append(log_name)
        return FakeBench(self, context)


class FakeBench:
    def __init__(self, lab, context):
        self.lab = lab
        self.form = context["form"]
        self.cell = context["cell"].split("__")[1]

    def critical_width(self, spec):
        self.lab.loads.append(spec.load)
        if spec.state in self.lab.crash_limit:
            raise RuntimeError("no bracket")
        return self.lab.limit_widths[spec.state], 20e-12

    def curve(self, spec, delta_max, reach=None):
        name = (self.form, self.cell, spec.label)
        self.lab.measured.append(name)
        if self.lab.hook:
            self.lab.hook(name)
        if name in self.lab.crash:
            raise self.lab.crash[name]
        psi = (100 + 10 * len(spec.label) + spec.load_multiple) * 1e-12
        return nrc.Curve(spec, vmin=0.8, noise_margin=0.7, tau=20e-12, delta_c=1e-11,
                         widths=[1e-11, 3e-10], heights=[1.8, 0.9], psi=psi, trials=40)

    def close(self):
        pass


FORMS = ["hd", "hdll"]
CELLS = ["inv_8", "nand3_1"]
CRASHED = ("hdll", "nand3_1", "B_A1C1_low_x4")


def run_stubbed(tmp_path, workers=2, forms=FORMS, cells=CELLS):
    out = io.StringIO()
    status = run.run(forms, cells, build=tmp_path / "build", models_root=tmp_path / "models", workers=workers, out=out)
    return status, out.getvalue()


def model_files_written(tmp_path):
    return sorted(str(path.relative_to(tmp_path / "models")) for path in (tmp_path / "models").rglob("*.json"))


def labels(path):
    return [f"{record['pin']}_{''.join(f'{pin}{level}' for pin, level in record['side'].items()) or 'none'}_"
            f"{record['state']}_x{record['load_multiple']}" for record in model_file.load(path)["curves"]]


def spec_labels(form, cell):
    pins = cell_pins(kit.form_info(form).library, cell)
    return [spec.label for spec in run.curve_specs(kit.form_info(form).library, cell, {pin: 1e-15 for pin in pins})]


def test_a_crashed_curve_is_a_failed_record_in_its_own_cell(tmp_path, monkeypatch):
    Lab(monkeypatch, crash={CRASHED: ValueError("could not convert string 'garbled' to float64")})
    stale = model_file.model_path(tmp_path / "models", "tt", "hd", "inv_8")
    stale.parent.mkdir(parents=True)
    stale.write_text("{}\n")
    status, out = run_stubbed(tmp_path)
    assert status == 1
    assert model_files_written(tmp_path) == [
        "tt/hd/inv_8.nrc.json", "tt/hd/nand3_1.nrc.json", "tt/hdll/inv_8.nrc.json", "tt/hdll/nand3_1.nrc.json"]
    assert "failed: hdll nand3_1 B_A1C1_low_x4: ValueError: could not convert string 'garbled' to float64" in out
    for form in FORMS:
        for cell in CELLS:
            records = model_file.load(model_file.model_path(tmp_path / "models", "tt", form, cell))["curves"]
            failed = [(record["status"], record["reason"]) for record in records if record["status"] != "ok"]
            assert len(records) == len(spec_labels(form, cell))
            if (form, cell) == CRASHED[:2]:
                assert failed == [("failed", "ValueError: could not convert string 'garbled' to float64")]
            else:
                assert failed == []


def test_a_run_without_failures_exits_0(tmp_path, monkeypatch):
    lab = Lab(monkeypatch)
    status, out = run_stubbed(tmp_path)
    assert status == 0
    assert len(model_files_written(tmp_path)) == 4
    assert len(lab.measured) == len(set(lab.measured)) == 32
    assert len(set(lab.logs)) == len(lab.logs) == 34
    assert "hd_nand3_1_B_A1C1_low_x4.log" in lab.logs
    assert out.splitlines()[-1].endswith(" on 2 workers, 32 curves (0 cached)")


def test_a_failed_run_keeps_its_finished_curves(tmp_path, monkeypatch):
    lab = Lab(monkeypatch, crash={CRASHED: SpiceError("deck failed to load: Error: unknown subckt")})
    assert run_stubbed(tmp_path)[0] == 1
    assert len(lab.measured) == 32

    lab = Lab(monkeypatch)
    status, out = run_stubbed(tmp_path)
    assert status == 0
    assert lab.measured == [CRASHED]
    assert out.splitlines()[-1].endswith(" 32 curves (31 cached)")


def test_an_interrupted_run_keeps_its_finished_curves(tmp_path, monkeypatch):
    order = [(form, cell, label) for form, cell in [("hd", "nand3_1"), ("hd", "inv_8")] for label in spec_labels(form, cell)]
    stop = order[9]

    def interrupt(name):
        if name == stop:
            raise KeyboardInterrupt

    lab = Lab(monkeypatch, hook=interrupt)
    with pytest.raises(KeyboardInterrupt):
        run_stubbed(tmp_path, workers=1, forms=["hd"])
    # no job starts after the interrupted one, however late the calling thread cancels the queue
    first = lab.measured
    assert first == order[:10]

    lab = Lab(monkeypatch)
    assert run_stubbed(tmp_path, workers=1, forms=["hd"])[0] == 0
    assert lab.measured == [stop] + order[len(first):]


def test_curves_keep_their_order_when_jobs_finish_in_reverse(tmp_path, monkeypatch):
    order = [(form, cell, label) for form, cell in [("hd", "nand3_1"), ("hd", "inv_8")] for label in spec_labels(form, cell)]
    turn = threading.Condition()
    finished = []

    # Every job waits until the jobs after it have finished, so all of them must run at once.
    def reverse(name):
        with turn:
            if not turn.wait_for(lambda: len(finished) == len(order) - 1 - order.index(name), timeout=60):
                raise RuntimeError(f"{name} never got its turn")
            finished.append(name)
            turn.notify_all()

    Lab(monkeypatch, hook=reverse)
    assert run_stubbed(tmp_path, workers=len(order), forms=["hd"])[0] == 0
    assert finished == order[::-1]
    for cell in CELLS:
        assert labels(model_file.model_path(tmp_path / "models", "tt", "hd", cell)) == spec_labels("hd", cell)


def test_a_crashed_capacitance_job_fails_every_cell(tmp_path, monkeypatch):
    lab = Lab(monkeypatch, crash_capacitance={("hd_cdl", "xor2_1")})
    status, out = run_stubbed(tmp_path)
    assert status == 1 and lab.loads == [] and lab.measured == []
    assert "failed: capacitance hd_cdl xor2_1: ValueError: garbled charge" in out
    assert all(f"failed: {form} {cell}: no integration limit" in out for form in FORMS for cell in CELLS)
    assert model_files_written(tmp_path) == []
    assert out.splitlines()[-1].endswith(" 0 curves (0 cached)")


@pytest.mark.parametrize("state", run.LIMIT_STATES)
def test_a_crashed_limit_state_fails_every_cell(tmp_path, monkeypatch, state):
    lab = Lab(monkeypatch, crash_limit={state})
    status, out = run_stubbed(tmp_path)
    assert status == 1 and lab.measured == []
    assert f"error: integration limit: {state}: RuntimeError: no bracket" in out
    assert model_files_written(tmp_path) == []


@pytest.mark.parametrize("widths", [{"high": 130e-12, "low": 300e-12}, {"high": 300e-12, "low": 130e-12}])
def test_the_limit_is_two_cached_state_jobs_and_the_larger_width(tmp_path, monkeypatch, capsys, widths):
    larger = max(widths, key=widths.get)
    lab = Lab(monkeypatch, crash_limit={larger}, limit_widths=widths)
    assert run_stubbed(tmp_path)[0] == 1
    assert len(lab.loads) == 2

    lab = Lab(monkeypatch, limit_widths=widths)
    status, out = run_stubbed(tmp_path)
    assert status == 0 and len(lab.loads) == 1
    assert "delta_max = 300.00 ps (hd inv_1 at 72.00 fF)" in out
    for path in (tmp_path / "models").rglob("*.json"):
        assert model_file.load(path)["header"]["delta_max"] == 300e-12
    limits = capsys.readouterr().err.splitlines()[-34:-32]
    smaller = min(widths, key=widths.get)
    assert sorted(line[:5] for line in limits) == ["[1/2]", "[2/2]"]
    assert sorted(line[6:] for line in limits) == sorted([
        f"integration limit, hd inv_1 at 72.00 fF, output {smaller}: delta_c 130.00 ps (cached)",
        f"integration limit, hd inv_1 at 72.00 fF, output {larger}: delta_c 300.00 ps"])


def test_the_limit_is_measured_at_four_times_the_largest_pin(tmp_path, monkeypatch):
    lab = Lab(monkeypatch)
    run_stubbed(tmp_path)
    largest = max(Lab.value(form, cell) for form in kit.FORMS for cell in kit.STUDY_CELLS)
    assert lab.loads == [4 * largest] * 2


def test_progress_is_one_numbered_line_per_finished_job(tmp_path, monkeypatch, capsys):
    Lab(monkeypatch, crash={CRASHED: ValueError("could not convert string 'garbled' to float64")})
    run_stubbed(tmp_path)
    lines = capsys.readouterr().err.splitlines()
    cap_count = len(kit.FORMS) * len(kit.STUDY_CELLS)
    caps = [line for line in lines if " capacitance " in line]
    assert sorted(int(line[1:line.index("/")]) for line in caps) == list(range(1, cap_count + 1))
    assert all(line.startswith("[") and f"/{cap_count}] capacitance " in line for line in caps)
    limits = [line for line in lines if "integration limit" in line]
    assert sorted(line[:5] for line in limits) == ["[1/2]", "[2/2]"]
    curves = lines[-32:]
    assert sorted(int(line[1:line.index("/")]) for line in curves) == list(range(1, 33))
    assert sum(line.endswith("] hd nand3_1 B_A1C1_low_x4: delta_c 10.00 ps, psi 234.0 V*ps, 40 trials")
               for line in curves) == 1
    assert sum(line.endswith("] hdll nand3_1 B_A1C1_low_x4: failed: ValueError: could not convert string "
                             "'garbled' to float64") for line in curves) == 1
    assert len(lines) == cap_count + 2 + 32


def test_the_cells_with_the_most_curves_start_first():
    specs = {("hd", "inv_8"): ["a"] * 4, ("hd", "mux2i_1"): ["b"] * 24, ("hdll", "inv_8"): ["c"] * 4,
             ("hdll", "nand3_1"): ["d"] * 12}
    order = run.job_order(specs)
    assert len(order) == 44
    assert [job[:2] for job in order[::4]] == [("hd", "mux2i_1")] * 6 + [("hdll", "nand3_1")] * 3 + [
        ("hd", "inv_8"), ("hdll", "inv_8")]
    assert order[:3] == [("hd", "mux2i_1", 0), ("hd", "mux2i_1", 1), ("hd", "mux2i_1", 2)]


def test_a_stopped_pool_starts_no_queued_job(tmp_path):
    started = []

    # Later jobs take half a second, so the interrupt reaches the pool while the third job runs.
    def job(folder, argument):
        started.append(argument)
        if argument > 1:
            time.sleep(0.5)
        return argument

    def done(argument, result):
        if argument == 1:
            raise KeyboardInterrupt

    with pytest.raises(KeyboardInterrupt):
        Pool(tmp_path, 1).map(job, range(6), done=done)
    assert started == [0, 1, 2]


# run time

def times(user, system, children_user, children_system, elapsed):
    return os.times_result((user, system, children_user, children_system, elapsed))


def test_run_time_counts_the_children():
    start = times(1.0, 0.5, 10.0, 2.0, 1000.0)
    end = times(3.0, 1.0, 200.0, 20.0, 1066.0)
    wall, cpu, ratio = run.run_time(start, end, 66.0)
    assert (wall, cpu) == (66.0, pytest.approx(2.0 + 0.5 + 190.0 + 18.0))
    assert ratio == pytest.approx(210.5 / 66.0)
    line = run.time_line(start, end, 66.0, 8, 48, 12)
    assert line == "time: wall 66.0 s, cpu 210.5 s, cpu/wall 3.19 on 8 workers, 48 curves (12 cached)"


@pytest.mark.parametrize("wall", [0.0, -1.0, float("nan")])
def test_run_time_without_a_wall_time_fails(wall):
    with pytest.raises(ValueError):
        run.run_time(times(0, 0, 0, 0, 0), times(1, 0, 0, 0, 1), wall)


def test_run_time_of_swapped_readings_fails():
    with pytest.raises(ValueError):
        run.run_time(times(1.0, 0, 5.0, 0, 10), times(1.0, 0, 2.0, 0, 11), 1.0)


def reported_time(out):
    match = re.fullmatch(r"time: wall (\S+) s, cpu (\S+) s, cpu/wall (\S+) on 1 workers, 4 curves \(0 cached\)",
                         out.splitlines()[-1])
    assert match, out.splitlines()[-1]
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize("program, burns", [
    ("import time\nwhile time.process_time() < 0.8:\n    pass", True),
    ("import time\ntime.sleep(1.5)", False),
])
def test_the_reported_cpu_time_holds_a_child_process(tmp_path, monkeypatch, program, burns):
    child = []

    def work(name):
        if name[2] == "A_none_high_x1":
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            subprocess.run([sys.executable, "-c", program], check=True)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            child.append(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)

    Lab(monkeypatch)
    run_stubbed(tmp_path / "warm", workers=1, forms=["hd"], cells=["inv_8"])
    Lab(monkeypatch, hook=work)
    status, out = run_stubbed(tmp_path / "measured", workers=1, forms=["hd"], cells=["inv_8"])
    assert status == 0 and len(child) == 1
    wall, cpu = reported_time(out)
    print(f"child {child[0]:.2f} s CPU, reported wall {wall:.1f} s, cpu {cpu:.1f} s")
    if burns:
        assert child[0] > 0.5
        assert cpu == pytest.approx(child[0], rel=0.2)
    else:
        assert wall >= 1.5 and cpu < 0.25 * wall


# cache key and cache entries of a study

@pytest.fixture
def copied_models(tmp_path, monkeypatch):
    """A PDK root whose model files are copies; the rest links to the real kit."""
    real = kit.pdk_root()
    root = tmp_path / "pdk"
    root.mkdir()
    for entry in real.iterdir():
        (root / entry.name).symlink_to(entry)
    copies = []
    for index, path in enumerate(kit.model_files("tt")[:3]):
        copy = root / "copies" / f"{index}_{path.name}"
        copy.parent.mkdir(exist_ok=True)
        copy.write_bytes(path.read_bytes())
        copies.append(copy)
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setattr(kit, "model_files", lambda corner="tt": list(copies))
    return copies


CONTEXT = {"form": "hd", "cell": "sky130_fd_sc_hd__inv_8", "netlist": ".subckt x\n.ends\n"}
JOB = {"load": 72e-15}


def test_study_key_follows_every_model_file_byte_and_the_ngspice_version(tmp_path, copied_models, monkeypatch):
    key = run.Study(tmp_path / "build", 1).key("limit", CONTEXT, JOB)
    assert run.Study(tmp_path / "build", 1).key("limit", CONTEXT, JOB) == key

    data = bytearray(copied_models[1].read_bytes())
    data[len(data) // 2] ^= 1
    copied_models[1].write_bytes(bytes(data))
    assert run.Study(tmp_path / "build", 1).key("limit", CONTEXT, JOB) != key

    data[len(data) // 2] ^= 1
    copied_models[1].write_bytes(bytes(data))
    assert run.Study(tmp_path / "build", 1).key("limit", CONTEXT, JOB) == key
    monkeypatch.setattr(spice, "version", lambda: "ngspice-44 : Circuit level simulation program")
    assert run.Study(tmp_path / "build", 1).key("limit", CONTEXT, JOB) != key


@pytest.mark.parametrize("garbage", [b"{garbage", b"", b"\xff\xfe", b"[1, 2]", b"null", b'{"trials": 3}'])
def test_an_unreadable_cache_entry_is_simulated_again(tmp_path, capsys, garbage):
    study = run.Study(tmp_path / "build", 1)
    calls = []

    def work(folder):
        calls.append(folder)
        return {"curve": len(calls), "trials": 3}

    assert study.cached(tmp_path, "curve", CONTEXT, JOB, work) == {"curve": 1, "trials": 3}
    [entry] = list((tmp_path / "build" / "cache").glob("*.json"))
    entry.write_bytes(garbage)
    assert study.cached(tmp_path, "curve", CONTEXT, JOB, work) == {"curve": 2, "trials": 3}
    report = capsys.readouterr().err.splitlines()
    assert len(report) == 1 and str(entry) in report[0] and "unreadable" in report[0]
    assert json.loads(entry.read_text()) == {"curve": 2, "trials": 3}
    assert study.cached(tmp_path, "curve", CONTEXT, JOB, work) == {"curve": 2, "trials": 3, "cached": True}
    assert len(calls) == 2
