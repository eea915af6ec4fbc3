import importlib.util
import json
import math
import re
import threading
from pathlib import Path

import pytest

from surge import kit

SCRIPT = Path(__file__).parents[1] / "benches" / "predict_playback.py"
CASES = Path(__file__).parent / "cases" / "predict"
GOOD = CASES / "inv_8.predict.json"

_spec = importlib.util.spec_from_file_location("predict_playback", SCRIPT)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
nominal = bench.nominal

PS = 1e-12
WIDTHS = [6.3e-12, 9.1e-12, 10.4e-12, 12.8e-12, 25.0e-12, 36.6e-12, 51.9e-12,
          80.0e-12, 104.7e-12, 148.7e-12, 211.2e-12, 300.0e-12]
HEIGHTS = [1.79, 1.53, 1.45, 1.34, 1.10, 1.03, 0.96, 0.90, 0.87, 0.84, 0.81, 0.80]


# Points

def test_height_checks_at_a_tenth_of_the_first_interval_and_thirds_of_every_interval_in_log():
    tenth, *widths = bench.height_check_widths(WIDTHS)
    assert math.log(tenth / WIDTHS[0]) == pytest.approx(math.log(WIDTHS[1] / WIDTHS[0]) / 10, rel=1e-12, abs=0)
    assert len(widths) == 2 * (len(WIDTHS) - 1)
    for i, (left, right) in enumerate(zip(WIDTHS[:-1], WIDTHS[1:])):
        step = math.log(right / left)
        assert math.log(widths[2 * i] / left) == pytest.approx(step / 3)
        assert math.log(widths[2 * i + 1] / left) == pytest.approx(2 * step / 3)
    assert WIDTHS[0] < tenth < widths[0]
    assert WIDTHS[-2] < widths[-2] < widths[-1] < WIDTHS[-1]


def test_width_checks_halfway_between_heights_in_the_first_half():
    # 11 intervals, so intervals 0 to 5
    assert bench.width_check_intervals(HEIGHTS) == [0, 1, 2, 3, 4, 5]
    assert bench.width_check_heights(HEIGHTS) == pytest.approx([1.66, 1.49, 1.395, 1.22, 1.065, 0.995])


@pytest.mark.parametrize("points, intervals", [(2, [0]), (3, [0]), (4, [0, 1]), (5, [0, 1]), (6, [0, 1, 2])])
def test_width_check_intervals_on_short_curves(points, intervals):
    assert bench.width_check_intervals(HEIGHTS[:points]) == intervals


def test_predicted_width_at_a_check_height_lies_in_its_interval():
    curve = nominal.ModelCurve(WIDTHS, HEIGHTS)
    for interval, height in zip(bench.width_check_intervals(HEIGHTS), bench.width_check_heights(HEIGHTS)):
        width = curve.width(height)
        assert WIDTHS[interval] < width < WIDTHS[interval + 1]
        assert curve.height(width) == pytest.approx(height, abs=1e-9)


def test_offset_end_follows_the_curve_range_rule():
    assert bench.offset_end(50 * PS, 300 * PS) == 300 * PS
    assert bench.offset_end(80 * PS, 300 * PS) == pytest.approx(320 * PS, rel=1e-9, abs=0)


# Figures at and just past their bounds

def test_width_ratio_at_and_past_ten_percent():
    assert bench.width_error_ratio(110.1 * PS, 100 * PS) == pytest.approx(1.01)
    assert bench.width_error_ratio(89.9 * PS, 100 * PS) == pytest.approx(1.01)
    assert bench.width_error_ratio(110 * PS, 100 * PS) == pytest.approx(1.0)
    assert bench.width_error_ratio(109.9 * PS, 100 * PS) < 1


def test_width_ratio_floor_of_2_ps():
    # 10 % of 10 ps is 1 ps, so the 2 ps floor applies
    assert bench.width_error_ratio(11.9 * PS, 10 * PS) == pytest.approx(0.95)
    assert bench.width_error_ratio(8.1 * PS, 10 * PS) == pytest.approx(0.95)
    assert bench.width_error_ratio(12.1 * PS, 10 * PS) == pytest.approx(1.05)
    assert bench.width_error_ratio(12 * PS, 10 * PS) == pytest.approx(1.0)


