"""Liberty functions."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    """A Liberty function that cannot be read."""


@dataclass(frozen=True)
class Function:
    text: str
    inputs: tuple[str, ...]

    def __call__(self, values: dict[str, int]) -> int:
        return _Parser(self.text).evaluate(values)


def parse(text: str) -> Function:
    """Read a function with !, &, |, ^, parentheses, 0 and 1."""
    names = _Parser(text).names()
    function = Function(text, tuple(sorted(names)))
    function({name: 0 for name in names})
    return function


def sense(function: Function, pin: str) -> str:
    """Timing sense of `pin` over all side states."""
    rises = falls = False
    for state in side_states(function, pin):
        low = function({**state, pin: 0})
        high = function({**state, pin: 1})
        rises |= high > low
        falls |= high < low
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    raise FunctionError(f"{function.text}: the output does not depend on {pin}")


def side_states(function: Function, pin: str) -> list[dict[str, int]]:
    """Values of the other inputs under which `pin` moves the output."""
    others = [name for name in function.inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if function({**state, pin: 0}) != function({**state, pin: 1}):
            states.append(state)
    return states


def when(state: dict[str, int]) -> str:
    """Liberty `when` text of a state; empty for no inputs."""
    return " & ".join(name if value else f"!{name}" for name, value in sorted(state.items()))


class _Parser:
    """Recursive descent: or of xor of and of unary."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = []
        for name, constant, other in _TOKEN.findall(text):
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("const", int(constant)))
            elif other.strip():
                if other not in "!&|^()":
                    raise FunctionError(f"{text!r}: unexpected {other!r}")
                self.tokens.append(("op", other))
        if not self.tokens:
            raise FunctionError(f"{text!r}: empty function")

    def names(self) -> set[str]:
        return {value for kind, value in self.tokens if kind == "name"}

    def evaluate(self, values: dict[str, int]) -> int:
        self.position = 0
        self.values = values
        result = self._or()
        if self.position != len(self.tokens):
            raise FunctionError(f"{self.text!r}: unexpected {self.tokens[self.position][1]!r}")
        return result

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", None)

    def _take(self):
        token = self._peek()
        if token[0] == "end":
            raise FunctionError(f"{self.text!r}: ends too early")
        self.position += 1
        return token

    def _or(self) -> int:
        value = self._xor()
        while self._peek() == ("op", "|"):
            self._take()
            value |= self._xor()
        return value

    def _xor(self) -> int:
        value = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            value ^= self._and()
        return value

    def _and(self) -> int:
        value = self._unary()
        while self._peek() == ("op", "&"):
            self._take()
            value &= self._unary()
        return value

    def _unary(self) -> int:
        kind, value = self._take()
        if (kind, value) == ("op", "!"):
            return 1 - self._unary()
        if (kind, value) == ("op", "("):
            inner = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"{self.text!r}: unbalanced parenthesis")
            return inner
        if kind == "const":
            return value
        if kind == "name":
            if value not in self.values:
                raise FunctionError(f"{self.text!r}: no value for {value}")
            return self.values[value]
        raise FunctionError(f"{self.text!r}: unexpected {value!r}")
