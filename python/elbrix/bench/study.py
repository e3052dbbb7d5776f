from __future__ import annotations

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import boost
from .histories import LONG_NS, MUX2B, SLEW_NS, default_history, deck, ramp_ns

ROOT = Path(__file__).resolve().parents[3]
CDL = ROOT / "cells" / "elMUX2B_1" / "elMUX2B_1.cdl"
LIMIT_FILES = (ROOT / "spec" / "elbrix.limits.toml", ROOT / "signoff" / "boosted.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = (Corner("tt_025C_1v80", "tt", 1.8, 25), Corner("ss_100C_1v60", "ss", 1.6, 100))

# Wiring estimate per inner net, fF: li1 and met1 over a cell of about ten sites, at roughly 0.05 fF
# per um of li1; the pass gates are short poly and li1 runs, M and R cross the cell.
WIRING_FF = {"G0": 0.2, "G1": 0.2, "M": 0.4, "R": 0.4, "SB": 0.3}

SUBCKT = ".subckt elMUX2B_1 A0 A1 S VGND VNB VPB VPWR X"
KEEPER = "MK M R VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.63 ad=0.1176 as=0.1176 pd=1.4 ps=1.4"
LOW_RESTORER_UM = 0.42      # restorer pfet at p/n = 1
WEAK_PULLUP_UM = 0.63       # restorer pfet between p/n = 1 and the schematic's
SECOND_FINGERS = {"MN0B", "MN1B"}
ONE_FINGER = "one-finger"
FINE_STEP = "20p"
ARC_TOLERANCE = (0.05, 2.0)     # share and ps, as signoff's arcs


def _devices(text: str) -> list[str]:
    body = text[text.index(".SUBCKT"):text.index(".ENDS")].splitlines()
    return [line for line in body[1:] if line and not line.startswith("*")]


def _size(lines: list[str], name: str) -> tuple[str, str]:
    line = next(line for line in lines if line.split()[0] == name)
    return re.search(r"\bw=(\S+)", line).group(1), re.search(r"\bl=(\S+)", line).group(1)


def _drop(names: set[str]):
    return lambda lines: [line for line in lines if line.split()[0] not in names]


def _resize(name: str, width: float):
    def apply(lines):
        out = []
        for line in lines:
            if line.split()[0] == name:
                line = re.sub(r"w=\S+", f"w={width}", line)
                line = re.sub(r"(ad|as)=\S+", lambda m: f"{m.group(1)}={width * 0.28:.4f}", line)
                line = re.sub(r"(pd|ps)=\S+", lambda m: f"{m.group(1)}={2 * (width + 0.28):.3f}", line)
            out.append(line)
        return out
    return apply


def _finger(name: str, copy: str):
    """A second finger beside device name, on the same nets."""
    def apply(lines):
        out = []
        for line in lines:
            out.append(line)
            if line.split()[0] == name:
                out.append(copy + line[len(name):])
        return out
    return apply


def _chain(*steps):
    def apply(lines):
        for step in steps:
            lines = step(lines)
        return lines
    return apply


def _circuits() -> dict:
    """Circuits of the study: name, words for the report, change to the schematic's device lines. The
    schematic has two-finger pass transistors; only the one-finger circuit drops the second fingers."""
    cdl = _devices(CDL.read_text())
    pass_size = "/".join(_size(cdl, "MN0A"))
    keeper_size = "/".join(_size([KEEPER], "MK"))
    low_ratio = LOW_RESTORER_UM / float(_size(cdl, "MNR")[0])
    thesis = "thesis switch with two-finger pass transistors"
    two = "the two-finger schematic"
    no_halves = _drop({"MQ0", "MQ1"})
    return {
        "chosen": (f"the schematic: two-finger pass transistors (2 x {pass_size}), pfet halves MQ0, MQ1",
                   lambda lines: lines),
        ONE_FINGER: (f"one finger: the schematic without {' and '.join(sorted(SECOND_FINGERS))} "
                     f"(MN0A, MN1A alone, {pass_size})", _drop(SECOND_FINGERS)),
        "thesis": (f"{thesis}: Trimmer gate at the restorer output, no pfet halves", no_halves),
        "thesis+keeper": (f"{thesis} and a Keeper on M (pfet {keeper_size}, gate R), no pfet halves",
                          _chain(no_halves, lambda lines: lines + [KEEPER])),
        "thesis+low-restorer": (f"{thesis}, restorer pfet {LOW_RESTORER_UM:g} um (p/n = {low_ratio:.3g}, "
                                "a lower threshold), no pfet halves",
                                _chain(no_halves, _resize("MPR", LOW_RESTORER_UM))),
        "fast-select": (f"{two} with a two-finger S inverter (n 2 x {_size(cdl, 'MNS')[0]}, "
                        f"p 2 x {_size(cdl, 'MPS')[0]})",
                        _chain(_finger("MNS", "MNSB"), _finger("MPS", "MPSB"))),
        "weak-restorer-pullup": (f"{two} with restorer pfet {WEAK_PULLUP_UM:g} um (a slower R against the "
                                 "second bootstrap)", _resize("MPR", WEAK_PULLUP_UM)),
        "wide-isolator": (f"{two} with two-finger Isolators (2 x {'/'.join(_size(cdl, 'MI0'))})",
                          _chain(_finger("MI0", "MI0B"), _finger("MI1", "MI1B"))),
    }


CIRCUITS = _circuits()
DOUBLED = ("chosen", ONE_FINGER)     # circuits run again with the non-coupling capacitance doubled


def subckt(circuit: str, extra_gate_ff: float = 0.0, wiring: bool = True) -> str:
    lines = CIRCUITS[circuit][1](_devices(CDL.read_text()))
    lines = ["X" + line for line in lines]
    if not wiring:
        return "\n".join([SUBCKT] + lines + [".ends"])
    caps = dict(WIRING_FF)
    caps["G0"] += extra_gate_ff
    caps["G1"] += extra_gate_ff
    lines += [f"CW{net} {net} VGND {ff:.4f}f" for net, ff in caps.items()]
    return "\n".join([SUBCKT] + lines + [".ends"])


def header(corner: Corner, title: str) -> list[str]:
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return [f"* {title}", f".lib {models} {corner.process}", f".temp {corner.temp:g}",
            f".param vdd={corner.vdd}"]


def run_deck(folder: Path, text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error|error:", done.stdout + done.stderr, re.M | re.I):
        raise RuntimeError(f"{folder}: ngspice failed, see run.log")
    return done.stdout


# HISTORIES
def history_run(out: Path, circuit: str, corner: Corner, extra_gate_ff: float, tag: str,
                wiring: bool = True, max_step: str = "", tolerances: bool = True):
    h = default_history(MUX2B)
    body = deck(h, "").splitlines()[1:]
    if max_step:
        body = [re.sub(r"^(tran \S+ \S+ 0) \S+$", rf"\1 {max_step}", line) for line in body]
    if not tolerances:
        body = [line for line in body if not line.startswith(".option")]
    text = "\n".join(header(corner, f"study {circuit} {tag} {corner.name}")
                     + [subckt(circuit, extra_gate_ff, wiring)] + body) + "\n"
    folder = out / f"{circuit}.{tag}.{corner.name}"
    run_deck(folder, text)
    waves = boost.read_waves(folder / "boost_wave.dat", MUX2B.probes())
    return boost.figures(MUX2B, h, waves, corner.vdd)


def deck_settings() -> tuple[str, str]:
    """The bench deck's tolerance options and its largest time step, as words."""
    text = deck(default_history(MUX2B), "")
    options = re.search(r"^\.option (.+)$", text, re.M).group(1).split()
    step = re.search(r"^tran \S+ \S+ 0 (\S+)$", text, re.M).group(1)
    return ", ".join(option.replace("=", " ") for option in options), _step_words(step)


def _step_words(step: str) -> str:
    return re.sub(r"^([\d.]+)p$", r"\1 ps", step)


# HAND CHECKS
def gate_capacitance(out: Path, corner: Corner, circuit: str = "chosen", frequency: float = 1e9) -> dict:
    """Total and coupling capacitance of a selected pass gate (G1, S = 1, A0 = A1 = 0) at its settled
    operating point. Coupling: G1 left floating while A1 and M move together, as on a rising data
    edge; v(G1) is then coupling over total. Total: the AC current into G1, driven alone at that
    operating point."""
    opened = subckt(circuit).replace(SUBCKT, SUBCKT + " G1 M")
    bias = ["vpwr VPWR 0 {vdd}", "vgnd VGND 0 0", "vs S 0 {vdd}", "va0 A0 0 0",
            "xdut A0 A1 S VGND VGND VPWR VPWR X G1 M elMUX2B_1"]
    couple_deck = "\n".join(
        header(corner, f"gate capacitance, coupling {corner.name}") + [opened] + bias + [
            "va1 A1 0 DC 0 AC 1", "vm M 0 DC 0 AC 1",
            ".control", "set num_threads=1", "op", "let g_dc = v(g1)", 'echo "@g_dc=$&g_dc"',
            f"ac lin 1 {frequency:g} {frequency:g}", "let k = real(v(g1))", 'echo "@k=$&k"',
            ".endc", ".end"]) + "\n"
    text = run_deck(out / f"cap_couple.{circuit}.{corner.name}", couple_deck)
    share, g_dc = _echo(text, "k"), _echo(text, "g_dc")
    total_deck = "\n".join(
        header(corner, f"gate capacitance, total {corner.name}") + [opened] + bias + [
            "va1 A1 0 0", f"vg G1 0 DC {g_dc:.6f} AC 1", "vm M 0 DC 0",
            ".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}",
            f"let c = -imag(i(vg)) / (2 * pi * {frequency:g})", 'echo "@c_total=$&c"',
            ".endc", ".end"]) + "\n"
    total = _echo(run_deck(out / f"cap_total.{circuit}.{corner.name}", total_deck), "c_total")
    return {"total_ff": total * 1e15, "share": share, "coupling_ff": total * share * 1e15,
            "other_ff": total * (1 - share) * 1e15, "gate_dc_v": g_dc}


def coupling_shares(out: Path, corner: Corner, gate: float, data: float, node: float, tag: str) -> tuple:
    """Small-signal share of a rise of A1 alone and of M alone that reaches the floating pass gate G1,
    at one operating point of a data edge: G1, A1 and M held at the given levels (G1 through 1 H, open
    at 1 GHz) and R at VDD, so the Trimmer is off as inside the boost window."""
    opened = subckt("chosen").replace(SUBCKT, SUBCKT + " G1 M R")
    result = []
    for moving in ("A1", "M"):
        text = "\n".join(header(corner, f"coupling share of {moving} {corner.name} {tag}") + [opened] + [
            "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0", "vs S 0 {vdd}", "va0 A0 0 0", "vr R 0 DC {vdd}",
            f"va1 A1 0 DC {data:.6f}" + (" AC 1" if moving == "A1" else ""),
            f"vm M 0 DC {node:.6f}" + (" AC 1" if moving == "M" else ""),
            f"vb GB 0 DC {gate:.6f}", "lb G1 GB 1",
            "xdut A0 A1 S VGND VGND VPWR VPWR X G1 M R elMUX2B_1",
            ".control", "set num_threads=1", "ac lin 1 1e9 1e9", "let k = real(v(g1))", 'echo "@k=$&k"',
            ".endc", ".end"]) + "\n"
        result.append(_echo(run_deck(out / f"share.{moving}.{tag}.{corner.name}", text), "k"))
    return tuple(result)


def boost_hand_check(out: Path, corner: Corner, fig: boost.Figures, step_name: str = "a1_rise_settled") -> dict:
    """Charge sharing over the chosen circuit's boost window on one settled rising edge of A1: the
    shares of A1 and M at the edge's start and at the window's end, averaged (trapezoid rule), times
    the swings of A1 and M inside the window."""
    waves = boost.read_waves(out / f"chosen.estimate.{corner.name}" / "boost_wave.dat", MUX2B.probes())
    step = next(s for s in fig.steps if s.step.name == step_name)
    t0, t1 = step.step.time_ns * 1e-9, step.window_end_s
    a0, a1 = waves.at("A1", t0), waves.at("A1", t1)
    m0, m1 = waves.at("xdut.m", t0), waves.at("xdut.m", t1)
    start = coupling_shares(out, corner, step.pre_gate_v, a0, m0, "start")
    end = coupling_shares(out, corner, step.pre_gate_v + step.boost_v, a1, m1, "end")
    estimate = (start[0] + end[0]) / 2 * (a1 - a0) + (start[1] + end[1]) / 2 * (m1 - m0)
    return {"step": step_name, "window_ps": (t1 - t0) * 1e12, "data_swing": a1 - a0, "node_swing": m1 - m0,
            "start": start, "end": end, "estimate_v": estimate, "bench_v": step.boost_v}


def isolator_alone(out: Path, corner: Corner, after_ns: float, cap: float) -> float:
    """The schematic's Isolator MI1 alone (gate at VPWR) charging the pass gate's total capacitance
    (cap, fF) from a select edge: the gate level after_ns past the start of the select ramp, where the
    bench's data edge starts."""
    ramp = ramp_ns(SLEW_NS)
    isolator = next(line for line in _devices(CDL.read_text()) if line.split()[0] == "MI1").split()
    isolator[4] = "0"
    text = "\n".join(header(corner, f"isolator alone {corner.name}") + [
        "vpwr VPWR 0 {vdd}",
        f"vs S 0 PWL(0 0 1n 0 {1 + ramp:.4f}n {{vdd}})",
        "X" + " ".join(isolator),
        f"cg G1 0 {cap:.4f}f",
        ".ic v(g1)=0",
        ".control", "set num_threads=1", f"tran 0.1p {1 + after_ns + 1:.4f}n",
        f"meas tran g find v(g1) at={1 + after_ns:.4f}n",
        'echo "@g=$&g"', ".endc", ".end"]) + "\n"
    return _echo(run_deck(out / f"isolator.{corner.name}.{after_ns:g}", text), "g")


def _echo(text: str, name: str) -> float:
    match = re.search(rf"@{name}=(\S+)", text)
    if not match:
        raise RuntimeError(f"no @{name} in the run's output")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise RuntimeError(f"@{name} is not finite")
    return value



# REPORT
def _fmt(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


ROLES = {
    "MNS": "S inverter", "MPS": "S inverter", "MI0": "Isolator, side 0", "MI1": "Isolator, side 1",
    "MT0": "Trimmer, side 0", "MT1": "Trimmer, side 1",
    "MN0A": "pass transistor, A0, first finger", "MN0B": "pass transistor, A0, second finger",
    "MN1A": "pass transistor, A1, first finger", "MN1B": "pass transistor, A1, second finger",
    "MQ0": "pfet half, A0", "MQ1": "pfet half, A1",
    "MNR": "restorer", "MPR": "restorer", "MNO": "output inverter", "MPO": "output inverter",
}
KIT_MUX2_1 = {"area_um2": 11.26, "sites": 9, "devices": 12, "height_um": 2.72,
              "a_to_x": (0.132, 0.295), "s_to_x": (0.206, 0.327)}

# Words for a missed row, in the order the report lists them
MISS_WORDS = {"boost_v": "boost", "peak_above_floor_v": "above floor", "peak_below_ceiling_v": "ceiling",
              "max_oxide_v": "oxide", "restorer_swing_pct": "swing", "settle_error_pct": "settle",
              "peak_v": "peak"}


def limits() -> dict[str, tuple]:
    """The mux2b_boost rows that signoff judges: figure name to (min, max, unit)."""
    rows = {}
    for path in LIMIT_FILES:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench == "mux2b_boost":
                rows[figure] = (row.get("min"), row.get("max"), row["unit"])
    return rows


def _misses(fig, rows: dict) -> list[str]:
    misses = []
    for figure, words in MISS_WORDS.items():
        if figure not in rows:
            continue
        low, high, unit = rows[figure]
        value = getattr(fig, figure)
        if (low is not None and value < low) or (high is not None and value > high):
            text = f"{value:.1f} %" if unit.startswith("%") else f"{value:.3f} {unit}"
            misses.append(f"{words} {text}")
    return misses


def _step(fig, name):
    return next(s for s in fig.steps if s.step.name == name)


def _where(fig, target) -> str:
    """A step's name, or for a set-up step the named step it prepares."""
    index = next(i for i, s in enumerate(fig.steps) if s is target)
    if target.step.name:
        return target.step.name
    following = next((s.step.name for s in fig.steps[index + 1:] if s.step.name), "the end of the run")
    return f"the set-up edge of {target.step.pin} before {following}"


def _least_boost(fig):
    return min((s for s in fig.steps if s.boost_v is not None), key=lambda s: s.boost_v)


def _floor_step(fig):
    return min((s for s in fig.steps if s.pre_gate_v is not None), key=lambda s: s.pre_gate_v)


def _peak_step(fig):
    return max((s for s in fig.steps if s.peak_v is not None), key=lambda s: s.peak_v)


def _both(values: dict, digits: int = 3, unit: str = "V") -> str:
    (first, a), (second, b) = values.items()
    return f"{a:.{digits}f} {unit} ({first}) and {b:.{digits}f} {unit} ({second})"


def _slower(pairs: list[tuple[float, float]]) -> str:
    """How much slower each delay is than its base, as '30 % and 29 % slower'."""
    changes = [(delay / base - 1) * 100 for delay, base in pairs]
    if all(c >= 0 for c in changes) or all(c < 0 for c in changes):
        return f"{' and '.join(f'{abs(c):.0f} %' for c in changes)} {'slower' if changes[0] >= 0 else 'faster'}"
    return " and ".join(f"{abs(c):.0f} % {'slower' if c >= 0 else 'faster'}" for c in changes)


def _grouped(places: dict, whole: str) -> str:
    """Step names with the runs they come from, each name once; whole when one name covers every run."""
    groups = {}
    for run, name in places.items():
        groups.setdefault(name, []).append(run)
    if len(groups) == 1:
        return f"{next(iter(groups))} {whole}"
    parts = [f"{name} ({', '.join(runs)})" for name, runs in groups.items()]
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def _per_corner(misses: dict) -> str:
    return " and ".join(f"{', '.join(m) or 'nothing'} at {corner}" for corner, m in misses.items())


def report(results: dict, caps: dict, hand: dict, isolator: dict, converged, default_tolerances, trial: str,
           run_name: str) -> str:
    rows = limits()
    boost_min = rows["boost_v"][0]
    settle_max = rows["settle_error_pct"][1]
    tt, ss = (c.name for c in CORNERS)

    def runs(circuit, tag="estimate"):
        return {c.name: results[(circuit, tag, c.name)] for c in CORNERS}

    chosen, doubled = runs("chosen"), runs("chosen", "doubled")
    one, one_doubled = runs(ONE_FINGER), runs(ONE_FINGER, "doubled")
    thesis, keeper, low = runs("thesis"), runs("thesis+keeper"), runs("thesis+low-restorer")
    isolators = runs("wide-isolator")
    bare = runs("bare", "bench")
    cdl = _devices(CDL.read_text())
    one_count = len(CIRCUITS[ONE_FINGER][1](cdl))

    def field(figs, attr, step=None):
        return {c: getattr(_step(f, step) if step else f, attr) for c, f in figs.items()}

    # INTRODUCTION AND DEVICES
    lines = [
        f"<!-- Generated by python -m elbrix.bench.study ({run_name}); edit the generator, not this file. -->",
        "# elMUX2B_1 on the schematic: the select-edge study",
        "",
        "elMUX2B_1 (X = S ? A1 : A0) is the thesis's capacitively boosted switch made into a standard cell "
        "with a live select. This study settles its circuit on the schematic before any layout is drawn. "
        "Every circuit below runs the histories of the mux2b_boost bench (*Benches*, section mux2b_boost) at "
        f"{tt} and {ss}, with an estimated wiring capacitance on each inner net "
        f"({', '.join(f'{n} {v:g} fF' for n, v in WIRING_FF.items())}) and {MUX2B.load_ff:g} fF on X. "
        f"The schematic's devices carry ad, as, pd and ps. Runs: `{run_name}`, one ngspice thread each; "
        "decks and logs in build/study/.",
        "",
        "The schematic has two-finger pass transistors (MN0A and MN0B, MN1A and MN1B), as design review "
        "finding DR30 asks. Every run of this report is of that schematic or of an edit of it, except the "
        "one-finger runs: the rows labelled \"one finger\" in the circuit table (with the wiring estimate "
        "and with the doubled capacitance) and the one-finger rows of the gate-capacitance table drop "
        f"{' and '.join(sorted(SECOND_FINGERS))}. The bare schematic, the step-by-step table, the delays and "
        "the other hand checks are of the two-finger schematic.",
        "",
        "## The circuit",
        "",
        "| device | type | W/L (um) | drain gate source | role |",
        "|---|---|---|---|---|",
    ]
    for line in cdl:
        name, d, g, s, _b, model = line.split()[:6]
        w, length = _size(cdl, name)
        lines.append(f"| {name} | {model.replace('sky130_fd_pr__', '')} | {w}/{length} | {d} {g} {s} | "
                     f"{ROLES.get(name, '')} |")

    # DECISIONS
    dr1 = {c: _step(thesis[c], "s_rise_new_high_other_low") for c in (tt, ss)}
    dr1_failing = [c for c in (tt, ss) if dr1[c].output_error_pct > settle_max]
    fixes = {"a Keeper on M": keeper, "a restorer of p/n = 1": low}
    fix_failing = {words: [c for c, f in figs.items()
                           if _step(f, "s_rise_new_high_other_low").output_error_pct > settle_max]
                   for words, figs in fixes.items()}
    dr1_text = (
        "- **The select edge whose new data is already high (DR1).** With S rising and A1 = 1, the thesis "
        "switch (here with two-finger pass transistors) leaves M at "
        f"{_both(field(thesis, 'node_v', 's_rise_new_high_other_low'), 2)} "
        f"{dr1[tt].step.length_ns:g} ns after the edge, and X at "
        f"{_both(field(thesis, 'output_error_pct', 's_rise_new_high_other_low'), 0, '%')} of VDD from its "
        "rail. ")
    if dr1_failing:
        dr1_text += (f"That fails the settle row ({settle_max:g} % of VDD) at {' and '.join(dr1_failing)}: "
                     "the pass gate reaches only VDD-VP through the Isolator, and the Trimmer stays off "
                     "because R never falls. ")
    else:
        dr1_text += f"That meets the settle row ({settle_max:g} % of VDD) at both corners. "
    dr1_text += " ".join(
        f"With {words}, M reaches {_both(field(fixes[words], 'node_v', 's_rise_new_high_other_low'), 2)} and "
        f"X stays {_both(field(fixes[words], 'output_error_pct', 's_rise_new_high_other_low'), 0, '%')} from "
        f"its rail, {'failing at ' + ' and '.join(failing) if failing else 'meeting the row at both corners'}."
        for words, failing in fix_failing.items())
    halves = "/".join(_size(cdl, "MQ0"))
    pass_w, pass_l = _size(cdl, "MN0A")
    wn, wp = _size(cdl, "MNR")[0], _size(cdl, "MPR")[0]
    variants = [name for name in CIRCUITS if name not in ("chosen", ONE_FINGER)]
    meeting = [CIRCUITS[name][0] for name in variants
               if not any(_misses(results[(name, "estimate", c.name)], rows) for c in CORNERS)]
    if meeting:
        verdict = ("Of the other variants of the two-finger schematic in the table, these meet every row at "
                   f"both corners: {'; '.join(meeting)}.")
    else:
        verdict = "None of the other variants of the two-finger schematic in the table meets every row at both corners."
    lines += [
        "",
        "## What the study decided",
        "",
        dr1_text,
        "- **The Trimmer's gate stays at the restorer output R, as in the thesis.** R falls only once M is "
        "high, so the Trimmer is off through every rising data edge and the boost is kept. A Trimmer gated "
        "by the opposite select polarity would be on whenever its side is selected, and no rising data "
        "edge would find it off, so the boost row could not be met by its definition.",
        f"- **Departure from the thesis: pfet halves MQ0 and MQ1** ({halves}, gates S and SB) beside the "
        "pass transistors. After a select edge they take M to the new data's rail whatever the pass gate's "
        "level, so the restorer flips and M settles at a rail. They connect M only to the selected input, "
        "so nothing is ratioed and no Keeper is needed. Over every history the swing is "
        f"{_both(field(chosen, 'restorer_swing_pct'), 1, '%')} and the worst settle error "
        f"{_both(field(chosen, 'settle_error_pct'), 1, '%')} of VDD, and the datasheet states this departure.",
        f"- **Sizes.** Every device of the switch is at the least binned width, {pass_w}/{pass_l} (the "
        "thesis's 130 nm column has 160 nm), and each pass transistor takes two such fingers (DR30). With "
        f"the wiring estimate the least boost is {_both(field(chosen, 'boost_v'))} with two fingers and "
        f"{_both(field(one, 'boost_v'))} with one, against the {boost_min:g} V row. With the non-coupling "
        f"capacitance doubled it is {_both(field(doubled, 'boost_v'))} with two and "
        f"{_both(field(one_doubled, 'boost_v'))} with one. The second finger moves the headroom to 2VDD-VP "
        f"at {ss} from {one[ss].peak_below_ceiling_v:.3f} V to {chosen[ss].peak_below_ceiling_v:.3f} V. "
        f"The restorer keeps Wn = {wn} um and takes the widest single p finger, {wp} um (p/n = "
        f"{float(wp) / float(wn):.2f} against the thesis's 2.5). Two-finger Isolators give a least boost "
        f"of {_both(field(isolators, 'boost_v'))}. {verdict}",
        "- **No hvt device.** With M always at a rail, no PMOS is left partly on by a degraded high.",
        "",
        "## Circuits",
        "",
        "| circuit | corner | least boost (V) | floor VDD-VP (V) | peak (V) | oxide (V) | swing (%) | "
        "worst settle error (% VDD) | misses |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (circuit, tag, corner), fig in results.items():
        if circuit == "bare":
            continue
        words = CIRCUITS[circuit][0] + ("" if tag == "estimate" else ", pass-gate non-coupling C doubled")
        lines.append(f"| {words} | {corner} | {fig.boost_v:.3f} | {fig.floor_v:.3f} | {fig.peak_v:.3f} | "
                     f"{fig.max_oxide_v:.3f} | {fig.restorer_swing_pct:.1f} | {fig.settle_error_pct:.1f} | "
                     f"{', '.join(_misses(fig, rows)) or 'none'} |")

    # MISSES
    estimate_misses = {c: _misses(f, rows) for c, f in chosen.items()}
    doubled_misses = {c: _misses(f, rows) for c, f in doubled.items()}
    accepted = not any(estimate_misses.values()) and not any(doubled_misses.values())
    least = {(c, words): _least_boost(f) for words, figs in (("", chosen), (" doubled", doubled))
             for c, f in figs.items()}
    least_names = {(c, words): _where((chosen if not words else doubled)[c], s) for (c, words), s in least.items()}
    text = ("The circuit meets every row with the wiring estimate and with the doubled capacitance. "
            if accepted else "The circuit is not accepted yet. ")
    places = {f"{c}{words}": name for (c, words), name in least_names.items()}
    text += (f"With the wiring estimate it misses {_per_corner(estimate_misses)}. With the pass gate's "
             f"non-coupling capacitance doubled it misses {_per_corner(doubled_misses)}. The least boost "
             f"comes from {_grouped(places, 'in all four runs')}. ")
    if all("_after_s_" in s.step.name for s in least.values()):
        text += ("It is" if len(set(least_names.values())) == 1 else "Each is")
        text += (" a data edge just after a select edge (DR19). There the Isolator is still charging "
                 "the gate, so the gate is not yet floating and the coupled charge is partly lost. ")
    text += ("After a settled start (a1_rise_settled) the boost is "
             f"{_both(field(chosen, 'boost_v', 'a1_rise_settled'))}, and "
             f"{_both(field(doubled, 'boost_v', 'a1_rise_settled'))} doubled.")
    for c, f in chosen.items():
        if f.peak_below_ceiling_v < 0:
            floor, peak = _floor_step(f), _peak_step(f)
            text += (f" The headroom to 2VDD-VP at {c} is {f.peak_below_ceiling_v:.3f} V, because VP comes "
                     f"from {_where(f, floor)} (gate {floor.pre_gate_v:.3f} V) while the highest peak, "
                     f"{peak.peak_v:.3f} V, comes from {_where(f, peak)}.")
    if not accepted:
        text += (" These stay listed misses in signoff/pending. The layout step must keep the pass gate's own "
                 "capacitance small.")
    lines += ["", "## What the chosen circuit still misses", "", text]

    # BARE SCHEMATIC
    lines += [
        "",
        "## What signoff judges: the bare schematic",
        "",
        "signoff runs mux2b_boost on the schematic as it stands (two-finger pass transistors), with its "
        "junctions and no wiring, until the layout lands. The same deck gives here:",
        "",
        "| corner | least boost (V) | floor (V) | peak (V) | above floor (V) | below ceiling (V) | oxide (V) | "
        "swing (%) | settle (% VDD) | rising edges measured / found the Trimmer on | misses |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in CORNERS:
        f = bare[c.name]
        lines.append(f"| {c.name} | {f.boost_v:.3f} | {f.floor_v:.3f} | {f.peak_v:.3f} | {f.peak_above_floor_v:.3f} | "
                     f"{f.peak_below_ceiling_v:.3f} | {f.max_oxide_v:.3f} | {f.restorer_swing_pct:.1f} | "
                     f"{f.settle_error_pct:.1f} | {f.boost_edges} / {f.trimmer_on_edges} | "
                     f"{', '.join(_misses(f, rows)) or 'none'} |")
    lines += ["", "On the bare schematic the least boost comes from "
              f"{_grouped({c: _where(f, _least_boost(f)) for c, f in bare.items()}, 'at both corners')}, "
              f"the floor from {_grouped({c: _where(f, _floor_step(f)) for c, f in bare.items()}, 'at both corners')} "
              "and the highest peak from "
              f"{_grouped({c: _where(f, _peak_step(f)) for c, f in bare.items()}, 'at both corners')}."]
    options, largest = deck_settings()
    t = bare[tt]

    def apart(other, attr):
        difference = (getattr(other, attr) - getattr(t, attr)) * 1000
        return f"{abs(difference):.1f} mV {'higher' if difference >= 0 else 'lower'}"

    lines += [
        "",
        f"The figures hang on the fast second bootstrap, so the deck sets {options} at its {largest} largest "
        f"step. The same run at a {_step_words(FINE_STEP)} largest step, at {tt}, differs by "
        f"{abs(converged.max_oxide_v - t.max_oxide_v) * 1000:.1f} mV in the oxide figure, "
        f"{abs(converged.peak_v - t.peak_v) * 1000:.1f} mV in the peak and "
        f"{abs(converged.boost_v - t.boost_v) * 1000:.1f} mV in the boost. At ngspice's default tolerances, "
        f"with the same {largest} step, the oxide figure comes out {apart(default_tolerances, 'max_oxide_v')} "
        f"and the peak {apart(default_tolerances, 'peak_v')}.",
        "",
        "## The chosen circuit, step by step",
        "",
        "Settled levels at the end of each step (M, R), the selected pass gate at the start of a data "
        "edge and its peak, the boost, and the delay from the changed input to X (50 % to 50 %). "
        "Unnamed steps set up the next case; their figures count in the least and worst all the same. "
        "A rising edge that found the Trimmer on has a peak and no boost.",
        "",
        "| step | corner | M (V) | R (V) | gate before (V) | peak (V) | boost (V) | delay (ps) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    steps = {c: chosen[c].steps for c in chosen}
    for i, step in enumerate(steps[tt]):
        if not step.step.name:
            continue
        for c in CORNERS:
            s = steps[c.name][i]
            lines.append(f"| {step.step.name} | {c.name} | {_fmt(s.node_v)} | {_fmt(s.restorer_v)} | "
                         f"{_fmt(s.pre_gate_v)} | {_fmt(s.peak_v)} | {_fmt(s.boost_v)} | {_fmt(s.delay_ps, 1)} |")

    # DELAY AND SIZE
    def delay(c, name):
        return _step(chosen[c], name).delay_ps / 1000

    a_rise, a_fall = delay(tt, "a0_rise_settled"), delay(tt, "a0_fall_after_rise")
    s_rise, s_fall = delay(tt, "s_fall_new_high_other_low"), delay(tt, "s_rise_new_low_other_high")
    share, floor_ps = ARC_TOLERANCE
    settled = field(chosen, "delay_ps", "a1_rise_settled")
    early_name = "a1_rise_0p1ns_after_s_rise_other_low"
    early = field(chosen, "delay_ps", early_name)
    slowest = {}
    for c in (tt, ss):
        named = [s for s in chosen[c].steps if s.delay_ps and s.step.name.startswith("a1_rise")
                 and "slow" not in s.step.name]
        slowest[c] = max(named, key=lambda s: s.delay_ps)
    slower = []
    for c in (tt, ss):
        for sense, reference in (("rise", "a1_rise_settled"), ("fall", "a1_fall_after_long_high")):
            base = _step(chosen[c], reference).delay_ps
            for s in chosen[c].steps:
                name = s.step.name
                if (s.delay_ps and name.startswith(f"a1_{sense}") and "slow" not in name
                        and s.delay_ps - base > max(share * base, floor_ps)):
                    slower.append((c, name, s.delay_ps, reference, base))
    dr2 = (f"DR2, the gate node's memory: the A1 rise after a settled start (a1_rise_settled) takes "
           f"{_both(settled, 1, 'ps')}. 0.1 ns after a select edge ({early_name}) it takes "
           f"{_both(early, 1, 'ps')}, {_slower([(early[c], settled[c]) for c in (tt, ss)])}. ")
    if all(slowest[c].step.name == early_name for c in (tt, ss)):
        dr2 += "It is the slowest A1 rise of any history at both corners. "
    else:
        dr2 += ("The slowest A1 rise of any history is "
                + " and ".join(f"{slowest[c].delay_ps:.1f} ps ({slowest[c].step.name}, {c})" for c in (tt, ss))
                + ". ")
    if all((c, early_name) in {(row[0], row[1]) for row in slower} for c in (tt, ss)):
        dr2 += (f"The difference is past the arcs tolerance of {share * 100:g} % or {floor_ps:g} ps, so "
                "Liberty's settled start understates a data edge that closely follows a select edge. It is a "
                "listed miss for the circuit. ")
    if slower:
        dr2 += ("Every A1 history that is slower than its settled start (the rise from the "
                f"operating point, the fall after a {LONG_NS / 1000:g} us high hold) by more than "
                f"{share * 100:g} % and {floor_ps:g} ps:")
    else:
        dr2 += (f"No A1 history is slower than its settled start by more than {share * 100:g} % and "
                f"{floor_ps:g} ps.")
    devices = [line.split()[5] for line in cdl]
    count_n = sum("nfet" in model for model in devices)
    trial_devices = re.search(r"(\d+) devices", trial)
    if trial_devices and int(trial_devices.group(1)) != len(cdl):
        solved = int(trial_devices.group(1))
        which = "the one-finger schematic" if solved == one_count else "an earlier schematic"
        trial_words = (f"The trial solve below was made on {which} of {solved} devices, before DR30, and has "
                       f"not been repeated on the {len(cdl)}-device schematic, so its width bound is not "
                       "that of this circuit.")
    else:
        trial_words = "The trial solve below bounds the width on the elsite template (2.38 um)."
    lines += [
        "",
        "## Delay and size beside sky130_fd_sc_hd__mux2_1",
        "",
        f"At {tt}, {SLEW_NS:g} ns input slew and {MUX2B.load_ff:g} fF on X, from the settled start (the start "
        "that signoff's arcs re-simulate):",
        "",
        "| arc | elMUX2B_1 schematic, rise / fall (ns) | sky130_fd_sc_hd__mux2_1, rise / fall (ns) |",
        "|---|---|---|",
        f"| A0 to X | {a_rise:.3f} / {a_fall:.3f} | {KIT_MUX2_1['a_to_x'][0]} / {KIT_MUX2_1['a_to_x'][1]} |",
        f"| S to X | {s_rise:.3f} / {s_fall:.3f} | {KIT_MUX2_1['s_to_x'][0]} / {KIT_MUX2_1['s_to_x'][1]} |",
        "",
        "The schematic carries junctions and the wiring estimate, not yet the layout's own wiring. The "
        "kit's figures are from its Liberty.",
        "",
        dr2,
    ]
    if slower:
        lines += ["", "| corner | history | delay (ps) | settled start (ps) | slower by |", "|---|---|---|---|---|"]
        lines += [f"| {c} | {name} | {d:.1f} | {base:.1f} ({ref}) | {(d / base - 1) * 100:.0f} % |"
                  for c, name, d, ref, base in slower]
    lines += [
        "",
        f"Size: {len(cdl)} devices, {count_n} n-type and {len(cdl) - count_n} p-type. The kit's mux2_1 has "
        f"{KIT_MUX2_1['devices']} devices in {KIT_MUX2_1['sites']} sites ({KIT_MUX2_1['area_um2']} um2 at "
        f"{KIT_MUX2_1['height_um']} um). {trial_words}",
    ]

    # HAND CHECKS
    lines += ["", "## Hand checks", "",
              "The boost is checked against charge sharing. The share of a rise of A1 alone, and of M alone, "
              "that reaches the floating pass gate is taken from small-signal runs (1 GHz, R held at VDD so "
              "the Trimmer is off) at the edge's start and at the window's end. Each share is averaged and "
              "multiplied by that net's swing inside the bench's boost window.", ""]
    lines += [
        "| corner | step | window (ps) | A1 swing (V) | M swing (V) | share of A1, start / end | "
        "share of M, start / end | charge sharing (V) | bench boost (V) | bench / hand |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in CORNERS:
        b = hand[c.name]
        lines.append(f"| {c.name} | {b['step']} | {b['window_ps']:.0f} | {b['data_swing']:.3f} | "
                     f"{b['node_swing']:.3f} | {b['start'][0]:.3f} / {b['end'][0]:.3f} | "
                     f"{b['start'][1]:.3f} / {b['end'][1]:.3f} | {b['estimate_v']:.3f} | {b['bench_v']:.3f} | "
                     f"{b['bench_v'] / b['estimate_v']:.2f} |")
    ratios = {c: b["bench_v"] / b["estimate_v"] for c, b in hand.items()}
    if all(abs(r - 1) <= 0.1 for r in ratios.values()):
        lines += ["", "The two agree within 10 % at both corners."]
    else:
        ends = " and ".join(f"from {hand[c]['start'][0]:.3f} to {hand[c]['end'][0]:.3f} at {c}" for c in hand)
        (first, r1), (second, r2) = ratios.items()
        lines += ["", f"At {first} the bench's boost is {r1:.2f} times the charge-sharing figure, and at {second} "
                  f"{r2:.2f} times, so this check does not confirm the bench's boost within 10 %. The shares are "
                  f"far from constant over the window (the share of A1 falls {ends}), and the check averages "
                  "only their two ends."]
    lines += ["", "The gate node's capacitance, from the AC current into G1 and its coupling share at the "
              "settled operating point, for each circuit that runs doubled. Its doubled run adds its own "
              "non-coupling part once more:", "",
              "| circuit | corner | gate C total (fF) | of which coupling (fF) | other, added again for the "
              "doubled case (fF) |", "|---|---|---|---|---|"]
    for (circuit, corner), cap in caps.items():
        lines.append(f"| {CIRCUITS[circuit][0]} | {corner} | {cap['total_ff']:.3f} | {cap['coupling_ff']:.3f} | "
                     f"{cap['other_ff']:.3f} |")
    floors = {c: _floor_step(f) for c, f in chosen.items()}
    side0 = all(s.step.pin == MUX2B.sides[0].data for s in floors.values())
    iso_size = "/".join(_size(cdl, "MI1"))
    lines += ["", f"The floor VDD-VP is checked against a transient of the Isolator alone (nfet {iso_size}, "
              "gate at VPWR), from a select edge into the two-finger schematic's total gate capacitance. The "
              "gate level is read at the time the bench's data edge starts, and set beside the bench's side-1 "
              "gate at the same time. A DC point would give only the solver's least conductance (DR19). The "
              "floor figure itself comes from "
              + _grouped({c: _where(chosen[c], s) for c, s in floors.items()}, "at both corners")
              + (", on side 0, whose driver SB lags S by the inverter." if side0 else "."), "",
              "| corner | select edge to data edge (ns) | Isolator alone (V) | bench, G1 before the edge (V) | "
              "difference (V) |", "|---|---|---|---|---|"]
    for (corner, after), (alone, bench) in isolator.items():
        lines.append(f"| {corner} | {after:g} | {alone:.3f} | {bench:.3f} | {bench - alone:+.3f} |")
    lines += ["", "## Trial solve", "", trial, ""]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m elbrix.bench.study")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--trial", type=Path, help="text on the trial solve, put in the report")
    parser.add_argument("--run", default="python -m elbrix.bench.study")
    args = parser.parse_args(argv)

    gate_caps = {(circuit, c.name): gate_capacitance(args.out, c, circuit) for circuit in DOUBLED for c in CORNERS}
    caps = {c.name: gate_caps[("chosen", c.name)] for c in CORNERS}
    jobs = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for circuit in CIRCUITS:
            for c in CORNERS:
                jobs[(circuit, "estimate", c.name)] = pool.submit(history_run, args.out, circuit, c, 0.0, "estimate")
        for circuit in DOUBLED:
            for c in CORNERS:
                extra = gate_caps[(circuit, c.name)]["other_ff"]
                jobs[(circuit, "doubled", c.name)] = pool.submit(history_run, args.out, circuit, c, extra, "doubled")
        for c in CORNERS:
            jobs[("bare", "bench", c.name)] = pool.submit(history_run, args.out, "chosen", c, 0.0, "bare", False)
        fine = pool.submit(history_run, args.out, "chosen", CORNERS[0], 0.0, "bare-20p", False, FINE_STEP)
        loose = pool.submit(history_run, args.out, "chosen", CORNERS[0], 0.0, "bare-default-tolerances", False,
                            "", False)
        iso = {(c.name, a): pool.submit(isolator_alone, args.out, c, a, caps[c.name]["total_ff"])
               for c in CORNERS for a in (0.1, 0.3, 1.0)}
        results = {key: job.result() for key, job in jobs.items()}
        converged = fine.result()
        default_tolerances = loose.result()
        isolator_levels = {key: job.result() for key, job in iso.items()}

    isolator = {}
    for (corner, after), alone in isolator_levels.items():
        fig = results[("chosen", "estimate", corner)]
        tag = f"{after:g}".replace(".", "p")
        step = next(s for s in fig.steps if s.step.name == f"a1_rise_{tag}ns_after_s_rise_other_low")
        isolator[(corner, after)] = (alone, step.pre_gate_v)
    hand = {c.name: boost_hand_check(args.out, c, results[("chosen", "estimate", c.name)]) for c in CORNERS}
    trial = args.trial.read_text().strip() if args.trial else "Not run with this report."
    text = report(results, gate_caps, hand, isolator, converged, default_tolerances, trial, args.run)
    if args.report:
        args.report.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
