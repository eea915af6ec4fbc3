import json
import math
import re
import shutil
from pathlib import Path

import pytest

from surge import model_file, predict, predict_results, study
from surge.predict_results import ResultsError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "predict_results"
RUN = "the test run of tests/test_predict_results.py"
CELLS = "inv_2,inv_8,nand3_1"
FF = 1e-15


def tree(tmp_path, edit=None):
    """A copy of the case run; edit(root) may change it, and the report's inputs follow the prediction files."""
    root = tmp_path / "run"
    shutil.copytree(CASE, root)
    if edit:
        edit(root)
    report_path = root / "signoff" / "hd" / "report.json"
    report = json.loads(report_path.read_text())
    report["inputs"] = {f"build/predict/tt/hd/{path.name}": model_file.sha256_of(path)
                        for path in sorted((root / "predict" / "tt" / "hd").glob("*.predict.json"))}
    report_path.write_text(json.dumps(report, indent=1))
    return root


def edit_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data, indent=1))


def prediction(root, cell, kind=""):
    return root / "predict" / "tt" / "hd" / kind / f"{cell}.predict.json"


def bench(root, cell):
    return root / "signoff" / "hd" / "spec" / f"predict_{cell}" / "tt" / "predict_playback.json"


def side_bench(root, kind, cell):
    return root / "predict_left_out" / kind / "hd" / cell / "run" / "predict_playback.json"


def report(root):
    return root / "signoff" / "hd" / "report.json"


def generate(root, run=RUN, cells=CELLS, forms="hd", side=True):
    out = root / "prediction_tables.rst"
    arguments = ["--predict", str(root / "predict"), "--signoff", str(root / "signoff"), "--run", run,
                 "--out", str(out), "--forms", forms]
    if side:
        arguments += ["--side", str(root / "predict_left_out")]
    if cells is not None:
        arguments += ["--cells", cells]
    return predict_results.main(arguments), out


def written(root):
    status, out = generate(root)
    assert status == 0
    return out.read_text()


def fails(capsys, root, *words, **options):
    status, out = generate(root, **options)
    error = capsys.readouterr().err
    assert status == 1, error
    assert not out.exists()
    for word in words:
        assert word in error
    return error


def row(text, caption, cell, which=0):
    """The cells of one table row, split on the table's own column rule; which picks among rows of one cell."""
    lines = text.split(f".. table:: {caption}\n\n")[1].split("\n\n")[0].splitlines()
    rule = lines[0].strip()
    starts = [match.start() for match in re.finditer("=+", rule)]
    found = []
    for line in lines:
        line = line[3:]
        if line.startswith(f"{cell} "):
            ends = starts[1:] + [len(line) + 1]
            found.append([line[start:end].strip() for start, end in zip(starts, ends)])
    if len(found) <= which:
        raise AssertionError(f"no row {which} of {cell} in {caption}")
    return found[which]


def histogram(text, title):
    """Bin label -> count of one histogram."""
    block = text.split(f"   {title}:")[1].split("\n\n")[0].splitlines()[1:]
    counts = {}
    for line in block:
        if "|" in line:
            label, bar = line.split("|")
            counts[label.strip()] = int(bar.split()[0])
    return counts


# worst and median

@pytest.mark.parametrize("pairs", [[(0.1, False), (-0.5, False), (0.3, False)],
                                   [(0.3, False), (-0.5, False), (0.1, False)],
                                   [(-0.5, False), (0.3, False), (0.1, False)]])
def test_worst_is_the_largest_magnitude_in_any_order(pairs):
    assert predict_results.pair_text(pairs, 3) == "0.500 / 0.300"


@pytest.mark.parametrize("pairs", [[(0.2, True), (0.4, False)], [(0.4, False), (0.2, True)]])
def test_a_bound_is_marked_only_where_it_is_the_worst(pairs):
    assert predict_results.worst_text(pairs, 2) == "0.40"
    assert predict_results.worst_text([(0.5, True), *pairs], 2) == "≥ 0.50"


