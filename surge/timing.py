"""Delay, slew and pin capacitance tables for the timing Liberty."""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from surge import capacitance, kit, liberty_read, logic
from surge import liberty_write
from surge.liberty_write import NOMINAL, THRESHOLDS
from surge.spice import Session, SpiceError, num, render

CORNER = "tt"
GENERATOR = "surge lib (surge/timing.py, surge/liberty_write.py)"
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")

CONDITIONS = ("process", "voltage", "temperature")

# Accuracy bar of a table entry, and the share of it that a probe may miss.
# A probe carries 8/9 of a smooth table's error at the interval centre, so
# 0.6 at the probe leaves centres near 0.68 of the bar.
BAR_RATIO = 0.05
BAR_FLOOR = 2e-12
REFINE_SHARE = 0.6
PROBE_SLEW = 1 / 3
PROBE_LOAD = 2 / 3
NEAR_SHARE = 0.75

# refinement limits, by count
REFINE_ROUNDS = 8
ADDED_PER_AXIS = 12

# transient settings
# The largest step is a 25th of the faster of the input ramp and the output
# edge (20-80 % time), the edge guessed from the points measured before. A
# point whose own edge asks for a step 1.5 times finer runs again.
STEP_SHARE = 1 / 25
SHORTEST_STEP = 0.05e-12
LONGEST_STEP = 50e-12
STEP_SLACK = 1.5
STEP_TRIES = 3
FIRST_EDGE = 25e-12

RAMP_PIECES = 25

# The window ends WINDOW_PAD after 1.2 times the guessed delay and edge past
# the input threshold, and doubles when the output has not crossed its last
# slew threshold. A job's first point has a wide one.
WINDOW_MARGIN = 1.2
WINDOW_PAD = 5e-12
WINDOW_TRIES = 4
EDGE_DELAY = 4e-12
THREE_STATE_DELAY = 20e-12
SETTLE = 300e-12
SETTLE_OHM = 20e3
START_TOLERANCE = 0.10

# Z of ebufn_2 is held at a rail through the drive switch until this long
# before the enable edge
RELEASE = 10e-12
SWITCH_EDGE = 1e-12

# A disable delay ends where the driver's current into Z has fallen to this
# share of its value before the edge
TURN_OFF_SHARE = 0.5

# Cells left out of the main library for a reason of a tool, not of the
# measurement. The three-state library holds them with every other cell.
LEFT_OUT = {
    "ebufn_2": "signoff's arcs check places each index of a three-state output as the external capacitor, "
               "while our Z tables follow OpenSTA, which adds C_Z to the net",
}


class ArcFailed(Exception):
    """A table that could not be measured to the bar, with the reason the report gives."""


def library_name(library):
    kit.check_library(library)
    return f"surge_{library}__{kit.LIBERTY_CORNERS[CORNER]}"


# Header

def _number(header, key, where):
    value = header.get(key)
    if value is None:
        raise kit.KitError(f"{where}: header has no {key}")
    try:
        return float(liberty_read.plain(value))
    except (TypeError, ValueError):
        raise kit.KitError(f"{where}: header {key} is not a number: {value!r}") from None


def read_header(path):
    """Thresholds, derate, nominal point and supply voltages of a Liberty header."""
    path = Path(path)
    where = path.name
    header = liberty_read.source(path).header()
    values = {key: _number(header, key, where) for key in NOMINAL}

    name = liberty_read.plain(header.get("default_operating_conditions") or "")
    groups = [group for group in header.get_groups("operating_conditions")
              if group.args and liberty_read.plain(group.args[0]) == name]
    if not name or len(groups) != 1:
        raise kit.KitError(f"{where}: no operating_conditions group for the default {name!r}")
    conditions = {"name": name}
    for key in CONDITIONS:
        conditions[key] = _number(groups[0], key, f"{where} operating_conditions {name}")
    tree = groups[0].get("tree_type")
    conditions["tree_type"] = None if tree is None else liberty_read.plain(tree)
    values["operating_conditions"] = conditions

    for key in THRESHOLDS:
        values[key] = _number(header, key, where)
    for key in THRESHOLDS[:-1]:
        if not 0 <= values[key] <= 100:
            raise kit.KitError(f"{where}: {key} {values[key]} is not a percentage")
    for edge in ("rise", "fall"):
        lower = values[f"slew_lower_threshold_pct_{edge}"]
        upper = values[f"slew_upper_threshold_pct_{edge}"]
        if not lower < upper:
            raise kit.KitError(f"{where}: slew thresholds of {edge} are {lower} and {upper}")
    if not values["slew_derate_from_library"] > 0:
        raise kit.KitError(f"{where}: slew_derate_from_library is not positive")

    supplies = {}
    for attribute in header.attributes:
        if attribute.name == "voltage_map":
            entry = attribute.value
            if len(entry) != 2:
                raise kit.KitError(f"{where}: voltage_map {entry!r} is not a name and a voltage")
            try:
                supplies[liberty_read.plain(entry[0])] = float(entry[1])
            except (TypeError, ValueError):
                raise kit.KitError(f"{where}: voltage_map {entry!r} has no number") from None
    missing = [name for name in SUPPLIES if name not in supplies]
    if missing:
        raise kit.KitError(f"{where}: header has no voltage_map of {', '.join(missing)}")
    values["voltage_map"] = {name: supplies[name] for name in SUPPLIES}
    return values


def library_header(library):
    return read_header(kit.liberty_path(library, CORNER))


def full_ramp(slew, header, edge):
    """0-100 % time of a straight ramp whose slew thresholds are `slew` x derate apart."""
    lower = header[f"slew_lower_threshold_pct_{edge}"]
    upper = header[f"slew_upper_threshold_pct_{edge}"]
    return slew * header["slew_derate_from_library"] * 100.0 / (upper - lower)


# Arcs

OTHER = {"rise": "fall", "fall": "rise"}


@dataclass(frozen=True)
class Edge:
    """One input edge of a side vector and the table entries it gives."""

    timing_type: str
    sense: str
    input_edge: str
    output_edge: str

    @property
    def tables(self):
        return [f"cell_{self.output_edge}", f"{self.output_edge}_transition"]

    @property
    def grid_tables(self):
        # the kits ship disable transitions as scalars, so the delay table gives the grid
        return self.tables[:1] if self.timing_type == "three_state_disable" else self.tables

    @property
    def key(self):
        return (self.timing_type, self.sense, self.output_edge)


@dataclass(frozen=True)
class Vector:
    """One related pin under one side vector, with the edges it measures."""

    pin: str
    side: tuple
    edges: tuple

    @property
    def label(self):
        side = "".join(f"{name}{level}" for name, level in self.side)
        return f"{self.pin}_{side or 'none'}"


@dataclass(frozen=True)
class Job:
    """One related pin in one sense: every side vector of that sense, measured in one process."""

    pin: str
    sense: str
    entries: tuple        # (side, Edge) pairs

    @property
    def label(self):
        return f"{self.pin}_{self.sense}"

    @property
    def keys(self):
        return list(dict.fromkeys(grid_key(edge) for _, edge in self.entries))

    def entries_of(self, key):
        return [(side, edge) for side, edge in self.entries if grid_key(edge) == key]


