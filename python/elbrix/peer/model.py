from __future__ import annotations

import time
from itertools import combinations, product

from ortools.sat.python import cp_model

from .problem import PeerError, Problem

LEVELS = (("width_sites", "min"), ("least_access", "max"), ("sum_access", "max"))
STATUS = {cp_model.OPTIMAL: "optimal", cp_model.FEASIBLE: "feasible",
          cp_model.INFEASIBLE: "infeasible", cp_model.UNKNOWN: "unknown"}


class Encoding:
    def __init__(self, problem: Problem):
        self.problem = p = problem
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
        self.choice = []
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
        arcs = [(edge.a, edge.b, on) for edge, on in zip(p.edges, self.on)] + [(a, b, None) for a, b in p.touch]
        for n in nets:
            self.connect(n, arcs)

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

    def need_width(self, literal, sites: int):
        if sites > 1:
            self.model.add(self.width >= sites).only_enforce_if(literal)

    def literals(self, clause):
        atoms = {"used": self.used, "on": self.on, "flag": self.flag}
        return [atoms[lit.kind][lit.index] if lit.sign else atoms[lit.kind][lit.index].Not() for lit in clause]

    def connect(self, net: int, arcs):
        # Single-commodity flow: the root supplies one unit for each used node of the net and every
        # used node takes one, on arcs whose ends both carry the net. A fixed node serves as the root.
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
        supply = {}
        if fixed:
            supply[fixed[0]] = m.new_int_var(0, bound, f"supply_{net}")
        else:
            roots = []
            for v in members:
                root = m.new_bool_var(f"root_{net}_{v}")
                m.add_implication(root, self.carry[v][net])
                supply[v] = m.new_int_var(0, bound, f"supply_{net}_{v}")
                m.add(supply[v] == 0).only_enforce_if(root.Not())
                roots.append(root)
            m.add_at_most_one(roots)
        for v in members:
            m.add(sum(inflow[v]) - sum(outflow[v]) == self.carry[v][net] - supply.get(v, 0))


def solve(problem: Problem, max_deterministic_time: float) -> dict:
    encoding = Encoding(problem)
    model = encoding.model
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 0

    def attempt(level: dict) -> int:
        solver.parameters.max_deterministic_time = max(max_deterministic_time - level["deterministic_time"], 0.0)
        start = time.monotonic()
        code = solver.solve(model)
        level["seconds"] += time.monotonic() - start
        level["deterministic_time"] += solver.deterministic_time
        if code == cp_model.MODEL_INVALID:
            raise PeerError(f"{problem.path}: CP-SAT refuses the model ({model.validate()})")
        return code

    def hint():
        model.clear_hints()
        for index in range(len(model.proto.variables)):
            variable = model.get_int_var_from_proto_index(index)
            model.add_hint(variable, solver.value(variable))

    # WIDTH
    # Widths are tried upwards as feasibility checks. CP-SAT refutes the small ones in presolve,
    # while minimising w directly can take many times longer to prove the same optimum.
    # The domain of w is narrowed in place, which also holds the level for the next ones.
    level = {"name": "width_sites", "sense": "min", "value": None, "proved": True, "status": "infeasible",
             "deterministic_time": 0.0, "seconds": 0.0}
    domain = model.proto.variables[encoding.width.index].domain
    for sites in range(1, problem.max_sites + 1):
        domain[0] = domain[1] = sites
        code = attempt(level)
        if code in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            level.update(value=sites, status="optimal")
            hint()
            break
        if code != cp_model.INFEASIBLE:
            level.update(proved=False, status=STATUS[code])
            break
    levels = [level]

    # ACCESS
    for (name, sense), objective in zip(LEVELS[1:], (encoding.least, encoding.total)):
        if levels[-1]["status"] != "optimal":
            break
        model.maximize(objective)
        level = {"name": name, "sense": sense, "value": None, "proved": False, "status": "unknown",
                 "deterministic_time": 0.0, "seconds": 0.0}
        code = attempt(level)
        level.update(status=STATUS[code], proved=code == cp_model.OPTIMAL)
        if code in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            level["value"] = round(solver.objective_value)
        levels.append(level)
        if code == cp_model.OPTIMAL:
            model.add(objective == level["value"])
            hint()

    if len(levels) == len(LEVELS) and levels[-1]["proved"]:
        status = "optimal"
    elif levels[0]["status"] == "infeasible":
        status = "infeasible"
    else:
        status = "unproven"
    return {"generated_by": "elbrix.peer", "cell": problem.cell, "problem": str(problem.path),
            "problem_sha256": problem.digest, "status": status,
            "max_deterministic_time": max_deterministic_time, "levels": levels,
            "deterministic_time": sum(level["deterministic_time"] for level in levels),
            "seconds": sum(level["seconds"] for level in levels)}
