"""Tables of the prediction studies from one run: errors against direct runs, the paper's form, cost and C_d."""

import argparse
import math
import shlex
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from surge import histogram as histograms, kit, model_file, predict, results, verdict
from surge.files import WriteError, write_atomic

CORNER = "tt"
FORMS = kit.PREDICT_FORMS
STUDIES = tuple(kit.PREDICT_STUDIES)
BENCH_FILE = "predict_playback.json"
SIDE = "build/predict_left_out"
LEFT_OUT = predict.LEFT_OUT_FOLDER
PAPER = predict.PAPER_FOLDER
SIDE_PLAYER = "python -m surge.left_out"

# locked rows of a cell and study, <cell>_<study>_<row>
ROWS = ("curves", "skipped", "width_error", "height_error", "psi_error")
ITEM_STATES = ("pass", "fail", "error")

# curve states in the bench record; every one but checked counts as failed
CHECKED = "checked"
STATUSES = (CHECKED, "state mismatch", "unsensitized", "unchecked")

# histogram bin edges
WIDTH_EDGES = (-10.0, -5.0, -2.0, -1.0, 0.0, 1.0, 2.0, 5.0, 10.0)
HEIGHT_EDGES = (-10.0, -5.0, -2.0, -1.0, 0.0, 1.0, 2.0, 5.0, 10.0)
PSI_EDGES = (-10.0, -5.0, -2.0, -1.0, 0.0, 1.0, 2.0, 5.0, 10.0)

# relative tolerance between two records of one float
SAME = 1e-9

ERROR_COLUMNS = (
    "Cell", "Curves", "Failed", "Width error ratio", "Width error (%)", "Height error (mV)", "ψ error (%)",
    "Fitted C_d (fF)", "Charge C_d (fF)", "Closed-form ψ error (%)", "Replays", "Signoff",
)
PAPER_COLUMNS = (
    "Cell", "Curves", "Failed", "Width error ratio", "Width error (%)", "Height error (mV)", "ψ error (%)",
    "One C_d (fF)", "Replays", "Study",
)
COST_COLUMNS = (
    "Form", "Study", "Predicted curves", "Base curves", "Calibration curves", "Calibration curves per predicted curve",
    "Bench trials per curve", "Direct ψ points per curve", "Bench time per curve (s)",
)
C_D_COLUMNS = ("Base cell", "Pin", "Side inputs", "Output", "Base load (fF)", "Fitted C_d (fF)", "Negative",
               "Heights fitted", "Held", "One C_d (fF)", "Charge C_d (fF)")


class ResultsError(Exception):
    """An input that the prediction tables can't be made from."""


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultsError(f"{where} is {value!r}, not a finite number")
    return float(value)


def same(first, second):
    return abs(first - second) <= SAME * max(abs(first), abs(second))


def psi_error_pct(predicted, direct):
    # the bench's rule: a ψ of 0 says the curve starts past Δmax, so only both at 0 agree
    if predicted == 0 or direct == 0:
        return 0.0 if predicted == direct else math.inf
    return 100.0 * (predicted - direct) / direct


# prediction files

def prediction_paths(root, form, cell):
    """The prediction file, the left-out one and the paper-form one of a cell."""
    return (predict.predict_path(root, form, cell), predict.side_path(root, form, cell, LEFT_OUT),
            predict.side_path(root, form, cell, PAPER))


def read_prediction(path, form, cell):
    try:
        data = predict.load(path)
    except predict.PredictError as error:
        raise ResultsError(str(error)) from None
    head = data["header"]
    name = kit.cell_name(kit.form_info(form).library, cell)
    if head.get("form") != form or head.get("cell") != name:
        raise ResultsError(f"{path}: header names {head.get('cell')} of form {head.get('form')}, "
                           f"not {name} of form {form}")
    for study, section in data["studies"].items():
        for index, curve in enumerate(section["curves"]):
            check_prediction_curve(f"{path}: {study} curve {index}", curve)
    return data


def optional_number(value, where):
    return None if value is None else number(value, where)


def point_list(curve, key, where):
    values = curve[key]
    if not isinstance(values, list) or len(values) != len(curve["widths"]):
        raise ResultsError(f"{where}: {key} is not a list with one value for every base point")
    return values


