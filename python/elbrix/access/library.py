"""The site and tracks of a library that the scorer scores, and the access-point definition."""

from __future__ import annotations

import json
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .lef import AccessError

ROOT = Path(__file__).resolve().parents[3]
RULES = ROOT / "tech/elsite.toml"
DEFINITION = ROOT / "build/access/definition.json"   # elgen --rules tech/elsite.toml --access-json FILE
FORMAT = "elbrix access definition 1"


@dataclass(frozen=True)
class Via:
    name: str
    pad_x: float       # met1 pad half width, um
    pad_y: float       # met1 pad half height
    landing_x: float   # li1 landing half width
    landing_y: float   # li1 landing half height


@dataclass(frozen=True)
class Definition:
    """What makes a point an access point (the rule table's [access], as elgen checked and wrote it)."""
    vias: tuple[Via, ...]
    li1_space: float          # li.3, the landing against any li1, the pin's own included
    met1_space: float         # m1.2, the pad and the stub against other met1
    met1_width: float         # m1.1, the stub's width
    stub_reach: float         # from the point's centre to the stub's far end
    stub_directions: tuple[str, ...]


@dataclass(frozen=True)
class Library:
    site: str
    site_width: float
    height: float
    track_x0: float          # vertical tracks (the pin layer li1): x = x0 + i * pitch
    track_x_pitch: float
    track_y0: float          # met1 tracks: y = y0 + j * pitch
    track_y_pitch: float

    def xs(self, width: float) -> list[float]:
        return _steps(self.track_x0, self.track_x_pitch, width)

    def ys(self, height: float) -> list[float]:
        return _steps(self.track_y0, self.track_y_pitch, height)


def _steps(first: float, pitch: float, end: float) -> list[float]:
    out, k = [], 0
    while first + k * pitch < end - 1e-9:
        out.append(round(first + k * pitch, 4))
        k += 1
    return out


def _table(path: Path) -> dict:
    if not path.is_file():
        raise AccessError(f"{path}: no such rule table")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AccessError(f"{path}: {error}") from None


def _positive(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise AccessError(f"{what} must be a number")
    if value <= 0:
        raise AccessError(f"{what} must be above 0")
    return float(value)


def _number(section: dict, key: str, where: str) -> float:
    return _positive(section.get(key), f"{where}: '{key}'")


def _halves(entry: dict, key: str, where: str) -> tuple[float, float]:
    pair = entry.get(key)
    if not (isinstance(pair, list) and len(pair) == 2):
        raise AccessError(f"{where}: '{key}' must be [width, height]")
    return _positive(pair[0], f"{where}: '{key}' width") / 2, _positive(pair[1], f"{where}: '{key}' height") / 2


def _keys(found: dict, expected: tuple[str, ...], where: str) -> None:
    if tuple(found) != expected:
        raise AccessError(f"{where}: fields {list(found)}, not {list(expected)}")


def definition(path: Path = DEFINITION) -> Definition:
    """The rule table's [access] as elgen checked and wrote it (elgen --access-json); never read from the table."""
    if not path.is_file():
        raise AccessError(f"{path}: no such access definition (elgen --rules tech/elsite.toml --access-json {path})")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise AccessError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not str(data.get("generated", "")).startswith("by elgen"):
        raise AccessError(f"{path}: not an access definition written by elgen")
    if data.get("format") != FORMAT:
        raise AccessError(f"{path}: format {data.get('format')!r}, not {FORMAT!r}")
    _keys(data, ("generated", "format", "vias", "li1_space", "met1_space", "met1_width", "stub_reach", "stub_directions"), str(path))

    vias = data["vias"]
    if not isinstance(vias, list) or not vias:
        raise AccessError(f"{path}: 'vias' must be a list of via definitions")
    parsed = []
    for entry in vias:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            raise AccessError(f"{path}: each via needs a name")
        where = f"{path}: via {entry['name']}"
        _keys(entry, ("name", "met1_pad", "li1_landing"), where)
        parsed.append(Via(entry["name"], *_halves(entry, "met1_pad", where), *_halves(entry, "li1_landing", where)))
    if len({via.name for via in parsed}) != len(parsed):
        raise AccessError(f"{path}: a via is listed twice")

    directions = data["stub_directions"]
    if (not isinstance(directions, list) or not directions or any(d not in ("E", "W", "N", "S") for d in directions)
            or len(set(directions)) != len(directions)):
        raise AccessError(f"{path}: 'stub_directions' must list some of E, W, N, S, each once")
    where = str(path)
    return Definition(tuple(parsed), _number(data, "li1_space", where), _number(data, "met1_space", where),
                      _number(data, "met1_width", where), _number(data, "stub_reach", where), tuple(directions))


def elsite(path: Path = RULES) -> Library:
    table = _table(path)
    template = table.get("template")
    if not isinstance(template, dict):
        raise AccessError(f"{path}: no [template] section")
    where = f"{path} [template]"
    name = template.get("site_name")
    if not isinstance(name, str):
        raise AccessError(f"{where}: 'site_name' must be a string")
    return Library(name, _number(template, "site_width", where), _number(template, "height", where),
                   _number(template, "vert_track_x0", where), _number(template, "vert_track_pitch", where),
                   _number(template, "met1_track_y0", where), _number(template, "met1_track_pitch", where))


_TRACK_LINE = re.compile(r"make_tracks\s+(\S+)((?:\s+-[xy]_(?:offset|pitch)\s+\S+)+)\s*")
_TRACK_OPTION = re.compile(r"-([xy]_(?:offset|pitch))\s+(\S+)")


def platform_tracks(path: Path) -> dict[str, dict[str, float]]:
    """The make_tracks lines of an ORFS platform: layer -> x_offset, x_pitch, y_offset, y_pitch."""
    if not path.is_file():
        raise AccessError(f"{path}: no such track definition")
    tracks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        found = _TRACK_LINE.fullmatch(text)
        if not found:
            raise AccessError(f"{path}:{number}: not a make_tracks line: {line.strip()}")
        options = {}
        for key, value in _TRACK_OPTION.findall(found.group(2)):
            try:
                options[key] = float(value)
            except ValueError:
                raise AccessError(f"{path}:{number}: -{key} {value} is not a number") from None
        if set(options) != {"x_offset", "x_pitch", "y_offset", "y_pitch"} or min(options["x_pitch"], options["y_pitch"]) <= 0:
            raise AccessError(f"{path}:{number}: make_tracks needs four options and pitches above 0")
        tracks[found.group(1)] = options
    return tracks


def platform_library(site: str, site_width: float, height: float, tracks_path: Path) -> Library:
    tracks = platform_tracks(tracks_path)
    for layer in ("li1", "met1"):
        if layer not in tracks:
            raise AccessError(f"{tracks_path}: no {layer} tracks")
    return Library(site, site_width, height, tracks["li1"]["x_offset"], tracks["li1"]["x_pitch"],
                   tracks["met1"]["y_offset"], tracks["met1"]["y_pitch"])


def sky130hd_tracks() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/make_tracks.tcl"
