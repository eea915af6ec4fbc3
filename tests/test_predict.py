"""Prediction of shifted curves: the C_d fit, the width factor, ψ by equation 11, and surge predict."""

import json
import math
import re
import statistics

import numpy as np
import pytest

from surge import capacitance, cli, interpolate, kit, nrc, predict, run
from surge import psi as psi_module

VDD = 1.8
FF = 1e-15
PS = 1e-12

# pytest.approx passes anything within 1e-12 by default, so every comparison of
# farads, seconds or V*s here sets abs=0

# a base curve whose widths and heights all differ, falling heights
BASE_WIDTHS = [w * PS for w in (20, 24, 30, 40, 60, 100, 160, 300)]
BASE_HEIGHTS = [1.79, 1.5, 1.3, 1.1, 0.95, 0.85, 0.8, 0.78]


def ratio_of(c_d, base_load, calibration_load):
    """Δ'/Δ of equations 9 and 10 with W fixed."""
    return (calibration_load + c_d) / (base_load + c_d)


def calibration_of(c_d, base_load, calibration_load):
    """The calibration curve that a known C_d (one value, or one per point) makes of the base curve."""
    values = c_d if isinstance(c_d, list) else [c_d] * len(BASE_WIDTHS)
    scaled = [ratio_of(value, base_load, calibration_load) * width for value, width in zip(values, BASE_WIDTHS)]
    return scaled, list(BASE_HEIGHTS)


BASE = (BASE_WIDTHS, BASE_HEIGHTS)
RISING = [(1.0 + 0.2 * index) * FF for index in range(len(BASE_WIDTHS))]
FALLING = RISING[::-1]

# (base load, calibration load): the load study's 3x above its 1x, the drive study's 5 fF below its 10 fF
LOADS = [pytest.param(2 * FF, 6 * FF, id="above"), pytest.param(10 * FF, 5 * FF, id="below")]


# C_d fit on synthetic curves

@pytest.mark.parametrize("base_load, calibration_load", LOADS)
@pytest.mark.parametrize("c_d", [1.5 * FF, RISING, FALLING], ids=["constant", "rising", "falling"])
def test_fit_returns_the_c_d_that_made_the_calibration_curve(base_load, calibration_load, c_d):
    calibration = calibration_of(c_d, base_load, calibration_load)
    values, fitted = predict.fit_c_d(BASE, calibration, base_load, calibration_load)
    expected = c_d if isinstance(c_d, list) else [c_d] * len(BASE_WIDTHS)
    assert fitted == len(BASE_WIDTHS)
    assert values == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
def test_the_first_points_pair_up_whatever_their_heights(base_load, calibration_load):
    # the calibration's Δc(VDD) bisection ended 20 mV lower than the base's
    widths, heights = calibration_of(1.5 * FF, base_load, calibration_load)
    heights[0] -= 0.02
    values, _ = predict.fit_c_d(BASE, (widths, heights), base_load, calibration_load)
    assert values[0] == pytest.approx(1.5 * FF, rel=1e-9, abs=0)


def rho_limits(base_load, calibration_load):
    return sorted((1.0, calibration_load / base_load))


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
@pytest.mark.parametrize("end", [0, 1])
def test_a_width_ratio_just_inside_the_allowed_range_fits(base_load, calibration_load, end):
    limit = rho_limits(base_load, calibration_load)[end]
    rho = limit * (1 + 1e-6) if end == 0 else limit * (1 - 1e-6)
    calibration = ([rho * width for width in BASE_WIDTHS], BASE_HEIGHTS)
    values, _ = predict.fit_c_d(BASE, calibration, base_load, calibration_load)
    assert all(value > 0 for value in values)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
@pytest.mark.parametrize("end", [0, 1])
def test_a_width_ratio_just_outside_the_allowed_range_fails(base_load, calibration_load, end):
    limit = rho_limits(base_load, calibration_load)[end]
    rho = limit * (1 - 1e-6) if end == 0 else limit * (1 + 1e-6)
    calibration = ([rho * width for width in BASE_WIDTHS], BASE_HEIGHTS)
    with pytest.raises(predict.FitError, match="so no C_d >= 0 fits"):
        predict.fit_c_d(BASE, calibration, base_load, calibration_load)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
def test_a_calibration_curve_as_wide_as_the_base_fails(base_load, calibration_load):
    with pytest.raises(predict.FitError, match="is 1.0000 times as wide"):
        predict.fit_c_d(BASE, BASE, base_load, calibration_load)


