# Grids of cmim units

from dataclasses import dataclass

import klayout.db as db

from rapt.kit import load_pcells
from rapt.layout.canvas import LAYERS, Box, Canvas

# Rules of the kit, in nm
TM1_WIDTH = 1640  # TM1.a
TM1_SPACE = 1640  # TM1.b, space or notch
MIM_SPACE = 600  # MIM.b
TM1_TO_MIM = 600  # MIM.e
PLATE_MARGIN = 600  # MIM.c, the Metal5 that the PCell draws around its MIM
TOPVIA = 420  # TV1.a
TOPVIA_METAL5 = 100  # TV1.c
TOPVIA_TOPMETAL1 = 420  # TV1.d

# Keep a dummy's TopVia1 1.17 um from the nearest Vmim, which sits 0.36 um inside the MIM
TOPVIA_TO_MIM = 820

# Space the units wider than the rules ask, because the fringe of each top plate onto the bottom
# plates beside it adds to PLUS-to-MINUS capacitance. Magic's extraction of 2 x 2 units of 4 um
# gave 4.9 % of wiring at the rules' least gap and 4.1 % at 3 um.
WIRING_GAP = 3000


@dataclass
class MimGrid:
    """The port shapes of a grid, in the canvas's nm before it is finished."""

    plus: Box  # top plate of the unit nearest the middle
    minus: Box  # Metal5 along the bottom edge


def cmim(layout: db.Layout, w_nm: int, l_nm: int) -> db.Cell:
    load_pcells()
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w_nm / 1000:.3f}u", "l": f"{l_nm / 1000:.3f}u"})
    if cell is None:
        raise RuntimeError("SG13_dev PCell cmim could not be created")
    return cell


def _bbox(layout: db.Layout, cell: db.Cell, layer: str) -> Box:
    index = layout.find_layer(*LAYERS[layer])
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise RuntimeError(f"cmim PCell {cell.name} draws no {layer}")
    return Box.from_db(region.bbox())


def _gap(overhang: int, side: int) -> int:
    """Space between neighbouring MIMs along one axis, on a 20 nm step so half of it is on the grid.

    side is the MIM's size along the same axis, so parallel bridges sit side plus gap apart."""
    needs = [MIM_SPACE, TM1_SPACE + 2 * overhang, TM1_TO_MIM + overhang, TM1_WIDTH + TM1_SPACE - side, WIRING_GAP]
    gap = max(needs)
    return gap + -gap % 20


