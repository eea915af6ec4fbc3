"""Timing bench points against ngspice: a few seconds each."""

import math
import os
import subprocess
from pathlib import Path
from string import Template

import pytest

from surge import kit, spice, timing
from surge.spice import Session, num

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


def close_enough(coarse, fine):
    return abs(coarse - fine) <= max(0.2e-12, 0.005 * abs(fine))


def test_tenfold_finer_step_agrees_at_the_lightest_point(tmp_path):
    slew, load = 10e-12, 0.5e-15
    results = {}
    for factor in (1, 10):
        with bench(tmp_path, "hd", f"step_{factor}") as cell:
            results[factor] = [cell.point("A", {}, edge, slew, load, step_factor=factor)
                               for edge in (INPUT_RISE, INPUT_FALL)]
    for normal, fine in zip(results[1], results[10]):
        assert close_enough(normal[0], fine[0]) and close_enough(normal[1], fine[1]), (normal, fine)


def test_short_window_is_lengthened_then_fails(tmp_path, monkeypatch):
    slew, load = 50e-12, 20e-15
    with bench(tmp_path, "hd", "window") as cell:
        reference = cell.point("A", {}, INPUT_FALL, slew, load)
        cell.seen.clear()
        monkeypatch.setattr(timing, "SETTLE", 0.0)
        monkeypatch.setattr(timing, "SETTLE_OHM", 0.0)
        runs = cell.runs
        lengthened = cell.point("A", {}, INPUT_FALL, slew, load)
        assert cell.runs - runs >= 2
        assert lengthened == pytest.approx(reference, abs=0.1e-12)
        cell.seen.clear()
        monkeypatch.setattr(timing, "WINDOW_TRIES", 1)
        with pytest.raises(timing.ArcFailed, match="did not cross"):
            cell.point("A", {}, INPUT_FALL, slew, load)


def test_output_faster_than_its_neighbour_runs_again_at_a_finer_step(tmp_path):
    slew = 10e-12
    with bench(tmp_path, "hd", "guess") as cell:
        # the heavy point is the only neighbour, so the light one starts with its slow edge
        cell.point("A", {}, INPUT_RISE, slew, 100e-15)
        runs = cell.runs
        guessed = cell.point("A", {}, INPUT_RISE, slew, 0.5e-15)
        assert cell.runs - runs == 2
    with bench(tmp_path, "hd", "alone") as cell:
        first = cell.point("A", {}, INPUT_RISE, slew, 0.5e-15)
    assert guessed == pytest.approx(first, abs=0.05e-12)


def test_nearest_prefers_a_point_below_in_both_indices():
    memory = {(10e-12, 1e-15): "below", (12e-12, 9e-15): "above", (100e-12, 4e-15): "far"}
    assert timing.nearest(memory, 11e-12, 8e-15)[1] == "below"
    assert timing.nearest(memory, 5e-12, 8e-15)[1] == "above"
    assert timing.nearest({}, 5e-12, 8e-15) is None


def test_ebufn_point_places_index_less_c_z(tmp_path):
    result = timing.ebufn_point(tmp_path / "ebufn", "hd", 100e-12, 10e-15)
    assert 1e-15 < result["c_z"] < 5e-15
    assert result["cell_rise"] > 0 and result["cell_fall"] > 0
    with pytest.raises(timing.ArcFailed, match="below C_Z"):
        timing.ebufn_point(tmp_path / "light", "hd", 100e-12, 1e-15)


def turn_off_deck(folder, slew, a_level):
    """A second simulation of the turn-off: its own deck, Z on an ideal half-VDD source."""
    header = timing.library_header("sky130_fd_sc_hd")
    ramp = slew * header["slew_derate_from_library"] * 100 / 60
    lines = ["* turn-off of ebufn_2, a deck of our own", *kit.model_section("tt"), ".temp 25",
             kit.cell_netlist("hd", "ebufn_2"), "vdd vdd 0 1.8", f"va a 0 {1.8 * a_level}",
             f"vte te_b 0 pwl(0 0 20p 0 {num(20e-12 + ramp)} 1.8 1 1.8)", "vz z 0 0.9",
             "x1 a te_b 0 0 vdd vdd z sky130_fd_sc_hd__ebufn_2", ".end", ""]
    with Session(folder, "\n".join(lines)) as session:
        session.checked(f"tran 0.05p {num(20e-12 + ramp + 300e-12)}")
        on = session.values("let i_on = i(vz)[0]\nprint i_on", ["i_on"])["i_on"]
        sense = "fall" if on > 0 else "rise"
        upper = session.measure(f"meas tran t_upper when i(vz)={0.8 * on!r} {sense}=1", "t_upper")
        lower = session.measure(f"meas tran t_lower when i(vz)={0.2 * on!r} {sense}=1", "t_lower")
    return lower - upper


