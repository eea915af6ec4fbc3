"""Timed paths of a Yosys-mapped adder: OpenSTA against ngspice of the same netlist."""

from __future__ import annotations

import argparse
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
TOP = "adder4"

YOSYS = "yosys"
STA = "sta"

# Drive and load of the design, in the library's units (ns, pF). Both lie
# inside the index ranges of every shipped hd and hdll table of our cells.
INPUT_SLEW_NS = 0.1
OUTPUT_LOAD_PF = 0.01

# OpenSTA reports the worst GROUP_PATHS paths, at most ENDPOINT_PATHS to one
# output. The adder has five outputs, so this asks for every output's worst
# paths in both edges and leaves room for the false ones among them.
GROUP_PATHS = 40
ENDPOINT_PATHS = 8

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


def map_design(folder, liberty):
    mapped = Path(folder) / f"{TOP}.v"
    mapped.unlink(missing_ok=True)
    env = {"SURGE_LIBERTY": str(liberty), "SURGE_MAPPED": str(mapped), "TMPDIR": "/tmp"}
    lines = run_tool([YOSYS, "-c", str(MAP_SCRIPT)], folder, "yosys.out", env)
    if not mapped.is_file():
        raise PathsError(f"Yosys wrote no {mapped}")
    return mapped, lines


def time_paths(folder, liberty, mapped):
    env = {
        "SURGE_LIBERTY": str(liberty),
        "SURGE_MAPPED": str(mapped),
        "SURGE_SLEW_NS": repr(INPUT_SLEW_NS),
        "SURGE_LOAD_PF": repr(OUTPUT_LOAD_PF),
        "SURGE_GROUP_PATHS": str(GROUP_PATHS),
        "SURGE_ENDPOINT_PATHS": str(ENDPOINT_PATHS),
    }
    return run_tool([STA, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], folder, "sta.out", env)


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


def parse_mapped(text):
    """Yosys's write_verilog output of one flat module of library cells."""
    inputs, outputs, wires, instances = [], [], set(), []
    statements = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or (line.startswith("/*") and line.endswith("*/")):
            continue
        statements.append(line)

    module = _MODULE.match(statements[0]) if statements else None
    if module is None or module.group(1) != TOP or statements[-1] != "endmodule":
        raise PathsError(f"the mapped netlist is not one module {TOP}")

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
    return Design(inputs, outputs, instances)


# Library

@dataclass(frozen=True)
class CellLogic:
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
    table = {}
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        table[levels] = logic.evaluate(function, dict(zip(inputs, levels)))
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
            raise PathsError(f"{path.label}: not from an input to an output of {TOP}")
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

def evaluate_design(design, logic_of, levels):
    """Every net's level for input levels, gate by gate in any order that resolves."""
    nets = dict(levels)
    pending = list(design.instances)
    while pending:
        remaining = []
        for instance in pending:
            cell = logic_of[instance.cell]
            if all(instance.pins[pin] in nets for pin in cell.inputs):
                pin_levels = {pin: nets[instance.pins[pin]] for pin in cell.inputs}
                nets[instance.pins[cell.output]] = cell.value(pin_levels)
            else:
                remaining.append(instance)
        if len(remaining) == len(pending):
            raise PathsError("the mapped netlist has a loop or an undriven net")
        pending = remaining
    return nets


@dataclass(frozen=True)
class Vector:
    """Levels of the inputs that hold still, and what the path's gates see on their side pins."""

    levels: tuple
    side: tuple


def sensitising_vectors(design, logic_of, path):
    """One vector for each set of side levels along the path under which only the path's nets move.

    The start input alone toggles, every net of the path moves with the
    report's edge, and every other input of a gate on the path holds still.
    Vectors that give the path's gates the same side levels are one case,
    kept by the first of them.
    """
    others = [name for name in design.inputs if name != path.start]
    before_start = 0 if path.start_edge == "rise" else 1
    gates = [(design.instance(stage.instance), stage) for stage in path.stages]

    found = {}
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        before = evaluate_design(design, logic_of, {**levels, path.start: before_start})
        after = evaluate_design(design, logic_of, {**levels, path.start: 1 - before_start})
        side = []
        moves = True
        for instance, stage in gates:
            output_net = instance.pins[stage.output_pin]
            rising = stage.output_edge == "rise"
            if (before[output_net], after[output_net]) != ((0, 1) if rising else (1, 0)):
                moves = False
                break
            for pin in logic_of[instance.cell].inputs:
                if pin == stage.input_pin:
                    continue
                side_net = instance.pins[pin]
                if before[side_net] != after[side_net]:
                    moves = False
                    break
                side.append((instance.name, pin, before[side_net]))
            if not moves:
                break
        if moves:
            key = tuple(side)
            if key not in found:
                found[key] = Vector(tuple(sorted(levels.items())), key)
    return list(found.values())


def slowest(delays):
    """Index and value of the largest delay; ties go to the first."""
    if not delays:
        raise ValueError("no delay to pick from")
    index = max(range(len(delays)), key=lambda position: (delays[position], -position))
    return index, delays[index]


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

    @property
    def error_pct(self):
        return (self.sta_ns - self.spice_ns) / self.spice_ns * 100


