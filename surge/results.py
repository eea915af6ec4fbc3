"""Result tables of the nominal study, from the model files and signoff reports of one run."""

import argparse
import math
import shlex
import sys
from pathlib import Path

from surge import kit, model_file, verdict
from surge.files import WriteError, write_atomic

CORNER = "tt"
LOAD_MULTIPLE = 1
STATES = ("high", "low")

# locked rows of each cell
ROWS = ("curves", "unsensitized", "state_mismatch", "wrong_side", "height_error", "width_error", "psi_error")
ITEM_STATES = ("pass", "fail", "error")

CURVE_COLUMNS = (
    "Cell", "Pin", "Side inputs", "Output", "Load (fF)", "Vmin (mV)",
    "Noise margin (mV)", "Δc(VDD) (ps)", "ψ (V·ps)",
)
PLAYBACK_COLUMNS = (
    "Form", "Cell", "wrong_side", "Height error (mV)", "Width error ratio", "ψ error (%)", "Status",
)

# tabulated figures and their formats
PLAYBACK_FIGURES = (
    ("wrong_side", "{:g}"),
    ("height_error", "{:.2f}"),
    ("width_error", "{:.3f}"),
    ("psi_error", "{:.3f}"),
)


class ResultsError(Exception):
    """An input that the tables can't be made from."""


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultsError(f"{where} is {value!r}, not a number")
    return float(value)


# curves

def curve_name(path, index, curve):
    side = curve.get("side")
    side = side_text(side) if isinstance(side, dict) else repr(side)
    return (f"{path}: curve {index} (pin {curve.get('pin')!r}, side {side}, output {curve.get('state')!r}, "
            f"{curve.get('load_multiple')!r}x load)")


def side_text(side):
    return " ".join(f"{pin}={level}" for pin, level in sorted(side.items())) or "none"


def checked_curve(path, index, curve):
    """The table row of one curve, or ResultsError for a failed or garbled curve."""
    name = curve_name(path, index, curve)
    if curve["status"] != "ok":
        raise ResultsError(f"{name} failed (status {curve['status']!r}: {curve['reason'] or 'no reason given'}), "
                           "so it has no figures to show")
    if not isinstance(curve["pin"], str) or not curve["pin"]:
        raise ResultsError(f"{name}: pin is not a name")
    side = curve["side"]
    if not isinstance(side, dict) or any(type(level) is not int or level not in (0, 1) for level in side.values()):
        raise ResultsError(f"{name}: side {side!r} is not a map of pins to 0 or 1")
    if curve["state"] not in STATES:
        raise ResultsError(f"{name}: output state {curve['state']!r} is neither high nor low")
    values = {key: number(curve[key], f"{name} {key}")
              for key in ("load_multiple", "load", "vmin", "noise_margin", "delta_c", "psi")}
    return {
        "pin": curve["pin"],
        "side": side_text(side),
        "state": curve["state"],
        "load_multiple": values["load_multiple"],
        "load": f"{values['load'] * 1e15:.2f}",
        "vmin": f"{values['vmin'] * 1e3:.1f}",
        "noise_margin": f"{values['noise_margin'] * 1e3:.1f}",
        "delta_c": f"{values['delta_c'] * 1e12:.2f}",
        "psi": f"{values['psi'] * 1e12:.1f}",
    }


def read_model(path, form, cell):
    try:
        model = model_file.load(path)
    except model_file.ModelError as error:
        raise ResultsError(str(error)) from error
    head = model["header"]
    if head["form"] != form or not str(head["cell"]).endswith(f"__{cell}"):
        raise ResultsError(f"{path}: header names {head['cell']} of form {head['form']}, not {cell} of form {form}")
    if not isinstance(model["curves"], list):
        raise ResultsError(f"{path}: curves is not a list")
    return model


def curve_rows(path, model):
    """Rows of the 1x curves in file order; every curve of the file must be measured."""
    rows = [checked_curve(path, index, curve) for index, curve in enumerate(model["curves"])]
    chosen = [row for row in rows if row["load_multiple"] == LOAD_MULTIPLE]
    if not chosen:
        raise ResultsError(f"{path}: no curve at the {LOAD_MULTIPLE}x load")
    return chosen


# playback

def read_report(path):
    try:
        report = verdict.read_json(Path(path), "signoff report")
    except verdict.Refused as error:
        raise ResultsError(str(error)) from error
    checks = report.get("checks") if isinstance(report, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict):
        raise ResultsError(f"{path}: no checks.spec section, so the report holds no playback figures")
    for key, kind in (("items", list), ("figures", dict)):
        if not isinstance(spec.get(key), kind):
            raise ResultsError(f"{path}: checks.spec has no {key}")
    return report


