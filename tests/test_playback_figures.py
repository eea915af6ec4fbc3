import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "benches" / "nrc_playback.py"

_spec = importlib.util.spec_from_file_location("nrc_playback", SCRIPT)
playback = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(playback)

MODEL = {"curves": [{"status": "ok"}] * 3}
WORST_FIRST = [9.0, 0.5, 5.0]
WORST_LAST = [0.5, 5.0, 9.0]


def results_with(figure, values):
    """One checked curve for each value of one figure; the other figures are equal on every curve."""
    results = []
    for index, value in enumerate(values):
        result = playback.CurveResult(index, f"curve {index}")
        result.height_checks = [{"error_mv": 1.0}, {"error_mv": 1.0}]
        result.width_checks = [{"ratio": 0.1}, {"ratio": 0.1}]
        result.psi_error_pct = 0.2
        if figure == "height_error_mv":
            result.height_checks[index % 2] = {"error_mv": value}
        elif figure == "width_error_ratio":
            result.width_checks[index % 2] = {"ratio": value}
        else:
            result.psi_error_pct = value
        results.append(result)
    return results


# Worst of each figure

@pytest.mark.parametrize("figure", ["height_error_mv", "width_error_ratio", "psi_error_pct"])
@pytest.mark.parametrize("values", [WORST_FIRST, WORST_LAST], ids=["worst_first", "worst_last"])
def test_worst_figure_in_either_order(figure, values):
    figures = playback.figures(MODEL, results_with(figure, values))
    assert figures[figure] == 9.0
    others = {"height_error_mv": 1.0, "width_error_ratio": 0.1, "psi_error_pct": 0.2}
    del others[figure]
    for name, value in others.items():
        assert figures[name] == value


@pytest.mark.parametrize("order", [[0.5, 3.0], [3.0, 0.5]])
def test_worst_check_within_one_curve(order):
    result = playback.CurveResult(0, "curve 0")
    result.height_checks = [{"error_mv": value} for value in order]
    result.width_checks = [{"ratio": value} for value in order]
    result.psi_error_pct = 0.1
    figures = playback.figures({"curves": [{"status": "ok"}]}, [result])
    assert figures["height_error_mv"] == 3.0
    assert figures["width_error_ratio"] == 3.0


@pytest.mark.parametrize("values", [[math.inf, 4.0], [4.0, math.inf]])
def test_infinite_psi_error_is_the_worst(values):
    figures = playback.figures(MODEL, results_with("psi_error_pct", values))
    assert figures["psi_error_pct"] == math.inf


def test_curve_without_psi_is_left_out_of_the_worst():
    results = results_with("psi_error_pct", [3.0, 7.0])
    results[1].psi_error_pct = None
    assert playback.figures(MODEL, results)["psi_error_pct"] == 3.0


def test_figures_that_no_curve_reached_are_left_out():
    result = playback.CurveResult(0, "curve 0", status="unsensitized")
    figures = playback.figures({"curves": [{"status": "ok"}]}, [result])
    assert figures == {"curves": 1, "unsensitized": 1, "state_mismatch": 0}


# wrong_side

@pytest.mark.parametrize("counts", [[2, 0, 3], [3, 0, 2], [0, 3, 2]])
def test_wrong_side_is_summed(counts):
    results = results_with("psi_error_pct", [1.0, 1.0, 1.0])
    for result, count in zip(results, counts):
        result.wrong_side = count
    results[1].status = "unchecked"
    assert playback.figures(MODEL, results)["wrong_side"] == 5

