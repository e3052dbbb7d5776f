"""The pad and stub lists elgen writes for elINV_1, against lists derived from the template's geometry.

Points stand on tracks x = 0.23 + 0.46 i and rows y = 0.51 + 0.34 j; met1 keeps m1.2 (0.14). A via
pad is 0.29 x 0.23, a wire 0.14 tall, a rise 0.14 wide reaching 0.07 past both rows, a rail 0.48
tall, a stub 0.14 wide and 0.49 long.
"""

import json
import re
import subprocess

import pytest

from conftest import ROOT

ELGEN = ROOT / "build" / "elgen" / "elgen"
RULES = ROOT / "tech" / "elsite.toml"

# Lists by edge name, per point (row, track); pads in the order L1M1_PR, L1M1_PR_R and stubs in the
# order E, W, N, S, each left out where a rail blocks it. Edges at the point's own met1 node are never
# listed.
EXPECTED = {
    # L1M1_PR_R reaches 0.365 and keeps 0.125 to the VGND rail (top 0.24); S runs into the rail.
    # L1M1_PR keeps 0.11 to the pad one row up. E reaches 1.18: over the pad at 1.15 and the rise
    # there (from 1.08). W reaches 0.20: over the pad at 0.23 and its rise (to 0.30). N reaches 1.00:
    # over the pad, wires and rise of row 1, 0.075 from the pad of row 2 and 0.12 from its wires and
    # rise (from 1.12).
    (0, 1): ([["via:1:1"]],
             [["via:0:2", "wire:0:2", "rise:0:2"], ["via:0:0", "rise:0:0"],
              ["via:1:1", "via:2:1", "wire:1:0", "wire:1:1", "wire:2:0", "wire:2:1", "rise:1:1", "rise:2:1"]]),
    # L1M1_PR keeps 0.11 to the pads above and below. L1M1_PR_R keeps 0.08 to those pads, 0.125 to the
    # wires of both rows beside it and 0.125 to the rise that leaves row 2 upwards. E reaches 1.64,
    # over the pad at 1.61 and both rises there; W reaches 0.66, over the pad at 0.69, the wire from
    # 0.23 and both rises at 0.69; S keeps 0.12 to the rail.
    (1, 2): ([["via:0:2", "via:2:2"],
              ["via:0:2", "via:2:2", "wire:0:1", "wire:0:2", "wire:2:1", "wire:2:2", "rise:2:2"]],
             [["via:1:3", "rise:0:3", "rise:1:3"], ["via:1:1", "wire:1:0", "rise:0:1", "rise:1:1"],
              ["via:2:2", "via:3:2", "wire:2:1", "wire:2:2", "wire:3:1", "wire:3:2", "rise:2:2", "rise:3:2"]]),
    # The middle row: both pads, all four stubs. L1M1_PR_R keeps 0.125 to the rises that end 0.07
    # past rows 1 and 3; L1M1_PR keeps 0.155 to them.
    (2, 0): ([["via:1:0", "via:3:0"], ["via:1:0", "via:3:0", "wire:1:0", "wire:3:0", "rise:0:0", "rise:3:0"]],
             [["via:2:1", "wire:2:1", "rise:1:1", "rise:2:1"], [],
              ["via:3:0", "via:4:0", "wire:3:0", "wire:4:0", "rise:3:0"],
              ["via:0:0", "via:1:0", "wire:0:0", "wire:1:0", "rise:0:0"]]),
}


@pytest.fixture(scope="module")
def make_problem(tmp_path_factory):
    assert ELGEN.is_file(), f"{ELGEN} is not built"
    work = tmp_path_factory.mktemp("access")

    def make(rules_text=None):
        rules = RULES
        if rules_text is not None:
            rules = work / "rules.toml"
            rules.write_text(rules_text)
        out = work / "elINV_1.json"
        subprocess.run([ELGEN, "--rules", rules, "--cell", ROOT / "cells" / "elINV_1", "--problem", out], check=True)
        return json.loads(out.read_text())
    return make


def points(problem):
    nodes, edges = problem["nodes"], problem["edges"]
    found = {}
    for entry in problem["access"]:
        row, track = map(int, re.fullmatch(r"met1:(\d+):(\d+)", nodes[entry["met1"]]["name"]).groups())
        named = tuple([[edges[e]["name"] for e in edge_list] for edge_list in entry[key]] for key in ("pads", "stubs"))
        assert found.setdefault((entry["net"], row, track), named) == named
    return found


def test_lists_follow_the_geometry(make_problem):
    problem = make_problem()
    assert problem["format"] == "elbrix-grid-problem/3"
    found = points(problem)
    for net in problem["pins"]:
        for point, lists in EXPECTED.items():
            assert found[(net, *point)] == lists, point
    # Pads and stubs left after the rails: one pad on the outer rows, no S below 1.19, no N above it.
    for (net, row, track), (pads, stubs) in found.items():
        assert (len(pads), len(stubs)) == ((1 if row in (0, 4) else 2), (4 if row == 2 else 3)), (row, track)


def test_point_without_a_stub_is_left_out(make_problem):
    text = RULES.read_text()
    north = re.sub(r'^stub_directions = \[[^]]*\]', 'stub_directions = ["N"]', text, flags=re.M)
    assert north != text
    found = points(make_problem(north))
    # N from 1.53 ends at 2.02, 0.12 under the VPWR rail (bottom 2.14): rows 3 and 4 have no point.
    assert {row for _, row, _ in found} == {0, 1, 2}
    for (net, row, track), (pads, stubs) in found.items():
        assert len(stubs) == 1
