"""The characterisation of cells at corners: jobs on a pool, one JSON per cell and corner.

Jobs: per cell and corner one static run (leakage and output levels, pin capacitance), and per
timing group one arc run sweeping the whole grid for both output edges. A cell with no inputs has
the static run only. A group with more than one sensitising side state first gets a search run
(the middle point and the four corners of every state).
Each job runs its ngspice processes one after the other in its own folder, so the pool's size
is the number of ngspice processes at once.
"""

from __future__ import annotations

import hashlib
import itertools
import json
import os
import shutil
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from . import deck as decks
from . import figures, logic, worst
from .errors import CharError
from .grid import Grid, Point
from .ngspice import Run, records, run_deck
from .project import Cell, Corner, check_ports, subckt_ports

EDGES = ("rise", "fall")
GENERATOR = "elbrix.char (python -m elbrix.char run)"


@dataclass
class CellJob:
    cell: Cell
    corner: Corner
    netlist: Path
    grid: Grid
    folder: Path  # this cell's run folders at this corner
    result: Path  # the JSON to write
    ports: list[str] = field(default_factory=list)


class Log:
    """Thread-safe record of the ngspice runs, printed as they end."""

    def __init__(self, quiet: bool = False):
        self.runs: list[Run] = []
        self.lock = threading.Lock()
        self.quiet = quiet

    def add(self, run: Run) -> Run:
        with self.lock:
            self.runs.append(run)
            if not self.quiet:
                print(f"  ngspice {run.name}: {run.cases} cases, {run.seconds:.1f} s", flush=True)
        return run


def state_text(state: logic.State) -> str:
    return logic.condition(state) if state else "-"


def vector_key(inputs: tuple[str, ...], levels: dict[str, int]) -> tuple[int, ...]:
    return tuple(levels[pin] for pin in inputs)


def _groups(cell: Cell) -> list[logic.ArcGroup]:
    groups = []
    for output in cell.outputs:
        groups += logic.arc_groups(cell.inputs, output, cell.parsed[output])
    return groups


# ------------------------------------------------------------------------- static run
def check_levels(name: str, cell: Cell, corner: Corner, vector: dict[str, int], rec: dict) -> None:
    """Each output's operating point against its function in this input state."""
    for output in cell.outputs:
        expected = logic.evaluate(cell.parsed[output], vector)
        rail = corner.vdd if expected else 0.0
        level = rec[f"v_{output.lower()}"]
        if abs(level - rail) > decks.LEVEL_SHARE * corner.vdd:
            state = logic.condition(tuple(vector.items())) if vector else "no inputs"
            raise CharError(f"{name}: {output} sits at {level:.4g} V with {state}; its function "
                            f"{cell.functions[output]} wants {rail:.4g} V, within "
                            f"{decks.LEVEL_SHARE:.0%} of vdd")


def static_job(job: CellJob, models: Path, log: Log) -> dict:
    cell, corner = job.cell, job.corner
    vectors = [dict(zip(cell.inputs, values))
               for values in itertools.product((0, 1), repeat=len(cell.inputs))]
    groups = _groups(cell)
    pin_cases = []
    for pin in cell.inputs:
        state = next((g.states[0] for g in groups if g.related == pin), ())
        side = {p: v for p, v in logic.full_vector(cell.inputs, state).items() if p != pin}
        pin_cases += [decks.PinCase(pin, edge, side) for edge in EDGES]
    text = decks.static_deck(cell.name, job.ports, cell.inputs, cell.outputs, corner, models,
                             job.netlist, job.grid, vectors, pin_cases)
    name = f"{corner.name}/{cell.name}/static"
    run = log.add(run_deck(text, job.folder / "static", name, len(vectors) + len(pin_cases)))
    supplies = [s.lower() for s in decks.vdd_supplies(job.ports)]
    leak = records(run, "leak", len(vectors))
    states = []
    for vector, rec in zip(vectors, leak):
        check_levels(name, cell, corner, vector, rec)
        currents = {s: rec[f"i_{s}"] for s in supplies}
        states.append({"vector": vector,
                       "when": logic.condition(tuple(vector.items())) if vector else None,
                       "power_nw": figures.leakage_nw(currents, corner.vdd),
                       "levels_v": {pin: rec[f"v_{pin.lower()}"] for pin in cell.outputs}})
    pins: dict[str, dict] = {}
    for case, rec in zip(pin_cases, records(run, "pin", len(pin_cases))):
        where = f"{name} pin {case.pin} {case.edge}"
        capacitance = figures.pin_capacitance_pf(rec["q"], case.edge, corner.vdd, where)
        entry = pins.setdefault(case.pin, {"side": case.side})
        entry[f"{case.edge}_capacitance_pf"] = capacitance
    return {"leakage": states, "pins": pins}


