import bisect
import io
import json
import os
import shutil
import stat
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from surge import paths

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "paths"
HAND = CASES / "hand.lib"
HAZARD = CASES / "hazard.v"
HD = ROOT / "lib" / "tt" / "surge_sky130_fd_sc_hd__tt_025C_1v80.lib"
LIMITS = paths.read_limits()


def write_tool(folder, name, body):
    """A stand-in for a tool on PATH that runs the real one and edits what it prints."""
    real = shutil.which(name)
    script = folder / name
    script.write_text(f"#!/bin/sh\n{body.format(real=real)}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


# Hand sum of the library's arcs

def bilinear(index_1, index_2, values, x, y):
    column = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    row = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    x0, x1 = index_1[row], index_1[row + 1]
    y0, y1 = index_2[column], index_2[column + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[row][column] + u * (1 - v) * values[row + 1][column]
            + (1 - u) * v * values[row][column + 1] + u * v * values[row + 1][column + 1])


def test_bilinear_off_grid_and_in_the_last_interval():
    index_1, index_2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    values = [[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 19.0]]
    assert bilinear(index_1, index_2, values, 2.0, 20.0) == 7.0
    assert bilinear(index_1, index_2, values, 1.5, 15.0) == pytest.approx((1 + 2 + 3 + 7) / 4)
    assert bilinear(index_1, index_2, values, 3.0, 30.0) == pytest.approx((7 + 11 + 17 + 19) / 4)
    assert bilinear(index_1, index_2, values, 3.0, 20.0) == pytest.approx(12.0)
    assert bilinear(index_1, index_2, values, 2.0, 35.0) == pytest.approx(7 + 0.75 * 4)


def hand_tables():
    library = parse_liberty(HAND.read_text())
    tables = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'),
                       str(timing["related_pin"]).strip('"'), str(timing["timing_sense"]))
                tables[key] = {
                    group.group_name: (
                        [float(x) for x in str(group["index_1"][0]).strip('"').split(",")],
                        [float(x) for x in str(group["index_2"][0]).strip('"').split(",")],
                        [[float(x) for x in str(row).strip('"').split(",")] for row in group["values"]],
                    )
                    for group in timing.groups
                }
    return tables


def arc_value(tables, stage, kind, swap=False):
    """cell_rise or cell_fall (kind "cell"), rise_transition or fall_transition (kind "transition")."""
    sense = "positive_unate" if stage.input_edge == stage.output_edge else "negative_unate"
    edge = stage.output_edge
    if swap:
        edge = "fall" if edge == "rise" else "rise"
    name = f"cell_{edge}" if kind == "cell" else f"{edge}_transition"
    index_1, index_2, values = tables[(stage.cell, stage.output_pin, stage.input_pin, sense)][name]
    return bilinear(index_1, index_2, values, stage.input_slew, stage.output_cap)


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    mapped, yosys_lines = paths.map_design(folder, HAND, "adder4")
    sta_lines = paths.time_paths(folder, HAND, mapped, "adder4")
    return folder, mapped, yosys_lines, sta_lines


def test_hand_library_maps_without_warning(hand_run):
    _, mapped, yosys_lines, sta_lines = hand_run
    assert paths.warning_lines("yosys", yosys_lines) == []
    assert paths.warning_lines("sta", sta_lines) == []
    design = paths.parse_mapped(mapped.read_text(), "adder4")
    assert {instance.cell.split("__")[1] for instance in design.instances} <= {
        "buf_1", "inv_1", "nand2_1", "nor2_1", "xor2_1"}
    assert design.inputs == ["a[0]", "a[1]", "a[2]", "a[3]", "b[0]", "b[1]", "b[2]", "b[3]", "ci"]
    assert design.outputs == ["s[0]", "s[1]", "s[2]", "s[3]", "co"]


def test_longest_path_is_the_hand_sum_of_its_arcs(hand_run):
    _, mapped, _, sta_lines = hand_run
    report = paths.parse_report(sta_lines)
    paths.check_against_design(report, paths.parse_mapped(mapped.read_text(), "adder4"))
    path = report[0]
    assert len(path.stages) >= 4
    tables = hand_tables()

    total = sum(arc_value(tables, stage, "cell") for stage in path.stages)
    swapped = sum(arc_value(tables, stage, "cell", swap=True) for stage in path.stages)
    tolerance = 1e-5
    assert path.arrival == pytest.approx(total, abs=tolerance)
    assert abs(swapped - total) > 100 * tolerance

    # OpenSTA keeps the worst slew of all arcs into a pin, so a stage's own arc gives at most the reported slew
    for stage, following in zip(path.stages, path.stages[1:]):
        assert stage.output_slew >= arc_value(tables, stage, "transition") - 1e-6
        assert following.input_slew == stage.output_slew


