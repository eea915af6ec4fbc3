import importlib.util
import math
from pathlib import Path

import numpy as np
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


# Critical height from a guess

def full_and_guessed(level, guess, vmin=0.8):
    full, guessed = above(level), above(level)
    return full, full.critical_height(10 * PS, vmin), guessed, guessed.critical_height(10 * PS, vmin, guess=guess)


def tried_heights(bench):
    return [height for _, height in bench.tried]


def assert_bracketed(bench, height):
    """The height was tried and flipped, and a hold was tried within 0.5 mV below it."""
    assert height in tried_heights(bench) and bench.rule(10 * PS, height)
    holds = [other for other in tried_heights(bench) if not bench.rule(10 * PS, other)]
    assert any(height - playback.HEIGHT_STOP <= other < height for other in holds)


# Guesses for a critical height of 1.0001 V, and the trials each takes. The
# full search takes 12. Near guesses take the two ends of a 10 mV bracket and
# five halvings. A guess 50 mV low moves its upper end three times and halves
# 40 mV seven times. A guess 400 mV high, or one above the full bracket,
# moves its lower end five times down to Vmin - 20 mV and then halves what is
# left of the full bracket.
GUESSES = {
    "exact": (1.0001, 7),
    "3_mv_low": (0.9971, 7),
    "3_mv_high": (1.0031, 7),
    "50_mv_low": (0.9501, 11),
    "400_mv_high": (1.4001, 17),
    "above_the_bracket": (2.5, 18),
}


@pytest.mark.parametrize("guess, trials", GUESSES.values(), ids=GUESSES.keys())
def test_guessed_height_agrees_with_the_full_search(guess, trials):
    full, full_height, bench, height = full_and_guessed(1.0001, guess)
    assert full.trials == 12
    assert 1.0001 <= height < 1.0001 + playback.HEIGHT_STOP
    assert abs(height - full_height) < playback.HEIGHT_STOP
    assert_bracketed(bench, height)
    assert bench.trials == trials
    assert all(0.78 <= tried <= 1.85 for tried in tried_heights(bench))


def test_exact_guess_tries_both_bracket_ends_first():
    bench = above(1.0001)
    bench.critical_height(10 * PS, 0.8, guess=1.0001)
    assert tried_heights(bench)[:2] == [pytest.approx(1.0051, abs=1e-12), pytest.approx(0.9951, abs=1e-12)]


@pytest.mark.parametrize("guess", [1.0, 1.8, 1.849, 1.86, 5.0])
def test_guessed_height_above_the_bracket_top_is_none(guess):
    full, full_height, bench, height = full_and_guessed(1.8501, guess)
    assert full_height is None and height is None
    assert tried_heights(bench)[-1] == pytest.approx(1.85, abs=1e-12)


def test_guessed_height_below_a_wrong_vmin_moves_the_low_end_as_the_full_search():
    full, full_height, bench, height = full_and_guessed(0.55, 1.0)
    assert height == pytest.approx(full_height, abs=1e-12)
    assert bench.low_end_moves == full.low_end_moves == 3
    assert_bracketed(bench, height)


def test_guessed_height_fails_when_height_zero_flips():
    with pytest.raises(playback.Unchecked, match="height 0"):
        above(-1.0).critical_height(10 * PS, 0.8, guess=1.0)


def test_guessed_height_that_holds_everywhere_in_the_bracket():
    # threshold 30 mV above the guess: every trial of the first bracket holds
    bench = above(1.0301)
    height = bench.critical_height(10 * PS, 0.8, guess=1.0)
    assert 1.0301 <= height < 1.0301 + playback.HEIGHT_STOP
    assert_bracketed(bench, height)


def test_guessed_height_that_flips_everywhere_in_the_bracket():
    bench = above(0.9699)
    height = bench.critical_height(10 * PS, 0.8, guess=1.0)
    assert 0.9699 <= height < 0.9699 + playback.HEIGHT_STOP
    assert_bracketed(bench, height)


def test_guessed_height_refuses_a_guess_that_is_not_a_number():
    for guess in (math.nan, math.inf):
        with pytest.raises(playback.Unchecked, match="guess"):
            above(1.0).critical_height(10 * PS, 0.8, guess=guess)


