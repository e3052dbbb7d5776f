from pathlib import Path

import pytest

from elbrix.peer import fixed
from elbrix.peer.problem import PeerError, load

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "peer"
HAND = CASES / "problem" / "hand.json"
ACCEPTED = (CASES / "fixed" / "accepted.toml").read_text()
ROUTED = (CASES / "fixed" / "routed.toml").read_text()

# Each change is one replacement in accepted.toml (or routed.toml where marked) and the refusal it gives.
CHANGES = [
    ('"elbrix-fixed-assignment/1"', '"elbrix-fixed-assignment/2"', "format: 'elbrix-fixed-assignment/2' is not"),
    ('format = "elbrix-fixed-assignment/1"\n', "", "format: missing"),
    ('cell = "hand"', 'cell = "touch"', "cell: 'touch' is not the problem's 'hand'"),
    ("width = 2", "width = 0", "width: 0 is out of range 1..3"),
    ("width = 2", "width = 4", "width: 4 is out of range 1..3"),
    ("width = 2", 'width = "2"', "width: '2' is not an integer"),
    ("width = 2", "width = true", "width: True is not an integer"),
    ("width = 2\n", "", "width: missing"),
    ("MN = { gate_column = 1, flip = true }", "", "devices.MN: missing"),
    ("MN = { gate_column = 1, flip = true }",
     "MN = { gate_column = 1, flip = true }\nMX = { gate_column = 0, flip = false }",
     "devices.MX: is no device of the problem"),
    ("gate_column = 1", "gate_column = 2", "devices.MN.gate_column: 2 is none of 0, 1"),
    ("gate_column = 1", "gate_column = -1", "devices.MN.gate_column: -1 is none of 0, 1"),
    ("gate_column = 1", "gate_column = 1.0", "devices.MN.gate_column: 1.0 is none of 0, 1"),
    ("gate_column = 1, ", "", "devices.MN.gate_column: missing"),
    ("flip = true", "flip = 1", "devices.MN.flip: 1 is not a Boolean"),
    ("flip = true", 'flip = "true"', "devices.MN.flip: 'true' is not a Boolean"),
    ("flip = true", "flip = true, column = 1", "devices.MN.column: is not a key here"),
    ("MN = { gate_column = 1, flip = true }", "MN = 1", "devices.MN: is not a table"),
    ("[devices]\nMN = { gate_column = 1, flip = true }\n", "", "devices: missing"),
    ('A = ["poly_c1"]', 'Z = ["poly_c1"]', "routing.nets.Z: is no net of the problem"),
    ('A = ["poly_c1"]', 'A = ["poly_c9"]', "routing.nets.A[0]: 'poly_c9' is no node of the problem"),
    ('A = ["poly_c1"]', 'A = "poly_c1"', "routing.nets.A: is not a list"),
    ('A = ["poly_c1"]', 'A = ["poly_c1", "poly_c1"]', "routing.nets.A[1]: 'poly_c1' is given twice"),
    ('A = ["poly_c1"]', 'A = ["poly_c1", "diff_c1_left"]',
     "routing.nets.Y[0]: 'diff_c1_left' is given twice (also in routing.nets.A)"),
    ('A = ["poly_c1"]', 'A = ["poly_c1", "li_y"]', "routing.nets.A[1]: 'li_y' is fixed to Y"),
    ('edges = ["c1_right_rail"]', 'edges = ["c1_rail"]', "routing.edges[0]: 'c1_rail' is no edge of the problem"),
    ('edges = ["c1_right_rail"]', 'edges = ["c1_right_rail", "c1_right_rail"]',
     "routing.edges[1]: 'c1_right_rail' is given twice"),
    ("flags = []", 'flags = ["b_ext"]', "routing.flags[0]: 'b_ext' is no flag of the problem"),
    ("flags = []", 'flags = ["b_extension", "b_extension"]', "routing.flags[1]: 'b_extension' is given twice"),
    ("flags = []", "flags = []\nvias = []", "routing.vias: is not a key here"),
    ("width = 2", "width = 2\nheight = 1", "height: is not a key here"),
    ("[routing.nets]\n", "[routing.wires]\n", "routing.wires: is not a key here"),
]

ROUTED_CHANGES = [
    ("", '\n[routing]\nedges = ["c1_right_rail"]\n', "routing.edges: is given without [routing.nets]"),
    ("", "\n[routing]\nflags = []\n", "routing.flags: is given without [routing.nets]"),
    ("", "\n[routing]\nvias = []\n", "routing.vias: is not a key here"),
]


def read(tmp_path, text):
    path = tmp_path / "fixed.toml"
    path.write_text(text)
    return path, fixed.load(path, load(HAND))


@pytest.mark.parametrize("old, new, message", CHANGES, ids=[message for _, _, message in CHANGES])
def test_refused(old, new, message, tmp_path):
    assert ACCEPTED.count(old) == 1
    with pytest.raises(PeerError) as error:
        read(tmp_path, ACCEPTED.replace(old, new))
    assert str(error.value).startswith(f"{tmp_path / 'fixed.toml'}: {message}")


@pytest.mark.parametrize("old, new, message", ROUTED_CHANGES, ids=[message for _, _, message in ROUTED_CHANGES])
def test_routing_without_nets_refused(old, new, message, tmp_path):
    with pytest.raises(PeerError) as error:
        read(tmp_path, ROUTED + new)
    assert str(error.value).startswith(f"{tmp_path / 'fixed.toml'}: {message}")


def test_garbled_missing_and_twice_refused(tmp_path):
    with pytest.raises(PeerError, match="fixed.toml: not TOML"):
        read(tmp_path, ROUTED.replace("width = 2", "width = "))
    with pytest.raises(PeerError, match="fixed.toml: not TOML"):
        read(tmp_path, ROUTED + "MN = { gate_column = 0, flip = false }\n")
    with pytest.raises(PeerError, match="absent.toml: cannot be read"):
        fixed.load(tmp_path / "absent.toml", load(HAND))


def test_accepted_at_the_limits(tmp_path):
    for width in (1, 3):
        assert read(tmp_path, ROUTED.replace("width = 2", f"width = {width}"))[1].width == width


def test_read():
    placement = fixed.load(CASES / "fixed" / "routed.toml", load(HAND))
    assert (placement.width, placement.places, placement.flips, placement.routing) == (2, ((1,),), (True,), None)
    layout = fixed.load(CASES / "fixed" / "accepted.toml", load(HAND))
    assert layout.routing.nets == (0, 0, 0, 1, 3, 4, 4, 3, 0, 0, 2, 0)
    assert (layout.routing.edges, layout.routing.flags) == ({0}, frozenset())
    empty = fixed.load(CASES / "fixed" / "refused.toml", load(HAND))
    assert empty.routing.edges == frozenset()
