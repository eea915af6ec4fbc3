import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from surge import kit

SCRIPT = Path(__file__).parents[1] / "benches" / "nrc_playback.py"
# the committed sample that surge run wrote
CASE = Path(__file__).parents[1] / "models" / "tt" / "hd" / "inv_8.nrc.json"

_spec = importlib.util.spec_from_file_location("nrc_playback", SCRIPT)
playback = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(playback)

# irregular widths, as refinement leaves them
WIDTHS = [6.3e-12, 9.1e-12, 10.4e-12, 12.8e-12, 25.0e-12, 36.6e-12, 51.9e-12,
          80.0e-12, 104.7e-12, 148.7e-12, 211.2e-12, 300.0e-12]


def near_any(width, widths, share):
    return any(abs(width - other) <= share * other for other in widths)


# Unseen widths

def test_unseen_widths_lie_at_thirds_of_every_interval_in_log():
    unseen = playback.unseen_widths(WIDTHS)
    assert len(unseen) == 2 * (len(WIDTHS) - 1)
    for i, (left, right) in enumerate(zip(WIDTHS[:-1], WIDTHS[1:])):
        third, two_thirds = unseen[2 * i], unseen[2 * i + 1]
        assert math.log(third / left) == pytest.approx(math.log(right / left) / 3)
        assert math.log(two_thirds / left) == pytest.approx(2 * math.log(right / left) / 3)
        assert left < third < two_thirds < right
    assert WIDTHS[-2] < unseen[-1] < WIDTHS[-1]
    midpoints = [math.sqrt(a * b) for a, b in zip(WIDTHS[:-1], WIDTHS[1:])]
    assert not any(near_any(width, WIDTHS + midpoints, 1e-3) for width in unseen)


def test_check_points_are_unseen_and_distinct():
    heights = playback.height_check_points(WIDTHS)
    widths = playback.width_check_points(WIDTHS)
    assert heights == [(0, 1 / 10), (0, 1 / 3), (2, 1 / 3), (5, 2 / 3)]
    assert len(widths) == 2 and not set(widths) & set(heights)
    assert all(interval < (len(WIDTHS) - 1) / 2 for interval, _ in widths)


@pytest.mark.parametrize("count, points", [
    (2, [(0, 1 / 10), (0, 1 / 3), (0, 2 / 3)]),
    (4, [(0, 1 / 10), (0, 1 / 3), (1, 2 / 3)]),
    (5, [(0, 1 / 10), (0, 1 / 3), (1, 1 / 3), (2, 2 / 3)]),
])
def test_height_check_points_of_short_curves_are_distinct(count, points):
    # with fewer than four intervals the third of the first interval is named once
    assert playback.height_check_points(WIDTHS[:count]) == points


# Offset grid for ψ

@pytest.mark.parametrize("model", [
    WIDTHS,
    list(np.exp(np.linspace(math.log(6.3e-12), math.log(300e-12), 12))),
    sorted(set(np.exp(np.linspace(math.log(6.3e-12), math.log(300e-12), 24))) | set(np.geomspace(7e-12, 9e-12, 8))),
])
def test_offset_grid_keeps_clear_of_model_widths(model):
    first = model[0] * 0.997
    grid = playback.offset_grid(first, model[-1], len(model), model)
    assert len(grid) == len(model)
    assert grid[0] == first and grid[-1] == model[-1]
    assert all(a < b for a, b in zip(grid[:-1], grid[1:]))
    assert not any(near_any(width, model, 0.01) for width in grid[1:-1])


# Figures

def test_figures_just_past_each_bound():
    assert playback.height_error_mv(1.0, 1.0101) == pytest.approx(10.1)
    # 10 ps direct: the 2 ps floor applies, not 5 %
    assert playback.width_error_ratio(12.02e-12, 10e-12) == pytest.approx(1.01)
    assert playback.width_error_ratio(11.98e-12, 10e-12) < 1
    # 100 ps direct: 5 % is 5 ps
    assert playback.width_error_ratio(105.1e-12, 100e-12) == pytest.approx(1.02)
    assert playback.width_error_ratio(94.9e-12, 100e-12) == pytest.approx(1.02)
    assert playback.psi_error_pct(1.051e-10, 1.0e-10) == pytest.approx(5.1)


