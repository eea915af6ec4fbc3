import json
import math
import shutil

import pytest

from surge import histogram, kit, timing_report
from surge.timing_report import ReportError

FIXTURES = __import__("pathlib").Path(__file__).parent / "fixtures" / "timing_report"


# bins

def test_bins_put_an_edge_value_in_the_bin_above():
    counts = histogram.bins([-5.001, -5.0, -0.001, 0.0, 4.999, 5.0], (-5.0, 0.0, 5.0))
    assert counts == [1, 2, 2, 1]


def test_bins_refuse_edges_out_of_order():
    with pytest.raises(ValueError):
        histogram.bins([1.0], (0.0, 5.0, 2.0))


@pytest.mark.parametrize("values", [[-12.0, 3.0], [3.0, -12.0]])
def test_the_worst_is_the_largest_magnitude_in_either_order(values):
    head = timing_report.histogram_lines("t", values, (0.0,), "%")[0]
    assert "worst -12%" in head


def test_a_histogram_of_nothing_fails():
    with pytest.raises(ReportError):
        timing_report.histogram_lines("t", [], (0.0,), "%")


# signoff's arcs items

def test_arc_error_matches_what_signoff_printed():
    report = json.loads((FIXTURES / "trial_arcs.json").read_text())
    errors = timing_report.arc_errors(report, "trial")
    # signoff printed -13.5 % for 87.06 ps against 100.7 ps, and -28.1 % for 65.47 ps against 91.11 ps
    assert errors[0] == pytest.approx(-13.5, abs=0.1)
    assert errors[4] == pytest.approx(-28.1, abs=0.1)
    assert len(errors) == 8


@pytest.mark.parametrize("simulated", [[100.0, 90.0], [90.0, 100.0]])
def test_arc_error_takes_the_slowest_side_state_in_either_order(simulated):
    report = {"checks": {"arcs": {"items": [{"name": "c/tt/delay/A-Y/rise", "table_ps": 110.0,
                                             "ngspice_ps": simulated}]}}}
    assert timing_report.arc_errors(report, "r") == [pytest.approx(10.0)]


@pytest.mark.parametrize("simulated", [[100.0, 90.0], [90.0, 100.0]])
def test_slew_error_takes_the_nearest_side_state_in_either_order(simulated):
    report = {"checks": {"arcs": {"items": [{"name": "c/tt/slew/A-Y/rise", "table_ps": 92.0,
                                             "ngspice_ps": simulated}]}}}
    assert timing_report.arc_errors(report, "r") == [pytest.approx(100 * 2 / 90)]


@pytest.mark.parametrize("report", [
    {},
    {"checks": {}},
    {"checks": {"arcs": {"items": []}}},
    {"checks": {"arcs": {"items": [{"name": "x", "table_ps": "fast", "ngspice_ps": [1.0]}]}}},
    {"checks": {"arcs": {"items": [{"name": "x", "table_ps": 1.0, "ngspice_ps": []}]}}},
    {"checks": {"arcs": {"items": [{"name": "x", "table_ps": 1.0, "ngspice_ps": [0.0]}]}}},
    {"checks": {"arcs": {"items": [{"name": "x", "table_ps": 1.0, "ngspice_ps": [1.0, "slow"]}]}}},
    {"checks": {"arcs": {"items": [{"name": "x", "table_ps": float("nan"), "ngspice_ps": [1.0]}]}}},
])
def test_garbled_arcs_sections_fail(report):
    with pytest.raises(ReportError):
        timing_report.arc_errors(report, "r")


# signoff's reference table

def test_reference_error_is_ours_over_the_kits(tmp_path):
    errors = timing_report.reference_errors(FIXTURES / "trial_reference.csv")
    # first entry: own 82.0633 ps, kit 102.304 ps
    assert errors[0] == pytest.approx(100 * (82.0633 - 102.304) / 102.304)
    assert len(errors) == 16


