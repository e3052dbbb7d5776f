from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .problem import PeerError, Problem, read_bytes

FORMAT = "elbrix-fixed-assignment/1"
KEYS = ("format", "cell", "width", "devices", "routing")


@dataclass(frozen=True)
class Routing:
    nets: tuple[int, ...]  # per node, 0 when unused
    edges: frozenset[int]  # edges that are on
    flags: frozenset[int]  # flags that are set


@dataclass(frozen=True)
class Fixed:
    path: Path
    width: int
    places: tuple[tuple[int, ...], ...]  # per device, the places at its gate column
    flips: tuple[bool, ...]
    routing: Routing | None  # None when the placement alone is fixed


class _Reader:
    def __init__(self, path: Path):
        self.path = path

    def fail(self, key: str, text: str):
        raise PeerError(f"{self.path}: {key}: {text}")

    def table(self, value, key: str) -> dict:
        if not isinstance(value, dict):
            self.fail(key, "is not a table")
        return value

    def only(self, record: dict, keys, where: str):
        for key in record:
            if key not in keys:
                self.fail(f"{where}.{key}" if where else key, "is not a key here")

    def need(self, record: dict, key: str, where: str):
        if key not in record:
            self.fail(f"{where}.{key}" if where else key, "missing")
        return record[key]

    def names(self, value, key: str, known: dict[str, int], kind: str, seen: dict[str, str]) -> list[int]:
        if not isinstance(value, list):
            self.fail(key, "is not a list")
        found = []
        for i, name in enumerate(value):
            if not isinstance(name, str):
                self.fail(f"{key}[{i}]", f"{name!r} is not a name")
            if name not in known:
                self.fail(f"{key}[{i}]", f"{name!r} is no {kind} of the problem")
            if name in seen:
                self.fail(f"{key}[{i}]", f"{name!r} is given twice (also in {seen[name]})")
            seen[name] = key
            found.append(known[name])
        return found


def load(path: str | Path, problem: Problem) -> Fixed:
    path = Path(path)
    r = _Reader(path)
    raw = read_bytes(path)
    try:
        top = tomllib.loads(raw.decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PeerError(f"{path}: not TOML ({error})") from None

    # HEADER
    r.only(top, KEYS, "")
    form = r.need(top, "format", "")
    if form != FORMAT:
        r.fail("format", f"{form!r} is not {FORMAT!r}")
    cell = r.need(top, "cell", "")
    if cell != problem.cell:
        r.fail("cell", f"{cell!r} is not the problem's {problem.cell!r}")
    width = r.need(top, "width", "")
    if isinstance(width, bool) or not isinstance(width, int):
        r.fail("width", f"{width!r} is not an integer")
    if not 1 <= width <= problem.max_sites:
        r.fail("width", f"{width} is out of range 1..{problem.max_sites}")

    # PLACEMENT
    devices = r.table(r.need(top, "devices", ""), "devices")
    known = {device.name for device in problem.devices}
    for name in devices:
        if name not in known:
            r.fail(f"devices.{name}", "is no device of the problem")
    places, flips = [], []
    for device in problem.devices:
        key = f"devices.{device.name}"
        if device.name not in devices:
            r.fail(key, "missing")
        record = r.table(devices[device.name], key)
        r.only(record, ("gate_column", "flip"), key)
        column = r.need(record, "gate_column", key)
        columns = [place.gate_column for place in device.places]
        if isinstance(column, bool) or not isinstance(column, int) or column not in columns:
            r.fail(f"{key}.gate_column", f"{column!r} is none of {', '.join(map(str, sorted(set(columns))))}")
        flip = r.need(record, "flip", key)
        if not isinstance(flip, bool):
            r.fail(f"{key}.flip", f"{flip!r} is not a Boolean")
        places.append(tuple(k for k, place in enumerate(device.places) if place.gate_column == column))
        flips.append(flip)

    # ROUTING
    routing = None
    if "routing" in top:
        record = r.table(top["routing"], "routing")
        r.only(record, ("nets", "edges", "flags"), "routing")
        if "nets" not in record:
            for key in ("edges", "flags"):
                if key in record:
                    r.fail(f"routing.{key}", "is given without [routing.nets]")
            r.fail("routing", "lacks [routing.nets]")
        routing = _routing(r, record, problem)

    return Fixed(path, width, tuple(places), tuple(flips), routing)


def _routing(r: _Reader, record: dict, problem: Problem) -> Routing:
    net_ids = {name: n for n, name in enumerate(problem.nets, 1)}
    node_ids = {node.name: v for v, node in enumerate(problem.nodes)}
    # A node of fixed net keeps it, listed or not; every other node not listed is unused.
    nets = [node.net for node in problem.nodes]
    seen: dict[str, str] = {}
    for name, members in r.table(record["nets"], "routing.nets").items():
        key = f"routing.nets.{name}"
        if name not in net_ids:
            r.fail(key, "is no net of the problem")
        for i, v in enumerate(r.names(members, key, node_ids, "node", seen)):
            fixed = problem.nodes[v].net
            if fixed and fixed != net_ids[name]:
                r.fail(f"{key}[{i}]", f"{problem.nodes[v].name!r} is fixed to {problem.nets[fixed - 1]}")
            nets[v] = net_ids[name]
    edges = r.names(record.get("edges", []), "routing.edges", {e.name: i for i, e in enumerate(problem.edges)},
                    "edge", {})
    flags = r.names(record.get("flags", []), "routing.flags", {f.name: i for i, f in enumerate(problem.flags)},
                    "flag", {})
    return Routing(tuple(nets), frozenset(edges), frozenset(flags))
