"""Placement first on CP-SAT (src/problem-format.md): the peer's own encoding of the search.

The master is the problem without constraint 8, with the density bound. Each placement it proposes
gets a routing call on a second model, the placement behind one assumption a device (and the width
and the access bound behind one each); CP-SAT's sufficient assumptions for infeasibility name what the
placement cut keeps. Both models keep one deterministic budget between them. The peer's proof is its
own search: every master solve that ends a width or the search is INFEASIBLE, and every routing call
is decided; an UNKNOWN anywhere leaves the levels unproven.
"""
from __future__ import annotations

from ortools.sat.python import cp_model

from . import cuts as cutting
from .model import STATUS, Encoding, Search, _level, access_values
from .problem import PeerError, Problem

DECIDED = (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE)


def _better(encoding: Encoding, least: int, total: int):
    # A literal that implies an access above (least, total): least + 1 on every pin, or least on
    # every pin and one more point in all.
    m = encoding.model
    above, more = m.new_bool_var(f"above_{least}_{total}"), m.new_bool_var(f"more_{least}_{total}")
    m.add(encoding.least >= least + 1).only_enforce_if(above)
    m.add(encoding.least >= least).only_enforce_if(more)
    m.add(encoding.total >= total + 1).only_enforce_if(more)
    better = m.new_bool_var(f"better_{least}_{total}")
    m.add_bool_or([above, more]).only_enforce_if(better)
    return better


def _not_better(encoding: Encoding, least: int, total: int):
    # Literals of which one holds when the access is not above (least, total).
    m = encoding.model
    below, same = m.new_bool_var(f"below_{least}_{total}"), m.new_bool_var(f"same_{least}_{total}")
    m.add(encoding.least <= least - 1).only_enforce_if(below)
    m.add(encoding.least <= least).only_enforce_if(same)
    m.add(encoding.total <= total).only_enforce_if(same)
    return [below, same]


class _Budget:
    # One deterministic budget for the master and the routing calls.
    def __init__(self):
        self.total = 0.0

    def spend(self, search: Search, run):
        search.spent = self.total
        code = run()
        self.total = search.spent
        return code


def _add_cut(master: Encoding, cut: cutting.PlacementCut):
    # The placement cut, in the master: some named device elsewhere or flipped the other way, a wider
    # cell, or an access not above the bound.
    m = master.model
    clause = []
    for d, k, flipped in cut.devices:
        clause += [master.choice[d][k].Not(), master.flip[d].Not() if flipped else master.flip[d]]
    if cut.width:
        wider = m.new_bool_var(f"wider_{cut.width}")
        m.add(master.width >= cut.width + 1).only_enforce_if(wider)
        clause.append(wider)
    if cut.least >= 0:
        clause += _not_better(master, cut.least, cut.sum)
    m.add_bool_or(clause)


def _placed(router: Encoding, name: str, d: int, k: int, flipped: bool):
    # A label under which device d stands at its place k, flipped or not.
    m = router.model
    label = m.new_bool_var(name)
    m.add_bool_and([router.choice[d][k], router.flip[d] if flipped else router.flip[d].Not()]).only_enforce_if(label)
    return label


def _holds(router: Encoding, rsearch: Search, budget: _Budget, record: dict, cut: cutting.PlacementCut, i: int) -> int:
    # A placement cut from elsewhere is checked by its condition before it is used: the named devices
    # so placed, every other device free, w <= width and the access above (least, sum) where named,
    # must have no solution.
    m = router.model
    labels = [_placed(router, f"given_{i}_{d}", d, k, flipped) for d, k, flipped in cut.devices]
    if cut.width:
        label = m.new_bool_var(f"given_{i}_width")
        m.add(router.width <= cut.width).only_enforce_if(label)
        labels.append(label)
    if cut.least >= 0:
        labels.append(_better(router, cut.least, cut.sum))
    m.clear_assumptions()
    m.add_assumptions(labels)
    code = budget.spend(rsearch, lambda: rsearch.settle(record))
    if code in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PeerError(f"{router.problem.path}: placement cut {i} of the pool does not hold: its placement routes")
    return code