def sense_jobs(vectors):
    """Vectors grouped into one job per (pin, sense), in the order they come."""
    groups = {}
    for vector in vectors:
        for edge in vector.edges:
            groups.setdefault((vector.pin, edge.sense), []).append((vector.side, edge))
    return [Job(pin, sense, tuple(entries)) for (pin, sense), entries in groups.items()]


def combinational_edges(sense):
    edges = []
    for input_edge in ("rise", "fall"):
        output_edge = input_edge if sense == "positive_unate" else OTHER[input_edge]
        edges.append(Edge("combinational", sense, input_edge, output_edge))
    return tuple(edges)


def derive_vectors(function, inputs, three_state=None):
    """Every input pin and side vector under which the pin moves the output."""
    vectors = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = logic.evaluate(function, {**side, pin: 0}) if pin in function.inputs else None
            high = logic.evaluate(function, {**side, pin: 1}) if pin in function.inputs else None
            disabled = [0, 0]
            if three_state is not None:
                disabled = [logic.evaluate(three_state, {**side, pin: level}) for level in (0, 1)]

            # data arc, output enabled at both levels of the pin
            if low is not None and low != high and not any(disabled):
                sense = "positive_unate" if high else "negative_unate"
                vectors.append(Vector(pin, tuple(sorted(side.items())), combinational_edges(sense)))

            # enable and disable arcs, where the pin alone switches the driver
            elif disabled[0] != disabled[1]:
                if low is not None and low != high:
                    raise kit.KitError(f"{pin} both enables and drives the output under {side}")
                level = logic.evaluate(function, {**side, pin: 0})
                driven = "rise" if level else "fall"
                enable_edge = "fall" if disabled[1] else "rise"
                enable_sense = "negative_unate" if enable_edge == "fall" else "positive_unate"
                disable_sense = "positive_unate" if enable_edge == "fall" else "negative_unate"
                vectors.append(Vector(pin, tuple(sorted(side.items())), (
                    Edge("three_state_enable", enable_sense, enable_edge, driven),
                    Edge("three_state_disable", disable_sense, OTHER[enable_edge], OTHER[driven]),
                )))
    if not vectors:
        raise kit.KitError("no input pin controls the output")
    return vectors


@dataclass(frozen=True)
class CellFacts:
    name: str
    inputs: tuple
    output: str
    function: str
    three_state: str | None
    jobs: tuple


def cell_facts(library, cell):
    pins = liberty_read.cell_pins(library, cell)
    full = kit.cell_name(library, cell)
    inputs = tuple(name for name, pin in pins.items() if pin["direction"] == "input")
    outputs = [name for name, pin in pins.items() if pin["direction"] in ("output", "inout")]
    if len(outputs) != 1 or pins[outputs[0]]["function"] is None:
        raise kit.KitError(f"{full}: expected one output with a function, found {outputs}")
    output = outputs[0]
    function = logic.parse_function(pins[output]["function"])
    three_state_text = pins[output]["three_state"]
    three_state = logic.parse_function(three_state_text) if three_state_text else None
    try:
        vectors = derive_vectors(function, inputs, three_state)
    except kit.KitError as error:
        raise kit.KitError(f"{full}: {error}") from None
    return CellFacts(full, inputs, output, pins[output]["function"], three_state_text, tuple(sense_jobs(vectors)))


# Shipped grids

def _index(group, name, where):
    value = group.get(name)
    if value is None:
        raise kit.KitError(f"{where}: no {name}")
    if isinstance(value, list):
        if len(value) != 1:
            raise kit.KitError(f"{where}: {name} has {len(value)} strings")
        value = value[0]
    text = liberty_read.plain(value)
    if not text.strip():
        raise kit.KitError(f"{where}: {name} is empty")
    try:
        numbers = [float(word) for word in text.split(",")]
    except ValueError:
        raise kit.KitError(f"{where}: {name} is not a list of numbers: {text!r}") from None
    if any(not math.isfinite(number) or number <= 0 for number in numbers):
        raise kit.KitError(f"{where}: {name} has a value that is not positive: {text!r}")
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise kit.KitError(f"{where}: {name} is not ascending: {text!r}")
    return numbers


def timing_type_matches(shipped, timing_type, output_edge):
    # hdll splits three-state arcs into _rise and _fall groups
    return shipped in (timing_type, f"{timing_type}_{output_edge}")


def shipped_grid(path, cell, output, related, timing_type, sense, output_edge, tables):
    """index_1 (s) and index_2 (F) of a shipped table, the union where several groups match."""
    source = liberty_read.source(Path(path))
    where = f"{Path(path).name} {cell} {output} from {related} {timing_type} {sense}"
    group = source.cell(cell)
    pins = [pin for pin in group.get_groups("pin")
            if pin.args and liberty_read.plain(pin.args[0]) == output]
    if len(pins) != 1:
        raise kit.KitError(f"{Path(path).name}: {cell} has no pin {output}")

    matches = []
    for timing in pins[0].get_groups("timing"):
        shipped_related = liberty_read.plain(timing.get("related_pin") or "")
        shipped_type = liberty_read.plain(timing.get("timing_type") or "combinational")
        shipped_sense = liberty_read.plain(timing.get("timing_sense") or "")
        if shipped_related != related or not timing_type_matches(shipped_type, timing_type, output_edge):
            continue
        if shipped_sense and shipped_sense != sense:
            continue
        for table in timing.groups:
            if table.group_name in tables:
                matches.append(table)
    if not matches:
        raise kit.KitError(f"{where}: no shipped {' or '.join(tables)} table")

    slews, loads = set(), set()
    for table in matches:
        slews.update(_index(table, "index_1", f"{where} {table.group_name}"))
        loads.update(_index(table, "index_2", f"{where} {table.group_name}"))
    time_unit, cap_unit = units(source)
    return [value * time_unit for value in sorted(slews)], [value * cap_unit for value in sorted(loads)]


def units(source):
    header = source.header()
    time_unit = liberty_read.plain(header.get("time_unit") or "")
    scales = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6}
    if time_unit not in scales:
        raise kit.KitError(f"{source.path.name}: time_unit {time_unit!r} is not known")
    load = header.get("capacitive_load_unit")
    try:
        amount, unit = float(load[0]), liberty_read.plain(load[1]).lower()
        cap_scale = amount * {"pf": 1e-12, "ff": 1e-15}[unit]
    except (TypeError, ValueError, KeyError, IndexError):
        raise kit.KitError(f"{source.path.name}: capacitive_load_unit {load!r} is not known") from None
    return scales[time_unit], cap_scale


# Refinement

def bar(value):
    return max(BAR_RATIO * abs(value), BAR_FLOOR)


