import math

import numpy as np
import pytest

from surge import nrc
from surge.nrc import CurveFailed

VDD = 1.8


# flip decision at Vc

def test_flip_threshold_high_and_low():
    assert nrc.threshold(VDD, "high", 0.25) == pytest.approx(1.35)
    assert nrc.threshold(VDD, "low", 0.25) == pytest.approx(0.45)
    assert nrc.flipped(1.3499, VDD, "high", 0.25)
    assert not nrc.flipped(1.3501, VDD, "high", 0.25)
    assert nrc.flipped(0.4501, VDD, "low", 0.25)
    assert not nrc.flipped(0.4499, VDD, "low", 0.25)


# height bisection

def step_cell(critical):
    calls = []

    def flips(height):
        calls.append(height)
        return height >= critical

    return flips, calls


def test_height_bisection_stops_at_half_a_millivolt():
    flips, calls = step_cell(1.2345)
    height = nrc.bisect_height(flips, 0.8, 1.8)
    assert 1.2345 <= height < 1.2345 + 0.5e-3
    assert len(calls) <= nrc.HEIGHT_STEPS


def test_height_bisection_bracket_just_past_the_stop_takes_one_more_step():
    flips, calls = step_cell(0.9996)
    nrc.bisect_height(flips, 0.9995, 0.9995 + 0.51e-3)
    assert calls == [pytest.approx(0.9995 + 0.255e-3)]
    flips, calls = step_cell(0.9996)
    top = 0.9995 + 0.49e-3
    assert nrc.bisect_height(flips, 0.9995, top) == top
    assert calls == [top]


def test_height_bisection_stops_after_fourteen_steps():
    flips, calls = step_cell(1.0)
    nrc.bisect_height(flips, 0.0, 1e6, stop=1e-9)
    assert len(calls) == nrc.HEIGHT_STEPS


def test_height_bisection_fails_when_the_top_does_not_flip():
    with pytest.raises(CurveFailed):
        nrc.bisect_height(lambda h: False, 0.8, 1.8)


def test_height_bisection_refuses_an_empty_bracket():
    with pytest.raises(CurveFailed):
        nrc.bisect_height(lambda h: True, 1.0, 1.0)


# width search

def test_width_bisection_stops_at_a_tenth_of_a_picosecond():
    critical = 7.33e-12
    width = nrc.bisect_width(lambda w: w >= critical, 1e-12, 64e-12)
    assert critical <= width < critical + 0.1e-12


def test_width_bisection_fails_past_its_step_count():
    with pytest.raises(CurveFailed):
        nrc.bisect_width(lambda w: w >= 5e-12, 1e-12, 1.0, steps=5)


def test_width_bracket_from_above_and_below():
    low, high = nrc.bracket_width(lambda w: w >= 10e-12, 3e-12, 1e-9)
    assert low < 10e-12 <= high
    low, high = nrc.bracket_width(lambda w: w >= 10e-12, 100e-12, 1e-9)
    assert low < 10e-12 <= high


def test_width_bracket_fails_when_nothing_flips():
    with pytest.raises(CurveFailed):
        nrc.bracket_width(lambda w: False, 3e-12, 100e-12)


# refinement

def test_refinement_keeps_a_midpoint_just_past_two_millivolts():
    widths = [1e-12, 4e-12, 16e-12]
    heights = [1.8, 1.2, 1.0]
    from surge import interpolate
    predicted = interpolate.height_at(widths, heights, 2e-12)

    def measure_off(offset):
        def measure(width, lower, upper):
            if math.isclose(width, 2e-12):
                return predicted + offset
            return interpolate.height_at(widths, heights, width)
        return measure

    kept, _ = nrc.refine(widths, heights, measure_off(2.01e-3), most=4)
    assert len(kept) == 4 and math.isclose(kept[1], 2e-12)
    kept, _ = nrc.refine(widths, heights, measure_off(1.99e-3))
    assert kept == widths


# The kept height is the upper end of a 0.5 mV bracket, so below the
# interpolant a midpoint is kept only past 2.5 mV.
@pytest.mark.parametrize("offset, bisected, kept", [
    (2.01e-3, True, True), (1.99e-3, False, False), (-1.99e-3, False, False),
    (-2.01e-3, True, False), (-2.6e-3, True, True),
])
def test_refinement_asks_two_pulses_first(offset, bisected, kept):
    from surge import interpolate
    widths = [1e-12, 4e-12, 16e-12]
    heights = [1.8, 1.2, 1.0]
    middle = 2e-12
    predicted = interpolate.height_at(widths, heights, middle)
    trials = []

    def threshold(width):
        if math.isclose(width, middle):
            return predicted + offset
        return interpolate.height_at(widths, heights, width)

    def flips(width, height):
        trials.append((width, height))
        return height >= threshold(width)

    def near(width, height, tolerance):
        return flips(width, height + tolerance) and not flips(width, height - tolerance)

    def measure(width, lower, upper):
        return nrc.bisect_height(lambda h: flips(width, h), max(0.0, lower - 1e-3), upper)

    result, result_heights = nrc.refine(widths, heights, measure, near, most=4)
    assert (middle in result) == kept
    if kept:
        assert abs(result_heights[1] - (predicted + offset)) <= nrc.HEIGHT_STOP
    at_middle = [height for width, height in trials if width == middle]
    assert len(at_middle) > 2 if bisected else len(at_middle) <= 2


