"""Command line of the characteriser. Run from the project's root:

    python -m elbrix.char run --set central [--corner tt_025C_1v80 ...] [--cells elINV_1 ...] [--jobs N]
    python -m elbrix.char liberty --set central [--corner ...]
    python -m elbrix.char verilog --set central [--corner tt_025C_1v80]

run      build/char/CELL/CORNER.json (ngspice run folders under build/char/run/CORNER/CELL/)
liberty  build/lib/SET/elbrix__CORNER.lib for every corner of the set
verilog  build/verilog/CELL.v for every cell of the set, delays from one corner's Liberty
Exit 0 on success, 1 on any figure that could not be made, 2 on a usage error.
"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import liberty, project, runner, verilog
from .errors import CharError
from .grid import grid_for


def _run(args) -> None:
    root = args.root
    corners = project.pick_corners(project.load_corners(root, args.set), args.corner)
    names = args.cells or project.load_set_cells(root, args.set)
    cells = [project.load_cell(project.cell_toml(root, name)) for name in names]
    for name, cell in zip(names, cells):
        if cell.name != name:
            raise CharError(f"{cell.path}: name is {cell.name!r}, not {name!r}")
    models = project.models_path()
    jobs = [runner.prepare(cell, corner, project.netlist_path(root, cell.name), grid_for(cell),
                           root / "build" / "char" / "run",
                           root / "build" / "char" / cell.name / f"{corner.name}.json")
            for corner in corners for cell in cells]
    workers = args.jobs or runner.default_workers()
    log = runner.Log()
    print(f"elbrix.char: {len(cells)} cells x {len(corners)} corners, {workers} workers", flush=True)
    start = time.monotonic()
    runner.characterise(jobs, models, workers, log)
    print(runner.summary(log, time.monotonic() - start, workers))
    for job in jobs:
        print(f"  wrote {job.result.relative_to(root)}")


def _liberty(args) -> None:
    corners = project.pick_corners(project.load_corners(args.root, args.set), args.corner)
    for corner in corners:
        path = liberty.write_set(args.root, args.set, corner)
        print(f"elbrix.char: wrote {path.relative_to(args.root)}")


def _verilog(args) -> None:
    corners = project.load_corners(args.root, args.set)
    corner = project.pick_corners(corners, [args.corner] if args.corner else None)[0]
    for path in verilog.write_set(args.root, args.set, corner):
        print(f"elbrix.char: wrote {path.relative_to(args.root)}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elbrix.char", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--root", type=Path, default=project.ROOT, help="project root")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="characterise cells at corners with ngspice")
    run.add_argument("--set", required=True, help="central or full (signoff/cells-SET.toml)")
    run.add_argument("--corner", nargs="+", help="corner names (default: all of the set)")
    run.add_argument("--cells", nargs="+", help="cell names (default: all of the set)")
    run.add_argument("--jobs", type=int, help="ngspice processes at once (default: cores)")
    run.set_defaults(func=_run)
    lib = commands.add_parser("liberty", help="assemble the Liberty of a set")
    lib.add_argument("--set", required=True)
    lib.add_argument("--corner", nargs="+", help="corner names (default: all of the set)")
    lib.set_defaults(func=_liberty)
    ver = commands.add_parser("verilog", help="Verilog of a set's cells from its Liberty")
    ver.add_argument("--set", required=True)
    ver.add_argument("--corner", help="corner whose Liberty gives the delays (default: the first)")
    ver.set_defaults(func=_verilog)
    args = parser.parse_args(argv)
    if getattr(args, "jobs", None) is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")
    args.root = args.root.resolve()
    try:
        args.func(args)
    except CharError as err:
        print(f"elbrix.char: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
