"""Prediction of shifted curves from a base curve: the load and drive studies, with ψ by equation 11."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from surge import __version__, capacitance, interpolate, kit, liberty_read, model_file, nrc, psi as psi_module, run

FORMAT = "surge-predict 1"
CORNER = run.CORNER
STUDIES = tuple(kit.PREDICT_STUDIES)

# load study
LOAD_TARGETS = (2, 4)
LOAD_CALIBRATION = 3

# drive study
DRIVE_BASE = "inv_1"
DRIVE_LOAD = 10e-15
DRIVE_CALIBRATION_LOAD = 5e-15
DRIVE_MULTIPLES = (1, 4)

EQUATIONS = {"load": "9 and 10 with W fixed", "drive": "8, 9 and 10"}
CALIBRATION = {
    "load": f"a direct curve of each base curve at {LOAD_CALIBRATION} times its 1x load, never checked",
    "drive": f"direct curves of {DRIVE_BASE} at {DRIVE_CALIBRATION_LOAD * 1e15:g} fF, never checked",
}

# heights of the base curve that the calibration curve must reach
FIT_LEAST_POINTS = 3
# the paper's one-C_d fit: grid points in ln ρ, then golden-section steps
SINGLE_GRID = 400
SINGLE_STEPS = 60

# Studies that a full study found to miss, left out of the prediction files and
# listed in signoff/pending with their measured error; (form, cell, study): reason
KNEE = "its height error at the knee of a predicted curve exceeds 10 mV"
BELOW_CALIBRATION = ("its height error exceeds 10 mV where the load per unit width lies below the "
                     "5 fF calibration")
LEFT_OUT = {
    ("hd", "a21oi_2", "load"): KNEE,
    ("hd", "mux2i_1", "load"): KNEE,
    ("hd", "xor2_1", "load"): KNEE,
    ("hd", "ebufn_2", "load"): KNEE,
    ("hdll", "a21oi_2", "load"): KNEE,
    ("hdll", "xor2_1", "load"): KNEE,
    ("hdll", "ebufn_2", "load"): KNEE,
    ("hdll", "mux2i_1", "load"): KNEE,
    ("hd", "inv_2", "drive"): BELOW_CALIBRATION,
    ("hd", "inv_4", "drive"): BELOW_CALIBRATION,
    ("hd", "inv_8", "drive"): BELOW_CALIBRATION,
    ("hdll", "inv_2", "drive"): BELOW_CALIBRATION,
    ("hdll", "inv_4", "drive"): BELOW_CALIBRATION,
    ("hdll", "inv_8", "drive"): BELOW_CALIBRATION,
}
LEFT_OUT_FOLDER = "left_out"
PAPER_FOLDER = "paper"


class FitError(Exception):
    """A calibration that no C_d of the equations fits."""


class PredictError(Exception):
    """A base or calibration curve that is missing, failed or garbled."""


# networks

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise PredictError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def network_width(netlist, output, state):
    """Total width (w·m·mult, in the netlist's length unit) of the devices that pull the output away from its state.

    An output-high curve is pulled down by the nfets, an output-low curve up by
    the pfets; only devices with a drain or source on the output count.
    """
    polarity = "nfet" if state == "high" else "pfet"
    total = 0.0
    for line in netlist.splitlines():
        match = DEVICE.match(line.strip())
        if not match or polarity not in match.group(5).lower():
            continue
        drain, source = match.group(1), match.group(3)
        if output not in (drain, source):
            continue
        values = {key.lower(): value for key, value in PARAMETER.findall(match.group(6))}
        if "w" not in values:
            raise PredictError(f"device line without w: {line.strip()}")
        width = spice_number(values["w"])
        for key in ("m", "mult"):
            width *= spice_number(values.get(key, "1"))
        total += width
    if total <= 0:
        raise PredictError(f"no {polarity} touches the output {output}")
    return total


# the equations

def width_factor(base_load, target_load, c_d, width_ratio=1.0):
    """β2 of equations 8 to 10: (W_b/W)·(C_L' + W·C_d)/(C_L + W_b·C_d), with W = width_ratio·W_b."""
    return (target_load + width_ratio * c_d) / (width_ratio * (base_load + c_d))


def factor_of_ratio(ratio, base_load, calibration_load, target_load, width_ratio=1.0):
    """β2 at a target from the width ratio ρ that the calibration load gave, through equations 8 to 10.

    With C_d = (C_cal − ρ·C_base)/(ρ − 1) put into width_factor, β2 is linear
    in ρ and stays defined at ρ = 1, where C_d itself is infinite.
    """
    return ((target_load * (ratio - 1) + width_ratio * (calibration_load - ratio * base_load))
            / (width_ratio * (calibration_load - base_load)))


def c_d_of(ratio, base_load, calibration_load):
    """The C_d at which one cell scales by ratio from base_load to calibration_load (same W); None at ρ = 1."""
    if ratio == 1:
        return None
    return (calibration_load - ratio * base_load) / (ratio - 1)


def checked_curve(record, what):
    """Widths and heights of a measured curve record; PredictError when it can't serve."""
    if not isinstance(record, dict):
        raise PredictError(f"{what}: no curve record")
    if record.get("status") != "ok":
        raise PredictError(f"{what}: the curve failed ({record.get('reason') or 'no reason given'})")
    try:
        widths, heights = interpolate._checked(record.get("widths"), record.get("heights"))
    except (TypeError, ValueError) as error:
        raise PredictError(f"{what}: {error}") from None
    for key in ("vmin", "delta_c"):
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PredictError(f"{what}: {key} is {value!r}")
    return [float(w) for w in widths], [float(h) for h in heights]


def width_at_height(curve, height):
    """Critical width at a height inside the curve's range, by its own interpolant; None outside it."""
    widths, heights = curve
    if any(right >= left for left, right in zip(heights, heights[1:])):
        raise FitError("the calibration curve's heights do not fall at every width, so a height has no one width")
    if not heights[-1] <= height <= heights[0]:
        return None
    if height == heights[0]:
        return widths[0]
    function = interpolate.curve_function(widths, heights)

    # Search between the interpolant's own knots. math.log can differ from
    # numpy's log by an ulp, which puts an end outside the interpolant (NaN),
    # and the cubic can miss the last height by an ulp, so an end that is
    # already at the height by rounding is the answer.
    low, high = function.x[0], function.x[-1]
    if float(function(high)) >= height:
        return widths[-1]
    return math.exp(brentq(lambda x: float(function(x)) - height, low, high))


@dataclass
class Calibration:
    """The width ratio of the calibration curve to the base curve at every base height."""

    ratios: list
    held: list  # True where the calibration curve does not reach that height and the nearest ratio stands in

    @property
    def fitted(self):
        return self.held.count(False)


def fit_ratios(base, calibration):
    """ρ = Δ_cal(H)/Δ_base(H) at every point of the base curve.

    Both curves start at their Δc(VDD), the width at which a full-height pulse
    just flips, so their first points pair up whatever heights the bisections
    ended at. A height that the calibration curve does not reach takes the ρ of
    the nearest height that it does.
    """
    widths, heights = base
    found = []
    for index, (width, height) in enumerate(zip(widths, heights)):
        other = calibration[0][0] if index == 0 else width_at_height(calibration, height)
        found.append(None if other is None else other / width)
    known = [index for index, value in enumerate(found) if value is not None]
    if len(known) < FIT_LEAST_POINTS:
        raise FitError(f"the calibration curve reaches {len(known)} heights of the base curve, "
                       f"fewer than {FIT_LEAST_POINTS}")
    ratios = [found[min(known, key=lambda k: (abs(k - index), k))] for index in range(len(found))]
    return Calibration(ratios, [value is None for value in found])


def height_residuals(base, calibration, ratio, vdd):
    """Predicted less direct height at every calibration width that the base curve scaled by ratio covers.

    A calibration width below the scaled Δc(VDD) is predicted not to flip up to
    VDD, so VDD stands for its predicted height.
    """
    widths, heights = base
    function = interpolate.curve_function(widths, heights)
    residuals = []
    for width, height in zip(*calibration):
        scaled = width / ratio
        if scaled < widths[0]:
            residuals.append(vdd - height)
        elif scaled <= widths[-1]:
            residuals.append(float(function(math.log(scaled))) - height)
    return np.array(residuals)


def fit_single_ratio(base, calibration, vdd, low, high):
    """The one ρ in [low, high] whose scaled base curve meets the calibration curve best, least squares in height.

    This is the paper's form, one C_d a curve. A coarse log grid picks the
    neighbourhood and golden sections refine it; both are counts.
    """
    if not 0 < low < high:
        raise FitError(f"empty ratio range ({low:g}, {high:g})")

    def cost(log_ratio):
        residuals = height_residuals(base, calibration, math.exp(log_ratio), vdd)
        if len(residuals) < FIT_LEAST_POINTS:
            return math.inf
        return float(np.mean(residuals ** 2))

    grid = np.linspace(math.log(low), math.log(high), SINGLE_GRID)
    costs = [cost(x) for x in grid]
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]):
        raise FitError(f"the calibration curve shares fewer than {FIT_LEAST_POINTS} widths with the scaled base curve")
    a, b = grid[max(best - 1, 0)], grid[min(best + 1, SINGLE_GRID - 1)]
    golden = (math.sqrt(5) - 1) / 2
    c, d = b - golden * (b - a), a + golden * (b - a)
    for _ in range(SINGLE_STEPS):
        if cost(c) <= cost(d):
            b, d = d, c
            c = b - golden * (b - a)
        else:
            a, c = c, d
            d = a + golden * (b - a)
    return math.exp(0.5 * (a + b))


