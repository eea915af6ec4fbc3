"""Kit files: paths, model section and cell netlists."""

from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    """Bad input: unknown library, form or corner, missing cell, unreadable file."""


FORMS = ("hd", "hd_cdl", "hdll")
STUDY_CELLS = ("inv_8", "nand3_1", "a21oi_2", "mux2i_1", "xor2_1", "ebufn_2")
# the timing Liberty adds the calibration inverters and what a mapper needs
TIMING_CELLS = STUDY_CELLS + ("inv_1", "inv_2", "inv_4", "buf_1", "nand2_1", "nor2_1")
LIBRARIES = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")

# prediction studies of part one: the forms, and the target cells of each study
PREDICT_FORMS = ("hd", "hdll")
PREDICT_STUDIES = {
    "load": ("inv_1",) + STUDY_CELLS,
    "drive": ("inv_2", "inv_4", "inv_8"),
}

# Liberty file name of each corner, which also fixes its VDD and temperature
LIBERTY_CORNERS = {"tt": "tt_025C_1v80"}


# Paths

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; set it to the folder that holds sky130A and sky130_fd_sc_hdll")
    return Path(root)


def model_library_file() -> Path:
    return pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def _hd_dir() -> Path:
    return pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def _hdll_dir() -> Path:
    return pdk_root() / "sky130_fd_sc_hdll"


def liberty_path(library: str, corner: str = "tt") -> Path:
    check_library(library)
    if corner not in LIBERTY_CORNERS:
        raise KitError(f"no Liberty corner {corner!r} (known: {', '.join(LIBERTY_CORNERS)})")
    stem = f"{library}__{LIBERTY_CORNERS[corner]}"
    if library == "sky130_fd_sc_hd":
        return _hd_dir() / "lib" / f"{stem}.lib"
    return _hdll_dir() / "nldm" / f"{stem}.lib.gz"


def lef_path(library: str) -> Path:
    check_library(library)
    if library == "sky130_fd_sc_hd":
        return _hd_dir() / "lef" / "sky130_fd_sc_hd.lef"
    return _hdll_dir() / "lef" / "sky130_fd_sc_hdll_merged.lef"


def check_kit(lef: bool = False) -> None:
    """Fail at once, naming the place to fix, when PDK_ROOT lacks a kit file that a command reads.

    The twin check reads both libraries, so the hdll kit is needed even by a
    run of the hd forms alone. lef adds the LEF files, which surge lib reads
    only after its simulations.
    """
    root = pdk_root()
    for folder in (root, root / "sky130A", _hd_dir(), _hdll_dir()):
        if not folder.is_dir():
            raise KitError(f"no folder {folder}; PDK_ROOT ({root}) must hold sky130A and sky130_fd_sc_hdll "
                           f"side by side, because every command reads both kits (--forms hd too)")
    files = [model_library_file()]
    files += [form_info(form).netlist for form in FORMS]
    files += [liberty_path(library) for library in LIBRARIES]
    if lef:
        files += [lef_path(library) for library in LIBRARIES]
    for path in files:
        if not path.is_file():
            raise KitError(f"no kit file {path}; check the kit under PDK_ROOT ({root})")


# Libraries and forms

@dataclass(frozen=True)
class Library:
    name: str
    forms: tuple[str, ...]
    liberty: Path


@dataclass(frozen=True)
class Form:
    name: str
    library: str
    netlist: Path
    kind: str
    liberty: Path


def check_library(library: str) -> None:
    if library not in LIBRARIES:
        raise KitError(f"unknown library {library!r} (known: {', '.join(LIBRARIES)})")


def library_info(library: str) -> Library:
    check_library(library)
    forms = tuple(name for name in FORMS if form_info(name).library == library)
    return Library(library, forms, liberty_path(library))


