"""The access figure: the share of input pins with two or more access points, against signoff/pending."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import lef, scorer
from .lef import AccessError
from .library import ROOT, Definition, Library, elsite

ROW = "plan:figure:access-90pct"
LEAST_POINTS = 2
TARGET = 0.90


@dataclass(frozen=True)
class PinCount:
    cell: str
    pin: str
    points: int   # the least over R0 and MX


def input_pins(cell: str, cells_dir: Path) -> list[str]:
    path = cells_dir / cell / f"{cell}.toml"
    if not path.is_file():
        raise AccessError(f"{path}: no such cell description")
    try:
        inputs = tomllib.loads(path.read_text()).get("inputs")
    except tomllib.TOMLDecodeError as error:
        raise AccessError(f"{path}: {error}") from None
    if not isinstance(inputs, list) or not all(isinstance(p, str) for p in inputs):
        raise AccessError(f"{path}: 'inputs' must be a list of pin names")
    return inputs


def count(cells: list[str], views: Path, cells_dir: Path, library: Library, rule: Definition) -> list[PinCount]:
    counts = []
    for cell in cells:
        macro = lef.read_macro(views / f"{cell}.lef", cell)
        pins = input_pins(cell, cells_dir)
        for pin in pins:
            if pin not in scorer.signal_pins(macro):
                raise AccessError(f"{cell}: input {pin} has no li1 pin shape in its LEF")
        per_orient = [scorer.score(macro, library, rule, pins, o) for o in scorer.ORIENTATIONS]
        counts += [PinCount(cell, pin, min(len(found[pin]) for found in per_orient)) for pin in pins]
    return counts


def pending_keys(path: Path) -> set[str]:
    if not path.is_file():
        raise AccessError(f"{path}: no pending list")
    keys = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise AccessError(f"{path}:{number}: a row needs a key and a reason")
        keys.add(parts[0])
    return keys


def verdict(counts: list[PinCount], keys: set[str]) -> tuple[bool, list[str]]:
    """Whether the check passes, and the lines it prints."""
    lines = [f"{c.cell:16s} {c.pin:5s} {c.points:3d}" + ("   under two" if c.points < LEAST_POINTS else "") for c in counts]
    if not counts:
        return False, lines + ["access: FAIL, no input pin to count"]
    good = sum(c.points >= LEAST_POINTS for c in counts)
    share = good / len(counts)
    figure = f"{good} of {len(counts)} input pins ({100 * share:.1f} %) have two or more access points"
    if share < TARGET and ROW not in keys:
        return False, lines + [f"access: FAIL, {figure}, under 90 %, and signoff/pending has no row {ROW}"]
    if share >= TARGET and ROW in keys:
        return False, lines + [f"access: FAIL, {figure}, but signoff/pending still lists {ROW}"]
    state = "met" if share >= TARGET else f"unmet, listed as {ROW}"
    return True, lines + [f"access: pass, {figure}; the 90 % figure is {state}"]


def main(args, rule: Definition) -> int:
    counts = count(args.cells, args.views, ROOT / "cells", elsite(), rule)
    ok, lines = verdict(counts, pending_keys(args.pending))
    print("cell             pin   points (least of R0 and MX)")
    print("\n".join(lines))
    return 0 if ok else 1