@pytest.mark.parametrize("text", [
    "",
    "cell,arc,own_ps,kit_ps\nc,a,1.0\n",
    "cell,arc,own_ps,kit_ps\nc,a,1.0,fast\n",
    "cell,arc,own,kit\nc,a,1.0,2.0\n",
])
def test_garbled_reference_tables_fail(tmp_path, text):
    path = tmp_path / "reference.tt.csv"
    path.write_text(text)
    with pytest.raises(ReportError):
        timing_report.reference_errors(path)


def test_a_missing_reference_table_fails(tmp_path):
    with pytest.raises(ReportError):
        timing_report.reference_errors(tmp_path / "none.csv")


# our own checks

def test_bench_ratios(tmp_path):
    path = tmp_path / "timing_points.csv"
    path.write_text("table,ratio\ncell_rise,0.25\ncell_fall,1.01\n")
    assert timing_report.bench_ratios(path) == [0.25, 1.01]


@pytest.mark.parametrize("text", ["table,ratio\n", "table,ratio\ncell_rise,-0.1\n", "table,ratio\ncell_rise,x\n",
                                  "table\ncell_rise\n"])
def test_garbled_bench_files_fail(tmp_path, text):
    path = tmp_path / "timing_points.csv"
    path.write_text(text)
    with pytest.raises(ReportError):
        timing_report.bench_ratios(path)


def test_each_cell_needs_exactly_one_bench_file(tmp_path):
    (tmp_path / "spec" / "timing_inv_1" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "timing_inv_1" / "tt" / "timing_points.csv").write_text("ratio\n0.1\n")
    assert timing_report.bench_files(tmp_path, ["inv_1"])
    with pytest.raises(ReportError):
        timing_report.bench_files(tmp_path, ["inv_1", "inv_2"])


def test_path_errors(tmp_path):
    path = tmp_path / "paths.json"
    path.write_text(json.dumps({"paths": [{"error_pct": 3.5}, {"error_pct": -1.0}]}))
    assert timing_report.path_errors(path) == [3.5, -1.0]
    path.write_text(json.dumps({"paths": []}))
    with pytest.raises(ReportError):
        timing_report.path_errors(path)
    path.write_text(json.dumps({"paths": [{"error": 1}]}))
    with pytest.raises(ReportError):
        timing_report.path_errors(path)


# the stand-in record of a left-out three-state cell

def spec_report(states):
    return {"checks": {"spec": {"items": [{"name": f"ebufn_2_{row}", "status": state}
                                          for row, state in states.items()]}}}


def test_timing_rows_pass_only_when_all_three_pass():
    rows = {"timing_points": "pass", "timing_skipped": "pass", "timing_worst": "pass"}
    assert timing_report.timing_rows_passed(spec_report(rows), "ebufn_2", "r")
    for row in rows:
        assert not timing_report.timing_rows_passed(spec_report(dict(rows, **{row: "fail"})), "ebufn_2", "r")


@pytest.mark.parametrize("report", [
    {},
    {"checks": {"spec": {}}},
    spec_report({"timing_points": "pass", "timing_skipped": "pass"}),
    {"checks": {"spec": {"items": [{"name": "ebufn_2_timing_worst", "status": "pass"}] * 2 + [
        {"name": "ebufn_2_timing_points", "status": "pass"}, {"name": "ebufn_2_timing_skipped", "status": "pass"}]}}},
])
def test_missing_or_doubled_timing_rows_fail(report):
    with pytest.raises(ReportError):
        timing_report.timing_rows_passed(report, "ebufn_2", "r")


def test_stand_in_record_is_written_with_this_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SURGE_RUN", "run-1")
    (tmp_path / "signoff" / "hd").mkdir(parents=True)
    rows = {"timing_points": "pass", "timing_skipped": "pass", "timing_worst": "fail"}
    (tmp_path / "signoff" / "hd" / "report.json").write_text(json.dumps(spec_report(rows)))
    assert not timing_report.record_stand_in(tmp_path / "signoff", tmp_path / "checks", "hd", "ebufn_2")
    record = json.loads((tmp_path / "checks" / "three_state_hd.json").read_text())
    assert record == {"check": "three_state_hd", "status": "fail", "run": "run-1"}


