import itertools
from collections import Counter

import pytest

from surge import kit, logic
from surge.kit import KitError

# Vectors per noise pin, and curves over both states and both loads
EXPECTED = {
    "inv_8": ({"A": 1}, 4),
    "nand3_1": ({"A": 1, "B": 1, "C": 1}, 12),
    "a21oi_2": ({"A1": 1, "A2": 1, "B1": 3}, 20),
    "mux2i_1": ({"A0": 2, "A1": 2, "S": 2}, 24),
    "xor2_1": ({"A": 2, "B": 2}, 16),
    "ebufn_2": ({"A": 1}, 4),
}
LOADS = 2


# Function strings

@pytest.mark.parametrize("text, reference", [
    ("!A | !B | !C", lambda v: not (v["A"] and v["B"] and v["C"])),
    ("!((A1&A2) | B1)", lambda v: not ((v["A1"] and v["A2"]) or v["B1"])),
    ("(A0&!S) | (A1&S)", lambda v: v["A1"] if v["S"] else v["A0"]),
    ("A^B", lambda v: v["A"] != v["B"]),
    ("A*B + C'", lambda v: (v["A"] and v["B"]) or not v["C"]),
    ("A B", lambda v: v["A"] and v["B"]),
])
def test_function_truth_table(text, reference):
    function = logic.parse_function(text)
    for levels in itertools.product((0, 1), repeat=len(function.inputs)):
        values = dict(zip(function.inputs, levels))
        assert function(values) == int(bool(reference(values))), values


@pytest.mark.parametrize("text", ["A &", "(A", "A $ B", "", "!!", "A B)", "&B"])
def test_garbled_function_fails(text):
    with pytest.raises(KitError):
        logic.parse_function(text)


def test_evaluation_needs_every_input():
    function = logic.parse_function("A & B")
    with pytest.raises(KitError):
        function({"A": 1})
    with pytest.raises(KitError):
        function({"A": 1, "B": 2})


def test_function_of_unknown_pin_fails():
    with pytest.raises(KitError):
        logic.side_vectors(logic.parse_function("!(A & D)"), ("A", "B"), "Y")


# Sensitisation

@pytest.mark.parametrize("library", kit.LIBRARIES)
@pytest.mark.parametrize("cell", kit.STUDY_CELLS)
def test_counts(library, cell):
    per_pin, curve_count = EXPECTED[cell]
    vectors = logic.sensitisation(library, cell)
    assert Counter(vector.pin for vector in vectors) == per_pin
    assert LOADS * len(logic.curves(library, cell)) == curve_count


@pytest.mark.parametrize("library", kit.LIBRARIES)
def test_total_curves(library):
    assert sum(LOADS * len(logic.curves(library, cell)) for cell in kit.STUDY_CELLS) == 80


def test_nand3_pin_a_by_hand():
    vector = logic.sensitisation("sky130_fd_sc_hd", "nand3_1")[0]
    assert vector.pin == "A"
    assert vector.side == (("B", 1), ("C", 1))
    assert vector.output == "Y"
    assert vector.rest_for_output_high == 0

    high, low = logic.curves("sky130_fd_sc_hd", "nand3_1")[:2]
    assert (high.state, high.rest, high.direction) == ("high", 0, "rise")
    assert (low.state, low.rest, low.direction) == ("low", 1, "fall")
    assert low.levels() == {"A": 1, "B": 1, "C": 1}


def test_a21oi_b1_sides():
    sides = {vector.side for vector in logic.sensitisation("sky130_fd_sc_hdll", "a21oi_2")
             if vector.pin == "B1"}
    assert sides == {(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))}


def test_ebufn_held_enabled():
    vectors = logic.sensitisation("sky130_fd_sc_hd", "ebufn_2")
    assert vectors == [logic.Vector("A", (("TE_B", 0),), "Z", 1)]
    assert [curve.direction for curve in logic.curves("sky130_fd_sc_hd", "ebufn_2")] == ["fall", "rise"]


