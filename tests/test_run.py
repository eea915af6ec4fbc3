import pytest

from surge import cli, run


@pytest.mark.parametrize("widths", [{"high": 300e-12, "low": 250e-12}, {"high": 250e-12, "low": 300e-12}])
def test_integration_limit_takes_the_larger_state(widths):
    assert run.integration_limit(widths) == 300e-12


def test_integration_limit_needs_both_states():
    with pytest.raises(ValueError):
        run.integration_limit({"high": 300e-12})


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_largest_capacitance_over_forms_and_pins(order):
    values = {1: 18e-15, 2: 16e-15}
    capacitances = {("hd", "inv_8"): {"A": values[order[0]]}, ("hdll", "nand3_1"): {"A": 2e-15, "B": values[order[1]]}}
    assert run.largest_capacitance(capacitances) == 18e-15


def test_no_capacitance_fails():
    with pytest.raises(ValueError):
        run.largest_capacitance({})


@pytest.mark.parametrize("arguments", [
    ["run", "--forms", "nokit"],
    ["run", "--cells", "nand9_1"],
    ["run", "--forms", "hd", "--cells", ""],
])
def test_bad_selection_exits_with_status_2(arguments, capsys):
    assert cli.main(arguments) == 2
    assert "error:" in capsys.readouterr().err


def test_twin_lookup_command(capsys):
    assert cli.main(["twins"]) == 0
    assert "6 of 6 complete" in capsys.readouterr().out


def test_a_failed_job_is_never_cached(tmp_path):
    from surge.pool import Cache
    study = run.Study.__new__(run.Study)
    study.cache = Cache(tmp_path, {})
    study.netlist_shas = {"hd": "0"}
    context = {"form": "hd", "cell": "inv_8"}
    calls = []

    def failing(folder):
        calls.append(folder)
        return {"failed": "trial failed twice", "curves": []}

    def passing(folder):
        calls.append(folder)
        return {"curves": [1]}

    assert study.cached(tmp_path, "curves", context, {"n": 1}, failing)["failed"]
    assert study.cached(tmp_path, "curves", context, {"n": 1}, failing)["failed"]
    assert len(calls) == 2 and list(tmp_path.glob("*.json")) == []
    assert study.cached(tmp_path, "curves", context, {"n": 1}, passing) == {"curves": [1]}
    assert study.cached(tmp_path, "curves", context, {"n": 1}, failing) == {"curves": [1]}
    assert len(calls) == 3