@pytest.mark.parametrize("pairs", [[(1.0, False), (math.inf, False)], [(math.inf, False), (1.0, False)]])
def test_an_infinite_error_reads_failed(pairs):
    assert predict_results.worst_text(pairs, 2) == "failed"
    assert predict_results.median_text(pairs + [(2.0, False)], 2) == "2.00"
    assert predict_results.median_text(pairs, 2) == "failed"


@pytest.mark.parametrize("predicted, direct, error", [(1.1, 1.0, 10.0), (0.9, 1.0, -10.0), (0.0, 0.0, 0.0),
                                                      (0.5, 0.0, math.inf), (0.0, 0.5, math.inf)])
def test_psi_error_follows_the_bench_rule(predicted, direct, error):
    assert predict_results.psi_error_pct(predicted, direct) == pytest.approx(error)


def test_load_rows_worst_and_median_with_the_worst_first_and_last(tmp_path):
    text = written(tree(tmp_path))
    caption = "Load study, hd form"
    # nand3_1 has its worst width in the first curve, inv_8 in the last (a bound there)
    assert row(text, caption, "nand3_1") == [
        "nand3_1", "2", "0", "0.500 / 0.250", "5.00 / 2.50", "7.00 / 2.75", "2.00 / 1.50",
        "0.105 (-0.039 to 0.353)", "0.800", "20.00 / 15.00", "none", "pass"]
    # the output-low curve's medians leave out its two heights at ρ = 1: (7.000 + 7.170) / 2
    assert row(text, caption, "inv_8") == [
        "inv_8", "2", "0", "≥ 0.400 / 0.075", "≥ 4.00 / 0.75", "9.50 / 1.25", "0.99 / 0.50",
        "7.085 (5.483 to 8.858)", "5.050", "8.91 / 7.23", "none", "pass"]


def test_failed_and_infinite_curves_read_failed_and_count_as_misses(tmp_path):
    text = written(tree(tmp_path))
    # drive curve 1 has an infinite ψ error, curve 2 failed sensitisation, and one charge run failed
    assert row(text, "Drive study, hd form", "inv_8") == [
        "inv_8", "3", "2", "failed / failed", "failed / failed", "failed / failed", "failed / failed",
        "1.150 (0.900 to 1.200)", "failed", "failed / failed", "none",
        "width_error fail, height_error fail, psi_error fail"]
    assert text.count("failed curves: 2, each counted as a miss") == 3


def test_one_failed_curve_of_many_leaves_a_finite_median(tmp_path):
    def edit(root):
        def unsensitized(record):
            record["curves"][0].update(status="unsensitized", height_checks=[], width_checks=[], psi_direct=None)
        edit_json(bench(root, "nand3_1"), unsensitized)

    cells = row(written(tree(tmp_path, edit)), "Load study, hd form", "nand3_1")
    assert cells[1:7] == ["2", "1", "failed / 0.300", "failed / 3.00", "failed / 3.00", "failed / failed"]


def test_an_unfinished_curve_is_shown_as_not_checked(tmp_path):
    def edit(root):
        def unchecked(record):
            record["curves"][1].update(status="unchecked", reason="no flip", psi_direct=None)
        edit_json(bench(root, "nand3_1"), unchecked)
        edit_json(report(root), lambda data: data["checks"]["spec"]["figures"]["spec.nand3_1_load_curves"].update(
            value=1.0))

    cells = row(written(tree(tmp_path, edit)), "Load study, hd form", "nand3_1")
    assert cells[1:4] == ["1 of 2", "1", "failed / 0.300"]


# left-out studies

def test_a_left_out_study_shows_our_own_playback(tmp_path):
    text = written(tree(tmp_path))
    assert row(text, "Drive study, hd form", "inv_2") == [
        "inv_2", "2", "0", "0.800 / 0.425", "16.00 / 4.33", "14.00 / 4.50", "12.00 / 6.30",
        "1.150 (1.000 to 1.200)", "0.665", "16.00 / 9.78", "1 of 2 (calibration)", "left out"]
    assert "python -m surge.left_out, which plays the left-out file back with the same bench on our own netlists" \
        in " ".join(text.split())

    # signoff did not judge it, so the histograms and the cost leave it out
    assert sum(histogram(text, "hd drive study, height error at unseen widths (mV)").values()) == 2
    assert "hd    drive  3" in text


