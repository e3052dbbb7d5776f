from __future__ import annotations

import json
from pathlib import Path

from .problem import PeerError, Problem


def read_json(path: str | Path) -> dict:
    path = Path(path)
    try:
        top = json.loads(path.read_bytes())
    except OSError as error:
        raise PeerError(f"{path}: cannot be read ({error.strerror or error})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PeerError(f"{path}: not JSON ({error})") from None
    if not isinstance(top, dict):
        raise PeerError(f"{path}: top level is not an object")
    return top


def read_levels(top: dict, path: Path) -> list[dict]:
    levels = top.get("levels")
    if not isinstance(levels, list) or not levels:
        raise PeerError(f"{path}: levels missing or empty")
    for i, level in enumerate(levels):
        if not isinstance(level, dict) or not isinstance(level.get("name"), str) \
                or not isinstance(level.get("proved"), bool):
            raise PeerError(f"{path}: levels[{i}] lacks a name or a proved flag")
        value = level.get("value")
        if level["proved"] and (isinstance(value, bool) or not isinstance(value, int)):
            raise PeerError(f"{path}: levels[{i}].value {value!r} is not an integer")
    return levels


def load_report(path: str | Path, problem: Problem) -> list[dict]:
    path = Path(path)
    top = read_json(path)
    if "cell" in top and top["cell"] != problem.cell:
        raise PeerError(f"{path}: cell is {top['cell']!r}, the problem's is {problem.cell!r}")
    return read_levels(top, path)


def load_result(path: str | Path, problem: Problem) -> dict:
    path = Path(path)
    top = read_json(path)
    if top.get("generated_by") != "elbrix.peer":
        raise PeerError(f"{path}: not written by elbrix.peer")
    if top.get("cell") != problem.cell:
        raise PeerError(f"{path}: cell is {top.get('cell')!r}, the problem's is {problem.cell!r}")
    if top.get("problem_sha256") != problem.digest:
        raise PeerError(f"{path}: solved from another version of {problem.path}")
    if top.get("status") not in ("optimal", "infeasible", "unproven"):
        raise PeerError(f"{path}: status {top.get('status')!r} is unknown")
    read_levels(top, path)
    return top


def disagreements(cell: str, z3_levels: list[dict], result: dict) -> list[str]:
    lines = [f"peer: {cell} {level['name']} is unproven on the z3 side"
             for level in z3_levels if not level["proved"]]

    if result["status"] != "optimal" or not all(level["proved"] for level in result["levels"]):
        level = next((level for level in result["levels"] if level.get("status") != "optimal"), result["levels"][-1])
        state = "infeasible" if result["status"] == "infeasible" else "unproven"
        return lines + [f"peer: {cell} {level['name']} is {state} on the peer side"]

    z3_names = [level["name"] for level in z3_levels]
    peer_names = [level["name"] for level in result["levels"]]
    if z3_names != peer_names:
        return lines + [f"peer: {cell} level names differ: z3 {', '.join(z3_names)}; peer {', '.join(peer_names)}"]

    for z3, peer in zip(z3_levels, result["levels"]):
        if z3["proved"] and z3["value"] != peer["value"]:
            lines.append(f"peer: {cell} {z3['name']} differs: z3 {z3['value']}, peer {peer['value']}")
    return lines


def agreement(cell: str, result: dict) -> str:
    values = " ".join(f"{level['name']}={level['value']}" for level in result["levels"])
    return f"peer: {cell} agrees: {values}"
