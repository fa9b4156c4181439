import itertools
import operator
import re

import pytest

from vetch.logic import LogicError, evaluate, names, sensitised

SCAN_NEXT_STATE = "(D&!SCE)|(SCD&SCE)"


# OPERATORS

@pytest.mark.parametrize("expression", ["!A", "A'"])
def test_inversion_prefix_and_postfix(expression):
    assert evaluate(expression, {"A": False}) is True
    assert evaluate(expression, {"A": True}) is False


@pytest.mark.parametrize("expression, rule", [
    ("A&B", operator.and_), ("A*B", operator.and_), ("A B", operator.and_), ("A(B)", operator.and_),
    ("A|B", operator.or_), ("A+B", operator.or_), ("A^B", operator.xor),
])
def test_binary_operator_follows_its_truth_table(expression, rule):
    for a, b in itertools.product((False, True), repeat=2):
        assert evaluate(expression, {"A": a, "B": b}) is rule(a, b), (a, b)


@pytest.mark.parametrize("expression, values, expected", [
    ("!(A|B)", {"A": False, "B": False}, True),
    ("!(A|B)", {"A": False, "B": True}, False),
    ("(A|B)&C", {"A": True, "B": False, "C": False}, False),
    ("A''", {"A": True}, True),
    ("1", {}, True),
    ("0", {}, False),
    ("!0", {}, True),
    ("A&1", {"A": True}, True),
    ("A|0", {"A": False}, False),
    ("A|1", {"A": False}, True),
])
def test_parentheses_and_constants(expression, values, expected):
    assert evaluate(expression, values) is expected


def test_names_leave_out_constants():
    assert names("(CLK*M0)|1") == {"CLK", "M0"}


# PRECEDENCE

@pytest.mark.parametrize("expression, values, expected", [
    ("A|B&C", {"A": True, "B": False, "C": False}, True),     # (A|B)&C would give 0
    ("A+B*C", {"A": True, "B": False, "C": False}, True),
    ("!A&B", {"A": True, "B": False}, False),                 # !(A&B) would give 1
    ("A'B", {"A": True, "B": False}, False),
    ("A B|C", {"A": False, "B": True, "C": True}, True),      # A&(B|C) would give 0
    ("A|B^C", {"A": True, "B": True, "C": True}, True),       # (A|B)^C would give 0
])
def test_precedence(expression, values, expected):
    assert evaluate(expression, values) is expected


# OpenSTA 3.1.0 on this machine reads the pin function "A&B^C" as A*(B^C) and "A^B&C" as (A^B)*C, the order of
# the Liberty reference, which inverts first and then takes XOR, AND and OR in turn
@pytest.mark.parametrize("expression, values, expected", [
    ("A&B^C", {"A": False, "B": False, "C": True}, False),
    ("A^B&C", {"A": True, "B": True, "C": False}, False),
])
def test_exclusive_or_binds_tighter_than_and(expression, values, expected):
    assert evaluate(expression, values) is expected


# GARBLED EXPRESSIONS

@pytest.mark.parametrize("expression, message", [
    ("A # B", "'#' is not a Liberty operator"),
    ("A 2", "'2' is not a Liberty operator"),
    ("(A&B", "unclosed parenthesis"),
    ("((A)", "unclosed parenthesis"),
    ("A&B)", "unexpected ')'"),
    ("", "empty expression"),
    ("   ", "empty expression"),
    ("A&", "expected a pin name"),
    ("A|", "expected a pin name"),
    ("A^", "expected a pin name"),
    ("!", "expected a pin name"),
    ("A&|B", "expected a pin name"),
    ("()", "expected a pin name"),
])
def test_garbled_expression_is_refused(expression, message):
    with pytest.raises(LogicError, match=re.escape(message)):
        evaluate(expression, {"A": True, "B": True})


def test_value_missing_for_a_named_pin_is_refused():
    with pytest.raises(LogicError, match=r"no value for \['B'\]"):
        evaluate("A&B", {"A": True})


# SENSITISATION

def test_clock_gate_passes_the_clock_with_the_enable_high():
    assert sensitised("CLK&GATE", "CLK", ["GATE"]) == [{"GATE": True}]


def test_scan_data_passes_with_scan_enable_low_at_either_scan_data_level():
    assert sensitised(SCAN_NEXT_STATE, "D", ["SCD", "SCE"]) == [{"SCD": False, "SCE": False},
                                                              {"SCD": True, "SCE": False}]
    assert sensitised(SCAN_NEXT_STATE, "D", ["SCE", "SCD"]) == [{"SCE": False, "SCD": False},
                                                              {"SCE": False, "SCD": True}]


def test_states_count_with_the_first_side_input_most_significant():
    levels = [(False, False), (False, True), (True, False), (True, True)]
    assert sensitised("A^B^C", "A", ["B", "C"]) == [{"B": b, "C": c} for b, c in levels]
    assert sensitised("A^B^C", "A", ["C", "B"]) == [{"C": c, "B": b} for c, b in levels]


def test_side_input_the_expression_does_not_name_is_held_low():
    assert sensitised(SCAN_NEXT_STATE, "D", ["SCD", "SCE", "DE"]) == [
        {"SCD": False, "SCE": False, "DE": False}, {"SCD": True, "SCE": False, "DE": False}]


@pytest.mark.parametrize("expression", ["A|(A&B)", "(A&!A)&B"])
def test_pin_that_never_sensitises_gives_no_state(expression):
    assert sensitised(expression, "B", ["A"]) == []


def test_pin_the_expression_does_not_name_is_refused():
    with pytest.raises(LogicError, match="does not name D"):
        sensitised("CLK&GATE", "D", ["CLK", "GATE"])


def test_name_that_is_neither_the_pin_nor_a_side_input_is_refused():
    with pytest.raises(LogicError, match=r"\['SCE'\] are neither CLK nor a side input"):
        sensitised("CLK&GATE&SCE", "CLK", ["GATE"])


def test_garbled_expression_is_refused_by_sensitisation():
    with pytest.raises(LogicError, match="unclosed parenthesis"):
        sensitised("(CLK&GATE", "CLK", ["GATE"])
