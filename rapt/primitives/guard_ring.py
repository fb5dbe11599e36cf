# Guard ring

from dataclasses import dataclass

import klayout.db as db

from rapt.layout.canvas import CONT, CONT_SPACE, Box, Canvas
from rapt.layout.lef import macro
from rapt.primitives.base import PrimitiveError, check_on_grid, nm, tag

KINDS = ("substrate", "nwell")
PSD_ENCLOSURE = 100
NWELL_ENCLOSURE = 310
MIN_RING_WIDTH_NM = CONT + 2 * 70
MIN_PITCH_NM = CONT + CONT_SPACE

# Smallest hole of the kit's rules: Activ space (Act.b) and enclosed area (Act.e), and for a
# substrate ring the pSD hole inside the inner box, its space (pSD.b) and enclosed area (pSD.l)
ACTIV_SPACE_NM = 210
ACTIV_HOLE_AREA_NM2 = 150_000
PSD_SPACE_NM = 310
PSD_HOLE_AREA_NM2 = 250_000


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring around an inner box; the inner box is in um."""

    kind: str
    inner_width: float
    inner_height: float
    width: float = 0.36
    pitch: float = 0.36

    def __post_init__(self):
        if self.kind not in KINDS:
            raise PrimitiveError("GuardRing", "kind", self.kind, "must be 'substrate' or 'nwell'")
        for field in ("inner_width", "inner_height"):
            value = getattr(self, field)
            if not isinstance(value, (int, float)) or value <= 0:
                raise PrimitiveError("GuardRing", field, value, "must be positive")
            check_on_grid("GuardRing", field, value)
        self._check_hole()
        if nm(self.width) < MIN_RING_WIDTH_NM:
            raise PrimitiveError("GuardRing", "width", self.width,
                                 f"below {MIN_RING_WIDTH_NM} nm, a contact and its Activ enclosure")
        check_on_grid("GuardRing", "width", self.width)
        if nm(self.pitch) < MIN_PITCH_NM:
            raise PrimitiveError("GuardRing", "pitch", self.pitch, f"below the contact pitch of {MIN_PITCH_NM} nm")
        check_on_grid("GuardRing", "pitch", self.pitch)

    def _check_hole(self):
        width, height = nm(self.inner_width), nm(self.inner_height)
        limits = [(width, height, ACTIV_SPACE_NM, "Act.b", ACTIV_HOLE_AREA_NM2, "Act.e")]
        if self.kind == "substrate":
            limits.append((width - 2 * PSD_ENCLOSURE, height - 2 * PSD_ENCLOSURE,
                           PSD_SPACE_NM, "pSD.b", PSD_HOLE_AREA_NM2, "pSD.l"))
        for hole_width, hole_height, space, space_rule, area, area_rule in limits:
            for field, side in (("inner_width", hole_width), ("inner_height", hole_height)):
                if side < space:
                    raise PrimitiveError("GuardRing", field, getattr(self, field),
                                         f"leaves a hole of {side} nm, below the {space} nm of {space_rule}")
            if hole_width * hole_height < area:
                raise PrimitiveError("GuardRing", "inner_width", self.inner_width,
                                     f"with inner_height {self.inner_height} leaves a hole of "
                                     f"{hole_width * hole_height / 1e6:.4g} um2, below the {area / 1e6:g} um2 "
                                     f"of {area_rule}")

    @property
    def name(self) -> str:
        prefix = "ring_sub" if self.kind == "substrate" else "ring_nw"
        return f"{prefix}_w{tag(self.inner_width)}_h{tag(self.inner_height)}"

    ports = ("B",)

    def subckt(self) -> str:
        return f".subckt {self.name} B\n.ends {self.name}\n"

    def draw(self, layout: db.Layout) -> db.Cell:
        canvas = Canvas(layout, self.name)
        inner = Box(0, 0, nm(self.inner_width), nm(self.inner_height))
        ring = draw_ring(canvas, self.kind, inner, nm(self.width), nm(self.pitch))
        canvas.port("B", "Metal1", Box(ring.x0, ring.y0, ring.x0 + nm(self.width), ring.y0 + nm(self.width)))
        return canvas.finish()

    def lef(self) -> str:
        layout = db.Layout()
        layout.dbu = 0.001
        return macro(layout, self.draw(layout))


def draw_ring(canvas: Canvas, kind: str, inner: Box, width: int, pitch: int) -> Box:
    """Draw a closed ring just outside inner and return its outer box."""
    outer = inner.grow(width)
    sides = [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    for side in sides:
        canvas.box("Activ", side)
        canvas.box("Metal1", side)

    # Contacts along the horizontal sides end to end, then along the vertical sides between them
    for side in sides[:2]:
        canvas.contacts(side.grow(-70), pitch)
    for side in sides[2:]:
        band = Box(side.x0, side.y0 + CONT_SPACE, side.x1, side.y1 - CONT_SPACE).grow(-70, 0)
        if band.height >= CONT:
            canvas.contacts(band, pitch)

    if kind == "substrate":
        region = db.Region(outer.grow(PSD_ENCLOSURE).to_db()) - db.Region(inner.grow(-PSD_ENCLOSURE).to_db())
        canvas.cell.shapes(canvas.layer("pSD")).insert(region)
    else:
        canvas.box("NWell", outer.grow(NWELL_ENCLOSURE))
    return outer
