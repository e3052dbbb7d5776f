from __future__ import annotations

import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .master import RoutingError

ROOT = Path(__file__).resolve().parents[3]
RESULTS = ("routed", "unroutable", "undecided")
RLIMIT_MOST = 4294967295  # z3 takes rlimit as a 32-bit unsigned count


@dataclass(frozen=True)
class Encoding:
    key: str
    title: str
    solver: str  # elgen or peer
    connectivity: str
    effort: str  # what the effort column counts


ENCODINGS = (
    Encoding("z3-cuts", "z3, cuts", "elgen", "cuts", "rlimit count"),
    Encoding("z3-ranks", "z3, ranks", "elgen", "ranks", "rlimit count"),
    Encoding("cp-sat-cuts", "CP-SAT, cuts", "peer", "cuts", "deterministic time"),
    Encoding("cp-sat-flow", "CP-SAT, flow", "peer", "flow", "deterministic time"),
)
BY_KEY = {encoding.key: encoding for encoding in ENCODINGS}

ELGEN_LINE = re.compile(r"elgen: (?P<cell>\S+) (?P<result>routed|unroutable) at (?P<sites>\d+) sites, (.*, )?"
                        r"rlimit count (?P<used>\d+)\+(?P<reproof>\d+) of (?P<given>\d+), (?P<rounds>\d+) rounds, "
                        r"(?P<cuts>\d+) cuts, (?P<seconds>[0-9.eE+-]+) s")
ELGEN_UNKNOWN = re.compile(r"z3 ended unknown \(.*\) in .* after rlimit count (?P<used>\d+) of (?P<given>\d+)")
ELGEN_SPENT = re.compile(r"the rlimit count (?P<given>\d+) is spent before")
PEER_EXIT = {0: "routed", 3: "unroutable", 1: "unknown"}


@dataclass(frozen=True)
class Call:
    placement: str
    encoding: Encoding
    command: tuple[str, ...]
    log: Path
    out: Path  # elgen's output folder or the peer's result
    cell: str
    width: int
    rlimit: int
    digest: str  # sha256 of the problem that both solvers must read
    code: Path  # the folder that holds the peer's package


