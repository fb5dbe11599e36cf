# Shared checks and names for primitives

from rapt.kit import GRID_NM, MAX_LENGTH_NM, MAX_WIDTH_NM, MIN_LENGTH_NM, MIN_WIDTH_NM, NMOS, PMOS

DEVICE_MODELS = {"n": NMOS, "p": PMOS}
DEVICE_PCELLS = {"n": "nmos", "p": "pmos"}


class PrimitiveError(ValueError):
    """A primitive was given a parameter it can't be built with."""

    def __init__(self, primitive: str, field: str, value, reason: str):
        super().__init__(f"{primitive}: {field} = {value!r}: {reason}")
        self.field = field
        self.value = value


def nm(value_um: float) -> int:
    return round(value_um * 1000)


def tag(value_um: float) -> str:
    """Format a size for a cell name: 1.0 becomes 1p0, 0.25 becomes 0p25."""
    text = f"{value_um:.3f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return text.replace(".", "p")


def check_device(primitive: str, device: str) -> None:
    if device not in DEVICE_MODELS:
        raise PrimitiveError(primitive, "device", device, "must be 'n' or 'p'")


def check_on_grid(primitive: str, field: str, value_um: float) -> None:
    value = value_um * 1000
    if abs(value - round(value)) > 1e-6 or round(value) % GRID_NM:
        raise PrimitiveError(primitive, field, value_um, f"must be a multiple of {GRID_NM} nm")


def check_width(primitive: str, field: str, value_um: float) -> None:
    if not isinstance(value_um, (int, float)) or nm(value_um) < MIN_WIDTH_NM:
        raise PrimitiveError(primitive, field, value_um, f"below the kit's minimum width of {MIN_WIDTH_NM} nm")
    if nm(value_um) > MAX_WIDTH_NM:
        raise PrimitiveError(primitive, field, value_um,
                             f"wider than the {MAX_WIDTH_NM} nm finger that the MOS model is valid for; use fingers")
    check_on_grid(primitive, field, value_um)


def check_length(primitive: str, field: str, value_um: float) -> None:
    if not isinstance(value_um, (int, float)) or nm(value_um) < MIN_LENGTH_NM:
        raise PrimitiveError(primitive, field, value_um, f"below the kit's minimum length of {MIN_LENGTH_NM} nm")
    if nm(value_um) > MAX_LENGTH_NM:
        raise PrimitiveError(primitive, field, value_um,
                             f"longer than the {MAX_LENGTH_NM} nm that the MOS model is valid for")
    check_on_grid(primitive, field, value_um)


def check_count(primitive: str, field: str, value, minimum: int = 1) -> None:
    if not isinstance(value, int) or isinstance(value, bool) or value < minimum:
        raise PrimitiveError(primitive, field, value, f"must be a whole number of at least {minimum}")


def mos_line(name: str, drain: str, gate: str, source: str, bulk: str, device: str,
             width_um: float, length_um: float) -> str:
    return (f"X{name} {drain} {gate} {source} {bulk} {DEVICE_MODELS[device]} "
            f"w={width_um:.3f}u l={length_um:.3f}u ng=1")


class Device:
    """Width, length and finger count of one transistor, checked on creation."""

    __slots__ = ("w", "l", "fingers")

    def __init__(self, w: float, l: float, fingers: int = 1, owner: str = "Device"):
        check_count(owner, "fingers", fingers)
        check_length(owner, "l", l)
        if not isinstance(w, (int, float)):
            raise PrimitiveError(owner, "w", w, "must be a number")
        check_width(owner, "w / fingers", w / fingers)
        self.w, self.l, self.fingers = w, l, fingers

    def __eq__(self, other):
        return isinstance(other, Device) and (self.w, self.l, self.fingers) == (other.w, other.l, other.fingers)

    def __hash__(self):
        return hash((self.w, self.l, self.fingers))

    def __repr__(self):
        return f"Device({self.w}, {self.l}, {self.fingers})"

    @property
    def tag(self) -> str:
        extra = "" if self.fingers == 1 else f"f{self.fingers}"
        return f"w{tag(self.w)}l{tag(self.l)}{extra}"

    def lines(self, name: str, drain: str, gate: str, source: str, bulk: str, device: str) -> list[str]:
        """One instance for each finger; ngspice can drop m= on a subcircuit."""
        width = self.w / self.fingers
        return [mos_line(f"{name}" if self.fingers == 1 else f"{name}_{k}", drain, gate, source, bulk,
                         device, width, self.l) for k in range(1, self.fingers + 1)]
