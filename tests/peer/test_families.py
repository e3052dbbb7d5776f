"""Constraint families of the grid problem, one step past their limit and at it.

The problems are the ones elgen writes for elINV_1 and for tstNTIE_1 (tests/cases/gen/problems);
CP-SAT decides whether a layout exists with a few nodes, edges or flags pinned. Nets: VGND 1,
VPWR 2, then the cell's (elINV_1: A 3, Y 4; tstNTIE_1: A 3).
"""

import subprocess

import pytest
from ortools.sat.python import cp_model

from conftest import ROOT
from elbrix.peer.model import Encoding
from elbrix.peer.problem import load

ELGEN = ROOT / "build" / "elgen" / "elgen"
VGND, A, Y = 1, 3, 4


@pytest.fixture(scope="module")
def problems(tmp_path_factory):
    assert ELGEN.is_file(), f"{ELGEN} is not built"
    work = tmp_path_factory.mktemp("families")
    loaded = {}
    for cell in (ROOT / "cells" / "elINV_1", ROOT / "tests" / "cases" / "gen" / "problems" / "tstNTIE_1"):
        out = work / f"{cell.name}.json"
        subprocess.run([ELGEN, "--rules", ROOT / "tech" / "elsite.toml", "--cell", cell, "--problem", out], check=True)
        loaded[cell.name] = load(out)
    return loaded


def exists(problem, nets=(), on=(), flags=(), off=(), unused=()):
    encoding = Encoding(problem)
    model = encoding.model
    node = {n.name: v for v, n in enumerate(problem.nodes)}
    edge = {e.name: i for i, e in enumerate(problem.edges)}
    flag = {f.name: i for i, f in enumerate(problem.flags)}
    for name, net in nets:
        model.add(encoding.carry[node[name]][net] == 1)
    for name in on:
        model.add(encoding.on[edge[name]] == 1)
    for name in flags:
        model.add(encoding.flag[flag[name]] == 1)
    for name in off:
        model.add(encoding.on[edge[name]] == 0)
    for name in unused:
        model.add(encoding.used[node[name]] == 0)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 0
    solver.parameters.max_deterministic_time = 30
    code = solver.solve(model)
    assert code in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE), solver.status_name(code)
    return code != cp_model.INFEASIBLE


CASES = [
    ("li1 along a row (li.3)", "elINV_1", {"nets": [("li1:2:6", A), ("li1:2:8", Y)]}, {"nets": [("li1:2:6", A), ("li1:2:9", Y)]}),
    ("poly lines (poly.2)", "elINV_1", {"nets": [("poly:3", A), ("poly:4", Y)]}, {"nets": [("poly:3", A), ("poly:5", Y)]}),
    ("poly licons (licon.2, npc.2)", "elINV_1", {"on": ["licon:2", "licon:4"]}, {"on": ["licon:1", "licon:4"]}),
    # Vias on adjacent rows of one track clash whatever joins them: their contacts sit 0.17 um apart
    # (ct.2, 0.19 um), so a rise between the pads does not make them legal (review finding R1).
    ("via pads on one track (ct.2, m1.2)", "tstNTIE_1", {"on": ["via:2:1", "via:3:1"]},
     {"on": ["via:2:1", "via:4:1"]}),
    ("via pads on one track joined by a rise (ct.2)", "tstNTIE_1", {"on": ["via:2:1", "via:3:1", "rise:2:1"]},
     {"on": ["via:2:1", "rise:2:1"]}),
    # The via at half-column 6 lands on 0.4 x 0.17 um of li1 (li.6 0.0561 um2): nodes 7 and 8 beside
    # it reach that; node 7 alone gives 0.285 x 0.17 = 0.048 um2.
    ("via landing (li.6)", "tstNTIE_1",
     {"on": ["via:2:1"], "off": ["vert:1:6", "vert:2:6"], "unused": ["li1:2:5", "li1:2:8"]},
     {"on": ["via:2:1"], "off": ["vert:1:6", "vert:2:6"], "unused": ["li1:2:5"]}),
    ("tall cover below a row (li.3)", "elINV_1", {"flags": ["tall:n:7"], "nets": [("li1:0:7", Y), ("li1:1:9", A)]},
     {"flags": ["tall:n:7"], "nets": [("li1:0:7", Y), ("li1:1:10", A)]}),
    ("wide covers two columns apart (li.3)", "elINV_1",
     {"flags": ["ext:n:3", "ext:n:7"], "nets": [("li1:0:3", VGND), ("li1:0:7", Y)]},
     {"flags": ["ext:n:3", "ext:n:9"], "nets": [("li1:0:3", VGND), ("li1:0:9", Y)]}),
    ("poly contact below a row (li.3)", "elINV_1", {"on": ["licon:2"], "nets": [("li1:1:5", A), ("li1:2:7", Y)]},
     {"on": ["licon:2"], "nets": [("li1:1:5", A), ("li1:2:8", Y)]}),
    ("rail strip beside a tall cover (li.3 notch)", "elINV_1", {"on": ["tie:n:5"], "flags": ["tall:n:7"]},
     {"on": ["tie:n:5"], "flags": ["tall:n:9"]}),
]


@pytest.mark.parametrize("family, cell, past, at", CASES, ids=[case[0] for case in CASES])
def test_family(problems, family, cell, past, at):
    assert not exists(problems[cell], **past), f"{family}: a layout one step past the limit exists"
    assert exists(problems[cell], **at), f"{family}: no layout at the limit"
