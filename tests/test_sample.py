import shutil
import tomllib
from pathlib import Path

import pytest

from surge import cli, kit, model_file, predict, run, sample, timing
from test_run import Lab

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "sample"
SAMPLE = ROOT / "signoff" / "sample.toml"

GOOD = """\
[nrc]
forms = ["hd", "hd_cdl", "hdll"]
cells = ["inv_8", "nand3_1", "xor2_1"]

[timing]
forms = ["hd", "hdll"]
cells = ["inv_1", "buf_1"]

[predict]
forms = ["hd", "hdll"]
load = ["nand3_1", "inv_8"]
drive = ["inv_8", "inv_2"]
"""


def write_sample(tmp_path, text):
    path = tmp_path / "sample.toml"
    path.write_text(text)
    return path


def refusal(tmp_path, text):
    with pytest.raises(kit.KitError) as error:
        sample.load(write_sample(tmp_path, text))
    return str(error.value)


# loader

def test_a_good_sample_is_read(tmp_path):
    chosen = sample.load(write_sample(tmp_path, GOOD))
    assert chosen.nrc == sample.Selection(("hd", "hd_cdl", "hdll"), ("inv_8", "nand3_1", "xor2_1"))
    assert chosen.timing == sample.Selection(("hd", "hdll"), ("inv_1", "buf_1"))
    assert chosen.forms == ("hd", "hd_cdl", "hdll")
    assert chosen.predict.forms == ("hd", "hdll")
    assert chosen.predict.studies == {"load": ("nand3_1", "inv_8"), "drive": ("inv_8", "inv_2")}
    assert list(chosen.predict.studies) == list(kit.PREDICT_STUDIES)
    assert chosen.predict.cells == ("inv_8", "nand3_1", "inv_2")


def test_the_studies_come_in_the_kit_order_whatever_the_file_order(tmp_path):
    text = GOOD.replace('load = ["nand3_1", "inv_8"]\ndrive = ["inv_8", "inv_2"]',
                        'drive = ["inv_4"]\nload = ["inv_1"]')
    chosen = sample.load(write_sample(tmp_path, text))
    assert list(chosen.predict.studies.items()) == [("load", ("inv_1",)), ("drive", ("inv_4",))]
    assert chosen.predict.cells == ("inv_1", "inv_4")


def test_predict_forms_alone_add_to_the_forms(tmp_path):
    text = GOOD.replace('forms = ["hd", "hd_cdl", "hdll"]', 'forms = ["hd_cdl"]').replace(
        '[timing]\nforms = ["hd", "hdll"]', '[timing]\nforms = ["hd"]').replace(
        '[predict]\nforms = ["hd", "hdll"]', '[predict]\nforms = ["hdll"]')
    assert sample.load(write_sample(tmp_path, text)).forms == ("hd", "hd_cdl", "hdll")


def test_one_form_and_one_cell_are_enough(tmp_path):
    chosen = sample.load(write_sample(tmp_path, GOOD.replace('forms = ["hd", "hd_cdl", "hdll"]', 'forms = ["hd_cdl"]')
                                      .replace('cells = ["inv_1", "buf_1"]', 'cells = ["buf_1"]')))
    assert chosen.nrc.forms == ("hd_cdl",) and chosen.timing.cells == ("buf_1",)
    assert chosen.forms == ("hd", "hd_cdl", "hdll")


def test_every_known_name_is_taken(tmp_path):
    text = (f"[nrc]\nforms = {list(kit.FORMS)!r}\ncells = {list(kit.STUDY_CELLS)!r}\n"
            f"[timing]\nforms = {list(cli.LIBERTY_FORMS)!r}\ncells = {list(kit.TIMING_CELLS)!r}\n"
            f"[predict]\nforms = {list(kit.PREDICT_FORMS)!r}\n"
            + "".join(f"{study} = {list(cells)!r}\n" for study, cells in kit.PREDICT_STUDIES.items())).replace("'", '"')
    chosen = sample.load(write_sample(tmp_path, text))
    assert chosen.nrc.cells == kit.STUDY_CELLS and chosen.timing.cells == kit.TIMING_CELLS
    assert chosen.predict.studies == kit.PREDICT_STUDIES
    assert chosen.predict.cells == sample.PREDICT_CELLS


def test_the_committed_sample_is_read():
    chosen = sample.load(SAMPLE)
    assert chosen.nrc == sample.Selection(kit.FORMS, ("inv_8", "nand3_1", "xor2_1"))
    assert chosen.timing == sample.Selection(("hd", "hdll"), kit.TIMING_CELLS)
    assert chosen.predict.forms == kit.PREDICT_FORMS
    assert set(chosen.predict.studies) == set(kit.PREDICT_STUDIES)


def test_a_missing_sample_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no sample file at"):
        sample.load(tmp_path / "sample.toml")


