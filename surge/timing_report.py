"""Error histograms of the timing checks, and the disable tables against the kit's."""

import argparse
import csv
import json
import math
import os
import statistics
import sys
from pathlib import Path
from typing import NamedTuple

from surge import kit, liberty_read
from surge.files import WriteError, write_atomic
from surge import histogram

CORNER = "tt"
LIBRARIES = {"hd": "sky130_fd_sc_hd", "hdll": "sky130_fd_sc_hdll"}

# bin edges, in per cent of the reference value
ERROR_EDGES = (-25.0, -10.0, -5.0, -2.0, 0.0, 2.0, 5.0, 10.0, 25.0)
# bin edges of an error over its bar, max(5 %, 2 ps)
RATIO_EDGES = (0.1, 0.25, 0.5, 0.75, 1.0)

RUN_VARIABLE = "SURGE_RUN"
SUMMARY = "timing_summary.json"
SUMMARY_FIGURES = ("kit_median_pct", "unseen_points", "unseen_worst_ratio", "unseen_worst_cell", "paths",
                   "paths_worst_pct", "three_state_paths", "three_state_paths_worst_pct", "disable_delays",
                   "disable_delay_median_pct", "negative_entries", "three_state_negative_entries")
# counts that may be 0
ZERO_COUNTS = ("negative_entries", "three_state_negative_entries")


class ReportError(Exception):
    """An input that the histograms can't be made from."""


def number(value, where):
    if isinstance(value, bool):
        raise ReportError(f"{where} is {value!r}, not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ReportError(f"{where} is {value!r}, not a number") from None
    if not math.isfinite(result):
        raise ReportError(f"{where} is {value!r}, not a finite number")
    return result


def relative_pct(value, reference, where):
    if reference == 0:
        raise ReportError(f"{where}: reference value is zero")
    return 100.0 * (value - reference) / abs(reference)


def histogram_lines(title, values, edges, unit):
    try:
        return histogram.histogram_lines(title, values, edges, unit)
    except histogram.HistogramError as error:
        raise ReportError(str(error)) from None


# signoff's figures

def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"cannot read {what} {path}: {error.strerror}") from None
    except ValueError as error:
        raise ReportError(f"{what} {path} is not JSON: {error}") from None


def arc_errors(report, where):
    """Error in % of every arcs item that carries a table value.

    signoff lists an ngspice value for each side state that the arc allows.
    A delay is compared with the slowest state, which our tables hold. A slew
    is that of the slowest state's delay, not the largest slew, so it is
    compared with the nearest state's value, as signoff takes it.
    """
    checks = report.get("checks") if isinstance(report, dict) else None
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise ReportError(f"{where} has no arcs section")
    errors = []
    for item in arcs["items"]:
        if not isinstance(item, dict):
            raise ReportError(f"{where}: arcs item {item!r} is not a record")
        if "table_ps" not in item:
            continue
        name = f"{where}: {item.get('name')}"
        table = number(item["table_ps"], f"{name} table_ps")
        simulated = item.get("ngspice_ps")
        if not isinstance(simulated, list) or not simulated:
            raise ReportError(f"{name}: ngspice_ps is {simulated!r}, not a list of values")
        values = [number(value, f"{name} ngspice_ps") for value in simulated]
        if "/slew/" in str(item.get("name")):
            reference = min(values, key=lambda value: abs(value - table))
        else:
            reference = max(values)
        errors.append(relative_pct(table, reference, name))
    if not errors:
        raise ReportError(f"{where}: no arcs item carries a table value")
    return errors


def csv_rows(path):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise ReportError(f"{path} holds no entries")
    return rows


def reference_errors(path):
    """Error in % of every entry of signoff's comparison with the kit's tables."""
    rows = csv_rows(path)
    errors = []
    for number_, row in enumerate(rows, start=2):
        where = f"{path} line {number_}"
        if None in row or any(row.get(key) is None for key in ("own_ps", "kit_ps")):
            raise ReportError(f"{where} does not have the columns own_ps and kit_ps")
        own = number(row["own_ps"], f"{where} own_ps")
        theirs = number(row["kit_ps"], f"{where} kit_ps")
        errors.append(relative_pct(own, theirs, where))
    return errors


# the kit's disable tables