def carried_psi(widths, heights, vdd, delta_max, beta1, beta2):
    """ψ' = β1·β2·ψ_base(Δmax/β2), equation 11 with the upper limit carried along, for one β2."""
    limit = delta_max / beta2
    if widths[-1] < limit and widths[0] < limit:
        raise PredictError(f"the base curve ends at {widths[-1] * 1e12:.2f} ps, short of "
                           f"delta_max/beta2 = {limit * 1e12:.2f} ps")
    return beta1 * beta2 * psi_module.psi(widths, heights, vdd, limit)


def closed_form_psi(widths, heights, vmin, vdd, delta_max, beta1, beta2):
    """The paper's ψ = β·ψ_base + (1 − β)(VDD − Vmin)·Δmax, which assumes the base curve at Vmin by Δmax."""
    if widths[0] < delta_max and widths[-1] < delta_max:
        raise PredictError(f"the base curve ends at {widths[-1] * 1e12:.2f} ps, short of delta_max "
                           f"{delta_max * 1e12:.2f} ps, which the closed form needs")
    beta = beta1 * beta2
    return beta * psi_module.psi(widths, heights, vdd, delta_max) + (1 - beta) * (vdd - vmin) * delta_max


def scaled_psi(widths, heights, factors, vdd, delta_max):
    """ψ of the predicted curve, equation 1 over its points (β1 = 1, every width scaled by its own β2).

    Each trapezoid of the base curve is stretched by the β2 of its ends and the
    upper limit is carried along, so with one β2 for every point this is
    exactly equation 11 in the form β2·ψ_base(Δmax/β2).
    """
    if len(set(factors)) == 1:
        return carried_psi(widths, heights, vdd, delta_max, 1.0, factors[0])
    scaled = [factor * width for factor, width in zip(factors, widths)]
    if scaled[0] < delta_max and scaled[-1] < delta_max:
        raise PredictError(f"the predicted curve ends at {scaled[-1] * 1e12:.2f} ps, short of "
                           f"delta_max {delta_max * 1e12:.2f} ps, so the base curve does not reach far enough")
    return psi_module.psi(scaled, heights, vdd, delta_max)