@pytest.mark.parametrize("base_load, calibration_load, factor", [
    pytest.param(2 * FF, 6 * FF, 1.003, id="above"),  # 3.009 times as wide, past the C_d = 0 end
    pytest.param(10 * FF, 5 * FF, 0.998, id="below"),  # 0.499 times as wide, past the C_d = 0 end
])
def test_a_ratio_out_of_range_at_a_lower_height_fails(base_load, calibration_load, factor):
    widths, heights = calibration_of(1.5 * FF, base_load, calibration_load)
    widths[3] = factor * calibration_load / base_load * BASE_WIDTHS[3]
    with pytest.raises(predict.FitError, match="^at 1.1000 V the calibration curve is"):
        predict.fit_c_d(BASE, (widths, heights), base_load, calibration_load)


@pytest.mark.parametrize("base_load, calibration_load", [(2 * FF, 2 * FF), (0.0, 6 * FF), (2 * FF, -6 * FF)])
def test_loads_that_calibrate_nothing_fail(base_load, calibration_load):
    with pytest.raises(predict.FitError, match="do not calibrate anything"):
        predict.fit_c_d(BASE, BASE, base_load, calibration_load)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
def test_a_calibration_curve_that_reaches_three_heights_fits(base_load, calibration_load):
    widths, heights = calibration_of(RISING, base_load, calibration_load)
    values, fitted = predict.fit_c_d(BASE, (widths[:3], heights[:3]), base_load, calibration_load)
    assert fitted == 3
    assert values == pytest.approx(RISING[:3] + [RISING[2]] * 5, rel=1e-9, abs=0)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
def test_a_calibration_curve_that_reaches_two_heights_fails(base_load, calibration_load):
    # it ends 1 µV above the third base height
    widths, heights = calibration_of(RISING, base_load, calibration_load)
    heights = heights[:3]
    heights[2] += 1e-6
    with pytest.raises(predict.FitError, match="reaches 2 heights of the base curve, fewer than 3"):
        predict.fit_c_d(BASE, (widths[:3], heights), base_load, calibration_load)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
@pytest.mark.parametrize("c_d", [RISING, FALLING], ids=["rising", "falling"])
def test_heights_below_the_calibration_take_the_nearest_fitted_c_d(base_load, calibration_load, c_d):
    widths, heights = calibration_of(c_d, base_load, calibration_load)
    values, fitted = predict.fit_c_d(BASE, (widths[:5], heights[:5]), base_load, calibration_load)
    assert fitted == 5
    assert values == pytest.approx(c_d[:5] + [c_d[4]] * 3, rel=1e-9, abs=0)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
@pytest.mark.parametrize("c_d", [RISING, FALLING], ids=["rising", "falling"])
def test_heights_above_the_calibration_take_the_nearest_fitted_c_d(base_load, calibration_load, c_d):
    # The calibration starts at 1.2 V, so base heights 1.5 V and 1.3 V are not
    # reached. 1.5 V lies nearer the first point and 1.3 V nearer the fourth.
    widths, heights = calibration_of(c_d, base_load, calibration_load)
    calibration = ([widths[0]] + widths[3:], [1.2] + heights[3:])
    values, fitted = predict.fit_c_d(BASE, calibration, base_load, calibration_load)
    assert fitted == 6
    assert values == pytest.approx([c_d[0], c_d[0], c_d[3]] + c_d[3:], rel=1e-9, abs=0)


# width factor β2

@pytest.mark.parametrize("target, c_d, expected", [
    (4 * FF, 1 * FF, 5 / 3),  # (4 + 1) / (2 + 1)
    (8 * FF, 1 * FF, 3.0),  # (8 + 1) / (2 + 1)
    (4 * FF, 0.0, 2.0),
    (8 * FF, 0.0, 4.0),
])
def test_width_factor_of_the_load_study(target, c_d, expected):
    assert predict.width_factor(2 * FF, target, c_d) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("c_d, expected", [
    (1 * FF, 18 / 88),  # (10 + 8) / (8 (10 + 1))
    (2.5 * FF, 30 / 100),  # (10 + 20) / (8 (10 + 2.5))
    (0.0, 1 / 8),
])
def test_width_factor_of_the_drive_study(c_d, expected):
    assert predict.width_factor(10 * FF, 10 * FF, c_d, 8) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("base, target, ratio", [(2 * FF, 8 * FF, 1), (10 * FF, 10 * FF, 8), (10 * FF, 72 * FF, 8)])
def test_width_factor_tends_to_1_for_a_large_c_d(base, target, ratio):
    assert predict.width_factor(base, target, 1e-6, ratio) == pytest.approx(1.0, rel=1e-6)


# ψ by equation 11

# ψ_base up to a knot, by hand (V·ps), VDD 1.8 V:
#   10 to 20 ps: (0.0 + 0.6) / 2 · 10 =  3
#   20 to 40 ps: (0.6 + 0.9) / 2 · 20 = 15
#   40 to 80 ps: (0.9 + 1.0) / 2 · 40 = 38
PSI_WIDTHS = [10 * PS, 20 * PS, 40 * PS, 80 * PS]
PSI_HEIGHTS = [1.8, 1.2, 0.9, 0.8]
PSI_VMIN = 0.75


