from __future__ import annotations

import time
from itertools import combinations, product

from ortools.sat.python import cp_model

from . import cuts as cutting
from .fixed import Fixed
from .problem import PeerError, Problem

LEVELS = (("width_sites", "min"), ("least_access", "max"), ("sum_access", "max"))
STATUS = {cp_model.OPTIMAL: "optimal", cp_model.FEASIBLE: "feasible",
          cp_model.INFEASIBLE: "infeasible", cp_model.UNKNOWN: "unknown"}
CONNECTIVITY = ("flow", "cuts")
DEFAULT_CONNECTIVITY = "flow"


class Encoding:
    # With cuts the model leaves out constraint 8 and is exact only under Search, which adds cuts
    # round by round. The flow is the default here because it is exact on its own. "none" leaves
    # out constraint 8 for good: the master of the placement-first search, which holds the density
    # bound instead.
    def __init__(self, problem: Problem, connectivity: str = "flow"):
        if connectivity not in CONNECTIVITY + ("none",):
            raise PeerError(f"connectivity {connectivity!r} is not one of {', '.join(CONNECTIVITY)}")
        self.problem = p = problem
        self.connectivity = connectivity
        self.model = m = cp_model.CpModel()
        nets = range(1, len(p.nets) + 1)
        self.width = m.new_int_var(1, p.max_sites, "width")

        # NET OF EACH NODE
        # carry[v][n] stands for net(v) = n, and carry[v][0] for not used(v).
        self.used = [m.new_bool_var(f"used_{v}") for v in range(len(p.nodes))]
        self.carry = []
        for v, node in enumerate(p.nodes):
            row = [self.used[v].Not()] + [m.new_bool_var(f"net_{v}_{n}") for n in nets]
            m.add(sum(row[1:]) == self.used[v])
            if node.net:
                m.add(row[node.net] == 1)
            self.need_width(self.used[v], node.min_sites)
            self.carry.append(row)

        # EDGES AND FLAGS
        self.on = [m.new_bool_var(f"on_{e}") for e in range(len(p.edges))]
        for on, edge in zip(self.on, p.edges):
            self.need_width(on, edge.min_sites)
            m.add_implication(on, self.used[edge.a])
            m.add_implication(on, self.used[edge.b])
            for n in nets:
                m.add(self.carry[edge.a][n] == self.carry[edge.b][n]).only_enforce_if(on)
        self.flag = [m.new_bool_var(f"flag_{f}") for f in range(len(p.flags))]
        for flag, record in zip(self.flag, p.flags):
            self.need_width(flag, record.min_sites)

        # TOUCHING PAIRS AND CLAUSES
        for a, b in p.touch:
            for n in nets:
                m.add_bool_or([self.carry[a][n].Not(), self.used[b].Not(), self.carry[b][n]])
                m.add_bool_or([self.carry[b][n].Not(), self.used[a].Not(), self.carry[a][n]])
        for clause in p.clauses:
            m.add_bool_or(self.literals(clause))

        # DEVICES
        self.choice, self.flip = [], []
        for d, device in enumerate(p.devices):
            flip = m.new_bool_var(f"flip_{d}")
            chosen = [m.new_bool_var(f"place_{d}_{k}") for k in range(len(device.places))]
            m.add_exactly_one(chosen)
            for pick, place in zip(chosen, device.places):
                self.need_width(pick, place.min_sites)
                m.add_implication(pick, self.carry[place.gate_node][device.gate])
                left, right = self.carry[place.left_node], self.carry[place.right_node]
                m.add_bool_and([left[device.source], right[device.drain]]).only_enforce_if([pick, flip.Not()])
                m.add_bool_and([left[device.drain], right[device.source]]).only_enforce_if([pick, flip])
                for clause in place.requires:
                    m.add_bool_or(self.literals(clause)).only_enforce_if(pick)
            self.choice.append(chosen)
            self.flip.append(flip)

        # CLUSTERS (constraint 9), on each device's gate column
        self.col = []
        for d, device in enumerate(p.devices):
            columns = [place.gate_column for place in device.places]
            col = m.new_int_var(min(columns), max(columns), f"col_{d}")
            m.add(col == sum(column * pick for column, pick in zip(columns, self.choice[d])))
            self.col.append(col)
        for k, cluster in enumerate(p.clusters):
            flipped = m.new_bool_var(f"cflip_{k}")
            for order in (cluster.n, cluster.p):
                for a, b in zip(order, order[1:]):
                    m.add(self.col[a] < self.col[b]).only_enforce_if(flipped.Not())
                    m.add(self.col[a] > self.col[b]).only_enforce_if(flipped)
        for (i, one), (j, other) in combinations(enumerate(p.clusters), 2):
            before = m.new_bool_var(f"before_{i}_{j}")
            for x, y in product(one.n + one.p, other.n + other.p):
                m.add(self.col[x] < self.col[y]).only_enforce_if(before)
                m.add(self.col[y] < self.col[x]).only_enforce_if(before.Not())

        # ROWS
        for d1, d2 in combinations(range(len(p.devices)), 2):
            row = p.devices[d1].row
            if p.devices[d2].row != row:
                continue
            for (k1, place1), (k2, place2) in product(enumerate(p.devices[d1].places),
                                                      enumerate(p.devices[d2].places)):
                if abs(place1.gate_column - place2.gate_column) in p.forbidden[row]:
                    m.add_bool_or([self.choice[d1][k1].Not(), self.choice[d2][k2].Not()])

        # CONNECTIVITY
        if connectivity == "flow":
            arcs = [(edge.a, edge.b, on) for edge, on in zip(p.edges, self.on)] + [(a, b, None) for a, b in p.touch]
            for n in nets:
                self.connect(n, arcs)
        elif connectivity == "none":
            self.density()

        # ACCESS POINTS
        # A hit implies its conditions but not the converse: both access levels maximise, and a pin
        # only needs some hit.
        hits_of = {net: [] for net in p.pins}
        for i, point in enumerate(p.access):
            hit = m.new_bool_var(f"access_{i}")
            m.add_implication(hit, self.carry[point.node][point.net])
            m.add_implication(hit, self.carry[point.met1][0])
            for kind, lists in (("pad", point.pads), ("stub", point.stubs)):
                clear = [m.new_bool_var(f"access_{i}_{kind}_{k}") for k in range(len(lists))]
                for aux, edges in zip(clear, lists):
                    for e in edges:
                        m.add_implication(aux, self.on[e].Not())
                m.add_bool_or(clear).only_enforce_if(hit)
            hits_of[point.net].append(hit)
        for net in p.pins:
            m.add_bool_or(hits_of[net])
        self.count = {net: hits_of[net] for net in p.inputs}
        self.least = m.new_int_var(0, len(p.access) if p.inputs else 0, "least")
        for hits in self.count.values():
            m.add(self.least <= sum(hits))
        self.total = m.new_int_var(0, len(p.access), "total")
        m.add(self.total == sum(sum(hits) for hits in self.count.values()))

    def density(self):
        # The density bound (src/problem-format.md, placement first): at every line between two
        # consecutive abscissae of the nodes that are not rails, a net with no fixed node that has
        # a used node on each side has an arc across the line that carries it.
        m, p = self.model, self.problem
        xs = sorted({node.x for node in p.nodes if node.layer != "rail"})
        at = [xs.index(node.x) if node.layer != "rail" else -1 for node in p.nodes]
        fixed = {node.net for node in p.nodes if node.net}
        arcs = [(edge.a, edge.b, on) for edge, on in zip(p.edges, self.on)] + [(a, b, None) for a, b in p.touch]
        arcs = [(a, b, on) for a, b, on in arcs
                if at[a] >= 0 and at[b] >= 0 and at[a] != at[b] and not p.nodes[a].net and not p.nodes[b].net]
        for n in range(1, len(p.nets) + 1):
            if n in fixed:
                continue
            here = [[] for _ in xs]
            for v, node in enumerate(p.nodes):
                if at[v] >= 0 and not node.net:
                    here[at[v]].append(self.carry[v][n])
            west, east = [], [None] * len(xs)
            for i in range(len(xs)):
                side = m.new_bool_var(f"west_{n}_{i}")
                for lit in here[i] + west[-1:]:
                    m.add_implication(lit, side)
                west.append(side)
            for i in reversed(range(len(xs))):
                side = m.new_bool_var(f"east_{n}_{i}")
                for lit in here[i] + ([east[i + 1]] if i + 1 < len(xs) else []):
                    m.add_implication(lit, side)
                east[i] = side
            carries = []
            for a, b, on in arcs:
                carry = m.new_bool_var(f"carries_{n}_{a}_{b}")
                m.add_implication(carry, self.carry[a][n])
                m.add_implication(carry, self.carry[b][n])
                if on is not None:
                    m.add_implication(carry, on)
                carries.append((min(at[a], at[b]), max(at[a], at[b]), carry))
            for i in range(len(xs) - 1):
                m.add_bool_or([west[i].Not(), east[i + 1].Not()]
                              + [carry for low, high, carry in carries if low <= i < high])

    def fix_width(self, sites: int):
        domain = self.model.proto.variables[self.width.index].domain
        domain[0] = domain[1] = sites

    def fix(self, fixed: Fixed):
        m = self.model
        self.fix_width(fixed.width)
        for chosen, flip, places, flipped in zip(self.choice, self.flip, fixed.places, fixed.flips):
            m.add_bool_and([pick.Not() for k, pick in enumerate(chosen) if k not in places])
            m.add_bool_and([flip if flipped else flip.Not()])
        routing = fixed.routing
        if routing is None:
            return
        m.add_bool_and([row[net] for row, net in zip(self.carry, routing.nets)])
        m.add_bool_and([on if e in routing.edges else on.Not() for e, on in enumerate(self.on)])
        m.add_bool_and([flag if f in routing.flags else flag.Not() for f, flag in enumerate(self.flag)])

    def add_cut(self, cut: cutting.Cut):
        carry = self.carry
        self.model.add_bool_or([carry[cut.u][cut.net].Not(), carry[cut.v][cut.net].Not()]
                               + [self.on[e] for e in cut.edges] + [carry[b][cut.net] for b in cut.outside])

    def solution(self, solver: cp_model.CpSolver):
        nets = [next((n for n in range(1, len(row)) if solver.boolean_value(row[n])), 0) for row in self.carry]
        on = [solver.boolean_value(on) for on in self.on]
        terminals = set()
        for device, chosen in zip(self.problem.devices, self.choice):
            for place, pick in zip(device.places, chosen):
                if solver.boolean_value(pick):
                    terminals |= {place.gate_node, place.left_node, place.right_node}
        return nets, on, frozenset(terminals)

    def need_width(self, literal, sites: int):
        if sites > 1:
            self.model.add(self.width >= sites).only_enforce_if(literal)

    def literals(self, clause):
        atoms = {"used": self.used, "on": self.on, "flag": self.flag}
        return [atoms[lit.kind][lit.index] if lit.sign else atoms[lit.kind][lit.index].Not() for lit in clause]

    def connect(self, net: int, arcs):
        # Single-commodity flow: the root supplies one unit for each used node of the net and every
        # used node takes one, on arcs whose ends both carry the net. The root is a fixed node of the
        # net, or else the first device's terminal on the net at its chosen place. A root free to
        # move multiplies every layout by its number of nodes (elINV_1 took 14 s instead of 3 s).
        m, p = self.model, self.problem
        members = [v for v, node in enumerate(p.nodes) if node.net in (0, net)]
        if not members:
            return
        bound = len(members)
        inflow = {v: [] for v in members}
        outflow = {v: [] for v in members}
        for a, b, on in arcs:
            if a == b or a not in inflow or b not in inflow:
                continue
            for tail, head in ((a, b), (b, a)):
                flow = m.new_int_var(0, bound - 1, f"flow_{net}_{tail}_{head}")
                for gate in (self.carry[tail][net], self.carry[head][net]) + ((on,) if on is not None else ()):
                    m.add(flow == 0).only_enforce_if(gate.Not())
                outflow[tail].append(flow)
                inflow[head].append(flow)

        fixed = [v for v in members if p.nodes[v].net == net]
        anchor = next((d for d, device in enumerate(p.devices)
                       if net in (device.gate, device.source, device.drain)), None)
        supply, roots = {}, []

        def root_at(v: int):
            root = m.new_bool_var(f"root_{net}_{v}")
            m.add_implication(root, self.carry[v][net])
            supply[v] = m.new_int_var(0, bound, f"supply_{net}_{v}")
            m.add(supply[v] == 0).only_enforce_if(root.Not())
            roots.append(root)
            return root

        if fixed:
            supply[fixed[0]] = m.new_int_var(0, bound, f"supply_{net}")
        elif anchor is not None:
            device = p.devices[anchor]
            picks_at: dict[int, list] = {}
            for place, pick in zip(device.places, self.choice[anchor]):
                nodes = ([place.gate_node] if device.gate == net else []) \
                    + ([place.left_node, place.right_node] if net in (device.source, device.drain) else [])
                for v in nodes:
                    picks_at.setdefault(v, []).append(pick)
            for v, picks in picks_at.items():
                if v in inflow:
                    m.add_bool_or(picks).only_enforce_if(root_at(v))
            m.add_exactly_one(roots)
        else:
            for v in members:
                root_at(v)
            m.add_at_most_one(roots)
        for v in members:
            m.add(sum(inflow[v]) - sum(outflow[v]) == self.carry[v][net] - supply.get(v, 0))