def predicted_points(base_curve, factors):
    """(β2_i·Δ_i) of every base point; PredictError when a factor is not positive or the widths fold."""
    widths, _ = base_curve
    if len(factors) != len(widths) or not all(math.isfinite(f) and f > 0 for f in factors):
        raise PredictError("the width factors are not one positive number for every base point")
    predicted = [factor * width for factor, width in zip(factors, widths)]
    if any(right <= left for left, right in zip(predicted, predicted[1:])):
        raise PredictError("folded prediction: the width factors make the predicted widths fall")
    return predicted


def curve_summary(cell, record):
    return {
        "cell": cell,
        "load": record["load"],
        "load_multiple": record["load_multiple"] or None,
        "vmin": record["vmin"],
        "delta_c": record["delta_c"],
        "widths": record["widths"],
        "heights": record["heights"],
        "psi": record["psi"],
    }


def calibration_summary(cell, record):
    summary = curve_summary(cell, record)
    return {key: summary[key] for key in ("cell", "load", "load_multiple", "widths", "heights")}


# jobs

@dataclass(frozen=True)
class CurveJob:
    form: str
    cell: str
    spec: nrc.CurveSpec
    reach: float = None

    @property
    def key(self):
        return (self.form, self.cell, self.spec.label, self.spec.load, self.reach)