def check_prediction_curve(where, curve):
    for key in ("load", "load_per_unit", "psi", "psi_closed_form"):
        number(curve[key], f"{where} {key}")
    for key in ("ratio", "beta2"):
        if any(number(value, f"{where} {key}") <= 0 for value in point_list(curve, key, where)):
            raise ResultsError(f"{where}: a {key} is not positive")

    # C_d is null where ρ is exactly 1 and negative where the calibration curve widens more than its load
    for value in point_list(curve, "c_d", where):
        optional_number(value, f"{where} c_d")
    held = point_list(curve, "c_d_held", where)
    if not all(isinstance(flag, bool) for flag in held):
        raise ResultsError(f"{where}: c_d_held is not a list of true and false")
    fitted = curve["c_d_fitted"]
    if isinstance(fitted, bool) or not isinstance(fitted, int) or not predict.FIT_LEAST_POINTS <= fitted <= len(held):
        raise ResultsError(f"{where}: c_d_fitted is {fitted!r}, not a count of {predict.FIT_LEAST_POINTS} to "
                           f"{len(held)} points")
    if fitted != held.count(False):
        raise ResultsError(f"{where}: c_d_fitted is {fitted}, but c_d_held leaves {held.count(False)} points unheld")
    if curve["c_d_charge"] is not None and number(curve["c_d_charge"], f"{where} c_d_charge") <= 0:
        raise ResultsError(f"{where}: c_d_charge is not positive")
    for key in ("base", "calibration"):
        part = curve[key]
        if not isinstance(part, dict) or not isinstance(part.get("cell"), str):
            raise ResultsError(f"{where}: {key} names no cell")
        number(part.get("load"), f"{where} {key} load")

    paper = curve["paper"]
    if not isinstance(paper, dict):
        raise ResultsError(f"{where}: paper is not a record")
    for key in ("ratio", "beta2", "psi"):
        number(paper.get(key), f"{where} paper {key}")
    optional_number(paper.get("c_d"), f"{where} paper c_d")
    widths = paper.get("widths")
    if not isinstance(widths, list) or len(widths) != len(curve["widths"]):
        raise ResultsError(f"{where}: paper widths is not a list with one value for every base point")
    for value in widths:
        number(value, f"{where} paper widths")


def replayed(curve):
    """What a curve merely replays: its calibration or base curve where its load per unit width is theirs."""
    for key in ("calibration", "base"):
        if same(curve["load_per_unit"], curve[key]["load"]):
            return key
    return None


# signoff's report