@pytest.mark.parametrize("text, says", [
    (GOOD.replace("[timing]", "[timing"), "not TOML"),
    (GOOD.replace('"hdll"]\ncells = ["inv_8"', '"hdll"]\ncells = ["inv_8'), "not TOML"),
    (GOOD + "[montecarlo]\ncells = [\"inv_8\"]\n", "unknown section montecarlo"),
    ("forms = [\"hd\"]\n" + GOOD, "unknown section forms"),
    (GOOD.replace("[timing]", "[timing]\nseeds = [1]"), "[timing] has unknown key seeds"),
    (GOOD.replace('cells = ["inv_1", "buf_1"]\n', ""), "[timing] has no cells"),
    (GOOD.replace('[nrc]\nforms = ["hd", "hd_cdl", "hdll"]\n', '[nrc]\n'), "[nrc] has no forms"),
    (GOOD.split("[timing]")[0], "no [timing] section"),
    ("nrc = 1\n" + GOOD.split("\n\n")[1], "nrc must be a section"),
    (GOOD.replace('forms = ["hd", "hdll"]', 'forms = "hd"'), "[timing] forms must be a list of names"),
    (GOOD.replace('"inv_1", "buf_1"', '"inv_1", 1'), "holds 1, which is not a name"),
    (GOOD.replace('"inv_1", "buf_1"', ''), "[timing] cells is empty"),
    (GOOD.replace('forms = ["hd", "hd_cdl", "hdll"]', 'forms = []'), "[nrc] forms is empty"),
    (GOOD.replace('"inv_1", "buf_1"', '"inv_1", "buf_1", "inv_1"'), "cells names inv_1 more than once"),
    (GOOD.replace('"hd", "hd_cdl", "hdll"', '"hd", "hdll", "hd"'), "forms names hd more than once"),
    (GOOD.replace('"hd", "hd_cdl", "hdll"', '"hd", "nokit"'), "unknown nokit"),
    (GOOD.replace('"inv_8", "nand3_1"', '"inv_8", "nand9_1"'), "unknown nand9_1"),
    # a timing cell is no study cell, and hd_cdl writes no Liberty
    (GOOD.replace('"inv_8", "nand3_1"', '"inv_8", "inv_1"'), "[nrc] cells: unknown inv_1"),
    (GOOD.replace('forms = ["hd", "hdll"]', 'forms = ["hd", "hd_cdl"]'), "[timing] forms: unknown hd_cdl"),
    # the prediction studies
    (GOOD.split("[predict]")[0], "no [predict] section"),
    ("predict = 1\n" + GOOD.split("[predict]")[0], "predict must be a section"),
    (GOOD + "length = [\"inv_8\"]\n", "[predict] has unknown key length (known: forms, load, drive)"),
    (GOOD.replace('drive = ["inv_8", "inv_2"]\n', ""), "[predict] has no drive"),
    (GOOD.replace('load = ["nand3_1", "inv_8"]\n', ""), "[predict] has no load"),
    (GOOD.replace('[predict]\nforms = ["hd", "hdll"]\n', "[predict]\n"), "[predict] has no forms"),
    (GOOD.replace('load = ["nand3_1", "inv_8"]', 'load = ["nand3_1", "inv_2"]'), "[predict] load: unknown inv_2"),
    (GOOD.replace('drive = ["inv_8", "inv_2"]', 'drive = ["inv_8", "nand3_1"]'), "[predict] drive: unknown nand3_1"),
    (GOOD.replace('drive = ["inv_8", "inv_2"]', 'drive = ["inv_1"]'), "[predict] drive: unknown inv_1"),
    (GOOD.replace('drive = ["inv_8", "inv_2"]', 'drive = ["inv_8", "inv_2", "inv_8"]'),
     "[predict] drive names inv_8 more than once"),
    (GOOD.replace('load = ["nand3_1", "inv_8"]', 'load = "inv_8"'), "[predict] load must be a list of names"),
    (GOOD.replace('[predict]\nforms = ["hd", "hdll"]', '[predict]\nforms = ["hd", "hd_cdl"]'),
     "[predict] forms: unknown hd_cdl"),
    (GOOD.replace('[predict]\nforms = ["hd", "hdll"]', '[predict]\nforms = ["nokit"]'),
     "[predict] forms: unknown nokit"),
    (GOOD.replace('[predict]\nforms = ["hd", "hdll"]', '[predict]\nforms = []'), "[predict] forms is empty"),
    (GOOD.replace('[predict]\nforms = ["hd", "hdll"]', '[predict]\nforms = ["hdll", "hdll"]'),
     "[predict] forms names hdll more than once"),
])
def test_a_bad_sample_fails(tmp_path, text, says):
    assert says in refusal(tmp_path, text)


def test_a_sample_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_bytes(GOOD.encode() + b"# \xff\n")
    with pytest.raises(kit.KitError, match="not UTF-8"):
        sample.load(path)


# command line

@pytest.mark.parametrize("arguments", [
    ["run", "--forms", "hd"],
    ["run", "--cells", "inv_8"],
    ["run", "--forms", "hd", "--cells", "inv_8"],
    ["lib", "--forms", "hd"],
    ["lib", "--cells", "inv_1"],
])
def test_sample_with_forms_or_cells_exits_2(arguments, capsys, monkeypatch):
    monkeypatch.setattr(run, "run", lambda *args: pytest.fail("the run started"))
    monkeypatch.setattr(timing, "lib", lambda *args: pytest.fail("the run started"))
    assert cli.main(arguments + ["--sample", str(SAMPLE)]) == 2
    assert "error: --sample names the forms and cells, so it takes no --forms or --cells" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["run", "lib"])
