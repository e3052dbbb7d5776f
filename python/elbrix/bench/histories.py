"""Input histories of a boosted switch, and the ngspice deck that plays them.

A history is a list of steps. Each step changes one input (or holds), and lasts until the next step;
a step of 2 ns or more ends in a settle point, where every output and the restorer must sit at their
rails. The figures of benches/README.md are taken per step by elbrix.bench.boost.
"""

from __future__ import annotations

from dataclasses import dataclass, field

SLEW_NS = 0.05          # 20-80 % input slew, as the kit's mux2_1 comparison point
SLOW_SLEW_NS = 1.5      # the library's max_transition
LONG_NS = 1000.0        # a long idle or a long high hold
SLOT_NS = 3.0           # one edge and its settling
SETTLED_NS = 2.0        # steps at least this long end in a settle point
AFTER_SELECT_NS = (0.1, 0.3, 1.0)
WAVE_FILE = "boost_wave.dat"
TWIN = "xref"           # the twin instance: each measured rising data edge held back one step
TWIN_SUFFIX = "_REF"


def ramp_ns(slew_ns: float) -> float:
    """Full straight ramp for a 20-80 % slew."""
    return slew_ns / 0.6


@dataclass(frozen=True)
class Side:
    """One input of the switch: selected while the select pin is at `select`."""
    select: int
    data: str       # data pin
    gate: str       # pass-transistor gate net
    source: str     # pass-transistor terminal at the data side (the data pin for a mux)


@dataclass(frozen=True)
class BoostedCell:
    name: str
    ports: tuple[str, ...]
    select: str
    sides: tuple[Side, Side]
    node: str           # mux node, the pass transistors' other terminal
    restorer: str       # restorer output, which drives the Trimmers' gates
    output: str         # follows the mux node
    load_ff: float = 5.0
    supplies: dict = field(default_factory=lambda: {"VPWR": "vdd", "VPB": "vdd", "VGND": 0, "VNB": 0})

    def side(self, select_level: int) -> Side:
        return next(s for s in self.sides if s.select == select_level)

    def probes(self) -> list[str]:
        """Voltages written to the wave file, in order: the cell under test, then the twin's gates."""
        inner = [s.gate for s in self.sides] + [self.node, self.restorer]
        return ([self.select] + [s.data for s in self.sides] + [self.output]
                + [f"xdut.{n}" for n in inner] + [f"{TWIN}.{s.gate}" for s in self.sides])


MUX2B = BoostedCell(
    name="elMUX2B_1",
    ports=("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"),
    select="S",
    sides=(Side(0, "A0", "g0", "A0"), Side(1, "A1", "g1", "A1")),
    node="m", restorer="r", output="X",
)


@dataclass(frozen=True)
class Step:
    name: str           # '' for a setup step
    time_ns: float      # start of the input ramp
    pin: str
    level: int          # new level of pin
    slew_ns: float
    length_ns: float    # until the next step
    levels: dict        # every input after the step

    @property
    def settles(self) -> bool:
        return self.length_ns >= SETTLED_NS


class History:
    def __init__(self, cell: BoostedCell, start: dict[str, int], lead_ns: float = SLOT_NS):
        self.cell = cell
        self.levels = dict(start)
        self.start = dict(start)
        self.steps: list[Step] = []
        self.time = lead_ns

    def change(self, pin: str, level: int, name: str = "", length: float = SLOT_NS,
               slew: float = SLEW_NS) -> None:
        if self.levels[pin] == level:
            raise ValueError(f"step {name or pin}: {pin} is already {level}")
        self.levels[pin] = level
        self.steps.append(Step(name, self.time, pin, level, slew, length, dict(self.levels)))
        self.time += length

    def ensure(self, pin: str, level: int) -> None:
        if self.levels[pin] != level:
            self.change(pin, level)

    def wait(self, length: float) -> None:
        """Hold every input a while longer after the last step."""
        last = self.steps[-1]
        self.steps[-1] = Step(last.name, last.time_ns, last.pin, last.level, last.slew_ns,
                              last.length_ns + length, last.levels)
        self.time += length

    def end_ns(self) -> float:
        return self.time


