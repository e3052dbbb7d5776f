"""The access scorer: on-track access points of a cell's pins, counted from its LEF.

A point (x on a vertical track, y on a met1 track, inside the pin's li1) is an access point of the
pin when, for one of the vias of the rule table's [access], the via's met1 pad keeps m1.2 from every
other shape of the cell, its li1 landing leaves no li.3 error against any li1, the pin's own included,
both lie inside the cell's outline, and a met1 stub from the point keeps m1.2 in at least one
direction. Other shapes are every shape of the cell that is not the pin's: other pins, rails
included, and obstructions.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .lef import AccessError, Macro
from .library import Definition, Library, Via

ORIENTATIONS = ("R0", "MX")


@dataclass(frozen=True, order=True)
class Point:
    x: float
    y: float


def _box(macro: Macro, x0: float, y0: float, x1: float, y1: float) -> kdb.Region:
    return kdb.Region(kdb.Box(macro.units(x0), macro.units(y0), macro.units(x1), macro.units(y1)))


def _clear(shape: kdb.Region, others: kdb.Region, space: int) -> bool:
    """No shape of others touches shape or lies closer than space to it (Euclidean at corners)."""
    if not others.interacting(shape).is_empty():
        return False
    return shape.separation_check(others, space, False, kdb.Region.Euclidian).is_empty()


def _errors(li1: kdb.Region, space: int) -> set[tuple[str, str]]:
    """Every li.3 error of a pin's li1 shapes, notches inside one shape included."""
    found = li1.merged().space_check(space, False, kdb.Region.Euclidian)
    return {tuple(sorted((str(pair.first), str(pair.second)))) for pair in found.each()}


def stub(macro: Macro, rule: Definition, x: float, y: float, direction: str) -> kdb.Region:
    half, reach = rule.met1_width / 2, rule.stub_reach
    if direction == "E":
        return _box(macro, x, y - half, x + reach, y + half)
    if direction == "W":
        return _box(macro, x - reach, y - half, x, y + half)
    if direction == "N":
        return _box(macro, x - half, y, x + half, y + reach)
    if direction == "S":
        return _box(macro, x - half, y - reach, x + half, y)
    raise AccessError(f"stub direction {direction}: only E, W, N, S")


class Pin:
    """One pin of a macro with the shapes that its access points must keep clear of."""

    def __init__(self, macro: Macro, rule: Definition, name: str):
        self.macro, self.rule, self.name = macro, rule, name
        self.li1 = macro.pins.get(name, {}).get("li1", kdb.Region())
        self.li1_others = macro.others(name, "li1")
        self.met1_others = macro.others(name, "met1")
        self.outline = _box(macro, 0, 0, macro.width, macro.height)
        self.own_errors = _errors(self.li1, macro.units(rule.li1_space))

    def landing_keeps_own_pin(self, landing: kdb.Region) -> bool:
        """The pin's li1 with the landing has no li.3 error that the pin alone lacks."""
        if (landing - self.li1).is_empty():
            return True
        return _errors(self.li1 + landing, self.macro.units(self.rule.li1_space)) <= self.own_errors

    def via_fits(self, via: Via, x: float, y: float) -> bool:
        m = self.macro
        landing = _box(m, x - via.landing_x, y - via.landing_y, x + via.landing_x, y + via.landing_y)
        pad = _box(m, x - via.pad_x, y - via.pad_y, x + via.pad_x, y + via.pad_y)
        if not (landing - self.outline).is_empty() or not (pad - self.outline).is_empty():
            return False
        return (_clear(landing, self.li1_others, m.units(self.rule.li1_space))
                and self.landing_keeps_own_pin(landing)
                and _clear(pad, self.met1_others, m.units(self.rule.met1_space)))

    def stub_clear(self, x: float, y: float, direction: str) -> bool:
        return _clear(stub(self.macro, self.rule, x, y, direction), self.met1_others, self.macro.units(self.rule.met1_space))

    def is_access_point(self, x: float, y: float) -> bool:
        if not any(self.via_fits(via, x, y) for via in self.rule.vias):
            return False
        return any(self.stub_clear(x, y, d) for d in self.rule.stub_directions)


def candidates(macro: Macro, library: Library, pin: str, orient: str) -> list[Point]:
    """Track crossings inside the pin's li1, in the cell's own coordinates."""
    if orient not in ORIENTATIONS:
        raise AccessError(f"orientation {orient}: only {', '.join(ORIENTATIONS)}")
    region = macro.pins.get(pin, {}).get("li1")
    if region is None or region.is_empty():
        return []
    ys = library.ys(macro.height)
    if orient == "MX":
        ys = sorted(round(macro.height - y, 4) for y in ys)
    points = []
    for x in library.xs(macro.width):
        for y in ys:
            spot = kdb.Point(macro.units(x), macro.units(y))
            if any(polygon.inside(spot) for polygon in region.each()):
                points.append(Point(x, y))
    return points


def check_site(macro: Macro, library: Library) -> None:
    if abs(macro.height - library.height) > 1e-6:
        raise AccessError(f"{macro.name}: height {macro.height:g} um is not the {library.site} row's {library.height:g} um")
    sites = macro.width / library.site_width
    if abs(sites - round(sites)) > 1e-6:
        raise AccessError(f"{macro.name}: width {macro.width:g} um is no whole number of {library.site} sites")


def access_points(macro: Macro, library: Library, rule: Definition, pin: str, orient: str = "R0") -> list[Point]:
    check_site(macro, library)
    if pin not in macro.pins:
        raise AccessError(f"{macro.name}: no pin {pin} in its LEF")
    shapes = Pin(macro, rule, pin)
    return [p for p in candidates(macro, library, pin, orient) if shapes.is_access_point(p.x, p.y)]


def signal_pins(macro: Macro) -> list[str]:
    """Pins with li1 shapes: the cell's signal pins (the rails are met1, the wells nwell and pwell)."""
    return sorted(name for name, layers in macro.pins.items() if "li1" in layers)


def score(macro: Macro, library: Library, rule: Definition, pins: list[str], orient: str = "R0") -> dict[str, list[Point]]:
    return {pin: access_points(macro, library, rule, pin, orient) for pin in pins}
