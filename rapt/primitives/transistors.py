# Drawing shared by the transistor primitives

from dataclasses import dataclass

import klayout.db as db

from rapt.layout.array import ArrayDrawing, RowSize, Track, Unit, draw_rows
from rapt.layout.canvas import M1_WIDTH, M2_WIDTH, TRACK_PITCH, VIA_PAD, Box, Canvas
from rapt.layout.lef import macro
from rapt.primitives.base import DEVICE_PCELLS, Device, mos_line, nm
from rapt.primitives.guard_ring import draw_ring

RING_CLEARANCE = 700
RING_WIDTH = 360
RING_PITCH = 360
PSD_OVER_ACTIVE = 180
PSD_BEYOND_FINGER = 300  # the pmos PCell's own pSD reaches this far past the finger ends

# Space between the outer edges of two rings. N-well rings on different nets need 1.8 um of
# substrate between their wells (NW.b1), and each well reaches 0.31 um past its ring.
GROUP_GAP = 2600
CHANNEL_CLEARANCE = 600  # from a ring's outer edge to the nearest column of the channel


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


def row_size(device: Device) -> RowSize:
    """The row size of a device drawn as one PCell whose fingers share their diffusion."""
    return RowSize(nm(device.w), nm(device.l), device.fingers)


@dataclass(frozen=True)
class Group:
    """Transistors of one kind in one or two rows, inside one guard ring tied to ring."""

    device: str
    sizes: tuple[RowSize, ...]
    rows: tuple[tuple[Unit, ...], ...]
    ring: str
    order: tuple[str, ...]


def draw_group(canvas: Canvas, group: Group) -> tuple[ArrayDrawing, Box]:
    """Draw a group's rows and its ring; returns the drawing and the ring's outer box."""
    rows = [list(row) for row in group.rows]
    drawing = draw_rows(canvas, DEVICE_PCELLS[group.device], list(group.sizes), rows, list(group.order))

    # Cover each PMOS row with one pSD shape so the units' implants leave no gaps
    if group.device == "p":
        for r in range(len(rows)):
            actives = [box for unit, box in drawing.devices if any(unit is u for u in rows[r])]
            row_box = actives[0]
            for box in actives[1:]:
                row_box = row_box.union(box)
            canvas.box("pSD", row_box.grow(PSD_OVER_ACTIVE, PSD_BEYOND_FINGER))

    kind = "substrate" if group.device == "n" else "nwell"
    outer = draw_ring(canvas, kind, drawing.extent.grow(RING_CLEARANCE), RING_WIDTH, RING_PITCH)
    return drawing, outer


def draw_in_ring(layout: db.Layout, name: str, device: str, sizes: list[RowSize],
                 rows: list[list[Unit]], ports: list[str], order: list[str] | None = None
                 ) -> tuple[db.Cell, ArrayDrawing]:
    """Draw the rows inside a guard ring of the right kind and label every port."""
    canvas = Canvas(layout, name)
    group = Group(device, tuple(sizes), tuple(tuple(row) for row in rows), "B", tuple(order or ports))
    drawing, outer = draw_group(canvas, group)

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


def draw_groups(layout: db.Layout, name: str, groups: list[Group], ports: list[str]) -> db.Cell:
    """Stack groups upwards, each in its own ring, and join nets between them in a channel
    of Metal1 columns on the left; every port but a ring's is labelled at the left edge."""
    canvas = Canvas(layout, name)
    rings = [g.ring for g in groups]
    if len(set(rings)) != len(rings):
        raise ValueError(f"{name}: each group needs a ring net of its own, not {rings}")

    # Draw each group in a cell of its own, then move it into place and flatten it
    tracks: list[Track] = []
    outers: list[Box] = []
    y = 0
    for k, group in enumerate(groups):
        scratch = Canvas(layout, f"{name}__group{k}")
        drawing, outer = draw_group(scratch, group)
        dx, dy = -outer.x0, y - outer.y0
        instance = canvas.cell.insert(db.CellInstArray(scratch.cell.cell_index(), db.Trans(dx, dy)))
        instance.flatten(1)
        layout.delete_cell(scratch.cell.cell_index())
        tracks += [Track(t.net, t.y + dy, t.x0 + dx, t.x1 + dx) for t in drawing.tracks]
        outers.append(Box(outer.x0 + dx, outer.y0 + dy, outer.x1 + dx, outer.y1 + dy))
        y = outers[-1].y1 + GROUP_GAP

    # Give every net found in more than one group a column, and run each track out to it
    owners: dict[str, set[int]] = {}
    for k, group in enumerate(groups):
        for row in group.rows:
            for unit in row:
                for net in unit.nets:
                    owners.setdefault(net, set()).add(k)
    joined = [net for net in ports if len(owners.get(net, ())) > 1]
    columns = {net: -CHANNEL_CLEARANCE - TRACK_PITCH * k for k, net in enumerate(joined)}
    edge = min(columns.values(), default=0) - (TRACK_PITCH if columns else 0)
    for net, x in columns.items():
        ys = sorted(t.y for t in tracks if t.net == net)
        canvas.box("Metal1", Box(x - M1_WIDTH // 2, ys[0], x + M1_WIDTH // 2, ys[-1]))
        for track in (t for t in tracks if t.net == net):
            canvas.box("Metal2", Box(x, track.y - M2_WIDTH // 2, track.x0, track.y + M2_WIDTH // 2))
            canvas.via1(x, track.y)

    # Label each port on its first track, run out to the left edge
    for net in ports:
        if net in rings:
            k = rings.index(net)
            outer = outers[k]
            canvas.port(net, "Metal1", Box(outer.x0, outer.y0, outer.x0 + RING_WIDTH, outer.y0 + RING_WIDTH))
            continue
        track = next((t for t in tracks if t.net == net), None)
        if track is None:
            raise ValueError(f"{name}: port {net} is on no track and no ring")
        label = Box(edge, track.y - M2_WIDTH // 2, edge + TRACK_PITCH, track.y + M2_WIDTH // 2)
        canvas.box("Metal2", Box(edge, label.y0, track.x0, label.y1))
        canvas.port(net, "Metal2", label)
    return canvas.finish()


def lef_of(primitive) -> str:
    layout = db.Layout()
    layout.dbu = 0.001
    return macro(layout, primitive.draw(layout))