@pytest.mark.parametrize("text, says", [(None, "no sample file"), ("[nrc\n", "not TOML"),
                                        (GOOD + "[montecarlo]\n", "unknown section montecarlo")])
def test_a_bad_sample_file_exits_2(tmp_path, capsys, monkeypatch, command, text, says):
    monkeypatch.setattr(run, "run", lambda *args: pytest.fail("the run started"))
    monkeypatch.setattr(timing, "lib", lambda *args: pytest.fail("the run started"))
    path = tmp_path / "sample.toml"
    if text is not None:
        path.write_text(text)
    assert cli.main([command, "--sample", str(path)]) == 2
    assert says in capsys.readouterr().err


def test_run_and_lib_take_their_own_section(tmp_path, monkeypatch):
    calls = {}
    monkeypatch.setattr(run, "run", lambda forms, cells, *rest: calls.setdefault("run", (forms, cells)) and 0)
    monkeypatch.setattr(timing, "lib", lambda forms, cells, *rest: calls.setdefault("lib", (forms, cells)) and 0)
    path = write_sample(tmp_path, GOOD)
    build = ["--build", str(tmp_path / "build")]
    assert cli.main(["run", "--sample", str(path), *build]) == 0
    assert cli.main(["lib", "--sample", str(path), *build]) == 0
    assert calls == {"run": (["hd", "hd_cdl", "hdll"], ["inv_8", "nand3_1", "xor2_1"]),
                     "lib": (["hd", "hdll"], ["inv_1", "buf_1"])}


def test_without_a_sample_the_defaults_stay(tmp_path, monkeypatch):
    calls = {}
    monkeypatch.setattr(run, "run", lambda forms, cells, *rest: calls.setdefault("run", (forms, cells)) and 0)
    monkeypatch.setattr(timing, "lib", lambda forms, cells, *rest: calls.setdefault("lib", (forms, cells)) and 0)
    build = ["--build", str(tmp_path / "build")]
    assert cli.main(["run", *build]) == 0 and cli.main(["lib", *build]) == 0
    assert calls == {"run": (list(kit.FORMS), list(kit.STUDY_CELLS)), "lib": (["hd", "hdll"], list(kit.TIMING_CELLS))}


def test_a_sample_run_measures_every_capacitance_and_only_the_sample_curves(tmp_path, monkeypatch):
    lab = Lab(monkeypatch)
    measured = []

    def capacitance(study, folder, form, cell):
        measured.append((form, cell))
        return lab.capacitance(study, folder, form, cell)

    monkeypatch.setattr(run, "capacitance_job", capacitance)
    status = cli.main(["run", "--sample", str(SAMPLE), "--build", str(tmp_path / "build"),
                       "--models", str(tmp_path / "models"), "--jobs", "2"])
    assert status == 0
    assert sorted(measured) == sorted((form, cell) for form in kit.FORMS for cell in kit.STUDY_CELLS)

    # the largest pin lies outside the sample, so Δmax would move if it were left out
    largest = max(Lab.value(form, cell) for form in kit.FORMS for cell in kit.STUDY_CELLS)
    assert largest > max(Lab.value(form, cell) for form in kit.FORMS for cell in sample.load(SAMPLE).nrc.cells)
    assert lab.loads == [4 * largest] * 2

    written = sorted(path.relative_to(tmp_path / "models").as_posix() for path in (tmp_path / "models").rglob("*.json"))
    assert written == sorted(f"tt/{form}/{cell}.nrc.json" for form in kit.FORMS
                             for cell in ("inv_8", "nand3_1", "xor2_1"))
    assert {model_file.load(tmp_path / "models" / name)["header"]["delta_max"] for name in written} == {300e-12}
    assert {(form, cell) for form, cell, _ in lab.measured} == {
        (form, cell) for form in kit.FORMS for cell in ("inv_8", "nand3_1", "xor2_1")}


# TOML writer

@pytest.mark.parametrize("value", [
    "plain", 'a "quoted" word', "back\\slash", "tab\tand\nnewline", "bell\x07 and delete\x7f", "ψ and Δmax",
    "$eta", 0, -3, 2.5, 1e-15, True, False, [], ["a", "b"], [1, [2, 3]], {"hold": "x", "factor": 2},
    {"slew": {"factor": 2, "reason": "r"}},
])
def test_a_value_reads_back_as_itself(value):
    assert tomllib.loads(f"key = {sample.toml_value(value)}\n")["key"] == value


@pytest.mark.parametrize("key", ["plain_key", "with space", "dotted.key", "ψ", "quote\"d"])
def test_a_key_reads_back_as_itself(key):
    assert tomllib.loads(f"{sample.toml_key(key)} = 1\n") == {key: 1}


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, (1, 2), object()])
def test_a_value_without_a_toml_form_fails(value):
    with pytest.raises(ValueError):
        sample.toml_value(value)


def test_a_configuration_reads_back_and_keeps_its_order():
    config = {"include": ["a.toml", "b.toml"], "corner": [{"name": "tt", "lib": ["x.lib"]}],
              "library": {"cells": ["c"]}, "bench": [{"name": "b1"}, {"name": "b2", "minutes": 3}]}
    text = sample.toml_text("Generated", config)
    assert text.splitlines()[0] == "# Generated"
    assert tomllib.loads(text) == config
    assert [line for line in text.splitlines() if line.startswith("[")] == [
        "[[corner]]", "[library]", "[[bench]]", "[[bench]]"]


