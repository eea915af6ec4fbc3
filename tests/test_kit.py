import ast
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

from surge import kit, liberty_read
from surge.kit import KitError

CASES = Path(__file__).parent / "cases"
USED_CELLS = ("inv_1", "inv_2", "inv_4") + kit.STUDY_CELLS
CDL_FORMS = ("hd_cdl", "hdll")


# Independent CDL reading

def cdl_devices(form, cell):
    """Devices of one cell read straight from the kit CDL file."""
    info = kit.form_info(form)
    name = kit.cell_name(info.library, cell)
    statements, inside = [], False
    for raw in info.netlist.read_text().splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT" and words[1] == name:
            inside = True
        elif inside and words[0].upper() == ".ENDS":
            break
        elif inside and words[0] == "+":
            statements[-1] += words[1:]
        elif inside and not raw.startswith("*"):
            statements.append(words)
    assert inside, f"{name} not found in {info.netlist}"

    devices = {}
    for words in statements:
        assert words[0].startswith("M"), words
        params = dict(word.split("=", 1) for word in words[6:])
        devices[words[0]] = (words[1:5], words[5], params)
    return devices


def converted_devices(text):
    devices = {}
    for line in text.splitlines()[1:-1]:
        words = line.split()
        devices[words[0]] = (words[1:5], words[5], dict(word.split("=", 1) for word in words[6:]))
    return devices


@pytest.mark.parametrize("form", CDL_FORMS)
@pytest.mark.parametrize("cell", USED_CELLS)
def test_conversion_matches_cdl_device_by_device(form, cell):
    expected = cdl_devices(form, cell)
    text = kit.cell_netlist(form, cell)
    converted = converted_devices(text)

    assert sorted(converted) == sorted("X" + name for name in expected)
    for name, (nodes, model, params) in expected.items():
        out_nodes, out_model, out_params = converted["X" + name]
        assert out_nodes == nodes
        assert out_model == "sky130_fd_pr__" + model
        for key in ("w", "l", "m", "mult", "sa", "sb", "sd"):
            assert out_params[key] == params[key], (name, key)
        assert set(out_params) == {"m", "w", "l", "mult", "sa", "sb", "sd"}

    name = kit.cell_name(kit.form_info(form).library, cell)
    assert text.splitlines()[0].startswith(f".subckt {name} ")
    assert text.splitlines()[-1] == f".ends {name}"


def test_hdll_inv_8_text():
    assert kit.cell_netlist("hdll", "inv_8") == (
        ".subckt sky130_fd_sc_hdll__inv_8 A VGND VNB VPB VPWR Y\n"
        "XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=8 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28\n"
        "XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=8 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28\n"
        ".ends sky130_fd_sc_hdll__inv_8\n")


def spice_width_totals(text):
    """Total W by model and L, in micrometres, from the kit SPICE form."""
    totals = defaultdict(float)
    for line in text.splitlines()[1:-1]:
        words = line.split()
        params = dict(word.split("=", 1) for word in words[6:])
        width = float(params["w"].removesuffix("u")) * 1e-6
        length = float(params["l"].removesuffix("u")) * 1e-6
        totals[words[5], round(length, 4)] += width
    return totals


@pytest.mark.parametrize("cell", USED_CELLS)
def test_hd_cdl_and_spice_have_the_same_devices(cell):
    # hd SPICE writes each finger as its own instance, the CDL uses m
    converted = defaultdict(float)
    for _, model, params in converted_devices(kit.cell_netlist("hd_cdl", cell)).values():
        converted[model, round(float(params["l"]), 4)] += float(params["w"]) * int(params["m"])
    shipped = spice_width_totals(kit.cell_netlist("hd", cell))
    assert converted.keys() == shipped.keys()
    for key in shipped:
        assert converted[key] == pytest.approx(shipped[key]), key


@pytest.mark.parametrize("case", ["resistor", "diode", "instance", "unknown_parameter",
                                  "no_width", "three_nodes", "unit_suffix"])
def test_conversion_refuses_unhandled_cdl(case):
    with pytest.raises(KitError):
        kit.convert_cdl((CASES / "cdl" / f"{case}.cdl").read_text())


def test_spice_form_is_shipped_text():
    text = kit.cell_netlist("hd", "inv_1")
    assert text.splitlines()[0] == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    assert "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u" in text


@pytest.mark.parametrize("form", kit.FORMS)
def test_ports_agree_across_forms(form):
    for cell in USED_CELLS:
        ports = kit.subckt_ports(kit.cell_netlist(form, cell))
        assert ports == kit.subckt_ports(kit.cell_netlist("hd", cell))
        assert {"VGND", "VNB", "VPB", "VPWR"} <= set(ports)


# Model section

def test_model_section_is_absolute():
    lines = kit.model_section("tt")
    includes = [line.split(maxsplit=1)[1] for line in lines if line.startswith(".include")]
    assert len(includes) >= 10
    for path in includes:
        assert Path(path).is_absolute() and Path(path).is_file(), path
    assert ".param MC_MM_SWITCH=0" in lines
    assert not any(line.startswith("*") or not line.strip() for line in lines)
    assert not any(line.lower().startswith((".lib", ".endl")) for line in lines)


