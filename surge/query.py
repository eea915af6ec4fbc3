"""surge query: critical heights and widths, Vmin, noise margin and ψ of one curve, read from its model file."""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from surge import interpolate, kit, model_file, psi as psi_module

CORNER = "tt"
LEVELS = (0, 1)
# The first width is Δc(VDD) by construction, so a gap larger than rounding means a garbled file.
DELTA_C_SHARE = 1e-9


class QueryError(Exception):
    """Bad input (status 2) or a curve that the run could not measure (status 1)."""

    def __init__(self, message, status=2):
        super().__init__(message)
        self.status = status


def add_parser(commands):
    parser = commands.add_parser(
        "query", help="critical height, critical width or the figures of one curve, from the model files",
    )
    parser.add_argument("--form", required=True, help=f"netlist form ({', '.join(kit.FORMS)})")
    parser.add_argument("--cell", required=True, help="cell without its library prefix, e.g. nand3_1")
    parser.add_argument("--pin", default=None, help="noise pin (default: the only one)")
    parser.add_argument("--side", default=None,
                        help="side inputs, e.g. B=1,C=1, or none (default: the pin's only side vector)")
    parser.add_argument("--state", default=None, help="steady output, high or low (default: the only one)")
    parser.add_argument("--load", default=None, help="load multiple, e.g. 1 or 4x (default: the smallest in the file)")
    parser.add_argument("--models", default="models",
                        help="folder that holds tt/<form>/<cell>.nrc.json (default: models, the committed study)")
    point = parser.add_mutually_exclusive_group()
    point.add_argument("--width", default=None, metavar="PS", help="pulse width at half height in ps")
    point.add_argument("--height", default=None, metavar="MV", help="pulse height from the rest rail in mV")
    return parser


# Reading the model file

def read_model(models, form, cell):
    if form not in kit.FORMS:
        raise QueryError(f"unknown form {form!r} (known: {', '.join(kit.FORMS)})")
    path = model_file.model_path(models, CORNER, form, cell)
    folder = path.parent
    if not path.exists():
        if not folder.is_dir():
            raise QueryError(f"no model folder {folder} (--models must name the folder that holds "
                             f"{CORNER}/<form>/<cell>.nrc.json)")
        cells = sorted(item.name.removesuffix(".nrc.json") for item in folder.glob("*.nrc.json"))
        known = ", ".join(cells) if cells else "none"
        raise QueryError(f"no model file {path} (cells with a model file in {folder}: {known})")
    try:
        model = model_file.load(path)
    except model_file.ModelError as error:
        raise QueryError(f"garbled model file: {error}") from error
    except (TypeError, AttributeError, KeyError, IndexError) as error:
        raise QueryError(f"garbled model file {path}: {type(error).__name__}: {error}") from error
    head = model["header"]
    if head["form"] != form or not str(head["cell"]).endswith(f"__{cell}"):
        raise QueryError(f"garbled model file {path}: its header names {head['cell']} of form {head['form']}")
    if not isinstance(model["curves"], list) or not model["curves"]:
        raise QueryError(f"garbled model file {path}: no list of curves")
    for key in ("vdd", "delta_max"):
        value = head[key]
        if not is_number(value) or value <= 0:
            raise QueryError(f"garbled model file {path}: header {key} is {value!r}, not a positive number")
    for index, curve in enumerate(model["curves"]):
        check_labels(path, index, curve)
    return path, model


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_labels(path, index, curve):
    where = f"garbled model file {path}: curve {index}"
    if not isinstance(curve["pin"], str) or not curve["pin"]:
        raise QueryError(f"{where}: pin {curve['pin']!r} is not a name")
    side = curve["side"]
    if not isinstance(side, dict) or any(type(level) is not int or level not in LEVELS for level in side.values()):
        raise QueryError(f"{where}: side {side!r} is not a map of pins to 0 or 1")
    if not isinstance(curve["state"], str) or not curve["state"]:
        raise QueryError(f"{where}: state {curve['state']!r} is not a name")
    if type(curve["load_multiple"]) is not int:
        raise QueryError(f"{where}: load_multiple {curve['load_multiple']!r} is not a whole number")


def check_figures(path, index, curve, vdd):
    where = f"garbled model file {path}: curve {index}"
    for key in ("vmin", "noise_margin", "delta_c", "tau", "load"):
        if not is_number(curve[key]) or curve[key] <= 0:
            raise QueryError(f"{where}: {key} is {curve[key]!r}, not a positive number")
    if curve["psi"] is not None and (not is_number(curve["psi"]) or curve["psi"] < 0):
        raise QueryError(f"{where}: psi is {curve['psi']!r}, not a number of at least 0")
    if curve["rest"] not in LEVELS or type(curve["rest"]) is not int:
        raise QueryError(f"{where}: rest {curve['rest']!r} is neither 0 nor 1")
    if curve["direction"] != ("rise" if curve["rest"] == 0 else "fall"):
        raise QueryError(f"{where}: direction {curve['direction']!r} does not fit rest {curve['rest']}")
    widths, heights = curve["widths"], curve["heights"]
    if abs(widths[0] - curve["delta_c"]) > DELTA_C_SHARE * curve["delta_c"]:
        raise QueryError(f"{where}: the first width {widths[0]:g} s is not delta_c {curve['delta_c']:g} s")
    if not all(0 < height <= vdd for height in heights):
        raise QueryError(f"{where}: a height lies outside 0 to VDD ({vdd:g} V)")
    if not curve["vmin"] < vdd:
        raise QueryError(f"{where}: vmin {curve['vmin']:g} V is not below VDD ({vdd:g} V)")


