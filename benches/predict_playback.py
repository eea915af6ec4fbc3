#!/usr/bin/env python3
"""Playback of a prediction file in ngspice against signoff's netlist of the target cell."""

import argparse
import json
import math
import os
import sys
import threading
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
for place in (ROOT, BENCHES):
    if str(place) not in sys.path:
        sys.path.insert(0, str(place))

import nrc_playback as nominal  # noqa: E402
from surge.spice import SpiceError  # noqa: E402

BadInput = nominal.BadInput
Unchecked = nominal.Unchecked

FORMAT = "surge-predict 1"
STUDIES = ("load", "drive")
LATER_STUDIES = ("length", "vddvt")
FIGURES = ("curves", "skipped", "width_error_ratio", "height_error_mv", "psi_error_pct")
HEADER_FIELDS = ("format", "cell", "vdd", "temperature", "eta", "pulse", "window", "delta_max", "studies")
CURVE_FIELDS = (
    "pin", "side", "state", "rest", "direction", "load", "load_multiple", "base", "calibration",
    "c_d", "c_d_charge", "w_base", "w", "beta1", "beta2", "vmin", "delta_c", "widths", "heights",
    "psi", "psi_closed_form",
)

# figures
WIDTH_SHARE = 0.10
WIDTH_FLOOR = 2e-12
# the product measures a curve out to max(Δmax, 4 Δc(VDD))
RANGE_FACTOR = 4

# A trial that fails is tried once more, in a fresh ngspice process, at a
# quarter of the bench's maximum step.
RETRY_STEP_SHARE = 0.25

CHECKED = ("checked", "state mismatch", "unsensitized")


# Points and figures

def height_check_widths(widths):
    """A tenth of the way into the first interval, where the curve is steepest, then one third and two thirds
    of every interval in ln Δ, the last one included."""
    return [nominal.interval_point(widths, 0, 1 / 10), *nominal.unseen_widths(widths)]


def width_check_intervals(heights):
    """Intervals of the steep first half of the curve, at least one."""
    intervals = len(heights) - 1
    return list(range(max(1, math.ceil(intervals / 2))))


def width_check_heights(heights):
    """Heights halfway between consecutive predicted heights in the first half."""
    return [0.5 * (heights[i] + heights[i + 1]) for i in width_check_intervals(heights)]


height_error_mv = nominal.height_error_mv


def width_error_ratio(predicted, direct):
    return abs(predicted - direct) / max(WIDTH_SHARE * direct, WIDTH_FLOOR)


def psi_error_pct(predicted, direct):
    # A ψ of 0 says the curve starts past Δmax, so only both at 0 agree.
    if predicted == 0 or direct == 0:
        return 0.0 if predicted == direct else math.inf
    return 100 * abs(predicted - direct) / direct


def offset_end(delta_c, delta_max):
    return max(delta_max, RANGE_FACTOR * delta_c)


# Inputs

@dataclass
class Setting:
    prediction: dict
    path: Path
    cell: str
    vdd: float
    eta: float
    delta_max: float
    shape: nominal.Shape
    header: Path
    netlist: Path
    folder: Path
    ports: list
    output: str
    studies: list


def parse_eta(text):
    try:
        eta = float(text)
    except ValueError:
        raise BadInput(f"eta {text!r} is not a number") from None
    if not 0 < eta < 1:
        raise BadInput(f"eta {text} lies outside 0 to 1")
    return eta


