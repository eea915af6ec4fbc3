import copy
import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "benches" / "nrc_playback.py"
# the committed sample that surge run wrote
CASE = Path(__file__).parents[1] / "models" / "tt" / "hd" / "inv_8.nrc.json"

_spec = importlib.util.spec_from_file_location("nrc_playback", SCRIPT)
playback = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(playback)

PS = 1e-12
TAU = 40 * PS


# Model interpolation, Fritsch-Carlson by hand
#
# ln(Δ / 10 ps) = 0, 1, 3, 3.5 and H = 1.6, 1.2, 0.9, 0.85 V give secants
# -0.4, -0.15 and -0.1 V. The weighted harmonic means give the inner slopes
# -54/235 and -3/26, and the three-point ends give -29/60 and -9/100. At the
# middle of an interval the cubic is the mean of its ends plus h/8 times the
# difference of its end slopes.

LOGS = [0.0, 1.0, 3.0, 3.5]
HEIGHTS = [1.6, 1.2, 0.9, 0.85]
MIDDLES = [
    (0.5, 1.4 - 3575 / 112800),
    (2.0, 1.05 - 699 / 24440),
    (3.25, 0.875 - 66 / 41600),
]


def hand_curve():
    return playback.ModelCurve([10 * PS * math.exp(x) for x in LOGS], HEIGHTS)


@pytest.mark.parametrize("log, height", MIDDLES, ids=["first", "middle", "last"])
def test_model_height_against_hand_values(log, height):
    assert hand_curve().height(10 * PS * math.exp(log)) == pytest.approx(height, abs=1e-12)


@pytest.mark.parametrize("log, height", MIDDLES, ids=["first", "middle", "last"])
def test_model_width_against_hand_values(log, height):
    assert hand_curve().width(height) == pytest.approx(10 * PS * math.exp(log), rel=1e-9, abs=0)


def test_model_lookups_at_the_curve_ends():
    curve = hand_curve()
    assert curve.height(10 * PS) == pytest.approx(1.6, abs=1e-12)
    assert curve.height(10 * PS * math.exp(3.5)) == pytest.approx(0.85, abs=1e-12)
    assert curve.width(1.6) == pytest.approx(10 * PS, rel=1e-12, abs=0)
    assert curve.width(0.85) == pytest.approx(10 * PS * math.exp(3.5), rel=1e-9, abs=0)


def test_model_lookups_outside_the_curve_fail():
    curve = hand_curve()
    with pytest.raises(ValueError):
        curve.height(9.99 * PS)
    with pytest.raises(ValueError):
        curve.width(0.84)


# Checks before the searches

class CheckBench:
    """Rest level, time constant and flip rule given, with no ngspice."""

    def __init__(self, rest, tau=TAU, flips=True):
        self.rest = rest
        self.tau_value = tau
        self.flip_answer = flips
        self.tried = []

    def rest_output(self):
        return self.rest

    def time_constant(self):
        return self.tau_value

    def flips(self, width, height):
        # only the long-pulse check is followed, the searches after it are cut off
        self.tried.append((width, height))
        if len(self.tried) > 1:
            raise StopSearch
        return self.flip_answer


class StopSearch(Exception):
    pass


def sample_curve(state):
    model = json.loads(CASE.read_text())
    return next(curve for curve in model["curves"] if curve["state"] == state)


def play_checks(bench, state):
    setting = playback.Setting(model=None, path=None, cell="inv_8", vdd=1.8, eta=0.25, delta_max=300 * PS,
                               shape=None, header=None, netlist=None, folder=None, ports=[], output="Y")
    result = playback.CurveResult(0, "curve 0")
    try:
        playback.play_curve(bench, setting, sample_curve(state), result)
    except StopSearch:
        pass
    return result


@pytest.mark.parametrize("state, rest", [
    ("high", 1.8 - 0.1001 * 1.8), ("high", 1.8 + 0.1001 * 1.8),
    ("low", 0.1001 * 1.8), ("low", -0.1001 * 1.8),
])
def test_rest_level_just_past_ten_percent_is_a_state_mismatch(state, rest):
    bench = CheckBench(rest)
    result = play_checks(bench, state)
    assert result.status == "state mismatch"
    assert bench.tried == []


@pytest.mark.parametrize("state, rest", [("high", 1.8 - 0.0999 * 1.8), ("low", 0.0999 * 1.8)])
def test_rest_level_just_inside_ten_percent_goes_on(state, rest):
    bench = CheckBench(rest)
    result = play_checks(bench, state)
    assert result.status == "checked" and result.tau == TAU
    assert bench.tried[0] == (20 * TAU, 1.8)


def test_no_step_response_is_unsensitized():
    bench = CheckBench(1.8, tau=None)
    result = play_checks(bench, "high")
    assert result.status == "unsensitized"
    assert bench.tried == []


