"""A cell's LEF as regions per layer, read by KLayout's LEF reader."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb


class AccessError(Exception):
    """An input of the access scorer or its cross-check is missing or unreadable."""


@dataclass
class Macro:
    name: str
    width: float                 # um, from SIZE
    height: float
    dbu: float                   # um per database unit
    pins: dict[str, dict[str, kdb.Region]] = field(default_factory=dict)  # pin -> layer -> shapes
    obstructions: dict[str, kdb.Region] = field(default_factory=dict)     # layer -> OBS shapes

    def units(self, um: float) -> int:
        return int(round(um / self.dbu))

    def others(self, pin: str, layer: str) -> kdb.Region:
        """Every shape on a layer that is not the pin's: other pins (rails included) and OBS."""
        region = kdb.Region()
        for name, layers in self.pins.items():
            if name != pin and layer in layers:
                region += layers[layer]
        if layer in self.obstructions:
            region += self.obstructions[layer]
        return region.merged()


def read_macro(path: Path | str, cell: str) -> Macro:
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no such LEF")
    layout = kdb.Layout()
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.produce_lef_pins = True
    config.produce_obstructions = True
    config.produce_cell_outlines = True
    config.pin_property_name = "pin"
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise AccessError(f"{path}: {error}") from None
    found = layout.cell(cell)
    if found is None:
        names = ", ".join(c.name for c in layout.each_cell()) or "none"
        raise AccessError(f"{path}: no MACRO {cell} (macros: {names})")

    outline = pins_seen = None
    macro = Macro(cell, 0.0, 0.0, layout.dbu)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name, _, purpose = info.name.partition(".")
        for shape in found.shapes(index).each():
            if info.name == "OUTLINE":
                outline = shape.box
            elif purpose == "PIN" and not shape.is_text():
                pin = shape.property("pin")
                if pin is None:
                    raise AccessError(f"{path}: a {name} pin shape of {cell} has no pin name")
                macro.pins.setdefault(str(pin), {}).setdefault(name, kdb.Region()).insert(shape.polygon)
                pins_seen = True
            elif purpose == "OBS":
                macro.obstructions.setdefault(name, kdb.Region()).insert(shape.polygon)
    if outline is None:
        raise AccessError(f"{path}: MACRO {cell} has no SIZE")
    if outline.left != 0 or outline.bottom != 0:
        raise AccessError(f"{path}: MACRO {cell} has its origin off its lower left corner")
    if not pins_seen:
        raise AccessError(f"{path}: MACRO {cell} has no pin shapes")
    macro.width, macro.height = outline.width() * layout.dbu, outline.height() * layout.dbu
    for layers in macro.pins.values():
        for region in layers.values():
            region.merge()
    return macro
