#!/usr/bin/env python3
"""Playback of an NRC model file in ngspice against signoff's netlist of the cell.

The searches here are a second implementation on purpose. Only the pipe driver
(surge.spice.Session) and the model file reader (surge.model_file.load) are
shared with the product.
"""

import argparse
import json
import math
import os
import queue
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if sys.path[0] != str(ROOT):
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
from scipy.interpolate import PchipInterpolator  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

from surge import model_file  # noqa: E402
from surge.spice import Session, SpiceError  # noqa: E402

FIGURES = (
    "curves", "unsensitized", "state_mismatch", "wrong_side",
    "height_error_mv", "width_error_ratio", "psi_error_pct",
)
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
POWER_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# pulse and window that this bench implements
PULSE_SHAPE = "symmetric trapezoid from an ideal source"
PULSE_WIDTH = "at half height"
WINDOW_END = "end of the trailing edge plus time_constants output time constants"
SHAPE_TOLERANCE = 1e-9

# circuit checks
REST_TOLERANCE = 0.10
CHECK_TAUS = 20
# test current of the rest op, which a driven output barely notices and a floating one follows off its rail
REST_PULL = 1e-6
STEP_EDGE = 1e-12
TAU_SHARE = 1 - math.exp(-1)
TAU_FIRST_STOP = 200e-12
TAU_POINTS = 1000
TAU_TRIES = 6
END_TOLERANCE = 1e-6

# Maximum time step of every trial, as a share of the pulse width. It is the
# bench's own and never read from the file under test, so a file measured at a
# coarser step is judged against this one. At the knees of the mux2i_1 S curves
# at 4x load in the three forms, halving it moved no critical height by more
# than 0.88 mV, where a share of 1/40 read up to 14.6 mV high
# (tests/cases/knee_step/knee_step.txt).
STEP_SHARE = 1 / 160

# searches, limited by count
HEIGHT_STOP = 0.5e-3
BELOW_VMIN = 20e-3
ABOVE_VDD = 50e-3
GUESS_SPAN = 5e-3
# doubling moves of a guess bracket end, after which the end goes to the full bracket
GUESS_MOVES = 4
LOW_END_STEP = 0.1
DELTA_C_STOP = 0.1e-12
WIDTH_STOP_SHARE = 1e-3
BRACKET_FACTOR = 1.25
SHORTEST_WIDTH = 0.05e-12
SEARCH_STEPS = 40

# figures
SIDE_MARGIN = 0.01
OFFSET_CLEARANCE = 0.01
WIDTH_SHARE = 0.05
WIDTH_FLOOR = 2e-12
PSI_AGREEMENT = 1e-6


class BadInput(Exception):
    """A missing or garbled input file, setting or argument."""


class Unchecked(Exception):
    """A check on one curve that could not run to its end."""


def num(value):
    return format(float(value), ".10g")


# Unseen points

def interval_point(widths, interval, fraction):
    """Width at a fraction of one interval of the curve, in ln Δ."""
    left, right = math.log(widths[interval]), math.log(widths[interval + 1])
    return math.exp(left + fraction * (right - left))


def unseen_widths(widths):
    """One third and two thirds of every interval, the last one included."""
    return [interval_point(widths, i, fraction) for i in range(len(widths) - 1) for fraction in (1 / 3, 2 / 3)]


