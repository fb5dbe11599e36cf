# Cascode stack

from dataclasses import dataclass

import klayout.db as db

from rapt.layout.array import RowSize, Unit
from rapt.primitives.base import Device, PrimitiveError, check_count, check_device
from rapt.primitives.transistors import Group, draw_groups, draw_in_ring, lef_of, row_size


@dataclass(frozen=True)
class CascodeStack:
    """count stacks of a lower and an upper device; the lower gates, the upper gates and the
    lower sources are common, and each stack has its own middle node Mk and drain Dk."""

    device: str
    lower: Device
    upper: Device
    count: int = 1
    split_well: bool = False

    def __post_init__(self):
        check_device("CascodeStack", self.device)
        for field in ("lower", "upper"):
            if not isinstance(getattr(self, field), Device):
                raise PrimitiveError("CascodeStack", field, getattr(self, field), "must be a Device")
        check_count("CascodeStack", "count", self.count)
        if self.split_well and self.device != "p":
            raise PrimitiveError("CascodeStack", "split_well", self.split_well, "only a PMOS stack has N-wells to split")

    @property
    def name(self) -> str:
        well = "_sw" if self.split_well else ""
        return f"stack_{self.device}_{self.lower.tag}_{self.upper.tag}_x{self.count}{well}"

    @property
    def ports(self) -> list[str]:
        stacks = range(1, self.count + 1)
        wells = [f"BU{k}" for k in stacks] if self.split_well else []
        return [f"D{k}" for k in stacks] + [f"M{k}" for k in stacks] + ["GU", "GL", "S", "B"] + wells

    def subckt(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for k in range(1, self.count + 1):
            upper_bulk = f"BU{k}" if self.split_well else "B"
            lines += self.lower.lines(f"L{k}", f"M{k}", "GL", "S", "B", self.device)
            lines += self.upper.lines(f"U{k}", f"D{k}", "GU", f"M{k}", upper_bulk, self.device)
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    @property
    def order(self) -> list[str]:
        """Track order: the lower row's gate below the upper row's in the shared band."""
        stacks = range(1, self.count + 1)
        return ["S", "GL", "GU"] + [f"M{k}" for k in stacks] + [f"D{k}" for k in stacks] + ["B"]

    @property
    def interleaved(self) -> bool:
        """Several stacks whose lower devices have an even finger count share one diffusion."""
        return self.count > 1 and self.lower.fingers % 2 == 0

    def lower_units(self) -> list[Unit]:
        if not self.interleaved:
            return [Unit("GL", "S", f"M{k}") for k in range(1, self.count + 1)]

        # Give the drain strips to the stacks forwards then backwards (ABBA), each strip two fingers
        strips = self.count * self.lower.fingers // 2
        cycle = list(range(1, self.count + 1)) + list(range(self.count, 0, -1))
        drains = tuple(f"M{cycle[k % len(cycle)]}" for k in range(strips))
        return [Unit("GL", "S", drains[0], drains)]

    def lower_size(self) -> RowSize:
        size = row_size(self.lower)
        if not self.interleaved:
            return size
        return RowSize(size.width_nm * self.count, size.length_nm, size.fingers * self.count)

    def upper_units(self) -> list[Unit]:
        return [Unit("GU", f"M{k}", f"D{k}") for k in range(1, self.count + 1)]

    def draw(self, layout: db.Layout) -> db.Cell:
        lower, upper = self.lower_size(), row_size(self.upper)
        if not self.split_well:
            cell, _ = draw_in_ring(layout, self.name, self.device, [lower, upper],
                                   [self.lower_units(), self.upper_units()], self.ports, self.order)
            return cell

        # Give each upper device its own N-well ring, above the ring of the lower devices
        order = tuple(self.order)
        groups = [Group("p", (lower,), (tuple(self.lower_units()),), "B", order)]
        groups += [Group("p", (upper,), ((unit,),), f"BU{k}", order)
                   for k, unit in enumerate(self.upper_units(), start=1)]
        return draw_groups(layout, self.name, groups, self.ports)

    def lef(self) -> str:
        return lef_of(self)
