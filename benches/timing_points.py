#!/usr/bin/env python3
"""Delay and slew of a written library at the centre of every table interval, OpenSTA against ngspice.

The Liberty reading, logic and measurements here are a second implementation
on purpose. Only the pipe driver (surge.spice.Session) is shared with the
product.
"""

import argparse
import csv
import gzip
import itertools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if sys.path[0] != str(ROOT):
    sys.path.insert(0, str(ROOT))

from liberty.parser import parse_liberty  # noqa: E402

from surge.spice import Session, SpiceError, num  # noqa: E402

FIGURES = ("points", "skipped", "worst_error_ratio")
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
SENSES = ("positive_unate", "negative_unate")
THRESHOLDS = tuple(
    f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper") for edge in ("rise", "fall")
)

# error bar
SHARE = 0.05
FLOOR = 2e-12

# three_state_disable: the driver's turn-off, with Z held at half VDD. The
# delay ends where the driver's current into Z has fallen to this many per
# cent of its value before the edge.
TURN_OFF_PCT = 50.0

# transient
LEAD = 50e-12
SETTLE_SHARE = 0.02
START_SHARE = 0.10
STEP_SHARE = 1 / 25
SHORTEST_STEP = 0.05e-12
LONGEST_STEP = 5e-12
WINDOW_TRIES = 4
STEP_TRIES = 3
STEP_SLACK = 1.5
WINDOW_GROWTH = 3
FIRST_WINDOW = 100e-12

# agreement of OpenSTA's printed lookup with our own
LOOKUP_RELATIVE = 1e-5
LOOKUP_ABSOLUTE = 1e-15
AXIS_RELATIVE = 1e-5

TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


class BadInput(Exception):
    """A missing or garbled input file, setting or argument."""


class Failed(Exception):
    """A simulation, OpenSTA run or report that did not give a value."""


# Error figure

def error_ratio(table, ngspice):
    return abs(table - ngspice) / max(SHARE * abs(ngspice), FLOOR)


def worst(values):
    values = list(values)
    if not values:
        raise ValueError("no value to take the worst of")
    return max(values)


# Grid

def centres(index):
    """Geometric midpoints of every interval of an ascending index, the last one included."""
    return [math.sqrt(low * high) for low, high in zip(index[:-1], index[1:])]


def table_centres(table):
    return [(slew, load) for slew in centres(table.index_1) for load in centres(table.index_2)]


