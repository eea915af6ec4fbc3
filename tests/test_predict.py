"""Prediction of shifted curves: the ratio fit, β2, ψ by equation 11, the paper's one-C_d form and surge predict."""

import json
import math
import re
import statistics
import types
import tomllib
from pathlib import Path

import numpy as np
import pytest

from surge import capacitance, cli, interpolate, kit, model_file, nrc, pending, predict, run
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


# ρ fit on synthetic curves

def c_d_of_every(calibration, base_load, calibration_load):
    return [predict.c_d_of(ratio, base_load, calibration_load) for ratio in calibration.ratios]


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
@pytest.mark.parametrize("c_d", [1.5 * FF, RISING, FALLING], ids=["constant", "rising", "falling"])
def test_fit_returns_the_c_d_that_made_the_calibration_curve(base_load, calibration_load, c_d):
    calibration = predict.fit_ratios(BASE, calibration_of(c_d, base_load, calibration_load))
    expected = c_d if isinstance(c_d, list) else [c_d] * len(BASE_WIDTHS)
    assert calibration.fitted == len(BASE_WIDTHS)
    assert calibration.held == [False] * len(BASE_WIDTHS)
    assert c_d_of_every(calibration, base_load, calibration_load) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
def test_the_first_points_pair_up_whatever_their_heights(base_load, calibration_load):
    # the calibration's Δc(VDD) bisection ended 20 mV lower than the base's
    widths, heights = calibration_of(1.5 * FF, base_load, calibration_load)
    heights[0] -= 0.02
    calibration = predict.fit_ratios(BASE, (widths, heights))
    assert calibration.ratios[0] == widths[0] / BASE_WIDTHS[0]
    assert predict.c_d_of(calibration.ratios[0], base_load, calibration_load) == pytest.approx(
        1.5 * FF, rel=1e-9, abs=0)


def ratio_ends(base_load, calibration_load):
    """The ρ of C_d -> ∞ and of C_d = 0, in rising order."""
    return sorted((1.0, calibration_load / base_load))


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
@pytest.mark.parametrize("end", [0, 1])
def test_a_ratio_just_inside_the_old_range_gives_a_positive_c_d(base_load, calibration_load, end):
    limit = ratio_ends(base_load, calibration_load)[end]
    ratio = limit * (1 + 1e-6) if end == 0 else limit * (1 - 1e-6)
    calibration = predict.fit_ratios(BASE, ([ratio * width for width in BASE_WIDTHS], BASE_HEIGHTS))
    assert calibration.ratios == pytest.approx([ratio] * len(BASE_WIDTHS), rel=1e-9)
    assert all(value > 0 for value in c_d_of_every(calibration, base_load, calibration_load))


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
@pytest.mark.parametrize("end", [0, 1])
def test_a_ratio_just_outside_the_old_range_is_kept_with_a_negative_c_d(base_load, calibration_load, end):
    # The fit no longer refuses such a ratio. The review wanted a negative C_d
    # reported, so the tables can count it, rather than the study failing.
    limit = ratio_ends(base_load, calibration_load)[end]
    ratio = limit * (1 - 1e-6) if end == 0 else limit * (1 + 1e-6)
    calibration = predict.fit_ratios(BASE, ([ratio * width for width in BASE_WIDTHS], BASE_HEIGHTS))
    assert calibration.fitted == len(BASE_WIDTHS)
    assert all(value < 0 for value in c_d_of_every(calibration, base_load, calibration_load))


@pytest.mark.parametrize("base_load, calibration_load, factor", [
    pytest.param(2 * FF, 6 * FF, 1.003, id="above"),  # 3.009 times as wide, past the C_d = 0 end
    pytest.param(10 * FF, 5 * FF, 0.998, id="below"),  # 0.499 times as wide, past the C_d = 0 end
])
def test_a_ratio_out_of_the_old_range_at_a_lower_height_is_kept(base_load, calibration_load, factor):
    widths, heights = calibration_of(1.5 * FF, base_load, calibration_load)
    widths[3] = factor * calibration_load / base_load * BASE_WIDTHS[3]
    calibration = predict.fit_ratios(BASE, (widths, heights))
    values = c_d_of_every(calibration, base_load, calibration_load)
    assert [index for index, value in enumerate(values) if value < 0] == [3]
    assert values[3] == pytest.approx((calibration_load - widths[3] / BASE_WIDTHS[3] * base_load)
                                      / (widths[3] / BASE_WIDTHS[3] - 1), rel=1e-9, abs=0)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
