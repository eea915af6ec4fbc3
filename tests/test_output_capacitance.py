"""Output capacitance by charge over swing, and C_d from the step response."""

import math

import pytest

from surge import capacitance, kit, nrc, run
from surge.spice import Session, SpiceError, render

VDD = 1.8
ADDED = 2e-15

# pytest.approx passes anything within 1e-12 by default, so every comparison of
# farads or seconds here sets abs=0


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    return run.Study(tmp_path_factory.mktemp("build"), 1)


def with_capacitor(context, farads):
    return dict(context, netlist=context["netlist"] + f"\ncextra out 0 {farads:.6e}")


def plain_charges(folder, context, levels, ramp):
    with Session(folder, render("output_capacitance.sp", **context)) as session:
        return capacitance.ramp_charges(session, context["inputs"], levels, VDD, ramp)


# charge over swing against ngspice

@pytest.mark.parametrize("cell, levels", [
    ("inv_1", {"A": 0}),
    ("inv_1", {"A": 1}),
    ("nand3_1", {"A": 0, "B": 1, "C": 1}),
])
def test_an_added_capacitor_reads_in_full(study, tmp_path, cell, levels):
    context = study.deck_context("hd", cell)
    bare = capacitance.output_capacitance(tmp_path / "bare", context, VDD, levels)
    loaded = capacitance.output_capacitance(tmp_path / "loaded", with_capacitor(context, ADDED), VDD, levels)
    assert loaded - bare == pytest.approx(ADDED, rel=0.01, abs=0)


# Measured on hd inv_1 with its output high: 0.6646 fF at 50 ps and 0.6662 fF
# at 100 ps, 0.25 % apart, while one ramp's charge over VDD moved from -2.02 fF
# to -4.71 fF. We allow 1 %, which a cancellation gone wrong misses by far.
RAMP_AGREEMENT = 0.01


def test_dc_current_cancels_between_ramp_rates(study, tmp_path):
    context = study.deck_context("hd", "inv_1")
    levels = {"A": 0}
    fast = capacitance.output_capacitance(tmp_path / "fast", context, VDD, levels, ramp=50e-12)
    slow = capacitance.output_capacitance(tmp_path / "slow", context, VDD, levels, ramp=100e-12)
    print(f"hd inv_1 output high: {fast * 1e15:.4f} fF at 50 ps, {slow * 1e15:.4f} fF at 100 ps")
    assert slow == pytest.approx(fast, rel=RAMP_AGREEMENT, abs=0)

    # the up ramp alone carries the cell's DC current too
    up_fast, _ = plain_charges(tmp_path / "plain_fast", context, levels, 50e-12)
    up_slow, _ = plain_charges(tmp_path / "plain_slow", context, levels, 100e-12)
    plain_fast = up_fast / VDD
    plain_slow = up_slow / VDD
    print(f"one ramp's charge over VDD: {plain_fast * 1e15:.4f} fF at 50 ps, {plain_slow * 1e15:.4f} fF at 100 ps")
    assert abs(plain_fast - fast) > fast
    assert abs(plain_slow - plain_fast) > 10 * RAMP_AGREEMENT * fast


# design review: 1.17 fF and 0.667 fF; inv_1 output low as measured here
RECORDED = [
    ("nand3_1", {"A": 0, "B": 1, "C": 1}, 1.174e-15),
    ("inv_1", {"A": 0}, 0.6646e-15),
    ("inv_1", {"A": 1}, 0.6026e-15),
]


@pytest.mark.parametrize("cell, levels, recorded", RECORDED)
def test_recorded_output_capacitance(study, tmp_path, cell, levels, recorded):
    context = study.deck_context("hd", cell)
    value = capacitance.output_capacitance(tmp_path, context, VDD, levels)
    print(f"hd {cell} {levels}: {value * 1e15:.4f} fF")
    assert value == pytest.approx(recorded, rel=2e-3, abs=0)


# charge checks

