"""What the project's files say: corners, the cells of a set, each cell's TOML, netlist ports, LEF area.

Every reader names the file it could not use; nothing here guesses a default for a missing fact.
"""

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import CharError
from . import logic

ROOT = Path(__file__).resolve().parents[3]

# Ports that are no signal: the supply and the wells, and the rail each is held at.
SUPPLY_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # section of the kit's combined model library (tt, ss, ...)
    vdd: float  # V
    temp: float  # degrees C


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str  # "logic" or "tap"
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]  # output -> Liberty expression, as the TOML writes it
    path: Path
    slews_ns: tuple[float, ...] | None = None  # optional [char] grid of the cell's own
    loads_pf: tuple[float, ...] | None = None
    parsed: dict[str, logic.Expr] = field(default_factory=dict, compare=False)


def read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CharError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as err:
        raise CharError(f"{path}: not valid TOML: {err}") from None


def load_corners(root: Path, set_name: str) -> list[Corner]:
    """Corners of a set as signoff/elbrix.toml states them, through its include chain."""
    config_path = root / "signoff" / "elbrix.toml"
    config = read_toml(config_path)
    variables = {k: str(v) for k, v in config.get("vars", {}).items()}
    variables["set"] = set_name
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged: dict[str, dict] = {}
    sources: dict[str, list[str]] = {}
    for pattern in includes:
        path = root / re.sub(r"\$(\w+)", lambda m: variables.get(m.group(1), m.group(0)), pattern)
        for entry in read_toml(path).get("corner", []):
            name = entry.get("name")
            if not name:
                raise CharError(f"{path}: a [[corner]] has no name")
            merged.setdefault(name, {}).update(entry)
            sources.setdefault(name, []).append(str(path))
    if not merged:
        raise CharError(f"{config_path}: set {set_name!r} names no [[corner]]")
    corners = []
    for name, entry in merged.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharError(f"corner {name} ({', '.join(sources[name])}): no {', '.join(missing)}")
        corners.append(Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"])))
    return corners


def pick_corners(corners: list[Corner], names: list[str] | None) -> list[Corner]:
    if not names:
        return corners
    by_name = {c.name: c for c in corners}
    unknown = [n for n in names if n not in by_name]
    if unknown:
        raise CharError(f"unknown corner {', '.join(unknown)}; the set has {', '.join(by_name)}")
    return [by_name[n] for n in names]


def load_set_cells(root: Path, set_name: str) -> list[str]:
    """The [library] cells of both sets, and the cells a set adds with a [[cell]] that has a layout."""
    path = root / "signoff" / "library.toml"
    cells = read_toml(path).get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) for c in cells):
        raise CharError(f"{path}: [library] cells is not a list of cell names")
    extra = root / "signoff" / f"cells-{set_name}.toml"
    for entry in read_toml(extra).get("cell", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise CharError(f"{extra}: a [[cell]] has no name")
        if entry.get("layout", None) != "" and entry["name"] not in cells:
            cells.append(entry["name"])
    return cells


def _string_list(path: Path, data: dict, key: str) -> tuple[str, ...]:
    value = data.get(key)
    if not isinstance(value, list) or not all(isinstance(v, str) for v in value):
        raise CharError(f"{path}: '{key}' is not a list of pin names")
    return tuple(value)


def _float_list(path: Path, data: dict, key: str) -> tuple[float, ...] | None:
    if key not in data:
        return None
    value = data[key]
    if (not isinstance(value, list) or len(value) < 2
            or not all(isinstance(v, (int, float)) and v > 0 for v in value)
            or sorted(value) != value):
        raise CharError(f"{path}: [char] {key} is not a rising list of positive numbers")
    return tuple(float(v) for v in value)


def load_cell(path: Path) -> Cell:
    """Read and check one cells/CELL/CELL.toml."""
    data = read_toml(path)
    for key in ("name", "kind"):
        if not isinstance(data.get(key), str):
            raise CharError(f"{path}: no '{key}'")
    name, kind = data["name"], data["kind"]
    if kind not in ("logic", "tap"):
        raise CharError(f"{path}: kind {kind!r} is neither 'logic' nor 'tap'")
    inputs = _string_list(path, data, "inputs")
    outputs = _string_list(path, data, "outputs")
    functions = data.get("function", {})
    if not isinstance(functions, dict):
        raise CharError(f"{path}: [function] is not a table")
    if kind == "tap" and (inputs or outputs or functions):
        raise CharError(f"{path}: a tap cell has no signal pins and no function")
    if kind == "logic" and not outputs:
        raise CharError(f"{path}: a logic cell has no outputs")
    pins = inputs + outputs
    clash = sorted({p for p in pins if pins.count(p) > 1} | (set(pins) & set(SUPPLY_PORTS)))
    if clash:
        raise CharError(f"{path}: pin names used twice or as supplies: {', '.join(clash)}")
    parsed = {}
    for output in outputs:
        text = functions.get(output)
        if not isinstance(text, str):
            raise CharError(f"{path}: output {output} has no [function] entry")
        try:
            parsed[output] = logic.parse(text)
        except logic.ExpressionError as err:
            raise CharError(f"{path}: function of {output}: {err}") from None
        stray = logic.variables(parsed[output]) - set(inputs)
        if stray:
            raise CharError(f"{path}: function of {output} uses {', '.join(sorted(stray))}, not inputs")
    extra = set(functions) - set(outputs)
    if extra:
        raise CharError(f"{path}: [function] names {', '.join(sorted(extra))}, not outputs")
    char = data.get("char", {})
    return Cell(name, kind, inputs, outputs, dict(functions), path,
                _float_list(path, char, "slews_ns"), _float_list(path, char, "loads_pf"), parsed)


def cell_toml(root: Path, name: str) -> Path:
    return root / "cells" / name / f"{name}.toml"


def netlist_path(root: Path, name: str) -> Path:
    return root / "build" / "extracted" / f"{name}.spice"


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port order of `.subckt CELL ...` in a SPICE netlist (continuation lines joined)."""
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise CharError(f"{netlist}: no such netlist (run: signoff extract signoff/elbrix.toml "
                        f"-D set=central)") from None
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise CharError(f"{netlist}: no .subckt {cell}")


def check_ports(cell: Cell, ports: list[str], netlist: Path) -> None:
    known = set(cell.inputs) | set(cell.outputs) | set(SUPPLY_PORTS)
    strange = [p for p in ports if p not in known]
    if strange:
        raise CharError(f"{netlist}: ports {', '.join(strange)} are neither pins of {cell.path} "
                        f"nor supplies ({', '.join(SUPPLY_PORTS)})")
    missing = [p for p in cell.inputs + cell.outputs if p not in ports]
    if missing:
        raise CharError(f"{netlist}: pins {', '.join(missing)} of {cell.path} are no ports")


def lef_area(root: Path, cell: str) -> float:
    """Cell area in um^2 from SIZE W BY H of views/lef/CELL.lef."""
    path = root / "views" / "lef" / f"{cell}.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharError(f"{path}: no such LEF") from None
    macro = re.search(rf"MACRO\s+{re.escape(cell)}\b(.*?)END\s+{re.escape(cell)}\b", text, re.S)
    size = macro and re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1))
    if not size:
        raise CharError(f"{path}: no SIZE in MACRO {cell}")
    return float(size.group(1)) * float(size.group(2))


def models_path() -> Path:
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise CharError(f"{path}: no kit model library (PDK_ROOT={pdk_root})")
    return path