def test_a_ratio_of_exactly_1_gives_factor_1_and_no_c_d(base_load, calibration_load):
    # identical curves: the paired first points give exactly 1, the inverted interpolant 1 within rounding
    calibration = predict.fit_ratios(BASE, BASE)
    assert calibration.ratios[0] == 1.0
    assert calibration.ratios == pytest.approx([1.0] * len(BASE_WIDTHS), rel=1e-12)
    assert predict.c_d_of(1.0, base_load, calibration_load) is None
    for target in (2 * base_load, 4 * base_load):
        assert predict.factor_of_ratio(1.0, base_load, calibration_load, target) == 1.0
    assert predict.factor_of_ratio(1.0, 10 * FF, 5 * FF, 10 * FF, 8) == 1.0


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
def test_a_calibration_curve_that_reaches_three_heights_fits(base_load, calibration_load):
    widths, heights = calibration_of(RISING, base_load, calibration_load)
    calibration = predict.fit_ratios(BASE, (widths[:3], heights[:3]))
    assert calibration.fitted == 3
    assert calibration.held == [False] * 3 + [True] * 5
    assert c_d_of_every(calibration, base_load, calibration_load) == pytest.approx(
        RISING[:3] + [RISING[2]] * 5, rel=1e-9, abs=0)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
def test_a_calibration_curve_that_reaches_two_heights_fails(base_load, calibration_load):
    # it ends 1 µV above the third base height
    widths, heights = calibration_of(RISING, base_load, calibration_load)
    heights = heights[:3]
    heights[2] += 1e-6
    with pytest.raises(predict.FitError, match="reaches 2 heights of the base curve, fewer than 3"):
        predict.fit_ratios(BASE, (widths[:3], heights))


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
@pytest.mark.parametrize("c_d", [RISING, FALLING], ids=["rising", "falling"])
def test_heights_below_the_calibration_take_the_nearest_fitted_ratio(base_load, calibration_load, c_d):
    widths, heights = calibration_of(c_d, base_load, calibration_load)
    calibration = predict.fit_ratios(BASE, (widths[:5], heights[:5]))
    assert calibration.fitted == 5
    assert calibration.held == [False] * 5 + [True] * 3
    assert calibration.ratios[5:] == [calibration.ratios[4]] * 3
    assert c_d_of_every(calibration, base_load, calibration_load) == pytest.approx(
        c_d[:5] + [c_d[4]] * 3, rel=1e-9, abs=0)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
@pytest.mark.parametrize("c_d", [RISING, FALLING], ids=["rising", "falling"])
def test_heights_above_the_calibration_take_the_nearest_fitted_ratio(base_load, calibration_load, c_d):
    # The calibration starts at 1.2 V, so base heights 1.5 V and 1.3 V are not
    # reached. 1.5 V lies nearer the first point and 1.3 V nearer the fourth.
    widths, heights = calibration_of(c_d, base_load, calibration_load)
    calibration = predict.fit_ratios(BASE, ([widths[0]] + widths[3:], [1.2] + heights[3:]))
    assert calibration.fitted == 6
    assert calibration.held == [False, True, True] + [False] * 5
    assert c_d_of_every(calibration, base_load, calibration_load) == pytest.approx(
        [c_d[0], c_d[0], c_d[3]] + c_d[3:], rel=1e-9, abs=0)


@pytest.mark.parametrize("c_d", [RISING, FALLING], ids=["rising", "falling"])
def test_a_held_point_as_far_from_two_fitted_ones_takes_the_higher(c_d):
    # Calibration from 1.0 V down: base points 1 to 3 are held, and point 2 lies
    # two points from both the first and the fifth, so it takes the first.
    widths, heights = calibration_of(c_d, 2 * FF, 6 * FF)
    calibration = predict.fit_ratios(BASE, ([widths[0]] + widths[4:], [1.0] + heights[4:]))
    assert calibration.held == [False, True, True, True, False, False, False, False]
    assert c_d_of_every(calibration, 2 * FF, 6 * FF) == pytest.approx(
        [c_d[0], c_d[0], c_d[0], c_d[4]] + c_d[4:], rel=1e-9, abs=0)


@pytest.mark.parametrize("heights, what", [
    ([1.79, 1.3, 1.3, 0.95, 0.8], "tie"),
    ([1.79, 1.3, 1.35, 0.95, 0.8], "rise"),
])
def test_a_calibration_curve_whose_heights_do_not_fall_fails(heights, what):
    widths = [w * PS for w in (30, 45, 70, 120, 400)]
    with pytest.raises(predict.FitError, match="heights do not fall at every width"):
        predict.width_at_height((widths, heights), 1.0)
    with pytest.raises(predict.FitError, match="heights do not fall at every width"):
        predict.fit_ratios(BASE, (widths, heights))


# β2 straight from ρ

