from __future__ import annotations

import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

FORMAT = "elbrix-grid-problem/3"
KINDS = ("used", "on", "flag")
ROWS = ("n", "p")


class PeerError(Exception):
    pass


@dataclass(frozen=True)
class Literal:
    kind: str  # used, on or flag
    index: int
    sign: int  # 1 for the atom, 0 for its negation


@dataclass(frozen=True)
class Node:
    name: str
    layer: str
    min_sites: int
    net: int  # 0 when free
    x: float = 0.0  # um, informative; the density bound orders nodes by it


@dataclass(frozen=True)
class Edge:
    name: str
    a: int
    b: int
    min_sites: int


@dataclass(frozen=True)
class Flag:
    name: str
    min_sites: int


@dataclass(frozen=True)
class Place:
    gate_column: int
    min_sites: int
    gate_node: int
    left_node: int
    right_node: int
    requires: tuple[tuple[Literal, ...], ...]


@dataclass(frozen=True)
class Device:
    name: str
    row: str
    gate: int
    source: int
    drain: int
    places: tuple[Place, ...]


@dataclass(frozen=True)
class Access:
    net: int
    node: int
    met1: int
    pads: tuple[tuple[int, ...], ...]  # per via: edges that must all be off
    stubs: tuple[tuple[int, ...], ...]  # per stub direction: the same


@dataclass(frozen=True)
class Cluster:
    name: str
    n: tuple[int, ...]  # device indices in the order kept, left to right unless the cluster is flipped
    p: tuple[int, ...]


@dataclass(frozen=True)
class Problem:
    path: Path
    digest: str  # sha256 of the file
    cell: str
    max_sites: int
    nets: tuple[str, ...]
    inputs: tuple[int, ...]
    nodes: tuple[Node, ...]
    edges: tuple[Edge, ...]
    flags: tuple[Flag, ...]
    touch: tuple[tuple[int, int], ...]
    clauses: tuple[tuple[Literal, ...], ...]
    devices: tuple[Device, ...]
    forbidden: dict[str, frozenset[int]]  # row to forbidden gate distances
    access: tuple[Access, ...]
    pins: tuple[int, ...]  # signal ports' nets, each needing an access point
    clusters: tuple[Cluster, ...] = ()


class _Reader:
    def __init__(self, path: Path):
        self.path = path

    def fail(self, where: str, text: str):
        raise PeerError(f"{self.path}: {where}: {text}")

    def field(self, record, key: str, where: str):
        if not isinstance(record, dict):
            self.fail(where, "is not an object")
        if key not in record:
            self.fail(f"{where}.{key}" if where else key, "missing")
        return record[key]

    def array(self, value, where: str) -> list:
        if not isinstance(value, list):
            self.fail(where, "is not a list")
        return value

    def string(self, value, where: str) -> str:
        if not isinstance(value, str):
            self.fail(where, "is not a string")
        return value

    def integer(self, value, where: str, low: int | None = None, high: int | None = None) -> int:
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(where, f"{value!r} is not an integer")
        if (low is not None and value < low) or (high is not None and value > high):
            span = f"{low}..{high}" if high is not None else f"{low} or more"
            self.fail(where, f"{value} is out of range {span}")
        return value

    def number(self, value, where: str) -> float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(where, f"{value!r} is not a number")
        return float(value)

    def literal(self, value, where: str, sizes: dict[str, int]) -> Literal:
        if not isinstance(value, list) or len(value) != 3:
            self.fail(where, f"{value!r} is not a literal [kind, index, sign]")
        kind, index, sign = value
        if kind not in KINDS:
            self.fail(where, f"kind {kind!r} is not one of {', '.join(KINDS)}")
        index = self.integer(index, f"{where}[1]", 0, sizes[kind] - 1)
        sign = self.integer(sign, f"{where}[2]", 0, 1)
        return Literal(kind, index, sign)

    def clause(self, value, where: str, sizes: dict[str, int]) -> tuple[Literal, ...]:
        items = self.array(value, where)
        return tuple(self.literal(item, f"{where}[{i}]", sizes) for i, item in enumerate(items))

    def edge_lists(self, value, where: str, edges: int) -> tuple[tuple[int, ...], ...]:
        lists = self.array(value, where)
        if not lists:
            self.fail(where, "is empty")
        return tuple(tuple(self.integer(e, f"{where}[{i}][{k}]", 0, edges - 1)
                           for k, e in enumerate(self.array(edge_list, f"{where}[{i}]")))
                     for i, edge_list in enumerate(lists))