def timing_tables(group, timing_types, names):
    """Tables of the timing groups of a cell group, by (related pin, timing type, sense, table)."""
    tables = {}
    for pin in group.groups:
        if pin.group_name != "pin":
            continue
        for timing in pin.groups:
            kind = liberty_read.plain(timing.get("timing_type")) if timing.group_name == "timing" else None
            # hdll splits its three-state groups by edge (three_state_disable_rise and _fall)
            if kind and kind.startswith("three_state_"):
                kind = kind.removesuffix("_rise").removesuffix("_fall")
            if kind not in timing_types:
                continue
            related = liberty_read.plain(timing.get("related_pin"))
            sense = liberty_read.plain(timing.get("timing_sense"))
            for table in timing.groups:
                if table.group_name in names:
                    tables[(related, kind, sense, table.group_name)] = table
    return tables


def disable_tables(group):
    """Delay tables of every three_state_disable timing group of a cell group."""
    return timing_tables(group, ("three_state_disable",), ("cell_rise", "cell_fall"))


def table_points(table, where):
    """(index_1, index_2, value) of every entry, in the file's units."""
    try:
        first = [float(value) for value in table.get_array("index_1")[0]]
        second = [float(value) for value in table.get_array("index_2")[0]]
        values = table.get_array("values")
    except Exception as error:  # liberty-parser raises several kinds on a garbled table
        raise ReportError(f"{where}: unreadable table ({error})") from None
    if values.shape != (len(first), len(second)):
        raise ReportError(f"{where}: values are {values.shape}, the indices {len(first)} x {len(second)}")
    return [(first[i], second[j], float(values[i][j])) for i in range(len(first)) for j in range(len(second))]


def table_errors(own, theirs, where):
    """Error in % of our tables against the kit's at the kit's own index points.

    Our index points are the kit's with points added, so every kit point is
    also one of ours, and a kit point that we lack fails.
    """
    if not theirs:
        raise ReportError(f"{where}: the kit has no such table")
    missing = sorted(set(theirs) - set(own))
    if missing:
        raise ReportError(f"{where}: we have no table for {missing}")
    errors = []
    for key, table in sorted(theirs.items()):
        ours = {(round(x, 9), round(y, 9)): value for x, y, value in table_points(own[key], f"{where} own {key}")}
        for x, y, value in table_points(table, f"{where} kit {key}"):
            mine = ours.get((round(x, 9), round(y, 9)))
            if mine is None:
                raise ReportError(f"{where} {key}: no entry of ours at the kit's point ({x:g} ns, {y:g} pF)")
            errors.append(relative_pct(mine, value, f"{where} {key} at ({x:g}, {y:g})"))
    return errors


def disable_errors(own_group, kit_group, where):
    """Our disable delays against the kit's."""
    return table_errors(disable_tables(own_group), disable_tables(kit_group), f"{where} three_state_disable")


def driven_errors(own_group, kit_group, where):
    """Our delay and slew tables of the arcs that drive the output, against the kit's.

    The kit's disable transitions are scalar zeros, so a disable arc is left
    to disable_errors.
    """
    kinds = ("combinational", "three_state_enable")
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    return table_errors(timing_tables(own_group, kinds, names), timing_tables(kit_group, kinds, names), where)


# negative entries of our own libraries

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class Negative(NamedTuple):
    cell: str
    key: tuple  # output pin, related pin, timing type, sense, table
    slew_ns: float
    load_ff: float
    value_ps: float
    kit_ps: float | None = None

    @property
    def arc(self):
        output, related, kind, sense, _ = self.key
        arc = f"{related} to {output}, {sense}"
        return arc if kind == "combinational" else f"{arc}, {kind}"


def arc_tables(group):
    """Delay and transition tables of a cell group, by (output pin, related pin, timing type, sense, table)."""
    tables = {}
    for pin in group.groups:
        if pin.group_name != "pin":
            continue
        output = liberty_read.plain(pin.args[0]) if pin.args else ""
        for timing in pin.groups:
            if timing.group_name != "timing":
                continue
            kind = liberty_read.plain(timing.get("timing_type") or "combinational")
            if kind.startswith("three_state_"):
                kind = kind.removesuffix("_rise").removesuffix("_fall")
            related = liberty_read.plain(timing.get("related_pin") or "")
            sense = liberty_read.plain(timing.get("timing_sense") or "non_unate")
            for table in timing.groups:
                if table.group_name in TABLE_NAMES:
                    tables.setdefault((output, related, kind, sense, table.group_name), []).append(table)
    return tables


