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
    assert timing.full_ramp(0.2e-9, header, "rise") == pytest.approx(0.25e-9)


# shipped grids

def grid(cell, tables=("cell_fall", "fall_transition")):
    return timing.shipped_grid(GOOD, cell, "Y", "A", "combinational", "negative_unate", "fall", list(tables))


def test_grid_is_union_in_si_units():
    slews, loads = grid("case__inv_1")
    assert slews == pytest.approx([0.01e-9, 0.05e-9, 0.2e-9])
    assert loads == pytest.approx([0.5e-15, 2e-15, 4e-15, 10e-15])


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

def jobs_of(function, inputs, three_state=None):
    parsed = logic.parse_function(function)
    enable = logic.parse_function(three_state) if three_state else None
    return timing.derive_jobs(parsed, inputs, enable)


def test_xor_senses_take_their_own_input_edges():
    jobs = jobs_of("(A&!B) | (!A&B)", ("A", "B"))
    a_jobs = {job.side: job for job in jobs if job.pin == "A"}
    positive = a_jobs[(("B", 0),)]
    negative = a_jobs[(("B", 1),)]
    rise = {edge.sense: edge for job in (positive, negative) for edge in job.edges if edge.output_edge == "rise"}
    assert rise["positive_unate"].input_edge == "rise"
    assert rise["negative_unate"].input_edge == "fall"
    assert len(jobs) == 4


def test_ebufn_arcs():
    jobs = jobs_of("(A)", ("A", "TE_B"), "(TE_B)")
    data = [job for job in jobs if job.pin == "A"]
    assert [job.side for job in data] == [(("TE_B", 0),)]
    assert data[0].edges == timing.combinational_edges("positive_unate")
    enables = {job.side: job for job in jobs if job.pin == "TE_B"}
    high = enables[(("A", 1),)].edges
    assert high[0] == timing.Edge("three_state_enable", "negative_unate", "fall", "rise")
    assert high[1] == timing.Edge("three_state_disable", "positive_unate", "rise", "fall", False)
    assert enables[(("A", 0),)].edges[1].tables == ["cell_rise"]


def fake_edge(edge, value):
    slews, loads = [1e-11, 1e-10], [1e-15, 1e-14]
    transition = None if not edge.transition else value / 2
    points = [[s, l, value, transition] for s in slews for l in loads]
    points.append([timing.midpoint(*slews), timing.midpoint(*loads), value, transition])
    return {"key": timing.grid_key(edge), "input_edge": edge.input_edge, "slews": slews, "loads": loads,
            "points": points,
            "added_slews": [], "added_loads": [], "worst": 0.0, "status": "ok", "reason": ""}


def test_xor_tables_come_from_their_own_jobs():
    facts = timing.CellFacts("case__xor2_1", ("A", "B"), "X", "(A&!B) | (!A&B)", None,
                             tuple(jobs_of("(A&!B) | (!A&B)", ("A", "B"))))
    jobs, results = {}, {}
    for number, job in enumerate(facts.jobs):
        slot = ("hd", "xor2_1", job.label)
        jobs[slot] = job
        # value names the job and the input edge: 10 x job + 1 (rise) or 2 (fall)
        results[slot] = {"edges": [fake_edge(edge, (10 * number + (1 if edge.input_edge == "rise" else 2)) * 1e-12)
                                   for edge in job.edges]}
    shipped = {slot: {timing.grid_key(edge): ([1e-11, 1e-10], [1e-15, 1e-14]) for edge in job.edges}
               for slot, job in jobs.items()}
    cells = timing.assemble({("hd", "xor2_1"): facts}, jobs, results, {}, shipped)
    arcs = {(arc["related_pin"], arc["timing_sense"]): arc["tables"] for arc in cells[("hd", "xor2_1")]["arcs"]}
    number = {job.label: index for index, job in enumerate(facts.jobs)}
    positive = number["A_B0"]
    negative = number["A_B1"]
    assert arcs[("A", "positive_unate")]["cell_rise"]["values"][0][0] == pytest.approx((10 * positive + 1) * 1e-12)
    assert arcs[("A", "negative_unate")]["cell_rise"]["values"][0][0] == pytest.approx((10 * negative + 2) * 1e-12)
    assert arcs[("A", "negative_unate")]["fall_transition"]["values"][1][1] == pytest.approx(
        (10 * negative + 1) * 0.5e-12)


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


def plane(s, l):
    # bilinear in the index values with every corner different, under 40 ps so the 2 ps floor holds
    return 5e-12 + 0.1 * s + 2e-3 * l + 1e13 * s * l


def bumped(axis, i, j, height):
    """plane plus a bump that the grid corners don't see, at the centre of interval (i, j).

    A slew bump lies on the slew midpoint over the interval's loads, so the
    slew probes see it; a load bump lies on the load midpoint only.
    """
    s_mid = timing.midpoint(SLEWS[i], SLEWS[i + 1])
    l_mid = timing.midpoint(LOADS[j], LOADS[j + 1])
    calls = []

    def simulate(s, l):
        calls.append((s, l))
        on = (axis == "slew" and math.isclose(s, s_mid) and LOADS[j] <= l <= LOADS[j + 1]) or \
             (axis == "load" and math.isclose(l, l_mid) and SLEWS[i] <= s <= SLEWS[i + 1])
        value = plane(s, l) + (height if on else 0.0)
        return (value, 0.5 * plane(s, l))

    return simulate, calls, s_mid, l_mid


