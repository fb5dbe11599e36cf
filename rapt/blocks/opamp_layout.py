# Floorplan and wiring of the op-amp

from dataclasses import dataclass

import klayout.db as db

from rapt.layout.canvas import Box, Canvas, centred
from rapt.layout.lef import pins as label_pins
from rapt.layout.route import HALF, PAD, PITCH, Pin, Router
from rapt.primitives.cap_array import CapArray
from rapt.primitives.guard_ring import draw_ring
from rapt.rules.gds import region

GAP = 3000  # between the rings of neighbouring cells
CAP_GAP = 6000  # between the output stage and the capacitor column, room for the plate landings
RING_MARGIN = 2000  # from the cells to the block's own ring
RING_WIDTH = 360
RING_PITCH = 360
RAIL = 4000  # height of each supply rail
RAIL_VIA_PITCH = 600
TIE_PITCH = 4800  # of the ties from the block's ring up to the VSS rail

# Parallel columns for the pins that carry the output stage's peak current, and rows of the OUT bus
HEAVY_COLUMNS = {("XOUT", "SP"): 8, ("XOUT", "SN"): 3, ("XOUT", "DP"): 6, ("XOUT", "DN"): 2}
OUT_ROWS = 4

# Top-metal rules of the kit, in nm
TOPVIA2 = 900
TOPVIA2_ENCLOSURE = 500
TOPMETAL2_WIDTH = 2000
TOPVIA1 = 420
TOPVIA1_TOPMETAL1 = 420
TOPMETAL1_WIDTH = 1640
TOPMETAL1_SPACE = 1640
WIDE_SPACE = 600  # beside metal wider than 10 um, such as a capacitor array's Metal5

PORTS_AT_LEFT = ("INP", "INN", "IBIAS", "OUT")
RAILS = ("VDD", "VSS")


@dataclass
class Placed:
    """One primitive cell in the block."""

    name: str
    primitive: object
    nets: list[str]
    cell: db.Cell
    trans: db.Trans
    box: Box

    def net(self, port: str) -> str:
        return self.nets[list(self.primitive.ports).index(port)]


def _transformed(trans: db.Trans, box: db.Box) -> Box:
    return Box.from_db(trans * box)