# Choosing the curve

def side_text(side):
    return ",".join(f"{pin}={level}" for pin, level in sorted(side.items())) or "none"


def parse_side(text):
    """A side vector from B=1,C=1 (commas or spaces); none or an empty text is the empty vector."""
    items = text.replace(",", " ").split()
    if items in ([], ["none"]):
        return {}
    side = {}
    for item in items:
        pin, equals, level = item.partition("=")
        if not equals or not pin or level not in ("0", "1") or pin in side:
            raise ValueError(item)
        side[pin] = int(level)
    return side


def parse_load(text):
    digits = text.strip().lower().removesuffix("x")
    if not digits.isdigit():
        raise ValueError(text)
    return int(digits)


def pick(curves, key, given, option, noun, where="", parse=None, show=str, default=None):
    """The curves whose key matches the given value, or the only value (or the default) when none is given."""
    values = []
    for curve in curves:
        if curve[key] not in values:
            values.append(curve[key])
    separator = " | " if key == "side" else ", "
    choices = separator.join(sorted(show(value) for value in values))
    if given is None:
        if default is not None:
            chosen = default(values)
        elif len(values) == 1:
            chosen = values[0]
        else:
            raise QueryError(f"more than one {noun}{where}, give one with --{option} (choices: {choices})")
    else:
        try:
            chosen = parse(given) if parse else given
        except ValueError:
            raise QueryError(f"garbled --{option} {given!r} (choices{where}: {choices})") from None
        if chosen not in values:
            raise QueryError(f"unknown {noun} {given!r}{where} (choices: {choices})")
    return [curve for curve in curves if curve[key] == chosen]


def choose_curve(model, path, arguments):
    """Index and record of the one curve that the pin, side, state and load name."""
    curves = [dict(curve, index=index) for index, curve in enumerate(model["curves"])]
    curves = pick(curves, "pin", arguments.pin, "pin", "pin")
    pin = curves[0]["pin"]
    curves = pick(curves, "side", arguments.side, "side", "side vector", f" for pin {pin}", parse_side, side_text)
    curves = pick(curves, "state", arguments.state, "state", "output state", f" for pin {pin}")
    curves = pick(curves, "load_multiple", arguments.load, "load", "load multiple", f" for pin {pin}",
                  parse_load, lambda value: f"{value}x", min)
    if len(curves) != 1:
        raise QueryError(f"garbled model file {path}: curves {', '.join(str(c['index']) for c in curves)} "
                         "share one pin, side, state and load")
    curve = curves[0]
    if curve["status"] != "ok":
        raise QueryError(f"{path}: curve {curve['index']} failed in the run (status {curve['status']!r}): "
                         f"{curve['reason'] or 'no reason given'}", status=1)
    check_figures(path, curve["index"], curve, model["header"]["vdd"])
    return curve


# Curve lookups

def width_at(widths, heights, height):
    """Smallest width at which the curve comes down to a height, on the interpolant that height_at uses."""
    function = interpolate.curve_function(widths, heights)
    logs = np.log(np.asarray(widths, dtype=float))
    for i in range(len(widths) - 1):
        upper, lower = heights[i] - height, heights[i + 1] - height
        if upper == 0:
            return float(widths[i])
        if upper > 0 == lower:
            return float(widths[i + 1])
        if upper > 0 > lower:
            root = brentq(lambda x: float(function(x)) - height, logs[i], logs[i + 1], xtol=1e-14)
            return math.exp(root)
    raise ValueError(f"height {height:g} V lies outside the curve")


def interval(widths, width):
    """Index of the curve interval that holds a width inside the curve."""
    return min(int(np.searchsorted(widths, width, side="right")) - 1, len(widths) - 2)


def number_argument(text, what, unit):
    try:
        value = float(text)
    except ValueError:
        raise QueryError(f"--{what} {text!r} is not a number of {unit}") from None
    if not math.isfinite(value) or value <= 0:
        raise QueryError(f"--{what} must be a positive number of {unit}, got {text!r}")
    return value


def ps(seconds):
    return f"{seconds * 1e12:.2f} ps"


def mv(volts):
    return f"{volts * 1e3:.1f} mV"


def point(widths, heights, i):
    return f"{ps(widths[i])} ({mv(heights[i])})"