def moved_to_the_left_out_file(root):
    """The drive study of inv_8 as a full study that found it to miss leaves it."""
    data = json.loads(prediction(root, "inv_8").read_text())
    side = {"header": dict(data["header"], studies=["drive"]), "studies": {"drive": data["studies"].pop("drive")}}
    data["header"]["studies"] = ["load"]
    prediction(root, "inv_8").write_text(json.dumps(data, indent=1))
    prediction(root, "inv_8", "left_out").write_text(json.dumps(side, indent=1))

    record = json.loads(bench(root, "inv_8").read_text())
    played = dict(record, prediction="build/predict/tt/hd/left_out/inv_8.predict.json",
                  curves=[curve for curve in record["curves"] if curve["study"] == "drive"])
    side_bench(root, "left_out", "inv_8").parent.mkdir(parents=True)
    side_bench(root, "left_out", "inv_8").write_text(json.dumps(played, indent=1))
    record["curves"] = [curve for curve in record["curves"] if curve["study"] == "load"]
    bench(root, "inv_8").write_text(json.dumps(record, indent=1))
    edit_json(report(root), lambda data: data["checks"]["spec"].update(
        items=[item for item in data["checks"]["spec"]["items"] if not item["name"].startswith("inv_8_drive_")]))


def test_a_study_in_the_left_out_file_reads_left_out_with_its_figures(tmp_path):
    text = written(tree(tmp_path, moved_to_the_left_out_file))
    assert row(text, "Drive study, hd form", "inv_8") == [
        "inv_8", "3", "2", "failed / failed", "failed / failed", "failed / failed", "failed / failed",
        "1.150 (0.900 to 1.200)", "failed", "failed / failed", "none", "left out"]
    assert "hd drive study: left out in every cell" in text
    assert "hd    drive  left out" in text
    assert "C_d of the drive study" in text
    assert row(text, "Load study, hd form", "inv_8")[1] == "2"
    assert "left_out/inv_8.predict.json " in text


def test_a_missing_left_out_playback_fails(tmp_path, capsys):
    root = tree(tmp_path, lambda root: side_bench(root, "left_out", "inv_2").unlink())
    fails(capsys, root, "no bench record", "left_out/hd/inv_2/run/predict_playback.json",
          "python -m surge.left_out must have played")


def test_a_left_out_playback_of_another_file_fails(tmp_path, capsys):
    def edit(root):
        edit_json(side_bench(root, "left_out", "inv_2"),
                  lambda record: record.update(prediction="build/predict/tt/hd/inv_2.predict.json"))

    fails(capsys, tree(tmp_path, edit), "the bench played build/predict/tt/hd/inv_2.predict.json")


def test_a_left_out_playback_of_another_run_fails(tmp_path, capsys):
    def edit(root):
        edit_json(side_bench(root, "left_out", "inv_2"),
                  lambda record: record["curves"][1].update(psi_predicted=1.5e-10))

    fails(capsys, tree(tmp_path, edit), "left_out/hd/inv_2/run/predict_playback.json: drive curve 1",
          "record is of another file")


def test_a_study_in_both_files_fails(tmp_path, capsys):
    def edit(root):
        shutil.copy(prediction(root, "inv_2", "left_out"), prediction(root, "inv_2"))

    fails(capsys, tree(tmp_path, edit), "both hold the drive study")


def test_a_kept_study_whose_locked_rows_were_not_included_fails(tmp_path, capsys):
    def edit(root):
        edit_json(report(root), lambda data: data["checks"]["spec"].update(
            items=[item for item in data["checks"]["spec"]["items"] if not item["name"].startswith("nand3_1_")]))
        bench(root, "nand3_1").unlink()

    fails(capsys, tree(tmp_path, edit), "holds no locked row of nand3_1 load", "nand3_1.predict.json holds")


def test_a_study_that_no_file_holds_fails(tmp_path, capsys):
    def edit(root):
        def drop(data):
            del data["studies"]["drive"]
            data["header"]["studies"] = ["load"]
        edit_json(prediction(root, "inv_8"), drop)

    fails(capsys, tree(tmp_path, edit), "neither", "holds the drive study of inv_8")


