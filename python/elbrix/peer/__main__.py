from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import bench, compare, cuts, fixed, master, problem
from .model import CONNECTIVITY, DEFAULT_CONNECTIVITY, route, solve

# The master learns from its routing calls' connectivity cuts as well as from their cores; with the
# flow there are none, and tstNEXTW_1 took 33 master calls instead of 3 (tests/cases/gen/master).
MASTER_CONNECTIVITY = "cuts"
from .problem import PeerError

EXIT_OPTIMAL, EXIT_FAILED, EXIT_INFEASIBLE = 0, 1, 3
ROUTE_EXIT = {"routed": EXIT_OPTIMAL, "accepted": EXIT_OPTIMAL, "unroutable": EXIT_INFEASIBLE,
              "refused": EXIT_INFEASIBLE}


def positive(text: str) -> float:
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def effort(record: dict) -> str:
    return (f"deterministic time {record['deterministic_time']:.3g}, {record['seconds']:.2f} s, "
            f"{record['cuts']} cuts, {record['rounds']} rounds")


def write_json(path: Path | None, record: dict):
    if path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1) + "\n")


def pool_in(grid: problem.Problem, path: Path | None) -> list[cuts.Cut]:
    return cuts.load(path, grid) if path else []


def run(grid: problem.Problem, args, out: Path | None) -> dict:
    connectivity, placement = cuts.read(args.cuts_in, grid) if args.cuts_in else ([], [])
    if args.scheme == "whole":
        result, pool = solve(grid, args.limit, args.connectivity, connectivity)
        made = []
    else:
        result, pool, made = master.solve(grid, args.limit, args.connectivity, connectivity, placement)
    for level in result["levels"]:
        value = "-" if level["value"] is None else level["value"]
        print(f"peer: {grid.cell} {level['name']} {level['sense']} {value} {level['status']} ({effort(level)})",
              flush=True)
    write_json(out, result)
    if args.cuts_out:
        cuts.write(args.cuts_out, grid, pool, made)
    return result


def check(problem_path: Path, report_path: Path, peer_path: Path | None, out: Path | None, args) -> bool:
    cell = problem_path.stem
    try:
        grid = problem.load(problem_path)
        cell = grid.cell
        z3_levels = compare.load_report(report_path, grid)
        if peer_path:
            result = compare.load_result(peer_path, grid)
        else:
            result = run(grid, args, out)
    except PeerError as error:
        print(f"peer: {cell}: {error}")
        return False
    lines = compare.disagreements(cell, z3_levels, result)
    print("\n".join(lines) if lines else compare.agreement(cell, result))
    return not lines