def calibration_spec(spec, load, multiple):
    return nrc.CurveSpec(pin=spec.pin, side=dict(spec.side), state=spec.state, rest=spec.rest,
                         load_multiple=multiple, load=load)


def measure_curves(study, jobs, delta_max, records, progress, tally):
    """Run curve jobs, the longest reach first, into records by job key."""
    order = sorted(jobs, key=lambda job: -(job.reach or 0))
    tally["curves"] += len(order)
    results = study.pool.map(
        lambda folder, job: run.curve_job(study, folder, job.form, job.cell, job.spec, delta_max, job.reach),
        order, done=run.counter(progress, len(order),
                                lambda job, result: run.describe_curve((job.form, job.cell, job.spec), result)),
    )
    tally["cached"] += sum(bool(run.cached_mark(result)) for result in results)
    for job, result in zip(order, results):
        records[job.key] = (run.failed_record(job.spec, run.failure(result)) if isinstance(result, Exception)
                            else result["curve"])


def fixed_spec(spec, load):
    """The spec at a load in F that is no multiple of the pin's capacitance (load_multiple 0)."""
    return nrc.CurveSpec(pin=spec.pin, side=dict(spec.side), state=spec.state, rest=spec.rest,
                         load_multiple=0, load=load)


def output_capacitance_job(study, folder, form, cell, spec):
    """C_d by charge over swing at the output, under the curve's rest levels."""
    context = study.deck_context(form, cell)
    levels = dict(spec.side)
    levels[spec.pin] = spec.rest

    def work(folder):
        return {"c_d": capacitance.output_capacitance(folder, context, context["vdd"], levels)}

    return study.cached(folder, "output capacitance", context, {"levels": levels}, work)


def drive_reach(delta_max, capacitances, form):
    """How far the drive study's base curves must run: Δmax over the least β2 of any target.

    β2 moves monotonically with C_d between its values at C_d = 0 and at
    C_d -> ∞ (which is 1), so the least of those bounds it for any fit.
    """
    least = 1.0
    for cell in kit.PREDICT_STUDIES["drive"]:
        ratio = inverter_strength(cell) / inverter_strength(DRIVE_BASE)
        own = capacitances[(form, cell)]["A"]
        for load in (DRIVE_LOAD, *(multiple * own for multiple in DRIVE_MULTIPLES)):
            least = min(least, width_factor(DRIVE_LOAD, load, 0.0, ratio))
    return delta_max / least


def inverter_strength(cell):
    match = re.fullmatch(r"inv_(\d+)", cell)
    if not match:
        raise PredictError(f"{cell} is not an inverter of the drive study")
    return int(match.group(1))


# the run

@dataclass
class Plan:
    forms: tuple
    studies: dict  # study -> target cells


