"""Timed paths of small Yosys-mapped designs: OpenSTA against ngspice of the same netlist."""

from __future__ import annotations

import argparse
import collections
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from surge import kit, liberty_read, logic, spice
from surge.pool import Pool

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "checks" / "paths.toml"
MAP_SCRIPT = ROOT / "synth" / "map.tcl"
STA_SCRIPT = ROOT / "sta" / "paths.tcl"
SYNTH = ROOT / "synth"

# top modules, each in synth/<top>.v; the comparator has reconvergent fanout
DESIGNS = ("adder4", "compare4")

YOSYS = "yosys"
STA = "sta"

# Drive and load of the design, in the library's units (ns, pF). Both lie
# inside the index ranges of every shipped hd and hdll table of our cells.
INPUT_SLEW_NS = 0.1
OUTPUT_LOAD_PF = 0.01

# OpenSTA reports the worst GROUP_PATHS paths, at most ENDPOINT_PATHS to one
# output. An output left without a sensitised path among them is asked for
# again alone, with MORE_PATHS paths to it, then four times as many each
# round, up to MOST_PATHS.
GROUP_PATHS = 40
ENDPOINT_PATHS = 8
MORE_PATHS = 32
MOST_PATHS = 1024

# every level of the other inputs is tried for each path, so the count is bounded
MOST_INPUTS = 12

SUPPLY_NODES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# Any line of either tool that says "warn" in any case fails the check:
# Yosys's "Warning:", ABC's "ABC: Warning:" and OpenSTA's "Warning 465:".
WARNING = re.compile(r"warn", re.IGNORECASE)
ERROR = re.compile(r"^\s*(ABC:\s*)?error\b", re.IGNORECASE)

# a net is at its rail when within this share of VDD
LEVEL_TOLERANCE = 0.1

# transient length and step against the path figures from OpenSTA
STOP_PER_ARRIVAL = 4.0
STEPS_PER_SLEW = 20


class PathsError(Exception):
    """The check cannot run: missing tool or file, a tool failure, an unreadable report."""


# Limits

@dataclass(frozen=True)
class Limits:
    least_paths: int
    worst_error_pct: float
    warnings: int


def read_limits(path=LIMITS) -> Limits:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise PathsError(f"cannot read limits {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PathsError(f"limits {path} are garbled: {error}") from None
    table = data.get("paths")
    if not isinstance(table, dict):
        raise PathsError(f"limits {path} have no [paths] table")
    values = {}
    for name, kind in (("least_paths", int), ("worst_error_pct", (int, float)), ("warnings", int)):
        value = table.get(name)
        if isinstance(value, bool) or not isinstance(value, kind) or value < 0:
            raise PathsError(f"limits {path}: {name} is {value!r}, not a count or percentage")
        values[name] = value
    return Limits(values["least_paths"], float(values["worst_error_pct"]), values["warnings"])


# Tools

def run_tool(command, folder, log_name, env=None):
    """Run one tool in folder and return its output lines; a missing tool or non-zero exit fails."""
    if shutil.which(command[0]) is None:
        raise PathsError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, **(env or {})), check=False)
    text = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(text)
    lines = text.splitlines()
    errors = [line for line in lines if ERROR.search(line)]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise PathsError(f"{command[0]} failed: {reason} (log {Path(folder) / log_name})")
    return lines


def warning_lines(tool, lines):
    return [f"{tool}: {line.strip()}" for line in lines if WARNING.search(line)]


def map_design(folder, liberty, top):
    source = SYNTH / f"{top}.v"
    if not source.is_file():
        raise PathsError(f"no design {source}")
    mapped = Path(folder) / f"{top}.v"
    mapped.unlink(missing_ok=True)
    env = {"SURGE_LIBERTY": str(liberty), "SURGE_VERILOG": str(source), "SURGE_TOP": top,
           "SURGE_MAPPED": str(mapped), "TMPDIR": "/tmp"}
    lines = run_tool([YOSYS, "-c", str(MAP_SCRIPT)], folder, "yosys.out", env)
    if not mapped.is_file():
        raise PathsError(f"Yosys wrote no {mapped}")
    return mapped, lines


def time_paths(folder, liberty, mapped, top, outputs=(), count=None, log_name="sta.out"):
    """OpenSTA's report of the worst paths, or of count paths to each of outputs alone."""
    env = {
        "SURGE_LIBERTY": str(liberty),
        "SURGE_MAPPED": str(mapped),
        "SURGE_TOP": top,
        "SURGE_SLEW_NS": repr(INPUT_SLEW_NS),
        "SURGE_LOAD_PF": repr(OUTPUT_LOAD_PF),
        "SURGE_GROUP_PATHS": str(count or GROUP_PATHS),
        "SURGE_ENDPOINT_PATHS": str(count or ENDPOINT_PATHS),
    }
    if outputs:
        env["SURGE_OUTPUTS"] = " ".join(outputs)
    return run_tool([STA, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], folder, log_name, env)


# Mapped netlist

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Design:
    inputs: list
    outputs: list
    instances: list
    top: str = "design"

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise PathsError(f"the report names instance {name}, which is not in the mapped netlist")


_IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)"
_NET = rf"{_IDENT}(?:\[\d+\])?"
_PORT_DECLARATION = re.compile(rf"^(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({_IDENT});$")
_MODULE = re.compile(rf"^module\s+({_IDENT})\s*\(([^)]*)\);$")
_CELL_START = re.compile(rf"^({_IDENT})\s+({_IDENT})\s*\($")
_CONNECTION = re.compile(rf"^\.({_IDENT})\(({_NET})\),?$")