def test_plane_needs_no_point():
    result = timing.refine(lambda s, l: (plane(s, l), 0.5 * plane(s, l)), SLEWS, LOADS)
    assert result.status == "ok"
    assert result.added_slews == [] and result.added_loads == []
    assert result.worst < 1e-6


# half the 2 ps floor is 1 ps, so 1.01 ps misses and 0.99 ps doesn't
@pytest.mark.parametrize("axis", ["slew", "load"])
@pytest.mark.parametrize("i, j", [(0, 1), (2, 2)])
def test_bump_just_past_half_bar_adds_its_axis(axis, i, j):
    simulate, _, s_mid, l_mid = bumped(axis, i, j, 1.01e-12)
    result = timing.refine(simulate, SLEWS, LOADS)
    assert result.status == "ok"
    if axis == "slew":
        assert result.added_slews == pytest.approx([s_mid]) and result.added_loads == []
    else:
        assert result.added_loads == pytest.approx([l_mid]) and result.added_slews == []


@pytest.mark.parametrize("axis", ["slew", "load"])
@pytest.mark.parametrize("i, j", [(0, 1), (2, 2)])
def test_bump_just_inside_half_bar_adds_nothing(axis, i, j):
    simulate, _, _, _ = bumped(axis, i, j, 0.99e-12)
    result = timing.refine(simulate, SLEWS, LOADS)
    assert result.status == "ok"
    assert result.added_slews == [] and result.added_loads == []
    assert 0.49 < result.worst * timing.REFINE_SHARE < 0.5


def test_bump_on_transition_counts_too():
    def simulate(s, l):
        on = math.isclose(l, timing.midpoint(LOADS[2], LOADS[3]))
        return (plane(s, l), 0.5 * plane(s, l) + (1.01e-12 if on else 0.0))

    result = timing.refine(simulate, SLEWS, LOADS)
    assert result.added_loads == pytest.approx([timing.midpoint(LOADS[2], LOADS[3])])


def test_limit_reached_fails_with_measured_error():
    simulate, _, _, _ = bumped("slew", 2, 2, 3e-12)
    result = timing.refine(simulate, SLEWS, LOADS, rounds=0)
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


# slowest-vector tables on a common grid

def vector_edge(delay):
    slews, loads = [1e-11, 1e-10], [1e-15, 1e-14]
    points = [[s, l, delay(s, l), 0.5 * delay(s, l)] for s in slews for l in loads]
    centre = (timing.midpoint(*slews), timing.midpoint(*loads))
    points.append([*centre, delay(*centre), 0.5 * delay(*centre)])
    return {"slews": slews, "loads": loads, "points": points}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_combined_table_misses_where_the_slowest_vector_changes_inside(order):
    def flat(s, l):
        return 20e-12 + 1e-3 * l

    def peaked(s, l):
        # slower only at the centre, by 1.2 ps over the flat vector
        centre = math.isclose(s, timing.midpoint(1e-11, 1e-10))
        return flat(s, l) + (1.2e-12 if centre else -1e-12)

    edges = [vector_edge(flat), vector_edge(peaked)]
    labels = ["flat", "peaked"]
    delay, _, misses, _ = timing.combine([edges[k] for k in order], [labels[k] for k in order])
    assert delay[0][0] == pytest.approx(flat(1e-11, 1e-15))
    assert len(misses) == 1


def test_combined_table_of_one_slowest_vector_has_no_miss():
    edges = [vector_edge(lambda s, l: 20e-12 + 1e-3 * l), vector_edge(lambda s, l: 10e-12 + 1e-3 * l)]
    _, _, misses, worst = timing.combine(edges, ["slow", "fast"])
    assert misses == [] and worst < 1e-6


# command

@pytest.mark.parametrize("arguments", [["lib", "--forms", "hd_cdl"], ["lib", "--cells", "inv_1,nokit_1"]])
def test_lib_refuses_unknown_forms_and_cells(arguments):
    from surge import cli
    assert cli.main(arguments) == 2


def stand_in_capacitance(study, folder, form, cell, facts, header):
    pins = {name: {"capacitance": 2e-15, "rise_capacitance": 2e-15, "fall_capacitance": 2e-15}
            for name in facts.inputs}
    return {"pins": pins, "output": None}


def stand_in_arcs(failing):
    def arc_job(study, folder, form, cell, job, starts, output_capacitance, header):
        if cell == failing:
            return {"edges": [], "failed": "stand-in failure"}
        edges = []
        for edge in job.edges:
            slews, loads = starts[timing.grid_key(edge)]
            grid = [(s, l) for s in slews for l in loads]
            centres = [(timing.midpoint(a, b), timing.midpoint(c, d))
                       for a, b in zip(slews, slews[1:]) for c, d in zip(loads, loads[1:])]
            points = [[s, l, plane(s, l), plane(s, l)] for s, l in grid + centres]
            edges.append({"key": timing.grid_key(edge), "input_edge": edge.input_edge, "slews": slews,
                          "loads": loads, "points": points, "added_slews": [], "added_loads": [],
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
