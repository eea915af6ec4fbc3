import math
from pathlib import Path

import pytest

from surge import kit, logic, timing

CASES = Path(__file__).parent / "cases" / "timing"
GOOD = CASES / "good__tt_025C_1v80.lib"


# header

def test_header_values():
    header = timing.read_header(GOOD)
    assert header["slew_derate_from_library"] == 0.75
    assert header["slew_upper_threshold_pct_rise"] == 80.0
    assert header["voltage_map"] == {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
    assert header["operating_conditions"]["name"] == "tt_025C_1v80"


def test_missing_threshold_fails():
    with pytest.raises(kit.KitError, match="no slew_upper_threshold_pct_fall"):
        timing.read_header(CASES / "no_slew_upper__tt_025C_1v80.lib")


def test_text_derate_fails():
    with pytest.raises(kit.KitError, match="slew_derate_from_library is not a number"):
        timing.read_header(CASES / "text_derate__tt_025C_1v80.lib")


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        timing.library_header("nokit")


def test_full_ramp_uses_derate_and_thresholds():
    header = timing.read_header(GOOD)
    # 0.2 ns between 20 and 80 %, derated by 0.75, is a 0.25 ns ramp
    assert timing.full_ramp(0.2e-9, header, "rise") == pytest.approx(0.25e-9, rel=1e-9, abs=0)


# shipped grids

def grid(cell, tables=("cell_fall", "fall_transition")):
    return timing.shipped_grid(GOOD, cell, "Y", "A", "combinational", "negative_unate", "fall", list(tables))


def test_grid_is_union_in_si_units():
    slews, loads = grid("case__inv_1")
    assert slews == pytest.approx([0.01e-9, 0.05e-9, 0.2e-9], rel=1e-9, abs=0)
    assert loads == pytest.approx([0.5e-15, 2e-15, 4e-15, 10e-15], rel=1e-9, abs=0)


@pytest.mark.parametrize("cell, says", [
    ("case__words", "not a list of numbers"),
    ("case__descending", "not ascending"),
    ("case__empty", "index_1 is empty"),
])
def test_garbled_index_fails(cell, says):
    with pytest.raises(kit.KitError, match=says):
        grid(cell)


def test_cell_missing_from_liberty_fails():
    with pytest.raises(kit.KitError, match="case__nand2_1 is not in"):
        grid("case__nand2_1")


def test_missing_table_fails():
    with pytest.raises(kit.KitError, match="no shipped cell_rise"):
        grid("case__inv_1", ("cell_rise",))


# arcs

def vectors_of(function, inputs, three_state=None):
    parsed = logic.parse_function(function)
    enable = logic.parse_function(three_state) if three_state else None
    return timing.derive_vectors(parsed, inputs, enable)


def test_xor_senses_take_their_own_input_edges():
    vectors = vectors_of("(A&!B) | (!A&B)", ("A", "B"))
    a_vectors = {vector.side: vector for vector in vectors if vector.pin == "A"}
    positive = a_vectors[(("B", 0),)]
    negative = a_vectors[(("B", 1),)]
    rise = {edge.sense: edge for vector in (positive, negative) for edge in vector.edges
            if edge.output_edge == "rise"}
    assert rise["positive_unate"].input_edge == "rise"
    assert rise["negative_unate"].input_edge == "fall"
    assert len(vectors) == 4


def test_ebufn_arcs():
    vectors = vectors_of("(A)", ("A", "TE_B"), "(TE_B)")
    data = [vector for vector in vectors if vector.pin == "A"]
    assert [vector.side for vector in data] == [(("TE_B", 0),)]
    assert data[0].edges == timing.combinational_edges("positive_unate")
    enables = {vector.side: vector for vector in vectors if vector.pin == "TE_B"}
    high = enables[(("A", 1),)].edges
    assert high[0] == timing.Edge("three_state_enable", "negative_unate", "fall", "rise")
    assert high[1] == timing.Edge("three_state_disable", "positive_unate", "rise", "fall")
    disable_rise = enables[(("A", 0),)].edges[1]
    assert disable_rise.tables == ["cell_rise", "rise_transition"]
    assert disable_rise.grid_tables == ["cell_rise"]


def test_one_job_per_pin_and_sense_holds_every_side_vector():
    jobs = timing.sense_jobs(vectors_of("(!A1&!B1) | (!A2&!B1)", ("A1", "A2", "B1")))
    by_label = {job.label: job for job in jobs}
    assert sorted(by_label) == ["A1_negative_unate", "A2_negative_unate", "B1_negative_unate"]
    b1 = by_label["B1_negative_unate"]
    assert sorted({side for side, _ in b1.entries}) == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert b1.keys == ["combinational/negative_unate/fall", "combinational/negative_unate/rise"]
    assert len(b1.entries_of("combinational/negative_unate/fall")) == 3


def test_ebufn_jobs_split_enable_and_disable_by_sense():
    jobs = {job.label: job for job in timing.sense_jobs(vectors_of("(A)", ("A", "TE_B"), "(TE_B)"))}
    assert sorted(jobs) == ["A_positive_unate", "TE_B_negative_unate", "TE_B_positive_unate"]
    assert jobs["TE_B_positive_unate"].keys == ["three_state_disable/positive_unate/rise",
                                                "three_state_disable/positive_unate/fall"]
    assert jobs["TE_B_negative_unate"].keys == ["three_state_enable/negative_unate/fall",
                                                "three_state_enable/negative_unate/rise"]


# Turn-off of a disable edge

START = 20e-12
INSTANTS = {"input": 50e-12, "upper": 30e-12, "half": 40e-12, "lower": 60e-12}


def turn_off(**changed):
    return timing.turn_off_times(dict(INSTANTS, **changed), START, 0.75, "t")


def test_turn_off_delay_is_negative_when_the_driver_lets_go_before_the_threshold():
    delay, transition = turn_off()
    assert delay == pytest.approx(-10e-12, rel=1e-9, abs=0)
    assert transition == pytest.approx(30e-12 / 0.75, rel=1e-9, abs=0)
    assert turn_off(input=25e-12)[0] == pytest.approx(15e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("upper, passes", [(START, False), (START * (1 + 1e-9), True)])
def test_current_falling_before_the_ramp_starts_fails(upper, passes):
    if passes:
        assert turn_off(upper=upper)[1] > 0
    else:
        with pytest.raises(timing.ArcFailed, match="before the ramp started"):
            turn_off(upper=upper)


@pytest.mark.parametrize("changed, passes", [
    ({"half": 30e-12}, True), ({"half": 30e-12 * (1 - 1e-9)}, False),
    ({"half": 60e-12}, True), ({"half": 60e-12 * (1 + 1e-9)}, False),
    ({"upper": 60e-12, "half": 60e-12}, False),
    ({"lower": 25e-12}, False),
])
def test_crossings_out_of_order_fail(changed, passes):
    if passes:
        assert turn_off(**changed)[1] > 0
    else:
        with pytest.raises(timing.ArcFailed, match="out of order"):
            turn_off(**changed)


@pytest.mark.parametrize("name", ["input", "upper", "half", "lower"])
@pytest.mark.parametrize("value", [None, "40p", math.nan, True])
def test_missing_or_garbled_instant_fails(name, value):
    with pytest.raises(timing.ArcFailed, match=f"no {name} crossing"):
        turn_off(**{name: value})
    with pytest.raises(timing.ArcFailed, match=f"no {name} crossing"):
        timing.turn_off_times({key: item for key, item in INSTANTS.items() if key != name}, START, 1.0, "t")


def fake_edge(key, value):
    slews, loads = [1e-11, 1e-10], [1e-15, 1e-14]
    points = [[s, l, value, value / 2] for s in slews for l in loads]
    points.append([*timing.probe(slews, loads, 0, 0), value, value / 2])
    return {"key": key, "input_edge": "rise", "vectors": 1, "slews": slews, "loads": loads, "points": points,
            "simulations": len(points), "runs": len(points),
            "added_slews": [], "added_loads": [], "worst": 0.0, "status": "ok", "reason": ""}


def test_xor_tables_come_from_their_own_jobs():
    jobs_list = timing.sense_jobs(vectors_of("(A&!B) | (!A&B)", ("A", "B")))
    facts = timing.CellFacts("case__xor2_1", ("A", "B"), "X", "(A&!B) | (!A&B)", None, tuple(jobs_list))
    jobs, results = {}, {}
    for number, job in enumerate(facts.jobs):
        slot = ("hd", "xor2_1", job.label)
        jobs[slot] = job
        # value names the job and the output edge: 10 x job + 1 (rise) or 2 (fall)
        results[slot] = {"edges": [fake_edge(key, (10 * number + (1 if key.endswith("rise") else 2)) * 1e-12)
                                   for key in job.keys]}
    shipped = {slot: {key: ([1e-11, 1e-10], [1e-15, 1e-14]) for key in job.keys} for slot, job in jobs.items()}
    cells = timing.assemble({("hd", "xor2_1"): facts}, jobs, results, {}, shipped)
    arcs = {(arc["related_pin"], arc["timing_sense"]): arc["tables"] for arc in cells[("hd", "xor2_1")]["arcs"]}
    number = {job.label: index for index, job in enumerate(facts.jobs)}
    positive = number["A_positive_unate"]
    negative = number["A_negative_unate"]
    assert arcs[("A", "positive_unate")]["cell_rise"]["values"][0][0] == pytest.approx(
        (10 * positive + 1) * 1e-12, rel=1e-9, abs=0)
    assert arcs[("A", "negative_unate")]["cell_fall"]["values"][0][0] == pytest.approx(
        (10 * negative + 2) * 1e-12, rel=1e-9, abs=0)
    assert arcs[("A", "negative_unate")]["rise_transition"]["values"][1][1] == pytest.approx(
        (10 * negative + 1) * 0.5e-12, rel=1e-9, abs=0)
    assert cells[("hd", "xor2_1")]["added_entries"] == 0


# slowest side vector

def two_vectors(first, second):
    return {
        "x": {"delay": [[first[0], first[1]]], "transition": [[100.0, 101.0]]},
        "y": {"delay": [[second[0], second[1]]], "transition": [[200.0, 201.0]]},
    }


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_slowest_picks_largest_delay_with_its_transition(order):
    tables = two_vectors((5.0, 3.0), (4.0, 6.0))
    tables = {name: tables[name] for name in order}
    delay, transition, picked = timing.slowest(tables)
    assert delay == [[5.0, 6.0]]
    assert transition == [[100.0, 201.0]]
    assert picked == [["x", "y"]]


def test_slowest_needs_a_vector():
    with pytest.raises(ValueError):
        timing.slowest({})


@pytest.mark.parametrize("values, index", [
    ([(5e-12, 1e-12), (4e-12, 9e-12)], 0),
    ([(4e-12, 9e-12), (5e-12, 1e-12)], 1),
    ([(4e-12, None), (3e-12, None), (6e-12, None)], 2),
])
def test_slowest_point_takes_the_largest_delay_whatever_the_transition(values, index):
    assert timing.slowest_of(values) == index


def test_slowest_point_needs_a_vector():
    with pytest.raises(ValueError):
        timing.slowest_of([])


# interpolation

def test_bilinear_off_grid_in_last_interval():
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    values = [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 6.0, 11.0]]
    u, v = (3.0 - 2.0) / 2.0, (30.0 - 20.0) / 30.0
    expected = (1 - u) * (1 - v) * 7.0 + u * (1 - v) * 6.0 + (1 - u) * v * 8.0 + u * v * 11.0
    assert timing.bilinear(slews, loads, values, 3.0, 30.0) == pytest.approx(expected)
    assert timing.bilinear(slews, loads, values, 1.5, 10.0) == pytest.approx(2.0)
    assert timing.bilinear(slews, loads, values, 1.0, 15.0) == pytest.approx(1.5)


def test_bilinear_refuses_a_point_outside():
    with pytest.raises(ValueError):
        timing.bilinear([1.0, 2.0], [1.0, 2.0], [[1, 2], [3, 4]], 2.5, 1.5)


# refinement

SLEWS = [10e-12, 20e-12, 40e-12, 80e-12]
LOADS = [1e-15, 2e-15, 4e-15, 8e-15]
SHARE_OF_FLOOR = timing.REFINE_SHARE * timing.BAR_FLOOR


def plane(s, l):
    # bilinear in the index values with every corner different, under 40 ps so the 2 ps floor holds
    return 5e-12 + 0.1 * s + 2e-3 * l + 1e13 * s * l


def fraction(axis, index, x):
    return math.log(x / axis[index]) / math.log(axis[index + 1] / axis[index])


def bumped(axis, i, j, height):
    """plane plus a parabola in ln of one index over interval (i, j), zero on every grid line.

    At the probe the parabola is 2/9 of its peak, so height is the error the
    probe sees. A slew bump covers the interval's load edges too, so the
    slew midpoints measured on them see it.
    """
    peak = 4.5 * height

    def simulate(s, l):
        inside = SLEWS[i] <= s <= SLEWS[i + 1] and LOADS[j] <= l <= LOADS[j + 1]
        u = fraction(SLEWS, i, s) if axis == "slew" else fraction(LOADS, j, l)
        value = plane(s, l) + (peak * u * (1 - u) if inside else 0.0)
        return (value, 0.5 * plane(s, l))

    return simulate


def test_probe_sits_a_third_and_two_thirds_in():
    s, l = timing.probe(SLEWS, LOADS, 1, 2)
    assert s == pytest.approx(20e-12 * 2 ** (1 / 3), rel=1e-9, abs=0)
    assert l == pytest.approx(4e-15 * 2 ** (2 / 3), rel=1e-9, abs=0)


def test_plane_needs_no_point():
    result = timing.refine(lambda s, l: (plane(s, l), 0.5 * plane(s, l)), SLEWS, LOADS)
    assert result.status == "ok"
    assert result.added_slews == [] and result.added_loads == []
    assert result.worst < 1e-6


# the probe's share of the 2 ps floor, and 1 % either side of it
@pytest.mark.parametrize("axis", ["slew", "load"])
@pytest.mark.parametrize("i, j", [(0, 1), (2, 2)])
def test_bump_just_past_the_share_adds_its_axis(axis, i, j):
    result = timing.refine(bumped(axis, i, j, 1.01 * SHARE_OF_FLOOR), SLEWS, LOADS)
    assert result.status == "ok"
    if axis == "slew":
        assert result.added_slews == pytest.approx([timing.midpoint(SLEWS[i], SLEWS[i + 1])], rel=1e-9, abs=0)
        assert result.added_loads == []
    else:
        assert result.added_loads == pytest.approx([timing.midpoint(LOADS[j], LOADS[j + 1])], rel=1e-9, abs=0)
        assert result.added_slews == []


@pytest.mark.parametrize("i, j", [(0, 1), (2, 2)])
def test_load_bump_just_inside_the_share_adds_nothing(i, j):
    result = timing.refine(bumped("load", i, j, 0.99 * SHARE_OF_FLOOR), SLEWS, LOADS)
    assert result.status == "ok"
    assert result.added_slews == [] and result.added_loads == []
    assert 0.98 < result.worst < 1.0


# a near miss checks the slew midpoints on the load edges, where a parabola is 9/8 of the probe's error
@pytest.mark.parametrize("i, j", [(0, 1), (2, 2)])
def test_slew_bump_just_inside_the_share_is_caught_on_the_load_edges(i, j):
    result = timing.refine(bumped("slew", i, j, 0.99 * SHARE_OF_FLOOR), SLEWS, LOADS)
    assert result.status == "ok"
    assert result.added_slews == pytest.approx([timing.midpoint(SLEWS[i], SLEWS[i + 1])], rel=1e-9, abs=0)
    assert result.added_loads == []


def bend_at_slew_midpoint(probe_share):
    """A narrow bend at the slew midpoint of interval (1, 1), unseen by the probe, plus a load
    parabola that the probe sees at probe_share of the near-miss limit."""
    load_bump = bumped("load", 1, 1, probe_share * timing.NEAR_SHARE * SHARE_OF_FLOOR)

    def simulate(s, l):
        u = fraction(SLEWS, 1, s)
        tent = max(0.0, 1 - abs(u - 0.5) / 0.1) if LOADS[1] <= l <= LOADS[2] else 0.0
        value, transition = load_bump(s, l)
        return (value + 2 * SHARE_OF_FLOOR * tent, transition)

    return simulate


def test_bend_between_probe_and_centre_is_caught_after_a_near_miss():
    result = timing.refine(bend_at_slew_midpoint(1.05), SLEWS, LOADS)
    assert timing.midpoint(SLEWS[1], SLEWS[2]) in result.added_slews


def test_bend_without_a_near_miss_is_not_looked_for():
    result = timing.refine(bend_at_slew_midpoint(0.95), SLEWS, LOADS)
    assert result.added_slews == [] and result.added_loads == []


def test_bump_on_transition_counts_too():
    bump = bumped("load", 1, 2, 1.01 * SHARE_OF_FLOOR)

    def simulate(s, l):
        delay, _ = bump(s, l)
        return (plane(s, l), 0.5 * plane(s, l) + delay - plane(s, l))

    result = timing.refine(simulate, SLEWS, LOADS)
    assert result.added_loads == pytest.approx([timing.midpoint(LOADS[2], LOADS[3])], rel=1e-9, abs=0)


def test_limit_reached_fails_with_measured_error():
    result = timing.refine(bumped("slew", 2, 2, 3e-12), SLEWS, LOADS, rounds=0)
    assert result.status == "failed"
    assert "worst delay error 3.00 ps" in result.reason


def test_point_limit_reached_fails():
    def curved(s, l):
        value = 1e-12 * math.exp(s / 5e-12)
        return (value, value)

    result = timing.refine(curved, SLEWS, LOADS, added_per_axis=2)
    assert result.status == "failed"
    assert len(result.added_slews) <= 2


def test_none_transition_is_skipped():
    result = timing.refine(lambda s, l: (plane(s, l), None), SLEWS, LOADS)
    assert result.status == "ok" and result.added_slews == []


def test_no_simulated_point_is_the_centre_of_a_final_interval():
    # curved in both axes, so both gain points over several rounds
    calls = []

    def simulate(s, l):
        calls.append((s, l))
        value = 2e-12 * math.exp(s / 30e-12) + 3e-12 * math.exp(l / 3e-15)
        return (value, 0.5 * value)

    result = timing.refine(simulate, SLEWS, LOADS)
    assert result.status == "ok"
    assert len(result.added_slews) >= 2 and len(result.added_loads) >= 2
    assert len(calls) == len(set(calls)) == len(result.points)
    centres = [(timing.midpoint(a, b), timing.midpoint(c, d))
               for a, b in zip(result.slews, result.slews[1:]) for c, d in zip(result.loads, result.loads[1:])]
    for s, l in calls:
        for cs, cl in centres:
            assert not (math.isclose(s, cs, rel_tol=1e-6) and math.isclose(l, cl, rel_tol=1e-6)), (s, l)
    grid = {(s, l) for s in result.slews for l in result.loads}
    probes = {timing.probe(result.slews, result.loads, i, j)
              for i in range(len(result.slews) - 1) for j in range(len(result.loads) - 1)}
    assert grid <= set(calls) and probes <= set(calls)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_of_two_vectors_is_refined_where_it_changes_inside(order):
    # the peaked vector is slower only around the probe of interval (1, 1), by up to 2 ps
    def flat(s, l):
        return (20e-12 + 1e-3 * l, 8e-12)

    def peaked(s, l):
        u, v = fraction(SLEWS, 1, s), fraction(LOADS, 1, l)
        inside = 0 < u < 1 and 0 < v < 1
        return (flat(s, l)[0] - 1e-12 + (3e-12 * 4.5 * u * (1 - u) * 4 * v * (1 - v) if inside else 0.0), 9e-12)

    vectors = [flat, peaked]

    def simulate(s, l):
        values = [vectors[k](s, l) for k in order]
        return values[timing.slowest_of(values)]

    result = timing.refine(simulate, SLEWS, LOADS)
    assert result.status == "ok"
    assert result.added_slews or result.added_loads
    assert result.points[(SLEWS[0], LOADS[0])] == flat(SLEWS[0], LOADS[0])


# command

@pytest.mark.parametrize("arguments", [["lib", "--forms", "hd_cdl"], ["lib", "--cells", "inv_1,nokit_1"]])
def test_lib_refuses_unknown_forms_and_cells(arguments):
    from surge import cli
    assert cli.main(arguments) == 2


def stand_in_capacitance(study, folder, form, cell, facts, header):
    pins = {name: {"capacitance": 2e-15, "rise_capacitance": 2e-15, "fall_capacitance": 2e-15}
            for name in facts.inputs}
    return {"pins": pins, "output": {"capacitance": 0.4e-15} if facts.three_state else None}


def stand_in_arcs(failing):
    def arc_job(study, folder, form, cell, job, starts, output_capacitance, header):
        if cell == failing:
            return {"edges": [], "failed": "stand-in failure"}
        edges = []
        for key in job.keys:
            slews, loads = starts[key]
            grid = [(s, l) for s in slews for l in loads]
            probes = [timing.probe(slews, loads, i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
            points = [[s, l, plane(s, l), plane(s, l)] for s, l in grid + probes]
            edges.append({"key": key, "input_edge": job.entries_of(key)[0][1].input_edge, "vectors": 1,
                          "slews": slews, "loads": loads, "points": points, "simulations": len(points),
                          "runs": len(points), "added_slews": [], "added_loads": [],
                          "worst": 0.0, "status": "ok", "reason": ""})
        return {"edges": edges}
    return arc_job


def test_failed_cell_is_left_out_and_the_rest_written(tmp_path, monkeypatch, capsys):
    import json
    monkeypatch.setattr(timing, "capacitance_job", stand_in_capacitance)
    monkeypatch.setattr(timing, "arc_job", stand_in_arcs("buf_1"))
    status = timing.lib(["hd"], ["inv_1", "buf_1"], build=tmp_path, workers=2)
    assert status == 1
    record = json.loads((tmp_path / "lib" / "tt" / "surge_sky130_fd_sc_hd__tt_025C_1v80.json").read_text())
    assert [cell["name"] for cell in record["cells"]] == ["sky130_fd_sc_hd__inv_1"]
    assert record["left_out"][0]["name"] == "sky130_fd_sc_hd__buf_1"
    assert "stand-in failure" in record["left_out"][0]["reason"]
    assert "failed: hd buf_1" in capsys.readouterr().out


def library_cells(path):
    import json
    return [cell["name"] for cell in json.loads(path.read_text())["cells"]]


def test_left_out_cell_goes_to_the_three_state_library_only(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(timing, "capacitance_job", stand_in_capacitance)
    monkeypatch.setattr(timing, "arc_job", stand_in_arcs(None))
    status = timing.lib(["hd"], ["ebufn_2", "inv_1"], build=tmp_path, workers=2)
    assert status == 0
    folder = tmp_path / "lib" / "tt"
    name = "surge_sky130_fd_sc_hd__tt_025C_1v80"
    assert library_cells(folder / f"{name}.json") == ["sky130_fd_sc_hd__inv_1"]
    assert library_cells(folder / "three_state" / f"{name}_three_state.json") == [
        "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_1"]
    main = (folder / f"{name}.lib").read_text()
    whole = (folder / "three_state" / f"{name}_three_state.lib").read_text()
    assert "ebufn_2" not in main and "inv_1" in whole and "ebufn_2" in whole
    assert f'library ("{name}_three_state")' in whole
    assert whole[:whole.index("*/")] == main[:main.index("*/")]
    assert "left out: hd ebufn_2" in capsys.readouterr().out and "C_Z" in timing.LEFT_OUT["ebufn_2"]


def test_left_out_cell_that_fails_is_in_neither_library(tmp_path, monkeypatch, capsys):
    import json
    monkeypatch.setattr(timing, "capacitance_job", stand_in_capacitance)
    monkeypatch.setattr(timing, "arc_job", stand_in_arcs("ebufn_2"))
    folder = tmp_path / "lib" / "tt" / "three_state"
    folder.mkdir(parents=True)
    (folder / "surge_sky130_fd_sc_hd__tt_025C_1v80_three_state.lib").write_text("earlier run")
    status = timing.lib(["hd"], ["inv_1", "ebufn_2"], build=tmp_path, workers=2)
    assert status == 1
    assert not (folder / "surge_sky130_fd_sc_hd__tt_025C_1v80_three_state.lib").exists()
    record = json.loads((tmp_path / "lib" / "tt" / "surge_sky130_fd_sc_hd__tt_025C_1v80.json").read_text())
    assert [cell["name"] for cell in record["cells"]] == ["sky130_fd_sc_hd__inv_1"]
    assert record["left_out"][0]["name"] == "sky130_fd_sc_hd__ebufn_2"
    assert "stand-in failure" in record["left_out"][0]["reason"]
    out = capsys.readouterr().out
    assert "failed: hd ebufn_2" in out and "left out: hd ebufn_2" not in out


def test_left_out_cell_alone_writes_the_three_state_library_only(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(timing, "capacitance_job", stand_in_capacitance)
    monkeypatch.setattr(timing, "arc_job", stand_in_arcs(None))
    folder = tmp_path / "lib" / "tt"
    name = "surge_sky130_fd_sc_hd__tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / f"{name}.lib").write_text("earlier run")
    assert timing.lib(["hd"], ["ebufn_2"], build=tmp_path, workers=2) == 0
    assert not (folder / f"{name}.lib").exists() and not (folder / f"{name}.json").exists()
    assert library_cells(folder / "three_state" / f"{name}_three_state.json") == ["sky130_fd_sc_hd__ebufn_2"]
    out = capsys.readouterr().out
    assert "hd: no cell for the main library, so it is not written" in out
    assert "removed the main file of an earlier run" in out