def test_psi_past_the_limit_passes_only_when_both_are_zero():
    assert playback.psi_error_pct(0.0, 0.0) == 0
    assert playback.psi_error_pct(1e-12, 0.0) == math.inf
    assert playback.psi_error_pct(0.0, 1e-12) == 100


def test_psi_against_hand_integral():
    # 0.2, 0.6 and 0.8 V below VDD at 10, 20 and 40 ps: 4 + 14 V·ps
    assert playback.psi_trapezoid([10e-12, 20e-12, 40e-12], [1.6, 1.2, 1.0], 1.8, 40e-12) == pytest.approx(18e-12, rel=1e-9, abs=0)
    # two points are linear in ln Δ, so H(20 ps) = 1.3 V: (0.2 + 0.5) / 2 * 10 ps
    assert playback.psi_trapezoid([10e-12, 40e-12], [1.6, 1.0], 1.8, 20e-12) == pytest.approx(3.5e-12, rel=1e-9, abs=0)
    assert playback.psi_trapezoid([50e-12, 80e-12], [1.6, 1.0], 1.8, 40e-12) == 0


def test_a_curve_wholly_past_the_limit_agrees_only_at_psi_zero():
    curve = json.loads(CASE.read_text())["curves"][0]
    delta_max = curve["widths"][0]
    curve["psi"] = 0.0
    playback.check_curve(0, curve, 1.8, delta_max)
    curve["psi"] = 1e-30
    with pytest.raises(playback.BadInput, match="psi field"):
        playback.check_curve(0, curve, 1.8, delta_max)


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_in_either_order(values):
    assert playback.worst(values) == 7.0
    results = []
    for index, value in enumerate(values):
        result = playback.CurveResult(index, f"curve {index}")
        result.height_checks = [{"error_mv": value}]
        result.width_checks = [{"ratio": value / 10}]
        result.psi_error_pct = value / 2
        results.append(result)
    figures = playback.figures({"curves": [{"status": "ok"}, {"status": "ok"}]}, results)
    assert figures["height_error_mv"] == 7.0
    assert figures["width_error_ratio"] == 0.7
    assert figures["psi_error_pct"] == 3.5


def test_model_width_inverts_model_height():
    model = playback.ModelCurve(WIDTHS, [1.79, 1.53, 1.45, 1.34, 1.10, 1.03, 0.96, 0.90, 0.87, 0.84, 0.81, 0.80])
    width = playback.interval_point(WIDTHS, 1, 2 / 3)
    assert model.width(model.height(width)) == pytest.approx(width, rel=1e-9, abs=0)


# Inputs

NETLIST = """.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB
+ VPWR Y
.ends
"""


