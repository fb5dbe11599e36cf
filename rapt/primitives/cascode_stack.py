# Cascode stack

from dataclasses import dataclass

from rapt.primitives.base import SchematicOnly, Device, PrimitiveError, check_count, check_device


@dataclass(frozen=True)
class CascodeStack(SchematicOnly):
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
