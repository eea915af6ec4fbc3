"""Critical height search, Vmin and noise margin of one cell."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from surge import interpolate, kit, logic, psi as psi_module
from surge.spice import Session, SpiceError, num, render

ETA = 0.25

# search limits, all by count
HEIGHT_STOP = 0.5e-3
HEIGHT_STEPS = 14
# Δc(VDD) to 0.01 ps, because the curve is near vertical there: hd inv_1 at 4x
# rises about 50 mV a picosecond just above it, so 0.1 ps would be 5 mV
WIDTH_STOP = 0.01e-12
WIDTH_STEPS = 40
GRID_WIDTHS = 12
MAX_WIDTHS = 32
REFINE_TOLERANCE = 2e-3
SWEEP_STEP = 1e-3
REST_TOLERANCE = 0.10
# Test current of the rest op, drawn toward the other rail and 0 A in every other
# analysis. At 1 uA the weakest driven hd output (mux2i_1, xor2_1 high) moved
# 8.4 mV, and 1 nA already took a disabled ebufn_2 Z past the other rail.
REST_PULL = 1e-6
TAU_FRACTION = 1 - math.exp(-1)
WINDOW_TAUS = 5
# At the knees of the mux2i_1 S curves at 4x load, Δ/40 read critical heights
# up to 14.6 mV high against Δ/640 and Δ/160 within 1.03 mV
# (tests/cases/knee_step/knee_step.txt)
MAX_STEP_PER_WIDTH = 1 / 160
CHECK_TAUS = 20
STEP_EDGE = 1e-12
TAU_POINTS = 1000
TAU_TRIES = 6


class CurveFailed(Exception):
    """A curve that cannot be measured, with the reason the report gives."""


@dataclass
class CurveSpec:
    pin: str
    side: dict
    state: str  # steady output, "high" or "low"
    rest: int  # pin level at rest
    load_multiple: int
    load: float

    @property
    def direction(self):
        return "rise" if self.rest == 0 else "fall"

    @property
    def label(self):
        side = "".join(f"{pin}{level}" for pin, level in sorted(self.side.items()))
        # a load that is no multiple of the pin's capacitance (multiple 0) is named in fF
        load = f"x{self.load_multiple}" if self.load_multiple else f"{self.load * 1e15:.4g}fF"
        return f"{self.pin}_{side or 'none'}_{self.state}_{load}"


@dataclass
class Curve:
    spec: CurveSpec
    status: str = "ok"
    reason: str = ""
    vmin: float | None = None
    noise_margin: float | None = None
    tau: float | None = None
    delta_c: float | None = None
    widths: list = field(default_factory=list)
    heights: list = field(default_factory=list)
    psi: float | None = None
    trials: int = 0
    retries: int = 0


def threshold(vdd, state, eta):
    return vdd - eta * vdd if state == "high" else eta * vdd


def rests_at(out, vdd, state):
    """True when a DC output lies within 10 % of VDD of the rail its state names."""
    rail = vdd if state == "high" else 0.0
    return abs(out - rail) <= REST_TOLERANCE * vdd


def rest_pull(state):
    """Current of the test source (out to ground) that pulls the output away from its labelled rail."""
    return REST_PULL if state == "high" else -REST_PULL


def disabling_levels(three_state, spec):
    """Levels of the three-state function's inputs under which the curve's output floats, or None.

    The pin is tried at rest and at the far end of its pulse.
    """
    if three_state is None:
        return None
    levels = {**spec.side, spec.pin: spec.rest}
    for level in (spec.rest, 1 - spec.rest):
        levels[spec.pin] = level
        if three_state(levels):
            return {pin: levels[pin] for pin in three_state.inputs}
    return None


def flipped(extreme, vdd, state, eta):
    vc = threshold(vdd, state, eta)
    return extreme <= vc if state == "high" else extreme >= vc


def sweep_figures(amplitude, vout, vdd, state, eta):
    """Vmin and the static noise margin from a DC sweep, as amplitudes from the rest rail.

    Returns (vmin, noise_margin); vmin is None when the output never reaches Vc.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if amplitude.ndim != 1 or amplitude.shape != vout.shape or len(amplitude) < 3:
        raise CurveFailed("DC sweep is empty or garbled")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(vout))):
        raise CurveFailed("DC sweep holds a value that is not a number")
    if np.any(np.diff(amplitude) <= 0):
        raise CurveFailed("DC sweep amplitudes do not rise")

    vc = threshold(vdd, state, eta)
    moved = (vc - vout) if state == "high" else (vout - vc)
    crossing = np.nonzero(moved >= 0)[0]
    vmin = None
    if len(crossing):
        k = crossing[0]
        if k == 0:
            vmin = float(amplitude[0])
        else:
            fraction = -moved[k - 1] / (moved[k] - moved[k - 1])
            vmin = float(amplitude[k - 1] + fraction * (amplitude[k] - amplitude[k - 1]))

    gain = np.abs(np.diff(vout) / np.diff(amplitude))
    middle = 0.5 * (amplitude[1:] + amplitude[:-1])
    above = np.nonzero(gain >= 1)[0]
    margin = None
    if len(above):
        k = above[0]
        if k == 0:
            margin = float(middle[0])
        else:
            fraction = (1 - gain[k - 1]) / (gain[k] - gain[k - 1])
            margin = float(middle[k - 1] + fraction * (middle[k] - middle[k - 1]))
    return vmin, margin


