"""CI's verdict on signoff's reports (PASS, or OPEN with nothing open but what may stand) and on the locked files."""

import argparse
import glob
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from surge import kit, pending
from surge.files import write_atomic

RUN_VARIABLE = "SURGE_RUN"

CHECKS = {"lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults"}
CHECK_STATES = {"pass", "n/a", "open", "fail", "error"}
ITEM_STATES = {"pass", "fail", "error"}

# spec rows are our benches, and goals may bound our benches' figures
TOOL_CHECKS = CHECKS - {"spec", "goals"}

PRESENT = re.compile(r"([^/]+/)?[^/]+/present")
STAND_IN = re.compile(r"stand-in:\s*([A-Za-z0-9_-]+)")

# a number with its unit, so that sky130 or inv_8 is not taken for an error
MEASURED = re.compile(r"(?<![\w.])\d+(\.\d+)?\s*(%|ps|ns|fF|pF|mV)(?!\w)")


class Refused(Exception):
    pass


# stand-in records

def record_path(folder, check):
    return Path(folder) / f"{check}.json"


def write_record(folder, check, passed, run=None):
    """Record that one of our own checks ran, and whether it passed, in this run."""
    run = os.environ.get(RUN_VARIABLE) if run is None else run
    if not run:
        raise ValueError(f"{RUN_VARIABLE} is not set, so the record would belong to no run")
    record = {"check": check, "status": "pass" if passed else "fail", "run": run}
    return write_atomic(record_path(folder, check), json.dumps(record) + "\n")


def read_json(path, what):
    if not path.is_file():
        raise Refused(f"no {what} at {path}")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise Refused(f"{what} {path} is unreadable ({error})")