def test_hand_library_slews_and_loads_lie_inside_its_tables(hand_run):
    _, _, _, sta_lines = hand_run
    library = paths.read_library(HAND)
    report = paths.parse_report(sta_lines)
    assert paths.outside_tables(library, report) == []

    report[0].stages[0].output_cap = 0.07
    outside = paths.outside_tables(library, report)
    assert len(outside) == 1 and report[0].stages[0].instance in outside[0]


# Limits

def compared(*errors_pct):
    return [paths.Compared(f"path {number}", "a[0]", "s[0]", "rise", "rise", 1.0 + error / 100, 1.0, 1, {})
            for number, error in enumerate(errors_pct)]


def test_locked_limits():
    assert LIMITS == paths.Limits(least_paths=3, worst_error_pct=10.0, warnings=0)


@pytest.mark.parametrize("errors, passes", [
    ((1.0, -2.0, 9.99), True),
    ((1.0, -2.0, 10.01), False),
    ((10.01, 1.0, -2.0), False),
    ((1.0, -9.99, 2.0), True),
    ((1.0, -10.01, 2.0), False),
])
def test_path_error_just_inside_and_just_past_the_limit(errors, passes):
    failures = paths.judge(compared(*errors), [], LIMITS)
    assert (failures == []) is passes


def test_fewer_paths_than_the_least_fail():
    assert paths.judge(compared(1.0, 2.0, 3.0), [], LIMITS) == []
    failures = paths.judge(compared(1.0, 2.0), [], LIMITS)
    assert failures == ["2 paths compared, at least 3"]


@pytest.mark.parametrize("tool, line", [
    ("yosys", "Warning: Replacing memory \\mem with list of registers."),
    ("yosys", "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\")."),
    ("sta", "Warning 465: paths.tcl line 1, -wire_load not allowed for net objects."),
    ("sta", "Warning: hand.lib line 12, default_max_transition is 0.0."),
])
def test_one_warning_line_from_either_tool_fails(tool, line):
    lines = ["ABC: + strash", line, "End of script."]
    warnings = paths.warning_lines(tool, lines)
    assert warnings == [f"{tool}: {line}"]
    assert paths.judge(compared(1.0, 2.0, 3.0), warnings, LIMITS) == [
        "1 warning lines from Yosys or OpenSTA, at most 0"]


def test_worst_error_is_the_largest_magnitude_in_either_order():
    assert paths.worst_error(compared(3.0, -7.0, 5.0)) == pytest.approx(-7.0)
    assert paths.worst_error(compared(-3.0, 7.0, -5.0)) == pytest.approx(7.0)


@pytest.mark.parametrize("text", [
    "[paths]\nleast_paths = 3\nworst_error_pct = 10\n",
    "[paths]\nleast_paths = 3\nworst_error_pct = \"10\"\nwarnings = 0\n",
    "[paths]\nleast_paths = 3.5\nworst_error_pct = 10\nwarnings = 0\n",
    "[path]\nleast_paths = 3\nworst_error_pct = 10\nwarnings = 0\n",
    "[paths]\nleast_paths = 3\nworst_error_pct = 10\nwarnings = 0\n[paths]\n",
    "[paths]\nleast_paths = 3\nworst_error_pct = 10 %\nwarnings = 0\n",
])
def test_garbled_limits_fail(tmp_path, text):
    limits = tmp_path / "paths.toml"
    limits.write_text(text)
    with pytest.raises(paths.PathsError):
        paths.read_limits(limits)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(paths.PathsError, match="cannot read limits"):
        paths.read_limits(tmp_path / "paths.toml")


# Report and netlist parsing

