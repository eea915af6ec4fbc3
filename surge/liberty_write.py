"""Timing Liberty from a library record, with cell areas from the kit's LEF."""

from __future__ import annotations

import functools
import math
import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from surge import __version__
from surge.files import write_atomic
from surge.kit import KitError, lef_path


class RecordError(Exception):
    """A library record with a missing field or a garbled value."""


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
NOMINAL = ("nom_process", "nom_voltage", "nom_temperature")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
HEADER_NUMBERS = NOMINAL + THRESHOLDS

# supply pins as the kits write them: (name, pg_type, extra attributes)
PG_PINS = (
    ("VPWR", "primary_power", (("related_bias_pin", "VPB"),)),
    ("VGND", "primary_ground", (("related_bias_pin", "VNB"),)),
    ("VPB", "nwell", (("physical_connection", "device_layer"),)),
    ("VNB", "pwell", (("physical_connection", "device_layer"),)),
)

SECONDS_TO_NS = 1e9
FARADS_TO_PF = 1e12

# Every number is written with 10 decimals, so a time in ns keeps 1e-4 fs and
# a capacitance in pF keeps 1e-4 aF, far below the 0.1 fs and 1e-6 pF needed.
DECIMALS = 10

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
_SHA256 = re.compile(r"[0-9a-f]{64}\Z")


# Numbers

def number(value: float) -> str:
    text = f"{value:.{DECIMALS}f}"
    if float(text) == 0.0:
        text = text.lstrip("-")
    return text


# LEF areas

@functools.lru_cache(maxsize=None)
def _lef_sizes(path: Path) -> dict[str, list[list[str]]]:
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from None

    sizes: dict[str, list[list[str]]] = {}
    macro = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) == 2:
            if words[1] in sizes:
                raise KitError(f"{path}: MACRO {words[1]} appears twice")
            macro = words[1]
            sizes[macro] = []
        elif macro is not None and words[0] == "END" and words[1:] == [macro]:
            macro = None
        elif macro is not None and words[0] == "SIZE":
            sizes[macro].append(words[1:])
    return sizes


def cell_area(lef: Path, cell: str) -> Decimal:
    """Area of one MACRO in um^2, from SIZE W BY H, exact in the LEF's decimals."""
    sizes = _lef_sizes(Path(lef))
    if cell not in sizes:
        raise KitError(f"{cell} is not a MACRO in {lef}")
    if len(sizes[cell]) != 1:
        raise KitError(f"{lef}: MACRO {cell} has {len(sizes[cell])} SIZE statements, expected one")

    words = sizes[cell][0]
    if len(words) != 4 or words[1] != "BY" or words[3] != ";":
        raise KitError(f"{lef}: MACRO {cell} has a garbled SIZE: {' '.join(words)!r}")
    try:
        width, height = Decimal(words[0]), Decimal(words[2])
    except InvalidOperation:
        raise KitError(f"{lef}: MACRO {cell} has a garbled SIZE: {' '.join(words)!r}") from None
    if not (width.is_finite() and height.is_finite() and width > 0 and height > 0):
        raise KitError(f"{lef}: MACRO {cell} has a garbled SIZE: {' '.join(words)!r}")
    return width * height


# Record checks

def _field(mapping, key, where):
    if not isinstance(mapping, dict):
        raise RecordError(f"{where} is not a mapping")
    if key not in mapping:
        raise RecordError(f"{where} has no {key!r}")
    return mapping[key]


def _plain_text(value, what, pattern=None):
    if not isinstance(value, str) or not value:
        raise RecordError(f"{what} is not a text: {value!r}")
    if pattern is not None and not pattern.match(value):
        raise RecordError(f"{what} is not a valid name: {value!r}")
    if '"' in value or "*/" in value or "\\" in value or "\n" in value:
        raise RecordError(f"{what} holds a quote, backslash, newline or comment end: {value!r}")
    return value


def _text(mapping, key, where, pattern=None):
    return _plain_text(_field(mapping, key, where), f"{where} {key}", pattern)


