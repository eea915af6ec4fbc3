"""Timing bench points against ngspice: a few seconds each."""

import pytest

from surge import timing

INPUT_RISE = timing.Edge("combinational", "negative_unate", "rise", "fall")
INPUT_FALL = timing.Edge("combinational", "negative_unate", "fall", "rise")


def bench(tmp_path, form, name):
    context = timing.bench_context(form, "inv_1")
    header = timing.library_header("sky130_fd_sc_hd" if form == "hd" else "sky130_fd_sc_hdll")
    return timing.TimingBench(tmp_path / name, context, header)


# hdll derates its slews by 0.75, so a 200 ps index is a 150 ps 20-80 % ramp lasting 250 ps in full
@pytest.mark.parametrize("form, derate", [("hd", 1.0), ("hdll", 0.75)])
@pytest.mark.parametrize("edge", [INPUT_RISE, INPUT_FALL])
def test_slew_convention_read_back(tmp_path, form, derate, edge):
    slew = 200e-12
    with bench(tmp_path, form, "slew") as cell:
        delay, transition = cell.point("A", {}, edge, slew, 5e-15, readback=True)
        seen = cell.readback

    ramp = slew * derate / 0.6
    assert seen["surge_in_upper"] - seen["surge_in_lower"] == pytest.approx(
        (slew * derate) * (1 if edge.input_edge == "rise" else -1), abs=0.2e-12)
    assert seen["surge_in_mid"] == pytest.approx(timing.EDGE_DELAY + ramp / 2, abs=0.2e-12)

    # an output fall crosses its upper threshold first
    output = seen["output_upper"] - seen["output_lower"]
    assert output < 0 if edge.output_edge == "fall" else output > 0
    assert transition == pytest.approx(abs(output) / derate, abs=0.01e-12)
    assert 0 < delay < 200e-12


def test_tenfold_finer_step_agrees_at_the_lightest_point(tmp_path):
    slew, load = 10e-12, 0.5e-15
    with bench(tmp_path, "hd", "step") as cell:
        for edge in (INPUT_RISE, INPUT_FALL):
            normal = cell.point("A", {}, edge, slew, load)
            fine = cell.point("A", {}, edge, slew, load, step=timing.MAX_STEP / 10)
            assert normal[0] == pytest.approx(fine[0], abs=0.1e-12)
            assert normal[1] == pytest.approx(fine[1], abs=0.1e-12)


def test_short_window_is_lengthened_then_fails(tmp_path, monkeypatch):
    slew, load = 50e-12, 20e-15
    with bench(tmp_path, "hd", "window") as cell:
        reference = cell.point("A", {}, INPUT_FALL, slew, load)
        monkeypatch.setattr(timing, "SETTLE", 0.0)
        monkeypatch.setattr(timing, "SETTLE_OHM", 0.0)
        lengthened = cell.point("A", {}, INPUT_FALL, slew, load)
        assert lengthened == pytest.approx(reference, abs=0.1e-12)
        monkeypatch.setattr(timing, "WINDOW_TRIES", 1)
        with pytest.raises(timing.ArcFailed, match="did not cross"):
            cell.point("A", {}, INPUT_FALL, slew, load)


def test_ebufn_point_places_index_less_c_z(tmp_path):
    result = timing.ebufn_point(tmp_path / "ebufn", "hd", 100e-12, 10e-15)
    assert 1e-15 < result["c_z"] < 5e-15
    assert result["cell_rise"] > 0 and result["cell_fall"] > 0
    with pytest.raises(timing.ArcFailed, match="below C_Z"):
        timing.ebufn_point(tmp_path / "light", "hd", 100e-12, 1e-15)