def parse_mapped(text, top):
    """Yosys's write_verilog output of one flat module of library cells."""
    inputs, outputs, wires, instances = [], [], set(), []
    statements = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or (line.startswith("/*") and line.endswith("*/")):
            continue
        statements.append(line)

    module = _MODULE.match(statements[0]) if statements else None
    if module is None or module.group(1) != top or statements[-1] != "endmodule":
        raise PathsError(f"the mapped netlist is not one module {top}")

    index = 1
    while index < len(statements) - 1:
        line = statements[index]
        declaration = _PORT_DECLARATION.match(line)
        cell = _CELL_START.match(line)
        if declaration:
            kind, high, low, name = declaration.groups()
            bits = [name] if high is None else [f"{name}[{bit}]" for bit in range(int(low), int(high) + 1)]
            if kind == "input":
                inputs.extend(bits)
            elif kind == "output":
                outputs.extend(bits)
            wires.update(bits)
            index += 1
        elif cell:
            pins = {}
            index += 1
            while index < len(statements) and statements[index] != ");":
                connection = _CONNECTION.match(statements[index])
                if connection is None:
                    raise PathsError(f"mapped netlist: unexpected line {statements[index]!r}")
                pin, net = connection.groups()
                if pin in pins:
                    raise PathsError(f"mapped netlist: {cell.group(2)} connects {pin} twice")
                pins[pin] = net
                index += 1
            instances.append(Instance(cell.group(2), cell.group(1), pins))
            index += 1
        else:
            raise PathsError(f"mapped netlist: unexpected line {line!r}")

    ports = [name.strip() for name in module.group(2).split(",")]
    declared = {bit.split("[")[0] for bit in inputs + outputs}
    if sorted(ports) != sorted(declared):
        raise PathsError(f"mapped netlist: ports {ports} are declared as {sorted(declared)}")
    for instance in instances:
        unknown = [net for net in instance.pins.values() if net not in wires]
        if unknown:
            raise PathsError(f"mapped netlist: {instance.name} uses undeclared {', '.join(unknown)}")
    if not inputs or not outputs or not instances:
        raise PathsError("mapped netlist has no inputs, outputs or cells")
    return Design(inputs, outputs, instances, top)


# Library

@dataclass(frozen=True)
class CellLogic:
    """Output of a cell at every input level 0, 1 or None (unknown).

    With unknown inputs the output is known only when every level they
    could take gives the same value.
    """

    inputs: tuple
    output: str
    table: dict

    def value(self, levels):
        return self.table[tuple(levels[pin] for pin in self.inputs)]


@dataclass
class Library:
    path: Path
    name: str
    vdd: float
    temperature: float
    derate: float
    thresholds: dict
    source: object = field(repr=False)

    def cell(self, name):
        if name not in self.source.starts:
            raise PathsError(f"{name} is not in {self.path}")
        return self.source.cell(name)


def _header_number(header, key, path):
    value = header.get(key)
    try:
        return float(liberty_read.plain(value))
    except (TypeError, ValueError):
        raise PathsError(f"{path}: header has no numeric {key}") from None


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"no library {path}")
    try:
        source = liberty_read.LibertySource(path)
        header = source.header()
    except kit.KitError as error:
        raise PathsError(str(error)) from None

    if liberty_read.plain(header.get("time_unit")) != "1ns":
        raise PathsError(f"{path}: time_unit is {header.get('time_unit')}, not 1ns")
    load_unit = header.get("capacitive_load_unit")
    if not (isinstance(load_unit, list) and len(load_unit) == 2 and float(load_unit[0]) == 1.0
            and liberty_read.plain(load_unit[1]).lower() == "pf"):
        raise PathsError(f"{path}: capacitive_load_unit is {load_unit}, not 1 pf")

    thresholds = {}
    for kind in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold"):
        for edge in ("rise", "fall"):
            thresholds[f"{kind}_{edge}"] = _header_number(header, f"{kind}_pct_{edge}", path) / 100
    name = liberty_read.plain(header.args[0]) if header.args else path.name
    return Library(path, name, _header_number(header, "nom_voltage", path),
                   _header_number(header, "nom_temperature", path),
                   _header_number(header, "slew_derate_from_library", path), thresholds, source)


def cell_logic(library, cell):
    group = library.cell(cell)
    inputs, outputs = [], []
    for pin in group.groups:
        if pin.group_name != "pin":
            continue
        name = liberty_read.plain(pin.args[0])
        direction = liberty_read.plain(pin.get("direction"))
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            if pin.get("three_state") is not None:
                raise PathsError(f"{cell}: three-state output {name} on a timed path is not simulated")
            function = pin.get("function")
            if function is None:
                raise PathsError(f"{cell}: output {name} has no function")
            outputs.append((name, liberty_read.plain(function)))
        else:
            raise PathsError(f"{cell}: pin {name} is {direction}")
    if len(outputs) != 1:
        raise PathsError(f"{cell}: expected one output, found {len(outputs)}")
    output, text = outputs[0]
    return truth_table(cell, inputs, output, text)


def truth_table(cell, inputs, output, text):
    """The output of a Liberty function at every input level, through surge.logic."""
    try:
        function = logic.parse_function(text)
    except kit.KitError as error:
        raise PathsError(f"{cell}: {error}") from None
    unknown = set(function.inputs) - set(inputs)
    if unknown:
        raise PathsError(f"{cell}: function {text!r} uses {', '.join(sorted(unknown))}")
    binary = {}
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        binary[levels] = logic.evaluate(function, dict(zip(inputs, levels)))

    table = {}
    for levels in itertools.product((0, 1, None), repeat=len(inputs)):
        unknown = [position for position, level in enumerate(levels) if level is None]
        values = set()
        for filled in itertools.product((0, 1), repeat=len(unknown)):
            known = list(levels)
            for position, level in zip(unknown, filled):
                known[position] = level
            values.add(binary[tuple(known)])
        table[levels] = values.pop() if len(values) == 1 else None
    return CellLogic(tuple(inputs), output, table)