def scaled_points(table, scales, where):
    """(slew in ns, load in fF, value in ps) of every entry of a table."""
    time_scale, load_scale = scales
    return [(x * time_scale * 1e9, y * load_scale * 1e15, value * time_scale * 1e12)
            for x, y, value in table_points(table, where)]


def point_key(slew_ns, load_ff):
    return round(slew_ns, 6), round(load_ff, 6)


def negative_entries(group, scales, where):
    """Every negative delay or transition of one of our cell groups, in file order."""
    cell = liberty_read.plain(group.args[0]) if group.args else where
    entries = []
    for key, tables in arc_tables(group).items():
        for table in tables:
            for slew, load, value in scaled_points(table, scales, f"{where} {key}"):
                if value < 0:
                    entries.append(Negative(cell, key, slew, load, value))
    return entries


def kit_values(entries, kit_group, scales, where):
    """The entries with the kit's value at the same point, None where the kit has no entry there.

    Where the kit splits an arc by side state, the largest of its values is
    given, which for a delay is the slowest state, as our tables hold it.
    """
    tables = arc_tables(kit_group)
    found = []
    for entry in entries:
        values = []
        for table in tables.get(entry.key, []):
            # the kit's disable transitions are scalars, which have no point to compare
            if table.get("index_1") is None:
                continue
            values += [value for slew, load, value in scaled_points(table, scales, f"{where} kit {entry.key}")
                       if point_key(slew, load) == point_key(entry.slew_ns, entry.load_ff)]
        found.append(entry._replace(kit_ps=max(values) if values else None))
    return found


def library_negatives(path, kit_library):
    """Every negative entry of one of our library files, with the kit's value beside it."""
    from surge import timing

    # read afresh, as the cached source of a path may be of an earlier file there
    source = liberty_read.LibertySource(Path(path))
    if not source.starts:
        raise ReportError(f"{path} has no cell groups")
    scales = timing.units(source)
    kit_scales = timing.units(liberty_read.source(kit.liberty_path(kit_library, CORNER)))
    entries = []
    for name in source.starts:
        found = negative_entries(source.cell(name), scales, f"{Path(path).name} {name}")
        if found:
            entries += kit_values(found, liberty_read.cell_group(kit_library, name, CORNER), kit_scales,
                                  f"{kit_library} {name}")
    return entries


def negative_lines(title, entries, prefix):
    """The listing of a library's negative entries; cells lose the kit prefix."""
    lines = [f"{title}: {len(entries)} negative entries (not gated)"]
    if not entries:
        return lines
    rows = [(entry.cell.removeprefix(prefix), entry.arc, entry.key[4], f"{entry.slew_ns:.4g}",
             f"{entry.load_ff:.4g}", f"{entry.value_ps:.1f}",
             "none" if entry.kit_ps is None else f"{entry.kit_ps:.1f}") for entry in entries]
    head = ("cell", "arc", "table", "slew (ns)", "load (fF)", "ours (ps)", "kit (ps)")
    widths = [max(len(row[column]) for row in rows + [head]) for column in range(len(head))]
    for row in [head] + rows:
        left = [f"{text:<{width}}" for text, width in zip(row[:3], widths)]
        right = [f"{text:>{width}}" for text, width in zip(row[3:], widths[3:])]
        lines.append("  " + "  ".join(left + right).rstrip())
    return lines


# our own checks

def bench_ratios(path):
    """Error ratio of every point that the unseen-point bench compared."""
    rows = csv_rows(path)
    ratios = []
    for number_, row in enumerate(rows, start=2):
        where = f"{path} line {number_}"
        if None in row or row.get("ratio") is None:
            raise ReportError(f"{where} has no ratio column")
        ratio = number(row["ratio"], f"{where} ratio")
        if ratio < 0:
            raise ReportError(f"{where}: ratio {ratio} is negative")
        ratios.append(ratio)
    return ratios


def path_errors(path):
    """Error in % of every compared path of one timed-path record."""
    record = read_json(path, "timed-path record")
    paths = record.get("paths") if isinstance(record, dict) else None
    if not isinstance(paths, list) or not paths:
        raise ReportError(f"{path} has no compared paths")
    return [number(item.get("error_pct") if isinstance(item, dict) else None, f"{path} path {index}")
            for index, item in enumerate(paths)]


