"""Input pin capacitance by charge over swing."""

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
