# Guard-ring integrity check

from pathlib import Path

import klayout.db as db

from rapt.rules.gds import gds_files, read_top_cell, region

# Longest stretch of a ring, contact edge to contact edge, that may go without a contact
MAX_CONTACT_GAP_NM = 1000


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
        if (ring - psd).is_empty() and (ring & nwell).is_empty():
            kind = "substrate"
        elif (ring - nwell).is_empty() and (ring & psd).is_empty():
            kind = "nwell"
        else:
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
        holes[kind].insert(db.Polygon(list(polygon.each_point_hole(0))))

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


def check_gds(path: Path) -> list[str] | None:
    return check_cell(*read_top_cell(path))


def check_folder(folder: Path) -> dict[str, list[str] | None]:
    """Problems for each GDS file in a folder (None where there is nothing to judge); a folder
    with no GDS can't be checked."""
    return {path.name: check_gds(path) for path in gds_files(folder)}
