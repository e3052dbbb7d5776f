import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from elbrix.peer.__main__ import main

ROOT = Path(__file__).resolve().parents[2]
PROBLEMS = ROOT / "tests" / "cases" / "peer" / "problem"

# Optima worked out in tests/cases/peer/README.md: width_sites, least_access, sum_access.
OPTIMA = {"hand": (2, 1, 2), "split": (2, 1, 1), "touch": (1, 2, 2), "rows": (3, 0, 0), "access": (1, 1, 2),
          "pads": (1, 1, 2)}


@pytest.mark.parametrize("cell", OPTIMA)
def test_optimum(cell, tmp_path):
    out = tmp_path / f"{cell}.json"
    assert main(["solve", str(PROBLEMS / f"{cell}.json"), "--out", str(out)]) == 0
    result = json.loads(out.read_text())
    assert result["status"] == "optimal"
    assert [level["name"] for level in result["levels"]] == ["width_sites", "least_access", "sum_access"]
    assert tuple(level["value"] for level in result["levels"]) == OPTIMA[cell]
    assert all(level["proved"] and level["deterministic_time"] >= 0 for level in result["levels"])


def test_infeasible(tmp_path):
    out = tmp_path / "infeasible.json"
    run = subprocess.run([sys.executable, "-m", "elbrix.peer", "solve", str(PROBLEMS / "infeasible.json"),
                          "--out", str(out)], capture_output=True, text=True, cwd=ROOT,
                         env={**os.environ, "PYTHONPATH": str(ROOT / "python")})
    assert run.returncode == 3, run.stdout + run.stderr
    result = json.loads(out.read_text())
    assert result["status"] == "infeasible"
    assert [level["status"] for level in result["levels"]] == ["infeasible"]


def test_unreadable_input(tmp_path, capsys):
    assert main(["solve", str(PROBLEMS / "garbled.json"), "--out", str(tmp_path / "garbled.json")]) == 1
    assert main(["solve", str(PROBLEMS / "absent.json")]) == 1
    assert not (tmp_path / "garbled.json").exists()
    assert "not JSON" in capsys.readouterr().out
