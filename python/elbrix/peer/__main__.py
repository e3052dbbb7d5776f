from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import compare, problem, report
from .model import solve
from .problem import PeerError

EXIT_OPTIMAL, EXIT_FAILED, EXIT_INFEASIBLE = 0, 1, 3


def positive(text: str) -> float:
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def run(grid: problem.Problem, limit: float, out: Path | None) -> dict:
    result = solve(grid, limit)
    for level in result["levels"]:
        value = "-" if level["value"] is None else level["value"]
        print(f"peer: {grid.cell} {level['name']} {level['sense']} {value} {level['status']} "
              f"(deterministic time {level['deterministic_time']:.3g}, {level['seconds']:.2f} s)", flush=True)
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(result, indent=1) + "\n")
    return result


def check(problem_path: Path, report_path: Path, peer_path: Path | None, out: Path | None, limit: float) -> bool:
    cell = problem_path.stem
    try:
        grid = problem.load(problem_path)
        cell = grid.cell
        z3_levels = compare.load_report(report_path, grid)
        result = compare.load_result(peer_path, grid) if peer_path else run(grid, limit, out)
    except PeerError as error:
        print(f"peer: {cell}: {error}")
        return False
    lines = compare.disagreements(cell, z3_levels, result)
    print("\n".join(lines) if lines else compare.agreement(cell, result))
    return not lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elbrix.peer",
                                     description="CP-SAT peer of elgen's grid problem")
    commands = parser.add_subparsers(dest="command", required=True)
    limit = {"type": positive, "default": 60.0, "dest": "limit", "metavar": "X",
             "help": "deterministic time limit of each level (default 60)"}

    solve_parser = commands.add_parser("solve", help="solve one problem level by level")
    solve_parser.add_argument("problem", type=Path)
    solve_parser.add_argument("--out", type=Path)
    solve_parser.add_argument("--max-deterministic-time", **limit)

    compare_parser = commands.add_parser("compare", help="compare the optimum with elgen's report")
    compare_parser.add_argument("--problem", type=Path, required=True)
    compare_parser.add_argument("--report", type=Path, required=True)
    compare_parser.add_argument("--peer", type=Path, help="an earlier peer result instead of a new solve")
    compare_parser.add_argument("--out", type=Path)
    compare_parser.add_argument("--max-deterministic-time", **limit)

    all_parser = commands.add_parser("check-all", help="solve and compare each named cell")
    all_parser.add_argument("--problems", type=Path, required=True)
    all_parser.add_argument("--reports", type=Path, required=True)
    all_parser.add_argument("--out", type=Path, required=True)
    all_parser.add_argument("--max-deterministic-time", **limit)
    all_parser.add_argument("cells", nargs="+")

    report_parser = commands.add_parser("report", help="write the generator's effort table")
    report_parser.add_argument("--reports", type=Path, required=True)
    report_parser.add_argument("--peer", type=Path, required=True)
    report_parser.add_argument("--run", required=True, help="the run that made the figures, named in the first line")
    report_parser.add_argument("--out", type=Path, required=True)
    report_parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    if args.command == "report":
        try:
            text = report.write(args.cells, args.reports, args.peer, args.run)
        except (PeerError, KeyError) as error:
            print(f"peer: report: {error}")
            return EXIT_FAILED
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
        return EXIT_OPTIMAL

    if args.command == "solve":
        try:
            result = run(problem.load(args.problem), args.limit, args.out)
        except PeerError as error:
            print(f"peer: {error}")
            return EXIT_FAILED
        return {"optimal": EXIT_OPTIMAL, "infeasible": EXIT_INFEASIBLE}.get(result["status"], EXIT_FAILED)

    if args.command == "compare":
        return EXIT_OPTIMAL if check(args.problem, args.report, args.peer, args.out, args.limit) else EXIT_FAILED

    failed = [cell for cell in args.cells
              if not check(args.problems / f"{cell}.json", args.reports / f"{cell}.json", None,
                           args.out / f"{cell}.json", args.limit)]
    if failed:
        print(f"peer: {len(failed)} of {len(args.cells)} cells fail: {' '.join(failed)}")
        return EXIT_FAILED
    print(f"peer: all {len(args.cells)} cells agree")
    return EXIT_OPTIMAL


if __name__ == "__main__":
    sys.exit(main())