def bilinear(table, slew, load):
    """Linear in both index values, as OpenSTA looks a table up, inside the grid only."""
    def bracket(index, value):
        if not index[0] <= value <= index[-1]:
            raise ValueError(f"{value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
        i = min(max(k for k in range(len(index)) if index[k] <= value), len(index) - 2)
        return i, (value - index[i]) / (index[i + 1] - index[i])

    i, x = bracket(table.index_1, slew)
    j, y = bracket(table.index_2, load)
    v = table.values
    return ((1 - x) * (1 - y) * v[i][j] + x * (1 - y) * v[i + 1][j]
            + (1 - x) * y * v[i][j + 1] + x * y * v[i + 1][j + 1])


# Logic functions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'^&*|+()]))")


def tokens(text):
    found, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise BadInput(f"cannot read the function {text!r} at {text[position:]!r}")
        name, constant, operator = match.groups()
        found.append(("name", name) if name else ("const", int(constant)) if constant else ("op", operator))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return found


class FunctionParser:
    """Liberty function strings: inversion first, then XOR, then AND, then OR."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.at = 0

    def parse(self):
        if not self.items:
            raise BadInput("empty function")
        tree = self.disjunction()
        if self.at != len(self.items):
            raise BadInput(f"cannot read the function {self.text!r}")
        return tree

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.at += 1
        return item

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def starts_term(self):
        kind, value = self.peek()
        return kind in ("name", "const") or (kind == "op" and value in "!(")

    def conjunction(self):
        tree = self.exclusive()
        while True:
            if self.peek() in (("op", "&"), ("op", "*")):
                self.take()
            elif not self.starts_term():
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.unary()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            tree = self.disjunction()
            if self.take() != ("op", ")"):
                raise BadInput(f"unbalanced parentheses in {self.text!r}")
            return tree
        raise BadInput(f"cannot read the function {self.text!r}")


def parse_function(text):
    return FunctionParser(text).parse()


def names_in(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names_in(branch) for branch in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


# Side vectors

@dataclass
class Case:
    """One side vector of an arc edge: the related pin's edge and the output's start level."""

    side: dict
    pin_edge: str
    start: int


def side_vectors(function, three_state, pin, timing_type, sense, inputs):
    """Side vectors of one timing group, by output edge ("rise", "fall").

    An output edge of a disable arc is named by the driven level it leaves,
    as cell_rise holds Z going from low to high impedance.
    """
    others = sorted((names_in(function) | (names_in(three_state) if three_state else set())) - {pin})
    unknown = [name for name in others + [pin] if name not in inputs]
    if unknown:
        raise BadInput("the function names " + ", ".join(unknown) + ", which are not input pins")
    found = {"rise": [], "fall": []}
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
        output = evaluate(function, low), evaluate(function, high)
        disabled = (evaluate(three_state, low), evaluate(three_state, high)) if three_state else (0, 0)

        if timing_type == "combinational":
            if output[0] == output[1] or any(disabled):
                continue
            if (output[1] == 1) != (sense == "positive_unate"):
                continue
            pin_edge = "rise" if sense == "positive_unate" else "fall"
            found["rise"].append(Case(side, pin_edge, 0))
            found["fall"].append(Case(side, "rise" if pin_edge == "fall" else "fall", 1))
            continue

        if disabled[0] == disabled[1]:
            continue
        enabled_level = 0 if disabled[0] == 0 else 1
        if timing_type == "three_state_enable":
            pin_edge = "rise" if enabled_level == 1 else "fall"
            final = output[enabled_level]
            edge, start = ("rise", 0) if final == 1 else ("fall", 1)
        else:
            pin_edge = "rise" if enabled_level == 0 else "fall"
            driven = output[enabled_level]
            edge, start = ("rise", 0) if driven == 0 else ("fall", 1)
        if (pin_edge == "rise") != (sense == "positive_unate"):
            continue
        found[edge].append(Case(side, pin_edge, start))
    return found


# Library

@dataclass
class Table:
    name: str
    index_1: list
    index_2: list
    values: list


@dataclass
class Group:
    number: int
    related_pin: str
    timing_type: str
    sense: str
    tables: dict

    @property
    def label(self):
        return f"{self.related_pin} {self.timing_type} {self.sense}"


@dataclass
class Library:
    path: Path
    name: str
    time_unit: float
    capacitance_unit: float
    thresholds: dict
    derate: float
    nom_voltage: float
    nom_temperature: float
    voltages: dict
    turn_off: list
    cell: str
    inputs: list
    output: str
    function: tuple
    three_state: tuple
    output_capacitance: float
    groups: list


CELL_START = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)[ \t]*\{', re.MULTILINE)
LIBRARY_START = re.compile(r'^[ \t]*library[ \t]*\(', re.MULTILINE)
BRACE_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)
COMMENT = re.compile(r"/\*(.*?)\*/", re.DOTALL)
HELD = re.compile(r"held at half VDD")
FALLEN_TO = re.compile(r"input threshold to the instant at which that current has fallen to "
                       r"(\d+(?:\.\d*)?) % of its value before the edge")
RESISTOR = re.compile(r"\bohms?\b|Ω|\bresistor\b", re.IGNORECASE)


def plain(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def attribute(group, name, where):
    value = group[name] if name in [a.name for a in group.attributes] else None
    if value is None:
        raise BadInput(f"{where} has no {name}")
    return value


def number(value, what):
    try:
        result = float(plain(value))
    except (TypeError, ValueError):
        raise BadInput(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise BadInput(f"{what} is not finite")
    return result


def unit(text, units, what):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([A-Za-z]+)\s*", text)
    if not match or match.group(2).lower() not in units:
        raise BadInput(f"{what} {text!r} is not a unit we read")
    return float(match.group(1)) * units[match.group(2).lower()]


def header_turn_off(text):
    """What the comments ahead of the library group say of three_state_disable.

    Each comment that names three_state_disable gives the share (per cent)
    that it states for the end of the delay, or None where it does not state
    the turn-off with Z held at half VDD or where it names a resistor.
    """
    start = LIBRARY_START.search(text)
    if not start:
        raise BadInput("no library group")
    found = []
    for comment in COMMENT.findall(text[:start.start()]):
        if "three_state_disable" not in comment:
            continue
        # from the first mention on, so a model file's name in the same comment can't match
        flat = " ".join(word for word in comment.split() if word != "*")
        flat = flat[flat.index("three_state_disable"):]
        share = FALLEN_TO.findall(flat)
        if len(share) != 1 or not HELD.search(flat) or RESISTOR.search(flat):
            found.append(None)
        else:
            found.append(float(share[0]))
    return found


def cell_text(text, cell):
    starts = {}
    for match in CELL_START.finditer(text):
        if match.group(1) in starts:
            raise BadInput(f"the library holds cell {match.group(1)} twice")
        starts[match.group(1)] = match.start()
    if cell not in starts:
        raise BadInput(f"the library has no cell {cell}")
    depth = 0
    for token in BRACE_TOKEN.finditer(text, starts[cell]):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                header_end = min(starts.values())
                return text[:header_end] + text[starts[cell]:token.end()] + "\n}\n"
    raise BadInput(f"cell group {cell} is not closed")


def read_table(group, templates, time_unit, capacitance_unit, where):
    """A two-index table in seconds and farads; ValueError when it is no such table."""
    template = templates.get(plain(group.args[0])) if group.args else None
    names = [a.name for a in group.attributes]

    def axis(name):
        if name in names:
            return [float(v) for v in group.get_array(name).flatten()]
        if template is not None and name in template:
            return template[name]
        raise ValueError(f"{where} has no {name}")

    index_1, index_2 = axis("index_1"), axis("index_2")
    if template is not None and template.get("variables") != ["input_net_transition", "total_output_net_capacitance"]:
        raise ValueError(f"{where} is indexed by {template.get('variables')}")
    for index in (index_1, index_2):
        if len(index) < 2 or not all(math.isfinite(v) for v in index) or any(b <= a for a, b in zip(index, index[1:])):
            raise ValueError(f"{where} has an index that is not ascending: {index}")
        if index[0] <= 0:
            raise ValueError(f"{where} has an index that does not start above 0")
    if "values" not in names:
        raise ValueError(f"{where} has no values")
    rows = group.get_array("values")
    if rows.shape != (len(index_1), len(index_2)):
        raise ValueError(f"{where} holds {rows.shape} values for indices of {len(index_1)} by {len(index_2)}")
    values = [[float(v) * time_unit for v in row] for row in rows]
    if not all(math.isfinite(v) for row in values for v in row):
        raise ValueError(f"{where} holds a value that is not finite")
    return Table(group.group_name, [v * time_unit for v in index_1], [v * capacitance_unit for v in index_2], values)


def read_templates(library):
    templates = {}
    for group in library.get_groups("lu_table_template"):
        names = [a.name for a in group.attributes]
        entry = {"variables": [plain(group[f"variable_{k}"]) for k in (1, 2) if f"variable_{k}" in names]}
        for name in ("index_1", "index_2"):
            if name in names:
                entry[name] = [float(v) for v in group.get_array(name).flatten()]
        templates[plain(group.args[0])] = entry
    return templates


def read_library(path, cell):
    path = Path(path)
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt") as stream:
                text = stream.read()
        else:
            text = path.read_text()
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise BadInput(f"cannot read the library {path}: {error}") from None
    try:
        library = parse_liberty(cell_text(text, cell))
    except BadInput:
        raise
    except Exception as error:
        raise BadInput(f"cannot parse {cell} in {path.name}: {error}") from None

    where = f"the header of {path.name}"
    time_unit = unit(plain(attribute(library, "time_unit", where)), TIME_UNITS, "time_unit")
    load_unit = attribute(library, "capacitive_load_unit", where)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise BadInput(f"capacitive_load_unit {load_unit!r} is not a unit we read")
    capacitance_unit = unit(f"{number(load_unit[0], 'capacitive_load_unit')}{plain(load_unit[1])}",
                            CAPACITANCE_UNITS, "capacitive_load_unit")
    thresholds = {name: number(attribute(library, name, where), name) for name in THRESHOLDS}
    for name, value in thresholds.items():
        if not SETTLE_SHARE * 100 < value < 100 - SETTLE_SHARE * 100:
            raise BadInput(f"{name} {value:g} % lies too close to a rail")
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise BadInput(f"slew thresholds of the {edge} are not ordered")
    derate = number(attribute(library, "slew_derate_from_library", where), "slew_derate_from_library")
    if derate <= 0:
        raise BadInput(f"slew_derate_from_library {derate:g} must be positive")
    voltages = {}
    for entry in library.get_attributes("voltage_map"):
        if len(entry) != 2:
            raise BadInput(f"voltage_map {entry!r}")
        voltages[plain(entry[0]).upper()] = number(entry[1], f"voltage_map of {entry[0]}")
    if not voltages:
        raise BadInput(f"{where} has no voltage_map")

    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise BadInput(f"expected one group for {cell}, found {len(cells)}")
    inputs, outputs = [], []
    for pin in cells[0].get_groups("pin"):
        direction = plain(attribute(pin, "direction", f"pin {plain(pin.args[0])}"))
        if direction == "input":
            inputs.append(pin)
        elif direction == "output":
            outputs.append(pin)
        else:
            raise BadInput(f"pin {plain(pin.args[0])} of {cell} has direction {direction}, which we do not time")
    if len(outputs) != 1:
        raise BadInput(f"{cell} has {len(outputs)} outputs; we time cells with one")
    output = outputs[0]
    output_name = plain(output.args[0])
    input_names = [plain(pin.args[0]) for pin in inputs]
    pin_names = [a.name for a in output.attributes]
    function = parse_function(plain(attribute(output, "function", f"pin {output_name}")))
    three_state = parse_function(plain(output["three_state"])) if "three_state" in pin_names else None
    output_capacitance = 0.0
    if "capacitance" in pin_names:
        output_capacitance = number(output["capacitance"], f"capacitance of {output_name}") * capacitance_unit

    templates = read_templates(library)
    groups = []
    for k, timing in enumerate(output.get_groups("timing")):
        names = [a.name for a in timing.attributes]
        timing_type = plain(timing["timing_type"]) if "timing_type" in names else "combinational"
        sense = plain(timing["timing_sense"]) if "timing_sense" in names else ""
        related = plain(attribute(timing, "related_pin", f"timing group {k + 1} of {output_name}"))
        group = Group(k + 1, related, timing_type, sense, {})
        for table in timing.groups:
            if table.group_name not in TABLES:
                continue
            label = f"{table.group_name} of {group.label}"
            if table.group_name in group.tables:
                raise BadInput(f"{label} appears twice")
            if table.args and plain(table.args[0]) == "scalar":
                continue
            try:
                group.tables[table.group_name] = read_table(table, templates, time_unit, capacitance_unit, label)
            except (ValueError, TypeError) as error:
                raise BadInput(f"unreadable table: {error}") from None
        groups.append(group)

    return Library(
        path=path, name=plain(library.args[0]), time_unit=time_unit, capacitance_unit=capacitance_unit,
        thresholds=thresholds, derate=derate,
        nom_voltage=number(attribute(library, "nom_voltage", where), "nom_voltage"),
        nom_temperature=number(attribute(library, "nom_temperature", where), "nom_temperature"),
        voltages=voltages, turn_off=header_turn_off(text), cell=cell, inputs=input_names,
        output=output_name, function=function, three_state=three_state,
        output_capacitance=output_capacitance, groups=groups,
    )


# Plan of comparisons

@dataclass
class Point:
    group: Group
    table: str
    slew: float
    load: float
    library: float = None
    ngspice: float = None
    side: dict = None

    @property
    def edge(self):
        return "rise" if self.table in ("cell_rise", "rise_transition") else "fall"

    @property
    def is_delay(self):
        return self.table.startswith("cell_")

    @property
    def ratio(self):
        return error_ratio(self.library, self.ngspice)


def plan(library):
    """Points to compare, and the centres that we cannot compare, with the reason for each table."""
    points, skipped = [], []
    for group in library.groups:
        for name, table in group.tables.items():
            count = len(table_centres(table))
            reason = None
            if group.timing_type not in TIMING_TYPES:
                reason = f"timing_type {group.timing_type} is not timed here"
            elif group.sense not in SENSES:
                reason = f"timing_sense {group.sense or 'none'} is not timed here"
            elif group.timing_type != "combinational" and library.three_state is None:
                reason = "the output has no three_state function"
            elif table.index_2[0] < library.output_capacitance:
                reason = "the load index starts below the output pin's own capacitance"
            else:
                cases = side_vectors(library.function, library.three_state, group.related_pin,
                                     group.timing_type, group.sense, library.inputs)
                edge = "rise" if name in ("cell_rise", "rise_transition") else "fall"
                if not cases[edge]:
                    reason = f"no side vector of {group.sense} drives an output {edge}"
            if reason:
                skipped.append((group, name, count, reason))
                continue
            points += [Point(group, name, slew, load) for slew, load in table_centres(table)]
    return points, skipped


# OpenSTA

ARC_LINE = re.compile(r"^(\S+) ([v^]) -> (\S+) (\^|v|Z1|Z0|0Z|1Z)$")
NUMBER_TEXT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^(Table value|Table value constant|PVT scale factor|Delay|Slew|Driver waveform slew) = ({NUMBER_TEXT})$")
AXIS_SLEW = re.compile(rf"^-+ input_net_transition = ({NUMBER_TEXT})$")
AXIS_LOAD = re.compile(rf"^\|\s+total_output_net_capacitance = ({NUMBER_TEXT})$")
TABLE_HEAD = re.compile(rf"^\|(\s+{NUMBER_TEXT})+$")
TABLE_RULE = re.compile(r"^v\s+-+$")
TABLE_ROW = re.compile(rf"^{NUMBER_TEXT} \|(\s+{NUMBER_TEXT})+$")
CONDITIONS = re.compile(rf"^P = {NUMBER_TEXT} V = {NUMBER_TEXT} T = {NUMBER_TEXT}$")
SEPARATOR = re.compile(r"^\.+$")
MARKER = re.compile(r"^@@point (\d+)$")
ARC_TYPES = {"combinational": "combinational", "tristate enable": "three_state_enable",
             "tristate disable": "three_state_disable"}
OUTPUT_EDGES = {"^": "rise", "v": "fall", "Z1": "rise", "Z0": "fall", "0Z": "rise", "1Z": "fall"}


@dataclass
class ReportedArc:
    sense: str
    timing_type: str
    from_pin: str
    pin_edge: str
    to_pin: str
    output_edge: str
    delay: float = None
    slew: float = None
    axes: list = field(default_factory=list)
    scale: list = field(default_factory=list)


def parse_dcalc(lines):
    """Arcs of report_dcalc, point by point; a line that we cannot read fails."""
    reports, arcs = {}, None
    sense = timing_type = None
    axis = None
    for line_number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or SEPARATOR.match(line) or TABLE_HEAD.match(line) or TABLE_RULE.match(line) \
                or TABLE_ROW.match(line) or CONDITIONS.match(line):
            continue
        marker = MARKER.match(line)
        if marker:
            arcs = reports.setdefault(int(marker.group(1)), [])
            continue
        if arcs is None:
            raise Failed(f"OpenSTA line {line_number} comes before any point: {raw!r}")
        if line.startswith("Library: ") or line.startswith("Cell: "):
            continue
        if line.startswith("Arc sense: "):
            sense = line.split(": ", 1)[1]
            continue
        if line.startswith("Arc type: "):
            kind = line.split(": ", 1)[1]
            if kind not in ARC_TYPES:
                raise Failed(f"OpenSTA arc type {kind!r} is not one we read")
            timing_type = ARC_TYPES[kind]
            continue
        match = ARC_LINE.match(line)
        if match:
            if sense is None or timing_type is None:
                raise Failed(f"OpenSTA arc without its sense or type: {raw!r}")
            arcs.append(ReportedArc(sense, timing_type, match.group(1), "rise" if match.group(2) == "^" else "fall",
                                    match.group(3), OUTPUT_EDGES[match.group(4)]))
            axis = None
            continue
        if not arcs:
            raise Failed(f"OpenSTA line {line_number} comes before any arc: {raw!r}")
        arc = arcs[-1]
        match = AXIS_SLEW.match(line)
        if match:
            axis = [float(match.group(1)), None]
            continue
        match = AXIS_LOAD.match(line)
        if match:
            if axis is None:
                raise Failed(f"OpenSTA load axis without its slew axis: {raw!r}")
            axis[1] = float(match.group(1))
            arc.axes.append(tuple(axis))
            continue
        match = VALUE_LINE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if name == "Delay":
                arc.delay = value
            elif name == "Slew":
                arc.slew = value
            elif name == "PVT scale factor":
                arc.scale.append(value)
            continue
        raise Failed(f"OpenSTA line {line_number} is not one we read: {raw!r}")
    return reports


def verilog(library, module):
    pins = [*library.inputs, library.output]
    ports = ", ".join(pins)
    connections = ", ".join(f".{pin}({pin})" for pin in pins)
    lines = [f"module {module} ({ports});"]
    lines += [f"  input {pin};" for pin in library.inputs]
    lines += [f"  output {library.output};", f"  {library.cell} u1 ({connections});", "endmodule", ""]
    return "\n".join(lines)


def requests_of(points):
    """One report a related pin, slew and total load."""
    keys = []
    for point in points:
        key = (point.group.related_pin, point.slew, point.load)
        if key not in keys:
            keys.append(key)
    return keys


def sta_script(library, requests, netlist_name, module):
    lines = [f'read_liberty "{library.path.resolve()}"', f"read_verilog {netlist_name}", f"link_design {module}"]
    for k, (pin, slew, load) in enumerate(requests):
        lines += [
            f'puts "@@point {k}"',
            f"set_input_transition {slew / library.time_unit:.10g} [get_ports {{{pin}}}]",
            f"set_load {(load - library.output_capacitance) / library.capacitance_unit:.10g} "
            f"[get_ports {{{library.output}}}]",
            f"report_dcalc -from [get_pins {{u1/{pin}}}] -to [get_pins {{u1/{library.output}}}] -digits 8",
        ]
    return "\n".join(lines) + "\n"


def run_sta(library, points, folder):
    folder.mkdir(parents=True, exist_ok=True)
    module = "timing_points"
    (folder / "cell.v").write_text(verilog(library, module))
    requests = requests_of(points)
    (folder / "points.tcl").write_text(sta_script(library, requests, "cell.v", module))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "points.tcl"], cwd=folder,
                                capture_output=True, text=True, check=False)
    except OSError as error:
        raise Failed(f"OpenSTA did not start: {error}") from None
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    lines = (result.stdout + result.stderr).splitlines()
    complaints = [line for line in lines if re.match(r"^\s*(Warning|Error)\b", line, re.IGNORECASE)]
    if complaints:
        raise Failed(f"OpenSTA: {complaints[0].strip()}")
    if result.returncode != 0:
        raise Failed(f"OpenSTA exited with status {result.returncode}")
    reports = parse_dcalc(lines)
    if sorted(reports) != list(range(len(requests))):
        raise Failed(f"OpenSTA reported {len(reports)} of {len(requests)} points")
    for point in points:
        arcs = reports[requests.index((point.group.related_pin, point.slew, point.load))]
        point.library = library_value(library, point, arcs)


def library_value(library, point, arcs):
    group = point.group
    found = [arc for arc in arcs if arc.sense == group.sense and arc.timing_type == group.timing_type
             and arc.from_pin == group.related_pin and arc.to_pin == library.output and arc.output_edge == point.edge]
    what = f"{point.table} of {group.label} at {point.slew:.4g} s, {point.load:.4g} F"
    if len(found) != 1:
        raise Failed(f"OpenSTA reported {len(found)} arcs for {what}")
    arc = found[0]
    if group.timing_type == "combinational":
        pin_edge = point.edge if group.sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[point.edge]
    else:
        pin_edge = "rise" if group.sense == "positive_unate" else "fall"
    if arc.pin_edge != pin_edge:
        raise Failed(f"OpenSTA drives {what} by an input {arc.pin_edge}")
    value = arc.delay if point.is_delay else arc.slew
    if value is None:
        raise Failed(f"OpenSTA reported no {'delay' if point.is_delay else 'slew'} for {what}")
    if any(scale != 1 for scale in arc.scale):
        raise Failed(f"OpenSTA scaled {what} by {arc.scale}")
    expected = (point.slew / library.time_unit, point.load / library.capacitance_unit)
    for slew, load in arc.axes:
        if abs(slew - expected[0]) > AXIS_RELATIVE * expected[0] or abs(load - expected[1]) > AXIS_RELATIVE * expected[1]:
            raise Failed(f"OpenSTA looked {what} up at {slew:g}, {load:g} in library units")
    value *= library.time_unit
    ours = bilinear(group.tables[point.table], point.slew, point.load)
    if abs(value - ours) > LOOKUP_ABSOLUTE + LOOKUP_RELATIVE * abs(ours):
        raise Failed(f"OpenSTA gives {value:.6g} s for {what}, the table {ours:.6g} s")
    return value


# ngspice

def subckt_ports(text, cell):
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


@dataclass
class Setting:
    library: Library
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    ports: list
    step_factor: float = 1.0


def ramp_time(library, slew, edge):
    """Full swing of a straight ramp whose time between the slew thresholds is slew times the derate."""
    span = library.thresholds[f"slew_upper_threshold_pct_{edge}"] - library.thresholds[f"slew_lower_threshold_pct_{edge}"]
    return slew * library.derate * 100 / span


class CellBench:
    """The cell's transistors in one ngspice process, a straight ramp on one input at a time."""

    def __init__(self, setting, folder, name, held=False):
        self.setting = setting
        self.library = setting.library
        self.vdd = setting.vdd
        self.held = held
        self.levels = {}
        self.runs = 0
        self.session = Session(folder, self.deck(name), deck_name=f"{name}.sp", log_name=f"{name}.log")

    def deck(self, name):
        setting, library = self.setting, self.library
        lines = [
            f"* SURGE timing points of {library.cell}, {name}",
            f'.include "{setting.header}"',
            f'.include "{setting.netlist}"',
            f"vsupply vdd 0 {num(self.vdd)}",
        ]
        nodes = []
        for port in setting.ports:
            if port.upper() in library.voltages:
                nodes.append("vdd" if library.voltages[port.upper()] > 0 else "0")
            elif port.upper() == library.output.upper():
                nodes.append("out")
            else:
                nodes.append(f"in_{port.lower()}")
                lines.append(f"vin_{port.lower()} in_{port.lower()} 0 pulse(0 0 0 1p 1p 1 2)")
        lines.append(f"xdut {' '.join(nodes)} {library.cell}")
        if self.held:
            lines.append(f"vmid out 0 dc {num(self.vdd / 2)}")
            lines += [".end", ""]
            return "\n".join(lines)
        lines.append("cload out 0 1f")
        if library.three_state is not None:
            # A disabled Z floats, so a switch holds it at its start rail through the op and
            # opens before the enabling edge. Off, it leaves 1e13 ohm on Z.
            lines += ["vpreset preset 0 dc 0", "vhold hold 0 pulse(0 0 0 1p 1p 1 2)",
                      "shold out preset hold 0 holdswitch",
                      ".model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e13"]
        lines += [".end", ""]
        return "\n".join(lines)

    def close(self):
        self.session.close()

    def set_level(self, pin, level):
        if self.levels.get(pin) == ("dc", level):
            return
        value = num(self.vdd * level)
        self.session.checked(f"alter @vin_{pin.lower()}[pulse] = [ {value} {value} 0 1p 1p 1 2 ]")
        self.levels[pin] = ("dc", level)

    def drive(self, pin, case, slew):
        """Side inputs at the case's levels (others low) and a straight ramp on the pin; gives its edge and ramp."""
        for name, level in case.side.items():
            self.set_level(name, level)
        for name in self.library.inputs:
            if name != pin and name not in case.side:
                self.set_level(name, 0)
        edge = "rise" if case.pin_edge == "rise" else "fall"
        ramp = ramp_time(self.library, slew, edge)
        start, end = (0.0, self.vdd) if edge == "rise" else (self.vdd, 0.0)
        self.session.checked(f"alter @vin_{pin.lower()}[pulse] = [ {num(start)} {num(end)} {num(LEAD)} "
                             f"{num(ramp)} {num(ramp)} 1 2 ]")
        self.levels[pin] = ("ramp",)
        return edge, ramp

    def measure(self, group, case, slew, load, expected, guess=None):
        """Delay and output transition of one side vector at one point."""
        library, vdd = self.library, self.vdd
        pin = group.related_pin
        edge, ramp = self.drive(pin, case, slew)
        self.session.checked(f"alter cload = {num(load - library.output_capacitance)}")
        if library.three_state is not None:
            enable = group.timing_type == "three_state_enable"
            self.session.checked(f"alter vpreset dc = {num(vdd * case.start)}")
            hold = f"1 0 {num(LEAD / 2)} 1p 1p 1 2" if enable else "0 0 0 1p 1p 1 2"
            self.session.checked(f"alter @vhold[pulse] = [ {hold} ]")

        output_edge = "rise" if case.start == 0 else "fall"
        scale = max(abs(expected), FIRST_WINDOW)
        step = self.step(min(ramp, scale, guess or scale))
        window = LEAD + ramp + 4 * scale
        for _ in range(STEP_TRIES):
            window, delay, transition = self.run(group, case, edge, output_edge, step, window)
            # ngspice's own error control lets a fast output after a slow ramp through at
            # a step of a few ps, so the step follows the edge that was just measured.
            finer = self.step(min(ramp, transition))
            if step <= STEP_SLACK * finer:
                return delay, transition / library.derate
            step = finer
        raise Failed(f"{library.cell} {group.label}, side {case.side}: no step fits the output edge "
                     f"after {STEP_TRIES} runs")

    def turn_off(self, group, case, slew):
        """A disable arc's delay and transition: the driver's turn-off, with Z held at half VDD.

        The delay runs from the related pin's input threshold to the instant at
        which the driver's current into Z has fallen to TURN_OFF_PCT of its value
        before the edge, and the transition is the time for that current to fall
        from its upper to its lower slew threshold, over the derate. No load
        enters, so one run serves every load of a slew.
        """
        library = self.library
        edge, ramp = self.drive(group.related_pin, case, slew)
        where = f"{library.cell} {group.label}, side {case.side}"
        step = self.step(min(ramp, FIRST_WINDOW))
        window = LEAD + ramp + FIRST_WINDOW
        for _ in range(STEP_TRIES):
            window, instants = self.turn_off_run(group, case, edge, step, window, where)
            delay, transition = turn_off_figures(instants, LEAD, where)
            # the step follows the current's fall just measured, as it follows an output edge
            finer = self.step(min(ramp, transition))
            if step <= STEP_SLACK * finer:
                return delay, transition / library.derate
            step = finer
        raise Failed(f"{where}: no step fits the turn-off after {STEP_TRIES} runs")

    def turn_off_run(self, group, case, edge, step, window, where):
        """One turn-off at one step, lengthening the window until the current has fallen; gives its instants."""
        library, vdd = self.library, self.vdd
        for _ in range(WINDOW_TRIES):
            self.runs += 1
            values = self.session.transient(
                f"tran {num(step)} {num(window)} 0 {num(step)}\nlet tp_i = i(vmid)\n"
                "let tp_on = tp_i[0]\nlet tp_end = tp_i[length(tp_i)-1]",
                window, names=("tp_on", "tp_end"), keep=True,
            )
            on, last = values["tp_on"], values["tp_end"]
            if on == 0 or (on > 0) != (case.start == 1):
                self.session.checked("destroy all")
                raise Failed(f"{where}: the driver's current into Z at half VDD is {on:g} A before the edge")
            lower = library.thresholds[f"slew_lower_threshold_pct_{'rise' if case.start == 0 else 'fall'}"] / 100
            if abs(last) < lower * abs(on) / 2:
                break
            self.session.checked("destroy all")
            window *= WINDOW_GROWTH
        else:
            raise Failed(f"{where}: the driver has not turned off by {window / WINDOW_GROWTH:.4g} s")

        sense = "fall" if on > 0 else "rise"
        table_edge = "rise" if case.start == 0 else "fall"
        trigger = vdd * library.thresholds[f"input_threshold_pct_{edge}"] / 100
        pin = group.related_pin.lower()
        lines = [f"meas tran tp_input when v(in_{pin})={num(trigger)} {edge}=1", "print tp_input"]
        names = ["tp_input"]
        shares = (("upper", library.thresholds[f"slew_upper_threshold_pct_{table_edge}"]), ("half", TURN_OFF_PCT),
                  ("lower", library.thresholds[f"slew_lower_threshold_pct_{table_edge}"]))
        for name, pct in shares:
            lines += [f"meas tran tp_{name} when i(vmid)={on * pct / 100!r} {sense}=1", f"print tp_{name}"]
            names.append(f"tp_{name}")
        lines.append("destroy all")
        values = self.session.values("\n".join(lines), names)
        return window, {name.removeprefix("tp_"): value for name, value in values.items()}

    def step(self, edge_time):
        return min(max(edge_time * STEP_SHARE, SHORTEST_STEP), LONGEST_STEP) / self.setting.step_factor

    def run(self, group, case, edge, output_edge, step, window):
        """One point at one step, lengthening the window until the output settles."""
        library, vdd = self.library, self.vdd
        pin = group.related_pin
        for _ in range(WINDOW_TRIES):
            self.runs += 1
            values = self.session.transient(
                f"tran {num(step)} {num(window)} 0 {num(step)}\nlet tp_out = v(out)\n"
                "let tp_first = tp_out[0]\nlet tp_last = tp_out[length(tp_out)-1]",
                window, names=("tp_first", "tp_last"), keep=True,
            )
            first, last = values["tp_first"], values["tp_last"]
            if abs(first - vdd * case.start) > START_SHARE * vdd:
                self.session.checked("destroy all")
                raise Failed(f"{library.cell} {group.label}, side {case.side}: the output starts at {first:.3f} V")
            if abs(last - vdd * (1 - case.start)) <= SETTLE_SHARE * vdd:
                break
            self.session.checked("destroy all")
            window *= WINDOW_GROWTH
        else:
            raise Failed(f"{library.cell} {group.label}, side {case.side}: the output has not settled "
                         f"by {window / WINDOW_GROWTH:.4g} s")

        trigger = vdd * library.thresholds[f"input_threshold_pct_{edge}"] / 100
        target = vdd * library.thresholds[f"output_threshold_pct_{output_edge}"] / 100
        lines = [f"meas tran tp_delay trig v(in_{pin.lower()}) val={num(trigger)} {edge}=1 "
                 f"targ v(out) val={num(target)} {output_edge}=last", "print tp_delay"]
        names = ["tp_delay"]
        for name in ("lower", "upper"):
            level = vdd * library.thresholds[f"slew_{name}_threshold_pct_{output_edge}"] / 100
            lines += [f"meas tran tp_{name} when v(out)={num(level)} {output_edge}=last", f"print tp_{name}"]
            names.append(f"tp_{name}")
        lines.append("destroy all")
        values = self.session.values("\n".join(lines), names)
        transition = (values["tp_upper"] - values["tp_lower"]) * (1 if output_edge == "rise" else -1)
        if transition <= 0:
            raise Failed(f"{library.cell} {group.label}, side {case.side}: output transition {transition:g} s")
        return window, values["tp_delay"], transition


def turn_off_figures(instants, start, where):
    """Delay and transition (not derated) of a turn-off from its instants in seconds.

    The current must not fall before the ramp starts at `start`, and it must
    pass its upper threshold, TURN_OFF_PCT and its lower threshold in that
    order. The delay may be negative, where a slow ramp turns the driver off
    before the input reaches its threshold.
    """
    for name in ("input", "upper", "half", "lower"):
        value = instants.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise Failed(f"{where}: the turn-off has no {name} instant ({value!r})")
    if not instants["upper"] > start:
        raise Failed(f"{where}: the driver's current fell through its upper threshold at {instants['upper']:.4g} s, "
                     f"before the ramp started at {start:.4g} s")
    if not instants["upper"] < instants["half"] < instants["lower"]:
        raise Failed(f"{where}: the current passed its upper threshold, {TURN_OFF_PCT:g} % and its lower threshold "
                     f"at {instants['upper']:.4g}, {instants['half']:.4g} and {instants['lower']:.4g} s")
    return instants["half"] - instants["input"], instants["lower"] - instants["upper"]


def simulate(setting, points):
    """ngspice values of every point, from the slowest side vector of its arc edge; gives the transient count."""
    library = setting.library
    needed = {}
    for point in points:
        needed.setdefault((point.group.number, point.edge), {}).setdefault((point.slew, point.load), []).append(point)

    groups = {group.number: group for group in library.groups}
    benches, runs, turn_offs = {}, 0, {}
    try:
        for disable in (False, True):
            keys = [key for key in needed if (groups[key[0]].timing_type == "three_state_disable") == disable]
            if not keys:
                continue
            name = "turnoff" if disable else "arcs"
            benches[name] = CellBench(setting, setting.folder / "ngspice", name, held=disable)
            for group_number, edge in keys:
                group = groups[group_number]
                cases = side_vectors(library.function, library.three_state, group.related_pin,
                                     group.timing_type, group.sense, library.inputs)[edge]
                for (slew, load), entries in needed[(group_number, edge)].items():
                    slowest = None
                    for case in cases:
                        if disable:
                            # the driver's turn-off does not depend on the load, so one run serves each slew
                            key = (group_number, edge, slew, tuple(sorted(case.side.items())))
                            if key not in turn_offs:
                                turn_offs[key] = benches[name].turn_off(group, case, slew)
                            delay, transition = turn_offs[key]
                        else:
                            expected = max(abs(point.library) for point in entries)
                            transitions = [point.library for point in entries if not point.is_delay and point.library > 0]
                            guess = min(transitions) if transitions else None
                            delay, transition = benches[name].measure(group, case, slew, load, expected, guess)
                        if slowest is None or delay > slowest[0]:
                            slowest = (delay, transition, case.side)
                    for point in entries:
                        point.ngspice = slowest[0] if point.is_delay else slowest[1]
                        point.side = slowest[2]
            runs += benches[name].runs
            benches.pop(name).close()
    except SpiceError as error:
        raise Failed(f"ngspice: {error}") from None
    finally:
        for bench in benches.values():
            bench.close()
    return runs


# Inputs

def number_setting(value, what):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise BadInput(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise BadInput(f"{what} is not finite")
    return result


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
    vdd = number_setting(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temperature = number_setting(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")

    library = read_library(arguments.lib, arguments.cell)
    if abs(library.nom_voltage - vdd) > 1e-6 * vdd:
        raise BadInput(f"the library is for {library.nom_voltage:g} V, the corner runs at {vdd:g} V")
    if abs(library.nom_temperature - temperature) > 0.01:
        raise BadInput(f"the library is for {library.nom_temperature:g} C, the corner runs at {temperature:g} C")
    for name, value in library.voltages.items():
        if value != 0 and abs(value - vdd) > 1e-6 * vdd:
            raise BadInput(f"voltage_map {name} is {value:g} V; we drive every rail at 0 or {vdd:g} V")
    # A disable table is judged only under the definition that we measure
    if any(group.timing_type == "three_state_disable" for group in library.groups):
        if not library.turn_off:
            raise BadInput("the header comment does not define three_state_disable")
        for stated in library.turn_off:
            if stated is None:
                raise BadInput("the header comment defines three_state_disable otherwise than as the driver's "
                               "turn-off with Z held at half VDD")
            if stated != TURN_OFF_PCT:
                raise BadInput(f"the header comment ends a disable delay at {stated:g} % of the driver's current, "
                               f"the bench at {TURN_OFF_PCT:g} %")

    ports = subckt_ports(netlist.read_text(), library.cell)
    pins = set(library.inputs) | {library.output}
    known = {name.upper() for name in pins} | set(library.voltages)
    strange = [port for port in ports if port.upper() not in known]
    if strange:
        raise BadInput(f"{library.cell} has ports that are neither pins nor rails: {' '.join(strange)}")
    lacking = sorted(pin for pin in pins if pin.upper() not in {port.upper() for port in ports})
    if lacking:
        raise BadInput(f"the netlist's {library.cell} lacks pins " + " ".join(lacking))
    return Setting(library, header.resolve(), netlist.resolve(), folder.resolve(), vdd, ports,
                   arguments.step_factor)


def write_csv(path, points):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["table", "related_pin", "timing_type", "timing_sense", "slew_ps", "load_ff",
                         "library_ps", "ngspice_ps", "ratio", "side"])
        for point in points:
            side = " ".join(f"{pin}={level}" for pin, level in sorted(point.side.items())) or "none"
            writer.writerow([point.table, point.group.related_pin, point.group.timing_type, point.group.sense,
                             f"{point.slew * 1e12:.6g}", f"{point.load * 1e15:.6g}", f"{point.library * 1e12:.6g}",
                             f"{point.ngspice * 1e12:.6g}", f"{point.ratio:.6g}", side])


def arguments_of(argv):
    parser = argparse.ArgumentParser(description="Compare a written library with ngspice at every interval centre.")
    parser.add_argument("--lib", required=True, help="the written Liberty file")
    parser.add_argument("--cell", required=True, help="full cell name, as in the library and the netlist")
    parser.add_argument("--step-factor", type=float, default=1.0,
                        help="divides every transient's largest time step (a check of the step error)")
    return parser.parse_args(argv)


def main(argv=None, environ=None):
    arguments = arguments_of(argv)
    environ = os.environ if environ is None else environ
    try:
        setting = read_setting(arguments, environ)
    except BadInput as error:
        print(f"timing_points: {error}", file=sys.stderr)
        return 2

    try:
        points, skipped = plan(setting.library)
    except BadInput as error:
        print(f"timing_points: {error}", file=sys.stderr)
        return 2
    for group, name, count, reason in skipped:
        print(f"timing_points: {count} centres of {name} of {group.label} not compared: {reason}", file=sys.stderr)
    try:
        if points:
            run_sta(setting.library, points, setting.folder / "sta")
            runs = simulate(setting, points)
            print(f"timing_points: {len(points)} points from {runs} transients", file=sys.stderr)
    except Failed as error:
        print(f"timing_points: {error}", file=sys.stderr)
        return 1

    write_csv(setting.folder / "timing_points.csv", points)
    print(f"points = {len(points)}")
    print(f"skipped = {sum(count for _, _, count, _ in skipped)}")
    if not points:
        print("timing_points: no point compared", file=sys.stderr)
        return 1
    print(f"worst_error_ratio = {worst(point.ratio for point in points):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