@pytest.mark.parametrize("ratio, target, expected", [
    # C_d = (6 − 2.5·2) / 1.5 = 2/3 fF: (4 + 2/3) / (2 + 2/3) and (8 + 2/3) / (2 + 2/3)
    (2.5, 4 * FF, 1.75),
    (2.5, 8 * FF, 3.25),
    # C_d = 0 at ρ = 3
    (3.0, 4 * FF, 2.0),
    # ρ just past 3, a small negative C_d
    (3.003, 8 * FF, None),
])
def test_factor_of_ratio_of_the_load_study_by_hand(ratio, target, expected):
    c_d = predict.c_d_of(ratio, 2 * FF, 6 * FF)
    factor = predict.factor_of_ratio(ratio, 2 * FF, 6 * FF, target)
    assert factor == pytest.approx(predict.width_factor(2 * FF, target, c_d), rel=1e-12)
    if expected is not None:
        assert factor == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("ratio, target, expected", [
    # C_d = (5 − 0.6·10) / (0.6 − 1) = 2.5 fF: (10 + 8·2.5) / (8 (10 + 2.5)) and (72 + 20) / 100
    (0.6, 10 * FF, 0.3),
    (0.6, 72 * FF, 0.92),
    # C_d = 0 at ρ = 0.5: 10 / 80
    (0.5, 10 * FF, 1 / 8),
    # ρ just below 0.5, a small negative C_d
    (0.499, 18 * FF, None),
])
def test_factor_of_ratio_of_the_drive_study_by_hand(ratio, target, expected):
    c_d = predict.c_d_of(ratio, 10 * FF, 5 * FF)
    factor = predict.factor_of_ratio(ratio, 10 * FF, 5 * FF, target, 8)
    assert factor == pytest.approx(predict.width_factor(10 * FF, target, c_d, 8), rel=1e-12)
    if expected is not None:
        assert factor == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
def test_factor_at_the_calibration_load_is_the_ratio(base_load, calibration_load):
    for ratio in (0.55, 0.9, 1.0, 1.4, 2.7):
        assert predict.factor_of_ratio(ratio, base_load, calibration_load, calibration_load) == pytest.approx(
            ratio, rel=1e-12)


def test_no_c_d_at_a_ratio_of_exactly_1():
    assert predict.c_d_of(1.0, 2 * FF, 6 * FF) is None
    assert predict.c_d_of(1.0 + 1e-9, 2 * FF, 6 * FF) > 1e-6
    assert predict.c_d_of(1.0 - 1e-9, 2 * FF, 6 * FF) < -1e-6


# the paper's one-C_d fit

@pytest.mark.parametrize("ratio, low, high", [
    (2.2, 1.0, 3.0),
    (0.7, 0.5, 1.0),
    (1.0001, 1.0, 3.0),  # just inside each end
    (2.9999, 1.0, 3.0),
])
def test_the_single_ratio_is_recovered(ratio, low, high):
    calibration = ([ratio * width for width in BASE_WIDTHS], BASE_HEIGHTS)
    assert predict.fit_single_ratio(BASE, calibration, VDD, low, high) == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("ratio, low, high, end", [
    (3.3, 1.0, 3.0, 3.0),
    (0.45, 0.5, 1.0, 0.5),
    (1.2, 0.5, 1.0, 1.0),
    (0.9, 1.0, 3.0, 1.0),
])
def test_the_single_ratio_stays_inside_its_range(ratio, low, high, end):
    calibration = ([ratio * width for width in BASE_WIDTHS], BASE_HEIGHTS)
    value = predict.fit_single_ratio(BASE, calibration, VDD, low, high)
    assert low <= value <= high
    assert value == pytest.approx(end, rel=1e-9)


def test_the_single_ratio_of_curves_that_differ_by_height_lies_between():
    calibration = calibration_of(RISING, 2 * FF, 6 * FF)
    ratios = predict.fit_ratios(BASE, calibration).ratios
    value = predict.fit_single_ratio(BASE, calibration, VDD, 1.0, 3.0)
    assert min(ratios) < value < max(ratios)


@pytest.mark.parametrize("low, high", [(1.0, 1.0), (3.0, 1.0), (0.0, 3.0)])
def test_an_empty_ratio_range_fails(low, high):
    with pytest.raises(predict.FitError, match="empty ratio range"):
        predict.fit_single_ratio(BASE, BASE, VDD, low, high)


def test_a_calibration_curve_that_shares_two_widths_fails():
    # scaled back by any ρ up to 3, only its first two widths fall inside the base curve
    widths = [w * PS for w in (60, 300, 1000, 2000)]
    with pytest.raises(predict.FitError, match="fewer than 3 widths"):
        predict.fit_single_ratio(BASE, (widths, [1.79, 0.9, 0.7, 0.6]), VDD, 1.0, 3.0)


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