def test_capacitance_from_ramp_charges():
    # a 1 fF output drawing 2 fC of DC charge in each ramp
    assert capacitance.from_ramp_charges(1.8e-15 - 2e-15, -1.8e-15 - 2e-15, VDD) == pytest.approx(1e-15, rel=1e-9, abs=0)


def test_charges_of_one_sign_are_accepted():
    # hd inv_1, output high, 50 ps ramps: the DC charge outweighs the capacitive one
    assert capacitance.from_ramp_charges(-3.642053e-15, -6.034532e-15, VDD) == pytest.approx(0.6646e-15, rel=1e-4, abs=0)


@pytest.mark.parametrize("up, down", [
    (-6.034532e-15, -3.642053e-15),
    (1.8e-15, 1.8e-15),
    (-1.8e-15, 1.8e-15),
    (1e-15, 1e-15 + 1e-21),
])
def test_a_charge_pair_with_no_positive_capacitance_fails(up, down):
    with pytest.raises(SpiceError, match="not positive"):
        capacitance.from_ramp_charges(up, down, VDD)


def test_a_charge_pair_just_positive_passes():
    assert capacitance.from_ramp_charges(1e-15 + 1e-21, 1e-15, VDD) > 0


@pytest.mark.parametrize("up, down", [
    (math.nan, 1e-15),
    (1e-15, math.inf),
    (None, 1e-15),
    (1e-15, "1e-15"),
    (True, -1e-15),
])
def test_garbled_charges_fail(up, down):
    with pytest.raises(SpiceError, match="not a number"):
        capacitance.from_ramp_charges(up, down, VDD)


def test_a_swing_that_is_not_positive_fails():
    with pytest.raises(SpiceError, match="swing"):
        capacitance.from_ramp_charges(2e-15, -2e-15, 0.0)


def test_an_input_without_a_level_fails():
    with pytest.raises(ValueError, match="no level given for input C"):
        capacitance.ramp_commands(["A", "B", "C"], {"A": 0, "B": 1}, VDD)


class CannedSession(Session):
    """A session that answers every command with the same lines."""

    def __init__(self, lines):
        self.lines = lines
        self.dead = False

    def command(self, text):
        return list(self.lines)


@pytest.mark.parametrize("lines, message", [
    (["surge_end = 2.12e-09", "surge_qup = -3.6e-15"], "missing values: surge_qdown"),
    (["surge_end = 2.12e-09", "surge_qup = nan", "surge_qdown = -6e-15"], "unreadable value line: surge_qup = nan"),
    (["surge_end = 2.12e-09", "surge_qup = ", "surge_qdown = -6e-15"], "unreadable value line"),
    (["surge_end = 1.0e-09", "surge_qup = -3.6e-15", "surge_qdown = -6e-15"], "transient stopped at"),
    (["Error: measure surge_qup failed", "surge_end = 2.12e-09"], "measure surge_qup failed"),
])
def test_missing_or_garbled_ngspice_values_fail(lines, message):
    with pytest.raises(SpiceError, match=message):
        capacitance.ramp_charges(CannedSession(lines), ["A"], {"A": 0}, VDD)


def test_a_deck_without_the_output_source_fails(study, tmp_path):
    context = study.deck_context("hd", "inv_1")
    with Session(tmp_path, render("capacitance.sp", **context)) as session:
        with pytest.raises(SpiceError, match="(?i)vout"):
            capacitance.ramp_charges(session, context["inputs"], {"A": 0}, VDD)


# C_d from the step response

