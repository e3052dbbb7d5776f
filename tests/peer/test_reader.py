import json
from pathlib import Path

import pytest

from elbrix.peer.problem import PeerError, load

HAND = Path(__file__).resolve().parents[2] / "tests" / "cases" / "peer" / "problem" / "hand.json"
DROP = object()

CHANGES = [
    (("format",), "elbrix-grid-problem/1", "format: 'elbrix-grid-problem/1' is not"),
    (("touch",), DROP, "touch: missing"),
    (("devices", 0, "places", 1, "left_node"), DROP, "devices[0].places[1].left_node: missing"),
    (("edges", 0, "b"), 12, "edges[0].b: 12 is out of range 0..11"),
    (("nodes", 6, "net"), 5, "nodes[6].net: 5 is out of range 0..4"),
    (("touch", 0, 1), -1, "touch[0][1]: -1 is out of range 0..11"),
    (("access", 2, "pads"), [[], [3]], "access[2].pads[1][0]: 3 is out of range 0..2"),
    (("access", 2, "stubs"), [[0], [-1]], "access[2].stubs[1][0]: -1 is out of range 0..2"),
    (("access", 2, "pads"), [2], "access[2].pads[0]: is not a list"),
    (("access", 2, "stubs"), [], "access[2].stubs: is empty"),
    (("access", 2, "stubs"), DROP, "access[2].stubs: missing"),
    (("clauses", 0, 0), ["wire", 0, 1], "clauses[0][0]: kind 'wire' is not one of used, on, flag"),
    (("clauses", 0, 0), ["on", 2, 2], "clauses[0][0][2]: 2 is out of range 0..1"),
    (("clauses", 0, 0), ["flag", 2, 1], "clauses[0][0][1]: 2 is out of range 0..1"),
    (("devices", 0, "places", 0, "requires", 0, 0), ["flag", 0], "requires[0][0]: ['flag', 0] is not a literal"),
    (("devices", 0, "row"), "x", "devices[0].row: 'x' is not n or p"),
    (("pins",), [2], "pins: input net 1 is missing"),
    (("pins", 0), 7, "pins[0]: 7 is out of range 1..4"),
]


@pytest.mark.parametrize("path, value, message", CHANGES, ids=[message.split(":")[0] for _, _, message in CHANGES])
def test_refused(path, value, message, tmp_path):
    top = json.loads(HAND.read_text())
    record = top
    for key in path[:-1]:
        record = record[key]
    if value is DROP:
        del record[path[-1]]
    else:
        record[path[-1]] = value
    changed = tmp_path / "hand.json"
    changed.write_text(json.dumps(top))
    with pytest.raises(PeerError) as error:
        load(changed)
    assert str(error.value).startswith(f"{changed}: ")
    assert message in str(error.value)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(PeerError, match="cannot be read"):
        load(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text('{"format": ')
    with pytest.raises(PeerError, match="not JSON"):
        load(tmp_path / "garbled.json")


def test_accepted():
    problem = load(HAND)
    assert (problem.cell, len(problem.nodes), len(problem.devices[0].places)) == ("hand", 12, 2)
    assert (problem.access[2].pads, problem.access[2].stubs) == (((2,),), ((),))
