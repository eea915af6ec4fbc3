import io
import json

import pytest

from surge import cli, kit, logic, model_file, nrc, run, spice
from surge.liberty_read import cell_pins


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
    context = {"form": "hd", "cell": "inv_8"}
    calls = []

    def failing(folder):
        calls.append(folder)
        return {"failed": "trial failed twice", "curves": []}

    def passing(folder):
        calls.append(folder)
        return {"curves": [1], "trials": 1}

    assert study.cached(tmp_path, "curves", context, {"n": 1}, failing)["failed"]
    assert study.cached(tmp_path, "curves", context, {"n": 1}, failing)["failed"]
    assert len(calls) == 2 and list(tmp_path.glob("*.json")) == []
    assert study.cached(tmp_path, "curves", context, {"n": 1}, passing) == {"curves": [1], "trials": 1}
    assert study.cached(tmp_path, "curves", context, {"n": 1}, failing) == {"curves": [1], "trials": 1, "cached": True}
    assert len(calls) == 3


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


# whole run with stubbed jobs

def stub_record(pin, psi):
    spec = nrc.CurveSpec(pin=pin, side={}, state="high", rest=0, load_multiple=1, load=2e-15)
    return model_file.curve_record(nrc.Curve(spec, widths=[1e-11, 3e-10], heights=[1.8, 0.9], psi=psi))


class StubJobs:
    """Capacitance, limit and curves jobs without ngspice; the named jobs raise."""

    def __init__(self, monkeypatch, crash=(), crash_capacitance=(), crash_limit=False):
        self.crash = set(crash)
        self.crash_capacitance = set(crash_capacitance)
        self.crash_limit = crash_limit
        self.loads = []
        monkeypatch.setattr(run, "capacitance_job", self.capacitance)
        monkeypatch.setattr(run, "limit_job", self.limit)
        monkeypatch.setattr(run, "curves_job", self.curves)

    @staticmethod
    def value(form, cell):
        return (1 + kit.FORMS.index(form) + 3 * kit.STUDY_CELLS.index(cell)) * 1e-15

    def capacitance(self, study, folder, form, cell):
        if (form, cell) in self.crash_capacitance:
            raise ValueError("garbled charge")
        return {"pins": {"A": {"capacitance": self.value(form, cell)}}}

    def limit(self, study, folder, load):
        self.loads.append(load)
        if self.crash_limit:
            raise RuntimeError("no bracket")
        return {"widths": {"high": 130e-12, "low": 300e-12}, "delta_max": 300e-12}

    def curves(self, study, folder, form, cell, capacitances, delta_max):
        if (form, cell) in self.crash:
            raise ValueError("could not convert string 'garbled' to float64")
        return {"curves": [stub_record("A", 100e-12), stub_record("B", 150e-12)], "trials": 40}


FORMS = ["hd", "hdll"]
CELLS = ["inv_8", "nand3_1"]


def run_stubbed(tmp_path):
    out = io.StringIO()
    status = run.run(FORMS, CELLS, build=tmp_path / "build", models_root=tmp_path / "models", workers=2, out=out)
    return status, out.getvalue()


def model_files_written(tmp_path):
    return sorted(str(path.relative_to(tmp_path / "models")) for path in (tmp_path / "models").rglob("*.json"))


def test_one_crashed_job_loses_no_other_model_file(tmp_path, monkeypatch):
    StubJobs(monkeypatch, crash={("hdll", "nand3_1")})
    stale = model_file.model_path(tmp_path / "models", "tt", "hdll", "nand3_1")
    stale.parent.mkdir(parents=True)
    stale.write_text("{}\n")
    status, out = run_stubbed(tmp_path)
    assert status == 1
    assert model_files_written(tmp_path) == [
        "tt/hd/inv_8.nrc.json", "tt/hd/nand3_1.nrc.json", "tt/hdll/inv_8.nrc.json"]
    assert "failed: hdll nand3_1: ValueError: could not convert string 'garbled' to float64" in out
    for path in (tmp_path / "models").rglob("*.json"):
        assert len(model_file.load(path)["curves"]) == 2


def test_a_run_without_failures_exits_0(tmp_path, monkeypatch):
    StubJobs(monkeypatch)
    assert run_stubbed(tmp_path)[0] == 0
    assert len(model_files_written(tmp_path)) == 4


def test_a_crashed_capacitance_job_fails_every_cell(tmp_path, monkeypatch):
    jobs = StubJobs(monkeypatch, crash_capacitance={("hd_cdl", "xor2_1")})
    status, out = run_stubbed(tmp_path)
    assert status == 1 and jobs.loads == []
    assert "failed: capacitance hd_cdl xor2_1: ValueError: garbled charge" in out
    assert all(f"failed: {form} {cell}: no integration limit" in out for form in FORMS for cell in CELLS)
    assert model_files_written(tmp_path) == []


def test_a_crashed_limit_job_fails_every_cell(tmp_path, monkeypatch):
    StubJobs(monkeypatch, crash_limit=True)
    status, out = run_stubbed(tmp_path)
    assert status == 1
    assert "error: integration limit: RuntimeError: no bracket" in out
    assert model_files_written(tmp_path) == []


def test_the_limit_is_measured_at_four_times_the_largest_pin(tmp_path, monkeypatch):
    jobs = StubJobs(monkeypatch)
    run_stubbed(tmp_path)
    largest = max(StubJobs.value(form, cell) for form in kit.FORMS for cell in kit.STUDY_CELLS)
    assert jobs.loads == [4 * largest]


def test_progress_is_one_numbered_line_per_finished_job(tmp_path, monkeypatch, capsys):
    StubJobs(monkeypatch, crash={("hd", "nand3_1")})
    run_stubbed(tmp_path)
    lines = capsys.readouterr().err.splitlines()
    cap_count = len(kit.FORMS) * len(kit.STUDY_CELLS)
    caps = [line for line in lines if " capacitance " in line]
    assert sorted(int(line[1:line.index("/")]) for line in caps) == list(range(1, cap_count + 1))
    assert all(line.startswith("[") and f"/{cap_count}] capacitance " in line for line in caps)
    assert "[1/1] integration limit, hd inv_1 at 72.00 fF: delta_max 300.00 ps (high 130.00 ps, low 300.00 ps)" in lines
    curves = lines[-4:]
    assert sorted(line[:5] for line in curves) == ["[1/4]", "[2/4]", "[3/4]", "[4/4]"]
    assert sum(line.endswith("hd inv_8: 2 of 2 curves, psi 100.0 to 150.0 V*ps, 40 trials") for line in curves) == 1
    assert sum(line.endswith("hd nand3_1: failed: ValueError: could not convert string 'garbled' to float64")
               for line in curves) == 1
    assert len(lines) == cap_count + 1 + 4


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
        return {"curves": [len(calls)], "trials": 3}

    assert study.cached(tmp_path, "curves", CONTEXT, JOB, work) == {"curves": [1], "trials": 3}
    [entry] = list((tmp_path / "build" / "cache").glob("*.json"))
    entry.write_bytes(garbage)
    assert study.cached(tmp_path, "curves", CONTEXT, JOB, work) == {"curves": [2], "trials": 3}
    report = capsys.readouterr().err.splitlines()
    assert len(report) == 1 and str(entry) in report[0] and "unreadable" in report[0]
    assert json.loads(entry.read_text()) == {"curves": [2], "trials": 3}
    assert study.cached(tmp_path, "curves", CONTEXT, JOB, work) == {"curves": [2], "trials": 3, "cached": True}
    assert len(calls) == 2