def read_report(path):
    try:
        report = verdict.read_json(Path(path), "signoff report")
    except verdict.Refused as error:
        raise ResultsError(str(error)) from None
    checks = report.get("checks") if isinstance(report, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or \
            not isinstance(spec.get("figures"), dict):
        raise ResultsError(f"{path}: no checks.spec section with items and figures")
    if not isinstance(report.get("inputs"), dict):
        raise ResultsError(f"{path}: no inputs, so the prediction files it played are unknown")
    return report


def locked_rows(path, report, cell, study):
    """Status of each locked row of a cell and study, or None when none of them was included."""
    names = {f"{cell}_{study}_{row}": row for row in ROWS}
    statuses = {}
    for item in report["checks"]["spec"]["items"]:
        if isinstance(item, dict) and item.get("name") in names:
            if item["name"] in statuses:
                raise ResultsError(f"{path}: item {item['name']} stands twice in checks.spec")
            if item.get("status") not in ITEM_STATES:
                raise ResultsError(f"{path}: item {item['name']} has status {item.get('status')!r}")
            statuses[item["name"]] = item["status"]
    if not statuses:
        return None
    missing = [name for name in names if name not in statuses]
    if missing:
        raise ResultsError(f"{path}: checks.spec holds some locked rows of {cell} {study} but not "
                           + ", ".join(missing))
    return {names[name]: status for name, status in statuses.items()}


def signoff_text(statuses):
    failed = [f"{row} {status}" for row, status in statuses.items() if status != "pass"]
    return ", ".join(failed) or "pass"


def reported_curves(path, report, cell, study):
    figure = report["checks"]["spec"]["figures"].get(f"spec.{cell}_{study}_curves")
    if not isinstance(figure, dict) or "value" not in figure:
        return None
    return number(figure["value"], f"{path}: figure spec.{cell}_{study}_curves")


# the bench's record

def bench_path(signoff, form, cell):
    return Path(signoff) / form / "spec" / f"predict_{cell}" / CORNER / BENCH_FILE


def side_bench_path(side, kind, form, cell):
    """The record of our own playback of a left-out or paper-form file."""
    return Path(side) / kind / form / cell / "run" / BENCH_FILE


def read_bench(path, prediction_path, cell_name, player):
    try:
        record = verdict.read_json(Path(path), "bench record")
    except verdict.Refused as error:
        raise ResultsError(f"{error}, where {player} must have played {prediction_path}") from None
    if not isinstance(record, dict) or not isinstance(record.get("curves"), list):
        raise ResultsError(f"{path}: no list of curves")
    if record.get("cell") != cell_name:
        raise ResultsError(f"{path}: bench record of {record.get('cell')!r}, not of {cell_name}")
    played = Path(str(record.get("prediction")))
    if played.parts[-3:] != Path(prediction_path).parts[-3:]:
        raise ResultsError(f"{path}: the bench played {played}, not {prediction_path}")
    return record


def check_point(where, point, keys):
    if not isinstance(point, dict):
        raise ResultsError(f"{where} is not a record")
    values = {key: number(point.get(key), f"{where} {key}") for key in keys}
    if not isinstance(point.get("at_least"), bool):
        raise ResultsError(f"{where}: at_least is {point.get('at_least')!r}")
    values["at_least"] = point["at_least"]
    return values


@dataclass
class Played:
    """One predicted curve as the bench checked it, with signed errors."""
    status: str
    failed: bool
    width_ratios: list = field(default_factory=list)  # (ratio, bound)
    width_pct: list = field(default_factory=list)  # (signed %, bound)
    height_mv: list = field(default_factory=list)  # (signed mV, bound)
    psi_pct: float | None = None
    closed_form_pct: float | None = None
    trials: int = 0
    seconds: float = 0.0
    direct_points: int = 0


def played_curve(where, entry, curve):
    """Errors of one bench curve, checked against the predicted curve that it names."""
    if not isinstance(entry, dict):
        raise ResultsError(f"{where} is not a record")
    status = entry.get("status")
    if status not in STATUSES:
        raise ResultsError(f"{where}: status {status!r}")
    if entry.get("pin") != curve["pin"] or entry.get("state") != curve["state"] or \
            not same(number(entry.get("load"), f"{where} load"), curve["load"]):
        raise ResultsError(f"{where} is pin {entry.get('pin')!r}, output {entry.get('state')!r}, load "
                           f"{entry.get('load')!r}, where the prediction file has pin {curve['pin']}, output "
                           f"{curve['state']}, load {curve['load']!r}")
    if entry.get("psi_predicted") is not None and \
            not same(number(entry["psi_predicted"], f"{where} psi_predicted"), curve["psi"]):
        raise ResultsError(f"{where}: the bench played ψ {entry['psi_predicted']!r}, the prediction file holds "
                           f"{curve['psi']!r}, so the record is of another file")
    trials = entry.get("trials")
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 0:
        raise ResultsError(f"{where}: trials is {trials!r}, not a count")
    for key in ("height_checks", "width_checks", "direct_widths"):
        if not isinstance(entry.get(key), list):
            raise ResultsError(f"{where}: {key} is not a list")

    seconds = number(entry.get("seconds"), f"{where} seconds")
    played = Played(status, status != CHECKED, trials=trials, seconds=seconds,
                    direct_points=len(entry["direct_widths"]))
    for index, point in enumerate(entry["height_checks"]):
        values = check_point(f"{where} height check {index}", point, ("predicted", "direct"))
        played.height_mv.append((1e3 * (values["predicted"] - values["direct"]), values["at_least"]))
    for index, point in enumerate(entry["width_checks"]):
        values = check_point(f"{where} width check {index}", point, ("predicted", "direct", "ratio", "error_pct"))
        played.width_ratios.append((values["ratio"], values["at_least"]))
        played.width_pct.append((values["error_pct"], values["at_least"]))

    if entry.get("psi_direct") is not None:
        direct = number(entry["psi_direct"], f"{where} psi_direct")
        played.psi_pct = psi_error_pct(curve["psi"], direct)
        played.closed_form_pct = psi_error_pct(curve["psi_closed_form"], direct)
    if played.psi_pct is not None and math.isinf(played.psi_pct):
        played.failed = True
    if status == CHECKED and played.psi_pct is None:
        raise ResultsError(f"{where}: a checked curve without a direct ψ")
    return played


def played_study(path, record, study, curves):
    """The bench's curves of one study, in the prediction file's order."""
    entries = [entry for entry in record["curves"] if isinstance(entry, dict) and entry.get("study") == study]
    indices = sorted(entry.get("index") for entry in entries if isinstance(entry.get("index"), int))
    if indices != list(range(len(curves))) or len(entries) != len(curves):
        raise ResultsError(f"{path}: the bench holds {len(entries)} {study} curves, the prediction file "
                           f"{len(curves)}")
    entries.sort(key=lambda entry: entry["index"])
    return [played_curve(f"{path}: {study} curve {index}", entry, curve)
            for index, (entry, curve) in enumerate(zip(entries, curves))]


# one row of the error tables

def worst_text(pairs, digits):
    """The largest magnitude of (value, bound) pairs, the first of equal ones."""
    if not pairs:
        return "none"
    value, bound = max(((abs(value), bound) for value, bound in pairs), key=lambda pair: pair[0])
    if math.isinf(value):
        return "failed"
    return f"{'≥ ' if bound else ''}{value:.{digits}f}"


def median_text(pairs, digits):
    if not pairs:
        return "none"
    value = statistics.median(abs(value) for value, _ in pairs)
    return "failed" if math.isinf(value) else f"{value:.{digits}f}"


def pair_text(pairs, digits):
    return f"{worst_text(pairs, digits)} / {median_text(pairs, digits)}"


def femto(value):
    return value * 1e15


def c_d_values(curve):
    return [value for value in curve["c_d"] if value is not None]


def range_text(values):
    if not values:
        return "none"
    return f"{femto(statistics.median(values)):.3f} ({femto(min(values)):.3f} to {femto(max(values)):.3f})"


def replays_text(curves):
    kinds = [replayed(curve) for curve in curves]
    found = [kind for kind in kinds if kind]
    if not found:
        return "none"
    return f"{len(found)} of {len(curves)} ({', '.join(sorted(set(found)))})"


def error_figures(played):
    """Worst / median of width ratio, width %, height and ψ, with the count and failed count."""
    # a failed curve adds one infinite error to every figure, as in the bench
    failed = [(math.inf, False)] * sum(item.failed for item in played)
    widths = [pair for item in played for pair in item.width_ratios] + failed
    percents = [pair for item in played for pair in item.width_pct] + failed
    heights = [pair for item in played for pair in item.height_mv] + failed
    psi = [(math.inf if item.failed else item.psi_pct, False) for item in played]
    checked = sum(item.status != "unchecked" for item in played)
    count = str(checked) if checked == len(played) else f"{checked} of {len(played)}"
    return [count, str(len(failed)), pair_text(widths, 3), pair_text(percents, 2), pair_text(heights, 2),
            pair_text(psi, 2)]


def error_row(cell, curves, played, signoff):
    closed = [(math.inf if item.failed else item.closed_form_pct, False) for item in played]
    # each curve's median over its heights, then the median of those, with the range over every height
    medians = [statistics.median(values) for values in map(c_d_values, curves) if values]
    every = [value for curve in curves for value in c_d_values(curve)]
    fitted = "none" if not every else (f"{femto(statistics.median(medians)):.3f} "
                                       f"({femto(min(every)):.3f} to {femto(max(every)):.3f})")
    charges = [curve["c_d_charge"] for curve in curves]
    charge = "failed" if None in charges else f"{femto(statistics.median(charges)):.3f}"
    return [cell, *error_figures(played), fitted, charge, pair_text(closed, 2), replays_text(curves), signoff]


def paper_row(cell, curves, played, study_status):
    values = [curve["paper"]["c_d"] for curve in curves if curve["paper"]["c_d"] is not None]
    return [cell, *error_figures(played), range_text(values), replays_text(curves), study_status]


# the run's inputs

@dataclass
class Shown:
    """A cell and study with the playback of its curves; judged when signoff's locked rows held it."""
    form: str
    cell: str
    study: str
    curves: list
    played: list
    judged: bool


@dataclass
class Gathered:
    sources: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)  # (form, study) -> rows
    paper: dict = field(default_factory=dict)  # (form, study) -> rows
    shown: list = field(default_factory=list)