def draw_grid(canvas: Canvas, w_nm: int, l_nm: int, rows: int, cols: int, ring: bool) -> MimGrid:
    """Draw rows x cols active units, and a ring of dummies around them when ring is true."""
    unit = cmim(canvas.layout, w_nm, l_nm)
    top = _bbox(canvas.layout, unit, "TopMetal1")
    cx, cy = w_nm // 2, l_nm // 2

    # Widen the PCell's top plate to TM1.a, so the small units are legal too
    half = TM1_WIDTH // 2
    plate = Box(min(top.x0, cx - half), min(top.y0, cy - half), max(top.x1, cx + half), max(top.y1, cy + half))
    overhang_x = max(-plate.x0, plate.x1 - w_nm)
    overhang_y = max(-plate.y0, plate.y1 - l_nm)
    gap_x = _gap(overhang_x, w_nm)
    gap_y = _gap(overhang_y, l_nm)
    pitch_x, pitch_y = w_nm + gap_x, l_nm + gap_y

    # Place every slot on one grid; the ring is the outer row and column of slots
    extra = 1 if ring else 0
    total_rows, total_cols = rows + 2 * extra, cols + 2 * extra
    slots = {}
    for r in range(total_rows):
        for c in range(total_cols):
            x, y = c * pitch_x, r * pitch_y
            canvas.place(unit, x, y)
            mim = Box(x, y, x + w_nm, y + l_nm)
            slots[r, c] = mim
            active = extra <= r < rows + extra and extra <= c < cols + extra
            canvas.box("TopMetal1", Box(x + plate.x0, y + plate.y0, x + plate.x1, y + plate.y1))
            if not active:
                _tie_dummy(canvas, mim, _outward(r, c, total_rows, total_cols))

    # Bridge the top plates of every pair of neighbouring active units, centre to centre
    for r in range(extra, rows + extra):
        for c in range(extra, cols + extra):
            mim = slots[r, c]
            if c + 1 < cols + extra:
                right = slots[r, c + 1]
                canvas.box("TopMetal1", Box(mim.cx, mim.cy - half, right.cx, mim.cy + half))
            if r + 1 < rows + extra:
                above = slots[r + 1, c]
                canvas.box("TopMetal1", Box(mim.cx - half, mim.cy, mim.cx + half, above.cy))

    # Join the bottom plates at the corners of the gaps, clear of the bridges
    xs = _bands([slots[0, c] for c in range(total_cols)], horizontal=True)
    ys = _bands([slots[r, 0] for r in range(total_rows)], horizontal=False)
    for i, (x0, x1) in enumerate(xs):
        for j, (y0, y1) in enumerate(ys):
            touching = sum(1 for r in (j - 1, j) for c in (i - 1, i) if (r, c) in slots)
            if touching >= 2:
                canvas.box("Metal5", Box(x0, y0, x1, y1))

    # Pick the port shapes
    middle = ((rows - 1) // 2 + extra, (cols - 1) // 2 + extra)
    mim = slots[middle]
    plus = Box(mim.x0 + plate.x0, mim.y0 + plate.y0, mim.x0 + plate.x1, mim.y0 + plate.y1)
    return MimGrid(plus, Box(xs[0][0], ys[0][0], xs[-1][1], ys[0][1]))


def _bands(mims: list[Box], horizontal: bool) -> list[tuple[int, int]]:
    """The outer Metal5 margins and the gaps between neighbours, along one axis."""
    low = [m.x0 if horizontal else m.y0 for m in mims]
    high = [m.x1 if horizontal else m.y1 for m in mims]
    bands = [(low[0] - PLATE_MARGIN, low[0])]
    bands += [(high[k], low[k + 1]) for k in range(len(mims) - 1)]
    bands.append((high[-1], high[-1] + PLATE_MARGIN))
    return bands


def _outward(r: int, c: int, total_rows: int, total_cols: int) -> str:
    if r == 0:
        return "down"
    if r == total_rows - 1:
        return "up"
    return "left" if c == 0 else "right"


def _tie_dummy(canvas: Canvas, mim: Box, side: str) -> None:
    """Run the dummy's top plate out past its MIM and down to Metal5 through one TopVia1."""
    half = TM1_WIDTH // 2
    near = TOPVIA_TO_MIM
    far = near + TOPVIA
    if side == "down":
        via = Box(mim.cx - TOPVIA // 2, mim.y0 - far, mim.cx + TOPVIA // 2, mim.y0 - near)
        tab = Box(mim.cx - half, via.y0 - TOPVIA_TOPMETAL1, mim.cx + half, mim.cy)
        pad = Box(mim.cx - half, via.y0 - TOPVIA_METAL5, mim.cx + half, mim.y0)
    elif side == "up":
        via = Box(mim.cx - TOPVIA // 2, mim.y1 + near, mim.cx + TOPVIA // 2, mim.y1 + far)
        tab = Box(mim.cx - half, mim.cy, mim.cx + half, via.y1 + TOPVIA_TOPMETAL1)
        pad = Box(mim.cx - half, mim.y1, mim.cx + half, via.y1 + TOPVIA_METAL5)
    elif side == "left":
        via = Box(mim.x0 - far, mim.cy - TOPVIA // 2, mim.x0 - near, mim.cy + TOPVIA // 2)
        tab = Box(via.x0 - TOPVIA_TOPMETAL1, mim.cy - half, mim.cx, mim.cy + half)
        pad = Box(via.x0 - TOPVIA_METAL5, mim.cy - half, mim.x0, mim.cy + half)
    else:
        via = Box(mim.x1 + near, mim.cy - TOPVIA // 2, mim.x1 + far, mim.cy + TOPVIA // 2)
        tab = Box(mim.cx, mim.cy - half, via.x1 + TOPVIA_TOPMETAL1, mim.cy + half)
        pad = Box(mim.x1, mim.cy - half, via.x1 + TOPVIA_METAL5, mim.cy + half)
    canvas.box("TopVia1", via)
    canvas.box("TopMetal1", tab)
    canvas.box("Metal5", pad)
