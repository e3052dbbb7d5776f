import json
from pathlib import Path

import pytest

from elbrix.peer.__main__ import main

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "peer"
HAND = str(CASES / "problem" / "hand.json")


def compare(capsys, *args):
    code = main(["compare", *args])
    return code, capsys.readouterr().out


def test_agrees(capsys):
    code, out = compare(capsys, "--problem", HAND, "--report", str(CASES / "report" / "hand.json"))
    assert code == 0
    assert out.splitlines()[-1] == "peer: hand agrees: width_sites=2 least_access=1 sum_access=2"


@pytest.mark.parametrize("report, line", [
    ("hand_z3_higher", "peer: hand sum_access differs: z3 3, peer 2"),
    ("hand_z3_lower", "peer: hand least_access differs: z3 0, peer 1"),
    ("hand_unproven", "peer: hand sum_access is unproven on the z3 side"),
    ("hand_names", "peer: hand level names differ: z3 width_sites, least_pin_access, sum_access; "
                   "peer width_sites, least_access, sum_access"),
])
def test_report_fails(report, line, capsys):
    code, out = compare(capsys, "--problem", HAND, "--report", str(CASES / "report" / f"{report}.json"))
    assert code == 1
    assert line in out.splitlines()


@pytest.mark.parametrize("problem, report, text", [
    ("absent", "hand", "absent.json: cannot be read"),
    ("garbled", "hand", "garbled.json: not JSON"),
    ("hand", "absent", "absent.json: cannot be read"),
])
def test_missing_or_garbled(problem, report, text, capsys):
    code, out = compare(capsys, "--problem", str(CASES / "problem" / f"{problem}.json"),
                        "--report", str(CASES / "report" / f"{report}.json"))
    assert code == 1
    assert text in out


def test_peer_unproven(tmp_path, capsys):
    peer = tmp_path / "hand.json"
    assert main(["solve", HAND, "--out", str(peer)]) == 0
    args = ["--problem", HAND, "--report", str(CASES / "report" / "hand.json"), "--peer", str(peer)]
    assert compare(capsys, *args)[0] == 0

    result = json.loads(peer.read_text())
    result["status"] = "unproven"
    result["levels"][2].update(proved=False, status="feasible")
    peer.write_text(json.dumps(result))
    code, out = compare(capsys, *args)
    assert code == 1
    assert "peer: hand sum_access is unproven on the peer side" in out


def test_peer_of_another_problem(tmp_path, capsys):
    peer = tmp_path / "touch.json"
    assert main(["solve", str(CASES / "problem" / "touch.json"), "--out", str(peer)]) == 0
    code, out = compare(capsys, "--problem", HAND, "--report", str(CASES / "report" / "hand.json"), "--peer", str(peer))
    assert code == 1
    assert "cell is 'touch'" in out


@pytest.mark.parametrize("connectivity", ["flow", "cuts"])
def test_agrees_with_either_connectivity(connectivity, tmp_path, capsys):
    pool = tmp_path / "cuts.json"
    code, out = compare(capsys, "--problem", HAND, "--report", str(CASES / "report" / "hand.json"),
                        "--connectivity", connectivity, "--cuts-out", str(pool))
    assert code == 0
    assert out.splitlines()[-1] == "peer: hand agrees: width_sites=2 least_access=1 sum_access=2"
    assert pool.is_file()


def test_check_all(tmp_path, capsys):
    code = main(["check-all", "--problems", str(CASES / "problem"), "--reports", str(CASES / "report"),
                 "--out", str(tmp_path), "touch", "hand"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert "peer: hand agrees: width_sites=2 least_access=1 sum_access=2" in lines
    assert lines[-1] == "peer: 1 of 2 cells fail: touch"
    assert (tmp_path / "hand.json").is_file()

    code = main(["check-all", "--problems", str(CASES / "problem"), "--reports", str(CASES / "report"),
                 "--out", str(tmp_path), "--connectivity", "cuts", "hand"])
    assert code == 0
    assert capsys.readouterr().out.splitlines()[-1] == "peer: all 1 cells agree"
    assert json.loads((tmp_path / "hand.json").read_text())["connectivity"] == "cuts"
