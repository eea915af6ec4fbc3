import json

import pytest

from surge import timing_report
from surge.timing_report import ReportError

FIXTURES = __import__("pathlib").Path(__file__).parent / "fixtures" / "timing_report"


# bins

def test_bins_put_an_edge_value_in_the_bin_above():
    counts = timing_report.bins([-5.001, -5.0, -0.001, 0.0, 4.999, 5.0], (-5.0, 0.0, 5.0))
    assert counts == [1, 2, 2, 1]


def test_bins_refuse_edges_out_of_order():
    with pytest.raises(ValueError):
        timing_report.bins([1.0], (0.0, 5.0, 2.0))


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
    assert errors[0] == pytest.approx(-13.5, abs=0.05)
    assert errors[4] == pytest.approx(-28.1, abs=0.05)
    assert len(errors) == 8


def test_arc_error_is_against_the_first_ngspice_value():
    report = {"checks": {"arcs": {"items": [{"name": "x", "table_ps": 110.0, "ngspice_ps": [100.0, 90.0]},
                                            {"name": "y", "table_ps": 110.0, "ngspice_ps": [90.0, 100.0]}]}}}
    assert timing_report.arc_errors(report, "r") == [pytest.approx(10.0), pytest.approx(100 * 20 / 90)]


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
