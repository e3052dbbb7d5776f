import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from elbrix.peer import cuts
from elbrix.peer.__main__ import main
from elbrix.peer.model import CONNECTIVITY, Encoding, Search
from elbrix.peer.problem import load

ROOT = Path(__file__).resolve().parents[2]
PROBLEMS = ROOT / "tests" / "cases" / "peer" / "problem"

# Optima worked out in "Grid problems for the CP-SAT peer": width_sites, least_access, sum_access.
OPTIMA = {"hand": (2, 1, 2), "split": (2, 1, 1), "touch": (1, 2, 2), "rows": (3, 0, 0), "access": (1, 1, 2),
          "pads": (1, 1, 2)}


@pytest.mark.parametrize("scheme", ("master", "whole"))
@pytest.mark.parametrize("connectivity", CONNECTIVITY)
@pytest.mark.parametrize("cell", OPTIMA)
def test_optimum(cell, connectivity, scheme, tmp_path):
    out = tmp_path / f"{cell}.json"
    assert main(["solve", str(PROBLEMS / f"{cell}.json"), "--connectivity", connectivity, "--scheme", scheme,
                 "--out", str(out)]) == 0
    result = json.loads(out.read_text())
    assert (result["status"], result["connectivity"]) == ("optimal", connectivity)
    assert [level["name"] for level in result["levels"]] == ["width_sites", "least_access", "sum_access"]
    assert tuple(level["value"] for level in result["levels"]) == OPTIMA[cell]
    assert all(level["proved"] and level["deterministic_time"] >= 0 for level in result["levels"])
    assert result["rounds"] == sum(level["rounds"] for level in result["levels"])
    assert result["cuts"] == sum(level["cuts"] for level in result["levels"])
    if scheme == "whole":
        assert result["cuts"] == 0 if connectivity == "flow" else result["cuts"] > 0
    else:
        assert result["scheme"] == "master" and result["master_calls"] >= 1
        assert result["routing_calls"] >= result["master_calls"]
        assert result["cuts"] == 0 if connectivity == "flow" else result["cuts"] >= 0


@pytest.mark.parametrize("scheme", ("master", "whole"))
@pytest.mark.parametrize("connectivity", CONNECTIVITY)
def test_infeasible(connectivity, scheme, tmp_path):
    out = tmp_path / "infeasible.json"
    run = subprocess.run([sys.executable, "-m", "elbrix.peer", "solve", str(PROBLEMS / "infeasible.json"),
                          "--connectivity", connectivity, "--scheme", scheme, "--out", str(out)], capture_output=True, text=True,
                         cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT / "python")})
    assert run.returncode == 3, run.stdout + run.stderr
    result = json.loads(out.read_text())
    assert result["status"] == "infeasible"
    assert [level["status"] for level in result["levels"]] == ["infeasible"]


def test_default_connectivity(tmp_path):
    # Cuts in the master scheme (the default), the flow in the whole one.
    out = tmp_path / "hand.json"
    assert main(["solve", str(PROBLEMS / "hand.json"), "--out", str(out)]) == 0
    assert json.loads(out.read_text())["connectivity"] == "cuts"
    assert main(["solve", str(PROBLEMS / "hand.json"), "--scheme", "whole", "--out", str(out)]) == 0
    assert json.loads(out.read_text())["connectivity"] == "flow"


def test_cut_pool_carried_over(tmp_path, capsys):
    pool, again = tmp_path / "cuts.json", tmp_path / "again.json"
    args = ["solve", str(PROBLEMS / "hand.json"), "--connectivity", "cuts", "--scheme", "whole"]
    assert main([*args, "--out", str(tmp_path / "first.json"), "--cuts-out", str(pool)]) == 0
    assert main([*args, "--out", str(tmp_path / "second.json"), "--cuts-in", str(pool), "--cuts-out", str(again)]) == 0
    first, second = (json.loads((tmp_path / f"{name}.json").read_text()) for name in ("first", "second"))
    assert [level["value"] for level in first["levels"]] == [level["value"] for level in second["levels"]]
    assert (second["cuts_in"], second["cuts"]) == (first["cuts"], 0)
    assert second["rounds"] < first["rounds"]
    problem = load(PROBLEMS / "hand.json")
    assert cuts.load(again, problem) == cuts.load(pool, problem)

    assert main([*args, "--cuts-in", str(PROBLEMS / "hand.json")]) == 1
    assert "hand.json: format: 'elbrix-grid-problem/3' is not 'elbrix-cuts/2'" in capsys.readouterr().out


def test_placement_cuts_carried_over(tmp_path):
    # The master scheme writes its placement cuts with the connectivity cuts; a second solve checks
    # each by its condition, uses it, and proposes fewer placements.
    pool = tmp_path / "cuts.json"
    args = ["solve", str(PROBLEMS / "split.json")]
    assert main([*args, "--out", str(tmp_path / "first.json"), "--cuts-out", str(pool)]) == 0
    assert main([*args, "--out", str(tmp_path / "second.json"), "--cuts-in", str(pool)]) == 0
    first, second = (json.loads((tmp_path / f"{name}.json").read_text()) for name in ("first", "second"))
    assert [level["value"] for level in first["levels"]] == [level["value"] for level in second["levels"]]
    made = cuts.read(pool, load(PROBLEMS / "split.json"))[1]
    assert made and second["master_calls"] < first["master_calls"]


def test_budget_spans_the_rounds():
    problem = load(PROBLEMS / "infeasible.json")
    search = Search(Encoding(problem, "cuts"), 1.0)
    record = {"deterministic_time": 0.0, "seconds": 0.0, "rounds": 0, "cuts": 0}
    search.spent = 1.0
    assert search.round(record) == cp_model.UNKNOWN
    assert record["rounds"] == 0
    search.spent = 1.0 - 1e-3
    assert search.round(record) == cp_model.OPTIMAL
    assert record["rounds"] == 1
    assert search.spent == 1.0 - 1e-3 + record["deterministic_time"]

    # At one site the two nodes of A are apart: one round finds them so and cuts, the next is unsat.
    search = Search(Encoding(problem, "cuts"), 60.0)
    search.encoding.fix_width(1)
    record = {"deterministic_time": 0.0, "seconds": 0.0, "rounds": 0, "cuts": 0}
    assert search.settle(record) == cp_model.INFEASIBLE
    assert (record["rounds"], record["cuts"]) == (2, 2)
    assert search.spent == pytest.approx(record["deterministic_time"])


def test_unreadable_input(tmp_path, capsys):
    assert main(["solve", str(PROBLEMS / "garbled.json"), "--out", str(tmp_path / "garbled.json")]) == 1
    assert main(["solve", str(PROBLEMS / "absent.json")]) == 1
    assert not (tmp_path / "garbled.json").exists()
    assert "not JSON" in capsys.readouterr().out