def test_no_flip_at_the_window_length_is_unsensitized():
    bench = CheckBench(1.8, flips=False)
    result = play_checks(bench, "high")
    assert result.status == "unsensitized"
    assert bench.tried == [(20 * TAU, 1.8)]


# Scripted ngspice behind the real driver

class ScriptedSpice(playback.Session):
    """Answers the bench's commands as a healthy ngspice would, except where told."""

    inject = None
    end_share = 1.0
    log = []

    def __init__(self, folder, deck_text, deck_name="deck.sp", log_name="ngspice.log"):
        self.dead = False

    def command(self, text):
        ScriptedSpice.log.append(text)
        tran = re.search(r"^tran \S+ (\S+)", text, re.MULTILINE)
        if text.startswith("op"):
            kind, lines = "op", ["pb_rest = 1.800000e+00"]
        elif tran:
            kind, lines = "tran", [f"pb_end = {float(tran.group(1)) * self.end_share!r}"]
        elif "pb_far" in text:
            kind, lines = "far", ["pb_far = 1.000000e-02"]
        elif text.startswith("meas"):
            kind, lines = "meas", ["pb_tau = 4.000000e-11"]
        elif "pb_extreme" in text:
            kind, lines = "extreme", ["pb_extreme = 1.790000e+00"]
        else:
            kind, lines = "other", []
        if self.inject and self.inject[0] == kind:
            lines = [self.inject[1]]
        return lines

    def close(self):
        pass


@pytest.fixture
def scripted(monkeypatch):
    monkeypatch.setattr(playback, "Session", ScriptedSpice)
    monkeypatch.setattr(ScriptedSpice, "log", [])
    monkeypatch.setattr(ScriptedSpice, "inject", None)
    monkeypatch.setattr(ScriptedSpice, "end_share", 1.0)
    return ScriptedSpice


def one_curve_setting(tmp_path, state):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cell.sp").write_text(".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n.ends\n")
    (tmp_path / "run").mkdir()
    model = json.loads(CASE.read_text())
    model["curves"] = [curve for curve in model["curves"] if curve["state"] == state][:1]
    (tmp_path / "one.nrc.json").write_text(json.dumps(model))
    environ = {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cell.sp"),
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "25",
    }
    arguments = playback.arguments_of(["--model", str(tmp_path / "one.nrc.json"), "--eta", "0.25"])
    return playback.read_setting(arguments, environ)


@pytest.fixture
def setting(tmp_path):
    return one_curve_setting(tmp_path, "high")


ERROR_TEXTS = [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node \"out\"",
    "Error: measure  pb_tau  trig(TARG) : out of interval",
    "Warning: simulation(s) aborted",
]


@pytest.mark.parametrize("kind", ["op", "tran", "far", "meas"])
@pytest.mark.parametrize("text", ERROR_TEXTS, ids=["timestep", "error", "aborted"])
def test_ngspice_error_in_the_checks_leaves_the_curve_unchecked(scripted, setting, kind, text):
    scripted.inject = (kind, text)
    results = playback.play(setting, 1)
    assert [result.status for result in results] == ["unchecked"]
    assert text.strip() in results[0].reason
    figures = playback.figures(setting.model, results)
    assert figures["unsensitized"] == 0 and figures["state_mismatch"] == 0


def test_step_response_follows_the_healthy_script(scripted, setting):
    bench = playback.CurveBench(setting.folder, "curve0", setting, setting.model["curves"][0])
    assert bench.time_constant() == TAU
    assert bench.trials == 1


@pytest.mark.parametrize("share, fails", [
    (1 - 2e-6, True), (1 + 2e-6, True), (1 - 0.5e-6, False), (1 + 0.5e-6, False),
])
def test_transient_end_within_one_ppm(scripted, setting, share, fails):
    scripted.end_share = share
    bench = playback.CurveBench(setting.folder, "curve0", setting, setting.model["curves"][0])
    bench.tau = TAU
    if fails:
        with pytest.raises(playback.SpiceError, match="stopped"):
            bench.extreme(20 * PS, 1.0)
    else:
        assert bench.extreme(20 * PS, 1.0) == 1.79


