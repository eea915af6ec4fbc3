import json
import math
import re
from pathlib import Path

import pytest

from surge import cli, interpolate, psi, query

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "query"
MODELS = CASES / "models"
CASE_FILE = MODELS / "tt" / "hd" / "xor2_1.nrc.json"
DOC = ROOT / "doc" / "model_file.rst"

# curve A, B=0, output high, 1x of the case file
WIDTHS = [10e-12, 14e-12, 25e-12, 40e-12, 90e-12, 300e-12]
HEIGHTS = [1.790, 1.500, 1.200, 1.050, 0.930, 0.880]
CURVE = ["--form", "hd", "--cell", "xor2_1", "--pin", "A", "--side", "B=0", "--state", "high"]


def ask(capsys, *words, models=MODELS):
    status = cli.main(["query", "--models", str(models), *words])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def answer_value(out, unit):
    match = re.search(r"critical (?:height|width) at [\d.]+ (?:ps|mV): ([\d.]+) " + unit, out)
    assert match, out
    return float(match.group(1))


# PCHIP in (ln width, height) written out by hand: Fritsch-Butland derivatives inside,
# the three-point end rule, then the cubic Hermite of one interval

def hand_derivatives(x, y):
    steps = [b - a for a, b in zip(x[:-1], x[1:])]
    slopes = [(y[k + 1] - y[k]) / steps[k] for k in range(len(steps))]
    derivatives = [0.0] * len(x)
    for k in range(1, len(x) - 1):
        if slopes[k - 1] * slopes[k] > 0:
            w1 = 2 * steps[k] + steps[k - 1]
            w2 = steps[k] + 2 * steps[k - 1]
            derivatives[k] = (w1 + w2) / (w1 / slopes[k - 1] + w2 / slopes[k])

    def end(h0, h1, m0, m1):
        value = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
        if value * m0 <= 0:
            return 0.0
        if m0 * m1 < 0 and abs(value) > 3 * abs(m0):
            return 3 * m0
        return value

    derivatives[0] = end(steps[0], steps[1], slopes[0], slopes[1])
    derivatives[-1] = end(steps[-1], steps[-2], slopes[-1], slopes[-2])
    return derivatives


def hand_height(widths, heights, width):
    x = [math.log(w) for w in widths]
    d = hand_derivatives(x, heights)
    i = max(k for k in range(len(x) - 1) if x[k] <= math.log(width))
    h = x[i + 1] - x[i]
    t = (math.log(width) - x[i]) / h
    return ((2 * t**3 - 3 * t**2 + 1) * heights[i] + (t**3 - 2 * t**2 + t) * h * d[i]
            + (-2 * t**3 + 3 * t**2) * heights[i + 1] + (t**3 - t**2) * h * d[i + 1])


def linear_in_width(widths, heights, width):
    i = max(k for k in range(len(widths) - 1) if widths[k] <= width)
    share = (width - widths[i]) / (widths[i + 1] - widths[i])
    return heights[i] + share * (heights[i + 1] - heights[i])


# Critical height between points

@pytest.mark.parametrize("width, expected", [
    (12e-12, 1.6189382058526),   # first interval
    (32e-12, 1.1104062298183),   # between points
    (160e-12, 0.8960992562516),  # last interval, whose end derivative the end rule sets to 0
])
def test_height_off_the_grid_is_the_hand_calculation(capsys, width, expected):
    assert hand_height(WIDTHS, HEIGHTS, width) == pytest.approx(expected, abs=1e-12)
    assert interpolate.height_at(WIDTHS, HEIGHTS, width) == pytest.approx(expected, abs=1e-12)
    # linear in width would be 17 to 26 mV off here
    assert abs(linear_in_width(WIDTHS, HEIGHTS, width) - expected) > 15e-3

    status, out, err = ask(capsys, *CURVE, "--width", f"{width * 1e12:g}")
    assert (status, err) == (0, "")
    assert answer_value(out, "mV") == pytest.approx(expected * 1e3, abs=0.05)
    assert "PCHIP in (ln width, height)" in out


