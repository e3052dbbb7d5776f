import hashlib
import json

import pytest

from elbrix.routing.calls import read_elgen, read_peer, same_problem
from elbrix.routing.master import RoutingError

ROUTED = ("elgen: elCONB_1 routed at 4 sites, levels width_sites=4 least_access=0 sum_access=0, "
          "rlimit count 176346+0 of 2000000000, 8 rounds, 39 cuts, 0.186931 s\n")
UNROUTABLE = ("elgen: elCONB_1 unroutable at 4 sites, rlimit count 95000+0 of 2000000000, 3 rounds, 12 cuts, "
              "1.5e-01 s\n"
              "elgen: the unsat core names device:MN device:MP\n")
UNKNOWN = ("elgen: elCONB_1: z3 ended unknown (sat.canceled) in the routing call after rlimit count 2000000000 of "
           "2000000000; nothing written\n")
DIGEST = hashlib.sha256(b"problem").hexdigest()
SPENT = "elgen: elCONB_1: the rlimit count 2000000000 is spent before the routing call; nothing written\n"


def elgen(code, stdout="", stderr="", width=4, rlimit=2_000_000_000):
    return read_elgen(code, stdout, stderr, "elCONB_1", width, rlimit, 7.5)


# ELGEN'S LINE

def test_elgen_decided():
    assert elgen(0, ROUTED) == {"result": "routed", "seconds": 0.186931, "effort": 176346, "cuts": 39, "rounds": 8}
    assert elgen(3, UNROUTABLE) == {"result": "unroutable", "seconds": 0.15, "effort": 95000, "cuts": 12,
                                    "rounds": 3}


def test_elgen_undecided_takes_the_wall_time():
    assert elgen(1, stderr=UNKNOWN) == {"result": "undecided", "seconds": 7.5, "effort": 2_000_000_000, "cuts": 0,
                                        "rounds": 0}
    assert elgen(1, stderr=SPENT)["result"] == "undecided"


@pytest.mark.parametrize("code, stdout, stderr, message", [
    (0, ROUTED.replace("39 cuts", "39 cut"), "", "without exactly one result line"),
    (0, ROUTED.replace("rlimit count 176346+0", "rlimit count 176346"), "", "without exactly one result line"),
    (0, "", "", "without exactly one result line"),
    (0, ROUTED + ROUTED, "", "without exactly one result line"),
    (0, UNROUTABLE, "", "exited 0 but says unroutable"),
    (3, ROUTED, "", "exited 3 but says routed"),
    (0, ROUTED.replace("elCONB_1", "elINV_1"), "", "names elINV_1 at 4 sites"),
    (0, ROUTED.replace("at 4 sites", "at 5 sites"), "", "at 5 sites"),
    (0, ROUTED.replace("of 2000000000", "of 200000000"), "", "of rlimit 200000000"),
    (0, ROUTED.replace("0.186931 s", "1.2.3 s"), "", "are not a number"),
    (1, "", "elgen: cells/elCONB_1/elCONB_1.toml:3: unknown key 'x'", "exited 1: \"elgen: cells"),
    (1, "", UNKNOWN.replace("of 2000000000", "of 5"), "exited 1"),
    (2, "", "usage: elgen", "exited 2"),
    (-9, "", "", "exited -9"),
])
def test_elgen_garbled_fails(code, stdout, stderr, message):
    with pytest.raises(RoutingError, match=message.replace("(", r"\(").replace(".", r"\.")):
        elgen(code, stdout, stderr)


# THE PEER'S RESULT

def peer_record(**changes):
    record = {"generated_by": "elbrix.peer", "cell": "elCONB_1", "problem_sha256": DIGEST, "result": "routed",
              "connectivity": "cuts",
              "deterministic_time": 0.161, "seconds": 1.72, "rounds": 15, "cuts": 62}
    record.update(changes)
    return record


def peer(tmp_path, code, record):
    out = tmp_path / "route.json"
    if record is not None:
        out.write_text(record if isinstance(record, str) else json.dumps(record))
    return read_peer(code, "peer: ...", out, "elCONB_1", DIGEST)


def test_peer_decided_and_not(tmp_path):
    assert peer(tmp_path, 0, peer_record()) == {"result": "routed", "seconds": 1.72, "effort": 0.161, "cuts": 62,
                                                "rounds": 15}
    assert peer(tmp_path, 3, peer_record(result="unroutable"))["result"] == "unroutable"
    assert peer(tmp_path, 1, peer_record(result="unknown", deterministic_time=300.2))["result"] == "undecided"


@pytest.mark.parametrize("code, record, message", [
    (1, None, "wrote no result"),
    (0, '{"cell": "elCONB_1", "result": "rou', "not JSON"),
    (0, "[1, 2]", "not an object"),
    (0, peer_record(result="unroutable"), "does not match exit 0"),
    (3, peer_record(), "does not match exit 3"),
    (0, peer_record(result="accepted"), "does not match exit 0"),
    (0, peer_record(cell="elINV_1"), "cell 'elINV_1' is not elCONB_1"),
    (0, peer_record(problem_sha256=DIGEST[::-1]), "read another problem than elgen"),
    (0, peer_record(seconds=-0.1), "seconds -0.1 is not a count"),
    (0, peer_record(seconds="1.7"), "seconds '1.7' is not a count"),
    (0, peer_record(cuts=1.5), "cuts 1.5 is not a count"),
    (0, peer_record(rounds=True), "rounds True is not a count"),
    (0, {key: value for key, value in peer_record().items() if key != "deterministic_time"},
     "deterministic_time None is not a count"),
    (2, peer_record(), "exited 2"),
])
def test_peer_garbled_fails(tmp_path, code, record, message):
    with pytest.raises(RoutingError, match=message):
        peer(tmp_path, code, record)


def test_both_solvers_read_one_problem(tmp_path):
    path = tmp_path / "problem.json"
    with pytest.raises(RoutingError, match="wrote no problem"):
        same_problem(path, DIGEST)
    path.write_bytes(b"problem")
    same_problem(path, DIGEST)
    path.write_bytes(b"problem ")
    with pytest.raises(RoutingError, match="differs from the problem that the peer reads"):
        same_problem(path, DIGEST)
