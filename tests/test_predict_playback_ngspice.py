import importlib.util
import json
from pathlib import Path

import pytest

from surge import kit

SCRIPT = Path(__file__).parents[1] / "benches" / "predict_playback.py"
# committed NRC models of the last study
MODEL = Path(__file__).parents[1] / "models" / "tt" / "hd" / "inv_8.nrc.json"
GOOD = Path(__file__).parent / "cases" / "predict" / "inv_8.predict.json"

_spec = importlib.util.spec_from_file_location("predict_playback", SCRIPT)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def prediction_of_the_4x_curve(width_factor):
    """A load prediction of the inv_8 4x curve (output high) that is the measured 4x curve, widths scaled.

    beta2 = 1 and the 1x curve as its base stand in for a fit, which this test does not make.
    """
    model = json.loads(MODEL.read_text())
    head = model["header"]
    one = next(curve for curve in model["curves"] if curve["state"] == "high" and curve["load_multiple"] == 1)
    four = next(curve for curve in model["curves"] if curve["state"] == "high" and curve["load_multiple"] == 4)
    widths = [width_factor * width for width in four["widths"]]
    psi = bench.nominal.psi_trapezoid(widths, four["heights"], head["vdd"], head["delta_max"])
    curve = {
        "pin": four["pin"], "side": four["side"], "state": four["state"], "rest": four["rest"],
        "direction": four["direction"], "load": four["load"], "load_multiple": 4,
        "base": {key: one[key] for key in ("load", "load_multiple", "vmin", "delta_c", "widths", "heights", "psi")}
        | {"cell": head["cell"]},
        "calibration": {"cell": head["cell"], "load": 3 * one["load"], "load_multiple": 3, "widths": [], "heights": []},
        "c_d": None, "c_d_charge": None, "w_base": None, "w": None, "beta1": 1.0, "beta2": 1.0,
        "vmin": four["vmin"], "delta_c": widths[0], "widths": widths, "heights": four["heights"],
        "psi": psi, "psi_closed_form": psi,
    }
    prediction = json.loads(GOOD.read_text())
    prediction["header"].update(pulse=head["pulse"], window=head["window"], delta_max=head["delta_max"],
                                studies=["load"])
    prediction["studies"] = {"load": dict(prediction["studies"]["load"], curves=[curve])}
    return prediction


def play(tmp_path, capsys, prediction):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(kit.model_section("tt") + [".temp 25", ".param vdd=1.8", ""]))
    netlist = tmp_path / "cell.sp"
    netlist.write_text(kit.cell_netlist("hd", "inv_8"))
    (tmp_path / "run").mkdir()
    path = tmp_path / "inv_8.predict.json"
    path.write_text(json.dumps(prediction))
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}
    status = bench.main(["--predict", str(path), "--eta", "0.25", "--jobs", "1"], environ)
    output = capsys.readouterr()
    print(output.out + output.err)
    printed = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    record = json.loads((tmp_path / "run" / "predict_playback.json").read_text())
    return status, printed, record


def test_measured_curve_as_its_own_prediction_passes(tmp_path, capsys):
    status, printed, record = play(tmp_path, capsys, prediction_of_the_4x_curve(1.0))
    assert status == 0
    assert printed["load_curves"] == 1 and printed["load_skipped"] == 0
    assert printed["load_height_error_mv"] < 2
    assert printed["load_width_error_ratio"] < 0.1
    assert printed["load_psi_error_pct"] < 1
    curve = record["curves"][0]
    assert curve["status"] == "checked" and curve["retries"] == 0
    # a tenth of the first interval, then two points in each interval
    assert len(curve["height_checks"]) == 1 + 2 * (len(curve["direct_widths"]) - 1)


def test_prediction_twice_as_wide_fails_every_bound(tmp_path, capsys):
    status, printed, record = play(tmp_path, capsys, prediction_of_the_4x_curve(2.0))
    assert status == 0
    assert printed["load_curves"] == 1 and printed["load_skipped"] == 0
    assert printed["load_width_error_ratio"] > 1
    assert printed["load_height_error_mv"] > 10
    assert printed["load_psi_error_pct"] > 10


@pytest.mark.parametrize("factor", [1.0, 2.0])
def test_the_test_prediction_reads_as_a_prediction_file(tmp_path, factor):
    prediction = prediction_of_the_4x_curve(factor)
    assert set(prediction["studies"]["load"]["curves"][0]) == set(bench.CURVE_FIELDS)
    assert prediction["header"]["studies"] == ["load"]
