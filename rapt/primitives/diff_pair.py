# Common-centroid differential pair

from dataclasses import dataclass

import klayout.db as db

from rapt.layout.array import RowSize, Unit
from rapt.primitives.base import (PrimitiveError, check_count, check_device, check_length,
                                  check_on_grid, check_width, nm, tag)
from rapt.primitives.transistors import draw_in_ring, lef_of, netlist

PORTS = ["G1", "G2", "D1", "D2", "S", "B"]


@dataclass(frozen=True)
class DiffPair:
    """Two rows in ABBA / BAAB order; w is the width of each side over its fingers."""

    device: str
    w: float
    l: float
    fingers: int
    dummies: int = 1

    def __post_init__(self):
        check_device("DiffPair", self.device)
        check_count("DiffPair", "fingers", self.fingers, minimum=2)
        if self.fingers % 2:
            raise PrimitiveError("DiffPair", "fingers", self.fingers,
                                 "must be even, half of each side in each row")
        check_length("DiffPair", "l", self.l)
        if not isinstance(self.w, (int, float)):
            raise PrimitiveError("DiffPair", "w", self.w, "must be a number")
        check_width("DiffPair", "w / fingers", self.w / self.fingers)
        check_on_grid("DiffPair", "w / fingers", self.w / self.fingers)
        check_count("DiffPair", "dummies", self.dummies, minimum=0)

    @property
    def name(self) -> str:
        extra = "" if self.dummies == 1 else f"_d{self.dummies}"
        return f"pair_{self.device}_l{tag(self.l)}_w{tag(self.w)}_f{self.fingers}{extra}"

    ports = PORTS

    @property
    def finger_width(self) -> float:
        return self.w / self.fingers

    def rows(self) -> list[list[Unit]]:
        side = {"A": Unit("G1", "S", "D1"), "B": Unit("G2", "S", "D2")}
        pattern = ("ABBA" * self.fingers)[: self.fingers]
        other = pattern.translate(str.maketrans("AB", "BA"))
        dummy = [Unit("S", "S", "S")] * self.dummies
        return [dummy + [side[c] for c in row] + dummy for row in (pattern, other)]

    def subckt(self) -> str:
        return netlist(self.name, self.ports, self.rows(), self.device, self.finger_width, self.l)

    def draw(self, layout: db.Layout) -> db.Cell:
        size = RowSize(nm(self.finger_width), nm(self.l))
        cell, _ = draw_in_ring(layout, self.name, self.device, [size, size], self.rows(), self.ports)
        return cell

    def lef(self) -> str:
        return lef_of(self)
