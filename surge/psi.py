"""Susceptibility: the area between VDD and the curve up to the integration limit."""

import numpy as np

from surge import interpolate


def psi(widths, heights, vdd, delta_max):
    """ψ in V·s by the trapezoidal rule over the curve's own widths.

    Below the first width no pulse up to VDD flips the cell, so the curve
    adds nothing there; a curve that starts beyond the limit has ψ = 0.
    """
    widths = [float(w) for w in widths]
    heights = [float(h) for h in heights]
    if delta_max <= 0:
        raise ValueError("the integration limit must be positive")
    if len(widths) < 2:
        raise ValueError("a curve needs at least two widths")
    if widths[0] >= delta_max:
        return 0.0
    if widths[-1] < delta_max:
        raise ValueError(f"the curve ends at {widths[-1]:g} s, short of the limit {delta_max:g} s")

    inside = [(w, h) for w, h in zip(widths, heights) if w < delta_max]
    inside.append((delta_max, interpolate.height_at(widths, heights, delta_max)))
    x = np.array([w for w, _ in inside])
    y = vdd - np.array([h for _, h in inside])
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))
