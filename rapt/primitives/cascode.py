# Common-gate cascode device

from dataclasses import dataclass

import klayout.db as db

from rapt.layout.array import Unit
from rapt.primitives.base import Device, PrimitiveError, check_device
from rapt.primitives.transistors import draw_in_ring, lef_of, row_size

PORTS = ["D", "G", "S", "B"]


@dataclass(frozen=True)
class Cascode:
    """One common-gate device of one or more fingers, stacked on a node that it shields."""

    device: str
    unit: Device

    def __post_init__(self):
        check_device("Cascode", self.device)
        if not isinstance(self.unit, Device):
            raise PrimitiveError("Cascode", "unit", self.unit, "must be a Device")

    @property
    def name(self) -> str:
        return f"cascode_{self.device}_{self.unit.tag}"

    ports = PORTS

    def subckt(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.unit.lines("M", "D", "G", "S", "B", self.device)
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self, layout: db.Layout) -> db.Cell:
        cell, _ = draw_in_ring(layout, self.name, self.device, [row_size(self.unit)], [[Unit("G", "S", "D")]],
                               self.ports)
        return cell

    def lef(self) -> str:
        return lef_of(self)