def shown(path: Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def outcome(result: str, seconds: float, effort: float, cuts: int, rounds: int) -> dict:
    return {"result": result, "seconds": seconds, "effort": effort, "cuts": cuts, "rounds": rounds}


# ELGEN

def read_elgen(code: int, stdout: str, stderr: str, cell: str, width: int, rlimit: int, wall: float) -> dict:
    if code in (0, 3):
        lines = [match for line in stdout.splitlines() if (match := ELGEN_LINE.fullmatch(line.strip()))]
        if len(lines) != 1:
            raise RoutingError(f"elgen exited {code} without exactly one result line: {_last(stdout)!r}")
        found = lines[0]
        result = found["result"]
        if result != ("routed" if code == 0 else "unroutable"):
            raise RoutingError(f"elgen exited {code} but says {result}")
        if found["cell"] != cell or int(found["sites"]) != width or int(found["given"]) != rlimit:
            raise RoutingError(f"elgen's line names {found['cell']} at {found['sites']} sites of rlimit "
                               f"{found['given']}, not {cell} at {width} of {rlimit}")
        try:
            seconds = float(found["seconds"])
        except ValueError:
            raise RoutingError(f"elgen's seconds {found['seconds']!r} are not a number") from None
        if not math.isfinite(seconds) or seconds < 0:
            raise RoutingError(f"elgen's seconds {found['seconds']!r} are not a time")
        return outcome(result, seconds, int(found["used"]) + int(found["reproof"]), int(found["cuts"]),
                       int(found["rounds"]))
    if code == 1:
        unknown = ELGEN_UNKNOWN.search(stderr)
        if unknown and int(unknown["given"]) == rlimit:
            return outcome("undecided", wall, int(unknown["used"]), 0, 0)
        spent = ELGEN_SPENT.search(stderr)
        if spent and int(spent["given"]) == rlimit:
            return outcome("undecided", wall, rlimit, 0, 0)
    raise RoutingError(f"elgen exited {code}: {_last(stderr) or _last(stdout)!r}")


# PEER

def read_peer(code: int, stdout: str, out: Path, cell: str, digest: str) -> dict:
    if code not in PEER_EXIT:
        raise RoutingError(f"the peer exited {code}: {_last(stdout)!r}")
    try:
        record = json.loads(out.read_text())
    except OSError:
        raise RoutingError(f"the peer exited {code} and wrote no result ({_last(stdout)!r})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RoutingError(f"{out}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise RoutingError(f"{out}: not an object")
    if record.get("cell") != cell:
        raise RoutingError(f"{out}: cell {record.get('cell')!r} is not {cell}")
    if record.get("problem_sha256") != digest:
        raise RoutingError(f"{out}: the peer read another problem than elgen")
    if record.get("result") != PEER_EXIT[code]:
        raise RoutingError(f"{out}: result {record.get('result')!r} does not match exit {code}")
    values = {}
    for key, kind in (("deterministic_time", float), ("seconds", float), ("cuts", int), ("rounds", int)):
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or \
                (kind is int and not isinstance(value, int)) or not math.isfinite(value):
            raise RoutingError(f"{out}: {key} {value!r} is not a count")
        values[key] = value
    result = "undecided" if code == 1 else record["result"]
    return outcome(result, float(values["seconds"]), float(values["deterministic_time"]), values["cuts"],
                   values["rounds"])


def _last(text: str) -> str:
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1].strip() if lines else ""


# COMMANDS

def elgen_call(placement: str, encoding: Encoding, fixed: Path, folder: Path, cell_dir: Path, width: int,
               rlimit: int, tools: tuple[Path, Path], digest: str) -> Call:
    elgen, rules = tools
    place = folder / placement.replace(" ", "-")
    out = place / encoding.key
    command = (str(elgen), "--rules", str(rules), "--cell", str(cell_dir), "--out", str(out), "--fixed", str(fixed),
               "--connectivity", encoding.connectivity)
    return Call(placement, encoding, command, place / f"{encoding.key}.log", out, cell_dir.name, width, rlimit, digest,
                ROOT / "python")


def peer_call(placement: str, encoding: Encoding, fixed: Path, folder: Path, problem: Path, width: int, limit: float,
              digest: str, code: Path) -> Call:
    place = folder / placement.replace(" ", "-")
    out = place / f"{encoding.key}.json"
    command = (sys.executable, "-m", "elbrix.peer", "route", "--problem", str(problem), "--fixed", str(fixed),
               "--connectivity", encoding.connectivity, "--max-deterministic-time", repr(limit), "--out", str(out))
    return Call(placement, encoding, command, place / f"{encoding.key}.log", out, problem.stem, width, 0, digest, code)


def same_problem(path: Path, digest: str):
    try:
        written = hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError:
        raise RoutingError(f"elgen wrote no problem at {path}") from None
    if written != digest:
        raise RoutingError(f"{path} differs from the problem that the peer reads")


def run(call: Call) -> dict:
    call.log.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(call.code), environment.get("PYTHONPATH")]))
    start = time.monotonic()
    done = subprocess.run(call.command, cwd=ROOT, capture_output=True, text=True, env=environment)
    wall = time.monotonic() - start
    call.log.write_text(f"$ PYTHONPATH={environment['PYTHONPATH']} {' '.join(call.command)}\n"
                        f"exit {done.returncode} after {wall:.2f} s\n"
                        f"--- stdout\n{done.stdout}--- stderr\n{done.stderr}")
    if call.encoding.solver == "elgen":
        found = read_elgen(done.returncode, done.stdout, done.stderr, call.cell, call.width, call.rlimit, wall)
        same_problem(call.out / "problem" / f"{call.cell}.json", call.digest)
    else:
        found = read_peer(done.returncode, done.stdout, call.out, call.cell, call.digest)
    return {"placement": call.placement, "encoding": call.encoding.key, **found, "wall": wall, "log": str(call.log)}
