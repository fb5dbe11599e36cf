# MIM capacitor array

from dataclasses import dataclass

from rapt.kit import CMIM
from rapt.primitives.base import SchematicOnly, PrimitiveError, check_count, check_on_grid, tag

MIN_SIDE_UM = 1.14  # smallest cmim the kit's PCell draws


@dataclass(frozen=True)
class CapArray(SchematicOnly):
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
            if not isinstance(value, (int, float)) or value < MIN_SIDE_UM:
                raise PrimitiveError("CapArray", field, value, f"below the kit's smallest cmim side of {MIN_SIDE_UM} um")
            check_on_grid("CapArray", field, value)
        check_count("CapArray", "rows", self.rows)
        check_count("CapArray", "cols", self.cols)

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