def predict_path(root, form, cell):
    return Path(root) / CORNER / form / f"{cell}.predict.json"


def side_path(root, form, cell, folder):
    return Path(root) / CORNER / form / folder / f"{cell}.predict.json"


def header(form, cell, vdd, temp, delta_max, study, studies):
    info = kit.form_info(form)
    return {
        "format": FORMAT,
        "generator": "surge predict, surge/predict.py; generated, do not edit",
        "surge_version": __version__,
        "library": info.library,
        "form": form,
        "cell": kit.cell_name(info.library, cell),
        "corner": CORNER,
        "vdd": vdd,
        "temperature": temp,
        "eta": nrc.ETA,
        "pulse": model_file.PULSE,
        "window": model_file.WINDOW,
        "delta_max": delta_max,
        "delta_c_resolution": nrc.WIDTH_STOP,
        "units": {"time": "s", "voltage": "V", "capacitance": "F", "psi": "V*s"},
        "sha256": {"netlist": study.netlist_shas[form], "models": study.model_shas},
        "studies": list(studies),
    }


def describe_charge(job, result):
    form, cell, spec = job
    reason = run.failure(result)
    head = f"output capacitance {form} {cell} {spec.label}"
    if reason:
        return f"{head}: failed: {reason}"
    return f"{head}: {result['c_d'] * 1e15:.3f} fF{run.cached_mark(result)}"


def predict(forms, studies, build="build", out_root=None, workers=None, out=None, progress=None):
    """Measure the base and calibration curves, fit, and write the prediction files; the exit status."""
    plan = Plan(tuple(forms), {study: tuple(cells) for study, cells in studies.items() if cells})

    def work(workers, out, progress, tally):
        return measure(plan, build, out_root, workers, out, progress, tally)

    return run.timed("surge predict", work, build, workers, out, progress)