def test_a_cell_without_any_prediction_file_fails(tmp_path, capsys):
    fails(capsys, tree(tmp_path, lambda root: prediction(root, "nand3_1").unlink()),
          "no prediction file", "nand3_1.predict.json")


def test_some_locked_rows_without_the_others_fail(tmp_path, capsys):
    def edit(root):
        edit_json(report(root), lambda data: data["checks"]["spec"].update(
            items=[item for item in data["checks"]["spec"]["items"] if item["name"] != "nand3_1_load_psi_error"]))

    fails(capsys, tree(tmp_path, edit), "nand3_1_load_psi_error")


# the paper's one-C_d form

def test_the_paper_form_stands_below_each_table(tmp_path):
    text = written(tree(tmp_path))
    captions = [line.removeprefix(".. table:: ") for line in text.splitlines() if line.startswith(".. table:: ")]
    assert captions[:4] == ["Load study, hd form", "Load study, hd form, one C_d a curve",
                            "Drive study, hd form", "Drive study, hd form, one C_d a curve"]
    caption = "Load study, hd form, one C_d a curve"
    assert row(text, caption, "nand3_1") == [
        "nand3_1", "2", "0", "0.900 / 0.450", "9.00 / 4.50", "12.00 / 5.00", "6.67 / 5.83",
        "0.162 (0.162 to 0.162)", "none", "judged"]
    assert row(text, caption, "inv_8")[7] == "9.008 (7.050 to 10.967)"


def test_the_paper_form_of_failed_and_left_out_studies(tmp_path):
    text = written(tree(tmp_path))
    caption = "Drive study, hd form, one C_d a curve"
    # curve 2 failed sensitisation on our netlist too, so it counts as a miss
    assert row(text, caption, "inv_8") == [
        "inv_8", "3", "1", "failed / 0.300", "failed / 8.00", "failed / 7.00", "failed / 8.33",
        "1.086 (1.086 to 1.111)", "none", "judged"]
    assert row(text, caption, "inv_2") == [
        "inv_2", "2", "0", "0.700 / 0.375", "12.00 / 5.00", "11.00 / 5.00", "8.80 / 4.70",
        "1.086 (1.086 to 1.086)", "1 of 2 (calibration)", "left out"]


@pytest.mark.parametrize("cell", ["nand3_1", "inv_2"])
def test_a_missing_paper_playback_fails(tmp_path, capsys, cell):
    root = tree(tmp_path, lambda root: side_bench(root, "paper", cell).unlink())
    fails(capsys, root, "no bench record", f"paper/hd/{cell}/run/predict_playback.json",
          "python -m surge.left_out must have played")


def test_a_missing_paper_file_fails(tmp_path, capsys):
    root = tree(tmp_path, lambda root: prediction(root, "inv_8", "paper").unlink())
    fails(capsys, root, "no paper-form file", "paper/inv_8.predict.json")


def test_a_paper_file_without_a_study_fails(tmp_path, capsys):
    def edit(root):
        def drop(data):
            del data["studies"]["drive"]
            data["header"]["studies"] = ["load"]
        edit_json(prediction(root, "inv_8", "paper"), drop)

    fails(capsys, tree(tmp_path, edit), "paper/inv_8.predict.json does not hold the drive study of inv_8")


@pytest.mark.parametrize("change", [
    lambda curve: curve.update(psi=curve["psi"] * 1.01),
    lambda curve: curve["widths"].__setitem__(1, curve["widths"][1] * 1.01),
    lambda curve: curve.update(load=curve["load"] * 2),
])
def test_a_paper_file_of_another_run_fails(tmp_path, capsys, change):
    def edit(root):
        edit_json(prediction(root, "nand3_1", "paper"), lambda data: change(data["studies"]["load"]["curves"][1]))

    fails(capsys, tree(tmp_path, edit), "load curve 1 is not the paper form of the prediction file's")


def test_a_paper_playback_of_another_run_fails(tmp_path, capsys):
    def edit(root):
        edit_json(side_bench(root, "paper", "inv_8"), lambda record: record["curves"][2].update(psi_predicted=1.2e-10))

    fails(capsys, tree(tmp_path, edit), "paper/hd/inv_8/run/predict_playback.json: drive curve 0",
          "record is of another file")


