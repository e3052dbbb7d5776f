"""Choosing the slowest side-input state: by the middle point, confirmed at the corners."""

from __future__ import annotations

import pytest

from elbrix.char.worst import pick_slowest, slowest_per_point

MID, CORNERS = "mid", ("c00", "c06", "c60", "c66")


def delays(mid: float, corner: float) -> dict[str, float]:
    return {MID: mid, **{c: corner for c in CORNERS}}


@pytest.mark.parametrize("given", [("s1", "s2"), ("s2", "s1")])
def test_slower_state_wins_in_either_order(given):
    table = {"s1": delays(0.10, 0.50), "s2": delays(0.12, 0.60)}
    ordered = {state: table[state] for state in given}
    assert pick_slowest(ordered, MID, CORNERS).states == ("s2",)


@pytest.mark.parametrize("given", [("s1", "s2"), ("s2", "s1")])
def test_other_values_other_winner(given):
    table = {"s1": delays(0.12, 0.60), "s2": delays(0.10, 0.50)}
    ordered = {state: table[state] for state in given}
    assert pick_slowest(ordered, MID, CORNERS).states == ("s1",)


def test_a_state_slower_at_a_corner_is_tabulated_too():
    table = {"s1": delays(0.12, 0.50), "s2": {**delays(0.10, 0.50), "c66": 0.55}}
    choice = pick_slowest(table, MID, CORNERS)
    assert choice.states == ("s1", "s2")
    assert "c66" in choice.reasons[0]


def test_within_tolerance_is_not_slower():
    table = {"s1": delays(0.12, 0.500), "s2": {**delays(0.10, 0.500), "c66": 0.504}}
    assert pick_slowest(table, MID, CORNERS).states == ("s1",)


def test_tie_goes_to_the_state_given_first():
    table = {"s2": delays(0.1, 0.5), "s1": delays(0.1, 0.5)}
    assert pick_slowest(table, MID, CORNERS).states == ("s2",)


def test_each_point_takes_its_slowest_state():
    table = {"s1": {"p": 1.0, "q": 3.0}, "s2": {"p": 2.0, "q": 1.0}}
    assert slowest_per_point(table) == {"p": "s2", "q": "s1"}
    reversed_order = {"s2": table["s2"], "s1": table["s1"]}
    assert slowest_per_point(reversed_order) == {"p": "s2", "q": "s1"}
