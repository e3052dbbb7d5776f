import copy
import json
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, ELGEN, RULES, elgen, peer

CASES = ROOT / "tests" / "cases" / "gen" / "master"

PLACES = re.compile(r"master call (\d+) at (\d+) sites.* places (.+)$")
ROUTES = re.compile(r"master call (\d+) at (\d+) sites routes")
UNROUTABLE = re.compile(r"master call (\d+) at (\d+) sites .*: unroutable")


def cell_from(tmp_path, cell, toml, cdl=None):
    """A cell folder holding the case's CDL and one of its TOML files under the cell's own name."""
    folder = tmp_path / toml.stem / cell
    folder.mkdir(parents=True)
    shutil.copy(cdl or CASES / cell / f"{cell}.cdl", folder / f"{cell}.cdl")
    shutil.copy(toml, folder / f"{cell}.toml")
    return folder


def report(out, cell):
    return json.loads((out / "report" / f"{cell}.json").read_text())


def levels(record):
    return tuple(level["value"] for level in record["levels"])


def columns(record):
    return {device["name"]: device["gate_column"] for device in record["devices"]}


def compared(out, cell, tmp_path):
    """The peer's own solve of elgen's problem, held to elgen's levels. Returns the peer's record."""
    result = tmp_path / f"{cell}.peer.json"
    run = peer("compare", "--problem", out / "problem" / f"{cell}.json", "--report", out / "report" / f"{cell}.json",
               "--connectivity", "cuts", "--out", result)
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"peer: {cell} agrees" in run.stdout
    return json.loads(result.read_text())


def trace(stderr):
    """Each master call's width and placement, and the calls that routed, from elgen's --trace."""
    calls, routed, unroutable = {}, [], []
    for line in stderr.splitlines():
        if found := PLACES.search(line):
            calls[int(found[1])] = (int(found[2]), frozenset(found[3].split()))
        elif found := ROUTES.search(line):
            routed.append(int(found[1]))
        elif found := UNROUTABLE.search(line):
            unroutable.append(int(found[1]))
    return calls, routed, unroutable


def fixed_devices(fixed):
    found = re.findall(r"^(\w+) = \{ gate_column = (\d+), flip = (true|false) \}", fixed.read_text(), re.M)
    return {name: (int(column), flip == "true") for name, column, flip in found}


def placement(fixed):
    """A fixed assignment's placement as elgen's trace writes it (DEV@column, f when flipped)."""
    return frozenset(f"{name}@{column}{'f' if flip else ''}" for name, (column, flip) in fixed_devices(fixed).items())


# NEXT WIDTH

def test_next_width(tmp_path):
    cell = CASES / "tstNEXTW_1"
    run = elgen(cell, tmp_path / "z3", "--trace")
    assert run.returncode == 0, run.stderr
    record = report(tmp_path / "z3", "tstNEXTW_1")
    assert levels(record) == (6, 0, 0)
    assert record["width_bound"] == 5
    calls, routed, unroutable = trace(run.stderr)
    at_five = [call for call, (width, _) in calls.items() if width == 5]
    assert at_five and set(at_five) <= set(unroutable), run.stderr
    assert routed and all(calls[call][0] == 6 for call in routed)
    result = compared(tmp_path / "z3", "tstNEXTW_1", tmp_path)
    assert result["width_bound"] == 5 and result["placement_cuts"]["unroutable"] >= 1


# LATER ACCESS

def test_later_access(tmp_path):
    run = elgen(CASES / "tstLATER_1", tmp_path / "z3", "--trace")
    assert run.returncode == 0, run.stderr
    assert levels(report(tmp_path / "z3", "tstLATER_1"))[0] == 3
    _, routed, _ = trace(run.stderr)
    # Once a placement routes, every later routing call asks for more access than the best found, so a
    # later master call that routes has found more.
    assert routed and max(routed) > min(routed), run.stderr
    compared(tmp_path / "z3", "tstLATER_1", tmp_path)


# BOUND SKIPS

