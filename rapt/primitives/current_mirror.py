# Current mirror

from dataclasses import dataclass

import klayout.db as db

from rapt.layout.array import RowSize, Unit
from rapt.primitives.base import (PrimitiveError, check_count, check_device, check_length,
                                  check_width, nm, tag)
from rapt.primitives.transistors import draw_in_ring, lef_of, netlist


def interleave(counts: list[int]) -> list[int]:
    """Spread the units of each group evenly along a row; returns the group of each slot."""
    total = sum(counts)
    slots = []
    for group, count in enumerate(counts):
        slots += [((k + 0.5) * total / count, group) for k in range(count)]
    return [group for _, group in sorted(slots)]


@dataclass(frozen=True)
class CurrentMirror:
    """Unit devices in one row; ratios[0] units form the diode, each further entry an output."""

    device: str
    w: float
    l: float
    ratios: tuple[int, ...]
    dummies: int = 1

    def __post_init__(self):
        check_device("CurrentMirror", self.device)
        check_width("CurrentMirror", "w", self.w)
        check_length("CurrentMirror", "l", self.l)
        if not isinstance(self.ratios, tuple) or len(self.ratios) < 2:
            raise PrimitiveError("CurrentMirror", "ratios", self.ratios,
                                 "needs a diode entry and at least one output")
        for ratio in self.ratios:
            if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
                raise PrimitiveError("CurrentMirror", "ratios", self.ratios,
                                     "every entry must be a whole number of at least 1")
        check_count("CurrentMirror", "dummies", self.dummies, minimum=0)

    @property
    def name(self) -> str:
        ratios = "x".join(str(r) for r in self.ratios)
        extra = "" if self.dummies == 1 else f"_d{self.dummies}"
        return f"mirror_{self.device}_l{tag(self.l)}_w{tag(self.w)}_r{ratios}{extra}"

    @property
    def ports(self) -> list[str]:
        return ["IN"] + [f"OUT{k}" for k in range(1, len(self.ratios))] + ["S", "B"]

    def units(self) -> list[Unit]:
        drains = ["IN"] + [f"OUT{k}" for k in range(1, len(self.ratios))]
        dummy = [Unit("S", "S", "S")] * self.dummies
        return dummy + [Unit("IN", "S", drains[g]) for g in interleave(list(self.ratios))] + dummy

    def subckt(self) -> str:
        return netlist(self.name, self.ports, [self.units()], self.device, self.w, self.l)

    def draw(self, layout: db.Layout) -> db.Cell:
        cell, _ = draw_in_ring(layout, self.name, self.device, [RowSize(nm(self.w), nm(self.l))], [self.units()],
                               self.ports)
        return cell

    def lef(self) -> str:
        return lef_of(self)