def test_c_d_from_time_constants():
    # C = 2 fF, C_d = 1 fF: tau goes as 3 and 7
    assert capacitance.c_d_from_taus(2e-15, 30e-12, 70e-12) == pytest.approx(1e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("single, triple", [
    (20e-12, 60e-12),
    (20e-12, 60.001e-12),
    (20e-12, 20e-12),
    (60e-12, 20e-12),
    (20e-12, 19.999e-12),
])
def test_a_time_constant_ratio_outside_one_to_three_fails(single, triple):
    with pytest.raises(ValueError, match=r"outside \(1, 3\)"):
        capacitance.c_d_from_taus(2e-15, single, triple)


@pytest.mark.parametrize("single, triple", [(20e-12, 59.999e-12), (20e-12, 20.001e-12)])
def test_a_time_constant_ratio_just_inside_passes(single, triple):
    assert capacitance.c_d_from_taus(2e-15, single, triple) > 0


@pytest.mark.parametrize("load, single, triple", [
    (0.0, 20e-12, 40e-12),
    (2e-15, None, 40e-12),
    (2e-15, 20e-12, math.nan),
    (2e-15, -20e-12, 40e-12),
])
def test_garbled_time_constants_fail(load, single, triple):
    with pytest.raises(ValueError, match="not a positive number"):
        capacitance.c_d_from_taus(load, single, triple)


def curve_spec(pin, side, state, load=2e-15):
    return nrc.CurveSpec(pin=pin, side=side, state=state, rest=0 if state == "high" else 1,
                         load_multiple=1, load=load)


# Measured: an added 2 fF moved the step-response C_d by 2.016 to 2.028 fF on
# hd inv_1 (both states) and nand3_1 pins A and B (output high). tau holds a
# part that does not scale with the load, so the model is not exact; 3 %
# leaves room over the worst 1.4 % and still catches a swapped ratio.
STEP_ADDED = 0.03


@pytest.mark.parametrize("cell, pin, side, state", [
    ("inv_1", "A", {}, "low"),
    ("nand3_1", "B", {"A": 1, "C": 1}, "high"),
])
def test_an_added_capacitor_moves_the_step_response_c_d(study, tmp_path, cell, pin, side, state):
    context = study.deck_context("hd", cell)
    spec = curve_spec(pin, side, state)
    bare = capacitance.step_response_c_d(tmp_path / "bare", context, spec)
    loaded = capacitance.step_response_c_d(tmp_path / "loaded", with_capacitor(context, ADDED), spec)
    print(f"hd {cell} {pin} output {state}: step C_d {bare * 1e15:.3f} fF, with {ADDED * 1e15:g} fF added "
          f"{loaded * 1e15:.3f} fF")
    assert loaded - bare == pytest.approx(ADDED, rel=STEP_ADDED, abs=0)


def test_step_response_c_d_of_every_nand3_curve(study, tmp_path):
    # at the study's 1x loads, each pin's own capacitance
    context = study.deck_context("hd", "nand3_1")
    library = kit.form_info("hd").library
    pins = capacitance.measure(tmp_path / "pins", context, VDD, run.pin_levels(library, "nand3_1", context["inputs"]))
    loads = {pin: data["capacitance"] for pin, data in pins.items()}
    specs = run.curve_specs(library, "nand3_1", loads, multiples=(1,))
    assert sorted((spec.pin, spec.state) for spec in specs) == [
        (pin, state) for pin in "ABC" for state in ("high", "low")]
    for spec in specs:
        step = capacitance.step_response_c_d(tmp_path / spec.label, context, spec)
        charge = capacitance.output_capacitance(tmp_path / f"{spec.label}_charge", context, VDD,
                                                {**spec.side, spec.pin: spec.rest})
        print(f"hd nand3_1 {spec.label} at {spec.load * 1e15:.3f} fF: step C_d {step * 1e15:.3f} fF, "
              f"charge {charge * 1e15:.3f} fF")
        assert 0 < charge < step


def test_an_output_that_does_not_follow_the_step_fails(study, tmp_path):
    # hd inv_1 labelled low with A at 0: its output sits high and never rises
    spec = nrc.CurveSpec(pin="A", side={}, state="low", rest=0, load_multiple=1, load=2e-15)
    with pytest.raises(nrc.CurveFailed, match="does not follow"):
        capacitance.step_response_c_d(tmp_path, study.deck_context("hd", "inv_1"), spec)
