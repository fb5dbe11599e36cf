# Drawing on a klayout.db cell

from dataclasses import dataclass

import klayout.db as db

# GDS layer and datatype of each drawn layer
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Rules used by the drawing code, in nm, with margin over the kit's minimum
CONT = 160
CONT_SPACE = 180
CONT_ENCLOSURE = 70
VIA = 190
VIA_SPACE = 220
VIA_PAD = 290  # via with 50 nm of metal on every side
M1_WIDTH = 160
M1_SPACE = 180
M2_WIDTH = 300
TRACK_PITCH = 600
GRID = 5  # the kit's drawing grid


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return (self.x0 + self.x1) // 2

    @property
    def cy(self) -> int:
        return (self.y0 + self.y1) // 2

    def grow(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def to_db(self) -> db.Box:
        return db.Box(self.x0, self.y0, self.x1, self.y1)

    @staticmethod
    def from_db(box: db.Box) -> "Box":
        return Box(box.left, box.bottom, box.right, box.top)


def centred(cx: int, cy: int, width: int, height: int | None = None) -> Box:
    height = width if height is None else height
    return Box(cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height)


class Canvas:
    """A cell with helpers for boxes, vias and port labels; all units nm."""

    def __init__(self, layout: db.Layout, name: str):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports: dict[str, list[tuple[str, Box]]] = {}

    def layer(self, name: str) -> int:
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer: str, box: Box) -> Box:
        self.cell.shapes(self.layer(layer)).insert(box.to_db())
        return box

    def place(self, child: db.Cell, x: int, y: int, mirror_y: bool = False) -> db.CellInstArray:
        rotation = db.Trans.M0 if mirror_y else db.Trans.R0
        trans = db.Trans(rotation, x, y)
        return self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    def via1(self, cx: int, cy: int) -> None:
        self.box("Via1", centred(cx, cy, VIA))
        self.box("Metal1", centred(cx, cy, VIA_PAD))
        self.box("Metal2", centred(cx, cy, VIA_PAD))

    def contacts(self, area: Box, pitch: int = CONT + CONT_SPACE) -> int:
        """Fill an area with a row or column of contacts; the area is the contact band."""
        count = 0
        horizontal = area.width >= area.height
        length = area.width if horizontal else area.height
        slots = max(1, (length - CONT) // pitch + 1)
        used = CONT + (slots - 1) * pitch
        start = (area.x0 if horizontal else area.y0) + (length - used) // 2
        start -= start % GRID
        for i in range(slots):
            if horizontal:
                self.box("Cont", Box(start + i * pitch, area.cy - CONT // 2,
                                     start + i * pitch + CONT, area.cy - CONT // 2 + CONT))
            else:
                self.box("Cont", Box(area.cx - CONT // 2, start + i * pitch,
                                     area.cx - CONT // 2 + CONT, start + i * pitch + CONT))
            count += 1
        return count

    def port(self, net: str, metal: str, box: Box) -> None:
        """Mark a port: a pin shape and a text label on the metal."""
        self.box(metal + ".pin", box)
        text = db.Text(net, db.Trans(box.cx, box.cy))
        self.cell.shapes(self.layer(metal + ".pin")).insert(text)
        self.cell.shapes(self.layer(metal + ".text")).insert(text)
        self.ports.setdefault(net, []).append((metal, box))

    def bbox(self) -> Box:
        return Box.from_db(self.cell.bbox())

    def finish(self) -> db.Cell:
        """Move the drawing so its bounding box starts at the origin."""
        box = self.cell.bbox()
        if box.left % GRID or box.bottom % GRID:
            raise ValueError(f"{self.cell.name}: drawing is off the {GRID} nm grid at {box}")
        self.cell.transform(db.Trans(-box.left, -box.bottom))
        return self.cell
