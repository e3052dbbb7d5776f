from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from .problem import PeerError, Problem, _Reader, read_bytes, read_header

FORMAT = "elbrix-cuts/2"


@dataclass(frozen=True)
class Cut:
    net: int
    u: int
    v: int
    inside: tuple[int, ...]
    edges: tuple[int, ...]  # edges leaving inside
    outside: tuple[int, ...]  # outer nodes of touching pairs leaving inside


@dataclass(frozen=True)
class PlacementCut:
    # Some device named is elsewhere or flipped the other way, or the width is above `width` (when
    # it is not 0), or the access is not above (least, sum) (when they are not -1).
    devices: tuple[tuple[int, int, bool], ...]  # (device, index of its place, flip), ascending devices
    width: int = 0
    least: int = -1
    sum: int = -1


def leaving(problem: Problem, inside: frozenset[int]) -> tuple[tuple[int, ...], tuple[int, ...]]:
    edges = tuple(e for e, edge in enumerate(problem.edges) if (edge.a in inside) != (edge.b in inside))
    outside = {b if a in inside else a for a, b in problem.touch if (a in inside) != (b in inside)}
    return edges, tuple(sorted(outside))


def make(problem: Problem, net: int, u: int, v: int, inside) -> Cut:
    inside = frozenset(inside)
    if u not in inside or v in inside:
        raise PeerError(f"{problem.path}: a cut of net {net} needs {u} inside and {v} outside")
    return Cut(net, u, v, tuple(sorted(inside)), *leaving(problem, inside))


# COMPONENTS OF A SOLUTION

# Each used net's components over arcs, each ascending, in order of their first node.
def components(problem: Problem, nets: list[int], on: list[bool]) -> dict[int, list[list[int]]]:
    if len(nets) != len(problem.nodes) or len(on) != len(problem.edges):
        raise PeerError(f"{problem.path}: a solution of {len(nets)} nodes and {len(on)} edges does not fit "
                        f"the problem's {len(problem.nodes)} and {len(problem.edges)}")
    parent = list(range(len(nets)))

    def root(v: int) -> int:
        while parent[v] != v:
            parent[v] = parent[parent[v]]
            v = parent[v]
        return v

    arcs = [(edge.a, edge.b, f"edge {e}") for e, edge in enumerate(problem.edges) if on[e]]
    arcs += [(a, b, f"touching pair {k}") for k, (a, b) in enumerate(problem.touch) if nets[a] and nets[b]]
    for a, b, what in arcs:
        if nets[a] != nets[b] or not nets[a]:
            raise PeerError(f"{problem.path}: {what} joins nodes {a} and {b} of nets {nets[a]} and {nets[b]}")
        parent[root(a)] = root(b)

    groups: dict[int, list[int]] = {}
    for v, net in enumerate(nets):
        if net:
            groups.setdefault(root(v), []).append(v)
    found: dict[int, list[list[int]]] = {}
    for members in sorted(groups.values()):
        found.setdefault(nets[members[0]], []).append(members)
    return found


# One cut for each component of every net in pieces. u and v are taken first from the net's fixed
# nodes and then from the terminals (the nodes of the chosen places), because a cut whose u and v
# always carry the net binds every solution, and not only those that put the net on a free node.
def build(problem: Problem, nets: list[int], on: list[bool], terminals=frozenset()) -> list[Cut]:
    cuts = []
    for net, parts in sorted(components(problem, nets, on).items()):
        if len(parts) < 2:
            continue

        def rank(v: int) -> tuple[int, int]:
            return (0 if problem.nodes[v].net == net else 1 if v in terminals else 2), v

        for k, part in enumerate(parts):
            others = [v for j, other in enumerate(parts) if j != k for v in other]
            cuts.append(make(problem, net, min(part, key=rank), min(others, key=rank), part))
    return cuts


# CUT FILES

def _ascending(r: _Reader, value, where: str, high: int) -> tuple[int, ...]:
    items = tuple(r.integer(item, f"{where}[{i}]", 0, high) for i, item in enumerate(r.array(value, where)))
    for i in range(1, len(items)):
        if items[i] <= items[i - 1]:
            r.fail(f"{where}[{i}]", f"{items[i]} does not rise from {items[i - 1]}")
    return items


def _differ(r: _Reader, where: str, kind: str, listed: tuple[int, ...], expected: tuple[int, ...]):
    missing = sorted(set(expected) - set(listed))
    if missing:
        r.fail(where, f"{kind} {missing[0]} leaves inside but is not listed")
    extra = sorted(set(listed) - set(expected))
    if extra:
        r.fail(where, f"{kind} {extra[0]} does not leave inside")


def load(path: str | Path, problem: Problem) -> list[Cut]:
    return read(path, problem)[0]


