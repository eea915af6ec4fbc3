import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "benches" / "nrc_playback.py"

_spec = importlib.util.spec_from_file_location("nrc_playback", SCRIPT)
playback = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(playback)

PS = 1e-12


class RuleBench(playback.CurveBench):
    """Trials decided by a flip rule of (width, height), with no ngspice."""

    def __init__(self, rule, vdd=1.8):
        self.vdd = vdd
        self.rule = rule
        self.trials = 0
        self.low_end_moves = 0
        self.tried = []

    def flips(self, width, height):
        self.trials += 1
        self.tried.append((width, height))
        return self.rule(width, height)


def above(level):
    return RuleBench(lambda width, height: height >= level)


def longer(critical):
    return RuleBench(lambda width, height: width >= critical)


# Height bisection

def test_height_bisection_brackets_the_critical_height():
    # 1 V in 11 halvings is 0.49 mV; 0.3001 V lies between 614/2048 and 615/2048
    bench = above(0.3001)
    assert bench._bisect_height(10 * PS, 0.0, 1.0) == (614 / 2048, 615 / 2048, True, True)
    assert bench.trials == 11


def test_height_bisection_where_every_trial_flips():
    bench = above(-1.0)
    assert bench._bisect_height(10 * PS, 0.0, 1.0) == (0.0, 1 / 2048, True, False)
    assert bench.trials == 11


def test_height_bisection_where_every_trial_holds():
    bench = above(2.0)
    assert bench._bisect_height(10 * PS, 0.0, 1.0) == (2047 / 2048, 1.0, False, True)
    assert bench.trials == 11


# Critical height on H(Δ) = Vmin + k/Δ

def nrc_rule(vmin=0.8, k=2 * PS):
    return RuleBench(lambda width, height: height >= vmin + k / width)


def test_critical_height_on_the_rule():
    # H(10 ps) = 1.0 V; the bracket from 0.78 to 1.85 V takes 12 halvings
    bench = nrc_rule()
    height = bench.critical_height(10 * PS, 0.8)
    assert height == pytest.approx(0.78 + 1.07 * 843 / 4096, abs=1e-12)
    assert 1.0 <= height < 1.0 + playback.HEIGHT_STOP
    assert bench.trials == 12
    assert bench.rule(10 * PS, height) and not bench.rule(10 * PS, height - playback.HEIGHT_STOP)


def test_critical_height_between_vdd_plus_5_mv_and_plus_50_mv():
    # H(10 ps) = 1.82 V lies above VDD but inside the bracket top of VDD + 50 mV
    bench = nrc_rule(k=10.2 * PS)
    height = bench.critical_height(10 * PS, 0.8)
    assert 1.82 <= height < 1.82 + playback.HEIGHT_STOP
    assert bench.trials == 12


def test_critical_height_just_below_the_bracket_top():
    # every halving holds, and the top itself flips
    bench = above(1.8499)
    assert bench.critical_height(10 * PS, 0.8) == pytest.approx(1.85, abs=1e-12)
    assert bench.trials == 13
    assert bench.tried[-1] == (10 * PS, pytest.approx(1.85, abs=1e-12))


def test_critical_height_just_above_the_bracket_top():
    bench = above(1.8501)
    assert bench.critical_height(10 * PS, 0.8) is None
    assert bench.trials == 13


def test_critical_height_below_a_wrong_vmin_moves_the_low_end():
    # true height 0.55 V against a model Vmin of 0.8 V: three moves of 0.1 V, then 8 halvings
    bench = above(0.55)
    height = bench.critical_height(10 * PS, 0.8)
    assert height == pytest.approx(0.48 + 0.1 * 180 / 256, abs=1e-9)
    assert bench.low_end_moves == 3
    assert bench.trials == 12 + 4 + 8


def test_critical_height_fails_when_height_zero_flips():
    with pytest.raises(playback.Unchecked, match="height 0"):
        above(-1.0).critical_height(10 * PS, 0.8)


# Critical width

def tried_widths(bench):
    return [round(width / PS, 6) for width, _ in bench.tried]


def test_critical_width_inside_the_first_bracket():
    # guess 80 ps: bracket 64 to 100 ps, then halvings to 1.2 ps
    bench = longer(70 * PS)
    assert bench.critical_width(1.0, 80 * PS, 1000 * PS, stop=1.2 * PS) == pytest.approx(70.75 * PS, rel=1e-12, abs=0)
    assert tried_widths(bench) == [100, 64, 82, 73, 68.5, 70.75, 69.625]


def test_critical_width_doubles_up_from_a_short_guess():
    bench = longer(90 * PS)
    assert bench.critical_width(1.0, 20 * PS, 1000 * PS, stop=1.2 * PS) == pytest.approx(90.625 * PS, rel=1e-12, abs=0)
    assert tried_widths(bench) == [25, 50, 100, 75, 87.5, 93.75, 90.625, 89.0625, 89.84375]


