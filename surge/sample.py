"""The CI sample: what CI measures, and the signoff configurations that judge it."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from surge import kit
from surge.files import write_atomic
from surge.cli import LIBERTY_FORMS

SAMPLE = "signoff/sample.toml"
CI_FOLDER = "signoff/ci"
COMMAND = "python -m surge.sample"

# what each section may name
SECTIONS = {
    "nrc": {"forms": kit.FORMS, "cells": kit.STUDY_CELLS},
    "timing": {"forms": LIBERTY_FORMS, "cells": kit.TIMING_CELLS},
    "predict": {"forms": kit.PREDICT_FORMS, **kit.PREDICT_STUDIES},
}

# target cells of the prediction studies, in the order of their benches
PREDICT_CELLS = tuple(dict.fromkeys(cell for cells in kit.PREDICT_STUDIES.values() for cell in cells))


@dataclass(frozen=True)
class Selection:
    forms: tuple
    cells: tuple


@dataclass(frozen=True)
class Studies:
    forms: tuple
    studies: dict

    @property
    def cells(self):
        """Every cell that some study picks, in the order of the kit's studies."""
        return tuple(cell for cell in PREDICT_CELLS if any(cell in cells for cells in self.studies.values()))


@dataclass(frozen=True)
class Sample:
    nrc: Selection
    timing: Selection
    predict: Studies

    @property
    def forms(self):
        """Every form that the sample names, in the kit's order."""
        return tuple(form for form in kit.FORMS
                     if form in self.nrc.forms or form in self.timing.forms or form in self.predict.forms)


# reading the sample