def log_grid(start, stop, count):
    # exp(log(x)) can miss x by an ulp, and a last width just short of Δmax has no ψ
    grid = [float(x) for x in np.exp(np.linspace(math.log(start), math.log(stop), count))]
    grid[0], grid[-1] = float(start), float(stop)
    return grid


def bisect_height(flips, low, high, stop=HEIGHT_STOP, steps=HEIGHT_STEPS):
    """Smallest height that flips, between a low end that does not and a high end that does.

    Returns the upper end of the final bracket. When no trial flipped, the high
    end is tried itself, so the result is always a height seen to flip.
    """
    if not high > low:
        raise CurveFailed(f"empty height bracket [{low:.4f}, {high:.4f}] V")
    seen = False
    for _ in range(steps):
        if high - low <= stop:
            break
        middle = 0.5 * (low + high)
        if flips(middle):
            high = middle
            seen = True
        else:
            low = middle
    if not seen and not flips(high):
        raise CurveFailed(f"no flip at the bracket top {high:.4f} V")
    return high


def bisect_width(flips, low, high, stop=WIDTH_STOP, steps=WIDTH_STEPS):
    """Smallest width that flips, between a low end that does not and a high end that does."""
    for _ in range(steps):
        if high - low <= stop:
            return high
        middle = 0.5 * (low + high)
        if flips(middle):
            high = middle
        else:
            low = middle
    raise CurveFailed(f"width bisection did not reach {stop:g} s in {steps} steps")


def bracket_width(flips, start, limit, steps=WIDTH_STEPS):
    """A (no flip, flip) pair of widths around the critical width, from a first guess."""
    width = start
    if flips(width):
        for _ in range(steps):
            lower = width / 2
            if not flips(lower):
                return lower, width
            width = lower
        raise CurveFailed("pulses flip the cell at every width tried")
    for _ in range(steps):
        upper = width * 2
        if upper > limit:
            if flips(limit):
                return width, limit
            raise CurveFailed("a full-height pulse up to the check width does not flip the cell")
        if flips(upper):
            return width, upper
        width = upper
    raise CurveFailed("no flipping width found")