def place_all(canvas: Canvas, amplifier) -> dict[str, Placed]:
    """Draw every primitive as its own cell and place it by the floorplan of doc/layout.rst.

    Every place is worked out from the cells' bounding boxes, so a cell of other sizes moves
    its neighbours rather than overlapping them."""
    layout = canvas.layout
    drawn = {}
    for name, primitive, nets in amplifier.instances():
        cell = layout.cell(primitive.name) or primitive.draw(layout)
        drawn[name] = (primitive, nets, cell)

    def size(name: str) -> tuple[int, int]:
        box = drawn[name][2].bbox()
        return box.width(), box.height()

    placed: dict[str, Placed] = {}

    def put(name: str, x: int, y: int, mirror: bool = False) -> Box:
        primitive, nets, cell = drawn[name]
        width, height = size(name)
        x, y = x - x % 5, y - y % 5
        trans = db.Trans(db.Trans.M0, x, y + height) if mirror else db.Trans(x, y)
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        box = _transformed(trans, cell.bbox())
        placed[name] = Placed(name, primitive, nets, cell, trans, box)
        return box

    # Core column on the axis: fold sinks (turned over, so f1 and f2 face the pair), input pair
    # and top mirror
    core = max(size(n)[0] for n in ("XFC", "XIN", "XTOP"))
    bias_left = max(size("XNB")[0], size("XCB")[0] + GAP + size("XSH")[0],
                    size("XIC")[0] + GAP + size("XNC")[0])
    left = max(bias_left + GAP + core, size("XPB")[0])
    axis = left - core // 2
    fold = put("XFC", axis - size("XFC")[0] // 2, 0, mirror=True)
    pair = put("XIN", axis - size("XIN")[0] // 2, fold.y1 + GAP)
    top = put("XTOP", axis - size("XTOP")[0] // 2, pair.y1 + GAP)

    # Bias cells left of the core, the shield cascode beside the fold cascodes' diode side, and
    # the bias cascodes above them
    nbias = put("XNB", 0, 0)
    cascode_bias = put("XCB", 0, nbias.y1 + GAP)
    shield = put("XSH", size("XCB")[0] + GAP, nbias.y1 + GAP)
    row = max(cascode_bias.y1, shield.y1) + GAP
    input_cascode = put("XIC", 0, row)
    feed_cascode = put("XNC", size("XIC")[0] + GAP, row)

    # PMOS bias mirror above both the core and the bias column
    put("XPB", left - size("XPB")[0], max(top.y1, input_cascode.y1, feed_cascode.y1) + GAP)

    # Class-AB control right of the core, PMOS stack at the top
    x = left + GAP
    nstack = put("XNS", x, 0)
    control = put("XAB", x, nstack.y1 + GAP)
    put("XPS", x, control.y1 + GAP)
    x += max(size(n)[0] for n in ("XNS", "XAB", "XPS")) + GAP

    # Output stage at the bottom, where its NMOS drain and source tracks, which are too short for
    # more than three columns each, lie nearest the VSS rail and the plates' OUT landings
    output = put("XOUT", x, 0)
    x = output.x1 + CAP_GAP

    # Capacitor column beside the output stage, clear of the VSS rail
    direct = put("XCA", x, RAIL)
    put("XCC", x, direct.y1 + GAP)
    return placed


def cell_pins(layout: db.Layout, item: Placed) -> dict[str, list[tuple[str, Box, Box]]]:
    """Each port of a placed cell as (metal, label box, reach), in block nm.

    The reach of a Metal2 label is the whole track under it, and of a Metal1 label the ring's
    Metal1 loop under it."""
    found: dict[str, list[tuple[str, Box, Box]]] = {}
    metal1 = region(layout, item.cell, "Metal1")
    metal2 = region(layout, item.cell, "Metal2")
    for port, shapes in label_pins(layout, item.cell).items():
        for metal, label in shapes:
            if metal == "Metal2":
                band = db.Region(db.Box(item.cell.bbox().left, label.center().y - HALF,
                                        item.cell.bbox().right, label.center().y + HALF))
                reach = (metal2.interacting(db.Region(label)) & band).bbox()
            elif metal == "Metal1":
                reach = metal1.interacting(db.Region(label)).bbox()
            else:
                reach = label
            found.setdefault(port, []).append((metal, _transformed(item.trans, label),
                                               _transformed(item.trans, reach)))
    return found


def track_pin(net: str, reach: Box, columns: int = 1, label: str = "") -> Pin:
    return Pin(net, "Metal2", reach.cy, reach.x0 + PITCH, reach.x1 - PITCH, columns, label)


def ring_pin(net: str, ring: Box, side: str, label: str = "") -> Pin:
    """The middle part of a ring's bottom or top side."""
    y = ring.y0 + RING_WIDTH // 2 if side == "bottom" else ring.y1 - RING_WIDTH // 2
    return Pin(net, "Metal1", y, ring.x0 + RING_WIDTH + PITCH, ring.x1 - RING_WIDTH - PITCH, 1, label)


def stack_down(router: Router, net: str, x: int, y: int) -> Pin:
    """Vias from Metal5 to Metal3 at one place, kept clear of other nets."""
    router.via(net, "Metal4", x, y)
    router.via(net, "Metal3", x, y)
    router.block("Metal4", centred(x, y, PAD), net)
    return Pin(net, "Metal3", y, x, x)


def column_left_of(router: Router, x: int) -> int:
    """The x of the last column at or left of x."""
    return router.x((x - router.origin_x) // PITCH)


def top_plate_over(canvas: Canvas, router: Router, net: str, plate: Box, array: Box) -> Pin:
    """Lift a top plate inside a dummy ring onto TopMetal2, carry it out past the array's left
    side and bring it down to Metal3 there."""
    x = column_left_of(router, array.x0 - TOPMETAL1_SPACE - (TOPVIA2 // 2 + TOPVIA2_ENCLOSURE) - 50)
    y = plate.cy - plate.cy % 5
    canvas.box("TopVia2", centred(plate.cx, y, TOPVIA2))
    reach = TOPVIA2 // 2 + TOPVIA2_ENCLOSURE
    canvas.box("TopMetal2", Box(x - TOPMETAL2_WIDTH // 2, y - TOPMETAL2_WIDTH // 2, plate.cx + reach,
                                y + TOPMETAL2_WIDTH // 2))
    canvas.box("TopVia2", centred(x, y, TOPVIA2))
    canvas.box("TopMetal1", centred(x, y, TOPVIA2 + 2 * TOPVIA2_ENCLOSURE))
    canvas.box("TopVia1", centred(x, y, TOPVIA1))
    canvas.box("Metal5", centred(x, y, 1000))
    return stack_down(router, net, x, y)


def top_plate_tab(canvas: Canvas, router: Router, net: str, plate: Box, array: Box) -> Pin:
    """Run a lone unit's top plate out past its left side on TopMetal1 and down to Metal3."""
    x = column_left_of(router, array.x0 - WIDE_SPACE - 500)
    y = plate.cy - plate.cy % 5
    canvas.box("TopMetal1", Box(x - TOPVIA1 // 2 - TOPVIA1_TOPMETAL1, y - TOPMETAL1_WIDTH // 2, plate.cx,
                                y + TOPMETAL1_WIDTH // 2))
    canvas.box("TopVia1", centred(x, y, TOPVIA1))
    canvas.box("Metal5", centred(x, y, 1000))
    return stack_down(router, net, x, y)


def bottom_plate_tab(canvas: Canvas, router: Router, net: str, band: Box, array: Box) -> Pin:
    """Run an array's Metal5 band out past its left side and down to Metal3."""
    x = column_left_of(router, array.x0 - 900)
    canvas.box("Metal5", Box(x - 500, band.y0, band.x0 + 100, band.y1))
    return stack_down(router, net, x, band.cy - band.cy % 5)


@dataclass
class BlockDrawing:
    """What draw_block leaves behind for the tests and the report: the cells, the router and
    the columns that each heavy pin got."""

    cell: db.Cell
    placed: dict[str, Placed]
    router: Router
    widened: dict[Pin, int]


def draw_block(amplifier, layout: db.Layout) -> BlockDrawing:
    canvas = Canvas(layout, amplifier.name)
    placed = place_all(canvas, amplifier)
    cells = list(placed.values())
    inside = cells[0].box
    for item in cells[1:]:
        inside = inside.union(item.box)

    # Own substrate ring around everything, and the routing area up to its outer edge
    inner = inside.grow(RING_MARGIN)
    outer = inner.grow(RING_WIDTH)
    draw_ring(canvas, "substrate", inner, RING_WIDTH, RING_PITCH)
    axis = placed["XIN"].box.cx
    router = Router(canvas, outer, origin_x=axis - axis % 5, origin_y=outer.y0 + HALF)

    # Keep wires off the capacitor arrays, whose plates are OUT and the fold node
    for name in ("XCC", "XCA"):
        router.block("Metal3", placed[name].box)
        router.block("Metal4", placed[name].box)

    # Supply rails on Metal4 and Metal5 along the bottom (VSS) and top (VDD), clear of the arrays
    rail_end = placed["XOUT"].box.x1 + GAP // 3
    rails = {"VSS": Box(outer.x0, outer.y0, rail_end, outer.y0 + RAIL),
             "VDD": Box(outer.x0, outer.y1 - RAIL, rail_end, outer.y1)}
    for net, rail in rails.items():
        canvas.box("Metal4", rail)
        canvas.box("Metal5", rail)
        router.block("Metal4", rail, net)
        for vx in range(rail.x0 + RAIL_VIA_PITCH, rail.x1 - RAIL_VIA_PITCH // 2, RAIL_VIA_PITCH):
            for vy in range(rail.y0 + RAIL_VIA_PITCH, rail.y1 - RAIL_VIA_PITCH // 2, RAIL_VIA_PITCH):
                canvas.box("Via4", centred(vx, vy, 190))
        canvas.port(net, "Metal5", Box(rail.x0, rail.y0, rail.x0 + 1000, rail.y1))

    # Tie the block's ring to VSS all along its bottom side
    tie_y = outer.y0 + RING_WIDTH // 2
    for k in router.column_range(outer.x0 + 2 * PITCH, rails["VSS"].x1 - 2 * PITCH)[::TIE_PITCH // PITCH]:
        x = router.x(k)
        router.via("VSS", "Metal1", x, tie_y)
        router.via("VSS", "Metal2", x, tie_y)
        router.via("VSS", "Metal3", x, tie_y)
        router.columns.setdefault(k, []).append((tie_y - HALF, tie_y + HALF, "VSS"))

    # Gather every pin by net
    nets: dict[str, list[Pin]] = {}
    ring_nets: dict[str, list[Pin]] = {}
    plates: dict[tuple[str, str], tuple[str, Box, Box]] = {}
    for item in cells:
        for port, shapes in cell_pins(layout, item).items():
            net = item.net(port)
            for metal, label, reach in shapes:
                where = f"{item.name}.{port}"
                if isinstance(item.primitive, CapArray):
                    plates[item.name, port] = (net, label, item.box)
                elif metal == "Metal2":
                    columns = HEAVY_COLUMNS.get((item.name, port), 1)
                    nets.setdefault(net, []).append(track_pin(net, reach, columns, where))
                else:
                    side = "top" if net == "VDD" else "bottom"
                    ring_nets.setdefault(net, []).append(ring_pin(net, reach, side, where))

    # Capacitor plates brought down to Metal3 beside the arrays
    plate_pins = []
    for (name, port), (net, label, box) in plates.items():
        if port == "MINUS":
            plate_pins.append(bottom_plate_tab(canvas, router, net, label, box))
        elif placed[name].primitive.dummy_ring:
            plate_pins.append(top_plate_over(canvas, router, net, label, box))
        else:
            plate_pins.append(top_plate_tab(canvas, router, net, label, box))

    # Fold nodes first, as two columns mirrored about the axis
    symmetric = {}
    for net, pair_port, fold_port in (("f1", "D1", "M1"), ("f2", "D2", "M2")):
        if placed["XIN"].net(pair_port) != net or placed["XFC"].net(fold_port) != net:
            continue
        found = [p for p in nets.get(net, []) if p.label in (f"XIN.{pair_port}", f"XFC.{fold_port}")]
        offset = -2 if net == "f1" else 2
        narrowed = [Pin(p.net, p.layer, p.y, router.x(offset), router.x(offset), 1, p.label) for p in found]
        router.connect(net, narrowed)
        symmetric[net] = found

    # The f2 branch to the Miller array leaves from the fold sinks' track, right of the columns
    for net, found in symmetric.items():
        rest = [p for p in nets[net] if p not in found]
        extra = [p for p in plate_pins if p.net == net]
        if extra:
            fold = next(p for p in found if p.label.startswith("XFC"))
            rest.append(Pin(net, fold.layer, fold.y, router.x(4), fold.x1, 1, fold.label))
        nets[net] = rest + extra
    for pin in plate_pins:
        if pin.net not in symmetric:
            nets.setdefault(pin.net, []).append(pin)

    # Signal nets, the ports out to the left side, the OUT bus widest
    signals = (set(nets) | set(ring_nets)) - set(RAILS)
    for net in sorted(signals, key=lambda n: (n != "OUT", -len(nets.get(n, [])), n)):
        pins = nets.get(net, []) + ring_nets.get(net, [])
        if len(pins) + (net in PORTS_AT_LEFT) < 2:
            continue
        rows = OUT_ROWS if net == "OUT" else 1
        j = router.connect(net, pins, left_edge=net in PORTS_AT_LEFT, rows=rows)
        if net in PORTS_AT_LEFT:
            label = Box(outer.x0, router.y(j) - HALF, outer.x0 + PITCH, router.y(j + rows - 1) + HALF)
            canvas.port(net, "Metal4", label)

    # Supply pins and rings into their rails, then more columns where the output current flows
    for net in RAILS:
        for pin in nets.get(net, []) + ring_nets.get(net, []):
            router.to_rail(pin, rails[net])
    widened = router.widen()
    return BlockDrawing(canvas.finish(), placed, router, widened)
