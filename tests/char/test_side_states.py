"""The slowest side state on a real circuit: tstO21AI_1 (Y = !((A1 | A2) & B1), a netlist written
for the tests). B1 -> Y falls through B1 in series with A1 || A2; with both A1 and A2 high the
two parallel pull-downs are fastest, so that state must not be the one tabulated."""

from __future__ import annotations

import pytest

from conftest import CASES, SMALL_GRID, characterise


@pytest.fixture(scope="module")
def o21ai(tmp_path_factory) -> dict:
    return characterise(CASES / "cells" / "tstO21AI_1" / "tstO21AI_1.toml", CASES / "tstO21AI_1.spice",
                        SMALL_GRID, tmp_path_factory.mktemp("char_o21ai"))


def _b1_group(o21ai: dict) -> dict:
    (group,) = [g for g in o21ai["outputs"]["Y"]["timing"] if g["related_pin"] == "B1"]
    return group


def test_search_covers_every_state(o21ai):
    search = _b1_group(o21ai)["side_states"]["fall"]["search_delay_ns"]
    assert set(search) == {"!A1&A2", "A1&!A2", "A1&A2"}
    assert all(len(points) == 5 for points in search.values())  # the middle and four corners


def test_slowest_state_is_tabulated(o21ai):
    group = _b1_group(o21ai)
    search = group["side_states"]["fall"]["search_delay_ns"]
    mid = "1,1"
    slowest = max(search, key=lambda state: search[state][mid])
    assert slowest != "A1&A2"
    assert search[slowest][mid] > 1.05 * search["A1&A2"][mid]  # the states really differ
    tabulated = group["side_states"]["fall"]["tabulated"]
    assert tabulated[0] == {"A1": int(slowest.startswith("A1")), "A2": int("&A2" in slowest)}
    # the grid run repeats the search's point with its own step estimates: equal within 0.1 %
    assert group["cell_fall"][1][1] == pytest.approx(search[slowest][mid], rel=1e-3)


def test_single_state_arcs_need_no_search(o21ai):
    for group in o21ai["outputs"]["Y"]["timing"]:
        if group["related_pin"] != "B1":
            assert group["side_states"]["rise"]["search_delay_ns"] == {}
            assert len(group["side_states"]["rise"]["tabulated"]) == 1