def _table_range(library, table):
    """(index_1, index_2) ranges of one table, with the template's variables taken into account."""
    template_name = liberty_read.plain(table.args[0]) if table.args else None
    indices = {}
    template = None
    if template_name and template_name != "scalar":
        for group in library.source.header().groups:
            if group.group_name == "lu_table_template" and liberty_read.plain(group.args[0]) == template_name:
                template = group
        if template is None:
            raise PathsError(f"{library.path}: no lu_table_template {template_name}")
    for number in (1, 2):
        key = f"index_{number}"
        values = table.get(key) or (template.get(key) if template is not None else None)
        if values is None:
            raise PathsError(f"{library.path}: a {table.group_name} table has no {key}")
        numbers = [float(x) for x in liberty_read.plain(values[0] if isinstance(values, list) else values)
                   .replace(",", " ").split()]
        variable = "input_net_transition" if number == 1 else "total_output_net_capacitance"
        if template is not None:
            variable = liberty_read.plain(template.get(f"variable_{number}"))
        indices[variable] = (min(numbers), max(numbers))
    if set(indices) != {"input_net_transition", "total_output_net_capacitance"}:
        raise PathsError(f"{library.path}: table variables {sorted(indices)}")
    return indices["input_net_transition"], indices["total_output_net_capacitance"]


def arc_ranges(library, cell, input_pin, output_pin, input_edge, output_edge):
    """Index ranges of the delay tables OpenSTA reads for one arc and edge pair."""
    senses = {"positive_unate", "non_unate"} if input_edge == output_edge else {"negative_unate", "non_unate"}
    kind = f"cell_{output_edge}"
    ranges = []
    for pin in library.cell(cell).groups:
        if pin.group_name != "pin" or liberty_read.plain(pin.args[0]) != output_pin:
            continue
        for timing in pin.groups:
            if timing.group_name != "timing":
                continue
            if liberty_read.plain(timing.get("related_pin")) != input_pin:
                continue
            sense = liberty_read.plain(timing.get("timing_sense") or "non_unate")
            if sense not in senses:
                continue
            for table in timing.groups:
                if table.group_name == kind:
                    ranges.append(_table_range(library, table))
    if not ranges:
        raise PathsError(f"{cell}: no {kind} table from {input_pin} to {output_pin} "
                         f"for a {input_edge} input")
    return ranges


def outside_tables(library, report):
    """Stages whose slew or load lies outside a table of their arc, so OpenSTA extrapolated."""
    outside = []
    for path in report:
        for stage in path.stages:
            for slews, caps in arc_ranges(library, stage.cell, stage.input_pin, stage.output_pin,
                                          stage.input_edge, stage.output_edge):
                if not (slews[0] <= stage.input_slew <= slews[1] and caps[0] <= stage.output_cap <= caps[1]):
                    outside.append(f"{path.label}: {stage.instance} at {stage.input_slew} ns and "
                                   f"{stage.output_cap} pF lies outside its table")
    return outside


# OpenSTA report

_NUMBER = r"(-?\d+\.\d+)"
_EDGE = r"([v^])"
_ROW_PATTERNS = {
    "external": re.compile(rf"^\s+{_NUMBER}\s+{_NUMBER} {_EDGE} input external delay$"),
    "start": re.compile(rf"^\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER} {_EDGE} (\S+) \(in\)$"),
    "output": re.compile(rf"^\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER} {_EDGE} (\S+)/(\w+) \((\S+)\)$"),
    "input": re.compile(rf"^\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER} {_EDGE} (\S+)/(\w+) \((\S+)\)$"),
    "end": re.compile(rf"^\s+{_NUMBER}\s+{_NUMBER}\s+{_NUMBER} {_EDGE} (\S+) \(out\)$"),
    "arrival": re.compile(rf"^\s+{_NUMBER}\s+data arrival time$"),
}
_STARTPOINT = re.compile(r"^Startpoint: (\S+) \(input port\)$")
_ENDPOINT = re.compile(r"^Endpoint: (\S+) \(output port\)$")
_FIXED_LINES = ("Path Group: unconstrained", "Path Type: max", "(Path is unconstrained)")
_COLUMNS = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")
_RULE = re.compile(r"^-+$")
EDGES = {"^": "rise", "v": "fall"}

# report_checks prints six digits, so sums agree to a few units of the last
ROUNDING = 5e-6


@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    input_slew: float
    output_cap: float
    output_slew: float
    delay: float


@dataclass
class TimedPath:
    start: str
    end: str
    start_edge: str
    end_edge: str
    start_slew: float
    arrival: float
    stages: list

    @property
    def label(self):
        route = " ".join(f"{stage.instance}/{stage.input_pin}:{stage.input_edge[0]}" for stage in self.stages)
        return f"{self.start} {self.start_edge} -> {self.end} {self.end_edge} through {route}"


