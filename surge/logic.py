"""Liberty functions and the side vectors that sensitise each input pin."""

from __future__ import annotations

import itertools
from dataclasses import dataclass
from typing import Mapping

import sympy
from lark.exceptions import LarkError
from liberty.boolean_functions import parse_boolean_function

from surge.kit import KitError
from surge.liberty_read import cell_pins


# Boolean functions

@dataclass(frozen=True)
class BooleanFunction:
    text: str
    expression: sympy.Basic
    inputs: tuple[str, ...]

    def __call__(self, values: Mapping[str, int]) -> int:
        return evaluate(self, values)


def parse_function(text: str) -> BooleanFunction:
    if not isinstance(text, str) or not text.strip():
        raise KitError(f"empty function string {text!r}")
    try:
        expression = parse_boolean_function(text)
    except LarkError as error:
        first_line = str(error).strip().splitlines()[0]
        raise KitError(f"cannot parse function {text!r}: {first_line}") from None
    inputs = tuple(sorted(symbol.name for symbol in expression.free_symbols))
    return BooleanFunction(text, expression, inputs)


def evaluate(function: BooleanFunction, values: Mapping[str, int]) -> int:
    missing = [name for name in function.inputs if name not in values]
    if missing:
        raise KitError(f"no value for {', '.join(missing)} in {function.text!r}")
    bad = {name: level for name, level in values.items() if level not in (0, 1)}
    if bad:
        raise KitError(f"levels must be 0 or 1, got {bad}")
    result = function.expression.xreplace(
        {sympy.Symbol(name): sympy.true if values[name] else sympy.false for name in function.inputs})
    if result is sympy.true:
        return 1
    if result is sympy.false:
        return 0
    raise KitError(f"{function.text!r} did not reduce to a constant")


def boolean_difference(function: BooleanFunction, pin: str, values: Mapping[str, int]) -> int:
    """1 when the pin controls the output under the other values."""
    low = evaluate(function, {**values, pin: 0})
    high = evaluate(function, {**values, pin: 1})
    return low ^ high


# Side vectors and curves

@dataclass(frozen=True)
class Vector:
    """A noise pin with the side inputs that let it control the output.

    rest_for_output_high is the pin level at which the output is 1, so it is
    0 for an inverting path (nand3_1 pin A) and 1 for a non-inverting one.
    """

    pin: str
    side: tuple[tuple[str, int], ...]
    output: str
    rest_for_output_high: int

    def rest(self, output_high: bool) -> int:
        return self.rest_for_output_high if output_high else 1 - self.rest_for_output_high


@dataclass(frozen=True)
class Curve:
    """One noise rejection curve: a vector held at one steady output state.

    The pulse starts from the pin's rest level, so it rises when the pin
    rests low and falls when it rests high.
    """

    vector: Vector
    output_high: bool

    @property
    def pin(self) -> str:
        return self.vector.pin

    @property
    def side(self) -> tuple[tuple[str, int], ...]:
        return self.vector.side

    @property
    def output(self) -> str:
        return self.vector.output

    @property
    def rest(self) -> int:
        return self.vector.rest(self.output_high)

    @property
    def direction(self) -> str:
        return "rise" if self.rest == 0 else "fall"

    @property
    def state(self) -> str:
        return "high" if self.output_high else "low"

    def levels(self) -> dict[str, int]:
        """Every input at rest: the side vector and the noise pin."""
        return {**dict(self.side), self.pin: self.rest}


def side_vectors(function: BooleanFunction, inputs: tuple[str, ...], output: str,
                 three_state: BooleanFunction | None = None) -> list[Vector]:
    unknown = set(function.inputs) - set(inputs)
    if three_state is not None:
        unknown |= set(three_state.inputs) - set(inputs)
    if unknown:
        raise KitError(f"function of {output} uses {', '.join(sorted(unknown))}, which are not inputs")

    vectors = []
    for pin in (name for name in inputs if name in function.inputs):
        others = sorted(name for name in inputs if name != pin)
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))

            # Hold a three-state output enabled at both levels of the pin
            if three_state is not None and any(
                    evaluate(three_state, {**side, pin: level}) for level in (0, 1)):
                continue

            if boolean_difference(function, pin, side):
                rest_high = 0 if evaluate(function, {**side, pin: 0}) else 1
                vectors.append(Vector(pin, tuple(sorted(side.items())), output, rest_high))
    return vectors


def sensitisation(library: str, cell: str) -> list[Vector]:
    pins = cell_pins(library, cell)
    inputs = tuple(name for name, pin in pins.items() if pin["direction"] == "input")
    outputs = [name for name, pin in pins.items()
               if pin["direction"] in ("output", "inout") and pin["function"] is not None]
    if len(outputs) != 1:
        raise KitError(f"{cell}: expected one output with a function, found {len(outputs)}")
    output = outputs[0]

    function = parse_function(pins[output]["function"])
    three_state_text = pins[output]["three_state"]
    three_state = parse_function(three_state_text) if three_state_text else None
    vectors = side_vectors(function, inputs, output, three_state)
    if not vectors:
        raise KitError(f"{cell}: no input pin controls {output}")
    return vectors


def curves(library: str, cell: str) -> list[Curve]:
    return [Curve(vector, output_high)
            for vector in sensitisation(library, cell)
            for output_high in (True, False)]
