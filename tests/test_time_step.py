"""Maximum time step of the critical height search at the narrowest widths and at a slow knee."""

import re

import pytest

from surge import capacitance, kit, model_file, nrc, run

TOLERANCE = 2e-3
FINER = 4
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)

SPEC = nrc.CurveSpec(pin="A", side={}, state="high", rest=0, load_multiple=1, load=16e-15)


class FinerBench(nrc.CellBench):
    """The product's bench with every trial's maximum step four times finer."""

    def _trial_commands(self, spec, width, height, tmax):
        return super()._trial_commands(spec, width, height, tmax / FINER)


class RecordingBench(nrc.CellBench):
    """Keeps the step of every trial and runs no simulation."""

    def __init__(self):
        self.spec = SPEC
        self.session = None
        self.trials = 0
        self.retries = 0
        self.vdd = 1.8
        self.tau = 15e-12
        self.steps = []

    def _run_trial(self, session, spec, width, height, tmax):
        self.steps.append(tmax)
        return 0.0


class FinerRecordingBench(FinerBench, RecordingBench):
    pass


def finer_height(bench, width, vmin):
    """The product's height search on the finer bench.

    A finer step can need a little more than VDD at Δc(VDD). The search then
    goes on above VDD by no more than the tolerance, so a height beyond that
    still fails the test.
    """
    flips = lambda height: bench.flips(width, height)
    try:
        return nrc.bisect_height(flips, vmin, bench.vdd)
    except nrc.CurveFailed:
        return nrc.bisect_height(flips, bench.vdd, bench.vdd + TOLERANCE)


def tran_fields(text):
    match = TRAN.search(text)
    assert match, f"no tran line in {text!r}"
    return [float(value) for value in match.groups()]


# step of the product and of the reference

def test_the_header_states_the_step_of_every_trial():
    bench = RecordingBench()
    for width in (5e-12, 300e-12):
        bench.pulse(width, 1.2)
    step = model_file.WINDOW["max_step_per_width"]
    expected = [pytest.approx(5e-12 * step, rel=1e-12, abs=0), pytest.approx(300e-12 * step, rel=1e-12, abs=0)]
    assert bench.steps == expected
    assert all(2 * value != want for value, want in zip(bench.steps, expected))
    assert step == nrc.MAX_STEP_PER_WIDTH


def test_the_step_is_finer_than_those_that_read_the_knee_high():
    # Δ/40 and Δ/80 read the knee of hd mux2i_1 S at 4x 13.5 and 2.6 mV high (tests/cases/knee_step)
    assert nrc.MAX_STEP_PER_WIDTH < 1 / 80


def test_the_reference_changes_only_the_step():
    width = 6e-12
    tmax = width * nrc.MAX_STEP_PER_WIDTH
    product, product_stop = RecordingBench()._trial_commands(SPEC, width, 1.2, tmax)
    finer, finer_stop = FinerRecordingBench()._trial_commands(SPEC, width, 1.2, tmax)
    assert finer_stop == product_stop
    product_step, product_end, product_max = tran_fields(product)
    finer_step, finer_end, finer_max = tran_fields(finer)
    assert finer_end == product_end
    assert finer_max == pytest.approx(product_max / FINER, rel=1e-9, abs=0)
    assert finer_step == pytest.approx(product_step / FINER, rel=1e-9, abs=0)
    assert TRAN.sub("", finer) == TRAN.sub("", product)


class ThresholdBench:
    """Flips at and above one height, at every width."""

    vdd = 1.8

    def __init__(self, threshold):
        self.threshold = threshold

    def flips(self, width, height):
        return height >= self.threshold


@pytest.mark.parametrize("threshold", [1.79, 1.8, 1.8 + TOLERANCE - 0.6e-3])
def test_a_finer_height_up_to_the_tolerance_above_vdd_is_read(threshold):
    height = finer_height(ThresholdBench(threshold), 6e-12, 0.77)
    assert threshold <= height <= threshold + nrc.HEIGHT_STOP


def test_a_finer_height_past_the_tolerance_above_vdd_fails():
    with pytest.raises(nrc.CurveFailed):
        finer_height(ThresholdBench(1.8 + TOLERANCE + 0.1e-3), 6e-12, 0.77)


# hd inv_8, output high, 1x load, against ngspice

@pytest.fixture(scope="module")
def inv_8_high(tmp_path_factory):
    folder = tmp_path_factory.mktemp("time_step")
    study = run.Study(folder / "build", 1)
    context = study.deck_context("hd", "inv_8")
    vdd = context["vdd"]
    library = kit.form_info("hd").library
    levels = run.pin_levels(library, "inv_8", context["inputs"])
    loads = {pin: data["capacitance"] for pin, data in capacitance.measure(folder / "load", context, vdd, levels).items()}
    spec = next(spec for spec in run.curve_specs(library, "inv_8", loads, multiples=(1,)) if spec.state == "high")

    product = nrc.CellBench(folder / "product", context, vdd)
    finer = FinerBench(folder / "finer", context, vdd)
    try:
        delta_c, _ = product.critical_width(spec)
        vmin, _, _, _ = finer.prepare(spec)
        yield product, finer, vmin, delta_c
    finally:
        product.close()
        finer.close()


@pytest.mark.parametrize("multiple", [1, 2])
def test_height_against_a_four_times_finer_step(inv_8_high, multiple):
    product, finer, vmin, delta_c = inv_8_high
    width = multiple * delta_c
    coarse = nrc.bisect_height(lambda height: product.flips(width, height), vmin, product.vdd)
    fine = finer_height(finer, width, vmin)
    assert abs(coarse - fine) <= TOLERANCE, (
        f"at {width * 1e12:.3f} ps the product reads {coarse:.5f} V, the finer step {fine:.5f} V"
    )
