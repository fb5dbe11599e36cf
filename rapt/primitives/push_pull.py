# Complementary push-pull pair

from dataclasses import dataclass

import klayout.db as db

from rapt.layout.array import Unit
from rapt.primitives.base import Device, PrimitiveError
from rapt.primitives.transistors import Group, draw_groups, lef_of, row_size

PORTS = ["DN", "GN", "SN", "BN", "DP", "GP", "SP", "BP"]


@dataclass(frozen=True)
class PushPullPair:
    """One NMOS and one PMOS with every terminal a port; an output stage ties DN and DP."""

    nmos: Device
    pmos: Device

    def __post_init__(self):
        for field in ("nmos", "pmos"):
            if not isinstance(getattr(self, field), Device):
                raise PrimitiveError("PushPullPair", field, getattr(self, field), "must be a Device")

    @property
    def name(self) -> str:
        return f"pushpull_n{self.nmos.tag}_p{self.pmos.tag}"

    ports = PORTS

    def subckt(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.nmos.lines("N", "DN", "GN", "SN", "BN", "n")
        lines += self.pmos.lines("P", "DP", "GP", "SP", "BP", "p")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self, layout: db.Layout) -> db.Cell:
        """The NMOS in a substrate ring tied to BN, the PMOS above it in an N-well ring tied to BP."""
        order = tuple(PORTS)
        groups = [
            Group("n", (row_size(self.nmos),), ((Unit("GN", "SN", "DN"),),), "BN", order),
            Group("p", (row_size(self.pmos),), ((Unit("GP", "SP", "DP"),),), "BP", order),
        ]
        return draw_groups(layout, self.name, groups, self.ports)

    def lef(self) -> str:
        return lef_of(self)
