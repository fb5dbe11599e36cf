# Common-gate cascode device

from dataclasses import dataclass

from rapt.primitives.base import SchematicOnly, Device, PrimitiveError, check_device

PORTS = ["D", "G", "S", "B"]


@dataclass(frozen=True)
class Cascode(SchematicOnly):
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