def test_model_files_follow_nested_includes():
    files = kit.model_files("tt")
    assert len(files) == len(set(files))
    assert all(path.is_file() for path in files)
    section = {Path(line.split(maxsplit=1)[1]) for line in kit.model_section("tt")
               if line.startswith(".include")}
    assert section < set(files)
    assert any("sky130_fd_pr" in path.parts for path in files)


def test_unknown_model_section():
    with pytest.raises(KitError):
        kit.model_section("nokit")


# Operating point

@pytest.mark.parametrize("library", kit.LIBRARIES)
def test_operating_point(library):
    assert liberty_read.operating_point(library) == (1.8, 25.0)


def test_corner_values():
    assert kit.corner_values("tt_025C_1v80") == (1.8, 25.0)
    assert kit.corner_values("ss_n40C_1v44") == (1.44, -40.0)
    with pytest.raises(KitError):
        kit.corner_values("typical")


def test_own_header_reads():
    assert liberty_read.read_operating_point(CASES / "liberty" / "good__tt_025C_1v80.lib") == (1.8, 25.0)


@pytest.mark.parametrize("case", ["wrong_voltage", "wrong_temperature", "no_voltage",
                                  "wrong_library"])
def test_header_disagreeing_with_name_fails(case):
    with pytest.raises(KitError):
        liberty_read.read_operating_point(CASES / "liberty" / f"{case}__tt_025C_1v80.lib")


def test_unreadable_liberty_fails():
    with pytest.raises(KitError):
        liberty_read.read_operating_point(CASES / "liberty" / "absent__tt_025C_1v80.lib")


def test_unclosed_cell_group_fails():
    source = liberty_read.source(CASES / "liberty" / "unclosed__tt_025C_1v80.lib")
    with pytest.raises(KitError):
        source.cell("case__inv_1")
    assert liberty_read.source(CASES / "liberty" / "good__tt_025C_1v80.lib").cell("case__inv_1")


# Bad input

def test_unknown_library():
    for call in (lambda: kit.library_info("nokit"), lambda: kit.cell_name("nokit", "inv_8"),
                 lambda: liberty_read.operating_point("nokit"), lambda: liberty_read.cell_pins("nokit", "inv_8")):
        with pytest.raises(KitError):
            call()


def test_unknown_form():
    with pytest.raises(KitError):
        kit.form_info("nokit")


def test_missing_cell():
    with pytest.raises(KitError):
        kit.cell_netlist("hdll", "a2111o_1")
    with pytest.raises(KitError):
        kit.cell_netlist("hd", "inv_3")
    with pytest.raises(KitError):
        liberty_read.cell_pins("sky130_fd_sc_hdll", "a2111o_1")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError):
        kit.form_info("hd")


def test_empty_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError):
        kit.cell_netlist("hdll", "inv_8")
    with pytest.raises(KitError):
        kit.model_section("tt")


# Libraries and twins

def test_forms_and_libraries():
    assert kit.library_info("sky130_fd_sc_hd").forms == ("hd", "hd_cdl")
    assert kit.library_info("sky130_fd_sc_hdll").forms == ("hdll",)
    assert kit.form_info("hdll").kind == "cdl"
    assert kit.form_info("hd").kind == "spice"
    assert kit.cell_name("sky130_fd_sc_hdll", "inv_8") == "sky130_fd_sc_hdll__inv_8"


def test_study_cells_have_twins():
    assert liberty_read.twin_check(kit.STUDY_CELLS) == []


def test_missing_twin_is_a_finding():
    findings = liberty_read.twin_check(["a2111o_1"])
    assert {finding.library for finding in findings} == {"sky130_fd_sc_hdll"}
    assert {finding.what for finding in findings} == {"missing from the hdll netlist",
                                                      "missing from the tt Liberty"}


def test_pins_from_liberty():
    pins = liberty_read.cell_pins("sky130_fd_sc_hdll", "ebufn_2")
    assert pins["Z"]["function"] == "(A)"
    assert pins["Z"]["three_state"] == "(TE_B)"
    assert pins["A"]["direction"] == "input"
    assert pins["A"]["capacitance"] == pytest.approx(0.001848)


# The kit does no Liberty lookup

def imported_modules(path):
    names = set()
    for node in ast.walk(ast.parse(Path(path).read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            names.add(node.module or "")
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
    return names


def test_kit_imports_no_liberty_reader_anywhere_in_its_text():
    names = imported_modules(kit.__file__)
    assert not {name for name in names if "liberty" in name}, names


def test_kit_alone_loads_no_liberty_reader():
    script = ("import sys, surge.kit\n"
              "print(sorted(name for name in sys.modules if 'liberty' in name))")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "[]"
    script = "import sys, surge.liberty_read\nprint('surge.kit' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "True"