def test_refinement_with_two_pulses_keeps_what_bisection_keeps():
    # a curve whose midpoints lie up to a few millivolts off the interpolant of its grid
    def true_height(width):
        return 0.8 + 1.0 / (1 + (width / 5e-12) ** 1.5) + 0.004 * math.sin(7 * math.log(width))

    widths = list(np.geomspace(2e-12, 300e-12, 12))
    heights = [true_height(w) for w in widths]
    counts = {"two pulses": 0, "bisection": 0}

    def rule(name):
        def flips(width, height):
            counts[name] += 1
            return height >= true_height(width)

        def measure(width, lower, upper):
            return nrc.bisect_height(lambda h: flips(width, h), max(0.0, lower - 1e-3), upper + 0.05)

        def near(width, height, tolerance):
            return flips(width, height + tolerance) and not flips(width, height - tolerance)

        return flips, measure, near

    _, measure, near = rule("two pulses")
    with_near = nrc.refine(widths, heights, measure, near)
    _, measure, _ = rule("bisection")
    without = nrc.refine(widths, heights, measure)
    assert with_near[0] == without[0]
    assert len(with_near[0]) > len(widths)
    assert counts["two pulses"] < counts["bisection"]


def test_refinement_stops_at_thirty_two_widths():
    widths = list(np.geomspace(1e-12, 1e-10, 12))
    heights = list(np.linspace(1.8, 0.8, 12))
    count = {"n": 0}

    def measure(width, lower, upper):
        count["n"] += 1
        return lower + 0.9 * (upper - lower)  # always far from the interpolant

    kept, kept_heights = nrc.refine(widths, heights, measure)
    assert len(kept) == nrc.MAX_WIDTHS
    assert kept == sorted(kept) and len(kept_heights) == len(kept)


# DC sweep figures

def inverter_sweep(vmin, step=1e-3):
    amplitude = np.arange(0, 1.8 + step / 2, step)
    vout = 0.9 + 0.9 * np.tanh(-(amplitude - 0.9) * 8)
    return amplitude, vout


def test_sweep_vmin_and_unity_gain_point():
    amplitude, vout = inverter_sweep(0.9)
    vmin, margin = nrc.sweep_figures(amplitude, vout, VDD, "high", 0.25)
    expected_vmin = 0.9 - math.atanh(0.5) / 8
    expected_margin = 0.9 - math.acosh(math.sqrt(7.2)) / 8
    assert vmin == pytest.approx(expected_vmin, abs=1e-4)
    assert margin == pytest.approx(expected_margin, abs=2e-3)


def test_sweep_for_a_low_output_rising_toward_vc():
    amplitude = np.arange(0, 1.8005, 1e-3)
    vout = 0.9 + 0.9 * np.tanh((amplitude - 1.0) * 8)
    vmin, margin = nrc.sweep_figures(amplitude, vout, VDD, "low", 0.25)
    assert vmin == pytest.approx(1.0 - math.atanh(0.5) / 8, abs=1e-4)
    assert margin < vmin


def test_sweep_that_never_reaches_vc_gives_no_vmin():
    amplitude = np.arange(0, 1.8005, 1e-3)
    vout = np.full_like(amplitude, 1.79)
    vmin, margin = nrc.sweep_figures(amplitude, vout, VDD, "high", 0.25)
    assert vmin is None and margin is None


@pytest.mark.parametrize("amplitude, vout", [
    ([], []),
    ([0, 1e-3, 2e-3], [1.8, 1.8]),
    ([0, 1e-3, 2e-3], [1.8, float("nan"), 0.0]),
    ([0, 2e-3, 1e-3], [1.8, 1.0, 0.0]),
])
def test_garbled_sweep_fails(amplitude, vout):
    with pytest.raises(CurveFailed):
        nrc.sweep_figures(amplitude, vout, VDD, "high", 0.25)


@pytest.mark.parametrize("stop", [1.01987e-9, 300.76e-12, 301.38e-12] + list(np.geomspace(20e-12, 2e-9, 40)))
def test_grid_ends_exactly_at_its_limits(stop):
    grid = nrc.log_grid(5.52e-12, stop, 12)
    assert grid[0] == 5.52e-12 and grid[-1] == stop
    assert all(a < b for a, b in zip(grid, grid[1:]))


def test_grid_is_log_spaced_from_the_critical_width():
    grid = nrc.log_grid(7e-12, 300e-12, 12)
    assert grid[0] == pytest.approx(7e-12, rel=1e-9, abs=0) and grid[-1] == pytest.approx(300e-12, rel=1e-9, abs=0)
    ratios = np.diff(np.log(grid))
    assert np.allclose(ratios, ratios[0])
    assert all(isinstance(w, float) for w in grid)


def test_rest_level_just_inside_and_past_ten_percent():
    assert nrc.rests_at(1.8 - 0.179, VDD, "high")
    assert not nrc.rests_at(1.8 - 0.181, VDD, "high")
    assert nrc.rests_at(0.179, VDD, "low")
    assert not nrc.rests_at(0.181, VDD, "low")
    assert not nrc.rests_at(1.8, VDD, "low")