def refine(widths, heights, measure, near=None, tolerance=REFINE_TOLERANCE, most=MAX_WIDTHS):
    """Add geometric midpoints where the measured height leaves the interpolant by more than tolerance.

    near(width, height, tolerance), when given, is asked first and answers True
    when the critical height lies within tolerance of the interpolant, which
    two pulses decide. Only a midpoint that is not near is bisected.
    """
    widths = list(widths)
    heights = list(heights)
    pending = list(zip(widths[:-1], widths[1:]))
    while pending and len(widths) < most:
        next_round = []
        for left, right in pending:
            if len(widths) >= most:
                break
            middle = math.sqrt(left * right)
            i = widths.index(left)
            predicted = interpolate.height_at(widths, heights, middle)
            if near is not None and near(middle, predicted, tolerance):
                continue
            measured = measure(middle, heights[i + 1], heights[i])
            if abs(measured - predicted) > tolerance:
                widths.insert(i + 1, middle)
                heights.insert(i + 1, measured)
                next_round += [(left, middle), (middle, right)]
        pending = next_round
    return widths, heights


class CellBench:
    """The searches of one cell in one form, in one ngspice process a curve."""

    def __init__(self, folder, deck_context, vdd, eta=ETA, log_name="ngspice.log"):
        self.folder = Path(folder)
        self.context = deck_context
        self.vdd = vdd
        self.eta = eta
        self.inputs = deck_context["inputs"]
        text = deck_context["three_state"]
        self.three_state = logic.parse_function(text) if text else None
        self.deck_text = render("nrc.sp", **deck_context)
        self.log_name = log_name
        self.session = Session(self.folder, self.deck_text, log_name=log_name)
        self.spec = None
        self.retries = 0
        self.trials = 0

    def close(self):
        self.session.close()

    def _restart_if_dead(self):
        if not (self.session.dead or self.session.process.poll() is not None):
            return False
        self.session.close()
        self.session = Session(self.folder, self.deck_text, log_name=self.log_name + ".restart")
        return True

    # circuit state

    def _output_name(self):
        ports = kit.subckt_ports(self.context["netlist"])
        return next(port for port, node in zip(ports, self.context["ports"]) if node == "out")

    def _check_enabled(self, spec):
        disabling = disabling_levels(self.three_state, spec)
        if disabling is None:
            return
        under = " ".join(f"{pin}={level}" for pin, level in disabling.items())
        if disabling.get(spec.pin, spec.rest) != spec.rest:
            under += f" at the far end of the pulse on {spec.pin}"
        raise CurveFailed(
            f"output disabled: {self._output_name()} is in high impedance under {under} "
            f'(three_state "{self.three_state.text}")'
        )

    def _level_commands(self, spec):
        commands = []
        levels = dict(spec.side)
        levels[spec.pin] = spec.rest
        for pin in self.inputs:
            if pin not in levels:
                raise CurveFailed(f"no level given for input {pin}")
        self._check_enabled(spec)
        for pin in self.inputs:
            volts = self.vdd * levels[pin]
            name = f"vpin_{pin.lower()}"
            commands.append(f"alter {name} dc = {num(volts)}")
            commands.append(f"alter @{name}[pulse] = [ {num(volts)} {num(volts)} 0 1e-12 1e-12 1e-12 1 ]")
        commands.append(f"alter @cload[capacitance] = {num(spec.load)}")
        commands.append("alter ipull dc = 0")
        return commands

    def select(self, spec, session=None):
        session = session or self.session
        session.checked("\n".join(self._level_commands(spec)))
        if session is self.session:
            self.spec = spec

    def rest_output(self, spec):
        """DC output at rest with the test current on; a floating output follows the current far off its rail."""
        self.select(spec)
        self.session.checked(f"alter ipull dc = {num(rest_pull(spec.state))}")
        values = self.session.values(
            "op\nlet surge_out = v(out)\nprint surge_out\nalter ipull dc = 0\ndestroy all", ["surge_out"]
        )
        return values["surge_out"]

    def sweep(self, spec):
        self.select(spec)
        rest = self.vdd * spec.rest
        other = self.vdd - rest
        step = SWEEP_STEP if other > rest else -SWEEP_STEP
        name = f"vpin_{spec.pin.lower()}"
        sweep_file = self.folder / "sweep.txt"
        if sweep_file.exists():
            sweep_file.unlink()
        self.session.checked(
            f"dc {name} {num(rest)} {num(other)} {num(step)}\n"
            f"wrdata sweep.txt v({spec.pin.lower()}) v(out)\ndestroy all"
        )
        if not sweep_file.exists():
            raise SpiceError("the DC sweep wrote no output")
        try:
            data = np.loadtxt(sweep_file, ndmin=2)
        except ValueError as error:
            raise SpiceError(f"unreadable DC sweep output: {error}") from error
        if data.shape[1] != 4 or len(data) < 2:
            raise SpiceError(f"DC sweep output holds {data.shape[0]} rows of {data.shape[1]} columns")
        amplitude = np.abs(data[:, 1] - rest)
        span = abs(other - rest)
        if not abs(amplitude[-1] - span) <= SWEEP_STEP / 2:
            raise SpiceError(f"DC sweep stopped at {amplitude[-1]:.4f} V of {span:.4f} V")
        return amplitude, data[:, 3]

    def time_constant(self, spec):
        """Output time constant from a full-swing input step at this load."""
        self.select(spec)
        rest = self.vdd * spec.rest
        other = self.vdd - rest
        name = f"vpin_{spec.pin.lower()}"
        edge = "rise" if spec.rest == 0 else "fall"
        out_edge = "fall" if spec.state == "high" else "rise"
        target = self.vdd * (1 - TAU_FRACTION) if spec.state == "high" else self.vdd * TAU_FRACTION
        stop = 200e-12
        for _ in range(TAU_TRIES):
            step = stop / TAU_POINTS
            self.session.transient(
                f"alter @{name}[pulse] = [ {num(rest)} {num(other)} {num(STEP_EDGE)} {num(STEP_EDGE)} {num(STEP_EDGE)} 1 2 ]\n"
                f"tran {num(step)} {num(stop)} 0 {num(step)}",
                stop,
                keep=True,
            )
            value = self.session.measure(
                f"meas tran surge_tau trig v({spec.pin.lower()}) val={num(self.vdd / 2)} {edge}=1 "
                f"targ v(out) val={num(target)} {out_edge}=1",
                "surge_tau",
            )
            self.session.checked("destroy all")
            if value is not None and value > 0:
                return value
            stop *= 4
        raise CurveFailed("the output does not follow a full-swing input step")

    # one pulse

    def _trial_commands(self, spec, width, height, tmax):
        rest = self.vdd * spec.rest
        peak = rest + height if spec.rest == 0 else rest - height
        delay = width / 4
        stop = delay + 1.25 * width + WINDOW_TAUS * self.tau
        name = f"vpin_{spec.pin.lower()}"
        extreme = "vecmin" if spec.state == "high" else "vecmax"
        text = (
            f"alter @{name}[pulse] = [ {num(rest)} {num(peak)} {num(delay)} {num(width / 4)} {num(width / 4)} {num(0.75 * width)} 1 ]\n"
            f"tran {num(tmax)} {num(stop)} 0 {num(tmax)}\n"
            f"let surge_extreme = {extreme}(v(out))\n"
            "let surge_start = v(out)[0]"
        )
        return text, stop

    def _run_trial(self, session, spec, width, height, tmax):
        text, stop = self._trial_commands(spec, width, height, tmax)
        values = session.transient(text, stop, ["surge_extreme", "surge_start"])
        if not rests_at(values["surge_start"], self.vdd, spec.state):
            raise CurveFailed(
                f"state mismatch: the transient starts at {values['surge_start']:.3f} V, labelled {spec.state}"
            )
        return values["surge_extreme"]

    def pulse(self, width, height):
        """Output extreme for one pulse; a failed transient is retried once in its own process."""
        spec = self.spec
        tmax = width * MAX_STEP_PER_WIDTH
        self.trials += 1
        try:
            return self._run_trial(self.session, spec, width, height, tmax)
        except SpiceError as first:
            self.retries += 1
            if self._restart_if_dead():
                self.select(spec)
            try:
                retry = Session(self.folder / "retry", self.deck_text)
            except SpiceError as error:
                raise CurveFailed(f"retry deck failed to load: {error}") from first
            try:
                self.select(spec, retry)
                return self._run_trial(retry, spec, width, height, tmax / 4)
            except SpiceError as second:
                raise CurveFailed(
                    f"trial at width {width:.4g} s, height {height:.4f} V failed twice: {second}"
                ) from first
            finally:
                retry.close()

    def flips(self, width, height):
        return flipped(self.pulse(width, height), self.vdd, self.spec.state, self.eta)

    # whole curve

    def prepare(self, spec):
        """Rest-level and sensitisation checks, time constant; fails the curve with its reason."""
        out = self.rest_output(spec)
        if not rests_at(out, self.vdd, spec.state):
            raise CurveFailed(
                f"state mismatch: output rests at {out:.3f} V, labelled {spec.state}"
            )
        amplitude, vout = self.sweep(spec)
        vmin, margin = sweep_figures(amplitude, vout, self.vdd, spec.state, self.eta)
        if vmin is None:
            raise CurveFailed("does not sensitise: the DC sweep never reaches Vc")
        if margin is None:
            raise CurveFailed("does not sensitise: the DC sweep has no unity-gain point")
        try:
            tau = self.time_constant(spec)
        except CurveFailed as error:
            raise CurveFailed(f"does not sensitise: {error}") from error
        self.tau = tau
        self.select(spec)
        check_width = CHECK_TAUS * tau
        if not self.flips(check_width, self.vdd):
            raise CurveFailed("does not sensitise: a full-height pulse as long as the window does not flip the output")
        return vmin, margin, tau, check_width

    def critical_width(self, spec):
        """Δc(VDD) only, for the integration limit."""
        try:
            vmin, margin, tau, check_width = self.prepare(spec)
            low, high = bracket_width(lambda w: self.flips(w, self.vdd), tau, check_width)
            return bisect_width(lambda w: self.flips(w, self.vdd), low, high), tau
        except SpiceError as error:
            self._restart_if_dead()
            raise CurveFailed(f"ngspice failed outside a trial: {error}") from error

    def curve(self, spec, delta_max, reach=None):
        """The whole curve; it runs to max(Δmax, 4 Δc(VDD)), or further to reach when one is given."""
        result = Curve(spec)
        self.trials = 0
        self.retries = 0
        try:
            vmin, margin, tau, check_width = self.prepare(spec)
            result.vmin, result.noise_margin, result.tau = vmin, margin, tau

            full = lambda w: self.flips(w, self.vdd)
            low, high = bracket_width(full, tau, check_width)
            delta_c = bisect_width(full, low, high)
            result.delta_c = delta_c

            end = max(delta_max, 4 * delta_c, reach or 0.0)
            widths = log_grid(delta_c, end, GRID_WIDTHS)
            heights = []
            upper = self.vdd
            for width in widths:
                height = bisect_height(lambda h: self.flips(width, h), vmin, upper)
                heights.append(height)
                upper = height

            def measure(width, lower_height, upper_height):
                low_end = max(vmin, lower_height - 2 * HEIGHT_STOP)
                return bisect_height(lambda h: self.flips(width, h), low_end, upper_height)

            # A pulse at the interpolant plus the tolerance must flip and one at
            # minus the tolerance must hold, which costs two trials where a
            # bisection of the midpoint costs five to ten.
            def near(width, predicted, tolerance):
                return self.flips(width, predicted + tolerance) and not self.flips(width, predicted - tolerance)

            widths, heights = refine(widths, heights, measure, near)
            result.widths = [float(w) for w in widths]
            result.heights = [float(h) for h in heights]
            result.psi = psi_module.psi(result.widths, result.heights, self.vdd, delta_max)
        except CurveFailed as error:
            result.status = "failed"
            result.reason = str(error)
        except SpiceError as error:
            # op, sweep and step runs have no retry of their own, so only this curve is lost
            self._restart_if_dead()
            result.status = "failed"
            result.reason = f"ngspice failed outside a trial: {error}"
        except Exception as error:
            self._restart_if_dead()
            result.status = "failed"
            result.reason = f"{type(error).__name__}: {error}"
        result.trials = self.trials
        result.retries = self.retries
        return result