def access_values(problem: Problem, nets: list[int], on: list[bool]) -> tuple[int, int]:
    counts = {net: 0 for net in problem.inputs}
    for point in problem.access:
        if point.net in counts and nets[point.node] == point.net and not nets[point.met1] \
                and any(not any(on[e] for e in edges) for edges in point.pads) \
                and any(not any(on[e] for e in edges) for edges in point.stubs):
            counts[point.net] += 1
    return min(counts.values(), default=0), sum(counts.values())


class Search:
    # Rounds of CP-SAT on one model, sharing one deterministic budget. With cuts, a solution counts
    # only once every net is in one piece; until then its cuts are added and the round is repeated.
    def __init__(self, encoding: Encoding, limit: float, pool=()):
        self.encoding = encoding
        self.problem = encoding.problem
        self.limit = limit
        self.spent = 0.0
        self.pool: list[cutting.Cut] = []
        self.known: set[cutting.Cut] = set()
        for cut in pool:
            self.take(cut)
        self.cuts_in = len(self.pool)
        self.solver = cp_model.CpSolver()
        self.solver.parameters.num_workers = 1
        self.solver.parameters.random_seed = 0
        self.incumbent: list[int] | None = None  # every variable of the last connected solution
        self.nets: list[int] = []
        self.on: list[bool] = []

    def take(self, cut: cutting.Cut) -> bool:
        if cut in self.known:
            return False
        self.known.add(cut)
        self.pool.append(cut)
        self.encoding.add_cut(cut)
        return True

    def round(self, record: dict) -> int:
        left = self.limit - self.spent
        if left <= 0:
            return cp_model.UNKNOWN
        model = self.encoding.model
        model.clear_hints()
        if self.incumbent is not None:
            hint = model.proto.solution_hint
            hint.vars.extend(range(len(self.incumbent)))
            hint.values.extend(self.incumbent)
        elif self.encoding.connectivity == "cuts":
            # Until a connected solution is known, an empty layout is hinted: left to itself CP-SAT
            # scatters islands of nets over the free nodes, and each island costs a round.
            encoding = self.encoding
            free = [used for used, node in zip(encoding.used, self.problem.nodes) if not node.net]
            for variable in free + encoding.on + encoding.flag:
                model.add_hint(variable, 0)
        self.solver.parameters.max_deterministic_time = left
        start = time.monotonic()
        code = self.solver.solve(model)
        record["seconds"] += time.monotonic() - start
        record["deterministic_time"] += self.solver.deterministic_time
        record["rounds"] += 1
        self.spent += self.solver.deterministic_time
        if code == cp_model.MODEL_INVALID:
            raise PeerError(f"{self.problem.path}: CP-SAT refuses the model ({model.validate()})")
        return code

    def settle(self, record: dict, objective: cp_model.IntVar | None = None) -> int:
        while True:
            code = self.round(record)
            if code not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                return code
            if objective is not None and code == cp_model.OPTIMAL:
                # A relaxation's optimum bounds that of every tighter one, so the maximised
                # objective is capped at it before the next round.
                domain = self.encoding.model.proto.variables[objective.index].domain
                domain[1] = min(domain[1], round(self.solver.objective_value))
            nets, on, terminals = self.encoding.solution(self.solver)
            found = cutting.build(self.problem, nets, on, terminals)
            if not found:
                self.nets, self.on = nets, on
                self.incumbent = list(self.solver.response_proto.solution)
                return code
            if self.encoding.connectivity == "flow":
                raise PeerError(f"{self.problem.path}: the flow left net {found[0].net} in pieces")
            for cut in found:
                if not self.take(cut):
                    raise PeerError(f"{self.problem.path}: CP-SAT broke a cut of net {cut.net} that it was given")
            record["cuts"] += len(found)


