import json
import math

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from surge import interpolate, model_file, psi

# a curve whose points all differ in width and height
WIDTHS = [5e-12, 8e-12, 13e-12, 30e-12, 70e-12, 300e-12]
HEIGHTS = [1.79, 1.51, 1.30, 1.05, 0.91, 0.83]


def reference(width):
    return float(PchipInterpolator(np.log(WIDTHS), HEIGHTS)(math.log(width)))


# PCHIP in (ln width, height)

def test_interpolation_passes_through_every_point():
    for width, height in zip(WIDTHS, HEIGHTS):
        assert interpolate.height_at(WIDTHS, HEIGHTS, width) == pytest.approx(height)


@pytest.mark.parametrize("interval", [0, 2, len(WIDTHS) - 2])
def test_interpolation_off_the_grid_in_both_directions(interval):
    left, right = WIDTHS[interval], WIDTHS[interval + 1]
    for fraction in (1 / 3, 2 / 3):
        width = math.exp(math.log(left) + fraction * (math.log(right) - math.log(left)))
        height = interpolate.height_at(WIDTHS, HEIGHTS, width)
        assert height == pytest.approx(reference(width), abs=1e-12)
        assert HEIGHTS[interval + 1] < height < HEIGHTS[interval]


def test_interpolation_is_in_log_width_not_linear_width():
    width = math.sqrt(WIDTHS[3] * WIDTHS[4])
    linear = float(PchipInterpolator(WIDTHS, HEIGHTS)(width))
    assert abs(interpolate.height_at(WIDTHS, HEIGHTS, width) - linear) > 1e-3


def test_interpolation_is_monotone_between_points():
    grid = np.geomspace(WIDTHS[0], WIDTHS[-1], 400)
    heights = [interpolate.height_at(WIDTHS, HEIGHTS, w) for w in grid]
    assert all(b <= a + 1e-12 for a, b in zip(heights, heights[1:]))


def test_interpolation_refuses_points_outside_and_garbled_curves():
    with pytest.raises(ValueError):
        interpolate.height_at(WIDTHS, HEIGHTS, 4.9e-12)
    with pytest.raises(ValueError):
        interpolate.height_at(WIDTHS, HEIGHTS, 301e-12)
    with pytest.raises(ValueError):
        interpolate.height_at([5e-12, 4e-12], [1.8, 1.0], 4.5e-12)
    with pytest.raises(ValueError):
        interpolate.height_at([5e-12], [1.8], 5e-12)
    with pytest.raises(ValueError):
        interpolate.height_at([5e-12, 6e-12], [1.8, float("nan")], 5.5e-12)


# susceptibility

def test_psi_against_a_three_point_hand_integral():
    # points at 10, 20 and 40 ps, VDD 1.8 V, limit at the last point
    widths = [10e-12, 20e-12, 40e-12]
    heights = [1.8, 1.2, 1.0]
    # trapezoids: (0 + 0.6)/2 * 10 ps + (0.6 + 0.8)/2 * 20 ps = 3 + 14 = 17 V ps
    assert psi.psi(widths, heights, 1.8, 40e-12) == pytest.approx(17e-12, rel=1e-12, abs=0)


def test_psi_with_the_limit_inside_the_last_interval():
    widths = [10e-12, 20e-12, 40e-12]
    heights = [1.8, 1.2, 1.0]
    end = interpolate.height_at(widths, heights, 30e-12)
    expected = 3e-12 + 0.5 * (0.6 + 1.8 - end) * 10e-12
    assert psi.psi(widths, heights, 1.8, 30e-12) == pytest.approx(expected, rel=1e-12, abs=0)


def test_psi_is_zero_when_the_curve_starts_past_the_limit():
    assert psi.psi([400e-12, 800e-12], [1.7, 1.0], 1.8, 300e-12) == 0.0


def test_psi_fails_when_the_curve_ends_short_of_the_limit():
    with pytest.raises(ValueError):
        psi.psi([10e-12, 20e-12], [1.8, 1.0], 1.8, 300e-12)


# model file

def sample_model(tmp_path, **changes):
    curve = {
        "pin": "A", "side": {}, "state": "high", "rest": 0, "direction": "rise",
        "load": 16e-15, "load_multiple": 1, "vmin": 0.77, "noise_margin": 0.70, "tau": 17e-12,
        "delta_c": WIDTHS[0], "widths": WIDTHS, "heights": HEIGHTS, "psi": 1e-10,
        "status": "ok", "reason": "",
    }
    curve.update(changes)
    head = model_file.header("sky130_fd_sc_hd", "hd", "sky130_fd_sc_hd__inv_8", "tt", 1.8, 25.0, 0.25,
                             300e-12, "0" * 64, {})
    path = tmp_path / "inv_8.nrc.json"
    model_file.write(path, {"header": head, "curves": [curve]})
    return path


def test_model_file_round_trip(tmp_path):
    model = model_file.load(sample_model(tmp_path))
    assert model["header"]["generator"].startswith("surge run")
    curve = model["curves"][0]
    assert (curve["widths"], curve["heights"]) == (WIDTHS, HEIGHTS)
    assert interpolate.height_at(curve["widths"], curve["heights"], 20e-12) == pytest.approx(reference(20e-12))


def test_model_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model_file.ModelError):
        model_file.load(tmp_path / "none.nrc.json")
    path = sample_model(tmp_path)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(model_file.ModelError):
        model_file.load(path)
    path = sample_model(tmp_path, heights=HEIGHTS[:-1])
    with pytest.raises(model_file.ModelError):
        model_file.load(path)
    data = json.loads(sample_model(tmp_path).read_text())
    del data["curves"][0]["vmin"]
    path.write_text(json.dumps(data))
    with pytest.raises(model_file.ModelError):
        model_file.load(path)
