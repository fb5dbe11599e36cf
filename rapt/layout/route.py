# Block routing on Metal3 columns and Metal4 rows

from dataclasses import dataclass, field
from statistics import median

from rapt.layout.canvas import Box, Canvas, centred

PITCH = 600  # of the column and row grid
WIRE = 300  # Metal3 and Metal4 wires
PAD = 380  # square via pads, which alone must hold the 0.144 um2 least area of Metal2 to Metal4
VIA = 190
SPACE = 300  # least run-to-run gap of two nets in one column or row
HALF = WIRE // 2

# Via between a metal and the one above it, by the lower metal
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
METAL_ABOVE = {"Metal1": "Metal2", "Metal2": "Metal3", "Metal3": "Metal4", "Metal4": "Metal5"}


class RoutingError(RuntimeError):
    """A net found no free column or row."""


@dataclass(frozen=True)
class Pin:
    """A place where a net can be picked up by a Metal3 column.

    The column may stand anywhere from x0 to x1 at height y. layer is the metal under the
    column's foot: Metal2 for a primitive's track, Metal1 for a ring side, Metal3 for a
    landing that the block has already stacked up. A pin that carries a large current asks
    for more columns, which widen() adds where there is room once every net is connected.
    """

    net: str
    layer: str
    y: int
    x0: int
    x1: int
    columns: int = 1
    label: str = ""


