"""Liberty functions: parsing, evaluation, and the timing groups with their side states."""

from __future__ import annotations

import itertools

import pytest

from elbrix.char import logic


def truth(text: str, pins: str) -> list[int]:
    expr = logic.parse(text)
    return [logic.evaluate(expr, dict(zip(pins, v))) for v in itertools.product((0, 1), repeat=len(pins))]


@pytest.mark.parametrize("text, pins, table", [
    ("!A", "A", [1, 0]),
    ("A'", "A", [1, 0]),
    ("A | B & C", "ABC", [0, 0, 0, 1, 1, 1, 1, 1]),  # and binds tighter than or
    ("A + B * C", "ABC", [0, 0, 0, 1, 1, 1, 1, 1]),
    ("A B + C", "ABC", [0, 1, 0, 1, 0, 1, 1, 1]),  # a space is and
    ("!A B", "AB", [0, 1, 0, 0]),  # invert binds tightest
    ("A ^ B", "AB", [0, 1, 1, 0]),
    ("!((A1 | A2) & B1)", ("A1", "A2", "B1"), [1, 1, 1, 0, 1, 0, 1, 0]),
    ("(A & 1) | 0", "A", [0, 1]),
])
def test_evaluate(text, pins, table):
    assert truth(text, pins) == table


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A )"])
def test_bad_expression(text):
    with pytest.raises(logic.ExpressionError):
        logic.parse(text)


def test_verilog_expression():
    assert logic.to_verilog(logic.parse("!((A1 | A2) & B1)")) == "~((A1 | A2) & B1)"
    assert logic.to_verilog(logic.parse("!A")) == "~A"


def test_inverter_has_one_negative_group():
    (group,) = logic.arc_groups(("A",), "Y", logic.parse("!A"))
    assert (group.related, group.sense, group.states, group.when) == ("A", "negative_unate", ((),), None)
    assert group.input_edge("rise") == "fall"


def test_o21ai_side_states():
    groups = logic.arc_groups(("A1", "A2", "B1"), "Y", logic.parse("!((A1 | A2) & B1)"))
    by_pin = {g.related: g for g in groups}
    assert by_pin["A1"].states == ((("A2", 0), ("B1", 1)),)
    assert by_pin["B1"].states == ((("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)), (("A1", 1), ("A2", 1)))
    assert all(g.sense == "negative_unate" and g.when is None for g in groups)


def test_binate_input_splits_by_sense():
    groups = logic.arc_groups(("A", "B"), "X", logic.parse("A ^ B"))
    a_groups = {g.sense: g for g in groups if g.related == "A"}
    assert a_groups["positive_unate"].when == "!B"
    assert a_groups["negative_unate"].when == "B"
    assert a_groups["positive_unate"].input_edge("rise") == "rise"


def test_inputs_outside_the_function_make_no_arc():
    groups = logic.arc_groups(("A", "B"), "Y", logic.parse("!A"))
    assert [g.related for g in groups] == ["A"]
    assert logic.full_vector(("A", "B"), (), "A", 1) == {"A": 1, "B": 0}
