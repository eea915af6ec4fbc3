import csv
import importlib.util
import math
import os
from pathlib import Path

import pytest

from surge import kit

SCRIPT = Path(__file__).parents[1] / "benches" / "timing_points.py"
CASES = Path(__file__).parent / "cases" / "timing_points"
HAND = CASES / "hand.lib"

_spec = importlib.util.spec_from_file_location("timing_points", SCRIPT)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

XOR2_FUNCTION = "(A&!B) | (!A&B)"


def edited(tmp_path, old, new, source=HAND):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# Interval centres

def test_centres_of_a_small_table_include_the_last_interval():
    table = bench.Table("cell_rise", [1e-11, 4e-11, 9e-11], [1e-15, 4e-15, 16e-15], [[0.0] * 3] * 3)
    expected = [(2e-11, 2e-15), (2e-11, 8e-15), (6e-11, 2e-15), (6e-11, 8e-15)]
    found = bench.table_centres(table)
    assert len(found) == len(expected)
    for (slew, load), (want_slew, want_load) in zip(found, expected):
        assert slew == pytest.approx(want_slew, rel=1e-12)
        assert load == pytest.approx(want_load, rel=1e-12)


def test_a_seven_by_seven_table_has_36_centres():
    index = [1e-11 * 2**k for k in range(7)]
    assert len(bench.table_centres(bench.Table("cell_fall", index, index, []))) == 36


# Error ratio and the worst of it

@pytest.mark.parametrize("table, ngspice, passes", [
    # 100 ps: 5 % is 5 ps, above the 2 ps floor
    (105.1e-12, 100e-12, False),
    (94.9e-12, 100e-12, False),
    (104.9e-12, 100e-12, True),
    (95.1e-12, 100e-12, True),
    # 20 ps: 5 % is 1 ps, so the 2 ps floor holds
    (22.1e-12, 20e-12, False),
    (17.9e-12, 20e-12, False),
    (21.9e-12, 20e-12, True),
    (18.1e-12, 20e-12, True),
])
def test_error_ratio_either_side_of_the_bar(table, ngspice, passes):
    assert (bench.error_ratio(table, ngspice) <= 1) == passes


def test_error_ratio_values():
    assert bench.error_ratio(105.1e-12, 100e-12) == pytest.approx(1.02)
    assert bench.error_ratio(22.1e-12, 20e-12) == pytest.approx(1.05)


@pytest.mark.parametrize("ratios", [[0.4, 1.3, 0.9], [1.3, 0.4, 0.9], [0.9, 0.4, 1.3]])
def test_worst_ratio_in_any_order(ratios):
    assert bench.worst(ratios) == 1.3


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst([])


# Bilinear lookup

def test_bilinear_in_the_last_interval_of_both_axes_by_hand():
    library = bench.read_library(HAND, "hand_xor2")
    table = library.groups[0].tables["cell_rise"]
    # corners 0.0841, 0.2772, 0.3604, 0.5558 ns at x = 1/3, y = 4/9
    by_hand = (10 * 0.0841 + 5 * 0.3604 + 8 * 0.2772 + 4 * 0.5558) / 27 * 1e-9
    assert bench.bilinear(table, 0.4e-9, 0.05e-12) == pytest.approx(by_hand, rel=1e-12)
    with pytest.raises(ValueError):
        bench.bilinear(table, 1.1e-9, 0.05e-12)


# Logic

@pytest.mark.parametrize("text, levels, value", [
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A + B C", {"A": 0, "B": 1, "C": 1}, 1),
    ("!A ^ B", {"A": 1, "B": 1}, 1),
    ("A & B ^ C", {"A": 1, "B": 1, "C": 1}, 0),
    ("(A B)'", {"A": 1, "B": 1}, 0),
    ("!(A1 & A2 | B1)", {"A1": 1, "A2": 0, "B1": 0}, 1),
])
def test_function_evaluation(text, levels, value):
    assert bench.evaluate(bench.parse_function(text), levels) == value


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A B)"])
def test_garbled_function_fails(text):
    with pytest.raises(bench.BadInput):
        bench.parse_function(text)


def vectors(function, three_state, pin, timing_type, sense, inputs):
    return bench.side_vectors(bench.parse_function(function), three_state and bench.parse_function(three_state),
                              pin, timing_type, sense, inputs)


def test_xor2_1_senses_by_side_vector():
    positive = vectors(XOR2_FUNCTION, None, "A", "combinational", "positive_unate", ["A", "B"])
    assert positive == {"rise": [bench.Case({"B": 0}, "rise", 0)], "fall": [bench.Case({"B": 0}, "fall", 1)]}
    negative = vectors(XOR2_FUNCTION, None, "A", "combinational", "negative_unate", ["A", "B"])
    assert negative == {"rise": [bench.Case({"B": 1}, "fall", 0)], "fall": [bench.Case({"B": 1}, "rise", 1)]}


