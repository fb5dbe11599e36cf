# Guard-ring integrity check

from pathlib import Path

import klayout.db as db

from rapt.rules.gds import gds_files, read_top_cell, region

# Longest stretch of a ring, contact edge to contact edge, that may go without a contact
MAX_CONTACT_GAP_NM = 1000


def ring_kind(ring: db.Region, psd: db.Region, nwell: db.Region) -> str | None:
    if (ring - psd).is_empty() and (ring & nwell).is_empty():
        return "substrate"
    if (ring - nwell).is_empty() and (ring & psd).is_empty():
        return "nwell"
    return None


def hole_of(polygon: db.Polygon) -> db.Region:
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def check_cell(layout: db.Layout, cell: db.Cell) -> list[str] | None:
    """Problems with the rings of one cell; an empty list means every ring is whole, and None
    that the cell has neither Activ nor GatPoly (a capacitor array), so there is nothing to judge."""
    activ = region(layout, cell, "Activ")
    poly = region(layout, cell, "GatPoly")
    if activ.is_empty() and poly.is_empty():
        return None
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    cont = region(layout, cell, "Cont")
    metal1 = region(layout, cell, "Metal1")
    gates = (activ & poly).merged()

    problems = []
    holes = {"substrate": db.Region(), "nwell": db.Region()}
    for polygon in activ.each():
        if polygon.holes() != 1:
            continue
        ring = db.Region(polygon)
        where = f"ring at ({polygon.bbox().left / 1000:.3f}, {polygon.bbox().bottom / 1000:.3f}) um"
        kind = ring_kind(ring, psd, nwell)
        if kind is None:
            problems.append(f"{where}: neither a substrate ring in pSD nor an N-well ring in NWell")
            continue
        if not (ring - metal1).is_empty():
            problems.append(f"{where}: Metal1 does not cover the whole ring")
        taps = cont & ring
        uncovered = ring - taps.sized(MAX_CONTACT_GAP_NM // 2)
        if not uncovered.is_empty():
            spot = uncovered.bbox()
            problems.append(f"{where}: no contact for more than {MAX_CONTACT_GAP_NM} nm near "
                            f"({spot.left / 1000:.3f}, {spot.bottom / 1000:.3f}) um")
        holes[kind].insert(hole_of(polygon))

    if holes["substrate"].is_empty() and holes["nwell"].is_empty():
        problems.append("no closed guard ring")
    # Tell the device kinds apart by their implant, so a device in the wrong well still counts
    nmos = gates - psd
    pmos = gates & psd
    if not (nmos - holes["substrate"]).is_empty():
        problems.append("an NMOS gate lies outside every substrate ring")
    if not (pmos - holes["nwell"]).is_empty():
        problems.append("a PMOS gate lies outside every N-well ring")
    return problems


def check_block(layout: db.Layout, cell: db.Cell) -> list[str]:
    """Problems with the rings of a block: those of check_cell on the flattened block, and a
    missing substrate ring whose hole holds every other Activ, GatPoly and NWell shape."""
    problems = check_cell(layout, cell)
    if problems is None:
        return ["no Activ and no GatPoly, but a block must hold transistors"]

    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    poly = region(layout, cell, "GatPoly")

    # Look for a substrate ring whose hole holds the rest of the block
    for polygon in activ.each():
        if polygon.holes() != 1:
            continue
        ring = db.Region(polygon)
        if ring_kind(ring, psd, nwell) != "substrate":
            continue
        rest = (activ - ring) + poly + nwell
        if (rest - hole_of(polygon)).is_empty():
            return problems
    return problems + ["no closed substrate ring around the whole block"]


def check_gds(path: Path) -> list[str] | None:
    return check_cell(*read_top_cell(path))


def check_block_gds(path: Path) -> list[str]:
    return check_block(*read_top_cell(path))


def check_folder(folder: Path, block: bool = False) -> dict[str, list[str] | None]:
    """Problems for each GDS file in a folder (None where there is nothing to judge); a folder
    with no GDS can't be checked. With block, each file is judged as a block."""
    check = check_block_gds if block else check_gds
    return {path.name: check(path) for path in gds_files(folder)}