def gather(predict_root, signoff, side, forms, studies):
    """Read every input and make the error rows; ResultsError for the first problem found."""
    found = Gathered()
    for form in forms:
        report_path = Path(signoff) / form / "report.json"
        report = read_report(report_path)
        found.sources.append(report_path)
        cells = dict.fromkeys(cell for study in STUDIES for cell in studies.get(study, ()))
        for cell in cells:
            gather_cell(found, predict_root, signoff, side, form, cell, report_path, report, studies)
    for table in (found.tables, found.paper):
        for (form, study), rows in table.items():
            rows.sort(key=lambda line: kit.PREDICT_STUDIES[study].index(line[0]))
    return found


def played_file(path, record_path, record, sections, studies):
    """The played curves of some studies of one file, from one bench record of it."""
    extra = sorted({entry.get("study") for entry in record["curves"] if isinstance(entry, dict)} - set(sections),
                   key=str)
    if extra:
        raise ResultsError(f"{record_path}: curves of {extra}, which {path} does not hold")
    played = {}
    for study in studies:
        curves = sections[study]["curves"]
        if not curves:
            raise ResultsError(f"{path}: the {study} study holds no curve")
        played[study] = played_study(record_path, record, study, curves)
    return played


def gather_cell(found, predict_root, signoff, side, form, cell, report_path, report, studies):
    name = kit.cell_name(kit.form_info(form).library, cell)
    path, left_path, paper_path = prediction_paths(predict_root, form, cell)
    if not path.is_file() and not left_path.is_file():
        raise ResultsError(f"no prediction file {path}, nor a left-out one {left_path}")
    kept = read_prediction(path, form, cell)["studies"] if path.is_file() else {}
    left = read_prediction(left_path, form, cell)["studies"] if left_path.is_file() else {}
    both = sorted(set(kept) & set(left))
    if both:
        raise ResultsError(f"{path} and {left_path} both hold the {', '.join(both)} study")

    wanted = [study for study in STUDIES if cell in studies.get(study, ())]
    judged, unjudged = {}, []
    for study in wanted:
        statuses = locked_rows(report_path, report, cell, study)
        if study in kept:
            if statuses is None:
                raise ResultsError(f"{report_path} holds no locked row of {cell} {study}, which {path} holds; only "
                                   f"a study in {left_path} goes without them")
            judged[study] = statuses
        elif study in left:
            unjudged.append(study)
        else:
            raise ResultsError(f"neither {path} nor {left_path} holds the {study} study of {cell}")
    rows = {}

    # signoff's playback of the prediction file
    if judged:
        if model_file.sha256_of(path) not in report["inputs"].values():
            raise ResultsError(f"{report_path} was not made from {path} (its SHA-256 is not among the report's "
                               "inputs)")
        record_path = bench_path(signoff, form, cell)
        record = read_bench(record_path, path, name, f"bench predict_{cell}")
        found.sources += [path, record_path]
        for study, played in played_file(path, record_path, record, kept, judged).items():
            count = reported_curves(report_path, report, cell, study)
            checked = sum(item.status != "unchecked" for item in played)
            if count is not None and count != checked:
                raise ResultsError(f"{report_path} counts {count:g} {study} curves of {cell}, {record_path} "
                                   f"{checked}, so they come from different runs")
            curves = kept[study]["curves"]
            rows[study] = error_row(cell, curves, played, signoff_text(judged[study]))
            found.shown.append(Shown(form, cell, study, curves, played, True))

    # our own playback of the left-out file
    if unjudged:
        record_path = side_bench_path(side, LEFT_OUT, form, cell)
        record = read_bench(record_path, left_path, name, SIDE_PLAYER)
        found.sources += [left_path, record_path]
        for study, played in played_file(left_path, record_path, record, left, unjudged).items():
            curves = left[study]["curves"]
            rows[study] = error_row(cell, curves, played, "left out")
            found.shown.append(Shown(form, cell, study, curves, played, False))

    # our own playback of the paper's one-C_d form of every study
    if not paper_path.is_file():
        raise ResultsError(f"no paper-form file {paper_path}, which surge predict writes beside {path}")
    paper = read_prediction(paper_path, form, cell)["studies"]
    sections = {**kept, **left}
    for study in wanted:
        if study not in paper:
            raise ResultsError(f"{paper_path} does not hold the {study} study of {cell}")
        check_paper_form(paper_path, study, paper[study]["curves"], sections[study]["curves"])
    record_path = side_bench_path(side, PAPER, form, cell)
    record = read_bench(record_path, paper_path, name, SIDE_PLAYER)
    found.sources += [paper_path, record_path]
    paper_rows = {study: paper_row(cell, sections[study]["curves"], played,
                                   "judged" if study in judged else "left out")
                  for study, played in played_file(paper_path, record_path, record, paper, wanted).items()}

    for study, row in rows.items():
        found.tables.setdefault((form, study), []).append(row)
    for study, row in paper_rows.items():
        found.paper.setdefault((form, study), []).append(row)