# disable delays against the kit's

CASES = FIXTURES.parent.parent / "cases" / "timing_report"


def cell_of(path):
    from liberty.parser import parse_liberty

    return parse_liberty(path.read_text()).get_groups("cell")[0]


def test_disable_errors_at_the_kits_points_only():
    errors = timing_report.disable_errors(cell_of(CASES / "own_disable.lib"), cell_of(CASES / "kit_disable.lib"), "t")
    # cell_fall equal everywhere; cell_rise +10 % at the first point and -25 % at the last, the added row ignored
    assert sorted(errors) == pytest.approx(sorted([0, 0, 0, 0, 10.0, 0, 0, -25.0]))


def test_a_kit_point_we_lack_fails(tmp_path):
    text = (CASES / "own_disable.lib").read_text().replace('index_2 ("0.003, 0.01");', 'index_2 ("0.004, 0.01");', 1)
    path = tmp_path / "own.lib"
    path.write_text(text)
    with pytest.raises(ReportError, match="no entry of ours"):
        timing_report.disable_errors(cell_of(path), cell_of(CASES / "kit_disable.lib"), "t")


def test_no_disable_table_of_ours_fails(tmp_path):
    text = (CASES / "own_disable.lib").read_text().replace("three_state_disable", "three_state_enable")
    path = tmp_path / "own.lib"
    path.write_text(text)
    with pytest.raises(ReportError, match="we have no table"):
        timing_report.disable_errors(cell_of(path), cell_of(CASES / "kit_disable.lib"), "t")


def test_driven_tables_leave_the_disable_arc_out():
    errors = timing_report.driven_errors(cell_of(CASES / "kit_disable.lib"), cell_of(CASES / "kit_disable.lib"), "t")
    assert errors == [0.0] * 4


def test_kit_groups_split_by_edge_are_read_as_one(tmp_path):
    text = (CASES / "kit_disable.lib").read_text().replace('timing_type : "three_state_disable";',
                                                            'timing_type : "three_state_disable_rise";')
    path = tmp_path / "kit.lib"
    path.write_text(text)
    errors = timing_report.disable_errors(cell_of(CASES / "own_disable.lib"), cell_of(path), "t")
    assert len(errors) == 8


def test_summary_rows_read_the_figures_and_arcs_items(tmp_path):
    (tmp_path / "signoff" / "hd").mkdir(parents=True)
    report = {"figures": {"kit_median_error_tt_plain_pct": 8.25, "spec.inv_1_timing_points": 400.0,
                          "spec.inv_1_timing_worst": 0.63, "spec.ebufn_2_timing_points": 504.0,
                          "spec.ebufn_2_timing_worst": 0.59},
              "checks": {"arcs": {"items": [
                  {"name": "sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise", "status": "pass"},
                  {"name": "sky130_fd_sc_hd__inv_1/tt/slew/A-Y/rise", "status": "fail"}]}}}
    (tmp_path / "signoff" / "hd" / "report.json").write_text(json.dumps(report))
    (tmp_path / "checks").mkdir()
    (tmp_path / "checks" / "paths_lib.json").write_text(json.dumps(
        {"worst_error_pct": 2.5, "paths": [{"error_pct": 2.5}, {"error_pct": -1.0}, {"error_pct": 0.5}]}))
    rows, median, paths, worst = timing_report.summary_rows(
        tmp_path / "signoff", tmp_path / "checks", "hd", ["inv_1", "ebufn_2"], "lib")
    assert rows == [("inv_1", 400, 0.63, "1 of 2"), ("ebufn_2", 504, 0.59, "none, left out (three-state library)")]
    assert (median, paths, worst) == (8.25, 3, 2.5)
    del report["figures"]["spec.inv_1_timing_worst"]
    (tmp_path / "signoff" / "hd" / "report.json").write_text(json.dumps(report))
    with pytest.raises(ReportError, match="no figure spec.inv_1_timing_worst"):
        timing_report.summary_rows(tmp_path / "signoff", tmp_path / "checks", "hd", ["inv_1"], "lib")