def test_a_side_input_that_controls_gives_no_vector():
    # nand2: A drives the output only with B high
    found = vectors("!(A&B)", None, "A", "combinational", "negative_unate", ["A", "B"])
    assert [case.side for case in found["rise"]] == [{"B": 1}]
    assert vectors("!(A&B)", None, "A", "combinational", "positive_unate", ["A", "B"]) == {"rise": [], "fall": []}


def test_three_state_output_enabled_on_both_sides_of_a_combinational_arc():
    found = vectors("(A)", "(TE_B)", "A", "combinational", "positive_unate", ["A", "TE_B"])
    assert found == {"rise": [bench.Case({"TE_B": 0}, "rise", 0)], "fall": [bench.Case({"TE_B": 0}, "fall", 1)]}


def test_three_state_enable_and_disable():
    enable = vectors("(A)", "(TE_B)", "TE_B", "three_state_enable", "negative_unate", ["A", "TE_B"])
    assert enable == {"rise": [bench.Case({"A": 1}, "fall", 0)], "fall": [bench.Case({"A": 0}, "fall", 1)]}
    disable = vectors("(A)", "(TE_B)", "TE_B", "three_state_disable", "positive_unate", ["A", "TE_B"])
    assert disable == {"rise": [bench.Case({"A": 0}, "rise", 0)], "fall": [bench.Case({"A": 1}, "rise", 1)]}
    # a sense that the three_state function contradicts leaves no vector
    wrong = vectors("(A)", "(TE_B)", "TE_B", "three_state_enable", "positive_unate", ["A", "TE_B"])
    assert wrong == {"rise": [], "fall": []}


def test_three_state_with_an_active_high_enable():
    enable = vectors("(!A)", "(!EN)", "EN", "three_state_enable", "positive_unate", ["A", "EN"])
    assert enable == {"rise": [bench.Case({"A": 0}, "rise", 0)], "fall": [bench.Case({"A": 1}, "rise", 1)]}


def test_function_naming_a_pin_the_cell_lacks_fails():
    with pytest.raises(bench.BadInput):
        vectors("(A&C)", None, "A", "combinational", "positive_unate", ["A", "B"])


# Library reading

def test_hand_library_plan():
    xor2 = bench.read_library(HAND, "hand_xor2")
    points, skipped = bench.plan(xor2)
    assert (len(points), skipped) == (64, [])
    ebuf = bench.read_library(HAND, "hand_ebuf")
    assert ebuf.output_capacitance == pytest.approx(3.5e-15)
    assert ebuf.disable_ohms == [5000.0]
    points, skipped = bench.plan(ebuf)
    # the disable group's scalar transitions have no interval
    assert (len(points), skipped) == (40, [])


def test_disable_transition_tables_are_timed(tmp_path):
    path = edited(tmp_path, 'rise_transition ("scalar") {\n                    values ("0.0000000000");',
                  'rise_transition ("table_3x3") {\n                    index_1 ("0.01, 0.1, 1.0");\n'
                  '                    index_2 ("0.0045, 0.0135, 0.1035");\n'
                  '                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");')
    points, skipped = bench.plan(bench.read_library(path, "hand_ebuf"))
    assert (len(points), skipped) == (44, [])


def test_table_that_cannot_be_timed_counts_its_centres_as_skipped(tmp_path):
    # a load index below Z's own 3.5 fF can't be placed on the output
    path = edited(tmp_path, 'rise_transition ("scalar") {\n                    values ("0.0000000000");',
                  'rise_transition ("table_3x3") {\n                    index_1 ("0.01, 0.1, 1.0");\n'
                  '                    index_2 ("0.0010, 0.0135, 0.1035");\n'
                  '                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");')
    points, skipped = bench.plan(bench.read_library(path, "hand_ebuf"))
    assert len(points) == 40
    assert [(group.timing_type, name, count) for group, name, count, _ in skipped] == \
        [("three_state_disable", "rise_transition", 4)]


def test_missing_library_fails(tmp_path):
    with pytest.raises(bench.BadInput):
        bench.read_library(tmp_path / "none.lib", "hand_xor2")


def test_missing_cell_fails():
    with pytest.raises(bench.BadInput, match="no cell nokit_inv"):
        bench.read_library(HAND, "nokit_inv")


@pytest.mark.parametrize("line", ["slew_lower_threshold_pct_rise : 20.0;", "slew_upper_threshold_pct_fall : 80.0;",
                                  "slew_derate_from_library : 1.0;"])