# The first bracket is 0.995 to 1.005 V around a guess of 1 V. A height equal
# to the critical one flips, so the upper end holds the answer up to 5.0 mV
# above the guess and the lower end only above 5.0 mV below it. Each case
# gives the heights tried before the bisection, in mV above 1 V.
EDGES = {
    "up_5_0_mv": (1.005, 0.8, [5, -5], 10),
    "up_5_1_mv": (1.0051, 0.8, [5, 15], 10),
    "down_4_9_mv": (0.9951, 0.8, [5, -5], 10),
    "down_5_0_mv": (0.995, 0.8, [5, -5, -15], 10),
    "down_5_1_mv": (0.9949, 0.8, [5, -5, -15], 10),
}


# Four moves of 10, 20, 40 and 80 mV reach 155 mV past the first bracket's
# ends; the next move goes to the full bracket's end (0.48 or 1.85 V, with a
# Vmin of 0.5 V).
LIMITS = {
    "up_last_doubling": (1.1549, 0.5, [5, 15, 35, 75, 155], None),
    "up_past_the_limit": (1.1551, 0.5, [5, 15, 35, 75, 155, 850], None),
    "down_last_doubling": (0.8451, 0.5, [5, -5, -15, -35, -75, -155], None),
    "down_past_the_limit": (0.845, 0.5, [5, -5, -15, -35, -75, -155, -520], None),
}


@pytest.mark.parametrize("level, vmin, before, tail_mv", [*EDGES.values(), *LIMITS.values()], ids=[*EDGES, *LIMITS])
def test_guess_bracket_edges_and_move_limits(level, vmin, before, tail_mv):
    bench = above(level)
    height = bench.critical_height(10 * PS, vmin, guess=1.0)
    assert level <= height < level + playback.HEIGHT_STOP
    assert_bracketed(bench, height)
    heights = [round(1e3 * (tried - 1.0), 6) for tried in tried_heights(bench)]
    assert heights[:len(before)] == before
    if tail_mv is not None:
        assert all(abs(1e3 * (tried - level)) < tail_mv for tried in tried_heights(bench)[len(before):])
    assert bench.low_end_moves == 0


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


# Guesses in the playback of one curve

class CurveRuleBench(RuleBench):
    """A whole curve played on the rule H(Δ) = 0.8 V + 2 ps V / Δ, which flips at VDD from 2 ps on."""

    def __init__(self, use_guess):
        super().__init__(lambda width, height: height >= 0.8 + 2 * PS / width)
        self.use_guess = use_guess
        self.guesses = []

    def rest_output(self):
        return self.vdd

    def time_constant(self):
        return 40 * PS

    def critical_height(self, width, vmin, guess=None):
        self.guesses.append((width, guess))
        return super().critical_height(width, vmin, guess if self.use_guess else None)


def rule_curve():
    # the model starts at 2.2 ps, past the direct Δc(VDD) of 2 ps
    widths = list(np.geomspace(2.2 * PS, 300 * PS, 12))
    return {"state": "high", "vmin": 0.8, "delta_c": 2.2 * PS, "widths": widths,
            "heights": [0.8 + 2 * PS / width for width in widths]}


def play_rule_curve(use_guess):
    bench = CurveRuleBench(use_guess)
    setting = playback.Setting(model=None, path=None, cell="inv_8", vdd=1.8, eta=0.25, delta_max=300 * PS,
                               shape=None, header=None, netlist=None, folder=None, ports=[], output="Y")
    result = playback.CurveResult(0, "curve 0")
    playback.play_curve(bench, setting, rule_curve(), result)
    return bench, result


def test_playback_guesses_the_model_height_where_the_model_has_one():
    bench, result = play_rule_curve(use_guess=True)
    curve = rule_curve()
    model = playback.ModelCurve(curve["widths"], curve["heights"])
    checks = [playback.interval_point(model.widths, *point) for point in playback.height_check_points(model.widths)]
    grid = result.direct_widths
    assert grid[0] < model.widths[0] < grid[1]
    assert bench.guesses == [
        *((width, model.height(width)) for width in checks),
        (grid[0], None),
        *((width, model.height(width)) for width in grid[1:]),
    ]


def test_playback_with_guesses_gives_the_figures_of_the_full_search():
    full_bench, full = play_rule_curve(use_guess=False)
    bench, result = play_rule_curve(use_guess=True)
    assert result.status == full.status == "checked"
    assert result.direct_widths == full.direct_widths
    assert np.max(np.abs(np.subtract(result.direct_heights, full.direct_heights))) < playback.HEIGHT_STOP
    for check, full_check in zip(result.height_checks, full.height_checks):
        assert abs(check["error_mv"] - full_check["error_mv"]) < 1e3 * playback.HEIGHT_STOP
    assert abs(result.psi_error_pct - full.psi_error_pct) < 0.05
    assert bench.trials < full_bench.trials - 4 * len(result.direct_widths)
