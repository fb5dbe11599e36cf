# MIM capacitor array

from dataclasses import dataclass

import klayout.db as db

from rapt.kit import CMIM
from rapt.layout.canvas import Canvas
from rapt.layout.lef import macro
from rapt.layout.mim import draw_grid
from rapt.primitives.base import PrimitiveError, check_count, check_on_grid, nm, tag

# The PCell's Wmin and Lmin, equal to MIM.a; a narrower cmim gets no Vmim from the PCell
MIN_SIDE_UM = 1.14

# Least and greatest area of one MIM (MIM.f, MIM.g); a unit of 1.14 by 1.14 um falls under MIM.f
MIN_AREA_UM2 = 1.3
MAX_AREA_UM2 = 5625.0


@dataclass(frozen=True)
class CapArray:
    """rows by cols equal cmim units between PLUS (top plate) and MINUS, with a ring of
    dummy units whose plates both sit on MINUS."""

    w: float
    l: float
    rows: int
    cols: int
    dummy_ring: bool = True

    def __post_init__(self):
        for field in ("w", "l"):
            value = getattr(self, field)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value < MIN_SIDE_UM:
                raise PrimitiveError("CapArray", field, value, f"below the kit's smallest cmim side of {MIN_SIDE_UM} um")
            check_on_grid("CapArray", field, value)
        area = nm(self.w) * nm(self.l) / 1e6
        if not MIN_AREA_UM2 <= area <= MAX_AREA_UM2:
            raise PrimitiveError("CapArray", "w", self.w,
                                 f"with l = {self.l} gives a MIM of {area:.4g} um2, outside the kit's "
                                 f"{MIN_AREA_UM2} to {MAX_AREA_UM2:g} um2 (MIM.f, MIM.g)")
        check_count("CapArray", "rows", self.rows)
        check_count("CapArray", "cols", self.cols)
        if not isinstance(self.dummy_ring, bool):
            raise PrimitiveError("CapArray", "dummy_ring", self.dummy_ring,
                                 "must be True or False, since the dummies form one closed ring or none")

    @property
    def units(self) -> int:
        return self.rows * self.cols

    @property
    def dummies(self) -> int:
        return (self.rows + 2) * (self.cols + 2) - self.units if self.dummy_ring else 0

    @property
    def name(self) -> str:
        ring = "" if self.dummy_ring else "_nd"
        return f"caparray_w{tag(self.w)}_l{tag(self.l)}_{self.rows}x{self.cols}{ring}"

    ports = ["PLUS", "MINUS"]

    def subckt(self) -> str:
        lines = [f".subckt {self.name} PLUS MINUS"]
        size = f"w={self.w:.3f}u l={self.l:.3f}u"
        lines += [f"XC{k} PLUS MINUS {CMIM} {size}" for k in range(1, self.units + 1)]
        lines += [f"XD{k} MINUS MINUS {CMIM} {size}" for k in range(1, self.dummies + 1)]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self, layout: db.Layout) -> db.Cell:
        canvas = Canvas(layout, self.name)
        grid = draw_grid(canvas, nm(self.w), nm(self.l), self.rows, self.cols, self.dummy_ring)
        canvas.port("PLUS", "TopMetal1", grid.plus)
        canvas.port("MINUS", "Metal5", grid.minus)
        return canvas.finish()

    def lef(self) -> str:
        layout = db.Layout()
        layout.dbu = 0.001
        return macro(layout, self.draw(layout))