def test_critical_width_halves_down_from_a_long_guess():
    bench = longer(9.7 * PS)
    assert bench.critical_width(1.0, 80 * PS, 1000 * PS, stop=1.2 * PS) == pytest.approx(10 * PS, rel=1e-12, abs=0)
    assert tried_widths(bench) == [100, 64, 32, 16, 8, 12, 10, 9]


def test_critical_width_to_a_share_of_the_width():
    # as the width checks call it: the bisection stops within 2 % of the upper end
    bench = longer(70 * PS)
    assert bench.critical_width(1.0, 80 * PS, 1000 * PS, stop_share=0.02) == pytest.approx(70.75 * PS, rel=1e-12, abs=0)
    assert tried_widths(bench) == [100, 64, 82, 73, 68.5, 70.75, 69.625]


def test_critical_width_none_when_the_longest_holds():
    bench = longer(2000 * PS)
    assert bench.critical_width(1.0, 80 * PS, 1000 * PS, stop=1.2 * PS) is None
    assert tried_widths(bench) == [100, 200, 400, 800, 1000]


def test_critical_width_fails_when_every_width_flips():
    with pytest.raises(playback.Unchecked, match="every width"):
        longer(0.0).critical_width(1.0, 80 * PS, 1000 * PS, stop=1.2 * PS)


# Offset grid clearance

def test_offset_grid_keeps_a_point_just_outside_the_clearance():
    # one interior point, at three quarters of ln(100) above 10 ps
    middle = 10 * PS * 100**0.75
    model = [middle / 1.0102]
    assert playback.offset_grid(10 * PS, 1000 * PS, 3, model) == [10 * PS, pytest.approx(middle, rel=1e-12, abs=0), 1000 * PS]


def test_offset_grid_moves_a_point_just_inside_the_clearance():
    # shift 0.5 is refused, and the next share tried is 0.49
    middle = 10 * PS * 100**0.75
    model = [middle / 1.0098]
    grid = playback.offset_grid(10 * PS, 1000 * PS, 3, model)
    assert grid == [10 * PS, pytest.approx(10 * PS * 100**0.745, rel=1e-12, abs=0), 1000 * PS]
    assert abs(grid[1] - model[0]) > 0.01 * model[0]
    assert math.log(middle / grid[1]) == pytest.approx(0.005 * math.log(100))


# A point counts as clear above 1.01 and below 0.99 of every model width. In
# each case below the model widths block every shift of a 4-point grid with a
# log step of 0.02 above 100 ps, so the blocked points are moved one by one in
# log steps of 0.002. Widths are given as ln(Δ / 100 ps).
MOVES = {
    # the first interior point (0.03) clears both ways at the seventh step
    # (0.044 above 0.0425, 0.016 below 0.0175) and takes the upward place
    "tie": ([("below", 0.0175), ("above", 0.0425)], [0.03, 0.05], [0.044, 0.05]),
    # the downward place (0.016) clears at the seventh step, the upward one not before the ninth
    "down_nearer": ([("below", 0.0175), ("above", 0.0465)], [0.03, 0.05], [0.016, 0.05]),
    # the last interior point (0.05) clears upward at the first step
    "last_point": ([("below", 0.0005), ("below", 0.0305)], [0.03, 0.05], [0.03, 0.052]),
}


def model_width(side, log):
    edge = 100 * PS * math.exp(log)
    return edge / 0.99 if side == "below" else edge / 1.01


def clear(width, model):
    return all(abs(width - other) > 0.01 * other for other in model)


@pytest.mark.parametrize("edges, before, after", MOVES.values(), ids=MOVES.keys())
def test_offset_grid_moves_blocked_points_to_the_nearest_clear_place(edges, before, after):
    first = 100 * PS
    model = [model_width(side, log) for side, log in edges]
    for old, new in zip(before, after):
        assert clear(first * math.exp(old), model) == (old == new)
    grid = playback.offset_grid(first, first * math.exp(0.06), 4, model)
    assert grid == [first, *(pytest.approx(first * math.exp(log), rel=1e-9, abs=0) for log in after), first * math.exp(0.06)]


def test_offset_grid_input_limits():
    assert playback.offset_grid(10 * PS, 20 * PS, 2, [15 * PS]) == [10 * PS, 20 * PS]
    for first, last, count in ((10 * PS, 20 * PS, 1), (20 * PS, 20 * PS, 3), (0.0, 20 * PS, 3)):
        with pytest.raises(ValueError, match="no offset grid"):
            playback.offset_grid(first, last, count, [15 * PS])
