import json
from pathlib import Path

import pytest

from elbrix.peer import cuts
from elbrix.peer.problem import Access, Node, PeerError, Problem, load

HAND = Path(__file__).resolve().parents[2] / "tests" / "cases" / "peer" / "problem" / "hand.json"
DROP = object()

# Cuts of the hand problem (nodes 0..11, edges 0..2, nets 1..4): the VGND rail with both its edges,
# li_y with the two diffusions that touch it, and poly_c1 with li_a, which leave by no arc.
VALID = [
    {"net": 4, "u": 6, "v": 5, "inside": [6], "edges": [0, 1], "outside": []},
    {"net": 3, "u": 7, "v": 4, "inside": [7], "edges": [], "outside": [2, 4]},
    {"net": 1, "u": 3, "v": 0, "inside": [3, 8], "edges": [], "outside": []},
]

CHANGES = [
    ((0, "net"), 0, "cuts[0].net: 0 is out of range 1..4"),
    ((0, "net"), 5, "cuts[0].net: 5 is out of range 1..4"),
    ((0, "u"), 5, "cuts[0].u: 5 is not inside"),
    ((0, "v"), 6, "cuts[0].v: 6 is inside"),
    ((0, "v"), 12, "cuts[0].v: 12 is out of range 0..11"),
    ((2, "inside"), [8, 3], "cuts[2].inside[1]: 3 does not rise from 8"),
    ((2, "inside"), [3, 3, 8], "cuts[2].inside[1]: 3 does not rise from 3"),
    ((2, "inside"), [3, 12], "cuts[2].inside[1]: 12 is out of range 0..11"),
    ((0, "edges"), [1, 0], "cuts[0].edges[1]: 0 does not rise from 1"),
    ((0, "edges"), [0, 3], "cuts[0].edges[1]: 3 is out of range 0..2"),
    ((0, "edges"), [0], "cuts[0].edges: edge 1 leaves inside but is not listed"),
    ((0, "edges"), [0, 1, 2], "cuts[0].edges: edge 2 does not leave inside"),
    ((1, "outside"), [4, 2], "cuts[1].outside[1]: 2 does not rise from 4"),
    ((1, "outside"), [-1, 2, 4], "cuts[1].outside[0]: -1 is out of range 0..11"),
    ((1, "outside"), [2], "cuts[1].outside: node 4 leaves inside but is not listed"),
    ((1, "outside"), [2, 4, 11], "cuts[1].outside: node 11 does not leave inside"),
    ((1, "outside"), [2, 4, 4], "cuts[1].outside[2]: 4 does not rise from 4"),
    ((1, "edges"), 0, "cuts[1].edges: is not a list"),
    ((1, "u"), "7", "cuts[1].u: '7' is not an integer"),
    ((1, "v"), DROP, "cuts[1].v: missing"),
]


# hand.json has one device, MN, with places at gate columns 0 and 1, and 3 sites at most.
PLACEMENT = [{"devices": [{"name": "MN", "gate_column": 1, "flip": True}], "width": 2, "least": -1, "sum": -1},
             {"devices": [], "width": 0, "least": 1, "sum": 2}]
BAD_PLACEMENT = [
    ({"width": 4}, "placement_cuts[0].width: 4 is out of range 0..3"),
    ({"width": -1}, "placement_cuts[0].width: -1 is out of range 0..3"),
    ({"least": 1}, "placement_cuts[0]: names least and sum together or neither"),
    ({"sum": -2, "least": -2}, "placement_cuts[0].least: -2 is out of range -1 or more"),
    ({"devices": [{"name": "MX", "gate_column": 1, "flip": True}]}, "placement_cuts[0].devices[0].name: 'MX' is no device"),
    ({"devices": [{"name": "MN", "gate_column": 2, "flip": True}]}, "placement_cuts[0].devices[0].gate_column: 2 is none"),
    ({"devices": [{"name": "MN", "gate_column": 1, "flip": 1}]}, "placement_cuts[0].devices[0].flip: 1 is not a Boolean"),
    ({"devices": [{"name": "MN", "gate_column": 1, "flip": True}] * 2}, "placement_cuts[0].devices[1].name: 'MN' is out"),
    ({"devices": [{"name": "MN", "gate_column": 1}]}, "placement_cuts[0].devices[0]: is not {name, gate_column, flip}"),
    ({"bound": 1}, "placement_cuts[0]: is not {devices, width, least, sum}"),
]


@pytest.mark.parametrize("change, message", BAD_PLACEMENT, ids=[message for _, message in BAD_PLACEMENT])
def test_malformed_placement_cut_refused(change, message, tmp_path):
    path = write(tmp_path, placement_cuts=[{**PLACEMENT[0], **change}])
    with pytest.raises(PeerError) as error:
        cuts.read(path, load(HAND))
    assert str(error.value).startswith(f"{path}: {message}")


def test_placement_cuts_read_and_written_back(tmp_path):
    problem = load(HAND)
    _, placement = cuts.read(write(tmp_path), problem)
    assert placement == [cuts.PlacementCut(((0, 1, True),), 2, -1, -1), cuts.PlacementCut((), 0, 1, 2)]
    again = tmp_path / "again.json"
    cuts.write(again, problem, [], placement)
    assert cuts.read(again, problem) == ([], placement)
    assert json.loads(again.read_text())["placement_cuts"] == PLACEMENT


