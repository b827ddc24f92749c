import itertools

import pytest

from figard import logic


def _table(expression, names):
    return [logic.evaluate(expression, dict(zip(names, levels)))
            for levels in itertools.product((0, 1), repeat=len(names))]


def _expected(function, count):
    return [int(bool(function(*levels))) for levels in itertools.product((0, 1), repeat=count)]


# TRUTH TABLES
@pytest.mark.parametrize("expression, names, function", [
    ("(!A) + (!B)", "AB", lambda a, b: not (a and b)),
    ("!A", "A", lambda a: not a),
    ("A'", "A", lambda a: not a),
    ("(A B)'", "AB", lambda a, b: not (a and b)),
    ("IQN", ["IQN"], lambda q: q),
    ("A B", "AB", lambda a, b: a and b),
    ("A * B", "AB", lambda a, b: a and b),
    ("A & B", "AB", lambda a, b: a and b),
    ("A | B", "AB", lambda a, b: a or b),
    ("A ^ B", "AB", lambda a, b: a != b),
    ("A + B C", "ABC", lambda a, b, c: a or (b and c)),
    ("!A B", "AB", lambda a, b: (not a) and b),
    ("(A + B) C", "ABC", lambda a, b, c: (a or b) and c),
])
def test_truth_table(expression, names, function):
    assert _table(expression, list(names)) == _expected(function, len(names))


# Liberty gives XOR precedence over AND, so "A B ^ C" is A (B ^ C)
@pytest.mark.parametrize("expression", ["A B ^ C", "A * B ^ C", "B ^ C A"])
def test_xor_binds_tighter_than_and(expression):
    assert _table(expression, list("ABC")) == _expected(lambda a, b, c: a and (b != c), 3)


@pytest.mark.parametrize("expression, value", [("0", 0), ("1", 1), ("!0", 1), ("1'", 0), ("A + 1", 1), ("A 0", 0)])
def test_constants(expression, value):
    assert logic.evaluate(expression, {"A": 0}) == value
    assert logic.evaluate(expression, {"A": 1}) == value


def test_values_are_read_as_truth():
    assert logic.evaluate("A", {"A": 5}) == 1
    assert logic.evaluate("A", {"A": False}) == 0


# MALFORMED EXPRESSIONS
@pytest.mark.parametrize("expression, values, message", [
    ("A + B", {"A": 1}, "names B"),
    ("(A + B", {"A": 1, "B": 0}, "unclosed bracket"),
    ("A B)", {"A": 1, "B": 0}, "extra text"),
    ("A # B", {"A": 1, "B": 0}, "cannot read"),
    ("A -B", {"A": 1, "B": 0}, "cannot read"),
    ("A +", {"A": 1}, "ends early"),
    ("", {}, "ends early"),
    ("+ A", {"A": 1}, "where a term belongs"),
])
def test_malformed_expression_raises(expression, values, message):
    with pytest.raises(ValueError, match=message):
        logic.evaluate(expression, values)