@pytest.mark.parametrize("beta2, delta_max, expected", [
    (2.0, 80 * PS, 2.0 * (3 + 15)),  # limit 40 ps
    (0.5, 20 * PS, 0.5 * (3 + 15)),  # limit 40 ps
    (0.5, 40 * PS, 0.5 * (3 + 15 + 38)),  # limit 80 ps, the base curve's last width
])
def test_carried_psi_by_hand(beta2, delta_max, expected):
    value = predict.carried_psi(PSI_WIDTHS, PSI_HEIGHTS, VDD, delta_max, 1.0, beta2)
    assert value == pytest.approx(expected * PS, rel=1e-9, abs=0)


def test_a_base_curve_that_ends_short_of_the_carried_limit_fails():
    with pytest.raises(predict.PredictError, match="short of delta_max/beta2 = 80.00 ps"):
        predict.carried_psi(PSI_WIDTHS, PSI_HEIGHTS, VDD, 40 * PS * (1 + 1e-9), 1.0, 0.5)


@pytest.mark.parametrize("delta_max", [20 * PS, 19 * PS])
def test_a_carried_limit_at_or_before_the_first_width_gives_0(delta_max):
    assert predict.carried_psi(PSI_WIDTHS, PSI_HEIGHTS, VDD, delta_max, 1.0, 2.0) == 0.0


def test_a_carried_limit_just_past_the_first_width_gives_a_small_psi():
    value = predict.carried_psi(PSI_WIDTHS, PSI_HEIGHTS, VDD, 20 * PS * (1 + 1e-6), 1.0, 2.0)
    assert 0 < value < 1e-3 * 3 * PS


@pytest.mark.parametrize("beta2, delta_max", [(2.0, 80 * PS), (0.5, 20 * PS), (1.37, 61 * PS)])
def test_scaled_psi_with_equal_factors_is_carried_psi(beta2, delta_max):
    carried = predict.carried_psi(PSI_WIDTHS, PSI_HEIGHTS, VDD, delta_max, 1.0, beta2)
    assert predict.scaled_psi(PSI_WIDTHS, PSI_HEIGHTS, [beta2] * 4, VDD, delta_max) == carried

    # factors that differ in the last digit take the trapezoid route
    nearly = [beta2 * (1 + k * 1e-15) for k in range(4)]
    value = predict.scaled_psi(PSI_WIDTHS, PSI_HEIGHTS, nearly, VDD, delta_max)
    assert value == pytest.approx(carried, rel=1e-9, abs=0)


def test_scaled_psi_with_factors_a_point_by_hand():
    # predicted widths 20, 40, 60, 120 ps; up to 60 ps: (0 + 0.6) / 2 · 20 + (0.6 + 0.9) / 2 · 20 = 21 V·ps
    value = predict.scaled_psi(PSI_WIDTHS, PSI_HEIGHTS, [2.0, 2.0, 1.5, 1.5], VDD, 60 * PS)
    assert value == pytest.approx(21 * PS, rel=1e-9, abs=0)


def test_scaled_psi_of_a_curve_that_ends_short_fails():
    with pytest.raises(predict.PredictError, match="ends at 120.00 ps, short of delta_max 120.00 ps"):
        predict.scaled_psi(PSI_WIDTHS, PSI_HEIGHTS, [2.0, 2.0, 1.5, 1.5], VDD, 120 * PS * (1 + 1e-9))


def test_scaled_psi_of_a_curve_that_starts_beyond_the_limit_is_0():
    assert predict.scaled_psi(PSI_WIDTHS, PSI_HEIGHTS, [2.0, 2.0, 1.5, 1.5], VDD, 20 * PS) == 0.0


def test_closed_form_by_hand():
    # β ψ_base(80 ps) + (1 − β)(VDD − Vmin) Δmax = 2 · 56 + (1 − 2) · 1.05 · 80 = 28 V·ps
    value = predict.closed_form_psi(PSI_WIDTHS, PSI_HEIGHTS, PSI_VMIN, VDD, 80 * PS, 1.0, 2.0)
    assert value == pytest.approx(28 * PS, rel=1e-9, abs=0)


# predicted curves

def record(widths, heights, vmin=PSI_VMIN, load=2 * FF, multiple=1, status="ok"):
    return {"status": status, "reason": "", "load": load, "load_multiple": multiple, "vmin": vmin,
            "delta_c": widths[0], "widths": list(widths), "heights": list(heights), "psi": 1e-12}


