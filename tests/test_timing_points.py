import csv
import importlib.util
import json
import math
import os
import subprocess
import sys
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
        assert slew == pytest.approx(want_slew, rel=1e-12, abs=0)
        assert load == pytest.approx(want_load, rel=1e-12, abs=0)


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


# Turn-off of a disable arc

TURN_OFF_START = 50e-12
TURN_OFF = {"input": 80e-12, "upper": 60e-12, "half": 70e-12, "lower": 90e-12}


def figures(**changed):
    return bench.turn_off_figures(dict(TURN_OFF, **changed), TURN_OFF_START, "t")


def test_turn_off_figures_keep_a_negative_delay():
    assert figures() == (pytest.approx(-10e-12, rel=1e-9, abs=0), pytest.approx(30e-12, rel=1e-9, abs=0))
    assert figures(input=65e-12)[0] == pytest.approx(5e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("changed, passes", [
    ({"upper": TURN_OFF_START}, False), ({"upper": TURN_OFF_START * (1 + 1e-9)}, True),
    ({"half": 60e-12}, False), ({"half": 60e-12 * (1 + 1e-9)}, True),
    ({"half": 90e-12}, False), ({"half": 90e-12 * (1 - 1e-9)}, True),
    ({"lower": 70e-12}, False), ({"lower": 70e-12 * (1 + 1e-9)}, True),
])
def test_turn_off_figures_either_side_of_each_limit(changed, passes):
    if passes:
        assert figures(**changed)[1] > 0
    else:
        with pytest.raises(bench.Failed):
            figures(**changed)


@pytest.mark.parametrize("name", ["input", "upper", "half", "lower"])
@pytest.mark.parametrize("value", [None, "70p", math.inf, False])
def test_turn_off_figures_with_a_missing_or_garbled_instant_fail(name, value):
    with pytest.raises(bench.Failed, match=f"no {name} instant"):
        figures(**{name: value})
    with pytest.raises(bench.Failed, match=f"no {name} instant"):
        bench.turn_off_figures({key: item for key, item in TURN_OFF.items() if key != name}, TURN_OFF_START, "t")


# Bilinear lookup

def test_bilinear_in_the_last_interval_of_both_axes_by_hand():
    library = bench.read_library(HAND, "hand_xor2")
    table = library.groups[0].tables["cell_rise"]
    # corners 0.0841, 0.2772, 0.3604, 0.5558 ns at x = 1/3, y = 4/9
    by_hand = (10 * 0.0841 + 5 * 0.3604 + 8 * 0.2772 + 4 * 0.5558) / 27 * 1e-9
    assert bench.bilinear(table, 0.4e-9, 0.05e-12) == pytest.approx(by_hand, rel=1e-12, abs=0)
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
    assert ebuf.output_capacitance == pytest.approx(3.5e-15, rel=1e-9, abs=0)
    assert ebuf.turn_off == [50.0]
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
    assert point.library == pytest.approx(by_hand, rel=1e-6, abs=0)


def test_opensta_lookup_on_a_three_state_output_counts_its_pin_capacitance(tmp_path):
    library = bench.read_library(HAND, "hand_ebuf")
    points = [sta_point(library, 2, "fall_transition", 0.4e-9, 0.05e-12),
              sta_point(library, 3, "cell_rise", 0.03e-9, 0.008e-12)]
    bench.run_sta(library, points, tmp_path)
    for point in points:
        table = point.group.tables[point.table]
        assert point.library == pytest.approx(bench.bilinear(table, point.slew, point.load), rel=1e-6, abs=0)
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
    (["--lib", str(CASES / "inv_1.lib"), "--cell", "sky130_fd_sc_hd__inv_2"], "no cell"),
])
def test_bad_command_line_exits_2(tmp_path, capsys, arguments, message):
    command = ["--cell", "sky130_fd_sc_hd__inv_1"] + arguments
    assert bench.main(command, environment(tmp_path, INV_1_NETLIST)) == 2
    assert message in capsys.readouterr().err