# predicted points

def record(widths, heights, vmin=PSI_VMIN, load=2 * FF, multiple=1, status="ok"):
    return {"status": status, "reason": "", "load": load, "load_multiple": multiple, "vmin": vmin,
            "delta_c": widths[0], "widths": list(widths), "heights": list(heights), "psi": 1e-12}


def test_predicted_points_scale_each_width_by_its_own_factor():
    widths = predict.predicted_points((PSI_WIDTHS, PSI_HEIGHTS), [1.0, 1.0, 4.0, 4.0])
    assert widths == pytest.approx([10 * PS, 20 * PS, 160 * PS, 320 * PS], rel=1e-12, abs=0)

    # ψ of those points up to 80 ps: 3 + (0.6 + y) / 2 · 60, with y = 1.8 − H(80 ps)
    height = interpolate.height_at(widths, PSI_HEIGHTS, 80 * PS)
    expected = 3 * PS + (0.6 + VDD - height) / 2 * 60 * PS
    value = predict.scaled_psi(PSI_WIDTHS, PSI_HEIGHTS, [1.0, 1.0, 4.0, 4.0], VDD, 80 * PS)
    assert value == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("factors, message", [
    ([1.0, 1.0, 0.3, 1.0], "folded prediction"),
    ([1.0, 1.0, 0.5, 1.0], "folded prediction"),  # 20 ps twice
    ([1.0, 1.0, 0.5 * (1 + 1e-9), 1.0], None),  # just past 20 ps
    ([1.0, 1.0, 1.0], "not one positive number for every base point"),
    ([1.0, 1.0, 0.0, 1.0], "not one positive number for every base point"),
    ([1.0, -1.0, 1.0, 1.0], "not one positive number for every base point"),
    ([1.0, math.nan, 1.0, 1.0], "not one positive number for every base point"),
    ([1.0, 1.0, 1.0, math.inf], "not one positive number for every base point"),
])
def test_factors_that_cannot_map_the_curve_fail(factors, message):
    if message is None:
        assert predict.predicted_points((PSI_WIDTHS, PSI_HEIGHTS), factors)[2] > 20 * PS
        return
    with pytest.raises(predict.PredictError, match=message):
        predict.predicted_points((PSI_WIDTHS, PSI_HEIGHTS), factors)


# one prediction from synthetic curves

DOC = Path(__file__).resolve().parents[1] / "doc" / "predict_file.rst"


def documented_curve_fields():
    """Field names of the table of predicted curves in the prediction file's documentation."""
    part = DOC.read_text().split("Predicted curves\n----------------\n")[1].split("\n\n\n")[0]
    part = part.split("Files beside the prediction files")[0]
    names = []
    for line in part.splitlines():
        if line.startswith("   * - ``"):
            names += re.findall(r"``(\w+)``", line)
    return names


def documented_paper_fields():
    part = DOC.read_text().split("   * - ``paper``")[1].split("\n\n")[0]
    return re.findall(r"``(\w+)``", part)


PREDICTION_FIELDS = {"load_per_unit", "ratio", "c_d", "c_d_held", "c_d_fitted", "beta1", "beta2", "vmin", "delta_c",
                     "widths", "heights", "psi", "psi_closed_form", "paper"}


def predicted(c_d=RISING, loads=(2 * FF, 6 * FF, 8 * FF), width_ratio=1.0, delta_max=300 * PS):
    base_load, calibration_load, _ = loads
    calibration = calibration_of(c_d, base_load, calibration_load)
    return predict.prediction(record(BASE_WIDTHS, BASE_HEIGHTS), BASE, calibration, loads, width_ratio, VDD,
                              delta_max)


def test_the_documented_fields_are_the_fields_of_the_file():
    assert set(documented_curve_fields()) == set(predict.CURVE_FIELDS)
    assert PREDICTION_FIELDS <= set(predict.CURVE_FIELDS)
    assert documented_paper_fields() == ["ratio", "c_d", "beta2", "widths", "psi"]