def _path_block(lines, number):
    """One path from its rows; every row must be one we know, in the order OpenSTA prints them."""
    rows = []
    for line in lines:
        for kind, pattern in _ROW_PATTERNS.items():
            match = pattern.match(line)
            if match:
                rows.append((kind, match.groups()))
                break
        else:
            raise PathsError(f"report path {number}: unparsed line {line!r}")

    kinds = [kind for kind, _ in rows]
    middle = kinds[2:-2]
    if (kinds[:2] != ["external", "start"] or kinds[-2:] != ["end", "arrival"] or len(middle) % 2
            or middle != ["input", "output"] * (len(middle) // 2) or not middle):
        raise PathsError(f"report path {number}: rows {kinds} are not a path through cells")

    external_delay, external_time, _ = rows[0][1]
    if float(external_delay) != 0 or float(external_time) != 0:
        raise PathsError(f"report path {number}: input external delay is not 0")
    _, start_slew, start_delay, start_time, start_edge, start = rows[1][1]
    time = float(start_time)
    if float(start_delay) != 0 or time != 0:
        raise PathsError(f"report path {number}: the start has a delay")

    stages = []
    edge = start_edge
    for position in range(2, len(rows) - 2, 2):
        slew_in, delay_in, time_in, edge_in, instance, input_pin, cell = rows[position][1]
        cap, slew_out, delay, time_out, edge_out, instance_out, output_pin, cell_out = rows[position + 1][1]
        if instance_out != instance or cell_out != cell:
            raise PathsError(f"report path {number}: {instance}/{input_pin} is followed by {instance_out}/{output_pin}")
        if edge_in != edge or float(delay_in) != 0 or abs(float(time_in) - time) > ROUNDING:
            raise PathsError(f"report path {number}: a net from {instance}/{input_pin} has a delay or changes edge")
        time += float(delay)
        if abs(float(time_out) - time) > ROUNDING:
            raise PathsError(f"report path {number}: times at {instance}/{output_pin} do not add up")
        stages.append(Stage(instance, cell, input_pin, output_pin, EDGES[edge_in], EDGES[edge_out],
                            float(slew_in), float(cap), float(slew_out), float(delay)))
        edge = edge_out

    _, end_delay, end_time, end_edge, end = rows[-2][1]
    (arrival,) = rows[-1][1]
    if end_edge != edge or float(end_delay) != 0 or abs(float(end_time) - time) > ROUNDING:
        raise PathsError(f"report path {number}: the end {end} does not follow its driver")
    if abs(float(arrival) - time) > ROUNDING:
        raise PathsError(f"report path {number}: data arrival time {arrival} is not the sum of its delays")
    return TimedPath(start, end, EDGES[start_edge], EDGES[end_edge], float(start_slew), float(arrival), stages)


def parse_report(lines):
    """Paths of report_checks -format full_clock_expanded -fields {slew cap input_pins}."""
    paths = []
    lines = [line.rstrip() for line in lines]
    index = 0
    while index < len(lines):
        line = lines[index]
        if not line.strip():
            index += 1
            continue
        start = _STARTPOINT.match(line)
        if start is None:
            raise PathsError(f"report: unparsed line {line!r}")
        number = len(paths) + 1
        expected = [_ENDPOINT, "Path Group: unconstrained", "Path Type: max", None, _COLUMNS, _RULE]
        block = lines[index + 1:index + 1 + len(expected)]
        if len(block) < len(expected):
            raise PathsError(f"report path {number}: ends in its header")
        end = _ENDPOINT.match(block[0])
        if end is None or block[1] != expected[1] or block[2] != expected[2] or block[3].strip() \
                or not _COLUMNS.match(block[4]) or not _RULE.match(block[5]):
            raise PathsError(f"report path {number}: unexpected header {block}")
        index += 1 + len(expected)
        body = []
        while index < len(lines) and not _RULE.match(lines[index]):
            body.append(lines[index])
            index += 1
        if index + 1 >= len(lines) or lines[index + 1] != _FIXED_LINES[2]:
            raise PathsError(f"report path {number}: no closing rule and (Path is unconstrained)")
        index += 2
        path = _path_block(body, number)
        if path.start != start.group(1) or path.end != end.group(1):
            raise PathsError(f"report path {number}: rows run from {path.start} to {path.end}, "
                             f"the header says {start.group(1)} to {end.group(1)}")
        paths.append(path)
    if not paths:
        raise PathsError("the report holds no path")
    return paths


def check_against_design(paths, design):
    """Every stage must be an instance, pin and net of the mapped netlist."""
    for path in paths:
        if path.start not in design.inputs or path.end not in design.outputs:
            raise PathsError(f"{path.label}: not from an input to an output of {design.top}")
        if abs(path.start_slew - INPUT_SLEW_NS) > ROUNDING:
            raise PathsError(f"{path.label}: input slew {path.start_slew} ns, set {INPUT_SLEW_NS} ns")
        net = path.start
        for stage in path.stages:
            instance = design.instance(stage.instance)
            if instance.cell != stage.cell or instance.pins.get(stage.input_pin) != net \
                    or stage.output_pin not in instance.pins:
                raise PathsError(f"{path.label}: {stage.instance}/{stage.input_pin} is not on net {net}")
            net = instance.pins[stage.output_pin]
        if net != path.end:
            raise PathsError(f"{path.label}: the last stage drives {net}")


# Sensitisation

def gate_order(design, logic_of):
    """The instances in an order in which every gate comes after the drivers of its inputs."""
    known = set(design.inputs)
    pending = list(design.instances)
    order = []
    while pending:
        remaining = []
        for instance in pending:
            cell = logic_of[instance.cell]
            if all(instance.pins[pin] in known for pin in cell.inputs):
                order.append((instance, cell))
                known.add(instance.pins[cell.output])
            else:
                remaining.append(instance)
        if len(remaining) == len(pending):
            raise PathsError("the mapped netlist has a loop or an undriven net")
        pending = remaining
    return order


def evaluate_design(design, logic_of, levels, order=None):
    """Every net's level for input levels 0, 1 or None (unknown)."""
    nets = dict(levels)
    for instance, cell in order or gate_order(design, logic_of):
        nets[instance.pins[cell.output]] = cell.value({pin: nets[instance.pins[pin]] for pin in cell.inputs})
    return nets


class InputCases:
    """Net levels for every level of the inputs other than a start, with the start low, high and unknown."""

    def __init__(self, design, logic_of):
        if len(design.inputs) > MOST_INPUTS:
            raise PathsError(f"{design.top} has {len(design.inputs)} inputs, at most {MOST_INPUTS} are enumerated")
        self.design = design
        self.logic_of = logic_of
        self.order = gate_order(design, logic_of)
        self.cases = {}

    def of(self, start):
        if start not in self.cases:
            others = [name for name in self.design.inputs if name != start]
            rows = []
            for values in itertools.product((0, 1), repeat=len(others)):
                levels = dict(zip(others, values))
                rows.append((levels, *(evaluate_design(self.design, self.logic_of, {**levels, start: level},
                                                       self.order) for level in (0, 1, None))))
            self.cases[start] = rows
        return self.cases[start]


@dataclass(frozen=True)
class Vector:
    """Levels of the inputs that hold still, and what the path's gates see on their side pins."""

    levels: tuple
    side: tuple


@dataclass(frozen=True)
class Sensitisation:
    vectors: list
    reason: str = ""


EDGE_LEVELS = {"rise": (0, 1), "fall": (1, 0)}


def sensitise(design, logic_of, path, cases=None):
    """The vectors under which the path alone carries the start's edge to its end, or why there is none.

    A vector counts when every net of the path moves with the report's edge
    and every side input of a gate on the path keeps a level that does not
    depend on the start, which is found by evaluating the design with the
    start unknown. A side net that merely ends where it began can still
    glitch through a shorter branch from the start and switch the output
    first, so equal levels before and after the edge are not enough.
    Vectors that give the path's gates the same side levels are one case,
    kept by the first of them.
    """
    if cases is None:
        cases = InputCases(design, logic_of)
    gates = [(design.instance(stage.instance), stage) for stage in path.stages]

    found = {}
    moving = 0
    dependent = collections.Counter()
    for levels, low, high, unknown in cases.of(path.start):
        before, after = (low, high) if path.start_edge == "rise" else (high, low)
        if any((before[instance.pins[stage.output_pin]], after[instance.pins[stage.output_pin]])
               != EDGE_LEVELS[stage.output_edge] for instance, stage in gates):
            continue
        moving += 1

        side, held = [], True
        for instance, stage in gates:
            for pin in logic_of[instance.cell].inputs:
                if pin == stage.input_pin:
                    continue
                side_net = instance.pins[pin]
                if unknown[side_net] is None:
                    dependent[f"{instance.name}/{pin}"] += 1
                    held = False
                    break
                side.append((instance.name, pin, before[side_net]))
            if not held:
                break
        if held:
            key = tuple(side)
            if key not in found:
                found[key] = Vector(tuple(sorted(levels.items())), key)

    if found:
        return Sensitisation(list(found.values()))
    if not moving:
        return Sensitisation([], "no input vector moves it with these edges")
    ranked = sorted(dependent.items(), key=lambda item: (-item[1], item[0]))
    pins = ", ".join(f"{pin} ({count})" for pin, count in ranked)
    return Sensitisation([], f"each of the {moving} vectors that move it leaves a side input "
                             f"depending on {path.start}: {pins}")


def longest(times):
    """Index of the latest arrival or largest delay; ties go to the first."""
    if not times:
        raise ValueError("no time to pick from")
    return max(range(len(times)), key=lambda position: (times[position], -position))


# Simulation

def node(net):
    name = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
    return name.lower()


def check_nodes(design):
    nets = set(design.inputs) | set(design.outputs)
    for instance in design.instances:
        nets.update(instance.pins.values())
    names = {}
    for net in nets:
        other = names.setdefault(node(net), net)
        if other != net:
            raise PathsError(f"nets {other} and {net} both become node {node(net)}")
    return sorted(nets)


def instance_lines(design, form):
    netlists = {}
    lines = []
    for instance in design.instances:
        if instance.cell not in netlists:
            netlists[instance.cell] = kit.cell_netlist(form, instance.cell)
        ports = kit.subckt_ports(netlists[instance.cell])
        nodes = []
        for port in ports:
            if port in SUPPLY_NODES:
                nodes.append(SUPPLY_NODES[port])
            elif port in instance.pins:
                nodes.append(node(instance.pins[port]))
            else:
                raise PathsError(f"{instance.name}: subcircuit port {port} of {instance.cell} is not connected")
        unknown = set(instance.pins) - set(ports)
        if unknown:
            raise PathsError(f"{instance.name}: {instance.cell} has no port {', '.join(sorted(unknown))}")
        lines.append(f"x{instance.name.strip('_').lower()}_{len(lines)} {' '.join(nodes)} {instance.cell}")
    return list(netlists.values()), lines


@dataclass
class Timing:
    """Library header facts, model lines and netlist form shared by every transient."""

    vdd: float
    temperature: float
    derate: float
    thresholds: dict
    models: list
    form: str


def ramp_seconds(timing, slew_ns, edge):
    """0 to 100 % time of a straight ramp whose slew reads slew_ns in the library's convention."""
    span = timing.thresholds[f"slew_upper_threshold_{edge}"] - timing.thresholds[f"slew_lower_threshold_{edge}"]
    return slew_ns * 1e-9 * timing.derate / span


def simulate(folder, timing, design, logic_of, path, vector, label):
    """ngspice delay of the path for one vector, in seconds, with every net checked at both ends."""
    levels = dict(vector.levels)
    before_start = 0 if path.start_edge == "rise" else 1
    before = evaluate_design(design, logic_of, {**levels, path.start: before_start})
    after = evaluate_design(design, logic_of, {**levels, path.start: 1 - before_start})

    ramp = ramp_seconds(timing, INPUT_SLEW_NS, path.start_edge)
    begin = ramp
    stop = begin + ramp + STOP_PER_ARRIVAL * path.arrival * 1e-9
    fastest = min([INPUT_SLEW_NS] + [stage.output_slew for stage in path.stages])
    step = min(ramp_seconds(timing, fastest, "rise"), ramp_seconds(timing, fastest, "fall")) / STEPS_PER_SLEW

    sources = []
    for name in design.inputs:
        if name == path.start:
            low, high = (0.0, timing.vdd) if before_start == 0 else (timing.vdd, 0.0)
            sources.append(f"v{node(name)} {node(name)} 0 pwl(0 {spice.num(low)} {spice.num(begin)} "
                           f"{spice.num(low)} {spice.num(begin + ramp)} {spice.num(high)})")
        else:
            sources.append(f"v{node(name)} {node(name)} 0 dc {spice.num(levels[name] * timing.vdd)}")
    netlists, instances = instance_lines(design, timing.form)
    deck = spice.render(
        "paths.sp", title=label, models=timing.models, temp=timing.temperature, netlists=netlists,
        vdd=timing.vdd, sources=sources, instances=instances,
        loads=[node(name) for name in design.outputs], load=OUTPUT_LOAD_PF * 1e-12)

    nets = check_nodes(design)
    session = spice.Session(folder, deck, deck_name="paths.sp", log_name=f"{label}.log")
    try:
        session.transient(f"tran {spice.num(step)} {spice.num(stop)} 0 {spice.num(step)}", stop, keep=True)
        trigger = timing.vdd * timing.thresholds[f"input_threshold_{path.start_edge}"]
        target = timing.vdd * timing.thresholds[f"output_threshold_{path.end_edge}"]
        # The last crossing counts, so a glitch on the end net before it settles adds to the delay
        delay = session.measure(
            f"meas tran surge_delay trig v({node(path.start)}) val={spice.num(trigger)} "
            f"{path.start_edge}=1 targ v({node(path.end)}) val={spice.num(target)} {path.end_edge}=last",
            "surge_delay")
        if delay is None:
            raise PathsError(f"{label}: {path.end} never crosses its threshold")

        # crossing of every net on the path, for the stage delays in the record
        crossings = []
        edges = [(path.start, path.start_edge, "input")]
        for stage in path.stages:
            net = design.instance(stage.instance).pins[stage.output_pin]
            edges.append((net, stage.output_edge, "output"))
        for number, (net, edge, kind) in enumerate(edges):
            name = f"surge_cross_{number}"
            level = timing.vdd * timing.thresholds[f"{kind}_threshold_{edge}"]
            crossing = session.measure(
                f"meas tran {name} when v({node(net)})={spice.num(level)} {edge}={'1' if number == 0 else 'last'}",
                name)
            if crossing is None:
                raise PathsError(f"{label}: net {net} never crosses its threshold")
            crossings.append(crossing)

        commands, names = [], []
        for number, net in enumerate(nets):
            for moment, time in (("before", begin), ("after", stop - step)):
                name = f"surge_{moment}_{number}"
                commands.append(f"meas tran {name} find v({node(net)}) at={spice.num(time)}")
                names.append(name)
        session.checked("\n".join(commands))
        values = session.values("\n".join(f"print {name}" for name in names), names)
    finally:
        session.close()

    for number, net in enumerate(nets):
        for moment, expected in (("before", before), ("after", after)):
            volts = values[f"surge_{moment}_{number}"]
            if abs(volts - expected[net] * timing.vdd) > LEVEL_TOLERANCE * timing.vdd:
                raise PathsError(f"{label}: net {net} is at {volts:.3f} V {moment} the edge, "
                                 f"its cells' functions give {expected[net]}")
    return delay, [later - earlier for earlier, later in zip(crossings, crossings[1:])]


# Judgement

@dataclass
class Compared:
    label: str
    start: str
    end: str
    start_edge: str
    end_edge: str
    sta_ns: float
    spice_ns: float
    vectors: int
    slowest_vector: dict
    sta_stages_ns: list = field(default_factory=list)
    spice_stages_ns: list = field(default_factory=list)
    design: str = ""

    @property
    def error_pct(self):
        return (self.sta_ns - self.spice_ns) / self.spice_ns * 100

    @property
    def stages(self):
        return len(self.sta_stages_ns)


def settle(path, outcomes, design=""):
    """The path against the slowest of its simulated vectors; outcomes hold (vector, (delay s, stage delays s))."""
    vector, (delay, stage_delays) = outcomes[longest([delay for _, (delay, _) in outcomes])]
    return Compared(path.label, path.start, path.end, path.start_edge, path.end_edge, path.arrival, delay * 1e9,
                    len(outcomes), dict(vector.levels), [stage.delay for stage in path.stages],
                    [value * 1e9 for value in stage_delays], design)


def judge(compared, warnings, limits, unjudged=()):
    """Failures against the locked limits; an empty list passes. unjudged names outputs without a compared path."""
    failures = []
    if len(warnings) > limits.warnings:
        failures.append(f"{len(warnings)} warning lines from Yosys or OpenSTA, at most {limits.warnings}")
    if len(compared) < limits.least_paths:
        failures.append(f"{len(compared)} paths compared, at least {limits.least_paths}")
    for name in unjudged:
        failures.append(f"output {name}: no sensitised path compared")
    for item in compared:
        if not math.isfinite(item.error_pct) or abs(item.error_pct) > limits.worst_error_pct:
            failures.append(f"{item.label}: {item.error_pct:+.2f} %, limit {limits.worst_error_pct:g} %")
    return failures


def worst_error(compared):
    if not compared:
        return None
    return max((item.error_pct for item in compared), key=abs)


# Command

def library_stem(path):
    return Path(path).name.removesuffix(".gz").removesuffix(".lib")


def read_report(lines, design):
    report = parse_report([line for line in lines if not WARNING.search(line)])
    check_against_design(report, design)
    return report


@dataclass
class Setup:
    """What every design of one run shares."""

    library: Library
    liberty: Path
    timing: Timing
    limits: Limits
    jobs: int
    out: object = sys.stdout


def prepare(liberty, form, jobs, limits_path=LIMITS, out=sys.stdout):
    limits = read_limits(limits_path)
    library = read_library(liberty)
    if form not in ("hd", "hdll"):
        raise PathsError(f"form {form!r} is neither hd nor hdll")
    timing = Timing(library.vdd, library.temperature, library.derate, library.thresholds,
                    kit.model_section("tt"), form)
    # the tools run inside the check's folders, so every path handed to them is absolute
    return Setup(library, Path(liberty).resolve(), timing, limits, jobs, out)


@dataclass
class Candidate:
    path: TimedPath
    sensitisation: Sensitisation


def more_paths(run, folder, mapped, design, logic_of, cases, missing, known):
    """For each output in missing, its longest sensitised path among ever more of its paths from OpenSTA.

    Returns the warning lines and {output: (its candidates, the chosen one or
    None)}. The rounds stop at MOST_PATHS paths, or for one output as soon as
    OpenSTA has no more paths to it.
    """
    warnings, found = [], {}
    count = MORE_PATHS
    while missing:
        lines = time_paths(folder, run.liberty, mapped, design.top, missing, count, f"sta_{count}.out")
        warnings.extend(warning_lines("sta", lines))
        report = read_report(lines, design)
        stray = sorted({path.end for path in report} - set(missing))
        if stray:
            raise PathsError(f"OpenSTA reported paths to {', '.join(stray)}, asked for {', '.join(missing)}")

        left = []
        for name in missing:
            own = []
            for path in report:
                if path.end == name:
                    if path.label not in known:
                        known[path.label] = Candidate(path, sensitise(design, logic_of, path, cases))
                    own.append(known[path.label])
            if not own:
                raise PathsError(f"OpenSTA reported no path to output {name}")
            sensitised = [item for item in own if item.sensitisation.vectors]
            chosen = sensitised[longest([item.path.arrival for item in sensitised])] if sensitised else None
            found[name] = (own, chosen)
            if chosen is None and len(own) >= count and count < MOST_PATHS:
                left.append(name)
        missing = left
        count = min(4 * count, MOST_PATHS)
    return warnings, found


def output_rows(outputs, looked_at, compared):
    """Per output, its longest compared path beside the longest path reported to it."""
    rows = []
    for name in outputs:
        own = looked_at[name]
        reported = own[longest([item.path.arrival for item in own])]
        mine = [item for item in compared if item.end == name]
        chosen = mine[longest([item.sta_ns for item in mine])] if mine else None
        rows.append({
            "output": name,
            "reported_paths": len(own),
            "false_paths": sum(1 for item in own if not item.sensitisation.vectors),
            "longest_reported": {"label": reported.path.label, "stages": len(reported.path.stages),
                                 "sta_ns": reported.path.arrival,
                                 "false": reported.sensitisation.reason or None},
            "compared": None if chosen is None else {
                "label": chosen.label, "stages": chosen.stages, "sta_ns": chosen.sta_ns,
                "spice_ns": chosen.spice_ns, "error_pct": chosen.error_pct},
        })
    return rows


def check_mapped(run, top, mapped, folder, warnings=()):
    """Time and simulate one mapped design; returns (failures, the design's part of the record)."""
    out = run.out
    sta_lines = time_paths(folder, run.liberty, mapped, top)
    warnings = list(warnings) + warning_lines("sta", sta_lines)

    design = parse_mapped(Path(mapped).read_text(), top)
    logic_of = {cell: cell_logic(run.library, cell) for cell in sorted({i.cell for i in design.instances})}
    cases = InputCases(design, logic_of)
    report = read_report(sta_lines, design)
    known = {}
    for path in report:
        known.setdefault(path.label, Candidate(path, sensitise(design, logic_of, path, cases)))
    candidates = [known[path.label] for path in report]

    # outputs without a sensitised path among the worst ones are asked for again alone
    looked_at = {name: [item for item in candidates if item.path.end == name] for name in design.outputs}
    missing = [name for name in design.outputs if not any(item.sensitisation.vectors for item in looked_at[name])]
    more_warnings, found = more_paths(run, folder, mapped, design, logic_of, cases, missing, known)
    warnings += more_warnings
    extra = []
    for name, (own, chosen) in found.items():
        looked_at[name] = own
        if chosen is not None:
            extra.append(chosen)

    simulated = [item for item in candidates if item.sensitisation.vectors] + extra
    outside = outside_tables(run.library, [item.path for item in candidates + extra])

    jobs_list = [(number, count, vector) for number, item in enumerate(simulated)
                 for count, vector in enumerate(item.sensitisation.vectors)]

    def job(worker, entry):
        number, count, vector = entry
        return simulate(worker, run.timing, design, logic_of, simulated[number].path, vector,
                        f"path{number + 1}_{count + 1}")

    results = Pool(folder / "run", run.jobs).map(job, jobs_list)
    failed = [(entry, result) for entry, result in zip(jobs_list, results) if isinstance(result, Exception)]
    if failed:
        (number, count, _), error = failed[0]
        raise PathsError(f"{top} path {number + 1} vector {count + 1}: {error}")

    compared = []
    for number, item in enumerate(simulated):
        outcomes = [(vector, result) for (index, _, vector), result in zip(jobs_list, results) if index == number]
        compared.append(settle(item.path, outcomes, top))
    rows = output_rows(design.outputs, looked_at, compared)
    unjudged = [row["output"] for row in rows if row["compared"] is None]

    false_paths = [item for item in candidates if not item.sensitisation.vectors]
    worst = worst_error(compared)
    print(f"design {top}: cells {len(design.instances)}, reported paths {len(report)}, "
          f"false paths {len(false_paths)}", file=out)
    for line in warnings:
        print(f"warning: {line}", file=out)
    for item in false_paths:
        print(f"false path: {item.path.label} ({item.sensitisation.reason})", file=out)
    for item in compared:
        print(f"{item.label}: sta {item.sta_ns:.4f} ns, ngspice {item.spice_ns:.4f} ns, "
              f"error {item.error_pct:+.2f} % ({item.vectors} vectors)", file=out)
    for row in rows:
        reported = row["longest_reported"]
        longest_text = (f"{row['reported_paths']} reported paths, {row['false_paths']} false, the longest "
                        f"{reported['stages']} stages {reported['sta_ns']:.4f} ns")
        if reported["false"]:
            longest_text += " (false)"
        if row["compared"] is None:
            print(f"output {row['output']}: no path compared; {longest_text}", file=out)
        else:
            print(f"output {row['output']}: compared {row['compared']['stages']} stages "
                  f"{row['compared']['sta_ns']:.4f} ns, error {row['compared']['error_pct']:+.2f} %; "
                  f"{longest_text}", file=out)
    print(f"{top}: paths = {len(compared)}, worst_error_pct = "
          f"{'none' if worst is None else f'{abs(worst):.3f}'}", file=out)

    failures = judge(compared, warnings, run.limits, unjudged) + outside
    part = {
        "design": top,
        "cells": len(design.instances),
        "reported_paths": len(report),
        "warnings": warnings,
        "false_paths": [{"label": item.path.label, "reason": item.sensitisation.reason} for item in false_paths],
        "outputs": rows,
        "paths": [dict(asdict(item), error_pct=item.error_pct) for item in compared],
        "worst_error_pct": None if worst is None else abs(worst),
        "failures": failures,
    }
    return failures, part


def run_check(liberty, form, build, jobs, limits_path=LIMITS, out=sys.stdout, designs=None):
    """The whole check on every design; returns (passed, record)."""
    run = prepare(liberty, form, jobs, limits_path, out)
    print(f"library {run.library.name} ({liberty}), form {form}", file=out)

    failures, parts = [], []
    for top in designs or DESIGNS:
        folder = (Path(build) / "paths" / library_stem(liberty) / top).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        mapped, yosys_lines = map_design(folder, run.liberty, top)
        own, part = check_mapped(run, top, mapped, folder, warning_lines("yosys", yosys_lines))
        failures.extend(f"{top}: {failure}" for failure in own)
        parts.append(part)

    flat = [dict(item, design=part["design"]) for part in parts for item in part["paths"]]
    worst = max((item["error_pct"] for item in flat), key=abs, default=None)
    print(f"paths = {len(flat)}", file=out)
    print(f"worst_error_pct = {'none' if worst is None else f'{abs(worst):.3f}'}", file=out)
    for failure in failures:
        print(f"fail: {failure}", file=out)
    record = {
        "library": run.library.name,
        "liberty": str(liberty),
        "form": form,
        "input_slew_ns": INPUT_SLEW_NS,
        "output_load_pf": OUTPUT_LOAD_PF,
        "limits": asdict(run.limits),
        "designs": parts,
        "warnings": [warning for part in parts for warning in part["warnings"]],
        "paths": flat,
        "worst_error_pct": None if worst is None else abs(worst),
        "failures": failures,
    }
    return not failures, record


def write_record(build, liberty, passed, record):
    check = f"paths_{library_stem(liberty)}"
    path = Path(build) / "checks" / f"{check}.json"
    record = {"check": check, "status": "pass" if passed else "fail", "run": os.environ.get("SURGE_RUN"), **record}
    from surge.files import write_atomic
    return write_atomic(path, json.dumps(record, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surge.paths",
                                     description="Timed paths of the mapped designs, OpenSTA against ngspice.")
    parser.add_argument("--lib", required=True, help="Liberty file to map and time with")
    parser.add_argument("--form", required=True, choices=("hd", "hdll"), help="netlist form of the cells")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)

    from surge.files import WriteError

    try:
        try:
            passed, record = run_check(arguments.lib, arguments.form, arguments.build, arguments.jobs,
                                       arguments.limits)
        except (PathsError, kit.KitError, spice.SpiceError) as error:
            print(f"error: {error}", file=sys.stderr)
            write_record(arguments.build, arguments.lib, False, {"error": str(error)})
            return 2
        path = write_record(arguments.build, arguments.lib, passed, record)
    except WriteError as error:
        print(f"error: {error}; make room there and run the check again", file=sys.stderr)
        return 1
    print(f"{'PASS' if passed else 'FAIL'} ({path})")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
