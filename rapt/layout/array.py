# Rows of unit transistors with track routing

from dataclasses import dataclass, field

from rapt.layout.canvas import (CONT, M1_WIDTH, M2_WIDTH, TRACK_PITCH, VIA_PAD,
                                Box, Canvas, centred)
from rapt.layout.devices import transistor

UNIT_GAP = 600
HEAD_LOW = 160  # gate head starts this far above the active area
HEAD_HEIGHT = 320
HEAD_WIDTH = 300
GATE_PAD = 260
BAND_GAP = 300
POLY_OVERHANG = 180


@dataclass(frozen=True)
class Unit:
    """One transistor and the nets on its terminals; a row's size says how many fingers it has.

    A unit of several fingers may give its drain strips different nets, left to right, so that
    devices with a common source and gate interleave their fingers in one diffusion.
    """

    gate: str
    source: str
    drain: str
    drains: tuple[str, ...] = ()

    def strip_nets(self, strips: int) -> list[str]:
        """The net of each source and drain strip, left to right."""
        drains = self.drains or (self.drain,) * (strips // 2)
        if len(drains) != strips // 2:
            raise ValueError(f"{len(drains)} drain nets for the {strips // 2} drain strips of a unit")
        return [self.source if k % 2 == 0 else drains[k // 2] for k in range(strips)]

    @property
    def diffusion_nets(self) -> list[str]:
        return [self.source, *(self.drains or (self.drain,))]

    @property
    def nets(self) -> set[str]:
        return {self.gate, *self.diffusion_nets}


@dataclass(frozen=True)
class RowSize:
    """Width over all fingers, length and finger count of every unit in one row, in nm."""

    width_nm: int
    length_nm: int
    fingers: int = 1


@dataclass
class Track:
    net: str
    y: int
    x0: int
    x1: int


@dataclass
class ArrayDrawing:
    """What the array drew, for the ring, the ports and the tests."""

    devices: list[tuple[Unit, Box]] = field(default_factory=list)  # active area of each unit
    tracks: list[Track] = field(default_factory=list)
    extent: Box | None = None


def _band(nets: list[str], order: list[str]) -> list[str]:
    return sorted(set(nets), key=order.index)


def draw_rows(canvas: Canvas, kind: str, sizes: list[RowSize], rows: list[list[Unit]],
              order: list[str]) -> ArrayDrawing:
    """Draw one or two rows of units; the second row is mirrored and shares the gate band.

    order lists every net, and sets the order of tracks inside each band. Where the two rows
    differ in size, their gate nets must differ, and order must put the first row's gate
    tracks below the second row's, so that no gate stub of one row meets one of the other.
    """
    if len(rows) not in (1, 2) or len(sizes) != len(rows):
        raise ValueError("an array has one or two rows, each with its size")
    cells = [transistor(canvas.layout, kind, s.width_nm, s.length_nm, s.fingers) for s in sizes]
    device = cells[0]
    active = device.active
    pitch = active.width + UNIT_GAP
    pitch += -pitch % 10  # keep the half-pitch shift of the second row on the grid
    height = active.height
    result = ArrayDrawing()

    # Place the bands from the bottom up
    bands: list[tuple[str, list[str]]] = []
    bands.append(("sd0", _band([n for u in rows[0] for n in u.diffusion_nets], order)))
    bands.append(("gate", _band([u.gate for row in rows for u in row], order)))
    if len(rows) == 2:
        bands.append(("sd1", _band([n for u in rows[1] for n in u.diffusion_nets], order)))

    sd0 = bands[0][1]
    gate_nets = bands[1][1]
    y_row0 = len(sd0) * TRACK_PITCH + BAND_GAP + POLY_OVERHANG
    head_top0 = y_row0 + height + HEAD_LOW + HEAD_HEIGHT
    gate_base = head_top0 + BAND_GAP
    gate_y = {net: gate_base + TRACK_PITCH // 2 + i * TRACK_PITCH for i, net in enumerate(gate_nets)}
    sd_y = [{net: y_row0 - POLY_OVERHANG - BAND_GAP - TRACK_PITCH // 2 - i * TRACK_PITCH
             for i, net in enumerate(sd0)}]
    top = gate_base + len(gate_nets) * TRACK_PITCH
    row_base = [y_row0]
    if len(rows) == 2:
        if sizes[1] != sizes[0]:
            _check_gate_bands(rows, gate_nets)
        height1 = cells[1].active.height
        y_row1 = top + BAND_GAP + HEAD_HEIGHT + HEAD_LOW  # bottom of row 1 active area
        row_base.append(y_row1)
        sd1 = bands[2][1]
        sd_y.append({net: y_row1 + height1 + POLY_OVERHANG + BAND_GAP + TRACK_PITCH // 2 + i * TRACK_PITCH
                     for i, net in enumerate(sd1)})
        top = y_row1 + height1 + POLY_OVERHANG + BAND_GAP + len(sd1) * TRACK_PITCH

    # Shift the second row by half a pitch so gate stubs of both rows never share a column
    x_left = 0
    x_right = 0
    for r, row in enumerate(rows):
        device = cells[r]
        active = device.active
        height = active.height
        row_pitch = active.width + UNIT_GAP
        row_pitch += -row_pitch % 10
        shift = pitch // 2 if r == 1 else 0
        mirrored = r == 1
        for i, unit in enumerate(row):
            x = shift + i * row_pitch - active.x0
            if mirrored:
                y = row_base[r] + height + active.y0
                canvas.place(device.cell, x, y, mirror_y=True)
                act = Box(x + active.x0, row_base[r], x + active.x1, row_base[r] + height)
            else:
                y = row_base[r] - active.y0
                canvas.place(device.cell, x, y)
                act = Box(x + active.x0, row_base[r], x + active.x1, row_base[r] + height)
            result.devices.append((unit, act))
            x_right = max(x_right, act.x1)
            _wire_unit(canvas, device, unit, x, act, mirrored, gate_y, sd_y[r])

    # Join nets that have tracks in more than one band by Metal1 columns on the left
    placed: dict[str, list[int]] = {}
    for band_y in [gate_y] + sd_y:
        for net, y in band_y.items():
            placed.setdefault(net, []).append(y)
    joined = [net for net in order if len(placed.get(net, [])) > 1]
    columns = {net: x_left - TRACK_PITCH * (k + 1) for k, net in enumerate(joined)}
    for net, x in columns.items():
        ys = sorted(placed[net])
        canvas.box("Metal1", Box(x - M1_WIDTH // 2, ys[0], x + M1_WIDTH // 2, ys[-1]))
        for y in ys:
            canvas.via1(x, y)

    left = min(columns.values(), default=x_left) - VIA_PAD
    for band_y in [gate_y] + sd_y:
        for net, y in band_y.items():
            result.tracks.append(Track(net, y, left, x_right + VIA_PAD // 2))
    for track in result.tracks:
        canvas.box("Metal2", Box(track.x0, track.y - M2_WIDTH // 2, track.x1, track.y + M2_WIDTH // 2))

    bottom = min(min(b.values(), default=row_base[0]) for b in sd_y) - TRACK_PITCH // 2
    result.extent = Box(left, min(bottom, 0), x_right + VIA_PAD // 2, top)
    return result


def _check_gate_bands(rows: list[list[Unit]], gate_nets: list[str]) -> None:
    """Refuse two rows of different pitch whose gate stubs could meet in the shared band."""
    first = {u.gate for u in rows[0]}
    second = {u.gate for u in rows[1]}
    if first & second or max(gate_nets.index(n) for n in first) > min(gate_nets.index(n) for n in second):
        raise ValueError(f"rows of different sizes need the first row's gate tracks {sorted(first)} "
                         f"below the second row's {sorted(second)}, in the band {gate_nets}")


def _wire_unit(canvas: Canvas, device, unit: Unit, x: int, act: Box, mirrored: bool,
               gate_y: dict[str, int], sd_y: dict[str, int]) -> None:
    """Gate heads and stubs up to the gate band, source and drain stubs out to the row's band.

    The strips of a unit of several fingers alternate source and drain from the left, so the
    fingers share their diffusion.
    """
    sign = -1 if mirrored else 1
    edge = act.y0 if mirrored else act.y1  # the active edge that faces the gate band
    far = act.y1 if mirrored else act.y0

    ty = gate_y[unit.gate]
    for gate in device.gates:
        gx = x + gate.cx
        head_width = max(HEAD_WIDTH, gate.width)
        low = edge + sign * HEAD_LOW
        high = edge + sign * (HEAD_LOW + HEAD_HEIGHT)
        canvas.box("GatPoly", Box(gx - head_width // 2, min(low, high), gx - head_width // 2 + head_width,
                                  max(low, high)))
        cy = (low + high) // 2
        canvas.box("Cont", centred(gx, cy, CONT))
        canvas.box("Metal1", Box(gx - GATE_PAD // 2, min(cy - GATE_PAD // 2, ty), gx + GATE_PAD // 2,
                                 max(cy + GATE_PAD // 2, ty)))
        canvas.via1(gx, ty)

    for strip, net in zip(device.strips, unit.strip_nets(len(device.strips))):
        sx = x + strip.cx
        ty = sd_y[net]
        canvas.box("Metal1", Box(sx - strip.width // 2, min(far, ty), sx - strip.width // 2 + strip.width,
                                 max(far, ty)))
        canvas.via1(sx, ty)
