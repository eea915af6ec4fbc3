"""Pin and output capacitance by charge over swing, and C_d from the step response."""

import dataclasses
import math

from surge import nrc
from surge.spice import Session, SpiceError, num, render

RAMP = 50e-12
DELAY = 10e-12
SETTLE = 1e-9
STEP = 0.5e-12


def charge_commands(pin, inputs, side, vdd):
    commands = []
    for other in inputs:
        if other == pin:
            continue
        volts = vdd * side.get(other, 0)
        commands.append(f"alter vpin_{other.lower()} dc = {num(volts)}")
        commands.append(f"alter @vpin_{other.lower()}[pulse] = [ {num(volts)} {num(volts)} 0 1e-12 1e-12 1e-12 1 ]")
    name = f"vpin_{pin.lower()}"
    high_time = SETTLE
    period = 2 * (RAMP + SETTLE)
    fall_start = DELAY + RAMP + high_time
    stop = fall_start + RAMP + SETTLE
    commands += [
        f"alter {name} dc = 0",
        f"alter @{name}[pulse] = [ 0 {num(vdd)} {num(DELAY)} {num(RAMP)} {num(RAMP)} {num(high_time)} {num(period)} ]",
        f"tran {num(STEP)} {num(stop)} 0 {num(STEP)}",
        f"meas tran surge_qrise integ i({name}) from=0 to={num(fall_start)}",
        f"meas tran surge_qfall integ i({name}) from={num(fall_start)} to={num(stop)}",
        "print surge_qrise",
        "print surge_qfall",
        "destroy all",
    ]
    return "\n".join(commands)


def from_charges(charge_rise, charge_fall, vdd):
    """Capacitances from the charge each edge draws; the two must have opposite signs."""
    if charge_rise == 0 or charge_fall == 0 or (charge_rise > 0) == (charge_fall > 0):
        raise SpiceError(f"charges {charge_rise:g} C and {charge_fall:g} C do not form a charge and a discharge")
    rise = abs(charge_rise) / vdd
    fall = abs(charge_fall) / vdd
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": 0.5 * (rise + fall)}


def measure(folder, deck_context, vdd, pins):
    """Capacitance of each (pin, side levels) pair, in one ngspice process."""
    deck_text = render("capacitance.sp", **deck_context)
    results = {}
    with Session(folder, deck_text, log_name="capacitance.log") as session:
        for pin, side in pins:
            values = session.values(
                charge_commands(pin, deck_context["inputs"], side, vdd), ["surge_qrise", "surge_qfall"]
            )
            results[pin] = from_charges(values["surge_qrise"], values["surge_qfall"], vdd)
    return results


# output capacitance

def ramp_commands(inputs, levels, vdd, ramp=RAMP):
    missing = [pin for pin in inputs if pin not in levels]
    if missing:
        raise ValueError(f"no level given for input {', '.join(missing)}")
    commands = []
    for pin in inputs:
        volts = vdd * levels[pin]
        name = f"vpin_{pin.lower()}"
        commands.append(f"alter {name} dc = {num(volts)}")
        commands.append(f"alter @{name}[pulse] = [ {num(volts)} {num(volts)} 0 1e-12 1e-12 1e-12 1 ]")
    up = DELAY
    down = up + ramp + SETTLE
    stop = down + ramp + DELAY
    commands += [
        "alter vout dc = 0",
        f"alter @vout[pulse] = [ 0 {num(vdd)} {num(up)} {num(ramp)} {num(ramp)} {num(SETTLE)} {num(2 * stop)} ]",
        f"tran {num(STEP)} {num(stop)} 0 {num(STEP)}",
        f"meas tran surge_qup integ i(vout) from={num(up)} to={num(up + ramp)}",
        f"meas tran surge_qdown integ i(vout) from={num(down)} to={num(down + ramp)}",
    ]
    return "\n".join(commands), stop


def ramp_charges(session, inputs, levels, vdd, ramp=RAMP):
    """Charge the output source delivers into the cell during its up and its down ramp (C)."""
    text, stop = ramp_commands(inputs, levels, vdd, ramp)
    values = session.transient(text, stop, ["surge_qup", "surge_qdown"])
    # ngspice counts a source's current from its + node through the source
    return -values["surge_qup"], -values["surge_qdown"]


def from_ramp_charges(charge_up, charge_down, vdd):
    """Output capacitance from the charges of a ramp up and a ramp down over the same swing.

    The cell's DC current depends on the output voltage alone and both ramps
    pass every voltage at the same rate, so its charge is equal in both and
    drops out of the difference. Both charges may have the same sign, because
    that DC charge is often the larger part.
    """
    for name, value in (("up", charge_up), ("down", charge_down)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpiceError(f"output charge of the {name} ramp is not a number: {value!r}")
    if not vdd > 0:
        raise SpiceError(f"swing of {vdd!r} V is not positive")
    value = (charge_up - charge_down) / (2 * vdd)
    if not value > 0:
        raise SpiceError(
            f"ramp charges {charge_up:g} C (up) and {charge_down:g} C (down) give an output capacitance "
            f"of {value:g} F, which is not positive"
        )
    return value


def output_capacitance(folder, deck_context, vdd, levels, ramp=RAMP):
    """Capacitance at the output with every input at its level, forced by an ideal source (F)."""
    deck_text = render("output_capacitance.sp", **deck_context)
    with Session(folder, deck_text, log_name="output_capacitance.log") as session:
        charge_up, charge_down = ramp_charges(session, deck_context["inputs"], levels, vdd, ramp)
    return from_ramp_charges(charge_up, charge_down, vdd)


# effective output capacitance from the step response

def c_d_from_taus(load, tau_single, tau_triple):
    """C_d from the time constants at a load C and at 3C, with tau proportional to C_L + C_d."""
    for name, value in (("load", load), ("time constant at 1x", tau_single), ("time constant at 3x", tau_triple)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise ValueError(f"{name} is not a positive number: {value!r}")
    ratio = tau_triple / tau_single
    # a ratio of 3 or more leaves no room for any C_d, and 1 or less means the load did nothing
    if not 1 < ratio < 3:
        raise ValueError(
            f"time constants {tau_single:g} s at {load:g} F and {tau_triple:g} s at three times that "
            f"have a ratio of {ratio:.4f}, outside (1, 3)"
        )
    return load * (3 - ratio) / (ratio - 1)


def step_response_c_d(folder, deck_context, spec):
    """Effective C_d of one curve from its step-response time constants at spec.load and 3x."""
    bench = nrc.CellBench(folder, deck_context, deck_context["vdd"], log_name="step_response.log")
    try:
        tau_single = bench.time_constant(spec)
        triple = dataclasses.replace(spec, load=3 * spec.load, load_multiple=3 * spec.load_multiple)
        tau_triple = bench.time_constant(triple)
    finally:
        bench.close()
    return c_d_from_taus(spec.load, tau_single, tau_triple)
