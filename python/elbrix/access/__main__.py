"""python -m elbrix.access [--definition FILE] {score,cross-check,share,baseline}"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import baseline, crosscheck, lef, library, scorer, share
from .lef import AccessError

ROOT = library.ROOT


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def elbrix_cells(names: list[str], views: Path, tech_lef: Path) -> list[crosscheck.Cell]:
    return [crosscheck.Cell(n, views / f"{n}.lef", tech_lef) for n in names]


def kit_cells(names: list[str]) -> list[crosscheck.Cell]:
    platform = flow_home() / "platforms/sky130hd/lef"
    return [crosscheck.Cell(n, platform / "sky130_fd_sc_hd_merged.lef", platform / "sky130_fd_sc_hd.tlef") for n in names]


def unithd() -> library.Library:
    # SITE unithd of the platform's technology LEF; the cross-check fails if OpenROAD reads another size.
    return library.platform_library("unithd", 0.46, 2.72, library.sky130hd_tracks())


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elbrix.access")
    parser.add_argument("--definition", type=Path, default=library.DEFINITION,
                        help="the access-point definition that elgen --access-json wrote from the rule table")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("score", help="print each pin's access points from a LEF")
    p.add_argument("--lef", type=Path, required=True)
    p.add_argument("--library", choices=["elsite", "unithd"], default="elsite")
    p.add_argument("--orient", choices=scorer.ORIENTATIONS, default="R0")
    p.add_argument("cells", nargs="+")

    p = sub.add_parser("cross-check", help="the scorer against OpenROAD's pin access, in R0 and MX")
    p.add_argument("--views", type=Path, default=ROOT / "views/lef")
    p.add_argument("--tech-lef", type=Path, default=ROOT / "build/platform/elsite/lef/sky130_fd_sc_hd.tlef")
    p.add_argument("--kit", action="store_true", help="score sky130_fd_sc_hd cells on unithd rows")
    p.add_argument("--out", type=Path, default=ROOT / "build/access")
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("cells", nargs="+")

    p = sub.add_parser("share", help="the share of input pins with two or more points, against signoff/pending")
    p.add_argument("--views", type=Path, default=ROOT / "views/lef")
    p.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    p.add_argument("cells", nargs="+")

    p = sub.add_parser("baseline", help="the kit baseline report: kit cells on unithd beside Elbrix cells on elsite")
    p.add_argument("--views", type=Path, default=ROOT / "views/lef")
    p.add_argument("--tech-lef", type=Path, default=ROOT / "build/platform/elsite/lef/sky130_fd_sc_hd.tlef")
    p.add_argument("--out", type=Path, default=ROOT / "build/access/baseline")
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--report", type=Path, required=True)
    p.add_argument("--run", required=True, help="the command and date that the report names")
    p.add_argument("cells", nargs="+")

    args = parser.parse_args(argv)
    try:
        rule = library.definition(args.definition)
        if args.command == "score":
            lib = unithd() if args.library == "unithd" else library.elsite()
            for name in args.cells:
                macro = lef.read_macro(args.lef, name)
                for pin, points in scorer.score(macro, lib, rule, scorer.signal_pins(macro), args.orient).items():
                    print(f"{name} {pin} {len(points)}: " + " ".join(f"({p.x:g},{p.y:g})" for p in points))
            return 0
        if args.command == "cross-check":
            if args.kit:
                cells, lib = kit_cells(args.cells), unithd()
            else:
                cells, lib = elbrix_cells(args.cells, args.views, args.tech_lef), library.elsite()
            outcome = crosscheck.cross_check(cells, lib, rule, library.sky130hd_tracks(), args.out, args.jobs)
            print("\n".join(crosscheck.table(outcome)))
            if outcome.differing:
                print(f"access cross-check: FAIL, {len(outcome.differing)} of {len(outcome.results)} pins differ from OpenROAD")
                return 1
            print(f"access cross-check: pass, {len(outcome.results)} pins agree with OpenROAD")
            return 0
        if args.command == "share":
            return share.main(args, rule)
        if args.command == "baseline":
            tracks = library.sky130hd_tracks()
            kit = kit_cells([f"sky130_fd_sc_hd__{n}" for n in baseline.KIT_CELLS])
            parts = []
            for name, site, cells, lib, out in (
                    ("sky130_fd_sc_hd", "unithd", kit, unithd(), args.out / "kit"),
                    ("Elbrix", "elsite", elbrix_cells(args.cells, args.views, args.tech_lef), library.elsite(), args.out / "elbrix")):
                parts.append((name, site, crosscheck.cross_check(cells, lib, rule, tracks, out, args.jobs)))
            baseline.write(args.report, args.run, parts)
            print(f"access baseline: {args.report}")
            return 0
    except AccessError as error:
        print(f"access: FAIL, {error}", file=sys.stderr)
        return 1
    return 2


if __name__ == "__main__":
    sys.exit(main())