def played_models(path, report, model_paths):
    """Fail unless the report lists every model file shown, by its SHA-256, among its inputs."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise ResultsError(f"{path}: no inputs, so the models it played are unknown")
    for model in model_paths:
        if model_file.sha256_of(model) not in inputs.values():
            raise ResultsError(f"{path} was not made from {model} (its SHA-256 is not among the report's inputs)")


def playback_row(path, report, cell):
    spec = report["checks"]["spec"]
    statuses = {}
    for item in spec["items"]:
        if isinstance(item, dict) and item.get("name") in {f"{cell}_{row}" for row in ROWS}:
            if item["name"] in statuses:
                raise ResultsError(f"{path}: item {item['name']} stands twice in checks.spec")
            statuses[item["name"]] = item.get("status")
    failed = []
    for row in ROWS:
        name = f"{cell}_{row}"
        if name not in statuses:
            raise ResultsError(f"{path}: no checks.spec item {name}")
        if statuses[name] not in ITEM_STATES:
            raise ResultsError(f"{path}: item {name} has status {statuses[name]!r}")
        if statuses[name] != "pass":
            failed.append(f"{row} {statuses[name]}")

    figures = []
    for row, form in PLAYBACK_FIGURES:
        name = f"spec.{cell}_{row}"
        figure = spec["figures"].get(name)
        if not isinstance(figure, dict) or "value" not in figure:
            raise ResultsError(f"{path}: no figure {name} in checks.spec.figures")
        figures.append(form.format(number(figure["value"], f"{path}: figure {name}")))
    return [cell] + figures + [", ".join(failed) or "pass"]


# text

def simple_table(header, rows, caption):
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    body = [rule, line(header), rule] + [line(row) for row in rows] + [rule]
    return [f".. table:: {caption}", ""] + ["   " + text for text in body] + [""]


def section(title):
    return [title, "-" * len(title), ""]


def document(command, pattern, sources, run, curve_tables, playback):
    lines = [f".. Generated by {command} from {pattern}, do not edit.", "", "   Inputs (SHA-256):", ""]
    lines += [f"   {path} {model_file.sha256_of(path)}" for path in sources]
    lines += [""]

    lines += section("Curves at the 1x load")
    for form, rows in curve_tables:
        lines += [f"The {form} curves below come from {run}.", ""]
        lines += simple_table(CURVE_COLUMNS, rows, f"Curves of the {form} form at the 1x load")
    lines += section("Playback through signoff")
    lines += [f"The playback figures below come from {run}.", ""]
    lines += simple_table(PLAYBACK_COLUMNS, playback, "Worst playback figure of each cell over its curves")
    return "\n".join(lines).rstrip() + "\n"


def tables(models, signoff, cells, run, command):
    """The whole RST text, or ResultsError for the first input problem found."""
    if not run.strip():
        raise ResultsError("no run named (--run), so the tables would belong to no run")
    sources = []
    curve_tables = []
    model_paths = {}
    for form in kit.FORMS:
        rows = []
        for cell in cells:
            path = model_file.model_path(models, CORNER, form, cell)
            model = read_model(path, form, cell)
            sources.append(path)
            model_paths.setdefault(form, []).append(path)
            for row in curve_rows(path, model):
                rows.append([cell, row["pin"], row["side"], row["state"], row["load"], row["vmin"],
                             row["noise_margin"], row["delta_c"], row["psi"]])
        curve_tables.append((form, rows))

    playback = []
    for form in kit.FORMS:
        path = Path(signoff) / form / "report.json"
        report = read_report(path)
        played_models(path, report, model_paths[form])
        sources.append(path)
        playback += [[form] + playback_row(path, report, cell) for cell in cells]

    pattern = f"{Path(models) / CORNER}/<form>/<cell>.nrc.json and {Path(signoff)}/<form>/report.json"
    return document(command, pattern, sources, run, curve_tables, playback)


def study_cells(text):
    cells = [cell for cell in text.split(",") if cell]
    unknown = [cell for cell in cells if cell not in kit.STUDY_CELLS]
    if not cells or unknown:
        raise ResultsError(f"--cells {text!r}: give study cells ({', '.join(kit.STUDY_CELLS)})")
    return [cell for cell in kit.STUDY_CELLS if cell in cells]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m surge.results", description=__doc__.splitlines()[0])
    parser.add_argument("--models", required=True, help="model folder of the run (BUILD/models)")
    parser.add_argument("--signoff", required=True, help="signoff's folder of the run (build/signoff)")
    parser.add_argument("--cells", default=",".join(kit.STUDY_CELLS), help="study cells to show (default: all)")
    parser.add_argument("--run", required=True, help="the run, as the sentence above each table names it")
    parser.add_argument("--out", required=True, help="RST file to write")
    arguments = parser.parse_args(argv)

    command = shlex.join(["python", "-m", "surge.results"] + argv)
    try:
        text = tables(arguments.models, arguments.signoff, study_cells(arguments.cells), arguments.run, command)
    except (ResultsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        write_atomic(arguments.out, text)
    except WriteError as error:
        print(f"error: {error}; the previous file, if any, is kept", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