def test_garbled_report_lines_fail(hand_run):
    _, _, _, sta_lines = hand_run
    first = sta_lines.index("(Path is unconstrained)") + 1
    good = sta_lines[:first]
    assert len(paths.parse_report(good)) == 1

    rows = [number for number, line in enumerate(good) if line.endswith(")") and "/" in line]
    cases = {
        "number": (rows[1], lambda line: line.replace("0.", "O.", 1)),
        "edge": (rows[1], lambda line: line.replace(" ^ ", " ~ ").replace(" v ", " ~ ")),
        "delay": (rows[1], lambda line: line.replace(line.split()[2], "9.999999", 1)),
        "extra": (rows[0], lambda line: line + "\nthe report carries on"),
        "closing": (first - 1, lambda line: ""),
    }
    for name, (row, edit) in cases.items():
        lines = list(good)
        lines[row:row + 1] = edit(lines[row]).split("\n")
        with pytest.raises(paths.PathsError):
            paths.parse_report(lines)
            pytest.fail(f"garbled {name} passed")

    with pytest.raises(paths.PathsError, match="no path"):
        paths.parse_report([""])
    with pytest.raises(paths.PathsError):
        paths.parse_report(["No paths found."])


def test_garbled_netlist_lines_fail(hand_run):
    _, mapped, _, _ = hand_run
    text = mapped.read_text()
    paths.parse_mapped(text, "adder4")
    for edit in (
        lambda text: text.replace("endmodule", "  assign s[0] = ci;\nendmodule"),
        lambda text: text.replace(".A(", ".A (", 1),
        lambda text: text.replace("module adder4", "module adder5"),
        lambda text: text.replace("  input ci;\n", ""),
    ):
        with pytest.raises(paths.PathsError):
            paths.parse_mapped(edit(text), "adder4")


# Sensitisation on a two-gate netlist

def two_gates():
    """n1 = nand2(a, b), y = a21oi(A1=c, A2=d, B1=n1)."""
    design = paths.Design(
        inputs=["a", "b", "c", "d"], outputs=["y"],
        instances=[paths.Instance("g1", "nand2", {"A": "a", "B": "b", "Y": "n1"}),
                   paths.Instance("g2", "a21oi", {"A1": "c", "A2": "d", "B1": "n1", "Y": "y"})])
    logic_of = {
        "nand2": paths.truth_table("nand2", ["A", "B"], "Y", "!(A&B)"),
        "a21oi": paths.truth_table("a21oi", ["A1", "A2", "B1"], "Y", "!((A1&A2) | B1)"),
    }
    return design, logic_of


def two_gate_path(start_edge, middle_edge, end_edge):
    stages = [paths.Stage("g1", "nand2", "A", "Y", start_edge, middle_edge, 0.1, 0.01, 0.1, 0.05),
              paths.Stage("g2", "a21oi", "B1", "Y", middle_edge, end_edge, 0.1, 0.01, 0.1, 0.07)]
    return paths.TimedPath("a", "y", start_edge, end_edge, 0.1, 0.12, stages)


def test_every_side_vector_of_a_path_is_found():
    design, logic_of = two_gates()
    vectors = paths.sensitise(design, logic_of, two_gate_path("rise", "fall", "rise")).vectors
    assert [vector.side for vector in vectors] == [
        (("g1", "B", 1), ("g2", "A1", 0), ("g2", "A2", 0)),
        (("g1", "B", 1), ("g2", "A1", 0), ("g2", "A2", 1)),
        (("g1", "B", 1), ("g2", "A1", 1), ("g2", "A2", 0)),
    ]
    assert [dict(vector.levels) for vector in vectors] == [
        {"b": 1, "c": 0, "d": 0}, {"b": 1, "c": 0, "d": 1}, {"b": 1, "c": 1, "d": 0}]


def test_edges_no_vector_gives_are_a_false_path():
    design, logic_of = two_gates()
    assert paths.sensitise(design, logic_of, two_gate_path("rise", "rise", "fall")).vectors == []


def test_a_side_pin_that_moves_with_the_start_is_refused():
    design, logic_of = two_gates()
    design.instances[1].pins["A1"] = "a"
    assert paths.sensitise(design, logic_of, two_gate_path("rise", "fall", "rise")).vectors == []