@pytest.mark.parametrize("config", [{"name": "hd"}, {"include": ["a"], "seed": 3}, {"fault": []}])
def test_a_configuration_with_a_plain_top_level_key_is_refused(config):
    with pytest.raises(ValueError):
        sample.toml_text("Generated", config)


# generator on the case

@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def generated(project, form):
    texts = sample.expected(project)
    return texts[f"signoff/ci/{form}.toml"]


def read(project, name):
    return tomllib.loads((project / name).read_text())


def test_the_case_writes_one_configuration_per_sampled_form(project):
    assert sorted(sample.expected(project)) == ["signoff/ci/hd.toml", "signoff/ci/hd_cdl.toml"]


def test_the_first_line_says_generated(project):
    first = generated(project, "hd").splitlines()[0]
    assert first == ("# Generated by python -m surge.sample from signoff/sample.toml and signoff/hd.toml; "
                     "do not edit, change those files and run the command again")


def test_the_case_keeps_the_sample_cells_and_nothing_else(project):
    full = read(project, "signoff/hd.toml")
    ci = tomllib.loads(generated(project, "hd"))
    assert ci["include"] == [
        "signoff/hd.limits.toml", "signoff/spec/hd_inv_8.toml", "signoff/spec/hd_xor2_1.toml",
        "signoff/spec/timing/hd_inv_8.toml", "signoff/spec/timing/hd_nand3_1.toml",
        "signoff/spec/timing/hd_xor2_1.toml", "signoff/spec/timing/hd_inv_1.toml",
        "signoff/spec/predict/hd_inv_1_load.toml", "signoff/spec/predict/hd_inv_8_load.toml",
        "signoff/spec/predict/hd_inv_8_drive.toml"]
    names = ["nrc_inv_8", "nrc_xor2_1", "timing_inv_8", "timing_nand3_1", "timing_xor2_1", "timing_inv_1",
             "predict_inv_1", "predict_inv_8"]
    assert [bench["name"] for bench in ci["bench"]] == names
    assert ci["bench"] == [bench for bench in full["bench"] if bench["name"] in names]
    assert ci["corner"] == full["corner"]
    assert ci["library"] == full["library"]
    assert ci["fault"] == full["fault"]
    assert ci["rebuilt"] == [
        {"committed": "models/tt/hd/inv_8.nrc.json", "built": "build/models/tt/hd/inv_8.nrc.json"},
        {"committed": "models/tt/hd/xor2_1.nrc.json", "built": "build/models/tt/hd/xor2_1.nrc.json"},
        {"committed": "predict/tt/hd/inv_1.predict.json", "built": "build/predict/tt/hd/inv_1.predict.json"},
        {"committed": "predict/tt/hd/inv_8.predict.json", "built": "build/predict/tt/hd/inv_8.predict.json"},
        full["rebuilt"][2]]
    assert set(ci) == {"include", "corner", "library", "bench", "rebuilt", "fault"}


