"""The NRC bench's time step at the knee of a slow curve, and the case that a step of Δ/40 fails there.

The case is hd mux2i_1 pin S, side A0=1 A1=0, output low, 4x load, at
146.72 ps (tests/cases/knee_step/). Its kept curve was measured by surge run
at a maximum step of Δ/40 and reads 16.8 mV high there against Δ/640.
"""

import importlib.util
import json
from pathlib import Path

import pytest

from surge import nrc

CASES = Path(__file__).parent / "cases" / "knee_step"

_spec = importlib.util.spec_from_file_location("knee_study", CASES / "knee_study.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)
playback = study.bench_module()

POINT = 0
HEIGHT_BAR_MV = 10
CONVERGED_MV = 1


StepBench = study.step_bench(playback)


@pytest.fixture(scope="module")
def knee(tmp_path_factory):
    point = json.loads((CASES / "case.json").read_text())["points"][POINT]
    assert (point["form"], point["cell"], point["width_ps"]) == ("hd", "mux2i_1", 146.72)
    setting = study.point_setting(playback, point, tmp_path_factory.mktemp("knee"))
    curve = setting.model["curves"][0]
    assert (curve["pin"], curve["side"], curve["state"], curve["load_multiple"]) == ("S", {"A0": 1, "A1": 0}, "low", 4)
    bench = StepBench(setting.folder, "knee", setting, curve)
    try:
        bench.tau = bench.time_constant()
        yield bench, curve, point["width_ps"] * 1e-12
    finally:
        bench.close()


@pytest.mark.parametrize("share", sorted({playback.STEP_SHARE, nrc.MAX_STEP_PER_WIDTH}))
def test_halving_the_step_of_the_bench_and_the_product_moves_the_knee_height_by_at_most_1_mv(knee, share):
    bench, curve, width = knee
    centre = playback.ModelCurve(curve["widths"], curve["heights"]).height(width)
    step = study.fine_height(bench, width, share, centre)
    half = study.fine_height(bench, width, share / 2, centre)
    assert abs(step - half) * 1e3 <= CONVERGED_MV, f"{step * 1e3:.2f} mV at 1/{1 / share:g}, {half * 1e3:.2f} mV at half"


def test_the_bench_fails_the_curve_measured_at_a_fortieth_of_the_width(knee):
    bench, curve, width = knee
    expected = playback.ModelCurve(curve["widths"], curve["heights"]).height(width)
    direct = bench.critical_height(width, curve["vmin"], guess=expected)
    assert direct is not None
    assert playback.height_error_mv(expected, direct) > HEIGHT_BAR_MV
    # the kept curve reads high, as a coarse step does here
    assert expected > direct


def test_the_committed_model_holds_at_the_knee(knee):
    bench, kept, width = knee
    root = Path(__file__).parents[1]
    model = json.loads((root / "models" / "tt" / "hd" / "mux2i_1.nrc.json").read_text())
    curve = next(curve for curve in model["curves"] if all(curve[key] == kept[key] for key in
                                                            ("pin", "side", "state", "load_multiple")))
    expected = playback.ModelCurve(curve["widths"], curve["heights"]).height(width)
    direct = bench.critical_height(width, curve["vmin"], guess=expected)
    assert direct is not None
    assert playback.height_error_mv(expected, direct) <= HEIGHT_BAR_MV
