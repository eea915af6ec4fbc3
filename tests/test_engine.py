import threading

import pytest

from surge import capacitance
from surge.pool import Cache, Pool
from surge.spice import SpiceError, error_lines, parse_values


# output protocol

def test_values_are_read_by_name():
    lines = ["ngspice 12 -> print surge_end", "surge_end = 2.000000e-10", "surge_x = -3.5e-01"]
    assert parse_values(lines, ["surge_end", "surge_x"]) == {"surge_end": 2e-10, "surge_x": -0.35}


def test_a_measure_line_with_more_fields_does_not_hide_the_plain_value():
    lines = ["surge_tau           =  1.687621e-11 targ=  1.837621e-11 trig=  1.500000e-12",
             "surge_tau = 1.687621e-11"]
    assert parse_values(lines, ["surge_tau"])["surge_tau"] == pytest.approx(1.687621e-11, rel=1e-9, abs=0)


@pytest.mark.parametrize("lines", [
    [],
    ["surge_end = "],
    ["surge_end = nan"],
    ["surge_end = 1.0e-10xyz"],
])
def test_missing_or_unreadable_values_fail(lines):
    with pytest.raises(SpiceError):
        parse_values(lines, ["surge_end"])


def test_error_lines_are_found():
    lines = ["doAnalyses: TRAN:  Timestep too small; time = 1.8e-16", "tran simulation(s) aborted",
             "Error: TSTEP is invalid", "surge_end = 1e-10"]
    assert len(error_lines(lines)) == 3


# cache and pool

def test_cache_key_depends_on_deck_job_and_files(tmp_path):
    cache = Cache(tmp_path / "a", {"models": {"m": "1"}})
    other = Cache(tmp_path / "b", {"models": {"m": "2"}})
    key = cache.key("deck", {"width": 1})
    assert key != cache.key("deck ", {"width": 1})
    assert key != cache.key("deck", {"width": 2})
    assert key != other.key("deck", {"width": 1})
    assert cache.get(key) is None
    cache.put(key, {"value": 3})
    assert cache.get(key) == {"value": 3}


def test_pool_gives_each_worker_its_own_folder_and_keeps_going_after_a_crash(tmp_path):
    pool = Pool(tmp_path, 3)
    seen = []

    def job(folder, argument):
        seen.append(folder)
        if argument == 2:
            raise RuntimeError("crash")
        return argument * 10

    results = pool.map(job, range(6))
    assert [r for r in results if not isinstance(r, Exception)] == [0, 10, 30, 40, 50]
    assert isinstance(results[2], RuntimeError)
    assert len(set(seen)) <= 3


@pytest.mark.parametrize("workers", [2, 4])
def test_jobs_in_flight_at_once_have_different_folders(tmp_path, workers):
    pool = Pool(tmp_path, workers)
    # The timeout only turns a pool that never runs its jobs side by side into a failure, not a hang.
    barrier = threading.Barrier(workers, timeout=60)

    def job(folder, argument):
        barrier.wait()
        return folder

    folders = pool.map(job, range(workers))
    assert not any(isinstance(folder, Exception) for folder in folders)
    assert len(set(folders)) == workers


def test_every_finished_job_is_reported_once_with_its_result(tmp_path):
    reported = {}

    def job(folder, argument):
        if argument == 3:
            raise RuntimeError("crash")
        return argument * 10

    def done(argument, result):
        assert argument not in reported
        reported[argument] = result

    results = Pool(tmp_path, 2).map(job, range(5), done=done)
    assert [reported[argument] for argument in range(5)] == results
    assert isinstance(reported[3], RuntimeError)


def test_an_unreadable_cache_entry_is_a_miss(tmp_path, capsys):
    cache = Cache(tmp_path, {})
    key = cache.key("deck", {"width": 1})
    cache.put(key, {"value": 3})
    path = tmp_path / f"{key}.json"
    path.write_text("{garbage")
    assert cache.get(key) is None
    report = capsys.readouterr().err.splitlines()
    assert len(report) == 1 and str(path) in report[0]
    cache.put(key, {"value": 4})
    assert cache.get(key, ["value"]) == {"value": 4}
    assert capsys.readouterr().err == ""


def test_a_cache_entry_without_a_field_is_a_miss(tmp_path, capsys):
    cache = Cache(tmp_path, {})
    key = cache.key("deck", {"width": 1})
    cache.put(key, {"value": 3})
    assert cache.get(key, ["value", "trials"]) is None
    assert "no trials" in capsys.readouterr().err


# charge over swing

def test_capacitance_from_charges():
    result = capacitance.from_charges(-3.6e-15, 3.2e-15, 1.8)
    assert result["rise_capacitance"] == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert result["fall_capacitance"] == pytest.approx(3.2e-15 / 1.8, rel=1e-9, abs=0)
    assert result["capacitance"] == pytest.approx(0.5 * (2e-15 + 3.2e-15 / 1.8), rel=1e-9, abs=0)


@pytest.mark.parametrize("rise, fall", [(-1e-15, -1e-15), (1e-15, 1e-15), (0.0, 1e-15)])
def test_capacitance_refuses_charges_that_do_not_balance(rise, fall):
    with pytest.raises(SpiceError):
        capacitance.from_charges(rise, fall, 1.8)
