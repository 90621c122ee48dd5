from __future__ import annotations

import itertools

import pytest

from leakwatch import boolexpr
from leakwatch.errors import InputError


def table(text: str, names: str) -> list[int]:
    """Truth table of an expression over the named variables, in binary order."""
    e = boolexpr.parse(text)
    return [e.eval(dict(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names))]


def truth(fn, names: str) -> list[int]:
    return [int(bool(fn(*bits))) for bits in itertools.product((0, 1), repeat=len(names))]


@pytest.mark.parametrize("text, fn, names", [
    ("!A", lambda a: not a, "A"),
    ("A'", lambda a: not a, "A"),
    ("A''", lambda a: a, "A"),
    ("!!A", lambda a: a, "A"),
    ("A&B", lambda a, b: a and b, "AB"),
    ("A*B", lambda a, b: a and b, "AB"),
    ("A B", lambda a, b: a and b, "AB"),
    ("A|B", lambda a, b: a or b, "AB"),
    ("A+B", lambda a, b: a or b, "AB"),
    ("A^B", lambda a, b: a ^ b, "AB"),
    ("(A|B)&C", lambda a, b, c: (a or b) and c, "ABC"),
    ("(A+B)'", lambda a, b: not (a or b), "AB"),
    ("A (B+C)", lambda a, b, c: a and (b or c), "ABC"),
])
def test_operators(text, fn, names):
    assert table(text, names) == truth(fn, names)


def test_quoted_when_as_liberty_writes_it():
    # a `when` read from Liberty keeps its quotes
    assert table('"D&!GATE_N"', ["D", "GATE_N"]) == truth(lambda d, g: d and not g, "DG")


@pytest.mark.parametrize("text, value", [("0", 0), ("1", 1), ("!0", 1), ("1'", 0), ("A&0", 0), ("A|1", 1)])
def test_constants(text, value):
    e = boolexpr.parse(text)
    assert e.eval({"A": 0}) == value
    assert e.eval({"A": 1}) == value


@pytest.mark.parametrize("text, fn", [
    # NOT binds tighter than AND
    ("!A&B", lambda a, b, c: (not a) and b),
    ("A'&B", lambda a, b, c: (not a) and b),
    # XOR binds tighter than AND
    ("A&B^C", lambda a, b, c: a and (b ^ c)),
    ("A^B&C", lambda a, b, c: (a ^ b) and c),
    # AND binds tighter than OR, in every spelling of AND and OR
    ("A|B&C", lambda a, b, c: a or (b and c)),
    ("A+B*C", lambda a, b, c: a or (b and c)),
    ("A|B C", lambda a, b, c: a or (b and c)),
    ("A B|C", lambda a, b, c: (a and b) or c),
    # XOR binds tighter than OR
    ("A|B^C", lambda a, b, c: a or (b ^ c)),
    # parentheses override
    ("(A|B)^C", lambda a, b, c: (a or b) ^ c),
    ("!(A&B)", lambda a, b, c: not (a and b)),
])
def test_precedence(text, fn):
    assert table(text, "ABC") == truth(fn, "ABC")


def test_names_lists_variables():
    assert boolexpr.parse("RESET_B&CLK&!D").names() == {"RESET_B", "CLK", "D"}


def test_unknown_variable_is_input_error():
    with pytest.raises(InputError, match="Q"):
        boolexpr.parse("D&Q").eval({"D": 1})


@pytest.mark.parametrize("text", ["D&&Q", "(A", "A|", "", "!", "A)", "()", "&A", "A^", "A + + B", "\"\"",
                                  "A # B", "10"])
def test_garbled_is_input_error(text):
    with pytest.raises(InputError) as exc:
        boolexpr.parse(text)
    msg = str(exc.value)
    assert msg and "\n" not in msg
    assert "garbled" in msg


def test_garbled_message_names_expression():
    with pytest.raises(InputError, match=r"D&&Q"):
        boolexpr.parse("D&&Q")


def test_not_a_string_is_input_error():
    with pytest.raises(InputError):
        boolexpr.parse(None)
