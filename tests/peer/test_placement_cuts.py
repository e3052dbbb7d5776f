"""Placement cuts in cut files (src/problem-format.md, Placement first): each solver reads the other's,
and a placement cut whose condition does not hold is caught by both, by elgen's re-proof and by the
peer's check before use.
"""

import json

from conftest import ROOT, elgen, peer

INV = ROOT / "cells" / "elINV_1"


def levels(path):
    return [level["value"] for level in json.loads(path.read_text())["levels"]]


def test_each_reads_the_others_placement_cuts(tmp_path):
    run = elgen(INV, tmp_path / "z3", "--cuts-out", tmp_path / "z3.cuts.json")
    assert run.returncode == 0, run.stderr
    made = json.loads((tmp_path / "z3.cuts.json").read_text())["placement_cuts"]
    assert made, "elINV_1's search cuts placements"
    problem, report = tmp_path / "z3" / "problem" / "elINV_1.json", tmp_path / "z3" / "report" / "elINV_1.json"
    run = peer("solve", problem, "--cuts-in", tmp_path / "z3.cuts.json", "--cuts-out", tmp_path / "peer.cuts.json",
               "--out", tmp_path / "peer.json")
    assert run.returncode == 0, run.stdout
    assert levels(tmp_path / "peer.json") == levels(report) == [3, 6, 6]
    # With elgen's cuts checked and used, the peer's master has little left to propose.
    assert json.loads((tmp_path / "peer.json").read_text())["master_calls"] < len(made)
    run = elgen(INV, tmp_path / "again", "--cuts-in", tmp_path / "peer.cuts.json")
    assert run.returncode == 0, run.stderr
    assert levels(tmp_path / "again" / "report" / "elINV_1.json") == [3, 6, 6]


def test_a_false_placement_cut_is_caught_by_both(tmp_path):
    # MN at gate column 2, not flipped, is in elINV_1's optimum (MP above it at column 2): a cut that
    # names it alone, with no width and no access pair, claims that no layout has it, which is false.
    false_cut = {"format": "elbrix-cuts/2", "generated_by": "tests/peer/test_placement_cuts.py", "cell": "elINV_1",
                 "cuts": [], "placement_cuts": [{"devices": [{"name": "MN", "gate_column": 2, "flip": False}],
                                                 "width": 0, "least": -1, "sum": -1}]}
    path = tmp_path / "false.cuts.json"
    path.write_text(json.dumps(false_cut))
    run = elgen(INV, tmp_path / "z3", "--cuts-in", path)
    assert run.returncode == 1
    assert "placement cut 0" in run.stderr and "nothing written" in run.stderr
    assert not (tmp_path / "z3" / "report" / "elINV_1.json").exists()
    run = peer("solve", tmp_path / "z3" / "problem" / "elINV_1.json", "--cuts-in", path)
    assert run.returncode == 1
    assert "placement cut 0 of the pool does not hold" in run.stdout


def test_garbled_bound_refused_by_elgen(tmp_path):
    # The peer's reader has its cases in test_cuts.py; elgen's refuses the same fields.
    base = {"format": "elbrix-cuts/2", "generated_by": "a test", "cell": "elINV_1", "cuts": []}
    entry = {"devices": [{"name": "MN", "gate_column": 2, "flip": False}], "width": 0, "least": -1, "sum": -1}
    for change, message in [({"width": 5}, "width: is not a whole number from 0 to 4"),
                            ({"least": 3}, "names least and sum together or neither"),
                            ({"devices": [{"name": "MX", "gate_column": 2, "flip": False}]}, "'MX' is no device"),
                            ({"devices": [{"name": "MN", "gate_column": 9, "flip": False}]}, "gate_column is none of its places"),
                            ({"devices": [{"name": "MN", "gate_column": 2, "flip": 0}]}, "flip is not a Boolean"),
                            ({"devices": [{"name": "MP", "gate_column": 2, "flip": False},
                                          {"name": "MN", "gate_column": 2, "flip": False}]}, "out of the problem's order"),
                            ({"bound": 1}, "unknown key 'bound'")]:
        path = tmp_path / "garbled.cuts.json"
        path.write_text(json.dumps({**base, "placement_cuts": [{**entry, **change}]}))
        run = elgen(INV, tmp_path / "z3", "--cuts-in", path)
        assert run.returncode == 1 and message in run.stderr, (change, run.stderr)
