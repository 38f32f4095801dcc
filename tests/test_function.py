import re

import pytest

from obcell.function import Arc, FunctionError, arcs, evaluate, pins_of, side_states, verilog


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
    ("!A", "A", "negative_unate"), ("A", "A", "positive_unate"),
])
def test_a_unate_input_has_one_arc_with_no_when(function, pin, sense):
    found = arcs(function, pin, ["A", "B"])
    assert [(arc.sense, arc.when, arc.sdf_cond) for arc in found] == [(sense, "", "")]


def test_a_unate_arc_holds_every_side_state_that_sensitises_it():
    # A of A&(B|C) follows in the three states with B or C high, all of one sense
    (arc,) = arcs("A&(B|C)", "A", ["A", "B", "C"])
    assert arc.states == ({"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1})


XOR_ARCS = {
    "A": [Arc("A", "positive_unate", ({"B": 0},), "!B", "(B == 1'b0)"),
          Arc("A", "negative_unate", ({"B": 1},), "B", "(B == 1'b1)")],
    "B": [Arc("B", "positive_unate", ({"A": 0},), "!A", "(A == 1'b0)"),
          Arc("B", "negative_unate", ({"A": 1},), "A", "(A == 1'b1)")],
}


@pytest.mark.parametrize("inputs", [["A", "B"], ["B", "A"]])
@pytest.mark.parametrize("function", ["A^B", "B^A", "(A&!B)|(!A&B)"])
def test_each_input_of_an_xor_has_a_positive_and_a_negative_arc(function, inputs):
    assert arcs(function, "A", inputs) == XOR_ARCS["A"]
    assert arcs(function, "B", inputs) == XOR_ARCS["B"]


def test_an_xnor_turns_both_senses_over():
    assert [(arc.sense, arc.when) for arc in arcs("!(A^B)", "A", ["A", "B"])] == [
        ("positive_unate", "B"), ("negative_unate", "!B")]


def test_a_when_holds_exactly_the_states_of_its_arc():
    # A of A^(B&C) is positive in the three states where B&C is 0 and negative in the one where it is 1
    positive, negative = arcs("A^(B&C)", "A", ["A", "B", "C"])
    assert positive.states == ({"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0})
    assert (positive.when, positive.sdf_cond) == ("!B|!C", "(B == 1'b0) || (C == 1'b0)")
    assert (negative.when, negative.sdf_cond) == ("B&C", "(B == 1'b1 && C == 1'b1)")
    # No two states of one sense of a three-input XOR are neighbours, so each stays whole
    positive, negative = arcs("A^B^C", "A", ["C", "B", "A"])
    assert (positive.when, negative.when) == ("!C&!B|C&B", "!C&B|C&!B")
    for arc, sense in ((positive, "positive_unate"), (negative, "negative_unate")):
        for state in arc.states:
            assert evaluate(arc.when, state) == 1
            assert {found for found, levels in side_states("A^B^C", "A", ["C", "B", "A"]) if levels == state} == {sense}


@pytest.mark.parametrize("function, pin", [("A&!A", "A"), ("B", "A"), ("0", "A"), ("B|!B", "B")])
def test_an_input_that_the_output_never_follows_fails_by_name(function, pin):
    with pytest.raises(FunctionError, match=f"the function {re.escape(repr(function))} never follows {pin}"):
        arcs(function, pin, ["A", "B"])


def test_a_garbled_function_fails_before_any_arc():
    with pytest.raises(FunctionError, match="unclosed parenthesis"):
        arcs("A^(B", "A", ["A", "B"])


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
