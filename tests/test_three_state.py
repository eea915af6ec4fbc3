"""ebufn_2 with its output enabled and disabled: the logic check and the pulled rest check of the product."""

import re
from types import SimpleNamespace

import pytest

from surge import kit, logic, nrc, run
from surge.run import Study
from surge.spice import SpiceError

VDD = 1.8
PULL_LINE = re.compile(r"^alter ipull dc = (\S+)$")
LEVEL_LINE = re.compile(r"^alter vpin_(\w+) dc = (\S+)$")


def spec(enable, state, pin="A", rest=None, side=None):
    if rest is None:
        rest = 1 if state == "high" else 0
    if side is None:
        side = {"TE_B": enable}
    return nrc.CurveSpec(pin=pin, side=side, state=state, rest=rest, load_multiple=1, load=2e-15)


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    return Study(tmp_path_factory.mktemp("build"), 1)


@pytest.fixture(scope="module")
def context(study):
    return study.deck_context("hd", "ebufn_2")


# Stand-in for ngspice

class StandIn:
    """Answers the rest op as a driven output at `rail` that moves by `shift` while the test current flows.

    Sweeps and transients are not simulated, so a curve that passes the rest
    check stops at its DC sweep with a SpiceError.
    """

    rail = VDD
    shift = 0.0
    made = 0

    def __init__(self, folder, deck_text, deck_name="deck.sp", log_name="ngspice.log"):
        StandIn.made += 1
        self.commands = []
        self.pull = 0.0
        self.op_pulls = []
        self.other_pulls = []
        self.dead = False
        self.process = SimpleNamespace(poll=lambda: None)

    def _follow(self, lines):
        for line in lines:
            match = PULL_LINE.match(line)
            if match:
                self.pull = float(match.group(1))
            if line.startswith(("dc ", "tran ")):
                self.other_pulls.append(self.pull)
                raise SpiceError("the stand-in simulates no sweep or transient")

    def checked(self, text):
        self.commands.append(text)
        self._follow(text.splitlines())
        return []

    def values(self, text, names):
        self.commands.append(text)
        lines = text.splitlines()
        assert lines[0] == "op"
        self.op_pulls.append(self.pull)
        out = self.rail
        if self.pull:
            out += -self.shift if self.pull > 0 else self.shift
        self._follow(lines[1:])
        return {names[0]: out}

    def close(self):
        pass


@pytest.fixture
def stand_in(monkeypatch):
    monkeypatch.setattr(nrc, "Session", StandIn)
    monkeypatch.setattr(StandIn, "rail", VDD)
    monkeypatch.setattr(StandIn, "shift", 0.0)
    monkeypatch.setattr(StandIn, "made", 0)
    return StandIn


# Three-state function on the curve's levels

TE_B = logic.parse_function("(TE_B)")


def test_context_carries_the_three_state_text(study, context):
    assert context["three_state"] == "(TE_B)"
    assert study.deck_context("hd", "inv_8")["three_state"] is None
    assert study.deck_context("hdll", "ebufn_2")["three_state"] == "(TE_B)"


def test_disabling_levels_at_rest_and_at_the_far_end_of_the_pulse():
    assert nrc.disabling_levels(TE_B, spec(1, "high")) == {"TE_B": 1}
    assert nrc.disabling_levels(TE_B, spec(0, "high")) is None
    assert nrc.disabling_levels(TE_B, spec(0, "low")) is None
    assert nrc.disabling_levels(None, spec(1, "high")) is None
    # TE_B as the noise pin rests enabled, but its pulse goes to 1
    assert nrc.disabling_levels(TE_B, spec(0, "high", pin="TE_B", rest=0, side={"A": 1})) == {"TE_B": 1}


def test_a_three_state_input_without_a_level_fails():
    with pytest.raises(kit.KitError, match="no value for TE_B"):
        nrc.disabling_levels(TE_B, spec(0, "high", side={}))


def test_every_study_curve_of_ebufn_2_is_enabled():
    for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        specs = run.curve_specs(library, "ebufn_2", {"A": 1e-15, "TE_B": 1e-15})
        assert specs and all(nrc.disabling_levels(TE_B, item) is None for item in specs)


# Refusal by the product's curve path, before ngspice

@pytest.mark.parametrize("state", ["high", "low"])
def test_disabled_curve_is_refused_without_a_simulation(tmp_path, context, stand_in, state):
    bench = nrc.CellBench(tmp_path, context, VDD)
    curve = bench.curve(spec(1, state), 300e-12)
    assert curve.status == "failed"
    assert curve.reason == 'output disabled: Z is in high impedance under TE_B=1 (three_state "(TE_B)")'
    assert curve.vmin is None and curve.trials == 0
    with pytest.raises(nrc.CurveFailed, match="^output disabled"):
        bench.critical_width(spec(1, state))
    assert bench.session.commands == []


def test_pulse_into_the_disabled_state_is_refused(tmp_path, context, stand_in):
    bench = nrc.CellBench(tmp_path, context, VDD)
    curve = bench.curve(spec(0, "high", pin="TE_B", rest=0, side={"A": 1}), 300e-12)
    assert curve.reason == ('output disabled: Z is in high impedance under TE_B=1 at the far end of the pulse '
                            'on TE_B (three_state "(TE_B)")')
    assert bench.session.commands == []