def test_predicted_curve_scales_the_widths_and_keeps_the_heights():
    base = record(PSI_WIDTHS, PSI_HEIGHTS)
    curve = predict.predicted_curve(base, (PSI_WIDTHS, PSI_HEIGHTS), [1.0, 1.0, 4.0, 4.0], VDD, 80 * PS)
    assert curve["widths"] == pytest.approx([10 * PS, 20 * PS, 160 * PS, 320 * PS], rel=1e-12, abs=0)
    assert curve["heights"] == PSI_HEIGHTS
    assert curve["delta_c"] == curve["widths"][0]
    assert curve["beta1"] == 1.0 and curve["vmin"] == PSI_VMIN
    assert curve["beta2"] == [1.0, 1.0, 4.0, 4.0]

    # geometric mean 2, so the closed form is the 28 V·ps above
    assert curve["beta2_mean"] == pytest.approx(2.0, rel=1e-12)
    assert curve["psi_closed_form"] == pytest.approx(28 * PS, rel=1e-9, abs=0)

    # the predicted curve up to 80 ps: 3 + (0.6 + y) / 2 · 60, with y = 1.8 − H(80 ps)
    height = interpolate.height_at(curve["widths"], PSI_HEIGHTS, 80 * PS)
    expected = 3 * PS + (0.6 + VDD - height) / 2 * 60 * PS
    assert curve["psi"] == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("factors, message", [
    ([1.0, 1.0, 0.3, 1.0], "fold the predicted curve"),
    ([1.0, 1.0, 0.5, 1.0], "fold the predicted curve"),  # 20 ps twice
    ([1.0, 1.0, 1.0], "one positive width factor for every base point"),
    ([1.0, 1.0, 0.0, 1.0], "one positive width factor for every base point"),
    ([1.0, math.nan, 1.0, 1.0], "one positive width factor for every base point"),
])
def test_factors_that_cannot_map_the_curve_fail(factors, message):
    base = record(PSI_WIDTHS, PSI_HEIGHTS)
    with pytest.raises(predict.PredictError, match=message):
        predict.predicted_curve(base, (PSI_WIDTHS, PSI_HEIGHTS), factors, VDD, 80 * PS)


def test_a_good_record_passes_the_curve_check():
    widths, heights = predict.checked_curve(record(PSI_WIDTHS, PSI_HEIGHTS), "hd nand3_1 base curve")
    assert (widths, heights) == (PSI_WIDTHS, PSI_HEIGHTS)


@pytest.mark.parametrize("change, message", [
    ({"status": "failed", "reason": "state mismatch"}, "the curve failed \\(state mismatch\\)"),
    ({"status": "failed", "reason": ""}, "the curve failed \\(no reason given\\)"),
    ({"widths": None}, "at least two widths"),
    ({"widths": [10 * PS]}, "at least two widths"),
    ({"heights": [1.8, 1.2, 0.9]}, "at least two widths with one height each"),
    ({"heights": [1.8, math.nan, 0.9, 0.8]}, "not a number"),
    ({"widths": [10 * PS, 20 * PS, 20 * PS, 80 * PS]}, "positive and rising"),
    ({"widths": [10 * PS, 40 * PS, 20 * PS, 80 * PS]}, "positive and rising"),
    ({"vmin": None}, "vmin is None"),
    ({"vmin": math.nan}, "vmin is nan"),
    ({"vmin": True}, "vmin is True"),
    ({"delta_c": 0.0}, "delta_c is 0.0"),
])
def test_a_garbled_curve_fails_naming_it(change, message):
    with pytest.raises(predict.PredictError, match=f"^hd nand3_1 base curve B_A1C1_high_x1: .*{message}"):
        predict.checked_curve({**record(PSI_WIDTHS, PSI_HEIGHTS), **change}, "hd nand3_1 base curve B_A1C1_high_x1")


@pytest.mark.parametrize("missing", ["widths", "vmin"])
def test_a_curve_without_a_field_fails_naming_it(missing):
    data = record(PSI_WIDTHS, PSI_HEIGHTS)
    del data[missing]
    with pytest.raises(predict.PredictError, match="^hd inv_1 calibration curve: "):
        predict.checked_curve(data, "hd inv_1 calibration curve")


def test_no_record_at_all_fails():
    with pytest.raises(predict.PredictError, match="^hd inv_1 base curve: no curve record$"):
        predict.checked_curve(None, "hd inv_1 base curve")


# the load and drive studies from synthetic records

@pytest.fixture(scope="module")
def kit_study():
    # deck contexts only, so no cache, pool or ngspice
    study = run.Study.__new__(run.Study)
    study.models = kit.model_section(run.CORNER)
    return study


def curve_spec(library, cell, pin, state, load):
    specs = run.curve_specs(library, cell, {name: load for name in "ABC"}, multiples=(1,))
    return next(spec for spec in specs if spec.pin == pin and spec.state == state)