def test_height_error_at_and_past_10_mv():
    assert bench.height_error_mv(1.0, 1.0101) == pytest.approx(10.1)
    assert bench.height_error_mv(1.0101, 1.0) == pytest.approx(10.1)
    assert bench.height_error_mv(1.0, 1.01) == pytest.approx(10.0)


def test_psi_error_at_and_past_ten_percent():
    assert bench.psi_error_pct(1.101e-10, 1.0e-10) == pytest.approx(10.1)
    assert bench.psi_error_pct(0.899e-10, 1.0e-10) == pytest.approx(10.1)
    assert bench.psi_error_pct(1.1e-10, 1.0e-10) == pytest.approx(10.0)


@pytest.mark.parametrize("predicted, direct, error", [
    (0.0, 0.0, 0.0), (1e-12, 0.0, math.inf), (0.0, 1e-12, math.inf),
])
def test_psi_zero_on_one_side_only_is_an_infinite_error(predicted, direct, error):
    assert bench.psi_error_pct(predicted, direct) == error


# Worst of each figure, per study

def result(study, height=1.0, ratio=0.1, psi=0.5, status="checked"):
    curve = bench.CurveResult(study, 0, f"{study} 0", status=status)
    if status == "checked":
        curve.height_checks = [{"error_mv": 0.5}, {"error_mv": height}]
        curve.width_checks = [{"ratio": ratio}, {"ratio": 0.01}]
        curve.psi_error_pct = psi
    return curve


FIGURE_OF = {"height": "height_error_mv", "ratio": "width_error_ratio", "psi": "psi_error_pct"}


@pytest.mark.parametrize("name", FIGURE_OF)
@pytest.mark.parametrize("values", [[9.0, 3.0, 0.7], [0.7, 3.0, 9.0]], ids=["worst_first", "worst_last"])
def test_worst_of_a_study_in_either_order(name, values):
    results = [result("load", **{name: value}) for value in values]
    figures = bench.study_figures(3, results)
    assert figures[FIGURE_OF[name]] == 9.0
    others = {"height_error_mv": 1.0, "width_error_ratio": 0.1, "psi_error_pct": 0.5}
    del others[FIGURE_OF[name]]
    for figure, value in others.items():
        assert figures[figure] == value
    assert figures["curves"] == 3 and figures["skipped"] == 0


@pytest.mark.parametrize("order", [[0.2, 4.0], [4.0, 0.2]])
def test_worst_within_one_curve_in_either_order(order):
    curve = result("load")
    curve.height_checks = [{"error_mv": value} for value in order]
    curve.width_checks = [{"ratio": value} for value in order]
    figures = bench.study_figures(1, [curve])
    assert figures["height_error_mv"] == 4.0 and figures["width_error_ratio"] == 4.0


def test_studies_keep_their_own_worst():
    setting = bench.Setting(prediction={"studies": {"load": {"curves": [{}, {}]}, "drive": {"curves": [{}]}}},
                            path=None, cell="", vdd=1.8, eta=0.25, delta_max=300 * PS, shape=None, header=None,
                            netlist=None, folder=None, ports=[], output="Y", studies=["load", "drive"])
    results = [result("load", height=2.0), result("drive", height=7.0), result("load", height=3.0)]
    figures = bench.figures(setting, results)
    assert figures["load"]["height_error_mv"] == 3.0 and figures["load"]["curves"] == 2
    assert figures["drive"]["height_error_mv"] == 7.0 and figures["drive"]["curves"] == 1


@pytest.mark.parametrize("status", ["state mismatch", "unsensitized"])
def test_curve_that_fails_its_circuit_checks_is_checked_and_fails_every_error_figure(status):
    figures = bench.study_figures(2, [result("load"), result("load", status=status)])
    assert figures["curves"] == 2 and figures["skipped"] == 0
    assert figures["height_error_mv"] == figures["width_error_ratio"] == figures["psi_error_pct"] == math.inf


def test_unchecked_curve_is_skipped():
    unchecked = result("load", status="unchecked")
    unchecked.height_checks = [{"error_mv": 12.0}]
    figures = bench.study_figures(2, [result("load"), unchecked])
    assert figures["curves"] == 1 and figures["skipped"] == 1
    # what it reached before it stopped still counts
    assert figures["height_error_mv"] == 12.0