def _level(name: str, sense: str, status: str, proved: bool) -> dict:
    return {"name": name, "sense": sense, "value": None, "proved": proved, "status": status,
            "deterministic_time": 0.0, "seconds": 0.0, "rounds": 0, "cuts": 0}


def _totals(search: Search, records: list[dict]) -> dict:
    return {"connectivity": search.encoding.connectivity, "max_deterministic_time": search.limit,
            "deterministic_time": sum(record["deterministic_time"] for record in records),
            "seconds": sum(record["seconds"] for record in records),
            "rounds": sum(record["rounds"] for record in records),
            "cuts": sum(record["cuts"] for record in records), "cuts_in": search.cuts_in}


def solve(problem: Problem, max_deterministic_time: float, connectivity: str = DEFAULT_CONNECTIVITY,
          pool=()) -> tuple[dict, list[cutting.Cut]]:
    encoding = Encoding(problem, connectivity)
    model = encoding.model
    search = Search(encoding, max_deterministic_time, pool)

    # WIDTH
    # Widths are tried upwards as feasibility checks. CP-SAT refutes the small ones in presolve,
    # while minimising w directly can take many times longer to prove the same optimum.
    # The domain of w is narrowed in place, which also holds the level for the next ones.
    level = _level("width_sites", "min", "infeasible", True)
    for sites in range(1, problem.max_sites + 1):
        encoding.fix_width(sites)
        code = search.settle(level)
        if code in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            level.update(value=sites, status="optimal")
            break
        if code != cp_model.INFEASIBLE:
            level.update(proved=False, status=STATUS[code])
            break
    levels = [level]

    # ACCESS
    # A level's value counts only from a round whose solution is connected, so an optimum proved
    # before the last cuts is proved again with them.
    for (name, sense), objective in zip(LEVELS[1:], (encoding.least, encoding.total)):
        if levels[-1]["status"] != "optimal":
            break
        level = _level(name, sense, "unknown", False)
        if not problem.inputs or (name == "sum_access" and len(problem.inputs) == 1):
            # Without inputs both levels are 0, and with one the sum is the least count, held at
            # its optimum; the solution of the level before stands for either.
            level.update(value=levels[-1]["value"] if problem.inputs else 0, status="optimal", proved=True)
            levels.append(level)
            continue
        model.maximize(objective)
        code = search.settle(level, objective)
        level.update(status=STATUS[code], proved=code == cp_model.OPTIMAL)
        if code in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            level["value"] = round(search.solver.objective_value)
        levels.append(level)
        if code == cp_model.OPTIMAL:
            model.add(objective == level["value"])

    if len(levels) == len(LEVELS) and levels[-1]["proved"]:
        status = "optimal"
    elif levels[0]["status"] == "infeasible":
        status = "infeasible"
    else:
        status = "unproven"
    result = {"generated_by": "elbrix.peer", "cell": problem.cell, "problem": str(problem.path),
              "problem_sha256": problem.digest, "status": status, "levels": levels, **_totals(search, levels)}
    return result, search.pool


def route(problem: Problem, fixed: Fixed, max_deterministic_time: float,
          connectivity: str = DEFAULT_CONNECTIVITY, pool=()) -> tuple[dict, list[cutting.Cut]]:
    encoding = Encoding(problem, connectivity)
    encoding.fix(fixed)
    search = Search(encoding, max_deterministic_time, pool)
    record = {"deterministic_time": 0.0, "seconds": 0.0, "rounds": 0, "cuts": 0}
    code = search.settle(record)

    whole = fixed.routing is not None
    if code in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        verdict = "accepted" if whole else "routed"
    elif code == cp_model.INFEASIBLE:
        verdict = "refused" if whole else "unroutable"
    else:
        verdict = "unknown"
    result = {"generated_by": "elbrix.peer", "cell": problem.cell, "problem": str(problem.path),
              "problem_sha256": problem.digest, "fixed": str(fixed.path), "result": verdict,
              **_totals(search, [record])}
    if verdict in ("routed", "accepted"):
        result["least_access"], result["sum_access"] = access_values(problem, search.nets, search.on)
    return result, search.pool
