"""An ngspice failure in any phase of a curve is reported as one, never as a check's verdict."""

import re

import pytest

from surge import nrc, spice
from surge.run import Study

VDD = 1.8
CHECK_VERDICTS = ("does not sensitise", "state mismatch")

# One line for each pattern, as ngspice 45 printed them in the small failure decks of
# the error-text tests, with node and vector names changed to this bench's.
ERROR_TEXTS = [
    'doAnalyses: TRAN:  Timestep too small; time = 5e-10, timestep = 1.25e-24: trouble with node "out"',
    "tran simulation(s) aborted",
    "could not find a valid modelname",
    "Error: unknown subckt: x1 a 0 nosuchsub",
    "Error: measure  surge_tau  trig(TARG) : no such vector as 'v(out)'",
    "Warning from checkvalid: vector out is not available or has zero length.",
    "Warning: singular matrix:  check node out",
    "Fatal error: t1: transmission line z0 must be given",
]

PHASES = ("op", "sweep", "step", "measure", "trial")


def phase_of(text):
    if text.startswith("op\n"):
        return "op"
    if text.startswith("dc "):
        return "sweep"
    if text.startswith("meas "):
        return "measure"
    if "surge_extreme" in text:
        return "trial"
    if "tran " in text:
        return "step"
    return None


# each rewrite makes ngspice itself fail in that phase
REWRITES = {
    "op": lambda text: text.replace("v(out)", "v(nosuchnode)"),
    "sweep": lambda text: re.sub(r"^dc \S+", "dc vpin_nosuch", text),
    "step": lambda text: re.sub(r"tran (\S+) (\S+) 0", r"tran \1 -1 0", text),
    "measure": lambda text: text.replace("targ v(out)", "targ v(nosuch)"),
    "trial": lambda text: re.sub(r"tran (\S+) (\S+) 0", r"tran \1 -1 0", text),
}


class Faulty(spice.Session):
    """A session that fails in one phase: an error line, a killed process, a short run, garbled output
    or a command that ngspice refuses."""

    phase = None
    mode = None
    text = None

    def command(self, text):
        hit = self.phase is not None and phase_of(text) == self.phase
        if hit and self.mode == "kill":
            self.process.kill()
            self.process.wait()
        if hit and self.mode == "rewrite":
            text = REWRITES[self.phase](text)
        lines = super().command(text)
        if hit and self.mode == "line":
            lines = lines + [self.text]
        if hit and self.mode == "garble":
            (self.folder / "sweep.txt").write_text(" 0.0 0.0 0.0 1.8\n 1e-3 1e-3 garbled\n")
        if hit and self.mode == "short":
            if self.phase == "sweep":
                sweep = self.folder / "sweep.txt"
                rows = sweep.read_text().splitlines()
                sweep.write_text("\n".join(rows[:len(rows) // 2]) + "\n")
            lines = [re.sub(r"^surge_end = (\S+)$", lambda m: f"surge_end = {float(m.group(1)) / 2:e}", line)
                     for line in lines]
        return lines


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(nrc, "Session", Faulty)
        study = Study(tmp_path_factory.mktemp("build"), 1)
        bench = nrc.CellBench(tmp_path_factory.mktemp("run"), study.deck_context("hd", "inv_1"), VDD)
        yield bench
        bench.close()


SPEC = nrc.CurveSpec(pin="A", side={}, state="high", rest=0, load_multiple=1, load=2e-15)


@pytest.fixture
def plant(bench):
    def plant(phase, mode, text=None):
        Faulty.phase, Faulty.mode, Faulty.text = phase, mode, text

    yield plant
    Faulty.phase = Faulty.mode = Faulty.text = None
    bench._restart_if_dead()


def run_phase(bench, phase):
    """One phase on its own, as the curve runs it."""
    if phase == "op":
        return bench.rest_output(SPEC)
    if phase == "sweep":
        return bench.sweep(SPEC)
    if phase in ("step", "measure"):
        return bench.time_constant(SPEC)
    bench.select(SPEC)
    bench.tau = 30e-12
    return bench._run_trial(bench.session, SPEC, 50e-12, VDD, 2.5e-12)


def check_reason(curve, phase):
    assert curve.status == "failed"
    assert not curve.reason.startswith(CHECK_VERDICTS), curve.reason
    if phase == "trial":
        assert curve.reason.startswith("trial at width") and "failed twice" in curve.reason, curve.reason
    else:
        assert curve.reason.startswith("ngspice failed outside a trial: "), curve.reason


def test_every_pattern_is_injected():
    for pattern in spice.ERROR_PATTERNS:
        assert any(pattern.search(text) for text in ERROR_TEXTS), pattern.pattern


@pytest.mark.parametrize("phase", PHASES)
def test_without_a_fault_every_phase_runs(bench, plant, phase):
    result = run_phase(bench, phase)
    if phase == "sweep":
        assert len(result[0]) == 1801
    else:
        assert -0.5 < result < 2.5


# each phase on its own

@pytest.mark.parametrize("phase", PHASES)
@pytest.mark.parametrize("text", ERROR_TEXTS)
def test_an_error_line_in_any_phase_is_an_ngspice_error(bench, plant, phase, text):
    plant(phase, "line", text)
    with pytest.raises(spice.SpiceError, match=re.escape(text.strip())):
        run_phase(bench, phase)


@pytest.mark.parametrize("phase", ["sweep", "step", "trial"])
def test_a_run_that_stops_short_is_an_ngspice_error(bench, plant, phase):
    plant(phase, "short")
    with pytest.raises(spice.SpiceError, match="stopped at"):
        run_phase(bench, phase)


def test_garbled_sweep_output_is_an_ngspice_error(bench, plant):
    plant("sweep", "garble")
    with pytest.raises(spice.SpiceError, match="unreadable DC sweep output"):
        run_phase(bench, "sweep")


# whole curves

def test_garbled_sweep_output_fails_only_its_curve(bench, plant):
    plant("sweep", "garble")
    check_reason(bench.curve(SPEC, 300e-12), "sweep")


def test_an_unexpected_exception_fails_only_its_curve(bench, plant, monkeypatch):
    monkeypatch.setattr(bench, "time_constant", lambda spec: 1 / 0)
    curve = bench.curve(SPEC, 300e-12)
    assert curve.status == "failed" and curve.reason == "ZeroDivisionError: division by zero"
    monkeypatch.undo()
    vmin, margin, tau, _ = bench.prepare(SPEC)
    assert 0.6 < margin < vmin < 1.0 and tau > 0


@pytest.mark.parametrize("phase", PHASES)
@pytest.mark.parametrize("mode", ["rewrite", "line", "kill"])
def test_an_ngspice_failure_in_any_phase_is_reported_as_one(bench, plant, phase, mode):
    plant(phase, mode, "tran simulation(s) aborted")
    check_reason(bench.curve(SPEC, 300e-12), phase)