def test_a_configuration_without_a_liberty_lists_the_nrc_cells(project):
    full = read(project, "signoff/hd_cdl.toml")
    ci = tomllib.loads(generated(project, "hd_cdl"))
    assert ci["library"] == {"cells": ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__inv_8"]}
    assert ci["models"] == full["models"]
    assert [bench["name"] for bench in ci["bench"]] == ["nrc_xor2_1", "nrc_inv_8"]
    assert ci["bench"] == full["bench"][1:]
    assert ci["include"] == ["signoff/hd_cdl.limits.toml", "signoff/spec/hd_cdl_xor2_1.toml",
                             "signoff/spec/hd_cdl_inv_8.toml"]
    assert [entry["committed"] for entry in ci["rebuilt"]] == [
        "models/tt/hd_cdl/xor2_1.nrc.json", "models/tt/hd_cdl/inv_8.nrc.json"]
    assert ci["fault"] == full["fault"]
    assert "corner" not in ci


def edit(project, name, old, new):
    path = project / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("name, old, new, says", [
    ("signoff/hd.toml", 'fails = "spec:xor2_1_psi_error"', 'fails = "spec:nand3_1_psi_error"',
     "fails spec:nand3_1_psi_error, a row of a cell outside the sample"),
    ("signoff/hd.toml", 'fails = "spec:inv_8_wrong_side"', 'fails = "spec:inv_8_wrong_sides"',
     "fails spec:inv_8_wrong_sides"),
    ("signoff/hd.toml", '"signoff/spec/hd_xor2_1.toml",\n', "", "names no signoff/spec/hd_xor2_1.toml"),
    ("signoff/hd.toml", '"signoff/spec/timing/hd_inv_1.toml",\n', "", "names no signoff/spec/timing/hd_inv_1.toml"),
    ("signoff/hd.toml", '"signoff/hd.limits.toml",\n', "", "names no signoff/hd.limits.toml"),
    ("signoff/hd.toml", '"signoff/hd.limits.toml",\n', '"signoff/hd.limits.toml",\n"signoff/spec/predict/x.toml",\n',
     "include signoff/spec/predict/x.toml is neither"),
    ("signoff/hd.toml", 'name = "nrc_xor2_1"', 'name = "nrc_xor2"',
     "bench 'nrc_xor2' is not nrc_<cell>, timing_<cell> or predict_<cell>"),
    ("signoff/hd.toml", 'name = "nrc_nand3_1"', 'name = "nrc_inv_8"', "bench nrc_inv_8 is given twice"),
    ("signoff/hd.toml", 'name = "timing_inv_1"', 'name = "timing_inv_2"', "needs bench timing_inv_1"),
    ("signoff/hd.toml", ', "sky130_fd_sc_hd__inv_1"]', "]", "[timing] cells are not the cells of its library"),
    ("signoff/hd.toml", '"sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1"',
     '"sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand3_1"',
     "[timing] cells are not the cells of its library"),
    ("signoff/hd.toml", '[[corner]]\nname = "tt"\nlib = ["build/lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib"]\n',
     "", "the sample's [timing] forms name hd, but signoff/hd.toml judges no Liberty"),
    ("signoff/sample.toml", '[timing]\nforms = ["hd"]', '[timing]\nforms = ["hdll"]',
     "signoff/hd.toml judges a Liberty, but the sample's [timing] forms leave out hd"),
    ("signoff/hd.toml", 'committed = "models/tt/hd/*.nrc.json"\nbuilt = "build/models/tt/hd/*.nrc.json"',
     'committed = "models/tt/hdll/*.nrc.json"\nbuilt = "build/models/tt/hdll/*.nrc.json"',
     "[[rebuilt]] models/tt/hdll/*.nrc.json is neither the hd models, the hd predictions nor a library"),
    ("signoff/hd.toml", 'built = "build/models/tt/hd/*.nrc.json"', 'built = "build/models/tt/hd/*.nrc.json"\nmore = 1',
     "[[rebuilt]] models/tt/hd/*.nrc.json is neither the hd models, the hd predictions nor a library"),
    ("signoff/hd.toml", 'built = "build/models/tt/hd/*.nrc.json"', 'built = "build/models/tt/hd/*.json"',
     "is not compared with its copy under build/"),
    ("signoff/hd_cdl.toml", '[[rebuilt]]\ncommitted = "models/tt/hd_cdl/*.nrc.json"\n'
     'built = "build/models/tt/hd_cdl/*.nrc.json"\n', "", "no [[rebuilt]] compares the models of hd_cdl"),
    ("signoff/hd_cdl.toml", '"sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__xor2_1"', '"sky130_fd_sc_hd__nand3_1"',
     "[library] cells lack the bench cell xor2_1"),
    ("signoff/hd_cdl.toml", "[models]", "[spice]\noptions = \"reltol=1e-4\"\n\n[models]",
     "does not know how to sample spice"),
    ("signoff/hd_cdl.toml", "include = [", 'name = "hd_cdl-ci"\ninclude = [', "does not know how to sample name"),
    ("signoff/hd_cdl.toml", "include = [", "include = [[", "not TOML"),
])
def test_the_generator_refuses_what_it_cannot_sample(project, name, old, new, says):
    edit(project, name, old, new)
    with pytest.raises(kit.KitError) as error:
        sample.expected(project)
    assert says in str(error.value)


# prediction studies

def set_studies(project, load, drive, forms=("hd",)):
    path = project / "signoff" / "sample.toml"
    text = path.read_text().split("[predict]")[0]
    quoted = lambda names: "[" + ", ".join(f'"{name}"' for name in names) + "]"
    path.write_text(text + f"[predict]\nforms = {quoted(forms)}\nload = {quoted(load)}\ndrive = {quoted(drive)}\n")


def predict_parts(config):
    return ([path for path in config["include"] if "/predict/" in path],
            [bench["name"] for bench in config.get("bench", []) if bench["name"].startswith("predict_")],
            [entry["committed"] for entry in config.get("rebuilt", []) if entry["committed"].startswith("predict/")])


def test_the_case_keeps_every_study_of_a_picked_cell(project):
    set_studies(project, ["nand3_1", "inv_8"], ["inv_2", "inv_8"])
    ci = tomllib.loads(generated(project, "hd"))
    assert predict_parts(ci) == (
        ["signoff/spec/predict/hd_inv_8_load.toml", "signoff/spec/predict/hd_nand3_1_load.toml",
         "signoff/spec/predict/hd_inv_2_drive.toml", "signoff/spec/predict/hd_inv_8_drive.toml"],
        ["predict_inv_8", "predict_nand3_1", "predict_inv_2"],
        ["predict/tt/hd/inv_8.predict.json", "predict/tt/hd/nand3_1.predict.json",
         "predict/tt/hd/inv_2.predict.json"])
    full = read(project, "signoff/hd.toml")
    assert [bench for bench in ci["bench"] if bench["name"] == "predict_inv_8"] == [
        bench for bench in full["bench"] if bench["name"] == "predict_inv_8"]


@pytest.mark.parametrize("study", ["load", "drive"])
def test_a_study_may_be_sampled_with_no_cell(tmp_path, study):
    text = GOOD.replace('load = ["nand3_1", "inv_8"]' if study == "load" else 'drive = ["inv_8", "inv_2"]',
                        f"{study} = []")
    assert sample.load(write_sample(tmp_path, text)).predict.studies[study] == ()


def test_a_study_sampled_with_no_cell_while_its_rows_are_included_is_refused(project):
    set_studies(project, ["nand3_1"], [])
    with pytest.raises(kit.KitError) as error:
        sample.expected(project)
    assert str(error.value) == ("signoff/hd.toml: the sample picks no cell for the drive study, while this "
                                "configuration includes its rows of inv_2, inv_8; pick one of them")


def test_a_study_with_no_included_rows_is_sampled_with_no_cell(project):
    for cell in ("inv_2", "inv_8"):
        edit(project, "signoff/hd.toml", f'    "signoff/spec/predict/hd_{cell}_drive.toml",\n', "")
    set_studies(project, ["nand3_1"], [])
    assert predict_parts(tomllib.loads(generated(project, "hd")))[0] == ["signoff/spec/predict/hd_nand3_1_load.toml"]


def test_a_cell_with_one_study_is_picked_alone(project):
    set_studies(project, ["nand3_1"], ["inv_2"])
    assert predict_parts(tomllib.loads(generated(project, "hd")))[1] == ["predict_nand3_1", "predict_inv_2"]


@pytest.mark.parametrize("load, drive, picked, left", [
    (["inv_8"], ["inv_2"], "load", "drive"),
    (["nand3_1"], ["inv_8"], "drive", "load"),
])
def test_a_cell_picked_for_some_of_its_included_studies_is_refused(project, load, drive, picked, left):
    set_studies(project, load, drive)
    with pytest.raises(kit.KitError) as error:
        sample.expected(project)
    assert str(error.value) == (
        f"signoff/hd.toml: the sample picks inv_8 for {picked} but not for {left}, which this configuration "
        f"includes too; CI's inv_8.predict.json would then hold fewer studies than the committed one, and "
        f"[[rebuilt]] would fail, so pick inv_8 for every study or for none")


def test_a_cell_picked_for_every_study_that_the_configuration_includes_passes(project):
    edit(project, "signoff/hd.toml", '    "signoff/spec/predict/hd_inv_8_drive.toml",\n', "")
    set_studies(project, ["inv_8"], ["inv_2"])
    assert predict_parts(tomllib.loads(generated(project, "hd")))[0] == [
        "signoff/spec/predict/hd_inv_8_load.toml", "signoff/spec/predict/hd_inv_2_drive.toml"]


def test_a_form_outside_the_predict_forms_keeps_nothing_of_the_predictions(project):
    set_studies(project, ["inv_8"], ["inv_8"], forms=("hdll",))
    chosen = sample.load(project / "signoff" / "sample.toml")
    ci = tomllib.loads(sample.generate(project, chosen, "hd"))
    assert predict_parts(ci) == ([], [], [])
    assert [bench["name"] for bench in ci["bench"]] == [
        "nrc_inv_8", "nrc_xor2_1", "timing_inv_8", "timing_nand3_1", "timing_xor2_1", "timing_inv_1"]


def test_a_configuration_without_a_liberty_lists_the_predicted_cells_too(project):
    edit(project, "signoff/hd.toml",
         '[[corner]]\nname = "tt"\nlib = ["build/lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib"]\n', "")
    edit(project, "signoff/hd.toml", '[[rebuilt]]\ncommitted = "lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib"\n'
         'built = "build/lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib"\n', "")
    edit(project, "signoff/sample.toml", '[timing]\nforms = ["hd"]', '[timing]\nforms = ["hdll"]')
    set_studies(project, ["inv_1"], ["inv_2"])
    chosen = sample.load(project / "signoff" / "sample.toml")
    with pytest.raises(kit.KitError, match=r"\[library\] cells lack the bench cell inv_2"):
        sample.generate(project, chosen, "hd")
    edit(project, "signoff/hd.toml", '"sky130_fd_sc_hd__inv_1"]', '"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]')
    ci = tomllib.loads(sample.generate(project, chosen, "hd"))
    assert ci["library"]["cells"] == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__inv_1",
                                      "sky130_fd_sc_hd__inv_2"]
    assert [bench["cell"] for bench in ci["bench"]] == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__xor2_1",
                                                        "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]