def origin(widths, heights, given, value, width, method):
    """Where an answer comes from: the measured point that value is in given, or the interval around width."""
    if value in given:
        return f"a measured point of the curve ({given.index(value) + 1} of {len(widths)})"
    i = interval(widths, width)
    return f"{method} between {point(widths, heights, i)} and {point(widths, heights, i + 1)}"


def height_answer(curve, vdd, width):
    widths, heights = curve["widths"], curve["heights"]
    if width < widths[0]:
        return [f"critical height at {ps(width)}: none, no pulse up to VDD ({mv(vdd)}) flips the output, "
                f"because {ps(width)} is below delta_c(VDD) = {ps(widths[0])}"]
    if width > widths[-1]:
        return [f"critical height at {ps(width)}: not in the model, which ends at {point(widths, heights, -1)}",
                f"DC bound: Vmin = {mv(curve['vmin'])}, which the critical height approaches as the width grows"]
    height = interpolate.height_at(widths, heights, width)
    return [f"critical height at {ps(width)}: {mv(height)}",
            origin(widths, heights, widths, width, width, "PCHIP in (ln width, height)")]


def width_answer(curve, vdd, height):
    widths, heights = curve["widths"], curve["heights"]
    if height > vdd:
        raise QueryError(f"--height {height * 1e3:g} mV is above VDD ({mv(vdd)}), and the model holds pulse heights "
                         "up to VDD only")
    if height <= curve["vmin"]:
        return [f"critical width at {mv(height)}: none, no pulse of this height flips the output at any width, "
                f"because it is at or below Vmin = {mv(curve['vmin'])}"]
    if height < heights[-1]:
        return [f"critical width at {mv(height)}: beyond the last point of the curve, {point(widths, heights, -1)}",
                f"the height is above Vmin = {mv(curve['vmin'])}, so a pulse wide enough flips the output, "
                "but the model gives no width for it"]
    if height >= heights[0]:
        return [f"critical width at {mv(height)}: {ps(widths[0])}, delta_c(VDD), the first point of the curve "
                f"({mv(heights[0])})",
                f"narrower pulses up to VDD ({mv(vdd)}) do not flip the output"]
    width = width_at(widths, heights, height)
    return [f"critical width at {mv(height)}: {ps(width)}",
            origin(widths, heights, heights, height, width, "inverse of the PCHIP in (ln width, height)")]


def figures(curve, head):
    widths, heights = curve["widths"], curve["heights"]
    if curve["psi"] is None:
        try:
            value = psi_module.psi(widths, heights, head["vdd"], head["delta_max"])
        except ValueError as error:
            message = f"the model file holds no psi for this curve, and none can be computed: {error}"
            raise QueryError(message) from error
        psi_line = f"{value * 1e12:.1f} V*ps, computed from the curve points up to delta_max as surge run does"
    else:
        psi_line = f"{curve['psi'] * 1e12:.1f} V*ps, as stored in the model file"
    rows = [
        ("Vmin", mv(curve["vmin"])),
        ("noise margin", mv(curve["noise_margin"])),
        ("delta_c(VDD)", ps(curve["delta_c"])),
        ("psi", psi_line),
        ("delta_max", ps(head["delta_max"])),
        ("time constant", ps(curve["tau"])),
        ("points", f"{len(widths)}, from {point(widths, heights, 0)} to {point(widths, heights, -1)}"),
    ]
    return [f"{name:<15}{value}" for name, value in rows]


def describe(head, path, curve):
    rail = "0 V" if curve["rest"] == 0 else "VDD"
    pulse = "rising" if curve["direction"] == "rise" else "falling"
    return (f"curve: {head['form']} {head['cell']} pin {curve['pin']}, side {side_text(curve['side'])}, "
            f"output {curve['state']}, pin at {rail} with a {pulse} pulse, "
            f"load {curve['load_multiple']}x ({curve['load'] * 1e15:.3f} fF), {path}")


def answer(arguments):
    """Lines of the answer; QueryError for bad input, a garbled file or a failed curve."""
    path, model = read_model(Path(arguments.models), arguments.form, arguments.cell)
    head = model["header"]
    width = None if arguments.width is None else number_argument(arguments.width, "width", "ps") * 1e-12
    height = None if arguments.height is None else number_argument(arguments.height, "height", "mV") * 1e-3
    curve = choose_curve(model, path, arguments)
    lines = [describe(head, path, curve)]
    if width is not None:
        lines += height_answer(curve, head["vdd"], width)
    elif height is not None:
        lines += width_answer(curve, head["vdd"], height)
    else:
        lines += figures(curve, head)
    return lines


def run(arguments, out=None, err=None):
    out = out or sys.stdout
    err = err or sys.stderr
    try:
        lines = answer(arguments)
    except QueryError as error:
        print(f"error: {error}", file=err)
        return error.status
    for line in lines:
        print(line, file=out)
    return 0
