"""Monotone cubic interpolation of a noise rejection curve in (ln width, height)."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator


def _checked(widths, heights):
    widths = np.asarray(widths, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if widths.ndim != 1 or widths.shape != heights.shape or len(widths) < 2:
        raise ValueError("a curve needs at least two widths with one height each")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(heights))):
        raise ValueError("a curve holds a value that is not a number")
    if np.any(widths <= 0) or np.any(np.diff(widths) <= 0):
        raise ValueError("curve widths must be positive and rising")
    return widths, heights


def curve_function(widths, heights):
    widths, heights = _checked(widths, heights)
    return PchipInterpolator(np.log(widths), heights, extrapolate=False)


def height_at(widths, heights, width):
    """Critical height at a width inside the curve's range."""
    widths, heights = _checked(widths, heights)
    if not widths[0] <= width <= widths[-1]:
        raise ValueError(f"width {width:g} s lies outside the curve ({widths[0]:g} to {widths[-1]:g} s)")

    # math.log and numpy's log of the knots can differ by an ulp, which would
    # put an end width just outside the interpolant (NaN)
    if width == widths[0]:
        return float(heights[0])
    if width == widths[-1]:
        return float(heights[-1])
    function = curve_function(widths, heights)
    position = min(max(math.log(width), function.x[0]), function.x[-1])
    return float(function(position))