def test_a_paper_playback_that_holds_fewer_curves_fails(tmp_path, capsys):
    def edit(root):
        edit_json(side_bench(root, "paper", "nand3_1"), lambda record: record["curves"].pop())

    fails(capsys, tree(tmp_path, edit), "holds 1 load curves, the prediction file 2")


# C_d that is null or negative

def test_c_d_of_every_base_curve(tmp_path):
    text = written(tree(tmp_path))
    caption = "C_d of the load study, hd form"
    assert row(text, caption, "nand3_1") == [
        "nand3_1", "A", "B=1 C=1", "high", "2.00", "-0.039 to 0.353", "1", "3 of 4", "1", "0.162", "0.800"]
    assert row(text, caption, "inv_8", 1) == [
        "inv_8", "A", "none", "low", "16.45", "5.483 to 8.858 (2 at ρ = 1)", "0", "3 of 4", "1", "10.967", "4.800"]
    assert row(text, "C_d of the drive study, hd form", "inv_1") == [
        "inv_1", "A", "none", "high", "10.00", "1.000 to 1.200", "0", "3 of 4", "1", "1.086", "0.665"]
    assert "between -0.039 fF and 8.858 fF, negative at 1 height of 1 base curve, and the charge" in text
    assert "between 0.900 fF and 1.200 fF, and the charge C_d between 0.665 fF and 0.665 fF." in text
    assert "The charge run failed on 1 of them." in text


@pytest.mark.parametrize("values", [[-2e-16, 3e-16, -1e-16, -1e-16], [-1e-16, -1e-16, 3e-16, -2e-16]])
def test_negative_c_d_are_counted_in_any_order(tmp_path, values):
    def edit(root):
        def negative(data):
            for curve in data["studies"]["load"]["curves"]:
                curve["c_d"] = values
        edit_json(prediction(root, "nand3_1"), negative)

    text = written(tree(tmp_path, edit))
    assert row(text, "C_d of the load study, hd form", "nand3_1")[5:7] == ["-0.200 to 0.300", "3"]
    assert row(text, "Load study, hd form", "nand3_1")[7] == "-0.100 (-0.200 to 0.300)"
    assert "negative at 3 heights of 1 base curve" in text


def test_a_curve_without_any_c_d_reads_none(tmp_path):
    def edit(root):
        def at_one(data):
            for curve in data["studies"]["load"]["curves"]:
                curve.update(ratio=[1.0] * 4, c_d=[None] * 4)
                curve["paper"].update(ratio=1.0, c_d=None)
        edit_json(prediction(root, "nand3_1"), at_one)
        edit_json(prediction(root, "nand3_1", "paper"), lambda data: [
            curve.update(c_d=[None] * 4) or curve["paper"].update(ratio=1.0, c_d=None)
            for curve in data["studies"]["load"]["curves"]])

    text = written(tree(tmp_path, edit))
    assert row(text, "Load study, hd form", "nand3_1")[7] == "none"
    assert row(text, "Load study, hd form, one C_d a curve", "nand3_1")[7] == "none"
    assert row(text, "C_d of the load study, hd form", "nand3_1")[5:10] == [
        "none (4 at ρ = 1)", "0", "3 of 4", "1", "none"]
    assert "between 5.483 fF and 8.858 fF, and the charge" in text


@pytest.mark.parametrize("load_per_unit, shown", [
    (5e-15, "1 of 2 (calibration)"),
    (5e-15 * (1 + 0.5e-9), "1 of 2 (calibration)"),
    (5e-15 * (1 + 2e-9), "none"),  # just past the float tolerance
    (5e-15 * (1 - 2e-9), "none"),
    (1e-14, "1 of 2 (base)"),
])
def test_a_curve_at_its_calibration_or_base_load_per_unit_is_marked(tmp_path, load_per_unit, shown):
    def edit(root):
        edit_json(prediction(root, "inv_2", "left_out"),
                  lambda data: data["studies"]["drive"]["curves"][0].update(load_per_unit=load_per_unit))

    text = written(tree(tmp_path, edit))
    assert row(text, "Drive study, hd form", "inv_2")[10] == shown