@pytest.fixture
def environment(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cell.sp").write_text(NETLIST)
    (tmp_path / "run").mkdir()
    return {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cell.sp"),
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "25",
    }


def run(model, environ):
    return playback.main(["--model", str(model), "--eta", "0.25"], environ)


def test_missing_model_file_fails(tmp_path, environment, capsys):
    assert run(tmp_path / "none.nrc.json", environment) == 2
    assert capsys.readouterr().out == ""


def test_garbled_model_file_fails(tmp_path, environment, capsys):
    garbled = tmp_path / "garbled.nrc.json"
    garbled.write_text(CASE.read_text()[:-200])
    assert run(garbled, environment) == 2
    model = json.loads(CASE.read_text())
    model["curves"][0]["psi"] *= 1.001
    garbled.write_text(json.dumps(model))
    assert run(garbled, environment) == 2
    assert capsys.readouterr().out == ""


def test_missing_header_fails(environment, capsys):
    del environment["SIGNOFF_HEADER"]
    assert run(CASE, environment) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_ports_and_output_from_signoff_netlist(tmp_path, environment):
    arguments = playback.arguments_of(["--model", str(CASE), "--eta", "0.25"])
    setting = playback.read_setting(arguments, environment)
    assert setting.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"] and setting.output == "Y"
    low = next(curve for curve in setting.model["curves"] if curve["state"] == "low")
    deck = playback.deck_text(setting, low)
    assert "xdut in_a 0 0 vdd vdd out sky130_fd_sc_hd__inv_8" in deck
    assert "vnoise in_a 0 dc 1.8 pulse(1.8 1.8" in deck

    Path(environment["SIGNOFF_NETLIST"]).write_text(NETLIST.replace("Y", "Y Z"))
    with pytest.raises(playback.BadInput, match="output"):
        playback.read_setting(arguments, environment)


def test_failed_curve_makes_the_bench_fail(tmp_path, environment, capsys):
    model = json.loads(CASE.read_text())
    model["curves"] = model["curves"][:1]
    model["curves"][0].update(status="failed", reason="does not sensitise")
    path = tmp_path / "failed.nrc.json"
    path.write_text(json.dumps(model))
    assert run(path, environment) == 1
    assert "curves = 0" in capsys.readouterr().out


# One curve in ngspice

def test_trials_on_inv_8_land_either_side_of_the_model(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(kit.model_section("tt") + [".temp 25", ".param vdd=1.8", ""]))
    netlist = tmp_path / "cell.sp"
    netlist.write_text(kit.cell_netlist("hd", "inv_8"))
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}
    setting = playback.read_setting(playback.arguments_of(["--model", str(CASE), "--eta", "0.25"]), environ)
    curve = setting.model["curves"][0]
    assert curve["state"] == "high"

    bench = playback.CurveBench(tmp_path / "w0", "curve0", setting, curve)
    try:
        assert bench.rest_output() == pytest.approx(1.8, abs=0.01)
        bench.tau = bench.time_constant()
        assert bench.tau == pytest.approx(curve["tau"], rel=0.05, abs=0)
        model = playback.ModelCurve(curve["widths"], curve["heights"])
        width = playback.interval_point(curve["widths"], 3, 1 / 3)
        assert bench.flips(width, 1.01 * model.height(width))
        assert not bench.flips(width, 0.99 * model.height(width))
    finally:
        bench.close()


# Pulse and window from the model header

def with_header(tmp_path, change):
    model = json.loads(CASE.read_text())
    change(model["header"])
    path = tmp_path / "changed.nrc.json"
    path.write_text(json.dumps(model))
    return path


def set_field(table, key, value):
    def change(head):
        if value is DELETE:
            del head[table][key]
        else:
            head[table][key] = value
    return change


DELETE = object()

REFUSED = {
    "shape": set_field("pulse", "shape", "symmetric trapezoid from a driver cell"),
    "width_definition": set_field("pulse", "width", "at the base"),
    "no_delay": set_field("pulse", "delay_per_width", DELETE),
    "edge_as_text": set_field("pulse", "edge_per_width", "0.25"),
    "edge_as_bool": set_field("pulse", "edge_per_width", True),
    "flat_not_finite": set_field("pulse", "flat_per_width", math.nan),
    "negative_delay": set_field("pulse", "delay_per_width", -1e-3),
    "edge_and_flat_past_the_width": set_field("pulse", "flat_per_width", 0.75 + 2e-9),
    "edge_and_flat_short_of_the_width": set_field("pulse", "edge_per_width", 0.2),
    "no_time_constants": set_field("window", "time_constants", DELETE),
    "time_constants_as_text": set_field("window", "time_constants", "5"),
    "zero_time_constants": set_field("window", "time_constants", 0),
    "end": set_field("window", "end", "end of the pulse plus time_constants output time constants"),
    "no_pulse": lambda head: head.pop("pulse"),
    "pulse_as_text": lambda head: head.update(pulse="trapezoid"),
    "no_window": lambda head: head.pop("window"),
    "no_temperature": lambda head: head.pop("temperature"),
}