def check_paper_form(path, study, paper_curves, curves):
    """The paper-form curves must be those that the prediction file carries under paper."""
    if len(paper_curves) != len(curves):
        raise ResultsError(f"{path}: {len(paper_curves)} {study} curves, the prediction file {len(curves)}")
    for index, (view, curve) in enumerate(zip(paper_curves, curves)):
        widths = curve["paper"]["widths"]
        if not same(view["psi"], curve["paper"]["psi"]) or \
                not all(same(first, second) for first, second in zip(view["widths"], widths)) or \
                not same(view["load"], curve["load"]) or view["pin"] != curve["pin"] or view["state"] != curve["state"]:
            raise ResultsError(f"{path}: {study} curve {index} is not the paper form of the prediction file's, so "
                               "the two come from different runs")


# histograms

def histogram(title, values, failed, edges, unit):
    if values:
        lines = histograms.histogram_lines(title, values, edges, unit)
    else:
        lines = [f"{title}: no values"]
    if failed:
        lines.append(f"  failed curves: {failed}, each counted as a miss")
    return lines


def histogram_lines(shown, forms):
    lines = []
    for form in forms:
        for study in STUDIES:
            group = [item for item in shown if item.form == form and item.study == study and item.judged]
            title = f"{form} {study} study"
            if not group:
                lines += [f"{title}: left out in every cell", ""]
                continue
            played = [curve for item in group for curve in item.played]
            failed = sum(curve.failed for curve in played)
            psi = [curve.psi_pct for curve in played if curve.psi_pct is not None and math.isfinite(curve.psi_pct)]
            sections = (
                ("width error at unseen heights (% of the width)",
                 [value for curve in played for value, _ in curve.width_pct], WIDTH_EDGES, "%"),
                ("height error at unseen widths (mV)",
                 [value for curve in played for value, _ in curve.height_mv], HEIGHT_EDGES, " mV"),
                ("ψ error by equation 11 (%)", psi, PSI_EDGES, "%"),
            )
            for name, values, edges, unit in sections:
                lines += histogram(f"{title}, {name}", values, failed, edges, unit)
                lines.append("")
    return lines