def test_library_without_slew_convention_fails(tmp_path, line):
    path = edited(tmp_path, line, "")
    with pytest.raises(bench.BadInput, match=line.split()[0]):
        bench.read_library(path, "hand_xor2")


@pytest.mark.parametrize("old, new", [
    ('"0.0611, 0.0841, 0.2772", \\\n', ""),
    ('"0.0611, 0.0841, 0.2772"', '"0.0611, 0.0841, nan"'),
    ('index_1 ("0.01, 0.1, 1.0");', 'index_1 ("0.01, 1.0, 0.1");'),
])
def test_garbled_table_fails(tmp_path, old, new):
    path = edited(tmp_path, old, new)
    with pytest.raises(bench.BadInput, match="unreadable table"):
        bench.read_library(path, "hand_xor2")


def test_unclosed_cell_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(HAND.read_text().split('cell ("hand_ebuf")')[0] + 'cell ("hand_ebuf") {\n area : 1.0;\n')
    with pytest.raises(bench.BadInput, match="not closed"):
        bench.read_library(path, "hand_ebuf")


# OpenSTA

def sta_point(library, group_number, table, slew, load):
    group = library.groups[group_number - 1]
    assert group.number == group_number
    return bench.Point(group, table, slew, load)


def test_opensta_lookup_matches_a_hand_interpolation(tmp_path):
    library = bench.read_library(HAND, "hand_xor2")
    point = sta_point(library, 1, "cell_rise", 0.4e-9, 0.05e-12)
    bench.run_sta(library, [point], tmp_path)
    # the same corners as the bilinear test, off the grid in the last interval of both axes
    by_hand = 7.0838 / 27 * 1e-9
    assert point.library == pytest.approx(by_hand, rel=1e-6)


def test_opensta_lookup_on_a_three_state_output_counts_its_pin_capacitance(tmp_path):
    library = bench.read_library(HAND, "hand_ebuf")
    points = [sta_point(library, 2, "fall_transition", 0.4e-9, 0.05e-12),
              sta_point(library, 3, "cell_rise", 0.03e-9, 0.008e-12)]
    bench.run_sta(library, points, tmp_path)
    for point in points:
        table = point.group.tables[point.table]
        assert point.library == pytest.approx(bench.bilinear(table, point.slew, point.load), rel=1e-6)
    assert "set_load 0.0045 " in (tmp_path / "points.tcl").read_text()


def test_opensta_warning_fails(tmp_path):
    # a disable group without transitions draws a warning from OpenSTA
    path = edited(tmp_path, 'rise_transition ("scalar") {\n                    values ("0.0000000000");\n                }', "")
    library = bench.read_library(path, "hand_ebuf")
    points, _ = bench.plan(library)
    with pytest.raises(bench.Failed, match="Warning"):
        bench.run_sta(library, points, tmp_path / "sta")


REPORT = """@@point 0
Library: hand__tt_025C_1v80
Cell: hand_xor2
Arc sense: positive_unate
Arc type: combinational
A ^ -> X ^
P = 1.00000000 V = 1.79999995 T = 25.00000000
------- input_net_transition = 0.40000000
|       total_output_net_capacitance = 0.05000000
|        0.01000000     0.10000000
v      --------------------
0.10000000 | 0.08410000     0.27720001
1.00000000 | 0.36039999     0.55580002
Table value = 0.26236296
PVT scale factor = 1.00000000
Delay = 0.26236296

.............................................
"""


def test_report_parses():
    reports = bench.parse_dcalc(REPORT.splitlines())
    arc, = reports[0]
    assert (arc.sense, arc.timing_type, arc.pin_edge, arc.output_edge) == ("positive_unate", "combinational", "rise", "rise")
    assert arc.delay == pytest.approx(0.26236296)
    assert arc.axes == [(0.4, 0.05)]


@pytest.mark.parametrize("old, new", [
    ("Delay = 0.26236296", "Delay = 0.262x"),
    ("Arc type: combinational", "Arc type: clock"),
    ("A ^ -> X ^", "A ^ => X ^"),
    ("PVT scale factor = 1.00000000\n", "PVT scale factor = 1.00000000\nTable is indexed by something else\n"),
])
def test_report_line_that_does_not_parse_fails(old, new):
    with pytest.raises(bench.Failed):
        bench.parse_dcalc(REPORT.replace(old, new).splitlines())


# Whole runs

def environment(tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit.pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(netlist_text)
    folder = tmp_path / "run"
    folder.mkdir()
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "PATH": os.environ["PATH"]}


INV_1_NETLIST = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""