@pytest.mark.parametrize("old, new, says", [
    ('    "signoff/spec/predict/hd_inv_8_drive.toml",\n', "",
     "the sample names predict inv_8 drive, but its include names no signoff/spec/predict/hd_inv_8_drive.toml"),
    ('    "signoff/spec/predict/hd_inv_1_load.toml",\n', "",
     "the sample names predict inv_1 load, but its include names no signoff/spec/predict/hd_inv_1_load.toml"),
    ('    "signoff/spec/predict/hd_inv_1_load.toml",\n', '    "signoff/spec/predict/hd_inv_1_length.toml",\n',
     "include signoff/spec/predict/hd_inv_1_length.toml is neither the limits file nor rows of an NRC, timing "
     "or prediction cell"),
    ('name = "predict_inv_1"', 'name = "predict_inv_16"', "bench 'predict_inv_16' is not"),
    ('name = "predict_inv_1"', 'name = "predict_nand3_1"', "bench predict_nand3_1 is given twice"),
    ('name = "predict_inv_1"', 'name = "predict_buf_1"', "bench 'predict_buf_1' is not"),
    ('name = "predict_inv_8"', 'name = "predict_inv_4"', "the sample needs bench predict_inv_8"),
    ('[[rebuilt]]\ncommitted = "predict/tt/hd/*.predict.json"\nbuilt = "build/predict/tt/hd/*.predict.json"\n', "",
     "no [[rebuilt]] compares the predictions of hd"),
    ('committed = "predict/tt/hd/*.predict.json"\nbuilt = "build/predict/tt/hd/*.predict.json"',
     'committed = "predict/tt/hdll/*.predict.json"\nbuilt = "build/predict/tt/hdll/*.predict.json"',
     "[[rebuilt]] predict/tt/hdll/*.predict.json is neither the hd models, the hd predictions nor a library"),
    ('built = "build/predict/tt/hd/*.predict.json"', 'built = "build/predict/tt/hd/*.json"',
     "[[rebuilt]] 'predict/tt/hd/*.predict.json' is not compared with its copy under build/"),
    ('committed = "predict/tt/hd/*.predict.json"\nbuilt = "build/predict/tt/hd/*.predict.json"',
     'committed = "predict/tt/hd/*.nrc.json"\nbuilt = "build/predict/tt/hd/*.nrc.json"',
     "[[rebuilt]] predict/tt/hd/*.nrc.json is neither"),
])
def test_the_generator_refuses_predictions_it_cannot_sample(project, old, new, says):
    edit(project, "signoff/hd.toml", old, new)
    with pytest.raises(kit.KitError) as error:
        sample.expected(project)
    assert says in str(error.value)