# cost

def curve_key(part, curve):
    return (part["cell"], curve["pin"], tuple(sorted(curve["side"].items())), curve["state"], part["load"])


def cost_rows(shown, forms):
    rows = []
    for form in forms:
        for study in STUDIES:
            group = [item for item in shown if item.form == form and item.study == study and item.judged]
            if not group:
                rows.append([form, study, "left out"] + [""] * (len(COST_COLUMNS) - 3))
                continue
            curves = [curve for item in group for curve in item.curves]
            played = [curve for item in group for curve in item.played]
            bases = {curve_key(curve["base"], curve) for curve in curves}
            calibrations = {curve_key(curve["calibration"], curve) for curve in curves}
            rows.append([
                form, study, str(len(curves)), str(len(bases)), str(len(calibrations)),
                f"{len(calibrations) / len(curves):.3f}",
                f"{statistics.median(curve.trials for curve in played):g}",
                f"{statistics.median(curve.direct_points for curve in played):g}",
                f"{statistics.median(curve.seconds for curve in played):.2f}",
            ])
    return rows


# C_d of every base curve

def c_d_tables(shown, forms):
    """One table a form and study of the distinct base curves; files that disagree on one fail."""
    tables = []
    for form in forms:
        for study in STUDIES:
            bases = {}
            for item in shown:
                if item.form != form or item.study != study:
                    continue
                for curve in item.curves:
                    key = curve_key(curve["base"], curve)
                    entry = (curve["c_d"], curve["c_d_held"], curve["c_d_fitted"], curve["paper"]["c_d"],
                             curve["c_d_charge"])
                    if key in bases and bases[key] != entry:
                        raise ResultsError(f"{form} {study}: two predicted curves of base curve {key[0]} pin "
                                           f"{key[1]} output {key[3]} hold different C_d")
                    bases.setdefault(key, entry)
            if bases:
                tables.append((form, study, [c_d_row(form, key, *entry) for key, entry in bases.items()],
                               list(bases.values())))
    return tables


def fitted_text(c_d):
    values = [value for value in c_d if value is not None]
    text = f"{femto(min(values)):.3f} to {femto(max(values)):.3f}" if values else "none"
    missing = len(c_d) - len(values)
    return f"{text} ({missing} at ρ = 1)" if missing else text