@pytest.mark.xfail(strict=True, reason="no placement of six devices or fewer breaks the density bound "
                                       "(tests/cases/gen/master/README.md, bound_skips)")
def test_bound_skips(tmp_path):
    cell, apart = CASES / "tstNEXTW_1", CASES / "tstNEXTW_1" / "apart.toml"
    decided = elgen(cell, tmp_path / "fixed", "--fixed", apart)
    assert decided.returncode == 3, decided.stdout + decided.stderr
    assert "unroutable at 5 sites" in decided.stdout
    decided = peer("route", "--problem", tmp_path / "fixed" / "problem" / "tstNEXTW_1.json", "--fixed", apart,
                   "--connectivity", "cuts")
    assert decided.returncode == 3, decided.stdout + decided.stderr
    assert "route unroutable" in decided.stdout
    run = elgen(cell, tmp_path / "z3", "--trace")
    assert run.returncode == 0, run.stderr
    calls, _, _ = trace(run.stderr)
    assert placement(apart) not in {placed for _, placed in calls.values()}, run.stderr


# CLUSTER ORDER

def test_cluster_order(tmp_path):
    crossed = elgen(CASES / "tstORDER_1", tmp_path / "crossed")
    assert crossed.returncode == 0, crossed.stderr
    record = report(tmp_path / "crossed", "tstORDER_1")
    assert levels(record) == (5, 0, 0)
    assert "cluster pull: n MNA MNB; p MPB MPA" in record["fixed_beforehand"]
    at = columns(record)
    assert (at["MNA"] < at["MNB"]) == (at["MPB"] < at["MPA"])
    compared(tmp_path / "crossed", "tstORDER_1", tmp_path)

    free = elgen(cell_from(tmp_path, "tstORDER_1", CASES / "tstORDER_1" / "free.toml"), tmp_path / "free")
    assert free.returncode == 0, free.stderr
    record = report(tmp_path / "free", "tstORDER_1")
    assert levels(record) == (4, 0, 0)
    assert record["fixed_beforehand"] == []
    compared(tmp_path / "free", "tstORDER_1", tmp_path)


# CLUSTER FLIP (DR35)

def test_flip_files_differ_in_one_mirrored_cluster():
    unflipped = fixed_devices(CASES / "tstFLIP_1" / "unflipped.toml")
    flipped = fixed_devices(CASES / "tstFLIP_1" / "flipped.toml")
    assert len(unflipped) == len(flipped) == 4
    assert {name: unflipped[name] for name in ("MPA", "MPB")} == {name: flipped[name] for name in ("MPA", "MPB")}
    low, high = min(unflipped["MNA"][0], unflipped["MNB"][0]), max(unflipped["MNA"][0], unflipped["MNB"][0])
    for name in ("MNA", "MNB"):
        column, flip = unflipped[name]
        assert flipped[name] == (low + high - column, not flip)


def test_cluster_flip(tmp_path):
    cell = CASES / "tstFLIP_1"
    unflipped, flipped = cell / "unflipped.toml", cell / "flipped.toml"
    run = elgen(cell, tmp_path / "unflipped", "--fixed", unflipped, "--cuts-out", tmp_path / "z3.cuts.json")
    assert run.returncode == 3, run.stdout + run.stderr
    assert "unroutable at 6 sites" in run.stdout
    assert report(tmp_path / "unflipped", "tstFLIP_1")["rounds"] >= 1
    assert json.loads((tmp_path / "z3.cuts.json").read_text())["cuts"]
    for pool in ([], ["--cuts-in", tmp_path / "z3.cuts.json"]):
        run = elgen(cell, tmp_path / "flipped", "--fixed", flipped, *pool)
        assert run.returncode == 0, run.stdout + run.stderr
        assert "routed at 6 sites" in run.stdout

    problem = tmp_path / "unflipped" / "problem" / "tstFLIP_1.json"
    decided = peer("route", "--problem", problem, "--fixed", unflipped, "--connectivity", "cuts",
                   "--cuts-out", tmp_path / "peer.cuts.json")
    assert decided.returncode == 3, decided.stdout + decided.stderr
    assert "route unroutable" in decided.stdout
    assert json.loads((tmp_path / "peer.cuts.json").read_text())["cuts"]
    decided = peer("route", "--problem", problem, "--fixed", flipped, "--connectivity", "cuts",
                   "--cuts-in", tmp_path / "peer.cuts.json")
    assert decided.returncode == 0, decided.stdout + decided.stderr
    assert "route routed" in decided.stdout

    # The full solve: one cluster reads right to left, as in the flipped placement.
    run = elgen(cell, tmp_path / "z3")
    assert run.returncode == 0, run.stderr
    record = report(tmp_path / "z3", "tstFLIP_1")
    assert levels(record) == (5, 0, 0)
    at = columns(record)
    assert (at["MNA"] < at["MNB"]) != (at["MPA"] < at["MPB"])
    compared(tmp_path / "z3", "tstFLIP_1", tmp_path)