def read(path: str | Path, problem: Problem) -> tuple[list[Cut], list[PlacementCut]]:
    path = Path(path)
    r = _Reader(path)
    top, cell = read_header(r, path, read_bytes(path), FORMAT)
    if cell != problem.cell:
        r.fail("cell", f"{cell!r} is not the problem's {problem.cell!r}")
    extra = sorted(set(top) - {"format", "generated_by", "cell", "cuts", "placement_cuts"})
    if extra:
        r.fail(extra[0], "is no key of a cut file")

    last_node = len(problem.nodes) - 1
    cuts = []
    for i, item in enumerate(r.array(r.field(top, "cuts", ""), "cuts")):
        at = f"cuts[{i}]"
        net = r.integer(r.field(item, "net", at), f"{at}.net", 1, len(problem.nets))
        u = r.integer(r.field(item, "u", at), f"{at}.u", 0, last_node)
        v = r.integer(r.field(item, "v", at), f"{at}.v", 0, last_node)
        inside = _ascending(r, r.field(item, "inside", at), f"{at}.inside", last_node)
        edges = _ascending(r, r.field(item, "edges", at), f"{at}.edges", len(problem.edges) - 1)
        outside = _ascending(r, r.field(item, "outside", at), f"{at}.outside", last_node)
        if u not in inside:
            r.fail(f"{at}.u", f"{u} is not inside")
        if v in inside:
            r.fail(f"{at}.v", f"{v} is inside")
        expected_edges, expected_outside = leaving(problem, frozenset(inside))
        _differ(r, f"{at}.edges", "edge", edges, expected_edges)
        _differ(r, f"{at}.outside", "node", outside, expected_outside)
        cuts.append(Cut(net, u, v, inside, edges, outside))

    # PLACEMENT CUTS: devices by name, in the problem's order and each once, at one of their places;
    # the width 0 or 1 .. max_sites; least and sum both -1 or both from 0.
    names = {device.name: d for d, device in enumerate(problem.devices)}
    placement = []
    for i, item in enumerate(r.array(r.field(top, "placement_cuts", ""), "placement_cuts")):
        at = f"placement_cuts[{i}]"
        if not isinstance(item, dict) or set(item) != {"devices", "width", "least", "sum"}:
            r.fail(at, "is not {devices, width, least, sum}")
        width = r.integer(item["width"], f"{at}.width", 0, problem.max_sites)
        least = r.integer(item["least"], f"{at}.least", -1)
        total = r.integer(item["sum"], f"{at}.sum", -1)
        if (least < 0) != (total < 0):
            r.fail(at, "names least and sum together or neither")
        devices, last = [], -1
        for k, entry in enumerate(r.array(item["devices"], f"{at}.devices")):
            where = f"{at}.devices[{k}]"
            if not isinstance(entry, dict) or set(entry) != {"name", "gate_column", "flip"}:
                r.fail(where, "is not {name, gate_column, flip}")
            name = r.string(entry["name"], f"{where}.name")
            if name not in names:
                r.fail(f"{where}.name", f"{name!r} is no device of the problem")
            d = names[name]
            if d <= last:
                r.fail(f"{where}.name", f"{name!r} is out of the problem's order or named twice")
            last = d
            if not isinstance(entry["flip"], bool):
                r.fail(f"{where}.flip", f"{entry['flip']!r} is not a Boolean")
            column = r.integer(entry["gate_column"], f"{where}.gate_column", 0)
            places = [j for j, place in enumerate(problem.devices[d].places) if place.gate_column == column]
            if not places:
                r.fail(f"{where}.gate_column", f"{column} is none of {name}'s places")
            devices.append((d, places[0], entry["flip"]))
        placement.append(PlacementCut(tuple(devices), width, least, total))
    return cuts, placement


def write(path: str | Path, problem: Problem, cuts: list[Cut], placement=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    records = [json.dumps({"net": cut.net, "u": cut.u, "v": cut.v, "inside": list(cut.inside),
                           "edges": list(cut.edges), "outside": list(cut.outside)}) for cut in cuts]
    kept = [json.dumps({"devices": [{"name": problem.devices[d].name,
                                     "gate_column": problem.devices[d].places[k].gate_column, "flip": flip}
                                    for d, k, flip in cut.devices],
                        "width": cut.width, "least": cut.least, "sum": cut.sum}) for cut in placement]
    head = {"format": FORMAT, "generated_by": "elbrix.peer", "cell": problem.cell}
    lines = [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()]

    def block(key, items, last):
        body = ",\n".join(f"  {item}" for item in items)
        return f' "{key}": [\n{body}\n ]{"" if last else ","}' if items else f' "{key}": []{"" if last else ","}'
    path.write_text("{\n" + "\n".join(lines) + "\n" + block("cuts", records, False) + "\n"
                    + block("placement_cuts", kept, True) + "\n}\n")