@pytest.mark.parametrize("loads, width_ratio, delta_max", [
    pytest.param((2 * FF, 6 * FF, 8 * FF), 1.0, 300 * PS, id="load"),
    pytest.param((10 * FF, 5 * FF, 72 * FF), 8.0, 40 * PS, id="drive"),
])
def test_a_prediction_holds_every_documented_field(loads, width_ratio, delta_max):
    base_load, calibration_load, target_load = loads
    curve = predicted(loads=loads, width_ratio=width_ratio, delta_max=delta_max)
    assert set(curve) == PREDICTION_FIELDS
    assert set(curve["paper"]) == set(documented_paper_fields())

    count = len(BASE_WIDTHS)
    assert curve["load_per_unit"] == pytest.approx(target_load / width_ratio, rel=1e-12, abs=0)
    assert curve["c_d"] == pytest.approx(RISING, rel=1e-9, abs=0)
    assert curve["c_d_held"] == [False] * count and curve["c_d_fitted"] == count
    assert curve["beta1"] == 1.0 and curve["vmin"] == PSI_VMIN
    factors = [predict.width_factor(base_load, target_load, value, width_ratio) for value in RISING]
    assert curve["beta2"] == pytest.approx(factors, rel=1e-9)
    assert curve["widths"] == pytest.approx([f * w for f, w in zip(factors, BASE_WIDTHS)], rel=1e-9, abs=0)
    assert curve["heights"] == BASE_HEIGHTS and curve["delta_c"] == curve["widths"][0]
    assert curve["psi"] == pytest.approx(psi_module.psi(curve["widths"], BASE_HEIGHTS, VDD, delta_max),
                                         rel=1e-9, abs=0)

    paper = curve["paper"]
    assert min(curve["ratio"]) < paper["ratio"] < max(curve["ratio"])
    assert paper["c_d"] == predict.c_d_of(paper["ratio"], base_load, calibration_load)
    assert paper["beta2"] == predict.factor_of_ratio(paper["ratio"], base_load, calibration_load, target_load,
                                                     width_ratio)
    assert paper["widths"] == pytest.approx([paper["beta2"] * w for w in BASE_WIDTHS], rel=1e-12, abs=0)
    assert paper["psi"] == predict.carried_psi(BASE_WIDTHS, BASE_HEIGHTS, VDD, delta_max, 1.0, paper["beta2"])
    assert curve["psi_closed_form"] == predict.closed_form_psi(BASE_WIDTHS, BASE_HEIGHTS, PSI_VMIN, VDD, delta_max,
                                                               1.0, paper["beta2"])


@pytest.mark.parametrize("loads, width_ratio, delta_max", [
    pytest.param((2 * FF, 6 * FF, 8 * FF), 1.0, 300 * PS, id="load"),
    pytest.param((10 * FF, 5 * FF, 18 * FF), 8.0, 60 * PS, id="drive"),
])
def test_psi_of_one_ratio_is_the_carried_psi(loads, width_ratio, delta_max):
    curve = predicted(1.5 * FF, loads, width_ratio, delta_max)
    factor = predict.width_factor(loads[0], loads[2], 1.5 * FF, width_ratio)
    assert curve["beta2"] == pytest.approx([factor] * len(BASE_WIDTHS), rel=1e-9)
    carried = predict.carried_psi(BASE_WIDTHS, BASE_HEIGHTS, VDD, delta_max, 1.0, factor)
    assert curve["psi"] == pytest.approx(carried, rel=1e-9, abs=0)
    assert curve["paper"]["psi"] == pytest.approx(carried, rel=1e-9, abs=0)
    assert curve["paper"]["c_d"] == pytest.approx(1.5 * FF, rel=1e-9, abs=0)


def test_the_closed_form_with_the_paper_factor_by_hand():
    # C_d = 1 fF from 2 to 6 fF gives ρ = 7/3, and at 5 fF β2 = (5 + 1) / (2 + 1) = 2.
    # Closed form: 2 · 56 + (1 − 2) · 1.05 · 80 = 28 V·ps. Per height: 2 · ψ_base(40 ps) = 2 · 18 = 36 V·ps.
    widths = [7 / 3 * width for width in PSI_WIDTHS]
    curve = predict.prediction(record(PSI_WIDTHS, PSI_HEIGHTS), (PSI_WIDTHS, PSI_HEIGHTS), (widths, PSI_HEIGHTS),
                               (2 * FF, 6 * FF, 5 * FF), 1.0, VDD, 80 * PS)
    assert curve["paper"]["ratio"] == pytest.approx(7 / 3, rel=1e-9)
    assert curve["paper"]["beta2"] == pytest.approx(2.0, rel=1e-9)
    assert curve["psi_closed_form"] == pytest.approx(28 * PS, rel=1e-6, abs=0)
    assert curve["psi"] == pytest.approx(36 * PS, rel=1e-9, abs=0)


def short_case(loads, width_ratio):
    base_load, calibration_load, _ = loads
    ratio = (calibration_load + 1 * FF) / (base_load + 1 * FF)
    calibration = ([ratio * width for width in PSI_WIDTHS], PSI_HEIGHTS)
    return record(PSI_WIDTHS, PSI_HEIGHTS), (PSI_WIDTHS, PSI_HEIGHTS), calibration, loads, width_ratio, VDD