def test_a_predict_form_without_a_full_configuration_fails(project):
    set_studies(project, ["inv_8"], ["inv_8"], forms=("hd", "hdll"))
    with pytest.raises(kit.KitError, match="no full configuration at .*hdll.toml"):
        sample.expected(project)


def test_a_single_include_string_is_read(project):
    path = project / "signoff" / "hd_cdl.toml"
    text = path.read_text()
    start, end = text.index("include = ["), text.index("]\n", text.index("include = [")) + 2
    path.write_text(text[:start] + 'include = "signoff/hd_cdl.limits.toml"\n' + text[end:])
    with pytest.raises(kit.KitError) as error:
        sample.expected(project)
    assert str(error.value) == ("signoff/hd_cdl.toml: the sample names nrc inv_8, but its include names no "
                                "signoff/spec/hd_cdl_inv_8.toml")


def test_a_missing_full_configuration_fails(project):
    (project / "signoff" / "hd_cdl.toml").unlink()
    with pytest.raises(kit.KitError, match="no full configuration at"):
        sample.expected(project)


def test_a_missing_spec_file_fails(project):
    (project / "signoff" / "spec" / "hd_inv_8.toml").unlink()
    with pytest.raises(kit.KitError, match="no included file at"):
        sample.expected(project)


def test_a_fault_on_a_row_of_the_sample_passes_just_inside(project):
    edit(project, "signoff/hd.toml", 'fails = "spec:xor2_1_psi_error"', 'fails = "spec:xor2_1_wrong_side"')
    assert "spec:xor2_1_wrong_side" in generated(project, "hd")


# check mode

def test_check_passes_after_writing_and_names_every_stale_file(project, capsys):
    assert sample.main(["--root", str(project), "--check"]) == 1
    assert sample.main(["--root", str(project)]) == 0
    assert sample.main(["--root", str(project), "--check"]) == 0
    capsys.readouterr()

    edit(project, "signoff/hd.toml", "--disable-ohms 100000", "")
    (project / "signoff" / "ci" / "hd_cdl.toml").unlink()
    (project / "signoff" / "ci" / "hdll.toml").write_text("")
    assert sample.main(["--root", str(project), "--check"]) == 1
    err = capsys.readouterr().err
    assert "stale: signoff/ci/hd.toml differs from what python -m surge.sample writes" in err
    assert "stale: signoff/ci/hd_cdl.toml is missing" in err
    assert "stale: signoff/ci/hdll.toml is not written by python -m surge.sample" in err

    assert sample.main(["--root", str(project)]) == 0
    assert "removed signoff/ci/hdll.toml" in capsys.readouterr().out
    assert sample.main(["--root", str(project), "--check"]) == 0


def test_check_of_a_hand_edit_fails(project):
    assert sample.main(["--root", str(project)]) == 0
    path = project / "signoff" / "ci" / "hd.toml"
    path.write_text(path.read_text() + "\n")
    assert sample.main(["--root", str(project), "--check"]) == 1


def test_a_bad_sample_exits_2_and_writes_nothing(project, capsys):
    edit(project, "signoff/sample.toml", "[timing]", "[timing]\nseeds = [1]")
    assert sample.main(["--root", str(project)]) == 2
    assert "error: " in capsys.readouterr().err
    assert not (project / "signoff" / "ci").exists()


# committed CI configurations

CI_FORMS = ("hd", "hd_cdl", "hdll")


def test_the_committed_ci_configurations_are_current():
    assert sample.stale(ROOT, sample.expected(ROOT)) == []