def test_unknown_inputs_give_a_known_output_only_when_the_others_fix_it():
    nand2 = paths.truth_table("nand2", ["A", "B"], "Y", "!(A&B)")
    assert nand2.value({"A": 0, "B": None}) == 1
    assert nand2.value({"A": None, "B": 0}) == 1
    assert nand2.value({"A": 1, "B": None}) is None
    assert nand2.value({"A": None, "B": None}) is None
    xor2 = paths.truth_table("xor2", ["A", "B"], "X", "(A&!B) | (!A&B)")
    assert xor2.value({"A": 0, "B": None}) is None
    a21oi = paths.truth_table("a21oi", ["A1", "A2", "B1"], "Y", "!((A1&A2) | B1)")
    assert a21oi.value({"A1": 0, "A2": None, "B1": 0}) == 1
    assert a21oi.value({"A1": None, "A2": None, "B1": 1}) == 0
    assert a21oi.value({"A1": 1, "A2": None, "B1": 0}) is None


# The reconvergent case: s = nand(a, !a) through five inverters glitches low
# when a rises, and y = nand3(!a, s, c) then rises through s long before the
# three-inverter path gets there

def hazard_design():
    design = paths.parse_mapped(HAZARD.read_text(), "hazard")
    library = paths.read_library(HD)
    logic_of = {cell: paths.cell_logic(library, cell) for cell in {i.cell for i in design.instances}}
    return design, logic_of


def hazard_path(end, start_edge, route):
    """A path from a through instances named in route, each entered on pin A."""
    design, logic_of = hazard_design()
    stages, edge = [], start_edge
    for name in route:
        instance = design.instance(name)
        output = logic_of[instance.cell].output
        out_edge = "fall" if edge == "rise" else "rise"
        stages.append(paths.Stage(name, instance.cell, "A", output, edge, out_edge, 0.1, 0.01, 0.1, 0.05))
        edge = out_edge
    return paths.TimedPath("a", end, start_edge, edge, 0.1, 0.05 * len(stages), stages)


def test_a_side_input_that_only_returns_to_its_level_is_refused():
    design, logic_of = hazard_design()
    path = hazard_path("y", "rise", ["_10_", "_11_", "_12_", "_16_"])
    result = paths.sensitise(design, logic_of, path)
    assert result.vectors == []
    assert result.reason == "each of the 2 vectors that move it leaves a side input depending on a: _16_/B (2)"

    # s is high before and after the edge, which the old rule took as holding still
    for b in (0, 1):
        before = paths.evaluate_design(design, logic_of, {"a": 0, "b": b, "c": 1})
        after = paths.evaluate_design(design, logic_of, {"a": 1, "b": b, "c": 1})
        unknown = paths.evaluate_design(design, logic_of, {"a": None, "b": b, "c": 1})
        assert before["s"] == after["s"] == 1
        assert unknown["s"] is None and unknown["_02_"] is None


def test_the_same_chain_with_an_independent_side_input_is_taken():
    design, logic_of = hazard_design()
    path = hazard_path("z", "rise", ["_10_", "_11_", "_12_", "_17_"])
    result = paths.sensitise(design, logic_of, path)
    assert result.reason == ""
    assert [vector.side for vector in result.vectors] == [(("_17_", "B", 1),)]
    assert [dict(vector.levels) for vector in result.vectors] == [{"b": 1, "c": 0}]


def test_edges_that_no_vector_gives_have_their_reason():
    design, logic_of = hazard_design()
    path = hazard_path("y", "rise", ["_10_", "_11_", "_12_", "_16_"])
    path.stages[-1].output_edge = path.end_edge = "fall"
    assert paths.sensitise(design, logic_of, path) == paths.Sensitisation(
        [], "no input vector moves it with these edges")


def test_too_many_inputs_to_enumerate_fail(monkeypatch):
    design, logic_of = hazard_design()
    monkeypatch.setattr(paths, "MOST_INPUTS", 3)
    assert len(paths.InputCases(design, logic_of).of("a")) == 4
    monkeypatch.setattr(paths, "MOST_INPUTS", 2)
    with pytest.raises(paths.PathsError, match="3 inputs, at most 2"):
        paths.InputCases(design, logic_of)


def test_a_loop_fails():
    design, logic_of = hazard_design()
    design.instances[0].pins["A"] = "_04_"
    with pytest.raises(paths.PathsError, match="loop"):
        paths.InputCases(design, logic_of)


@pytest.mark.parametrize("delays", [(0.20e-9, 0.35e-9, 0.25e-9), (0.35e-9, 0.20e-9, 0.25e-9),
                                    (0.25e-9, 0.20e-9, 0.35e-9)])
