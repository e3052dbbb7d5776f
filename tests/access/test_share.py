"""The 90 % access figure against signoff/pending."""
from pathlib import Path

import pytest

from elbrix.access import library, share
from elbrix.access.lef import AccessError

ROOT = Path(__file__).resolve().parents[2]
ROW = share.ROW


def counts(*points):
    return [share.PinCount("cell", f"P{i}", n) for i, n in enumerate(points)]


def test_met_without_row_passes():
    ok, lines = share.verdict(counts(2, 3, 6), set())
    assert ok and "100.0 %" in lines[-1]


def test_met_with_row_fails():
    ok, lines = share.verdict(counts(2, 3, 6), {ROW})
    assert not ok and "still lists" in lines[-1]


def test_unmet_without_row_fails():
    ok, lines = share.verdict(counts(1, 3), set())
    assert not ok and "no row" in lines[-1]


def test_unmet_with_row_passes():
    ok, lines = share.verdict(counts(1, 3), {ROW})
    assert ok and "unmet" in lines[-1]


def test_just_at_and_just_under_the_target():
    assert share.verdict(counts(*([2] * 9 + [1])), set())[0]          # 9 of 10: 90 %, met
    assert not share.verdict(counts(*([2] * 8 + [1])), set())[0]      # 8 of 9: 88.9 %, unmet


def test_pins_under_two_are_printed():
    _, lines = share.verdict(counts(1, 2, 0), {ROW})
    assert [line.split()[1] for line in lines if line.endswith("under two")] == ["P0", "P2"]


def test_no_input_pin_fails():
    ok, lines = share.verdict([], set())
    assert not ok


def test_least_over_orientations_in_both_orders(rule, monkeypatch):
    from elbrix.access import scorer
    for first, second in ((3, 1), (1, 3)):
        by_orient = {"R0": first, "MX": second}
        monkeypatch.setattr(scorer, "score", lambda m, l, r, pins, o: {p: [None] * by_orient[o] for p in pins})
        found = share.count(["elINV_1"], ROOT / "views/lef", ROOT / "cells", library.elsite(), rule)
        assert [c.points for c in found] == [1]


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\nplan:figure:access-90pct  unmet: 80 %\nelbrix:drc:x  plan: later\n")
    assert share.pending_keys(path) == {ROW, "elbrix:drc:x"}
    path.write_text("plan:figure:access-90pct\n")
    with pytest.raises(AccessError, match="key and a reason"):
        share.pending_keys(path)
    with pytest.raises(AccessError, match="no pending list"):
        share.pending_keys(tmp_path / "none")


def test_input_pins_read_and_refused(tmp_path):
    assert share.input_pins("elINV_1", ROOT / "cells") == ["A"]
    assert share.input_pins("elCONB_1", ROOT / "cells") == []
    (tmp_path / "x").mkdir()
    (tmp_path / "x/x.toml").write_text('inputs = "A"\n')
    with pytest.raises(AccessError, match="list of pin names"):
        share.input_pins("x", tmp_path)
    with pytest.raises(AccessError, match="no such cell"):
        share.input_pins("y", tmp_path)