def c_d_row(form, key, c_d, held, fitted, paper, charge):
    cell, pin, side, state, load = key
    prefix = f"{kit.form_info(form).library}__"
    return [cell.removeprefix(prefix), pin, results.side_text(dict(side)), state, f"{femto(load):.2f}",
            fitted_text(c_d), str(sum(value is not None and value < 0 for value in c_d)), f"{fitted} of {len(c_d)}",
            str(held.count(True)), "none" if paper is None else f"{femto(paper):.3f}",
            "failed" if charge is None else f"{femto(charge):.3f}"]


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def c_d_sentence(entries):
    every = [value for c_d, *_ in entries for value in c_d if value is not None]
    negative = [value for value in every if value < 0]
    charges = [charge for *_, charge in entries if charge is not None]
    if every:
        text = (f"Over these {len(entries)} base curves the fitted C_d lies between {femto(min(every)):.3f} fF and "
                f"{femto(max(every)):.3f} fF")
    else:
        text = f"These {len(entries)} base curves have no fitted C_d, ρ being exactly 1 at every height"
    if negative:
        curves = sum(any(value is not None and value < 0 for value in c_d) for c_d, *_ in entries)
        text += f", negative at {counted(len(negative), 'height')} of {counted(curves, 'base curve')}"
    if charges:
        text += f", and the charge C_d between {femto(min(charges)):.3f} fF and {femto(max(charges)):.3f} fF"
    failed = len(entries) - len(charges)
    if failed:
        text += f". The charge run failed on {failed} of them"
    return text + "."


# text

def section(title):
    return [title, "~" * len(title), ""]


def document(command, sources, run, gathered, forms):
    pattern = ("<predict>/tt/<form>/{,left_out/,paper/}<cell>.predict.json, <signoff>/<form>/report.json, "
               f"<signoff>/<form>/spec/predict_<cell>/tt/{BENCH_FILE} and "
               f"<side>/{{left_out,paper}}/<form>/<cell>/run/{BENCH_FILE}")
    lines = [f".. Generated by {command} from {pattern}, do not edit.", "", "   Inputs (SHA-256):", ""]
    lines += [f"   {path} {model_file.sha256_of(path)}" for path in sources]
    lines += [""]

    lines += section("Prediction errors")
    lines += [
        f"The figures below come from {run}. Each row gives the predicted curves of one target cell that the "
        "bench checked, and the errors against its direct runs as worst / median magnitudes. The width ratio is "
        "the error over the bench's bar, max(10 % of the width, 2 ps). A worst marked ≥ is a bound, where the "
        "direct search found no flip. A curve that failed its state or sensitisation check, or that the bench "
        "could not finish, is counted under Failed and its errors read failed.",
        "",
        "The fitted C_d is the median over the curves of each curve's median over its base heights, with the "
        "range over every height. A height where ρ is exactly 1 has no C_d (it would be infinite) and is left "
        "out of the median and the range. A negative C_d, where the calibration curve widens more than its "
        "load, is kept and counted in the C_d tables below.",
        "",
        "signoff judges each row under its locked rows, and the Signoff column gives the rows that did not pass. "
        f"A study that a full study found to miss is left out of the prediction file. Its row reads left out, "
        f"and its figures come from {SIDE_PLAYER}, which plays the left-out file back with the same bench on our "
        "own netlists (the kit's hd SPICE and our conversion of the hdll CDL), not on signoff's.",
        "",
        "A curve whose load per unit of width equals its calibration load replays its calibration curve, and one "
        "at its base load replays its base curve (inv_2 at 10 fF in the drive study has the 5 fF per inv_1 "
        "width of the calibration, because the inverters are built from identical fingers). Such curves are "
        "counted under Replays. Their errors show how well the curve is interpolated, so they are no evidence "
        "for the prediction.",
        "",
        "Below each table, the paper's form with one C_d a curve is played back in the same way on our own "
        "netlists, so that both fits of one study stand side by side. Its One C_d is the median over the curves "
        "with the range.",
        "",
    ]
    for form in forms:
        for study in STUDIES:
            caption = f"{study.capitalize()} study, {form} form"
            rows = gathered.tables.get((form, study))
            if rows:
                lines += results.simple_table(ERROR_COLUMNS, rows, caption)
            rows = gathered.paper.get((form, study))
            if rows:
                lines += results.simple_table(PAPER_COLUMNS, rows, f"{caption}, one C_d a curve")

    lines += section("Error histograms")
    lines += [f"The histograms below come from {run}. They hold every checked point of every curve that signoff "
              "judged, with the sign of predicted less direct.", "", "::", ""]
    lines += ["   " + line if line else "" for line in histogram_lines(gathered.shown, forms)]

    lines += section("Cost of a prediction")
    lines += [
        f"The counts below come from {run}. A predicted curve takes no simulation at its target. It needs its "
        "calibration curves, which are counted once however many targets share them, so the per-curve figure is "
        "the simulated curves that each predicted curve costs. The direct curve costs the bench's trials. They "
        "cover its state and sensitisation checks, its checks at unseen points and its direct ψ curve, so they "
        "are more than the direct curve alone. The direct ψ points are the widths of that curve, each a height "
        "search of its own. Base curves are counted beside them. The load study's are the 1x curves of each "
        "cell, and the drive study's are inv_1's at 10 fF. Bench figures are medians over the curves that "
        "signoff's bench played.",
        "",
    ]
    lines += results.simple_table(COST_COLUMNS, cost_rows(gathered.shown, forms), "Cost of a predicted curve")

    lines += section("C_d of every base curve")
    lines += [f"The C_d below come from {run}, for the studies that signoff judged and the left-out ones alike. "
              "The fitted C_d runs from its least to its greatest over the base heights, leaving out the heights "
              "where ρ is exactly 1, whose count follows in parentheses. Negative counts the heights with a "
              "negative C_d. A height that the calibration curve does not reach is held at the ρ of the nearest "
              "one it does, and Held counts those. One C_d is the paper's fit of the base curve. The charge C_d "
              "is taken from the output charge over the swing and is not used.", ""]
    for form, study, rows, entries in c_d_tables(gathered.shown, forms):
        lines += results.simple_table(C_D_COLUMNS, rows, f"C_d of the {study} study, {form} form")
        lines += [c_d_sentence(entries), ""]
    return "\n".join(lines).rstrip() + "\n"


