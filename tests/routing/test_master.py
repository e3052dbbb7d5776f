from functools import cache
from itertools import combinations, product
from pathlib import Path

import pytest

from elbrix.peer import fixed
from elbrix.peer.problem import load
from elbrix.routing.__main__ import main
from elbrix.routing.master import Master, Placement, RoutingError, fixed_toml, read_placement

FORBIDDEN = {0, 1, 3, 4}
TIE = [("MN", "n", "HI", "VGND", "LO"), ("MP", "p", "LO", "VPWR", "HI")]
SHARE = [("MN1", "n", "A", "VGND", "Y"), ("MN2", "n", "A", "Y", "VGND"), ("MP1", "p", "A", "VPWR", "Y")]
TWINS = [("MNA", "n", "G", "A", "M"), ("MNB", "n", "G", "A", "M"), ("MP", "p", "S", "M", "M")]


# THE RULES, STATED AGAIN BY BRUTE FORCE

@cache
def contacts_fit(gates: frozenset, max_sites: int, width: int, licons: frozenset) -> bool:
    # Some set of free poly columns joins the gates into runs of one net each, and each run takes a
    # licon with no two licons one or two columns apart.
    gate_at = dict(gates)
    usable = [k for k in range(1, 2 * max_sites - 1) if (k + 1) // 2 + 1 <= width]
    free = [k for k in usable if k not in gate_at]
    for size in range(len(free) + 1):
        for extra in combinations(free, size):
            used = sorted(set(gate_at) | set(extra))
            runs, run = [], [used[0]]
            for k in used[1:]:
                if k == run[-1] + 1:
                    run.append(k)
                else:
                    runs.append(run)
                    run = [k]
            runs.append(run)
            if any(len({gate_at[k] for k in run if k in gate_at}) > 1 for run in runs):
                continue
            choices = [[k for k in run if k in licons] for run in runs]
            for pick in product(*choices):
                if all(abs(a - b) >= 3 for a, b in combinations(pick, 2)):
                    return True
    return False


def obeys(devices, max_sites: int, width: int, licons, placement: Placement) -> bool:
    contact, gate_at = {}, {}
    for (_, row, gate, source, drain), g, flip in zip(devices, placement.columns, placement.flips):
        if not 2 <= g <= 2 * max_sites - 3 or g // 2 + 2 > width:
            return False
        left, right = (drain, source) if flip else (source, drain)
        for half, net in ((2 * g - 1, left), (2 * g + 3, right)):
            if contact.setdefault((row, half), net) != net:
                return False
        if gate_at.setdefault(g, gate) != gate:
            return False
    for (one, g1), (two, g2) in combinations(zip(devices, placement.columns), 2):
        if one[1] == two[1] and abs(g1 - g2) in FORBIDDEN:
            return False
    return contacts_fit(frozenset(gate_at.items()), max_sites, width, frozenset(licons))


def canonical(devices, placement: Placement) -> Placement:
    columns, flips = list(placement.columns), list(placement.flips)
    groups = {}
    for d, device in enumerate(devices):
        groups.setdefault(device[1:], []).append(d)
    for group in groups.values():
        for d, (g, flip) in zip(group, sorted((columns[d], flips[d]) for d in group)):
            columns[d], flips[d] = g, flip
    for d, device in enumerate(devices):
        if device[3] == device[4]:
            flips[d] = False
    return Placement(placement.width, tuple(columns), tuple(flips))


def every(devices, max_sites: int, width: int, licons=None) -> set:
    licons = set(range(1, 2 * max_sites - 1)) if licons is None else set(licons)
    columns = range(2, 2 * max_sites - 2)
    found = set()
    for place in product(columns, repeat=len(devices)):
        for flips in product((False, True), repeat=len(devices)):
            placement = Placement(width, place, flips)
            if obeys(devices, max_sites, width, licons, placement):
                found.add(canonical(devices, placement))
    return found


# ENUMERATION

@pytest.mark.parametrize("devices, max_sites, width, licons, expected", [
    (TIE, 4, 4, None, 24),
    (TIE, 5, 4, None, 24),
    (TIE, 4, 4, {1, 2, 6}, None),
    (SHARE, 4, 4, None, 64),
    (TWINS, 5, 5, None, 20),
])
def test_every_placement_and_no_other(line, devices, max_sites, width, licons, expected):
    master = Master(line(devices, max_sites, licons), width, 60)
    found = master.enumerate(10_000)
    assert len(found) == len(set(found))
    assert set(found) == every(devices, max_sites, width, licons)
    if expected is not None:
        assert len(found) == expected
    assert master.enumerate(1) == []


def test_enumeration_blocks_repeats(line):
    master = Master(line(TIE, 4), 4, 60)
    first = master.enumerate(5)
    rest = master.enumerate(100)
    assert len(first) == 5 and len(rest) == 19
    assert not set(first) & set(rest)
    for placement in first:
        assert not master.check(placement)


def test_width_with_no_placement(line):
    # Two gates of different nets in one row need five columns or two with a shared contact whose nets
    # disagree, and at 3 sites the columns are 2 and 3 alone.
    problem = line([("MN1", "n", "A", "X", "Y"), ("MN2", "n", "B", "U", "V")], 3)
    assert Master(problem, 3, 60).enumerate(20) == []


# EACH RULE AT ITS LIMIT

def test_forbidden_distances(line):
    problem = line([("MN1", "n", "A", "X", "Y"), ("MN2", "n", "A", "U", "V")], 6)
    master = Master(problem, 6, 60)
    for g2, accepted in ((4, False), (5, False), (6, False), (7, True)):
        assert master.check(Placement(6, (2, g2), (False, False))) is accepted, g2


def test_width_limits_the_columns(line):
    problem = line([("MN", "n", "A", "X", "Y")], 6)
    master = Master(problem, 4, 60)
    assert master.check(Placement(4, (5,), (False,)))
    assert not master.check(Placement(4, (6,), (False,)))


def test_one_net_a_poly_column(line):
    problem = line([("MN", "n", "A", "X", "Y"), ("MP", "p", "B", "U", "V")], 5)
    master = Master(problem, 5, 60)
    assert not master.check(Placement(5, (3, 3), (False, False)))
    assert not master.check(Placement(5, (3, 4), (False, False)))
    assert master.check(Placement(5, (3, 5), (False, False)))
    same = line([("MN", "n", "A", "X", "Y"), ("MP", "p", "A", "U", "V")], 5, name="same")
    assert Master(same, 5, 60).check(Placement(5, (3, 4), (False, False)))


@pytest.mark.parametrize("licons, accepted", [({3, 5}, False), ({3, 6}, True)])
def test_licons_apart(line, licons, accepted):
    # Gates A at 3 and B at 5 leave poly:4 unused, so A's run ends at 3 and B's starts at 5.
    problem = line([("MN", "n", "A", "X", "Y"), ("MP", "p", "B", "U", "V")], 5, licons)
    assert Master(problem, 5, 60).check(Placement(5, (3, 5), (False, False))) is accepted


def test_every_run_holds_a_licon(line):
    # Alone, the gate at 2 reaches the licon at 6 over free poly. B's gate at 4 cuts that run off, and
    # a licon at 1 serves it again.
    devices = [("MN", "n", "A", "X", "Y"), ("MP", "p", "B", "U", "V")]
    alone = line(devices[:1], 5, {6}, name="alone")
    assert Master(alone, 5, 60).check(Placement(5, (2,), (False,)))
    cut = line(devices, 5, {6}, name="cut")
    assert not Master(cut, 5, 60).check(Placement(5, (2, 4), (False, False)))
    served = line(devices, 5, {1, 6}, name="served")
    assert Master(served, 5, 60).check(Placement(5, (2, 4), (False, False)))


def test_shared_contact_nets(line):
    problem = line([("MN1", "n", "A", "VGND", "Y"), ("MN2", "n", "B", "VGND", "Z")], 5)
    master = Master(problem, 5, 60)
    assert not master.check(Placement(5, (2, 4), (False, False)))
    assert master.check(Placement(5, (2, 4), (True, False)))


def test_twins_and_same_net_flips_are_one_placement(line):
    master = Master(line(TWINS, 5), 5, 60)
    assert master.check(Placement(5, (7, 2, 4), (False, True, True)))
    master.block(Placement(5, (2, 7, 4), (True, False, False)))
    assert not master.check(Placement(5, (7, 2, 4), (False, True, True)))


# INPUTS AND LIMITS

def test_limits_refused(line):
    problem = line(TIE, 4)
    for width in (0, 5):
        with pytest.raises(RoutingError, match="out of range 1..4"):
            Master(problem, width, 60)
    with pytest.raises(RoutingError, match="not positive"):
        Master(problem, 4, 0)


def test_spent_limit_is_an_error(line):
    master = Master(line(SHARE, 8), 8, 1e-9)
    with pytest.raises(RoutingError, match="ended UNKNOWN"):
        master.enumerate(1)


def test_names_other_than_elgen_refused():
    hand = load(Path(__file__).resolve().parents[2] / "tests" / "cases" / "peer" / "problem" / "hand.json")
    with pytest.raises(RoutingError, match="has its gate on poly_c0, not poly:0"):
        Master(hand, 2, 60)


def test_fixed_assignment_round_trip(line, tmp_path):
    problem = line(SHARE, 5)
    for placement in Master(problem, 5, 60).enumerate(3):
        path = tmp_path / "placement.toml"
        path.write_text(fixed_toml(problem, placement, "# Generated by the test."))
        assert fixed.load(path, problem).routing is None
        assert read_placement(path, problem) == placement


def test_cli(line, tmp_path, capsys):
    problem = line(TIE, 4)
    assert main(["master", "--problem", str(problem.path), "--width", "4", "--count", "3",
                 "--out", str(tmp_path / "out")]) == 0
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == \
        ["master-01.toml", "master-02.toml", "master-03.toml"]
    assert "3 master placements" in capsys.readouterr().out
    garbled = Path(__file__).resolve().parents[2] / "tests" / "cases" / "peer" / "problem" / "garbled.json"
    for problem_path in (garbled, tmp_path / "absent.json"):
        assert main(["master", "--problem", str(problem_path), "--width", "4", "--count", "3",
                     "--out", str(tmp_path / "again")]) == 1
        assert capsys.readouterr().out.startswith("routing: ")