def test_the_removed_resistor_option_exits_2(tmp_path):
    command = [sys.executable, str(SCRIPT), "--lib", str(CASES / "inv_1.lib"), "--cell", "sky130_fd_sc_hd__inv_1",
               "--disable-ohms", "100000"]
    result = subprocess.run(command, env=environment(tmp_path, INV_1_NETLIST), capture_output=True, text=True,
                            check=False)
    assert result.returncode == 2
    assert "unrecognized arguments: --disable-ohms 100000" in result.stderr
    assert result.stdout == ""


def test_missing_environment_exits_2(tmp_path, capsys):
    environ = environment(tmp_path, INV_1_NETLIST)
    del environ["SIGNOFF_NETLIST"]
    command = ["--lib", str(CASES / "inv_1.lib"), "--cell", "sky130_fd_sc_hd__inv_1"]
    assert bench.main(command, environ) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_inv_1_against_ngspice(tmp_path, capsys):
    environ = environment(tmp_path, kit.cell_netlist("hd", "inv_1"))
    command = ["--lib", str(CASES / "inv_1.lib"), "--cell", "sky130_fd_sc_hd__inv_1"]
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
    command = ["--lib", str(CASES / "inv_1.lib"), "--cell", "sky130_fd_sc_hd__inv_1"]
    assert bench.main(command, environment(tmp_path, netlist)) == 2
    assert message in capsys.readouterr().err


# The header's definition of three_state_disable

STATEMENT = ("source, and the driver's current into it is recorded. Each delay runs from the enable pin's input\n"
             "   threshold to the instant at which that current has fallen to 50 % of its value before the edge.")
HAND_EBUF_NETLIST = ".subckt hand_ebuf A TE_B VGND VNB VPB VPWR Z\n.ends\n"


def test_a_three_state_cell_under_the_turn_off_statement_is_read(tmp_path):
    arguments = bench.arguments_of(["--lib", str(HAND), "--cell", "hand_ebuf"])
    setting = bench.read_setting(arguments, environment(tmp_path, HAND_EBUF_NETLIST))
    assert setting.library.turn_off == [50.0]


@pytest.mark.parametrize("old, new, message", [
    # no definition at all
    ("three_state_disable arcs", "three-state arcs", "does not define three_state_disable"),
    # the old definition
    (STATEMENT, "source. Each delay is measured with a 100000 ohm resistor from Z to the opposite rail.",
     "otherwise than as the driver's turn-off"),
    ("held at half VDD", "held at a rail", "otherwise than as the driver's turn-off"),
    ("fallen to 50 %", "fallen to 10 %", "at 10 % of the driver's current, the bench at 50 %"),
    ("fallen to 50 %", "fallen to 50.1 %", "at 50.1 % of the driver's current"),
    ("value before the edge.", "value before the edge, through a resistor.", "otherwise than"),
])
def test_a_three_state_cell_under_another_definition_exits_2(tmp_path, capsys, old, new, message):
    path = edited(tmp_path, old, new)
    command = ["--lib", str(path), "--cell", "hand_ebuf"]
    assert bench.main(command, environment(tmp_path, HAND_EBUF_NETLIST)) == 2
    assert message in capsys.readouterr().err


def test_a_second_comment_with_the_old_definition_exits_2(tmp_path, capsys):
    path = tmp_path / "hand.lib"
    path.write_text("/* three_state_disable: Z is pulled through 5000 ohm to the opposite rail. */\n"
                    + HAND.read_text())
    assert bench.read_library(path, "hand_ebuf").turn_off == [None, 50.0]
    assert bench.main(["--lib", str(path), "--cell", "hand_ebuf"], environment(tmp_path, HAND_EBUF_NETLIST)) == 2
    assert "otherwise than" in capsys.readouterr().err


def test_a_resistor_named_before_the_statement_is_not_read_as_its_definition(tmp_path):
    # the product's header lists model files ahead of the statement, and a file name may say resistor
    path = edited(tmp_path, "Every value is made up.", "Every value is made up. Models: resistor_1ohm.spice.")
    assert bench.read_library(path, "hand_ebuf").turn_off == [50.0]