def settle(path, outcomes):
    """The path against the slowest of its simulated vectors; outcomes hold (vector, (delay s, stage delays s))."""
    position, delay = slowest([delay for _, (delay, _) in outcomes])
    vector, (_, stage_delays) = outcomes[position]
    return Compared(path.label, path.start, path.end, path.start_edge, path.end_edge, path.arrival, delay * 1e9,
                    len(outcomes), dict(vector.levels), [stage.delay for stage in path.stages],
                    [value * 1e9 for value in stage_delays])


def judge(compared, warnings, limits):
    """Failures against the locked limits; an empty list passes."""
    failures = []
    if len(warnings) > limits.warnings:
        failures.append(f"{len(warnings)} warning lines from Yosys or OpenSTA, at most {limits.warnings}")
    if len(compared) < limits.least_paths:
        failures.append(f"{len(compared)} paths compared, at least {limits.least_paths}")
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


def run_check(liberty, form, build, jobs, limits_path=LIMITS, out=sys.stdout):
    """The whole check; returns (passed, record)."""
    limits = read_limits(limits_path)
    library = read_library(liberty)
    if form not in ("hd", "hdll"):
        raise PathsError(f"form {form!r} is neither hd nor hdll")
    # the tools run inside this folder, so every path handed to them is absolute
    folder = (Path(build) / "paths" / library_stem(liberty)).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    mapped, yosys_lines = map_design(folder, Path(liberty).resolve())
    sta_lines = time_paths(folder, Path(liberty).resolve(), mapped)
    warnings = warning_lines("yosys", yosys_lines) + warning_lines("sta", sta_lines)
    for line in warnings:
        print(f"warning: {line}", file=out)

    design = parse_mapped(mapped.read_text())
    logic_of = {cell: cell_logic(library, cell) for cell in sorted({i.cell for i in design.instances})}
    report = parse_report([line for line in sta_lines if not WARNING.search(line)])
    check_against_design(report, design)

    outside = outside_tables(library, report)
    for line in outside:
        print(f"error: {line}", file=out)

    jobs_list, false_paths = [], []
    for number, path in enumerate(report):
        vectors = sensitising_vectors(design, logic_of, path)
        if not vectors:
            false_paths.append(path)
        for count, vector in enumerate(vectors):
            jobs_list.append((number, count, vector))

    timing = Timing(library.vdd, library.temperature, library.derate, library.thresholds,
                    kit.model_section("tt"), form)

    def job(worker, item):
        number, count, vector = item
        return simulate(worker, timing, design, logic_of, report[number], vector, f"path{number + 1}_{count + 1}")

    results = Pool(folder / "run", jobs).map(job, jobs_list)
    failed = [(item, result) for item, result in zip(jobs_list, results) if isinstance(result, Exception)]
    if failed:
        (number, count, _), error = failed[0]
        raise PathsError(f"path {number + 1} vector {count + 1}: {error}")

    compared = []
    for number, path in enumerate(report):
        outcomes = [(vector, result) for (index, _, vector), result in zip(jobs_list, results) if index == number]
        if outcomes:
            compared.append(settle(path, outcomes))

    print(f"library {library.name} ({liberty}), form {form}", file=out)
    print(f"cells {len(design.instances)}, reported paths {len(report)}, false paths {len(false_paths)}", file=out)
    for path in false_paths:
        print(f"false path (no input vector moves it alone): {path.label}", file=out)
    for item in compared:
        print(f"{item.label}: sta {item.sta_ns:.4f} ns, ngspice {item.spice_ns:.4f} ns, "
              f"error {item.error_pct:+.2f} % ({item.vectors} vectors)", file=out)
    worst = worst_error(compared)
    print(f"paths = {len(compared)}", file=out)
    print(f"worst_error_pct = {'none' if worst is None else f'{abs(worst):.3f}'}", file=out)

    failures = judge(compared, warnings, limits) + outside
    for failure in failures:
        print(f"fail: {failure}", file=out)
    record = {
        "library": library.name,
        "liberty": str(liberty),
        "form": form,
        "cells": len(design.instances),
        "input_slew_ns": INPUT_SLEW_NS,
        "output_load_pf": OUTPUT_LOAD_PF,
        "limits": asdict(limits),
        "warnings": warnings,
        "false_paths": [path.label for path in false_paths],
        "paths": [dict(asdict(item), error_pct=item.error_pct) for item in compared],
        "worst_error_pct": None if worst is None else abs(worst),
        "failures": failures,
    }
    return not failures, record


def write_record(build, liberty, passed, record):
    check = f"paths_{library_stem(liberty)}"
    path = Path(build) / "checks" / f"{check}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    record = {"check": check, "status": "pass" if passed else "fail", "run": os.environ.get("SURGE_RUN"), **record}
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surge.paths",
                                     description="Timed paths of the mapped adder, OpenSTA against ngspice.")
    parser.add_argument("--lib", required=True, help="Liberty file to map and time with")
    parser.add_argument("--form", required=True, choices=("hd", "hdll"), help="netlist form of the cells")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)

    try:
        passed, record = run_check(arguments.lib, arguments.form, arguments.build, arguments.jobs, arguments.limits)
    except (PathsError, kit.KitError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        write_record(arguments.build, arguments.lib, False, {"error": str(error)})
        return 2
    path = write_record(arguments.build, arguments.lib, passed, record)
    print(f"{'PASS' if passed else 'FAIL'} ({path})")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