# GARBLED CLUSTERS

GARBLED_TOML = [
    ("unknown_device", "tstFLIP_1", "cluster pulldown names MNX, no device of the CDL"),
    ("wrong_row", "tstFLIP_1", "cluster pulldown lists MPB under 'n', but it is a device of the other row"),
    ("two_clusters", "tstFLIP_1", "MPA is in cluster pulldown and in cluster pullup"),
    ("empty_cluster", "tstFLIP_1", "cluster pullup names no device"),
    ("unknown_key", "tstFLIP_1", "unknown key 'flipped' in [[cluster]]"),
    ("named_twice", "tstFLIP_1", "cluster pair is named twice"),
    ("unclustered", "tstSEVEN_1", "a cell above six devices places clusters, and MPX is in none"),
]


@pytest.mark.parametrize("name, cell, message", GARBLED_TOML, ids=[case[0] for case in GARBLED_TOML])
def test_garbled_cluster_refused_by_elgen(name, cell, message, tmp_path):
    cdl = CASES / "garbled" / "tstSEVEN_1.cdl" if cell == "tstSEVEN_1" else None
    folder = cell_from(tmp_path, cell, CASES / "garbled" / f"{name}.toml", cdl)
    run = elgen(folder, tmp_path / "out")
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"{cell}.toml" in run.stderr and message in run.stderr, run.stderr
    assert not (tmp_path / "out").exists()


def _set(index, key, value):
    def change(top):
        top["clusters"][index][key] = value
    return change


GARBLED_JSON = [
    ("missing", lambda top: top.pop("clusters"), "clusters: missing"),
    ("index", _set(0, "n", [0, 9]), "clusters[0].n[1]: 9 is out of range 0..3"),
    ("row", _set(0, "n", [0, 2]), "clusters[0].n: device 2 is a device of the other row"),
    ("twice", _set(1, "n", [1]), "clusters[1].n: device 1 is also in cluster 'pulldown'"),
    ("empty", _set(1, "p", []), "clusters[1]: names no device"),
    ("extra_key", _set(0, "flip", False), "clusters[0]: is not {name, n, p}"),
]


@pytest.fixture(scope="module")
def flip_problem(tmp_path_factory):
    path = tmp_path_factory.mktemp("flip") / "tstFLIP_1.json"
    assert ELGEN.is_file(), f"{ELGEN} is not built"
    run = subprocess.run([ELGEN, "--rules", RULES, "--cell", CASES / "tstFLIP_1", "--problem", path],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return json.loads(path.read_text())


@pytest.mark.parametrize("name, change, message", GARBLED_JSON, ids=[case[0] for case in GARBLED_JSON])
def test_garbled_cluster_refused_by_the_peer(name, change, message, flip_problem, tmp_path):
    assert flip_problem["clusters"] == [{"name": "pulldown", "n": [0, 1], "p": []},
                                        {"name": "pullup", "n": [], "p": [2, 3]}]
    top = copy.deepcopy(flip_problem)
    change(top)
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(top))
    run = peer("solve", path)
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"{path}: {message}" in run.stdout, run.stdout