def form_info(form: str) -> Form:
    if form == "hd":
        netlist, kind = _hd_dir() / "spice" / "sky130_fd_sc_hd.spice", "spice"
        library = "sky130_fd_sc_hd"
    elif form == "hd_cdl":
        netlist, kind = _hd_dir() / "cdl" / "sky130_fd_sc_hd.cdl", "cdl"
        library = "sky130_fd_sc_hd"
    elif form == "hdll":
        # hdll ships no SPICE netlist, so its CDL is the plain netlist
        netlist, kind = _hdll_dir() / "cdl" / "sky130_fd_sc_hdll.cdl", "cdl"
        library = "sky130_fd_sc_hdll"
    else:
        raise KitError(f"unknown netlist form {form!r} (known: {', '.join(FORMS)})")
    return Form(form, library, netlist, kind, liberty_path(library))


def cell_name(library: str, cell: str) -> str:
    check_library(library)
    if cell.startswith(library + "__"):
        return cell
    if "__" in cell or not cell:
        raise KitError(f"cell {cell!r} does not belong to {library}")
    return f"{library}__{cell}"


# Model section

_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)\s*$", re.IGNORECASE)
_LIB_CALL = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


def _read_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def _unquote(word: str) -> str:
    if len(word) >= 2 and word[0] == word[-1] and word[0] in "\"'":
        return word[1:-1]
    return word


def _resolve(base: Path, word: str) -> Path:
    path = Path(os.path.normpath(base / _unquote(word)))
    if not path.is_file():
        raise KitError(f"included file {path} does not exist")
    return path


@functools.lru_cache(maxsize=None)
def _section(library_file: Path, corner: str) -> tuple[tuple[str, ...], tuple[Path, ...]]:
    lines = _read_text(library_file).splitlines()
    start = end = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == corner and start is None:
            start = number
        elif len(words) == 2 and words[0].lower() == ".endl" and words[1] == corner and start is not None:
            end = number
            break
    if start is None or end is None:
        raise KitError(f"no section {corner!r} in {library_file}")

    base = library_file.parent
    section, includes = [], []
    for line in lines[start + 1:end]:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        include = _INCLUDE.match(line)
        lib_call = _LIB_CALL.match(line)
        if include:
            path = _resolve(base, include.group(1))
            section.append(f".include {path}")
            includes.append(path)
        elif lib_call:
            path = _resolve(base, lib_call.group(1))
            section.append(f".lib {path} {lib_call.group(2)}")
            includes.append(path)
        else:
            section.append(line.rstrip())
    return tuple(section), tuple(includes)


def model_section(corner: str = "tt") -> list[str]:
    return list(_section(model_library_file(), corner)[0])


def _nested_includes(path: Path, seen: dict[Path, None]) -> None:
    if path in seen:
        return
    seen[path] = None
    for line in _read_text(path).splitlines():
        match = _INCLUDE.match(line) or _LIB_CALL.match(line)
        if match:
            _nested_includes(_resolve(path.parent, match.group(1)), seen)


@functools.lru_cache(maxsize=None)
def _model_files(library_file: Path, corner: str) -> tuple[Path, ...]:
    seen: dict[Path, None] = {}
    for path in _section(library_file, corner)[1]:
        _nested_includes(path, seen)
    return tuple(seen)


def model_files(corner: str = "tt") -> list[Path]:
    """Every file the section reaches, nested includes too, in include order."""
    return list(_model_files(model_library_file(), corner))


# Netlist files

def _logical_lines(text: str) -> list[str]:
    # A continuation joins the last statement, skipping comment lines
    # between them as ngspice does.
    lines: list[str] = []
    last = None
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if last is None:
                raise KitError("continuation line before any statement")
            lines[last] += " " + stripped[1:].strip()
        elif stripped:
            lines.append(stripped)
            if not stripped.startswith("*"):
                last = len(lines) - 1
    return lines


@functools.lru_cache(maxsize=None)
def _netlist_cells(path: Path) -> dict[str, tuple[str, ...]]:
    cells: dict[str, tuple[str, ...]] = {}
    current: list[str] | None = None
    for line in _logical_lines(_read_text(path)):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise KitError(f"nested .subckt in {path}: {line}")
            current = [line]
        elif current is not None:
            if line.startswith("*") and not line.upper().startswith("*.PININFO"):
                continue
            current.append(line)
            if keyword == ".ends":
                name = current[0].split()[1]
                if name in cells:
                    raise KitError(f"{path} defines {name} twice")
                cells[name] = tuple(current)
                current = None
    if current is not None:
        raise KitError(f"{path} ends inside {current[0].split()[1]}")
    return cells