def default_history(cell: BoostedCell = MUX2B) -> History:
    """Every sequence of benches/README.md: data edges after a rising edge, a falling edge, a long idle
    and a long high hold, slow data edges, both select edges with the new data high and low, and data
    edges 0.1, 0.3 and 1 ns after each select edge in both senses."""
    sel = cell.select
    h = History(cell, {sel: 1, cell.sides[0].data: 0, cell.sides[1].data: 0})

    # data histories, on each side; the first edge of side 1 starts from the operating point, that of
    # side 0 after a long idle
    for level in (1, 0):
        h.ensure(sel, level)
        for other in cell.sides:
            h.ensure(other.data, 0)
        if h.steps:
            h.wait(LONG_NS)
        d = cell.side(level).data.lower()
        pin = cell.side(level).data
        h.change(pin, 1, f"{d}_rise_settled")
        h.change(pin, 0, f"{d}_fall_after_rise")
        h.change(pin, 1, f"{d}_rise_after_fall", length=LONG_NS)
        h.change(pin, 0, f"{d}_fall_after_long_high", length=LONG_NS)
        h.change(pin, 1, f"{d}_rise_after_long_low")
        h.change(pin, 0, f"{d}_fall_slow", length=2 * SLOT_NS + ramp_ns(SLOW_SLEW_NS), slew=SLOW_SLEW_NS)
        h.change(pin, 1, f"{d}_rise_slow", length=2 * SLOT_NS + ramp_ns(SLOW_SLEW_NS), slew=SLOW_SLEW_NS)

    # select edges over every pair of data levels
    for d0, d1 in ((0, 1), (1, 0), (1, 1), (0, 0)):
        for level in (1 - h.levels[sel], h.levels[sel]):
            h.ensure(cell.sides[0].data, d0)
            h.ensure(cell.sides[1].data, d1)
            new = (d0, d1)[level]
            sense = "rise" if level else "fall"
            h.change(sel, level, f"{sel.lower()}_{sense}_new_{'high' if new else 'low'}"
                     f"_other_{'high' if (d0, d1)[1 - level] else 'low'}")

    # data edges just after select edges: the pass gate has only been charged through the Isolator.
    # The other input sits at the data's old level (the select edge moves nothing) or at its new one
    # (the select edge moves X and the data edge moves it back).
    for after in AFTER_SELECT_NS:
        for level in (1, 0):
            for data_level in (1, 0):
                for other_level in (1 - data_level, data_level):
                    side, other = cell.side(level), cell.side(1 - level)
                    h.ensure(sel, 1 - level)
                    h.ensure(side.data, 1 - data_level)
                    h.ensure(other.data, other_level)
                    h.change(sel, level, length=after)
                    tag = f"{after:g}".replace(".", "p")
                    h.change(side.data, data_level,
                             f"{side.data.lower()}_{'rise' if data_level else 'fall'}_{tag}ns_after_"
                             f"{sel.lower()}_{'rise' if level else 'fall'}_other_{'high' if other_level else 'low'}")
    return h


# ---------------------------------------------------------------- deck
def held_back(step: Step, cell: BoostedCell) -> bool:
    """A rising edge of the selected data, which the twin takes only at the next step."""
    return step.level == 1 and step.pin == cell.side(step.levels[cell.select]).data


def _pwl(h: History, pin: str, twin: bool = False) -> str:
    points = [(0.0, h.start[pin])]
    late = None                     # a held-back edge of the twin, taken at the next step
    for step in h.steps:
        if late is not None:
            late = None
            if step.pin == pin:     # the cell falls back to the twin's level: neither moves
                continue
            points += [(step.time_ns, 0), (step.time_ns + ramp_ns(SLEW_NS), 1)]
        if step.pin != pin:
            continue
        if twin and held_back(step, h.cell):
            late = step
            continue
        points.append((step.time_ns, 1 - step.level))
        points.append((step.time_ns + ramp_ns(step.slew_ns), step.level))
    text = " ".join(f"{t:.4f}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"PWL({text})"


def deck(h: History, title: str) -> str:
    cell = h.cell
    lines = [title]
    for port, value in cell.supplies.items():
        lines.append(f"v{port.lower()} {port} 0 {'{vdd}' if value == 'vdd' else value}")
    data = [s.data for s in cell.sides]
    for pin in [cell.select] + data:
        lines.append(f"v{pin.lower()} {pin} 0 {_pwl(h, pin)}")
    for pin in data:
        lines.append(f"v{pin.lower()}{TWIN_SUFFIX.lower()} {pin}{TWIN_SUFFIX} 0 {_pwl(h, pin, twin=True)}")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines.append(f"cl {cell.output} 0 {cell.load_ff:g}f")
    twin_ports = [p + TWIN_SUFFIX if p in data or p == cell.output else p for p in cell.ports]
    lines.append(f"{TWIN} {' '.join(twin_ports)} {cell.name}")
    lines.append(f"cl{TWIN_SUFFIX.lower()} {cell.output}{TWIN_SUFFIX} 0 {cell.load_ff:g}f")
    # The oxide and peak figures hang on the fast second bootstrap: at the default tolerances they come
    # out up to 40 mV high. These agree within 1 mV with a 20 ps maximum step (reports/mux2b-study.md).
    lines += [
        ".option reltol=1e-5 trtol=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran 1p {h.end_ns():.4f}n 0 100p",
        f"wrdata {WAVE_FILE} " + " ".join(f"v({p})" for p in cell.probes()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mux2b_deck() -> str:
    return deck(default_history(MUX2B),
                "mux2b_boost: elMUX2B_1 through every history (generated by python -m elbrix.bench deck; "
                "figures by benches/mux2b_boost.py)")