def test_a_cell_without_disable_tables_needs_no_statement(tmp_path):
    path = edited(tmp_path, "three_state_disable arcs", "three-state arcs", source=CASES / "inv_1.lib")
    arguments = bench.arguments_of(["--lib", str(path), "--cell", "sky130_fd_sc_hd__inv_1"])
    setting = bench.read_setting(arguments, environment(tmp_path, INV_1_NETLIST))
    assert setting.library.turn_off == []


def test_the_written_header_states_what_the_bench_measures():
    from surge import liberty_write

    record = json.loads((Path(__file__).parent / "cases" / "liberty_write" / "two_cells.json").read_text())
    assert bench.header_turn_off(liberty_write.text(record)) == [bench.TURN_OFF_PCT]


def test_lower_case_ports_fit_the_pins(tmp_path):
    netlist = ".subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y\n.ends\n"
    environ = environment(tmp_path, netlist)
    arguments = bench.arguments_of(["--lib", str(CASES / "inv_1.lib"), "--cell", "sky130_fd_sc_hd__inv_1"])
    setting = bench.read_setting(arguments, environ)
    assert setting.ports == ["a", "vgnd", "vnb", "vpb", "vpwr", "y"]


def test_ramp_follows_the_slew_thresholds_and_derate(tmp_path):
    path = edited(tmp_path, "slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.75;")
    path.write_text(path.read_text().replace("slew_lower_threshold_pct_fall : 20.0;", "slew_lower_threshold_pct_fall : 10.0;")
                    .replace("slew_upper_threshold_pct_fall : 80.0;", "slew_upper_threshold_pct_fall : 90.0;"))
    library = bench.read_library(path, "hand_xor2")
    # 100 ps at derate 0.75 is 75 ps between 20 and 80 %, so 125 ps rail to rail
    assert bench.ramp_time(library, 100e-12, "rise") == pytest.approx(125e-12, rel=1e-9, abs=0)
    assert bench.ramp_time(library, 100e-12, "fall") == pytest.approx(93.75e-12, rel=1e-9, abs=0)


def test_disable_points_are_the_turn_off_and_agree_with_the_product(tmp_path):
    from surge import timing

    path = tmp_path / "ebufn.lib"
    path.write_text(HAND.read_text().replace("hand_ebuf", "sky130_fd_sc_hd__ebufn_2"))
    environ = environment(tmp_path, kit.cell_netlist("hd", "ebufn_2"))
    arguments = bench.arguments_of(["--lib", str(path), "--cell", "sky130_fd_sc_hd__ebufn_2"])
    setting = bench.read_setting(arguments, environ)
    points = [point for point in bench.plan(setting.library)[0] if point.group.timing_type == "three_state_disable"]
    assert len(points) == 8
    bench.simulate(setting, points)

    # one value a slew, whatever the load, from the side vector that drove Z to the level it leaves
    found = {}
    for point in points:
        found.setdefault((point.edge, point.slew), set()).add(point.ngspice)
        assert point.side == {"A": 0 if point.edge == "rise" else 1}
    assert all(len(values) == 1 for values in found.values())

    facts = timing.cell_facts("sky130_fd_sc_hd", "ebufn_2")
    job = next(job for job in facts.jobs if job.label == "TE_B_positive_unate")
    header = timing.library_header("sky130_fd_sc_hd")
    with timing.TimingBench(tmp_path / "product", timing.bench_context("hd", "ebufn_2"), header) as cell:
        for side, edge in job.entries:
            for (output_edge, slew), values in found.items():
                if output_edge == edge.output_edge:
                    delay, _ = cell.point("TE_B", dict(side), edge, slew, 5e-15)
                    # the two agreed within 0.07 ps at these slews
                    assert values.pop() == pytest.approx(delay, abs=1e-12), (output_edge, slew)
