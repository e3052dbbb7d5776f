"""Figures of a boosted switch from the waveforms of its history (benches/README.md, mux2b_boost).

Read per step of elbrix.bench.histories:
- boost: on each rising edge of the selected data, the pass gate's rise above its level before the
  edge, less the rise of the twin's gate (the same history with that edge held back), taken only
  until the restorer output (the Trimmers' gate) has fallen by 10 % of VDD. The twin takes off what
  the Isolator still charges after a select edge. An edge that finds the restorer output already
  10 % of VDD below its rail (the Trimmer on, just after a select edge that pulled X high) has no
  boost to measure; such edges are counted apart. The figure is the least over the other edges.
- floor VDD-VP: the lowest selected pass-gate level at the start of any data edge; peak: the highest
  pass-gate level over a rising data edge's step; above the floor, the lowest peak less the floor;
  below the ceiling 2VDD-VP, the ceiling less the highest peak.
- oxide: the largest |Vgs| or |Vgd| of either pass transistor over the run.
- swing: the lowest settled high of the restorer output less its highest settled low, over every
  settle point, in % of VDD; a level on the wrong side counts as it lies.
- settle: the output's largest distance from its rail at a settle point, in % of VDD.
- delay: from the changed input's 50 % point to the output's, per step that moves the output.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .histories import TWIN, BoostedCell, History, Step

TRIMMER_ON_SHARE = 0.1      # the boost window ends when the Trimmers' gate has fallen this much of VDD


class WaveError(ValueError):
    pass


@dataclass
class Waves:
    time: list[float]               # s
    columns: dict[str, list[float]]

    def __getitem__(self, name: str) -> list[float]:
        return self.columns[name]

    def index(self, t: float) -> int:
        """First sample at or after t."""
        lo, hi = 0, len(self.time)
        while lo < hi:
            mid = (lo + hi) // 2
            if self.time[mid] < t:
                lo = mid + 1
            else:
                hi = mid
        return lo

    def at(self, name: str, t: float) -> float:
        i = self.index(t)
        if i >= len(self.time):
            raise WaveError(f"{name}: no sample at {t:.4g} s, the run ends at {self.time[-1]:.4g} s")
        if i == 0 or self.time[i] == t:
            return self.columns[name][i]
        t0, t1 = self.time[i - 1], self.time[i]
        v0, v1 = self.columns[name][i - 1], self.columns[name][i]
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    def span(self, t0: float, t1: float) -> range:
        return range(self.index(t0), min(self.index(t1), len(self.time)))

    def crossing(self, name: str, level: float, t0: float, t1: float) -> float | None:
        """First time in [t0, t1) where the wave crosses level, interpolated."""
        v = self.columns[name]
        span = self.span(t0, t1)
        for i in span:
            if i == 0:
                continue
            a, b = v[i - 1] - level, v[i] - level
            if a == 0:
                return self.time[i - 1]
            if a * b < 0 or b == 0:
                return self.time[i - 1] + (self.time[i] - self.time[i - 1]) * a / (a - b)
        return None


def read_waves(path: Path, names: list[str]) -> Waves:
    """A wrdata file written with wr_singlescale and wr_vecnames: one time column, then names."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise WaveError(f"{path}: {err.strerror}") from err
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")
    header = [h.lower() for h in lines[0]]
    want = ["time"] + [f"v({n.lower()})" for n in names]
    if header != want:
        raise WaveError(f"{path}: columns {' '.join(header)}, expected {' '.join(want)}")
    time: list[float] = []
    cols: list[list[float]] = [[] for _ in names]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(want):
            raise WaveError(f"{path}:{number}: {len(row)} fields, expected {len(want)}")
        try:
            values = [float(x) for x in row]
        except ValueError as err:
            raise WaveError(f"{path}:{number}: {err}") from err
        if not all(math.isfinite(x) for x in values):
            raise WaveError(f"{path}:{number}: a value is not finite")
        if time and values[0] < time[-1]:
            raise WaveError(f"{path}:{number}: time goes back")
        time.append(values[0])
        for col, x in zip(cols, values[1:]):
            col.append(x)
    if len(time) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    return Waves(time, {n: c for n, c in zip(names, cols)})


@dataclass
class StepFigures:
    step: Step
    pre_gate_v: float | None = None     # selected pass gate at the edge's start
    peak_v: float | None = None
    boost_v: float | None = None
    delay_ps: float | None = None
    window_end_s: float | None = None   # where the boost window closed
    trimmer_on: bool = False            # a rising edge that found the Trimmer on: no boost to measure
    node_v: float | None = None         # settled mux node
    restorer_v: float | None = None     # settled restorer output
    output_error_pct: float | None = None


