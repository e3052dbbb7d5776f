from __future__ import annotations

import re
import time
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from ortools.sat.python import cp_model

from elbrix.peer import fixed as fixing
from elbrix.peer.problem import Problem

POLY = re.compile(r"poly:(\d+)$")
LICON = re.compile(r"licon:(\d+)$")
FIXED_FORMAT = "elbrix-fixed-assignment/1"


class RoutingError(Exception):
    pass


@dataclass(frozen=True)
class Placement:
    width: int
    columns: tuple[int, ...]  # per device, its gate column
    flips: tuple[bool, ...]


class Master:
    # The grid problem cut down to what a placement alone decides. Every constraint kept here holds in
    # every layout of the problem, so a placement that the master refuses cannot be routed, while one
    # that it accepts may still be unroutable.
    def __init__(self, problem: Problem, width: int, limit: float):
        if not 1 <= width <= problem.max_sites:
            raise RoutingError(f"{problem.path}: width {width} is out of range 1..{problem.max_sites}")
        if not limit > 0:
            raise RoutingError(f"deterministic time limit {limit} is not positive")
        self.problem = p = problem
        self.width = width
        self.limit = limit
        self.spent = 0.0
        self.seconds = 0.0
        self.model = m = cp_model.CpModel()
        self.poly, self.licon, self.beside = self.columns()

        # HELD NODES AND EDGES
        # Poly, the ends of every licon and every place's terminals. An edge or pair is held when both
        # of its nodes are, a clause when every atom is.
        held = set(self.poly.values())
        held |= {v for e in self.licon.values() for v in (p.edges[e].a, p.edges[e].b)}
        held |= {v for device in p.devices for place in device.places
                 for v in (place.gate_node, place.left_node, place.right_node)}
        nets = range(1, len(p.nets) + 1)
        self.carry: dict[int, list] = {}
        for v in sorted(held):
            node = p.nodes[v]
            row = [m.new_bool_var(f"unused_{v}")] + [m.new_bool_var(f"net_{v}_{n}") for n in nets]
            m.add_exactly_one(row)
            if node.net:
                m.add(row[node.net] == 1)
            if node.min_sites > width:
                m.add(row[0] == 1)
            self.carry[v] = row
        self.on: dict[int, cp_model.IntVar] = {}
        for e, edge in enumerate(p.edges):
            if edge.a not in held or edge.b not in held:
                continue
            on = self.on[e] = m.new_bool_var(f"on_{e}")
            if edge.min_sites > width:
                m.add(on == 0)
            m.add_implication(on, self.used(edge.a))
            m.add_implication(on, self.used(edge.b))
            for n in nets:
                m.add(self.carry[edge.a][n] == self.carry[edge.b][n]).only_enforce_if(on)
        self.flag = [m.new_bool_var(f"flag_{f}") for f in range(len(p.flags))]
        for flag, record in zip(self.flag, p.flags):
            if record.min_sites > width:
                m.add(flag == 0)
        for a, b in p.touch:
            if a in held and b in held:
                for n in nets:
                    m.add_bool_or([self.carry[a][n].Not(), self.used(b).Not(), self.carry[b][n]])
        for clause in p.clauses:
            literals = self.literals(clause)
            if literals is not None:
                m.add_bool_or(literals)

        # DEVICES
        self.column: list[dict[int, cp_model.IntVar]] = []
        self.flip = []
        for d, device in enumerate(p.devices):
            flip = m.new_bool_var(f"flip_{d}")
            picks_at: dict[int, list] = {}
            for k, place in enumerate(device.places):
                if place.min_sites > width:
                    continue
                pick = m.new_bool_var(f"place_{d}_{k}")
                picks_at.setdefault(place.gate_column, []).append(pick)
                m.add_implication(pick, self.carry[place.gate_node][device.gate])
                left, right = self.carry[place.left_node], self.carry[place.right_node]
                m.add_bool_and([left[device.source], right[device.drain]]).only_enforce_if([pick, flip.Not()])
                m.add_bool_and([left[device.drain], right[device.source]]).only_enforce_if([pick, flip])
                for clause in place.requires:
                    literals = self.literals(clause)
                    if literals is not None:
                        m.add_bool_or(literals).only_enforce_if(pick)
            columns = {}
            for g, picks in sorted(picks_at.items()):
                columns[g] = m.new_bool_var(f"column_{d}_{g}")
                m.add(columns[g] == sum(picks))
            m.add_exactly_one(columns.values())
            self.column.append(columns)
            self.flip.append(flip)

        # ROWS
        for d1, d2 in combinations(range(len(p.devices)), 2):
            row = p.devices[d1].row
            if p.devices[d2].row != row:
                continue
            for g1, at1 in self.column[d1].items():
                for g2, at2 in self.column[d2].items():
                    if abs(g1 - g2) in p.forbidden[row]:
                        m.add_bool_or([at1.Not(), at2.Not()])

        # CONTACT RULE
        # A run of used poly columns leaves poly only through a licon, and its net always has a node
        # off poly (a diffusion terminal, a rail or an input's li1 access), so every run holds a licon.
        # reach[K] says that a licon stands at K or further along the run on one side.
        toward_left = self.reach(sorted(self.poly), "left")
        toward_right = self.reach(sorted(self.poly, reverse=True), "right")
        for k, v in self.poly.items():
            m.add_bool_or([self.used(v).Not(), toward_left[k], toward_right[k]])

        # SYMMETRY
        # Devices of one row with the same nets and places are interchangeable, so they take rising
        # columns. A device with source and drain on one net is never flipped.
        self.twins = self.interchangeable()
        for group in self.twins:
            for d1, d2 in zip(group, group[1:]):
                m.add(self.position(d1) < self.position(d2))
        for d, device in enumerate(p.devices):
            if device.source == device.drain:
                m.add(self.flip[d] == 0)

        self.solver = cp_model.CpSolver()
        self.solver.parameters.num_workers = 1
        self.solver.parameters.random_seed = 0

    def columns(self) -> tuple[dict[int, int], dict[int, int], set[frozenset[int]]]:
        p = self.problem
        poly = {}
        for v, node in enumerate(p.nodes):
            match = POLY.match(node.name)
            if match:
                poly[int(match[1])] = v
        where = {v: k for k, v in poly.items()}
        licon = {}
        for e, edge in enumerate(p.edges):
            match = LICON.match(edge.name)
            if match:
                k = int(match[1])
                if poly.get(k) not in (edge.a, edge.b):
                    raise RoutingError(f"{p.path}: edge {edge.name} does not end at poly:{k}")
                licon[k] = e
            elif edge.a in where or edge.b in where:
                raise RoutingError(f"{p.path}: edge {edge.name} leaves poly but is no licon")
        beside = set()
        for a, b in p.touch:
            if (a in where) != (b in where):
                raise RoutingError(f"{p.path}: touching pair {p.nodes[a].name}, {p.nodes[b].name} leaves poly")
            if a in where:
                if abs(where[a] - where[b]) != 1:
                    raise RoutingError(f"{p.path}: touching pair {p.nodes[a].name}, {p.nodes[b].name} "
                                       f"is not one column apart")
                beside.add(frozenset((where[a], where[b])))
        for device in p.devices:
            for place in device.places:
                if poly.get(place.gate_column) != place.gate_node:
                    raise RoutingError(f"{p.path}: {device.name} at column {place.gate_column} has its gate "
                                       f"on {p.nodes[place.gate_node].name}, not poly:{place.gate_column}")
        return poly, licon, beside

    def reach(self, order: list[int], side: str) -> dict:
        m = self.model
        reach, before = {}, None
        for k in order:
            reach[k] = m.new_bool_var(f"reach_{side}_{k}")
            m.add_implication(reach[k], self.used(self.poly[k]))
            ways = [self.on[self.licon[k]]] if k in self.licon else []
            if before is not None and frozenset((before, k)) in self.beside:
                ways.append(reach[before])
            m.add_bool_or(ways).only_enforce_if(reach[k])
            before = k
        return reach

    def interchangeable(self) -> list[list[int]]:
        groups: dict[tuple, list[int]] = {}
        for d, device in enumerate(self.problem.devices):
            key = (device.row, device.gate, device.source, device.drain, device.places)
            groups.setdefault(key, []).append(d)
        return [group for group in groups.values() if len(group) > 1]

    def position(self, d: int):
        return sum(g * at for g, at in self.column[d].items())

    def used(self, v: int):
        return self.carry[v][0].Not()

    def literals(self, clause) -> list | None:
        found = []
        for lit in clause:
            if lit.kind == "used":
                if lit.index not in self.carry:
                    return None
                atom = self.used(lit.index)
            elif lit.kind == "on":
                if lit.index not in self.on:
                    return None
                atom = self.on[lit.index]
            else:
                atom = self.flag[lit.index]
            found.append(atom if lit.sign else atom.Not())
        return found

    # SOLVES

    def canonical(self, placement: Placement) -> Placement:
        columns, flips = list(placement.columns), list(placement.flips)
        for group in self.twins:
            ordered = sorted((columns[d], flips[d]) for d in group)
            for d, (column, flip) in zip(group, ordered):
                columns[d], flips[d] = column, flip
        for d, device in enumerate(self.problem.devices):
            if device.source == device.drain:
                flips[d] = False
        return Placement(placement.width, tuple(columns), tuple(flips))

    def literals_of(self, placement: Placement) -> list | None:
        if len(placement.columns) != len(self.column) or len(placement.flips) != len(self.flip):
            raise RoutingError(f"a placement of {len(placement.columns)} devices does not fit the problem's "
                               f"{len(self.column)}")
        placement = self.canonical(placement)
        found = []
        for columns, flip, column, flipped in zip(self.column, self.flip, placement.columns, placement.flips):
            if column not in columns:
                return None
            found += [columns[column], flip if flipped else flip.Not()]
        return found

    def run(self) -> int:
        self.solver.parameters.max_deterministic_time = self.limit
        start = time.monotonic()
        code = self.solver.solve(self.model)
        self.seconds += time.monotonic() - start
        self.spent += self.solver.deterministic_time
        if code == cp_model.MODEL_INVALID:
            raise RoutingError(f"{self.problem.path}: CP-SAT refuses the master ({self.model.validate()})")
        if code not in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE):
            raise RoutingError(f"{self.problem.path}: the master ended {self.solver.status_name(code)} within "
                               f"deterministic time {self.limit:g}")
        return code

    def check(self, placement: Placement) -> bool:
        if placement.width != self.width:
            raise RoutingError(f"a placement at {placement.width} sites is checked by the master at {self.width}")
        literals = self.literals_of(placement)
        if literals is None:
            return False
        self.model.add_assumptions(literals)
        try:
            return self.run() != cp_model.INFEASIBLE
        finally:
            self.model.clear_assumptions()

    def block(self, placement: Placement):
        literals = self.literals_of(placement)
        if literals is not None:
            self.model.add_bool_or([literal.Not() for literal in literals])

    def enumerate(self, count: int) -> list[Placement]:
        found = []
        while len(found) < count:
            if self.run() == cp_model.INFEASIBLE:
                break
            columns = tuple(next(g for g, at in columns.items() if self.solver.boolean_value(at))
                            for columns in self.column)
            flips = tuple(self.solver.boolean_value(flip) for flip in self.flip)
            placement = Placement(self.width, columns, flips)
            found.append(placement)
            self.block(placement)
        return found


# FIXED ASSIGNMENTS

def read_placement(path: Path, problem: Problem) -> Placement:
    assignment = fixing.load(path, problem)
    columns = tuple(device.places[places[0]].gate_column for device, places in zip(problem.devices, assignment.places))
    return Placement(assignment.width, columns, assignment.flips)


def fixed_toml(problem: Problem, placement: Placement, first_line: str) -> str:
    lines = [first_line, f'format = "{FIXED_FORMAT}"', f'cell = "{problem.cell}"', f"width = {placement.width}", "",
             "[devices]"]
    lines += [f"{device.name} = {{ gate_column = {column}, flip = {'true' if flip else 'false'} }}"
              for device, column, flip in zip(problem.devices, placement.columns, placement.flips)]
    return "\n".join(lines) + "\n"