# ------------------------------------------------------------------------- arc runs
def _simulate(job: CellJob, models: Path, group: logic.ArcGroup, cases: list[decks.ArcCase],
              label: str, log: Log) -> dict[decks.ArcCase, dict]:
    cases = decks.order_cases(cases)
    text = decks.arc_deck(job.cell.name, job.ports, job.cell.inputs, job.cell.outputs,
                          job.corner, models, job.netlist, job.grid, group, cases)
    name = f"{job.corner.name}/{job.cell.name}/{label}"
    run = log.add(run_deck(text, job.folder / label, name, len(cases)))
    return _checked(name, job, cases, records(run, "point", len(cases)))


def _checked(name: str, job: CellJob, cases, results) -> dict:
    vdd = job.corner.vdd
    for k, (case, rec) in enumerate(zip(cases, results)):
        rail = vdd if case.output_edge == "rise" else 0.0
        if abs(rec["v1"] - rail) > decks.SETTLED_SHARE * vdd:
            raise CharError(f"{name}: case {k} ({case}) not settled after {int(rec['pass'])} "
                            f"passes: output ends at {rec['v1']:.4g} V")
        if rec["tout"] < decks.MIN_STEPS * rec["tmax"]:
            raise CharError(f"{name}: case {k} ({case}) transition spans fewer than "
                            f"{decks.MIN_STEPS} steps after {int(rec['pass'])} passes")
        if abs(rec["v0"] - (vdd - rail)) > 0.1 * vdd:
            raise CharError(f"{name}: case {k} ({case}) output starts at {rec['v0']:.4g} V, "
                            f"not at the other rail")
    return dict(zip(cases, results))


def arc_job(job: CellJob, models: Path, group: logic.ArcGroup, log: Log) -> dict:
    grid = job.grid
    choices: dict[str, worst.Choice] = {}
    search: dict[str, dict] = {}
    if len(group.states) > 1:
        probe = list(dict.fromkeys((grid.mid,) + grid.corners))  # a small grid repeats points
        cases = [decks.ArcCase(s, e, p) for s in group.states for e in EDGES for p in probe]
        found = _simulate(job, models, group, cases, f"search_{group.name}", log)
        for edge in EDGES:
            delays = {s: {p: found[decks.ArcCase(s, edge, p)]["tdel"] for p in probe}
                      for s in group.states}
            choices[edge] = worst.pick_slowest(delays, grid.mid, grid.corners)
            search[edge] = {state_text(s): {f"{p[0]},{p[1]}": d * 1e9 for p, d in by_point.items()}
                            for s, by_point in delays.items()}
    else:
        choices = {edge: worst.Choice(group.states, ()) for edge in EDGES}
    cases = [decks.ArcCase(s, e, p) for e in EDGES for s in choices[e].states for p in grid.points]
    return {"choices": choices, "search": search,
            "results": _simulate(job, models, group, cases, f"arc_{group.name}", log)}


def _tables(job: CellJob, group: logic.ArcGroup, arc: dict, leakage: dict) -> dict:
    cell, corner, grid = job.cell, job.corner, job.grid
    supplies = [s.lower() for s in decks.vdd_supplies(job.ports)]
    entry = {"related_pin": group.related, "timing_sense": group.sense, "when": group.when,
             "side_states": {}}
    for edge in EDGES:
        choice = arc["choices"][edge]
        results = arc["results"]
        delays = {s: {p: results[decks.ArcCase(s, edge, p)]["tdel"] for p in grid.points}
                  for s in choice.states}
        slowest = worst.slowest_per_point(delays)
        in_edge = group.input_edge(edge)
        delay, transition, energy = [], [], []
        for i in range(len(grid.slews_ns)):
            row_d, row_t, row_e = [], [], []
            for j in range(len(grid.loads_pf)):
                point: Point = (i, j)
                state = slowest[point]
                rec = results[decks.ArcCase(state, edge, point)]
                before = logic.full_vector(cell.inputs, state, group.related, int(in_edge == "fall"))
                after = logic.full_vector(cell.inputs, state, group.related, int(in_edge == "rise"))
                mid_s = decks.RAMP_START_S + decks.ramp_seconds(grid.slew(point)) / 2
                row_d.append(rec["tdel"] * 1e9)
                row_t.append(rec["tout"] * 1e9)
                row_e.append(figures.internal_energy_pj(
                    {s: rec[f"q_{s}"] for s in supplies}, corner.vdd, edge, grid.load(point),
                    rec["v0"], rec["v1"], rec["tmeas"], mid_s,
                    leakage[vector_key(cell.inputs, before)], leakage[vector_key(cell.inputs, after)]))
            delay.append(row_d)
            transition.append(row_t)
            energy.append(row_e)
        entry[f"cell_{edge}"] = delay
        entry[f"{edge}_transition"] = transition
        entry[f"{edge}_energy_pj"] = energy
        entry["side_states"][edge] = {
            "tabulated": [dict(s) for s in choice.states],
            "reasons": list(choice.reasons),
            "search_delay_ns": arc["search"].get(edge, {}),
        }
    return entry


