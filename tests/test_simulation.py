"""Checks against ngspice itself: a few seconds each."""

import pytest

from surge import capacitance, kit, nrc
from surge.run import Study
from surge.spice import SpiceError

VDD = 1.8


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    return Study(tmp_path_factory.mktemp("build"), 1)


def inverter_spec(state="high", load=10e-15):
    return nrc.CurveSpec(pin="A", side={}, state=state, rest=0 if state == "high" else 1,
                         load_multiple=1, load=load)


def test_vmin_against_a_long_transient_pulse(study, tmp_path):
    bench = nrc.CellBench(tmp_path, study.deck_context("hd", "inv_1"), VDD)
    try:
        spec = inverter_spec()
        vmin, margin, tau, _ = bench.prepare(spec)
        assert 0.6 < margin < vmin < 1.0
        long_pulse = 400 * tau
        assert bench.flips(long_pulse, vmin + 5e-3)
        assert not bench.flips(long_pulse, vmin - 5e-3)
    finally:
        bench.close()


# Oxide capacitance of the 1.8 V devices (tox about 4.1 nm) is about 8.4 fF/um2.
COX = 8.4e-15


@pytest.mark.parametrize("form", ["hd", "hdll"])
def test_pin_capacitance_against_gate_area(study, tmp_path, form):
    context = study.deck_context(form, "inv_8")
    measured = capacitance.measure(tmp_path, context, VDD, [("A", {})])["A"]["capacitance"]
    area = 0.0
    for line in kit.cell_netlist(form, "inv_8").splitlines():
        if line.startswith("X"):
            fields = dict(word.split("=") for word in line.split() if "=" in word)
            scale = 1.0 if "u" not in fields["w"] else 1e-6
            width = float(fields["w"].rstrip("u")) * scale
            length = float(fields["l"].rstrip("u")) * scale
            area += width * length * float(fields.get("m", 1))
    estimate = COX * area
    assert 0.75 < measured / estimate < 1.5


class FailingBench(nrc.CellBench):
    """A bench whose transients at one width get a stop time ngspice refuses."""

    bad_width = None
    fail_retry = True

    def _trial_commands(self, spec, width, height, tmax):
        text, stop = super()._trial_commands(spec, width, height, tmax)
        retry = tmax < width * nrc.MAX_STEP_PER_WIDTH * 0.5
        if self.bad_width and abs(width - self.bad_width) < 1e-18 and (self.fail_retry or not retry):
            text = text.replace(f"tran {nrc.num(tmax)} {nrc.num(stop)}", f"tran {nrc.num(tmax)} -1")
        return text, stop


@pytest.fixture
def failing_bench(study, tmp_path):
    bench = FailingBench(tmp_path, study.deck_context("hd", "inv_1"), VDD)
    bench.prepare(inverter_spec())
    bench.bad_width = 50e-12
    yield bench
    bench.close()


def test_a_trial_that_fails_twice_fails_only_its_curve(failing_bench, tmp_path):
    with pytest.raises(nrc.CurveFailed, match="failed twice"):
        failing_bench.flips(50e-12, 1.2)
    assert failing_bench.retries == 1
    assert (tmp_path / "retry" / "ngspice.log").exists()
    failing_bench.bad_width = None
    assert failing_bench.flips(50e-12, VDD)


def test_a_trial_that_fails_once_is_retried_with_a_quarter_step(failing_bench):
    failing_bench.fail_retry = False
    assert failing_bench.flips(50e-12, VDD)
    assert failing_bench.retries == 1


def test_a_crash_outside_a_trial_fails_only_that_curve(study, tmp_path):
    bench = nrc.CellBench(tmp_path, study.deck_context("hd", "inv_1"), VDD)
    try:
        bench.session.process.kill()
        bench.session.process.wait()
        lost = bench.curve(inverter_spec(), 300e-12)
        assert lost.status == "failed" and lost.reason.startswith("ngspice failed outside a trial")
        vmin, _, _, _ = bench.prepare(inverter_spec())
        assert 0.6 < vmin < 1.0
    finally:
        bench.close()


def test_a_deck_that_does_not_load_fails(study, tmp_path):
    context = dict(study.deck_context("hd", "inv_1"), netlist="xbroken a b nosuchsubckt\n")
    with pytest.raises(SpiceError):
        nrc.CellBench(tmp_path, context, VDD)


def test_a_crashed_process_is_restarted_and_the_trial_retried(study, tmp_path):
    bench = nrc.CellBench(tmp_path, study.deck_context("hd", "inv_1"), VDD)
    try:
        spec = inverter_spec()
        bench.prepare(spec)
        bench.session.process.kill()
        bench.session.process.wait()
        assert bench.flips(50e-12, VDD)
        assert bench.retries == 1
        assert not bench.session.dead
        assert bench.flips(50e-12, VDD)
    finally:
        bench.close()