@pytest.mark.parametrize("loads, width_ratio, limit", [
    # C_d = 1 fF, so β2 = (5 + 1) / (2 + 1) = 2 and the predicted curve ends at 160 ps
    pytest.param((2 * FF, 6 * FF, 5 * FF), 1.0, 160 * PS, id="load"),
    # β2 = (10 + 8) / (8 (10 + 1)) = 18/88, so it ends at 80 ps · 18/88
    pytest.param((10 * FF, 5 * FF, 10 * FF), 8.0, 80 * PS * 18 / 88, id="drive"),
])
def test_a_base_curve_that_ends_short_of_delta_max_over_beta2_fails(loads, width_ratio, limit):
    with pytest.raises(predict.PredictError, match="short of delta_max"):
        predict.prediction(*short_case(loads, width_ratio), limit * (1 + 1e-6))


def test_a_base_curve_that_just_reaches_delta_max_over_beta2_predicts():
    curve = predict.prediction(*short_case((10 * FF, 5 * FF, 10 * FF), 8.0), 80 * PS * 18 / 88 * (1 - 1e-6))
    assert curve["widths"][-1] > curve["paper"]["widths"][-1] * (1 - 1e-9) > 80 * PS * 18 / 88 * (1 - 1e-6)


def test_a_load_base_curve_short_of_delta_max_fails_as_a_prediction_error():
    # β2 = 2: the base curve reaches delta_max/β2 = 80 ps but not delta_max = 160 ps
    with pytest.raises(predict.PredictError):
        predict.prediction(*short_case((2 * FF, 6 * FF, 5 * FF), 1.0), 160 * PS * (1 - 1e-6))


@pytest.mark.parametrize("base_load, calibration_load", LOADS)
def test_a_calibration_curve_as_wide_as_the_base_predicts_the_base_curve(base_load, calibration_load):
    # C_d is infinite there, or huge and of either sign a rounding off, while β2 stays at 1
    curve = predict.prediction(record(BASE_WIDTHS, BASE_HEIGHTS), BASE, BASE,
                               (base_load, calibration_load, 2 * base_load), 1.0, VDD, 250 * PS)
    assert curve["ratio"][0] == 1.0 and curve["c_d"][0] is None
    assert curve["beta2"] == pytest.approx([1.0] * len(BASE_WIDTHS), rel=1e-12)
    assert curve["widths"] == pytest.approx(BASE_WIDTHS, rel=1e-12, abs=0)


def test_a_negative_c_d_is_kept_in_the_prediction():
    # the calibration curve 3.009 times as wide as the base at 1.1 V, past the C_d = 0 end
    widths, heights = calibration_of(1.5 * FF, 2 * FF, 6 * FF)
    widths[3] = 3.009 * BASE_WIDTHS[3]
    curve = predict.prediction(record(BASE_WIDTHS, BASE_HEIGHTS), BASE, (widths, heights), (2 * FF, 6 * FF, 8 * FF),
                               1.0, VDD, 300 * PS)
    assert curve["c_d"][3] < 0 < min(curve["c_d"][:3] + curve["c_d"][4:])
    assert curve["beta2"][3] == pytest.approx(predict.factor_of_ratio(3.009, 2 * FF, 6 * FF, 8 * FF), rel=1e-9)


def test_the_paper_view_puts_the_one_c_d_form_in_the_file_shape():
    curve = predicted()
    kept = json.loads(json.dumps(curve))
    view = predict.paper_view(curve)
    paper = curve["paper"]
    count = len(BASE_WIDTHS)
    assert curve == kept
    assert set(view) == set(curve)
    assert view["ratio"] == [paper["ratio"]] * count
    assert view["c_d"] == [paper["c_d"]] * count
    assert view["c_d_held"] == curve["c_d_held"]
    assert view["beta2"] == [paper["beta2"]] * count
    assert view["widths"] == paper["widths"] and view["delta_c"] == paper["widths"][0]
    assert view["psi"] == paper["psi"]
    for key in ("heights", "psi_closed_form", "paper", "load_per_unit", "c_d_fitted", "vmin", "beta1"):
        assert view[key] == curve[key]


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
        assert curve["c_d_fitted"] == 8 and curve["c_d_held"] == [False] * 8
        assert curve["paper"]["c_d"] == pytest.approx(1.5 * FF, rel=1e-9, abs=0)
        assert curve["load_per_unit"] == curve["load"]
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
        assert curve["paper"]["beta2"] == pytest.approx(factor, rel=1e-9)
        assert curve["load_per_unit"] == pytest.approx(curve["load"] / 8, rel=1e-9, abs=0)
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
    with pytest.raises(predict.PredictError, match="^hd inv_1 calibration curve A_none_high_5fF: "
                                                   "the curve failed \\(does not sensitise\\)$"):
        predict.drive_predictions(kit_study, "hd", "inv_2", base, calibration, records, {},
                                  {("hd", "inv_2"): {"A": 4 * FF}}, 40 * PS)