def test_load_predictions_of_nand3_pin_b(kit_study):
    spec = curve_spec("sky130_fd_sc_hd", "nand3_1", "B", "high", 2 * FF)
    base = predict.CurveJob("hd", "nand3_1", spec)
    calibration = predict.CurveJob("hd", "nand3_1", nrc.CurveSpec(
        pin="B", side=dict(spec.side), state="high", rest=0, load_multiple=3, load=6 * FF))
    widths, heights = calibration_of(1.5 * FF, 2 * FF, 6 * FF)
    records = {base.key: record(BASE_WIDTHS, BASE_HEIGHTS),
               calibration.key: record(widths, heights, load=6 * FF, multiple=3)}
    charges = {("hd", "nand3_1", spec.label): 1.17 * FF}
    curves = predict.load_predictions(kit_study, "hd", "nand3_1", base, calibration, records, charges, 300 * PS)

    # (4 + 1.5) / (2 + 1.5) and (8 + 1.5) / (2 + 1.5)
    assert [curve["load_multiple"] for curve in curves] == [2, 4]
    assert [curve["load"] for curve in curves] == pytest.approx([4 * FF, 8 * FF], rel=1e-12, abs=0)
    for curve, factor in zip(curves, (11 / 7, 19 / 7)):
        assert curve["beta2"] == pytest.approx([factor] * 8, rel=1e-9)
        assert curve["widths"] == pytest.approx([factor * width for width in BASE_WIDTHS], rel=1e-9, abs=0)
        assert curve["c_d"] == pytest.approx([1.5 * FF] * 8, rel=1e-9, abs=0)
        assert curve["c_d_fitted"] == 8
        assert curve["c_d_charge"] == 1.17 * FF
        assert curve["w_base"] == curve["w"] == pytest.approx(0.65e-6, rel=1e-12, abs=0)
        assert (curve["pin"], curve["side"], curve["state"], curve["direction"]) == (
            "B", {"A": 1, "C": 1}, "high", "rise")
        assert curve["base"]["cell"] == "sky130_fd_sc_hd__nand3_1"
        assert set(predict.CURVE_FIELDS) <= set(curve)


def test_drive_predictions_of_inv_8(kit_study):
    spec = curve_spec("sky130_fd_sc_hd", "inv_1", "A", "high", 2 * FF)
    base = predict.CurveJob("hd", "inv_1", predict.fixed_spec(spec, predict.DRIVE_LOAD), 1e-9)
    calibration = predict.CurveJob("hd", "inv_1", predict.fixed_spec(spec, predict.DRIVE_CALIBRATION_LOAD))
    widths, heights = calibration_of(1 * FF, 10 * FF, 5 * FF)
    records = {base.key: record(BASE_WIDTHS, BASE_HEIGHTS, load=10 * FF, multiple=0),
               calibration.key: record(widths, heights, load=5 * FF, multiple=0)}
    capacitances = {("hd", "inv_8"): {"A": 18 * FF}}
    curves = predict.drive_predictions(kit_study, "hd", "inv_8", base, calibration, records, {}, capacitances,
                                       40 * PS)

    # r = 8: (10 + 8) / (8 (10 + 1)), (18 + 8) / 88 and (72 + 8) / 88
    assert [curve["load_multiple"] for curve in curves] == [None, 1, 4]
    assert [curve["load"] for curve in curves] == pytest.approx([10 * FF, 18 * FF, 72 * FF], rel=1e-12, abs=0)
    for curve, factor in zip(curves, (18 / 88, 26 / 88, 80 / 88)):
        assert curve["beta2"] == pytest.approx([factor] * 8, rel=1e-9)
        assert curve["c_d"] == pytest.approx([1 * FF] * 8, rel=1e-9, abs=0)
        assert curve["w_base"] == pytest.approx(0.65e-6, rel=1e-12, abs=0)
        assert curve["w"] == pytest.approx(8 * 0.65e-6, rel=1e-12, abs=0)
        assert curve["base"]["cell"] == curve["calibration"]["cell"] == "sky130_fd_sc_hd__inv_1"
        assert curve["base"]["load_multiple"] is None and curve["c_d_charge"] is None