def test_disable_transition_is_the_drivers_turn_off(tmp_path):
    # the driver's current into Z at half VDD falls from 80 % to 20 %, whatever the load
    facts = timing.cell_facts("sky130_fd_sc_hd", "ebufn_2")
    job = next(job for job in facts.jobs if job.label == "TE_B_positive_unate")
    header = timing.library_header("sky130_fd_sc_hd")
    with timing.TimingBench(tmp_path / "disable", timing.bench_context("hd", "ebufn_2"), header) as cell:
        for side, edge in job.entries:
            light = cell.point("TE_B", dict(side), edge, 100e-12, 10e-15)
            runs = cell.runs
            heavy = cell.point("TE_B", dict(side), edge, 100e-12, 100e-15)
            assert light == heavy and cell.runs == runs
            # Z was low for cell_rise and high for cell_fall, so A is 0 and 1
            level = 0 if edge.output_edge == "rise" else 1
            assert dict(side)["A"] == level
            deck = turn_off_deck(tmp_path / f"deck_{level}", 100e-12, level)
            assert light[1] == pytest.approx(deck, rel=0.03, abs=0)
            assert 2e-12 < light[1] < 100e-12


DISABLE_DECK = Path(__file__).parent / "cases" / "disable_delay" / "turn_off.sp"


def disable_delay_of_our_deck(folder, slew, a_level):
    """A second simulation of the disable delay: our own plain deck, run in batch."""
    header = timing.library_header("sky130_fd_sc_hd")
    assert header["input_threshold_pct_rise"] == 50.0
    ramp = slew * header["slew_derate_from_library"] * 100 / 60
    text = Template(DISABLE_DECK.read_text()).substitute(
        models="\n".join(kit.model_section("tt")), netlist=kit.cell_netlist("hd", "ebufn_2"),
        cell="sky130_fd_sc_hd__ebufn_2", a_level=num(1.8 * a_level), ramp_start=num(20e-12),
        ramp_end=num(20e-12 + ramp), step="0.02p", stop=num(20e-12 + ramp + 300e-12),
        sign="1" if a_level else "-1")
    folder = spice.prepare_folder(folder)
    (folder / "turn_off.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "turn_off.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), check=False)
    lines = (result.stdout + result.stderr).splitlines()
    assert result.returncode == 0 and not spice.error_lines(lines), lines[-20:]
    values = spice.parse_values(lines, ["on", "t_input", "t_half"])
    assert values["on"] > 0
    return values["t_half"] - values["t_input"]


def test_disable_delay_against_a_second_simulation(tmp_path):
    # At the 53.1 ps grid slew the delays are 32.4 ps (Z was low) and -5.6 ps (Z was high). Both
    # runs differ only in the product's 1 ps step against 0.02 ps here and its 10 ohm switch, which
    # moved no delay by 0.05 ps, so 1 ps holds them and a factor of 2 misses by 2.8 ps or more.
    slew = 0.0531329e-9
    facts = timing.cell_facts("sky130_fd_sc_hd", "ebufn_2")
    job = next(job for job in facts.jobs if job.label == "TE_B_positive_unate")
    header = timing.library_header("sky130_fd_sc_hd")
    with timing.TimingBench(tmp_path / "disable", timing.bench_context("hd", "ebufn_2"), header) as cell:
        delays = {edge.output_edge: cell.point("TE_B", dict(side), edge, slew, 5e-15)[0]
                  for side, edge in job.entries}
    # Z was low for cell_rise (A = 0) and high for cell_fall (A = 1)
    deck = {"rise": disable_delay_of_our_deck(tmp_path / "deck_0", slew, 0),
               "fall": disable_delay_of_our_deck(tmp_path / "deck_1", slew, 1)}
    for edge in ("rise", "fall"):
        assert delays[edge] == pytest.approx(deck[edge], abs=1e-12), (edge, delays, deck)
    assert deck["rise"] > 20e-12 and deck["fall"] < 0


