"""ngspice 45 failure texts from real runs of small decks, and the driver's reading of them."""

import subprocess

import pytest

from surge import spice
from surge.spice import Session, SpiceError, error_lines

RC = """* rc
vin in 0 pulse(0 1 1n 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.end
"""

# Titles name no failure, so that a title line never matches a pattern itself.
DECKS = {
    "rc": RC,
    # the switch current flips sign at 0.5 V, so no time step settles it
    "bistable": """* bistable
vin in 0 pulse(0 1 0.5n 1f 1f 1n 2n)
b1 out 0 i = v(in) > 0.5 ? (v(out) > 0.5 ? 1 : -1) : v(out)
r1 in out 1
.end
""",
    # two sources on one node
    "loop": """* loop
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.end
""",
    # node c has no path to ground
    "floating": """* floating
v1 a 0 1
c1 a b 1p
c2 b c 1p
.end
""",
    "subcircuit": """* subcircuit
v1 a 0 1
x1 a 0 nosuchsub
r1 a 0 1k
.end
""",
    "model": """* model
v1 a 0 1
m1 a a 0 0 nosuchmodel w=1u l=1u
r1 a 0 1k
.end
""",
    # a transmission line without its impedance
    "line": """* line
v1 a 0 1
r1 a 0 1k
t1 a 0 b 0
r2 b 0 1k
.end
""",
    "include": """* include
.include nosuchfile.spice
v1 a 0 1
.end
""",
}

# deck and commands of each failure; every one must print a line that the driver catches
FAILURES = {
    "timestep too small": ("bistable", "tran 1p 5n"),
    "operating point": ("loop", "op"),
    "singular matrix": ("floating", "op"),
    "unknown subcircuit": ("subcircuit", "op"),
    "unknown model": ("model", "op"),
    "missing vector": ("rc", "tran 1p 5n\nprint v(nosuch)"),
    "expression on a missing vector": ("rc", "tran 1p 5n\nlet surge_x = vecmin(v(nosuch))"),
    "measure on a missing vector": ("rc", "tran 1p 5n\nmeas tran surge_t trig v(in) val=0.5 rise=1 "
                                          "targ v(nosuch) val=0.5 rise=1"),
    "invalid stop time": ("rc", "tran 1p -1"),
    "alter of an unknown device": ("rc", "alter @cload[capacitance] = 1p"),
    "device check": ("line", "op"),
    "missing include": ("include", "op"),
}

# These lines stand in ngspice 45's format strings (strings of its binary), filled with a
# name, because no deck here made it print them.
FORMAT_STRINGS = [
    "Warning: unknown device type: q",
    "Unknown model type nosuchtype - ignored",
]

# as ngspice 45 prints them in a good run of a sky130 cell
GOOD_NOTES = [
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
    "Note: Compatibility modes selected: hs a",
    "surge_end = 2.000000e-10",
    "surge_tau           =  1.687621e-11 targ=  1.837621e-11 trig=  1.500000e-12",
]


def ngspice(folder, deck, commands):
    folder = spice.prepare_folder(folder)
    (folder / "deck.sp").write_text(DECKS[deck])
    result = subprocess.run(["ngspice", "-p"], input=f"source deck.sp\n{commands}\nquit\n", cwd=folder,
                            capture_output=True, text=True, check=False)
    return (result.stdout + result.stderr).splitlines()


@pytest.fixture(scope="module")
def failure_lines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("failures")
    return {name: ngspice(folder / name.replace(" ", "_"), *case) for name, case in FAILURES.items()}


@pytest.mark.parametrize("name", FAILURES)
def test_every_failure_prints_a_caught_line(failure_lines, name):
    assert error_lines(failure_lines[name]), "\n".join(failure_lines[name])


@pytest.mark.parametrize("index", range(len(spice.ERROR_PATTERNS)))
def test_every_pattern_matches_a_line_that_ngspice_printed(failure_lines, index):
    pattern = spice.ERROR_PATTERNS[index]
    printed = [line for lines in failure_lines.values() for line in lines]
    assert any(pattern.search(line) for line in printed), pattern.pattern