# ------------------------------------------------------------------------- one set
def prepare(cell: Cell, corner: Corner, netlist: Path, grid: Grid, run_root: Path,
            result: Path) -> CellJob:
    netlist = netlist.resolve()  # ngspice runs in the job's own folder
    ports = subckt_ports(netlist, cell.name)  # fails on a missing netlist
    check_ports(cell, ports, netlist)
    return CellJob(cell, corner, netlist, grid, run_root.resolve() / corner.name / cell.name,
                   result, ports)


def characterise(jobs: list[CellJob], models: Path, workers: int, log: Log) -> list[dict]:
    """Run every job's ngspice runs on a pool of `workers`; write and return each JSON."""
    for job in jobs:
        shutil.rmtree(job.folder, ignore_errors=True)
        job.result.unlink(missing_ok=True)  # no stale figures survive a failed run
    groups = {id(job): _groups(job.cell) for job in jobs}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for job in jobs:
            futures[pool.submit(static_job, job, models, log)] = (job, None)
            for group in groups[id(job)]:
                futures[pool.submit(arc_job, job, models, group, log)] = (job, group)
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in done:
            if future.exception() is not None:
                for other in pending:
                    other.cancel()
                wait(pending)
                raise future.exception()
    outputs = []
    for job in jobs:
        static = next(f.result() for f, (j, g) in futures.items() if j is job and g is None)
        arcs = {g: f.result() for f, (j, g) in futures.items() if j is job and g is not None}
        data = _document(job, static, arcs, log)
        job.result.parent.mkdir(parents=True, exist_ok=True)
        temporary = job.result.with_suffix(".json.tmp")
        temporary.write_text(json.dumps(data, indent=1) + "\n")
        temporary.replace(job.result)
        outputs.append(data)
    return outputs


def _document(job: CellJob, static: dict, arcs: dict, log: Log) -> dict:
    cell, corner, grid = job.cell, job.corner, job.grid
    leakage = {vector_key(cell.inputs, s["vector"]): s["power_nw"] for s in static["leakage"]}
    outputs = {}
    for output in cell.outputs:
        timing = [_tables(job, g, arcs[g], leakage) for g in arcs if g.output == output]
        outputs[output] = {"function": cell.functions[output], "timing": timing}
    prefix = f"{corner.name}/{cell.name}/"
    runs = [{"name": r.name, "cases": r.cases, "seconds": round(r.seconds, 2)}
            for r in log.runs if r.name.startswith(prefix)]
    powers = [s["power_nw"] for s in static["leakage"]]
    return {
        "generated_by": GENERATOR,
        "cell": cell.name,
        "kind": cell.kind,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                   "temp": corner.temp},
        "netlist": str(job.netlist),
        "netlist_sha256": hashlib.sha256(job.netlist.read_bytes()).hexdigest(),
        "units": {"time": "ns", "capacitance": "pF", "leakage_power": "nW", "energy": "pJ"},
        "ports": job.ports,
        "grid": {"slew_ns": list(grid.slews_ns), "load_pf": list(grid.loads_pf),
                 "mid": list(grid.mid)},
        "thresholds": {"delay": "50 % in, 50 % out", "transition": "20-80 %",
                       "input": "straight ramp, 20-80 % time = slew index"},
        "leakage": {"states": static["leakage"], "cell_nw": sum(powers) / len(powers)},
        "inputs": static["pins"],
        "outputs": outputs,
        "runs": runs,
    }


def default_workers() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def summary(log: Log, wall_s: float, workers: int) -> str:
    count = len(log.runs)
    if not count:
        return "elbrix.char: 0 ngspice runs"
    total = sum(r.seconds for r in log.runs)
    cases = sum(r.cases for r in log.runs)
    return (f"elbrix.char: {count} ngspice runs, {total / count:.1f} s per run "
            f"(longest {max(r.seconds for r in log.runs):.1f} s, {cases} cases), "
            f"{wall_s:.1f} s wall on {workers} workers")