def write(tmp_path, changes=(), **top):
    records = json.loads(json.dumps(VALID))
    for (index, key), value in changes:
        if value is DROP:
            del records[index][key]
        else:
            records[index][key] = value
    text = {"format": cuts.FORMAT, "generated_by": "a test", "cell": "hand", "cuts": records,
            "placement_cuts": PLACEMENT, **top}
    path = tmp_path / "cuts.json"
    path.write_text(json.dumps(text))
    return path


@pytest.mark.parametrize("where, value, message", CHANGES, ids=[message for _, _, message in CHANGES])
def test_malformed_cut_refused(where, value, message, tmp_path):
    path = write(tmp_path, [(where, value)])
    with pytest.raises(PeerError) as error:
        cuts.load(path, load(HAND))
    assert str(error.value).startswith(f"{path}: {message}")


@pytest.mark.parametrize("top, message", [
    ({"format": "elbrix-cuts/1"}, "format: 'elbrix-cuts/1' is not 'elbrix-cuts/2'"),
    ({"extra": 1}, "extra: is no key of a cut file"),
    ({"cell": "touch"}, "cell: 'touch' is not the problem's 'hand'"),
    ({"cuts": {}}, "cuts: is not a list"),
    ({"generated_by": 1}, "generated_by: is not a string"),
])
def test_malformed_file_refused(top, message, tmp_path):
    path = write(tmp_path, **top)
    with pytest.raises(PeerError) as error:
        cuts.load(path, load(HAND))
    assert str(error.value) == f"{path}: {message}"


def test_missing_and_garbled_refused(tmp_path):
    problem = load(HAND)
    with pytest.raises(PeerError, match="absent.json: cannot be read"):
        cuts.load(tmp_path / "absent.json", problem)
    (tmp_path / "garbled.json").write_text('{"format": "elbrix-cuts/2", "cuts": [{"net": 4')
    with pytest.raises(PeerError, match="garbled.json: not JSON"):
        cuts.load(tmp_path / "garbled.json", problem)


def test_valid_cuts_read_and_written_back(tmp_path):
    problem = load(HAND)
    read = cuts.load(write(tmp_path), problem)
    assert read == [cuts.make(problem, cut["net"], cut["u"], cut["v"], cut["inside"]) for cut in VALID]
    again = tmp_path / "again.json"
    cuts.write(again, problem, read)
    assert cuts.load(again, problem) == read
    assert json.loads(again.read_text())["cuts"] == VALID
    cuts.write(again, problem, [])
    assert cuts.load(again, problem) == []


# COMPONENTS AND CUTS OF A SOLUTION

def chain(fixed: dict[int, int], touch) -> Problem:
    nodes = tuple(Node(f"n{v}", "li1", 1, fixed.get(v, 0)) for v in range(6))
    return Problem(Path("chain.json"), "", "chain", 1, ("A", "B"), (), nodes, (), (), tuple(touch), (), (),
                   {"n": frozenset(), "p": frozenset()}, (Access(1, 0, 0, ((),), ((),)),), (1,))


def test_components_over_arcs():
    problem = load(HAND)
    nets = [0] * 12
    for v in (5, 6):
        nets[v] = 4
    for v in (4, 7):
        nets[v] = 3
    assert cuts.components(problem, nets, [False, False, False]) == {3: [[4, 7]], 4: [[5], [6]]}
    assert cuts.components(problem, nets, [True, False, False]) == {3: [[4, 7]], 4: [[5, 6]]}
    assert cuts.build(problem, nets, [True, False, False]) == []


def test_arc_between_nets_refused():
    problem = load(HAND)
    nets = [0] * 12
    nets[4], nets[7] = 1, 3
    with pytest.raises(PeerError, match="touching pair 0 joins nodes 4 and 7 of nets 1 and 3"):
        cuts.components(problem, nets, [False] * 3)
    nets[4] = 3
    nets[5], nets[6] = 2, 4
    with pytest.raises(PeerError, match="edge 0 joins nodes 5 and 6 of nets 2 and 4"):
        cuts.components(problem, nets, [True, False, False])
    with pytest.raises(PeerError, match="a solution of 11 nodes and 3 edges does not fit"):
        cuts.components(problem, nets[:11], [False] * 3)


@pytest.mark.parametrize("fixed, terminals, u_left, u_right", [
    ({1: 1}, {0}, 1, 4),  # fixed above a terminal, free node below
    ({0: 1}, {1}, 0, 4),  # fixed below a terminal
    ({}, {5}, 0, 5),      # terminal above a free node
    ({}, {4}, 0, 4),      # terminal below a free node
    ({5: 1}, {4}, 0, 5),  # fixed above a terminal in one piece
])
def test_u_and_v_prefer_fixed_then_terminal(fixed, terminals, u_left, u_right):
    problem = chain(fixed, [(0, 1), (4, 5)])
    nets = [1, 1, 0, 0, 1, 1]
    left, right = cuts.build(problem, nets, [], frozenset(terminals))
    assert (left.inside, left.u, left.v) == ((0, 1), u_left, u_right)
    assert (right.inside, right.u, right.v) == ((4, 5), u_right, u_left)
    assert left.outside == right.outside == ()


def test_one_cut_per_component_and_none_for_a_whole_net():
    problem = chain({}, [(0, 1), (2, 3)])
    found = cuts.build(problem, [1, 0, 2, 2, 1, 1], [])
    assert [(cut.net, cut.inside, cut.u, cut.v, cut.outside) for cut in found] == \
        [(1, (0,), 0, 4, (1,)), (1, (4,), 4, 0, ()), (1, (5,), 5, 0, ())]