def measure(plan, build, out_root, workers, out, progress, tally):
    study = run.Study(build, workers)
    tally["kept"] = study.kept
    out_root = Path(out_root or Path(build) / "predict")
    targets = sorted({(form, cell) for form in plan.forms for cells in plan.studies.values() for cell in cells},
                     key=lambda job: (plan.forms.index(job[0]), kit.PREDICT_STUDIES["load"].index(job[1])
                                      if job[1] in kit.PREDICT_STUDIES["load"] else 99, job[1]))
    paths = {job: predict_path(out_root, *job) for job in targets}

    def fail_every_file(reason):
        for form, cell in targets:
            print(f"failed: {form} {cell}: {reason}", file=out)
            run.drop_stale(paths[(form, cell)], out)
        return 1

    findings = liberty_read.twin_check(kit.STUDY_CELLS)
    try:
        capacitances, delta_max = run.integration_limit_of(study, findings, out, progress)
    except run.NoLimit:
        return fail_every_file("no integration limit")

    # pins of the cells that are no study cell
    drive = bool(plan.studies.get("drive"))
    extra = set()
    for form in plan.forms:
        for cell in plan.studies.get("load", ()):
            extra.add((form, cell))
        if drive:
            extra |= {(form, cell) for cell in (DRIVE_BASE, *kit.PREDICT_STUDIES["drive"])}
    extra = sorted(job for job in extra if job not in capacitances)
    more, missing = run.capacitance_results(study, extra, out, progress)
    capacitances.update(more)
    if missing:
        return fail_every_file(f"no capacitance of {', '.join(missing)}")

    # the base curves first, then each calibration curve far enough to reach every height of its base
    load_cases, drive_cases = [], []
    bases = {}
    for form in plan.forms:
        library = kit.form_info(form).library
        for cell in plan.studies.get("load", ()):
            for spec in run.curve_specs(library, cell, capacitances[(form, cell)], multiples=(1,)):
                base = CurveJob(form, cell, spec)
                bases[base.key] = base
                load_cases.append((form, cell, base, calibration_spec(spec, LOAD_CALIBRATION * spec.load,
                                                                      LOAD_CALIBRATION)))
        if plan.studies.get("drive"):
            reach = drive_reach(delta_max, capacitances, form)
            for spec in run.curve_specs(library, DRIVE_BASE, capacitances[(form, DRIVE_BASE)], multiples=(1,)):
                base = CurveJob(form, DRIVE_BASE, fixed_spec(spec, DRIVE_LOAD), reach)
                bases[base.key] = base
                calibration = fixed_spec(spec, DRIVE_CALIBRATION_LOAD)
                drive_cases += [(form, cell, base, calibration) for cell in plan.studies["drive"]]
    records = {}
    tally["curves"] = 0
    measure_curves(study, list(bases.values()), delta_max, records, progress, tally)

    calibrations = {}
    for cases in (load_cases, drive_cases):
        for index, (form, cell, base, spec) in enumerate(cases):
            record = records[base.key]
            if record.get("status") != "ok" or not record.get("widths"):
                job = CurveJob(form, base.cell, spec)
            else:
                # ρ lies below C_cal/C_base while C_d >= 0, so this width reaches the base curve's last height
                share = max(1.0, spec.load / base.spec.load)
                job = CurveJob(form, base.cell, spec, share * record["widths"][-1])
            calibrations[job.key] = job
            cases[index] = (form, cell, base, job)
    measure_curves(study, list(calibrations.values()), delta_max, records, progress, tally)

    # C_d by charge over swing, one per base curve
    charge_jobs = sorted({(case[2].form, case[2].cell, case[2].spec.label): case[2]
                          for case in load_cases + drive_cases}.items())
    charge_results = study.pool.map(
        lambda folder, item: output_capacitance_job(study, folder, item[1].form, item[1].cell, item[1].spec),
        charge_jobs,
        done=run.counter(progress, len(charge_jobs),
                         lambda item, result: describe_charge((item[1].form, item[1].cell, item[1].spec), result)),
    )
    charges = {}
    for (key, job), result in zip(charge_jobs, charge_results):
        charges[key] = None if run.failure(result) else result["c_d"]
        if run.failure(result):
            print(f"failed: output capacitance {job.form} {job.cell} {job.spec.label}: {run.failure(result)}",
                  file=out)

    # predictions, one file per form and target cell
    status = 0 if all(value is not None for value in charges.values()) else 1
    predicted = {target: {} for target in targets}
    failures = []
    for form, cell, base, calibration in load_cases:
        try:
            predicted[(form, cell)].setdefault("load", []).extend(
                load_predictions(study, form, cell, base, calibration, records, charges, delta_max))
        except (PredictError, FitError) as error:
            failures.append((form, cell, "load", f"{base.spec.label}: {error}"))
    for form, cell, base, calibration in drive_cases:
        try:
            predicted[(form, cell)].setdefault("drive", []).extend(
                drive_predictions(study, form, cell, base, calibration, records, charges, capacitances, delta_max))
        except (PredictError, FitError) as error:
            failures.append((form, cell, "drive", f"{base.spec.label}: {error}"))

    failed_studies = {(form, cell, name) for form, cell, name, _ in failures}
    for form, cell, name, reason in failures:
        print(f"failed: {form} {cell} {name}: {reason}", file=out)
        status = 1
    for (form, cell) in targets:
        info = kit.form_info(form)
        vdd, temp = liberty_read.operating_point(info.library, CORNER)
        kept, left = {}, {}
        for name in STUDIES:
            if name not in predicted[(form, cell)] or (form, cell, name) in failed_studies:
                continue
            section = {"equations": EQUATIONS[name], "calibration": CALIBRATION[name],
                       "curves": predicted[(form, cell)][name]}
            (left if (form, cell, name) in LEFT_OUT else kept)[name] = section
        path = paths[(form, cell)]
        if kept:
            model_file.write(path, {"header": header(form, cell, vdd, temp, delta_max, study, kept),
                                    "studies": kept})
            counts = ", ".join(f"{name} {len(section['curves'])} curves" for name, section in kept.items())
            print(f"{form} {cell}: {counts}, {path}", file=out)
        else:
            run.drop_stale(path, out)
        side = side_path(out_root, form, cell, LEFT_OUT_FOLDER)
        if left:
            model_file.write(side, {"header": header(form, cell, vdd, temp, delta_max, study, left), "studies": left})
            for name in left:
                print(f"left out: {form} {cell} {name}, in {side} only: {LEFT_OUT[(form, cell, name)]}", file=out)
        elif side.exists():
            side.unlink()

        # every study in the paper's one-C_d form, for our own playback
        paper = {name: dict(section, curves=[paper_view(curve) for curve in section["curves"]])
                 for name, section in {**kept, **left}.items()}
        side = side_path(out_root, form, cell, PAPER_FOLDER)
        if paper:
            model_file.write(side, {"header": header(form, cell, vdd, temp, delta_max, study, paper),
                                    "studies": paper})
        elif side.exists():
            side.unlink()
    return status


