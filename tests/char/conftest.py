"""Shared fixtures of the characteriser's tests: a reduced-grid characterisation of elINV_1 and
elTAPVPWRVGND_1 (tt) from the frozen extracted netlists in tests/fixtures/char (files from signoff
extract), made once per session."""

from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT / "python") not in sys.path:
    sys.path.insert(0, str(ROOT / "python"))

from elbrix.char import project, runner  # noqa: E402
from elbrix.char.grid import Grid  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"        # inputs written for these tests
FIXTURES = ROOT / "tests" / "fixtures" / "char"  # netlists that signoff extract wrote
# 3 x 3 around the point of the hand deck (tests/cases/char/elINV_1_point.sp): 0.1 ns, 10 fF.
SMALL_GRID = Grid((0.02, 0.1, 0.5), (0.002, 0.01, 0.05))


def corner(name: str) -> project.Corner:
    return project.pick_corners(project.load_corners(ROOT, "central"), [name])[0]


def characterise(cell_toml: Path, netlist: Path, grid: Grid, folder: Path,
                 corner_name: str = "tt_025C_1v80") -> dict:
    return characterise_many([(cell_toml, netlist)], grid, folder, corner_name)[0]


def characterise_many(cells: list[tuple[Path, Path]], grid: Grid, folder: Path,
                      corner_name: str = "tt_025C_1v80") -> list[dict]:
    jobs = []
    for cell_toml, netlist in cells:
        cell = project.load_cell(cell_toml)
        jobs.append(runner.prepare(cell, corner(corner_name), netlist, grid, folder / "run",
                                   folder / f"{cell.name}.json"))
    return runner.characterise(jobs, project.models_path(), 3, runner.Log(quiet=True))


@pytest.fixture(scope="session")
def central(tmp_path_factory) -> dict[str, dict]:
    """elINV_1 and elTAPVPWRVGND_1 at tt, from the frozen netlists, on SMALL_GRID."""
    folder = tmp_path_factory.mktemp("char_central")
    names = ("elINV_1", "elTAPVPWRVGND_1")
    results = characterise_many([(project.cell_toml(ROOT, n), FIXTURES / f"{n}.spice") for n in names],
                                SMALL_GRID, folder)
    return dict(zip(names, results))


@pytest.fixture(scope="session")
def inverter(central) -> dict:
    return central["elINV_1"]