@pytest.mark.parametrize("change", REFUSED.values(), ids=REFUSED.keys())
def test_header_that_the_bench_does_not_implement_is_refused(tmp_path, environment, capsys, change):
    assert run(with_header(tmp_path, change), environment) == 2
    output = capsys.readouterr()
    assert output.out == "" and "nrc_playback: " in output.err


ACCEPTED = {
    "sample": lambda head: None,
    "zero_delay": set_field("pulse", "delay_per_width", 0),
    "edge_and_flat_inside_the_tolerance": set_field("pulse", "flat_per_width", 0.75 + 0.5e-9),
    # the bench takes its own step, whatever the header states
    "no_step": set_field("window", "max_step_per_width", DELETE),
    "coarser_step": set_field("window", "max_step_per_width", 0.25),
    "finer_step": set_field("window", "max_step_per_width", 0.01),
}


@pytest.mark.parametrize("change", ACCEPTED.values(), ids=ACCEPTED.keys())
def test_header_that_the_bench_implements_is_read(tmp_path, environment, change):
    arguments = playback.arguments_of(["--model", str(with_header(tmp_path, change)), "--eta", "0.25"])
    setting = playback.read_setting(arguments, environment)
    head = setting.model["header"]
    assert setting.shape.delay == head["pulse"]["delay_per_width"]
    assert setting.shape.window_taus == head["window"]["time_constants"]


def test_temperature_of_another_corner_is_refused(tmp_path, environment, capsys):
    environment["SIGNOFF_TEMP"] = "25.02"
    assert run(CASE, environment) == 2
    assert "25.0 C" in capsys.readouterr().err


# Ports read as ngspice reads them