def test_figures_that_no_curve_reached_are_left_out():
    assert bench.study_figures(1, [result("load", status="unchecked")]) == {"curves": 0, "skipped": 1}


# Inputs

NETLIST = """.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB
+ VPWR Y
.ends
"""


@pytest.fixture
def environment(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cell.sp").write_text(NETLIST)
    (tmp_path / "run").mkdir()
    return {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cell.sp"),
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "25",
    }


def run(path, environ, eta="0.25"):
    return bench.main(["--predict", str(path), "--eta", eta], environ)


def test_good_case_is_read(environment):
    setting = bench.read_setting(bench.arguments_of(["--predict", str(GOOD), "--eta", "0.25"]), environment)
    assert setting.studies == ["load", "drive"]
    assert setting.cell == "sky130_fd_sc_hd__inv_8" and setting.output == "Y"
    assert setting.shape == nominal.Shape(0.25, 0.25, 0.75, 5.0)
    curve = setting.prediction["studies"]["load"]["curves"][0]
    deck = nominal.deck_text(setting, curve, "prediction playback")
    assert deck.startswith("* SURGE prediction playback of sky130_fd_sc_hd__inv_8")
    assert f"cload out 0 {nominal.num(curve['load'])}" in deck


REFUSED = {
    "not_json": "not JSON",
    "format": "format 'surge-predict 2'",
    "no_delta_max": "header has no delta_max",
    "vdd_as_text": "header vdd is not a number",
    "pulse_shape": "pulse shape",
    "window_end": "window end",
    "other_cell": "the prediction is for sky130_fd_sc_hd__nand3_1, signoff's netlist holds sky130_fd_sc_hd__inv_8",
    "other_vdd": "the prediction is for VDD 1.6 V",
    "unknown_study": "unknown study 'temperature'",
    "length_study": "study length is not implemented",
    "studies_unlisted": "the file holds studies ['drive', 'load'], its header names ['load']",
    "empty_study": "study drive holds no curve",
    "curve_without_psi": "drive curve 0 has no psi",
    "curve_without_base": "load curve 0 has no base",
    "widths_not_rising": "load curve 0: widths are not positive and rising",
    "widths_repeated": "load curve 0: widths are not positive and rising",
    "load_zero": "load curve 0: load 0.0 is not a positive number",
    "load_negative": "drive curve 0: load -1e-14 is not a positive number",
    "load_as_text": "load curve 0: load '65.8f' is not a positive number",
}


def refused(capsys, status):
    output = capsys.readouterr()
    lines = output.err.splitlines()
    assert status == 2 and output.out == ""
    assert len(lines) == 1 and lines[0].startswith("predict_playback: error: ")
    return lines[0]


@pytest.mark.parametrize("name, says", REFUSED.items(), ids=REFUSED.keys())
def test_garbled_prediction_is_refused(environment, capsys, name, says):
    assert says in refused(capsys, run(CASES / f"{name}.predict.json", environment))


def test_every_case_but_the_good_one_is_refused():
    names = {path.name.removesuffix(".predict.json") for path in CASES.glob("*.predict.json")}
    assert names == {"inv_8", *REFUSED}


def test_missing_prediction_file_is_refused(tmp_path, environment, capsys):
    assert "no prediction file" in refused(capsys, run(tmp_path / "none.predict.json", environment))


@pytest.mark.parametrize("eta", ["0", "1", "-0.25", "1.5", "nan", "inf", "quarter", ""])
def test_eta_outside_0_to_1_is_refused(environment, capsys, eta):
    assert "eta" in refused(capsys, run(GOOD, environment, eta))


@pytest.mark.parametrize("eta", ["0.001", "0.999"])
def test_eta_just_inside_0_to_1_is_read(environment, eta):
    setting = bench.read_setting(bench.arguments_of(["--predict", str(GOOD), "--eta", eta]), environment)
    assert setting.eta == float(eta)


@pytest.mark.parametrize("key", bench.HEADER_FIELDS)
def test_header_without_any_field_is_refused(tmp_path, environment, capsys, key):
    data = json.loads(GOOD.read_text())
    del data["header"][key]
    path = tmp_path / "edited.predict.json"
    path.write_text(json.dumps(data))
    line = refused(capsys, run(path, environment))
    assert f"has no {key}" in line or "format None" in line


@pytest.mark.parametrize("key", bench.CURVE_FIELDS)
def test_curve_without_any_field_is_refused(tmp_path, environment, capsys, key):
    data = json.loads(GOOD.read_text())
    del data["studies"]["load"]["curves"][0][key]
    path = tmp_path / "edited.predict.json"
    path.write_text(json.dumps(data))
    assert f"load curve 0 has no {key}" in refused(capsys, run(path, environment))


GARBLED_HEADER = {
    "cell_as_number": ("cell", 8),
    "temperature_as_bool": ("temperature", True),
    "eta_as_text": ("eta", "0.25"),
    "delta_max_zero": ("delta_max", 0),
    "delta_max_not_finite": ("delta_max", math.inf),
    "studies_as_text": ("studies", "load"),
    "studies_empty": ("studies", []),
    "study_named_twice": ("studies", ["load", "load"]),
    "other_temperature": ("temperature", 25.02),
}


@pytest.mark.parametrize("key, value", GARBLED_HEADER.values(), ids=GARBLED_HEADER.keys())
def test_garbled_header_field_is_refused(tmp_path, environment, capsys, key, value):
    data = json.loads(GOOD.read_text())
    data["header"][key] = value
    path = tmp_path / "edited.predict.json"
    path.write_text(json.dumps(data))
    refused(capsys, run(path, environment))


GARBLED_CURVE = {
    "state": ("state", "rising"),
    "rest": ("rest", 2),
    "direction": ("direction", "fall"),
    "side": ("side", {"B": 2}),
    "pin_not_a_port": ("pin", "B"),
    "vmin_above_vdd": ("vmin", 1.9),
    "delta_c_zero": ("delta_c", 0.0),
    "psi_negative": ("psi", -1e-12),
    "one_width": ("widths", [1e-11]),
    "widths_as_text": ("widths", "10p 20p"),
    "width_zero": ("widths", [0.0, 1e-11, 2e-11, 4e-11, 8e-11, 1.6e-10, 3.2e-10]),
    "height_not_a_number": ("heights", [1.7, 1.5, None, 1.2, 1.1, 1.0, 0.9]),
}


@pytest.mark.parametrize("key, value", GARBLED_CURVE.values(), ids=GARBLED_CURVE.keys())
def test_garbled_curve_field_is_refused(tmp_path, environment, capsys, key, value):
    data = json.loads(GOOD.read_text())
    data["studies"]["drive"]["curves"][0][key] = value
    path = tmp_path / "edited.predict.json"
    path.write_text(json.dumps(data))
    assert "drive curve 0" in refused(capsys, run(path, environment))


def test_missing_environment_is_refused(environment, capsys):
    del environment["SIGNOFF_NETLIST"]
    assert "SIGNOFF_NETLIST" in refused(capsys, run(GOOD, environment))


def test_missing_run_folder_is_refused(tmp_path, environment, capsys):
    environment["SIGNOFF_DIR"] = str(tmp_path / "none")
    assert "no run folder" in refused(capsys, run(GOOD, environment))


def test_no_worker_is_refused(environment, capsys):
    assert "--jobs 0" in refused(capsys, bench.main(["--predict", str(GOOD), "--eta", "0.25", "--jobs", "0"],
                                                    environment))


def test_netlist_with_a_second_cell_is_refused(environment, capsys):
    Path(environment["SIGNOFF_NETLIST"]).write_text(NETLIST + ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    assert "holds sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__inv_1" in refused(capsys, run(GOOD, environment))


def test_top_cell_of_a_hierarchical_netlist():
    text = (".subckt inner A Y VGND VNB VPB VPWR\n.ends\n* x1 top commented\n"
            ".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\nx1 A Y VGND VNB VPB VPWR\n+ inner\n.ends\n")
    assert bench.top_cells(text) == ["sky130_fd_sc_hd__inv_8"]


@pytest.mark.parametrize("form", kit.FORMS)
def test_the_kit_netlist_of_every_target_cell_is_its_own_top_cell(form):
    library = kit.form_info(form).library
    for cell in sorted({cell for cells in kit.PREDICT_STUDIES.values() for cell in cells}):
        assert bench.top_cells(kit.cell_netlist(form, cell)) == [kit.cell_name(library, cell)]


# Whole runs on a flip rule, with no ngspice

# a power law near the hd inv_8 curve at 4x load, output high
VMIN = 0.767
DELTA_C = 16.6 * PS


def rule_height(width, scale=1.0):
    return VMIN + 1.033 * (scale * DELTA_C / width) ** 0.824


class NoSpice:
    """Stands in for the ngspice process, which the rule makes unneeded."""

    def __init__(self, folder, deck_text, deck_name="deck.sp", log_name="ngspice.log"):
        self.folder = folder

    def close(self):
        pass


def rule_prediction(tmp_path, shift=1.0):
    """The good case with one load curve sampled from the rule, widths times shift."""
    data = json.loads(GOOD.read_text())
    data["header"]["studies"] = ["load"]
    del data["studies"]["drive"]
    curve = data["studies"]["load"]["curves"][0]
    widths = [DELTA_C * 1.32**k for k in range(12)]
    curve["widths"] = [shift * width for width in widths]
    curve["heights"] = [rule_height(width) for width in widths]
    curve["vmin"], curve["delta_c"] = VMIN, curve["widths"][0]
    curve["psi"] = nominal.psi_trapezoid(curve["widths"], curve["heights"], 1.8, data["header"]["delta_max"])
    path = tmp_path / "rule.predict.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def on_rule(monkeypatch):
    """Trials decided by the rule, with the given rest output and time constant."""
    state = {"rest": 1.8, "tau": 40 * PS, "scale": 1.0}
    monkeypatch.setattr(nominal, "Session", NoSpice)
    monkeypatch.setattr(bench.PredictBench, "rest_output", lambda self: state["rest"])
    monkeypatch.setattr(bench.PredictBench, "time_constant", lambda self: state["tau"])

    def flips(self, width, height):
        self.trials += 1
        return height >= rule_height(width, state["scale"])

    monkeypatch.setattr(bench.PredictBench, "flips", flips)
    return state


def run_on_rule(tmp_path, environment, capsys, shift=1.0):
    status = bench.main(["--predict", str(rule_prediction(tmp_path, shift)), "--eta", "0.25", "--jobs", "1"],
                        environment)
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    record = json.loads((Path(environment["SIGNOFF_DIR"]) / "predict_playback.json").read_text())
    return status, printed, output.err, record


def test_prediction_on_the_rule_passes(tmp_path, environment, capsys, on_rule):
    status, printed, err, record = run_on_rule(tmp_path, environment, capsys)
    assert status == 0
    assert list(printed) == [f"load_{name}" for name in bench.FIGURES]
    assert printed["load_curves"] == "1" and printed["load_skipped"] == "0"
    assert float(printed["load_height_error_mv"]) <= 0.5
    assert float(printed["load_width_error_ratio"]) < 0.02
    assert float(printed["load_psi_error_pct"]) < 0.5
    assert re.match(r"load 0: pin A, side none, high, 65.81 fF \(x4\): tau 40.00 ps, .* trials in", err)

    curve = record["curves"][0]
    assert curve["study"] == "load" and curve["status"] == "checked"
    # a tenth of the first interval, then two points in each of 11 intervals
    assert len(curve["height_checks"]) == 23 and len(curve["width_checks"]) == 6
    assert set(curve["height_checks"][0]) == {"width", "predicted", "direct", "at_least", "error_mv"}
    assert set(curve["width_checks"][0]) == {"height", "predicted", "direct", "at_least", "ratio", "error_pct"}
    assert len(curve["direct_widths"]) == 12
    assert record["figures"]["load"]["curves"] == 1


def test_prediction_twice_as_wide_as_the_rule_fails_every_bound(tmp_path, environment, capsys, on_rule):
    status, printed, err, record = run_on_rule(tmp_path, environment, capsys, shift=2.0)
    assert status == 0
    assert float(printed["load_width_error_ratio"]) > 1
    assert float(printed["load_height_error_mv"]) > 10
    assert float(printed["load_psi_error_pct"]) > 10


def test_direct_curve_twice_as_wide_fails_every_bound(tmp_path, environment, capsys, on_rule):
    on_rule["scale"] = 2.0
    status, printed, err, record = run_on_rule(tmp_path, environment, capsys)
    assert float(printed["load_width_error_ratio"]) > 1
    assert float(printed["load_height_error_mv"]) > 10
    assert float(printed["load_psi_error_pct"]) > 10


def test_state_mismatch_is_checked_and_fails(tmp_path, environment, capsys, on_rule):
    on_rule["rest"] = 0.0
    status, printed, err, record = run_on_rule(tmp_path, environment, capsys)
    assert status == 1
    assert printed == {"load_curves": "1", "load_skipped": "0", "load_width_error_ratio": "inf",
                       "load_height_error_mv": "inf", "load_psi_error_pct": "inf"}
    assert "load 0: pin A, side none, high, 65.81 fF (x4): state mismatch, output rests at 0.000 V" in err
    assert record["curves"][0]["status"] == "state mismatch"


def test_search_that_fails_skips_the_curve_and_fails_the_bench(tmp_path, environment, capsys, on_rule, monkeypatch):
    def fails(self, width, vmin, guess=None):
        raise bench.Unchecked(f"height search at {width:.4g} s did not close")

    monkeypatch.setattr(bench.PredictBench, "critical_height", fails)
    status, printed, err, record = run_on_rule(tmp_path, environment, capsys)
    assert status == 1
    assert printed == {"load_curves": "0", "load_skipped": "1"}
    assert "not played back to its end: unchecked, height search at" in err


# Retry of a failed trial

class FailingSpice(nominal.Session):
    """Answers as a healthy ngspice, except that the first `failures` transients fail."""

    failures = 0
    started = []
    trans = []

    def __init__(self, folder, deck_text, deck_name="deck.sp", log_name="ngspice.log"):
        self.dead = False
        FailingSpice.started.append(log_name)

    def command(self, text):
        tran = re.search(r"^tran (\S+) (\S+)", text, re.MULTILINE)
        if tran:
            FailingSpice.trans.append(float(tran.group(1)))
            if len(FailingSpice.trans) <= FailingSpice.failures:
                return ["doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-22"]
            return [f"pb_end = {float(tran.group(2))!r}"]
        if "pb_extreme" in text:
            return ["pb_extreme = 0.5"]
        return []

    def close(self):
        pass


@pytest.fixture
def failing(monkeypatch, environment):
    monkeypatch.setattr(nominal, "Session", FailingSpice)
    monkeypatch.setattr(FailingSpice, "started", [])
    monkeypatch.setattr(FailingSpice, "trans", [])
    setting = bench.read_setting(bench.arguments_of(["--predict", str(GOOD), "--eta", "0.25"]), environment)
    trial = bench.PredictBench(setting.folder, "load0", setting, setting.prediction["studies"]["load"]["curves"][0])
    trial.tau = 40 * PS
    return trial


def test_failed_trial_is_retried_once_in_a_new_process_at_a_quarter_step(failing, monkeypatch):
    monkeypatch.setattr(FailingSpice, "failures", 1)
    assert failing.extreme(100 * PS, 1.0) == 0.5
    # the bench's own step, 100 ps / 160, then a quarter of it
    assert FailingSpice.trans == pytest.approx([0.625 * PS, 0.15625 * PS], rel=1e-9, abs=0)
    assert FailingSpice.started == ["load0.log", "load0.retry1.log"]
    assert failing.retries == 1


def test_trial_that_fails_again_fails(failing, monkeypatch):
    monkeypatch.setattr(FailingSpice, "failures", 2)
    with pytest.raises(bench.SpiceError, match="Timestep too small"):
        failing.extreme(100 * PS, 1.0)


# Worker pool

def test_each_worker_has_a_run_folder_of_its_own(tmp_path):
    meeting = threading.Barrier(2, timeout=10)

    def work(item, folder):
        meeting.wait()
        return folder

    folders = nominal.in_pool(list(range(4)), tmp_path, 2, work)
    for start in (0, 2):
        assert set(folders[start:start + 2]) == {tmp_path / "w0", tmp_path / "w1"}
