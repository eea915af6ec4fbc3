"""Reading the kits' shipped Liberty, one cell group at a time."""

from __future__ import annotations

import functools
import gzip
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from surge.kit import LIBRARIES, KitError, cell_name, corner_values, has_netlist_cell, library_info, liberty_path

_CELL_START = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)[ \t]*\{', re.MULTILINE)
_BRACE_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)


def _parse(text: str, what: str):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"cannot parse {what}: {error}") from None


class LibertySource:
    """One Liberty file, indexed by cell group.

    The shipped files run to tens of megabytes, so we never parse a whole
    file. Each parse sees the library header and the groups it needs.
    """

    def __init__(self, path: Path):
        self.path = Path(path)
        try:
            if self.path.suffix == ".gz":
                with gzip.open(self.path, "rt") as stream:
                    self.text = stream.read()
            else:
                self.text = self.path.read_text()
        except (OSError, EOFError, UnicodeDecodeError) as error:
            raise KitError(f"cannot read {self.path}: {error}") from None

        self.starts: dict[str, int] = {}
        for match in _CELL_START.finditer(self.text):
            self.starts.setdefault(match.group(1), match.start())
        self.header_end = min(self.starts.values(), default=None)

    def _header_text(self) -> str:
        if self.header_end is None:
            return self.text
        return self.text[:self.header_end]

    def _group_text(self, name: str) -> str:
        start = self.starts[name]
        depth = 0
        for token in _BRACE_TOKEN.finditer(self.text, start):
            if token.group() == "{":
                depth += 1
            elif token.group() == "}":
                depth -= 1
                if depth == 0:
                    return self.text[start:token.end()]
        raise KitError(f"{self.path.name}: cell group {name} is not closed")

    @functools.cache
    def header(self):
        text = self._header_text()
        if self.header_end is not None:
            text += "\n}\n"
        return _parse(text, f"the header of {self.path.name}")

    @functools.cache
    def cell(self, name: str):
        if name not in self.starts:
            raise KitError(f"{name} is not in {self.path}")
        text = self._header_text() + self._group_text(name) + "\n}\n"
        library = _parse(text, f"{name} in {self.path.name}")
        groups = [group for group in library.groups if group.group_name == "cell"]
        if len(groups) != 1:
            raise KitError(f"{self.path.name}: expected one group for {name}, found {len(groups)}")
        return groups[0]


@functools.lru_cache(maxsize=None)
def source(path: Path) -> LibertySource:
    return LibertySource(Path(path))


def _library_source(library: str, corner: str) -> LibertySource:
    return source(liberty_path(library, corner))


def has_cell(library: str, cell: str, corner: str = "tt") -> bool:
    return cell_name(library, cell) in _library_source(library, corner).starts


def cell_group(library: str, cell: str, corner: str = "tt"):
    return _library_source(library, corner).cell(cell_name(library, cell))


def plain(value) -> str:
    """Attribute value as a bare string, without Liberty quotes."""
    text = getattr(value, "value", value)
    return str(text).strip('"')


def _float_or_none(value, what: str):
    if value is None:
        return None
    try:
        return float(plain(value))
    except ValueError:
        raise KitError(f"{what} is not a number: {value!r}") from None


def cell_pins(library: str, cell: str, corner: str = "tt") -> dict[str, dict]:
    group = cell_group(library, cell, corner)
    pins = {}
    for pin in group.groups:
        if pin.group_name != "pin":
            continue
        if len(pin.args) != 1:
            raise KitError(f"{cell}: pin group with arguments {pin.args}")
        name = plain(pin.args[0])
        direction = pin.get("direction")
        if direction is None:
            raise KitError(f"{cell}: pin {name} has no direction")
        function = pin.get("function")
        three_state = pin.get("three_state")
        pins[name] = {
            "direction": plain(direction),
            "function": None if function is None else plain(function),
            "three_state": None if three_state is None else plain(three_state),
            "capacitance": _float_or_none(pin.get("capacitance"), f"{cell} pin {name} capacitance"),
        }
    if not pins:
        raise KitError(f"{cell}: no pin groups")
    return pins


# Operating point

def read_operating_point(path: Path) -> tuple[float, float]:
    path = Path(path)
    stem = path.name.removesuffix(".gz").removesuffix(".lib")
    if "__" not in stem:
        raise KitError(f"Liberty file name {path.name} has no corner")
    corner_name = stem.rsplit("__", 1)[1]
    expected_vdd, expected_temperature = corner_values(corner_name)

    header = source(path).header()
    values = {}
    for key in ("nom_voltage", "nom_temperature"):
        value = header.get(key)
        try:
            values[key] = float(value)
        except (TypeError, ValueError):
            raise KitError(f"{path.name}: header has no numeric {key}") from None

    library = header.args[0] if header.args else ""
    if not str(library).strip('"').endswith(corner_name):
        raise KitError(f"{path.name}: header names library {library}, not corner {corner_name}")
    if abs(values["nom_voltage"] - expected_vdd) > 1e-6:
        raise KitError(f"{path.name}: nom_voltage {values['nom_voltage']} V disagrees with "
                       f"{corner_name} ({expected_vdd} V)")
    if abs(values["nom_temperature"] - expected_temperature) > 1e-6:
        raise KitError(f"{path.name}: nom_temperature {values['nom_temperature']} C disagrees "
                       f"with {corner_name} ({expected_temperature} C)")
    return values["nom_voltage"], values["nom_temperature"]


def operating_point(library: str, corner: str = "tt") -> tuple[float, float]:
    return read_operating_point(liberty_path(library, corner))


# Twin check

@dataclass(frozen=True)
class Finding:
    cell: str
    library: str
    what: str


def twin_check(cells) -> list[Finding]:
    """Cells missing from a netlist form or the tt Liberty of either library."""
    findings = []
    for cell in cells:
        for library in LIBRARIES:
            for form in library_info(library).forms:
                if not has_netlist_cell(form, cell):
                    findings.append(Finding(cell, library, f"missing from the {form} netlist"))
            if not has_cell(library, cell):
                findings.append(Finding(cell, library, "missing from the tt Liberty"))
    return findings