def tables(predict_root, signoff, run, command, forms=FORMS, studies=None, side=SIDE):
    """The whole RST text, or ResultsError for the first input problem found."""
    if not run.strip():
        raise ResultsError("no run named (--run), so the tables would belong to no run")
    studies = dict(kit.PREDICT_STUDIES) if studies is None else studies
    gathered = gather(predict_root, signoff, side, forms, studies)
    return document(command, gathered.sources, run, gathered, forms)


def chosen(text, known, what):
    items = [item for item in text.split(",") if item]
    unknown = [item for item in items if item not in known]
    if not items or unknown:
        raise ResultsError(f"{what} {text!r}: give some of {', '.join(known)}")
    return [item for item in known if item in items]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m surge.predict_results", description=__doc__.splitlines()[0])
    parser.add_argument("--predict", required=True, help="prediction folder of the run (build/predict)")
    parser.add_argument("--signoff", required=True, help="signoff's folder of the run (build/signoff)")
    parser.add_argument("--side", default=SIDE, help="our own playback of the left-out and paper-form files "
                        f"(default: {SIDE})")
    parser.add_argument("--run", required=True, help="the run, as the sentence above each table names it")
    parser.add_argument("--out", required=True, help="RST file to write")
    parser.add_argument("--forms", default=",".join(FORMS), help="forms to show (default: hd and hdll)")
    parser.add_argument("--cells", default=None, help="target cells to show (default: every target)")
    arguments = parser.parse_args(argv)

    command = shlex.join(["python", "-m", "surge.predict_results"] + argv)
    try:
        forms = chosen(arguments.forms, FORMS, "--forms")
        targets = tuple(dict.fromkeys(cell for study in STUDIES for cell in kit.PREDICT_STUDIES[study]))
        cells = targets if arguments.cells is None else chosen(arguments.cells, targets, "--cells")
        studies = {study: tuple(cell for cell in kit.PREDICT_STUDIES[study] if cell in cells) for study in STUDIES}
        text = tables(arguments.predict, arguments.signoff, arguments.run, command, forms, studies, arguments.side)
    except (ResultsError, OSError) as error:
        print(f"error: {error}; {arguments.out} is not written", file=sys.stderr)
        return 1
    try:
        write_atomic(arguments.out, text)
    except WriteError as error:
        print(f"error: {error}; the previous file, if any, is kept", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
