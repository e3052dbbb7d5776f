"""The small problems of tests/cases/gen/problems, solved by elgen (z3) and by the peer (CP-SAT).

The optima are worked out from the template in "Small grid problems".
"""

import json
import shutil

import pytest

from conftest import ROOT, elgen, peer

CASES = ROOT / "tests" / "cases" / "gen" / "problems"

HAND = {
    "tstNSHARE_1": (4, 0, 0),
    "tstNSEP_1": (5, 0, 0),
    "tstNTIE_1": (3, 12, 12),
}


@pytest.mark.parametrize("cell", sorted(HAND))
def test_both_reach_the_hand_optimum(cell, tmp_path):
    run = elgen(CASES / cell, tmp_path)
    assert run.returncode == 0, run.stderr
    report = json.loads((tmp_path / "report" / f"{cell}.json").read_text())
    assert tuple(level["value"] for level in report["levels"]) == HAND[cell]
    agreed = peer("compare", "--problem", tmp_path / "problem" / f"{cell}.json",
                  "--report", tmp_path / "report" / f"{cell}.json")
    assert agreed.returncode == 0, agreed.stdout + agreed.stderr
    assert f"peer: {cell} agrees" in agreed.stdout


def test_both_find_infeasible(tmp_path):
    cell = tmp_path / "cells" / "tstNSEP_1"
    cell.mkdir(parents=True)
    shutil.copy(CASES / "tstNSEP_1" / "tstNSEP_1.cdl", cell)
    shutil.copy(CASES / "tstNSEP_1" / "narrow.toml", cell / "tstNSEP_1.toml")
    run = elgen(cell, tmp_path / "out")
    assert run.returncode == 1
    assert "tstNSEP_1: the grid problem is infeasible at up to 4 sites" in run.stderr
    assert not (tmp_path / "out" / "mag").exists()
    solved = peer("solve", tmp_path / "out" / "problem" / "tstNSEP_1.json")
    assert solved.returncode == 3, solved.stdout
    assert "infeasible" in solved.stdout


def test_least_is_the_smaller_count_in_both_orders(tmp_path):
    levels = {}
    for toml in ("tstNPASS_1.toml", "swapped.toml"):
        cell = tmp_path / toml / "tstNPASS_1"
        cell.mkdir(parents=True)
        shutil.copy(CASES / "tstNPASS_1" / "tstNPASS_1.cdl", cell)
        shutil.copy(CASES / "tstNPASS_1" / toml, cell / "tstNPASS_1.toml")
        run = elgen(cell, tmp_path / toml / "out")
        assert run.returncode == 0, run.stderr
        report = json.loads((tmp_path / toml / "out" / "report" / "tstNPASS_1.json").read_text())
        counts = {pin: len(points) for pin, points in report["access"].items()}
        assert counts["A"] != counts["B"]
        values = tuple(level["value"] for level in report["levels"])
        assert values[1:] == (min(counts.values()), sum(counts.values()))
        levels[toml] = values
    assert levels["tstNPASS_1.toml"] == levels["swapped.toml"]
    agreed = peer("compare", "--problem", tmp_path / "swapped.toml" / "out" / "problem" / "tstNPASS_1.json",
                  "--report", tmp_path / "swapped.toml" / "out" / "report" / "tstNPASS_1.json")
    assert agreed.returncode == 0, agreed.stdout + agreed.stderr