@dataclass
class Router:
    """Columns at origin_x + k * PITCH, rows at origin_y + j * PITCH, inside area."""

    canvas: Canvas
    area: Box
    origin_x: int = 0
    origin_y: int = 0
    columns: dict[int, list[tuple[int, int, str]]] = field(default_factory=dict)
    rows: dict[int, list[tuple[int, int, str]]] = field(default_factory=dict)
    blocked: dict[str, list[tuple[Box, str]]] = field(default_factory=lambda: {"Metal3": [], "Metal4": []})
    routed: dict[str, list[Box]] = field(default_factory=dict)
    reached: dict[Pin, tuple[list[int], int, list[int]]] = field(default_factory=dict)

    def x(self, k: int) -> int:
        return self.origin_x + k * PITCH

    def y(self, j: int) -> int:
        return self.origin_y + j * PITCH

    @staticmethod
    def _span(origin: int, low: int, high: int) -> range:
        """Grid indices from origin whose wire lies wholly between low and high."""
        return range(-((origin - low - HALF) // PITCH), (high - HALF - origin) // PITCH + 1)

    @property
    def column_span(self) -> range:
        return self._span(self.origin_x, self.area.x0, self.area.x1)

    @property
    def row_span(self) -> range:
        return self._span(self.origin_y, self.area.y0, self.area.y1)

    def column_range(self, x0: int, x1: int) -> range:
        """Columns whose centre lies from x0 to x1, inside the area."""
        first = -((self.origin_x - x0) // PITCH)
        last = (x1 - self.origin_x) // PITCH
        span = self.column_span
        return range(max(first, span.start), min(last + 1, span.stop))

    # Occupancy

    def block(self, layer: str, box: Box, net: str = "") -> None:
        """Keep other nets' wires on a layer clear of a box."""
        self.blocked[layer].append((box, net))

    def _box_clear(self, layer: str, box: Box, net: str) -> bool:
        grown = box.grow(SPACE)
        for other, owner in self.blocked[layer]:
            if owner != net and grown.x0 < other.x1 and other.x0 < grown.x1 and grown.y0 < other.y1 \
                    and other.y0 < grown.y1:
                return False
        return True

    def column_free(self, k: int, y0: int, y1: int, net: str) -> bool:
        for low, high, owner in self.columns.get(k, []):
            if owner != net and low < y1 + SPACE and y0 - SPACE < high:
                return False
        x = self.x(k)
        return self._box_clear("Metal3", Box(x - HALF, y0, x + HALF, y1), net)

    def row_free(self, j: int, x0: int, x1: int, net: str) -> bool:
        for low, high, owner in self.rows.get(j, []):
            if owner != net and low < x1 + SPACE and x0 - SPACE < high:
                return False
        y = self.y(j)
        return self._box_clear("Metal4", Box(x0, y - HALF, x1, y + HALF), net)

    # Drawing

    def _shape(self, net: str, layer: str, box: Box) -> None:
        self.canvas.box(layer, box)
        self.routed.setdefault(net, []).append(box)

    def via(self, net: str, lower: str, x: int, y: int) -> None:
        """A via from lower to the metal above, with a pad on both."""
        self.canvas.box(VIA_ABOVE[lower], centred(x, y, VIA))
        for metal in (lower, METAL_ABOVE[lower]):
            self._shape(net, metal, centred(x, y, PAD))

    def column(self, net: str, k: int, y0: int, y1: int) -> None:
        low, high = min(y0, y1) - HALF, max(y0, y1) + HALF
        self.columns.setdefault(k, []).append((low, high, net))
        x = self.x(k)
        self._shape(net, "Metal3", Box(x - HALF, low, x + HALF, high))

    def row(self, net: str, j: int, x0: int, x1: int) -> None:
        low, high = min(x0, x1) - HALF, max(x0, x1) + HALF
        self.rows.setdefault(j, []).append((low, high, net))
        y = self.y(j)
        self._shape(net, "Metal4", Box(low, y - HALF, high, y + HALF))

    def foot(self, pin: Pin, k: int) -> None:
        """Bring a pin up to Metal3 at column k."""
        x = self.x(k)
        if pin.layer == "Metal1":
            self.via(pin.net, "Metal1", x, pin.y)
        if pin.layer in ("Metal1", "Metal2"):
            self.via(pin.net, "Metal2", x, pin.y)

    # Searches

    def _pick_columns(self, pin: Pin, to_y: int, near_x: int, count: int = 1,
                      used: tuple[int, ...] = ()) -> list[int]:
        """Up to count free columns for a pin from its height to to_y, nearest near_x first."""
        low, high = min(pin.y, to_y) - HALF, max(pin.y, to_y) + HALF
        candidates = sorted(self.column_range(pin.x0, pin.x1), key=lambda k: (abs(self.x(k) - near_x), k))
        chosen = []
        for k in candidates:
            if k not in used and self.column_free(k, low, high, pin.net):
                chosen.append(k)
                if len(chosen) == count:
                    break
        return chosen

    def _reach(self, pin: Pin, ks: list[int], to_y: int, vias: list[int]) -> None:
        """Draw a pin's columns up or down to to_y, with a via to Metal4 at each of vias."""
        for k in ks:
            self.column(pin.net, k, pin.y, to_y)
            self.foot(pin, k)
            for y in vias:
                self.via(pin.net, "Metal3", self.x(k), y)
        used, _, _ = self.reached.get(pin, ([], to_y, vias))
        self.reached[pin] = (used + ks, to_y, vias)

    def widen(self) -> dict[Pin, int]:
        """Give each pin that asks for more columns as many as fit beside its first one;
        returns the number of columns that each such pin has."""
        result = {}
        for pin, (used, to_y, vias) in list(self.reached.items()):
            if pin.columns > len(used):
                centre = self.x(used[0])
                extra = self._pick_columns(pin, to_y, centre, pin.columns - len(used), tuple(used))
                self._reach(pin, extra, to_y, vias)
            if pin.columns > 1:
                result[pin] = len(self.reached[pin][0])
        return result

    def connect(self, net: str, pins: list[Pin], left_edge: bool = False, rows: int = 1) -> int | None:
        """Join pins with columns and, where they don't share a column, a bus of rows.

        With left_edge the bus runs out to the area's left side, for a port. Returns the index
        of the bus's lowest row, or None for a single straight column."""
        if not pins:
            raise RoutingError(f"{net}: no pins to connect")
        if any(p.net != net for p in pins):
            raise RoutingError(f"{net}: a pin of another net was passed in")

        # Try one straight column through every pin
        low = min(p.y for p in pins)
        high = max(p.y for p in pins)
        x0 = max(p.x0 for p in pins)
        x1 = min(p.x1 for p in pins)
        if not left_edge and rows == 1 and len(pins) > 1 and all(p.columns == 1 for p in pins) and x0 <= x1:
            centre = (x0 + x1) // 2
            for k in sorted(self.column_range(x0, x1), key=lambda k: (abs(self.x(k) - centre), k)):
                if self.column_free(k, low - HALF, high + HALF, net):
                    self.column(net, k, low, high)
                    for pin in pins:
                        self.foot(pin, k)
                    return None

        # Otherwise look for a bus near the middle of the pins
        middle = median(p.y for p in pins)
        near_x = sum((p.x0 + p.x1) // 2 for p in pins) // len(pins)
        span = self.row_span
        starts = sorted(range(span.start, span.stop - rows + 1), key=lambda j: (abs(self.y(j) - middle), j))
        for j in starts:
            bus = range(j, j + rows)

            # Each column crosses the whole bus, so every row of it gets a via
            def far(pin: Pin) -> int:
                return self.y(bus[-1]) if pin.y <= self.y(j) else self.y(j)

            picks = []
            for pin in pins:
                ks = self._pick_columns(pin, far(pin), near_x)
                if not ks:
                    break
                picks.append(ks)
            else:
                xs = [self.x(k) for ks in picks for k in ks]
                start = self.area.x0 + HALF if left_edge else min(xs)
                if not all(self.row_free(r, start - HALF, max(xs) + HALF, net) for r in bus):
                    continue
                for r in bus:
                    self.row(net, r, start, max(xs))
                self._shape(net, "Metal4", Box(start - HALF, self.y(j) - HALF, max(xs) + HALF,
                                               self.y(bus[-1]) + HALF))
                for pin, ks in zip(pins, picks):
                    self._reach(pin, ks, far(pin), [self.y(r) for r in bus])
                return j
        raise RoutingError(f"{net}: no free bus and columns for {len(pins)} pins")

    def to_rail(self, pin: Pin, rail: Box) -> None:
        """Run a pin's columns into a Metal4 rail and drop a via there."""
        target = rail.y0 + PITCH // 2 if pin.y < rail.y0 else rail.y1 - PITCH // 2
        if rail.y0 <= pin.y <= rail.y1:
            target = pin.y
        ks = self._pick_columns(pin, target, (pin.x0 + pin.x1) // 2)
        if not ks:
            raise RoutingError(f"{pin.net}: no free column from {pin.label or 'a pin'} to its rail")
        self._reach(pin, ks, target, [target])