def routing(args) -> int:
    try:
        grid = problem.load(args.problem)
        assignment = fixed.load(args.fixed, grid)
        result, pool = route(grid, assignment, args.limit, args.connectivity, pool_in(grid, args.cuts_in))
    except PeerError as error:
        print(f"peer: {error}")
        return EXIT_FAILED
    print(f"peer: {grid.cell} route {result['result']} ({effort(result)})", flush=True)
    write_json(args.out, result)
    if args.cuts_out:
        cuts.write(args.cuts_out, grid, pool)
    return ROUTE_EXIT.get(result["result"], EXIT_FAILED)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elbrix.peer",
                                     description="CP-SAT peer of elgen's grid problem")
    commands = parser.add_subparsers(dest="command", required=True)
    limit = {"type": positive, "default": 60.0, "dest": "limit", "metavar": "X",
             "help": "deterministic time limit of the whole solve, every level and round (default 60)"}
    connectivity = {"choices": CONNECTIVITY, "default": None,
                    "help": f"connectivity as a single-commodity flow or as lazy cuts (default: cuts in the master scheme, "
                            f"whose routing calls pool them into the master, else {DEFAULT_CONNECTIVITY})"}
    pool = {"cuts_in": "a cut file to start from", "cuts_out": "where to write the cuts at the end"}

    solve_parser = commands.add_parser("solve", help="solve one problem level by level")
    solve_parser.add_argument("problem", type=Path)
    solve_parser.add_argument("--out", type=Path)

    compare_parser = commands.add_parser("compare", help="compare the optimum with elgen's report")
    compare_parser.add_argument("--problem", type=Path, required=True)
    compare_parser.add_argument("--report", type=Path, required=True)
    compare_parser.add_argument("--peer", type=Path, help="an earlier peer result instead of a new solve")
    compare_parser.add_argument("--out", type=Path)

    all_parser = commands.add_parser("check-all", help="solve and compare each named cell")
    all_parser.add_argument("--problems", type=Path, required=True)
    all_parser.add_argument("--reports", type=Path, required=True)
    all_parser.add_argument("--out", type=Path, required=True)
    all_parser.add_argument("cells", nargs="+")
    all_parser.set_defaults(cuts_in=None, cuts_out=None)

    route_parser = commands.add_parser("route", help="decide a fixed placement or a fixed layout")
    route_parser.add_argument("--problem", type=Path, required=True)
    route_parser.add_argument("--fixed", type=Path, required=True)
    route_parser.add_argument("--out", type=Path)

    for sub in (solve_parser, compare_parser, all_parser):
        sub.add_argument("--scheme", choices=("master", "whole"), default="master",
                         help="placement first with routing calls, or one model (default master)")
    for sub in (solve_parser, compare_parser, all_parser, route_parser):
        sub.add_argument("--connectivity", **connectivity)
        sub.add_argument("--max-deterministic-time", **limit)
    for sub in (solve_parser, compare_parser, route_parser):
        for dest, text in pool.items():
            sub.add_argument(f"--{dest.replace('_', '-')}", type=Path, metavar="FILE", help=text)

    bench_parser = commands.add_parser("bench", help="the generator's benchmark: elgen and the peer on each cell")
    bench_parser.add_argument("--elgen", type=Path, required=True)
    bench_parser.add_argument("--rules", type=Path, required=True)
    bench_parser.add_argument("--out", type=Path, required=True, help="a folder for each cell's records")
    bench_parser.add_argument("--report", type=Path, required=True, help="the table, reports/generator.md")
    bench_parser.add_argument("--run", required=True, help="the run that made the figures, named in the first line")
    bench_parser.add_argument("--max-deterministic-time", **limit)
    bench_parser.add_argument("--table-only", dest="run_solvers", action="store_false",
                              help="write the table from the records already in --out")
    bench_parser.add_argument("cells", nargs="+", help="cell folders, cells/CELL")
    args = parser.parse_args(argv)
    if getattr(args, "connectivity", "") is None:
        master_scheme = getattr(args, "scheme", "whole") == "master"
        args.connectivity = MASTER_CONNECTIVITY if master_scheme else DEFAULT_CONNECTIVITY

    if args.command == "bench":
        return bench.main(args)

    if args.command == "route":
        return routing(args)

    if args.command == "solve":
        try:
            grid = problem.load(args.problem)
            result = run(grid, args, args.out)
        except PeerError as error:
            print(f"peer: {error}")
            return EXIT_FAILED
        return {"optimal": EXIT_OPTIMAL, "infeasible": EXIT_INFEASIBLE}.get(result["status"], EXIT_FAILED)

    if args.command == "compare":
        return EXIT_OPTIMAL if check(args.problem, args.report, args.peer, args.out, args) else EXIT_FAILED

    failed = [cell for cell in args.cells
              if not check(args.problems / f"{cell}.json", args.reports / f"{cell}.json", None,
                           args.out / f"{cell}.json", args)]
    if failed:
        print(f"peer: {len(failed)} of {len(args.cells)} cells fail: {' '.join(failed)}")
        return EXIT_FAILED
    print(f"peer: all {len(args.cells)} cells agree")
    return EXIT_OPTIMAL


if __name__ == "__main__":
    sys.exit(main())