@pytest.mark.parametrize("library", kit.LIBRARIES)
def test_every_curve_rests_in_its_state(library):
    from surge.liberty_read import cell_pins

    for cell in kit.STUDY_CELLS:
        for curve in logic.curves(library, cell):
            function = logic.parse_function(cell_pins(library, cell)[curve.output]["function"])
            assert function(curve.levels()) == int(curve.output_high), (cell, curve)
            flipped = {**curve.levels(), curve.pin: 1 - curve.rest}
            assert function(flipped) == int(not curve.output_high), (cell, curve)


def test_controlling_side_is_not_kept():
    vectors = logic.side_vectors(logic.parse_function("!((A1&A2) | B1)"), ("A1", "A2", "B1"), "Y")
    sides = {vector.side for vector in vectors if vector.pin == "A1"}
    assert sides == {(("A2", 1), ("B1", 0))}


# Hand table, written from each Liberty function: pin, side vector, pin rest level for
# output high and for output low
HAND_TABLE = {
    # Y = !((A1&A2) | B1)
    "a21oi_2": ("Y", {
        "A1": [({"A2": 1, "B1": 0}, 0, 1)],
        "A2": [({"A1": 1, "B1": 0}, 0, 1)],
        "B1": [({"A1": 0, "A2": 0}, 0, 1), ({"A1": 0, "A2": 1}, 0, 1), ({"A1": 1, "A2": 0}, 0, 1)],
    }),
    # Y = !((A0&!S) | (A1&S))
    "mux2i_1": ("Y", {
        "A0": [({"A1": 0, "S": 0}, 0, 1), ({"A1": 1, "S": 0}, 0, 1)],
        "A1": [({"A0": 0, "S": 1}, 0, 1), ({"A0": 1, "S": 1}, 0, 1)],
        "S": [({"A0": 0, "A1": 1}, 0, 1), ({"A0": 1, "A1": 0}, 1, 0)],
    }),
    # X = A^B
    "xor2_1": ("X", {
        "A": [({"B": 0}, 1, 0), ({"B": 1}, 0, 1)],
        "B": [({"A": 0}, 1, 0), ({"A": 1}, 0, 1)],
    }),
    # Z = A, high impedance while TE_B is 1, so TE_B is never a noise pin
    "ebufn_2": ("Z", {
        "A": [({"TE_B": 0}, 1, 0)],
        "TE_B": [],
    }),
}


def hand_rows(cell):
    output, pins = HAND_TABLE[cell]
    return Counter((pin, tuple(sorted(side.items())), output, high, low)
                   for pin, rows in pins.items() for side, high, low in rows)


@pytest.mark.parametrize("library", kit.LIBRARIES)
@pytest.mark.parametrize("cell", sorted(HAND_TABLE))
def test_vectors_match_the_hand_table(library, cell):
    from surge.liberty_read import cell_pins

    inputs = {name for name, pin in cell_pins(library, cell).items() if pin["direction"] == "input"}
    assert inputs == set(HAND_TABLE[cell][1])

    vectors = logic.sensitisation(library, cell)
    found = Counter((vector.pin, vector.side, vector.output, vector.rest_for_output_high,
                     vector.rest(False)) for vector in vectors)
    assert found == hand_rows(cell)


@pytest.mark.parametrize("library", kit.LIBRARIES)
@pytest.mark.parametrize("cell", sorted(HAND_TABLE))
def test_curves_match_the_hand_table(library, cell):
    curves = logic.curves(library, cell)
    assert len(curves) == 2 * sum(hand_rows(cell).values())

    # each vector gives its output-high curve, then its output-low curve
    found = Counter()
    for high, low in zip(curves[0::2], curves[1::2]):
        assert high.vector == low.vector
        assert (high.state, low.state) == ("high", "low")
        assert high.levels() == {**dict(high.side), high.pin: high.rest}
        assert low.levels() == {**dict(low.side), low.pin: low.rest}
        found[(high.pin, high.side, high.output, high.rest, low.rest)] += 1
    assert found == hand_rows(cell)


def test_unknown_library():
    with pytest.raises(KitError):
        logic.sensitisation("nokit", "inv_8")