@pytest.mark.parametrize("arguments, message", [
    (["--lib", "missing.lib"], "cannot read the library"),
    (["--lib", str(CASES / "inv_1.lib"), "--disable-ohms", "4000"], "states a 5000 ohm"),
    (["--lib", str(CASES / "inv_1.lib"), "--cell", "sky130_fd_sc_hd__inv_2"], "no cell"),
])
def test_bad_command_line_exits_2(tmp_path, capsys, arguments, message):
    command = ["--cell", "sky130_fd_sc_hd__inv_1", "--disable-ohms", "5000"] + arguments
    assert bench.main(command, environment(tmp_path, INV_1_NETLIST)) == 2
    assert message in capsys.readouterr().err


def test_missing_environment_exits_2(tmp_path, capsys):
    environ = environment(tmp_path, INV_1_NETLIST)
    del environ["SIGNOFF_NETLIST"]
    command = ["--lib", str(CASES / "inv_1.lib"), "--cell", "sky130_fd_sc_hd__inv_1", "--disable-ohms", "5000"]
    assert bench.main(command, environ) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_inv_1_against_ngspice(tmp_path, capsys):
    environ = environment(tmp_path, kit.cell_netlist("hd", "inv_1"))
    command = ["--lib", str(CASES / "inv_1.lib"), "--cell", "sky130_fd_sc_hd__inv_1", "--disable-ohms", "5000"]
    assert bench.main(command, environ) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:2] == ["points = 4", "skipped = 0"]
    assert out[2].startswith("worst_error_ratio = ")
    with open(Path(environ["SIGNOFF_DIR"]) / "timing_points.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert sorted(row["table"] for row in rows) == sorted(bench.TABLES)
    for row in rows:
        assert float(row["slew_ps"]) == pytest.approx(math.sqrt(20 * 200), rel=1e-5)
        assert float(row["load_ff"]) == pytest.approx(math.sqrt(2 * 20), rel=1e-5)
        # a light inverter switches in tens of ps
        assert 5 < float(row["ngspice_ps"]) < 300
        assert float(row["ratio"]) == pytest.approx(bench.error_ratio(float(row["library_ps"]) * 1e-12,
                                                                      float(row["ngspice_ps"]) * 1e-12), rel=1e-4)


@pytest.mark.parametrize("netlist, message", [
    (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y SLEEP\n.ends\n", "neither pins nor rails: SLEEP"),
    (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR\n.ends\n", "lacks pins Y"),
    (".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n", "no .subckt sky130_fd_sc_hd__inv_1"),
])
def test_netlist_that_does_not_fit_the_cell_exits_2(tmp_path, capsys, netlist, message):
    command = ["--lib", str(CASES / "inv_1.lib"), "--cell", "sky130_fd_sc_hd__inv_1", "--disable-ohms", "5000"]
    assert bench.main(command, environment(tmp_path, netlist)) == 2
    assert message in capsys.readouterr().err


def test_library_without_the_disable_resistor_exits_2(tmp_path, capsys):
    path = edited(tmp_path, "through 5000 ohm to", "through a resistor to", source=CASES / "inv_1.lib")
    command = ["--lib", str(path), "--cell", "sky130_fd_sc_hd__inv_1", "--disable-ohms", "5000"]
    assert bench.main(command, environment(tmp_path, INV_1_NETLIST)) == 2
    assert "states no three_state_disable resistor" in capsys.readouterr().err


def test_lower_case_ports_fit_the_pins(tmp_path):
    netlist = ".subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y\n.ends\n"
    environ = environment(tmp_path, netlist)
    arguments = bench.arguments_of(["--lib", str(CASES / "inv_1.lib"), "--cell", "sky130_fd_sc_hd__inv_1",
                                    "--disable-ohms", "5000"])
    setting = bench.read_setting(arguments, environ)
    assert setting.ports == ["a", "vgnd", "vnb", "vpb", "vpwr", "y"]


def test_ramp_follows_the_slew_thresholds_and_derate(tmp_path):
    path = edited(tmp_path, "slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.75;")
    path.write_text(path.read_text().replace("slew_lower_threshold_pct_fall : 20.0;", "slew_lower_threshold_pct_fall : 10.0;")
                    .replace("slew_upper_threshold_pct_fall : 80.0;", "slew_upper_threshold_pct_fall : 90.0;"))
    library = bench.read_library(path, "hand_xor2")
    # 100 ps at derate 0.75 is 75 ps between 20 and 80 %, so 125 ps rail to rail
    assert bench.ramp_time(library, 100e-12, "rise") == pytest.approx(125e-12)
    assert bench.ramp_time(library, 100e-12, "fall") == pytest.approx(93.75e-12)
