import re

import pytest

from obcell.function import FunctionError, evaluate, pins_of, unateness, verilog


def test_values_of_liberty_functions():
    assert evaluate("!(A)", {"A": 0}) == 1
    assert evaluate("((A1*A2)+B1)", {"A1": 1, "A2": 0, "B1": 0}) == 0
    assert evaluate("A B + C'", {"A": 1, "B": 1, "C": 1}) == 1
    assert evaluate("A^B", {"A": 1, "B": 1}) == 0
    assert evaluate("1", {}) == 1


def test_verilog_keeps_the_liberty_precedence():
    assert verilog("!(A&B)", {"A": "input", "B": "input"}) == "~(A & B)"
    assert verilog("A B + C'", {"A": "input", "B": "input", "C": "input"}) == "A & B | ~C"
    assert verilog("(A+B) C", {"A": "input", "B": "input", "C": "input"}) == "(A | B) & C"
    assert verilog("A^B", {"A": "input", "B": "input"}) == "A ^ B"
    assert verilog("0", {}) == "1'b0"


@pytest.mark.parametrize("function, pin, sense", [
    ("!(A&B)", "A", "negative_unate"), ("!(A&B)", "B", "negative_unate"), ("A|B", "B", "positive_unate"),
    ("A^B", "A", "non_unate"), ("!A", "A", "negative_unate"), ("A", "A", "positive_unate"), ("A&!A", "A", None),
])
def test_unateness_of_each_input(function, pin, sense):
    assert unateness(function, pin, ["A", "B"]) == sense


def test_pins_in_order_of_first_use():
    assert pins_of("!(B&A)|B") == ["B", "A"]


@pytest.mark.parametrize("function, message", [
    ("!(A&B", "unclosed parenthesis"), ("A&", "cannot read None"), ("A)", "cannot read ')'"), ("A#B", "cannot read '#'"),
])
def test_garbled_functions_fail(function, message):
    with pytest.raises(FunctionError, match=re.escape(message)):
        evaluate(function, {"A": 1, "B": 0})


def test_a_pin_without_a_value_fails():
    with pytest.raises(FunctionError, match="no value for 'B'"):
        evaluate("!B", {"A": 1})