def test_a_failed_calibration_curve_fails_the_study_naming_it(kit_study):
    spec = curve_spec("sky130_fd_sc_hd", "inv_1", "A", "high", 2 * FF)
    base = predict.CurveJob("hd", "inv_1", predict.fixed_spec(spec, predict.DRIVE_LOAD), 1e-9)
    calibration = predict.CurveJob("hd", "inv_1", predict.fixed_spec(spec, predict.DRIVE_CALIBRATION_LOAD))
    records = {base.key: record(BASE_WIDTHS, BASE_HEIGHTS, load=10 * FF, multiple=0),
               calibration.key: record(BASE_WIDTHS, BASE_HEIGHTS, status="failed")}
    records[calibration.key]["reason"] = "does not sensitise"
    with pytest.raises(predict.PredictError, match="^hd inv_1 calibration curve A_none_high_x0 at 5 fF: "
                                                   "the curve failed \\(does not sensitise\\)$"):
        predict.drive_predictions(kit_study, "hd", "inv_2", base, calibration, records, {},
                                  {("hd", "inv_2"): {"A": 4 * FF}}, 40 * PS)


# the inverse interpolation

INVERSE_WIDTHS = [w * PS for w in (10, 13, 19, 30, 52)]
INVERSE_HEIGHTS = [1.75, 1.31, 1.02, 0.88, 0.81]
INVERSE = (INVERSE_WIDTHS, INVERSE_HEIGHTS)


@pytest.mark.parametrize("height, left", [
    (1.02 + 1e-3, 1),  # just above a knot
    (1.02 - 1e-3, 2),  # just below it
    (1.5, 0),
    (0.845, 3),  # the last interval
])
def test_width_at_a_height_off_the_grid(height, left):
    width = predict.width_at_height(INVERSE, height)
    assert INVERSE_WIDTHS[left] < width < INVERSE_WIDTHS[left + 1]
    assert interpolate.height_at(INVERSE_WIDTHS, INVERSE_HEIGHTS, width) == pytest.approx(height, abs=1e-9)


@pytest.mark.parametrize("index", range(len(INVERSE_WIDTHS)))
def test_width_at_a_knot_height_is_the_knot(index):
    width = predict.width_at_height(INVERSE, INVERSE_HEIGHTS[index])
    assert width == pytest.approx(INVERSE_WIDTHS[index], rel=1e-9, abs=0)


@pytest.mark.parametrize("height", [1.75 + 1e-9, 0.81 - 1e-9, 1.8, 0.5])
def test_width_outside_the_range_is_none(height):
    assert predict.width_at_height(INVERSE, height) is None


# Widths whose math.log differs from numpy's log by an ulp on this machine's
# numpy, one below at the first width and one above at the last. Every knot must
# still give its own width, on any machine.
ULP_CURVES = [
    ([6.725260046986599e-10, 1e-9, 2e-9], [1.7, 1.0, 0.9]),
    ([1e-10, 2e-10, 4.87752526419018e-10], [1.7, 1.0, 0.8]),
]


@pytest.mark.parametrize("widths, heights", ULP_CURVES)
def test_width_at_the_knots_of_a_curve_whose_logs_differ_by_an_ulp(widths, heights):
    for width, height in zip(widths, heights):
        assert predict.width_at_height((widths, heights), height) == pytest.approx(width, rel=1e-9, abs=0)
    assert widths[0] < predict.width_at_height((widths, heights), 1.3) < widths[1]


def test_width_at_the_last_height_when_the_cubic_misses_it_by_an_ulp():
    # this curve's interpolant gives 0.78 + 1e-16 at its last width
    widths, heights = calibration_of(RISING, 10 * FF, 5 * FF)
    assert predict.width_at_height((widths, heights), heights[-1]) == widths[-1]


LAST_OUTSIDE = math.log(ULP_CURVES[1][0][-1]) > float(np.log(np.asarray(ULP_CURVES[1][0]))[-1])


def test_psi_up_to_the_last_width_of_a_curve():
    # math.log of the last width can lie an ulp past numpy's log of the last knot (LAST_OUTSIDE)
    # (0.1 + 0.8) / 2 · 100 ps + (0.8 + 1.0) / 2 · 287.752526419018 ps = 303.9772737771162 V·ps
    widths, heights = ULP_CURVES[1]
    value = psi_module.psi(widths, heights, VDD, widths[-1])
    assert value == pytest.approx(303.9772737771162 * PS, rel=1e-9, abs=0)


# pulling networks of the kit's own netlists

@pytest.mark.parametrize("form, cell, state, expected", [
    ("hd", "inv_1", "high", 0.65),
    ("hd", "inv_1", "low", 1.0),
    ("hd", "inv_8", "high", 8 * 0.65),
    ("hd", "inv_8", "low", 8 * 1.0),
    ("hdll", "inv_1", "high", 0.65),
    ("hdll", "inv_8", "high", 8 * 0.65),
    ("hdll", "inv_8", "low", 8 * 1.0),
    # output high: only the nfet at the top of the stack touches Y
    ("hd", "nand3_1", "high", 0.65),
    ("hd", "nand3_1", "low", 3 * 1.0),
    ("hdll", "nand3_1", "high", 0.65),
    ("hdll", "nand3_1", "low", 3 * 1.0),
])
def test_network_width_of_kit_netlists(form, cell, state, expected):
    assert predict.network_width(kit.cell_netlist(form, cell), "Y", state) == pytest.approx(expected, rel=1e-12)


