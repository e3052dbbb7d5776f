"""Routing calls and connectivity cuts on tests/cases/gen/routing, decided by elgen (z3) and the peer (CP-SAT).

What each case must show is worked out in tests/cases/gen/routing/README.md.
"""

import json
import re

import pytest

from conftest import ROOT, elgen, peer

CASES = ROOT / "tests" / "cases" / "gen" / "routing"


def reported(out, cell):
    return json.loads((out / "report" / f"{cell}.json").read_text())


def node_names(out, cell):
    problem = json.loads((out / "problem" / f"{cell}.json").read_text())
    return [node["name"] for node in problem["nodes"]], problem["nets"]


def separating(cuts_file, out, cell, net, inside, outside):
    """The cuts on net that hold node inside and not node outside."""
    names, nets = node_names(out, cell)
    cuts = json.loads(cuts_file.read_text())["cuts"]
    found = []
    for cut in cuts:
        held = {names[v] for v in cut["inside"]}
        if nets[cut["net"] - 1] == net and inside in held and outside not in held:
            found.append(cut)
    return found


def test_first_solution_in_pieces(tmp_path):
    fixed = CASES / "inv_place.toml"
    run = elgen(ROOT / "cells" / "elINV_1", tmp_path / "z3", "--fixed", fixed, "--cuts-out", tmp_path / "z3.json")
    assert run.returncode == 0, run.stderr
    assert "routed at 3 sites" in run.stdout
    assert separating(tmp_path / "z3.json", tmp_path / "z3", "elINV_1", "Y", "li1:0:3", "li1:4:7")
    problem = tmp_path / "z3" / "problem" / "elINV_1.json"
    decided = peer("route", "--problem", problem, "--fixed", fixed, "--connectivity", "cuts",
                   "--cuts-out", tmp_path / "peer.json")
    assert decided.returncode == 0, decided.stdout + decided.stderr
    assert "route routed" in decided.stdout
    assert separating(tmp_path / "peer.json", tmp_path / "z3", "elINV_1", "Y", "li1:0:3", "li1:4:7")


def test_two_rounds(tmp_path):
    cell, fixed = CASES / "tstNPAIR_1", CASES / "tstNPAIR_1" / "apart.toml"
    run = elgen(cell, tmp_path / "z3", "--fixed", fixed)
    assert run.returncode == 0, run.stderr
    assert reported(tmp_path / "z3", "tstNPAIR_1")["rounds"] >= 2
    decided = peer("route", "--problem", tmp_path / "z3" / "problem" / "tstNPAIR_1.json", "--fixed", fixed)
    assert decided.returncode == 0, decided.stdout + decided.stderr
    assert "route routed" in decided.stdout


def test_touching_pair_only(tmp_path):
    cell = CASES / "tstNFING_1"
    run = elgen(cell, tmp_path / "z3", "--assignment-out", tmp_path / "layout.toml")
    assert run.returncode == 0, run.stderr
    assert tuple(level["value"] for level in reported(tmp_path / "z3", "tstNFING_1")["levels"]) == (4, 15, 15)
    edges = re.findall(r'"(licon:\d+)"', (tmp_path / "layout.toml").read_text())
    assert edges and not {"licon:2", "licon:4"} & set(edges), edges
    agreed = peer("compare", "--problem", tmp_path / "z3" / "problem" / "tstNFING_1.json",
                  "--report", tmp_path / "z3" / "report" / "tstNFING_1.json")
    assert agreed.returncode == 0, agreed.stdout + agreed.stderr
    # The layout elgen drew is accepted by both as a fixed assignment.
    again = elgen(cell, tmp_path / "again", "--fixed", tmp_path / "layout.toml")
    assert again.returncode == 0 and "accepted at 4 sites" in again.stdout, again.stdout + again.stderr
    accepted = peer("route", "--problem", tmp_path / "z3" / "problem" / "tstNFING_1.json", "--fixed", tmp_path / "layout.toml")
    assert accepted.returncode == 0 and "route accepted" in accepted.stdout, accepted.stdout + accepted.stderr


def test_unroutable_through_cuts(tmp_path):
    cell, fixed = CASES / "tstPASS2_1", CASES / "tstPASS2_1" / "apart.toml"
    run = elgen(cell, tmp_path / "z3", "--fixed", fixed)
    assert run.returncode == 3, run.stdout + run.stderr
    report = reported(tmp_path / "z3", "tstPASS2_1")
    assert report["result"] == "unroutable" and report["rounds"] >= 1
    decided = peer("route", "--problem", tmp_path / "z3" / "problem" / "tstPASS2_1.json", "--fixed", fixed,
                   "--connectivity", "cuts")
    assert decided.returncode == 3, decided.stdout + decided.stderr
    assert "route unroutable" in decided.stdout


@pytest.mark.parametrize("name", ["truncated", "unknown_device", "column", "fixed_node", "edges_alone", "empty_routing"])
def test_garbled_refused_by_both(name, tmp_path):
    fixed = CASES / "garbled" / f"{name}.toml"
    run = elgen(ROOT / "cells" / "elINV_1", tmp_path / "z3", "--fixed", fixed)
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"{name}.toml" in run.stderr
    assert not (tmp_path / "z3" / "mag").exists()
    decided = peer("route", "--problem", tmp_path / "z3" / "problem" / "elINV_1.json", "--fixed", fixed)
    assert decided.returncode == 1, decided.stdout + decided.stderr
    assert f"{name}.toml" in decided.stdout

