"""The generator's benchmark (make generator-bench): elgen and the peer on each cell, one core each.

For each cell elgen writes its grid problem, then elgen (z3, with --trace) and the peer (CP-SAT) solve
it at the same time, each as one single-threaded process under its own count (the cell's rlimit, the
peer's deterministic time). The table of reports/generator.md comes from their records. A solver that
stops without an optimum (unknown, spent or unproven) gives its row what it reached, from the trace;
it is never a pass. Not a timed test: seconds are measured, never compared with a limit.
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
import time
from pathlib import Path

from . import compare
from .problem import PeerError

ROOT = Path(__file__).resolve().parents[3]
CALL = re.compile(r"^elgen: master call (\d+) at (\d+) sites \(master [^)]*\): (unroutable|no better access), .*? "
                  r"(\d+) connectivity cuts, rlimit count (\d+), ([0-9.e+-]+) s$")
EMPTY = re.compile(r"^elgen: the master has no placement left at (\d+) sites")
PLACES = re.compile(r"^elgen: master call (\d+) at (\d+) sites, after [^ ]+ s, places ")
ROUTES = re.compile(r"^elgen: master call (\d+) at (\d+) sites routes, ([0-9.e+-]+) s$")
UNKNOWN = re.compile(r"^elgen: .*(z3 ended unknown|rlimit count \d+ is spent).*$")


def trace_record(text: str) -> dict:
    """What an elgen trace says a run reached: master calls, placement cuts, the widest width tried."""
    record = {"master_calls": 0, "placement_cuts": 0, "connectivity_cuts": 0, "rlimit_count": 0,
              "seconds": 0.0, "widths_refuted": [], "stopped": ""}
    for line in text.splitlines():
        if m := CALL.match(line):
            record["placement_cuts"] += 1
            record["connectivity_cuts"] = int(m[4])
            record["rlimit_count"] = int(m[5])
            record["seconds"] = float(m[6])
        elif m := PLACES.match(line):
            record["master_calls"] = int(m[1])
            record["width"] = int(m[2])
            record.setdefault("width_bound", int(m[2]))  # the master's first placement
            record.setdefault("proposed", {})
            record["proposed"][int(m[2])] = record["proposed"].get(int(m[2]), 0) + 1
        elif m := EMPTY.match(line):
            record["widths_refuted"].append(int(m[1]))
        elif m := UNKNOWN.match(line):
            record["stopped"] = line.removeprefix("elgen: ")
        elif line.startswith("elgen: master call") and not ROUTES.match(line):
            raise PeerError(f"elgen's trace: unparsed line {line!r}")
    return record


def _cell_name(cell_dir: Path) -> str:
    return cell_dir.name


def run(cells: list[Path], elgen: Path, rules: Path, out: Path, limit: float) -> list[dict]:
    rows = []
    for cell_dir in cells:
        name = _cell_name(cell_dir)
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        problem = folder / "problem.json"
        subprocess.run([str(elgen), "--rules", str(rules), "--cell", str(cell_dir), "--problem", str(problem)],
                       check=True)
        start = time.monotonic()
        with open(folder / "elgen.txt", "w") as z3_log, open(folder / "peer.txt", "w") as peer_log:
            z3 = subprocess.Popen([str(elgen), "--rules", str(rules), "--cell", str(cell_dir), "--out",
                                   str(folder / "elgen"), "--trace"], stdout=z3_log, stderr=subprocess.STDOUT)
            peer = subprocess.Popen([sys.executable, "-m", "elbrix.peer", "solve", str(problem), "--out",
                                     str(folder / "peer.json"), "--max-deterministic-time", str(limit)],
                                    stdout=peer_log, stderr=subprocess.STDOUT,
                                    env={"PYTHONPATH": str(ROOT / "python"), "PATH": "/usr/bin:/bin"})
            z3_code, peer_code = z3.wait(), peer.wait()
        rows.append({"cell": name, "folder": str(folder), "elgen_exit": z3_code, "peer_exit": peer_code,
                     "wall_seconds": time.monotonic() - start})
        (folder / "bench.json").write_text(json.dumps(rows[-1], indent=1) + "\n")
    return rows


def row(folder: Path) -> str:
    name = folder.name
    report_path = folder / "elgen" / "report" / f"{name}.json"
    trace = trace_record((folder / "elgen.txt").read_text())
    peer_path = folder / "peer.json"
    peer = compare.read_json(peer_path) if peer_path.exists() else {}
    problem = json.loads((folder / "problem.json").read_text())
    devices, clusters = len(problem["devices"]), len(problem["clusters"])
    peer_levels = "/".join("-" if level.get("value") is None else str(level["value"]) for level in peer.get("levels", []))
    peer_cell = (f"{peer_levels or '-'} ({peer.get('status', 'no record')}), {peer.get('master_calls', '-')} master calls, "
                 f"{float(peer.get('seconds', 0.0)):.1f} s")
    if report_path.exists():
        report = compare.read_json(report_path)
        levels = report["levels"]
        values = "/".join(str(level["value"]) for level in levels)
        proved = all(level["proved"] for level in levels)
        agree = "yes" if peer.get("status") == "optimal" and [level.get("value") for level in peer["levels"]] == \
            [level["value"] for level in levels] else "no"
        cuts = report["placement_cuts"]
        return (f"| {name} | {devices} | {clusters} | {report['width_bound']} | {values} ({'proved' if proved else 'not proved'}) | "
                f"{report['master_calls']} | {report['routing_calls']} | {cuts['unroutable']} + {cuts['no_better_access']} | "
                f"{report['cuts']} | {report['rlimit_count_solve']:,} + {report['rlimit_count_reproof']:,} | "
                f"{float(report['seconds']):.1f} | {peer_cell} | {agree} |")
    reached = f"stopped at {trace.get('width', '-')} sites" + (f" ({trace['stopped']})" if trace["stopped"] else "")
    bound = trace.get("width_bound", "-")
    return (f"| {name} | {devices} | {clusters} | {bound} | {reached} | {trace['master_calls']} | - | "
            f"{trace['placement_cuts']} | {trace['connectivity_cuts']} | {trace['rlimit_count']:,} (solve, at the last cut) | "
            f"{trace['seconds']:.1f} | {peer_cell} | no |")


def write(folders: list[Path], run_name: str) -> str:
    lines = [
        f"Generated by `python -m elbrix.peer bench` (make generator-bench) from build/bench of the run: {run_name}.",
        "",
        "# Generator effort",
        "",
        "Placement first (*Elbrix architecture*, section 3): elgen's master proposes placements, each decided by a",
        "routing call; a placement that does not route, or routes without beating the best access, is cut by",
        "the core of its call. elgen then re-proves stage by stage (every connectivity cut by its form, every",
        "placement cut by its condition, the master with every cut). The peer runs the same search with its",
        "own CP-SAT encoding. Each solver runs as one single-threaded process. Levels are width, least and sum",
        "access. Placement cuts are given as unroutable + no better access; the rlimit count as solve +",
        "re-proof. A row without a proved optimum says where the run stopped, from elgen's trace.",
        "",
        "| cell | devices | clusters | width bound | levels | master calls | routing calls | placement cuts | "
        "connectivity cuts | z3 rlimit count | z3 s | CP-SAT levels, calls, s | agree |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [row(folder) for folder in folders]
    notes = [note(folder) for folder in folders]
    notes = [text for text in notes if text]
    if notes:
        lines += ["", "## Cells without a proved optimum", ""] + notes
    return "\n".join(lines) + "\n"


def note(folder: Path) -> str:
    """For a cell whose elgen run stopped: what its trace says, width by width, and the peer's other runs."""
    if (folder / "elgen" / "report" / f"{folder.name}.json").exists():
        return ""
    trace = trace_record((folder / "elgen.txt").read_text())
    parts = []
    for width, count in sorted(trace.get("proposed", {}).items()):
        ended = "and the master then had none left" if width in trace["widths_refuted"] else "when the run stopped"
        parts.append(f"{count} placements at {width} sites, none routed, {ended}")
    text = (f"{folder.name}: below {trace.get('width_bound', '-')} sites the master has no placement; then "
            + "; ".join(parts) + ". These are the search's findings, not re-proved, because the run ended unknown.")
    for other in sorted(folder.glob("peer.*.json")):
        record = compare.read_json(other)
        text += (f" The peer with {record.get('connectivity')} ({other.name}): {record.get('status')}, "
                 f"{record.get('master_calls')} master calls, {record.get('routing_calls')} routing calls, "
                 f"width bound {record.get('width_bound')}, deterministic time {float(record.get('deterministic_time', 0)):.0f}, "
                 f"{float(record.get('seconds', 0)):.0f} s.")
    return text


def main(args) -> int:
    try:
        cells = [Path(c) for c in args.cells]
        if args.run_solvers:
            run(cells, args.elgen, args.rules, args.out, args.limit)
        text = write([args.out / cell.name for cell in cells], args.run)
    except (PeerError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"peer: bench: {error}")
        return 1
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(text)
    print(text)
    return 0