@pytest.mark.parametrize("state", ["high", "low"])
def test_enabled_curve_passes_the_same_check(tmp_path, context, stand_in, state):
    stand_in.rail = VDD if state == "high" else 0.0
    bench = nrc.CellBench(tmp_path, context, VDD)
    curve = bench.curve(spec(0, state), 300e-12)
    assert curve.status == "failed" and curve.reason.startswith("ngspice failed outside a trial: the stand-in")
    assert "alter vpin_te_b dc = 0" in bench.session.commands[0].splitlines()


def test_garbled_three_state_text_fails_before_ngspice(tmp_path, context, stand_in):
    with pytest.raises(kit.KitError, match="cannot parse"):
        nrc.CellBench(tmp_path, dict(context, three_state="(TE_B &"), VDD)
    assert stand_in.made == 0


def test_three_state_of_an_unknown_pin_fails_the_curve(tmp_path, context, stand_in):
    bench = nrc.CellBench(tmp_path, dict(context, three_state="TE"), VDD)
    curve = bench.curve(spec(0, "high"), 300e-12)
    assert curve.status == "failed" and "no value for TE" in curve.reason
    assert bench.session.commands == []


def test_a_context_without_the_three_state_key_fails(tmp_path, context, stand_in):
    with pytest.raises(KeyError, match="three_state"):
        nrc.CellBench(tmp_path, {key: value for key, value in context.items() if key != "three_state"}, VDD)


# Pulled rest check on a stand-in output

@pytest.mark.parametrize("state, rail", [("high", VDD), ("low", 0.0)])
def test_output_that_the_pull_moves_just_past_ten_percent_is_a_state_mismatch(tmp_path, context, stand_in,
                                                                               state, rail):
    stand_in.rail, stand_in.shift = rail, 0.1001 * VDD
    bench = nrc.CellBench(tmp_path, dict(context, three_state=None), VDD)
    with pytest.raises(nrc.CurveFailed, match="^state mismatch: output rests at"):
        bench.prepare(spec(0, state))
    assert bench.session.other_pulls == []


@pytest.mark.parametrize("state, rail", [("high", VDD), ("low", 0.0)])
def test_output_that_the_pull_moves_just_inside_ten_percent_goes_on(tmp_path, context, stand_in, state, rail):
    stand_in.rail, stand_in.shift = rail, 0.0999 * VDD
    bench = nrc.CellBench(tmp_path, dict(context, three_state=None), VDD)
    with pytest.raises(SpiceError, match="the stand-in"):
        bench.prepare(spec(0, state))
    # the pull is on in the rest op only, toward the other rail
    assert bench.session.op_pulls == [nrc.REST_PULL if state == "high" else -nrc.REST_PULL]
    assert bench.session.other_pulls == [0.0]


# Pulled rest check in ngspice

@pytest.fixture(scope="module")
def bypassed(tmp_path_factory, context):
    bench = nrc.CellBench(tmp_path_factory.mktemp("run"), dict(context, three_state=None), VDD)
    yield bench
    bench.close()


def plain_op(bench, item):
    bench.select(item)
    return bench.session.values("op\nlet plain = v(out)\nprint plain\ndestroy all", ["plain"])["plain"]


@pytest.mark.parametrize("state", ["high", "low"])
def test_disabled_output_in_ngspice_is_a_state_mismatch(bypassed, state):
    with pytest.raises(nrc.CurveFailed, match="^state mismatch: output rests at"):
        bypassed.prepare(spec(1, state))


@pytest.mark.parametrize("state", ["high", "low"])
def test_driven_output_in_ngspice_passes_the_rest_check(bypassed, state):
    vmin, margin, tau, _ = bypassed.prepare(spec(0, state))
    assert 0 < vmin < VDD and tau > 0


@pytest.mark.parametrize("state, sign", [("high", -1), ("low", 1)])
def test_rest_op_pulls_a_driven_output_a_few_millivolts(bypassed, state, sign):
    before = plain_op(bypassed, spec(0, state))
    pulled = bypassed.rest_output(spec(0, state))
    after = plain_op(bypassed, spec(0, state))
    # ebufn_2 moved 4.3 mV (high) and 1.4 mV (low) at 1 uA
    assert 0.5e-3 < sign * (pulled - before) < 10e-3
    assert after == before


def leaky_netlist(netlist, cell):
    """The cell renamed, in a wrapper of the old name whose output leaks to VPWR through 10 Mohm."""
    ports = " ".join(kit.subckt_ports(netlist))
    core = netlist.replace(f".subckt {cell} ", f".subckt {cell}_core ", 1)
    return (f"{core}\n.subckt {cell} {ports}\nxcore {ports} {cell}_core\nrleak Z VPWR 10meg\n.ends\n")


def test_disabled_output_held_near_a_rail_by_a_leak_is_a_state_mismatch(tmp_path, context):
    netlist = leaky_netlist(context["netlist"], context["cell"])
    bench = nrc.CellBench(tmp_path, dict(context, netlist=netlist, three_state=None), VDD)
    try:
        assert plain_op(bench, spec(1, "high")) > 0.99 * VDD
        with pytest.raises(nrc.CurveFailed, match="^state mismatch: output rests at"):
            bench.prepare(spec(1, "high"))
    finally:
        bench.close()