def bilinear(slews, loads, values, slew, load):
    """OpenSTA's interpolation, linear in each index value, inside the table."""
    i = _interval(slews, slew)
    j = _interval(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def _interval(axis, x):
    if len(axis) < 2 or not axis[0] <= x <= axis[-1]:
        raise ValueError(f"{x} is outside the axis {axis[0]} .. {axis[-1]}")
    for i in range(len(axis) - 1):
        if x <= axis[i + 1]:
            return i
    return len(axis) - 2


def midpoint(a, b):
    return math.sqrt(a * b)


def linear(a, b, fa, fb, x):
    return fa + (fb - fa) * (x - a) / (b - a)


@dataclass
class Refined:
    slews: list
    loads: list
    points: dict          # (slew, load) -> tuple of values: grid points, probes and axis probes
    added_slews: list
    added_loads: list
    worst: float          # worst probe error over the bar share, of the last round
    status: str = "ok"
    reason: str = ""

    def table(self, quantity):
        return [[self.points[(s, l)][quantity] for l in self.loads] for s in self.slews]


def probe(slews, loads, i, j):
    """The probe of interval (i, j): a third of its ln slew span and two thirds of its ln load span.

    The unseen-point bench checks the centre of every interval, so we stay off
    it. For the bilinear error of a smooth function this point carries 8/9 of
    the centre's error.
    """
    return (slews[i] * (slews[i + 1] / slews[i]) ** PROBE_SLEW,
            loads[j] * (loads[j + 1] / loads[j]) ** PROBE_LOAD)


def probe_misses(slews, loads, points, value):
    """Intervals whose probe misses bilinear interpolation by more than the bar share.

    Each miss is (ratio, i, j, quantity, error), ratio being the error over
    REFINE_SHARE x bar. The near misses (ratio above NEAR_SHARE) and the worst
    ratio over every interval come back too.
    """
    misses, near = [], []
    worst = 0.0
    quantities = len(points[(slews[0], loads[0])])
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            s, l = probe(slews, loads, i, j)
            measured = value(s, l)
            cell_worst = None
            for q in range(quantities):
                if measured[q] is None:
                    continue
                corners = [[points[(slews[a], loads[b])][q] for b in (j, j + 1)] for a in (i, i + 1)]
                guess = bilinear(slews[i:i + 2], loads[j:j + 2], corners, s, l)
                error = measured[q] - guess
                ratio = abs(error) / (REFINE_SHARE * bar(measured[q]))
                if cell_worst is None or ratio > cell_worst[0]:
                    cell_worst = (ratio, i, j, q, error)
            if cell_worst is not None:
                worst = max(worst, cell_worst[0])
                if cell_worst[0] > 1:
                    misses.append(cell_worst)
                elif cell_worst[0] > NEAR_SHARE:
                    near.append(cell_worst)
    return misses, near, worst


def slew_edge_errors(slews, loads, i, j, value):
    """Per load edge of interval (i, j) and quantity: the slew midpoint's error against the straight line."""
    s = midpoint(slews[i], slews[i + 1])
    errors = []
    for b in (j, j + 1):
        low, high, middle = value(slews[i], loads[b]), value(slews[i + 1], loads[b]), value(s, loads[b])
        errors.append([None if middle[q] is None else middle[q] - linear(slews[i], slews[i + 1], low[q], high[q], s)
                       for q in range(len(middle))])
    return s, errors


def slew_edge_miss(slews, loads, i, j, value):
    """The worst slew-midpoint error on the load edges of interval (i, j), as a miss tuple."""
    s, errors = slew_edge_errors(slews, loads, i, j, value)
    worst = None
    for b, edge_errors in zip((j, j + 1), errors):
        measured = value(s, loads[b])
        for q, error in enumerate(edge_errors):
            if error is None:
                continue
            ratio = abs(error) / (REFINE_SHARE * bar(measured[q]))
            if worst is None or ratio > worst[0]:
                worst = (ratio, i, j, q, error)
    return worst


def responsible_axis(slews, loads, miss, value):
    """"slew" or "load": which midpoint to add for a missed probe.

    We measure the slew midpoint on both load edges of the interval. A new
    slew row needs those two points anyway, and they lie on grid loads, so
    they are never the centre of an interval. The slew part of the probe error
    is the slew error along the edges, scaled from the midpoint to the probe's
    slew as a parabola would and weighted to the probe's load, and the load
    axis takes the rest.
    """
    _, i, j, q, error = miss
    s, errors = slew_edge_errors(slews, loads, i, j, value)
    edge_errors = [errors[0][q], errors[1][q]]
    probe_slew, probe_load = probe(slews, loads, i, j)
    scale = ((probe_slew - slews[i]) * (slews[i + 1] - probe_slew)) / ((s - slews[i]) * (slews[i + 1] - s))
    weight = (probe_load - loads[j]) / (loads[j + 1] - loads[j])
    slew_part = scale * ((1 - weight) * edge_errors[0] + weight * edge_errors[1])
    load_part = error - slew_part
    return "slew" if abs(slew_part) >= abs(load_part) else "load"


def refine(simulate, slews, loads, rounds=REFINE_ROUNDS, added_per_axis=ADDED_PER_AXIS):
    """Grid points, then midpoints where the probe of an interval misses, up to the limits.

    simulate(slew, load) returns a tuple of values (delay, transition), where
    a transition may be None. Every value comes from simulate.
    """
    slews, loads = sorted(slews), sorted(loads)
    start_slews, start_loads = set(slews), set(loads)
    points = {}

    def value(s, l):
        if (s, l) not in points:
            points[(s, l)] = tuple(simulate(s, l))
        return points[(s, l)]

    for round_number in range(rounds + 1):
        for s in slews:
            for l in loads:
                value(s, l)
        misses, near, worst = probe_misses(slews, loads, points, value)

        # A near miss also checks the slew midpoints on its load edges, because a
        # bend along the slew between the probe and the centre shows there.
        edge_misses = []
        for _, i, j, _, _ in near:
            miss = slew_edge_miss(slews, loads, i, j, value)
            if miss is not None and miss[0] > 1:
                edge_misses.append(miss)
        result = Refined(slews, loads, points, sorted(set(slews) - start_slews),
                         sorted(set(loads) - start_loads), worst)
        if not misses and not edge_misses:
            return result

        new_slews, new_loads = set(), set()
        for miss in misses:
            _, i, j, _, _ = miss
            if responsible_axis(slews, loads, miss, value) == "slew":
                new_slews.add(midpoint(slews[i], slews[i + 1]))
            else:
                new_loads.add(midpoint(loads[j], loads[j + 1]))
        for _, i, _, _, _ in edge_misses:
            new_slews.add(midpoint(slews[i], slews[i + 1]))
        misses = misses + edge_misses
        too_many = (len(result.added_slews) + len(new_slews) > added_per_axis
                    or len(result.added_loads) + len(new_loads) > added_per_axis)
        if round_number == rounds or too_many:
            ratio, i, j, q, error = max(misses)
            s, l = probe(slews, loads, i, j)
            result.status = "failed"
            result.reason = (
                f"{len(misses)} interval probes or slew midpoints still miss after {round_number} rounds "
                f"({len(result.added_slews)} slews and {len(result.added_loads)} loads added); worst "
                f"{'delay' if q == 0 else 'transition'} error {error * 1e12:.2f} ps, {ratio * REFINE_SHARE:.2f} "
                f"of the bar, at slew {s * 1e12:.1f} ps and load {l * 1e15:.2f} fF")
            return result
        slews = sorted(set(slews) | new_slews)
        loads = sorted(set(loads) | new_loads)
    raise AssertionError("refinement loop ended without a result")


# Slowest side vector

def slowest_of(values):
    """Index of the (delay, transition) pair with the largest delay; the first on a tie."""
    if not values:
        raise ValueError("no side vector to pick from")
    return max(range(len(values)), key=lambda k: values[k][0])


def slowest(tables):
    """Per entry, the side vector with the largest delay, and its transition.

    tables maps a side label to {"delay": [[...]], "transition": [[...]] or
    None} on one grid. Returns the delay and transition tables and, per
    entry, the label that was picked.
    """
    labels = list(tables)
    if not labels:
        raise ValueError("no side vector to pick from")
    first = tables[labels[0]]["delay"]
    delay, transition, picked = [], [], []
    for i, row in enumerate(first):
        delay.append([])
        transition.append([])
        picked.append([])
        for j in range(len(row)):
            label = labels[slowest_of([(tables[name]["delay"][i][j],) for name in labels])]
            delay[i].append(tables[label]["delay"][i][j])
            table = tables[label]["transition"]
            transition[i].append(None if table is None else table[i][j])
            picked[i].append(label)
    return delay, None if tables[labels[0]]["transition"] is None else transition, picked


# Bench

class TimingBench:
    """One cell in one ngspice process: points of any edge of one pin and side vector."""

    def __init__(self, folder, context, header, log_name="timing.log"):
        self.context = dict(context, three_state=bool(context["three_state"]))
        self.header = header
        self.vdd = context["vdd"]
        self.inputs = context["inputs"]
        self.session = Session(folder, render("timing.sp", **self.context), log_name=log_name)
        self.runs = 0
        self.readback = {}
        self.seen = {}
        self.turn_offs = {}

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def _source(self, pin, start, end, delay, ramp):
        # The ramp is a PWL of RAMP_PIECES equal pieces, so its corners hold the
        # step under a 25th of the ramp while it lasts and the step can follow
        # the output edge after it.
        name = f"vpin_{pin.lower()}"
        corners = [(0.0, start), (delay, start)]
        if start != end:
            corners += [(delay + ramp * k / RAMP_PIECES, start + (end - start) * k / RAMP_PIECES)
                        for k in range(1, RAMP_PIECES + 1)]
        corners.append((max(1.0, 2 * (delay + ramp)), end))
        values = " ".join(f"{num(time)} {num(level)}" for time, level in corners)
        return [f"alter {name} dc = {num(start)}", f"alter @{name}[pwl] = [ {values} ]"]

    def _sides(self, pin, side):
        commands = []
        for other in self.inputs:
            if other == pin:
                continue
            if other not in side:
                raise ValueError(f"no level for side input {other}")
            level = self.vdd * side[other]
            commands += self._source(other, level, level, 0.0, 0.0)
        return commands

    def _output_setup(self, load, hold=None):
        commands = [f"alter cload c = {num(load)}"]
        if self.context["three_state"]:
            if hold is None:
                commands += ["alter vdrive_gate dc = 0",
                             "alter @vdrive_gate[pulse] = [ 0 0 0 1e-12 1e-12 1e-12 1 ]",
                             "alter vdrive_rail dc = 0",
                             "alter @vdrive_rail[pulse] = [ 0 0 0 1e-12 1e-12 1e-12 1 ]"]
            else:
                level, release = hold
                commands += ["alter vdrive_gate dc = 1",
                             f"alter @vdrive_gate[pulse] = [ 1 0 {num(release)} {num(SWITCH_EDGE)} "
                             f"{num(SWITCH_EDGE)} 1 2 ]",
                             f"alter vdrive_rail dc = {num(level)}",
                             f"alter @vdrive_rail[pulse] = [ {num(level)} {num(level)} 0 1e-12 1e-12 1e-12 1 ]"]
        elif hold is not None:
            raise ValueError("only a three-state output has a hold switch")
        return commands

    def point(self, pin, side, edge, slew, load, step_factor=1.0, readback=False):
        """Delay and output transition of one input edge; load is the external capacitor.

        The time step and the window follow the nearest point already measured
        on this edge and side vector. A point whose output edge came out faster
        than its step allows runs again at the finer step, STEP_TRIES times at
        most, and a window in which the output does not cross its last slew
        threshold is lengthened, WINDOW_TRIES times at most. With readback, the
        input's own threshold crossings and the output's slew crossings are
        kept in self.readback. A disable edge is the driver's turn-off, which
        no load sets (see turn_off).
        """
        if edge.timing_type == "three_state_disable":
            return self.turn_off(pin, side, edge, slew, step_factor)
        h = self.header
        vdd = self.vdd
        ramp = full_ramp(slew, h, edge.input_edge)
        start, end = (0.0, vdd) if edge.input_edge == "rise" else (vdd, 0.0)
        out_start = 0.0 if edge.output_edge == "rise" else vdd
        hold = None
        lead = EDGE_DELAY if edge.timing_type == "combinational" else THREE_STATE_DELAY
        if edge.timing_type == "three_state_enable":
            hold = (out_start, lead - RELEASE)

        commands = self._sides(pin, side) + self._source(pin, start, end, lead, ramp)
        commands += self._output_setup(load, hold)
        crossing = lead + ramp * h[f"input_threshold_pct_{edge.input_edge}"] / 100
        trigger = f"trig v({pin.lower()}) val={num(vdd * h[f'input_threshold_pct_{edge.input_edge}'] / 100)} " \
                  f"{edge.input_edge}=1"
        measures = [f"meas tran surge_start find v(out) at={num(lead / 2)}"]
        if readback:
            for name, key in (("surge_in_mid", "input_threshold_pct"), ("surge_in_lower", "slew_lower_threshold_pct"),
                              ("surge_in_upper", "slew_upper_threshold_pct")):
                level = vdd * h[f"{key}_{edge.input_edge}"] / 100
                measures.append(f"meas tran {name} when v({pin.lower()})={num(level)} {edge.input_edge}=1")

        # step and window from the points measured before, or a wide first window
        memory = self.seen.setdefault((pin, tuple(sorted(side.items())), edge), {})
        guess = expected(memory, slew, load)
        if guess is None:
            window = lead + ramp + SETTLE + SETTLE_OHM * load
            fastest = FIRST_EDGE
        else:
            near_ramp, near_delay, near_edge, longest = guess
            window = crossing + WINDOW_MARGIN * longest + max(0.0, ramp - near_ramp) + WINDOW_PAD
            fastest = near_edge
        step = self.step(fastest, step_factor)

        for _ in range(STEP_TRIES):
            delay, edge_time, window = self._run(commands, edge, trigger, vdd, out_start, measures, readback,
                                                 step, window, slew, load, pin)
            needed = self.step(edge_time, step_factor)
            if step <= STEP_SLACK * needed:
                memory[(slew, load)] = (ramp, delay, edge_time)
                return delay, edge_time / h["slew_derate_from_library"]
            step = needed
        raise ArcFailed(f"{pin} {edge.input_edge} ({edge.timing_type}): no step fits the output edge after "
                        f"{STEP_TRIES} runs, slew {slew * 1e12:.1f} ps, load {load * 1e15:.2f} fF")

    def step(self, edge_time, step_factor=1.0):
        return min(max(STEP_SHARE * edge_time, SHORTEST_STEP), LONGEST_STEP) / step_factor

    def _run(self, commands, edge, trigger, vdd, out_start, measures, readback, step, window, slew, load, pin):
        """One point at one step; the window doubles until the output crosses its last slew threshold."""
        for _ in range(WINDOW_TRIES):
            text = "\n".join(commands + [f"tran {num(step)} {num(window)} 0 {num(step)}"])
            self.session.transient(text, window, keep=True)
            self.runs += 1
            try:
                result = self._read(edge, trigger, vdd, out_start, measures, readback)
            finally:
                self.session.checked("destroy all")
            if result is not None:
                return (*result, window)
            window *= 2
        raise ArcFailed(f"{pin} {edge.input_edge} ({edge.timing_type}): output did not cross within "
                        f"{window / 2 * 1e9:.2f} ns after {WINDOW_TRIES} windows, slew "
                        f"{slew * 1e12:.1f} ps, load {load * 1e15:.2f} fF")

    def _read(self, edge, trigger, vdd, out_start, measures, readback):
        """Delay and the output's time between its slew thresholds, or None if the window was short."""
        h = self.header
        direction = edge.output_edge
        levels = {}
        for line in measures:
            name = line.split()[2]
            value = self.session.measure(line, name)
            if value is None:
                raise SpiceError(f"no output level from {name}")
            levels[name] = value
        self.readback = dict(levels)
        if abs(levels["surge_start"] - out_start) > START_TOLERANCE * vdd:
            raise ArcFailed(f"{edge.timing_type} {edge.input_edge}: output starts at "
                            f"{levels['surge_start']:.3f} V, not at {out_start:.2f} V")

        target = vdd * h[f"output_threshold_pct_{direction}"] / 100
        delay = self.session.measure(
            f"meas tran surge_delay {trigger} targ v(out) val={num(target)} {direction}=1", "surge_delay")
        if delay is None:
            return None

        # trig and targ in crossing order, so a target beyond the window reads as a miss
        lower = vdd * h[f"slew_lower_threshold_pct_{direction}"] / 100
        upper = vdd * h[f"slew_upper_threshold_pct_{direction}"] / 100
        first, second = (lower, upper) if direction == "rise" else (upper, lower)
        slew = self.session.measure(
            f"meas tran surge_slew trig v(out) val={num(first)} {direction}=1 "
            f"targ v(out) val={num(second)} {direction}=1", "surge_slew")
        if slew is None:
            return None
        if not slew > 0:
            raise ArcFailed(f"{edge.timing_type} {edge.input_edge}: output slew {slew:g} s is not positive")
        if readback:
            for name, level in (("output_lower", lower), ("output_upper", upper)):
                self.readback[name] = self.session.measure(
                    f"meas tran surge_{name} when v(out)={num(level)} {direction}=1", f"surge_{name}")
        return delay, slew

    def turn_off(self, pin, side, edge, slew, step_factor=1.0):
        """Delay and transition of a disable edge: the driver's turn-off, which no load sets.

        Z is held at half VDD through the drive switch, and the driver's
        current into it is recorded. The delay runs from the input threshold to
        the instant at which that current has fallen to TURN_OFF_SHARE of its
        value before the edge. The transition is the time for it to fall from
        the upper to the lower slew threshold of that value, over the derate.
        Z's own slew after the driver lets go would be set by whatever else
        drives the net, and OpenSTA carries the largest transition of any arc
        into Z onto every path through it. One run serves every load.
        """
        key = (pin, tuple(sorted(side.items())), edge, slew, step_factor)
        if key in self.turn_offs:
            return self.turn_offs[key]
        h = self.header
        vdd = self.vdd
        ramp = full_ramp(slew, h, edge.input_edge)
        start, end = (0.0, vdd) if edge.input_edge == "rise" else (vdd, 0.0)
        lead = THREE_STATE_DELAY
        commands = self._sides(pin, side) + self._source(pin, start, end, lead, ramp)
        commands += self._output_setup(0.0, hold=(vdd / 2, 2.0))
        driven_high = edge.output_edge == "fall"
        where = f"{pin} {edge.input_edge} (three_state_disable), slew {slew * 1e12:.1f} ps"
        step = self.step(FIRST_EDGE, step_factor)
        window = lead + ramp + SETTLE
        for _ in range(WINDOW_TRIES):
            text = "\n".join(commands + [f"tran {num(step)} {num(window)} 0 {num(step)}"])
            values = self.session.transient(
                text + f"\nmeas tran surge_on find i(vdrive_rail) at={num(lead / 2)}"
                "\nlet surge_last = i(vdrive_rail)[length(time)-1]", window, names=("surge_on", "surge_last"),
                keep=True)
            self.runs += 1
            on, last = values["surge_on"], values["surge_last"]
            # the driver pushes current into vdrive_rail when it holds Z high
            if on == 0 or (on > 0) != driven_high:
                self.session.checked("destroy all")
                raise ArcFailed(f"{where}: the driver's current into Z at half VDD is {on:g} A before the edge")
            lower = h[f"slew_lower_threshold_pct_{edge.output_edge}"] / 100
            if abs(last) < lower * abs(on) / 2:
                break
            self.session.checked("destroy all")
            window *= 2
        else:
            raise ArcFailed(f"{where}: the driver has not turned off within {window / 2 * 1e9:.2f} ns")

        sense = "fall" if on > 0 else "rise"
        shares = {"upper": h[f"slew_upper_threshold_pct_{edge.output_edge}"] / 100, "half": TURN_OFF_SHARE,
                  "lower": h[f"slew_lower_threshold_pct_{edge.output_edge}"] / 100}
        threshold = vdd * h[f"input_threshold_pct_{edge.input_edge}"] / 100
        instants = {}
        try:
            instants["input"] = self.session.measure(
                f"meas tran surge_input when v({pin.lower()})={num(threshold)} {edge.input_edge}=1", "surge_input")
            for name, share in shares.items():
                instants[name] = self.session.measure(
                    f"meas tran surge_{name} when i(vdrive_rail)={on * share!r} {sense}=1", f"surge_{name}")
        finally:
            self.session.checked("destroy all")
        result = turn_off_times(instants, lead, h["slew_derate_from_library"], where)
        self.turn_offs[key] = result
        return result

    def drive_charge(self, side):
        """C_Z: charge over swing of a source driving the output through the drive switch."""
        vdd = self.vdd
        commands = self._sides(None, side)
        commands += self._output_setup(0.0)
        settle = capacitance.SETTLE
        ramp = capacitance.RAMP
        start = capacitance.DELAY
        fall = start + ramp + settle
        stop = fall + ramp + settle
        commands += ["alter vdrive_gate dc = 1",
                     "alter @vdrive_gate[pulse] = [ 1 1 0 1e-12 1e-12 1e-12 1 ]",
                     "alter vdrive_rail dc = 0",
                     f"alter @vdrive_rail[pulse] = [ 0 {num(vdd)} {num(start)} {num(ramp)} {num(ramp)} "
                     f"{num(settle)} {num(2 * stop)} ]",
                     f"tran {num(capacitance.STEP)} {num(stop)} 0 {num(capacitance.STEP)}",
                     f"meas tran surge_qrise integ i(vdrive_rail) from=0 to={num(fall)}",
                     f"meas tran surge_qfall integ i(vdrive_rail) from={num(fall)} to={num(stop)}"]
        values = self.session.transient("\n".join(commands), stop, ["surge_qrise", "surge_qfall"])
        return capacitance.from_charges(values["surge_qrise"], values["surge_qfall"], vdd)


def turn_off_times(instants, ramp_start, derate, where):
    """Delay and transition of a turn-off from its instants (s).

    instants holds the input threshold crossing ("input") and the instants at
    which the driver's current falls through the upper slew threshold, half
    and the lower slew threshold of its value before the edge. A slow ramp
    can turn the driver off before the input reaches its threshold, so the
    delay may be negative, but the current must not move before the ramp
    starts.
    """
    missing = [name for name in ("input", "upper", "half", "lower")
               if isinstance(instants.get(name), bool) or not isinstance(instants.get(name), (int, float))
               or not math.isfinite(instants[name])]
    if missing:
        raise ArcFailed(f"{where}: no {', '.join(missing)} crossing in the turn-off")
    if not instants["upper"] > ramp_start:
        raise ArcFailed(f"{where}: the driver's current fell through its upper threshold at "
                        f"{instants['upper'] * 1e12:.2f} ps, before the ramp started at {ramp_start * 1e12:.2f} ps")
    if not instants["upper"] <= instants["half"] <= instants["lower"] or not instants["lower"] > instants["upper"]:
        raise ArcFailed(f"{where}: turn-off crossings out of order, " + ", ".join(
            f"{name} {instants[name] * 1e12:.2f} ps" for name in ("upper", "half", "lower")))
    return instants["half"] - instants["input"], (instants["lower"] - instants["upper"]) / derate


def nearest(memory, slew, load):
    """The measured point closest in ln of both indices, preferring one at or below both."""
    if not memory:
        return None
    below = [key for key in memory if key[0] <= slew and key[1] <= load]

    def distance(key):
        return abs(math.log(slew / key[0])) + abs(math.log(load / key[1]))

    key = min(below or memory, key=distance)
    return key, memory[key]


def along_load(row, load):
    """(ramp, delay, edge) of one slew row at a load, linear between its points and beyond its last two."""
    loads = sorted(row)
    if load <= loads[0]:
        return row[loads[0]]
    upper = next((k for k in range(1, len(loads)) if loads[k] >= load), len(loads) - 1)
    low, high = loads[upper - 1], loads[upper]
    weight = (load - low) / (high - low)
    ramp = row[low][0]
    delay, edge = (row[low][q] + weight * (row[high][q] - row[low][q]) for q in (1, 2))
    if load > high:
        # past the row, never below its last point
        delay, edge = max(delay, row[high][1]), max(edge, row[high][2])
    return ramp, delay, edge


def expected(memory, slew, load):
    """Guessed (ramp, delay, edge, delay plus edge) of a point from the points measured before.

    The slew rows next to the point, each with two points or more, are read
    along the load. The faster edge sets the step and the slower delay plus
    edge the window. Without such a row the nearest point stands in.
    """
    rows = {}
    for (s, l), values in memory.items():
        rows.setdefault(s, {})[l] = values
    rows = {s: row for s, row in rows.items() if len(row) >= 2}
    below = [s for s in rows if s <= slew]
    above = [s for s in rows if s >= slew]
    picked = ([max(below)] if below else []) + ([min(above)] if above else [])
    if not picked:
        found = nearest(memory, slew, load)
        if found is None:
            return None
        ramp, delay, edge = found[1]
        return ramp, delay, edge, max(delay, 0.0) + edge
    guesses = [along_load(rows[s], load) for s in picked]
    edge = min(guess[2] for guess in guesses)
    longest = max(max(guess[1], 0.0) + guess[2] for guess in guesses)
    return guesses[0][0], max(guess[1] for guess in guesses), edge, longest


def disabled_sides(three_state, inputs):
    """Every input vector that turns a three-state driver off, in counting order."""
    sides = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        side = dict(zip(inputs, levels))
        if logic.evaluate(three_state, side):
            sides.append(side)
    if not sides:
        raise kit.KitError(f"no input vector disables {three_state.text!r}")
    return sides


def output_capacitance(bench, sides):
    """C_Z: charge over swing with the driver off, the mean over every vector that turns it off.

    It depends on the data input behind the driver (hd ebufn_2: 2.55 fF at A = 0,
    3.08 fF at A = 1), and a Liberty pin has one capacitance.
    """
    charges = [bench.drive_charge(side) for side in sides]
    result = {key: sum(charge[key] for charge in charges) / len(charges)
              for key in ("rise_capacitance", "fall_capacitance", "capacitance")}
    result["vectors"] = len(charges)
    return result


# Jobs

def grid_key(edge):
    return "/".join(edge.key)


def capacitance_job(study, folder, form, cell, facts, header):
    """Input pin capacitances and, for a three-state output, C_Z with the driver off."""
    from surge import run

    context = study.deck_context(form, cell)
    library = kit.form_info(form).library
    levels = run.pin_levels(library, cell, context["inputs"])
    off = None
    if facts.three_state:
        off = disabled_sides(logic.parse_function(facts.three_state), list(facts.inputs))

    def work(folder):
        pins = capacitance.measure(folder, context, context["vdd"], levels)
        output = None
        if off is not None:
            with TimingBench(folder, context, header, log_name="drive_charge.log") as bench:
                output = output_capacitance(bench, off)
        return {"pins": pins, "output": output}

    job = {"levels": levels, "off": off, "bench": "lib"}
    return study.cached(folder, "lib_capacitance", context, job, work)


def arc_job(study, folder, form, cell, job, starts, output_capacitance, header):
    """Every table of one pin and sense, in one ngspice process.

    starts maps each grid key of the job to the (slews, loads) to begin from.
    loads are total net capacitances, so the capacitor placed is load -
    output_capacitance. At every point each side vector of the key is
    simulated and the slowest is kept, and refinement runs on that table.
    """
    context = study.deck_context(form, cell)
    offset = output_capacitance or 0.0

    def work(folder):
        edges = []
        try:
            with TimingBench(folder, context, header,
                             log_name=f"timing_{form}_{cell}_{job.label}.log") as bench:
                for key in job.keys:
                    slews, loads = starts[key]
                    entries = job.entries_of(key)
                    count = [0]

                    def simulate(slew, load, entries=entries, count=count):
                        external = load - offset
                        if external <= 0:
                            raise ArcFailed(f"load {load * 1e15:.3f} fF is below the output's own "
                                            f"{offset * 1e15:.3f} fF")
                        values = [bench.point(job.pin, dict(side), edge, slew, external) for side, edge in entries]
                        count[0] += len(values)
                        return values[slowest_of(values)]

                    runs = bench.runs
                    refined = refine(simulate, slews, loads)
                    edges.append(edge_record(key, entries, refined, count[0], bench.runs - runs))
                    if refined.status != "ok":
                        return {"edges": edges, "failed": f"{key}: {refined.reason}"}
        except (ArcFailed, SpiceError) as error:
            return {"edges": edges, "failed": str(error)}
        return {"edges": edges}

    record = {"pin": job.pin, "sense": job.sense, "entries": [[list(side), grid_key(edge), edge.input_edge]
                                                              for side, edge in job.entries],
              "starts": starts, "output_capacitance": offset,
              "header": {key: header[key] for key in THRESHOLDS},
              "limits": [REFINE_ROUNDS, ADDED_PER_AXIS, REFINE_SHARE, PROBE_SLEW, PROBE_LOAD, NEAR_SHARE, STEP_SHARE,
                         SHORTEST_STEP, LONGEST_STEP, STEP_SLACK, STEP_TRIES, RAMP_PIECES, WINDOW_MARGIN,
                         WINDOW_PAD, WINDOW_TRIES, TURN_OFF_SHARE]}
    return study.cached(folder, "arc", context, record, work)


def edge_record(key, entries, refined, simulations, runs):
    return {
        "key": key,
        "input_edge": entries[0][1].input_edge,
        "vectors": len(entries),
        "slews": refined.slews,
        "loads": refined.loads,
        "points": [[s, l, *values] for (s, l), values in refined.points.items()],
        "simulations": simulations,
        "runs": runs,
        "added_slews": refined.added_slews,
        "added_loads": refined.added_loads,
        "worst": refined.worst,
        "status": refined.status,
        "reason": refined.reason,
    }


def run_arcs(study, cells, header_of, capacitances, out_line):
    """One arc job per (form, cell, pin, sense).

    cells maps (form, cell) to CellFacts. Returns per (form, cell) either
    {"arcs": [...], ...} or {"failed": reason}, with the point counts.
    """
    starts, jobs = {}, {}
    for (form, cell), facts in cells.items():
        info = kit.form_info(form)
        for job in facts.jobs:
            grids = {}
            for key in job.keys:
                _, edge = job.entries_of(key)[0]
                grids[key] = shipped_grid(info.liberty, facts.name, facts.output, job.pin,
                                          edge.timing_type, edge.sense, edge.output_edge, edge.grid_tables)
            starts[(form, cell, job.label)] = grids
            jobs[(form, cell, job.label)] = job

    # jobs with the most side vectors first, so the long ones do not finish last
    pending = sorted(jobs, key=lambda slot: -len(jobs[slot].entries))
    count = [0]

    def done(slot, result):
        count[0] += 1
        out_line(f"[{count[0]}/{len(pending)}] {describe_arc(slot, result)}")

    outcomes = study.pool.map(
        lambda folder, slot: arc_job(study, folder, slot[0], slot[1], jobs[slot], starts[slot],
                                     output_farads(capacitances[(slot[0], slot[1])]), header_of(slot[0])),
        pending, done=done)
    results, simulated = {}, {}
    for slot, outcome in zip(pending, outcomes):
        if isinstance(outcome, Exception):
            outcome = {"failed": f"{type(outcome).__name__}: {outcome}", "edges": []}
        results[slot] = outcome
        tally = simulated.setdefault(slot[:2], {"simulated": 0, "cached": 0, "positions": 0, "runs": 0, "jobs": 0})
        edges = outcome.get("edges", [])
        tally["cached" if outcome.get("cached") else "simulated"] += sum(edge["simulations"] for edge in edges)
        tally["positions"] += sum(len(edge["points"]) for edge in edges)
        tally["runs"] += sum(edge["runs"] for edge in edges)
        tally["jobs"] += 1
    return assemble(cells, jobs, results, simulated, starts)


def output_farads(result):
    output = result["output"]
    return None if output is None else output["capacitance"]


TYPE_ORDER = ("combinational", "three_state_enable", "three_state_disable")


def assemble(cells, jobs, results, simulated, shipped):
    """Arcs of every cell from its job results; a cell with any failed job gets its reasons instead."""
    cell_results = {}
    for (form, cell), facts in cells.items():
        slots = [(form, cell, job.label) for job in facts.jobs]
        reasons = [f"{slot[2]}: {results[slot]['failed']}" for slot in slots if results[slot].get("failed")]
        tally = simulated.get((form, cell), {"simulated": 0, "cached": 0, "positions": 0, "runs": 0, "jobs": 0})
        if reasons:
            cell_results[(form, cell)] = {"failed": "; ".join(reasons), **tally}
            continue

        arcs, added, entries, shipped_entries = {}, [], 0, 0
        for slot in slots:
            pin = jobs[slot].pin
            for edge in results[slot]["edges"]:
                timing_type, sense, output_edge = edge["key"].split("/")
                values = {(row[0], row[1]): row[2:] for row in edge["points"]}
                slews, loads = edge["slews"], edge["loads"]
                tables = arcs.setdefault((pin, timing_type, sense), {})
                tables[f"cell_{output_edge}"] = {
                    "index_1": slews, "index_2": loads,
                    "values": [[values[(s, l)][0] for l in loads] for s in slews]}
                if values[(slews[0], loads[0])][1] is not None:
                    tables[f"{output_edge}_transition"] = {
                        "index_1": slews, "index_2": loads,
                        "values": [[values[(s, l)][1] for l in loads] for s in slews]}
                entries += len(slews) * len(loads)
                start_slews, start_loads = shipped[slot][edge["key"]]
                shipped_entries += len(start_slews) * len(start_loads)
                added.append({"pin": pin, "table": edge["key"],
                              "slews": [value for value in slews if value not in start_slews],
                              "loads": [value for value in loads if value not in start_loads]})

        ordered = sorted(arcs.items(), key=lambda item: (
            list(facts.inputs).index(item[0][0]), TYPE_ORDER.index(item[0][1]), item[0][2]))
        cell_results[(form, cell)] = {
            "arcs": [{"pin": facts.output, "related_pin": pin, "timing_sense": sense, "timing_type": timing_type,
                      "tables": dict(sorted(tables.items()))}
                     for (pin, timing_type, sense), tables in ordered],
            "added": added,
            "entries": entries,
            "added_entries": entries - shipped_entries,
            **tally,
        }
    return cell_results


def describe_arc(slot, result):
    form, cell, label = slot
    head = f"{form} {cell} {label}"
    if isinstance(result, Exception):
        return f"{head}: failed: {type(result).__name__}: {result}"
    edges = result.get("edges", [])
    simulations = sum(edge["simulations"] for edge in edges)
    added = ", ".join(f"{edge['key']} +{len(edge['added_slews'])}s/+{len(edge['added_loads'])}l"
                      for edge in edges)
    worst = max((edge["worst"] for edge in edges), default=0.0) * REFINE_SHARE
    mark = " (cached)" if result.get("cached") else ""
    if result.get("failed"):
        return f"{head}: failed: {result['failed']}{mark}"
    return f"{head}: {simulations} points, added {added}, worst probe {worst:.2f} of the bar{mark}"


# Library

def cell_record(facts, pins, output_capacitance, arcs):
    entries = []
    for name in facts.inputs:
        data = pins[name]
        entries.append({"name": name, "direction": "input", "capacitance": data["capacitance"],
                        "rise_capacitance": data["rise_capacitance"], "fall_capacitance": data["fall_capacitance"]})
    entries.append({"name": facts.output, "direction": "output", "function": facts.function,
                    "three_state": facts.three_state,
                    "capacitance": None if output_capacitance is None else output_capacitance["capacitance"]})
    return {"name": facts.name, "pins": entries, "arcs": arcs}


def three_state_name(name):
    """The library that adds the left-out three-state cells to the main one."""
    return f"{name}_three_state"


def library_record(form, header, sources, cells, left_out, name=None):
    library = kit.form_info(form).library
    return {
        "name": name or library_name(library),
        "kit_library": library,
        "form": form,
        "corner": CORNER,
        "generator": GENERATOR,
        "sources": sources,
        "header": header,
        "turn_off_share": TURN_OFF_SHARE,
        "cells": cells,
        "left_out": left_out,
    }


def lib(forms, cells, build="build", workers=None, out=None, progress=None):
    """Measure and write one library record and its Liberty per form; returns the exit status.

    SIGINT ends it with run.Interrupted, whose text counts the arcs kept.
    """
    from surge import run

    tally = {"arcs": None, "kept": {}}
    try:
        return measure_lib(forms, cells, build, workers, out, progress, tally)
    except KeyboardInterrupt:
        kept = tally["kept"].get("arc", 0)
        line = run.interrupted_line("surge lib", kept, tally["arcs"], "timing arcs", Path(build) / "cache")
        raise run.Interrupted(line) from None


def measure_lib(forms, cells, build, workers, out, progress, tally):
    import json
    import os
    import sys
    import time

    from surge import run
    from surge.files import write_atomic

    out = out or sys.stdout
    progress = progress or sys.stderr
    workers = workers or len(os.sched_getaffinity(0)) or 1
    start, clock = os.times(), time.monotonic()
    study = run.Study(build, workers)
    tally["kept"] = study.kept
    status = 0

    def line(text):
        print(text, file=progress, flush=True)

    headers = {form: library_header(kit.form_info(form).library) for form in forms}
    facts = {(form, cell): cell_facts(kit.form_info(form).library, cell) for form in forms for cell in cells}

    # pin capacitance and C_Z
    cap_slots = list(facts)
    cap_results = study.pool.map(
        lambda folder, slot: capacitance_job(study, folder, *slot, facts[slot], headers[slot[0]]), cap_slots,
        done=run.counter(progress, len(cap_slots), describe_capacitance))
    capacitances, failed = {}, {}
    for slot, result in zip(cap_slots, cap_results):
        if isinstance(result, Exception):
            failed[slot] = f"capacitance: {type(result).__name__}: {result}"
        else:
            capacitances[slot] = result

    # arcs
    measured = {slot: value for slot, value in facts.items() if slot in capacitances}
    tally["arcs"] = sum(len(value.jobs) for value in measured.values())
    arc_results = run_arcs(study, measured, lambda form: headers[form], capacitances, line)
    points = cached = 0
    for slot, result in arc_results.items():
        points += result["simulated"]
        cached += result["cached"]
        if result.get("failed"):
            failed[slot] = result["failed"]

    # records and libraries
    folder = Path(build) / "lib" / CORNER
    folder.mkdir(parents=True, exist_ok=True)
    for form in forms:
        library = kit.form_info(form).library
        root = kit.pdk_root()
        netlist = kit.form_info(form).netlist
        sources = {"netlist": "$PDK_ROOT/" + str(netlist.relative_to(root)),
                   "netlist_sha256": study.netlist_shas[form], "models": study.model_shas}
        records, every, left_out = [], [], []
        for cell in cells:
            slot = (form, cell)
            if slot in failed:
                left_out.append({"name": facts[slot].name, "reason": failed[slot]})
                print(f"failed: {form} {cell}: {failed[slot]}", file=out)
                status = 1
                continue
            result = arc_results[slot]
            record = cell_record(facts[slot], capacitances[slot]["pins"], capacitances[slot]["output"],
                                 result["arcs"])
            every.append(record)
            if cell not in LEFT_OUT:
                records.append(record)
            added_slews = sum(len(entry["slews"]) for entry in result["added"])
            added_loads = sum(len(entry["loads"]) for entry in result["added"])
            print(f"{form} {cell}: {result['simulated']} points simulated ({result['cached']} cached) at "
                  f"{result['positions']} table points in {result['runs']} transients, {result['entries']} "
                  f"table entries ({result['added_entries']} added: {added_slews} slews and {added_loads} loads "
                  f"over {len(result['added'])} tables)", file=out)

        name = library_name(library)
        three_state = len(every) > len(records)
        for target, cells_of, kind, file_name in ((folder, records, "main", name),
                                                  (folder / "three_state", every, "three-state", three_state_name(name))):
            liberty = target / f"{file_name}.lib"
            path = target / f"{file_name}.json"
            # A library without cells is not written (OpenSTA and the writer refuse it), and the
            # file of an earlier run goes, so the folder holds this run's libraries only
            if (kind == "three-state" and not three_state) or not cells_of:
                if kind == "main":
                    print(f"{form}: no cell for the main library, so it is not written", file=out)
                for stale in (liberty, path):
                    if stale.exists():
                        stale.unlink()
                        print(f"removed the {kind} file of an earlier run, {stale}", file=out)
                continue
            target.mkdir(parents=True, exist_ok=True)
            record = library_record(form, headers[form], sources, cells_of, left_out, file_name)
            write_atomic(path, json.dumps(record, indent=1) + "\n")
            print(f"{form}: {len(cells_of)} of {len(cells)} cells in the {kind} record, {path}", file=out)
            liberty_write.write(liberty, record)
            print(f"{form}: {liberty}", file=out)
        for cell in cells:
            if cell in LEFT_OUT and (form, cell) not in failed:
                print(f"left out: {form} {cell}, in {folder / 'three_state' / (three_state_name(name) + '.lib')} "
                      f"only: {LEFT_OUT[cell]}", file=out)

    wall = time.monotonic() - clock
    wall, cpu, ratio = run.run_time(start, os.times(), wall)
    print(f"time: wall {wall:.1f} s, cpu {cpu:.1f} s, cpu/wall {ratio:.2f} on {workers} workers, "
          f"{points} points ({cached} cached)", file=out)
    return status


def describe_capacitance(slot, result):
    form, cell = slot
    if isinstance(result, Exception):
        return f"capacitance {form} {cell}: failed: {type(result).__name__}: {result}"
    pins = ", ".join(f"{pin} {data['capacitance'] * 1e15:.3f} fF" for pin, data in result["pins"].items())
    if result.get("output"):
        pins += f", output {result['output']['capacitance'] * 1e15:.3f} fF (driver off)"
    mark = " (cached)" if result.get("cached") else ""
    return f"capacitance {form} {cell}: {pins}{mark}"


# ebufn_2 trial point

class _Models:
    def __init__(self):
        self.models = kit.model_section(CORNER)


def bench_context(form, cell):
    """The deck context of Study.deck_context, without a build folder or cache."""
    from surge import run

    return run.Study.deck_context(_Models(), form, cell)


def ebufn_point(folder, form, slew, total_capacitance, header=None):
    """C_Z and both A to Z edges of ebufn_2 at one slew and total net capacitance (SI units)."""
    facts = cell_facts(kit.form_info(form).library, "ebufn_2")
    header = header or library_header(kit.form_info(form).library)
    context = bench_context(form, "ebufn_2")
    job = next(job for job in facts.jobs if job.pin == "A")
    with TimingBench(folder, context, header, log_name="ebufn_point.log") as bench:
        off = disabled_sides(logic.parse_function(facts.three_state), list(facts.inputs))
        c_z = output_capacitance(bench, off)["capacitance"]
        external = total_capacitance - c_z
        if external <= 0:
            raise ArcFailed(f"total {total_capacitance * 1e15:.3f} fF is below C_Z {c_z * 1e15:.3f} fF")
        result = {"c_z": c_z}
        for side, edge in job.entries:
            delay, transition = bench.point(job.pin, dict(side), edge, slew, external)
            result[f"cell_{edge.output_edge}"] = delay
            result[f"{edge.output_edge}_transition"] = transition
    return result