def test_the_hdll_inv_8_is_one_device_with_m_8():
    netlist = kit.cell_netlist("hdll", "inv_8")
    assert sum(line.startswith("X") for line in netlist.splitlines()) == 2
    assert " m=8 " in netlist


NETLIST = """.subckt cell A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 {nfet}
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


@pytest.mark.parametrize("nfet, expected", [
    ("w=650000u l=150000u", 0.65),
    ("m=2 w=0.65 l=0.15 mult=3", 6 * 0.65),
    ("W=0.42 L=0.15", 0.42),
])
def test_network_width_reads_w_m_and_mult(nfet, expected):
    assert predict.network_width(NETLIST.format(nfet=nfet), "Y", "high") == pytest.approx(expected, rel=1e-12)


def test_a_device_line_without_w_fails():
    with pytest.raises(predict.PredictError, match="device line without w: X0 Y A VGND VNB"):
        predict.network_width(NETLIST.format(nfet="l=150000u"), "Y", "high")


def test_a_width_that_is_no_number_fails():
    with pytest.raises(predict.PredictError, match="'0.65x' is not a SPICE number"):
        predict.network_width(NETLIST.format(nfet="w=0.65x l=0.15"), "Y", "high")


def test_an_output_that_no_device_pulls_fails():
    with pytest.raises(predict.PredictError, match="no nfet touches the output Z"):
        predict.network_width(NETLIST.format(nfet="w=0.65"), "Z", "high")


# the fitted C_d against the step response, with ngspice

# Both curves run to 300 ps, about the study's Δmax; the fit needs only that
# they overlap.
CURVE_END = 300e-12

# A factor of 2 anywhere in the fit or in the step response lies far outside
# 25 %. Measured: top point 2.84 fF, median 2.73 fF, step response 2.65 fF.
C_D_AGREEMENT = 0.25


def test_fitted_c_d_agrees_with_the_step_response(tmp_path):
    study = run.Study(tmp_path / "build", 1)
    context = study.deck_context("hd", "nand3_1")
    library = kit.form_info("hd").library
    pins = capacitance.measure(tmp_path / "pins", context, VDD, run.pin_levels(library, "nand3_1", context["inputs"]))
    loads = {pin: data["capacitance"] for pin, data in pins.items()}
    spec = next(spec for spec in run.curve_specs(library, "nand3_1", loads, multiples=(1,))
                if spec.pin == "B" and spec.state == "high")
    assert spec.side == {"A": 1, "C": 1}

    curves = []
    for multiple in (1, 3):
        target = nrc.CurveSpec(pin="B", side=dict(spec.side), state="high", rest=spec.rest,
                               load_multiple=multiple, load=multiple * spec.load)
        bench = nrc.CellBench(tmp_path / f"x{multiple}", context, VDD, nrc.ETA)
        try:
            curve = bench.curve(target, CURVE_END)
        finally:
            bench.close()
        assert curve.status == "ok", curve.reason
        curves.append((curve.widths, curve.heights))
    values, fitted = predict.fit_c_d(curves[0], curves[1], spec.load, 3 * spec.load)
    step = capacitance.step_response_c_d(tmp_path / "step", context, spec)
    print(f"hd nand3_1 B output high at {spec.load * 1e15:.3f} fF: fitted C_d at {fitted} heights, "
          f"{min(values) * 1e15:.3f} to {max(values) * 1e15:.3f} fF, top point {values[0] * 1e15:.3f} fF, "
          f"median {statistics.median(values) * 1e15:.3f} fF; step response {step * 1e15:.3f} fF")

    # The top point is compared because both it and the step response drive the
    # pin with a full VDD swing. Lower heights fit C_d under a weaker gate
    # drive, and the unreached tail repeats the last fitted value.
    assert values[0] == pytest.approx(step, rel=C_D_AGREEMENT, abs=0)


# surge predict on the command line

@pytest.fixture
def no_predict(monkeypatch):
    monkeypatch.setattr(predict, "predict", lambda *args: pytest.fail("the prediction started"))


def test_predict_help_lists_the_studies_forms_and_cells(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["predict", "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "studies, from load, drive (default: all of them)" in text
    assert "netlist forms, from hd, hdll (default: all of them)" in text
    cells = ", ".join(dict.fromkeys(cell for names in kit.PREDICT_STUDIES.values() for cell in names))
    assert f"cells, from {cells} (default: all 9 target cells)" in text


@pytest.mark.parametrize("arguments, error", [
    (["--studies", "nokit"], "unknown study: nokit (known: load, drive)"),
    (["--cells", "nand9_1"], "unknown cell: nand9_1"),
    (["--studies", "drive", "--cells", "nand3_1"], "no study of drive has a target among nand3_1"),
    (["--sample", "signoff/sample.toml", "--cells", "inv_8"],
     "--sample names the forms, studies and cells, so it takes no --forms, --cells or --studies"),
    (["--sample", "signoff/sample.toml", "--studies", "load"],
     "--sample names the forms, studies and cells, so it takes no --forms, --cells or --studies"),
    (["--forms", "hd_cdl"], "unknown form: hd_cdl (known: hd, hdll)"),
    (["--forms", "nokit"], "unknown form: nokit (known: hd, hdll)"),
])
def test_a_bad_predict_selection_exits_2_with_one_line(tmp_path, capsys, no_predict, arguments, error):
    build = tmp_path / "build"
    status = cli.main(["predict", *arguments, "--build", str(build)])
    err = capsys.readouterr().err
    assert status == 2
    assert err.startswith("error: ") and err.count("\n") == 1
    assert error in err
    assert not build.exists()


def test_a_good_selection_reaches_the_prediction(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(predict, "predict", lambda *args: calls.append(args) or 0)
    build = str(tmp_path / "build")
    assert cli.main(["predict", "--forms", "hdll", "--cells", "inv_8,nand3_1", "--build", build, "--jobs", "2"]) == 0
    assert calls == [(["hdll"], {"load": ("inv_8", "nand3_1"), "drive": ("inv_8",)}, build, None, 2)]


# reading a prediction file

def predicted_entry():
    curve = {key: None for key in predict.CURVE_FIELDS}
    curve.update(pin="A", side={}, state="high", rest=0, direction="rise", load=4 * FF, load_multiple=2,
                 widths=[20 * PS, 40 * PS, 80 * PS], heights=[1.79, 1.1, 0.8])
    return curve


def prediction(studies=("load", "drive")):
    return {
        "header": {"format": predict.FORMAT, "form": "hd", "cell": "sky130_fd_sc_hd__inv_8", "studies": list(studies)},
        "studies": {name: {"equations": predict.EQUATIONS.get(name), "calibration": predict.CALIBRATION.get(name),
                           "curves": [predicted_entry()]} for name in studies},
    }


def write(tmp_path, data):
    path = tmp_path / "inv_8.predict.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_a_good_prediction_file_loads(tmp_path):
    data = predict.load(write(tmp_path, prediction()))
    assert list(data["studies"]) == ["load", "drive"]
    assert data["studies"]["drive"]["curves"][0]["widths"] == [20 * PS, 40 * PS, 80 * PS]


def garbled(change):
    data = prediction()
    change(data)
    return data


@pytest.mark.parametrize("data, message", [
    ("{", "not JSON"),
    ("[]", "no header"),
    (garbled(lambda data: data["header"].update(format="surge-predict 0")),
     "format 'surge-predict 0', expected 'surge-predict 1'"),
    (garbled(lambda data: data["header"].pop("format")), "format None, expected 'surge-predict 1'"),
    (garbled(lambda data: data["header"].update(studies=["load"])), "the studies do not match the header's list"),
    (garbled(lambda data: data["header"].update(studies=["drive", "load"])),
     "the studies do not match the header's list"),
    (garbled(lambda data: data.update(studies=[])), "the studies do not match the header's list"),
    (prediction(("load", "nokit")), "study 'nokit' is unknown or has no curves"),
    (garbled(lambda data: data["studies"]["load"].pop("curves")), "study 'load' is unknown or has no curves"),
    (garbled(lambda data: data["studies"]["drive"]["curves"][0].pop("psi")), "drive curve 0 has no psi"),
    (garbled(lambda data: data["studies"]["drive"]["curves"].append("curve")), "drive curve 1 has no pin"),
    (garbled(lambda data: data["studies"]["load"]["curves"][0].update(widths=[20 * PS, 80 * PS, 40 * PS])),
     "load curve 0: curve widths must be positive and rising"),
    (garbled(lambda data: data["studies"]["load"]["curves"][0].update(heights=[1.79, None, 0.8])),
     "load curve 0: a curve holds a value that is not a number"),
])
def test_a_bad_prediction_file_is_refused(tmp_path, data, message):
    path = write(tmp_path, data)
    with pytest.raises(predict.PredictError, match=f"^{re.escape(str(path))}: .*{re.escape(message)}"):
        predict.load(path)


def test_a_missing_prediction_file_is_refused(tmp_path):
    with pytest.raises(predict.PredictError, match="^no prediction file .*inv_8.predict.json$"):
        predict.load(tmp_path / "inv_8.predict.json")
