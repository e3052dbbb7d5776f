"""The NLDM index grid: input slew (20-80 %, ns) by output load (pF).

Ranges read off the kit's sky130_fd_sc_hd inv_1 tables (10 ps to 1.5 ns, 0.5 fF to about
0.18 pF for a drive-1 cell); the points are our own geometric steps, rounded to 4 digits.
A cell's TOML may set its own lists in [char] slews_ns / loads_pf.
"""

from __future__ import annotations

from dataclasses import dataclass

Point = tuple[int, int]  # (slew index, load index)


def geometric(first: float, last: float, count: int) -> tuple[float, ...]:
    ratio = (last / first) ** (1.0 / (count - 1))
    return tuple(float(f"{first * ratio ** k:.4g}") for k in range(count))


@dataclass(frozen=True)
class Grid:
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]

    @property
    def mid(self) -> Point:
        return (len(self.slews_ns) // 2, len(self.loads_pf) // 2)

    @property
    def corners(self) -> tuple[Point, ...]:
        last_slew, last_load = len(self.slews_ns) - 1, len(self.loads_pf) - 1
        return ((0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load))

    @property
    def points(self) -> tuple[Point, ...]:
        return tuple((i, j) for i in range(len(self.slews_ns)) for j in range(len(self.loads_pf)))

    def slew(self, point: Point) -> float:
        return self.slews_ns[point[0]]

    def load(self, point: Point) -> float:
        return self.loads_pf[point[1]]


DEFAULT_GRID = Grid(geometric(0.01, 1.5, 7), geometric(0.0005, 0.18, 7))


def grid_for(cell) -> Grid:
    return Grid(cell.slews_ns or DEFAULT_GRID.slews_ns, cell.loads_pf or DEFAULT_GRID.loads_pf)