def read_bytes(path: Path) -> bytes:
    """A file's bytes, or a PeerError that names it."""
    try:
        return path.read_bytes()
    except OSError as error:
        raise PeerError(f"{path}: cannot be read ({error.strerror or error})") from None


def read_header(r: _Reader, path: Path, raw: bytes, form: str) -> tuple[dict, str]:
    """The bytes of a JSON file of the given format: its top object and its cell, after format and
    generated_by."""
    try:
        top = json.loads(raw)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PeerError(f"{path}: not JSON ({error})") from None
    if not isinstance(top, dict):
        r.fail("top level", "is not an object")
    found = r.field(top, "format", "")
    if found != form:
        r.fail("format", f"{found!r} is not {form!r}")
    r.string(r.field(top, "generated_by", ""), "generated_by")
    return top, r.string(r.field(top, "cell", ""), "cell")


def load(path: str | Path) -> Problem:
    path = Path(path)
    r = _Reader(path)
    raw = read_bytes(path)
    # HEADER
    top, cell = read_header(r, path, raw, FORMAT)
    max_sites = r.integer(r.field(top, "max_sites", ""), "max_sites", 1)
    nets = tuple(r.string(name, f"nets[{i}]") for i, name in enumerate(r.array(r.field(top, "nets", ""), "nets")))
    count = len(nets)
    inputs = tuple(r.integer(net, f"inputs[{i}]", 1, count)
                   for i, net in enumerate(r.array(r.field(top, "inputs", ""), "inputs")))
    if len(set(inputs)) != len(inputs):
        r.fail("inputs", "names a net twice")

    # NODES, EDGES, FLAGS
    nodes = []
    for i, item in enumerate(r.array(r.field(top, "nodes", ""), "nodes")):
        at = f"nodes[{i}]"
        x = r.number(r.field(item, "x", at), f"{at}.x")
        r.number(r.field(item, "y", at), f"{at}.y")
        nodes.append(Node(r.string(r.field(item, "name", at), f"{at}.name"),
                          r.string(r.field(item, "layer", at), f"{at}.layer"),
                          r.integer(r.field(item, "min_sites", at), f"{at}.min_sites", 1),
                          r.integer(r.field(item, "net", at), f"{at}.net", 0, count), x))
    last_node = len(nodes) - 1

    edges = []
    for i, item in enumerate(r.array(r.field(top, "edges", ""), "edges")):
        at = f"edges[{i}]"
        edges.append(Edge(r.string(r.field(item, "name", at), f"{at}.name"),
                          r.integer(r.field(item, "a", at), f"{at}.a", 0, last_node),
                          r.integer(r.field(item, "b", at), f"{at}.b", 0, last_node),
                          r.integer(r.field(item, "min_sites", at), f"{at}.min_sites", 1)))

    flags = []
    for i, item in enumerate(r.array(r.field(top, "flags", ""), "flags")):
        at = f"flags[{i}]"
        flags.append(Flag(r.string(r.field(item, "name", at), f"{at}.name"),
                          r.integer(r.field(item, "min_sites", at), f"{at}.min_sites", 1)))
    sizes = {"used": len(nodes), "on": len(edges), "flag": len(flags)}

    # TOUCHING PAIRS AND CLAUSES
    touch = []
    for i, pair in enumerate(r.array(r.field(top, "touch", ""), "touch")):
        if not isinstance(pair, list) or len(pair) != 2:
            r.fail(f"touch[{i}]", f"{pair!r} is not a pair [a, b]")
        touch.append(tuple(r.integer(node, f"touch[{i}][{k}]", 0, last_node) for k, node in enumerate(pair)))
    clauses = tuple(r.clause(item, f"clauses[{i}]", sizes)
                    for i, item in enumerate(r.array(r.field(top, "clauses", ""), "clauses")))

    # DEVICES AND ROWS
    devices = []
    for i, item in enumerate(r.array(r.field(top, "devices", ""), "devices")):
        at = f"devices[{i}]"
        row = r.field(item, "row", at)
        if row not in ROWS:
            r.fail(f"{at}.row", f"{row!r} is not n or p")
        places = []
        for k, place in enumerate(r.array(r.field(item, "places", at), f"{at}.places")):
            pat = f"{at}.places[{k}]"
            requires = r.array(r.field(place, "requires", pat), f"{pat}.requires")
            places.append(Place(
                r.integer(r.field(place, "gate_column", pat), f"{pat}.gate_column", 0),
                r.integer(r.field(place, "min_sites", pat), f"{pat}.min_sites", 1),
                *(r.integer(r.field(place, key, pat), f"{pat}.{key}", 0, last_node)
                  for key in ("gate_node", "left_node", "right_node")),
                tuple(r.clause(clause, f"{pat}.requires[{j}]", sizes) for j, clause in enumerate(requires))))
        if not places:
            r.fail(f"{at}.places", "is empty")
        devices.append(Device(r.string(r.field(item, "name", at), f"{at}.name"), row,
                              *(r.integer(r.field(item, key, at), f"{at}.{key}", 1, count)
                                for key in ("gate", "source", "drain")),
                              tuple(places)))

    rows = r.field(top, "rows", "")
    forbidden = {}
    for row in ROWS:
        distances = r.field(r.field(rows, row, "rows"), "forbidden_gate_distances", f"rows.{row}")
        forbidden[row] = frozenset(r.integer(d, f"rows.{row}.forbidden_gate_distances[{i}]", 0)
                                   for i, d in enumerate(r.array(distances, f"rows.{row}.forbidden_gate_distances")))

    # ACCESS POINTS
    access = []
    for i, item in enumerate(r.array(r.field(top, "access", ""), "access")):
        at = f"access[{i}]"
        r.number(r.field(item, "x", at), f"{at}.x")
        r.number(r.field(item, "y", at), f"{at}.y")
        lists = {key: r.edge_lists(r.field(item, key, at), f"{at}.{key}", len(edges)) for key in ("pads", "stubs")}
        access.append(Access(r.integer(r.field(item, "net", at), f"{at}.net", 1, count),
                             r.integer(r.field(item, "node", at), f"{at}.node", 0, last_node),
                             r.integer(r.field(item, "met1", at), f"{at}.met1", 0, last_node),
                             lists["pads"], lists["stubs"]))

    # PINS
    pins = tuple(r.integer(net, f"pins[{i}]", 1, count) for i, net in enumerate(r.array(r.field(top, "pins", ""), "pins")))
    for net in inputs:
        if net not in pins:
            r.fail("pins", f"input net {net} is missing")
    for i, point in enumerate(access):
        if point.net not in pins:
            r.fail(f"access[{i}].net", f"{point.net} is no net of pins")

    # CLUSTERS (constraint 9)
    clusters, names, owner = [], set(), {}
    for i, item in enumerate(r.array(r.field(top, "clusters", ""), "clusters")):
        at = f"clusters[{i}]"
        if not isinstance(item, dict) or set(item) != {"name", "n", "p"}:
            r.fail(at, "is not {name, n, p}")
        name = r.string(item["name"], f"{at}.name")
        if name in names:
            r.fail(f"{at}.name", f"{name!r} is named twice")
        names.add(name)
        rows = {}
        for row in ROWS:
            rows[row] = tuple(r.integer(d, f"{at}.{row}[{k}]", 0, len(devices) - 1)
                              for k, d in enumerate(r.array(item[row], f"{at}.{row}")))
            for d in rows[row]:
                if devices[d].row != row:
                    r.fail(f"{at}.{row}", f"device {d} is a device of the other row")
                if d in owner:
                    r.fail(f"{at}.{row}", f"device {d} is also in cluster {owner[d]!r}")
                owner[d] = name
        if not rows["n"] and not rows["p"]:
            r.fail(at, "names no device")
        clusters.append(Cluster(name, rows["n"], rows["p"]))

    return Problem(path, hashlib.sha256(raw).hexdigest(), cell, max_sites, nets, inputs, tuple(nodes),
                   tuple(edges), tuple(flags), tuple(touch), clauses, tuple(devices), forbidden, tuple(access),
                   pins, tuple(clusters))