def test_the_slowest_vector_is_taken(delays):
    design, logic_of = two_gates()
    path = two_gate_path("rise", "fall", "rise")
    vectors = paths.sensitise(design, logic_of, path).vectors
    outcomes = [(vector, (delay, [delay / 2, delay / 2])) for vector, delay in zip(vectors, delays)]
    result = paths.settle(path, outcomes)
    slow = delays.index(max(delays))
    assert result.spice_ns == pytest.approx(0.35)
    assert result.slowest_vector == dict(vectors[slow].levels)
    assert result.vectors == 3
    assert result.error_pct == pytest.approx((0.12 - 0.35) / 0.35 * 100)


# Per output

@pytest.mark.parametrize("arrivals, index", [
    ((0.3, 0.5, 0.4), 1), ((0.5, 0.3, 0.4), 0), ((0.3, 0.4, 0.5), 2), ((0.4, 0.4, 0.3), 0)])
def test_longest_in_every_order(arrivals, index):
    assert paths.longest(list(arrivals)) == index


def test_longest_of_nothing_fails():
    with pytest.raises(ValueError):
        paths.longest([])


def candidate(end, arrival, stages, reason=""):
    route = [paths.Stage(f"_{n}_", "inv", "A", "Y", "rise", "fall", 0.1, 0.01, 0.1, arrival / stages)
             for n in range(stages)]
    vectors = [] if reason else [paths.Vector((), ())]
    return paths.Candidate(paths.TimedPath("a", end, "rise", "fall", 0.1, arrival, route),
                           paths.Sensitisation(vectors, reason))


def compared_path(end, sta_ns, stages):
    return paths.Compared(f"a rise -> {end} fall {sta_ns}", "a", end, "rise", "fall", sta_ns, sta_ns, 1, {},
                          [sta_ns / stages] * stages, [sta_ns / stages] * stages, "case")


@pytest.mark.parametrize("flip", [False, True])
def test_each_output_shows_its_longest_compared_and_reported_paths(flip):
    reported = [candidate("y", 0.5, 6, "no input vector moves it with these edges"), candidate("y", 0.4, 4),
                candidate("y", 0.3, 3)]
    done = [compared_path("y", 0.3, 3), compared_path("y", 0.4, 4), compared_path("z", 0.2, 2)]
    if flip:
        reported.reverse()
        done.reverse()
    rows = paths.output_rows(["y", "z"], {"y": reported, "z": [candidate("z", 0.2, 2)]}, done)
    assert rows[0]["reported_paths"] == 3 and rows[0]["false_paths"] == 1
    assert rows[0]["longest_reported"]["stages"] == 6
    assert rows[0]["longest_reported"]["false"] == "no input vector moves it with these edges"
    assert rows[0]["compared"]["stages"] == 4 and rows[0]["compared"]["sta_ns"] == 0.4
    assert rows[1]["compared"]["stages"] == 2 and rows[1]["longest_reported"]["false"] is None


def test_an_output_without_a_compared_path_is_shown_and_fails():
    rows = paths.output_rows(["y"], {"y": [candidate("y", 0.5, 6, "no input vector moves it")]}, [])
    assert rows[0]["compared"] is None
    assert paths.judge(compared(1.0, 2.0, 3.0), [], LIMITS, ["y"]) == ["output y: no sensitised path compared"]


# The command, with the transistor runs replaced

def fake_simulate(error_pct):
    def simulate(folder, timing, design, logic_of, path, vector, label):
        delay = path.arrival / (1 + error_pct / 100) * 1e-9
        return delay, [stage.delay / (1 + error_pct / 100) * 1e-9 for stage in path.stages]
    return simulate


def run_main(tmp_path, *extra):
    status = paths.main(["--lib", str(HAND), "--form", "hd", "--build", str(tmp_path / "build"), *extra])
    record = json.loads((tmp_path / "build" / "checks" / "paths_hand.json").read_text())
    return status, record


