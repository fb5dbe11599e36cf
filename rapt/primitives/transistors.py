# Drawing shared by the transistor primitives

import klayout.db as db

from rapt.layout.array import ArrayDrawing, Unit, draw_rows
from rapt.layout.canvas import M2_WIDTH, TRACK_PITCH, Box, Canvas
from rapt.layout.lef import macro
from rapt.primitives.base import DEVICE_PCELLS, mos_line
from rapt.primitives.guard_ring import draw_ring

RING_CLEARANCE = 700
RING_WIDTH = 360
RING_PITCH = 360
PSD_OVER_ACTIVE = 180
PSD_BEYOND_FINGER = 300  # the pmos PCell's own pSD reaches this far past the finger ends


def netlist(name: str, ports: list[str], rows: list[list[Unit]], device: str,
            width_um: float, length_um: float) -> str:
    """A subcircuit with one line for each unit, in the order they are drawn."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    count = 0
    for row in rows:
        for unit in row:
            count += 1
            lines.append(mos_line(f"M{count}", unit.drain, unit.gate, unit.source, "B", device,
                                  width_um, length_um))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def draw_in_ring(layout: db.Layout, name: str, device: str, width_nm: int, length_nm: int,
                 rows: list[list[Unit]], ports: list[str]) -> tuple[db.Cell, ArrayDrawing]:
    """Draw the rows inside a guard ring of the right kind and label every port."""
    canvas = Canvas(layout, name)
    drawing = draw_rows(canvas, DEVICE_PCELLS[device], width_nm, length_nm, rows, ports)

    # Cover each PMOS row with one pSD shape so the units' implants leave no gaps
    if device == "p":
        for r in range(len(rows)):
            actives = [box for unit, box in drawing.devices if any(unit is u for u in rows[r])]
            row_box = actives[0]
            for box in actives[1:]:
                row_box = row_box.union(box)
            canvas.box("pSD", row_box.grow(PSD_OVER_ACTIVE, PSD_BEYOND_FINGER))

    kind = "substrate" if device == "n" else "nwell"
    outer = draw_ring(canvas, kind, drawing.extent.grow(RING_CLEARANCE), RING_WIDTH, RING_PITCH)

    # Run the first track of every port out over the ring and label it there
    for net in ports:
        if net == "B":
            continue
        track = next(t for t in drawing.tracks if t.net == net)
        canvas.box("Metal2", Box(outer.x0, track.y - M2_WIDTH // 2, track.x0, track.y + M2_WIDTH // 2))
        canvas.port(net, "Metal2", Box(outer.x0, track.y - M2_WIDTH // 2, outer.x0 + TRACK_PITCH,
                                       track.y + M2_WIDTH // 2))
    canvas.port("B", "Metal1", Box(outer.x0, outer.y0, outer.x0 + RING_WIDTH, outer.y0 + RING_WIDTH))
    return canvas.finish(), drawing


def lef_of(primitive) -> str:
    layout = db.Layout()
    layout.dbu = 0.001
    return macro(layout, primitive.draw(layout))
