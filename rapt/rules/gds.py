# Reading layouts for the own checks

from pathlib import Path

import klayout.db as db

from rapt.layout.canvas import LAYERS


class CheckError(RuntimeError):
    """An own layout check could not run on its input."""


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    """Merged shapes of one drawn layer under a cell, with its subcells flattened in."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def read_top_cell(path: Path) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from error
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def gds_files(folder: Path) -> list[Path]:
    files = sorted(folder.glob("*.gds")) if folder.is_dir() else []
    if not files:
        raise CheckError(f"{folder}: no GDS files to check")
    return files