def trapezoid_psi(widths, heights, vdd, delta_max):
    """Equation 1 over a curve's own points up to delta_max, written out here."""
    if widths[0] >= delta_max:
        return 0.0
    inside = [(w, h) for w, h in zip(widths, heights) if w < delta_max]
    inside.append((delta_max, interpolate.height_at(widths, heights, delta_max)))
    return sum(0.5 * ((vdd - h0) + (vdd - h1)) * (w1 - w0) for (w0, h0), (w1, h1) in zip(inside, inside[1:]))


def written_file(tmp_path, kit_study):
    """A prediction file of hd inv_8 with both studies, from synthetic curves whose C_d differs by height."""
    load_spec = curve_spec("sky130_fd_sc_hd", "inv_8", "A", "high", 16 * FF)
    load_base = predict.CurveJob("hd", "inv_8", load_spec)
    load_calibration = predict.CurveJob("hd", "inv_8", predict.calibration_spec(load_spec, 48 * FF, 3))
    drive_spec = curve_spec("sky130_fd_sc_hd", "inv_1", "A", "high", 2 * FF)
    drive_base = predict.CurveJob("hd", "inv_1", predict.fixed_spec(drive_spec, predict.DRIVE_LOAD), 1e-9)
    drive_calibration = predict.CurveJob("hd", "inv_1",
                                         predict.fixed_spec(drive_spec, predict.DRIVE_CALIBRATION_LOAD))
    records = {
        load_base.key: record(BASE_WIDTHS, BASE_HEIGHTS, load=16 * FF),
        load_calibration.key: record(*calibration_of([4 * value for value in RISING], 16 * FF, 48 * FF),
                                     load=48 * FF, multiple=3),
        drive_base.key: record(BASE_WIDTHS, BASE_HEIGHTS, load=10 * FF, multiple=0),
        drive_calibration.key: record(*calibration_of(FALLING, 10 * FF, 5 * FF), load=5 * FF, multiple=0),
    }
    delta_max = 55 * PS
    studies = {
        "load": {"curves": predict.load_predictions(kit_study, "hd", "inv_8", load_base, load_calibration, records,
                                                    {}, delta_max)},
        "drive": {"curves": predict.drive_predictions(kit_study, "hd", "inv_8", drive_base, drive_calibration,
                                                      records, {}, {("hd", "inv_8"): {"A": 18 * FF}}, delta_max)},
    }
    shas = types.SimpleNamespace(netlist_shas={"hd": "0" * 64}, model_shas={})
    path = tmp_path / "inv_8.predict.json"
    model_file.write(path, {"header": predict.header("hd", "inv_8", VDD, 25.0, delta_max, shas, studies),
                            "studies": studies})
    return path


def test_every_predicted_point_and_psi_follows_from_the_written_file_alone(tmp_path, kit_study):
    data = json.loads(written_file(tmp_path, kit_study).read_text())
    head = data["header"]
    vdd, delta_max = head["vdd"], head["delta_max"]
    assert head["delta_c_resolution"] == nrc.WIDTH_STOP == 0.01 * PS
    count = 0
    for section in data["studies"].values():
        for curve in section["curves"]:
            base, calibration = curve["base"], curve["calibration"]
            base_load, calibration_load, load = base["load"], calibration["load"], curve["load"]
            width_ratio = curve["w"] / curve["w_base"]

            def factor(ratio):
                return ((load * (ratio - 1) + width_ratio * (calibration_load - ratio * base_load))
                        / (width_ratio * (calibration_load - base_load)))

            assert curve["load_per_unit"] == pytest.approx(load / width_ratio, rel=1e-9, abs=0)
            assert curve["beta2"] == pytest.approx([factor(ratio) for ratio in curve["ratio"]], rel=1e-9)
            assert curve["c_d"] == pytest.approx(
                [(calibration_load - ratio * base_load) / (ratio - 1) for ratio in curve["ratio"]], rel=1e-9, abs=0)
            widths = [beta2 * width for beta2, width in zip(curve["beta2"], base["widths"])]
            assert curve["widths"] == pytest.approx(widths, rel=1e-9, abs=0)
            assert curve["heights"] == base["heights"] and curve["delta_c"] == curve["widths"][0]
            assert curve["psi"] == pytest.approx(trapezoid_psi(widths, base["heights"], vdd, delta_max),
                                                 rel=1e-9, abs=0)

            paper = curve["paper"]
            assert paper["beta2"] == pytest.approx(factor(paper["ratio"]), rel=1e-9)
            widths = [paper["beta2"] * width for width in base["widths"]]
            assert paper["widths"] == pytest.approx(widths, rel=1e-9, abs=0)
            assert paper["psi"] == pytest.approx(trapezoid_psi(widths, base["heights"], vdd, delta_max),
                                                 rel=1e-9, abs=0)
            beta = paper["beta2"]
            closed = (beta * trapezoid_psi(base["widths"], base["heights"], vdd, delta_max)
                      + (1 - beta) * (vdd - curve["vmin"]) * delta_max)
            assert curve["psi_closed_form"] == pytest.approx(closed, rel=1e-9, abs=0)
            count += 1
    assert count == 5