def test_a_judged_curve_that_replays_its_base_is_marked(tmp_path):
    def edit(root):
        edit_json(prediction(root, "inv_8"),
                  lambda data: data["studies"]["drive"]["curves"][1].update(load_per_unit=1e-14))

    text = written(tree(tmp_path, edit))
    assert row(text, "Drive study, hd form", "inv_8")[10] == "1 of 3 (base)"
    assert row(text, "Drive study, hd form, one C_d a curve", "inv_8")[8] == "1 of 3 (base)"


# missing and garbled input

def test_a_missing_bench_record_fails_and_keeps_the_previous_document(tmp_path, capsys):
    root = tree(tmp_path, lambda root: bench(root, "inv_8").unlink())
    fails(capsys, root, "no bench record", "predict_inv_8", "bench predict_inv_8 must have played")

    out = root / "prediction_tables.rst"
    out.write_text("previous\n")
    assert generate(root)[0] == 1
    assert out.read_text() == "previous\n"


def test_a_bench_record_that_is_not_json_fails(tmp_path, capsys):
    root = tree(tmp_path, lambda root: bench(root, "nand3_1").write_text('{"curves": [\n'))
    fails(capsys, root, "bench record", "unreadable")


@pytest.mark.parametrize("change, says", [
    (lambda record: record["curves"][0].update(trials="many"), "trials is 'many'"),
    (lambda record: record["curves"][0]["height_checks"][1].update(direct=None), "height check 1 direct"),
    (lambda record: record["curves"][1]["width_checks"][0].update(ratio=float("nan")), "width check 0 ratio"),
    (lambda record: record["curves"][0]["width_checks"][0].pop("at_least"), "at_least"),
    (lambda record: record["curves"][0].update(status="fine"), "status 'fine'"),
    (lambda record: record["curves"][0].update(psi_direct=None), "without a direct ψ"),
    (lambda record: record["curves"][1].update(index=0), "holds 2 load curves"),
    (lambda record: record["curves"].pop(), "holds 1 load curves, the prediction file 2"),
    (lambda record: record["curves"][1].update(psi_predicted=1.6e-10), "record is of another file"),
    (lambda record: record["curves"][1].update(load=9e-15), "where the prediction file has"),
    (lambda record: record["curves"][1].update(study="drive"), "drive"),
    (lambda record: record.update(cell="sky130_fd_sc_hd__nand2_1"), "not of sky130_fd_sc_hd__nand3_1"),
    (lambda record: record.update(prediction="build/predict/tt/hd/inv_8.predict.json"), "the bench played"),
    (lambda record: record.update(curves={}), "no list of curves"),
])
def test_a_garbled_bench_record_fails(tmp_path, capsys, change, says):
    fails(capsys, tree(tmp_path, lambda root: edit_json(bench(root, "nand3_1"), change)), says)


def test_a_report_that_counts_other_curves_fails(tmp_path, capsys):
    def edit(root):
        edit_json(report(root), lambda data: data["checks"]["spec"]["figures"]["spec.inv_8_drive_curves"].update(
            value=4.0))

    fails(capsys, tree(tmp_path, edit), "counts 4 drive curves of inv_8", "different runs")


def test_a_report_not_made_from_the_prediction_file_fails(tmp_path, capsys):
    root = tree(tmp_path)
    edit_json(prediction(root, "nand3_1"), lambda data: data["header"].update(generator="edited"))
    fails(capsys, root, "was not made from", "nand3_1.predict.json")


def test_a_missing_report_fails(tmp_path, capsys):
    root = tree(tmp_path)
    report(root).unlink()
    fails(capsys, root, "no signoff report")


def first_curve(data):
    return data["studies"]["load"]["curves"][0]