def test_check_passes_inside_the_limits(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "simulate", fake_simulate(9.9))
    status, record = run_main(tmp_path)
    assert status == 0 and record["status"] == "pass"
    assert record["check"] == "paths_hand"
    assert [part["design"] for part in record["designs"]] == ["adder4", "compare4"]
    for part in record["designs"]:
        assert len(part["paths"]) >= 3 and part["failures"] == [] and part["warnings"] == []
        assert all(row["compared"] is not None for row in part["outputs"])
        assert all(item["reason"] for item in part["false_paths"])
    assert [row["output"] for row in record["designs"][1]["outputs"]] == ["gt", "eq", "lt", "parity"]
    assert len(record["paths"]) == sum(len(part["paths"]) for part in record["designs"])
    assert {item["design"] for item in record["paths"]} == {"adder4", "compare4"}
    assert record["worst_error_pct"] == pytest.approx(9.9)


def test_check_fails_past_the_limits(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "simulate", fake_simulate(10.1))
    status, record = run_main(tmp_path)
    assert status == 1 and record["status"] == "fail"
    assert all(part["failures"] for part in record["designs"])


@pytest.mark.parametrize("tool", ["yosys", "sta"])
def test_check_fails_on_a_warning_line(tmp_path, monkeypatch, tool):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    write_tool(bin_folder, tool, '"{real}" "$@"; status=$?; echo "Warning: made up for the test"; exit $status')
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(paths, "simulate", fake_simulate(1.0))
    status, record = run_main(tmp_path)
    assert status == 1 and record["status"] == "fail"
    for part in record["designs"]:
        assert part["warnings"] and set(part["warnings"]) == {f"{tool}: Warning: made up for the test"}
        assert any("warning lines" in failure for failure in part["failures"])


def test_check_fails_on_a_garbled_report_line(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    write_tool(bin_folder, "sta", '"{real}" "$@" | sed "s/data arrival time/data arival time/"')
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(paths, "simulate", fake_simulate(1.0))
    status, record = run_main(tmp_path)
    assert status == 2 and record["status"] == "fail"
    assert "unparsed line" in record["error"]


@pytest.mark.parametrize("tool", ["yosys", "sta"])
def test_check_fails_without_a_tool(tmp_path, monkeypatch, tool):
    monkeypatch.setattr(paths, tool.upper(), str(tmp_path / tool))
    monkeypatch.setattr(paths, "simulate", fake_simulate(1.0))
    status, record = run_main(tmp_path)
    assert status == 2 and record["status"] == "fail"
    assert "is not on PATH" in record["error"]


def test_check_fails_when_a_tool_fails(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    write_tool(bin_folder, "sta", '"{real}" "$@"; exit 1')
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(paths, "simulate", fake_simulate(1.0))
    status, record = run_main(tmp_path)
    assert status == 2 and "exit status 1" in record["error"]


def test_check_fails_without_its_limits(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "simulate", fake_simulate(1.0))
    status, record = run_main(tmp_path, "--limits", str(tmp_path / "paths.toml"))
    assert status == 2 and "cannot read limits" in record["error"]


def test_a_failed_transient_fails_the_check(tmp_path, monkeypatch):
    def broken(*arguments):
        raise paths.spice.SpiceError("timestep too small")
    monkeypatch.setattr(paths, "simulate", broken)
    status, record = run_main(tmp_path)
    assert status == 2 and "timestep too small" in record["error"]


def test_a_missing_design_fails(tmp_path):
    with pytest.raises(paths.PathsError, match="no design"):
        paths.map_design(tmp_path, HAND, "nokit")


# Every output, on the reconvergent case with the transistor runs replaced

def check_case(tmp_path, text):
    mapped = tmp_path / "hazard.v"
    mapped.write_text(text)
    run = paths.prepare(HD, "hd", 2, out=io.StringIO())
    return paths.check_mapped(run, "hazard", mapped, tmp_path)


def test_an_output_no_path_of_which_is_sensitised_fails_the_check(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "simulate", fake_simulate(1.0))
    failures, part = check_case(tmp_path, HAZARD.read_text().replace(".C(c)", ".C(s)"))
    assert failures == ["output y: no sensitised path compared"]
    assert part["outputs"][0]["compared"] is None
    # OpenSTA has fewer than MORE_PATHS paths to y, so one more round sees them all
    assert sorted(path.name for path in tmp_path.glob("sta*.out")) == ["sta.out", "sta_32.out"]


def test_the_rounds_stop_at_the_most_paths(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "simulate", fake_simulate(1.0))
    monkeypatch.setattr(paths, "MORE_PATHS", 1)
    monkeypatch.setattr(paths, "MOST_PATHS", 4)
    failures, part = check_case(tmp_path, HAZARD.read_text().replace(".C(c)", ".C(s)"))
    assert failures == ["output y: no sensitised path compared"]
    assert part["outputs"][0]["reported_paths"] == 4
    assert sorted(path.name for path in tmp_path.glob("sta*.out")) == ["sta.out", "sta_1.out", "sta_4.out"]


def test_an_output_is_asked_for_again_until_a_sensitised_path_turns_up(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "simulate", fake_simulate(1.0))
    monkeypatch.setattr(paths, "ENDPOINT_PATHS", 1)
    failures, part = check_case(tmp_path, HAZARD.read_text())
    assert failures == ["2 paths compared, at least 3"]
    y, z = part["outputs"]
    assert y["longest_reported"]["stages"] == 7 and y["longest_reported"]["false"]
    assert y["compared"]["label"] == "c fall -> y rise through _16_/C:f"
    assert y["reported_paths"] > 1
    assert z["reported_paths"] == 1 and z["compared"]["stages"] == 4


def test_a_stray_output_in_a_later_round_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "simulate", fake_simulate(1.0))
    monkeypatch.setattr(paths, "ENDPOINT_PATHS", 1)
    original = paths.time_paths

    def every_output(folder, liberty, mapped, top, outputs=(), count=None, log_name="sta.out"):
        return original(folder, liberty, mapped, top, (), count, log_name)
    monkeypatch.setattr(paths, "time_paths", every_output)
    with pytest.raises(paths.PathsError, match="reported paths to z, asked for y"):
        check_case(tmp_path, HAZARD.read_text())


# The transistor runs

def test_ramp_follows_the_slew_convention():
    timing = paths.Timing(1.8, 25.0, 0.75, {"slew_lower_threshold_rise": 0.2, "slew_upper_threshold_rise": 0.8},
                          [], "hdll")
    assert paths.ramp_seconds(timing, 0.1, "rise") == pytest.approx(0.125e-9, rel=1e-9, abs=0)


def test_whole_check_with_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "GROUP_PATHS", 12)
    monkeypatch.setattr(paths, "ENDPOINT_PATHS", 12)
    status, record = run_main(tmp_path)
    assert status in (0, 1)
    assert record["warnings"] == []
    for part in record["designs"]:
        assert part["reported_paths"] == 12
        assert len(part["paths"]) >= 3
        assert all(row["compared"] is not None for row in part["outputs"])
    for item in record["paths"]:
        assert 0.1 < item["spice_ns"] < 2.0
        assert sum(item["spice_stages_ns"]) == pytest.approx(item["spice_ns"], rel=1e-6)