def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise kit.KitError(f"no {what} at {path}")
    try:
        return tomllib.loads(path.read_bytes().decode("utf-8"))
    except UnicodeDecodeError as error:
        raise kit.KitError(f"{path}: not UTF-8 ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise kit.KitError(f"{path}: not TOML ({error})") from None


def names(path, section, key, value, allowed, empty=False):
    where = f"{path}: [{section}] {key}"
    if not isinstance(value, list):
        raise kit.KitError(f"{where} must be a list of names, not {value!r}")
    if not value and not empty:
        raise kit.KitError(f"{where} is empty")
    for item in value:
        if not isinstance(item, str):
            raise kit.KitError(f"{where} holds {item!r}, which is not a name")
    repeated = sorted({item for item in value if value.count(item) > 1})
    if repeated:
        raise kit.KitError(f"{where} names {', '.join(repeated)} more than once")
    unknown = [item for item in value if item not in allowed]
    if unknown:
        raise kit.KitError(f"{where}: unknown {', '.join(unknown)} (known: {', '.join(allowed)})")
    return tuple(value)


def load(path=SAMPLE):
    """The sample file, checked; any fault in it raises KitError."""
    data = read_toml(path, "sample file")
    unknown = [key for key in data if key not in SECTIONS]
    if unknown:
        raise kit.KitError(f"{path}: unknown section {', '.join(unknown)} (known: {', '.join(SECTIONS)})")
    selections = {}
    for section, keys in SECTIONS.items():
        if section not in data:
            raise kit.KitError(f"{path}: no [{section}] section")
        table = data[section]
        if not isinstance(table, dict):
            raise kit.KitError(f"{path}: {section} must be a section")
        unknown = [key for key in table if key not in keys]
        if unknown:
            raise kit.KitError(f"{path}: [{section}] has unknown key {', '.join(unknown)} (known: {', '.join(keys)})")
        values = {}
        for key, allowed in keys.items():
            if key not in table:
                raise kit.KitError(f"{path}: [{section}] has no {key}")
            # a prediction study whose every cell missed has no rows to sample
            empty = section == "predict" and key in kit.PREDICT_STUDIES
            values[key] = names(path, section, key, table[key], allowed, empty)
        if section == "predict":
            selections[section] = Studies(values["forms"], {study: values[study] for study in kit.PREDICT_STUDIES})
        else:
            selections[section] = Selection(**values)
    return Sample(**selections)


# TOML text

BARE_KEY = re.compile(r"[A-Za-z0-9_-]+")
ESCAPES = {'"': '\\"', "\\": "\\\\", "\b": "\\b", "\t": "\\t", "\n": "\\n", "\f": "\\f", "\r": "\\r"}


def toml_string(text):
    out = []
    for char in text:
        if char in ESCAPES:
            out.append(ESCAPES[char])
        elif ord(char) < 0x20 or ord(char) == 0x7F:
            out.append(f"\\u{ord(char):04x}")
        else:
            out.append(char)
    return '"' + "".join(out) + '"'


def toml_key(key):
    return key if BARE_KEY.fullmatch(key) else toml_string(key)


def toml_value(value):
    # bool first, since it is an int to Python
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ValueError(f"{value!r} has no TOML form here")
        return repr(value)
    if isinstance(value, str):
        return toml_string(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"{value!r} has no TOML form here")


def toml_table(header, table):
    return [header] + [f"{toml_key(key)} = {toml_value(value)}" for key, value in table.items()]


def toml_text(comment, config):
    """TOML text of one configuration: include first, then tables and arrays of tables in the given order."""
    lines = [f"# {comment}"]
    if "include" in config:
        lines += ["include = ["] + [f"    {toml_string(path)}," for path in config["include"]] + ["]"]
    for key, value in config.items():
        if key == "include":
            continue
        if isinstance(value, dict):
            lines += [""] + toml_table(f"[{toml_key(key)}]", value)
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            for item in value:
                lines += [""] + toml_table(f"[[{toml_key(key)}]]", item)
        else:
            raise ValueError(f"top-level {key} = {value!r} is not written by this generator")
    text = "\n".join(lines) + "\n"

    # the text must read back as the data it was written from
    if tomllib.loads(text) != config:
        raise RuntimeError(f"the TOML written for {comment!r} does not read back as its configuration")
    return text


# CI configurations

KEYS = ("include", "corner", "library", "models", "bench", "rebuilt", "fault")


def short_name(full):
    return full.split("__", 1)[1] if "__" in full else full


def full_configuration(root, form):
    return Path(root) / "signoff" / f"{form}.toml"


def spec_rows(root, paths):
    """Names of the [[spec]] rows in the included files."""
    rows = set()
    for path in paths:
        data = read_toml(Path(root) / path, "included file")
        for row in data.get("spec", []):
            rows.add(row.get("name"))
    return rows


def locked_files(form):
    """The locked row files that a sample can pick, by include path: (kind, cell) or ("predict", cell, study)."""
    files = {f"signoff/spec/{form}_{cell}.toml": ("nrc", cell) for cell in kit.STUDY_CELLS}
    files.update({f"signoff/spec/timing/{form}_{cell}.toml": ("timing", cell) for cell in kit.TIMING_CELLS})
    files.update({f"signoff/spec/predict/{form}_{cell}_{study}.toml": ("predict", cell, study)
                  for study, cells in kit.PREDICT_STUDIES.items() for cell in cells})
    return files


def sampled_includes(where, form, includes, wanted):
    """(the includes that CI keeps, every part that the full configuration includes)"""
    limits = f"signoff/{form}.limits.toml"
    known = locked_files(form)
    if limits not in includes:
        raise kit.KitError(f"{where}: its include names no {limits}")
    kept, found = [], set()
    for path in includes:
        if path == limits:
            kept.append(path)
        elif path in known:
            found.add(known[path])
            if known[path] in wanted:
                kept.append(path)
        else:
            raise kit.KitError(f"{where}: include {path} is neither the limits file nor rows of an NRC, timing "
                               f"or prediction cell, and the sample has no section for it")
    paths = {part: path for path, part in known.items()}
    for part in sorted(wanted - found):
        raise kit.KitError(f"{where}: the sample names {' '.join(part)}, but its include names no {paths[part]}")
    return kept, found


BENCH_KINDS = {"nrc": kit.STUDY_CELLS, "timing": kit.TIMING_CELLS, "predict": PREDICT_CELLS}


def sampled_benches(where, benches, wanted):
    known = {f"{kind}_{cell}" for kind, cells in BENCH_KINDS.items() for cell in cells}
    kept, seen = [], set()
    for bench in benches:
        name = bench.get("name")
        if name not in known:
            raise kit.KitError(f"{where}: bench {name!r} is not nrc_<cell>, timing_<cell> or predict_<cell> "
                               f"of a known cell")
        if name in seen:
            raise kit.KitError(f"{where}: bench {name} is given twice")
        seen.add(name)
        if name in wanted:
            kept.append(dict(bench))
    missing = sorted(wanted - seen)
    if missing:
        raise kit.KitError(f"{where}: the sample needs bench {', '.join(missing)}, which it does not hold")
    return kept


def sampled_library(where, library, cells, what):
    if not isinstance(library, dict) or not isinstance(library.get("cells"), list):
        raise kit.KitError(f"{where}: [library] lists no cells")
    listed = [short_name(cell) for cell in library["cells"]]
    missing = [cell for cell in cells if cell not in listed]
    if missing:
        raise kit.KitError(f"{where}: [library] cells lack the {what} cell {', '.join(missing)}")
    return dict(library, cells=[full for full in library["cells"] if short_name(full) in cells])


# committed files that CI rebuilds, one glob per kind and form
REBUILT_GLOBS = {
    "models": re.compile(r"models/([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/\*\.nrc\.json"),
    "predictions": re.compile(r"predict/([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/\*\.predict\.json"),
}
SUFFIXES = {"models": ".nrc.json", "predictions": ".predict.json"}


def sampled_rebuilt(where, form, entries, cells, liberty):
    """[[rebuilt]] of the sample; cells maps models and predictions to the cells that CI builds."""
    kept, compared = [], set()
    for entry in entries:
        committed, built = entry.get("committed"), entry.get("built")
        if not isinstance(committed, str) or built != f"build/{committed}":
            raise kit.KitError(f"{where}: [[rebuilt]] {committed!r} is not compared with its copy under build/")
        kind = None
        for name, pattern in REBUILT_GLOBS.items():
            match = pattern.fullmatch(committed)
            if match and match.group(2) == form:
                kind = name
        if kind and set(entry) == {"committed", "built"}:
            # one entry per sample file, since a glob would miss the files that CI does not build
            compared.add(kind)
            folder = committed.rsplit("/", 1)[0]
            for cell in cells[kind]:
                path = f"{folder}/{cell}{SUFFIXES[kind]}"
                kept.append({"committed": path, "built": f"build/{path}"})
        elif committed.startswith("lib/") and liberty:
            kept.append(dict(entry))
        else:
            raise kit.KitError(f"{where}: [[rebuilt]] {committed} is neither the {form} models, "
                               f"the {form} predictions nor a library")
    for kind in REBUILT_GLOBS:
        if cells[kind] and kind not in compared:
            raise kit.KitError(f"{where}: no [[rebuilt]] compares the {kind} of {form}")
    return kept


def generate(root, sample, form):
    """Text of signoff/ci/<form>.toml from the sample and signoff/<form>.toml."""
    path = full_configuration(root, form)
    where = f"signoff/{form}.toml"
    full = read_toml(path, "full configuration")
    unknown = [key for key in full if key not in KEYS]
    if unknown:
        raise kit.KitError(f"{where}: the generator does not know how to sample {', '.join(unknown)}")
    nrc_cells = sample.nrc.cells if form in sample.nrc.forms else ()
    timing_cells = sample.timing.cells if form in sample.timing.forms else ()
    predicted = sample.predict.studies if form in sample.predict.forms else {}

    # a configuration with a library in a corner judges a Liberty, which surge lib --sample must write whole
    corners = full.get("corner", [])
    liberty = any("lib" in corner for corner in corners)
    if liberty and not timing_cells:
        raise kit.KitError(f"{where} judges a Liberty, but the sample's [timing] forms leave out {form}")
    if timing_cells and not liberty:
        raise kit.KitError(f"the sample's [timing] forms name {form}, but {where} judges no Liberty")
    if liberty:
        listed = {short_name(cell) for cell in full.get("library", {}).get("cells", [])}
        if listed != set(timing_cells):
            raise kit.KitError(
                f"{where}: the sample's [timing] cells are not the cells of its library, and [[rebuilt]] "
                f"compares whole libraries with their committed copies")

    includes = full.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    wanted = ({("nrc", cell) for cell in nrc_cells} | {("timing", cell) for cell in timing_cells}
              | {("predict", cell, study) for study, cells in predicted.items() for cell in cells})
    kept, found = sampled_includes(where, form, includes, wanted)
    config = {"include": kept}

    # every study that the full configuration judges must be sampled
    for study, cells in predicted.items():
        judged = sorted(item[1] for item in found if item[0] == "predict" and item[2] == study)
        if not cells and judged:
            raise kit.KitError(f"{where}: the sample picks no cell for the {study} study, while this configuration "
                               f"includes its rows of {', '.join(judged)}; pick one of them")

    # a cell's prediction file holds every study that the full study built for it, and [[rebuilt]] compares
    # whole files, so CI must build the same studies of each cell it picks
    for cell in dict.fromkeys(cell for cells in predicted.values() for cell in cells):
        picked = [study for study, cells in predicted.items() if cell in cells]
        left = [study for study in kit.PREDICT_STUDIES if ("predict", cell, study) in found and study not in picked]
        if left:
            raise kit.KitError(
                f"{where}: the sample picks {cell} for {', '.join(picked)} but not for {', '.join(left)}, which "
                f"this configuration includes too; CI's {cell}.predict.json would then hold fewer studies than "
                f"the committed one, and [[rebuilt]] would fail, so pick {cell} for every study or for none")

    if corners:
        config["corner"] = corners
    if liberty:
        config["library"] = sampled_library(where, full.get("library"), timing_cells, "timing")
    else:
        cells = tuple(dict.fromkeys(nrc_cells + tuple(cell for cells in predicted.values() for cell in cells)))
        config["library"] = sampled_library(where, full.get("library"), cells, "bench")
    if "models" in full:
        config["models"] = full["models"]
    benches = sampled_benches(where, full.get("bench", []), {f"{kind}_{cell}" for kind, cell, *_ in wanted})
    if benches:
        config["bench"] = benches

    # model and prediction files in the order of their benches
    played = {kind: [bench["name"][len(prefix):] for bench in benches if bench["name"].startswith(prefix)]
              for kind, prefix in (("models", "nrc_"), ("predictions", "predict_"))}
    rebuilt = sampled_rebuilt(where, form, full.get("rebuilt", []), played, liberty)
    if rebuilt:
        config["rebuilt"] = rebuilt
    faults = full.get("fault", [])
    if faults:
        config["fault"] = faults

    # every fault must aim at a row that this configuration holds
    rows = spec_rows(root, config["include"])
    for fault in faults:
        target = fault.get("fails")
        if isinstance(target, str) and target.startswith("spec:") and target[len("spec:"):] not in rows:
            raise kit.KitError(f"{where}: fault {fault.get('name', fault.get('patch'))} fails {target}, "
                               f"a row of a cell outside the sample")

    comment = (f"Generated by {COMMAND} from {SAMPLE} and {where}; do not edit, "
               f"change those files and run the command again")
    return toml_text(comment, config)


def expected(root, sample_path=None):
    """Text of every CI configuration, by path relative to the root."""
    root = Path(root)
    sample = load(root / (sample_path or SAMPLE))
    return {f"{CI_FOLDER}/{form}.toml": generate(root, sample, form) for form in sample.forms}


def stale(root, texts):
    """CI configurations that differ from the generator's text, that are missing, or that it does not write."""
    root = Path(root)
    found = []
    for name, text in texts.items():
        path = root / name
        if not path.is_file():
            found.append(f"{name} is missing")
        elif path.read_bytes() != text.encode("utf-8"):
            found.append(f"{name} differs from what {COMMAND} writes")
    for path in sorted((root / CI_FOLDER).glob("*.toml")):
        name = path.relative_to(root).as_posix()
        if name not in texts:
            found.append(f"{name} is not written by {COMMAND}")
    return found


def write(root, texts):
    """Write every CI configuration and remove those of forms that the sample no longer names."""
    root = Path(root)
    removed = []
    for path in sorted((root / CI_FOLDER).glob("*.toml")):
        name = path.relative_to(root).as_posix()
        if name not in texts:
            path.unlink()
            removed.append(name)
    for name, text in texts.items():
        write_atomic(root / name, text)
    return removed


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the CI configurations of the sample.")
    parser.add_argument("--check", action="store_true", help="write nothing, exit 1 if a CI configuration is stale")
    parser.add_argument("--root", default=".", help="the project's root")
    arguments = parser.parse_args(argv)
    try:
        texts = expected(arguments.root)
    except kit.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if arguments.check:
        found = stale(arguments.root, texts)
        for line in found:
            print(f"stale: {line}", file=sys.stderr)
        if found:
            print(f"run {COMMAND} and commit what it writes", file=sys.stderr)
            return 1
        print(f"current: {', '.join(texts)}")
        return 0
    for name in write(arguments.root, texts):
        print(f"removed {name}")
    for name in texts:
        print(f"wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