def has_netlist_cell(form: str, cell: str) -> bool:
    info = form_info(form)
    return cell_name(info.library, cell) in _netlist_cells(info.netlist)


def cell_netlist(form: str, cell: str) -> str:
    info = form_info(form)
    name = cell_name(info.library, cell)
    lines = _netlist_cells(info.netlist).get(name)
    if lines is None:
        raise KitError(f"{name} is not in {info.netlist}")
    text = "\n".join(lines) + "\n"
    if info.kind == "cdl":
        return convert_cdl(text)
    return text


def subckt_ports(netlist_text: str) -> list[str]:
    for line in _logical_lines(netlist_text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise KitError(f"no subcircuit name in {line!r}")
            return [word for word in words[2:] if "=" not in word]
    raise KitError("no .subckt line in netlist text")


# CDL conversion

CDL_KEPT = ("m", "w", "l", "mult", "sa", "sb", "sd")
CDL_DROPPED = ("topography", "area", "perim")
KIT_DEVICE_PREFIX = "sky130_fd_pr__"


def _cdl_device(line: str) -> str:
    words = re.sub(r"\s*=\s*", "=", line).split()
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or any("=" in word for word in words[1:6]):
        raise KitError(f"expected four nodes and a model on {line!r}")
    *nodes, model = positional

    values: dict[str, str] = {}
    for word in words[6:]:
        key, value = word.split("=", 1)
        key = key.lower()
        if key in values:
            raise KitError(f"{key} given twice on {line!r}")
        if key not in CDL_KEPT and key not in CDL_DROPPED:
            raise KitError(f"unexpected parameter {key!r} on {line!r}")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise KitError(f"no {key} on {line!r}")
        try:
            float(values[key])
        except ValueError:
            raise KitError(f"{key}={values[key]} is not a bare number of micrometres on {line!r}") from None

    if not model.startswith(KIT_DEVICE_PREFIX):
        model = KIT_DEVICE_PREFIX + model
    # W, L, SA, SB and SD stay unitless micrometres: the models set
    # scale=1u, and a "u" suffix would scale them twice
    kept = [f"{key}={values[key]}" for key in CDL_KEPT if key in values]
    return " ".join([f"X{name}", *nodes, model, *kept])


def convert_cdl(subckt_text: str) -> str:
    out: list[str] = []
    name = None
    for line in _logical_lines(subckt_text):
        words = line.split()
        keyword = words[0].lower()
        if line.startswith("*"):
            continue
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise KitError(f"unexpected {line!r}")
            name = words[1]
            out.append(" ".join([".subckt", *words[1:]]))
        elif keyword == ".ends":
            if name is None:
                raise KitError(".ends before .subckt")
            out.append(f".ends {name}")
            break
        elif name is None:
            raise KitError(f"statement outside a subcircuit: {line!r}")
        elif words[0][0] in "Mm":
            out.append(_cdl_device(line))
        else:
            raise KitError(f"CDL element {words[0]} in {name} is not converted (only M devices are)")
    if not out or not out[-1].startswith(".ends"):
        raise KitError("CDL text has no complete subcircuit")
    return "\n".join(out) + "\n"


# Corner names

_CORNER_NAME = re.compile(r"^[a-z]+_(n?)(\d+)C_(\d+)v(\d+)$")


def corner_values(corner_name: str) -> tuple[float, float]:
    """VDD and temperature spelled by a Liberty corner name such as tt_025C_1v80."""
    match = _CORNER_NAME.match(corner_name)
    if not match:
        raise KitError(f"cannot read VDD and temperature from corner name {corner_name!r}")
    sign, degrees, volts, fraction = match.groups()
    temperature = -float(degrees) if sign else float(degrees)
    vdd = float(f"{volts}.{fraction}")
    return vdd, temperature