def largest(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    if not values:
        raise ReportError("no value to take the largest of")
    return max(values, key=abs)


def path_figures(path):
    """Count of compared paths and the signed error of the worst, which must match the record's worst."""
    errors = path_errors(path)
    record = read_json(path, "timed-path record")
    stated = number(record.get("worst_error_pct"), f"{path} worst_error_pct")
    worst = largest(errors)
    if abs(abs(worst) - stated) > 1e-9 * max(1.0, stated):
        raise ReportError(f"{path}: worst_error_pct is {stated:g}, its paths give {worst:g}")
    return len(errors), worst


# stand-in for signoff's arcs check on a left-out three-state cell

TIMING_ROWS = ("timing_points", "timing_skipped", "timing_worst")


def timing_rows_passed(report, cell, where):
    """True when signoff judged all three locked timing rows of the cell and each passed."""
    checks = report.get("checks") if isinstance(report, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ReportError(f"{where} has no spec section")
    states = {}
    for item in spec["items"]:
        if isinstance(item, dict) and item.get("name") in {f"{cell}_{row}" for row in TIMING_ROWS}:
            if item["name"] in states:
                raise ReportError(f"{where} lists {item['name']} twice")
            states[item["name"]] = item.get("status")
    missing = [f"{cell}_{row}" for row in TIMING_ROWS if f"{cell}_{row}" not in states]
    if missing:
        raise ReportError(f"{where} has no item {', '.join(missing)}")
    return all(status == "pass" for status in states.values())


def record_stand_in(signoff, checks, config, cell):
    """The stand-in record three_state_CONFIG: the cell's timing rows, run on the three-state library, all passed."""
    from surge import verdict

    folder = Path(signoff) / config
    passed = timing_rows_passed(read_json(folder / "report.json", "report"), cell, folder / "report.json")
    verdict.write_record(checks, f"three_state_{config}", passed)
    return passed


# the whole report

def bench_files(folder, cells):
    """The bench's point file of each cell, one each."""
    files = {}
    for cell in cells:
        found = sorted(Path(folder).glob(f"spec/timing_{cell}/*/timing_points.csv"))
        if len(found) != 1:
            raise ReportError(f"{folder}: {len(found)} point files of bench timing_{cell}, where one must be")
        files[cell] = found[0]
    return files


def library_errors(signoff, config, cells, checks, library):
    folder = Path(signoff) / config
    sections = {
        "signoff arcs, table against ngspice (%)": (arc_errors(read_json(folder / "report.json", "report"),
                                                                 folder / "report.json"), ERROR_EDGES, "%"),
        f"signoff reference, ours against the kit's tables ({CORNER}, %)": (
            reference_errors(folder / "models" / f"reference.{CORNER}.csv"), ERROR_EDGES, "%"),
    }
    ratios = []
    for path in bench_files(folder, cells).values():
        ratios += bench_ratios(path)
    sections["unseen points, error over max(5 %, 2 ps)"] = (ratios, RATIO_EDGES, "")
    sections["timed paths, OpenSTA against ngspice (%)"] = (
        path_errors(Path(checks) / f"paths_{library}.json"), ERROR_EDGES, "%")
    return sections


def three_state_sections(path, kit_library, cell):
    """The three-state cell's tables against the kit's: the driven arcs, and the disable delays."""
    from surge.liberty_read import source

    ours = source(Path(path)).cell(kit.cell_name(kit_library, cell))
    theirs = liberty_read.cell_group(kit_library, cell)
    where = f"{kit_library} {cell}"
    return {
        f"{cell} combinational and enable tables, ours against the kit's (%)": (
            driven_errors(ours, theirs, where), ERROR_EDGES, "%"),
        disable_title(cell): (disable_errors(ours, theirs, where), ERROR_EDGES, "%"),
    }


def disable_title(cell):
    return f"{cell} three_state_disable delays, ours against the kit's (%)"


def figure(report, name, where):
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict) or name not in figures:
        raise ReportError(f"{where} has no figure {name}")
    return number(figures[name], f"{where} {name}")


def summary_rows(signoff, checks, config, cells, name):
    """One row a cell: its unseen points, their worst ratio and signoff's arcs items, and the kit median."""
    path = Path(signoff) / config / "report.json"
    report = read_json(path, "report")
    arcs = report.get("checks", {}).get("arcs", {}).get("items", [])
    rows = []
    for cell in cells:
        prefix = f"{kit.cell_name(LIBRARIES[config], cell)}/"
        items = [item for item in arcs if isinstance(item, dict) and str(item.get("name", "")).startswith(prefix)]
        passed = sum(item.get("status") == "pass" for item in items)
        points = figure(report, f"spec.{cell}_timing_points", path)
        if points != int(points) or points < 0:
            raise ReportError(f"{path}: spec.{cell}_timing_points is {points:g}, not a count")
        rows.append((cell, int(points), figure(report, f"spec.{cell}_timing_worst", path),
                     f"{passed} of {len(items)}" if items else "none, left out (three-state library)"))
    median = figure(report, f"kit_median_error_{CORNER}_plain_pct", path)
    return rows, median, *path_figures(Path(checks) / f"paths_{name}.json")


def unseen_worst(rows):
    """The largest worst ratio of the unseen-point benches and its cell; the first of equal ratios."""
    if not rows:
        raise ReportError("no unseen-point bench to take the worst of")
    cell, _, ratio, _ = max(rows, key=lambda row: row[2])
    return ratio, cell


def library_summary(rows, median, paths, worst, three_state, disable, negatives):
    """The figures of one library, as the summary file holds them.

    three_state is (count, worst) of the timed paths on the three-state
    library, disable the errors (%) of our disable delays against the kit's,
    and negatives the counts of negative entries in the main and three-state
    libraries.
    """
    if not disable:
        raise ReportError("no disable delay was compared with the kit's")
    ratio, cell = unseen_worst(rows)
    return {
        "kit_median_pct": median,
        "unseen_points": sum(row[1] for row in rows),
        "unseen_worst_ratio": ratio,
        "unseen_worst_cell": cell,
        "paths": paths,
        "paths_worst_pct": worst,
        "three_state_paths": three_state[0],
        "three_state_paths_worst_pct": three_state[1],
        "disable_delays": len(disable),
        "disable_delay_median_pct": statistics.median(disable),
        "negative_entries": negatives[0],
        "three_state_negative_entries": negatives[1],
    }


def summary_lines(name, rows, summary):
    lines = [f"{name}: kit median error {summary['kit_median_pct']:.1f} % (signoff's reference check), "
             f"{summary['paths']} timed paths, worst {summary['paths_worst_pct']:.2f} %, "
             f"disable delays {summary['disable_delay_median_pct']:.1f} % against the kit's (median of "
             f"{summary['disable_delays']}, not gated), negative entries {summary['negative_entries']} "
             f"(three-state library {summary['three_state_negative_entries']}, not gated)", "",
             f"  {'cell':<8} {'unseen points':>13} {'worst ratio':>11}   signoff arcs items passed"]
    for cell, points, ratio, arcs in rows:
        lines.append(f"  {cell:<8} {points:>13d} {ratio:>11.3f}   {arcs}")
    return lines + [""]


def summary_record(run, libraries):
    """The machine-readable summary; a missing or unreadable figure fails."""
    if not isinstance(run, str) or not run:
        raise ReportError(f"{RUN_VARIABLE} is not set, so the summary would belong to no run")
    if not libraries:
        raise ReportError("the summary holds no library")
    checked = {}
    for name, figures in libraries.items():
        if not isinstance(figures, dict):
            raise ReportError(f"{name}: the summary holds {figures!r}, not its figures")
        missing = [key for key in SUMMARY_FIGURES if figures.get(key) is None]
        if missing or set(figures) != set(SUMMARY_FIGURES):
            raise ReportError(f"{name}: the summary lacks {', '.join(missing) or 'nothing'} and has "
                              f"{', '.join(sorted(set(figures) - set(SUMMARY_FIGURES))) or 'nothing'} besides")
        entry = {}
        for key in SUMMARY_FIGURES:
            value = figures[key]
            if key == "unseen_worst_cell":
                if not isinstance(value, str) or not value:
                    raise ReportError(f"{name} {key} is {value!r}, not a cell")
            elif key in ("unseen_points", "paths", "three_state_paths", "disable_delays"):
                if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                    raise ReportError(f"{name} {key} is {value!r}, not a count above 0")
            elif key in ZERO_COUNTS:
                if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                    raise ReportError(f"{name} {key} is {value!r}, not a count")
            elif isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ReportError(f"{name} {key} is {value!r}, not a number")
            else:
                value = number(value, f"{name} {key}")
            entry[key] = value
        checked[name] = entry
    return {"run": run, "libraries": checked}


def write_summary(checks, run, libraries):
    record = summary_record(run, libraries)
    return write_atomic(Path(checks) / SUMMARY, json.dumps(record, indent=1) + "\n")


def render(sections):
    lines = []
    for title, (values, edges, unit) in sections.items():
        lines += histogram_lines(title, values, edges, unit)
        lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surge.timing_report",
                                     description="Error histograms of the timing checks of one run.")
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--checks", default="build/checks")
    parser.add_argument("--configs", default="hd,hdll")
    parser.add_argument("--cells", default=",".join(kit.TIMING_CELLS))
    parser.add_argument("--libraries", default="build/lib/tt")
    parser.add_argument("--three-state", default="build/lib/tt/three_state")
    parser.add_argument("--run", default=None, help="the run that made the figures, for the written report")
    parser.add_argument("--out", default=None, help="also write the report here")
    arguments = parser.parse_args(argv)

    libraries = LIBRARIES
    run = os.environ.get(RUN_VARIABLE)
    try:
        # a report that fails leaves no summary, so a reader can't take an earlier run's figures
        (Path(arguments.checks) / SUMMARY).unlink(missing_ok=True)
        if not run:
            raise ReportError(f"{RUN_VARIABLE} is not set, so the stand-in records and the summary would belong "
                              "to no run")
        configs = [item for item in arguments.configs.split(",") if item]
        unknown = [item for item in configs if item not in libraries]
        if unknown or not configs:
            raise ReportError(f"configurations {unknown or configs} are not hd or hdll")
        cells = [item for item in arguments.cells.split(",") if item]
        if not left_out_cells():
            raise ReportError("no cell is left out to the three-state library, so no disable delay is compared")
        lines, failed, summaries = [], [], {}
        for config in configs:
            kit_library = libraries[config]
            name = library_name(kit_library)
            sections = library_errors(arguments.signoff, config, cells, arguments.checks, name)
            three_state_paths = Path(arguments.checks) / f"paths_{name}_three_state.json"
            sections["timed paths, three-state library, OpenSTA against ngspice (%)"] = (
                path_errors(three_state_paths), ERROR_EDGES, "%")
            disable = []
            for cell in left_out_cells():
                cell_sections = three_state_sections(
                    Path(arguments.three_state) / f"{name}_three_state.lib", kit_library, cell)
                disable += cell_sections[disable_title(cell)][0]
                sections.update(cell_sections)
                if not record_stand_in(arguments.signoff, arguments.checks, config, cell):
                    failed.append(f"stand-in three_state_{config}: the timing rows of {cell} did not all pass")
            negatives = library_negatives(Path(arguments.libraries) / f"{name}.lib", kit_library)
            three_state_negatives = library_negatives(
                Path(arguments.three_state) / f"{name}_three_state.lib", kit_library)
            rows, median, paths, worst = summary_rows(arguments.signoff, arguments.checks, config, cells, name)
            summaries[name] = library_summary(rows, median, paths, worst, path_figures(three_state_paths), disable,
                                              (len(negatives), len(three_state_negatives)))
            lines += summary_lines(name, rows, summaries[name])
            lines += render(sections)
            prefix = f"{kit_library}__"
            lines += negative_lines(f"{name}.lib", negatives, prefix) + [""]
            lines += negative_lines(f"{name}_three_state.lib", three_state_negatives, prefix) + [""]
        summary = write_summary(arguments.checks, run, summaries)
    except (ReportError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except WriteError as error:
        print(f"error: {error}; make room there and run the report again", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"summary: {summary}")
    if arguments.out:
        try:
            write_report(arguments.out, arguments.run, lines)
        except WriteError as error:
            print(f"error: {error}; make room there and run the report again", file=sys.stderr)
            return 1
    for reason in failed:
        print(f"fail: {reason}", file=sys.stderr)
    return 1 if failed else 0


def left_out_cells():
    from surge import timing

    return sorted(timing.LEFT_OUT)


def library_name(kit_library):
    return f"surge_{kit_library}__{kit.LIBERTY_CORNERS[CORNER]}"


def write_report(path, run, lines):
    if not run:
        raise SystemExit("error: --out needs --run, the run that made the figures")
    head = [
        "..",
        "   Generated by python -m surge.timing_report from the signoff reports and",
        "   our own checks of one run; do not edit.",
        "",
        f"The histograms below come from {run}.",
        "",
        "::",
        "",
    ]
    write_atomic(path, "\n".join(head + ["   " + line if line else "" for line in lines]) + "\n")


if __name__ == "__main__":
    sys.exit(main())