def base_fields(spec):
    return {"pin": spec.pin, "side": dict(sorted(spec.side.items())), "state": spec.state, "rest": spec.rest,
            "direction": spec.direction}


def prediction(base_record, base_curve, calibration_curve, loads, width_ratio, vdd, delta_max):
    """The predicted curve at one target: per-height and the paper's one-C_d form, with ψ.

    loads holds the base, calibration and target loads in F; width_ratio is W/W_base.
    """
    base_load, calibration_load, target_load = loads
    widths, heights = base_curve
    calibration = fit_ratios(base_curve, calibration_curve)
    factors = [factor_of_ratio(ratio, base_load, calibration_load, target_load, width_ratio)
               for ratio in calibration.ratios]
    predicted = predicted_points(base_curve, factors)

    # the paper's form: one C_d a curve, which must lie at 0 or above
    low, high = sorted((1.0, calibration_load / base_load))
    single = fit_single_ratio(base_curve, calibration_curve, vdd, low, high)
    paper_factor = factor_of_ratio(single, base_load, calibration_load, target_load, width_ratio)
    paper_widths = predicted_points(base_curve, [paper_factor] * len(widths))
    return {
        "load_per_unit": target_load / width_ratio,
        "ratio": calibration.ratios,
        "c_d": [c_d_of(ratio, base_load, calibration_load) for ratio in calibration.ratios],
        "c_d_held": calibration.held,
        "c_d_fitted": calibration.fitted,
        "beta1": 1.0,
        "beta2": factors,
        "vmin": base_record["vmin"],
        "delta_c": predicted[0],
        "widths": predicted,
        "heights": list(heights),
        "psi": scaled_psi(widths, heights, factors, vdd, delta_max),
        "psi_closed_form": closed_form_psi(widths, heights, base_record["vmin"], vdd, delta_max, 1.0, paper_factor),
        "paper": {
            "ratio": single,
            "c_d": c_d_of(single, base_load, calibration_load),
            "beta2": paper_factor,
            "widths": paper_widths,
            "psi": carried_psi(widths, heights, vdd, delta_max, 1.0, paper_factor),
        },
    }


def load_predictions(study, form, cell, base, calibration, records, charges, delta_max):
    context = study.deck_context(form, cell)
    vdd = context["vdd"]
    full = kit.cell_name(kit.form_info(form).library, cell)
    base_record, calibration_record = records[base.key], records[calibration.key]
    base_curve = checked_curve(base_record, f"{form} {cell} base curve {base.spec.label}")
    calibration_curve = checked_curve(calibration_record, f"{form} {cell} calibration curve {calibration.spec.label}")
    width = network_width(context["netlist"], output_port(context), base.spec.state)
    curves = []
    for multiple in LOAD_TARGETS:
        load = multiple * base.spec.load
        curves.append({
            **base_fields(base.spec),
            "load": load,
            "load_multiple": multiple,
            "base": curve_summary(full, base_record),
            "calibration": calibration_summary(full, calibration_record),
            "c_d_charge": charges.get((form, cell, base.spec.label)),
            "w_base": width * 1e-6,
            "w": width * 1e-6,
            **prediction(base_record, base_curve, calibration_curve, (base.spec.load, calibration.spec.load, load),
                         1.0, vdd, delta_max),
        })
    return curves


