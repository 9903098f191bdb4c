# ------------------------------------------------------------------------------
# test_logic.py       Liberty expressions
# ------------------------------------------------------------------------------
import itertools

import pytest

from atterm.logic import ExpressionError, evaluate, names


@pytest.mark.parametrize("text", ["(SE*SI)+(!SE*D)", "SE SI | !SE D", "(SE&SI)|(D*SE')"])
def test_scan_mux(text):
    for se, si, d in itertools.product((0, 1), repeat=3):
        assert evaluate(text, {"SE": se, "SI": si, "D": d}) == (si if se else d)


def test_precedence_and_xor():
    assert evaluate("A+B*C", {"A": 0, "B": 1, "C": 0}) == 0
    assert evaluate("A^B", {"A": 1, "B": 1}) == 0
    assert evaluate("!(A+B)", {"A": 0, "B": 0}) == 1


def test_names_in_order():
    assert names("(SE*SI)+(!SE*D)") == ["SE", "SI", "D"]


@pytest.mark.parametrize("text", ["", "(A*B", "A+", "A$B"])
def test_garbled_expression_fails(text):
    with pytest.raises(ExpressionError):
        evaluate(text, {"A": 1, "B": 0})


def test_missing_value_fails():
    with pytest.raises(ExpressionError, match="D"):
        evaluate("!D", {"CLK": 1})