def test_issue_example_from_the_committed_model(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    model = json.loads((ROOT / "models" / "tt" / "hdll" / "nand3_1.nrc.json").read_text())
    curve = next(c for c in model["curves"]
                 if c["pin"] == "A" and c["state"] == "high" and c["load_multiple"] == 1)
    expected = hand_height(curve["widths"], curve["heights"], 40e-12)

    status = cli.main(["query", "--form", "hdll", "--cell", "nand3_1", "--pin", "A", "--state", "high",
                       "--width", "40"])
    out = capsys.readouterr().out
    assert status == 0
    assert "sky130_fd_sc_hdll__nand3_1 pin A, side B=1,C=1, output high" in out
    assert "load 1x" in out
    assert answer_value(out, "mV") == pytest.approx(expected * 1e3, abs=0.05)
    assert f"critical height at 40.00 ps: {expected * 1e3:.1f} mV" in out


# Critical width between points

@pytest.mark.parametrize("height, interval", [(1.6, 0), (1.1, 2), (0.9, 4)])
def test_width_off_the_grid_inverts_the_same_curve(capsys, height, interval):
    width = query.width_at(WIDTHS, HEIGHTS, height)
    assert WIDTHS[interval] < width < WIDTHS[interval + 1]
    assert hand_height(WIDTHS, HEIGHTS, width) == pytest.approx(height, abs=1e-9)

    status, out, err = ask(capsys, *CURVE, "--height", f"{height * 1e3:g}")
    assert (status, err) == (0, "")
    assert answer_value(out, "ps") == pytest.approx(width * 1e12, abs=0.005)
    assert "inverse of the PCHIP" in out


def test_width_and_height_agree_on_every_committed_hdll_curve():
    for path in sorted((ROOT / "models" / "tt" / "hdll").glob("*.nrc.json")):
        for curve in json.loads(path.read_text())["curves"]:
            widths, heights = curve["widths"], curve["heights"]
            for left, right in zip(widths[:-1], widths[1:]):
                width = math.sqrt(left * right)
                height = interpolate.height_at(widths, heights, width)
                if heights[widths.index(left)] > heights[widths.index(right)]:
                    assert query.width_at(widths, heights, height) == pytest.approx(width, rel=1e-9, abs=0), path


def test_width_is_the_smallest_where_the_curve_comes_down():
    widths = [10e-12, 20e-12, 40e-12, 80e-12]
    assert query.width_at(widths, [1.8, 1.0, 1.2, 0.9], 1.1) < 20e-12
    assert 40e-12 < query.width_at(widths, [1.8, 1.3, 1.2, 0.9], 1.1) < 80e-12
    assert query.width_at(widths, [1.8, 1.3, 1.2, 0.9], 1.2) == 40e-12


# Ends of the curve

def test_width_just_below_delta_c_flips_nothing(capsys):
    status, out, _ = ask(capsys, *CURVE, "--width", "9.99")
    assert status == 0
    assert "critical height at 9.99 ps: none, no pulse up to VDD (1800.0 mV) flips the output" in out
    assert "below delta_c(VDD) = 10.00 ps" in out


def test_width_at_delta_c_is_the_first_point(capsys):
    status, out, _ = ask(capsys, *CURVE, "--width", "10")
    assert status == 0
    assert "critical height at 10.00 ps: 1790.0 mV" in out
    assert "a measured point of the curve (1 of 6)" in out


def test_width_at_the_last_point_is_its_height(capsys):
    status, out, _ = ask(capsys, *CURVE, "--width", "300")
    assert status == 0
    assert "critical height at 300.00 ps: 880.0 mV" in out


def test_width_just_past_the_last_point_gives_the_dc_bound(capsys):
    status, out, _ = ask(capsys, *CURVE, "--width", "300.01")
    assert status == 0
    assert "not in the model, which ends at 300.00 ps (880.0 mV)" in out
    assert "DC bound: Vmin = 850.0 mV" in out


@pytest.mark.parametrize("height, expected", [
    ("1800", "critical width at 1800.0 mV: 10.00 ps, delta_c(VDD)"),
    ("1790", "critical width at 1790.0 mV: 10.00 ps"),
    ("880", "critical width at 880.0 mV: 300.00 ps"),
    ("879.9", "beyond the last point of the curve, 300.00 ps (880.0 mV)"),
    ("850.1", "beyond the last point of the curve"),
    ("850", "none, no pulse of this height flips the output at any width, because it is at or below Vmin"),
    ("12", "at or below Vmin = 850.0 mV"),
])
def test_heights_at_the_ends(capsys, height, expected):
    status, out, err = ask(capsys, *CURVE, "--height", height)
    assert (status, err) == (0, "")
    assert expected in out


def test_height_just_below_the_first_point_is_just_past_delta_c(capsys):
    assert 10e-12 < query.width_at(WIDTHS, HEIGHTS, 1.7899) < 10.01e-12
    status, out, _ = ask(capsys, *CURVE, "--height", "1789.9")
    assert status == 0
    assert "inverse of the PCHIP in (ln width, height) between 10.00 ps (1790.0 mV) and 14.00 ps" in out


def test_height_just_above_vdd_is_refused(capsys):
    status, out, err = ask(capsys, *CURVE, "--height", "1800.001")
    assert (status, out) == (2, "")
    assert "is above VDD (1800.0 mV)" in err


@pytest.mark.parametrize("option, text", [
    ("--width", "0"), ("--width", "-3"), ("--width", "nan"), ("--width", "inf"), ("--width", "forty"),
    ("--height", "0"), ("--height", "-50"), ("--height", "1e400"), ("--height", ""),
])
def test_bad_point_is_refused(capsys, option, text):
    status, out, err = ask(capsys, *CURVE, option, text)
    assert (status, out) == (2, "")
    assert f"{option} " in err and ("positive number" in err or "not a number" in err)


# Figures of a curve

def test_figures_of_a_curve(capsys):
    status, out, _ = ask(capsys, *CURVE)
    assert status == 0
    lines = {line[:15].strip(): line[15:] for line in out.splitlines()[1:]}
    assert lines["Vmin"] == "850.0 mV"
    assert lines["noise margin"] == "780.0 mV"
    assert lines["delta_c(VDD)"] == "10.00 ps"
    assert lines["delta_max"] == "300.00 ps"
    assert lines["time constant"] == "30.00 ps"
    assert lines["points"] == "6, from 10.00 ps (1790.0 mV) to 300.00 ps (880.0 mV)"
    stored = json.loads(CASE_FILE.read_text())["curves"][1]["psi"]
    assert lines["psi"] == f"{stored * 1e12:.1f} V*ps, as stored in the model file"


def test_psi_is_computed_when_the_file_has_none(capsys):
    model = json.loads(CASE_FILE.read_text())
    curve = next(c for c in model["curves"] if c["pin"] == "B")
    assert curve["psi"] is None
    expected = psi.psi(curve["widths"], curve["heights"], 1.8, 300e-12)
    status, out, _ = ask(capsys, "--form", "hd", "--cell", "xor2_1", "--pin", "B", "--state", "high")
    assert status == 0
    assert f"psi            {expected * 1e12:.1f} V*ps, computed from the curve points" in out


# Choosing the curve

@pytest.mark.parametrize("state, first", [("high", "4x"), ("low", "1x")])
def test_default_load_is_the_smallest_in_either_order(capsys, state, first):
    multiples = [c["load_multiple"] for c in json.loads(CASE_FILE.read_text())["curves"]
                 if c["pin"] == "A" and c["side"] == {"B": 0} and c["state"] == state]
    assert f"{multiples[0]}x" == first and sorted(multiples) == [1, 4]
    status, out, _ = ask(capsys, *CURVE[:-1], state)
    assert status == 0
    assert "load 1x (2.000 fF)" in out


@pytest.mark.parametrize("load", ["4", "4x", "4X"])
def test_load_multiple_is_chosen(capsys, load):
    status, out, _ = ask(capsys, *CURVE, "--load", load, "--width", "300")
    assert status == 0
    assert "load 4x (8.000 fF)" in out and "critical height at 300.00 ps: 950.0 mV" in out


@pytest.mark.parametrize("side", ["B=0", " B=0 ", "B=0,"])
def test_side_vector_spellings(capsys, side):
    status, out, _ = ask(capsys, "--form", "hd", "--cell", "xor2_1", "--pin", "A", "--side", side, "--state", "high")
    assert status == 0 and "side B=0," in out


def test_empty_side_vector_of_an_inverter(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    for words in ([], ["--side", "none"], ["--side", ""]):
        status = cli.main(["query", "--form", "hd", "--cell", "inv_8", "--state", "low", *words])
        out = capsys.readouterr().out
        assert status == 0 and "pin A, side none, output low" in out


@pytest.mark.parametrize("words, message", [
    (["--form", "nokit", "--cell", "xor2_1"], "unknown form 'nokit' (known: hd, hd_cdl, hdll)"),
    (["--form", "hdll", "--cell", "xor2_1"], "no model folder"),
    (["--form", "hd", "--cell", "nand4_1"], "cells with a model file in"),
    (["--form", "hd", "--cell", "xor2_1"], "more than one pin, give one with --pin (choices: A, B)"),
    (["--form", "hd", "--cell", "xor2_1", "--pin", "C"], "unknown pin 'C' (choices: A, B)"),
    (["--form", "hd", "--cell", "xor2_1", "--pin", "A"],
     "more than one side vector for pin A, give one with --side (choices: B=0 | B=1)"),
    (["--form", "hd", "--cell", "xor2_1", "--pin", "A", "--side", "A=0"],
     "unknown side vector 'A=0' for pin A (choices: B=0 | B=1)"),
    (["--form", "hd", "--cell", "xor2_1", "--pin", "A", "--side", "B=2"], "garbled --side 'B=2'"),
    (["--form", "hd", "--cell", "xor2_1", "--pin", "A", "--side", "B"], "garbled --side 'B'"),
    (["--form", "hd", "--cell", "xor2_1", "--pin", "A", "--side", "B=0,B=1"], "garbled --side 'B=0,B=1'"),
    (["--form", "hd", "--cell", "xor2_1", "--pin", "A", "--side", "B=0"],
     "more than one output state for pin A, give one with --state (choices: high, low)"),
    (CURVE[:-1] + ["middle"], "unknown output state 'middle' for pin A (choices: high, low)"),
    (CURVE + ["--load", "2"], "unknown load multiple '2' for pin A (choices: 1x, 4x)"),
    (CURVE + ["--load", "big"], "garbled --load 'big'"),
])
def test_bad_choice_names_the_allowed_values(capsys, words, message):
    status, out, err = ask(capsys, *words)
    assert (status, out) == (2, "")
    assert err.startswith("error: ") and message in err


def test_failed_curve_gives_its_reason(capsys):
    status, out, err = ask(capsys, "--form", "hd", "--cell", "xor2_1", "--pin", "A", "--side", "B=1",
                           "--state", "low", "--width", "40")
    assert (status, out) == (1, "")
    assert "failed in the run (status 'failed'): state mismatch: output rests at 0.912 V, labelled low" in err


# Missing and garbled model files

def test_truncated_model_file(capsys):
    status, out, err = ask(capsys, *CURVE, models=CASES / "garbled")
    assert (status, out) == (2, "")
    assert "garbled model file" in err and "not JSON" in err


def edited_copy(tmp_path, edit):
    model = json.loads(CASE_FILE.read_text())
    model = edit(model) or model
    path = tmp_path / "tt" / "hd" / "xor2_1.nrc.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(model))
    return tmp_path


def drop_vmin(model):
    del model["curves"][1]["vmin"]


def shift_delta_c(model):
    model["curves"][1]["delta_c"] = 11e-12


def side_as_text(model):
    model["curves"][3]["side"] = "B=0"


def other_form(model):
    model["header"]["form"] = "hdll"


def no_curves(model):
    model["curves"] = {}


def twin_curve(model):
    model["curves"].append(model["curves"][1])


def height_above_vdd(model):
    model["curves"][1]["heights"][0] = 1.85


def vmin_as_text(model):
    model["curves"][1]["vmin"] = "0.85"


def direction_against_rest(model):
    model["curves"][1]["direction"] = "fall"


def rest_as_text(model):
    model["curves"][1]["rest"] = "0"


def bare_number(model):
    return 5


def no_header(model):
    del model["header"]


@pytest.mark.parametrize("edit, message", [
    (drop_vmin, "curve 1 has no vmin"),
    (shift_delta_c, "is not delta_c"),
    (side_as_text, "curve 3: side 'B=0' is not a map of pins to 0 or 1"),
    (other_form, "header names sky130_fd_sc_hd__xor2_1 of form hdll"),
    (no_curves, "no list of curves"),
    (twin_curve, "share one pin, side, state and load"),
    (height_above_vdd, "a height lies outside 0 to VDD"),
    (vmin_as_text, "vmin is '0.85', not a positive number"),
    (direction_against_rest, "direction 'fall' does not fit rest 0"),
    (rest_as_text, "rest '0' is neither 0 nor 1"),
    (bare_number, "garbled model file"),
    (no_header, "no header"),
])
def test_garbled_model_file(capsys, tmp_path, edit, message):
    status, out, err = ask(capsys, *CURVE, "--width", "40", models=edited_copy(tmp_path, edit))
    assert (status, out) == (2, "")
    assert "garbled model file" in err and message in err


def test_psi_that_cannot_be_computed(capsys, tmp_path):
    def short_curve(model):
        curve = model["curves"][1]
        curve["psi"] = None
        curve["widths"], curve["heights"] = curve["widths"][:-1], curve["heights"][:-1]

    status, out, err = ask(capsys, *CURVE, models=edited_copy(tmp_path, short_curve))
    assert (status, out) == (2, "")
    assert "holds no psi for this curve, and none can be computed" in err and "short of the limit" in err


def test_unedited_copy_passes(capsys, tmp_path):
    status, _, err = ask(capsys, *CURVE, "--width", "40", models=edited_copy(tmp_path, lambda model: None))
    assert (status, err) == (0, "")


# The model file document

def keys(value):
    """Every field name in a model file; the keys of side and models are pin names and paths."""
    found = set()
    if isinstance(value, dict):
        for key, inner in value.items():
            found.add(key)
            if key not in ("side", "models"):
                found |= keys(inner)
    elif isinstance(value, list):
        for inner in value:
            found |= keys(inner)
    return found


def test_document_names_every_field_of_a_committed_model_file():
    text = DOC.read_text()
    named = set(re.findall(r"``([a-z_0-9]+)``", text))
    for path in sorted((ROOT / "models" / "tt").glob("*/*.nrc.json")):
        model = json.loads(path.read_text())
        missing = keys(model) - named
        assert not missing, f"{DOC.name} does not name {sorted(missing)} of {path}"
