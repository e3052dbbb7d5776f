"""The select-edge study of elMUX2B_1 on its schematic (reports/mux2b-study.md).

python -m elbrix.bench.study [--jobs N] [--out build/study] [--report reports/mux2b-study.md]

Every circuit runs the mux2b_boost histories at tt and ss, with a wiring estimate on each inner net;
the chosen circuit runs once more with each pass gate's non-coupling capacitance doubled, and once
bare, as signoff sees it, at two largest time steps. The hand checks are small decks of their own:
charge sharing over the boost window from small-signal coupling shares, the gate node's capacitance
from an AC run, and the Isolator alone charging a pass gate after a select edge.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import boost
from .histories import MUX2B, SLEW_NS, default_history, deck, ramp_ns

ROOT = Path(__file__).resolve().parents[3]
CDL = ROOT / "cells" / "elMUX2B_1" / "elMUX2B_1.cdl"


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


def _devices(text: str) -> list[str]:
    body = text[text.index(".SUBCKT"):text.index(".ENDS")].splitlines()
    return [line for line in body[1:] if line and not line.startswith("*")]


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


# Circuits of the study: name, words for the report, change to the schematic's device lines.
CIRCUITS = {
    "chosen": ("the schematic: thesis switch with the pfet halves MQ0, MQ1", lambda lines: lines),
    "thesis": ("thesis switch: Trimmer gate at the restorer output, no pfet halves",
               _drop({"MQ0", "MQ1"})),
    "thesis+keeper": ("thesis switch with a Keeper on M (pfet 0.42/0.63, gate R)",
                      _chain(_drop({"MQ0", "MQ1"}), lambda lines: lines + [KEEPER])),
    "thesis+low-restorer": ("thesis switch, restorer pfet 0.42 um (p/n = 1, a lower threshold)",
                            _chain(_drop({"MQ0", "MQ1"}), _resize("MPR", 0.42))),
    "wide-pass": ("the schematic with two-finger pass transistors (2 x 0.42/0.15)",
                  _chain(_finger("MN0", "MN0B"), _finger("MN1", "MN1B"))),
    "fast-select": ("the schematic with a two-finger S inverter (n 2 x 0.42, p 2 x 0.84)",
                    _chain(_finger("MNS", "MNSB"), _finger("MPS", "MPSB"))),
    "weak-restorer-pullup": ("the schematic with restorer pfet 0.63 um (a slower R against the second bootstrap)",
                             _resize("MPR", 0.63)),
    "wide-isolator": ("the schematic with two-finger Isolators (2 x 0.42/0.15)",
                      _chain(_finger("MI0", "MI0B"), _finger("MI1", "MI1B"))),
}


DOUBLED = ("chosen", "wide-pass")     # circuits run again with the non-coupling capacitance doubled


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


# ---------------------------------------------------------------- histories
def history_run(out: Path, circuit: str, corner: Corner, extra_gate_ff: float, tag: str,
                wiring: bool = True, max_step: str = ""):
    h = default_history(MUX2B)
    body = deck(h, "").splitlines()[1:]
    if max_step:
        body = [re.sub(r"^(tran \S+ \S+ 0) \S+$", rf"\1 {max_step}", line) for line in body]
    text = "\n".join(header(corner, f"study {circuit} {tag} {corner.name}")
                     + [subckt(circuit, extra_gate_ff, wiring)] + body) + "\n"
    folder = out / f"{circuit}.{tag}.{corner.name}"
    run_deck(folder, text)
    waves = boost.read_waves(folder / "boost_wave.dat", MUX2B.probes())
    return boost.figures(MUX2B, h, waves, corner.vdd)


# ---------------------------------------------------------------- hand checks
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
    """The Isolator alone (nfet 0.42/0.15, gate at VPWR) charging the pass gate's total capacitance
    (cap, fF) from a select edge: the gate level after_ns past the start of the select ramp, where the
    bench's data edge starts."""
    ramp = ramp_ns(SLEW_NS)
    text = "\n".join(header(corner, f"isolator alone {corner.name}") + [
        "vpwr VPWR 0 {vdd}",
        f"vs S 0 PWL(0 0 1n 0 {1 + ramp:.4f}n {{vdd}})",
        "XMI1 G1 VPWR S 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4",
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


# ---------------------------------------------------------------- report
def _fmt(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


ROLES = {
    "MNS": "S inverter", "MPS": "S inverter", "MI0": "Isolator, side 0", "MI1": "Isolator, side 1",
    "MT0": "Trimmer, side 0", "MT1": "Trimmer, side 1", "MN0": "pass transistor, A0",
    "MN1": "pass transistor, A1", "MQ0": "pfet half, A0", "MQ1": "pfet half, A1",
    "MNR": "restorer", "MPR": "restorer", "MNO": "output inverter", "MPO": "output inverter",
}
KIT_MUX2_1 = {"area_um2": 11.26, "sites": 9, "a_to_x": (0.132, 0.295), "s_to_x": (0.206, 0.327)}


def _step(fig, name):
    return next(s for s in fig.steps if s.step.name == name)


def _passes(fig) -> list[str]:
    misses = []
    if fig.boost_v < 0.2:
        misses.append(f"boost {fig.boost_v:.3f} V")
    if fig.peak_above_floor_v < 0:
        misses.append(f"above floor {fig.peak_above_floor_v:.3f} V")
    if fig.peak_below_ceiling_v < 0:
        misses.append(f"ceiling {fig.peak_below_ceiling_v:.3f} V")
    if fig.max_oxide_v > 1.95:
        misses.append(f"oxide {fig.max_oxide_v:.3f} V")
    if fig.restorer_swing_pct < 98:
        misses.append(f"swing {fig.restorer_swing_pct:.1f} %")
    if fig.settle_error_pct > 10:
        misses.append(f"settle {fig.settle_error_pct:.1f} %")
    return misses


def report(results: dict, caps: dict, hand: dict, isolator: dict, converged, trial: str, run_name: str) -> str:
    chosen = {c.name: results[("chosen", "estimate", c.name)] for c in CORNERS}
    doubled = {c.name: results[("chosen", "doubled", c.name)] for c in CORNERS}
    thesis = {c.name: results[("thesis", "estimate", c.name)] for c in CORNERS}
    tt, ss = (c.name for c in CORNERS)
    dr1 = {c: _step(thesis[c], "s_rise_new_high_other_low") for c in (tt, ss)}
    lines = [
        f"<!-- Generated by python -m elbrix.bench.study ({run_name}); edit the generator, not this file. -->",
        "# elMUX2B_1 on the schematic: the select-edge study",
        "",
        "elMUX2B_1 (X = S ? A1 : A0) is the thesis's capacitively boosted switch made into a standard cell "
        "with a live select. This study settles its circuit on the schematic before any layout is drawn. "
        "Every circuit below runs the histories of the mux2b_boost bench (benches/README.md) at "
        f"{tt} and {ss}, with an estimated wiring capacitance on each inner net "
        f"({', '.join(f'{n} {v:g} fF' for n, v in WIRING_FF.items())}) and 5 fF on X. "
        f"The schematic's devices carry ad, as, pd and ps. Runs: `{run_name}`, one ngspice thread each; "
        "decks and logs in build/study/.",
        "",
        "## The circuit",
        "",
        "| device | type | W/L (um) | drain gate source | role |",
        "|---|---|---|---|---|",
    ]
    for line in _devices(CDL.read_text()):
        name, d, g, s, _b, model = line.split()[:6]
        w = re.search(r"w=(\S+)", line).group(1)
        length = re.search(r"l=(\S+)", line).group(1)
        lines.append(f"| {name} | {model.replace('sky130_fd_pr__', '')} | {w}/{length} | {d} {g} {s} | "
                     f"{ROLES.get(name, '')} |")
    lines += [
        "",
        "## What the study decided",
        "",
        "- **The thesis's connection fails the select edges whose new data is already high (DR1).** "
        f"With S rising and A1 = 1, the thesis circuit leaves M at {dr1[tt].node_v:.2f} V ({tt}) and "
        f"{dr1[ss].node_v:.2f} V ({ss}) and X at {dr1[tt].output_error_pct:.0f} % of VDD from its rail: "
        "the pass gate reaches only VDD-VP through the Isolator, and the Trimmer stays off because R never "
        "falls. A Keeper on M and a restorer with a lower threshold (p/n = 1) both leave the same case "
        "failing (table below), since M stays below the NMOS threshold at ss.",
        "- **The Trimmer's gate stays at the restorer output R, as in the thesis.** R falls only once M is "
        "high, so the Trimmer is off through every rising data edge and the boost is kept. A Trimmer gated "
        "by the opposite select polarity would be on whenever its side is selected, and no rising data "
        "edge would find it off, so the boost row could not be met by its definition.",
        "- **Departure from the thesis: pfet halves MQ0 and MQ1** (0.42/0.15, gates S and SB) beside the "
        "pass transistors. After a select edge they take M to the new data's rail whatever the pass gate's "
        "level, so the restorer always flips and M always settles at a rail. They connect M only to the "
        "selected input, so nothing is ratioed and no Keeper is needed. The swing is "
        f"{chosen[tt].restorer_swing_pct:.1f} % ({tt}) and {chosen[ss].restorer_swing_pct:.1f} % ({ss}) "
        "over every history, and the datasheet states this departure.",
        "- **Sizes.** Every device of the switch is at the least binned width, 0.42/0.15 (the thesis's 130 nm "
        "column has 160 nm). The restorer keeps Wn = 0.42 um and takes the widest single p finger, "
        "0.895 um (p/n = 2.13 against the thesis's 2.5). The wider and stronger alternatives in the table "
        "were tried and none meets every row. Two-finger pass transistors raise the boost but push the peak "
        "past 2VDD-VP at ss, and two-finger Isolators add non-coupling capacitance faster than they charge "
        "the gate.",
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
        misses = _passes(fig)
        lines.append(f"| {words} | {corner} | {fig.boost_v:.3f} | {fig.floor_v:.3f} | {fig.peak_v:.3f} | "
                     f"{fig.max_oxide_v:.3f} | {fig.restorer_swing_pct:.1f} | {fig.settle_error_pct:.1f} | "
                     f"{', '.join(misses) or 'none'} |")
    lines += [
        "",
        "## What the chosen circuit still misses",
        "",
        "The circuit is not accepted yet. It settles and swings fully in every history at both corners, but "
        "with the wiring estimate the least boost at ss is "
        f"{chosen[ss].boost_v:.3f} V, and with the pass gate's non-coupling capacitance doubled it is "
        f"{doubled[tt].boost_v:.3f} V ({tt}) and {doubled[ss].boost_v:.3f} V ({ss}). The least is always a "
        "data edge 0.1 ns after a select edge (DR19). There the Isolator is still charging the gate, so "
        "the gate is not yet floating and the coupled charge is partly lost. In settled histories the boost "
        f"is about {_step(chosen[tt], 'a1_rise_after_fall').boost_v:.2f} V ({tt}) and "
        f"{_step(doubled[tt], 'a1_rise_after_fall').boost_v:.2f} V doubled. The headroom to 2VDD-VP at "
        f"{ss} is {chosen[ss].peak_below_ceiling_v:.3f} V, because VP comes from that same early history "
        "while the peak comes from a settled one. These stay listed misses in signoff/pending. The layout "
        "step must keep the pass gate's own capacitance small.",
    ]
    bare = {c.name: results[("bare", "bench", c.name)] for c in CORNERS}
    lines += [
        "",
        "## What signoff judges: the bare schematic",
        "",
        "signoff runs mux2b_boost on the schematic as it stands, with its junctions and no wiring, "
        "until the layout lands. The same deck gives here:",
        "",
        "| corner | least boost (V) | floor (V) | peak (V) | above floor (V) | below ceiling (V) | oxide (V) | "
        "swing (%) | settle (% VDD) | rising edges measured / found the Trimmer on |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in CORNERS:
        f = bare[c.name]
        lines.append(f"| {c.name} | {f.boost_v:.3f} | {f.floor_v:.3f} | {f.peak_v:.3f} | {f.peak_above_floor_v:.3f} | "
                     f"{f.peak_below_ceiling_v:.3f} | {f.max_oxide_v:.3f} | {f.restorer_swing_pct:.1f} | "
                     f"{f.settle_error_pct:.1f} | {f.boost_edges} / {f.trimmer_on_edges} |")
    t = bare[tt]
    lines += [
        "",
        "The figures hang on the fast second bootstrap, so the deck tightens ngspice's tolerances "
        "(reltol 1e-5, trtol 1) at its 100 ps largest step. The same run at a 20 ps largest step, at "
        f"{tt}, differs by {abs(converged.max_oxide_v - t.max_oxide_v) * 1000:.1f} mV in the oxide figure, "
        f"{abs(converged.peak_v - t.peak_v) * 1000:.1f} mV in the peak and "
        f"{abs(converged.boost_v - t.boost_v) * 1000:.1f} mV in the boost. At the default tolerances the "
        "oxide figure came out about 40 mV high.",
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

    def delay(c, name):
        return _step(chosen[c], name).delay_ps / 1000

    a_rise, a_fall = delay(tt, "a0_rise_settled"), delay(tt, "a0_fall_after_rise")
    s_rise, s_fall = delay(tt, "s_fall_new_high_other_low"), delay(tt, "s_rise_new_low_other_high")
    spread = {}
    for c in (tt, ss):
        named = [s for s in chosen[c].steps if s.delay_ps and s.step.name.startswith("a1_rise")
                 and "slow" not in s.step.name]
        settled = _step(chosen[c], "a1_rise_settled").delay_ps
        worst = max(named, key=lambda s: s.delay_ps)
        spread[c] = (settled, worst.step.name, worst.delay_ps)
    slower = []
    for c in (tt, ss):
        for sense, reference in (("rise", "a1_rise_settled"), ("fall", "a1_fall_after_long_high")):
            base = _step(chosen[c], reference).delay_ps
            for s in chosen[c].steps:
                name = s.step.name
                if (s.delay_ps and name.startswith(f"a1_{sense}") and "slow" not in name
                        and s.delay_ps - base > max(0.05 * base, 2.0)):
                    slower.append((c, name, s.delay_ps, reference, base))
    lines += [
        "",
        "## Delay and size beside sky130_fd_sc_hd__mux2_1",
        "",
        f"At {tt}, 0.05 ns input slew and 5 fF on X, from the settled start (the start that signoff's arcs "
        "re-simulate):",
        "",
        "| arc | elMUX2B_1 schematic, rise / fall (ns) | sky130_fd_sc_hd__mux2_1, rise / fall (ns) |",
        "|---|---|---|",
        f"| A0 to X | {a_rise:.3f} / {a_fall:.3f} | {KIT_MUX2_1['a_to_x'][0]} / {KIT_MUX2_1['a_to_x'][1]} |",
        f"| S to X | {s_rise:.3f} / {s_fall:.3f} | {KIT_MUX2_1['s_to_x'][0]} / {KIT_MUX2_1['s_to_x'][1]} |",
        "",
        "The schematic carries junctions and the wiring estimate, not yet the layout's own wiring. The "
        "kit's figures are from its Liberty.",
        "",
        "DR2, the gate node's memory: the A1 rise after a settled start takes "
        f"{spread[tt][0]:.1f} ps ({tt}) and {spread[ss][0]:.1f} ps ({ss}). The slowest A1 rise of any history "
        f"is {spread[tt][2]:.1f} ps ({spread[tt][1]}) and {spread[ss][2]:.1f} ps ({spread[ss][1]}), "
        f"{(spread[tt][2] / spread[tt][0] - 1) * 100:.0f} % and {(spread[ss][2] / spread[ss][0] - 1) * 100:.0f} % "
        "slower. That is past the arcs tolerance of 5 % or 2 ps, so Liberty's settled start understates "
        "a data edge that closely follows a select edge. It is a listed miss for the circuit. Every A1 "
        "history that is slower than its settled start (the rise from the operating point, the fall after "
        "a 1 us high hold) by more than 5 % and 2 ps:",
        "",
        "| corner | history | delay (ps) | settled start (ps) | slower by |",
        "|---|---|---|---|---|",
    ] + [f"| {c} | {name} | {d:.1f} | {base:.1f} ({ref}) | {(d / base - 1) * 100:.0f} % |"
         for c, name, d, ref, base in slower] + [
        "",
        "Size: 14 devices, 7 in each row. The kit's mux2_1 has 12 devices in 9 sites "
        f"({KIT_MUX2_1['area_um2']} um2 at 2.72 um). The trial solve below bounds the width on the elsite "
        "template (2.38 um).",
    ]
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
    lines += ["", "The gate node's capacitance, from the AC current into G1 and its coupling share at the "
              "settled operating point. The doubled case adds the non-coupling part once more:", "",
              "| corner | gate C total (fF) | of which coupling (fF) | other, added again for the doubled "
              "case (fF) |", "|---|---|---|---|"]
    for c in CORNERS:
        cap = caps[c.name]
        lines.append(f"| {c.name} | {cap['total_ff']:.3f} | {cap['coupling_ff']:.3f} | {cap['other_ff']:.3f} |")
    lines += ["", "The floor VDD-VP is checked against a transient of the Isolator alone (nfet 0.42/0.15, gate "
              "at VPWR), from a select edge into the gate's total capacitance. The gate level is read at the "
              "time the bench's data edge starts, and set beside the bench's side-1 gate at the same time. "
              "A DC point would give only the solver's least conductance (DR19). The floor figure itself "
              "comes from side 0, whose driver SB lags S by the inverter.", "",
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
        fine = pool.submit(history_run, args.out, "chosen", CORNERS[0], 0.0, "bare-20p", False, "20p")
        iso = {(c.name, a): pool.submit(isolator_alone, args.out, c, a, caps[c.name]["total_ff"])
               for c in CORNERS for a in (0.1, 0.3, 1.0)}
        results = {key: job.result() for key, job in jobs.items()}
        converged = fine.result()
        isolator_levels = {key: job.result() for key, job in iso.items()}

    isolator = {}
    for (corner, after), alone in isolator_levels.items():
        fig = results[("chosen", "estimate", corner)]
        tag = f"{after:g}".replace(".", "p")
        step = next(s for s in fig.steps if s.step.name == f"a1_rise_{tag}ns_after_s_rise_other_low")
        isolator[(corner, after)] = (alone, step.pre_gate_v)
    hand = {c.name: boost_hand_check(args.out, c, results[("chosen", "estimate", c.name)]) for c in CORNERS}
    trial = args.trial.read_text().strip() if args.trial else "Not run with this report."
    text = report(results, caps, hand, isolator, converged, trial, args.run)
    if args.report:
        args.report.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