def included(root, config):
    data = {}
    for name in config["include"]:
        for key, value in tomllib.loads((root / name).read_text()).items():
            data.setdefault(key, []).append(value)
    return data


@pytest.mark.parametrize("form", CI_FORMS)
def test_every_fault_of_the_full_configuration_aims_at_an_included_row(form):
    full = tomllib.loads((ROOT / "signoff" / f"{form}.toml").read_text())
    ci = tomllib.loads((ROOT / "signoff" / "ci" / f"{form}.toml").read_text())
    assert ci.get("fault", []) == full.get("fault", [])
    rows = {row["name"] for rows in included(ROOT, ci).get("spec", []) for row in rows}
    for fault in ci.get("fault", []):
        if "fails" in fault:
            assert fault["fails"].startswith("spec:"), fault
            assert fault["fails"][len("spec:"):] in rows, fault


@pytest.mark.parametrize("form", CI_FORMS)
def test_each_ci_configuration_includes_the_locked_limits_of_its_form(form):
    ci = tomllib.loads((ROOT / "signoff" / "ci" / f"{form}.toml").read_text())
    assert ci["include"][0] == f"signoff/{form}.limits.toml"
    assert "name" not in ci


@pytest.mark.parametrize("form", CI_FORMS)
def test_a_ci_configuration_that_names_a_schematic_lists_the_cells_of_its_benches(form):
    ci = tomllib.loads((ROOT / "signoff" / "ci" / f"{form}.toml").read_text())
    schematic = any("schematic" in library for library in included(ROOT, ci).get("library", []))
    if schematic:
        assert sorted(ci["library"]["cells"]) == sorted({bench["cell"] for bench in ci["bench"]})
        assert "corner" not in ci or not any("lib" in corner for corner in ci["corner"])


def sampled_prediction_files(form):
    chosen = sample.load(SAMPLE).predict
    if form not in chosen.forms:
        return [], [], []
    includes = [f"signoff/spec/predict/{form}_{cell}_{study}.toml"
                for study, cells in chosen.studies.items() for cell in cells]
    return (includes, [f"predict_{cell}" for cell in chosen.cells],
            [f"predict/tt/{form}/{cell}.predict.json" for cell in chosen.cells])


@pytest.mark.parametrize("form", CI_FORMS)
def test_each_ci_configuration_holds_the_sampled_predictions_and_nothing_else_of_them(form):
    ci = tomllib.loads((ROOT / "signoff" / "ci" / f"{form}.toml").read_text())
    includes, benches, rebuilt = predict_parts(ci)
    wanted = sampled_prediction_files(form)
    assert sorted(includes) == sorted(wanted[0])
    assert benches == wanted[1] and rebuilt == wanted[2]
    assert [name for name in ci["include"] if "predict" in name] == includes
    assert [bench["name"] for bench in ci.get("bench", []) if "predict" in bench["command"]] == benches
    assert [entry["built"] for entry in ci.get("rebuilt", []) if "predict" in entry["built"]] == [
        f"build/{path}" for path in rebuilt]


def test_the_committed_sample_builds_the_load_study_of_nand3_1_in_ci():
    for form in kit.PREDICT_FORMS:
        ci = tomllib.loads((ROOT / "signoff" / "ci" / f"{form}.toml").read_text())
        assert predict_parts(ci) == ([f"signoff/spec/predict/{form}_nand3_1_load.toml"], ["predict_nand3_1"],
                                     [f"predict/tt/{form}/nand3_1.predict.json"])
    assert predict_parts(tomllib.loads((ROOT / "signoff" / "ci" / "hd_cdl.toml").read_text())) == ([], [], [])


@pytest.mark.parametrize("form", kit.PREDICT_FORMS)
def test_each_full_configuration_holds_every_study_of_part_one_that_is_not_left_out(form):
    full = tomllib.loads((ROOT / "signoff" / f"{form}.toml").read_text())
    includes, benches, rebuilt = predict_parts(full)
    kept = [(study, cell) for study, cells in kit.PREDICT_STUDIES.items() for cell in cells
            if (form, cell, study) not in predict.LEFT_OUT]
    assert includes == [f"signoff/spec/predict/{form}_{cell}_{study}.toml" for study, cell in kept]
    assert benches == [f"predict_{cell}" for cell in sample.PREDICT_CELLS if any(cell == c for _, c in kept)]
    assert rebuilt == [f"predict/tt/{form}/*.predict.json"]
    for bench in full["bench"]:
        if bench["name"] in benches:
            cell = bench["name"][len("predict_"):]
            assert bench["cell"] == f"sky130_fd_sc_{form}__{cell}"
            assert f"--predict build/predict/tt/{form}/{cell}.predict.json " in bench["command"]
            assert bench["as_printed"] == [f"{study}_height_error_mv" for study, c in kept if c == cell]


def test_hd_cdl_holds_no_prediction():
    full = tomllib.loads((ROOT / "signoff" / "hd_cdl.toml").read_text())
    assert predict_parts(full) == ([], [], [])


def test_the_hd_cdl_ci_configuration_names_a_schematic():
    ci = tomllib.loads((ROOT / "signoff" / "ci" / "hd_cdl.toml").read_text())
    assert any("schematic" in library for library in included(ROOT, ci)["library"])
