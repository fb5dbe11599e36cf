# LEF abstracts of drawn cells

import klayout.db as db

from rapt.layout.canvas import LAYERS, METALS

USES = {"VDD": "POWER", "VSS": "GROUND"}


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _rect(box: db.Box) -> str:
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def _rectangles(region: db.Region) -> list[db.Box]:
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return sorted((p.bbox() for p in pieces.each()), key=lambda b: (b.bottom, b.left))


def pins(layout: db.Layout, cell: db.Cell) -> dict[str, list[tuple[str, db.Box]]]:
    """Each port label on a pin layer, with the pin shapes under it."""
    found: dict[str, list[tuple[str, db.Box]]] = {}
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal + ".pin"]) if metal + ".pin" in LAYERS else None
        if index is None:
            continue
        shapes = list(cell.shapes(index).each())
        boxes = [s.bbox() for s in shapes if not s.is_text()]
        for text in (s for s in shapes if s.is_text()):
            point = db.Point(text.text_trans.disp.x, text.text_trans.disp.y)
            under = [b for b in boxes if b.contains(point)]
            if not under:
                raise ValueError(f"{cell.name}: label {text.text_string} on {metal} has no pin shape under it")
            found.setdefault(text.text_string, []).extend((metal, b) for b in under)
    return found


def macro(layout: db.Layout, cell: db.Cell) -> str:
    """A LEF macro with SIZE, one PIN for each port and OBS over every other metal."""
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{cell.name}: the drawing must start at the origin")
    ports = pins(layout, cell)
    lines = [f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN {} 0 0 ;".format(cell.name),
             f"  SIZE {_um(box.width())} BY {_um(box.height())} ;", "  SYMMETRY X Y ;"]
    pin_area = {metal: db.Region() for metal in METALS}
    for name, shapes in ports.items():
        use = USES.get(name, "SIGNAL")
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for metal in METALS:
            rects = [b for m, b in shapes if m == metal]
            if rects:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {_rect(b)}" for b in sorted(rects, key=lambda b: (b.bottom, b.left))]
                pin_area[metal].insert(rects)
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal])
        if index is None:
            continue
        rest = db.Region(cell.begin_shapes_rec(index)) - pin_area[metal]
        rects = _rectangles(rest)
        if rects:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {_rect(b)}" for b in rects]
    lines += ["  END", f"END {cell.name}", ""]
    return "\n".join(lines)


def library(macros: list[str]) -> str:
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head) + "\n".join(macros) + "END LIBRARY\n"
