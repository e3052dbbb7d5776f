import json
from pathlib import Path

import pytest

from elbrix.peer import cuts
from elbrix.peer.__main__ import main
from elbrix.peer.model import access_values
from elbrix.peer.problem import load

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "peer"
HAND = CASES / "problem" / "hand.json"

# Results derived in "Grid problems for the CP-SAT peer", section Fixed assignments.
RESULTS = {"routed": 0, "unroutable": 3, "accepted": 0, "refused": 3}


def route(capsys, case, *args):
    code = main(["route", "--problem", str(HAND), "--fixed", str(CASES / "fixed" / f"{case}.toml"), *map(str, args)])
    return code, capsys.readouterr().out


@pytest.mark.parametrize("connectivity", ["flow", "cuts"])
@pytest.mark.parametrize("case", RESULTS)
def test_result(case, connectivity, tmp_path, capsys):
    out = tmp_path / "route.json"
    code, text = route(capsys, case, "--connectivity", connectivity, "--out", out)
    assert code == RESULTS[case], text
    result = json.loads(out.read_text())
    assert text.splitlines() == [f"peer: hand route {case} (deterministic time {result['deterministic_time']:.3g}, "
                                 f"{result['seconds']:.2f} s, {result['cuts']} cuts, {result['rounds']} rounds)"]
    assert (result["cell"], result["fixed"], result["connectivity"], result["result"]) == \
        ("hand", str(CASES / "fixed" / f"{case}.toml"), connectivity, case)
    assert result["rounds"] >= 1 and result["deterministic_time"] >= 0 and result["seconds"] >= 0
    if case == "routed":
        assert (result["least_access"], result["sum_access"]) == (1, 2)
    if connectivity == "flow":
        assert result["cuts"] == 0
    elif case in ("unroutable", "refused"):
        assert result["cuts"] > 0 and result["rounds"] > 1


def test_cuts_kept_across_calls(tmp_path, capsys):
    pool = tmp_path / "cuts.json"
    args = ["--connectivity", "cuts"]
    code, _ = route(capsys, "unroutable", *args, "--cuts-out", pool, "--out", tmp_path / "first.json")
    assert code == 3
    first = json.loads((tmp_path / "first.json").read_text())
    assert len(cuts.load(pool, load(HAND))) == first["cuts"] > 0

    code, _ = route(capsys, "unroutable", *args, "--cuts-in", pool, "--cuts-out", tmp_path / "again.json",
                    "--out", tmp_path / "second.json")
    second = json.loads((tmp_path / "second.json").read_text())
    assert code == 3
    assert (second["cuts_in"], second["cuts"], second["rounds"]) == (first["cuts"], 0, 1)
    assert cuts.load(tmp_path / "again.json", load(HAND)) == cuts.load(pool, load(HAND))


def test_spent_limit_is_unknown(tmp_path, capsys):
    code, text = route(capsys, "unroutable", "--connectivity", "cuts", "--max-deterministic-time", "1e-9",
                       "--out", tmp_path / "route.json")
    assert code == 1
    assert text.startswith("peer: hand route unknown (")
    assert "least_access" not in json.loads((tmp_path / "route.json").read_text())


@pytest.mark.parametrize("args, message", [
    (["--fixed", CASES / "fixed" / "absent.toml"], "absent.toml: cannot be read"),
    (["--fixed", CASES / "problem" / "hand.json"], "hand.json: not TOML"),
    (["--fixed", CASES / "fixed" / "routed.toml", "--cuts-in", CASES / "problem" / "hand.json"],
     "hand.json: format: 'elbrix-grid-problem/3' is not 'elbrix-cuts/2'"),
])
def test_unreadable_input(args, message, tmp_path, capsys):
    out = tmp_path / "route.json"
    code = main(["route", "--problem", str(HAND), *map(str, args), "--out", str(out)])
    assert code == 1
    assert message in capsys.readouterr().out
    assert not out.exists()


def test_access_counted_as_the_objective():
    # hand: A has points on poly_c1 and li_a, B on li_b (pad blocked by b_strap) and two on li_b2.
    problem = load(HAND)
    more_a = [0, 0, 0, 1, 0, 0, 4, 3, 1, 0, 2, 0]
    more_b = [0, 0, 0, 1, 0, 0, 4, 3, 0, 0, 2, 2]
    assert access_values(problem, more_a, [False, False, False]) == (1, 3)
    assert access_values(problem, more_b, [False, False, True]) == (1, 3)
    assert access_values(problem, more_b, [False, False, False]) == (1, 4)
    assert access_values(problem, [0, 0, 0, 1, 0, 0, 4, 3, 0, 2, 2, 0], [False] * 3) == (0, 0)
    rows = load(CASES / "problem" / "rows.json")
    assert access_values(rows, [0] * len(rows.nodes), [False] * len(rows.edges)) == (0, 0)