COMMENTED_NETLIST = """* nand3_1 with comments in its port list
.subckt sky130_fd_sc_hd__nand3_1 A B C
* supplies follow
+ VGND VNB

+VPB   VPWR
*+ not a port
+ Y
MN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


def test_ports_skip_comments_inside_the_continuation():
    ports = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kit.subckt_ports(COMMENTED_NETLIST) == ports
    assert playback.subckt_ports(COMMENTED_NETLIST, "sky130_fd_sc_hd__nand3_1") == ports


def test_ports_of_a_missing_cell_fail():
    with pytest.raises(playback.BadInput, match="no .subckt"):
        playback.subckt_ports(COMMENTED_NETLIST, "sky130_fd_sc_hd__nand2_1")


# Whole playback of edited nand3_1 curves against the kit's netlist

NAND3 = Path(__file__).parents[1] / "models" / "tt" / "hd" / "nand3_1.nrc.json"


def play_one_curve(tmp_path, capsys, model_path, netlist_text, pick, change):
    """One curve of a model file, edited by change, played back against the given netlist."""
    header = tmp_path / "header.spice"
    header.write_text("\n".join(kit.model_section("tt") + [".temp 25", ".param vdd=1.8", ""]))
    netlist = tmp_path / "cell.sp"
    netlist.write_text(netlist_text)
    (tmp_path / "run").mkdir()
    model = json.loads(model_path.read_text())
    curve = next(curve for curve in model["curves"] if pick(curve))
    change(curve)
    model["curves"] = [curve]
    path = tmp_path / "edited.nrc.json"
    path.write_text(json.dumps(model))
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}
    status = playback.main(["--model", str(path), "--eta", "0.25", "--workers", "1"], environ)
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    return status, printed, output.err


def play_nand3_curve(tmp_path, capsys, change):
    return play_one_curve(tmp_path, capsys, NAND3, kit.cell_netlist("hd", "nand3_1"),
                          lambda curve: curve["pin"] == "A" and curve["state"] == "high", change)


def test_swapped_state_label_is_a_state_mismatch(tmp_path, capsys):
    status, printed, err = play_nand3_curve(tmp_path, capsys, lambda curve: curve.update(state="low"))
    assert status == 1
    assert printed == {"curves": "1", "unsensitized": "0", "state_mismatch": "1"}
    assert "state mismatch, output rests at 1.80" in err


def test_side_input_at_0_is_unsensitized(tmp_path, capsys):
    status, printed, err = play_nand3_curve(tmp_path, capsys, lambda curve: curve["side"].update(B=0))
    assert status == 1
    assert printed == {"curves": "1", "unsensitized": "1", "state_mismatch": "0"}
    assert "unsensitized, the output does not follow a full-swing step" in err


# ebufn_2 with its output enabled and disabled, against the kit's netlist

EBUFN = Path(__file__).parent / "cases" / "rest_pull" / "ebufn_2.nrc.json"


def leaky_netlist(netlist, cell):
    """The cell renamed, in a wrapper of the old name whose output leaks to VPWR through 10 Mohm."""
    ports = " ".join(kit.subckt_ports(netlist))
    core = netlist.replace(f".subckt {cell} ", f".subckt {cell}_core ", 1)
    return f"{core}\n.subckt {cell} {ports}\nxcore {ports} {cell}_core\nrleak Z VPWR 10meg\n.ends\n"


def play_ebufn_rest(tmp_path, capsys, monkeypatch, state, enable, netlist_text=None):
    """The x1 curve of one state with TE_B set, played back up to its rest check."""
    def stop(bench):
        raise playback.Unchecked("stopped after the rest check")

    monkeypatch.setattr(playback.CurveBench, "time_constant", stop)
    return play_one_curve(
        tmp_path, capsys, EBUFN, netlist_text or kit.cell_netlist("hd", "ebufn_2"),
        lambda curve: curve["state"] == state and curve["load_multiple"] == 1,
        lambda curve: curve["side"].update(TE_B=enable))


@pytest.mark.parametrize("state", ["high", "low"])
def test_disabled_ebufn_2_output_is_a_state_mismatch(tmp_path, capsys, monkeypatch, state):
    status, printed, err = play_ebufn_rest(tmp_path, capsys, monkeypatch, state, 1)
    assert status == 1
    assert printed == {"curves": "1", "unsensitized": "0", "state_mismatch": "1"}
    assert "state mismatch, output rests at" in err


@pytest.mark.parametrize("state", ["high", "low"])
def test_enabled_ebufn_2_output_passes_the_rest_check(tmp_path, capsys, monkeypatch, state):
    status, printed, err = play_ebufn_rest(tmp_path, capsys, monkeypatch, state, 0)
    assert printed == {"curves": "1", "unsensitized": "0", "state_mismatch": "0", "wrong_side": "0"}
    assert "not played back: unchecked, stopped after the rest check" in err


def test_disabled_output_held_near_a_rail_by_a_leak_is_a_state_mismatch(tmp_path, capsys, monkeypatch):
    netlist = leaky_netlist(kit.cell_netlist("hd", "ebufn_2"), "sky130_fd_sc_hd__ebufn_2")
    status, printed, err = play_ebufn_rest(tmp_path, capsys, monkeypatch, "high", 1, netlist)
    assert printed == {"curves": "1", "unsensitized": "0", "state_mismatch": "1"}


# Copies that must agree with the product

def test_bench_and_product_sample_and_end_the_step_response_alike():
    from surge import nrc, spice
    assert playback.TAU_POINTS == nrc.TAU_POINTS
    assert playback.END_TOLERANCE == spice.END_TOLERANCE
    assert playback.TAU_SHARE == nrc.TAU_FRACTION
    assert playback.CHECK_TAUS == nrc.CHECK_TAUS
    assert playback.REST_TOLERANCE == nrc.REST_TOLERANCE
    assert playback.REST_PULL == nrc.REST_PULL


def test_the_header_gives_the_bench_the_product_pulse_and_window():
    from surge import model_file, nrc
    head = model_file.header("sky130_fd_sc_hd", "hd", "sky130_fd_sc_hd__inv_8", "tt", 1.8, 25.0, nrc.ETA,
                             300e-12, "0" * 64, {})
    shape = playback.read_shape(head)
    assert (shape.delay, shape.edge, shape.flat) == (0.25, 0.25, 0.75)
    assert shape.window_taus == nrc.WINDOW_TAUS
    assert not hasattr(shape, "max_step")