def test_pulse_and_window_follow_the_header(scripted, setting):
    head = setting.model["header"]
    head["pulse"] = dict(head["pulse"], delay_per_width=0.5, edge_per_width=0.2, flat_per_width=0.8)
    head["window"] = dict(head["window"], end="end of the trailing edge plus time_constants output time constants",
                          time_constants=7, max_step_per_width=0.02)
    setting.shape = playback.read_shape(head)
    bench = playback.CurveBench(setting.folder, "curve0", setting, setting.model["curves"][0])
    bench.tau = TAU
    bench.extreme(100 * PS, 1.0)
    # trailing edge ends at 0.5 + 0.2 + 0.8 + 0.2 widths, then seven time constants;
    # the step is the bench's own share of the width, not the header's 0.02
    stop = 170 * PS + 7 * TAU
    run = next(text for text in reversed(scripted.log) if text.startswith("alter"))
    pulse = [float(word) for word in re.search(r"\[ (.*) \]", run).group(1).split()]
    assert pulse[:6] == pytest.approx([0.0, 1.0, 50 * PS, 20 * PS, 20 * PS, 80 * PS], rel=1e-9, abs=1e-18)
    assert pulse[6] > stop
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", run, re.MULTILINE).groups()
    assert [float(word) for word in tran] == pytest.approx(
        [100 * PS / 160, stop, 100 * PS / 160], rel=1e-9, abs=0)
    assert playback.STEP_SHARE == 1 / 160


def test_sample_header_gives_the_product_pulse():
    shape = playback.read_shape(copy.deepcopy(json.loads(CASE.read_text())["header"]))
    assert shape == playback.Shape(0.25, 0.25, 0.75, 5.0)
    assert shape.stop(100 * PS, 40 * PS) == pytest.approx(350 * PS, rel=1e-12, abs=0)


def test_ngspice_error_in_the_step_response_fails_the_bench(scripted, setting, capsys):
    scripted.inject = ("meas", ERROR_TEXTS[0])
    environ = {"SIGNOFF_HEADER": str(setting.header), "SIGNOFF_NETLIST": str(setting.netlist),
               "SIGNOFF_DIR": str(setting.folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}
    assert playback.main(["--model", str(setting.path), "--eta", "0.25", "--workers", "1"], environ) == 1
    output = capsys.readouterr()
    assert output.out.splitlines() == ["curves = 1", "unsensitized = 0", "state_mismatch = 0", "wrong_side = 0"]
    assert "not played back: unchecked, doAnalyses: TRAN:  Timestep too small" in output.err


# Rest op under the test current

class PulledSpice(ScriptedSpice):
    """The healthy script, with an output that moves by `shift` off its rail while the test current flows."""

    rail = 1.8
    shift = 0.0
    op_pulls = []
    tran_pulls = []

    def __init__(self, folder, deck_text, deck_name="deck.sp", log_name="ngspice.log"):
        super().__init__(folder, deck_text, deck_name, log_name)
        self.pull = 0.0

    def command(self, text):
        lines = super().command(text)
        for line in text.splitlines():
            pull = re.match(r"^alter ipull dc = (\S+)$", line)
            if pull:
                self.pull = float(pull.group(1))
            elif line == "op":
                PulledSpice.op_pulls.append(self.pull)
                out = self.rail
                if self.pull:
                    out += -self.shift if self.pull > 0 else self.shift
                lines = [f"pb_rest = {out!r}"]
            elif line.startswith("tran "):
                PulledSpice.tran_pulls.append(self.pull)
        return lines


@pytest.fixture
def pulled(scripted, monkeypatch):
    monkeypatch.setattr(playback, "Session", PulledSpice)
    monkeypatch.setattr(PulledSpice, "rail", 1.8)
    monkeypatch.setattr(PulledSpice, "shift", 0.0)
    monkeypatch.setattr(PulledSpice, "op_pulls", [])
    monkeypatch.setattr(PulledSpice, "tran_pulls", [])
    return PulledSpice


@pytest.mark.parametrize("state, rail", [("high", 1.8), ("low", 0.0)])
def test_output_that_the_pull_moves_just_past_ten_percent_is_a_state_mismatch(pulled, tmp_path, state, rail):
    setting = one_curve_setting(tmp_path, state)
    pulled.rail, pulled.shift = rail, 0.1001 * 1.8
    results = playback.play(setting, 1)
    assert [result.status for result in results] == ["state mismatch"]
    assert playback.figures(setting.model, results)["state_mismatch"] == 1
    assert pulled.op_pulls == [playback.REST_PULL if state == "high" else -playback.REST_PULL]
    assert pulled.tran_pulls == []


@pytest.mark.parametrize("state, rail", [("high", 1.8), ("low", 0.0)])
def test_output_that_the_pull_moves_just_inside_ten_percent_goes_on(pulled, tmp_path, state, rail):
    setting = one_curve_setting(tmp_path, state)
    pulled.rail, pulled.shift = rail, 0.0999 * 1.8
    results = playback.play(setting, 1)
    assert results[0].status != "state mismatch"
    assert results[0].rest_output == pytest.approx(rail + (-1 if state == "high" else 1) * 0.0999 * 1.8, abs=1e-12)
    assert playback.figures(setting.model, results)["state_mismatch"] == 0
    # the step response and every trial after the rest op run without the test current
    assert pulled.tran_pulls and set(pulled.tran_pulls) == {0.0}