def test_the_reconvergent_case_with_ngspice(tmp_path):
    # The earlier rule took a side input that ends where it began as held, and
    # compared a rise -> y rise at +49.8 % (OpenSTA 0.2112 ns, ngspice 0.1410 ns).
    failures, part = check_case(tmp_path, HAZARD.read_text())
    assert failures == []
    assert {"label": "a rise -> y rise through _10_/A:r _11_/A:f _12_/A:r _16_/A:f",
            "reason": "each of the 2 vectors that move it leaves a side input depending on a: _16_/B (2)"} \
        in part["false_paths"]
    assert {item["label"].split(" through")[0] for item in part["paths"]} >= {"a rise -> z rise", "c fall -> y rise"}


def test_a_relative_build_folder_works(tmp_path, monkeypatch):
    # the tools run inside the check's folder, so a relative --build once sent Yosys a path it could not open
    monkeypatch.setattr(paths, "simulate", fake_simulate(1.0))
    monkeypatch.chdir(tmp_path)
    status = paths.main(["--lib", str(HAND), "--form", "hd", "--build", "build"])
    record = json.loads((tmp_path / "build" / "checks" / "paths_hand.json").read_text())
    assert status == 0 and record["status"] == "pass"


def test_a_record_that_cannot_be_written_exits_1_with_a_message(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(paths, "run_check", lambda *arguments: (True, {"paths": []}))
    build = tmp_path / "build"
    build.mkdir()
    (build / "checks").write_text("a file where the records' folder should be\n")
    assert paths.main(["--lib", str(tmp_path / "any.lib"), "--form", "hd", "--build", str(build)]) == 1
    err = capsys.readouterr().err
    assert "cannot write" in err and "run the check again" in err