@pytest.mark.parametrize("line", FORMAT_STRINGS)
def test_format_strings_without_a_run_are_caught(line):
    assert error_lines([line]) == [line]


def test_a_good_run_prints_no_caught_line(tmp_path):
    lines = ngspice(tmp_path, "rc", "op\nprint v(out)\ntran 1p 5n\n"
                    "meas tran surge_t trig v(in) val=0.5 rise=1 targ v(out) val=0.63 rise=1\nprint surge_t")
    assert any(line.startswith("surge_t = ") for line in lines)
    assert error_lines(lines + GOOD_NOTES) == []


# transients and measurements through a session

@pytest.fixture
def session(tmp_path):
    with Session(tmp_path, RC) as session:
        yield session


def test_a_measurement_by_hand(session):
    session.transient("tran 1p 5n", 5e-9, keep=True)
    # 1 kOhm and 1 pF reach 63 % of the step after RC ln(1 / 0.37)
    tau = session.measure("meas tran surge_t trig v(in) val=0.5 rise=1 targ v(out) val=0.63 rise=1", "surge_t")
    assert tau == pytest.approx(0.9943e-9, rel=1e-3, abs=0)


def test_a_target_never_reached_is_no_value(session):
    session.transient("tran 1p 5n", 5e-9, keep=True)
    assert session.measure("meas tran surge_t trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1",
                           "surge_t") is None
    session.checked("destroy all")


@pytest.mark.parametrize("text", [
    "meas tran surge_t trig v(in) val=2 rise=1 targ v(out) val=0.5 rise=1",
    "meas tran surge_t trig v(in) val=0.5 rise=1 targ v(nosuch) val=0.5 rise=1",
    "meas tran surge_t trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1\nprint v(nosuch)",
])
def test_a_measurement_error_other_than_a_missed_target_fails(session, text):
    session.transient("tran 1p 5n", 5e-9, keep=True)
    with pytest.raises(SpiceError):
        session.measure(text, "surge_t")


def test_a_missed_target_of_another_measurement_fails(session):
    session.transient("tran 1p 5n", 5e-9, keep=True)
    with pytest.raises(SpiceError):
        session.measure("meas tran surge_u trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1", "surge_t")


@pytest.mark.parametrize("stop", [4e-9, 5e-9 * (1 + 2e-6), 5e-9 * (1 - 2e-6)])
def test_a_transient_that_does_not_end_at_its_stop_time_fails(session, stop):
    with pytest.raises(SpiceError, match="transient stopped"):
        session.transient("tran 1p 5n", stop)


def test_a_transient_that_ends_at_its_stop_time_passes(session):
    assert session.transient("tran 1p 5n", 5e-9)["surge_end"] == pytest.approx(5e-9, rel=1e-6, abs=0)
    assert session.transient("tran 1p 5n", 5e-9 * (1 + 0.5e-6))["surge_end"] == pytest.approx(5e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("end", [1 - 1.01e-6, 1 + 1.01e-6])
def test_end_time_just_past_the_tolerance_fails(end):
    with pytest.raises(SpiceError):
        spice.check_end(end * 1e-10, 1e-10)


@pytest.mark.parametrize("end", [1 - 0.99e-6, 1 + 0.99e-6])
def test_end_time_just_inside_the_tolerance_passes(end):
    spice.check_end(end * 1e-10, 1e-10)


@pytest.mark.parametrize("end", [float("nan"), float("inf")])
def test_end_time_that_is_not_a_number_fails(end):
    with pytest.raises(SpiceError):
        spice.check_end(end, 1e-10)


def test_a_real_timestep_failure_fails_the_transient(tmp_path):
    with Session(tmp_path, DECKS["bistable"]) as session:
        with pytest.raises(SpiceError, match="Timestep too small"):
            session.transient("tran 1p 5n", 5e-9)
