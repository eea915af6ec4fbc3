"""Rest-level and sensitisation checks on deliberately wrong vectors of nand3_1."""

import pytest

from surge import nrc
from surge.run import Study

VDD = 1.8


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    study = Study(tmp_path_factory.mktemp("build"), 1)
    bench = nrc.CellBench(tmp_path_factory.mktemp("run"), study.deck_context("hd", "nand3_1"), VDD)
    yield bench
    bench.close()


def spec(side, state, rest):
    return nrc.CurveSpec(pin="A", side=side, state=state, rest=rest, load_multiple=1, load=2e-15)


def test_a_good_vector_passes_both_checks(bench):
    vmin, margin, tau, _ = bench.prepare(spec({"B": 1, "C": 1}, "high", 0))
    assert 0.7 < vmin < 0.9 and tau > 0


def test_swapped_state_label_is_a_state_mismatch(bench):
    curve = bench.curve(spec({"B": 1, "C": 1}, "low", 0), 300e-12)
    assert curve.status == "failed" and curve.reason.startswith("state mismatch")
    assert curve.widths == [] and curve.psi is None


def test_controlling_side_input_does_not_sensitise(bench):
    curve = bench.curve(spec({"B": 0, "C": 1}, "high", 0), 300e-12)
    assert curve.status == "failed" and curve.reason.startswith("does not sensitise")
    assert curve.vmin is None and curve.psi is None


def test_a_missing_side_level_fails_the_curve(bench):
    curve = bench.curve(spec({"B": 1}, "high", 0), 300e-12)
    assert curve.status == "failed" and "no level" in curve.reason