@pytest.mark.parametrize("change, says", [
    (lambda data: data["header"].update(cell="sky130_fd_sc_hd__nand2_1"), "not sky130_fd_sc_hd__nand3_1"),
    (lambda data: first_curve(data).update(c_d=[1e-15]), "c_d is not a list with one value for every base point"),
    (lambda data: first_curve(data).update(c_d=[1e-15, "x", 1e-15, 1e-15]), "c_d is 'x'"),
    (lambda data: first_curve(data).update(ratio=[2.7, 0.0, 2.9, 2.9]), "a ratio is not positive"),
    (lambda data: first_curve(data).update(beta2=[1.0, 1.0, 1.0]), "beta2 is not a list"),
    (lambda data: first_curve(data).update(c_d_held=[0, 0, 0, 1]), "c_d_held is not a list of true and false"),
    (lambda data: first_curve(data).update(c_d_held=[False, False, True]), "c_d_held is not a list"),
    # three points is the least, and the count must be c_d_held's
    (lambda data: first_curve(data).update(c_d_fitted=2, c_d_held=[False, False, True, True]), "c_d_fitted is 2"),
    (lambda data: first_curve(data).update(c_d_fitted=5), "c_d_fitted is 5, not a count of 3 to 4 points"),
    (lambda data: first_curve(data).update(c_d_fitted=True), "c_d_fitted is True"),
    (lambda data: first_curve(data).update(c_d_fitted=4), "c_d_fitted is 4, but c_d_held leaves 3 points unheld"),
    (lambda data: first_curve(data).update(c_d_held=[False, False, True, True]),
     "c_d_fitted is 3, but c_d_held leaves 2 points unheld"),
    (lambda data: data["studies"]["load"]["curves"][1].update(c_d_charge="none"), "c_d_charge"),
    (lambda data: data["studies"]["load"]["curves"][1].pop("psi_closed_form"), "psi_closed_form"),
    (lambda data: first_curve(data).update(load_per_unit="4 fF"), "load_per_unit is '4 fF'"),
    (lambda data: first_curve(data).pop("load_per_unit"), "has no load_per_unit"),
    (lambda data: first_curve(data).update(paper=None), "paper is not a record"),
    (lambda data: first_curve(data)["paper"].pop("psi"), "paper psi is None"),
    (lambda data: first_curve(data)["paper"].update(c_d="small"), "paper c_d is 'small'"),
    (lambda data: first_curve(data)["paper"].update(widths=[1e-11]), "paper widths is not a list"),
    (lambda data: data["studies"]["load"]["curves"][1].update(c_d=[1e-15, 1.2e-15, 1.5e-15, 1.5e-15]),
     "different C_d"),
])
def test_a_garbled_prediction_file_fails(tmp_path, capsys, change, says):
    fails(capsys, tree(tmp_path, lambda root: edit_json(prediction(root, "nand3_1"), change)), says)


def test_a_paper_file_keeps_the_held_points_of_its_calibration():
    # the held points follow the calibration curve's reach, which is the same in both forms
    curve = json.loads(prediction(CASE, "nand3_1", "paper").read_text())["studies"]["load"]["curves"][0]
    assert curve["c_d_fitted"] == 3 and curve["c_d_held"].count(False) == 3
    predict_results.check_prediction_curve("paper", curve)
    garbled = dict(curve, c_d_held=[False] * len(curve["c_d_held"]))
    with pytest.raises(ResultsError, match="c_d_fitted is 3, but c_d_held leaves 4 points unheld"):
        predict_results.check_prediction_curve("paper", garbled)


def test_an_empty_run_text_fails(tmp_path, capsys):
    fails(capsys, tree(tmp_path), "no run named", run=" ")


@pytest.mark.parametrize("options, says", [({"forms": "nokit"}, "--forms 'nokit'"),
                                           ({"cells": "nand2_1"}, "--cells 'nand2_1'")])
def test_an_unknown_form_or_cell_fails(tmp_path, capsys, options, says):
    fails(capsys, tree(tmp_path), says, **options)


def test_tables_raise_for_the_first_problem():
    with pytest.raises(ResultsError, match="no run named"):
        predict_results.tables(CASE / "predict", CASE / "signoff", "", "command")


# the command line

def test_the_side_folder_defaults_to_the_study_build(tmp_path, monkeypatch):
    root = tree(tmp_path)
    shutil.copytree(root / "predict_left_out", root / "build" / "predict_left_out")
    shutil.rmtree(root / "predict_left_out")
    monkeypatch.chdir(root)
    status, out = generate(root, side=False)
    assert status == 0
    assert "build/predict_left_out/paper/hd/inv_8/run/predict_playback.json " in out.read_text()