# negative entries of our libraries

HD = "sky130_fd_sc_hd"


def test_negative_entries_are_listed_with_the_kits_value():
    entries = timing_report.library_negatives(CASES / "negative.lib", HD)
    found = [(entry.cell, entry.arc, entry.key[4], round(entry.slew_ns, 6), round(entry.load_ff, 4),
              round(entry.value_ps, 4), entry.kit_ps and round(entry.kit_ps, 1)) for entry in entries]
    # the kit gives +33.2 ps where our committed hd library gives -27.4 ps; 0.0 is not negative, -1e-7 ns is
    assert found == [
        (f"{HD}__nand2_1", "A to Y, negative_unate", "cell_fall", 1.5, 0.5, -27.4151, 33.2),
        (f"{HD}__nand2_1", "A to Y, negative_unate", "cell_fall", 1.5, 0.8113, -11.1411, None),
        (f"{HD}__nand2_1", "A to Y, negative_unate", "fall_transition", 1.5, 0.5, -0.0001, 151.1),
    ]


@pytest.mark.parametrize("first, second", [("0.030", "0.040"), ("0.040", "0.030")])
def test_the_kits_value_is_its_slowest_side_state_in_either_order(tmp_path, first, second):
    text = (CASES / "kit_split.lib").read_text()
    head, tail = text.split('"0.040, 0.05"')
    text = head.replace('"0.030, 0.05"', f'"{first}, 0.05"') + f'"{second}, 0.05"' + tail
    path = tmp_path / "kit.lib"
    path.write_text(text)
    scales = (1e-9, 1e-12)
    entries = timing_report.negative_entries(cell_of(CASES / "negative.lib"), scales, "t")
    found = timing_report.kit_values(entries, cell_of(path), scales, "k")
    # the scalar transition and a point off the kit's grid have no kit value
    assert [entry.kit_ps for entry in found] == [pytest.approx(40.0), None, None]


def spoiled(tmp_path, old, new):
    text = (CASES / "negative.lib").read_text()
    assert old in text
    path = tmp_path / "negative.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, error, message", [
    ('"0.0, 0.01", "-0.0274151, -0.0111411"', '"-0.0274151, -0.0111411"', ReportError, "values are"),
    ('"-0.0274151, -0.0111411"', '"-0.0274151"', ReportError, "unreadable table"),
    ('"-0.0274151, -0.0111411"', '"-0.0274151, slow"', ReportError, "unreadable table"),
    ('time_unit : "1ns";', 'time_unit : "1fortnight";', kit.KitError, "time_unit"),
    ('capacitive_load_unit (1, "pf");', "", kit.KitError, "capacitive_load_unit"),
    ('cell ("sky130_fd_sc_hd__inv_1")', 'cell ("sky130_fd_sc_hd__nocell_1")', None, None),
    ('cell ("sky130_fd_sc_hd__nand2_1")', 'cell ("sky130_fd_sc_hd__nocell_1")', kit.KitError, "nocell_1 is not in"),
])
def test_garbled_libraries_fail_the_negative_listing(tmp_path, old, new, error, message):
    path = spoiled(tmp_path, old, new)
    if error is None:
        # a cell the kit lacks is not looked up when it has no negative entry
        assert len(timing_report.library_negatives(path, HD)) == 3
        return
    with pytest.raises(error, match=message):
        timing_report.library_negatives(path, HD)


def test_a_missing_or_empty_library_fails_the_negative_listing(tmp_path):
    with pytest.raises(kit.KitError, match="cannot read"):
        timing_report.library_negatives(tmp_path / "absent.lib", HD)
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n    time_unit : "1ns";\n}\n')
    with pytest.raises(ReportError, match="no cell groups"):
        timing_report.library_negatives(path, HD)