@dataclass
class Figures:
    boost_v: float
    floor_v: float
    peak_v: float
    peak_above_floor_v: float
    peak_below_ceiling_v: float
    max_oxide_v: float
    restorer_swing_pct: float
    settle_error_pct: float
    steps: list[StepFigures]
    boost_edges: int
    trimmer_on_edges: int

    def lines(self) -> list[str]:
        out = [
            f"boost_v = {self.boost_v:.4f}",
            f"floor_v = {self.floor_v:.4f}",
            f"peak_v = {self.peak_v:.4f}",
            f"peak_above_floor_v = {self.peak_above_floor_v:.4f}",
            f"peak_below_ceiling_v = {self.peak_below_ceiling_v:.4f}",
            f"max_oxide_v = {self.max_oxide_v:.4f}",
            f"restorer_swing_pct = {self.restorer_swing_pct:.3f}",
            f"settle_error_pct = {self.settle_error_pct:.3f}",
            f"boost_edges = {self.boost_edges}",
            f"trimmer_on_edges = {self.trimmer_on_edges}",
        ]
        for s in self.steps:
            if s.delay_ps is not None and s.step.name:
                out.append(f"delay_{s.step.name}_ps = {s.delay_ps:.2f}")
        return out


def _expected(cell: BoostedCell, levels: dict) -> int:
    return levels[cell.side(levels[cell.select]).data]


def figures(cell: BoostedCell, history: History, waves: Waves, vdd: float) -> Figures:
    if not history.steps:
        raise WaveError("the history has no steps")
    end = history.end_ns() * 1e-9
    if waves.time[-1] < end * (1 - 1e-6):
        raise WaveError(f"the run ends at {waves.time[-1]:.4g} s, before the history's {end:.4g} s")
    node, restorer, output = f"xdut.{cell.node}", f"xdut.{cell.restorer}", cell.output
    results = []
    highs, lows, settle = [], [], 0.0
    previous = dict(history.start)
    for step in history.steps:
        t0 = step.time_ns * 1e-9
        t1 = (step.time_ns + step.length_ns) * 1e-9
        fig = StepFigures(step)
        sel_level = step.levels[cell.select]
        side = cell.side(sel_level)
        gate = f"xdut.{side.gate}"

        if step.pin == side.data:
            fig.pre_gate_v = waves.at(gate, t0)
        if step.pin == side.data and step.level == 1:
            fig.peak_v = max(waves[gate][i] for i in waves.span(t0, t1))
            trimmer_pre = waves.at(restorer, t0)
            fig.trimmer_on = trimmer_pre < (1 - TRIMMER_ON_SHARE) * vdd
        if fig.peak_v is not None and not fig.trimmer_on:
            t_on = waves.crossing(restorer, trimmer_pre - TRIMMER_ON_SHARE * vdd, t0, t1) or t1
            twin = f"{TWIN}.{side.gate}"
            twin_pre = waves.at(twin, t0)
            rises = [(waves[gate][i] - fig.pre_gate_v) - (waves[twin][i] - twin_pre)
                     for i in waves.span(t0, t_on)]
            rises.append((waves.at(gate, t_on) - fig.pre_gate_v) - (waves.at(twin, t_on) - twin_pre))
            fig.boost_v = max(rises)
            fig.window_end_s = t_on

        out_before, out_after = _expected(cell, previous), _expected(cell, step.levels)
        if out_before != out_after:
            t_in = waves.crossing(step.pin, vdd / 2, t0, t1)
            t_out = waves.crossing(output, vdd / 2, t0, t1)
            if t_in is not None and t_out is not None:
                fig.delay_ps = (t_out - t_in) * 1e12

        if step.settles:
            t_end = t1 - 1e-12
            fig.node_v = waves.at(node, t_end)
            fig.restorer_v = waves.at(restorer, t_end)
            fig.output_error_pct = abs(waves.at(output, t_end) - vdd * out_after) / vdd * 100
            settle = max(settle, fig.output_error_pct)
            (lows if out_after else highs).append(fig.restorer_v)
        results.append(fig)
        previous = dict(step.levels)

    edges = [f for f in results if f.pre_gate_v is not None]
    rising = [f for f in edges if f.boost_v is not None]
    if not rising:
        raise WaveError("no rising data edge on a selected input")
    if not highs or not lows:
        raise WaveError("the restorer output was never settled both high and low")
    floor = min(f.pre_gate_v for f in edges)
    peaks = [f.peak_v for f in edges if f.peak_v is not None]
    oxide = 0.0
    for s in cell.sides:
        g, d = waves[f"xdut.{s.gate}"], waves[s.source]
        m = waves[node]
        oxide = max(oxide, max(max(abs(a - b), abs(a - c)) for a, b, c in zip(g, d, m)))
    return Figures(
        boost_v=min(f.boost_v for f in rising),
        floor_v=floor,
        peak_v=max(peaks),
        peak_above_floor_v=min(peaks) - floor,
        peak_below_ceiling_v=(vdd + floor) - max(peaks),
        max_oxide_v=oxide,
        restorer_swing_pct=(min(highs) - max(lows)) / vdd * 100,
        settle_error_pct=settle,
        steps=results,
        boost_edges=len(rising),
        trimmer_on_edges=sum(f.trimmer_on for f in results),
    )
