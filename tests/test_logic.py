"""Liberty function tests."""
from __future__ import annotations

import itertools

import pytest

from idle_swing.char import logic
from idle_swing.char.logic import FunctionError


def table(function: logic.Function) -> dict[tuple[int, ...], int]:
    """Truth table over the function's inputs in sorted order."""
    return {values: function(dict(zip(function.inputs, values)))
            for values in itertools.product((0, 1), repeat=len(function.inputs))}


# Cell functions

def test_inverter():
    function = logic.parse("!A")
    print(f"logic: !A over {function.inputs}")
    assert function.inputs == ("A",)
    assert table(function) == {(0,): 1, (1,): 0}
    assert logic.sense(function, "A") == "negative_unate"
    assert logic.side_states(function, "A") == [{}]
    assert logic.when({}) == ""


@pytest.mark.parametrize("text, value", [("1", 1), ("0", 0)])
def test_tie(text, value):
    function = logic.parse(text)
    print(f"logic: tie {text}")
    assert function.inputs == ()
    assert function({}) == value


# Two inputs

def test_and_not_both_orders():
    for text in ("A & !B", "!B & A"):
        function = logic.parse(text)
        print(f"logic: {text}")
        assert function.inputs == ("A", "B")
        assert table(function) == {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}
        assert logic.sense(function, "A") == "positive_unate"
        assert logic.sense(function, "B") == "negative_unate"
        assert logic.side_states(function, "A") == [{"B": 0}]
        assert logic.side_states(function, "B") == [{"A": 1}]


def test_or_side_states():
    function = logic.parse("!(A | B)")
    print("logic: !(A | B)")
    assert logic.sense(function, "A") == "negative_unate"
    assert logic.side_states(function, "A") == [{"B": 0}]
    assert logic.side_states(function, "B") == [{"A": 0}]


def test_precedence():
    print("logic: ! before &, & before ^, ^ before |")
    assert table(logic.parse("A | B & C")) == table(logic.parse("A | (B & C)"))
    assert table(logic.parse("A ^ B & C")) == table(logic.parse("A ^ (B & C)"))
    assert table(logic.parse("A | B ^ C")) == table(logic.parse("A | (B ^ C)"))
    assert table(logic.parse("!A & B")) == table(logic.parse("(!A) & B"))
    assert table(logic.parse("!!A")) == table(logic.parse("A"))


def test_non_unate():
    function = logic.parse("A ^ B")
    print("logic: A ^ B is non-unate in both pins with two side states each")
    assert table(function) == {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    for pin, other in (("A", "B"), ("B", "A")):
        assert logic.sense(function, pin) == "non_unate"
        assert logic.side_states(function, pin) == [{other: 0}, {other: 1}]


def test_when():
    print("logic: when text sorted by pin")
    assert logic.when({"B": 0, "A": 1}) == "A & !B"
    assert logic.when({"A": 1, "B": 0}) == "A & !B"
    assert logic.when({"A": 0}) == "!A"


# Garbled functions

@pytest.mark.parametrize("text", ["A &", "(A", "A)", "A $ B", "", "   ", "A B", "!", "()", "A & & B", "10"])
def test_garbled(text):
    print(f"logic: {text!r} must raise")
    with pytest.raises(FunctionError):
        logic.parse(text)


@pytest.mark.parametrize("text, pin", [("A | !A", "A"), ("A & B | A & !B", "B"), ("!A", "B"), ("1", "A")])
def test_output_not_depending_on_pin(text, pin):
    function = logic.parse(text)
    print(f"logic: {text} does not depend on {pin}")
    assert logic.side_states(function, pin) == []
    with pytest.raises(FunctionError, match=f"does not depend on {pin}"):
        logic.sense(function, pin)
