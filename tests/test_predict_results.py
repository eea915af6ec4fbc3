import json
import math
import re
import shutil
from pathlib import Path

import pytest

from surge import model_file, predict_results
from surge.predict_results import ResultsError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "predict_results"
RUN = "the test run of tests/test_predict_results.py"
CELLS = "inv_8,nand3_1"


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


def prediction(root, cell):
    return root / "predict" / "tt" / "hd" / f"{cell}.predict.json"


def bench(root, cell):
    return root / "signoff" / "hd" / "spec" / f"predict_{cell}" / "tt" / "predict_playback.json"


def report(root):
    return root / "signoff" / "hd" / "report.json"


def generate(root, run=RUN, cells=CELLS, forms="hd"):
    out = root / "prediction_tables.rst"
    arguments = ["--predict", str(root / "predict"), "--signoff", str(root / "signoff"), "--run", run,
                 "--out", str(out), "--forms", forms]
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


def row(text, caption, cell):
    """The cells of one table row, split on the table's own column rule."""
    lines = text.split(f".. table:: {caption}")[1].split("\n\n")[1].splitlines()
    rule = lines[0].strip()
    starts = [match.start() for match in re.finditer("=+", rule)]
    for line in lines:
        line = line[3:]
        if line.startswith(f"{cell} "):
            ends = starts[1:] + [len(line) + 1]
            return [line[start:end].strip() for start, end in zip(starts, ends)]
    raise AssertionError(f"no row of {cell} in {caption}")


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
        "1.200 (1.000 to 1.400)", "0.800", "20.00 / 15.00", "pass"]
    assert row(text, caption, "inv_8") == [
        "inv_8", "2", "0", "≥ 0.400 / 0.075", "≥ 4.00 / 0.75", "9.50 / 1.25", "0.99 / 0.50",
        "6.250 (5.000 to 9.000)", "5.050", "8.91 / 7.23", "pass"]


def test_failed_and_infinite_curves_read_failed_and_count_as_misses(tmp_path):
    text = written(tree(tmp_path))
    # drive curve 1 has an infinite ψ error, curve 2 failed sensitisation, and one charge run failed
    assert row(text, "Drive study, hd form", "inv_8") == [
        "inv_8", "3", "2", "failed / failed", "failed / failed", "failed / failed", "failed / failed",
        "1.100 (0.900 to 1.200)", "failed", "failed / failed",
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

def test_a_study_in_the_left_out_file_reads_left_out(tmp_path):
    def edit(root):
        data = json.loads(prediction(root, "inv_8").read_text())
        side = {"header": dict(data["header"], studies=["drive"]), "studies": {"drive": data["studies"].pop("drive")}}
        data["header"]["studies"] = ["load"]
        prediction(root, "inv_8").write_text(json.dumps(data, indent=1))
        left = root / "predict" / "tt" / "hd" / "left_out" / "inv_8.predict.json"
        left.parent.mkdir()
        left.write_text(json.dumps(side, indent=1))
        edit_json(bench(root, "inv_8"), lambda record: record.update(
            curves=[curve for curve in record["curves"] if curve["study"] == "load"]))
        edit_json(report(root), lambda data: data["checks"]["spec"].update(
            items=[item for item in data["checks"]["spec"]["items"] if "_drive_" not in item["name"]]))

    text = written(tree(tmp_path, edit))
    assert row(text, "Drive study, hd form", "inv_8") == ["inv_8", "left out"] + [""] * 9
    assert "hd drive study: left out in every cell" in text
    assert "hd    drive  left out" in text
    assert "C_d of the drive study" not in text
    assert row(text, "Load study, hd form", "inv_8")[1] == "2"


def test_a_study_whose_locked_rows_were_not_included_reads_left_out(tmp_path):
    def edit(root):
        edit_json(report(root), lambda data: data["checks"]["spec"].update(
            items=[item for item in data["checks"]["spec"]["items"] if not item["name"].startswith("nand3_1_")]))
        bench(root, "nand3_1").unlink()

    text = written(tree(tmp_path, edit))
    assert row(text, "Load study, hd form", "nand3_1") == ["nand3_1", "left out"] + [""] * 9
    assert row(text, "Load study, hd form", "inv_8")[1] == "2"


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


# missing and garbled input

def test_a_missing_bench_record_fails_and_keeps_the_previous_document(tmp_path, capsys):
    root = tree(tmp_path, lambda root: bench(root, "inv_8").unlink())
    fails(capsys, root, "no bench record", "predict_inv_8")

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


@pytest.mark.parametrize("change, says", [
    (lambda data: data["header"].update(cell="sky130_fd_sc_hd__nand2_1"), "not sky130_fd_sc_hd__nand3_1"),
    (lambda data: data["studies"]["load"]["curves"][0].update(c_d=[1e-15]), "one value for every base point"),
    (lambda data: data["studies"]["load"]["curves"][0].update(c_d_fitted=4), "c_d_fitted is 4"),
    (lambda data: data["studies"]["load"]["curves"][1].update(c_d_charge="none"), "c_d_charge"),
    (lambda data: data["studies"]["load"]["curves"][1].pop("psi_closed_form"), "psi_closed_form"),
    (lambda data: data["studies"]["load"]["curves"][1].update(c_d=[1e-15, 1.2e-15, 1.5e-15]), "different C_d"),
])
def test_a_garbled_prediction_file_fails(tmp_path, capsys, change, says):
    fails(capsys, tree(tmp_path, lambda root: edit_json(prediction(root, "nand3_1"), change)), says)


def test_an_empty_run_text_fails(tmp_path, capsys):
    fails(capsys, tree(tmp_path), "no run named", run=" ")


@pytest.mark.parametrize("options, says", [({"forms": "nokit"}, "--forms 'nokit'"),
                                           ({"cells": "nand2_1"}, "--cells 'nand2_1'")])
def test_an_unknown_form_or_cell_fails(tmp_path, capsys, options, says):
    fails(capsys, tree(tmp_path), says, **options)


def test_tables_raise_for_the_first_problem():
    with pytest.raises(ResultsError, match="no run named"):
        predict_results.tables(CASE / "predict", CASE / "signoff", "", "command")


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


def test_c_d_of_every_base_curve(tmp_path):
    text = written(tree(tmp_path))
    assert row(text, "C_d of the load study, hd form", "nand3_1") == [
        "nand3_1", "A", "B=1 C=1", "high", "2.00", "1.000 to 1.400", "3 of 3", "0.800"]
    assert row(text, "C_d of the drive study, hd form", "inv_1")[:8] == [
        "inv_1", "A", "none", "high", "10.00", "1.000 to 1.100", "2 of 3", "0.665"]
    assert "between 0.900 fF and 1.200 fF" in text
    assert "The charge run failed on 1 of them." in text


def test_the_document_names_its_generator_and_run(tmp_path):
    text = written(tree(tmp_path))
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by python -m surge.predict_results --predict ")
    assert f"--run '{RUN}'" in first and first.endswith("do not edit.")
    assert text.count(f"come from {RUN}.") == 4
    assert "inv_8.predict.json " + model_file.sha256_of(CASE / "predict" / "tt" / "hd" / "inv_8.predict.json") in text


def test_the_case_report_lists_the_case_files():
    inputs = json.loads((CASE / "signoff" / "hd" / "report.json").read_text())["inputs"]
    for cell in ("inv_8", "nand3_1"):
        assert inputs[f"build/predict/tt/hd/{cell}.predict.json"] == model_file.sha256_of(
            CASE / "predict" / "tt" / "hd" / f"{cell}.predict.json")