def test_negative_lines_give_a_row_an_entry():
    entries = timing_report.library_negatives(CASES / "negative.lib", HD)
    lines = timing_report.negative_lines("negative.lib", entries, f"{HD}__")
    assert lines[0] == "negative.lib: 3 negative entries (not gated)"
    assert lines[1].split() == ["cell", "arc", "table", "slew", "(ns)", "load", "(fF)", "ours", "(ps)", "kit", "(ps)"]
    assert lines[2].split() == ["nand2_1", "A", "to", "Y,", "negative_unate", "cell_fall", "1.5", "0.5", "-27.4",
                                "33.2"]
    assert lines[3].split()[-1] == "none"
    assert len(lines) == 5
    assert timing_report.negative_lines("empty.lib", [], f"{HD}__") == ["empty.lib: 0 negative entries (not gated)"]


# the summary of each library

@pytest.mark.parametrize("values, worst", [([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0), ([-4.0, 3.0], -4.0),
                                           ([3.0, -4.0], -4.0)])
def test_largest_keeps_the_sign_in_either_order(values, worst):
    assert timing_report.largest(values) == worst


def test_largest_of_nothing_fails():
    with pytest.raises(ReportError):
        timing_report.largest([])


def test_path_figures_give_the_signed_worst_that_the_record_states(tmp_path):
    path = tmp_path / "paths.json"
    path.write_text(json.dumps({"worst_error_pct": 2.63, "paths": [{"error_pct": 1.0}, {"error_pct": -2.63}]}))
    assert timing_report.path_figures(path) == (2, -2.63)
    path.write_text(json.dumps({"worst_error_pct": 2.5, "paths": [{"error_pct": 1.0}, {"error_pct": -2.63}]}))
    with pytest.raises(ReportError, match="worst_error_pct is 2.5"):
        timing_report.path_figures(path)
    path.write_text(json.dumps({"paths": [{"error_pct": 1.0}]}))
    with pytest.raises(ReportError, match="worst_error_pct"):
        timing_report.path_figures(path)


ROWS = [("inv_1", 400, 0.63, "1 of 2"), ("ebufn_2", 504, 0.59, "none")]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_unseen_worst_is_the_largest_ratio_in_either_order(rows):
    assert timing_report.unseen_worst(rows) == (0.63, "inv_1")


def summary(**changed):
    figures = {"kit_median_pct": 8.3, "unseen_points": 6584, "unseen_worst_ratio": 0.827,
               "unseen_worst_cell": "inv_4", "paths": 24, "paths_worst_pct": -2.63, "three_state_paths": 24,
               "three_state_paths_worst_pct": -2.63, "disable_delays": 98, "disable_delay_median_pct": -7.5,
               "negative_entries": 65, "three_state_negative_entries": 100}
    figures.update(changed)
    return {key: value for key, value in figures.items() if value != "drop"}


def test_library_summary_gathers_every_figure():
    figures = timing_report.library_summary(ROWS, 8.25, 24, -2.63, (20, 1.5), [-10.0, 20.0, -5.0], (4, 0))
    assert figures == {"kit_median_pct": 8.25, "unseen_points": 904, "unseen_worst_ratio": 0.63,
                       "unseen_worst_cell": "inv_1", "paths": 24, "paths_worst_pct": -2.63, "three_state_paths": 20,
                       "three_state_paths_worst_pct": 1.5, "disable_delays": 3, "disable_delay_median_pct": -5.0,
                       "negative_entries": 4, "three_state_negative_entries": 0}
    with pytest.raises(ReportError, match="no disable delay"):
        timing_report.library_summary(ROWS, 8.25, 24, -2.63, (20, 1.5), [], (4, 0))


def test_summary_record_has_the_run_and_every_figure_as_a_number():
    record = timing_report.summary_record("run-1", {"lib": summary()})
    assert record == {"run": "run-1", "libraries": {"lib": summary()}}
    text = json.dumps(record)
    assert '"kit_median_pct": 8.3' in text and '"unseen_points": 6584' in text


@pytest.mark.parametrize("changed, message", [
    ({"kit_median_pct": None}, "lacks kit_median_pct"),
    ({"disable_delay_median_pct": "drop"}, "lacks disable_delay_median_pct"),
    ({"extra": 1.0}, "has extra besides"),
    ({"unseen_worst_ratio": math.nan}, "not a finite number"),
    ({"paths_worst_pct": "-2.63"}, "not a number"),
    ({"paths": 0}, "not a count above 0"),
    ({"disable_delays": 2.0}, "not a count above 0"),
    ({"three_state_paths": True}, "not a count above 0"),
    ({"unseen_worst_cell": ""}, "not a cell"),
    ({"negative_entries": -1}, "not a count"),
    ({"three_state_negative_entries": 1.0}, "not a count"),
    ({"three_state_negative_entries": "drop"}, "lacks three_state_negative_entries"),
])
def test_summary_with_a_missing_or_garbled_figure_fails(changed, message):
    with pytest.raises(ReportError, match=message):
        timing_report.summary_record("run-1", {"lib": summary(**changed)})


def test_no_negative_entry_is_a_count_in_the_summary():
    figures = summary(negative_entries=0, three_state_negative_entries=0)
    assert timing_report.summary_record("run-1", {"lib": figures})["libraries"]["lib"] == figures


@pytest.mark.parametrize("run", [None, ""])
def test_summary_without_a_run_fails(run):
    with pytest.raises(ReportError, match="SURGE_RUN"):
        timing_report.summary_record(run, {"lib": summary()})


def test_summary_of_no_library_fails():
    with pytest.raises(ReportError):
        timing_report.summary_record("run-1", {})


def test_summary_is_written_whole_and_left_as_it_was_on_a_failure(tmp_path):
    path = timing_report.write_summary(tmp_path, "run-1", {"lib": summary()})
    assert path == tmp_path / "timing_summary.json"
    written = path.read_text()
    assert json.loads(written) == {"run": "run-1", "libraries": {"lib": summary()}}
    with pytest.raises(ReportError):
        timing_report.write_summary(tmp_path, "run-2", {"lib": summary(paths=None)})
    assert path.read_text() == written
    assert sorted(item.name for item in tmp_path.iterdir()) == ["timing_summary.json"]


# the whole report on stand-in inputs

NAME = "surge_sky130_fd_sc_hd__tt_025C_1v80"


def report_inputs(tmp_path):
    folder = tmp_path / "signoff" / "hd"
    (folder / "models").mkdir(parents=True)
    figures = {"kit_median_error_tt_plain_pct": 8.25, "spec.inv_1_timing_points": 400.0,
               "spec.inv_1_timing_worst": 0.63, "spec.ebufn_2_timing_points": 504.0,
               "spec.ebufn_2_timing_worst": 0.71}
    items = [{"name": "sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise", "table_ps": 110.0, "ngspice_ps": [100.0],
              "status": "pass"}]
    spec = [{"name": f"ebufn_2_{row}", "status": "pass"} for row in timing_report.TIMING_ROWS]
    (folder / "report.json").write_text(json.dumps({"figures": figures, "checks": {"arcs": {"items": items},
                                                                                   "spec": {"items": spec}}}))
    (folder / "models" / "reference.tt.csv").write_text("cell,arc,own_ps,kit_ps\nc,a,110,100\n")
    for cell in ("inv_1", "ebufn_2"):
        (folder / "spec" / f"timing_{cell}" / "tt").mkdir(parents=True)
        (folder / "spec" / f"timing_{cell}" / "tt" / "timing_points.csv").write_text("table,ratio\ncell_rise,0.5\n")
    checks = tmp_path / "checks"
    checks.mkdir()
    (checks / f"paths_{NAME}.json").write_text(json.dumps(
        {"worst_error_pct": 2.63, "paths": [{"error_pct": -2.63}, {"error_pct": 1.0}]}))
    (checks / f"paths_{NAME}_three_state.json").write_text(json.dumps(
        {"worst_error_pct": 3.5, "paths": [{"error_pct": 3.5}, {"error_pct": -1.0}, {"error_pct": 0.5}]}))
    (tmp_path / "lib").mkdir()
    shutil.copy(CASES / "negative.lib", tmp_path / "lib" / f"{NAME}.lib")
    shutil.copy(CASES / "negative.lib", tmp_path / f"{NAME}_three_state.lib")
    return ["--signoff", str(tmp_path / "signoff"), "--checks", str(checks), "--configs", "hd",
            "--cells", "inv_1,ebufn_2", "--libraries", str(tmp_path / "lib"), "--three-state", str(tmp_path)]


@pytest.fixture
def sections(monkeypatch):
    # the kit's own tables are read by the tests of disable_errors and driven_errors
    def stand_in(path, kit_library, cell):
        return {f"{cell} combinational and enable tables, ours against the kit's (%)": ([1.0, 2.0],
                                                                                          timing_report.ERROR_EDGES, "%"),
                timing_report.disable_title(cell): ([-10.0, 20.0, -5.0], timing_report.ERROR_EDGES, "%")}

    monkeypatch.setattr(timing_report, "three_state_sections", stand_in)
    monkeypatch.setenv("SURGE_RUN", "run-7")


def test_report_writes_the_summary_of_the_run(tmp_path, sections, capsys):
    arguments = report_inputs(tmp_path)
    assert timing_report.main(arguments) == 0
    out = capsys.readouterr().out
    assert (f"{NAME}: kit median error 8.2 % (signoff's reference check), 2 timed paths, worst -2.63 %, "
            "disable delays -5.0 % against the kit's (median of 3, not gated), negative entries 3 "
            "(three-state library 3, not gated)") in out
    assert f"{NAME}.lib: 3 negative entries (not gated)" in out
    assert f"{NAME}_three_state.lib: 3 negative entries (not gated)" in out
    assert "nand2_1  A to Y, negative_unate  cell_fall" in out
    record = json.loads((tmp_path / "checks" / "timing_summary.json").read_text())
    assert record == {"run": "run-7", "libraries": {NAME: {
        "kit_median_pct": 8.25, "unseen_points": 904, "unseen_worst_ratio": 0.71, "unseen_worst_cell": "ebufn_2",
        "paths": 2, "paths_worst_pct": -2.63, "three_state_paths": 3, "three_state_paths_worst_pct": 3.5,
        "disable_delays": 3, "disable_delay_median_pct": -5.0, "negative_entries": 3,
        "three_state_negative_entries": 3}}}


@pytest.mark.parametrize("spoil", ["three-state paths", "figure", "run", "library", "three-state library"])
def test_report_with_a_figure_missing_leaves_no_summary(tmp_path, sections, monkeypatch, capsys, spoil):
    arguments = report_inputs(tmp_path)
    assert timing_report.main(arguments) == 0
    if spoil == "three-state paths":
        (tmp_path / "checks" / f"paths_{NAME}_three_state.json").unlink()
    elif spoil == "figure":
        path = tmp_path / "signoff" / "hd" / "report.json"
        report = json.loads(path.read_text())
        del report["figures"]["kit_median_error_tt_plain_pct"]
        path.write_text(json.dumps(report))
    elif spoil == "library":
        (tmp_path / "lib" / f"{NAME}.lib").unlink()
    elif spoil == "three-state library":
        (tmp_path / f"{NAME}_three_state.lib").write_text("library (")
    else:
        monkeypatch.delenv("SURGE_RUN")
    assert timing_report.main(arguments) == 2
    assert "error: " in capsys.readouterr().err
    assert not (tmp_path / "checks" / "timing_summary.json").exists()


def test_report_that_cannot_be_written_exits_1_with_a_message(tmp_path, sections, capsys):
    arguments = report_inputs(tmp_path)
    (tmp_path / "blocked").write_text("a file where the report's folder should be\n")
    assert timing_report.main(arguments + ["--out", str(tmp_path / "blocked" / "timing_errors.rst"),
                                           "--run", "run-7 of a test"]) == 1
    err = capsys.readouterr().err
    assert f"cannot write {tmp_path / 'blocked' / 'timing_errors.rst'}" in err
    assert "run the report again" in err and "Traceback" not in err
