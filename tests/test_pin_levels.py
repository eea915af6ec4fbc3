import pytest

from surge import logic, run
from surge.logic import Vector


def test_each_pin_takes_its_own_first_sensitising_vector():
    levels = run.pin_levels("sky130_fd_sc_hd", "a21oi_2", ["A1", "A2", "B1"])
    # Y = !((A1 & A2) | B1): A1 and A2 need the other high and B1 low, B1 needs A1 & A2 low
    assert levels == [("A1", {"A2": 1, "B1": 0}), ("A2", {"A1": 1, "B1": 0}), ("B1", {"A1": 0, "A2": 0})]


def test_no_side_level_names_the_pin_itself():
    inputs = ["A0", "A1", "S"]
    for pin, side in run.pin_levels("sky130_fd_sc_hd", "mux2i_1", inputs):
        assert set(side) == set(inputs) - {pin}


FIRST = Vector(pin="A", side=(("B", 1), ("C", 0)), output="Y", rest_for_output_high=0)
SECOND = Vector(pin="A", side=(("B", 0), ("C", 1)), output="Y", rest_for_output_high=1)
OTHER = Vector(pin="B", side=(("A", 0), ("C", 0)), output="Y", rest_for_output_high=0)


@pytest.mark.parametrize("vectors", [[FIRST, SECOND, OTHER], [OTHER, FIRST, SECOND], [SECOND, FIRST, OTHER]])
def test_the_first_vector_of_the_pin_is_taken_in_any_order(monkeypatch, vectors):
    monkeypatch.setattr(logic, "sensitisation", lambda library, cell: vectors)
    levels = dict(run.pin_levels("lib", "cell", ["A", "B", "C"]))
    assert levels["A"] == dict(next(vector for vector in vectors if vector.pin == "A").side)
    assert levels["B"] == {"A": 0, "C": 0}
    # a pin that no vector sensitises is measured with every other pin low
    assert levels["C"] == {}