def height_check_points(widths):
    """A tenth and a third of the way into the first interval, where the curve is steepest, and two later points."""
    intervals = len(widths) - 1
    points = [(0, 1 / 10), (0, 1 / 3), (intervals // 4, 1 / 3), (intervals // 2, 2 / 3)]
    return list(dict.fromkeys(points))


def width_check_points(widths):
    """Two unseen points in the steep first half, apart from the height checks."""
    intervals = len(widths) - 1
    half = max(1, math.ceil(intervals / 2))
    taken = height_check_points(widths)
    candidates = [(0, 2 / 3), (1, 1 / 3), (1, 2 / 3), (0, 1 / 3), (0, 1 / 6), (0, 5 / 6)]
    chosen = [point for point in candidates if point[0] < half and point not in taken]
    return chosen[:2]


def offset_grid(first, last, count, model_widths, clearance=OFFSET_CLEARANCE):
    """count widths from first to last, log-spaced inside, none within clearance of a model width.

    The interior is shifted as a whole by a share of a grid step, the share
    nearest one half that clears every model width. When no shift clears them
    all, as on a densely refined curve, the points still too close are moved
    one by one to the nearest clear place between their neighbours.
    """
    if count < 2 or not 0 < first < last:
        raise ValueError(f"no offset grid of {count} widths from {first:g} to {last:g} s")
    model = np.asarray(model_widths, dtype=float)
    step = math.log(last / first) / (count - 1)

    def clear(width):
        return bool(np.all(np.abs(width - model) > clearance * model))

    def interior(shift):
        return [first * math.exp((k + shift) * step) for k in range(1, count - 1)]

    shifts = sorted((k / 100 for k in range(-95, 96)), key=lambda shift: (abs(shift - 0.5), shift))
    for shift in shifts:
        points = interior(shift)
        if all(map(clear, points)):
            return [first, *points, last]

    points = [first, *interior(0.5), last]
    for k in range(1, count - 1):
        if clear(points[k]):
            continue
        lower, upper = points[k - 1], points[k + 1]
        for j in range(1, 400):
            moved = [points[k] * math.exp(sign * j * clearance / 5) for sign in (1, -1)]
            fits = [width for width in moved if lower < width < upper and clear(width)]
            if fits:
                points[k] = fits[0]
                break
        else:
            raise ValueError(f"no clear place for the offset width near {points[k]:g} s")
    return points


# Model and figures

class ModelCurve:
    """PCHIP in (ln Δ, H) over the model's own points, and its inverse."""

    def __init__(self, widths, heights):
        self.widths = np.asarray(widths, dtype=float)
        self.heights = np.asarray(heights, dtype=float)
        self.logs = np.log(self.widths)
        self.function = PchipInterpolator(self.logs, self.heights, extrapolate=False)

    def height(self, width):
        if not self.widths[0] <= width <= self.widths[-1]:
            raise ValueError(f"width {width:g} s lies outside the model curve")
        return float(self.function(math.log(width)))

    def width(self, height):
        """Smallest width at which the model comes down to this height."""
        for i in range(len(self.widths) - 1):
            upper, lower = self.heights[i] - height, self.heights[i + 1] - height
            if upper == 0:
                return float(self.widths[i])
            if upper > 0 >= lower:
                root = brentq(lambda x: float(self.function(x)) - height, self.logs[i], self.logs[i + 1], xtol=1e-14)
                return math.exp(root)
        raise ValueError(f"height {height:.4f} V lies outside the model curve")


def psi_trapezoid(widths, heights, vdd, delta_max):
    """ψ in V·s, H = VDD below the first width and PCHIP at Δmax."""
    widths = np.asarray(widths, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if widths[0] >= delta_max:
        return 0.0
    if widths[-1] < delta_max:
        raise ValueError(f"the curve ends at {widths[-1]:g} s, short of Δmax {delta_max:g} s")
    inside = widths < delta_max
    end = float(PchipInterpolator(np.log(widths), heights, extrapolate=False)(math.log(delta_max)))
    x = np.append(widths[inside], delta_max)
    y = vdd - np.append(heights[inside], end)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def height_error_mv(model_height, direct_height):
    return 1e3 * abs(model_height - direct_height)


def width_error_ratio(model_width, direct_width):
    return abs(model_width - direct_width) / max(WIDTH_SHARE * direct_width, WIDTH_FLOOR)


def psi_error_pct(psi_model, psi_direct):
    # Past Δmax both sides must be exactly 0, which a percentage of 0 cannot say.
    if psi_direct == 0:
        return 0.0 if psi_model == 0 else math.inf
    return 100 * abs(psi_model - psi_direct) / psi_direct


def worst(values):
    values = list(values)
    if not values:
        raise ValueError("no value to take the worst of")
    return max(values)


def flipped(extreme, vdd, state, eta):
    if state == "high":
        return extreme <= vdd - eta * vdd
    return extreme >= eta * vdd


# Inputs

@dataclass
class Shape:
    """Pulse and window of the model file, as shares of the pulse width."""

    delay: float
    edge: float
    flat: float
    window_taus: float

    def stop(self, width, tau):
        return (self.delay + 2 * self.edge + self.flat) * width + self.window_taus * tau


@dataclass
class Setting:
    model: dict
    path: Path
    cell: str
    vdd: float
    eta: float
    delta_max: float
    shape: Shape
    header: Path
    netlist: Path
    folder: Path
    ports: list
    output: str


def subckt_ports(text, cell):
    # Comment and blank lines may sit inside a continuation, as ngspice reads it.
    statement = None
    for raw in text.splitlines():
        line = raw.strip()
        if statement is not None and (not line or line.startswith("*")):
            continue
        if line.startswith("+") and statement is not None:
            statement += " " + line[1:].strip()
            continue
        if statement is not None:
            break
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            statement = line
    if statement is None:
        raise BadInput(f"the netlist holds no .subckt {cell}")
    return [word for word in statement.split()[2:] if "=" not in word]


def number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BadInput(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise BadInput(f"{what} is not finite")
    return value


def header_number(table, key, where):
    if key not in table:
        raise BadInput(f"header {where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BadInput(f"header {where} {key} is not a number: {value!r}")
    return float(value)


def read_shape(head):
    """Pulse and window from the model header; a shape we do not implement is refused.

    The header's time step is not read: every trial takes the bench's own STEP_SHARE.
    """
    pulse, window = head.get("pulse"), head.get("window")
    if not isinstance(pulse, dict):
        raise BadInput(f"header pulse is not a table: {pulse!r}")
    if not isinstance(window, dict):
        raise BadInput(f"header window is not a table: {window!r}")
    if pulse.get("shape") != PULSE_SHAPE:
        raise BadInput(f"pulse shape {pulse.get('shape')!r} is not implemented here, only {PULSE_SHAPE!r}")
    if pulse.get("width") != PULSE_WIDTH:
        raise BadInput(f"pulse width {pulse.get('width')!r} is not implemented here, only {PULSE_WIDTH!r}")

    delay, edge, flat = (header_number(pulse, f"{name}_per_width", "pulse") for name in ("delay", "edge", "flat"))
    if delay < 0 or edge <= 0 or flat < 0:
        raise BadInput(f"pulse delay {delay:g}, edge {edge:g} and flat {flat:g} per width out of range")
    # the width at half height of a symmetric trapezoid is one edge plus the flat top
    if abs(edge + flat - 1) > SHAPE_TOLERANCE:
        raise BadInput(f"pulse edge {edge:g} plus flat {flat:g} per width is not the width at half height")

    taus = header_number(window, "time_constants", "window")
    if taus <= 0:
        raise BadInput(f"window time_constants {taus:g} must be positive")
    if window.get("end") != WINDOW_END:
        raise BadInput(f"window end {window.get('end')!r} is not implemented here, only {WINDOW_END!r}")
    return Shape(delay, edge, flat, taus)


def check_curve(index, curve, vdd, delta_max):
    where = f"curve {index}"
    if curve["state"] not in ("high", "low"):
        raise BadInput(f"{where}: state {curve['state']!r}")
    if curve["rest"] not in (0, 1):
        raise BadInput(f"{where}: rest level {curve['rest']!r}")
    if curve["direction"] != ("rise" if curve["rest"] == 0 else "fall"):
        raise BadInput(f"{where}: direction {curve['direction']!r} does not leave rest level {curve['rest']}")
    if not isinstance(curve["side"], dict) or any(level not in (0, 1) for level in curve["side"].values()):
        raise BadInput(f"{where}: side vector {curve['side']!r}")
    if curve["pin"] in curve["side"]:
        raise BadInput(f"{where}: pin {curve['pin']} is also a side input")
    if number(curve["load"], f"{where} load") <= 0:
        raise BadInput(f"{where}: load must be positive")
    if not 0 < number(curve["vmin"], f"{where} vmin") < vdd:
        raise BadInput(f"{where}: vmin outside 0 to VDD")
    if number(curve["delta_c"], f"{where} delta_c") <= 0:
        raise BadInput(f"{where}: delta_c must be positive")
    for height in curve["heights"]:
        number(height, f"{where} height")
    psi_field = number(curve["psi"], f"{where} psi")
    try:
        psi = psi_trapezoid(curve["widths"], curve["heights"], vdd, delta_max)
    except ValueError as error:
        raise BadInput(f"{where}: {error}") from None
    if abs(psi - psi_field) > PSI_AGREEMENT * max(abs(psi), abs(psi_field)):
        raise BadInput(f"{where}: psi field {psi_field:.10g} V*s, recomputed {psi:.10g} V*s")


def read_setting(arguments, environ):
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise BadInput("environment lacks " + ", ".join(missing))
    header, netlist, folder = (Path(environ[name]) for name in ENVIRONMENT[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise BadInput(f"no file {path}")
    if not folder.is_dir():
        raise BadInput(f"no run folder {folder}")
    vdd = number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temperature = number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    if not 0 < arguments.eta < 1:
        raise BadInput(f"eta {arguments.eta} lies outside 0 to 1")

    try:
        model = model_file.load(arguments.model)
    except model_file.ModelError as error:
        raise BadInput(str(error)) from None
    head = model["header"]
    model_vdd = number(head["vdd"], "header vdd")
    delta_max = number(head["delta_max"], "header delta_max")
    if abs(model_vdd - vdd) > 1e-6 * vdd:
        raise BadInput(f"the model file is for VDD {model_vdd:g} V, the corner runs at {vdd:g} V")
    if "temperature" not in head:
        raise BadInput("header has no temperature")
    if abs(number(head["temperature"], "header temperature") - temperature) > 0.01:
        raise BadInput(f"the model file is for {head['temperature']} C, the corner runs at {temperature:g} C")
    if delta_max <= 0:
        raise BadInput("header delta_max must be positive")
    shape = read_shape(head)
    for index, curve in enumerate(model["curves"]):
        if curve["status"] == "ok":
            check_curve(index, curve, vdd, delta_max)

    cell = str(head["cell"])
    ports = subckt_ports(netlist.read_text(), cell)
    inputs = {pin.upper() for curve in model["curves"] for pin in [curve["pin"], *curve["side"]]}
    known = {port.upper() for port in ports}
    if inputs - known:
        raise BadInput(f"{cell} has no port " + ", ".join(sorted(inputs - known)))
    others = [port for port in ports if port.upper() not in inputs and port.upper() not in POWER_PORTS]
    if len(others) != 1:
        raise BadInput(f"cannot tell the output of {cell} among ports {' '.join(ports)}")
    return Setting(model, Path(arguments.model), cell, vdd, arguments.eta, delta_max, shape,
                   header.resolve(), netlist.resolve(), folder, ports, others[0])


# One curve in ngspice

def deck_text(setting, curve, title="NRC playback"):
    levels = {pin.upper(): level for pin, level in curve["side"].items()}
    pin = curve["pin"].upper()
    rest = setting.vdd * curve["rest"]
    lines = [
        f"* SURGE {title} of {setting.cell}, pin {curve['pin']}, output {curve['state']}",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        f"vpower vdd 0 {num(setting.vdd)}",
        f"vnoise in_{pin.lower()} 0 dc {num(rest)} pulse({num(rest)} {num(rest)} 0 1p 1p 1p 1)",
    ]
    nodes = []
    for port in setting.ports:
        name = port.upper()
        if name in POWER_PORTS:
            nodes.append(POWER_PORTS[name])
        elif name == setting.output.upper():
            nodes.append("out")
        else:
            nodes.append(f"in_{name.lower()}")
            if name != pin:
                lines.append(f"vside_{name.lower()} in_{name.lower()} 0 dc {num(setting.vdd * levels[name])}")
    lines += [f"xdut {' '.join(nodes)} {setting.cell}", f"cload out 0 {num(curve['load'])}", "ipull out 0 dc 0",
              ".end", ""]
    return "\n".join(lines)


class CurveBench:
    """Trials on one curve's circuit, in an ngspice process of its own."""

    def __init__(self, folder, name, setting, curve, title="NRC playback"):
        self.vdd = setting.vdd
        self.eta = setting.eta
        self.state = curve["state"]
        self.pin = curve["pin"].lower()
        self.rest = setting.vdd * curve["rest"]
        self.rising = curve["rest"] == 0
        self.shape = setting.shape
        self.tau = None
        self.trials = 0
        self.low_end_moves = 0
        self.session = Session(folder, deck_text(setting, curve, title), deck_name=f"{name}.sp", log_name=f"{name}.log")

    def close(self):
        self.session.close()

    def rest_output(self):
        """DC output with the test current drawn toward the rail opposite the labelled one."""
        pull = REST_PULL if self.state == "high" else -REST_PULL
        self.session.checked(f"alter ipull dc = {num(pull)}")
        return self.session.values(
            "op\nlet pb_rest = v(out)\nprint pb_rest\nalter ipull dc = 0\ndestroy all", ["pb_rest"]
        )["pb_rest"]

    def time_constant(self):
        """Input 50 % to output (1 - 1/e) of the swing for a full-swing step; None if the output never gets there."""
        other = self.vdd - self.rest
        target = self.vdd * (1 - TAU_SHARE) if self.state == "high" else self.vdd * TAU_SHARE
        trigger = "rise" if self.rising else "fall"
        reached = "fall" if self.state == "high" else "rise"
        function = "vecmin" if self.state == "high" else "vecmax"
        stop = TAU_FIRST_STOP
        for _ in range(TAU_TRIES):
            step = stop / TAU_POINTS
            self._run(
                f"alter @vnoise[pulse] = [ {num(self.rest)} {num(other)} {num(STEP_EDGE)} "
                f"{num(STEP_EDGE)} {num(STEP_EDGE)} 1 2 ]\n"
                f"tran {num(step)} {num(stop)} 0 {num(step)}",
                stop,
            )

            # A failed meas prints an error line, so we run it only once the
            # output is seen past the target. Every error line then fails the curve.
            far = self.session.values(f"let pb_far = {function}(v(out))\nprint pb_far", ["pb_far"])["pb_far"]
            if not (far < target if self.state == "high" else far > target):
                self.session.checked("destroy all")
                stop *= 4
                continue
            tau = self.session.values(
                f"meas tran pb_tau trig v(in_{self.pin}) val={num(self.vdd / 2)} {trigger}=1 "
                f"targ v(out) val={num(target)} {reached}=1\nprint pb_tau\ndestroy all",
                ["pb_tau"],
            )["pb_tau"]
            if tau > 0:
                return tau
            stop *= 4
        return None

    def _run(self, commands, stop):
        """Run a transient and check that it reached its stop time."""
        self.trials += 1
        values = self.session.values(
            f"{commands}\nlet pb_end = time[length(time)-1]\nprint pb_end", ["pb_end"]
        )
        if abs(values["pb_end"] - stop) > END_TOLERANCE * stop:
            self.session.checked("destroy all")
            raise SpiceError(f"transient stopped at {values['pb_end']:g} s of {stop:g} s")

    def extreme(self, width, height, step_share=None):
        shape = self.shape
        peak = self.rest + height if self.rising else self.rest - height
        stop = shape.stop(width, self.tau)
        step = (STEP_SHARE if step_share is None else step_share) * width
        self._run(
            f"alter @vnoise[pulse] = [ {num(self.rest)} {num(peak)} {num(shape.delay * width)} "
            f"{num(shape.edge * width)} {num(shape.edge * width)} {num(shape.flat * width)} {num(2 * stop)} ]\n"
            f"tran {num(step)} {num(stop)} 0 {num(step)}",
            stop,
        )
        function = "vecmin" if self.state == "high" else "vecmax"
        values = self.session.values(f"let pb_extreme = {function}(v(out))\nprint pb_extreme\ndestroy all", ["pb_extreme"])
        return values["pb_extreme"]

    def flips(self, width, height):
        return flipped(self.extreme(width, height), self.vdd, self.state, self.eta)

    def _bisect_height(self, width, low, high):
        flip_seen = hold_seen = False
        for _ in range(SEARCH_STEPS):
            if high - low <= HEIGHT_STOP:
                return low, high, flip_seen, hold_seen
            middle = 0.5 * (low + high)
            if self.flips(width, middle):
                high, flip_seen = middle, True
            else:
                low, hold_seen = middle, True
        raise Unchecked(f"height search at {width:.4g} s did not close in {SEARCH_STEPS} steps")

    def _hold_below(self, width, flipping):
        """A holding low end below a height seen to flip, stepping down by LOW_END_STEP to 0."""
        high = flipping
        for _ in range(SEARCH_STEPS):
            if high <= 0:
                raise Unchecked(f"a pulse of height 0 flips the output at {width:.4g} s")
            self.low_end_moves += 1
            low = max(0.0, high - LOW_END_STEP)
            if not self.flips(width, low):
                return low, high
            high = low
        raise Unchecked(f"no height at {width:.4g} s holds the output")

    def _move_out(self, width, end, bound, flip):
        """Moves one end of a guess bracket toward bound until its trial flips, or holds for flip False.

        The step starts at the bracket width and doubles, and after GUESS_MOVES
        moves the end goes to the bound. Gives the last end passed over (or
        None) and the end found (None when the bound too is on the wrong side).
        """
        passed, step = None, 2 * GUESS_SPAN
        for move in range(GUESS_MOVES + 2):
            if self.flips(width, end) == flip:
                return passed, end
            if end == bound:
                break
            passed = end
            if move == GUESS_MOVES:
                end = bound
            elif bound > end:
                end = min(end + step, bound)
            else:
                end = max(end - step, bound)
            step *= 2
        return passed, None

    def critical_height(self, width, vmin, guess=None):
        """Smallest height seen to flip, to 0.5 mV; None when the bracket top does not flip.

        Without a guess the search starts from the full bracket, Vmin - 20 mV
        to VDD + 50 mV. A guess only places the first bracket, 5 mV either side
        of it, and both of its ends are tried before the bisection.
        """
        floor, top = vmin - BELOW_VMIN, self.vdd + ABOVE_VDD
        if guess is None:
            return self._full_height(width, floor, top)
        if not math.isfinite(guess):
            raise Unchecked(f"height guess {guess!r} at {width:.4g} s")

        centre = min(max(guess, floor), top)
        low, high = max(centre - GUESS_SPAN, floor), min(centre + GUESS_SPAN, top)
        held, high = self._move_out(width, high, top, True)
        if high is None:
            return None
        if held is not None:
            low = held
        else:
            flipping, low = self._move_out(width, low, floor, False)
            if flipping is not None:
                high = flipping
            if low is None:
                # the model's Vmin is far off, as in the full search
                low, high = self._hold_below(width, floor)
        low, high, _, _ = self._bisect_height(width, low, high)
        return high

    def _full_height(self, width, floor, top):
        low, high, flip_seen, hold_seen = self._bisect_height(width, floor, top)
        if not flip_seen and not self.flips(width, high):
            return None
        if not hold_seen and self.flips(width, low):
            # A low end that flips means the model's Vmin is far off. We move
            # it down and search again, so the figures show by how much.
            low, high = self._hold_below(width, low)
            low, high, _, _ = self._bisect_height(width, low, high)
        return high

    def critical_width(self, height, guess, longest, stop_share=0.0, stop=0.0):
        """Smallest width seen to flip at this height; None when even the longest width does not."""
        high = min(guess * BRACKET_FACTOR, longest)
        low = high / BRACKET_FACTOR**2
        low_holds = False
        for _ in range(SEARCH_STEPS):
            if self.flips(high, height):
                break
            if high >= longest:
                return None
            low, high, low_holds = high, min(2 * high, longest), True
        else:
            raise Unchecked(f"no flipping width at {height:.4f} V")
        for _ in range(SEARCH_STEPS):
            if low_holds or not self.flips(low, height):
                break
            high, low = low, low / 2
            if low < SHORTEST_WIDTH:
                raise Unchecked(f"pulses of {height:.4f} V flip the output at every width tried")
        else:
            raise Unchecked(f"no holding width at {height:.4f} V")
        for _ in range(SEARCH_STEPS):
            if high - low <= max(stop, stop_share * high):
                return high
            middle = 0.5 * (low + high)
            if self.flips(middle, height):
                high = middle
            else:
                low = middle
        raise Unchecked(f"width search at {height:.4f} V did not close in {SEARCH_STEPS} steps")


# Playback of one curve

@dataclass
class CurveResult:
    index: int
    label: str
    status: str = "checked"
    reason: str = ""
    rest_output: float | None = None
    tau: float | None = None
    wrong_side: int = 0
    side_trials: list = field(default_factory=list)
    height_checks: list = field(default_factory=list)
    width_checks: list = field(default_factory=list)
    delta_c: float | None = None
    direct_widths: list = field(default_factory=list)
    direct_heights: list = field(default_factory=list)
    psi_model: float | None = None
    psi_direct: float | None = None
    psi_error_pct: float | None = None
    low_end_moves: int = 0
    trials: int = 0
    seconds: float = 0.0


def curve_label(curve):
    side = " ".join(f"{pin}{level}" for pin, level in sorted(curve["side"].items()))
    return f"pin {curve['pin']}, side {side or 'none'}, {curve['state']}, x{curve['load_multiple']}"


def circuit_checks(bench, curve, vdd, result):
    """Rest state, step response and a long full-height pulse; the longest search width, or None on a failed check."""
    result.rest_output = bench.rest_output()
    rail = vdd if curve["state"] == "high" else 0.0
    if abs(result.rest_output - rail) > REST_TOLERANCE * vdd:
        result.status, result.reason = "state mismatch", f"output rests at {result.rest_output:.3f} V"
        return None
    result.tau = bench.time_constant()
    if result.tau is None:
        result.status, result.reason = "unsensitized", "the output does not follow a full-swing step"
        return None
    bench.tau = result.tau
    longest = CHECK_TAUS * result.tau
    if not bench.flips(longest, vdd):
        result.status, result.reason = "unsensitized", "a full-height pulse as long as the window does not flip the output"
        return None
    return longest


def play_curve(bench, setting, curve, result):
    vdd = setting.vdd
    model = ModelCurve(curve["widths"], curve["heights"])
    vmin = curve["vmin"]

    # state and sensitisation
    longest = circuit_checks(bench, curve, vdd, result)
    if longest is None:
        return

    # pulses either side of the curve
    for width in unseen_widths(model.widths):
        height = model.height(width)
        for factor, must_flip in ((1 + SIDE_MARGIN, True), (1 - SIDE_MARGIN, False)):
            flips = bench.flips(width, factor * height)
            result.side_trials.append({"width": width, "height": factor * height, "flips": flips, "expected": must_flip})
            if flips != must_flip:
                result.wrong_side += 1

    # critical height at unseen widths
    for interval, fraction in height_check_points(model.widths):
        width = interval_point(model.widths, interval, fraction)
        expected = model.height(width)
        direct = bench.critical_height(width, vmin, guess=expected)
        bound = direct is None
        if bound:
            # no flip up to the bracket top, so the error is at least this
            direct = vdd + ABOVE_VDD
        result.height_checks.append({"width": width, "model": expected, "direct": direct, "at_least": bound,
                                     "error_mv": height_error_mv(expected, direct)})

    # critical width at unseen heights
    for interval, fraction in width_check_points(model.widths):
        height = model.height(interval_point(model.widths, interval, fraction))
        expected = model.width(height)
        direct = bench.critical_width(height, expected, longest, stop_share=WIDTH_STOP_SHARE)
        bound = direct is None
        if bound:
            if expected >= longest:
                raise Unchecked(f"no flip at {height:.4f} V up to {longest:.4g} s, beyond the model width")
            direct = longest
        result.width_checks.append({"height": height, "model": expected, "direct": direct, "at_least": bound,
                                    "ratio": width_error_ratio(expected, direct)})

    # susceptibility from a direct curve on an offset grid
    result.delta_c = bench.critical_width(vdd, curve["delta_c"], longest, stop=DELTA_C_STOP)
    if result.delta_c is None:
        raise Unchecked("a full-height pulse no longer flips the output at the window length")
    result.psi_model = psi_trapezoid(model.widths, model.heights, vdd, setting.delta_max)
    if result.delta_c >= setting.delta_max:
        result.psi_direct = 0.0
    else:
        last = float(model.widths[-1])
        if result.delta_c >= last:
            raise Unchecked("the direct Δc(VDD) lies beyond the model's last width")
        widths = offset_grid(result.delta_c, last, len(model.widths), model.widths)
        heights = []
        for width in widths:
            # below the model's first width the full bracket is searched
            guess = model.height(width) if model.widths[0] <= width <= model.widths[-1] else None
            height = bench.critical_height(width, vmin, guess=guess)
            if height is None:
                raise Unchecked(f"no flip up to {vdd + ABOVE_VDD:.3f} V at {width:.4g} s on the offset grid")
            heights.append(height)
        result.direct_widths, result.direct_heights = widths, heights
        result.psi_direct = psi_trapezoid(widths, heights, vdd, setting.delta_max)
    result.psi_error_pct = psi_error_pct(result.psi_model, result.psi_direct)


def summary(result):
    if result.status != "checked":
        return f"{result.label}: {result.status}, {result.reason}"
    heights = ", ".join(f"{check['error_mv']:.2f}" for check in result.height_checks)
    ratios = ", ".join(f"{check['ratio']:.3f}" for check in result.width_checks)
    return (f"{result.label}: tau {result.tau * 1e12:.2f} ps, delta_c {result.delta_c * 1e12:.2f} ps, "
            f"wrong side {result.wrong_side} of {len(result.side_trials)}, height error {heights} mV, "
            f"width ratio {ratios}, psi error {result.psi_error_pct:.3f} %, "
            f"{result.trials} trials in {result.seconds:.1f} s")


def in_pool(items, folder, workers, work):
    """work(item, run_folder) for every item, in order, with one run folder per worker."""
    folders = queue.Queue()
    for k in range(max(1, min(workers, len(items)))):
        folders.put(folder / f"w{k}")

    def run(item):
        place = folders.get()
        try:
            return work(item, place)
        finally:
            folders.put(place)

    with ThreadPoolExecutor(max_workers=folders.qsize()) as pool:
        return list(pool.map(run, items))


def play(setting, workers):
    curves = [(index, curve) for index, curve in enumerate(setting.model["curves"]) if curve["status"] == "ok"]
    lock = threading.Lock()

    def run(item, folder):
        index, curve = item
        result = CurveResult(index, curve_label(curve))
        started = time.perf_counter()
        bench = None
        try:
            bench = CurveBench(folder, f"curve{index}", setting, curve)
            play_curve(bench, setting, curve, result)
        except (SpiceError, Unchecked, OSError) as error:
            result.status, result.reason = "unchecked", str(error)
        finally:
            if bench is not None:
                result.trials, result.low_end_moves = bench.trials, bench.low_end_moves
                bench.close()
        result.seconds = time.perf_counter() - started
        with lock:
            print(summary(result), file=sys.stderr, flush=True)
        return result

    return in_pool(curves, setting.folder, workers, run)


def figures(model, results):
    """Figures over the played curves; those that no curve reached are left out."""
    values = {
        "curves": sum(curve["status"] == "ok" for curve in model["curves"]),
        "unsensitized": sum(result.status == "unsensitized" for result in results),
        "state_mismatch": sum(result.status == "state mismatch" for result in results),
    }
    reached = [result for result in results if result.status in ("checked", "unchecked")]
    if reached:
        values["wrong_side"] = sum(result.wrong_side for result in reached)
    heights = [check["error_mv"] for result in results for check in result.height_checks]
    ratios = [check["ratio"] for result in results for check in result.width_checks]
    psis = [result.psi_error_pct for result in results if result.psi_error_pct is not None]
    for name, found in (("height_error_mv", heights), ("width_error_ratio", ratios), ("psi_error_pct", psis)):
        if found:
            values[name] = worst(found)
    return values


def arguments_of(argv):
    parser = argparse.ArgumentParser(description="Play an NRC model file back against signoff's netlist.")
    parser.add_argument("--model", required=True, help="NRC model file (JSON)")
    parser.add_argument("--eta", required=True, type=float, help="output threshold share of VDD")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="curves played at once (default: usable cores)")
    return parser.parse_args(argv)


def main(argv=None, environ=None):
    arguments = arguments_of(argv)
    environ = os.environ if environ is None else environ
    try:
        setting = read_setting(arguments, environ)
    except BadInput as error:
        print(f"nrc_playback: {error}", file=sys.stderr)
        return 2
    if arguments.workers < 1:
        print("nrc_playback: at least one worker is needed", file=sys.stderr)
        return 2
    model_eta = setting.model["header"]["eta"]
    if model_eta != setting.eta:
        print(f"nrc_playback: the model file was made at eta {model_eta}, played back at {setting.eta}", file=sys.stderr)

    results = play(setting, min(arguments.workers, os.cpu_count() or 1))
    values = figures(setting.model, results)
    for name in FIGURES:
        if name in values:
            print(f"{name} = {format(values[name], '.6g') if isinstance(values[name], float) else values[name]}")

    record = {"model": str(setting.path), "eta": setting.eta, "figures": values, "curves": [asdict(r) for r in results]}
    (setting.folder / "playback.json").write_text(json.dumps(record, indent=1) + "\n")

    failed = [curve for curve in setting.model["curves"] if curve["status"] != "ok"]
    left_out = [result for result in results if result.status != "checked"]
    for curve in failed:
        print(f"nrc_playback: {curve_label(curve)} has status {curve['status']} in the model file", file=sys.stderr)
    for result in left_out:
        print(f"nrc_playback: {result.label} not played back: {result.status}, {result.reason}", file=sys.stderr)
    return 1 if failed or left_out or not results else 0


if __name__ == "__main__":
    sys.exit(main())