def solve(problem: Problem, max_deterministic_time: float, connectivity: str, pool=(),
          placement=()) -> tuple[dict, list, list]:
    master = Encoding(problem, "none")
    router = Encoding(problem, connectivity)
    msearch = Search(master, max_deterministic_time, pool)
    rsearch = Search(router, max_deterministic_time, pool)
    budget = _Budget()
    made: list[cutting.PlacementCut] = []
    width_record = _level("width_sites", "min", "infeasible", True)
    counts = {"master_calls": 0, "routing_calls": 0, "placement_cuts": {"unroutable": 0, "no_better_access": 0},
              "width_bound": 0}
    record = {"deterministic_time": 0.0, "seconds": 0.0, "rounds": 0, "cuts": 0}
    have, least, total, width, proved, status = False, 0, 0, 0, True, "infeasible"
    for i, cut in enumerate(placement):
        code = _holds(router, rsearch, budget, record, cut, i)
        if code != cp_model.INFEASIBLE:
            proved, status = False, STATUS[code]
            break
        _add_cut(master, cut)
        made.append(cut)
    domain = master.model.proto.variables[master.width.index].domain
    for sites in range(1, problem.max_sites + 1 if proved else 1):
        domain[0], domain[1] = 1, sites
        while True:
            code = budget.spend(msearch, lambda: msearch.round(record))
            if code == cp_model.INFEASIBLE:
                break
            if code not in DECIDED:
                proved, status = False, STATUS[code]
                break
            counts["master_calls"] += 1
            counts["width_bound"] = counts["width_bound"] or sites
            solver = msearch.solver
            placed = [(next(k for k, pick in enumerate(chosen) if solver.boolean_value(pick)),
                       solver.boolean_value(flip)) for chosen, flip in zip(master.choice, master.flip)]
            # The routing call: each device, the width and the access bound behind a label.
            m = router.model
            call = counts["master_calls"]
            labels = [_placed(router, f"call_{call}_{d}", d, k, flipped) for d, (k, flipped) in enumerate(placed)]
            narrow = m.new_bool_var(f"call_{call}_width")
            m.add(router.width <= sites).only_enforce_if(narrow)
            routed = False
            while True:
                bound = _better(router, least, total) if have else None
                m.clear_assumptions()
                m.add_assumptions(labels + [narrow] + ([bound] if bound is not None else []))
                counts["routing_calls"] += 1
                # A placement that routes is taken at once to its best access: CP-SAT maximises
                # least, then sum, in one objective; the call that follows, above that, gives the cut.
                raise_access = bool(problem.inputs) and not routed
                if raise_access:
                    m.maximize(router.least * (len(problem.access) + 1) + router.total)
                code = budget.spend(rsearch, lambda: rsearch.settle(record))
                if raise_access:
                    m.clear_objective()
                for cut in rsearch.pool:  # connectivity cuts hold in the master too
                    msearch.take(cut)
                if code in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                    if raise_access and code != cp_model.OPTIMAL:
                        proved, status = False, STATUS[code]
                        break
                    have, width, status, routed = True, sites, "optimal", True
                    least, total = access_values(problem, rsearch.nets, rsearch.on)
                    if not problem.inputs:
                        break
                    continue
                if code != cp_model.INFEASIBLE:
                    proved, status = False, STATUS[code]
                    break
                core = set(rsearch.solver.sufficient_assumptions_for_infeasibility())
                cut = cutting.PlacementCut(
                    tuple((d, k, flipped) for d, (k, flipped) in enumerate(placed) if labels[d].Index() in core),
                    sites if narrow.Index() in core else 0,
                    *((least, total) if bound is not None and bound.Index() in core else (-1, -1)))
                _add_cut(master, cut)
                made.append(cut)
                counts["placement_cuts"]["unroutable" if cut.least < 0 else "no_better_access"] += 1
                break
            if not proved:
                break
            if have:
                if not problem.inputs:
                    break
                master.model.add_bool_or([_better(master, least, total)])
        if have or not proved:
            break

    width_record.update(status="optimal" if have and proved else status, proved=proved, value=width if have else None)
    for key in ("deterministic_time", "seconds", "rounds", "cuts"):
        width_record[key] = record[key]
    levels = [width_record]
    if have:  # the access levels come from the search at the width, as the width level's do
        for name, sense, value in (("least_access", "max", least), ("sum_access", "max", total)):
            level = _level(name, sense, "optimal" if proved else status, proved)
            level["value"] = value
            levels.append(level)
    result_status = "optimal" if have and proved else ("infeasible" if proved else "unproven")
    result = {"generated_by": "elbrix.peer", "cell": problem.cell, "problem": str(problem.path),
              "problem_sha256": problem.digest, "status": result_status, "levels": levels, "scheme": "master",
              **counts, "connectivity": connectivity, "max_deterministic_time": max_deterministic_time,
              "deterministic_time": budget.total, "seconds": record["seconds"],
              "rounds": record["rounds"], "cuts": record["cuts"], "cuts_in": msearch.cuts_in}
    return result, list(rsearch.pool), made
