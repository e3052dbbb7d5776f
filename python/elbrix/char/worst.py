"""The slowest side-input state of an arc.

Chosen by delay at the grid's middle point, then confirmed at its four corners: a state that is
slower than the choice at a corner by more than TOLERANCE is tabulated too, and each grid point
then takes the figures of whichever tabulated state is slowest there.
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Hashable, Mapping, Sequence

TOLERANCE = 0.01  # relative; below it two states are taken as equally slow


@dataclass(frozen=True)
class Choice:
    states: tuple  # the state slowest at the middle first, then any that beat it at a corner
    reasons: tuple[str, ...]  # why each state after the first was added


def pick_slowest(delays: Mapping[Hashable, Mapping[Hashable, float]], mid: Hashable,
                 corners: Sequence[Hashable], tolerance: float = TOLERANCE) -> Choice:
    """delays[state][point]: delay of the arc in that state. Ties go to the state given first."""
    if not delays:
        raise ValueError("no side state to choose from")
    order = list(delays)
    first = order[0]
    for state in order[1:]:
        if delays[state][mid] > delays[first][mid]:
            first = state
    chosen, reasons = [first], []
    for corner in corners:
        for state in order:
            if state in chosen:
                continue
            if delays[state][corner] > delays[first][corner] * (1 + tolerance):
                chosen.append(state)
                reasons.append(f"{state} is slower than {first} at {corner}: "
                               f"{delays[state][corner]:.4g} > {delays[first][corner]:.4g}")
    return Choice(tuple(chosen), tuple(reasons))


def slowest_per_point(delays: Mapping[Hashable, Mapping[Hashable, float]]) -> dict:
    """For each point, the state with the largest delay (ties: the state given first)."""
    order = list(delays)
    points = delays[order[0]]
    result = {}
    for point in points:
        best = order[0]
        for state in order[1:]:
            if delays[state][point] > delays[best][point]:
                best = state
        result[point] = best
    return result
