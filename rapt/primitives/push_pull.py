# Complementary push-pull pair

from dataclasses import dataclass

from rapt.primitives.base import SchematicOnly, Device, PrimitiveError

PORTS = ["DN", "GN", "SN", "BN", "DP", "GP", "SP", "BP"]


@dataclass(frozen=True)
class PushPullPair(SchematicOnly):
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