def test_the_study_command_line_still_reads(tmp_path, monkeypatch):
    root = tree(tmp_path)
    (root / "build").mkdir()
    for name in ("predict", "signoff", "predict_left_out"):
        shutil.move(root / name, root / "build" / name)
    (root / "doc").mkdir()
    monkeypatch.chdir(root)
    step = next(step for step in study.study_steps(None, RUN) if step.name == "prediction tables")
    assert step.command[:3] == ["python", "-m", "surge.predict_results"]
    # the study's command names every target cell; the case holds three of them in hd
    assert predict_results.main(step.command[3:] + ["--forms", "hd", "--cells", CELLS]) == 0
    assert "Drive study, hd form, one C_d a curve" in (root / "doc" / "prediction_tables.rst").read_text()


# histograms, cost, C_d and the run

def test_histogram_bins_put_a_value_just_past_an_edge_in_the_bin_above(tmp_path):
    text = written(tree(tmp_path))
    widths = histogram(text, "hd load study, width error at unseen heights (% of the width)")
    # 2.0001 % lies just past the 2 % edge, -5 % exactly on the -5 % edge
    assert widths["2 to 5%"] == 2
    assert widths["1 to 2%"] == 1
    assert widths["-5 to -2%"] == 2
    assert widths["-10 to -5%"] == 0
    assert sum(widths.values()) == 8
    heights = histogram(text, "hd load study, height error at unseen widths (mV)")
    assert heights["5 to 10 mV"] == 1 and heights["-10 to -5 mV"] == 1
    assert sum(heights.values()) == 8


def test_histogram_lines_of_nothing_say_so():
    assert predict_results.histogram("t", [], 2, predict_results.PSI_EDGES, "%") == [
        "t: no values", "  failed curves: 2, each counted as a miss"]


def test_cost_counts_shared_calibration_curves_once(tmp_path):
    text = written(tree(tmp_path))
    lines = [line.split() for line in text.splitlines() if line.startswith("   hd    ")]
    assert lines == [["hd", "load", "4", "3", "3", "0.750", "315", "4.5", "2.00"],
                     ["hd", "drive", "3", "2", "2", "0.667", "280", "4", "0.80"]]


def test_the_document_names_its_generator_and_run(tmp_path):
    text = written(tree(tmp_path))
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by python -m surge.predict_results --predict ")
    assert f"--run '{RUN}'" in first and first.endswith("do not edit.")
    assert text.count(f"come from {RUN}") == 4
    for path in ("inv_8.predict.json", "left_out/inv_2.predict.json", "paper/nand3_1.predict.json"):
        assert f"{path} {model_file.sha256_of(CASE / 'predict' / 'tt' / 'hd' / path)}" in text
    record = CASE / "predict_left_out" / "left_out" / "hd" / "inv_2" / "run" / "predict_playback.json"
    assert f"left_out/hd/inv_2/run/predict_playback.json {model_file.sha256_of(record)}" in text


def test_the_case_report_lists_the_case_files():
    inputs = json.loads((CASE / "signoff" / "hd" / "report.json").read_text())["inputs"]
    assert sorted(inputs) == ["build/predict/tt/hd/inv_8.predict.json", "build/predict/tt/hd/nand3_1.predict.json"]
    for cell in ("inv_8", "nand3_1"):
        assert inputs[f"build/predict/tt/hd/{cell}.predict.json"] == model_file.sha256_of(prediction(CASE, cell))


def test_the_case_files_are_paper_views_of_the_prediction_files():
    for cell, kind in (("inv_8", ""), ("nand3_1", ""), ("inv_2", "left_out")):
        data = predict.load(prediction(CASE, cell, kind))
        paper = predict.load(prediction(CASE, cell, "paper"))
        assert paper["header"]["studies"] == data["header"]["studies"]
        for name, section in data["studies"].items():
            assert paper["studies"][name]["curves"] == [predict.paper_view(curve) for curve in section["curves"]]