def test_the_paper_form_of_a_written_file_loads(tmp_path, kit_study):
    data = predict.load(written_file(tmp_path, kit_study))
    paper = {name: dict(section, curves=[predict.paper_view(curve) for curve in section["curves"]])
             for name, section in data["studies"].items()}
    path = tmp_path / "paper" / "inv_8.predict.json"
    model_file.write(path, {"header": dict(data["header"]), "studies": paper})
    loaded = predict.load(path)
    for name, section in loaded["studies"].items():
        for curve, original in zip(section["curves"], data["studies"][name]["curves"]):
            assert curve["widths"] == original["paper"]["widths"]
            assert curve["psi"] == original["paper"]["psi"]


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

# The base curve runs to 300 ps, about the study's Δmax, and the calibration
# curve three times as far, as surge predict runs them.
CURVE_END = 300e-12

# A factor of 2 anywhere in the fit or in the step response lies far outside
# 25 %. Measured: top point 2.86 fF, median 2.73 fF, step response 2.65 fF.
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
    reach = None
    for multiple in (1, 3):
        target = nrc.CurveSpec(pin="B", side=dict(spec.side), state="high", rest=spec.rest,
                               load_multiple=multiple, load=multiple * spec.load)
        bench = nrc.CellBench(tmp_path / f"x{multiple}", context, VDD, nrc.ETA)
        try:
            curve = bench.curve(target, CURVE_END, reach)
        finally:
            bench.close()
        assert curve.status == "ok", curve.reason
        curves.append((curve.widths, curve.heights))
        reach = 3 * curve.widths[-1]
    calibration = predict.fit_ratios(curves[0], curves[1])
    values = [predict.c_d_of(ratio, spec.load, 3 * spec.load) for ratio in calibration.ratios]
    top = values[0]
    step = capacitance.step_response_c_d(tmp_path / "step", context, spec)
    shown = [value for value in values if value is not None]
    print(f"hd nand3_1 B output high at {spec.load * 1e15:.3f} fF: ρ at {calibration.fitted} of {len(values)} "
          f"heights, C_d {min(shown) * 1e15:.3f} to {max(shown) * 1e15:.3f} fF, top point {top * 1e15:.3f} fF "
          f"(Δc {curves[0][0][0] * 1e12:.2f} and {curves[1][0][0] * 1e12:.2f} ps), "
          f"median {statistics.median(shown) * 1e15:.3f} fF; step response {step * 1e15:.3f} fF")

    # The top point is compared because both it and the step response drive the
    # pin with a full VDD swing. Lower heights fit C_d under a weaker gate drive.
    assert calibration.fitted == len(values)
    assert top == pytest.approx(step, rel=C_D_AGREEMENT, abs=0)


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


def test_the_left_out_studies_are_those_the_pending_list_names_and_no_configuration_includes():
    root = Path(__file__).resolve().parent.parent
    named = set()
    for key, _ in pending.read(root / "signoff" / "pending"):
        parts = key.split(":")
        if parts[:2] == ["surge", "predict"] and "*" not in parts[2]:
            named.add(tuple(parts[2].split("/")))
    included = set()
    for form in kit.PREDICT_FORMS:
        config = tomllib.loads((root / "signoff" / f"{form}.toml").read_text())
        for path in config["include"]:
            name = Path(path).name
            if "/predict/" in path:
                for study in kit.PREDICT_STUDIES:
                    if name.endswith(f"_{study}.toml"):
                        included.add((form, name[len(form) + 1:-len(f"_{study}.toml")], study))
    every = {(form, cell, study) for form in kit.PREDICT_FORMS
             for study, cells in kit.PREDICT_STUDIES.items() for cell in cells}
    assert set(predict.LEFT_OUT) == named
    assert set(predict.LEFT_OUT) == every - included