class CheckFolder:
    """Stand-in records as our checks write them, one build/checks/NAME.json each."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.used = {}

    def record(self, check):
        """(record, where) of one check, or Refused when it has none."""
        path = record_path(self.folder, check)
        if not path.is_file():
            raise Refused(f"stand-in {check} did not run (no {path})")
        record = read_json(path, "stand-in record")
        self.used[check] = record
        return record, str(path)


class RecordedStandIns:
    """Stand-in records kept by another record, such as the study record, by check name."""

    def __init__(self, records, where):
        self.records = records if isinstance(records, dict) else {}
        self.where = where
        self.used = {}

    def record(self, check):
        if check not in self.records:
            raise Refused(f"stand-in {check} did not run (no record of it in {self.where})")
        self.used[check] = self.records[check]
        return self.records[check], f"{self.where}, stand-in {check}"


def stand_in_source(records):
    """A source of stand-in records: one already made, or the folder that our checks write."""
    return records if hasattr(records, "record") else CheckFolder(records)


def stand_in_passed(records, check, run):
    """Raise Refused unless the record of check says it passed in this run."""
    if not run:
        raise Refused(f"no run identifier ({RUN_VARIABLE}), so no stand-in record counts")
    record, where = stand_in_source(records).record(check)
    if not isinstance(record, dict) or record.get("check") != check:
        raise Refused(f"stand-in record {where} is not a record of {check}")
    if record.get("run") != run:
        raise Refused(f"stand-in {check} has no record from this run (its record is of run {record.get('run')!r})")
    if record.get("status") != "pass":
        raise Refused(f"stand-in {check} did not pass (status {record.get('status')!r})")


# open items

def covering_rows(rows, name, check, item):
    """Rows that signoff would take for this item and whose reason it copied into the item."""
    found = []
    for key, reason in rows:
        parts = key.split(":", 2)
        row_item = parts[2] if len(parts) > 2 else "*"
        if parts[1] != check or not pending.matches(parts[0], name) or not pending.matches(row_item, item["name"]):
            continue
        if reason == item["pending"]:
            found.append((key, row_item, reason))
    return found


def judge_item(name, check, item, rows, records, run):
    """The rule that accepts an open item, else Refused.

    A liberty item CELL/CORNER/present or CORNER/present (a cell or corner left
    out of the library) may stand under a row that names exactly that item and
    gives the measured error. An item of signoff's own checks, never of our
    benches, may stand under a 'tool:' row whose reason names its stand-in
    ("stand-in: NAME"), and only where the record of NAME (build/checks/NAME.json,
    or the one kept in the study record) says that NAME passed in this run.
    """
    reason = item.get("pending")
    if not isinstance(reason, str):
        raise Refused("not on the pending list")
    found = covering_rows(rows, name, check, item)
    if len(found) != 1:
        raise Refused(f"{len(found)} rows of the pending list give this item's reason, where one must")
    key, row_item, reason = found[0]

    if reason.startswith("tool:"):
        if check not in TOOL_CHECKS:
            raise Refused(f"under the tool: row {key}, but {check} items never stand open")
        stand_ins = STAND_IN.findall(reason)
        if len(stand_ins) != 1:
            raise Refused(f"the tool: row {key} must name one stand-in ('stand-in: NAME'), not {len(stand_ins)}")
        stand_in_passed(records, stand_ins[0], run)
        return f"signoff's own check, under the tool: row {key}, and stand-in {stand_ins[0]} passed in this run"

    if check == "liberty" and PRESENT.fullmatch(item["name"]):
        if item.get("status") != "fail" or item.get("may_stand") is not True:
            raise Refused("signoff does not mark it as an item that may stand")
        if row_item != item["name"]:
            raise Refused(f"the row {key} does not name the item exactly")
        if not MEASURED.search(reason):
            raise Refused(f"the row {key} gives no measured error (a number with its unit)")
        return f"left out of the library, listed under {key} with its measured error"

    raise Refused(f"under {key}, but only a left-out cell or corner, or a tool: row with its stand-in, may stand open")


# locked row files

SPEC_FOLDER = "signoff/spec"

# A locked file FOLDER/<form>_<cell>[_<study>].toml is named by the pending key surge:CHECK:<form>/<cell>[/<study>].
# A cell name holds one underscore, so hd_cdl_inv_8 splits one way only.
NAME_PARTS = ("|".join(map(re.escape, kit.FORMS)), r"[a-z0-9]+_[0-9]+", r"[a-z]+")
LOCKED = {"nrc": ("", 2), "timing": ("timing/", 2), "predict": ("predict/", 3), "montecarlo": ("montecarlo/", 2)}
FILE_NAMES = {check: re.compile(re.escape(folder) + "_".join(f"({part})" for part in NAME_PARTS[:count]) + r"\.toml")
              for check, (folder, count) in LOCKED.items()}
ITEM_NAMES = {check: re.compile("/".join(f"({part})" for part in NAME_PARTS[:count]))
              for check, (folder, count) in LOCKED.items()}


def locked_key(name):
    """(check, item) of a file under signoff/spec, by its path there, or None for a name of no locked file."""
    for check, pattern in FILE_NAMES.items():
        match = pattern.fullmatch(name)
        if match:
            return check, "/".join(match.groups())
    return None


def locked_name(check, item):
    """The path under signoff/spec that a pending item names, or None for an item that names no file."""
    match = ITEM_NAMES[check].fullmatch(item)
    return LOCKED[check][0] + "_".join(match.groups()) + ".toml" if match else None


def included_files(root):
    """(included path -> names of the full configurations that include it, problems)"""
    included, problems = {}, []
    for name in pending.configurations(root / "signoff"):
        where = f"signoff/{name}.toml"
        try:
            data = tomllib.loads((root / where).read_bytes().decode("utf-8"))
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            problems.append(f"{where} is unreadable ({error})")
            continue
        paths = data.get("include", [])
        paths = [paths] if isinstance(paths, str) else paths
        if not isinstance(paths, list) or not all(isinstance(path, str) for path in paths):
            problems.append(f"{where}: include is neither a path nor a list of paths")
            continue
        for path in paths:
            if "$" in path:
                problems.append(f"{where}: include {path} holds a variable, which this check does not expand")
                continue
            found = sorted(glob.glob(str(root / path))) if "*" in path else [str(root / path)]
            found = [Path(item).resolve() for item in found if Path(item).is_file()]
            if not found:
                problems.append(f"{where}: include {path} names no file")
            for item in found:
                configs = included.setdefault(item, [])
                if where not in configs:
                    configs.append(where)
    return included, problems


def spec_coverage(root, rows):
    """Problems with the locked row files; none when each is included by a full configuration or named by a row.

    A file is named by a row surge:CHECK:ITEM whose ITEM matches the file's item
    (form/cell, or form/cell/study for predictions). A row without a wildcard
    must name a file that exists and is not included, and give its measured error.
    """
    root = Path(root)
    folder = root / SPEC_FOLDER
    if not folder.is_dir():
        return [f"no folder {SPEC_FOLDER}, so no locked file can be checked"]
    included, problems = included_files(root)

    # rows of the locked files' checks
    own = []
    for key, reason in rows:
        parts = key.split(":", 2)
        if len(parts) > 1 and pending.matches(parts[0], pending.OWN) and parts[1] in LOCKED:
            item = parts[2] if len(parts) > 2 else "*"
            own.append((key, parts[1], item, reason, "*" in key or len(parts) < 3))

    for path in sorted(item for item in folder.rglob("*") if item.is_file()):
        name = path.relative_to(folder).as_posix()
        where = f"{SPEC_FOLDER}/{name}"
        locked = locked_key(name)
        if locked is None:
            problems.append(f"{where} fits no locked file name (<form>_<cell>.toml, timing/<form>_<cell>.toml, "
                            f"predict/<form>_<cell>_<study>.toml or montecarlo/<form>_<cell>.toml)")
            continue
        check, item = locked
        naming = [(key, wild) for key, row_check, pattern, _, wild in own
                  if row_check == check and pending.matches(pattern, item)]
        configs = included.get(path.resolve(), [])
        if not configs and not naming:
            problems.append(f"{where} is neither included by a full configuration nor named by a pending row "
                            f"surge:{check}:{item}")
        for key, wild in naming:
            if configs and not wild:
                problems.append(f"{where} is included by {', '.join(configs)}, so the pending row {key} must go")

    for key, check, item, reason, wild in own:
        if wild:
            continue
        name = locked_name(check, item)
        if name is not None and not (folder / name).is_file():
            problems.append(f"the pending row {key} names {SPEC_FOLDER}/{name}, which does not exist")
        if not MEASURED.search(reason):
            problems.append(f"the pending row {key} gives no measured error (a number with its unit)")
    return problems


# reports

def read_report(path):
    report = read_json(path, "report")
    if not isinstance(report, dict):
        raise Refused(f"{path} holds no report")
    return report


def missed_items(report):
    """(check, item) of every item that did not pass; raises Refused on anything unreadable."""
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise Refused("the report has no checks section")
    missed = []
    for check, result in checks.items():
        if not isinstance(result, dict) or result.get("status") not in CHECK_STATES:
            raise Refused(f"check {check} has no status that we read")
        items = result.get("items")
        if not isinstance(items, list):
            raise Refused(f"check {check} has no list of items")
        failed = []
        for item in items:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                raise Refused(f"check {check} holds an item without a name")
            if item.get("status") not in ITEM_STATES:
                raise Refused(f"{check}:{item['name']} has a status that we do not read ({item.get('status')!r})")
            if item["status"] != "pass":
                failed.append(item)
        if result["status"] in ("pass", "n/a") and failed:
            raise Refused(f"check {check} is {result['status']} with an item that did not pass")
        if result["status"] == "open" and not failed:
            raise Refused(f"check {check} is open, but none of its items is")
        missed += [(check, item) for item in failed]
    return missed


def judge_report(name, report, rows, records, run):
    """(accepted, lines) for one configuration's report."""
    verdict = report.get("verdict")
    lines = []
    try:
        if report.get("name") != name:
            raise Refused(f"the report is of {report.get('name')!r}")
        if report.get("not_run") != []:
            raise Refused(f"checks were left out: {report.get('not_run')!r}")
        missed = missed_items(report)
    except Refused as error:
        return False, [f"{name}: SIGNOFF {verdict}, refused: {error}"]

    accepted = verdict in ("PASS", "OPEN")
    for check, result in report["checks"].items():
        if result["status"] in ("fail", "error"):
            lines.append(f"  {check} refused: the check is {result['status']}")
            accepted = False
    for check, item in missed:
        where = f"{check}:{item['name']}"
        if verdict == "PASS":
            lines.append(f"  {where} refused: it did not pass in a report that says PASS")
            accepted = False
            continue
        try:
            rule = judge_item(name, check, item, rows, records, run)
            lines.append(f"  {where} accepted: {rule}")
        except Refused as error:
            lines.append(f"  {where} refused: {error}")
            accepted = False

    if verdict not in ("PASS", "OPEN"):
        return False, [f"{name}: SIGNOFF {verdict}, refused: only PASS, or OPEN with what may stand, is accepted"] + lines
    if verdict == "OPEN" and not missed:
        return False, [f"{name}: SIGNOFF OPEN, refused: no item is open"]
    return accepted, [f"{name}: SIGNOFF {verdict}, {'accepted' if accepted else 'refused'}"] + lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surge.verdict", description=__doc__.splitlines()[0])
    parser.add_argument("configs", nargs="*", help="configuration names (default: every one in signoff/)")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--run", default=None, help=f"this run's identifier (default: ${RUN_VARIABLE})")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    run = os.environ.get(RUN_VARIABLE) if arguments.run is None else arguments.run
    configs = arguments.configs or pending.configurations(root / "signoff")
    if not configs:
        print(f"error: no configuration in {root / 'signoff'}", file=sys.stderr)
        return 1
    try:
        rows = pending.read(root / "signoff" / "pending")
    except pending.PendingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    problems = spec_coverage(root, rows)
    for line in problems:
        print(f"locked files: {line}")

    refused = 0
    for name in configs:
        try:
            report = read_report(root / "build" / "signoff" / name / "report.json")
        except Refused as error:
            print(f"{name}: refused: {error}")
            refused += 1
            continue
        accepted, lines = judge_report(name, report, rows, root / "build" / "checks", run)
        print("\n".join(lines))
        refused += not accepted
    print(f"verdict: {len(configs) - refused} of {len(configs)} configurations accepted")
    if problems:
        print(f"verdict: the locked files under {SPEC_FOLDER} are refused "
              f"({len(problems)} {'problem' if len(problems) == 1 else 'problems'})")
    return 1 if refused or problems else 0


if __name__ == "__main__":
    sys.exit(main())