def drive_predictions(study, form, cell, base, calibration, records, charges, capacitances, delta_max):
    base_context = study.deck_context(form, DRIVE_BASE)
    context = study.deck_context(form, cell)
    vdd = base_context["vdd"]
    library = kit.form_info(form).library
    base_record, calibration_record = records[base.key], records[calibration.key]
    base_curve = checked_curve(base_record, f"{form} {DRIVE_BASE} base curve {base.spec.label}")
    calibration_curve = checked_curve(calibration_record,
                                      f"{form} {DRIVE_BASE} calibration curve {calibration.spec.label}")
    base_width = network_width(base_context["netlist"], output_port(base_context), base.spec.state)
    width = network_width(context["netlist"], output_port(context), base.spec.state)
    own = capacitances[(form, cell)][base.spec.pin]
    curves = []
    for multiple, load in ((None, DRIVE_LOAD), *((m, m * own) for m in DRIVE_MULTIPLES)):
        curves.append({
            **base_fields(base.spec),
            "load": load,
            "load_multiple": multiple,
            "base": curve_summary(kit.cell_name(library, DRIVE_BASE), base_record),
            "calibration": calibration_summary(kit.cell_name(library, DRIVE_BASE), calibration_record),
            "c_d_charge": charges.get((form, DRIVE_BASE, base.spec.label)),
            "w_base": base_width * 1e-6,
            "w": width * 1e-6,
            **prediction(base_record, base_curve, calibration_curve, (DRIVE_LOAD, DRIVE_CALIBRATION_LOAD, load),
                         width / base_width, vdd, delta_max),
        })
    return curves


def paper_view(curve):
    """A predicted curve in the paper's one-C_d form, in the file's own shape, so the bench can play it back."""
    paper = curve["paper"]
    count = len(curve["widths"])
    return dict(curve, ratio=[paper["ratio"]] * count, c_d=[paper["c_d"]] * count,
                beta2=[paper["beta2"]] * count, delta_c=paper["widths"][0], widths=paper["widths"], psi=paper["psi"])


def output_port(context):
    ports = kit.subckt_ports(context["netlist"])
    return next(port for port, node in zip(ports, context["ports"]) if node == "out")


# reading a prediction file

CURVE_FIELDS = (
    "pin", "side", "state", "rest", "direction", "load", "load_multiple", "load_per_unit", "base", "calibration",
    "ratio", "c_d", "c_d_held", "c_d_fitted", "c_d_charge", "w_base", "w", "beta1", "beta2", "vmin", "delta_c",
    "widths", "heights", "psi", "psi_closed_form", "paper",
)


def load(path):
    """A prediction file, with every field that its readers need checked."""
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"no prediction file {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PredictError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("header"), dict):
        raise PredictError(f"{path}: no header")
    head = data["header"]
    if head.get("format") != FORMAT:
        raise PredictError(f"{path}: format {head.get('format')!r}, expected {FORMAT!r}")
    studies = data.get("studies")
    if not isinstance(studies, dict) or list(studies) != head.get("studies"):
        raise PredictError(f"{path}: the studies do not match the header's list")
    for name, section in studies.items():
        if name not in STUDIES or not isinstance(section, dict) or not isinstance(section.get("curves"), list):
            raise PredictError(f"{path}: study {name!r} is unknown or has no curves")
        for index, curve in enumerate(section["curves"]):
            missing = [key for key in CURVE_FIELDS if not isinstance(curve, dict) or key not in curve]
            if missing:
                raise PredictError(f"{path}: {name} curve {index} has no {', '.join(missing)}")
            try:
                interpolate.curve_function(curve["widths"], curve["heights"])
            except ValueError as error:
                raise PredictError(f"{path}: {name} curve {index}: {error}") from None
    return data
