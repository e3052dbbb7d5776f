"""The access cross-check: the scorer's points against OpenROAD's pin access, pin by pin."""

from __future__ import annotations

import json
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import lef, scorer
from .lef import AccessError
from .library import Definition, Library

SCRIPT = Path(__file__).with_name("openroad_pa.py")
MIN_ACCESS_POINTS = 1000   # above any pin's possible count, so that pin access stops at none
RUN_LIMIT_S = 600          # a hung OpenROAD is a failure, never a pass


@dataclass
class Cell:
    name: str
    lef: Path          # the LEF that holds the macro
    tech_lef: Path     # the platform's technology LEF with the site


@dataclass
class PinResult:
    cell: str
    orient: str
    pin: str
    ours: list[tuple[float, float]]
    openroad: list[tuple[float, float]]

    @property
    def only_ours(self):
        return sorted(set(self.ours) - set(self.openroad))

    @property
    def only_openroad(self):
        return sorted(set(self.openroad) - set(self.ours))

    @property
    def agrees(self) -> bool:
        return not self.only_ours and not self.only_openroad


@dataclass
class Outcome:
    results: list[PinResult] = field(default_factory=list)
    bare: list[str] = field(default_factory=list)   # cells with no signal pin (taps)
    records: dict[tuple[str, str], dict] = field(default_factory=dict)  # (cell, orient) -> OpenROAD's record

    @property
    def differing(self) -> list[PinResult]:
        return [r for r in self.results if not r.agrees]


def run_openroad(cell: Cell, library: Library, tracks: Path, orient: str, out_dir: Path) -> dict:
    if shutil.which("openroad") is None:
        raise AccessError("openroad is not on PATH")
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell.name}.{orient}.json"
    log = out_dir / f"{cell.name}.{orient}.log"
    out.unlink(missing_ok=True)
    command = ["openroad", "-python", "-exit", "-threads", "1", str(SCRIPT), "--tech-lef", str(cell.tech_lef),
               "--lef", str(cell.lef), "--cell", cell.name, "--site", library.site, "--tracks", str(tracks),
               "--orient", orient, "--min-access-points", str(MIN_ACCESS_POINTS), "--out", str(out)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise AccessError(f"{cell.name} {orient}: openroad ran past {RUN_LIMIT_S} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    # OpenROAD names each LEF's library after its file and skips a LEF whose name is taken (ODB-0229),
    # which would otherwise surface as a missing MACRO.
    skipped = re.search(r"ODB-0229\].*library \((.*?)\) already exists", text)
    if skipped:
        raise AccessError(f"{cell.name} {orient}: OpenROAD skipped {cell.lef} (ODB-0229, {log}): its file name gives the "
                          f"library name {skipped.group(1)}, which {cell.tech_lef} took first; rename the cell LEF")
    errors = [line for line in text.splitlines() if line.startswith("[ERROR")]
    if done.returncode != 0 or errors or not out.is_file():
        tail = "\n".join(errors or text.strip().splitlines()[-5:])
        raise AccessError(f"{cell.name} {orient}: openroad failed (exit {done.returncode}, {log}):\n{tail}")
    return read_openroad(out)


def read_openroad(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
        pins = data["pins"]
        for name, pin in pins.items():
            pin["points"] = [(round(float(x), 4), round(float(y), 4)) for x, y in pin["points"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AccessError(f"{path}: not an OpenROAD pin-access record ({error})") from None
    if not pins:
        raise AccessError(f"{path}: OpenROAD reported no pin")
    return data


def compare(cell: Cell, macro: lef.Macro, library: Library, rule: Definition, orient: str, found: dict) -> list[PinResult]:
    size = found.get("site_size")
    if size != [library.site_width, library.height]:
        raise AccessError(f"{cell.name} {orient}: OpenROAD's SITE {library.site} is {size}, "
                          f"the scorer's {library.site_width:g} x {library.height:g} um")
    pins = sorted(found["pins"])
    ours_pins = scorer.signal_pins(macro)
    if pins != ours_pins:
        raise AccessError(f"{cell.name} {orient}: OpenROAD's signal pins {pins} are not the LEF's {ours_pins}")
    if sum(len(p["points"]) + p["off_grid"] for p in found["pins"].values()) == 0:
        raise AccessError(f"{cell.name} {orient}: OpenROAD reported no access point")
    ours = scorer.score(macro, library, rule, pins, orient)
    return [PinResult(cell.name, orient, pin, [(p.x, p.y) for p in ours[pin]], found["pins"][pin]["points"])
            for pin in pins]


def check_library_names(cells: list[Cell]) -> None:
    """A cell LEF named like the technology LEF is skipped by OpenROAD (ODB-0229): refused before any run."""
    for c in cells:
        if Path(c.lef).stem == Path(c.tech_lef).stem:
            raise AccessError(f"{c.name}: {c.lef} and the technology LEF {c.tech_lef} give OpenROAD the same library "
                              f"name {Path(c.lef).stem}, so it would skip the cell LEF (ODB-0229); rename the cell LEF")


def cross_check(cells: list[Cell], library: Library, rule: Definition, tracks: Path, out_dir: Path,
                jobs: int = 1) -> Outcome:
    check_library_names(cells)
    macros = {c.name: lef.read_macro(c.lef, c.name) for c in cells}
    outcome = Outcome(bare=[c.name for c in cells if not scorer.signal_pins(macros[c.name])])
    cells = [c for c in cells if c.name not in outcome.bare]
    if not cells:
        raise AccessError("no cell with a signal pin to cross-check")
    runs = [(c, o) for c in cells for o in scorer.ORIENTATIONS]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(lambda run: run_openroad(run[0], library, tracks, run[1], out_dir), runs))
    for (cell, orient), data in zip(runs, found):
        outcome.records[(cell.name, orient)] = data
        outcome.results += compare(cell, macros[cell.name], library, rule, orient, data)
    return outcome


def table(outcome: Outcome) -> list[str]:
    lines = ["cell            orient  pin    ours  openroad  differing points (x, y um)"]
    for r in outcome.results:
        diff = "; ".join([f"ours only {p}" for p in r.only_ours] + [f"openroad only {p}" for p in r.only_openroad])
        lines.append(f"{r.cell:15s} {r.orient:6s}  {r.pin:5s} {len(r.ours):5d} {len(r.openroad):9d}  {diff}")
    lines += [f"{name}: no signal pin, nothing to place" for name in outcome.bare]
    return lines