def _real(value, what, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise RecordError(f"{what} is not finite: {value!r}")
    if positive and value <= 0:
        raise RecordError(f"{what} is not positive: {value!r}")
    return float(value)


def _number_field(mapping, key, where, positive=False):
    return _real(_field(mapping, key, where), f"{where} {key}", positive)


def _check_header(header):
    where = "header"
    for key in HEADER_NUMBERS:
        _number_field(header, key, where)
    _number_field(header, "slew_derate_from_library", where, positive=True)
    for edge in ("rise", "fall"):
        for kind in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold"):
            value = header[f"{kind}_pct_{edge}"]
            if not 0 < value < 100:
                raise RecordError(f"{where} {kind}_pct_{edge} is outside 0 to 100: {value!r}")
        if header[f"slew_lower_threshold_pct_{edge}"] >= header[f"slew_upper_threshold_pct_{edge}"]:
            raise RecordError(f"{where}: the {edge} slew thresholds are not lower below upper")

    conditions = _field(header, "operating_conditions", where)
    _text(conditions, "name", "operating_conditions", _NAME)
    for key in ("process", "voltage", "temperature"):
        _number_field(conditions, key, "operating_conditions")
    _text(conditions, "tree_type", "operating_conditions", _NAME)

    voltages = _field(header, "voltage_map", where)
    if not isinstance(voltages, dict):
        raise RecordError("voltage_map is not a mapping")
    for name, value in voltages.items():
        if not isinstance(name, str) or not _NAME.match(name):
            raise RecordError(f"voltage_map name is not valid: {name!r}")
        _real(value, f"voltage_map {name}")
    for name, _, _ in PG_PINS:
        if name not in voltages:
            raise RecordError(f"voltage_map has no {name}")


def _check_index(index, what, length_of):
    if not isinstance(index, list) or not index:
        raise RecordError(f"{what} is not a non-empty list")
    values = [_real(value, f"{what}[{position}]", positive=True) for position, value in enumerate(index)]
    texts = [number(value * length_of) for value in values]
    for position in range(1, len(values)):
        if float(texts[position]) <= float(texts[position - 1]):
            raise RecordError(f"{what} is not strictly ascending at {position} "
                              f"({texts[position - 1]}, {texts[position]} in library units)")


def _check_table(table, what, transition):
    index_1 = _field(table, "index_1", what)
    index_2 = _field(table, "index_2", what)
    _check_index(index_1, f"{what} index_1", SECONDS_TO_NS)
    _check_index(index_2, f"{what} index_2", FARADS_TO_PF)

    values = _field(table, "values", what)
    if not isinstance(values, list) or len(values) != len(index_1):
        rows = len(values) if isinstance(values, list) else values
        raise RecordError(f"{what} values has {rows!r} rows, index_1 has {len(index_1)}")
    for row_number, row in enumerate(values):
        if not isinstance(row, list) or len(row) != len(index_2):
            columns = len(row) if isinstance(row, list) else row
            raise RecordError(f"{what} values row {row_number} has {columns!r} entries, "
                              f"index_2 has {len(index_2)}")
        for column, value in enumerate(row):
            _real(value, f"{what} values[{row_number}][{column}]", positive=transition)


def _check_pin(pin, where):
    name = _text(pin, "name", where, _NAME)
    where = f"{where} pin {name}"
    direction = _text(pin, "direction", where)
    if direction == "input":
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            _number_field(pin, key, where, positive=True)
    elif direction == "output":
        _text(pin, "function", where)
        three_state = _field(pin, "three_state", where)
        capacitance = _field(pin, "capacitance", where)
        if three_state is not None:
            _text(pin, "three_state", where)
            _number_field(pin, "capacitance", where, positive=True)
        elif capacitance is not None:
            raise RecordError(f"{where} is not three-state but carries a capacitance "
                              f"({capacitance!r}), which OpenSTA would add to the load")
    else:
        raise RecordError(f"{where} direction is neither input nor output: {direction!r}")
    return name, direction, pin


def _check_arc(arc, where, pins):
    output = _text(arc, "pin", where)
    related = _text(arc, "related_pin", where)
    where = f"{where} arc {related} to {output}"
    if pins.get(output, {}).get("direction") != "output":
        raise RecordError(f"{where}: {output} is not an output pin of the cell")
    if pins.get(related, {}).get("direction") != "input":
        raise RecordError(f"{where}: {related} is not an input pin of the cell")

    sense = _text(arc, "timing_sense", where)
    if sense not in TIMING_SENSES:
        raise RecordError(f"{where} timing_sense is not one of {', '.join(TIMING_SENSES)}: {sense!r}")
    kind = _text(arc, "timing_type", where)
    if kind not in TIMING_TYPES:
        raise RecordError(f"{where} timing_type is not one of {', '.join(TIMING_TYPES)}: {kind!r}")
    if kind != "combinational" and pins[output]["three_state"] is None:
        raise RecordError(f"{where} is {kind} but {output} has no three_state")

    tables = _field(arc, "tables", where)
    if not isinstance(tables, dict):
        raise RecordError(f"{where} tables is not a mapping")
    unknown = [name for name in tables if name not in TABLES]
    if unknown:
        raise RecordError(f"{where} has unknown tables: {', '.join(map(str, unknown))}")
    needed = ("cell_rise", "cell_fall") if kind == "three_state_disable" else TABLES
    missing = [name for name in needed if name not in tables]
    if missing:
        raise RecordError(f"{where} ({kind}) has no {', '.join(missing)}")
    for name, table in tables.items():
        _check_table(table, f"{where} {name}", transition=name.endswith("transition"))
    return (output, related, kind, sense)


def _check_cell(cell):
    name = _text(cell, "name", "cell", _NAME)
    where = f"cell {name}"
    pin_list = _field(cell, "pins", where)
    if not isinstance(pin_list, list) or not pin_list:
        raise RecordError(f"{where} has no pins")
    pins = {}
    for pin in pin_list:
        pin_name, _, record = _check_pin(pin, where)
        if pin_name in pins:
            raise RecordError(f"{where} names pin {pin_name} twice")
        pins[pin_name] = record
    if not any(pin["direction"] == "output" for pin in pins.values()):
        raise RecordError(f"{where} has no output pin")

    arcs = _field(cell, "arcs", where)
    if not isinstance(arcs, list) or not arcs:
        raise RecordError(f"{where} has no arcs")
    seen = set()
    for arc in arcs:
        key = _check_arc(arc, where, pins)
        if key in seen:
            raise RecordError(f"{where} has two {key[2]} {key[3]} arcs from {key[1]} to {key[0]}")
        seen.add(key)
    return name


def check(library) -> None:
    """Raise RecordError on any missing field or garbled value of a library record."""
    _text(library, "name", "library", _NAME)
    for key in ("kit_library", "form", "corner", "generator"):
        _text(library, key, "library")

    sources = _field(library, "sources", "library")
    _text(sources, "netlist", "sources")
    if not _SHA256.match(str(_field(sources, "netlist_sha256", "sources"))):
        raise RecordError(f"sources netlist_sha256 is not a SHA-256: {sources['netlist_sha256']!r}")
    models = _field(sources, "models", "sources")
    if not isinstance(models, dict) or not models:
        raise RecordError("sources models is empty or not a mapping")
    for path, digest in models.items():
        _plain_text(path, "sources models path")
        if not isinstance(digest, str) or not _SHA256.match(digest):
            raise RecordError(f"sources models {path} has no SHA-256: {digest!r}")

    _check_header(_field(library, "header", "library"))
    if "disable_resistor_ohm" in library:
        raise RecordError("library holds disable_resistor_ohm, so its disable delays were measured with a "
                          "resistor on Z and not as the driver's turn-off")
    share = _number_field(library, "turn_off_share", "library")
    if not 0 < share < 1:
        raise RecordError(f"library turn_off_share is outside 0 to 1: {share!r}")

    cells = _field(library, "cells", "library")
    if not isinstance(cells, list) or not cells:
        raise RecordError("library has no cells")
    names = set()
    for cell in cells:
        name = _check_cell(cell)
        if name in names:
            raise RecordError(f"library names cell {name} twice")
        names.add(name)


# Writing

def _template(table) -> str:
    return f"table_{len(table['index_1'])}x{len(table['index_2'])}"


def _quoted_list(values, scale) -> str:
    return ", ".join(number(value * scale) for value in values)


def _comment(library) -> list[str]:
    sources = library["sources"]
    share = format(100 * float(library["turn_off_share"]), ".10g")
    lines = [
        "/*",
        f" * Generated by {library['generator']}, surge {__version__}. Do not edit.",
        f" * Kit library {library['kit_library']}, netlist form {library['form']}, corner {library['corner']}.",
        f" * Netlist: {sources['netlist']}",
        f" *   SHA-256 {sources['netlist_sha256']}",
        " * Models:",
    ]
    for path in sorted(sources["models"]):
        lines.append(f" *   {path}")
        lines.append(f" *   SHA-256 {sources['models'][path]}")
    lines += [
        " * three_state_disable arcs are the driver's turn-off. The output is held at half VDD by an",
        " * ideal source, and the driver's current into it is recorded. Each delay runs from the",
        " * enable pin's input threshold to the instant at which that current has fallen to",
        f" * {share} % of its value before the edge. It is negative where a slow ramp turns the driver",
        " * off before the input threshold. Its rise_transition (output was low) and fall_transition",
        " * (output was high) are the time for the current to fall from the upper to the lower slew",
        " * threshold of that value, divided by slew_derate_from_library. Neither depends on the load.",
        " */",
    ]
    return lines


def _library_head(library, templates) -> list[str]:
    header = library["header"]
    conditions = header["operating_conditions"]
    lines = [
        f'library ("{library["name"]}") {{',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
        *(f"    {key} : {number(header[key])};" for key in NOMINAL),
        f'    operating_conditions ("{conditions["name"]}") {{',
        f'        process : {number(conditions["process"])};',
        f'        voltage : {number(conditions["voltage"])};',
        f'        temperature : {number(conditions["temperature"])};',
        f'        tree_type : "{conditions["tree_type"]}";',
        "    }",
        f'    default_operating_conditions : "{conditions["name"]}";',
    ]
    for key in THRESHOLDS:
        lines.append(f"    {key} : {number(header[key])};")
    for name, value in header["voltage_map"].items():
        lines.append(f'    voltage_map ("{name}", {number(value)});')
    # ABC's Liberty reader crashes on a template without indices, so each
    # template gets placeholder indices 1 to N, as the kits write them
    for rows, columns in sorted(templates):
        lines += [
            f'    lu_table_template ("table_{rows}x{columns}") {{',
            '        variable_1 : "input_net_transition";',
            '        variable_2 : "total_output_net_capacitance";',
            f'        index_1 ("{", ".join(str(k) for k in range(1, rows + 1))}");',
            f'        index_2 ("{", ".join(str(k) for k in range(1, columns + 1))}");',
            "    }",
        ]
    return lines


def _table_lines(name, table, indent) -> list[str]:
    pad = " " * indent
    rows = [f'{pad}        "{_quoted_list(row, SECONDS_TO_NS)}"' for row in table["values"]]
    return [
        f'{pad}{name} ("{_template(table)}") {{',
        f'{pad}    index_1 ("{_quoted_list(table["index_1"], SECONDS_TO_NS)}");',
        f'{pad}    index_2 ("{_quoted_list(table["index_2"], FARADS_TO_PF)}");',
        f"{pad}    values ( \\",
        ", \\\n".join(rows) + ");",
        f"{pad}}}",
    ]


def _cell_lines(cell, area) -> list[str]:
    lines = [
        f'    cell ("{cell["name"]}") {{',
        f"        area : {area:.{DECIMALS}f};",
    ]
    for name, kind, extra in PG_PINS:
        lines.append(f'        pg_pin ("{name}") {{')
        lines.append(f'            voltage_name : "{name}";')
        lines.append(f'            pg_type : "{kind}";')
        for key, value in extra:
            lines.append(f'            {key} : "{value}";')
        lines.append("        }")

    for pin in cell["pins"]:
        lines.append(f'        pin ("{pin["name"]}") {{')
        lines.append(f'            direction : "{pin["direction"]}";')
        if pin["direction"] == "input":
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                lines.append(f"            {key} : {number(pin[key] * FARADS_TO_PF)};")
        else:
            lines.append(f'            function : "{pin["function"]}";')
            if pin["three_state"] is not None:
                lines.append(f'            three_state : "{pin["three_state"]}";')
                lines.append(f"            capacitance : {number(pin['capacitance'] * FARADS_TO_PF)};")
        lines.append('            related_power_pin : "VPWR";')
        lines.append('            related_ground_pin : "VGND";')

        for arc in cell["arcs"]:
            if arc["pin"] != pin["name"]:
                continue
            lines += [
                "            timing () {",
                f'                related_pin : "{arc["related_pin"]}";',
                f'                timing_sense : "{arc["timing_sense"]}";',
                f'                timing_type : "{arc["timing_type"]}";',
            ]
            for name in TABLES:
                if name in arc["tables"]:
                    lines += _table_lines(name, arc["tables"][name], 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def text(library, lef: Path | None = None) -> str:
    """Liberty text of one library record; LEF defaults to the kit's own."""
    check(library)
    lef = lef_path(library["kit_library"]) if lef is None else Path(lef)
    areas = [cell_area(lef, cell["name"]) for cell in library["cells"]]

    templates = set()
    for cell in library["cells"]:
        for arc in cell["arcs"]:
            for table in arc["tables"].values():
                templates.add((len(table["index_1"]), len(table["index_2"])))

    lines = _comment(library) + _library_head(library, templates)
    for cell, area in zip(library["cells"], areas):
        lines += _cell_lines(cell, area)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path, library, lef: Path | None = None) -> Path:
    return write_atomic(path, text(library, lef))
