# Kit transistor PCells

from dataclasses import dataclass

import klayout.db as db

from rapt.kit import load_pcells
from rapt.layout.canvas import LAYERS, Box


@dataclass(frozen=True)
class DeviceCell:
    """A placed-ready PCell variant and where its terminals lie, in its own nm."""

    cell: db.Cell
    active: Box
    strips: tuple[Box, ...]  # Metal1 over source and drain, left to right
    gates: tuple[Box, ...]  # GatPoly fingers, left to right
    outline: Box  # every shape of the PCell


def _boxes(layout: db.Layout, cell: db.Cell, layer: str) -> list[Box]:
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((Box.from_db(p.bbox()) for p in region.each()), key=lambda b: (b.x0, b.y0))


def transistor(layout: db.Layout, kind: str, width_nm: int, length_nm: int, fingers: int) -> DeviceCell:
    """One nmos or pmos PCell; width_nm is the total over its fingers."""
    load_pcells()
    params = {"w": f"{width_nm / 1000:.3f}u", "l": f"{length_nm / 1000:.3f}u", "ng": fingers}
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev PCell {kind} could not be created")
    active = max(_boxes(layout, cell, "Activ"), key=lambda b: b.width * b.height)
    strips = tuple(b for b in _boxes(layout, cell, "Metal1"))
    gates = tuple(_boxes(layout, cell, "GatPoly"))
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(
            f"{kind} PCell w={width_nm} nm l={length_nm} nm ng={fingers}: "
            f"found {len(strips)} strips and {len(gates)} gates")
    return DeviceCell(cell, active, strips, gates, Box.from_db(cell.bbox()))