def statements(text):
    """Lines of a netlist with their continuations joined, comments left out."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def top_cells(text):
    """Subcircuits of a netlist that no other subcircuit of it instantiates."""
    defined, used = [], set()
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            defined.append(words[1])
        elif words[0][0].lower() == "x":
            masters = [word for word in words[1:] if "=" not in word]
            if masters:
                used.add(masters[-1].lower())
    return [name for name in defined if name.lower() not in used]


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_prediction(path):
    if not path.is_file():
        raise BadInput(f"no prediction file {path}")
    try:
        prediction = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BadInput(f"{path} is not JSON ({error})") from None
    if not isinstance(prediction, dict) or not isinstance(prediction.get("header"), dict):
        raise BadInput(f"{path} has no header table")
    head = prediction["header"]
    if head.get("format") != FORMAT:
        raise BadInput(f"format {head.get('format')!r}, expected {FORMAT!r}")
    missing = [key for key in HEADER_FIELDS if key not in head]
    if missing:
        raise BadInput("header has no " + ", ".join(missing))
    if not isinstance(head["cell"], str):
        raise BadInput(f"header cell {head['cell']!r} is not a name")
    for key in ("vdd", "temperature", "eta", "delta_max"):
        if not is_number(head[key]):
            raise BadInput(f"header {key} is not a number: {head[key]!r}")
    if head["delta_max"] <= 0:
        raise BadInput("header delta_max must be positive")
    return prediction


def read_studies(prediction):
    head, body = prediction["header"], prediction.get("studies")
    names = head["studies"]
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise BadInput(f"header studies is not a list of names: {names!r}")
    if len(set(names)) != len(names):
        raise BadInput(f"header studies names one twice: {names}")
    for name in names:
        if name in LATER_STUDIES:
            raise BadInput(f"study {name} is not implemented by this bench")
        if name not in STUDIES:
            raise BadInput(f"unknown study {name!r}")
    if not isinstance(body, dict) or sorted(body) != sorted(names):
        found = sorted(body) if isinstance(body, dict) else body
        raise BadInput(f"the file holds studies {found!r}, its header names {names}")
    for name in names:
        study = body[name]
        if not isinstance(study, dict) or not isinstance(study.get("curves"), list):
            raise BadInput(f"study {name} has no list of curves")
        if not study["curves"]:
            raise BadInput(f"study {name} holds no curve")
    return names


def check_curve(study, index, curve, vdd, ports):
    where = f"{study} curve {index}"
    if not isinstance(curve, dict):
        raise BadInput(f"{where} is not a table")
    missing = [key for key in CURVE_FIELDS if key not in curve]
    if missing:
        raise BadInput(f"{where} has no " + ", ".join(missing))
    if curve["state"] not in ("high", "low"):
        raise BadInput(f"{where}: state {curve['state']!r}")
    if curve["rest"] not in (0, 1) or isinstance(curve["rest"], bool):
        raise BadInput(f"{where}: rest level {curve['rest']!r}")
    if curve["direction"] != ("rise" if curve["rest"] == 0 else "fall"):
        raise BadInput(f"{where}: direction {curve['direction']!r} does not leave rest level {curve['rest']}")
    side = curve["side"]
    if not isinstance(side, dict) or any(level not in (0, 1) or isinstance(level, bool) for level in side.values()):
        raise BadInput(f"{where}: side vector {side!r}")
    if not isinstance(curve["pin"], str) or curve["pin"] in side:
        raise BadInput(f"{where}: pin {curve['pin']!r}")
    known = {port.upper() for port in ports}
    unknown = sorted(pin for pin in [curve["pin"], *side] if pin.upper() not in known)
    if unknown:
        raise BadInput(f"{where}: the netlist's cell has no port " + ", ".join(unknown))
    if not is_number(curve["load"]) or curve["load"] <= 0:
        raise BadInput(f"{where}: load {curve['load']!r} is not a positive number")
    if not is_number(curve["vmin"]) or not 0 < curve["vmin"] < vdd:
        raise BadInput(f"{where}: vmin {curve['vmin']!r} outside 0 to VDD")
    if not is_number(curve["delta_c"]) or curve["delta_c"] <= 0:
        raise BadInput(f"{where}: delta_c {curve['delta_c']!r} is not a positive number")
    if not is_number(curve["psi"]) or curve["psi"] < 0:
        raise BadInput(f"{where}: psi {curve['psi']!r} is not a number of at least 0")

    widths, heights = curve["widths"], curve["heights"]
    if not isinstance(widths, list) or not isinstance(heights, list) or len(widths) < 2 or len(widths) != len(heights):
        raise BadInput(f"{where}: widths and heights are not two lists of one length, at least 2")
    if not all(map(is_number, widths + heights)):
        raise BadInput(f"{where}: a width or height is not a number")
    if widths[0] <= 0 or any(b <= a for a, b in zip(widths[:-1], widths[1:])):
        raise BadInput(f"{where}: widths are not positive and rising")


def read_setting(arguments, environ):
    missing = [name for name in nominal.ENVIRONMENT if not environ.get(name)]
    if missing:
        raise BadInput("environment lacks " + ", ".join(missing))
    header, netlist, folder = (Path(environ[name]) for name in nominal.ENVIRONMENT[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise BadInput(f"no file {path}")
    if not folder.is_dir():
        raise BadInput(f"no run folder {folder}")
    vdd = nominal.number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temperature = nominal.number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    eta = parse_eta(arguments.eta)

    path = Path(arguments.predict)
    prediction = read_prediction(path)
    head = prediction["header"]
    if abs(head["vdd"] - vdd) > 1e-6 * vdd:
        raise BadInput(f"the prediction is for VDD {head['vdd']:g} V, the corner runs at {vdd:g} V")
    if abs(head["temperature"] - temperature) > 0.01:
        raise BadInput(f"the prediction is for {head['temperature']} C, the corner runs at {temperature:g} C")
    shape = nominal.read_shape(head)
    studies = read_studies(prediction)

    cell = head["cell"]
    text = netlist.read_text()
    tops = top_cells(text)
    if [name.lower() for name in tops] != [cell.lower()]:
        raise BadInput(f"the prediction is for {cell}, signoff's netlist holds {' '.join(tops) or 'no cell'}")
    ports = nominal.subckt_ports(text, cell)
    for study in studies:
        for index, curve in enumerate(prediction["studies"][study]["curves"]):
            check_curve(study, index, curve, vdd, ports)

    inputs = {pin.upper() for study in studies for curve in prediction["studies"][study]["curves"]
              for pin in [curve["pin"], *curve["side"]]}
    others = [port for port in ports if port.upper() not in inputs and port.upper() not in nominal.POWER_PORTS]
    if len(others) != 1:
        raise BadInput(f"cannot tell the output of {cell} among ports {' '.join(ports)}")
    return Setting(prediction, path, cell, vdd, eta, head["delta_max"], shape, header.resolve(), netlist.resolve(),
                   folder, ports, others[0], studies)


# One curve in ngspice

class PredictBench(nominal.CurveBench):
    """The NRC playback trials, with one retry of a failed trial in a fresh process."""

    def __init__(self, folder, name, setting, curve):
        super().__init__(folder, name, setting, curve, title="prediction playback")
        self.folder, self.name = folder, name
        self.deck = nominal.deck_text(setting, curve, "prediction playback")
        self.retries = 0

    def extreme(self, width, height, step_share=None):
        try:
            return super().extreme(width, height, step_share)
        except SpiceError:
            self.retries += 1
            self.session.close()
            self.session = nominal.Session(self.folder, self.deck, deck_name=f"{self.name}.sp",
                                           log_name=f"{self.name}.retry{self.retries}.log")
            share = nominal.STEP_SHARE if step_share is None else step_share
            return super().extreme(width, height, RETRY_STEP_SHARE * share)


@dataclass
class CurveResult:
    study: str
    index: int
    label: str
    status: str = "checked"
    reason: str = ""
    pin: str = ""
    side: dict = field(default_factory=dict)
    state: str = ""
    load: float | None = None
    load_multiple: int | None = None
    rest_output: float | None = None
    tau: float | None = None
    height_checks: list = field(default_factory=list)
    width_checks: list = field(default_factory=list)
    delta_c_predicted: float | None = None
    delta_c: float | None = None
    direct_widths: list = field(default_factory=list)
    direct_heights: list = field(default_factory=list)
    psi_predicted: float | None = None
    psi_direct: float | None = None
    psi_error_pct: float | None = None
    trials: int = 0
    retries: int = 0
    low_end_moves: int = 0
    seconds: float = 0.0


def curve_label(study, index, curve):
    side = " ".join(f"{pin}{level}" for pin, level in sorted(curve["side"].items()))
    multiple = "" if curve["load_multiple"] is None else f" (x{curve['load_multiple']})"
    return (f"{study} {index}: pin {curve['pin']}, side {side or 'none'}, {curve['state']}, "
            f"{curve['load'] * 1e15:.4g} fF{multiple}")


def height_checks(bench, predicted, vmin, vdd, result):
    for width in height_check_widths(predicted.widths):
        expected = predicted.height(width)
        direct = bench.critical_height(width, vmin, guess=expected)
        bound = direct is None
        if bound:
            # no flip up to the bracket top, so the error is at least this
            direct = vdd + nominal.ABOVE_VDD
        result.height_checks.append({"width": width, "predicted": expected, "direct": direct, "at_least": bound,
                                     "error_mv": height_error_mv(expected, direct)})


def width_checks(bench, predicted, longest, result):
    for height in width_check_heights(list(predicted.heights)):
        expected = predicted.width(height)
        direct = bench.critical_width(height, expected, longest, stop_share=nominal.WIDTH_STOP_SHARE)
        bound = direct is None
        if bound:
            if expected >= longest:
                raise Unchecked(f"no flip at {height:.4f} V up to {longest:.4g} s, beyond the predicted width")
            direct = longest
        result.width_checks.append({"height": height, "predicted": expected, "direct": direct, "at_least": bound,
                                    "ratio": width_error_ratio(expected, direct),
                                    "error_pct": 100 * (expected - direct) / direct})


def psi_check(bench, predicted, curve, vmin, vdd, delta_max, longest, result):
    result.delta_c = bench.critical_width(vdd, curve["delta_c"], longest, stop=nominal.DELTA_C_STOP)
    if result.delta_c is None:
        raise Unchecked("a full-height pulse no longer flips the output at the window length")
    if result.delta_c >= delta_max:
        result.psi_direct = 0.0
    else:
        widths = nominal.offset_grid(result.delta_c, offset_end(result.delta_c, delta_max), len(predicted.widths),
                                     predicted.widths)
        heights = []
        for width in widths:
            # outside the predicted curve the full bracket is searched
            inside = predicted.widths[0] <= width <= predicted.widths[-1]
            height = bench.critical_height(width, vmin, guess=predicted.height(width) if inside else None)
            if height is None:
                raise Unchecked(f"no flip up to {vdd + nominal.ABOVE_VDD:.3f} V at {width:.4g} s on the offset grid")
            heights.append(height)
        result.direct_widths, result.direct_heights = widths, heights
        result.psi_direct = nominal.psi_trapezoid(widths, heights, vdd, delta_max)
    result.psi_error_pct = psi_error_pct(result.psi_predicted, result.psi_direct)


def play_curve(bench, setting, curve, result):
    vdd = setting.vdd
    predicted = nominal.ModelCurve(curve["widths"], curve["heights"])
    result.delta_c_predicted, result.psi_predicted = curve["delta_c"], curve["psi"]

    longest = nominal.circuit_checks(bench, curve, vdd, result)
    if longest is None:
        return
    height_checks(bench, predicted, curve["vmin"], vdd, result)
    width_checks(bench, predicted, longest, result)
    psi_check(bench, predicted, curve, curve["vmin"], vdd, setting.delta_max, longest, result)


def summary(result):
    if result.status != "checked":
        return f"{result.label}: {result.status}, {result.reason}"
    heights = max(check["error_mv"] for check in result.height_checks)
    ratios = max(check["ratio"] for check in result.width_checks)
    return (f"{result.label}: tau {result.tau * 1e12:.2f} ps, delta_c {result.delta_c * 1e12:.2f} ps, "
            f"height error {heights:.2f} mV at worst of {len(result.height_checks)}, "
            f"width ratio {ratios:.3f} at worst of {len(result.width_checks)}, psi error {result.psi_error_pct:.3f} %, "
            f"{result.trials} trials in {result.seconds:.1f} s")


def play(setting, workers):
    curves = [(study, index, curve) for study in setting.studies
              for index, curve in enumerate(setting.prediction["studies"][study]["curves"])]
    lock = threading.Lock()

    def run(item, folder):
        study, index, curve = item
        result = CurveResult(study, index, curve_label(study, index, curve),
                             **{key: curve[key] for key in ("pin", "side", "state", "load", "load_multiple")})
        started = time.perf_counter()
        bench = None
        try:
            bench = PredictBench(folder, f"{study}{index}", setting, curve)
            play_curve(bench, setting, curve, result)
        except (SpiceError, Unchecked, OSError, ValueError) as error:
            result.status, result.reason = "unchecked", str(error)
        finally:
            if bench is not None:
                result.trials, result.retries, result.low_end_moves = bench.trials, bench.retries, bench.low_end_moves
                bench.close()
        result.seconds = time.perf_counter() - started
        with lock:
            print(summary(result), file=sys.stderr, flush=True)
        return result

    return nominal.in_pool(curves, setting.folder, workers, run)


def study_figures(count, results):
    """Figures of one study, leaving out those that no curve reached.

    A curve that fails its rest or sensitisation check counts as checked, and
    it makes every error figure of its study infinite.
    """
    checked = [result for result in results if result.status in CHECKED]
    values = {"curves": len(checked), "skipped": count - len(checked)}
    failed = any(result.status in ("state mismatch", "unsensitized") for result in results)
    found = {
        "width_error_ratio": [check["ratio"] for result in results for check in result.width_checks],
        "height_error_mv": [check["error_mv"] for result in results for check in result.height_checks],
        "psi_error_pct": [result.psi_error_pct for result in results if result.psi_error_pct is not None],
    }
    for name, numbers in found.items():
        if failed:
            numbers = numbers + [math.inf]
        if numbers:
            values[name] = nominal.worst(numbers)
    return values


def figures(setting, results):
    return {study: study_figures(len(setting.prediction["studies"][study]["curves"]),
                                 [result for result in results if result.study == study])
            for study in setting.studies}


def printed(value):
    return format(value, ".6g") if isinstance(value, float) else str(value)


def arguments_of(argv):
    parser = argparse.ArgumentParser(description="Play a prediction file back against signoff's netlist.")
    parser.add_argument("--predict", required=True, help="prediction file (JSON)")
    parser.add_argument("--eta", required=True, help="output threshold share of VDD")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="curves played at once (default: usable cores)")
    return parser.parse_args(argv)


def main(argv=None, environ=None):
    arguments = arguments_of(argv)
    environ = os.environ if environ is None else environ
    try:
        if arguments.jobs < 1:
            raise BadInput(f"--jobs {arguments.jobs}: at least one worker is needed")
        setting = read_setting(arguments, environ)
    except BadInput as error:
        print(f"predict_playback: error: {error}", file=sys.stderr)
        return 2
    head_eta = setting.prediction["header"]["eta"]
    if head_eta != setting.eta:
        print(f"predict_playback: the prediction was made at eta {head_eta}, played back at {setting.eta}",
              file=sys.stderr)

    results = play(setting, min(arguments.jobs, os.cpu_count() or 1))
    values = figures(setting, results)
    for study in setting.studies:
        for name in FIGURES:
            if name in values[study]:
                print(f"{study}_{name} = {printed(values[study][name])}")

    record = {"prediction": str(setting.path), "cell": setting.cell, "eta": setting.eta,
              "delta_max": setting.delta_max, "figures": values, "curves": [asdict(result) for result in results]}
    (setting.folder / "predict_playback.json").write_text(json.dumps(record, indent=1) + "\n")

    left_out = [result for result in results if result.status != "checked"]
    for result in left_out:
        print(f"predict_playback: {result.label} not played back to its end: {result.status}, {result.reason}",
              file=sys.stderr)
    return 1 if left_out else 0


if __name__ == "__main__":
    sys.exit(main())