def test_guess_reads_the_next_rows_along_the_load():
    # (ramp, delay, edge) at two slews; the edge grows 1 ps a fF, every value differs
    memory = {
        (10e-12, 1e-15): (1e-11, 10e-12, 5e-12), (10e-12, 3e-15): (1e-11, 14e-12, 7e-12),
        (40e-12, 1e-15): (4e-11, 20e-12, 6e-12), (40e-12, 3e-15): (4e-11, 26e-12, 9e-12),
    }
    ramp, delay, edge, longest = timing.expected(memory, 20e-12, 2e-15)
    assert ramp == 1e-11
    assert edge == pytest.approx(6e-12, rel=1e-9, abs=0)                # the faster row, half way
    assert delay == pytest.approx(23e-12, rel=1e-9, abs=0)
    assert longest == pytest.approx(23e-12 + 7.5e-12, rel=1e-9, abs=0)  # the slower row's delay plus edge
    # past the last load of a row, straight on from its last two points
    assert timing.expected(memory, 10e-12, 5e-15)[2] == pytest.approx(9e-12, rel=1e-9, abs=0)
    # below its first load, the first point
    assert timing.expected(memory, 10e-12, 0.5e-15)[2] == pytest.approx(5e-12, rel=1e-9, abs=0)


def test_guess_never_falls_below_the_last_point_of_a_row():
    memory = {(10e-12, 1e-15): (1e-11, 10e-12, 8e-12), (10e-12, 2e-15): (1e-11, 9e-12, 7e-12)}
    assert timing.expected(memory, 10e-12, 8e-15)[1:3] == (9e-12, 7e-12)


def test_guess_without_a_row_takes_the_nearest_point():
    memory = {(10e-12, 1e-15): (1e-11, 10e-12, 5e-12)}
    assert timing.expected(memory, 20e-12, 2e-15) == (1e-11, 10e-12, 5e-12, 15e-12)
    assert timing.expected({}, 20e-12, 2e-15) is None


def capacitance_by_ac(folder, a_level):
    """A second simulation of C_Z: small-signal at half VDD, from its own deck."""
    lines = ["* C_Z of ebufn_2, a deck of our own", *kit.model_section("tt"), ".temp 25",
             kit.cell_netlist("hd", "ebufn_2"), "vdd vdd 0 1.8", f"va a 0 {1.8 * a_level}", "vte te_b 0 1.8",
             "vz z 0 dc 0.9 ac 1", "x1 a te_b 0 0 vdd vdd z sky130_fd_sc_hd__ebufn_2", ".end", ""]
    with Session(folder, "\n".join(lines)) as session:
        session.checked("ac lin 1 1e8 1e8")
        return session.values("let c_ac = -imag(i(vz))/(2*pi*1e8)\nprint c_ac", ["c_ac"])["c_ac"]


def test_c_z_against_a_small_signal_simulation(tmp_path):
    # charge over swing averages the junctions over the whole swing and AC takes them at half VDD,
    # so the two differ by about 15 %, and a factor of 2 or a driver left on stands far outside
    facts = timing.cell_facts("sky130_fd_sc_hd", "ebufn_2")
    sides = timing.disabled_sides(timing.logic.parse_function(facts.three_state), list(facts.inputs))
    assert sides == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]
    header = timing.library_header("sky130_fd_sc_hd")
    with timing.TimingBench(tmp_path / "c_z", timing.bench_context("hd", "ebufn_2"), header) as cell:
        c_z = timing.output_capacitance(cell, sides)
    by_ac = [capacitance_by_ac(tmp_path / f"ac_{level}", level) for level in (0, 1)]
    assert c_z["vectors"] == 2
    assert c_z["capacitance"] == pytest.approx(sum(by_ac) / 2, rel=0.25, abs=0)
    for wrong in (2, 0.5):
        assert wrong * c_z["capacitance"] != pytest.approx(sum(by_ac) / 2, rel=0.25, abs=0)
